import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lna import description, ngspice, sizing, sp_post
from lna.circuit import CENTRE, respond
from lna.corners import corner
from lna.device_data import SUPPLY_ROWS, committed
from lna.schematic import STEERING

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "lna_sp.sp"
NETLIST = ROOT / "build" / "spice" / "lna.spice"
MODELS = ROOT / "models" / "spiral.lib"
CONFIG = "signoff/lna.toml"
MODES = sp_post.MODES
FIGURES = ("s21", "s11", "idd")
# S21 and the worst S11 in dB, the supply current as a fraction of the bench's
TOLERANCES = {"s21": 0.3, "s11": 1.0, "idd": 0.03}
SIGNOFF_TIMEOUT = 300


class ComparisonError(ValueError):
    pass


# The bench's figures

def supply_currents(log: str) -> dict:
    """{mode: supply current (A)} from the bench's idd_<mode>_ma lines."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("idd_") or line.startswith("idd_ratio "):
            continue
        match = re.fullmatch(r"idd_(\w+)_ma = (\S+)", line.strip())
        if not match or match.group(1) not in MODES:
            raise ComparisonError(f"can't read {line.strip()!r}")
        mode, text = match.groups()
        if mode in found:
            raise ComparisonError(f"two lines for idd_{mode}_ma")
        try:
            value = float(text)
        except ValueError:
            raise ComparisonError(f"idd_{mode}_ma = {text!r} is not a number") from None
        if not value > 0 or not math.isfinite(value):
            raise ComparisonError(f"idd_{mode}_ma = {text} is not a positive current")
        found[mode] = value * 1e-3
    missing = [mode for mode in MODES if mode not in found]
    if missing:
        raise ComparisonError(f"no idd line for {', '.join(missing)}")
    return found


def bench_figures(folder: Path) -> dict:
    """{mode: {figure: value}} from one corner's run of the sp bench: S21 at 2.44 GHz and the worst S11 over the
    band in dB, the supply current in A."""
    try:
        log = (Path(folder) / "run.log").read_text()
    except OSError as error:
        raise ComparisonError(f"{folder}/run.log: {error.strerror or error}") from None
    currents = supply_currents(log)
    found = {}
    for mode in MODES:
        table = sp_post.read_table(Path(folder) / f"sp_{mode}_band.txt", sp_post.COLUMNS, sp_post.SWEEPS["band"])
        s = sp_post.parameters(table)
        found[mode] = {"s21": float(sp_post.db(s["s21"][sp_post.at_centre(table)])),
                       "s11": float(np.max(sp_post.db(s["s11"]))), "idd": currents[mode]}
    return found


# The operating point of the bench's circuit

def subcircuits(netlist: str) -> dict:
    """{name: (ports, lines)} of every .subckt in a netlist."""
    found, name = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            found[name] = (words[2:], [])
        elif words[:1] == [".ends"]:
            name = None
        elif name and words and not line.startswith("*"):
            found[name][1].append(words)
    return found


def instance_of(lines: list, model: str, where: str) -> str:
    names = [words[0] for words in lines if words[-1] == model]
    if len(names) != 1:
        raise ComparisonError(f"{where} holds {len(names)} instances of {model}, not 1")
    return names[0].lower()


def bias_supply_devices(netlist: str) -> tuple[str, list[str]]:
    """The path of the bias cell in the lna, and its PMOS whose sources are on VDD, which carry all that the cell
    draws from VDD."""
    cells = subcircuits(netlist)
    for name in ("lna", "lna_bias"):
        if name not in cells:
            raise ComparisonError(f"the netlist has no subcircuit {name}")
    bias = instance_of(cells["lna"][1], "lna_bias", "the lna")
    ports, lines = cells["lna_bias"]
    if "VDD" not in ports:
        raise ComparisonError("lna_bias has no port VDD")
    devices = [words[0].lower() for words in lines if len(words) > 5 and words[5] == "sg13_lv_pmos"
               and words[3] == "VDD"]
    if not devices:
        raise ComparisonError("lna_bias has no PMOS with its source on VDD")
    return bias, devices


def operating_deck(typical, bench: str, netlist: Path) -> str:
    """The sp bench's circuit on the netlist, with an operating point in each mode in place of its sweeps."""
    lines = bench.splitlines()[1:]
    if ".control" not in lines:
        raise ComparisonError("the bench has no .control block")
    body = lines[:lines.index(".control")]
    dut = instance_of([line.split() for line in body if line.startswith("X")], "lna", "the bench")
    bias, devices = bias_supply_devices(netlist.read_text())
    control = [".control", "set num_threads=1"]
    for mode in MODES:
        hg, lg = STEERING[mode]
        control += [f"alterparam hg={hg}", f"alterparam lg={lg}", "reset", "op", "let idd = -i(vdd)",
                    f'echo "idd_{mode} = $&idd"', f'echo "gate_{mode} = $&v(rfin)"']
        control += [f'echo "own_{mode}_{device} = $&@n.{dut}.{bias}.{device}.nsg13_lv_pmos[ids]"'
                    for device in devices]
    return "\n".join(["* LNA operating point in each mode, on the circuit of the sp bench", typical.header().rstrip(),
                      f'.include "{MODELS}"', f'.include "{netlist}"', *body, *control, ".endc", ".end", ""])


