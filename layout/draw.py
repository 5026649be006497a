"""Drawing helpers shared by the layout scripts: one top cell, kit devices, boxes, vias, pins."""

import math
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import pcells  # noqa: E402

ROOT = pcells.ROOT
GRID = 0.005

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "EXTBlock": (111, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN_DATATYPE = 2
LABEL_TEXTTYPE = 25


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


def layer_of(layer):
    """(layer, datatype) from a name such as "Metal2" or from the pair itself."""
    return LAYER[layer] if isinstance(layer, str) else layer


def shapes(cell, layer):
    """Bounding boxes ((x0, y0), (x1, y1)) of a cell's polygons on one layer, subcells included."""
    number, datatype = layer_of(layer)
    return [polygon.bounding_box() for polygon in cell.get_polygons(layer=number, datatype=datatype)]


class Drawing:
    """A library with one top cell, into which a layout script draws."""

    def __init__(self, name):
        self.name = name
        self.library = gdstk.Library(name)
        self.top = gdstk.Cell(name)
        self.added = set()

    def box(self, layer, x0, y0, x1, y1, cell=None):
        number, datatype = layer_of(layer)
        corner0 = (snap(min(x0, x1)), snap(min(y0, y1)))
        corner1 = (snap(max(x0, x1)), snap(max(y0, y1)))
        (cell or self.top).add(gdstk.rectangle(corner0, corner1, number, datatype))

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin, cell=None):
        """An array of square cuts centred in a box, at least one in each direction."""
        def starts(low, high):
            count = max(1, int((high - low - 2 * margin - size) // (size + space)) + 1)
            first = snap((low + high) / 2 - (count * size + (count - 1) * space) / 2)
            return [first + index * (size + space) for index in range(count)]

        for x in starts(x0, x1):
            for y in starts(y0, y1):
                self.box(layer, x, y, x + size, y + size, cell)

    def stack(self, x0, y0, x1, y1, bottom, upper, cell=None):
        """Pads on metal levels bottom..upper (1 is Metal1) over one box, joined by vias."""
        for level in range(bottom, upper + 1):
            self.box(METALS[level - 1], x0, y0, x1, y1, cell)
        for level in range(bottom, upper):
            if level == 5:
                self.cuts("TopVia1", x0, y0, x1, y1, 0.42, 0.42, 0.42, cell)
            else:
                self.cuts(CUTS[level - 1], x0, y0, x1, y1, 0.19, 0.29, 0.06, cell)

    def pin(self, name, metal, x0, y0, x1, y1):
        """A port: metal, its pin shape and its label, in the top cell."""
        number, _ = layer_of(metal)
        self.box((number, 0), x0, y0, x1, y1)
        self.box((number, PIN_DATATYPE), x0, y0, x1, y1)
        self.top.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number,
                                 texttype=LABEL_TEXTTYPE))

    def kit_cell(self, kind, **parameters):
        """One of the kit's PCells, added to the library once."""
        cell, subcells = pcells.device(kind, **parameters)
        for each in [cell, *subcells]:
            if each.name not in self.added:
                self.added.add(each.name)
                self.library.add(each)
        return cell

    def place(self, cell, x, y, **options):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), **options))

    def write(self, path=None):
        """Write the library to build/gds/NAME.gds, and return the top cell's size."""
        path = pathlib.Path(path or ROOT / "build" / "gds" / f"{self.name}.gds")
        self.library.add(self.top)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))
        (x0, y0), (x1, y1) = self.top.bounding_box()
        print(f"{self.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {path}")
        return x1 - x0, y1 - y0


