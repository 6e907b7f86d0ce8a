# ----------------------------------------------------------------------------
# post_linearity.py : IIP3 and input P1dB of the linearity bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from .errors import MeasureError
from .linearity import dbm_of_amplitude, iip3_dbm, input_compression_dbm
from .post import parser, run
from .tone import tone_amplitude, tone_amplitudes
from .wrdata import read_wrdata

ONE_TONE_HZ  = 915e6
TWO_TONE_HZ  = (914e6, 916e6)
ONE_WINDOW   = (70e-9, 100e-9)
TWO_WINDOW   = (800e-9, 1300e-9)


def _from_record(folder, code, tones, dbm, figure):
    """figure(t, vout) of one record, with the record's path on an error."""
    path = folder / f"lin_c{code}_t{tones}_{dbm:g}.txt"
    wave = read_wrdata(path)
    if "time" not in wave or "vout" not in wave:
        raise MeasureError(f"{path}: no column time or vout")
    try:
        return figure(wave["time"], wave["vout"])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def two_tone_iip3(t, vout, pin_dbm, tones=TWO_TONE_HZ, window=TWO_WINDOW):
    """Lower of the two sides' intercepts of one two-tone record, in dBm."""
    low, high = tones
    spacing = high - low
    freqs = (low - spacing, low, high, high + spacing)
    amplitude = tone_amplitudes(t, vout, freqs, *window)
    power = dbm_of_amplitude(amplitude)
    return min(iip3_dbm(pin_dbm, power[1], power[0]),
               iip3_dbm(pin_dbm, power[2], power[3]))


def measure(argv=None):
    arguments = parser("IIP3 and input P1dB of lin_runs.txt.").parse_args(argv)
    folder = arguments.dir
    runs = read_wrdata(folder / "lin_runs.txt")
    if not {"code", "tones", "dbm"} <= runs.keys():
        raise MeasureError(f"{folder / 'lin_runs.txt'}: no column code, tones or dbm")

    figures = []
    for code in np.unique(runs["code"]).astype(int):
        mine = runs["code"] == code
        one = np.sort(runs["dbm"][mine & (runs["tones"] == 1)])
        two = np.sort(runs["dbm"][mine & (runs["tones"] == 2)])
        if one.size < 2 or two.size < 1:
            raise MeasureError(f"code {code}: too few one-tone or two-tone runs")

        gain = [float(dbm_of_amplitude(_from_record(
                    folder, code, 1, dbm,
                    lambda t, vout: tone_amplitude(t, vout, ONE_TONE_HZ,
                                                   *ONE_WINDOW)))) - dbm
                for dbm in one]
        figures.append((f"gain_code{code}_db", gain[0]))
        figures.append((f"p1db_code{code}_dbm", input_compression_dbm(one, gain)))

        intercepts = [_from_record(folder, code, 2, dbm,
                                   lambda t, vout: two_tone_iip3(t, vout, dbm))
                      for dbm in two]
        figures += [(f"iip3_code{code}_{'m' if dbm < 0 else 'p'}{abs(dbm):g}dbm_dbm",
                     value) for dbm, value in zip(two, intercepts)]
        figures.append((f"iip3_code{code}_dbm", min(intercepts)))
    return figures


if __name__ == "__main__":
    sys.exit(run(measure))
