"""RingedCell, the base of every cell: a core inside a guard ring, and the helpers of the PCell twins."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db
import pint

from ..base import units
from ..base.pcell import PCellRunner
from ..base.tech import sg13g2
from ..base.units import Q_
from ..checks.layout_check import CentroidRule, LayoutRules, RingRule, WellTieRule
from ..primitives.primitive import Canvas, Pin, Port, Primitive, copy_cell
from ..primitives.ring import GuardRing


# one grid step; a common-centroid pair drawn by the generator is exact
CENTROID_TOLERANCE_NM = 5


@dataclass(frozen=True)
class RingedCell(Primitive):
    """A core drawn inside a guard ring, with its lower-left corner at the origin."""

    name: str = "ringed"
    clearance: pint.Quantity = Q_(1.0, "um")
    ring_width: pint.Quantity = Q_(0.5, "um")
    isolated: bool = False
    opening: tuple | None = None

    def __post_init__(self):
        set_ = lambda key, value: object.__setattr__(self, key, value)
        set_("clearance", units.length("clearance", self.clearance, minimum=Q_(0.5, "um")))
        set_("ring_width", units.length("ring_width", self.ring_width))

    def core_ports(self) -> tuple[Port, ...]:
        raise NotImplementedError

    def core_devices(self) -> list[str]:
        raise NotImplementedError

    def ports(self):
        names = {port.name for port in self.core_ports()}
        return self.core_ports() + tuple(port for port in self.ring().ports() if port.name not in names)

    def devices(self):
        return self.core_devices() + self.ring().devices()

    def ordered(self, pins) -> tuple[Pin, ...]:
        order = {name: index for index, name in enumerate(self.port_names())}
        return tuple(sorted(pins, key=lambda pin: order[pin.port]))

    def core_box(self) -> tuple[int, int, int, int]:
        raise NotImplementedError

    def ring_opening(self) -> tuple[int, int]:
        """Width and height inside the ring, nm: the core and its clearance, or `opening` where that is larger.

        A cell and its twin take the larger opening of the two, so that their rings and isolbox are one size.
        """
        left, bottom, right, top = self.core_box()
        gap = units.nm(self.clearance)
        width, height = right - left + 2 * gap, top - bottom + 2 * gap
        if self.opening is not None:
            width, height = max(width, self.opening[0]), max(height, self.opening[1])
        return width, height

    def ring(self) -> GuardRing:
        width, height = self.ring_opening()
        return GuardRing(name=f"{self.name}_ring", inner_width=Q_(width, "nm"), inner_height=Q_(height, "nm"),
                         width=self.ring_width, net="VSS", isolated=self.isolated)

    def core_offset(self) -> tuple[int, int]:
        """Where the core's own origin lands in this cell."""
        left, bottom, _, _ = self.core_box()
        edge = self.ring_offset()[0] + units.nm(self.clearance)
        return edge - left, edge - bottom

    def ring_offset(self) -> tuple[int, int]:
        """The ring's outermost edge sits on the origin."""
        left, bottom, _, _ = self.ring().outline()
        return -left, -bottom

    def layout_rules(self) -> LayoutRules:
        """What check-layout holds this cell's GDS to: every drawn device inside each ring of its guard ring,
        and for an isolated ring the NWell ring over nBuLay and tied to its well net."""
        group = f"{self.name}_core"
        devices = self.guarded_devices()
        rings = [RingRule(group, "ptap", devices)]
        ties = []
        if self.isolated:
            rings.append(RingRule(group, "nwell", devices))
            ties.append(WellTieRule(group, self.ring().well_net, devices))
        return LayoutRules(self.name, tuple(rings), self.centroid_rules(), tuple(ties))

    def guarded_devices(self) -> str:
        """The kind of drawn device that the guard ring must hold."""
        return "mos"

    def centroid_rules(self) -> tuple[CentroidRule, ...]:
        return ()

    def without_own_extraction(self) -> str | None:
        """Why KLayout-PEX does not extract this cell, or None when it does."""
        return None

    def outside_elements(self) -> list[tuple[str, str, float]]:
        """Elements that the description adds to the extracted netlist (name, kind, net, net, value)."""
        return []

    def resistive_nets(self) -> tuple[str, ...]:
        """Nets whose wiring must come out of extraction with resistance."""
        return ()

    def floating_nets(self) -> dict[str, str]:
        """Nets that the extraction may leave undriven, by KLayout-PEX's name, each with its reason."""
        return {}

    def inner_nets(self) -> tuple[str, ...]:
        """Nets labelled inside the cell that are not ports."""
        return ()

    def shorted_dummies(self) -> list[str]:
        """Dummy devices that the layout holds and the schematic leaves out, as SPICE lines."""
        return []

    def ring_pins(self) -> list[Pin]:
        dx, dy = self.ring_offset()
        return [pin.moved(dx, dy) for pin in self.ring().pins()]


