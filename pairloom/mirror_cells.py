"""Mirror cells for sign-off: a Mirror in its guard ring, and its PCell twin."""

from __future__ import annotations

from dataclasses import dataclass, field
from functools import cached_property

import klayout.db as db
import pint

from . import units
from .cells import CENTROID_TOLERANCE_NM, RingedCell, copy_cell, _box
from .layout_check import CentroidRule, LayoutRules, RingRule
from .mirror import RING_NET, Mirror
from .pcell import PCellRequest, PCellRunner
from .primitive import Canvas, Pin
from .ring import GuardRing
from .units import ParameterError, Q_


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
        """Each PCell device as drawn by the kit: its layout, strips and gates, nm.

        The pmos PCell draws its pins as a second copy of the strip or gate on the drawing layer, so repeated
        boxes are taken once.
        """
        runner = self.runner or PCellRunner()
        tech = self.technology()
        metal = tech.layer("Metal1")
        poly = tech.layer("GatPoly")
        devices = []
        for layout, count in zip(runner.load(self.requests()), self.mirror.fingers):
            top = layout.top_cell()
            strips = sorted({_box(shape.box) for shape in top.shapes(layout.layer(*metal.spec)).each()})
            gates = sorted({_box(shape.box) for shape in top.shapes(layout.layer(*poly.spec)).each()})
            if len(strips) != count + 1 or len(gates) != count:
                raise RuntimeError(f"{self.name}: the {self.mirror.kind} PCell of {count} fingers gave "
                                   f"{len(strips)} Metal1 strips and {len(gates)} gates")
            devices.append({"layout": layout, "cell": top, "strips": strips, "gates": gates, "bbox": _box(top.bbox())})
        return devices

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
        bottom, top = self.mirror.gate_bar()
        gates = [(x + g[0], x + g[2]) for x, device in zip(self.placements(), self.drawn) for g in device["gates"]]
        pad = self.technology().nm("Cnt_a") // 2 + self.technology().nm("Cnt_d")
        middle_first = (gates[0][0] + gates[0][1]) // 2
        middle_last = (gates[-1][0] + gates[-1][1]) // 2
        return (middle_first - pad, bottom, middle_last + pad, top)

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
        tech = canvas.tech
        mirror = self.mirror
        layout = canvas.layout
        dx, dy = self.core_offset()

        # kit devices, copied in as subcells
        for name, x, device in zip(mirror.device_names, self.placements(), self.drawn):
            sub = copy_cell(layout, device["cell"], f"{self.name}_{name.lower()}")
            canvas.cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(x + dx, dy)))

        # gate strap
        left, bottom, right, top = self.gate_bar_box()
        canvas.box("GatPoly", left + dx, bottom + dy, right + dx, top + dy)
        contact = tech.nm("Cnt_a")
        for x, device in zip(self.placements(), self.drawn):
            for gate in device["gates"]:
                middle = x + (gate[0] + gate[2]) // 2 + dx
                y = bottom + tech.nm("Cnt_d") + dy
                canvas.box("Cont", middle - contact // 2, y, middle + contact // 2, y + contact)
        for pin in self.pins():
            if pin.metal == "Metal1" and pin.port == "G":
                canvas.box("Metal1", *pin.box)

        # strips up to the buses, sources on even strips
        buses = mirror.bus_y()
        width = units.nm(mirror.bus_width)
        for x, device, drain in zip(self.placements(), self.drawn, mirror.drains):
            for index, strip in enumerate(device["strips"]):
                net = "S" if index % 2 == 0 else drain
                middle = x + (strip[0] + strip[2]) // 2 + dx
                half = (strip[2] - strip[0]) // 2
                canvas.strap(middle, half, strip[3] + dy - 10, buses[net] + dy, width)

        for pin in self.pins():
            if pin.metal == "Metal2":
                canvas.box("Metal2", *pin.box)

        ring_cell = self.ring().draw(layout, labels=False)
        canvas.cell.insert(db.CellInstArray(ring_cell.cell_index(), db.Trans(*self.ring_offset())))


def outline(*boxes) -> tuple[int, int, int, int]:
    """The smallest box around all of `boxes`."""
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))
