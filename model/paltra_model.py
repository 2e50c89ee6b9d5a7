"""PALTRA filter model"""

import math
from dataclasses import dataclass, field, replace

import numpy as np

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
BANK_FREQUENCY = 250e3
PIN_FREQUENCY = 250e3
NODES = ("n3", "vsum", "p1", "n1", "vbp", "p2", "n2", "vlp")
INPUTS = ("n3", "p1", "n1", "p2", "n2")
INDEX = {name: k for k, name in enumerate(NODES)}


@dataclass(frozen=True)
class Otra:
    """Transresistance amplifier: out = Z(s) (alpha(s) Ip - In), pin currents I = Y(s) V."""

    rm0: float
    pole1: float
    pole2: float
    alpha: float
    alpha_lag: float
    pin_conductance: np.ndarray
    pin_susceptance: np.ndarray
    noise_frequency: np.ndarray = field(default_factory=lambda: np.array([1.0, 1e9]))
    noise_current: np.ndarray = field(default_factory=lambda: np.zeros(2))

    def transresistance(self, s):
        return self.rm0 / ((1 + s / (2 * math.pi * self.pole1)) * (1 + s / (2 * math.pi * self.pole2)))

    def p_gain(self, s):
        return self.alpha / (1 + s * self.alpha_lag)

    def pins(self, s):
        """Pin admittance matrix, p first; its susceptance measured at 250 kHz grows with frequency."""
        scale = (s / (2j * math.pi * PIN_FREQUENCY)).real
        return self.pin_conductance + 1j * self.pin_susceptance * scale[:, None, None]

    def noise_density(self, frequency):
        return np.interp(frequency, self.noise_frequency, self.noise_current)


@dataclass(frozen=True)
class String:
    """Series string of equal res_high_po units, a uniform RC line to its body."""

    units: int
    unit_resistance: float
    unit_body: float

    @property
    def resistance(self):
        return self.units * self.unit_resistance

    def admittances(self, s):
        """Self and transfer admittance of the line, y11 and y12."""
        theta = np.sqrt(s * self.resistance * self.units * self.unit_body + 0j)
        theta = np.where(np.abs(theta) < 1e-9, 1e-9, theta)
        self_admittance = theta / np.tanh(theta) / self.resistance
        transfer = -theta / np.sinh(theta) / self.resistance
        return self_admittance, transfer


@dataclass(frozen=True)
class Filter:
    """Every element of the shadow filter at one corner."""

    rin: String
    r2: String
    ra: String
    rq: String
    rb: String
    rc: String
    rx1: String
    rx2: String
    c1: float
    c2: float
    ca: float
    cx1: float
    cx2: float
    crc: float
    clead1: float
    clead2: float
    bank_transfer: tuple
    bank_self: tuple
    otra1: Otra
    otra2: Otra
    otra3: Otra
    temperature: float


class Network:
    """Nodal equations at each frequency, one matrix for each."""

    def __init__(self, frequency):
        self.s = 2j * math.pi * np.asarray(frequency, dtype=float)
        size = len(NODES)
        self.matrix = np.zeros((len(self.s), size, size), dtype=complex)
        self.source = np.zeros((len(self.s), size), dtype=complex)

    def admittance(self, a, b, y):
        """Branch y between nodes; None is vcm, 'vin' the driven input."""
        for node, other in ((a, b), (b, a)):
            if node in INPUTS:
                self.matrix[:, INDEX[node], INDEX[node]] += y
                if other in INDEX:
                    self.matrix[:, INDEX[node], INDEX[other]] -= y
                elif other == "vin":
                    self.source[:, INDEX[node]] += y

    def line(self, a, b, string):
        self_admittance, transfer = string.admittances(self.s)
        for node, other in ((a, b), (b, a)):
            if node in INPUTS:
                self.matrix[:, INDEX[node], INDEX[node]] += self_admittance
                if other in INDEX:
                    self.matrix[:, INDEX[node], INDEX[other]] += transfer
                elif other == "vin":
                    self.source[:, INDEX[node]] -= transfer

    def otra(self, amplifier, p, n, out):
        """Output row out = Z (alpha Ip - In); a p pin at vcm still carries Ip = Ypn Vn."""
        z = amplifier.transresistance(self.s)
        gain = amplifier.p_gain(self.s)
        pins = amplifier.pins(self.s)
        row = INDEX[out]
        self.matrix[:, row, row] = 1
        columns = [(0, p), (1, n)]
        for k, node in columns:
            if node is None:
                continue
            for j, other in columns:
                if other is not None:
                    self.matrix[:, INDEX[other], INDEX[node]] += pins[:, j, k]
            self.matrix[:, row, INDEX[node]] -= z * (gain * pins[:, 0, k] - pins[:, 1, k])


def bank_admittance(pair, s):
    """Bank admittance measured at 250 kHz, its susceptance taken in proportion to frequency."""
    conductance, susceptance = pair
    return conductance + 1j * susceptance * (s / (2j * math.pi * BANK_FREQUENCY)).real


