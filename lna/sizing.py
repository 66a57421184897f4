"""Sizing of the LNA for its worst corner: the lowest MG-LP gain, with margins on every other row."""

from __future__ import annotations

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize

from pairloom.base.units import Q_, ParameterError
from pairloom.primitives.spiral_model import SpiralModel, kit_minimum_diameter

from . import description as described
from .circuit import BAND, CENTRE, MODES, Values, respond
from .corners import LIMITS, Corner, corners
from .device_data import SUPPLY_ROWS, DeviceData, committed

FREQUENCIES = (BAND[0], CENTRE, BAND[1])
# The sizing holds each row this far inside the specification's limit, for extraction and mismatch to fit.
MARGINS = {"s11": 1.0, "nf": 0.3, "step": 0.1, "idd": 0.010, "ratio": 0.02}  # dB, dB, dB, mA, ratio
# inductances that a spiral of the library's width, space and turns can give within the PCell's limits
LS_RANGE = (1.5e-9, 5.0e-9)
LD_RANGE = (8.0e-9, 12.0e-9)
FINGER_CHOICES = (24, 30, 36)
# inner diameter of the largest spiral the search draws, um
DIAMETER_LARGEST = 300.0
# SLSQP ends on an active constraint to within its own tolerance, so a margin counts as held to this much
HOLD_TOLERANCE = 1e-3
# what one unit of margin is worth to the search, in each row's unit
SCALES = {"s21": 1.0, "s11": 1.0, "step": 0.5, "nf": 0.5, "idd": 0.02, "ratio": 0.03}


def scale(name: str) -> float:
    for key in ("s21", "s11", "step"):
        if name.startswith(key):
            return SCALES[key]
    return {"nf_mg": SCALES["nf"], "idd_ratio": SCALES["ratio"]}.get(name, SCALES["idd"])


class SizingError(RuntimeError):
    pass


def limits(path: Path = LIMITS) -> dict:
    """{row name: (min, max)} of the specification's LNA rows."""
    data = tomllib.loads(Path(path).read_text())
    found = {row["name"]: (row.get("min"), row.get("max")) for row in data.get("spec", [])
             if row.get("cell") == "lna" and not row.get("stretch") and "samples" not in row}
    needed = ("s21_mg", "step_hg_mg", "step_mg_lg", "nf_mg", "s11_hg", "s11_mg", "s11_lg", "idd_mg", "idd_hg",
              "idd_ratio")
    missing = [name for name in needed if name not in found]
    if missing:
        raise SizingError(f"{path}: no row {', '.join(missing)}")
    return found


def worst(figures: dict, key) -> tuple[str, float]:
    """The corner with the least value of key(figure), and that value."""
    if not figures:
        raise SizingError("no corners to pick the worst from")
    name = min(figures, key=lambda corner: key(figures[corner]))
    return name, key(figures[name])


@dataclass
class Figures:
    """Predicted figures of one corner."""

    s21: dict
    s11: dict
    nf_mg: float
    idd_mg: float
    idd_hg: float
    zin_mg: complex
    vgs: float
    # each mode's S11 and MG-LP's NF at every frequency of the prediction, for a smooth search
    s11_points: dict = None
    nf_points: list = None

    @property
    def step_hg_mg(self) -> float:
        return self.s21["hg"] - self.s21["mg"]

    @property
    def step_mg_lg(self) -> float:
        return self.s21["mg"] - self.s21["lg"]

    @property
    def idd_ratio(self) -> float:
        return self.idd_hg / self.idd_mg

    def rows(self) -> dict:
        """Each specification row's figure, in its unit."""
        return {"s21_mg": self.s21["mg"], "step_hg_mg": self.step_hg_mg, "step_mg_lg": self.step_mg_lg,
                "nf_mg": self.nf_mg, "s11_hg": self.s11["hg"], "s11_mg": self.s11["mg"], "s11_lg": self.s11["lg"],
                "idd_mg": self.idd_mg * 1e3, "idd_hg": self.idd_hg * 1e3, "idd_ratio": self.idd_ratio}


def margins(figures: Figures, bounds: dict) -> dict:
    """Distance of each row inside its limits (the nearer one), in the row's unit; negative is a miss."""
    found = {}
    for name, value in figures.rows().items():
        low, high = bounds[name]
        candidates = ([value - low] if low is not None else []) + ([high - value] if high is not None else [])
        found[name] = min(candidates)
    return found


