"""pairloom build: every cell's SPICE, GDS and LEF into build/."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import library
from .pcell import PCellError, PCellRunner
from .tech import KitError
from .units import ParameterError
from .writers import write_views


def build(arguments) -> int:
    out = Path(arguments.build)
    runner = PCellRunner(out / "pcells")
    chosen = [cell for cell in library.cells(runner) if not arguments.only or cell.name in arguments.only]
    unknown = set(arguments.only or []) - {cell.name for cell in chosen}
    if unknown:
        print(f"pairloom: no cell named {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    for cell in chosen:
        views = write_views(cell, out)
        print(f"{cell.name}: " + " ".join(str(path) for path in views.values()))
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="pairloom")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write every cell's views")
    command.add_argument("--build", default="build", help="output folder (default build)")
    command.add_argument("--only", nargs="*", help="cell names")
    command.set_defaults(run=build)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (ParameterError, KitError, PCellError) as error:
        print(f"pairloom: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
