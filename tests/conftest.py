import os

import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell's views, built once into a fresh folder."""
    from pairloom import library
    from pairloom.base.pcell import PCellRunner
    from pairloom.base.writers import write_views

    out = tmp_path_factory.mktemp("build")
    runner = PCellRunner(out / "pcells")
    return {cell.name: (cell, write_views(cell, out)) for cell in library.cells(runner)}
