"""Nodal analysis of the linear stand-ins inside the packaged fixture.

The known answers of tests/test_benches.py come from here: the benches' fixture, written out
element by element from benches/chip.sp and benches/fixture.sp, around a stand-in written out
from its case in tests/cases, solved by modified nodal analysis in the frequency domain.
"""
import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0
KELVIN = 273.15

# package and bonds, pad and mixer
PACKAGE_L = 1e-9
PACKAGE_R = 0.5
VSS_L = 0.5e-9
VSS_R = 0.1
VSSRF_L = 0.3e-9
VSSRF_R = 0.1
PAD_C = 100e-15
MIXER_C = 150e-15
# what the benches alter for an ideal supply or ideal grounds
IDEAL_L = 1e-15
IDEAL_R = 1e-6

# the coil model: 0.4 ohm per nH at dc, and a q of 10 at 4.6 GHz from an l || r section
COIL_RDC = 0.4e9
COIL_OMEGA = 2.89027e10
COIL_Q = 10
COIL_TC = 3.5e-3
COIL_C = 2.5e-6


class Circuit:
    def __init__(self, temp=27.0):
        self.temp = temp
        self.nodes = {}
        self.resistors = []
        self.capacitors = []
        self.inductors = {}
        self.couplings = []
        self.transconductances = []
        self.sources = {}
        self.amplifiers = {}
        self.currents = {}

    def node(self, name):
        if name == "0":
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def resistor(self, a, b, ohms, kelvin=None, noisy=True):
        """kelvin is the noise temperature, the circuit's own unless given."""
        if noisy and kelvin is None:
            kelvin = self.temp + KELVIN
        self.resistors.append((self.node(a), self.node(b), ohms, kelvin if noisy else 0.0))

    def capacitor(self, a, b, farads):
        self.capacitors.append((self.node(a), self.node(b), farads))

    def inductor(self, name, a, b, henries):
        self.inductors[name] = (self.node(a), self.node(b), henries)

    def coupling(self, first, second, k):
        self.couplings.append((first, second, k))

    def transconductance(self, a, b, control_plus, control_minus, siemens):
        """Current from a through the source to b, as a SPICE g element."""
        self.transconductances.append((self.node(a), self.node(b), self.node(control_plus),
                                       self.node(control_minus), siemens))

    def source(self, name, plus, minus):
        self.sources[name] = (self.node(plus), self.node(minus))

    def amplifier(self, name, plus, minus, control_plus, control_minus, gain):
        self.amplifiers[name] = (self.node(plus), self.node(minus), self.node(control_plus),
                                 self.node(control_minus), gain)

    def current(self, name, plus, minus):
        """Current from plus through the source to minus, as a SPICE i element."""
        self.currents[name] = (self.node(plus), self.node(minus))

    def branches(self):
        return [*self.inductors, *self.sources, *self.amplifiers]

    def matrix(self, omega):
        nodes = len(self.nodes)
        branches = {name: nodes + number for number, name in enumerate(self.branches())}
        size = nodes + len(branches)
        y = np.zeros((size, size), complex)

        def stamp(a, b, admittance):
            for row, sign_row in ((a, 1), (b, -1)):
                for column, sign_column in ((a, 1), (b, -1)):
                    if row is not None and column is not None:
                        y[row, column] += sign_row * sign_column * admittance

        def branch(row, a, b):
            if a is not None:
                y[a, row] += 1
                y[row, a] += 1
            if b is not None:
                y[b, row] -= 1
                y[row, b] -= 1

        for a, b, ohms, _ in self.resistors:
            stamp(a, b, 1 / ohms)
        for a, b, farads in self.capacitors:
            stamp(a, b, 1j * omega * farads)
        for a, b, control_plus, control_minus, siemens in self.transconductances:
            for row, sign in ((a, 1), (b, -1)):
                if row is None:
                    continue
                if control_plus is not None:
                    y[row, control_plus] += sign * siemens
                if control_minus is not None:
                    y[row, control_minus] -= sign * siemens
        for name, (a, b, henries) in self.inductors.items():
            row = branches[name]
            branch(row, a, b)
            y[row, row] -= 1j * omega * henries
        for first, second, k in self.couplings:
            mutual = k * math.sqrt(self.inductors[first][2] * self.inductors[second][2])
            y[branches[first], branches[second]] -= 1j * omega * mutual
            y[branches[second], branches[first]] -= 1j * omega * mutual
        for name, (a, b) in self.sources.items():
            branch(branches[name], a, b)
        for name, (a, b, control_plus, control_minus, gain) in self.amplifiers.items():
            row = branches[name]
            branch(row, a, b)
            if control_plus is not None:
                y[row, control_plus] -= gain
            if control_minus is not None:
                y[row, control_minus] += gain
        return y, branches

    def solve(self, frequency, sources=None, currents=None):
        """Node voltages and branch currents at one frequency, 0 for dc."""
        omega = 2 * math.pi * frequency
        y, branches = self.matrix(omega)
        rhs = np.zeros(len(y), complex)
        for name, value in (sources or {}).items():
            rhs[branches[name]] = value
        for name, value in (currents or {}).items():
            a, b = self.currents[name]
            if a is not None:
                rhs[a] -= value
            if b is not None:
                rhs[b] += value
        return Solution(self, np.linalg.solve(y, rhs), branches)

    def output_noise(self, frequency, plus, minus, between=None):
        """Noise density in V^2/Hz between plus and minus, from every noisy resistor or from those
        between the two nodes named in between."""
        y, _ = self.matrix(2 * math.pi * frequency)
        select = np.zeros(len(y))
        for name, sign in ((plus, 1), (minus, -1)):
            if name != "0":
                select[self.nodes[name]] = sign
        transfer = np.linalg.solve(y.T, select)
        chosen = between and {self.node(name) for name in between}
        total = 0.0
        for a, b, ohms, kelvin in self.resistors:
            if kelvin and (not chosen or {a, b} == chosen):
                gain = (transfer[a] if a is not None else 0) - (transfer[b] if b is not None else 0)
                total += abs(gain) ** 2 * 4 * BOLTZMANN * kelvin / ohms
        return total


