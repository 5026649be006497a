#!/usr/bin/env python3
"""Run signoff on every configuration in signoff/ at once, and print each run's whole output
with its wall time."""

import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Parallel jobs of each run (one job a corner or sample), longest runs first. The four
# whole-chain configurations ask for most of the cores. The rest (modin's 30 offset samples,
# the chains of demod and lpf and the cells' loops) run at a lower priority with enough jobs
# to take every core, so that they fill the cores that the long runs leave idle towards their
# ends rather than finish first and leave the long runs alone. The lowest priority would
# starve them for so long that a run could pass its time-out.
JOBS = {"talmox_mfb": 8, "talmox": 8, "crossings_mfb": 6, "crossings": 4, "modin": 8, "lpf": 3,
        "demod": 2, "stage1_mfb_network": 2, "bias": 1, "ota2": 1, "stage2_mfb_network": 1,
        "inverter_network": 1, "ota1": 1}
LONG = ("talmox_mfb", "talmox", "crossings_mfb", "crossings")
LOWER_PRIORITY = 10


def configurations():
    found = [path for path in (ROOT / "signoff").glob("*.toml")
             if not path.name.endswith(".limits.toml") and path.name != "library.toml"]
    order = list(JOBS)
    return sorted(found, key=lambda path: (order.index(path.stem) if path.stem in order else len(order),
                                           path.stem))


def main():
    found = configurations()
    if not found:
        print("no configuration in signoff/", file=sys.stderr)
        return 1
    cores = os.cpu_count() or 1
    logs = ROOT / "build" / "signoff-logs"
    logs.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    running = {}
    for path in found:
        jobs = min(JOBS.get(path.stem, 1), cores)
        log = open(logs / f"{path.stem}.log", "w")
        command = ["signoff", "run", str(path.relative_to(ROOT)), "-j", str(jobs)]
        if path.stem not in LONG:
            command = ["nice", "-n", str(LOWER_PRIORITY)] + command
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        running[path.stem] = (process, log, jobs)

    finished = {}
    while len(finished) < len(running):
        for name, (process, log, jobs) in running.items():
            if name not in finished and process.poll() is not None:
                log.close()
                finished[name] = (process.returncode, (time.monotonic() - start) / 60)
        time.sleep(2)

    failed = []
    for name, (code, minutes) in sorted(finished.items(), key=lambda item: item[1][1]):
        jobs = running[name][2]
        print(f"==== signoff run signoff/{name}.toml -j {jobs}: exit {code}, {minutes:.1f} minutes wall")
        print((logs / f"{name}.log").read_text(), end="", flush=True)
        if code != 0:
            failed.append(name)

    print(f"all configurations: {(time.monotonic() - start) / 60:.1f} minutes wall")
    if failed:
        print(f"failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
