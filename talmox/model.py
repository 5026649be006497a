"""Model of the chopped chain's gain, errors and noise at one corner.

The chain is linear between its switches, so a held-phase AC run gives its transfer T(f) from
the bridge to the demodulator's input pair, and the square-wave modulation and demodulation
turn T into a baseband gain by a sum over the odd harmonics of the chop frequency. Stage 1 is
carried as a band-pass equation (f0, Q, G1 fitted to its block simulation at each code), the
rest as the simulated responses. Noise comes from stage 1's nodal model with ota1's simulated
density, folded from every odd harmonic. Every reading names the top level it was simulated
on, since talmox_mfb's stage 1 inverts and its demodulator reads the pair the other way round.
"""

import dataclasses
import math
import pathlib
import tomllib

import numpy as np

from talmox import measure, spice, stage1, trim

CHOP = 210e3
HARMONICS = 15
CODES = 16
SOURCE = 10e3
TRIM_TEMP = 27.0

# rppd's temperature coefficients (kit)
TC1 = 170e-6
TC2 = 0.4e-6

# Spread of the injected charge between the two channels, one sigma. The kit gives the
# sg13_hv_nmos threshold a mismatch of 7 mV um over the root of the gate area; a switch is
# 16 x 0.45 um, and about 0.9 V of overdrive sets its channel charge. Two devices differ.
VTH_MISMATCH = 0.007 / math.sqrt(16 * 0.45)
OVERDRIVE = 0.9
CHARGE_MISMATCH = math.sqrt(2) * VTH_MISMATCH / OVERDRIVE

# Sense of the demodulator's input pair against S2 - S2B, by top level. talmox_mfb feeds S2B
# and S2 in crossed because its stage 1 inverts.
POLARITY = {"talmox": 1.0, "talmox_mfb": -1.0}

# f0 spread between parts from rppd and cap_cmim matching, one sigma. The kit gives rppd
# 1.2% and cap_cmim 1% over the root of the area in um2, and f0 moves by half of each
# element's spread. The on-chip R1 dominates in both (39 um2 in talmox, 23 um2 in
# talmox_mfb). RO sits inside ota1's loop and leaves f0 alone.
F0_MISMATCH = {
    "talmox": 0.5 * math.sqrt((0.012 / math.sqrt(38.65)) ** 2 + 2 * (0.012 / math.sqrt(311.1)) ** 2
                              + 3 * (0.01 / 71.4) ** 2),
    "talmox_mfb": 0.5 * math.sqrt((0.012 / math.sqrt(23.08)) ** 2 + (0.012 / math.sqrt(415.4)) ** 2
                                  + 2 * (0.01 / 58.0) ** 2 + (0.01 / 60.7) ** 2),
}

VECTORS = ["s1", "mn", "s2", "s2b", "dp", "dn", "outp", "outn"]
KEYS = ["temp", "vdd", "rscale", "cscale", "ota1_white_nv", "ota1_corner_hz", "ota1_gbw_hz",
        "ota1_gain_db", "switch_ohm", "charge_fc_m40", "charge_fc_27", "charge_fc_125",
        "dead_time_ns"]
LIMITS = spice.ROOT / "signoff" / "talmox.limits.toml"


class ModelError(ValueError):
    pass


def polarity(top):
    if top not in POLARITY:
        raise ModelError(f"no top level {top!r}; the model knows {', '.join(POLARITY)}")
    return POLARITY[top]


@dataclasses.dataclass
class Path:
    """Held-phase responses of the chain per volt of input, at one condition."""
    frequencies: np.ndarray
    stage1: dict          # code -> (S1 - MN) / vin
    feedthrough: dict     # code -> MN / vin
    stage2: np.ndarray    # S2 / S1
    inverter: np.ndarray  # S2B / S2
    lowpass: np.ndarray   # (OUTP - OUTN) / (DP - DN)
    top: str = "talmox"   # top level simulated


@dataclasses.dataclass
class Blocks:
    corner: Path
    tester: Path
    temp: float
    vdd: float
    rscale: float
    cscale: float
    ota1_white: float     # V/rtHz
    ota1_corner: float    # Hz
    ota1_gbw: float       # Hz
    ota1_gain: float      # V/V
    switch: float         # ohm
    charge: dict          # temperature (C) -> charge per edge (C)
    dead_time: float      # s

    @property
    def top(self):
        return self.corner.top


