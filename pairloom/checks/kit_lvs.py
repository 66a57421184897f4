"""The kit's own KLayout LVS on the deck form of a cell's schematic, standing in where signoff's LVS can't run."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..base import spice
from ..base.tech import KitError, kit_path

TIMEOUT = 300.0
MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"
OUTCOME = re.compile(r"Comparison mode: [^|]*?\.(?=\s*\|)")
MOS_NODES = 4
ISOLBOX = "isolbox"
ISOLBOX_NODES = 3
FLOAT_PREFIX = "NBL_FLOAT"
DEVICE_STATUS = {"MatchWithWarning": "paired, but the parameters differ"}


class DeckFormError(ValueError):
    """The schematic can't be put in the deck form: a line is garbled or a name is unknown or taken."""


class KitLvsError(RuntimeError):
    """The kit's LVS did not give an outcome: a tool, file or report is missing, unreadable or timed out."""


@dataclass(frozen=True)
class Change:
    subject: str
    action: str
    reason: str

    def __str__(self):
        return f"{self.subject}: {self.action}, because {self.reason}"


@dataclass(frozen=True)
class DeckForm:
    cell: str
    text: str
    changes: tuple[Change, ...]


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, ...]
    model: str
    parameters: tuple[str, ...]

    def line(self) -> str:
        return " ".join((self.name, *self.nodes, self.model, *self.parameters))


@dataclass
class KitResult:
    cell: str
    matched: bool
    outcome: list[str]
    unmatched: list[str]
    deck: DeckForm
    run_dir: Path
    deck_path: Path


# kit's element letters

def kit_prefixes(globals_deck: Path | None = None) -> dict[str, str]:
    """Element letter of every kit device, by lower-case model name, from the PREFIX_MAP of the kit's LVS deck."""
    path = globals_deck or lvs_folder() / "rule_decks" / "globals.lvs"
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitError(f"the kit's LVS globals can't be read: {error}") from None
    block = re.search(r"PREFIX_MAP\s*=\s*\{(.*?)\}", text, re.S)
    if not block:
        raise KitError(f"{path} holds no PREFIX_MAP")
    prefixes = {model.lower(): letter.upper()
                for model, letter in re.findall(r"'([^']+)'\s*=>\s*'([A-Za-z])'", block.group(1))}
    if not prefixes:
        raise KitError(f"the PREFIX_MAP in {path} names no device")
    return prefixes


def lvs_folder() -> Path:
    return kit_path() / "libs.tech" / "klayout" / "tech" / "lvs"


# deck form

def parse_device(line: str, where: str) -> Device:
    tokens = line.split()
    parameters = []
    while tokens and "=" in tokens[-1]:
        parameters.insert(0, tokens.pop())
    if any("=" in token for token in tokens):
        raise DeckFormError(f"{where}: parameters and nodes are interleaved in {line!r}")
    if len(tokens) < 4:
        raise DeckFormError(f"{where}: {line!r} is not a device line (name, two nodes or more, model)")
    name, *nodes, model = tokens
    return Device(name, tuple(nodes), model, tuple(parameters))


def logical_lines(text: str) -> list[tuple[int, str]]:
    try:
        return spice.logical_lines(text, keep_comments=True)
    except spice.SpiceError as error:
        raise DeckFormError(str(error)) from None


