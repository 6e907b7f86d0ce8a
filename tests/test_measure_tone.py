# ----------------------------------------------------------------------------
# test_measure_tone.py : tone amplitude and envelope
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError, tone_amplitude, tone_envelope

FREQ   = 915e6
PERIOD = 1 / FREQ


def uneven_grid(t_stop, points_per_cycle, seed=2):
    count = int(t_stop * FREQ * points_per_cycle)
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * t_stop))


def test_amplitude_on_uneven_grid():
    t = uneven_grid(40 * PERIOD, 20)
    x = 0.3 * np.cos(2 * np.pi * FREQ * t + 0.7) + 0.8

    # window of a fractional number of cycles
    amplitude = tone_amplitude(t, x, FREQ, 3.3 * PERIOD, 10.6 * PERIOD)
    assert amplitude == pytest.approx(0.3, rel=1e-3)


def test_amplitude_beside_a_harmonic_and_a_dense_patch():
    t = uneven_grid(40 * PERIOD, 16)
    patch = np.linspace(12.1 * PERIOD, 12.4 * PERIOD, 300)
    t = np.union1d(t, patch)
    x = (0.05 * np.sin(2 * np.pi * FREQ * t)
         + 0.005 * np.cos(4 * np.pi * FREQ * t) - 0.2)

    assert tone_amplitude(t, x, FREQ, 5 * PERIOD, 25 * PERIOD) == pytest.approx(
        0.05, rel=1e-3)


def test_other_frequency_is_rejected():
    t = uneven_grid(40 * PERIOD, 20)
    x = np.cos(2 * np.pi * 2 * FREQ * t)

    assert tone_amplitude(t, x, FREQ, 0, 30 * PERIOD) < 0.01


def test_too_few_points_a_cycle():
    t = uneven_grid(40 * PERIOD, 6)
    x = np.cos(2 * np.pi * FREQ * t)

    with pytest.raises(MeasureError, match="fewer than 8"):
        tone_amplitude(t, x, FREQ, 0, 30 * PERIOD)


def test_window_shorter_than_a_cycle():
    t = uneven_grid(40 * PERIOD, 40)
    x = np.cos(2 * np.pi * FREQ * t)

    with pytest.raises(MeasureError, match="shorter than one period"):
        tone_amplitude(t, x, FREQ, 2 * PERIOD, 2.9 * PERIOD)


def test_gap_in_window():
    t = uneven_grid(40 * PERIOD, 40)
    t = t[(t < 10 * PERIOD) | (t > 10.6 * PERIOD)]
    x = np.cos(2 * np.pi * FREQ * t)

    with pytest.raises(MeasureError, match="gap"):
        tone_amplitude(t, x, FREQ, 2 * PERIOD, 30 * PERIOD)


def test_window_outside_record():
    t = uneven_grid(40 * PERIOD, 20)
    with pytest.raises(MeasureError, match="outside"):
        tone_amplitude(t, np.cos(2 * np.pi * FREQ * t), FREQ, 30 * PERIOD,
                       50 * PERIOD)


def test_envelope_follows_a_step():
    t = uneven_grid(100 * PERIOD, 20)
    step_at = 50 * PERIOD
    amplitude = np.where(t < step_at, 0.1, 0.2)
    x = amplitude * np.cos(2 * np.pi * FREQ * t + 1.0)

    centres, envelope = tone_envelope(t, x, FREQ, window_cycles=8)
    assert np.diff(centres) == pytest.approx(PERIOD)
    assert centres[0] == pytest.approx(4 * PERIOD)
    assert centres[-1] <= 96 * PERIOD + 1e-15

    before = centres < step_at - 4 * PERIOD
    after = centres > step_at + 4 * PERIOD
    assert envelope[before] == pytest.approx(0.1, rel=1e-3)
    assert envelope[after] == pytest.approx(0.2, rel=1e-3)


def test_envelope_within_span_and_step():
    t = uneven_grid(100 * PERIOD, 20)
    x = 0.5 * np.sin(2 * np.pi * FREQ * t)

    centres, envelope = tone_envelope(t, x, FREQ, window_cycles=4,
                                      step=2 * PERIOD, t_start=10 * PERIOD,
                                      t_stop=60 * PERIOD)
    assert centres[0] == pytest.approx(12 * PERIOD)
    assert centres[-1] == pytest.approx(58 * PERIOD)
    assert np.diff(centres) == pytest.approx(2 * PERIOD)
    assert envelope == pytest.approx(0.5, rel=1e-3)


def test_envelope_span_shorter_than_window():
    t = uneven_grid(100 * PERIOD, 20)
    with pytest.raises(MeasureError, match="shorter than one window"):
        tone_envelope(t, np.sin(2 * np.pi * FREQ * t), FREQ, 8,
                      t_start=10 * PERIOD, t_stop=15 * PERIOD)
