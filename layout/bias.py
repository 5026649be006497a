#!/usr/bin/env python3
"""Layout of bias, the bias and VCM generator, written to build/gds/bias.gds."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import Device, Drawing, Placed, shapes, snap, strap, um  # noqa: E402

# device sizes in um, as in the schematic
LOWER = {"w": 2, "l": 8}                # XMN0, XMN1, XMN2
UPPER = {"w": 4, "l": 2}                # XMNC0, XMNC1, XMNC2
UNIT = {"w": 10, "l": 2}                # XMP1, XMP2
DECOUPLING1 = {"w": 36, "l": 36}        # XCB1
DECOUPLING2 = {"w": 26, "l": 26}        # XCB2
FILTER = {"w": 58, "l": 58}             # XCV1, XCV2, each
DIVIDER = {"w": 0.5, "l": 487}          # XRU1..4, XRL1..4, each

# Each divider resistor is drawn as straight segments in series. A joint adds two contact
# heads, about 0.276 um of body at any width, so the segments are shortened by that much per
# joint to keep the schematic's resistance. Every drawn segment is a device of its own in the
# extracted netlist and slows every transient of the chain, so we keep their number low.
SEGMENTS = 2
HEAD = 0.276
SEGMENT = snap((DIVIDER["l"] - (SEGMENTS - 1) * HEAD) / SEGMENTS)
RESISTOR_PITCH = 1.4

# The upper (U) and lower (L) halves share one stack of horizontal bars as U L L U groups,
# common-centroid across the stack, so a gradient moves both halves alike and VCM stays at
# VDD/2.
GROUP = "ULLU"

# self-cascode columns, left to right: reference in the middle, a dummy at each end
COLUMNS = ["d", "1", "0", "2", "d"]
DRAIN = {"0": "IREF", "1": "VBP1", "2": "VBP2"}

drawing = Drawing("bias")


def mim(cell):
    """The MIM box of a kit capacitor, in the cell's own coordinates."""
    (x0, y0), (x1, y1) = max(shapes(cell, (36, 0)),
                             key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    return x0, y0, x1, y1


def capacitor(sizes, x, y):
    """A kit capacitor with its Metal5 plate's lower left corner at (x, y); its MIM box."""
    cell = drawing.kit_cell("cmim", **{key: um(value) for key, value in sizes.items()})
    x0, y0, x1, y1 = mim(cell)
    drawing.place(cell, x - x0 + 0.6, y - y0 + 0.6)
    return x + 0.6, y + 0.6, x + 0.6 + x1 - x0, y + 0.6 + y1 - y0


# devices
lower = Device(drawing, "nmosHV", "bias_lower", w=LOWER["w"], l=LOWER["l"], ng=1)
upper = Device(drawing, "nmosHV", "bias_upper", w=UPPER["w"], l=UPPER["l"], ng=1)
unit = Device(drawing, "pmosHV", "bias_unit", w=UNIT["w"], l=UNIT["l"], ng=1)

# vertical plan of the device block
STRAP_X = 0.4                  # VSS strap up the left edge
RAIL = 0.5                     # bottom ptap rail
LOW_Y = 3.0                    # lower devices, gate bar up
UP_Y = LOW_Y + lower.bar[3] + 0.8 + upper.bar[3]    # upper devices, mirrored, gate bar down
TOP_RAIL = UP_Y + 1.0
WELL_Y = TOP_RAIL + 2.0
UNIT_Y = WELL_Y + 0.7 + unit.bar[3]                  # PMOS units, mirrored, gate bar down
CHANNEL = (LOW_Y + lower.bar[1], UP_Y - upper.bar[1])

# self-cascode columns: each upper device sits with its source on its lower device's drain
LOW_X = 2.5
columns = []
for index, kind in enumerate(COLUMNS):
    x = LOW_X + index * (lower.width + 1.0)
    bottom = Placed(drawing, lower, x, LOW_Y)
    top = Placed(drawing, upper, bottom.strips[1] - upper.strips[0], UP_Y, flip=True)
    columns.append((kind, bottom, top))
BLOCK_X1 = columns[-1][2].x1 + 0.8

# IREF: every gate bar of the three pairs, and the reference's drain
iref_x0 = LOW_X - 0.5
iref_x1 = max(top.bar()[2] for kind, bottom, top in columns if kind != "d")
drawing.box("Metal2", iref_x0, CHANNEL[0], iref_x1, CHANNEL[1])
drawing.pin("IREF", "Metal2", iref_x0, CHANNEL[0], iref_x0 + 1.0, CHANNEL[1])

low_span = (LOW_Y, LOW_Y + lower.height)
up_span = (UP_Y - upper.height, UP_Y)
drains = {}
for kind, bottom, top in columns:
    if kind == "d":
        for device, rail in ((bottom, RAIL + 0.5), (top, TOP_RAIL)):
            for strip in range(len(device.strips)):
                drawing.box("Metal1", device.strips[strip] - 0.08, min(device.y, rail),
                            device.strips[strip] + 0.08, max(device.y, rail))
            device.tie_dummy()
        continue
    bottom.to_rail(0, RAIL + 0.5)
    for device in (bottom, top):
        x0, y0, x1, y1 = device.bar()
        middle = snap((x0 + x1) / 2)
        drawing.stack(middle - 0.3, y0, middle + 0.3, y1, 1, 2)

    # X of the pair in Metal3 across the IREF channel
    x = bottom.strips[1]
    bottom.tap(1, low_span)
    top.tap(0, up_span)
    drawing.stack(x - 0.2, low_span[0] + 0.15, x + 0.2, low_span[1] - 0.15, 2, 3)
    drawing.stack(x - 0.2, up_span[0] + 0.15, x + 0.2, up_span[1] - 0.15, 2, 3)
    drawing.box("Metal3", x - 0.2, low_span[0] + 0.15, x + 0.2, up_span[1] - 0.15)

    top.tap(1, up_span)
    drains[DRAIN[kind]] = top.strips[1]
drawing.box("Metal2", drains["IREF"] - 0.2, CHANNEL[1] - 0.1, drains["IREF"] + 0.2, up_span[1] - 0.15)

# substrate rails below and above the NMOS rows
for y in (RAIL, TOP_RAIL):
    drawing.place(drawing.kit_cell("ptap1", w=um(BLOCK_X1 - STRAP_X), l="1u"), STRAP_X, y)
    drawing.box("Metal1", STRAP_X + 0.1, y, BLOCK_X1 - 0.1, y + 1.0)
drawing.box("ThickGateOx", LOW_X - 0.27, LOW_Y - 0.52, BLOCK_X1 - 0.53, UP_Y + 0.52)
drawing.pin("VSS", "Metal1", STRAP_X + 1.0, RAIL, STRAP_X + 2.0, RAIL + 1.0)

# PMOS units above the VBP1 and VBP2 pairs, diode-connected, sources up to the VDD tap
units = {}
for net in ("VBP1", "VBP2"):
    x = drains[net] - unit.strips[1]
    device = Placed(drawing, unit, x, UNIT_Y, flip=True)
    x0, y0, x1, y1 = device.bar()
    drain = device.strips[1]
    drawing.box("Metal1", x0, y0, drain + 0.08, y1)
    drawing.box("Metal1", drain - 0.08, y1, drain + 0.08, UNIT_Y - unit.height)
    drawing.stack(drain - 0.3, y0, drain + 0.1, y1, 1, 2)
    drawing.box("Metal1", device.strips[0] - 0.08, UNIT_Y, device.strips[0] + 0.08, UNIT_Y + 0.8)
    units[net] = device
vdd_y = UNIT_Y + 0.8
well_x0 = units["VBP1"].x - 1.5
well_x1 = units["VBP2"].x1 + 1.5
drawing.place(drawing.kit_cell("ntap1", w=um(well_x1 - well_x0 - 1.4), l="1u"), well_x0 + 0.7, vdd_y)
drawing.stack(well_x0 + 0.9, vdd_y, well_x1 - 0.9, vdd_y + 1.0, 1, 2)
drawing.box("NWell", well_x0, WELL_Y, well_x1, vdd_y + 1.7)
drawing.box("ThickGateOx", well_x0, WELL_Y, well_x1, vdd_y + 1.7)

# VBP1 and VBP2 up from their pairs' drains through the unit's gate bar to a Metal3 line each
vbp_y = {"VBP1": UNIT_Y - 8.0, "VBP2": UNIT_Y - 6.0}
for net, x in ((net, drains[net]) for net in ("VBP1", "VBP2")):
    drawing.box("Metal2", x - 0.2, up_span[0] + 0.15, x + 0.2, vbp_y[net] + 0.8)
    drawing.stack(x - 0.2, vbp_y[net], x + 0.2, vbp_y[net] + 0.8, 2, 3)

# decoupling caps right of the device block, each top plate reached from a column of its own
# on its left; TopMetal1 keeps 1.64 um from the next plate
COLUMN = 1.2 + 1.64 + 1.2
cb1_x = BLOCK_X1 + COLUMN
cb1 = capacitor(DECOUPLING1, cb1_x, 0)
cb2_x = cb1[2] + 0.6 + COLUMN
cb2 = capacitor(DECOUPLING2, cb2_x, 0)
for net, column_x, plate in (("VBP1", BLOCK_X1 + 1.2, cb1), ("VBP2", cb1[2] + 0.6 + 1.2, cb2)):
    y = vbp_y[net]
    drawing.box("Metal3", drains[net] - 0.2, y, column_x + 1.64, y + 0.8)
    drawing.stack(column_x, y - 0.42, column_x + 1.64, y + 1.22, 3, 6)
    drawing.box("TopMetal1", column_x, y - 0.42, plate[0] + 2.0, y + 1.22)
    drawing.pin(net, "Metal3", column_x - 1.0, y, column_x, y + 0.8)

# VDD: the unit tap, both decoupling plates joined above the VBP2 column
drawing.box("Metal2", LOW_X, vdd_y, well_x1 - 0.9, vdd_y + 1.0)
drawing.stack(well_x1 - 2.5, vdd_y, well_x1 - 0.9, vdd_y + 1.0, 2, 5)
drawing.box("Metal5", well_x1 - 2.5, vdd_y, cb1[0], vdd_y + 1.0)
drawing.box("Metal5", cb1[2], vbp_y["VBP2"] + 3.0, cb2[0], cb2[3])
drawing.pin("VDD", "Metal2", LOW_X, vdd_y, LOW_X + 1.0, vdd_y + 1.0)

# VCM filter right of the decoupling caps: XCV2 beside XCB2, whose VDD plate it shares, and
# XCV1 with its VSS plate at the right end
cv2 = capacitor(FILTER, cb2[2] + 0.6 + 1.2, 0)
cv1 = capacitor(FILTER, cv2[2] + 0.6 + 1.2, 0)
drawing.box("Metal5", cb2[2], cb2[1], cv2[0], cb2[3])
drawing.box("TopMetal1", cv2[2] - 2.0, cv2[1] + 20.0, cv1[0] + 2.0, cv2[1] + 24.0)

# divider bars above the device block, running under every capacitor
count = 8 * SEGMENTS
BAR_X = LOW_X
BAR_Y = snap(vdd_y + 1.7 + 2.0)
resistor = drawing.kit_cell("rppd", w=um(DIVIDER["w"]), l=um(SEGMENT), b="0")
kinds = [GROUP[index % len(GROUP)] for index in range(count)]
ys = [BAR_Y + (count - 1 - index) * RESISTOR_PITCH for index in range(count)]
for y in ys:
    drawing.place(resistor, BAR_X + SEGMENT, y, rotation=math.pi / 2)


def pad(position, side):
    """Metal1 of a bar's contact head at its left or right end."""
    y = ys[position]
    x = BAR_X - 0.43 if side == "left" else BAR_X + SEGMENT + 0.13
    return x, y + 0.02, x + 0.3, y + DIVIDER["w"] - 0.02


def join(first, second, side):
    """Two bars' ends joined, in Metal1 when they are neighbours, else over Metal2."""
    x0, y0, x1, y1 = pad(max(first, second), side)
    y1 = pad(min(first, second), side)[3]
    if abs(first - second) == 1:
        drawing.box("Metal1", x0, y0, x1, y1)
        return
    for position in (first, second):
        drawing.stack(*pad(position, side), 1, 2)
    drawing.box("Metal2", x0, y0, x1, y1)


# Each half is one chain of bars from the top down, joined at the right and left ends in
# turn, so both of its ends are on the left: the U chain from VCM to VDD, the L chain from
# VCM to VSS.
chains = {}
for half in "UL":
    positions = [index for index, kind in enumerate(kinds) if kind == half]
    chains[half] = positions
    for step, (first, second) in enumerate(zip(positions, positions[1:])):
        join(first, second, "right" if step % 2 == 0 else "left")
join(chains["U"][0], chains["L"][0], "left")

# VDD down to the unit tap's Metal2
x0, y0, x1, y1 = pad(chains["U"][-1], "left")
drawing.stack(x0, y0, x1, y1, 1, 2)
drawing.box("Metal2", x0, vdd_y, x1, y1)
drawing.box("Metal2", x0, vdd_y, LOW_X + 1.0, vdd_y + 1.0)

# VSS out to the strap
x0, y0, x1, y1 = pad(chains["L"][-1], "left")
vss_top = y1 + 0.2
drawing.box("Metal1", STRAP_X, y0, x1, y1)
drawing.stack(STRAP_X, y0 - 0.2, STRAP_X + 0.8, vss_top, 1, 3)

# VCM up to a TopMetal1 strap above the bars, into XCV2's top plate
x0, y0, x1, y1 = pad(chains["U"][0], "left")
vcm_y = snap(ys[0] + 1.4)
drawing.stack(x0, y0, x1, y1, 1, 2)
drawing.box("Metal2", x0, y0, x1, vcm_y)
drawing.stack(x0, vcm_y, x0 + 1.64, vcm_y + 4.0, 2, 6)
drawing.box("TopMetal1", x0, vcm_y, cv2[0] + 2.0, vcm_y + 4.0)
drawing.pin("VCM", "Metal2", x0, vcm_y, x0 + 1.64, vcm_y + 1.0)

# VSS strap up the left edge to both rails and the divider's end, and along the bottom
# rail in Metal2 to XCV1's plate
rail_spans = [(RAIL, RAIL + 1.0), (TOP_RAIL, TOP_RAIL + 1.0)]
for low, high in rail_spans:
    drawing.stack(STRAP_X, low, STRAP_X + 0.8, high, 1, 2)
strap(drawing, STRAP_X, RAIL, vss_top, rail_spans)
plate_x = cv1[0] - 0.6
drawing.box("Metal2", STRAP_X, RAIL, plate_x + 0.6, RAIL + 1.0)
drawing.stack(plate_x, RAIL, plate_x + 0.6, RAIL + 1.0, 2, 5)

drawing.write()
