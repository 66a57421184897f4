"""Sensitivities of the LNA's gain, input-match frequency and input impedance, from equations and from ngspice.

The equations are those of the cascode LNA in "Sensitivity Analysis for Fault-analysis and Tolerance in RF
Front-end Circuitry", Sections 3.1 to 3.3, differentiated in closed form at the design point in MG-LP. Beside
each derivative stands a central finite difference of the same figure on the schematic-level circuit.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from pairloom.base.units import ParameterError
from pairloom.library import ld_spiral, ls_spiral
from pairloom.primitives.spiral_model import SpiralModel

from . import ngspice, schematic
from .circuit import CENTRE, Values, spiral_branches
from .corners import Corner, corner
from .device_data import FINGER_WIDTH, DeviceData, DeviceDataError, Finger, committed

MODE = "mg"
SOURCE_RESISTANCE = 50.0
LOAD_RESISTANCE = 50.0
COMMAND = "python -m lna.sensitivity --out doc/sensitivity.rst"
REFERENCE = '"Sensitivity Analysis for Fault-analysis and Tolerance in RF Front-end Circuitry" (T. Das, P. R. Mukund)'

# relative step of Lg, Ls, Cgs and M1's current (W steps by one finger)
STEP = 0.02
# largest ratio of analytic to ngspice sensitivity, either way, before a row is marked
FACTOR = 2.0
# gate-voltage step for the derivatives of the device data
DEVICE_STEP = 1e-3

# 10 MHz apart, with the centre at index 80
SWEEP_START = 1.64e9
SWEEP_STOP = 3.24e9
SWEEP_POINTS = 161
CENTRE_INDEX = 80

FIGURES = {"gain": ("dB", 1.0), "f_in": ("GHz", 1e9), "zin": ("ohm", 1.0)}
PARAMETERS = {"Lg": ("nH", 1e-9), "Ls": ("nH", 1e-9), "Cgs": ("fF", 1e-15), "W": ("um", 1e-6), "bias": ("mA", 1e-3)}
SYMBOLS = ("lg", "ls", "cgs", "gm", "cd")


class SensitivityError(RuntimeError):
    pass


# Equations

@dataclass(frozen=True)
class Inputs:
    """Inputs of the reference's equations in SI units: Cgs is the whole gate-to-source capacitance."""

    lg: float
    ls: float
    cgs: float
    gm: float
    ld: float
    rpar: float
    cd: float
    frequency: float = CENTRE
    rs: float = SOURCE_RESISTANCE

    @property
    def omega(self) -> float:
        return 2 * math.pi * self.frequency


def input_impedance(inputs: Inputs) -> complex:
    omega = inputs.omega
    return complex(inputs.gm * inputs.ls / inputs.cgs,
                   omega * (inputs.ls + inputs.lg) - 1 / (omega * inputs.cgs))


def match_frequency(inputs: Inputs) -> float:
    return 1 / (2 * math.pi * math.sqrt((inputs.lg + inputs.ls) * inputs.cgs))


def output_impedance(inputs: Inputs) -> complex:
    omega = inputs.omega
    return (1j * omega * inputs.ld + inputs.rpar) / (
        1 - omega ** 2 * inputs.ld * inputs.cd + 1j * omega * inputs.rpar * inputs.cd)


def voltage_gain(inputs: Inputs) -> complex:
    """Eq. 1: drain voltage over the source's EMF."""
    return inputs.gm * output_impedance(inputs) / (
        (inputs.rs + input_impedance(inputs)) * 1j * inputs.omega * inputs.cgs)


def noise_factor(inputs: Inputs, gd0: float, gamma: float, delta: float, correlation: float) -> float:
    """The reference's Section 3.4 noise factor of the matched stage, with chi_d and Q as it defines them.

    omega_0 is the input resonance and omega_T is gm over Cgs; `correlation` is the magnitude c of the gate and
    drain noise correlation.
    """
    for name, value in (("gd0", gd0), ("gamma", gamma), ("delta", delta)):
        if not value > 0:
            raise SensitivityError(f"{name}: {value!r} must be positive")
    omega_0 = 2 * math.pi * match_frequency(inputs)
    omega_t = inputs.gm / inputs.cgs
    quality = math.sqrt(inputs.lg + inputs.ls) / (2 * inputs.rs * math.sqrt(inputs.cgs))
    chi = inputs.gm / gd0 * math.sqrt(delta / (5 * gamma))
    return 1 + omega_0 * gamma * gd0 * (1 - 2 * correlation * chi + (4 * quality ** 2 + 1) * chi ** 2) / (
        2 * omega_t * inputs.gm * quality)