def required(name: str) -> float:
    """The margin that the sizing holds on a row."""
    if name.startswith("s11"):
        return MARGINS["s11"]
    if name.startswith("step"):
        return MARGINS["step"]
    if name == "nf_mg":
        return MARGINS["nf"]
    if name == "idd_ratio":
        return MARGINS["ratio"]
    if name.startswith("idd"):
        return MARGINS["idd"]
    return 0.0


def operating_voltage(values: Values, data: DeviceData, mode: str, gate: float, kelvin: float) -> float:
    """M1's gate-source voltage, the gate voltage less the drop of the drain currents across Ls."""
    resistance = values.ls.resistance(Q_(kelvin - 273.15, "degC")).magnitude * values.ls_scale
    fingers = values.fingers_m1 + (values.fingers_m1p if mode != "mg" else 0)
    vgs = gate
    for _ in range(4):
        vgs = gate - fingers * data.current(vgs) * resistance
    return vgs


class FixedDensity:
    """The design current a finger at every corner, with a reference branch of twice that.

    At tt every bias law gives exactly this, so the re-derivation of the paper's table at tt uses it.
    """

    name = "fixed"

    def __init__(self, data: dict):
        self.data = data

    def gate_voltage(self, corner: str, design_current: float) -> float:
        return self.data[corner].vgs_for(design_current)

    def branch_current(self, corner: str, design_current: float) -> float:
        return 2 * design_current


def supply_currents(values: Values, law, design_current: float, corner: Corner, data: dict) -> dict:
    """{mode: supply current (A)} in MG-LP and HG at the corner at 1.2 V, bias branches included."""
    supply = corner if corner.vdd == SUPPLY_ROWS else corner.at_supply(SUPPLY_ROWS)
    table = data[supply.name]
    gate = law.gate_voltage(supply.name, design_current)
    branch = law.branch_current(supply.name, design_current)
    currents = {}
    for mode in ("mg", "hg"):
        vgs = operating_voltage(values, table, mode, gate, corner.temp + 273.15)
        fingers = values.fingers_m1 + (values.fingers_m1p if mode != "mg" else 0)
        currents[mode] = fingers * table.current(vgs) + branch
    return currents


def predict(values: Values, law, design_current: float, corner: Corner, data: dict,
            frequencies=FREQUENCIES) -> Figures:
    """Every row's figure at one corner: RF at the corner's supply, currents at 1.2 V."""
    table = data[corner.name]
    gate = law.gate_voltage(corner.name, design_current)
    s21, s11_points, noise_points, zin, vgs_mg = {}, {}, [], 0j, gate
    for mode in MODES:
        vgs = operating_voltage(values, table, mode, gate, corner.temp + 273.15)
        finger = table.at(vgs)
        s11_points[mode] = []
        for frequency in frequencies:
            response = respond(values, finger, mode, corner, frequency)
            s11_points[mode].append(response.s11_db)
            if mode == "mg":
                noise_points.append(response.nf_db)
            if frequency == CENTRE:
                s21[mode] = response.s21_db
                if mode == "mg":
                    zin, vgs_mg = response.zin, vgs
        if mode not in s21:
            raise SizingError("the frequencies must hold 2.44 GHz")

    currents = supply_currents(values, law, design_current, corner, data)
    return Figures(s21=s21, s11={mode: max(points) for mode, points in s11_points.items()},
                   nf_mg=max(noise_points), idd_mg=currents["mg"], idd_hg=currents["hg"], zin_mg=zin, vgs=vgs_mg,
                   s11_points=s11_points, nf_points=noise_points)


def predict_all(values, law, design_current, chosen, data, frequencies=FREQUENCIES) -> dict:
    return {corner.name: predict(values, law, design_current, corner, data, frequencies) for corner in chosen}


# Search

# x = Lg (nH), Cex (fF), C1 (fF), C2 (pF), design current (uA), Ls (nH), Ld (nH)
BOUNDS = [(4, 25), (20, 800), (100, 2000), (0.05, 5), (10, 15), (LS_RANGE[0] * 1e9, LS_RANGE[1] * 1e9),
          (LD_RANGE[0] * 1e9, LD_RANGE[1] * 1e9)]


def inductance(model: SpiralModel, temperature=27.0) -> float:
    """Inductance at 2.44 GHz with LB grounded, as our spiral rows read it (H)."""
    value = model.impedance(Q_(CENTRE, "Hz"), Q_(temperature, "degC"))
    return value.imag / (2 * math.pi * CENTRE)