@dataclasses.dataclass
class BandPass:
    f0: float
    q: float
    g1: float
    phase: float = 0.0

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        x = frequency / self.f0
        return self.g1 * np.exp(1j * self.phase) / (1 + 1j * self.q * (x - 1 / x))


# ---- reading the block simulations

def read_path(folder, top="talmox"):
    polarity(top)
    folder = pathlib.Path(folder)
    frequencies = None
    stage1_responses, feedthrough = {}, {}
    later = None
    for code in range(CODES):
        rows = spice.read_wrdata(folder / f"code{code:02d}.dat", len(VECTORS) + 1, complex_values=True)
        grid = np.array([row[0] for row in rows], dtype=float)
        columns = {name: np.array([row[i + 1] for row in rows]) for i, name in enumerate(VECTORS)}
        if frequencies is None:
            frequencies = grid
            if len(grid) < 50 or np.any(np.diff(grid) <= 0):
                raise ModelError(f"{folder}: frequencies are not an ascending sweep")
            if grid[0] > 1e3 or grid[-1] < HARMONICS * CHOP + 5e3:
                raise ModelError(f"{folder}: the sweep must reach from 1 kHz to "
                                 f"{(HARMONICS * CHOP + 5e3) / 1e6:.2f} MHz")
        elif len(grid) != len(frequencies) or not np.allclose(grid, frequencies, rtol=1e-9):
            raise ModelError(f"{folder}: code {code} has another frequency grid")
        stage1_responses[code] = columns["s1"] - columns["mn"]
        feedthrough[code] = columns["mn"]
        if code == CODES // 2:
            later = columns
    return Path(frequencies=frequencies, stage1=stage1_responses, feedthrough=feedthrough,
                stage2=later["s2"] / later["s1"], inverter=later["s2b"] / later["s2"],
                lowpass=(later["outp"] - later["outn"]) / (later["dp"] - later["dn"]), top=top)


def read_blocks(folder, top="talmox"):
    polarity(top)
    folder = pathlib.Path(folder)
    summary = folder / "blocks.txt"
    if not summary.is_file():
        raise ModelError(f"missing {summary}")
    values = spice.figures(summary.read_text(), KEYS)
    if values["ota1_white_nv"] <= 0 or values["switch_ohm"] <= 0 or values["ota1_gbw_hz"] <= 0:
        raise ModelError(f"{summary}: ota1 noise, ota1 bandwidth and switch resistance must be positive")
    return Blocks(
        corner=read_path(folder / "corner", top), tester=read_path(folder / "tester", top),
        temp=values["temp"], vdd=values["vdd"], rscale=values["rscale"], cscale=values["cscale"],
        ota1_white=values["ota1_white_nv"] * 1e-9, ota1_corner=values["ota1_corner_hz"],
        ota1_gbw=values["ota1_gbw_hz"], ota1_gain=10 ** (values["ota1_gain_db"] / 20),
        switch=values["switch_ohm"],
        charge={-40.0: values["charge_fc_m40"] * 1e-15, 27.0: values["charge_fc_27"] * 1e-15,
                125.0: values["charge_fc_125"] * 1e-15},
        dead_time=values["dead_time_ns"] * 1e-9)


def at(frequencies, values, frequency):
    """Complex response at frequency, linear in log f between the simulated points."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency < frequencies[0]) or np.any(frequency > frequencies[-1]):
        raise ModelError("a frequency lies outside the simulated sweep")
    x = np.log(frequencies)
    return (np.interp(np.log(frequency), x, values.real) + 1j * np.interp(np.log(frequency), x, values.imag))


# ---- stage 1 and the later stages

def fit(path, code):
    """Stage 1's band-pass at one code: centre, Q and peak from the response, and its phase
    at the centre (near 0 for talmox, near 180 deg for talmox_mfb)."""
    centre, peak, q = measure.band_peak(path.frequencies, np.abs(path.stage1[code]))
    phase = float(np.angle(at(path.frequencies, path.stage1[code], centre)))

    # a reading taken on the other variant shows up here, as a phase turned by half a turn
    expected = 0.0 if polarity(path.top) > 0 else math.pi
    if math.cos(phase - expected) <= 0:
        raise ModelError(f"stage 1 of {path.top} at code {code} has {math.degrees(phase):.0f} deg "
                         f"at its centre, not near {math.degrees(expected):.0f} deg")
    return BandPass(f0=centre, q=q, g1=peak, phase=phase)


def detuning(frequency, f0, q):
    """Band-pass gain at frequency over its peak gain."""
    x = frequency / f0
    return 1 / math.sqrt(1 + (q * (x - 1 / x)) ** 2)


def in_phase(frequency, f0, q):
    """Demodulated gain of a detuned second-order band-pass over its tuned gain. The
    demodulator reads the carrier's in-phase part, and the phase error cos(phi) equals the
    magnitude's own loss, so the gain falls as the square of the detuning."""
    return detuning(frequency, f0, q) ** 2


