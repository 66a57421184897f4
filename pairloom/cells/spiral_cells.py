"""Spiral cells for sign-off: a spiral with its substrate ring, and its PCell twin."""

from __future__ import annotations

from dataclasses import dataclass, field
from functools import cached_property

import klayout.db as db

from ..base import units
from ..base.pcell import PCellRequest, PCellRunner
from ..primitives.primitive import Canvas, Pin, Port, copy_cell
from ..primitives.spiral import PIN_DEPTH, Spiral
from ..primitives.spiral_model import SpiralModel
from .ringed import RingedCell


@dataclass(frozen=True)
class SpiralCell(RingedCell):
    """One Spiral as a subcell, inside a ptap ring that ties the substrate under it to VSS."""

    name: str = "spiral_cell"
    spiral: Spiral = field(default_factory=Spiral)

    def core_ports(self):
        return (Port("LA"), Port("LB"), Port("VSS", "INOUT", "GROUND"))

    def core_devices(self):
        spiral = self.spiral
        return [f"XL1 LA LB VSS inductor w={units.spice_um(spiral.width)} s={units.spice_um(spiral.spacing)} "
                f"d={units.spice_um(spiral.diameter)} nr_r={spiral.turns}"]

    def model(self) -> SpiralModel:
        spiral = self.spiral
        return SpiralModel(spiral.width, spiral.spacing, spiral.diameter, spiral.turns)

    def outside_elements(self):
        return self.model().outside_elements("LA", "LB", "VSS", prefix="L1")

    def guarded_devices(self):
        return "inductor"

    def core_box(self):
        half = self.spiral.marker // 2
        return (-half, -PIN_DEPTH, half, self.spiral.marker)

    def lead_pins(self) -> list[Pin]:
        return list(self.spiral.pins())

    def pins(self):
        dx, dy = self.core_offset()
        return self.ordered([pin.moved(dx, dy) for pin in self.lead_pins()] + self.ring_pins())

    def core_cell(self, layout: db.Layout) -> db.Cell:
        return self.spiral.draw(layout, labels=False)

    def draw_shapes(self, canvas: Canvas):
        core = self.core_cell(canvas.layout)
        canvas.cell.insert(db.CellInstArray(core.cell_index(), db.Trans(*self.core_offset())))
        ring = self.ring().draw(canvas.layout, labels=False)
        canvas.cell.insert(db.CellInstArray(ring.cell_index(), db.Trans(*self.ring_offset())))


@dataclass(frozen=True)
class SpiralTwin(SpiralCell):
    """The same spiral from the kit's SG13_dev inductor2 PCell, with the same ring and labels."""

    name: str = "spiral_twin"
    runner: PCellRunner | None = field(default=None, compare=False, repr=False)

    def request(self) -> PCellRequest:
        spiral = self.spiral
        return PCellRequest.make("inductor2", w=units.spice_um(spiral.width), s=units.spice_um(spiral.spacing),
                                 d=units.spice_um(spiral.diameter), nr_r=spiral.turns)

    @cached_property
    def drawn(self) -> db.Layout:
        return (self.runner or PCellRunner()).load([self.request()])[0]

    def lead_pins(self) -> list[Pin]:
        """The PCell's own pin boxes, read back, with our port names in the PCell's order (LA left)."""
        layout = self.drawn
        top = layout.top_cell()
        boxes = []
        for metal in ("TopMetal1", "TopMetal2"):
            layer = self.technology().layer(f"{metal}.pin")
            index = layout.find_layer(layer.layer, layer.datatype)
            if index is None:
                continue
            boxes += [(shape.box.left, metal, shape.box) for shape in top.shapes(index).each()]
        if len(boxes) != 2:
            raise RuntimeError(f"{self.name}: the inductor2 PCell gave {len(boxes)} lead pins, not 2")
        boxes.sort(key=lambda item: item[0])
        return [Pin(port, metal, (box.left, box.bottom, box.right, box.top))
                for port, (_, metal, box) in zip(("LA", "LB"), boxes)]

    def core_cell(self, layout: db.Layout) -> db.Cell:
        return copy_cell(layout, self.drawn.top_cell(), f"{self.name}_inductor2")
