#!/usr/bin/env python3
"""Layout of bias, the bias and VCM generator, written to build/gds/bias.gds."""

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
# joint to keep the schematic's resistance.
SEGMENTS = 10
HEAD = 0.276
SEGMENT = snap((DIVIDER["l"] - (SEGMENTS - 1) * HEAD) / SEGMENTS)
RESISTOR_PITCH = 1.4

# The upper (U) and lower (L) halves share one row as L U U L groups, so a gradient along
# the row moves both halves alike and VCM stays at VDD/2.
GROUP = "LUUL"

# self-cascode columns, left to right: reference in the middle, a dummy at each end
COLUMNS = ["d", "1", "0", "2", "d"]
DRAIN = {"0": "IREF", "1": "VBP1", "2": "VBP2"}

drawing = Drawing("bias")


def tie_dummy(device):
    """Gate bar widened over every strip and joined to them, so the dummy is shorted."""
    x0, y0, x1, y1 = device.bar()
    edge = device.at(device.device.height)
    drawing.box("Metal1", device.strips[0] - 0.08, y0, device.strips[-1] + 0.08, y1)
    for strip in device.strips:
        drawing.box("Metal1", strip - 0.08, edge, strip + 0.08, y0 if not device.flip else y1)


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
            tie_dummy(device)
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

# VCM filter above, its bottom plates VSS (left) and VDD (right), and the divider under it
ROW_Y = max(cb1[3], cb2[3], vdd_y + 1.7) + 1.6
cv1 = capacitor(FILTER, 0, ROW_Y)
cv2 = capacitor(FILTER, cv1[2] + 0.6 + 0.6 + 0.6, ROW_Y)
drawing.box("Metal5", cv2[0] + 2.0, cb1[3], cb1[2], ROW_Y + 0.6)
drawing.box("TopMetal1", cv1[2] - 2.0, ROW_Y + 20.0, cv2[0] + 2.0, ROW_Y + 24.0)

div_y = snap(ROW_Y + 0.6 + (cv1[3] - cv1[1] - SEGMENT) / 2)
resistor = drawing.kit_cell("rppd", w=um(DIVIDER["w"]), l=um(SEGMENT), b="0")
count = 8 * SEGMENTS
kinds = [GROUP[index % len(GROUP)] for index in range(count)]
xs = [LOW_X + index * RESISTOR_PITCH for index in range(count)]
for x in xs:
    drawing.place(resistor, x, div_y)
ends = {"low": (div_y - 0.43, div_y - 0.13), "high": (div_y + SEGMENT + 0.13, div_y + SEGMENT + 0.43)}


def join(first, second, side):
    """Two segments' ends joined, in Metal1 when they are neighbours, else over Metal2."""
    y0, y1 = ends[side]
    a, b = sorted((xs[first], xs[second]))
    if abs(first - second) == 1:
        drawing.box("Metal1", a + 0.02, y0, b + DIVIDER["w"] - 0.02, y1)
        return
    for x in (a, b):
        drawing.stack(x + 0.02, y0, x + DIVIDER["w"] - 0.02, y1, 1, 2)
    drawing.box("Metal2", a + 0.02, y0, b + DIVIDER["w"] - 0.02, y1)


# Each half is one chain through its own positions, starting on the low side: the L chain
# from VSS on the left to VCM on the right, the U chain from VCM back to VDD.
chains = {}
for half in "LU":
    positions = [index for index, kind in enumerate(kinds) if kind == half]
    chains[half] = positions
    for step, (first, second) in enumerate(zip(positions, positions[1:])):
        join(first, second, "high" if step % 2 == 0 else "low")
vss_end, vcm_low = chains["L"][0], chains["L"][-1]
vcm_high, vdd_end = chains["U"][-1], chains["U"][0]
join(vcm_low, vcm_high, "low")

low0, low1 = ends["low"]
drawing.box("Metal1", STRAP_X, low0, xs[vss_end] + DIVIDER["w"] - 0.02, low1)
drawing.stack(STRAP_X, low0 - 0.25, STRAP_X + 0.8, low1 + 0.25, 1, 3)
x = xs[vdd_end]
drawing.stack(x + 0.02, low0, x + DIVIDER["w"] - 0.02, low1, 1, 2)
drawing.box("Metal2", x + 0.02, vdd_y, x + DIVIDER["w"] - 0.02, low1)

# VCM out to a column right of the filter, up to both top plates
x = xs[max(vcm_low, vcm_high)]
vcm_x = cv2[2] + 0.6 + 1.2
drawing.stack(x + 0.02, low0, x + DIVIDER["w"] - 0.02, low1, 1, 2)
drawing.box("Metal2", x + 0.02, low0, vcm_x + 1.64, low1)
drawing.stack(vcm_x, low0 - 0.67, vcm_x + 1.64, low1 + 0.67, 2, 6)
drawing.box("TopMetal1", cv2[2] - 2.0, low0 - 0.67, vcm_x + 1.64, low1 + 0.67)
drawing.pin("VCM", "Metal2", vcm_x - 1.0, low0, vcm_x, low1)

# VSS strap up the left edge: both rails, the divider's end and the left filter's plate
rail_spans = [(RAIL, RAIL + 1.0), (TOP_RAIL, TOP_RAIL + 1.0)]
for low, high in rail_spans:
    drawing.stack(STRAP_X, low, STRAP_X + 0.8, high, 1, 2)
strap(drawing, STRAP_X, RAIL, low1 + 0.25, rail_spans)
drawing.stack(STRAP_X, ROW_Y + 1.0, STRAP_X + 0.8, ROW_Y + 3.0, 3, 5)

drawing.write()