def deck_form(spice: str, dummies: list[str] | tuple[str, ...] = (),
              prefixes: dict[str, str] | None = None) -> DeckForm:
    """The schematic as the kit's LVS must read it, with every change listed.

    Devices called as subcircuits (X lines) are written with the kit's element letter, each `dummies` line is
    added, and the nBuLay terminal of each isolbox goes to a net of its own.
    """
    prefixes = kit_prefixes() if prefixes is None else prefixes
    comments: list[str] = []
    ports: list[str] | None = None
    cell = None
    devices: list[Device] = []
    notes: list[str] = []
    ended = False
    trailer: list[str] = []

    # read the one subcircuit
    for number, line in logical_lines(spice):
        if not line:
            continue
        if line.startswith("*"):
            (trailer if ended else notes if cell is not None else comments).append(line)
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            if cell is not None:
                raise DeckFormError(f"line {number}: a second .subckt; the deck form takes one cell")
            tokens = line.split()
            if len(tokens) < 2 or any("=" in token for token in tokens[2:]):
                raise DeckFormError(f"line {number}: {line!r} is not a .subckt line with ports")
            cell, ports = tokens[1], tokens[2:]
        elif word == ".ends":
            if cell is None or ended:
                raise DeckFormError(f"line {number}: .ends with no open .subckt")
            if len(line.split()) > 1 and line.split()[1] != cell:
                raise DeckFormError(f"line {number}: .ends {line.split()[1]} closes .subckt {cell}")
            ended = True
        elif word == ".end" and ended:
            trailer.append(line)
        elif word.startswith("."):
            raise DeckFormError(f"line {number}: {line.split()[0]} is not taken in the deck form")
        elif cell is None or ended:
            raise DeckFormError(f"line {number}: device line outside the .subckt")
        else:
            devices.append(parse_device(line, f"line {number}"))
    if cell is None:
        raise DeckFormError("no .subckt in the schematic")
    if not ended:
        raise DeckFormError(f".subckt {cell} is never closed by .ends")
    if not devices:
        raise DeckFormError(f".subckt {cell} holds no device")

    nets = {port.upper() for port in ports} | {node.upper() for device in devices for node in device.nodes}
    changes: list[Change] = []

    # kit element letters
    written = [kit_device(device, prefixes, changes) for device in devices]

    # isolbox nBuLay terminal
    isolboxes = [device for device in written if device.model.lower() == ISOLBOX]
    for index, device in enumerate(written):
        if device.model.lower() != ISOLBOX:
            continue
        float_net = FLOAT_PREFIX if len(isolboxes) == 1 else f"{FLOAT_PREFIX}_{device.name[1:]}"
        if float_net.upper() in nets:
            raise DeckFormError(f"net {float_net} is already in {cell}; it can't stand for the floating nBuLay")
        nets.add(float_net.upper())
        old = device.nodes[1]
        written[index] = Device(device.name, (device.nodes[0], float_net, *device.nodes[2:]), device.model,
                                device.parameters)
        changes.append(Change(device.name, f"terminal I (nBuLay) moved from {old} to {float_net}",
                              "the kit's deck ties the isolbox's I terminal to nBuLay and never nBuLay to NWell, "
                              "so it extracts that terminal on a net of its own"))

    # shorted dummies
    for line in dummies:
        dummy = kit_device(parse_device(line.strip(), "dummy"), prefixes, [])
        if dummy.name[0].upper() != "M" or len(dummy.nodes) != MOS_NODES:
            raise DeckFormError(f"dummy {line!r} is not a four-terminal MOS line")
        drain, gate, source, _ = (node.upper() for node in dummy.nodes)
        if not drain == gate == source:
            raise DeckFormError(f"dummy {line!r} is not shorted: drain, gate and source must be one net")
        if drain not in nets:
            raise DeckFormError(f"dummy {line!r} sits on {dummy.nodes[0]}, which is no net of {cell}")
        written.append(dummy)
        changes.append(Change(dummy.name, f"added as {dummy.line()}",
                              "the kit's compare keeps shorted dummy devices, where netgen drops them"))

    names = [device.name.upper() for device in written]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DeckFormError(f"device names {', '.join(repeated)} appear more than once in the deck form")

    text = [f"* {cell} in the deck form of the kit's KLayout LVS, written by pairloom.checks.kit_lvs",
            *comments, f".subckt {cell} {' '.join(ports)}".rstrip(), *(device.line() for device in written),
            *notes, f".ends {cell}", *trailer, ""]
    return DeckForm(cell, "\n".join(text), tuple(changes))


def kit_device(device: Device, prefixes: dict[str, str], changes: list[Change]) -> Device:
    """The device with the kit's element letter; an X call of a kit device is rewritten and listed."""
    letter = device.name[0].upper()
    kit_letter = prefixes.get(device.model.lower())
    if kit_letter is None:
        raise DeckFormError(f"{device.name} uses {device.model}, which is not a device of the kit")
    if letter == "X":
        if len(device.name) < 2:
            raise DeckFormError(f"{device.name} is not an instance name")
        written = Device(kit_letter + device.name[1:], device.nodes, device.model, device.parameters)
        changes.append(Change(device.name, f"written as {written.name}",
                              f"the kit's reader takes an X line for a call of an undefined subcircuit, "
                              f"and makes {device.model} devices only of {kit_letter} lines"))
        device = written
    elif letter != kit_letter:
        raise DeckFormError(f"{device.name}: a {device.model} must be an X call or the kit's {kit_letter} line")
    if kit_letter == "M" and len(device.nodes) != MOS_NODES:
        raise DeckFormError(f"{device.name} has {len(device.nodes)} nodes; a {device.model} has {MOS_NODES}")
    if device.model.lower() == ISOLBOX and len(device.nodes) != ISOLBOX_NODES:
        raise DeckFormError(f"{device.name} has {len(device.nodes)} nodes; an isolbox has {ISOLBOX_NODES}")
    return device


