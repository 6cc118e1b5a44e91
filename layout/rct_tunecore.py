# ----------------------------------------------------------------------------
# rct_tunecore.py  master core layout, capacitor array and mirror
# ----------------------------------------------------------------------------
# Run from the project root: klayout -zz -r layout/rct_tunecore.py
# with KLAYOUT_PATH pointing at the kit's klayout folder.

import os

import pya

OUTPUT = "build/layout/rct_tunecore.gds"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("rct_tunecore")

LAYERS = {
    "GatPoly": (5, 0),   "Cont": (6, 0),      "NWell": (31, 0),    "M1": (8, 0),
    "V1": (19, 0),       "M2": (10, 0),       "V2": (29, 0),       "M3": (30, 0),
    "V3": (49, 0),       "M4": (50, 0),       "V4": (66, 0),       "M5": (67, 0),
    "TV1": (125, 0),     "TM1": (126, 0),
}
LABEL_TYPE = 25
METALS = ["M1", "M2", "M3", "M4", "M5"]
CUTS = ["V1", "V2", "V3", "V4"]
layer = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}


# ---------------------------------------------------------------- drawing helpers
def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(cell, name, x, y):
    """One via of the kit's fixed size, centred on (x, y)."""
    half = 0.21 if name == "TV1" else 0.095
    rect(cell, name, x - half, y - half, x + half, y + half)


def stack(cell, x, y, low, high, pad=0.38):
    """Vias from metal low up to metal high at (x, y), with square pads between.
    The pads are 0.38 um so that each meets the 0.144 um2 minimum area."""
    for level in range(METALS.index(low), METALS.index(high)):
        cut(cell, CUTS[level], x, y)
        if level > METALS.index(low):
            rect(cell, METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def label(name, metal, x, y):
    top.shapes(layout.layer(LAYERS[metal][0], LABEL_TYPE)).insert(pya.DText(name, x, y))


variants = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", parameters)
        if variants[key] is None:
            raise RuntimeError(f"the kit has no PCell {name}")
    return variants[key]


def place(cell, child, x, y, rotation=0, mirror=False):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, mirror, x, y)))


NMOS_SWITCH = pcell("nmos", w="0.5u", l="0.13u", ng=1)
CAPACITOR   = pcell("cmim", w="2.5u", l="2.5u")
SUB_TIE     = pcell("ptap1", w="0.78u", l="0.78u")
MIRROR      = pcell("pmos", w="15u", l="15u", ng=1)
CASCODE     = pcell("pmos", w="5u", l="1u", ng=1)
STEER_N     = pcell("nmos", w="1u", l="0.13u", ng=1)
STEER_P     = pcell("pmos", w="1u", l="0.13u", ng=1)
RESET       = pcell("nmos", w="6u", l="0.13u", ng=1)

# NBL.a wants the ntap1's buried layer at least 1 um wide, so the tie is 1 um.
WELL_TIE    = pcell("ntap1", w="1u", l="15u")


# ---------------------------------------------------------------- floorplan
# From the bottom: the mirror rows with the cascode band between them, the
# 28 gate-line buses on Metal4, then the unit array in its dummy ring. The
# steering and reset switches and the VSS and VINT trunks are on the right.
RAIL_B        = (0.0, 1.0)                 # VDDT, Metal1
ROW_B         = 1.9                        # bottom mirror row, flipped
CASCODE_B     = ROW_B + 16.0
CASCODE_B_TOP = CASCODE_B + 5.0
LANE_Y        = [CASCODE_B_TOP + 0.32 + 0.6 * index for index in range(8)]  # Metal2, 0.3 um
CASCODE_T     = CASCODE_B_TOP + 4.84
ROW_T         = CASCODE_T + 6.0
RAIL_T        = (ROW_T + 15.9, ROW_T + 16.9)
lane = dict(zip(["VCAS_B", "VKB", "VKA", "VSS", "VINT", "VR1", "VCOMP", "VCAS_T"], LANE_Y))

