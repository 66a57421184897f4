"""Lumped model of the octagonal spiral in the kit's inductor2 geometry, twin of models/spiral.lib."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .units import Q_, ParameterError, count, length, quantity

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
BAND_CENTRE = Q_(2.44, "GHz")

# SG13G2 process specification, section 2.13 (RSTM1, RSTM2 targets, TC1RSTM1, TC1RSTM2, RSBLK)
RSH_TM1 = Q_(0.018, "ohm")
RSH_TM2 = Q_(0.011, "ohm")
TC_TM1 = 3700e-6
TC_TM2 = 3800e-6
NOMINAL_TEMPERATURE = 27.0
SUBSTRATE_RESISTIVITY = 0.50  # ohm m, 50 ohm cm

# Process specification, section 2.14 (RTV2 target, ohm per via)
TOPVIA2_RESISTANCE = 1.1
# Fringe to the substrate per um of edge, aF/um: the kit's Magic extraction rules, first (typical) style,
# defaultperimeter of metal6 (TopMetal1) and metal7 (TopMetal2)
FRINGE = {"TopMetal1": 37.383e-18, "TopMetal2": 31.175e-18}

# Process specification, section 2.16 (TTM1, TTM2)
THICKNESS = {"TopMetal1": 2.0e-6, "TopMetal2": 3.0e-6}

# Height above the silicon, from the section 2.16 thicknesses (TSTI, TMET1 to TMET5, TILD1 to TILD4,
# TILDTM1, TTM1, TILTM2) with ILD0 at its 620 nm equivalent for a relative permittivity of 4.1
# (section 1.1, Fig. 1.1.2 and its remark). Metal below the spiral is blocked, so the stack is all oxide.
OXIDE_PERMITTIVITY = 4.1
HEIGHT_TM1 = (0.40 + 0.62 + 0.42 + 4 * 0.54 + 4 * 0.49 + 0.85) * 1e-6
HEIGHT_TM2 = HEIGHT_TM1 + (2.0 + 2.8) * 1e-6

# Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances", section III, octagon
MOHAN_OCTAGON = (1.07, 2.29, 0.00, 0.19)

# The kit's inductor2 PCell: its minimum width, space and inner diameter, and the 30 um leads beyond
# the outer turn
WIDTH_MINIMUM = Q_(2.0, "um")
SPACING_MINIMUM = Q_(2.1, "um")
DIAMETER_MINIMUM = Q_(15.48, "um")
LEAD = 30.0
HALF_GRID = Q_(10, "nm")

# SG13G2 layout rules, Slt.c: the widest metal without slits, which the PCell never draws
WIDTH_MAXIMUM = Q_(30, "um")


def kit_grid_fix(value: float) -> float:
    return math.floor(value * 200 + 0.001) * 0.005


def kit_minimum_diameter(width: float, spacing: float, turns: int) -> float:
    """The PCell's own least inner diameter in um; it silently draws this when given less."""
    root2 = math.sqrt(2)
    if turns == 1:
        return kit_grid_fix((spacing + 2 * width) * (1 + root2) / 2 + 0.02) * 2
    cross = kit_grid_fix(width / root2 + spacing / 2) + kit_grid_fix(spacing * 0.4143)
    if turns == 2:
        return kit_grid_fix((cross + 0.02 + width) * 2 * (1 + root2) + 0.01)
    return kit_grid_fix((cross * 2 + 2 * spacing + 4 * width) * (1 + root2))


def via_offset(width: float, spacing: float) -> float:
    """Half-gap of a turn at a crossing (x_via of the PCell), um."""
    return width / math.sqrt(2) + spacing / 2 + 0.4143 * spacing + 0.02


def lead_offset(width: float, spacing: float, turns: int) -> float:
    """Distance of each lead's centreline from the spiral's axis, um."""
    if turns <= 2:
        return (width + spacing) / 2
    return via_offset(width, spacing) + spacing + 1.5 * width


def vias_per_side(width: float) -> int:
    # Python's round, as in the PCell; ngspice's nint also rounds half to even.
    return round((width + 0.06) / 1.96 - 0.5)


def skin_factor(thickness: float, resistivity: float, frequency: float) -> float:
    """R_ac / R_dc with the current in one skin depth under the trace.

    From Yue and Wong, "Physical Modeling of Spiral Inductors on Silicon" (IEEE Trans. Electron Devices, 2000),
    where the effective thickness is delta * (1 - exp(-t / delta)).
    """
    depth = math.sqrt(resistivity / (math.pi * frequency * MU0))
    ratio = thickness / depth
    return ratio / (1 - math.exp(-ratio))


