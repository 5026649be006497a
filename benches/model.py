#!/usr/bin/env python3
"""model bench: block simulations into the model, against the transistor chain at the corner."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from talmox import bench, blocks, chain, model  # noqa: E402

# drift_uv_per_c is printed under its own name, as the figure of the offset drift row
OWN_NAMES = {"drift_uv_per_c"}


def main(arguments):
    def log(line):
        print(line, file=sys.stderr)

    # transistor chain
    code = chain.trimmed_code(log=log)
    gains = chain.transient_gains(code, vdc=1e-3, vac1=0.5e-3)
    transistor_gain = chain.decibels(gains["f1"])
    print(f"gain_1k_db = {transistor_gain:.3f}")

    # block simulations
    folder = chain.folder("blocks")
    figures = blocks.simulate(chain.corner(), folder, log=log)
    for key in blocks.KEYS:
        print(f"block_{key} = {figures[key]:.6g}")

    # model
    result = model.evaluate(model.read_blocks(folder, bench.top))
    for name, value in result.items():
        print(f"{name if name in OWN_NAMES else 'model_' + name} = {value:.6g}")
    print(f"gain_err_db = {abs(result['gain_1k_db'] - transistor_gain):.3f}")


if __name__ == "__main__":
    chain.command(main, "model")
