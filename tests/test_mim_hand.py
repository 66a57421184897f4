import json
import shutil

import pytest

from pairloom.checks import mim_hand
from pairloom.checks.mim_hand import HandError

FIGURE = "spec.decap_cell_cdec_typ"
HAND = 6 * (1.5e-15 * 23.42 ** 2 + 40e-18 * 4 * 23.42) * 1e15


def report(tmp_path, value, figure=FIGURE):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {figure: value}}))
    return path


def run(tmp_path, path, units=6, extra=()):
    return mim_hand.main(["--report", str(path), "--figure", FIGURE, "--units", str(units), "--side", "23.42",
                          *extra])


# the kit's coefficients

def test_kit_coefficients():
    assert mim_hand.area_coefficient(mim_hand.models() / "cornerCAP.lib") == pytest.approx(1.5e-15)
    assert mim_hand.area_coefficient(mim_hand.models() / "cornerCAP.lib", "cap_bcs") == pytest.approx(1.35e-15)
    assert mim_hand.area_coefficient(mim_hand.models() / "cornerCAP.lib", "cap_wcs") == pytest.approx(1.65e-15)
    assert mim_hand.edge_coefficient(mim_hand.models() / "capacitors_mod.lib") == pytest.approx(40e-18)


def test_hand_figure_of_one_unit():
    # 2 by 3 um: 6 um2 at 1.5 fF/um2 and 10 um of edge at 0.04 fF/um
    assert mim_hand.by_hand(1, 2.0, 3.0, 1.5e-15, 40e-18) == pytest.approx(9.4)


# against the bench

@pytest.mark.parametrize("ratio, status", [(1.0299, 0), (1.0301, 1), (0.9701, 0), (0.9699, 1)])
def test_tolerance_either_side(tmp_path, capsys, ratio, status):
    assert run(tmp_path, report(tmp_path, HAND * ratio)) == status
    assert capsys.readouterr().out.startswith("PASS" if status == 0 else "FAIL")


def test_unit_counted_twice_fails(tmp_path):
    # the bench holds six units; a hand count of seven is 17 percent off
    assert run(tmp_path, report(tmp_path, HAND), units=7) == 1


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", json.dumps({"figures": {}}),
                                  json.dumps({"figures": {FIGURE: "5 pF"}}), json.dumps({"figures": {FIGURE: None}})])
def test_garbled_report_cannot_be_told(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    assert run(tmp_path, path) == 2


def test_missing_report_cannot_be_told(tmp_path):
    assert run(tmp_path, tmp_path / "none.json") == 2


def test_no_units_cannot_be_told(tmp_path):
    assert run(tmp_path, report(tmp_path, HAND), units=0) == 2


@pytest.mark.parametrize("drop", ["cornerCAP.lib", "capacitors_mod.lib"])
def test_missing_model_file_cannot_be_told(tmp_path, drop):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in ("cornerCAP.lib", "capacitors_mod.lib"):
        if name != drop:
            shutil.copy(mim_hand.models() / name, folder / name)
    assert run(tmp_path, report(tmp_path, HAND), extra=("--models", str(folder))) == 2


@pytest.mark.parametrize("corner, models, match", [
    (".LIB cap_bcs\n.param cap_carea = 1.5E-15\n.ENDL cap_bcs\n", None, "no .LIB cap_typ"),
    (".LIB cap_typ\n.param cap_cpara = 1.0\n.ENDL cap_typ\n", None, "sets no cap_carea"),
    (".LIB cap_typ\n.param cap_carea = 1.5fF\n.ENDL cap_typ\n", None, "is not a number"),
    (".LIB cap_typ\n.param cap_carea = -1.5E-15\n.ENDL cap_typ\n", None, "not a positive number"),
    (None, ".model other_core C (CJSW=40E-18)\n", "no cmim_core model card"),
    (None, ".model cmim_core C (TC1=3.6E-6 CJ=cap_carea)\n", "has no CJSW"),
])
def test_garbled_model_cards(tmp_path, corner, models, match):
    folder = tmp_path / "models"
    folder.mkdir()
    for name, text in (("cornerCAP.lib", corner), ("capacitors_mod.lib", models)):
        if text is None:
            shutil.copy(mim_hand.models() / name, folder / name)
        else:
            (folder / name).write_text(text)
    with pytest.raises(HandError, match=match):
        mim_hand.area_coefficient(folder / "cornerCAP.lib")
        mim_hand.edge_coefficient(folder / "capacitors_mod.lib")
    assert run(tmp_path, report(tmp_path, HAND), extra=("--models", str(folder))) == 2
