"""The specification's corners, and the model lines that put ngspice at one of them."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from pairloom.base.tech import kit_path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise CornerError(f"corner {self.name}: process {self.process!r} is not one of tt ss ff sf fs")
        for key in ("res", "cap"):
            if getattr(self, key) not in ("typ", "wcs", "bcs"):
                raise CornerError(f"corner {self.name}: {key} {getattr(self, key)!r} is not typ, wcs or bcs")
        if not 0.5 < self.vdd < 2.0:
            raise CornerError(f"corner {self.name}: vdd {self.vdd} V is out of range")
        if not -40 <= self.temp <= 125:
            raise CornerError(f"corner {self.name}: temp {self.temp} C is out of range")

    @property
    def cap_scale(self) -> float:
        """MIM area capacitance over its typical value (cornerCAP.lib: cap_carea 0.9 and 1.1 times 1.5 fF/um2)."""
        return {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}[self.cap]

    def at_supply(self, vdd: float) -> "Corner":
        """The same corner at another supply, for the current rows at 1.2 V."""
        return Corner(f"{self.name}@{vdd:g}V", self.process, vdd, self.temp, self.res, self.cap, dict(self.params))

    def header(self, mismatch: bool = False) -> str:
        """The model and condition lines, as signoff writes them for a run at this corner."""
        models = kit_path() / "libs.tech" / "ngspice" / "models"
        suffix = "_mismatch" if mismatch else ""
        lines = [f"* run at {self.process}, {self.vdd:g} V, {self.temp:g} C, res {self.res}, cap {self.cap}",
                 f".lib {models}/cornerMOSlv.lib mos_{self.process}{suffix}",
                 f".lib {models}/cornerRES.lib res_{self.res}",
                 f".lib {models}/cornerCAP.lib cap_{self.cap}",
                 f".lib {models}/cornerDIO.lib dio_{self.process if self.process in ('tt', 'ss', 'ff') else 'tt'}",
                 f".temp {self.temp:g}",
                 f".param vdd={self.vdd:g}"]
        lines += [f".param {key}={value:g}" for key, value in self.params.items()]
        return "\n".join(lines) + "\n"


def corners(path: Path = LIMITS) -> list[Corner]:
    """Every corner of the specification, in its order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    rows = data.get("corner")
    if not rows:
        raise CornerError(f"{path}: no [[corner]] table")
    found = []
    for row in rows:
        try:
            found.append(Corner(name=row["name"], process=row["process"], vdd=float(row["vdd"]),
                                temp=float(row["temp"]), res=row.get("res", "typ"), cap=row.get("cap", "typ"),
                                params=dict(row.get("params", {}))))
        except KeyError as missing:
            raise CornerError(f"{path}: a corner lacks {missing}") from None
    return found


def corner(name: str, path: Path = LIMITS) -> Corner:
    for item in corners(path):
        if item.name == name:
            return item
    raise CornerError(f"no corner named {name!r} in {path}")
