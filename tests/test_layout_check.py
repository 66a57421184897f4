import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pairloom.base.tech import sg13g2
from pairloom.checks.layout_check import (CentroidRule, LayoutCheckError, LayoutRules, RingRule, WellTieRule, counted,
                                          main, rules_from_json, rules_to_json)

CASES = Path(__file__).parent / "cases" / "layout_check"

# ring opening of the synthetic cells, nm
OPENING = (0, 0, 10000, 6000)
RING = 500


def new_cell(name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def draw(cell, name, box):
    layer = sg13g2().layer(name)
    cell.shapes(cell.layout().layer(layer.layer, layer.datatype)).insert(db.Box(*box))


def label(cell, name, text, x, y):
    layer = sg13g2().layer(name)
    cell.shapes(cell.layout().layer(layer.layer, layer.datatype)).insert(db.Text(text, db.Trans(x, y)))


def ring_sides(gap=False):
    left, bottom, right, top = OPENING
    sides = [(left - RING, bottom - RING, right + RING, bottom), (left - RING, top, right + RING, top + RING),
             (left - RING, bottom, left, top)]
    if gap:
        middle = (bottom + top) // 2
        sides += [(right, bottom, right + RING, middle - 100), (right, middle + 100, right + RING, top)]
    else:
        sides.append((right, bottom, right + RING, top))
    return sides


def draw_ring(cell, kind="ptap", gap=False, implant=30):
    """The ring around OPENING; a ptap ring's pSD overlaps its Activ by `implant` nm, or is left out with None."""
    for side in ring_sides(gap):
        if kind == "nwell":
            draw(cell, "NWell", side)
            continue
        draw(cell, "Activ", side)
        if implant is not None:
            left, bottom, right, top = side
            draw(cell, "pSD", (left - implant, bottom - implant, right + implant, top + implant))


def draw_finger(cell, x, y, drain, source="S", pmos=False):
    """One transistor with its gate centred on (x, y), source on the left and drain on the right; a PMOS has
    pSD over its active and sits in an NWell."""
    draw(cell, "Activ", (x - 400, y - 500, x + 400, y + 500))
    if pmos:
        draw(cell, "pSD", (x - 600, y - 800, x + 600, y + 800))
        draw(cell, "NWell", (x - 700, y - 900, x + 700, y + 900))
    draw(cell, "GatPoly", (x - 65, y - 700, x + 65, y + 700))
    for side, net in ((-1, source), (1, drain)):
        middle = x + side * 255
        draw(cell, "Cont", (middle - 80, y - 80, middle + 80, y + 80))
        draw(cell, "Metal1", (middle - 120, y - 300, middle + 120, y + 300))
        label(cell, "Metal1.text", net, middle, y)


def draw_gate(cell, box):
    """A bare gate: Activ and GatPoly on one box."""
    draw(cell, "Activ", box)
    draw(cell, "GatPoly", box)


def write(layout, path):
    layout.write(str(path))
    return path


def run(tmp_path, gds, rules, capsys):
    rules_path = tmp_path / "rules.json"
    rules_path.write_text(rules_to_json(rules))
    status = main([str(gds), "--rules", str(rules_path)])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def ring_rules(kind="ptap", devices="mos"):
    return LayoutRules("top", rings=(RingRule("core", kind, devices),))


def centroid_rules(*groups):
    return LayoutRules("top", centroids=tuple(CentroidRule(*group) for group in groups))


# guard rings

def ring_cell(tmp_path, *gates, kind="ptap", gap=False, implant=30):
    layout, cell = new_cell()
    draw_ring(cell, kind, gap, implant)
    for box in gates:
        draw_gate(cell, box)
    return write(layout, tmp_path / "ring.gds")


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_closed_ring_passes(tmp_path, capsys, kind):
    gds = ring_cell(tmp_path, (1000, 1000, 9000, 5000), kind=kind)
    status, lines, _ = run(tmp_path, gds, ring_rules(kind), capsys)
    assert status == 0
    layers = "Activ AND pSD NOT NWell" if kind == "ptap" else "NWell"
    assert lines == [f"PASS core ring: closed {kind} ring ({layers}) "
                     "around 1 mos device (Activ AND GatPoly), clearance 1000 nm to the nearest, "
                     "at (1000, 1000, 9000, 5000)"]


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_ring_with_one_gap_fails(tmp_path, capsys, kind):
    gds = ring_cell(tmp_path, (1000, 1000, 9000, 5000), kind=kind, gap=True)
    status, lines, _ = run(tmp_path, gds, ring_rules(kind), capsys)
    assert status == 1
    assert len(lines) == 1 and lines[0].startswith(f"FAIL core ring: no closed {kind} ring")


def test_active_ring_without_implant_fails(tmp_path, capsys):
    gds = ring_cell(tmp_path, (1000, 1000, 9000, 5000), implant=None)
    status, lines, _ = run(tmp_path, gds, ring_rules(), capsys)
    assert status == 1
    assert lines[0].startswith("FAIL core ring: no closed ptap ring")


@pytest.mark.parametrize("box, status, figure", [
    (OPENING, 0, "clearance 0 nm to the nearest, at (0, 0, 10000, 6000)"),
    ((0, 0, 10001, 6000), 1, "the one at (0, 0, 10001, 6000) sticks out of the closest opening by 1 nm"),
    ((-1, 0, 10000, 6000), 1, "the one at (-1, 0, 10000, 6000) sticks out of the closest opening by 1 nm"),
    ((2000, 2000, 8000, 6300), 1, "sticks out of the closest opening by 300 nm"),
])
def test_device_against_the_opening(tmp_path, capsys, box, status, figure):
    # pSD flush with the ring's Activ, so that a gate's Activ touching the ring stays out of the ptap
    result, lines, _ = run(tmp_path, ring_cell(tmp_path, box, implant=0), ring_rules(), capsys)
    assert result == status
    assert len(lines) == 1 and lines[0].startswith("PASS core ring" if status == 0 else "FAIL core ring")
    assert lines[0].endswith(figure)


@pytest.mark.parametrize("left, right", [(200, 700), (700, 200)])
def test_least_clearance_is_named(tmp_path, capsys, left, right):
    near = min(left, right)
    gates = [(left, 1000, 3000, 5000), (7000, 1000, 10000 - right, 5000)]
    status, lines, _ = run(tmp_path, ring_cell(tmp_path, *gates), ring_rules(), capsys)
    assert status == 0
    nearest = gates[0] if left == near else gates[1]
    assert lines == [f"PASS core ring: closed ptap ring (Activ AND pSD NOT NWell) around 2 mos devices "
                     f"(Activ AND GatPoly), clearance {near} nm to the nearest, at ({', '.join(map(str, nearest))})"]


@pytest.mark.parametrize("left, right", [(300, 700), (700, 300)])
def test_two_devices_outside_fail_on_the_larger_overhang(tmp_path, capsys, left, right):
    # beyond the ring on either side, reaching 1000 nm plus `left` or `right` past the opening
    gates = [(-1000 - left, 1000, -800, 5000), (10800, 1000, 11000 + right, 5000), (4000, 1000, 6000, 5000)]
    status, lines, _ = run(tmp_path, ring_cell(tmp_path, *gates), ring_rules(), capsys)
    assert status == 1
    far = gates[0] if left > right else gates[1]
    assert lines == ["FAIL core ring: of 3 mos devices (Activ AND GatPoly), 2 lie outside every closed ptap ring "
                     f"(Activ AND pSD NOT NWell); the one at ({', '.join(map(str, far))}) sticks out of the closest "
                     "opening by 1700 nm"]


def test_one_device_outside_a_full_ring_fails(tmp_path, capsys):
    gates = [(1000, 1000, 9000, 5000), (12000, 1000, 13000, 5000)]
    status, lines, _ = run(tmp_path, ring_cell(tmp_path, *gates), ring_rules(), capsys)
    assert status == 1
    assert lines[0].startswith("FAIL core ring: of 2 mos devices (Activ AND GatPoly), 1 lies outside")
    assert lines[0].endswith("the one at (12000, 1000, 13000, 5000) sticks out of the closest opening by 3000 nm")


@pytest.mark.parametrize("pin_bottom, status", [(0, 0), (-1, 1)])
def test_inductor_marker_and_pins_must_be_inside(tmp_path, capsys, pin_bottom, status):
    layout, cell = new_cell()
    draw_ring(cell)
    draw(cell, "IND", (1000, 1000, 9000, 5000))
    draw(cell, "IND.pin", (2000, pin_bottom, 3000, 1500))
    # a gate outside the ring, which the inductor rule does not hold
    draw_gate(cell, (12000, 1000, 13000, 5000))
    result, lines, _ = run(tmp_path, write(layout, tmp_path / "spiral.gds"), ring_rules(devices="inductor"), capsys)
    assert result == status
    if status:
        assert lines[0].endswith("sticks out of the closest opening by 1 nm")
    else:
        assert lines[0].startswith("PASS core ring: closed ptap ring (Activ AND pSD NOT NWell) around 1 inductor "
                                   "device (IND and IND.pin), clearance 0 nm")


@pytest.mark.parametrize("devices, gates", [("mos", []), ("inductor", [(1000, 1000, 9000, 5000)])])
def test_ring_without_devices_fails(tmp_path, capsys, devices, gates):
    status, lines, _ = run(tmp_path, ring_cell(tmp_path, *gates), ring_rules(devices=devices), capsys)
    assert status == 2
    assert lines == [f"ERROR core ring: no {devices} device "
                     f"({'Activ AND GatPoly' if devices == 'mos' else 'IND and IND.pin'}) is drawn, "
                     "so there is nothing to check"]


def outside_fingers(tmp_path, *options):
    script = CASES / "make_outside_fingers.py"
    gds = tmp_path / "outside_fingers.gds"
    subprocess.run([sys.executable, str(script), str(gds), *options], check=True, capture_output=True)
    return gds, gds.with_suffix(".json")


def test_fingers_outside_the_ring_fail(tmp_path, capsys):
    gds, rules = outside_fingers(tmp_path)
    status = main([str(gds), "--rules", str(rules)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert lines[0] == ("FAIL core ring: of 6 mos devices (Activ AND GatPoly), 2 lie outside every closed ptap "
                        "ring (Activ AND pSD NOT NWell); the one at (-5065, 2500, -4935, 3500) sticks out of the "
                        "closest opening by 5065 nm")
    # both centroids stay at x = 5 um, so only the ring rule sees the two fingers
    assert lines[1].startswith("PASS pair centroid: largest offset 0.0 nm")


def test_fingers_inside_the_ring_pass(tmp_path, capsys):
    gds, rules = outside_fingers(tmp_path, "--outside")
    assert main([str(gds), "--rules", str(rules)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("PASS core ring: closed ptap ring (Activ AND pSD NOT NWell) around 4 mos devices")


# centroids

def draw_pair(cell, first, second, dx, dy, y=0, pmos=False):
    """Two fingers each, the second net's moved by (dx, dy), so each device lies half of that from the centre."""
    for x in (0, 6000):
        draw_finger(cell, x, y, first, pmos=pmos)
    for x in (2000, 4000):
        draw_finger(cell, x + dx, y + dy, second, pmos=pmos)


def offset_cell(tmp_path, dx, dy):
    layout, cell = new_cell()
    draw_pair(cell, "DA", "DB", dx, dy)
    # a shorted dummy far out, which must not count
    draw_finger(cell, 20000, 0, "DA", source="DA")
    return write(layout, tmp_path / "offset.gds")


@pytest.mark.parametrize("dx, dy, status, offset", [
    (40, 0, 0, "20.0"), (42, 0, 1, "21.0"),
    (0, 40, 0, "20.0"), (0, 42, 1, "21.0"),
    (24, 32, 0, "20.0"), (24, 34, 1, "20.8"),
])
def test_offset_against_tolerance(tmp_path, capsys, dx, dy, status, offset):
    gds = offset_cell(tmp_path, dx, dy)
    result, lines, _ = run(tmp_path, gds, centroid_rules(("pair", ("DA", "DB"), 20)), capsys)
    assert result == status
    assert len(lines) == 1
    if status:
        assert lines[0].startswith(f"FAIL pair centroid: DA is {offset} nm from the common centre")
    else:
        assert lines[0].startswith(f"PASS pair centroid: largest offset {offset} nm (DA)")
    assert f"DA {offset} nm over 2 fingers, DB {offset} nm over 2 fingers" in lines[0]


@pytest.mark.parametrize("nets", [("DA", "DB"), ("DB", "DA")])
def test_device_with_the_larger_offset_is_named(tmp_path, capsys, nets):
    # DA: three fingers around (2000, 0); DB: one finger at (2000, 4000); the centre is (2000, 1000)
    layout, cell = new_cell()
    for x in (0, 2000, 4000):
        draw_finger(cell, x, 0, "DA")
    draw_finger(cell, 2000, 4000, "DB")
    gds = write(layout, tmp_path / "uneven.gds")
    status, lines, _ = run(tmp_path, gds, centroid_rules(("pair", nets, 5)), capsys)
    assert status == 1
    assert lines[0].startswith("FAIL pair centroid: DB is 3000.0 nm from the common centre, "
                               "past the tolerance of 5 nm")
    assert "DA 1000.0 nm over 3 fingers" in lines[0]


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_two_groups_fail_on_the_larger_offset(tmp_path, capsys, order):
    layout, cell = new_cell()
    draw_pair(cell, "NA", "NB", 20, 0)
    draw_pair(cell, "FA", "FB", 60, 0, y=5000)
    groups = {"near": ("near", ("NA", "NB"), 20), "far": ("far", ("FA", "FB"), 20)}
    status, lines, _ = run(tmp_path, write(layout, tmp_path / "groups.gds"),
                           centroid_rules(*(groups[name] for name in order)), capsys)
    assert status == 1
    by_group = {line.split()[1]: line for line in lines}
    assert by_group["near"].startswith("PASS near centroid: largest offset 10.0 nm")
    # both devices of a group lie equally far out, and the first listed is named
    assert by_group["far"].startswith("FAIL far centroid: FA is 30.0 nm from the common centre")



# centroids of one kind of device

def kind_cell(tmp_path, kind):
    """A PMOS pair in common centroid and an NMOS finger far off with its drain on DA, or the reverse."""
    layout, cell = new_cell()
    draw_pair(cell, "DA", "DB", 0, 0, pmos=kind == "pmos")
    draw_finger(cell, 3000, 8000, "DA", pmos=kind == "nmos")
    return write(layout, tmp_path / "kinds.gds")


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_centroid_counts_only_its_kind(tmp_path, capsys, kind):
    gds = kind_cell(tmp_path, kind)
    status, lines, _ = run(tmp_path, gds, centroid_rules(("pair", ("DA", "DB"), 5, kind)), capsys)
    assert status == 0
    assert lines[0].startswith("PASS pair centroid: largest offset 0.0 nm")
    assert "DA 0.0 nm over 2 fingers, DB 0.0 nm over 2 fingers" in lines[0]


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_centroid_of_every_mos_takes_the_far_finger(tmp_path, capsys, kind):
    gds = kind_cell(tmp_path, kind)
    status, lines, _ = run(tmp_path, gds, centroid_rules(("pair", ("DA", "DB"), 5)), capsys)
    assert status == 1
    assert lines == ["FAIL pair centroid: DB is 1600.0 nm from the common centre, past the tolerance of 5 nm "
                     "(DA 1066.7 nm over 3 fingers, DB 1600.0 nm over 2 fingers; centre (3000.0, 1600.0) nm)"]


@pytest.mark.parametrize("kind, other", [("pmos", "nmos"), ("nmos", "pmos")])
def test_centroid_of_a_kind_that_has_no_pair_cannot_be_decided(tmp_path, capsys, kind, other):
    gds = kind_cell(tmp_path, kind)
    status, lines, _ = run(tmp_path, gds, centroid_rules(("pair", ("DA", "DB"), 5, other)), capsys)
    assert status == 2
    assert lines == [f"ERROR pair centroid: no {other} device found with its drain on DB"]


def test_centroid_kind_survives_json():
    rules = centroid_rules(("pair", ("DA", "DB"), 5, "pmos"))
    assert rules_from_json(rules_to_json(rules)).centroids[0].devices == "pmos"


# well ties

TIE_ROW = -525


def frame(inner, width):
    left, bottom, right, top = inner
    return [(left - width, bottom - width, right + width, bottom), (left - width, top, right + width, top + width),
            (left - width, bottom, left, top), (right, bottom, right + width, top)]


def grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def isolated_cell(overlap=650, buried=None, contacts=True, vdd=(5000, TIE_ROW), well_gap=False, gate=True):
    """A gate in the opening of an NWell ring 1050 nm wide, whose ntap (Activ and Metal1 from 200 to 850 nm out)
    takes VDD through a row of contacts on its bottom side; nBuLay reaches `overlap` nm under the ring."""
    layout, cell = new_cell()
    sides = frame(OPENING, 1050)
    if well_gap:
        sides[3] = (10000, 0, 11050, 2900)
        sides.append((10000, 3100, 11050, 6000))
    for side in sides:
        draw(cell, "NWell", side)
    for side in frame(grown(OPENING, 200), 650):
        draw(cell, "Activ", side)
        draw(cell, "Metal1", side)
    if contacts:
        for x in range(1000, 10000, 2000):
            draw(cell, "Cont", (x - 80, TIE_ROW - 80, x + 80, TIE_ROW + 80))
    draw(cell, "nBuLay", buried or grown(OPENING, overlap))
    if vdd:
        label(cell, "Metal1.text", "VDD", *vdd)
    if gate:
        draw_gate(cell, (1000, 1000, 9000, 5000))
    return layout, cell


def tie_rules():
    return LayoutRules("top", well_ties=(WellTieRule("core", "VDD", "mos"),))


def check_tie(tmp_path, capsys, layout):
    return run(tmp_path, write(layout, tmp_path / "tie.gds"), tie_rules(), capsys)


@pytest.mark.parametrize("overlap, status, ending", [
    (650, 0, "nBuLay covers its opening and reaches 650 nm under the ring"),
    (1, 0, "nBuLay covers its opening and reaches 1 nm under the ring"),
    (0, 1, "nBuLay covers the NWell ring's opening but reaches under none of the ring"),
])
def test_buried_layer_under_the_ring(tmp_path, capsys, overlap, status, ending):
    layout, _ = isolated_cell(overlap)
    result, lines, _ = check_tie(tmp_path, capsys, layout)
    assert result == status
    assert len(lines) == 1 and lines[0].endswith(ending)
    if status == 0:
        assert lines[0].startswith("PASS core tie: 1 VDD label on an ntap of the NWell ring around 1 mos device;")


@pytest.mark.parametrize("buried, area", [((1, -650, 10650, 6650), "0.006"), ((0, -650, 10650, 5999), "0.010"),
                                          ((20000, 0, 21000, 1000), "60.000")])
def test_opening_not_covered_by_buried_layer_fails(tmp_path, capsys, buried, area):
    layout, _ = isolated_cell(buried=buried)
    status, lines, _ = check_tie(tmp_path, capsys, layout)
    assert status == 1
    assert lines == [f"FAIL core tie: nBuLay leaves {area} um2 of the NWell ring's opening bare"]


def test_ntap_without_contacts_fails(tmp_path, capsys):
    layout, _ = isolated_cell(contacts=False)
    status, lines, _ = check_tie(tmp_path, capsys, layout)
    assert status == 1
    assert lines == [f"FAIL core tie: the VDD label at (5000, {TIE_ROW}) on Metal1 reaches no ntap (Activ without "
                     "pSD) on the NWell ring through contacts"]


def test_label_on_other_metal_fails(tmp_path, capsys):
    layout, cell = isolated_cell(vdd=(12500, 3000))
    draw(cell, "Metal1", (12000, 2000, 13000, 4000))
    status, lines, _ = check_tie(tmp_path, capsys, layout)
    assert status == 1
    assert lines[0].startswith("FAIL core tie: the VDD label at (12500, 3000) on Metal1 reaches no ntap")


def test_label_on_no_metal_fails(tmp_path, capsys):
    layout, _ = isolated_cell(vdd=(12500, 3000))
    status, lines, _ = check_tie(tmp_path, capsys, layout)
    assert status == 1
    assert lines == ["FAIL core tie: the VDD label at (12500, 3000) on Metal1 sits on no Metal1"]


@pytest.mark.parametrize("first", ["good", "stray"])
def test_one_stray_label_of_two_fails(tmp_path, capsys, first):
    layout, cell = isolated_cell(vdd=None)
    draw(cell, "Metal1", (12000, 2000, 13000, 4000))
    places = {"good": (5000, TIE_ROW), "stray": (12500, 3000)}
    for name in (first, "stray" if first == "good" else "good"):
        label(cell, "Metal1.text", "VDD", *places[name])
    status, lines, _ = check_tie(tmp_path, capsys, layout)
    assert status == 1
    assert lines == ["FAIL core tie: the VDD label at (12500, 3000) on Metal1 reaches no ntap (Activ without pSD) "
                     "on the NWell ring through contacts"]


def test_ntap_on_another_well_fails(tmp_path, capsys):
    layout, cell = isolated_cell(vdd=(15000, 3000))
    draw(cell, "NWell", (14000, 2000, 16000, 4000))
    draw(cell, "Activ", (14500, 2500, 15500, 3500))
    draw(cell, "Cont", (14920, 2920, 15080, 3080))
    draw(cell, "Metal1", (14500, 2500, 15500, 3500))
    status, lines, _ = check_tie(tmp_path, capsys, layout)
    assert status == 1
    assert lines[0].startswith("FAIL core tie: the VDD label at (15000, 3000) on Metal1 reaches no ntap")


def test_ptap_in_the_well_is_no_tie(tmp_path, capsys):
    layout, cell = isolated_cell()
    for side in frame(grown(OPENING, 200), 650):
        draw(cell, "pSD", side)
    status, lines, _ = check_tie(tmp_path, capsys, layout)
    assert status == 1
    assert "reaches no ntap (Activ without pSD)" in lines[0]


def test_label_shorted_to_another_net_fails(tmp_path, capsys):
    layout, cell = isolated_cell()
    label(cell, "Metal1.text", "VSS", 5000, 6525)
    status, lines, _ = check_tie(tmp_path, capsys, layout)
    assert status == 1
    assert lines == [f"FAIL core tie: the VDD label at (5000, {TIE_ROW}) on Metal1 is on one net with VSS"]


def test_label_on_metal2_through_a_via_passes(tmp_path, capsys):
    layout, cell = isolated_cell(vdd=None)
    draw(cell, "Via1", (2920, TIE_ROW - 80, 3080, TIE_ROW + 80))
    draw(cell, "Metal2", (2500, -3000, 3500, TIE_ROW + 200))
    label(cell, "Metal2.text", "VDD", 3000, -2500)
    status, lines, _ = check_tie(tmp_path, capsys, layout)
    assert status == 0
    assert lines[0].startswith("PASS core tie: 1 VDD label on an ntap")


def test_open_well_ring_fails(tmp_path, capsys):
    layout, _ = isolated_cell(well_gap=True)
    status, lines, _ = check_tie(tmp_path, capsys, layout)
    assert status == 1
    assert lines == ["FAIL core tie: no closed NWell ring holds all 1 mos device"]


def test_missing_label_cannot_be_decided(tmp_path, capsys):
    layout, _ = isolated_cell(vdd=None)
    status, lines, _ = check_tie(tmp_path, capsys, layout)
    assert status == 2
    assert lines == ["ERROR core tie: no VDD label on Metal1.text or Metal2.text, so the tie of the NWell ring "
                     "can't be followed"]


def test_tie_without_devices_cannot_be_decided(tmp_path, capsys):
    layout, cell = isolated_cell(gate=False)
    # poly without Activ under it is no gate
    draw(cell, "GatPoly", (1000, 1000, 9000, 5000))
    status, lines, _ = check_tie(tmp_path, capsys, layout)
    assert status == 2
    assert lines[0].startswith("ERROR core tie: no mos device")


# ntap rings and the two MOS kinds

NTAP = "closed ntap ring (Activ AND NWell NOT pSD)"
PMOS = "(Activ AND GatPoly over NWell)"


def draw_pmos_gate(cell, box):
    """A PMOS gate: Activ and GatPoly on one box, with pSD and NWell 200 nm around it."""
    draw_gate(cell, box)
    draw(cell, "pSD", grown(box, 200))
    draw(cell, "NWell", grown(box, 200))


def ntap_cell(tmp_path, *gates, gap=False, well=True, implant=False, nmos=()):
    """An ntap ring around OPENING in an NWell 240 nm past its outer edge, PMOS `gates` and NMOS `nmos` gates;
    `implant` puts pSD over the ring's Activ."""
    layout, cell = new_cell()
    if well:
        draw(cell, "NWell", grown(OPENING, RING + 240))
    for side in ring_sides(gap):
        draw(cell, "Activ", side)
        if implant:
            draw(cell, "pSD", side)
    for box in gates:
        draw_pmos_gate(cell, box)
    for box in nmos:
        draw_gate(cell, box)
    return write(layout, tmp_path / "ntap.gds")


def test_closed_ntap_ring_passes(tmp_path, capsys):
    gds = ntap_cell(tmp_path, (1000, 1000, 9000, 5000))
    status, lines, _ = run(tmp_path, gds, ring_rules("ntap", "pmos"), capsys)
    assert status == 0
    assert lines == [f"PASS core ring: {NTAP} around 1 pmos device {PMOS}, clearance 1000 nm to the nearest, "
                     "at (1000, 1000, 9000, 5000)"]


def test_ntap_ring_with_one_gap_fails(tmp_path, capsys):
    gds = ntap_cell(tmp_path, (1000, 1000, 9000, 5000), gap=True)
    status, lines, _ = run(tmp_path, gds, ring_rules("ntap", "pmos"), capsys)
    assert status == 1
    assert lines == [f"FAIL core ring: no {NTAP} around 1 pmos device {PMOS}; the ring layer has no opening"]


@pytest.mark.parametrize("options, devices", [({"well": False}, "mos"), ({"implant": True}, "pmos")],
                         ids=["active_without_well", "ptap_in_the_well"])
def test_ring_that_is_no_ntap_fails(tmp_path, capsys, options, devices):
    gds = ntap_cell(tmp_path, (1000, 1000, 9000, 5000), **options)
    status, lines, _ = run(tmp_path, gds, ring_rules("ntap", devices), capsys)
    assert status == 1
    assert lines[0].startswith(f"FAIL core ring: no {NTAP}")


def test_pmos_outside_the_ntap_ring_fails(tmp_path, capsys):
    gds = ntap_cell(tmp_path, (1000, 1000, 9000, 5000), (12500, 1000, 13500, 5000))
    status, lines, _ = run(tmp_path, gds, ring_rules("ntap", "pmos"), capsys)
    assert status == 1
    assert lines == [f"FAIL core ring: of 2 pmos devices {PMOS}, 1 lies outside every {NTAP}; the one at "
                     "(12500, 1000, 13500, 5000) sticks out of the closest opening by 3500 nm"]


@pytest.mark.parametrize("devices, status, ending", [
    ("pmos", 0, f"around 1 pmos device {PMOS}, clearance 1000 nm to the nearest, at (1000, 1000, 9000, 5000)"),
    ("nmos", 1, "the one at (12500, 1000, 13500, 5000) sticks out of the closest opening by 3500 nm"),
    ("mos", 1, "the one at (12500, 1000, 13500, 5000) sticks out of the closest opening by 3500 nm"),
])
def test_nmos_outside_the_ntap_ring_is_no_pmos(tmp_path, capsys, devices, status, ending):
    gds = ntap_cell(tmp_path, (1000, 1000, 9000, 5000), nmos=[(12500, 1000, 13500, 5000)])
    result, lines, _ = run(tmp_path, gds, ring_rules("ntap", devices), capsys)
    assert result == status
    assert len(lines) == 1 and lines[0].endswith(ending)
    if devices == "nmos":
        assert lines[0].startswith("FAIL core ring: of 1 nmos device (Activ AND GatPoly outside NWell), 1 lies "
                                   "outside every closed ntap ring")


@pytest.mark.parametrize("left, right", [(200, 700), (700, 200)])
def test_least_clearance_in_an_ntap_ring_is_named(tmp_path, capsys, left, right):
    near = min(left, right)
    gates = [(left, 1000, 3000, 5000), (7000, 1000, 10000 - right, 5000)]
    status, lines, _ = run(tmp_path, ntap_cell(tmp_path, *gates), ring_rules("ntap", "pmos"), capsys)
    assert status == 0
    nearest = gates[0] if left == near else gates[1]
    assert lines == [f"PASS core ring: {NTAP} around 2 pmos devices {PMOS}, clearance {near} nm to the nearest, "
                     f"at ({', '.join(map(str, nearest))})"]


@pytest.mark.parametrize("left, right", [(300, 700), (700, 300)])
def test_two_pmos_outside_fail_on_the_larger_overhang(tmp_path, capsys, left, right):
    gates = [(-1000 - left, 1000, -800, 5000), (10800, 1000, 11000 + right, 5000), (4000, 1000, 6000, 5000)]
    status, lines, _ = run(tmp_path, ntap_cell(tmp_path, *gates), ring_rules("ntap", "pmos"), capsys)
    assert status == 1
    far = gates[0] if left > right else gates[1]
    assert lines == [f"FAIL core ring: of 3 pmos devices {PMOS}, 2 lie outside every {NTAP}; the one at "
                     f"({', '.join(map(str, far))}) sticks out of the closest opening by 1700 nm"]


def test_ntap_ring_without_pmos_fails(tmp_path, capsys):
    gds = ntap_cell(tmp_path, nmos=[(12500, 1000, 13500, 5000)])
    status, lines, _ = run(tmp_path, gds, ring_rules("ntap", "pmos"), capsys)
    assert status == 2
    assert lines == [f"ERROR core ring: no pmos device {PMOS} is drawn, so there is nothing to check"]


@pytest.mark.parametrize("overlap, kind", [(0, "nmos"), (1, "pmos")])
def test_gate_is_pmos_once_it_overlaps_nwell(tmp_path, capsys, overlap, kind):
    layout, cell = new_cell()
    draw_ring(cell)
    draw_gate(cell, (1000, 1000, 9000, 5000))
    draw(cell, "NWell", (9000 - overlap, 1000, 9500, 5000))
    gds = write(layout, tmp_path / "edge.gds")
    for devices in ("pmos", "nmos"):
        status, lines, _ = run(tmp_path, gds, ring_rules("ptap", devices), capsys)
        assert status == (0 if devices == kind else 2)
        assert lines[0].startswith("PASS core ring" if devices == kind else f"ERROR core ring: no {devices} device")


def test_pmos_in_a_ptap_ring(tmp_path, capsys):
    # the PMOS's own pSD active lies in its NWell, so it is no part of the ptap ring
    layout, cell = new_cell()
    draw_ring(cell)
    draw(cell, "NWell", (500, 500, 9500, 5500))
    draw_pmos_gate(cell, (1000, 1000, 9000, 5000))
    status, lines, _ = run(tmp_path, write(layout, tmp_path / "pmos.gds"), ring_rules("ptap", "pmos"), capsys)
    assert status == 0
    assert lines == [f"PASS core ring: closed ptap ring (Activ AND pSD NOT NWell) around 1 pmos device {PMOS}, "
                     "clearance 1000 nm to the nearest, at (1000, 1000, 9000, 5000)"]


def test_ptap_ring_in_an_nwell_fails(tmp_path, capsys):
    layout, cell = new_cell()
    draw_ring(cell)
    draw(cell, "NWell", grown(OPENING, 1000))
    draw_gate(cell, (1000, 1000, 9000, 5000))
    status, lines, _ = run(tmp_path, write(layout, tmp_path / "ptap.gds"), ring_rules("ptap", "mos"), capsys)
    assert status == 1
    assert lines[0].startswith("FAIL core ring: no closed ptap ring (Activ AND pSD NOT NWell)")


@pytest.mark.parametrize("dx, status, offset", [(40, 0, "20.0"), (42, 1, "21.0")])
def test_pmos_fingers_against_tolerance(tmp_path, capsys, dx, status, offset):
    layout, cell = new_cell()
    draw_pair(cell, "DA", "DB", dx, 0, pmos=True)
    result, lines, _ = run(tmp_path, write(layout, tmp_path / "pmos_pair.gds"),
                           centroid_rules(("pair", ("DA", "DB"), 20)), capsys)
    assert result == status
    assert lines[0].startswith(("PASS pair centroid: largest offset" if status == 0 else
                                "FAIL pair centroid: DA is") + f" {offset} nm")
    assert f"DA {offset} nm over 2 fingers, DB {offset} nm over 2 fingers" in lines[0]


def test_three_drains_fail_on_the_worst(tmp_path, capsys):
    # DA and DB at the centre, DC's two fingers 60 nm right of it
    layout, cell = new_cell()
    for x, net in ((0, "DA"), (2000, "DB"), (4000, "DC"), (6000, "DC"), (8000, "DB"), (10000, "DA")):
        draw_finger(cell, x + (60 if net == "DC" else 0), 0, net, pmos=True)
    status, lines, _ = run(tmp_path, write(layout, tmp_path / "three.gds"),
                           centroid_rules(("mirror", ("DA", "DB", "DC"), 20)), capsys)
    assert status == 1
    assert lines == ["FAIL mirror centroid: DC is 40.0 nm from the common centre, past the tolerance of 20 nm "
                     "(DA 20.0 nm over 2 fingers, DB 20.0 nm over 2 fingers, DC 40.0 nm over 2 fingers; "
                     "centre (5020.0, 0.0) nm)"]


# inputs the check can't decide on

def test_missing_gds_fails(tmp_path, capsys):
    status, lines, error = run(tmp_path, tmp_path / "absent.gds", ring_rules(), capsys)
    assert status == 2 and lines == [] and "no GDS" in error


@pytest.mark.parametrize("kind, devices", [("ptap", "mos"), ("ntap", "pmos")])
def test_garbled_gds_fails(tmp_path, capsys, kind, devices):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    status, lines, error = run(tmp_path, path, ring_rules(kind, devices), capsys)
    assert status == 2 and lines == [] and "can't be read" in error


def test_missing_top_cell_fails(tmp_path, capsys):
    layout, cell = new_cell("other")
    draw_ring(cell)
    status, lines, error = run(tmp_path, write(layout, tmp_path / "other.gds"), ring_rules(), capsys)
    assert status == 2 and lines == [] and "no cell 'top'" in error


@pytest.mark.parametrize("nets", [("DX", "DY"), ("DA", "DY")])
def test_group_without_devices_fails(tmp_path, capsys, nets):
    gds = offset_cell(tmp_path, 0, 0)
    status, lines, _ = run(tmp_path, gds, centroid_rules(("pair", nets, 20)), capsys)
    assert status == 2
    assert lines[0].startswith("ERROR pair centroid: no device found with its drain on")
    assert "DY" in lines[0]


def test_empty_cell_fails(tmp_path, capsys):
    layout, _ = new_cell()
    status, lines, _ = run(tmp_path, write(layout, tmp_path / "empty.gds"),
                           LayoutRules("top", centroids=(CentroidRule("pair", ("DA", "DB"), 5),)), capsys)
    assert status == 2 and lines[0].startswith("ERROR pair centroid")


def test_rules_that_check_nothing_fail(tmp_path, capsys):
    layout, cell = new_cell()
    draw_ring(cell)
    status, lines, error = run(tmp_path, write(layout, tmp_path / "ring.gds"), LayoutRules("top"), capsys)
    assert status == 2 and lines == [] and "no ring, centroid or well tie rule" in error


@pytest.mark.parametrize("text", [
    "",
    "{",
    '{"cell": "top", "ring": []}',
    '{"cell": "top", "rings": [{"group": "core"}]}',
    '{"cell": "top", "rings": [{"group": "core", "box": [0, 0, 9, 5], "kind": "ptap"}]}',
    '{"cell": "top", "rings": [{"group": "core", "box": [0, 0, 9, 5], "kind": "ptap", "devices": "mos"}]}',
    '{"cell": "top", "rings": [{"group": "core", "kind": "pwell", "devices": "mos"}]}',
    '{"cell": "top", "rings": [{"group": "core", "kind": "ptap", "devices": "bjt"}]}',
    '{"cell": "top", "rings": [{"group": "core", "kind": "ntap", "devices": "cmos"}]}',
    '{"cell": "top", "rings": [{"group": "core", "kind": "NTAP", "devices": "pmos"}]}',
    '{"cell": "top", "rings": [{"group": "core", "kind": "ntap", "devices": "pmos", "well": "NWell"}]}',
    '{"cell": "top", "rings": [{"group": "core", "kind": "ptap"}]}',
    '{"cell": "top", "rings": {"group": "core", "kind": "ptap", "devices": "mos"}}',
    '{"cell": "top", "well_ties": [{"group": "core", "net": "", "devices": "mos"}]}',
    '{"cell": "top", "well_ties": [{"group": "core", "net": "VDD"}]}',
    '{"cell": "top", "well_ties": [{"group": "core", "net": "VDD", "devices": "mos", "well": "NWell"}]}',
    '{"cell": "top", "well_ties": [{"group": "core", "net": 5, "devices": "mos"}]}',
    '{"cell": "top", "well_ties": 7}',
    '{"cell": "top", "centroids": [{"group": "pair", "nets": ["DA"], "tolerance_nm": 5}]}',
    '{"cell": "top", "centroids": [{"group": "pair", "nets": ["DA", "DB"], "tolerance_nm": 2.5}]}',
    '{"cell": "top", "centroids": [{"group": "pair", "nets": ["DA", "DB"], "tolerance_nm": 5, "devices": "rppd"}]}',
    '{"cell": "top", "centroids": [{"group": "pair", "nets": ["DA", "DB"], "tolerance_nm": 5, "devices": "PMOS"}]}',
])
def test_garbled_rules_fail(tmp_path, capsys, text):
    with pytest.raises(LayoutCheckError):
        rules_from_json(text)
    layout, cell = new_cell()
    draw_ring(cell)
    gds = write(layout, tmp_path / "ring.gds")
    rules_path = tmp_path / "rules.json"
    rules_path.write_text(text)
    assert main([str(gds), "--rules", str(rules_path)]) == 2


def test_rules_by_cell_name(tmp_path, capsys):
    layout, cell = new_cell()
    draw_ring(cell)
    gds = str(write(layout, tmp_path / "ring.gds"))
    draw_gate(cell, (1000, 1000, 9000, 5000))
    gds = str(write(layout, tmp_path / "ring.gds"))
    library = {"top": ring_rules()}
    assert main([gds, "--cell", "top"], rules_for=library.__getitem__) == 0
    assert main([gds, "--cell", "nocell"], rules_for=library.__getitem__) == 2
    assert main([gds, "--cell", "top"]) == 2


# the library's cells

@pytest.mark.parametrize("name", ["gm_cell", "gm_twin", "ls_cell", "ls_twin", "ld_cell", "ld_twin"])
def test_library_cell_passes(built, tmp_path, capsys, name):
    cell, views = built[name]
    rules = cell.layout_rules()
    assert rules_from_json(rules_to_json(rules)) == rules
    status, lines, _ = run(tmp_path, views["gds"], rules, capsys)
    assert status == 0
    assert lines[0].startswith(f"PASS {name}_core ring: closed ptap ring")
    if name == "gm_cell":
        assert "around 42 mos devices" in lines[0]
        assert lines[2].startswith("PASS gm_pair centroid: largest offset 0.0 nm")
        assert "D1 0.0 nm over 30 fingers, D1P 0.0 nm over 10 fingers" in lines[2]
        assert lines[3] == ("PASS gm_cell_core tie: 1 VDD label on an ntap of the NWell ring around 42 mos devices; "
                            "nBuLay covers its opening and reaches 650 nm under the ring")
    if name.startswith("l"):
        assert lines[0].count("around 1 inductor device (IND and IND.pin)") == 1 and len(lines) == 1


def layer_shapes(cell, name):
    return cell.shapes(cell.layout().layer(*sg13g2().layer(name).spec))


def texts(cell, name):
    return {shape.text.string: shape for shape in layer_shapes(cell, name).each() if shape.is_text()}


def move_vdd(target):
    def edit(cell):
        labels = texts(cell, "Metal1.text")
        place = labels[target].text
        labels["VDD"].text = db.Text("VDD", db.Trans(place.x + 200, place.y))
    return edit


def remove_vdd(cell):
    layer_shapes(cell, "Metal1.text").erase(texts(cell, "Metal1.text")["VDD"])


def remove_tap_contacts(cell):
    taps = db.Region(layer_shapes(cell, "Activ")) & db.Region(layer_shapes(cell, "NWell"))
    contacts = db.Region(layer_shapes(cell, "Cont"))
    kept = contacts.not_inside(taps)
    assert 0 < kept.count() < contacts.count()
    layer_shapes(cell, "Cont").clear()
    layer_shapes(cell, "Cont").insert(kept)


def remove_buried_layer(cell):
    layer_shapes(cell, "nBuLay").clear()


@pytest.mark.parametrize("edit, status, message", [
    (move_vdd("VSS"), 1, "the VDD label at (16280, 280) on Metal1 is on one net with VSS and reaches no ntap"),
    (move_vdd("G"), 1, "the VDD label at (16140, 5230) on Metal1 is on one net with G and reaches no ntap"),
    (remove_tap_contacts, 1, "the VDD label at (16080, 2055) on Metal1 reaches no ntap (Activ without pSD) on the "
                             "NWell ring through contacts"),
    (remove_buried_layer, 1, "nBuLay leaves"),
    (remove_vdd, 2, "no VDD label on Metal1.text or Metal2.text"),
], ids=["vdd_on_vss_ring", "vdd_on_gate", "no_tap_contacts", "no_nbulay", "no_vdd_label"])
def test_gm_cell_tie_faults(built, tmp_path, capsys, edit, status, message):
    cell, views = built["gm_cell"]
    layout = db.Layout()
    layout.read(str(views["gds"]))
    top = layout.cell("gm_cell")
    top.flatten(True)
    edit(top)
    result, lines, _ = run(tmp_path, write(layout, tmp_path / "edited.gds"), cell.layout_rules(), capsys)
    assert result == status
    tie = [line for line in lines if " tie: " in line]
    assert len(tie) == 1 and tie[0].startswith("FAIL" if status == 1 else "ERROR")
    assert message in tie[0]
    # the rest of the cell still passes
    assert all(line.startswith("PASS") for line in lines if line not in tie)


def test_finger_between_two_drains_fails(tmp_path, capsys):
    layout, cell = new_cell()
    draw_pair(cell, "DA", "DB", 0, 0)
    draw_finger(cell, 10000, 0, "DB", source="DA")
    gds = write(layout, tmp_path / "between.gds")
    status, lines, _ = run(tmp_path, gds, centroid_rules(("pair", ("DA", "DB"), 5)), capsys)
    assert status == 2
    assert lines == ["ERROR pair centroid: the finger at (10000, 0) nm has both sides on DA, DB, "
                     "so its drain can't be told"]


def test_shorted_drains_fail(tmp_path, capsys):
    layout, cell = new_cell()
    draw_pair(cell, "DA", "DB", 0, 0)
    draw_finger(cell, 10000, 0, "DA")
    label(cell, "Metal1.text", "DB", 10255, 100)
    gds = write(layout, tmp_path / "shorted.gds")
    status, lines, _ = run(tmp_path, gds, centroid_rules(("pair", ("DA", "DB"), 5)), capsys)
    assert status == 2
    assert lines == ["ERROR pair centroid: nets DA, DB are shorted at the finger at (10000, 0) nm"]


# MIM arrays

PITCH = 4000
BUS = 600
TOP_BUSES = {"OUT": 3000, "RFOUT": 4200}
BOTTOM_BUSES = {"RFOUT": -3000, "VSS": -4200}
C1_C2 = ("OUT", "RFOUT")


def draw_unit(cell, x, y=0, top=None, bottom=None, tie=False, vmim=True, grow=0):
    """A cap_cmim unit: a MIM 2000 nm square centred on (x, y) and `grow` nm wider to the right, on a Metal5
    plate 600 nm past it, under a TopMetal1 plate joined through Vmim. A TopMetal1 feed takes the top plate to
    the `top` bus through TopVia2, a Metal5 tab the bottom plate to the `bottom` bus through Via4, and `tie`
    lands the TopMetal1 on the unit's own Metal5 through TopVia1, as on a dummy."""
    draw(cell, "MIM", (x - 1000, y - 1000, x + 1000 + grow, y + 1000))
    draw(cell, "Metal5", (x - 1600, y - 1600, x + 1600 + grow, y + 1600))
    if vmim:
        draw(cell, "Vmim", (x - 200, y - 200, x + 200, y + 200))
    draw(cell, "TopMetal1", (x - (1400 if tie else 900), y - 900, x + 900, y + 900))
    if tie:
        draw(cell, "TopVia1", (x - 1400, y - 200, x - 1100, y + 200))
    if top:
        bus = TOP_BUSES[top]
        draw(cell, "TopMetal1", (x - 300, y, x + 300, bus + BUS))
        draw(cell, "TopVia2", (x - 200, bus + 100, x + 200, bus + BUS - 100))
    if bottom:
        bus = BOTTOM_BUSES[bottom]
        draw(cell, "Metal5", (x - 300, bus, x + 300, y))
        draw(cell, "Via4", (x - 200, bus + 100, x + 200, bus + BUS - 100))


def unit(x, top, **options):
    """A C1 unit (top on OUT, bottom on RFOUT) or a C2 unit (top on RFOUT, bottom on VSS)."""
    return dict(x=x, top=top, bottom={"OUT": "RFOUT", "RFOUT": "VSS"}[top], **options)


def draw_buses(cell, left, right, rfout="TopMetal2"):
    """OUT and RFOUT on TopMetal2 and RFOUT and VSS on Metal4 from `left` to `right`, with a stack from Metal4
    to TopMetal2 past `right` that joins the two RFOUT buses; the RFOUT label sits on metal `rfout`."""
    for layer, buses in (("TopMetal2", TOP_BUSES), ("Metal4", BOTTOM_BUSES)):
        for net, bus in buses.items():
            draw(cell, layer, (left, bus, right + (3000 if net == "RFOUT" else 0), bus + BUS))
    stack, top = right + 2500, TOP_BUSES["RFOUT"]
    draw(cell, "Metal4", (stack - 300, BOTTOM_BUSES["RFOUT"], stack + 300, top + BUS))
    for name in ("Via4", "TopVia1", "TopVia2"):
        draw(cell, name, (stack - 200, top + 100, stack + 200, top + BUS - 100))
    for name in ("Metal5", "TopMetal1"):
        draw(cell, name, (stack - 500, top, stack + 500, top + BUS))

    label(cell, "TopMetal2.text", "OUT", left + 100, TOP_BUSES["OUT"] + 300)
    label(cell, "Metal4.text", "VSS", left + 100, BOTTOM_BUSES["VSS"] + 300)
    places = {"TopMetal2": (left + 100, top + 300), "TopMetal1": (stack, top + 300), "Metal5": (stack, top + 300),
              "Metal4": (left + 100, BOTTOM_BUSES["RFOUT"] + 300)}
    label(cell, f"{rfout}.text", "RFOUT", *places[rfout])


def caps_cell(*units, dummies=True, rfout="TopMetal2"):
    """The `units` in a row, with a VSS dummy one pitch past each end, and their buses."""
    layout, cell = new_cell()
    xs = [member["x"] for member in units] or [0]
    left, right = min(xs) - PITCH, max(xs) + PITCH
    for member in units:
        draw_unit(cell, **member)
    if dummies:
        for x in (left, right):
            draw_unit(cell, x, bottom="VSS", tie=True)
    draw_buses(cell, left - 2000, right + 2000, rfout)
    return layout, cell


def ratio_row(few, moved=0):
    """Two units on net `few` and four on the other in the order many, few, many, many, few, many; the second
    unit on `few` is moved right by `moved` pitches, past the row."""
    many = "RFOUT" if few == "OUT" else "OUT"
    nets = [many, few, many, many, few, many]
    xs = [index * PITCH for index in range(6)]
    xs[4] += moved * PITCH
    return [unit(x, net) for x, net in zip(xs, nets)]


def caps_rules(nets=C1_C2, tolerance=20):
    return centroid_rules(("caps", nets, tolerance, "cmim"))


def check_caps(tmp_path, capsys, layout, rules=None):
    return run(tmp_path, write(layout, tmp_path / "caps.gds"), rules or caps_rules(), capsys)


@pytest.mark.parametrize("rfout", ["TopMetal2", "TopMetal1", "Metal5", "Metal4"])
def test_cmim_common_centroid_passes(tmp_path, capsys, rfout):
    # C1's bottom plate is on RFOUT through the stack, which must not make its group ambiguous
    layout, _ = caps_cell(*ratio_row("OUT"), rfout=rfout)
    status, lines, _ = check_caps(tmp_path, capsys, layout)
    assert status == 0
    assert lines == ["PASS caps centroid: largest offset 0.0 nm (OUT), tolerance 20 nm (OUT 0.0 nm over 2 units, "
                     "RFOUT 0.0 nm over 4 units; centre (10000.0, 0.0) nm)"]


@pytest.mark.parametrize("few", ["OUT", "RFOUT"])
@pytest.mark.parametrize("nets", [C1_C2, C1_C2[::-1]])
def test_cmim_unit_moved_by_one_pitch_fails(tmp_path, capsys, few, nets):
    # the net with two units lies twice as far from the centre as the one with four
    layout, _ = caps_cell(*ratio_row(few, moved=2))
    status, lines, _ = check_caps(tmp_path, capsys, layout, caps_rules(nets))
    assert status == 1
    many = "RFOUT" if few == "OUT" else "OUT"
    each = {few: f"{few} 2666.7 nm over 2 units", many: f"{many} 1333.3 nm over 4 units"}
    assert lines == [f"FAIL caps centroid: {few} is 2666.7 nm from the common centre, past the tolerance of 20 nm "
                     f"({each[nets[0]]}, {each[nets[1]]}; centre (11333.3, 0.0) nm)"]


@pytest.mark.parametrize("dx, dy, grow, status, offset", [
    (40, 0, 0, 0, "20.0"), (42, 0, 0, 1, "21.0"),
    (0, 40, 0, 0, "20.0"), (0, 42, 0, 1, "21.0"),
    (24, 32, 0, 0, "20.0"), (24, 34, 0, 1, "20.8"),
    (39, 0, 1, 0, "19.8"), (40, 0, 1, 1, "20.2"),
])
def test_cmim_offset_against_tolerance(tmp_path, capsys, dx, dy, grow, status, offset):
    # RFOUT's two units moved by (dx, dy), their MIM `grow` nm wider, so each net lies half of that out
    units = [unit(0, "OUT"), unit(PITCH + dx, "RFOUT", y=dy, grow=grow), unit(2 * PITCH + dx, "RFOUT", y=dy, grow=grow),
             unit(3 * PITCH, "OUT")]
    status_found, lines, _ = check_caps(tmp_path, capsys, caps_cell(*units)[0])
    assert status_found == status
    assert len(lines) == 1
    if status:
        assert lines[0].startswith(f"FAIL caps centroid: OUT is {offset} nm from the common centre, "
                                   "past the tolerance of 20 nm")
    else:
        assert lines[0].startswith(f"PASS caps centroid: largest offset {offset} nm (OUT), tolerance 20 nm")
    assert f"(OUT {offset} nm over 2 units, RFOUT {offset} nm over 2 units;" in lines[0]


@pytest.mark.parametrize("kind", ["tied", "labelled", "on_out", "plain"])
def test_cmim_dummy_is_skipped(tmp_path, capsys, kind):
    # A far unit whose plates are one net is a dummy: tied through TopVia1 onto the VSS bus, both plates labelled
    # VSS, or tied onto the OUT bus. A plain C1 unit in its place counts.
    layout, cell = caps_cell(*ratio_row("OUT"))
    far = 40000
    if kind == "tied":
        draw_unit(cell, far, bottom="VSS", tie=True)
    elif kind == "labelled":
        draw_unit(cell, far, bottom="VSS")
        label(cell, "TopMetal1.text", "VSS", far, 0)
    elif kind == "on_out":
        draw_unit(cell, far, top="OUT", tie=True)
    else:
        draw_unit(cell, **unit(far, "OUT"))
    # the buses reach out to the far unit
    for layer, buses in (("TopMetal2", TOP_BUSES), ("Metal4", BOTTOM_BUSES)):
        for bus in buses.values():
            draw(cell, layer, (0, bus, far + 1000, bus + BUS))
    status, lines, _ = check_caps(tmp_path, capsys, layout)
    if kind == "plain":
        assert status == 1
        assert lines == ["FAIL caps centroid: OUT is 5714.3 nm from the common centre, past the tolerance of 20 nm "
                         "(OUT 5714.3 nm over 3 units, RFOUT 4285.7 nm over 4 units; centre (14285.7, 0.0) nm)"]
    else:
        assert status == 0
        assert lines[0].startswith("PASS caps centroid: largest offset 0.0 nm (OUT)")
        assert "OUT 0.0 nm over 2 units, RFOUT 0.0 nm over 4 units" in lines[0]


@pytest.mark.parametrize("options", [{"top": None}, {"vmim": False}], ids=["no_feed", "no_vmim"])
def test_cmim_unlabelled_top_plate_cannot_be_decided(tmp_path, capsys, options):
    layout, cell = caps_cell(*ratio_row("OUT"), dummies=False)
    draw_unit(cell, **{**unit(6 * PITCH + 200, "OUT"), **options})
    status, lines, _ = check_caps(tmp_path, capsys, layout)
    assert status == 2
    assert lines == ["ERROR caps centroid: the cmim unit at (24200, 0) nm has its top plate on no labelled net, "
                     "so its group can't be told"]


def test_cmim_shorted_top_plates_cannot_be_decided(tmp_path, capsys):
    layout, cell = caps_cell(*ratio_row("OUT"))
    label(cell, "TopMetal2.text", "RFOUT", 10000, TOP_BUSES["OUT"] + 300)
    status, lines, _ = check_caps(tmp_path, capsys, layout)
    assert status == 2
    assert lines == ["ERROR caps centroid: nets OUT, RFOUT are shorted at the top plate of the cmim unit at "
                     "(4000, 0) nm"]


@pytest.mark.parametrize("nets, missing", [(C1_C2, "OUT, RFOUT"), (("OUT", "VSS"), "VSS")])
def test_cmim_group_without_units_cannot_be_decided(tmp_path, capsys, nets, missing):
    # VSS holds only the dummies, and the first cell no MIM at all
    layout, cell = caps_cell(*(ratio_row("OUT") if missing == "VSS" else ()), dummies=False)
    if missing == "VSS":
        draw_unit(cell, -PITCH, bottom="VSS", tie=True)
    status, lines, _ = check_caps(tmp_path, capsys, layout, caps_rules(nets))
    assert status == 2
    assert lines == [f"ERROR caps centroid: no cmim device found with its top plate on {missing}"]


def test_cmim_and_mos_centroids_in_one_cell(tmp_path, capsys):
    layout, cell = caps_cell(*ratio_row("OUT"))
    draw_pair(cell, "DA", "DB", 0, 0, y=-10000)
    rules = centroid_rules(("pair", ("DA", "DB"), 5), ("caps", C1_C2, 20, "cmim"))
    status, lines, _ = check_caps(tmp_path, capsys, layout, rules)
    assert status == 0
    assert lines[0].startswith("PASS pair centroid: largest offset 0.0 nm (DA)")
    assert "DA 0.0 nm over 2 fingers, DB 0.0 nm over 2 fingers" in lines[0]
    assert lines[1].startswith("PASS caps centroid: largest offset 0.0 nm (OUT)")


@pytest.mark.parametrize("boxes, status, ending", [
    ([(1000, 1000, 3000, 3000), (4000, 1000, 6000, 3000)], 0,
     "around 2 cmim devices (MIM), clearance 1000 nm to the nearest, at (1000, 1000, 3000, 3000)"),
    ([(0, 0, 2000, 2000), (4000, 1000, 6000, 3000)], 0,
     "around 2 cmim devices (MIM), clearance 0 nm to the nearest, at (0, 0, 2000, 2000)"),
    ([(-1, 0, 2000, 2000), (4000, 1000, 6000, 3000)], 1,
     "the one at (-1, 0, 2000, 2000) sticks out of the closest opening by 1 nm"),
    ([(1000, 1000, 3000, 3000), (4000, 1000, 6000, 3000), (12000, 1000, 14000, 3000)], 1,
     "the one at (12000, 1000, 14000, 3000) sticks out of the closest opening by 4000 nm"),
])
def test_cmim_in_the_ring(tmp_path, capsys, boxes, status, ending):
    layout, cell = new_cell()
    draw_ring(cell)
    for box in boxes:
        draw(cell, "MIM", box)
    # a gate outside the ring, which the cmim rule does not hold
    draw_gate(cell, (12000, 4000, 13000, 5000))
    result, lines, _ = run(tmp_path, write(layout, tmp_path / "ring.gds"), ring_rules(devices="cmim"), capsys)
    assert result == status
    assert len(lines) == 1 and lines[0].endswith(ending)
    if status:
        assert lines[0].startswith(f"FAIL core ring: of {counted(len(boxes), 'cmim device')} (MIM), 1 lies outside "
                                   "every closed ptap ring (Activ AND pSD NOT NWell)")
    else:
        assert lines[0].startswith("PASS core ring: closed ptap ring (Activ AND pSD NOT NWell)")


def test_cmim_ring_without_mim_cannot_be_decided(tmp_path, capsys):
    status, lines, _ = run(tmp_path, ring_cell(tmp_path, (1000, 1000, 9000, 5000)), ring_rules(devices="cmim"), capsys)
    assert status == 2
    assert lines == ["ERROR core ring: no cmim device (MIM) is drawn, so there is nothing to check"]


def test_cmim_kind_survives_json():
    rules = LayoutRules("top", rings=(RingRule("core", "ptap", "cmim"),),
                        centroids=(CentroidRule("caps", C1_C2, 20, "cmim"),))
    assert rules_from_json(rules_to_json(rules)) == rules


@pytest.mark.parametrize("devices", ["CMIM", "mim", "MIM"])
def test_garbled_cmim_kind_fails(tmp_path, capsys, devices):
    text = ('{"cell": "top", "centroids": [{"group": "caps", "nets": ["OUT", "RFOUT"], "tolerance_nm": 20, '
            f'"devices": "{devices}"}}]}}')
    with pytest.raises(LayoutCheckError):
        rules_from_json(text)
    layout, _ = caps_cell(*ratio_row("OUT"))
    rules_path = tmp_path / "rules.json"
    rules_path.write_text(text)
    assert main([str(write(layout, tmp_path / "caps.gds")), "--rules", str(rules_path)]) == 2
