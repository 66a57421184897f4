"""pairloom build: every cell's SPICE, GDS and LEF into build/."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import library
from .base.pcell import PCellError, PCellRunner
from .base.tech import KitError
from .base.units import ParameterError
from .base.writers import atomic_write, write_views
from .checks import layout_check
from .primitives import spiral_model


def chosen_cells(arguments, schematic_only: tuple = ()) -> list:
    """The library's cells, or those named by --only; an unknown name is an error."""
    cells = library.cells(PCellRunner(Path(arguments.build) / "pcells"))
    chosen = [cell for cell in cells if not arguments.only or cell.name in arguments.only]
    unknown = set(arguments.only or []) - {cell.name for cell in chosen} - set(schematic_only)
    if unknown:
        raise ParameterError(f"--only: no cell named {', '.join(sorted(unknown))}")
    return chosen


def build(arguments) -> int:
    out = Path(arguments.build)
    for cell in chosen_cells(arguments, schematic_only=("lna",)):
        views = write_views(cell, out)
        print(f"{cell.name}: " + " ".join(str(path) for path in views.values()))
    # the lna has a schematic only, until it is laid out
    if not arguments.only or "lna" in arguments.only:
        path = out / "spice" / "lna.spice"
        atomic_write(path, library.lna_cell().spice().encode())
        print(f"lna: {path}")
    return 0


def extract_cells(arguments) -> int:
    from .checks import extract

    out = Path(arguments.build)
    for cell in chosen_cells(arguments):
        target = out / "extracted" / f"{cell.name}.spice"
        reason = cell.without_own_extraction()
        if reason:
            target.unlink(missing_ok=True)
            print(f"{cell.name}: not extracted by KLayout-PEX, {reason}")
            continue
        try:
            extract.extract(out / "gds" / f"{cell.name}.gds", cell.name, cell.port_names(), target,
                            cell.outside_elements(), floating_nets=cell.floating_nets(),
                            inner_nets=cell.inner_nets())
            text = target.read_text()
            missing = [net for net in cell.resistive_nets() if not extract.has_resistor(text, net)]
        except (extract.ExtractionError, OSError) as error:
            print(f"pairloom: {cell.name}: {error}", file=sys.stderr)
            return 1
        if missing:
            print(f"pairloom: {cell.name}: no wiring resistance on {', '.join(missing)} in {target}", file=sys.stderr)
            return 1
        print(f"{cell.name}: {target}")
    return 0


def kit_lvs_cells(arguments) -> int:
    """The kit's own LVS, standing in where signoff's lvs can't take the isolbox."""
    from .checks import kit_lvs

    out = Path(arguments.build)
    status = 0
    for cell in library.cells(PCellRunner(out / "pcells")):
        if not any(" isolbox " in line for line in cell.devices()):
            continue
        try:
            result = kit_lvs.run_kit_lvs(out / "gds" / f"{cell.name}.gds", out / "spice" / f"{cell.name}.spice",
                                         cell.name, cell.shorted_dummies(), out / "kit_lvs" / cell.name)
        except kit_lvs.KitLvsError as error:
            print(f"kit-lvs: ERROR {cell.name}: {error}", file=sys.stderr)
            return 2
        for change in result.deck.changes:
            print(f"kit-lvs: {cell.name}: change {change}")
        if result.matched:
            print(f"kit-lvs: PASS {cell.name}")
        else:
            for item in result.unmatched:
                print(f"kit-lvs: {cell.name}: unmatched {item}")
            print(f"kit-lvs: FAIL {cell.name}: the kit's netlists do not match")
            status = 1
    return status


def list_cells(arguments) -> int:
    print("\n".join(cell.name for cell in library.cells()))
    return 0


def check_layout(arguments) -> int:
    return layout_check.run(arguments, library.rules_for)


def write_spiral_model(arguments) -> int:
    text = spiral_model.library_text(library.spiral_models())
    atomic_write(Path(arguments.out), text.encode())
    print(arguments.out)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="pairloom")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write every cell's views")
    command.add_argument("--build", default="build", help="output folder (default build)")
    command.add_argument("--only", nargs="*", help="cell names")
    command.set_defaults(run=build)
    command = commands.add_parser("extract", help="KLayout-PEX netlists of every cell into build/extracted")
    command.add_argument("--build", default="build", help="folder of the views (default build)")
    command.add_argument("--only", nargs="*", help="cell names")
    command.set_defaults(run=extract_cells)
    command = commands.add_parser("kit-lvs", help="the kit's own LVS of every cell that holds an isolbox")
    command.add_argument("--build", default="build", help="folder of the views (default build)")
    command.set_defaults(run=kit_lvs_cells)
    command = commands.add_parser("cells", help="names of the cells that build writes")
    command.set_defaults(run=list_cells)
    command = commands.add_parser("check-layout", help="guard rings and common centroids of a cell's GDS")
    layout_check.add_arguments(command)
    command.set_defaults(run=check_layout)
    command = commands.add_parser("spiral-model", help="the spiral SPICE model for the library's spirals")
    command.add_argument("out", help="file to write, such as models/spiral.lib")
    command.set_defaults(run=write_spiral_model)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (ParameterError, KitError, PCellError) as error:
        print(f"pairloom: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
