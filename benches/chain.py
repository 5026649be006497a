#!/usr/bin/env python3
"""chain bench: trim at the tester's condition, then gain and band-pass centre at the corner."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from talmox import bench, chain, measure  # noqa: E402


def main(arguments):
    code = chain.trimmed_code(log=lambda line: print(line, file=sys.stderr))

    gains = chain.transient_gains(code, vdc=1e-3, vac1=0.5e-3, vac2=0.5e-3, leg=arguments.leg)
    gain_1k = chain.decibels(gains["f1"])
    gain_5k = chain.decibels(gains["f2"])
    print(f"gain_dc = {gains['dc']:.4f}")
    print(f"gain_dc_db = {chain.decibels(gains['dc']):.3f}")
    print(f"gain_1k_db = {gain_1k:.3f}")
    print(f"gain_5k_db = {gain_5k:.3f}")
    print(f"droop_5k_db = {gain_1k - gain_5k:.3f}")

    frequencies, (stage1,) = chain.held_response(code, [("xdut.s1", "xdut.xcore.mn")], leg=arguments.leg)
    centre, peak, q = measure.band_peak(frequencies, abs(stage1))
    print(f"f0_khz = {centre / 1e3:.2f}")
    print(f"q_stage1 = {q:.3f}")
    print(f"g1_stage1 = {peak:.3f}")


def options(parser):
    # the part is trimmed with the tester's 5 kohm legs whatever the bridge's own
    parser.add_argument("--leg", type=float, default=bench.LEG, help="bridge leg, ohm")


if __name__ == "__main__":
    chain.command(main, "chain", options)
