"""RatioedPair: two NMOS devices interdigitated in common centroid."""

from __future__ import annotations

from dataclasses import dataclass, field
from fractions import Fraction

import pint

from ..base import units
from ..base.units import ParameterError, Q_
from .centroid import CentroidRow, centroid, centroid_pattern, check_pattern, drain_parity
from .primitive import Port, Primitive

# the order functions stay importable from here, where they began
__all__ = ["MODELS", "RatioedPair", "centroid", "centroid_pattern", "check_pattern", "drain_parity"]

MODELS = ("sg13_lv_nmos",)


@dataclass(frozen=True)
class RatioedPair(CentroidRow, Primitive):
    """Device A with `fingers_a` fingers and device B with `fingers_a / ratio`, sharing gate and source."""

    name: str = "pair"
    fingers_a: int = 30
    ratio: object = 3
    finger_width: pint.Quantity = Q_(1.4, "um")
    length: pint.Quantity = Q_(0.13, "um")
    dummies: int = 1
    model: str = "sg13_lv_nmos"
    device_a: str = "M1"
    device_b: str = "M1P"
    drain_a: str = "D1"
    drain_b: str = "D1P"
    bus_width: pint.Quantity = Q_(0.8, "um")
    pattern: str | None = None
    fingers_b: int = field(init=False)

    def __post_init__(self):
        tech = self.technology()
        set_ = lambda key, value: object.__setattr__(self, key, value)
        units.count("fingers_a", self.fingers_a, minimum=1)
        set_("ratio", units.ratio("ratio", self.ratio))
        set_("finger_width", units.length("finger_width", self.finger_width, minimum=Q_(tech.rule("nmos_minW"), "um")))
        set_("length", units.length("length", self.length, minimum=Q_(tech.rule("nmos_minL"), "um")))
        units.count("dummies", self.dummies, minimum=0, maximum=8)
        set_("bus_width", units.length("bus_width", self.bus_width, minimum=Q_(tech.rule("Mn_a"), "um")))
        if self.model not in MODELS:
            raise ParameterError(f"model: {self.model!r} is not one of {MODELS}")
        partner = Fraction(self.fingers_a) / self.ratio
        if partner.denominator != 1:
            raise ParameterError(f"ratio: {self.fingers_a} fingers / {self.ratio} gives a partner of "
                                 f"{float(partner):.3g} fingers; the ratio must give a whole finger count")
        set_("fingers_b", int(partner))
        if self.pattern is None:
            set_("pattern", centroid_pattern(self.fingers_a, self.fingers_b))
        check_pattern(self.pattern, self.fingers_a, self.fingers_b)
        if len({self.drain_a, self.drain_b, "G", "S", "VSS"}) != 5:
            raise ParameterError("drain_a, drain_b: the drain nets must differ from each other and from G, S and VSS")

    # views

    def ports(self):
        return (Port(self.drain_a), Port(self.drain_b), Port("G", "INPUT"), Port("S"), Port("VSS", "INOUT", "GROUND"))

    def devices(self):
        width = self.finger_width
        length = units.spice_um(self.length)
        line = "X{name} {drain} G S VSS {model} w={w} l={l} ng={ng}"
        return [
            line.format(name=self.device_a, drain=self.drain_a, model=self.model,
                        w=units.spice_um(width * self.fingers_a), l=length, ng=self.fingers_a),
            line.format(name=self.device_b, drain=self.drain_b, model=self.model,
                        w=units.spice_um(width * self.fingers_b), l=length, ng=self.fingers_b),
        ]

    def drain_nets(self):
        return (self.drain_a, self.drain_b)

    def bulk_net(self):
        return "VSS"
