"""The LNA's bias cell, its PMOS mirror, replica and rppd resistors in one ptap ring, and its PCell twin."""

from __future__ import annotations

from dataclasses import dataclass, field
from functools import cached_property

import klayout.db as db
import pint

from ..base import units
from ..base.pcell import PCellError, PCellRequest, PCellRunner
from ..base.units import ParameterError, Q_
from ..checks.layout_check import CentroidRule, LayoutRules, RingRule
from ..primitives.mirror import Mirror
from ..primitives.primitive import Canvas, Pin, Port, copy_cell
from ..primitives.resistor import PolyResistor, rppd_resistance
from ..primitives.ring import frame, grown
from .mirror_cells import outline
from .ringed import CENTROID_TOLERANCE_NM, RingedCell, _box

Box = tuple[int, int, int, int]

# wiring and spacing, nm
WIRE = 300
BUS = 400
BUS_SPACE = 400
DEVICE_GAP = 600
WELL_CLEARANCE = 600
WELL_RING = 500
WELL_SPACE = 1000
SEGMENT_SPACING = 1000

INNER_NETS = ("PD", "D", "X", "G")


def bias_mirror() -> Mirror:
    """The LNA bias's PMOS mirror: a diode of 2 fingers and its copy of 8, every finger 1/2 um, with the drains
    on PD and D.

    The bias ties S and B to VDD, and the diode's drain to G.
    """
    return Mirror(name="bias_mirror", model="sg13_lv_pmos", fingers=(2, 8), finger_width="1 um", length="2 um",
                  device_names=("MDIODE", "MCOPY"), drains=("PD", "D"))