class Search:
    """The worst-corner search over the continuous parts at one finger count and bias law."""

    def __init__(self, base: Values, law, chosen: list, data: dict, bounds: dict, pads=(), box=None):
        self.base, self.law, self.chosen, self.data, self.bounds = base, law, chosen, data, bounds
        # the search's range of each part of x, BOUNDS unless a part is held
        self.box = list(box) if box is not None else list(BOUNDS)
        # other (RFIN, RFOUT) pad capacitances at which S11 must still meet the specification's limit
        self.pads = tuple(pads)
        self.ls_base = inductance(base.ls)
        self.ld_base = inductance(base.ld)
        self.memo = {}

    def design(self, x) -> tuple[Values, float]:
        lg, cex, c1, c2, current, ls, ld = x
        values = replace(self.base, lg=lg * 1e-9, cex=cex * 1e-15, c1=c1 * 1e-15, c2=c2 * 1e-12,
                         ls_scale=ls * 1e-9 / self.ls_base, ld_scale=ld * 1e-9 / self.ld_base)
        return values, current * 1e-6

    def figures(self, x, pads=None) -> dict:
        key = (tuple(np.round(x, 12)), pads)
        if key not in self.memo:
            values, current = self.design(x)
            if pads is not None:
                values = replace(values, cpad_in=pads[0], cpad_out=pads[1])
            self.memo[key] = predict_all(values, self.law, current, self.chosen, self.data)
        return self.memo[key]

    def margins(self, x) -> np.ndarray:
        """Scaled margins beyond what the sizing holds, every corner's MG-LP gain over 8 dB first.

        S11 and NF enter at each frequency of the prediction rather than as their worst, which keeps the
        constraints smooth for SLSQP.
        """
        gains, others = [], []
        for figures in self.figures(x).values():
            found = margins(figures, self.bounds)
            gains.append(found["s21_mg"] / SCALES["s21"])
            for name, margin in found.items():
                if name.startswith("s11"):
                    others += [(self.bounds[name][1] - value - required(name)) / scale(name)
                               for value in figures.s11_points[name[-2:]]]
                elif name == "nf_mg":
                    others += [(self.bounds[name][1] - value - required(name)) / scale(name)
                               for value in figures.nf_points]
                elif name != "s21_mg":
                    others.append((margin - required(name)) / scale(name))
        for pads in self.pads:
            for figures in self.figures(x, pads).values():
                for mode, points in figures.s11_points.items():
                    others += [(self.bounds[f"s11_{mode}"][1] - value) / SCALES["s11"] for value in points]
        self.gain_count = len(gains)
        return np.array(gains + others)

    def run(self, start) -> tuple[np.ndarray, float]:
        """First the point where the least scaled margin (the gain's over 8 dB included) is largest, then,
        where that clears every row, the highest lowest MG-LP gain with every other margin held."""
        low, high = np.array([b[0] for b in self.box]), np.array([b[1] for b in self.box])
        spans = np.where(high > low, high - low, 1.0)
        x0 = (np.clip(np.asarray(start, float), low, high) - low) / spans
        box = [(0, 1) if h > l else (0, 0) for l, h in zip(low, high)] + [(-50, 50)]
        options = {"maxiter": 150, "ftol": 1e-7, "eps": 1e-4}

        def unpack(z):
            return low + spans * z[:-1]

        first = self.margins(unpack(np.append(x0, 0)))
        result = minimize(lambda z: -z[-1], np.append(x0, first.min()), method="SLSQP", bounds=box,
                          constraints=[{"type": "ineq", "fun": lambda z: self.margins(unpack(z)) - z[-1]}],
                          options=options)
        self.result = result
        x1 = result.x.copy()
        if result.x[-1] >= 0:
            count = self.gain_count
            floor = float(self.margins(unpack(x1))[:count].min())
            second = minimize(lambda z: -z[-1], np.append(x1[:-1], floor), method="SLSQP", bounds=box,
                              constraints=[{"type": "ineq", "fun": lambda z: self.margins(unpack(z))[:count] - z[-1]},
                                           {"type": "ineq", "fun": lambda z: self.margins(unpack(z))[count:]}],
                              options=options)
            if second.x[-1] >= floor - 1e-6 and self.margins(unpack(second.x))[count:].min() >= -1e-4:
                x1, self.result = second.x, second
        x = unpack(x1)
        return x, min(f.s21["mg"] for f in self.figures(x).values())


