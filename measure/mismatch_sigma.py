# ----------------------------------------------------------------------------
# mismatch_sigma.py : spread of Ic against the code law over samples
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .errors import MeasureError

CODES   = (0, 5, 15)
SAMPLES = 20
FIGURE  = re.compile(r"^ic_law_code(\d+)_pct = (\S+)\s*$")


def read_sample(log):
    """Ic-law errors in percent at each code, from one sample's ngspice log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[int(match.group(1))] = float(match.group(2))
    missing = [code for code in CODES if code not in found]
    if missing:
        raise MeasureError(f"{log}: no Ic-law figure at code {missing}")
    return found


def spread(logs, samples=SAMPLES):
    """Mean and sample standard deviation in percent at each code."""
    if len(logs) != samples:
        raise MeasureError(f"{len(logs)} sample logs, not {samples}")
    table = np.array([[read_sample(log)[code] for code in CODES] for log in logs])
    return {code: (table[:, k].mean(), table[:, k].std(ddof=1))
            for k, code in enumerate(CODES)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", type=Path, help="bias bench folder of a signoff run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)

    logs = sorted(args.bench.glob(f"{args.corner}_sample_*/run.log"))
    try:
        result = spread(logs, args.samples)
    except MeasureError as error:
        print(f"mismatch_sigma: {error}", file=sys.stderr)
        return 1
    print(f"Ic against the code law over {args.samples} samples at {args.corner} "
          f"({args.bench})")
    for code, (mean, sigma) in result.items():
        print(f"  code {code:2d}: mean {mean:+.2f}%, sigma {sigma:.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