def centre_at(f0, temp, reference=TRIM_TEMP):
    """Band-pass centre at temp from its centre at the reference, by rppd's temperature
    coefficients alone (f0 goes as 1/RC)."""
    def ratio(t):
        return 1 + TC1 * (t - 27) + TC2 * (t - 27) ** 2
    return f0 * ratio(reference) / ratio(temp)


def lowpass_fit(path):
    """DC gain and -3 dB corner of the output low-pass, a single pole."""
    magnitude = np.abs(path.lowpass)
    start = int(np.searchsorted(path.frequencies, 100.0))
    level = magnitude[start]
    below = np.nonzero(magnitude[start:] < level / math.sqrt(2))[0]
    if level <= 0 or not len(below):
        raise ModelError("the low-pass response never falls 3 dB")
    i = start + below[0]
    fraction = (math.log(level / math.sqrt(2)) - math.log(magnitude[i - 1])) / (
        math.log(magnitude[i]) - math.log(magnitude[i - 1]))
    corner = math.exp(math.log(path.frequencies[i - 1]) + fraction * (
        math.log(path.frequencies[i]) - math.log(path.frequencies[i - 1])))
    return level, corner


def later_stages(path, frequency):
    """S1 to the demodulator's input pair: S2 - S2B in talmox, S2B - S2 in talmox_mfb."""
    f = path.frequencies
    return polarity(path.top) * at(f, path.stage2, frequency) * (1 - at(f, path.inverter, frequency))


def transfer(path, band, code, frequency):
    """Bridge to the demodulator's input pair: the MN feedthrough beside the band-pass, then
    stage 2 and one minus the inverter, in the demodulator's sense."""
    s1 = at(path.frequencies, path.feedthrough[code], frequency) + band(frequency)
    return s1 * later_stages(path, frequency)


def weight(k, dead_time=0.0):
    """|c_k|^2 of a +-1 square wave whose transitions are gaps of dead_time: 4 cos^2(pi k td/T)/(pi k)^2."""
    return (2 * math.cos(math.pi * k * dead_time * CHOP) / (math.pi * k)) ** 2


def demodulated(response, frequency=0.0, dead_time=0.0, harmonics=HARMONICS):
    """Baseband gain at frequency after modulation, the linear path response(f) and
    demodulation on the same phases:

        G(fm) = sum over odd k of |c_k|^2 (T(k fc + fm) + conj T(k fc - fm))

    which at DC is sum (8 / (pi k)^2) Re T(k fc) for ideal phases."""
    total = 0j
    for k in range(1, harmonics + 1, 2):
        upper = response(k * CHOP + frequency)
        lower = response(k * CHOP - frequency)
        total += weight(k, dead_time) * (upper + np.conj(lower))
    return complex(total)


def chain_gain(path, code, frequency=0.0, dead_time=0.0, band=None):
    """Complex gain of the whole chain at baseband frequency, output low-pass included."""
    band = band or fit(path, code)
    gain = demodulated(lambda f: transfer(path, band, code, f), frequency, dead_time)
    level, corner = lowpass_fit(path)
    return gain * level / (1 + 1j * frequency / corner)


def trimmed(path, dead_time=0.0):
    """Code the tester's Fibonacci search finds on the model's settled DC output, and the gains
    it read."""
    bands = {code: fit(path, code) for code in range(CODES)}
    return trim.fibonacci_search(lambda code: chain_gain(path, code, 0.0, dead_time, bands[code]).real)


# ---- offset

def charge_offset(charge, mismatch=CHARGE_MISMATCH, source=SOURCE, chop=CHOP):
    """One sigma of the input offset from the modulator's injected charge: the spread of charge
    between the two channels, delivered twice a period into the source resistance.

    This holds for both top levels. Neither stage 1 gives MP or MN a DC path on chip that
    could take the charge's mean current from the bridge legs (the Sallen-Key's R1 and R3 to
    ota1's output are 90 kohm against the 5 kohm leg)."""
    return 2 * chop * source * abs(charge) * mismatch


