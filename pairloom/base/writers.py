"""Writes a primitive's views into build/, each file whole or not at all."""

from __future__ import annotations

import os
import tempfile
from pathlib import Path

import klayout.db as db


def atomic_write(path: Path, data: bytes):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "wb") as stream:
            stream.write(data)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def gds_bytes(layout: db.Layout, cell: db.Cell) -> bytes:
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "pairloom"
    options.select_cell(cell.cell_index())
    with tempfile.TemporaryDirectory() as work:
        path = Path(work) / "cell.gds"
        layout.write(str(path), options)
        return path.read_bytes()


def write_views(primitive, build: Path | str = "build") -> dict:
    """SPICE, GDS and LEF of one primitive; all three are made before any is written."""
    build = Path(build)
    layout, cell = primitive.layout()
    views = {
        build / "spice" / f"{primitive.name}.spice": primitive.spice().encode(),
        build / "gds" / f"{primitive.name}.gds": gds_bytes(layout, cell),
        build / "lef" / f"{primitive.name}.lef": primitive.lef().encode(),
    }
    for path, data in views.items():
        atomic_write(path, data)
    return {path.suffix[1:]: path for path in views}
