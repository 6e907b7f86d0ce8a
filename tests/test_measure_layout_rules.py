# ----------------------------------------------------------------------------
# test_measure_layout_rules.py : LU.b and wide-line spacing script
# ----------------------------------------------------------------------------

import contextlib
import io
import math
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from measure import layout_rules

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^[a-z][a-z0-9_]* = -?[0-9.]+(e[-+][0-9]+)?$")


def build(case, folder, name="dut"):
    """Write the boxes of a case file, in um, into one GDS cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for line in (CASES / case).read_text().splitlines():
        fields = line.partition("#")[0].split()
        if fields:
            layer, datatype = map(int, fields[0].split("/"))
            box = db.DBox(*map(float, fields[1:]))
            cell.shapes(layout.layer(layer, datatype)).insert(box)
    path = folder / (Path(case).stem + ".gds")
    layout.write(str(path))
    return path


def rules(*arguments):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = layout_rules.run(layout_rules.measure, [str(a) for a in arguments])
    return SimpleNamespace(returncode=code, stdout=stdout.getvalue(),
                           stderr=stderr.getvalue())


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines and all(FIGURE.match(line) for line in lines), result.stdout
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines)}


def failed(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1, result.stderr
    assert re.search(message, result.stderr), result.stderr


# ============================================================================
# LU.b
# ============================================================================

@pytest.mark.parametrize("case, distance", [
    ("layout_lub_pass.txt", math.hypot(12, 13)),
    ("layout_lub_fail.txt", math.hypot(16, 16)),
])
def test_tie_distance(tmp_path, case, distance):
    values = figures(rules(build(case, tmp_path), "dut"))
    assert values == {"lub_max_um": pytest.approx(distance, abs=0.02)}


def one_box(folder, layer, box):
    """A cell dut holding one box, in um, on one layer."""
    layout = db.Layout()
    cell = layout.create_cell("dut")
    cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / "one_box.gds"
    layout.write(str(path))
    return path


def test_nplus_without_tie_fails(tmp_path):
    path = one_box(tmp_path, (1, 0), (0, 0, 2, 2))
    failed(rules(path, "dut"), "no substrate tie")


# ============================================================================
# Wide-line spacing
# ============================================================================

@pytest.mark.parametrize("case, expected", [
    ("layout_metal1_pass.txt",      {"metal1": 0.03, "metal3": 0.10}),
    ("layout_metal1_fail.txt",      {"metal1": -0.02, "metal2": 0.06}),
    ("layout_metal2_pass.txt",      {"metal1": 0.05, "metal2": 0.02}),
    ("layout_metal4_fail.txt",      {"metal1": 0.08, "metal4": -0.02}),
    ("layout_metal3_wide_pass.txt", {"metal3": 0.02}),
    ("layout_metal5_wide_fail.txt", {"metal5": -0.05}),
    ("layout_topmetal2_pass.txt",   {"topmetal2": 0.2}),
    ("layout_topmetal2_fail.txt",   {"topmetal2": -0.5}),
])
def test_spacing_margin(tmp_path, case, expected):
    values = figures(rules(build(case, tmp_path), "dut"))
    wanted = {f"margin_{name}_um": pytest.approx(margin, abs=0.002)
              for name, margin in expected.items()}
    wanted["wide_space_margin_um"] = pytest.approx(min(expected.values()),
                                                   abs=0.002)
    assert values == wanted


def test_lone_wide_line_reads_the_reach(tmp_path):
    path = one_box(tmp_path, (10, 0), (0, 0, 1, 20))
    assert figures(rules(path, "dut")) == {
        "wide_space_margin_um": layout_rules.REACH_UM,
        "margin_metal2_um": layout_rules.REACH_UM}


# ============================================================================
# Refused inputs
# ============================================================================

def test_missing_file_fails(tmp_path):
    failed(rules(tmp_path / "none.gds", "dut"), "no such file")


def test_text_file_fails():
    failed(rules(CASES / "layout_lub_pass.txt", "dut"), "unreadable")


def test_missing_cell_fails(tmp_path):
    failed(rules(build("layout_lub_pass.txt", tmp_path), "nocell"), "no cell nocell")


def test_empty_cell_fails(tmp_path):
    failed(rules(build("layout_empty.txt", tmp_path), "dut"), "no drawn shapes")


def test_command_line(tmp_path):
    path = build("layout_metal4_fail.txt", tmp_path)
    result = subprocess.run([sys.executable, "-m", "measure.layout_rules",
                             str(path), "dut"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert figures(result)["wide_space_margin_um"] == pytest.approx(-0.02, abs=0.002)
    missing = subprocess.run([sys.executable, "-m", "measure.layout_rules",
                              str(path), "nocell"], cwd=ROOT,
                             capture_output=True, text=True, timeout=60)
    failed(missing, "no cell nocell")


def test_netlist_must_hold_the_cell(tmp_path):
    path = build("layout_lub_pass.txt", tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt other a b\n.ends\n.SUBCKT dut a b\n.ends\n")
    assert figures(rules(path, "dut", "--netlist", netlist))["lub_max_um"] > 0
    failed(rules(path, "other2", "--netlist", netlist), "no subcircuit other2")
    failed(rules(path, "dut", "--netlist", tmp_path / "none.spice"), "cannot read")
