# ----------------------------------------------------------------------------
# layout_rules.py : substrate tie distance and wide-line spacing
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from .errors import MeasureError
from .post import run

# ============================================================================
# Layers and rules
# ============================================================================

ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

# Each rule is (space, width above, parallel run above), in um. A run of None
# takes every facing pair, at its Euclidean distance.
WIDE_RULES = (
    ("metal1",    (8, 0),   ((0.22, 0.30, None),)),
    ("metal2",    (10, 0),  ((0.24, 0.39, 1.0), (0.60, 10.0, 10.0))),
    ("metal3",    (30, 0),  ((0.24, 0.39, 1.0), (0.60, 10.0, 10.0))),
    ("metal4",    (50, 0),  ((0.24, 0.39, 1.0), (0.60, 10.0, 10.0))),
    ("metal5",    (67, 0),  ((0.24, 0.39, 1.0), (0.60, 10.0, 10.0))),
    ("topmetal2", (134, 0), ((5.00, 5.00, 50.0),)),
)

# Neighbours are searched out to this far beyond the required space, so a
# wide line with none that near reads this margin.
REACH_UM = 5.0

TIE_STEP_UM   = 0.005
CIRCLE_POINTS = 128


# ============================================================================
# Layout
# ============================================================================

class Cell:
    """One cell of a GDS file, flattened layer by layer."""

    def __init__(self, path, name):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            reason = str(error).splitlines()[0]
            raise MeasureError(f"{path}: unreadable ({reason})") from None
        self.top = self.layout.cell(name)
        if self.top is None:
            raise MeasureError(f"{path}: no cell {name}")
        if all(db.Region(self.top.begin_shapes_rec(index)).is_empty()
               for index in self.layout.layer_indexes()):
            raise MeasureError(f"{path}: cell {name} has no drawn shapes")
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def units(self, um):
        return round(um / self.dbu)


# ============================================================================
# LU.b, N+ Activ to the nearest substrate tie
# ============================================================================

def tie_distance_um(cell):
    """Largest distance from any point of N+ Activ in PWell to a p+ tie."""
    # N+ and ties are derived as in the kit's LU.b. An npn13G2 emitter lies on
    # the Activ mask under the nSD block and is left out, and nBuLay has no part.
    activ = cell.region(ACTIV)
    psd   = cell.region(PSD)
    wells = cell.region(NWELL) + cell.region(PWELL_BLOCK)
    nplus = activ - psd - cell.region(NSD_BLOCK) - wells
    ties  = (activ & psd) - wells
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise MeasureError("N+ Activ in PWell and no substrate tie")

    # grow the ties until they cover, then bisect
    edges = list(ties.edges().each())
    step = 2 * math.pi / CIRCLE_POINTS

    # The circle's corners lie on it, so the figure errs high, by at most
    # 0.3 per mille of the distance.
    def covers(radius):
        circle = db.Polygon([db.Point(round(radius * math.cos(k * step)),
                                      round(radius * math.sin(k * step)))
                             for k in range(CIRCLE_POINTS)])
        grown = ties + db.Region([circle.minkowski_sum(edge, False)
                                  for edge in edges])
        return (nplus - grown).is_empty()

    low, high = 0, cell.units(1.0)
    while not covers(high):
        low, high = high, 2 * high
    while high - low > cell.units(TIE_STEP_UM):
        middle = (low + high) // 2
        if covers(middle):
            high = middle
        else:
            low = middle
    return high * cell.dbu


# ============================================================================
# Wide-line spacing
# ============================================================================

def spacing_margins_um(cell):
    """Least space minus required space beside wide lines, by layer."""
    for name, layer, rules in WIDE_RULES:
        metal = cell.region(layer)
        margins = []
        for space, width, run_length in rules:
            half = cell.units(width / 2)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            reach = cell.units(space + REACH_UM)
            projection = None if run_length is None else cell.units(run_length) + 1
            pairs = metal.separation_check(wide, reach,
                                           min_projection=projection)
            nearest = min((pair.distance() for pair in pairs), default=reach)
            margins.append(nearest * cell.dbu - space)
        if margins:
            yield name, min(margins)


# ============================================================================
# Command
# ============================================================================

def check_extracted(netlist, name):
    """Refuse a netlist that holds no subcircuit of the measured cell.

    The figures then belong to the layout that the benches simulate.
    """
    try:
        text = netlist.read_text()
    except OSError as error:
        raise MeasureError(f"{netlist}: cannot read ({error.strerror})") from None
    heads = [line.split()[1].lower() for line in text.splitlines()
             if line.lower().startswith(".subckt ") and len(line.split()) > 1]
    if name.lower() not in heads:
        raise MeasureError(f"{netlist}: no subcircuit {name}")


def measure(argv=None):
    options = argparse.ArgumentParser(
        description="LU.b tie distance and wide-line spacing margin of a cell.")
    options.add_argument("gds", type=Path)
    options.add_argument("cell")
    options.add_argument("--netlist", type=Path,
                         help="extracted netlist that must hold the cell")
    arguments = options.parse_args(argv)
    if arguments.netlist is not None:
        check_extracted(arguments.netlist, arguments.cell)
    cell = Cell(arguments.gds, arguments.cell)

    figures = []
    distance = tie_distance_um(cell)
    if distance is not None:
        figures.append(("lub_max_um", round(distance, 3)))
    margins = dict(spacing_margins_um(cell))
    if margins:
        figures.append(("wide_space_margin_um", round(min(margins.values()), 3)))
    figures += [(f"margin_{name}_um", round(value, 3))
                for name, value in margins.items()]
    return figures


if __name__ == "__main__":
    sys.exit(run(measure))
