#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fencol_replica.py  -  Draws the FENCOL replica column storing ones
# ---------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "fencol_replica.gds"

# The rows and column wires come from the array's own drawing, so that the
# replica follows every change to the array's cell.
spec = importlib.util.spec_from_file_location("fencol_array_layout",
                                              ROOT / "layout" / "fencol_array.py")
array = importlib.util.module_from_spec(spec)
spec.loader.exec_module(array)

ROWS, H, W = array.ROWS, array.H, array.W
COLUMN, WIRE = array.COLUMN, array.WIRE
WWL_Y, RWL_Y = array.WWL_Y, array.RWL_Y
MET2, MET3, VIA2 = array.MET2, array.MET3, array.VIA2
box, square, label = array.box, array.square, array.label

PORTS = ("rbl", "rblb", "vdd", "vss")
TIED = {"wbl": "vdd", "wblb": "vss"}
SHIELDS = ("shield",)
KNOWN = set(PORTS) | set(TIED) | set(SHIELDS)

# A column wire that the array gains must be given its place here too.
if set(COLUMN) != KNOWN or not set(SHIELDS) <= set(array.SUPPLIES):
    raise ValueError(f"column wires {sorted(COLUMN)} are not the replica's {sorted(KNOWN)}")


def row_y(i, y):
    """Height in the column of y in row i, with odd rows mirrored as in the array."""
    return (i + 1) * H - y if i % 2 != 0 else i * H + y


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
def draw_rows():
    return (array.draw_cell("fencol_replica_row"),
            array.draw_cell("fencol_replica_dummy", dummy=True))


def place_rows(top, row, dummy):
    for i in range(-1, ROWS + 1):
        mirrored = i % 2 != 0
        origin = (0.0, (i + 1) * H if mirrored else i * H)
        top.add(gdstk.Reference(dummy if i in (-1, ROWS) else row, origin,
                                x_reflection=mirrored))


# ---------------------------------------------------------------------------
# Write port tied to store a one
# ---------------------------------------------------------------------------
# Each write wordline strap drops onto the vdd wire. WBL joins vdd on metal2
# and WBLB reaches vss on metal3 over the read bitlines, at every VDD edge
# between two rows.
def tie_write_port(top):
    for i in range(ROWS):
        square(top, VIA2, COLUMN["vdd"], row_y(i, WWL_Y), 0.20)

    half = WIRE / 2
    for k in range(ROWS // 2):
        y = (2 * k + 1) * H
        box(top, MET2, COLUMN["wbl"] - half, y - half, COLUMN["vdd"] + half, y + half)
        box(top, MET3, COLUMN["wblb"] - 0.165, y - 0.165, COLUMN["vss"] + 0.165, y + 0.165)
        for net in ("wblb", "vss"):
            square(top, VIA2, COLUMN[net], y, 0.20)


# ---------------------------------------------------------------------------
# Column
# ---------------------------------------------------------------------------
def draw_replica():
    lib = gdstk.Library("fencol_replica", unit=1e-6, precision=1e-9)
    row, dummy = draw_rows()
    top = gdstk.Cell("fencol_replica")
    place_rows(top, row, dummy)

    # column wires as in the array; only the read bitlines and supplies are ports
    for net, x in COLUMN.items():
        y0, y1 = (-H - 0.3, (ROWS + 1) * H + 0.3) if net in array.SUPPLIES else (0.0, ROWS * H)
        box(top, MET2, x - WIRE / 2, y0, x + WIRE / 2, y1)
        if net in PORTS:
            label(top, MET2, net, x, y1 - 0.2)

    tie_write_port(top)

    # read wordline ports at the left edge
    for i in range(ROWS):
        label(top, MET3, f"rwl{i}", 0.2, row_y(i, RWL_Y))

    lib.add(top, row, dummy)
    return lib


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else OUT
    out.parent.mkdir(parents=True, exist_ok=True)
    draw_replica().write_gds(out)


if __name__ == "__main__":
    main()
