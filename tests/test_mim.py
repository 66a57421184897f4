import itertools
import math
import re
import shutil
import subprocess
import sys
from collections import Counter
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from pairloom import library
from pairloom.base.pcell import PCellError, PCellRunner
from pairloom.base.tech import sg13g2
from pairloom.base.units import ParameterError, Q_
from pairloom.cells.mim_cells import MimCell, SteeringCell, twin_array
from pairloom.mim_bench import LOWEST_RESONANCE
from pairloom.primitives.mim import (Capacitor, MimArray, array_inductance, mutual_inductance, path_segments,
                                     plan_units, unit_capacitance)
from pairloom.primitives.spiral_model import _self_inductance

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RUNNER = PCellRunner(BUILD / "pcells")
PATCH = ROOT / "tests" / "faults" / "cout_off_centre.patch"

# one 5 um unit at typ: 1.5 fF/um2 * 25 um2 + 0.04 fF/um * 20 um
UNIT = 38.3

MIM_CELLS = ["cex_cell", "cex_twin", "cout_cell", "cout_twin", "decap_cell", "decap_twin", "steer_cell", "steer_twin"]


def cap(device, value, top="A", bottom="B", wiring=0.0):
    value = value if isinstance(value, str) else Q_(value, "fF")
    return Capacitor(device, value, top, bottom, Q_(wiring, "fF"))


def array(*capacitors, **fields):
    fields.setdefault("unit", "5 um")
    return MimArray(capacitors=tuple(capacitors), **fields)


@pytest.fixture(scope="module")
def cells():
    return {cell.name: cell for cell in library.cells(RUNNER)}


# constructor

@pytest.mark.parametrize("capacitors, fields, start", [
    ((cap("C1", 2.5 * UNIT),), {},
     "capacitors[0].value: C1 of 95.75 fF can't be made of whole 38.3 fF units within 1%; the nearest, 2, give "
     "76.6 fF"),
    ((cap("C1", 3 * UNIT), cap("C2", 0.4 * UNIT, "B", "C")), {}, "capacitors[1].value: C2 of 15.32 fF can't be made"),
    ((cap("C1", 3 * UNIT),), {"unit": "1.135 um"}, "unit: 1.135 µm is out of range; it must be >= 1.14"),
    ((cap("C1", 3 * UNIT),), {"unit": "1.14 um"}, "unit: 1.14 µm is narrower than the 2 um top-plate feed"),
    ((cap("C1", 3 * UNIT),), {"unit": "1.995 um"}, "unit: 1.995 µm is narrower than the 2 um top-plate feed"),
    ((cap("C1", 3 * UNIT),), {"unit": "28.005 um"}, "unit: 28.005 µm is out of range; it must be <= 28"),
    ((cap("C1", 3 * UNIT),), {"unit": "5 fF"}, "unit: 5 fF is not in µm"),
    ((cap("C1", 3 * UNIT),), {"unit": 5.0}, "unit: 5.0 has no unit"),
    ((cap("C1", 3 * UNIT),), {"unit": "5.002 um"}, "unit: 5.002 µm is off the 5 nm grid"),
    ((cap("C1", "100 ohm"),), {}, "capacitors[0].value: 100 Ω is not in fF"),
    ((Capacitor("C1", 114.9, "A", "B"),), {}, "capacitors[0].value: 114.9 has no unit"),
    ((cap("C1", 0.0),), {}, "capacitors[0].value: 0.0 fF is out of range; it must be > 0"),
    ((cap("C1", 3 * UNIT, "A", "A"),), {}, "capacitors[0]: top and bottom are both A"),
    ((cap("C1", 3 * UNIT), cap("C1", 2 * UNIT, "B", "C")), {}, "capacitors[1].device: 'C1' is used twice"),
    ((cap("C1", 114.9, wiring=114.9),), {}, "capacitors[0].wiring: 114.9 fF leaves nothing of 114.9 fF"),
    ((cap("C1", 114.9, wiring=120.0),), {}, "capacitors[0].wiring: 120.0 fF leaves nothing of 114.9 fF"),
    ((cap("C1", 3 * UNIT, wiring=-1.0),), {}, "capacitors[0].wiring: -1.0 fF is out of range"),
    ((cap("C1", 3 * UNIT, "A B"),), {}, "capacitors[0].top: 'A B' is not a net name"),
    ((), {}, "capacitors: give one or more Capacitor entries"),
    ((cap("C1", 3 * UNIT), cap("C2", UNIT, "B", "C")), {}, "capacitors: C1 and C2 both have an odd number of units"),
    ((cap("C1", 4 * UNIT), cap("C2", 3 * UNIT, "B", "C")), {"columns": 4}, "columns: 4 is even"),
])
def test_bad_fields_raise(capacitors, fields, start):
    with pytest.raises(ParameterError, match="^" + re.escape(start)):
        array(*capacitors, **fields)


