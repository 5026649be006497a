#!/usr/bin/env python3
"""Layout of ota2, the OTA of stage 2 and the inverter, written to build/gds/ota2.gds."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import (Device, Drawing, Placed, pair_buses, pair_gates, pair_well_ties, shapes,  # noqa: E402
                  snap, strap, tail_and_load, um)

# device sizes in um, as in the schematic
PAIR = {"w": 10, "l": 1, "ng": 1}       # XM1A, XM1B, XM2A, XM2B, each
TAIL = {"w": 20, "l": 2, "ng": 2}       # XMT
MIRROR = {"w": 2, "l": 2}               # XM3 and XM4, one finger each
DRIVER = {"w": 8, "l": 2, "ng": 4}      # XM6
LOAD = {"w": 40, "l": 2, "ng": 4}       # XM7
NULLING = {"w": 0.5, "l": 100}          # XRZ
MILLER = {"w": 15, "l": 15}             # XCC

# XRZ is drawn as straight segments in series. Each joint adds two contact heads, about
# 140 ohm at w 0.5u or 0.276 um of body, so the segments are shortened by that much per joint
# to keep the schematic's resistance.
SEGMENTS = 3
HEAD = 0.276
SEGMENT = snap((NULLING["l"] - (SEGMENTS - 1) * HEAD) / SEGMENTS)
RESISTOR_PITCH = 1.4

DUMMY = {"w": PAIR["w"], "l": PAIR["l"], "ng": 1}

drawing = Drawing("ota2")


# devices
pair = Device(drawing, "pmosHV", "ota2_pair", **PAIR)
dummy = Device(drawing, "pmosHV", "ota2_dummy", **DUMMY)
tail = Device(drawing, "pmosHV", "ota2_tail", **TAIL)
load = Device(drawing, "pmosHV", "ota2_load", **LOAD)
driver = Device(drawing, "nmosHV", "ota2_driver", **DRIVER)
mirror = Device(drawing, "nmosHV", "ota2_mirror", w=2 * MIRROR["w"], l=MIRROR["l"], ng=2)
mirror_dummy = Device(drawing, "nmosHV", "ota2_mirror_dummy", w=MIRROR["w"], l=MIRROR["l"], ng=1)

# vertical plan
RAIL = 0.5                     # ptap rail, bottom edge
X_LOW = (2.0, 2.7)             # X bus under the NMOS band
NMOS_Y = 3.3
WELL_Y = NMOS_Y + driver.height + 1.6
ROW_LOW = WELL_Y + 2.6         # bottom pair row, gate bar up
MINUS_Y = ROW_LOW + pair.height + 1.2
PLUS_Y = MINUS_Y + 1.2
ROW_HIGH = PLUS_Y + 1.1 + 0.68 + pair.height   # top pair row, mirrored, gate bar 0.68 below it
WELL_TOP = ROW_HIGH + 2.5
TAIL_Y = WELL_TOP + 2.6

# pair rows: X side (XM2, PLUS) as A, D1 side (XM1, MINUS) as B, a cross-coupled quad
# with a dummy at each end of both rows
LEFT_TAIL, LEFT_D1 = 0.4, 1.9
ARRAY_X = 4.0
GAP = 1.2
rows = {}
for name, y, flip, order in (("low", ROW_LOW, False, "dBAd"), ("high", ROW_HIGH, True, "dABd")):
    x = ARRAY_X
    placed = []
    for kind in order:
        device = dummy if kind == "d" else pair
        placed.append((kind, Placed(drawing, device, x, y, flip)))
        x += device.width + GAP
    rows[name] = placed
ARRAY_X1 = x - GAP
RIGHT_X, RIGHT_TAIL = ARRAY_X1 + 1.0, ARRAY_X1 + 2.5

buses = pair_buses(drawing, rows, "D1", LEFT_TAIL, RIGHT_TAIL, ARRAY_X, RIGHT_X, LEFT_D1, ARRAY_X1)

# gates: narrow units, so each row's gate line sits just off the bar's middle, the two rows
# on opposite sides
pair_gates(drawing, rows, (("high", -0.25), ("low", 0.25)), 0.3, PLUS_Y, MINUS_Y, ARRAY_X1)

# pair well and its ties to TAIL
tail_rails = pair_well_ties(drawing, (WELL_Y + 0.7, ROW_HIGH + 0.8), ARRAY_X, ARRAY_X1, LEFT_TAIL, RIGHT_TAIL)
drawing.box("NWell", ARRAY_X - 0.7, WELL_Y, ARRAY_X1 + 0.7, WELL_TOP)
drawing.box("ThickGateOx", ARRAY_X - 0.7, WELL_Y, ARRAY_X1 + 0.7, WELL_TOP)

# tail and load in one VDD well, gate bars up; only the left TAIL strap reaches the tail,
# since the load sits above the right one
xmt, xm7, tail_bus, vdd_bus = tail_and_load(drawing, tail, load, TAIL_Y, LEFT_TAIL)
strap(drawing, LEFT_TAIL, tail_rails[0][0], tail_bus[1],
      [tail_rails[0], buses["low"]["TAIL"], buses["high"]["TAIL"], tail_rails[1], tail_bus])
strap(drawing, RIGHT_TAIL, tail_rails[0][0], tail_rails[1][1],
      [tail_rails[0], buses["low"]["TAIL"], buses["high"]["TAIL"], tail_rails[1]])

# VBP joins both gate bars
bar_tail, bar_load = xmt.bar(), xm7.bar()
drawing.box("Metal1", bar_tail[2] - 0.2, min(bar_tail[1], bar_load[1]), bar_load[0] + 0.2, max(bar_tail[3], bar_load[3]))
drawing.stack(bar_tail[0], bar_tail[1], bar_tail[0] + 1.0, bar_tail[3], 1, 2)
drawing.pin("VBP", "Metal2", bar_tail[0], bar_tail[1], bar_tail[0] + 1.0, bar_tail[3])

# VDD ties above the gate bars
vdd_y = bar_tail[3] + 0.8
drawing.place(drawing.kit_cell("ntap1", w=um(xm7.x1 - xmt.x), l="1u"), xmt.x, vdd_y)
drawing.stack(xmt.x + 0.2, vdd_y, xm7.x1 - 0.2, vdd_y + 1.0, 1, 2)
for x in (xmt.x + 1.0, xmt.x1 - 1.6, xm7.x1 - 1.6):
    strap(drawing, x, vdd_bus[0], vdd_y + 1.0, [vdd_bus, (vdd_y, vdd_y + 1.0)])
drawing.pin("VDD", "Metal2", xmt.x, vdd_y, xmt.x + 1.0, vdd_y + 1.0)
drawing.box("NWell", xmt.x - 0.7, TAIL_Y - 0.7, xm7.x1 + 0.7, vdd_y + 1.7)
drawing.box("ThickGateOx", xmt.x - 0.7, TAIL_Y - 0.7, xm7.x1 + 0.7, vdd_y + 1.7)

# mirror: XM3 and XM4 as the two fingers of one device on a shared source (D1, VSS, X),
# with a dummy at each end
MIRROR_X = snap((ARRAY_X + ARRAY_X1) / 2 - (mirror.width + 2 * mirror_dummy.width + 2.0) / 2)
d1_low = (NMOS_Y + mirror.bar[1] - 0.15, NMOS_Y + mirror.bar[3] + 0.25)
band = []
x = MIRROR_X
for device in (mirror_dummy, mirror, mirror_dummy):
    band.append(Placed(drawing, device, x, NMOS_Y))
    x += device.width + 1.0
left_dummy, xm34, right_dummy = band
for device in (left_dummy, right_dummy):
    for strip in range(len(device.strips)):
        device.to_rail(strip, RAIL + 0.5)
    device.tie_dummy()
xm34.to_rail(1, RAIL + 0.5)
x0, y0, x1, y1 = xm34.bar()
d1_strip, x_strip = xm34.strips[0], xm34.strips[2]
drawing.box("Metal1", d1_strip - 0.08, y0, x1, y1)
drawing.box("Metal1", d1_strip - 0.08, NMOS_Y + mirror.height, d1_strip + 0.08, y1)
drawing.stack(x0 + 0.6, d1_low[0], x0 + 1.2, d1_low[1], 1, 2)
drawing.box("Metal2", LEFT_D1, d1_low[0], x0 + 1.2, d1_low[1])
drawing.box("Metal1", x_strip - 0.08, X_LOW[0], x_strip + 0.08, NMOS_Y)
drawing.stack(x_strip - 0.2, X_LOW[0], x_strip + 0.2, X_LOW[1], 1, 2)
strap(drawing, LEFT_D1, d1_low[0], buses["high"]["D1"][1], [d1_low, buses["low"]["D1"], buses["high"]["D1"]])
strap(drawing, RIGHT_X, X_LOW[0], buses["high"]["X"][1], [X_LOW, buses["low"]["X"], buses["high"]["X"]])

# nulling resistor right of the TAIL strap, from X on the bus under the NMOS band up to Z
rz_x = RIGHT_TAIL + 2.3
rz_y = NMOS_Y + driver.height + 1.6
resistor = drawing.kit_cell("rppd", w=um(NULLING["w"]), l=um(SEGMENT), b="0")
for index in range(SEGMENTS):
    drawing.place(resistor, rz_x + index * RESISTOR_PITCH, rz_y)
low_end = (rz_y - 0.43, rz_y - 0.13)
high_end = (rz_y + SEGMENT + 0.13, rz_y + SEGMENT + 0.43)
drawing.box("Metal1", rz_x + 0.02, X_LOW[0], rz_x + NULLING["w"] - 0.02, low_end[1])
drawing.stack(rz_x - 0.05, X_LOW[0], rz_x + NULLING["w"] + 0.05, X_LOW[1], 1, 2)
for index in range(SEGMENTS - 1):
    joint = high_end if index % 2 == 0 else low_end
    x = rz_x + index * RESISTOR_PITCH
    drawing.box("Metal1", x + 0.02, joint[0], x + RESISTOR_PITCH + NULLING["w"] - 0.02, joint[1])
z_x = rz_x + (SEGMENTS - 1) * RESISTOR_PITCH
z_end = high_end if SEGMENTS % 2 else low_end

# output driver right of the resistor, its gate down to the X bus in Metal3
xm6 = Placed(drawing, driver, z_x + NULLING["w"] + 1.2, NMOS_Y)
out_bus = xm6.band(0.15, 0.85)
drawing.box("Metal2", xm6.strips[1] - 0.2, out_bus[0], xm6.x1 + 2.0, out_bus[1])
for strip in range(len(xm6.strips)):
    if strip % 2 == 0:
        xm6.to_rail(strip, RAIL + 0.5)
    else:
        xm6.tap(strip, out_bus)
x0, y0, x1, y1 = xm6.bar()
middle = snap((x0 + x1) / 2)
drawing.stack(middle - 0.3, y0, middle + 0.3, y1, 1, 3)
drawing.box("Metal3", middle - 0.3, X_LOW[0], middle + 0.3, y1)
drawing.stack(middle - 0.3, X_LOW[0], middle + 0.3, X_LOW[1], 2, 3)
drawing.box("Metal2", x_strip - 0.2, X_LOW[0], middle + 0.3, X_LOW[1])

# substrate rail under the NMOS band
rail_x0, rail_x1 = MIRROR_X - 1.0, xm6.x1 + 1.0
drawing.place(drawing.kit_cell("ptap1", w=um(rail_x1 - rail_x0), l="1u"), rail_x0, RAIL)
drawing.box("Metal1", rail_x0 + 0.1, RAIL, rail_x1 - 0.1, RAIL + 1.0)
drawing.pin("VSS", "Metal1", rail_x0 + 0.1, RAIL, rail_x0 + 1.1, RAIL + 1.0)
drawing.box("ThickGateOx", MIRROR_X - 0.27, NMOS_Y - 0.52, xm6.x1 + 0.27, NMOS_Y + driver.height + 0.52)

# Miller cap above the driver, Z on its top plate, OUT on its bottom plate. Its place
# follows the kit cell's own MIM from the top edge down, which sits just above the load's
# OUT line, so MILLER alone sets the drawn capacitor.
capacitor = drawing.kit_cell("cmim", **{key: um(value) for key, value in MILLER.items()})
(mim_x0, mim_y0), (mim_x1, mim_y1) = max(
    shapes(capacitor, (36, 0)), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
plate_x0 = min(min(b[0][0] for b in shapes(capacitor, "TopMetal1")), mim_x0 - 0.06)
load_out = (xm7.x1 - 2.2, tail_bus[0], xm7.x1 - 0.2, tail_bus[0] + 1.2)
mim_top = load_out[3] + 0.3
z_box = (z_x - 0.57, mim_top + 0.7, z_x + 1.07, mim_top + 2.34)
cc_x = z_x + NULLING["w"] + 1.6 - mim_x0
cc_y = mim_top - mim_y1
drawing.place(capacitor, cc_x, cc_y)
drawing.box("Metal1", z_x + 0.02, min(z_end[0], z_box[1]), z_x + NULLING["w"] - 0.02, max(z_end[1], z_box[1] + 0.3))
drawing.stack(*z_box, 1, 6)
plate_top = cc_y + mim_y1 - 0.51
drawing.box("TopMetal1", z_box[0], z_box[1], cc_x + mim_x0 + 2.14, z_box[3])
# The strap comes down flush with the plate's left edge or beyond it: a step to the right
# there leaves a TopMetal1 notch under the 1.64 um of TM1.b.
drawing.box("TopMetal1", cc_x + plate_x0, plate_top - 0.5, cc_x + mim_x0 + 2.14, z_box[3])

# OUT from the driver up to the bottom plate in Metal4, and from the load across in Metal5
out_x = xm6.x1 + 0.4
drawing.stack(out_x, out_bus[0], out_x + 1.2, out_bus[1], 2, 4)
plate_y = cc_y + mim_y0 + 0.3
drawing.box("Metal4", out_x, out_bus[0], out_x + 1.2, plate_y + 1.2)
drawing.stack(out_x, plate_y, out_x + 1.2, plate_y + 1.2, 4, 5)
drawing.box("Metal5", min(out_x, cc_x + mim_x1), plate_y, out_x + 1.2, plate_y + 1.2)
drawing.pin("OUT", "Metal4", out_x, out_bus[1] + 0.5, out_x + 1.2, out_bus[1] + 1.5)

drawing.stack(*load_out, 2, 5)
drawing.box("Metal5", load_out[0], load_out[1], cc_x + mim_x0, load_out[3])

drawing.write()
