# ----------------------------------------------------------------------------
# loop_gain.py : loop gain from a Tian probe, phase margin
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .errors import MeasureError


@dataclass(frozen=True)
class Margin:
    pm_deg: float
    f_unity_hz: float
    low_gain: float           # magnitude at the lowest frequency


def loop_gain(v_forward, v_return, i_probe, i_injected=1.0):
    """Loop gain T of a loop broken by a Tian probe, from its two AC runs.

    The probe is a voltage source with its + end on the forward node (the
    loop's input side) and its - end on the return node (the side that
    drives it), and a current source that injects into the forward node.
    v_forward and v_return come from the run with the voltage source at 1,
    i_probe (the source's current from + to -, as ngspice's i(v...) gives
    it) from the run with the current source at i_injected. With
        Tv = -v_return / v_forward  and  Ti = i_probe / (i_injected - i_probe)
    T = (Tv Ti - 1) / (Tv + Ti + 2), positive at low frequency for negative
    feedback.
    """
    v_forward, v_return, i_probe = (np.asarray(x, dtype=complex) for x in
                                    (v_forward, v_return, i_probe))
    if not v_forward.shape == v_return.shape == i_probe.shape:
        raise MeasureError("probe vectors differ in length")
    if not (np.isfinite(v_forward).all() and np.isfinite(v_return).all()
            and np.isfinite(i_probe).all()):
        raise MeasureError("probe vector holds a value that is not finite")
    if (v_forward == 0).any() or (i_probe == i_injected).any():
        raise MeasureError("probe gives no voltage or current loop gain")

    voltage_gain = -v_return / v_forward
    current_gain = i_probe / (i_injected - i_probe)
    denominator = voltage_gain + current_gain + 2
    if (denominator == 0).any():
        raise MeasureError("loop gain is infinite")
    return (voltage_gain * current_gain - 1) / denominator


def phase_margin(freq, gain):
    """Least phase margin over every unity crossing of the loop gain."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise MeasureError("frequency and loop gain must be vectors of one "
                           "length, with two points at least")
    if not (np.isfinite(freq).all() and np.isfinite(gain).all()):
        raise MeasureError("frequency or loop gain is not finite")
    if not (freq > 0).all() or (np.diff(freq) <= 0).any():
        raise MeasureError("frequencies must be positive and rising")

    # low-frequency end
    magnitude = np.abs(gain)
    if (magnitude == 0).any():
        raise MeasureError("loop gain is zero")
    if not magnitude[0] > 1:
        raise MeasureError(f"loop gain {magnitude[0]:.4g} at {freq[0]:.4g} Hz "
                           "is not above 1")
    if not gain[0].real > 0:
        raise MeasureError(f"loop gain at {freq[0]:.4g} Hz has phase "
                           f"{np.degrees(np.angle(gain[0])):.4g} deg, so the "
                           "feedback is not negative")

    # unity crossings
    level = np.log(magnitude)
    below = level < 0
    edges = np.flatnonzero(below[:-1] != below[1:])
    if edges.size == 0:
        raise MeasureError(f"loop gain stays above 1 up to {freq[-1]:.4g} Hz")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_freq = np.log(freq)

    worst = None
    for index in edges:
        share = level[index] / (level[index] - level[index + 1])
        f_unity = np.exp(log_freq[index] + share
                         * (log_freq[index + 1] - log_freq[index]))
        at_unity = phase[index] + share * (phase[index + 1] - phase[index])
        margin = 180 + at_unity
        if worst is None or margin < worst.pm_deg:
            worst = Margin(pm_deg=float(margin), f_unity_hz=float(f_unity),
                           low_gain=float(magnitude[0]))
    return worst
