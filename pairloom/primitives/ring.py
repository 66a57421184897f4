"""GuardRing: a closed ptap ring, its isolated variant on nBuLay, and its variant around an NWell."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db
import pint

from ..base import units
from ..base.units import ParameterError, Q_
from .primitive import Canvas, Pin, Port, Primitive

Box = tuple[int, int, int, int]
NBL_INSET = 400


def grown(box: Box, by: int) -> Box:
    left, bottom, right, top = box
    return (left - by, bottom - by, right + by, top + by)


def frame(inner: Box, width: int) -> list[Box]:
    """Four boxes that close a ring of `width` around `inner`: bottom, top, left, right."""
    left, bottom, right, top = grown(inner, width)
    return [
        (left, bottom, right, inner[1]),
        (left, inner[3], right, top),
        (left, inner[1], inner[0], inner[3]),
        (inner[2], inner[1], right, inner[3]),
    ]


@dataclass(frozen=True)
class GuardRing(Primitive):
    """A ptap ring around an opening of `inner_width` by `inner_height` whose lower-left corner is the origin.

    With `isolated`, the opening also sits on nBuLay inside an NWell ring (an ntap ring on `well_net`), and a
    second ptap ring outside it ties the substrate. The schematic then holds the kit's isolbox.

    With `nwell`, the opening and a closed ntap ring around it on `well_net` sit in one NWell, and the ptap
    ring surrounds the well at `gap`.
    """

    name: str = "guard_ring"
    inner_width: pint.Quantity = Q_(10, "um")
    inner_height: pint.Quantity = Q_(10, "um")
    width: pint.Quantity = Q_(0.5, "um")
    net: str = "VSS"
    isolated: bool = False
    nwell: bool = False
    well_net: str = "VDD"
    well_width: pint.Quantity = Q_(1.05, "um")
    gap: pint.Quantity = Q_(1.0, "um")

    def __post_init__(self):
        tech = self.technology()
        set_ = lambda key, value: object.__setattr__(self, key, value)
        set_("inner_width", units.length("inner_width", self.inner_width))
        set_("inner_height", units.length("inner_height", self.inner_height))
        minimum = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
        set_("width", units.length("width", self.width, minimum=Q_(minimum, "um")))
        well_minimum = minimum + 2 * tech.rule("NW_e")
        set_("well_width", units.length("well_width", self.well_width, minimum=Q_(well_minimum, "um")))
        set_("gap", units.length("gap", self.gap, minimum=Q_(tech.rule("NW_c") + tech.rule("pSD_c1"), "um")))
        for field_name in ("net", "well_net"):
            if not getattr(self, field_name).isidentifier():
                raise ParameterError(f"{field_name}: {getattr(self, field_name)!r} is not a net name")
        for field_name in ("isolated", "nwell"):
            if not isinstance(getattr(self, field_name), bool):
                raise ParameterError(f"{field_name}: {getattr(self, field_name)!r} is not true or false")
        if self.isolated and self.nwell:
            raise ParameterError("nwell: an isolated ring has its own NWell ring; choose one of the two")
        if (self.isolated or self.nwell) and self.well_net == self.net:
            raise ParameterError("well_net: the NWell ring must not sit on the ptap ring's net")

    # geometry, nm

    @property
    def opening(self) -> Box:
        return (0, 0, units.nm(self.inner_width), units.nm(self.inner_height))

    def ptap_rings(self) -> list[Box]:
        """Inner edge of each ptap ring: the first around the opening, the second outside the well. The `nwell`
        variant has one, outside its well."""
        if self.nwell:
            return [grown(self.well_box(), units.nm(self.gap))]
        rings = [self.opening]
        if self.isolated:
            rings.append(grown(self.well_opening(), units.nm(self.well_width) + units.nm(self.gap)))
        return rings

    def well_box(self) -> Box:
        """The NWell of the `nwell` variant: the opening and the ntap ring, with the kit's enclosure."""
        return grown(self.opening, units.nm(self.width) + self.technology().nm("NW_e"))

    def well_opening(self) -> Box:
        return grown(self.opening, units.nm(self.width) + units.nm(self.gap))

    def outline(self) -> Box:
        """Outermost drawn edge, implant included."""
        implant = self.technology().nm("pSD_c1")
        return grown(self.ptap_rings()[-1], units.nm(self.width) + implant)

    def ntap_ring(self) -> Box:
        """Inner edge of the ntap active inside the NWell ring."""
        return grown(self.well_opening(), self.technology().nm("NW_e"))

    def ntap_width(self) -> int:
        return units.nm(self.well_width) - 2 * self.technology().nm("NW_e")

    def well_outer(self) -> Box:
        return grown(self.well_opening(), units.nm(self.well_width))

    # views

    def ports(self):
        ports = [Port(self.net, "INOUT", "GROUND")]
        if self.isolated or self.nwell:
            ports.append(Port(self.well_net, "INOUT", "POWER"))
        return tuple(ports)

    def devices(self):
        if not self.isolated:
            return []
        left, bottom, right, top = self.well_outer()
        width = units.spice_um(Q_(right - left, "nm"))
        length = units.spice_um(Q_(top - bottom, "nm"))
        return [f"XISO {self.net} {self.well_net} {self.net} isolbox w={width} l={length}"]

    def pins(self):
        if self.nwell:
            ring = units.nm(self.width)
            return (Pin(self.net, "Metal1", frame(self.ptap_rings()[0], ring)[0]),
                    Pin(self.well_net, "Metal1", frame(self.opening, ring)[0]))
        ring = units.nm(self.width)
        pins = [Pin(self.net, "Metal1", frame(inner, ring)[0]) for inner in self.ptap_rings()]
        if self.isolated:
            pins.append(Pin(self.well_net, "Metal1", frame(self.ntap_ring(), self.ntap_width())[0]))
        return tuple(pins)

    def draw_shapes(self, canvas: Canvas):
        tech = canvas.tech
        implant = tech.nm("pSD_c1")
        ring = units.nm(self.width)
        for inner in self.ptap_rings():
            for side in frame(inner, ring):
                canvas.box("Activ", *side)
                canvas.box("Metal1", *side)
            for side in frame(grown(inner, -implant), ring + 2 * implant):
                canvas.box("pSD", *side)
            self.contacts(canvas, inner, ring)

        # ntap ring in the NWell
        if self.nwell:
            canvas.box("NWell", *self.well_box())
            for side in frame(self.opening, ring):
                canvas.box("Activ", *side)
                canvas.box("Metal1", *side)
            self.contacts(canvas, self.opening, ring)

        if self.isolated:
            well = units.nm(self.well_width)
            for side in frame(self.well_opening(), well):
                canvas.box("NWell", *side)
            for side in frame(self.ntap_ring(), self.ntap_width()):
                canvas.box("Activ", *side)
                canvas.box("Metal1", *side)
            runs = self.contacts(canvas, self.ntap_ring(), self.ntap_width(), centred=True)

            # The kit's decks take no Activ under Recog.diode as ntap, so the marker leaves the contact row open,
            # exactly as wide as the contacts. Its rest still reaches the NWell ring's edges, which the kit's
            # isolbox recognition measures, and touches every contact, which ties nBuLay in KLayout-PEX.
            marker = db.Region([db.Box(*side) for side in frame(self.well_opening(), well)])
            marker -= db.Region([db.Box(*run) for run in runs])
            canvas.cell.shapes(canvas.index("Recog.diode")).insert(marker.merged())

            self.straps(canvas)

            # buried layer, its edge 0.4 um inside the NWell ring's outer edge as the kit's isolbox draws it
            canvas.box("nBuLay", *grown(self.well_opening(), well - NBL_INSET))
            left, bottom, right, _ = self.well_outer()
            label = db.Text("isolbox", db.Trans((left + right) // 2, bottom + well // 2))
            canvas.cell.shapes(canvas.index("TEXT")).insert(label)

    def straps(self, canvas: Canvas):
        """Metal2 straps that join the two ptap rings across the NWell ring, at the middle of each side."""
        tech = canvas.tech
        ring = units.nm(self.width)
        via, space = tech.nm("V1_a"), tech.nm("V1_b")
        inner, outer = self.ptap_rings()
        middle = (inner[1] + inner[3]) // 2
        half = via + space // 2 + tech.nm("Mn_c1")
        for near, far in ((inner[0] - ring, outer[0] - ring), (inner[2], outer[2])):
            left, right = sorted((near, far))
            canvas.box("Metal2", left, middle - half, right + ring, middle + half)
            for x in (near, far):
                centre = x + ring // 2
                for y in (middle - space // 2 - via, middle + space // 2):
                    canvas.box("Via1", centre - via // 2, y, centre + via // 2, y + via)
                    canvas.box("Metal1", centre - ring // 2, y - tech.nm("V1_c1"), centre + ring // 2,
                               y + via + tech.nm("V1_c1"))

    def contacts(self, canvas: Canvas, inner: Box, ring: int, centred: bool = False) -> list[Box]:
        """One row of contacts along the middle of a ring of width `ring` around `inner`, and the box of each run.

        The bottom and top runs reach into the corners, or with `centred` stop at the ring's centre line, so that
        every contact lies on that line.
        """
        tech = canvas.tech
        contact, space, enclosure = tech.nm("Cnt_a"), tech.nm("Cnt_b"), tech.nm("Cnt_c")
        left, bottom, right, top = grown(inner, ring)
        offset = (ring - contact) // 2
        offset -= offset % tech.grid_nm
        pitch = contact + space
        reach = offset if centred else enclosure
        runs = (
            (left + reach, right - reach, bottom + offset, True),
            (left + reach, right - reach, top - ring + offset, True),
            (inner[1] + space - offset, inner[3] - space + offset, left + offset, False),
            (inner[1] + space - offset, inner[3] - space + offset, right - ring + offset, False),
        )
        boxes = []
        for start, stop, fixed, horizontal in runs:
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
            if horizontal:
                boxes.append((first, fixed, first + used, fixed + contact))
            else:
                boxes.append((fixed, first, fixed + contact, first + used))
        return boxes
