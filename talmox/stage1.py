"""Stage 1 as a nodal network of ideal elements, with the bridge legs and a one- or two-pole ota1.

Nodes are referred to the bridge's common mode. The source is the differential input vin,
applied as plus and minus vin/2 behind each leg. Each element that would go to ground returns
to MN, and the gain divider is capacitive with a large resistor across its feedback unit.
"""

import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHOP = 210e3
FOLDING = math.sqrt(math.pi ** 2 / 8)

# node order, then the taps of the divider's DC path
MP, X, P, M, OUT, MN = range(6)
SECTIONS = 6
NODES = 6 + SECTIONS - 1

# the multiple-feedback band-pass has no ladder, so RO's far end takes the first tap
Y = 6


@dataclasses.dataclass
class Network:
    r1: float = 10e3            # on-chip input resistor
    r2: float = 80e3            # plus-input return to MN
    r3: float = 80e3            # feedback from the output to X
    c1: float = 8.42e-12        # shunt, X to MN, code 0
    c2: float = 15.3e-12        # series, X to P, code 0
    k: float = 7.0              # capacitive gain divider
    cf: float = 4.25e-12        # divider's feedback unit
    rd: float = 3e6             # DC path across the feedback unit
    rd_parasitic: float = 92e-15  # rppd's own capacitance to the substrate, each of six sections
    leg: float = 5e3            # bridge leg, off chip
    switch: float = 0.24e3      # modulator switch on-resistance
    cin: float = 0.0            # ota1's input capacitance, P to M
    gbw: float = 43.5e6         # ota1 gain-bandwidth, Hz
    a0: float = 1e5             # ota1 DC gain
    p2: float = math.inf        # ota1's second pole in its stage-1 load, Hz
    en: float = 9.45e-9         # ota1 input noise at the chop frequency, V/rtHz
    temp: float = 27.0          # Celsius
    rscale: float = 1.0         # rppd corner
    cscale: float = 1.0         # cap_cmim corner
    trim: float = 1.0           # factor on both filter capacitors
    tc1: float = 0.0            # rppd's first-order temperature coefficient on the element values, 1/K

    def conductances(self, s):
        """Two-terminal elements as (node, node or None for a source, admittance array)."""
        r = self.rscale * (1 + self.tc1 * (self.temp - 27))
        c = self.cscale
        cg = (self.k - 1) * self.cf
        return [
            (MP, None, np.full_like(s, 1 / (self.leg + self.switch))),
            (MN, None, np.full_like(s, 1 / (self.leg + self.switch))),
            (MP, X, np.full_like(s, 1 / (self.r1 * r))),
            (X, OUT, np.full_like(s, 1 / (self.r3 * r))),
            (X, MN, s * self.c1 * c * self.trim),
            (X, P, s * self.c2 * c * self.trim),
            (P, MN, np.full_like(s, 1 / (self.r2 * r))),
            (OUT, M, s * self.cf * c),
            (M, MN, s * cg * c),
            (P, M, s * self.cin),
        ] + self.dc_path(s)

    def dc_path(self, s):
        """The divider's DC resistor as a ladder: its rppd sections are long enough that
        their capacitance to the substrate matters at the chop frequency."""
        taps = [OUT] + list(range(6, NODES)) + [M]
        g = SECTIONS / (self.rd * self.rscale * (1 + self.tc1 * (self.temp - 27)))
        elements = []
        for a, b in zip(taps, taps[1:]):
            elements.append((a, b, np.full_like(s, g)))
            for node in (a, b):
                if node not in (OUT, M):
                    elements.append((node, None, s * self.rd_parasitic / 2))
        elements.append((M, None, s * self.rd_parasitic / 2))
        return elements

    def matrix(self, frequency):
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        s = 2j * np.pi * frequency
        a = admittance(self, frequency)

        # ota1 forces OUT = A(s) (P - M), so its row is that equation and not a node sum
        gain = self.a0 / (1 + s * self.a0 / (2 * np.pi * self.gbw)) / (1 + s / (2 * np.pi * self.p2))
        a[:, OUT, :] = 0
        a[:, OUT, OUT] = 1
        a[:, OUT, P] = -gain
        a[:, OUT, M] = gain
        return a, gain

    def solve(self, frequency, excitations):
        """Node voltages for each excitation vector (frequencies x nodes)."""
        a, _ = self.matrix(frequency)
        return np.linalg.solve(a, excitations)

    def output_node(self):
        """The node that drives stage 2 (S1)."""
        return OUT

    def response(self, frequency):
        """(S1 - MN) / vin and S1 / vin over frequency."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        drive = np.zeros((len(frequency), NODES, 1), dtype=complex)
        g = 1 / (self.leg + self.switch)
        drive[:, MP, 0] = 0.5 * g
        drive[:, MN, 0] = -0.5 * g
        v = self.solve(frequency, drive)[:, :, 0]
        s1 = self.output_node()
        return v[:, s1] - v[:, MN], v[:, s1]

    def noise_sources(self):
        """(name, excitation builder, one-sided density) of each source, in A^2/Hz or V^2/Hz."""
        kt4 = 4 * BOLTZMANN * (self.temp + 273.15)
        r = self.rscale
        tc = 1 + 170e-6 * (self.temp - 27)
        sources = [
            ("bridge and switches", (MP, None), kt4 / (self.leg + self.switch)),
            ("bridge and switches", (MN, None), kt4 / (self.leg + self.switch)),
            ("R1", (MP, X), kt4 / (self.r1 * r * tc)),
            ("R3", (X, OUT), kt4 / (self.r3 * r * tc)),
            ("R2", (P, MN), kt4 / (self.r2 * r * tc)),
        ]
        taps = [OUT] + list(range(6, NODES)) + [M]
        sources += [("divider DC path", (a, b), kt4 * SECTIONS / (self.rd * r * tc))
                    for a, b in zip(taps, taps[1:])]
        return sources

    def noise(self, frequency=CHOP):
        """Output noise density at S1 by group, V/rtHz, at one frequency."""
        a, gain = self.matrix(frequency)
        s1 = self.output_node()
        shares = {}
        for name, (node_a, node_b), density in self.noise_sources():
            drive = np.zeros((1, NODES, 1), dtype=complex)
            drive[0, node_a, 0] = 1
            if node_b is not None:
                drive[0, node_b, 0] = -1
            v = np.linalg.solve(a, drive)[0, :, 0]
            shares[name] = shares.get(name, 0) + abs(v[s1]) ** 2 * density
        drive = np.zeros((1, NODES, 1), dtype=complex)
        drive[0, OUT, 0] = -gain[0]
        v = np.linalg.solve(a, drive)[0, :, 0]
        shares["ota1"] = abs(v[s1]) ** 2 * self.en ** 2
        return {name: math.sqrt(power) for name, power in shares.items()}


def golden_peak(value, low, high, steps=60):
    """Factor between low and high where value(factor) peaks (golden-section search in log)."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = math.log(low), math.log(high)
    for _ in range(steps):
        c = b - ratio * (b - a)
        d = a + ratio * (b - a)
        if value(math.exp(c)) > value(math.exp(d)):
            b = d
        else:
            a = c
    return math.exp((a + b) / 2)


