import os
import re
import subprocess

import klayout.db as db
import pytest

from pairloom.base.tech import klayout_path
from pairloom.base.units import ParameterError
from pairloom.base.writers import write_views
from pairloom.cells.spiral_cells import SpiralCell
from pairloom.primitives.spiral import Spiral

DEVICE = re.compile(r"\binductor\s+w=(\S+)u\s+s=(\S+)u\s+d=(\S+)u\s+nr_r=(\d+)", re.I)


def kit_extraction(gds, cell, work):
    """The kit's LVS deck run on a GDS, extraction only: w, s, d (um) and nr_r of each inductor."""
    deck = klayout_path() / "tech" / "lvs" / "sg13g2.lvs"
    netlist = work / f"{cell}.cir"
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"topcell={cell}",
               "-rd", f"target_netlist={netlist}", "-rd", f"report={work / 'deck.lvsdb'}", "-rd", "log=/dev/null",
               "-rd", "run_mode=flat", "-rd", "net_only=true", "-rd", "no_simplify=true", "-rd", "top_lvl_pins=true"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300, cwd=work)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = DEVICE.findall(netlist.read_text())
    assert found, f"the kit's deck found no inductor in {cell}"
    return [(float(w), float(s), float(d), int(n)) for w, s, d, n in found]


@pytest.mark.parametrize("width, spacing, diameter, turns", [
    ("5 um", "2.1 um", "60 um", 2),
    ("8 um", "2.1 um", "130 um", 3),
    ("3 um", "2.5 um", "40 um", 1),
    ("4 um", "2.1 um", "90 um", 4),
])
def test_kit_deck_reads_the_description(tmp_path, width, spacing, diameter, turns):
    spiral = Spiral(name="spiral_under_test", width=width, spacing=spacing, diameter=diameter, turns=turns)
    cell = SpiralCell(name="spiral_cell_under_test", spiral=spiral)
    views = write_views(cell, tmp_path)
    [(w, s, d, n)] = kit_extraction(views["gds"], cell.name, tmp_path)
    assert n == turns
    assert w == pytest.approx(spiral.width.magnitude, abs=0.005)
    assert s == pytest.approx(spiral.spacing.magnitude, abs=0.005)
    assert d == pytest.approx(spiral.diameter.magnitude, abs=0.005)


@pytest.mark.parametrize("name", ["ls_cell", "ld_cell"])
def test_kit_deck_reads_each_library_spiral(built, tmp_path, name):
    cell, views = built[name]
    spiral = cell.spiral
    [(w, s, d, n)] = kit_extraction(views["gds"], name, tmp_path)
    assert (n, w, s) == (spiral.turns, pytest.approx(spiral.width.magnitude, abs=0.005),
                         pytest.approx(spiral.spacing.magnitude, abs=0.005))
    assert d == pytest.approx(spiral.diameter.magnitude, abs=0.005)


def test_turns_are_separate_topmetal2_pieces():
    spiral = Spiral(turns=3, diameter="90 um")
    layout, cell = spiral.layout()
    index = layout.find_layer(134, 0)
    pieces = db.Region(cell.begin_shapes_rec(index)).merged()
    assert pieces.count() == 3


@pytest.mark.parametrize("field, value, words", [
    ("width", "5 ohm", "not in"),
    ("width", "1.9 um", "out of range"),
    ("spacing", "-2.1 um", "out of range"),
    ("diameter", "60.005 um", "grid"),
    ("diameter", "20 um", "out of range"),
    ("turns", 0, "out of range"),
    ("turns", 2.5, "whole number"),
])
def test_bad_spiral_raises(field, value, words):
    with pytest.raises(ParameterError, match=f"{field}: .*{words}"):
        Spiral(**{field: value})


def test_minimum_diameter_is_just_allowed():
    smallest = Spiral(turns=2).minimum_diameter()
    Spiral(turns=2, diameter=f"{smallest} nm")
    with pytest.raises(ParameterError, match="diameter"):
        Spiral(turns=2, diameter=f"{smallest - 10} nm")


def test_spiral_cell_ports():
    cell = SpiralCell(spiral=Spiral())
    assert cell.port_names() == ["LA", "LB", "VSS"]
    assert cell.devices() == ["XL1 LA LB VSS inductor w=5u s=2.1u d=60u nr_r=2"]
