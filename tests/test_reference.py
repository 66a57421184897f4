import pytest

from lna import reference
from lna.reference import ReferenceError

CARD = {"uo": 0.017232, "toxo": 1.9704e-09}


def test_model_card_of_the_kit():
    assert reference.model_card() == CARD


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(ReferenceError, match="no such file"):
        reference.model_card(tmp_path / "none.lib")


@pytest.mark.parametrize("text, message", [
    (".model sg13g2_lv_nmos_psp psp103va\n+ uo = 0.04 toxo = 2e-9\n", "no model"),
    (".model sg13g2_lv_pmos_psp psp103va\n+ toxo = '1.9e-09*x'\n", "no uo"),
    (".model sg13g2_lv_pmos_psp psp103va\n+ uo = 0.017\n.model other psp103va\n+ toxo = 2e-9\n", "no toxo"),
])
def test_garbled_model_file_fails(tmp_path, text, message):
    path = tmp_path / "parm.lib"
    path.write_text(text)
    with pytest.raises(ReferenceError, match=message):
        reference.model_card(path)


def test_diode_current_in_strong_inversion_is_the_square_law():
    """Far above threshold the interpolation gives K' W/L Vov^2 / 2n."""
    strength = CARD["uo"] * 3.9 * 8.8541878128e-12 / CARD["toxo"]
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    slope = reference.SLOPE / (thermal * 2.302585093)
    expected = strength * 2.0 * 0.6 ** 2 / (2 * slope)
    assert reference.diode_current(0.6, 2.0, CARD) == pytest.approx(expected, rel=0.002)


def test_diode_current_below_threshold_falls_by_a_decade_a_slope():
    ratio = reference.diode_current(-0.5, 1.0, CARD) / reference.diode_current(-0.5 - reference.SLOPE, 1.0, CARD)
    assert ratio == pytest.approx(10, rel=0.01)


def test_resistance_from_the_sheet():
    assert reference.resistance(1.0, 72.12, 8) == pytest.approx(260 * 72.12 * 8)


@pytest.mark.parametrize("width, length, segments", [(0, 72.12, 8), (1.0, -1, 8), (1.0, 72.12, 0)])
def test_resistance_that_cannot_be_drawn_fails(width, length, segments):
    with pytest.raises(ReferenceError):
        reference.resistance(width, length, segments)


def test_reference_current_halves_near_twice_the_resistance():
    one = reference.reference_current(1.2, 150e3, 1.0, CARD)
    two = reference.reference_current(1.2, 300e3, 1.0, CARD)
    assert 0.5 < two / one < 0.6


@pytest.mark.parametrize("ohm", [0.0, -1e3])
def test_reference_without_a_resistor_fails(ohm):
    with pytest.raises(ReferenceError, match="not positive"):
        reference.reference_current(1.2, ohm, 1.0, CARD)


def test_reference_far_below_threshold_has_no_operating_point():
    with pytest.raises(ReferenceError, match="no operating point"):
        reference.reference_current(0.05, 150e3, 1.0, CARD)
