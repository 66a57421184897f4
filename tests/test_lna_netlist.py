import re
import tomllib
from pathlib import Path

import pytest

from pairloom import library
from pairloom.base.units import ParameterError
from pairloom.primitives.mim import unit_capacitance
from pairloom.primitives.resistor import rppd_resistance
from pairloom.primitives.spiral_model import SpiralModel

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = tomllib.loads((ROOT / "lna" / "description.toml").read_text())
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "isolbox", "inductor"}


def subcircuits(text: str) -> dict:
    """Each subcircuit's ports and element lines, by name."""
    found, current = {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".subckt"):
            _, name, *ports = line.split()
            current = found.setdefault(name, {"ports": ports, "lines": []})
        elif line.startswith(".ends"):
            current = None
        else:
            assert current is not None, f"element outside a subcircuit: {line}"
            current["lines"].append(line)
    return found


@pytest.fixture(scope="module")
def netlist():
    return subcircuits(library.lna_cell().spice())


def instances(lines, prefix):
    return [line for line in lines if re.match(rf"X{prefix}_\d+ ", line)]


def value(text: str, unit: str) -> float:
    number, given = text.split()
    assert given == unit
    return float(number)


def test_the_ports(netlist):
    assert netlist["lna"]["ports"] == ["RFIN", "RFOUT", "EN_HG", "EN_LG", "VDD", "VSS"]


@pytest.mark.parametrize("role, key", [("M1", "fingers_m1"), ("M2", "fingers_m1"), ("M1P", "fingers_m1p"),
                                       ("M3", "fingers_m1p"), ("M4", "fingers_m1p")])
def test_every_rf_transistor_is_one_kit_rf_finger_an_instance(netlist, role, key):
    lines = instances(netlist["lna"]["lines"], role)
    assert len(lines) == DESCRIPTION["devices"][key]
    for line in lines:
        assert line.split()[5:] == ["sg13_lv_nmos", "w=1.4u", "l=0.13u", "ng=1", "rfmode=1"]


def test_the_stages_are_wired_as_the_cascode(netlist):
    nets = {line.split()[0].rsplit("_", 1)[0]: tuple(line.split()[1:5]) for line in netlist["lna"]["lines"]
            if re.match(r"XM\w+_\d+ ", line)}
    assert nets == {"XM1": ("X1", "RFIN", "S", "VSS"), "XM1P": ("X2", "RFIN", "S", "VSS"),
                    "XM2": ("OUT", "VDD", "X1", "VSS"), "XM3": ("OUT", "HG", "X2", "VSS"),
                    "XM4": ("VDD", "LG", "X2", "VSS")}


@pytest.mark.parametrize("section, cell", [("ls", "lna_ls"), ("ld", "lna_ld")])
def test_the_spirals_have_the_described_geometry_and_their_models_outside_elements(netlist, section, cell):
    described = DESCRIPTION[section]
    lines = netlist[cell]["lines"]
    spiral = [line for line in lines if line.split()[4:5] == ["inductor"]]
    assert len(spiral) == 1
    assert spiral[0].split()[5:] == [f"w={value(described['width'], 'um'):g}u", f"s={value(described['spacing'], 'um'):g}u",
                                     f"d={value(described['diameter'], 'um'):g}u", f"nr_r={described['turns']}"]
    model = SpiralModel(described["width"], described["spacing"], described["diameter"], described["turns"])
    expected = model.outside_elements("LA", "LB", "VSS", prefix="L1")
    others = [line.split() for line in lines if line not in spiral]
    assert [fields[:3] for fields in others] == [[name, first, second] for name, _, first, second, _ in expected]
    assert [float(fields[3]) for fields in others] == pytest.approx([number for *_, number in expected], rel=1e-5)


def test_ls_is_grounded_and_ld_feeds_from_vdd(netlist):
    lines = netlist["lna"]["lines"]
    assert "XLS S VSS VSS lna_ls" in lines
    assert "XLD OUT VDD VSS lna_ld" in lines


@pytest.mark.parametrize("cell, device, key", [("lna_cex", "CEX", "cex"), ("lna_cout", "C1", "c1"),
                                               ("lna_cout", "C2", "c2")])
def test_the_mim_units_give_the_described_value(netlist, cell, device, key):
    units = [line.split() for line in netlist[cell]["lines"] if line.startswith(f"X{device}_")]
    assert units and all(unit[3] == "cap_cmim" for unit in units)
    total = sum(unit_capacitance(float(unit[4][2:-1])) for unit in units)
    assert total == pytest.approx(value(DESCRIPTION["capacitors"][key], "fF"), rel=0.01)


def test_the_vdd_decoupling_is_the_described_value_in_repeated_arrays(netlist):
    arrays = [line for line in netlist["lna"]["lines"] if line.endswith(" lna_decap")]
    assert len(arrays) == library.DECAP_ARRAYS
    assert all(line.split()[1:3] == ["VDD", "VSS"] for line in arrays)
    units = [line.split() for line in netlist["lna_decap"]["lines"]]
    total = len(arrays) * sum(unit_capacitance(float(unit[4][2:-1])) for unit in units)
    drawn = value(DESCRIPTION["decoupling"]["vdd"], "pF") * 1e3 - len(arrays) * library.WIRING["CDEC"]
    assert total == pytest.approx(drawn, rel=0.01)


