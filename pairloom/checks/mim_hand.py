"""One MIM array's capacitance by hand from the kit's model coefficients, against the bench's figure at tt."""

from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

from ..base.tech import KitError, kit_path


class HandError(RuntimeError):
    """An input is missing or can't be read, so nothing can be compared."""


def models() -> Path:
    return kit_path() / "libs.tech" / "ngspice" / "models"


def area_coefficient(corner_file: Path, section: str = "cap_typ") -> float:
    """cap_carea (F/um2, as the model card uses it with w and l in um) in one .LIB section of cornerCAP.lib."""
    try:
        text = Path(corner_file).read_text()
    except OSError as error:
        raise HandError(f"{corner_file}: {error}") from None
    match = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL\s+{section}\s*$", text, flags=re.M | re.S | re.I)
    if not match:
        raise HandError(f"{corner_file}: no .LIB {section} section")
    value = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", match.group(1), flags=re.M | re.I)
    if not value:
        raise HandError(f"{corner_file}: {section} sets no cap_carea")
    return _number(value.group(1), f"{corner_file}: cap_carea")


def edge_coefficient(model_file: Path) -> float:
    """CJSW (F/um) of the cmim_core model card."""
    try:
        text = Path(model_file).read_text()
    except OSError as error:
        raise HandError(f"{model_file}: {error}") from None
    card = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", text, flags=re.M | re.I | re.S)
    if not card:
        raise HandError(f"{model_file}: no cmim_core model card")
    value = re.search(r"\bCJSW\s*=\s*([^\s)]+)", card.group(1), flags=re.I)
    if not value:
        raise HandError(f"{model_file}: cmim_core has no CJSW")
    return _number(value.group(1), f"{model_file}: CJSW")


def _number(text: str, where: str) -> float:
    """A plain number or a product of plain numbers, such as 0.9*1.5E-15."""
    try:
        value = math.prod(float(part) for part in text.split("*"))
    except ValueError:
        raise HandError(f"{where}: {text!r} is not a number") from None
    if not value > 0 or not math.isfinite(value):
        raise HandError(f"{where}: {text!r} is not a positive number")
    return value


def by_hand(units: int, width: float, length: float, area: float, edge: float) -> float:
    """Capacitance (fF) of `units` cap_cmim of width by length um: area and perimeter coefficients."""
    if units < 1 or not width > 0 or not length > 0:
        raise HandError(f"{units} units of {width} by {length} um is no array")
    return units * (area * width * length + edge * 2 * (width + length)) * 1e15


def bench_figure(report: Path, figure: str) -> float:
    try:
        data = json.loads(Path(report).read_text())
    except OSError as error:
        raise HandError(f"{report}: {error}") from None
    except ValueError as error:
        raise HandError(f"{report}: not JSON: {error}") from None
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict) or figure not in figures:
        raise HandError(f"{report}: no figure {figure}")
    value = figures[figure]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HandError(f"{report}: {figure} is {value!r}, not a number")
    return float(value)


def main(argv=None) -> int:
    """0 when the bench is within the tolerance of the hand figure, 1 when it is not, 2 when it can't be told."""
    parser = argparse.ArgumentParser(prog="python -m pairloom.checks.mim_hand")
    parser.add_argument("--report", type=Path, required=True, help="signoff's report.json")
    parser.add_argument("--figure", required=True, help="the bench's figure at tt, fF, as report.json names it")
    parser.add_argument("--units", type=int, required=True)
    parser.add_argument("--side", type=float, required=True, help="unit side, um")
    parser.add_argument("--tolerance", type=float, default=0.03)
    parser.add_argument("--models", type=Path, help="the kit's ngspice model folder")
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.models or models()
        area = area_coefficient(folder / "cornerCAP.lib")
        edge = edge_coefficient(folder / "capacitors_mod.lib")
        hand = by_hand(arguments.units, arguments.side, arguments.side, area, edge)
        bench = bench_figure(arguments.report, arguments.figure)
    except (HandError, KitError) as error:
        print(f"pairloom.checks.mim_hand: {error}", file=sys.stderr)
        return 2
    difference = bench / hand - 1
    verdict = "PASS" if abs(difference) <= arguments.tolerance else "FAIL"
    print(f"{verdict} {arguments.figure}: bench {bench:.4g} fF, by hand {hand:.4g} fF ({arguments.units} units of "
          f"{arguments.side:g} um, {area * 1e15:g} fF/um2 and {edge * 1e18:g} aF/um), {difference:+.2%} against "
          f"{arguments.tolerance:.0%}")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
