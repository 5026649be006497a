#!/usr/bin/env python3
"""Stage 1's noise levers ranked on the nodal model, anchored to the noise bench at fast_hot.

Every design is placed so that the tester's trim at typical needs the capacitor factor of
the built stage 1, trimmed at 27 C and 3.3 V for each process and passive corner, then
taken to the corner's temperature and supply. Noise and gains are read as changes from the
built stage 1 in the model and added to the bench's figures for it.
"""

import argparse
import cmath
import dataclasses
import itertools
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from talmox import stage1  # noqa: E402

# noise bench at fast_hot, modin and ota1 extracted (CI configuration), nV/rtHz at 210 kHz
BENCH_TOTAL = 46.85
BENCH_FUNDAMENTAL = 46.78
BENCH_SHARES = {"R2": 25.81, "ota1": 21.81, "bridge": 14.83, "R1": 14.53, "R3": 8.03,
                "DC path": 4.31, "modin": 3.34, "stage2": 2.50, "bias": 1.65, "inverter": 1.41,
                "trimbank": 1.12, "stage1 other": 0.03, "other": 0.01}
LATER = ("stage2", "bias", "inverter", "trimbank", "stage1 other", "other")
MODEL_GROUPS = {"R2": ("R2",), "ota1": ("ota1",), "bridge and switches": ("bridge", "modin"),
                "R1": ("R1",), "R3": ("R3",), "divider DC path": ("DC path",)}

GAIN_ROW = (38.0, 42.0)
PULL = 0.05
OTA1_CURRENT = 49e-6
OTA1_EXTRA = 4e-6


@dataclasses.dataclass(frozen=True)
class Condition:
    gain: float         # ota1 in place, S1 / (P - M) at 210 kHz
    phase: float        # degrees
    later: float        # (S2 - S2B) / S1 at 210 kHz, degrees
    en: float           # ota1's input noise at 210 kHz (ota1_open.sp, schematic), V/rtHz
    switch: float       # modulator switch (modin_ron.sp, schematic), ohm


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    rscale: float
    cscale: float
    temp: float
    gain_db: float      # chain bench gain_1k_db, CI run
    code: int           # trim code the chain bench found
    f0_khz: float       # chain bench, stage 1 held
    q: float
    g1: float
    own: Condition      # at the corner
    tester: Condition   # at the trim condition, 27 C and 3.3 V


# ota1 in place and the later phase from the chain held in phase 1 (modin and ota1 extracted)
CORNERS = [
    Corner("tt", 1.0, 1.0, 27.0, 40.24, 7, 211.98, 2.588, 32.06,
           Condition(193.8, -90.41, -1.71, 9.65e-9, 235.0), Condition(193.8, -90.41, -1.71, 9.65e-9, 235.0)),
    Corner("slow_cold", 1.1, 1.1, -40.0, 39.61, 3, 209.61, 2.402, 29.86,
           Condition(215.6, -90.28, -1.56, 7.69e-9, 386.0), Condition(174.7, -90.60, -2.52, 9.77e-9, 275.0)),
    Corner("fast_hot", 0.9, 0.9, 125.0, 40.68, 14, 202.01, 2.918, 35.46,
           Condition(158.5, -88.17, -2.19, 12.79e-9, 251.0), Condition(216.7, -90.08, -0.80, 9.53e-9, 203.0)),
    Corner("fast_hot_high_rc", 1.1, 1.1, 125.0, 38.60, 3, 199.65, 2.351, 28.77,
           Condition(131.4, -89.48, -3.99, 12.80e-9, 410.0), Condition(180.5, -90.35, -2.32, 9.53e-9, 203.0)),
    Corner("slow_hot_high_rc", 1.1, 1.1, 125.0, 38.55, 3, 197.56, 2.464, 29.77,
           Condition(129.8, -90.78, -4.22, 13.09e-9, 610.0), Condition(174.7, -90.60, -2.52, 9.77e-9, 275.0)),
    Corner("slow_cold_low_rc", 0.9, 0.9, -40.0, 41.45, 14, 212.02, 2.982, 36.83,
           Condition(261.7, -90.08, -0.10, 7.68e-9, 178.0), Condition(209.7, -90.38, -0.96, 9.77e-9, 275.0)),
    Corner("fast_cold_high_rc", 1.1, 1.1, -40.0, 39.26, 3, 212.77, 2.278, 28.85,
           Condition(225.8, -90.04, -1.35, 7.48e-9, 136.0), Condition(180.5, -90.35, -2.32, 9.53e-9, 203.0)),
]
TYPICAL = CORNERS[0]
HOT = CORNERS[2]

