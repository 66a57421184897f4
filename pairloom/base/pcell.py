"""Kit PCells drawn by KLayout in batch mode, many in one process, cached in build/."""

from __future__ import annotations

import hashlib
import json
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .tech import KitError, klayout_path

LIBRARY = "SG13_dev"

SCRIPT = r'''
import json
import sys
import pya

requests = json.load(open(REQUESTS))
failed = []
for request in requests:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    library = pya.Library.library_by_name(request["library"], "sg13g2")
    if library is None or library.layout().pcell_declaration(request["pcell"]) is None:
        failed.append(f"{request['library']}.{request['pcell']}: no such PCell")
        continue
    variant = layout.create_cell(request["pcell"], request["library"], request["params"])
    if variant is None or variant.bbox().empty():
        failed.append(f"{request['library']}.{request['pcell']} {request['params']}: empty cell")
        continue
    top = layout.create_cell(request["cell"])
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(request["path"], options)
if failed:
    print("PCELL FAILED: " + "; ".join(failed))
    sys.exit(3)
'''


class PCellError(RuntimeError):
    pass


@dataclass(frozen=True)
class PCellRequest:
    pcell: str
    params: tuple  # sorted (name, string value) pairs
    library: str = LIBRARY

    @classmethod
    def make(cls, pcell: str, library: str = LIBRARY, **params) -> "PCellRequest":
        for name, value in params.items():
            if not isinstance(value, (str, int)) or isinstance(value, bool):
                raise PCellError(f"PCell {pcell}: parameter {name} must be a string such as '1.4u' "
                                 f"or a whole number, not {value!r}")
        return cls(pcell, tuple(sorted(params.items())), library)

    @property
    def key(self) -> str:
        text = json.dumps([self.library, self.pcell, self.params])
        return f"{self.pcell}_{hashlib.sha256(text.encode()).hexdigest()[:12]}"


class PCellRunner:
    def __init__(self, cache: Path | str = "build/pcells", klayout: str = "klayout", timeout: float = 600):
        self.cache = Path(cache)
        self.klayout = klayout
        self.timeout = timeout

    def path(self, request: PCellRequest) -> Path:
        return self.cache / f"{request.key}.gds"

    def run(self, requests: list[PCellRequest]) -> dict:
        """GDS file of each request, drawing only those not in the cache."""
        kit = klayout_path()
        if shutil.which(self.klayout) is None:
            raise PCellError(f"klayout ({self.klayout}) is not on PATH")
        self.cache.mkdir(parents=True, exist_ok=True)
        missing = [request for request in dict.fromkeys(requests) if not self.path(request).is_file()]
        if missing:
            self._draw(missing, kit)
        return {request: self.path(request) for request in requests}

    def load(self, requests: list[PCellRequest]) -> list:
        """Each request's cell as a klayout.db Layout, in order."""
        import klayout.db as db

        files = self.run(requests)
        layouts = []
        for request in requests:
            layout = db.Layout()
            layout.read(str(files[request]))
            layouts.append(layout)
        return layouts

    def _draw(self, requests: list[PCellRequest], kit: Path):
        with tempfile.TemporaryDirectory(dir=self.cache) as work:
            work = Path(work)
            jobs = [{"library": r.library, "pcell": r.pcell, "params": dict(r.params), "cell": r.key,
                     "path": str(work / f"{r.key}.gds")} for r in requests]
            (work / "requests.json").write_text(json.dumps(jobs, indent=1))
            script = work / "draw.py"
            script.write_text(f"REQUESTS = {str(work / 'requests.json')!r}\n" + SCRIPT)
            environment = dict(os.environ, KLAYOUT_PATH=str(kit))
            try:
                result = subprocess.run([self.klayout, "-zz", "-r", str(script)], env=environment,
                                        capture_output=True, text=True, timeout=self.timeout)
            except subprocess.TimeoutExpired:
                raise PCellError(f"klayout did not finish {len(requests)} PCells in {self.timeout} s") from None
            output = (result.stdout + result.stderr).strip()
            if result.returncode != 0:
                raise PCellError(f"klayout failed (exit {result.returncode}) drawing PCells: {output[-2000:]}")
            for job in jobs:
                drawn = Path(job["path"])
                if not drawn.is_file() or drawn.stat().st_size == 0:
                    raise PCellError(f"klayout wrote no {job['pcell']} for {job['params']}: {output[-2000:]}")
            for job in jobs:
                os.replace(job["path"], self.cache / Path(job["path"]).name)

