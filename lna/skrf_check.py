"""S21 and S11 of the lna at tt worked out again from raw .ac port voltages and currents with scikit-rf, against
the sp bench's figures in signoff's values.csv."""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import skrf

from pairloom.base.tech import KitError

from .board import committed_block
from .corners import CornerError, corner
from .ngspice import SpiceError, run_many
from .rfin_load import LoadError
from .rows_table import TableError, read_values
from .sp_post import CENTRE, FREQUENCY_TOLERANCE, SWEEPS, PostError, read_table

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "lna_sp.sp"
NETLIST = ROOT / "build" / "spice" / "lna.spice"
MODELS = ROOT / "models" / "spiral.lib"
VALUES = ROOT / "build" / "signoff" / "lna" / "spec" / "values.csv"
WORK = ROOT / "build" / "skrf_check"

CORNER = "tt"
MODES = {"mg": (0, 0), "hg": (1, 0), "lg": (0, 1)}
PORTS = ("p1", "rfout")
Z0 = 50.0
TOLERANCE = 0.1
# the voltage matrix of the lna has a condition number near 10
CONDITION = 1e6
BAND = SWEEPS["band"]
# the bench's lines that feed the lna and set its mode, taken as they stand
FEED = ("Vdd", "Lbond", "Rbond", "Vhg", "Vlg", "Xdut")
COLUMNS = ("frequency", "v1_re", "v1_im", "i1_re", "i1_im", "v2_re", "v2_im", "i2_re", "i2_im")
TABLE = "vi.txt"
ROWS = ("s21_mg", "step_hg_mg", "step_mg_lg", "s11_hg", "s11_mg", "s11_lg")
FIGURES = tuple(f"{kind}_{mode}" for kind in ("s21", "s11") for mode in MODES)


class CheckError(ValueError):
    pass


# decks

def feed(bench: Path = BENCH) -> list[str]:
    try:
        lines = Path(bench).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"{bench}: {error.strerror or error}") from None
    found = []
    for name in FEED:
        matches = [line for line in lines if line.split(maxsplit=1)[:1] == [name]]
        if len(matches) != 1:
            raise CheckError(f"{bench}: {len(matches)} lines for {name}, not one")
        found.append(matches[0])
    return found


def circuit(mode: str, netlist: Path = NETLIST, bench: Path = BENCH, models: Path = MODELS) -> str:
    """The lna in one mode at tt, fed and loaded as in the sp bench, without the bench's port sources."""
    hg, lg = MODES[mode]
    try:
        block = committed_block(bench)
        header = corner(CORNER).header()
    except (LoadError, CornerError, KitError) as error:
        raise CheckError(str(error)) from None
    lines = [f"* lna at {CORNER}, {mode}, port voltages and currents for lna.skrf_check",
             header.rstrip(),
             f'.include "{Path(models).resolve()}"',
             f'.include "{Path(netlist).resolve()}"',
             f".param hg={hg} lg={lg}",
             *feed(bench),
             block.rstrip()]
    return "\n".join(lines) + "\n"