def spiral_centreline(width: float, spacing: float, diameter: float, turns: int) -> list:
    """Centreline of the inductor2 geometry in um, from LA's pin to LB's pin, as (start, end, metal)."""
    # Each turn is a ring with a gap, and neighbouring turns are joined by a crossing, at the top after
    # an even turn and at the bottom after an odd one. The current goes out along the left half of even
    # turns and the right half of odd ones, round the closed side of the outermost turn, and back in along
    # the other halves. The TopMetal1 piece of a crossing joins the inner turn's right end to the outer
    # turn's left end, and it starts at the via centres, half a width beyond the TopMetal2 ends.
    pitch = width + spacing
    outer = diameter + 2 * turns * width + 2 * (turns - 1) * spacing
    centre = LEAD + outer / 2
    tangent = math.sqrt(2) - 1
    via = via_offset(width, spacing)
    lead = lead_offset(width, spacing, turns)
    landing = via + width / 2
    last = turns - 1

    def apothem(ring):
        return (diameter + width) / 2 + ring * pitch

    def crossing_side(ring):
        return 1 if ring % 2 == 0 else -1

    def half(ring, sign, upward, bottom_gap, top_gap):
        """One side of a turn (sign -1 left, +1 right), bottom to top or top to bottom."""
        a = apothem(ring)
        h = a * tangent
        points = [(sign * bottom_gap, centre - a), (sign * h, centre - a), (sign * a, centre - h),
                  (sign * a, centre + h), (sign * h, centre + a), (sign * top_gap, centre + a)]
        return points if upward else points[::-1]

    def gaps(ring, sign):
        """The half's gap at the bottom and at the top."""
        ends = {}
        if ring == 0:
            ends[-1] = lead
        for neighbour, side in ((ring - 1, crossing_side(ring - 1)), (ring + 1, crossing_side(ring))):
            if 0 <= neighbour < turns:
                tm1_end = (sign > 0) if neighbour > ring else (sign < 0)
                ends[side] = landing if tm1_end else via
        bottom = ends.get(-1, 0.0)
        top = ends.get(1, 0.0)
        return bottom, top

    def crossing(ring, from_sign):
        """Piece from turn `ring`, at the end on side from_sign, to turn ring + 1."""
        side = crossing_side(ring)
        inner = centre + side * apothem(ring)
        outer_y = inner + side * pitch
        tm1 = from_sign > 0
        end = landing if tm1 else via
        points = [(from_sign * end, inner), (from_sign * pitch / 2, inner),
                  (-from_sign * pitch / 2, outer_y), (-from_sign * end, outer_y)]
        return points, "TopMetal1" if tm1 else "TopMetal2"

    segments = []

    def add(points, metal):
        for start, end in zip(points, points[1:]):
            if math.dist(start, end) > 1e-9:
                segments.append((start, end, metal))

    lead_metal = "TopMetal1" if turns > 1 else "TopMetal2"
    bottom_inner = centre - apothem(0)
    add([(-lead, 0.0), (-lead, bottom_inner)], lead_metal)

    for ring in range(turns):
        sign = -1 if ring % 2 == 0 else 1
        bottom, top = gaps(ring, sign)
        add(half(ring, sign, sign < 0, bottom, top), "TopMetal2")
        if ring < last:
            points, metal = crossing(ring, sign)
            add(points, metal)

    for ring in range(last, -1, -1):
        sign = 1 if ring % 2 == 0 else -1
        bottom, top = gaps(ring, sign)
        add(half(ring, sign, sign < 0, bottom, top), "TopMetal2")
        if ring > 0:
            points, metal = crossing(ring - 1, -sign)
            add(points[::-1], metal)

    add([(lead, bottom_inner), (lead, 0.0)], lead_metal)
    return segments


def _self_inductance(segment_length, width, thickness):
    """Greenhouse's partial self inductance of a straight bar, H (lengths in m)."""
    girth = width + thickness
    return MU0 / (2 * math.pi) * segment_length * (
        math.log(2 * segment_length / girth) + 0.50049 + girth / (3 * segment_length))


