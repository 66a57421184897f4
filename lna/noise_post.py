"""MG-LP noise figure of the noise bench with a 290 K source, the worst over the band.

The deck refers the output noise to the source's EMF, so its density is v_in^2 = 4 k T Rs + v_a^2, where the
first term is the 50 ohm source resistor's own noise at the circuit temperature T and v_a^2 is what the
two-port adds. With the source at 290 K instead,

    F = (4 k 290 Rs + v_a^2) / (4 k 290 Rs) = v_in^2 / (4 k 290 Rs) - (T - 290) / 290.
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from .circuit import BOLTZMANN, Z0
from .circuit import REFERENCE_TEMPERATURE as REFERENCE
from .sp_post import SWEEPS, PostError, read_table, run

TABLE = "noise_mg_band.txt"
COLUMNS = ("frequency", "inoise_spectrum")
TEMPERATURE = "noise_temperature.txt"
# the deck's sweep, the sp bench's band
FREQUENCIES = SWEEPS["band"]
# A two-port never has a noise factor under 1, so a lower one means a model with negative noise; a little
# rounding on a lossless path is let through.
FLOOR_DB = -0.01


def temperature(path: Path) -> float:
    """The circuit's temperature in kelvin, from the deck's line "temperature <C>"."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PostError(f"{path}: {error.strerror or error}") from None
    if len(lines) != 1:
        raise PostError(f"{path}: {len(lines)} lines, not one \"temperature <C>\" line")
    fields = lines[0].split()
    try:
        if len(fields) != 2 or fields[0] != "temperature":
            raise ValueError
        celsius = float(fields[1])
    except ValueError:
        raise PostError(f"{path}: can't read {lines[0].strip()!r} as \"temperature <C>\"") from None
    if not -273.15 < celsius < 1000:
        raise PostError(f"{path}: {celsius!r} C is not a circuit temperature")
    return celsius + 273.15


def noise_figures(folder: Path) -> np.ndarray:
    """The noise figure (dB) at each of the band's points."""
    table = read_table(Path(folder) / TABLE, COLUMNS, FREQUENCIES)
    kelvin = temperature(Path(folder) / TEMPERATURE)
    density = table[:, 1]
    if np.any(density <= 0):
        raise PostError(f"{Path(folder) / TABLE}: a noise density that is not positive")
    factor = density ** 2 / (4 * BOLTZMANN * REFERENCE * Z0) - (kelvin - REFERENCE) / REFERENCE
    if np.any(factor <= 0):
        raise PostError(f"{Path(folder) / TABLE}: a noise factor that is not positive")
    figure = 10 * np.log10(factor)
    if np.any(figure < FLOOR_DB):
        raise PostError(f"{Path(folder) / TABLE}: {float(np.min(figure)):.4g} dB is under 0 dB, which no two-port "
                        f"gives")
    return figure


def figures(folder: Path) -> dict:
    return {"nf_mg_db": float(np.max(noise_figures(folder)))}


def main(argv=None) -> int:
    return run("lna.noise_post", __doc__.splitlines()[0], figures, argv)


if __name__ == "__main__":
    sys.exit(main())
