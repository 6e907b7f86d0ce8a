# ----------------------------------------------------------------------------
# test_measure_waveform.py : edges and window means
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError, crossings, sliding_mean, window_mean


def pulses():
    # 0 to 1.2 V, rising 1.0 to 1.1 us, falling 3.0 to 3.2 us, rising 5 to 5.1 us
    t = np.array([0, 1.0, 1.1, 2.0, 3.0, 3.2, 4.0, 5.0, 5.1, 6.0]) * 1e-6
    x = np.array([0, 0, 1.2, 1.2, 1.2, 0, 0, 0, 1.2, 1.2])
    return t, x


def test_rising_and_falling_edges():
    t, x = pulses()

    assert crossings(t, x, 0.6, "rising") == pytest.approx([1.05e-6, 5.05e-6])
    assert crossings(t, x, 0.6, "falling") == pytest.approx([3.1e-6])
    assert crossings(t, x, 0.3, "rising") == pytest.approx([1.025e-6, 5.025e-6])
    assert crossings(t, x, 0.3, "falling") == pytest.approx([3.15e-6])


def test_sample_on_the_level_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    x = np.array([0.0, 0.5, 1.0, 1.0])

    assert crossings(t, x, 0.5, "rising") == pytest.approx([1.0])
    assert crossings(t, x, 0.5, "falling").size == 0


def test_no_edge():
    t = np.linspace(0, 1, 5)
    assert crossings(t, np.zeros(5), 0.5, "rising").size == 0


def test_bad_direction():
    t, x = pulses()
    with pytest.raises(MeasureError, match="direction"):
        crossings(t, x, 0.6, "up")


def test_window_mean_of_a_ramp_on_uneven_grid():
    t = np.array([0.0, 0.1, 0.15, 0.7, 1.0, 2.0])
    x = 3 * t + 1

    # window ends fall between samples
    assert window_mean(t, x, 0.12, 1.5) == pytest.approx(3 * 0.81 + 1, rel=1e-12)


def test_window_mean_is_time_weighted():
    # dense samples on the low part must not pull the mean down
    t = np.concatenate((np.linspace(0, 1, 1001), [2.0]))
    x = np.where(t < 1.5, 0.0, 1.0)
    x[-2] = 0.0

    assert window_mean(t, x, 0.0, 2.0) == pytest.approx(0.25, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(0.5, 0.5), (0.8, 0.2), (-0.1, 0.5),
                                         (0.5, 2.5)])
def test_bad_window(start, stop):
    t = np.linspace(0, 2, 21)
    with pytest.raises(MeasureError):
        window_mean(t, t, start, stop)


def test_sliding_mean_removes_whole_cycles():
    freq = 100e6
    steps = np.random.default_rng(3).uniform(0.3, 1.7, 4000)
    t = np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * 1e-6))
    x = 1e-3 + 2e-4 * np.cos(2 * np.pi * freq * t)

    centres, means = sliding_mean(t, x, 8 / freq, 1 / freq)
    assert centres[0] == pytest.approx(4 / freq)
    assert means == pytest.approx(1e-3, rel=2e-4)
