# ----------------------------------------------------------------------------
# test_measure_model_fit.py : fit, comparison and intercept of the model
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import model_bench, model_fit
from measure.errors import MeasureError

FREQ = np.linspace(815e6, 1015e6, 21)
CARD = dict(rin=50.0, rin_slope=2.2, rin_curve=0.0,
            lin=26.4e-9, lin_slope=-0.16e-9, lin_curve=0.0,
            cin=1.15e-12, cin_slope=0.0, cin_curve=0.0,
            gm=0.022, gm_slope=0.002, gm_curve=-2e-5,
            gtank=1.2e-3, gtank_slope=0.0, gtank_curve=0.0, gshunt=1.0e-3,
            ltank=15.8e-9, ctank=0.68e-12, ctap=1.45e-12, cout=2.84e-12,
            rn=20.0, rn_slope=-1.3, rn_curve=0.0,
            vsat=0.2, vsat_slope=0.0, vsat_curve=0.0,
            vlim=0.6, glim=3e-3, softness=0.05)


def networks(card, codes=(0, 5, 8, 15)):
    result = {}
    for code in codes:
        s11, s21, s22 = model_fit.s_parameters(card, code, FREQ)
        result[code] = (FREQ, s11, s21, s22)
    return result


def s21_915_db(card, code):
    _, s21, _ = model_fit.s_parameters(card, code, np.array([915e6]))
    return 20 * np.log10(abs(s21[0]))


# ============================================================================
# Small-signal fit
# ============================================================================

def test_input_fit_recovers_series_resonance():
    s11, _, _ = model_fit.s_parameters(CARD, 5, FREQ)
    rin, lin, cin = model_fit.fit_input(FREQ, s11)
    assert rin == pytest.approx(50.0, rel=1e-6)
    assert lin == pytest.approx(26.4e-9, rel=1e-6)
    assert cin == pytest.approx(1.15e-12, rel=1e-6)


def test_input_fit_refuses_short_and_garbled_input():
    with pytest.raises(MeasureError):
        model_fit.fit_input(FREQ[:2], np.zeros(2))
    bad = np.full(FREQ.size, np.nan, dtype=complex)
    with pytest.raises(MeasureError):
        model_fit.fit_input(FREQ, bad)


def test_small_signal_fit_predicts_unfitted_codes():
    card = model_fit.fit_small_signal(networks(CARD))
    for code in range(16):
        assert s21_915_db(card, code) == pytest.approx(s21_915_db(CARD, code),
                                                       abs=0.01)
    assert model_fit.law(card, "gm", 5) == pytest.approx(0.022, rel=0.01)
    assert card["gshunt"] == pytest.approx(1.0e-3, rel=0.02)


def test_shunt_moves_gain_down():
    assert s21_915_db(CARD, 8) < s21_915_db(CARD, 7) - 1.0
    assert s21_915_db(dict(CARD, gshunt=0.0), 8) > s21_915_db(CARD, 7)


def test_small_signal_fit_needs_both_shunt_states():
    with pytest.raises(MeasureError):
        model_fit.fit_small_signal(networks(CARD, codes=(0, 3, 5)))


def test_code_law_line_and_parabola():
    assert model_fit.code_law({3: 1.0, 7: 5.0}) == pytest.approx((3.0, 1.0, 0.0))
    values = {code: 2.0 - 0.5 * (code - 5) + 0.1 * (code - 5) ** 2
              for code in (0, 5, 8, 15)}
    assert model_fit.code_law(values) == pytest.approx((2.0, -0.5, 0.1))
    with pytest.raises(MeasureError):
        model_fit.code_law({5: 1.0})
    with pytest.raises(MeasureError):
        model_fit.code_law({0: 1.0, 5: np.nan})


# ============================================================================
# Noise
# ============================================================================

def test_noise_fit_round_trip():
    nf = float(model_fit.noise_figure_db(CARD, 5, 915e6, 300.15))
    assert model_fit.input_noise_resistance(CARD, 5, nf, 300.15) == \
        pytest.approx(20.0, rel=1e-6)


def test_noise_grows_with_noise_resistance():
    low = model_fit.noise_figure_db(dict(CARD, rn=10.0), 5, 915e6, 300.15)
    high = model_fit.noise_figure_db(dict(CARD, rn=40.0), 5, 915e6, 300.15)
    assert high > low + 0.3