BUS_PITCH = 0.42                           # 0.2 um Metal4 lines, one Via3 wide
bus_names = ([f"A{bit}" for bit in range(6)] + [f"AN{bit}" for bit in range(6)]
             + [f"B{bit}" for bit in range(6)] + [f"BN{bit}" for bit in range(6)]
             + ["BF", "BFN", "VSS", "VDDT"])
BUS_BOTTOM = RAIL_T[1] + 1.22
bus_y = {name: BUS_BOTTOM + BUS_PITCH * index for index, name in enumerate(reversed(bus_names))}

ARRAY_X = 3.0
ARRAY_Y = max(bus_y.values()) + 0.8


# ---------------------------------------------------------------- unit cell
# One capacitor unit with its series switch (VINT to X) and ground switch
# (X to VSS). The pitch is set by TopMetal1: the 2.52 um top plate, the tab
# that carries TopVia1 down beside the plate, and 1.64 um of space (TM1.b).
PITCH_X = 5.93
PITCH_Y = 4.16
SLOTS   = [0.205 + 0.41 * k for k in range(10)]  # gate-line tracks on Metal3
STACK_X, STACK_Y = 4.48, 2.08                    # X node, TopVia1 down to Metal1
PAIR_X, PAIR_Y = 3.7, 1.42                       # lower left of the switch pair
GATE_Y = {"ground": PAIR_Y + 0.405, "series": PAIR_Y + 0.915}
GATE_PAD_X = 3.33
VINT_RAIL = (2.70, 3.00)                         # Metal2, across each row
VSS_RAIL  = (0.00, 0.30)                         # Metal1, across each row

# The shell is everything of a unit but its two switches. A dummy keeps the
# shell and leaves the switches out: with every terminal on VSS they carried
# no current, and as 202 extracted transistors they were a fifth of the
# devices that every whole-circuit time step evaluates.
shell = layout.create_cell("rct_unit_shell")

# capacitor and top-plate tab
place(shell, CAPACITOR, 0.83, 0.83)
rect(shell, "TM1", 3.34, STACK_Y - 0.82, 5.11, STACK_Y + 0.82)
cut(shell, "TV1", STACK_X, STACK_Y)
rect(shell, "M5", STACK_X - 0.31, STACK_Y - 0.31, STACK_X + 0.31, STACK_Y + 0.31)

# Bottom plates join into one Metal5 sheet, with a hole that keeps 0.24 um
# around the X island (M5.e).
rect(shell, "M5", 0, 0, PITCH_X, STACK_Y - 0.55)
rect(shell, "M5", 0, STACK_Y + 0.55, PITCH_X, PITCH_Y)
rect(shell, "M5", 0, 0, 3.93, PITCH_Y)
rect(shell, "M5", 5.03, 0, PITCH_X, PITCH_Y)

# X strap from the shared diffusion up to the island
stack(shell, STACK_X, STACK_Y, "M1", "M5")
rect(shell, "M1", PAIR_X, PAIR_Y + 0.58, STACK_X + 0.145, PAIR_Y + 0.74)
rect(shell, "M1", STACK_X - 0.145, STACK_Y - 0.145, STACK_X + 0.145, STACK_Y + 0.145)

# gate pads of the switch pair, whose gates run horizontally: VSS, ground
# gate, X, series gate, VINT. The gate contacts sit left of the diffusion, their Metal1 0.22 um from the
# source and drain strips (M1.b).
for gate_y in GATE_Y.values():
    rect(shell, "GatPoly", GATE_PAD_X - 0.15, gate_y - 0.065, PAIR_X - 0.18, gate_y + 0.065)
    rect(shell, "GatPoly", GATE_PAD_X - 0.15, gate_y - 0.15, GATE_PAD_X + 0.15, gate_y + 0.15)
    rect(shell, "Cont", GATE_PAD_X - 0.08, gate_y - 0.08, GATE_PAD_X + 0.08, gate_y + 0.08)
    rect(shell, "M1", GATE_PAD_X - 0.15, gate_y - 0.15, GATE_PAD_X + 0.15, gate_y + 0.15)

