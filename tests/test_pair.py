import pytest

from pairloom.base.units import ParameterError
from pairloom.primitives.pair import RatioedPair, centroid, centroid_pattern, check_pattern, drain_parity


def test_m1_pair_pattern():
    pair = RatioedPair()
    assert pair.fingers_b == 10
    assert pair.pattern == "AAAAABBAAAAAABBAAAABBAAAABBAAAAAABBAAAAA"
    assert pair.pattern == pair.pattern[::-1]


def test_centroids_coincide():
    pattern = RatioedPair().pattern
    assert centroid(pattern, "A") == centroid(pattern, "B") == (len(pattern) - 1) / 2


def test_pattern_one_finger_apart_is_refused():
    with pytest.raises(ParameterError, match="centroids are 1 finger pitches apart"):
        RatioedPair(fingers_a=1, ratio=1, pattern="AB")
    with pytest.raises(ParameterError, match="centroids are 1 finger pitches apart"):
        RatioedPair(fingers_a=1, ratio=1, pattern="BA")


def test_m1_pattern_with_one_pair_moved_is_refused():
    pattern = list(RatioedPair().pattern)
    # the B pair at fingers 5 and 6 moves two slots right, onto fingers 9 and 10
    assert pattern[5:7] == ["B", "B"] and pattern[9:11] == ["A", "A"]
    pattern[5:7], pattern[9:11] = ["A", "A"], ["B", "B"]
    with pytest.raises(ParameterError, match="not common centroid"):
        check_pattern("".join(pattern), 30, 10)


def test_shared_drain_of_two_devices_is_refused():
    with pytest.raises(ParameterError, match="one drain diffusion"):
        check_pattern("ABAB", 2, 2)


def test_pattern_counts_must_match():
    with pytest.raises(ParameterError, match="pattern"):
        RatioedPair(fingers_a=4, ratio=1, pattern="AABB")
    with pytest.raises(ParameterError, match="only A and B"):
        check_pattern("AACC", 2, 2)


def test_drain_parity():
    assert drain_parity("ABBA") == 0
    assert drain_parity("AABB") == 1
    assert drain_parity("ABAB") is None


def test_partner_of_1_4_fingers_raises():
    with pytest.raises(ParameterError, match="ratio: .*1.4 fingers"):
        RatioedPair(fingers_a=14, ratio=10)


def test_fourteen_fingers_have_no_3_to_1_partner():
    with pytest.raises(ParameterError, match="ratio: .*4.67 fingers"):
        RatioedPair(fingers_a=14, ratio=3)


def test_odd_counts_have_no_centroid_row():
    with pytest.raises(ParameterError, match="fingers"):
        centroid_pattern(3, 1)


@pytest.mark.parametrize("field, value, words", [
    ("finger_width", "1.4 ohm", "not in"),
    ("finger_width", "-1.4 um", "out of range"),
    ("finger_width", "1.401 um", "grid"),
    ("length", "0.125 um", "out of range"),
    ("bus_width", "0.15 um", "out of range"),
    ("fingers_a", 0, "out of range"),
    ("dummies", -1, "out of range"),
    ("model", "nokit_nmos", "not one of"),
])
def test_bad_fields_raise(field, value, words):
    with pytest.raises(ParameterError, match=f"{field}: .*{words}"):
        RatioedPair(**{field: value})


def test_devices_have_the_description_sizes():
    lines = RatioedPair().devices()
    assert lines[0].split()[:5] == ["XM1", "D1", "G", "S", "VSS"]
    assert "w=42u" in lines[0] and "ng=30" in lines[0] and "l=0.13u" in lines[0]
    assert "w=14u" in lines[1] and "ng=10" in lines[1]


def test_dummies_are_tied_to_the_end_drains():
    pair = RatioedPair()
    nets = pair.diffusion_nets()
    assert len(nets) == pair.total_fingers + 1
    assert nets[0] == nets[1] == "D1" and nets[-1] == nets[-2] == "D1"
    assert nets.count("S") == 20