@dataclass(frozen=True)
class Transistor:
    """One MOS device of the schematic; `width` is the total over its fingers."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: pint.Quantity
    length: pint.Quantity
    fingers: int = 1

    def line(self) -> str:
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={units.spice_um(Q_(self.width))} l={units.spice_um(Q_(self.length))} ng={self.fingers}")

    def request(self) -> PCellRequest:
        kind = "pmos" if self.model.endswith("pmos") else "nmos"
        return PCellRequest.make(kind, w=units.spice_um(Q_(self.width)), l=units.spice_um(Q_(self.length)),
                                 ng=str(self.fingers))


CASCODE = Transistor("MCAS", "D", "VDD", "X", "VSS", "sg13_lv_nmos", "1.4 um", "0.13 um")
REPLICA = Transistor("MMIR", "X", "G", "VSS", "VSS", "sg13_lv_nmos", "1.4 um", "0.13 um")
SINK = Transistor("MSINK", "G", "G", "VSS", "VSS", "sg13_lv_nmos", "0.15 um", "3 um")


@dataclass(frozen=True)
class Segments:
    """`count` equal rppd segments in series from `first` to `last`, each its own instance with its bulk on VSS.

    The inner nodes are `node`1 to `node`(count - 1), counted from `first`.
    """

    device: str
    first: str
    last: str
    node: str
    count: int
    width: pint.Quantity
    length: pint.Quantity

    def nodes(self) -> list[str]:
        return [self.first, *(f"{self.node}{index}" for index in range(1, self.count)), self.last]

    def devices(self) -> list[str]:
        nodes = self.nodes()
        width, length = units.spice_um(self.width), units.spice_um(self.length)
        return [f"X{self.device}{index + 1} {nodes[index]} {nodes[index + 1]} VSS rppd w={width} l={length}"
                for index in range(self.count)]


# drawing helpers

def shifted(box: Box, dx: int, dy: int) -> Box:
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def middle(box: Box) -> int:
    return (box[0] + box[2]) // 2


def centre_y(box: Box) -> int:
    return (box[1] + box[3]) // 2


def merged_boxes(layout: db.Layout, cell: db.Cell, layer) -> list[Box]:
    """Boxes of the merged shapes of one layer, left to right; repeated shapes count once."""
    index = layout.find_layer(*layer.spec)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((_box(polygon.bbox()) for polygon in region.each()), key=lambda box: (box[0], box[1]))


def via(canvas: Canvas, x: int, y: int):
    """One Via1 centred on (x, y), with square Metal1 and Metal2 pads."""
    tech = canvas.tech
    half = tech.nm("V1_a") // 2
    pad = half + tech.nm("V1_c1")
    canvas.box("Via1", x - half, y - half, x + half, y + half)
    canvas.box("Metal1", x - pad, y - pad, x + pad, y + pad)
    canvas.box("Metal2", x - pad, y - pad, x + pad, y + pad)


def vertical(canvas: Canvas, layer: str, x: int, low: int, high: int, width: int = WIRE):
    canvas.box(layer, x - width // 2, min(low, high), x + width // 2, max(low, high))


def horizontal(canvas: Canvas, layer: str, y: int, low: int, high: int, width: int = WIRE):
    canvas.box(layer, min(low, high), y - width // 2, max(low, high), y + width // 2)


def contact_rows(canvas: Canvas, inner: Box, ring: int):
    """One row of contacts along the middle of each side of a ring of width `ring` around `inner`."""
    tech = canvas.tech
    contact, space = tech.nm("Cnt_a"), tech.nm("Cnt_b")
    pitch = contact + space
    offset = (ring - contact) // 2
    offset -= offset % tech.grid_nm
    left, bottom, right, top = grown(inner, ring)
    runs = ((left + offset, right - offset, bottom + offset, True),
            (left + offset, right - offset, top - ring + offset, True),
            (inner[1] + space, inner[3] - space, left + offset, False),
            (inner[1] + space, inner[3] - space, right - ring + offset, False))
    for start, stop, fixed, along in runs:
        count = (stop - start + space) // pitch
        first = start + (stop - start - (count * pitch - space)) // 2
        first -= first % tech.grid_nm
        for index in range(count):
            a = first + index * pitch
            canvas.box("Cont", *((a, fixed, a + contact, fixed + contact) if along else
                                 (fixed, a, fixed + contact, a + contact)))


def gate_contact(canvas: Canvas, x: int, edge: int, up: bool) -> Box:
    """A poly pad with one contact past a gate's end at `edge`, above it or below; returns its Metal1."""
    tech = canvas.tech
    contact, enclosure = tech.nm("Cnt_a"), tech.nm("Cnt_d")
    pad = contact + 2 * enclosure
    bottom = edge if up else edge - pad
    canvas.box("GatPoly", x - pad // 2, bottom, x + pad // 2, bottom + pad)
    canvas.box("Cont", x - contact // 2, bottom + enclosure, x + contact // 2, bottom + enclosure + contact)
    metal = (x - WIRE // 2, bottom + enclosure - tech.nm("M1_c1"), x + WIRE // 2,
             bottom + enclosure + contact + tech.nm("M1_c1"))
    canvas.box("Metal1", *metal)
    return metal


@dataclass
class Drawn:
    """A kit PCell as drawn: its layout, Metal1 strips and gates, nm, in its own coordinates."""

    layout: db.Layout
    strips: list[Box]
    gates: list[Box]
    bbox: Box

    @classmethod
    def read(cls, layout: db.Layout, tech) -> "Drawn":
        top = layout.top_cell()
        active = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.layer("Activ").spec)))
        poly = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.layer("GatPoly").spec))).merged()
        gates = sorted((_box(polygon.bbox()) for polygon in poly.interacting(active).each()), key=lambda box: box[0])
        return cls(layout, merged_boxes(layout, top, tech.layer("Metal1")), gates, _box(top.bbox()))

    def place(self, canvas: Canvas, name: str, x: int, y: int) -> "Drawn":
        """A copy of the device in the canvas, its bounding box's left edge on x and its origin's y on y."""
        dx = x - self.bbox[0]
        sub = canvas.layout.cell(name) or copy_cell(canvas.layout, self.layout.top_cell(), name)
        canvas.cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(dx, y)))
        return Drawn(self.layout, [shifted(box, dx, y) for box in self.strips],
                     [shifted(box, dx, y) for box in self.gates], shifted(self.bbox, dx, y))


@dataclass
class MirrorDrawn:
    """Where the floorplan takes over from the mirror: Metal1 strips to run up into the well ring's top side,
    Metal2 buses to run left onto its left side (both VDD), and the Metal2 buses of PD and D, which leave the
    well to the right."""

    sources: list[Box]
    supply: list[Box]
    buses: dict


@dataclass
class Core:
    """What the floorplan leaves to the top cell, in core coordinates."""

    labels: list[tuple[str, str, int, int]] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    # Metal1 to run on to the ptap ring: the side it heads for, its centre line and where it starts
    ties: list[tuple[str, int, int]] = field(default_factory=list)