# VINT contact pad, and the ground side down to the tie and the VSS rail
rect(shell, "M1", PAIR_X, PAIR_Y + 1.09, PAIR_X + 0.5, VINT_RAIL[1])
place(shell, SUB_TIE, 3.56, 0.15)
rect(shell, "M1", PAIR_X, 0.84, PAIR_X + 0.5, PAIR_Y + 0.23)

# switch pair on one diffusion
core = layout.create_cell("rct_unit_core")
place(core, shell, 0, 0)
place(core, NMOS_SWITCH, PAIR_X + 0.5, PAIR_Y, rotation=1)
place(core, NMOS_SWITCH, PAIR_X + 0.5, PAIR_Y + 0.51, rotation=1)

unit = layout.create_cell("rct_unit")
place(unit, core, 0, 0)
cut(unit, "V1", PAIR_X + 0.25, sum(VINT_RAIL) / 2)
for gate_y in GATE_Y.values():
    cut(unit, "V1", GATE_PAD_X, gate_y)

# A dummy ties every terminal to VSS and closes the hole in the Metal5
# sheet, which grounds the sheet through the dummy's own strap.
dummy = layout.create_cell("rct_unit_dummy")
place(dummy, shell, 0, 0)
rect(dummy, "M1", GATE_PAD_X - 0.15, 0.84, PAIR_X + 0.5, VINT_RAIL[1])
rect(dummy, "M1", PAIR_X + 0.5, STACK_Y - 0.145, STACK_X + 0.145, STACK_Y + 0.145)
rect(dummy, "M5", 3.93, STACK_Y - 0.55, 5.03, STACK_Y + 0.55)


# ---------------------------------------------------------------- unit placement
# Banks A and B in columns A B B A, so that each bank is point-symmetric on
# its own. Every bit group, and the fixed units F, sits in pairs mirrored
# through the centre. Bank B's odd fixed unit pairs with its bit 0 unit,
# and -- marks a spare position, drawn as a dummy. Top row first.
#
# Bank A keeps 14 fixed units rather than 47, because VINT's own
# strap across the array (about 0.4 pF) would push the first two phases'
# word below zero. The final word does not depend on bank A's fixed part.
#
# Neighbouring top plates couple by 0.32 fF above and below and 0.18 fF
# beside, and a pair adds to VINT when one plate is on VINT and the other
# grounded. A unit beside a fixed unit therefore adds less when it switches
# in than one beside a dummy. The 7 pairs of fixed units kept in bank A were
# chosen by a local search over this coupling model for the smallest worst
# code step, 0.07 LSB in either SW1 state (doc/placement_coupling.py).
PLACEMENT = """
-- B4 BF A5 -- B2 BF A5 A4 B5 BF -- -- B3 B5 AF
-- BF B5 AF A4 BF B5 -- -- BF B4 -- A3 BF B4 A5
-- B5 BF A5 -- B3 BF A5 A5 B4 B5 A5 A4 B5 BF AF
A5 BF B4 -- A2 BF B5 A3 A4 BF BF A4 -- B5 BF A5
AF B3 BF A3 A5 B2 BF -- AF B3 B5 -- A5 BF B5 --
A3 B4 B4 A5 A5 BF B5 A1 A5 B5 -- A5 -- B4 BF AF
A4 BF B5 A4 -- B5 BF A4 AF B1 BF A5 -- BF B5 A2
A2 B5 BF A0 A5 BF B1 AF A4 BF B5 -- A4 B5 BF A4
AF BF B4 -- A5 -- B5 A5 A1 B5 BF A5 A5 B4 B4 A3
-- B5 BF A5 -- B5 B3 AF -- BF B2 A5 A3 BF B3 AF
A5 BF B5 -- A4 BF BF A4 A3 B5 BF A2 -- B4 BF A5
AF B0 B5 A4 A5 B5 B4 A5 A5 BF B3 -- A5 BF B5 --
A5 B4 BF A3 -- B4 BF -- -- B5 BF A4 AF B5 BF --
AF B5 B3 -- -- BF B5 A4 A5 BF B2 -- A5 BF B4 --
"""
table = [row.split() for row in PLACEMENT.strip().splitlines()]
ROWS, COLUMNS = len(table), len(table[0])

