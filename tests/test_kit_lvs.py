from pathlib import Path

import pytest

from pairloom.base import units
from pairloom.base.tech import KitError
from pairloom.checks.kit_lvs import (DeckFormError, KitLvsError, cross_reference, deck_form, kit_prefixes, main,
                                     read_outcome)

CASES = Path(__file__).parent / "cases" / "kit_lvs"
DUMMY = "XDUMMY D1 D1 D1 VSS sg13_lv_nmos w=1.4u l=0.13u ng=1"


def case(name: str) -> str:
    return (CASES / name).read_text()


def body(text: str) -> list[str]:
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def dummy_lines(pair) -> list[str]:
    """The shorted end dummies of a RatioedPair, one finger each, as its description draws them."""
    nets = pair.diffusion_nets()
    width, length = units.spice_um(pair.finger_width), units.spice_um(pair.length)
    return [f"XDUMMY{side}{index} {net} {net} {net} VSS {pair.model} w={width} l={length} ng=1"
            for side, net in (("L", nets[0]), ("R", nets[-1])) for index in range(pair.dummies)]


# deck form

def test_isolbox_moved_and_devices_in_kit_letters():
    deck = deck_form(case("pair_isolated.spice"))
    assert body(deck.text) == [
        ".subckt pair_iso D1 D1P G S VSS VDD",
        "MM1 D1 G S VSS sg13_lv_nmos w=4.2u l=0.13u ng=3",
        "MM1P D1P G S VSS sg13_lv_nmos w=1.4u l=0.13u ng=1",
        "DISO VSS NBL_FLOAT VSS isolbox w=10u l=8u",
        ".ends pair_iso",
    ]
    assert [(change.subject, change.action) for change in deck.changes] == [
        ("XM1", "written as MM1"), ("XM1P", "written as MM1P"), ("XISO", "written as DISO"),
        ("DISO", "terminal I (nBuLay) moved from VDD to NBL_FLOAT"),
    ]
    assert all("\n" not in str(change) and "because" in str(change) for change in deck.changes)


def test_dummy_added_and_listed():
    deck = deck_form(case("pair_isolated.spice"), [DUMMY])
    assert body(deck.text)[-2] == "MDUMMY D1 D1 D1 VSS sg13_lv_nmos w=1.4u l=0.13u ng=1"
    assert deck.changes[-1].subject == "MDUMMY"
    assert "dummy" in deck.changes[-1].reason


def test_each_isolbox_gets_its_own_floating_net():
    deck = deck_form(case("two_isolboxes.spice"))
    assert "DISOA VSS NBL_FLOAT_ISOA VSS isolbox w=10u l=8u" in body(deck.text)
    assert "DISOB VSS NBL_FLOAT_ISOB VSS isolbox w=10u l=8u" in body(deck.text)


def test_schematic_without_isolbox_left_as_it_is():
    text = case("kit_form_no_isolbox.spice")
    deck = deck_form(text)
    assert deck.changes == ()
    assert body(deck.text) == [".subckt pair_plain D1 D1P G S VSS",
                               "MM1 D1 G S VSS sg13_lv_nmos w=4.2u l=0.13u ng=3",
                               "MM1P D1P G S VSS sg13_lv_nmos w=1.4u l=0.13u ng=1",
                               ".ends pair_plain"]


@pytest.mark.parametrize("name, message", [
    ("garbled_empty.spice", "no .subckt"),
    ("garbled_unclosed.spice", "never closed"),
    ("garbled_unknown_model.spice", "not a device of the kit"),
    ("garbled_parameters.spice", "interleaved"),
    ("garbled_nodes.spice", "has 3 nodes"),
    ("garbled_statement.spice", ".include"),
    ("taken_float_net.spice", "NBL_FLOAT is already"),
])
def test_garbled_schematic_fails(name, message):
    with pytest.raises(DeckFormError, match=message):
        deck_form(case(name))


def test_kit_device_with_a_wrong_letter_fails():
    text = case("kit_form_no_isolbox.spice").replace("MM1 ", "DM1 ")
    with pytest.raises(DeckFormError, match="must be an X call or the kit's M line"):
        deck_form(text)


