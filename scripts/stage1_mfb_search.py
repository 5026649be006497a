#!/usr/bin/env python3
"""The multiple-feedback stage 1's input resistor ranked on the nodal model: noise at
fast_hot against the gain's spread over the corners and its change with the bridge legs."""

import dataclasses
import io
import contextlib
import math
import pathlib
import sys

sys.path[:0] = [str(pathlib.Path(__file__).resolve().parent.parent),
                str(pathlib.Path(__file__).resolve().parent)]

import noise_levers as levers  # noqa: E402
from talmox import stage1  # noqa: E402

LEGS = (4.5e3, 5.5e3)
R1_VALUES = (4e3, 6e3, 8e3, 10e3, 12e3)

# Q held at the built point's ratio of R3 to the whole input resistance
BUILT = stage1.BUILT_MULTIPLE_FEEDBACK
RATIO = BUILT.r3 / (BUILT.r1 + BUILT.leg + 250.0)


def leg_change(network, corner, leg):
    """Demodulated gain at the corner with both legs at leg, against 5 kohm, trimmed with the
    tester's 5 kohm legs, in dB."""
    tester = stage1.tester_trimmed(levers.conditions(network, corner, tester=True),
                                   levers.later_phase(network, corner, tester=True), steps=45)
    tuned = dataclasses.replace(levers.conditions(network, corner), trim=tester.trim)
    phase = levers.later_phase(network, corner)
    moved = stage1.demodulated(dataclasses.replace(tuned, leg=leg), phase)
    return 20 * math.log10(moved / stage1.demodulated(tuned, phase))


def main():
    with contextlib.redirect_stdout(io.StringIO()):
        reference = levers.calibration()
    print("| R1, kohm | R3, kohm | C1, C2 at code 0, pF | G1, Q at tt | noise at fast_hot, nV/rtHz "
          "| gain spread over the corners, dB | legs 4.5 and 5.5 kohm at fast_hot, dB |")
    print("|---|---|---|---|---|---|---|")
    for r1 in R1_VALUES:
        r3 = RATIO * (r1 + BUILT.leg + 250.0)
        network = levers.placed(dataclasses.replace(BUILT, r1=r1, r3=r3, c1_unit=0.0, c2_unit=0.0,
                                                    cin=levers.BUILT.cin))
        typical = levers.trimmed_at(network, levers.TYPICAL)
        _, g1, q = stage1.band(typical, points=600)
        noise = levers.BENCH_TOTAL * levers.model_noise(network)[0] / reference
        gains = [20 * math.log10(levers.demodulated(network, corner)[0]) for corner in levers.CORNERS]
        changes = [leg_change(network, levers.HOT, leg) for leg in LEGS]
        print(f"| {r1 / 1e3:g} | {r3 / 1e3:.0f} | {network.c1 * 1e12:.2f}, {network.c2 * 1e12:.2f} "
              f"| {g1:.1f}, {q:.2f} | {noise:.1f} | {max(gains) - min(gains):.2f} "
              f"| {changes[0]:+.2f}, {changes[1]:+.2f} |")


if __name__ == "__main__":
    main()