def trimmed(network, low=0.5, high=2.0, steps=60):
    """The network with its capacitor factor at the peak of |S1 - MN| at the chop frequency
    (a golden-section search, as a continuous trim)."""
    def gain(factor):
        return abs(dataclasses.replace(network, trim=factor).response(CHOP)[0][0])

    return dataclasses.replace(network, trim=golden_peak(gain, low, high, steps))


def band(network, start=50e3, stop=1e6, points=800):
    """Centre, peak |S1 - MN| and Q from the -3 dB points."""
    frequency = np.geomspace(start, stop, points)
    h = abs(network.response(frequency)[0])
    peak = int(np.argmax(h))
    half = h[peak] / math.sqrt(2)
    below = np.nonzero(h[:peak] < half)[0]
    above = np.nonzero(h[peak:] < half)[0]
    if not len(below) or not len(above):
        return frequency[peak], h[peak], math.inf
    low = frequency[below[-1]]
    high = frequency[peak + above[0]]
    centre = math.sqrt(low * high)
    return centre, h[peak], centre / (high - low)


def input_noise(network, later=3e-9):
    """Input-referred white noise at the chop frequency, V/rtHz, and the shares by group."""
    shares = network.noise()
    gain = abs(network.response(CHOP)[1][0])
    referred = {name: value / gain for name, value in shares.items()}
    total = math.sqrt(sum(value ** 2 for value in referred.values()) + later ** 2)
    return total * FOLDING, referred


