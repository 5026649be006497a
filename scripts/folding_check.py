#!/usr/bin/env python3
"""The noise bench's folded estimate against a transient with seeded noise in one bridge leg.

ngspice's devices are silent in transient, so a white source from numpy (seeded, linear
between samples) is placed in series with the INP leg. Its density at the output after the
demodulator is read by Welch's method and compared with the bench's estimate for the same
source: its density times the held transfer to S2 - S2B, folded over the odd harmonics.
Both are referred to the input by the demodulated gain at the same code. The bench's model
is also run on the same noise path, so that the path's own scatter drops out of the ratio.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from talmox import bench, chain, measure, spice  # noqa: E402

DENSITY = 1e-6          # injected source, V/rtHz
STEP = 50e-9            # source sample spacing
SETTLE = 300e-6
RECORD = 10e-3
SEGMENT = 2e-3          # Welch segment: 500 Hz bins
BINS_PER_PERIOD = 10    # output averaged over tenths of a chop period before the FFT
BAND = (100.0, 5e3)
TRIALS = 400
OUTPUT = ("xdut.xcore.dp", "xdut.xcore.dn")
HELD = "xdut.s2,xdut.s2b"
TESTER = "XTEST VDD 0 INP INN "
AC_SOURCE = "VAC AC 0 dc 0 ac 1"


# measurement

def injection(seed, density=DENSITY, step=STEP, stop=SETTLE + RECORD):
    """Times and values of a seeded white source, linear between samples, whose one-sided
    density is density at low frequency (2 sigma^2 step)."""
    if density <= 0 or step <= 0 or stop <= step:
        raise measure.MeasurementError("source density, step and length must be positive")
    count = int(math.ceil(stop / step)) + 2
    sigma = density / math.sqrt(2 * step)
    values = np.random.default_rng(seed).normal(0.0, sigma, count)
    return np.arange(count) * step, values


def source_density(frequencies, density=DENSITY, step=STEP):
    """One-sided power density of the injection: white samples through linear interpolation."""
    return density ** 2 * np.sinc(np.asarray(frequencies, dtype=float) * step) ** 4


def bin_average(times, values, start, width, count):
    """Mean of the piecewise-linear waveform over count consecutive bins of width from start."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise measure.MeasurementError("waveform must be two equal 1-D arrays")
    if not np.all(np.diff(times) >= 0):
        raise measure.MeasurementError("time is not monotonic")
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError("waveform holds a value that is not finite")
    if width <= 0 or count < 1:
        raise measure.MeasurementError("need at least one bin of positive width")
    stop = start + count * width
    if start < times[0] - 1e-15 or stop > times[-1] + 1e-12:
        raise measure.MeasurementError(f"bins {start:g} to {stop:g} s lie outside the run "
                                       f"({times[0]:g} to {times[-1]:g} s)")

    # exact integral of the linear pieces up to each bin edge
    steps = np.diff(times)
    cumulative = np.concatenate(([0.0], np.cumsum(steps * (values[1:] + values[:-1]) / 2)))
    edges = start + width * np.arange(count + 1)
    index = np.clip(np.searchsorted(times, edges, side="right") - 1, 0, len(times) - 2)
    at_edge = np.interp(edges, times, values)
    integral = cumulative[index] + (edges - times[index]) * (values[index] + at_edge) / 2
    return np.diff(integral) / width


def welch(samples, rate, length):
    """One-sided density by Welch's method: Hann window, half overlap, each segment's mean
    removed. Returns the frequencies, the density and the segments' periodograms."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise measure.MeasurementError("samples must be a finite 1-D array")
    if length < 8 or len(samples) < length:
        raise measure.MeasurementError(f"{len(samples)} samples cannot hold a segment of {length}")
    hop = length // 2
    window = np.hanning(length + 2)[1:-1]
    scale = 2.0 / (rate * np.sum(window ** 2))
    periodograms = []
    for first in range(0, len(samples) - length + 1, hop):
        segment = samples[first:first + length]
        spectrum = np.fft.rfft(window * (segment - segment.mean()))
        periodograms.append(scale * np.abs(spectrum) ** 2)
    periodograms = np.array(periodograms)
    return np.fft.rfftfreq(length, 1 / rate), periodograms.mean(axis=0), periodograms


def band_power(frequencies, density, low, high):
    """Mean density over the bins from low to high, both included."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequencies >= low) & (frequencies <= high)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError(f"fewer than two bins between {low:g} and {high:g} Hz")
    if not np.all(np.isfinite(density[inside])) or np.any(density[inside] < 0):
        raise measure.MeasurementError("band density is not finite and positive")
    return float(np.mean(density[inside]))


