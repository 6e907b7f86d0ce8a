# ----------------------------------------------------------------------------
# test_measure_views.py : source-pull noise table and the views bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest
import skrf

from measure import MeasureError, NoiseParameters, write_touchstone
from measure.views import (noise_table, read_source_pull, source_impedance,
                           view_figures)
from measure.views_bench import noise_bench_nf, view_name, write_deck

FREQ   = np.array([0.5e9, 0.915e9, 1.5e9])
POINTS = [(50, 0, 0), (25, 0, 0), (100, 0, 0), (50, 8e-9, 0),
          (50, 0, 3e-12), (100, 0, 2e-12), (25, 4e-9, 0)]


def known(freq):
    zopt = (40 + 30j) * freq / 1e9
    return NoiseParameters(fmin=10 ** ((1.0 + freq / 1e9) / 10),
                           rn_ohm=10 + 5 * freq / 1e9, yopt=1 / zopt)


def source_pull():
    freq, zs, nf_db = [], [], []
    for rs, ls, cs in POINTS:
        for freq_now in FREQ:
            z = source_impedance(freq_now, rs, ls, cs)
            freq.append(freq_now)
            zs.append(z)
            nf_db.append(10 * np.log10(known(freq_now).noise_factor(z)))
    return np.array(freq), np.array(zs), np.array(nf_db)


def test_source_impedance():
    omega = 2 * np.pi * 1e9
    assert source_impedance(1e9, 50, 8e-9, 0) == pytest.approx(50 + 1j * omega * 8e-9)
    assert source_impedance(1e9, 50, 0, 3e-12) == pytest.approx(
        1 / (1 / 50 + 1j * omega * 3e-12))


def test_noise_table_recovers_each_frequency():
    table = noise_table(*source_pull())

    assert table.freq_hz == pytest.approx(FREQ)
    for index, freq in enumerate(FREQ):
        true = known(freq)
        assert table.fmin_db[index] == pytest.approx(true.fmin_db, rel=1e-6)
        assert table.rn_ohm[index] == pytest.approx(true.rn_ohm, rel=1e-6)
        assert table.gamma_opt[index] == pytest.approx(
            (true.zopt - 50) / (true.zopt + 50), rel=1e-6)


def test_too_few_sources_name_the_frequency():
    freq, zs, nf_db = source_pull()
    keep = np.isin(zs, zs[freq == 1.5e9][:3]) | (freq != 1.5e9)
    with pytest.raises(MeasureError, match="at 1.5e\\+09 Hz: 3 distinct"):
        noise_table(freq[keep], zs[keep], nf_db[keep])


def test_source_pull_tables(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(" frequency nf_db rs_ohm ls_h cs_f\n"
                    " 9.15e8 1.7 50 0 0\n 1.0e9 1.8 50 0 0\n")
    freq, zs, nf_db = read_source_pull([path])
    assert freq == pytest.approx([9.15e8, 1e9])
    assert zs == pytest.approx([50, 50])
    assert nf_db == pytest.approx([1.7, 1.8])

    path.write_text(" frequency nf_db rs_ohm\n 9.15e8 1.7 50\n")
    with pytest.raises(MeasureError, match="no column ls_h cs_f"):
        read_source_pull([path])


def test_view_gives_the_noise_figure_at_50_ohm(tmp_path):
    grid = np.concatenate((np.geomspace(10e6, 10e9, 13), [0.915e9]))
    grid.sort()
    s = np.tile(np.array([[0.1, 0.01], [5.0, 0.2]], dtype=complex),
                (grid.size, 1, 1))
    path = write_touchstone(tmp_path / "view.s2p", grid, s,
                            noise_table(*source_pull()))

    s21_db, s11_db, nf_db = view_figures(skrf.Network(str(path)), 0.915e9)
    assert s21_db == pytest.approx(20 * np.log10(5.0))
    assert s11_db == pytest.approx(-20.0)
    assert nf_db == pytest.approx(10 * np.log10(known(0.915e9).noise_factor(50)),
                                  abs=1e-6)


def test_deck_at_a_code(tmp_path):
    deck = write_deck(tmp_path, "views_sp", [".include header.spice"], 12)
    lines = deck.read_text().splitlines()

    assert lines[0].startswith("Edelna")
    assert lines[1] == ".include header.spice"
    assert lines.count(".param code = 12") == 1
    assert view_name("slow_cold", 7) == "edelna_slow_cold_code07.s2p"


def test_noise_bench_figure(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text("nf_max_db = 1.730604e+00\nnf_915_db = 1.714138e+00\n")
    assert noise_bench_nf(log) == pytest.approx(1.714138)

    log.write_text("nf_max_db = 1.730604e+00\n")
    with pytest.raises(MeasureError, match="0 nf_915_db lines"):
        noise_bench_nf(log)
