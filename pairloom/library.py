"""The cells that the build writes and signoff/primitives.toml signs off."""

from __future__ import annotations

from .cells import GmCell, GmTwin
from .pair import RatioedPair
from .pcell import PCellRunner


def m1_pair() -> RatioedPair:
    """M1 (30 fingers) and M1' (10 fingers) of 1.4/0.13 um."""
    return RatioedPair(name="gm_pair", fingers_a=30, ratio=3, finger_width="1.4 um", length="0.13 um",
                       device_a="M1", device_b="M1P", drain_a="D1", drain_b="D1P")


def cells(runner: PCellRunner | None = None) -> list:
    pair = m1_pair()
    return [GmCell(name="gm_cell", pair=pair), GmTwin(name="gm_twin", pair=pair, runner=runner)]
