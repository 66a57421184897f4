"""Mirror: two or more devices of one type in one common-centroid row."""

from __future__ import annotations

from dataclasses import dataclass

import pint

from ..base import units
from ..base.units import ParameterError, Q_
from .centroid import CentroidRow, centroid_pattern, check_pattern
from .primitive import Canvas, Port, Primitive

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
NETS = ("G", "S", "B")
# the guard ring's net in a mirror cell
RING_NET = "VSS"


def names(field: str, value, count: int | None = None) -> tuple[str, ...]:
    """A tuple of distinct SPICE names, `count` of them when given."""
    if isinstance(value, str) or not isinstance(value, (tuple, list)):
        raise ParameterError(f"{field}: {value!r} is not a list of names")
    value = tuple(value)
    for name in value:
        if not isinstance(name, str) or not name.isidentifier():
            raise ParameterError(f"{field}: {name!r} is not a name")
    if len({name.upper() for name in value}) != len(value):
        raise ParameterError(f"{field}: {', '.join(value)} holds one name twice")
    if count is not None and len(value) != count:
        raise ParameterError(f"{field}: {len(value)} names for {count} devices")
    return value


@dataclass(frozen=True)
class Mirror(CentroidRow, Primitive):
    """Devices of one model with `fingers[i]` fingers each, sharing gate G, source S and bulk B.

    Device `device_names[i]` is letter i of the pattern (A, B, ...) and has its drain on `drains[i]`.
    """

    name: str = "mirror"
    fingers: tuple = (2, 8)
    finger_width: pint.Quantity = Q_(1, "um")
    length: pint.Quantity = Q_(2, "um")
    model: str = "sg13_lv_pmos"
    device_names: tuple = ("MDIODE", "MCOPY")
    drains: tuple = ("DIODE", "COPY")
    dummies: int = 1
    bus_width: pint.Quantity = Q_(0.8, "um")
    pattern: str | None = None

    def __post_init__(self):
        tech = self.technology()
        set_ = lambda key, value: object.__setattr__(self, key, value)
        if self.model not in MODELS:
            raise ParameterError(f"model: {self.model!r} is not one of {tuple(MODELS)}")
        kind = MODELS[self.model]
        if isinstance(self.fingers, (str, bytes)) or not isinstance(self.fingers, (tuple, list)):
            raise ParameterError(f"fingers: {self.fingers!r} is not a list of finger counts")
        set_("fingers", tuple(units.count("fingers", count, minimum=1) for count in self.fingers))
        if len(self.fingers) < 2:
            raise ParameterError(f"fingers: {self.fingers} names {len(self.fingers)} device; "
                                 "a mirror needs two or more")
        # Every diffusion strip takes a contact across the finger's width, which the kit's least width can't hold.
        contacted = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
        set_("finger_width", units.length("finger_width", self.finger_width,
                                          minimum=Q_(round(max(tech.rule(f"{kind}_minW"), contacted), 6), "um")))
        set_("length", units.length("length", self.length, minimum=Q_(tech.rule(f"{kind}_minL"), "um")))
        units.count("dummies", self.dummies, minimum=1, maximum=8)
        set_("bus_width", units.length("bus_width", self.bus_width, minimum=Q_(tech.rule("Mn_a"), "um")))
        set_("device_names", names("device_names", self.device_names, len(self.fingers)))
        set_("drains", names("drains", self.drains, len(self.fingers)))
        clashes = sorted({drain for drain in self.drains if drain.upper() in NETS + (RING_NET,)})
        if clashes:
            raise ParameterError(f"drains: {', '.join(clashes)} clashes with the nets G, S, B and the ring's "
                                 f"{RING_NET}")
        if self.pattern is None:
            set_("pattern", centroid_pattern(*self.fingers))
        check_pattern(self.pattern, *self.fingers)

    @property
    def kind(self) -> str:
        """'nmos' or 'pmos'."""
        return MODELS[self.model]

    # views

    def ports(self):
        bulk = "POWER" if self.kind == "pmos" else "GROUND"
        return tuple(Port(drain) for drain in self.drains) + (Port("G", "INPUT"), Port("S"), Port("B", "INOUT", bulk))

    def devices(self):
        length = units.spice_um(self.length)
        return [f"X{device} {drain} G S B {self.model} w={units.spice_um(self.finger_width * count)} l={length} "
                f"ng={count}" for device, drain, count in zip(self.device_names, self.drains, self.fingers)]

    def drain_nets(self):
        return self.drains

    def bulk_net(self):
        return "B"

    # geometry, nm

    def implant_box(self) -> tuple[int, int, int, int]:
        """pSD over a PMOS row's active: past its ends and past the gates' ends, as the kit's pmos PCell."""
        tech = self.technology()
        left, bottom, right, top = self.active_box()
        side, end = tech.nm("pSD_c"), tech.nm("pSD_i")
        return (left - side, bottom - end, right + side, top + end)

    def well_box(self) -> tuple[int, int, int, int]:
        """NWell around a PMOS row's active."""
        enclosure = self.technology().nm("NW_c")
        left, bottom, right, top = self.active_box()
        return (left - enclosure, bottom - enclosure, right + enclosure, top + enclosure)

    def draw_implants(self, canvas: Canvas):
        if self.kind == "pmos":
            canvas.box("pSD", *self.implant_box())
            canvas.box("NWell", *self.well_box())
