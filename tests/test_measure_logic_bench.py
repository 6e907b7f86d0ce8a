# ----------------------------------------------------------------------------
# test_measure_logic_bench.py : Icarus logic bench and its figures
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.logic_bench import BENCHES, RTL, benches, figure, step

ROOT = Path(__file__).resolve().parents[1]

CLEAR_CODE   = "            code_reg <= 4'b0000;\n"
SYNC_ON_EN   = ("always_ff @(posedge clk or negedge awake) begin\n"
                "        if (!awake) wake_sync <= 2'b00;")
SYNC_ON_RSTN = ("always_ff @(posedge clk or negedge rst_n) begin\n"
                "        if (!rst_n) wake_sync <= 2'b00;")


def project_copy(folder, edits=()):
    """The RTL and bench sources under folder, each edit (path, old, new) made."""
    paths = set(RTL)
    for sources, _, _ in BENCHES.values():
        paths.update(sources)
    for path in paths:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, folder / path)
    for path, old, new in edits:
        text = (folder / path).read_text()
        assert old in text, f"{path} has no '{old.strip()}'"
        (folder / path).write_text(text.replace(old, new))
    return folder


# ============================================================================
# Figure lines
# ============================================================================

def test_figure_reads_its_count():
    text = "FAIL 12.0 ns [case] message\n  failures = 3\nunknown_outputs = 0\n"

    assert figure(text, "failures") == 3
    assert figure(text, "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "",
    "failure = 0\n",
    "failures = 0\nfailures = 0\n",
    "failures = three\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures =\n",
])
def test_figure_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(MeasureError):
        figure(text, "failures")


# ============================================================================
# Tool steps
# ============================================================================

def test_step_fails_on_a_non_zero_exit(tmp_path):
    command = [sys.executable, "-c", "print('partial'); raise SystemExit(3)"]

    with pytest.raises(MeasureError, match="exited with 3"):
        step(command, tmp_path, tmp_path / "step.log")


def test_step_fails_on_a_missing_tool(tmp_path):
    with pytest.raises(MeasureError, match="cannot run"):
        step(["no_such_tool_here"], tmp_path, tmp_path / "step.log")


# ============================================================================
# Benches on the sequencer
# ============================================================================

def test_project_sequencer_passes(tmp_path):
    assert benches(ROOT, tmp_path / "run") == [("failures", 0), ("unknown_outputs", 0)]


def test_uncleared_code_register_gives_four_unknown_outputs(tmp_path):
    root = project_copy(tmp_path / "root", [("rtl/edelna_seq.sv", CLEAR_CODE, "")])

    result = dict(benches(root, tmp_path / "run"))

    assert result["unknown_outputs"] == 4
    assert result["failures"] > 0


def test_synchronizer_cleared_by_rst_n_alone_fails_the_bench(tmp_path):
    root = project_copy(tmp_path / "root",
                        [("rtl/edelna_seq.sv", SYNC_ON_EN, SYNC_ON_RSTN)])

    result = dict(benches(root, tmp_path / "run"))

    assert result["failures"] > 0
    assert result["unknown_outputs"] == 0


def test_compile_error_fails(tmp_path):
    root = project_copy(tmp_path / "root",
                        [("rtl/edelna_seq.sv", "endmodule", "endmodul")])

    with pytest.raises(MeasureError, match="iverilog exited"):
        benches(root, tmp_path / "run")


def test_bench_without_its_figure_fails(tmp_path):
    root = project_copy(tmp_path / "root", [(
        "bench/edelna_reset_tb.sv",
        '$display("unknown_outputs = %0d", $countones(unknown));', "")])

    with pytest.raises(MeasureError, match="no line 'unknown_outputs = N'"):
        benches(root, tmp_path / "run")


def test_zero_failures_beside_fail_lines_is_refused(tmp_path):
    root = project_copy(tmp_path / "root", [(
        "bench/edelna_seq_tb.sv",
        '$display("failures = %0d", failures);',
        '$display("FAIL planted line"); $display("failures = 0");')])

    with pytest.raises(MeasureError, match="FAIL lines"):
        benches(root, tmp_path / "run")


def test_bench_past_its_time_limit_fails(tmp_path):
    root = project_copy(tmp_path / "root", [(
        "bench/edelna_seq_tb.sv", "RUN_LIMIT   = 200000.0;", "RUN_LIMIT   = 1000.0;")])

    with pytest.raises(MeasureError, match="vvp exited with 1"):
        benches(root, tmp_path / "run")


def test_missing_source_fails(tmp_path):
    root = project_copy(tmp_path / "root")
    (root / "bench" / "bias_model.sv").unlink()

    with pytest.raises(MeasureError, match="no source"):
        benches(root, tmp_path / "run")


# ============================================================================
# Command line
# ============================================================================

def test_command_prints_both_figures(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.logic_bench",
                             "--dir", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)

    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["failures = 0", "unknown_outputs = 0"]


def test_command_without_icarus_exits_non_zero(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))

    result = subprocess.run([sys.executable, "-m", "measure.logic_bench",
                             "--dir", str(tmp_path / "run")], cwd=ROOT,
                            env=environment, capture_output=True, text=True,
                            timeout=600)

    assert result.returncode != 0
    assert "cannot run iverilog" in result.stderr
    assert "failures" not in result.stdout
