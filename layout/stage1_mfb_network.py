#!/usr/bin/env python3
"""Layout of stage1_mfb_network, the multiple-feedback band-pass around ota1, with its trim."""

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import Device, Drawing, Placed, snap, um  # noqa: E402

# sizes in um, as in the schematic
INPUT = {"w": 1, "l": 23.08}             # XR1
ISOLATION = {"w": 1, "l": 46.43}         # XRO
FEEDBACK = {"w": 0.5, "l": 51.66}        # XR3, one of its units
FEEDBACK_UNITS = 16
C1 = 58.0                                # XC1A and XC1B, sides
C2 = 60.7                                # XC2
HOLD = 36.5                              # XCMN
UNIT = {"A": 15.2, "B": 20.5}            # trim units on C2 (A) and C1 (B)
SWITCH_FINGER = {"w": 2, "l": 0.45}      # one finger a unit

# Plate of each capacitor on X. With "top" every bottom plate, with its substrate capacitance,
# sits on M, FB or a trim switch rather than on the high-impedance X. The extracted loops moved
# by 0.1 deg at most between the choices for C1 and C2. With "bottom" for the trim units the
# loops deck finds no operating point (the schematic written that way fails too).
X_PLATE = {"C1": "top", "C2": "top", "trim": "top"}

# Trim units in row order: row, name, net of the plate away from X. Row A1 is the top row,
# and the rows come down A1, A2, B1, B2 to the C row.
TRIM = [
    ("A1", "XTCA3a", "A3"),
    ("A1", "XTCA2a", "A2"),
    ("A1", "XTCA3b", "A3"),
    ("A1", "XTCA1a", "A1"),
    ("A1", "XTCA1b", "A1"),
    ("A1", "XTCA3c", "A3"),
    ("A1", "XTCA2b", "A2"),
    ("A1", "XTCA3d", "A3"),
    ("A2", "XTCA3e", "A3"),
    ("A2", "XTCA2c", "A2"),
    ("A2", "XTCA3f", "A3"),
    ("A2", "XTCA0", "A0"),
    ("A2", "XTCA3g", "A3"),
    ("A2", "XTCA2d", "A2"),
    ("A2", "XTCA3h", "A3"),
    ("B1", "XTCB3a", "B3"),
    ("B1", "XTCB2a", "B2"),
    ("B1", "XTCB3b", "B3"),
    ("B1", "XTCB1a", "B1"),
    ("B1", "XTCB1b", "B1"),
    ("B1", "XTCB3c", "B3"),
    ("B1", "XTCB2b", "B2"),
    ("B1", "XTCB3d", "B3"),
    ("B2", "XTCB3e", "B3"),
    ("B2", "XTCB2c", "B2"),
    ("B2", "XTCB3f", "B3"),
    ("B2", "XTCB0", "B0"),
    ("B2", "XTCB3g", "B3"),
    ("B2", "XTCB2d", "B2"),
    ("B2", "XTCB3h", "B3"),
]

# switches of each side: from the bit's own net to the low-impedance node
FAR = {"A": "FB", "B": "M"}

# plan, um
MIM_GAP = 2.0        # between MIMs in a row, Metal5 plates 0.8 apart
REACH = 1.8          # MIM edge to the X trunk, beyond TM1.b from the kit's plate
TRUNK = 1.7          # X trunk width, TopMetal1
PAD_LOW, PAD_HIGH = -3.4, -1.8    # Metal4 pad of the plate away from X, below the MIM
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.3
STUB = 0.6
R_PITCH = 1.5

drawing = Drawing("stage1_mfb_network")
cells = {}


def mim(side):
    return drawing.kit_cell("cmim", w=um(side), l=um(side))


def capacitor(side, pad_fraction, x_plate, reach=REACH):
    """A MIM with its X connection above (into a trunk reach above the MIM) and a Metal4 pad
    for its other plate below. Returns the cell and the pad's centre x."""
    name = f"stage1_mfb_cap_{side:g}_{pad_fraction:g}_{x_plate}_{reach:g}".replace(".", "p")
    pad_x = snap(side * pad_fraction)
    if name in cells:
        return cells[name], pad_x
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(mim(side)))
    tab_x = snap(side / 2 - 1.0)
    if x_plate == "top":
        drawing.box("TopMetal1", tab_x, side - 1.0, tab_x + 2.0, side + reach + 1.0, cell)
        drawing.box("Metal5", pad_x - 1.0, PAD_LOW, pad_x + 1.0, -0.5, cell)
        drawing.stack(pad_x - 1.0, PAD_LOW, pad_x + 1.0, PAD_HIGH, 4, 5, cell)
    else:
        drawing.box("Metal5", tab_x, side + 0.5, tab_x + 2.0, side + reach + 0.5, cell)
        drawing.box("TopMetal1", pad_x - 1.0, PAD_LOW, pad_x + 1.0, 1.0, cell)
        drawing.stack(pad_x - 1.0, PAD_LOW, pad_x + 1.0, PAD_HIGH, 4, 6, cell)
    drawing.library.add(cell)
    cells[name] = cell
    return cell, pad_x