def solve_diameter(template: SpiralModel, target: float) -> SpiralModel:
    """A spiral of template's width and space whose inductance is target, d on the 10 nm grid.

    The template's turns are kept where the PCell can draw the diameter, else the nearest count that can.
    The current-sheet inductance is solved for d and scaled by the template's ratio of its full model's
    inductance at 2.44 GHz to its current-sheet value, because the full model's crowding sections take
    seconds a geometry and the ratio barely moves with d.
    """
    ratio = inductance(template) / template.inductance().to("H").magnitude
    for turns in sorted(range(1, 12), key=lambda n: (abs(n - template.turns), n)):
        least = kit_minimum_diameter(template.width.magnitude, template.spacing.magnitude, turns)

        def error(diameter):
            return SpiralModel(template.width, template.spacing, Q_(math.ceil(diameter * 100) / 100, "um"),
                               turns).inductance().to("H").magnitude * ratio - target

        low, high = least, DIAMETER_LARGEST
        if error(low) > 0 or error(high) < 0:
            continue
        diameter = math.ceil(brentq(error, low, high, xtol=1e-3) * 100) / 100
        return SpiralModel(template.width, template.spacing, Q_(diameter, "um"), turns)
    raise SizingError(f"no spiral of w {template.width:~} and s {template.spacing:~} gives {target * 1e9:.3g} nH")


# The sized design

START = (12.0, 200.0, 400.0, 1.5, 14.0, 3.0, 10.8)
DOC_TABLES = Path(__file__).resolve().parent.parent / "doc" / "sizing_tables.inc"
REPORT_FREQUENCIES = tuple(np.linspace(*BAND, 16)) + (CENTRE,)


@dataclass
class Outcome:
    """One search: its parts, its bias law and design current, and its predicted figures at every corner."""

    law: str
    fingers: int
    values: Values
    design_current: float
    figures: dict

    @property
    def lowest_gain(self) -> float:
        return worst(self.figures, lambda figures: figures.s21["mg"])[1]

    def least_margins(self, bounds: dict) -> dict:
        """{row: (least margin beyond what the sizing holds, its corner)} over the corners."""
        found = {}
        for name in next(iter(self.figures.values())).rows():
            corner, value = worst(self.figures, lambda figures: margins(figures, bounds)[name] - required(name))
            found[name] = (value, corner)
        return found

    def misses(self, bounds: dict) -> list[str]:
        """Each row whose margin falls short of what the sizing holds, with its corner; the MG-LP gain must
        reach the specification's limit itself."""
        found = []
        for name, (value, corner) in self.least_margins(bounds).items():
            if value < (0.0 if name == "s21_mg" else -HOLD_TOLERANCE):
                found.append(f"{name} {value:+.3f} short at {corner}")
        return found

    def holds(self, bounds: dict) -> bool:
        return not self.misses(bounds)


def largest_current(values: Values, law, chosen, data, bounds) -> float:
    """The highest design current at which both current rows and the ratio hold their margins everywhere.

    The current rows don't depend on the passives, and the gain only rises with the current, so the search
    takes this current as given.
    """
    low, high = BOUNDS[4][0] * 1e-6, BOUNDS[4][1] * 1e-6

    def slack(current):
        least = math.inf
        for corner in chosen:
            for mode, total in supply_currents(values, law, current, corner, data).items():
                name = f"idd_{mode}"
                least = min(least, bounds[name][1] - total * 1e3 - required(name))
        return least

    if slack(low) < 0:
        raise SizingError(f"{law.name}, {values.fingers_m1} fingers: the current rows fail even at "
                          f"{low * 1e6:g} uA a finger")
    if slack(high) >= 0:
        return high
    return brentq(slack, low, high, xtol=1e-9)


def search(base: Values, law, chosen, data, bounds, start=START, freeze_spirals=False, current=None,
           pads=()) -> Outcome:
    """The search at `current` a finger, or else at the largest design current that the current rows allow."""
    if current is None:
        current = largest_current(base, law, chosen, data, bounds)
    box, start = list(BOUNDS), list(start)
    box[4] = (current * 1e6,) * 2
    start[4] = current * 1e6
    if freeze_spirals:
        # the drawn spirals: their inductance held at its own value
        box[5] = (inductance(base.ls) * 1e9,) * 2
        box[6] = (inductance(base.ld) * 1e9,) * 2
        start[5:] = [box[5][0], box[6][0]]
    engine = Search(base, law, chosen, data, bounds, pads=pads, box=box)
    x, _ = engine.run(start)
    values, current = engine.design(x)
    return Outcome(law.name, base.fingers_m1, values, current,
                   predict_all(values, law, current, chosen, data, REPORT_FREQUENCIES))


def drawn(outcome: Outcome) -> Values:
    """The outcome's spirals as geometries that the Spiral primitive draws, at their searched inductance."""
    values = outcome.values
    ls = solve_diameter(values.ls, inductance(values.ls) * values.ls_scale)
    ld = solve_diameter(values.ld, inductance(values.ld) * values.ld_scale)
    return replace(values, ls=ls, ld=ld, ls_scale=1.0, ld_scale=1.0)


