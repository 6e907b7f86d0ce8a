# ----------------------------------------------------------------------------
# model_records.py : compression and blocker records from the model
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from .errors import MeasureError
from .linearity import dbm_of_amplitude, input_compression_dbm
from .model_bench import (intercept_dbm, noise_figure_at, read_networks,
                          read_noise, s21_db, tone_gain_db, write_deck, _wave)
from .tools import ROOT, simulate
from .tone import tone_amplitudes

# These lists must match the foreach lines of the decks in bench/.
CODES          = tuple(range(16))
TONE_DBM       = (-40, -36, -32, -30, -28, -26, -24, -22, -20, -18, -16, -14,
                  -12, -10, -8, -6, -4, -2)
BLOCKER_MHZ    = (20, 100)
BLOCKER_DBM    = (-40, -35, -30, -25, -20, -15)
REFERENCE_DBM  = -200
WANTED_DBM     = -50
TWO_TONE_DBM   = -40

FREQ_HZ        = 915e6
TONE_WINDOW    = (60e-9, 100e-9)
BLOCKER_WINDOW = (100e-9, 300e-9)
IP3_WINDOW     = (100e-9, 600e-9)

RECORD_DECKS   = ("model_card_sp", "model_card_noise", "model_intercept",
                  "model_compression", "model_blocker")


# ============================================================================
# Figures from the records
# ============================================================================

def compression_curve(folder, code):
    gains = [tone_gain_db(folder / f"comp_code{code}_{dbm}.txt", dbm,
                          window=TONE_WINDOW) for dbm in TONE_DBM]
    return np.array(TONE_DBM, dtype=float), np.array(gains)


def p1db_or_none(pin_dbm, gain_db):
    """Input P1dB, or None where the sweep ends before 1 dB of compression."""
    try:
        return input_compression_dbm(pin_dbm, gain_db)
    except MeasureError as error:
        if "never falls" in str(error):
            return None
        raise


def wanted_gain_db(path, offset_mhz, wanted_dbm=WANTED_DBM):
    """Gain of the wanted tone with the blocker fitted beside it."""
    time, vout = _wave(path)
    try:
        amplitude = tone_amplitudes(time, vout,
                                    [FREQ_HZ, FREQ_HZ + offset_mhz * 1e6],
                                    *BLOCKER_WINDOW)[0]
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return float(dbm_of_amplitude(amplitude)) - wanted_dbm


def desense(folder, code, offset_mhz):
    """Gain drop of the wanted tone in dB at each blocker level."""
    name = f"block_code{code}_{offset_mhz}mhz"
    reference = wanted_gain_db(folder / f"{name}_{REFERENCE_DBM}.txt",
                               offset_mhz)
    return {dbm: wanted_gain_db(folder / f"{name}_{dbm}.txt", offset_mhz)
            - reference for dbm in BLOCKER_DBM}


def compression_factor(drop_db):
    """Voltage ratio of the compressed gain, in (0, 1]."""
    if not np.isfinite(drop_db):
        raise MeasureError(f"gain drop {drop_db} is not finite")
    return float(min(10 ** (drop_db / 20), 1.0))


# ============================================================================
# Noise under a blocker
# ============================================================================

NOISE_DECK = """Edelna model noise figure with its gain compressed
* ----------------------------------------------------------------------------
* {name} : written by measure/model_records.py, one noise run a case
* ----------------------------------------------------------------------------

.temp 27
.include {card}
.param code = 5 compression = 1
cpadin  rf_in  0 0.1p
cpadout rf_out 0 0.1p
nlna    rf_in  rf_out 0 edelna_card code={{code}} compression={{compression}}
vsrc    src    0      dc 0 ac 1
rsrc    src    rf_in  50
rload   rf_out 0      50 noisy=0

.control
set num_threads=1
pre_osdi $ROOT/build/model/edelna.osdi
set wr_singlescale
set wr_vecnames
let source_dtemp = 16.85 - $temp
{runs}
quit 0
.endc
.end
"""

NOISE_RUN = """alterparam code = {code}
alterparam compression = {factor:.9g}
reset
alter rsrc dtemp = $&source_dtemp
noise v(rf_out) vsrc lin 3 902e6 928e6
setplot previous
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata {table} nf_db
destroy all"""


def blocked_noise(folder, card, cases):
    """NF at 915 MHz for each (code, offset, dbm, factor) case."""
    runs, tables = [], {}
    for code, offset, dbm, factor in cases:
        table = f"bnoise_code{code}_{offset}mhz_{dbm}.txt"
        tables[(code, offset, dbm)] = folder / table
        runs.append(NOISE_RUN.format(code=code, factor=factor, table=table))
    deck = folder / "model_blocker_noise.sp"
    deck.write_text(NOISE_DECK.format(name=deck.name, card=card,
                                      runs="\n".join(runs)))
    simulate(folder, deck)
    return {key: noise_figure_at(path) for key, path in tables.items()}


