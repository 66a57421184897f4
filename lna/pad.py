"""Capacitance of the bond pad and its ESD diodes at RFIN and RFOUT, between the lna cell and the board."""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

from pairloom.base.tech import kit_path
from pairloom.primitives.spiral_model import FRINGE

from .corners import Corner, corners
from .ngspice import SpiceError, run, run_many

FREQUENCY = 2.44e9


class PadError(ValueError):
    pass


# ESD protection
# The kit's IO cells guard each signal pad with a diode from IOVSS to the pad and one from the pad to IOVDD
# (sg13g2_DCNDiode and sg13g2_DCPDiode). Each is two fingers of 1.26 by 27.78 um, the area (70 um2) and
# perimeter (116.2 um) of diodevss_4kv and diodevdd_4kv. We take the 2 kV devices, which are one such finger,
# to halve the capacitance on the RF pads. As in the IO ring, the discharge then runs through a clamp between
# VDD and VSS (the RC-triggered sg13g2_Clamp_N43N43D4R of the IO library's supply pads).
DIODES = ("diodevdd_2kv", "diodevss_2kv")

# The ESD library has no process corners (cornerDIO.lib includes it unchanged in every section), so only the
# temperature and VDD move the diodes. ngspice is held to the model cards at their tnom, where level 1 gives
# area*cj0/(1 + V/vj)**m at a reverse bias V, because a garbled card can still run and give a wrong figure.
TNOM = 27.0
CARD_TOLERANCE = 0.02

# DC voltage of each pad. RFIN carries the gate bias of M1. RFOUT is DC-blocked on chip and sits at 0 V through
# the 50 ohm load off chip.
VOLTAGES = {"rfin": (0.40, 0.70), "rfout": (0.0, 0.0)}
NOMINAL = {"rfin": 0.55, "rfout": 0.0}
RFIN_POINTS = (0.40, 0.55, 0.70)
POINTS = (0.0,) + RFIN_POINTS

# Bond pad
# A square of the side of the kit's bondpad model (size=80u) on TopMetal2 alone. TopMetal1 is not stacked,
# because the bond is made on the 3 um TopMetal2, none of the kit's Pad rules asks for metal under it, and a
# TopMetal1 plate would raise the area term from 34 fF to 59 fF. The kit's pad generators add a ring of the
# lower metals under the rim by default, which this pad leaves out.
PAD_SIDE = 80.0  # um

# SG13G2 Process Specification, section 2.17, aF/um2 as (min, target, max), from TopMetal2 down to the substrate
STACK = {
    "CATOPMET2": (10.0, 13.0, 16.0),
    "CATOPMET1": (36.0, 42.5, 49.0),
    "CAMET4/5": (54.0, 68.0, 82.0),
    "CAMET3/4": (54.0, 68.0, 82.0),
    "CAMET2/3": (54.0, 68.0, 82.0),
    "CAMET1/2": (54.0, 68.0, 82.0),
    "CAMET1SUB": (31.0, 37.0, 43.0),
}
SPREAD = ("min", "target", "max")


def stack_capacitance(spread: str = "target") -> float:
    """Area capacitance of TopMetal2 to the substrate with no metal under it, in F/m2: the layers in series."""
    if spread not in SPREAD:
        raise PadError(f"spread {spread!r} is not one of {', '.join(SPREAD)}")
    column = SPREAD.index(spread)
    series = 1 / sum(1 / values[column] for values in STACK.values())
    return series * 1e-6


def pad_capacitance(spread: str = "target") -> float:
    """The pad's area term, and its fringe from the kit's Magic extraction rules, in F.

    The fringe has no minimum or maximum in the kit, so it is the same at every spread.
    """
    area = stack_capacitance(spread) * (PAD_SIDE * 1e-6) ** 2
    return area + 4 * PAD_SIDE * FRINGE["TopMetal2"]


