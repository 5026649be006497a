"""Measurements on simulated waveforms and spectra."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _window(times, values, start, stop):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise MeasurementError("waveform must be two equal 1-D arrays")
    if not np.all(np.diff(times) >= 0):
        raise MeasurementError("time is not monotonic")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("waveform holds a value that is not finite")
    if start < times[0] - 1e-15 or stop > times[-1] + 1e-12 or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run "
                               f"({times[0]:g} to {times[-1]:g} s)")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    return grid, np.interp(grid, times, values)


def average(times, values, start, period, count):
    """Mean over count whole periods from start (trapezoids on the simulator's own points)."""
    if count < 1 or period <= 0:
        raise MeasurementError("need at least one whole period")
    stop = start + count * period
    grid, samples = _window(times, values, start, stop)
    return float(np.trapezoid(samples, grid) / (stop - start))


def tone(times, values, frequency, start, cycles):
    """Amplitude and phase (rad, of a sine) of one tone, by correlation over whole cycles."""
    if cycles < 1 or frequency <= 0:
        raise MeasurementError("need at least one whole cycle")
    stop = start + cycles / frequency
    grid, samples = _window(times, values, start, stop)
    omega = 2 * math.pi * frequency
    length = stop - start
    in_phase = 2 * np.trapezoid(samples * np.sin(omega * grid), grid) / length
    quadrature = 2 * np.trapezoid(samples * np.cos(omega * grid), grid) / length
    return float(math.hypot(in_phase, quadrature)), float(math.atan2(quadrature, in_phase))


def band_peak(frequencies, magnitudes):
    """Centre, peak and Q of a band-pass response: parabola in log f through the three top points,
    Q from the -3 dB crossings interpolated in log f."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if len(frequencies) < 5 or frequencies.shape != magnitudes.shape:
        raise MeasurementError("too few points for a band-pass peak")
    if not (np.all(np.isfinite(magnitudes)) and np.all(magnitudes > 0)):
        raise MeasurementError("response holds a value that is not positive and finite")
    top = int(np.argmax(magnitudes))
    if top == 0 or top == len(magnitudes) - 1:
        raise MeasurementError("the peak lies at the edge of the sweep")
    x = np.log(frequencies[top - 1:top + 2])
    y = np.log(magnitudes[top - 1:top + 2])
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        centre, peak = frequencies[top], magnitudes[top]
    else:
        centre = math.exp(-b / (2 * a))
        peak = math.exp(c - b * b / (4 * a))
    level = peak / math.sqrt(2)
    below = np.nonzero(magnitudes[:top] < level)[0]
    above = np.nonzero(magnitudes[top:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise MeasurementError("the sweep does not reach 3 dB below the peak on both sides")
    low_index = below[-1]
    high_index = top + above[0]

    def crossing(i, j):
        fraction = (math.log(level) - math.log(magnitudes[i])) / (
            math.log(magnitudes[j]) - math.log(magnitudes[i]))
        return math.exp(math.log(frequencies[i]) + fraction * (
            math.log(frequencies[j]) - math.log(frequencies[i])))

    low = crossing(low_index, low_index + 1)
    high = crossing(high_index - 1, high_index)
    return float(centre), float(peak), float(centre / (high - low))


def interpolate_log(frequencies, values, at):
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(at < frequencies[0]) or np.any(at > frequencies[-1]):
        raise MeasurementError("interpolation outside the sweep")
    if np.any(values <= 0):
        raise MeasurementError("a spectrum value is not positive")
    return np.exp(np.interp(np.log(at), np.log(frequencies), np.log(values)))


def fold(frequencies, density, chop, baseband, harmonics=15):
    """Baseband noise power density after square-wave demodulation (first-order folding).

    A +-1 square wave at chop carries (4/(k pi)) cos(k w t) at every odd k, so the noise
    at k chop + f and k chop - f lands at f with weight (2/(k pi))^2 each.
    """
    baseband = np.asarray(baseband, dtype=float)
    if np.any(baseband <= 0) or np.any(baseband >= chop / 2):
        raise MeasurementError("baseband frequencies must lie between 0 and half the chop frequency")
    total = np.zeros_like(baseband)
    for k in range(1, harmonics + 1, 2):
        weight = (2 / (k * math.pi)) ** 2
        total += weight * interpolate_log(frequencies, density, k * chop - baseband)
        total += weight * interpolate_log(frequencies, density, k * chop + baseband)
    return total


def band_mean_density(frequencies, density, low, high):
    """Root of the mean power density between low and high (trapezoids in linear frequency)."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies[0] > low or frequencies[-1] < high:
        raise MeasurementError("the spectrum does not cover the band")
    grid = np.linspace(low, high, 2001)
    values = np.interp(grid, frequencies, density)
    return float(math.sqrt(np.trapezoid(values, grid) / (high - low)))


def loop_gain(voltage_run, current_run):
    """Loop gain by double injection at a break between an amplifier output OA and the node FB
    that its feedback network sees (Middlebrook's formula, as in Tian's probe).

    The probe is a series source from OA to FB (positive at OA) and a shunt current source
    into FB. voltage_run: (v(OA), v(FB)) with the series source at 1 and the shunt source at 0.
    current_run: i(series source), with the series source at 0 and the shunt source at 1.
    The result is positive at low frequency for negative feedback.
    """
    v_output, v_feedback = (np.asarray(x, dtype=complex) for x in voltage_run)
    i_return = np.asarray(current_run, dtype=complex)
    voltage_ratio = -v_output / v_feedback
    current_ratio = -i_return / (i_return + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequencies, loop_gain):
    """Least phase margin in degrees over every unity crossing, and the frequency where it falls.

    The phase is unwrapped from the first point, which must lie within 90 degrees of zero
    (a negative-feedback loop at low frequency).
    """
    frequencies = np.asarray(frequencies, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(frequencies) < 2 or frequencies.shape != loop_gain.shape:
        raise MeasurementError("loop gain and frequencies must be equal arrays")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasurementError("loop gain holds a value that is not finite")
    magnitude = np.log(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop gain starts at {phase[0]:.0f} degrees, not as negative feedback")
    if magnitude[0] <= 0:
        raise MeasurementError("loop gain does not start above one")
    crossings = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if len(crossings) == 0:
        raise MeasurementError("loop gain never falls to one")
    results = []
    for index in crossings:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        at_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        at_frequency = math.exp(math.log(frequencies[index]) + fraction * (
            math.log(frequencies[index + 1]) - math.log(frequencies[index])))
        results.append((180.0 + at_phase, at_frequency))
    margin, frequency = min(results)
    return float(margin), float(frequency)


def least_margin(margins):
    """Key and value of the smallest phase margin in a mapping such as {code: degrees}."""
    if not margins:
        raise MeasurementError("no phase margins to compare")
    for key, value in margins.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"phase margin {value!r} at {key!r} is not a finite number")
    key = min(margins, key=lambda item: margins[item])
    return key, float(margins[key])
