import math

import pytest

from lna import description, ngspice
from lna import steering as st
from lna.corners import corner
from pairloom.base.units import ParameterError

IDEAL = {"s21_hg": 10.0, "s21_mg": 9.0, "s21_lg": 8.0, "step_hg_mg": 1.0, "step_mg_lg": 1.0,
         "s11_hg": -15.0, "s11_mg": -16.0, "s11_lg": -14.0}


def moved(**changes) -> dict:
    return {name: value + changes.get(name, 0.0) for name, value in IDEAL.items()}


def printed(s11=None, **extra) -> dict:
    found = {"centre": st.CENTRE, "s21": 9.5}
    found.update({f"s11_{index}": -20.0 + 0.1 * index for index in range(st.POINTS)} if s11 is None else s11)
    found.update(extra)
    return found


# Impedances by hand

def test_gate_impedance_by_hand():
    # 1 / (2 pi 2.44 GHz 1 pF) = 65.229 ohm, the feed far above it
    assert abs(st.gate_impedance(1e-12, 1e12)) == pytest.approx(65.229, rel=1e-4)


def test_supply_impedance_at_the_chokes_resonance_by_hand():
    # 1 nH is X = 15.331 ohm at 2.44 GHz; a MIM of -jX beside R + jX gives (X2 - jRX) / R, 235.54 ohm with 1 ohm
    reactance = 2 * math.pi * st.CENTRE * st.CHOKE_INDUCTANCE
    resonant = 1 / (2 * math.pi * st.CENTRE * reactance)
    assert st.CHOKE_RESISTANCE == 1.0
    assert abs(st.supply_impedance(resonant)) == pytest.approx(235.538, rel=1e-5)


def test_impedance_scales_the_mim_with_the_cap_corner():
    typical, least = st.impedance("supply", 40e-12, corner("tt")), st.impedance("supply", 40e-12, corner("ff_cold"))
    assert least > typical
    assert st.impedance("gate", 5e-12, corner("ff_cold"), 1e12) == pytest.approx(65.229 / 5 / 0.9, rel=1e-4)


def test_impedance_of_an_unknown_kind_fails():
    with pytest.raises(st.SteeringError, match="kind"):
        st.impedance("bulk", 1e-12, corner("tt"))


# Reading a run

def test_worst_s11_is_the_greatest_in_either_order():
    rising = {f"s11_{index}": -20.0 + index for index in range(st.POINTS)}
    falling = {f"s11_{index}": -20.0 - index for index in range(st.POINTS)}
    assert st.read_mode(printed(rising)) == (9.5, -20.0 + st.POINTS - 1)
    assert st.read_mode(printed(falling)) == (9.5, -20.0)


@pytest.mark.parametrize("name", ["s21", "centre", "s11_0", f"s11_{st.POINTS - 1}"])
def test_a_missing_figure_fails(name):
    figures = printed()
    del figures[name]
    with pytest.raises(st.SteeringError, match=f"no {name}"):
        st.read_mode(figures)


@pytest.mark.parametrize("value", ["-12.0dB", float("nan"), float("inf"), None, True])
def test_a_figure_that_is_not_a_number_fails(value):
    with pytest.raises(st.SteeringError, match="not a finite number"):
        st.read_mode(printed(s11_3=value))


def test_a_sweep_off_the_centre_fails():
    with pytest.raises(st.SteeringError, match="not 2.44e"):
        st.read_mode(printed(centre=2.4425e9))


def test_figures_take_the_steps_from_the_modes():
    found = st.figures({"hg": (10.5, -14.0), "mg": (9.2, -15.0), "lg": (8.3, -13.0)})
    assert found["step_hg_mg"] == pytest.approx(1.3)
    assert found["step_mg_lg"] == pytest.approx(0.9)
    assert found["s11_lg"] == -13.0


def test_figures_without_a_mode_fail():
    with pytest.raises(st.SteeringError, match="lg"):
        st.figures({"hg": (10.5, -14.0), "mg": (9.2, -15.0)})


# Thresholds and bounds

@pytest.mark.parametrize("name", ["s21_mg", "step_mg_lg", "s11_hg"])
def test_a_change_just_past_its_threshold_fails_and_just_inside_holds(name):
    limit = st.threshold(name)
    assert st.excess(IDEAL, moved(**{name: -limit * 1.001}))[0] > 1
    assert st.excess(IDEAL, moved(**{name: limit * 0.999}))[0] < 1


def test_excess_picks_the_worst_figure_in_either_order():
    # 0.01 dB of S21 is half its threshold, 0.08 dB of S11 is 0.8 of it, and the other way round
    assert st.excess(IDEAL, moved(s21_hg=0.01, s11_mg=0.08)) == (pytest.approx(0.8), "s11_mg")
    assert st.excess(IDEAL, moved(s21_hg=0.016, s11_mg=0.05)) == (pytest.approx(0.8), "s21_hg")


