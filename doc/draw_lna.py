"""Draws the lna's schematic, with the sp bench's off-chip parts, from the built netlist and the bench."""

from __future__ import annotations

import argparse
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.patches import Circle, Rectangle

from lna import board
from lna.rfin_load import LoadError
from pairloom.base.spice import SpiceError, logical_lines

WIDTH_PIXELS = 1400
DPI = 100
SHEET = (31.2, 18.0)
INK = "#1a1a1a"
GREY = "#6b6b6b"
LINE = 1.4
LABEL = 9.5
SMALL = 8.5
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
PORTS = ("RFIN", "RFOUT", "EN_HG", "EN_LG", "VDD", "VSS")

# drawn name, instance prefix, and the drain, gate and source that the picture draws
TRANSISTORS = (("M1", "XM1", "X1", "RFIN", "S"),
               ("M1'", "XM1P", "X2", "RFIN", "S"),
               ("M2", "XM2", "OUT", "VDD", "X1"),
               ("M3", "XM3", "OUT", "HG", "X2"),
               ("M4", "XM4", "VDD", "LG", "X2"))

# what the picture calls it, the instance, and its nets as drawn
BLOCKS = (("Ls", "XLS", ("S", "VSS", "VSS")),
          ("Ld", "XLD", ("OUT", "VDD", "VSS")),
          ("Cex", "XCEX", ("RFIN", "S", "VSS")),
          ("divider C1, C2", "XCOUT", ("OUT", "RFOUT", "VSS")),
          ("bias cell", "XBIAS", ("RFIN", "VDD", "VSS")),
          ("HG steering gate", "XSTEER_HG", ("EN_HG", "HG", "VSS")),
          ("LG steering gate", "XSTEER_LG", ("EN_LG", "LG", "VSS")))


class DrawingError(Exception):
    pass


# Reading the netlist

@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple[str, ...]
    model: str
    parameters: dict

    @property
    def key(self) -> str:
        return self.name.upper()


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    elements: list[Element] = field(default_factory=list)

    def named(self, name: str) -> Element | None:
        return next((element for element in self.elements if element.key == name.upper()), None)

    def of_model(self, model: str) -> list[Element]:
        return [element for element in self.elements if element.model.lower() == model.lower()]


