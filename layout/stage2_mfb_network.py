#!/usr/bin/env python3
"""Layout of stage2_mfb_network, stage 2's feedback and coupling in the multiple-feedback variant."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import Drawing, snap, um  # noqa: E402

# sizes in um, as in the schematic
SEGMENT = {"w": 0.5, "l": 72.6}    # one rppd unit, RF and RG alike
FEEDBACK_UNITS = 13                # RF
GROUND_UNITS = 8                   # RG, so G2 = 1 + 13/8
COUPLING = {"w": 74, "l": 74}      # XCCA..D, 2 by 2, under the kit's largest MIM

# array plan
PITCH = 1.5          # segment pitch, keeps the salicide blocks 0.6 apart
TRACK = 0.6          # Metal2 jumper track pitch
WIRE = 0.3
TAP_GAP = 0.6        # tie to the nearest body, pSD.b and EXTB.c need 0.54
MIM_GAP = 2.0
EDGE = 1.0

drawing = Drawing("stage2_mfb_network")
segment = drawing.kit_cell("rppd", w=um(SEGMENT["w"]), l=um(SEGMENT["l"]), b="0")
mim = drawing.kit_cell("cmim", w=um(COUPLING["w"]), l=um(COUPLING["l"]))


def interleave(first, second):
    """Slots for two kinds of unit spread evenly and mirror-symmetric, 'F' for first."""
    count = first + second
    return "".join("G" if int((i + 1) * second / count + 0.5) > int(i * second / count + 0.5) else "F"
                   for i in range(count))


def via_pad(x, y):
    """Via1 with its Metal1 and Metal2 pads, centred on (x, y)."""
    drawing.stack(x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2, 1, 2)


def track(x, y0, y1):
    drawing.box("Metal2", x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2)


pattern = interleave(FEEDBACK_UNITS, GROUND_UNITS)
assert pattern == pattern[::-1] and pattern.count("F") == FEEDBACK_UNITS

# The segments lie across the cell in one column, slot 0 at the bottom, with jumper tracks at
# both ends and the capacitors above. The column sits at the right so that G leaves by a short
# wire and the long one is on FB.
cap_width = 2 * COUPLING["w"] + MIM_GAP
MIM_X = EDGE + 0.6
cell_right = MIM_X + cap_width + 0.6 + EDGE
strap_x = cell_right - EDGE - 0.5
feed_x = strap_x - 2.0
right_tracks = [feed_x - 2.0 - TRACK * index for index in (2, 1, 0)]   # near to far
BODY_END = snap(right_tracks[0] - WIRE / 2 - 0.6 - 0.43)
BODY_X = BODY_END - SEGMENT["l"]
left_tracks = [BODY_X - 0.43 - 0.6 - WIRE / 2 - TRACK * index for index in (0, 1, 2)]   # near to far
head_left = BODY_X - 0.28
head_right = BODY_END + 0.28
near_f, near_g, far = 0, 1, 2

BOTTOM_TAP = 0.0
ARRAY_Y = BOTTOM_TAP + 1.0 + TAP_GAP + PITCH       # body of slot 0
TOP_TAP = ARRAY_Y + len(pattern) * PITCH + SEGMENT["w"] + TAP_GAP
MIM_Y = TOP_TAP + 1.0 + 1.4


def middle(slot):
    return ARRAY_Y + slot * PITCH + SEGMENT["w"] / 2


def join(slot, head_x, track_x):
    """Metal1 from a segment's head to a Metal2 track, with its via."""
    y = middle(slot)
    drawing.box("Metal1", min(head_x, track_x), y - 0.1, max(head_x, track_x), y + 0.1)
    via_pad(track_x, y)


# segments, one dummy at each end
for slot in range(-1, len(pattern) + 1):
    drawing.place(segment, BODY_END, ARRAY_Y + slot * PITCH, rotation=math.pi / 2)

# serpentine chains: RF from FB at the top down to G at the bottom, RG from G up to C
assert FEEDBACK_UNITS % 2 == 1 and GROUND_UNITS % 2 == 0, "G and C must both end at the right"
feedback = [slot for slot, kind in enumerate(pattern) if kind == "F"][::-1]
ground = [slot for slot, kind in enumerate(pattern) if kind == "G"]
for chain, level, first_right in ((feedback, near_f, True), (ground, near_g, False)):
    for index in range(len(chain) - 1):
        at_right = (index % 2 == 0) == first_right
        head, tracks = (head_right, right_tracks) if at_right else (head_left, left_tracks)
        for slot in chain[index:index + 2]:
            join(slot, head, tracks[level])
        track(tracks[level], middle(chain[index]), middle(chain[index + 1]))

