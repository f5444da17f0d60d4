"""Wiring measurement tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.wiring import Column, Netlist, forced_ohm, read_positions, temperature_factor  # noqa: E402
from tests.support import ngspice  # noqa: E402

WIRED = """* NGSPICE file created from a test column
.subckt column_test pad vdd vss
X0 mid pad vss rtest
R0 vdd vdd.n0 2.0
R1 vdd.n0 mid 3.0
.ends
"""
PLAIN = """.subckt column_test pad vdd vss
X0 vdd pad vss rtest
.ends
"""
RESISTOR = """.subckt rtest a b bulk
R1 a b 500
.ends
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# netlists
def test_netlist_is_read(tmp_path):
    netlist = Netlist(write(tmp_path, "wired.spice", WIRED))
    assert netlist.name == "column_test" and netlist.ports == ["pad", "vdd", "vss"]
    assert [ohm for _, _, _, ohm in netlist.resistors] == [2.0, 3.0]
    assert netlist.devices == [("X0", ["mid", "pad", "vss"], "rtest")]


def test_text_scales_resistors_and_marks_rppd(tmp_path):
    text = WIRED.replace("rtest", "rppd l=6u w=4u")
    netlist = Netlist(write(tmp_path, "wired.spice", text))
    out = netlist.text("renamed", factor=1.5, postsim=True)
    assert ".subckt renamed pad vdd vss" in out
    assert "R1 vdd.n0 mid 4.5" in out and "postsim=1" in out


@pytest.mark.parametrize("broken", [
    WIRED.replace("3.0", "three"),
    WIRED.replace("R1 vdd.n0 mid 3.0", "R1 vdd.n0 3.0"),
    WIRED.replace("R0 vdd vdd.n0 2.0", "C0 vdd vdd.n0 2f"),
    WIRED.replace(".ends\n", ""),
    WIRED.replace("3.0", "-3.0"),
])
def test_garbled_netlist_fails(tmp_path, broken):
    with pytest.raises(MeasureError):
        Netlist(write(tmp_path, "wired.spice", broken))


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        Netlist(tmp_path / "none.spice")
    with pytest.raises(MeasureError):
        read_positions(tmp_path / "none.res.ext")


def test_positions_are_scaled(tmp_path):
    path = write(tmp_path, "x.res.ext", 'scale 1000 1 0.5\nrnode "vdd.n0" 0 1.5 4716 5180 0\n')
    assert read_positions(path) == {"vdd.n0": pytest.approx((23.58, 25.9))}


@pytest.mark.parametrize("text", ['rnode "vdd.n0" 0 1.5 4716 5180 0\n', 'scale 1000 1 0.5\nrnode "vdd.n0" 0\n', ""])
def test_garbled_positions_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        read_positions(write(tmp_path, "x.res.ext", text))


def test_forced_points_refuse_the_wrong_sign():
    assert forced_ohm("up", 1.2, 0.6, 0.001) == pytest.approx(600.0)
    assert forced_ohm("down", 1.2, 0.6, -0.001) == pytest.approx(600.0)
    with pytest.raises(MeasureError):
        forced_ohm("up", 1.2, 0.6, -0.001)
    with pytest.raises(MeasureError):
        forced_ohm("down", 1.2, 0.6, float("nan"))


def test_temperature_factor():
    assert temperature_factor(27) == 1.0 and temperature_factor(-40) == 1.0
    assert temperature_factor(125) == pytest.approx(1.343)


# known series resistance: 5 ohm of wiring before a 500 ohm device, then 1.5 times that when hot
@pytest.mark.parametrize("factor", [1.0, 1.5])
def test_series_of_a_known_network(tmp_path, factor):
    wired = Netlist(write(tmp_path, "wired.spice", WIRED))
    plain = Netlist(write(tmp_path, "plain.spice", PLAIN))
    deck = "\n".join([
        "known series", RESISTOR, wired.text("column_wired", factor), plain.text("column_plain"),
        "Vdd vdd 0 1.2", "Vw pw 0 0.6", "Vp pp 0 0.6",
        "Xw pw vdd 0 column_wired", "Xp pp vdd 0 column_plain",
        ".control", "set numdgt=12", "op", "let iw = i(vw)", "let ip = i(vp)", "echo currents $&iw $&ip", ".endc", ".end", ""])
    log = ngspice(deck, tmp_path)
    iw, ip = (float(word) for word in next(line for line in log.splitlines() if line.startswith("currents")).split()[1:])
    series = forced_ohm("up", 1.2, 0.6, iw) - forced_ohm("up", 1.2, 0.6, ip)
    assert series == pytest.approx(5.0 * factor, rel=1e-3)


