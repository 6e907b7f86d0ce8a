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

LOGIC         = ("en", "ready", "code0", "code1", "code2", "code3")
ANALOG        = ("ic", "vout", "psupply")
FINAL_SHARE   = 0.2           # of each awake span
IC_BAND       = 0.02          # relative
GAIN_BAND_DB  = 1.0
WINDOW_CYCLES = 8
SHORTEST_WAKE = 1e-6          # s
LONG_FACTOR   = 2             # a long wake-up lasts this many short spans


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


def wake_ups(wave, vs, freq, vhigh=None, short_span=None):
    """Measure every wake-up in a top-bench record, one per en rising edge.

    A wake-up that lasts LONG_FACTOR x short_span or more is judged against
    its steady-state final value, and its WakeUp holds the gap between the
    final value of its first short_span and that one.
    """
    missing = [name for name in ("time",) + LOGIC + ANALOG if name not in wave]
    if missing:
        raise MeasureError(f"no column {' '.join(missing)}")
    if not (vs > 0 and freq > 0):
        raise MeasureError("tone amplitude and frequency must be positive")
    if short_span is not None and not short_span >= SHORTEST_WAKE:
        raise MeasureError(f"short span {short_span:g} s is shorter than "
                           f"{SHORTEST_WAKE * 1e6:g} us")
    t = as_waveform(wave["time"], wave["en"])[0]
    if vhigh is None:
        vhigh = max(wave[name].max() for name in LOGIC)
    level = vhigh / 2

    rising = crossings(t, wave["en"], level, "rising")
    falling = crossings(t, wave["en"], level, "falling")
    ready = crossings(t, wave["ready"], level, "rising")
    if rising.size == 0:
        raise MeasureError("en never rises")

    result = []
    for t_en in rising:
        later = falling[falling > t_en]
        t_end = later[0] if later.size else t[-1]
        try:
            result.append(_wake_up(wave, t, t_en, t_end, ready, vs, freq, level,
                                   short_span))
        except MeasureError as error:
            raise MeasureError(f"wake-up at {t_en * 1e6:.4g} us: {error}") from None
    return result


def _wake_up(wave, t, t_en, t_end, ready, vs, freq, level, short_span):
    if t_end - t_en < SHORTEST_WAKE:
        raise MeasureError(f"lasts {(t_end - t_en) * 1e6:.4g} us, "
                           f"less than {SHORTEST_WAKE * 1e6:g} us")

    # code held at the end of the span
    last = np.searchsorted(t, t_end, side="left") - 1
    code = sum(1 << bit for bit in range(4) if wave[f"code{bit}"][last] > level)

    # final values
    t_final = t_end - FINAL_SHARE * (t_end - t_en)
    ic_final = window_mean(t, wave["ic"], t_final, t_end)
    gain_final = _gain_db(tone_amplitude(t, wave["vout"], freq, t_final, t_end),
                          vs)
    power = window_mean(t, wave["psupply"], t_final, t_end)

    # final value of the first short span, against the steady state
    gap = None
    if short_span is not None and t_end - t_en >= LONG_FACTOR * short_span:
        t_short = t_en + short_span
        ic_short = window_mean(t, wave["ic"], t_short - FINAL_SHARE * short_span,
                               t_short)
        gap = 100 * (ic_short / ic_final - 1)

    # Ic averaged over whole tone periods, so the RF current is not taken
    # for a bias error
    period = 1 / freq
    centres, ic = sliding_mean(t, wave["ic"], WINDOW_CYCLES * period, period,
                               t_en, t_end)
    centres, amplitude = tone_envelope(t, wave["vout"], freq, WINDOW_CYCLES,
                                       period, t_en, t_end)
    gain = _gain_db(amplitude, vs)

    # settling from the first window centre, counted from en
    offset = centres[0] - t_en
    ic_settle = offset + settling_time(centres, ic, centres[0], IC_BAND,
                                       final=ic_final)
    gain_settle = offset + settling_time(centres, gain, centres[0], GAIN_BAND_DB,
                                         final=gain_final, relative=False)

    # ready and any band exit after it
    ready = ready[(ready > t_en) & (ready <= t_end)]
    if ready.size == 0:
        raise MeasureError("ready never rises")
    t_ready = ready[0]
    early = False
    start = max(t_ready, centres[0])
    if start < centres[-1]:
        early = (first_exit_after(centres, ic, start, ic_final, IC_BAND)
                 is not None
                 or first_exit_after(centres, gain, start, gain_final,
                                     GAIN_BAND_DB, relative=False) is not None)

    return WakeUp(code=code, t_en=t_en, t_end=t_end, t_ready=t_ready,
                  ic_settle=ic_settle, gain_settle=gain_settle,
                  gain_db=gain_final, power_w=power, early=early,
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
    options.add_argument("--vhigh", type=float,
                         help="logic high level (default: largest logic value)")
    arguments = options.parse_args(argv)
    path = arguments.dir / "top_wave.txt"
    wave = read_wrdata(path)
    try:
        wakes = wake_ups(wave, arguments.vs, arguments.freq, arguments.vhigh,
                         arguments.short_us * 1e-6)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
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
    figures.append(("ready_early", sum(wake.early for wake in wakes)))
    figures += [("ic_final_gap_pct", wake.ic_final_gap_pct)
                for wake in wakes if wake.long]
    for wake in nominal:
        figures += [("gain_db", wake.gain_db), ("p_mw", wake.power_w * 1e3)]
    return figures


if __name__ == "__main__":
    sys.exit(run(measure))
