import re
from dataclasses import replace

import klayout.db as db
import pytest

from lna.circuit import rppd_resistance
from pairloom.base.tech import sg13g2
from pairloom.base.units import ParameterError
from pairloom.cells.bias_cell import BiasTwin
from pairloom.checks.layout_check import LayoutRules, main, rules_to_json

PORTS = ["RFIN", "VDD", "VSS"]
NAMES = ["bias_cell", "bias_twin"]


def body(path):
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    return lines[start].split()[2:], lines[start + 1:lines.index(f".ends {lines[start].split()[1]}")]


def labels(path):
    """Each label on a metal's text layer, with True where it sits on that metal's pin shape."""
    tech = sg13g2()
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        text = layout.find_layer(*tech.layer(f"{metal}.text").spec)
        if text is None:
            continue
        pin = layout.find_layer(*tech.layer(f"{metal}.pin").spec)
        pins = db.Region(top.shapes(pin)) if pin is not None else db.Region()
        for shape in top.shapes(text).each():
            if shape.is_text():
                point = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
                found.setdefault(shape.text.string, set()).add(not pins.interacting(db.Region(point)).is_empty())
    return found


def lef_pins(path):
    return re.findall(r"^  PIN (\S+)$", path.read_text(), flags=re.M)


def chain(lines, prefix):
    """The rppd instances named prefix1, prefix2, ... in order, as (nodes, bulk, parameters)."""
    found = {}
    for line in lines:
        words = line.split()
        match = re.fullmatch(rf"X{prefix}(\d+)", words[0])
        if match and words[4] == "rppd":
            found[int(match.group(1))] = (words[1:3], words[3], words[5:])
    return [found[index] for index in sorted(found)]


@pytest.mark.parametrize("name", NAMES)
def test_ports_pin_labels_and_lef_pins_are_one_list(built, name):
    cell, views = built[name]
    ports, _ = body(views["spice"])
    assert ports == PORTS
    assert lef_pins(views["lef"]) == PORTS
    found = labels(views["gds"])
    assert {net for net, on_pin in found.items() if on_pin == {True}} == set(PORTS)

    # every other label names an inner net, and none sits on a pin
    inner = {net for net, on_pin in found.items() if on_pin == {False}}
    assert inner == set(cell.inner_nets()) and len(found) == len(PORTS) + len(inner)
    assert {"PD", "D", "X", "G"} <= inner


def test_twin_shares_the_schematic(built):
    assert body(built["bias_cell"][1]["spice"]) == body(built["bias_twin"][1]["spice"])


def test_mos_devices_are_the_schematic(built):
    _, lines = body(built["bias_cell"][1]["spice"])
    mos = [line for line in lines if " sg13_lv_" in line]
    assert mos == [
        "XMDIODE PD PD VDD VDD sg13_lv_pmos w=2u l=2u ng=2",
        "XMCOPY D PD VDD VDD sg13_lv_pmos w=8u l=2u ng=8",
        "XMCAS D VDD X VSS sg13_lv_nmos w=1.4u l=0.13u ng=1",
        "XMMIR X G VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1",
        "XMSINK G G VSS VSS sg13_lv_nmos w=0.15u l=3u ng=1",
    ]


@pytest.mark.parametrize("prefix, first, last, count, width, total", [
    ("RREF", "PD", "VSS", 8, 1.0, 148.79e3),
    ("RSHIFT", "D", "G", 14, 1.0, 260.38e3),
])
def test_reference_and_shift_are_unit_segments(built, prefix, first, last, count, width, total):
    _, lines = body(built["bias_cell"][1]["spice"])
    segments = chain(lines, prefix)
    assert len(segments) == count
    assert segments[0][0][0] == first and segments[-1][0][1] == last
    for (nodes, bulk, parameters), following in zip(segments, segments[1:]):
        assert nodes[1] == following[0][0] and nodes[1] not in PORTS + ["PD", "D", "X", "G"]
    for nodes, bulk, parameters in segments:
        assert bulk == "VSS" and parameters == [f"w={width:g}u", "l=72.12u"]
    assert sum(rppd_resistance(width, 72.12) for _ in segments) == pytest.approx(total, abs=10)


def test_rb_takes_the_segments_of_rppd_cell(built):
    from pairloom.library import rb_resistor

    rb = rb_resistor()
    _, lines = body(built["bias_cell"][1]["spice"])
    segments = chain(lines, "RB")
    assert len(segments) == rb.segments
    assert segments[0][0][0] == "G" and segments[-1][0][1] == "RFIN"
    for nodes, bulk, parameters in segments:
        assert bulk == "VSS"
        assert parameters == [f"w={rb.width.to('um').magnitude:g}u", f"l={rb.length.to('um').magnitude:g}u"]
    # the description's 25 kohm
    assert rb.resistance().to("kohm").magnitude == pytest.approx(25, rel=0.01)


def test_no_multiplier_and_one_instance_a_segment(built):
    _, lines = body(built["bias_cell"][1]["spice"])
    names = [line.split()[0] for line in lines]
    assert len(names) == len(set(names)) == 5 + 8 + 14 + built["bias_cell"][0].rb().count
    assert not any(re.search(r"\bm=", line) for line in lines)


def test_unit_length_moves_only_the_segments():
    lines = BiasTwin(unit_length="60 um").core_devices()
    reference = [line for line in lines if line.startswith("XRREF")]
    assert len(reference) == 8 and all(line.endswith("w=1u l=60u") for line in reference)
    assert [line for line in lines if " sg13_lv_" in line] == [
        line for line in BiasTwin().core_devices() if " sg13_lv_" in line]


