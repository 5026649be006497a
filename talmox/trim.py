#!/usr/bin/env python3
"""Band-pass trim: the tester procedure that finds the code of peak gain."""

import argparse
import math
import os
import pathlib
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from talmox import bench, measure, spice  # noqa: E402

CODES = 16
BUDGET = 8

# Tester conditions. The bridge's legs are part of the band-pass filter, so the tester must
# drive each input through 5 kohm at VDD/2 or it trims the centre onto the wrong frequency.
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TRIM_INPUT = 1e-3
TRIM_LEG = 5e3
# The output low-pass (16 us) settles alike at every code, so only the band-pass's own
# settling must be over before the average. Against 150 us and 20 periods, 80 us and 10
# periods moved the codes' readings against each other by under 0.3% in the searches of
# both variants at their corners, and chose the same codes, at half the run time.
SETTLE = 80e-6
PERIODS = 10


class TrimError(RuntimeError):
    pass


def fibonacci_search(evaluate, count=CODES, budget=BUDGET):
    """Code of the largest value of a unimodal evaluate(code) over 0..count-1.

    Discrete Fibonacci search on an interval padded to a Fibonacci length; padded codes
    count as minus infinity and cost nothing. Returns the code and the values it read.
    """
    fibonacci = [1, 2]
    while fibonacci[-1] < count + 1:
        fibonacci.append(fibonacci[-1] + fibonacci[-2])
    values = {}

    def value(code):
        if code < 0 or code >= count:
            return -math.inf
        if code not in values:
            if len(values) >= budget:
                raise TrimError(f"search needs more than {budget} evaluations")
            result = evaluate(code)
            if result is None or not math.isfinite(result):
                raise TrimError(f"code {code} gave no finite value")
            values[code] = result
        return values[code]

    level = len(fibonacci) - 1
    low, high = -1, -1 + fibonacci[level]
    while level >= 2:
        left = low + fibonacci[level - 2]
        right = low + fibonacci[level - 1]
        if value(left) < value(right):
            low = left
        else:
            high = right
        level -= 1
    candidates = [code for code in range(max(low + 1, 0), min(high, count))]
    if not candidates:
        raise TrimError("search interval closed on no code")
    best = max(candidates, key=lambda code: (value(code), -code))
    return best, dict(values)


def tester_deck(code, corner, workdir):
    return bench.deck(
        f"trim evaluation code {code}",
        corner,
        temp=TRIM_TEMP,
        vdd=TRIM_VDD,
        code=code,
        vdc=TRIM_INPUT,
        leg=TRIM_LEG,
        body=bench.transient(SETTLE + PERIODS / bench.CHOP, ["outp", "outn"], "trim.dat"),
        workdir=workdir,
    )


def evaluate(code, corner, folder):
    """Settled differential output per volt of input at one code."""
    workdir = pathlib.Path(folder) / f"code{code:02d}"
    run = spice.run(tester_deck(code, corner, workdir), workdir)
    times, outp, outn = zip(*spice.read_wrdata(run / "trim.dat", 3))
    difference = [p - n for p, n in zip(outp, outn)]
    output = measure.average(times, difference, SETTLE, 1 / bench.CHOP, PERIODS)
    return output / TRIM_INPUT


def search(corner, folder, log=print):
    def gain(code):
        result = evaluate(code, corner, folder)
        log(f"trim code {code:2d}: gain {result:9.3f}")
        return result

    code, values = fibonacci_search(gain)
    return code, values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        help="process corner of the part (temperature and supply are the tester's)")
    parser.add_argument("--top", default=bench.TOPS[0], choices=bench.TOPS)
    parser.add_argument("--out", default="build/trim")
    args = parser.parse_args()
    bench.select(args.top)
    try:
        code, values = search(args.corner, pathlib.Path(args.out) / args.top / args.corner)
    except (spice.SimulationError, measure.MeasurementError, TrimError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"trim_code = {code}")
    print(f"trim_gain_db = {20 * math.log10(values[code]) if values[code] > 0 else -120.0:.3f}")
    print(f"trim_evaluations = {len(values)}")


if __name__ == "__main__":
    main()
