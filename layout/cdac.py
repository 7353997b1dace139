#!/usr/bin/env python3
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
from cdac_netlist import BRIDGE_UM, MAIN, QUARTER_UM, SUB, TRIM, UNIT_UM  # noqa: E402

LAYER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
         "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
         "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
         "via3": (70, 44), "m4": (71, 20), "capm": (89, 44)}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m4": (71, 5)}

# common centroid about the centre unit; None is a dummy
MAIN_GRID = [[8, 7, 8, 6, 8, 7, 8, 5, 8, 7, 8, 6, 8, 7, 8]]
SUB_GRID = [[None, 4, 4, 3, 4, 4, None],
            [4, 4, 3, 2, 3, 4, 4],
            [3, 2, 1, 0, 1, 2, 3],
            [4, 4, 3, 2, 3, 4, 4],
            [None, 4, 4, 3, 4, 4, None]]
# trim column, top to bottom inside its ring: bit 2's pairs share a plate, bit 0 at the centre
TRIM_COLUMN = [None, 2, 2, 1, 0, 1, 2, 2, None]

PITCH = UNIT_UM + 2.0        # capm 2 um apart: 1.5 um from a foreign m3 plate
TRIM_PITCH = QUARTER_UM + 1.48   # capm 1.34 um from a foreign m3 plate, the least magic allows
TRIM_GAP = 1.6               # channels beside the trim plates: SUB on the left, exits on the right
MARGIN = 0.5                 # m3 beyond capm: room for the via2
STRAP = 0.4                  # magic couples any m4 over a capm to the m3 below: keep it narrow
QUARTER_STRAP = 0.36         # 0.3 um clear of the dummies' jumpers in a 1.93 um capm
EDGE = 0.14                  # m3 round a trim capm, the least allowed: its area is trim-node parasitic
SPINE_X = -21.0              # SUB spine, 2 um outside the ring
SUB_X, SUB_Y = SPINE_X - 4.5 - 8 * PITCH, 0.0       # top-left ring dummy
MAIN_Y = SUB_Y + 3 * PITCH
BRIDGE_X, BRIDGE_Y = SPINE_X - 1.5, MAIN_Y - PITCH  # main row, past its ring
MAIN_X = BRIDGE_X - 5.95 - 16 * PITCH    # bridge capm 1.4 um from the last dummy plate
BUS_PITCH = 0.8
VSS_Y = -43.8
TRIM_Y = -18.0               # centre of the trim column
TRIM_RIGHT = -4.3            # ring's right column, 1.2 um clear of the reset drain's m3
TRIM_STEP = QUARTER_UM + 2 * EDGE + TRIM_GAP
SUB_LINE_Y = TRIM_Y + 4 * TRIM_PITCH + 2.6  # SUB in m4 above the trim ring
# switch pairs by trim bit: the level where the node leaves the ring, and whether the pfet is on
# top; nfet and pfet drains face each other across the well edge there
PAIRS = {1: (TRIM_Y + TRIM_PITCH / 2, True), 0: (TRIM_Y - TRIM_PITCH / 2, False),
         2: (TRIM_Y - 2.5 * TRIM_PITCH, True)}
RESET_Y = TRIM_Y + 4.6
NTAP_Y = {"upper": TRIM_Y + 3.6, "lower": TRIM_Y - 5.1}
PTAP_Y = (TRIM_Y, TRIM_Y - 10.2)
GATE_X = 2.0                 # inner edge of the diffusion
VSS_RAIL = (-1.3, -1.0)
VREF_RAIL = (-0.8, -0.5)
TAP_X = -1.65                # n-taps and the reset drain's via stack, clear of the rails


def snap(value):
    return round(value / 0.005) * 0.005


class Side:
    # P as drawn, N its mirror image about x = 0

    def __init__(self, cell, side):
        self.cell, self.side, self.sign = cell, side, -1 if side == "N" else 1

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(self.sign * x0), snap(self.sign * x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, name, x, y):
        self.cell.add(gdstk.Label(name, (snap(self.sign * x), snap(y)), layer=TEXT[layer][0],
                                  texttype=TEXT[layer][1]))


class Frame:
    # (u, v) from the top-left ring dummy

    def __init__(self, side, x, y):
        self.side, self.x, self.y = side, x, y

    def box(self, layer, u0, v0, u1, v1):
        self.side.box(layer, self.x + u0, self.y + v0, self.x + u1, self.y + v1)

    def square(self, layer, u, v, half):
        self.box(layer, u - half, v - half, u + half, v + half)


