"""PolyResistor: the kit's rppd in equal unit segments, joined in series on Metal1."""

from __future__ import annotations

from dataclasses import dataclass, field

import pint

from ..base import units
from ..base.units import ParameterError, Q_
from .primitive import Canvas, Pin, Port, Primitive

# The kit's rppd (SG13G2 Process Specification, section 2.8): sheet resistance in ohm at each res corner of the
# kit's models (the specification gives 260 ohm, from 235 to 285), line width delta in um, metal-to-body
# resistance of each head in ohm um, and the temperature coefficients of the sheet (per K, per K2) and the heads.
RPPD_SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
RPPD_WIDTH_DELTA = 0.006
RPPD_HEAD_RESISTANCE = 35.0
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_HEAD_TC = -950e-6
RPPD_NOMINAL_TEMPERATURE = 27.0

# The kit's rppd subcircuit hands its model card w plus the width delta, and the card's xw adds the delta again,
# so the simulated strip is 12 nm wider than drawn. We follow the model, which every simulation uses. At 0.5 um
# it gives 1.2 percent less than the specification's 6 nm.
RPPD_MODEL_WIDENING = 2 * RPPD_WIDTH_DELTA

RES_CORNERS = ("typ", "bcs", "wcs")

# A longer strip is folded into more segments, which keeps the cell near square.
LONGEST_SEGMENT = 100.0
MOST_SEGMENTS = 64
TOLERANCE = 0.01


def rppd_resistance(width: float, length: float, corner: str = "typ", temperature: float = 27.0,
                    widening: float = RPPD_MODEL_WIDENING) -> float:
    """Resistance (ohm) of one rppd strip of drawn width and length (um), heads included, at a res corner and a
    temperature (C), as the kit's model gives it with the strip `widening` um wider than drawn."""
    if corner not in RPPD_SHEET:
        raise ParameterError(f"corner: {corner!r} is not one of {', '.join(RES_CORNERS)}")
    rise = temperature - RPPD_NOMINAL_TEMPERATURE
    sheet = RPPD_SHEET[corner] * (1 + RPPD_TC1 * rise + RPPD_TC2 * rise ** 2)
    heads = 2 * RPPD_HEAD_RESISTANCE / width * (1 + RPPD_HEAD_TC * rise)
    return sheet * length / (width + widening) + heads


def rppd_length(resistance: float, width: float, widening: float = RPPD_MODEL_WIDENING) -> float:
    """The drawn length (um) of an rppd strip of `width` (um) that gives `resistance` (ohm) at typ and 27 C."""
    return (resistance - 2 * RPPD_HEAD_RESISTANCE / width) * (width + widening) / RPPD_SHEET["typ"]