# Tracks of a column, left to right: the bit of 0 to 2 that the column and
# its mirror image hold, bits 3 to 5, then the fixed units. A column with
# none of bits 0 to 2 still carries bit 0, untapped, so that every unit
# sees the same ten tracks.
def column_lines(column):
    tokens = {row[column] for row in table} | {row[COLUMNS - 1 - column] for row in table}
    bank = next(token[0] for token in tokens if token != "--")
    small = sorted({token[1] for token in tokens if token[1] in "012"}) or ["0"]
    if len(small) > 1:
        raise ValueError(f"column {column} holds bits {small} of 0 to 2; its tracks take one")
    lines = [name for bit in small + ["3", "4", "5"] for name in (f"{bank}{bit}", f"{bank}N{bit}")]
    return lines + (["VDDT", "VSS"] if bank == "A" else ["BF", "BFN"])


def gate_lines(token):
    """Series and ground gate of a unit. Bank A's fixed units are always on."""
    if token == "AF":
        return "VDDT", "VSS"
    if token == "BF":
        return "BF", "BFN"
    return token, f"{token[0]}N{token[1]}"


RING_COLUMNS, RING_ROWS = COLUMNS + 2, ROWS + 2
ARRAY_WIDTH, ARRAY_HEIGHT = RING_COLUMNS * PITCH_X, RING_ROWS * PITCH_Y


def cell_origin(row, column):
    """Ring coordinates: row 0 and column 0 are the dummy ring."""
    return ARRAY_X + column * PITCH_X, ARRAY_Y + row * PITCH_Y


# trunks and the right-hand column of switches
VSS_LEFT   = (ARRAY_X - 1.4, ARRAY_X - 0.4)
VSS_RIGHT  = (ARRAY_X + ARRAY_WIDTH + 0.4, ARRAY_X + ARRAY_WIDTH + 1.4)
VINT_TRUNK = (ARRAY_X + ARRAY_WIDTH + 2.0, ARRAY_X + ARRAY_WIDTH + 3.0)
BUS_LEFT   = ARRAY_X - 0.6
BUS_RIGHT  = ARRAY_X + ARRAY_WIDTH - PITCH_X
RESET_Y    = 4.0

for row in range(RING_ROWS):
    for column in range(RING_COLUMNS):
        inner = 0 < row < RING_ROWS - 1 and 0 < column < RING_COLUMNS - 1
        token = table[RING_ROWS - 2 - row][column - 1] if inner else "--"
        place(top, unit if token != "--" else dummy, *cell_origin(row, column))


# ---------------------------------------------------------------- gate lines
# Metal3 tracks run down each column to their Metal4 bus below the array;
# each unit reaches its two tracks with Metal2 stubs. A stub is at least
# 0.75 um long for the 0.144 um2 minimum area of Metal2.
for column in range(COLUMNS):
    lines = column_lines(column)
    x0, _ = cell_origin(0, column + 1)
    for slot, name in zip(SLOTS, lines):
        rect(top, "M3", x0 + slot - 0.1, bus_y[name] - 0.145, x0 + slot + 0.1, ARRAY_Y + ARRAY_HEIGHT)
        cut(top, "V3", x0 + slot, bus_y[name])
    for index, token in enumerate(row[column] for row in table):
        if token == "--":
            continue
        _, y0 = cell_origin(RING_ROWS - 2 - index, column + 1)
        for gate, name in zip(("series", "ground"), gate_lines(token)):
            track = x0 + SLOTS[lines.index(name)]
            pad = x0 + GATE_PAD_X
            y = y0 + GATE_Y[gate]
            left = min(track - 0.145, pad + 0.145 - 0.75)
            right = max(track + 0.145, pad + 0.145)
            rect(top, "M2", left, y - 0.1, right, y + 0.1)
            cut(top, "V2", track, y)

for name, y in bus_y.items():
    rect(top, "M4", BUS_LEFT, y - 0.1, BUS_RIGHT, y + 0.1)
    if name not in ("VSS", "VDDT"):
        label(name, "M4", BUS_LEFT + 0.1, y)

