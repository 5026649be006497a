#!/usr/bin/env python3
"""Phase margin of every loop against the bridge legs, at several corners."""

import argparse
import concurrent.futures
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loops_post  # noqa: E402
from talmox import measure, spice  # noqa: E402

DECKS = {"talmox": "benches/loops.sp", "talmox_mfb": "benches/loops_mfb.sp"}
LOOPS = ("stage1", "stage2", "inverter")
FLOOR = 50.0


class SweepError(RuntimeError):
    pass


def run(top, corner, leg, netlist, out):
    """Margins (deg) of the three loops at one corner and leg, least over codes for stage 1."""
    folder = out / top / corner / f"leg{leg:g}"
    command = [sys.executable, str(ROOT / "scripts" / "sim.py"), DECKS[top], "--corner", corner,
               "--param", f"leg={leg:g}", "--out", str(folder)]
    if netlist:
        command += ["--netlist", str(netlist)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"loops at {corner}, leg {leg:g} ohm exited {result.returncode}: "
                         f"{result.stderr.strip()[-300:]}")
    try:
        margins = loops_post.margins(folder)
    except (spice.SimulationError, measure.MeasurementError) as error:
        raise SweepError(f"loops at {corner}, leg {leg:g} ohm: {error}") from error
    stage1 = min(margins[name][0] for name in margins if name.startswith("stage1_code"))
    return {"stage1": stage1, "stage2": margins["stage2"][0], "inverter": margins["inverter"][0]}


def least(margins):
    """(loop, margin) of the loop with the least margin."""
    if not margins:
        raise SweepError("no margins")
    loop = min(margins, key=lambda name: margins[name])
    return loop, margins[loop]


def holding_range(table, floor=FLOOR):
    """Largest leg up to which every loop keeps floor at every corner, counting up from the
    smallest leg; None when the smallest leg already misses. table maps (corner, leg) to the
    margins of each loop, and every corner must have every leg."""
    corners = sorted({corner for corner, _ in table})
    legs = sorted({leg for _, leg in table})
    if not corners or not legs:
        raise SweepError("empty sweep")
    holding = None
    for leg in legs:
        cases = [table.get((corner, leg)) for corner in corners]
        if any(case is None for case in cases):
            raise SweepError(f"leg {leg:g} ohm was not run at every corner")
        if min(least(case)[1] for case in cases) < floor:
            break
        holding = leg
    return holding


def leg_text(leg):
    """Leg in kohm; ngspice refuses 0 ohm, so a leg under 1 ohm stands for none."""
    return "0" if leg < 1 else f"{leg / 1e3:g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default="talmox_mfb", choices=sorted(DECKS))
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--legs", nargs="+", type=float, required=True)
    parser.add_argument("--netlist", help="netlist of the drawn blocks (make extract)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/loops_legs")
    args = parser.parse_args()

    netlist = pathlib.Path(args.netlist).resolve() if args.netlist else None
    cases = [(corner, leg) for leg in args.legs for corner in args.corners]
    table = {}
    failed = False
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run, args.top, corner, leg, netlist, pathlib.Path(args.out)): (corner, leg)
                   for corner, leg in cases}
        for future in concurrent.futures.as_completed(futures):
            try:
                table[futures[future]] = future.result()
            except SweepError as error:
                print(error, file=sys.stderr)
                failed = True

    # least margin of the three loops, and which loop it is
    print("| leg, kohm | " + " | ".join(args.corners) + " | least |")
    print("|---|" + "---|" * (len(args.corners) + 1))
    for leg in args.legs:
        cells = []
        for corner in args.corners:
            case = table.get((corner, leg))
            cells.append(f"{least(case)[1]:.1f} ({least(case)[0]})" if case else "failed")
        values = [least(table[(corner, leg)])[1] for corner in args.corners if (corner, leg) in table]
        cells.append(f"{min(values):.1f}" if values else "failed")
        print(f"| {leg_text(leg)} | " + " | ".join(cells) + " |")
    if failed:
        return 1
    holding = holding_range(table)
    if holding is None:
        print(f"no leg keeps {FLOOR:g} deg in every loop at every corner")
    else:
        print(f"every loop keeps {FLOOR:g} deg at every corner with legs up to {leg_text(holding)} kohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