@dataclass(frozen=True)
class BiasBase(RingedCell):
    """The bias's schematic and floorplan, shared by the drawn cell and its PCell twin.

    The reference, rppd from PD to VSS, sets the current of the PMOS diode MDIODE, which MCOPY mirrors 4:1 into
    D. MCAS and MMIR copy M1 under its cascode, the shift resistor drops D to G, MSINK sinks its current, and
    Rb feeds G to RFIN. The reference and the shift resistor are built of one unit segment, `unit_width` by
    `unit_length`, and each segment is an instance of its own.

    The resistors stand side by side in one bank with their ends at its bottom. Below the bank, a channel of
    Metal2 buses joins them to the mirror, in its NWell and ntap ring on the left, and to the NMOS devices on
    its right.
    """

    name: str = "bias"
    mirror: Mirror = field(default_factory=bias_mirror)
    unit_width: pint.Quantity = Q_(1.0, "um")
    unit_length: pint.Quantity = Q_(72.12, "um")
    reference_segments: int = 8
    shift_segments: int = 14
    rb_value: pint.Quantity = Q_(50, "kohm")
    rb_width: pint.Quantity = Q_(0.5, "um")
    rb_segments: int = 4
    runner: PCellRunner | None = field(default=None, compare=False, repr=False)

    def __post_init__(self):
        super().__post_init__()
        tech = self.technology()
        set_ = lambda key, value: object.__setattr__(self, key, value)
        narrowest = Q_(tech.rule("rppd_minW"), "um")
        set_("unit_width", units.length("unit_width", self.unit_width, minimum=narrowest))
        set_("unit_length", units.length("unit_length", self.unit_length, minimum=Q_(tech.rule("rppd_minL"), "um")))
        set_("rb_width", units.length("rb_width", self.rb_width, minimum=narrowest))
        set_("rb_value", units.quantity("rb_value", self.rb_value, "ohm", minimum=0, strict_minimum=True))
        for name in ("reference_segments", "shift_segments", "rb_segments"):
            count = units.count(name, getattr(self, name), minimum=2)
            if count % 2:
                raise ParameterError(f"{name}: {count} is odd; both ends of a folded resistor must sit at the "
                                     "bottom of the bank")
        mirror = self.mirror
        if mirror.kind != "pmos" or len(mirror.fingers) != 2 or tuple(mirror.drains) != ("PD", "D"):
            raise ParameterError(f"mirror: {mirror.name} must be two PMOS devices with their drains on PD and D")

    # schematic

    def core_ports(self):
        return (Port("RFIN"), Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND"))

    def mirror_devices(self) -> tuple[Transistor, Transistor]:
        """MDIODE and MCOPY: the gates on the diode's drain, the sources and bulks on VDD."""
        mirror = self.mirror
        gate = mirror.drains[0]
        return tuple(Transistor(name, drain, gate, "VDD", "VDD", mirror.model, mirror.finger_width * count,
                                mirror.length, count)
                     for name, drain, count in zip(mirror.device_names, mirror.drains, mirror.fingers))

    def transistors(self) -> tuple[Transistor, ...]:
        return (*self.mirror_devices(), CASCODE, REPLICA, SINK)

    def reference(self) -> Segments:
        return Segments("RREF", "PD", "VSS", "REF", self.reference_segments, self.unit_width, self.unit_length)

    def shift(self) -> Segments:
        return Segments("RSHIFT", "D", "G", "SHIFT", self.shift_segments, self.unit_width, self.unit_length)

    def rb(self) -> Segments:
        return Segments("RB", "G", "RFIN", "FEED", self.rb_segments, self.rb_width, self.rb_length())

    def rb_length(self) -> pint.Quantity:
        """The segment length that rppd_cell draws for the same value, width and count."""
        return PolyResistor(name=f"{self.name}_rb", value=self.rb_value, width=self.rb_width,
                            segments=self.rb_segments).length

    def resistors(self) -> tuple[Segments, ...]:
        return (self.reference(), self.shift(), self.rb())

    def core_devices(self):
        lines = [device.line() for device in self.transistors()]
        return lines + [line for resistor in self.resistors() for line in resistor.devices()]

    def resistive_nets(self):
        return ("PD", "D", "X", "G", "RFIN", "VDD", "VSS")

    def inner_nets(self) -> tuple[str, ...]:
        return INNER_NETS + tuple(node for resistor in self.resistors() for node in resistor.nodes()[1:-1])

    def layout_rules(self) -> LayoutRules:
        """Every PMOS inside the closed ntap ring, every MOS and rppd inside the closed ptap ring, and the
        mirror's devices in common centroid."""
        group = f"{self.name}_core"
        rings = (RingRule(group, "ntap", "pmos"), RingRule(group, "ptap", "mos"), RingRule(group, "ptap", "rppd"))
        return LayoutRules(self.name, rings, self.centroid_rules())

    # parts that differ between the cell and its twin

    def draw_mirror(self, canvas: Canvas) -> MirrorDrawn:
        """MDIODE and MCOPY with their gates strapped to PD, the active's bottom on y = 0 and the devices' left
        edge near x = 0."""
        raise NotImplementedError

    def draw_strips(self, canvas: Canvas, resistor: Segments, left: int, bottom: int) -> list[tuple[Box, Box]]:
        """One resistor's segments from `left` on, the bottom of their bodies on `bottom`, without the Metal1 that
        joins them. Returns the bottom and the top head's Metal1 of each segment, left to right."""
        raise NotImplementedError

    # floorplan

    def pitch(self, resistor: Segments) -> int:
        return units.nm(resistor.width) + SEGMENT_SPACING

    @cached_property
    def nmos(self) -> list[Drawn]:
        runner = self.runner or PCellRunner()
        tech = self.technology()
        devices = (CASCODE, REPLICA, SINK)
        return [Drawn.read(layout, tech) for layout in runner.load([device.request() for device in devices])]

    def draw_core(self, canvas: Canvas) -> Core:
        core = Core()
        mirror = self.draw_mirror(canvas)
        inner, well = self.draw_well(canvas, mirror, core)
        replica = self.draw_replica(canvas, inner, well, core)

        # channel of Metal2 buses above the devices, and the bank above it
        floor = max(well[3], replica["top"]) + BUS_SPACE
        channel = {net: floor + index * (BUS + BUS_SPACE) + BUS // 2 for index, net in enumerate(("PD", "D", "G"))}
        heads = self.draw_bank(canvas, floor + 3 * (BUS + BUS_SPACE) + self.head_room(), core)

        # the resistors' ends down into the channel
        for net in channel:
            head = heads[net][0]
            vertical(canvas, "Metal1", middle(head), channel[net], head[1] + 10)
            via(canvas, middle(head), channel[net])

        # the devices' ends up into it, PD and D through the mirror's buses
        starts = {"PD": (replica["pd"], centre_y(mirror.buses["PD"])), "D": replica["d"], "G": replica["g"]}
        for net, (x, start) in starts.items():
            vertical(canvas, "Metal1", x, start, channel[net])
            via(canvas, x, channel[net])
        for net, bus in mirror.buses.items():
            x = starts[net][0]
            canvas.box("Metal2", bus[0], bus[1], x + WIRE // 2, bus[3])
            via(canvas, x, centre_y(bus))

        for net, y in channel.items():
            ends = (middle(heads[net][0]), starts[net][0])
            horizontal(canvas, "Metal2", y, min(ends) - WIRE // 2, max(ends) + WIRE // 2, width=BUS)
        return core

    def draw_well(self, canvas: Canvas, mirror: MirrorDrawn, core: Core) -> tuple[Box, Box]:
        """The NWell and its closed ntap ring around the mirror, tied to its sources; returns the ring's opening
        and the well."""
        tech = canvas.tech
        inner = grown(_box(canvas.cell.bbox()), WELL_CLEARANCE)
        well = grown(inner, WELL_RING + tech.nm("NW_e"))
        for side in frame(inner, WELL_RING):
            canvas.box("Activ", *side)
            canvas.box("Metal1", *side)
        contact_rows(canvas, inner, WELL_RING)
        canvas.box("NWell", *well)
        core.pins.append(Pin("VDD", "Metal1", frame(inner, WELL_RING)[0]))

        for strip in mirror.sources:
            canvas.box("Metal1", strip[0], strip[3] - 10, strip[2], inner[3] + WELL_RING // 2)
        side = inner[0] - WELL_RING // 2
        for bus in mirror.supply:
            canvas.box("Metal2", side - WIRE // 2, bus[1], bus[0] + 10, bus[3])
            via(canvas, side, centre_y(bus))
        for net, bus in mirror.buses.items():
            core.labels.append((net, "Metal2", bus[0] + BUS, centre_y(bus)))
        return inner, well

    def draw_replica(self, canvas: Canvas, inner: Box, well: Box, core: Core) -> dict:
        """MCAS, MMIR and MSINK right of the well. Returns the x of PD's way up to the channel, where D (on MCAS's
        drain) and G start up to it, and the top of the devices and their wiring."""
        tech = canvas.tech
        space = tech.nm("M1_b")
        pd_x = well[2] + WELL_SPACE // 2
        x = pd_x + WIRE // 2 + WELL_SPACE
        placed = []
        for device, drawn in zip((CASCODE, REPLICA, SINK), self.nmos):
            placed.append(drawn.place(canvas, f"{self.name}_{device.name.lower()}", x, 0))
            x = placed[-1].bbox[2] + DEVICE_GAP
        cascode, replica, sink = placed

        # MCAS: D on the left, X on the right, its gate on the ntap ring (VDD) below
        cascode_drain, cascode_x = cascode.strips
        gate = gate_contact(canvas, middle(cascode.gates[0]), cascode.gates[0][1], up=False)
        canvas.box("Metal1", inner[2], gate[1], gate[2], gate[3])

        # MMIR: X on the left, VSS on the right, its gate on G above
        replica_x, replica_source = replica.strips
        link = (cascode_x[0], centre_y(cascode_x) - WIRE // 2, replica_x[2], centre_y(cascode_x) + WIRE // 2)
        canvas.box("Metal1", *link)
        core.labels.append(("X", "Metal1", middle(link), centre_y(link)))
        core.ties.append(("bottom", middle(replica_source), replica_source[1]))
        replica_gate = gate_contact(canvas, middle(replica.gates[0]), replica.gates[0][3], up=True)

        # MSINK: drain and gate on G, source on VSS
        sink_drain, sink_source = sink.strips
        sink_gate = gate_contact(canvas, middle(sink.gates[0]), sink.gates[0][3], up=True)
        canvas.box("Metal1", sink_drain[0], sink_gate[1], sink_gate[2], sink_gate[3])
        core.ties.append(("bottom", middle(sink_source), sink_source[1]))

        # G row above both gates
        row = max(replica_gate[3], sink_gate[3]) + space
        canvas.box("Metal1", replica_gate[0], replica_gate[1], replica_gate[2], row + WIRE)
        canvas.box("Metal1", sink_drain[0], sink_drain[1], sink_drain[2], row + WIRE)
        canvas.box("Metal1", replica_gate[0], row, sink_drain[2], row + WIRE)
        core.labels.append(("G", "Metal1", middle(replica_gate), row + WIRE // 2))

        top = max(row + WIRE, cascode.bbox[3], replica.bbox[3], sink.bbox[3])
        return {"pd": pd_x, "d": (middle(cascode_drain), cascode_drain[3] - 10),
                "g": (middle(replica_gate), row + WIRE // 2), "top": top}

    def head_room(self) -> int:
        """From the channel's top bus to the bodies of the segments: the heads, their implant and a space."""
        tech = self.technology()
        return tech.nm("Sal_e") + tech.nm("Cnt_a") + tech.nm("Cnt_d") + tech.nm("Rppd_b") + BUS_SPACE

    def draw_bank(self, canvas: Canvas, bottom: int, core: Core) -> dict:
        """The reference (VSS end first), the shift resistor and Rb, left to right, their heads joined on
        Metal1. Returns each node's head boxes."""
        left = 0
        heads = {}
        for resistor, reverse in zip(self.resistors(), (True, False, False)):
            nodes = resistor.nodes()[::-1] if reverse else resistor.nodes()
            for index, (low, high) in enumerate(self.draw_strips(canvas, resistor, left, bottom)):
                # segment k runs up when k is even
                down, up = (nodes[index], nodes[index + 1]) if index % 2 == 0 else (nodes[index + 1], nodes[index])
                heads.setdefault(down, []).append(low)
                heads.setdefault(up, []).append(high)
            left += resistor.count * self.pitch(resistor)

        joined = set(self.inner_nets()) - set(INNER_NETS) | {"G"}
        for node in sorted(joined):
            link = outline(*heads[node])
            canvas.box("Metal1", *link)
            if node != "G":
                core.labels.append((node, "Metal1", middle(link), centre_y(link)))

        vss = heads["VSS"][0]
        core.ties.append(("left", centre_y(vss), vss[0]))
        core.pins.append(Pin("RFIN", "Metal1", heads["RFIN"][0]))
        return heads

    @cached_property
    def core_layout(self) -> tuple[db.Layout, db.Cell, Core]:
        layout = db.Layout()
        layout.dbu = self.technology().dbu
        cell = layout.create_cell(f"{self.name}_core")
        core = self.draw_core(Canvas(layout, cell, self.technology()))
        return layout, cell, core

    def core_box(self):
        return _box(self.core_layout[1].bbox())

    def pins(self):
        dx, dy = self.core_offset()
        return self.ordered([pin.moved(dx, dy) for pin in self.core_layout[2].pins] + self.ring_pins())

    def draw_shapes(self, canvas: Canvas):
        layout = canvas.layout
        dx, dy = self.core_offset()
        cell = layout.create_cell(f"{self.name}_core")
        core = self.draw_core(Canvas(layout, cell, canvas.tech))
        canvas.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))

        # ties on to the ptap ring, whose Metal1 centre line lies half a ring width outside its opening
        rx, ry = self.ring_offset()
        half = units.nm(self.ring_width) // 2
        for side, line, start in core.ties:
            if side == "bottom":
                vertical(canvas, "Metal1", line + dx, start + dy + 10, ry - half)
            else:
                horizontal(canvas, "Metal1", line + dy, start + dx + 10, rx - half)

        # names of the inner nets
        for name, metal, x, y in core.labels:
            canvas.cell.shapes(canvas.index(f"{metal}.text")).insert(db.Text(name, db.Trans(x + dx, y + dy)))

        ring_cell = self.ring().draw(layout, labels=False)
        canvas.cell.insert(db.CellInstArray(ring_cell.cell_index(), db.Trans(*self.ring_offset())))


@dataclass(frozen=True)
class BiasCell(BiasBase):
    """The bias with its mirror as one Mirror in common centroid and each resistor as one PolyResistor."""

    name: str = "bias_cell"

    def centroid_rules(self):
        return (CentroidRule(self.mirror.name, tuple(self.mirror.drains), CENTROID_TOLERANCE_NM, "pmos"),)

    def shorted_dummies(self):
        lines = []
        for line in self.mirror.dummy_devices():
            words = line.split()
            words[4] = "VDD"
            lines.append(" ".join(words))
        return lines

    def draw_mirror(self, canvas):
        mirror = self.mirror
        cell = mirror.draw(canvas.layout, labels=False)
        canvas.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0)))
        pins = {pin.port: pin.box for pin in mirror.pins()}
        diode, copy = mirror.drains

        # the gate strap round the row's left end, up to the diode's drain bus
        tech = canvas.tech
        gate, bus = pins["G"], pins[diode]
        x = mirror.active_box()[0] - tech.nm("M1_b") - WIRE
        canvas.box("Metal1", x - WIRE // 2, gate[1], gate[0] + 10, gate[3])
        vertical(canvas, "Metal1", x, gate[1], centre_y(bus))
        canvas.box("Metal2", x - WIRE // 2, bus[1], bus[0] + 10, bus[3])
        via(canvas, x, centre_y(bus))
        return MirrorDrawn([], [pins["S"]], {diode: pins[diode], copy: pins[copy]})

    def poly_resistor(self, resistor: Segments) -> PolyResistor:
        """The resistor as a PolyResistor of its own segment length, its ends A (left) and B (right)."""
        width, length = resistor.width.to("um").magnitude, resistor.length.to("um").magnitude
        value = Q_(resistor.count * rppd_resistance(width, length), "ohm")
        drawn = PolyResistor(name=f"{self.name}_{resistor.device.lower()}", value=value, width=resistor.width,
                             segments=resistor.count, spacing=Q_(SEGMENT_SPACING, "nm"))
        if drawn.length != resistor.length:
            raise ParameterError(f"{resistor.device}: PolyResistor draws {drawn.length:~} segments, the schematic "
                                 f"{resistor.length:~}")
        return drawn

    def draw_strips(self, canvas, resistor, left, bottom):
        drawn = self.poly_resistor(resistor)
        cell = drawn.draw(canvas.layout, labels=False)
        canvas.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(left, bottom)))
        return [(shifted(drawn.head_metal(index, False), left, bottom),
                 shifted(drawn.head_metal(index, True), left, bottom)) for index in range(resistor.count)]


@dataclass(frozen=True)
class BiasTwin(BiasBase):
    """The bias from plain SG13_dev PCells: the two PMOS devices side by side, and one rppd PCell a segment."""

    name: str = "bias_twin"

    @cached_property
    def pmos(self) -> list[Drawn]:
        runner = self.runner or PCellRunner()
        tech = self.technology()
        return [Drawn.read(layout, tech) for layout in runner.load([device.request()
                                                                    for device in self.mirror_devices()])]

    def draw_mirror(self, canvas):
        tech = canvas.tech
        x, drains, gates, sources = 0, {}, [], []
        for device, drawn in zip(self.mirror_devices(), self.pmos):
            placed = drawn.place(canvas, f"{self.name}_{device.name.lower()}", x, 0)
            if len(placed.strips) != device.fingers + 1 or len(placed.gates) != device.fingers:
                raise PCellError(f"{self.name}: the pmos PCell of {device.fingers} fingers gave "
                                 f"{len(placed.strips)} Metal1 strips and {len(placed.gates)} gates")
            sources += placed.strips[0::2]
            drains[device.drain] = placed.strips[1::2]
            gates += placed.gates
            x = placed.bbox[2] + DEVICE_GAP
        right = x - DEVICE_GAP

        # gate strap below the active, joined to the diode's drain
        contact, enclosure = tech.nm("Cnt_a"), tech.nm("Cnt_d")
        top = min(gate[1] for gate in gates)
        bottom = top - contact - 2 * enclosure
        canvas.box("GatPoly", gates[0][0], bottom, gates[-1][2], top)
        for gate in gates:
            canvas.box("Cont", middle(gate) - contact // 2, bottom + enclosure, middle(gate) + contact // 2,
                       bottom + enclosure + contact)
        strap = (middle(gates[0]) - WIRE // 2, bottom + enclosure - tech.nm("M1_c1"),
                 middle(gates[-1]) + WIRE // 2, bottom + enclosure + contact + tech.nm("M1_c1"))
        canvas.box("Metal1", *strap)
        diode = drains[self.mirror.drains[0]][0]
        canvas.box("Metal1", diode[0], strap[1], diode[2], diode[3])

        # drains up to their buses
        buses = {}
        above = max(gate[3] for gate in gates) + BUS_SPACE
        for index, net in enumerate(self.mirror.drains):
            y = above + index * (BUS + BUS_SPACE)
            buses[net] = (min(middle(strip) for strip in drains[net]) - WIRE, y, right, y + BUS)
            for strip in drains[net]:
                canvas.strap(middle(strip), (strip[2] - strip[0]) // 2, strip[3] - 10, y, BUS)
            canvas.box("Metal2", *buses[net])
        return MirrorDrawn(sources, [], buses)

    def draw_strips(self, canvas, resistor, left, bottom):
        runner = self.runner or PCellRunner()
        request = PCellRequest.make("rppd", w=units.spice_um(resistor.width), l=units.spice_um(resistor.length))
        layout = runner.load([request])[0]
        metal = merged_boxes(layout, layout.top_cell(), canvas.tech.layer("Metal1"))
        if len(metal) != 2:
            raise PCellError(f"{self.name}: the rppd PCell gave {len(metal)} Metal1 shapes, not one on each head")
        low, high = sorted(metal, key=lambda box: box[1])
        name = f"{self.name}_rppd_{units.nm(resistor.width)}_{units.nm(resistor.length)}"
        sub = canvas.layout.cell(name) or copy_cell(canvas.layout, layout.top_cell(), name)
        heads = []
        for index in range(resistor.count):
            x = left + index * self.pitch(resistor)
            canvas.cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(x, bottom)))
            heads.append((shifted(low, x, bottom), shifted(high, x, bottom)))
        return heads
