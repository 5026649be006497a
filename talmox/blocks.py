"""Block simulations at one corner, written into the folder that the model reads."""

import math
import pathlib
import shutil

import numpy as np

from talmox import bench, measure, spice, trim

CODES = 16
RESPONSE_NODES = ["xdut.s1", "xdut.xcore.mn", "xdut.s2", "xdut.s2b", "xdut.xcore.dp", "xdut.xcore.dn",
                  "outp", "outn"]
SWEEP_START = 100.0
SWEEP_STOP = 4e6
SWEEP_POINTS = 200
TESTER = {"temp": trim.TRIM_TEMP, "vdd": trim.TRIM_VDD}
CHARGE_TEMPS = (-40.0, 27.0, 125.0)
LEG = 5e3
WHITE_REFERENCE = 210e3
GBW_POINT = 1e6
KEYS = ["temp", "vdd", "rscale", "cscale", "ota1_white_nv", "ota1_corner_hz", "ota1_gbw_hz",
        "ota1_gain_db", "switch_ohm", "charge_fc_m40", "charge_fc_27", "charge_fc_125", "dead_time_ns"]

# The edge run's clock starts in phase 1, falls once and rises once, with 5 ns edges through
# 1 kohm as the tester drives it.
EDGE_FALL = 20e-9
EDGE_RISE = 220e-9
EDGE_STOP = 300e-9


def condition(corner, **overrides):
    """Process, temperature, supply and passive keys of a corner, with overrides."""
    entry = dict(spice.corners()[corner], **overrides)
    return {"process": entry["process"], "temp": float(entry["temp"]), "vdd": float(entry["vdd"]),
            "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ")}


# Kit corner factors

def library_parameter(text, section, name):
    """Value of '.param name = a*b...' inside '.LIB section' of a kit corner library."""
    inside = False
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib":
            inside = words[1].lower() == section.lower()
            continue
        if words and words[0].lower() == ".endl":
            inside = False
            continue
        if inside and len(words) >= 2 and words[0].lower() == ".param":
            key, separator, value = "".join(words[1:]).partition("=")
            if separator and key.lower() == name.lower():
                try:
                    return math.prod(float(factor) for factor in value.split("*"))
                except ValueError as error:
                    raise spice.SimulationError(f"unreadable {name} in {section}: '{value}'") from error
    raise spice.SimulationError(f"no {name} in section {section}")


def passive_scales(res, cap):
    """rppd sheet resistance and cap_cmim area capacitance of the corner keys, over typical."""
    models = spice.models_dir() / "models"
    resistors = (models / "cornerRES.lib").read_text()
    capacitors = (models / "cornerCAP.lib").read_text()
    rscale = (library_parameter(resistors, f"res_{res}", "rsh_rppd")
              / library_parameter(resistors, "res_typ", "rsh_rppd"))
    cscale = (library_parameter(capacitors, f"cap_{cap}", "cap_carea")
              / library_parameter(capacitors, "cap_typ", "cap_carea"))
    return rscale, cscale


# Decks

def macro_deck(title, corner, body, overrides, **keywords):
    """bench.deck around the whole macro, with our own header when the condition differs."""
    deck = bench.deck(title, corner, body, **keywords)
    if overrides:
        given = spice.header(corner)
        if given not in deck:
            raise spice.SimulationError("corner header not found in the deck")
        deck = deck.replace(given, spice.header(corner, **overrides), 1)
    return deck


def block_deck(title, corner, body, overrides):
    return "\n".join([title, spice.header(corner, **overrides), spice.netlist(), body, ".end"]) + "\n"


# Held-phase responses over the trim codes

RESPONSE_OPTIONS = ".options reltol=1e-4 rshunt=1e12"
NODESETS_A_LINE = 8


def check_operating_point(run):
    return spice.check_operating_point(pathlib.Path(run) / "run.log", run)


def node_voltages(text):
    """Node voltages from ngspice's 'print all' after an operating point. Branch currents and
    device-internal nodes (names with '#') are left out."""
    voltages = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        name = name.strip()
        if not separator or "#" in name or name.startswith(("@", "i(")):
            continue
        try:
            voltages[name] = float(value)
        except ValueError as error:
            raise spice.SimulationError(f"unreadable operating point line '{line.strip()}'") from error
        if not math.isfinite(voltages[name]):
            raise spice.SimulationError(f"operating point of {name} is not finite")
    if not voltages:
        raise spice.SimulationError("no node voltages in the operating point")
    return voltages


