#!/usr/bin/env python3
"""offset bench: residual input-referred offset of one mismatch sample, untrimmed.

The part is not trimmed for this row, so the code is fixed at the one the typical part
trims to. The output with zero input is divided by this sample's own gain at this code,
from a second run with 1 mV applied.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from talmox import bench, chain  # noqa: E402

TYPICAL_CODE = {"talmox": 7, "talmox_mfb": 7}


def main(arguments):
    code = TYPICAL_CODE[bench.top]
    output, gain = chain.stepped_output(code, name="offset")
    if not gain > 0:
        raise ValueError(f"gain {gain:.4g} is not positive")
    print(f"offset_code = {code}")
    print(f"offset_gain = {gain:.4f}")
    print(f"offset_uv = {output / gain * 1e6:.4g}")


if __name__ == "__main__":
    chain.command(main, "offset")
