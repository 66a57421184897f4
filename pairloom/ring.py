"""GuardRing: a closed ptap ring tied to one net."""

from __future__ import annotations

from dataclasses import dataclass

import pint

from . import units
from .primitive import Canvas, Pin, Port, Primitive
from .units import ParameterError, Q_


@dataclass(frozen=True)
class GuardRing(Primitive):
    """A ptap ring whose inner opening is `inner_width` by `inner_height`, lower-left corner at the origin."""

    name: str = "guard_ring"
    inner_width: pint.Quantity = Q_(10, "um")
    inner_height: pint.Quantity = Q_(10, "um")
    width: pint.Quantity = Q_(0.5, "um")
    net: str = "VSS"

    def __post_init__(self):
        tech = self.technology()
        set_ = lambda key, value: object.__setattr__(self, key, value)
        set_("inner_width", units.length("inner_width", self.inner_width))
        set_("inner_height", units.length("inner_height", self.inner_height))
        minimum = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
        set_("width", units.length("width", self.width, minimum=Q_(minimum, "um")))
        if not self.net.isidentifier():
            raise ParameterError(f"net: {self.net!r} is not a net name")

    def ports(self):
        return (Port(self.net, "INOUT", "GROUND"),)

    def devices(self):
        return []

    def outline(self) -> tuple[int, int, int, int]:
        """Outer edge of the ring's active, nm."""
        ring = units.nm(self.width)
        return (-ring, -ring, units.nm(self.inner_width) + ring, units.nm(self.inner_height) + ring)

    def sides(self) -> list[tuple[int, int, int, int]]:
        left, bottom, right, top = self.outline()
        ring = units.nm(self.width)
        return [
            (left, bottom, right, bottom + ring),
            (left, top - ring, right, top),
            (left, bottom + ring, left + ring, top - ring),
            (right - ring, bottom + ring, right, top - ring),
        ]

    def pins(self):
        return (Pin(self.net, "Metal1", self.sides()[0]),)

    def draw_shapes(self, canvas: Canvas):
        tech = canvas.tech
        implant = tech.nm("pSD_c1")
        contact, space, enclosure = tech.nm("Cnt_a"), tech.nm("Cnt_b"), tech.nm("Cnt_c")
        left, bottom, right, top = self.outline()
        ring = units.nm(self.width)
        for side in self.sides():
            canvas.box("Activ", *side)
            canvas.box("Metal1", *side)
        canvas.box("pSD", left - implant, bottom - implant, right + implant, bottom + ring + implant)
        canvas.box("pSD", left - implant, top - ring - implant, right + implant, top + implant)
        canvas.box("pSD", left - implant, bottom + ring + implant, left + ring + implant, top - ring - implant)
        canvas.box("pSD", right - ring - implant, bottom + ring + implant, right + implant, top - ring - implant)

        # one row of contacts along the ring's centre line
        offset = (ring - contact) // 2
        pitch = contact + space
        for start, stop, fixed, horizontal in (
            (left + enclosure, right - enclosure, bottom + offset, True),
            (left + enclosure, right - enclosure, top - ring + offset, True),
            (bottom + ring + space - offset, top - ring - space + offset, left + offset, False),
            (bottom + ring + space - offset, top - ring - space + offset, right - ring + offset, False),
        ):
            count = (stop - start + space) // pitch
            if count < 1:
                continue
            used = count * pitch - space
            first = start + (stop - start - used) // 2
            first -= first % tech.grid_nm
            for index in range(count):
                a = first + index * pitch
                if horizontal:
                    canvas.box("Cont", a, fixed, a + contact, fixed + contact)
                else:
                    canvas.box("Cont", fixed, a, fixed + contact, a + contact)
