#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fencol_array.py  -  Draws the 16-row FENCOL compute column
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk

ROWS = 16
ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "fencol_array.gds"

# ---------------------------------------------------------------------------
# SKY130 layers (GDS number, datatype)
# ---------------------------------------------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LABEL = {MET2: (69, 5), MET3: (70, 5)}

# ---------------------------------------------------------------------------
# Floorplan, um
# ---------------------------------------------------------------------------
# Rows are mirrored in y: VSS and its substrate tap on the lower edge, VDD
# and its well tap on the upper edge, each shared with the next row.
H  = 3.70                  # row pitch
CX = 0.75                  # left edge of the storage core
XS = CX + 4.45             # left edge of the read stacks
W  = XS + 5.50             # cell width
YB = 0.80                  # bottom of the core's nfet diffusion
YP = 2.79                  # bottom of the core's pfet diffusion
STACK_Y = (0.475, 1.645)   # bottoms of the RBL stack (on q) and RBLB stack (on qb)
WWL_Y = YB - 0.275         # write wordline track on metal3
RWL_Y = 2.77               # read wordline track on metal3

# column wires on metal2, by centre
# RBL runs over the read stacks, clear of the read wordline on metal3. The
# shield, a VSS wire between RBLB and RBL, keeps the two bitlines from coupling.
COLUMN = {"wbl": CX - 0.35, "vdd": CX + 1.345, "wblb": CX + 2.875,
          "rblb": CX + 3.50, "shield": CX + 4.15, "rbl": XS + 1.60,
          "vss": XS + 5.075}
SUPPLIES = ("vdd", "vss", "shield")   # wires that also cross the dummy rows
WIRE = 0.30


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(cell, x0, y0):
    box(cell, LICON, x0, y0, x0 + 0.17, y0 + 0.17)


def up_to_m1(cell, x, y):
    square(cell, MCON, x, y, 0.17)
    square(cell, MET1, x, y, 0.32)


def up_to_m2(cell, x, y):
    up_to_m1(cell, x, y)
    square(cell, VIA1, x, y, 0.15)


def up_to_m3(cell, x, y):
    up_to_m2(cell, x, y)
    square(cell, MET2, x, y, 0.37)
    square(cell, VIA2, x, y, 0.20)


def bitline_tap(cell, net, y, dummy):
    """Contact stack onto a column bitline; a dummy row stops on metal1."""
    if dummy:
        up_to_m1(cell, COLUMN[net], y)
    else:
        up_to_m2(cell, COLUMN[net], y)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# ---------------------------------------------------------------------------
