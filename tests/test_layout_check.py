import random

import klayout.db as db
import pytest

from pairloom.cells import GmCell
from pairloom.layout_check import (CentroidRule, LayoutCheckError, LayoutRules, RingRule, main,
                                   rules_from_json, rules_to_json)
from pairloom.tech import sg13g2
from pairloom.writers import write_views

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


def draw_ring(cell, kind="ptap", gap=False, implant=True):
    for side in ring_sides(gap):
        if kind == "nwell":
            draw(cell, "NWell", side)
            continue
        draw(cell, "Activ", side)
        if implant:
            left, bottom, right, top = side
            draw(cell, "pSD", (left - 30, bottom - 30, right + 30, top + 30))


def draw_finger(cell, x, y, drain, source="S"):
    """One transistor with its gate centred on (x, y), source on the left and drain on the right."""
    draw(cell, "Activ", (x - 400, y - 500, x + 400, y + 500))
    draw(cell, "GatPoly", (x - 65, y - 700, x + 65, y + 700))
    for side, net in ((-1, source), (1, drain)):
        middle = x + side * 255
        draw(cell, "Cont", (middle - 80, y - 80, middle + 80, y + 80))
        draw(cell, "Metal1", (middle - 120, y - 300, middle + 120, y + 300))
        label(cell, "Metal1.text", net, middle, y)


def write(layout, path):
    layout.write(str(path))
    return path


def run(tmp_path, gds, rules, capsys):
    rules_path = tmp_path / "rules.json"
    rules_path.write_text(rules_to_json(rules))
    status = main([str(gds), "--rules", str(rules_path)])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def ring_rules(box, kind="ptap"):
    return LayoutRules("top", rings=(RingRule("core", box, kind),))


def centroid_rules(*groups):
    return LayoutRules("top", centroids=tuple(CentroidRule(*group) for group in groups))


# guard rings

@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_closed_ring_passes(tmp_path, capsys, kind):
    layout, cell = new_cell()
    draw_ring(cell, kind)
    status, lines, _ = run(tmp_path, write(layout, tmp_path / "ring.gds"), ring_rules((1000, 1000, 9000, 5000), kind),
                           capsys)
    assert status == 0
    assert lines == [f"PASS core ring: closed {kind} ring ({'Activ AND pSD' if kind == 'ptap' else 'NWell'}) "
                     "around (1000, 1000, 9000, 5000), clearance 1000 nm to the nearest"]


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_ring_with_one_gap_fails(tmp_path, capsys, kind):
    layout, cell = new_cell()
    draw_ring(cell, kind, gap=True)
    status, lines, _ = run(tmp_path, write(layout, tmp_path / "ring.gds"), ring_rules((1000, 1000, 9000, 5000), kind),
                           capsys)
    assert status == 1
    assert len(lines) == 1 and lines[0].startswith(f"FAIL core ring: no closed {kind} ring")


def test_active_ring_without_implant_fails(tmp_path, capsys):
    layout, cell = new_cell()
    draw_ring(cell, implant=False)
    status, lines, _ = run(tmp_path, write(layout, tmp_path / "ring.gds"), ring_rules((1000, 1000, 9000, 5000)),
                           capsys)
    assert status == 1
    assert lines[0].startswith("FAIL core ring: no closed ptap ring")


@pytest.mark.parametrize("box, status, figure", [
    (OPENING, 0, "clearance 0 nm to the nearest"),
    ((0, 0, 10001, 6000), 1, "sticks out of the closest opening by 1 nm"),
    ((-1, 0, 10000, 6000), 1, "sticks out of the closest opening by 1 nm"),
    ((2000, 2000, 8000, 6300), 1, "sticks out of the closest opening by 300 nm"),
])
def test_box_against_the_opening(tmp_path, capsys, box, status, figure):
    layout, cell = new_cell()
    draw_ring(cell)
    result, lines, _ = run(tmp_path, write(layout, tmp_path / "ring.gds"), ring_rules(box), capsys)
    assert result == status
    assert len(lines) == 1 and lines[0].startswith("PASS core ring" if status == 0 else "FAIL core ring")
    assert lines[0].endswith(figure)


# centroids

def draw_pair(cell, first, second, dx, dy, y=0):
    """Two fingers each, the second net's moved by (dx, dy), so each device lies half of that from the centre."""
    for x in (0, 6000):
        draw_finger(cell, x, y, first)
    for x in (2000, 4000):
        draw_finger(cell, x + dx, y + dy, second)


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


# inputs the check can't decide on

def test_missing_gds_fails(tmp_path, capsys):
    status, lines, error = run(tmp_path, tmp_path / "absent.gds", ring_rules(OPENING), capsys)
    assert status == 2 and lines == [] and "no GDS" in error


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    status, lines, error = run(tmp_path, path, ring_rules(OPENING), capsys)
    assert status == 2 and lines == [] and "can't be read" in error


def test_missing_top_cell_fails(tmp_path, capsys):
    layout, cell = new_cell("other")
    draw_ring(cell)
    status, lines, error = run(tmp_path, write(layout, tmp_path / "other.gds"), ring_rules(OPENING), capsys)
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
    assert status == 2 and lines == [] and "no ring or centroid rule" in error


@pytest.mark.parametrize("text", [
    "",
    "{",
    '{"cell": "top", "ring": []}',
    '{"cell": "top", "rings": [{"group": "core"}]}',
    '{"cell": "top", "rings": [{"group": "core", "box": [0, 0, 0, 5], "kind": "ptap"}]}',
    '{"cell": "top", "rings": [{"group": "core", "box": [0, 0, 9, 5], "kind": "ntap"}]}',
    '{"cell": "top", "centroids": [{"group": "pair", "nets": ["DA"], "tolerance_nm": 5}]}',
    '{"cell": "top", "centroids": [{"group": "pair", "nets": ["DA", "DB"], "tolerance_nm": 2.5}]}',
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
    library = {"top": ring_rules((1000, 1000, 9000, 5000))}
    assert main([gds, "--cell", "top"], rules_for=library.__getitem__) == 0
    assert main([gds, "--cell", "nocell"], rules_for=library.__getitem__) == 2
    assert main([gds, "--cell", "top"]) == 2


# the real cell

def test_gm_cell_passes(tmp_path, capsys):
    cell = GmCell()
    gds = write_views(cell, tmp_path)["gds"]
    dx, dy = cell.core_offset()
    left, bottom, right, top = cell.core_box()
    box = (left + dx, bottom + dy, right + dx, top + dy)
    rules = LayoutRules("gm_cell", rings=(RingRule("gm_pair", box, "ptap"),),
                        centroids=(CentroidRule("gm_pair", ("D1", "D1P"), 5),))
    assert rules_from_json(rules_to_json(rules)) == rules
    status, lines, _ = run(tmp_path, gds, rules, capsys)
    assert status == 0
    assert lines[0].startswith("PASS gm_pair ring: closed ptap ring")
    assert lines[1].startswith("PASS gm_pair centroid: largest offset 0.0 nm")
    assert "D1 0.0 nm over 30 fingers, D1P 0.0 nm over 10 fingers" in lines[1]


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
