"""The bias cell's reference current by hand: VDD less the PMOS diode's source-gate voltage, over the rppd.

The diode follows the EKV interpolation between weak and strong inversion, with the threshold and subthreshold
slope of the SG13G2 Process Specification (section 2.2, long-channel VTP10x10 and SSP013 at target) and the
low-field mobility and oxide thickness of the kit's PMOS model card. The resistor is the process
specification's sheet resistance (section 2.8) times its squares.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

from scipy.optimize import brentq

from pairloom.base.tech import kit_path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VACUUM = 8.8541878128e-12
OXIDE = 3.9
THRESHOLD = 0.36
SLOPE = 0.081
SHEET = 260.0
MODEL = "sg13g2_lv_pmos_psp"


class ReferenceError(ValueError):
    pass


def model_card(path: Path | None = None) -> dict:
    """uo (m2/Vs) and toxo (m) of the kit's lv PMOS model card."""
    path = path or kit_path() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ReferenceError(f"{path}: no such file") from None
    start = text.lower().find(f".model {MODEL} ")
    if start < 0:
        raise ReferenceError(f"{path}: no model {MODEL}")
    end = text.lower().find(".model", start + 1)
    card = text[start:end if end > 0 else len(text)]
    found = {}
    for name in ("uo", "toxo"):
        match = re.search(rf"\+\s*(?:.*?\s)?{name}\s*=\s*'?([-+0-9.eE]+)", card)
        if not match:
            raise ReferenceError(f"{path}: {MODEL} has no {name}")
        found[name] = float(match.group(1))
    return found


def diode_current(overdrive: float, ratio: float, card: dict, celsius: float = 27.0) -> float:
    """Drain current (A) of a diode of width over length `ratio` at `overdrive` past its threshold."""
    thermal = BOLTZMANN * (celsius + 273.15) / CHARGE
    slope = SLOPE / (thermal * math.log(10))
    strength = card["uo"] * OXIDE * VACUUM / card["toxo"]
    return 2 * slope * strength * ratio * thermal ** 2 * math.log1p(math.exp(overdrive / (2 * slope * thermal))) ** 2


def resistance(width: float, length: float, segments: int) -> float:
    """Ohm of `segments` rppd strips of `width` by `length` um, from the sheet resistance alone."""
    if not (width > 0 and length > 0 and segments >= 1):
        raise ReferenceError(f"an rppd of {segments} segments of {width} by {length} um can't be drawn")
    return SHEET * length / width * segments


def reference_current(vdd: float, ohm: float, ratio: float, card: dict | None = None) -> float:
    """The current (A) at which the diode's voltage and the resistor's drop add up to VDD."""
    card = card or model_card()
    if not ohm > 0:
        raise ReferenceError(f"a reference resistor of {ohm} ohm is not positive")

    def error(overdrive):
        return diode_current(overdrive, ratio, card) - (vdd - THRESHOLD - overdrive) / ohm

    if vdd - THRESHOLD <= -0.3 or error(-0.3) > 0 or error(vdd - THRESHOLD) < 0:
        raise ReferenceError(f"no operating point of the reference at {vdd} V and {ohm:.4g} ohm")
    overdrive = brentq(error, -0.3, vdd - THRESHOLD, xtol=1e-9)
    return (vdd - THRESHOLD - overdrive) / ohm
