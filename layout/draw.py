"""Drawing helpers shared by the layout scripts: one top cell, kit devices, boxes, vias, pins."""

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


def strap(drawing, x, y0, y1, buses, level=3):
    """Vertical wire of width 0.8 at x with vias down to each Metal2 bus span it crosses."""
    drawing.box(METALS[level - 1], x, y0, x + 0.8, y1)
    for low, high in buses:
        drawing.stack(x, low, x + 0.8, high, 2, level)