def estimator_spread(count, rate, length, low, high, trials=TRIALS, seed=7):
    """Relative standard deviation of band_power over welch for white Gaussian noise of the
    same record, by repeated trials."""
    rng = np.random.default_rng(seed)
    readings = []
    for _ in range(trials):
        frequencies, density, _ = welch(rng.normal(size=count), rate, length)
        readings.append(band_power(frequencies, density, low, high))
    readings = np.array(readings)
    return float(readings.std(ddof=1) / readings.mean())


def square(times, chop=None):
    """The chopper's sense: +1 in the first half of each period from t = 0, else -1."""
    chop = bench.CHOP if chop is None else chop
    return np.where((np.asarray(times) * chop) % 1.0 < 0.5, 1.0, -1.0)


def transfer_on(grid, frequencies, transfer):
    """The held transfer on an FFT grid: log-frequency interpolation of magnitude and phase,
    the first point held below the sweep and nothing above it."""
    frequencies = np.asarray(frequencies, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if len(frequencies) < 2 or frequencies.shape != transfer.shape or np.any(np.diff(frequencies) <= 0):
        raise measure.MeasurementError("the held transfer needs rising frequencies, one value each")
    if not np.all(np.isfinite(transfer)):
        raise measure.MeasurementError("the held transfer holds a value that is not finite")
    at = np.log(np.clip(grid, frequencies[0], None))
    magnitude = np.interp(at, np.log(frequencies), np.abs(transfer))
    phase = np.interp(at, np.log(frequencies), np.unwrap(np.angle(transfer)))
    return np.where(grid <= frequencies[-1], magnitude * np.exp(1j * phase), 0.0)


def chopped_prediction(times, values, frequencies, transfer, step=10e-9, stop=SETTLE + RECORD):
    """Output after the demodulator that the bench's model gives for one source path: the
    path chopped by an ideal square wave, through the held transfer, chopped again."""
    count = int(math.ceil(stop / step)) + 2
    count += count % 2
    grid = np.arange(count) * step
    chopped = square(grid) * np.interp(grid, times, values)
    spectrum = transfer_on(np.fft.rfftfreq(count, step), frequencies, transfer) * np.fft.rfft(chopped)
    return grid, square(grid) * np.fft.irfft(spectrum, count)


# decks

def with_source(deck, lines, quiet_bridge=False):
    """The deck with a source placed between the INP leg (node INPLEG) and the INP pin."""
    text = deck.splitlines()
    found = [number for number, line in enumerate(text) if line.startswith(TESTER)]
    if len(found) != 1:
        raise spice.SimulationError("the deck has no single tester line to break at INP")
    text[found[0]] = "XTEST VDD 0 INPLEG INN " + text[found[0]][len(TESTER):]
    text[found[0] + 1:found[0] + 1] = lines
    if quiet_bridge:
        # the held AC must see the injected source alone
        if text.count(AC_SOURCE) != 1:
            raise spice.SimulationError("the deck has no single AC source to silence")
        text[text.index(AC_SOURCE)] = "VAC AC 0 dc 0"
    return "\n".join(text) + "\n"


def held_transfer(code, folder):
    """Held transfer from the injected source to S2 - S2B, 100 Hz to 4 MHz."""
    workdir = folder / "held_ac"
    body = f"""\
.control
set num_threads=1
ac dec 100 100 4e6
wrdata transfer.dat v({HELD})
.endc"""
    deck = bench.deck("folding check held transfer", chain.corner(), code=code, hold=1,
                      workdir=workdir, body=body)
    deck = with_source(deck, ["VINJ INPLEG INP dc 0 ac 1"], quiet_bridge=True)
    run = spice.run(deck, workdir)
    rows = spice.read_wrdata(run / "transfer.dat", 2, complex_values=True)
    frequencies = np.array([row[0].real if isinstance(row[0], complex) else row[0] for row in rows])
    return frequencies, np.array([row[1] for row in rows])


def noise_transient(code, seed, folder, timeout):
    """Transient of the chain with the seeded source; returns the run folder."""
    workdir = folder / f"seed{seed}"
    workdir.mkdir(parents=True, exist_ok=True)
    times, values = injection(seed)
    source = workdir / "injection.txt"
    np.savetxt(source, np.column_stack([times, values]), fmt="%.9e")

    # Read through XSPICE's filesource, since ngspice's PWL costs time with the square of its
    # length (80k points took 15.8 s against 2.0 s in a small RC deck).
    lines = ["AINJ %vd([INPLEG INP]) injection",
             f'.model injection filesource (file="{source.resolve()}" amploffset=[0] amplscale=[1] '
             "timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    nodes = list(OUTPUT) + ["inpleg", "inp"]
    deck = bench.deck(f"folding check seed {seed}", chain.corner(), code=code, workdir=workdir,
                      body=bench.transient(SETTLE + RECORD, nodes, "out.dat"))
    spice.run(with_source(deck, lines), workdir, timeout=timeout)
    return workdir


def band_reading(times, values):
    """Density in the band (V^2/Hz) of a waveform, by bin averaging and Welch's method."""
    width = 1 / (bench.CHOP * BINS_PER_PERIOD)
    count = int(round(RECORD / width))
    samples = bin_average(times, values, SETTLE, width, count)
    frequencies, density, _ = welch(samples, 1 / width, int(round(SEGMENT / width)))
    return band_power(frequencies, density, *BAND), count


def transient_reading(run, seed):
    """Output waveform, and the largest error of the applied source against its sigma."""
    rows = spice.read_wrdata(run / "out.dat", 5)
    times, dp, dn, leg, pin = (np.array(column) for column in zip(*rows))
    _, values = injection(seed)
    applied = leg - pin
    expected = np.interp(times, np.arange(len(values)) * STEP, values)
    source_error = float(np.max(np.abs(applied - expected)) / np.std(values))
    return times, dp - dn, source_error


def folded_estimate(frequencies, transfer, gain, harmonics=15):
    """The bench's estimate for the injected source alone, input-referred, V/rtHz."""
    baseband = np.geomspace(BAND[0], BAND[1], 60)
    power = source_density(frequencies) * np.abs(transfer) ** 2
    folded = measure.fold(frequencies, power, bench.CHOP, baseband, harmonics=harmonics)
    return measure.band_mean_density(baseband, folded / gain ** 2, *BAND)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "fast_hot"))
    parser.add_argument("--code", type=int, help="trim code (default: run the trim search)")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2])
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--timeout", type=float, default=3 * 3600)
    parser.add_argument("--out", default="build/folding_check")
    parser.add_argument("--reuse", action="store_true", help="read the transients already in the run folder")
    args = parser.parse_args()

    os.environ["SIGNOFF_CORNER"] = args.corner
    folder = pathlib.Path(args.out) / args.corner
    os.environ["SIGNOFF_DIR"] = str(folder)
    folder.mkdir(parents=True, exist_ok=True)

    code = args.code if args.code is not None else chain.trimmed_code(
        log=lambda line: print(line, file=sys.stderr))
    gain = chain.transient_gains(code, vdc=1e-3, window=100e-6)["dc"]
    if gain <= 0:
        raise measure.MeasurementError(f"demodulated gain {gain:.3g} is not positive")
    frequencies, transfer = held_transfer(code, folder)
    estimate = folded_estimate(frequencies, transfer, gain)
    fundamental = folded_estimate(frequencies, transfer, gain, harmonics=1)
    print(f"trim_code = {code}")
    print(f"gain_dc = {gain:.4f}")
    print(f"estimate_nv = {estimate * 1e9:.2f}")
    print(f"estimate_fundamental_nv = {fundamental * 1e9:.2f}")

    if args.reuse:
        runs = {seed: folder / f"seed{seed}" for seed in args.seeds}
    else:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            jobs = {seed: pool.submit(noise_transient, code, seed, folder, args.timeout) for seed in args.seeds}
            runs = {seed: job.result() for seed, job in jobs.items()}

    powers = []
    ratios = []
    for seed in args.seeds:
        times, output, source_error = transient_reading(runs[seed], seed)
        power, count = band_reading(times, output)
        powers.append(power)

        # the bench's model run on the same source path, so that the path's own scatter drops out
        grid, predicted = chopped_prediction(*injection(seed), frequencies, transfer)
        ratios.append(math.sqrt(power / band_reading(grid, predicted)[0]))
        print(f"seed{seed}_source_error = {source_error:.2e}")
        print(f"seed{seed}_transient_nv = {math.sqrt(power) / gain * 1e9:.2f}")
        print(f"seed{seed}_path_ratio = {ratios[-1]:.4f}")

    width = 1 / (bench.CHOP * BINS_PER_PERIOD)
    spread = estimator_spread(count, 1 / width, int(round(SEGMENT / width)), *BAND)
    combined = math.sqrt(np.mean(powers)) / gain
    # density's relative error is half the power's
    uncertainty = spread / math.sqrt(len(powers)) / 2
    print(f"transient_nv = {combined * 1e9:.2f}")
    print(f"transient_sigma_percent = {uncertainty * 100:.1f}")
    print(f"ratio = {combined / estimate:.4f}")
    print(f"path_ratio = {np.mean(ratios):.4f}")
    print(f"harmonics_percent = {((estimate / fundamental) ** 2 - 1) * 100:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"folding check failed: {error}", file=sys.stderr)
        sys.exit(1)