def _parallel_mutual(a1, a2, b1, b2, distance, width):
    """Mutual inductance of two parallel bars along one axis, H; a and b are their ends on that axis."""
    if distance < 1e-12:
        def primitive(u):
            return abs(u) * math.log(abs(u)) if abs(u) > 1e-15 else 0.0
    else:
        if distance >= width:
            ratio = (width / distance) ** 2
            distance = distance * math.exp(-ratio / 12 - ratio ** 2 / 60 - ratio ** 3 / 168)

        def primitive(u):
            return u * math.asinh(u / distance) - math.hypot(u, distance)
    total = primitive(a2 - b1) - primitive(a1 - b1) - primitive(a2 - b2) + primitive(a1 - b2)
    return MU0 / (4 * math.pi) * total


_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(48)
# Nodes clustered at both ends, so that a corner shared by two segments (a log singularity) is integrated well.
_SPREAD = (1 - np.cos(math.pi * (_NODES + 1) / 2)) / 2
_SPREAD_WEIGHTS = _WEIGHTS * math.pi / 4 * np.sin(math.pi * (_NODES + 1) / 2)


def _inclined_mutual(start1, end1, start2, end2):
    """Neumann's integral for two coplanar filaments at an angle, H (points in m)."""
    start1, end1, start2, end2 = map(np.asarray, (start1, end1, start2, end2))
    vector1, vector2 = end1 - start1, end2 - start2
    length1, length2 = np.linalg.norm(vector1), np.linalg.norm(vector2)
    cosine = float(vector1 @ vector2) / (length1 * length2)
    points = start1 + np.outer(_SPREAD, vector1)
    to_start = np.linalg.norm(points - start2, axis=1)
    to_end = np.linalg.norm(points - end2, axis=1)
    near = np.maximum(to_start + to_end - length2, 1e-30)
    inner = np.log((to_start + to_end + length2) / near)
    return MU0 / (4 * math.pi) * cosine * length1 * float(_SPREAD_WEIGHTS @ inner)


def greenhouse_inductance(segments, width, thickness, *, inclined: bool = True) -> Q_:
    """Partial-inductance sum over straight segments given in um, in the order the current flows.

    Each segment is (start, end) or (start, end, metal). Pairs of parallel segments take Greenhouse's
    closed form, with the sign of their current directions. With `inclined`, segments at other angles
    (the octagon's 45 degree neighbours) add Neumann's integral too.
    """
    width = quantity("width", width, "m", minimum=0, strict_minimum=True).magnitude
    thickness = quantity("thickness", thickness, "m", minimum=0, strict_minimum=True).magnitude
    lines = []
    for index, segment in enumerate(segments):
        try:
            start, end = np.asarray(segment[0], float) * 1e-6, np.asarray(segment[1], float) * 1e-6
        except (TypeError, ValueError, IndexError):
            raise ParameterError(f"segment {index}: {segment!r} is not ((x1, y1), (x2, y2))") from None
        if start.shape != (2,) or end.shape != (2,) or not np.all(np.isfinite([*start, *end])):
            raise ParameterError(f"segment {index}: {segment!r} is not ((x1, y1), (x2, y2))")
        if np.linalg.norm(end - start) <= 0:
            raise ParameterError(f"segment {index}: {segment!r} has no length")
        lines.append((start, end))
    if not lines:
        raise ParameterError("no segments")

    total = sum(_self_inductance(float(np.linalg.norm(end - start)), width, thickness) for start, end in lines)
    for i, (start1, end1) in enumerate(lines):
        direction = (end1 - start1) / np.linalg.norm(end1 - start1)
        normal = np.array([-direction[1], direction[0]])
        for start2, end2 in lines[i + 1:]:
            other = (end2 - start2) / np.linalg.norm(end2 - start2)
            sine = direction[0] * other[1] - direction[1] * other[0]
            if abs(sine) < 1e-9:
                sense = 1.0 if direction @ other > 0 else -1.0
                distance = abs(float((start2 - start1) @ normal))
                a1, a2 = 0.0, float((end1 - start1) @ direction)
                b1, b2 = float((start2 - start1) @ direction), float((end2 - start1) @ direction)
                if sense < 0:
                    b1, b2 = b2, b1
                total += 2 * sense * _parallel_mutual(a1, a2, b1, b2, distance, width)
            elif inclined and abs(direction @ other) > 1e-9:
                total += 2 * _inclined_mutual(start1, end1, start2, end2)
    return Q_(total, "H").to("nH")