# Storage core: write port and cross-coupled pair
# ---------------------------------------------------------------------------
def draw_core(cell, dummy):
    c = CX

    # nfet diffusion, 0.42 um at the write access devices and 1.00 um at the
    # pull-downs; the steps sit 0.10 um from the access gates
    cell.add(gdstk.Polygon([(c, YB), (c + 2.69, YB), (c + 2.69, YB + 0.42),
                            (c + 2.155, YB + 0.42), (c + 2.155, YB + 1.0),
                            (c + 0.535, YB + 1.0), (c + 0.535, YB + 0.42),
                            (c, YB + 0.42)], layer=DIFF[0], datatype=DIFF[1]))
    box(cell, DIFF, c + 0.545, YP, c + 2.145, YP + 0.42)

    # gates: write access, then pull-down and pull-up pairs on qb and q
    box(cell, POLY, c + 0.285, YB - 0.44, c + 0.435, YB + 0.55)
    box(cell, POLY, c + 2.255, YB - 0.44, c + 2.405, YB + 0.55)
    box(cell, POLY, c + 0.225, YB - 0.44, c + 0.495, YB - 0.11)
    box(cell, POLY, c + 2.195, YB - 0.44, c + 2.465, YB - 0.11)
    box(cell, POLY, c + 0.835, YB - 0.13, c + 0.985, YP + 0.55)
    box(cell, POLY, c + 1.705, YB - 0.13, c + 1.855, YP + 0.55)
    box(cell, POLY, c + 0.835, YB + 1.11, c + 1.24, YB + 1.44)
    box(cell, POLY, c + 1.44, YB + 1.505, c + 1.855, YB + 1.835)

    # diffusion contacts
    for x in (0.06, 2.46):
        contact(cell, c + x, YB + 0.125)
    for x in (0.60, 1.26, 1.91):
        contact(cell, c + x, YB + 0.20)
        contact(cell, c + x, YB + 0.63)
        contact(cell, c + x, YP + 0.125)

    # poly contacts: write wordline, qb to P1, q to P2
    contact(cell, c + 0.275, YB - 0.36)
    contact(cell, c + 2.245, YB - 0.36)
    contact(cell, c + 1.02, YB + 1.19)
    contact(cell, c + 1.49, YB + 1.585)
    box(cell, NPC, c + 0.175, YB - 0.46, c + 0.545, YB - 0.09)
    box(cell, NPC, c + 2.145, YB - 0.46, c + 2.515, YB - 0.09)
    box(cell, NPC, c + 0.92, YB + 1.09, c + 1.76, YB + 1.855)

    # local interconnect: q, qb, cross-coupling, rails
    box(cell, LI, c + 0.60, YB + 0.12, c + 0.77, YP + 0.375)
    box(cell, LI, c + 1.91, YB + 0.12, c + 2.08, YP + 0.375)
    box(cell, LI, c + 0.60, YB + 1.585, c + 1.74, YB + 1.755)
    box(cell, LI, c + 0.94, YB + 1.19, c + 2.08, YB + 1.36)
    box(cell, LI, c + 1.26, -0.165, c + 1.43, YB + 0.88)
    box(cell, LI, c + 1.26, YP + 0.045, c + 1.43, H + 0.165)
    box(cell, LI, c + 0.195, YB - 0.36, c + 0.525, YB - 0.19)
    box(cell, LI, c + 2.165, YB - 0.36, c + 2.495, YB - 0.19)
    box(cell, LI, COLUMN["wbl"] - 0.085, YB + 0.045, c + 0.23, YB + 0.375)
    box(cell, LI, c + 2.46, YB + 0.045, COLUMN["wblb"] + 0.085, YB + 0.375)
    box(cell, LI, COLUMN["wblb"] - 0.085, YB - 0.42, COLUMN["wblb"] + 0.085, YB + 0.375)

    # implants and well
    box(cell, PSDM, c + 0.42, YP - 0.125, c + 2.27, H - 0.33)
    box(cell, NSDM, c + 0.42, H - 0.33, c + 2.27, H + 0.33)
    box(cell, NWELL, c + 0.365, YP - 0.18, c + 2.325, H + 0.385)

    # well tap and VDD
    box(cell, TAP, c + 0.545, H - 0.205, c + 2.145, H + 0.205)
    for k in range(4):
        contact(cell, c + 0.66 + 0.34 * k, H - 0.085)
    box(cell, LI, c + 0.545, H - 0.165, c + 2.145, H + 0.165)
    up_to_m2(cell, COLUMN["vdd"], H)

    # write bitlines and write wordline
    bitline_tap(cell, "wbl", YB + 0.21, dummy)
    bitline_tap(cell, "wblb", WWL_Y, dummy)
    up_to_m3(cell, c + 0.36, WWL_Y)
    up_to_m3(cell, c + 2.33, WWL_Y)


# ---------------------------------------------------------------------------
# Read stacks
# ---------------------------------------------------------------------------
# Every read stack is one drawing in one orientation, bitline contact on the
# left, and rows differ only by their mirror in y, so diffusion edges, contacts
# and neighbours match from row to row. The extraction carries no stress
# parameters and cannot see a slip here; tests/test_layout.py compares the
# drawings. Only the bitline taps differ: the q stack reaches RBL on metal1 to
# the right, and the qb stack reaches RBLB on local interconnect to the left,
# under the VSS shield.
def draw_stack(cell, y):
    """One read stack with its bottom edge at y: RWL access device, then the long device."""
    # diffusion 0.84 um at the access device and 0.42 um at the long device;
    # the step sits 0.25 um past the access gate and 0.10 um before the long gate
    cell.add(gdstk.Polygon([(XS, y), (XS + 5.22, y), (XS + 5.22, y + 0.42),
                            (XS + 0.835, y + 0.42), (XS + 0.835, y + 0.84),
                            (XS, y + 0.84)], layer=DIFF[0], datatype=DIFF[1]))

    # long gate, contacted above the narrow diffusion
    box(cell, POLY, XS + 0.935, y - 0.13, XS + 4.935, y + 0.83)
    contact(cell, XS + 1.03, y + 0.61)
    box(cell, NPC, XS + 0.93, y + 0.51, XS + 1.30, y + 0.88)
    box(cell, LI, XS + 0.95, y + 0.61, XS + 1.28, y + 0.78)
    up_to_m1(cell, XS + 1.115, y + 0.695)

    # bitline contacts on the left, VSS contact on the right
    contact(cell, XS + 0.06, y + 0.125)
    contact(cell, XS + 0.06, y + 0.545)
    box(cell, LI, XS - 0.02, y + 0.045, XS + 0.23, y + 0.795)
    up_to_m1(cell, XS + 0.145, y + 0.21)
    contact(cell, XS + 4.99, y + 0.125)
    up_to_m2(cell, COLUMN["vss"], y + 0.21)


