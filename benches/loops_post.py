#!/usr/bin/env python3
"""Phase margins from the loops deck's probe runs."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from talmox import measure, spice  # noqa: E402

LOOPS = [(1, "stage1"), (2, "stage2"), (3, "inverter")]


def margins(folder):
    folder = pathlib.Path(folder)
    results = {}
    for number, name in LOOPS:
        voltage = spice.read_wrdata(folder / f"loop{number}_voltage.dat", 3, complex_values=True)
        current = spice.read_wrdata(folder / f"loop{number}_current.dat", 2, complex_values=True)
        if len(voltage) != len(current):
            raise spice.SimulationError(f"loop {number}: the two probe runs differ in length")
        frequencies = np.array([row[0] for row in voltage])
        gain = measure.loop_gain((np.array([row[1] for row in voltage]),
                                  np.array([row[2] for row in voltage])),
                                 np.array([row[1] for row in current]))
        results[name] = measure.phase_margin(frequencies, gain) + (abs(gain[0]),)
    return results


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = margins(folder)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"loops failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, (margin, crossing, low_gain) in results.items():
        print(f"pm_{name}_deg = {margin:.2f}")
        print(f"unity_{name}_mhz = {crossing / 1e6:.4f}")
        print(f"dc_loop_gain_{name}_db = {20 * np.log10(low_gain):.1f}")


if __name__ == "__main__":
    main()