def network(filter_, code, frequency):
    """The filter's nodal equations at one code."""
    net = Network(frequency)
    s = net.s

    # summer, OTRA 3
    net.line("vin", "n3", filter_.rin)
    net.line("vsum", "n3", filter_.r2)
    net.admittance("n3", None, bank_admittance(filter_.bank_self[code], s))
    net.matrix[:, INDEX["n3"], INDEX["vlp"]] -= bank_admittance(filter_.bank_transfer[code], s)
    net.otra(filter_.otra3, None, "n3", "vsum")

    # band-pass integrator, OTRA 1
    net.line("vsum", "p1", filter_.ra)
    net.admittance("vsum", "p1", s * filter_.ca)
    net.line("p1", None, filter_.rx1)
    net.admittance("p1", None, s * filter_.cx1)
    net.admittance("n1", "vbp", s * filter_.c1)
    net.line("n1", "vbp", filter_.rq)
    net.line("vlp", "n1", filter_.rb)
    net.admittance("n1", None, s * filter_.clead1)
    net.otra(filter_.otra1, "p1", "n1", "vbp")

    # low-pass integrator, OTRA 2
    net.line("vbp", "p2", filter_.rc)
    net.admittance("vbp", "p2", s * filter_.crc)
    net.admittance("p2", None, s * filter_.cx2)
    net.admittance("n2", "vlp", s * filter_.c2)
    net.line("n2", None, filter_.rx2)
    net.admittance("n2", None, s * filter_.clead2)
    net.otra(filter_.otra2, "p2", "n2", "vlp")
    return net


def band_pass(filter_, code, frequency):
    """vbp over vin at each frequency."""
    net = network(filter_, code, frequency)
    voltages = np.linalg.solve(net.matrix, net.source[..., None])[..., 0]
    return voltages[:, INDEX["vbp"]]


def ideal_centre(filter_, code):
    """f0 of the ideal shadow filter, w0^2 = Gc (Gb + Ga G1 / G2) / (C1' C2')."""
    g1 = filter_.bank_transfer[code][0]
    ga, gb, gc, g2 = (1 / string.resistance for string in (filter_.ra, filter_.rb, filter_.rc, filter_.r2))
    c1 = filter_.c1 + 1 / (2 * math.pi * filter_.otra1.pole1 * filter_.otra1.rm0)
    c2 = filter_.c2 + 1 / (2 * math.pi * filter_.otra2.pole1 * filter_.otra2.rm0)
    return math.sqrt(gc * (gb + ga * g1 / g2) / (c1 * c2)) / (2 * math.pi)


def noise_sources(filter_, code, frequency):
    """Each noise current, the node that it enters and its density in A^2/Hz."""
    four_kt = 4 * BOLTZMANN * (filter_.temperature + CELSIUS)
    flat = np.ones(len(frequency))
    sources = [
        ("rin", "n3", four_kt / filter_.rin.resistance * flat),
        ("r2", "n3", four_kt / filter_.r2.resistance * flat),
        ("bank", "n3", four_kt * filter_.bank_self[code][0] * flat),
        ("ra", "p1", four_kt / filter_.ra.resistance * flat),
        ("rx1", "p1", four_kt / filter_.rx1.resistance * flat),
        ("rq", "n1", four_kt / filter_.rq.resistance * flat),
        ("rb", "n1", four_kt / filter_.rb.resistance * flat),
        ("rc", "p2", four_kt / filter_.rc.resistance * flat),
        ("rx2", "n2", four_kt / filter_.rx2.resistance * flat),
    ]
    for name, amplifier, node in (("otra3", filter_.otra3, "n3"), ("otra1", filter_.otra1, "n1"),
                                  ("otra2", filter_.otra2, "n2")):
        sources.append((name, node, amplifier.noise_density(frequency) ** 2))
    return sources


def input_noise(filter_, code, frequency, centre_gain):
    """Output noise over the band, integrated and divided by the centre gain, in V rms."""
    net = network(filter_, code, frequency)
    shares = {}
    total = np.zeros(len(frequency))
    for name, node, density in noise_sources(filter_, code, frequency):
        injections = np.zeros((len(frequency), len(NODES), 1), dtype=complex)
        injections[:, INDEX[node], 0] = 1
        transfer = np.linalg.solve(net.matrix, injections)[:, INDEX["vbp"], 0]
        spectrum = np.abs(transfer) ** 2 * density
        shares[name] = np.trapezoid(spectrum, frequency)
        total += spectrum
    return math.sqrt(np.trapezoid(total, frequency)) / centre_gain, shares


def with_mismatch(filter_, draw):
    """A copy with each string, capacitor and OTRA moved by one draw."""
    strings = {name: replace(getattr(filter_, name), unit_resistance=getattr(filter_, name).unit_resistance
                             * (1 + draw["strings"][name])) for name in draw["strings"]}
    capacitors = {name: getattr(filter_, name) * (1 + draw["capacitors"][name]) for name in draw["capacitors"]}
    return replace(filter_, **strings, **capacitors, **draw["blocks"])