def figures(inputs: Inputs) -> dict:
    """Gain in dB, f_in in Hz and |Zin| in ohm."""
    return {"gain": 20 * math.log10(abs(voltage_gain(inputs))), "f_in": match_frequency(inputs),
            "zin": abs(input_impedance(inputs))}


def partials(inputs: Inputs) -> dict:
    """{figure: {symbol: derivative}} in closed form, gain in dB per SI unit."""
    omega = inputs.omega
    zin = input_impedance(inputs)
    rates = {"lg": 1j * omega,
             "ls": inputs.gm / inputs.cgs + 1j * omega,
             "cgs": -inputs.gm * inputs.ls / inputs.cgs ** 2 + 1j / (omega * inputs.cgs ** 2),
             "gm": inputs.ls / inputs.cgs + 0j,
             "cd": 0j}

    # d ln G, of which the real part is d ln |G|
    logarithm = {symbol: -rate / (inputs.rs + zin) for symbol, rate in rates.items()}
    logarithm["gm"] += 1 / inputs.gm
    logarithm["cgs"] -= 1 / inputs.cgs
    denominator = 1 - omega ** 2 * inputs.ld * inputs.cd + 1j * omega * inputs.rpar * inputs.cd
    logarithm["cd"] = -(-omega ** 2 * inputs.ld + 1j * omega * inputs.rpar) / denominator
    decibel = 20 / math.log(10)

    frequency = match_frequency(inputs)
    inductance = inputs.lg + inputs.ls
    return {"gain": {symbol: decibel * value.real for symbol, value in logarithm.items()},
            "f_in": {"lg": -frequency / (2 * inductance), "ls": -frequency / (2 * inductance),
                     "cgs": -frequency / (2 * inputs.cgs), "gm": 0.0, "cd": 0.0},
            "zin": {symbol: (zin.conjugate() * rate).real / abs(zin) for symbol, rate in rates.items()}}


# Design point

@dataclass(frozen=True)
class DesignPoint:
    values: Values
    gate_voltage: float
    corner: Corner
    data: DeviceData

    @property
    def finger(self) -> Finger:
        return self.data.at(self.gate_voltage)

    @property
    def current(self) -> float:
        """M1's drain current from the device data (A)."""
        return self.values.fingers_m1 * self.finger["cs.ids"]


def provisional() -> DesignPoint:
    """The provisional sizing that this study is developed with, at 15 uA a finger."""
    def model(spiral):
        return SpiralModel(spiral.width, spiral.spacing, spiral.diameter, spiral.turns)
    values = Values(30, 10, 11.23e-9, 40, 246e-15, 426e-15, 1.59e-12, 10e3, 100e-15, 100e-15, 10e-12,
                    model(ls_spiral()), model(ld_spiral()))
    data = committed()["tt"]
    return DesignPoint(values, data.vgs_for(15e-6), corner("tt"), data)


def described_point(path=None) -> DesignPoint:
    """The sized design of the LNA's description at tt, M1's gate at its bias law's voltage."""
    from . import bias, description

    found = description.load(path) if path else description.load()
    data = committed()["tt"]
    gate = bias.law(found.law).gate_voltage("tt", found.design_current)
    return DesignPoint(found.values, gate, corner("tt"), data)


def _spiral(model: SpiralModel, where: Corner) -> tuple[complex, complex]:
    try:
        sheets = where.params["rsh_tm1"], where.params["rsh_tm2"]
    except KeyError as missing:
        raise SensitivityError(f"corner {where.name} sets no {missing}") from None
    return spiral_branches(model, CENTRE, where.temp, *sheets)


def drain_admittance(values: Values, finger: Finger, where: Corner) -> complex:
    """Everything at the drain node but Ld's series branch: M2 and M3, Ld's shunt, the divider into 50 ohm."""
    omega = 2 * math.pi * CENTRE
    scale = where.cap_scale
    devices = sum(count * (finger[f"{role}.g_dd"] + 1j * omega * finger[f"{role}.c_dd"])
                  for role, count in (("cascode", values.fingers_m1), ("off_starved", values.fingers_m1p)))
    shunt = 1 / _spiral(values.ld, where)[1]
    lower = 1j * omega * (values.c2 * scale + values.cpad_out) + 1 / LOAD_RESISTANCE
    divider = 1 / (1 / (1j * omega * values.c1 * scale) + 1 / lower)
    return devices + shunt + divider


