#!/usr/bin/env python3
"""Layout of modin, the input chopper, written to build/gds/modin.gds."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import draw  # noqa: E402

# switches and dummies
SWITCH = {"w": "16u", "l": "0.45u", "ng": "2"}
DUMMY = {"w": "8u", "l": "0.45u", "ng": "1"}

# The MN half from the axis outward. Strips list source, drain, source, ...
# The MP half is its mirror image with INP and INN swapped.
HALF = [
    ("Dn1b", DUMMY, ["MN", "MN"], "P1B"),
    ("Sn1", SWITCH, ["MN", "INN", "MN"], "P1"),
    ("Dn1a", DUMMY, ["INN", "INN"], "P1B"),
    ("Dp2a", DUMMY, ["INP", "INP"], "P2B"),
    ("Sp2", SWITCH, ["MN", "INP", "MN"], "P2"),
    ("Dp2b", DUMMY, ["MN", "MN"], "P2B"),
]
MIRROR = {"INP": "INN", "INN": "INP", "MN": "MP"}

# clock logic: name, type, drain, gate, source, w, l, fingers
CLOCK = [
    ("Nin", "n", "clk_b", "CLK", "VSS", "0.6u", "0.45u", 1),
    ("Pin", "p", "clk_b", "CLK", "VDD", "1.6u", "0.4u", 1),
    ("Ninv", "n", "clk_buffered", "clk_b", "VSS", "0.6u", "0.45u", 1),
    ("Pinv", "p", "clk_buffered", "clk_b", "VDD", "1.2u", "0.4u", 1),
    ("Nnor1a", "n", "latch1", "clk_b", "VSS", "0.6u", "0.45u", 1),
    ("Nnor1b", "n", "latch1", "late2", "VSS", "0.6u", "0.45u", 1),
    ("Pnor1a", "p", "stack1", "late2", "VDD", "2u", "0.4u", 1),
    ("Pnor1b", "p", "latch1", "clk_b", "stack1", "2u", "0.4u", 1),
    ("Nnor2a", "n", "latch2", "clk_buffered", "VSS", "0.6u", "0.45u", 1),
    ("Nnor2b", "n", "latch2", "late1", "VSS", "0.6u", "0.45u", 1),
    ("Pnor2a", "p", "stack2", "late1", "VDD", "2u", "0.4u", 1),
    ("Pnor2b", "p", "latch2", "clk_buffered", "stack2", "2u", "0.4u", 1),
    ("Ndel1a", "n", "early1", "P1", "VSS", "0.6u", "3u", 1),
    ("Pdel1a", "p", "early1", "P1", "VDD", "0.6u", "3u", 1),
    ("Ndel1b", "n", "late1", "early1", "VSS", "0.6u", "3u", 1),
    ("Pdel1b", "p", "late1", "early1", "VDD", "0.6u", "3u", 1),
    ("Ndel2a", "n", "early2", "P2", "VSS", "0.6u", "3u", 1),
    ("Pdel2a", "p", "early2", "P2", "VDD", "0.6u", "3u", 1),
    ("Ndel2b", "n", "late2", "early2", "VSS", "0.6u", "3u", 1),
    ("Pdel2b", "p", "late2", "early2", "VDD", "0.6u", "3u", 1),
    ("Npre1", "n", "drive1", "latch1", "VSS", "1u", "0.45u", 1),
    ("Ppre1", "p", "drive1", "latch1", "VDD", "2u", "0.4u", 1),
    ("Npre2", "n", "drive2", "latch2", "VSS", "1u", "0.45u", 1),
    ("Ppre2", "p", "drive2", "latch2", "VDD", "2u", "0.4u", 1),
    ("Ndrv1", "n", "P1", "drive1", "VSS", "1u", "0.45u", 1),
    ("Pdrv1", "p", "P1", "drive1", "VDD", "2.5u", "0.4u", 1),
    ("Ndrv1b", "n", "P1B", "latch1", "VSS", "1u", "0.45u", 1),
    ("Pdrv1b", "p", "P1B", "latch1", "VDD", "2.5u", "0.4u", 1),
    ("Ndrv2", "n", "P2", "drive2", "VSS", "1u", "0.45u", 1),
    ("Pdrv2", "p", "P2", "drive2", "VDD", "2.5u", "0.4u", 1),
    ("Ndrv2b", "n", "P2B", "latch2", "VSS", "1u", "0.45u", 1),
    ("Pdrv2b", "p", "P2B", "latch2", "VDD", "2.5u", "0.4u", 1),
]

# The phases come down to the switches' clock bus next to the axis, P1 and P2 mirrored.
PHASE_X = {"P1": -0.9, "P1B": -0.3, "P2B": 0.3, "P2": 0.9}
CLOCK_BUS = ["P1", "P2", "P1B", "P2B"]

# layers
ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, PSD, THICK_OXIDE = (31, 0), (14, 0), (44, 0)

# rules and pitches, um
GAP = 0.6
AXIS_GAP = 1.0
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.26
COLUMN_PITCH = 0.6
FIRST_TRACK = 0.7
EDGE = 1.0

drawing = draw.Drawing("modin")
grid = draw.snap
rect = drawing.box
pin = drawing.pin
use = drawing.kit_cell


def shapes(cell, layer):
    return sorted((x0, y0, x1, y1) for (x0, y0), (x1, y1) in draw.shapes(cell, layer))


def mos(kind, parameters, x, y):
    """Place a transistor with its active area's lower left corner at (x, y)."""
    x, y = grid(x), grid(y)
    cell = use(kind, **parameters)
    drawing.place(cell, x, y)
    activ = shapes(cell, ACTIV)
    height = max(box[3] for box in activ)
    width = max(box[2] for box in activ)
    gates = [(x + box[0], x + box[2]) for box in shapes(cell, POLY)]
    strips = [(x + box[0], x + box[2]) for box in shapes(cell, METAL1)]
    return {"x": x, "y": y, "width": width, "height": height, "gates": gates, "strips": strips}


