# ----------------------------------------------------------------------------
# test_measure_post_top.py : top-bench wake-up, gain and power
# ----------------------------------------------------------------------------

import contextlib
import io
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scipy.optimize import brentq

from measure import post_top
from measure.errors import MeasureError
from measure.post_top import WakeUp

ROOT      = Path(__file__).resolve().parents[1]
FIGURE    = re.compile(r"^[a-z][a-z0-9_]* = -?[0-9.]+(e[-+][0-9]+)?$")
FREQ      = 50e6           # a slow tone keeps the record small
VS        = 0.01
GAIN_DB   = 18.0
VDD       = 1.5
LN_IC     = np.log(50)                            # 2% of the final value
LN_GAIN   = -np.log(1 - 10 ** (-1 / 20))          # 1 dB under the final value
WINDOW    = post_top.WINDOW_CYCLES / FREQ

# code, en rise, en fall, Ic settle, gain settle, ready, fc fall, all in us;
# the short spans are long enough for the final windows to hold the final
# values
WAKES = [
    (5,  1.0,  9.0,  1.6, 0.8, 1.2, 0.6),         # Ic last, ready early
    (12, 10.0, 18.0, 0.9, 1.7, 1.3, 0.4),         # gain last, ready early
    (0,  19.0, None, 1.0, 0.7, 1.4, 0.5),         # ready last, long, to the end
]
CODES  = ("--codes", "5", "12", "0")
SHORT  = 8.0
T_STOP = 39.0

# new code, change, Ic settle, gain settle, ready fall, ready rise, in us
# from the change, and whether charge_all pulses; applied to the last wake-up
CHANGE       = (9, 36.0, 0.8, 0.5, 0.03, 1.3, False)
CHANGE_STOP  = 45.0           # the step has settled long before the end
GAIN_STEP_DB = -3.0

# a long wake-up alone, with the tone on for its first short span and a
# closing burst (on and off in us)
LONG_WAKE  = [(15, 1.0, None, 1.1, 0.6, 1.3, 0.6)]
LONG_STOP  = 20.0
LONG_GATE  = [(0.9, 9.2), (18.0, 20.0)]


def ic_final(code):
    return 0.5e-3 + 0.1e-3 * code


def ramp(t, t_edge, rise=1e-9):
    return np.clip((t - t_edge) / rise, 0, 1)


def creep_mean(share, tau, t_start, t_stop):
    """Mean of 1 - share exp(-t / tau) from t_start to t_stop."""
    return 1 - share * tau * (np.exp(-t_start / tau) - np.exp(-t_stop / tau)) \
        / (t_stop - t_start)


def rise_mean(tau, t, width=WINDOW):
    """Mean of 1 - exp(-s / tau) over a window of width centred on t."""
    half = width / 2
    return 1 - np.exp(-t / tau) * np.sinh(half / tau) / (half / tau)