def test_noise_below_tank_floor_fails():
    with pytest.raises(MeasureError):
        model_fit.input_noise_resistance(CARD, 5, 0.01, 300.15)
    with pytest.raises(MeasureError):
        model_fit.input_noise_resistance(CARD, 5, np.nan, 300.15)


# ============================================================================
# Cubic term and swing limit
# ============================================================================

def test_small_tone_gain_is_s21():
    assert model_fit.one_tone_gain_db(CARD, 5, -60) == \
        pytest.approx(s21_915_db(CARD, 5), abs=1e-3)


def test_cubic_compression_of_tanh():
    # a sine of amplitude A through v_sat tanh(v / v_sat) keeps A (1 - A^2 /
    # (4 v_sat^2)) of its fundamental for small A
    card = dict(CARD, vlim=100.0)
    net = model_fit._network(card, 5, 915e6)
    emf = 0.04 / abs(net["vc_source"])       # gate amplitude 0.2 vsat
    pin = 10 * np.log10(emf ** 2 / (8 * 50) / 1e-3)
    drop = (model_fit.one_tone_gain_db(card, 5, pin)
            - model_fit.one_tone_gain_db(card, 5, -80))
    assert drop == pytest.approx(20 * np.log10(1 - 0.01), abs=2e-3)


def test_swing_limit_compresses_and_is_silent_below():
    loose = dict(CARD, vsat=100.0, vlim=100.0)
    tight = dict(loose, vlim=0.3, glim=0.05)
    assert model_fit.one_tone_gain_db(tight, 5, -40) == \
        pytest.approx(model_fit.one_tone_gain_db(loose, 5, -40), abs=1e-3)
    assert model_fit.one_tone_gain_db(tight, 5, -10) < \
        model_fit.one_tone_gain_db(loose, 5, -10) - 3


def test_cubic_from_intercept_inverts_the_tanh():
    # gate intercept at 2 vsat, so 0.2 V of vsat is a 0.4 V gate amplitude
    net = model_fit._network(CARD, 5, 915e6)
    emf = 0.4 / abs(net["vc_source"])
    iip3 = 10 * np.log10(emf ** 2 / (8 * 50) / 1e-3)
    assert model_fit.cubic_from_intercept(CARD, 5, iip3) == pytest.approx(0.2)


def intercept_of(card, code, v_sat):
    # gate amplitude 2 vsat at the intercept
    net = model_fit._network(card, code, 915e6)
    emf = 2 * v_sat / abs(net["vc_source"])
    return 10 * np.log10(emf ** 2 / (8 * 50) / 1e-3)


def test_cubic_fit_recovers_the_law():
    sloped = dict(CARD, vsat=0.2, vsat_slope=0.012, vsat_curve=-4e-4)
    intercepts = {code: intercept_of(CARD, code, model_fit.law(sloped, "vsat", code))
                  for code in (0, 5, 15)}
    card = model_fit.fit_cubic(dict(CARD), intercepts)
    assert (card["vsat"], card["vsat_slope"], card["vsat_curve"]) == \
        pytest.approx((0.2, 0.012, -4e-4), rel=1e-6)
    assert model_fit.law(card, "vsat", 10) == pytest.approx(0.25, rel=1e-6)


def test_cubic_fit_follows_each_intercept():
    # 6.02 dB more intercept at code 15 doubles vsat there, and a falling
    # intercept gives a falling law
    flat = {code: intercept_of(CARD, code, 0.2) for code in (0, 5, 15)}
    higher = dict(flat)
    higher[15] += 20 * np.log10(2)
    card = model_fit.fit_cubic(dict(CARD), higher)
    assert model_fit.law(card, "vsat", 15) == pytest.approx(0.4, rel=1e-6)
    assert model_fit.law(card, "vsat", 5) == pytest.approx(0.2, rel=1e-6)
    lower = dict(flat)
    lower[0] += 3.0
    card = model_fit.fit_cubic(dict(CARD), lower)
    assert card["vsat_slope"] < 0
    assert model_fit.law(card, "vsat", 0) == pytest.approx(0.2 * 10 ** (3 / 20),
                                                          rel=1e-6)


