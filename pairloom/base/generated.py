"""Blocks of lines that a generator owns inside a hand-written file, between a first and a last marker line."""

from __future__ import annotations

import re


def blocks(text: str, begin: str, end: str) -> list[str]:
    """Every block from a `begin` line to its `end` line, both included."""
    return re.findall(re.escape(begin) + r".*?" + re.escape(end) + r"\n", text, flags=re.DOTALL)


def swap(text: str, begin: str, end: str, block: str) -> str | None:
    """`text` with its one block replaced by `block`, or None when it holds no block or more than one."""
    if len(blocks(text, begin, end)) != 1:
        return None
    return re.sub(re.escape(begin) + r".*?" + re.escape(end) + r"\n", lambda match: block, text, flags=re.DOTALL)