def synthesize(wakes=WAKES, t_stop=T_STOP, seed=7, creep=(0.0, 1.0),
               change=None, gate=None, tone_lift=0.0, burst_gain=1.0):
    """Top-bench record; creep (share, tau in us) slows the last wake-up's Ic.

    change (CHANGE's fields) steps the code of the last wake-up while awake.
    gate lists the tone's on and off times in us (default: on throughout),
    tone_lift raises Ic by that share while the tone is on, and burst_gain
    scales the output in the last tone span.
    """
    steps = np.random.default_rng(seed).uniform(0.4, 1.6,
                                               int(t_stop * 1e-6 * FREQ * 16))
    t = np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * t_stop * 1e-6))

    # samples on the corners of the logic edges, as ngspice places them
    corners = [edge * 1e-6 + offset
               for _, t_en, t_off, _, _, t_ready, t_fc in wakes
               for edge in (t_en, t_en + t_ready, t_en + t_fc,
                            t_off or t_stop + 1)
               for offset in (0, 1e-9)]
    if change is not None:
        _, t_change, _, _, fall, rise, _ = change
        corners += [edge * 1e-6 + offset
                    for edge in (t_change, t_change + fall, t_change + rise)
                    for offset in (0, 1e-9)]
    if gate is not None:
        corners += [edge * 1e-6 + offset for span in gate for edge in span
                    for offset in (0, 1e-9)]
    t = np.union1d(t, [corner for corner in corners if corner < t[-1]])
    omega = 2 * np.pi * FREQ
    a_final = VS / 2 * 10 ** (GAIN_DB / 20)

    wave = {name: np.zeros_like(t) for name in
            ("en", "ready", "fc", "charge_all", "code0", "code1", "code2",
             "code3", "tone", "ic", "vout", "psupply")}
    if gate is None:
        wave["tone"] += 1.0
    else:
        for on, off in gate:
            wave["tone"] += ramp(t, on * 1e-6) - ramp(t, off * 1e-6)
    burst = np.ones_like(t)
    if gate is not None:
        burst += (burst_gain - 1) * ramp(t, gate[-1][0] * 1e-6)

    for number, (code, t_en, t_off, ic_settle, gain_settle, t_ready, t_fc) in \
            enumerate(wakes):
        t_en, t_ready, t_fc = t_en * 1e-6, (t_en + t_ready) * 1e-6, \
            (t_en + t_fc) * 1e-6
        t_off = t_stop * 1e-6 + 1 if t_off is None else t_off * 1e-6
        awake = ramp(t, t_en) - ramp(t, t_off)
        since = np.clip(t - t_en, 0, None)

        # code set half a microsecond ahead, held to the end of the span
        held = ramp(t, t_en - 0.5e-6) - ramp(t, t_off + 0.2e-6)
        for bit in range(4):
            wave[f"code{bit}"] += VDD * held * (code >> bit & 1)
        wave["en"] += VDD * awake
        wave["ready"] += VDD * (ramp(t, t_ready) - ramp(t, t_off))
        wave["fc"] += VDD * (ramp(t, t_en + 60e-9) - ramp(t, t_fc))
        wave["charge_all"] += VDD * (ramp(t, t_en) - ramp(t, t_en + 0.375e-6))

        # Ic with 5% of RF current on it, gain rising to its final value
        bias = ic_final(code) * (1 - np.exp(-since / (ic_settle * 1e-6 / LN_IC)))
        if number == len(wakes) - 1:
            bias *= 1 - creep[0] * np.exp(-since / (creep[1] * 1e-6))
        envelope = 1 - np.exp(-since / (gain_settle * 1e-6 / LN_GAIN))
        if change is not None and number == len(wakes) - 1:
            bias, envelope = _code_step(wave, t, change, code, bias, envelope)
        bias *= 1 + tone_lift * wave["tone"]
        wave["ic"] += awake * (bias + 0.05 * ic_final(code) * envelope
                               * wave["tone"] * np.cos(omega * t + 0.3))
        wave["vout"] += awake * a_final * envelope * burst * wave["tone"] \
            * np.cos(omega * t)

        # logic power drifting up by 0.1 mW over the span
        t_last = min(t_off, t[-1])
        wave["psupply"] += awake * 0.1e-3 * since / (t_last - t_en)

    wave["vout"] += 0.4 + 1e-5 * np.cos(omega * t)
    wave["psupply"] += VDD * (wave["ic"] + 0.1e-3 * wave["en"] / VDD + 2e-9)
    return {"time": t, **wave}


def _code_step(wave, t, change, old_code, bias, envelope):
    # code bits, ready and charge_all of the change; Ic and the gain move
    # exponentially so that each enters its band at its settle time
    code, t_change, ic_settle, gain_settle, fall, rise, all_units = change
    t_change, step = t_change * 1e-6, ramp(t, t_change * 1e-6)
    after = np.clip(t - t_change, 0, None)
    for bit in range(4):
        wave[f"code{bit}"] += VDD * step * ((code >> bit & 1) - (old_code >> bit & 1))
    wave["ready"] -= VDD * (ramp(t, t_change + fall * 1e-6)
                            - ramp(t, t_change + rise * 1e-6))
    if all_units:
        wave["charge_all"] += VDD * (step - ramp(t, t_change + 0.3e-6))

    delta = ic_final(code) - ic_final(old_code)
    tau = ic_settle * 1e-6 / np.log(abs(delta) / (0.02 * ic_final(code)))
    bias = bias + step * delta * (1 - np.exp(-after / tau))
    tau_gain = gain_settle * 1e-6 / np.log(abs(GAIN_STEP_DB))
    gain_db = GAIN_STEP_DB * (1 - np.exp(-after / tau_gain))
    return bias, envelope * 10 ** (step * gain_db / 20)


