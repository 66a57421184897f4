"""The LNA at schematic level as an ngspice deck, the second simulation of the sizing's model."""

from __future__ import annotations

from pathlib import Path

from pairloom.primitives.spiral_model import library_text

from .circuit import MODES, Values
from .corners import Corner
from .device_data import FINGER

STEERING = {"hg": (1, 0), "mg": (0, 0), "lg": (0, 1)}


def fingers(prefix: str, count: int, drain: str, gate: str, source: str) -> list[str]:
    """One instance a finger, as the device data has them."""
    return [f"X{prefix}_{number} {drain} {gate} {source} 0 {FINGER}" for number in range(1, count + 1)]


def feed(values: Values, near: str, far: str) -> list[str]:
    """Rb as drawn: one instance of the kit's resistor a strip, the bulk at VSS."""
    chain = [near, *values.feed_nodes(), far]
    return [f"XRb_{number} {a} {b} 0 {values.feed_kind.model} w={values.rb_width * 1e6:g}u "
            f"l={values.rb_length * 1e6:.4f}u" for number, (a, b) in enumerate(zip(chain, chain[1:]), start=1)]


def spiral(name: str, model, la: str, lb: str) -> list[str]:
    lines = [f"X{name} {la} {lb} 0 inductor {model.spice_parameters()}"]
    for element, kind, first, second, value in model.outside_elements(la, lb, "0", prefix=name):
        lines.append(f"{element} {first} {second} {value:.6g}")
    return lines


def circuit(values: Values, corner: Corner, gate_voltage: float, mode: str) -> list[str]:
    """The chip at schematic level with the bench's off-chip parts; ports p1 (RFIN side) and rfout."""
    if mode not in MODES:
        raise ValueError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    hg, lg = STEERING[mode]
    scale = corner.cap_scale
    lines = ["* supply, steering bits and the bias node, all ideal",
             "Vdd vdd 0 {vdd}",
             f"Vhg en_hg 0 {{{hg}*vdd}}",
             f"Vlg en_lg 0 {{{lg}*vdd}}",
             f"Vbias bias 0 {gate_voltage:.6g}",
             "",
             "* off chip: DC block, Lg with its series resistance, pad and ESD capacitance",
             f"Cblock p1 a {values.cblock:.6g}",
             f"Lg a lg_r {values.lg:.6g}",
             f"Rlg lg_r rfin {values.lg_resistance:.6g}",
             f"Cpad_in rfin 0 {values.cpad_in:.6g}",
             f"Cpad_out rfout 0 {values.cpad_out:.6g}",
             "",
             "* input: Rb's strips as drawn, Cex (MIM at the corner), Ls"]
    lines += feed(values, "rfin", "bias")
    lines += [f"Cex rfin s {values.cex * scale:.6g}"]
    lines += spiral("ls", values.ls, "s", "0")
    lines += ["", "* M1 and M2, M1' with M3 to the load and M4 to VDD"]
    lines += fingers("m1", values.fingers_m1, "x1", "rfin", "s")
    lines += fingers("m2", values.fingers_m1, "out", "vdd", "x1")
    lines += fingers("m1p", values.fingers_m1p, "x2", "rfin", "s")
    lines += fingers("m3", values.fingers_m1p, "out", "en_hg", "x2")
    lines += fingers("m4", values.fingers_m1p, "vdd", "en_lg", "x2")
    lines += ["", "* load and output divider"]
    lines += spiral("ld", values.ld, "out", "vdd")
    lines += [f"C1 out rfout {values.c1 * scale:.6g}", f"C2 rfout 0 {values.c2 * scale:.6g}"]
    return lines


def write_models(values: Values, folder: Path) -> Path:
    """The spiral model for exactly this design's spirals, beside the deck."""
    path = Path(folder) / "spiral.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text([values.ls, values.ld]))
    return path


def sp_deck(values: Values, corner: Corner, gate_voltage: float, mode: str, frequencies, models: Path) -> str:
    """S-parameters at each frequency, and the current from VDD, printed as figures."""
    lines = [f"* LNA at schematic level, {mode}, S-parameters", corner.header(), f'.include "{models}"']
    lines += circuit(values, corner, gate_voltage, mode)
    lines += ["", "Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50", "Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
              "", ".control", "set num_threads=1", "op", 'echo "idd = $&i(vdd)"']
    for number, frequency in enumerate(frequencies):
        lines.append(f"sp lin 1 {frequency:.9g} {frequency:.9g} 0")
        for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2"):
            short = name.replace("_", "")[1:]
            lines += [f"let re = real({name})", f"let im = imag({name})",
                      f'echo "s{short}_re_{number} = $&re"', f'echo "s{short}_im_{number} = $&im"']
        lines.append("destroy")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def zin_deck(values: Values, corner: Corner, gate_voltage: float, mode: str, frequency: float, models: Path) -> str:
    """The impedance into RFIN with Lg and the pad taken away: a 1 A AC current into the gate node."""
    lines = [f"* LNA at schematic level, {mode}, impedance into RFIN", corner.header(), f'.include "{models}"']
    body = circuit(values, corner, gate_voltage, mode)
    # the off-chip parts and the input pad are left out, and the output is loaded with 50 ohm
    body = [line for line in body if not line.startswith(("Cblock", "Lg ", "Rlg", "Cpad_in"))]
    lines += body
    lines += ["Rload rfout 0 50", "Iin 0 rfin dc 0 ac 1", "", ".control", "set num_threads=1",
              f"ac lin 1 {frequency:.9g} {frequency:.9g}",
              "let re = real(v(rfin))", "let im = imag(v(rfin))",
              'echo "zin_re = $&re"', 'echo "zin_im = $&im"', ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_deck(values: Values, corner: Corner, gate_voltage: float, mode: str, start: float, stop: float,
               points: int, models: Path) -> str:
    """|S11| in dB over a linear sweep, written by wrdata to s11.txt beside the deck."""
    lines = [f"* LNA at schematic level, {mode}, S11 sweep", corner.header(), f'.include "{models}"']
    lines += circuit(values, corner, gate_voltage, mode)
    lines += ["", "Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50", "Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
              "", ".control", "set num_threads=1", f"sp lin {points} {start:.9g} {stop:.9g} 0",
              "let s11_db = db(s_1_1)", "wrdata s11.txt s11_db", "let points = length(s11_db)",
              'echo "points = $&points"', ".endc", ".end", ""]
    return "\n".join(lines)
