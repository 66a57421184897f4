"""pairloom check-layout: guard rings and common centroids, measured on a cell's GDS."""

from __future__ import annotations

import argparse
import dataclasses
import json
import math
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from .tech import sg13g2

RING_KINDS = {"ptap": "Activ AND pSD", "nwell": "NWell"}
METALS = ("Metal1", "Metal2")


class LayoutCheckError(Exception):
    """The check can't decide: a file, cell, layer or rule is missing or unreadable."""


def _name(field: str, value) -> str:
    if not isinstance(value, str) or not value.strip():
        raise LayoutCheckError(f"{field}: {value!r} is not a name")
    return value


def _integer(field: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise LayoutCheckError(f"{field}: {value!r} is not a whole number of nm")
    return value


@dataclass(frozen=True)
class RingRule:
    """Devices inside `box` (nm, top-cell coordinates) must sit in a hole of a closed ring of `kind`."""

    group: str
    box: tuple[int, int, int, int]
    kind: str

    def __post_init__(self):
        _name("group", self.group)
        if not isinstance(self.box, (tuple, list)) or len(self.box) != 4:
            raise LayoutCheckError(f"{self.group}: box {self.box!r} is not (left, bottom, right, top)")
        box = tuple(_integer(f"{self.group}: box", value) for value in self.box)
        if box[2] <= box[0] or box[3] <= box[1]:
            raise LayoutCheckError(f"{self.group}: box {box} is empty")
        object.__setattr__(self, "box", box)
        if self.kind not in RING_KINDS:
            raise LayoutCheckError(f"{self.group}: ring kind {self.kind!r} is not one of {sorted(RING_KINDS)}")


@dataclass(frozen=True)
class CentroidRule:
    """The devices on drain nets `nets` must have their centroids within `tolerance_nm` of the common centre."""

    group: str
    nets: tuple[str, ...]
    tolerance_nm: int

    def __post_init__(self):
        _name("group", self.group)
        if isinstance(self.nets, str) or not isinstance(self.nets, (tuple, list)):
            raise LayoutCheckError(f"{self.group}: nets {self.nets!r} is not a list of net names")
        nets = tuple(_name(f"{self.group}: net", net) for net in self.nets)
        if len(nets) < 2 or len(set(nets)) != len(nets):
            raise LayoutCheckError(f"{self.group}: nets {nets} must name two or more different drain nets")
        object.__setattr__(self, "nets", nets)
        if _integer(f"{self.group}: tolerance_nm", self.tolerance_nm) < 0:
            raise LayoutCheckError(f"{self.group}: tolerance_nm {self.tolerance_nm} is negative")


@dataclass(frozen=True)
class LayoutRules:
    cell: str
    rings: tuple[RingRule, ...] = ()
    centroids: tuple[CentroidRule, ...] = ()

    def __post_init__(self):
        _name("cell", self.cell)
        for field, kind in (("rings", RingRule), ("centroids", CentroidRule)):
            rules = tuple(getattr(self, field))
            if not all(isinstance(rule, kind) for rule in rules):
                raise LayoutCheckError(f"{self.cell}: {field} must hold {kind.__name__} entries")
            object.__setattr__(self, field, rules)


@dataclass(frozen=True)
class Finding:
    group: str
    check: str
    status: str
    figure_nm: float | None
    message: str

    @property
    def passed(self) -> bool:
        return self.status == "pass"

    def line(self) -> str:
        return f"{self.status.upper()} {self.group} {self.check}: {self.message}"


# rules as JSON

def rules_to_json(rules: LayoutRules) -> str:
    return json.dumps(dataclasses.asdict(rules), indent=2)


def _fields(kind, data: dict, where: str) -> dict:
    names = {field.name for field in dataclasses.fields(kind)}
    if not isinstance(data, dict):
        raise LayoutCheckError(f"{where}: expected an object, found {data!r}")
    unknown = set(data) - names
    if unknown:
        raise LayoutCheckError(f"{where}: unknown keys {sorted(unknown)}")
    return data


def rules_from_json(text: str) -> LayoutRules:
    try:
        data = json.loads(text)
    except ValueError as error:
        raise LayoutCheckError(f"the rules are not JSON: {error}") from None
    _fields(LayoutRules, data, "rules")
    try:
        rings = tuple(RingRule(**_fields(RingRule, ring, "rings")) for ring in data.get("rings", []))
        centroids = tuple(CentroidRule(**_fields(CentroidRule, rule, "centroids"))
                          for rule in data.get("centroids", []))
        return LayoutRules(cell=data.get("cell"), rings=rings, centroids=centroids)
    except TypeError as error:
        raise LayoutCheckError(f"the rules can't be read: {error}") from None


# GDS

def read_cell(gds_path, name: str) -> tuple[db.Layout, db.Cell]:
    """The named cell, flattened, so that every shape is in top-cell coordinates."""
    path = Path(gds_path)
    if not path.is_file():
        raise LayoutCheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path} can't be read: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        names = sorted(top.name for top in layout.top_cells())
        raise LayoutCheckError(f"{path} has no cell {name!r} (top cells: {', '.join(names) or 'none'})")
    cell.flatten(True)
    return layout, cell


