# ----------------------------------------------------------------------------
# model_fit.py : parameters of model/edelna.va from transistor runs
# ----------------------------------------------------------------------------

import numpy as np
from scipy.optimize import brentq, least_squares

from .errors import MeasureError

Z0          = 50.0
PAD_F       = 0.1e-12           # bench pad at rf_in and at rf_out
FREQ_HZ     = 915e6
BOLTZMANN   = 1.380649e-23
T0_K        = 290.0
NOMINAL     = 5
SHUNT_CODE  = 8                 # bit 3 switches the tank shunt in
GAIN_BAND   = (902e6, 928e6)    # where gm is fitted
LAWS        = ("rin", "lin", "cin", "gm", "gtank", "rn", "vsat")
ANGLES      = (np.arange(512) + 0.5) * np.pi / 512

# swing limit: starting conductance beyond the limit, fixed knee width
LIMIT_CONDUCTANCE = 0.01        # S
LIMIT_SOFTNESS    = 0.05        # of vlim


# ============================================================================
# Model equations
# ============================================================================

def law(card, name, code):
    """Value of a code-dependent quantity at one code."""
    step = code - NOMINAL
    return (card[name] + card.get(f"{name}_slope", 0.0) * step
            + card.get(f"{name}_curve", 0.0) * step ** 2)


def tank_conductance(card, code):
    return law(card, "gtank", code) + (card["gshunt"] if code >= SHUNT_CODE
                                       else 0.0)