stack(top, sum(VSS_LEFT) / 2, bus_y["VSS"], "M1", "M4")
rect(top, "M4", VSS_LEFT[0], bus_y["VSS"] - 0.1, BUS_LEFT, bus_y["VSS"] + 0.1)


# ---------------------------------------------------------------- array rails and trunks
# VSS on Metal1 across every row to a trunk on each side. VINT on Metal2
# across the inner rows to a Metal3 trunk on the right, which also takes
# the mirror's VINT lane and the reset switch.
for row in range(RING_ROWS):
    _, y0 = cell_origin(row, 0)
    rect(top, "M1", VSS_LEFT[0], y0 + VSS_RAIL[0], VSS_RIGHT[1], y0 + VSS_RAIL[1])
    if 0 < row < RING_ROWS - 1:
        rect(top, "M2", ARRAY_X, y0 + VINT_RAIL[0], VINT_TRUNK[1], y0 + VINT_RAIL[1])
        for x in (VINT_TRUNK[0] + 0.25, VINT_TRUNK[0] + 0.75):
            cut(top, "V2", x, y0 + sum(VINT_RAIL) / 2)

rect(top, "M1", VSS_LEFT[0], bus_y["VSS"] - 0.3, VSS_LEFT[1], ARRAY_Y + ARRAY_HEIGHT)
rect(top, "M1", VSS_RIGHT[0], RESET_Y, VSS_RIGHT[1], ARRAY_Y + ARRAY_HEIGHT)
rect(top, "M3", VINT_TRUNK[0], RESET_Y + 6.15, VINT_TRUNK[1], ARRAY_Y + ARRAY_HEIGHT - PITCH_Y)
label("VSS", "M1", sum(VSS_LEFT) / 2, ARRAY_Y + 0.15)
label("VINT", "M3", sum(VINT_TRUNK) / 2, lane["VINT"])


# ---------------------------------------------------------------- mirror rows
# Two rows of five 15/15 PMOS, common-centroid in both directions. Each
# cascode sits in the band between the rows, in line with its mirror device.
#   top row     P2 R  P1 R  P2
#   bottom row  R  P2 P3 P2 R
TOP_ROW    = ["P2", "R", "P1", "R", "P2"]
BOTTOM_ROW = ["R", "P2", "P3", "P2", "R"]
OUTPUT_LANE = {"R": "VR1", "P2": "VCOMP", "P1": "VINT", "P3": "VINT"}

MIRROR_PITCH = 18.68                       # 15.68 um device, 1 um tie, 1 um each side
MIRROR_X = ARRAY_X + 6.0
column_x = [MIRROR_X + MIRROR_PITCH * index for index in range(5)]
tie_x = [MIRROR_X - 2.0 + MIRROR_PITCH * index for index in range(6)]
MIRROR_LEFT  = tie_x[0] - 0.5
MIRROR_RIGHT = tie_x[5] + 1.5
SWITCH_X     = tie_x[5] + 2.1
WELL_RIGHT   = SWITCH_X + 2.0
SWITCH_N_X   = WELL_RIGHT + 1.5
VG_X, VCAS_X, LANE_LEFT = ARRAY_X + 0.5, ARRAY_X + 2.5, ARRAY_X + 2.0

# The rows keep 1 um from the cascodes, so that each tie's buried layer
# stays 0.5 um from their P+ (NBL.f) and the pSD edges do not meet.
rect(top, "NWell", MIRROR_LEFT - 0.5, RAIL_B[0] - 0.5, WELL_RIGHT, RAIL_T[1] + 0.5)


def mirror_device(x, inner, flipped):
    """A 15/15 PMOS whose active edge at inner faces the cascodes; its gate
    contacts run along the outer edge, with Metal2 vias for the VG rail."""
    sign = -1 if flipped else 1
    edge = inner + 15.0 * sign
    place(top, MIRROR, x, inner, mirror=flipped)
    rect(top, "GatPoly", x + 0.34, edge, x + 15.34, edge + 0.53 * sign)
    for index in range(44):
        contact_x = x + 0.41 + 0.34 * index
        rect(top, "Cont", contact_x, edge + 0.30 * sign, contact_x + 0.16, edge + 0.46 * sign)
    rect(top, "M1", x + 0.34, edge + 0.25 * sign, x + 15.34, edge + 0.51 * sign)
    for index in range(15):
        cut(top, "V1", x + 0.84 + index, edge + 0.38 * sign)


