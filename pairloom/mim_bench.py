"""The MIM cells' bench and their rows in signoff/primitives.toml, written from the library's arrays."""

from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import library
from .base import generated
from .base.units import ParameterError
from .cells.mim_cells import MimCell, SteeringCell
from .primitives.mim import CAP_CORNERS, array_inductance

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mim_ac.sp"
CONFIG = ROOT / "signoff" / "primitives.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
BEGIN = "# rows of the MIM cells, written by python -m pairloom.mim_bench --rows; don't edit"
END = "# end of the rows of the MIM cells"

FREQUENCY = 2.44e9
# top of the stability range
LOWEST_RESONANCE = 7.5
VALUE_TOLERANCE = 0.02
# sweep for the self-resonance, Hz; 1000 points a decade put the crossing within 0.05 percent
SWEEP = (1e8, 2e12, 1000)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Measured:
    """One capacitor of one cell: its ports, the two it sits between and its path inductance (H)."""

    cell: str
    ports: tuple[str, ...]
    device: str
    top: str
    bottom: str
    value: float
    inductance: float
    expected: dict

    @property
    def key(self) -> str:
        return f"{self.cell}_{self.device.lower()}"


def cap_corners(path: Path = LIMITS) -> dict[str, list[str]]:
    """The specification's corners, grouped by their cap corner."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    groups = {corner: [] for corner in CAP_CORNERS}
    for entry in data.get("corner", []):
        cap = entry.get("cap", "typ")
        if cap not in groups or "name" not in entry:
            raise BenchError(f"{path}: corner {entry.get('name')!r} has cap {cap!r}")
        groups[cap].append(entry["name"])
    if not any(groups.values()):
        raise BenchError(f"{path}: no corner")
    return {cap: names for cap, names in groups.items() if names}


def mim_cells(runner=None) -> list:
    return [cell for cell in library.cells(runner) if isinstance(cell, (MimCell, SteeringCell))]


def measured(cells) -> list[Measured]:
    found = []
    for cell in cells:
        array = cell.array
        for capacitor in array.capacitors:
            value = capacitor.value.to("fF").magnitude
            inductance = array_inductance(array, capacitor.device).to("H").magnitude
            expected = {cap: array.expected(capacitor.device, cap).to("fF").magnitude for cap in CAP_CORNERS}
            found.append(Measured(cell.name, tuple(cell.port_names()), capacitor.device, capacitor.top,
                                  capacitor.bottom, value, inductance, expected))
    return found


def steering_bound(path: Path | None = None) -> float:
    return library.described("decoupling", "steering_bound", "ohm", path)


def instance(item: Measured, tag: str, driven: str, series: float | None = None, current: bool = False) -> list[str]:
    """The cell with every port on its own node: `driven` from an AC source (through `series` H), the others
    held at 0 V by sources that measure their current."""
    nodes = {port: f"{item.key}_{tag}_{port.lower()}" for port in item.ports}
    lines = []
    for port, node in nodes.items():
        source = f"V{item.key}_{tag}_{port.lower()}"
        if port != driven:
            lines.append(f"{source} {node} 0 dc 0")
            continue
        feed = f"{node}_feed" if series else node
        lines.append(f"I{item.key}_{tag} 0 {feed} dc 0 ac 1" if current else f"{source} {feed} 0 dc 0 ac 1")
        if series:
            lines.append(f"L{item.key}_{tag} {feed} {node} {series:.4g}")
    cell = item.cell
    lines.append(f"X{item.key}_{tag} " + " ".join(nodes[port] for port in item.ports) + f" {cell}")
    return lines


def deck_text(items: list[Measured], steering: list[Measured]) -> str:
    lines = ["* MIM cells: each capacitor at 2.44 GHz, its self-resonance with its own path inductance, and the "
             "steering gate; written by python -m pairloom.mim_bench, don't edit",
             "* A capacitor's value is the current into its bottom port over the AC drive at its top, every other "
             "port at 0 V.",
             "* The series inductors are the arrays' own paths (pairloom.primitives.mim.array_inductance), which the "
             "extraction leaves out.", ""]
    for item in items:
        lines += [f"* {item.cell}: {item.device} from {item.top} to {item.bottom}"]
        lines += instance(item, "c", item.top)
        lines += instance(item, "r", item.top, item.inductance)
        lines.append("")
    for item in steering:
        lines += [f"* {item.cell}: impedance from {item.top} to VSS, the feed's far end at 0 V"]
        lines += instance(item, "z", item.top, item.inductance, current=True)
        lines.append("")

    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"let omega = 2 * 3.14159265358979 * {FREQUENCY:g}"]
    for item in items:
        probe = f"i(v{item.key}_c_{item.bottom.lower()})"
        lines += [f"let {item.key}_ff = imag({probe}) / omega * 1e15", f'echo "{item.key}_ff = ${item.key}_ff"']
    for item in steering:
        lines += [f"let {item.key}_ohm = abs(v({item.key}_z_{item.top.lower()}_feed))",
                  f'echo "{item.cell}_gate_ohm = ${item.key}_ohm"']
    start, stop, points = SWEEP
    lines += [f"ac dec {points} {start:g} {stop:g}"]
    for item in items:
        probe = f"i(v{item.key}_r_{item.bottom.lower()})"
        lines += [f"let {item.key}_b = imag({probe})", f"meas ac {item.key}_hz when {item.key}_b=0 fall=1",
                  f"let {item.key}_srf = {item.key}_hz / 1e9", f'echo "{item.key}_srf_ghz = ${item.key}_srf"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines).replace("$", "$&")


def row(name: str, cell: str, figure: str, about: str, low=None, high=None, unit=None, corners=None,
        reason=None) -> list[str]:
    lines = ["", "[[spec]]", f'name = "{name}"', f'cell = "{cell}"', f'figure = "mim_ac.{figure}"']
    if low is not None:
        lines.append(f"min = {low:.4g}")
    if high is not None:
        lines.append(f"max = {high:.4g}")
    if unit:
        lines.append(f'unit = "{unit}"')
    if corners:
        lines.append("corners = [" + ", ".join(f'"{corner}"' for corner in corners) + "]")
    lines.append(f'reason = "{reason or "a capacitor is passive, so its bench has no supply"}"')
    lines.append(f'about = "{about}"')
    return lines


def rows_text(items: list[Measured], steering: list[Measured], corners: dict, bound: float) -> str:
    lines = [BEGIN]
    for item in items:
        for cap, names in corners.items():
            nominal = item.expected[cap]
            lines += row(f"{item.key}_{cap}", item.cell, f"{item.key}_ff",
                         f"{item.device} of {item.cell} at 2.44 GHz, within 2 percent of {nominal:.4g} fF at cap {cap}",
                         nominal * (1 - VALUE_TOLERANCE), nominal * (1 + VALUE_TOLERANCE), "fF", names,
                         f"These are the corners with cap {cap}, whose MIM coefficient sets the limits. A capacitor "
                         "is passive, so its bench has no supply.")
        lines += row(f"{item.key}_resonance", item.cell, f"{item.key}_srf_ghz",
                     f"self-resonance of {item.device} of {item.cell} with its own path inductance",
                     low=LOWEST_RESONANCE, unit="GHz")
    for item in steering:
        lines += row(f"{item.cell}_gate", item.cell, f"{item.cell}_gate_ohm",
                     f"impedance of the steering gate to VSS at 2.44 GHz, below the {bound:.4g} ohm that M3 and "
                     "M4 tolerate", high=bound, unit="ohm")
    return "\n".join(lines + ["", END]) + "\n"


def committed_rows(path: Path = CONFIG) -> str:
    return generated.committed(path, BEGIN, END, "MIM rows", BenchError)


def replace_rows(text: str, rows: str) -> str:
    return generated.replace(text, BEGIN, END, rows, "MIM rows", BenchError, holder="configuration")


def written(runner=None) -> tuple[str, str]:
    """The deck and the rows, from the library as it stands."""
    cells = mim_cells(runner)
    items = measured(cells)
    steering = [item for item in items for cell in cells
                if isinstance(cell, SteeringCell) and item.cell == cell.name]
    return deck_text(items, steering), rows_text(items, steering, cap_corners(), steering_bound())


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pairloom.mim_bench")
    parser.add_argument("--deck", type=Path, help="write the bench here (benches/mim_ac.sp)")
    parser.add_argument("--rows", action="store_true", help="rewrite the MIM rows of signoff/primitives.toml")
    arguments = parser.parse_args(argv)
    try:
        deck, rows = written()
        if arguments.deck:
            arguments.deck.write_text(deck)
        if arguments.rows:
            CONFIG.write_text(replace_rows(CONFIG.read_text(), rows))
    except (BenchError, ParameterError) as error:
        print(f"pairloom.mim_bench: {error}", file=sys.stderr)
        return 1
    if not arguments.deck and not arguments.rows:
        print(deck + rows, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