@pytest.mark.parametrize("where", ["ideal", "changed"])
@pytest.mark.parametrize("value", [None, "9.1", float("nan")])
def test_excess_of_a_missing_or_garbled_figure_fails(where, value):
    reference, changed = dict(IDEAL), moved()
    (reference if where == "ideal" else changed)["s21_lg"] = value
    if value is None:
        del (reference if where == "ideal" else changed)["s21_lg"]
    with pytest.raises(st.SteeringError, match=f"s21_lg of the {where} case"):
        st.excess(reference, changed)


def test_a_figure_without_a_threshold_fails():
    with pytest.raises(st.SteeringError, match="nf_mg"):
        st.threshold("nf_mg")


def test_bound_lies_where_the_fraction_crosses_one_on_a_logarithmic_impedance():
    assert st.bound([(10.0, 0.5), (20.0, 1.5)]) == pytest.approx(math.sqrt(200.0))


def test_bound_of_a_point_just_past_the_threshold():
    # exactly 1 holds, so the crossing lies just above the second point
    found = st.bound([(1.0, 0.5), (2.0, 1.0), (4.0, 1.0001)])
    assert 2.0 <= found < 2.001


def test_bound_is_the_same_in_either_order():
    points = [(5.0, 0.2), (10.0, 0.6), (20.0, 1.4), (40.0, 3.0)]
    assert st.bound(points) == st.bound(points[::-1])


def test_bound_stops_at_the_first_point_that_fails():
    assert st.bound([(1.0, 0.2), (2.0, 1.2), (4.0, 0.5), (8.0, 2.0)]) < 2.0


@pytest.mark.parametrize("points, words", [
    ([(1.0, 1.01), (2.0, 2.0)], "sweep lower"),
    ([(1.0, 0.2), (2.0, 0.99)], "sweep higher"),
    ([(1.0, 0.2)], "at least two"),
    ([(1.0, 0.2), (2.0, float("nan"))], "not a positive"),
    ([(1.0, 0.2), ("2 ohm", 2.0)], "not a positive"),
    ([(0.0, 0.2), (2.0, 2.0)], "not a positive"),
])
def test_bound_of_a_sweep_that_misses_or_is_garbled_fails(points, words):
    with pytest.raises(st.SteeringError, match=words):
        st.bound(points)


def test_least_bound_in_either_order():
    assert st.least({"ss_hot": 40.0, "ff_cold": 30.0}) == ("ff_cold", 30.0)
    assert st.least({"ff_cold": 30.0, "ss_hot": 20.0}) == ("ss_hot", 20.0)
    with pytest.raises(st.SteeringError, match="no corners"):
        st.least({})


def test_largest_change_keeps_its_sign_in_either_order():
    assert st.largest_changes(IDEAL, moved(s21_hg=-0.03, s21_lg=0.02))["s21"] == pytest.approx(-0.03)
    assert st.largest_changes(IDEAL, moved(s21_hg=0.02, s21_lg=-0.03))["s21"] == pytest.approx(-0.03)
    assert st.largest_changes(IDEAL, moved(s11_hg=0.05, s11_lg=-0.01))["s11"] == pytest.approx(0.05)


def test_least_cap_in_either_order():
    first, second = corner("ss_hot"), corner("ff_hot")
    assert st.least_cap([first, second]).name == "ff_hot"
    assert st.least_cap([second, first]).name == "ff_hot"


def synthetic(kind: str, slope: dict) -> st.Sweep:
    """A sweep whose S21 in HG moves by slope[corner] dB an ohm of the corner's own |Z|."""
    capacitances = st.GATE_SWEEP if kind == "gate" else st.SUPPLY_SWEEP
    changed = {}
    for name, rate in slope.items():
        for capacitance in capacitances:
            magnitude = st.impedance(kind, capacitance, corner(name))
            changed[name, capacitance] = moved(s21_hg=-rate * magnitude, step_hg_mg=-rate * magnitude)
    return st.Sweep(kind, capacitances, {name: dict(IDEAL) for name in slope}, changed)


def test_a_synthetic_sweep_gives_its_bound_at_each_corner():
    # 0.02 dB at 50 ohm and at 25 ohm
    sweep = synthetic("gate", {"tt": 0.02 / 50, "ff_cold": 0.02 / 25})
    for name, expected in (("tt", 50.0), ("ff_cold", 25.0)):
        found, figure = sweep.bound(corner(name))
        assert found == pytest.approx(expected, rel=0.03)
        assert figure in ("s21_hg", "step_hg_mg")


def test_half_the_bound_just_past_and_inside():
    impedances = st.chosen_impedances(corner("ff_cold"))
    for scale, holds in ((1 - 1e-6, False), (1 + 1e-6, True)):
        bounds = {kind: {"tt": 2 * impedances[kind] * scale} for kind in st.KINDS}
        assert [part["holds"] for part in st.parts(bounds, corner("ff_cold"))] == [holds, holds]