def charge_at(charges, temp):
    temps = sorted(charges)
    return float(np.interp(temp, temps, [charges[t] for t in temps]))


def drift(charges):
    """Offset drift (V/C) of the three-sigma charge-injection offset over the temperature range."""
    temps = sorted(charges)
    span = temps[-1] - temps[0]
    return abs(3 * charge_offset(charges[temps[-1]]) - 3 * charge_offset(charges[temps[0]])) / span


# ---- noise

def built(top, code):
    """Stage 1's nodal model as built in the top level. The multiple-feedback one carries the
    trimbank's units at the code, and the Sallen-Key's trim is the factor alone."""
    if polarity(top) < 0:
        return dataclasses.replace(stage1.BUILT_MULTIPLE_FEEDBACK, code=code)
    return stage1.Network()


def network(blocks, code):
    """Stage 1's nodal model at the corner, with ota1 and the switch from their block
    simulations and the trim factor set so that its centre is the simulated one."""
    target = fit(blocks.corner, code).f0
    base = dataclasses.replace(built(blocks.top, code), switch=blocks.switch, gbw=blocks.ota1_gbw,
                               a0=blocks.ota1_gain, en=blocks.ota1_white, temp=blocks.temp,
                               rscale=blocks.rscale, cscale=blocks.cscale, tc1=TC1)
    low, high = math.log(0.5), math.log(3.0)
    for _ in range(40):
        middle = (low + high) / 2
        centre = stage1.band(dataclasses.replace(base, trim=math.exp(middle)))[0]
        if centre > target:
            low = middle
        else:
            high = middle
    return dataclasses.replace(base, trim=math.exp((low + high) / 2))


def folded_noise(blocks, code, harmonics=HARMONICS, baseband=None):
    """Input noise density (V/rtHz) after first-order folding from the odd harmonics, mean over
    100 Hz to 5 kHz, and the same from the fundamental alone.

    Each element's density at S1 comes from stage 1's nodal model; ota1's carries its 1/f
    corner. The later stages' transfer is the simulated one. The input reference is the
    nodal model's own demodulated gain, so that its small errors in G1 cancel."""
    net = network(blocks, code)
    path = blocks.corner
    baseband = np.linspace(100.0, 5e3, 6) if baseband is None else np.asarray(baseband, dtype=float)

    def later(f):
        return later_stages(path, f)

    def output_power(f):
        shares = net.noise(f)
        shares["ota1"] *= math.sqrt(1 + blocks.ota1_corner / f)
        return sum(value ** 2 for value in shares.values()) * abs(later(f)) ** 2

    signal = demodulated(lambda f: net.response(f)[1][0] * later(f), 0.0, blocks.dead_time, harmonics)
    return (fold(output_power, signal.real, baseband, harmonics, blocks.dead_time),
            fold(output_power, signal.real, baseband, 1, blocks.dead_time))


def fold(output_power, signal, baseband, harmonics=HARMONICS, dead_time=0.0):
    """Input-referred noise density, mean over the baseband points, of an output power density
    output_power(f) before the demodulator: each odd harmonic k brings its two sidebands
    k fc - f and k fc + f with weight |c_k|^2, and signal is the demodulated DC gain."""
    if signal <= 0:
        raise ModelError("the demodulated gain is not positive")
    baseband = np.asarray(baseband, dtype=float)
    if len(baseband) < 2 or np.any(baseband <= 0) or np.any(baseband >= CHOP / 2):
        raise ModelError("baseband points must lie between 0 and half the chop frequency")
    powers = []
    for fb in baseband:
        power = 0.0
        for k in range(1, harmonics + 1, 2):
            power += weight(k, dead_time) * (output_power(k * CHOP - fb) + output_power(k * CHOP + fb))
        powers.append(power / signal ** 2)
    return measure.band_mean_density(baseband, np.array(powers), baseband[0], baseband[-1])


# ---- 60-second records

