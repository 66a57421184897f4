"""The spiral model held against a measured two-port of the same geometry."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..base.units import Q_
from ..primitives.spiral_model import BAND_CENTRE, SpiralModel

# Geometry of the measured octagon, from "Using OpenEMS Python with IHP SG13G2", section "Testcase: Octagon
# Inductor L3_2n0"
MEASURED_GEOMETRY = ("12 um", "3 um", "200 um", 2)

# L and Q at the band centre, the DC resistance at the lowest measured frequency
LIMITS = {"inductance": 0.10, "quality": 0.20, "resistance": 0.15}
# The lowest point must be this low to stand for DC: the model's own crowding there stays under 0.1 percent.
LOWEST_FREQUENCY = 0.2e9


class MeasurementError(Exception):
    """The Touchstone file is missing, garbled or does not cover the frequencies the check needs."""


@dataclass(frozen=True)
class Finding:
    source: str
    connection: str
    figure: str
    frequency: float
    measured: float
    model: float
    limit: float

    @property
    def error(self) -> float:
        return (self.model - self.measured) / self.measured

    @property
    def passed(self) -> bool:
        return bool(abs(self.error) <= self.limit)

    def line(self) -> str:
        status = "PASS" if self.passed else "FAIL"
        return (f"{status} {self.source} {self.connection} {self.figure} at {self.frequency / 1e9:.3g} GHz: "
                f"measured {self.measured:.4g}, model {self.model:.4g}, {100 * self.error:+.1f} percent "
                f"(limit {100 * self.limit:.0f} percent)")


def read_two_port(path):
    """A 2-port Touchstone file as a scikit-rf Network; every data line must hold a frequency and 8 numbers."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no Touchstone file at {path}")
    text = path.read_text(errors="replace")
    options = [line for line in text.splitlines() if line.strip().startswith("#")]
    if len(options) != 1:
        raise MeasurementError(f"{path}: expected one option line (#), found {len(options)}")
    # scikit-rf drops a short row without a word, so every row is read here first
    rows = 0
    previous = -math.inf
    for number, line in enumerate(text.splitlines(), start=1):
        data = line.split("!", 1)[0].strip()
        if not data or data.startswith("#"):
            continue
        words = data.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: can't read {data[:60]!r} as numbers") from None
        if len(values) != 9 or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}, line {number}: a 2-port row holds 9 finite numbers, found {len(values)}")
        if values[0] <= previous:
            raise MeasurementError(f"{path}, line {number}: frequencies do not rise")
        previous = values[0]
        rows += 1
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: scikit-rf can't read it: {type(error).__name__}: {error}") from None
    if network.nports != 2 or len(network.f) != rows or rows < 2:
        raise MeasurementError(f"{path}: read {network.nports} ports and {len(network.f)} of {rows} rows")
    return network


def impedances(network) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequencies, the impedance from port 1 to port 2 (differential) and from port 1 with port 2 shorted."""
    z = network.z
    differential = z[:, 0, 0] - z[:, 0, 1] - z[:, 1, 0] + z[:, 1, 1]
    grounded = 1 / network.y[:, 0, 0]
    return network.f, differential, grounded


def at(frequencies: np.ndarray, values: np.ndarray, frequency: float, source: str) -> complex:
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasurementError(f"{source}: {frequency / 1e9:g} GHz lies outside the measured "
                               f"{frequencies[0] / 1e9:g} to {frequencies[-1] / 1e9:g} GHz")
    return complex(np.interp(frequency, frequencies, values.real), np.interp(frequency, frequencies, values.imag))


def hold(model: SpiralModel, network, source: str, frequency=BAND_CENTRE, limits=LIMITS) -> list[Finding]:
    """L and Q at `frequency`, differential and with port 2 grounded, and the DC resistance, against the model."""
    frequencies, differential, grounded = impedances(network)
    hertz = Q_(frequency).to("Hz").magnitude
    omega = 2 * math.pi * hertz
    lowest = frequencies[0]
    if lowest > LOWEST_FREQUENCY:
        raise MeasurementError(f"{source}: the lowest point, {lowest / 1e9:g} GHz, is above "
                               f"{LOWEST_FREQUENCY / 1e9:g} GHz and can't stand for DC")
    findings = []
    connections = (("differential", differential, model.differential_impedance),
                   ("LB grounded", grounded, model.impedance))
    for connection, measured, modelled in connections:
        value = at(frequencies, measured, hertz, source)
        own = modelled(Q_(hertz, "Hz"))
        findings.append(Finding(source, connection, "L (nH)", hertz, value.imag / omega * 1e9,
                                own.imag / omega * 1e9, limits["inductance"]))
        findings.append(Finding(source, connection, "Q", hertz, value.imag / value.real, own.imag / own.real,
                                limits["quality"]))
    findings.append(Finding(source, "differential", "R (ohm)", lowest, differential[0].real,
                            model.resistance().magnitude, limits["resistance"]))
    return findings


def measured_model() -> SpiralModel:
    return SpiralModel(*MEASURED_GEOMETRY)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pairloom.checks.spiral_check",
                                     description="hold the spiral model against measured 2-port files of the "
                                                 "12/3/200 um two-turn octagon")
    parser.add_argument("touchstone", nargs="+")
    arguments = parser.parse_args(argv)
    model = measured_model()
    status = 0
    for path in arguments.touchstone:
        try:
            findings = hold(model, read_two_port(path), Path(path).name)
        except MeasurementError as error:
            print(f"pairloom.checks.spiral_check: {error}", file=sys.stderr)
            return 2
        for finding in findings:
            print(finding.line())
        if not all(finding.passed for finding in findings):
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
