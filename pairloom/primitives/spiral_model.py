"""Lumped model of the octagonal spiral in the kit's inductor2 geometry, twin of models/spiral.lib."""

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.optimize import least_squares

from ..base.units import Q_, ParameterError, count, length, quantity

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
SILICON_PERMITTIVITY = 11.9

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


# Current crowding in the winding's cross-section

# Filaments across the width and the thickness of one turn, spaced more densely towards the edges
FILAMENTS = (24, 8)
# The ladder is fitted over this band at the target sheet resistance. It reaches well past the stability
# range's 7.5 GHz, because a hot or cold sheet shifts the whole response in frequency.
LADDER_BAND = np.geomspace(0.02e9, 20e9, 28)
LADDER_SECTIONS = 2
# largest error of the sections against the solution, over its magnitude, anywhere in the band
LADDER_TOLERANCE = 0.01


def _graded(size: float, count: int) -> np.ndarray:
    return size * (1 - np.cos(np.pi * np.arange(count + 1) / count)) / 2


def crowding(width: float, spacing: float, thickness: float, diameter: float, turns: int, sheet: float,
             frequencies) -> np.ndarray:
    """Series impedance per unit length of the winding over its DC resistance, from a 2D filament solution.

    The turns of one side of the octagon are straight parallel bars, all carrying the same current, and the
    opposite side carries it back at the same distance from the axis (lengths in m, sheet in ohm). The result
    depends on the frequency times mu0 * width / sheet and on the shape alone. Skin effect on every face, edge
    crowding and proximity between the turns all come out of the solution.
    """
    across, through = FILAMENTS
    edges_x, edges_y = _graded(width, across), _graded(thickness, through)
    centre_x, size_x = (edges_x[1:] + edges_x[:-1]) / 2, np.diff(edges_x)
    centre_y, size_y = (edges_y[1:] + edges_y[:-1]) / 2, np.diff(edges_y)
    x, y, dx, dy, turn = [], [], [], [], []
    for ring in range(turns):
        left = diameter / 2 + ring * (width + spacing)
        grid_x, grid_y = np.meshgrid(left + centre_x, centre_y, indexing="ij")
        grid_dx, grid_dy = np.meshgrid(size_x, size_y, indexing="ij")
        x.append(grid_x.ravel()), y.append(grid_y.ravel())
        dx.append(grid_dx.ravel()), dy.append(grid_dy.ravel())
        turn.append(np.full(grid_x.size, ring))
    x, y, dx, dy, turn = map(np.concatenate, (x, y, dx, dy, turn))

    # partial inductance per unit length, the returning side folded in by its mirror image
    distance = np.hypot(x[:, None] - x[None, :], y[:, None] - y[None, :])
    np.fill_diagonal(distance, 0.2235 * (dx + dy))
    mirror = np.hypot(x[:, None] + x[None, :], y[:, None] - y[None, :])
    inductance = -MU0 / (2 * math.pi) * np.log(distance / mirror)
    resistance = np.diag(sheet * thickness / (dx * dy))
    incidence = np.zeros((x.size, turns))
    incidence[np.arange(x.size), turn] = 1

    values = []
    for frequency in np.atleast_1d(frequencies):
        impedance = resistance + 2j * math.pi * frequency * inductance
        admittance = incidence.T @ np.linalg.solve(impedance, incidence)
        values.append(np.linalg.solve(admittance, np.ones(turns)).sum())
    return np.array(values) / (turns * sheet / width)


