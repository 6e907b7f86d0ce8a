# ----------------------------------------------------------------------------
# model_bench.py : fits the Verilog-A model and compares every code
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from . import model_fit
from .errors import MeasureError
from .linearity import dbm_of_amplitude
from .post import parser, run
from .post_linearity import two_tone_iip3
from .stability import read_two_port
from .tone import tone_amplitude
from .tools import ROOT, simulate
from .wrdata import read_wrdata

OSDI        = ROOT / "build" / "model" / "edelna.osdi"
CARD        = "edelna_card"
TYPICAL     = "tt"

# ============================================================================
# What the decks run
# ============================================================================

# These lists must match the foreach lines of the decks in bench/.
CODES        = tuple(range(16))
FIT_CODES    = (0, 5, 8, 15)
TONE_CODES   = (5, 15)
TONE_DBM     = (-26, -22, -18, -14)
TWO_TONE_DBM = -40
IIP3_CODE    = 5
CUBIC_CODES  = (0, 5, 15)
CHECK_CODE   = 10
IIP3_CODES   = (0, 5, 10, 15)

FREQ_HZ      = 915e6
TONE_WINDOW  = (70e-9, 100e-9)
AMP_WINDOW   = (300e-9, 800e-9)
CORE_WINDOW  = (150e-9, 650e-9)
MODEL_WINDOW = (100e-9, 600e-9)

# model_tone and model_two_tone_core run once for each code, so that no
# ngspice run takes much over 3 minutes of CPU. Code 10 of the intercepts is
# left out of the fit and run at tt alone, as a check.
AMP_DECKS    = ("model_sp", "model_noise", "model_tone", "model_two_tone_core")
SPLIT_DECKS  = {"model_tone": TONE_CODES, "model_two_tone_core": CUBIC_CODES}
TT_SPLITS    = {"model_two_tone_core": (CHECK_CODE,)}
TYPICAL_DECK = "model_two_tone"
MODEL_DECKS  = ("model_card_sp", "model_card_noise", "model_card_tones")


# ============================================================================
# Decks and runs
# ============================================================================

def read_template(name):
    """Path, title line and the rest of bench/NAME.spice."""
    template = ROOT / "bench" / f"{name}.spice"
    try:
        title, _, rest = template.read_text().partition("\n")
    except OSError as error:
        raise MeasureError(f"{template}: cannot read ({error.strerror})") from None
    return template, title, rest


def write_deck(folder, name, lines, code=None):
    """Copy bench/NAME.spice into folder with lines after its title. With a
    code, the deck's "foreach index" line runs that code alone, in NAME_codeN.sp."""
    template, title, rest = read_template(name)
    deck = folder / f"{name}.sp"
    if code is not None:
        loops = [line for line in rest.splitlines() if line.split()[:2] == ["foreach", "index"]]
        if len(loops) != 1 or str(code) not in loops[0].split()[2:]:
            raise MeasureError(f"{template}: no one foreach index line with code {code}")
        rest = rest.replace(loops[0], loops[0].split("foreach")[0] + f"foreach index {code}")
        deck = folder / f"{name}_code{code}.sp"
    deck.write_text("\n".join([title, *lines, rest]))
    return deck


def transistor_runs(corner):
    """(deck, code) of every transistor run at a corner, with code None
    where the deck runs whole."""
    typical = corner == TYPICAL
    runs = []
    for name in AMP_DECKS + ((TYPICAL_DECK,) if typical else ()):
        codes = SPLIT_DECKS.get(name, (None,))
        if typical:
            codes += TT_SPLITS.get(name, ())
        runs += [(name, code) for code in codes]
    return runs


def core_codes(corner):
    """Codes of the intercept runs with the linear mixer load at a corner."""
    return tuple(sorted(code for name, code in transistor_runs(corner)
                        if name == "model_two_tone_core"))


# ============================================================================
# Readers
# ============================================================================

