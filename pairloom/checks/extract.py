"""Post-layout netlists from KLayout-PEX, for the cells that Magic can't extract."""

from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..base import spice
from ..base.writers import atomic_write

ROOT = Path(__file__).resolve().parents[2]
KPEX = ROOT / ".venv-pex" / "bin" / "kpex"
PDK = "ihp-sg13g2"
TIMEOUT = 900.0

# kpex names the substrate sub! (the kit's name) or VSUBS when no tap label names it
SUBSTRATE_NAMES = ("sub!", "vsubs")
GROUND = "VSS"
ADDED_PREFIX = "Cdescribed_"

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
ELEMENTS = "CRLXMDQ"


class ExtractionError(RuntimeError):
    """KLayout-PEX didn't run, or wrote a netlist we can't use."""


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    elements: list[list[str]] = field(default_factory=list)


def spice_number(text: str) -> float:
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ExtractionError(f"can't read {text!r} as a SPICE number")
    scale = SPICE_SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# Netlist text

def logical_lines(text: str) -> list[tuple[int, str]]:
    try:
        return spice.logical_lines(text)
    except spice.SpiceError as error:
        raise ExtractionError(str(error)) from None


def parse(text: str) -> list[Subcircuit]:
    subcircuits: list[Subcircuit] = []
    current: Subcircuit | None = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ExtractionError(f"line {number}: .SUBCKT {words[1:2]} inside {current.name}")
            if len(words) < 2:
                raise ExtractionError(f"line {number}: .SUBCKT without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise ExtractionError(f"line {number}: .ENDS outside a subcircuit")
            if len(words) > 1 and words[1].lower() != current.name.lower():
                raise ExtractionError(f"line {number}: .ENDS {words[1]} closes {current.name}")
            subcircuits.append(current)
            current = None
        elif keyword == ".end":
            break
        elif current is not None and keyword[0].upper() in ELEMENTS:
            check_element(number, words)
            current.elements.append(words)
        else:
            raise ExtractionError(f"line {number}: can't read {line[:80]!r}")
    if current is not None:
        raise ExtractionError(f"subcircuit {current.name} has no .ENDS")
    if not subcircuits:
        raise ExtractionError("the netlist holds no subcircuit")
    return subcircuits


def check_element(number: int, words: list[str]) -> None:
    kind = words[0][0].upper()
    if kind in "CRL":
        if len(words) < 4:
            raise ExtractionError(f"line {number}: {words[0]} needs two nodes and a value")
        spice_number(words[3])
    elif len(words) < 3:
        raise ExtractionError(f"line {number}: {words[0]} has too few nodes")


def top_subcircuit(subcircuits: list[Subcircuit]) -> Subcircuit:
    used = {model_of(words).lower() for subcircuit in subcircuits for words in subcircuit.elements
            if words[0][0].upper() == "X"}
    tops = [subcircuit for subcircuit in subcircuits if subcircuit.name.lower() not in used]
    if len(tops) != 1:
        raise ExtractionError(f"expected one top subcircuit, found {[top.name for top in tops]}")
    return tops[0]


def model_of(words: list[str]) -> str:
    return [word for word in words[1:] if "=" not in word][-1]


def element_nodes(words: list[str]) -> list[str]:
    if words[0][0].upper() in "CRL":
        return words[1:3]
    return [word for word in words[1:] if "=" not in word][:-1]


def net_of(node: str) -> str:
    """The net that a node lies on: D1.P1.nSD (kpex) and D1__P1_nSD (ours) are pieces of D1."""
    return node.split("__", 1)[0] if "__" in node else node.split(".", 1)[0]


# Post-processing

def node_name(node: str) -> str:
    node = node.replace("\\", "")
    base, _, piece = node.partition(".")
    if base.lower() in SUBSTRATE_NAMES:
        base = GROUND
    base = re.sub(r"[^A-Za-z0-9_!]", "_", base)
    piece = re.sub(r"[^A-Za-z0-9]+", "_", piece).strip("_")
    return base + "__" + piece if piece else base


def substrate_as_ground(node: str) -> str:
    base, dot, piece = node.partition(".")
    return GROUND + dot + piece if base.lower() in SUBSTRATE_NAMES else node


def element_name(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def postprocess(text: str, cell: str, schematic_ports, extra_elements=(), source: str = "KLayout-PEX",
                inner_nets=()) -> str:
    """The top subcircuit with the schematic's ports, in its order, and the substrate as VSS.

    KLayout-PEX makes a port of every labelled net. Those in `inner_nets`, labelled inside the cell, stay nodes.
    """
    subcircuits = parse(text)
    if len(subcircuits) != 1:
        raise ExtractionError(f"expected the top subcircuit alone, found {[each.name for each in subcircuits]}")
    top = subcircuits[0]

    # ports in the schematic's order
    extracted = []
    for port in top.ports:
        name = node_name(port)
        if name not in extracted:
            extracted.append(name)
    ports = list(schematic_ports)
    inner = list(inner_nets)
    both = [net for net in inner if net in ports]
    if both:
        raise ExtractionError(f"{cell}: nets {both} are listed as inner nets and as schematic ports")
    unlabelled = [net for net in inner if net not in extracted]
    if unlabelled:
        raise ExtractionError(f"{cell}: inner nets {unlabelled} are not labelled in the extracted netlist "
                              f"(its ports are {extracted})")
    extracted = [port for port in extracted if port not in inner]
    missing = [port for port in ports if port not in extracted]
    extra = [port for port in extracted if port not in ports]
    if missing:
        raise ExtractionError(f"{cell}: schematic ports {missing} are not ports of the extracted netlist {extracted}")
    if extra:
        raise ExtractionError(f"{cell}: extracted ports {extra} are not in the schematic {ports}")

    lines = [f"* Generated by pairloom.checks.extract from {source}; rebuild it, don't edit it.",
             f".subckt {cell} {' '.join(ports)}"]
    # ngspice folds case, so node names are compared without it
    nodes = {port.lower(): port for port in ports}
    names = set()
    for words in top.elements:
        kind = words[0][0].upper()
        count = len(element_nodes(words))
        renamed = []
        for word in words[1:1 + count]:
            name = node_name(word)
            origin = substrate_as_ground(word)
            if nodes.setdefault(name.lower(), origin) != origin:
                raise ExtractionError(f"{cell}: nodes {nodes[name.lower()]} and {word} would both be named {name}")
            renamed.append(name)
        name = element_name(words[0])
        if name.lower() in names:
            raise ExtractionError(f"{cell}: two elements named {name}")
        names.add(name.lower())
        if kind in "CR" and renamed[0] == renamed[1]:
            continue
        lines.append(" ".join([name, *renamed, *words[1 + count:]]))

    # capacitors and resistors from the description; a node that the extraction lacks is the description's own
    for name, kind, first, second, amount in extra_elements:
        if kind not in ("C", "R") or not name.upper().startswith(kind):
            raise ExtractionError(f"{cell}: added element {name} is not a capacitor or resistor named as one")
        if name.lower() in names:
            raise ExtractionError(f"{cell}: two elements named {name}")
        names.add(name.lower())
        if first.lower() not in nodes and second.lower() not in nodes:
            raise ExtractionError(f"{cell}: {name} touches no net of the extracted netlist ({first}, {second})")
        value = capacitance(amount) if kind == "C" else float(amount)
        if not value > 0:
            raise ExtractionError(f"{cell}: {name} of {value} is not positive")
        lines.append(f"{name} {first} {second} {value:.6g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def capacitance(value) -> float:
    if hasattr(value, "to"):
        return float(value.to("F").magnitude)
    if isinstance(value, str):
        return spice_number(value)
    return float(value)


# Resistance

def has_resistor(text: str, net: str) -> bool:
    """True when at least one R element touches the net or one of its pieces."""
    top = top_subcircuit(parse(text))
    seen = False
    for words in top.elements:
        nets = [net_of(node) for node in element_nodes(words)]
        if net in nets:
            seen = True
            if words[0][0].upper() == "R":
                return True
    if not seen and net not in top.ports:
        raise ExtractionError(f"no net {net} in the netlist of {top.name}")
    return False


# KLayout-PEX

def run_kpex(gds: Path, cell: str, work: Path, *, floating_nets=None, kpex: Path = KPEX,
             timeout: float = TIMEOUT) -> tuple[Path, str]:
    if not Path(kpex).is_file():
        raise ExtractionError(f"KLayout-PEX is not installed at {kpex}; create .venv-pex (make .venv-pex/bin/kpex)")
    if not Path(gds).is_file():
        raise ExtractionError(f"no layout {gds}")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    netlist = work / f"{cell}_pex.spice"
    result = work / "result.json"
    command = [str(kpex), "extract", "--pdk", PDK, "--gds", str(gds), "--cell", cell,
               "--2.5D", "--mode", "RC", "--check", "y", "--threads", "1",
               "--out-dir", str(work / "run"), "--out-netlist", str(netlist), "--out-result", str(result)]
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    log = work / "kpex.log"

    # own session, so that a time-out also ends the KLayout runs that kpex started
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, env=environment,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise ExtractionError(f"KLayout-PEX took more than {timeout:g} s on {cell}; see {log}") from None
    if code != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-15:])
        raise ExtractionError(f"KLayout-PEX exited with {code} on {cell}; see {log}\n{tail}")
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise ExtractionError(f"KLayout-PEX wrote no netlist for {cell}; see {log}")

    # run report
    if not result.is_file():
        raise ExtractionError(f"KLayout-PEX wrote no result file for {cell}; see {log}")
    try:
        report = json.loads(result.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ExtractionError(f"can't read {result}: {error}") from None
    if not isinstance(report, dict) or "warnings" not in report:
        raise ExtractionError(f"{result} holds no list of warnings")
    if report.get("errors") or report.get("stage") != "done":
        raise ExtractionError(f"KLayout-PEX stopped at {report.get('stage')} on {cell}: {report.get('errors')}")
    for note in judge_warnings(cell, report["warnings"], floating_nets):
        print(f"pairloom.checks.extract: {cell}: KLayout-PEX warns: {note}", file=sys.stderr)
    version = f"KLayout-PEX {report.get('kpex_version', '')}".strip()
    return netlist, version


# KLayout-PEX warnings

VERSION_WARNING = re.compile(r"KLayout (?:executable|Python module) \S+ does not satisfy [^()]+ \(\w+\): ")
LEFT_OUT_LAYERS = "The extraction leaves out these LVS layers"
WELLS_WITHOUT_RESISTANCE = "The resistance network leaves out these wells"
UNDRIVEN_NETS = "Nothing drives these nets"
DROPPED_SHAPES = re.compile(r"(?P<layer>\S+) \((?P<original>[^()]+)\): (?P<dropped>\d+) of (?P<total>\d+) "
                            r"shapes are not within (?P<within>\S.*)")
UNDERIVED_LAYER = re.compile(r"(?P<layer>\S+) \((?P<original>[^()]+)\): the tech info has no layer derived from it")
NWELL = re.compile(r"NWell \(LVS \w+\)")
UNDRIVEN_NET = r"(\S+) \((\d+\.\d+) fF\)"
UNDRIVEN_LIST = re.compile(rf"{UNDRIVEN_NET}(?:, {UNDRIVEN_NET})*")


def judge_warnings(cell: str, warnings, floating_nets=None) -> list[str]:
    """The warnings that leave the netlist whole, as notes; any other warning fails, each named in the error.

    `floating_nets` maps each net that may be undriven to its reason.
    """
    floating = dict(floating_nets or {})
    problems = [f"floating net {net!r} is listed without a reason" for net, reason in floating.items()
                if not isinstance(reason, str) or not reason.strip()]
    if not isinstance(warnings, list):
        raise ExtractionError(f"{cell}: KLayout-PEX's warnings are not a list: {warnings!r}")

    notes = []
    for warning in warnings:
        if not isinstance(warning, str):
            problems.append(f"a warning that is no text: {warning!r}")
        elif VERSION_WARNING.match(warning):
            # a recommended KLayout version, informational
            notes.append(warning)
        elif warning.startswith(LEFT_OUT_LAYERS):
            problems += left_out_layers(warning)
        elif warning.startswith(WELLS_WITHOUT_RESISTANCE):
            found = wells_without_resistance(warning)
            problems += found
            if not found:
                notes.append(warning.replace(":\n  - ", ": ").replace("\n  - ", ", "))
        elif warning.startswith(UNDRIVEN_NETS):
            problems += undriven_nets(warning, floating)
        else:
            problems.append(f"unknown warning: {warning.splitlines()[0] if warning else '(empty)'}")
    if problems:
        raise ExtractionError(f"{cell}: KLayout-PEX's netlist is not whole:\n" +
                              "\n".join(f"  - {problem}" for problem in problems))
    return notes


def listed_items(warning: str) -> list[str] | None:
    """The '  - ' items under a warning's first line, or None when a line is not such an item."""
    lines = warning.split("\n")
    if not lines[0].endswith(":") or len(lines) < 2:
        return None
    if not all(line.startswith("  - ") for line in lines[1:]):
        return None
    return [line[4:] for line in lines[1:]]


def left_out_layers(warning: str) -> list[str]:
    items = listed_items(warning)
    if items is None:
        return [f"can't read the left-out layers in {warning!r}"]
    problems = []
    for item in items:
        dropped, underived = DROPPED_SHAPES.fullmatch(item), UNDERIVED_LAYER.fullmatch(item)
        if dropped:
            count, total = int(dropped["dropped"]), int(dropped["total"])
            if count > total:
                problems.append(f"can't read the left-out layer in {item!r}: more shapes left out than drawn")
            elif count:
                problems.append(f"{count} of {total} shapes on layer {dropped['original']} (LVS {dropped['layer']}) "
                                f"are left out, as they are not within {dropped['within']}")
        elif underived:
            problems.append(f"layer {underived['original']} (LVS {underived['layer']}) is left out, "
                            "as the tech info has no layer derived from it")
        else:
            problems.append(f"can't read the left-out layer in {item!r}")
    return problems


def wells_without_resistance(warning: str) -> list[str]:
    """Every well but NWell in the warning.

    NWell is harmless: the tech info gives it no sheet resistance, so every terminal on it (the isolbox's, a PMOS
    bulk) stays ideally on its net.
    """
    items = listed_items(warning)
    if items is None:
        return [f"can't read the wells in {warning!r}"]
    return [f"well {item} has no sheet resistance, so its terminals are joined ideally" for item in items
            if not NWELL.fullmatch(item)]


def undriven_nets(warning: str, floating: dict) -> list[str]:
    _, colon, listed = warning.partition(": ")
    if not colon or not UNDRIVEN_LIST.fullmatch(listed):
        return [f"can't read the undriven nets in {warning!r}"]
    return [f"nothing drives net {net} ({farads} fF); list it in the cell's floating_nets() with a reason if "
            "that is meant" for net, farads in re.findall(UNDRIVEN_NET, listed) if net not in floating]


def unlabelled_nets(text: str, cell: str, floating_nets=None) -> None:
    """Fail on a net that KLayout-PEX named itself ($I3), as no label reached it, unless the cell lists it."""
    floating = dict(floating_nets or {})
    found = {}
    for words in top_subcircuit(parse(text)).elements:
        for node in element_nodes(words):
            net = net_of(node.replace("\\", ""))
            if net.startswith("$") and net not in floating:
                found.setdefault(net, words[0])
    if found:
        raise ExtractionError(f"{cell}: KLayout-PEX's netlist holds nets without a label: " +
                              ", ".join(f"{net} (at {element})" for net, element in found.items()))


def extract(gds, cell: str, schematic_ports, out_path, extra_elements=(), *, floating_nets=None, inner_nets=(),
            kpex: Path = KPEX, timeout: float = TIMEOUT) -> Path:
    """Extract the cell with the 2.5D engine (R and C), then write it for signoff as `extracted`."""
    out_path = Path(out_path)
    out_path.unlink(missing_ok=True)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    work = out_path.parent / f"{cell}.kpex"
    netlist, version = run_kpex(Path(gds), cell, work, floating_nets=floating_nets, kpex=kpex, timeout=timeout)
    raw = netlist.read_text()
    unlabelled_nets(raw, cell, floating_nets)
    source = f"{version} (2.5D engine, R and C) on {Path(gds).name}"
    text = postprocess(raw, cell, schematic_ports, extra_elements, source, inner_nets)
    atomic_write(out_path, text.encode())
    return out_path


def read_ports(schematic, cell: str) -> list[str]:
    for subcircuit_line in logical_lines(Path(schematic).read_text()):
        words = subcircuit_line[1].split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise ExtractionError(f"no .subckt {cell} in {schematic}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pairloom.checks.extract",
                                     description="extract a cell with KLayout-PEX for signoff")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("schematic", help="SPICE file whose .subckt CELL gives the port order")
    parser.add_argument("out", help="netlist to write")
    parser.add_argument("--capacitor", nargs=3, action="append", default=[], metavar=("NET", "NET", "FARADS"),
                        help="an added capacitor, such as LA VSS 20f (repeatable)")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help=f"seconds (default {TIMEOUT:.0f})")
    arguments = parser.parse_args(argv)
    try:
        ports = read_ports(arguments.schematic, arguments.cell)
        capacitors = [(f"{ADDED_PREFIX}{index}", "C", first, second, spice_number(value))
                      for index, (first, second, value) in enumerate(arguments.capacitor, start=1)]
        path = extract(arguments.gds, arguments.cell, ports, arguments.out, capacitors, timeout=arguments.timeout)
    except (ExtractionError, OSError) as error:
        print(f"pairloom.checks.extract: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