def track_box(y, x0, x1):
    """A Metal3 track, at least 1 um long so that a track with a single tap keeps its area."""
    x0, x1 = min(x0, x1, (x0 + x1) / 2 - 0.5), max(x0, x1, (x0 + x1) / 2 + 0.5)
    drawing.box("Metal3", x0 - TRACK_WIDTH / 2, y - TRACK_WIDTH / 2, x1 + TRACK_WIDTH / 2, y + TRACK_WIDTH / 2)


def via3(x, y):
    drawing.cuts("Via3", x - 0.25, y - 0.25, x + 0.25, y + 0.25, 0.19, 0.29, 0.0)


def stub(x, y0, y1):
    """Metal4 from a pad at y0 to a Metal3 track at y1, with its via."""
    drawing.box("Metal4", x - STUB / 2, min(y0, y1 - 0.3), x + STUB / 2, max(y0, y1 + 0.3))
    via3(x, y1)


# rows and spines, bottom up
rows = {"A1": [], "A2": [], "B1": [], "B2": []}
for row, name, net in TRIM:
    rows[row].append((name, net))
mirrored = {"A1": False, "A2": True, "B1": False, "B2": True}


def spine_nets(side):
    """Tracks between a side's two rows: its four bits, then any other net that a unit names."""
    bits = [f"{side}{bit}" for bit in range(4)]
    used = {net for row in (f"{side}1", f"{side}2") for _, net in rows[row]}
    return bits + sorted(used - set(bits))


CAP_ROW = [("XC2", C2, "FB", X_PLATE["C2"]), ("XC1A", C1, "M", X_PLATE["C1"]), ("XC1B", C1, "M", X_PLATE["C1"])]
spine = {"C": ["FB", "VSS", "M"], "B": spine_nets("B"), "A": spine_nets("A")}
tracks = {}          # (spine, net) -> y


def track_band(side, y):
    """One track a net of the side's spine from y up; returns the base of the row above."""
    for net in spine[side]:
        tracks[(side, net)] = y + TRACK_WIDTH / 2
        y += TRACK_PITCH
    return snap(y - TRACK_PITCH + TRACK_WIDTH / 2 + 0.9 - PAD_LOW)


cap_y = track_band("C", 2.2)
cap_top = cap_y + max(C1, C2)
trunk_y = {"C": cap_top + REACH}
b2_top = trunk_y["C"] + TRUNK + REACH + UNIT["B"]
b1_y = track_band("B", b2_top - PAD_LOW + 0.9)
trunk_y["B"] = b1_y + UNIT["B"] + REACH
a2_top = trunk_y["B"] + TRUNK + REACH + UNIT["A"]
a1_y = track_band("A", a2_top - PAD_LOW + 0.9)
trunk_y["A"] = a1_y + UNIT["A"] + REACH
row_base = {"A1": a1_y, "A2": a2_top, "B1": b1_y, "B2": b2_top}

# left column: CMN below, R1 above it, the X joiner beside the rows
JOIN_X = 39.5
ROW_X = JOIN_X + TRUNK + 1.8
spans = {}          # (spine, net) -> x list


def use(spine_name, net, x):
    spans.setdefault((spine_name, net), []).append(x)


# trim rows
row_right = ROW_X
for row, units in rows.items():
    side = UNIT[row[0]]
    flip = mirrored[row]
    cell, pad_x = capacitor(side, 0.7 if flip else 0.3, X_PLATE["trim"])
    x = ROW_X
    for name, net in units:
        drawing.place(cell, x, row_base[row], x_reflection=flip)
        pad_y = row_base[row] + (-1 if flip else 1) * (PAD_LOW + PAD_HIGH) / 2
        stub(x + pad_x, pad_y, tracks[(row[0], net)])
        use(row[0], net, x + pad_x)
        x += side + MIM_GAP
    row_right = max(row_right, x - MIM_GAP)