def test_each_steering_gate_has_its_feed_and_mim(netlist):
    lines = netlist["lna"]["lines"]
    assert "XSTEER_HG EN_HG HG VSS lna_steer" in lines
    assert "XSTEER_LG EN_LG LG VSS lna_steer" in lines
    steer = [line.split() for line in netlist["lna_steer"]["lines"]]
    feed = sum(rppd_resistance(float(part[5][2:-1]), float(part[6][2:-1])) for part in steer if part[4] == "rppd")
    assert feed == pytest.approx(value(DESCRIPTION["decoupling"]["steering_feed"], "kohm") * 1e3, rel=0.01)
    mim = sum(unit_capacitance(float(part[4][2:-1])) for part in steer if part[3] == "cap_cmim")
    drawn = value(DESCRIPTION["decoupling"]["steering_cap"], "pF") * 1e3 - library.WIRING["CSTEER"]
    assert mim == pytest.approx(drawn, rel=0.01)


def test_rb_is_the_described_strips_from_the_bias_node_to_rfin(netlist):
    bias = DESCRIPTION["bias"]
    strips = [line.split() for line in netlist["lna_bias"]["lines"] if line.startswith("XRB")]
    assert len(strips) == bias["rb_segments"]
    assert strips[0][1] == "G" and strips[-1][2] == "RFIN"
    assert all(strip[4:6] == ["rppd", f"w={value(bias['rb_width'], 'um'):g}u"] for strip in strips)
    total = sum(rppd_resistance(value(bias["rb_width"], "um"), float(strip[6][2:-1])) for strip in strips)
    assert total == pytest.approx(value(bias["rb"], "kohm") * 1e3, rel=0.01)
    assert "XBIAS RFIN VDD VSS lna_bias" in netlist["lna"]["lines"]


def test_the_pair_keeps_its_isolated_ring(netlist):
    rings = [line for line in netlist["lna"]["lines"] if " isolbox " in line]
    assert len(rings) == 1 and rings[0].split()[1:4] == ["VSS", "VDD", "VSS"]


def test_no_multiplier_on_our_own_subcircuits(netlist):
    for name, cell in netlist.items():
        for line in cell["lines"]:
            if line.split()[-1] in netlist or any(field.split("=")[0] in ("m", "M") for field in line.split()[1:]):
                assert not re.search(r"\bm\s*=", line, flags=re.IGNORECASE), f"{name}: {line}"


def test_no_ideal_element_but_the_spiral_models_substrate(netlist):
    """Every element is a kit device or one of our subcircuits; the spirals' cells also hold the six substrate
    elements of their model, which the kit has no inductor model to carry."""
    for name, cell in netlist.items():
        for line in cell["lines"]:
            fields = line.split()
            if fields[0][0] in "Xx" and (fields[-1] in netlist or any(kit in fields for kit in KIT)):
                continue
            assert name in ("lna_ls", "lna_ld") and re.fullmatch(r"[RC]L1_L[AB]_(oxide|substrate)", fields[0]), \
                f"{name}: {line}"


def description_with(tmp_path, old: str, new: str) -> Path:
    text = (ROOT / "lna" / "description.toml").read_text()
    assert old in text
    path = tmp_path / "description.toml"
    path.write_text(text.replace(old, new))
    return path


def test_the_netlist_follows_a_changed_description(tmp_path):
    path = description_with(tmp_path, "fingers_m1p = 10", "fingers_m1p = 15")
    cells = subcircuits(library.lna_cell(path).spice())
    assert len(instances(cells["lna"]["lines"], "M1P")) == 15
    assert len(instances(cells["lna"]["lines"], "M1")) == 30


@pytest.mark.parametrize("old, new, message", [
    ("fingers_m1p = 10\n", "", "no devices.fingers_m1p"),
    ('diameter = "190.96 um"', 'diameter = "190.96 nH"', "ls.diameter"),
    ("turns = 3", "turns = ", "description.toml"),
])
def test_a_missing_or_garbled_description_fails(tmp_path, old, new, message):
    with pytest.raises(ParameterError, match=message):
        library.lna_cell(description_with(tmp_path, old, new))


def test_the_built_netlist_is_the_written_one():
    built = ROOT / "build" / "spice" / "lna.spice"
    assert built.read_text() == library.lna_cell().spice(), "build/spice/lna.spice is stale; run make views"


def test_the_drawn_pair_has_the_described_fingers():
    pair = library.m1_pair()
    assert (pair.fingers_a, pair.fingers_b) == (DESCRIPTION["devices"]["fingers_m1"],
                                                DESCRIPTION["devices"]["fingers_m1p"])
