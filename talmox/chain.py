"""Whole-chain runs shared by the command benches: trim, transient gain, held-phase AC."""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

from talmox import bench, measure, spice, trim

SETTLE = 200e-6

# Held runs stand on their operating point alone. Magic's netlists hold each rppd body as a
# net tied to ground only through 1e15 ohm, and without a shunt on every node the stepping
# lost the operating point at -40 C.
HELD_OPTIONS = ".options rshunt=1e12"


def corner():
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise spice.SimulationError("SIGNOFF_CORNER is not set")
    return name


def folder(name):
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", f"build/benches/{corner()}")) / name


def trimmed_code(log):
    code, values = trim.search(corner(), folder("trim"), log=log)
    print(f"trim_code = {code}")
    print(f"trim_evaluations = {len(values)}")
    return code


def transient_gains(code, vdc, vac1=0.0, vac2=0.0, window=1e-3, vdd=None, name="gain", leg=bench.LEG,
                    settle=SETTLE):
    """DC gain and tone gains of the whole chain at the corner, from one transient.

    The window holds whole periods of the chop clock and of both tones, so each
    component is read without the others. A DC gain alone needs only the stepped runs'
    settling.
    """
    workdir = folder(name)
    deck = bench.deck(f"chain transient {name}", corner(), code=code, vdc=vdc, vac1=vac1,
                      vac2=vac2, vdd=vdd, leg=leg, workdir=workdir,
                      body=bench.transient(settle + window, ["outp", "outn"], "out.dat"))
    run = spice.run(deck, workdir)
    times, outp, outn = (np.array(column) for column in zip(*spice.read_wrdata(run / "out.dat", 3)))
    output = outp - outn
    periods = round(window * bench.CHOP)
    result = {"dc": measure.average(times, output, settle, 1 / bench.CHOP, periods) / vdc}
    for label, amplitude, frequency in (("f1", vac1, 1e3), ("f2", vac2, 5e3)):
        if amplitude:
            cycles = round(window * frequency)
            result[label] = measure.tone(times, output, frequency, settle, cycles)[0] / amplitude
    return result


# Offset and supply runs. Against 200 us, reltol 1e-4 and 20 periods a window, 100 us,
# reltol 1e-3 and 10 periods read the nominal part's output within 0.1 uV input-referred (the
# offset note). The output must keep the default charge tolerance, which sets the step on the
# small charges that a few microvolts move; with 1 pC the offsets of two mismatch samples
# came out 0.2 and 0.4 uV off and their spread 15 times too small (note on the charge
# tolerance). The gain needs 0.1% only, so it comes from a second, faster run.
STEP_SETTLE = 100e-6
STEP_PERIODS = 10


def stepped_output(code, vdd=None, vdc=1e-3, name="step", settle=STEP_SETTLE, periods=STEP_PERIODS):
    """Output with zero input, and the gain with a DC input of vdc, from two transients."""
    outputs = []
    for label, value, precise in (("zero", 0.0, True), ("gain", vdc, False)):
        workdir = folder(f"{name}_{label}")
        deck = bench.deck(f"chain {label} {name}", corner(), code=code, vdc=value, vdd=vdd, workdir=workdir,
                          body=bench.transient(settle + periods / bench.CHOP, ["outp", "outn"], "out.dat",
                                               precise=precise))
        run = spice.run(deck, workdir)
        times, outp, outn = (np.array(column) for column in zip(*spice.read_wrdata(run / "out.dat", 3)))
        outputs.append(measure.average(times, outp - outn, settle, 1 / bench.CHOP, periods))
    zero, loaded = outputs
    return zero, (loaded - zero) / vdc


def held_response(code, nodes, start=50e3, stop=1e6, points=400, name="ac", leg=bench.LEG):
    """AC transfer from the bridge's differential signal with the chopper held in phase 1."""
    workdir = folder(name)
    probes = " ".join(f"v({a},{b})" if b else f"v({a})" for a, b in nodes)
    body = f"""\
{HELD_OPTIONS}
.control
set num_threads=1
ac dec {points} {start} {stop}
wrdata response.dat {probes}
.endc"""
    deck = bench.deck(f"chain held ac {name}", corner(), code=code, hold=1, leg=leg, workdir=workdir,
                      body=body)
    run = spice.run(deck, workdir)
    spice.check_operating_point(run / "run.log", run)
    rows = spice.read_wrdata(run / "response.dat", len(nodes) + 1, complex_values=True)
    frequencies = np.array([row[0].real if isinstance(row[0], complex) else row[0] for row in rows])
    return frequencies, [np.array([row[i + 1] for row in rows]) for i in range(len(nodes))]


def decibels(value):
    """Gain in dB, with a gain of the wrong sign or none at all read as -120 dB."""
    return 20 * math.log10(value) if value > 1e-6 else -120.0


def held_noise(code, output, start=100.0, stop=4e6, points=100, name="noise"):
    """Output noise density (V/rtHz) with the chopper held in phase 1, and each noise
    generator's share at the chop frequency, input-referred by the held transfer there."""
    workdir = folder(name)
    body = f"""\
{HELD_OPTIONS}
.control
set num_threads=1
noise v({output}) vac dec {points} {start} {stop}
setplot noise1
wrdata spectrum.dat onoise_spectrum
noise v({output}) vac lin 1 {bench.CHOP} {bench.CHOP} 1
setplot noise3
print all
.endc"""
    deck = bench.deck(f"chain held noise {name}", corner(), code=code, hold=1, workdir=workdir, body=body)
    run = spice.run(deck, workdir)
    spice.check_operating_point(run / "run.log", run)
    rows = spice.read_wrdata(run / "spectrum.dat", 2)
    frequencies = np.array([row[0] for row in rows])
    density = np.array([row[1] for row in rows])
    shares = generator_shares((run / "run.log").read_text())
    return frequencies, density, shares


def generator_shares(log):
    """Input-referred density of each noise generator at the single-point noise run."""
    values = {}
    for line in log.splitlines():
        name, separator, value = line.partition(" = ")
        name = name.strip()
        if separator and (name.startswith("onoise_") or name.startswith("inoise_")):
            try:
                values[name] = float(value)
            except ValueError as error:
                raise spice.SimulationError(f"unreadable noise line '{line}'") from error
    if "onoise_spectrum" not in values or "inoise_spectrum" not in values:
        raise spice.SimulationError("no single-point noise summary in the log")
    if values["onoise_spectrum"] <= 0 or values["inoise_spectrum"] <= 0:
        raise spice.SimulationError("noise summary is not positive")
    transfer = values["onoise_spectrum"] / values["inoise_spectrum"]
    generators = [name for name in values
                  if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in generators
              if not any(name != other and name.startswith(other + "_") for other in generators)]
    return {name[len("onoise_"):]: values[name] / transfer for name in totals}


def command(main, bench_name, options=None):
    """Run a command bench's main(arguments) on the top level that its command line names;
    options(parser) adds the bench's own. Any failed simulation or measurement exits 1."""
    parser = argparse.ArgumentParser(description=f"{bench_name} bench")
    parser.add_argument("--top", default=bench.TOPS[0], choices=bench.TOPS)
    if options:
        options(parser)
    arguments = parser.parse_args()
    bench.select(arguments.top)
    try:
        main(arguments)
    except (spice.SimulationError, measure.MeasurementError, trim.TrimError, ValueError) as error:
        print(f"{bench_name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
