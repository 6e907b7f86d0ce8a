# ----------------------------------------------------------------------------
# test_measure_post_swing.py : cascode and shunt switch figures of swing
# ----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from measure import MeasureError
from measure.post_swing import swing_figures

from test_measure_post import CASES, failed, figures, post

HEADER = ("code dbm vce_peak_v vcb_peak_v ib_mean_ua vout_v fwd_peak_v "
          "channel_peak_ua")

# Switch off at codes below 8: junction reverse biased, channel in pA.
# Switch on at code 15: junction near zero, channel carrying the shunt.
FWD     = {False: (-1.5, -1.2, 0.01), True: (0.005, 0.03, 0.1)}
CHANNEL = {False: (3e-7, 5e-7, 5e-6), True: (100.0, 550.0, 2200.0)}


def table(rows):
    columns = np.array(rows, dtype=float).T
    return dict(zip(HEADER.split(), columns))


def sweep(vcb=None, ib=None, fwd=None, codes=((5, 1.0), (15, 1.2))):
    """Codes at -40, -25 and 0 dBm; Vce rises with level and gain."""
    rows = []
    for code, gain in codes:
        on = bool(code & 8)
        for index, dbm in enumerate((-40, -25, 0)):
            vce = 0.9 + gain * (0.1, 0.45, 2.0)[index]
            rows.append([code, dbm, vce,
                         (vcb or {}).get((code, dbm), vce - 0.8),
                         (ib or {}).get((code, dbm), 0.5 + index),
                         0.1,
                         (fwd or {}).get((code, dbm), FWD[on][index]),
                         CHANNEL[on][index]])
    return rows


def named(result, name):
    return [value for key, value in result if key == name]


# ============================================================================
# Figures
# ============================================================================

def test_rated_vce_for_each_code():
    assert named(swing_figures(table(sweep())), "q2_vce_peak_v") == \
        pytest.approx([1.35, 1.44])


def test_shunt_figures_for_off_codes_only():
    result = swing_figures(table(sweep(
        fwd={(7, -25): -0.9}, codes=((5, 1.0), (7, 1.1), (15, 1.2)))))
    assert named(result, "shunt_fwd_v") == pytest.approx([-1.2, -0.9])
    assert named(result, "shunt_channel_ua") == pytest.approx([5e-7, 5e-7])


def test_shunt_figures_absent_with_switch_on():
    result = swing_figures(table(sweep(codes=((15, 1.2),))))
    assert named(result, "shunt_fwd_v") == []
    assert named(result, "q2_vce_peak_v") == pytest.approx([1.44])


def test_forward_bias_keeps_its_sign():
    result = swing_figures(table(sweep(fwd={(5, -25): 0.25})))
    assert named(result, "shunt_fwd_v") == pytest.approx([0.25])


def test_input_limit_all_safe():
    result = dict(swing_figures(table(sweep())))
    assert result["max_input_dbm"] == 0
    assert result["q2_vcb_peak_max_v"] == pytest.approx(0.9 + 2.4 - 0.8)


def test_vcb_maximum_from_the_lower_code():
    result = dict(swing_figures(table(sweep(vcb={(5, 0): 3.1}))))
    assert result["q2_vcb_peak_max_v"] == pytest.approx(3.1)


def test_input_limit_set_by_vcb():
    result = dict(swing_figures(table(sweep(vcb={(15, 0): 3.9}))))
    assert result["max_input_dbm"] == -25


def test_input_limit_set_by_base_current_reversal():
    result = dict(swing_figures(table(sweep(ib={(5, -25): -0.1}))))
    assert result["max_input_dbm"] == -40


def test_unsafe_at_lowest_level_fails():
    with pytest.raises(MeasureError, match="lowest level"):
        swing_figures(table(sweep(ib={(15, -40): -0.2})))


def test_level_names():
    names = dict(swing_figures(table(sweep())))
    assert names["vce_code15_m25dbm_v"] == pytest.approx(1.44)
    assert names["ib_code5_p0dbm_ua"] == pytest.approx(2.5)
    assert names["fwd_code5_m40dbm_v"] == pytest.approx(-1.5)
    assert names["channel_code15_p0dbm_ua"] == pytest.approx(2200.0)


# ============================================================================
# Broken tables
# ============================================================================

def test_missing_rated_level_fails():
    rows = [row for row in sweep() if row[1] != -25]
    with pytest.raises(MeasureError, match="rated"):
        swing_figures(table(rows))


def test_code_missing_a_level_fails():
    rows = sweep()[:-1]
    with pytest.raises(MeasureError, match="every level"):
        swing_figures(table(rows))


def test_zero_row_of_an_unfinished_run_fails():
    rows = sweep()
    rows[-1][2:] = [0, 0, 0, 0, 0, 0]
    with pytest.raises(MeasureError, match="not positive"):
        swing_figures(table(rows))


def test_negative_channel_current_fails():
    rows = sweep()
    rows[1][7] = -2e-7
    with pytest.raises(MeasureError, match="negative peak channel"):
        swing_figures(table(rows))


@pytest.mark.parametrize("column", ["ib_mean_ua", "fwd_peak_v",
                                    "channel_peak_ua"])
def test_missing_column_fails(column):
    broken = table(sweep())
    del broken[column]
    with pytest.raises(MeasureError, match=f"no column {column}"):
        swing_figures(broken)


# ============================================================================
# Script
# ============================================================================

def test_script_on_files(tmp_path):
    path = tmp_path / "swing_points.txt"
    path.write_text(HEADER + "\n" + "\n".join(
        " ".join(f"{value:g}" for value in row) for row in sweep()) + "\n")
    lines = figures(post("post_swing", tmp_path))
    assert lines[0] == ("q2_vce_peak_v", pytest.approx(1.35))
    path.unlink()
    failed(post("post_swing", tmp_path), "swing_points.txt")


def test_script_on_a_bench_table(tmp_path):
    shutil.copy(CASES / "swing_points_code5.txt", tmp_path / "swing_points.txt")
    result = dict(figures(post("post_swing", tmp_path)))
    assert result["q2_vce_peak_v"] == pytest.approx(1.29154)
    assert result["shunt_fwd_v"] == pytest.approx(-1.18409)
    assert result["shunt_channel_ua"] == pytest.approx(4.75576e-07)
    assert result["fwd_code5_p0dbm_v"] == pytest.approx(0.0102756)
    assert result["max_input_dbm"] == 0


def test_script_on_a_garbled_bench_table(tmp_path):
    text = (CASES / "swing_points_code5.txt").read_text()
    (tmp_path / "swing_points.txt").write_text(
        text.replace("-1.18409", "nan"))
    failed(post("post_swing", tmp_path), "fwd_peak_v is nan")
