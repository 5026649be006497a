#!/usr/bin/env python3
"""Layout of demod, the output demodulator, written to build/gds/demod.gds."""

import math
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import Device, Drawing, snap, um  # noqa: E402

# device sizes in um, as in the schematic
NMOS = {"w": 2, "l": 0.45, "ng": 1}      # XNa1, XNb1, XNa2, XNb2
PMOS = {"w": 4, "l": 0.4, "ng": 1}       # XPa1, XPb1, XPa2, XPb2

# The B half from the axis outward, one transmission gate a column: the gates' phases and
# the nets of the strips. The A half is its mirror image with A for B and OUTP for OUTN.
HALF = [
    ("P1", "P1B", ["OUTN", "B"]),
    ("P2", "P2B", ["B", "OUTP"]),
]
MIRROR = {"B": "A", "OUTN": "OUTP", "OUTP": "OUTN"}

# pitches and gaps, um
AXIS_GAP = 2.4
GAP = 0.8
TRACK = 0.26
TRACK_PITCH = 0.6
CHANNEL = 2.4            # NMOS active to PMOS active, with the signal tracks
WELL_GAP = 1.2           # NMOS active to the n-well
BUS_PITCH = 0.6
EDGE = 1.0

drawing = Drawing("demod")
rect = drawing.box

nmos = Device(drawing, "nmosHV", "demod_nmos", **NMOS)
pmos = Device(drawing, "pmosHV", "demod_pmos", **PMOS)

# vertical plan, NMOS gate bars down and PMOS gate bars up
n_top = 0.0
n_bottom = n_top - nmos.height
p_bottom = n_top + CHANNEL
p_top = p_bottom + pmos.height
tracks = {"X1": n_top + 0.55, "X2": n_top + 0.55 + TRACK_PITCH, "S": n_top + 0.55 + 2 * TRACK_PITCH}
n_bar = n_bottom - (nmos.bar[3] - nmos.height)
p_bar = p_top + (pmos.bar[3] - pmos.height)
buses = {"P1": n_bar - 0.5, "P2": n_bar - 0.5 - BUS_PITCH,
         "P1B": p_bar + 0.5, "P2B": p_bar + 0.5 + BUS_PITCH}


def mirrored(x0, x1, side):
    return (x0, x1) if side > 0 else (-x1, -x0)


def via1(x, y):
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(x, y):
    rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def track(layer, x0, x1, y):
    rect(layer, min(x0, x1), y - TRACK / 2, max(x0, x1), y + TRACK / 2)


def place(device, x, y, flip, side):
    """Place a device with its active area's inner edge x from the axis, on side +1 or -1.
    A flipped device has its gate bar below."""
    if side > 0:
        drawing.top.add(gdstk.Reference(device.cell, (x, y), x_reflection=flip))
    else:
        drawing.top.add(gdstk.Reference(device.cell, (-x, y), rotation=math.pi, x_reflection=not flip))


# transmission gates, both halves drawn alike with x mirrored
lines = {}
gates = {}
for side in (+1, -1):
    x = AXIS_GAP / 2
    for column, (gate, gate_b, nets) in enumerate(HALF):
        nets = nets if side > 0 else [MIRROR[net] for net in nets]
        place(nmos, x, n_top, True, side)
        place(pmos, x, p_bottom, False, side)

        # strips joined across the channel, each with a via onto its track
        for index, net in enumerate(nets):
            n_strip, p_strip = nmos.strips[index], pmos.strips[index]
            x0, x1 = mirrored(x + min(n_strip, p_strip) - 0.08, x + max(n_strip, p_strip) + 0.08, side)
            rect("Metal1", x0, n_top - 0.1, x1, p_bottom + 0.1)
            role = "S" if net in ("A", "B") else f"X{column + 1}"
            centre = snap((x0 + x1) / 2)
            via1(centre, tracks[role])
            lines.setdefault((role, side), []).append(centre)

        # gate bars down to the NMOS phase buses and up to the PMOS ones
        for device, phase, bar_edge in ((nmos, gate, n_bar + 0.1), (pmos, gate_b, p_bar - 0.1)):
            centre = (device.bar[0] + device.bar[2]) / 2
            x0, x1 = mirrored(x + centre - 0.08, x + centre + 0.08, side)
            rect("Metal1", x0, min(bar_edge, buses[phase]), x1, max(bar_edge, buses[phase]))
            via1(snap((x0 + x1) / 2), buses[phase])
            gates.setdefault(phase, []).append(snap((x0 + x1) / 2))
        x += max(nmos.width, pmos.width) + GAP