def gate_contact(left, right, edge, direction):
    """Poly contact beyond the active area, returning the centre and the start of its Metal1."""
    centre = (left + right) / 2
    rect(POLY, left, edge, right, edge + direction * 0.39)
    rect(CONT, centre - 0.08, edge + direction * 0.16, centre + 0.08, edge + direction * 0.32)
    return centre, edge + direction * 0.11


def via1(x, y):
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(x, y):
    rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def track(layer, x0, x1, y):
    rect(layer, min(x0, x1) - 0.2, y - TRACK_WIDTH / 2, max(x0, x1) + 0.2, y + TRACK_WIDTH / 2)


def column(x, y0, y1):
    rect(METAL3, x - TRACK_WIDTH / 2, min(y0, y1) - 0.2, x + TRACK_WIDTH / 2, max(y0, y1) + 0.2)


def strip_down(left, right, top_y, y):
    rect(METAL1, left, y, right, top_y)
    via1((left + right) / 2, y)


def tap(kind, x0, x1, y, width):
    """A horizontal tap strip from x0 to x1 with its active area's bottom at y."""
    length = grid(x1 - x0)
    cell = use(kind, w=width, l=f"{length:.3f}u")
    drawing.place(cell, x0 + length, y, rotation=math.pi / 2)


# switch row
switch_bottom = 3.0
signal_tracks = {"M": 2.3, "A": 1.8, "B": 1.3}
roles = {"MN": "M", "MP": "M", "INN": "A", "INP": "B"}
roles_left = {"MP": "M", "INP": "A", "INN": "B"}

devices = []
x = AXIS_GAP / 2
for name, parameters, nets, gate in HALF:
    device = mos("nmosHV", parameters, x, switch_bottom)
    devices.append((device, nets, gate, roles))
    mirrored = mos("nmosHV", parameters, -x - device["width"], switch_bottom)
    devices.append((mirrored, [MIRROR.get(net, net) for net in reversed(nets)], gate, roles_left))
    x += device["width"] + GAP
switch_top = switch_bottom + devices[0][0]["height"]
half_width = x - GAP

