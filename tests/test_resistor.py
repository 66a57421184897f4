import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from lna.corners import Corner, corners
from lna.ngspice import run
from pairloom.base.tech import kit_path, sg13g2
from pairloom.base.units import ParameterError, Q_
from pairloom.checks import extract
from pairloom.checks.layout_check import LayoutRules, RingRule, check_layout
from pairloom.library import rb_resistor
from pairloom.primitives.resistor import PolyResistor, rppd_resistance

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "rppd_dc.sp"

# one strip at the kit's shortest length, 0.5 by 0.5 um: 393.9 ohm at typ
SHORTEST = rppd_resistance(0.5, 0.5)


# Hand values

def test_sheet_resistance_of_the_process_specification():
    # 100 squares of 10 um wide rppd are 26 kohm at 260 ohm per square (SG13G2 Process Specification, section
    # 2.8); the width delta and the heads move that by 0.1 percent
    assert rppd_resistance(10.0, 1000.0) == pytest.approx(260 * 100, rel=0.002)


def test_formula_of_the_kit_model():
    # 1 um drawn is 1.012 um in the model, and each head 35 ohm um
    assert rppd_resistance(1.0, 100.0) == pytest.approx(260 * 100 / 1.012 + 70, rel=1e-12)
    assert rppd_resistance(1.0, 100.0, "wcs") == pytest.approx(286 * 100 / 1.012 + 70, rel=1e-12)
    assert rppd_resistance(1.0, 100.0, "bcs", 127.0) == pytest.approx(
        234 * (1 + 170e-6 * 100 + 0.4e-6 * 100 ** 2) * 100 / 1.012 + 70 * (1 - 950e-6 * 100), rel=1e-12)


def test_unknown_corner_fails():
    with pytest.raises(ParameterError, match="corner: 'nokit' is not one of typ, bcs, wcs"):
        rb_resistor().resistance("nokit")


# Fields

@pytest.mark.parametrize("field, value, words", [
    ("value", "50 um", "not in"),
    ("value", 50000, "no unit"),
    ("value", "-5 kohm", "out of range"),
    ("width", "0.5 ohm", "not in"),
    ("width", "0.502 um", "off the 5 nm grid"),
    ("width", "0.495 um", "out of range"),
    ("segments", 0, "out of range"),
    ("segments", 65, "out of range"),
    ("segments", 2.0, "not a whole number"),
    ("spacing", "0.815 um", "out of range"),
    ("net_a", "A B", "not a net name"),
    ("bulk", "A", "must differ from net_a"),
    ("net_b", "link1", "must differ from an inner node"),
])
def test_bad_fields_raise(field, value, words):
    with pytest.raises(ParameterError, match=f"{field}: .*{words}"):
        PolyResistor(**{field: value})


def test_least_width_and_spacing_are_allowed():
    PolyResistor(width="0.5 um", spacing="0.82 um")


def test_too_short_segments_name_the_segments():
    with pytest.raises(ParameterError, match=r"segments: 20000 ohm in 64 segments needs 0.34\d um segments, shorter "
                                             r"than the kit's 0.5 um"):
        PolyResistor(value="20 kohm", segments=64)


def test_too_long_segments_name_the_segments():
    with pytest.raises(ParameterError, match="segments: .* needs 984.3 um segments, longer than 100 um"):
        PolyResistor(value="500 kohm", segments=1)
    PolyResistor(value="500 kohm", segments=12)


def test_longest_segment_is_allowed_and_one_step_more_is_not():
    assert PolyResistor(value=Q_(rppd_resistance(0.5, 100.0), "ohm"), segments=1).length == Q_(100, "um")
    with pytest.raises(ParameterError, match="segments: .* needs 100.0 um segments, longer than 100 um"):
        PolyResistor(value=Q_(rppd_resistance(0.5, 100.005), "ohm"), segments=1)


