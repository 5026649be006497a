#!/usr/bin/env python3
"""Layout of lpf, the output low-pass, written to build/gds/lpf.gds."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import Drawing, ResistorRow, um  # noqa: E402

# sizes in um, as in the schematic
SEGMENT = {"w": 0.5, "l": 227.0}        # XRP1..4 and XRN1..4
SEGMENTS = 4                            # per arm
CAPACITOR = {"w": 73.0, "l": 73.0}      # XCA and XCB

# A is the P arm and B the N arm, with a dummy segment at each end of the row
ORDER = "d" + ("ABBA" * SEGMENTS)[:2 * SEGMENTS] + "d"

# pitches and gaps, um
PITCH = 1.6
TRACK_PITCH = 1.2
BUS = 1.0
BUS_PITCH = 3.0
CAP_GAP = 3.0
LANDING = 1.7
TAB = 1.2

drawing = Drawing("lpf")

# resistor row
row = ResistorRow(drawing, ORDER, SEGMENT["w"], SEGMENT["l"], PITCH)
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
