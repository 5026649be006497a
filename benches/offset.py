#!/usr/bin/env python3
"""offset bench: residual input-referred offset of one mismatch sample, untrimmed.

The part is not trimmed for this row, so the code is fixed at the one the typical part
trims to. Zero input first, then a 1 mV step in the same run, so the offset is divided
by this sample's own gain at this code.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from talmox import chain  # noqa: E402

TYPICAL_CODE = 7


def main():
    output, gain = chain.stepped_output(TYPICAL_CODE, name="offset")
    if not gain > 0:
        raise ValueError(f"gain {gain:.4g} is not positive")
    print(f"offset_code = {TYPICAL_CODE}")
    print(f"offset_gain = {gain:.4f}")
    print(f"offset_uv = {output / gain * 1e6:.4g}")


if __name__ == "__main__":
    chain.command(main, "offset")
