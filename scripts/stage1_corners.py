#!/usr/bin/env python3
"""Stage 1 on transistors at the kit's R and C corners after trim, at 27 C and 3.3 V.

For each corner every code is run through benches/blocks/stage1_ac.sp, and the code of
largest |S1 - MN| at 210 kHz is taken, as the tester's peak-gain search would.
"""

import argparse
import concurrent.futures
import math
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = [
    ("tt", "typ", "typ"), ("tt", "bcs", "typ"), ("tt", "wcs", "typ"), ("tt", "typ", "bcs"),
    ("tt", "typ", "wcs"), ("tt", "bcs", "bcs"), ("tt", "wcs", "wcs"), ("tt", "bcs", "wcs"),
    ("tt", "wcs", "bcs"), ("ff", "bcs", "bcs"), ("ss", "wcs", "wcs"),
]
NAMES = ("f0_khz", "q", "g1", "g_210k")


def run(case, code, switch, folder):
    process, res, cap = case
    out = folder / f"{process}_{res}_{cap}" / f"code{code:02d}"
    command = [sys.executable, str(ROOT / "scripts" / "sim.py"), str(ROOT / "benches/blocks/stage1_ac.sp"),
               "--temp", "27", "--vdd", "3.3", "--process", process, "--res", res, "--cap", cap,
               "--param", f"code={code}", "--param", f"rswitch={switch}", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise RuntimeError(f"{out}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] in NAMES and parts[1] == "=":
            figures[parts[0]] = float(parts[2])
    if set(figures) != set(NAMES):
        raise RuntimeError(f"{out}: figures missing from the log")
    return case, code, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--switch", default="0.24k", help="modulator switch, from modin_ron.sp")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/stage1_corners")
    args = parser.parse_args()

    folder = ROOT / args.out
    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(run, case, code, args.switch, folder) for case in CASES for code in range(16)]
        for job in concurrent.futures.as_completed(jobs):
            case, code, figures = job.result()
            results.setdefault(case, {})[code] = figures

    typical = None
    print("| process | rppd | cap_cmim | code | f0, kHz | Q | G1 | G1 against tt, dB |")
    print("|---|---|---|---|---|---|---|---|")
    for case in CASES:
        code = max(results[case], key=lambda item: results[case][item]["g_210k"])
        figures = results[case][code]
        typical = typical or figures["g1"]
        print(f"| {' | '.join(case)} | {code} | {figures['f0_khz']:.1f} | {figures['q']:.2f} "
              f"| {figures['g1']:.1f} | {20 * math.log10(figures['g1'] / typical):+.2f} |")


if __name__ == "__main__":
    main()
