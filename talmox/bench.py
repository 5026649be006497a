"""Decks around the macro for the command benches and the trim search."""

from talmox import spice

CHOP = 210e3
LEG = 5e3
FIXTURE = spice.ROOT / "benches" / "fixture.spice"

# Top levels of the two variants. Every deck of a run takes the one that its bench's command
# line names, so a variant is chosen in one place.
TOPS = ("talmox", "talmox_mfb")
top = TOPS[0]


def select(name):
    global top
    if name not in TOPS:
        raise ValueError(f"no top level {name}; the variants are {', '.join(TOPS)}")
    top = name


def deck(title, corner, body, temp=None, vdd=None, code=8, vdc=0.0, tstep=-1.0, vac1=0.0, vac2=0.0,
         f1=1e3, f2=5e3, leg=LEG, hold=0, workdir="."):
    """A whole deck: the corner's models, every block, the tester fixture and the macro."""
    lines = [title, spice.header(corner)]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines += [
        spice.netlist(),
        f".include {FIXTURE}",
        "VDD VDD 0 {vdd}",
        "VAC AC 0 dc 0 ac 1",
        f"XTEST VDD 0 INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN AC tester code={code} "
        f"vdc={vdc} tstep={tstep} vac1={vac1} f1={f1} vac2={vac2} f2={f2} leg={leg} hold={hold} fchop={CHOP}",
        f"XDUT VDD 0 INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN {top}",
        latch_start("xdut.xcore.xmodin", hold),
        body,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def latch_start(modin, hold):
    """Nodesets for modin's non-overlap latch in the phase the clock starts in (P1 when held
    high, else P2, since the clock pulse starts low).

    At -40 C and 3.3 V or more the operating point does not find the latch's state from the
    default start and falls back to a transient one, which leaves the chain off its operating
    point by up to 14 mV at MP."""
    first, second = ("{vdd}", "0") if hold else ("0", "{vdd}")
    return (f".nodeset v({modin}.latch1)={first} v({modin}.late1)={first} "
            f"v({modin}.latch2)={second} v({modin}.late2)={second}")


def transient(stop, nodes, datafile, step=10e-9, maxstep=50e-9, reltol=1e-3, precise=False):
    """Transient that writes the named nodes, at reltol 1e-3 unless asked for 1e-4, and with the
    default charge tolerance where precise. A 1 Tohm shunt on every node (under 4 pA) helps
    the solver through the clock edges; spice.run tries other settings when a run still
    stops."""
    saves = " ".join(f"v({node})" for node in nodes)
    if reltol == 1e-3:
        options = spice.TRANSIENT_OPTIONS[1 if precise else 0]
    elif reltol == 1e-4:
        options = spice.TRANSIENT_OPTIONS[2]
    else:
        raise ValueError(f"no transient settings for reltol {reltol}")
    return f"""\
{options}
.control
set num_threads=1
save {saves}
tran {step} {stop} 0 {maxstep}
wrdata {datafile} {saves}
.endc"""