# capacitor row, X up to the lowest trunk
x = ROW_X
for name, side, net, plate in CAP_ROW:
    cell, pad_x = capacitor(side, 0.5, plate, reach=cap_top + REACH - cap_y - side)
    drawing.place(cell, x, cap_y)
    stub(x + pad_x, cap_y + (PAD_LOW + PAD_HIGH) / 2, tracks[("C", net)])
    use("C", net, x + pad_x)
    x += side + MIM_GAP
row_right = max(row_right, x - MIM_GAP)

# X trunks and the joiner
width = {row: len(units) * (UNIT[row[0]] + MIM_GAP) - MIM_GAP for row, units in rows.items()}
width["C"] = sum(side + MIM_GAP for _, side, _, _ in CAP_ROW) - MIM_GAP
trunk_right = {"A": ROW_X + width["A1"], "B": ROW_X + max(width["A2"], width["B1"]),
               "C": ROW_X + max(width["B2"], width["C"])}
# A trunk that meets a bottom plate gets Metal5 and vias under it, and the plates' tabs end
# in that strip.
bottom_on_x = {"A": X_PLATE["trim"], "B": X_PLATE["trim"],
               "C": "bottom" if "bottom" in X_PLATE.values() else "top"}
for name, y0 in trunk_y.items():
    drawing.box("TopMetal1", JOIN_X, y0, trunk_right[name], y0 + TRUNK)
    if bottom_on_x[name] == "bottom":
        drawing.box("Metal5", ROW_X, y0, trunk_right[name], y0 + TRUNK)
        drawing.cuts("TopVia1", ROW_X, y0, trunk_right[name], y0 + TRUNK, 0.42, 0.42, 0.42)
drawing.box("TopMetal1", JOIN_X, trunk_y["C"], JOIN_X + TRUNK, trunk_y["A"] + TRUNK)

# right column: risers, switches, R3 and RO
RIGHT_X = snap(row_right + 0.6 + 1.4)
switch_x0 = RIGHT_X + 2.2

finger_gap = 1.6
switch_devices = {}
x = switch_x0
for bit in range(4):
    count = 2 ** bit
    switch_devices[bit] = (Device(drawing, "nmosHV", f"stage1_mfb_switch{bit}", w=SWITCH_FINGER["w"] * count,
                                  l=SWITCH_FINGER["l"], ng=count), x)
    x += switch_devices[bit][0].width + finger_gap
switch_right = x - finger_gap

# M comes down on the left of the right column and FB on its right edge, kept apart so that
# little capacitance bridges R3
r3_x = RIGHT_X + 2.2
ro_x = r3_x + FEEDBACK_UNITS * R_PITCH + 1.5
right_edge = snap(max(ro_x + ISOLATION["w"] + 4.0, switch_right + 3.0))
riser_x = {"M": RIGHT_X + 0.4, "FB": right_edge - 2.4}

group_y = {"A": tracks[("A", spine["A"][0])] - TRACK_WIDTH / 2 - 1.4,
           "B": tracks[("B", spine["B"][-1])] + TRACK_WIDTH / 2 + 1.4}
flip_group = {"A": True, "B": False}
source_bus = {}
gate_bars = {}
for side, bit in ((side, bit) for side in "AB" for bit in range(4)):
    net = f"{side}{bit}"
    device, x = switch_devices[bit]
    placed = Placed(drawing, device, x, group_y[side], flip_group[side])
    drain, source = placed.band(0.03, 0.42), placed.band(0.58, 0.97)
    source_bus[side] = source
    drawing.box("Metal2", placed.x, drain[0], placed.x1, drain[1])
    for strip in range(len(placed.strips)):
        placed.tap(strip, source if strip % 2 == 0 else drain)
    middle = snap((placed.x + placed.x1) / 2)
    drawing.stack(middle - 0.3, drain[0], middle + 0.3, drain[1], 2, 4)
    stub(middle, drain[0] if side == "B" else drain[1], tracks[(side, net)])
    use(side, net, middle)
    gate_bars[(side, bit)] = placed.bar()
for side, far in FAR.items():
    low, high = source_bus[side]
    drawing.box("Metal2", min(riser_x[far] - 0.4, switch_x0), low, max(riser_x[far] + 0.4, switch_right), high)
    drawing.stack(riser_x[far] - 0.4, low, riser_x[far] + 0.4, high, 2, 4)