@pytest.mark.parametrize("line, message", [
    ("XDUMMY D1 G D1 VSS sg13_lv_nmos w=1.4u l=0.13u", "not shorted"),
    ("XDUMMY NX NX NX VSS sg13_lv_nmos w=1.4u l=0.13u", "no net of"),
    ("XM1 D1 D1 D1 VSS sg13_lv_nmos w=1.4u l=0.13u", "more than once"),
    ("XDUMMY D1 D1 VSS isolbox w=1u l=1u", "not a four-terminal MOS"),
    ("XDUMMY D1 D1", "not a device line"),
])
def test_bad_dummy_fails(line, message):
    with pytest.raises(DeckFormError, match=message):
        deck_form(case("pair_isolated.spice"), [line])


def test_kit_prefixes_read_from_the_kit(tmp_path):
    prefixes = kit_prefixes()
    assert prefixes["sg13_lv_nmos"] == "M" and prefixes["isolbox"] == "D"
    garbled = tmp_path / "globals.lvs"
    garbled.write_text("SOMETHING_ELSE = {}\n")
    with pytest.raises(KitError, match="no PREFIX_MAP"):
        kit_prefixes(garbled)
    with pytest.raises(KitError, match="can't be read"):
        kit_prefixes(tmp_path / "missing.lvs")


# kit outcome and report

PASS_SUMMARY = "| Outcome          | Comparison mode: PASS (netlists match).        |"
FAIL_SUMMARY = "| Outcome          | Comparison mode: FAIL (netlists do not match). |"
MATCH = "2026-01-01 00:00:00 +0000: Memory Usage (1K) : INFO : Congratulations! Netlists match."
MISMATCH = "2026-01-01 00:00:00 +0000: Memory Usage (1K) : ERROR : Netlists don't match"


def test_outcome_read_from_log_and_summary():
    assert read_outcome(MATCH, PASS_SUMMARY) == (True, ["Comparison mode: PASS (netlists match).",
                                                        "INFO : Congratulations! Netlists match."])
    assert read_outcome(MISMATCH, FAIL_SUMMARY)[0] is False


@pytest.mark.parametrize("log, printed", [
    ("", PASS_SUMMARY),
    (MATCH + "\n" + MISMATCH, PASS_SUMMARY),
    (MATCH, FAIL_SUMMARY),
    (MISMATCH, PASS_SUMMARY),
    (MATCH, ""),
])
def test_unclear_outcome_fails(log, printed):
    with pytest.raises(KitLvsError):
        read_outcome(log, printed)


@pytest.mark.parametrize("text", ["", "garbage(\n"])
def test_unreadable_report_fails(tmp_path, text):
    report = tmp_path / "cell.lvsdb"
    report.write_text(text)
    with pytest.raises(KitLvsError):
        cross_reference(report)
    with pytest.raises(KitLvsError, match="can't be read"):
        cross_reference(tmp_path / "missing.lvsdb")


# real runs of the kit

def gm_cell_run(built, tmp_path, schematic=None, extra=()):
    cell, views = built["gm_cell"]
    arguments = [str(views["gds"]), str(schematic or views["spice"]), "gm_cell", "--run-dir", str(tmp_path / "run")]
    for line in dummy_lines(cell.pair):
        arguments += ["--dummy", line]
    return main(arguments + list(extra))


def test_gm_cell_matches(built, tmp_path, capsys):
    assert gm_cell_run(built, tmp_path) == 0
    printed = capsys.readouterr().out
    assert "kit-lvs: kit says Comparison mode: PASS (netlists match)." in printed
    assert "kit-lvs: PASS gm_cell" in printed


def test_narrower_m1p_fails(built, tmp_path, capsys):
    narrow = tmp_path / "gm_cell.spice"
    text = built["gm_cell"][1]["spice"].read_text()
    assert text.count(" w=14u ") == 1
    narrow.write_text(text.replace(" w=14u ", " w=12u "))
    assert gm_cell_run(built, tmp_path, narrow) == 1
    printed = capsys.readouterr().out
    assert "Comparison mode: FAIL (netlists do not match)." in printed
    assert "M1P (schematic): paired, but the parameters differ" in printed and "W=12" in printed


def test_missing_gds_cannot_run(tmp_path, capsys):
    spice = CASES / "pair_isolated.spice"
    assert main([str(tmp_path / "missing.gds"), str(spice), "pair_iso"]) == 2
    assert "is not a file" in capsys.readouterr().err


def test_missing_klayout_cannot_run(built, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert gm_cell_run(built, tmp_path) == 2
    assert "klayout is not on PATH" in capsys.readouterr().err


def test_time_out_cannot_run(built, tmp_path, capsys):
    assert gm_cell_run(built, tmp_path, extra=["--timeout", "0.2"]) == 2
    assert "time-out" in capsys.readouterr().err
