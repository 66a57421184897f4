"""The sp bench on variants of the described LNA: the pad range's low end, and the 2:1 fault against the step rows."""

import csv
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from lna import board
from pairloom import library

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "ss_fastpass", "ff_slowpass")
S11_ROWS = ("s11_hg", "s11_mg", "s11_lg")
# the pad range that the datasheet states at RFIN (doc/sizing.rst)
PAD_LOW = "86.4 fF"
STEP_WINDOW = (0.7, 2.5)


def variant(folder: Path, old: str, new: str) -> Path:
    """A copy of the project's sp bench set-up whose description has `old` replaced by `new`."""
    text = (ROOT / "lna" / "description.toml").read_text()
    assert text.count(old) == 1, f"the description holds {old!r} {text.count(old)} times"
    description = folder / "description.toml"
    description.write_text(text.replace(old, new))
    for name in ("lna", "models", ".venv"):
        (folder / name).symlink_to(ROOT / name)
    (folder / "signoff").mkdir()
    for name in ("lna.toml", "lna.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    (folder / "benches").mkdir()
    for bench in ("lna_sp.sp", "lna_noise.sp"):
        deck = (ROOT / "benches" / bench).read_text()
        block = board.block_text(description.read_text(), str(description))
        (folder / "benches" / bench).write_text(board.replace_block(deck, block))
    (folder / "build" / "spice").mkdir(parents=True)
    (folder / "build" / "spice" / "lna.spice").write_text(library.lna_cell(description).spice())
    return folder


def simulate(folder: Path) -> dict:
    """Every corner's figures of the sp bench, from signoff sim's values, as {(row, corner): value}."""
    out = folder / "out"
    result = subprocess.run(["signoff", "sim", "signoff/lna.toml", "sp", "--samples", "0", "--out", str(out)],
                            cwd=folder, capture_output=True, text=True, timeout=900,
                            env={**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")})
    values = out / "spec" / "values.csv"
    assert result.returncode in (0, 1) and values.exists(), result.stdout[-2000:] + result.stderr[-2000:]
    with values.open() as stream:
        rows = {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(stream)
                if row["netlist"] == "schematic"}
    missing = [(row, corner) for row in S11_ROWS + ("step_hg_mg", "step_mg_lg") for corner in CORNERS
               if (row, corner) not in rows]
    assert not missing, f"no value for {missing}"
    return rows


@pytest.fixture(scope="module")
def low_pad(tmp_path_factory):
    folder = variant(tmp_path_factory.mktemp("low_pad"), 'rfin = "96.2 fF"', f'rfin = "{PAD_LOW}"')
    return simulate(folder)


@pytest.mark.parametrize("corner", CORNERS)
def test_s11_holds_at_the_low_end_of_the_pad_range(low_pad, corner):
    found = {row: low_pad[(row, corner)] for row in S11_ROWS}
    print(f"RFIN pad {PAD_LOW}, {corner}: " + ", ".join(f"{row} {value:.2f} dB" for row, value in found.items()))
    assert all(value <= -10 for value in found.values()), found


@pytest.fixture(scope="module")
def two_to_one(tmp_path_factory):
    folder = variant(tmp_path_factory.mktemp("two_to_one"), "fingers_m1p = 10", "fingers_m1p = 15")
    return simulate(folder)


@pytest.mark.xfail(strict=True, reason="listed as miss:fault:m1_ratio_steps: with M1' at 15 fingers the steps stay "
                                       "inside their window at every corner (HG over MG-LP at most 2.25 dB, MG-LP "
                                       "over LG at most 1.26 dB), so only the current ratio catches the fault")
def test_a_gain_step_row_catches_the_two_to_one_fault(two_to_one):
    steps = {(row, corner): two_to_one[(row, corner)] for row in ("step_hg_mg", "step_mg_lg") for corner in CORNERS}
    print("M1' at 15 fingers: " + ", ".join(f"{row} {corner} {value:.2f} dB" for (row, corner), value in steps.items()))
    low, high = STEP_WINDOW
    assert any(not low <= value <= high for value in steps.values())