# trim step per code, from the trimbank's unit against the code-0 capacitors
LSB = 0.063

BUILT = stage1.Network(cin=1e-12)


def amplifier(condition):
    """Single-pole gain-bandwidth and DC gain that give ota1's gain in place at 210 kHz."""
    lag = math.radians(-condition.phase)
    if lag >= math.pi / 2:
        return condition.gain * stage1.CHOP, 1e5
    ratio = math.tan(lag)
    a0 = condition.gain * math.sqrt(1 + ratio ** 2)
    return stage1.CHOP * a0 / ratio, a0


def conditions(network, corner, tester=False):
    """The network at a corner's passives, at the corner or at the trim condition."""
    condition = corner.tester if tester else corner.own
    gbw, a0 = amplifier(condition)
    return dataclasses.replace(network, rscale=corner.rscale, cscale=corner.cscale,
                               temp=27.0 if tester else corner.temp, tc1=170e-6, gbw=gbw, a0=a0,
                               en=condition.en, switch=condition.switch)


def later_phase(network, corner, tester=False):
    """Phase after stage 1 up to the demodulator, rad, with the demodulator's sense turned
    for an inverting stage 1."""
    inverted = isinstance(network, stage1.MultipleFeedback)
    condition = corner.tester if tester else corner.own
    return math.radians(condition.later) + (math.pi if inverted else 0.0)


def trimmed_at(network, corner):
    """Trimmed by the tester at 27 C and 3.3 V, then at the corner's temperature and supply."""
    tester = stage1.tester_trimmed(conditions(network, corner, tester=True),
                                   later_phase(network, corner, tester=True), steps=45)
    return dataclasses.replace(conditions(network, corner), trim=tester.trim)


def trims(network):
    """Stable, with the trim found inside the search range."""
    return stage1.stable(network) and 0.51 < network.trim < 1.98


def placed(network):
    """Both filter capacitors scaled so that the typical trim factor is the built one's."""
    want = built_at(TYPICAL).trim
    have = trimmed_at(network, TYPICAL).trim
    return dataclasses.replace(network, c1=network.c1 * have / want, c2=network.c2 * have / want)


def demodulated(network, corner):
    trimmed = trimmed_at(network, corner)
    return stage1.demodulated(trimmed, later_phase(network, corner)), trimmed


BUILT_AT = {}


def built_at(corner):
    """The built stage 1 trimmed for a corner, kept since every design is compared with it."""
    if corner.name not in BUILT_AT:
        BUILT_AT[corner.name] = trimmed_at(BUILT, corner)
    return BUILT_AT[corner.name]


def model_noise(network, corner=HOT, small=False):
    """Folded input noise (nV/rtHz) in the model, with the later blocks' bench shares
    referred through the network's own gain, the shares at 210 kHz, and the trimmed network.
    With small, the small levers are taken too: ota1's extra current, no bias share and no
    harmonics."""
    trimmed = trimmed_at(network, corner)
    if small:
        trimmed = dataclasses.replace(trimmed, en=trimmed.en * math.sqrt(OTA1_CURRENT / (OTA1_CURRENT + OTA1_EXTRA)))
    signal = trimmed.response(stage1.CHOP)[1][0]
    gain = abs(signal)
    shares = {name: value / gain * 1e9 for name, value in trimmed.noise(stage1.CHOP).items()}
    built_gain = abs(built_at(corner).response(stage1.CHOP)[1][0])
    later = [name for name in LATER if not (small and name == "bias")]
    shares["later blocks"] = math.sqrt(sum(BENCH_SHARES[name] ** 2 for name in later)) * built_gain / gain
    at_chop = math.sqrt(sum(value ** 2 for value in shares.values()))

    # odd harmonics of stage 1's own noise, weighted 1/k^2 against the fundamental
    harmonics = 0.0 if small else sum(sum(value ** 2 for value in trimmed.noise(k * stage1.CHOP).values())
                                      / k ** 2 for k in range(3, 17, 2)) / gain ** 2 * 1e18
    folded = math.sqrt(at_chop ** 2 + harmonics) * stage1.FOLDING

    # the demodulator keeps the in-phase part of the signal but all of the noise
    signal *= cmath.exp(1j * later_phase(network, corner))
    return folded * gain / signal.real, at_chop, shares, trimmed


