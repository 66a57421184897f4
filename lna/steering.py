"""The impedance that the steering gates and VDD tolerate at 2.44 GHz, from the schematic deck at each corner."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import numpy as np

from pairloom.primitives.resistor import RPPD_SHEET

from .circuit import BAND, CENTRE, MODES, Values
from .corners import Corner, corners
from .schematic import circuit, write_models

# Off chip the supply comes down a bond wire, about 1 nH a millimetre, with the pad, package and board lead
# adding resistance. We take 1 nH and 1 ohm: 15 ohm at 2.44 GHz, so VDD is no RF ground without its own MIM.
CHOKE_INDUCTANCE = 1e-9
CHOKE_RESISTANCE = 1.0

# Tolerated change of each figure against the ideal gates and the ideal VDD (dB). The sizing left 0.3 dB on the
# MG-LP gain, 0.1 dB on the steps and 1 dB on S11 for extraction and mismatch, and decoupling may take a small
# share of each: a fifth of the step margin on S21 and the steps, a tenth of the S11 margin.
THRESHOLDS = {"s21": 0.02, "step": 0.02, "s11": 0.1}

# Design values, MIM at the typical cap corner. The feed is drawn as FEED_SEGMENTS rppd strips of FEED_WIDTH (um)
# and sets the mode switching time with the gate's MIM.
STEERING_CAPACITANCE = 5e-12
FEED_RESISTANCE = 20e3
FEED_WIDTH = 0.5
FEED_SEGMENTS = 2
# VDD would need about 0.9 nF for half its bound. We stop at 40 pF, the most the block can hold, so the tank
# shift that it leaves must go into the sizing's model.
VDD_DECOUPLING = 40e-12
# The least steering-gate impedance that the study found tolerated, ohm at 2.44 GHz (ff_slowpass in
# doc/steering.inc); the MIM cells' bench holds each steering cell below it.
STEERING_BOUND = 37.31
MIM_DENSITY = 1.5e-15  # F/um2, cap_cmim at typ

# swept MIM values at the typical cap corner
GATE_SWEEP = tuple(np.geomspace(0.25e-12, 32e-12, 15))
SUPPLY_SWEEP = tuple(np.geomspace(6e-12, 3072e-12, 19))
# The sweep feeds each gate through this, far above the gate's MIM reactance in the band.
SWEEP_FEED = FEED_RESISTANCE

POINTS = 16
# 2.405 to 2.480 GHz in 5 MHz steps, so 2.44 GHz is the eighth point
CENTRE_INDEX = 7
FIGURES = ("s21_hg", "s21_mg", "s21_lg", "step_hg_mg", "step_mg_lg", "s11_hg", "s11_mg", "s11_lg")
KINDS = ("gate", "supply")


class SteeringError(ValueError):
    pass


# Impedances at 2.44 GHz

def gate_impedance(capacitance: float, feed: float, frequency: float = CENTRE) -> complex:
    """The steering gate to ground: its MIM beside the feed, the bit an ideal source."""
    return 1 / (2j * math.pi * frequency * capacitance + 1 / feed)


def supply_impedance(capacitance: float, frequency: float = CENTRE) -> complex:
    """VDD to ground: the decoupling MIM beside the choke to an ideal supply."""
    choke = CHOKE_RESISTANCE + 2j * math.pi * frequency * CHOKE_INDUCTANCE
    return 1 / (2j * math.pi * frequency * capacitance + 1 / choke)


def feed_at(feed: float, corner: Corner) -> float:
    """The rppd feed at the corner's sheet resistance, without its temperature coefficient."""
    return feed * RPPD_SHEET[corner.res] / RPPD_SHEET["typ"]


def impedance(kind: str, capacitance: float, corner: Corner, feed: float = SWEEP_FEED) -> float:
    """|Z| at 2.44 GHz of the gate or VDD to ground at the corner, the MIM scaled by its cap corner."""
    if kind == "gate":
        return abs(gate_impedance(capacitance * corner.cap_scale, feed_at(feed, corner)))
    if kind == "supply":
        return abs(supply_impedance(capacitance * corner.cap_scale))
    raise SteeringError(f"kind {kind!r} is not one of {', '.join(KINDS)}")


def feed_resistor(value: float = FEED_RESISTANCE):
    """The feed as the PolyResistor that draws it; raises ParameterError if it can't be drawn."""
    from pairloom.primitives.resistor import PolyResistor

    return PolyResistor(name="steering_feed", value=f"{value:g} ohm", width=f"{FEED_WIDTH:g} um",
                        segments=FEED_SEGMENTS)