# trim lines between the two switch rows, pins on the right edge
t_low = max(bar[3] for (side, _), bar in gate_bars.items() if side == "B")
t_high = min(bar[1] for (side, _), bar in gate_bars.items() if side == "A")
taps = {"A": (t_high - 2.0, t_high - 1.0), "B": (t_low + 1.0, t_low + 2.0)}
pin_y = [taps["B"][1] + 1.5 + bit * 1.2 for bit in range(4)]

for bit in range(4):
    high, low = gate_bars[("A", bit)], gate_bars[("B", bit)]
    middle = snap((high[0] + high[2]) / 2)
    drawing.stack(middle - 0.2, high[1], middle + 0.2, high[3], 1, 2)
    drawing.stack(middle - 0.2, low[1], middle + 0.2, low[3], 1, 2)
    drawing.box("Metal2", middle - 0.2, low[1], middle + 0.2, high[3])
    drawing.stack(middle - 0.2, pin_y[bit] - 0.25, middle + 0.2, pin_y[bit] + 0.25, 2, 3)
    drawing.box("Metal3", middle - 0.2, pin_y[bit] - 0.25, right_edge, pin_y[bit] + 0.25)
    drawing.pin(f"T{bit}", "Metal3", right_edge - 1.0, pin_y[bit] - 0.25, right_edge, pin_y[bit] + 0.25)

# substrate ties of the switches, thick oxide over each row and its tie
tap_x0, tap_x1 = switch_x0 - 1.0, switch_right + 1.0
for side, (low, high) in taps.items():
    drawing.place(drawing.kit_cell("ptap1", w=um(tap_x1 - tap_x0), l="1u"), tap_x0, low)
    drawing.box("Metal1", tap_x0 + 0.1, low + 0.08, right_edge, high - 0.08)
    device_edge = group_y[side]
    drawing.box("ThickGateOx", tap_x0 - 0.7, min(low, device_edge) - 0.7, tap_x1 + 0.7,
                max(high, device_edge) + 0.7)
drawing.box("Metal1", right_edge - 1.0, 0.08, right_edge, taps["A"][1] - 0.08)

# R3 in equal units beside the capacitor row, M at its first unit and FB at its last
r3 = drawing.kit_cell("rppd", w=um(FEEDBACK["w"]), l=um(FEEDBACK["l"]), b="0")
r3_y = cap_y
low_head = (r3_y - 0.43, r3_y - 0.13)
high_head = (r3_y + FEEDBACK["l"] + 0.13, r3_y + FEEDBACK["l"] + 0.43)
for slot in range(FEEDBACK_UNITS):
    drawing.place(r3, r3_x + slot * R_PITCH, r3_y)
for slot in range(FEEDBACK_UNITS - 1):
    y0, y1 = high_head if slot % 2 == 0 else low_head
    x = r3_x + slot * R_PITCH
    drawing.box("Metal1", x + 0.02, y0, x + R_PITCH + FEEDBACK["w"] - 0.02, y1)
for slot, net in ((0, "M"), (FEEDBACK_UNITS - 1, "FB")):
    x = snap(r3_x + slot * R_PITCH + FEEDBACK["w"] / 2)
    y = tracks[("C", net)]
    drawing.box("Metal1", x - 0.2, y - 0.25, x + 0.2, low_head[1])
    drawing.stack(x - 0.2, y - 0.25, x + 0.2, y + 0.25, 1, 3)
    use("C", net, x)

# RO, both ends down to pins on the bottom edge
ro = drawing.kit_cell("rppd", w=um(ISOLATION["w"]), l=um(ISOLATION["l"]), b="0")
drawing.place(ro, ro_x, cap_y)
o_x, oa_x = snap(ro_x + ISOLATION["w"] / 2), snap(ro_x + ISOLATION["w"] + 1.0)
drawing.stack(ro_x + 0.1, cap_y - 0.43, ro_x + ISOLATION["w"] - 0.1, cap_y - 0.13, 1, 2)
drawing.box("Metal2", o_x - 0.2, 0, o_x + 0.2, cap_y - 0.13)
ro_top = cap_y + ISOLATION["l"]
drawing.stack(ro_x + 0.1, ro_top + 0.13, ro_x + ISOLATION["w"] - 0.1, ro_top + 0.43, 1, 2)
drawing.box("Metal2", ro_x + 0.1, ro_top + 0.13, oa_x + 0.2, ro_top + 0.43)
drawing.box("Metal2", oa_x - 0.2, 0, oa_x + 0.2, ro_top + 0.43)
drawing.pin("O", "Metal2", o_x - 0.2, 0, o_x + 0.2, 1.0)
drawing.pin("OA", "Metal2", oa_x - 0.2, 0, oa_x + 0.2, 1.0)