@dataclass(frozen=True)
class PolyResistor(Primitive):
    """`value` at typ as `segments` equal rppd strips of `width`, side by side, in series from `net_a` to `net_b`.

    Segment k runs up when k is even and down when it is odd, so the Metal1 links join the top heads of segments
    0 and 1, the bottom heads of 1 and 2, and so on. `bulk` is the kit's bn terminal, the substrate under the
    strips. The lower-left corner of the first strip's body is the origin.
    """

    name: str = "rppd"
    value: pint.Quantity = Q_(50, "kohm")
    width: pint.Quantity = Q_(0.5, "um")
    segments: int = 4
    spacing: pint.Quantity = Q_(1.0, "um")
    net_a: str = "A"
    net_b: str = "B"
    bulk: str = "VSS"
    device: str = "R"
    length: pint.Quantity = field(init=False)

    def __post_init__(self):
        tech = self.technology()
        set_ = lambda key, value: object.__setattr__(self, key, value)
        set_("value", units.quantity("value", self.value, "ohm", minimum=0, strict_minimum=True))
        set_("width", units.length("width", self.width, minimum=Q_(tech.rule("rppd_minW"), "um")))
        units.count("segments", self.segments, minimum=1, maximum=MOST_SEGMENTS)

        # neighbours keep their SalBlock apart by the rule's space
        closest = 2 * tech.nm("Sal_c") + tech.nm("Sal_b")
        set_("spacing", units.length("spacing", self.spacing, minimum=Q_(closest / 1000, "um")))

        taken = {node: "an inner node" for node in self.links()}
        for field_name in ("net_a", "net_b", "bulk"):
            net = getattr(self, field_name)
            if not isinstance(net, str) or not net.isidentifier():
                raise ParameterError(f"{field_name}: {net!r} is not a net name")
            if net in taken:
                raise ParameterError(f"{field_name}: {net!r} must differ from {taken[net]}")
            taken[net] = field_name
        if not isinstance(self.device, str) or not self.device.isidentifier():
            raise ParameterError(f"device: {self.device!r} is not an instance name")
        set_("length", self.segment_length())

    def segment_length(self) -> pint.Quantity:
        """Each segment's length on the grid, for `value` at typ within one percent."""
        tech = self.technology()
        width = self.width.to("um").magnitude
        share = self.value.to("ohm").magnitude / self.segments
        exact = rppd_length(share, width)
        shortest = tech.rule("rppd_minL")
        given = f"{self.value.magnitude:.6g} ohm in {self.segments} segment{'s' if self.segments > 1 else ''}"
        if exact > LONGEST_SEGMENT:
            raise ParameterError(f"segments: {given} of {width:g} um needs {exact:.1f} um segments, longer than "
                                 f"{LONGEST_SEGMENT:g} um; use more segments")

        step = round(units.GRID.to("nm").magnitude)
        drawn = max(round(exact * 1000 / step) * step, round(shortest * 1000))
        got = self.segments * rppd_resistance(width, drawn / 1000)
        wanted = share * self.segments
        if abs(got / wanted - 1) <= TOLERANCE:
            return Q_(drawn / 1000, "um")
        if exact < shortest and wanted >= rppd_resistance(width, shortest) * (1 - TOLERANCE):
            raise ParameterError(f"segments: {given} needs {exact:.3f} um segments, shorter than the kit's "
                                 f"{shortest:g} um; use fewer segments")
        raise ParameterError(f"value: {given} of {width:g} um can't be drawn within {TOLERANCE:.0%} on the "
                             f"{step:g} nm grid; the nearest gives {got:.4g} ohm")

    def links(self) -> list[str]:
        """The inner nodes between segments, first to last."""
        return [f"link{index}" for index in range(1, self.segments)]

    def nodes(self) -> list[str]:
        return [self.net_a, *self.links(), self.net_b]

    def resistance(self, corner: str = "typ", temperature: float = 27.0) -> pint.Quantity:
        """The drawn resistor at a res corner (typ, bcs or wcs) and a temperature (C), heads included."""
        width, length = self.width.to("um").magnitude, self.length.to("um").magnitude
        return Q_(self.segments * rppd_resistance(width, length, corner, temperature), "ohm")

    # views

    def ports(self):
        return (Port(self.net_a), Port(self.net_b), Port(self.bulk, "INOUT", "GROUND"))

    def devices(self):
        width, length = units.spice_um(self.width), units.spice_um(self.length)
        nodes = self.nodes()
        return [f"X{self.device}{index + 1} {nodes[index]} {nodes[index + 1]} {self.bulk} rppd w={width} l={length}"
                for index in range(self.segments)]

    # geometry, nm

    @property
    def pitch(self) -> int:
        return units.nm(self.width) + units.nm(self.spacing)

    @property
    def head(self) -> int:
        """Poly head beyond each end of the body: SalBlock to contact, the contact and its enclosure."""
        tech = self.technology()
        return tech.nm("Sal_e") + tech.nm("Cnt_a") + tech.nm("Cnt_d")

    def body(self, index: int) -> tuple[int, int, int, int]:
        left = index * self.pitch
        return (left, 0, left + units.nm(self.width), units.nm(self.length))

    def head_metal(self, index: int, top: bool) -> tuple[int, int, int, int]:
        """Metal1 over the contacts of one head, as the kit's PCell draws it."""
        tech = self.technology()
        left, bottom, right, top_edge = self.body(index)
        inset = tech.nm("Cnt_d") - tech.nm("M1_c1")
        over = tech.nm("rppd_met_over_cont")
        near = tech.nm("Sal_e")
        if top:
            low, high = top_edge + near, top_edge + near + tech.nm("Cnt_a")
        else:
            low, high = bottom - near - tech.nm("Cnt_a"), bottom - near
        return (left + inset, low - over, right - inset, high + over)

    def ends(self) -> list[tuple[str, int, bool]]:
        """Each head as (node, segment, top): the first segment enters at its bottom head."""
        heads = []
        nodes = self.nodes()
        for index in range(self.segments):
            up = index % 2 == 0
            heads.append((nodes[index], index, not up))
            heads.append((nodes[index + 1], index, up))
        return heads

    def link_boxes(self) -> list[tuple[str, tuple[int, int, int, int]]]:
        """Metal1 that joins each pair of heads on an inner node."""
        boxes = []
        for index, node in enumerate(self.links()):
            top = index % 2 == 0
            left, bottom, _, top_edge = self.head_metal(index, top)
            right = self.head_metal(index + 1, top)[2]
            boxes.append((node, (left, bottom, right, top_edge)))
        return boxes

    def outline(self) -> tuple[int, int, int, int]:
        """The implant and marker layers around every segment."""
        tech = self.technology()
        side = tech.nm("Sal_c")
        end = self.head + tech.nm("Rppd_b")
        right = self.body(self.segments - 1)[2]
        return (-side, -end, right + side, units.nm(self.length) + end)

    def pins(self):
        heads = {node: self.head_metal(index, top) for node, index, top in self.ends()}
        return (Pin(self.net_a, "Metal1", heads[self.net_a]), Pin(self.net_b, "Metal1", heads[self.net_b]))

    def draw_shapes(self, canvas: Canvas):
        tech = canvas.tech
        head = self.head
        implant = tech.nm("Rppd_b")
        salicide = tech.nm("Sal_c")
        for index in range(self.segments):
            left, bottom, right, top = self.body(index)

            # body and heads
            canvas.box("PolyRes", left, bottom, right, top)
            canvas.box("GatPoly", left, bottom - head, right, bottom)
            canvas.box("GatPoly", left, top, right, top + head)

            # salicide block over the body, implant and extraction block over all
            canvas.box("SalBlock", left - salicide, bottom, right + salicide, top)
            canvas.box("pSD", left - implant, bottom - head - implant, right + implant, top + head + implant)
            canvas.box("EXTBlock", left - implant, bottom - head - implant, right + implant, bottom)
            canvas.box("EXTBlock", left - salicide, bottom, right + salicide, top)
            canvas.box("EXTBlock", left - implant, top, right + implant, top + head + implant)

            for up in (False, True):
                self.contacts(canvas, index, up)
                canvas.box("Metal1", *self.head_metal(index, up))

        for _, box in self.link_boxes():
            canvas.box("Metal1", *box)

    def contacts(self, canvas: Canvas, index: int, top: bool):
        """A row of square contacts across one head, centred, 'bar 0' style."""
        tech = canvas.tech
        contact, space, enclosure = tech.nm("Cnt_a"), tech.nm("Cnt_b"), tech.nm("Cnt_d")
        left, bottom, right, top_edge = self.body(index)
        room = right - left - 2 * enclosure
        count = max(1, (room + space) // (contact + space))
        used = count * contact + (count - 1) * space
        first = left + enclosure + (room - used) // 2
        first -= first % tech.grid_nm
        near = tech.nm("Sal_e")
        y = top_edge + near if top else bottom - near - contact
        for column in range(count):
            x = first + column * (contact + space)
            canvas.box("Cont", x, y, x + contact, y + contact)
