"""MIM cells for sign-off: a MimArray in its ptap ring, its PCell twin, and the steering gate's RC."""

from __future__ import annotations

from dataclasses import dataclass, field, replace

import klayout.db as db

from ..base import units
from ..checks.layout_check import CentroidRule, LayoutRules, RingRule
from ..primitives.mim import SPINE, MimArray, via_grid
from ..primitives.primitive import Canvas
from ..primitives.resistor import PolyResistor
from ..primitives.ring import frame
from .ringed import CENTROID_TOLERANCE_NM, RingedCell

Box = tuple[int, int, int, int]

NO_MIM_DEVICE = ("because KLayout-PEX 0.11.1 knows no cap_cmim device and writes each unit's plates as wiring; "
                 "signoff signs the cell off on Magic's extraction")

# metals and vias from Metal1 up to TopMetal1
STACK = (("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4"), ("Metal5", "TopVia1"),
         ("TopMetal1", None))


def stack(canvas: Canvas, box: Box, lowest: str, highest: str):
    """Metal pads from `lowest` to `highest` over `box`, with a via grid between each pair."""
    names = [metal for metal, _ in STACK]
    first, last = names.index(lowest), names.index(highest)
    for metal, via in STACK[first:last + 1]:
        canvas.box(metal, *box)
        if via is not None and metal != highest:
            via_grid(canvas, via, box)


def moved(box: Box, dx: int, dy: int) -> Box:
    left, bottom, right, top = box
    return (left + dx, bottom + dy, right + dx, top + dy)


def tie_to_ring(cell: RingedCell, canvas: Canvas, spine: Box):
    """The ground spine (in the cell's nm) down to the ring's bottom side, and a via stack onto its Metal1."""
    ring_x, ring_y = cell.ring_offset()
    side = moved(frame(cell.ring().opening, units.nm(cell.ring_width))[0], ring_x, ring_y)
    canvas.box("Metal5", spine[0], side[1], spine[2], spine[1] + SPINE)
    stack(canvas, (spine[0], side[1], spine[2], side[3]), "Metal1", "Metal5")


@dataclass(frozen=True)
class MimCell(RingedCell):
    """One MimArray inside a ptap ring on its ground net. The array's ground spine drops to the ring."""

    name: str = "mim_cell"
    array: MimArray = field(default_factory=lambda: MimArray(capacitors=()))

    def __post_init__(self):
        super().__post_init__()
        if self.array.ground != "VSS":
            raise units.ParameterError(f"array: ground {self.array.ground!r} must be VSS, the ring's net")

    def core_ports(self):
        return self.array.ports()

    def core_devices(self):
        return self.array.devices()

    def guarded_devices(self):
        return "cmim"

    def without_own_extraction(self):
        return NO_MIM_DEVICE

    def core_box(self):
        return self.array.outline()

    def pins(self):
        dx, dy = self.core_offset()
        return self.ordered([pin.moved(dx, dy) for pin in self.array.pins()] + self.ring_pins())

    def centroid_rules(self):
        if len(self.array.capacitors) < 2 or self.array.plain:
            return ()
        nets = tuple(capacitor.top for capacitor in self.array.capacitors)
        return (CentroidRule(self.array.name, nets, CENTROID_TOLERANCE_NM, "cmim"),)

    def draw_shapes(self, canvas: Canvas):
        array = self.array
        cell = array.draw(canvas.layout, labels=False)
        canvas.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(*self.core_offset())))
        if array.ground in array.bottom_nets():
            tie_to_ring(self, canvas, moved(array.spine_box(array.ground, False), *self.core_offset()))
        ring = self.ring().draw(canvas.layout, labels=False)
        canvas.cell.insert(db.CellInstArray(ring.cell_index(), db.Trans(*self.ring_offset())))


def twin_array(array: MimArray, name: str) -> MimArray:
    """The same units as plain PCell devices: row by row, each capacitor's units together."""
    return replace(array, name=name, plain=True, columns=None)