def layer_index(layout: db.Layout, name: str) -> int:
    layer = sg13g2().layer(name)
    return layout.layer(layer.layer, layer.datatype)


def region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layer_index(layout, name)))


# guard rings

def ring_region(layout: db.Layout, cell: db.Cell, kind: str) -> db.Region:
    if kind == "ptap":
        return (region(layout, cell, "Activ") & region(layout, cell, "pSD")).merged()
    return region(layout, cell, "NWell").merged()


def openings(ring: db.Region) -> list[db.Polygon]:
    holes = []
    for polygon in ring.each():
        for index in range(polygon.holes()):
            holes.append(db.Polygon(list(polygon.each_point_hole(index))))
    return holes


def inside(box: db.Box, area: db.Region) -> bool:
    return (db.Region(box) - area).is_empty()


def largest(fits, high: int) -> int:
    """Largest d in 0..high for which fits(d) holds, given that fits(0) does and fits falls off once."""
    low = 0
    while low < high:
        middle = (low + high + 1) // 2
        if fits(middle):
            low = middle
        else:
            high = middle - 1
    return low


def check_ring(rule: RingRule, ring: db.Region) -> Finding:
    box = db.Box(*rule.box)
    layers = RING_KINDS[rule.kind]
    holes = openings(ring)
    if not holes:
        return Finding(rule.group, "ring", "fail", None,
                       f"no closed {rule.kind} ring ({layers}) around {rule.box}; the ring layer has no opening")

    around = [hole for hole in holes if inside(box, db.Region(hole))]
    if around:
        def clearance(hole):
            span = max(hole.bbox().width(), hole.bbox().height())
            return largest(lambda d: inside(box.enlarged(d, d), db.Region(hole)), span)

        figure = min(clearance(hole) for hole in around)
        return Finding(rule.group, "ring", "pass", float(figure),
                       f"closed {rule.kind} ring ({layers}) around {rule.box}, clearance {figure} nm to the nearest")

    # Square-cornered sizing makes the figure the largest overhang past any side of a rectangular opening.
    def overhang(hole):
        frame = hole.bbox()
        reach = max(frame.width(), frame.height()) + max(frame.left - box.left, box.right - frame.right,
                                                         frame.bottom - box.bottom, box.top - frame.top, 0)
        return largest(lambda d: not inside(box, db.Region(hole).sized(d, d, 5)), reach) + 1

    figure = min(overhang(hole) for hole in holes)
    return Finding(rule.group, "ring", "fail", float(figure),
                   f"{rule.box} is not inside a closed {rule.kind} ring ({layers}); it sticks out of the "
                   f"closest opening by {figure} nm")


# centroids

@dataclass(frozen=True)
class Finger:
    x: Fraction
    y: Fraction
    sides: tuple[frozenset[str], frozenset[str]]
    shorted: bool

    @property
    def where(self) -> str:
        return f"({float(self.x):.0f}, {float(self.y):.0f}) nm"


def net_names(net) -> frozenset[str]:
    if net is None or not net.name:
        return frozenset()
    return frozenset(part.strip() for part in net.name.split(",") if part.strip())


def extract_fingers(layout: db.Layout, cell: db.Cell) -> list[Finger]:
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    l2n.threads = 1
    make = lambda name: l2n.make_polygon_layer(layer_index(layout, name), name)
    activ, poly, contact = make("Activ"), make("GatPoly"), make("Cont")
    metal1, via1, metal2 = make("Metal1"), make("Via1"), make("Metal2")
    texts = {metal: l2n.make_text_layer(layer_index(layout, f"{metal}.text"), f"{metal}.text") for metal in METALS}

    # devices, one per finger
    gate = activ & poly
    diffusion = activ - poly
    l2n.register(gate, "gate")
    l2n.register(diffusion, "diffusion")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": diffusion, "G": gate, "P": poly})

    # connectivity
    for layer in (diffusion, poly, contact, metal1, via1, metal2):
        l2n.connect(layer)
    for lower, upper in ((diffusion, contact), (poly, contact), (contact, metal1), (metal1, via1), (via1, metal2)):
        l2n.connect(lower, upper)
    l2n.connect(metal1, texts["Metal1"])
    l2n.connect(metal2, texts["Metal2"])
    l2n.extract_netlist()

    fingers = []
    for circuit in l2n.netlist().each_circuit():
        for device in circuit.each_device():
            kind = device.device_class()
            source = device.net_for_terminal(kind.terminal_id("S"))
            drain = device.net_for_terminal(kind.terminal_id("D"))
            sides = (net_names(source), net_names(drain))
            same = source is not None and drain is not None and source.cluster_id == drain.cluster_id
            shorted = same or (bool(sides[0]) and sides[0] == sides[1])
            # The gate centre lies on a half-nm grid; exact values keep equal offsets equal.
            centre = device.trans.disp
            x, y = (Fraction(round(2 * value / layout.dbu), 2) for value in (centre.x, centre.y))
            fingers.append(Finger(x, y, sides, shorted))
    return fingers