def test_the_table_says_it_was_generated_and_by_what():
    slope = {"tt": 0.02 / 50, "ff_cold": 0.02 / 25}
    sweeps = {"gate": synthetic("gate", slope), "supply": synthetic("supply", {name: rate * 100 for name, rate
                                                                               in slope.items()})}
    text = st.table_text("run of a test", "python -m lna.steering --table x.inc", sweeps,
                         {"tt": moved(s21_mg=-0.01), "ff_cold": moved(s11_lg=0.05)}, [corner("tt"), corner("ff_cold")])
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by python -m lna.steering --table x.inc")
    assert "ff_cold" in text and "+0.050" in text


# Chosen parts

def test_the_feed_can_be_drawn():
    resistor = st.feed_resistor()
    assert resistor.resistance().to("ohm").magnitude == pytest.approx(st.FEED_RESISTANCE, rel=0.01)
    with pytest.raises(ParameterError):
        st.feed_resistor(5e6)


def test_time_constant_at_typ():
    assert st.time_constant() == pytest.approx(st.FEED_RESISTANCE * st.STEERING_CAPACITANCE)
    assert st.time_constant(corner("ss_hot")) > st.time_constant() > st.time_constant(corner("ff_hot"))


# Decks

def test_the_fed_deck_replaces_the_ideal_gates_and_scales_the_mim():
    where = corner("ff_cold")
    lines = st.fed_gates(["Vhg en_hg 0 {1*vdd}", "Vlg en_lg 0 {0*vdd}"], where, 5e-12, 20e3)
    assert "Vhg bit_hg 0 {1*vdd}" in lines and "Vlg bit_lg 0 {0*vdd}" in lines
    assert "Cg_hg en_hg 0 4.5e-12" in lines
    assert "Rfeed_lg bit_lg en_lg 18000" in lines


def test_the_choked_deck_puts_vdd_behind_the_choke():
    lines = st.choked_supply(["Vdd vdd 0 {vdd}"], corner("ss_hot"), 40e-12)
    assert lines[0] == "Vdd supply 0 {vdd}"
    assert "Cd vdd 0 4.4e-11" in lines


def test_a_deck_without_its_line_fails():
    with pytest.raises(st.SteeringError, match="0 lines"):
        st.choked_supply(["Vsupply vdd 0 {vdd}"], corner("tt"), 40e-12)


def test_ngspice_sees_a_small_gate_mim(tmp_path):
    """Ideal gates against 0.25 pF on each gate, HG at tt: S21 falls past its threshold."""
    from lna import bias

    found = description.load()
    where = corner("tt")
    gate = bias.law(found.law).gate_voltage("tt", found.design_current)
    models = st.write_models(found.values, tmp_path)
    decks = {"ideal": st.deck(found.values, where, gate, "hg", models),
             "fed": st.deck(found.values, where, gate, "hg", models, gates=(0.25e-12, st.SWEEP_FEED))}
    runs = ngspice.run_many(decks, tmp_path, expect=st.expected())
    ideal, fed = st.read_mode(runs["ideal"]), st.read_mode(runs["fed"])
    assert 5 < ideal[0] < 15
    assert ideal[0] - fed[0] > st.THRESHOLDS["s21"]


# Description

def test_committed_description_holds_the_chosen_parts():
    found = description.load()
    assert found.vdd_decoupling == pytest.approx(st.VDD_DECOUPLING)
    assert found.steering_capacitance == pytest.approx(st.STEERING_CAPACITANCE)
    assert found.steering_feed == pytest.approx(st.FEED_RESISTANCE)


def test_decoupling_round_trips():
    found = description.load()
    again = description.parse(description.text(found, ["Generated by a test"]))
    assert (again.vdd_decoupling, again.steering_capacitance, again.steering_feed) == pytest.approx(
        (found.vdd_decoupling, found.steering_capacitance, found.steering_feed))


@pytest.mark.parametrize("key", ["vdd", "steering_cap", "steering_feed"])
def test_a_missing_decoupling_key_fails(key):
    text = "\n".join(line for line in description.DESCRIPTION.read_text().splitlines()
                     if not line.startswith(f"{key} = "))
    with pytest.raises(ParameterError, match=f"no decoupling.{key}"):
        description.parse(text)


@pytest.mark.parametrize("old, new, key", [
    ('steering_cap = "5 pF"', 'steering_cap = "5 pH"', "steering_cap"),
    ('vdd = "40 pF"', 'vdd = "40 kohm"', "vdd"),
    ('steering_feed = "20 kohm"', 'steering_feed = "20 pF"', "steering_feed"),
    ('steering_feed = "20 kohm"', 'steering_feed = 20000', "steering_feed"),
    ('vdd = "40 pF"', 'vdd = "-40 pF"', "vdd"),
    ('steering_cap = "5 pF"', 'steering_cap = "five pF"', "steering_cap"),
])
def test_a_decoupling_value_in_the_wrong_unit_or_garbled_fails(old, new, key):
    text = description.DESCRIPTION.read_text()
    assert old in text
    with pytest.raises(ParameterError, match=f"decoupling.{key}"):
        description.parse(text.replace(old, new, 1))


def test_a_description_with_zero_decoupling_fails():
    found = description.load()
    with pytest.raises(ParameterError, match="decoupling.vdd"):
        description.Description(found.values, found.law, found.design_current, vdd_decoupling=0.0)