for index, x in enumerate(column_x):
    mirror_device(x, ROW_T, False)
    mirror_device(x, ROW_B + 15.0, True)

    # drains straight into the cascode sources, sources to the tie on the left
    rect(top, "M1", x + 15.45, CASCODE_T + 5.0, x + 15.61, ROW_T)
    rect(top, "M1", x + 15.45, ROW_B + 15.0, x + 15.61, CASCODE_B)
    for y in (ROW_T, ROW_B):
        rect(top, "M1", tie_x[index] + 0.5, y, x + 0.23, y + 15.0)

for x in tie_x:
    for y in (ROW_T, ROW_B):
        place(top, WELL_TIE, x, y)
    rect(top, "M1", x + 0.08, ROW_T + 14.0, x + 0.92, RAIL_T[1])
    rect(top, "M1", x + 0.08, RAIL_B[0], x + 0.92, ROW_B + 1.0)

# VDDT rails, joined through the band at the first tie and fed from the bus
for rail in (RAIL_T, RAIL_B):
    rect(top, "M1", MIRROR_LEFT, rail[0], MIRROR_RIGHT, rail[1])
rect(top, "M1", tie_x[0] + 0.08, RAIL_B[0], tie_x[0] + 0.92, RAIL_T[1])
for x in tie_x:
    rect(top, "M4", x, RAIL_T[0], x + 1.0, bus_y["VDDT"] + 0.1)
    stack(top, x + 0.5, sum(RAIL_T) / 2, "M1", "M4")
label("VDDT", "M1", MIRROR_LEFT + 0.5, sum(RAIL_T) / 2)

# VG rails on Metal2, joined at the left by Metal3
vg_rails = (ROW_T + 15.38, ROW_B - 0.38)
for y in vg_rails:
    rect(top, "M2", VG_X - 0.5, y - 0.15, column_x[-1] + 15.34, y + 0.15)
    stack(top, VG_X, y, "M2", "M3")
rect(top, "M3", VG_X - 0.5, vg_rails[1] - 0.25, VG_X + 0.5, vg_rails[0] + 0.25)
label("VG", "M3", VG_X, sum(vg_rails) / 2)


# ---------------------------------------------------------------- cascodes
def cascode(x, y, side):
    """A 5/1 PMOS with its gate contacts toward the lanes, above it for
    side +1 and below for -1. Returns the centre of its gate pad."""
    edge = y + 5.0 if side > 0 else y
    place(top, CASCODE, x, y)
    rect(top, "GatPoly", x + 0.34, edge + 0.18 * side, x + 1.34, edge + 0.47 * side)
    for contact_x in (0.41, 0.75, 1.09):
        rect(top, "Cont", x + contact_x, edge + 0.24 * side, x + contact_x + 0.16, edge + 0.40 * side)
    rect(top, "M1", x + 0.34, edge + 0.19 * side, x + 1.34, edge + 0.45 * side)
    return x + 0.84, edge + 0.32 * side


def drop(x, start, lane_y):
    """Metal1 from a cascode drain to its lane, with the via."""
    rect(top, "M1", x, min(start, lane_y - 0.15), x + 0.3, max(start, lane_y + 0.15))
    cut(top, "V1", x + 0.15, lane_y)