class Device:
    """A kit MOS PCell with a contacted poly bar joining its gates above the active area."""

    def __init__(self, drawing, kind, name, w, l, ng):
        pcell = drawing.kit_cell(kind, w=um(w), l=um(l), ng=str(ng))
        activ = max(shapes(pcell, "Activ"), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        self.width, self.height = activ[1][0], activ[1][1]
        self.strips = sorted(snap((b[0][0] + b[1][0]) / 2) for b in shapes(pcell, "Metal1"))
        fingers = shapes(pcell, "GatPoly")
        left = min(b[0][0] for b in fingers)
        right = max(b[1][0] for b in fingers)
        poly_top = max(b[1][1] for b in fingers)

        self.cell = gdstk.Cell(name)
        self.cell.add(gdstk.Reference(pcell))
        drawing.box("GatPoly", left, poly_top, right, poly_top + 0.5, self.cell)
        drawing.cuts("Cont", left, poly_top, right, poly_top + 0.5, 0.16, 0.24, 0.1, self.cell)
        self.bar = (left + 0.05, poly_top + 0.05, right - 0.05, poly_top + 0.45)
        drawing.box("Metal1", *self.bar, self.cell)
        drawing.library.add(self.cell)


class Placed:
    """A Device placed in the top cell, optionally mirrored so that its gate bar faces down."""

    def __init__(self, drawing, device, x, y, flip=False):
        self.drawing, self.device, self.x, self.y, self.flip = drawing, device, x, y, flip
        drawing.top.add(gdstk.Reference(device.cell, (x, y), x_reflection=flip))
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
        self.drawing.stack(x - 0.2, span[0] + 0.15, x + 0.2, span[1] - 0.15, 1, 2)

    def to_rail(self, strip, rail_y):
        """Metal1 from a strip down to a rail below the device."""
        x = self.strips[strip]
        self.drawing.box("Metal1", x - 0.08, self.y, x + 0.08, rail_y)

    def tie_dummy(self):
        """Gate bar widened over every strip and joined to them, so the dummy is shorted."""
        x0, y0, x1, y1 = self.bar()
        edge = self.at(self.device.height)
        self.drawing.box("Metal1", self.strips[0] - 0.08, y0, self.strips[-1] + 0.08, y1)
        for strip in self.strips:
            self.drawing.box("Metal1", strip - 0.08, edge, strip + 0.08, y0 if not self.flip else y1)


def strap(drawing, x, y0, y1, buses, level=3):
    """Vertical wire of width 0.8 at x with vias down to each Metal2 bus span it crosses."""
    drawing.box(METALS[level - 1], x, y0, x + 0.8, y1)
    for low, high in buses:
        drawing.stack(x, low, x + 0.8, high, 2, level)


# Two-stage OTA pieces shared by ota1 and ota2: pair rows as (kind, Placed) lists per row,
# "A" on X, "B" on the diode side, "d" a dummy on TAIL

def pair_buses(drawing, rows, side, left_tail, right_tail, array_x, right_x, left_side, array_x1):
    """Metal2 buses over each pair row (TAIL, X and the diode side), every strip tapped to its
    bus and the dummies shorted; returns each row's bus spans."""
    buses = {}
    for name, placed in rows.items():
        first = placed[1][1]
        spans = {"TAIL": first.band(0.06, 0.26), "X": first.band(0.4, 0.6), side: first.band(0.74, 0.94)}
        buses[name] = spans
        drawing.box("Metal2", left_tail, spans["TAIL"][0], right_tail + 0.8, spans["TAIL"][1])
        drawing.box("Metal2", array_x, spans["X"][0], right_x + 0.8, spans["X"][1])
        drawing.box("Metal2", left_side, spans[side][0], array_x1, spans[side][1])
        for kind, device in placed:
            drain = {"A": "X", "B": side, "d": "TAIL"}[kind]
            for strip in range(len(device.strips)):
                device.tap(strip, spans["TAIL"] if strip % 2 == 0 else spans[drain])
            if kind == "d":
                device.tie_dummy()
    return buses


def pair_gates(drawing, rows, offsets, width, plus_y, minus_y, array_x1):
    """Gate lines from each pair device down or up to the PLUS (A) or MINUS (B) line, at its
    row's offset from the bar's middle, and the two input pins."""
    for name, offset in offsets:
        for kind, device in rows[name]:
            if kind == "d":
                continue
            x = (device.x + device.x1) / 2 + offset - width / 2
            bus_y = plus_y if kind == "A" else minus_y
            x0, y0, x1, y1 = device.bar()
            drawing.box("Metal1", x, min(y0, bus_y), x + width, max(y1, bus_y + 0.6))
            drawing.stack(x, bus_y, x + width, bus_y + 0.6, 1, 2)
    for name, y in (("PLUS", plus_y), ("MINUS", minus_y)):
        drawing.box("Metal2", 0, y, array_x1, y + 0.6)
        drawing.pin(name, "Metal2", 0, y, 1.0, y + 0.6)


def pair_well_ties(drawing, ys, array_x, array_x1, left_tail, right_tail):
    """n-well ties of the pair at each height, joined to a TAIL rail; returns the rails."""
    rails = []
    for y in ys:
        drawing.place(drawing.kit_cell("ntap1", w=um(array_x1 - array_x), l="1u"), array_x, y)
        drawing.stack(array_x + 0.2, y, array_x1 - 0.2, y + 1.0, 1, 2)
        drawing.box("Metal2", left_tail, y, right_tail + 0.8, y + 1.0)
        rails.append((y, y + 1.0))
    return rails


def tail_and_load(drawing, tail, load, y, left_tail):
    """Tail and output load side by side with their gate bars up, tail and VDD buses tapped;
    returns the two placed devices and the tail and VDD bus spans."""
    xmt = Placed(drawing, tail, 0.4, y)
    xm7 = Placed(drawing, load, xmt.x1 + 1.46, y)
    tail_bus, vdd_bus = xmt.band(0.05, 0.3), xmt.band(0.65, 0.9)
    drawing.box("Metal2", left_tail, tail_bus[0], xmt.x1, tail_bus[1])
    drawing.box("Metal2", xm7.x, tail_bus[0], xm7.x1, tail_bus[1])
    drawing.box("Metal2", xmt.x, vdd_bus[0], xm7.x1, vdd_bus[1])
    for device in (xmt, xm7):
        for strip in range(len(device.strips)):
            device.tap(strip, vdd_bus if strip % 2 == 0 else tail_bus)
    return xmt, xm7, tail_bus, vdd_bus


# rppd rows: Metal1 of a segment's lower contact from the body's lower left corner, and the
# join tracks beyond the contacts
RPPD_HEAD = (0.02, -0.43, 0.48, -0.13)
LINK = 0.3
LINK_GAP = 0.55


class ResistorRow:
    """Straight rppd segments side by side, one column each, joined into snaking arms.

    Neighbouring columns of an arm join at head level. A join that steps over a pair of
    the other arm's columns runs one track further out, where nothing else lies."""

    def __init__(self, drawing, order, w, l, pitch):
        self.drawing, self.order, self.pitch, self.length = drawing, order, pitch, l
        cell = drawing.kit_cell("rppd", w=um(w), l=um(l), b="0")
        for column in range(len(order)):
            drawing.place(cell, column * pitch, 0)
        self.arms = {kind: [column for column, each in enumerate(order) if each == kind]
                     for kind in set(order) - {"d"}}
        self.width = (len(order) - 1) * pitch + w
        self.bottom_track = RPPD_HEAD[1] - LINK_GAP - LINK
        self.top_track = l - RPPD_HEAD[1] + LINK_GAP + LINK

    def head(self, column, end):
        x0, y0, x1, y1 = RPPD_HEAD if end == "bottom" else (RPPD_HEAD[0], self.length - RPPD_HEAD[3], RPPD_HEAD[2], self.length - RPPD_HEAD[1])
        return column * self.pitch + x0, y0, column * self.pitch + x1, y1

    def join(self):
        """Join every arm from its first column, starting at the bottom; return the end
        where the arms finish."""
        outer = {"bottom": [], "top": []}
        for columns in self.arms.values():
            for index in range(len(columns) - 1):
                end = "top" if index % 2 == 0 else "bottom"
                left, right = columns[index], columns[index + 1]
                a, b = self.head(left, end), self.head(right, end)
                if right == left + 1:
                    self.drawing.box("Metal1", a[0], a[1], b[2], b[3])
                    continue
                if any(not (right < low or left > high) for low, high in outer[end]):
                    raise ValueError(f"joins at the {end} overlap")
                outer[end].append((left, right))
                if end == "bottom":
                    track = (self.bottom_track, self.bottom_track + LINK)
                else:
                    track = (self.top_track - LINK, self.top_track)
                for x0, y0, x1, y1 in (a, b):
                    self.drawing.box("Metal1", x0, min(y0, track[0]), x1, max(y1, track[1]))
                self.drawing.box("Metal1", a[0], track[0], b[2], track[1])
        counts = {len(columns) % 2 for columns in self.arms.values()}
        if len(counts) != 1:
            raise ValueError("arms of odd and even length finish at opposite ends")
        return "top" if counts.pop() else "bottom"

    def tie(self, rail_y, pin_width=2.0):
        """Substrate tie along the top, with both ends of every dummy strapped to it."""
        x0, x1 = -0.3, self.width + 0.3
        self.drawing.place(self.drawing.kit_cell("ptap1", w="0.78u", l=um(x1 - x0)), x1, rail_y,
                           rotation=math.pi / 2)
        rail = (x0, rail_y + 0.14, x1, rail_y + 0.64)
        self.drawing.box("Metal1", *rail)
        self.drawing.pin("VSS", "Metal1", x0, rail[1], x0 + pin_width, rail[3])
        for column, each in enumerate(self.order):
            if each != "d":
                continue
            top, bottom = self.head(column, "top"), self.head(column, "bottom")
            self.drawing.box("Metal1", top[0], top[1], top[2], rail[3])
            self.drawing.stack(*bottom, 1, 2)
            self.drawing.stack(top[0], rail[1], top[2], rail[3], 1, 2)
            self.drawing.box("Metal2", top[0], bottom[1], top[2], rail[3])
