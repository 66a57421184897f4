import math
import os
from dataclasses import replace

import numpy as np
import pytest

from lna import corners as corner_table
from lna import device_data, ngspice
from lna.circuit import BOLTZMANN, CircuitError, Network, Values, build
from lna.corners import Corner, CornerError, corner

# Corners

def test_every_corner_of_the_specification_is_read():
    names = [item.name for item in corner_table.corners()]
    assert names == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "ss_fastpass", "ff_slowpass"]


def test_header_puts_ngspice_at_the_corner():
    text = corner("ss_fastpass").header()
    assert "cornerMOSlv.lib mos_ss" in text and "cornerRES.lib res_bcs" in text and "cornerCAP.lib cap_bcs" in text
    assert ".temp 85" in text and ".param vdd=1.2" in text and ".param rsh_tm2=0.011" in text


def test_a_corner_at_another_supply_keeps_the_rest():
    moved = corner("ss_hot").at_supply(1.2)
    assert (moved.name, moved.vdd, moved.temp, moved.res) == ("ss_hot@1.2V", 1.2, 85, "wcs")


@pytest.mark.parametrize("field, value", [("process", "nokit"), ("res", "high"), ("vdd", 3.3), ("temp", 150)])
def test_a_bad_corner_fails(field, value):
    arguments = dict(name="x", process="tt", vdd=1.2, temp=27)
    arguments[field] = value
    with pytest.raises(CornerError, match=field):
        Corner(**arguments)


@pytest.mark.parametrize("text, words", [("", "no \\[\\[corner\\]\\]"), ("[[corner]]\nname = 'x'\n", "lacks"),
                                         ("[[corner", "array declaration")])
def test_garbled_limits_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match=words):
        corner_table.corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(CornerError, match="no such file"):
        corner_table.corners(tmp_path / "limits.toml")


# ngspice runner

DECK = """* runner test
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
echo "current = $&i(v1)"
{extra}
.endc
.end
"""


def test_runner_reads_the_figures(tmp_path):
    figures = ngspice.run(DECK.format(extra=""), tmp_path, expect=["current"])
    assert figures["current"] == pytest.approx(-1e-3)


@pytest.mark.parametrize("extra, words", [('echo "broken = abc"', "not a number"), ("let x = nosuchvector", "failed")])
def test_runner_fails_on_a_bad_figure_or_an_error(tmp_path, extra, words):
    with pytest.raises(ngspice.SpiceError, match=words):
        ngspice.run(DECK.format(extra=extra), tmp_path)


def test_runner_fails_on_a_missing_figure(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="printed no voltage"):
        ngspice.run(DECK.format(extra=""), tmp_path, expect=["voltage"])


def test_runner_needs_one_thread(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="num_threads"):
        ngspice.run(DECK.format(extra="").replace("set num_threads=1", ""), tmp_path)


def test_runner_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SpiceError, match="not on PATH"):
        ngspice.run(DECK.format(extra=""), tmp_path)


# Device data

def test_committed_deck_is_the_one_the_generator_writes():
    assert device_data.DECK.read_text() == device_data.deck_text()


def test_the_deck_at_tt_gives_the_committed_table(tmp_path):
    rows = device_data.measure(["tt"], tmp_path)["tt"]
    table = device_data.committed()["tt"]
    for row in rows[::4]:
        finger = table.at(row["vgs"])
        for name in ("cs.ids", "cs.g_dg", "cs.c_gg", "starved.c_gg", "cascode.g_ss", "off.c_ss"):
            assert finger[name] == pytest.approx(row[name], rel=1e-3, abs=1e-21), name


def test_the_admittance_gm_is_the_operating_point_gm():
    finger = device_data.committed()["tt"].at(0.55)
    # two measures of one figure: Re(Y_dg) from the AC runs and gm from the operating point
    assert finger["cs.g_dg"] == pytest.approx(finger["cs.gm"], rel=0.02)


def test_vgs_for_inverts_the_current():
    table = device_data.committed()["ff_hot"]
    assert table.current(table.vgs_for(12e-6)) == pytest.approx(12e-6, rel=1e-6)


@pytest.mark.parametrize("call", [lambda t: t.at(0.30), lambda t: t.at(0.75), lambda t: t.current(0.34),
                                  lambda t: t.vgs_for(1e-3), lambda t: t.vgs_for(1e-12)])
def test_outside_the_table_fails(call):
    with pytest.raises(device_data.DeviceDataError):
        call(device_data.committed()["tt"])


@pytest.mark.parametrize("log, words", [("", "no data"), ("data vgs 0.4\ndata cs.gm x\n", "not a number"),
                                        ("data cs.gm 1\n", "before the first vgs"),
                                        ("data vgs 0.4 5\n", "unreadable"),
                                        ("data vgs 0.4\ndata a 1\ndata vgs 0.5\n", "columns"),
                                        ("data vgs 0.4\ndata a nan\n", "nan")])
