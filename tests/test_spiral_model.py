import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from pairloom.base.units import Q_, ParameterError
from pairloom.library import spiral_models
from pairloom.primitives import spiral_model
from pairloom.primitives.spiral_model import (
    SpiralModel, crowding, greenhouse_inductance, kit_minimum_diameter, ladder, library_text, spiral_centreline,
)

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "models" / "spiral.lib"
LIMITS = ROOT / "signoff" / "lna.limits.toml"

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12

# Starting sizes for the plan's Ls (2.38 nH) and Ld (10.5 nH), and the check geometry
LS = SpiralModel("8.2 um", "2.1 um", "127.65 um", 3)
LD = SpiralModel("8 um", "2.1 um", "141.58 um", 6)
CHECK = SpiralModel("5 um", "2.1 um", "60 um", 2)
FOUR = SpiralModel("5.82 um", "2.1 um", "120 um", 4)


# Hand calculations at the check geometry (w 5, s 2.1, d 60, two turns)

def hand_lengths():
    w, s = 5.0, 2.1
    pitch = 7.1
    via = 5 / math.sqrt(2) + 2.1 / 2 + 0.4143 * 2.1 + 0.02
    rings = 8 * math.tan(math.pi / 8) * (65.0 + 79.2)
    tm2 = rings - 2 * 3.55 - (4 * via + w) + (2 * via - pitch + math.sqrt(2) * pitch)
    tm1 = (2 * via + w - pitch + math.sqrt(2) * pitch) + 2 * (30 + pitch + w / 2)
    return tm1, tm2


@pytest.mark.parametrize("celsius", [27, 85, -40])
def test_resistance_against_hand_calculation(celsius):
    tm1, tm2 = hand_lengths()
    sheet1 = 0.018 * (1 + 3700e-6 * (celsius - 27))
    sheet2 = 0.011 * (1 + 3800e-6 * (celsius - 27))
    traces = tm2 / 5 * sheet2 + tm1 / 5 * sheet1
    vias = 4 * 1.1 / 4  # four landings of 2 x 2 TopVia2 cuts
    expected = traces + vias
    assert CHECK.resistance(Q_(celsius, "degC")).magnitude == pytest.approx(expected, rel=1e-6)


def test_oxide_capacitance_against_area_over_height_and_fringe():
    tm1, tm2 = hand_lengths()
    height2 = (0.40 + 0.62 + 0.42 + 4 * 0.54 + 4 * 0.49 + 0.85 + 2.0 + 2.8) * 1e-6
    height1 = height2 - 4.8e-6
    area = EPSILON0 * 4.1 * (tm2 * 5e-12 / height2 + tm1 * 5e-12 / height1)
    # outer and inner edge of the winding (84.2 and 60 um across flats) whole, the rest of TopMetal2 half
    exposed = 8 * (math.sqrt(2) - 1) * (84.2 + 60)
    fringe = 31.175e-18 * (exposed + (2 * tm2 - exposed) / 2) + 37.383e-18 * 2 * tm1
    assert CHECK.oxide_capacitance().to("F").magnitude == pytest.approx(area + fringe, rel=1e-9)


def test_area_capacitance_is_near_the_kits_magic_figures():
    # Magic's typical extraction style gives 3.233 (TopMetal2) and 5.649 (TopMetal1) aF/um2 to the substrate.
    one = SpiralModel("5 um", "2.1 um", "60 um", 1)
    area = one.metal_area()["TopMetal2"].magnitude
    fringe_free = EPSILON0 * 4.1 * area * 1e-12 / ((0.40 + 0.62 + 0.42 + 4 * 0.54 + 4 * 0.49 + 0.85 + 2.0 + 2.8) * 1e-6)
    assert fringe_free * 1e18 / area == pytest.approx(3.233, rel=0.01)


def test_current_sheet_against_hand_calculation():
    average = (84.2e-6 + 60e-6) / 2
    fill = (84.2 - 60) / (84.2 + 60)
    expected = MU0 * 2 ** 2 * average * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill ** 2)
    assert CHECK.inductance().to("H").magnitude == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.5078e-9, rel=1e-3)


# Second calculation

def test_greenhouse_agrees_with_current_sheet_at_the_check_geometry():
    sheet = CHECK.inductance().magnitude
    assert CHECK.greenhouse().magnitude == pytest.approx(sheet, rel=0.10)