def s_at(network, freq=FREQ_HZ):
    """S-parameter matrix of a network at one of its own frequencies."""
    index = int(np.argmin(np.abs(network.f - freq)))
    if abs(network.f[index] - freq) > 1.0:
        raise MeasureError(f"no point at {freq:g} Hz "
                           f"(nearest {network.f[index]:g} Hz)")
    return network.s[index]


def read_networks(folder, prefix, codes=CODES):
    networks = {}
    for code in codes:
        networks[code] = read_two_port(folder / f"{prefix}_code{code}.s2p")
    return networks


def s21_db(networks):
    return {code: float(20 * np.log10(abs(s_at(network)[1, 0])))
            for code, network in networks.items()}


def noise_figure_at(path, freq=FREQ_HZ):
    """Noise figure of one table at one of its frequencies."""
    table = read_wrdata(path)
    if "frequency" not in table or "nf_db" not in table:
        raise MeasureError(f"{path}: no column frequency or nf_db")
    index = int(np.argmin(np.abs(table["frequency"] - freq)))
    if abs(table["frequency"][index] - freq) > 1.0:
        raise MeasureError(f"{path}: no point at {freq:g} Hz")
    return float(table["nf_db"][index])


def read_noise(folder, prefix, codes):
    """Noise figure at 915 MHz of each code's table."""
    return {code: noise_figure_at(folder / f"{prefix}_code{code}.txt")
            for code in codes}


def _wave(path):
    wave = read_wrdata(path)
    if "time" not in wave or "vout" not in wave:
        raise MeasureError(f"{path}: no column time or vout")
    return wave["time"], wave["vout"]


def tone_gain_db(path, pin_dbm, window=TONE_WINDOW, freq=FREQ_HZ):
    """Gain 2 Vout / EMF of a one-tone record, in dB."""
    time, vout = _wave(path)
    try:
        amplitude = tone_amplitude(time, vout, freq, *window)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return float(dbm_of_amplitude(amplitude)) - pin_dbm


def intercept_dbm(path, pin_dbm, window):
    time, vout = _wave(path)
    try:
        return float(two_tone_iip3(time, vout, pin_dbm, window=window))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_intercepts(folder, prefix, codes, window, pin_dbm=TWO_TONE_DBM):
    """Two-tone intercept in dBm of each code's record PREFIX_codeN.txt."""
    return {code: intercept_dbm(folder / f"{prefix}_code{code}.txt", pin_dbm,
                                window)
            for code in codes}


# ============================================================================
# Bench
# ============================================================================