# Rb (material, value at typ, strips, width). The feed's noise and its loading of RFIN fall as it grows, but
# RFIN's DC block charges through it at start-up: 25 kohm of rppd is the largest that starts within 5 us at
# ss_cold with 10 pF and 10 percent to spare (python -m lna.feeds and the start-up bench).
RB = ("rppd", 25e3, 4, 0.5e-6)


# Paper: "A Proposal for Yield Improvement with Power Tradeoffs in CMOS LNAs", Table VI
PAPER = {"current": "0.43 / 0.56 mA", "w1": "42/0.12 um", "w1p": "14/0.12 um", "ls": 2.38, "lg": 11.23, "cex": 246,
         "c1": 426, "c2": 1.59, "ld": 10.5}
PAPER_CURRENT = 0.43e-3


def base_values(fingers: int, pads: tuple[float, float]) -> Values:
    from pairloom.library import ld_spiral, ls_spiral

    def model(spiral):
        return SpiralModel(spiral.width, spiral.spacing, spiral.diameter, spiral.turns)

    return Values(fingers, fingers // 3, 11.23e-9, 40.0, 246e-15, 426e-15, 1.59e-12, RB[1], pads[0], pads[1], 10e-12,
                  model(ls_spiral()), model(ld_spiral()), feed=RB[0], rb_segments=RB[2], rb_width=RB[3])


def table_vi_row(outcome: Outcome, current: float) -> dict:
    values = outcome.values
    width = lambda count: f"{count * 1.4:g}/0.13 um ({count} fingers)"
    return {"current": f"{current * 1e3:.3g} / {current * 1e3 * (1 + values.fingers_m1p / values.fingers_m1):.3g} mA",
            "w1": width(values.fingers_m1), "w1p": width(values.fingers_m1p),
            "ls": inductance(values.ls) * values.ls_scale * 1e9, "lg": values.lg * 1e9, "cex": values.cex * 1e15,
            "c1": values.c1 * 1e15, "c2": values.c2 * 1e12, "ld": inductance(values.ld) * values.ld_scale * 1e9}


def pad_range(values: Values, law, design_current: float, chosen, data, limit: float = -10.0) -> tuple:
    """The RFIN pad capacitance (F) from which to which the worst S11 of every mode and corner stays at `limit`.

    None at an end means that S11 still holds there (at no pad, or at four times the description's value).
    """
    def worst_match(capacitance):
        trial = replace(values, cpad_in=capacitance)
        return max(max(predict(trial, law, design_current, corner, data).s11.values()) for corner in chosen) - limit

    nominal = values.cpad_in
    if worst_match(nominal) > 0:
        raise SizingError("S11 misses its limit at the description's own pad capacitance")
    low = None if worst_match(0.0) <= 0 else brentq(worst_match, 0.0, nominal, xtol=0.1e-15)
    high = None if worst_match(4 * nominal) <= 0 else brentq(worst_match, nominal, 4 * nominal, xtol=0.1e-15)
    return low, high


# Report

ROWS = ("s21_mg", "step_hg_mg", "step_mg_lg", "nf_mg", "s11_hg", "s11_mg", "s11_lg", "idd_mg", "idd_hg", "idd_ratio")
UNITS = {"s21_mg": "dB", "step_hg_mg": "dB", "step_mg_lg": "dB", "nf_mg": "dB", "s11_hg": "dB", "s11_mg": "dB",
         "s11_lg": "dB", "idd_mg": "mA", "idd_hg": "mA", "idd_ratio": ""}


def list_table(title: str, header: list, rows: list) -> list[str]:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def highest(figures: dict, name: str) -> str:
    """The highest current of a row over the corners, in mA, with its corner."""
    corner, value = worst(figures, lambda found: -getattr(found, name))
    return f"{-value * 1e3:.3f} ({corner})"


def own_current(name: str, design_current: float) -> str:
    """The bias law's own branches at their highest over the corners at 1.2 V, in uA, with the corner."""
    from . import bias

    law = bias.law(name)
    supplies = [corner if corner.vdd == SUPPLY_ROWS else corner.at_supply(SUPPLY_ROWS) for corner in corners()]
    found = max(supplies, key=lambda corner: law.branch_current(corner.name, design_current))
    return f"{law.branch_current(found.name, design_current) * 1e6:.1f} ({found.name})"