def nodesets(voltages):
    items = [f"v({name})={value:.9g}" for name, value in voltages.items()]
    return "\n".join(".nodeset " + " ".join(items[i:i + NODESETS_A_LINE])
                     for i in range(0, len(items), NODESETS_A_LINE))


def response_body(folder, start=""):
    probes = " ".join(f"v({node})" for node in RESPONSE_NODES)
    lines = [RESPONSE_OPTIONS, start, ".param code=0", ".control", "set num_threads=1"]
    for code in range(CODES):
        lines += [f"alterparam code={code}", "reset",
                  f"ac dec {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}",
                  f"wrdata {pathlib.Path(folder).resolve() / f'code{code:02d}.dat'} {probes}"]
    lines.append(".endc")
    return "\n".join(lines)


def read_response(path):
    """Frequencies and the response vectors of one code file, checked for a held phase 1."""
    rows = spice.read_wrdata(path, len(RESPONSE_NODES) + 1, complex_values=True)
    frequencies = np.array([row[0] for row in rows], dtype=float)
    vectors = np.array([row[1:] for row in rows], dtype=complex).T
    check_response(frequencies, vectors, path)
    return frequencies, vectors


def check_response(frequencies, vectors, where="response"):
    decades = math.log10(SWEEP_STOP / SWEEP_START)
    if len(frequencies) < SWEEP_POINTS * decades:
        raise spice.SimulationError(f"{where}: {len(frequencies)} points, expected {SWEEP_POINTS} a decade")
    if not (math.isclose(frequencies[0], SWEEP_START, rel_tol=1e-6)
            and math.isclose(frequencies[-1], SWEEP_STOP, rel_tol=1e-6)):
        raise spice.SimulationError(f"{where}: sweep runs {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    if not np.all(np.isfinite(vectors)):
        raise spice.SimulationError(f"{where}: a value is not finite")
    # In phase 1 MN follows INN, which carries minus half of the input.
    mn = vectors[RESPONSE_NODES.index("xdut.xcore.mn")][0]
    if not (-0.6 < mn.real < -0.4):
        raise spice.SimulationError(f"{where}: MN at {frequencies[0]:g} Hz is {mn.real:.3f}, not phase 1")

    # stage 2 and the inverter pass the band at unity near DC
    s1, s2, s2b = (vectors[RESPONSE_NODES.index(node)][0] for node in ("xdut.s1", "xdut.s2", "xdut.s2b"))
    if abs(s2 - s1) > 0.1 * abs(s1) or abs(s2b + s2) > 0.1 * abs(s1):
        raise spice.SimulationError(f"{where}: S2 {s2.real:.3f} and S2B {s2b.real:.3f} do not follow S1 "
                                    f"{s1.real:.3f} at {frequencies[0]:g} Hz")


def responses(corner, folder, name, overrides):
    """Held-phase AC of every trim code into folder/codeNN.dat, the codes in one ngspice run.

    Each code needs its own operating point, and from the latch's nodesets alone it takes
    gmin stepping over a thousand iterations (about 1 s at -40 C). A first run finds the
    operating point of code 0, and every node starts from it in the second, where each code
    then converges in some 15 iterations."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runs = folder.parent / "runs"
    first = [RESPONSE_OPTIONS, ".control", "set num_threads=1", "op", "print all > voltages.txt", ".endc"]
    deck = macro_deck(f"operating point {name}", corner, "\n".join(first), overrides, code=0, hold=1)
    run = spice.run(deck, runs / f"{name}_op")
    check_operating_point(run)
    voltages = node_voltages((run / "voltages.txt").read_text())
    for stale in folder.glob("code*.dat"):
        stale.unlink()
    deck = macro_deck(f"held responses {name}", corner, response_body(folder, nodesets(voltages)), overrides,
                      code="{code}", hold=1)
    run = spice.run(deck, runs / name)
    check_operating_point(run)
    for code in range(CODES):
        read_response(folder / f"code{code:02d}.dat")


def corner_and_tester(corner, folder, passives=None, log=print):
    """corner/ at the corner's condition and tester/ at the trim condition, same process and
    passives. When the two conditions are the same, tester/ is a copy of corner/."""
    folder = pathlib.Path(folder)
    passives = passives or {}
    at_tester = dict(passives, **TESTER)
    responses(corner, folder / "corner", "corner", passives)
    log(f"{folder / 'corner'}: held responses written")
    if condition(corner, **passives) == condition(corner, **at_tester):
        shutil.copytree(folder / "corner", folder / "tester", dirs_exist_ok=True)
    else:
        responses(corner, folder / "tester", "tester", at_tester)
    log(f"{folder / 'tester'}: held responses written")


# ota1 open loop

OTA1_BODY = """\
VDDA VDD 0 {vdd}
IREF VBP 0 1u
XBU VBP VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1
VCM CM 0 {vdd/2}
VIN PLUS CM dc 0 ac 1
RFB OUT MINUS 1G
CFB MINUS CM 1
XOTA PLUS MINUS OUT VBP VDD 0 ota1
CL OUT 0 2p
.control
set num_threads=1
ac dec 40 1 1g
wrdata gain.dat v(out)
noise v(out) vin dec 40 1 10meg
setplot noise1
wrdata noise.dat inoise_spectrum
.endc"""


def gain_bandwidth(frequencies, gain, at=GBW_POINT):
    """Gain times frequency at a point of the single-pole slope (log-log interpolation)."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    if len(frequencies) < 2 or frequencies.shape != magnitude.shape:
        raise measure.MeasurementError("gain must be as long as the frequencies")
    if not (np.all(np.isfinite(magnitude)) and np.all(magnitude > 0)):
        raise measure.MeasurementError("gain holds a value that is not positive and finite")
    return float(measure.interpolate_log(frequencies, magnitude, at)) * at


def noise_corner(frequencies, density, reference=WHITE_REFERENCE):
    """White density at the reference frequency, and the 1/f corner below it: the highest
    frequency where the density squared reaches twice the white level."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequencies) < 2 or frequencies.shape != density.shape:
        raise measure.MeasurementError("density must be as long as the frequencies")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise measure.MeasurementError("density holds a value that is not positive and finite")
    white = float(measure.interpolate_log(frequencies, density, reference))
    level = 2 * white ** 2
    power = density ** 2
    above = np.nonzero((frequencies < reference) & (power >= level))[0]
    if len(above) == 0:
        raise measure.MeasurementError("the sweep does not reach the 1/f corner")
    i = above[-1]
    if i + 1 >= len(frequencies):
        raise measure.MeasurementError("the 1/f corner lies at the sweep's end")
    fraction = math.log(level / power[i]) / math.log(power[i + 1] / power[i])
    corner = math.exp(math.log(frequencies[i]) + fraction * math.log(frequencies[i + 1] / frequencies[i]))
    return white, corner


def ota1_open(corner, workdir):
    """White input noise (V/rtHz), 1/f corner, gain-bandwidth into 2 pF and DC gain (dB).

    The gain-bandwidth is read on the single-pole slope at 1 MHz. The second pole sits near the
    unity crossing, so the crossing itself reads about a third lower."""
    run = spice.run(block_deck("ota1 open loop", corner, OTA1_BODY, {}), workdir)
    check_operating_point(run)
    rows = spice.read_wrdata(run / "gain.dat", 2, complex_values=True)
    frequencies = np.array([row[0] for row in rows], dtype=float)
    gain = np.array([row[1] for row in rows], dtype=complex)
    rows = spice.read_wrdata(run / "noise.dat", 2)
    white, corner_hz = noise_corner([row[0] for row in rows], [row[1] for row in rows])
    if frequencies[0] > 10:
        raise measure.MeasurementError("the AC sweep starts above 10 Hz")
    return {"white": white, "corner_hz": corner_hz, "gbw_hz": gain_bandwidth(frequencies, gain),
            "gain_db": 20 * math.log10(abs(gain[0]))}


# modin switch in phase 1

SWITCH_BODY = """\
VDD VDD 0 {vdd}
VBRIDGE BRIDGE 0 {vdd/2}
RLEGP BRIDGE INP 5k
RLEGN BRIDGE INN 5k
VCLK CLKS 0 {vdd}
RCLK CLKS CLK 1k
XMODIN INP INN MP MN CLK P1 P1B P2 P2B VDD 0 modin
""" + bench.latch_start("xmodin", 1) + """
ITEST MN MP 1u
.control
set num_threads=1
op
let ron_p = (v(mp) - v(inp))/1u
let ron_n = (v(inn) - v(mn))/1u
let phase = v(p1) - v(p2)
echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"
echo "phase_v = $&phase"
.endc"""


def switch_ohm(corner, workdir, vdd):
    """Mean on-resistance of the two phase-1 switches, from a DC run held in phase 1."""
    run = spice.run(block_deck("modin switch held in phase 1", corner, SWITCH_BODY, {}), workdir)
    values = spice.figures(check_operating_point(run), ["ron_p_ohm", "ron_n_ohm", "phase_v"])
    if values["phase_v"] < vdd / 2:
        raise spice.SimulationError(f"{run}: modin is not in phase 1 (P1 - P2 = {values['phase_v']:.3f} V)")
    for name in ("ron_p_ohm", "ron_n_ohm"):
        if values[name] <= 0:
            raise spice.SimulationError(f"{run}: {name} = {values[name]:g} is not positive")
    return (values["ron_p_ohm"] + values["ron_n_ohm"]) / 2


# modin clock edges: injected charge and non-overlap gap

def edge_copy(suffix, clock):
    """modin with its bridge legs, stage-1 input stand-in, demod on the phases and the wire
    loads of the macro. Node names take the suffix."""
    s = suffix
    return f"""\
VLP{s} CM LEGP{s} 0
VLN{s} CM LEGN{s} 0
RLEGP{s} LEGP{s} INP{s} {LEG:g}
RLEGN{s} LEGN{s} INN{s} {LEG:g}
VCLK{s} CLKS{s} 0 {clock}
RCLK{s} CLKS{s} CLK{s} 1k
XMODIN{s} INP{s} INN{s} MP{s} MN{s} CLK{s} P1{s} P1B{s} P2{s} P2B{s} VDD 0 modin
{bench.latch_start(f"xmodin{s}", 1)}
RLOADA{s} MP{s} LOADA{s} 12k
CLOADA{s} LOADA{s} MN{s} 30p
RLOADB{s} MP{s} LOADB{s} 100k
CLOADB{s} LOADB{s} MN{s} 10p
XDEMOD{s} DCM DCM DOP{s} DON{s} P1{s} P1B{s} P2{s} P2B{s} VDD 0 demod
RDOP{s} DOP{s} 0 1g
RDON{s} DON{s} 0 1g
Cw_INP{s} INP{s} 0 20f
Cw_INN{s} INN{s} 0 20f
Cw_CLK{s} CLK{s} 0 20f
Cw_MP{s} MP{s} 0 20f
Cw_MN{s} MN{s} 0 20f
Cw_P1{s} P1{s} 0 30f
Cw_P1B{s} P1B{s} 0 30f
Cw_P2{s} P2{s} 0 30f
Cw_P2B{s} P2B{s} 0 30f"""


def edge_body():
    falling = f"pwl(0 {{vdd}} {EDGE_FALL:g} {{vdd}} {EDGE_FALL + 5e-9:g} 0 {EDGE_RISE:g} 0 {EDGE_RISE + 5e-9:g} {{vdd}})"
    saves = "i(vlp) i(vln) i(vlph) i(vlnh) v(p1) v(p2)"
    # The demodulator's switches inject charge too, so they hang on their own common mode
    # and not on the bridge's.
    return f"""\
VDD VDD 0 {{vdd}}
VCM CM 0 {{vdd/2}}
VDCM DCM 0 {{vdd/2}}
{edge_copy("", falling)}
{edge_copy("H", "{vdd}")}
{spice.TRANSIENT_OPTIONS[1]}
.control
set num_threads=1
save {saves}
tran 50p {EDGE_STOP:g} 0 100p
wrdata edge.dat {saves}
.endc"""


def crossing(times, values, level, rising, after):
    """First time after 'after' where values cross level in the given direction (linear)."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or len(times) < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("waveform must be two finite equal arrays")
    below = values < level
    if rising:
        found = np.nonzero(below[:-1] & ~below[1:] & (times[1:] > after))[0]
    else:
        found = np.nonzero(~below[:-1] & below[1:] & (times[1:] > after))[0]
    for i in found:
        time = times[i] + (level - values[i]) * (times[i + 1] - times[i]) / (values[i + 1] - values[i])
        if time > after:
            return float(time)
    raise measure.MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def phase_gaps(times, p1, p2, level, after):
    """Non-overlap gaps: P1 falling to P2 rising, then P2 falling to P1 rising."""
    p1_down = crossing(times, p1, level, False, after)
    p2_up = crossing(times, p2, level, True, p1_down)
    p2_down = crossing(times, p2, level, False, p2_up)
    p1_up = crossing(times, p1, level, True, p2_down)
    return p2_up - p1_down, p1_up - p2_down


def window_integral(times, values, start, stop):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("waveform must be two finite equal arrays")
    if not (times[0] <= start < stop <= times[-1]):
        raise measure.MeasurementError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, times, values), grid))


