"""Small-signal model of the LNA: S-parameters, noise figure and supply current in each mode at a corner.

The transistors are the kit's fingers, each role's admittance matrix at 2.44 GHz from the device data,
scaled by its finger count. The spirals are their own model, the MIM capacitors ideal values scaled by the
corner's cap_carea, and Lg, the DC block and the pad and ESD capacitance are the bench's parts.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from pairloom.base.units import Q_
from pairloom.primitives import resistor
from pairloom.primitives.spiral_model import SpiralModel

from .corners import Corner
from .device_data import TERMINALS, Finger

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
Z0 = 50.0
CENTRE = 2.44e9
BAND = (2.405e9, 2.48e9)
# the band's edges, centre and quarter points; a single match dip puts the worst S11 at an edge
BAND_POINTS = tuple(np.linspace(*BAND, 5))
MODES = ("hg", "mg", "lg")
NODES = ("p1", "a", "rfin", "s", "x1", "x2", "out", "rfout")


# The kit's poly resistor models put each strip's capacitance to the substrate at its two ends: cax per um2 over
# half of (l + lhead) times w, and cpx per um of l + lhead + w (resistors_mod.lib).
FEED_AREA = 0.09e-15
FEED_PERIMETER = 0.025e-15
FEED_HEAD = 0.86


@dataclass(frozen=True)
class FeedKind:
    """A poly resistor of the kit for the gate feed, as its ngspice model has it."""

    model: str
    sheet: dict
    # the model's width less the drawn width, um
    widening: float
    # each head's resistance, ohm um
    head: float
    sheet_tc: tuple
    head_tc: tuple

    def resistance(self, width: float, length: float, corner: str = "typ", temperature: float = 27.0) -> float:
        """One strip of drawn width and length (um), heads included, at a res corner and a temperature (C)."""
        rise = temperature - resistor.RPPD_NOMINAL_TEMPERATURE
        sheet = self.sheet[corner] * (1 + self.sheet_tc[0] * rise + self.sheet_tc[1] * rise ** 2)
        heads = 2 * self.head / width * (1 + self.head_tc[0] * rise + self.head_tc[1] * rise ** 2)
        return sheet * length / (width + self.widening) + heads

    def length(self, resistance: float, width: float) -> float:
        """The drawn length (um) of a strip that gives `resistance` at typ and 27 C, on the 5 nm grid."""
        exact = (resistance - 2 * self.head / width) * (width + self.widening) / self.sheet["typ"]
        if not exact > 0:
            raise CircuitError(f"{self.model}: {resistance:.4g} ohm at {width:g} um is less than the heads alone")
        return round(exact * 200) / 200


FEEDS = {
    "rppd": FeedKind("rppd", resistor.RPPD_SHEET, resistor.RPPD_MODEL_WIDENING, resistor.RPPD_HEAD_RESISTANCE,
                     (resistor.RPPD_TC1, resistor.RPPD_TC2), (resistor.RPPD_HEAD_TC, 0.0)),
    # rhigh's model takes 40 nm off the drawn width in its subcircuit and again in its card
    "rhigh": FeedKind("rhigh", {"typ": 1360.0, "bcs": 1020.0, "wcs": 1700.0}, -0.08, 80.0, (-2300e-6, 2.1e-6),
                      (-2300e-6, 2.1e-6)),
}


class CircuitError(ValueError):
    pass


def rppd_resistance(width: float, length: float) -> float:
    """rppd resistance at typ from its drawn width and length (um), heads included."""
    return resistor.rppd_resistance(width, length)


def rppd_length(resistance: float, width: float) -> float:
    """The drawn length (um) of an rppd strip of `width` (um) that gives `resistance` at typ."""
    return resistor.rppd_length(resistance, width)


@dataclass(frozen=True)
class Values:
    """The parts of one design that the model needs, in SI units (fingers as counts)."""

    fingers_m1: int
    fingers_m1p: int
    lg: float
    lg_q: float
    cex: float
    c1: float
    c2: float
    rb: float
    cpad_in: float
    cpad_out: float
    cblock: float
    ls: SpiralModel
    ld: SpiralModel
    # The sizing's search scales a spiral's impedances by these factors, for an inductance between drawn
    # geometries; a design that is written out has both at 1.
    ls_scale: float = 1.0
    ld_scale: float = 1.0
    # Rb as drawn: equal strips of one width of the kit's rppd or rhigh, in series from RFIN to the bias node
    rb_segments: int = 4
    rb_width: float = 0.5e-6
    feed: str = "rppd"

    def __post_init__(self):
        for name in ("lg", "lg_q", "cex", "c1", "c2", "rb", "cblock"):
            value = getattr(self, name)
            if not value > 0 or not math.isfinite(value):
                raise CircuitError(f"{name}: {value!r} must be a positive number")
        for name in ("cpad_in", "cpad_out"):
            if not getattr(self, name) >= 0:
                raise CircuitError(f"{name}: {getattr(self, name)!r} must not be negative")
        if self.feed not in FEEDS:
            raise CircuitError(f"feed: {self.feed!r} is not one of {', '.join(FEEDS)}")
        if not 0.4e-6 <= self.rb_width <= 10e-6:
            raise CircuitError(f"rb_width: {self.rb_width!r} m is not a drawable strip width")
        for name in ("fingers_m1", "fingers_m1p", "rb_segments"):
            if not isinstance(getattr(self, name), int) or getattr(self, name) < 1:
                raise CircuitError(f"{name}: {getattr(self, name)!r} must be a whole number of fingers")

    @property
    def feed_kind(self) -> FeedKind:
        return FEEDS[self.feed]

    @property
    def rb_length(self) -> float:
        """Each of Rb's strips as drawn, heads excluded (m)."""
        return self.feed_kind.length(self.rb / self.rb_segments, self.rb_width * 1e6) * 1e-6

    @property
    def rb_capacitance(self) -> float:
        """The capacitance to the substrate that the kit's model puts at each end of one of Rb's strips (F)."""
        length = self.rb_length * 1e6 + FEED_HEAD
        width = self.rb_width * 1e6
        return FEED_AREA * 0.5 * length * width + FEED_PERIMETER * (length + width)

    def rb_strip(self, corner: Corner) -> float:
        """One of Rb's strips at the corner's res corner and temperature (ohm)."""
        return self.feed_kind.resistance(self.rb_width * 1e6, self.rb_length * 1e6, corner.res, corner.temp)

    def feed_nodes(self) -> list[str]:
        """Rb's inner nodes, from RFIN towards the bias node."""
        return [f"feed{index}" for index in range(1, self.rb_segments)]

    @property
    def lg_resistance(self) -> float:
        """Series resistance of Lg from its quality factor at 2.44 GHz."""
        return 2 * math.pi * CENTRE * self.lg / self.lg_q


