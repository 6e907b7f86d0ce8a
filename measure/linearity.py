# ----------------------------------------------------------------------------
# linearity.py : intercept and compression from tone amplitudes
# ----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError

Z0 = 50.0


def dbm_of_amplitude(amplitude, z0=Z0):
    """Power in dBm of a sine of this peak voltage across z0."""
    amplitude = np.asarray(amplitude, dtype=float)
    if (amplitude <= 0).any():
        raise MeasureError("tone amplitude is not positive")
    return 10 * np.log10(amplitude ** 2 / (2 * z0) / 1e-3)


def iip3_dbm(pin_dbm, fundamental_dbm, im3_dbm):
    """Input intercept of one two-tone point, all powers per tone.

    The slopes 1 and 3 meet where the input has risen by half the gap
    between the fundamental and the third-order product.
    """
    return pin_dbm + (fundamental_dbm - im3_dbm) / 2


def input_compression_dbm(pin_dbm, gain_db, drop_db=1.0):
    """Input level at which the gain has fallen drop_db below its first value.

    pin_dbm must rise; the gain is interpolated linearly between levels.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if pin_dbm.shape != gain_db.shape or pin_dbm.size < 2:
        raise MeasureError("compression needs two or more levels with a gain each")
    if (np.diff(pin_dbm) <= 0).any():
        raise MeasureError("input levels must rise")
    target = gain_db[0] - drop_db
    below = np.flatnonzero(gain_db <= target)
    if below.size == 0:
        raise MeasureError(f"gain never falls {drop_db:g} dB, sweep to "
                           f"{pin_dbm[-1]:g} dBm is too short")
    last = below[0]
    fraction = (gain_db[last - 1] - target) / (gain_db[last - 1] - gain_db[last])
    return float(pin_dbm[last - 1] + fraction * (pin_dbm[last] - pin_dbm[last - 1]))


def figure_of_merit(gain_db, iip3_dbm, nf_db, power_mw, freq_hz):
    """G IIP3 f / ((F - 1) P), with IIP3 and P in mW and f in GHz."""
    values = np.array([gain_db, iip3_dbm, nf_db, power_mw, freq_hz], dtype=float)
    if not np.isfinite(values).all():
        raise MeasureError("figure of merit needs finite inputs")
    if nf_db <= 0 or power_mw <= 0 or freq_hz <= 0:
        raise MeasureError("figure of merit needs NF, power and frequency above zero")
    noise_factor = 10 ** (nf_db / 10)
    return float(10 ** (gain_db / 10) * 10 ** (iip3_dbm / 10) * freq_hz / 1e9
                 / ((noise_factor - 1) * power_mw))
