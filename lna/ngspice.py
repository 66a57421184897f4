"""ngspice in batch mode, one run folder and one thread a run."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pairloom.base.tech import kit_path

# Lines such as "gain = 9.1" that a deck echoes; anything else on stdout is ignored.
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ERRORS = re.compile(r"^(Error|ERROR|.*\berror\b:|.*Fatal|.*singular matrix|.*Timestep too small|.*doAnalyses)",
                    re.MULTILINE)
# A failed run is reported, not retried; a sweep that needs longer is broken.
TIMEOUT = 600


class SpiceError(RuntimeError):
    pass


def workers() -> int:
    """Runs at once: PAIRLOOM_JOBS, or the cores that this process may use."""
    value = os.environ.get("PAIRLOOM_JOBS")
    if value:
        return max(1, int(value))
    return max(1, len(os.sched_getaffinity(0)))


def run_log(deck: str, folder: Path | None = None) -> str:
    """Run one deck and return what ngspice printed, or raise SpiceError."""
    return _run(deck, folder)[1]


def run(deck: str, folder: Path | None = None, expect=()) -> dict:
    """Run one deck and return every "name = number" it printed.

    The deck must hold its title line and its own .control block with `set num_threads=1`. A non-zero exit,
    an error line, a figure that is not a number, or a missing name from `expect` raises SpiceError.
    """
    figures = {}
    stdout = _run(deck, folder)[1]
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"{name} = {text} is not a number") from None
        if value != value:
            raise SpiceError(f"{name} is NaN")
        figures[name] = value
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return figures


def _run(deck: str, folder: Path | None) -> tuple[Path, str]:
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    if "num_threads=1" not in deck:
        raise SpiceError("the deck must set num_threads=1")
    own = folder is None
    folder = Path(tempfile.mkdtemp(prefix="lna-spice-")) if own else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_path()
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {TIMEOUT} s in {folder}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    problem = ERRORS.search(result.stdout + "\n" + result.stderr)
    if result.returncode != 0 or problem:
        where = problem.group(0) if problem else f"exit {result.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {where}")
    if own:
        shutil.rmtree(folder, ignore_errors=True)
    return folder, result.stdout


def run_many(decks: dict, folder: Path | None = None, expect=(), logs: bool = False) -> dict:
    """Run {key: deck} in parallel, each in its own folder, and return {key: figures}, or {key: log}."""
    base = Path(folder) if folder is not None else None

    def one(item):
        key, deck = item
        where = base / re.sub(r"[^\w.-]", "_", str(key)) if base is not None else None
        return key, run_log(deck, where) if logs else run(deck, where, expect)

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        return dict(pool.map(one, decks.items()))