def write_wave(folder, wave):
    names = list(wave)
    rows = np.column_stack([wave[name] for name in names])
    header = " " + "".join(f"{name:<16s}" for name in names)
    np.savetxt(folder / "top_wave.txt", rows, fmt="% .8e", header=header,
               comments="")
    return folder


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    return write_wave(tmp_path_factory.mktemp("top"), synthesize())


def post(folder, *arguments):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = post_top.run(post_top.measure,
                            ["--dir", str(folder), "--vs", str(VS),
                             "--freq", str(FREQ), "--short-us", str(SHORT),
                             *arguments])
    return code, stdout.getvalue(), stderr.getvalue()


def lines(folder, *arguments):
    code, stdout, stderr = post(folder, *arguments)
    assert code == 0, stderr
    result = stdout.splitlines()
    assert all(FIGURE.match(line) for line in result), stdout
    return [(name, float(value)) for name, value in
            (line.split(" = ") for line in result)]


def every(result, name):
    return [value for key, value in result if key == name]


def failed(folder, message, *arguments):
    code, stdout, stderr = post(folder, *arguments)
    assert code != 0 and stdout == ""
    assert re.search(message, stderr), stderr


# ============================================================================
# Wake-ups with the tone on throughout
# ============================================================================

def test_wake_up_figures(record):
    result = lines(record, *CODES, "--nominal-code", "5")
    values = dict(result)

    assert every(result, "t_wake_us") == pytest.approx([1.6, 1.7, 1.4], rel=0.01)
    assert every(result, "t_wake_us")[2] == pytest.approx(1.4, abs=1e-4)
    assert every(result, "t_ic_us") == pytest.approx([1.6, 0.9, 1.0], rel=0.01)
    assert every(result, "t_gain_us") == pytest.approx([0.8, 1.7, 0.7], rel=0.01)
    assert every(result, "t_ready_us") == pytest.approx([1.2, 1.3, 1.4], abs=1e-4)
    assert every(result, "t_fc_us") == pytest.approx([0.6, 0.4, 0.5], abs=1e-4)

    assert values["t_wake_code5_us"] == pytest.approx(1.6, rel=0.01)
    assert values["t_wake_code12_us"] == pytest.approx(1.7, rel=0.01)
    assert values["t_wake_code0_us"] == pytest.approx(1.4, abs=1e-4)
    assert values["t_ic_code12_us"] == pytest.approx(0.9, rel=0.01)
    assert values["t_gain_code5_us"] == pytest.approx(0.8, rel=0.01)
    assert values["t_ready_code0_us"] == pytest.approx(1.4, abs=1e-4)
    assert values["ready_early"] == 2
    assert values["ic_final_gap_pct"] == pytest.approx(0, abs=0.01)
    assert values["gain_final_gap_db"] == pytest.approx(0, abs=0.01)
    assert values["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert values["gain_code12_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert values["p_mw"] == pytest.approx(VDD * 1.1 + 0.09, rel=1e-3)
    assert values["p_code12_mw"] == pytest.approx(VDD * 1.8 + 0.09, rel=1e-3)
    assert "code_change_charge_all" not in values


def test_ic_at_the_fall_of_fc(record):
    result = lines(record, *CODES)

    # Ic is an exponential rise whose 8-cycle mean the measure reads
    expected = [rise_mean(ic_settle * 1e-6 / LN_IC, (t_fc + 0.5e-3) * 1e-6)
                for _, _, _, ic_settle, _, _, t_fc in WAKES]
    assert every(result, "ic_at_fc_ratio") == pytest.approx(expected, rel=1e-3)
    assert expected[0] < 0.8 < expected[1]
    assert dict(result)["ic_at_fc_code12_ratio"] == pytest.approx(expected[1],
                                                                  rel=1e-3)


def test_settle_times_of_each_wake_up(record):
    wave = post_top.read_wrdata(record / "top_wave.txt")
    wakes = post_top.wake_ups(wave, VS, FREQ, short_span=SHORT * 1e-6)

    assert [wake.code for wake in wakes] == [5, 12, 0]
    for wake, (_, t_en, _, ic_settle, gain_settle, t_ready, t_fc) in zip(wakes,
                                                                        WAKES):
        assert wake.t_en == pytest.approx(t_en * 1e-6 + 0.5e-9, abs=1e-12)
        assert wake.ic_settle == pytest.approx(ic_settle * 1e-6, rel=0.01)
        assert wake.gain_settle == pytest.approx(gain_settle * 1e-6, rel=0.01)
        assert wake.ready_delay == pytest.approx(t_ready * 1e-6, abs=1e-10)
        assert wake.fc_delay == pytest.approx(t_fc * 1e-6, abs=1e-10)
    assert [wake.early for wake in wakes] == [True, True, False]
    assert [wake.long for wake in wakes] == [False, False, True]
    assert wakes[2].t_end == pytest.approx(T_STOP * 1e-6)


@pytest.mark.parametrize("share", [0.03, -0.03])
def test_long_wake_up_against_its_steady_state(tmp_path, share):
    # Ic of the last wake-up creeps by 3% with a 4 us time constant; the
    # short-span final reads it part way, the steady state does not
    tau, span, long_span = 4.0, SHORT, T_STOP - WAKES[2][1]
    wave = synthesize(creep=(share, tau))
    values = dict(lines(write_wave(tmp_path, wave), *CODES))

    short = creep_mean(share, tau, 0.8 * span, span)
    steady = creep_mean(share, tau, 0.8 * long_span, long_span)
    expected = 100 * (short / steady - 1)
    assert abs(expected) > 0.3
    assert values["ic_final_gap_pct"] == pytest.approx(expected, rel=0.02)

    # settling judged against the steady state: the 2% band edge is where
    # the main rise and the creep together leave 2% of the final value
    final = steady
    rise = WAKES[2][3] / LN_IC

    def excess(t):
        value = (1 - np.exp(-t / rise)) * (1 - share * np.exp(-t / tau))
        return abs(value - final) - 0.02 * final

    edge = brentq(excess, 0.3, 3.0)
    wakes = post_top.wake_ups(post_top.read_wrdata(tmp_path / "top_wave.txt"),
                              VS, FREQ, short_span=SHORT * 1e-6)
    assert wakes[2].ic_settle == pytest.approx(edge * 1e-6, rel=0.01)
    assert values["t_wake_code0_us"] == pytest.approx(max(edge, 1.4), rel=0.01)


def test_final_means_over_whole_tone_periods():
    # a window of 10.4 periods would read the ripple as 0.8% of the mean
    t = np.linspace(0, 12 / FREQ, 4001)
    x = 1 + 0.5 * np.cos(2 * np.pi * FREQ * t + 0.7)
    mean = post_top._periods_mean(t, x, FREQ, t[-1] - 10.4 / FREQ, t[-1])
    assert mean == pytest.approx(1, abs=1e-5)
    with pytest.raises(MeasureError, match="shorter than one tone period"):
        post_top._periods_mean(t, x, FREQ, t[-1] - 0.9 / FREQ, t[-1])


@pytest.mark.parametrize("ic, gain, expected", [(1.0, 2.0, 2.0), (2.0, 1.0, 2.0),
                                                (0.5, 0.7, 1.5)])
def test_t_wake_is_the_latest(ic, gain, expected):
    wake = WakeUp(code=5, t_en=1.0, t_end=9.0, t_ready=2.5, t_fc=1.6,
                  ic_settle=ic, gain_settle=gain, ic_at_fc_ratio=0.5,
                  gain_db=15.0, power_w=1e-3, early=False)
    assert wake.t_wake == expected
    assert wake.ready_delay == 1.5
    assert wake.fc_delay == pytest.approx(0.6)


def test_nominal_code_option(record):
    values = dict(lines(record, *CODES, "--nominal-code", "12"))
    assert values["p_mw"] == pytest.approx(VDD * 1.8 + 0.09, rel=1e-3)
    assert "gain_db" not in dict(lines(record, *CODES))


def test_explicit_logic_high(record):
    # a 1.0 V threshold still reads the 1.5 V logic, a 4 V one sees no en
    assert dict(lines(record, *CODES, "--vhigh", "2.0"))["ready_early"] == 2
    failed(record, "en never rises", *CODES, "--vhigh", "4.0")


def test_command_line(record):
    environment = dict(os.environ, SIGNOFF_DIR=str(record))
    result = subprocess.run([sys.executable, "-m", "measure.post_top", "--vs",
                             str(VS), "--freq", str(FREQ), "--short-us",
                             str(SHORT), *CODES, "--nominal-code", "0"],
                            cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.splitlines()[-2].split(" = ")
    assert name == "gain_db" and float(value) == pytest.approx(GAIN_DB, abs=0.01)


# ============================================================================
# What the record must hold
# ============================================================================

def test_codes_are_held(record):
    failed(record, "at codes 5 12 0, expected 5 0 12", "--codes", "5", "0", "12")
    failed(record, "expected 5 12", "--codes", "5", "12")
    failed(record, "expected none", "--codes")


def test_missing_nominal_code(record):
    failed(record, "nominal code 7", *CODES, "--nominal-code", "7")


def test_long_option(tmp_path, record):
    failed(record, "lasts less than 2 x 8 us", *CODES, "--long")
    wave = synthesize(WAKES[2:], t_stop=T_STOP)
    assert "ic_final_gap_pct" in dict(lines(write_wave(tmp_path, wave),
                                            "--codes", "0", "--long"))


@pytest.mark.parametrize("column", ["psupply", "fc", "tone", "charge_all"])
def test_missing_column(tmp_path, column):
    wave = synthesize(WAKES[:1], t_stop=10.0)
    del wave[column]
    failed(write_wave(tmp_path, wave), f"no column {column}", "--codes", "5")


def test_short_wake_up(tmp_path):
    wakes = [WAKES[0], (12, 10.0, 10.8, 0.3, 0.3, 0.2, 0.1)]
    failed(write_wave(tmp_path, synthesize(wakes, t_stop=12.0)), "less than 1 us",
           "--codes", "5", "12")


def test_ready_never_rises(tmp_path):
    wakes = [WAKES[0], (12, 10.0, 13.0, 0.9, 1.7, 4.0, 0.4)]
    failed(write_wave(tmp_path, synthesize(wakes, t_stop=14.0)),
           "ready never rises", "--codes", "5", "12")


def test_fc_never_falls(tmp_path):
    wakes = [(5, 1.0, None, 1.6, 0.8, 1.2, 5.0)]
    failed(write_wave(tmp_path, synthesize(wakes, t_stop=4.0)), "fc never falls",
           "--codes", "5")


def test_ic_never_settles(tmp_path):
    wakes = [(5, 1.0, None, 9.0, 0.8, 1.2, 0.6)]
    failed(write_wave(tmp_path, synthesize(wakes, t_stop=4.0)), "never settles",
           "--codes", "5")


def test_garbled_record(tmp_path):
    write_wave(tmp_path, synthesize(WAKES[:1], t_stop=10.0))
    path = tmp_path / "top_wave.txt"
    text = path.read_text().splitlines()
    text[100] = text[100].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(text) + "\n")
    failed(tmp_path, "top_wave.txt:101", "--codes", "5")
    failed(tmp_path / "none", "cannot read", "--codes", "5")


# ============================================================================
# Gated tone
# ============================================================================

def gated_record(folder, **fields):
    options = {"gate": LONG_GATE, "tone_lift": 0.004} | fields
    return write_wave(folder, synthesize(LONG_WAKE, t_stop=LONG_STOP,
                                         **options))


@pytest.mark.parametrize("share", [0.03, -0.03])
def test_long_wake_up_with_a_closing_burst(tmp_path, share):
    # the tone lifts Ic by 0.4%, so a steady state read in the quiet span
    # would move the gap by that much
    tau, span, long_span = 2.0, SHORT, LONG_STOP - LONG_WAKE[0][1]
    folder = gated_record(tmp_path, creep=(share, tau))
    values = dict(lines(folder, "--codes", "15", "--long"))

    short = creep_mean(share, tau, 0.8 * span, span)
    steady = creep_mean(share, tau, long_span - 1.0, long_span)
    assert values["ic_final_gap_pct"] == pytest.approx(
        100 * (short / steady - 1), rel=0.02, abs=0.005)
    assert values["gain_final_gap_db"] == pytest.approx(0, abs=0.01)
    assert values["gain_code15_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert values["t_gain_us"] == pytest.approx(0.6, rel=0.01)
    assert values["t_ready_us"] == pytest.approx(1.3, abs=1e-4)

    # Ic settles against the burst's steady state
    rise = LONG_WAKE[0][3] / LN_IC

    def excess(t):
        value = (1 - np.exp(-t / rise)) * (1 - share * np.exp(-t / tau))
        return abs(value - steady) - 0.02 * steady

    assert values["t_ic_us"] == pytest.approx(brentq(excess, 0.3, 3.0), rel=0.01)


@pytest.mark.parametrize("burst_gain", [1.05, 1 / 1.05])
def test_gain_gap_against_the_burst(tmp_path, burst_gain):
    values = dict(lines(gated_record(tmp_path, burst_gain=burst_gain),
                        "--codes", "15", "--long"))

    assert values["gain_final_gap_db"] == pytest.approx(
        -20 * np.log10(burst_gain), abs=0.01)
    assert values["gain_code15_db"] == pytest.approx(
        GAIN_DB + 20 * np.log10(burst_gain), abs=0.01)


def test_tone_stops_inside_the_short_span(tmp_path):
    folder = gated_record(tmp_path, gate=[(0.9, 8.0), (18.0, 20.0)])
    failed(folder, "tone stops 7 us after en, before 8 us", "--codes", "15")


def test_tone_off_at_the_end(tmp_path):
    folder = gated_record(tmp_path, gate=[(0.9, 9.2), (18.0, 19.5)])
    failed(folder, "tone is off at the end", "--codes", "15")


def test_short_wake_up_needs_the_tone_throughout(tmp_path):
    wave = synthesize(WAKES[:1], t_stop=9.0, gate=[(0.9, 6.0), (7.0, 9.0)])
    failed(write_wave(tmp_path, wave), r"tone stops 5 us after en, before 8 us",
           "--codes", "5")


def test_wake_up_without_the_tone_is_a_lead_in(tmp_path):
    wave = synthesize(WAKES[:2], t_stop=18.0, gate=[(9.9, 18.0)])
    result = lines(write_wave(tmp_path, wave), "--codes", "12")
    assert every(result, "t_wake_us") == pytest.approx([1.7], rel=0.01)
    failed(tmp_path, "at codes 12, expected 5 12", "--codes", "5", "12")


# ============================================================================
# Code change while awake
# ============================================================================

def change_record(folder, gate=None, **fields):
    names = ("code", "t_change", "ic_settle", "gain_settle", "fall", "rise",
             "all_units")
    change = dict(zip(names, CHANGE)) | fields
    return write_wave(folder, synthesize(t_stop=CHANGE_STOP, gate=gate,
                                         change=tuple(change[name] for name in names)))


def test_code_change_figures(tmp_path):
    result = lines(change_record(tmp_path), *CODES, "--code-changes", "1")
    names = [name for name, _ in result]
    values = dict(result)

    assert names[names.index("gain_final_gap_db") + 1:][:5] == [
        "t_code_us", "t_code_ic_us", "t_code_gain_us", "t_code_ready_us",
        "code_change_charge_all"]
    assert values["t_code_ic_us"] == pytest.approx(CHANGE[2], rel=0.01)
    assert values["t_code_gain_us"] == pytest.approx(CHANGE[3], rel=0.02)
    assert values["t_code_us"] == pytest.approx(CHANGE[2], rel=0.01)
    assert values["t_code_ready_us"] == pytest.approx(CHANGE[5], abs=1e-3)
    assert values["ready_early"] == 2
    assert values["code_change_charge_all"] == 0


def test_code_change_after_a_lead_in(tmp_path):
    # the tone starts 0.1 us before the change, so only the change is judged
    folder = change_record(tmp_path, gate=[(35.9, CHANGE_STOP)])
    values = dict(lines(folder, "--codes", "--code-changes", "1"))

    assert values["t_code_ic_us"] == pytest.approx(CHANGE[2], rel=0.01)
    assert values["ready_early"] == 0
    assert "t_wake_us" not in values


def test_code_change_needs_the_tone_throughout(tmp_path):
    folder = change_record(tmp_path, gate=[(35.9, 44.0)])
    failed(folder, "code change at 36 us: tone is not on throughout", "--codes",
           "--code-changes", "1")


def test_code_change_ends_the_wake_up(tmp_path):
    wave = post_top.read_wrdata(change_record(tmp_path) / "top_wave.txt")

    wakes = post_top.wake_ups(wave, VS, FREQ, short_span=SHORT * 1e-6)
    changes = post_top.code_changes(wave, VS, FREQ)

    assert wakes[2].t_end == pytest.approx(CHANGE[1] * 1e-6 + 0.5e-9, abs=1e-12)
    assert wakes[2].code == 0 and wakes[2].long
    assert len(changes) == 1
    assert (changes[0].old_code, changes[0].code) == (0, CHANGE[0])
    assert changes[0].t_end == pytest.approx(CHANGE_STOP * 1e-6)


@pytest.mark.parametrize("ic, gain", [(0.8, 0.5), (0.5, 0.8)])
def test_code_change_settles_at_the_later_of_ic_and_gain(tmp_path, ic, gain):
    values = dict(lines(change_record(tmp_path, ic_settle=ic, gain_settle=gain),
                        *CODES, "--code-changes", "1"))

    assert values["t_code_us"] == pytest.approx(max(ic, gain), rel=0.02)
    assert values["t_code_ic_us"] == pytest.approx(ic, rel=0.02)
    assert values["t_code_gain_us"] == pytest.approx(gain, rel=0.02)


def test_ready_back_before_the_code_change_settles(tmp_path):
    values = dict(lines(change_record(tmp_path, rise=0.6), *CODES,
                        "--code-changes", "1"))

    assert values["ready_early"] == 3
    assert values["t_code_ready_us"] == pytest.approx(0.6, abs=1e-3)


def test_ready_that_never_falls_at_a_code_change(tmp_path):
    values = dict(lines(change_record(tmp_path, fall=1.3, rise=1.3), *CODES,
                        "--code-changes", "1"))

    assert values["ready_early"] == 3
    assert "t_code_ready_us" not in values


def test_charge_all_at_a_code_change(tmp_path):
    values = dict(lines(change_record(tmp_path, all_units=True), *CODES,
                        "--code-changes", "1"))

    assert values["code_change_charge_all"] == 1


def test_code_change_count_is_held(tmp_path, record):
    failed(change_record(tmp_path), "1 code changes while awake, expected 0",
           *CODES)
    failed(record, "0 code changes while awake, expected 1", *CODES,
           "--code-changes", "1")


def test_ready_never_back_after_a_code_change(tmp_path):
    failed(change_record(tmp_path, rise=9.0), "ready never rises again", *CODES,
           "--code-changes", "1")