def test_value_just_outside_one_percent_fails():
    with pytest.raises(ParameterError, match=r"value: .* can't be drawn within 1% .* the nearest gives 393.9 ohm"):
        PolyResistor(value=Q_(SHORTEST * 0.985, "ohm"), segments=1)


def test_value_just_inside_one_percent_takes_the_shortest_segment():
    resistor = PolyResistor(value=Q_(SHORTEST * 0.995, "ohm"), segments=1)
    assert resistor.length == Q_(0.5, "um")
    assert resistor.resistance().magnitude == pytest.approx(SHORTEST)


def test_value_that_fewer_segments_could_give_names_the_segments():
    with pytest.raises(ParameterError, match="segments: .* shorter than the kit's 0.5 um; use fewer segments"):
        PolyResistor(value=Q_(3 * SHORTEST * 0.985, "ohm"), segments=3)
    PolyResistor(value=Q_(3 * SHORTEST * 0.995, "ohm"), segments=3)


def test_value_below_the_heads_fails():
    with pytest.raises(ParameterError, match="value: "):
        PolyResistor(value="100 ohm", segments=1)


def test_segment_length_is_on_the_grid_and_gives_the_value():
    resistor = rb_resistor()
    # 6.25 kohm less two 70 ohm heads at 260 ohm a square over 0.512 um: 12.032 um
    assert resistor.length == Q_(12.03, "um")
    assert round(resistor.length.to("nm").magnitude) % 5 == 0
    assert resistor.resistance().to("ohm").magnitude == pytest.approx(25e3, rel=1e-3)


# Schematic

def test_one_kit_instance_per_segment_in_series():
    lines = rb_resistor().devices()
    assert lines == [f"XR{index} {a} {b} VSS rppd w=0.5u l=12.03u" for index, (a, b) in
                     enumerate([("A", "link1"), ("link1", "link2"), ("link2", "link3"), ("link3", "B")], start=1)]
    assert not any(" m=" in line for line in lines)


def test_instances_have_the_terminals_of_the_kit_subcircuit():
    models = kit_path() / "libs.tech" / "ngspice" / "models" / "resistors_mod.lib"
    header = re.search(r"^\.subckt rppd (.*)$", models.read_text(), flags=re.M | re.I)
    assert header is not None
    terminals = header.group(1).split()
    assert terminals == ["1", "2", "bn"]
    for line in rb_resistor().devices():
        words = line.split()
        assert words.index("rppd") == 1 + len(terminals)


def subcircuit_deck(resistor: PolyResistor, corner: Corner) -> str:
    return "\n".join([f"* {resistor.name} at {corner.name}", corner.header(), resistor.spice(),
                      "Vss vss 0 0", "I1 0 a dc 1u", f"X1 a 0 vss {resistor.name}",
                      ".control", "set num_threads=1", "op", "let ohm = v(a) / 1e-6", 'echo "ohm = $&ohm"',
                      ".endc", ".end", ""])


@pytest.mark.parametrize("res", ["typ", "bcs", "wcs"])
def test_corner_resistance_against_ngspice(res, tmp_path):
    resistor = rb_resistor()
    corner = Corner(f"res_{res}", "tt", 1.2, 27, res=res)
    simulated = run(subcircuit_deck(resistor, corner), tmp_path, expect=("ohm",))["ohm"]
    assert simulated == pytest.approx(resistor.resistance(res).to("ohm").magnitude, rel=0.01)


@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner.name)
def test_resistance_at_each_signoff_corner_against_ngspice(corner, tmp_path):
    resistor = PolyResistor(name="one_strip", value="5 kohm", width="1 um", segments=1)
    simulated = run(subcircuit_deck(resistor, corner), tmp_path, expect=("ohm",))["ohm"]
    assert simulated == pytest.approx(resistor.resistance(corner.res, corner.temp).to("ohm").magnitude, rel=0.01)


# Views

def spice_ports(path):
    header = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
    return header.split()[2:]


def lef_pins(path):
    return re.findall(r"^  PIN (\S+)$", path.read_text(), flags=re.M)


