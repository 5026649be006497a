#!/usr/bin/env python3
"""Chain bench at other bridge legs, the part trimmed with the tester's 5 kohm legs."""

import argparse
import concurrent.futures
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from talmox import bench, spice  # noqa: E402

NAMES = ["trim_code", "gain_1k_db", "f0_khz", "q_stage1", "g1_stage1"]


def run(top, corner, leg, netlist, out):
    folder = out / top / corner / f"leg{leg:g}"
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_HEADER", None)
    if netlist:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "chain.py"), "--top", top,
                             "--leg", f"{leg:g}"], cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "chain.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"chain at {corner}, leg {leg:g} ohm exited {result.returncode} "
                                    f"(see {folder / 'chain.log'})")
    return spice.figures(result.stdout, NAMES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default=bench.TOPS[0], choices=bench.TOPS)
    parser.add_argument("--corners", nargs="+", default=["fast_hot"])
    parser.add_argument("--legs", nargs="+", type=float, default=[4.5e3, 5.5e3])
    parser.add_argument("--netlist", help="netlist of the drawn blocks (make extract)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/source_range")
    args = parser.parse_args()

    netlist = pathlib.Path(args.netlist).resolve() if args.netlist else None
    cases = [(corner, leg) for corner in args.corners for leg in args.legs]
    failed = False
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run, args.top, corner, leg, netlist, pathlib.Path(args.out)): (corner, leg)
                   for corner, leg in cases}
        results = {}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except spice.SimulationError as error:
                print(error, file=sys.stderr)
                failed = True

    print(f"| corner | leg, kohm | {' | '.join(NAMES)} |")
    print("|---|---|" + "---|" * len(NAMES))
    for corner, leg in cases:
        if (corner, leg) in results:
            values = " | ".join(f"{results[(corner, leg)][name]:g}" for name in NAMES)
            print(f"| {corner} | {leg / 1e3:g} | {values} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
