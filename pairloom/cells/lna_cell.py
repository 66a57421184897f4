"""The LNA's schematic: the drawn cells as subcircuits, and the RF transistors one instance a finger."""

from __future__ import annotations

from dataclasses import dataclass

from ..base import units
from ..base.units import ParameterError
from .bias_cell import BiasCell
from .gm_cells import GmCell
from .mim_cells import MimCell, SteeringCell
from .spiral_cells import SpiralCell

PORTS = ("RFIN", "RFOUT", "EN_HG", "EN_LG", "VDD", "VSS")

# the kit's RF model of one finger; one instance of many fingers would get the gate resistance once
RF_FINGER = "rfmode=1"


@dataclass(frozen=True)
class Stage:
    """One role of the core: a transistor of `fingers` fingers of the pair's size, drain, gate and source."""

    name: str
    drain: str
    gate: str
    source: str
    fingers: int

    def lines(self, width: str, length: str) -> list[str]:
        return [f"X{self.name}_{index} {self.drain} {self.gate} {self.source} VSS sg13_lv_nmos w={width} "
                f"l={length} ng=1 {RF_FINGER}" for index in range(1, self.fingers + 1)]


@dataclass(frozen=True)
class LnaCell:
    """The lna subcircuit and the subcircuits of its own cells, each named lna_<part>."""

    name: str
    bias: BiasCell
    pair: GmCell
    ls: SpiralCell
    ld: SpiralCell
    cex: MimCell
    cout: MimCell
    decap: MimCell
    steer: SteeringCell
    fingers_m1: int = 30
    fingers_m1p: int = 10
    decaps: int = 8

    def __post_init__(self):
        if self.decaps < 1:
            raise ParameterError(f"{self.name}: decaps {self.decaps} must be 1 or more")
        for key in ("fingers_m1", "fingers_m1p"):
            if not isinstance(getattr(self, key), int) or getattr(self, key) < 1:
                raise ParameterError(f"{self.name}: {key} {getattr(self, key)!r} must be a whole number of 1 or more")
        for part, ports in (("cex", ("G", "S", "VSS")), ("cout", ("OUT", "RFOUT", "VSS")), ("decap", ("VDD", "VSS")),
                            ("steer", ("EN", "GATE", "VSS")), ("bias", ("RFIN", "VDD", "VSS")),
                            ("ls", ("LA", "LB", "VSS")), ("ld", ("LA", "LB", "VSS"))):
            found = tuple(getattr(self, part).port_names())
            if found != ports:
                raise ParameterError(f"{self.name}: {part} has ports {' '.join(found)}, not {' '.join(ports)}")

    def port_names(self) -> list[str]:
        return list(PORTS)

    def stages(self) -> list[Stage]:
        m1, m1p = self.fingers_m1, self.fingers_m1p
        return [Stage("M1", "X1", "RFIN", "S", m1), Stage("M1P", "X2", "RFIN", "S", m1p),
                Stage("M2", "OUT", "VDD", "X1", m1), Stage("M3", "OUT", "HG", "X2", m1p),
                Stage("M4", "VDD", "LG", "X2", m1p)]

    def isolation(self) -> list[str]:
        """The ring of the pair's cell as drawn: its isolbox, on the nets of the lna."""
        lines = [line for line in self.pair.devices() if " isolbox " in line]
        if len(lines) != 1:
            raise ParameterError(f"{self.name}: the pair's cell holds {len(lines)} isolbox devices, not 1")
        return lines

    def spiral_lines(self, cell: SpiralCell) -> list[str]:
        """The spiral and the elements that its model puts outside the subcircuit, from LA and LB to VSS."""
        lines = list(cell.core_devices())
        for element, _, first, second, value in cell.outside_elements():
            lines.append(f"{element} {first} {second} {value:.6g}")
        return lines

    def parts(self) -> list[tuple[str, list[str], list[str]]]:
        """Each own subcircuit: name, ports and lines."""
        return [(f"{self.name}_bias", self.bias.port_names(), self.bias.devices()),
                (f"{self.name}_ls", self.ls.port_names(), self.spiral_lines(self.ls)),
                (f"{self.name}_ld", self.ld.port_names(), self.spiral_lines(self.ld)),
                (f"{self.name}_cex", self.cex.port_names(), self.cex.array.devices()),
                (f"{self.name}_cout", self.cout.port_names(), self.cout.array.devices()),
                (f"{self.name}_decap", self.decap.port_names(), self.decap.array.devices()),
                (f"{self.name}_steer", self.steer.port_names(), self.steer.core_devices())]

    def devices(self) -> list[str]:
        pair = self.pair.pair
        width, length = units.spice_um(pair.finger_width), units.spice_um(pair.length)
        name = self.name
        lines = ["* bias cell with Rb to the gates", f"XBIAS RFIN VDD VSS {name}_bias", "",
                 "* M1 and M1', M2 on VDD, M3 to the load in HG, M4 to VDD in LG"]
        for stage in self.stages():
            lines += stage.lines(width, length)
        lines += self.isolation()
        lines += ["", "* Cex, Ls, Ld and the output divider",
                  f"XCEX RFIN S VSS {name}_cex", f"XLS S VSS VSS {name}_ls", f"XLD OUT VDD VSS {name}_ld",
                  f"XCOUT OUT RFOUT VSS {name}_cout", "", "* VDD decoupling, repeated along VDD"]
        lines += [f"XDECAP_{index} VDD VSS {name}_decap" for index in range(1, self.decaps + 1)]
        lines += ["", "* steering gates", f"XSTEER_HG EN_HG HG VSS {name}_steer", f"XSTEER_LG EN_LG LG VSS {name}_steer"]
        return lines

    def spice(self, source: str = "lna/description.toml") -> str:
        lines = [f"* Generated by pairloom from {source}; edit the description, not this file.", ""]
        for part, ports, body in self.parts():
            lines += [f".subckt {part} {' '.join(ports)}", *body, f".ends {part}", ""]
        lines += [f".subckt {self.name} {' '.join(PORTS)}", *self.devices(), f".ends {self.name}", ""]
        return "\n".join(lines)
