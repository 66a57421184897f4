"""MimArray: unit cap_cmim devices from the kit's PCell in a grid, joined by top-plate and bottom-plate buses."""

from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass, field
from functools import cached_property

import klayout.db as db
import pint

from ..base import units
from ..base.pcell import PCellError, PCellRequest, PCellRunner
from ..base.units import ParameterError, Q_
from .primitive import Canvas, Pin, Port, Primitive, copy_cell

Box = tuple[int, int, int, int]

TOLERANCE = 0.01
# cornerCAP.lib scales the MIM's area coefficient (cap_carea) at bcs and wcs and leaves its edge coefficient
CAP_CORNERS = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

# Above about 28 um the plates' margins outside the MIM need slits, and the PCell caps one MIM at 75 um.
LARGEST_UNIT = 28.0
MOST_UNITS = 400

# geometry, nm
PLATE = 600          # Metal5 beyond the MIM, as the PCell draws it
UNIT_GAP = 1000      # between neighbouring plates
FEED = 2000          # narrowest top-plate feed: a TopVia2 and its enclosures, and TopMetal1's width
TOP_BUS = 2000       # TopMetal2 bus
TOP_SPACE = 2500     # between TopMetal2 buses
BOTTOM_BUS = 1000    # Metal4 bus
BOTTOM_SPACE = 1500
ZONE_GAP = 2000      # between a channel's top buses and its bottom buses
SPINE = 2000
TOP_SPINE_SPACE = 1640
BOTTOM_SPINE_SPACE = 600
CHANNEL_GAP = 1200   # plate to the first bus
ROW_GAP = 1800       # last bus to the next row's plate, which keeps TopMetal1 clear of the next row's top plates


def _si(text: str) -> float:
    """A kit value such as '1.5m' or '40p' in SI units."""
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([afpnumk]?)\s*", str(text))
    if not match:
        raise ParameterError(f"can't read the kit's value {text!r}")
    scale = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    return float(match.group(1)) * scale[match.group(2)]


def unit_capacitance(side: float, corner: str = "typ", tech=None) -> float:
    """Capacitance (fF) of one square cap_cmim of `side` um at a cap corner, from the PCell's area and edge
    coefficients."""
    if corner not in CAP_CORNERS:
        raise ParameterError(f"corner: {corner!r} is not one of {', '.join(CAP_CORNERS)}")
    tech = tech or units_tech()
    area = _si(tech.rules["cmim_caspec"]) * 1e3      # F/m2 to fF/um2
    edge = _si(tech.rules["cmim_cpspec"]) * 1e9      # F/m to fF/um
    return CAP_CORNERS[corner] * area * side ** 2 + edge * 4 * side


def units_tech():
    from ..base.tech import sg13g2

    return sg13g2()


def plan_units(values, least: float = 2.5, most: float = 25.0, accept: float = 0.005,
               counts: tuple | None = None) -> tuple[pint.Quantity, list]:
    """A unit side and whole counts that give every value (fF) within `accept`, the fewest units first, or
    only the `counts` given.

    Two or more values get at most one odd count, so that they can share a common centre. For each set of
    counts the unit that splits the largest error evenly between the shortest and the longest value is tried,
    on the grid sides either side of it.
    """
    values = [float(value) for value in values]
    if not values or min(values) <= 0:
        raise ParameterError(f"values: {values!r} must be positive capacitances")
    total = sum(values)
    # a side of whole 10 nm keeps the unit's centre line on the 5 nm grid
    step = 2 * units.GRID.to("um").magnitude
    area, edge = unit_capacitance(1.0) - 4 * _edge(), 4 * _edge()
    for count in range(len(values), MOST_UNITS + 1):
        choices = [sorted({max(1, math.floor(value / total * count)), max(1, math.ceil(value / total * count))})
                   for value in values]
        for tried in itertools.product(*choices):
            if sum(tried) != count or (counts is not None and list(tried) != list(counts)):
                continue
            if len(values) > 1 and sum(number % 2 for number in tried) > 1:
                continue
            shares = [number / value for number, value in zip(tried, values)]
            unit = 2 / (min(shares) + max(shares))
            exact = (-edge + math.sqrt(edge ** 2 + 4 * area * unit)) / (2 * area)
            sides = []
            for side in (math.floor(exact / step) * step, math.ceil(exact / step) * step):
                if least <= side <= most:
                    errors = [number * unit_capacitance(side) / value - 1 for number, value in zip(tried, values)]
                    sides.append((max(abs(error) for error in errors), side))
            if sides and min(sides)[0] <= accept:
                return Q_(round(min(sides)[1], 3), "um"), list(tried)
    given = "" if counts is None else f" in {list(counts)} units"
    raise ParameterError(f"values: no unit from {least:g} to {most:g} um gives {values} fF{given} within {accept:.1%}")


