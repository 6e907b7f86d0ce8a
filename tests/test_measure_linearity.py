# ----------------------------------------------------------------------------
# test_measure_linearity.py : intercept, compression and tone fits
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError
from measure.linearity import (dbm_of_amplitude, figure_of_merit, iip3_dbm,
                               input_compression_dbm)
from measure.post_linearity import two_tone_iip3
from measure.tone import tone_amplitudes

from test_measure_post import failed, figures, post


# ============================================================================
# Powers and intercept
# ============================================================================

def test_dbm_of_amplitude():
    # 0.316 V peak across 50 ohm is 1 mW
    assert dbm_of_amplitude(np.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert dbm_of_amplitude(1.0) == pytest.approx(10.0, abs=1e-9)


def test_figure_of_merit():
    # G 100, IIP3 1 mW, F 2, P 1 mW at 1 GHz
    assert figure_of_merit(20, 0, 10 * np.log10(2), 1, 1e9) == pytest.approx(100)
    assert figure_of_merit(10, 0, 10 * np.log10(2), 1, 1e9) == pytest.approx(10)
    assert figure_of_merit(20, 3, 10 * np.log10(3), 2, 0.5e9) == pytest.approx(
        100 * 10 ** 0.3 * 0.5 / (2 * 2))


@pytest.mark.parametrize("inputs", [(20, 0, 0, 1, 1e9), (20, 0, 1.5, 0, 1e9),
                                    (20, float("nan"), 1.5, 1, 1e9),
                                    (20, 0, 1.5, -1, 1e9)])
def test_figure_of_merit_bad_inputs(inputs):
    with pytest.raises(MeasureError):
        figure_of_merit(*inputs)


def test_dbm_of_zero_fails():
    with pytest.raises(MeasureError, match="not positive"):
        dbm_of_amplitude([0.1, 0.0])


def test_iip3_half_the_gap():
    assert iip3_dbm(-40, -25, -65) == pytest.approx(-20)
    assert iip3_dbm(-40, -25, -45) == pytest.approx(-30)


# ============================================================================
# Compression
# ============================================================================

def test_compression_interpolated():
    pin = [-40, -30, -20, -10]
    gain = [17.0, 17.0, 16.5, 15.5]
    assert input_compression_dbm(pin, gain) == pytest.approx(-15.0)


def test_compression_at_a_level():
    assert input_compression_dbm([-30, -20], [20.0, 19.0]) == pytest.approx(-20)


def test_compression_never_reached_fails():
    with pytest.raises(MeasureError, match="too short"):
        input_compression_dbm([-40, -30], [17.0, 16.5])


def test_compression_levels_must_rise():
    with pytest.raises(MeasureError, match="rise"):
        input_compression_dbm([-30, -40, -20], [17.0, 17.0, 15.0])


# ============================================================================
# Two-tone records
# ============================================================================

def cubic_record(a, k3, amplitude, tones=(914e6, 916e6)):
    """Output a x + k3 x^3 of two equal input tones, 1.3 us at 20 ps."""
    t = np.linspace(0, 1300e-9, 65001)
    x = amplitude * (np.cos(2 * np.pi * tones[0] * t)
                     + np.cos(2 * np.pi * tones[1] * t))
    return t, a * x + k3 * x ** 3


def test_tone_amplitudes_separate_close_tones():
    t = np.linspace(0, 600e-9, 30001)
    x = 0.3 * np.sin(2 * np.pi * 914e6 * t) + 0.01 * np.cos(2 * np.pi * 912e6 * t)
    amplitude = tone_amplitudes(t, x, [912e6, 914e6], 100e-9, 600e-9)
    assert amplitude == pytest.approx([0.01, 0.3], rel=1e-6)


def test_repeated_tones_fail():
    t = np.linspace(0, 600e-9, 30001)
    with pytest.raises(MeasureError, match="repeat"):
        tone_amplitudes(t, np.sin(t), [914e6, 914e6], 100e-9, 600e-9)


def test_two_tone_iip3_of_a_cubic():
    # a x + k3 x^3 has IM3 amplitude 3/4 k3 A^3 and the intercept at
    # A^2 = 4/3 |a/k3|, as an EMF twice the port's incident wave
    a, k3, amplitude = 10.0, -40.0, 2e-3
    t, vout = cubic_record(a, k3, amplitude)
    pin_dbm = float(dbm_of_amplitude(amplitude / 2))
    expected = float(dbm_of_amplitude(np.sqrt(4 / 3 * a / abs(k3)) / 2))
    assert two_tone_iip3(t, vout, pin_dbm) == pytest.approx(expected, abs=0.05)


def test_two_tone_iip3_falls_with_k3():
    t, low = cubic_record(10.0, -40.0, 2e-3)
    t, high = cubic_record(10.0, -160.0, 2e-3)
    assert (two_tone_iip3(t, low, -50) - two_tone_iip3(t, high, -50)
            == pytest.approx(10 * np.log10(4), abs=0.05))


# ============================================================================
# Post script
# ============================================================================

def write_runs(folder, one_levels, two_levels, k3=-40.0):
    rows = ["code tones dbm"]
    for dbm in one_levels:
        amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))
        t = np.linspace(0, 100e-9, 5001)
        x = amplitude * np.cos(2 * np.pi * 915e6 * t)
        vout = 2.0 * np.tanh(x)
        (folder / f"lin_c5_t1_{dbm:g}.txt").write_text(
            "time vout\n" + "\n".join(f"{a:.6e} {b:.9e}" for a, b in zip(t, vout)))
        rows.append(f"5 1 {dbm:g}")
    for dbm in two_levels:
        amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))
        t, vout = cubic_record(1.0, k3, amplitude)
        (folder / f"lin_c5_t2_{dbm:g}.txt").write_text(
            "time vout\n" + "\n".join(f"{a:.6e} {b:.9e}" for a, b in zip(t, vout)))
        rows.append(f"5 2 {dbm:g}")
    (folder / "lin_runs.txt").write_text("\n".join(rows) + "\n")


def test_post_script_figures(tmp_path):
    write_runs(tmp_path, [-40, -10, 0, 5, 10], [-40])
    result = dict(figures(post("post_linearity", tmp_path)))
    # gain of 2 tanh(x) into the port: 2 x 2 at small signal
    assert result["gain_code5_db"] == pytest.approx(20 * np.log10(4), abs=0.01)
    assert -10 < result["p1db_code5_dbm"] < 5
    assert result["iip3_code5_dbm"] == result["iip3_code5_m40dbm_dbm"]


def test_post_script_missing_record_fails(tmp_path):
    write_runs(tmp_path, [-40, -10, 0, 5, 10], [-40])
    (tmp_path / "lin_c5_t2_-40.txt").unlink()
    failed(post("post_linearity", tmp_path), "lin_c5_t2_-40.txt")