def record(blocks, seconds=60.0, rate=100.0, seed=1, density=None, code=None, ramp=0.0):
    """Input-referred output over a record (times in s, values in uV): one part's
    charge-injection offset, drawn with the seed, and the folded white noise, band-limited to
    half the sample rate. The die temperature may ramp by ramp (C) over the record, and the
    part's offset then follows its injected charge. Chopping leaves no 1/f noise of the
    amplifiers at baseband."""
    rng = np.random.default_rng(seed)
    if density is None:
        code = trimmed(blocks.tester, blocks.dead_time)[0] if code is None else code
        density = folded_noise(blocks, code)[0]
    count = int(round(seconds * rate))
    if count < 10:
        raise ModelError("a record needs at least ten samples")
    times = np.arange(count) / rate
    draw = rng.normal(0.0, 1.0)
    temps = blocks.temp + ramp * times / seconds
    offset = draw * np.array([charge_offset(charge_at(blocks.charge, t)) for t in temps])
    noise = rng.normal(0.0, density * math.sqrt(rate / 2), count)
    return times, (offset + noise) * 1e6


def band_limited(times, values, low=0.1, high=10.0):
    """The record with everything outside low to high removed (FFT), its peak-to-peak and rms."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 10 or not np.all(np.isfinite(values)):
        raise ModelError("a record must be two equal, finite arrays")
    step = np.diff(times)
    if np.any(step <= 0) or not np.allclose(step, step[0], rtol=1e-6):
        raise ModelError("a record must be evenly sampled")
    spectrum = np.fft.rfft(values)
    frequencies = np.fft.rfftfreq(len(values), step[0])
    spectrum[(frequencies < low) | (frequencies > high)] = 0
    filtered = np.fft.irfft(spectrum, len(values))
    return filtered, float(filtered.max() - filtered.min()), float(np.sqrt(np.mean(filtered ** 2)))


# ---- the whole model at one corner

def evaluate(blocks, seed=1):
    code, _ = trimmed(blocks.tester, blocks.dead_time)
    band = fit(blocks.corner, code)
    tester_band = fit(blocks.tester, code)
    gain_dc = chain_gain(blocks.corner, code, 0.0, blocks.dead_time, band)
    gain_1k = chain_gain(blocks.corner, code, 1e3, blocks.dead_time, band)
    if gain_1k.real <= 0 or gain_dc.real <= 0:
        raise ModelError("the model's chain gain is not positive")
    level, corner = lowpass_fit(blocks.corner)
    folded, fundamental = folded_noise(blocks, code)
    offset = 3 * charge_offset(charge_at(blocks.charge, blocks.temp))
    times, values = record(blocks, seed=seed, density=folded)
    _, record_pp, record_rms = band_limited(times, values)
    return {
        "trim_code": float(code),
        "gain_dc_db": 20 * math.log10(abs(gain_dc)),
        "gain_1k_db": 20 * math.log10(abs(gain_1k)),
        "f0_khz": band.f0 / 1e3,
        "f0_from_tester_khz": centre_at(tester_band.f0, blocks.temp) / 1e3,
        "q_stage1": band.q,
        "g1_stage1": band.g1,
        "detuning_db": 20 * math.log10(in_phase(CHOP, band.f0, band.q)),
        "lowpass_khz": corner / 1e3,
        "offset_uv": offset * 1e6,
        "drift_uv_per_c": drift(blocks.charge) * 1e6,
        "vn_folded_nv": folded * 1e9,
        "vn_fundamental_nv": fundamental * 1e9,
        "vn_harmonics_nv": math.sqrt(max(folded ** 2 - fundamental ** 2, 0.0)) * 1e9,
        "record_offset_uv": float(np.mean(values)),
        "record_noise_uv_pp": record_pp,
        "record_noise_uv_rms": record_rms,
    }


# ---- trim yield

def limits():
    with open(LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return ((rows["bp_centre"]["min"] * 1e3, rows["bp_centre"]["max"] * 1e3),
            (rows["gain_1k"]["min"], rows["gain_1k"]["max"]))


def grid_figures(folder, top="talmox"):
    """Per code at one rppd and cap_cmim corner: the tester's DC gain, its band-pass, and the
    corner's band-pass and 1 kHz gain in dB."""
    folder = pathlib.Path(folder)
    tester, corner = read_path(folder / "tester", top), read_path(folder / "corner", top)
    figures = []
    for code in range(CODES):
        tester_band, corner_band = fit(tester, code), fit(corner, code)
        figures.append((chain_gain(tester, code, 0.0, band=tester_band).real, tester_band, corner_band,
                        20 * math.log10(abs(chain_gain(corner, code, 1e3, band=corner_band)))))
    return figures


