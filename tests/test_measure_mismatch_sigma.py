# ----------------------------------------------------------------------------
# test_measure_mismatch_sigma.py : Ic-law spread over samples
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.mismatch_sigma import main, spread


def write_logs(folder, values, skip_code=None):
    logs = []
    for k, value in enumerate(values, start=1):
        run = folder / f"tt_sample_{k}"
        run.mkdir()
        lines = ["bias case: code 0 fc 0"]
        lines += [f"ic_law_code{code}_pct = {value * scale}"
                  for code, scale in ((0, 2), (5, 1), (15, 0.5)) if code != skip_code]
        (run / "run.log").write_text("\n".join(lines) + "\n")
        logs.append(run / "run.log")
    return logs


def test_spread_per_code(tmp_path):
    values = np.linspace(-2, 2, 20)
    result = spread(write_logs(tmp_path, values))
    assert result[5][0] == pytest.approx(0)
    assert result[5][1] == pytest.approx(values.std(ddof=1))
    assert result[0][1] == pytest.approx(2 * values.std(ddof=1))
    assert result[15][1] == pytest.approx(0.5 * values.std(ddof=1))


def test_missing_code_fails(tmp_path):
    with pytest.raises(MeasureError):
        spread(write_logs(tmp_path, np.zeros(20), skip_code=15))


def test_wrong_count_fails(tmp_path, capsys):
    write_logs(tmp_path, np.zeros(19))
    assert main([str(tmp_path)]) == 1
    assert "19 sample logs" in capsys.readouterr().err