def group_fingers(rule: CentroidRule, fingers: list[Finger]) -> dict[str, list[Finger]]:
    """Fingers by drain net; the drain is the side on one of the rule's nets."""
    wanted = set(rule.nets)
    groups = {net: [] for net in rule.nets}
    for finger in fingers:
        if finger.shorted:
            continue
        hits = [side & wanted for side in finger.sides]
        if all(hits):
            raise LayoutCheckError(f"the finger at {finger.where} has both sides on "
                                   f"{', '.join(sorted(hits[0] | hits[1]))}, so its drain can't be told")
        drain = hits[0] or hits[1]
        if not drain:
            continue
        if len(drain) > 1:
            raise LayoutCheckError(f"nets {', '.join(sorted(drain))} are shorted at the finger at {finger.where}")
        groups[next(iter(drain))].append(finger)
    return groups


def check_centroid(rule: CentroidRule, fingers: list[Finger]) -> Finding:
    try:
        groups = group_fingers(rule, fingers)
    except LayoutCheckError as error:
        return Finding(rule.group, "centroid", "error", None, str(error))
    empty = [net for net, members in groups.items() if not members]
    if empty:
        return Finding(rule.group, "centroid", "error", None,
                       f"no device found with its drain on {', '.join(empty)}")

    everything = [finger for members in groups.values() for finger in members]
    centre_x = sum(finger.x for finger in everything) / len(everything)
    centre_y = sum(finger.y for finger in everything) / len(everything)
    squares = {}
    for net, members in groups.items():
        x = sum(finger.x for finger in members) / len(members)
        y = sum(finger.y for finger in members) / len(members)
        squares[net] = (x - centre_x) ** 2 + (y - centre_y) ** 2
    offsets = {net: math.sqrt(square) for net, square in squares.items()}

    worst = max(rule.nets, key=lambda net: squares[net])
    figure = offsets[worst]
    each = ", ".join(f"{net} {offsets[net]:.1f} nm over {len(groups[net])} fingers" for net in rule.nets)
    centre = f"centre ({float(centre_x):.1f}, {float(centre_y):.1f}) nm"
    if squares[worst] > rule.tolerance_nm ** 2:
        return Finding(rule.group, "centroid", "fail", figure,
                       f"{worst} is {figure:.1f} nm from the common centre, past the tolerance of "
                       f"{rule.tolerance_nm} nm ({each}; {centre})")
    return Finding(rule.group, "centroid", "pass", figure,
                   f"largest offset {figure:.1f} nm ({worst}), tolerance {rule.tolerance_nm} nm "
                   f"({each}; {centre})")


def check_layout(gds_path, rules: LayoutRules) -> list[Finding]:
    """Findings of every ring and centroid rule; raises LayoutCheckError when the cell can't be read."""
    if not rules.rings and not rules.centroids:
        raise LayoutCheckError(f"no ring or centroid rule is given for {rules.cell}")
    layout, cell = read_cell(gds_path, rules.cell)
    findings = []
    rings = {}
    for rule in rules.rings:
        if rule.kind not in rings:
            rings[rule.kind] = ring_region(layout, cell, rule.kind)
        findings.append(check_ring(rule, rings[rule.kind]))
    if rules.centroids:
        fingers = extract_fingers(layout, cell)
        findings.extend(check_centroid(rule, fingers) for rule in rules.centroids)
    return findings


# command line

def add_arguments(parser: argparse.ArgumentParser):
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="top cell, whose rules come from the cell library")
    parser.add_argument("--rules", help="rules as JSON, instead of the library's")


def load_rules(arguments, rules_for) -> LayoutRules:
    if arguments.rules:
        try:
            rules = rules_from_json(Path(arguments.rules).read_text())
        except OSError as error:
            raise LayoutCheckError(f"the rules can't be read: {error}") from None
        if arguments.cell and arguments.cell != rules.cell:
            raise LayoutCheckError(f"--cell {arguments.cell} differs from the rules' cell {rules.cell}")
        return rules
    if not arguments.cell:
        raise LayoutCheckError("give --cell or --rules")
    if rules_for is None:
        raise LayoutCheckError("no rule library is wired in; give --rules")
    try:
        rules = rules_for(arguments.cell)
    except KeyError:
        rules = None
    if not isinstance(rules, LayoutRules):
        raise LayoutCheckError(f"no layout rules for cell {arguments.cell}")
    return rules


def run(arguments, rules_for=None) -> int:
    """0 when every rule passes, 1 on a fault, 2 when the check can't decide."""
    try:
        findings = check_layout(arguments.gds, load_rules(arguments, rules_for))
    except LayoutCheckError as error:
        print(f"pairloom check-layout: {error}", file=sys.stderr)
        return 2
    # A crash here must never read as a found fault (1) or a pass.
    except Exception as error:
        print(f"pairloom check-layout: the check broke off: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(finding.line())
    if any(finding.status == "error" for finding in findings):
        return 2
    return 0 if all(finding.passed for finding in findings) else 1


def main(argv=None, rules_for=None) -> int:
    parser = argparse.ArgumentParser(prog="pairloom check-layout")
    add_arguments(parser)
    return run(parser.parse_args(argv), rules_for)