def pushed_charge(times, legs, held_legs, start, stop):
    """Charge pushed out through the legs over the window, mean of the legs, less the same
    window of the held copy. Leg currents flow from the bridge into the macro."""
    switching = np.mean([window_integral(times, leg, start, stop) for leg in legs])
    held = np.mean([window_integral(times, leg, start, stop) for leg in held_legs])
    return -(switching - held)


def modin_edges(corner, workdir, overrides, vdd):
    """Charge (C) that one switch pushes at its turn-off, and the mean non-overlap gap (s).

    The clock falls once. The window runs from the start of that edge until P2 crosses VDD/2,
    so the phase-2 switches are still off. The switch and its dummies are alike at both ends,
    so the charge pushed into MP is taken as the charge the INP and INN legs carry away."""
    run = spice.run(block_deck("modin clock edges", corner, edge_body(), overrides), workdir)
    check_operating_point(run)
    columns = np.array(spice.read_wrdata(run / "edge.dat", 7)).T
    times, legp, legn, legp_held, legn_held, p1, p2 = columns
    gaps = phase_gaps(times, p1, p2, vdd / 2, EDGE_FALL)
    p2_up = crossing(times, p2, vdd / 2, True, EDGE_FALL)
    charge = pushed_charge(times, [legp, legn], [legp_held, legn_held], EDGE_FALL, p2_up)
    return charge, float(np.mean(gaps))


