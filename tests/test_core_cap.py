"""Core pad capacitance deck tests."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tests.support import ngspice  # noqa: E402

DECK = ROOT / "bench/core_cap.sp"
VDD = 1.2
BASE_FF = 100.0


def stub_core(weights):
    """a core whose pad capacitance is known for every code of each half

    Each leg adds its weight in fF times 1 (leg 0) or 2**(k-1) (leg k), for its kind and state:
    weights holds p_on, p_off, n_on and n_off. Only slice 0's gates are read, since the deck drives
    every slice alike.
    """
    gates = " ".join(" ".join(f"gp{s}_{k}" for k in range(7)) + " " + " ".join(f"gn{s}_{k}" for k in range(7))
                     for s in range(12))
    replica = " ".join(f"rp{k}" for k in range(7)) + " " + " ".join(f"rn{k}" for k in range(7))
    lines = [f".subckt ludvane_core vdd vss pad zq mid {gates} {replica}",
             f"cbase pad vss {BASE_FF}f",
             "rzq zq vss 1k",
             "rmid mid vss 1k"]
    # A leg's capacitor hangs on a conductance of its gate level in siemens, or of the supply less it,
    # which AC linearises at the operating point; ngspice's own switch stays open in AC.
    for kind, on_level, off_level in (("p", "vdd - v(gate)", "v(gate)"), ("n", "v(gate)", "vdd - v(gate)")):
        for k in range(7):
            scale = 1 if k == 0 else 2 ** (k - 1)
            gate = f"g{kind}0_{k}"
            for state, level in (("on", on_level), ("off", off_level)):
                node = f"{kind}{state}{k}"
                conductance = level.replace("gate", gate).replace("vdd", "{vdd}")
                lines += [f"b{node} pad {node} i = v(pad, {node})*({conductance})",
                          f"r{node} {node} vss 1e12",
                          f"c{node} {node} vss {weights[kind + '_' + state] * scale}f"]
    lines.append(".ends")
    return "\n".join(lines)


def expected_ff(weights, up, code):
    """the stub's capacitance: the active half's base leg on and its legs by the code, the other half off"""
    p_on, p_off, n_on, n_off = (weights[name] for name in ("p_on", "p_off", "n_on", "n_off"))
    if up:
        return BASE_FF + p_on * (1 + code) + p_off * (63 - code) + n_off * 64
    return BASE_FF + p_off * 64 + n_on * (1 + code) + n_off * (63 - code)


def run_deck(folder, weights):
    title, body = DECK.read_text().split("\n", 1)
    log = ngspice("\n".join([title, f".param vdd={VDD}", stub_core(weights), body]), folder)
    runs = re.findall(r"^pulling ([01]) \(1 up, 0 down\) code (\d+): (\S+) fF$", log, re.M)
    figures = dict(re.findall(r"^(pad_cap\w*) = (\S+)$", log, re.M))
    return runs, figures


MIXED = {"p_on": 1.0, "p_off": 10.0, "n_on": 4.0, "n_off": 2.0}
OFF_LEGS = {"p_on": 0.0, "p_off": 1.0, "n_on": 0.0, "n_off": 10.0}


def test_every_code_of_both_halves(tmp_path):
    runs, _ = run_deck(tmp_path, MIXED)
    print(f"{len(runs)} codes read")
    assert sorted((int(up), int(code)) for up, code, _ in runs) == [(up, code) for up in (0, 1) for code in range(64)]
    for up, code, value in runs:
        assert float(value) == pytest.approx(expected_ff(MIXED, up == "1", int(code)), rel=1e-3), (up, code)


@pytest.mark.parametrize("weights, worst", [(MIXED, (996.0, "63", "0")), (OFF_LEGS, (803.0, "0", "1"))])
def test_worst_code_and_half(weights, worst, tmp_path):
    _, figures = run_deck(tmp_path, weights)
    print(f"worst {figures.get('pad_cap_ff')} fF at code {figures.get('pad_cap_code')}, "
          f"pulling up {figures.get('pad_cap_pullup')}")
    assert float(figures["pad_cap_ff"]) == pytest.approx(worst[0], rel=1e-3)
    assert (figures["pad_cap_code"], figures["pad_cap_pullup"]) == worst[1:]


def test_a_short_sweep_prints_no_figure(tmp_path):
    title, body = DECK.read_text().split("\n", 1)
    assert body.count("while code < 64") == 1
    body = body.replace("while code < 64", "while code < 63")
    log = ngspice("\n".join([title, f".param vdd={VDD}", stub_core(MIXED), body]), tmp_path)
    assert "only 126 of 128 codes gave a capacitance" in log
    assert not re.search(r"^pad_cap\w* =", log, re.M)