def g1_spread(network):
    """Peak |S1 - MN| after trim at 27 C over the rppd and cap_cmim corners, dB from typical."""
    peaks = {}
    for rscale, cscale in itertools.product((0.9, 1.0, 1.1), repeat=2):
        corner = dataclasses.replace(TYPICAL, rscale=rscale, cscale=cscale)
        peaks[(rscale, cscale)] = stage1.band(trimmed_at(network, corner), points=600)[1]
    typical = peaks[(1.0, 1.0)]
    values = [20 * math.log10(value / typical) for value in peaks.values()]
    return typical, min(values), max(values)


def chain_gains(network):
    """Chain gain at each corner: the CI figure plus the model's change, with stage 2 set
    again so that typical stays where it is."""
    change = {}
    for corner in CORNERS:
        new, _ = demodulated(network, corner)
        old = stage1.demodulated(built_at(corner), later_phase(BUILT, corner))
        change[corner.name] = 20 * math.log10(new / old)
    return {corner.name: corner.gain_db + change[corner.name] - change[TYPICAL.name] for corner in CORNERS}


@dataclasses.dataclass
class Row:
    label: str
    network: stage1.Network
    noise: float = math.nan
    shares: dict = dataclasses.field(default_factory=dict)
    g1: float = math.nan
    q: float = math.nan
    spread: tuple = (math.nan, math.nan)
    gains: dict = dataclasses.field(default_factory=dict)
    load: complex = math.nan
    gbw: float = math.nan
    noise_gain: float = math.nan
    feedback: float = math.nan
    unstable: tuple = ()

    @property
    def kept(self):
        return (not self.unstable and bool(self.gains)
                and all(GAIN_ROW[0] <= value <= GAIN_ROW[1] for value in self.gains.values()))


def evaluate(label, network, reference):
    row = Row(label, network)
    row.unstable = tuple(corner.name for corner in CORNERS if not trims(trimmed_at(network, corner)))
    if row.unstable:
        return row
    total, _, row.shares, hot = model_noise(network)
    row.noise = BENCH_TOTAL * total / reference
    row.noise_gain = row.shares["ota1"] / (hot.en * 1e9)
    typical = trimmed_at(network, TYPICAL)
    _, row.g1, row.q = stage1.band(typical, points=600)
    _, low, high = g1_spread(network)
    row.spread = (low, high)
    row.gains = chain_gains(network)
    row.load = stage1.load_impedance(typical)[0]
    row.gbw = stage1.needed_gbw(dataclasses.replace(typical, a0=1e12), PULL)
    row.feedback = abs(stage1.feedback_factor(typical, 10e6)[0])
    return row


def sallen_key(r1=10e3, r2=80e3, r3=80e3, ratio=None, k=7.0):
    ratio = BUILT.c1 / BUILT.c2 if ratio is None else ratio
    return placed(dataclasses.replace(BUILT, r1=r1, r2=r2, r3=r3, c1=BUILT.c2 * ratio, k=k))


def multiple_feedback(r1, r3, k=math.inf):
    return placed(stage1.MultipleFeedback(r1=r1, r3=r3, k=k, cin=BUILT.cin))


def describe(network):
    if isinstance(network, stage1.MultipleFeedback):
        divider = "" if math.isinf(network.k) else f", plus input at 1/{network.k:.0f} of OUT"
        return (f"R1 {network.r1 / 1e3:.1f}k, R3 {network.r3 / 1e3:.0f}k, C1 = C2 = "
                f"{network.c1 * 1e12:.1f}p{divider}")
    return (f"R1 {network.r1 / 1e3:.1f}k, R2 {network.r2 / 1e3:.0f}k, R3 {network.r3 / 1e3:.0f}k, "
            f"C1/C2 {network.c1 / network.c2:.2f}, K {network.k:.0f}")


