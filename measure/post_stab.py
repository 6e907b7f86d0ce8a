# ----------------------------------------------------------------------------
# post_stab.py : least Rollett K over the sixteen bias codes
# ----------------------------------------------------------------------------

import sys

from .errors import MeasureError
from .post import parser, run
from .stability import k_min_over, read_two_port

CODES      = range(16)
FREQ_START = 10e6
FREQ_STOP  = 10e9
FREQ_SLACK = 0.01


def measure(argv=None):
    arguments = parser("Least Rollett K of stab_code<n>.s2p, n = 0 to 15."
                       ).parse_args(argv)

    missing = [code for code in CODES
               if not (arguments.dir / f"stab_code{code}.s2p").is_file()]
    if missing:
        raise MeasureError(f"{arguments.dir}: no stab_code<n>.s2p for codes "
                           + " ".join(str(code) for code in missing))

    networks = {}
    for code in CODES:
        path = arguments.dir / f"stab_code{code}.s2p"
        network = read_two_port(path)
        if (network.f[0] > FREQ_START * (1 + FREQ_SLACK)
                or network.f[-1] < FREQ_STOP * (1 - FREQ_SLACK)):
            raise MeasureError(f"{path}: spans {network.f[0]:.4g} to "
                               f"{network.f[-1]:.4g} Hz, not {FREQ_START:.4g} "
                               f"to {FREQ_STOP:.4g} Hz")
        networks[code] = network

    worst = k_min_over(networks)
    return [("k_min",          worst.k),
            ("k_min_code",     worst.name),
            ("k_min_freq_ghz", worst.freq_hz / 1e9)]


if __name__ == "__main__":
    sys.exit(run(measure))
