# ----------------------------------------------------------------------------
# post.py : shared plumbing of the bench post scripts
# ----------------------------------------------------------------------------

import argparse
import math
import numbers
import os
import sys
from pathlib import Path

from .errors import MeasureError


def parser(description):
    """Argument parser with --dir, which defaults to $SIGNOFF_DIR or '.'."""
    result = argparse.ArgumentParser(description=description)
    result.add_argument("--dir", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ".")),
                        help="run folder of the bench (default $SIGNOFF_DIR)")
    return result


def run(measure, argv=None):
    """Call measure(argv) and print its figures, or fail on stderr."""
    spec = measure.__globals__.get("__spec__")
    program = spec.name.rpartition(".")[2] if spec else Path(sys.argv[0]).stem
    try:
        lines = [f"{name} = {_number(name, value)}"
                 for name, value in measure(argv)]
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    if not lines:
        print(f"{program}: no figures", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def _number(name, value):
    if isinstance(value, numbers.Integral):
        return str(int(value))
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}, not a finite number")
    return repr(value)