@lru_cache(maxsize=256)
def spiral_branches(model: SpiralModel, frequency: float, temperature: float, rsh_tm1: float,
                    rsh_tm2: float) -> tuple[complex, complex]:
    """Series impedance from LA to LB and the shunt impedance of one end to VSS."""
    series = model.series_impedance(Q_(frequency, "Hz"), Q_(temperature, "degC"), Q_(rsh_tm1, "ohm"),
                                    Q_(rsh_tm2, "ohm"))
    return series, model.shunt_impedance(Q_(frequency, "Hz"))


class Network:
    """Nodal admittance matrix with the noise sources that go with it."""

    def __init__(self, frequency: float, kelvin: float, nodes=NODES):
        self.omega = 2 * math.pi * frequency
        self.kelvin = kelvin
        self.index = {name: number for number, name in enumerate(nodes)}
        self.matrix = np.zeros((len(nodes), len(nodes)), complex)
        self.noise = []

    def _node(self, name):
        return None if name == "0" else self.index[name]

    def admittance(self, a: str, b: str, value: complex, noisy: bool = True):
        """A two-terminal branch; a passive one adds its thermal noise, 4kT Re(Y)."""
        i, j = self._node(a), self._node(b)
        for p, q, sign in ((i, i, 1), (j, j, 1), (i, j, -1), (j, i, -1)):
            if p is not None and q is not None:
                self.matrix[p, q] += sign * value
        if noisy and value.real > 0:
            self.current_noise(a, b, 4 * BOLTZMANN * self.kelvin * value.real)

    def capacitor(self, a, b, value):
        self.admittance(a, b, 1j * self.omega * value, noisy=False)

    def current_noise(self, a: str, b: str, density: float):
        vector = np.zeros(len(self.index), complex)
        if self._node(a) is not None:
            vector[self._node(a)] += 1
        if self._node(b) is not None:
            vector[self._node(b)] -= 1
        self.noise.append((vector, density))

    def device(self, finger: Finger, role: str, count: int, gate: str, drain: str, source: str,
               drain_noise: bool, gate_noise: bool):
        """`count` fingers in `role`, their admittance matrix over (gate, drain, source), bulk at VSS."""
        nodes = dict(zip(TERMINALS, (gate, drain, source)))
        block = np.array([[finger[f"{role}.g_{row}{column}"] + 1j * self.omega * finger[f"{role}.c_{row}{column}"]
                           for column in TERMINALS] for row in TERMINALS]) * count
        for r, row in enumerate(TERMINALS):
            p = self._node(nodes[row])
            if p is None:
                continue
            for c, column in enumerate(TERMINALS):
                q = self._node(nodes[column])
                if q is not None:
                    self.matrix[p, q] += block[r, c]
        if drain_noise:
            self.current_noise(drain, source, finger[f"{role}.sid"] * count)
        if gate_noise:
            # The gate resistance (the same in every role) as a noise voltage in series with the gate, so its
            # Norton currents are the gate column of the admittance matrix.
            vector = np.zeros(len(self.index), complex)
            for r, row in enumerate(TERMINALS):
                p = self._node(nodes[row])
                if p is not None:
                    vector[p] += block[r, 0]
            self.noise.append((vector, 4 * BOLTZMANN * self.kelvin * finger["cs.rg"] / count))

    def spiral(self, model: SpiralModel, la: str, lb: str, corner: Corner, frequency: float, scale: float = 1.0):
        series, shunt = spiral_branches(model, frequency, corner.temp, corner.params["rsh_tm1"],
                                        corner.params["rsh_tm2"])
        self.admittance(la, lb, 1 / (series * scale))
        self.admittance(la, "0", scale / shunt)
        self.admittance(lb, "0", scale / shunt)