def spice_number(text: str, where: str) -> float:
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise DrawingError(f"{where}: can't read {text!r} as a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def element(words: list[str], where: str) -> Element:
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise DrawingError(f"{where}: can't read {word!r} as a parameter")
            parameters[key.lower()] = value
    if words[0][0].upper() == "X":
        if len(positional) < 2:
            raise DrawingError(f"{where}: {words[0]} has no nodes and subcircuit")
        return Element(words[0], tuple(node.upper() for node in positional[:-1]), positional[-1], parameters)
    if len(positional) < 3:
        raise DrawingError(f"{where}: {words[0]} needs two nodes and a value")
    return Element(words[0], tuple(node.upper() for node in positional[:2]), "", {"value": positional[2]})


def read_subcircuits(text: str, source: str) -> dict[str, Subcircuit]:
    try:
        lines = logical_lines(text)
    except SpiceError as error:
        raise DrawingError(f"{source}: {error}") from None
    found: dict[str, Subcircuit] = {}
    current = None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        where = f"{source} line {number}"
        if keyword == ".subckt":
            if len(words) < 2:
                raise DrawingError(f"{where}: .subckt with no name")
            current = found[words[1].lower()] = Subcircuit(words[1], [port.upper() for port in words[2:]])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current.elements.append(element(words, where))
    return found


def micron(text: str, where: str) -> str:
    return f"{spice_number(text, where) * 1e6:.6g}"


def size(element: Element, where: str) -> str:
    try:
        return f"{micron(element.parameters['w'], where)} × {micron(element.parameters['l'], where)} µm"
    except KeyError:
        raise DrawingError(f"{where}: {element.name} has no w and l") from None


def sizes(elements: list[Element], where: str) -> str:
    return ", ".join(dict.fromkeys(size(part, where) for part in elements))


def fingers(element: Element, where: str) -> int:
    count = spice_number(element.parameters.get("ng", "1"), where)
    if count != int(count) or count < 1:
        raise DrawingError(f"{where}: {element.name} has ng={element.parameters['ng']}")
    return int(count)


def subcircuit_of(found: dict, instance: Element, where: str) -> Subcircuit:
    inner = found.get(instance.model.lower())
    if inner is None:
        raise DrawingError(f"{where}: no .subckt {instance.model} for {instance.name}")
    return inner


@dataclass
class Design:
    """Every label of the on-chip part of the picture, as read from the netlist."""

    ports: list[str]
    transistors: dict[str, list[str]]
    finger_note: str
    ls: list[str]
    ld: list[str]
    cex: list[str]
    c1: list[str]
    c2: list[str]
    rb: list[str]
    bias: list[str]
    steering: dict[str, list[str]]
    decap: list[str]
    ring: str


def transistor_labels(lna: Subcircuit, where: str) -> tuple[dict[str, list[str]], str]:
    labels = {}
    shapes = set()
    for drawn, prefix, drain, gate, source in TRANSISTORS:
        pattern = re.compile(rf"{prefix}_\d+", re.IGNORECASE)
        parts = [part for part in lna.elements if pattern.fullmatch(part.name)]
        if not parts:
            raise DrawingError(f"{where}: no {prefix[1:]} ({prefix}_<n>) in .subckt {lna.name}")
        expected = (drain, gate, source, "VSS")
        for part in parts:
            if part.nodes != expected:
                raise DrawingError(f"{where}: {part.name} is on {' '.join(part.nodes)}; the picture draws "
                                   f"{prefix[1:]} on {' '.join(expected)}")
            shapes.add((part.model, part.parameters.get("w"), part.parameters.get("l")))
        labels[drawn] = [drawn, f"{sum(fingers(part, where) for part in parts)} fingers"]
    if len(shapes) == 1:
        model, width, length = shapes.pop()
        note = f"Fingers of M1 to M4: {model}, W {micron(width, where)} µm, L {micron(length, where)} µm."
    else:
        note = "The fingers of M1 to M4 differ in model or size."
    return labels, note


def blocks(lna: Subcircuit, where: str) -> dict[str, Element]:
    found = {}
    for drawn, name, nodes in BLOCKS:
        instance = lna.named(name)
        if instance is None:
            raise DrawingError(f"{where}: no {drawn} ({name}) in .subckt {lna.name}")
        if instance.nodes != nodes:
            raise DrawingError(f"{where}: {instance.name} is on {' '.join(instance.nodes)}; the picture draws "
                               f"{drawn} on {' '.join(nodes)}")
        found[name] = instance
    return found


def spiral_label(inner: Subcircuit, drawn: str, where: str) -> list[str]:
    spirals = inner.of_model("inductor")
    if len(spirals) != 1:
        raise DrawingError(f"{where}: .subckt {inner.name} holds {len(spirals)} inductors, not 1")
    spiral = spirals[0]
    try:
        turns = spiral.parameters["nr_r"]
        diameter = spiral.parameters["d"]
    except KeyError:
        raise DrawingError(f"{where}: {inner.name}'s {spiral.name} has no nr_r and d") from None
    return [f"{drawn}, {spice_number(turns, where):g} turns", f"d {micron(diameter, where)} µm"]


def mim_label(drawn: str, units: list[Element], what: str, where: str) -> list[str]:
    if not units:
        raise DrawingError(f"{where}: {what} holds no cap_cmim")
    return [f"{drawn}, {len(units)} MIM", sizes(units, where)]


def strip_groups(inner: Subcircuit) -> dict[str, list[Element]]:
    groups: dict[str, list[Element]] = {}
    for part in inner.of_model("rppd"):
        groups.setdefault(re.sub(r"\d+$", "", part.key), []).append(part)
    return groups


def strip_name(group: str) -> str:
    name = group[1:] if group.startswith("X") else group
    return name[0] + name[1:].lower()


def bias_labels(inner: Subcircuit, finger: tuple, where: str) -> tuple[list[str], list[str]]:
    """The box's lines, and Rb's label, which the picture draws outside the box."""
    rfin = inner.ports[0] if inner.ports else None
    pmos = [part for part in inner.elements if "pmos" in part.model.lower()]
    diodes = [part for part in pmos if len(part.nodes) > 1 and part.nodes[0] == part.nodes[1]]
    copies = [part for part in pmos if diodes and part not in diodes and part.nodes[1] == diodes[0].nodes[1]]
    if len(diodes) != 1 or not copies:
        raise DrawingError(f"{where}: .subckt {inner.name} holds no PMOS mirror")
    copied = sum(fingers(part, where) for part in copies)
    lines = [f"bias cell ({inner.name})", f"PMOS mirror {fingers(diodes[0], where)} : {copied} fingers"]

    replicas = [part for part in inner.elements if "nmos" in part.model.lower()
                and (part.model, part.parameters.get("w"), part.parameters.get("l")) == finger]
    if replicas:
        names = ", ".join(part.name[1:] if part.key.startswith("X") else part.name for part in replicas)
        lines.append(f"1-finger replica: {names}")

    rb = None
    for group, parts in strip_groups(inner).items():
        if any(rfin in part.nodes for part in parts):
            rb = [f"{strip_name(group)}, {len(parts)} rppd strips", sizes(parts, where)]
        else:
            lines.append(f"{strip_name(group)} {len(parts)} rppd, {sizes(parts, where)}")
    if rb is None:
        raise DrawingError(f"{where}: .subckt {inner.name} holds no rppd strips to {rfin}")
    return lines, rb


def steering_label(inner: Subcircuit, gate: str, where: str) -> list[str]:
    strips = inner.of_model("rppd")
    units = inner.of_model("cap_cmim")
    if not strips or not units:
        raise DrawingError(f"{where}: .subckt {inner.name} needs rppd strips and cap_cmim units")
    return [f"{gate} steering gate ({inner.name})",
            f"R: {len(strips)} rppd strips, {sizes(strips, where)}",
            f"C to VSS: {len(units)} MIM, {sizes(units, where)}"]


def read_netlist(path: Path) -> Design:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DrawingError(f"{path}: {error.strerror or error}") from None
    where = str(path)
    found = read_subcircuits(text, where)
    lna = found.get("lna")
    if lna is None:
        raise DrawingError(f"{where}: no .subckt lna")
    if sorted(lna.ports) != sorted(PORTS):
        raise DrawingError(f"{where}: .subckt lna has ports {' '.join(lna.ports)}, not {' '.join(PORTS)}")

    transistors, note = transistor_labels(lna, where)
    finger = next((part.model, part.parameters.get("w"), part.parameters.get("l"))
                  for part in lna.elements if part.key.startswith("XM1_"))
    instances = blocks(lna, where)
    inner = {name: subcircuit_of(found, instance, where) for name, instance in instances.items()}

    divider = inner["XCOUT"]
    if len(divider.ports) < 3:
        raise DrawingError(f"{where}: .subckt {divider.name} needs its ports OUT, RFOUT and VSS")
    out, rfout, vss = divider.ports[:3]
    units = divider.of_model("cap_cmim")
    c1 = [unit for unit in units if set(unit.nodes) == {out, rfout}]
    c2 = [unit for unit in units if set(unit.nodes) == {rfout, vss}]

    bias, rb = bias_labels(inner["XBIAS"], finger, where)

    decaps = [part for part in lna.elements if re.fullmatch(r"XDECAP_\d+", part.key)]
    if not decaps:
        raise DrawingError(f"{where}: no VDD decoupling (XDECAP_<n>) in .subckt lna")
    decap_units = subcircuit_of(found, decaps[0], where).of_model("cap_cmim")
    if not decap_units:
        raise DrawingError(f"{where}: .subckt {decaps[0].model} holds no cap_cmim")

    rings = lna.of_model("isolbox")
    if len(rings) != 1:
        raise DrawingError(f"{where}: .subckt lna holds {len(rings)} isolbox rings, not 1")

    return Design(ports=lna.ports, transistors=transistors, finger_note=note,
                  ls=spiral_label(inner["XLS"], "Ls", where),
                  ld=spiral_label(inner["XLD"], "Ld", where),
                  cex=mim_label("Cex", inner["XCEX"].of_model("cap_cmim"), inner["XCEX"].name, where),
                  c1=mim_label("C1", c1, f"{divider.name} between {out} and {rfout}", where),
                  c2=mim_label("C2", c2, f"{divider.name} between {rfout} and {vss}", where),
                  rb=rb, bias=bias,
                  steering={gate: steering_label(inner[f"XSTEER_{gate}"], gate, where) for gate in ("HG", "LG")},
                  decap=[f"Cdec, {len(decaps)} × {len(decap_units)} MIM", sizes(decap_units, where)],
                  ring=f"{rings[0].model} {size(rings[0], where)}")


# Reading the bench

def engineering(value: float, unit: str) -> str:
    if unit == "Ω" and 0 < abs(value) < 1:
        return f"{value:.3g} Ω"
    for scale, prefix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "µ"), (1e-3, "m"), (1.0, ""),
                          (1e3, "k"), (1e6, "M")):
        if abs(value) < scale * 1000 or prefix == "M":
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:g} {unit}"


