# ----------------------------------------------------------------------------
# test_measure_post_sleep.py : power-down currents, clock stopped high and low
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from test_measure_post import failed, figures, post, post_command, write_table

VDD    = 1.5
EN     = (0.1e-6, 1.501e-6)                  # rise, fall
STOP   = 1.505e-6                            # clock held high
DROP   = 5e-6                                # clock falls and stays low
HIGH   = (0.9e-6, 0.7e-6, 0.55e-6)           # isupply, ilogic, iseq asleep
LOW    = (0.8e-6, 0.6e-6, 0.5e-6)
WINDOW = ("--clk-high-us", "4", "5", "--clk-low-us", "7", "8")


def sleep_record(folder, high=HIGH, low=LOW, stop=STOP, ready_rise=1.44e-6,
                 pd_again=None, en_again=None, columns=None, wakes=True):
    """Awake at 1.1 mA, then asleep with a 2 nA ripple on every current."""
    period = 31.25e-9
    t = np.union1d(np.linspace(0, 8e-6, 8001),
                   np.arange(0, 1.6e-6, period / 8))
    t = np.union1d(t, [EN[1], EN[1] + 1e-10, DROP, DROP + 1e-10])
    en = np.where((t > EN[0]) & (t <= EN[1]), VDD, 0.0)
    if en_again is not None:
        en = np.where((t > en_again) & (t < en_again + 0.1e-6), VDD, en)
    running = np.where(np.floor(t / (period / 2)) % 2 == 0, VDD, 0.0)
    clk = np.where(t < stop, running, np.where(t <= DROP, VDD, 0.0))
    pd = np.where((t > 0.2e-6) & (t <= EN[1] + 2e-9) & wakes, 0.0, VDD)
    if pd_again is not None:
        pd = np.where((t > pd_again) & (t < pd_again + 0.1e-6), 0.0, pd)
    ready = np.where((t > ready_rise) & (t <= EN[1] + 2e-9), VDD, 0.0)
    ripple = 2e-9 * np.sin(2e6 * np.pi * t)
    table = {"time": t, "en": en, "clk": clk, "pd": pd, "ready": ready}
    for name, busy, asleep_high, asleep_low in zip(
            ("isupply", "ilogic", "iseq"), (1.1e-3, 20e-6, 15e-6), high, low):
        table[name] = np.where(t < 2e-6, busy,
                               np.where(t <= DROP, asleep_high, asleep_low) + ripple)
    if columns is not None:
        table = {name: table[name] for name in columns}
    write_table(folder / "sleep_wave.txt", table)
    return folder


# ============================================================================
# Known answer
# ============================================================================

def test_sleep_currents(tmp_path):
    result = figures(post("post_sleep", sleep_record(tmp_path), *WINDOW))

    assert [name for name, _ in result] == [
        "i_pd_ua", "i_pd_clk_high_ua", "i_pd_clk_low_ua",
        "i_logic_ua", "i_logic_clk_high_ua", "i_logic_clk_low_ua",
        "i_seq_ua", "i_seq_clk_high_ua", "i_seq_clk_low_ua"]
    values = dict(result)
    assert values["i_pd_ua"] == pytest.approx(0.9, abs=1e-4)
    assert values["i_pd_clk_low_ua"] == pytest.approx(0.8, abs=1e-4)
    assert values["i_logic_ua"] == pytest.approx(0.7, abs=1e-4)
    assert values["i_seq_ua"] == pytest.approx(0.55, abs=1e-4)
    assert values["i_seq_clk_low_ua"] == pytest.approx(0.5, abs=1e-4)


def test_sleep_worst_with_the_clock_low(tmp_path):
    values = dict(figures(post("post_sleep", sleep_record(tmp_path, LOW, HIGH),
                               *WINDOW)))

    assert values["i_pd_ua"] == pytest.approx(0.9, abs=1e-4)
    assert values["i_pd_clk_high_ua"] == pytest.approx(0.8, abs=1e-4)
    assert values["i_pd_clk_low_ua"] == pytest.approx(0.9, abs=1e-4)
    assert values["i_seq_ua"] == pytest.approx(0.55, abs=1e-4)


def test_sleep_command(tmp_path):
    values = dict(figures(post_command("post_sleep", sleep_record(tmp_path),
                                       *WINDOW)))
    assert values["i_pd_ua"] == pytest.approx(0.9, abs=1e-4)


# ============================================================================
# Refused records
# ============================================================================

@pytest.mark.parametrize("window, message", [
    (("--clk-high-us", "1.0", "5", "--clk-low-us", "7", "8"), "en is high"),
    (("--clk-high-us", "1.5005", "5", "--clk-low-us", "7", "8"), "en is high"),
    (("--clk-high-us", "4", "5.5", "--clk-low-us", "7", "8"), "clock is not high"),
    (("--clk-high-us", "4", "5", "--clk-low-us", "4.5", "8"), "clock is not low"),
    (("--clk-high-us", "9", "10", "--clk-low-us", "7", "8"), "no samples"),
    (("--clk-high-us", "5", "4", "--clk-low-us", "7", "8"), "window is empty"),
])
def test_sleep_bad_window(tmp_path, window, message):
    failed(post("post_sleep", sleep_record(tmp_path), *window), message)


def test_sleep_without_a_wake_up(tmp_path):
    failed(post("post_sleep", sleep_record(tmp_path, wakes=False), *WINDOW),
           "pd never fell")


def test_sleep_before_ready(tmp_path):
    result = figures(post("post_sleep", sleep_record(tmp_path, ready_rise=3e-6),
                          *WINDOW))
    assert dict(result)["i_pd_ua"] == pytest.approx(0.9, abs=1e-4)


def test_sleep_with_pd_low_asleep(tmp_path):
    failed(post("post_sleep", sleep_record(tmp_path, pd_again=7.2e-6), *WINDOW),
           "not asleep from 7 to 8 us")


def test_sleep_with_a_clock_edge_after_en(tmp_path):
    failed(post("post_sleep", sleep_record(tmp_path, stop=1.55e-6), *WINDOW),
           "the clock rises after en fell")


def test_sleep_with_en_rising_again(tmp_path):
    failed(post("post_sleep", sleep_record(tmp_path, en_again=7.5e-6), *WINDOW),
           "en is high")


def test_sleep_missing_record(tmp_path):
    failed(post("post_sleep", tmp_path, *WINDOW), "cannot read")


def test_sleep_missing_column(tmp_path):
    sleep_record(tmp_path, columns=("time", "en", "clk", "pd", "ready",
                                    "isupply", "ilogic"))
    failed(post("post_sleep", tmp_path, *WINDOW), "no column iseq")


def test_sleep_garbled_table(tmp_path):
    path = sleep_record(tmp_path) / "sleep_wave.txt"
    path.write_text(path.read_text().replace("e-07", "e-O7", 1))
    failed(post("post_sleep", tmp_path, *WINDOW), "not a number")
