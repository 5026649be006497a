#!/usr/bin/env python3
"""Least margin of the kit's LU.b and wide-metal spacing rules on drawn blocks."""

import argparse
import math
import pathlib
import sys

import klayout.db as db

# GDS layers
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LATCHUP_DISTANCE = 20.0

# (rule, layers, wider than, parallel run above, space), um
WIDE_SPACING = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# Pairs further apart than the space plus this are not reported.
WINDOW = 2.0
RESOLUTION = 0.005


class RuleError(RuntimeError):
    pass


def load(path):
    """Flat regions of one GDS file's single top cell, keyed by layer."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    regions = {}
    for layer in [ACTIV, PSD, NSD_BLOCK, NWELL, *METALS.values()]:
        index = layout.find_layer(*layer)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[layer] = region.merged()
    return top.name, layout.dbu, regions


def latchup_margin(regions, dbu):
    """LU.b: 20 um less the largest distance from any point of an N+ area outside an n-well
    to the nearest substrate tie (P+ outside an n-well). The ties are grown until they cover
    every part of the N+ area, not only its nearest edge. None if there is no such N+ area."""
    outside = regions[NWELL]
    active = regions[ACTIV]
    n_plus = (active - (regions[PSD] + regions[NSD_BLOCK])) - outside
    ties = (active & regions[PSD]) - outside
    if n_plus.is_empty():
        return None
    if ties.is_empty():
        return -math.inf

    def covered(distance):
        grown = ties.sized(round(distance / dbu), round(distance / dbu), 2)
        return (n_plus - grown).is_empty()

    low, high = 0.0, LATCHUP_DISTANCE
    while not covered(high):
        low, high = high, high * 2
        if high > 1e5:
            raise RuleError("N+ area lies beyond any growth of the ties")
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return LATCHUP_DISTANCE - high


def wide_spacing_margin(region, dbu, width, run, space):
    """Least (distance - space) between any part of region and a part wider than width that
    faces it over a parallel run above run; None if no pair lies within space + WINDOW.

    The wide parts are what survives shrinking by half the width and growing back, as the
    kit's deck finds them."""
    if region.is_empty():
        return None
    half = round(width / 2 / dbu)
    wide = region.sized(-half).sized(half)
    if wide.is_empty():
        return None
    # Shielding off, because a wide line's own edge in region shields it from a wide
    # neighbour, and two wide lines facing each other were not reported with it on.
    pairs = region.separation_check(wide, round((space + WINDOW) / dbu), False,
                                    db.Metrics.Projection, None, round(run / dbu) + 1, None,
                                    False)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    return min(distances) - space if distances else None


def margins(path):
    name, dbu, regions = load(path)
    results = {"lu_b": latchup_margin(regions, dbu)}
    for rule, layers, width, run, space in WIDE_SPACING:
        found = [wide_spacing_margin(regions[METALS[layer]], dbu, width, run, space)
                 for layer in layers]
        found = [value for value in found if value is not None]
        results[rule] = min(found) if found else None
    return name, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", help="GDS files, one drawn block each")
    args = parser.parse_args(argv)
    failed = False
    for path in args.layouts:
        try:
            name, results = margins(path)
        except RuleError as error:
            print(f"rules failed: {error}", file=sys.stderr)
            failed = True
            continue
        for rule, margin in results.items():
            label = rule.lower().replace(".", "_")
            if margin is None:
                print(f"{name}.{label}: nothing to check")
            elif margin == -math.inf:
                print(f"{name}.{label}_margin_um = -inf (no substrate tie)")
                failed = True
            else:
                print(f"{name}.{label}_margin_um = {margin:.3f}")
                failed |= margin < 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