def draw_stacks(cell, dummy):
    for y in STACK_Y:
        draw_stack(cell, y)

    # shared read wordline gate and its contact
    low, high = STACK_Y
    box(cell, POLY, XS + 0.285, low - 0.13, XS + 0.585, RWL_Y + 0.165)
    box(cell, POLY, XS + 0.165, RWL_Y - 0.165, XS + 0.585, RWL_Y + 0.165)
    contact(cell, XS + 0.215, RWL_Y - 0.085)
    box(cell, LI, XS + 0.135, RWL_Y - 0.085, XS + 0.465, RWL_Y + 0.085)
    up_to_m3(cell, XS + 0.30, RWL_Y)
    box(cell, NPC, XS + 0.115, RWL_Y - 0.185, XS + 0.485, RWL_Y + 0.185)

    # VSS bar joining both stacks to the substrate tap
    box(cell, LI, XS + 4.99, -0.165, XS + 5.16, high + 0.375)

    # bitline taps: q stack to RBL, qb stack to RBLB
    box(cell, MET1, XS - 0.015, low + 0.05, COLUMN["rbl"] + 0.16, low + 0.37)
    if not dummy:
        square(cell, VIA1, COLUMN["rbl"], low + 0.21, 0.15)
    box(cell, LI, COLUMN["rblb"] - 0.165, high + 0.045, XS + 0.23, high + 0.375)
    bitline_tap(cell, "rblb", high + 0.21, dummy)

    box(cell, NSDM, CX - 0.125, 0.33, XS + 5.345, high + 0.545)
    box(cell, NSDM, XS - 0.125, high + 0.545, XS + 5.345, high + 0.965)


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
def draw_cell(name, dummy=False):
    """One row. A dummy row has its wordlines tied to VSS and its bitline contacts open."""
    cell = gdstk.Cell(name)
    draw_core(cell, dummy)
    draw_stacks(cell, dummy)

    # substrate tap and VSS
    box(cell, TAP, 0.30, -0.205, W - 0.30, 0.205)
    box(cell, PSDM, 0.0, -0.33, W, 0.33)
    x = 0.42
    while x + 0.17 <= W - 0.42:
        contact(cell, x, -0.085)
        x += 0.50
    box(cell, LI, 0.30, -0.165, W - 0.30, 0.165)
    up_to_m2(cell, COLUMN["vss"], 0.0)
    up_to_m2(cell, COLUMN["shield"], 0.0)

    # core link to the read stack gates: q low, qb high
    low, high = STACK_Y
    up_to_m1(cell, CX + 0.685, low + 0.695)
    box(cell, MET1, CX + 0.54, low + 0.58, XS + 1.275, low + 0.81)
    up_to_m1(cell, CX + 1.995, high + 0.695)
    box(cell, MET1, CX + 1.85, high + 0.58, XS + 1.275, high + 0.81)

    # wordlines on metal3
    box(cell, MET3, 0.0, WWL_Y - 0.165, CX + 2.58, WWL_Y + 0.165)
    box(cell, MET3, 0.0, RWL_Y - 0.165, XS + 0.55, RWL_Y + 0.165)
    if dummy:
        box(cell, MET3, 0.0, WWL_Y - 0.165, W, WWL_Y + 0.165)
        box(cell, MET3, 0.0, RWL_Y - 0.165, W, RWL_Y + 0.165)
        for y in (WWL_Y, RWL_Y):
            square(cell, VIA2, COLUMN["vss"], y, 0.20)
    return cell


# ---------------------------------------------------------------------------
# Column
# ---------------------------------------------------------------------------
def draw_array():
    lib = gdstk.Library("fencol_array", unit=1e-6, precision=1e-9)
    row = draw_cell("fencol_array_row")
    dummy = draw_cell("fencol_array_dummy", dummy=True)
    top = gdstk.Cell("fencol_array")

    # Even rows sit upright with VSS below, odd rows are mirrored. A dummy row
    # below row 0 and above row 15 gives the outer rows the same neighbours.
    for i in range(-1, ROWS + 1):
        mirrored = i % 2 != 0
        origin = (0.0, (i + 1) * H if mirrored else i * H)
        top.add(gdstk.Reference(dummy if i in (-1, ROWS) else row, origin,
                                x_reflection=mirrored))

    # column wires: bitlines over the 16 rows, supplies over every row
    # The shield is VSS through every row's tap and carries no label of its own.
    for net, x in COLUMN.items():
        y0, y1 = (-H - 0.3, (ROWS + 1) * H + 0.3) if net in SUPPLIES else (0.0, ROWS * H)
        box(top, MET2, x - WIRE / 2, y0, x + WIRE / 2, y1)
        if net != "shield":
            label(top, MET2, net, x, y1 - 0.2)

    # wordline ports at the left edge
    for i in range(ROWS):
        mirrored = i % 2 != 0
        for net, y in (("wwl", WWL_Y), ("rwl", RWL_Y)):
            label(top, MET3, f"{net}{i}", 0.2, (i + 1) * H - y if mirrored else i * H + y)

    lib.add(top, row, dummy)
    return lib


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else OUT
    out.parent.mkdir(parents=True, exist_ok=True)
    draw_array().write_gds(out)


if __name__ == "__main__":
    main()
