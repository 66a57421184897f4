import math
from dataclasses import replace

import pytest

from lna import ngspice
from lna import sensitivity as sens

# Lg 10 nH, Ls 2 nH, Cgs 300 fF, gm 20 mS at 2.44 GHz, an ideal Ld
HAND = sens.Inputs(lg=10e-9, ls=2e-9, cgs=300e-15, gm=20e-3, ld=10e-9, rpar=0.0, cd=0.0)


@pytest.fixture(scope="module")
def point():
    return sens.provisional()


# Equations by hand

def test_match_frequency_by_hand():
    # 1 / (2 pi sqrt(12 nH * 300 fF)) = 1 / (2 pi * 60 ps)
    assert sens.match_frequency(HAND) == pytest.approx(2.65258e9, rel=1e-5)


def test_input_resistance_by_hand():
    # 20 mS * 2 nH / 300 fF
    assert sens.input_impedance(HAND).real == pytest.approx(133.333, rel=1e-5)


def test_input_impedance_magnitude_by_hand():
    # omega 15.3310e9 rad/s: omega * 12 nH = 183.972 ohm, 1 / (omega * 300 fF) = 217.425 ohm
    impedance = sens.input_impedance(HAND)
    assert impedance.imag == pytest.approx(183.972 - 217.425, rel=1e-4)
    assert sens.figures(HAND)["zin"] == pytest.approx(math.hypot(133.333, 33.453), rel=1e-5)


def test_output_impedance_at_its_resonance_by_hand():
    # omega 1e10 rad/s with 10 nH and 1 pF: (j 100 + 10) / (j 0.1) = 1000 - j 100 ohm
    inputs = replace(HAND, ld=10e-9, cd=1e-12, rpar=10.0, frequency=1e10 / (2 * math.pi))
    assert sens.output_impedance(inputs) == pytest.approx(1000 - 100j, rel=1e-9)


def test_voltage_gain_by_hand():
    # At f_in, Zin is 133.333 ohm and G = gm Ld / ((Rs + Zin) Cgs) = 0.2 nA s / 55 ps = 3.63636.
    inputs = replace(HAND, frequency=2.65258238e9)
    assert sens.voltage_gain(inputs) == pytest.approx(3.63636 + 0j, rel=1e-5)
    assert sens.figures(inputs)["gain"] == pytest.approx(11.2133, abs=1e-4)


def test_closed_form_partials_match_the_equations_differenced():
    inputs = replace(HAND, ld=9e-9, rpar=8.0, cd=440e-15)
    closed = sens.partials(inputs)
    for symbol in sens.SYMBOLS:
        size = getattr(inputs, symbol) * 1e-6
        above = sens.figures(replace(inputs, **{symbol: getattr(inputs, symbol) + size}))
        below = sens.figures(replace(inputs, **{symbol: getattr(inputs, symbol) - size}))
        for figure in sens.FIGURES:
            numeric = (above[figure] - below[figure]) / (2 * size)
            assert closed[figure][symbol] == pytest.approx(numeric, rel=1e-5, abs=1e-30), \
                (figure, symbol)


# Finite differences

def test_a_step_that_changes_nothing_fails():
    with pytest.raises(sens.SensitivityError, match="changes nothing"):
        sens.central_difference("gain", "Lg", 15.2, 15.2, 1e-10, -1e-10)


def test_two_equal_steps_fail():
    with pytest.raises(sens.SensitivityError, match="the same"):
        sens.central_difference("gain", "bias", 15.3, 15.1, 4.4e-4, 4.4e-4)


def test_a_missing_line_to_edit_fails():
    with pytest.raises(sens.SensitivityError, match="not one"):
        sens.series_inductor(["Lg x y 1n"], "Lg", 1e-10)


def test_each_step_adds_its_own_element(point, tmp_path):
    decks, changes = sens.variants(point, tmp_path / "spiral.lib")
    assert "Lsense lg_sense lg_r" in decks["Lg_plus"] and "Xls s ls_sense 0 " in decks["Ls_minus"]
    assert f"Csense rfin s {changes['Cgs_plus']:.9g}" in decks["Cgs_plus"]
    assert decks["W_plus"].count("Xm1_") == point.values.fingers_m1 + 1
    assert decks["bias_plus"] != decks["nominal"] != decks["bias_minus"]


def printed_sweep(offset=0.0):
    """What a sweep deck prints: a reactance through zero at 2.1 GHz and fixed figures."""
    frequencies = sens.sweep_frequencies()
    figures = {"idd": 4.4e-4, "centre": sens.CENTRE, "gain_centre": 5.7 + offset, "zin_centre": 61.0}
    figures.update({f"x_{index}": 1e-7 * (frequency - 2.1e9) for index, frequency in enumerate(frequencies)})
    return figures


def test_a_run_whose_steps_change_nothing_fails(point, tmp_path, monkeypatch):
    monkeypatch.setattr(sens.ngspice, "run_many", lambda decks, folder, expect: {key: printed_sweep() for key in decks})
    with pytest.raises(sens.SensitivityError, match="changes nothing"):
        sens.simulated(point, tmp_path, parameters=("Lg",))


def test_a_failing_run_fails(point, tmp_path, monkeypatch):
    def failing(decks, folder, expect):
        raise ngspice.SpiceError("ngspice failed in Lg_plus: Error")
    monkeypatch.setattr(sens.ngspice, "run_many", failing)
    with pytest.raises(ngspice.SpiceError):
        sens.simulated(point, tmp_path, parameters=("Lg",))


def test_a_missing_run_fails(point, tmp_path, monkeypatch):
    monkeypatch.setattr(sens.ngspice, "run_many", lambda decks, folder, expect: {"nominal": printed_sweep()})
    with pytest.raises(sens.SensitivityError, match="no result"):
        sens.simulated(point, tmp_path, parameters=("Lg",))


