import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from lna import skrf_check
from lna.skrf_check import BAND, FIGURES, CheckError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "skrf_check"
BENCH = {"s21_mg": 9.2, "s21_hg": 10.6, "s21_lg": 8.3, "s11_mg": -16.9, "s11_hg": -14.5, "s11_lg": -14.1}


def series_runs(resistance):
    """Both runs on a series resistor between the ports, by hand: S11 = R/(R + 100), S21 = 100/(R + 100)."""
    current = 1 / (np.asarray(resistance, dtype=float) + 100)
    first = np.stack([1 - 50 * current, current, 50 * current, -current], axis=1).astype(complex)
    second = first[:, [2, 3, 0, 1]]
    return first, second


def transconductor_runs(gm=0.08):
    """Both runs on 50 ohm at each port and a current gm V1 out of port 2, by hand: S21 = -gm 50/2, else 0."""
    ones = np.ones(len(BAND))
    first = np.stack([0.5 * ones, 0.01 * ones, -12.5 * gm * ones, 0.25 * gm * ones], axis=1).astype(complex)
    second = np.stack([0 * ones, 0 * ones, 0.5 * ones, 0.01 * ones], axis=1).astype(complex)
    return first, second


def swapped(runs):
    """The same runs with port 1 and port 2 exchanged."""
    first, second = runs
    return second[:, [2, 3, 0, 1]], first[:, [2, 3, 0, 1]]


# V and I to S on known two-ports

def test_series_resistor():
    expected = np.array([[1 / 3, 2 / 3], [2 / 3, 1 / 3]])
    assert np.allclose(skrf_check.network(*series_runs(np.full(len(BAND), 50.0))).s, expected, atol=1e-12)


def test_transconductor_gain_and_direction():
    s = skrf_check.network(*transconductor_runs()).s
    assert np.allclose(s, np.array([[0, 0], [-2, 0]]), atol=1e-12)
    assert np.allclose(skrf_check.network(*swapped(transconductor_runs())).s, np.array([[0, -2], [0, 0]]),
                       atol=1e-12)


def test_runs_that_do_not_tell_the_ports_apart_fail():
    first, _ = series_runs(np.full(len(BAND), 50.0))
    with pytest.raises(CheckError, match="not independent"):
        skrf_check.network(first, first)


@pytest.mark.parametrize("body, expected", [
    ("* series resistor\nR1 p1 rfout 50\n", [[1 / 3, 2 / 3], [2 / 3, 1 / 3]]),
    ("* transconductor\nR1 p1 0 50\nG1 rfout 0 p1 0 0.08\nR2 rfout 0 50\n", [[0, 0], [-2, 0]]),
])
def test_decks_on_known_two_ports(tmp_path, body, expected):
    runs = skrf_check.simulate({"known": body}, tmp_path)["known"]
    assert np.allclose(skrf_check.network(*runs).s, np.array(expected), atol=1e-6)


# figures from the runs

@pytest.mark.parametrize("order", [1, -1])
def test_worst_s11_over_the_band_in_either_order(order):
    resistance = np.linspace(10, 40, len(BAND))[::order]
    runs = series_runs(resistance)
    found = skrf_check.figures({mode: runs for mode in skrf_check.MODES})
    centre = resistance[list(np.round(BAND)).index(2.44e9)]
    assert found["s11_mg"] == pytest.approx(20 * math.log10(40 / 140))
    assert found["s21_hg"] == pytest.approx(20 * math.log10(100 / (centre + 100)))


def test_each_mode_has_its_own_figures():
    runs = {"mg": series_runs(np.full(len(BAND), 10.0)), "hg": series_runs(np.full(len(BAND), 20.0)),
            "lg": series_runs(np.full(len(BAND), 30.0))}
    found = skrf_check.figures(runs)
    for mode, resistance in (("mg", 10), ("hg", 20), ("lg", 30)):
        assert found[f"s21_{mode}"] == pytest.approx(20 * math.log10(100 / (resistance + 100)))
        assert found[f"s11_{mode}"] == pytest.approx(20 * math.log10(resistance / (resistance + 100)))


@pytest.mark.parametrize("case, match", [("cut_table.txt", "line 3"), ("nan_table.txt", "finite")])
def test_garbled_table_fails(case, match):
    with pytest.raises(CheckError, match=match):
        skrf_check.waves(CASES / case)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CheckError, match="No such file"):
        skrf_check.waves(tmp_path / "vi.txt")


# the sp bench's figures

def test_bench_figures_from_values():
    found = skrf_check.bench_figures(CASES / "values.csv")
    assert found == pytest.approx(BENCH)


@pytest.mark.parametrize("case, match", [
    ("missing_row.csv", "no row s11_lg at tt"),
    ("no_tt_row.csv", "no row s21_mg at tt"),
    ("extracted_only.csv", "no row s21_mg at tt on the schematic"),
    ("short_line.csv", "line 6: 3 fields"),
    ("value_with_unit.csv", "line 6: value '-16.9 dB' is not a number"),
    ("nan_value.csv", "line 3: value 'nan' is not finite"),
    ("wrong_unit.csv", "s21_mg is in 'V'"),
    ("no_header.csv", "header s21_mg"),
    ("twice.csv", "s11_hg at tt on the schematic a second time"),
    ("empty.csv", "header \\(none\\)"),
])
def test_values_that_cannot_be_read_fail(case, match):
    with pytest.raises(CheckError, match=match):
        skrf_check.bench_figures(CASES / case)