def corner_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_TEMP")
    values = {name: os.environ.get(name) for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise MeasureError(f"{' '.join(missing)} must be set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise MeasureError(f"{values[name]}: no such file ({name})")
    try:
        temp_c = float(values["SIGNOFF_TEMP"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP {values['SIGNOFF_TEMP']!r} is not "
                           "a number") from None
    return values, temp_c


def fit(folder, transistor_networks, core_iip3, temp_c):
    """Card from the transistor runs at the fit codes."""
    networks = {code: (transistor_networks[code].f,
                       transistor_networks[code].s[:, 0, 0],
                       transistor_networks[code].s[:, 1, 0],
                       transistor_networks[code].s[:, 1, 1])
                for code in FIT_CODES}
    card = model_fit.fit_small_signal(networks)

    noise = read_noise(folder, "amp_noise", FIT_CODES)
    model_fit.fit_noise(card, noise, temp_c + 273.15)

    model_fit.fit_cubic(card, {code: core_iip3[code] for code in CUBIC_CODES})

    small = s21_db({code: transistor_networks[code] for code in TONE_CODES})
    runs = [(code, dbm, tone_gain_db(folder / f"amp_tone_code{code}_{dbm}.txt",
                                     dbm) - small[code])
            for code in TONE_CODES for dbm in TONE_DBM]
    card, residual = model_fit.fit_limits(card, runs)
    return card, noise, runs, residual


def measure(argv=None):
    arguments = parser("Fit model/edelna.va from transistor runs and compare "
                       "its S21 at 915 MHz at all sixteen codes.").parse_args(argv)
    folder = arguments.dir
    environment, temp_c = corner_environment()
    corner = environment["SIGNOFF_CORNER"]
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI}: no such file (make all builds it)")

    # transistor runs
    cells = [f".include {environment['SIGNOFF_HEADER']}",
             f".include {environment['SIGNOFF_NETLIST']}"]
    for name, code in transistor_runs(corner):
        simulate(folder, write_deck(folder, name, cells, code))
    transistors = read_networks(folder, "amp_sp")
    core_iip3 = read_intercepts(folder, "amp_two_tone_core",
                                core_codes(corner), CORE_WINDOW)

    # fitted card
    card, noise, runs, residual = fit(folder, transistors, core_iip3, temp_c)
    card_path = folder / f"{CARD}.spice"
    card_path.write_text(model_fit.card_text(card, CARD, notes=(
        f"{CARD}.spice, written by measure/model_bench.py at corner {corner}",
        f"from transistor runs at codes {' '.join(map(str, FIT_CODES))} "
        f"(S-parameters, noise) and {' '.join(map(str, TONE_CODES))} "
        f"(one tone), and the two-tone intercepts at codes "
        f"{' '.join(map(str, CUBIC_CODES))} with a linear mixer load")))

    # model runs
    for name in MODEL_DECKS:
        simulate(folder, write_deck(folder, name, [f".temp {temp_c:g}",
                                                   f".include {card_path}"]))
    models = read_networks(folder, "model_sp")
    worst, worst_code, errors = model_fit.worst_error(s21_db(models),
                                                      s21_db(transistors))
    model_noise = read_noise(folder, "model_noise", CODES)
    model_iip3 = read_intercepts(folder, "model_two_tone", IIP3_CODES,
                                 MODEL_WINDOW)

    # figures
    others = [abs(errors[code]) for code in CODES if code not in FIT_CODES]
    figures = [("s21_error_db", worst),
               ("s21_error_code", worst_code),
               ("s21_error_fit_codes_db",
                max(abs(errors[code]) for code in FIT_CODES)),
               ("s21_error_other_codes_db", max(others)),
               ("iip3_dbm", model_iip3[IIP3_CODE]),
               ("iip3_core_dbm", core_iip3[IIP3_CODE]),
               ("iip3_tone_dbm", TWO_TONE_DBM)]
    for code in core_codes(corner):
        if code != IIP3_CODE:
            figures += [(f"iip3_core_code{code}_dbm", core_iip3[code]),
                        (f"iip3_model_code{code}_dbm", model_iip3[code])]
    if corner == TYPICAL:
        figures.append((f"iip3_code{CHECK_CODE}_error_db",
                        model_fit.intercept_error(model_iip3[CHECK_CODE],
                                                  core_iip3[CHECK_CODE])))
        figures.append(("iip3_transistor_dbm",
                        intercept_dbm(folder / "amp_two_tone.txt",
                                      TWO_TONE_DBM, AMP_WINDOW)))
    figures.append(("limit_fit_residual_db", residual))
    figures += [(f"vsat_code{code}_v", model_fit.law(card, "vsat", code))
                for code in IIP3_CODES]
    figures.append(("vlim_v", card["vlim"]))
    transistor_db, model_db = s21_db(transistors), s21_db(models)
    for code in CODES:
        figures += [(f"s21_code{code}_db", transistor_db[code]),
                    (f"s21_model_code{code}_db", model_db[code]),
                    (f"nf_model_code{code}_db", model_noise[code])]
    figures += [(f"nf_code{code}_db", value) for code, value in noise.items()]
    figures += [(f"compression_code{code}_{'m' if dbm < 0 else 'p'}"
                 f"{abs(dbm):g}dbm_db", drop) for code, dbm, drop in runs]
    return figures


if __name__ == "__main__":
    sys.exit(run(measure))
