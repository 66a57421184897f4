PART = "part"


def cells():
    from ..library import CELLS
    from ..high import cell

    return CELLS + [cell.CELL]
