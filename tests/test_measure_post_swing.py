# ----------------------------------------------------------------------------
# test_measure_post_swing.py : cascode rating figures of the swing bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError
from measure.post_swing import swing_figures

from test_measure_post import failed, figures, post

HEADER = "code dbm vce_peak_v vcb_peak_v ib_mean_ua vout_v"


def table(rows):
    columns = np.array(rows, dtype=float).T
    return dict(zip(HEADER.split(), columns))


def sweep(vcb=None, ib=None):
    """Two codes at -40, -25 and 0 dBm; Vce rises with level and code."""
    rows = []
    for code, gain in ((5, 1.0), (15, 1.2)):
        for index, dbm in enumerate((-40, -25, 0)):
            vce = 0.9 + gain * (0.1, 0.45, 2.0)[index]
            rows.append([code, dbm, vce,
                         (vcb or {}).get((code, dbm), vce - 0.8),
                         (ib or {}).get((code, dbm), 0.5 + index),
                         0.1])
    return rows


# ============================================================================
# Figures
# ============================================================================

def test_rated_vce_for_each_code():
    values = [value for name, value in swing_figures(table(sweep()))
              if name == "q2_vce_peak_v"]
    assert values == pytest.approx([1.35, 1.44])


def test_input_limit_all_safe():
    result = dict(swing_figures(table(sweep())))
    assert result["max_input_dbm"] == 0
    assert result["q2_vcb_peak_max_v"] == pytest.approx(0.9 + 2.4 - 0.8)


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
    rows[-1][2:] = [0, 0, 0, 0]
    with pytest.raises(MeasureError, match="not positive"):
        swing_figures(table(rows))


def test_missing_column_fails():
    broken = table(sweep())
    del broken["ib_mean_ua"]
    with pytest.raises(MeasureError, match="no column ib_mean_ua"):
        swing_figures(broken)


def test_script_on_files(tmp_path):
    path = tmp_path / "swing_points.txt"
    path.write_text(HEADER + "\n" + "\n".join(
        " ".join(f"{value:g}" for value in row) for row in sweep()) + "\n")
    lines = figures(post("post_swing", tmp_path))
    assert lines[0] == ("q2_vce_peak_v", pytest.approx(1.35))
    path.unlink()
    failed(post("post_swing", tmp_path), "swing_points.txt")
