#!/usr/bin/env python3
"""Layout of ota1, the first-stage OTA, written to build/gds/ota1.gds."""

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import pcells  # noqa: E402

OUTPUT = pcells.ROOT / "build" / "gds" / "ota1.gds"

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

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
GRID = 0.005

library = gdstk.Library("ota1")
top = gdstk.Cell("ota1")


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


def box(layer, x0, y0, x1, y1, cell=None):
    corner0 = (snap(min(x0, x1)), snap(min(y0, y1)))
    corner1 = (snap(max(x0, x1)), snap(max(y0, y1)))
    (cell or top).add(gdstk.rectangle(corner0, corner1, *LAYER[layer]))


def cuts(layer, x0, y0, x1, y1, size, space, margin, cell=None):
    def starts(low, high):
        count = max(1, int((high - low - 2 * margin - size) // (size + space)) + 1)
        first = snap((low + high) / 2 - (count * size + (count - 1) * space) / 2)
        return [first + index * (size + space) for index in range(count)]

    for x in starts(x0, x1):
        for y in starts(y0, y1):
            box(layer, x, y, x + size, y + size, cell)


def stack(x0, y0, x1, y1, bottom, upper, cell=None):
    """Pads on metal levels bottom..upper (1 is Metal1) over one box, joined by vias."""
    for level in range(bottom, upper + 1):
        box(METALS[level - 1], x0, y0, x1, y1, cell)
    for level in range(bottom, upper):
        if level == 5:
            cuts("TopVia1", x0, y0, x1, y1, 0.42, 0.42, 0.42, cell)
        else:
            cuts(CUTS[level - 1], x0, y0, x1, y1, 0.19, 0.29, 0.06, cell)


def pin(name, level, x0, y0, x1, y1):
    layer, _ = LAYER[METALS[level - 1]]
    box(METALS[level - 1], x0, y0, x1, y1)
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer, 2))
    top.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=25))


def kit_cell(kind, **parameters):
    cell, subcells = pcells.device(kind, **parameters)
    for each in [cell, *subcells]:
        if each.name not in {known.name for known in library.cells}:
            library.add(each)
    return cell


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]


