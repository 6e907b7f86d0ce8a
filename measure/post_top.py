# ----------------------------------------------------------------------------
# post_top.py : wake-up, code change, gain and power of the top benches
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError
from .post import parser, run
from .settling import first_exit_after, settling_time
from .tone import tone_amplitude, tone_envelope
from .waveform import as_waveform, crossings, sliding_mean, window_mean
from .wrdata import read_wrdata

LOGIC         = ("en", "ready", "fc", "charge_all", "code0", "code1", "code2",
                 "code3")
ANALOG        = ("tone", "ic", "vout", "psupply")
FINAL_SHARE   = 0.2           # of each awake span
BURST_SHARE   = 0.5           # of a closing tone burst
IC_BAND       = 0.02          # relative
GAIN_BAND_DB  = 1.0
WINDOW_CYCLES = 8
SHORTEST_WAKE = 1e-6          # s
LONG_FACTOR   = 2             # a long wake-up lasts this many short spans
CHANGE_GROUP  = 100e-9        # s, code bit edges closer than this are one change
TONE_LEVEL    = 0.5           # the tone column is the 0 to 1 V gate of the source


@dataclass(frozen=True)
class WakeUp:
    code: int
    t_en: float
    t_end: float
    t_ready: float
    t_fc: float
    ic_settle: float
    gain_settle: float
    ic_at_fc_ratio: float
    gain_db: float
    power_w: float
    early: bool
    ic_final_gap_pct: float | None = None
    gain_final_gap_db: float | None = None

    @property
    def long(self):
        return self.ic_final_gap_pct is not None

    @property
    def ready_delay(self):
        return self.t_ready - self.t_en

    @property
    def fc_delay(self):
        return self.t_fc - self.t_en

    @property
    def t_wake(self):
        return max(self.ic_settle, self.gain_settle, self.ready_delay)


@dataclass(frozen=True)
class CodeChange:
    old_code: int
    code: int
    t_change: float
    t_end: float
    t_ready: float | None
    ic_settle: float
    gain_settle: float
    early: bool
    charge_all: bool

    @property
    def t_settle(self):
        return max(self.ic_settle, self.gain_settle)


def wake_ups(wave, vs, freq, vhigh=None, short_span=None):
    """Measure every wake-up in a top-bench record that finds the tone on.

    A wake-up starts where en rises and ends where en falls or the code
    changes. One that starts with the tone off is a lead-in to a code change
    and is not measured. A wake-up that lasts LONG_FACTOR x short_span or
    more is judged against its steady-state final value. Its tone may stop
    after the first short_span and return for a closing burst, whose second
    half then gives the final values, and its WakeUp holds the gaps between
    the final values of the first short_span and those.
    """
    t, level = _record(wave, vs, freq, vhigh)
    if short_span is not None and not short_span >= SHORTEST_WAKE:
        raise MeasureError(f"short span {short_span:g} s is shorter than "
                           f"{SHORTEST_WAKE * 1e6:g} us")

    rising = crossings(t, wave["en"], level, "rising")
    ready = crossings(t, wave["ready"], level, "rising")
    if rising.size == 0:
        raise MeasureError("en never rises")
    changes = _changes(wave, t, level)

    result = []
    for t_en in rising:
        if not _tone_on(wave, t, t_en):
            continue
        t_end = _span_end(wave, t, level, t_en, changes)
        try:
            result.append(_wake_up(wave, t, t_en, t_end, ready, vs, freq, level,
                                   short_span))
        except MeasureError as error:
            raise MeasureError(f"wake-up at {t_en * 1e6:.4g} us: {error}") from None
    return result


def code_changes(wave, vs, freq, vhigh=None):
    """Measure every code change while en is high, against its new steady state.

    A change ends where en falls or the code changes again, and its final
    values are the means of the last FINAL_SHARE of that span. The tone must
    be on throughout.
    """
    t, level = _record(wave, vs, freq, vhigh)
    ready_rising = crossings(t, wave["ready"], level, "rising")
    ready_falling = crossings(t, wave["ready"], level, "falling")
    changes = _changes(wave, t, level)

    result = []
    for t_change in changes:
        t_end = _span_end(wave, t, level, t_change, changes)
        try:
            result.append(_code_change(wave, t, t_change, t_end, ready_rising,
                                       ready_falling, vs, freq, level))
        except MeasureError as error:
            raise MeasureError(f"code change at {t_change * 1e6:.4g} us: "
                               f"{error}") from None
    return result