@pytest.mark.parametrize("model, target", [(LS, 2.38), (LD, 10.5)], ids=["Ls", "Ld"])
def test_starting_sizes(model, target):
    omega = 2 * math.pi * 2.44e9
    assert model.impedance(Q_(2.44, "GHz")).imag / omega * 1e9 == pytest.approx(target, rel=0.002)
    assert model.greenhouse().magnitude == pytest.approx(model.inductance().magnitude, rel=0.10)


def test_inclined_pairs_count_at_the_check_geometry():
    # Without the octagon's 45 degree neighbours the sum falls about 30 percent short.
    assert CHECK.greenhouse(inclined=False).magnitude < 0.8 * CHECK.greenhouse().magnitude


def test_parallel_pair_matches_grover():
    length, distance = 100.0, 20.0
    pair = [((0, 0), (length, 0)), ((0, distance), (length, distance))]
    alone = greenhouse_inductance(pair[:1], Q_(1, "um"), Q_(1, "um")).to("H").magnitude
    both = greenhouse_inductance(pair, Q_(1, "um"), Q_(1, "um")).to("H").magnitude
    l, d = length * 1e-6, distance * 1e-6
    grover = MU0 / (2 * math.pi) * (l * math.asinh(l / d) - math.hypot(l, d) + d)
    gmd = d * math.exp(-(1 / 20) ** 2 / 12 - (1 / 20) ** 4 / 60 - (1 / 20) ** 6 / 168)
    grover_gmd = MU0 / (2 * math.pi) * (l * math.asinh(l / gmd) - math.hypot(l, gmd) + gmd)
    assert both - 2 * alone == pytest.approx(2 * grover_gmd, rel=1e-9)
    assert grover_gmd == pytest.approx(grover, rel=1e-3)


def test_antiparallel_pair_lowers_the_sum():
    forward = [((0, 0), (100, 0)), ((0, 10), (100, 10))]
    returning = [((0, 0), (100, 0)), ((100, 10), (0, 10))]
    single = greenhouse_inductance(forward[:1], "5 um", "3 um").magnitude
    assert greenhouse_inductance(forward, "5 um", "3 um").magnitude > 2 * single
    assert greenhouse_inductance(returning, "5 um", "3 um").magnitude < 2 * single


def test_self_inductance_is_greenhouses_bar():
    length, width, thickness = 200e-6, 5e-6, 3e-6
    expected = MU0 / (2 * math.pi) * length * (
        math.log(2 * length / (width + thickness)) + 0.50049 + (width + thickness) / (3 * length))
    value = greenhouse_inductance([((0, 0), (0, 200))], "5 um", "3 um").to("H").magnitude
    assert value == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("segments", [
    [],
    [((0, 0), (0, 0))],
    [((0, 0),)],
    [((0, 0), (1, "a"))],
    [((0, 0, 0), (1, 1, 1))],
    [((0, 0), (float("nan"), 1))],
])
def test_garbled_segments_fail(segments):
    with pytest.raises(ParameterError):
        greenhouse_inductance(segments, "5 um", "3 um")


def test_greenhouse_needs_quantities():
    with pytest.raises(ParameterError):
        greenhouse_inductance([((0, 0), (0, 10))], 5, "3 um")
    with pytest.raises(ParameterError):
        greenhouse_inductance([((0, 0), (0, 10))], "5 um", "3 ohm")


@pytest.mark.parametrize("turns", [1, 2, 3, 4, 5, 6])
def test_centreline_is_one_path_with_the_closed_form_lengths(turns):
    w, s = 6.0, 2.1
    d = math.ceil(max(15.48, kit_minimum_diameter(w, s, turns)) * 100) / 100 + 10
    model = SpiralModel(f"{w} um", f"{s} um", f"{d:.2f} um", turns)
    segments = model.centreline()
    for (_, end, _), (start, _, _) in zip(segments, segments[1:]):
        assert math.dist(end, start) < 1e-9
    lead = segments[0][0]
    assert lead[1] == 0 and segments[-1][1] == (-lead[0], 0.0)
    drawn = {"TopMetal1": 0.0, "TopMetal2": 0.0}
    for start, end, metal in segments:
        drawn[metal] += math.dist(start, end)
    for metal, value in model.trace_lengths().items():
        assert drawn[metal] == pytest.approx(value, rel=1e-9, abs=1e-9)