def _network(card, code, freq):
    """Small-signal transfers of the model between 50 ohm ports with pads."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    rin, lin, cin = (law(card, name, code) for name in ("rin", "lin", "cin"))
    zin = rin + 1j * omega * lin + 1 / (1j * omega * cin)
    port = 1 / Z0 + 1j * omega * PAD_F
    divider = port + 1 / zin

    # Cin voltage per source EMF and per input noise voltage
    vc_source = (1 / Z0) / divider / (zin * 1j * omega * cin)
    vc_noise = -port / divider / (zin * 1j * omega * cin)

    # tank current to rf_out, port loaded by 50 ohm and its pad
    tap = 1 / (1j * omega * card["ctap"])
    load = 1j * omega * (card["cout"] + PAD_F) + 1 / Z0
    tank = (tank_conductance(card, code) + 1j * omega * card["ctank"]
            + 1 / (1j * omega * card["ltank"]))
    branch = 1 / (tap + 1 / load)
    out_per_current = 1 / (tank + branch) / (1 + tap * load)

    # outputs seen from each port
    y_in = 1j * omega * PAD_F + 1 / zin
    z_out = 1 / (1j * omega * PAD_F + 1j * omega * card["cout"]
                 + 1 / (tap + 1 / tank))
    return dict(omega=omega, zin=zin, y_in=y_in, z_out=z_out,
                vc_source=vc_source, vc_noise=vc_noise,
                out_per_current=out_per_current, tank=tank, branch=branch,
                tap=tap, load=load)


def s_parameters(card, code, freq):
    """S11, S21 and S22 of the model at one code."""
    net = _network(card, code, freq)
    s11 = (1 - net["y_in"] * Z0) / (1 + net["y_in"] * Z0)
    s21 = -2 * law(card, "gm", code) * net["vc_source"] * net["out_per_current"]
    s22 = (net["z_out"] - Z0) / (net["z_out"] + Z0)
    return s11, s21, s22


def noise_figure_db(card, code, freq, temp_k):
    """Noise figure with a 50 ohm source at 290 K, model at temp_k."""
    net = _network(card, code, freq)
    gm = law(card, "gm", code)
    source = np.abs(net["vc_source"]) ** 2 * 4 * BOLTZMANN * T0_K * Z0
    added = (np.abs(net["vc_noise"]) ** 2 * 4 * BOLTZMANN * temp_k
             * max(law(card, "rn", code), 0.0)
             + 4 * BOLTZMANN * temp_k * tank_conductance(card, code) / gm ** 2)
    return 10 * np.log10(1 + added / source)


# ============================================================================
# Small-signal fit
# ============================================================================

def fit_input(freq, s11):
    """Series Rin, Lin, Cin from S11, with the rf_in pad taken off."""
    freq, s11 = _checked(freq, s11, "S11")
    omega = 2 * np.pi * freq
    z = 1 / ((1 - s11) / (1 + s11) / Z0 - 1j * omega * PAD_F)

    # reactance omega L - 1/(omega C), columns scaled to order one
    basis = np.column_stack((omega / 1e10, -1e10 / omega))
    (inductance, elastance), *_ = np.linalg.lstsq(basis, z.imag, rcond=None)
    inductance, elastance = inductance / 1e10, elastance * 1e10
    if inductance <= 0 or elastance <= 0 or z.real.mean() <= 0:
        raise MeasureError("S11 does not look like a series resonance")
    return float(z.real.mean()), float(inductance), float(1 / elastance)


def fit_output(freq, s22_by_code):
    """Tank, tap and shunt shared by the codes, from S22 at each code."""
    codes = sorted(s22_by_code)
    if not any(code < SHUNT_CODE for code in codes) or \
            not any(code >= SHUNT_CODE for code in codes):
        raise MeasureError("output fit needs codes with and without the shunt")
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    wanted = {code: _checked(freq, s22_by_code[code], "S22")[1]
              for code in codes}
    names = ("gtank", "gtank_slope", "gshunt", "ltank", "ctank", "ctap", "cout")
    scale = np.array([1e-3, 1e-5, 1e-3, 1e-8, 1e-12, 1e-12, 1e-12])
    start = np.array([1.2, 0.0, 1.0, 1.6, 0.7, 1.4, 2.8])
    lower = np.array([1e-3, -np.inf, 0.0, 0.1, 0.0, 0.1, 0.0])

    def residual(values):
        card = dict(zip(names, values * scale))
        result = []
        for code in codes:
            tank = (tank_conductance(card, code) + 1j * omega * card["ctank"]
                    + 1 / (1j * omega * card["ltank"]))
            z = 1 / (1j * omega * (card["cout"] + PAD_F)
                     + 1 / (1 / (1j * omega * card["ctap"]) + 1 / tank))
            s22 = (z - Z0) / (z + Z0)
            result += [(s22 - wanted[code]).real, (s22 - wanted[code]).imag]
        return np.concatenate(result)

    solution = least_squares(residual, start, bounds=(lower, np.inf))
    if not solution.success:
        raise MeasureError(f"output fit did not converge ({solution.message})")
    return dict(zip(names, solution.x * scale)), float(
        np.abs(residual(solution.x)).max())


def fit_gain(card, code, freq, s21):
    """gm at one code from |S21| over GAIN_BAND, other parameters given."""
    freq, s21 = _checked(freq, s21, "S21")
    inside = (freq >= GAIN_BAND[0]) & (freq <= GAIN_BAND[1])
    if not inside.any():
        raise MeasureError(f"no S21 point from {GAIN_BAND[0]:g} to "
                           f"{GAIN_BAND[1]:g} Hz")
    unit = dict(card, gm=1.0, gm_slope=0.0, gm_curve=0.0)
    _, s21_unit, _ = s_parameters(unit, code, freq[inside])
    return float(np.exp(np.mean(np.log(np.abs(s21[inside]))
                                - np.log(np.abs(s21_unit)))))


def code_law(values_by_code):
    """Base, slope and curve of a quantity against code - 5.

    Two codes give a straight line, three or more a parabola.
    """
    codes = np.array(sorted(values_by_code), dtype=float)
    if codes.size < 2:
        raise MeasureError("a code law needs two or more codes")
    values = np.array([values_by_code[code] for code in sorted(values_by_code)])
    if not np.isfinite(values).all():
        raise MeasureError("a code law was given a value that is not finite")
    degree = min(2, codes.size - 1)
    coefficients = np.polyfit(codes - NOMINAL, values, degree)[::-1]
    base, slope, curve = (list(coefficients) + [0.0, 0.0])[:3]
    return float(base), float(slope), float(curve)


def set_law(card, name, values_by_code):
    card[name], card[f"{name}_slope"], card[f"{name}_curve"] = code_law(
        values_by_code)


def fit_small_signal(networks):
    """Card of the linear model from {code: (freq, s11, s21, s22)}."""
    codes = sorted(networks)
    if len(codes) < 3:
        raise MeasureError("the small-signal fit needs three or more codes")
    freq = np.asarray(networks[codes[0]][0], dtype=float)
    for code in codes:
        if not np.array_equal(np.asarray(networks[code][0], dtype=float), freq):
            raise MeasureError(f"code {code}: frequencies differ from code "
                               f"{codes[0]}")

    # input, then the shared output, then gm code by code
    inputs = {code: fit_input(freq, networks[code][1]) for code in codes}
    card, _ = fit_output(freq, {code: networks[code][3] for code in codes})
    card["gtank_curve"] = 0.0
    for index, name in enumerate(("rin", "lin", "cin")):
        set_law(card, name, {code: inputs[code][index] for code in codes})
    set_law(card, "gm", {code: fit_gain(card, code, freq, networks[code][2])
                         for code in codes})
    if min(law(card, "gm", code) for code in range(16)) <= 0:
        raise MeasureError("fitted gm is not positive at every code")
    return card


# ============================================================================
# Noise fit
# ============================================================================

def input_noise_resistance(card, code, nf_db, temp_k, freq=FREQ_HZ):
    """rn that gives the model the noise figure nf_db at one code."""
    if not np.isfinite(nf_db) or nf_db <= 0:
        raise MeasureError(f"code {code}: noise figure {nf_db} dB is not "
                           "positive")
    free = dict(card, rn=0.0, rn_slope=0.0, rn_curve=0.0)
    floor_db = float(noise_figure_db(free, code, freq, temp_k))
    if nf_db <= floor_db:
        raise MeasureError(f"code {code}: noise figure {nf_db:.3f} dB is below "
                           f"the model's tank noise alone ({floor_db:.3f} dB)")
    net = _network(card, code, freq)
    source = abs(net["vc_source"]) ** 2 * 4 * BOLTZMANN * T0_K * Z0
    wanted = (10 ** (nf_db / 10) - 10 ** (floor_db / 10)) * source
    return float(wanted / (abs(net["vc_noise"]) ** 2 * 4 * BOLTZMANN * temp_k))


def fit_noise(card, nf_by_code, temp_k):
    set_law(card, "rn", {code: input_noise_resistance(card, code, nf, temp_k)
                         for code, nf in nf_by_code.items()})
    return card


# ============================================================================
# Cubic term and swing limit
# ============================================================================

def softplus(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 0, x + np.log1p(np.exp(-np.abs(x))),
                    np.log1p(np.exp(-np.abs(x))))


def limit_current(card, v_tank):
    """Clamp current of the tank swing limit, as in model/edelna.va."""
    soft = card["softness"] * card["vlim"]
    return card["glim"] * soft * (softplus((v_tank - card["vlim"]) / soft)
                                  - softplus((-v_tank - card["vlim"]) / soft))


def _fundamental(function, amplitude):
    # first Fourier sine coefficient of an odd function of A sin(theta)
    return 2 / np.pi * np.mean(function(amplitude * np.sin(ANGLES))
                               * np.sin(ANGLES)) * np.pi


def one_tone_gain_db(card, code, pin_dbm, freq=FREQ_HZ):
    """Tone gain in dB at an available input power, fundamental only.

    The input network is linear, tanh compresses the tank current, and the
    tank voltage is solved against the swing limit's describing function.
    """
    net = _network(card, code, freq)
    emf = np.sqrt(8 * Z0 * 1e-3 * 10 ** (pin_dbm / 10))
    v_gate = abs(net["vc_source"]) * emf
    gm, v_sat = law(card, "gm", code), law(card, "vsat", code)
    if v_sat <= 0:
        raise MeasureError(f"code {code}: vsat is not positive")
    current = _fundamental(lambda v: gm * v_sat * np.tanh(v / v_sat), v_gate)

    admittance = complex(net["tank"] + net["branch"])
    if current <= 0:
        return -np.inf

    def mismatch(amplitude):
        clamp = _fundamental(lambda v: limit_current(card, v), amplitude)
        return abs(admittance + clamp / amplitude) * amplitude - current

    top = current / abs(admittance)
    v_tank = brentq(mismatch, top * 1e-9, top * (1 + 1e-9), xtol=top * 1e-12)
    v_out = v_tank / abs(1 + net["tap"] * net["load"])
    return float(20 * np.log10(2 * v_out / emf))


def cubic_from_intercept(card, code, iip3_dbm, freq=FREQ_HZ):
    """vsat that gives the model a two-tone intercept of iip3_dbm at code.

    Two gate tones of amplitude A through g_m v_sat tanh(v / v_sat) give
    third-order products of g_m A^3 / (4 v_sat^2), so the intercept lies at
    a gate amplitude of 2 v_sat.
    """
    try:
        iip3_dbm = float(iip3_dbm)
    except (TypeError, ValueError):
        raise MeasureError(f"code {code}: intercept {iip3_dbm!r} is not a "
                           "number") from None
    if not np.isfinite(iip3_dbm):
        raise MeasureError(f"code {code}: intercept {iip3_dbm} dBm is not finite")
    net = _network(card, code, freq)
    emf = np.sqrt(8 * Z0 * 1e-3 * 10 ** (iip3_dbm / 10))
    return float(abs(net["vc_source"]) * emf / 2)


def fit_cubic(card, iip3_by_code):
    """vsat law against code from the two-tone intercepts at three or more
    codes, so that the model's intercept at each of them is the given one."""
    if len(iip3_by_code) < 3:
        raise MeasureError("the cubic fit needs intercepts at three or more "
                           "codes")
    set_law(card, "vsat", {code: cubic_from_intercept(card, code, iip3)
                           for code, iip3 in iip3_by_code.items()})
    low = min(range(16), key=lambda code: law(card, "vsat", code))
    if law(card, "vsat", low) <= 0:
        raise MeasureError(f"fitted vsat is not positive at code {low}")
    return card