# Decks

def _replace_one(lines: list[str], old: str, new: str) -> list[str]:
    hits = [number for number, line in enumerate(lines) if line.startswith(old)]
    if len(hits) != 1:
        raise SteeringError(f"the circuit has {len(hits)} lines starting {old!r}, not one")
    edited = list(lines)
    edited[hits[0]] = new + edited[hits[0]][len(old):]
    return edited


def fed_gates(lines: list[str], corner: Corner, capacitance: float, feed: float) -> list[str]:
    """Each steering bit through its feed to the gate, with the gate's MIM to ground."""
    for name in ("hg", "lg"):
        lines = _replace_one(lines, f"V{name} en_{name} 0 ", f"V{name} bit_{name} 0 ")
        lines += [f"Rfeed_{name} bit_{name} en_{name} {feed_at(feed, corner):.6g}",
                  f"Cg_{name} en_{name} 0 {capacitance * corner.cap_scale:.6g}"]
    return lines


def choked_supply(lines: list[str], corner: Corner, capacitance: float) -> list[str]:
    """The supply behind the bond wire's choke, with the decoupling MIM from VDD to ground."""
    lines = _replace_one(lines, "Vdd vdd 0 ", "Vdd supply 0 ")
    return lines + [f"Lchoke supply choke {CHOKE_INDUCTANCE:.6g}", f"Rchoke choke vdd {CHOKE_RESISTANCE:.6g}",
                    f"Cd vdd 0 {capacitance * corner.cap_scale:.6g}"]


