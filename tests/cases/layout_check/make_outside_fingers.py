# Generates the layout-check case of a ptap ring with two device fingers drawn outside it (GDS and rules JSON).
#
# The ring's opening is (0, 0)-(10, 6) um. DA has fingers at x = 2 and 8 um inside it, DB at 4 and 6 um, all at
# y = 3 um. By default DA gets two more fingers outside the ring, at x = -5 and 15 um, which leave both
# centroids at x = 5 um, so only the ring rule can see them. With --outside and no values the case passes.

import argparse
import sys
from pathlib import Path

import klayout.db as db

from pairloom.base.tech import sg13g2
from pairloom.checks.layout_check import CentroidRule, LayoutRules, RingRule, rules_to_json

CELL = "outside_fingers"
OPENING = (0, 0, 10_000, 6_000)
RING = 500
ROW = 3_000


def draw(cell: db.Cell, name: str, box):
    layer = sg13g2().layer(name)
    cell.shapes(cell.layout().layer(layer.layer, layer.datatype)).insert(db.Box(*box))


def draw_finger(cell: db.Cell, x: int, drain: str):
    """One transistor with its gate centred on (x, ROW), source S on the left and the drain on the right."""
    draw(cell, "Activ", (x - 400, ROW - 500, x + 400, ROW + 500))
    draw(cell, "GatPoly", (x - 65, ROW - 700, x + 65, ROW + 700))
    for side, net in ((-1, "S"), (1, drain)):
        middle = x + side * 255
        draw(cell, "Cont", (middle - 80, ROW - 80, middle + 80, ROW + 80))
        draw(cell, "Metal1", (middle - 120, ROW - 300, middle + 120, ROW + 300))
        layer = sg13g2().layer("Metal1.text")
        text = db.Text(net, db.Trans(middle, ROW))
        cell.shapes(cell.layout().layer(layer.layer, layer.datatype)).insert(text)


def draw_ring(cell: db.Cell):
    left, bottom, right, top = OPENING
    sides = [(left - RING, bottom - RING, right + RING, bottom), (left - RING, top, right + RING, top + RING),
             (left - RING, bottom, left, top), (right, bottom, right + RING, top)]
    for side in sides:
        draw(cell, "Activ", side)
        draw(cell, "pSD", (side[0] - 30, side[1] - 30, side[2] + 30, side[3] + 30))


def rules() -> LayoutRules:
    return LayoutRules(CELL, rings=(RingRule("core", "ptap", "mos"),),
                       centroids=(CentroidRule("pair", ("DA", "DB"), 5),))


def generate(gds_path, outside_um=(-5, 15)) -> tuple[Path, Path]:
    """Writes the GDS and, beside it, the rules as JSON."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    draw_ring(cell)
    for x, drain in ((2_000, "DA"), (4_000, "DB"), (6_000, "DB"), (8_000, "DA")):
        draw_finger(cell, x, drain)
    for x in outside_um:
        draw_finger(cell, round(x * 1000), "DA")

    gds_path = Path(gds_path)
    layout.write(str(gds_path))
    rules_path = gds_path.with_suffix(".json")
    rules_path.write_text(rules_to_json(rules()))
    return gds_path, rules_path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="ptap ring with device fingers outside it")
    parser.add_argument("gds", help="GDS to write; the rules go beside it as .json")
    parser.add_argument("--outside", nargs="*", type=float, default=[-5, 15],
                        help="x of each extra DA finger, um (default -5 15)")
    arguments = parser.parse_args(argv)
    for path in generate(arguments.gds, arguments.outside):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
