"""pairloom check-layout: guard rings, well ties and common centroids, measured on a cell's GDS."""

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

from ..base.tech import sg13g2

RING_KINDS = {"ptap": "Activ AND pSD NOT NWell", "ntap": "Activ AND NWell NOT pSD", "nwell": "NWell"}
DEVICE_KINDS = {"mos": "Activ AND GatPoly", "pmos": "Activ AND GatPoly over NWell",
                "nmos": "Activ AND GatPoly outside NWell", "inductor": "IND and IND.pin",
                "rppd": "PolyRes AND SalBlock AND pSD", "cmim": "MIM"}
MOS_KINDS = ("mos", "pmos", "nmos")
CENTROID_KINDS = MOS_KINDS + ("cmim",)
METALS = ("Metal1", "Metal2")

# layers of the MIM plates
PLATE_METALS = ("Metal4", "Metal5", "TopMetal1", "TopMetal2")
PLATE_VIAS = (("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1"), ("TopMetal1", "TopVia2", "TopMetal2"),
              ("MIM", "Vmim", "TopMetal1"))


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


def _device_kind(group: str, kind) -> str:
    if kind not in DEVICE_KINDS:
        raise LayoutCheckError(f"{group}: device kind {kind!r} is not one of {sorted(DEVICE_KINDS)}")
    return kind


@dataclass(frozen=True)
class RingRule:
    """Every drawn device of kind `devices` must sit in an opening of a closed ring of `kind`."""

    group: str
    kind: str
    devices: str

    def __post_init__(self):
        _name("group", self.group)
        if self.kind not in RING_KINDS:
            raise LayoutCheckError(f"{self.group}: ring kind {self.kind!r} is not one of {sorted(RING_KINDS)}")
        _device_kind(self.group, self.devices)


@dataclass(frozen=True)
class WellTieRule:
    """The NWell ring around the devices of kind `devices` must sit over nBuLay, and every `net` label must
    reach an ntap on that ring through metal and contacts."""

    group: str
    net: str
    devices: str

    def __post_init__(self):
        _name("group", self.group)
        _name(f"{self.group}: net", self.net)
        _device_kind(self.group, self.devices)


@dataclass(frozen=True)
class CentroidRule:
    """The devices on drain nets `nets` must have their centroids within `tolerance_nm` of the common centre.

    Only fingers of kind `devices` count, so that a PMOS mirror can be judged apart from an NMOS whose drain is
    wired to one of its drains. For "cmim" the nets are those of the units' top plates, and each MIM is a unit.
    """

    group: str
    nets: tuple[str, ...]
    tolerance_nm: int
    devices: str = "mos"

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
        if self.devices not in CENTROID_KINDS:
            raise LayoutCheckError(f"{self.group}: centroid devices {self.devices!r} is not one of "
                                   f"{list(CENTROID_KINDS)}")


@dataclass(frozen=True)
class LayoutRules:
    cell: str
    rings: tuple[RingRule, ...] = ()
    centroids: tuple[CentroidRule, ...] = ()
    well_ties: tuple[WellTieRule, ...] = ()

    def __post_init__(self):
        _name("cell", self.cell)
        for field, kind in (("rings", RingRule), ("centroids", CentroidRule), ("well_ties", WellTieRule)):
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
        ties = tuple(WellTieRule(**_fields(WellTieRule, rule, "well_ties")) for rule in data.get("well_ties", []))
        return LayoutRules(cell=data.get("cell"), rings=rings, centroids=centroids, well_ties=ties)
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


# drawn devices

def device_boxes(layout: db.Layout, cell: db.Cell, kind: str) -> list[db.Box]:
    """Each drawn device of `kind` (a gate, an inductor's marker with its pins, an rppd body or a MIM) as its
    bounding box.

    A gate that overlaps NWell anywhere is a PMOS, every other gate an NMOS.
    """
    if kind == "inductor":
        shapes = (region(layout, cell, "IND") + region(layout, cell, "IND.pin")).merged()
    elif kind == "rppd":
        shapes = (region(layout, cell, "PolyRes") & region(layout, cell, "SalBlock") & region(layout, cell, "pSD")).merged()
    elif kind == "cmim":
        shapes = region(layout, cell, "MIM").merged()
    else:
        shapes = (region(layout, cell, "Activ") & region(layout, cell, "GatPoly")).merged()
        if kind != "mos":
            well = region(layout, cell, "NWell")
            shapes = shapes.overlapping(well) if kind == "pmos" else shapes.not_overlapping(well)
    boxes = [polygon.bbox() for polygon in shapes.each()]
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def counted(number: int, noun: str) -> str:
    return f"{number} {noun}" + ("" if number == 1 else "s")