def operating_point(figures: dict, devices: list[str]) -> dict:
    """{mode: {"gate": V, "idd": A, "own": A}} from the deck's printed figures; "own" is the bias cell's."""
    found = {}
    for mode in MODES:
        own = [figures.get(f"own_{mode}_{device}") for device in devices]
        if None in own or f"gate_{mode}" not in figures or f"idd_{mode}" not in figures:
            raise ComparisonError(f"the operating point of {mode} is incomplete")
        if not all(current > 0 for current in own):
            raise ComparisonError(f"{mode}: a PMOS of the bias cell carries no current from VDD")
        found[mode] = {"gate": figures[f"gate_{mode}"], "idd": figures[f"idd_{mode}"], "own": sum(own)}
    return found


# The model at the same gate voltage

def model_figures(values, point: dict, typical) -> dict:
    """{mode: {figure: value}} from lna.circuit with M1's gate at the operating point's voltage.

    The model's supply current is its RF fingers' alone, so the bias cell's own current from the same operating
    point is added to it.
    """
    data = committed()[typical.name]
    found = {}
    for mode in MODES:
        vgs = sizing.operating_voltage(values, data, mode, point[mode]["gate"], typical.temp + 273.15)
        finger = data.at(vgs)
        fingers = values.fingers_m1 + (values.fingers_m1p if mode != "mg" else 0)
        found[mode] = {"s21": respond(values, finger, mode, typical, CENTRE).s21_db,
                       "s11": max(respond(values, finger, mode, typical, frequency).s11_db
                                  for frequency in sp_post.SWEEPS["band"]),
                       "idd": fingers * data.current(vgs) + point[mode]["own"]}
    return found


def compare(bench: dict, model: dict) -> dict:
    """{(mode, figure): (model less bench, within its tolerance)}, the current's difference relative to the
    bench's."""
    found = {}
    for mode in MODES:
        for figure in FIGURES:
            difference = model[mode][figure] - bench[mode][figure]
            if figure == "idd":
                difference /= bench[mode][figure]
            found[mode, figure] = (difference, abs(difference) <= TOLERANCES[figure])
    return found


def side_by_side(bench: dict, model: dict, point: dict) -> str:
    judged = compare(bench, model)
    lines = [f"{'mode':<5}{'figure':<12}{'bench':>10}{'model':>10}{'difference':>13}"]
    for mode in MODES:
        for figure in FIGURES:
            difference, within = judged[mode, figure]
            if figure == "idd":
                shown = (f"{bench[mode][figure] * 1e3:10.4f}{model[mode][figure] * 1e3:10.4f}"
                         f"{difference * 100:+11.2f} %")
                label = "idd (mA)"
            else:
                shown = f"{bench[mode][figure]:10.3f}{model[mode][figure]:10.3f}{difference:+10.3f} dB"
                label = f"{figure} (dB)"
            lines.append(f"{mode:<5}{label:<12}{shown}{'' if within else '  outside'}")
        lines.append(f"{'':<5}gate {point[mode]['gate']:.5f} V, bias cell {point[mode]['own'] * 1e6:.2f} uA "
                     f"(in the model's current)")
    return "\n".join(lines)


# One run of the bench and one operating point a session

@pytest.fixture(scope="module")
def typical():
    found = corner("tt")
    assert found.vdd == SUPPLY_ROWS, "the supply current is compared at tt, which must be at 1.2 V"
    return found


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run python -m pairloom build --only lna")
    return NETLIST


