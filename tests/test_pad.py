import re
import shutil
from pathlib import Path

import pytest

from lna import pad
from lna.corners import corner, corners
from lna.ngspice import SpiceError
from lna.pad import PadError
from pairloom.base.tech import kit_path

# Model cards of sg13g2_esd.lib: area DEV_A, cj0, m and vj of diodevdd_mod (PAD to VDD) and diodevss_mod (VSS to PAD)
TO_VDD = (35, 8.716e-16, 0.3294, 0.6621)
TO_VSS = (35, 9.42e-16, 0.3012, 0.6684)


def junction(card, bias):
    area, cj0, grading, potential = card
    return area * cj0 / (1 + bias / potential) ** grading


def by_hand(vdd, voltage):
    return junction(TO_VDD, vdd - voltage) + junction(TO_VSS, voltage)


@pytest.fixture(scope="module")
def measured():
    return pad.measure()


def test_diodes_by_hand_at_tt(measured):
    row = measured["tt"]
    assert sorted(row) == [0.0, 0.40, 0.55, 0.70]
    for voltage, value in row.items():
        assert value == pytest.approx(by_hand(1.2, voltage), rel=0.02)
    assert row[0.55] == pytest.approx(51.87e-15, rel=0.002)
    assert row[0.0] == pytest.approx(54.67e-15, rel=0.002)


def test_model_cards_by_hand():
    for vdd in (1.14, 1.2, 1.26):
        for voltage in pad.POINTS:
            assert pad.card_capacitance(vdd, voltage) == pytest.approx(by_hand(vdd, voltage), rel=1e-9)


def test_only_temperature_and_supply_move_the_diodes(measured):
    assert [item.name for item in corners()] == list(measured)
    # ss_hot and ff_hot differ in process alone
    assert (corner("ss_hot").vdd, corner("ss_hot").temp) == (corner("ff_hot").vdd, corner("ff_hot").temp)
    assert measured["ss_hot"] == pytest.approx(measured["ff_hot"], rel=1e-4)
    assert measured["ss_hot"][0.55] > measured["tt"][0.55] * 1.01 > measured["ss_cold"][0.55] * 1.02


def test_pad_by_hand():
    area = 80 * 80
    target = 1 / (1 / 13 + 1 / 42.5 + 4 / 68 + 1 / 37) * area * 1e-18
    low = 1 / (1 / 10 + 1 / 36 + 4 / 54 + 1 / 31) * area * 1e-18
    high = 1 / (1 / 16 + 1 / 49 + 4 / 82 + 1 / 43) * area * 1e-18
    fringe = 4 * 80 * 31.175e-18
    assert target == pytest.approx(34.35e-15, rel=1e-3)
    assert pad.pad_capacitance("target") == pytest.approx(target + fringe, rel=1e-9)
    assert pad.pad_capacitance("min") == pytest.approx(low + fringe, rel=1e-9)
    assert pad.pad_capacitance("max") == pytest.approx(high + fringe, rel=1e-9)
    with pytest.raises(PadError, match="spread 'typical'"):
        pad.pad_capacitance("typical")


@pytest.mark.xfail(strict=True, reason="the layers in series leave out the thickness of the absent metals, so the "
                                       "range lies above the kit's Magic area capacitance of TopMetal2")