def tables_text(run: str, rederived: Outcome, sized: Outcome, laws: dict, bounds: dict, pads: tuple,
                ld_area: tuple, compared: dict, held: tuple) -> str:
    lines = [f".. Generated by python -m lna.sizing ({run}); don't edit.", ""]
    row = table_vi_row(rederived, rederived.values.fingers_m1 * rederived.design_current)
    final = table_vi_row(sized, sized.values.fingers_m1 * sized.design_current)
    names = [("current", "I (MG-LP / HG, LG)"), ("w1", "M1"), ("w1p", "M1'"), ("ls", "Ls (nH)"), ("lg", "Lg (nH)"),
             ("cex", "Cex (fF)"), ("c1", "C1 (fF)"), ("c2", "C2 (pF)"), ("ld", "Ld (nH)")]
    show = lambda value: f"{value:.3g}" if isinstance(value, float) else value
    lines += list_table("Table VI of the paper beside its re-derivation at tt and the worst-corner sizing",
                        ["Part", "Paper", "Re-derived at tt", "Sized for every corner"],
                        [[label, show(PAPER[key]), show(row[key]), show(final[key])] for key, label in names])

    lines += list_table("Bias laws, each with the passives searched for it (30 fingers)",
                        ["Law", "Design current (uA)", "Lowest MG-LP gain (dB)", "Highest MG-LP current at 1.2 V (mA)",
                         "Highest HG current at 1.2 V (mA)", "MG-LP and HG current at ss_fastpass (mA)",
                         "Highest own current at 1.2 V (uA)", "Every margin held"],
                        [[name, f"{outcome.design_current * 1e6:.2f}",
                          f"{outcome.lowest_gain:.2f} ({worst(outcome.figures, lambda f: f.s21['mg'])[0]})",
                          highest(outcome.figures, "idd_mg"), highest(outcome.figures, "idd_hg"),
                          f"{outcome.figures['ss_fastpass'].idd_mg * 1e3:.3f}, "
                          f"{outcome.figures['ss_fastpass'].idd_hg * 1e3:.3f}",
                          own_current(name, outcome.design_current), "yes" if outcome.holds(bounds) else "no"]
                         for name, outcome in laws.items()])

    header = ["Corner"] + [f"{name} ({UNITS[name]})" if UNITS[name] else name for name in ROWS]
    body = []
    for corner, figures in sized.figures.items():
        found = margins(figures, bounds)
        values = figures.rows()
        body.append([corner] + [f"{values[name]:.3g} ({found[name]:+.2g})" for name in ROWS])
    lines += list_table("Predicted figures of the sized design, with the margin to the specification's limit",
                        header, body)

    labels = {"zin_re": ("Re(Zin) at 2.44 GHz, MG-LP", "ohm", 1.0), "resonance": ("Input resonance (S11 minimum), MG-LP",
              "GHz", 1e-9), "s21_mg": ("S21 at 2.44 GHz, MG-LP", "dB", 1.0)}
    judged = agreement(compared)
    body = []
    for name, (label, unit, factor) in labels.items():
        difference, within = judged[name]
        shown = f"{difference:+.2f} dB" if name == "s21_mg" else f"{difference * 100:+.2f} percent"
        body.append([label, f"{compared['model'][name] * factor:.4g} {unit}",
                     f"{compared['ngspice'][name] * factor:.4g} {unit}", shown,
                     "yes" if within else "no"])
    lines += list_table("The sizing's model beside ngspice at schematic level, tt",
                        ["Figure", "Model", "ngspice", "Difference", "Within its tolerance"], body)

    lines += list_table("Pad and ESD capacitance in every bench",
                        ["Port", "Capacitance (fF)"], [["RFIN", f"{pads[0] * 1e15:.1f}"],
                                                        ["RFOUT", f"{pads[1] * 1e15:.1f}"]])
    ends = [f"{value * 1e15:.1f} fF" if value is not None else None for value in held]
    lines += [f"S11 stays at or below -10 dB in every mode at every corner for an RFIN capacitance from "
              f"{ends[0] or 'none at all'} to {ends[1] or 'four times the value above'}.", ""]
    lines += [f"Ld is an octagon of {ld_area[0]:.1f} um outer diameter, {ld_area[1]:.0f} um2 inside its outer edge.", ""]
    return "\n".join(lines)


def octagon_area(outer: float) -> float:
    """Area inside an octagon of `outer` across flats (um2)."""
    return 2 * (math.sqrt(2) - 1) * outer ** 2