for x, upper, lower in zip(column_x, TOP_ROW, BOTTOM_ROW):
    cut(top, "V1", *cascode(x + 15.38, CASCODE_T, -1))
    rect(top, "M1", x + 16.83, CASCODE_T, x + 17.6, CASCODE_T + 0.4)
    drop(x + 17.3, CASCODE_T + 0.4, lane[OUTPUT_LANE[upper]])

    gate_x, gate_y = cascode(x + 15.38, CASCODE_B, +1)
    rect(top, "M1", x + 16.83, CASCODE_B_TOP - 0.4, x + 18.3, CASCODE_B_TOP)
    drop(x + 18.0, CASCODE_B_TOP - 0.4, lane[OUTPUT_LANE[lower]])
    if lower != "P3":
        cut(top, "V1", gate_x, gate_y)
        continue

    # The redundant leg has two cascodes on one source: MK3A to VINT with
    # gate VKA, and MK3B to VSS with gate VKB.
    rect(top, "M1", gate_x - 0.15, gate_y - 0.13, gate_x + 0.15, lane["VKA"] + 0.15)
    cut(top, "V1", gate_x, lane["VKA"])
    gate_x, gate_y = cascode(x + 14.0, CASCODE_B, +1)
    rect(top, "M1", gate_x - 0.15, gate_y - 0.13, gate_x + 0.15, lane["VKB"] + 0.15)
    cut(top, "V1", gate_x, lane["VKB"])
    rect(top, "M1", x + 13.4, CASCODE_B_TOP - 0.4, x + 14.23, CASCODE_B_TOP)
    drop(x + 13.4, CASCODE_B_TOP - 0.4, lane["VSS"])

# The four units of the reference leg share one cascode node (NSR), and so do
# those of the comparison leg (NS2): Metal2 along both cascode rows, joined
# at the left by Metal3.
SHARED = {"R": (1.5, ARRAY_X + 3.6), "P2": (3.5, ARRAY_X + 4.4)}
for group, (offset, strap_x) in SHARED.items():
    for row_y, groups in ((CASCODE_T, TOP_ROW), (CASCODE_B, BOTTOM_ROW)):
        y = row_y + offset
        rect(top, "M2", strap_x - 0.2, y - 0.15, column_x[-1] + 15.8, y + 0.15)
        stack(top, strap_x, y, "M2", "M3")
        for x, member in zip(column_x, groups):
            if member == group:
                rect(top, "M1", x + 15.425, y - 0.145, x + 15.635, y + 0.145)
                cut(top, "V1", x + 15.53, y)
    rect(top, "M3", strap_x - 0.2, CASCODE_B + offset - 0.2, strap_x + 0.2, CASCODE_T + offset + 0.2)

# lanes on Metal2 between the cascode rows
lane_right = {"VCAS_B": SWITCH_X + 4.6, "VCAS_T": SWITCH_X + 4.6, "VKB": SWITCH_X + 2.9,
              "VKA": SWITCH_X + 2.1, "VSS": VSS_RIGHT[1], "VINT": VINT_TRUNK[1],
              "VR1": column_x[-1] + 18.6, "VCOMP": column_x[-1] + 18.6}
for name, y in lane.items():
    left = VCAS_X - 0.5 if name.startswith("VCAS") else LANE_LEFT
    rect(top, "M2", left, y - 0.15, lane_right[name], y + 0.15)
for name in ("VCAS_B", "VCAS_T"):
    stack(top, VCAS_X, lane[name], "M2", "M3")
rect(top, "M3", VCAS_X - 0.5, lane["VCAS_B"] - 0.25, VCAS_X + 0.5, lane["VCAS_T"] + 0.25)
cut(top, "V1", sum(VSS_RIGHT) / 2, lane["VSS"])
for x in (VINT_TRUNK[0] + 0.25, VINT_TRUNK[0] + 0.75):
    cut(top, "V2", x, lane["VINT"])
label("VCAS", "M3", VCAS_X, lane["VINT"])
label("VR1", "M2", LANE_LEFT + 0.3, lane["VR1"])
label("VCOMP", "M2", LANE_LEFT + 0.3, lane["VCOMP"])


