#!/usr/bin/env python3
"""Phase margins from the loops deck's probe runs."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from talmox import measure, spice  # noqa: E402

STAGE1_CODES = (0, 7, 15)
LOOPS = [(2, "stage2"), (3, "inverter")]


def probe_runs(folder, voltage_name, current_name):
    """Loop gain over frequency from the two probe runs of one loop."""
    voltage = spice.read_wrdata(folder / voltage_name, 3, complex_values=True)
    current = spice.read_wrdata(folder / current_name, 2, complex_values=True)
    if len(voltage) != len(current):
        raise spice.SimulationError(f"{voltage_name} and {current_name} differ in length")
    frequencies = np.array([row[0].real for row in voltage])
    gain = measure.loop_gain((np.array([row[1] for row in voltage]),
                              np.array([row[2] for row in voltage])),
                             np.array([row[1] for row in current]))
    return frequencies, gain


def check_operating_point(folder):
    """Fail when ngspice fell back to a transient operating point, which can leave modin's
    latch metastable and every loop off its bias. signoff names the deck's log run.log, and
    scripts/sim.py names it after the deck."""
    for name in ("run.log", "loops.log", "loops_mfb.log"):
        path = folder / name
        if path.is_file():
            spice.check_operating_point(path, path)
            return
    raise spice.SimulationError(f"no ngspice log in {folder}")


def margins(folder):
    """(margin in degrees, unity crossing in Hz, low-frequency loop gain) of each loop, stage 1
    once for each trim code."""
    folder = pathlib.Path(folder)
    check_operating_point(folder)
    results = {}
    for code in STAGE1_CODES:
        frequencies, gain = probe_runs(folder, f"loop1_voltage_code{code:02d}.dat",
                                       f"loop1_current_code{code:02d}.dat")
        results[f"stage1_code{code}"] = measure.phase_margin(frequencies, gain) + (abs(gain[0]),)
    for number, name in LOOPS:
        frequencies, gain = probe_runs(folder, f"loop{number}_voltage.dat", f"loop{number}_current.dat")
        results[name] = measure.phase_margin(frequencies, gain) + (abs(gain[0]),)
    return results


def report(results):
    """Printed lines: every loop, then stage 1's least margin over the trim codes."""
    lines = []
    for name, (margin, crossing, low_gain) in results.items():
        lines.append(f"pm_{name}_deg = {margin:.2f}")
        lines.append(f"unity_{name}_mhz = {crossing / 1e6:.4f}")
        lines.append(f"dc_loop_gain_{name}_db = {20 * np.log10(low_gain):.1f}")
    stage1 = {code: results[f"stage1_code{code}"][0] for code in STAGE1_CODES}
    code, margin = measure.least_margin(stage1)
    lines.append(f"pm_stage1_worst_code = {code}")
    lines.append(f"pm_stage1_deg = {margin:.2f}")
    return lines


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = report(margins(folder))
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"loops failed: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
