import dataclasses
import itertools
import re
from fractions import Fraction

import klayout.db as db
import pytest

from pairloom import library
from pairloom.base.tech import sg13g2
from pairloom.base.units import ParameterError
from pairloom.base.writers import write_views
from pairloom.cells.mirror_cells import MirrorCell
from pairloom.cells.ringed import CENTROID_TOLERANCE_NM
from pairloom.checks.layout_check import CentroidRule, check_layout
from pairloom.primitives.centroid import centroid, centroid_pattern, check_pattern
from pairloom.primitives.mirror import Mirror

PORTS = ["DIODE", "COPY", "G", "S", "B", "VSS"]


def nmos_mirror(**fields):
    values = dict(name="nmos_mirror", model="sg13_lv_nmos", fingers=(4, 4, 8), finger_width="0.5 um",
                  length="0.5 um", device_names=("MA", "MB", "MC"), drains=("DA", "DB", "DC"))
    values.update(fields)
    return Mirror(**values)


# constructor

@pytest.mark.parametrize("field, value, words", [
    ("finger_width", "1 ohm", "not in"),
    ("finger_width", 1.0, "has no unit"),
    ("length", "2 s", "not in"),
    ("finger_width", "1.003 um", "grid"),
    ("length", "2.0001 um", "grid"),
    ("finger_width", "0.295 um", "out of range; it must be >= 0.3 µm"),
    ("finger_width", "0.15 um", "out of range"),
    ("length", "0.125 um", "out of range"),
    ("bus_width", "0.15 um", "out of range"),
    ("dummies", 0, "out of range"),
    ("model", "nokit_pmos", "not one of"),
    ("model", "sg13_hv_pmos", "not one of"),
])
def test_bad_fields_raise(field, value, words):
    with pytest.raises(ParameterError, match=f"^{field}: .*{words}"):
        Mirror(**{field: value})


@pytest.mark.parametrize("model", ["sg13_lv_pmos", "sg13_lv_nmos"])
def test_smallest_sizes_are_taken(model):
    # the kit allows 0.15 um, and a contacted diffusion strip needs 0.3 um
    tech = sg13g2()
    width = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    mirror = Mirror(model=model, finger_width=f"{width:.3f} um", length=f"{tech.rule('pmos_minL')} um")
    assert mirror.devices()[0].endswith("w=0.6u l=0.13u ng=2")


@pytest.mark.parametrize("fingers, words", [
    ((3, 1), "no common-centroid row of 3 A and 1 B fingers; both counts must be even"),
    ((1, 2), "1 \\+ 2 is odd"),
    ((2, 2, 2), "no common-centroid row of 2 A, 2 B and 2 C fingers"),
    ((8,), "two or more"),
    ((2, 2.5), "not a whole number"),
    ((2, 0), "out of range"),
    ("28", "not a list"),
])
def test_finger_counts_without_an_order_raise(fingers, words):
    count = len(fingers) if isinstance(fingers, tuple) else 2
    nets = {"device_names": tuple(f"M{index}" for index in range(count)),
            "drains": tuple(f"D{index}" for index in range(count))}
    with pytest.raises(ParameterError, match=f"^fingers: .*{words}"):
        Mirror(fingers=fingers, **nets)


@pytest.mark.parametrize("fields, words", [
    ({"drains": ("G", "COPY")}, "drains: G clashes with the nets G, S, B"),
    ({"drains": ("DIODE", "B")}, "drains: B clashes"),
    ({"drains": ("VSS", "COPY")}, "drains: VSS clashes"),
    ({"drains": ("DIODE", "diode")}, "drains: DIODE, diode holds one name twice"),
    ({"device_names": ("M1", "M1")}, "device_names: M1, M1 holds one name twice"),
    ({"drains": ("DIODE",)}, "drains: 1 names for 2 devices"),
    ({"device_names": ("M1", "M2", "M3")}, "device_names: 3 names for 2 devices"),
    ({"drains": ("D-1", "COPY")}, "drains: 'D-1' is not a name"),
    ({"drains": "DIODE"}, "drains: 'DIODE' is not a list of names"),
])
def test_clashing_names_raise(fields, words):
    with pytest.raises(ParameterError, match=f"^{re.escape(words)}"):
        Mirror(**fields)


