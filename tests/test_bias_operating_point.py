"""The bias cell's schematic at tt against the sizing's design current and against the hand calculation."""

import pytest

from lna import description, reference
from lna.corners import corner
from lna.ngspice import run
from pairloom import library

BENCH = """
Vdd vdd 0 {vdd}
Xcell rfin vdd 0 bias_cell
.control
set num_threads=1
op
echo "mirror = $&@n.xcell.xmmir.nsg13_lv_nmos[ids]"
echo "diode = $&@n.xcell.xmdiode.nsg13_lv_pmos[ids]"
.endc
.end
"""


@pytest.fixture(scope="module")
def cell():
    return next(item for item in library.cells() if item.name == "bias_cell")


@pytest.fixture(scope="module")
def operating_point(cell, tmp_path_factory):
    deck = "* bias cell at tt\n" + corner("tt").header() + cell.spice() + BENCH
    return run(deck, tmp_path_factory.mktemp("op"), expect=("mirror", "diode"))


def test_the_mirror_device_carries_the_design_current(operating_point):
    assert operating_point["mirror"] == pytest.approx(description.load().design_current, rel=0.01)


def hand(cell, segments):
    ohm = reference.resistance(cell.unit_width.to("um").magnitude, cell.unit_length.to("um").magnitude, segments)
    width, length = cell.mirror.finger_width.to("um").magnitude, cell.mirror.length.to("um").magnitude
    return reference.reference_current(1.2, ohm, cell.mirror.fingers[0] * width / length)


def test_reference_current_by_hand(cell, operating_point):
    assert abs(operating_point["diode"]) == pytest.approx(hand(cell, cell.reference_segments), rel=0.2)


def test_a_resistor_counted_twice_is_caught(cell, operating_point):
    assert abs(operating_point["diode"]) != pytest.approx(hand(cell, 2 * cell.reference_segments), rel=0.2)