def deck(where: Corner, voltages, diodes=DIODES) -> str:
    """Both diodes on each pad voltage, VDD and VSS AC-grounded, one AC point at 2.44 GHz."""
    for voltage in voltages:
        if not 0 <= voltage <= where.vdd:
            raise PadError(f"pad voltage {voltage:g} V is outside 0 to VDD ({where.vdd:g} V) at {where.name}")
    omega = 2 * math.pi * FREQUENCY
    lines = ["* ESD diodes of one pad, written by lna.pad", where.header().rstrip(), "Vdd vdd 0 {vdd}"]
    for index, voltage in enumerate(voltages):
        lines.append(f"Vpad{index} pad{index} 0 {voltage:g} ac 1")
        lines += [f"X{name}_{index} vdd pad{index} 0 {name}" for name in diodes]
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index in range(len(voltages)):
        lines += [f"let c{index} = imag(-i(vpad{index})) / {omega:.10g}", f'echo "c{index} = $&c{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _capacitances(figures: dict, count: int) -> list[float]:
    values = [figures[f"c{index}"] for index in range(count)]
    if any(value <= 0 for value in values):
        raise SpiceError(f"a diode capacitance is not positive: {values}")
    return values


def diode_capacitance(where: Corner, voltage: float, diodes=DIODES) -> float:
    """Both diodes' capacitance at one pad voltage, in F, from ngspice."""
    return _capacitances(run(deck(where, [voltage], diodes), expect=["c0"]), 1)[0]


def measure(selected=None, folder: Path | None = None, diodes=DIODES) -> dict:
    """{corner name: {pad voltage: diode capacitance}} at every corner and at 0, 0.40, 0.55 and 0.70 V.

    Every corner reads the model cards, and a corner at their tnom is held to them.
    """
    unknown = sorted(set(selected or ()) - {item.name for item in corners()})
    if unknown:
        raise PadError(f"no corner named {', '.join(unknown)}")
    chosen = [item for item in corners() if selected is None or item.name in selected]
    decks = {item.name: deck(item, POINTS, diodes) for item in chosen}
    names = [f"c{index}" for index in range(len(POINTS))]
    results = run_many(decks, folder, expect=names)
    measured = {name: dict(zip(POINTS, _capacitances(figures, len(POINTS)))) for name, figures in results.items()}
    for item in chosen:
        cards = {point: card_capacitance(item.vdd, point, diodes) for point in POINTS}
        if item.temp == TNOM:
            check_cards(item.name, measured[item.name], cards)
    return measured


def check_cards(name: str, measured: dict, cards: dict) -> None:
    """Raise unless ngspice is within CARD_TOLERANCE of the model cards at every pad voltage."""
    for point, card in cards.items():
        value = measured[point]
        if abs(value / card - 1) > CARD_TOLERANCE:
            raise PadError(f"{name}: ngspice gives {value * 1e15:.2f} fF at {point:g} V, "
                           f"the model cards {card * 1e15:.2f} fF")


def library_path() -> Path:
    return kit_path() / "libs.tech" / "ngspice" / "models" / "sg13g2_esd.lib"


def _statements(path: Path) -> list[str]:
    try:
        text = path.read_text()
    except OSError as error:
        raise PadError(f"{path}: can't read it ({error.strerror})") from None
    found = []
    for line in text.lower().splitlines():
        line = line.strip()
        if line.startswith("+") and found:
            found[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            found.append(line)
    return found


def _assignments(text: str) -> dict:
    return dict(re.findall(r"(\w+)\s*=\s*([^\s()]+)", text))


def _number(path: Path, where: str, values: dict, *names) -> float:
    for name in names:
        if name in values:
            try:
                return float(values[name])
            except ValueError:
                raise PadError(f"{path}: {where} {name}={values[name]!r} is not a number") from None
    raise PadError(f"{path}: {where} has no {names[0]}")


def card_capacitance(vdd: float, voltage: float, diodes=DIODES, library: Path | None = None) -> float:
    """Both diodes' depletion capacitance at tnom from their subcircuits and model cards, in F."""
    if not 0 <= voltage <= vdd:
        raise PadError(f"pad voltage {voltage:g} V is outside 0 to VDD ({vdd:g} V)")
    path = Path(library) if library is not None else library_path()
    statements = _statements(path)
    models = {fields[1]: _assignments(statement) for statement in statements
              if (fields := statement.split()) and fields[0] == ".model" and len(fields) > 2}
    total = 0.0
    for name in diodes:
        start = next((index for index, statement in enumerate(statements)
                      if statement.split()[:2] == [".subckt", name.lower()]), None)
        if start is None:
            raise PadError(f"{path}: no subcircuit {name}")
        ports = statements[start].split()[2:5]
        if len(ports) != 3:
            raise PadError(f"{path}: {name} has not the three ports VDD, PAD and VSS")
        nodes = dict(zip(ports, (vdd, voltage, 0.0)))
        body = []
        for statement in statements[start + 1:]:
            if statement.startswith(".ends"):
                break
            if statement.startswith(".subckt"):
                raise PadError(f"{path}: {name} has no .ends")
            body.append(statement)
        else:
            raise PadError(f"{path}: {name} has no .ends")
        parameters = {}
        for statement in body:
            if statement.startswith(".param"):
                parameters.update(_assignments(statement))

        # a diode between VDD and VSS is AC-grounded at both ends
        junctions = [statement.split() for statement in body
                     if statement.startswith("d") and ports[1] in statement.split()[1:3]]
        if not junctions:
            raise PadError(f"{path}: {name} has no diode on its pad port")
        for anode, cathode, model, *rest in (fields[1:] for fields in junctions):
            if anode not in nodes or cathode not in nodes:
                raise PadError(f"{path}: a diode of {name} is not between its ports")
            if model not in models:
                raise PadError(f"{path}: {name} uses the model {model}, which the file doesn't hold")
            card, instance = models[model], _assignments(" ".join(rest))
            where = f"model {model}"
            defaults = {"level": "1", "tnom": str(TNOM)}
            if any(_number(path, where, {**defaults, **card}, key) != float(value) for key, value in defaults.items()):
                raise PadError(f"{path}: {where} is not a level-1 diode at tnom {TNOM:g} C")
            if any(_number(path, where, card, key) != 0 for key in ("cjsw", "cjp") if key in card):
                raise PadError(f"{path}: {where} has a sidewall capacitance, which the cards' sum leaves out")
            resolved = {key: parameters.get(value, value) for key, value in instance.items()}
            area = _number(path, f"{name} {model}", resolved, "area")
            multiplier = _number(path, f"{name} {model}", resolved, "m") if "m" in resolved else 1.0
            bias = nodes[cathode] - nodes[anode]
            total += (area * multiplier * _number(path, where, card, "cj0", "cjo", "cj")
                      / (1 + bias / _number(path, where, card, "vj")) ** _number(path, where, card, "m"))
    return total


def check_voltage(pad: str, voltage: float) -> None:
    if pad not in VOLTAGES:
        raise PadError(f"pad {pad!r} is not one of {', '.join(VOLTAGES)}")
    low, high = VOLTAGES[pad]
    if not low <= voltage <= high:
        allowed = f"{low:.2f} to {high:.2f} V" if low != high else f"exactly {low:g} V"
        raise PadError(f"{pad}: pad voltage {voltage:g} V is outside {allowed}")


def total_capacitance(pad: str, where: Corner, voltage: float, spread: str = "target") -> float:
    """Pad and both diodes at one pad, corner and pad voltage, in F."""
    check_voltage(pad, voltage)
    return pad_capacitance(spread) + diode_capacitance(where, voltage)


def figures(measured: dict | None = None) -> dict:
    """{pad: {"nominal", "min", "max"}} in F.

    The nominal value is at tt with the pad at its target area capacitance. The range spans every corner, the
    pad voltages of RFIN_POINTS at RFIN, and the pad at its minimum and maximum area capacitance.
    """
    measured = measure() if measured is None else measured
    missing = [item.name for item in corners() if item.name not in measured]
    if missing:
        raise PadError(f"the measurement lacks the corners {', '.join(missing)}")
    found = {}
    for pad, points in (("rfin", RFIN_POINTS), ("rfout", (0.0,))):
        try:
            diodes = [row[point] for row in measured.values() for point in points]
        except KeyError as point:
            raise PadError(f"the measurement has no figure at {point} V") from None
        found[pad] = {"nominal": measured["tt"][NOMINAL[pad]] + pad_capacitance("target"),
                      "min": min(diodes) + pad_capacitance("min"),
                      "max": max(diodes) + pad_capacitance("max")}
    return found


def table_text(measured: dict) -> str:
    pad = pad_capacitance("target")
    head = ["corner"] + [f"RFIN {point:.2f} V" for point in RFIN_POINTS] + ["RFOUT 0 V"]
    rows = [[name] + [f"{(row[point] + pad) * 1e15:.1f}" for point in RFIN_POINTS + (0.0,)]
            for name, row in measured.items()]
    widths = [max(len(line[column]) for line in [head] + rows) for column in range(len(head))]
    lines = ["  ".join(text.rjust(width) for text, width in zip(line, widths)) for line in [head] + rows]
    lines.append("")
    lines.append(f"pad {pad * 1e15:.1f} fF at target ({pad_capacitance('min') * 1e15:.1f} to "
                 f"{pad_capacitance('max') * 1e15:.1f} fF), capacitances in fF")
    for name, values in figures(measured).items():
        lines.append(f"{name.upper()}: {values['nominal'] * 1e15:.1f} fF nominal, "
                     f"{values['min'] * 1e15:.1f} to {values['max'] * 1e15:.1f} fF over corners")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lna.pad",
                                     description="pad and ESD diode capacitance at RFIN and RFOUT at every corner")
    parser.add_argument("--work", default=None, help="keep the run folders here")
    arguments = parser.parse_args(argv)
    try:
        measured = measure(folder=Path(arguments.work) if arguments.work else None)
    except (SpiceError, PadError) as error:
        print(f"lna.pad: {error}", file=sys.stderr)
        return 1
    print(table_text(measured), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
