# ----------------------------------------------------------------------------
# post_sleep.py : mean supply current in power-down
# ----------------------------------------------------------------------------

import sys

import numpy as np

from .errors import MeasureError
from .post import parser, run
from .waveform import as_waveform, window_mean
from .wrdata import read_wrdata

COLUMNS = ("time", "en", "isupply")


def measure(argv=None):
    options = parser("Mean supply current of sleep_wave.txt in a window.")
    options.add_argument("--from-us", type=float, required=True)
    options.add_argument("--to-us", type=float, required=True)
    options.add_argument("--vhigh", type=float,
                         help="logic high level (default: largest en value)")
    arguments = options.parse_args(argv)
    path = arguments.dir / "sleep_wave.txt"
    wave = read_wrdata(path)

    missing = [name for name in COLUMNS if name not in wave]
    if missing:
        raise MeasureError(f"{path}: no column {' '.join(missing)}")
    t, current = as_waveform(wave["time"], wave["isupply"])
    en = wave["en"]

    # window
    t_start, t_stop = arguments.from_us * 1e-6, arguments.to_us * 1e-6
    inside = (t >= t_start) & (t <= t_stop)
    if not inside.any():
        raise MeasureError(f"{path}: no samples from {arguments.from_us:g} "
                           f"to {arguments.to_us:g} us")
    vhigh = en.max() if arguments.vhigh is None else arguments.vhigh
    edges = np.interp([t_start, t_stop], t, en)
    if (en[inside] > vhigh / 2).any() or (edges > vhigh / 2).any():
        raise MeasureError(f"{path}: en is high between {arguments.from_us:g} "
                           f"and {arguments.to_us:g} us")

    return [("i_pd_ua", window_mean(t, current, t_start, t_stop) * 1e6)]


if __name__ == "__main__":
    sys.exit(run(measure))
