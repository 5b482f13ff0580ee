# ----------------------------------------------------------------------
# test_pair_op.py   pair_op bench against device probes and hand sums
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from chrtile.spice import figures, kit_ngspice, run_ngspice

ROOT   = Path(__file__).resolve().parents[1]
BENCH  = ROOT / "benches" / "pair_op.sp"
CELL   = ROOT / "schematics" / "cross_pair.spice"
KIT    = kit_ngspice()
OMEGA  = 2 * math.pi * 30e9
DEVICE = "@n.xdut.xm{index}.nsg13_lv_nmos[{name}]"
PROBES = ["ids", "gm", "gds", "rg", "cdd", "cdg", "cgg", "cgd", "cjd", "cgsol", "cgdol"]


# ----------------------------------------------------------------------
# Deck assembly and ngspice runs
# ----------------------------------------------------------------------

def without_end(lines):
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def deck_body(path):
    return without_end(path.read_text().splitlines()[1:])


def pair_cell(width1="15u", width2="15u"):
    text = without_end(CELL.read_text().splitlines())
    text = re.sub(r"(XM1 .*?)w=\S+", rf"\g<1>w={width1}", text)
    return re.sub(r"(XM2 .*?)w=\S+", rf"\g<1>w={width2}", text)


def run_pair(folder, cell, body):
    models = KIT / "models" / "cornerMOSlv.lib"
    return run_ngspice(folder, f"* pair_op test\n.lib {models} mos_tt\n.temp 27\n{cell}\n{body}\n.end\n")


def run_bench(folder, cell):
    code, text = run_pair(folder, cell, deck_body(BENCH))
    assert code == 0, text
    return figures(text)


def run_probes(folder, cell, volts):
    lines = ["xdut outp outn 0 cross_pair", f"vp outp 0 dc {volts}", f"vn outn 0 dc {volts}", ".control", "op"]
    for index in (1, 2):
        for name in PROBES:
            lines.append(f"let m{index}_{name} = {DEVICE.format(index=index, name=name)}")
            lines.append(f"print m{index}_{name}")
    lines.append(".endc")
    code, text = run_pair(folder, cell, "\n".join(lines))
    assert code == 0, text
    found = figures(text)
    return [{name: found[f"m{index}_{name}"] for name in PROBES} for index in (1, 2)]


# ----------------------------------------------------------------------
# Hand sums for one node, from the drain device and the gate device
# ----------------------------------------------------------------------

def gate_total(device):
    return device["cgg"] + device["cgsol"] + device["cgdol"]


def gate_differential(device):
    return gate_total(device) + device["cgd"] + device["cgdol"]


def node_capacitance_ff(drain, gate):
    intrinsic = drain["cdd"] + drain["cdg"] + gate["cgg"] + gate["cgd"]
    overlap   = 2 * drain["cgdol"] + 2 * gate["cgdol"] + gate["cgsol"]

    # The model's gate resistance delays the drain current, which adds
    # gm * rg times the gate's own load to the drain node.
    delay = drain["gm"] * drain["rg"] * gate_differential(drain)
    return 1e15 * (intrinsic + overlap + drain["cjd"] + delay)


def node_conductance_ms(drain, gate):
    gate_loss  = OMEGA ** 2 * gate["rg"] * gate_total(gate) * gate_differential(gate)
    drain_loss = OMEGA ** 2 * drain["rg"] * (drain["cdg"] + drain["cgdol"]) * gate_differential(drain)
    return 1e3 * (drain["gds"] - drain["gm"] + gate_loss + drain_loss)


# ----------------------------------------------------------------------
# Bench against probes
# ----------------------------------------------------------------------

def compare(bench, first, second):
    assert bench["id1_ma"] + bench["id2_ma"] == pytest.approx(2.5, rel=1e-3)
    assert bench["id1_ma"] == pytest.approx(1e3 * first["ids"], rel=1e-3)
    assert bench["id2_ma"] == pytest.approx(1e3 * second["ids"], rel=1e-3)

    assert bench["gm1_ms"] == pytest.approx(1e3 * first["gm"], rel=1e-3)
    assert bench["gm2_ms"] == pytest.approx(1e3 * second["gm"], rel=1e-3)
    assert bench["gds1_ms"] == pytest.approx(1e3 * first["gds"], rel=1e-2)
    assert bench["gds2_ms"] == pytest.approx(1e3 * second["gds"], rel=1e-2)

    assert bench["c_outp_ff"] == pytest.approx(node_capacitance_ff(first, second), rel=1e-2)
    assert bench["c_outn_ff"] == pytest.approx(node_capacitance_ff(second, first), rel=1e-2)
    assert bench["g_outp_ms"] == pytest.approx(node_conductance_ms(first, second), rel=1e-2)
    assert bench["g_outn_ms"] == pytest.approx(node_conductance_ms(second, first), rel=1e-2)


def test_typical_schematic_against_probes(tmp_path):
    cell = pair_cell()
    bench = run_bench(tmp_path, cell)
    first, second = run_probes(tmp_path, cell, bench["vop_v"])

    assert 0.6 < bench["vop_v"] < 0.9
    assert first["ids"] == pytest.approx(1.25e-3, rel=1e-3)
    compare(bench, first, second)


@pytest.mark.parametrize("width1, width2", [("15u", "10u"), ("10u", "15u")])
def test_unequal_devices_both_orders(tmp_path, width1, width2):
    cell = pair_cell(width1, width2)
    bench = run_bench(tmp_path, cell)
    first, second = run_probes(tmp_path, cell, bench["vop_v"])

    wider_first = width1 == "15u"
    assert (bench["id1_ma"] > bench["id2_ma"]) == wider_first
    assert (bench["gm1_ms"] > bench["gm2_ms"]) == wider_first

    # The gate and its Miller share outweigh the drain, so each node follows
    # the device whose gate it drives.
    assert (bench["c_outn_ff"] > bench["c_outp_ff"]) == wider_first
    compare(bench, first, second)


# ----------------------------------------------------------------------
# Bias search limit and broken cells
# ----------------------------------------------------------------------

def test_pair_just_inside_sweep(tmp_path):
    bench = run_bench(tmp_path, pair_cell("3.3u", "3.3u"))
    assert 1.19 < bench["vop_v"] < 1.2


def test_pair_just_past_sweep_fails(tmp_path):
    code, text = run_pair(tmp_path, pair_cell("3.25u", "3.25u"), deck_body(BENCH))
    assert code != 0
    assert "Error: the pair does not carry 2.5 mA" in text
    assert not figures(text)


def test_missing_cell_fails(tmp_path):
    code, text = run_pair(tmp_path, "", deck_body(BENCH))
    assert code != 0
    assert "unknown subckt" in text
    assert not figures(text)


def test_garbled_cell_fails(tmp_path):
    cell = pair_cell().replace("XM2 OUTN OUTP VSS VSS", "XM2 OUTN OUTP")
    code, text = run_pair(tmp_path, cell, deck_body(BENCH))
    assert code != 0
    assert "too few nodes" in text
    assert not figures(text)
