#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pcells.py : writes one kit PCell as a flat GDS cell
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db

KLAYOUT_PY = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PY), str(KLAYOUT_PY / "pycell4klayout-api/source/python")]
sys.modules["pya"] = db            # the kit's PCell code imports pya
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev


# Integers (Nx=10) pass as int, others as the string the PCell expects ('0.5u')
def value(text):
    return int(text) if text.lstrip("-").isdigit() else text


# One PCell per call, because IHP's PCells are run one at a time. The GDS
# holds one cell, named after the stem of OUT, with the PCell flattened in.
def main(argv):
    if len(argv) < 2:
        sys.exit("usage: pcells.py OUT.gds PCELL [NAME=VALUE ...]")
    out, pcell = Path(argv[0]), argv[1]
    params = dict(arg.split("=", 1) for arg in argv[2:])
    params = {k: value(v) for k, v in params.items()}

    lib = db.Library.library_by_name("SG13_dev")
    if lib is None or lib.layout().pcell_declaration(pcell) is None:
        sys.exit(f"pcells.py: no PCell {pcell} in SG13_dev")
    known = {p.name for p in lib.layout().pcell_declaration(pcell).get_parameters()}
    unknown = set(params) - known
    if unknown:
        sys.exit(f"pcells.py: {pcell} has no parameter {', '.join(sorted(unknown))}")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(out.stem)
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        sys.exit(f"pcells.py: {pcell} refused {params}")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(-1, True)
    if top.bbox().empty():
        sys.exit(f"pcells.py: {pcell} drew nothing for {params}")
    out.parent.mkdir(parents=True, exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.add_cell(top.cell_index())
    layout.write(str(out), opts)
    box = top.dbbox()
    print(f"{out}: {pcell} {params}, {box.width():.3f} x {box.height():.3f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