@pytest.fixture(scope="module")
def bench(netlist, tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    # a folder of our own, because signoff empties its output folder first
    out = tmp_path_factory.mktemp("signoff") / "lna.sim.sp"
    command = ["signoff", "sim", CONFIG, "sp", "--corner", "tt", "--samples", "0", "--out", str(out)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIGNOFF_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"signoff sim ran past {SIGNOFF_TIMEOUT} s")
    # It exits 1 when a row misses its limit, as the S22 rows do; the tables below show whether the bench ran.
    if result.returncode not in (0, 1):
        pytest.fail(f"signoff sim exited {result.returncode}: {(result.stdout + result.stderr).strip()[-2000:]}")
    return bench_figures(out / "spec" / "sp" / "tt")


@pytest.fixture(scope="module")
def point(typical, netlist, tmp_path_factory):
    deck = operating_deck(typical, BENCH.read_text(), netlist)
    _, devices = bias_supply_devices(netlist.read_text())
    expected = [f"{name}_{mode}" for mode in MODES for name in ("idd", "gate")]
    figures = ngspice.run(deck, tmp_path_factory.mktemp("operating_point"), expect=expected)
    return operating_point(figures, devices)


@pytest.fixture(scope="module")
def model(typical, point):
    return model_figures(description.load().values, point, typical)


def test_the_figures_side_by_side(bench, model, point):
    print()
    print(side_by_side(bench, model, point))


def test_the_operating_point_draws_the_bench_current(bench, point):
    for mode in MODES:
        assert point[mode]["idd"] == pytest.approx(bench[mode]["idd"], rel=1e-4), mode


# The model's VDD is ideal. A run of the bench with the bond wire at 1 fH and 1 uohm raised S21 by 0.06 to 0.12 dB
# in the three modes at tt, about the model's lead over the bench.
@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("mode", MODES)
def test_the_model_agrees_with_the_bench(bench, model, point, mode, figure):
    _, within = compare(bench, model)[mode, figure]
    assert within, side_by_side(bench, model, point)


# The comparison at its tolerances

def figures_of(**changes) -> dict:
    found = {mode: {"s21": 9.0, "s11": -15.0, "idd": 0.5e-3} for mode in MODES}
    for key, value in changes.items():
        mode, figure = key.split("_")
        found[mode][figure] = value
    return found


@pytest.mark.parametrize("key, value, within", [
    ("mg_s21", 9.299, True), ("mg_s21", 9.301, False), ("hg_s21", 8.701, True), ("hg_s21", 8.699, False),
    ("lg_s11", -14.01, True), ("lg_s11", -13.99, False), ("mg_s11", -15.99, True), ("mg_s11", -16.01, False),
    ("hg_idd", 0.5149e-3, True), ("hg_idd", 0.5151e-3, False), ("lg_idd", 0.4851e-3, True),
    ("lg_idd", 0.4849e-3, False),
])
def test_the_comparison_at_each_tolerance(key, value, within):
    judged = compare(figures_of(), figures_of(**{key: value}))
    mode, figure = key.split("_")
    assert judged[mode, figure][1] is within
    assert all(ok for other, (_, ok) in judged.items() if other != (mode, figure))


def test_the_current_is_judged_against_the_bench():
    # 3 percent of the bench's 0.5 mA is 15 uA, while 3 percent of the model's 0.516 mA would let it pass
    judged = compare(figures_of(), figures_of(mg_idd=0.516e-3))
    assert judged["mg", "idd"] == (pytest.approx(0.032), False)


# Reading the bench

LOG = "idd_mg_ma = 0.444188\nidd_hg_ma = 0.581973\nidd_lg_ma = 0.582016\nidd_ratio = 1.3102\n"


def test_supply_currents_from_the_log():
    assert supply_currents("Circuit: lna\n" + LOG) == pytest.approx({"mg": 0.444188e-3, "hg": 0.581973e-3,
                                                                     "lg": 0.582016e-3})


@pytest.mark.parametrize("log, message", [
    (LOG.replace("idd_lg_ma = 0.582016\n", ""), "no idd line for lg"),
    (LOG.replace("0.581973", "0.58x"), "not a number"),
    (LOG.replace("0.581973", "nan"), "not a positive current"),
    (LOG.replace("0.444188", "-0.444188"), "not a positive current"),
    (LOG + "idd_mg_ma = 0.5\n", "two lines"),
    (LOG.replace("idd_hg_ma = ", "idd_hg_ma: "), "can't read"),
    (LOG + "idd_xg_ma = 0.5\n", "can't read"),
])
def test_a_missing_or_garbled_current_fails(log, message):
    with pytest.raises(ComparisonError, match=message):
        supply_currents(log)


def write_band(folder: Path, s11_db: list) -> None:
    """Band tables of every mode with S21 of 3.0 (9.54 dB) and S11 of the given magnitudes."""
    frequencies = sp_post.SWEEPS["band"]
    for mode in MODES:
        rows = [" ".join(sp_post.COLUMNS)]
        for frequency, level in zip(frequencies, s11_db):
            s11 = 10 ** (level / 20)
            rows.append(f"{frequency:.9e} {s11:.6e} 0 3.0 0 0.01 0 0.3 0")
        (folder / f"sp_{mode}_band.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(LOG)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_match_is_the_highest_in_either_order(tmp_path, order):
    levels = list(np.linspace(-20.0, -12.0, 16))[::order]
    write_band(tmp_path, levels)
    found = bench_figures(tmp_path)
    for mode in MODES:
        assert found[mode]["s11"] == pytest.approx(-12.0, abs=1e-4)
        assert found[mode]["s21"] == pytest.approx(20 * math.log10(3.0), abs=1e-6)


def test_a_missing_band_table_fails(tmp_path):
    write_band(tmp_path, [-15.0] * 16)
    (tmp_path / "sp_hg_band.txt").unlink()
    with pytest.raises(sp_post.PostError, match="sp_hg_band.txt"):
        bench_figures(tmp_path)


def test_a_short_band_table_fails(tmp_path):
    write_band(tmp_path, [-15.0] * 15)
    with pytest.raises(sp_post.PostError, match="15 points"):
        bench_figures(tmp_path)


def test_a_missing_log_fails(tmp_path):
    write_band(tmp_path, [-15.0] * 16)
    (tmp_path / "run.log").unlink()
    with pytest.raises(ComparisonError, match="run.log"):
        bench_figures(tmp_path)


# Reading the netlist and the operating point

NETLIST_TEXT = """\
.subckt lna_bias RFIN VDD VSS
XMDIODE PD PD VDD VDD sg13_lv_pmos w=2u l=2u ng=2
XMCOPY D PD VDD VDD sg13_lv_pmos w=8u l=2u ng=8
XMMIR X G VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
.ends lna_bias
.subckt lna RFIN RFOUT EN_HG EN_LG VDD VSS
XBIAS RFIN VDD VSS lna_bias
.ends lna
"""


def test_the_bias_cell_draws_through_its_pmos_on_vdd():
    assert bias_supply_devices(NETLIST_TEXT) == ("xbias", ["xmdiode", "xmcopy"])


def test_a_pmos_off_vdd_is_not_the_bias_cell_supply():
    text = NETLIST_TEXT.replace("XMCOPY D PD VDD", "XMCOPY D PD VSS")
    assert bias_supply_devices(text) == ("xbias", ["xmdiode"])


@pytest.mark.parametrize("changes, message", [
    ([(".subckt lna_bias", ".subckt lna_other")], "no subcircuit lna_bias"),
    ([("XBIAS RFIN VDD VSS lna_bias", "* no bias")], "0 instances of lna_bias"),
    ([("XBIAS RFIN VDD VSS lna_bias", "XBIAS RFIN VDD VSS lna_bias\nXTWIN RFIN VDD VSS lna_bias")],
     "2 instances of lna_bias"),
    ([("lna_bias RFIN VDD VSS", "lna_bias RFIN SUPPLY VSS")], "no port VDD"),
    ([("XMCOPY D PD VDD", "XMCOPY D PD VSS"), ("XMDIODE PD PD VDD", "XMDIODE PD PD VSS")], "no PMOS"),
])
def test_a_netlist_without_the_bias_cell_fails(changes, message):
    text = NETLIST_TEXT
    for old, new in changes:
        text = text.replace(old, new)
    with pytest.raises(ComparisonError, match=message):
        bias_supply_devices(text)


def printed(**changes) -> dict:
    found = {}
    for mode in MODES:
        found |= {f"idd_{mode}": 0.44e-3, f"gate_{mode}": 0.54, f"own_{mode}_xmdiode": 3.8e-6,
                  f"own_{mode}_xmcopy": 15.1e-6}
    found.update(changes)
    return {name: value for name, value in found.items() if value is not None}


def test_the_operating_point_adds_the_bias_cell_devices():
    found = operating_point(printed(), ["xmdiode", "xmcopy"])
    assert found["lg"] == pytest.approx({"gate": 0.54, "idd": 0.44e-3, "own": 18.9e-6})


@pytest.mark.parametrize("change, message", [
    ({"own_hg_xmcopy": None}, "incomplete"), ({"gate_lg": None}, "incomplete"),
    ({"own_mg_xmdiode": 0.0}, "no current"), ({"own_mg_xmdiode": -3.8e-6}, "no current"),
])
def test_an_incomplete_operating_point_fails(change, message):
    with pytest.raises(ComparisonError, match=message):
        operating_point(printed(**change), ["xmdiode", "xmcopy"])


def test_a_bench_without_control_fails(typical, tmp_path):
    with pytest.raises(ComparisonError, match="no .control"):
        operating_deck(typical, "* bench\nXdut a b c d vdd 0 lna\n.end\n", tmp_path / "lna.spice")
