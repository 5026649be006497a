#!/usr/bin/env python3
"""Search of stage 1's values on the nodal network (ideal elements, single-pole ota1).

Each point is trimmed continuously onto 210 kHz at the typical rppd and again at the rppd
corners (0.9 and 1.1), since after trim the capacitor corner only moves the code. Noise is
taken at 125 C with ota1's noise and bandwidth at fast_hot.
"""

import argparse
import dataclasses
import itertools
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from talmox import stage1  # noqa: E402


def evaluate(network, hot):
    """G1 and Q at the three rppd corners after trim, and noise at 125 C after trim."""
    rows = {}
    for rscale in (0.9, 1.0, 1.1):
        trimmed = stage1.trimmed(dataclasses.replace(network, rscale=rscale), steps=40)
        _, peak, q = stage1.band(trimmed, points=300)
        rows[rscale] = (peak, q, trimmed.trim)
    warm = stage1.trimmed(dataclasses.replace(network, **hot, rscale=0.9), steps=40)
    noise, shares = stage1.input_noise(warm)
    return rows, noise, shares


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gbw", type=float, default=43.5e6, help="ota1 at 27 C")
    parser.add_argument("--gbw-hot", type=float, default=32.5e6, help="ota1 at fast_hot")
    parser.add_argument("--en-hot", type=float, default=12.6e-9, help="ota1 at fast_hot, V/rtHz")
    parser.add_argument("--switch", type=float, default=240.0)
    parser.add_argument("--limit", type=int, default=25)
    args = parser.parse_args()

    base = stage1.Network(gbw=args.gbw, switch=args.switch, cin=1e-12)
    hot = dict(temp=125.0, gbw=args.gbw_hot, en=args.en_hot)
    found = []
    grid = itertools.product((8e3, 10e3, 12.2e3, 15e3, 20e3), (60e3, 80e3, 109e3, 140e3, 180e3),
                             (45e3, 64.6e3, 80e3, 100e3, 120e3), (0.25, 0.41, 0.55, 0.7, 1.0),
                             (4.0, 5.0, 6.0, 7.0, 8.0))
    for r1, r2, r3, ratio, k in grid:
        network = dataclasses.replace(base, r1=r1, r2=r2, r3=r3, c2=16.9e-12, c1=16.9e-12 * ratio, k=k)
        nominal = stage1.trimmed(network, steps=30)
        _, peak, q = stage1.band(nominal, points=200)
        if not (24 <= peak <= 40 and 2.3 <= q <= 3.3):
            continue
        rows, noise, shares = evaluate(network, hot)
        gains = [rows[r][0] for r in rows]
        spread = 20 * math.log10(max(gains) / rows[1.0][0]), 20 * math.log10(min(gains) / rows[1.0][0])
        found.append((noise, r1, r2, r3, ratio, k, rows, spread, shares))

    found.sort(key=lambda item: item[0])
    print("| R1 k | R2 k | R3 k | C1/C2 | K | G1 | Q | G1 at R -10% / +10%, dB | Q at R -10% / +10% "
          "| noise at 125 C, nV/rtHz | largest share |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    robust = [item for item in found if max(abs(item[7][0]), abs(item[7][1])) <= 1.5]
    for noise, r1, r2, r3, ratio, k, rows, spread, shares in robust[:args.limit]:
        low, mid, high = rows[0.9], rows[1.0], rows[1.1]
        largest = max(shares, key=shares.get)
        print(f"| {r1 / 1e3:.1f} | {r2 / 1e3:.0f} | {r3 / 1e3:.1f} | {ratio:.2f} | {k:.0f} | {mid[0]:.1f} "
              f"| {mid[1]:.2f} | {20 * math.log10(low[0] / mid[0]):+.2f} / {20 * math.log10(high[0] / mid[0]):+.2f} "
              f"| {low[1]:.2f} / {high[1]:.2f} | {noise * 1e9:.1f} | {largest} {shares[largest] * 1e9:.1f} |")
    print(f"{len(found)} points in range, {len(robust)} within 1.5 dB over the rppd corners")


if __name__ == "__main__":
    main()