outer_edge = x - GAP
edge = snap(outer_edge + EDGE)

# phase buses, each symmetric about the axis with its pin on the axis
for phase in ("P1", "P2", "P1B", "P2B"):
    reach = max(abs(value) for value in gates[phase]) + 0.2
    track("Metal2", -reach, reach, buses[phase])
    drawing.pin(phase, "Metal2", -0.3, buses[phase] - TRACK / 2, 0.3, buses[phase] + TRACK / 2)

# inputs out at the sides
for side, name in ((+1, "B"), (-1, "A")):
    inner = min(abs(value) for value in lines[("S", side)]) - 0.2
    track("Metal2", side * inner, side * edge, tracks["S"])
    drawing.pin(name, "Metal2", side * (edge - 0.5), tracks["S"] - TRACK / 2, side * edge, tracks["S"] + TRACK / 2)

# Outputs: each inner gate's output crosses the axis to the far half, where it joins the
# outer gate's and leaves at the side. OUTN jogs on Metal2, OUTP passes over it on Metal3.
y1, y2 = tracks["X1"], tracks["X2"]
track("Metal2", -TRACK / 2, max(lines[("X1", +1)]) + 0.2, y1)
rect("Metal2", -TRACK / 2, y1 - TRACK / 2, TRACK / 2, y2 + TRACK / 2)
track("Metal2", TRACK / 2, -edge, y2)

track("Metal2", min(lines[("X1", -1)]) - 0.2, -0.45, y1)
via2(-0.6, y1)
rect("Metal3", -0.6 - TRACK / 2, y1 - 0.2, -0.6 + TRACK / 2, y2 + TRACK / 2)
rect("Metal3", -0.6 - TRACK / 2, y2 - TRACK / 2, 0.8, y2 + TRACK / 2)
via2(0.6, y2)
track("Metal2", 0.45, edge, y2)
for side, name in ((+1, "OUTP"), (-1, "OUTN")):
    drawing.pin(name, "Metal2", side * (edge - 0.5), y2 - TRACK / 2, side * edge, y2 + TRACK / 2)

# substrate tie under the NMOS buses, well tie over the PMOS buses
ptap_top = buses["P2"] - 0.8
ptap_bottom = ptap_top - 0.78
length = 2 * edge
drawing.place(drawing.kit_cell("ptap1", w="0.78u", l=um(length)), edge, ptap_bottom, rotation=math.pi / 2)
rect("Metal1", -edge, ptap_bottom + 0.14, edge, ptap_bottom + 0.64)
drawing.pin("VSS", "Metal1", -edge, ptap_bottom + 0.14, -edge + 1.0, ptap_bottom + 0.64)

# The well tie sits 0.65 um inside the n-well, as thick oxide asks (NW.e1).
ntap_bottom = buses["P2B"] + 0.8
well_x = outer_edge + 0.7
ntap_x = snap(well_x - 0.65)
drawing.place(drawing.kit_cell("ntap1", w=um(2 * ntap_x), l="1u"), -ntap_x, ntap_bottom)
rect("Metal1", -ntap_x + 0.1, ntap_bottom + 0.1, ntap_x - 0.1, ntap_bottom + 0.9)
drawing.pin("VDD", "Metal1", -ntap_x + 0.1, ntap_bottom + 0.1, -ntap_x + 1.1, ntap_bottom + 0.9)
well_top = ntap_bottom + 1.0 + 0.65
rect("NWell", -well_x, n_top + WELL_GAP, well_x, well_top)
rect("pSD", -outer_edge - 0.18, p_bottom - 0.4, outer_edge + 0.18, p_top + 0.4)

# one thick-oxide region over every device and tie
rect("ThickGateOx", -edge - 0.3, ptap_bottom - 0.3, edge + 0.3, well_top + 0.3)

drawing.write()
