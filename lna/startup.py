"""Start-up time of the bias cell, read from the transient that benches/bias_startup.sp writes."""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

# A current counts as settled within this share of its value at the end of the run.
BAND = 0.02
# The run must go on this long after the ramp, so that the value at its end is a final value.
TAIL = 10e-6


class StartupError(ValueError):
    pass


def read_table(path: Path) -> dict:
    """{name: [values]} from wrdata's output with wr_vecnames and wr_singlescale set."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise StartupError(f"{path}: no such file") from None
    if not lines:
        raise StartupError(f"{path}: empty")
    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise StartupError(f"{path}: the first line is not a header of time and distinct vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise StartupError(f"{path}: line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StartupError(f"{path}: line {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise StartupError(f"{path}: line {number} holds a field that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 3:
        raise StartupError(f"{path}: {len(time)} time points are too few")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise StartupError(f"{path}: time does not rise at every point")
    return columns


def settling(time: list, current: list, ramp: float, least: float) -> tuple[float, float]:
    """Seconds after the ramp's end from which `current` stays within BAND of its value at the end of the run,
    and that value.

    A current that ends below `least` never started; it then counts as unsettled for the whole run after the
    ramp. Settling before the supply is complete counts as zero.
    """
    if not ramp > 0:
        raise StartupError(f"ramp {ramp!r} s is not positive")
    if time[-1] < ramp + TAIL:
        raise StartupError(f"the run ends at {time[-1]:.3g} s, less than {TAIL:.0e} s after the ramp's end at "
                           f"{ramp:.3g} s")
    final = current[-1]
    if final < least:
        return time[-1] - ramp, final
    outside = [index for index, value in enumerate(current) if abs(value - final) > BAND * final]
    if not outside:
        return 0.0, final
    # the first point of the band after the last point outside it
    return max(0.0, time[outside[-1] + 1] - ramp), final


def figures(columns: dict, ramps: dict, least: float) -> dict:
    """For each ramp group, the settling time (us) of its slowest current and each current's final value (uA).

    A group's currents are the columns named GROUP_SIGNAL.
    """
    found = {}
    for group, ramp in ramps.items():
        members = [name for name in columns if name.startswith(group + "_")]
        if not members:
            raise StartupError(f"no current of {group} in the table (columns {', '.join(columns)})")
        times = []
        for name in members:
            seconds, final = settling(columns["time"], columns[name], ramp, least)
            times.append(seconds)
            found[f"{name}_ua"] = final * 1e6
        found[f"{group}_us"] = max(times) * 1e6
    return found


def ramp_argument(text: str) -> tuple[str, float]:
    group, equals, value = text.partition("=")
    if not equals or not group.isidentifier():
        raise argparse.ArgumentTypeError(f"{text!r} is not GROUP=SECONDS")
    try:
        return group, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r}: {value!r} is not a number of seconds") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lna.startup",
                                     description="start-up times from the bias cell's start-up transient")
    parser.add_argument("table", nargs="?", help="wrdata output (default $SIGNOFF_DIR/startup.txt)")
    parser.add_argument("--ramp", type=ramp_argument, action="append", required=True,
                        help="a group of columns and its ramp time, such as cell_fast=10e-9")
    parser.add_argument("--least", type=float, required=True, help="least final current of a started cell (A)")
    arguments = parser.parse_args(argv)
    table = arguments.table
    if table is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("lna.startup: no table given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        table = Path(os.environ["SIGNOFF_DIR"]) / "startup.txt"
    try:
        if not arguments.least > 0:
            raise StartupError(f"--least {arguments.least!r} is not positive")
        found = figures(read_table(Path(table)), dict(arguments.ramp), arguments.least)
    except StartupError as error:
        print(f"lna.startup: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