@pytest.mark.parametrize("unit, value", [("2 um", 3 * 6.32), ("28 um", 1180.48)])
def test_feed_width_and_largest_unit_are_allowed(unit, value):
    assert array(cap("C1", value), unit=unit).counts() == [3 if unit == "2 um" else 1]


def test_even_columns_take_even_counts_and_odd_columns_an_odd_count():
    assert array(cap("C1", 4 * UNIT), cap("C2", 4 * UNIT, "B", "C"), columns=4).column_count == 4
    assert array(cap("C1", 4 * UNIT), cap("C2", 3 * UNIT, "B", "C"), columns=3).column_count == 3


@pytest.mark.parametrize("wiring", [0.0, 20.0])
@pytest.mark.parametrize("ratio", [1.0099, 0.9901])
def test_value_just_inside_one_percent_is_taken(ratio, wiring):
    assert array(cap("C1", 3 * UNIT / ratio + wiring, wiring=wiring)).counts() == [3]


@pytest.mark.parametrize("wiring", [0.0, 20.0])
@pytest.mark.parametrize("ratio", [1.0101, 0.9899])
def test_value_just_past_one_percent_fails(ratio, wiring):
    with pytest.raises(ParameterError, match=r"^capacitors\[0\]\.value: C1 of .* within 1%; the nearest, 3, give "
                                             r"114.9 fF"):
        array(cap("C1", 3 * UNIT / ratio + wiring, wiring=wiring))


# plan_units

def fewest_by_search(values, accept, least=2.5, most=25.0):
    """Every split into whole counts, fewest first, against every side on the 10 nm grid."""
    sides = np.arange(round(least * 100), round(most * 100) + 1) / 100
    units = 1.5 * sides ** 2 + 0.16 * sides
    for total in range(len(values), 401):
        for counts in itertools.product(range(1, total + 1), repeat=len(values)):
            if sum(counts) != total or (len(values) > 1 and sum(number % 2 for number in counts) > 1):
                continue
            errors = np.max([np.abs(number * units / value - 1) for number, value in zip(counts, values)], axis=0)
            if (errors <= accept).any():
                return total
    return None


def largest_error(values, side, counts):
    unit = unit_capacitance(side.to("um").magnitude)
    return max(abs(number * unit / value - 1) for number, value in zip(counts, values))


@pytest.mark.parametrize("values, accept, side, counts", [
    ([277.6, 171.2], 0.01, 4.74, [8, 5]),
    ([277.6, 171.2], 0.005, 3.72, [13, 8]),
    ([23.41], 0.005, 3.9, [1]),
    ([4959.1], 0.005, 23.42, [6]),
    ([100.0, 50.0], 0.005, 5.72, [2, 1]),
    ([300.0, 100.0], 0.005, 5.72, [6, 2]),
    ([100.0, 100.0], 0.005, 5.72, [2, 2]),
    ([350.1, 485.3], 0.005, 5.36, [8, 11]),
])
def test_plan_gives_the_fewest_units_within_accept(values, accept, side, counts):
    planned_side, planned = plan_units(values, accept=accept)
    assert (planned_side, planned) == (Q_(side, "um"), counts)
    assert largest_error(values, planned_side, planned) <= accept
    assert sum(planned) == fewest_by_search(values, accept)
    if len(values) > 1:
        assert sum(number % 2 for number in planned) <= 1


@pytest.mark.parametrize("values, side, counts", [
    ([362.9, 79.3], 5.11, [9, 2]),
    ([267.1, 52.6], 4.15, [10, 2]),
])
def test_plan_finds_counts_that_need_another_side(values, side, counts):
    assert largest_error(values, Q_(side, "um"), counts) <= 0.01
    assert fewest_by_search(values, 0.01) == sum(counts)
    _, planned = plan_units(values, accept=0.01)
    assert sum(planned) == sum(counts)


def test_two_odd_counts_are_skipped():
    # 3 and 1 units hold 300 and 100 fF, but both are odd
    side, counts = plan_units([300.0, 100.0])
    assert counts == [6, 2]
    assert largest_error([300.0, 100.0], Q_(8.11, "um"), [3, 1]) < 0.005