@dataclass(frozen=True)
class Board:
    """The labels of the off-chip parts, as read from the bench."""

    port_in: str
    block: str
    lg: str
    rlg: str
    pad_in: str
    pad_out: str
    port_out: str
    bond: str
    bond_resistance: str
    supply: str


def bench_elements(text: str, where: str) -> dict[str, list[str]]:
    try:
        lines = logical_lines(text)
    except SpiceError as error:
        raise DrawingError(f"{where}: {error}") from None
    found = {}
    control = False
    for _, line in lines:
        keyword = line.split()[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif not control and not keyword.startswith("."):
            found[keyword] = line.split()
    return found


def read_bench(path: Path, ports: list[str]) -> Board:
    where = str(path)
    try:
        block = board.committed_block(path)
    except LoadError as error:
        raise DrawingError(str(error)) from None
    text = Path(path).read_text()
    parts = bench_elements(block, f"{where} (the board's parts)")
    others = bench_elements(text, where)
    dut = next((words for name, words in others.items() if name.startswith("x") and words[-1].lower() == "lna"), None)
    if dut is None or len(dut) != len(ports) + 2:
        raise DrawingError(f"{where}: no instance of lna on its {len(ports)} ports")
    net = dict(zip(ports, (node.lower() for node in dut[1:-1])))

    # each part on the nodes that the picture draws it on, in either order
    def part(name: str, unit: str, *wanted: str, within=parts) -> tuple[str, str | None]:
        words = within.get(name.lower())
        if words is None or len(words) < 4:
            raise DrawingError(f"{where}: no {name} with two nodes and a value")
        nodes = [node.lower() for node in words[1:3]]
        if any(node not in nodes for node in wanted) or len(set(nodes)) != 2:
            raise DrawingError(f"{where}: {words[0]} is on {' '.join(words[1:3])}; the picture draws it on "
                               f"{' and '.join(wanted)}")
        other = [node for node in nodes if node not in wanted]
        label = f"{words[0]}\n{engineering(spice_number(words[3], where), unit)}"
        return label, other[0] if other else None

    def port(name: str, node: str) -> str:
        words = others.get(name.lower())
        lowered = [word.lower() for word in words or []]
        if words is None or "z0" not in lowered[:-1]:
            raise DrawingError(f"{where}: no {name} with z0")
        if node not in lowered[1:3] or net["VSS"] not in lowered[1:3]:
            raise DrawingError(f"{where}: {words[0]} is on {' '.join(words[1:3])}; the picture draws it on "
                               f"{node} and {net['VSS']}")
        number = lowered[lowered.index("portnum") + 1] if "portnum" in lowered[:-1] else name[-1]
        impedance = spice_number(words[lowered.index("z0") + 1], where)
        return f"port {number}\n{engineering(impedance, 'Ω')}"

    ground = net["VSS"]
    pad_in, _ = part("Cpad_in", "F", net["RFIN"], ground)
    rlg, lg_end = part("Rlg", "Ω", net["RFIN"])
    lg, lg_start = part("Lg", "H", lg_end)
    block_label, port_node = part("Cblock", "F", lg_start)
    pad_out, _ = part("Cpad_out", "F", net["RFOUT"], ground)
    port_in = port("Vp1", port_node)
    port_out = port("Vp2", net["RFOUT"])
    bond_resistance, bond_node = part("Rbond", "Ω", net["VDD"], within=others)
    bond, supply_node = part("Lbond", "H", bond_node, within=others)
    supply = next((words[0] for name, words in others.items() if name.startswith("v") and len(words) > 2
                   and {word.lower() for word in words[1:3]} == {supply_node, ground}), None)
    if supply is None:
        raise DrawingError(f"{where}: no source from {supply_node} to {ground} behind Lbond")
    return Board(port_in=port_in, block=block_label, lg=lg, rlg=rlg, pad_in=pad_in, pad_out=pad_out,
                 port_out=port_out, bond=bond, bond_resistance=bond_resistance, supply=supply)


# Drawing

Point = tuple[float, float]


def point(x: float, y: float) -> Point:
    return (float(round(x, 4)), float(round(y, 4)))


def shown(spot: Point) -> str:
    return f"({spot[0]:g}, {spot[1]:g})"


class Sheet:
    """A drawing in sheet units that keeps its wires, symbols and text, to find junctions and clashes."""

    def __init__(self, width: float, height: float):
        self.width, self.height = width, height
        inches = WIDTH_PIXELS / DPI
        self.figure = Figure(figsize=(inches, inches * height / width), dpi=DPI)
        FigureCanvasAgg(self.figure)
        self.axes = self.figure.add_axes((0, 0, 1, 1))
        self.axes.set_xlim(0, width)
        self.axes.set_ylim(0, height)
        self.axes.axis("off")
        self.wires: list[tuple[Point, Point]] = []
        self.outlines: list[tuple[Point, Point]] = []
        self.bodies: list[tuple[float, float, float, float]] = []
        self.anchors: set[Point] = set()
        self.texts = []

    # primitives
    def line(self, points, width=LINE, color=INK, style="-", zorder=2):
        xs, ys = zip(*points)
        self.axes.plot(xs, ys, color=color, linewidth=width, linestyle=style, solid_capstyle="round",
                       solid_joinstyle="round", zorder=zorder)

    def wire(self, *points: Point):
        points = [point(*p) for p in points]
        for first, second in zip(points, points[1:]):
            if first[0] != second[0] and first[1] != second[1]:
                raise ValueError(f"wire {first} to {second} is not straight")
            if first != second:
                self.wires.append((first, second))
        self.line(points)

    def outline(self, points, color=INK, style="-", width=LINE):
        points = [point(*p) for p in points]
        self.outlines += list(zip(points, points[1:]))
        self.line(points, width=width, color=color, style=style, zorder=1)

    def body(self, points):
        xs, ys = zip(*points)
        self.bodies.append((min(xs), min(ys), max(xs), max(ys)))

    def text(self, x, y, words, size=LABEL, **style):
        style.setdefault("ha", "left")
        style.setdefault("va", "center")
        style.setdefault("color", INK)
        artist = self.axes.text(x, y, words, fontsize=size, linespacing=1.15, zorder=4, **style)
        self.texts.append(artist)
        return artist

    # two-terminal parts, centred at `at` (halfway by default) on the straight run from a to b
    def part(self, kind: str, a: Point, b: Point, at: float | None = None, side: int = 1):
        (ax, ay), (bx, by) = a, b
        length = math.hypot(bx - ax, by - ay)
        along = ((bx - ax) / length, (by - ay) / length)
        across = (-along[1] * side, along[0] * side)
        middle = length / 2 if at is None else at
        span = {"resistor": 0.8, "capacitor": 0.14, "inductor": 1.2, "source": 0.8, "supply": 0.8}[kind]

        def local(t, s):
            return (ax + along[0] * (middle + t) + across[0] * s, ay + along[1] * (middle + t) + across[1] * s)

        start, end = point(*local(-span / 2, 0)), point(*local(span / 2, 0))
        self.wire(a, start)
        self.wire(end, b)
        self.anchors |= {start, end}
        if kind == "resistor":
            shape = [local(-span / 2, 0)]
            shape += [local(-span / 2 + (index + 0.5) * span / 6, 0.15 * (-1) ** index) for index in range(6)]
            shape += [local(span / 2, 0)]
            self.line(shape)
            self.body(shape)
        elif kind == "capacitor":
            for t in (-0.07, 0.07):
                plate = [local(t, -0.26), local(t, 0.26)]
                self.line(plate, width=2.2)
                self.body(plate)
        elif kind == "inductor":
            bump = span / 4
            shape = []
            for index in range(4):
                centre = -span / 2 + (index + 0.5) * bump
                shape += [local(centre - bump / 2 * math.cos(angle), bump / 2 * math.sin(angle))
                          for angle in [math.pi * step / 24 for step in range(25)]]
            self.line(shape)
            self.body(shape)
        else:
            centre = local(0, 0)
            self.axes.add_patch(Circle(centre, 0.4, fill=False, edgecolor=INK, linewidth=LINE, zorder=2))
            self.body([local(-0.4, -0.4), local(0.4, 0.4)])
            if kind == "source":
                wave = [(centre[0] - 0.22 + 0.44 * step / 30, centre[1] + 0.12 * math.sin(2 * math.pi * step / 30))
                        for step in range(31)]
                self.line(wave, width=1.1)
            else:
                for sign, y in ((1, centre[1] + 0.17), (-1, centre[1] - 0.17)):
                    self.line([(centre[0] - 0.09, y), (centre[0] + 0.09, y)], width=1.1)
                    if sign > 0:
                        self.line([(centre[0], y - 0.09), (centre[0], y + 0.09)], width=1.1)

    # symbols with one connection
    def ground(self, at: Point):
        x, y = at
        self.wire(at, (x, y - 0.25))
        self.anchors.add(point(x, y - 0.25))
        for step, half in enumerate((0.25, 0.16, 0.07)):
            self.line([(x - half, y - 0.25 - 0.09 * step), (x + half, y - 0.25 - 0.09 * step)])
        self.body([(x - 0.25, y - 0.45), (x + 0.25, y - 0.25)])

    def supply(self, at: Point, name="VDD"):
        x, y = at
        self.wire(at, (x, y + 0.3))
        self.anchors.add(point(x, y + 0.3))
        self.line([(x - 0.2, y + 0.3), (x + 0.2, y + 0.3)])
        self.body([(x - 0.2, y + 0.3), (x + 0.2, y + 0.3)])
        self.text(x, y + 0.38, name, size=SMALL, ha="center", va="bottom")

    def flag(self, at: Point, name: str, direction: int):
        x, y = at
        end = point(x + 0.3 * direction, y)
        self.wire(at, end)
        self.anchors.add(end)
        self.text(end[0] + 0.1 * direction, y, name, size=SMALL, ha="left" if direction > 0 else "right",
                  bbox={"boxstyle": "round,pad=0.25", "facecolor": "#f2f2f2", "edgecolor": INK, "linewidth": 0.9})

    def pin(self, at: Point):
        x, y = at
        self.axes.add_patch(Rectangle((x - 0.12, y - 0.12), 0.24, 0.24, facecolor="white", edgecolor=INK,
                                      linewidth=LINE, zorder=3))
        self.body([(x - 0.12, y - 0.12), (x + 0.12, y + 0.12)])
        self.anchors.add(point(x, y))

    def box(self, x0, y0, x1, y1, lines):
        self.outline([(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)])
        self.axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor="#f7f7f7", edgecolor="none", zorder=0))
        self.text(x0 + 0.15, y1 - 0.12, lines[0], size=SMALL, va="top", fontweight="bold")
        self.text(x0 + 0.15, y1 - 0.52, "\n".join(lines[1:]), size=SMALL, va="top")

    def mosfet(self, x: float, y: float, gate_side: int, label: list[str]):
        """An NMOS with its drain at (x, y + 0.8), its source at (x, y - 0.8) and its gate 0.9 to `gate_side`."""
        channel, plate = x + 0.35 * gate_side, x + 0.5 * gate_side
        gate = point(x + 0.9 * gate_side, y)
        self.wire(gate, (plate, y))
        self.wire((x, y + 0.8), (x, y + 0.3), (channel, y + 0.3))
        self.wire((x, y - 0.8), (x, y - 0.3), (channel, y - 0.3))
        self.anchors |= {point(plate, y), point(channel, y + 0.3), point(channel, y - 0.3)}
        self.line([(channel, y - 0.4), (channel, y + 0.4)], width=2.2)
        self.line([(plate, y - 0.33), (plate, y + 0.33)], width=2.2)
        tip = x + 0.03 * gate_side
        self.axes.fill([tip, tip + 0.17 * gate_side, tip + 0.17 * gate_side],
                       [y - 0.3, y - 0.21, y - 0.39], color=INK, zorder=2)
        self.body([(x, y - 0.4), (plate, y + 0.4)])
        self.text(x - 0.2 * gate_side, y, "\n".join(label), ha="right" if gate_side > 0 else "left")
        return gate

    # junctions and clashes
    def arms(self) -> Counter:
        count = Counter()
        for first, second in self.wires:
            count[first] += 1
            count[second] += 1
        for spot in list(count):
            for first, second in self.wires:
                if spot not in (first, second) and between(spot, first, second):
                    count[spot] += 2
        return count

    def junctions(self) -> list[Point]:
        return sorted(spot for spot, number in self.arms().items() if number >= 3)

    def faults(self) -> list[str]:
        found = []
        for spot, number in self.arms().items():
            if number == 1 and spot not in self.anchors:
                found.append(f"a wire ends at {shown(spot)} with nothing there")
        for index, (a, b) in enumerate(self.wires):
            for c, d in self.wires[index + 1:]:
                crossing = cross(a, b, c, d)
                if crossing:
                    found.append(f"wires {shown(a)}-{shown(b)} and {shown(c)}-{shown(d)} {crossing}")

        self.figure.canvas.draw()
        inverse = self.axes.transData.inverted()
        boxes = []
        for artist in self.texts:
            extent = artist.get_window_extent()
            (x0, y0), (x1, y1) = inverse.transform([(extent.x0, extent.y0), (extent.x1, extent.y1)])
            boxes.append((artist.get_text().replace("\n", " / "), (x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)))
        for index, (words, area) in enumerate(boxes):
            if area[0] < 0 or area[1] < 0 or area[2] > self.width or area[3] > self.height:
                found.append(f"{words!r} runs off the sheet")
            for other, other_area in boxes[index + 1:]:
                if overlap(area, other_area):
                    found.append(f"{words!r} overlaps {other!r}")
            for a, b in self.wires + self.outlines:
                if overlap(area, (min(a[0], b[0]), min(a[1], b[1]), max(a[0], b[0]), max(a[1], b[1]))):
                    found.append(f"{words!r} lies on the line {shown(a)}-{shown(b)}")
            for body in self.bodies:
                if overlap(area, body):
                    found.append(f"{words!r} lies on a symbol at {shown(body[:2])}")
        return found

    def finish(self):
        faults = self.faults()
        if faults:
            raise DrawingError("the picture would not read cleanly: " + "; ".join(faults))
        for spot in self.junctions():
            self.axes.add_patch(Circle(spot, 0.075, color=INK, zorder=3))

    def save(self, path: Path, note: str):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.figure.savefig(path, dpi=DPI, facecolor="white", metadata={"Comment": note, "Software": None})