# chain ends: FB out to the left edge, G out to the right edge, C to a stack for the top plates
join(feedback[0], head_left, left_tracks[far])
drawing.box("Metal2", 0, middle(feedback[0]) - WIRE / 2, left_tracks[far], middle(feedback[0]) + WIRE / 2)
drawing.pin("FB", "Metal2", 0, middle(feedback[0]) - WIRE / 2, 1.0, middle(feedback[0]) + WIRE / 2)
join(feedback[-1], head_right, right_tracks[far])
join(ground[0], head_right, right_tracks[far])
track(right_tracks[far], middle(feedback[-1]), middle(ground[0]))
g_y = middle(ground[0])
drawing.box("Metal2", right_tracks[far], g_y - WIRE / 2, cell_right, g_y + WIRE / 2)
drawing.pin("G", "Metal2", cell_right - 1.0, g_y - WIRE / 2, cell_right, g_y + WIRE / 2)
join(ground[-1], head_right, right_tracks[far])

# C up to the top plates: a stack beside the array, then TopMetal1 across the MIM's lower edge
feed_y = middle(ground[-1])
drawing.box("Metal2", right_tracks[far], feed_y - WIRE / 2, feed_x, feed_y + WIRE / 2)
drawing.stack(feed_x - 0.85, feed_y - 0.85, feed_x + 0.85, feed_y + 0.85, 2, 6)
drawing.box("TopMetal1", feed_x - 0.85, feed_y - 0.85, feed_x + 0.85, MIM_Y + 2.0)

# substrate ties, joined by a Metal1 strap right of the array
tap_x0, tap_x1 = left_tracks[far] - 1.5, cell_right
drawing.place(drawing.kit_cell("ptap1", w=um(cell_right), l="1u"), 0, BOTTOM_TAP)
drawing.box("Metal1", 0.1, BOTTOM_TAP + 0.08, cell_right - 0.1, BOTTOM_TAP + 0.92)
drawing.place(drawing.kit_cell("ptap1", w=um(tap_x1 - tap_x0), l="1u"), tap_x0, TOP_TAP)
drawing.box("Metal1", tap_x0 + 0.1, TOP_TAP + 0.08, tap_x1 - 0.1, TOP_TAP + 0.92)
drawing.box("Metal1", strap_x - 0.4, BOTTOM_TAP + 0.5, strap_x + 0.4, TOP_TAP + 0.5)
drawing.pin("VSS", "Metal1", 0.1, BOTTOM_TAP + 0.08, 1.1, BOTTOM_TAP + 0.92)

# dummies: both heads of each on the nearer tie
for slot, rail_y in ((-1, BOTTOM_TAP + 0.5), (len(pattern), TOP_TAP + 0.5)):
    y = middle(slot)
    for head in (head_left, head_right):
        drawing.box("Metal1", head - 0.15, min(y, rail_y), head + 0.15, max(y, rail_y))

# coupling capacitor: four MIMs on one Metal5 sheet (VSS), top plates (C) joined on TopMetal1
for column in range(2):
    for row in range(2):
        drawing.place(mim, MIM_X + column * (COUPLING["w"] + MIM_GAP), MIM_Y + row * (COUPLING["l"] + MIM_GAP))
sheet_top = MIM_Y + 2 * COUPLING["l"] + MIM_GAP + 0.6
drawing.box("Metal5", MIM_X - 0.6, TOP_TAP, MIM_X + cap_width + 0.6, sheet_top)
middle_x = MIM_X + COUPLING["w"] + MIM_GAP / 2
middle_y = MIM_Y + COUPLING["l"] + MIM_GAP / 2
drawing.box("TopMetal1", middle_x - 6, MIM_Y + 1, middle_x + 6, sheet_top - 1.6)
drawing.box("TopMetal1", MIM_X + 1, middle_y - 6, MIM_X + cap_width - 1, middle_y + 6)

# sheet down to the upper tie
for x in range(int(tap_x0 + 1), int(tap_x1 - 3), 8):
    drawing.stack(x, TOP_TAP + 0.08, x + 2.0, TOP_TAP + 0.92, 1, 5)

drawing.write()