def _temperature(value) -> float:
    # Section 1.2 of the process specification gives the coefficients for -40 to 125 C.
    return quantity("temperature", value, "degC", minimum=-40, maximum=125).magnitude


def _sheet(field, value) -> float:
    return quantity(field, value, "ohm", minimum=0, strict_minimum=True).magnitude


@dataclass(frozen=True)
class SpiralModel:
    """Octagonal spiral in the kit's inductor2 geometry: w, s, d (flat to flat, inner edge) and whole turns."""

    width: object
    spacing: object
    diameter: object
    turns: int

    def __post_init__(self):
        # The PCell halves w and d to draw about the axis, so both sit on a 10 nm grid.
        width = length("width", self.width, minimum=WIDTH_MINIMUM, maximum=WIDTH_MAXIMUM, grid=HALF_GRID)
        spacing = length("spacing", self.spacing, minimum=SPACING_MINIMUM)
        diameter = length("diameter", self.diameter, minimum=DIAMETER_MINIMUM, grid=HALF_GRID)
        turns = count("turns", self.turns, minimum=1)
        least = kit_minimum_diameter(width.magnitude, spacing.magnitude, turns)
        if diameter.magnitude < least - 1e-9:
            raise ParameterError(f"diameter: {diameter:~} is below the PCell's least inner diameter "
                                 f"{least:.3f} um for w {width:~}, s {spacing:~} and {turns} turns")
        object.__setattr__(self, "width", width)
        object.__setattr__(self, "spacing", spacing)
        object.__setattr__(self, "diameter", diameter)
        object.__setattr__(self, "turns", turns)

    @property
    def _um(self) -> tuple[float, float, float, int]:
        return self.width.magnitude, self.spacing.magnitude, self.diameter.magnitude, self.turns

    @property
    def outer_diameter(self) -> Q_:
        w, s, d, n = self._um
        return Q_(d + 2 * n * w + 2 * (n - 1) * s, "um")

    def spice_parameters(self) -> str:
        w, s, d, n = self._um
        return f"w={w:.6g}u s={s:.6g}u d={d:.6g}u nr_r={n}"

    # Inductance

    def inductance(self) -> Q_:
        """Current-sheet expression of Mohan et al. for an octagon."""
        c1, c2, c3, c4 = MOHAN_OCTAGON
        d = self.diameter.to("m").magnitude
        outer = self.outer_diameter.to("m").magnitude
        average = (outer + d) / 2
        fill = (outer - d) / (outer + d)
        value = MU0 * self.turns ** 2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)
        return Q_(value, "H").to("nH")

    def centreline(self) -> list:
        return spiral_centreline(*self._um)

    def greenhouse(self, *, inclined: bool = True) -> Q_:
        return greenhouse_inductance(self.centreline(), self.width, Q_(THICKNESS["TopMetal2"], "m"),
                                     inclined=inclined)

    # Resistance

    def trace_lengths(self) -> dict:
        """Centreline length on each metal in um, in closed form (the same sums as the SPICE model)."""
        w, s, d, n = self._um
        pitch = w + s
        via = via_offset(w, s)
        rings = 8 * (math.sqrt(2) - 1) * (n * (d + w) + pitch * n * (n - 1))
        leads = 2 * (LEAD + (n - 1) * pitch + w / 2)
        cross_tm2 = 2 * via - pitch + math.sqrt(2) * pitch
        cross_tm1 = 2 * via + w - pitch + math.sqrt(2) * pitch
        tm2 = rings - 2 * lead_offset(w, s, n) - (n - 1) * (4 * via + w) + (n - 1) * cross_tm2
        tm1 = (n - 1) * cross_tm1
        if n == 1:
            tm2 += leads
        else:
            tm1 += leads
        return {"TopMetal1": tm1, "TopMetal2": tm2}

    def via_count(self) -> int:
        """TopVia2 cuts in all: a square array at each lead and at each end of every TopMetal1 crossing."""
        if self.turns == 1:
            return 0
        return 2 * self.turns * vias_per_side(self.width.magnitude) ** 2

    def resistance(self, temperature=Q_(27, "degC"), rsh_tm1=RSH_TM1, rsh_tm2=RSH_TM2) -> Q_:
        """Series resistance at the band centre."""
        celsius = _temperature(temperature)
        sheets = {"TopMetal1": (_sheet("rsh_tm1", rsh_tm1), TC_TM1), "TopMetal2": (_sheet("rsh_tm2", rsh_tm2), TC_TM2)}
        w = self.width.magnitude
        total = 0.0
        for metal, trace in self.trace_lengths().items():
            sheet, coefficient = sheets[metal]
            sheet *= 1 + coefficient * (celsius - NOMINAL_TEMPERATURE)
            factor = skin_factor(THICKNESS[metal], sheet * THICKNESS[metal], BAND_CENTRE.to("Hz").magnitude)
            total += trace / w * sheet * factor
        # No temperature coefficient for TopVia2 is given in the specification, so the vias stay at 27 C.
        vias = self.via_count()
        if vias:
            landings = 2 * self.turns
            total += landings * TOPVIA2_RESISTANCE / (vias / landings)
        return Q_(total, "ohm")

    # Substrate

    def metal_area(self) -> dict:
        w = self.width.magnitude
        return {metal: Q_(trace * w, "um**2") for metal, trace in self.trace_lengths().items()}

    def oxide_capacitance(self) -> Q_:
        """Metal to silicon, both ends together: each metal's area over its own height, and its edges' fringe.

        An edge that faces the next turn across s shares the gap's field with it, so we count half its fringe
        (our choice, held against KLayout-PEX's 2.5D extraction of the bare spiral in the design notes).
        The outer and inner edges of the winding, and every TopMetal1 edge, count whole.
        """
        area = self.metal_area()
        value = EPSILON0 * OXIDE_PERMITTIVITY * (area["TopMetal2"].to("m**2").magnitude / HEIGHT_TM2
                                                  + area["TopMetal1"].to("m**2").magnitude / HEIGHT_TM1)
        lengths = self.trace_lengths()
        w, s, d, n = self._um
        exposed = 8 * (math.sqrt(2) - 1) * (self.outer_diameter.magnitude + d)
        shielded = max(0.0, 2 * lengths["TopMetal2"] - exposed)
        value += FRINGE["TopMetal2"] * (exposed + shielded / 2) + FRINGE["TopMetal1"] * 2 * lengths["TopMetal1"]
        return Q_(value, "F").to("fF")

    def substrate_resistance(self) -> Q_:
        """Series resistor under each half of the oxide capacitance.

        We take the spreading resistance of a disc of the outer diameter on a half-space of the specified
        resistivity, rho / (2 dout), and give each end twice that, as each end sees half the spiral.
        """
        outer = self.outer_diameter.to("m").magnitude
        return Q_(SUBSTRATE_RESISTIVITY / outer, "ohm")

    def outside_elements(self, la: str = "LA", lb: str = "LB", ground: str = "VSS", prefix: str = "L1") -> list:
        """Half the oxide capacitance and the substrate resistor in series at each end, written beside the
        subcircuit as (element name, kind, net, net, value in farads or ohms)."""
        capacitance = self.oxide_capacitance().to("F").magnitude / 2
        resistance = self.substrate_resistance().magnitude
        elements = []
        for end in (la, lb):
            node = f"{prefix}_{end}_substrate"
            elements.append((f"C{prefix}_{end}_oxide", "C", end, node, capacitance))
            elements.append((f"R{prefix}_{end}_substrate", "R", node, ground, resistance))
        return elements

    # Terminal behaviour

    def impedance(self, frequency, temperature=Q_(27, "degC"), rsh_tm1=RSH_TM1, rsh_tm2=RSH_TM2) -> complex:
        """Ohms from LA to LB, with LB and the substrate at VSS, for the netlist form (subcircuit and outside elements)."""
        omega = 2 * math.pi * quantity("frequency", frequency, "Hz", minimum=0, strict_minimum=True).magnitude
        series = complex(self.resistance(temperature, rsh_tm1, rsh_tm2).magnitude,
                         omega * self.inductance().to("H").magnitude)
        branch = self.substrate_resistance().magnitude + 1 / (1j * omega * self.oxide_capacitance().to("F").magnitude / 2)
        return 1 / (1 / series + 1 / branch)

    def quality_factor(self, frequency=BAND_CENTRE, temperature=Q_(27, "degC"), rsh_tm1=RSH_TM1,
                       rsh_tm2=RSH_TM2) -> float:
        value = self.impedance(frequency, temperature, rsh_tm1, rsh_tm2)
        return value.imag / value.real