# ============================================================================
# Records
# ============================================================================

def run_records(folder, card):
    folder.mkdir(parents=True, exist_ok=True)
    for name in RECORD_DECKS:
        simulate(folder, write_deck(folder, name, [".temp 27",
                                                   f".include {card}"]))

    gain = s21_db(read_networks(folder, "model_sp"))
    noise = read_noise(folder, "model_noise", CODES)
    iip3 = {code: intercept_dbm(folder / f"ip3_code{code}.txt", TWO_TONE_DBM,
                                IP3_WINDOW) for code in CODES}
    curves = {code: compression_curve(folder, code) for code in CODES}
    p1db = {code: p1db_or_none(*curves[code]) for code in CODES}
    drops = {(code, offset): desense(folder, code, offset)
             for code in CODES for offset in BLOCKER_MHZ}
    cases = [(code, offset, dbm, compression_factor(drops[(code, offset)][dbm]))
             for code in CODES for offset in BLOCKER_MHZ for dbm in BLOCKER_DBM]
    blocked = blocked_noise(folder, card, cases)
    return dict(gain=gain, noise=noise, iip3=iip3, curves=curves, p1db=p1db,
                drops=drops, blocked=blocked)


def _table(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows)
              for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width)
                            for cell, width in zip(header, widths)), rule]
    lines += [" ".join(str(cell).ljust(width)
                       for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    return "\n".join(line.rstrip() for line in lines + [rule])


def _p1db_text(value):
    return f"{value:.1f}" if value is not None else "above -2"


def card_run(card):
    """The run line that make model-card writes at the top of a card."""
    for line in card.read_text().splitlines()[:5]:
        if line.startswith("* signoff sim"):
            return line[2:].strip()
    raise MeasureError(f"{card}: no line naming the run that made it")


def write_report(path, records, card_name, run_line, images):
    """doc/model_records.rst from the records."""
    codes = CODES
    by_code = _table(
        ["Code", "Ic (mA)", "Gain (dB)", "NF (dB)", "IIP3 (dBm)", "P1dB (dBm)"],
        [[code, f"{0.5 + 0.1 * code:.1f}", f"{records['gain'][code]:.2f}",
          f"{records['noise'][code]:.2f}", f"{records['iip3'][code]:.1f}",
          _p1db_text(records["p1db"][code])] for code in codes])
    desense_tables = []
    for offset in BLOCKER_MHZ:
        header = ["Code"] + [f"{dbm} dBm" for dbm in BLOCKER_DBM]
        gain_rows = [[code] + [f"{records['drops'][(code, offset)][dbm]:.2f}"
                               for dbm in BLOCKER_DBM] for code in codes]
        noise_rows = [[code] + [f"{records['blocked'][(code, offset, dbm)]:.2f}"
                                for dbm in BLOCKER_DBM] for code in codes]
        desense_tables.append((offset, _table(header, gain_rows),
                               _table(header, noise_rows)))
    missing = [code for code in codes if records["p1db"][code] is None]

    text = [
        ".. " + "-" * 75,
        ".. model_records.rst : compression and blocker records of the model",
        ".. " + "-" * 75,
        "",
        f".. Written by measure/model_records.py from {card_name} (make",
        ".. model-records). Edit the script, not this file.",
        "",
        "Edelna model records",
        "====================",
        "",
        "The figures below come from the Verilog-A model (model/edelna.va) with",
        f"the card {card_name}, which the model bench fitted from transistor",
        "runs at tt with lna_core and bias_mirror extracted. The card was",
        f"copied from the run ``{run_line}``.",
        "They are model figures, not transistor or layout figures. Every run",
        "is a 50 ohm bench with the 0.1 pF pads at 27 C.",
        "",
        "1. Gain, noise and linearity against code",
        "-----------------------------------------",
        "",
        "The table gives S21 and the noise figure at 915 MHz, the two-tone",
        f"intercept from two tones of {TWO_TONE_DBM} dBm at 914 and 916 MHz, and",
        "the input 1 dB compression point of one tone at 915 MHz (gain against",
        "the -40 dBm gain, read from 60 to 100 ns).",
        "",
        by_code,
        "",
        f".. image:: {images['code']}",
        "",
        "The model's cubic term follows a parabola in code through the",
        "amplifier's own two-tone intercepts at codes 0, 5 and 15, read on the",
        "transistors with a linear stand-in for the mixer pair. The model bench",
        "holds its intercept at code 10, which the fit leaves out, within 1 dB",
        "of the transistors' at tt (design notes, entries 39, 40 and 51). The",
        "swing limit is one fit for every code, so the P1dB column is a rough",
        "figure. ``make linearity`` gives the transistors' own compression",
        "points (design notes, entry 54).",
        "",
        "2. Compression",
        "--------------",
        "",
        "The plot gives the tone gain against input level at four codes. The",
        "tank swing limit sets the knee, and the cubic term the gentle",
        "compression below it.",
        "",
        f".. image:: {images['compression']}",
        "",
    ]
    if missing:
        text += [f"At codes {', '.join(map(str, missing))} the gain had not "
                 "fallen 1 dB at -2 dBm, the top of the sweep.", ""]
    text += [
        "3. Blocker desense",
        "------------------",
        "",
        f"A wanted tone of {WANTED_DBM} dBm at 915 MHz is fitted beside a",
        "blocker 20 or 100 MHz above it, from 100 to 300 ns of each run. The",
        "gain drop is the wanted tone's gain less its gain with no blocker.",
        "",
        "ngspice has no large-signal noise analysis, so the noise figure under",
        "a blocker is an estimate: .noise of the model at 915 MHz with its gm",
        "scaled by the wanted tone's gain ratio under that blocker. This",
        "charges all of the desense to the input stage and leaves out noise",
        "that the blocker folds onto the wanted channel.",
        "",
    ]
    for number, (offset, gain_table, noise_table) in enumerate(desense_tables, 1):
        text += [f"3.{number} Blocker {offset} MHz above the wanted tone",
                 "~" * len(f"3.{number} Blocker {offset} MHz above the wanted tone"),
                 "",
                 "The table gives the gain drop in dB for each blocker level.",
                 "",
                 gain_table,
                 "",
                 "The table gives the estimated noise figure in dB for each",
                 "blocker level.",
                 "",
                 noise_table,
                 ""]
    text += [f".. image:: {images['blocker']}", ""]
    path.write_text("\n".join(text))


def write_plots(folder, records):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    paths = {}

    # against code
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    for axis, key, label in zip(axes, ("gain", "noise", "iip3"),
                                ("S21 (dB)", "NF (dB)", "IIP3 (dBm)")):
        axis.plot(CODES, [records[key][code] for code in CODES], "o-")
        axis.set_xlabel("code")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    figure.suptitle("Model at 915 MHz against code, tt card")
    figure.tight_layout()
    paths["code"] = folder / "model_code.png"
    figure.savefig(paths["code"], dpi=90)
    plt.close(figure)

    # compression
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for code in (0, 5, 8, 15):
        pin, gain = records["curves"][code]
        axis.plot(pin, gain, label=f"code {code}")
    axis.set_xlabel("input (dBm)")
    axis.set_ylabel("tone gain (dB)")
    axis.set_title("Model compression, tt card")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    paths["compression"] = folder / "model_compression.png"
    figure.savefig(paths["compression"], dpi=90)
    plt.close(figure)

    # blocker at codes 5 and 15
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for code in (5, 15):
        for offset in BLOCKER_MHZ:
            label = f"code {code}, {offset} MHz"
            axes[0].plot(BLOCKER_DBM, [records["drops"][(code, offset)][dbm]
                                       for dbm in BLOCKER_DBM], "o-", label=label)
            axes[1].plot(BLOCKER_DBM, [records["blocked"][(code, offset, dbm)]
                                       for dbm in BLOCKER_DBM], "o-", label=label)
    axes[0].set_ylabel("gain drop (dB)")
    axes[1].set_ylabel("estimated NF (dB)")
    for axis in axes:
        axis.set_xlabel("blocker (dBm)")
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle("Model under a blocker, tt card")
    figure.tight_layout()
    paths["blocker"] = folder / "model_blocker.png"
    figure.savefig(paths["blocker"], dpi=90)
    plt.close(figure)
    return paths


def main(argv=None):
    arguments = argparse.ArgumentParser(
        description="Compression and blocker records of the model.")
    arguments.add_argument("--card", type=Path,
                           default=ROOT / "model" / "edelna_card_tt.spice")
    arguments.add_argument("--dir", type=Path,
                           default=ROOT / "build" / "model_records")
    arguments.add_argument("--doc", type=Path, default=ROOT / "doc")
    options = arguments.parse_args(argv)
    try:
        if not options.card.is_file():
            raise MeasureError(f"{options.card}: no such file")
        card_run(options.card)
        records = run_records(options.dir.resolve(), options.card.resolve())
        images = write_plots(options.doc / "img", records)
        relative = {key: str(path.relative_to(options.doc))
                    for key, path in images.items()}
        card = options.card.resolve()
        name = str(card.relative_to(ROOT)) if card.is_relative_to(ROOT) else str(card)
        write_report(options.doc / "model_records.rst", records, name,
                     card_run(card), relative)
    except MeasureError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.doc / 'model_records.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