def array(d, grid, pitch, size, strap, strap_end, exit_up, track_end, slots=None):
    rows, cols = len(grid) + 2, len(grid[0]) + 2
    half = size / 2
    bits = {(r, c): grid[r - 1][c - 1] if 0 < r < rows - 1 and 0 < c < cols - 1 else None
            for r in range(rows) for c in range(cols)}
    dummy = {key for key, bit in bits.items() if bit is None}
    jumper = half - 0.3
    cut = (-0.3, 0.3) if size > 3 else (0.0,)
    for (r, c), bit in bits.items():
        u, v = pitch * c, -pitch * r
        d.square("capm", u, v, half)
        d.square("m3", u, v, half + MARGIN)
        if bit is not None:
            for du in cut:
                d.square("via3", u + du, v, 0.1)
            d.square("via2", u + (slots or {}).get(bit, 0.0), v - half - 0.3, 0.1)
            continue
        if (r, c + 1) in dummy:
            d.box("m3", u + half + MARGIN, v - half, u + pitch - half - MARGIN, v + half)
        if (r + 1, c) in dummy:
            d.box("m3", u - half, v - pitch + half + MARGIN, u + half, v - half - MARGIN)
        # dummy capm to its ring: via3, m4 jumper, via3 on the link
        for dr, dc in ((-1, 0), (1, 0), (0, 1), (0, -1)):
            if (r + dr, c + dc) in dummy:
                break
        start = (u + (jumper if dc >= 0 else -jumper), v + (jumper if dr <= 0 else -jumper))
        end = (start[0], v - dr * pitch / 2) if dr else (u + dc * pitch / 2, start[1])
        for point in (start, end):
            d.square("via3", *point, 0.1)
        d.box("m4", min(start[0], end[0]) - 0.165, min(start[1], end[1]) - 0.165,
              max(start[0], end[0]) + 0.165, max(start[1], end[1]) + 0.165)
    for r in range(1, rows - 1):
        first = min(c for c in range(cols) if bits[r, c] is not None)
        d.box("m4", pitch * first - half - MARGIN, -pitch * r - strap / 2, strap_end, -pitch * r + strap / 2)
    tracks = {}
    for c in range(1, cols - 1):
        column = {}
        for r in range(1, rows - 1):
            if bits[r, c] is not None:
                column.setdefault(bits[r, c], []).append(-pitch * r - half - 0.3)
        for bit, vs in column.items():
            u = pitch * c + (slots or {}).get(bit, 0.0)
            start = min(vs) - 0.2 if exit_up else max(vs) + 0.2
            d.box("m2", u - 0.15, start, u + 0.15, track_end[bit] + (0.175 if exit_up else -0.175))
            d.square("via1", u, track_end[bit], 0.075)
            tracks.setdefault(bit, []).append(u)
    return tracks


def bus(d, name, xs, y):
    d.box("m1", min(xs) - 0.3, y - 0.175, max(xs) + 0.3, y + 0.175)
    d.text("m1", name, min(xs), y)


def bridge(d, side):
    # magic counts SUB's m4 over the capm as coupling to the TOP plate below, so SUB leaves
    # through one cut at the capm's lower corner over a 0.14 um margin, 3.5 um from TOP's m4
    x, y, size = BRIDGE_X, BRIDGE_Y, BRIDGE_UM
    # drawn from a corner on the grid, so that a size in 0.005 um steps comes out exact
    left, bottom = snap(x - size / 2), snap(y - size / 2)
    d.box("capm", left, bottom, left + size, bottom + size)
    d.box("m3", left - MARGIN, bottom - 0.14, left + size + MARGIN, bottom + size + MARGIN)
    d.square("via3", left - 0.3, y, 0.1)
    d.square("via3", SPINE_X, bottom + 0.24, 0.1)
    d.box("m4", SPINE_X - QUARTER_STRAP / 2, SUB_Y - PITCH, SPINE_X + QUARTER_STRAP / 2, bottom + 0.405)
    d.text("m4", f"SUB{side}", SPINE_X, SUB_Y - PITCH)


def fet(d, y, w, pmos, drain_up, rail):
    # gate along x, source to its rail, drain contact left for the pair's link
    left, right = -GATE_X - w, -GATE_X
    centre, s = (left + right) / 2, 1 if drain_up else -1
    d.box("diff", left, y - 0.365, right, y + 0.365)
    d.box("psdm" if pmos else "nsdm", left - 0.125, y - 0.49, right + 0.125, y + 0.49)
    d.box("poly", left - 0.13, y - 0.075, 0, y + 0.075)
    for sign in (-1, 1):
        d.box("licon", centre - 0.085, y + sign * 0.13, centre + 0.085, y + sign * 0.30)
    d.box("li", centre - 0.165, y - s * 0.30, rail[1], y - s * 0.13)
    d.box("mcon", rail[0] + 0.065, y - s * 0.30, rail[1] - 0.065, y - s * 0.13)
    return centre


