import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from pairloom.base.units import Q_
from pairloom.checks import spiral_check
from pairloom.checks.spiral_check import LIMITS, MeasurementError, hold, measured_model, read_two_port

FIXTURES = Path(__file__).parent / "fixtures" / "spiral"
CASES = Path(__file__).parent / "cases" / "spiral_check"
DIES = sorted(FIXTURES.glob("*.s2p"))
OMEGA = 2 * math.pi * 2.44e9


def test_both_dies_are_there():
    assert [path.name for path in DIES] == ["octagon-2nh-measured-die-a.s2p", "octagon-2nh-measured-die-b.s2p"]


@pytest.mark.parametrize("path", DIES, ids=[path.stem[-5:] for path in DIES])
def test_model_holds_to_the_measured_octagon(path):
    findings = hold(measured_model(), read_two_port(path), path.name)
    assert [(finding.connection, finding.figure) for finding in findings] == [
        ("differential", "L (nH)"), ("differential", "Q"), ("LB grounded", "L (nH)"), ("LB grounded", "Q"),
        ("differential", "R (ohm)")]
    failed = [finding.line() for finding in findings if not finding.passed]
    assert not failed


def test_measured_figures_by_hand():
    # Z11 - Z12 - Z21 + Z22 and 1/Y11 of die a at its 2.4545 GHz point, from the file's S parameters
    network = read_two_port(DIES[0])
    index = int(np.argmin(abs(network.f - 2.44e9)))
    s = network.s[index]
    identity = np.eye(2)
    z = 50 * np.linalg.inv(identity - s) @ (identity + s)
    differential = z[0, 0] - z[0, 1] - z[1, 0] + z[1, 1]
    frequencies, own, _ = spiral_check.impedances(network)
    assert own[index] == pytest.approx(differential, rel=1e-9)
    assert differential.imag / (2 * math.pi * frequencies[index]) == pytest.approx(1.67e-9, rel=0.01)
    assert differential.imag / differential.real == pytest.approx(13.1, rel=0.01)


# Synthetic measurements: a series R and L between the ports, with 1 Gohm from each port to ground

FREQUENCIES = (0.1e9, 0.5e9, 1e9, 2e9, 2.44e9, 3e9)


def series_network(path, resistance_dc, resistance_band, inductance, frequencies=FREQUENCIES):
    frequencies = np.array(frequencies)
    rise = ((frequencies - frequencies[0]) / (2.44e9 - frequencies[0])) ** 2
    series = resistance_dc + (resistance_band - resistance_dc) * rise
    series = series + 2j * math.pi * frequencies * inductance
    shunt = 1e9
    y = np.zeros((len(frequencies), 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = 1 / series + 1 / shunt
    y[:, 0, 1] = y[:, 1, 0] = -1 / series
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=skrf.network.y2s(y, 50), z0=50)
    network.write_touchstone(str(path.with_suffix("")), form="ri")
    return read_two_port(path)


def measured_like_the_model(path, figure, factor, frequencies=FREQUENCIES):
    """A series network whose one figure is the model's over `factor`, the others the model's own."""
    model = measured_model()
    value = model.differential_impedance(Q_(2.44, "GHz"))
    resistance, inductance, quality = model.resistance().magnitude, value.imag / OMEGA, value.imag / value.real
    if figure == "L (nH)":
        inductance /= factor
    elif figure == "Q":
        quality /= factor
    else:
        resistance /= factor
    return series_network(path, resistance, OMEGA * inductance / quality, inductance, frequencies)


def finding(findings, connection, figure):
    return next(each for each in findings if each.connection == connection and each.figure == figure)


@pytest.mark.parametrize("figure, factor, passed", [
    ("L (nH)", 1.099, True), ("L (nH)", 1.101, False), ("L (nH)", 0.901, True), ("L (nH)", 0.899, False),
    ("Q", 1.199, True), ("Q", 1.201, False), ("Q", 0.801, True), ("Q", 0.799, False),
    ("R (ohm)", 1.149, True), ("R (ohm)", 1.151, False), ("R (ohm)", 0.851, True), ("R (ohm)", 0.849, False),
])
def test_each_figure_just_inside_and_past_its_limit(figure, factor, passed, tmp_path):
    network = measured_like_the_model(tmp_path / "case.s2p", figure, factor)
    result = finding(hold(measured_model(), network, "case"), "differential", figure)
    assert result.error == pytest.approx(factor - 1, abs=2e-4)
    assert result.passed is passed
    if figure == "R (ohm)":
        assert result.frequency == pytest.approx(0.1e9)


def test_lowest_point_just_low_enough_and_just_too_high(tmp_path):
    low = measured_like_the_model(tmp_path / "low.s2p", "Q", 1.0, (0.2e9, 1e9, 2.44e9, 3e9))
    assert hold(measured_model(), low, "low")[-1].frequency == pytest.approx(0.2e9)
    high = measured_like_the_model(tmp_path / "high.s2p", "Q", 1.0, (0.2001e9, 1e9, 2.44e9, 3e9))
    with pytest.raises(MeasurementError, match="can't stand for DC"):
        hold(measured_model(), high, "high")


def test_band_centre_just_inside_and_just_past_the_measured_range(tmp_path):
    inside = measured_like_the_model(tmp_path / "inside.s2p", "Q", 1.0, (0.1e9, 1e9, 2.44e9))
    assert finding(hold(measured_model(), inside, "inside"), "differential", "Q").passed
    short = measured_like_the_model(tmp_path / "short.s2p", "Q", 1.0, (0.1e9, 1e9, 2.4399e9))
    with pytest.raises(MeasurementError, match="outside the measured"):
        hold(measured_model(), short, "short")


def test_limits_are_the_stated_ones():
    assert LIMITS == {"inductance": 0.10, "quality": 0.20, "resistance": 0.15}


# Missing and garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no Touchstone file"):
        read_two_port(tmp_path / "none.s2p")


@pytest.mark.parametrize("name, words", [
    ("empty.s2p", "one option line"),
    ("not_a_number.s2p", "can't read"),
    ("short_row.s2p", "9 finite numbers"),
    ("no_option_line.s2p", "one option line"),
    ("one_port_rows.s2p", "9 finite numbers"),
    ("falling_frequency.s2p", "do not rise"),
])
def test_garbled_file_fails(name, words):
    with pytest.raises(MeasurementError, match=words):
        read_two_port(CASES / name)


@pytest.mark.parametrize("name, words", [
    ("ends_below_band.s2p", "outside the measured"),
    ("starts_above_dc.s2p", "can't stand for DC"),
])
def test_file_without_the_needed_frequencies_fails(name, words):
    network = read_two_port(CASES / name)
    with pytest.raises(MeasurementError, match=words):
        hold(measured_model(), network, name)


def test_command_line_exit_codes(capsys):
    assert spiral_check.main([str(path) for path in DIES]) == 0
    assert "FAIL" not in capsys.readouterr().out
    assert spiral_check.main([str(CASES / "short_row.s2p")]) == 2
    assert spiral_check.main([str(CASES / "missing.s2p")]) == 2