# kit run

def kit_outputs(gds: Path, run_dir: Path) -> dict[str, Path]:
    """Where the kit's run_lvs.py writes, named after the layout file as it names them."""
    base = gds.name.split(".")[0]
    return {"lvsdb": run_dir / f"{base}.lvsdb", "log": run_dir / f"{base}.log",
            "extracted": run_dir / f"{base}_extracted.cir"}


def run_kit_lvs(gds: Path | str, schematic: Path | str, cell: str, dummies: list[str] | tuple[str, ...] = (),
                run_dir: Path | str | None = None, timeout: float = TIMEOUT) -> KitResult:
    gds, schematic = Path(gds), Path(schematic)
    run_dir = Path(run_dir) if run_dir is not None else Path("build") / "kit_lvs" / cell

    # inputs and tools
    for label, path in (("GDS", gds), ("schematic", schematic)):
        if not path.is_file():
            raise KitLvsError(f"{label} {path} is not a file")
    try:
        script = lvs_folder() / "run_lvs.py"
        prefixes = kit_prefixes()
    except KitError as error:
        raise KitLvsError(str(error)) from None
    if not script.is_file():
        raise KitLvsError(f"the kit's LVS script {script} is missing")
    if shutil.which("klayout") is None:
        raise KitLvsError("klayout is not on PATH")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    if shutil.which(python) is None:
        raise KitLvsError(f"Python {python} (PYTHON_EXE) is not an executable")

    # deck form
    try:
        deck = deck_form(schematic.read_text(), dummies, prefixes)
    except (OSError, UnicodeDecodeError) as error:
        raise KitLvsError(f"schematic {schematic} can't be read: {error}") from None
    except DeckFormError as error:
        raise KitLvsError(f"schematic {schematic}: {error}") from None
    if deck.cell != cell:
        raise KitLvsError(f"schematic {schematic} holds .subckt {deck.cell}, not {cell}")
    run_dir.mkdir(parents=True, exist_ok=True)
    outputs = kit_outputs(gds, run_dir)
    deck_path = run_dir / f"{cell}_deck_form.spice"
    for stale in (*outputs.values(), deck_path):
        stale.unlink(missing_ok=True)
    deck_path.write_text(deck.text)

    # the kit's script in a session of its own, so that a time-out ends klayout too
    command = [python, str(script), f"--layout={gds.resolve()}", f"--netlist={deck_path.resolve()}",
               f"--topcell={cell}", f"--run_dir={run_dir.resolve()}", "--run_mode=flat"]
    process = subprocess.Popen(command, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True, env={**os.environ, "NO_COLOR": "1"})
    try:
        printed, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise KitLvsError(f"the kit's LVS ran past the time-out of {timeout:g} s") from None
    (run_dir / "kit_output.txt").write_text(printed)
    if process.returncode != 0:
        tail = "\n".join(printed.splitlines()[-8:])
        raise KitLvsError(f"the kit's LVS exited with {process.returncode}:\n{tail}")

    # the kit's outcome
    try:
        log = outputs["log"].read_text()
    except OSError as error:
        raise KitLvsError(f"the kit's log can't be read: {error}") from None
    matched, outcome = read_outcome(log, printed)
    unmatched = cross_reference(outputs["lvsdb"])
    if matched and unmatched:
        raise KitLvsError("the kit reports a match, but its cross-reference lists " + "; ".join(unmatched))
    return KitResult(cell, matched, outcome, unmatched, deck, run_dir, deck_path)


def read_outcome(log: str, printed: str) -> tuple[bool, list[str]]:
    """Whether the kit says the netlists match, from its layout log and its printed summary, which must agree."""
    log_lines = [line.split(" : ", 1)[-1].strip() for line in log.splitlines()
                 if MATCH_LINE in line or MISMATCH_LINE in line]
    summary = OUTCOME.findall(printed)
    says_match = any(MATCH_LINE in line for line in log_lines)
    says_mismatch = any(MISMATCH_LINE in line for line in log_lines)
    if says_match == says_mismatch:
        raise KitLvsError(f"the kit's log gives no single outcome: {log_lines or 'no outcome line'}")
    if len(summary) != 1 or ("PASS" in summary[0]) != says_match:
        raise KitLvsError(f"the kit's summary {summary or '(missing)'} disagrees with its log {log_lines}")
    return says_match, summary + log_lines


