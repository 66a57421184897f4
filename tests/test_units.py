import pytest

from pairloom.base.units import Q_, ParameterError, count, length, quantity, ratio


def test_length_is_converted_to_um():
    assert length("w", "1400 nm").magnitude == pytest.approx(1.4)
    assert length("w", Q_(1.4, "um")).units == Q_(1, "um").units


@pytest.mark.parametrize("value, words", [
    ("1.4 ohm", "not in"),
    (1.4, "no unit"),
    ("-1 um", "out of range"),
    ("0 um", "out of range"),
    ("1.402 um", "grid"),
    ("one point four", "can't read"),
    (None, "no unit"),
])
def test_bad_length_raises_naming_the_field(value, words):
    with pytest.raises(ParameterError, match=f"finger_width: .*{words}"):
        length("finger_width", value)


def test_minimum_is_inclusive_and_just_below_fails():
    assert length("l", "0.13 um", minimum=Q_(0.13, "um")).magnitude == pytest.approx(0.13)
    with pytest.raises(ParameterError, match="l: .*>= 0.13"):
        length("l", "0.125 um", minimum=Q_(0.13, "um"))


def test_maximum_just_above_fails():
    assert quantity("c", "2 pF", "fF", maximum=2000).magnitude == pytest.approx(2000)
    with pytest.raises(ParameterError, match="<= 2000"):
        quantity("c", "2.001 pF", "fF", maximum=2000)


def test_grid_just_off_fails():
    assert length("w", "0.005 um").magnitude == pytest.approx(0.005)
    with pytest.raises(ParameterError, match="grid"):
        length("w", "0.0051 um")


def test_count_limits():
    assert count("dummies", 0, minimum=0, maximum=8) == 0
    with pytest.raises(ParameterError):
        count("dummies", 9, minimum=0, maximum=8)
    with pytest.raises(ParameterError):
        count("dummies", -1, minimum=0)
    with pytest.raises(ParameterError, match="whole number"):
        count("fingers_a", 3.0)
    with pytest.raises(ParameterError, match="whole number"):
        count("fingers_a", True)


def test_ratio():
    assert ratio("ratio", "3/1") == 3
    assert ratio("ratio", Q_(3, "")) == 3
    with pytest.raises(ParameterError):
        ratio("ratio", 0)
    with pytest.raises(ParameterError):
        ratio("ratio", "three")
    with pytest.raises(ParameterError):
        ratio("ratio", Q_(3, "um"))
