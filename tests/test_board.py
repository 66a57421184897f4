from pathlib import Path

import pytest

from lna import board
from lna.board import BEGIN, END
from lna.rfin_load import LoadError

CASES = Path(__file__).parent / "cases" / "board"
ROOT = Path(__file__).resolve().parent.parent


def test_the_values_follow_the_description():
    lines = board.described_block(CASES / "complete.toml").splitlines()
    assert lines[0] == BEGIN and lines[-1] == END
    assert "Cpad_in rfin 0 96.2f" in lines
    assert "Lg lg_a lg_b 16.97n" in lines
    assert "Rlg lg_b rfin 6.5" in lines
    assert "Cblock p1 lg_a 47p" in lines
    assert "Cpad_out rfout 0 120f" in lines


@pytest.mark.parametrize("case, message", [("no_rfout.toml", "no pads.rfout"),
                                           ("garbled_rfout.toml", "pads.rfout: can't read"),
                                           ("rfout_in_henry.toml", "pads.rfout"),
                                           ("absent.toml", "absent.toml")])
def test_a_missing_or_garbled_description_fails(case, message):
    with pytest.raises(LoadError, match=message):
        board.described_block(CASES / case)


def test_both_benches_are_rewritten_and_a_bench_without_the_block_fails(tmp_path, capsys):
    benches = []
    for name in ("lna_sp.sp", "lna_noise.sp"):
        bench = tmp_path / name
        bench.write_text((ROOT / "benches" / name).read_text())
        benches.append(bench)
    arguments = ["--description", str(CASES / "complete.toml")]
    assert board.main(arguments + [item for bench in benches for item in ("--bench", str(bench))]) == 0
    assert all("Cpad_out rfout 0 120f" in bench.read_text() for bench in benches)
    bare = tmp_path / "bare.sp"
    bare.write_text("* a deck without the block\n.end\n")
    assert board.main(arguments + ["--bench", str(bare)]) == 1
    assert "one block of the board's parts" in capsys.readouterr().err
    assert board.main(arguments + ["--bench", str(tmp_path / "absent.sp")]) == 1
