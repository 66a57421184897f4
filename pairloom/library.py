"""The cells that the build writes and signoff/primitives.toml signs off."""

from __future__ import annotations

import tomllib
from dataclasses import replace
from pathlib import Path

import pint

from .base.pcell import PCellRunner
from .base.units import ParameterError, Q_
from .cells import bias_cell
from .cells.bias_cell import BiasCell, BiasTwin
from .cells.gm_cells import GmCell, GmTwin
from .cells.lna_cell import LnaCell
from .cells.mim_cells import MimCell, SteeringCell, twin_array
from .cells.mirror_cells import MirrorCell, MirrorTwin
from .cells.resistor_cells import ResistorCell, ResistorTwin
from .cells.spiral_cells import SpiralCell, SpiralTwin
from .primitives.mim import Capacitor, MimArray, plan_units
from .primitives.mirror import Mirror
from .primitives.pair import RatioedPair
from .primitives.resistor import PolyResistor
from .primitives.spiral import Spiral

DESCRIPTION = Path(__file__).resolve().parent.parent / "lna" / "description.toml"


def m1_pair() -> RatioedPair:
    """M1 (30 fingers) and M1' (10 fingers) of 1.4/0.13 um."""
    return RatioedPair(name="gm_pair", fingers_a=30, ratio=3, finger_width="1.4 um", length="0.13 um",
                       device_a="M1", device_b="M1P", drain_a="D1", drain_b="D1P")


def bias_mirror() -> Mirror:
    """The bias cell's PMOS mirror on its own, with its drains on DIODE and COPY."""
    return replace(bias_cell.bias_mirror(), drains=("DIODE", "COPY"))


def ls_spiral() -> Spiral:
    """Ls at the plan's start value, 2.38 nH at 2.44 GHz and 27 C with its model and LB grounded."""
    return Spiral(name="ls_spiral", width="8.2 um", spacing="2.1 um", diameter="127.65 um", turns=3)


def ld_spiral() -> Spiral:
    """Ld at the plan's start value, 10.5 nH at 2.44 GHz and 27 C with its model and LB grounded."""
    return Spiral(name="ld_spiral", width="8 um", spacing="2.1 um", diameter="141.58 um", turns=6)


def rb_resistor(path: Path | None = None) -> PolyResistor:
    """Rb, the LNA's gate feed, as the description gives it: equal rppd strips in series."""
    path = path or DESCRIPTION
    try:
        bias = tomllib.loads(Path(path).read_text())["bias"]
        feed, segments = bias["feed"], bias["rb_segments"]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    except KeyError as missing:
        raise ParameterError(f"{path}: no bias.{missing.args[0]}") from None
    if feed != "rppd":
        raise ParameterError(f"{path}: bias.feed {feed!r}: the bias cell draws Rb of rppd only")
    return PolyResistor(name="rb_rppd", value=Q_(described("bias", "rb", "kohm", path), "kohm"),
                        width=Q_(described("bias", "rb_width", "um", path), "um"), segments=segments)


def described(section: str, key: str, unit: str, path: Path | None = None) -> float:
    """One value of the LNA's description, as a magnitude in `unit`."""
    path = path or DESCRIPTION
    try:
        data = tomllib.loads(Path(path).read_text())
        return Q_(data[section][key]).to(unit).magnitude
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    except KeyError:
        raise ParameterError(f"{path}: no {section}.{key}") from None
    except (pint.errors.PintError, AttributeError, TypeError, ValueError) as error:
        raise ParameterError(f"{path}: {section}.{key}: {error}") from None


# Wiring capacitance of each capacitor once extracted by Magic, which its units are drawn short of. Read from
# `signoff sim signoff/primitives.toml mim_ac --corner tt` of 2026-12-23 on the arrays as now drawn: the value
# it gave less the value of the drawn units, for C1 and C2 the mean of the cell's and the twin's. Redraw, read and
# set again when an array's layout changes.
WIRING = {"CEX": 0.5, "C1": 7.7, "C2": 26.6, "CDEC": 40.9, "CSTEER": 46.6}


def mim_array(name: str, capacitors: list[tuple[str, str, str, str]], columns: int | None = None,
              accept: float = 0.005, counts: tuple | None = None, side: float | None = None,
              runner=None, wiring: dict | None = None, path: Path | None = None) -> MimArray:
    """An array of the described values (device, description key, top, bottom), less their wiring, on a unit
    that gives them all within `accept`, in `counts` units where they are given, or of `side` um."""
    wiring = WIRING if wiring is None else wiring
    values = [described(*key.split("."), "fF", path) for _, key, _, _ in capacitors]
    drawn = [value - wiring[device] for (device, _, _, _), value in zip(capacitors, values)]
    unit = Q_(side, "um") if side is not None else plan_units(drawn, accept=accept, counts=counts)[0]
    entries = tuple(Capacitor(device, Q_(value, "fF"), top, bottom, Q_(wiring[device], "fF"))
                    for (device, _, top, bottom), value in zip(capacitors, values))
    array = MimArray(name=name, capacitors=entries, unit=unit, columns=columns, tolerance=max(accept, 0.01),
                     runner=runner)
    if counts is not None and array.counts() != list(counts):
        raise ParameterError(f"{name}: {side} um units give {array.counts()} units, not {list(counts)}")
    return array


def cex_array(runner=None) -> MimArray:
    """Cex from M1's gate to its source."""
    return mim_array("cex_array", [("CEX", "capacitors.cex", "G", "S")], runner=runner)