def _record(wave, vs, freq, vhigh):
    missing = [name for name in ("time",) + LOGIC + ANALOG if name not in wave]
    if missing:
        raise MeasureError(f"no column {' '.join(missing)}")
    if not (vs > 0 and freq > 0):
        raise MeasureError("tone amplitude and frequency must be positive")
    t = as_waveform(wave["time"], wave["en"])[0]
    if vhigh is None:
        vhigh = max(wave[name].max() for name in LOGIC)
    return t, vhigh / 2


def _changes(wave, t, level):
    # code bit edges while en is high, one change per group of edges
    edges = np.sort(np.concatenate([
        crossings(t, wave[f"code{bit}"], level, direction)
        for bit in range(4) for direction in ("rising", "falling")]))
    edges = edges[np.interp(edges, t, wave["en"]) > level]
    starts = [edge for index, edge in enumerate(edges)
              if index == 0 or edge - edges[index - 1] > CHANGE_GROUP]
    return np.array(starts)


def _span_end(wave, t, level, t_start, changes):
    falling = crossings(t, wave["en"], level, "falling")
    later = np.concatenate((falling[falling > t_start],
                            changes[changes > t_start], [t[-1]]))
    return float(later.min())


def _code_at(wave, t, time, level):
    index = np.searchsorted(t, time, side="left") - 1
    return sum(1 << bit for bit in range(4) if wave[f"code{bit}"][index] > level)


# ============================================================================
# Tone gate
# ============================================================================

def _tone_on(wave, t, time):
    return np.interp(time, t, wave["tone"]) > TONE_LEVEL


def _tone_off_after(wave, t, time):
    # first fall of the gate after time, or the end of the record
    falls = crossings(t, wave["tone"], TONE_LEVEL, "falling")
    falls = falls[falls > time]
    return float(falls[0]) if falls.size else float(t[-1])


def _tone_on_before(wave, t, time):
    # last rise of the gate before time, or the start of the record
    rises = crossings(t, wave["tone"], TONE_LEVEL, "rising")
    rises = rises[rises < time]
    return float(rises[-1]) if rises.size else float(t[0])


# ============================================================================
# Settling
# ============================================================================

@dataclass(frozen=True)
class _Settling:
    centres: np.ndarray
    ic: np.ndarray
    gain_centres: np.ndarray
    gain: np.ndarray
    ic_final: float
    gain_final: float
    power: float
    ic_settle: float
    gain_settle: float


def _settling(wave, t, t0, t_end, vs, freq, t_final, t_quiet):
    """Ic over t0 to t_end, gain over t0 to t_quiet, finals from t_final on."""
    ic_final = _periods_mean(t, wave["ic"], freq, t_final, t_end)
    gain_final = _gain_db(tone_amplitude(t, wave["vout"], freq, t_final, t_end),
                          vs)
    power = _periods_mean(t, wave["psupply"], freq, t_final, t_end)

    # Ic averaged over whole tone periods, so the RF current is not taken
    # for a bias error
    period = 1 / freq
    centres, ic = sliding_mean(t, wave["ic"], WINDOW_CYCLES * period, period,
                               t0, t_end)
    gain_centres, amplitude = tone_envelope(t, wave["vout"], freq,
                                            WINDOW_CYCLES, period, t0, t_quiet)
    gain = _gain_db(amplitude, vs)

    # settling from the first window centre, counted from t0
    offset = centres[0] - t0
    ic_settle = offset + settling_time(centres, ic, centres[0], IC_BAND,
                                       final=ic_final)
    gain_settle = offset + settling_time(gain_centres, gain, gain_centres[0],
                                         GAIN_BAND_DB, final=gain_final,
                                         relative=False)
    return _Settling(centres, ic, gain_centres, gain, ic_final, gain_final,
                     power, ic_settle, gain_settle)


def _periods_mean(t, x, freq, t_start, t_stop):
    # mean over the whole tone periods that end at t_stop
    period = 1 / freq
    count = np.floor((t_stop - t_start) / period * (1 + 1e-9))
    if count < 1:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is shorter "
                           "than one tone period")
    return window_mean(t, x, t_stop - count * period, t_stop)


def _leaves_band(settle, t_ready):
    exits = []
    for centres, values, final, band, relative in (
            (settle.centres, settle.ic, settle.ic_final, IC_BAND, True),
            (settle.gain_centres, settle.gain, settle.gain_final, GAIN_BAND_DB,
             False)):
        start = max(t_ready, centres[0])
        if start < centres[-1]:
            exits.append(first_exit_after(centres, values, start, final, band,
                                          relative=relative))
    return any(exit is not None for exit in exits)


