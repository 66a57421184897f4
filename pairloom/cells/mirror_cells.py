"""Mirror cells for sign-off: a Mirror in its guard ring, and its PCell twin."""

from __future__ import annotations

from dataclasses import dataclass, field
from functools import cached_property

import klayout.db as db
import pint

from ..base import units
from ..base.pcell import PCellRequest, PCellRunner
from ..base.units import ParameterError, Q_
from ..checks.layout_check import CentroidRule, LayoutRules, RingRule
from ..primitives.mirror import RING_NET, Mirror
from ..primitives.primitive import Canvas, Pin
from ..primitives.ring import GuardRing
from .ringed import CENTROID_TOLERANCE_NM, RingedCell, draw_twin_core, pcell_devices, twin_gate_bar


@dataclass(frozen=True)
class MirrorCell(RingedCell):
    """A Mirror in its guard ring. A PMOS mirror sits in an NWell tied to B by a closed ntap ring, with a ptap
    ring on VSS outside the well; an NMOS mirror sits in a ptap ring on B."""

    name: str = "mirror_cell"
    mirror: Mirror = field(default_factory=Mirror)

    def __post_init__(self):
        super().__post_init__()
        if self.isolated:
            raise ParameterError("isolated: a mirror cell's ring is an NWell or a plain ptap ring, never isolated")

    @property
    def pmos(self) -> bool:
        return self.mirror.kind == "pmos"

    def core_ports(self):
        return self.mirror.ports()

    def core_devices(self):
        return self.mirror.devices()

    def ring(self) -> GuardRing:
        width, height = self.ring_opening()
        return GuardRing(name=f"{self.name}_ring", inner_width=Q_(width, "nm"), inner_height=Q_(height, "nm"),
                         width=self.ring_width, net=RING_NET if self.pmos else "B", nwell=self.pmos, well_net="B")

    def core_box(self):
        mirror = self.mirror
        bottom, _ = mirror.gate_bar()
        top = max(pin.box[3] for pin in mirror.pins())
        box = (0, bottom, mirror.active_box()[2], top)
        if self.pmos:
            box = outline(box, mirror.well_box(), mirror.implant_box())
        return box

    def pins(self):
        dx, dy = self.core_offset()
        return self.ordered([pin.moved(dx, dy) for pin in self.mirror.pins()] + self.ring_pins())

    def resistive_nets(self):
        # The rings hold a label and nothing that draws current (KLayout-PEX leaves the NWell under the PMOS
        # bulks ideal), so B and VSS come out as single nodes.
        return (*self.mirror.drains, "G", "S")

    def shorted_dummies(self):
        return self.mirror.dummy_devices()

    def centroid_rules(self):
        mirror = self.mirror
        return (CentroidRule(mirror.name, mirror.drains, CENTROID_TOLERANCE_NM),)

    def layout_rules(self) -> LayoutRules:
        """Every PMOS inside the closed ntap ring and every MOS inside the closed ptap ring, and the mirror's
        devices in common centroid."""
        group = f"{self.name}_core"
        rings = (RingRule(group, "ntap", "pmos"),) if self.pmos else ()
        rings += (RingRule(group, "ptap", "mos"),)
        return LayoutRules(self.name, rings, self.centroid_rules())

    def draw_shapes(self, canvas: Canvas):
        layout = canvas.layout
        mirror_cell = self.mirror.draw(layout, labels=False)
        ring_cell = self.ring().draw(layout, labels=False)
        canvas.cell.insert(db.CellInstArray(mirror_cell.cell_index(), db.Trans(*self.core_offset())))
        canvas.cell.insert(db.CellInstArray(ring_cell.cell_index(), db.Trans(*self.ring_offset())))


@dataclass(frozen=True)
class MirrorTwin(MirrorCell):
    """mirror_cell's devices as plain SG13_dev PCells side by side, strapped on Metal1 and Metal2, in the same
    ring. It has no dummies and is not common centroid, so check-layout holds it to the rings alone."""

    name: str = "mirror_twin"
    spacing: pint.Quantity = Q_(1.0, "um")
    runner: PCellRunner | None = field(default=None, compare=False, repr=False)

    def __post_init__(self):
        super().__post_init__()
        object.__setattr__(self, "spacing", units.length("spacing", self.spacing, minimum=Q_(0.5, "um")))

    def requests(self) -> list[PCellRequest]:
        mirror = self.mirror
        return [PCellRequest.make(mirror.kind, w=units.spice_um(mirror.finger_width * count),
                                  l=units.spice_um(mirror.length), ng=str(count))
                for count in mirror.fingers]

    @cached_property
    def drawn(self) -> list[dict]:
        return pcell_devices(self.name, self.runner, self.requests(), self.mirror.fingers)

    def placements(self) -> list[int]:
        """x of each device's origin in the core, the first device's left edge on 0."""
        gap = units.nm(self.spacing)
        places, edge = [], 0
        for device in self.drawn:
            left, _, right, _ = device["bbox"]
            places.append(edge - left)
            edge += right - left + gap
        return places

    def core_box(self):
        mirror = self.mirror
        bottom, _ = mirror.gate_bar()
        top = max(pin.box[3] for pin in mirror.pins())
        right = self.placements()[-1] + self.drawn[-1]["bbox"][2]
        lowest = min(device["bbox"][1] for device in self.drawn)
        return (0, min(bottom, lowest), right, top)

    def gate_bar_box(self) -> tuple[int, int, int, int]:
        """Poly strap under every gate finger, in core coordinates."""
        return twin_gate_bar(self.placements(), self.drawn, self.mirror.gate_bar(), self.technology())

    def pins(self):
        mirror = self.mirror
        tech = self.technology()
        dx, dy = self.core_offset()
        right = self.core_box()[2]
        width = units.nm(mirror.bus_width)
        pins = [Pin(net, "Metal2", (0, bottom, right, bottom + width)).moved(dx, dy)
                for net, bottom in mirror.bus_y().items()]
        left, bottom, right, top = self.gate_bar_box()
        pins.append(Pin("G", "Metal1", (left, bottom + tech.nm("Cnt_d") - tech.nm("M1_c1"),
                                        right, top - tech.nm("Cnt_d") + tech.nm("M1_c1"))).moved(dx, dy))
        return self.ordered(pins + self.ring_pins())

    def shorted_dummies(self):
        return []

    def centroid_rules(self):
        return ()

    def draw_shapes(self, canvas: Canvas):
        mirror = self.mirror
        draw_twin_core(self, canvas, [name.lower() for name in mirror.device_names], mirror.bus_y(),
                       units.nm(mirror.bus_width), mirror.drains)


def outline(*boxes) -> tuple[int, int, int, int]:
    """The smallest box around all of `boxes`."""
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))