@lru_cache(maxsize=None)
def ladder(width: float, spacing: float, thickness: float, diameter: float, turns: int, sheet: float) -> tuple:
    """R || L sections (a, b) that follow crowding(): each has R = a * Rdc and L/R = b * mu0 * width / sheet.

    The sections sit in series with the DC resistance, and the main inductance is lowered by their sum, so
    the DC inductance stays the current-sheet value. Lengths in m.
    """
    omega = 2 * math.pi * LADDER_BAND
    solved = crowding(width, spacing, thickness, diameter, turns, sheet, LADDER_BAND)
    static = crowding(width, spacing, thickness, diameter, turns, sheet, [1e3])[0].imag / (2 * math.pi * 1e3)
    target = solved - 1 - 1j * omega * static
    scale = MU0 * width / sheet

    def sections(parameters):
        total = np.zeros_like(omega, dtype=complex)
        for a, b in np.exp(parameters).reshape(-1, 2):
            total += a * 1j * omega * b * scale / (1 + 1j * omega * b * scale) - 1j * omega * a * b * scale
        return total

    def residual(parameters):
        error = (sections(parameters) - target) / np.abs(solved)
        return np.concatenate([error.real, error.imag])

    start = np.log([0.3, 0.07, 1.5, 0.01][:2 * LADDER_SECTIONS])
    fit = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    error = float(np.max(np.abs(fit.fun)))
    if not fit.success or error > LADDER_TOLERANCE:
        raise ParameterError(f"the crowding ladder of w {width * 1e6:g} um, {turns} turns does not fit its "
                             f"cross-section within {LADDER_TOLERANCE:g} ({error:.3g})")
    return tuple(tuple(float(value) for value in pair) for pair in np.exp(fit.x).reshape(-1, 2))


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

    def dc_resistances(self, temperature=Q_(27, "degC"), rsh_tm1=RSH_TM1, rsh_tm2=RSH_TM2) -> dict:
        """DC resistance of each metal's trace, and of the TopVia2 cuts under "TopVia2", in ohm."""
        celsius = _temperature(temperature)
        sheets = {"TopMetal1": (_sheet("rsh_tm1", rsh_tm1), TC_TM1), "TopMetal2": (_sheet("rsh_tm2", rsh_tm2), TC_TM2)}
        w = self.width.magnitude
        values = {}
        for metal, trace in self.trace_lengths().items():
            sheet, coefficient = sheets[metal]
            values[metal] = trace / w * sheet * (1 + coefficient * (celsius - NOMINAL_TEMPERATURE))
        # No temperature coefficient for TopVia2 is given in the specification, so the vias stay at 27 C.
        vias = self.via_count()
        landings = 2 * self.turns
        values["TopVia2"] = landings * TOPVIA2_RESISTANCE / (vias / landings) if vias else 0.0
        return values

    def resistance(self, temperature=Q_(27, "degC"), rsh_tm1=RSH_TM1, rsh_tm2=RSH_TM2) -> Q_:
        """DC series resistance."""
        return Q_(sum(self.dc_resistances(temperature, rsh_tm1, rsh_tm2).values()), "ohm")

    def ladders(self) -> dict:
        """Crowding sections of each metal: the TopMetal2 winding, and TopMetal1 as one strip on its own."""
        w, s, d = (value.to("m").magnitude for value in (self.width, self.spacing, self.diameter))
        n = self.turns
        return {"TopMetal2": ladder(w, s, THICKNESS["TopMetal2"], d, n, RSH_TM2.magnitude),
                "TopMetal1": ladder(w, s, THICKNESS["TopMetal1"], d, 1, RSH_TM1.magnitude)}

    def ladder_inductance(self) -> Q_:
        """Inductance held in the crowding sections at DC, taken off the main inductance."""
        lengths = self.trace_lengths()
        total = sum(a * b * MU0 * lengths[metal] * 1e-6 for metal, sections in self.ladders().items()
                    for a, b in sections)
        return Q_(total, "H").to("nH")

    def series_impedance(self, frequency, temperature=Q_(27, "degC"), rsh_tm1=RSH_TM1, rsh_tm2=RSH_TM2) -> complex:
        """Ohms from LA to LB inside the subcircuit: main inductance, DC resistance and the crowding sections."""
        omega = 2 * math.pi * quantity("frequency", frequency, "Hz", minimum=0, strict_minimum=True).magnitude
        resistances = self.dc_resistances(temperature, rsh_tm1, rsh_tm2)
        lengths = self.trace_lengths()
        main = (self.inductance() - self.ladder_inductance()).to("H").magnitude
        total = complex(sum(resistances.values()), omega * main)
        for metal, sections in self.ladders().items():
            for a, b in sections:
                resistance = a * resistances[metal]
                inductance = a * b * MU0 * lengths[metal] * 1e-6
                if resistance > 0:
                    total += 1j * omega * inductance * resistance / (resistance + 1j * omega * inductance)
        return total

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
        """Resistor under each half of the oxide capacitance.

        We take the spreading resistance of a disc of the outer diameter on a half-space of the specified
        resistivity, rho / (2 dout), and give each end twice that, as each end sees half the spiral.
        """
        outer = self.outer_diameter.to("m").magnitude
        return Q_(SUBSTRATE_RESISTIVITY / outer, "ohm")

    def substrate_capacitance(self) -> Q_:
        """Capacitor beside each substrate resistor: the same region of silicon, so R times C is rho times epsilon."""
        time = SUBSTRATE_RESISTIVITY * SILICON_PERMITTIVITY * EPSILON0
        return Q_(time / self.substrate_resistance().magnitude, "F").to("fF")

    def outside_elements(self, la: str = "LA", lb: str = "LB", ground: str = "VSS", prefix: str = "L1") -> list:
        """Half the oxide capacitance, then the substrate resistor and capacitor side by side, at each end.

        They are written beside the subcircuit as (element name, kind, net, net, value in farads or ohms).
        """
        oxide = self.oxide_capacitance().to("F").magnitude / 2
        resistance = self.substrate_resistance().magnitude
        capacitance = self.substrate_capacitance().to("F").magnitude
        elements = []
        for end in (la, lb):
            node = f"{prefix}_{end}_substrate"
            elements.append((f"C{prefix}_{end}_oxide", "C", end, node, oxide))
            elements.append((f"R{prefix}_{end}_substrate", "R", node, ground, resistance))
            elements.append((f"C{prefix}_{end}_substrate", "C", node, ground, capacitance))
        return elements

    # Terminal behaviour

    def shunt_impedance(self, frequency) -> complex:
        """Ohms from one end to VSS through its outside elements."""
        omega = 2 * math.pi * quantity("frequency", frequency, "Hz", minimum=0, strict_minimum=True).magnitude
        resistance = self.substrate_resistance().magnitude
        silicon = resistance / (1 + 1j * omega * resistance * self.substrate_capacitance().to("F").magnitude)
        return silicon + 1 / (1j * omega * self.oxide_capacitance().to("F").magnitude / 2)

    def impedance(self, frequency, temperature=Q_(27, "degC"), rsh_tm1=RSH_TM1, rsh_tm2=RSH_TM2) -> complex:
        """Ohms from LA with LB and the substrate at VSS, for the netlist form (subcircuit and outside elements)."""
        series = self.series_impedance(frequency, temperature, rsh_tm1, rsh_tm2)
        return 1 / (1 / series + 1 / self.shunt_impedance(frequency))

    def differential_impedance(self, frequency, temperature=Q_(27, "degC"), rsh_tm1=RSH_TM1,
                               rsh_tm2=RSH_TM2) -> complex:
        """Ohms from LA to LB with neither end grounded, the substrate at VSS."""
        series = self.series_impedance(frequency, temperature, rsh_tm1, rsh_tm2)
        return 1 / (1 / series + 1 / (2 * self.shunt_impedance(frequency)))

    def quality_factor(self, frequency=BAND_CENTRE, temperature=Q_(27, "degC"), rsh_tm1=RSH_TM1,
                       rsh_tm2=RSH_TM2) -> float:
        value = self.impedance(frequency, temperature, rsh_tm1, rsh_tm2)
        return value.imag / value.real


