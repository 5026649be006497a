#!/usr/bin/env python3
"""supply bench: input-referred output shift between 2.7 V and 3.6 V at the corner's
process and temperature, nominal devices, trimmed at the tester's condition."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from talmox import chain, supply  # noqa: E402

SUPPLIES = (2.7, 3.6)


def main(arguments):
    code = chain.trimmed_code(log=lambda line: print(line, file=sys.stderr))
    results = []
    for vdd in SUPPLIES:
        output, gain = chain.stepped_output(code, vdd=vdd, name=f"vdd{vdd}")
        label = str(vdd).replace(".", "v")
        print(f"output_{label}_uv = {output * 1e6:.4g}")
        print(f"input_{label}_uv = {output / gain * 1e6:.4g}")
        print(f"gain_{label} = {gain:.4f}")
        results.append((output, gain))
    print(f"shift_uv = {supply.shift(*results) * 1e6:.4g}")


if __name__ == "__main__":
    chain.command(main, "supply")
