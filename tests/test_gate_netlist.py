# ----------------------------------------------------------------------------
# test_gate_netlist.py : flow gate netlist to kit-cell SPICE
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.gate_netlist import cell_pins, gate_subcircuit, read_verilog

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).parent / "cases"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / \
    "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


@pytest.fixture(scope="module")
def library():
    return LIBRARY.read_text()


@pytest.fixture(scope="module")
def small():
    return (CASES / "gates_small.v").read_text()


def instances(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("x")]
    return {fields[0]: fields[1:] for fields in lines}


# ============================================================================
# Known answer
# ============================================================================

def test_kit_pin_order(library):
    cells = cell_pins(library)

    assert cells["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_buf_2"] == ["X", "A", "VDD", "VSS"]


def test_small_netlist(small, library):
    text = gate_subcircuit(small, library, source="gates_small.v")
    cells = instances(text)

    assert text.splitlines()[0].startswith("* edelna_seq_gates.spice, generated "
                                           "by measure/gate_netlist.py")
    assert ".subckt edelna_seq_gates en clk rst_n code0 code1 code2 code3 pd fc " \
           "charge_all code_q0 code_q1 code_q2 code_q3 ready vddd vss" in text
    assert cells["xstate_0___DFF_PN0_"] == \
        ["n_state_0_", "clk", "code2", "n_awake", "vddd", "vss", "sg13g2_dfrbpq_1"]
    assert cells["x_11_"] == ["n_net1", "x_11__q_n_open", "clk", "code1",
                              "n_awake", "vddd", "vss", "sg13g2_dfrbp_1"]
    assert cells["x_12_"] == ["pd", "n_state_0_", "vddd", "vss", "sg13g2_inv_1"]
    assert cells["x_14_"] == ["charge_all", "vddd", "vss", "sg13g2_tielo"]


def test_assign_joins_a_net_to_its_port(small, library):
    cells = instances(gate_subcircuit(small, library))

    assert cells["x_18_"][0] == "code_q3"
    assert cells["x_15_"][0] == "code_q0"


def test_fill_cells_are_dropped(small, library):
    cells = instances(gate_subcircuit(small, library))

    assert len(cells) == 11
    assert not any("fill" in fields[-1] for fields in cells.values())


def test_reader_keeps_bus_bits_and_escaped_names(small):
    ports, parts, aliases = read_verilog(small)

    assert ports["code_q[2]"] == "output" and ports["code[0]"] == "input"
    assert ("sg13g2_inv_1", "_12_", {"A": "state[0]", "Y": "pd"}) in parts
    assert aliases == [("code_q[3]", "net9")]


def test_command_writes_the_file(tmp_path):
    output = tmp_path / "gates.spice"
    result = subprocess.run([sys.executable, "-m", "measure.gate_netlist",
                             str(CASES / "gates_small.v"), str(LIBRARY), str(output)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)

    assert result.returncode == 0, result.stderr
    assert output.read_text().count("\nx") == 11


# ============================================================================
# Refused netlists
# ============================================================================

@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_inv_1 _12_", "sg13g2_inv_9 _12_", "no cell sg13g2_inv_9"),
    (".A(\\state[0] ),\n    .Y(pd)", ".B(\\state[0] ),\n    .Y(pd)", "has no pin B"),
    (" .D(code[2]),\n", "", "input D of sg13g2_dfrbpq_1 is open"),
    ("    .D(code[1]),", "    .D(),", "input D of sg13g2_dfrbp_1 is open"),
    (" output ready;", " output ready;\n output spare;", "extra: spare"),
    (" input rst_n;", "", "missing: rst_n"),
    (".X(code_q[0]));", ".X(code_q[0]),\n    .X(pd));", "pin X given twice"),
    (".X(awake));", ".X({awake, pd}));", "cannot read net"),
    ("sg13g2_nor2_1 _13_ (", "sg13g2_nor2_1 _13_ ((", "cannot read"),
    ("module edelna_seq ", "module other_seq ", "not edelna_seq"),
    ("endmodule", "endmodule\nmodule spare (a);\n input a;\nendmodule", "2 modules"),
    ("output1 (.A(net1),", "output1 (.A(NET1),", "both become node"),
    (" assign code_q[3] = net9;", " assign code_q[3] = fc;", "needs a cell"),
    (" sg13g2_and2_1 _18_ (.A(awake), .B(code[3]), .X(net9));", "",
     "outputs code_q3 reach no cell"),
])
def test_refused(small, library, old, new, message):
    assert old in small
    with pytest.raises(MeasureError, match=message):
        gate_subcircuit(small.replace(old, new), library)


def test_empty_library(small):
    with pytest.raises(MeasureError, match="no subcircuit"):
        gate_subcircuit(small, "* nothing\n")


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.gate_netlist",
                             str(tmp_path / "none.v"), str(LIBRARY),
                             str(tmp_path / "gates.spice")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)

    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "gates.spice").exists()
