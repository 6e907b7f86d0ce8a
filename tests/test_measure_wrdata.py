# ----------------------------------------------------------------------------
# test_measure_wrdata.py : ngspice wrdata reader
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_transient_table_from_ngspice():
    table = read_wrdata(CASES / "rc_tran.txt")

    assert list(table) == ["time", "v(a)", "v(b)"]
    assert all(column.shape == (71,) for column in table.values())
    assert table["time"][0] == 0 and table["time"][-1] == pytest.approx(8e-6)
    assert table["v(a)"].max() == pytest.approx(1.0)
    assert (np.diff(table["time"]) > 0).all()


def test_complex_vector_is_one_column():
    table = read_wrdata(CASES / "rc_ac.txt")
    expected = 1 / (1 + 2j * np.pi * table["frequency"] * 1e3 * 1e-9)

    assert list(table) == ["frequency", "v(b)"]
    assert table["v(b)"].dtype == complex
    assert np.allclose(table["v(b)"], expected, rtol=1e-6, atol=0)


@pytest.mark.parametrize("name", [
    "missing.txt",
    "empty.txt",
    "header_only.txt",
    "wrong_fields.txt",
    "not_number.txt",
    "nan_field.txt",
    "rc_inf.txt",
    "no_header.txt",
    "two_scales.txt",
])
def test_bad_table_is_rejected(name):
    with pytest.raises(MeasureError, match=name):
        read_wrdata(CASES / name)


def test_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)