def pair(d, side, bit, level, pmos_above):
    # drains face each other 0.52 um apart across the well edge: one short li link
    upper = fet(d, level + 0.625, 0.42, pmos_above, False, VREF_RAIL if pmos_above else VSS_RAIL)
    fet(d, level - 0.625, 0.42, not pmos_above, True, VSS_RAIL if pmos_above else VREF_RAIL)
    d.box("li", upper - 0.085, level - 0.575, upper + 0.085, level + 0.575)
    d.square("mcon", upper, level, 0.085)
    d.square("m1", upper, level, 0.16)
    d.square("via1", upper, level, 0.075)
    d.square("m2", upper, level, 0.16)
    d.text("m2", f"T{side}{bit}", upper, level)


def tap(d, y, pmos_well):
    # a p-tap sits under the VSS rail; an n-tap beside it, to VDD in m2
    x = TAP_X if pmos_well else sum(VSS_RAIL) / 2
    d.box("tap", x - 0.35, y - 0.25, x + 0.35, y + 0.25)
    d.box("nsdm" if pmos_well else "psdm", x - 0.475, y - 0.375, x + 0.475, y + 0.375)
    d.square("licon", x, y, 0.085)
    d.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    d.square("mcon", x, y, 0.085)
    if pmos_well:
        d.square("m1", x, y, 0.16)
        d.square("via1", x, y, 0.075)
        d.box("m2", x - 0.16, y - 0.16, 0, y + 0.16)


def gate_contact(d, name, y):
    d.box("poly", -0.165, y - 0.135, 0.165, y + 0.135)
    d.square("licon", 0, y, 0.085)
    d.square("npc", 0, y, 0.185)
    d.box("li", -0.085, y - 0.175, 0.085, y + 0.175)
    d.square("mcon", 0, y, 0.085)
    d.square("m1", 0, y, 0.145)
    d.text("m1", name, 0, y)


def switches(d, side):
    for bit, (level, pmos_above) in PAIRS.items():
        pair(d, side, bit, level, pmos_above)
    # sub-plate reset: drain up to SUB through a via stack 1.3 um clear of the ring's plates
    centre = fet(d, RESET_Y, 0.84, True, True, VREF_RAIL)
    y = RESET_Y + 0.215
    d.box("li", centre - 0.165, y - 0.085, TAP_X + 0.165, y + 0.085)
    d.square("mcon", TAP_X, y, 0.085)
    d.square("m1", TAP_X, y, 0.16)
    d.square("via1", TAP_X, y, 0.075)
    d.square("m2", TAP_X, y, 0.185)
    d.square("via2", TAP_X, y, 0.1)
    d.square("m3", TAP_X, y, 0.25)
    d.square("via3", TAP_X, y, 0.1)
    d.box("m4", TAP_X - 0.18, y - 0.18, TAP_X + 0.18, SUB_LINE_Y + 0.18)
    for y in PTAP_Y:
        tap(d, y, False)
    for y in NTAP_Y.values():
        tap(d, y, True)
    # wells: pair 1's pfet with the reset above, pairs 0 and 2's pfets below
    upper, lower = PAIRS[1][0] + 0.08, PAIRS[2][0] + 0.08
    d.box("nwell", -3.1, upper, 0, RESET_Y + 0.6)
    d.box("nwell", -3.1, lower, 0, PAIRS[0][0] - 0.08)
    # rails: VSS outer, down to its bus; VREF inner, across to N; VDD in m2 down the middle
    d.box("m1", VSS_RAIL[0], VSS_Y, VSS_RAIL[1], PAIRS[1][0] - 0.6)
    d.box("m1", VREF_RAIL[0], PAIRS[2][0] + 0.65, VREF_RAIL[1], RESET_Y - 0.1)
    d.box("m1", VREF_RAIL[0], NTAP_Y["upper"] - 0.15, 0, NTAP_Y["upper"] + 0.15)
    d.box("m2", -0.15, NTAP_Y["lower"], 0, NTAP_Y["upper"])


