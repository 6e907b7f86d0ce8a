# ----------------------------------------------------------------------------
# errors.py : error raised by every measurement
# ----------------------------------------------------------------------------


class MeasureError(ValueError):
    """A waveform, table or fit that cannot give a trustworthy figure."""
