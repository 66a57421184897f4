import re

import klayout.db as db
import pytest

from pairloom.base.tech import sg13g2
from pairloom.base.units import ParameterError
from pairloom.base.writers import write_views
from pairloom.cells.gm_cells import GmCell
from pairloom.primitives.pair import RatioedPair
from pairloom.primitives.ring import GuardRing


def gds_labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    names = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                names.add(shape.text.string)
    return names


def lef_pins(path):
    return re.findall(r"^  PIN (\S+)$", path.read_text(), flags=re.M)


def spice_ports(path):
    header = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
    return header.split()[2:]


@pytest.mark.parametrize("name", ["gm_cell", "gm_twin"])
def test_ports_labels_and_pins_are_one_list(built, name):
    cell, views = built[name]
    ports = spice_ports(views["spice"])
    assert ports == ["D1", "D1P", "G", "S", "VSS", "VDD"]
    assert lef_pins(views["lef"]) == ports
    assert gds_labels(views["gds"]) == set(ports)


def test_twin_shares_the_schematic(built):
    cell_lines = built["gm_cell"][1]["spice"].read_text().splitlines()
    twin_lines = built["gm_twin"][1]["spice"].read_text().splitlines()
    assert cell_lines[2:-1] == twin_lines[2:-1]
    assert any(line.startswith("XISO VSS VDD VSS isolbox") for line in cell_lines)


def test_two_builds_give_identical_gds(tmp_path):
    from pairloom import library
    from pairloom.base.pcell import PCellRunner

    first, second = tmp_path / "first", tmp_path / "second"
    for out in (first, second):
        for cell in library.cells(PCellRunner(out / "pcells")):
            write_views(cell, out)
    for name in ("gm_cell", "gm_twin"):
        assert (first / "gds" / f"{name}.gds").read_bytes() == (second / "gds" / f"{name}.gds").read_bytes()


def test_ring_is_closed():
    tech = sg13g2()
    layout, cell = GuardRing(inner_width="5 um", inner_height="3 um").layout()
    active = tech.layer("Activ")
    region = db.Region(cell.begin_shapes_rec(layout.layer(active.layer, active.datatype))).merged()
    assert region.count() == 1
    assert next(iter(region.each())).holes() == 1


def test_bad_input_writes_nothing(tmp_path):
    with pytest.raises(ParameterError, match="clearance"):
        write_views(GmCell(clearance="0.1 um"), tmp_path)
    assert not any(tmp_path.rglob("*"))


def test_failing_view_writes_nothing(tmp_path, monkeypatch):
    cell = GmCell(pair=RatioedPair(name="small_pair", fingers_a=6, ratio=3), name="small")

    def broken():
        raise RuntimeError("LEF writer failed")

    monkeypatch.setattr(type(cell), "lef", lambda self: broken())
    with pytest.raises(RuntimeError):
        write_views(cell, tmp_path)
    assert not any(path.is_file() for path in tmp_path.rglob("*"))


def test_cell_sits_at_the_origin(built):
    layout = db.Layout()
    layout.read(str(built["gm_cell"][1]["gds"]))
    box = layout.top_cell().bbox()
    assert (box.left, box.bottom) == (0, 0)
