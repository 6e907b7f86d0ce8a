# ----------------------------------------------------------------------------
# test_flow_bench.py : slack and route readers of the flow bench
# ----------------------------------------------------------------------------

import hashlib
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.flow_bench import (STAGE, check_stamp, corner_slacks, figures,
                                route_violations, sta_script, summary_slack)

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
STA   = (CASES / "flow_sta.log").read_text()


def swapped(text, first, second):
    return text.replace(first, "@").replace(second, first).replace("@", second)


# ============================================================================
# Timing
# ============================================================================

def test_slacks_of_a_known_log():
    slacks = corner_slacks(STA)

    assert slacks == {("setup", "slow"): 24.3487, ("setup", "fast"): 24.6673,
                      ("hold", "slow"): 0.1435, ("hold", "fast"): 0.0416}


def test_worst_of_both_corners_in_both_orders():
    # setup is worst at slow and hold at fast, then the other way round
    first = dict(figures(corner_slacks(STA), 0))
    other = swapped(swapped(STA, "24.3487", "24.6673"), "0.1435", "0.0416")
    second = dict(figures(corner_slacks(other), 0))

    assert first["setup_slack_ns"] == 24.3487 and first["hold_slack_ns"] == 0.0416
    assert second["setup_slack_ns"] == 24.3487 and second["hold_slack_ns"] == 0.0416
    assert second["setup_slack_fast_ns"] == 24.3487
    assert second["hold_slack_slow_ns"] == 0.0416


def test_negative_slack():
    text = STA.replace("0.1435", "-0.2100").replace("24.6673", "-1.5000")
    result = dict(figures(corner_slacks(text), 3))

    assert result["hold_slack_ns"] == -0.21
    assert result["setup_slack_ns"] == -1.5
    assert result["route_violations"] == 3


def test_figure_names():
    names = [name for name, _ in figures(corner_slacks(STA), 0)]

    assert names == ["setup_slack_ns", "setup_slack_slow_ns", "setup_slack_fast_ns",
                     "hold_slack_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
                     "route_violations"]


@pytest.mark.parametrize("old, new, message", [
    ("flow_bench: hold fast", "flow_bench: hold fost", "no hold fast report"),
    ("flow_bench: end", "", "ends before its last report"),
    ("0.0416", "0.04x6", "not a number"),
    ("24.3487", "", "not a number"),
    ("flow_bench: end", "[ERROR STA-0134] nokit is not the name of a scene.\n"
                        "flow_bench: end", "OpenSTA failed"),
])
def test_garbled_timing_log(old, new, message):
    assert old in STA
    with pytest.raises(MeasureError, match=message):
        corner_slacks(STA.replace(old, new))


def test_no_paths():
    with pytest.raises(MeasureError, match="no summary table"):
        summary_slack("No paths found.\n")


@pytest.mark.parametrize("rows, worst", [
    (("3.0000", "-0.5000"), -0.5),
    (("-0.5000", "3.0000"), -0.5),
])
def test_worst_path_group(rows, worst):
    header = STA.split("flow_bench: setup slow\n")[1].split("\n")[:2]
    table = "\n".join(header + [f"start{index}/Q (cell) end{index}/D (cell)   {slack}"
                               for index, slack in enumerate(rows)])
    assert summary_slack(table) == worst


def test_empty_summary_table():
    header = STA.split("flow_bench: setup slow\n")[1].split("\n")[:2]
    with pytest.raises(MeasureError, match="has no path"):
        summary_slack("\n".join(header))


def test_script_times_every_corner():
    script = sta_script(Path("/r"), Path("/lib"))

    assert "read_liberty -corner slow /lib/sg13g2_stdcell_slow_1p35V_125C.lib" in script
    assert "read_liberty -corner fast /lib/sg13g2_stdcell_fast_1p65V_m40C.lib" in script
    for delay in ("max", "min"):
        for corner in ("slow", "fast"):
            assert f"report_checks -path_delay {delay} -corner {corner} " \
                   "-format summary" in script


# ============================================================================
# Routing
# ============================================================================

def test_clean_route():
    log = (CASES / "flow_route_clean.log").read_text()

    assert route_violations(log, "") == 0


def test_route_with_violations():
    log = (CASES / "flow_route_iter0.log").read_text()
    report = (CASES / "flow_route_iter0.rpt").read_text()

    assert route_violations(log, report) == 46


@pytest.mark.parametrize("log, report, message", [
    ("flow_route_iter0.log", None, "lists 0 violations, the log 46"),
    ("flow_route_clean.log", "flow_route_iter0.rpt", "lists 46 violations, the log 0"),
    (None, None, "no violation count"),
])
def test_route_disagreement(log, report, message):
    log = (CASES / log).read_text() if log else ""
    report = (CASES / report).read_text() if report else ""
    with pytest.raises(MeasureError, match=message):
        route_violations(log, report)


def test_route_not_completed():
    log = (CASES / "flow_route_clean.log").read_text()
    with pytest.raises(MeasureError, match="did not complete"):
        route_violations(log.replace("Complete detail routing", "Stopped"), "")


