"""Figures of the sp bench from the tables that its deck writes: gain, steps, worst match and isolation over the
band, and the least Edwards-Sinsky mu over the wide sweep."""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

MODES = ("mg", "hg", "lg")
PARAMETERS = ("s11", "s21", "s12", "s22")
COLUMNS = ("frequency",) + tuple(f"{name}_{part}" for name in PARAMETERS for part in ("re", "im"))
CENTRE = 2.44e9
# the deck's sweeps: lin 16 from 2.405 to 2.48 GHz and lin 71 from 0.5 to 7.5 GHz
SWEEPS = {"band": np.linspace(2.405e9, 2.48e9, 16), "wide": np.linspace(0.5e9, 7.5e9, 71)}
# a point is the deck's when it lies this close, Hz
FREQUENCY_TOLERANCE = 1.0


class PostError(ValueError):
    pass


def read_table(path: Path, columns: tuple, frequencies) -> np.ndarray:
    """A wrdata table with a header of `columns`, one row at each of `frequencies`, every value a finite number."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PostError(f"{path}: {error.strerror or error}") from None
    lines = [line for line in lines if line.strip()]
    if not lines or tuple(lines[0].split()) != columns:
        found = lines[0].split() if lines else []
        raise PostError(f"{path}: header {' '.join(found) or '(none)'}, not {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PostError(f"{path}: line {number}: can't read {line.strip()!r}") from None
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise PostError(f"{path}: line {number}: {len(values)} values, not {len(columns)} finite numbers")
        rows.append(values)
    table = np.array(rows) if rows else np.empty((0, len(columns)))
    expected = np.asarray(frequencies, dtype=float)
    if len(table) != len(expected) or np.any(np.abs(table[:, 0] - expected) > FREQUENCY_TOLERANCE):
        raise PostError(f"{path}: {len(table)} points, not the {len(expected)} from {expected[0]:.6g} to "
                        f"{expected[-1]:.6g} Hz of the deck")
    return table


def parameters(table: np.ndarray) -> dict:
    """S11, S21, S12 and S22 as complex arrays."""
    return {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(PARAMETERS)}


def db(values) -> np.ndarray:
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def mu(s: dict) -> np.ndarray:
    """Edwards and Sinsky's mu from port 1."""
    delta = s["s11"] * s["s22"] - s["s12"] * s["s21"]
    return (1 - np.abs(s["s11"]) ** 2) / (np.abs(s["s22"] - delta * np.conj(s["s11"])) + np.abs(s["s12"] * s["s21"]))


def at_centre(table: np.ndarray) -> int:
    index = int(np.argmin(np.abs(table[:, 0] - CENTRE)))
    if abs(table[index, 0] - CENTRE) > FREQUENCY_TOLERANCE:
        raise PostError(f"no point at {CENTRE:.6g} Hz in the band")
    return index


def figures(folder: Path) -> dict:
    band = {mode: read_table(Path(folder) / f"sp_{mode}_band.txt", COLUMNS, SWEEPS["band"]) for mode in MODES}
    wide = {mode: read_table(Path(folder) / f"sp_{mode}_wide.txt", COLUMNS, SWEEPS["wide"]) for mode in MODES}
    result = {}
    gain = {mode: float(db(parameters(band[mode])["s21"][at_centre(band[mode])])) for mode in MODES}
    result["s21_mg_db"] = gain["mg"]
    result["step_hg_mg_db"] = gain["hg"] - gain["mg"]
    result["step_mg_lg_db"] = gain["mg"] - gain["lg"]
    for mode in MODES:
        s = parameters(band[mode])
        result[f"s11_{mode}_db"] = float(np.max(db(s["s11"])))
        result[f"s22_{mode}_db"] = float(np.max(db(s["s22"])))
    result["s12_db"] = max(float(np.max(db(parameters(band[mode])["s12"]))) for mode in MODES)
    result["mu_min"] = min(float(np.min(mu(parameters(table[mode])))) for table in (band, wide) for mode in MODES)
    strange = [name for name, value in result.items() if not math.isfinite(value)]
    if strange:
        raise PostError(f"{', '.join(strange)} not a finite number (a parameter of magnitude 0)")
    return result


def run(program: str, description: str, reader, argv=None) -> int:
    """A post script's command line: the figures that `reader` takes from the run's folder, one a line."""
    parser = argparse.ArgumentParser(prog=f"python -m {program}", description=description)
    parser.add_argument("--dir", type=Path, default=None, help="the run's folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: no --dir and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        found = reader(Path(folder))
    except PostError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None) -> int:
    return run("lna.sp_post", __doc__, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
