"""The cells that the build writes and signoff/primitives.toml signs off."""

from __future__ import annotations

from dataclasses import replace

from .bias_cell import BiasCell, BiasTwin
from .cells import GmCell, GmTwin
from .mirror import Mirror
from .mirror_cells import MirrorCell, MirrorTwin
from .pair import RatioedPair
from .pcell import PCellRunner
from .resistor import PolyResistor
from .resistor_cells import ResistorCell, ResistorTwin
from .spiral import Spiral
from .spiral_cells import SpiralCell, SpiralTwin


def m1_pair() -> RatioedPair:
    """M1 (30 fingers) and M1' (10 fingers) of 1.4/0.13 um."""
    return RatioedPair(name="gm_pair", fingers_a=30, ratio=3, finger_width="1.4 um", length="0.13 um",
                       device_a="M1", device_b="M1P", drain_a="D1", drain_b="D1P")


def bias_mirror() -> Mirror:
    """The LNA bias's PMOS mirror: a diode of 2 fingers and its copy of 8, every finger 1/2 um.

    The bias ties S and B to VDD, and the diode's drain to G.
    """
    return Mirror(name="bias_mirror", model="sg13_lv_pmos", fingers=(2, 8), finger_width="1 um", length="2 um",
                  device_names=("MDIODE", "MCOPY"), drains=("DIODE", "COPY"))


def ls_spiral() -> Spiral:
    """Ls at the plan's start value, 2.38 nH at 2.44 GHz and 27 C with its model and LB grounded."""
    return Spiral(name="ls_spiral", width="8.2 um", spacing="2.1 um", diameter="127.65 um", turns=3)


def ld_spiral() -> Spiral:
    """Ld at the plan's start value, 10.5 nH at 2.44 GHz and 27 C with its model and LB grounded."""
    return Spiral(name="ld_spiral", width="8 um", spacing="2.1 um", diameter="141.58 um", turns=6)


def rb_resistor() -> PolyResistor:
    """Rb, the LNA's gate feed: 50 kohm at typ in four rppd segments of 0.5 um."""
    return PolyResistor(name="rb_rppd", value="50 kohm", width="0.5 um", segments=4)


def twins(cell, twin) -> list:
    """A cell and its PCell twin in rings of one size, so that they share one schematic."""
    size = [max(a, b) for a, b in zip(cell.ring_opening(), twin.ring_opening())]
    return [replace(cell, opening=tuple(size)), replace(twin, opening=tuple(size))]


def cells(runner: PCellRunner | None = None) -> list:
    pair = m1_pair()
    built = twins(GmCell(name="gm_cell", pair=pair, isolated=True),
                  GmTwin(name="gm_twin", pair=pair, isolated=True, runner=runner))
    mirror = bias_mirror()
    built += twins(MirrorCell(name="mirror_cell", mirror=mirror),
                   MirrorTwin(name="mirror_twin", mirror=mirror, runner=runner))
    for name, spiral in (("ls", ls_spiral()), ("ld", ld_spiral())):
        built += twins(SpiralCell(name=f"{name}_cell", spiral=spiral),
                       SpiralTwin(name=f"{name}_twin", spiral=spiral, runner=runner))
    resistor = rb_resistor()
    built += twins(ResistorCell(name="rppd_cell", resistor=resistor),
                   ResistorTwin(name="rppd_twin", resistor=resistor, runner=runner))
    bias = {"rb_value": resistor.value, "rb_width": resistor.width, "rb_segments": resistor.segments}
    built += twins(BiasCell(name="bias_cell", runner=runner, **bias), BiasTwin(name="bias_twin", runner=runner, **bias))
    return built


def rules_for(name: str):
    """check-layout's rules for a cell of this library, or None."""
    for cell in cells():
        if cell.name == name:
            return cell.layout_rules()
    return None