def pin_labels(path):
    """Texts on a metal's text layer that sit on a pin shape of the same metal."""
    tech = sg13g2()
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    names = []
    for metal in ("Metal1", "Metal2"):
        text, pin = tech.layer(f"{metal}.text"), tech.layer(f"{metal}.pin")
        text_index, pin_index = layout.find_layer(*text.spec), layout.find_layer(*pin.spec)
        if text_index is None or pin_index is None:
            continue
        pins = db.Region(top.begin_shapes_rec(pin_index))
        for shape in top.begin_shapes_rec(text_index).each():
            if shape.shape().is_text() and pins.interacting(db.Region(db.Box(
                    shape.shape().text.trans.disp, shape.shape().text.trans.disp).enlarged(1, 1))).count():
                names.append(shape.shape().text.string)
    return names


@pytest.mark.parametrize("name", ["rppd_cell", "rppd_twin"])
def test_ports_labels_and_pins_are_one_list(built, name):
    _, views = built[name]
    ports = spice_ports(views["spice"])
    assert ports == ["A", "B", "VSS"]
    assert lef_pins(views["lef"]) == ports
    assert sorted(pin_labels(views["gds"])) == sorted(ports)


def test_twin_shares_the_schematic(built):
    cell_lines = built["rppd_cell"][1]["spice"].read_text().splitlines()
    twin_lines = built["rppd_twin"][1]["spice"].read_text().splitlines()
    assert cell_lines[2:-1] == twin_lines[2:-1]
    assert sum(" rppd " in line for line in cell_lines) == 4


def test_cell_and_twin_are_one_size(built):
    sizes = []
    for name in ("rppd_cell", "rppd_twin"):
        layout = db.Layout()
        layout.read(str(built[name][1]["gds"]))
        box = layout.top_cell().bbox()
        sizes.append((box.left, box.bottom, box.right, box.top))
    assert sizes[0] == sizes[1] == (0, 0, 8460, 16310)


def test_the_twin_draws_one_pcell_per_segment(built):
    layout = db.Layout()
    layout.read(str(built["rppd_twin"][1]["gds"]))
    top = layout.top_cell()
    placed = [instance.cell.name for instance in top.each_inst()]
    assert placed.count("rppd_twin_rppd") == 4


def test_the_ring_holds_every_strip(built):
    for name in ("rppd_cell", "rppd_twin"):
        cell, views = built[name]
        findings = check_layout(views["gds"], cell.layout_rules())
        assert [finding.status for finding in findings] == ["pass"], findings
        assert "4 rppd devices" in findings[0].message


def test_a_strip_outside_the_ring_fails(tmp_path):
    resistor = rb_resistor()
    layout, _ = resistor.layout()
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    findings = check_layout(path, LayoutRules(resistor.name, (RingRule("bare", "ptap", "rppd"),)))
    assert findings[0].status == "fail"
    assert "no closed ptap ring" in findings[0].message


# Extraction and the bench

@pytest.fixture(scope="module")
def extracted(built, tmp_path_factory):
    out = tmp_path_factory.mktemp("extracted")
    netlists = {}
    for name in ("rppd_cell", "rppd_twin"):
        cell, views = built[name]
        netlists[name] = extract.extract(views["gds"], name, cell.port_names(), out / f"{name}.spice",
                                         cell.outside_elements(), floating_nets=cell.floating_nets(),
                                         inner_nets=cell.inner_nets(), timeout=300)
    return netlists


@pytest.mark.parametrize("name", ["rppd_cell", "rppd_twin"])
def test_kpex_extracts_each_segment_with_its_size(extracted, name):
    text = extracted[name].read_text()
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 4
    for words in devices:
        assert words[3:6] == ["VSS", "rppd", "w=5e-07"] and words[6] == "l=1.203e-05"
    assert text.splitlines()[1] == f".subckt {name} A B VSS"