def equation_inputs(values: Values, finger: Finger, where: Corner) -> Inputs:
    """The equations' inputs at one gate voltage (see the method in the generated document)."""
    omega = 2 * math.pi * CENTRE
    cgs = (values.fingers_m1 * -finger["cs.c_gs"] + values.fingers_m1p * -finger["starved.c_gs"]
           + values.cex * where.cap_scale)
    series, shunt = _spiral(values.ls, where)
    ls = (1 / (1 / series + 1 / shunt)).imag / omega
    load = _spiral(values.ld, where)[0]
    return Inputs(lg=values.lg, ls=ls, cgs=cgs, gm=values.fingers_m1 * finger["cs.g_dg"], ld=load.imag / omega,
                  rpar=load.real, cd=drain_admittance(values, finger, where).imag / omega)


def input_rates(point: DesignPoint) -> dict:
    """{parameter: {symbol: rate}} for W (per m, at the held gate voltage) and bias (per A)."""
    finger = point.finger
    width = {"lg": 0.0, "ls": 0.0, "gm": finger["cs.g_dg"] / FINGER_WIDTH,
             "cgs": -finger["cs.c_gs"] / FINGER_WIDTH, "cd": finger["cascode.c_dd"] / FINGER_WIDTH}

    # the device data's slopes by a central difference in gate voltage, at M1's finger count
    try:
        low, high = (point.data.at(point.gate_voltage + sign * DEVICE_STEP) for sign in (-1, 1))
    except DeviceDataError as error:
        raise SensitivityError(f"the gate voltage is too near the table's edge: {error}") from None
    current = point.values.fingers_m1 * (high["cs.ids"] - low["cs.ids"])
    if not current > 0:
        raise SensitivityError("M1's current does not rise with its gate voltage")
    above, below = (equation_inputs(point.values, finger, point.corner) for finger in (high, low))
    bias = {symbol: (getattr(above, symbol) - getattr(below, symbol)) / current for symbol in SYMBOLS}
    return {"W": width, "bias": bias}


def analytic(point: DesignPoint) -> dict:
    """{(figure, parameter): sensitivity} in SI units per SI unit, gain in dB."""
    derivatives = partials(equation_inputs(point.values, point.finger, point.corner))
    rates = input_rates(point)
    found = {}
    for figure, by_symbol in derivatives.items():
        found[figure, "Lg"] = by_symbol["lg"]
        found[figure, "Ls"] = by_symbol["ls"]
        found[figure, "Cgs"] = by_symbol["cgs"]
        for parameter in ("W", "bias"):
            found[figure, parameter] = sum(by_symbol[symbol] * rates[parameter][symbol] for symbol in SYMBOLS)
    return found


# The same equations with the input pad

PAD_STEP = 1e-4


def padded_figures(inputs: Inputs, pad: float) -> dict:
    """Gain (dB), f_in (Hz) and |Zin| (ohm) with the pad's capacitance from the gate to ground, between Lg and
    the chip, and otherwise the reference's equations. f_in is where the reactance into Lg rises through zero."""
    def into(frequency):
        omega = 2 * math.pi * frequency
        chip = complex(inputs.gm * inputs.ls / inputs.cgs, omega * inputs.ls - 1 / (omega * inputs.cgs))
        node = 1 / (1 / chip + 1j * omega * pad)
        return chip, node, 1j * omega * inputs.lg + node

    chip, node, total = into(inputs.frequency)
    gate = node / (inputs.rs + total)
    gain = inputs.gm * gate / (chip * 1j * inputs.omega * inputs.cgs) * output_impedance(inputs)
    sweep = sweep_frequencies()
    return {"gain": 20 * math.log10(abs(gain)), "f_in": crossing(sweep, np.array([into(f)[2].imag for f in sweep])),
            "zin": abs(total)}