# ---------------------------------------------------------------- steering and reset switches
# SW1 high turns MK3A on through VKA = VCAS, SW1 low pulls VKA to VDDT; VKB
# follows SW1N. The PMOS sit in the mirror's well, the NMOS 1.5 um outside.
def small_switch(device, x, y):
    """A 1 um switch with its gate contact above the device."""
    place(top, device, x, y)
    rect(top, "GatPoly", x + 0.34, y + 1.18, x + 0.47, y + 1.23)
    rect(top, "GatPoly", x + 0.255, y + 1.23, x + 0.555, y + 1.53)
    rect(top, "Cont", x + 0.325, y + 1.30, x + 0.485, y + 1.46)
    rect(top, "M1", x + 0.255, y + 1.23, x + 0.555, y + 1.53)


for y, drain, gate in ((ROW_T + 8.0, "VKA", "SW1"), (ROW_T + 3.0, "VKB", "SW1N")):
    small_switch(STEER_P, SWITCH_X, y)
    small_switch(STEER_N, SWITCH_N_X, y)
    rect(top, "M1", SWITCH_X + 0.255, y + 1.23, SWITCH_N_X + 0.555, y + 1.53)
    label(gate, "M1", SWITCH_X + 1.5, y + 1.38)

    # common drain down to its lane, PMOS source to the last tie
    rect(top, "M1", SWITCH_X + 0.58, y + 0.35, SWITCH_N_X + 0.23, y + 0.65)
    rect(top, "M1", tie_x[5] + 0.5, y, SWITCH_X + 0.23, y + 1.0)
    drain_x = lane_right[drain] - 0.5
    stack(top, drain_x, y + 0.5, "M1", "M3")
    rect(top, "M3", drain_x - 0.2, lane[drain] - 0.2, drain_x + 0.2, y + 0.7)
    cut(top, "V2", drain_x, lane[drain])

    # NMOS source to VCAS
    rect(top, "M1", SWITCH_N_X + 0.58, y + 0.3, SWITCH_N_X + 0.855, y + 0.7)
    stack(top, SWITCH_N_X + 0.7, y + 0.5, "M1", "M3")

vcas_x = SWITCH_N_X + 0.7
rect(top, "M3", vcas_x - 0.2, lane["VCAS_B"] - 0.2, vcas_x + 0.2, ROW_T + 8.7)
for name in ("VCAS_B", "VCAS_T"):
    cut(top, "V2", vcas_x, lane[name])

# substrate ties for the NMOS, on the right VSS trunk
for y in (ROW_T + 5.5, 10.0):
    place(top, SUB_TIE, VSS_RIGHT[0] - 1.5, y)
    rect(top, "M1", VSS_RIGHT[0] - 1.36, y + 0.14, VSS_RIGHT[0], y + 0.64)

# reset switch, VINT to VSS, gate contact below
RESET_X = SWITCH_N_X
place(top, RESET, RESET_X, RESET_Y)
rect(top, "GatPoly", RESET_X + 0.34, RESET_Y - 0.23, RESET_X + 0.47, RESET_Y - 0.18)
rect(top, "GatPoly", RESET_X + 0.255, RESET_Y - 0.53, RESET_X + 0.555, RESET_Y - 0.23)
rect(top, "Cont", RESET_X + 0.325, RESET_Y - 0.46, RESET_X + 0.485, RESET_Y - 0.30)
rect(top, "M1", RESET_X - 1.5, RESET_Y - 0.53, RESET_X + 0.555, RESET_Y - 0.23)
label("RSTI", "M1", RESET_X - 1.0, RESET_Y - 0.38)
rect(top, "M1", RESET_X + 0.58, RESET_Y + 1.0, VSS_RIGHT[0], RESET_Y + 5.0)
rect(top, "M1", RESET_X + 0.07, RESET_Y + 6.0, RESET_X + 0.23, RESET_Y + 6.55)
rect(top, "M1", RESET_X - 0.05, RESET_Y + 6.25, RESET_X + 0.25, RESET_Y + 6.55)
cut(top, "V1", RESET_X + 0.1, RESET_Y + 6.4)
rect(top, "M2", RESET_X - 0.05, RESET_Y + 6.25, VINT_TRUNK[1], RESET_Y + 6.55)
for x in (VINT_TRUNK[0] + 0.25, VINT_TRUNK[0] + 0.75):
    cut(top, "V2", x, RESET_Y + 6.4)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
