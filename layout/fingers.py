#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted netlist back into multi-finger devices.

Magic writes every finger as a device of its own, which made the chain's transients three
times slower with ota1 drawn. Fingers with the same gate, bulk, model and length between
the same two nets become one device of their summed width and junctions, with ng set to
their count. Capacitors, resistors and every other line pass through unchanged.
"""

import argparse
import pathlib
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


class NetlistError(RuntimeError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unreadable value '{text}'")
    try:
        return float(match.group(1)) * SCALE[match.group(2)]
    except ValueError as error:
        raise NetlistError(f"unreadable value '{text}'") from error


def merge(text):
    """The netlist with parallel fingers merged, and the device counts before and after."""
    out, groups, order = [], {}, []
    before = 0
    for line in text.splitlines():
        fields = line.split()
        if not (fields and fields[0][0] in "xX" and len(fields) >= 6 and fields[5] in MOS_MODELS):
            out.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model = fields[:6]
        parameters = {}
        for item in fields[6:]:
            key, separator, setting = item.partition("=")
            if not separator:
                raise NetlistError(f"unreadable device line '{line}'")
            parameters[key.lower()] = setting
        if "ng" in parameters or "m" in parameters:
            raise NetlistError(f"{name} already has ng or m: '{line}'")
        for key in SUMMED + ("l",):
            if key not in parameters:
                raise NetlistError(f"{name} lacks {key}: '{line}'")

        # drain and source in a fixed order, junctions swapped with them
        if source < drain:
            drain, source = source, drain
            parameters["as"], parameters["ad"] = parameters["ad"], parameters["as"]
            parameters["ps"], parameters["pd"] = parameters["pd"], parameters["ps"]
        others = tuple(sorted((key, setting) for key, setting in parameters.items() if key not in SUMMED))
        key = (drain, gate, source, bulk, model, others)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, **{item: 0.0 for item in SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for item in SUMMED:
            group[item] += value(parameters[item])

    lines = []
    for entry in out:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        drain, gate, source, bulk, model, others = entry
        group = groups[entry]
        settings = " ".join(f"{key}={setting}" for key, setting in others)
        sizes = " ".join(f"{item}={group[item]:.6g}" for item in SUMMED)
        lines.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {sizes} "
                     f"ng={group['count']} {settings}".rstrip())
    return "\n".join(lines) + "\n", before, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    source = pathlib.Path(args.extracted)
    if not source.is_file():
        print(f"fingers: no extracted netlist {source}", file=sys.stderr)
        return 1
    try:
        text, before, after = merge(source.read_text())
    except NetlistError as error:
        print(f"fingers: {source}: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"fingers: {source} holds no MOS device", file=sys.stderr)
        return 1
    pathlib.Path(args.merged).write_text(text)
    print(f"{args.merged}: {before} MOS fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
