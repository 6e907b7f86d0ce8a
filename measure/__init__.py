# ----------------------------------------------------------------------------
# __init__.py : Edelna bench measurements
# ----------------------------------------------------------------------------

from .errors import MeasureError
from .loop_gain import Margin, loop_gain, phase_margin
from .noise_params import NoiseParameters, fit_noise_parameters
from .settling import first_exit_after, settling_time
from .stability import (KMinimum, delta_magnitude, k_min_over, read_two_port,
                        rollett_k)
from .tone import tone_amplitude, tone_envelope
from .touchstone import NoiseTable, touchstone_text, write_touchstone
from .waveform import crossings, sliding_mean, window_mean
from .wrdata import read_wrdata

__all__ = [
    "MeasureError",
    "Margin", "loop_gain", "phase_margin",
    "NoiseParameters", "fit_noise_parameters",
    "first_exit_after", "settling_time",
    "KMinimum", "delta_magnitude", "k_min_over", "read_two_port", "rollett_k",
    "tone_amplitude", "tone_envelope",
    "NoiseTable", "touchstone_text", "write_touchstone",
    "crossings", "sliding_mean", "window_mean",
    "read_wrdata",
]