def calibration():
    """The built stage 1 in the model against the chain bench at each corner's code, and its
    shares against the noise bench at fast_hot. Returns the model's folded noise."""
    print("| corner | code | f0 bench / model, kHz | Q bench / model | G1 bench / model |")
    print("|---|---|---|---|---|")
    for corner in CORNERS:
        network = dataclasses.replace(conditions(BUILT, corner), trim=1 + LSB * corner.code)
        centre, peak, q = stage1.band(network, points=2000)
        print(f"| {corner.name} | {corner.code} | {corner.f0_khz:.1f} / {centre / 1e3:.1f} "
              f"| {corner.q:.2f} / {q:.2f} | {corner.g1:.1f} / {peak:.1f} |")
    print()
    total, at_chop, shares, _ = model_noise(BUILT)
    print("| share at 210 kHz, fast_hot, nV/rtHz | noise bench | model |")
    print("|---|---|---|")
    for group, names in MODEL_GROUPS.items():
        bench = math.sqrt(sum(BENCH_SHARES[name] ** 2 for name in names))
        print(f"| {group} | {bench:.2f} | {shares[group]:.2f} |")
    bench_at_chop = math.sqrt(sum(value ** 2 for value in BENCH_SHARES.values()))
    print(f"| all, at 210 kHz | {bench_at_chop:.2f} | {at_chop:.2f} |")
    print(f"| folded, input | {BENCH_TOTAL:.2f} | {total:.2f} |")
    print()
    return total


def with_q(network, target):
    """The network with C1/C2 chosen so that Q after trim at typical is target (None when a
    ratio from 0.1 to 3 cannot reach it)."""
    def q_of(ratio):
        candidate = placed(dataclasses.replace(network, c1=network.c2 * ratio))
        trimmed = trimmed_at(candidate, TYPICAL)
        if not stage1.stable(trimmed):
            return math.inf, candidate
        return stage1.natural(trimmed)[1], candidate

    low, high = math.log(0.1), math.log(3.0)
    if not q_of(math.exp(high))[0] < target < q_of(math.exp(low))[0]:
        return None
    for _ in range(30):
        middle = (low + high) / 2
        if q_of(math.exp(middle))[0] > target:
            low = middle
        else:
            high = middle
    return q_of(math.exp((low + high) / 2))[1]


def single_levers():
    """Each of R1, R2, R3 and K moved alone, then again with C1/C2 set to hold the built Q."""
    target = stage1.natural(built_at(TYPICAL))[1]
    found = [("built", BUILT)]
    for name, field, values in (("R1", "r1", (8e3, 12e3)), ("R2", "r2", (64e3, 96e3)),
                                ("R3", "r3", (64e3, 72e3, 96e3)), ("K", "k", (6.0, 8.0))):
        for value in values:
            step = value / getattr(BUILT, field) - 1
            label = f"{name} {step * 100:+.0f}%"
            moved = sallen_key(**{field: value})
            found.append((label, moved))
            held = with_q(moved, target)
            if held is not None:
                found.append((label + ", C1/C2 for Q", held))
    return found


def search(label, networks, reference, limit_gbw, least_g1, least_load=0.0, most_q=3.5):
    """The quietest network that keeps the gain row at every corner, needs no faster ota1
    than limit_gbw, leaves stage 2 within reach (G1 at least least_g1), loads ota1 with no
    less than least_load ohm at 210 kHz and keeps Q at most most_q. Networks are screened
    on their noise alone and then taken in that order."""
    screened = sorted(((model_noise(network)[0], index, network) for index, network in enumerate(networks)
                       if trims(trimmed_at(network, TYPICAL))), key=lambda item: item[:2])
    for _, _, network in screened:
        typical = trimmed_at(network, TYPICAL)
        _, g1, q = stage1.band(typical, points=300)
        if g1 < least_g1 or q > most_q or abs(stage1.load_impedance(typical)[0]) < least_load:
            continue
        if stage1.needed_gbw(dataclasses.replace(typical, a0=1e12), PULL) > limit_gbw:
            continue
        row = evaluate(label, network, reference)
        if row.kept:
            return row

    # nothing within the limits, so the quietest point is shown for what it does
    return evaluate(label + ", outside the search's limits", screened[0][2], reference) if screened else None


def joint_networks():
    return [sallen_key(r1, r2, r3, ratio, k) for r1, r2, r3, ratio, k in itertools.product(
        (6e3, 8e3, 10e3), (80e3, 100e3, 130e3, 160e3, 200e3, 250e3), (50e3, 60e3, 80e3, 100e3),
        (0.2, 0.3, 0.41, 0.55), (4.0, 5.0, 6.0, 7.0))]


def feedback_networks(divided):
    dividers = (8.0, 16.0, 32.0) if divided else (math.inf,)
    return [multiple_feedback(r1, r3, k) for r1, r3, k in itertools.product(
        (0.5e3, 1e3, 2e3, 4e3), (200e3, 300e3, 400e3, 500e3, 600e3), dividers)]


def header(columns):
    print("| " + " | ".join(columns) + " |")
    print("|" + "---|" * len(columns))


