#!/usr/bin/env python3
"""Layout of lpf, the output low-pass, written to build/gds/lpf.gds."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import Drawing, snap, um  # noqa: E402

# sizes in um, as in the schematic
SEGMENT = {"w": 0.5, "l": 227.0}        # XRP1..4 and XRN1..4
SEGMENTS = 4                            # per arm
CAPACITOR = {"w": 73.0, "l": 73.0}      # XCA and XCB

# A is the P arm and B the N arm, with a dummy segment at each end of the row
ORDER = "d" + ("ABBA" * SEGMENTS)[:2 * SEGMENTS] + "d"

# pitches and gaps, um
PITCH = 1.6
LINK = 0.3
LINK_GAP = 0.55
TRACK_PITCH = 1.2
BUS = 1.0
BUS_PITCH = 3.0
CAP_GAP = 3.0
LANDING = 1.7
TAB = 1.2

# Metal1 of an rppd's lower contact, from the body's lower left corner
HEAD = (0.02, -0.43, 0.48, -0.13)


class Row:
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
        self.bottom_track = HEAD[1] - LINK_GAP - LINK
        self.top_track = l - HEAD[1] + LINK_GAP + LINK

    def head(self, column, end):
        x0, y0, x1, y1 = HEAD if end == "bottom" else (HEAD[0], self.length - HEAD[3], HEAD[2], self.length - HEAD[1])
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


drawing = Drawing("lpf")

# resistor row
row = Row(drawing, ORDER, SEGMENT["w"], SEGMENT["l"], PITCH)
if row.join() != "bottom":
    raise ValueError("the arms must finish at the bottom")
row.tie(row.top_track + 0.8)

# Tracks under the row: the inputs out to the left, the outputs across to two buses.
# OUTP leaves the outer column, so it takes the upper track and the left bus.
upper, lower = row.bottom_track - 1.0, row.bottom_track - 1.0 - TRACK_PITCH
left_x = row.width + 1.5
right_x = left_x + BUS_PITCH
edge = -PITCH - 0.3
ends = {"INP": (row.arms["A"][0], upper), "INN": (row.arms["B"][0], lower),
        "OUTP": (row.arms["A"][-1], upper), "OUTN": (row.arms["B"][-1], lower)}
for name, (column, y) in ends.items():
    x0, _, x1, y1 = row.head(column, "bottom")
    drawing.box("Metal1", x0, y - 0.2, x1, y1)
    drawing.stack(x0 - 0.1, y - 0.3, x1 + 0.1, y + 0.3, 1, 2)
    if name.startswith("IN"):
        drawing.box("Metal2", edge, y - 0.3, x1 + 0.1, y + 0.3)
        drawing.pin(name, "Metal2", edge, y - 0.3, edge + 1.0, y + 0.3)
        continue
    bus_x = left_x if name == "OUTP" else right_x
    drawing.box("Metal2", x0 - 0.1, y - 0.3, bus_x + BUS, y + 0.3)
    drawing.stack(bus_x, y - 0.5, bus_x + BUS, y + 0.5, 2, 4)
    drawing.pin(name, "Metal4", bus_x, y - 0.5, bus_x + BUS, y + 0.5)

# Capacitors stacked to the right, XCB below XCA. Each one's top plate is reached from the
# right bus and its bottom plate from the left one. The buses swap between the two, so OUTP
# and OUTN are wired as mirror images about that axis.
cap_x = right_x + BUS + 2.2
axis = upper + CAPACITOR["l"] + CAP_GAP / 2
capacitor = drawing.kit_cell("cmim", w=um(CAPACITOR["w"]), l=um(CAPACITOR["l"]))
drawing.place(capacitor, cap_x, axis - CAP_GAP / 2 - CAPACITOR["l"])
drawing.place(capacitor, cap_x, axis + CAP_GAP / 2)
reach = CAP_GAP / 2 + CAPACITOR["l"] / 2
tops = {}
for side, top_net, bottom_net in ((+1, "OUTP", "OUTN"), (-1, "OUTN", "OUTP")):
    landing_y = axis + side * (reach + 3.0)
    tab_y = axis + side * (reach - 3.0)
    x0 = right_x + BUS / 2 - LANDING / 2
    drawing.stack(x0, landing_y - LANDING / 2, x0 + LANDING, landing_y + LANDING / 2, 4, 6)
    drawing.box("TopMetal1", x0, landing_y - LANDING / 2, cap_x + 1.0, landing_y + LANDING / 2)
    drawing.box("Metal5", left_x, tab_y - TAB / 2, cap_x, tab_y + TAB / 2)
    drawing.stack(left_x, tab_y - TAB / 2, left_x + BUS, tab_y + TAB / 2, 4, 5)
    if side > 0:
        tops[top_net], tops[bottom_net] = landing_y + LANDING / 2, tab_y + TAB / 2

# bus crossing at the axis: OUTN jogs on Metal4, OUTP passes below it on Metal3
drawing.box("Metal4", right_x, lower - 0.5, right_x + BUS, axis + 0.5)
drawing.box("Metal4", left_x, axis - 0.5, right_x + BUS, axis + 0.5)
drawing.box("Metal4", left_x, axis - 0.5, left_x + BUS, tops["OUTN"])
drawing.box("Metal4", left_x, upper - 0.5, left_x + BUS, axis - 1.5)
drawing.stack(left_x, axis - 2.5, left_x + BUS, axis - 1.5, 3, 4)
drawing.box("Metal3", left_x, axis - 2.5, right_x + BUS, axis - 1.5)
drawing.box("Metal3", right_x, axis - 2.5, right_x + BUS, axis + 2.5)
drawing.stack(right_x, axis + 1.5, right_x + BUS, axis + 2.5, 3, 4)
drawing.box("Metal4", right_x, axis + 1.5, right_x + BUS, tops["OUTP"])

drawing.write()