def fit_limits(card, runs):
    """vlim and glim from one-tone compression, the vsat law held.

    card holds the vsat law from fit_cubic. runs holds (code, pin_dbm,
    compression_db) with compression_db the tone gain less the small-signal
    S21 at that code, negative when compressed. The fit starts from a few
    vlim values and keeps the best.
    """
    runs = [(int(code), float(dbm), float(drop)) for code, dbm, drop in runs]
    codes = sorted({code for code, _, _ in runs})
    if len(runs) < 4:
        raise MeasureError("the limit fit needs four or more one-tone runs")
    if not any(drop < -0.2 for _, _, drop in runs):
        raise MeasureError("no one-tone run compresses by 0.2 dB or more")
    if not all(law(card, "vsat", code) > 0 for code in codes):
        raise MeasureError("the limit fit needs a positive vsat at every "
                           "one-tone code")
    card = dict(card, softness=LIMIT_SOFTNESS)
    names = ["vlim", "glim"]
    scale = np.array([1.0, 1e-2])
    small = {code: one_tone_gain_db(dict(card, vsat=1e3, vsat_slope=0.0,
                                         vsat_curve=0.0, vlim=1e3, glim=1e-3),
                                    code, -60) for code in codes}

    def residual(values):
        trial = dict(card, **dict(zip(names, values * scale)))
        return np.array([one_tone_gain_db(trial, code, dbm) - small[code] - drop
                         for code, dbm, drop in runs]) / 0.05

    lower = np.array([1e-2, 1e-4]) / scale
    upper = np.array([10.0, 1.0]) / scale
    best = None
    for vlim in (0.4, 0.6, 0.8, 1.2):
        start = np.array([vlim, LIMIT_CONDUCTANCE]) / scale
        solution = least_squares(residual, start, bounds=(lower, upper))
        if best is None or solution.cost < best.cost:
            best = solution
    card.update(zip(names, map(float, best.x * scale)))
    return card, float(np.abs(residual(best.x)).max() * 0.05)


