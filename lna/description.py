"""The LNA's description: the sized parts that the netlist, the cells and the benches read."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pairloom.base.units import ParameterError, count, quantity
from pairloom.primitives.spiral_model import SpiralModel

from .circuit import FEEDS, Values
from .steering import FEED_RESISTANCE, STEERING_BOUND, STEERING_CAPACITANCE, VDD_DECOUPLING

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = ROOT / "lna" / "description.toml"
LAWS = ("plain", "constant_gm", "blend")


@dataclass(frozen=True)
class Description:
    values: Values
    law: str
    design_current: float
    vdd_decoupling: float = VDD_DECOUPLING
    steering_capacitance: float = STEERING_CAPACITANCE
    steering_feed: float = FEED_RESISTANCE
    steering_bound: float = STEERING_BOUND

    def __post_init__(self):
        if self.law not in LAWS:
            raise ParameterError(f"bias.law: {self.law!r} is not one of {', '.join(LAWS)}")
        if not 1e-6 <= self.design_current <= 50e-6:
            raise ParameterError(f"bias.design_current: {self.design_current * 1e6:g} uA is out of range")
        for key, name in (("vdd", "vdd_decoupling"), ("steering_cap", "steering_capacitance"),
                          ("steering_feed", "steering_feed"), ("steering_bound", "steering_bound")):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
                raise ParameterError(f"decoupling.{key}: {value!r} must be a positive number")


def _spiral(table: dict, name: str) -> SpiralModel:
    try:
        return SpiralModel(table["width"], table["spacing"], table["diameter"], table["turns"])
    except KeyError as missing:
        raise ParameterError(f"{name}: no {missing}") from None


def parse(text: str, source: str = "description") -> Description:
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{source}: {error}") from None

    def get(section, key, unit=None):
        try:
            value = data[section][key]
        except KeyError:
            raise ParameterError(f"{source}: no {section}.{key}") from None
        if unit is None:
            return value
        return quantity(f"{section}.{key}", value, unit, minimum=0, strict_minimum=True).to_base_units().magnitude

    values = Values(
        fingers_m1=count("devices.fingers_m1", get("devices", "fingers_m1")),
        fingers_m1p=count("devices.fingers_m1p", get("devices", "fingers_m1p")),
        lg=get("lg", "inductance", "H"), lg_q=float(get("lg", "quality")),
        cex=get("capacitors", "cex", "F"), c1=get("capacitors", "c1", "F"), c2=get("capacitors", "c2", "F"),
        rb=get("bias", "rb", "ohm"), rb_segments=count("bias.rb_segments", get("bias", "rb_segments")),
        rb_width=get("bias", "rb_width", "m"), feed=feed(get("bias", "feed")),
        cpad_in=get("pads", "rfin", "F"), cpad_out=get("pads", "rfout", "F"),
        cblock=get("bench", "dc_block", "F"),
        ls=_spiral(data.get("ls", {}), "ls"), ld=_spiral(data.get("ld", {}), "ld"))
    return Description(values, get("bias", "law"), get("bias", "design_current", "A"),
                       vdd_decoupling=get("decoupling", "vdd", "F"),
                       steering_capacitance=get("decoupling", "steering_cap", "F"),
                       steering_feed=get("decoupling", "steering_feed", "ohm"),
                       steering_bound=get("decoupling", "steering_bound", "ohm"))


def feed(name) -> str:
    if name not in FEEDS:
        raise ParameterError(f"bias.feed: {name!r} is not one of {', '.join(FEEDS)}")
    return name


def load(path: Path = DESCRIPTION) -> Description:
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such file") from None
    return parse(text, str(path))


def _spiral_text(name: str, model: SpiralModel) -> list[str]:
    return [f"[{name}]", f'width = "{model.width.magnitude:.6g} um"', f'spacing = "{model.spacing.magnitude:.6g} um"',
            f'diameter = "{model.diameter.magnitude:.6g} um"', f"turns = {model.turns}"]


def text(description: Description, head: list[str]) -> str:
    """TOML of the description, under comment lines `head` (the first says what generated it)."""
    values = description.values
    femto = lambda value: f'"{value * 1e15:.4g} fF"'
    lines = [f"# {line}" if line else "#" for line in head]
    lines += ["", "[devices]", "# sg13_lv_nmos fingers of 1.4/0.13 um; M2 as M1, M3 and M4 as M1'",
              f"fingers_m1 = {values.fingers_m1}", f"fingers_m1p = {values.fingers_m1p}",
              "", "[bias]", f'law = "{description.law}"',
              "# current a finger of the mirror device, M1 and M1' at tt",
              f'design_current = "{description.design_current * 1e6:.4g} uA"',
              "# Rb: equal strips of the kit's rppd or rhigh in series from the bias node to RFIN",
              f'rb = "{values.rb / 1e3:.4g} kohm"', f'feed = "{values.feed}"', f"rb_segments = {values.rb_segments}",
              f'rb_width = "{values.rb_width * 1e6:.4g} um"', ""]
    lines += _spiral_text("ls", values.ls) + [""] + _spiral_text("ld", values.ld)
    lines += ["", "[lg]", "# off chip, with its series resistance from Q at 2.44 GHz",
              f'inductance = "{values.lg * 1e9:.4g} nH"', f"quality = {values.lg_q:g}",
              f'resistance = "{values.lg_resistance:.3g} ohm"',
              "", "[capacitors]", "# MIM, at the typical cap corner", f"cex = {femto(values.cex)}",
              f"c1 = {femto(values.c1)}", f"c2 = {femto(values.c2)}",
              "", "[pads]", "# bond pad and ESD diodes, between the lna cell and the off-chip parts",
              f"rfin = {femto(values.cpad_in)}", f"rfout = {femto(values.cpad_out)}",
              "", "[bench]", "# off-chip DC block at RFIN", f"dc_block = \"{values.cblock * 1e12:.4g} pF\"",
              "", "[decoupling]", "# MIM at the typical cap corner; each steering gate has its MIM and its rppd feed",
              f'vdd = "{description.vdd_decoupling * 1e12:.4g} pF"',
              f'steering_cap = "{description.steering_capacitance * 1e12:.4g} pF"',
              f'steering_feed = "{description.steering_feed / 1e3:.4g} kohm"',
              "# the impedance to VSS at 2.44 GHz that a steering gate tolerates (python -m lna.steering)",
              f'steering_bound = "{description.steering_bound:.4g} ohm"', ""]
    return "\n".join(lines)