def trim_yield(grid, parts=2000, seed=1, top="talmox"):
    """Share of parts trimmed to a centre and a 1 kHz gain within the specification's limits.

    grid maps (rppd factor, cap_cmim factor) to a folder of block simulations, on three values
    of each. A part draws both factors evenly between the grid's least and greatest, and an f0
    error from matching. Its figures are interpolated between the grid points in log R and
    log C, code by code, and the matching error moves each band-pass by the detuning formula.
    The trim is the tester's search on the part's DC gains. top names the top level that the
    grid was simulated on."""
    polarity(top)
    mismatch = F0_MISMATCH[top]
    rs = sorted({key[0] for key in grid})
    cs = sorted({key[1] for key in grid})
    if len(rs) < 2 or len(cs) < 2 or len(grid) != len(rs) * len(cs):
        raise ModelError("the yield grid must hold every pair of at least two rppd and two cap_cmim factors")
    if parts < 1:
        raise ModelError("the yield needs at least one part")
    tables = {key: grid_figures(folder, top) for key, folder in grid.items()}
    (f_low, f_high), (g_low, g_high) = limits()

    def field(values, r, c):
        """Bilinear interpolation in (log r, log c) of a table of values[r][c]."""
        lr, lc = np.log(rs), np.log(cs)
        i = min(max(int(np.searchsorted(lr, math.log(r))) - 1, 0), len(rs) - 2)
        j = min(max(int(np.searchsorted(lc, math.log(c))) - 1, 0), len(cs) - 2)
        u = (math.log(r) - lr[i]) / (lr[i + 1] - lr[i])
        v = (math.log(c) - lc[j]) / (lc[j + 1] - lc[j])
        return ((1 - u) * (1 - v) * values[rs[i]][cs[j]] + u * (1 - v) * values[rs[i + 1]][cs[j]]
                + (1 - u) * v * values[rs[i]][cs[j + 1]] + u * v * values[rs[i + 1]][cs[j + 1]])

    per_code = []
    for code in range(CODES):
        per_code.append({
            "tester_gain": {r: {c: tables[(r, c)][code][0] for c in cs} for r in rs},
            "tester_f0": {r: {c: math.log(tables[(r, c)][code][1].f0) for c in cs} for r in rs},
            "tester_q": {r: {c: tables[(r, c)][code][1].q for c in cs} for r in rs},
            "corner_f0": {r: {c: math.log(tables[(r, c)][code][2].f0) for c in cs} for r in rs},
            "corner_q": {r: {c: tables[(r, c)][code][2].q for c in cs} for r in rs},
            "corner_gain": {r: {c: tables[(r, c)][code][3] for c in cs} for r in rs},
        })

    middle = (g_low + g_high) / 2
    rng = np.random.default_rng(seed)
    passed = 0
    worst_f0, worst_gain = None, None
    codes = []
    for _ in range(parts):
        r = rng.uniform(rs[0], rs[-1])
        c = rng.uniform(cs[0], cs[-1])
        shift = 1 + rng.normal(0.0, mismatch)

        def tester_gain(code):
            entry = per_code[code]
            f0 = math.exp(field(entry["tester_f0"], r, c))
            q = field(entry["tester_q"], r, c)
            return field(entry["tester_gain"], r, c) * in_phase(CHOP, f0 * shift, q) / in_phase(CHOP, f0, q)

        code, _ = trim.fibonacci_search(tester_gain)
        codes.append(code)
        entry = per_code[code]
        f0 = math.exp(field(entry["corner_f0"], r, c))
        q = field(entry["corner_q"], r, c)
        centre = f0 * shift
        gain = field(entry["corner_gain"], r, c) + 20 * math.log10(
            in_phase(CHOP, centre, q) / in_phase(CHOP, f0, q))
        if f_low <= centre <= f_high and g_low <= gain <= g_high:
            passed += 1
        if worst_f0 is None or abs(math.log(centre / CHOP)) > abs(math.log(worst_f0 / CHOP)):
            worst_f0 = centre
        if worst_gain is None or abs(gain - middle) > abs(worst_gain - middle):
            worst_gain = gain
    return {
        "trim_yield_pct": 100.0 * passed / parts,
        "parts": float(parts),
        "worst_f0_khz": worst_f0 / 1e3,
        "worst_gain_1k_db": worst_gain,
        "least_code": float(min(codes)),
        "greatest_code": float(max(codes)),
    }