# ============================================================================
# Wake-up and code change
# ============================================================================

def _wake_up(wave, t, t_en, t_end, ready, vs, freq, level, short_span):
    span = t_end - t_en
    if span < SHORTEST_WAKE:
        raise MeasureError(f"lasts {span * 1e6:.4g} us, "
                           f"less than {SHORTEST_WAKE * 1e6:g} us")
    long = short_span is not None and span >= LONG_FACTOR * short_span

    # the tone must cover a short span whole and a long one's first short
    # span, and be on at the end
    t_quiet = min(_tone_off_after(wave, t, t_en), t_end)
    needed = short_span if long else span
    if t_quiet - t_en < needed * (1 - 1e-9):
        raise MeasureError(f"tone stops {(t_quiet - t_en) * 1e6:.4g} us after "
                           f"en, before {needed * 1e6:.4g} us")
    if not _tone_on(wave, t, t_end):
        raise MeasureError("tone is off at the end of the span")
    t_burst = max(_tone_on_before(wave, t, t_end), t_en)
    t_final = max(t_end - FINAL_SHARE * span,
                  t_burst + (1 - BURST_SHARE) * (t_end - t_burst))

    code = _code_at(wave, t, t_end, level)
    settle = _settling(wave, t, t_en, t_end, vs, freq, t_final, t_quiet)

    # final values of the first short span, against the steady state
    ic_gap = gain_gap = None
    if long:
        t_short = t_en + short_span
        t_start = t_short - FINAL_SHARE * short_span
        ic_short = _periods_mean(t, wave["ic"], freq, t_start, t_short)
        gain_short = _gain_db(tone_amplitude(t, wave["vout"], freq, t_start,
                                             t_short), vs)
        ic_gap = 100 * (ic_short / settle.ic_final - 1)
        gain_gap = gain_short - settle.gain_final

    # Ic where the fast-charge ends
    falls = crossings(t, wave["fc"], level, "falling")
    falls = falls[(falls > t_en) & (falls <= t_end)]
    if falls.size == 0:
        raise MeasureError("fc never falls")
    t_fc = falls[0]
    if not settle.centres[0] <= t_fc <= settle.centres[-1]:
        raise MeasureError(f"fc falls at {t_fc * 1e6:.4g} us, outside the "
                           "Ic record")
    ic_at_fc = np.interp(t_fc, settle.centres, settle.ic) / settle.ic_final

    # ready and any band exit after it
    ready = ready[(ready > t_en) & (ready <= t_end)]
    if ready.size == 0:
        raise MeasureError("ready never rises")
    t_ready = ready[0]
    early = _leaves_band(settle, t_ready)

    return WakeUp(code=code, t_en=t_en, t_end=t_end, t_ready=t_ready, t_fc=t_fc,
                  ic_settle=settle.ic_settle, gain_settle=settle.gain_settle,
                  ic_at_fc_ratio=float(ic_at_fc), gain_db=settle.gain_final,
                  power_w=settle.power, early=early, ic_final_gap_pct=ic_gap,
                  gain_final_gap_db=gain_gap)


def _code_change(wave, t, t_change, t_end, ready_rising, ready_falling, vs, freq,
                 level):
    if t_end - t_change < SHORTEST_WAKE:
        raise MeasureError(f"lasts {(t_end - t_change) * 1e6:.4g} us, "
                           f"less than {SHORTEST_WAKE * 1e6:g} us")
    if not _tone_on(wave, t, t_change) or _tone_off_after(wave, t, t_change) < t_end:
        raise MeasureError("tone is not on throughout")
    t_final = t_end - FINAL_SHARE * (t_end - t_change)
    settle = _settling(wave, t, t_change, t_end, vs, freq, t_final, t_end)

    # ready must fall and rise again only once Ic and gain stay in band
    falls = ready_falling[(ready_falling > t_change) & (ready_falling <= t_end)]
    if falls.size == 0:
        t_ready, early = None, True
    else:
        rises = ready_rising[(ready_rising > falls[0]) & (ready_rising <= t_end)]
        if rises.size == 0:
            raise MeasureError("ready never rises again")
        t_ready = rises[0]
        early = _leaves_band(settle, t_ready)

    span = (t > t_change) & (t <= t_end)
    return CodeChange(old_code=_code_at(wave, t, t_change, level),
                      code=_code_at(wave, t, t_end, level),
                      t_change=t_change, t_end=t_end, t_ready=t_ready,
                      ic_settle=settle.ic_settle, gain_settle=settle.gain_settle,
                      early=early,
                      charge_all=bool((wave["charge_all"][span] > level).any()))


