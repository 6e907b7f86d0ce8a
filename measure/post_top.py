# ----------------------------------------------------------------------------
# post_top.py : wake-up time, gain and power of the top bench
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

LOGIC         = ("en", "ready", "charge_all", "code0", "code1", "code2", "code3")
ANALOG        = ("ic", "vout", "psupply")
FINAL_SHARE   = 0.2           # of each awake span
IC_BAND       = 0.02          # relative
GAIN_BAND_DB  = 1.0
WINDOW_CYCLES = 8
SHORTEST_WAKE = 1e-6          # s
LONG_FACTOR   = 2             # a long wake-up lasts this many short spans
CHANGE_GROUP  = 100e-9        # s, code bit edges closer than this are one change


@dataclass(frozen=True)
class WakeUp:
    code: int
    t_en: float
    t_end: float
    t_ready: float
    ic_settle: float
    gain_settle: float
    gain_db: float
    power_w: float
    early: bool
    ic_final_gap_pct: float | None = None

    @property
    def long(self):
        return self.ic_final_gap_pct is not None

    @property
    def t_wake(self):
        return max(self.ic_settle, self.gain_settle, self.t_ready - self.t_en)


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
    """Measure every wake-up in a top-bench record, one per en rising edge.

    A wake-up ends where en falls or the code changes. One that lasts
    LONG_FACTOR x short_span or more is judged against its steady-state
    final value, and its WakeUp holds the gap between the final value of its
    first short_span and that one.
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
    values are the means of the last FINAL_SHARE of that span.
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


def _code_change(wave, t, t_change, t_end, ready_rising, ready_falling, vs, freq,
                 level):
    if t_end - t_change < SHORTEST_WAKE:
        raise MeasureError(f"lasts {(t_end - t_change) * 1e6:.4g} us, "
                           f"less than {SHORTEST_WAKE * 1e6:g} us")
    settle = _settling(wave, t, t_change, t_end, vs, freq)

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


@dataclass(frozen=True)
class _Settling:
    centres: np.ndarray
    ic: np.ndarray
    gain: np.ndarray
    ic_final: float
    gain_final: float
    power: float
    ic_settle: float
    gain_settle: float


def _settling(wave, t, t0, t_end, vs, freq):
    # final values
    t_final = t_end - FINAL_SHARE * (t_end - t0)
    ic_final = window_mean(t, wave["ic"], t_final, t_end)
    gain_final = _gain_db(tone_amplitude(t, wave["vout"], freq, t_final, t_end),
                          vs)
    power = window_mean(t, wave["psupply"], t_final, t_end)

    # Ic averaged over whole tone periods, so the RF current is not taken
    # for a bias error
    period = 1 / freq
    centres, ic = sliding_mean(t, wave["ic"], WINDOW_CYCLES * period, period,
                               t0, t_end)
    centres, amplitude = tone_envelope(t, wave["vout"], freq, WINDOW_CYCLES,
                                       period, t0, t_end)
    gain = _gain_db(amplitude, vs)

    # settling from the first window centre, counted from t0
    offset = centres[0] - t0
    ic_settle = offset + settling_time(centres, ic, centres[0], IC_BAND,
                                       final=ic_final)
    gain_settle = offset + settling_time(centres, gain, centres[0], GAIN_BAND_DB,
                                         final=gain_final, relative=False)
    return _Settling(centres, ic, gain, ic_final, gain_final, power, ic_settle,
                     gain_settle)


def _leaves_band(settle, t_ready):
    start = max(t_ready, settle.centres[0])
    if not start < settle.centres[-1]:
        return False
    return (first_exit_after(settle.centres, settle.ic, start, settle.ic_final,
                             IC_BAND) is not None
            or first_exit_after(settle.centres, settle.gain, start,
                                settle.gain_final, GAIN_BAND_DB,
                                relative=False) is not None)


def _wake_up(wave, t, t_en, t_end, ready, vs, freq, level, short_span):
    if t_end - t_en < SHORTEST_WAKE:
        raise MeasureError(f"lasts {(t_end - t_en) * 1e6:.4g} us, "
                           f"less than {SHORTEST_WAKE * 1e6:g} us")

    code = _code_at(wave, t, t_end, level)
    settle = _settling(wave, t, t_en, t_end, vs, freq)

    # final value of the first short span, against the steady state
    gap = None
    if short_span is not None and t_end - t_en >= LONG_FACTOR * short_span:
        t_short = t_en + short_span
        ic_short = window_mean(t, wave["ic"], t_short - FINAL_SHARE * short_span,
                               t_short)
        gap = 100 * (ic_short / settle.ic_final - 1)

    # ready and any band exit after it
    ready = ready[(ready > t_en) & (ready <= t_end)]
    if ready.size == 0:
        raise MeasureError("ready never rises")
    t_ready = ready[0]
    early = _leaves_band(settle, t_ready)

    return WakeUp(code=code, t_en=t_en, t_end=t_end, t_ready=t_ready,
                  ic_settle=settle.ic_settle, gain_settle=settle.gain_settle,
                  gain_db=settle.gain_final, power_w=settle.power, early=early,
                  ic_final_gap_pct=gap)


def _gain_db(amplitude, vs):
    # S21 of a matched 50 ohm system: the incident wave is half the EMF
    return 20 * np.log10(np.maximum(2 * amplitude / vs, 1e-30))


def measure(argv=None):
    options = parser("Wake-up time, gain and power of top_wave.txt.")
    options.add_argument("--vs", type=float, required=True,
                         help="source EMF amplitude of the tone (V)")
    options.add_argument("--freq", type=float, default=915e6,
                         help="tone frequency (Hz)")
    options.add_argument("--nominal-code", type=int, default=5)
    options.add_argument("--short-us", type=float, required=True,
                         help="awake span of the short wake-ups (us)")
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
    if len(changes) != arguments.code_changes:
        raise MeasureError(f"{path}: {len(changes)} code changes while awake, "
                           f"expected {arguments.code_changes}")
    if not any(wake.long for wake in wakes):
        raise MeasureError(f"{path}: no wake-up lasts {LONG_FACTOR} x "
                           f"{arguments.short_us:g} us, so none has a "
                           "steady-state final value")

    nominal = [wake for wake in wakes if wake.code == arguments.nominal_code]
    if not nominal:
        raise MeasureError(f"{path}: no wake-up at the nominal code "
                           f"{arguments.nominal_code} (codes "
                           + " ".join(str(wake.code) for wake in wakes) + ")")

    figures = [("t_wake_us", wake.t_wake * 1e6) for wake in wakes]
    figures += [(f"t_wake_code{wake.code}_us", wake.t_wake * 1e6)
                for wake in wakes]
    figures.append(("ready_early", sum(wake.early for wake in wakes)
                    + sum(change.early for change in changes)))
    figures += [("ic_final_gap_pct", wake.ic_final_gap_pct)
                for wake in wakes if wake.long]
    for change in changes:
        figures += [("t_code_us", change.t_settle * 1e6),
                    ("t_code_ic_us", change.ic_settle * 1e6),
                    ("t_code_gain_us", change.gain_settle * 1e6)]
        if change.t_ready is not None:
            figures.append(("t_code_ready_us",
                            (change.t_ready - change.t_change) * 1e6))
    if changes:
        figures.append(("code_change_charge_all",
                        sum(change.charge_all for change in changes)))
    for wake in nominal:
        figures += [("gain_db", wake.gain_db), ("p_mw", wake.power_w * 1e3)]
    return figures


if __name__ == "__main__":
    sys.exit(run(measure))