@dataclass(frozen=True)
class Response:
    s: np.ndarray
    noise_factor: float
    zin: complex

    @property
    def s21_db(self) -> float:
        return 20 * math.log10(abs(self.s[1, 0]))

    @property
    def s11_db(self) -> float:
        return 20 * math.log10(abs(self.s[0, 0]))

    @property
    def s22_db(self) -> float:
        return 20 * math.log10(abs(self.s[1, 1]))

    @property
    def nf_db(self) -> float:
        return 10 * math.log10(self.noise_factor)


def build(values: Values, finger: Finger, mode: str, corner: Corner, frequency: float) -> Network:
    if mode not in MODES:
        raise CircuitError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    network = Network(frequency, corner.temp + 273.15, NODES + tuple(values.feed_nodes()))
    scale = corner.cap_scale
    n1, n1p = values.fingers_m1, values.fingers_m1p

    # off chip: DC block and Lg with its series resistance, pads
    network.capacitor("p1", "a", values.cblock)
    network.admittance("a", "rfin", 1 / (values.lg_resistance + 1j * network.omega * values.lg))
    network.capacitor("rfin", "0", values.cpad_in)
    network.capacitor("rfout", "0", values.cpad_out)

    # input: Rb's strips from RFIN to the decoupled bias node, each with its ends' capacitance, then Cex and Ls
    strip = values.rb_strip(corner)
    chain = ["rfin", *values.feed_nodes(), "0"]
    for near, far in zip(chain, chain[1:]):
        network.admittance(near, far, 1 / strip)
        network.capacitor(near, "0", values.rb_capacitance)
        network.capacitor(far, "0", values.rb_capacitance)
    network.capacitor("rfin", "s", values.cex * scale)
    network.spiral(values.ls, "s", "0", corner, frequency, values.ls_scale)

    # M1 under M2, always on
    network.device(finger, "cs", n1, "rfin", "x1", "s", True, True)
    network.device(finger, "cascode", n1, "0", "out", "x1", True, True)

    # M1' and its steering cascodes M3 (to the load) and M4 (to VDD)
    if mode == "mg":
        network.device(finger, "starved", n1p, "rfin", "x2", "s", True, True)
        network.device(finger, "off_starved", n1p, "0", "out", "x2", False, False)
        network.device(finger, "off_starved", n1p, "0", "0", "x2", False, False)
    else:
        network.device(finger, "cs", n1p, "rfin", "x2", "s", True, True)
        on, off = ("out", "0") if mode == "hg" else ("0", "out")
        network.device(finger, "cascode", n1p, "0", on, "x2", True, True)
        network.device(finger, "off", n1p, "0", off, "x2", False, False)

    # load and output divider
    network.spiral(values.ld, "out", "0", corner, frequency, values.ld_scale)
    network.capacitor("out", "rfout", values.c1 * scale)
    network.capacitor("rfout", "0", values.c2 * scale)
    return network


def respond(values: Values, finger: Finger, mode: str, corner: Corner, frequency: float) -> Response:
    """S-parameters in 50 ohm, the two-port noise factor with a 290 K source, and the impedance into RFIN."""
    network = build(values, finger, mode, corner, frequency)
    ports = [network.index["p1"], network.index["rfout"]]
    try:
        impedance = np.linalg.inv(network.matrix)
    except np.linalg.LinAlgError:
        raise CircuitError(f"{mode} at {corner.name}, {frequency / 1e9:g} GHz: the network is singular") from None
    z = impedance[np.ix_(ports, ports)]
    identity = np.eye(2)
    s = (z - Z0 * identity) @ np.linalg.inv(z + Z0 * identity)

    # noise with both ports terminated in 50 ohm; only the source's termination is noisy, at 290 K
    terminated = network.matrix.copy()
    for port in ports:
        terminated[port, port] += 1 / Z0
    transfer = np.linalg.inv(terminated)[ports[1], :]
    source = abs(transfer[ports[0]]) ** 2 * 4 * BOLTZMANN * REFERENCE_TEMPERATURE / Z0
    added = sum(abs(transfer @ vector) ** 2 * density for vector, density in network.noise)

    # the impedance looking into RFIN with the off-chip parts removed
    inside = network.matrix.copy()
    rfin = network.index["rfin"]
    inside[rfin, rfin] -= 1 / (values.lg_resistance + 1j * network.omega * values.lg)
    inside[rfin, rfin] -= 1j * network.omega * values.cpad_in
    keep = [number for name, number in network.index.items() if name not in ("p1", "a")]
    zin = np.linalg.inv(inside[np.ix_(keep, keep)])[keep.index(rfin), keep.index(rfin)]
    return Response(s=s, noise_factor=1 + added / source, zin=complex(zin))