class Solution:
    def __init__(self, circuit, values, branches):
        self.circuit, self.values, self.branches = circuit, values, branches

    def v(self, plus, minus="0"):
        def at(name):
            return 0 if name == "0" else self.values[self.circuit.nodes[name]]
        return at(plus) - at(minus)

    def i(self, name):
        return self.values[self.branches[name]]


def coil(circuit, name, plus, minus, henries):
    """cells/hohband_coil.sp, its vss pin on the chip's vss."""
    scale = 1 + COIL_TC * (circuit.temp - 27)
    rdc = COIL_RDC * henries
    r2 = 2 * (COIL_OMEGA * henries / COIL_Q - rdc)
    l2 = r2 / COIL_OMEGA
    circuit.inductor(f"{name}.lcoil", plus, f"{name}.mid", henries - l2 / 2)
    circuit.resistor(f"{name}.mid", f"{name}.skin", rdc * scale)
    circuit.inductor(f"{name}.lskin", f"{name}.skin", minus, l2)
    circuit.resistor(f"{name}.skin", minus, r2 * scale)
    circuit.capacitor(plus, "vss", henries * COIL_C)
    circuit.capacitor(minus, "vss", henries * COIL_C)


def collector_loads(circuit):
    """probes.sp with the three coils of the stand-ins fed from vdd, and their 10 kohm on ibias."""
    for number, (henries, siemens) in enumerate([(1.5e-9, 0.5e-3), (3e-9, 0.8333e-3), (5e-9, 4.1667e-3)], 1):
        coil(circuit, f"l{number}", "vdd", f"coil{number}", henries)
        circuit.transconductance(f"coil{number}", "vss", "vdd", "vss", siemens)
        circuit.resistor(f"coil{number}", f"damp{number}", 50)
        circuit.capacitor(f"damp{number}", "vss", 1e-12)
    circuit.resistor("ibias", "vss", 10e3)


def fixture(circuit, kbond=0.0, ideal_ground=False, ideal_supply=False):
    """benches/chip.sp and the pad and mixer of benches/fixture.sp, with the supply and the pins."""
    circuit.inductor("lpkg", "sup", "pkg", IDEAL_L if ideal_supply else PACKAGE_L)
    circuit.resistor("pkg", "vdd", IDEAL_R if ideal_supply else PACKAGE_R)
    circuit.inductor("lvss", "vss", "vssbond", IDEAL_L if ideal_ground else VSS_L)
    circuit.resistor("vssbond", "0", IDEAL_R if ideal_ground else VSS_R)
    circuit.inductor("lvssrf", "vssrf", "vssrfbond", IDEAL_L if ideal_ground else VSSRF_L)
    circuit.resistor("vssrfbond", "0", IDEAL_R if ideal_ground else VSSRF_R)
    circuit.coupling("lvss", "lvssrf", max(kbond, 1e-6))
    circuit.resistor("ibias", "vss", 1e6)
    for pin in ("trim2", "trim1", "trim0"):
        circuit.resistor(f"{pin}src", pin, 1e3)
        circuit.source(f"v{pin}", f"{pin}src", "vss")
    circuit.capacitor("rfin", "vssrf", PAD_C)
    circuit.capacitor("rfout", "vss", MIXER_C)
    circuit.source("vsup", "sup", "0")
    circuit.current("iref", "vss", "ibias")


