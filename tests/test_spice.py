import pytest

from pairloom.base.spice import SpiceError, logical_lines
from pairloom.cli import main


def test_continuations_are_joined_and_comments_dropped():
    text = "* title\n.subckt a x y\n\nR1 x y\n+ 10\n.ends a\n"
    assert logical_lines(text) == [(2, ".subckt a x y"), (4, "R1 x y 10"), (6, ".ends a")]


def test_comments_kept_on_request():
    assert logical_lines("* note\nR1 x y 10\n", keep_comments=True) == [(1, "* note"), (2, "R1 x y 10")]


@pytest.mark.parametrize("text", ["+ 10\n", "* note\n+ 10\n", "R1 x y\n\n+ 10\n"])
def test_continuation_of_nothing_fails(text):
    with pytest.raises(SpiceError, match="continuation"):
        logical_lines(text, keep_comments=True)


def test_unknown_cell_name_fails(tmp_path, capsys):
    assert main(["build", "--build", str(tmp_path), "--only", "nokit_cell"]) == 1
    assert "no cell named nokit_cell" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()
