"""SG13G2 layers and rules, read from the kit under PDK_ROOT."""

from __future__ import annotations

import functools
import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    return Path(root)


def kit_path(kit: str = KIT) -> Path:
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r} not found under PDK_ROOT ({path} is not a folder)")
    return path


def klayout_path(kit: str = KIT) -> Path:
    path = kit_path(kit) / "libs.tech" / "klayout"
    if not (path / "tech" / "sg13g2.lyt").is_file():
        raise KitError(f"kit {kit!r} has no KLayout technology at {path}")
    return path


@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int

    @property
    def spec(self) -> tuple[int, int]:
        return self.layer, self.datatype


@dataclass(frozen=True)
class Technology:
    """Layer table from the kit's .lyp and design rules (um) from its PCell tech file."""

    kit: str
    layers: dict
    rules: dict
    dbu: float = 0.001

    def layer(self, name: str) -> Layer:
        """Layer by kit name, for example 'Metal1.drawing' or 'Metal1' for drawing."""
        key = name if "." in name else f"{name}.drawing"
        try:
            return self.layers[key]
        except KeyError:
            raise KitError(f"layer {key!r} is not in the kit's layer table") from None

    def rule(self, name: str) -> float:
        try:
            value = self.rules[name]
        except KeyError:
            raise KitError(f"rule {name!r} is not in the kit's rule table") from None
        if isinstance(value, str):
            value = spice_number(value)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise KitError(f"rule {name!r} is not a number in the kit's rule table: {value!r}")
        return float(value)

    def nm(self, name: str) -> int:
        """A rule in database units (1 nm)."""
        return round(self.rule(name) / self.dbu)

    @property
    def grid_nm(self) -> int:
        return self.nm("grid")


SCALES = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}


def spice_number(text: str):
    """A kit length such as '0.15u', in um; other text is returned unchanged."""
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([fpnum]?)\s*", text)
    if not match:
        return text
    try:
        return float(match.group(1)) * SCALES.get(match.group(2), 1e6) if match.group(2) else float(match.group(1))
    except ValueError:
        return text


def read_layers(lyp: Path) -> dict:
    text = lyp.read_text()
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, flags=re.S):
        name = re.search(r"<name>([^<]+)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            layers[name.group(1)] = Layer(name.group(1), int(source.group(1)), int(source.group(2)))
    if not layers:
        raise KitError(f"no layer could be read from {lyp}")
    return layers


def read_rules(tech_json: Path) -> dict:
    try:
        data = json.loads(tech_json.read_text())
        return dict(data["techParams"])
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"the kit's rule table {tech_json} can't be read: {error}") from None


@functools.cache
def sg13g2() -> Technology:
    base = klayout_path()
    layers = read_layers(base / "tech" / "sg13g2.lyp")
    rules = read_rules(base / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json")
    return Technology(KIT, layers, rules)
