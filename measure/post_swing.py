# ----------------------------------------------------------------------------
# post_swing.py : cascode and shunt switch stress from the level sweep
# ----------------------------------------------------------------------------

import sys

import numpy as np

from .errors import MeasureError
from .post import parser, run
from .wrdata import read_wrdata

COLUMNS    = ("code", "dbm", "vce_peak_v", "vcb_peak_v", "ib_mean_ua",
              "fwd_peak_v", "channel_peak_ua")
RATED_DBM  = -25.0
BVCBO_V    = 3.8
SWITCH_BIT = 8


def _name(dbm):
    return f"m{abs(dbm):g}" if dbm < 0 else f"p{dbm:g}"


def swing_figures(table, rated_dbm=RATED_DBM, bvcbo=BVCBO_V):
    """Figures of a sweep table: stress at the rated level, and the input limit.

    The input limit is the highest swept level up to which, at every code
    and every lower level, Q2's peak Vcb stays under BVcbo and its mean base
    current stays positive (no reversal). The shunt switch's figures at the
    rated level are given for the codes that hold it off (bit 3 clear).
    """
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise MeasureError(f"no column {' '.join(missing)}")
    if (table["vce_peak_v"] <= 0).any():
        raise MeasureError("a peak Vce that is not positive, from a run that "
                           "did not finish")
    if (table["channel_peak_ua"] < 0).any():
        raise MeasureError("a negative peak channel current, which is read "
                           "as a magnitude")
    codes = np.unique(table["code"]).astype(int)
    levels = np.unique(table["dbm"])
    for code in codes:
        swept = np.sort(table["dbm"][table["code"] == code])
        if swept.size != levels.size or not np.array_equal(swept, levels):
            raise MeasureError(f"code {code} is not swept at every level")
    if rated_dbm not in levels:
        raise MeasureError(f"no point at the rated {rated_dbm:g} dBm")

    def at(code, dbm, column):
        row = (table["code"] == code) & (table["dbm"] == dbm)
        return table[column][row][0]

    figures = [("q2_vce_peak_v", at(code, rated_dbm, "vce_peak_v"))
               for code in codes]
    for code in codes:
        if not code & SWITCH_BIT:
            figures += [("shunt_fwd_v", at(code, rated_dbm, "fwd_peak_v")),
                        ("shunt_channel_ua",
                         at(code, rated_dbm, "channel_peak_ua"))]
    for code in codes:
        for dbm in levels:
            tag = f"code{code}_{_name(dbm)}dbm"
            figures += [(f"vce_{tag}_v", at(code, dbm, "vce_peak_v")),
                        (f"vcb_{tag}_v", at(code, dbm, "vcb_peak_v")),
                        (f"ib_{tag}_ua", at(code, dbm, "ib_mean_ua")),
                        (f"fwd_{tag}_v", at(code, dbm, "fwd_peak_v")),
                        (f"channel_{tag}_ua", at(code, dbm, "channel_peak_ua"))]

    safe = np.array([np.all((table["vcb_peak_v"][table["dbm"] == dbm] < bvcbo)
                            & (table["ib_mean_ua"][table["dbm"] == dbm] > 0))
                     for dbm in levels])
    if not safe[0]:
        raise MeasureError(f"Q2 is outside its rating at the lowest level, "
                           f"{levels[0]:g} dBm")
    last = np.argmin(safe) - 1 if not safe.all() else levels.size - 1
    figures.append(("max_input_dbm", levels[last]))
    figures.append(("q2_vcb_peak_max_v", table["vcb_peak_v"].max()))
    return figures


def measure(argv=None):
    arguments = parser("Q2 and shunt switch figures of swing_points.txt.").parse_args(argv)
    path = arguments.dir / "swing_points.txt"
    try:
        return swing_figures(read_wrdata(path))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


if __name__ == "__main__":
    sys.exit(run(measure))
