#!/usr/bin/env python3
"""Layout of inverter_network, the inverter's resistors and capacitors, written to build/gds."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import Drawing, ResistorRow, snap, um  # noqa: E402

# sizes in um, as in the schematic
ARM = {"w": 0.5, "l": 973.0}            # XRIN and XRF, each
SEGMENTS = 10                           # equal straight pieces per arm
CAPACITOR = {"w": 8.2, "l": 8.2}        # XCIN and XCF

# A is XRIN and B is XRF, with a dummy segment at each end of the row
ORDER = "d" + ("ABBA" * SEGMENTS)[:2 * SEGMENTS] + "d"

# pitches and gaps, um
PITCH = 1.6
CAP_GAP = 2.4
TRACK_PITCH = 2.4
LANDING = 1.7

drawing = Drawing("inverter_network")

# resistor row
row = ResistorRow(drawing, ORDER, ARM["w"], snap(ARM["l"] / SEGMENTS), PITCH)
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
