#!/usr/bin/env python3
"""Layout of ota1, the first-stage OTA, written to build/gds/ota1.gds."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import (Device, Drawing, Placed, pair_buses, pair_gates, pair_well_ties, snap,  # noqa: E402
                  strap, tail_and_load, um)

# device sizes in um, as in the schematic
PAIR = {"w": 120, "l": 1, "ng": 12}     # XM1A..D and XM2A..D, each
TAIL = {"w": 380, "l": 2, "ng": 38}     # XMT
MIRROR = {"w": 16, "l": 8, "ng": 4}     # XM3 and XM4, each
DRIVER = {"w": 36, "l": 1, "ng": 4}     # XM6
LOAD = {"w": 100, "l": 2, "ng": 10}     # XM7
NULLING = {"w": 0.5, "l": 29}           # XRZ
MILLER = {"w": 30, "l": 30}             # XCC

# row-end dummies: two fingers of the pair's own
DUMMY = {"w": 2 * PAIR["w"] / PAIR["ng"], "l": PAIR["l"], "ng": 2}

drawing = Drawing("ota1")

# devices
pair = Device(drawing, "pmosHV", "ota1_pair", **PAIR)
dummy = Device(drawing, "pmosHV", "ota1_dummy", **DUMMY)
tail = Device(drawing, "pmosHV", "ota1_tail", **TAIL)
load = Device(drawing, "pmosHV", "ota1_load", **LOAD)
driver = Device(drawing, "nmosHV", "ota1_driver", **DRIVER)
mirror = Device(drawing, "nmosHV", "ota1_mirror", w=MIRROR["w"] / MIRROR["ng"], l=MIRROR["l"], ng=1)

# vertical plan
RAIL = 0.5                     # ptap rail, bottom edge
NMOS_Y = 3.0
WELL_Y = NMOS_Y + driver.height + 1.4
ROW_LOW = WELL_Y + 2.6         # bottom pair row, gate bar up
MINUS_Y = ROW_LOW + pair.height + 1.2
PLUS_Y = MINUS_Y + 1.2
ROW_HIGH = PLUS_Y + 1.1 + 0.68 + pair.height   # top pair row, mirrored, gate bar 0.68 below it
WELL_TOP = ROW_HIGH + 2.5
TAIL_Y = WELL_TOP + 1.9 + 0.7

# pair rows: ABBA over BAAB with a dummy at each end
LEFT_TAIL, LEFT_D2 = 0.4, 1.9
ARRAY_X = 4.0
GAP = 1.2
rows = {}
for name, y, flip, order in (("low", ROW_LOW, False, "dBAABd"), ("high", ROW_HIGH, True, "dABBAd")):
    x = ARRAY_X
    placed = []
    for kind in order:
        device = dummy if kind == "d" else pair
        placed.append((kind, Placed(drawing, device, x, y, flip)))
        x += device.width + GAP
    rows[name] = placed
ARRAY_X1 = x - GAP
RIGHT_X, RIGHT_TAIL = ARRAY_X1 + 1.0, ARRAY_X1 + 2.5

buses = pair_buses(drawing, rows, "D2", LEFT_TAIL, RIGHT_TAIL, ARRAY_X, RIGHT_X, LEFT_D2, ARRAY_X1)

# gates: the top row reaches PLUS short and MINUS long, the bottom row the reverse
pair_gates(drawing, rows, (("high", -3.0), ("low", 3.0)), 0.4, PLUS_Y, MINUS_Y, ARRAY_X1)

# pair well and its ties to TAIL
tail_rails = pair_well_ties(drawing, (WELL_Y + 0.7, ROW_HIGH + 0.8), ARRAY_X, ARRAY_X1, LEFT_TAIL, RIGHT_TAIL)
drawing.box("NWell", ARRAY_X - 0.7, WELL_Y, ARRAY_X1 + 0.7, WELL_TOP)

# tail and load devices in one VDD well, gate bars up
xmt, xm7, tail_bus, vdd_bus = tail_and_load(drawing, tail, load, TAIL_Y, LEFT_TAIL)
for x in (LEFT_TAIL, RIGHT_TAIL):
    strap(drawing, x, tail_rails[0][0], tail_bus[1],
          [tail_rails[0], buses["low"]["TAIL"], buses["high"]["TAIL"], tail_rails[1], tail_bus])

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
drawing.box("ThickGateOx", ARRAY_X - 0.7, WELL_Y, ARRAY_X1 + 0.7, WELL_TOP)

# mirror, interdigitated ABBA with sources down to the rail, and the output driver
units = MIRROR["ng"] * 2
pitch = mirror.width + 1.0
MIRROR_X = snap((ARRAY_X + ARRAY_X1) / 2 - (units * pitch - 1.0) / 2)
pattern = "".join("A" if (index + 1) % 4 in (0, 1) else "B" for index in range(units))
x_bus = (NMOS_Y + 0.3, NMOS_Y + 1.3)
d2_bus = (NMOS_Y + 2.2, mirror.bar[3] + NMOS_Y + 0.2)
drawing.box("Metal2", LEFT_D2, d2_bus[0], MIRROR_X + units * pitch - 1.0, d2_bus[1])
for index, kind in enumerate(pattern):
    unit = Placed(drawing, mirror, MIRROR_X + index * pitch, NMOS_Y)
    unit.to_rail(0, RAIL + 0.5)
    unit.tap(1, (d2_bus[0], NMOS_Y + mirror.height) if kind == "A" else x_bus)
    x0, y0, x1, y1 = unit.bar()
    drawing.stack(x0, y0, x0 + 0.6, y1, 1, 2)
strap(drawing, LEFT_D2, d2_bus[0], buses["high"]["D2"][1], [d2_bus, buses["low"]["D2"], buses["high"]["D2"]])
strap(drawing, RIGHT_X, x_bus[0], buses["high"]["X"][1], [x_bus, buses["low"]["X"], buses["high"]["X"]])

# right of the X strap, so their vias down to the X bus stay apart
xm6 = Placed(drawing, driver, max(MIRROR_X + units * pitch + 3.0, RIGHT_X + 2.3), NMOS_Y)
out_bus = xm6.band(0.35, 0.95)
drawing.box("Metal2", xm6.x, out_bus[0], xm6.x1 + 2.0, out_bus[1])
for strip in range(len(xm6.strips)):
    if strip % 2 == 0:
        xm6.to_rail(strip, RAIL + 0.5)
    else:
        xm6.tap(strip, out_bus)
x0, y0, x1, y1 = xm6.bar()
middle = snap((x0 + x1) / 2)
drawing.stack(middle - 0.3, y0, middle + 0.3, y1, 1, 3)
drawing.box("Metal3", middle - 0.3, x_bus[0], middle + 0.3, y1)
drawing.stack(middle - 0.3, x_bus[0], middle + 0.3, x_bus[1], 2, 3)

# substrate rail under the NMOS band
rail_x0, rail_x1 = MIRROR_X - 1.0, xm6.x1 + 1.0
drawing.place(drawing.kit_cell("ptap1", w=um(rail_x1 - rail_x0), l="1u"), rail_x0, RAIL)
drawing.box("Metal1", rail_x0 + 0.1, RAIL, rail_x1 - 0.1, RAIL + 1.0)
drawing.pin("VSS", "Metal1", rail_x0 + 0.1, RAIL, rail_x0 + 1.1, RAIL + 1.0)
drawing.box("ThickGateOx", MIRROR_X - 0.7, NMOS_Y - 0.8, xm6.x1 + 0.7, WELL_Y)

# nulling resistor from X up to Z, and the Miller cap with OUT on its bottom plate
rz_x = max(RIGHT_TAIL + 3.5, xm6.x1 + 2.5)
rz_y = NMOS_Y + 2.0
drawing.place(drawing.kit_cell("rppd", w=um(NULLING["w"]), l=um(NULLING["l"]), b="0"), rz_x, rz_y)
drawing.box("Metal2", MIRROR_X, x_bus[0], rz_x + 0.55, x_bus[1])
drawing.box("Metal1", rz_x - 0.05, x_bus[0], rz_x + 0.55, rz_y - 0.13)
drawing.stack(rz_x - 0.05, x_bus[0], rz_x + 0.55, x_bus[1], 1, 2)

cc_x, cc_y = rz_x + 4.0, NMOS_Y + 1.5
drawing.place(drawing.kit_cell("cmim", w=um(MILLER["w"]), l=um(MILLER["l"])), cc_x, cc_y)
z_y = rz_y + NULLING["l"] + 0.13
z_box = (rz_x - 0.57, cc_y + MILLER["l"] + 0.7, rz_x + 1.07, cc_y + MILLER["l"] + 2.34)
drawing.box("Metal1", rz_x + 0.02, z_y, rz_x + 0.48, z_box[1])
drawing.stack(*z_box, 1, 6)
plate_top = cc_y + MILLER["l"] - 0.51
drawing.box("TopMetal1", z_box[0], z_box[1], cc_x + 2.14, z_box[3])
drawing.box("TopMetal1", cc_x + 0.5, plate_top - 0.5, cc_x + 2.14, z_box[3])

out_y = (out_bus[0] + 0.5, out_bus[0] + 2.5)
drawing.stack(xm6.x1 + 0.4, out_y[0], xm6.x1 + 1.6, out_y[1], 2, 4)
drawing.box("Metal4", xm6.x1 + 0.4, out_y[0], cc_x - 1.0, out_y[1])
drawing.box("Metal5", cc_x - 2.2, out_y[0], cc_x, out_y[1])
drawing.stack(cc_x - 2.2, out_y[0], cc_x - 1.0, out_y[1], 4, 5)
drawing.pin("OUT", "Metal4", xm6.x1 + 2.0, out_y[0], xm6.x1 + 3.0, out_y[1])

load_middle = snap((xm7.x + xm7.x1) / 2)
drawing.stack(load_middle - 1.0, tail_bus[0], load_middle + 1.0, tail_bus[1], 2, 5)
drawing.box("Metal5", load_middle - 1.0, cc_y + MILLER["l"], load_middle + 1.0, tail_bus[1])

drawing.write()