def deck(values: Values, corner: Corner, gate_voltage: float, mode: str, models: Path, gates=None,
         supply: float | None = None) -> str:
    """S21 at 2.44 GHz and |S11| in dB over the band.

    `gates` (MIM, feed) feeds both steering gates and `supply` (MIM) puts VDD behind the choke; without them
    the gates and VDD are ideal.
    """
    body = circuit(values, corner, gate_voltage, mode)
    if gates is not None:
        body = fed_gates(body, corner, *gates)
    if supply is not None:
        body = choked_supply(body, corner, supply)
    lines = [f"* LNA at schematic level, {mode}, steering gates and VDD", corner.header(), f'.include "{models}"']
    lines += body
    lines += ["", "Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50", "Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
              "", ".control", "set num_threads=1", f"sp lin {POINTS} {BAND[0]:.9g} {BAND[1]:.9g} 0",
              "let s11_db = db(s_1_1)", "let s21_db = db(s_2_1)",
              f"let centre = real(frequency[{CENTRE_INDEX}])", 'echo "centre = $&centre"',
              f"let s21 = s21_db[{CENTRE_INDEX}]", 'echo "s21 = $&s21"']
    for index in range(POINTS):
        lines += [f"let s11_{index} = s11_db[{index}]", f'echo "s11_{index} = $&s11_{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def expected() -> list[str]:
    return ["centre", "s21"] + [f"s11_{index}" for index in range(POINTS)]


def finite(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _number(printed: dict, name: str) -> float:
    if name not in printed:
        raise SteeringError(f"ngspice printed no {name}")
    if not finite(printed[name]):
        raise SteeringError(f"{name} = {printed[name]!r} is not a finite number")
    return float(printed[name])


def read_mode(printed: dict) -> tuple[float, float]:
    """S21 at 2.44 GHz and the worst S11 over the band (dB) from one run's printed figures."""
    centre = _number(printed, "centre")
    if abs(centre - CENTRE) > 1e3:
        raise SteeringError(f"the sweep's point {CENTRE_INDEX} is {centre:g} Hz, not {CENTRE:g} Hz")
    return _number(printed, "s21"), max(_number(printed, f"s11_{index}") for index in range(POINTS))


def figures(by_mode: dict) -> dict:
    """Every figure of one corner from {mode: (s21, worst s11)}."""
    missing = [mode for mode in MODES if mode not in by_mode]
    if missing:
        raise SteeringError(f"no run for the modes {', '.join(missing)}")
    s21 = {mode: by_mode[mode][0] for mode in MODES}
    found = {f"s21_{mode}": s21[mode] for mode in MODES}
    found["step_hg_mg"] = s21["hg"] - s21["mg"]
    found["step_mg_lg"] = s21["mg"] - s21["lg"]
    found.update({f"s11_{mode}": by_mode[mode][1] for mode in MODES})
    return found


# Bounds

def threshold(name: str) -> float:
    for key, value in THRESHOLDS.items():
        if name.startswith(key):
            return value
    raise SteeringError(f"no threshold for the figure {name!r}")


def excess(reference: dict, changed: dict) -> tuple[float, str]:
    """The largest change against the ideal case as a fraction of its threshold, and the figure it is."""
    worst, which = -1.0, None
    for name in FIGURES:
        for where, source in (("ideal", reference), ("changed", changed)):
            value = source.get(name)
            if not finite(value):
                raise SteeringError(f"{name} of the {where} case is {value!r}, not a finite number")
        ratio = abs(changed[name] - reference[name]) / threshold(name)
        if ratio > worst:
            worst, which = ratio, name
    return worst, which


def bound(points: list[tuple[float, float]]) -> float:
    """The largest |Z| whose worst fraction of the threshold stays at or below 1, from (|Z|, fraction) pairs.

    The points are taken from the least |Z| up to the first that fails, and the bound is where the fraction
    crosses 1 between that point and the one before, on a logarithmic |Z|.
    """
    if len(points) < 2:
        raise SteeringError(f"{len(points)} swept points; at least two are needed")
    for magnitude, fraction in points:
        if not (finite(magnitude) and magnitude > 0 and finite(fraction) and fraction >= 0):
            raise SteeringError(f"the swept point ({magnitude!r}, {fraction!r}) is not a positive |Z| and fraction")
    ordered = sorted(points)
    if ordered[0][1] > 1:
        raise SteeringError(f"even {ordered[0][0]:.4g} ohm moves a figure past its threshold; sweep lower")
    for (low, below), (high, above) in zip(ordered, ordered[1:]):
        if above > 1:
            share = (1 - below) / (above - below)
            return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
    raise SteeringError(f"up to {ordered[-1][0]:.4g} ohm every figure stays inside its threshold; sweep higher")


def least(bounds: dict) -> tuple[str, float]:
    """The corner with the least bound, and the bound."""
    if not bounds:
        raise SteeringError("no corners to take the least bound from")
    name = min(bounds, key=bounds.get)
    return name, bounds[name]


# Study

@dataclass(frozen=True)
class Sweep:
    kind: str
    capacitances: tuple
    # {corner name: figures} of the ideal case, and {(corner name, capacitance): figures}
    ideal: dict
    changed: dict

    def points(self, corner: Corner) -> list[tuple[float, float, str]]:
        """(|Z|, fraction of the threshold, figure) at each swept capacitance, from the least |Z|."""
        found = []
        for capacitance in self.capacitances:
            fraction, figure = excess(self.ideal[corner.name], self.changed[corner.name, capacitance])
            found.append((impedance(self.kind, capacitance, corner), fraction, figure))
        return sorted(found)

    def bound(self, corner: Corner) -> tuple[float, str]:
        """The corner's tolerated |Z|, and the figure that first goes past its threshold."""
        points = self.points(corner)
        limit = bound([point[:2] for point in points])
        return limit, next(figure for magnitude, fraction, figure in points if fraction > 1)


def run(values: Values, law, design_current: float, chosen: list[Corner], folder: Path) -> tuple[dict, dict]:
    """{kind: Sweep}, and {corner name: figures} with the chosen parts on both gates and VDD.

    One ngspice run a corner, mode and case, the ideal case once a corner and mode.
    """
    from . import ngspice

    folder = Path(folder).resolve()
    models = write_models(values, folder)
    sweeps = (("gate", GATE_SWEEP), ("supply", SUPPLY_SWEEP))
    cases = {}
    for corner in chosen:
        gate = law.gate_voltage(corner.name, design_current)
        for mode in MODES:
            cases[corner.name, mode, "ideal", 0] = deck(values, corner, gate, mode, models)
            cases[corner.name, mode, "chosen", 0] = deck(values, corner, gate, mode, models,
                                                         (STEERING_CAPACITANCE, FEED_RESISTANCE), VDD_DECOUPLING)
            for capacitance in GATE_SWEEP:
                cases[corner.name, mode, "gate", capacitance] = deck(values, corner, gate, mode, models,
                                                                     gates=(capacitance, SWEEP_FEED))
            for capacitance in SUPPLY_SWEEP:
                cases[corner.name, mode, "supply", capacitance] = deck(values, corner, gate, mode, models,
                                                                       supply=capacitance)
    keys = {f"{corner}_{mode}_{kind}_{capacitance * 1e12:.4g}pF": (corner, mode, kind, capacitance)
            for corner, mode, kind, capacitance in cases}
    printed = ngspice.run_many({name: cases[key] for name, key in keys.items()}, folder, expect=expected())
    measured = {}
    for name, (corner, mode, kind, capacitance) in keys.items():
        measured.setdefault((corner, kind, capacitance), {})[mode] = read_mode(printed[name])
    ideal = {corner.name: figures(measured[corner.name, "ideal", 0]) for corner in chosen}
    found = {kind: Sweep(kind, sweep, ideal,
                         {(corner.name, capacitance): figures(measured[corner.name, kind, capacitance])
                          for corner in chosen for capacitance in sweep})
             for kind, sweep in sweeps}
    return found, {corner.name: figures(measured[corner.name, "chosen", 0]) for corner in chosen}


def chosen_impedances(worst_cap: Corner) -> dict:
    """|Z| at 2.44 GHz of the chosen parts at the corner of least MIM capacitance."""
    return {"gate": impedance("gate", STEERING_CAPACITANCE, worst_cap, FEED_RESISTANCE),
            "supply": impedance("supply", VDD_DECOUPLING, worst_cap)}


def time_constant(corner: Corner | None = None) -> float:
    """The feed's RC with the gate's MIM, at a corner or typical (s)."""
    if corner is None:
        return FEED_RESISTANCE * STEERING_CAPACITANCE
    return feed_at(FEED_RESISTANCE, corner) * STEERING_CAPACITANCE * corner.cap_scale


def largest_changes(ideal: dict, changed: dict) -> dict:
    """The largest change of S21, of a step and of S11 against the ideal case, sign kept (dB)."""
    found = {}
    for group in THRESHOLDS:
        names = [name for name in FIGURES if name.startswith(group)]
        changes = [changed[name] - ideal[name] for name in names]
        found[group] = max(changes, key=abs)
    return found


# Table

def _grid(header: list[str], rows: list[list[str]]) -> list[str]:
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return ["   " + text for text in [rule, line(header), rule] + [line(row) for row in rows] + [rule]]


def least_cap(chosen: list[Corner]) -> Corner:
    """The corner of least MIM capacitance, the first of equals."""
    if not chosen:
        raise SteeringError("no corners")
    return min(chosen, key=lambda corner: corner.cap_scale)


def parts(bounds: dict, worst_cap: Corner) -> list[dict]:
    """Each chosen part with its |Z| at the corner of least MIM capacitance against half the least bound."""
    impedances = chosen_impedances(worst_cap)
    found = []
    for kind, label, value in (("gate", "Steering gate MIM, each gate", STEERING_CAPACITANCE),
                               ("supply", "VDD decoupling MIM", VDD_DECOUPLING)):
        corner_name, limit = least(bounds[kind])
        found.append({"kind": kind, "label": label, "value": value, "impedance": impedances[kind],
                      "bound": limit, "corner": corner_name, "holds": impedances[kind] <= limit / 2})
    return found


def table_text(run_name: str, command: str, sweeps: dict, chosen_figures: dict, chosen: list[Corner]) -> str:
    """reStructuredText of the bounds at each corner, the chosen parts and what they move."""
    bounds = {kind: {corner.name: sweeps[kind].bound(corner) for corner in chosen} for kind in KINDS}
    lines = [f".. Generated by {command} ({run_name}); don't edit.", "",
             ".. table:: Tolerated impedance to ground at 2.44 GHz, and the figure that first leaves its threshold",
             ""]
    rows = [[corner.name] + [cell for kind in KINDS for cell in (f"{bounds[kind][corner.name][0]:.3g} ohm",
                                                                   bounds[kind][corner.name][1])]
            for corner in chosen]
    lines += _grid(["Corner", "Steering gate", "Figure", "VDD", "Figure"], rows)

    worst_cap = least_cap(chosen)
    plain = {kind: {name: value[0] for name, value in by_corner.items()} for kind, by_corner in bounds.items()}
    lines += ["", f".. table:: The chosen parts at {worst_cap.name} (cap {worst_cap.cap}) against half the least "
              "bound", ""]
    rows = []
    for part in parts(plain, worst_cap):
        rows.append([part["label"], f"{part['value'] * 1e12:g} pF", f"{part['value'] / MIM_DENSITY:.0f} um2",
                     f"{part['impedance']:.3g} ohm", f"{part['bound'] / 2:.3g} ohm ({part['corner']})",
                     "yes" if part["holds"] else "no"])
    rows.append(["Steering feed, rppd", f"{FEED_RESISTANCE / 1e3:g} kohm",
                 f"{FEED_SEGMENTS} strips of {FEED_WIDTH:g} um", "", "", ""])
    lines += _grid(["Part", "Value at typ", "Area", "Impedance", "Half the bound", "Holds"], rows)

    lines += ["", ".. table:: Largest change against the ideal gates and VDD with the chosen parts in place (dB)", ""]
    rows = []
    for corner in chosen:
        changes = largest_changes(sweeps["gate"].ideal[corner.name], chosen_figures[corner.name])
        rows.append([corner.name] + [f"{changes[group]:+.3f}" for group in THRESHOLDS])
    lines += _grid(["Corner", "S21", "Step", "Worst S11"], rows)
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lna.steering",
                                     description="the impedance that the steering gates and VDD tolerate")
    parser.add_argument("--table", default=None, help="write the reStructuredText table here")
    parser.add_argument("--work", default="build/steering", help="run folders")
    parser.add_argument("--corners", default=None, help="comma-separated corner names (default: every corner)")
    arguments = parser.parse_args(argv)
    from pairloom.base.units import ParameterError

    from . import bias, description
    from .ngspice import SpiceError

    try:
        found = description.load()
        chosen = corners()
        if arguments.corners:
            names = arguments.corners.split(",")
            unknown = [name for name in names if name not in {corner.name for corner in chosen}]
            if unknown:
                raise SteeringError(f"no corner named {', '.join(unknown)}")
            chosen = [corner for corner in chosen if corner.name in names]
        feed_resistor()
        sweeps, chosen_figures = run(found.values, bias.law(found.law), found.design_current, chosen,
                                     Path(arguments.work))
        for kind, label in (("gate", "steering gate"), ("supply", "VDD")):
            print(f"{label}: |Z| at 2.44 GHz and the largest change as a fraction of its threshold, each swept MIM")
            for corner in chosen:
                cells = ", ".join(f"{magnitude:.3g} ohm {fraction:.2f}" for magnitude, fraction, _
                                  in sweeps[kind].points(corner))
                print(f"  {corner.name}: {cells}")
        bounds = {kind: {corner.name: sweeps[kind].bound(corner) for corner in chosen} for kind in KINDS}
    except (SteeringError, SpiceError, ParameterError) as error:
        print(f"lna.steering: {error}", file=sys.stderr)
        return 1

    for corner in chosen:
        ideal = sweeps["gate"].ideal[corner.name]
        print(f"ideal gates and VDD, {corner.name}: " + ", ".join(f"{name} {ideal[name]:.3f}" for name in FIGURES))
    for kind, label in (("gate", "steering gate"), ("supply", "VDD")):
        for corner in chosen:
            limit, figure = bounds[kind][corner.name]
            print(f"{label} bound at {corner.name}: {limit:.4g} ohm, {figure} first")
    plain = {kind: {name: value[0] for name, value in by_corner.items()} for kind, by_corner in bounds.items()}
    print(f"steering_bound_ohm = {least(plain['gate'])[1]:.4g}")
    print(f"vdd_bound_ohm = {least(plain['supply'])[1]:.4g}")

    worst_cap = least_cap(chosen)
    for part in parts(plain, worst_cap):
        print(f"{part['label']}: {part['value'] * 1e12:g} pF, {part['impedance']:.3g} ohm at {worst_cap.name}, half "
              f"the bound {part['bound'] / 2:.3g} ohm ({part['corner']}): {'holds' if part['holds'] else 'misses'}")
    print(f"steering feed: {FEED_RESISTANCE / 1e3:g} kohm, time constant {time_constant() * 1e9:.3g} ns at typ, "
          f"{max(time_constant(corner) for corner in chosen) * 1e9:.3g} ns at most")
    for corner in chosen:
        changes = largest_changes(sweeps["gate"].ideal[corner.name], chosen_figures[corner.name])
        print(f"chosen parts at {corner.name}: largest change " + ", ".join(f"{group} {value:+.3f} dB"
                                                                           for group, value in changes.items()))
    if arguments.table:
        command = "python -m lna.steering --table " + arguments.table
        Path(arguments.table).write_text(table_text(f"run of {date.today().isoformat()}", command, sweeps,
                                                    chosen_figures, chosen))
        print(arguments.table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
