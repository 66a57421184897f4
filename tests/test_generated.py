import pytest

from pairloom.base import generated

BEGIN, END = "# rows, written by a tool", "# end of rows"
BLOCK = f"{BEGIN}\nold\n{END}\n"


def test_one_block_is_found_and_swapped():
    text = f"head\n{BLOCK}tail\n"
    assert generated.blocks(text, BEGIN, END) == [BLOCK]
    assert generated.swap(text, BEGIN, END, f"{BEGIN}\nnew\n{END}\n") == f"head\n{BEGIN}\nnew\n{END}\ntail\n"


@pytest.mark.parametrize("text", ["head\n", f"{BLOCK}{BLOCK}", f"{BEGIN}\nno end\n", f"{END}\n{BEGIN}\n"])
def test_no_block_or_two_are_not_swapped(text):
    assert generated.swap(text, BEGIN, END, BLOCK) is None


class RowsError(ValueError):
    pass


def test_the_committed_block_is_read_from_its_file(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text(f"head\n{BLOCK}tail\n")
    assert generated.committed(path, BEGIN, END, "rows", RowsError) == BLOCK


@pytest.mark.parametrize("text, count", [("head\n", 0), (f"{BLOCK}{BLOCK}", 2)])
def test_a_file_without_one_block_fails(tmp_path, text, count):
    path = tmp_path / "rows.toml"
    path.write_text(text)
    with pytest.raises(RowsError, match=f"{count} blocks of rows, not one"):
        generated.committed(path, BEGIN, END, "rows", RowsError)
    with pytest.raises(RowsError, match="the file must hold one block of rows"):
        generated.replace(text, BEGIN, END, BLOCK, "rows", RowsError)


def test_a_missing_file_fails_with_its_name(tmp_path):
    with pytest.raises(RowsError, match="nokit.toml"):
        generated.committed(tmp_path / "nokit.toml", BEGIN, END, "rows", RowsError)