# SPICE model

LIBRARY_HEAD = """\
* Generated by pairloom.primitives.spiral_model for the spirals of pairloom.library; a model, not a measurement.
* Rebuild it with `python -m pairloom spiral-model models/spiral.lib`, don't edit it.
* Needs .param rsh_tm1 and rsh_tm2 (TopMetal1 and TopMetal2, ohm per square at 27 C), which every corner sets.
* The oxide capacitance and the substrate resistor and capacitor stay outside: each netlist writes them from
* LA and from LB to VSS, as SpiralModel.outside_elements gives them.

.subckt inductor LA LB SUB w=0 s=0 d=0 nr_r=0

* geometry in um
.param wu={w*1e6} su={s*1e6} du={d*1e6} n={nr_r}
.param pitch={wu+su}
.param outer={du+2*n*wu+2*(n-1)*su}
.param root2={sqrt(2)}
.param cross={wu/root2+0.9143*su+0.02}
.param lead_x={n<=2 ? pitch/2 : cross+su+1.5*wu}

* centreline lengths on each metal, um
.param rings={8*(root2-1)*(n*(du+wu)+pitch*n*(n-1))}
.param leads={2*(30+(n-1)*pitch+wu/2)}
.param cross_tm2={2*cross-pitch+root2*pitch}
.param cross_tm1={2*cross+wu-pitch+root2*pitch}
.param len_tm2={rings-2*lead_x-(n-1)*(4*cross+wu)+(n-1)*cross_tm2+(n<2 ? leads : 0)}
.param len_tm1={(n-1)*cross_tm1+(n<2 ? 0 : leads)}

* Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances", section III, octagon
* (c1 1.07, c2 2.29, c3 0, c4 0.19)
.param fill={(outer-du)/(outer+du)}
.param inductance={4e-7*3.14159265358979*n*n*(outer+du)/2*1e-6*1.07/2*(log(2.29/fill)+0.19*fill*fill)}

* DC resistance at 27 C: sheet resistance times squares, and TopVia2 at 1.1 ohm per cut (RTV2, section 2.14)
* in a square array at each of the 2*nr_r landings. TC1RSTM1 3700 and TC1RSTM2 3800 ppm/K (section 2.13)
* are exact as a linear tc1, and the vias have none.
.param vias={nint((wu+0.06)/1.96-0.5)}
.param via_r={n<2 ? 0 : 2*n*1.1/(vias*vias)}
.param r_tm2={len_tm2/wu*rsh_tm2}
.param r_tm1={len_tm1/wu*rsh_tm1}
.param r_dc={r_tm2+r_tm1+via_r}
.param tc_dc={(3.8e-3*r_tm2+3.7e-3*r_tm1)/r_dc}
.param mu_tm2={4e-7*3.14159265358979*len_tm2*1e-6}
.param mu_tm1={4e-7*3.14159265358979*len_tm1*1e-6}

"""