def test_cubic_fit_refuses_few_bad_and_negative():
    intercepts = {code: intercept_of(CARD, code, 0.2) for code in (0, 5, 15)}
    with pytest.raises(MeasureError):
        model_fit.fit_cubic(dict(CARD), {0: intercepts[0], 5: intercepts[5]})
    for garbled in (np.nan, None, "x"):
        with pytest.raises(MeasureError):
            model_fit.fit_cubic(dict(CARD), {**intercepts, 15: garbled})
    # 0.3, 0.01 and 0.3 V at codes 0, 5 and 15 pass below zero near code 7
    dipped = {code: intercept_of(CARD, code, value)
              for code, value in ((0, 0.3), (5, 0.01), (15, 0.3))}
    with pytest.raises(MeasureError):
        model_fit.fit_cubic(dict(CARD), dipped)


def test_limit_fit_recovers_compression():
    sloped = dict(CARD, vsat_slope=-0.004, vsat_curve=1e-4)
    runs = []
    small = {code: model_fit.one_tone_gain_db(sloped, code, -70) for code in (5, 15)}
    for code in (5, 15):
        for dbm in (-26, -22, -18, -14):
            runs.append((code, dbm,
                         model_fit.one_tone_gain_db(sloped, code, dbm) - small[code]))
    card, residual = model_fit.fit_limits(sloped, runs)
    assert residual < 0.02
    assert (card["vsat"], card["vsat_slope"], card["vsat_curve"]) == \
        (0.2, -0.004, 1e-4)
    assert card["vlim"] == pytest.approx(CARD["vlim"], rel=0.1)
    assert card["glim"] == pytest.approx(CARD["glim"], rel=0.2)


def test_limit_fit_refuses_flat_gain():
    runs = [(5, dbm, -0.01) for dbm in (-26, -22, -18, -14)]
    with pytest.raises(MeasureError):
        model_fit.fit_limits(CARD, runs)


# ============================================================================
# Comparison, card and readers
# ============================================================================

def test_worst_error_in_both_orders():
    zero = {0: 10.0, 1: 10.0}
    worst, code, _ = model_fit.worst_error({0: 10.1, 1: 9.7}, zero)
    assert (worst, code) == (pytest.approx(0.3), 1)
    worst, code, _ = model_fit.worst_error({0: 9.7, 1: 10.1}, zero)
    assert (worst, code) == (pytest.approx(0.3), 0)


def test_worst_error_refuses_missing_code():
    with pytest.raises(MeasureError):
        model_fit.worst_error({0: 1.0}, {0: 1.0, 1: 2.0})
    with pytest.raises(MeasureError):
        model_fit.worst_error({0: np.nan}, {0: 1.0})


def test_intercept_error_in_both_orders():
    assert model_fit.intercept_error(-12.5, -11.0) == pytest.approx(1.5)
    assert model_fit.intercept_error(-11.0, -12.5) == pytest.approx(1.5)
    assert model_fit.intercept_error(-12.0, -12.0) == 0.0


def test_intercept_error_refuses_missing_and_garbled():
    for model, transistor in ((None, -12.0), (-12.0, "x"), (np.nan, -12.0),
                              (-12.0, np.inf)):
        with pytest.raises(MeasureError):
            model_fit.intercept_error(model, transistor)


def test_card_text():
    text = model_fit.card_text(CARD, "edelna_card", notes=("fit at tt",))
    assert text.startswith("* fit at tt\n.model edelna_card edelna\n")
    assert "+ gshunt       = 0.001\n" in text
    with pytest.raises(MeasureError):
        model_fit.card_text({"rin": 50.0}, "edelna_card")


def write_wave(path, time, vout):
    rows = "\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(time, vout))
    path.write_text(f"time vout\n{rows}\n")


def test_tone_gain_of_known_amplitude(tmp_path):
    time = np.arange(0, 100.01e-9, 20e-12)
    path = tmp_path / "tone.txt"
    write_wave(path, time, 0.5 * np.sin(2 * np.pi * 915e6 * time))
    # 0.5 V into 50 ohm is 3.98 dBm, so 23.98 dB over -20 dBm available
    assert model_bench.tone_gain_db(path, -20) == pytest.approx(23.979, abs=1e-3)


