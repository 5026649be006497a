#!/usr/bin/env python3
"""yield bench: the model's trim yield over the rppd and cap_cmim corners and matching, at the
corner's process, temperature and supply."""

import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from talmox import bench, blocks, chain, model  # noqa: E402

KEYS = ("typ", "wcs", "bcs")
PARTS = 2000
SEED = 1


def main(arguments):
    start = time.monotonic()
    corner = chain.corner()
    grid = {}
    for res in KEYS:
        for cap in KEYS:
            folder = chain.folder("grid") / f"{res}_{cap}"
            scales = blocks.simulate_passives(corner, folder, res, cap,
                                              log=lambda line: print(line, file=sys.stderr))
            grid[scales] = folder
    print(f"grid simulations took {time.monotonic() - start:.0f} s", file=sys.stderr)

    result = model.trim_yield(grid, parts=PARTS, seed=SEED, top=bench.top)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"yield bench took {time.monotonic() - start:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    chain.command(main, "yield")