def describe(box: db.Box) -> str:
    return f"({box.left}, {box.bottom}, {box.right}, {box.top})"


def no_devices(group: str, check: str, kind: str) -> Finding:
    return Finding(group, check, "error", None,
                   f"no {kind} device ({DEVICE_KINDS[kind]}) is drawn, so there is nothing to check")


# guard rings

def ring_region(layout: db.Layout, cell: db.Cell, kind: str) -> db.Region:
    """The ring layer: p+ active on the substrate, n+ active in NWell, or the well itself."""
    well = region(layout, cell, "NWell")
    if kind == "ptap":
        return ((region(layout, cell, "Activ") & region(layout, cell, "pSD")) - well).merged()
    if kind == "ntap":
        return ((region(layout, cell, "Activ") & well) - region(layout, cell, "pSD")).merged()
    return well.merged()


def openings(ring: db.Region) -> list[db.Polygon]:
    holes = []
    for polygon in ring.each():
        for index in range(polygon.holes()):
            holes.append(db.Polygon(list(polygon.each_point_hole(index))))
    return holes


def inside(shape, area: db.Region) -> bool:
    if not isinstance(shape, db.Region):
        shape = db.Region(shape)
    return (shape - area).is_empty()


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


def span(*boxes: db.Box) -> int:
    frame = db.Box()
    for box in boxes:
        frame += box
    return max(frame.width(), frame.height())


def clearance(box: db.Box, area: db.Region) -> int:
    return largest(lambda d: inside(box.enlarged(d, d), area), span(area.bbox()))


def overhang(box: db.Box, area: db.Region) -> int:
    """How far `area` must grow before it holds `box`; square-cornered sizing makes this the largest
    overhang past any side of a rectangular opening."""
    return largest(lambda d: not inside(box, area.sized(d, d, 5)), span(area.bbox(), box)) + 1


def check_ring(rule: RingRule, ring: db.Region, devices: list[db.Box]) -> Finding:
    if not devices:
        return no_devices(rule.group, "ring", rule.devices)
    layers = RING_KINDS[rule.kind]
    what = f"{counted(len(devices), rule.devices + ' device')} ({DEVICE_KINDS[rule.devices]})"
    holes = openings(ring)
    if not holes:
        return Finding(rule.group, "ring", "fail", None,
                       f"no closed {rule.kind} ring ({layers}) around {what}; the ring layer has no opening")

    # The ring's own islands inside an opening (an inner ring) are no place for a device.
    areas = [db.Region(hole) - ring for hole in holes]
    held, loose = [], []
    for box in devices:
        around = [area for area in areas if inside(box, area)]
        if around:
            held.append((min(clearance(box, area) for area in around), box))
        else:
            loose.append((min(overhang(box, area) for area in areas), box))

    if loose:
        figure, box = max(loose, key=lambda item: item[0])
        verb = "lies" if len(loose) == 1 else "lie"
        return Finding(rule.group, "ring", "fail", float(figure),
                       f"of {what}, {len(loose)} {verb} outside every closed {rule.kind} ring ({layers}); "
                       f"the one at {describe(box)} sticks out of the closest opening by {figure} nm")
    figure, box = min(held, key=lambda item: item[0])
    return Finding(rule.group, "ring", "pass", float(figure),
                   f"closed {rule.kind} ring ({layers}) around {what}, clearance {figure} nm to the nearest, "
                   f"at {describe(box)}")


# wiring

@dataclass(frozen=True)
class Wiring:
    """The cell's nets from diffusion and poly up to Metal2, with one MOS device per gate."""

    l2n: db.LayoutToNetlist
    layers: dict


def extract_wiring(layout: db.Layout, cell: db.Cell) -> Wiring:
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
    return Wiring(l2n, {"diffusion": diffusion, "Metal1": metal1, "Metal2": metal2})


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


def extract_fingers(layout: db.Layout, cell: db.Cell, wiring: Wiring | None = None) -> list[Finger]:
    l2n = (wiring or extract_wiring(layout, cell)).l2n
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


def of_kind(finger: Finger, boxes: list[db.Box]) -> bool:
    """True when the finger's gate centre lies in one of the gates `boxes`."""
    return any(box.left <= finger.x <= box.right and box.bottom <= finger.y <= box.top for box in boxes)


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


# MIM units