def main_array(d, side):
    frame = Frame(d, MAIN_X, MAIN_Y)
    buses = {bit: 2.5 + 1.1 + BUS_PITCH * i for i, bit in enumerate(MAIN)}
    end = snap(BRIDGE_X - BRIDGE_UM / 2) - 0.3 + 0.165 - MAIN_X
    tracks = array(frame, MAIN_GRID, PITCH, UNIT_UM, STRAP, end, True, buses)
    for bit, us in tracks.items():
        bus(d, f"B{side}{bit}", [MAIN_X + u for u in us], MAIN_Y + buses[bit])
    d.text("m4", f"TOP{side}", MAIN_X + 8 * PITCH, MAIN_Y - PITCH)


def sub_array(d, side):
    frame = Frame(d, SUB_X, SUB_Y)
    buses = {bit: -6 * PITCH - 2.5 - 1.1 - BUS_PITCH * i for i, bit in enumerate(SUB)}
    slots = {4: -1.2, 3: -0.6, 2: 0.0, 1: 0.6, 0: 1.2}
    tracks = array(frame, SUB_GRID, PITCH, UNIT_UM, STRAP, SPINE_X - SUB_X + STRAP / 2, False, buses, slots)
    for bit, us in tracks.items():
        bus(d, f"B{side}{bit}", [SUB_X + u for u in us], SUB_Y + buses[bit])
    # spine outside the ring; over the trim ring on to the reset switch
    d.box("m4", SPINE_X - QUARTER_STRAP / 2, SUB_Y - 5 * PITCH - STRAP / 2,
          SPINE_X + QUARTER_STRAP / 2, SUB_Y - PITCH)
    d.box("m4", SPINE_X, SUB_LINE_Y - 0.18, TAP_X + 0.18, SUB_LINE_Y + 0.18)


def level(slot):
    return TRIM_Y + (4 - slot) * TRIM_PITCH


def trim_bank(d, side):
    # a column inside a ring of dummies; each trim node is wired in m4 over the plates and leaves
    # in m2, and no trim wire crosses bare substrate or a VSS plate where it can avoid it
    half, plate = QUARTER_UM / 2, QUARTER_UM / 2 + EDGE
    middle, left = TRIM_RIGHT - TRIM_STEP, TRIM_RIGHT - 2 * TRIM_STEP
    ring = [(x, k) for x in (left, TRIM_RIGHT) for k in range(9)] + [(middle, 0), (middle, 8)]
    for x, k in ring:
        y = level(k)
        d.square("capm", x, y, half)
        d.square("m3", x, y, plate)
        # capm to the ring: via3, m4 jumper, via3 on the link, on the ring's outer side
        if x == middle:
            start = (x + half - 0.3, y + (half - 0.3 if k == 0 else 0.3 - half))
            end = (x + TRIM_STEP / 2, start[1])
        else:
            dx = 0.3 - half if x == left else half - 0.3
            up = 1 if k == 8 else -1
            start, end = (x + dx, y + up * (half - 0.3)), (x + dx, y + up * TRIM_PITCH / 2)
        for point in (start, end):
            d.square("via3", *point, 0.1)
        d.box("m4", min(start[0], end[0]) - 0.165, min(start[1], end[1]) - 0.165,
              max(start[0], end[0]) + 0.165, max(start[1], end[1]) + 0.165)
    # links 0.5 um wide on the outer side: the trim exits pass under 0.5 um of VSS, not 1.93
    for x, outer in ((left, -1), (TRIM_RIGHT, 1)):
        for k in range(8):
            d.box("m3", x + outer * half, level(k + 1) + plate, x + outer * (half - 0.5), level(k) - plate)
    for k, outer in ((0, 1), (8, -1)):
        y = level(k) + outer * half
        for x in (left, middle):
            d.box("m3", x + plate, y, x + TRIM_STEP - plate, y - outer * 0.5)
    # ring to the VSS bus
    x, y = middle + TRIM_STEP / 2 + 0.5, level(8) + 0.25 - half
    d.square("via2", x, y, 0.1)
    d.box("m2", x - 0.15, VSS_Y - 0.2, x + 0.15, y + 0.2)
    d.square("via1", x, VSS_Y, 0.075)

    # trim units; bit 2's pairs share one plate; SUB from the left channel onto each capm
    channel_left, channel_right = middle - plate - TRIM_GAP / 2, middle + plate + TRIM_GAP / 2
    for k, bit in enumerate(TRIM_COLUMN):
        if bit is not None:
            d.square("capm", middle, level(k), half)
            d.square("m3", middle, level(k), plate)
            d.square("via3", middle - 0.7, level(k), 0.1)
            d.box("m4", channel_left - 0.18, level(k) - 0.165, middle - 0.535, level(k) + 0.165)
    for k in (1, 6):
        d.box("m3", middle - plate, level(k + 1) - plate, middle + plate, level(k) + plate)
    d.box("m4", channel_left - 0.18, level(7) - 0.165, channel_left + 0.18, SUB_LINE_Y)

    # bit 2: m4 over the column's centre between the pairs' shared plates, out in m2 under its own
    x, top, bottom = middle + 0.045, level(1.5), level(6.5)
    for y in (top, bottom):
        d.square("via3", x, y, 0.1)
    d.box("m4", x - 0.165, bottom - 0.165, x + 0.165, top + 0.165)
    d.square("via2", x, bottom, 0.1)
    d.box("m2", x - 0.185, bottom - 0.14, x + 0.185, bottom + 0.14)
    d.box("m2", x, bottom - 0.07, -GATE_X - 0.21, bottom + 0.07)

    # bit 1: m4 over the column's right part; tabs hold via3 and via2 0.14 um clear of the capm
    tab = middle + half + 0.24
    d.box("m3", middle + plate - 0.01, level(3) - 1.085, tab + 0.2, level(3) - 0.25)
    d.box("m3", middle + plate - 0.01, level(5) + 0.25, tab + 0.2, level(5) + 0.65)
    for y in (level(3) - 0.45, level(5) + 0.45):
        d.square("via3", tab, y, 0.1)
        d.box("m4", middle + 0.66, y - 0.165, tab + 0.165, y + 0.165)
    d.box("m4", middle + 0.66, level(5) + 0.285, middle + 0.96, level(3) - 0.285)

    # bits 1 and 0 leave from their plates' lower corners through the right channel
    d.box("m3", middle + plate - 0.01, level(4) - 1.085, tab + 0.185, level(4) - 0.715)
    for bit, y in ((1, level(3) - 0.9), (0, level(4) - 0.9)):
        d.square("via2", tab, y, 0.1)
        d.box("m2", tab - 0.185, y - 0.14, tab + 0.185, y + 0.14)
        exit_y = PAIRS[bit][0]
        d.box("m2", tab, y - 0.07, channel_right + 0.07, y + 0.07)
        d.box("m2", channel_right - 0.07, exit_y - 0.07, channel_right + 0.07, y + 0.07)
        d.box("m2", channel_right - 0.07, exit_y - 0.07, -GATE_X - 0.21, exit_y + 0.07)


