"""The current a finger of a one-finger copy of M1 that the gain row and the current rows allow at each corner."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from pairloom.base import generated

from . import bias, description, sizing
from .corners import Corner, corners
from .device_data import SUPPLY_ROWS, committed

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "primitives.toml"
BEGIN = "# rows of the copy-current window, written by python -m lna.window --rows; don't edit"
END = "# end of the rows of the copy-current window"
# currents a finger that the device table spans, A
SEARCH = (6e-6, 24e-6)
# rows are rounded inwards to this step, A
STEP = 0.01e-6
CELLS = {"cell": "bias_cell", "twin": "bias_twin"}


class WindowError(ValueError):
    pass


@dataclass(frozen=True)
class Window:
    corner: str
    least: float
    most: float
    # the copy's current that the sizing predicts from the bias law, at the corner's supply and at 1.2 V
    predicted: float
    predicted_supply_rows: float

    @property
    def least_row(self) -> float:
        """The least current rounded up to STEP, in uA."""
        return math.ceil(round(self.least / STEP, 6)) * STEP * 1e6

    @property
    def most_row(self) -> float:
        """The greatest current rounded down to STEP, in uA."""
        return math.floor(round(self.most / STEP, 6)) * STEP * 1e6


class CopyCurrent:
    """A bias law that holds the copy of M1 at a given current a finger; the bias cell's own branches draw
    what the chosen law draws at its design current."""

    name = "copy"

    def __init__(self, data: dict, law, design_current: float):
        self.data = data
        self.law = law
        self.design_current = design_current

    def gate_voltage(self, corner_name: str, current: float) -> float:
        return self.data[corner_name].vgs_for(current)

    def branch_current(self, corner_name: str, current: float) -> float:
        return self.law.branch_current(corner_name, self.design_current)


def crossing(function, what: str, corner_name: str) -> float:
    low, high = SEARCH
    at_low, at_high = function(low), function(high)
    if at_low * at_high > 0:
        raise WindowError(f"{corner_name}: {what} does not reach its limit between {low * 1e6:g} and "
                          f"{high * 1e6:g} uA a finger")
    return brentq(function, low, high, xtol=1e-11)


def window(found: description.Description, corner: Corner, data: dict, law, bounds: dict) -> Window:
    copy = CopyCurrent(data, law, found.design_current)
    values = found.values
    gain_limit = bounds["s21_mg"][0]
    idd_limits = (bounds["idd_mg"][1] * 1e-3, bounds["idd_hg"][1] * 1e-3)

    def gain(current):
        return sizing.predict(values, copy, current, corner, data).s21["mg"] - gain_limit

    def supply(current):
        currents = sizing.supply_currents(values, copy, current, corner, data)
        return max(currents["mg"] - idd_limits[0], currents["hg"] - idd_limits[1])

    least = crossing(gain, "the MG-LP gain", corner.name)
    most = crossing(supply, "the supply current", corner.name)
    if gain(least * 1.01) < 0 or supply(most * 0.99) > 0:
        raise WindowError(f"{corner.name}: the gain must rise and the supply current fall with the current")
    rows = corner if corner.vdd == SUPPLY_ROWS else corner.at_supply(SUPPLY_ROWS)
    def predicted(name):
        return data[name].current(law.gate_voltage(name, found.design_current))

    return Window(corner.name, least, most, predicted(corner.name), predicted(rows.name))


def windows(found=None, data=None, law=None, bounds=None) -> list[Window]:
    found = found or description.load()
    data = data or committed()
    law = law or bias.law(found.law)
    bounds = bounds or sizing.limits()
    result = [window(found, corner, data, law, bounds) for corner in corners()]
    empty = [item.corner for item in result if item.least_row >= item.most_row]
    if empty:
        raise WindowError(f"no current a finger holds both the gain row and the current rows at {', '.join(empty)}")
    return result


# Rows of signoff/primitives.toml

def rows_text(found: list[Window]) -> str:
    lines = [BEGIN]
    for key, cell in CELLS.items():
        for item in found:
            lines += ["", "[[spec]]", f'name = "{key}_copy_least_{item.corner}"', f'cell = "{cell}"',
                      f'figure = "bias_dc.{key}_copy_ua"', f"min = {item.least_row:.2f}", 'unit = "uA"',
                      f'corners = ["{item.corner}"]',
                      'reason = "the least current for the gain row differs at each corner"',
                      f'about = "copy of M1 at {item.corner}, above the least current of the MG-LP gain row"']
            lines += ["", "[[spec]]", f'name = "{key}_copy_most_{item.corner}"', f'cell = "{cell}"',
                      f'figure = "bias_dc.{key}_copy_ua"', f"max = {item.most_row:.2f}", 'unit = "uA"',
                      "at = {vdd = 1.2}", f'corners = ["{item.corner}"]',
                      'reason = "the greatest current for the current rows differs at each corner"',
                      f'about = "copy of M1 at {item.corner} and 1.2 V, below the greatest current of the '
                      f'current rows"']
    return "\n".join(lines + ["", END]) + "\n"


def committed_rows(path: Path = CONFIG) -> str:
    return generated.committed(path, BEGIN, END, "window rows", WindowError)


def replace_rows(text: str, rows: str) -> str:
    return generated.replace(text, BEGIN, END, rows, "window rows", WindowError, holder="configuration")


def table_text(found: list[Window]) -> str:
    lines = [".. Generated by python -m lna.window from the description, the device data and the bias law; "
             "don't edit.", "", ".. list-table:: Current a finger of a one-finger copy of M1 (uA)",
             "   :header-rows: 1", "",
             "   * - Corner", "     - Least (gain row)", "     - Predicted", "     - Predicted at 1.2 V",
             "     - Greatest at 1.2 V (current rows)"]
    for item in found:
        lines += [f"   * - {item.corner}", f"     - {item.least_row:.2f}", f"     - {item.predicted * 1e6:.2f}",
                  f"     - {item.predicted_supply_rows * 1e6:.2f}", f"     - {item.most_row:.2f}"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lna.window",
                                     description="the copy-current window of the bias cell at each corner")
    parser.add_argument("--table", help="write the reStructuredText table here")
    parser.add_argument("--rows", action="store_true", help="rewrite the window rows of signoff/primitives.toml")
    arguments = parser.parse_args(argv)
    try:
        found = windows()
        if arguments.rows:
            CONFIG.write_text(replace_rows(CONFIG.read_text(), rows_text(found)))
    except (WindowError, sizing.SizingError, bias.BiasError) as error:
        print(f"lna.window: {error}", file=sys.stderr)
        return 1
    text = table_text(found)
    if arguments.table:
        Path(arguments.table).write_text(text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
