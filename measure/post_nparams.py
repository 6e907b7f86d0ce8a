# ----------------------------------------------------------------------------
# post_nparams.py : noise parameters from the source-pull table
# ----------------------------------------------------------------------------

import sys

import numpy as np

from .errors import MeasureError
from .noise_params import fit_noise_parameters
from .post import parser, run
from .wrdata import read_wrdata

COLUMNS = ("freq_hz", "rs_ohm", "xs_ohm", "nf_db")


def measure(argv=None):
    arguments = parser("Noise parameters fitted to nparams_points.txt."
                       ).parse_args(argv)
    path = arguments.dir / "nparams_points.txt"
    table = read_wrdata(path)

    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {' '.join(missing)}")
    freq = table["freq_hz"]
    if not np.allclose(freq, freq[0], rtol=1e-9, atol=0):
        raise MeasureError(f"{path}: rows at more than one frequency")

    zs = table["rs_ohm"] + 1j * table["xs_ohm"]
    fit = fit_noise_parameters(zs, nf_db=table["nf_db"])
    return [("rsopt_ohm", fit.rsopt_ohm),
            ("xsopt_ohm", fit.xsopt_ohm),
            ("fmin_db",   fit.fmin_db),
            ("rn_ohm",    fit.rn_ohm)]


if __name__ == "__main__":
    sys.exit(run(measure))