@pytest.mark.parametrize("field, value, words", [
    ("reference_segments", 7, "odd"),
    ("shift_segments", 0, "out of range"),
    ("unit_width", "0.45 um", "out of range"),
    ("unit_length", "72.121 um", "grid"),
    ("unit_length", "72 ohm", "not in"),
])
def test_bad_fields_raise(field, value, words):
    with pytest.raises(ParameterError, match=f"{field}: .*{words}"):
        BiasTwin(**{field: value})


# check-layout

def check(tmp_path, gds, rules, capsys):
    path = tmp_path / "rules.json"
    path.write_text(rules_to_json(rules))
    status = main([str(gds), "--rules", str(path)])
    return status, capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("name, pmos, mos", [("bias_cell", 12, 15), ("bias_twin", 10, 13)])
def test_rings_and_centroid_pass(built, tmp_path, capsys, name, pmos, mos):
    cell, views = built[name]
    status, lines = check(tmp_path, views["gds"], cell.layout_rules(), capsys)
    assert status == 0
    assert lines[0].startswith(f"PASS {name}_core ring: closed ntap ring (Activ AND NWell NOT pSD) around {pmos} "
                               "pmos devices")
    assert lines[1].startswith(f"PASS {name}_core ring: closed ptap ring (Activ AND pSD NOT NWell) around {mos} "
                               "mos devices")
    assert lines[2].startswith(f"PASS {name}_core ring: closed ptap ring (Activ AND pSD NOT NWell) around 26 rppd "
                               "devices")
    if name == "bias_cell":
        assert lines[3].startswith("PASS bias_mirror centroid: largest offset 0.0 nm")
        assert "PD 0.0 nm over 2 fingers, D 0.0 nm over 8 fingers" in lines[3]
    assert len(lines) == (4 if name == "bias_cell" else 3)


def test_centroid_leaves_out_the_cascode(built, tmp_path, capsys):
    # MCAS's drain is on D too; counted with the mirror, it pulls D's centroid off
    cell, views = built["bias_cell"]
    rule = replace(cell.centroid_rules()[0], devices="mos")
    status, lines = check(tmp_path, views["gds"], LayoutRules("bias_cell", centroids=(rule,)), capsys)
    assert status == 1
    assert lines[0].startswith("FAIL bias_mirror centroid: PD is 1648.7 nm from the common centre")
    assert "PD 1648.7 nm over 2 fingers, D 366.4 nm over 9 fingers" in lines[0]


def test_twin_side_by_side_is_not_common_centroid(built, tmp_path, capsys):
    rules = LayoutRules("bias_twin", centroids=built["bias_cell"][0].centroid_rules())
    status, lines = check(tmp_path, built["bias_twin"][1]["gds"], rules, capsys)
    assert status == 1
    assert lines[0].startswith("FAIL bias_mirror centroid: PD is ")


def opened(path, tmp_path, ring):
    """The cell flattened, with a 600 nm gap cut through the right side of its ntap or ptap ring."""
    tech = sg13g2()
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    layer = lambda name: layout.layer(*tech.layer(name).spec)
    active = db.Region(top.shapes(layer("Activ")))
    well = db.Region(top.shapes(layer("NWell")))
    implant = db.Region(top.shapes(layer("pSD")))
    taps = (active & well) - implant if ring == "ntap" else (active & implant) - well
    box = max((polygon.bbox() for polygon in taps.merged().each()), key=lambda box: box.width() * box.height())
    middle = (box.bottom + box.top) // 2
    cut = db.Region(db.Box(box.right - 1000, middle - 300, box.right + 10, middle + 300))
    top.shapes(layer("Activ")).clear()
    top.shapes(layer("Activ")).insert(active - cut)
    out = tmp_path / f"open_{ring}.gds"
    layout.write(str(out))
    return out


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("ring, line", [("ntap", 0), ("ptap", 1)])
def test_open_ring_fails(built, tmp_path, capsys, name, ring, line):
    cell, views = built[name]
    status, lines = check(tmp_path, opened(views["gds"], tmp_path, ring), cell.layout_rules(), capsys)
    assert status == 1
    assert lines[line].startswith(f"FAIL {name}_core ring: no closed {ring} ring")
    assert all(found.startswith("PASS") for index, found in enumerate(lines)
               if index != line and not (ring == "ptap" and index == 2))


def test_two_builds_give_identical_gds(tmp_path):
    from pairloom.base.pcell import PCellRunner
    from pairloom.base.writers import write_views
    from pairloom.cells.bias_cell import BiasCell

    first, second = tmp_path / "first", tmp_path / "second"
    for out in (first, second):
        for cell in (BiasCell(runner=PCellRunner(out / "pcells")), BiasTwin(runner=PCellRunner(out / "pcells"))):
            write_views(cell, out)
    for name in NAMES:
        assert (first / "gds" / f"{name}.gds").read_bytes() == (second / "gds" / f"{name}.gds").read_bytes()


def test_mirror_is_the_library_mirror_on_pd_and_d(built):
    from pairloom.library import bias_mirror

    mirror = built["bias_cell"][0].mirror
    assert replace(mirror, drains=bias_mirror().drains) == bias_mirror()
    assert mirror.drains == ("PD", "D") and mirror.pattern == "ABBBBBBBBA"
