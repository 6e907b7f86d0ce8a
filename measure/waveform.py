# ----------------------------------------------------------------------------
# waveform.py : sampled-waveform checks, edges and window means
# ----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError


def as_waveform(t, x):
    """Return t and x as float arrays after checking they form a waveform."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise MeasureError(f"time and value arrays differ in shape "
                           f"({t.shape} and {x.shape})")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (np.isfinite(t).all() and np.isfinite(x).all()):
        raise MeasureError("waveform holds a value that is not finite")
    if (np.diff(t) < 0).any():
        raise MeasureError("time runs backwards")
    return t, x


def crossings(t, x, level, direction="rising"):
    """Times at which x crosses level, by linear interpolation."""
    t, x = as_waveform(t, x)
    before, after = x[:-1], x[1:]
    if direction == "rising":
        found = (before < level) & (after >= level)
    elif direction == "falling":
        found = (before > level) & (after <= level)
    else:
        raise MeasureError(f"direction must be rising or falling, not {direction!r}")

    index = np.flatnonzero(found)
    fraction = (level - x[index]) / (x[index + 1] - x[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def check_window(t, t_start, t_stop):
    """Reject a window that is empty or reaches past the record."""
    if not t_stop > t_start:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s lies outside "
                           f"the record ({t[0]:g} to {t[-1]:g} s)")


def window_mean(t, x, t_start, t_stop):
    """Time-weighted mean of x from t_start to t_stop."""
    t, x = as_waveform(t, x)
    check_window(t, t_start, t_stop)
    integral = _integral(t, x)
    return float((_integral_at(t, x, integral, t_stop)
                  - _integral_at(t, x, integral, t_start)) / (t_stop - t_start))


def sliding_mean(t, x, width, step, t_start=None, t_stop=None):
    """Time-weighted mean over windows of a given width, stepped by step.

    Returns the window centre times and the means.
    """
    t, x = as_waveform(t, x)
    centres = window_centres(t, width, step, t_start, t_stop)
    integral = _integral(t, x)
    means = (_integral_at(t, x, integral, centres + width / 2)
             - _integral_at(t, x, integral, centres - width / 2)) / width
    return centres, means


def window_centres(t, width, step, t_start=None, t_stop=None):
    """Centres of windows of a given width that fit between t_start and t_stop."""
    t_start = t[0] if t_start is None else t_start
    t_stop = t[-1] if t_stop is None else t_stop
    if not (width > 0 and step > 0):
        raise MeasureError("window width and step must be positive")
    check_window(t, t_start, t_stop)
    if t_stop - t_start < width:
        raise MeasureError(f"span {t_start:g} to {t_stop:g} s is shorter than "
                           f"one window of {width:g} s")
    count = int(np.floor((t_stop - t_start - width) / step * (1 + 1e-12))) + 1
    return t_start + width / 2 + step * np.arange(count)


def _integral(t, x):
    steps = np.diff(t) * (x[:-1] + x[1:]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def _integral_at(t, x, integral, times):
    # trapezoid up to the sample before each time, then the partial segment
    index = np.clip(np.searchsorted(t, times, side="right") - 1, 0, t.size - 2)
    value = np.interp(times, t, x)
    return integral[index] + (times - t[index]) * (x[index] + value) / 2
