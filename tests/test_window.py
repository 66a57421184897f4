import tomllib
from pathlib import Path

import pytest

from lna import bias, description, sizing, window
from lna.device_data import committed
from lna.window import Window, WindowError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def found():
    return window.windows()


def test_committed_rows_are_the_windows(found):
    assert window.committed_rows() == window.rows_text(found)


def test_committed_table_is_the_windows(found):
    assert (ROOT / "doc" / "bias_window.inc").read_text() == window.table_text(found)


def test_the_sizing_predicts_the_copy_inside_every_window(found):
    for item in found:
        assert item.least < item.predicted, item.corner
        assert item.predicted_supply_rows < item.most, item.corner


def test_rows_round_inwards():
    item = Window("tt", least=10.3412e-6, most=18.0788e-6, predicted=14e-6, predicted_supply_rows=14e-6)
    assert item.least_row == pytest.approx(10.35)
    assert item.most_row == pytest.approx(18.07)
    exact = Window("tt", least=10.34e-6, most=18.07e-6, predicted=14e-6, predicted_supply_rows=14e-6)
    assert exact.least_row == pytest.approx(10.34)
    assert exact.most_row == pytest.approx(18.07)


def test_window_edges_hold_their_rows():
    """Just inside each edge the model meets the row, just outside it misses."""
    loaded = description.load()
    data = committed()
    law = bias.law(loaded.law)
    bounds = sizing.limits()
    corner = next(item for item in window.corners() if item.name == "ss_hot")
    edges = window.window(loaded, corner, data, law, bounds)
    copy = window.CopyCurrent(data, law, loaded.design_current)
    gain = lambda current: sizing.predict(loaded.values, copy, current, corner, data).s21["mg"]
    assert gain(edges.least * 1.001) > bounds["s21_mg"][0] > gain(edges.least * 0.999)

    def over(current):
        currents = sizing.supply_currents(loaded.values, copy, current, corner, data)
        return max(currents["mg"] * 1e3 - bounds["idd_mg"][1], currents["hg"] * 1e3 - bounds["idd_hg"][1])

    assert over(edges.most * 0.999) < 0 < over(edges.most * 1.001)


def test_a_limit_out_of_reach_raises():
    loaded = description.load()
    bounds = dict(sizing.limits())
    bounds["s21_mg"] = (40.0, None)
    corner = next(item for item in window.corners() if item.name == "tt")
    with pytest.raises(WindowError, match="MG-LP gain does not reach"):
        window.window(loaded, corner, committed(), bias.law(loaded.law), bounds)


def test_an_empty_window_raises():
    bounds = dict(sizing.limits())
    bounds["idd_mg"] = (None, 0.40)
    with pytest.raises(WindowError, match="no current a finger holds both"):
        window.windows(bounds=bounds)


@pytest.mark.parametrize("text", ["", "# nothing here\n", window.BEGIN + "\n" + window.END + "\n" +
                                  window.BEGIN + "\n" + window.END + "\n"])
def test_configuration_without_one_block_fails(tmp_path, text):
    path = tmp_path / "primitives.toml"
    path.write_text(text)
    with pytest.raises(WindowError, match="blocks of window rows"):
        window.committed_rows(path)
    with pytest.raises(WindowError):
        window.replace_rows(text, "rows\n")


def test_primitives_carry_the_specifications_corners():
    spec = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())["corner"]
    primitives = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["corner"]
    assert primitives == spec


def test_the_greatest_current_takes_the_row_that_binds_first():
    """The window ends where the first current row is met, whichever row that is."""
    loaded = description.load()
    data = committed()
    law = bias.law(loaded.law)
    corner = next(item for item in window.corners() if item.name == "ff_hot")
    binding = []
    for hg_limit in (0.75, 0.68):
        bounds = {**sizing.limits(), "idd_hg": (None, hg_limit)}
        mg_alone = window.window(loaded, corner, data, law, {**bounds, "idd_hg": (None, 10.0)}).most
        hg_alone = window.window(loaded, corner, data, law, {**bounds, "idd_mg": (None, 10.0)}).most
        both = window.window(loaded, corner, data, law, bounds).most
        assert both == pytest.approx(min(mg_alone, hg_alone), rel=1e-6)
        binding.append("mg" if mg_alone < hg_alone else "hg")
    assert binding == ["mg", "hg"]