@pytest.mark.parametrize("values, more", [
    ([277.6, 171.2], (3.72, [13, 8])),
    ([23.41], (2.74, [2])),
])
def test_accept_just_past_the_plans_error_takes_more_units(values, more):
    side, counts = plan_units(values, accept=0.01)
    error = largest_error(values, side, counts)
    assert plan_units(values, accept=error * 1.000001) == (side, counts)
    assert plan_units(values, accept=error * 0.999999) == (Q_(more[0], "um"), more[1])


def test_no_unit_within_accept_fails():
    with pytest.raises(ParameterError, match="^values: no unit from 2.5 to 25 um gives"):
        plan_units([100.0, 50.0], accept=0.0001)
    with pytest.raises(ParameterError, match="^values: no unit from 2.5 to 25 um gives"):
        plan_units([1.0])


def test_counts_follow_the_values_in_either_order():
    assert plan_units([277.6, 171.2], accept=0.01) == (Q_(4.74, "um"), [8, 5])
    assert plan_units([171.2, 277.6], accept=0.01) == (Q_(4.74, "um"), [5, 8])
    assert plan_units([50.0, 100.0]) == (Q_(5.72, "um"), [1, 2])


@pytest.mark.parametrize("values", [[], [0.0], [-5.0], [100.0, 0.0], [100.0, -1.0]])
def test_garbled_values_raise(values):
    with pytest.raises(ParameterError, match="^values: .* must be positive capacitances"):
        plan_units(values)


# placement

PLACED = {
    "odd_second": ((cap("C1", 4 * UNIT), cap("C2", 3 * UNIT, "B", "C")), {}),
    "odd_first": ((cap("C1", 3 * UNIT), cap("C2", 4 * UNIT, "B", "C")), {}),
    "three": ((cap("C1", 2 * UNIT), cap("C2", 6 * UNIT, "C", "D"), cap("C3", 5 * UNIT, "E", "F")), {}),
    "even_columns": ((cap("C1", 6 * UNIT), cap("C2", 6 * UNIT, "B", "VSS")), {"columns": 4}),
    "odd_columns": ((cap("C1", 8 * UNIT), cap("C2", 5 * UNIT, "B", "VSS")), {"columns": 5}),
}


def placed(name):
    if name == "cout":
        return library.cout_array(RUNNER)
    capacitors, fields = PLACED[name]
    return array(*capacitors, **fields)


def places_of(array):
    found = {}
    for place, index in array.placement.items():
        found.setdefault(index, []).append(place)
    return found


@pytest.mark.parametrize("name", ["cout"] + list(PLACED))
def test_every_centroid_is_the_grid_centre(name):
    array = placed(name)
    rows, columns = array.rows, array.column_count
    centre = (Fraction(rows - 1, 2), Fraction(columns - 1, 2))
    boxes = [array.unit_box(row, column) for row in range(rows) for column in range(columns)]
    middle = (Fraction(min(box[0] for box in boxes) + max(box[2] for box in boxes), 2),
              Fraction(min(box[1] for box in boxes) + max(box[3] for box in boxes), 2))
    for index, places in places_of(array).items():
        assert sum(Fraction(row) for row, _ in places) / len(places) == centre[0], index
        assert sum(Fraction(column) for _, column in places) / len(places) == centre[1], index
        units = [array.unit_box(*place) for place in places]
        assert sum(Fraction(box[0] + box[2], 2) for box in units) / len(units) == middle[0], index
        assert sum(Fraction(box[1] + box[3], 2) for box in units) / len(units) == middle[1], index