def test_intercept_of_known_products(tmp_path):
    time = np.arange(0, 600.01e-9, 20e-12)
    fund, im3 = 0.1, 0.001            # 40 dB apart, so IIP3 = pin + 20 dB
    vout = (fund * (np.cos(2 * np.pi * 914e6 * time) + np.cos(2 * np.pi * 916e6 * time))
            + im3 * (np.cos(2 * np.pi * 912e6 * time) + np.cos(2 * np.pi * 918e6 * time)))
    path = tmp_path / "two.txt"
    write_wave(path, time, vout)
    assert model_bench.intercept_dbm(path, -40, (100e-9, 600e-9)) == \
        pytest.approx(-20.0, abs=0.01)


def test_intercepts_of_each_code(tmp_path):
    time = np.arange(0, 600.01e-9, 20e-12)
    for code, im3 in ((0, 0.001), (15, 0.0001)):
        vout = (0.1 * (np.cos(2 * np.pi * 914e6 * time) + np.cos(2 * np.pi * 916e6 * time))
                + im3 * (np.cos(2 * np.pi * 912e6 * time) + np.cos(2 * np.pi * 918e6 * time)))
        write_wave(tmp_path / f"two_code{code}.txt", time, vout)
    # products 40 and 60 dB down give intercepts 20 and 30 dB over -40 dBm
    assert model_bench.read_intercepts(tmp_path, "two", (0, 15), (100e-9, 600e-9)) == \
        {0: pytest.approx(-20.0, abs=0.01), 15: pytest.approx(-10.0, abs=0.01)}
    with pytest.raises(MeasureError):
        model_bench.read_intercepts(tmp_path, "two", (0, 10), (100e-9, 600e-9))
    (tmp_path / "two_code5.txt").write_text("time vout\n0 x\n")
    with pytest.raises(MeasureError):
        model_bench.read_intercepts(tmp_path, "two", (5,), (100e-9, 600e-9))


def test_intercept_refuses_short_window(tmp_path):
    time = np.arange(0, 300e-9, 20e-12)
    path = tmp_path / "short.txt"
    write_wave(path, time, np.cos(2 * np.pi * 914e6 * time))
    with pytest.raises(MeasureError):
        model_bench.intercept_dbm(path, -40, (100e-9, 600e-9))


def test_noise_reader_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.read_noise(tmp_path, "amp_noise", (5,))
    (tmp_path / "amp_noise_code5.txt").write_text(
        "frequency nf_db\n9.02e8 1.6\n9.28e8 1.7\n")
    with pytest.raises(MeasureError):
        model_bench.read_noise(tmp_path, "amp_noise", (5,))
    (tmp_path / "amp_noise_code5.txt").write_text(
        "frequency nf_db\n9.02e8 1.6\n9.15e8 x\n")
    with pytest.raises(MeasureError):
        model_bench.read_noise(tmp_path, "amp_noise", (5,))


def test_split_tone_deck_runs_one_code(tmp_path):
    deck = model_bench.write_deck(tmp_path, "model_tone", ["* cells"], 15)
    assert deck.name == "model_tone_code15.sp"
    text = deck.read_text()
    assert "foreach index 15\n" in text and "foreach index 5 15" not in text
    assert text.splitlines()[1] == "* cells"


def test_split_deck_refuses_a_code_it_does_not_run(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.write_deck(tmp_path, "model_tone", [], 7)
    with pytest.raises(MeasureError):
        model_bench.write_deck(tmp_path, "model_two_tone_core", [], 7)
    with pytest.raises(MeasureError):
        model_bench.write_deck(tmp_path, "model_two_tone", [], 5)


def test_intercept_runs_at_each_corner(tmp_path):
    typical = model_bench.transistor_runs("tt")
    other = model_bench.transistor_runs("slow_hot")
    core = [code for name, code in typical if name == "model_two_tone_core"]
    assert sorted(core) == [0, 5, 10, 15]
    assert [code for name, code in other if name == "model_two_tone_core"] == \
        [0, 5, 15]
    assert ("model_two_tone", None) in typical
    assert ("model_two_tone", None) not in other
    assert model_bench.core_codes("tt") == (0, 5, 10, 15)
    assert model_bench.core_codes("fast_cold") == (0, 5, 15)

    # every split run must find its code in the deck's foreach line
    for name, code in typical:
        deck = model_bench.write_deck(tmp_path, name, [], code)
        if code is not None:
            assert f"foreach index {code}\n" in deck.read_text()
            assert f"_code{{$index}}" in deck.read_text()