class Device:
    """A kit MOS PCell with a contacted poly bar joining its gates above the active area."""

    def __init__(self, kind, name, w, l, ng):
        pcell = kit_cell(kind, w=um(w), l=um(l), ng=str(ng))
        activ = max(shapes(pcell, LAYER["Activ"]), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        self.width, self.height = activ[1][0], activ[1][1]
        self.strips = sorted(snap((b[0][0] + b[1][0]) / 2) for b in shapes(pcell, LAYER["Metal1"]))
        fingers = shapes(pcell, LAYER["GatPoly"])
        left = min(b[0][0] for b in fingers)
        right = max(b[1][0] for b in fingers)
        poly_top = max(b[1][1] for b in fingers)

        self.cell = gdstk.Cell(name)
        self.cell.add(gdstk.Reference(pcell))
        box("GatPoly", left, poly_top, right, poly_top + 0.5, self.cell)
        cuts("Cont", left, poly_top, right, poly_top + 0.5, 0.16, 0.24, 0.1, self.cell)
        self.bar = (left + 0.05, poly_top + 0.05, right - 0.05, poly_top + 0.45)
        box("Metal1", *self.bar, self.cell)
        library.add(self.cell)


class Placed:
    """A Device placed in the top cell, optionally mirrored so that its gate bar faces down."""

    def __init__(self, device, x, y, flip=False):
        self.device, self.x, self.y, self.flip = device, x, y, flip
        top.add(gdstk.Reference(device.cell, (x, y), x_reflection=flip))
        self.x1 = x + device.width
        self.strips = [x + strip for strip in device.strips]

    def band(self, low, high):
        """Global y span of a local span given as fractions of the active height."""
        ends = [self.at(fraction * self.device.height) for fraction in (low, high)]
        return min(ends), max(ends)

    def at(self, local_y):
        return self.y - local_y if self.flip else self.y + local_y

    def bar(self):
        x0, y0, x1, y1 = self.device.bar
        ends = sorted((self.at(y0), self.at(y1)))
        return self.x + x0, ends[0], self.x + x1, ends[1]

    def tap(self, strip, span):
        """Via from one source or drain strip up to a Metal2 bus over the span."""
        x = self.strips[strip]
        stack(x - 0.2, span[0] + 0.15, x + 0.2, span[1] - 0.15, 1, 2)

    def to_rail(self, strip, rail_y):
        """Metal1 from a strip down to a rail below the device."""
        x = self.strips[strip]
        box("Metal1", x - 0.08, self.y, x + 0.08, rail_y)


def strap(x, y0, y1, buses, level=3):
    """Vertical wire of width 0.8 at x with vias down to each Metal2 bus span it crosses."""
    box(METALS[level - 1], x, y0, x + 0.8, y1)
    for low, high in buses:
        stack(x, low, x + 0.8, high, 2, level)


# devices
pair = Device("pmosHV", "ota1_pair", **PAIR)
dummy = Device("pmosHV", "ota1_dummy", **DUMMY)
tail = Device("pmosHV", "ota1_tail", **TAIL)
load = Device("pmosHV", "ota1_load", **LOAD)
driver = Device("nmosHV", "ota1_driver", **DRIVER)
mirror = Device("nmosHV", "ota1_mirror", w=MIRROR["w"] / MIRROR["ng"], l=MIRROR["l"], ng=1)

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
        placed.append((kind, Placed(device, x, y, flip)))
        x += device.width + GAP
    rows[name] = placed
ARRAY_X1 = x - GAP
RIGHT_X, RIGHT_TAIL = ARRAY_X1 + 1.0, ARRAY_X1 + 2.5

buses = {}
for name, placed in rows.items():
    first = placed[1][1]
    spans = {"TAIL": first.band(0.06, 0.26), "X": first.band(0.4, 0.6), "D2": first.band(0.74, 0.94)}
    buses[name] = spans
    box("Metal2", LEFT_TAIL, spans["TAIL"][0], RIGHT_TAIL + 0.8, spans["TAIL"][1])
    box("Metal2", ARRAY_X, spans["X"][0], RIGHT_X + 0.8, spans["X"][1])
    box("Metal2", LEFT_D2, spans["D2"][0], ARRAY_X1, spans["D2"][1])
    for kind, device in placed:
        drain = {"A": "X", "B": "D2", "d": "TAIL"}[kind]
        for strip in range(len(device.strips)):
            device.tap(strip, spans["TAIL"] if strip % 2 == 0 else spans[drain])
        if kind == "d":
            x0, y0, x1, y1 = device.bar()
            edge = device.at(device.device.height)
            box("Metal1", device.strips[0] - 0.08, y0, device.strips[-1] + 0.08, y1)
            for strip in device.strips:
                box("Metal1", strip - 0.08, edge, strip + 0.08, y0 if not device.flip else y1)

# gates: the top row reaches PLUS short and MINUS long, the bottom row the reverse
for name, offset in (("high", -3.0), ("low", 3.0)):
    for kind, device in rows[name]:
        if kind == "d":
            continue
        x = (device.x + device.x1) / 2 + offset - 0.2
        bus_y = PLUS_Y if kind == "A" else MINUS_Y
        x0, y0, x1, y1 = device.bar()
        box("Metal1", x, min(y0, bus_y), x + 0.4, max(y1, bus_y + 0.6))
        stack(x, bus_y, x + 0.4, bus_y + 0.6, 1, 2)
for name, y in (("PLUS", PLUS_Y), ("MINUS", MINUS_Y)):
    box("Metal2", 0, y, ARRAY_X1, y + 0.6)
    pin(name, 2, 0, y, 1.0, y + 0.6)

# pair well and its ties to TAIL
tail_rails = []
for y in (WELL_Y + 0.7, ROW_HIGH + 0.8):
    length = ARRAY_X1 - ARRAY_X
    top.add(gdstk.Reference(kit_cell("ntap1", w=um(length), l="1u"), (ARRAY_X, y)))
    stack(ARRAY_X + 0.2, y, ARRAY_X1 - 0.2, y + 1.0, 1, 2)
    box("Metal2", LEFT_TAIL, y, RIGHT_TAIL + 0.8, y + 1.0)
    tail_rails.append((y, y + 1.0))
box("NWell", ARRAY_X - 0.7, WELL_Y, ARRAY_X1 + 0.7, WELL_TOP)

# tail and load devices in one VDD well, gate bars up
xmt = Placed(tail, 0.4, TAIL_Y)
xm7 = Placed(load, xmt.x1 + 1.46, TAIL_Y)
tail_bus, vdd_bus = xmt.band(0.05, 0.3), xmt.band(0.65, 0.9)
box("Metal2", LEFT_TAIL, tail_bus[0], xmt.x1, tail_bus[1])
box("Metal2", xm7.x, tail_bus[0], xm7.x1, tail_bus[1])
box("Metal2", xmt.x, vdd_bus[0], xm7.x1, vdd_bus[1])
for device in (xmt, xm7):
    for strip in range(len(device.strips)):
        device.tap(strip, vdd_bus if strip % 2 == 0 else tail_bus)
for x in (LEFT_TAIL, RIGHT_TAIL):
    strap(x, tail_rails[0][0], tail_bus[1],
          [tail_rails[0], buses["low"]["TAIL"], buses["high"]["TAIL"], tail_rails[1], tail_bus])

# VBP joins both gate bars
bar_tail, bar_load = xmt.bar(), xm7.bar()
box("Metal1", bar_tail[2] - 0.2, min(bar_tail[1], bar_load[1]), bar_load[0] + 0.2, max(bar_tail[3], bar_load[3]))
stack(bar_tail[0], bar_tail[1], bar_tail[0] + 1.0, bar_tail[3], 1, 2)
pin("VBP", 2, bar_tail[0], bar_tail[1], bar_tail[0] + 1.0, bar_tail[3])

# VDD ties above the gate bars
vdd_y = bar_tail[3] + 0.8
top.add(gdstk.Reference(kit_cell("ntap1", w=um(xm7.x1 - xmt.x), l="1u"), (xmt.x, vdd_y)))
stack(xmt.x + 0.2, vdd_y, xm7.x1 - 0.2, vdd_y + 1.0, 1, 2)
for x in (xmt.x + 1.0, xmt.x1 - 1.6, xm7.x1 - 1.6):
    strap(x, vdd_bus[0], vdd_y + 1.0, [vdd_bus, (vdd_y, vdd_y + 1.0)])
pin("VDD", 2, xmt.x, vdd_y, xmt.x + 1.0, vdd_y + 1.0)
box("NWell", xmt.x - 0.7, TAIL_Y - 0.7, xm7.x1 + 0.7, vdd_y + 1.7)
box("ThickGateOx", xmt.x - 0.7, TAIL_Y - 0.7, xm7.x1 + 0.7, vdd_y + 1.7)
box("ThickGateOx", ARRAY_X - 0.7, WELL_Y, ARRAY_X1 + 0.7, WELL_TOP)

# mirror, interdigitated ABBA with sources down to the rail, and the output driver
units = MIRROR["ng"] * 2
pitch = mirror.width + 1.0
MIRROR_X = snap((ARRAY_X + ARRAY_X1) / 2 - (units * pitch - 1.0) / 2)
pattern = "".join("A" if (index + 1) % 4 in (0, 1) else "B" for index in range(units))
x_bus = (NMOS_Y + 0.3, NMOS_Y + 1.3)
d2_bus = (NMOS_Y + 2.2, mirror.bar[3] + NMOS_Y + 0.2)
box("Metal2", LEFT_D2, d2_bus[0], MIRROR_X + units * pitch - 1.0, d2_bus[1])
for index, kind in enumerate(pattern):
    unit = Placed(mirror, MIRROR_X + index * pitch, NMOS_Y)
    unit.to_rail(0, RAIL + 0.5)
    unit.tap(1, (d2_bus[0], NMOS_Y + mirror.height) if kind == "A" else x_bus)
    x0, y0, x1, y1 = unit.bar()
    stack(x0, y0, x0 + 0.6, y1, 1, 2)
strap(LEFT_D2, d2_bus[0], buses["high"]["D2"][1], [d2_bus, buses["low"]["D2"], buses["high"]["D2"]])
strap(RIGHT_X, x_bus[0], buses["high"]["X"][1], [x_bus, buses["low"]["X"], buses["high"]["X"]])

# right of the X strap, so their vias down to the X bus stay apart
xm6 = Placed(driver, max(MIRROR_X + units * pitch + 3.0, RIGHT_X + 2.3), NMOS_Y)
out_bus = xm6.band(0.35, 0.95)
box("Metal2", xm6.x, out_bus[0], xm6.x1 + 2.0, out_bus[1])
for strip in range(len(xm6.strips)):
    if strip % 2 == 0:
        xm6.to_rail(strip, RAIL + 0.5)
    else:
        xm6.tap(strip, out_bus)
x0, y0, x1, y1 = xm6.bar()
middle = snap((x0 + x1) / 2)
stack(middle - 0.3, y0, middle + 0.3, y1, 1, 3)
box("Metal3", middle - 0.3, x_bus[0], middle + 0.3, y1)
stack(middle - 0.3, x_bus[0], middle + 0.3, x_bus[1], 2, 3)

# substrate rail under the NMOS band
rail_x0, rail_x1 = MIRROR_X - 1.0, xm6.x1 + 1.0
top.add(gdstk.Reference(kit_cell("ptap1", w=um(rail_x1 - rail_x0), l="1u"), (rail_x0, RAIL)))
box("Metal1", rail_x0 + 0.1, RAIL, rail_x1 - 0.1, RAIL + 1.0)
pin("VSS", 1, rail_x0 + 0.1, RAIL, rail_x0 + 1.1, RAIL + 1.0)
box("ThickGateOx", MIRROR_X - 0.7, NMOS_Y - 0.8, xm6.x1 + 0.7, WELL_Y)

# nulling resistor from X up to Z, and the Miller cap with OUT on its bottom plate
rz_x = max(RIGHT_TAIL + 3.5, xm6.x1 + 2.5)
rz_y = NMOS_Y + 2.0
top.add(gdstk.Reference(kit_cell("rppd", w=um(NULLING["w"]), l=um(NULLING["l"]), b="0"), (rz_x, rz_y)))
box("Metal2", MIRROR_X, x_bus[0], rz_x + 0.55, x_bus[1])
box("Metal1", rz_x - 0.05, x_bus[0], rz_x + 0.55, rz_y - 0.13)
stack(rz_x - 0.05, x_bus[0], rz_x + 0.55, x_bus[1], 1, 2)

cc_x, cc_y = rz_x + 4.0, NMOS_Y + 1.5
top.add(gdstk.Reference(kit_cell("cmim", w=um(MILLER["w"]), l=um(MILLER["l"])), (cc_x, cc_y)))
z_y = rz_y + NULLING["l"] + 0.13
z_box = (rz_x - 0.57, cc_y + MILLER["l"] + 0.7, rz_x + 1.07, cc_y + MILLER["l"] + 2.34)
box("Metal1", rz_x + 0.02, z_y, rz_x + 0.48, z_box[1])
stack(*z_box, 1, 6)
plate_top = cc_y + MILLER["l"] - 0.51
box("TopMetal1", z_box[0], z_box[1], cc_x + 2.14, z_box[3])
box("TopMetal1", cc_x + 0.5, plate_top - 0.5, cc_x + 2.14, z_box[3])

out_y = (out_bus[0] + 0.5, out_bus[0] + 2.5)
stack(xm6.x1 + 0.4, out_y[0], xm6.x1 + 1.6, out_y[1], 2, 4)
box("Metal4", xm6.x1 + 0.4, out_y[0], cc_x - 1.0, out_y[1])
box("Metal5", cc_x - 2.2, out_y[0], cc_x, out_y[1])
stack(cc_x - 2.2, out_y[0], cc_x - 1.0, out_y[1], 4, 5)
pin("OUT", 4, xm6.x1 + 2.0, out_y[0], xm6.x1 + 3.0, out_y[1])

load_middle = snap((xm7.x + xm7.x1) / 2)
stack(load_middle - 1.0, tail_bus[0], load_middle + 1.0, tail_bus[1], 2, 5)
box("Metal5", load_middle - 1.0, cc_y + MILLER["l"], load_middle + 1.0, tail_bus[1])

library.add(top)
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(OUTPUT))
print(f"{OUTPUT}: {top.bounding_box()}")
