#!/usr/bin/env python3
"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, swept in ngspice."""

import argparse
import csv
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from talmox import spice  # noqa: E402

WIDTH_UM = 10.0
FINGERS = 2
VDS = 1.0
LENGTHS_UM = {"nmos": [0.45, 1.0, 2.0, 5.0], "pmos": [0.4, 1.0, 2.0, 5.0]}
TEMPERATURES = [27, 125]
COLUMNS = ["vgs", "id", "gm", "gds", "cgg"]


def deck(kind, length_um, temp):
    sign = 1 if kind == "nmos" else -1
    device = f"@n.x1.nsg13_hv_{kind}"
    saves = " ".join(f"{device}[{name}]" for name in ("ids", "gm", "gds", "cgg"))
    return f"""gm/ID sweep sg13_hv_{kind} L={length_um}u
{spice.header("tt")}
.temp {temp}
X1 d g 0 0 sg13_hv_{kind} w={WIDTH_UM}u l={length_um}u ng={FINGERS}
VD d 0 {sign * VDS}
VG g 0 0
.control
set num_threads=1
save {saves}
dc VG 0 {sign * 2.0} {sign * 0.01}
wrdata sweep.dat {saves}
.endc
.end
"""


def sweep(kind, length_um, temp, workdir):
    run = spice.run(deck(kind, length_um, temp), workdir)
    data = spice.read_wrdata(run / "sweep.dat", 5)
    rows = []
    for vgs, ids, gm, gds, cgg in data:
        current = abs(ids)
        if current < 1e-12:
            continue
        rows.append({
            "vgs": abs(vgs),
            "id_per_w": current / WIDTH_UM,
            "gm_id": gm / current,
            "gm_ro": gm / gds if gds > 0 else math.inf,
            "ft_hz": gm / (2 * math.pi * cgg) if cgg > 0 else 0.0,
        })
    if not rows:
        raise spice.SimulationError(f"empty sweep for {kind} L={length_um}u")
    return rows


def plot(tables, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, kind in zip(axes, ("nmos", "pmos")):
        for (table_kind, length_um, temp), rows in tables.items():
            if table_kind != kind or temp != 27:
                continue
            axis.semilogy([r["gm_id"] for r in rows], [r["id_per_w"] for r in rows],
                          label=f"L = {length_um} um")
        axis.set_title(f"sg13_hv_{kind}, tt, 27 C, |VDS| = {VDS} V")
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_ylabel("ID/W (A/um)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--plot", default="doc/gmid.png")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    tables = {}
    for kind, lengths in LENGTHS_UM.items():
        for length_um in lengths:
            for temp in TEMPERATURES:
                name = f"{kind}_l{length_um}_t{temp}"
                rows = sweep(kind, length_um, temp, out / "runs" / name)
                tables[(kind, length_um, temp)] = rows
                with open(out / f"{name}.csv", "w", newline="") as handle:
                    writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                    writer.writeheader()
                    writer.writerows(rows)
    plot(tables, args.plot)
    print(f"gm/ID tables in {out}, plot in {args.plot}")


if __name__ == "__main__":
    main()