# clock bus above, signal tracks below
bus_y = {net: switch_top + 0.8 + index * TRACK_PITCH for index, net in enumerate(CLOCK_BUS)}
bus_span = {net: [PHASE_X[net]] for net in CLOCK_BUS}
signal_span = {}
for device, nets, gate, role in devices:
    for left, right in device["gates"]:
        centre, start = gate_contact(left, right, switch_top, +1)
        rect(METAL1, centre - 0.08, start, centre + 0.08, bus_y[gate])
        via1(centre, bus_y[gate])
        bus_span[gate].append(centre)
    for (left, right), net in zip(device["strips"], nets):
        y = signal_tracks[role[net]]
        strip_down(left, right, switch_bottom, y)
        signal_span.setdefault(net, []).append((left + right) / 2)
for net, xs in bus_span.items():
    track(METAL2, min(xs), max(xs), bus_y[net])

# clock logic rows
nmos = [entry for entry in CLOCK if entry[1] == "n"]
pmos = [entry for entry in CLOCK if entry[1] == "p"]


def row_width(entries, kind):
    total = 0.0
    for _, _, _, _, _, w, l, fingers in entries:
        cell = use(kind, w=w, l=l, ng=str(fingers))
        total += max(box[2] for box in shapes(cell, ACTIV)) + GAP
    return total - GAP


def tallest(entries):
    return max(float(entry[5].rstrip("u")) / entry[7] for entry in entries)


def channel_nets(entries, rail):
    nets = []
    for _, _, drain, gate, source, _, _, _ in entries:
        for net in (drain, gate, source):
            if net != rail and net not in nets:
                nets.append(net)
    return nets


n_nets = channel_nets(nmos, "VSS")
p_nets = channel_nets(pmos, "VDD")
bus_top = max(bus_y.values())
n_lowest = bus_top + TRACK_PITCH + 0.1
n_track = {net: n_lowest + (len(n_nets) - 1 - index) * TRACK_PITCH for index, net in enumerate(n_nets)}
n_bottom = max(n_track.values()) + FIRST_TRACK
ptap_bottom = n_bottom + tallest(nmos) + 0.6
# Under thick oxide the substrate tie keeps 0.62 um from the n-well (NW.f1) and the well tie
# 0.62 um inside it (NW.e1). The well tie's buried layer keeps 0.5 um from the PMOS (NBL.f).
ptap_top = ptap_bottom + 0.78
well_bottom = ptap_top + 0.7
ntap_bottom = well_bottom + 0.65
p_top = ntap_bottom + 1.0 + 0.85 + tallest(pmos)
p_track = {net: p_top + FIRST_TRACK + index * TRACK_PITCH for index, net in enumerate(p_nets)}

spans = {}


def place_row(entries, kind, base, direction, tracks, rail, rail_y):
    """One row of the clock logic, its channel below (direction -1) or above (+1)."""
    x = grid(-row_width(entries, kind + "HV") / 2)
    placed = []
    for _, _, drain, gate, source, w, l, fingers in entries:
        parameters = {"w": w, "l": l, "ng": str(fingers)}
        height = float(w.rstrip("u")) / fingers
        y = base if direction < 0 else base - height
        device = mos(kind + "HV", parameters, x, y)
        channel_edge = y if direction < 0 else y + height
        far_edge = y + height if direction < 0 else y
        for left, right in device["gates"]:
            centre, start = gate_contact(left, right, channel_edge, direction)
            rect(METAL1, centre - 0.08, start, centre + 0.08, tracks[gate])
            via1(centre, tracks[gate])
            spans.setdefault((kind, gate), []).append(centre)
        for index, (left, right) in enumerate(device["strips"]):
            net = source if index % 2 == 0 else drain
            if net == rail:
                rect(METAL1, left, far_edge, right, rail_y)
                continue
            strip_down(left, right, channel_edge, tracks[net])
            spans.setdefault((kind, net), []).append((left + right) / 2)
        placed.append(device)
        x = grid(x + device["width"] + GAP)
    return placed


nmos_devices = place_row(nmos, "nmos", n_bottom, -1, n_track, "VSS", ptap_bottom + 0.4)
pmos_devices = place_row(pmos, "pmos", p_top, +1, p_track, "VDD", ntap_bottom + 0.5)
rows_left = min(device["x"] for device in nmos_devices + pmos_devices)
rows_right = max(device["x"] + device["width"] for device in nmos_devices + pmos_devices)
pmos_left = min(device["x"] for device in pmos_devices)
pmos_right = max(device["x"] + device["width"] for device in pmos_devices)