def test_pad_range_covers_the_magic_extraction():
    rules = (kit_path() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()
    area = float(re.search(r"defaultareacap\s+allm7\s+metal7\s+(\S+)", rules).group(1))
    extracted = area * 80 * 80 * 1e-18 + 4 * 80 * 31.175e-18
    assert pad.pad_capacitance("min") <= extracted <= pad.pad_capacitance("max")


def test_figures_at_every_corner(measured):
    found = pad.figures(measured)
    tt, target = measured["tt"], pad.pad_capacitance("target")
    assert found["rfin"]["nominal"] == pytest.approx(tt[0.55] + target, rel=1e-12)
    assert found["rfout"]["nominal"] == pytest.approx(tt[0.0] + target, rel=1e-12)
    assert found["rfin"]["nominal"] == pytest.approx(96.2e-15, abs=0.1e-15)
    assert found["rfout"]["nominal"] == pytest.approx(99.0e-15, abs=0.1e-15)
    for values in found.values():
        assert values["min"] < values["nominal"] < values["max"]
    table = pad.table_text(measured)
    assert len(table.splitlines()) == 1 + len(corners()) + 4
    assert table.splitlines()[1].split() == ["tt", "96.5", "96.2", "96.2", "99.0"]


def synthetic(low_name, high_name):
    rows = {item.name: {point: 50e-15 for point in pad.POINTS} for item in corners()}
    rows[low_name][0.40] = 40e-15
    rows[high_name][0.70] = 60e-15
    rows[low_name][0.0] = 45e-15
    rows[high_name][0.0] = 55e-15
    return rows


@pytest.mark.parametrize("low_name, high_name", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_figures_pick_the_least_and_the_greatest(low_name, high_name):
    found = pad.figures(synthetic(low_name, high_name))
    assert found["rfin"]["min"] == pytest.approx(40e-15 + pad.pad_capacitance("min"))
    assert found["rfin"]["max"] == pytest.approx(60e-15 + pad.pad_capacitance("max"))
    assert found["rfout"]["min"] == pytest.approx(45e-15 + pad.pad_capacitance("min"))
    assert found["rfout"]["max"] == pytest.approx(55e-15 + pad.pad_capacitance("max"))
    assert found["rfin"]["nominal"] == pytest.approx(50e-15 + pad.pad_capacitance("target"))


def test_figures_refuse_a_short_measurement():
    rows = synthetic("ss_hot", "ff_cold")
    del rows["ss_cold"]
    with pytest.raises(PadError, match="ss_cold"):
        pad.figures(rows)
    rows = synthetic("ss_hot", "ff_cold")
    del rows["tt"][0.55]
    with pytest.raises(PadError, match="0.55"):
        pad.figures(rows)


@pytest.mark.parametrize("name, voltage", [("rfin", 0.399), ("rfin", 0.701), ("rfout", 0.001), ("rfout", -0.001)])
def test_pad_voltage_past_its_range(name, voltage):
    with pytest.raises(PadError, match=f"^{name}: pad voltage"):
        pad.total_capacitance(name, corner("tt"), voltage)


def test_pad_voltage_at_its_limits():
    for name, voltage in [("rfin", 0.40), ("rfin", 0.70), ("rfout", 0.0)]:
        pad.check_voltage(name, voltage)
    with pytest.raises(PadError, match="pad 'rf_in'"):
        pad.check_voltage("rf_in", 0.55)
    with pytest.raises(PadError, match="pad voltage 1.21 V"):
        pad.deck(corner("tt"), [1.21])
    with pytest.raises(PadError, match="pad voltage -0.01 V"):
        pad.card_capacitance(1.2, -0.01)


def test_total_at_one_point():
    value = pad.total_capacitance("rfin", corner("tt"), 0.55, "max")
    assert value == pytest.approx(by_hand(1.2, 0.55) + pad.pad_capacitance("max"), rel=0.02)


def test_unknown_diode_raises():
    with pytest.raises(SpiceError, match="ngspice failed"):
        pad.diode_capacitance(corner("tt"), 0.55, ("diodevdd_2kv", "diodevss_9kv"))
    with pytest.raises(PadError, match="no subcircuit diodevss_9kv"):
        pad.card_capacitance(1.2, 0.55, ("diodevdd_2kv", "diodevss_9kv"))


def test_unknown_corner_raises():
    with pytest.raises(PadError, match="no corner named tt_hot"):
        pad.measure(["tt", "tt_hot"])


def test_no_diode_is_not_zero():
    with pytest.raises(SpiceError, match="not positive"):
        pad.diode_capacitance(corner("tt"), 0.55, ())


@pytest.mark.parametrize("scale, fails", [(1.019, False), (1.021, True), (1 / 1.019, False), (1 / 1.021, True)])
def test_cards_tolerance(scale, fails):
    cards = {point: by_hand(1.2, point) for point in pad.POINTS}
    spice = dict(cards)
    spice[0.55] *= scale
    if fails:
        with pytest.raises(PadError, match="tt: ngspice gives .* at 0.55 V"):
            pad.check_cards("tt", spice, cards)
    else:
        pad.check_cards("tt", spice, cards)


def kit_copy(root: Path, library: str | None) -> Path:
    """The kit's ngspice models under root, with sg13g2_esd.lib replaced by `library` or left out."""
    real = kit_path()
    ngspice = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models = ngspice / "models"
    # copies, because ngspice finds an include beside the target of a symbolic link
    shutil.copytree(real / "libs.tech" / "ngspice" / "models", models,
                    ignore=lambda folder, names: ["sg13g2_esd.lib"])
    shutil.copy(real / "libs.tech" / "ngspice" / ".spiceinit", ngspice / ".spiceinit")
    (ngspice / "osdi").symlink_to(real / "libs.tech" / "ngspice" / "osdi")
    if library is not None:
        (models / "sg13g2_esd.lib").write_text(library)
    return root


def test_missing_model_file(tmp_path, monkeypatch):
    with pytest.raises(PadError, match="can't read it"):
        pad.card_capacitance(1.2, 0.55, library=tmp_path / "sg13g2_esd.lib")
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, None)))
    with pytest.raises(SpiceError, match="ngspice failed"):
        pad.measure(["tt"])


@pytest.mark.parametrize("old, new, corner_name", [
    ("cj0=8.716e-016", "cj0=8.7x6e-016", "tt"),
    ("cj0=8.716e-016", "cj0=8.7x6e-016", "ss_hot"),
    ("vj=0.6684", "vj=", "tt"),
    (".ends diodevdd_2kv", "", "tt"),
])
def test_garbled_model_file(tmp_path, monkeypatch, old, new, corner_name):
    text = pad.library_path().read_text()
    assert old in text
    garbled = text.replace(old, new)
    library = tmp_path / "garbled.lib"
    library.write_text(garbled)
    with pytest.raises(PadError):
        pad.card_capacitance(1.2, 0.55, library=library)
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path / "kit", garbled)))
    with pytest.raises((PadError, SpiceError)):
        pad.measure([corner_name])


def test_main_prints_the_table(measured, monkeypatch, capsys):
    monkeypatch.setattr(pad, "measure", lambda folder=None: measured)
    assert pad.main([]) == 0
    out = capsys.readouterr().out
    assert out == pad.table_text(measured)
    assert "RFIN: 96.2 fF nominal" in out


def test_main_reports_a_failed_run(monkeypatch, capsys):
    def failing(folder=None):
        raise SpiceError("ngspice is not on PATH")
    monkeypatch.setattr(pad, "measure", failing)
    assert pad.main([]) == 1
    assert "lna.pad: ngspice is not on PATH" in capsys.readouterr().err
