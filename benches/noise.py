#!/usr/bin/env python3
"""noise bench: input noise of the trimmed chain with the 10 kohm source.

An estimate from .noise with the chopper held in one phase, folded from every odd
harmonic of the chop frequency (first order), referred to the input by the demodulated
gain from a transient at the same code and corner. ngspice has no periodic noise analysis.
The low-pass filter's own resistor noise is not counted.
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from talmox import bench, chain, measure, spice  # noqa: E402

GROUPS = [
    ("bridge", ".xtest."),
    ("modin", ".xmodin."),
    ("ota1", ".xstage1.xota."),
    ("trimbank", ".xstage1.xtrim."),
    ("stage1_r1", ".xstage1.xr1."),
    ("stage1_r2", ".xstage1.xr2."),
    ("stage1_r3", ".xstage1.xr3."),
    ("stage1_ro", ".xstage1.xro."),
    ("stage1_dc_path", ".xstage1.xrd"),
    ("stage1_other", ".xstage1."),
    ("bias", ".xbias."),
    ("stage2", ".xstage2."),
    ("inverter", ".xinverter."),
    ("demod", ".xdemod."),
]


# The variant's stage-1 elements sit one level down, in their network cell, where Magic's
# netlist names them X0, X1 and so on and R3 is drawn in units. They are grouped by the nets
# that each one touches instead.
NETWORK = ".xstage1.xnet."


def network_groups(lines):
    """Group of each device of stage1_mfb_network, from its device lines: an rppd on MP is
    R1, one on O or OA is RO, any other rppd is a unit of R3, a MOS is a trim switch."""
    groups = {}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 3 or words[0][0] in "cCrR":
            continue
        if words[0][0] not in "xX":
            raise ValueError(f"unexpected device in the stage-1 network: '{line}'")
        name, nets, model = words[0].lower(), set(words[1:-1]), words[-1].lower()
        if model == "rppd":
            groups[name] = ("stage1_r1" if "MP" in nets else "stage1_ro" if nets & {"O", "OA"}
                            else "stage1_r3")
        elif model.startswith("sg13_hv_"):
            groups[name] = "trimbank"
        elif model != "cap_cmim":
            raise ValueError(f"unexpected device in the stage-1 network: '{line}'")
    if not any(group == "stage1_r3" for group in groups.values()):
        raise ValueError("the stage-1 network has no R3")
    return groups


def group_of(generator, network=None):
    path = f".{generator}."
    if NETWORK in path:
        device = path.split(NETWORK, 1)[1].split(".", 1)[0]
        return (network or {}).get(device, "stage1_other")
    for group, mark in GROUPS:
        if mark in path:
            return group
    return "other"


def main(arguments):
    code = chain.trimmed_code(log=lambda line: print(line, file=sys.stderr))
    gain = chain.transient_gains(code, vdc=1e-3, window=100e-6, settle=chain.STEP_SETTLE)["dc"]
    if gain <= 0:
        raise measure.MeasurementError(f"demodulated gain {gain:.3g} is not positive")
    print(f"gain_dc = {gain:.4f}")

    frequencies, density, shares = chain.held_noise(code, "xdut.s2,xdut.s2b")
    baseband = np.geomspace(100.0, 5e3, 60)
    folded = measure.fold(frequencies, density ** 2, bench.CHOP, baseband)
    input_density = measure.band_mean_density(baseband, folded / gain ** 2, 100.0, 5e3)
    print(f"vn_in_nv = {input_density * 1e9:.2f}")

    # fundamental alone, so the harmonics' part shows in every run
    fundamental = measure.fold(frequencies, density ** 2, bench.CHOP, baseband, harmonics=1)
    fundamental_density = measure.band_mean_density(baseband, fundamental / gain ** 2, 100.0, 5e3)
    print(f"vn_fundamental_nv = {fundamental_density * 1e9:.2f}")
    print("vn_in_nv is an estimate: .noise with the chopper held in phase 1, folded from the odd "
          "harmonics to first order, over the demodulated gain of the same run", file=sys.stderr)

    network = network_groups(spice.definition("stage1_mfb_network")) if bench.top == "talmox_mfb" else {}
    grouped = {}
    for generator, value in shares.items():
        group = group_of(generator, network)
        grouped[group] = grouped.get(group, 0.0) + value ** 2
    for group, power in sorted(grouped.items(), key=lambda item: -item[1]):
        print(f"share_{group}_nv = {np.sqrt(power) * 1e9:.2f}")


if __name__ == "__main__":
    chain.command(main, "noise")