# current a cut through a stack of islands, and along a strip
def square(x, y, size=1.0):
    return {"hull": [[x, y], [x + size, y], [x + size, y + size], [x, y + size]], "holes": []}


def test_stack_currents(tmp_path):
    # a device terminal on Metal1 feeds 0.4 mA up a stack of arrays to the zq port on TopMetal1
    netlist = Netlist(write(tmp_path, "wired.spice", """.subckt column_test zq vss
X0 a.t0 vss vss dev
R0 a.t0 zq 10.0
.ends
"""))
    positions = {"a.t0": (0.5, 0.5), "zq": (0.5, 0.5)}
    islands = {metal: [square(0, 0)] for metal in ("m1", "m2", "m3", "m4", "m5", "m6")}
    islands["m7"] = []
    cuts = {"via1": 4, "via2": 2, "via3": 1, "via4": 1, "via5": 1}
    arrays = [{"via": via, "cuts": count, "below": 0, "above": 0, "box": [0.4, 0.4, 0.6, 0.6]}
              for via, count in cuts.items()]
    column = Column(netlist, positions, {"islands": islands, "arrays": arrays}, "ngspice()")
    volts = {"a.t0": 4e-3, "zq": 0.0, "vss": 0.0}
    found, gate = column.em(volts, {node: node for node in volts}, 1.0)
    ratios = {what.split(" at")[0]: ratio for ratio, what in found}
    assert ratios["via1 array of 4"] == pytest.approx(0.1e-3 / 0.2e-3)
    assert ratios["via2 array of 2"] == pytest.approx(0.2e-3 / 0.2e-3)
    assert ratios["via5 array of 1"] == pytest.approx(0.4e-3 / 0.7e-3)
    assert found[0][0] == pytest.approx(2.0) and gate == 0.0


def test_strip_current(tmp_path):
    # 1.0 mA along a Metal2 strip 0.5 um wide, whose resistor matches its sheet resistance; a
    # resistor that does not match it is left out
    netlist = Netlist(write(tmp_path, "wired.spice", """.subckt column_test vss
X0 b.n0 b.n2 vss dev
R0 b.n0 b.n1 0.88
R1 b.n1 b.n2 9.0
.ends
"""))
    positions = {"b.n0": (11.0, 0.25), "b.n1": (16.0, 0.25), "b.n2": (19.0, 0.25)}
    strip = {"hull": [[10.0, 0.0], [20.0, 0.0], [20.0, 0.5], [10.0, 0.5]], "holes": []}
    islands = {metal: [] for metal in ("m1", "m3", "m4", "m5", "m6", "m7")}
    islands["m2"] = [strip]
    arrays = [{"via": "via1", "cuts": 1, "below": 0, "above": 0, "box": [30.0, 0.0, 30.2, 0.2]}]
    column = Column(netlist, positions, {"islands": {**islands, "m1": [square(30, 0)]}, "arrays": arrays},
                    "ngspice()")
    found, gate = column.metal_ratios([1.0e-3, 1.0e-3])
    assert len(found) == 1 and found[0][0] == pytest.approx(1.0e-3 / 0.5e-3)
    assert column.judged == 1 and column.skipped == 1


def test_current_off_every_island_fails(tmp_path):
    netlist = Netlist(write(tmp_path, "wired.spice", """.subckt column_test zq vss
X0 a.t0 vss vss dev
R0 a.t0 zq 10.0
.ends
"""))
    positions = {"a.t0": (5.0, 5.0), "zq": (0.5, 0.5)}
    islands = {metal: [square(0, 0)] for metal in ("m1", "m2", "m3", "m4", "m5", "m6")}
    islands["m7"] = []
    arrays = [{"via": f"via{k}", "cuts": 1, "below": 0, "above": 0, "box": [0.4, 0.4, 0.6, 0.6]} for k in range(1, 6)]
    column = Column(netlist, positions, {"islands": islands, "arrays": arrays}, "ngspice()")
    with pytest.raises(MeasureError):
        column.em({"a.t0": 4e-3, "zq": 0.0, "vss": 0.0}, {"a.t0": "a.t0", "zq": "zq", "vss": "vss"}, 1.0)