@pytest.mark.parametrize("name", ["cout"] + list(PLACED))
def test_every_pair_is_point_symmetric(name):
    array = placed(name)
    counts = array.counts()
    assert Counter(array.placement.values()) == dict(enumerate(counts))
    for (row, column), index in array.placement.items():
        assert array.placement.get((array.rows - 1 - row, array.column_count - 1 - column)) == index
    odd = [index for index, number in enumerate(counts) if number % 2]
    if odd:
        assert array.placement[(array.rows // 2, array.column_count // 2)] == odd[0]


def test_the_divider_grid():
    array = library.cout_array(RUNNER)
    assert array.unit == Q_(5.55, "um")
    assert array.counts() == [6, 4]
    assert (array.rows, array.column_count) == (1, 10)


@pytest.mark.parametrize("name", ["cout"] + list(PLACED))
def test_the_plain_twin_keeps_the_counts(name):
    array = placed(name)
    twin = twin_array(array, f"{array.name}_plain")
    assert twin.plain and twin.columns is None
    assert twin.counts() == array.counts()
    assert Counter(twin.placement.values()) == Counter(array.placement.values())
    assert twin.devices() == array.devices()


@pytest.mark.parametrize("name", ["cex", "cout", "decap", "steer"])
def test_cell_and_twin_have_one_ring_opening(cells, name):
    cell, twin = cells[f"{name}_cell"], cells[f"{name}_twin"]
    assert cell.opening == twin.opening
    assert cell.ring_opening() == twin.ring_opening()
    assert twin.array.plain and not cell.array.plain


# views

def built_views(name):
    paths = {kind: BUILD / kind / f"{name}.{kind}" for kind in ("spice", "gds", "lef")}
    missing = [str(path.relative_to(ROOT)) for path in paths.values() if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not built; run make views first")
    return paths


def spice_ports(path):
    header = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
    return header.split()[2:]


def spice_body(path):
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    end = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    return lines[start + 1:end]


def lef_pins(path):
    return re.findall(r"^  PIN (\S+)$", path.read_text(), flags=re.M)


def pin_labels(path):
    """Texts in the top cell on a metal's text layer, each on a pin shape of that metal, and those off a pin."""
    tech = sg13g2()
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    on_pin, off_pin = [], []
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        text = layout.find_layer(*tech.layer(f"{metal}.text").spec)
        pin = layout.find_layer(*tech.layer(f"{metal}.pin").spec)
        if text is None:
            continue
        pins = db.Region(top.shapes(pin)) if pin is not None else db.Region()
        for shape in top.shapes(text).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point, point).enlarged(1, 1))
            (on_pin if pins.interacting(spot).count() else off_pin).append(shape.text.string)
    return on_pin, off_pin


def test_the_list_names_every_mim_cell(cells):
    assert [name for name, cell in cells.items() if isinstance(cell, (MimCell, SteeringCell))] == MIM_CELLS


@pytest.mark.parametrize("name", MIM_CELLS)
def test_ports_labels_and_pins_are_one_list(cells, name):
    views = built_views(name)
    ports = spice_ports(views["spice"])
    assert ports == cells[name].port_names()
    assert lef_pins(views["lef"]) == ports
    on_pin, off_pin = pin_labels(views["gds"])
    assert sorted(set(on_pin)) == sorted(ports)
    assert not set(off_pin) & set(ports), off_pin


@pytest.mark.parametrize("name", ["cex", "cout", "decap", "steer"])
def test_cell_and_twin_hold_the_same_devices(cells, name):
    cell_lines = spice_body(built_views(f"{name}_cell")["spice"])
    twin_lines = spice_body(built_views(f"{name}_twin")["spice"])
    assert cell_lines == twin_lines
    units = sum(cells[f"{name}_cell"].array.counts())
    assert sum(" cap_cmim " in line for line in cell_lines) == units


# the planted fault

def check_layout(folder, gds):
    return subprocess.run([sys.executable, "-m", "pairloom", "check-layout", str(gds), "--cell", "cout_cell"],
                          cwd=folder, capture_output=True, text=True)


def test_the_built_divider_is_on_centre():
    result = check_layout(ROOT, built_views("cout_cell")["gds"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS cout_array centroid: largest offset 0.0 nm" in result.stdout


def test_an_off_centre_divider_fails_check_layout(tmp_path):
    copy = tmp_path / "project"
    for folder in ("pairloom", "lna"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=copy, check=True)
    shutil.copytree(BUILD / "pcells", copy / "build" / "pcells")

    build = subprocess.run([sys.executable, "-m", "pairloom", "build", "--build", "build", "--only", "cout_cell"],
                           cwd=copy, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    result = check_layout(copy, copy / "build" / "gds" / "cout_cell.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "FAIL cout_array centroid:" in result.stdout
    assert "from the common centre" in result.stdout
    assert "PASS cout_cell_core ring" in result.stdout


# values at the cap corners

def test_corners_move_only_the_units_share():
    array = library.decap_array(RUNNER)
    assert array.unit == Q_(23.42, "um") and array.counts() == [6]
    assert array.expected("CDEC", "typ").to("fF").magnitude == pytest.approx(5000.0, rel=1e-12)

    # 6 * (0.9 * 1.5 * 23.42 ** 2 + 0.04 * 4 * 23.42) + 40.9, and 1.1 at wcs. Six units give 4958.95 fF at typ
    # where 4959.1 fF is asked for, so the hand value and expected() differ by 3e-5.
    assert array.expected("CDEC", "bcs").to("fF").magnitude == pytest.approx(4506.20, rel=1e-4)
    assert array.expected("CDEC", "wcs").to("fF").magnitude == pytest.approx(5493.50, rel=1e-4)


def test_corners_of_the_divider_scale_each_value_less_its_wiring():
    array = library.cout_array(RUNNER)
    # one 5.55 um unit: 46.20375 fF of area (1.5 fF/um2) and 0.888 fF of edge (0.04 fF/um) at typ
    for cap_corner, scale in (("typ", 1.0), ("bcs", 0.9), ("wcs", 1.1)):
        ratio = (scale * 46.20375 + 0.888) / 47.09175
        for device, value, wiring in (("C1", 287.4, 7.7), ("C2", 217.9, 26.6)):
            found = array.expected(device, cap_corner).to("fF").magnitude
            assert found == pytest.approx((value - wiring) * ratio + wiring, rel=1e-9), (device, cap_corner)


def test_without_wiring_a_corner_scales_the_units_alone():
    array = MimArray(capacitors=(cap("C1", 3 * UNIT),), unit="5 um")
    assert array.expected("C1").to("fF").magnitude == pytest.approx(114.9, rel=1e-12)
    for cap_corner, unit in (("bcs", 0.9 * 37.5 + 0.8), ("wcs", 1.1 * 37.5 + 0.8)):
        assert array.expected("C1", cap_corner).to("fF").magnitude == pytest.approx(3 * unit, rel=1e-12)
        assert array.expected("C1", cap_corner) == array.capacitance("C1", cap_corner)


def test_unknown_cap_corner_fails():
    with pytest.raises(ParameterError, match="^corner: 'nokit' is not one of typ, bcs, wcs"):
        library.cout_array(RUNNER).expected("C1", "nokit")


def test_unknown_device_fails_with_its_field():
    with pytest.raises(ParameterError, match="^device: "):
        library.cout_array(RUNNER).expected("NOKIT")


def test_unknown_device_of_capacitance_and_inductance_fails():
    array = library.cout_array(RUNNER)
    with pytest.raises(ParameterError, match="^device: no capacitor 'NOKIT' in cout_array"):
        array.capacitance("NOKIT")
    with pytest.raises(ParameterError, match="^device: no capacitor 'NOKIT' in cout_array"):
        array_inductance(array, "NOKIT")


# path inductance

BAR = [((0.0, 0.0), (100.0, 0.0))]


def test_one_bar_gives_its_partial_self_inductance():
    # Rosa and Greenhouse: 2e-7 H/m * 100 um * (ln(200 / 4) + 0.5 + 4 / 300) = 88.5 pH
    found = mutual_inductance(BAR, BAR, 2.0, 2.0)
    assert found == pytest.approx(88.5e-12, rel=0.02)
    assert found == pytest.approx(_self_inductance(100e-6, 2e-6, 2e-6), rel=0.02)


def test_two_parallel_bars():
    # 5 um apart: 2e-7 H/m * 100 um * (asinh(20) - sqrt(1.0025) + 0.05) = 54.8 pH
    beside = [((0.0, 5.0), (100.0, 5.0))]
    mutual = mutual_inductance(BAR, beside, 2.0, 2.0)
    assert mutual == pytest.approx(54.8e-12, rel=0.02)
    assert mutual_inductance(beside, BAR, 2.0, 2.0) == pytest.approx(mutual, rel=1e-12)

    # out on one, back on the other
    loop = BAR + [((100.0, 5.0), (0.0, 5.0))]
    single = mutual_inductance(BAR, BAR, 2.0, 2.0)
    both = mutual_inductance(loop, loop, 2.0, 2.0)
    assert both < single
    assert both == pytest.approx(2 * single - 2 * mutual, rel=1e-9)
    assert mutual_inductance(BAR, [((50.0, 5.0), (50.0, 80.0))], 2.0, 2.0) == 0.0


def test_a_path_of_one_unit():
    array = library.cex_array(RUNNER)
    assert array.counts() == [1]
    path = path_segments(array, (0, 0))
    assert len(path) >= 4
    own = mutual_inductance(path, path, 2.0, 2.0)
    assert own > 0
    assert array_inductance(array).to("H").magnitude == pytest.approx(own, rel=1e-9)


def resonance_ghz(array, farad):
    return 1 / (2 * math.pi * math.sqrt(array_inductance(array).to("H").magnitude * farad)) / 1e9


@pytest.mark.parametrize("make", [library.decap_array, library.steer_array])
def test_a_five_picofarad_array_resonates_above_the_stability_range(make):
    array = make(RUNNER)
    assert sum(capacitor.value.to("pF").magnitude for capacitor in array.capacitors) == pytest.approx(5.0)
    assert resonance_ghz(array, 5e-12) > LOWEST_RESONANCE


def test_the_whole_decoupling_in_one_array_resonates_inside_it():
    side, _ = plan_units([40000.0 - library.WIRING["CDEC"]])
    whole = MimArray(name="vdd_whole", unit=side, capacitors=(
        Capacitor("CDEC", Q_(40, "pF"), "VDD", "VSS", Q_(library.WIRING["CDEC"], "fF")),))
    assert resonance_ghz(whole, 40e-12) < LOWEST_RESONANCE
    assert library.DECAP_ARRAYS == 8


# a garbled PCell answer

class FakeRunner:
    def __init__(self, boxes, layer="MIM"):
        self.boxes, self.layer, self.requests = boxes, layer, []

    def load(self, requests):
        self.requests += requests
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("cmim")
        index = layout.layer(*sg13g2().layer(self.layer).spec)
        for box in self.boxes:
            top.shapes(index).insert(db.Box(*box))
        return [layout]


def test_a_square_at_the_origin_is_taken():
    runner = FakeRunner([(0, 0, 5000, 5000)])
    layout = array(cap("C1", 3 * UNIT), runner=runner).drawn
    assert layout.top_cell().name == "cmim"
    assert [request.pcell for request in runner.requests] == ["cmim"]


@pytest.mark.parametrize("boxes, layer", [
    ([(5, 0, 5005, 5000)], "MIM"),
    ([(0, 0, 4995, 5000)], "MIM"),
    ([(0, 0, 5000, 5005)], "MIM"),
    ([(0, 0, 5000, 5000), (6000, 0, 11000, 5000)], "MIM"),
    ([], "MIM"),
    ([(0, 0, 5000, 5000)], "Metal5"),
])
def test_a_garbled_pcell_answer_fails(boxes, layer):
    unit = array(cap("C1", 3 * UNIT), runner=FakeRunner(boxes, layer))
    with pytest.raises(PCellError, match="^mim_array: the cmim PCell of 5 µm gave MIM .* not one 5000 nm square at "
                                         "the origin"):
        unit.drawn


def test_given_counts_are_the_only_ones_tried():
    # 3 and 2 units hold these within 1 percent with the fewest units; 6 and 4 are asked for
    values = [279.3, 189.5]
    assert plan_units(values, accept=0.01)[1] == [3, 2]
    side, counts = plan_units(values, accept=0.01, counts=(6, 4))
    assert counts == [6, 4]
    error = largest_error(values, side, counts)
    assert error <= 0.01
    with pytest.raises(ParameterError, match=r"in \[6, 4\] units"):
        plan_units(values, accept=error * 0.999999, counts=(6, 4))


def test_counts_that_cant_share_a_centre_fail():
    with pytest.raises(ParameterError, match=r"in \[5, 3\] units"):
        plan_units([279.3, 167.6], accept=0.05, counts=(5, 3))


@pytest.mark.parametrize("tolerance", [0.0, 0.05, True, "1%"])
def test_a_garbled_tolerance_fails(tolerance):
    with pytest.raises(ParameterError, match="^tolerance: "):
        MimArray(capacitors=(cap("C1", 3 * UNIT),), unit="5 um", tolerance=tolerance)


def test_a_wider_tolerance_takes_a_value_that_one_percent_refuses():
    # 3 units of 38.3 fF against 116.1 fF less nothing: 1.03 percent short
    with pytest.raises(ParameterError, match="within 1%"):
        MimArray(capacitors=(cap("C1", 116.1),), unit="5 um")
    assert MimArray(capacitors=(cap("C1", 116.1),), unit="5 um", tolerance=0.011).counts() == [3]
    with pytest.raises(ParameterError, match="within 1.02%"):
        MimArray(capacitors=(cap("C1", 116.1),), unit="5 um", tolerance=0.0102)


def test_a_described_array_of_other_counts_fails():
    with pytest.raises(ParameterError, match="not \\[5, 4\\]"):
        library.mim_array("cout_array", [("C1", "capacitors.c1", "OUT", "RFOUT"),
                                         ("C2", "capacitors.c2", "RFOUT", "VSS")],
                          columns=10, accept=0.016, counts=(5, 4), side=5.55)