def test_centreline_turns_one_way():
    # Every turn is walked clockwise, so the signed area of the closed path is negative.
    segments = spiral_centreline(5.0, 2.1, 60.0, 3)
    area = sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2), _ in segments) / 2
    assert area < 0


def test_centreline_matches_the_kits_pcell(tmp_path):
    from pairloom.base.pcell import PCellRequest, PCellRunner
    from pairloom.base.tech import sg13g2
    import klayout.db as db

    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    cases = [SpiralModel("5 um", "2.1 um", "60 um", 1), CHECK, SpiralModel("5.82 um", "2.1 um", "120 um", 4), LS, LD]
    requests = [PCellRequest.make("inductor2", w=f"{m.width.magnitude:g}u", s=f"{m.spacing.magnitude:g}u",
                                  d=f"{m.diameter.magnitude:g}u", nr_r=m.turns) for m in cases]
    tech = sg13g2()
    runner = PCellRunner(tmp_path / "pcells")
    for model, layout in zip(cases, runner.load(requests)):
        top = layout.top_cell()

        def region(name):
            index = layout.find_layer(*tech.layer(name).spec)
            return db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()

        w = model.width.magnitude
        lengths = model.trace_lengths()
        # The drawn metal also covers half a width past each via landing's centre, and the leads reach 1 um below the pin.
        landings = 2 * model.turns if model.turns > 1 else 0
        extra = landings * w * w / 2
        leads = 2 * w
        expected2 = lengths["TopMetal2"] * w + extra + (leads if model.turns == 1 else 0)
        expected1 = lengths["TopMetal1"] * w + extra + (leads if model.turns > 1 else 0)
        assert region("TopMetal2").area() * 1e-6 == pytest.approx(expected2, rel=0.002)
        assert region("TopMetal1").area() * 1e-6 == pytest.approx(expected1, rel=0.002, abs=1e-6)
        assert region("TopVia2").count() == model.via_count()
        assert region("TopMetal2").bbox().width() / 1000 == pytest.approx(model.outer_diameter.magnitude, abs=0.02 * model.turns)


# Description checks

def test_good_model_keeps_quantities():
    model = SpiralModel(Q_(5000, "nm"), "2.1 um", "0.06 mm", 2)
    assert model.width.magnitude == pytest.approx(5)
    assert model.diameter.magnitude == pytest.approx(60)
    assert model.outer_diameter.magnitude == pytest.approx(84.2)
    assert model.spice_parameters() == "w=5u s=2.1u d=60u nr_r=2"


@pytest.mark.parametrize("field, value, words", [
    ("width", "5 ohm", "not in"),
    ("width", 5, "no unit"),
    ("width", "-5 um", "out of range"),
    ("width", "1.99 um", "out of range"),
    ("width", "30.01 um", "out of range"),
    ("width", "5.005 um", "grid"),
    ("spacing", "2.095 um", "out of range"),
    ("spacing", "2.1025 um", "grid"),
    ("spacing", "two um", "can't read"),
    ("diameter", "60.005 um", "grid"),
    ("diameter", "-60 um", "out of range"),
    ("diameter", "50.58 um", "least inner diameter"),
    ("turns", 2.0, "whole number"),
    ("turns", True, "whole number"),
    ("turns", 0, "out of range"),
    ("turns", "2", "whole number"),
])
def test_bad_description_fails(field, value, words):
    fields = {"width": "5 um", "spacing": "2.1 um", "diameter": "60 um", "turns": 2} | {field: value}
    with pytest.raises(ParameterError, match=f"{field}: .*{words}"):
        SpiralModel(**fields)


def test_diameter_limit_is_the_greater_of_the_two():
    # Two turns of 5 um: the PCell's own least diameter (50.585 um) governs.
    assert SpiralModel("5 um", "2.1 um", "50.59 um", 2).diameter.magnitude == pytest.approx(50.59)
    # One turn of 2 um: the stated Dmin (15.48 um) governs, above the PCell's 14.76 um.
    assert kit_minimum_diameter(2.0, 2.1, 1) < 15.48
    assert SpiralModel("2 um", "2.1 um", "15.48 um", 1).turns == 1
    with pytest.raises(ParameterError, match="out of range"):
        SpiralModel("2 um", "2.1 um", "15.47 um", 1)