# Whole block run

def temperature_label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def write_figures(path, figures):
    missing = [key for key in KEYS if key not in figures]
    if missing:
        raise spice.SimulationError(f"block figures missing: {', '.join(missing)}")
    lines = []
    for key in KEYS:
        value = float(figures[key])
        if not math.isfinite(value):
            raise spice.SimulationError(f"block figure {key} is not finite")
        lines.append(f"{key} = {value:.6g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def simulate(corner, folder, log=print):
    """Every block simulation of the model at the corner into folder; returns the figures."""
    folder = pathlib.Path(folder)
    runs = folder / "runs"
    own = condition(corner)
    rscale, cscale = passive_scales(own["res"], own["cap"])
    figures = {"temp": own["temp"], "vdd": own["vdd"], "rscale": rscale, "cscale": cscale}

    corner_and_tester(corner, folder, log=log)

    ota1 = ota1_open(corner, runs / "ota1")
    figures.update(ota1_white_nv=ota1["white"] * 1e9, ota1_corner_hz=ota1["corner_hz"],
                   ota1_gbw_hz=ota1["gbw_hz"], ota1_gain_db=ota1["gain_db"])
    figures["switch_ohm"] = switch_ohm(corner, runs / "switch", own["vdd"])

    temps = list(CHARGE_TEMPS)
    if own["temp"] not in temps:
        temps.append(own["temp"])
    for temp in temps:
        overrides = {} if temp == own["temp"] else {"temp": temp}
        label = temperature_label(temp)
        charge, gap = modin_edges(corner, runs / f"edges_{label}", overrides, own["vdd"])
        if temp in CHARGE_TEMPS:
            figures[f"charge_fc_{label}"] = charge * 1e15
        if temp == own["temp"]:
            figures["dead_time_ns"] = gap * 1e9
        log(f"modin edges at {temp:g} C: charge {charge * 1e15:.3f} fC, gap {gap * 1e9:.3f} ns")

    write_figures(folder / "blocks.txt", figures)
    return figures


def simulate_passives(corner, folder, res, cap, log=print):
    """corner/ and tester/ only, at the corner's process, temperature and supply with the
    given rppd and cap_cmim keys; returns their scale factors."""
    corner_and_tester(corner, folder, passives={"res": res, "cap": cap}, log=log)
    return passive_scales(res, cap)