def branch(cell, side):
    d = Side(cell, side)
    main_array(d, side)
    sub_array(d, side)
    bridge(d, side)
    trim_bank(d, side)
    switches(d, side)
    # sub ring to the VSS bus, main ring to the sub ring in m2
    d.square("via2", SUB_X, SUB_Y - 6 * PITCH - UNIT_UM / 2 - 0.3, 0.1)
    d.box("m2", SUB_X - 0.15, VSS_Y - 0.2, SUB_X + 0.15, SUB_Y - 6 * PITCH - UNIT_UM / 2 - 0.1)
    d.square("via1", SUB_X, VSS_Y, 0.075)
    x = (max(MAIN_X + 9 * PITCH, SUB_X + PITCH) + min(MAIN_X + 9 * PITCH, SUB_X + PITCH)) / 2
    low, high = SUB_Y + UNIT_UM / 2 + 0.3, MAIN_Y - 2 * PITCH - UNIT_UM / 2 - 0.3
    for y in (low, high):
        d.square("via2", x, y, 0.1)
    d.box("m2", x - 0.15, low - 0.2, x + 0.15, high + 0.2)
    d.box("m1", MAIN_X - 3, VSS_Y - 0.25, 0, VSS_Y + 0.25)


def shared(cell):
    d = Side(cell, "P")
    for bit, (level_y, pmos_above) in PAIRS.items():
        gates = (f"PRE_B{bit}", f"TRIM{bit}") if pmos_above else (f"TRIM{bit}", f"PRE_B{bit}")
        gate_contact(d, gates[0], level_y + 0.625)
        gate_contact(d, gates[1], level_y - 0.625)
    gate_contact(d, "TRACK_B", RESET_Y)
    d.text("m1", "VSS", -0.5, VSS_Y)
    d.text("m1", "VREF", -0.3, NTAP_Y["upper"])
    d.text("m2", "VDD", -0.1, NTAP_Y["lower"])


def main():
    for grid, bits in ((MAIN_GRID, MAIN), (SUB_GRID, SUB), ([TRIM_COLUMN], TRIM)):
        assert all(sum(row.count(bit) for row in grid) == units for bit, units in bits.items())
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("cdac")
    for side in "PN":
        branch(cell, side)
    shared(cell)
    out = ROOT / "build" / "gds" / "cdac.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