@dataclass(frozen=True)
class SteeringCell(RingedCell):
    """A steering gate's RC: the feed resistor from EN to GATE and the MIM from GATE to VSS, in one ptap ring.

    The resistor stands left of the array; its GATE head climbs to TopMetal1 and joins the array's top spine.
    """

    name: str = "steer_cell"
    resistor: PolyResistor = field(default_factory=lambda: PolyResistor(net_a="EN", net_b="GATE"))
    array: MimArray = field(default_factory=lambda: MimArray(capacitors=()))
    gap: int = 6000

    def __post_init__(self):
        super().__post_init__()
        if self.resistor.bulk != "VSS" or self.array.ground != "VSS":
            raise units.ParameterError("resistor, array: both must sit on VSS, the ring's net")
        tops = self.array.top_nets()
        if tops != [self.resistor.net_b]:
            raise units.ParameterError(f"array: its top plates ({', '.join(tops)}) must be the resistor's "
                                       f"{self.resistor.net_b}")

    def core_ports(self):
        names = [self.resistor.net_a, self.resistor.net_b, "VSS"]
        ports = {port.name: port for port in self.resistor.ports() + self.array.ports()}
        return tuple(ports[name] for name in names)

    def core_devices(self):
        return self.resistor.devices() + self.array.devices()

    def guarded_devices(self):
        return "cmim"

    def without_own_extraction(self):
        return NO_MIM_DEVICE

    def layout_rules(self):
        """The ring must hold the feed's strips as well as the MIM units."""
        rules = super().layout_rules()
        extra = RingRule(f"{self.name}_core", "ptap", "rppd")
        return LayoutRules(rules.cell, rules.rings + (extra,), rules.centroids, rules.well_ties)

    def array_offset(self) -> tuple[int, int]:
        """Where the array's origin lands in the core, whose origin is the resistor's."""
        resistor = self.resistor.outline()
        array = self.array.outline()
        return resistor[2] + self.gap - array[0], resistor[1] - array[1]

    def core_box(self):
        resistor = self.resistor.outline()
        dx, dy = self.array_offset()
        array = moved(self.array.outline(), dx, dy)
        return (resistor[0], min(resistor[1], array[1]), array[2], max(resistor[3], array[3]))

    def resistive_nets(self):
        return (self.resistor.net_a, self.resistor.net_b)

    def inner_nets(self):
        return tuple(self.resistor.links())

    def gate_route(self) -> tuple[Box, Box]:
        """The climb beside the GATE head (Metal1 to TopMetal1) and the TopMetal1 strap to the array's spine,
        in core nm."""
        heads = {pin.port: pin.box for pin in self.resistor.pins()}
        head = heads[self.resistor.net_b]
        dx, dy = self.array_offset()
        spine = moved(self.array.spine_box(self.resistor.net_b, True), dx, dy)
        outline = self.resistor.outline()
        left = outline[2] + 1000
        climb = (left, head[1], left + SPINE, head[1] + SPINE)
        strap_bottom = min(max(climb[1], spine[1]), spine[3] - SPINE)
        return climb, (left, strap_bottom, spine[2], strap_bottom + SPINE)

    def pins(self):
        dx, dy = self.core_offset()
        heads = {pin.port: pin for pin in self.resistor.pins()}
        array_x, array_y = self.array_offset()
        own = [heads[self.resistor.net_a].moved(dx, dy)]
        own += [pin.moved(array_x + dx, array_y + dy) for pin in self.array.pins()
                if pin.port == self.resistor.net_b]
        return self.ordered(own + self.ring_pins())

    def draw_shapes(self, canvas: Canvas):
        dx, dy = self.core_offset()
        resistor = self.resistor.draw(canvas.layout, labels=False)
        canvas.cell.insert(db.CellInstArray(resistor.cell_index(), db.Trans(dx, dy)))
        text = canvas.index("Metal1.text")
        for node, (left, bottom, right, top) in self.resistor.link_boxes():
            canvas.cell.shapes(text).insert(db.Text(node, db.Trans((left + right) // 2 + dx, (bottom + top) // 2 + dy)))

        array_x, array_y = self.array_offset()
        array = self.array.draw(canvas.layout, labels=False)
        canvas.cell.insert(db.CellInstArray(array.cell_index(), db.Trans(array_x + dx, array_y + dy)))

        # GATE: head to the climb on Metal1, up to TopMetal1, across to the spine
        head = {pin.port: pin.box for pin in self.resistor.pins()}[self.resistor.net_b]
        climb, strap = self.gate_route()
        canvas.box("Metal1", *moved((head[0], head[1], climb[2], head[3]), dx, dy))
        stack(canvas, moved(climb, dx, dy), "Metal1", "TopMetal1")
        riser = (climb[0], min(climb[1], strap[1]), climb[2], max(climb[3], strap[3]))
        canvas.box("TopMetal1", *moved(riser, dx, dy))
        canvas.box("TopMetal1", *moved(strap, dx, dy))

        tie_to_ring(self, canvas, moved(self.array.spine_box("VSS", False), array_x + dx, array_y + dy))

        ring = self.ring().draw(canvas.layout, labels=False)
        canvas.cell.insert(db.CellInstArray(ring.cell_index(), db.Trans(*self.ring_offset())))