def test_garbled_route_report():
    log = (CASES / "flow_route_iter0.log").read_text()
    report = (CASES / "flow_route_iter0.rpt").read_text()
    with pytest.raises(MeasureError, match="neither a violation"):
        route_violations(log, report.replace("\tsrcs:", "srcs:", 1))


def test_garbled_route_count():
    log = (CASES / "flow_route_clean.log").read_text()
    with pytest.raises(MeasureError, match="not a number"):
        route_violations(log.replace("violations = 0.", "violations = none."), "")


# ============================================================================
# Source stamp
# ============================================================================

def stamp_folder(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "a.sv").write_text("module a; endmodule\n")
    (tmp_path / "b.mk").write_text("X = 1\n")
    work = tmp_path / "work"
    work.mkdir()
    lines = [f"{hashlib.sha256((tmp_path / name).read_bytes()).hexdigest()}  {name}"
             for name in ("rtl/a.sv", "b.mk")]
    (work / "sources.sha256").write_text("\n".join(lines) + "\n")
    return work


def test_stamp_of_unchanged_sources(tmp_path):
    check_stamp(stamp_folder(tmp_path), tmp_path, ("rtl/a.sv", "b.mk"))


def test_stamp_of_a_changed_source(tmp_path):
    work = stamp_folder(tmp_path)
    (tmp_path / "b.mk").write_text("X = 2\n")
    with pytest.raises(MeasureError, match="b.mk changed"):
        check_stamp(work, tmp_path, ("rtl/a.sv", "b.mk"))


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("garbled\n", "unreadable line"),
])
def test_bad_stamp(tmp_path, text, message):
    work = tmp_path / "work"
    work.mkdir()
    if text is not None:
        (work / "sources.sha256").write_text(text)
    with pytest.raises(MeasureError, match=message):
        check_stamp(work, tmp_path, ("b.mk",))


def test_stamp_without_a_source(tmp_path):
    with pytest.raises(MeasureError, match="no digest of c.tcl"):
        check_stamp(stamp_folder(tmp_path), tmp_path, ("rtl/a.sv", "c.tcl"))


# ============================================================================
# Bench command
# ============================================================================

def work_folder(tmp_path, exit_code):
    """A flow work folder of the current sources and a stand-in openroad."""
    work = tmp_path / "work"
    for part, names in (("results", ("6_final.odb", "6_final.sdc", "6_final.spef")),
                        ("logs", ()), ("reports", ())):
        folder = work / part / STAGE
        folder.mkdir(parents=True)
        for name in names:
            (folder / name).write_text("x\n")
    (work / "logs" / STAGE / "5_2_route.log").write_text(
        (CASES / "flow_route_clean.log").read_text())
    (work / "reports" / STAGE / "5_route_drc.rpt").write_text("")
    sources = [line for line in (ROOT / "flow" / "run.sh").read_text().split("sources=(")[1]
               .split(")")[0].split()]
    (work / "sources.sha256").write_text("".join(
        f"{hashlib.sha256((ROOT / name).read_bytes()).hexdigest()}  {name}\n"
        for name in sources))
    tool = tmp_path / "openroad"
    tool.write_text(f"#!{sys.executable}\nimport sys\n"
                    f"sys.stdout.write(open({str(CASES / 'flow_sta.log')!r}).read())\n"
                    f"sys.exit({exit_code})\n")
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    return work, tool


def bench(tmp_path, work, tool):
    return subprocess.run([sys.executable, "-m", "measure.flow_bench",
                           "--work", str(work), "--openroad", str(tool),
                           "--dir", str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_bench_prints_figures(tmp_path):
    result = bench(tmp_path, *work_folder(tmp_path, 0))

    assert result.returncode == 0, result.stderr
    assert "setup_slack_ns = 24.3487" in result.stdout
    assert "hold_slack_ns = 0.0416" in result.stdout
    assert "route_violations = 0" in result.stdout


def test_bench_fails_when_openroad_fails(tmp_path):
    result = bench(tmp_path, *work_folder(tmp_path, 1))

    assert result.returncode != 0 and result.stdout == ""
    assert "openroad failed" in result.stderr


def test_bench_fails_without_the_route_report(tmp_path):
    work, tool = work_folder(tmp_path, 0)
    (work / "reports" / STAGE / "5_route_drc.rpt").unlink()
    result = bench(tmp_path, work, tool)

    assert result.returncode != 0 and result.stdout == ""
    assert "5_route_drc.rpt: cannot read" in result.stderr


def test_bench_fails_without_the_database(tmp_path):
    work, tool = work_folder(tmp_path, 0)
    (work / "results" / STAGE / "6_final.spef").unlink()
    result = bench(tmp_path, work, tool)

    assert result.returncode != 0 and "6_final.spef: no such file" in result.stderr


def test_bench_fails_without_openroad(tmp_path):
    work, _ = work_folder(tmp_path, 0)
    result = bench(tmp_path, work, tmp_path / "none")

    assert result.returncode != 0 and "cannot run openroad" in result.stderr
