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