def test_garbled_ngspice_output_fails(log, words):
    with pytest.raises(device_data.DeviceDataError, match=words):
        device_data.parse(log)


@pytest.mark.parametrize("edit, words", [(lambda lines: lines[:1], "empty|too few"),
                                         (lambda lines: [lines[0], "nocorner,vgs"] + lines[2:], "header"),
                                         (lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0]] + lines[6:], "fields"),
                                         (lambda lines: lines[:5] + [lines[5].replace(",", ",x", 1)] + lines[6:],
                                          "not a number"),
                                         (lambda lines: lines[:3] + [lines[4], lines[3]] + lines[5:], "rising")])
def test_garbled_table_fails(tmp_path, edit, words):
    lines = device_data.TABLE.read_text().splitlines()
    path = tmp_path / "table.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(device_data.DeviceDataError, match=words):
        device_data.read(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(device_data.DeviceDataError, match="no such file"):
        device_data.read(tmp_path / "table.csv")


# Circuit

def test_a_resistor_adds_its_thermal_noise():
    network = Network(2.44e9, 300.0)
    network.admittance("rfin", "0", 1 / 50)
    vector, density = network.noise[0]
    assert density == pytest.approx(4 * BOLTZMANN * 300 / 50)
    assert network.matrix[network.index["rfin"], network.index["rfin"]] == pytest.approx(1 / 50)
    assert vector[network.index["rfin"]] == 1


def test_a_capacitor_is_noiseless():
    network = Network(2.44e9, 300.0)
    network.capacitor("out", "rfout", 1e-12)
    assert not network.noise
    value = network.matrix[network.index["out"], network.index["rfout"]]
    assert value == pytest.approx(-1j * 2 * math.pi * 2.44e9 * 1e-12)


@pytest.mark.parametrize("field, value", [("cex", -1e-15), ("lg", 0.0), ("cpad_in", -1e-15), ("fingers_m1", 2.5)])
def test_bad_values_fail(field, value):
    from lna import description

    arguments = dict(vars(description.load().values))
    arguments[field] = value
    with pytest.raises(CircuitError, match=field):
        Values(**arguments)


def test_an_unknown_mode_fails():
    from lna import description

    finger = device_data.committed()["tt"].at(0.55)
    with pytest.raises(CircuitError, match="mode"):
        build(description.load().values, finger, "xg", corner("tt"), 2.44e9)


def test_rb_capacitance_by_hand():
    from lna import description

    values = replace(description.load().values, rb=50e3, feed="rppd", rb_segments=4, rb_width=0.5e-6)
    # 12.5 kohm less two 70 ohm heads at 260 ohm per square and 0.512 um: 24.34 um on the 5 nm grid; half of
    # (24.34 + 0.86) um x 0.5 um at 0.09 fF/um2 and (24.34 + 0.86 + 0.5) um of edge at 0.025 fF/um
    assert (12.5e3 - 140) * 0.512 / 260 == pytest.approx(24.3397, abs=1e-4)
    expected = 0.09e-15 * 0.5 * (24.34 + 0.86) * 0.5 + 0.025e-15 * (24.34 + 0.86 + 0.5)
    assert values.rb_length * 1e6 == pytest.approx(24.34, abs=1e-9)
    assert values.rb_capacitance == pytest.approx(expected, rel=1e-9)
    assert values.rb_capacitance == pytest.approx(1.21e-15, rel=0.01)


def test_rb_strips_are_the_drawn_resistor():
    from lna import description
    from pairloom.library import rb_resistor

    values = description.load().values
    drawn = rb_resistor()
    assert values.feed == "rppd"
    assert values.rb_segments == drawn.segments
    assert values.rb_width == pytest.approx(drawn.width.to("m").magnitude)
    assert values.rb_length == pytest.approx(drawn.length.to("m").magnitude, abs=1e-12)


def test_rb_network_has_a_node_between_each_pair_of_strips():
    from lna import description

    values = replace(description.load().values, rb_segments=4)
    network = build(values, device_data.committed()["tt"].at(0.55), "mg", corner("tt"), 2.44e9)
    assert [name for name in network.index if name.startswith("feed")] == ["feed1", "feed2", "feed3"]
    strip = values.rb_strip(corner("tt"))
    inner = network.index["feed2"]
    omega = 2 * math.pi * 2.44e9
    assert network.matrix[inner, inner] == pytest.approx(2 / strip + 2j * omega * values.rb_capacitance)


@pytest.mark.parametrize("field, value, words", [("feed", "rnokit", "feed"), ("rb_segments", 0, "rb_segments"),
                                                 ("rb_width", 0.1e-6, "rb_width")])
def test_a_garbled_feed_fails(field, value, words):
    from lna import description

    with pytest.raises(CircuitError, match=words):
        replace(description.load().values, **{field: value})
