import re
import tomllib
from pathlib import Path

import pytest

from pairloom import library, mim_bench
from pairloom.base.pcell import PCellRunner
from pairloom.base.units import ParameterError
from pairloom.cells.mim_cells import SteeringCell
from pairloom.mim_bench import BEGIN, END, BenchError

ROOT = Path(__file__).resolve().parent.parent
RUNNER = PCellRunner(ROOT / "build" / "pcells")

CORNERS = """
[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_hot"
process = "ss"
cap = "wcs"
"""


@pytest.fixture(scope="module")
def written():
    return mim_bench.written(RUNNER)


@pytest.fixture(scope="module")
def rows():
    return tomllib.loads(mim_bench.committed_rows())["spec"]


@pytest.fixture(scope="module")
def cells():
    return {cell.name: cell for cell in mim_bench.mim_cells(RUNNER)}


# committed against written

def test_committed_deck_is_the_written_one(written):
    deck, _ = written
    assert mim_bench.DECK.read_text() == deck, "benches/mim_ac.sp is stale; run make commit-views"


def test_committed_rows_are_the_written_ones(written):
    _, text = written
    stale = "the MIM rows of signoff/primitives.toml are stale; run make commit-views"
    assert mim_bench.committed_rows() == text, stale


# rows

def test_every_capacitor_has_a_row_at_each_cap_corner(rows, cells):
    names = {row["name"] for row in rows}
    corners = mim_bench.cap_corners()
    assert sorted(corners) == ["bcs", "typ", "wcs"]
    for name, cell in cells.items():
        for capacitor in cell.array.capacitors:
            key = f"{name}_{capacitor.device.lower()}"
            assert {f"{key}_{cap}" for cap in corners} | {f"{key}_resonance"} <= names, key
    for row in rows:
        if row.get("unit") == "fF":
            assert row["corners"] == corners[row["name"].rsplit("_", 1)[1]], row["name"]


def test_value_rows_bracket_their_nominal_by_two_percent(rows, cells):
    checked = 0
    for row in rows:
        if row.get("unit") != "fF":
            continue
        key, cap = row["name"].rsplit("_", 1)
        cell = next(cell for name, cell in cells.items() if key.startswith(f"{name}_"))
        device = key[len(cell.name) + 1:].upper()
        nominal = cell.array.expected(device, cap).to("fF").magnitude
        assert row["min"] == float(f"{nominal * 0.98:.4g}"), row["name"]
        assert row["max"] == float(f"{nominal * 1.02:.4g}"), row["name"]
        assert row["min"] / nominal == pytest.approx(0.98, abs=5e-4), row["name"]
        assert row["max"] / nominal == pytest.approx(1.02, abs=5e-4), row["name"]
        assert f"within 2 percent of {nominal:.4g} fF at cap {cap}" in row["about"]
        checked += 1
    # one row per capacitor and cap corner: Cex, C1, C2, the decoupling and the steering MIM, in cell and twin
    assert checked == 2 * 5 * 3


def test_resonance_rows_start_at_the_stability_range(rows):
    found = [row for row in rows if row["name"].endswith("_resonance")]
    assert len(found) == 10
    for row in found:
        assert row["min"] == mim_bench.LOWEST_RESONANCE and "max" not in row and row["unit"] == "GHz"


def test_steering_rows_stop_at_the_described_bound(rows, cells):
    bound = library.described("decoupling", "steering_bound", "ohm")
    assert bound == pytest.approx(37.31)
    steering = [row for row in rows if row["unit"] == "ohm"]
    assert [row["cell"] for row in steering] == [name for name, cell in cells.items() if isinstance(cell, SteeringCell)]
    for row in steering:
        assert row["max"] == float(f"{bound:.4g}") and "min" not in row
        assert row["figure"] == f"mim_ac.{row['cell']}_gate_ohm"


def test_a_description_without_the_bound_fails(tmp_path):
    path = tmp_path / "description.toml"
    path.write_text('[decoupling]\nvdd = "40 pF"\n')
    with pytest.raises(ParameterError, match="no decoupling.steering_bound"):
        mim_bench.steering_bound(path)


# cap corners

def test_cap_corners_group_the_specification():
    corners = mim_bench.cap_corners()
    limits = tomllib.loads(mim_bench.LIMITS.read_text())["corner"]
    assert sorted(name for names in corners.values() for name in names) == sorted(entry["name"] for entry in limits)
    assert "tt" in corners["typ"]
    for entry in limits:
        assert entry["name"] in corners[entry.get("cap", "typ")]


def test_cap_corners_of_a_small_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(CORNERS)
    assert mim_bench.cap_corners(path) == {"typ": ["tt"], "wcs": ["ss_hot"]}


@pytest.mark.parametrize("text, words", [
    (None, "No such file"),
    ("[[corner]\nname = ", "limits.toml: "),
    (CORNERS.replace('"wcs"', '"nokit"'), "corner 'ss_hot' has cap 'nokit'"),
    (CORNERS.replace('name = "tt"', ""), "corner None has cap 'typ'"),
    ("kit = \"ihp-sg13g2\"\n", "no corner"),
])
def test_bad_limits_raise(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=re.escape(words)):
        mim_bench.cap_corners(path)


# the block of rows

def block(body: str) -> str:
    return f"{BEGIN}\n{body}\n{END}\n"


@pytest.mark.parametrize("text, count", [
    ("[[spec]]\nname = \"other\"\n", 0),
    (BEGIN + "\n", 0),
    (block("# one") + "\n" + block("# two"), 2),
])
def test_committed_rows_need_exactly_one_block(tmp_path, text, count):
    path = tmp_path / "primitives.toml"
    path.write_text(text)
    with pytest.raises(BenchError, match=f"{count} blocks of MIM rows, not one"):
        mim_bench.committed_rows(path)


def test_committed_rows_of_a_missing_file_fail(tmp_path):
    with pytest.raises(BenchError, match="nokit.toml"):
        mim_bench.committed_rows(tmp_path / "nokit.toml")


def test_replace_rows_round_trip(tmp_path):
    text = mim_bench.CONFIG.read_text()
    old = mim_bench.committed_rows()
    assert mim_bench.replace_rows(text, old) == text

    new = block("# a row\\1 with a backslash")
    replaced = mim_bench.replace_rows(text, new)
    assert replaced == text.replace(old, new)
    path = tmp_path / "primitives.toml"
    path.write_text(replaced)
    assert mim_bench.committed_rows(path) == new
    assert mim_bench.replace_rows(replaced, old) == text


@pytest.mark.parametrize("text", ["", block("# one") + block("# two")])
def test_replace_rows_needs_exactly_one_block(text):
    with pytest.raises(BenchError, match="one block of MIM rows"):
        mim_bench.replace_rows(text, block("# new"))
