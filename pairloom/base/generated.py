"""Blocks of lines that a generator owns inside a hand-written file, between a first and a last marker line."""

from __future__ import annotations

import re
from pathlib import Path


def blocks(text: str, begin: str, end: str) -> list[str]:
    """Every block from a `begin` line to its `end` line, both included."""
    return re.findall(re.escape(begin) + r".*?" + re.escape(end) + r"\n", text, flags=re.DOTALL)


def swap(text: str, begin: str, end: str, block: str) -> str | None:
    """`text` with its one block replaced by `block`, or None when it holds no block or more than one."""
    if len(blocks(text, begin, end)) != 1:
        return None
    return re.sub(re.escape(begin) + r".*?" + re.escape(end) + r"\n", lambda match: block, text, flags=re.DOTALL)


def committed(path, begin: str, end: str, what: str, error: type[Exception]) -> str:
    """The one block of `what` in the file at `path`; `error` where it can't be read or holds none or more."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise error(f"{path}: {problem.strerror or problem}") from None
    found = blocks(text, begin, end)
    if len(found) != 1:
        raise error(f"{path}: {len(found)} blocks of {what}, not one")
    return found[0]


def replace(text: str, begin: str, end: str, block: str, what: str, error: type[Exception],
            holder: str = "file") -> str:
    """`text` with its one block of `what` replaced by `block`; `error` where it holds none or more."""
    replaced = swap(text, begin, end, block)
    if replaced is None:
        raise error(f"the {holder} must hold one block of {what} to replace")
    return replaced


def rewrite(path, begin: str, end: str, block: str, what: str, error: type[Exception], holder: str = "file"):
    """The file at `path` with its one block of `what` replaced by `block`, written in place."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise error(f"{path}: {problem.strerror or problem}") from None
    Path(path).write_text(replace(text, begin, end, block, what, error, holder))
