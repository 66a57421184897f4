"""Reading SPICE text: logical lines with continuations joined."""

from __future__ import annotations


class SpiceError(ValueError):
    pass


def logical_lines(text: str, keep_comments: bool = False) -> list[tuple[int, str]]:
    """Lines with SPICE continuations joined, each with the number of its first physical line.

    Blank and comment lines are dropped unless `keep_comments`; a continuation must follow a line of SPICE.
    """
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines or not lines[-1][1] or lines[-1][1].startswith("*"):
                raise SpiceError(f"line {number}: continuation with no line to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        elif keep_comments or (line and not line.startswith("*")):
            lines.append((number, line))
    return lines
