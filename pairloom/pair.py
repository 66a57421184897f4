"""RatioedPair: two NMOS devices interdigitated in common centroid."""

from __future__ import annotations

from dataclasses import dataclass, field
from fractions import Fraction

import pint

from . import units
from .primitive import Canvas, Pin, Port, Primitive
from .units import ParameterError, Q_

MODELS = ("sg13_lv_nmos",)


def spread(count: int, slots: int) -> list[int]:
    """`count` slots out of `slots`, spread evenly."""
    if count == 0:
        return []
    return sorted({round((index + 0.5) * slots / count - 0.5) for index in range(count)})


def centroid_pattern(fingers_a: int, fingers_b: int) -> str:
    """A mirror-symmetric finger order with both centroids at the centre.

    The row is drain-ended: the two end fingers are single, every other finger
    shares its drain with one neighbour of the same device.
    """
    total = fingers_a + fingers_b
    if total % 2:
        raise ParameterError(f"fingers: {fingers_a} + {fingers_b} is odd; a common-centroid row needs an even total")
    pairs = (total - 2) // 2
    for ends, inner in (("A", "B"), ("B", "A")):
        end_count = fingers_a if ends == "A" else fingers_b
        inner_count = fingers_b if ends == "A" else fingers_a
        if end_count < 2 or end_count % 2 or inner_count % 2:
            continue
        end_pairs, inner_pairs = (end_count - 2) // 2, inner_count // 2
        units = [ends] * pairs
        centre = pairs // 2 if pairs % 2 else None
        if centre is not None:
            if end_pairs % 2 == 1:
                units[centre] = ends
                end_pairs -= 1
            else:
                units[centre] = inner
                inner_pairs -= 1
        if inner_pairs % 2 or end_pairs % 2:
            continue
        half = pairs // 2
        for slot in spread(inner_pairs // 2, half):
            units[slot] = inner
            units[pairs - 1 - slot] = inner
        return ends + "".join(unit * 2 for unit in units) + ends
    raise ParameterError(f"fingers: no common-centroid row of {fingers_a} A and {fingers_b} B fingers; "
                         "both counts must be even")


def drain_parity(pattern: str) -> int | None:
    """0 when drains sit on even diffusions, 1 on odd ones, None when neither works."""
    for parity in (0, 1):
        shared = range(2 - parity if parity == 0 else 1, len(pattern), 2)
        if all(pattern[k - 1] == pattern[k] for k in shared):
            return parity
    return None


def centroid(pattern: str, device: str) -> Fraction:
    positions = [index for index, letter in enumerate(pattern) if letter == device]
    return Fraction(sum(positions), len(positions))


def check_pattern(pattern: str, fingers_a: int, fingers_b: int):
    if set(pattern) - {"A", "B"}:
        raise ParameterError(f"pattern: {pattern!r} may hold only A and B")
    if pattern.count("A") != fingers_a or pattern.count("B") != fingers_b:
        raise ParameterError(f"pattern: {pattern!r} has {pattern.count('A')} A and {pattern.count('B')} B fingers, "
                             f"the description {fingers_a} and {fingers_b}")
    if drain_parity(pattern) is None:
        raise ParameterError(f"pattern: {pattern!r} puts fingers of A and B on one drain diffusion")
    offset = centroid(pattern, "A") - centroid(pattern, "B")
    if offset != 0:
        raise ParameterError(f"pattern: {pattern!r} is not common centroid; "
                             f"the centroids are {float(abs(offset)):g} finger pitches apart")


@dataclass(frozen=True)
class RatioedPair(Primitive):
    """Device A with `fingers_a` fingers and device B with `fingers_a / ratio`, sharing gate and source."""

    name: str = "pair"
    fingers_a: int = 30
    ratio: object = 3
    finger_width: pint.Quantity = Q_(1.4, "um")
    length: pint.Quantity = Q_(0.13, "um")
    dummies: int = 1
    model: str = "sg13_lv_nmos"
    device_a: str = "M1"
    device_b: str = "M1P"
    drain_a: str = "D1"
    drain_b: str = "D1P"
    bus_width: pint.Quantity = Q_(0.8, "um")
    pattern: str | None = None
    fingers_b: int = field(init=False)

    def __post_init__(self):
        tech = self.technology()
        set_ = lambda key, value: object.__setattr__(self, key, value)
        units.count("fingers_a", self.fingers_a, minimum=1)
        set_("ratio", units.ratio("ratio", self.ratio))
        set_("finger_width", units.length("finger_width", self.finger_width, minimum=Q_(tech.rule("nmos_minW"), "um")))
        set_("length", units.length("length", self.length, minimum=Q_(tech.rule("nmos_minL"), "um")))
        units.count("dummies", self.dummies, minimum=0, maximum=8)
        set_("bus_width", units.length("bus_width", self.bus_width, minimum=Q_(tech.rule("Mn_a"), "um")))
        if self.model not in MODELS:
            raise ParameterError(f"model: {self.model!r} is not one of {MODELS}")
        partner = Fraction(self.fingers_a) / self.ratio
        if partner.denominator != 1:
            raise ParameterError(f"ratio: {self.fingers_a} fingers / {self.ratio} gives a partner of "
                                 f"{float(partner):.3g} fingers; the ratio must give a whole finger count")
        set_("fingers_b", int(partner))
        if self.pattern is None:
            set_("pattern", centroid_pattern(self.fingers_a, self.fingers_b))
        check_pattern(self.pattern, self.fingers_a, self.fingers_b)
        if len({self.drain_a, self.drain_b, "G", "S", "VSS"}) != 5:
            raise ParameterError("drain_a, drain_b: the drain nets must differ from each other and from G, S and VSS")

    # views

    def ports(self):
        return (Port(self.drain_a), Port(self.drain_b), Port("G", "INPUT"), Port("S"), Port("VSS", "INOUT", "GROUND"))

    def devices(self):
        width = self.finger_width
        length = units.spice_um(self.length)
        line = "X{name} {drain} G S VSS {model} w={w} l={l} ng={ng}"
        return [
            line.format(name=self.device_a, drain=self.drain_a, model=self.model,
                        w=units.spice_um(width * self.fingers_a), l=length, ng=self.fingers_a),
            line.format(name=self.device_b, drain=self.drain_b, model=self.model,
                        w=units.spice_um(width * self.fingers_b), l=length, ng=self.fingers_b),
        ]

    def dummy_devices(self) -> list[str]:
        """The shorted dummy fingers as SPICE lines, for an LVS that keeps them."""
        width, length = units.spice_um(self.finger_width), units.spice_um(self.length)
        drains = self.diffusion_nets()
        lines = []
        for side, (fingers, diffusions) in zip("LR", self.dummy_straps()):
            net = drains[diffusions[0]]
            for index, _ in enumerate(fingers):
                lines.append(f"XDUMMY{side}{index} {net} {net} {net} VSS {self.model} w={width} l={length} ng=1")
        return lines

    # geometry, nm

    @property
    def grid(self) -> dict:
        tech = self.technology()
        contact = tech.nm("Cnt_a")
        diffusion = contact + 2 * tech.nm("Cnt_c")
        gap = tech.nm("Cnt_f") - tech.nm("Cnt_c")
        return {
            "contact": contact,
            "diffusion": diffusion,
            "gap": gap,
            "pitch": diffusion + 2 * gap + units.nm(self.length),
            "width": units.nm(self.finger_width),
            "length": units.nm(self.length),
        }

    @property
    def total_fingers(self) -> int:
        return self.fingers_a + self.fingers_b + 2 * self.dummies

    def diffusion_nets(self) -> list[str]:
        """Net of each diffusion strip, left to right, dummies included."""
        parity = drain_parity(self.pattern)
        nets = []
        for k in range(len(self.pattern) + 1):
            if (k % 2) == parity:
                left = self.pattern[k - 1] if k > 0 else self.pattern[0]
                right = self.pattern[k] if k < len(self.pattern) else self.pattern[-1]
                device = left if k > 0 else right
                nets.append(self.drain_a if device == "A" else self.drain_b)
            else:
                nets.append("S")
        return [nets[0]] * self.dummies + nets + [nets[-1]] * self.dummies

    def finger_devices(self) -> str:
        """Device of each finger, left to right, with D for dummies."""
        return "D" * self.dummies + self.pattern + "D" * self.dummies

    def diffusion_x(self, k: int) -> int:
        return k * self.grid["pitch"] + self.grid["diffusion"] // 2

    def gate_x(self, finger: int) -> int:
        grid = self.grid
        return finger * grid["pitch"] + grid["diffusion"] + grid["gap"] + grid["length"] // 2

    def bus_y(self) -> dict:
        """Bottom edge of each M2 bus, above the active."""
        tech = self.technology()
        width = units.nm(self.bus_width)
        space = max(2 * tech.nm("Mn_b"), 400)
        start = self.grid["width"] + tech.nm("Gat_c") + space
        order = ["S", self.drain_a, self.drain_b]
        return {net: start + index * (width + space) for index, net in enumerate(order)}

    def gate_bar(self) -> tuple[int, int]:
        """Poly gate strap below the active, bottom and top."""
        tech = self.technology()
        top = -tech.nm("Gat_c")
        return top - (tech.nm("Cnt_a") + 2 * tech.nm("Cnt_d")), top

    def pins(self):
        tech = self.technology()
        pitch = self.grid["pitch"]
        right = self.total_fingers * pitch + self.grid["diffusion"]
        width = units.nm(self.bus_width)
        pins = [Pin(net, "Metal2", (0, bottom, right, bottom + width)) for net, bottom in self.bus_y().items()]
        bottom, top = self.gate_bar()
        enclosure = tech.nm("M1_c1")
        first, last = self.dummies, self.dummies + self.fingers_a + self.fingers_b - 1
        pins.append(Pin("G", "Metal1", (self.gate_x(first) - 150, bottom + tech.nm("Cnt_d") - enclosure,
                                        self.gate_x(last) + 150, top - tech.nm("Cnt_d") + enclosure)))
        order = {name: index for index, name in enumerate(self.port_names())}
        return tuple(sorted(pins, key=lambda pin: order[pin.port]))

    def dummy_straps(self) -> list[tuple[list[int], list[int]]]:
        """Dummy fingers and the diffusions tied to them, at each end."""
        total, dummies = self.total_fingers, self.dummies
        if not dummies:
            return []
        return [(list(range(dummies)), list(range(dummies + 1))),
                (list(range(total - dummies, total)), list(range(total - dummies, total + 1)))]

    def draw_shapes(self, canvas: Canvas):
        tech = canvas.tech
        grid = self.grid
        pitch, diffusion, width = grid["pitch"], grid["diffusion"], grid["width"]
        contact = grid["contact"]
        total = self.total_fingers
        nets = self.diffusion_nets()

        # active
        canvas.box("Activ", 0, 0, total * pitch + diffusion, width)

        # gates
        bottom, top = self.gate_bar()
        endcap = tech.nm("Gat_c")
        half_length = grid["length"] // 2
        dummy = {finger for fingers, _ in self.dummy_straps() for finger in fingers}
        pad_bottom = width + endcap
        pad = contact + 2 * tech.nm("Cnt_d")
        for finger in range(total):
            x = self.gate_x(finger)
            if finger in dummy:
                canvas.box("GatPoly", x - half_length, -endcap, x + half_length, pad_bottom)
            else:
                canvas.box("GatPoly", x - half_length, bottom, x + half_length, width + endcap)

        # gate strap
        first, last = min(set(range(total)) - dummy), max(set(range(total)) - dummy)
        half_pad = pad // 2
        canvas.box("GatPoly", self.gate_x(first) - half_pad, bottom, self.gate_x(last) + half_pad, top)
        contact_bottom = bottom + tech.nm("Cnt_d")
        for finger in range(first, last + 1):
            x = self.gate_x(finger)
            canvas.box("Cont", x - contact // 2, contact_bottom, x + contact // 2, contact_bottom + contact)
        for pin in self.pins():
            if pin.metal == "Metal1":
                canvas.box("Metal1", *pin.box)

        # dummies: gate and both sides on the end drain, so the device is shorted
        for fingers, diffusions in self.dummy_straps():
            for finger in fingers:
                x = self.gate_x(finger)
                canvas.box("GatPoly", x - half_pad, pad_bottom, x + half_pad, pad_bottom + pad)
                y = pad_bottom + tech.nm("Cnt_d")
                canvas.box("Cont", x - contact // 2, y, x + contact // 2, y + contact)
            left = self.diffusion_x(diffusions[0]) - contact // 2
            right = self.diffusion_x(diffusions[-1]) + contact // 2
            y = pad_bottom + tech.nm("Cnt_d")
            canvas.box("Metal1", left, y - tech.nm("M1_c1"), right, y + contact + tech.nm("M1_c1"))

        # source and drain strips
        enclosure = tech.nm("Cnt_c")
        space = tech.nm("Cnt_b")
        grid_nm = tech.grid_nm
        count = max(1, (width - 2 * enclosure + space) // (contact + space))
        step = (width - 2 * enclosure - contact) // (count - 1) if count > 1 else 0
        step -= step % grid_nm
        used = contact + (count - 1) * step
        first_contact = (width - used) // 2
        first_contact -= first_contact % grid_nm
        buses = self.bus_y()
        bus_width = units.nm(self.bus_width)
        for k, net in enumerate(nets):
            x = self.diffusion_x(k)
            for index in range(count):
                y = first_contact + index * step
                canvas.box("Cont", x - contact // 2, y, x + contact // 2, y + contact)
            canvas.strap(x, contact // 2, enclosure - tech.nm("M1_c1"), buses[net], bus_width)

        # buses
        for pin in self.pins():
            if pin.metal == "Metal2":
                canvas.box("Metal2", *pin.box)