def test_hand_order_off_centre_is_refused():
    # the diode's pair one finger pitch left of the centre, drains still apart
    with pytest.raises(ParameterError, match="^pattern: 'BBBAABBBBB' is not common centroid; the centroids are "
                                             "1.25 finger pitches apart"):
        Mirror(pattern="BBBAABBBBB")
    assert Mirror(pattern="BAABBBBAAB", fingers=(4, 6)).pattern == "BAABBBBAAB"


# orders

def test_bias_mirror_order():
    mirror = library.bias_mirror()
    assert mirror.pattern == "ABBBBBBBBA"
    assert centroid(mirror.pattern, "A") == centroid(mirror.pattern, "B") == Fraction(9, 2)


@pytest.mark.parametrize("counts, pattern", [
    ((4, 4, 8), "ACCBBCCAACCBBCCA"),
    ((2, 2, 4), "ACCBBCCA"),
    ((4, 2, 2), "BAACCAAB"),
    ((2, 4, 6, 8), "ADDCCBBDDCCDDBBCCDDA"),
])
def test_orders_of_three_and_four_devices(counts, pattern):
    assert centroid_pattern(*counts) == pattern
    check_pattern(pattern, *counts)


def drain_ended_rows(length, letters):
    """Every row of single end fingers and inner pairs that share a drain."""
    for units in itertools.product(letters, repeat=length // 2 + 1):
        yield units[0] + "".join(unit * 2 for unit in units[1:-1]) + units[-1]


def two_row_order(counts, letters) -> bool:
    """Whether two drain-ended rows, each centred on one axis, put every device's centroid on one point."""
    total = sum(counts)
    for first in range(2, total - 1, 2):
        second = total - first
        for top in drain_ended_rows(first, letters):
            rest = tuple(count - top.count(letter) for count, letter in zip(counts, letters))
            # the same share of every device in the second row, or the vertical centroids differ
            if min(rest) < 0 or len({Fraction(part, count) for part, count in zip(rest, counts)}) != 1:
                continue
            for bottom in drain_ended_rows(second, letters):
                if tuple(bottom.count(letter) for letter in letters) != rest:
                    continue
                offsets = set()
                for count, letter in zip(counts, letters):
                    moments = [index - Fraction(len(row) - 1, 2) for row in (top, bottom)
                               for index, found in enumerate(row) if found == letter]
                    offsets.add(sum(moments) / count)
                if len(offsets) == 1:
                    return True
    return False


def test_two_rows_never_take_counts_that_one_row_refuses():
    # With drain-ended rows, every count that two rows can hold in common centroid also has a one-row order.
    for devices in (2, 3):
        letters = "ABC"[:devices]
        for counts in itertools.product(range(1, 7), repeat=devices):
            if sum(counts) > 10:
                continue
            try:
                centroid_pattern(*counts)
            except ParameterError:
                assert not two_row_order(counts, letters), counts


# views

def test_spice_lines():
    mirror = library.bias_mirror()
    assert mirror.devices() == ["XMDIODE DIODE G S B sg13_lv_pmos w=2u l=2u ng=2",
                                "XMCOPY COPY G S B sg13_lv_pmos w=8u l=2u ng=8"]
    assert mirror.dummy_devices() == ["XDUMMYL0 DIODE DIODE DIODE B sg13_lv_pmos w=1u l=2u ng=1",
                                      "XDUMMYR0 DIODE DIODE DIODE B sg13_lv_pmos w=1u l=2u ng=1"]
    assert [port.name for port in mirror.ports()] == ["DIODE", "COPY", "G", "S", "B"]


def gds_labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    names = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        names += [shape.text.string for shape in top.shapes(index).each() if shape.is_text()]
    return names


def lef_pins(path):
    return re.findall(r"^  PIN (\S+)$", path.read_text(), flags=re.M)


def spice_ports(path):
    header = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
    return header.split()[2:]


@pytest.mark.parametrize("name", ["mirror_cell", "mirror_twin"])
def test_ports_labels_and_pins_are_one_list(built, name):
    _, views = built[name]
    ports = spice_ports(views["spice"])
    assert ports == PORTS
    assert lef_pins(views["lef"]) == ports
    assert sorted(gds_labels(views["gds"])) == sorted(ports)


def test_twin_shares_the_schematic(built):
    cell_lines = built["mirror_cell"][1]["spice"].read_text().splitlines()
    twin_lines = built["mirror_twin"][1]["spice"].read_text().splitlines()
    assert cell_lines[2:-1] == twin_lines[2:-1]


def gates(path, cell_name):
    """Centre x of each gate (Activ AND GatPoly), left to right, nm."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    layer = lambda name: layout.layer(*sg13g2().layer(name).spec)
    region = db.Region(cell.begin_shapes_rec(layer("Activ"))) & db.Region(cell.begin_shapes_rec(layer("GatPoly")))
    return sorted(Fraction(polygon.bbox().left + polygon.bbox().right, 2) for polygon in region.merged().each())


def test_drawn_centroid_of_each_device(built):
    cell, views = built["mirror_cell"]
    mirror = cell.mirror
    centres = gates(views["gds"], "mirror_cell")
    order = mirror.finger_devices()
    assert len(centres) == len(order) == 12
    fingers = [x for x, device in zip(centres, order) if device != "D"]
    middle = sum(fingers) / len(fingers)
    for letter in "AB":
        own = [x for x, device in zip(centres, order) if device == letter]
        assert abs(sum(own) / len(own) - middle) <= CENTROID_TOLERANCE_NM


def test_every_drawn_mirror_has_a_centroid_rule(built):
    covered = []
    for name, (cell, views) in built.items():
        layout = db.Layout()
        layout.read(str(views["gds"]))
        subcells = {each.name for each in layout.each_cell()}
        for field in dataclasses.fields(cell):
            mirror = getattr(cell, field.name)
            if isinstance(mirror, Mirror) and mirror.name in subcells:
                # a rule over every MOS, or over the mirror's own kind alone
                rules = [CentroidRule(mirror.name, mirror.drains, CENTROID_TOLERANCE_NM, kind)
                         for kind in ("mos", mirror.kind)]
                assert any(rule in cell.layout_rules().centroids for rule in rules), name
                covered.append(name)
    assert covered == ["mirror_cell", "bias_cell"]


@pytest.mark.parametrize("name, lines", [
    ("mirror_cell", ["PASS mirror_cell_core ring: closed ntap ring (Activ AND NWell NOT pSD) around 12 pmos devices",
                     "PASS mirror_cell_core ring: closed ptap ring (Activ AND pSD NOT NWell) around 12 mos devices",
                     "PASS bias_mirror centroid: largest offset 0.0 nm (DIODE), tolerance 5 nm (DIODE 0.0 nm over 2 "
                     "fingers, COPY 0.0 nm over 8 fingers"]),
    ("mirror_twin", ["PASS mirror_twin_core ring: closed ntap ring (Activ AND NWell NOT pSD) around 10 pmos devices",
                     "PASS mirror_twin_core ring: closed ptap ring (Activ AND pSD NOT NWell) around 10 mos devices"]),
])
def test_library_cell_passes_check_layout(built, name, lines):
    cell, views = built[name]
    findings = check_layout(views["gds"], cell.layout_rules())
    assert len(findings) == len(lines)
    for finding, start in zip(findings, lines):
        assert finding.line().startswith(start)


def layer_area(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*sg13g2().layer(name).spec))).area()


def test_pmos_and_nmos_mirrors_draw(tmp_path):
    pmos_layout, pmos_cell = library.bias_mirror().layout()
    nmos = nmos_mirror()
    nmos_layout, nmos_cell = nmos.layout()
    assert layer_area(pmos_layout, pmos_cell, "NWell") > 0 and layer_area(pmos_layout, pmos_cell, "pSD") > 0
    assert layer_area(nmos_layout, nmos_cell, "NWell") == 0 and layer_area(nmos_layout, nmos_cell, "pSD") == 0
    assert nmos.pattern == "ACCBBCCAACCBBCCA"
    assert nmos.devices()[2] == "XMC DC G S B sg13_lv_nmos w=4u l=0.5u ng=8"

    # the NMOS mirror in its ptap ring on B
    cell = MirrorCell(name="nmos_mirror_cell", mirror=nmos)
    assert cell.port_names() == ["DA", "DB", "DC", "G", "S", "B"]
    views = write_views(cell, tmp_path)
    assert lef_pins(views["lef"]) == cell.port_names()
    findings = check_layout(views["gds"], cell.layout_rules())
    assert [finding.line().split(":")[0] for finding in findings] == [
        "PASS nmos_mirror_cell_core ring", "PASS nmos_mirror centroid"]
    assert "DA 0.0 nm over 4 fingers, DB 0.0 nm over 4 fingers, DC 0.0 nm over 8 fingers" in findings[1].message


def test_isolated_mirror_cell_is_refused():
    with pytest.raises(ParameterError, match="^isolated: "):
        MirrorCell(isolated=True)