LIBRARY_TAIL = """\
* A missing geometry, a geometry without crowding sections, turns that are not whole, or a sheet
* resistance of zero or less make every element below infinite or NaN, which stops ngspice with an error.
.param valid={(known==1)*(wu>0)*(su>0)*(du>0)*(n>=1)*(n==floor(n))*(rsh_tm1>0)*(rsh_tm2>0)}

* Each section is R || L. R follows the sheet and the temperature, L does not, so its corner frequency
* moves with the sheet resistance as the crowding does. A one-turn spiral has no TopMetal1, and its
* TopMetal1 sections are left as a negligible 1 nohm.
.param l_sections={wa1*wb1*mu_tm2+wa2*wb2*mu_tm2+ua1*ub1*mu_tm1+ua2*ub2*mu_tm1}
L1 LA n1 {(inductance-l_sections)/valid}
R1 n1 n2 {r_dc/valid} tc1={tc_dc}
RW1 n2 n3 {wa1*r_tm2/valid} tc1=3.8e-3
LW1 n2 n3 {wa1*wb1*mu_tm2/valid}
RW2 n3 n4 {wa2*r_tm2/valid} tc1=3.8e-3
LW2 n3 n4 {wa2*wb2*mu_tm2/valid}
RU1 n4 n5 {max(ua1*r_tm1, 1e-9)/valid} tc1=3.7e-3
LU1 n4 n5 {max(ua1*ub1*mu_tm1, 1e-18)/valid}
RU2 n5 LB {max(ua2*r_tm1, 1e-9)/valid} tc1=3.7e-3
LU2 n5 LB {max(ua2*ub2*mu_tm1, 1e-18)/valid}
.ends inductor
"""