def padded(point: DesignPoint) -> dict:
    """{(figure, parameter): sensitivity} of the padded equations, by central differences of them."""
    inputs = equation_inputs(point.values, point.finger, point.corner)
    pad = point.values.cpad_in
    by_symbol = {}
    for symbol in SYMBOLS:
        step = getattr(inputs, symbol) * PAD_STEP
        if step == 0:
            raise SensitivityError(f"{symbol} is zero, so it has no relative step")
        above = padded_figures(replace(inputs, **{symbol: getattr(inputs, symbol) + step}), pad)
        below = padded_figures(replace(inputs, **{symbol: getattr(inputs, symbol) - step}), pad)
        by_symbol[symbol] = {figure: (above[figure] - below[figure]) / (2 * step) for figure in FIGURES}
    rates = input_rates(point)
    found = {}
    for figure in FIGURES:
        found[figure, "Lg"] = by_symbol["lg"][figure]
        found[figure, "Ls"] = by_symbol["ls"][figure]
        found[figure, "Cgs"] = by_symbol["cgs"][figure]
        for parameter in ("W", "bias"):
            found[figure, parameter] = sum(by_symbol[symbol][figure] * rates[parameter][symbol] for symbol in SYMBOLS)
    return found


# ngspice

def _replace_one(lines: list[str], start: str, old: str, new: str) -> list[str]:
    """Lines with `old` replaced by `new` in exactly one line that begins with `start`."""
    hits = [number for number, line in enumerate(lines) if line.startswith(start) and old in line]
    if len(hits) != 1:
        raise SensitivityError(f"the deck has {len(hits)} lines {start!r} holding {old!r}, not one")
    edited = list(lines)
    edited[hits[0]] = edited[hits[0]].replace(old, new, 1)
    return edited


def series_inductor(lines: list[str], parameter: str, value: float) -> list[str]:
    """An inductor in series with Lg (at its chip end) or with Ls (at its ground end)."""
    if parameter == "Lg":
        edited = _replace_one(lines, "Lg ", "Lg a lg_r ", "Lg a lg_sense ")
        return edited + [f"Lsense lg_sense lg_r {value:.9g}"]
    if parameter == "Ls":
        edited = _replace_one(lines, "Xls ", "Xls s 0 0 ", "Xls s ls_sense 0 ")
        return edited + [f"Lsense ls_sense 0 {value:.9g}"]
    raise SensitivityError(f"no series inductor for {parameter!r}")