# Every net of a row has its own Metal2 track in that row's channel, and a Metal3 column
# joins a net's two tracks. The phases' columns go on down to the clock bus beside the axis.
columns = {}
side = 0
for net in n_nets:
    if net in PHASE_X:
        columns[net] = PHASE_X[net]
    elif net in p_nets:
        offset = 0.8 + (side // 2) * COLUMN_PITCH
        columns[net] = rows_right + offset if side % 2 == 0 else rows_left - offset
        side += 1
for net, x in columns.items():
    spans[("nmos", net)].append(x)
    spans[("pmos", net)].append(x)
    via2(x, n_track[net])
    via2(x, p_track[net])
    low = bus_y[net] if net in bus_y else n_track[net]
    if net in bus_y:
        via2(x, bus_y[net])
    column(x, low, p_track[net])
for (kind, net), xs in spans.items():
    track(METAL2, min(xs), max(xs), (n_track if kind == "nmos" else p_track)[net])

# block outline
columns_width = 0.8 + (side // 2) * COLUMN_PITCH
half_block = grid(max(half_width, -rows_left + columns_width, rows_right + columns_width) + EDGE)
edge_left, edge_right = -half_block, half_block

# signal tracks, MP and MN out at the sides, INP and INN crossing over at the axis
half_track = TRACK_WIDTH / 2
y_m, y_a, y_b = signal_tracks["M"], signal_tracks["A"], signal_tracks["B"]
for net, outer, inner, end in (("MP", edge_left, -0.3, edge_left + 0.5),
                              ("MN", edge_right, 0.3, edge_right - 0.5)):
    rect(METAL2, outer, y_m - half_track, inner, y_m + half_track)
    pin(net, METAL2, outer, y_m - half_track, end, y_m + half_track)
rect(METAL2, edge_left, y_a - half_track, -0.45, y_a + half_track)
rect(METAL2, 0.45, y_b - half_track, max(signal_span["INP"]) + 0.2, y_b + half_track)
via2(-0.6, y_a)
via2(0.6, y_b)
rect(METAL3, -0.6 - half_track, y_b - half_track, -0.6 + half_track, y_a + 0.15)
rect(METAL3, -0.6 - half_track, y_b - half_track, 0.75, y_b + half_track)
rect(METAL2, min(signal_span["INN"]) - 0.2, y_b - half_track, half_track, y_b + half_track)
rect(METAL2, -half_track, y_b - half_track, half_track, y_a + half_track)
rect(METAL2, -half_track, y_a - half_track, edge_right, y_a + half_track)
pin("INP", METAL2, edge_left, y_a - half_track, edge_left + 0.5, y_a + half_track)
pin("INN", METAL2, edge_right - 0.5, y_a - half_track, edge_right, y_a + half_track)

# substrate and well ties
tap("ptap1", edge_left, edge_right, 0.0, "0.78u")
tap("ptap1", edge_left, edge_right, ptap_bottom, "0.78u")
tap("ntap1", pmos_left, pmos_right, ntap_bottom, "1u")
for x0 in (edge_left, edge_right - 0.5):
    rect(METAL1, x0, 0.14, x0 + 0.5, ptap_bottom + 0.64)
pin("VSS", METAL1, edge_left, 0.14, edge_left + 0.5, 0.64)
pin("VDD", METAL1, pmos_left + 0.2, ntap_bottom + 0.08, pmos_left + 1.2, ntap_bottom + 0.92)
rect(NWELL, pmos_left - 0.8, well_bottom, pmos_right + 0.8, p_top + 0.8)
rect(PSD, pmos_left - 0.18, p_top - tallest(pmos) - 0.4, pmos_right + 0.18, p_top + 0.4)

# clock pins on their columns
for net in ("CLK", "P1", "P1B", "P2", "P2B"):
    y = n_track[net] if net == "CLK" else (bus_top + min(n_track.values())) / 2
    pin(net, METAL3, columns[net] - half_track, y - 0.2, columns[net] + half_track, y + 0.2)

# one thick-oxide region over every device and tie
rect(THICK_OXIDE, edge_left - 0.3, -0.3, edge_right + 0.3, p_top + 0.8)

drawing.write()
