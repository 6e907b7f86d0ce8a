# ----------------------------------------------------------------------------
# test_measure_tools.py : shared ngspice and tool runner
# ----------------------------------------------------------------------------

import sys

import pytest

from measure import MeasureError
from measure.tools import run_tool, simulate

RC_DECK = """RC divider for the runner test
v1 a 0 dc 1
r1 a b 1k
r2 b 0 1k
.control
op
print v(b)
quit 0
.endc
.end
"""


def test_ngspice_run_passes(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)

    simulate(tmp_path, deck)

    assert "v(b) = 5.000000e-01" in (tmp_path / "rc.log").read_text()


def test_ngspice_error_line_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(RC_DECK.replace("r2 b 0 1k", "r2 b 0 1k\nxmissing b 0 nosuchcell"))

    with pytest.raises(MeasureError, match="ngspice failed"):
        simulate(tmp_path, deck)


def test_time_step_collapse_fails(tmp_path):
    deck = tmp_path / "collapse.sp"
    deck.write_text(RC_DECK.replace("op\n", "op\necho doAnalyses: TRAN:  Timestep too small\n"))

    with pytest.raises(MeasureError, match="Timestep too small"):
        simulate(tmp_path, deck)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot run"):
        run_tool(["no-such-tool-here"], tmp_path, tmp_path / "tool.log", 10)


def test_time_out_fails(tmp_path):
    with pytest.raises(MeasureError, match="ran past"):
        run_tool([sys.executable, "-c", "import time; time.sleep(5)"],
                 tmp_path, tmp_path / "tool.log", 1)