def _edge() -> float:
    return _si(units_tech().rules["cmim_cpspec"]) * 1e9


@dataclass(frozen=True)
class Capacitor:
    """One capacitor of an array: `device` names its units in the schematic (device_1, device_2, ...).

    `wiring` is the capacitance that the array's own wiring adds from top to bottom once extracted. The units
    are drawn that much short of `value`, so that the extracted capacitor has its value.
    """

    device: str
    value: pint.Quantity
    top: str
    bottom: str
    wiring: pint.Quantity = Q_(0, "fF")


@dataclass(frozen=True)
class MimArray(Primitive):
    """Square cap_cmim units of side `unit`, each from the SG13_dev PCell, in rows.

    Every capacitor is made of whole units. Two or more capacitors share one grid in common centroid: point
    mirror pairs, and the centre for the one capacitor with an odd count. Spare places stay empty, since dummy
    plates beside a capacitor's would add to its wiring capacitance.

    Each row sends its top plates up on TopMetal1 feeds to TopMetal2 buses in the channel above it, and its bottom
    plates down on Metal5 tabs to Metal4 buses in the channel below. The top buses end on TopMetal1 spines left of
    the grid, the bottom buses on Metal5 spines right of it. A net on both plates (a tapped divider) has its two
    spines joined by a TopMetal2 strap above the grid. With `plain`, the units fill the grid row by row, each
    capacitor's together: the PCell twin's arrangement. x = 0 is the left edge of the first
    column's MIM, and y = 0 the bottom of the lowest bus.
    """

    name: str = "mim_array"
    capacitors: tuple = ()
    unit: pint.Quantity = Q_(5, "um")
    plain: bool = False
    columns: int | None = None
    ground: str = "VSS"
    # how far each capacitor's units may lie from its value less its wiring
    tolerance: float = TOLERANCE
    runner: PCellRunner | None = field(default=None, compare=False, repr=False)

    def __post_init__(self):
        tech = self.technology()
        set_ = lambda key, value: object.__setattr__(self, key, value)
        if isinstance(self.tolerance, bool) or not isinstance(self.tolerance, (int, float)) \
                or not 0 < self.tolerance < 0.05:
            raise ParameterError(f"tolerance: {self.tolerance!r} is not a share between 0 and 0.05")
        least = Q_(_si(tech.rules["cmim_minLW"]) * 1e6, "um")
        set_("unit", units.length("unit", self.unit, minimum=least, maximum=LARGEST_UNIT))
        if units.nm(self.unit) < FEED:
            raise ParameterError(f"unit: {self.unit:~} is narrower than the {FEED / 1000:g} um top-plate feed "
                                 "that the array's buses need")
        if not isinstance(self.plain, bool):
            raise ParameterError(f"plain: {self.plain!r} is not true or false")
        if self.columns is not None:
            units.count("columns", self.columns, minimum=1, maximum=MOST_UNITS)
        if not isinstance(self.ground, str) or not self.ground.isidentifier():
            raise ParameterError(f"ground: {self.ground!r} is not a net name")

        if not isinstance(self.capacitors, tuple) or not self.capacitors:
            raise ParameterError("capacitors: give one or more Capacitor entries")
        checked, devices = [], set()
        for index, capacitor in enumerate(self.capacitors):
            where = f"capacitors[{index}]"
            if not isinstance(capacitor, Capacitor):
                raise ParameterError(f"{where}: {capacitor!r} is not a Capacitor")
            if not isinstance(capacitor.device, str) or not capacitor.device.isidentifier():
                raise ParameterError(f"{where}.device: {capacitor.device!r} is not an instance name")
            if capacitor.device in devices:
                raise ParameterError(f"{where}.device: {capacitor.device!r} is used twice")
            devices.add(capacitor.device)
            for end in ("top", "bottom"):
                net = getattr(capacitor, end)
                if not isinstance(net, str) or not net.isidentifier():
                    raise ParameterError(f"{where}.{end}: {net!r} is not a net name")
            if capacitor.top == capacitor.bottom:
                raise ParameterError(f"{where}: top and bottom are both {capacitor.top}")
            value = units.quantity(f"{where}.value", capacitor.value, "fF", minimum=0, strict_minimum=True)
            wiring = units.quantity(f"{where}.wiring", capacitor.wiring, "fF", minimum=0)
            if wiring >= value:
                raise ParameterError(f"{where}.wiring: {wiring:~} leaves nothing of {value:~} to draw")
            checked.append(Capacitor(capacitor.device, value, capacitor.top, capacitor.bottom, wiring))
        set_("capacitors", tuple(checked))
        self.counts()
        if not self.plain:
            self.grid()

    # values

    def unit_value(self, corner: str = "typ") -> float:
        """One unit's capacitance in fF."""
        return unit_capacitance(self.unit.to("um").magnitude, corner, self.technology())

    def counts(self) -> list[int]:
        """Whole units of each capacitor, each within `tolerance` of its value less its wiring, at typ."""
        unit = self.unit_value()
        counts = []
        for index, capacitor in enumerate(self.capacitors):
            wanted = (capacitor.value - capacitor.wiring).to("fF").magnitude
            number = round(wanted / unit)
            got = number * unit
            if number < 1 or abs(got / wanted - 1) > self.tolerance:
                nearest = max(number, 1)
                raise ParameterError(
                    f"capacitors[{index}].value: {capacitor.device} of {wanted:.4g} fF can't be made of whole "
                    f"{unit:.4g} fF units within {self.tolerance * 100:g}%; the nearest, {nearest}, give "
                    f"{nearest * unit:.4g} fF")
            counts.append(number)
        if sum(counts) > MOST_UNITS:
            raise ParameterError(f"unit: {sum(counts)} units are more than the {MOST_UNITS} an array takes")
        return counts

    def capacitance(self, device: str, corner: str = "typ") -> pint.Quantity:
        """The drawn units of a capacitor at a cap corner, from the PCell's coefficients."""
        for capacitor, number in zip(self.capacitors, self.counts()):
            if capacitor.device == device:
                return Q_(number * self.unit_value(corner), "fF")
        raise ParameterError(f"device: no capacitor {device!r} in {self.name}")

    def expected(self, device: str, corner: str = "typ") -> pint.Quantity:
        """The extracted capacitor at a cap corner: its value, with the units' share moved by the corner's MIM
        coefficient and the wiring's share unmoved, as in an extracted netlist."""
        capacitor = next((item for item in self.capacitors if item.device == device), None)
        if capacitor is None:
            raise ParameterError(f"device: no capacitor {device!r} in {self.name}")
        ratio = self.unit_value(corner) / self.unit_value()
        return (capacitor.value - capacitor.wiring) * ratio + capacitor.wiring

    # placement

    @property
    def pitch(self) -> int:
        return units.nm(self.unit) + 2 * PLATE + UNIT_GAP

    def grid_size(self, total: int, odd: bool) -> tuple[int, int]:
        """Rows and columns of the grid, near square on the chip; odd by odd where a count is odd."""
        if self.columns is not None:
            columns = self.columns
            rows = math.ceil(total / columns)
            if odd:
                if columns % 2 == 0:
                    raise ParameterError(f"columns: {columns} is even, and a capacitor with an odd count needs "
                                         "the centre of an odd by odd grid")
                rows += 1 - rows % 2
            return rows, columns
        side = units.nm(self.unit)
        row_pitch = side + 2 * PLATE + CHANNEL_GAP + TOP_BUS + ZONE_GAP + BOTTOM_BUS + ROW_GAP
        best = None
        for columns in range(1, total + 1):
            if odd and columns % 2 == 0:
                continue
            rows = math.ceil(total / columns)
            if odd:
                rows += 1 - rows % 2
            shape = abs(math.log(columns * self.pitch / (rows * row_pitch)))
            score = shape + 0.05 * (rows * columns - total)
            if best is None or score < best[0]:
                best = (score, rows, columns)
        return best[1], best[2]

    @cached_property
    def placement(self) -> dict:
        return self.grid()

    def grid(self) -> dict:
        """Each place (row, column) and the index of the capacitor that stands there."""
        counts = self.counts()
        total = sum(counts)
        if self.plain:
            _, columns = self.grid_size(total, False)
            order = [index for index, number in enumerate(counts) for _ in range(number)]
            return {(place // columns, place % columns): index for place, index in enumerate(order)}

        odd = [index for index, number in enumerate(counts) if number % 2]
        if len(odd) > 1:
            names = " and ".join(self.capacitors[index].device for index in odd)
            raise ParameterError(f"capacitors: {names} both have an odd number of units, so they can't share a "
                                 "common centre; choose a unit that gives at most one odd count")
        rows, columns = self.grid_size(total, bool(odd))
        places = [(row, column) for row in range(rows) for column in range(columns)]
        mirror = lambda place: (rows - 1 - place[0], columns - 1 - place[1])
        pairs = [place for place in places if place < mirror(place)]
        grid = {}
        if rows * columns % 2:
            centre = (rows // 2, columns // 2)
            if odd:
                grid[centre] = odd[0]
        elif odd:
            raise ParameterError("columns: an odd count needs an odd by odd grid")

        # Each capacitor takes a run of pairs, row by row from the outside in, so that most rows hold one
        # capacitor and a channel carries few buses. Point mirror pairs keep every centroid on the centre.
        slot = 0
        for index, number in enumerate(counts):
            for place in pairs[slot:slot + number // 2]:
                grid[place] = grid[mirror(place)] = index
            slot += number // 2
        return grid

    @property
    def rows(self) -> int:
        return max(row for row, _ in self.placement) + 1

    @property
    def column_count(self) -> int:
        return max(column for _, column in self.placement) + 1

    def row_nets(self, row: int) -> tuple[list[str], list[str]]:
        """The top nets and the bottom nets of one row's units, in the capacitors' order."""
        tops, bottoms = [], []
        for (place_row, _), what in sorted(self.placement.items()):
            if place_row != row:
                continue
            net_top, net_bottom = self.capacitors[what].top, self.capacitors[what].bottom
            if net_top not in tops:
                tops.append(net_top)
            if net_bottom not in bottoms:
                bottoms.append(net_bottom)
        order = self.net_order()
        return sorted(tops, key=order.index), sorted(bottoms, key=order.index)

    def columns_of(self, row: int, net: str, top: bool) -> list[int]:
        """The columns of a row whose units have `net` on their top (or bottom) plate."""
        columns = []
        for (place_row, column), what in self.placement.items():
            if place_row != row:
                continue
            if getattr(self.capacitors[what], "top" if top else "bottom") == net:
                columns.append(column)
        return columns

    def net_order(self) -> list[str]:
        nets = []
        for capacitor in self.capacitors:
            for net in (capacitor.top, capacitor.bottom):
                if net not in nets:
                    nets.append(net)
        if self.ground not in nets:
            nets.append(self.ground)
        return nets

    def top_nets(self) -> list[str]:
        return [net for net in self.net_order() if any(c.top == net for c in self.capacitors)]

    def bottom_nets(self) -> list[str]:
        return [net for net in self.net_order() if any(c.bottom == net for c in self.capacitors)]

    # geometry, nm

    @cached_property
    def layout_plan(self) -> dict:
        """y of every row's MIM and every bus, and the x of every spine."""
        side = units.nm(self.unit)
        rows = self.rows
        rows_y, top_buses, bottom_buses = [], {}, {}

        def nets(channel):
            tops = self.row_nets(channel - 1)[0] if channel > 0 else []
            bottoms = self.row_nets(channel)[1] if channel < rows else []
            height = (len(tops) * (TOP_BUS + TOP_SPACE) - TOP_SPACE if tops else 0) + \
                (ZONE_GAP if tops and bottoms else 0) + \
                (len(bottoms) * (BOTTOM_BUS + BOTTOM_SPACE) - BOTTOM_SPACE if bottoms else 0)
            return tops, bottoms, height

        # Every channel between two rows takes the height of the fullest, so that the rows keep one pitch and
        # the point mirror pairs their common centre.
        inner = max([nets(channel)[2] for channel in range(1, rows)], default=0)
        y = 0
        for channel in range(rows + 1):
            tops, bottoms, height = nets(channel)
            base = y + (PLATE + CHANNEL_GAP if channel > 0 else 0)
            end = base + (inner if 0 < channel < rows else height)

            # the top buses of the row below, then the bottom buses of the row above, apart so that no bus
            # lies over another
            for index, net in enumerate(tops):
                top_buses[(channel - 1, net)] = base + index * (TOP_BUS + TOP_SPACE)
            first = end - (len(bottoms) * (BOTTOM_BUS + BOTTOM_SPACE) - BOTTOM_SPACE if bottoms else 0)
            for index, net in enumerate(bottoms):
                bottom_buses[(channel, net)] = first + index * (BOTTOM_BUS + BOTTOM_SPACE)
            if channel == rows:
                break
            rows_y.append(end + ROW_GAP + PLATE)
            y = rows_y[-1] + side
        top_edge = end

        right = (self.column_count - 1) * self.pitch + side
        top_spines = {net: -CHANNEL_GAP - 800 - index * (SPINE + TOP_SPINE_SPACE) - SPINE
                      for index, net in enumerate(self.top_nets())}
        bottom_spines = {net: right + PLATE + CHANNEL_GAP + index * (SPINE + BOTTOM_SPINE_SPACE)
                         for index, net in enumerate(self.bottom_nets())}
        joined = [net for net in self.top_nets() if net in bottom_spines]
        straps = {net: top_edge + CHANNEL_GAP + 800 + index * 2 * TOP_BUS for index, net in enumerate(joined)}
        return {"rows": rows_y, "top_buses": top_buses, "bottom_buses": bottom_buses,
                "top_spines": top_spines, "bottom_spines": bottom_spines, "straps": straps, "top": top_edge}

    def feed_width(self) -> int:
        side = units.nm(self.unit)
        width = max(FEED, min(side // 2, 10000))
        return width - width % 10

    def unit_box(self, row: int, column: int) -> Box:
        side = units.nm(self.unit)
        x, y = column * self.pitch, self.layout_plan["rows"][row]
        return (x, y, x + side, y + side)

    def spine_box(self, net: str, top: bool) -> Box:
        plan = self.layout_plan
        spines = plan["top_spines"] if top else plan["bottom_spines"]
        buses = plan["top_buses"] if top else plan["bottom_buses"]
        height = TOP_BUS if top else BOTTOM_BUS
        ys = [y for (_, bus_net), y in buses.items() if bus_net == net]
        low, high = min(ys), max(ys) + height
        if net in plan["straps"]:
            high = plan["straps"][net] + TOP_BUS
        left = spines[net]
        return (left, low, left + SPINE, high)

    def outline(self) -> Box:
        """Every shape of the array, from the spines to the plates."""
        plan = self.layout_plan
        side = units.nm(self.unit)
        left = min(plan["top_spines"].values()) if plan["top_spines"] else -PLATE
        right = max(plan["bottom_spines"].values()) + SPINE if plan["bottom_spines"] else self.unit_box(0, 0)[2]
        top = max([plan["top"]] + [y + TOP_BUS for y in plan["straps"].values()])
        bottom = min([0] + [y for y in plan["bottom_buses"].values()])
        right = max(right, (self.column_count - 1) * self.pitch + side + PLATE)
        return (min(left, -PLATE), bottom, right, top)

    # views

    def ports(self):
        nets = [net for net in self.net_order()
                if net in self.top_nets() or net in self.bottom_nets()]
        return tuple(Port(net, "INOUT", "GROUND" if net == self.ground else "ANALOG") for net in nets)

    def devices(self):
        side = units.spice_um(self.unit)
        lines = []
        for capacitor, number in zip(self.capacitors, self.counts()):
            lines += [f"X{capacitor.device}_{index} {capacitor.top} {capacitor.bottom} cap_cmim w={side} l={side}"
                      for index in range(1, number + 1)]
        return lines

    def pins(self):
        pins = []
        for net in self.net_order():
            if net in self.top_nets():
                pins.append(Pin(net, "TopMetal1", self.spine_box(net, True)))
            elif net in self.bottom_nets():
                pins.append(Pin(net, "Metal5", self.spine_box(net, False)))
        return tuple(pins)

    def request(self) -> PCellRequest:
        side = units.spice_um(self.unit)
        return PCellRequest.make("cmim", w=side, l=side)

    @cached_property
    def drawn(self) -> db.Layout:
        layout = (self.runner or PCellRunner()).load([self.request()])[0]
        mim = self.technology().layer("MIM")
        index = layout.find_layer(mim.layer, mim.datatype)
        boxes = [] if index is None else [shape.box for shape in layout.top_cell().shapes(index).each()]
        side = units.nm(self.unit)
        if len(boxes) != 1 or (boxes[0].left, boxes[0].bottom, boxes[0].right, boxes[0].top) != (0, 0, side, side):
            raise PCellError(f"{self.name}: the cmim PCell of {self.unit:~} gave MIM {boxes}, not one "
                             f"{side} nm square at the origin")
        return layout

    def draw_shapes(self, canvas: Canvas):
        unit = copy_cell(canvas.layout, self.drawn.top_cell(), f"{self.name}_unit")
        plan = self.layout_plan
        side = units.nm(self.unit)
        feed = self.feed_width()
        reach = min(side // 2, 2000)

        for (row, column), what in sorted(self.placement.items()):
            left, bottom, right, top = self.unit_box(row, column)
            canvas.cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(left, bottom)))
            middle = (left + right) // 2
            x0, x1 = middle - feed // 2, middle + feed // 2

            # bottom plate down to its bus, top plate up to its bus
            capacitor = self.capacitors[what]
            bus = plan["bottom_buses"][(row, capacitor.bottom)]
            canvas.box("Metal5", x0, bus, x1, bottom - PLATE)
            via_grid(canvas, "Via4", (x0, bus, x1, bus + BOTTOM_BUS))

            bus = plan["top_buses"][(row, capacitor.top)]
            canvas.box("TopMetal1", x0, top - reach, x1, bus + TOP_BUS)
            via_grid(canvas, "TopVia2", (x0, bus, x1, bus + TOP_BUS))

        # buses, each from its spine to the farthest unit of its net in its row
        for (row, net), y in plan["top_buses"].items():
            left = plan["top_spines"][net]
            right = max(column for column in self.columns_of(row, net, True)) * self.pitch + (side + feed) // 2
            canvas.box("TopMetal2", left, y, right, y + TOP_BUS)
            via_grid(canvas, "TopVia2", (left, y, left + SPINE, y + TOP_BUS))
        for (row, net), y in plan["bottom_buses"].items():
            right = plan["bottom_spines"][net] + SPINE
            left = min(column for column in self.columns_of(row, net, False)) * self.pitch + (side - feed) // 2
            canvas.box("Metal4", left, y, right, y + BOTTOM_BUS)
            via_grid(canvas, "Via4", (right - SPINE, y, right, y + BOTTOM_BUS))

        # spines, and the straps of nets on both plates
        for net in plan["top_spines"]:
            canvas.box("TopMetal1", *self.spine_box(net, True))
        for net in plan["bottom_spines"]:
            canvas.box("Metal5", *self.spine_box(net, False))
        for net, y in plan["straps"].items():
            left = plan["top_spines"][net]
            right = plan["bottom_spines"][net] + SPINE
            canvas.box("TopMetal2", left, y, right, y + TOP_BUS)
            via_grid(canvas, "TopVia2", (left, y, left + SPINE, y + TOP_BUS))
            canvas.box("TopMetal1", right - SPINE, y, right, y + TOP_BUS)
            via_grid(canvas, "TopVia1", (right - SPINE, y, right, y + TOP_BUS))
            via_grid(canvas, "TopVia2", (right - SPINE, y, right, y + TOP_BUS))


# cut size, spacing and the larger enclosure of the metals on either side, nm; the lower vias take the spacing
# that the kit asks of arrays larger than three by three
VIAS = {"Via1": (190, 290, 50), "Via2": (190, 290, 50), "Via3": (190, 290, 50), "Via4": (190, 290, 50),
        "TopVia1": (420, 420, 420), "TopVia2": (900, 1060, 500)}


def via_grid(canvas: Canvas, via: str, box: Box):
    """As many cuts of `via` as fit in `box` with their enclosure, centred, on the grid."""
    size, space, enclosure = VIAS[via]
    left, bottom, right, top = box
    across = (right - left - 2 * enclosure + space) // (size + space)
    up = (top - bottom - 2 * enclosure + space) // (size + space)
    if across < 1 or up < 1:
        raise ParameterError(f"{via}: no cut fits in {box}")
    x = left + (right - left - across * (size + space) + space) // 2
    y = bottom + (top - bottom - up * (size + space) + space) // 2
    x -= x % 5
    y -= y % 5
    for column in range(across):
        for row in range(up):
            cut_x, cut_y = x + column * (size + space), y + row * (size + space)
            canvas.box(via, cut_x, cut_y, cut_x + size, cut_y + size)


def path_segments(array: MimArray, place: tuple[int, int]) -> list:
    """The centre lines (um) from the middle of the top spine to one unit's centre and on from there to the
    middle of the bottom spine, in the order the current flows."""
    plan = array.layout_plan
    what = array.placement[place]
    capacitor = array.capacitors[what]
    left, bottom, right, top = array.unit_box(*place)
    x_unit, y_unit = (left + right) / 2, (bottom + top) / 2
    points = []

    spine = array.spine_box(capacitor.top, True)
    x_spine, y_pin = (spine[0] + spine[2]) / 2, (spine[1] + spine[3]) / 2
    y_bus = plan["top_buses"][(place[0], capacitor.top)] + TOP_BUS / 2
    points += [(x_spine, y_pin), (x_spine, y_bus), (x_unit, y_bus), (x_unit, y_unit)]

    spine = array.spine_box(capacitor.bottom, False)
    x_spine, y_pin = (spine[0] + spine[2]) / 2, (spine[1] + spine[3]) / 2
    y_bus = plan["bottom_buses"][(place[0], capacitor.bottom)] + BOTTOM_BUS / 2
    points += [(x_unit, y_unit), (x_unit, y_bus), (x_spine, y_bus), (x_spine, y_pin)]

    segments = []
    for start, end in zip(points, points[1:]):
        if start != end:
            segments.append(((start[0] / 1000, start[1] / 1000), (end[0] / 1000, end[1] / 1000)))
    return segments


def mutual_inductance(first: list, second: list, width: float, thickness: float) -> float:
    """Partial mutual inductance (H) of two Manhattan paths (segments in um), the sum over their parallel pairs.

    Bars on one line take the geometric mean distance of a rectangular section (0.2235 of its width and
    thickness) in place of zero, so that a path with itself gives its partial self inductance.
    """
    from .spiral_model import _parallel_mutual

    closest = 0.2235 * (width + thickness) * 1e-6
    total = 0.0
    for start1, end1 in first:
        a = [complex(*start1) * 1e-6, complex(*end1) * 1e-6]
        direction = (a[1] - a[0]) / abs(a[1] - a[0])
        for start2, end2 in second:
            b = [complex(*start2) * 1e-6, complex(*end2) * 1e-6]
            other = (b[1] - b[0]) / abs(b[1] - b[0])
            cross = (direction.conjugate() * other).imag
            if abs(cross) > 1e-9:
                continue
            sense = 1.0 if (direction.conjugate() * other).real > 0 else -1.0
            along = lambda point: ((point - a[0]) * direction.conjugate()).real
            distance = max(abs(((b[0] - a[0]) * direction.conjugate()).imag), closest)
            b1, b2 = along(b[0]), along(b[1])
            if sense < 0:
                b1, b2 = b2, b1
            total += sense * _parallel_mutual(0.0, abs(a[1] - a[0]), b1, b2, distance, width * 1e-6)
    return total


def array_inductance(array: MimArray, device: str | None = None, width: float = 2.0,
                     thickness: float = 2.0) -> pint.Quantity:
    """The inductance of the units' paths in parallel (of one capacitor, or all), from their partial inductance
    matrix, with every bar taken as `width` by `thickness` um."""
    import numpy as np

    wanted = [index for index, capacitor in enumerate(array.capacitors) if device in (None, capacitor.device)]
    if not wanted:
        raise ParameterError(f"device: no capacitor {device!r} in {array.name}")
    places = [place for place, what in sorted(array.placement.items()) if what in wanted]
    paths = [path_segments(array, place) for place in places]
    matrix = np.array([[mutual_inductance(one, two, width, thickness) for two in paths] for one in paths])
    return Q_(1 / float(np.sum(np.linalg.inv(matrix))), "H").to("pH")
