import subprocess
import sys

import pytest

from lna import startup
from lna.startup import BAND, StartupError, figures, read_table, settling

RAMP = 10e-9
END = 25e-6
FINAL = 15e-6


def waveform(settle: float, final: float = FINAL, points: int = 2501):
    """Time and a current that steps from half its final value to the final value at `settle`."""
    time = [END * index / (points - 1) for index in range(points)]
    current = [final if moment >= settle else final / 2 for moment in time]
    return time, current


def write(path, columns: dict, header=None):
    names = list(columns)
    lines = [" ".join(header or names)]
    for row in zip(*columns.values()):
        lines.append(" ".join(f"{value:.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("settle, expected", [(4.9e-6, 4.9e-6), (5.1e-6, 5.1e-6)])
def test_settling_time_is_counted_from_the_ramps_end(settle, expected):
    time, current = waveform(settle + RAMP)
    seconds, final = settling(time, current, RAMP, 1e-6)
    step = time[1] - time[0]
    assert expected - step <= seconds <= expected + step
    assert final == FINAL


@pytest.mark.parametrize("error, settles", [(0.99 * BAND, True), (1.01 * BAND, False)])
def test_band_edge(error, settles):
    time = [index * 1e-7 for index in range(301)]
    current = [FINAL * (1 + error) if moment < 20e-6 else FINAL for moment in time]
    seconds, _ = settling(time, current, RAMP, 1e-6)
    assert (seconds == 0.0) is settles


def test_a_current_that_never_starts_is_unsettled_for_the_whole_run():
    time, _ = waveform(0)
    current = [2e-9] * len(time)
    seconds, final = settling(time, current, RAMP, 1e-6)
    assert seconds == pytest.approx(END - RAMP)
    assert seconds > 5e-6
    assert final == 2e-9


@pytest.mark.parametrize("final, started", [(0.99e-6, False), (1.01e-6, True)])
def test_least_final_current(final, started):
    time, current = waveform(1e-6, final=final)
    seconds, _ = settling(time, current, RAMP, 1e-6)
    assert (seconds < 5e-6) is started


def test_a_run_too_short_after_the_ramp_cannot_be_read():
    time = [index * 1e-7 for index in range(100)]
    with pytest.raises(StartupError, match="less than"):
        settling(time, [FINAL] * 100, RAMP, 1e-6)


@pytest.mark.parametrize("order", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_a_group_takes_its_slowest_current(tmp_path, order):
    time, own = waveform(order[0] + RAMP)
    _, copy = waveform(order[1] + RAMP, final=11e-6)
    path = write(tmp_path / "startup.txt", {"time": time, "cell_fast_own": own, "cell_fast_copy": copy})
    found = figures(read_table(path), {"cell_fast": RAMP}, 1e-6)
    assert found["cell_fast_us"] == pytest.approx(3.0, abs=0.02)
    assert found["cell_fast_own_ua"] == pytest.approx(15.0)
    assert found["cell_fast_copy_ua"] == pytest.approx(11.0)


def test_missing_group_fails(tmp_path):
    time, own = waveform(1e-6)
    path = write(tmp_path / "startup.txt", {"time": time, "cell_fast_own": own})
    with pytest.raises(StartupError, match="no current of twin_fast"):
        figures(read_table(path), {"twin_fast": RAMP}, 1e-6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(StartupError, match="no such file"):
        read_table(tmp_path / "startup.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("current time\n1 2\n", "header"),
    ("time a\n0 1\n1e-6 x\n2e-6 1\n", "not a number"),
    ("time a\n0 1\n1e-6\n2e-6 1\n", "fields"),
    ("time a\n0 1\n1e-6 nan\n2e-6 1\n", "not finite"),
    ("time a\n0 1\n2e-6 1\n1e-6 1\n", "does not rise"),
    ("time a a\n0 1 1\n1e-6 1 1\n2e-6 1 1\n", "header"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "startup.txt"
    path.write_text(text)
    with pytest.raises(StartupError, match=message):
        read_table(path)


def test_command_prints_figures_and_fails_on_garbage(tmp_path):
    time, own = waveform(2e-6 + RAMP)
    good = write(tmp_path / "good.txt", {"time": time, "cell_fast_own": own})
    command = [sys.executable, "-m", "lna.startup", "--ramp", "cell_fast=10e-9", "--least", "1e-6"]
    result = subprocess.run(command + [str(good)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "cell_fast_us = 2" in result.stdout
    bad = tmp_path / "bad.txt"
    bad.write_text("time cell_fast_own\n0 x\n")
    result = subprocess.run(command + [str(bad)], capture_output=True, text=True)
    assert result.returncode == 2 and result.stdout == ""


def test_command_without_a_table_or_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main(["--ramp", "cell_fast=10e-9", "--least", "1e-6"]) == 2