# comparison

@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("offset, within", [(0.0999, True), (-0.0999, True), (0.1001, False), (-0.1001, False)])
def test_tolerance_either_side(name, offset, within):
    recomputed = dict(BENCH, **{name: BENCH[name] + offset})
    rows = {row[0]: row for row in skrf_check.compare(recomputed, BENCH)}
    assert rows[name][4] is within
    assert all(row[4] for key, row in rows.items() if key != name)


@pytest.mark.parametrize("value", [math.nan, -math.inf])
def test_a_figure_that_is_not_finite_misses(value):
    rows = skrf_check.compare(dict(BENCH, s11_lg=value), BENCH)
    assert [row[0] for row in rows if not row[4]] == ["s11_lg"]


# the lna at tt

@pytest.fixture(scope="module")
def lna(tmp_path_factory):
    """The lna's netlist and the check's runs of it at tt, in every mode."""
    from pairloom import library

    folder = tmp_path_factory.mktemp("skrf_check")
    netlist = folder / "lna.spice"
    netlist.write_text(library.lna_cell().spice())
    bodies = {mode: skrf_check.circuit(mode, netlist) for mode in skrf_check.MODES}
    return netlist, skrf_check.simulate(bodies, folder / "work")


def test_the_lna_with_its_ports_swapped_fails(lna):
    _, runs = lna
    found = skrf_check.figures(runs)
    exchanged = skrf_check.figures({mode: swapped(pair) for mode, pair in runs.items()})
    misses = [row[0] for row in skrf_check.compare(exchanged, found) if not row[4]]
    assert misses == list(FIGURES)


def test_the_decks_take_the_bench_block_and_feed(lna):
    netlist, _ = lna
    bench = skrf_check.BENCH.read_text().splitlines()
    text = skrf_check.circuit("hg", netlist)
    assert skrf_check.committed_block(skrf_check.BENCH) in text
    assert all(line in bench for line in skrf_check.feed())
    assert ".param hg=1 lg=0" in text and "mos_tt" in text


def test_the_command_passes_against_its_own_figures(lna, tmp_path, capsys):
    netlist, runs = lna
    found = skrf_check.figures(runs)
    rows = {"s21_mg": found["s21_mg"], "step_hg_mg": found["s21_hg"] - found["s21_mg"],
            "step_mg_lg": found["s21_mg"] - found["s21_lg"],
            **{f"s11_{mode}": found[f"s11_{mode}"] for mode in skrf_check.MODES}}
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      + "".join(f"{row},tt,{value:.6g},dB,schematic\n" for row, value in rows.items()))
    assert skrf_check.main(["--values", str(values), "--work", str(tmp_path / "work"),
                            "--netlist", str(netlist)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "skrf-check: PASS"


# inputs that stop the check

def last_line(capsys):
    return capsys.readouterr().out.splitlines()[-1]


def test_missing_values_fail(tmp_path, capsys):
    assert skrf_check.main(["--values", str(tmp_path / "values.csv"), "--work", str(tmp_path)]) == 1
    assert last_line(capsys).startswith("skrf-check: FAIL")


def test_missing_netlist_fails(tmp_path, capsys):
    assert skrf_check.main(["--values", str(CASES / "values.csv"), "--work", str(tmp_path),
                            "--netlist", str(tmp_path / "lna.spice")]) == 1
    assert "no such file" in last_line(capsys)


def test_a_failed_ngspice_run_fails(tmp_path, capsys):
    netlist = tmp_path / "lna.spice"
    netlist.write_text("* no lna in here\n")
    assert skrf_check.main(["--values", str(CASES / "values.csv"), "--work", str(tmp_path / "work"),
                            "--netlist", str(netlist)]) == 1
    assert "ngspice failed" in last_line(capsys)


@pytest.mark.parametrize("edit, match", [
    (lambda text: text.replace("Lbond supply bond 1n\n", ""), "0 lines for Lbond"),
    (lambda text: text.replace("Rbond bond vdd 0.1\n", "Rbond bond vdd 0.1\nRbond bond vdd 0.2\n"),
     "2 lines for Rbond"),
    (lambda text: text.replace("* end of the board's parts\n", ""), "blocks of the board's parts"),
])
def test_a_bench_that_cannot_be_read_fails(tmp_path, edit, match):
    bench = tmp_path / "lna_sp.sp"
    bench.write_text(edit(skrf_check.BENCH.read_text()))
    with pytest.raises(CheckError, match=match):
        skrf_check.circuit("mg", tmp_path / "lna.spice", bench)


def test_a_table_from_an_earlier_run_is_not_read(tmp_path):
    body = "* series resistor\nR1 p1 rfout 50\n"
    skrf_check.simulate({"known": body}, tmp_path)
    # a first control block that ends ngspice, without an error, before the deck's own writes its table
    quits = body + ".control\nset num_threads=1\nquit\n.endc\n"
    with pytest.raises(CheckError, match="No such file"):
        skrf_check.simulate({"known": quits}, tmp_path)
