"""Cells of the LNA's core: the M1 and M1' pair in its guard ring, and its PCell twin."""

from __future__ import annotations

from dataclasses import dataclass, field
from functools import cached_property

import klayout.db as db
import pint

from ..base import units
from ..base.pcell import PCellRequest, PCellRunner
from ..base.units import Q_
from ..checks.layout_check import CentroidRule
from ..primitives.pair import RatioedPair
from ..primitives.primitive import Canvas, Pin
from .ringed import CENTROID_TOLERANCE_NM, RingedCell, draw_twin_core, pcell_devices, twin_gate_bar


@dataclass(frozen=True)
class GmCell(RingedCell):
    """M1 and M1' as one RatioedPair inside a ptap ring."""

    name: str = "gm_cell"
    pair: RatioedPair = field(default_factory=lambda: RatioedPair(name="gm_pair"))

    def core_ports(self):
        return self.pair.ports()

    def core_devices(self):
        return self.pair.devices()

    def core_box(self):
        pair = self.pair
        bottom, _ = pair.gate_bar()
        top = max(pin.box[3] for pin in pair.pins())
        right = pair.total_fingers * pair.grid["pitch"] + pair.grid["diffusion"]
        return (0, bottom, right, top)

    def pins(self):
        dx, dy = self.core_offset()
        return self.ordered([pin.moved(dx, dy) for pin in self.pair.pins()] + self.ring_pins())

    def resistive_nets(self):
        return (self.pair.drain_a, self.pair.drain_b, "G", "S", "VSS")

    def shorted_dummies(self):
        return self.pair.dummy_devices()

    def centroid_rules(self):
        pair = self.pair
        return (CentroidRule(self.pair.name, (pair.drain_a, pair.drain_b), CENTROID_TOLERANCE_NM),)

    def draw_shapes(self, canvas: Canvas):
        layout = canvas.layout
        pair_cell = self.pair.draw(layout, labels=False)
        ring_cell = self.ring().draw(layout, labels=False)
        canvas.cell.insert(db.CellInstArray(pair_cell.cell_index(), db.Trans(*self.core_offset())))
        canvas.cell.insert(db.CellInstArray(ring_cell.cell_index(), db.Trans(*self.ring_offset())))


@dataclass(frozen=True)
class GmTwin(RingedCell):
    """gm_cell's two devices as plain SG13_dev nmos PCells side by side, strapped on M1 and M2."""

    name: str = "gm_twin"
    pair: RatioedPair = field(default_factory=lambda: RatioedPair(name="gm_pair"))
    spacing: pint.Quantity = Q_(1.0, "um")
    runner: PCellRunner | None = field(default=None, compare=False, repr=False)

    def __post_init__(self):
        super().__post_init__()
        object.__setattr__(self, "spacing", units.length("spacing", self.spacing, minimum=Q_(0.5, "um")))

    def core_ports(self):
        return self.pair.ports()

    def core_devices(self):
        return self.pair.devices()

    def resistive_nets(self):
        return (self.pair.drain_a, self.pair.drain_b, "G", "S", "VSS")

    def requests(self) -> list[PCellRequest]:
        pair = self.pair
        return [PCellRequest.make("nmos", w=units.spice_um(pair.finger_width * fingers),
                                  l=units.spice_um(pair.length), ng=str(fingers))
                for fingers in (pair.fingers_a, pair.fingers_b)]

    @cached_property
    def drawn(self) -> list[dict]:
        return pcell_devices(self.name, self.runner, self.requests(), (self.pair.fingers_a, self.pair.fingers_b))

    def placements(self) -> list[int]:
        """x of each device's origin in the core."""
        gap = units.nm(self.spacing)
        first = self.drawn[0]["bbox"]
        return [-first[0], -first[0] + first[2] + gap - self.drawn[1]["bbox"][0]]

    def core_box(self):
        pair = self.pair
        bottom, _ = pair.gate_bar()
        top = max(pin.box[3] for pin in pair.pins())
        last = self.drawn[1]["bbox"]
        return (0, bottom, self.placements()[1] + last[2], top)

    def pins(self):
        pair = self.pair
        dx, dy = self.core_offset()
        right = self.core_box()[2]
        width = units.nm(pair.bus_width)
        pins = [Pin(net, "Metal2", (0, bottom, right, bottom + width)).moved(dx, dy)
                for net, bottom in pair.bus_y().items()]
        bottom, top = self.gate_bar_box()[1], self.gate_bar_box()[3]
        tech = self.technology()
        left, right = self.gate_bar_box()[0], self.gate_bar_box()[2]
        pins.append(Pin("G", "Metal1", (left, bottom + tech.nm("Cnt_d") - tech.nm("M1_c1"),
                                        right, top - tech.nm("Cnt_d") + tech.nm("M1_c1"))).moved(dx, dy))
        return self.ordered(pins + self.ring_pins())

    def gate_bar_box(self) -> tuple[int, int, int, int]:
        """Poly strap under every gate finger, in core coordinates."""
        return twin_gate_bar(self.placements(), self.drawn, self.pair.gate_bar(), self.technology())

    def draw_shapes(self, canvas: Canvas):
        pair = self.pair
        draw_twin_core(self, canvas, "ab", pair.bus_y(), units.nm(pair.bus_width), (pair.drain_a, pair.drain_b))
