# ----------------------------------------------------------------------------
# post_sleep.py : mean supply currents in power-down, clock high and low
# ----------------------------------------------------------------------------

import sys

import numpy as np

from .errors import MeasureError
from .post import parser, run
from .waveform import as_waveform, crossings, window_mean
from .wrdata import read_wrdata

COLUMNS  = ("time", "en", "clk", "pd", "ready", "isupply", "ilogic", "iseq")
CURRENTS = (("i_pd", "isupply"), ("i_logic", "ilogic"), ("i_seq", "iseq"))
LEVELS   = ("clk_high", "clk_low")


def check_sleep(wave, windows, level, path):
    """Refuse a record that did not wake, or that is not asleep in a window."""
    t, en = wave["time"], wave["en"]
    falls = crossings(t, en, level, "falling")
    if falls.size == 0:
        raise MeasureError(f"{path}: en never falls")
    fall = falls[-1]
    awake = t < fall
    if not (wave["pd"][awake] < level).any():
        raise MeasureError(f"{path}: pd never fell before en fell")

    after = t > fall
    if crossings(t[after], wave["clk"][after], level, "rising").size:
        raise MeasureError(f"{path}: the clock rises after en fell")

    for label, (t_start, t_stop) in windows.items():
        span = f"from {t_start * 1e6:g} to {t_stop * 1e6:g} us"
        inside = (t >= t_start) & (t <= t_stop)
        if not inside.any():
            raise MeasureError(f"{path}: no samples {span}")
        edges = np.interp([t_start, t_stop], t, en)
        if t_start < fall or (en[inside] > level).any() or (edges > level).any():
            raise MeasureError(f"{path}: en is high {span}")
        if (wave["pd"][inside] < level).any() or \
                (wave["ready"][inside] > level).any():
            raise MeasureError(f"{path}: the macro is not asleep {span}")
        clock = np.append(wave["clk"][inside], np.interp([t_start, t_stop], t,
                                                         wave["clk"]))
        high = label == "clk_high"
        if (clock < level).any() if high else (clock > level).any():
            raise MeasureError(f"{path}: the clock is not "
                               f"{'high' if high else 'low'} {span}")


def sleep_currents(path, windows, vhigh=None):
    """Mean currents in A for each window, by clock level and column."""
    wave = read_wrdata(path)
    missing = [name for name in COLUMNS if name not in wave]
    if missing:
        raise MeasureError(f"{path}: no column {' '.join(missing)}")
    t, en = as_waveform(wave["time"], wave["en"])
    level = (en.max() if vhigh is None else vhigh) / 2
    check_sleep(wave, windows, level, path)
    return {label: {column: window_mean(t, wave[column], *window)
                    for _, column in CURRENTS}
            for label, window in windows.items()}


def figures(currents):
    """Worst of the clock levels for every current, then each level's, in uA."""
    if set(currents) != set(LEVELS):
        raise MeasureError(f"clock levels {' '.join(sorted(currents))}, "
                           f"expected {' '.join(LEVELS)}")
    result = []
    for name, column in CURRENTS:
        values = {label: currents[label][column] * 1e6 for label in LEVELS}
        result.append((f"{name}_ua", max(values.values())))
        result += [(f"{name}_{label}_ua", value) for label, value in values.items()]
    return result


def measure(argv=None):
    options = parser("Mean supply currents of sleep_wave.txt with the clock "
                     "stopped high and then low.")
    for label in LEVELS:
        word = label.replace("_", " ")
        options.add_argument(f"--{label.replace('_', '-')}-us", type=float,
                             nargs=2, required=True, metavar=("FROM", "TO"),
                             help=f"window in us with the {word}")
    options.add_argument("--vhigh", type=float,
                         help="logic high level (default: largest en value)")
    arguments = options.parse_args(argv)
    windows = {}
    for label in LEVELS:
        t_start, t_stop = (value * 1e-6 for value in getattr(arguments, f"{label}_us"))
        if not t_stop > t_start:
            raise MeasureError(f"the {label} window is empty")
        windows[label] = (t_start, t_stop)
    return figures(sleep_currents(arguments.dir / "sleep_wave.txt", windows,
                                  arguments.vhigh))


if __name__ == "__main__":
    sys.exit(run(measure))
