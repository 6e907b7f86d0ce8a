# ----------------------------------------------------------------------------
# test_measure_loop.py : Tian loop gain, phase margin and the loop bench
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError
from measure.loop_bench import code_margin, figures, probed_cells
from measure.loop_gain import Margin, loop_gain, phase_margin
from measure.wrdata import read_wrdata

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FREQ  = np.logspace(0, 9, 901)
T0    = 5000.0
POLES = (1e3, 1e6)             # Hz


def two_pole(freq, t0=T0, poles=POLES):
    s = 2j * np.pi * np.asarray(freq)
    return t0 / ((1 + s / (2 * np.pi * poles[0])) * (1 + s / (2 * np.pi * poles[1])))


def two_pole_margin(t0=T0, poles=POLES):
    f_unity = brentq(lambda f: abs(two_pole(f, t0, poles)) - 1, poles[0], 1e10)
    phase = np.degrees(np.arctan(f_unity / poles[0]) + np.arctan(f_unity / poles[1]))
    return 180 - phase, f_unity


def probe_runs(gain, load, output):
    """Both injections of a loop whose driver is a transconductance.

    The driver sinks G v_forward from the return node, which sees the
    admittance output, and the forward node sees load. The return ratio
    of G is gain = G / (load + output).
    """
    g = gain * (load + output)
    total = load + output + g
    v_forward = output / total
    v_return = -(load + g) / total
    i_probe = (output + g) / total
    return v_forward, v_return, i_probe


def test_loop_gain_of_a_known_loop():
    s = 2j * np.pi * FREQ
    load = 1 / 10e3 + s * 2e-12
    output = 1 / 200e3 + s * 0.5e-12
    gain = two_pole(FREQ)

    result = loop_gain(*probe_runs(gain, load, output))

    assert result == pytest.approx(gain, rel=1e-9)


def test_loop_gain_does_not_depend_on_the_injected_current():
    load, output, gain = 1e-4, 5e-6, 300.0 + 0j
    v_forward, v_return, i_probe = probe_runs(gain, load, output)
    assert loop_gain(v_forward, v_return, 3 * i_probe, 3.0) == \
        pytest.approx(gain, rel=1e-9)


def test_phase_margin_of_two_poles():
    expected, f_unity = two_pole_margin()
    margin = phase_margin(FREQ, two_pole(FREQ))

    assert 20 < expected < 30
    assert margin.pm_deg == pytest.approx(expected, abs=0.05)
    assert margin.f_unity_hz == pytest.approx(f_unity, rel=2e-3)
    assert margin.low_gain == pytest.approx(T0, rel=1e-3)


def test_phase_margin_of_a_wide_pole_pair():
    expected, _ = two_pole_margin(t0=100.0, poles=(1e3, 1e7))
    assert phase_margin(FREQ, two_pole(FREQ, 100.0, (1e3, 1e7))).pm_deg == \
        pytest.approx(expected, abs=0.05)
    assert expected > 80


def test_ngspice_probe_case():
    # the probe of tests/cases/loop_probe.cir, written by ngspice 45
    voltage = read_wrdata(CASES / "loop_v.txt")
    current = read_wrdata(CASES / "loop_i.txt")
    freq = voltage["frequency"]
    gain = loop_gain(voltage["v_forward"], voltage["v_return"],
                     current["i_probe"])
    expected, f_unity = two_pole_margin()

    assert gain == pytest.approx(two_pole(freq), rel=1e-4)
    margin = phase_margin(freq, gain)
    assert margin.pm_deg == pytest.approx(expected, abs=0.1)
    assert margin.f_unity_hz == pytest.approx(f_unity, rel=2e-3)


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not negative"):
        phase_margin(FREQ, -two_pole(FREQ))


def test_gain_below_one_fails():
    with pytest.raises(MeasureError, match="not above 1"):
        phase_margin(FREQ, two_pole(FREQ, t0=0.5))


def test_gain_that_never_falls_to_one_fails():
    with pytest.raises(MeasureError, match="stays above 1"):
        phase_margin(FREQ[:300], two_pole(FREQ[:300]))


@pytest.mark.parametrize("bad", ["length", "nan", "order"])
def test_garbled_sweep_fails(bad):
    freq, gain = FREQ.copy(), two_pole(FREQ)
    if bad == "length":
        gain = gain[:-1]
    elif bad == "nan":
        gain[10] = np.nan
    else:
        freq[[10, 11]] = freq[[11, 10]]
    with pytest.raises(MeasureError):
        phase_margin(freq, gain)


@pytest.mark.parametrize("first, second, f_worst", [(-120, -145, 10 ** 3.5),
                                                    (-145, -120, 10 ** 1.5)])
def test_worst_of_several_crossings(first, second, f_worst):
    # |T| falls through 1, rises through it and falls again; the margins
    # are 180 + first, 180 + second and 80 deg
    freq = np.logspace(0, 7, 8)
    magnitude = np.array([100, 2, 0.5, 0.5, 2, 2, 0.5, 0.1])
    phase = np.array([-10, first, first, second, second, -100, -100, -100])
    margin = phase_margin(freq, magnitude * np.exp(1j * np.radians(phase)))

    assert margin.pm_deg == pytest.approx(35.0)
    assert margin.f_unity_hz == pytest.approx(f_worst, rel=1e-9)