def admittance(network, frequency):
    """Nodal admittance of the passive network alone (frequencies x nodes x nodes), the bridge
    at rest and ota1's output open."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s = 2j * np.pi * frequency
    a = np.zeros((len(s), NODES, NODES), dtype=complex)
    for node_a, node_b, y in network.conductances(s):
        a[:, node_a, node_a] += y
        if node_b is not None:
            a[:, node_b, node_b] += y
            a[:, node_a, node_b] -= y
            a[:, node_b, node_a] -= y
    return a


def load_impedance(network, frequency=CHOP):
    """Impedance that ota1's output drives, from OUT to the bridge's common mode."""
    a = admittance(network, frequency)
    drive = np.zeros((a.shape[0], NODES, 1), dtype=complex)
    drive[:, OUT, 0] = 1.0
    return np.linalg.solve(a, drive)[:, OUT, 0]


def feedback_factor(network, frequency=CHOP):
    """Share of ota1's output that the network returns to its input, M - P with OUT driven
    at 1 V and the bridge at rest. It is 1/K for the Sallen-Key with an ideal divider."""
    a = admittance(network, frequency)
    drive = np.zeros((a.shape[0], NODES, 1), dtype=complex)
    a[:, OUT, :] = 0
    a[:, OUT, OUT] = 1
    drive[:, OUT, 0] = 1.0
    v = np.linalg.solve(a, drive)[:, :, 0]
    return v[:, M] - v[:, P]


def natural(network):
    """Natural frequency (Hz) and Q of the complex pole pair nearest the chop frequency."""
    found = [p for p in poles(network) if p.imag > 0]
    if not found:
        raise ValueError("the network has no complex pole pair")
    pole = min(found, key=lambda p: abs(abs(p) - 2 * np.pi * CHOP))
    return float(abs(pole) / (2 * np.pi)), float(-abs(pole) / (2 * pole.real))


def centre_pull(network, gbw=None):
    """Fractional fall of the natural frequency from an ideal ota1 to one of gain-bandwidth
    gbw (the network's own when not given), at the same trim."""
    ideal = dataclasses.replace(network, gbw=1e15, a0=1e12)
    real = network if gbw is None else dataclasses.replace(network, gbw=gbw)
    return 1 - natural(real)[0] / natural(ideal)[0]


def needed_gbw(network, pull=0.05, low=1e6, high=1e10):
    """Gain-bandwidth at which the natural frequency falls by pull from its ideal value."""
    if centre_pull(network, high) >= pull or centre_pull(network, low) <= pull:
        raise ValueError(f"the pull does not cross {pull:.3g} between {low:g} and {high:g} Hz")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if centre_pull(network, middle) > pull:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def demodulated(network, phase=0.0):
    """In-phase part of S1 / vin at the chop frequency after a later phase shift (rad), which
    is what a square-wave demodulator keeps of the fundamental."""
    return float((network.response(CHOP)[1][0] * np.exp(1j * phase)).real)


def tester_trimmed(network, phase=0.0, low=0.5, high=2.0, steps=60):
    """The network with its capacitor factor where the demodulated output peaks, as the
    tester's search finds it (continuous here)."""
    def output(factor):
        return demodulated(dataclasses.replace(network, trim=factor), phase)

    return dataclasses.replace(network, trim=golden_peak(output, low, high, steps))


@dataclasses.dataclass
class MultipleFeedback(Network):
    """Multiple-feedback band-pass around ota1 with the same nodes: R1 (after the leg) from MP
    to X, R2 from X to MN, C1 from X to M, C2 from X to Y, R3 from M to Y, and RO from ota1's
    output OUT to Y, which is S1. Y is OUT itself when RO is 0. ota1's plus input P returns to MN,
    directly when k is infinite, else through a capacitive divider from OUT (cf over
    (k - 1) cf, with rd across the lower part) that adds positive feedback of 1/k
    (Deliyannis-Friend). Each trim code adds c1_unit to C1 and c2_unit to C2."""

    r2: float = math.inf
    r3: float = 200e3
    c1: float = 20e-12
    c2: float = 20e-12
    k: float = math.inf
    ro: float = 0.0
    c1_unit: float = 0.0
    c2_unit: float = 0.0
    code: int = 0

    def __post_init__(self):
        if not self.ro >= 0:
            raise ValueError(f"RO of {self.ro!r} ohm is not zero or positive")
        if self.code not in range(16):
            raise ValueError(f"trim code {self.code!r} is not one of 0 to 15")

    def values(self):
        return self.rscale * (1 + self.tc1 * (self.temp - 27)), self.cscale

    def feedback_node(self):
        return OUT if self.ro == 0 else Y

    def output_node(self):
        return self.feedback_node()

    def conductances(self, s):
        r, c = self.values()
        y = self.feedback_node()
        c1 = (self.c1 + self.code * self.c1_unit) * c * self.trim
        c2 = (self.c2 + self.code * self.c2_unit) * c * self.trim
        elements = [
            (MP, None, np.full_like(s, 1 / (self.leg + self.switch))),
            (MN, None, np.full_like(s, 1 / (self.leg + self.switch))),
            (MP, X, np.full_like(s, 1 / (self.r1 * r))),
            (X, MN, np.full_like(s, 1 / (self.r2 * r))),
            (X, M, s * c1),
            (X, y, s * c2),
            (M, y, np.full_like(s, 1 / (self.r3 * r))),
            (P, M, s * self.cin),
        ]
        if y != OUT:
            elements.append((OUT, y, np.full_like(s, 1 / (self.ro * r))))
        if math.isinf(self.k):
            elements.append((P, MN, np.full_like(s, 1e3)))
        else:
            elements += [(OUT, P, s * self.cf * c), (P, MN, s * (self.k - 1) * self.cf * c),
                         (P, MN, np.full_like(s, 1 / (self.rd * r)))]

        # the divider's ladder taps are not used here
        elements += [(node, None, np.full_like(s, 1.0)) for node in range(6, NODES) if node != y]
        return elements

    def noise_sources(self):
        kt4 = 4 * BOLTZMANN * (self.temp + 273.15)
        r = self.rscale * (1 + 170e-6 * (self.temp - 27))
        y = self.feedback_node()
        sources = [
            ("bridge and switches", (MP, None), kt4 / (self.leg + self.switch)),
            ("bridge and switches", (MN, None), kt4 / (self.leg + self.switch)),
            ("R1", (MP, X), kt4 / (self.r1 * r)),
            ("R2", (X, MN), kt4 / (self.r2 * r)),
            ("R3", (M, y), kt4 / (self.r3 * r)),
        ]
        if y != OUT:
            sources.append(("RO", (OUT, y), kt4 / (self.ro * r)))
        if not math.isinf(self.k):
            sources.append(("divider DC path", (P, MN), kt4 / (self.rd * r)))
        return sources


# stage1_mfb as built (its netlist, code 0, and the trimbank's units on each capacitor)
BUILT_MULTIPLE_FEEDBACK = MultipleFeedback(r1=6e3, r3=425e3, ro=12e3, c1=10.11e-12, c2=5.54e-12,
                                           c1_unit=0.634e-12, c2_unit=0.349e-12)


def poles(network):
    """Natural frequencies (rad/s) of the network with a single-pole ota1, from G + sC."""
    if not math.isinf(network.p2):
        raise ValueError("poles() takes a single-pole ota1 only")
    g = admittance(network, 0.0)[0]
    c = (admittance(network, 1 / (2 * np.pi))[0] - g) / 1j
    tau = network.a0 / (2 * np.pi * network.gbw)

    # ota1's row: (1 + s tau) OUT = a0 (P - M)
    g[OUT, :] = 0
    g[OUT, OUT] = 1
    g[OUT, P] = -network.a0
    g[OUT, M] = network.a0
    c[OUT, :] = 0
    c[OUT, OUT] = tau
    inverse = np.linalg.eigvals(-np.linalg.solve(g, c))
    inverse = inverse[np.abs(inverse) > 1e-15 * np.max(np.abs(inverse))]
    return 1 / inverse


def stable(network):
    return bool(np.all(poles(network).real < 0))