def between(spot: Point, first: Point, second: Point) -> bool:
    """Whether `spot` lies inside the straight run from `first` to `second`, ends excluded."""
    if first[0] == second[0] == spot[0]:
        return min(first[1], second[1]) < spot[1] < max(first[1], second[1])
    if first[1] == second[1] == spot[1]:
        return min(first[0], second[0]) < spot[0] < max(first[0], second[0])
    return False


def cross(a: Point, b: Point, c: Point, d: Point) -> str | None:
    """How two straight runs clash: crossing inside both, or running over each other."""
    first_vertical, second_vertical = a[0] == b[0], c[0] == d[0]
    if first_vertical != second_vertical:
        (va, vb), (ha, hb) = ((a, b), (c, d)) if first_vertical else ((c, d), (a, b))
        spot = (va[0], ha[1])
        if between(spot, va, vb) and between(spot, ha, hb):
            return f"cross at {shown(spot)}"
        return None
    axis = 0 if first_vertical else 1
    if a[axis] != c[axis]:
        return None
    along = 1 - axis
    low, high = max(min(a[along], b[along]), min(c[along], d[along])), min(max(a[along], b[along]),
                                                                           max(c[along], d[along]))
    return "run over each other" if low < high else None


def overlap(first, second) -> bool:
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def draw(design: Design, parts: Board) -> Sheet:
    sheet = Sheet(*SHEET)
    chip = (7.8, 0.9, 26.6, 17.2)
    rail, out, upper, x2, gate_level, source_level, route = 16.0, 12.6, 10.2, 8.6, 6.8, 4.8, 2.0
    left, right, m4, ls, bus, rb = 13.0, 17.0, 21.0, 15.0, 10.5, 9.6
    rfout, turn = 23.6, 18.6

    # chip edge and pins
    x0, y0, x1, y1 = chip
    sheet.outline([(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)], color=GREY, style=(0, (6, 4)), width=1.2)
    sheet.text(x0 + 0.1, y1 + 0.25, "chip edge", size=SMALL, color=GREY, style="italic")
    pins = {"VDD": (x0, rail), "RFIN": (x0, gate_level), "VSS": (x0, 1.6),
            "RFOUT": (x1, out), "EN_HG": (x1, 6.0), "EN_LG": (x1, 3.0)}
    for name, (x, y) in pins.items():
        inside = 1 if x == x0 else -1
        sheet.text(x + 0.25 * inside, y + 0.15, name, size=LABEL, fontweight="bold", va="bottom",
                   ha="left" if inside > 0 else "right")

    # supply, bond wire and decoupling
    sheet.part("supply", (0.9, 14.4), (0.9, 16.0), at=0.8)
    sheet.ground((0.9, 14.4))
    sheet.text(1.45, 15.2, parts.supply, size=SMALL)
    sheet.part("inductor", (0.9, rail), (4.1, rail), at=1.7)
    sheet.text(2.6, rail + 0.3, parts.bond, size=SMALL, ha="center", va="bottom")
    sheet.part("resistor", (4.1, rail), pins["VDD"], at=1.2)
    sheet.text(5.3, rail + 0.3, parts.bond_resistance, size=SMALL, ha="center", va="bottom")
    sheet.wire(pins["VDD"], (rfout, rail))
    sheet.part("capacitor", (rfout, rail), (rfout, 14.6))
    sheet.ground((rfout, 14.6))
    sheet.text(rfout - 0.4, 15.3, "\n".join(design.decap), ha="right")

    # bias cell and Rb
    sheet.box(8.1, 13.0, 12.55, 15.4, design.bias)
    sheet.wire((9.0, rail), (9.0, 15.4))
    sheet.wire((8.5, 13.0), (8.5, 12.6))
    sheet.ground((8.5, 12.6))
    sheet.anchors |= {point(9.0, 15.4), point(8.5, 13.0), point(rb, 13.0)}
    sheet.part("resistor", (rb, 13.0), (rb, gate_level), at=4.35)
    sheet.text(rb + 0.3, 8.65, "\n".join(design.rb))
    sheet.text(rb + 0.12, 12.65, "G", size=SMALL, color=GREY, style="italic")

    # input: port 1, DC block, Lg with its resistance, pad
    sheet.part("source", (0.9, 5.2), (0.9, gate_level), at=0.4)
    sheet.ground((0.9, 5.2))
    sheet.text(0.9, gate_level + 0.3, parts.port_in, size=SMALL, ha="center", va="bottom")
    sheet.part("capacitor", (0.9, gate_level), (3.1, gate_level), at=1.1)
    sheet.text(2.0, gate_level + 0.35, parts.block, size=SMALL, ha="center", va="bottom")
    sheet.part("inductor", (3.1, gate_level), (5.1, gate_level))
    sheet.text(4.1, gate_level + 0.35, parts.lg, size=SMALL, ha="center", va="bottom")
    sheet.part("resistor", (5.1, gate_level), (7.0, gate_level), at=0.75)
    sheet.text(5.85, gate_level + 0.35, parts.rlg, size=SMALL, ha="center", va="bottom")
    sheet.part("capacitor", (7.0, gate_level), (7.0, 5.2))
    sheet.ground((7.0, 5.2))
    sheet.text(6.6, 5.75, parts.pad_in, size=SMALL, ha="right")
    sheet.wire((7.0, gate_level), pins["RFIN"], (left - 0.9, gate_level))

    # M1 and M1' in their ring, Cex, S and Ls
    sheet.outline([(11.85, 5.65), (18.25, 5.65), (18.25, 7.95), (11.85, 7.95), (11.85, 5.65)], color=GREY,
                  style=(0, (1.5, 2.5)), width=1.3)
    sheet.text(15.0, 8.05, design.ring, size=SMALL, color=GREY, ha="center", va="bottom")
    sheet.mosfet(left, gate_level, -1, design.transistors["M1"])
    sheet.mosfet(right, gate_level, 1, design.transistors["M1'"])
    sheet.wire((bus, gate_level), (bus, route), (turn, route), (turn, gate_level), (right + 0.9, gate_level))
    sheet.part("capacitor", (bus, source_level), (left, source_level))
    sheet.text((bus + left) / 2, source_level - 0.35, "\n".join(design.cex), va="top", ha="center")
    sheet.wire((left, gate_level - 0.8), (left, source_level), (right, source_level), (right, gate_level - 0.8))
    sheet.part("inductor", (ls, source_level), (ls, 3.0), side=-1)
    sheet.ground((ls, 3.0))
    sheet.text(ls + 0.35, 3.9, "\n".join(design.ls))
    sheet.text(14.1, source_level + 0.12, "S", size=SMALL, color=GREY, style="italic", va="bottom")

    # cascodes, steering and the load
    sheet.wire((left, gate_level + 0.8), (left, upper - 0.8))
    sheet.text(left + 0.15, 9.0, "X1", size=SMALL, color=GREY, style="italic")
    sheet.wire((right, gate_level + 0.8), (right, upper - 0.8))
    sheet.wire((right, x2), (m4, x2), (m4, upper - 0.8))
    sheet.text(19.0, x2 + 0.12, "X2", size=SMALL, color=GREY, style="italic", va="bottom")
    gate = sheet.mosfet(left, upper, -1, design.transistors["M2"])
    sheet.wire(gate, (11.75, upper))
    sheet.supply((11.75, upper))
    gate = sheet.mosfet(right, upper, 1, design.transistors["M3"])
    sheet.flag(gate, "HG", 1)
    gate = sheet.mosfet(m4, upper, 1, design.transistors["M4"])
    sheet.flag(gate, "LG", 1)
    sheet.supply((m4, upper + 0.8))
    sheet.wire((left, upper + 0.8), (left, out), (right, out), (right, upper + 0.8))
    sheet.part("inductor", (left, out), (left, rail), side=-1)
    sheet.text(left + 0.4, 14.3, "\n".join(design.ld))
    sheet.text(15.0, out + 0.12, "OUT", size=SMALL, color=GREY, style="italic", va="bottom")

    # divider, pad and port 2
    sheet.wire((right, out), (21.4, out))
    sheet.part("capacitor", (21.4, out), (rfout, out), at=0.8)
    sheet.text(22.2, out + 0.35, "\n".join(design.c1), ha="center", va="bottom")
    sheet.wire((rfout, out), pins["RFOUT"])
    sheet.part("capacitor", (rfout, out), (rfout, 11.0))
    sheet.ground((rfout, 11.0))
    sheet.text(rfout + 0.4, 11.75, "\n".join(design.c2))
    sheet.wire(pins["RFOUT"], (30.2, out))
    sheet.part("capacitor", (27.6, out), (27.6, 11.0))
    sheet.ground((27.6, 11.0))
    sheet.text(28.0, 11.8, parts.pad_out, size=SMALL)
    sheet.part("source", (30.2, out), (30.2, 10.6))
    sheet.ground((30.2, 10.6))
    sheet.text(30.2, out + 0.3, parts.port_out, size=SMALL, ha="center", va="bottom")

    # steering gates
    for name, level in (("HG", 6.0), ("LG", 3.0)):
        sheet.box(19.7, level - 0.8, 24.8, level + 0.8, design.steering[name])
        sheet.wire(pins[f"EN_{name}"], (24.8, level))
        sheet.anchors |= {point(24.8, level), point(19.7, level)}
        sheet.flag((19.7, level), name, -1)

    # VSS pin to the board's ground
    sheet.wire((7.0, 1.6), pins["VSS"], (8.5, 1.6))
    sheet.ground((7.0, 1.6))
    sheet.ground((8.5, 1.6))

    sheet.text(x0, 0.42, design.finger_note + " Bulks and ground symbols are VSS.", size=SMALL,
               color=GREY)
    for at in pins.values():
        sheet.pin(at)
    return sheet


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="doc/draw_lna.py", description=__doc__)
    parser.add_argument("--netlist", type=Path, required=True, help="the built lna, build/spice/lna.spice")
    parser.add_argument("--bench", type=Path, required=True, help="the sp bench, benches/lna_sp.sp")
    parser.add_argument("--png", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        design = read_netlist(arguments.netlist)
        sheet = draw(design, read_bench(arguments.bench, design.ports))
        sheet.finish()
        sheet.save(arguments.png, f"Generated by doc/draw_lna.py from {arguments.netlist} and {arguments.bench}")
    except DrawingError as error:
        print(f"draw_lna: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"draw_lna: {arguments.png}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
