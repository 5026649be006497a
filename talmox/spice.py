"""Running ngspice and reading what it prints."""

import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "talmox.limits.toml"
LEAVES = ["modin", "ota1", "trimbank", "ota2", "demod", "lpf", "bias", "stage1_mfb_network",
          "stage2_mfb_network", "inverter_network"]
PARENTS = ["stage1", "stage1_mfb", "stage2", "stage2_mfb", "inverter", "talmox", "talmox_mfb"]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE_MARKS = (
    "timestep too small",
    "simulation(s) aborted",
    "no such vector",
    "measure failed",
    "fatal error",
    "error on line",
    "could not find",
    "unknown subckt",
    "cannot recover",
)


class SimulationError(RuntimeError):
    pass


def corners():
    """Sign-off corners from the locked limits, then the crossing corners of the project's own
    configurations, so that a crossing can be named locally as well as under signoff. Both
    variants' crossings may name a corner, but only with the same entries."""
    found = {}
    for path in (LIMITS, ROOT / "signoff" / "crossings.toml", ROOT / "signoff" / "crossings_mfb.toml"):
        with open(path, "rb") as handle:
            for entry in tomllib.load(handle)["corner"]:
                if entry["name"] in found and found[entry["name"]] != entry:
                    raise SimulationError(f"{path.name}: corner {entry['name']} is named twice, "
                                          f"with other entries")
                found[entry["name"]] = entry
    return found


def models_dir():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    path = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SimulationError(f"no ngspice models under {path}")
    return path


def header(corner="tt", **overrides):
    """Model and corner lines: signoff's own header when one is given, else ours. Keywords
    (process, res, cap, temp, vdd) replace the corner's own entries."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and not overrides and os.environ.get("SIGNOFF_CORNER", corner) == corner:
        return f".include {given}"
    entry = dict(corners()[corner], **overrides)
    process = entry["process"]
    res = {"typ": "typ"}.get(entry.get("res", "typ"), entry.get("res", "typ"))
    cap = entry.get("cap", "typ")
    hbt = entry.get("hbt", "typ")
    diode = process if process in ("tt", "ss", "ff") else "tt"
    models = models_dir() / "models"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    return "\n".join(lines)


def netlist():
    """Include lines for every block: the netlist signoff gives, the schematic of each leaf
    that it does not define, then the parents.

    A configuration of one drawn block gives only that block's extraction, and the rest of
    the chain is simulated from its schematics."""
    given = os.environ.get("SIGNOFF_NETLIST")
    lines = []
    defined = set()
    if given:
        path = pathlib.Path(given)
        if not path.is_file():
            raise SimulationError(f"SIGNOFF_NETLIST names no file: {given}")
        defined = {match.group(1).lower() for match in
                   re.finditer(r"^\s*\.subckt\s+(\S+)", path.read_text(), re.IGNORECASE | re.MULTILINE)}
        lines.append(f".include {path}")
    lines += [f".include {ROOT / 'spice' / leaf}.spice" for leaf in LEAVES if leaf not in defined]
    lines += [f".include {ROOT / 'spice' / parent}.spice" for parent in PARENTS]
    return "\n".join(lines)


def definition(name):
    """Device lines of one leaf's subcircuit as simulated: from the netlist signoff gives when it
    defines the leaf, else from the leaf's schematic. Continuation lines are joined."""
    given = os.environ.get("SIGNOFF_NETLIST")
    sources = [pathlib.Path(given)] if given else []
    sources.append(ROOT / "spice" / f"{name}.spice")
    for path in sources:
        if not path.is_file():
            raise SimulationError(f"no netlist {path}")
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        inside = None
        for line in lines:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
                inside = []
            elif words and words[0].lower() == ".ends" and inside is not None:
                return inside
            elif inside is not None and words and not words[0].startswith("*"):
                inside.append(line)
    raise SimulationError(f"no subcircuit {name} in {', '.join(str(path) for path in sources)}")