def bench_deck(corner: Corner, netlists: dict) -> str:
    lines = BENCH.read_text().splitlines()
    includes = [f".include {path}" for path in netlists.values()]
    return "\n".join([lines[0], corner.header(), *includes, *lines[1:], ""])


@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner.name)
def test_extracted_cells_hold_the_rows_at_each_corner(extracted, corner, tmp_path):
    """The spec rows of signoff/primitives.toml, on our KLayout-PEX netlists."""
    figures = run(bench_deck(corner, extracted), tmp_path, expect=("cell_kohm", "twin_kohm"))
    drawn = rb_resistor().resistance(corner.res).to("kohm").magnitude
    for name in ("cell_kohm", "twin_kohm"):
        assert figures[name] == pytest.approx(drawn, rel=0.02), name


def test_spec_rows_follow_the_description():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    rows = {row["name"]: row for row in config["spec"] if row["name"].startswith("rppd_")}
    assert sorted(rows) == sorted(f"{cell}_{res}" for cell in ("rppd_cell", "rppd_twin")
                                  for res in ("typ", "bcs", "wcs"))
    for name, row in rows.items():
        res = name.rsplit("_", 1)[1]
        drawn = rb_resistor().resistance(res).to("kohm").magnitude
        assert row["min"] == pytest.approx(drawn * 0.98, abs=1e-3), name
        assert row["max"] == pytest.approx(drawn * 1.02, abs=1e-3), name
        assert row["corners"] == [corner.name for corner in corners() if corner.res == res], name
        assert row["figure"] == f"rppd_dc.{row['cell'].split('_')[1]}_kohm"


@pytest.mark.parametrize("feed, value, segments, name", [
    ("rppd", 50e3, 4, "tt"), ("rppd", 50e3, 4, "ss_cold"), ("rppd", 50e3, 4, "ff_hot"),
    ("rhigh", 30e3, 1, "tt"), ("rhigh", 30e3, 1, "ss_cold"), ("rhigh", 30e3, 1, "ff_hot"),
])
def test_the_sizing_rb_simulates_its_value(tmp_path, feed, value, segments, name):
    from dataclasses import replace

    from lna import description, schematic
    from lna.corners import corner

    values = replace(description.load().values, feed=feed, rb=value, rb_segments=segments)
    found = corner(name)
    deck = "\n".join(["* the sizing's Rb", found.header(), "I1 0 a dc 1u", *schematic.feed(values, "a", "0"),
                      ".control", "set num_threads=1", "op", "let ohm = v(a) / 1e-6", 'echo "ohm = $&ohm"', ".endc",
                      ".end", ""])
    simulated = run(deck, tmp_path, expect=("ohm",))["ohm"]
    assert simulated == pytest.approx(values.rb_strip(found) * segments, rel=1e-3)
    if name == "tt":
        assert simulated == pytest.approx(value, rel=0.01)


def test_rb_is_the_described_feed(tmp_path):
    from pairloom.library import rb_resistor

    text = (ROOT / "lna" / "description.toml").read_text()
    path = tmp_path / "description.toml"
    path.write_text(text.replace('rb_width = "0.5 um"', 'rb_width = "1 um"'))
    assert rb_resistor(path).width == rb_resistor().width * 2
    assert rb_resistor(path).value == rb_resistor().value


@pytest.mark.parametrize("old, new, words", [
    ('feed = "rppd"', 'feed = "rhigh"', "rppd only"),
    ("rb_segments = ", "rb_strips = ", "rb_segments"),
    ('rb = "', 'rb = "x', "rb"),
])
def test_a_garbled_or_undrawable_rb_fails(tmp_path, old, new, words):
    from pairloom.library import rb_resistor

    text = (ROOT / "lna" / "description.toml").read_text()
    assert old in text
    path = tmp_path / "description.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ParameterError, match=words):
        rb_resistor(path)


def test_rb_without_a_description_fails(tmp_path):
    from pairloom.library import rb_resistor

    with pytest.raises(ParameterError):
        rb_resistor(tmp_path / "description.toml")