@dataclass(frozen=True)
class Unit:
    """One MIM with the nets of its top plate and of the Metal5 under it."""

    x: Fraction
    y: Fraction
    top: frozenset[str]
    bottom: frozenset[str]
    shorted: bool

    @property
    def where(self) -> str:
        return f"({float(self.x):.0f}, {float(self.y):.0f}) nm"


def extract_units(layout: db.Layout, cell: db.Cell) -> list[Unit]:
    """Each merged MIM polygon as one unit, centred on its bounding box, from Metal4 up to TopMetal2."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    l2n.threads = 1
    names = {name for via in PLATE_VIAS for name in via}
    layers = {name: l2n.make_polygon_layer(layer_index(layout, name), name) for name in sorted(names)}
    for layer in layers.values():
        l2n.connect(layer)
    for lower, via, upper in PLATE_VIAS:
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    for metal in PLATE_METALS:
        l2n.connect(layers[metal], l2n.make_text_layer(layer_index(layout, f"{metal}.text"), f"{metal}.text"))
    l2n.extract_netlist()

    # each net's MIM and Metal5
    plates = []
    for circuit in l2n.netlist().each_circuit():
        for net in circuit.each_net():
            plates.append((net, l2n.shapes_of_net(net, layers["MIM"], True),
                           l2n.shapes_of_net(net, layers["Metal5"], True)))

    units = []
    for polygon in region(layout, cell, "MIM").merged().each():
        body = db.Region(polygon)
        tops = [net for net, mim, _ in plates if not (mim & body).is_empty()]
        bottoms = [net for net, _, metal5 in plates if not (metal5 & body).is_empty()]
        top = frozenset().union(*(net_names(net) for net in tops))
        bottom = frozenset().union(*(net_names(net) for net in bottoms))
        box = polygon.bbox()
        units.append(Unit(Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2), top, bottom,
                          bool(top) and top == bottom))
    return sorted(units, key=lambda unit: (unit.x, unit.y))


def group_units(rule: CentroidRule, units: list[Unit]) -> dict[str, list[Unit]]:
    """Units by the net of their top plate; the bottom plate only tells a dummy."""
    groups = {net: [] for net in rule.nets}
    for unit in units:
        # An unnamed top plate could belong to any group, so it stops the check even on a dummy.
        if not unit.top:
            raise LayoutCheckError(f"the cmim unit at {unit.where} has its top plate on no labelled net, "
                                   "so its group can't be told")
        if len(unit.top) > 1:
            raise LayoutCheckError(f"nets {', '.join(sorted(unit.top))} are shorted at the top plate of the cmim "
                                   f"unit at {unit.where}")
        if unit.shorted:
            continue
        net = next(iter(unit.top))
        if net in groups:
            groups[net].append(unit)
    return groups


def check_centroid(rule: CentroidRule, parts: list) -> Finding:
    """The centroid rule over MOS fingers (Finger) or, for cmim, MIM units (Unit)."""
    cmim = rule.devices == "cmim"
    try:
        groups = group_units(rule, parts) if cmim else group_fingers(rule, parts)
    except LayoutCheckError as error:
        return Finding(rule.group, "centroid", "error", None, str(error))
    empty = [net for net, members in groups.items() if not members]
    if empty and cmim:
        return Finding(rule.group, "centroid", "error", None,
                       f"no cmim device found with its top plate on {', '.join(empty)}")
    if empty:
        return Finding(rule.group, "centroid", "error", None,
                       f"no {'' if rule.devices == 'mos' else rule.devices + ' '}device found with its drain on "
                       f"{', '.join(empty)}")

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
    count = (lambda net: counted(len(groups[net]), "unit")) if cmim else (lambda net: f"{len(groups[net])} fingers")
    each = ", ".join(f"{net} {offsets[net]:.1f} nm over {count(net)}" for net in rule.nets)
    centre = f"centre ({float(centre_x):.1f}, {float(centre_y):.1f}) nm"
    if squares[worst] > rule.tolerance_nm ** 2:
        return Finding(rule.group, "centroid", "fail", figure,
                       f"{worst} is {figure:.1f} nm from the common centre, past the tolerance of "
                       f"{rule.tolerance_nm} nm ({each}; {centre})")
    return Finding(rule.group, "centroid", "pass", figure,
                   f"largest offset {figure:.1f} nm ({worst}), tolerance {rule.tolerance_nm} nm "
                   f"({each}; {centre})")


# well ties

def labels(layout: db.Layout, cell: db.Cell, net: str) -> list[tuple[str, db.Point]]:
    found = []
    for metal in METALS:
        for text in db.Texts(cell.begin_shapes_rec(layer_index(layout, f"{metal}.text"))).each():
            if text.string == net:
                found.append((metal, db.Point(text.x, text.y)))
    return found


def well_ring(wells: db.Region, devices: list[db.Box]) -> tuple[db.Region, db.Region] | None:
    """The NWell ring whose opening holds every device, and that opening."""
    for polygon in wells.each():
        for index in range(polygon.holes()):
            opening = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            if all(inside(box, opening) for box in devices):
                return db.Region(polygon), opening
    return None


def check_well_tie(rule: WellTieRule, layout: db.Layout, cell: db.Cell, wiring: Wiring,
                   devices: list[db.Box]) -> Finding:
    if not devices:
        return no_devices(rule.group, "tie", rule.devices)
    marks = labels(layout, cell, rule.net)
    if not marks:
        layers = " or ".join(f"{metal}.text" for metal in METALS)
        return Finding(rule.group, "tie", "error", None,
                       f"no {rule.net} label on {layers}, so the tie of the NWell ring can't be followed")
    found = well_ring(region(layout, cell, "NWell").merged(), devices)
    if found is None:
        return Finding(rule.group, "tie", "fail", None,
                       f"no closed NWell ring holds all {counted(len(devices), rule.devices + ' device')}")
    ring, opening = found
    problems = []

    # each label down to an ntap on the ring
    implant = region(layout, cell, "pSD")
    for metal, point in marks:
        where = f"the {rule.net} label at ({point.x}, {point.y}) on {metal}"
        net = wiring.l2n.probe_net(wiring.layers[metal], point)
        if net is None:
            problems.append(f"{where} sits on no {metal}")
            continue
        faults = []
        others = net_names(net) - {rule.net}
        if others:
            faults.append(f"is on one net with {', '.join(sorted(others))}")
        taps = (wiring.l2n.shapes_of_net(net, wiring.layers["diffusion"], True) & ring) - implant
        if taps.is_empty():
            faults.append("reaches no ntap (Activ without pSD) on the NWell ring through contacts")
        if faults:
            problems.append(f"{where} {' and '.join(faults)}")

    # buried layer under the opening and the ring
    buried = region(layout, cell, "nBuLay").merged()
    bare = opening - buried
    reach = None
    if not bare.is_empty():
        problems.append(f"nBuLay leaves {bare.area() * layout.dbu ** 2:.3f} um2 of the NWell ring's opening bare")
    else:
        reach = largest(lambda d: inside(opening.sized(d, d, 5), buried), span(ring.bbox()))
        if reach == 0:
            problems.append("nBuLay covers the NWell ring's opening but reaches under none of the ring")

    figure = None if reach is None else float(reach)
    if problems:
        return Finding(rule.group, "tie", "fail", figure, "; ".join(problems))
    return Finding(rule.group, "tie", "pass", figure,
                   f"{counted(len(marks), rule.net + ' label')} on an ntap of the NWell ring around "
                   f"{counted(len(devices), rule.devices + ' device')}; nBuLay covers its opening and reaches "
                   f"{reach} nm under the ring")


def check_layout(gds_path, rules: LayoutRules) -> list[Finding]:
    """Findings of every rule; raises LayoutCheckError when the cell can't be read."""
    if not rules.rings and not rules.centroids and not rules.well_ties:
        raise LayoutCheckError(f"no ring, centroid or well tie rule is given for {rules.cell}")
    layout, cell = read_cell(gds_path, rules.cell)
    kinds = {rule.devices for rule in rules.rings + rules.well_ties}
    devices = {kind: device_boxes(layout, cell, kind) for kind in kinds}
    findings = []

    rings = {}
    for rule in rules.rings:
        if rule.kind not in rings:
            rings[rule.kind] = ring_region(layout, cell, rule.kind)
        findings.append(check_ring(rule, rings[rule.kind], devices[rule.devices]))

    mos = [rule for rule in rules.centroids if rule.devices in MOS_KINDS]
    wiring = extract_wiring(layout, cell) if mos or rules.well_ties else None
    fingers = extract_fingers(layout, cell, wiring) if mos else []
    units = extract_units(layout, cell) if len(mos) < len(rules.centroids) else []
    for rule in rules.centroids:
        if rule.devices == "cmim":
            findings.append(check_centroid(rule, units))
            continue
        boxes = device_boxes(layout, cell, rule.devices)
        findings.append(check_centroid(rule, [finger for finger in fingers if of_kind(finger, boxes)]))
    for rule in rules.well_ties:
        findings.append(check_well_tie(rule, layout, cell, wiring, devices[rule.devices]))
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
