import dataclasses
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from lna import board, circuit, noise_post, ngspice
from lna.corners import corner
from lna.description import DESCRIPTION

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"
BENCH = ROOT / "benches" / "lna_noise.sp"
BOLTZMANN = 1.380649e-23
SOURCE = 50.0
WORST_AT_85C = 1.15e-9


def run_folder(folder: Path, table: str | None, temperature: str | None) -> Path:
    """A run's folder holding the named case files under the deck's file names."""
    folder.mkdir(parents=True, exist_ok=True)
    if table:
        shutil.copy(CASES / table, folder / noise_post.TABLE)
    if temperature:
        shutil.copy(CASES / temperature, folder / noise_post.TEMPERATURE)
    return folder


def noise_figure(density: float, celsius: float) -> float:
    kelvin = celsius + 273.15
    factor = density ** 2 / (4 * BOLTZMANN * 290 * SOURCE) - (kelvin - 290) / 290
    return 10 * math.log10(factor)


def with_header(deck: str, header: str) -> str:
    title, rest = deck.split("\n", 1)
    return f"{title}\n{header}{rest}"


# post script

@pytest.mark.parametrize("table", ["rising.txt", "falling.txt"])
def test_worst_point_in_either_order(tmp_path, table, capsys):
    folder = run_folder(tmp_path, table, "temperature_85c.txt")
    points = noise_post.noise_figures(folder)
    assert len(set(np.round(points, 9))) == 16
    assert noise_post.main(["--dir", str(folder)]) == 0
    printed = capsys.readouterr().out.split()
    assert printed[:2] == ["nf_mg_db", "="]
    assert float(printed[2]) == pytest.approx(noise_figure(WORST_AT_85C, 85), abs=1e-5)


def test_folder_from_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, "rising.txt", "temperature_85c.txt")))
    assert noise_post.main([]) == 0
    assert capsys.readouterr().out.startswith("nf_mg_db = 1.5122")


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise_post.main([]) == 1
    assert "no --dir" in capsys.readouterr().err


