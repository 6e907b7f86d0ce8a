# ----------------------------------------------------------------------------
# settling.py : settling time and band exits
# ----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError
from .waveform import as_waveform, window_mean


def settling_time(t, x, t0, band, final=None, relative=True, window=0.1):
    """Time from t0 after which x stays within band of its final value.

    band is a fraction of final when relative, else in the units of x.
    final defaults to the time-weighted mean of the last window fraction
    of the span from t0 to the end of the record.
    """
    t, x = as_waveform(t, x)
    _check_start(t, t0)
    if final is None:
        if not 0 < window <= 1:
            raise MeasureError(f"final-value window {window} is not a fraction")
        final = window_mean(t, x, t[-1] - window * (t[-1] - t0), t[-1])
    times, excess = _excess(t, x, t0, final, band, relative)

    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError(f"signal never settles within the band "
                           f"(still outside at t = {times[-1]:g} s)")
    return _edge(times, excess, last) - t0


def first_exit_after(t, x, t_start, final, band, relative=True):
    """First time after t_start at which x is outside band, or None."""
    t, x = as_waveform(t, x)
    _check_start(t, t_start)
    times, excess = _excess(t, x, t_start, final, band, relative)

    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return None
    first = outside[0]
    if first == 0:
        return float(times[0])
    return _edge(times, excess, first - 1)


def _check_start(t, t0):
    if not t0 < t[-1]:
        raise MeasureError(f"no samples after t0 = {t0:g} s")
    if t0 < t[0]:
        raise MeasureError(f"t0 = {t0:g} s is before the record starts")


def _excess(t, x, t0, final, band, relative):
    # distance outside the band, positive when outside, from t0 on
    if not band > 0:
        raise MeasureError(f"band {band} must be positive")
    if not np.isfinite(final):
        raise MeasureError(f"final value {final} is not finite")
    if relative and final == 0:
        raise MeasureError("a relative band needs a final value other than zero")
    tolerance = band * abs(final) if relative else band

    after = t > t0
    times = np.concatenate(([t0], t[after]))
    values = np.concatenate(([np.interp(t0, t, x)], x[after]))
    return times, np.abs(values - final) - tolerance


def _edge(times, excess, index):
    # band-edge crossing between samples index and index + 1
    start, stop = excess[index], excess[index + 1]
    fraction = start / (start - stop)
    return float(times[index] + fraction * (times[index + 1] - times[index]))