# FB and M: risers from the switch rows down to the bottom spine, then pins on the bottom edge
for side, net in FAR.items():
    levels = [tracks[key] for key in tracks if key[1] == net]
    low, high = min(levels) - 0.3, max(max(levels) + 0.3, source_bus[side][1])
    drawing.box("Metal4", riser_x[net] - 0.4, low, riser_x[net] + 0.4, high)
    for key, y in tracks.items():
        if key[1] == net:
            via3(riser_x[net], y)
            use(key[0], net, riser_x[net])
pin_x = {"FB": min(spans[("C", "FB")]) + 2.0, "M": max(x for x in spans[("C", "M")] if x < RIGHT_X) + 2.0}
for net, x in pin_x.items():
    x = snap(x)
    y = tracks[("C", net)]
    drawing.stack(x - 0.25, y - 0.25, x + 0.25, y + 0.25, 2, 3)
    drawing.box("Metal2", x - 0.25, 0, x + 0.25, y + 0.25)
    drawing.pin(net, "Metal2", x - 0.25, 0, x + 0.25, 1.0)

# spine tracks over the span of what they join
for (spine_name, net), xs in spans.items():
    track_box(tracks[(spine_name, net)], min(xs), max(xs))

# VSS between M and FB wherever they run side by side, tied down to the substrate rail
shield = (snap(max(min(spans[("C", "M")]), min(spans[("C", "FB")])) - 1.5),
          snap(min(max(spans[("C", "M")]), max(spans[("C", "FB")])) + 1.5))
y = tracks[("C", "VSS")]
track_box(y, *shield)
for x in shield:
    drawing.stack(x - 0.25, y - 0.25, x + 0.25, y + 0.25, 1, 3)
    drawing.box("Metal1", x - 0.25, 0.5, x + 0.25, y)

# left column: CMN with MN on its top plate and VSS on its bottom plate, R1 above it
HOLD_X = 1.6
drawing.place(mim(HOLD), HOLD_X, cap_y)
mn_x, vss_x = snap(HOLD_X + 0.3 * HOLD), snap(HOLD_X + 0.7 * HOLD)
pad = (cap_y + PAD_LOW, cap_y + PAD_HIGH)
drawing.box("TopMetal1", mn_x - 1.0, pad[0], mn_x + 1.0, cap_y + 1.0)
drawing.stack(mn_x - 1.0, pad[0], mn_x + 1.0, pad[1], 2, 6)
drawing.box("Metal2", mn_x - 0.25, 0, mn_x + 0.25, pad[1])
drawing.pin("MN", "Metal2", mn_x - 0.25, 0, mn_x + 0.25, 1.0)
drawing.box("Metal5", vss_x - 1.0, pad[0], vss_x + 1.0, cap_y - 0.5)
drawing.stack(vss_x - 1.0, pad[0], vss_x + 1.0, pad[1], 1, 5)
drawing.box("Metal1", vss_x - 1.0, 0.5, vss_x + 1.0, pad[1])

r1 = drawing.kit_cell("rppd", w=um(INPUT["w"]), l=um(INPUT["l"]), b="0")
r1_x = JOIN_X - 5.0
r1_y = snap(trunk_y["C"] + 0.5 - INPUT["l"])
drawing.place(r1, r1_x, r1_y)
r1_top = r1_y + INPUT["l"]
drawing.box("Metal1", r1_x + 0.02, r1_top + 0.13, r1_x + INPUT["w"] - 0.02, r1_top + 0.6)
drawing.stack(r1_x - 0.4, r1_top + 0.6, r1_x + 1.4, r1_top + 2.4, 1, 6)
drawing.box("TopMetal1", r1_x - 0.4, r1_top + 0.6, JOIN_X + 1.0, r1_top + 2.4)
drawing.stack(r1_x + 0.1, r1_y - 0.43, r1_x + INPUT["w"] - 0.1, r1_y - 0.13, 1, 2)
drawing.box("Metal2", 0, r1_y - 0.43, r1_x + INPUT["w"] - 0.1, r1_y - 0.13)
drawing.pin("MP", "Metal2", 0, r1_y - 0.43, 1.0, r1_y - 0.13)

# substrate tie along the bottom edge
drawing.place(drawing.kit_cell("ptap1", w=um(right_edge), l="1u"), 0, 0)
drawing.box("Metal1", 0.1, 0.08, right_edge - 0.1, 0.92)
drawing.pin("VSS", "Metal1", 0.1, 0.08, 1.1, 0.92)

drawing.write()
