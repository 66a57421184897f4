"""Spiral: an octagonal inductor in the kit's inductor2 geometry."""

from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db
import pint

from ..base import units
from ..base.units import ParameterError, Q_
from .primitive import Canvas, Pin, Port, Primitive

ROOT2 = math.sqrt(2)
MARGIN = 30_000         # spiral to IND edge, as the kit's PCell
PIN_DEPTH = 1_000       # lead pins straddle the IND edge by this much
NOFILL = ("PWell.block", "Activ.nofill", "GatPoly.nofill", "Metal1.nofill", "Metal2.nofill", "Metal3.nofill",
          "Metal4.nofill", "Metal5.nofill", "TopMetal1.nofill", "TopMetal2.nofill", "IND", "NoRCX")


def snap(value: float, step: int = 5) -> int:
    return int(round(value / step)) * step


def octagon(flat: int, centre: int, side: int | None = None) -> db.Polygon:
    """Octagon with exact 45 degree sides, `flat` across flats, centred on (0, centre); regular unless `side` is given."""
    if side is None:
        side = snap(flat / (1 + ROOT2), 10)
    corner = (flat - side) // 2
    half, bottom, top = flat // 2, centre - flat // 2, centre + flat // 2
    points = [(side // 2, bottom), (half, bottom + corner), (half, top - corner), (side // 2, top),
              (-side // 2, top), (-half, top - corner), (-half, bottom + corner), (-side // 2, bottom)]
    return db.Polygon([db.Point(x, y) for x, y in points])


@dataclass(frozen=True)
class Spiral(Primitive):
    """`turns` TopMetal2 rings of width w and space s around an inner diameter d, crossings on TopMetal1.

    The terminals LA and LB leave the innermost turn at the bottom on TopMetal1 leads (TopMetal2 for one turn).
    """

    name: str = "spiral"
    width: pint.Quantity = Q_(5, "um")
    spacing: pint.Quantity = Q_(2.1, "um")
    diameter: pint.Quantity = Q_(60, "um")
    turns: int = 2

    def __post_init__(self):
        tech = self.technology()
        set_ = lambda key, value: object.__setattr__(self, key, value)
        set_("width", units.length("width", self.width, minimum=Q_(2, "um"), grid=Q_(10, "nm")))
        set_("spacing", units.length("spacing", self.spacing, minimum=Q_(2.1, "um"), grid=Q_(10, "nm")))
        set_("diameter", units.length("diameter", self.diameter, grid=Q_(10, "nm")))
        units.count("turns", self.turns, minimum=1, maximum=12)
        if units.nm(self.width) < tech.nm("TM2_a") or units.nm(self.spacing) < tech.nm("TM2_b"):
            raise ParameterError("width, spacing: below the kit's TopMetal2 rules")
        smallest = self.minimum_diameter()
        if units.nm(self.diameter) < smallest:
            raise ParameterError(f"diameter: {self.diameter:~} is out of range; with w {self.width:~}, "
                                 f"s {self.spacing:~} and {self.turns} turns it must be >= {smallest / 1000:g} um")

    # geometry, nm

    @property
    def w(self) -> int:
        return units.nm(self.width)

    @property
    def s(self) -> int:
        return units.nm(self.spacing)

    @property
    def d(self) -> int:
        return units.nm(self.diameter)

    @property
    def cross(self) -> int:
        """Half the horizontal run of a crossing's diagonal band, so that the band is w wide."""
        return -(-math.ceil((self.w * ROOT2 + self.s) / 2) // 5) * 5

    @property
    def stub(self) -> int:
        """Where the turns' straight ends stop beside a crossing: the diagonal keeps s from their corners."""
        return snap(self.cross + self.s * (ROOT2 - 1) + 5, 5)

    @property
    def lead_x(self) -> int:
        """Inner edge of each lead and of the innermost turn's ends."""
        if self.turns <= 2:
            return snap(self.s / 2)
        return self.stub + self.w + self.s

    def minimum_diameter(self) -> int:
        reach = self.lead_x + self.w
        if self.turns >= 2:
            reach = max(reach, self.stub + self.w)
        return snap(2 * reach * (1 + ROOT2) + 20, 10)

    @property
    def outer_diameter(self) -> int:
        return self.d + 2 * self.turns * self.w + 2 * (self.turns - 1) * self.s

    @property
    def marker(self) -> int:
        return self.outer_diameter + 2 * MARGIN

    @property
    def centre(self) -> int:
        return self.marker // 2

    def inner(self, turn: int) -> int:
        return self.d + 2 * turn * (self.w + self.s)

    def crossing_side(self, inner_turn: int) -> str:
        return "top" if inner_turn % 2 == 0 else "bottom"

    def gaps(self, turn: int) -> dict:
        """Half-width of the cut in each turn at the top and the bottom (0 where the turn is closed)."""
        gaps = {"top": 0, "bottom": 0}
        for pair in (turn - 1, turn):
            if 0 <= pair and pair + 1 < self.turns:
                gaps[self.crossing_side(pair)] = self.stub
        if turn == 0:
            gaps["bottom"] = self.lead_x
        return gaps

    def sides(self, turn: int) -> tuple[int, int]:
        """Flat side lengths of a turn's inner and outer edge.

        Each edge's side grows from the one inside it by the rounded-up 45 degree step, so that no diagonal
        is narrower than w or closer than s; the kit's deck takes the least width and space it finds.
        """
        step = lambda across: -(-round(2 * across * (ROOT2 - 1)) // 10) * 10
        inner = snap(self.d * (ROOT2 - 1), 10)
        for _ in range(turn):
            inner += step(self.w) + step(self.s)
        return inner, inner + step(self.w)

    def turn_region(self, turn: int) -> db.Region:
        flat = self.inner(turn)
        inner_side, outer_side = self.sides(turn)
        ring = (db.Region(octagon(flat + 2 * self.w, self.centre, outer_side))
                - db.Region(octagon(flat, self.centre, inner_side)))
        for side, half in self.gaps(turn).items():
            if not half:
                continue
            if side == "top":
                ring -= db.Region(db.Box(-half, self.centre, half, self.centre + flat))
            else:
                ring -= db.Region(db.Box(-half, self.centre - flat, half, self.centre))
        return ring

    def crossing(self, inner_turn: int) -> tuple[db.Polygon, db.Polygon, list[db.Box]]:
        """TopMetal2 and TopMetal1 pieces and the via squares of one crossing, drawn at the top then mirrored."""
        w, s, x_cross, x_stub = self.w, self.s, self.cross, self.stub
        low = self.centre + self.inner(inner_turn) // 2
        high = low + w + s
        upper = [(-x_stub, low), (-x_stub, low + w), (-x_cross, low + w), (-x_cross + w + s, high + w),
                 (x_stub, high + w), (x_stub, high), (x_cross, high), (x_cross - w - s, low)]
        under = [(-x, y) for x, y in upper]
        under[0] = (x_stub + w, low)
        under[1] = (x_stub + w, low + w)
        under[4] = (-x_stub - w, high + w)
        under[5] = (-x_stub - w, high)
        squares = [db.Box(x_stub, low, x_stub + w, low + w), db.Box(-x_stub - w, high, -x_stub, high + w)]
        if self.crossing_side(inner_turn) == "bottom":
            flip = lambda points: [(x, 2 * self.centre - y) for x, y in points]
            upper, under = flip(upper), flip(under)
            squares = [db.Box(b.left, 2 * self.centre - b.top, b.right, 2 * self.centre - b.bottom) for b in squares]
        polygon = lambda points: db.Polygon([db.Point(x, y) for x, y in points])
        return polygon(upper), polygon(under), squares

    def leads(self) -> list[tuple[str, db.Box, db.Box]]:
        """Port, lead box and via square of LA (left) and LB (right)."""
        top = self.centre - self.inner(0) // 2
        result = []
        for port, sign in (("LA", -1), ("LB", 1)):
            left, right = sorted((sign * self.lead_x, sign * (self.lead_x + self.w)))
            result.append((port, db.Box(left, -PIN_DEPTH, right, top), db.Box(left, top - self.w, right, top)))
        return result

    @property
    def lead_metal(self) -> str:
        return "TopMetal2" if self.turns == 1 else "TopMetal1"

    # views

    def ports(self):
        return (Port("LA"), Port("LB"))

    def devices(self):
        return []

    def pins(self):
        pins = []
        for port, lead, _ in self.leads():
            pins.append(Pin(port, self.lead_metal, (lead.left, -PIN_DEPTH, lead.right, PIN_DEPTH)))
        return tuple(pins)

    def via_array(self, square: db.Box) -> list[db.Box]:
        tech = self.technology()
        size, space, enclosure = tech.nm("TV2_a"), tech.nm("TV2_b"), tech.nm("TV2_c")
        count = max(1, (square.width() - 2 * enclosure + space) // (size + space))
        used = count * size + (count - 1) * space
        x0 = square.left + snap((square.width() - used) / 2)
        y0 = square.bottom + snap((square.height() - used) / 2)
        return [db.Box(x0 + i * (size + space), y0 + j * (size + space),
                       x0 + i * (size + space) + size, y0 + j * (size + space) + size)
                for i in range(count) for j in range(count)]

    def draw_shapes(self, canvas: Canvas):
        upper = db.Region()
        under = db.Region()
        vias = []
        for turn in range(self.turns):
            upper += self.turn_region(turn)
        for turn in range(self.turns - 1):
            top_piece, bottom_piece, squares = self.crossing(turn)
            upper.insert(top_piece)
            under.insert(bottom_piece)
            vias += squares
        for _, lead, square in self.leads():
            if self.turns == 1:
                upper.insert(lead)
            else:
                under.insert(lead)
                vias.append(square)

        for polygon in upper.merged().each():
            canvas.cell.shapes(canvas.index("TopMetal2")).insert(polygon)
        for polygon in under.merged().each():
            canvas.cell.shapes(canvas.index("TopMetal1")).insert(polygon)
        for square in vias:
            for via in self.via_array(square):
                canvas.cell.shapes(canvas.index("TopVia2")).insert(via)

        # marker, fill blocks and the kit's recognition texts
        outline = octagon(self.marker, self.centre)
        for layer in NOFILL:
            canvas.cell.shapes(canvas.index(layer)).insert(outline)
        for pin in self.pins():
            canvas.box("IND.pin", *pin.box)
            middle = ((pin.box[0] + pin.box[2]) // 2, 0)
            canvas.cell.shapes(canvas.index("IND.text")).insert(db.Text(pin.port, db.Trans(*middle)))
        canvas.cell.shapes(canvas.index("TEXT")).insert(
            db.Text("inductor2", db.Trans(0, self.centre)))