def _search_law(name: str, fingers: int, pads: tuple) -> Outcome:
    from . import bias

    return search(base_values(fingers, pads), bias.law(name), corners(), committed(), limits())


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lna.sizing", description="size the LNA for its worst corner")
    parser.add_argument("--description", default=str(described.DESCRIPTION))
    parser.add_argument("--tables", default=str(DOC_TABLES))
    parser.add_argument("--run", default="the run of make", help="the name of this run in the tables")
    arguments = parser.parse_args(argv)
    from . import bias, pad

    try:
        data = committed()
        bounds = limits()
        chosen = corners()
        pads = (pad.total_capacitance("rfin", chosen[0], pad.NOMINAL["rfin"]),
                pad.total_capacitance("rfout", chosen[0], pad.NOMINAL["rfout"]))

        typical = [corner for corner in chosen if corner.name == "tt"]
        fixed = FixedDensity(data)
        rederived = search(base_values(30, pads), fixed, typical, data, bounds, current=PAPER_CURRENT / 30)
        print(f"re-derived at tt: MG-LP {rederived.lowest_gain:.2f} dB")

        from concurrent.futures import ProcessPoolExecutor

        from .ngspice import workers

        with ProcessPoolExecutor(max_workers=min(workers(), 3)) as pool:
            jobs = {name: pool.submit(_search_law, name, 30, pads) for name in bias.LAWS}
            laws = {name: job.result() for name, job in jobs.items()}
            for name, outcome in laws.items():
                print(f"{name}: lowest MG-LP gain {outcome.lowest_gain:.2f} dB, margins held: {outcome.holds(bounds)}")
            holding = {name: outcome for name, outcome in laws.items() if outcome.holds(bounds)}
            if not holding:
                raise SizingError("no bias law holds every margin at 30 fingers")
            law_name = max(holding, key=lambda name: holding[name].lowest_gain)
            law = bias.law(law_name)

            jobs = {fingers: pool.submit(_search_law, law_name, fingers, pads)
                    for fingers in FINGER_CHOICES if fingers != 30}
            outcomes = {30: laws[law_name], **{fingers: job.result() for fingers, job in jobs.items()}}
        for fingers, outcome in sorted(outcomes.items()):
            print(f"{law_name}, {fingers} fingers: lowest MG-LP gain {outcome.lowest_gain:.2f} dB")
        holding = {count: outcome for count, outcome in outcomes.items() if outcome.holds(bounds)}
        if not holding:
            raise SizingError(f"{law_name}: no finger count holds every margin")
        best = holding[max(holding, key=lambda count: holding[count].lowest_gain)]

        # the drawn spirals, then the continuous parts once more around them
        # and S11 held at the specification's limit over the pad's whole range
        spread = pad.figures()
        extremes = tuple((spread["rfin"][end], spread["rfout"][end]) for end in ("min", "max"))
        final = search(drawn(best), law, chosen, data, bounds,
                       start=(best.values.lg * 1e9, best.values.cex * 1e15, best.values.c1 * 1e15,
                              best.values.c2 * 1e12, best.design_current * 1e6, 0, 0), freeze_spirals=True,
                       pads=extremes)
    except (ParameterError, SizingError, ValueError) as error:
        print(f"lna.sizing: {error}", file=sys.stderr)
        return 1

    print(f"sized: {law_name}, {final.values.fingers_m1} fingers, lowest MG-LP gain {final.lowest_gain:.2f} dB")
    return publish(final, law, rederived, laws, bounds, pads, chosen, data, Path(arguments.description),
                   Path(arguments.tables), arguments.run)


def publish(final: Outcome, law, rederived: Outcome, laws: dict, bounds: dict, pads: tuple, chosen, data,
            description: Path, tables: Path, run: str, simulate=None, held_pads=None) -> int:
    """Write the description and the tables, or nothing where the sized design misses a margin, disagrees with
    ngspice or misses S11 at its own pad; the exit status."""
    simulate = simulate or second_simulation
    held_pads = held_pads or pad_range
    for name, (value, corner) in final.least_margins(bounds).items():
        print(f"  {name}: least margin beyond the sizing's {value:+.3f} at {corner}")
    if not final.holds(bounds):
        print(f"lna.sizing: the sized design misses {', '.join(final.misses(bounds))}; nothing written",
              file=sys.stderr)
        return 1

    found = described.Description(final.values, final.law, final.design_current)
    try:
        compared = simulate(found, description.parent / "second")
    except (SizingError, RuntimeError) as error:
        print(f"lna.sizing: the second simulation failed: {error}; nothing written", file=sys.stderr)
        return 1
    for name, (difference, within) in agreement(compared).items():
        print(f"  second simulation, {name}: model {compared['model'][name]:.5g}, ngspice "
              f"{compared['ngspice'][name]:.5g}, {'within' if within else 'outside'} its tolerance")
    if not all(within for _, within in agreement(compared).values()):
        print("lna.sizing: the model and ngspice disagree at tt past their tolerance; nothing written",
              file=sys.stderr)
        return 1
    try:
        held = held_pads(final.values, law, final.design_current, chosen, data)
    except SizingError as error:
        print(f"lna.sizing: {error}; nothing written", file=sys.stderr)
        return 1
    print("  S11 holds for an RFIN capacitance from "
          + " to ".join("none" if value is None else f"{value * 1e15:.1f} fF" for value in held))

    head = ["Generated by python -m lna.sizing from the device data, the bias laws, the pad capacitance and the",
            "spiral model; don't edit. The MIM values are at the typical cap corner."]
    outer = final.values.ld.outer_diameter.magnitude
    description.write_text(described.text(found, head))
    tables.write_text(tables_text(run, rederived, final, laws, bounds, pads, (outer, octagon_area(outer)), compared,
                                  held))
    print(description)
    print(tables)
    return 0