def _gain_db(amplitude, vs):
    # S21 of a matched 50 ohm system: the incident wave is half the EMF
    return 20 * np.log10(np.maximum(2 * amplitude / vs, 1e-30))


# ============================================================================
# Figures
# ============================================================================

def figures(wakes, changes, nominal_code=None):
    """Figure lines of the wake-ups and code changes of one record."""
    result = []
    for name, value in (("t_wake", "t_wake"), ("t_ic", "ic_settle"),
                        ("t_gain", "gain_settle"), ("t_ready", "ready_delay"),
                        ("t_fc", "fc_delay")):
        for wake in wakes:
            seconds = getattr(wake, value)
            result += [(f"{name}_us", seconds * 1e6),
                       (f"{name}_code{wake.code}_us", seconds * 1e6)]
    for wake in wakes:
        result += [("ic_at_fc_ratio", wake.ic_at_fc_ratio),
                   (f"ic_at_fc_code{wake.code}_ratio", wake.ic_at_fc_ratio)]
    result.append(("ready_early", sum(wake.early for wake in wakes)
                   + sum(change.early for change in changes)))
    for wake in wakes:
        if wake.long:
            result += [("ic_final_gap_pct", wake.ic_final_gap_pct),
                       ("gain_final_gap_db", wake.gain_final_gap_db)]

    for change in changes:
        result += [("t_code_us", change.t_settle * 1e6),
                   ("t_code_ic_us", change.ic_settle * 1e6),
                   ("t_code_gain_us", change.gain_settle * 1e6)]
        if change.t_ready is not None:
            result.append(("t_code_ready_us",
                           (change.t_ready - change.t_change) * 1e6))
    if changes:
        result.append(("code_change_charge_all",
                       sum(change.charge_all for change in changes)))

    for wake in wakes:
        result += [(f"gain_code{wake.code}_db", wake.gain_db),
                   (f"p_code{wake.code}_mw", wake.power_w * 1e3)]
        if wake.code == nominal_code:
            result += [("gain_db", wake.gain_db), ("p_mw", wake.power_w * 1e3)]
    return result


def measure(argv=None):
    options = parser("Wake-up, code change, gain and power of top_wave.txt.")
    options.add_argument("--vs", type=float, required=True,
                         help="source EMF amplitude of the tone (V)")
    options.add_argument("--freq", type=float, default=915e6,
                         help="tone frequency (Hz)")
    options.add_argument("--nominal-code", type=int,
                         help="code whose wake-up gives gain_db and p_mw")
    options.add_argument("--short-us", type=float, required=True,
                         help="awake span of a short wake-up (us)")
    options.add_argument("--codes", type=int, nargs="*", required=True,
                         help="codes of the wake-ups with the tone on, in order")
    options.add_argument("--long", action="store_true",
                         help="every wake-up must carry a steady-state final value")
    options.add_argument("--code-changes", type=int, default=0,
                         help="code changes while awake that the record holds")
    options.add_argument("--vhigh", type=float,
                         help="logic high level (default: largest logic value)")
    arguments = options.parse_args(argv)
    path = arguments.dir / "top_wave.txt"
    wave = read_wrdata(path)
    try:
        wakes = wake_ups(wave, arguments.vs, arguments.freq, arguments.vhigh,
                         arguments.short_us * 1e-6)
        changes = code_changes(wave, arguments.vs, arguments.freq,
                               arguments.vhigh)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    # the record must hold what the bench schedules
    codes = [wake.code for wake in wakes]
    if codes != arguments.codes:
        raise MeasureError(f"{path}: wake-ups with the tone on at codes "
                           f"{_listed(codes)}, expected {_listed(arguments.codes)}")
    if len(changes) != arguments.code_changes:
        raise MeasureError(f"{path}: {len(changes)} code changes while awake, "
                           f"expected {arguments.code_changes}")
    if arguments.long and not all(wake.long for wake in wakes):
        raise MeasureError(f"{path}: a wake-up lasts less than {LONG_FACTOR} x "
                           f"{arguments.short_us:g} us, so it has no "
                           "steady-state final value")
    if (arguments.nominal_code is not None
            and arguments.nominal_code not in codes):
        raise MeasureError(f"{path}: no wake-up at the nominal code "
                           f"{arguments.nominal_code}")
    return figures(wakes, changes, arguments.nominal_code)


def _listed(codes):
    return " ".join(map(str, codes)) or "none"


if __name__ == "__main__":
    sys.exit(run(measure))
