# ----------------------------------------------------------------------------
# test_measure_post.py : stab and nparams post scripts
# ----------------------------------------------------------------------------

import contextlib
import importlib
import io
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
import skrf

from measure import NoiseParameters

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^[a-z][a-z0-9_]* = -?[0-9.]+(e[-+][0-9]+)?$")


def post(script, folder, *arguments):
    """Run a post script in this process, as the sign-off tool would."""
    module = importlib.import_module(f"measure.{script}")
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            code = module.run(module.measure, [*arguments, "--dir", str(folder)])
        except SystemExit as exit:
            code = exit.code
    return SimpleNamespace(returncode=code, stdout=stdout.getvalue(),
                           stderr=stderr.getvalue())


def post_command(script, folder, *arguments):
    """Run a post script as python3 -m from the project root, on SIGNOFF_DIR."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", f"measure.{script}", *arguments],
                          cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines and all(FIGURE.match(line) for line in lines), result.stdout
    return [(name, float(value)) for name, value in
            (line.split(" = ") for line in lines)]


def failed(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(message, result.stderr), result.stderr


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    header = " " + "".join(f"{name:<16s}" for name in names)
    np.savetxt(path, rows, fmt="% .8e", delimiter=" ", header=header,
               comments="")


# ============================================================================
# post_stab
# ============================================================================

STAB_FREQ = skrf.Frequency(10e6, 10e9, 31, unit="Hz", sweep_type="log")


def attenuator(loss_db, frequency=STAB_FREQ):
    a = 10 ** (-np.broadcast_to(loss_db, (len(frequency),)) / 20)
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = a
    return skrf.Network(frequency=frequency, s=s, z0=50)


def stab_folder(folder, worst_code=11):
    # ngspice's RLC two-port has K a little above 1, the attenuators more,
    # and one code is potentially unstable at 1 GHz alone
    for code in range(16):
        path = folder / f"stab_code{code}.s2p"
        if code % 4 == 0:
            shutil.copy(CASES / "rlc.s2p", path)
            continue
        network = attenuator(3.0 + 0.1 * code)
        if code == worst_code:
            network.s[20] = [[0.8, 0.1], [3.0, 0.8]]
        network.write_touchstone(str(path))
    return folder


@pytest.mark.parametrize("worst_code", [2, 11])
def test_stab_names_the_worst_code(tmp_path, worst_code):
    result = figures(post("post_stab", stab_folder(tmp_path, worst_code)))

    assert [name for name, _ in result] == ["k_min", "k_min_code", "k_min_freq_ghz"]
    values = dict(result)
    assert values["k_min"] == pytest.approx(-0.274, rel=1e-5)
    assert values["k_min_code"] == worst_code
    assert values["k_min_freq_ghz"] == pytest.approx(1.0, rel=1e-5)


def test_stab_command_reads_signoff_dir(tmp_path):
    result = figures(post_command("post_stab", stab_folder(tmp_path)))
    assert dict(result)["k_min_code"] == 11


def test_stab_ngspice_files_alone(tmp_path):
    for code in range(16):
        shutil.copy(CASES / "rlc.s2p", tmp_path / f"stab_code{code}.s2p")
    values = dict(figures(post("post_stab", tmp_path)))

    assert values["k_min"] == pytest.approx(1.0, abs=1e-4)
    assert values["k_min_code"] == 0
    assert values["k_min_freq_ghz"] == pytest.approx(0.01, rel=1e-5)


def test_stab_missing_code(tmp_path):
    (stab_folder(tmp_path) / "stab_code7.s2p").unlink()
    failed(post("post_stab", tmp_path), r"codes 7\b")


def test_stab_short_span(tmp_path):
    stab_folder(tmp_path)
    short = skrf.Frequency(10e6, 5e9, 31, unit="Hz", sweep_type="log")
    attenuator(3.0, short).write_touchstone(str(tmp_path / "stab_code5.s2p"))
    failed(post("post_stab", tmp_path), "stab_code5.s2p: spans")


def test_stab_late_start(tmp_path):
    stab_folder(tmp_path)
    late = skrf.Frequency(10.2e6, 10e9, 31, unit="Hz", sweep_type="log")
    attenuator(3.0, late).write_touchstone(str(tmp_path / "stab_code5.s2p"))
    failed(post("post_stab", tmp_path), "stab_code5.s2p: spans")


def test_stab_span_within_one_percent(tmp_path):
    stab_folder(tmp_path)
    near = skrf.Frequency(10.09e6, 9.91e9, 31, unit="Hz", sweep_type="log")
    attenuator(3.0, near).write_touchstone(str(tmp_path / "stab_code5.s2p"))
    assert dict(figures(post("post_stab", tmp_path)))["k_min_code"] == 11


def test_stab_garbled_file(tmp_path):
    stab_folder(tmp_path)
    (tmp_path / "stab_code3.s2p").write_text("# Hz S RI R 50\n1e7 0.1 0.2\n")
    failed(post("post_stab", tmp_path), "stab_code3.s2p")


# ============================================================================
# post_nparams
# ============================================================================

NOISE  = NoiseParameters(fmin=10 ** (0.35 / 10), rn_ohm=9.5, yopt=1 / (48 + 21j))
SOURCE = np.array([50, 20, 120, 50 + 60j, 50 - 60j, 35 + 25j, 80 + 10j])


def nparams_folder(folder, source=SOURCE, freq=915e6):
    write_table(folder / "nparams_points.txt", {
        "freq_hz": np.broadcast_to(freq, source.shape),
        "rs_ohm":  source.real,
        "xs_ohm":  source.imag,
        "nf_db":   10 * np.log10(NOISE.noise_factor(source)),
    })
    return folder


def test_nparams_figures(tmp_path):
    result = figures(post("post_nparams", nparams_folder(tmp_path)))

    assert [name for name, _ in result] == ["rsopt_ohm", "xsopt_ohm", "fmin_db",
                                            "rn_ohm"]
    assert dict(result) == pytest.approx({"rsopt_ohm": 48.0, "xsopt_ohm": 21.0,
                                          "fmin_db": 0.35, "rn_ohm": 9.5},
                                         rel=1e-5)


def test_nparams_command(tmp_path):
    result = figures(post_command("post_nparams", nparams_folder(tmp_path)))
    assert dict(result)["rn_ohm"] == pytest.approx(9.5, rel=1e-5)


def test_nparams_two_frequencies(tmp_path):
    freq = np.full(SOURCE.shape, 915e6)
    freq[-1] = 902e6
    failed(post("post_nparams", nparams_folder(tmp_path, freq=freq)),
           "more than one frequency")


def test_nparams_three_points(tmp_path):
    failed(post("post_nparams", nparams_folder(tmp_path, SOURCE[:3])),
           "at least 4")


def test_nparams_missing_column(tmp_path):
    write_table(tmp_path / "nparams_points.txt",
                {"freq_hz": np.full(6, 915e6), "rs_ohm": SOURCE[:6].real,
                 "nf_db": np.ones(6)})
    failed(post("post_nparams", tmp_path), "no column xs_ohm")


def test_nparams_garbled_and_missing_file(tmp_path):
    failed(post("post_nparams", tmp_path), "cannot read")
    nparams_folder(tmp_path)
    path = tmp_path / "nparams_points.txt"
    path.write_text(path.read_text().replace("e+01", "e+O1", 1))
    failed(post("post_nparams", tmp_path), "not a number")
