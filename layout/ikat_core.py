# IKAT drawn core

import os
import sys

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PRIMITIVES = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
OUTPUT_DIR = os.environ.get("IKAT_LAYOUT_DIR", "build/layout")

# Drawing layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]

layout = pya.Layout()
layout.dbu = 0.001
layout.read(PRIMITIVES)
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    sys.exit("ikat_core: the SG13_dev PCell library is not loaded (set KLAYOUT_PATH to the kit's klayout folder)")
NPN = layout.cell("npn13G2").cell_index()


def um(value):
    return int(round(value * 1000))


def layer(spec):
    return layout.layer(*spec)


def box(cell, spec, x0, y0, x1, y1):
    cell.shapes(layer(spec)).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def wire(cell, spec, x0, y0, x1, y1, width=0.3):
    # Straight piece of a wire with square ends of half its width
    half = width / 2
    if x0 == x1:
        box(cell, spec, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    elif y0 == y1:
        box(cell, spec, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    else:
        raise ValueError(f"wire ({x0}, {y0}) to ({x1}, {y1}) is not straight")


def stack(cell, x, y, low, high):
    # Via stack from metal index low to high (0 is Metal1, 5 is TopMetal1), 0.4 um pads
    for level in range(low, high + 1):
        if level == 5:
            box(cell, METALS[level], x - 1.0, y - 1.0, x + 1.0, y + 1.0)
        elif level == 4 and high == 5:
            box(cell, METALS[level], x - 0.8, y - 0.8, x + 0.8, y + 0.8)
        else:
            box(cell, METALS[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for level in range(low, high):
        if level == 4:
            box(cell, VIAS[level], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        else:
            box(cell, VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(cell, spec, name, x, y):
    # Port pin and text on the metal's pin purpose
    pin = (spec[0], 2)
    box(cell, pin, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cell.shapes(layer(pin)).insert(pya.Text(name, pya.Trans(um(x), um(y))))


def pcell(name, **params):
    values = {key: str(value) for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", values)
    if cell is None:
        sys.exit(f"ikat_core: PCell {name} failed for {values}")
    return cell.cell_index()


def place(cell, index, x, y, rotation=0, mirror=False):
    cell.insert(pya.CellInstArray(index, pya.Trans(rotation, mirror, um(x), um(y))))


def contacts_along(cell, x0, x1, y):
    # Row of contacts on 0.36 um pitch, centred between x0 and x1
    count = int((x1 - x0 - 0.16) / 0.36) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.18
    for index in range(count):
        x = start + index * 0.36
        box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def tap(cell, x0, y0, x1, y1, well=None):
    # Substrate tie (well None) or well tie strip, with Metal1 over its contacts
    box(cell, ACTIV, x0, y0, x1, y1)
    if well is None:
        box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    else:
        box(cell, NWELL, x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
    middle = (y0 + y1) / 2
    contacts_along(cell, x0 + 0.07, x1 - 0.07, middle)
    box(cell, METAL1, x0, middle - 0.2, x1, middle + 0.2)


# Single-finger HV MOS, gate contacted above or below
class Mos:
    def __init__(self, cell, kind, width, length, x, y, gate_up=True):
        # x, y is the lower-left corner of the active area
        index = pcell("nmosHV" if kind == "n" else "pmosHV", w=f"{width}u", l=f"{length}u", ng="1")
        if gate_up:
            place(cell, index, x, y)
        else:
            cell.insert(pya.CellInstArray(index, pya.Trans(pya.Trans.M0, um(x), um(y + width))))
        self.cell = cell
        self.kind = kind
        self.x = x
        self.bottom = y
        self.top = y + width
        self.right = x + length + 0.68
        self.gate_up = gate_up
        self.terminal_x = {"s": x + 0.15, "g": x + 0.34 + length / 2, "d": x + length + 0.53}

        # Gate extension, contact and pad outside the active area
        poly_x0, poly_x1 = x + 0.34, x + 0.34 + length
        gate_x = self.terminal_x["g"]
        if gate_up:
            self.gate_y = self.top + 0.55
            box(cell, GATPOLY, poly_x0, self.top, poly_x1, self.gate_y - 0.2)
        else:
            self.gate_y = self.bottom - 0.55
            box(cell, GATPOLY, poly_x0, self.gate_y + 0.2, poly_x1, self.bottom)
        box(cell, GATPOLY, gate_x - 0.2, self.gate_y - 0.2, gate_x + 0.2, self.gate_y + 0.2)
        box(cell, CONT, gate_x - 0.08, self.gate_y - 0.08, gate_x + 0.08, self.gate_y + 0.08)
        box(cell, METAL1, gate_x - 0.2, self.gate_y - 0.2, gate_x + 0.2, self.gate_y + 0.2)

    def connect(self, terminal, track_y):
        # Via1 on a terminal, Metal2 stub to a Metal3 track
        x = self.terminal_x[terminal]
        if terminal == "g":
            y = self.gate_y
        else:
            y = self.top - 0.25 if self.gate_up else self.bottom + 0.25
            box(self.cell, METAL1, x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        box(self.cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        wire(self.cell, METAL2, x, y, x, track_y, 0.3)
        box(self.cell, VIA2, x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)
        box(self.cell, METAL3, x - 0.2, track_y - 0.2, x + 0.2, track_y + 0.2)


# Metal3 tracks, one per net, between two device rows
class Channel:
    def __init__(self, cell, nets, x0, x1, y, stubs, pitch=1.0):
        self.cell = cell
        self.stubs = stubs
        self.track = {net: y + index * pitch for index, net in enumerate(nets)}
        for net, track_y in self.track.items():
            wire(cell, METAL3, x0, track_y, x1, track_y, 0.4)

    def hook(self, mos, **terminals):
        # Refuse a stub that would run beside another one closer than Metal2 spacing
        for terminal, net in terminals.items():
            x = mos.terminal_x[terminal]
            y0 = mos.gate_y if terminal == "g" else (mos.top if mos.gate_up else mos.bottom)
            y1 = self.track[net]
            low, high = min(y0, y1) - 0.4, max(y0, y1) + 0.4
            for other_x, other_low, other_high in self.stubs:
                if abs(other_x - x) < 0.55 and low < other_high and other_low < high:
                    raise ValueError(f"Metal2 stub at x={x:.3f} to {net} runs into one at x={other_x:.3f}")
            self.stubs.append((x, low, high))
            mos.connect(terminal, self.track[net])


# Bandgap core
core = layout.create_cell("ikat_bgcore")
core_stubs = []

# NPN array
# Q1 (8 units) and Q2 (64 units) share one 9 x 8 array. Q1's units sit in pairs mirrored
# through the centre, so both centroids coincide and a linear gradient cancels in delta VBE.
# A ring of shorted dummy units gives every active unit the same surroundings.
PITCH_X = 6.3
PITCH_Y = 6.71
COLUMNS = 11
ROWS = 10
Q1_SITES = {(4, 3), (4, 4), (3, 3), (5, 3), (3, 4), (5, 4), (4, 2), (4, 5)}


def npn_role(column, row):
    if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
        return "dummy"
    return "q1" if (column - 1, row - 1) in Q1_SITES else "q2"


# Unit origin (centre of the emitter) for column and row
def npn_origin(column, row):
    return 3.15 + column * PITCH_X, 3.13 + row * PITCH_Y


NPN_TOP = ROWS * PITCH_Y
NPN_RIGHT = COLUMNS * PITCH_X

for column in range(COLUMNS):
    for row in range(ROWS):
        x, y = npn_origin(column, row)
        place(core, NPN, x, y)
        role = npn_role(column, row)
        side = -1 if role in ("q1", "dummy") else 1
        # Collector to base strap on Metal1
        box(core, METAL1, x + side * 0.675, y - 1.25, x + side * 0.925, y + 1.26)
        # Tie ring contacts along the bottom of each unit
        contacts_along(core, x - 2.9, x + 2.9, y - 2.88)
        box(core, METAL1, x - 3.15, y - 3.06, x + 3.15, y - 2.70)
        # Emitter to the vss strap of the row
        for via_x in (-0.45, 0.0, 0.45):
            for via_y in (-0.25, 0.25):
                box(core, VIA2, x + via_x - 0.095, y + via_y - 0.095, x + via_x + 0.095, y + via_y + 0.095)
        if role == "dummy":
            box(core, METAL1, x - 0.925, y - 0.15, x - 0.35, y + 0.15)
            continue
        # Collector and base up to the column track on Metal4
        track_x = x + side * 0.8
        box(core, METAL1, track_x - 0.2, y + 0.99, track_x + 0.2, y + 1.29)
        box(core, VIA1, track_x - 0.095, y + 1.045, track_x + 0.095, y + 1.235)
        box(core, METAL2, track_x - 0.22, y + 1.0, track_x + 0.22, y + 1.34)
        box(core, VIA2, track_x - 0.095, y + 1.045, track_x + 0.095, y + 1.235)
        box(core, METAL3, track_x - 0.22, y + 1.0, track_x + 0.22, y + 1.34)
        box(core, VIA3, track_x - 0.095, y + 1.045, track_x + 0.095, y + 1.235)

# Top ring contacts of the last row
for column in range(COLUMNS):
    x, y = npn_origin(column, ROWS - 1)
    contacts_along(core, x - 2.9, x + 2.9, y + 3.33)
    box(core, METAL1, x - 3.15, y + 3.15, x + 3.15, y + 3.51)

# Row straps of vss on Metal3, joined by Metal3 spines at both sides
for row in range(ROWS):
    x, y = npn_origin(0, row)
    box(core, METAL3, 0.0, y - 0.5, NPN_RIGHT, y + 0.5)
for spine_x in (0.0, NPN_RIGHT):
    box(core, METAL3, spine_x - 0.6, 0.0, spine_x + 0.6, NPN_TOP)
    box(core, METAL1, spine_x - 0.6, 0.0, spine_x + 0.6, NPN_TOP)
    for row in range(ROWS):
        y = 3.13 + row * PITCH_Y - 2.88
        stack(core, spine_x, y, 0, 2)
    y = 3.13 + (ROWS - 1) * PITCH_Y + 3.33
    stack(core, spine_x, y, 0, 2)

# Column tracks on Metal4, joined above the array by Metal5 buses
E2_BUS_Y = NPN_TOP + 1.0
VB_BUS_Y = NPN_TOP + 2.2
for column in range(1, COLUMNS - 1):
    x, _ = npn_origin(column, 0)
    bottom = npn_origin(column, 1)[1] + 1.0
    roles = {npn_role(column, row) for row in range(1, ROWS - 1)}
    if "q2" in roles:
        wire(core, METAL4, x + 0.8, bottom, x + 0.8, E2_BUS_Y)
        box(core, VIA4, x + 0.8 - 0.095, E2_BUS_Y - 0.095, x + 0.8 + 0.095, E2_BUS_Y + 0.095)
    if "q1" in roles:
        wire(core, METAL4, x - 0.8, bottom, x - 0.8, VB_BUS_Y)
        box(core, VIA4, x - 0.8 - 0.095, VB_BUS_Y - 0.095, x - 0.8 + 0.095, VB_BUS_Y + 0.095)
wire(core, METAL5, npn_origin(1, 0)[0] + 0.8, E2_BUS_Y, npn_origin(COLUMNS - 2, 0)[0] + 0.8, E2_BUS_Y, 0.4)
wire(core, METAL5, npn_origin(4, 0)[0] - 0.8, VB_BUS_Y, npn_origin(6, 0)[0] - 0.8, VB_BUS_Y, 0.4)


# Resistor arrays
# A string array places unit bars side by side. Each unit's heads get a via to Metal2,
# and a Metal2 stub runs to its string's Metal3 track above or below the array.
class Array:
    def __init__(self, cell, width, length, pitch, x, y, order):
        self.cell = cell
        self.pitch = pitch
        self.x = x
        self.y = y
        self.width = width
        self.length = length
        self.order = order
        index = pcell("rppd", w=f"{width}u", l=f"{length}u")
        for position, _ in enumerate(order):
            place(cell, index, x + position * pitch, y)

    def centre(self, position):
        return self.x + position * self.pitch + self.width / 2

    def head(self, position, end):
        # Via1 on a head; end is "top" or "bottom"
        x = self.centre(position)
        y = self.y + self.length + 0.28 if end == "top" else self.y - 0.28
        box(self.cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(self.cell, METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        return x, y

    def drop(self, position, end, track_y):
        # Metal2 stub from a head to a Metal3 track
        x, y = self.head(position, end)
        wire(self.cell, METAL2, x, y, x, track_y, 0.4)
        box(self.cell, VIA2, x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)
        box(self.cell, METAL3, x - 0.2, track_y - 0.2, x + 0.2, track_y + 0.2)
        return x

    def short(self, position):
        # Dummy with both heads joined over its body
        x, bottom = self.head(position, "bottom")
        _, top = self.head(position, "top")
        wire(self.cell, METAL2, x, bottom, x, top, 0.4)

    def string(self, name, start_end, tracks):
        # Chain one string's units left to right; links alternate ends, starting opposite
        # start_end. Returns the position and free end of the first and last units.
        positions = [p for p, role in enumerate(self.order) if role == name]
        other = {"top": "bottom", "bottom": "top"}
        end = other[start_end]
        for left, right in zip(positions, positions[1:]):
            x0 = self.drop(left, end, tracks[end])
            x1 = self.drop(right, end, tracks[end])
            wire(self.cell, METAL3, x0, tracks[end], x1, tracks[end], 0.4)
            end = other[end]
        return (positions[0], start_end), (positions[-1], end)


def interleave(first, second, count_first, count_second):
    # Spread the second string's units evenly through the first, mirror-symmetric when both allow
    total = count_first + count_second
    order = []
    placed = 0
    for position in range(total):
        target = round((position + 1) * count_second / total)
        if target > placed:
            order.append(second)
            placed += 1
        else:
            order.append(first)
    return order


# Core string array
# R2a and R2b alternate in pairs (ABBA) so that their centroids agree within 0.1 pitch,
# and R1's two units sit in the middle. Every unit is 1 x 52.4 um, so R2/R1 = 15/2 holds
# whatever the head resistance. Two shorted dummies close each end.
CORE_UNIT_LENGTH = 52.4
CORE_PITCH = 2.0
left_half = ["a", "b", "b", "a", "a", "b", "b", "a", "a", "b", "b", "a", "a", "b", "b"]
right_half = ["b" if role == "a" else "a" for role in reversed(left_half)]
CORE_ORDER = ["d", "d"] + left_half + ["r1", "r1"] + right_half + ["d", "d"]
CORE_X = 0.0
CORE_Y = NPN_TOP + 8.0
core_strings = Array(core, 1.0, CORE_UNIT_LENGTH, CORE_PITCH, CORE_X, CORE_Y, CORE_ORDER)
CORE_TOP = CORE_Y + CORE_UNIT_LENGTH
(a_first, _), (a_last, _) = core_strings.string(
    "a", "bottom", {"top": CORE_TOP + 1.4, "bottom": CORE_Y - 1.4})
(b_first, _), (b_last, _) = core_strings.string(
    "b", "bottom", {"top": CORE_TOP + 2.4, "bottom": CORE_Y - 2.4})
(r1_first, _), (r1_last, _) = core_strings.string(
    "r1", "bottom", {"top": CORE_TOP + 3.4, "bottom": CORE_Y - 3.4})
# Dummies tie to vss on a track of their own, joined to the npn array's left spine
CORE_VSS_Y = CORE_Y - 7.4
for position, role in enumerate(CORE_ORDER):
    if role == "d":
        core_strings.short(position)
        core_strings.drop(position, "bottom", CORE_VSS_Y)
wire(core, METAL3, 0.0, CORE_VSS_Y, core_strings.centre(len(CORE_ORDER) - 1), CORE_VSS_Y, 0.4)
box(core, METAL3, -0.6, NPN_TOP - 1.0, 0.6, CORE_VSS_Y + 0.2)

# vbg into the bottom of both R2 strings
VBG_Y = CORE_Y - 4.4
xa = core_strings.drop(a_first, "bottom", VBG_Y)
xb = core_strings.drop(b_first, "bottom", VBG_Y)
VBG_RIGHT = NPN_RIGHT + 4.0
wire(core, METAL3, min(xa, xb), VBG_Y, VBG_RIGHT, VBG_Y, 0.4)

# va from the top of R2a to the bottom of R1
VA_TOP_Y = CORE_TOP + 4.4
VA_BOTTOM_Y = CORE_Y - 5.4
VA_SPINE_X = core_strings.centre(r1_first) + 1.0
xa = core_strings.drop(a_last, "top", VA_TOP_Y)
wire(core, METAL3, xa, VA_TOP_Y, VA_SPINE_X, VA_TOP_Y, 0.4)
x_r1 = core_strings.drop(r1_first, "bottom", VA_BOTTOM_Y)
wire(core, METAL3, x_r1, VA_BOTTOM_Y, VA_SPINE_X, VA_BOTTOM_Y, 0.4)
stack(core, VA_SPINE_X, VA_TOP_Y, 2, 3)
stack(core, VA_SPINE_X, VA_BOTTOM_Y, 2, 3)
wire(core, METAL4, VA_SPINE_X, VA_BOTTOM_Y, VA_SPINE_X, VA_TOP_Y, 0.4)

# vb from the top of R2b down the left side to the Q1 bus
VB_TOP_Y = CORE_TOP + 5.4
VB_SPINE_X = -3.0
xb = core_strings.drop(b_last, "top", VB_TOP_Y)
wire(core, METAL3, VB_SPINE_X, VB_TOP_Y, xb, VB_TOP_Y, 0.4)
stack(core, VB_SPINE_X, VB_TOP_Y, 2, 4)
stack(core, VB_SPINE_X, VB_BUS_Y, 4, 4)
wire(core, METAL5, VB_SPINE_X, VB_BUS_Y, VB_SPINE_X, VB_TOP_Y, 0.4)
wire(core, METAL5, VB_SPINE_X, VB_BUS_Y, npn_origin(4, 0)[0] - 0.8, VB_BUS_Y, 0.4)

# e2 from the bottom of R1 down to the Q2 bus on Metal4
E2_Y = CORE_Y - 6.4
x_e2 = core_strings.drop(r1_last, "bottom", E2_Y)
stack(core, x_e2, E2_Y, 2, 3)
wire(core, METAL4, x_e2, E2_Y, x_e2, E2_BUS_Y, 0.4)
box(core, VIA4, x_e2 - 0.095, E2_BUS_Y - 0.095, x_e2 + 0.095, E2_BUS_Y + 0.095)


# Divider string array
# rtop (14 units) and rbottom (19 units) of one 0.5 x 61.4 um unit, spread evenly through
# each other, so that the tap ratio 19/33 is set by unit count alone.
DIVIDER_UNIT_LENGTH = 61.4
DIVIDER_PITCH = 1.4
DIVIDER_ORDER = ["d", "d"] + interleave("lower", "upper", 19, 14) + ["d", "d"]
DIVIDER_X = NPN_RIGHT + 8.0
DIVIDER_Y = 8.0
divider = Array(core, 0.5, DIVIDER_UNIT_LENGTH, DIVIDER_PITCH, DIVIDER_X, DIVIDER_Y, DIVIDER_ORDER)
DIVIDER_TOP = DIVIDER_Y + DIVIDER_UNIT_LENGTH
DIVIDER_RIGHT = divider.centre(len(DIVIDER_ORDER) - 1) + 1.0
(upper_first, _), (upper_last, upper_end) = divider.string(
    "upper", "top", {"top": DIVIDER_TOP + 1.4, "bottom": DIVIDER_Y - 1.4})
(lower_first, _), (lower_last, lower_end) = divider.string(
    "lower", "top", {"top": DIVIDER_TOP + 2.4, "bottom": DIVIDER_Y - 2.4})
for position, role in enumerate(DIVIDER_ORDER):
    if role == "d":
        divider.short(position)
        divider.drop(position, "bottom", DIVIDER_Y - 3.4)
assert upper_end == "top" and lower_end == "bottom"

# vbg into the top of rtop, from the core track
DIVIDER_VBG_Y = DIVIDER_TOP + 4.4
x = divider.drop(upper_first, "top", DIVIDER_VBG_Y)
wire(core, METAL3, VBG_RIGHT, DIVIDER_VBG_Y, x, DIVIDER_VBG_Y, 0.4)
stack(core, VBG_RIGHT, DIVIDER_VBG_Y, 2, 3)
stack(core, VBG_RIGHT, VBG_Y, 2, 3)
wire(core, METAL4, VBG_RIGHT, VBG_Y, VBG_RIGHT, DIVIDER_VBG_Y, 0.4)

# vref tap joins the end of rtop and the start of rbottom
VREF_Y = DIVIDER_TOP + 3.4
x0 = divider.drop(upper_last, "top", VREF_Y)
x1 = divider.drop(lower_first, "top", VREF_Y)
wire(core, METAL3, min(x0, x1), VREF_Y, DIVIDER_RIGHT + 2.0, VREF_Y, 0.4)

# vss at the bottom of rbottom
DIVIDER_VSS_Y = DIVIDER_Y - 3.4
DIVIDER_VSS_X = divider.drop(lower_last, "bottom", DIVIDER_VSS_Y)
wire(core, METAL3, NPN_RIGHT, DIVIDER_VSS_Y, DIVIDER_VSS_X, DIVIDER_VSS_Y, 0.4)


# vref filter, 58 x 58 um MIM with vss on its bottom plate
CREF_X = DIVIDER_X
CREF_Y = DIVIDER_TOP + 10.0
place(core, pcell("cmim", w="58u", l="58u"), CREF_X, CREF_Y)
# Top plate out to the right on TopMetal1, down to the vref track
CREF_TAP_X = CREF_X + 58.0 + 4.0
box(core, TOPMETAL1, CREF_X + 50.0, CREF_Y + 20.0, CREF_TAP_X + 1.0, CREF_Y + 22.0)
stack(core, CREF_TAP_X, CREF_Y + 21.0, 2, 5)
wire(core, METAL3, CREF_TAP_X, CREF_Y + 21.0, CREF_TAP_X, VREF_Y, 0.6)
wire(core, METAL3, DIVIDER_RIGHT + 2.0, VREF_Y, CREF_TAP_X, VREF_Y, 0.4)
# Bottom plate tab to the left, down to the vss spine of the npn array
box(core, METAL5, CREF_X - 4.0, CREF_Y + 2.0, CREF_X, CREF_Y + 4.0)
stack(core, CREF_X - 3.0, CREF_Y + 3.0, 2, 4)

# Start-up latch
# NMOS below the channel, PMOS above it, the two 8 um set capacitors above the PMOS.
LATCH_X = CREF_TAP_X + 6.0
NMOS_TOP = 14.0
LATCH_NETS = ["vss", "vbg", "kick", "hold", "vddio"]
nmos_sizes = [("sense", 2.0, 1.0), ("clear", 0.5, 2.0), ("holdn", 0.5, 2.0), ("inject", 1.0, 4.0)]
pmos_sizes = [("pull", 0.5, 20.0), ("holdp", 0.5, 2.0)]
latch = {}
x = LATCH_X
for name, width, length in nmos_sizes:
    latch[name] = Mos(core, "n", width, length, x, NMOS_TOP - width, gate_up=True)
    x = latch[name].right + 1.5
LATCH_RIGHT = x
PMOS_BOTTOM = NMOS_TOP + 1.5 + len(LATCH_NETS) + 1.0
x = LATCH_X + 0.8
for name, width, length in pmos_sizes:
    latch[name] = Mos(core, "p", width, length, x, PMOS_BOTTOM, gate_up=False)
    x = latch[name].right + 1.5
LATCH_RIGHT = max(LATCH_RIGHT, x)
LATCH_RIGHT = max(LATCH_RIGHT, LATCH_X + 30.0)
channel = Channel(core, LATCH_NETS, LATCH_X - 4.0, LATCH_RIGHT, NMOS_TOP + 1.5, core_stubs)
channel.hook(latch["sense"], d="kick", g="vbg", s="vss")
channel.hook(latch["clear"], d="kick", g="hold", s="vss")
channel.hook(latch["holdn"], d="hold", g="kick", s="vss")
channel.hook(latch["inject"], d="vddio", g="kick", s="vbg")
channel.hook(latch["pull"], d="kick", g="hold", s="vddio")
channel.hook(latch["holdp"], d="hold", g="kick", s="vddio")

# Thick oxide over each row, one well over the PMOS with its vddio tie above
box(core, THICKOX, LATCH_X - 0.8, NMOS_TOP - 2.8, LATCH_RIGHT, NMOS_TOP + 0.8)
PMOS_TOP = PMOS_BOTTOM + 0.5
box(core, THICKOX, LATCH_X - 0.8, PMOS_BOTTOM - 0.8, LATCH_RIGHT, PMOS_TOP + 0.8)
NTAP_Y = PMOS_TOP + 1.5
box(core, NWELL, LATCH_X - 1.0, PMOS_BOTTOM - 0.8, LATCH_RIGHT, NTAP_Y + 1.4)
tap(core, LATCH_X - 1.3, NTAP_Y, LATCH_RIGHT - 1.0, NTAP_Y + 1.0, well="n")
stack(core, LATCH_X - 1.0, NTAP_Y + 0.5, 0, 1)
wire(core, METAL2, LATCH_X - 1.0, NTAP_Y + 0.5, LATCH_X - 1.0, channel.track["vddio"], 0.3)
stack(core, LATCH_X - 1.0, channel.track["vddio"], 1, 2)

# Substrate tie below the NMOS for LU.b, joined to the vss track
PTAP_Y = NMOS_TOP - 4.5
tap(core, LATCH_X - 2.5, PTAP_Y, LATCH_RIGHT - 1.0, PTAP_Y + 1.0)
stack(core, LATCH_X - 2.0, PTAP_Y + 0.5, 0, 1)
wire(core, METAL2, LATCH_X - 2.0, PTAP_Y + 0.5, LATCH_X - 2.0, channel.track["vss"], 0.3)
stack(core, LATCH_X - 2.0, channel.track["vss"], 1, 2)

# Set capacitors: csetx from vddio (top plate) to kick, csetz from hold to vss
CAP_Y = NTAP_Y + 5.0
for index, (top_net, bottom_net) in enumerate([("vddio", "kick"), ("hold", "vss")]):
    cap_x = LATCH_X + 2.0 + index * 14.0
    place(core, pcell("cmim", w="8u", l="8u"), cap_x, CAP_Y)
    # Top plate tab to the right, bottom plate tab below
    box(core, TOPMETAL1, cap_x + 4.0, CAP_Y + 3.0, cap_x + 11.0, CAP_Y + 5.0)
    stack(core, cap_x + 11.0, CAP_Y + 4.0, 2, 5)
    wire(core, METAL4, cap_x + 11.0, CAP_Y + 4.0, cap_x + 11.0, channel.track[top_net], 0.4)
    stack(core, cap_x + 11.0, channel.track[top_net], 2, 3)
    box(core, METAL5, cap_x + 1.0, CAP_Y - 3.0, cap_x + 3.0, CAP_Y)
    stack(core, cap_x + 2.0, CAP_Y - 2.0, 2, 4)
    wire(core, METAL4, cap_x + 2.0, CAP_Y - 2.0, cap_x + 2.0, channel.track[bottom_net], 0.4)
    stack(core, cap_x + 2.0, channel.track[bottom_net], 2, 3)

# vbg over to the latch on Metal5, down on Metal4
LATCH_VBG_X = LATCH_X - 3.0
stack(core, VBG_RIGHT, DIVIDER_VBG_Y, 3, 4)
wire(core, METAL5, VBG_RIGHT, DIVIDER_VBG_Y, LATCH_VBG_X, DIVIDER_VBG_Y, 0.4)
stack(core, LATCH_VBG_X, DIVIDER_VBG_Y, 3, 4)
wire(core, METAL4, LATCH_VBG_X, DIVIDER_VBG_Y, LATCH_VBG_X, channel.track["vbg"], 0.4)
stack(core, LATCH_VBG_X, channel.track["vbg"], 2, 3)

# vss: divider track over to the latch, cref's plate down to the npn spine
LATCH_VSS_X = LATCH_X - 1.0
wire(core, METAL3, DIVIDER_VSS_X, DIVIDER_VSS_Y, LATCH_VSS_X, DIVIDER_VSS_Y, 0.4)
wire(core, METAL3, LATCH_VSS_X, DIVIDER_VSS_Y, LATCH_VSS_X, channel.track["vss"], 0.4)
wire(core, METAL4, CREF_X - 3.0, CREF_Y + 3.0, CREF_X - 3.0, NPN_TOP - 6.0, 0.4)
wire(core, METAL4, NPN_RIGHT, NPN_TOP - 6.0, CREF_X - 3.0, NPN_TOP - 6.0, 0.4)
stack(core, NPN_RIGHT, NPN_TOP - 6.0, 2, 3)

# Ports
label(core, METAL3, "vss", NPN_RIGHT, NPN_TOP / 2)
label(core, METAL3, "vbg", VBG_RIGHT - 1.0, VBG_Y)
label(core, METAL4, "va", VA_SPINE_X, CORE_TOP)
label(core, METAL5, "vb", VB_SPINE_X, CORE_Y)
label(core, METAL3, "vref", CREF_TAP_X, VREF_Y + 5.0)
label(core, METAL3, "vddio", LATCH_X - 3.5, channel.track["vddio"])


# Error amplifier
ea = layout.create_cell("ikat_ea")
ea_stubs = []
DEVICES_X = 14.0


def row(cell, kind, devices, x, y, gate_up):
    # NMOS with gates up hang from y, every other row stands on it
    placed = {}
    for name, width, length in devices:
        bottom = y - width if kind == "n" and gate_up else y
        placed[name] = Mos(cell, kind, width, length, x, bottom, gate_up)
        x = placed[name].right + 1.5
    return placed, x


# Row 1, NMOS with gates up: folding sinks and cascodes
# The folding sinks are split into halves placed mn1 mn2 mn2 mn1, so that their
# centroids coincide and their offset share does not follow a gradient.
PTAP1_Y = 0.0
ROW1_TOP = 6.0
row1, row1_right = row(ea, "n", [
    ("mn1a", 3.0, 40.0), ("mn2a", 3.0, 40.0), ("mn2b", 3.0, 40.0), ("mn1b", 3.0, 40.0),
    ("mc1", 4.0, 2.0), ("mc2", 4.0, 2.0)], DEVICES_X, ROW1_TOP, True)

# Tracks for row 1 alone sit lowest and those for row 2 alone highest, so that stubs
# from the two rows only meet on shared nets.
CHANNEL_A = ["f1", "f2", "m1", "vss", "bn", "cn", "o1", "cp", "sux", "sn", "out"]
CHANNEL_A_Y = ROW1_TOP + 1.5
ROW2_BOTTOM = CHANNEL_A_Y + len(CHANNEL_A) - 1 + 1.5

# Row 2, NMOS with gates down: bias diodes, sinks and the start-up aid
row2, row2_right = row(ea, "n", [
    ("susense", 1.0, 1.0), ("susw", 0.5, 1.0),
    ("mbn", 3.0, 40.0), ("mcn", 0.5, 40.0), ("msinkp", 1.5, 40.0), ("susink", 1.5, 40.0)],
    DEVICES_X + 0.8, ROW2_BOTTOM, False)
PTAP2_Y = ROW2_BOTTOM + 4.5

# Row 3, PMOS with gates up: bias mirror and the cascoded load
# The load mirror is split into halves placed mp3 mp4 mp4 mp3 for a common centroid.
NTAP3_Y = PTAP2_Y + 3.5
ROW3_BOTTOM = NTAP3_Y + 2.5
row3, row3_right = row(ea, "p", [
    ("mbias", 4.0, 8.0), ("mtail", 4.0, 8.0), ("mfeedn", 2.0, 8.0), ("mfeedc", 1.0, 8.0),
    ("mp3a", 2.0, 16.0), ("mp4a", 2.0, 16.0), ("mp4b", 2.0, 16.0), ("mp3b", 2.0, 16.0),
    ("mpc3", 4.0, 2.0), ("mpc4", 4.0, 2.0)], DEVICES_X, ROW3_BOTTOM, True)

CHANNEL_B = ["bn", "cn", "m1", "p3", "p4", "vddio", "ib", "tail", "cp", "o1",
             "f1", "f2", "inp", "inn", "out", "sn"]
CHANNEL_B_Y = ROW3_BOTTOM + 4.0 + 1.5
ROW4_BOTTOM = CHANNEL_B_Y + len(CHANNEL_B) - 1 + 3.5

# Row 4, PMOS with gates down: input pair in its own well, driver and start-up load
# The input pair is split into halves placed m1 m2 m2 m1 for a common centroid.
row4, pair_right = row(ea, "p", [
    ("m1a", 20.0, 5.0), ("m2a", 20.0, 5.0), ("m2b", 20.0, 5.0), ("m1b", 20.0, 5.0)],
    DEVICES_X + 0.8, ROW4_BOTTOM, False)
PAIR_RIGHT = pair_right - 1.5
OUTER_X = PAIR_RIGHT + 5.0
more, row4_right = row(ea, "p", [
    ("mdrive", 10.0, 4.0), ("mcp", 0.5, 20.0), ("suload", 0.5, 40.0)],
    OUTER_X, ROW4_BOTTOM, False)
row4.update(more)

EA_RIGHT = max(row1_right, row2_right, row3_right, row4_right) + 2.0
channel_a = Channel(ea, CHANNEL_A, 0.0, EA_RIGHT, CHANNEL_A_Y, ea_stubs)
channel_b = Channel(ea, CHANNEL_B, 0.0, EA_RIGHT, CHANNEL_B_Y, ea_stubs)

# Channel A hookups
for half in ("mn1a", "mn1b"):
    channel_a.hook(row1[half], d="f1", g="bn", s="vss")
for half in ("mn2a", "mn2b"):
    channel_a.hook(row1[half], d="f2", g="bn", s="vss")
channel_a.hook(row1["mc1"], d="m1", g="cn", s="f1")
channel_a.hook(row1["mc2"], d="o1", g="cn", s="f2")
channel_a.hook(row2["mbn"], d="bn", g="bn", s="vss")
channel_a.hook(row2["mcn"], d="cn", g="cn", s="vss")
channel_a.hook(row2["msinkp"], d="cp", g="bn", s="vss")
channel_a.hook(row2["susink"], d="sux", g="bn", s="vss")
channel_a.hook(row2["susense"], d="sn", g="out", s="vss")
channel_a.hook(row2["susw"], d="o1", g="sn", s="sux")

# Channel B hookups
channel_b.hook(row3["mbias"], d="ib", g="ib", s="vddio")
channel_b.hook(row3["mtail"], d="tail", g="ib", s="vddio")
channel_b.hook(row3["mfeedn"], d="bn", g="ib", s="vddio")
channel_b.hook(row3["mfeedc"], d="cn", g="ib", s="vddio")
for half in ("mp3a", "mp3b"):
    channel_b.hook(row3[half], d="p3", g="m1", s="vddio")
for half in ("mp4a", "mp4b"):
    channel_b.hook(row3[half], d="p4", g="m1", s="vddio")
channel_b.hook(row3["mpc3"], d="m1", g="cp", s="p3")
channel_b.hook(row3["mpc4"], d="o1", g="cp", s="p4")
for half in ("m1a", "m1b"):
    channel_b.hook(row4[half], d="f1", g="inp", s="tail")
for half in ("m2a", "m2b"):
    channel_b.hook(row4[half], d="f2", g="inn", s="tail")
channel_b.hook(row4["mdrive"], d="out", g="o1", s="vddio")
channel_b.hook(row4["mcp"], d="cp", g="cp", s="vddio")
channel_b.hook(row4["suload"], d="sn", g="ib", s="vddio")

# Nets on both channels, joined by Metal4 columns at the left
for index, net in enumerate(["bn", "cn", "cp", "f1", "f2", "m1", "o1", "sn", "out"]):
    x = 1.0 + index * 1.0
    stack(ea, x, channel_a.track[net], 2, 3)
    stack(ea, x, channel_b.track[net], 2, 3)
    wire(ea, METAL4, x, channel_a.track[net], x, channel_b.track[net], 0.3)

# Substrate ties below row 1 and above row 2, within 5 um of every NMOS for LU.b
TIE_X = DEVICES_X - 1.5
tap(ea, TIE_X - 0.5, PTAP1_Y, row1_right - 1.0, PTAP1_Y + 1.0)
tap(ea, TIE_X - 0.5, PTAP2_Y, row2_right - 1.0, PTAP2_Y + 1.0)
stack(ea, TIE_X, PTAP1_Y + 0.5, 0, 1)
stack(ea, TIE_X, PTAP2_Y + 0.5, 0, 1)
wire(ea, METAL2, TIE_X, PTAP1_Y + 0.5, TIE_X, PTAP2_Y + 0.5, 0.3)
stack(ea, TIE_X, channel_a.track["vss"], 1, 2)

# Thick oxide over each row
ROW2_TOP = ROW2_BOTTOM + 3.0
ROW4_TOP = ROW4_BOTTOM + 20.0
box(ea, THICKOX, DEVICES_X - 0.8, ROW1_TOP - 4.6, row1_right, ROW1_TOP + 0.8)
box(ea, THICKOX, DEVICES_X - 0.8, ROW2_BOTTOM - 0.8, row2_right, ROW2_TOP + 0.8)
box(ea, THICKOX, DEVICES_X - 0.8, ROW3_BOTTOM - 0.8, row3_right, ROW3_BOTTOM + 4.8)
box(ea, THICKOX, DEVICES_X - 0.8, ROW4_BOTTOM - 0.8, PAIR_RIGHT + 0.8, ROW4_TOP + 0.8)
box(ea, THICKOX, OUTER_X - 0.8, ROW4_BOTTOM - 0.8, row4_right, ROW4_BOTTOM + 10.8)

# Row 3 well with its vddio tie below the devices
box(ea, NWELL, TIE_X - 1.0, NTAP3_Y - 0.4, row3_right, ROW3_BOTTOM + 4.62)
tap(ea, TIE_X - 0.5, NTAP3_Y, row3_right - 1.0, NTAP3_Y + 1.0, well="n")
stack(ea, TIE_X, NTAP3_Y + 0.5, 0, 1)
wire(ea, METAL2, TIE_X, NTAP3_Y + 0.5, TIE_X, channel_b.track["vddio"], 0.3)
stack(ea, TIE_X, channel_b.track["vddio"], 1, 2)

# Input pair well, tied to tail above the pair
PAIR_TAP_Y = ROW4_TOP + 1.5
# A second tie below the pair keeps every part of its 20 um fingers near a tie (LU.a).
PAIR_LOWER_TAP_Y = ROW4_BOTTOM - 2.3
box(ea, NWELL, TIE_X - 2.0, PAIR_LOWER_TAP_Y - 0.4, PAIR_RIGHT + 0.62, PAIR_TAP_Y + 1.4)
tap(ea, TIE_X - 1.5, PAIR_TAP_Y, PAIR_RIGHT - 1.0, PAIR_TAP_Y + 1.0, well="n")
tap(ea, TIE_X - 1.5, PAIR_LOWER_TAP_Y, PAIR_RIGHT - 1.0, PAIR_LOWER_TAP_Y + 1.0, well="n")
stack(ea, TIE_X - 1.0, PAIR_TAP_Y + 0.5, 0, 1)
stack(ea, TIE_X - 1.0, PAIR_LOWER_TAP_Y + 0.5, 0, 1)
wire(ea, METAL2, TIE_X - 1.0, PAIR_TAP_Y + 0.5, TIE_X - 1.0, channel_b.track["tail"], 0.3)
stack(ea, TIE_X - 1.0, channel_b.track["tail"], 1, 2)

# Driver and start-up load well, tied to vddio above
OUTER_TAP_Y = ROW4_BOTTOM + 10.0 + 1.5
box(ea, NWELL, OUTER_X - 2.0, ROW4_BOTTOM - 0.62, row4_right, OUTER_TAP_Y + 1.4)
tap(ea, OUTER_X - 1.5, OUTER_TAP_Y, row4_right - 1.0, OUTER_TAP_Y + 1.0, well="n")
stack(ea, OUTER_X - 1.0, OUTER_TAP_Y + 0.5, 0, 1)
wire(ea, METAL2, OUTER_X - 1.0, OUTER_TAP_Y + 0.5, OUTER_X - 1.0, channel_b.track["vddio"], 0.3)
stack(ea, OUTER_X - 1.0, channel_b.track["vddio"], 1, 2)

# Miller capacitor (out on the top plate, f2 below) and ramp capacitor (vddio on top, o1 below)
EA_CAP_Y = OUTER_TAP_Y + 5.0
for cap_x, size, top_net, bottom_net in [(OUTER_X + 2.0, 26.0, "out", "f2"),
                                         (OUTER_X + 44.0, 18.0, "vddio", "o1")]:
    place(ea, pcell("cmim", w=f"{size}u", l=f"{size}u"), cap_x, EA_CAP_Y)
    tab_x = cap_x + size + 4.0
    box(ea, TOPMETAL1, cap_x + size - 4.0, EA_CAP_Y + 3.0, tab_x + 1.0, EA_CAP_Y + 5.0)
    stack(ea, tab_x, EA_CAP_Y + 4.0, 2, 5)
    wire(ea, METAL4, tab_x, EA_CAP_Y + 4.0, tab_x, channel_b.track[top_net], 0.4)
    stack(ea, tab_x, channel_b.track[top_net], 2, 3)
    box(ea, METAL5, cap_x + 3.0, EA_CAP_Y - 3.0, cap_x + 5.0, EA_CAP_Y)
    stack(ea, cap_x + 4.0, EA_CAP_Y - 2.0, 2, 4)
    wire(ea, METAL4, cap_x + 4.0, EA_CAP_Y - 2.0, cap_x + 4.0, channel_b.track[bottom_net], 0.4)
    stack(ea, cap_x + 4.0, channel_b.track[bottom_net], 2, 3)

# Ports
label(ea, METAL3, "vss", 0.5, channel_a.track["vss"])
for net in ("vddio", "inp", "inn", "out", "ib"):
    label(ea, METAL3, net, 0.5, channel_b.track[net])


# Write the two leaves and what they use
def save(path):
    options = pya.SaveLayoutOptions()
    options.select_all_cells()
    options.clear_cells()
    options.add_cell(core.cell_index())
    options.add_cell(ea.cell_index())
    layout.write(path, options)


os.makedirs(OUTPUT_DIR, exist_ok=True)
target = os.path.join(OUTPUT_DIR, "ikat_core.gds")
save(target)
print(f"ikat_core: wrote {target}")