def test_widths_at_the_limits():
    assert SpiralModel("30 um", "2.1 um", "284.44 um", 2).width.magnitude == 30
    assert SpiralModel("2 um", "2.1 um", "60 um", 2).width.magnitude == 2


@pytest.mark.parametrize("arguments, words", [
    ({"temperature": Q_(126, "degC")}, "out of range"),
    ({"temperature": Q_(-41, "degC")}, "out of range"),
    ({"temperature": 27}, "no unit"),
    ({"rsh_tm1": Q_(0, "ohm")}, "out of range"),
    ({"rsh_tm2": "0.011 um"}, "not in"),
])
def test_bad_conditions_fail(arguments, words):
    with pytest.raises(ParameterError, match=words):
        CHECK.resistance(**arguments)


def test_resistance_grows_with_temperature_and_sheet():
    cold, warm, hot = (CHECK.resistance(Q_(t, "degC")).magnitude for t in (-40, 27, 85))
    assert cold < warm < hot
    assert CHECK.resistance(Q_(300.15, "K")).magnitude == pytest.approx(warm)
    assert CHECK.resistance(rsh_tm2=Q_(0.0145, "ohm")).magnitude > warm


# Crowding in the cross-section

MEASURED = (12e-6, 3e-6, 3e-6, 200e-6, 2)


def test_crowding_is_one_at_dc():
    value = crowding(*MEASURED, 0.011, [1.0])[0]
    assert value.real == pytest.approx(1.0, abs=1e-9)


def test_crowding_rises_as_the_square_of_frequency_at_first():
    low, double = crowding(*MEASURED, 0.011, [10e6, 20e6]).real - 1
    assert double / low == pytest.approx(4.0, rel=0.01)


def test_crowding_rises_with_frequency_and_turns():
    values = crowding(*MEASURED, 0.011, [0.5e9, 2.44e9, 7.5e9]).real
    assert 1 < values[0] < values[1] < values[2]
    one, two, three = (crowding(12e-6, 3e-6, 3e-6, 200e-6, turns, 0.011, [2.44e9])[0].real for turns in (1, 2, 3))
    assert one < two < three


def test_crowding_depends_on_frequency_times_mu0_width_over_sheet():
    # Twice every length and twice the sheet resistance keep mu0 * sigma * length squared.
    base = crowding(*MEASURED, 0.011, [2.44e9])[0]
    scaled = crowding(*(2 * value for value in MEASURED[:4]), 2, 0.022, [2.44e9])[0]
    assert scaled.real == pytest.approx(base.real, rel=1e-6)


def test_crowding_mesh_is_converged(monkeypatch):
    coarse = crowding(*MEASURED, 0.011, [2.44e9, 7.5e9]).real
    monkeypatch.setattr(spiral_model, "FILAMENTS", (48, 12))
    fine = crowding(*MEASURED, 0.011, [2.44e9, 7.5e9]).real
    assert coarse == pytest.approx(fine, rel=0.005)


def test_crowding_of_the_measured_octagon_at_band_centre():
    # The measured spiral's resistance rises 1.30 times from 0.1 to 2.44 GHz; the winding alone gives the same.
    assert crowding(*MEASURED, 0.011, [2.44e9])[0].real == pytest.approx(1.30, abs=0.02)


@pytest.mark.parametrize("sheet", [0.0082, 0.011, 0.0154])
def test_ladder_follows_the_cross_section(sheet):
    width = LD.width.to("m").magnitude
    geometry = (width, LD.spacing.to("m").magnitude, 3e-6, LD.diameter.to("m").magnitude, LD.turns)
    sections = ladder(*geometry, 0.011)
    frequencies = np.array([0.5e9, 1e9, 2.44e9, 5e9, 7.5e9])
    omega = 2 * np.pi * frequencies
    solved = crowding(*geometry, sheet, frequencies)
    static = crowding(*geometry, sheet, [1e3])[0].imag / (2 * np.pi * 1e3)
    scale = MU0 * width / sheet
    fitted = 1 + 1j * omega * static + sum(a * 1j * omega * b * scale / (1 + 1j * omega * b * scale)
                                           - 1j * omega * a * b * scale for a, b in sections)
    assert fitted.real == pytest.approx(solved.real, rel=0.015)
    assert fitted.imag == pytest.approx(solved.imag, rel=0.005)