def sweep_deck(values: Values, where: Corner, gate_voltage: float, models: Path, extra=None) -> str:
    """The circuit driven by a 1 V EMF through 50 ohm and loaded with 50 ohm, with an ammeter into Lg.

    `extra` (parameter, value) adds a series inductor to Lg or Ls, or a capacitor from gate to source.
    """
    body = schematic.circuit(values, where, gate_voltage, MODE)
    body = _replace_one(body, "Cblock ", "Cblock p1 a ", "Cblock p1 lg_in ")
    body += ["Vsense lg_in a dc 0"]
    if extra is not None:
        parameter, value = extra
        if parameter == "Cgs":
            body += [f"Csense rfin s {value:.9g}"]
        else:
            body = series_inductor(body, parameter, value)

    lines = [f"* LNA at schematic level, {MODE}, gain and the impedance into Lg", where.header(),
             f'.include "{models}"'] + body
    lines += ["", "* source EMF behind 50 ohm, 50 ohm load",
              "Vsource emf 0 dc 0 ac 1", f"Rsource emf p1 {SOURCE_RESISTANCE:g}", f"Rload rfout 0 {LOAD_RESISTANCE:g}",
              "", ".control", "set num_threads=1", "set numdgt=12", "op", "let idd = -i(vdd)", "print idd",
              f"ac lin {SWEEP_POINTS} {SWEEP_START:.9g} {SWEEP_STOP:.9g}",
              "let zin = v(a) / i(vsense)", "let gain = abs(v(out))",
              f"let centre = real(frequency[{CENTRE_INDEX}])", "print centre",
              f"let gain_centre = gain[{CENTRE_INDEX}]", "print gain_centre",
              f"let zin_centre = abs(zin[{CENTRE_INDEX}])", "print zin_centre",
              "let reactance = imag(zin)"]
    for index in range(SWEEP_POINTS):
        lines += [f"let x_{index} = reactance[{index}]", f"print x_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def expected_names() -> list[str]:
    return ["idd", "centre", "gain_centre", "zin_centre"] + [f"x_{index}" for index in range(SWEEP_POINTS)]


def sweep_frequencies() -> np.ndarray:
    return np.linspace(SWEEP_START, SWEEP_STOP, SWEEP_POINTS)


def crossing(frequencies: np.ndarray, reactance: np.ndarray, near: float = CENTRE) -> float:
    """Where the reactance rises through zero (the series resonance), nearest to `near`."""
    rising = [index for index in range(len(reactance) - 1) if reactance[index] < 0 <= reactance[index + 1]]
    if not rising:
        raise SensitivityError(f"the reactance into Lg does not rise through zero between "
                               f"{frequencies[0] / 1e9:g} and {frequencies[-1] / 1e9:g} GHz")
    spline = CubicSpline(frequencies, reactance)
    roots = [brentq(lambda f: float(spline(f)), frequencies[index], frequencies[index + 1], xtol=1.0)
             for index in rising]
    return min(roots, key=lambda root: abs(root - near))


def measured(printed: dict) -> dict:
    """Gain (dB), f_in (Hz), |Zin| (ohm) and M1's current (A) from one sweep deck's figures."""
    missing = [name for name in expected_names() if name not in printed]
    if missing:
        raise SensitivityError(f"the sweep printed no {', '.join(missing[:4])}")
    if not math.isclose(printed["centre"], CENTRE, rel_tol=1e-9):
        raise SensitivityError(f"the sweep's point {CENTRE_INDEX} is {printed['centre']:g} Hz, not the centre")
    if not printed["gain_centre"] > 0:
        raise SensitivityError("the drain voltage is zero")
    reactance = np.array([printed[f"x_{index}"] for index in range(SWEEP_POINTS)])
    return {"gain": 20 * math.log10(printed["gain_centre"]), "f_in": crossing(sweep_frequencies(), reactance),
            "zin": printed["zin_centre"], "current": printed["idd"]}


def variants(point: DesignPoint, models: Path, step: float = STEP, parameters=tuple(PARAMETERS)) -> tuple[dict, dict]:
    """Decks {key: deck} for the nominal and both sides of each parameter, and each side's parameter change."""
    values, where, gate = point.values, point.corner, point.gate_voltage
    inputs = equation_inputs(values, point.finger, where)
    nominals = {"Lg": inputs.lg, "Ls": inputs.ls, "Cgs": inputs.cgs}
    decks = {"nominal": sweep_deck(values, where, gate, models)}
    changes = {}
    for parameter in parameters:
        if parameter not in PARAMETERS:
            raise SensitivityError(f"no parameter {parameter!r}")
        for sign, side in ((1, "plus"), (-1, "minus")):
            key = f"{parameter}_{side}"
            if parameter in nominals:
                changes[key] = sign * step * nominals[parameter]
                decks[key] = sweep_deck(values, where, gate, models, (parameter, changes[key]))
            elif parameter == "W":
                changes[key] = sign * FINGER_WIDTH
                decks[key] = sweep_deck(replace(values, fingers_m1=values.fingers_m1 + sign), where, gate, models)
            else:
                # the bias change is the current that ngspice finds, so it is filled in from the runs
                changes[key] = None
                gate_voltage = point.data.vgs_for(point.finger["cs.ids"] * (1 + sign * step))
                decks[key] = sweep_deck(values, where, gate_voltage, models)
    return decks, changes


def central_difference(figure: str, parameter: str, plus: float, minus: float, change_plus: float,
                       change_minus: float) -> float:
    values = (plus, minus, change_plus, change_minus)
    if not all(math.isfinite(value) for value in values):
        raise SensitivityError(f"{figure} against {parameter}: a value of the difference is not finite")
    if change_plus == change_minus:
        raise SensitivityError(f"{figure} against {parameter}: the two steps are the same")
    if plus == minus:
        raise SensitivityError(f"{figure} against {parameter}: the step changes nothing")
    return (plus - minus) / (change_plus - change_minus)


def simulated(point: DesignPoint, folder: Path, step: float = STEP,
              parameters=tuple(PARAMETERS)) -> tuple[dict, dict]:
    """ngspice's sensitivities {(figure, parameter): value} and its nominal figures."""
    folder = Path(folder).resolve()
    models = schematic.write_models(point.values, folder)
    decks, changes = variants(point, models, step, parameters)
    printed = ngspice.run_many(decks, folder, expected_names())
    missing = [key for key in decks if key not in printed]
    if missing:
        raise SensitivityError(f"no result for {', '.join(missing)}")
    results = {key: measured(printed[key]) for key in decks}

    found = {}
    for parameter in parameters:
        plus, minus = results[f"{parameter}_plus"], results[f"{parameter}_minus"]
        if parameter == "bias":
            change_plus, change_minus = plus["current"], minus["current"]
        else:
            change_plus, change_minus = changes[f"{parameter}_plus"], changes[f"{parameter}_minus"]
        for figure in FIGURES:
            found[figure, parameter] = central_difference(figure, parameter, plus[figure], minus[figure],
                                                          change_plus, change_minus)
    return found, results["nominal"]


# Comparison

def judge(analytic_value: float, simulated_value: float, factor: float = FACTOR) -> str | None:
    """None when the signs agree and the magnitudes lie within `factor`, else the reason."""
    if not (math.isfinite(analytic_value) and math.isfinite(simulated_value)):
        raise SensitivityError("a sensitivity is not finite")
    if analytic_value == 0 or simulated_value == 0:
        return "one sensitivity is zero, so the signs cannot be compared"
    if (analytic_value > 0) != (simulated_value > 0):
        return "the signs differ"
    ratio = analytic_value / simulated_value
    if ratio > factor or ratio < 1 / factor:
        return f"the analytic value is {ratio:.3g} times ngspice's, outside 1/{factor:g} to {factor:g}"
    return None


@dataclass(frozen=True)
class Row:
    figure: str
    parameter: str
    analytic: float
    simulated: float
    # the same equations with the input pad, shown beside them and not judged
    with_pad: float = math.nan

    @property
    def unit(self) -> str:
        return f"{FIGURES[self.figure][0]}/{PARAMETERS[self.parameter][0]}"

    def shown(self, value: float) -> float:
        return value / FIGURES[self.figure][1] * PARAMETERS[self.parameter][1]

    @property
    def ratio(self) -> float:
        return self.analytic / self.simulated if self.simulated else math.inf

    @property
    def miss(self) -> str | None:
        return judge(self.analytic, self.simulated)

    def miss_line(self) -> str:
        return (f"miss:sensitivity:{self.figure}:{self.parameter}: {self.miss} (analytic "
                f"{self.shown(self.analytic):+.4g} {self.unit}, ngspice {self.shown(self.simulated):+.4g} {self.unit})")


def rows(analytic_values: dict, simulated_values: dict, padded_values: dict | None = None) -> list[Row]:
    found = []
    for figure in FIGURES:
        for parameter in PARAMETERS:
            key = figure, parameter
            if key not in analytic_values or key not in simulated_values:
                raise SensitivityError(f"no {figure} against {parameter} on one side")
            found.append(Row(figure, parameter, analytic_values[key], simulated_values[key],
                             (padded_values or {}).get(key, math.nan)))
    return found


def miss_lines(found: list[Row]) -> list[str]:
    return [row.miss_line() for row in found if row.miss]


# Document

def _table(header: list[str], body: list[list[str]]) -> list[str]:
    widths = [max(len(cell) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(cells) for cells in body] + [rule]


def _geometry(model: SpiralModel) -> str:
    width, spacing, diameter = (getattr(model, name).to("um").magnitude for name in ("width", "spacing", "diameter"))
    return f"w {width:g} um, s {spacing:g} um, d {diameter:g} um, {model.turns} turns"


def document(point: DesignPoint, found: list[Row], nominal: dict, label: str) -> str:
    """The generated page; `label` says where the design point comes from."""
    values, where = point.values, point.corner
    inputs = equation_inputs(values, point.finger, where)
    equation = figures(inputs)
    drain = drain_admittance(values, point.finger, where)
    cex = values.cex * where.cap_scale
    m1 = values.fingers_m1 * -point.finger["cs.c_gs"]
    m1p = values.fingers_m1p * -point.finger["starved.c_gs"]
    half = STEP * 100

    text = [f".. Generated by {COMMAND}; don't edit.", "",
            "LNA sensitivity", "===============", "",
            "The LNA is the inductively degenerated cascode with M1 under M2 and the parallel M1' with its steering "
            "cascodes M3 and M4. We study it in MG-LP, where M1' is starved, at the corner "
            f"{where.name} and at the design point given at the end. The gain, the input-match frequency f_in and "
            f"the input impedance |Zin| are taken from the equations of {REFERENCE}, Sections 3.1 to 3.3, and "
            "their sensitivities to Lg, Ls, Cgs, the width W of M1 and M1's current are set beside central "
            "finite differences of the same figures in ngspice on the schematic-level circuit.",
            "",
            "Method", "------", "",
            "The derivatives of the equations against Lg, Ls, Cgs, gm and C_D are written in closed form. W and "
            "the bias enter through gm, Cgs and C_D by the chain rule. At the gate voltage that the bias mirror "
            "holds, gm and Cgs grow in proportion to M1's fingers, and C_D with M2's, which has as many fingers "
            "as M1. Against the current, the slopes of gm, Cgs and C_D come from the device data by a central "
            f"difference of {DEVICE_STEP * 1e3:g} mV in gate voltage, which is the only numerical derivative in "
            "the analytic column.",
            "",
            "The equations take their inputs from the device data at the design point's gate voltage and from "
            "the spiral model at 2.44 GHz and the corner's temperature. gm is Re(Y_dg) of M1's fingers. Cgs is "
            "the gate-to-source capacitance, -Im(Y_gs)/omega from the admittance matrix, of M1's fingers and "
            "of the starved M1' fingers, whose gates and sources are M1's, plus Cex. We take Y_gs rather than "
            "the whole gate capacitance Im(Y_gg)/omega, because the rest of it goes to the drain and the bulk. "
            "Cex lies in parallel with the transistors' Cgs, so the equations see the sum. The gate's "
            "capacitance to the drain and the bulk, the pad, Rb, Lg's resistance and the DC block are not in "
            "the equations. Ls is the inductance of the Ls spiral "
            "with its shunt elements and its far end grounded. L_D and R_par are the inductance and the "
            "resistance of Ld's series branch. C_D is Im(Y)/omega of everything at the drain node other "
            "than that branch: the drains of M2 and M3, Ld's shunt elements at that end, and C1 in series "
            "with C2 and the output pad into 50 ohm. Eq. 1 has no place for the real part of that admittance "
            f"({drain.real * 1e3:.3g} mS here, from the load seen through the divider, Ld's substrate loss and "
            "M2's output conductance), so the analytic gain is higher than ngspice's. We compare the gain in dB, so that a constant factor on either side "
            "cancels in its sensitivities.",
            "",
            "Each ngspice deck runs one AC sweep of the circuit, driven by a 1 V EMF behind 50 ohm and loaded "
            "with 50 ohm. The gain is |v(out)| over the EMF at 2.44 GHz, in dB. |Zin| is the impedance looking "
            "into Lg (Lg and its series resistance, and the chip behind them) at 2.44 GHz, from a zero-volt "
            "source between the DC block and Lg. f_in is the frequency at which the reactance into Lg rises "
            "through zero, nearest 2.44 GHz, from a 10 MHz sweep and a cubic spline through it.",
            "",
            f"Each step is central, plus and minus {half:g} percent of the equation's value. Lg and Ls are "
            "stepped by an inductor in series with each (at Lg's chip end and at Ls's ground end), so their "
            "series resistances stay. Cgs is stepped by a capacitor from gate to source. W is stepped by one "
            f"finger of M1 either side, {FINGER_WIDTH * 1e6:g} um, and M2 follows. The bias is stepped by the gate "
            f"voltage that changes the device data's current by {half:g} percent, and the ngspice sensitivity is "
            "taken against the current from VDD that ngspice finds at each step. A step that changes nothing "
            "stops the run.",
            "",
            f"A row is marked when the signs differ or when the magnitudes differ by more than a factor of "
            f"{FACTOR:g} either way (the ratio in the table is the analytic value over ngspice's). The equations leave out parts that move the figures by tens of percent (the "
            "pad, the gate's other capacitances, the load), so a closer agreement is not to be expected. Beyond "
            f"a factor of {FACTOR:g} the equation no longer ranks the parameter's effect, which is what the "
            "reference's tables are for. A marked row stays in the table.",
            "",
            "The last two columns repeat the analytic sensitivities with one part added to the same equations: the "
            "input pad's capacitance from the gate to ground, between Lg and the chip. The gain then divides the "
            "source's EMF between the source, Lg and the pad in parallel with the chip, and f_in is where the "
            "reactance into Lg rises through zero. Their derivatives are central differences of the equations, "
            f"{PAD_STEP:g} of each input either side. These columns are not judged; they show how much of the "
            "difference the pad alone accounts for.",
            "",
            "Sensitivities", "-------------", ""]
    body = []
    for row in found:
        body.append([row.figure, row.parameter, f"{row.shown(row.analytic):.4g} {row.unit}",
                     f"{row.shown(row.simulated):.4g} {row.unit}", f"{row.ratio:.3g}",
                     "miss" if row.miss else "ok", f"{row.shown(row.with_pad):.4g}",
                     f"{row.with_pad / row.simulated:.3g}" if row.simulated else "inf"])
    text += _table(["Figure", "Parameter", "Analytic", "ngspice", "Ratio", "Judged", "With the pad",
                    "Its ratio"], body)
    marked = [row for row in found if row.miss]
    if marked:
        text += ["", "The marked rows and their reasons:", ""]
        text += [f"- {row.figure} against {row.parameter}: {row.miss}." for row in marked]

    text += ["", "Design point", "------------", "",
             f"The study ran at this design point, {label}.", ""]
    parts = [["M1, M1'", f"{values.fingers_m1}, {values.fingers_m1p} fingers of 1.4/0.13 um"],
             ["Gate voltage", f"{point.gate_voltage * 1e3:.2f} mV ({point.current * 1e6:.1f} uA in M1)"],
             ["Corner, mode", f"{where.name}, {MODE}"],
             ["Lg", f"{values.lg * 1e9:.4g} nH, Q {values.lg_q:g}"],
             ["Cex", f"{values.cex * 1e15:.4g} fF"],
             ["C1, C2", f"{values.c1 * 1e15:.4g} fF, {values.c2 * 1e15:.4g} fF"],
             ["Rb", f"{values.rb / 1e3:.4g} kohm"],
             ["Pads in, out", f"{values.cpad_in * 1e15:.4g} fF, {values.cpad_out * 1e15:.4g} fF"],
             ["DC block", f"{values.cblock * 1e12:.4g} pF"],
             ["Ls spiral", _geometry(values.ls)],
             ["Ld spiral", _geometry(values.ld)]]
    text += _table(["Part", "Value"], parts)
    text += ["", "The equations' inputs there, and the figures from both sides:", ""]
    inputs_rows = [["gm", f"{inputs.gm * 1e3:.4g} mS"],
                   ["Cgs", f"{inputs.cgs * 1e15:.4g} fF (M1 {m1 * 1e15:.4g}, M1' {m1p * 1e15:.4g}, "
                           f"Cex {cex * 1e15:.4g})"],
                   ["Ls", f"{inputs.ls * 1e9:.4g} nH"],
                   ["L_D, R_par", f"{inputs.ld * 1e9:.4g} nH, {inputs.rpar:.4g} ohm"],
                   ["C_D", f"{inputs.cd * 1e15:.4g} fF"]]
    text += _table(["Input", "Value"], inputs_rows)
    text += [""]
    compared = [["gain", f"{equation['gain']:.3f} dB", f"{nominal['gain']:.3f} dB"],
                ["f_in", f"{equation['f_in'] / 1e9:.4f} GHz", f"{nominal['f_in'] / 1e9:.4f} GHz"],
                ["zin", f"{equation['zin']:.2f} ohm", f"{nominal['zin']:.2f} ohm"],
                ["M1 current", f"{point.current * 1e6:.1f} uA", f"{nominal['current'] * 1e6:.1f} uA"]]
    text += _table(["Figure", "Equations", "ngspice"], compared)
    return "\n".join(text) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lna.sensitivity",
                                     description="analytic sensitivities of the LNA beside ngspice's")
    parser.add_argument("--out", required=True, help="document to write")
    parser.add_argument("--work", default="build/sensitivity", help="run folders")
    parser.add_argument("--description", default=None, help="the LNA's description (lna/description.toml)")
    arguments = parser.parse_args(argv)

    # two runs at once at most, beside the other jobs on the machine
    os.environ["PAIRLOOM_JOBS"] = str(min(ngspice.workers(), 2))
    try:
        point = described_point(arguments.description)
        simulated_values, nominal = simulated(point, Path(arguments.work))
        found = rows(analytic(point), simulated_values, padded(point))
        text = document(point, found, nominal, "the sized design of lna/description.toml")
    except (ngspice.SpiceError, SensitivityError, DeviceDataError, ParameterError) as error:
        print(f"lna.sensitivity: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(arguments.out)
    for line in miss_lines(found):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