def _box(box: db.Box) -> tuple[int, int, int, int]:
    return (box.left, box.bottom, box.right, box.top)


# PCell twins: kit devices side by side, strapped like the drawn cell

def pcell_devices(name: str, runner: PCellRunner | None, requests: list, counts) -> list[dict]:
    """Each PCell device as drawn by the kit: its layout, Metal1 strips and gates, nm.

    The pmos PCell draws its pins as a second copy of the strip or gate on the drawing layer, so repeated boxes
    are taken once. A device of n fingers must give n + 1 strips and n gates.
    """
    tech = sg13g2()
    metal, poly = tech.layer("Metal1"), tech.layer("GatPoly")
    devices = []
    for layout, request, count in zip((runner or PCellRunner()).load(requests), requests, counts):
        top = layout.top_cell()
        strips = sorted({_box(shape.box) for shape in top.shapes(layout.layer(metal.layer, metal.datatype)).each()})
        gates = sorted({_box(shape.box) for shape in top.shapes(layout.layer(poly.layer, poly.datatype)).each()})
        if len(strips) != count + 1 or len(gates) != count:
            raise RuntimeError(f"{name}: the {request.pcell} PCell of {count} fingers gave {len(strips)} Metal1 "
                               f"strips and {len(gates)} gates")
        devices.append({"layout": layout, "cell": top, "strips": strips, "gates": gates, "bbox": _box(top.bbox())})
    return devices


def twin_gate_bar(placements: list[int], drawn: list[dict], bar: tuple[int, int], tech) -> tuple[int, int, int, int]:
    """Poly strap under every gate finger of the placed devices, between `bar`'s bottom and top, core nm."""
    bottom, top = bar
    gates = [(x + g[0], x + g[2]) for x, device in zip(placements, drawn) for g in device["gates"]]
    pad = tech.nm("Cnt_a") // 2 + tech.nm("Cnt_d")
    middle_first = (gates[0][0] + gates[0][1]) // 2
    middle_last = (gates[-1][0] + gates[-1][1]) // 2
    return (middle_first - pad, bottom, middle_last + pad, top)


def draw_twin_core(twin, canvas: Canvas, suffixes, buses: dict, bus_width: int, drains):
    """A twin's PCell devices, their gate strap and straps to the buses, its Metal2 pins and its ring.

    Device k is copied in as NAME_suffixes[k]; its even strips go to S and its odd strips to drains[k].
    """
    tech = canvas.tech
    layout = canvas.layout
    dx, dy = twin.core_offset()

    # kit devices, copied in as subcells
    for suffix, x, device in zip(suffixes, twin.placements(), twin.drawn):
        sub = copy_cell(layout, device["cell"], f"{twin.name}_{suffix}")
        canvas.cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(x + dx, dy)))

    # gate strap
    left, bottom, right, top = twin.gate_bar_box()
    canvas.box("GatPoly", left + dx, bottom + dy, right + dx, top + dy)
    contact = tech.nm("Cnt_a")
    for x, device in zip(twin.placements(), twin.drawn):
        for gate in device["gates"]:
            middle = x + (gate[0] + gate[2]) // 2 + dx
            y = bottom + tech.nm("Cnt_d") + dy
            canvas.box("Cont", middle - contact // 2, y, middle + contact // 2, y + contact)
    for pin in twin.pins():
        if pin.metal == "Metal1" and pin.port == "G":
            canvas.box("Metal1", *pin.box)

    # strips up to the buses, sources on even strips
    for x, device, drain in zip(twin.placements(), twin.drawn, drains):
        for index, strip in enumerate(device["strips"]):
            net = "S" if index % 2 == 0 else drain
            middle = x + (strip[0] + strip[2]) // 2 + dx
            half = (strip[2] - strip[0]) // 2
            canvas.strap(middle, half, strip[3] + dy - 10, buses[net] + dy, bus_width)

    for pin in twin.pins():
        if pin.metal == "Metal2":
            canvas.box("Metal2", *pin.box)

    ring_cell = twin.ring().draw(layout, labels=False)
    canvas.cell.insert(db.CellInstArray(ring_cell.cell_index(), db.Trans(*twin.ring_offset())))