def test_ladder_refuses_a_fit_just_past_its_tolerance(monkeypatch):
    fit = ladder.__wrapped__
    geometry = (*MEASURED, 0.011)
    sections = fit(*geometry)
    frequencies = spiral_model.LADDER_BAND
    omega = 2 * np.pi * frequencies
    solved = crowding(*MEASURED, 0.011, frequencies)
    static = crowding(*MEASURED, 0.011, [1e3])[0].imag / (2 * np.pi * 1e3)
    scale = MU0 * MEASURED[0] / 0.011
    fitted = 1 + 1j * omega * static + sum(a * 1j * omega * b * scale / (1 + 1j * omega * b * scale)
                                           - 1j * omega * a * b * scale for a, b in sections)
    error = (fitted - solved) / np.abs(solved)
    worst = float(np.max(np.abs(np.concatenate([error.real, error.imag]))))
    monkeypatch.setattr(spiral_model, "LADDER_TOLERANCE", worst * 1.01)
    assert np.ravel(fit(*geometry)) == pytest.approx(np.ravel(sections))
    monkeypatch.setattr(spiral_model, "LADDER_TOLERANCE", worst * 0.99)
    with pytest.raises(ParameterError, match="does not fit"):
        fit(*geometry)


# Substrate network

def test_outside_elements_are_oxide_then_silicon_at_each_end():
    elements = LS.outside_elements("ls_a", "ls_b", prefix="LS")
    half = LS.oxide_capacitance().to("F").magnitude / 2
    resistance = LS.substrate_resistance().magnitude
    silicon = LS.substrate_capacitance().to("F").magnitude
    assert elements == [
        ("CLS_ls_a_oxide", "C", "ls_a", "LS_ls_a_substrate", half),
        ("RLS_ls_a_substrate", "R", "LS_ls_a_substrate", "VSS", resistance),
        ("CLS_ls_a_substrate", "C", "LS_ls_a_substrate", "VSS", silicon),
        ("CLS_ls_b_oxide", "C", "ls_b", "LS_ls_b_substrate", half),
        ("RLS_ls_b_substrate", "R", "LS_ls_b_substrate", "VSS", resistance),
        ("CLS_ls_b_substrate", "C", "LS_ls_b_substrate", "VSS", silicon),
    ]
    assert LD.substrate_resistance().magnitude == pytest.approx(0.5 / LD.outer_diameter.to("m").magnitude)


def test_substrate_time_constant_is_the_silicons():
    # 50 ohm cm times 11.9 epsilon0 is 52.7 ps, whatever the spiral
    for model in (LS, LD, CHECK):
        product = model.substrate_resistance().magnitude * model.substrate_capacitance().to("F").magnitude
        assert product == pytest.approx(0.5 * 11.9 * EPSILON0, rel=1e-12)
        assert product == pytest.approx(52.7e-12, rel=0.002)


def test_impedance_at_low_frequency_is_the_dc_resistance():
    value = CHECK.impedance(Q_(1, "Hz"))
    assert value.real == pytest.approx(CHECK.resistance().magnitude, rel=1e-6)
    assert CHECK.quality_factor() > 0


def test_impedance_at_band_centre_by_hand():
    omega = 2 * math.pi * 2.44e9
    resistances = LD.dc_resistances()
    lengths = LD.trace_lengths()
    series = complex(sum(resistances.values()), omega * (LD.inductance() - LD.ladder_inductance()).to("H").magnitude)
    for metal, sections in LD.ladders().items():
        for a, b in sections:
            r, l = a * resistances[metal], a * b * MU0 * lengths[metal] * 1e-6
            series += 1 / (1 / r + 1 / (1j * omega * l))
    rsub = LD.substrate_resistance().magnitude
    csub = LD.substrate_capacitance().to("F").magnitude
    shunt = 1 / (1j * omega * LD.oxide_capacitance().to("F").magnitude / 2) + 1 / (1 / rsub + 1j * omega * csub)
    assert LD.impedance(Q_(2.44, "GHz")) == pytest.approx(series * shunt / (series + shunt), rel=1e-9)
    assert LD.differential_impedance(Q_(2.44, "GHz")) == pytest.approx(
        series * 2 * shunt / (series + 2 * shunt), rel=1e-9)


