#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_plots.py : datasheet curves from sign-off run folders
# ----------------------------------------------------------------------------
"""Usage: python3 doc/make_plots.py SPEC_DIR OUT_DIR LABEL

SPEC_DIR is the spec folder of a sign-off run, with the tt runs of the
stab, noise, top, top_code0, top_code15 and swing benches."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.post_top import WINDOW_CYCLES  # noqa: E402
from measure.waveform import crossings, sliding_mean  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

TONE = 915e6


def finish(figure, axis, xlabel, ylabel, title, out, legend_size=8):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=legend_size)
    figure.tight_layout()
    figure.savefig(out)


def sparameters(stab_dir, out, label):
    network = skrf.Network(str(Path(stab_dir) / "stab_code5.s2p"))
    freq = network.f / 1e6
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.plot(freq, network.s_db[:, 1, 0], label="S21")
    axis.plot(freq, network.s_db[:, 0, 0], label="S11")
    axis.plot(freq, network.s_db[:, 1, 1], label="S22")
    axis.axvspan(902, 928, color="0.8")
    axis.set_xscale("log")
    finish(figure, axis, "frequency (MHz)", "dB",
           f"S-parameters, code 5, {label}", out)


def noise_figure(noise_dir, out, label):
    curve = read_wrdata(Path(noise_dir) / "nf_curve.txt")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.plot(curve["frequency"] / 1e6, curve["nf_curve_db"], label="NF")
    axis.axvspan(902, 928, color="0.8")
    axis.axhline(3.5, color="0.4", linewidth=0.8)
    finish(figure, axis, "frequency (MHz)", "dB",
           f"Noise figure, code 5, {label}", out)


def wakeup(spec_dir, out, label):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4), dpi=110, sharex=True)
    for bench, code in (("top_code0", 0), ("top", 5), ("top_code15", 15)):
        wave = read_wrdata(Path(spec_dir) / bench / "tt" / "top_wave.txt")
        t_en = crossings(wave["time"], wave["en"], wave["en"].max() / 2)[0]
        t_stop = min(wave["time"][-1], t_en + 1.8e-6)

        # the coil current carries the tank's RF current, so average it as post_top does
        centres, ic = sliding_mean(wave["time"], wave["ic"], WINDOW_CYCLES / TONE,
                                   1 / TONE, wave["time"][0], t_stop)
        upper.plot((centres - t_en) * 1e6, ic * 1e3, label=f"code {code}")
        if code == 5:
            shown = wave["time"] <= t_stop
            for name in ("en", "fc", "ready"):
                lower.plot((wave["time"][shown] - t_en) * 1e6, wave[name][shown],
                           label=name)
    upper.set_ylabel("Ic, 8-cycle mean (mA)")
    upper.set_title(f"Wake-up at codes 0, 5 and 15, {label}", fontsize=9)
    upper.legend(fontsize=8)
    lower.set_ylabel("V, code 5")
    lower.set_xlabel("time after en (us)")
    lower.legend(fontsize=8)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


# The swing bench runs one code a run, in folders such as tt_code_5 (or
# tt_code_5.0 when the code comes from --at).
def swing_points(spec_dir, corner, code):
    for name in (f"{corner}_code_{code}", f"{corner}_code_{code}.0"):
        path = Path(spec_dir) / name / "swing_points.txt"
        if path.exists():
            table = read_wrdata(path)
            return table, table["code"] == code
    raise FileNotFoundError(f"no swing run of code {code} at {corner} in {spec_dir}")


def swing(spec_dir, corner, out, label):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 5.2), dpi=110, sharex=True)
    for code in (5, 15):
        table, rows = swing_points(spec_dir, corner, code)
        upper.plot(table["dbm"][rows], table["vce_peak_v"][rows], marker="o",
                   label=f"peak Vce, code {code}")
        upper.plot(table["dbm"][rows], table["vcb_peak_v"][rows], marker="s",
                   linestyle="--", label=f"peak Vcb, code {code}")
    upper.axhline(1.4, color="0.4", linewidth=0.8)
    upper.set_ylabel("V")
    upper.set_title(f"Cascode Q2 and shunt switch against input, {label}", fontsize=9)
    upper.legend(fontsize=7)
    for code in (5, 7):
        table, rows = swing_points(spec_dir, corner, code)
        lower.plot(table["dbm"][rows], table["fwd_peak_v"][rows], marker="o",
                   label=f"switch junction forward bias, code {code}")
    lower.axhline(0.3, color="0.4", linewidth=0.8)
    lower.set_xlabel("input (dBm)")
    lower.set_ylabel("V")
    lower.legend(fontsize=7)
    for axis in (upper, lower):
        axis.axvline(-25, color="0.6", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    spec_dir, out_dir, label = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    sparameters(spec_dir / "stab" / "tt", out_dir / "sparams_tt.png", label)
    noise_figure(spec_dir / "noise" / "tt", out_dir / "nf_tt.png", label)
    wakeup(spec_dir, out_dir / "wakeup_tt.png", label)
    swing(spec_dir / "swing", "tt", out_dir / "swing_tt.png", label)