def check_operating_point(log, where):
    """Fail when gmin and source stepping found no operating point and ngspice fell back on a
    transient one, which can leave a stage dead or modin's latch half-way while ngspice
    carries on. Returns the log's text."""
    if not pathlib.Path(log).is_file():
        raise SimulationError(f"{where}: no ngspice log {log}")
    text = pathlib.Path(log).read_text()
    lowered = text.lower()
    if "source stepping failed" in lowered or "transient op started" in lowered:
        raise SimulationError(f"{where}: no operating point by gmin or source stepping, and ngspice "
                              f"fell back on a transient one")
    return text


def spiceinit_dir(workdir):
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given:
        return given
    osdi = models_dir() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    path = pathlib.Path(workdir)
    (path / ".spiceinit").write_text("\n".join(lines) + "\n")
    return str(path)


# Integration settings tried in turn when a bench transient stops on 'timestep too small'.
# The kit's MOS models stop like this at the chopper's clock edges, at random points in the
# run and for any one setting, so the bench moves on to the next setting and reports it.
# The first takes a charge tolerance of 1 pC. With the default 10 fC the step control chased
# the femtofarad parasitics of the extracted cells and a trim evaluation took three times as
# long, for gains that agree within 0.06%. The second keeps the default for the supply row's
# runs, which the larger tolerance put up to 4 uV off at 125 C (note on the charge tolerance).
TRANSIENT_OPTIONS = (
    ".options method=gear reltol=1e-3 rshunt=1e12 chgtol=1e-12",
    ".options method=gear reltol=1e-3 rshunt=1e12",
    ".options method=gear reltol=1e-4 rshunt=1e12",
    ".options method=trap reltol=1e-4 rshunt=1e12",
    ".options method=gear reltol=1e-4",
    ".options method=gear reltol=1e-4 rshunt=1e12 gmin=1e-11",
)


def run(deck, workdir, name="run", timeout=3600):
    """Run one deck in batch mode; return the folder. Any sign of failure raises.

    A deck whose options line is one of TRANSIENT_OPTIONS and that stops on 'timestep too
    small' is run again with each later line in turn."""
    lines = deck.splitlines()
    index = next((number for number, line in enumerate(lines) if line.strip() in TRANSIENT_OPTIONS), None)
    if index is None:
        return _run_once(deck, workdir, name, timeout)
    tried = TRANSIENT_OPTIONS[TRANSIENT_OPTIONS.index(lines[index].strip()):]
    for attempt, options in enumerate(tried):
        lines[index] = options
        try:
            return _run_once("\n".join(lines) + "\n", workdir, name, timeout)
        except SimulationError as error:
            if "timestep too small" not in str(error) or attempt == len(tried) - 1:
                raise
            print(f"{workdir}/{name}: timestep too small with '{options}', run again with "
                  f"'{tried[attempt + 1]}'", file=sys.stderr)


def _run_once(deck, workdir, name, timeout):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=spiceinit_dir(workdir))
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{workdir / name}.sp: time-out after {timeout} s") from error
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    check_log(log, f"{workdir / name}.log")
    if result.returncode != 0:
        raise SimulationError(f"{workdir / name}.log: ngspice exited {result.returncode}")
    return workdir


def check_log(text, where="ngspice output"):
    lowered = text.lower()
    for mark in FAILURE_MARKS:
        if mark in lowered:
            raise SimulationError(f"{where}: '{mark}'")
    for line in lowered.splitlines():
        if line.lstrip().startswith("error"):
            raise SimulationError(f"{where}: '{line.strip()}'")


def figures(text, names):
    """The values printed as 'name = number' for each of names; all must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"unreadable value in '{line.strip()}'") from error
            if not math.isfinite(value):
                raise SimulationError(f"value not finite in '{line.strip()}'")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"not printed: {', '.join(missing)}")
    return found


def read_wrdata(path, columns, complex_values=False):
    """Rows of an ngspice wrdata file: x, then one value a vector (complex for AC data)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"missing data file {path}")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != width * (columns - 1):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields, expected {width * (columns - 1)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: unreadable number") from error
        if complex_values:
            rows.append([values[0]] + [complex(values[i + 1], values[i + 2])
                                       for i in range(0, len(values), 3)])
        else:
            rows.append([values[0]] + values[1::2])
    if not rows:
        raise SimulationError(f"empty data file {path}")
    return rows
