# ----------------------------------------------------------------------------
# tools.py : runs of ngspice and other tools for the benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from .errors import MeasureError

ROOT            = Path(__file__).resolve().parents[1]
NGSPICE_TIMEOUT = 900               # s, each ngspice run
NGSPICE_FAILURE = re.compile(r"\s*error|.*timestep too small", re.IGNORECASE)


def run_tool(command, folder, log, timeout, environment=None, name=None):
    """Run command in folder with its output in log; exit code and text."""
    command = [str(part) for part in command]
    name = name or command[0]
    try:
        with log.open("w") as output:
            result = subprocess.run(command, cwd=folder, env=environment,
                                    stdout=output, stderr=subprocess.STDOUT,
                                    timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name} ran past {timeout} s, see {log}") from None
    except OSError as error:
        raise MeasureError(f"cannot run {name} ({error.strerror})") from None
    return result.returncode, log.read_text(errors="replace")


def simulate(folder, deck, timeout=NGSPICE_TIMEOUT):
    """Run ngspice on deck in folder with its output in the deck's .log; an
    error line, a time-step collapse or an exit code other than 0 fails."""
    log = deck.with_suffix(".log")
    environment = dict(os.environ, ROOT=str(ROOT))
    code, text = run_tool(["ngspice", "-b", deck], folder, log, timeout,
                          environment)
    errors = [line for line in text.splitlines() if NGSPICE_FAILURE.match(line)]
    if code != 0 or errors:
        detail = errors[0].strip() if errors else f"exit code {code}"
        raise MeasureError(f"ngspice failed ({detail}), see {log}")