def deck(body: str, drive: int) -> str:
    """`body` with port `drive` fed from 1 V AC behind Z0 and the other port loaded with Z0, and a table of both
    ports' voltage and current at the band's points."""
    lines = [body.rstrip(), ""]
    for number, node in enumerate(PORTS, start=1):
        if number == drive:
            lines += [f"Vs{number} s{number} 0 dc 0 ac 1", f"Rs{number} s{number} m{number} {Z0:g}"]
        else:
            lines.append(f"Rs{number} m{number} 0 {Z0:g}")
        # a 0 V source reads the current into the port
        lines.append(f"Vi{number} m{number} {node} 0")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {len(BAND)} {BAND[0]:.9g} {BAND[-1]:.9g}"]
    for number, node in enumerate(PORTS, start=1):
        lines += [f"let v{number}_re = real(v({node}))", f"let v{number}_im = imag(v({node}))",
                  f"let i{number}_re = real(i(vi{number}))", f"let i{number}_im = imag(i(vi{number}))"]
    lines += [f"wrdata {TABLE} {' '.join(COLUMNS[1:])}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(bodies: dict, work: Path) -> dict:
    """Both runs of every body, {key: (port 1 driven, port 2 driven)}, each a table of V1, I1, V2, I2."""
    decks = {f"{key}_port{drive}": deck(body, drive) for key, body in bodies.items() for drive in (1, 2)}
    # a table left by an earlier run must not stand in for one that this run failed to write
    for name in decks:
        (Path(work) / name / TABLE).unlink(missing_ok=True)
    try:
        run_many(decks, work, logs=True)
    except (SpiceError, KitError) as error:
        raise CheckError(str(error)) from None
    return {key: tuple(waves(Path(work) / f"{key}_port{drive}" / TABLE) for drive in (1, 2)) for key in bodies}


def waves(path: Path) -> np.ndarray:
    try:
        table = read_table(path, COLUMNS, BAND)
    except PostError as error:
        raise CheckError(str(error)) from None
    return table[:, 1::2] + 1j * table[:, 2::2]


# S from V and I

def network(first: np.ndarray, second: np.ndarray, frequencies=BAND) -> skrf.Network:
    """S of the two-port from the run that drives port 1 and the run that drives port 2.

    We take the admittance matrix Y = I V^-1, with the two runs as columns, which a series element also has.
    """
    voltages = np.stack([first[:, [0, 2]], second[:, [0, 2]]], axis=2)
    currents = np.stack([first[:, [1, 3]], second[:, [1, 3]]], axis=2)
    # the runs' voltages must span both ports; rounding keeps inv() from raising on a singular pair
    if not np.all(np.linalg.cond(voltages) < CONDITION):
        raise CheckError("the two runs' port voltages are not independent")
    admittance = currents @ np.linalg.inv(voltages)
    if not np.all(np.isfinite(admittance)):
        raise CheckError("the admittance matrix is not finite")
    frequency = skrf.Frequency.from_f(np.asarray(frequencies, dtype=float), unit="Hz")
    return skrf.Network(frequency=frequency, s=skrf.network.y2s(admittance, Z0), z0=Z0)


def figures(runs: dict) -> dict:
    """S21 at the centre and the worst S11 over the band, in dB, for every mode."""
    centre = int(np.argmin(np.abs(BAND - CENTRE)))
    if abs(BAND[centre] - CENTRE) > FREQUENCY_TOLERANCE:
        raise CheckError(f"no point at {CENTRE:.6g} Hz in the band")
    found = {}
    for mode in MODES:
        s = network(*runs[mode]).s
        with np.errstate(divide="ignore"):
            found[f"s21_{mode}"] = float(20 * np.log10(np.abs(s[centre, 1, 0])))
            found[f"s11_{mode}"] = float(np.max(20 * np.log10(np.abs(s[:, 0, 0]))))
    return {name: found[name] for name in FIGURES}


# the sp bench's figures

def bench_figures(path: Path) -> dict:
    """S21 and S11 of every mode at tt on the schematic, from signoff's values.csv."""
    try:
        values = read_values(path)
    except TableError as error:
        raise CheckError(str(error)) from None
    taken = {}
    for row in ROWS:
        if (row, CORNER, "schematic") not in values:
            raise CheckError(f"{path}: no row {row} at {CORNER} on the schematic")
        value, unit = values[row, CORNER, "schematic"]
        if unit != "dB":
            raise CheckError(f"{path}: {row} is in {unit!r}, not dB")
        taken[row] = value
    return {"s21_mg": taken["s21_mg"],
            "s21_hg": taken["s21_mg"] + taken["step_hg_mg"],
            "s21_lg": taken["s21_mg"] - taken["step_mg_lg"],
            "s11_mg": taken["s11_mg"],
            "s11_hg": taken["s11_hg"],
            "s11_lg": taken["s11_lg"]}


def compare(recomputed: dict, bench: dict, tolerance: float = TOLERANCE) -> list[tuple]:
    """(figure, bench, recomputed, difference, within) for every figure; a non-finite one is never within."""
    rows = []
    for name in FIGURES:
        difference = recomputed[name] - bench[name]
        rows.append((name, bench[name], recomputed[name], difference,
                     math.isfinite(difference) and abs(difference) <= tolerance))
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lna.skrf_check", description=__doc__)
    parser.add_argument("--values", type=Path, default=VALUES, help="signoff's values.csv")
    parser.add_argument("--work", type=Path, default=WORK, help="the runs' folder")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="the lna's schematic netlist")
    arguments = parser.parse_args(argv)
    try:
        bench = bench_figures(arguments.values)
        if not arguments.netlist.is_file():
            raise CheckError(f"{arguments.netlist}: no such file")
        bodies = {mode: circuit(mode, arguments.netlist) for mode in MODES}
        recomputed = figures(simulate(bodies, arguments.work))
    except CheckError as error:
        print(f"skrf-check: FAIL {error}")
        return 1

    rows = compare(recomputed, bench)
    print(f"{'figure':<10} {'sp bench':>9} {'skrf':>9} {'diff':>9}   (dB, at {CORNER})")
    for name, expected, found, difference, within in rows:
        print(f"{name:<10} {expected:9.4f} {found:9.4f} {difference:+9.5f}{'' if within else '   miss'}")
    misses = [name for name, *_, within in rows if not within]
    if misses:
        print(f"skrf-check: FAIL {', '.join(misses)} more than {TOLERANCE:g} dB from the sp bench")
        return 1
    print("skrf-check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
