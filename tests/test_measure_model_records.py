# ----------------------------------------------------------------------------
# test_measure_model_records.py : compression and blocker record figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import model_records
from measure.errors import MeasureError

TIME = np.arange(0, 300.01e-9, 20e-12)


def write_wave(path, vout, time=TIME):
    rows = "\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(time, vout))
    path.write_text(f"time vout\n{rows}\n")


def emf(dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def blocked_wave(gain_db, offset_mhz, blocker_amplitude):
    wanted = emf(model_records.WANTED_DBM) / 2 * 10 ** (gain_db / 20)
    return (wanted * np.sin(2 * np.pi * 915e6 * TIME)
            + blocker_amplitude * np.sin(2 * np.pi * (915e6 + offset_mhz * 1e6) * TIME))


def test_wanted_gain_beside_a_large_blocker(tmp_path):
    path = tmp_path / "block.txt"
    write_wave(path, blocked_wave(16.0, 20, 0.5))
    assert model_records.wanted_gain_db(path, 20) == pytest.approx(16.0, abs=1e-3)


def test_desense_per_level(tmp_path):
    name = "block_code5_100mhz"
    write_wave(tmp_path / f"{name}_{model_records.REFERENCE_DBM}.txt",
               blocked_wave(16.0, 100, 0.0))
    drops = {dbm: -0.1 * index for index, dbm in
             enumerate(model_records.BLOCKER_DBM)}
    for dbm, drop in drops.items():
        write_wave(tmp_path / f"{name}_{dbm}.txt",
                   blocked_wave(16.0 + drop, 100, 0.3))
    result = model_records.desense(tmp_path, 5, 100)
    for dbm, drop in drops.items():
        assert result[dbm] == pytest.approx(drop, abs=1e-3)


def test_desense_refuses_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        model_records.desense(tmp_path, 5, 20)


def test_compression_factor():
    assert model_records.compression_factor(-6.0206) == pytest.approx(0.5, rel=1e-4)
    assert model_records.compression_factor(0.01) == 1.0
    with pytest.raises(MeasureError):
        model_records.compression_factor(np.nan)


def test_p1db_or_none():
    pin = np.array([-40.0, -30.0, -20.0, -10.0])
    assert model_records.p1db_or_none(pin, np.array([16.0, 16.0, 15.5, 14.5])) \
        == pytest.approx(-15.0)
    assert model_records.p1db_or_none(pin, np.array([16.0, 16.0, 15.9, 15.8])) is None
    with pytest.raises(MeasureError):
        model_records.p1db_or_none(pin[::-1], np.array([16.0, 16.0, 15.5, 14.5]))


def test_table_columns_line_up():
    text = model_records._table(["Code", "Gain"], [[5, "16.40"], [15, "16.88"]])
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[-1] == "==== ====="
    assert lines[3] == "5    16.40"
    assert all(line == line.rstrip() for line in lines)


def test_card_run_line(tmp_path):
    card = tmp_path / "card.spice"
    card.write_text("* Generated\n* signoff sim signoff/edelna.toml model --corner tt on commit abc\n"
                    ".model edelna_card edelna\n")
    assert model_records.card_run(card).endswith("on commit abc")
    card.write_text(".model edelna_card edelna\n")
    with pytest.raises(MeasureError):
        model_records.card_run(card)