# ============================================================================
# Loop bench
# ============================================================================

CELLS = """* two cells
.subckt other a b
r1 a b 1k
.ends
.subckt bias_dac iref idac pd vdda vss
XMPx bx gl vdda vdda sg13_lv_pmos w=12u l=4u ng=1 m=1
XQc bx bb vss vss npn13G2 Nx=3
XMNb bd bx vss vss sg13_hv_nmos w=2u
+ l=8u ng=1 m=1
XCm bx bb cap_cmim w=7.3u l=7.3u m=1
XMNk gl bx vss vss sg13_hv_nmos w=22u l=8u ng=11 m=1
.ends
"""


def test_probed_cells_split_the_collector_node():
    text = probed_cells(CELLS)
    lines = text.splitlines()

    assert "XMNb bd bx_gate vss vss sg13_hv_nmos w=2u l=8u ng=1 m=1" in lines
    assert "XMNk gl bx_gate vss vss sg13_hv_nmos w=22u l=8u ng=11 m=1" in lines
    assert "XQc bx bb vss vss npn13G2 Nx=3" in lines
    assert "XCm bx bb cap_cmim w=7.3u l=7.3u m=1" in lines
    assert "vloop_probe bx_gate bx dc 0 ac 0" in lines
    assert "iloop_probe 0 bx_gate dc 0 ac 0" in lines
    assert lines.index("iloop_probe 0 bx_gate dc 0 ac 0") < lines.index(".ends", 4)
    assert "r1 a b 1k" in lines


EXTRACTED = """* bias_dac, extracted by Magic
.subckt bias_dac iref idac pd vdda vss
X7 gl bx vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=8u
X19 vss bx gl vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=8u
X31 bx bb cap_cmim l=7.3u w=7.3u
X57 vss pdl bx vss sg13_lv_nmos w=1u l=0.13u
X71 vss bx bd vss sg13_hv_nmos w=2u l=8u
X86 vdda gl bx vdda sg13_lv_pmos w=6u l=3u
XQc bx bb vss vss npn13g2 nx=3
Cw1 bb bx 3.31353e-15
.ends
"""


def test_probed_cells_move_renumbered_fingers():
    lines = probed_cells(EXTRACTED).splitlines()

    assert sum("bx_gate" in line.split()[2:3] for line in lines if line[:1] == "X") == 3
    assert "X71 vss bx_gate bd vss sg13_hv_nmos w=2u l=8u" in lines
    assert "X57 vss pdl bx vss sg13_lv_nmos w=1u l=0.13u" in lines
    assert "X86 vdda gl bx vdda sg13_lv_pmos w=6u l=3u" in lines
    assert "Cw1 bb bx 3.31353e-15" in lines


def test_probed_cells_refuse_a_cell_with_no_gate_on_the_node():
    text = CELLS.replace("XMNk gl bx", "XMNk gl gl").replace("XMNb bd bx", "XMNb bd bd")
    with pytest.raises(MeasureError, match="no MOS gate on bx"):
        probed_cells(text)


@pytest.mark.parametrize("change, message", [
    ((".subckt bias_dac", ".subckt bias_dak"), "0 definitions"),
    (("XMNk gl bx vss vss sg13_hv_nmos w=22u l=8u ng=11 m=1\n.ends\n", ""),
     "no .ends"),
])
def test_probed_cells_refuse_a_changed_cell(change, message):
    with pytest.raises(MeasureError, match=message):
        probed_cells(CELLS.replace(*change))


@pytest.mark.parametrize("first, second", [(70.0, 50.0), (50.0, 70.0)])
def test_figures_pick_the_worst_code(first, second):
    margins = {0: Margin(first, 1e6, 1000.0), 15: Margin(second, 2e6, 100.0)}
    values = dict(figures(margins))

    assert values["pm_deg"] == 50.0
    assert values["f_unity_mhz"] == (1.0 if first < second else 2.0)
    assert values["pm_code0_deg"] == first
    assert values["pm_code15_deg"] == second
    assert values["loop_gain_code0_db"] == pytest.approx(60.0)
    assert values["loop_gain_code15_db"] == pytest.approx(40.0)


def test_code_margin_from_tables(tmp_path):
    for kind in ("v", "i"):
        (tmp_path / f"loop_code3_{kind}.txt").write_text(
            (CASES / f"loop_{kind}.txt").read_text())
    expected, _ = two_pole_margin()
    assert code_margin(tmp_path, 3).pm_deg == pytest.approx(expected, abs=0.1)

    (tmp_path / "loop_code3_i.txt").write_text(
        "\n".join((CASES / "loop_i.txt").read_text().splitlines()[:50]) + "\n")
    with pytest.raises(MeasureError, match="differ in frequency"):
        code_margin(tmp_path, 3)
    with pytest.raises(MeasureError, match="cannot read"):
        code_margin(tmp_path, 4)


def test_command_without_signoff_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "measure.loop_bench",
                             "--dir", str(tmp_path)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_HEADER" in result.stderr