def print_ranking(rows):
    header(["change", "noise at fast_hot, nV/rtHz", "against built", "chain gain least / greatest, dB", "kept"])
    for row in rows:
        if row.unstable:
            print(f"| {row.label} | no stable trim at {', '.join(row.unstable)} | | | no |")
            continue
        gains = row.gains.values()
        print(f"| {row.label} | {row.noise:.2f} | {row.noise - BENCH_TOTAL:+.2f} "
              f"| {min(gains):.2f} / {max(gains):.2f} | {'yes' if row.kept else 'no'} |")
    print()


def print_details(rows):
    header(["change", "values", "G1 at tt", "Q at tt", "G1 over R and C, dB", "ota1 load at 210 kHz",
            "GBW for 2e < 5%, MHz", "ota1 feedback at 10 MHz", "1/abs(Hin)", "R2, ota1, R1, R3 shares"])
    for row in rows:
        if row.unstable:
            continue
        admittance = 1 / row.load
        parallel = 1 / admittance.real
        capacitance = admittance.imag / (2 * math.pi * stage1.CHOP)
        shares = ", ".join(f"{row.shares.get(name, 0.0):.1f}" for name in ("R2", "ota1", "R1", "R3"))
        print(f"| {row.label} | {describe(row.network)} | {row.g1:.1f} | {row.q:.2f} "
              f"| {row.spread[0]:+.2f} / {row.spread[1]:+.2f} "
              f"| {abs(row.load) / 1e3:.0f} kohm ({parallel / 1e3:.0f} kohm, {capacitance * 1e12:.1f} pF) "
              f"| {row.gbw / 1e6:.1f} | {row.feedback:.3f} | {row.noise_gain:.2f} | {shares} |")
    print()


def small_levers():
    """The small levers, each on the bench's own figures at fast_hot."""
    at_chop = math.sqrt(sum(value ** 2 for value in BENCH_SHARES.values()))
    factor = BENCH_TOTAL / at_chop

    def total(**changed):
        shares = dict(BENCH_SHARES, **changed)
        return factor * math.sqrt(sum(value ** 2 for value in shares.values()))

    ota1 = BENCH_SHARES["ota1"] * math.sqrt(OTA1_CURRENT / (OTA1_CURRENT + OTA1_EXTRA))
    print("| small lever | noise at fast_hot, nV/rtHz |")
    print("|---|---|")
    print(f"| band limit ahead of the demodulator (harmonics removed) | {BENCH_FUNDAMENTAL:.2f} |")
    print(f"| RC filter on VBP1 (bias share removed, at most) | {total(bias=0.0):.2f} |")
    print(f"| ota1 at {(OTA1_CURRENT + OTA1_EXTRA) * 1e6:.0f} uA (share {ota1:.2f}) | {total(ota1=ota1):.2f} |")
    print(f"| all three | {total(bias=0.0, ota1=ota1) * BENCH_FUNDAMENTAL / BENCH_TOTAL:.2f} |")
    print()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--least-g1", type=float, default=20.0,
                        help="least G1 at typical for a searched point, so that G2 stays near 3 or below")
    parser.add_argument("--no-search", action="store_true", help="leave out the joint and arrangement searches")
    args = parser.parse_args()

    reference = calibration()
    rows = [evaluate(label, network, reference) for label, network in single_levers()]
    built = rows[0]
    if not args.no_search:
        joint = joint_networks()

        # R3's load cost ota1 its gain at 125 C once, so the first search keeps ota1's load
        for label, networks, limit, load in (
                ("best joint Sallen-Key", joint, built.gbw, 0.9 * abs(built.load)),
                ("best joint Sallen-Key, any load", joint, built.gbw, 0.0),
                ("multiple feedback", feedback_networks(False), math.inf, 0.0),
                ("multiple feedback, divider on the plus input", feedback_networks(True), math.inf, 0.0)):
            row = search(label, networks, reference, limit, args.least_g1, load)
            if row is not None:
                rows.append(row)
            else:
                print(f"{label}: no point trims\n")
    rows.sort(key=lambda row: (bool(row.unstable), row.noise))
    print_ranking(rows)
    print_details(rows)
    small_levers()

    # the large changes with the small levers on top
    print("| change, with the small levers | noise at fast_hot, nV/rtHz |")
    print("|---|---|")
    for row in rows:
        if row.label.startswith(("best", "multiple", "built")):
            small = model_noise(row.network, small=True)[0]
            print(f"| {row.label} | {BENCH_TOTAL * small / reference:.2f} |")
    print()


if __name__ == "__main__":
    main()