SECTION_NAMES = (("wa1", "wb1", "wa2", "wb2"), ("ua1", "ub1", "ua2", "ub2"))
# um in w and s, and in d
KEY_TOLERANCE = (0.01, 0.2)


def same_key(first: "SpiralModel", second: "SpiralModel") -> bool:
    """True when the model can't tell the two geometries apart."""
    (w1, s1, d1, n1), (w2, s2, d2, n2) = first._um, second._um
    near, far = KEY_TOLERANCE
    return n1 == n2 and abs(w1 - w2) < 2 * near and abs(s1 - s2) < 2 * near and abs(d1 - d2) < 2 * far


def library_text(models) -> str:
    """The SPICE model, with the crowding sections of each geometry in `models` (SpiralModel objects)."""
    chosen = {}
    for model in models:
        if not isinstance(model, SpiralModel):
            raise ParameterError(f"{model!r} is not a SpiralModel")
        chosen.setdefault(model.spice_parameters(), model)
    if not chosen:
        raise ParameterError("no spiral to write a model for")

    lines = ["* Crowding sections, from the 2D filament solution of each geometry's cross-section (crowding",
             "* in pairloom/primitives/spiral_model.py): a is R over the metal's DC resistance, "
             "b is L/R over mu0*w/sheet at",
             "* the target sheet. W is the TopMetal2 winding, U the TopMetal1 strips. The kit's inductor2 PCell",
             f"* draws s up to 3 nm and d up to 130 nm off what it was given, so a geometry within "
             f"{KEY_TOLERANCE[0] * 1e3:.0f} nm in w and s",
             f"* and {KEY_TOLERANCE[1] * 1e3:.0f} nm in d of an entry takes its sections, "
             "which change far less than that."]
    flags = []
    for index, (key, model) in enumerate(chosen.items(), start=1):
        w, s, d, n = model._um
        for other in list(chosen.values())[:index - 1]:
            if same_key(model, other):
                raise ParameterError(f"{key} and {other.spice_parameters()} are too close to tell apart in the model")
        flag = f"g{index}"
        flags.append(flag)
        lines.append(f"* {flag}: {key}")
        near, far = KEY_TOLERANCE
        lines.append(f".param {flag}={{(abs(wu-{w:.6g})<{near})*(abs(su-{s:.6g})<{near})*(abs(du-{d:.6g})<{far})"
                     f"*(n=={n})}}")
    lines.append(f".param known={{{'+'.join(flags)}}}")
    values = {}
    for flag, model in zip(flags, chosen.values()):
        ladders = model.ladders()
        for names, metal in zip(SECTION_NAMES, ("TopMetal2", "TopMetal1")):
            numbers = [number for section in ladders[metal] for number in section]
            for name, number in zip(names, numbers):
                values.setdefault(name, []).append(f"{flag}*{number:.6g}")
    for names in SECTION_NAMES:
        for name in names:
            lines.append(f".param {name}={{{'+'.join(values[name])}}}")
    return LIBRARY_HEAD + "\n".join(lines) + "\n\n" + LIBRARY_TAIL