def test_ladder_inductance_is_small_beside_the_current_sheet():
    for model in (LS, LD, CHECK):
        assert 0 < model.ladder_inductance().magnitude < 0.1 * model.inductance().magnitude


def test_quality_factor_rises_over_the_old_one_sided_skin_model():
    # One-sided skin factors of 2.02 (TopMetal2) and 1.60 (TopMetal1) gave Q 7.9 on the measured octagon
    # with LB grounded, where measurement gives 12.6.
    measured = SpiralModel("12 um", "3 um", "200 um", 2)
    assert measured.quality_factor() > 10.5


# SPICE model

def corners():
    data = tomllib.loads(LIMITS.read_text())
    return [(entry["name"], entry["temp"], entry["params"]) for entry in data["corner"]]


def run_ngspice(deck: str, folder: Path) -> subprocess.CompletedProcess:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = folder / "deck.cir"
    path.write_text(deck)
    return subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def check_library(tmp_path_factory):
    """The model for the library's spirals and the check geometries."""
    path = tmp_path_factory.mktemp("model") / "spiral.lib"
    path.write_text(library_text([LS, LD, FOUR, CHECK, SpiralModel("12 um", "3 um", "200 um", 2),
                                  SpiralModel("5 um", "2.1 um", "60 um", 1)]))
    return path


