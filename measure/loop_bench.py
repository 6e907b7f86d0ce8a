# ----------------------------------------------------------------------------
# loop_bench.py : phase margin of the DAC's beta-compensation loop
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

from .errors import MeasureError
from .loop_gain import loop_gain, phase_margin
from .post import parser, run
from .tools import ROOT, simulate
from .wrdata import read_wrdata

DECK     = ROOT / "bench" / "loop.spice"
CELL     = "bias_dac"
NODE     = "bx"                   # Qc's collector
SPLIT    = "bx_gate"
GATE     = 2                      # field of a MOS gate
MOS      = re.compile(r"sg13_(lv|hv)_[np]mos$", re.IGNORECASE)
CODES    = (0, 15)
PROBE    = ["* Tian probe, added by measure/loop_bench.py",
            f"vloop_probe {SPLIT} {NODE} dc 0 ac 0",
            f"iloop_probe 0 {SPLIT} dc 0 ac 0"]
COLUMNS  = ("frequency", "v_forward", "v_return", "i_probe")


def probed_cells(text, cell=CELL):
    """Netlist text with cell's loop broken at NODE and the probe inside."""
    lines = _joined(text.splitlines())
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} definitions of subcircuit {cell}, "
                           "expected 1")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise MeasureError(f"subcircuit {cell} has no .ends")

    # Every MOS gate on the node moves to the split: MNb and MNk on the
    # schematic, their fingers under other names in an extracted netlist.
    body = lines[start + 1:end]
    moved = 0
    for index, line in enumerate(body):
        fields = line.split()
        if (len(fields) > 5 and fields[0][:1].lower() == "x"
                and MOS.match(fields[5]) and fields[GATE].lower() == NODE):
            fields[GATE] = SPLIT
            body[index] = " ".join(fields)
            moved += 1
    if moved == 0:
        raise MeasureError(f"no MOS gate on {NODE} in {cell}")

    # the node's drivers stay
    if not any(NODE in (name.lower() for name in line.split()[1:])
               for line in body if not line.startswith("*")):
        raise MeasureError(f"nothing is left on {NODE} in {cell}")
    return "\n".join(lines[:start + 1] + body + PROBE + lines[end:]) + "\n"


def _joined(lines):
    # continuation lines folded into the line they continue
    result = []
    for line in lines:
        if line.startswith("+") and result:
            result[-1] += " " + line[1:].strip()
        else:
            result.append(line)
    return result


def write_deck(folder, header, cells_text, template=DECK):
    cells = folder / "loop_cells.spice"
    cells.write_text(cells_text)
    title, _, rest = template.read_text().partition("\n")
    deck = folder / "loop.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {cells}\n{rest}")
    return deck


def code_margin(folder, code):
    """Margin of one code from the voltage and current injection tables."""
    runs = {}
    for kind in ("v", "i"):
        path = folder / f"loop_code{code}_{kind}.txt"
        table = read_wrdata(path)
        missing = [name for name in COLUMNS if name not in table]
        if missing:
            raise MeasureError(f"{path}: no column {' '.join(missing)}")
        runs[kind] = table
    freq = runs["v"]["frequency"].real
    if not np.array_equal(freq, runs["i"]["frequency"].real):
        raise MeasureError(f"code {code}: the two injections differ in "
                           "frequency")
    gain = loop_gain(runs["v"]["v_forward"], runs["v"]["v_return"],
                     runs["i"]["i_probe"])
    try:
        return phase_margin(freq, gain)
    except MeasureError as error:
        raise MeasureError(f"code {code}: {error}") from None


def figures(margins):
    """Worst margin first, then each code's, from a dict of code to Margin."""
    if not margins:
        raise MeasureError("no codes measured")
    worst = min(margins, key=lambda code: margins[code].pm_deg)
    result = [("pm_deg", margins[worst].pm_deg),
              ("f_unity_mhz", margins[worst].f_unity_hz / 1e6)]
    for code, margin in margins.items():
        result += [(f"pm_code{code}_deg", margin.pm_deg),
                   (f"f_unity_code{code}_mhz", margin.f_unity_hz / 1e6),
                   (f"loop_gain_code{code}_db", 20 * np.log10(margin.low_gain))]
    return result


def measure(argv=None):
    arguments = parser("Phase margin of bias_dac's beta-compensation loop "
                       "at codes 0 and 15.").parse_args(argv)
    header, netlist = (os.environ.get(name) for name in
                       ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not (header and netlist):
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = arguments.dir
    try:
        cells_text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"{netlist}: cannot read ({error.strerror})") from None
    if not Path(header).is_file():
        raise MeasureError(f"{header}: no such file")

    deck = write_deck(folder, header, probed_cells(cells_text))
    simulate(folder, deck)
    return figures({code: code_margin(folder, code) for code in CODES})


if __name__ == "__main__":
    sys.exit(run(measure))