def cout_array(runner=None) -> MimArray:
    """The output divider: C1 from the drain node to RFOUT and C2 from RFOUT to VSS, in common centroid.

    C1's bottom plate and the buses put RFOUT's wiring into C2, and it grows with the units (20 fF at five,
    35 fF at thirteen), so the ratio of the units that C1 and C2 need moves with their count. Six and four
    units in one row come nearest. Their ratio of 1.5 against the 1.46 needed leaves C1 1 percent over and C2
    1.5 percent under their values less the wiring. Of the two grid sides either side, 5.55 um keeps the cell's
    C1 (whose wiring is 2 fF over the mean) and the twin's C2 (1 fF under) furthest inside the rows' 2 percent.
    """
    return mim_array("cout_array", [("C1", "capacitors.c1", "OUT", "RFOUT"), ("C2", "capacitors.c2", "RFOUT", "VSS")],
                     columns=10, accept=0.016, counts=(6, 4), side=5.55, runner=runner)


# The VDD decoupling is drawn as this many equal arrays, repeated along VDD. One array of the whole value would
# resonate with its own wiring near 3 GHz; an eighth resonates near 10 GHz, above the stability range.
DECAP_ARRAYS = 8


def decap_array(runner=None) -> MimArray:
    """One of the DECAP_ARRAYS equal parts of the VDD decoupling."""
    part = Q_(described("decoupling", "vdd", "fF") / DECAP_ARRAYS, "fF")
    unit, _ = plan_units([(part.magnitude - WIRING["CDEC"])])
    return MimArray(name="decap_array", capacitors=(Capacitor("CDEC", part, "VDD", "VSS", Q_(WIRING["CDEC"], "fF")),),
                    unit=unit, runner=runner)


def steer_array(runner=None) -> MimArray:
    """The MIM of one steering gate."""
    return mim_array("steer_array", [("CSTEER", "decoupling.steering_cap", "GATE", "VSS")], runner=runner)


def steer_resistor() -> PolyResistor:
    """The feed of one steering gate from its control bit."""
    value = described("decoupling", "steering_feed", "kohm")
    return PolyResistor(name="steer_rppd", value=Q_(value, "kohm"), width="0.5 um", segments=2, net_a="EN",
                        net_b="GATE", device="RSTEER")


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
    for name, array in (("cex", cex_array(runner)), ("cout", cout_array(runner)), ("decap", decap_array(runner))):
        built += twins(MimCell(name=f"{name}_cell", array=array),
                       MimCell(name=f"{name}_twin", array=twin_array(array, f"{name}_plain")))
    resistor, array = steer_resistor(), steer_array(runner)
    built += twins(SteeringCell(name="steer_cell", resistor=resistor, array=array),
                   SteeringCell(name="steer_twin", resistor=resistor, array=twin_array(array, "steer_plain")))
    return built


def rules_for(name: str):
    """check-layout's rules for a cell of this library, or None."""
    for cell in cells():
        if cell.name == name:
            return cell.layout_rules()
    return None


def spiral_models() -> list:
    """The model of every spiral in the library, twins included, and the lna's."""
    lna = lna_cell()
    return [cell.model() for cell in cells() if isinstance(cell, SpiralCell)] + [lna.ls.model(), lna.ld.model()]


# The lna's own divider and Cex are drawn to their whole described values: the wiring that the standalone
# cells are drawn short of is measured there, and the lna's own is known only from its extraction.
LNA_WIRING = {"CEX": 0.0, "C1": 0.0, "C2": 0.0}


def described_spiral(name: str, section: str, path: Path | None = None) -> Spiral:
    """Ls or Ld as the sizing left them in the description."""
    path = path or DESCRIPTION
    try:
        turns = tomllib.loads(Path(path).read_text())[section]["turns"]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    except KeyError:
        raise ParameterError(f"{path}: no {section}.turns") from None
    return Spiral(name=name, width=Q_(described(section, "width", "um", path), "um"),
                  spacing=Q_(described(section, "spacing", "um", path), "um"),
                  diameter=Q_(described(section, "diameter", "um", path), "um"), turns=turns)


def described_fingers(path: Path | None = None) -> tuple[int, int]:
    path = path or DESCRIPTION
    try:
        devices = tomllib.loads(Path(path).read_text())["devices"]
        return devices["fingers_m1"], devices["fingers_m1p"]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    except KeyError as missing:
        raise ParameterError(f"{path}: no devices.{missing.args[0]}") from None


def lna_cell(path: Path | None = None) -> LnaCell:
    """The LNA from the description and the drawn cells."""
    m1, m1p = described_fingers(path)
    resistor = rb_resistor(path)
    bias = BiasCell(name="lna_bias", rb_value=resistor.value, rb_width=resistor.width, rb_segments=resistor.segments)
    cex = mim_array("lna_cex_array", [("CEX", "capacitors.cex", "G", "S")], wiring=LNA_WIRING, path=path)
    cout = mim_array("lna_cout_array", [("C1", "capacitors.c1", "OUT", "RFOUT"), ("C2", "capacitors.c2", "RFOUT", "VSS")],
                     accept=0.01, wiring=LNA_WIRING, path=path)
    # the ring is the gm cell's, whose pair a test holds to the described finger counts
    return LnaCell(name="lna", bias=bias, pair=GmCell(name="lna_pair", pair=m1_pair(), isolated=True),
                   ls=SpiralCell(name="lna_ls", spiral=described_spiral("lna_ls_spiral", "ls", path)),
                   ld=SpiralCell(name="lna_ld", spiral=described_spiral("lna_ld_spiral", "ld", path)),
                   cex=MimCell(name="lna_cex", array=cex), cout=MimCell(name="lna_cout", array=cout),
                   decap=MimCell(name="lna_decap", array=decap_array()),
                   steer=SteeringCell(name="lna_steer", resistor=steer_resistor(), array=steer_array()),
                   fingers_m1=m1, fingers_m1p=m1p, decaps=DECAP_ARRAYS)