def deck(library, models, temperature, params, frequencies=(2.44e9,)):
    lines = ["spiral model check", f'.include "{library}"', f".temp {temperature}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    for index, model in enumerate(models):
        lines += [f"X{index} a{index} 0 0 inductor {model.spice_parameters()}",
                  f"I{index} 0 a{index} dc 1m ac 1"]
        # LB is grounded, so only the LA end's elements carry current
        for name, _, first, second, value in model.outside_elements(f"a{index}", "0", "0", f"L{index}")[:3]:
            lines.append(f"{name} {first} {second} {value:.9e}")
    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(models)):
        lines += [f"let r{index} = v(a{index})/1m", f"print r{index}", f"print @l.x{index}.l1[inductance]"]
    for frequency in frequencies:
        lines += [f"ac lin 1 {frequency} {frequency}"]
        for index in range(len(models)):
            lines += [f"let re{index}_{frequency:.0f} = real(v(a{index}))",
                      f"let im{index}_{frequency:.0f} = imag(v(a{index}))",
                      f"print re{index}_{frequency:.0f} im{index}_{frequency:.0f}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def values(text: str) -> dict:
    found = {}
    for name, number in re.findall(r"^\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$", text, re.M):
        found[name.lower()] = float(number)
    return found


def test_library_says_it_is_a_generated_model():
    first = LIBRARY.read_text().splitlines()[0]
    assert first.startswith("* Generated by pairloom.primitives.spiral_model") and "not a measurement" in first


def test_committed_library_is_the_generated_one():
    assert LIBRARY.read_text() == library_text(spiral_models())


def test_library_has_the_kits_pins_and_no_capacitor():
    text = LIBRARY.read_text()
    assert re.search(r"(?m)^\.subckt inductor LA LB SUB w=\S+ s=\S+ d=\S+ nr_r=\S+$", text)
    elements = [line.split()[0][0].upper() for line in text.splitlines()
                if line.strip() and line[0] not in "*.+"]
    assert sorted(set(elements)) == ["L", "R"]


def test_library_needs_a_model():
    with pytest.raises(ParameterError, match="no spiral"):
        library_text([])
    with pytest.raises(ParameterError, match="not a SpiralModel"):
        library_text(["w=5u s=2.1u d=60u nr_r=2"])


@pytest.mark.parametrize("name, temperature, params", corners(), ids=[corner[0] for corner in corners()])
def test_spice_model_matches_python_at_every_corner(name, temperature, params, check_library, tmp_path):
    models = [LS, LD, FOUR, SpiralModel("12 um", "3 um", "200 um", 2), SpiralModel("5 um", "2.1 um", "60 um", 1)]
    frequencies = (0.5e9, 2.44e9, 7.5e9)
    result = run_ngspice(deck(check_library, models, temperature, params, frequencies), tmp_path)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text[-2000:]
    assert re.search(rf"Doing analysis at TEMP = {temperature:.6f}", text), text[-2000:]
    found = values(result.stdout)
    celsius = Q_(temperature, "degC")
    sheets = {"rsh_tm1": Q_(params["rsh_tm1"], "ohm"), "rsh_tm2": Q_(params["rsh_tm2"], "ohm")}
    for index, model in enumerate(models):
        assert found[f"r{index}"] == pytest.approx(model.resistance(celsius, **sheets).magnitude, rel=1e-4)
        main = (model.inductance() - model.ladder_inductance()).to("H").magnitude
        assert found[f"@l.x{index}.l1[inductance]"] == pytest.approx(main, rel=1e-4)
        for frequency in frequencies:
            impedance = model.impedance(Q_(frequency, "Hz"), celsius, **sheets)
            assert found[f"re{index}_{frequency:.0f}"] == pytest.approx(impedance.real, rel=1e-3)
            assert found[f"im{index}_{frequency:.0f}"] == pytest.approx(impedance.imag, rel=1e-3)


@pytest.mark.parametrize("params, words", [
    ({"rsh_tm2": 0.011}, r"Undefined parameter \[rsh_tm1\]"),
    ({"rsh_tm1": 0.018}, r"Undefined parameter \[rsh_tm2\]"),
    ({"rsh_tm1": 0, "rsh_tm2": 0.011}, r"nan|inf"),
    ({"rsh_tm1": 0.018, "rsh_tm2": -0.011}, r"nan|inf"),
])
def test_spice_model_without_sheet_resistance_fails(params, words, check_library, tmp_path):
    result = run_ngspice(deck(check_library, [CHECK], 27, params), tmp_path)
    assert result.returncode != 0
    assert re.search(words, result.stdout + result.stderr, re.I)


@pytest.mark.parametrize("instance", [
    "X0 a 0 0 inductor",
    "X0 a 0 0 inductor w=5u s=2.1u d=60u nr_r=2.5",
    "X0 a 0 0 inductor w=5u s=2.1u d=60u nr_r=0",
    # geometries the model has no crowding sections for, just past its tolerance of the check geometry
    "X0 a 0 0 inductor w=5.0101u s=2.1u d=60u nr_r=2",
    "X0 a 0 0 inductor w=5u s=2.0899u d=60u nr_r=2",
    "X0 a 0 0 inductor w=5u s=2.1u d=59.799u nr_r=2",
    "X0 a 0 0 inductor w=5u s=2.1u d=60u nr_r=3",
])
def test_spice_model_with_a_bad_instance_fails(instance, check_library, tmp_path):
    text = "\n".join(["bad instance", f'.include "{check_library}"', ".param rsh_tm1=0.018 rsh_tm2=0.011",
                      instance, "I0 0 a dc 1m", ".control", "set num_threads=1", "op", ".endc", ".end", ""])
    result = run_ngspice(text, tmp_path)
    assert result.returncode != 0
    assert re.search(r"nan|inf", result.stdout + result.stderr, re.I)


@pytest.mark.parametrize("geometry", ["w=5.0099u s=2.1u d=60u", "w=5u s=2.0901u d=60u", "w=5u s=2.1u d=60.199u"])
def test_spice_model_takes_a_geometry_within_its_tolerance(geometry, check_library, tmp_path):
    # The kit's PCell draws s 3 nm and d up to 130 nm off; just inside the tolerance still finds the check geometry.
    text = "\n".join(["near instance", f'.include "{check_library}"', ".param rsh_tm1=0.018 rsh_tm2=0.011",
                      f"X0 a 0 0 inductor {geometry} nr_r=2", "I0 0 a dc 1m",
                      ".control", "set num_threads=1", "op", "print v(a)", ".endc", ".end", ""])
    result = run_ngspice(text, tmp_path)
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    assert values(result.stdout)["v(a)"] == pytest.approx(CHECK.resistance().magnitude * 1e-3, rel=0.01)


def test_library_refuses_two_geometries_it_can_not_tell_apart():
    with pytest.raises(ParameterError, match="too close"):
        library_text([CHECK, SpiralModel("5 um", "2.1 um", "60.3 um", 2)])
    assert "g2" in library_text([CHECK, SpiralModel("5 um", "2.1 um", "60.5 um", 2)])
