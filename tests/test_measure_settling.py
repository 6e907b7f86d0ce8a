# ----------------------------------------------------------------------------
# test_measure_settling.py : settling time and band exits
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, first_exit_after, read_wrdata, settling_time

CASES = Path(__file__).parent / "cases"
TAU   = 0.3e-6
T0    = 1e-6


def uneven_grid(t_stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * t_stop))


def rising_exponential(t, t0=T0, tau=TAU, final=1.0):
    return np.where(t > t0, final * (1 - np.exp(-(t - t0) / tau)), 0.0)


def test_exponential_settles_in_tau_ln50():
    t = uneven_grid(T0 + 20 * TAU, 4000)
    x = rising_exponential(t, final=2.5)

    assert settling_time(t, x, T0, 0.02) == pytest.approx(TAU * np.log(50), rel=0.01)
    assert settling_time(t, x, T0, 0.02, final=2.5) == pytest.approx(
        TAU * np.log(50), rel=0.01)


def test_negative_final_value():
    t = uneven_grid(T0 + 20 * TAU, 4000)
    x = rising_exponential(t, final=-1e-3)

    assert settling_time(t, x, T0, 0.02) == pytest.approx(TAU * np.log(50), rel=0.01)


def test_band_width_is_respected():
    # 4% above final until 2 us, 1% above until 3 us
    t = uneven_grid(10e-6, 3000)
    x = 1 + 0.04 * (t < 2e-6) + 0.01 * ((t >= 2e-6) & (t < 3e-6))

    assert settling_time(t, x, 0.0, 0.05, final=1.0) == 0.0
    assert settling_time(t, x, 0.0, 0.02, final=1.0) == pytest.approx(2e-6, abs=5e-9)
    assert settling_time(t, x, 0.0, 0.005, final=1.0) == pytest.approx(3e-6, abs=5e-9)


def test_absolute_band_in_db():
    t = uneven_grid(T0 + 20 * TAU, 4000)
    gain = 15 - 30 * np.exp(-np.clip(t - T0, 0, None) / TAU)

    assert settling_time(t, gain, T0, 1.0, relative=False) == pytest.approx(
        TAU * np.log(30), rel=0.01)


def test_time_is_counted_from_t0():
    t = uneven_grid(T0 + 20 * TAU, 4000)
    x = rising_exponential(t)

    early = settling_time(t, x, T0 - 0.5e-6, 0.02, final=1.0)
    assert early == pytest.approx(TAU * np.log(50) + 0.5e-6, rel=0.01)


def test_ringing_settles_at_its_last_exit():
    t = np.linspace(0, 10e-6, 20001)
    x = 1 + np.exp(-t / 1e-6) * np.cos(2 * np.pi * 2e6 * t)
    outside = np.abs(x - 1) > 0.02

    expected = t[np.flatnonzero(outside)[-1]]
    settle = settling_time(t, x, 0.0, 0.02, final=1.0)
    assert settle == pytest.approx(expected, abs=1e-9)


def test_ngspice_rc_step():
    table = read_wrdata(CASES / "rc_tran.txt")
    tau = 1e3 * 1e-9

    # step at 1 us with a 10 ns ramp
    settle = settling_time(table["time"], table["v(b)"], 1e-6, 0.02, final=1.0)
    assert settle == pytest.approx(tau * np.log(50) + 5e-9, rel=0.01)


def test_signal_that_never_settles():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="never settles"):
        settling_time(t, t, 0.0, 0.02, final=0.5e-6)


def test_no_samples_after_t0():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="no samples after"):
        settling_time(t, np.ones_like(t), 1e-6, 0.02)
    with pytest.raises(MeasureError, match="no samples after"):
        settling_time(t, np.ones_like(t), 2e-6, 0.02, final=1.0)


@pytest.mark.parametrize("t, x", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 1]),
    ([0, 1, 2], [0, np.nan, 1]),
])
def test_garbled_waveform(t, x):
    with pytest.raises(MeasureError):
        settling_time(t, x, 0.0, 0.02, final=1.0)


def test_relative_band_around_zero():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="zero"):
        settling_time(t, np.zeros_like(t), 0.0, 0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_first_exit_after(sign):
    # outside at 1 us, back by 2 us, leaves again along a ramp at 3 us
    t = uneven_grid(5e-6, 2000)
    x = 1 + 0.1 * ((t > 0.9e-6) & (t < 1.1e-6))
    x = x + sign * 0.05e6 * np.clip(t - 3e-6, 0, None)

    assert first_exit_after(t, x, 2e-6, 1.0, 0.02) == pytest.approx(3.4e-6, abs=1e-12)
    assert first_exit_after(t, x, 0.5e-6, 1.0, 0.02) == pytest.approx(0.9e-6, abs=5e-9)
    assert first_exit_after(t, x, 2e-6, 1.0, 0.08, relative=False) == pytest.approx(
        4.6e-6, abs=1e-12)


def test_first_exit_after_stays_inside():
    t = uneven_grid(5e-6, 2000)
    x = 1 + 0.019 * np.sin(2 * np.pi * 1e6 * t)

    assert first_exit_after(t, x, 1e-6, 1.0, 0.02) is None


def test_first_exit_when_already_outside():
    t = np.linspace(0, 1e-6, 11)
    assert first_exit_after(t, 1.5 * np.ones_like(t), 0.35e-6, 1.0, 0.02) == 0.35e-6
