# ----------------------------------------------------------------------------
# tone.py : amplitude of a known-frequency tone
# ----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError
from .waveform import as_waveform, check_window, window_centres

POINTS_PER_CYCLE = 8
LARGEST_GAP      = 0.5        # cycles between two samples


def tone_amplitude(t, x, freq, t_start, t_stop):
    """Amplitude of a cos + b sin + c fitted to x from t_start to t_stop."""
    t, x = as_waveform(t, x)
    _check_frequency(freq)
    check_window(t, t_start, t_stop)
    return float(_fit(t, x, [freq], t_start, t_stop)[0])


def tone_amplitudes(t, x, freqs, t_start, t_stop):
    """Amplitudes of several tones fitted together to x from t_start to t_stop.

    The window must hold a whole number of cycles of every spacing between
    the tones, or the fit leaks one tone into another.
    """
    t, x = as_waveform(t, x)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    for freq in freqs:
        _check_frequency(freq)
    if np.unique(freqs).size != freqs.size:
        raise MeasureError("tone frequencies repeat")
    check_window(t, t_start, t_stop)
    return _fit(t, x, freqs, t_start, t_stop)


def tone_envelope(t, x, freq, window_cycles=8, step=None, t_start=None,
                  t_stop=None):
    """Sliding tone amplitude over windows of window_cycles periods.

    step defaults to one period. Returns window centre times and amplitudes.
    """
    t, x = as_waveform(t, x)
    _check_frequency(freq)
    period = 1 / freq
    width = window_cycles * period
    step = period if step is None else step
    centres = window_centres(t, width, step, t_start, t_stop)
    amplitudes = np.array([_fit(t, x, [freq], centre - width / 2,
                                centre + width / 2)[0] for centre in centres])
    return centres, amplitudes


def _fit(t, x, freqs, t_start, t_stop):
    freq = max(freqs)
    first = np.searchsorted(t, t_start, side="left")
    last = np.searchsorted(t, t_stop, side="right")
    times, values = t[first:last], x[first:last]

    # coverage of the window
    cycles = (t_stop - t_start) * freq
    if cycles < 1 - 1e-9:
        raise MeasureError(f"window of {cycles:.3g} cycles is shorter than "
                           "one period")
    if times.size < POINTS_PER_CYCLE * cycles:
        raise MeasureError(f"{times.size} samples for {cycles:.3g} cycles, "
                           f"fewer than {POINTS_PER_CYCLE} a cycle")
    edges = np.concatenate(([t_start], times, [t_stop]))
    if np.diff(edges).max() * freq > LARGEST_GAP:
        raise MeasureError(f"gap of more than {LARGEST_GAP} cycle between "
                           f"samples from {t_start:g} to {t_stop:g} s")

    # least squares weighted by each sample's share of the window, so that
    # dense steps around a transient do not dominate the fit
    weight = np.sqrt(_trapezoid_weights(times))
    phase = 2 * np.pi * np.outer(times - t_start, freqs)
    basis = np.column_stack((np.cos(phase), np.sin(phase),
                             np.ones_like(times)))
    coefficients, *_ = np.linalg.lstsq(basis * weight[:, None],
                                       values * weight, rcond=None)
    count = len(freqs)
    return np.hypot(coefficients[:count], coefficients[count:2 * count])


def _trapezoid_weights(times):
    spacing = np.diff(times)
    weights = np.zeros_like(times)
    weights[:-1] += spacing / 2
    weights[1:] += spacing / 2
    return weights


def _check_frequency(freq):
    if not (np.isfinite(freq) and freq > 0):
        raise MeasureError(f"tone frequency {freq} must be positive")
