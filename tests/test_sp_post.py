import math
from pathlib import Path

import numpy as np
import pytest

from lna import board, sp_post
from lna.sp_post import COLUMNS, MODES, SWEEPS, PostError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "lna_sp.sp"


def table(frequencies, s11=0.1, s21=2.0, s12=0.01, s22=0.2) -> str:
    """A wrdata table with each parameter given as a number or one complex value a point."""
    rows = [" ".join(COLUMNS)]
    for index, frequency in enumerate(frequencies):
        values = []
        for given in (s11, s21, s12, s22):
            value = complex(given[index] if isinstance(given, (list, tuple, np.ndarray)) else given)
            values += [value.real, value.imag]
        rows.append(" ".join(f"{number:.10e}" for number in [frequency, *values]))
    return "\n".join(rows) + "\n"


def folder_with(tmp_path, changes=None) -> Path:
    """Tables of every mode and sweep, with `changes` {(mode, sweep): text} in place of the plain ones."""
    for mode in MODES:
        for sweep, frequencies in SWEEPS.items():
            text = (changes or {}).get((mode, sweep)) or table(frequencies)
            (tmp_path / f"sp_{mode}_{sweep}.txt").write_text(text)
    return tmp_path


def test_the_committed_board_block_is_the_written_one():
    assert board.committed_block(BENCH) == board.block_text((ROOT / "lna" / "description.toml").read_text())


def test_gain_and_steps_are_read_at_the_centre(tmp_path):
    band = SWEEPS["band"]
    gains = {"mg": 3.0, "hg": 3.6, "lg": 2.7}
    changes = {}
    for mode, gain in gains.items():
        # a larger S21 away from the centre must not be taken
        s21 = [gain if abs(f - 2.44e9) < 1 else 10.0 for f in band]
        changes[(mode, "band")] = table(band, s21=s21)
    found = sp_post.figures(folder_with(tmp_path, changes))
    assert found["s21_mg_db"] == pytest.approx(20 * math.log10(3.0))
    assert found["step_hg_mg_db"] == pytest.approx(20 * math.log10(3.6 / 3.0))
    assert found["step_mg_lg_db"] == pytest.approx(20 * math.log10(3.0 / 2.7))


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_the_worst_s11_and_s22_over_the_band_in_both_orders(tmp_path, order):
    band = SWEEPS["band"]
    values = np.linspace(0.05, 0.3, len(band))
    if order == "falling":
        values = values[::-1]
    changes = {("lg", "band"): table(band, s11=values, s22=values * 1j)}
    found = sp_post.figures(folder_with(tmp_path, changes))
    assert found["s11_lg_db"] == pytest.approx(20 * math.log10(0.3))
    assert found["s22_lg_db"] == pytest.approx(20 * math.log10(0.3))
    assert found["s11_mg_db"] == pytest.approx(20 * math.log10(0.1))


@pytest.mark.parametrize("worst", ["mg", "lg"])
def test_the_isolation_is_the_worst_of_the_modes(tmp_path, worst):
    changes = {(worst, "band"): table(SWEEPS["band"], s12=0.05)}
    found = sp_post.figures(folder_with(tmp_path, changes))
    assert found["s12_db"] == pytest.approx(20 * math.log10(0.05))


def test_mu_by_hand_and_its_least_over_modes_and_sweeps(tmp_path):
    # nearly unilateral: delta is S11 S22, so mu is 1 / |S22|
    changes = {("hg", "wide"): table(SWEEPS["wide"], s11=0.5, s12=1e-9, s22=0.8)}
    found = sp_post.figures(folder_with(tmp_path, changes))
    assert found["mu_min"] == pytest.approx(1 / 0.8, rel=1e-6)
    # the same unit with the least mu in another mode's band sweep
    changes[("mg", "band")] = table(SWEEPS["band"], s11=0.6, s12=1e-9, s22=0.9)
    found = sp_post.figures(folder_with(tmp_path, changes))
    assert found["mu_min"] == pytest.approx(1 / 0.9, rel=1e-6)


def test_a_parameter_of_magnitude_zero_fails(tmp_path):
    with pytest.raises(PostError, match="s21_mg_db, step_hg_mg_db, step_mg_lg_db not a finite number"):
        sp_post.figures(folder_with(tmp_path, {("mg", "band"): table(SWEEPS["band"], s21=0)}))


def test_a_potentially_unstable_two_port_reads_under_one(tmp_path):
    # S22 above 1 in magnitude: mu must fall under 1
    changes = {("mg", "wide"): table(SWEEPS["wide"], s11=0.2, s21=3.0, s12=0.05, s22=1.1)}
    assert sp_post.figures(folder_with(tmp_path, changes))["mu_min"] < 1


def test_a_missing_frequency_point_fails(tmp_path):
    short = table(SWEEPS["band"][:-1])
    with pytest.raises(PostError, match="15 points, not the 16"):
        sp_post.figures(folder_with(tmp_path, {("hg", "band"): short}))


def test_a_moved_frequency_point_fails(tmp_path):
    moved = SWEEPS["band"].copy()
    moved[3] += 1e6
    with pytest.raises(PostError, match="not the 16"):
        sp_post.figures(folder_with(tmp_path, {("mg", "band"): table(moved)}))


def test_a_garbled_line_fails(tmp_path):
    lines = table(SWEEPS["wide"]).splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    with pytest.raises(PostError, match="line 6: can't read"):
        sp_post.figures(folder_with(tmp_path, {("lg", "wide"): "\n".join(lines) + "\n"}))


def test_a_short_line_or_a_nan_fails(tmp_path):
    lines = table(SWEEPS["band"]).splitlines()
    lines[2] = " ".join(lines[2].split()[:-1])
    with pytest.raises(PostError, match="line 3"):
        sp_post.figures(folder_with(tmp_path, {("mg", "band"): "\n".join(lines) + "\n"}))
    with pytest.raises(PostError, match="finite"):
        sp_post.figures(folder_with(tmp_path, {("mg", "band"): table(SWEEPS["band"], s21=float("nan"))}))


def test_a_wrong_header_fails(tmp_path):
    text = table(SWEEPS["band"]).replace("s21_re", "s21_real")
    with pytest.raises(PostError, match="header"):
        sp_post.figures(folder_with(tmp_path, {("mg", "band"): text}))


def test_a_missing_table_fails_with_exit_status_one(tmp_path, capsys):
    folder_with(tmp_path)
    (tmp_path / "sp_hg_wide.txt").unlink()
    assert sp_post.main(["--dir", str(tmp_path)]) == 1
    assert "sp_hg_wide.txt" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sp_post.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_the_printed_figures(tmp_path, capsys):
    assert sp_post.main(["--dir", str(folder_with(tmp_path))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"s21_mg_db", "step_hg_mg_db", "step_mg_lg_db", "s11_mg_db", "s22_mg_db", "s11_hg_db",
                            "s22_hg_db", "s11_lg_db", "s22_lg_db", "s12_db", "mu_min"}
    assert float(printed["s21_mg_db"]) == pytest.approx(20 * math.log10(2.0), abs=1e-4)
