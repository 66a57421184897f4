"""Resistor cells for sign-off: a PolyResistor in its ptap ring, and its PCell twin."""

from __future__ import annotations

from dataclasses import dataclass, field
from functools import cached_property

import klayout.db as db

from ..base import units
from ..base.pcell import PCellError, PCellRequest, PCellRunner
from ..primitives.primitive import Canvas, Pin, copy_cell
from ..primitives.resistor import PolyResistor
from .ringed import RingedCell

Box = tuple[int, int, int, int]


@dataclass(frozen=True)
class ResistorCell(RingedCell):
    """One PolyResistor inside a ptap ring on its bulk net, which ties the substrate under the strips."""

    name: str = "resistor_cell"
    resistor: PolyResistor = field(default_factory=PolyResistor)

    def __post_init__(self):
        super().__post_init__()
        if self.resistor.bulk != "VSS":
            raise units.ParameterError(f"resistor: bulk {self.resistor.bulk!r} must be VSS, the ring's net")

    def core_ports(self):
        return self.resistor.ports()

    def core_devices(self):
        return self.resistor.devices()

    def guarded_devices(self):
        return "rppd"

    def core_box(self):
        return self.resistor.outline()

    def head_pins(self) -> list[Pin]:
        return list(self.resistor.pins())

    def link_boxes(self) -> list[tuple[str, Box]]:
        return self.resistor.link_boxes()

    def pins(self):
        dx, dy = self.core_offset()
        return self.ordered([pin.moved(dx, dy) for pin in self.head_pins()] + self.ring_pins())

    def resistive_nets(self):
        return (self.resistor.net_a, self.resistor.net_b)

    def inner_nets(self):
        return tuple(self.resistor.links())

    def draw_core(self, canvas: Canvas, dx: int, dy: int):
        """The strips and their links, with the core's origin at (dx, dy)."""
        cell = self.resistor.draw(canvas.layout, labels=False)
        canvas.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))

    def draw_shapes(self, canvas: Canvas):
        dx, dy = self.core_offset()
        self.draw_core(canvas, dx, dy)

        # inner nodes, named as in the schematic
        text = canvas.index("Metal1.text")
        for node, (left, bottom, right, top) in self.link_boxes():
            label = db.Text(node, db.Trans((left + right) // 2 + dx, (bottom + top) // 2 + dy))
            canvas.cell.shapes(text).insert(label)

        ring = self.ring().draw(canvas.layout, labels=False)
        canvas.cell.insert(db.CellInstArray(ring.cell_index(), db.Trans(*self.ring_offset())))


@dataclass(frozen=True)
class ResistorTwin(ResistorCell):
    """The same segments, one SG13_dev rppd PCell each, joined on Metal1 in the same ring."""

    name: str = "resistor_twin"
    runner: PCellRunner | None = field(default=None, compare=False, repr=False)

    def request(self) -> PCellRequest:
        resistor = self.resistor
        return PCellRequest.make("rppd", w=units.spice_um(resistor.width), l=units.spice_um(resistor.length))

    @cached_property
    def drawn(self) -> db.Layout:
        return (self.runner or PCellRunner()).load([self.request()])[0]

    def heads(self) -> tuple[Box, Box]:
        """The PCell's Metal1 over its bottom and its top contacts."""
        layout = self.drawn
        metal = self.technology().layer("Metal1")
        index = layout.find_layer(metal.layer, metal.datatype)
        boxes = [] if index is None else sorted(
            (shape.box.bottom, (shape.box.left, shape.box.bottom, shape.box.right, shape.box.top))
            for shape in layout.top_cell().shapes(index).each())
        if len(boxes) != 2:
            raise PCellError(f"{self.name}: the rppd PCell gave {len(boxes)} Metal1 shapes, not one on each head")
        return boxes[0][1], boxes[1][1]

    def head_box(self, index: int, top: bool) -> Box:
        left, bottom, right, top_edge = self.heads()[1 if top else 0]
        x = index * self.resistor.pitch
        return (left + x, bottom, right + x, top_edge)

    def head_pins(self):
        resistor = self.resistor
        heads = {node: self.head_box(index, top) for node, index, top in resistor.ends()}
        return [Pin(resistor.net_a, "Metal1", heads[resistor.net_a]),
                Pin(resistor.net_b, "Metal1", heads[resistor.net_b])]

    def link_boxes(self):
        boxes = []
        for index, node in enumerate(self.resistor.links()):
            top = index % 2 == 0
            left, bottom, _, top_edge = self.head_box(index, top)
            boxes.append((node, (left, bottom, self.head_box(index + 1, top)[2], top_edge)))
        return boxes

    def core_box(self):
        box = self.drawn.top_cell().bbox()
        right = (self.resistor.segments - 1) * self.resistor.pitch + box.right
        return (box.left, box.bottom, right, box.top)

    def draw_core(self, canvas, dx, dy):
        cell = copy_cell(canvas.layout, self.drawn.top_cell(), f"{self.name}_rppd")
        for index in range(self.resistor.segments):
            x = index * self.resistor.pitch + dx
            canvas.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, dy)))
        for _, (left, bottom, right, top) in self.link_boxes():
            canvas.box("Metal1", left + dx, bottom + dy, right + dx, top + dy)