def pins(vdd=1.2, iref=50e-6, trim=4):
    """The dc values of the supply, the trim pins and the reference, as the benches set them."""
    sources = {
        "vsup": vdd,
        "vtrim2": vdd * (trim // 4),
        "vtrim1": vdd * (trim // 2 - 2 * (trim // 4)),
        "vtrim0": vdd * (trim - 2 * (trim // 2)),
    }
    return sources, {"iref": iref}


def port(circuit, number, plus, minus):
    """An ngspice port: a source behind z0, whose own resistance makes no noise."""
    circuit.resistor(f"port{number}", plus, Z0, noisy=False)
    circuit.source(f"vport{number}", f"port{number}", minus)


def s_parameters(circuit, frequency, ports):
    """S of the ports [(plus, minus), ...] that port() placed as vport1, vport2."""
    s = np.zeros((len(frequency), len(ports), len(ports)), complex)
    for index, f in enumerate(frequency):
        incident = np.zeros((len(ports), len(ports)), complex)
        reflected = np.zeros_like(incident)
        for driven in range(len(ports)):
            solution = circuit.solve(f, {f"vport{driven + 1}": 1.0})
            for number, (plus, minus) in enumerate(ports):
                voltage = solution.v(plus, minus)
                current = -solution.i(f"vport{number + 1}")
                incident[number, driven] = (voltage + Z0 * current) / 2
                reflected[number, driven] = (voltage - Z0 * current) / 2
        s[index] = reflected @ np.linalg.inv(incident)
    return s


def stability(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    b1 = 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2
    return k, b1


def db(value):
    return 20 * np.log10(np.abs(value))


# the stand-ins of tests/cases

def pad_case(circuit):
    collector_loads(circuit)
    circuit.resistor("rfin", "vssrf", 150.48)
    circuit.resistor("rfin", "rfout", 37.352)
    circuit.resistor("rfout", "vss", 150.48)


def highpass_case(circuit):
    collector_loads(circuit)
    circuit.capacitor("rfin", "rfout", 0.5e-12)


def feedback_case(circuit):
    collector_loads(circuit)
    circuit.resistor("rfin", "vssrf", 50)
    circuit.transconductance("rfout", "vss", "rfin", "vssrf", 40e-3)
    circuit.resistor("rfout", "vss", 100)
    circuit.capacitor("rfin", "rfout", 20e-15)


def gain_case(circuit):
    """The gain case, whose two tones are the sources vquiet and iground."""
    collector_loads(circuit)
    circuit.resistor("rfin", "vssrf", 50)
    circuit.amplifier("egain", "drive", "vss", "rfin", "vssrf", 10)
    circuit.source("vquiet", "drive", "rfout")
    circuit.current("iground", "vss", "vssrf")
    circuit.resistor("vdd", "lsupply", 120)
    circuit.inductor("lsupply", "lsupply", "vss", 2.4e-6)


def cubic_case(circuit):
    """The cubic case with its linear part alone, which sets the tones at rfin."""
    collector_loads(circuit)
    circuit.resistor("rfin", "vssrf", 50)
    circuit.amplifier("evss", "vss", "vssrf", "rfin", "vssrf", 1)
    circuit.amplifier("ecubic", "rfout", "vss", "rfin", "vssrf", 10)


def supply_case(coupling, filter_c=0.0):
    def build(circuit):
        collector_loads(circuit)
        circuit.resistor("rfin", "vssrf", 50)
        coupling(circuit)
        if filter_c:
            circuit.capacitor("rfout", "vss", filter_c)
    return build


def series_r1_case(circuit):
    """r1 between rfin and rfout at the kit's value near 290 K; the other named devices carry no signal."""
    collector_loads(circuit)
    circuit.resistor("rfin", "rfout", 500.2)


CASES = {
    "dut_pad": pad_case,
    "dut_highpass": highpass_case,
    "dut_feedback": feedback_case,
    "dut_gain": gain_case,
    "dut_cubic": cubic_case,
    "dut_series_r1": series_r1_case,
    "dut_supply_flat": supply_case(lambda c: c.resistor("vdd", "rfout", 450)),
    "dut_supply_highpass": supply_case(lambda c: c.capacitor("vdd", "rfout", 5e-12)),
    "dut_supply_lowpass": supply_case(lambda c: c.resistor("vdd", "rfout", 450), filter_c=100e-12),
}


def bench(name, case, temp=27.0, kbond=0.0, ideal_ground=False, ideal_supply=False):
    """The circuit of one bench around one stand-in, with the bench's own sources and loads."""
    circuit = Circuit(temp)
    fixture(circuit, kbond, ideal_ground, ideal_supply)
    CASES[case](circuit)
    if name in ("sparam", "antenna"):
        port(circuit, 1, "rfin", "0")
        port(circuit, 2, "rfout", "vss")
        if name == "antenna":
            circuit.inductor("lantenna", "rfin", "0", 1e-6)
    elif name in ("noise", "pulse", "iip3"):
        circuit.source("vsrc", "src", "0")
        circuit.resistor("src", "rfin", Z0, kelvin=T0)
        circuit.resistor("rfout", "vss", Z0, noisy=False)
    elif name in ("supply", "coil"):
        circuit.resistor("rfin", "0", Z0)
        circuit.resistor("rfout", "vss", Z0)
    else:
        raise ValueError(f"no bench {name}")
    return circuit


def noise_figure_db(circuit, frequency):
    """The noise bench's figure: input noise of v(rfout,vss) referred to vsrc, against 290 K in 50 ohm."""
    figure = []
    for f in frequency:
        gain = circuit.solve(f, {"vsrc": 1.0}).v("rfout", "vss")
        noise = circuit.output_noise(f, "rfout", "vss") / abs(gain) ** 2
        figure.append(10 * np.log10(noise / (4 * BOLTZMANN * T0 * Z0)))
    return np.array(figure)