def test_missing_ngspice_fails(point, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SpiceError, match="not on PATH"):
        sens.simulated(point, tmp_path, parameters=("Lg",))


def test_a_missing_figure_fails():
    figures = printed_sweep()
    del figures["x_40"]
    with pytest.raises(sens.SensitivityError, match="x_40"):
        sens.measured(figures)


def test_an_off_grid_centre_fails():
    with pytest.raises(sens.SensitivityError, match="not the centre"):
        sens.measured(dict(printed_sweep(), centre=2.45e9))


def test_the_crossing_is_interpolated():
    assert sens.measured(printed_sweep())["f_in"] == pytest.approx(2.1e9, abs=10.0)


@pytest.mark.parametrize("near, expected", [(2.0e9, 1.9e9), (2.8e9, 2.9e9)])
def test_the_rising_crossing_nearest_the_centre_is_taken(near, expected):
    frequencies = sens.sweep_frequencies()
    # rises through zero at 1.9 and 2.9 GHz, falls at 2.4 GHz
    reactance = (frequencies - 1.9e9) * (frequencies - 2.4e9) * (frequencies - 2.9e9) / 1e27
    assert sens.crossing(frequencies, reactance, near) == pytest.approx(expected, abs=1e3)


def test_no_rising_crossing_fails():
    frequencies = sens.sweep_frequencies()
    with pytest.raises(sens.SensitivityError, match="does not rise"):
        sens.crossing(frequencies, -1e-7 * (frequencies - 2.1e9))


def test_one_finite_difference_in_ngspice(point, tmp_path, monkeypatch):
    monkeypatch.setenv("PAIRLOOM_JOBS", "2")
    simulated, nominal = sens.simulated(point, tmp_path, parameters=("Lg",))
    analytic = sens.analytic(point)
    assert 1.5e9 < nominal["f_in"] < 3.0e9
    assert sens.judge(analytic["f_in", "Lg"], simulated["f_in", "Lg"]) is None


# Judge

@pytest.mark.parametrize("ratio", [sens.FACTOR * 1.005, 1 / (sens.FACTOR * 1.005)])
def test_just_past_the_factor_is_a_miss(ratio):
    assert "outside" in sens.judge(ratio * -0.09, -0.09)


@pytest.mark.parametrize("ratio", [sens.FACTOR * 0.995, 1 / (sens.FACTOR * 0.995)])
def test_just_inside_the_factor_passes(ratio):
    assert sens.judge(ratio * 17.3, 17.3) is None


@pytest.mark.parametrize("analytic, simulated", [(0.02, -0.66), (-0.02, 0.66)])
def test_a_sign_flip_is_a_miss(analytic, simulated):
    assert sens.judge(analytic, simulated) == "the signs differ"


@pytest.mark.parametrize("analytic, simulated", [(0.0, 0.66), (0.02, 0.0)])
def test_a_zero_is_a_miss(analytic, simulated):
    assert "zero" in sens.judge(analytic, simulated)


def test_a_value_that_is_not_finite_fails():
    with pytest.raises(sens.SensitivityError):
        sens.judge(math.nan, 1.0)


# Document

def test_the_document_marks_and_keeps_each_miss(point):
    analytic = {(figure, parameter): 1.0 for figure in sens.FIGURES for parameter in sens.PARAMETERS}
    simulated = dict(analytic)
    simulated["gain", "Lg"] = -1.0
    simulated["zin", "bias"] = 1 / 2.5
    found = sens.rows(analytic, simulated)
    nominal = {"gain": 15.2, "f_in": 2.09e9, "zin": 61.1, "current": 4.42e-4}
    text = sens.document(point, found, nominal, "a test point")

    assert text.splitlines()[0] == f".. Generated by {sens.COMMAND}; don't edit."
    table = [line.split() for line in text.splitlines() if line.startswith(("gain ", "f_in ", "zin "))]
    judged = {(cells[0], cells[1]): cells[7] for cells in table if len(cells) == 10}
    assert len(judged) == len(found)
    assert judged.pop(("gain", "Lg")) == "miss" and judged.pop(("zin", "bias")) == "miss"
    assert set(judged.values()) == {"ok"}
    lines = sens.miss_lines(found)
    assert [line.split(": ")[0] for line in lines] == ["miss:sensitivity:gain:Lg", "miss:sensitivity:zin:bias"]


def test_a_row_missing_on_one_side_fails():
    analytic = {(figure, parameter): 1.0 for figure in sens.FIGURES for parameter in sens.PARAMETERS}
    simulated = dict(analytic)
    del simulated["f_in", "W"]
    with pytest.raises(sens.SensitivityError, match="f_in against W"):
        sens.rows(analytic, simulated)


def test_padded_equations_without_a_pad_are_the_references():
    from lna.sensitivity import Inputs, figures, padded_figures

    inputs = Inputs(lg=12e-9, ls=2e-9, cgs=300e-15, gm=8e-3, ld=10e-9, rpar=8, cd=400e-15)
    plain, padded = figures(inputs), padded_figures(inputs, 0.0)
    assert padded["gain"] == pytest.approx(plain["gain"], abs=1e-9)
    assert padded["zin"] == pytest.approx(plain["zin"], rel=1e-12)
    assert padded["f_in"] == pytest.approx(plain["f_in"], abs=1e6)


def test_a_pad_lowers_the_match_frequency():
    from lna.sensitivity import Inputs, padded_figures

    inputs = Inputs(lg=12e-9, ls=2e-9, cgs=300e-15, gm=8e-3, ld=10e-9, rpar=8, cd=400e-15)
    assert padded_figures(inputs, 100e-15)["f_in"] < padded_figures(inputs, 0.0)["f_in"]
