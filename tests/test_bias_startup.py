"""The start-up bench and its reading on the bias cell's schematic, as built and with a reference that never starts."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lna import startup
from lna.corners import corner
from lna.ngspice import run_log

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bias_startup.sp"
PATCH = ROOT / "tests" / "faults" / "bias_no_reference.patch"
RAMPS = {"cell_fast": 10e-9, "cell_slow": 10e-6, "twin_fast": 10e-9, "twin_slow": 10e-6}
LEAST = 1e-6
LIMIT_US = 5.0


def schematic(package: Path) -> str:
    """bias_cell's subcircuit as the package at `package` writes it, and bias_twin as the same circuit."""
    code = ("import sys; from pairloom import library; "
            "cell = next(c for c in library.cells() if c.name == 'bias_cell'); sys.stdout.write(cell.spice())")
    result = subprocess.run([sys.executable, "-c", code], cwd=package, capture_output=True, text=True, check=True)
    text = result.stdout
    return text + text.replace("bias_cell", "bias_twin")


def bench(cells: str, name: str) -> str:
    title, _, body = BENCH.read_text().partition("\n")
    return f"{title}\n{corner(name).header()}{cells}\n{body}"


def figures(cells: str, name: str, folder: Path) -> dict:
    run_log(bench(cells, name), folder)
    return startup.figures(startup.read_table(folder / "startup.txt"), RAMPS, LEAST)


STARTS = [("ss_cold", "cell_fast"), ("ss_cold", "cell_slow"), ("ss_cold", "twin_fast"), ("ss_cold", "twin_slow"),
          ("ff_hot", "cell_fast"), ("ff_hot", "cell_slow"), ("ff_hot", "twin_fast"), ("ff_hot", "twin_slow")]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The committed bias cell's figures at each corner, run once."""
    found = {}

    def at(name):
        if name not in found:
            found[name] = figures(schematic(ROOT), name, tmp_path_factory.mktemp(name))
        return found[name]

    return at


@pytest.mark.parametrize("name, group", STARTS)
def test_the_bias_cell_starts_within_the_row(runs, name, group):
    found = runs(name)
    assert found[f"{group}_copy_ua"] > 5.0
    assert found[f"{group}_us"] <= LIMIT_US


def test_a_reference_that_never_starts_fails_the_row(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "pairloom", copy / "pairloom")
    # the library's MIM cells read the LNA's description
    (copy / "lna").mkdir()
    shutil.copy(ROOT / "lna" / "description.toml", copy / "lna" / "description.toml")
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=copy, check=True)
    cells = schematic(copy)
    assert cells != schematic(ROOT)
    found = figures(cells, "ss_cold", tmp_path / "run")
    for group in RAMPS:
        assert found[f"{group}_us"] > LIMIT_US, group
        assert found[f"{group}_copy_ua"] < LEAST * 1e6, group
