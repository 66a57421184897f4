"""Common-centroid finger orders, and the drain-ended row that RatioedPair and Mirror draw from one."""

from __future__ import annotations

from fractions import Fraction

import pint

from ..base import units
from ..base.units import ParameterError
from .primitive import Canvas, Pin

LETTERS = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"


def spread(count: int, slots: int) -> list[int]:
    """`count` slots out of `slots`, spread evenly."""
    if count == 0:
        return []
    return sorted({round((index + 0.5) * slots / count - 0.5) for index in range(count)})


def listed(items) -> str:
    """'A', 'A and B' or 'A, B and C'."""
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def letters(count: int) -> str:
    if not 1 <= count <= len(LETTERS):
        raise ParameterError(f"fingers: {count} devices; a row takes 1 to {len(LETTERS)}")
    return LETTERS[:count]


def centroid_pattern(*counts: int) -> str:
    """A mirror-symmetric finger order with every device's centroid at the centre, devices lettered A, B, ...

    The row is drain-ended: the two end fingers are single, every other finger shares its drain with one
    neighbour of the same device. One device takes both ends, one more may take the centre pair, and every
    other pair has its mirror image across the centre.
    """
    names = letters(len(counts))
    total = sum(counts)
    if total % 2:
        raise ParameterError(f"fingers: {' + '.join(map(str, counts))} is odd; "
                             "a common-centroid row needs an even total")
    pairs = (total - 2) // 2
    for ends, end_count in enumerate(counts):
        if end_count < 2 or any(count % 2 for count in counts):
            continue
        remaining = [(count - 2 if index == ends else count) // 2 for index, count in enumerate(counts)]
        units = [names[ends]] * pairs
        odd = [index for index, count in enumerate(remaining) if count % 2]
        if pairs % 2:
            if len(odd) != 1:
                continue
            units[pairs // 2] = names[odd[0]]
            remaining[odd[0]] -= 1
        elif odd:
            continue

        # the other devices' pairs in the left half, each spread over the slots still free, and mirrored
        free = list(range(pairs // 2))
        for index, count in enumerate(remaining):
            if index == ends:
                continue
            taken = [free[slot] for slot in spread(count // 2, len(free))]
            for slot in taken:
                units[slot] = names[index]
                units[pairs - 1 - slot] = names[index]
            free = [slot for slot in free if slot not in taken]
        return names[ends] + "".join(unit * 2 for unit in units) + names[ends]

    fingers = listed(f"{count} {name}" for name, count in zip(names, counts))
    if len(counts) == 2:
        raise ParameterError(f"fingers: no common-centroid row of {fingers} fingers; both counts must be even")
    raise ParameterError(f"fingers: no common-centroid row of {fingers} fingers; every count must be even, and "
                         "once one device with two or more fingers takes both ends, at most one device may be "
                         "left with an odd number of finger pairs")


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


def check_pattern(pattern: str, *counts: int):
    names = letters(len(counts))
    if not isinstance(pattern, str) or not pattern or set(pattern) - set(names):
        raise ParameterError(f"pattern: {pattern!r} may hold only {listed(names)}")
    found = [pattern.count(name) for name in names]
    if found != list(counts):
        drawn = listed(f"{count} {name}" for name, count in zip(names, found))
        raise ParameterError(f"pattern: {pattern!r} has {drawn} fingers, the description {listed(counts)}")
    if 0 in found:
        raise ParameterError(f"pattern: {pattern!r} leaves device {names[found.index(0)]} without a finger")
    if drain_parity(pattern) is None:
        sharing = listed(names) if len(names) == 2 else "two devices"
        raise ParameterError(f"pattern: {pattern!r} puts fingers of {sharing} on one drain diffusion")
    centres = [centroid(pattern, name) for name in names]
    offset = max(centres) - min(centres)
    if offset != 0:
        raise ParameterError(f"pattern: {pattern!r} is not common centroid; "
                             f"the centroids are {float(offset):g} finger pitches apart")


class CentroidRow:
    """One row of fingers in a common-centroid order, drawn on one active strip with a shorted dummy finger
    at each end, a poly gate strap below and a Metal2 bus above for the source and for each drain.

    The dataclass that takes it in gives `pattern`, `finger_width`, `length`, `dummies`, `bus_width` and
    `model`, and the methods `drain_nets()` and `bulk_net()`.
    """

    pattern: str
    finger_width: pint.Quantity
    length: pint.Quantity
    dummies: int
    bus_width: pint.Quantity
    model: str

    def drain_nets(self) -> tuple[str, ...]:
        """Drain net of each device, in the order of the pattern's letters."""
        raise NotImplementedError

    def bulk_net(self) -> str:
        raise NotImplementedError

    def dummy_devices(self) -> list[str]:
        """The shorted dummy fingers as SPICE lines, for an LVS that keeps them."""
        width, length = units.spice_um(self.finger_width), units.spice_um(self.length)
        drains = self.diffusion_nets()
        lines = []
        for side, (fingers, diffusions) in zip("LR", self.dummy_straps()):
            net = drains[diffusions[0]]
            for index, _ in enumerate(fingers):
                lines.append(f"XDUMMY{side}{index} {net} {net} {net} {self.bulk_net()} {self.model} "
                             f"w={width} l={length} ng=1")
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
        return len(self.pattern) + 2 * self.dummies

    def active_box(self) -> tuple[int, int, int, int]:
        grid = self.grid
        return (0, 0, self.total_fingers * grid["pitch"] + grid["diffusion"], grid["width"])

    def diffusion_nets(self) -> list[str]:
        """Net of each diffusion strip, left to right, dummies included."""
        parity = drain_parity(self.pattern)
        drains = dict(zip(LETTERS, self.drain_nets()))
        nets = []
        for k in range(len(self.pattern) + 1):
            if (k % 2) == parity:
                left = self.pattern[k - 1] if k > 0 else self.pattern[0]
                right = self.pattern[k] if k < len(self.pattern) else self.pattern[-1]
                device = left if k > 0 else right
                nets.append(drains[device])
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
        order = ["S", *self.drain_nets()]
        return {net: start + index * (width + space) for index, net in enumerate(order)}

    def gate_bar(self) -> tuple[int, int]:
        """Poly gate strap below the active, bottom and top."""
        tech = self.technology()
        top = -tech.nm("Gat_c")
        return top - (tech.nm("Cnt_a") + 2 * tech.nm("Cnt_d")), top

    def pins(self):
        tech = self.technology()
        right = self.active_box()[2]
        width = units.nm(self.bus_width)
        pins = [Pin(net, "Metal2", (0, bottom, right, bottom + width)) for net, bottom in self.bus_y().items()]
        bottom, top = self.gate_bar()
        enclosure = tech.nm("M1_c1")
        first, last = self.dummies, self.dummies + len(self.pattern) - 1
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

    def draw_implants(self, canvas: Canvas):
        """Implant and well layers around the active; an NMOS row needs none."""

    def draw_shapes(self, canvas: Canvas):
        tech = canvas.tech
        grid = self.grid
        width = grid["width"]
        contact = grid["contact"]
        total = self.total_fingers
        nets = self.diffusion_nets()

        # active
        canvas.box("Activ", *self.active_box())
        self.draw_implants(canvas)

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