# ============================================================================
# Comparison and card
# ============================================================================

def worst_error(model_db, transistor_db):
    """Largest |model - transistor| over the codes, and its code."""
    if set(model_db) != set(transistor_db) or not model_db:
        raise MeasureError("model and transistor figures cover different "
                           "codes")
    errors = {code: float(model_db[code] - transistor_db[code])
              for code in model_db}
    if not all(np.isfinite(value) for value in errors.values()):
        raise MeasureError("an S21 difference is not finite")
    code = max(errors, key=lambda key: abs(errors[key]))
    return abs(errors[code]), code, errors


def intercept_error(model_dbm, transistor_dbm):
    """|model - transistor| of two intercepts, in dB."""
    try:
        error = float(model_dbm) - float(transistor_dbm)
    except (TypeError, ValueError):
        raise MeasureError(f"intercepts {model_dbm!r} and {transistor_dbm!r} "
                           "are not both numbers") from None
    if not np.isfinite(error):
        raise MeasureError("an intercept is not finite")
    return abs(error)


CARD_ORDER = ("rin", "rin_slope", "rin_curve", "lin", "lin_slope", "lin_curve",
              "cin", "cin_slope", "cin_curve", "gm", "gm_slope", "gm_curve",
              "gtank", "gtank_slope", "gtank_curve", "gshunt", "ltank",
              "ctank", "ctap", "cout", "rn", "rn_slope", "rn_curve", "vsat",
              "vsat_slope", "vsat_curve", "vlim", "glim", "softness")


def card_text(card, name, notes=()):
    """An ngspice .model card of module edelna, one parameter a line."""
    missing = [key for key in CARD_ORDER if key not in card]
    if missing:
        raise MeasureError(f"card lacks {' '.join(missing)}")
    lines = [f"* {note}" for note in notes]
    lines.append(f".model {name} edelna")
    lines += [f"+ {key:<12} = {card[key]:.9g}" for key in CARD_ORDER]
    return "\n".join(lines) + "\n"


def _checked(freq, values, what):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.shape != values.shape or freq.size < 3:
        raise MeasureError(f"{what}: needs three or more points, one a "
                           "frequency")
    if not (np.isfinite(freq).all() and np.isfinite(values).all()):
        raise MeasureError(f"{what}: a value is not finite")
    return freq, values