# cross-reference

def cross_reference(lvsdb: Path) -> list[str]:
    """Every circuit, device, net and pin pair of the kit's cross-reference that is not a plain match."""
    report = db.LayoutVsSchematic()
    try:
        if not lvsdb.is_file():
            raise OSError(f"{lvsdb} is missing")
        report.read(str(lvsdb))
        xref = report.xref()
    except (OSError, RuntimeError) as error:
        raise KitLvsError(f"the kit's report can't be read: {error}") from None
    if xref is None or report.netlist() is None:
        raise KitLvsError(f"the kit's report {lvsdb} holds no cross-reference")

    pairs = list(xref.each_circuit_pair())
    if not pairs:
        raise KitLvsError(f"the kit's report {lvsdb} pairs no circuit")

    match = db.NetlistCrossReference.Match
    unmatched = []
    for circuits in pairs:
        layout, schematic = circuits.first(), circuits.second()
        if layout is None or schematic is None:
            present = layout or schematic
            side, other = ("layout", "schematic") if layout else ("schematic", "layout")
            unmatched.append(f"circuit {present.name} ({side}) has no {other} counterpart")
            continue
        if circuits.status() != match:
            unmatched.append(f"circuit {layout.name}: {circuits.status()}")
        for pair in xref.each_device_pair(circuits):
            if pair.status() != match:
                unmatched.append(f"device {pair_names(pair)}: {status(pair, DEVICE_STATUS)}, "
                                 f"layout {describe(pair.first())}, schematic {describe(pair.second())}")
        for kind, pairs in (("net", xref.each_net_pair(circuits)), ("pin", xref.each_pin_pair(circuits)),
                            ("subcircuit", xref.each_subcircuit_pair(circuits))):
            for pair in pairs:
                if pair.status() != match:
                    unmatched.append(f"{kind} {pair_names(pair)}: {status(pair)}")
    return unmatched


def status(pair, words: dict[str, str] | None = None) -> str:
    if pair.first() is None or pair.second() is None:
        return "no counterpart"
    return (words or {}).get(str(pair.status()), str(pair.status()))


def pair_names(pair) -> str:
    first, second = pair.first(), pair.second()
    names = [item.expanded_name() if item is not None else "none" for item in (first, second)]
    return names[0] if names[0] == names[1] else f"{names[0]} (layout) / {names[1]} (schematic)"


def describe(device) -> str:
    if device is None:
        return "none"
    definitions = device.device_class().parameter_definitions()
    values = " ".join(f"{definition.name}={device.parameter(definition.id()):g}" for definition in definitions
                      if definition.is_primary)
    terminals = " ".join(
        (device.net_for_terminal(terminal.id()).expanded_name() if device.net_for_terminal(terminal.id()) else "open")
        for terminal in device.device_class().terminal_definitions())
    return f"{device.device_class().name} {terminals} {values}".strip()


# command line

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pairloom.checks.kit_lvs",
                                     description="The kit's KLayout LVS on the deck form of a cell's schematic.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--dummy", action="append", default=[], metavar="LINE",
                        help="a shorted dummy device the layout holds, as a SPICE line (repeat for each)")
    parser.add_argument("--run-dir", type=Path, default=None, help="default build/kit_lvs/CELL")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds, default %(default)g")
    arguments = parser.parse_args(argv)

    try:
        result = run_kit_lvs(arguments.gds, arguments.schematic, arguments.cell, arguments.dummy,
                             arguments.run_dir, arguments.timeout)
    except KitLvsError as error:
        print(f"kit-lvs: ERROR {arguments.cell}: {error}", file=sys.stderr)
        return 2

    print(f"kit-lvs: deck form {result.deck_path}")
    for change in result.deck.changes:
        print(f"kit-lvs: change {change}")
    for line in result.outcome:
        print(f"kit-lvs: kit says {line}")
    if result.matched:
        print(f"kit-lvs: PASS {result.cell}")
        return 0
    for item in result.unmatched or ["the cross-reference lists nothing; see the kit's log in " + str(result.run_dir)]:
        print(f"kit-lvs: unmatched {item}")
    print(f"kit-lvs: FAIL {result.cell}: the kit's netlists do not match")
    return 1


if __name__ == "__main__":
    sys.exit(main())
