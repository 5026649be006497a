#!/usr/bin/env python3
"""Layout of inverter_network, the inverter's resistors and capacitors, written to build/gds."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import Drawing, snap, um  # noqa: E402

# sizes in um, as in the schematic
ARM = {"w": 0.5, "l": 973.0}            # XRIN and XRF, each
SEGMENTS = 10                           # equal straight pieces per arm
CAPACITOR = {"w": 8.2, "l": 8.2}        # XCIN and XCF

# A is XRIN and B is XRF, with a dummy segment at each end of the row
ORDER = "d" + ("ABBA" * SEGMENTS)[:2 * SEGMENTS] + "d"

# pitches and gaps, um
PITCH = 1.6
LINK = 0.3
LINK_GAP = 0.55
CAP_GAP = 2.4
TRACK_PITCH = 2.4
LANDING = 1.7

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


drawing = Drawing("inverter_network")

# resistor row
row = Row(drawing, ORDER, ARM["w"], snap(ARM["l"] / SEGMENTS), PITCH)
if row.join() != "bottom":
    raise ValueError("the arms must finish at the bottom, beside the capacitors")
row.tie(row.top_track + 0.8)

# M: the arms' last segments meet at head level and drop between the capacitors
ends = sorted(columns[-1] for columns in row.arms.values())
left, right = row.head(ends[0], "bottom"), row.head(ends[1], "bottom")
drawing.box("Metal1", left[0], left[1], right[2], left[3])
m_x = snap((left[0] + right[2]) / 2)
pin_y = row.bottom_track - 1.2
cap_top = pin_y - 2.5
cap_low = cap_top - CAPACITOR["l"]
capacitor = drawing.kit_cell("cmim", w=um(CAPACITOR["w"]), l=um(CAPACITOR["l"]))
cin_x = m_x - CAP_GAP / 2 - CAPACITOR["w"]
cf_x = m_x + CAP_GAP / 2
for x in (cin_x, cf_x):
    drawing.place(capacitor, x, cap_low)
landing = (m_x - 0.6, cap_top - 2.0, m_x + 0.6, cap_top - 0.8)
drawing.box("Metal1", m_x - 0.3, landing[1], m_x + 0.3, left[3])
drawing.stack(*landing, 1, 5)
drawing.box("Metal5", cin_x + CAPACITOR["w"], landing[1], cf_x, landing[3])
drawing.stack(m_x - 0.6, pin_y - 0.6, m_x + 0.6, pin_y + 0.6, 1, 2)
drawing.pin("M", "Metal2", m_x - 0.6, pin_y - 0.6, m_x + 0.6, pin_y + 0.6)

# IN and FB: down from the first segments, along under the capacitors, up onto the top plates
reach = cap_low - 1.0 - LANDING
edge = -PITCH - 0.3
for kind, name, cap_x, offset in (("A", "IN", cin_x, 0), ("B", "FB", cf_x, 1)):
    x0, _, x1, y1 = row.head(row.arms[kind][0], "bottom")
    y = reach - offset * TRACK_PITCH
    middle = snap(cap_x + CAPACITOR["w"] / 2)
    drawing.box("Metal1", x0, y - 0.2, x1, y1)
    drawing.stack(x0 - 0.1, y - 0.3, x1 + 0.1, y + 0.3, 1, 2)
    drawing.box("Metal2", edge, y - 0.3, middle, y + 0.3)
    drawing.pin(name, "Metal2", edge, y - 0.3, edge + 1.0, y + 0.3)
    drawing.box("Metal2", middle - LANDING / 2, y - 0.3, middle + LANDING / 2, reach + LANDING)
    drawing.stack(middle - LANDING / 2, reach, middle + LANDING / 2, reach + LANDING, 2, 6)
    drawing.box("TopMetal1", middle - LANDING / 2, reach, middle + LANDING / 2, cap_low + 1.0)

drawing.write()