# Second simulation

SWEEP = (1.5e9, 3.5e9, 201)
# Tolerances of the comparison with ngspice: Re(Zin), the input resonance and the MG-LP gain
AGREEMENT = {"zin_re": 0.10, "resonance": 0.02, "s21_mg": 1.0}


def minimum_frequency(frequencies, values) -> float:
    """Frequency of the least value, refined by a parabola through it and its neighbours."""
    frequencies, values = np.asarray(frequencies, float), np.asarray(values, float)
    if frequencies.size < 3 or frequencies.size != values.size or not np.all(np.isfinite(values)):
        raise SizingError("a sweep of at least three finite points is needed")
    index = int(np.argmin(values))
    if index in (0, values.size - 1):
        raise SizingError(f"the least value lies at the sweep's edge, {frequencies[index] / 1e9:g} GHz")
    f0, f1, f2 = frequencies[index - 1:index + 2]
    y0, y1, y2 = values[index - 1:index + 2]
    step = f1 - f0
    curvature = y0 - 2 * y1 + y2
    return float(f1 + (0.5 * step * (y0 - y2) / curvature if curvature > 0 else 0.0))


def second_simulation(found, folder: Path) -> dict:
    """Re(Zin) and MG-LP gain at 2.44 GHz and the input resonance at tt, from the model and from ngspice."""
    from . import bias, ngspice, schematic
    from .corners import corner as corner_named

    typical = corner_named("tt")
    data = committed()["tt"]
    values = found.values
    gate = bias.law(found.law).gate_voltage("tt", found.design_current)
    vgs = operating_voltage(values, data, "mg", gate, typical.temp + 273.15)
    finger = data.at(vgs)
    sweep = np.linspace(*SWEEP)
    model = {"zin_re": respond(values, finger, "mg", typical, CENTRE).zin.real,
             "s21_mg": respond(values, finger, "mg", typical, CENTRE).s21_db,
             "resonance": minimum_frequency(sweep, [respond(values, finger, "mg", typical, f).s11_db for f in sweep])}

    folder = Path(folder).resolve()
    models = schematic.write_models(values, folder)
    zin = ngspice.run(schematic.zin_deck(values, typical, gate, "mg", CENTRE, models), folder / "zin",
                      expect=["zin_re"])
    gain = ngspice.run(schematic.sp_deck(values, typical, gate, "mg", [CENTRE], models), folder / "sp",
                       expect=["s21_re_0", "s21_im_0"])
    ngspice.run(schematic.sweep_deck(values, typical, gate, "mg", *SWEEP, models), folder / "sweep",
                expect=["points"])
    try:
        rows = np.loadtxt(folder / "sweep" / "s11.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise SizingError(f"can't read the S11 sweep: {error}") from None
    if rows.shape != (SWEEP[2], 2):
        raise SizingError(f"the S11 sweep has {rows.shape[0]} rows, not {SWEEP[2]}")
    simulated = {"zin_re": zin["zin_re"],
                 "s21_mg": 20 * math.log10(abs(complex(gain["s21_re_0"], gain["s21_im_0"]))),
                 "resonance": minimum_frequency(rows[:, 0], rows[:, 1])}
    return {"model": model, "ngspice": simulated}


def agreement(compared: dict) -> dict:
    """{figure: (difference, within its tolerance)}: relative for Re(Zin) and resonance, in dB for the gain."""
    found = {}
    for name, tolerance in AGREEMENT.items():
        model, simulated = compared["model"][name], compared["ngspice"][name]
        difference = model - simulated if name == "s21_mg" else (model - simulated) / simulated
        found[name] = (difference, abs(difference) <= tolerance)
    return found


if __name__ == "__main__":
    sys.exit(main())
