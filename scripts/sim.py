#!/usr/bin/env python3
"""Run a plain deck of the project at one corner, with the kit's models and every block."""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from talmox import spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="override the corner's temperature")
    parser.add_argument("--vdd", type=float, help="override the corner's supply")
    parser.add_argument("--process", choices=("tt", "ss", "ff"), help="override the MOS corner")
    parser.add_argument("--res", choices=("typ", "wcs", "bcs"), help="override the rppd corner")
    parser.add_argument("--cap", choices=("typ", "wcs", "bcs"), help="override the cap_cmim corner")
    parser.add_argument("--param", action="append", default=[],
                        help="NAME=VALUE, a .param placed last so it overrides the deck's own")
    parser.add_argument("--netlist", help="netlist of drawn blocks, in place of their schematics")
    parser.add_argument("--out", help="run folder (default build/sim/DECK/CORNER)")
    args = parser.parse_args()

    deck = pathlib.Path(args.deck)
    lines = deck.read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    out = pathlib.Path(args.out or f"build/sim/{deck.stem}/{args.corner}")
    out.mkdir(parents=True, exist_ok=True)

    # drawn blocks first, then the leaves that neither they nor the deck define
    drawn = set()
    blocks = []
    if args.netlist:
        netlist = pathlib.Path(args.netlist).resolve()
        if not netlist.is_file():
            print(f"no netlist {netlist}", file=sys.stderr)
            sys.exit(1)
        drawn = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist.read_text(),
                                                     re.IGNORECASE | re.MULTILINE)}
        body = "\n".join(line for line in body.splitlines()
                         if not any(line.strip() == f".include spice/{leaf}.spice" for leaf in drawn))
        blocks.append(f".include {netlist}")
    blocks += [f".include {spice.ROOT / 'spice' / leaf}.spice" for leaf in spice.LEAVES
               if leaf not in drawn and f"spice/{leaf}.spice" not in body]
    blocks = "\n".join(blocks)
    overrides = []
    if args.temp is not None:
        overrides.append(f".temp {args.temp}")
    if args.vdd is not None:
        overrides.append(f".param vdd={args.vdd}")
    if args.param:
        lines = body.rstrip().splitlines()
        end = next((i for i in range(len(lines) - 1, -1, -1) if lines[i].strip().lower() == ".end"),
                   len(lines))
        body = "\n".join(lines[:end] + [f".param {item}" for item in args.param] + lines[end:])
    kit = {key: getattr(args, key) for key in ("process", "res", "cap") if getattr(args, key)}
    text = "\n".join([title, spice.header(args.corner, **kit), *overrides, blocks, body]) + "\n"
    try:
        spice.run(text, out, name=deck.stem)
    except spice.SimulationError as error:
        print(f"{deck}: {error}", file=sys.stderr)
        sys.exit(1)
    print((out / f"{deck.stem}.log").read_text())


if __name__ == "__main__":
    main()