@pytest.mark.parametrize("table, temperature", [
    ("missing_point.txt", "temperature_85c.txt"),
    ("extra_point.txt", "temperature_85c.txt"),
    ("extra_column.txt", "temperature_85c.txt"),
    ("garbled_line.txt", "temperature_85c.txt"),
    ("not_finite.txt", "temperature_85c.txt"),
    (None, "temperature_85c.txt"),
    ("rising.txt", None),
    ("rising.txt", "temperature_garbled.txt"),
])
def test_bad_input_fails(tmp_path, table, temperature, capsys):
    folder = run_folder(tmp_path, table, temperature)
    assert noise_post.main(["--dir", str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("lna.noise_post: ")


def test_just_inside_the_floor(tmp_path, capsys):
    folder = run_folder(tmp_path, "flat.txt", "temperature_89p66c.txt")
    assert noise_post.main(["--dir", str(folder)]) == 0
    assert float(capsys.readouterr().out.split()[2]) == pytest.approx(noise_figure(1e-9, 89.66), abs=1e-6)


def test_just_past_the_floor(tmp_path, capsys):
    folder = run_folder(tmp_path, "flat.txt", "temperature_89p67c.txt")
    assert noise_post.main(["--dir", str(folder)]) == 1
    assert "under 0 dB" in capsys.readouterr().err


# the bench

def test_board_block_is_current():
    assert board.committed_block(BENCH) == board.block_text(DESCRIPTION.read_text())


# a matched attenuator of loss 2 in place of the lna and the board
LOSS = 2.0


@pytest.fixture(scope="module")
def attenuator_runs(tmp_path_factory):
    through = f"{board.BEGIN}\nVthrough p1 rfin 0\n{board.END}\n"
    deck = board.replace_block(BENCH.read_text(), through)
    folders = {}
    for celsius in (27, 85):
        folder = tmp_path_factory.mktemp(f"attenuator_{celsius}c")
        header = f".temp {celsius}\n.param vdd=1.2\n.include {CASES / 'attenuator.spice'}\n"
        ngspice.run_log(with_header(deck, header), folder)
        folders[celsius] = folder
    return folders


def attenuator_figure(celsius: float) -> float:
    return 10 * math.log10(1 + (LOSS - 1) * (celsius + 273.15) / 290)


@pytest.mark.parametrize("celsius, expected", [(27, 3.09), (85, 3.49)])
def test_attenuator(attenuator_runs, celsius, expected):
    found = noise_post.figures(attenuator_runs[celsius])["nf_mg_db"]
    print(f"attenuator at {celsius} C: {found:.4f} dB, expected {attenuator_figure(celsius):.4f} dB")
    assert attenuator_figure(celsius) == pytest.approx(expected, abs=0.005)
    assert abs(found - attenuator_figure(celsius)) <= 0.1


def test_source_at_circuit_temperature_is_caught(attenuator_runs):
    folder = attenuator_runs[85]
    table = noise_post.read_table(folder / noise_post.TABLE, noise_post.COLUMNS, noise_post.FREQUENCIES)
    kelvin = noise_post.temperature(folder / noise_post.TEMPERATURE)
    wrong = float(np.max(10 * np.log10(table[:, 1] ** 2 / (4 * BOLTZMANN * kelvin * SOURCE))))
    print(f"source at the circuit's 85 C: {wrong:.4f} dB, expected {attenuator_figure(85):.4f} dB")
    assert abs(wrong - attenuator_figure(85)) > 0.1


# Friis at tt

def series_loss(block: str) -> float:
    """The board's resistance in series with the source; every other part must be an L or a C."""
    total = 0.0
    for line in block.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        name, first, second, value = line.split()
        if name[0].upper() in "LC":
            continue
        assert name[0].upper() == "R" and "0" not in (first, second), f"{line}: not a series resistor"
        total += float(value)
    return total


def device_noise_factor(values, finger, where, frequency: float, source: float) -> float:
    """The model's two-port noise factor from a source of `source` ohm at 290 K into a noiseless 50 ohm."""
    network = circuit.build(values, finger, "mg", where, frequency)
    ports = [network.index["p1"], network.index["rfout"]]
    terminated = network.matrix.copy()
    terminated[ports[0], ports[0]] += 1 / source
    terminated[ports[1], ports[1]] += 1 / SOURCE
    transfer = np.linalg.inv(terminated)[ports[1], :]
    reference = abs(transfer[ports[0]]) ** 2 * 4 * BOLTZMANN * 290 / source
    added = sum(abs(transfer @ vector) ** 2 * density for vector, density in network.noise)
    return 1 + added / reference


@pytest.fixture(scope="module")
def bench_at_typical(tmp_path_factory):
    from pairloom import library

    folder = tmp_path_factory.mktemp("noise_tt")
    netlist = folder / "lna.spice"
    netlist.write_text(library.lna_cell().spice())
    header = corner("tt").header() + f".include {ROOT / 'models' / 'spiral.lib'}\n.include {netlist}\n"
    ngspice.run_log(with_header(BENCH.read_text(), header), folder)
    return noise_post.figures(folder)["nf_mg_db"]


def test_friis_at_typical(bench_at_typical):
    # The device's own noise comes from the sizing's model, not a textbook expression, because the textbook
    # inductively degenerated stage leaves out the gate resistance, Rb, the spirals' loss, M1' and the
    # cascodes. The lossless Lg then sees the source with the board's loss in series, as Friis needs.
    from lna import bias, description, device_data, sizing

    typical = corner("tt")
    kelvin = typical.temp + 273.15
    found = description.load()
    data = device_data.committed()["tt"]
    gate = bias.law(found.law).gate_voltage("tt", found.design_current)
    values = found.values
    finger = data.at(sizing.operating_voltage(values, data, "mg", gate, kelvin))
    lossless = dataclasses.replace(values, lg_q=1e12)

    loss = series_loss(board.committed_block(BENCH))
    first = 1 + loss / SOURCE * kelvin / 290
    gain = SOURCE / (SOURCE + loss)
    second = [device_noise_factor(lossless, finger, typical, frequency, SOURCE + loss)
              for frequency in noise_post.FREQUENCIES]
    total = [first + (factor - 1) / gain for factor in second]
    worst = int(np.argmax(total))
    friis = 10 * math.log10(total[worst])
    print(f"Friis at tt: loss {10 * math.log10(first):.3f} dB, device {10 * math.log10(second[worst]):.3f} dB, "
          f"total {friis:.3f} dB; bench {bench_at_typical:.3f} dB")
    assert abs(friis - bench_at_typical) <= 0.5
