# ----------------------------------------------------------------------
# test_varactor_range.py   small-signal range of the varactor pair
# ----------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from chrtile.netlist import read_subcircuit
from chrtile.spice import models, simulate

ROOT      = Path(__file__).resolve().parents[1]
CELL      = ROOT / "schematics" / "varactor.spice"
LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerCAP.lib", "cap_typ"), ("cornerRES.lib", "res_typ")]
TANK_DC   = 0.65       # centre tap level of the oscillating core, schematic level
STEP      = 4.601e-15  # one step of the unit-cell bank's schematic, (176.84 - 107.82) fF / 15
OMEGA     = 2 * math.pi * 30e9


def without_end(text):
    return "\n".join(line for line in text.splitlines() if line.strip().lower() != ".end")


def capacitance_per_node(folder, vtune):
    libraries = "\n".join(f".lib {models() / name} {section}" for name, section in LIBRARIES)
    deck = f"""* varactor range
{libraries}
.temp 27
{without_end(CELL.read_text())}
xdut  outp  outn  vtune  0  varactor
vtank tank  0     dc {TANK_DC}
vp    outp  tank  dc 0  ac 0.5
vn    outn  tank  dc 0  ac 0.5 180
vt    vtune 0     dc {vtune}
.control
ac lin 1 30g 30g
let c_node_ff = 1e15 * imag(-i(vp) / v(outp)) / {OMEGA}
let q_node = imag(-i(vp) / v(outp)) / real(-i(vp) / v(outp))
print c_node_ff q_node
.endc
.end
"""
    return simulate(folder, deck, "c_node_ff", "q_node")


@pytest.fixture(scope="module")
def ends(tmp_path_factory):
    return {vtune: capacitance_per_node(tmp_path_factory.mktemp(f"vt{vtune}"), vtune) for vtune in (0.0, 1.2)}


def test_small_signal_range_in_steps(ends):
    # The varactor is sized for about 2.3 steps in the large-signal sense, as the band
    # table shows it (chrtile architecture, Section 2.2). Its small-signal range at the
    # tank's DC level is larger, 2.50 steps at 2.54 um with the unit MIM of 11.81 fF;
    # a doubled or halved device falls outside.
    spread = (ends[0.0]["c_node_ff"] - ends[1.2]["c_node_ff"]) * 1e-15
    print(f"varactor per node: {ends[0.0]['c_node_ff']:.2f} fF at VTUNE 0 V, "
          f"{ends[1.2]['c_node_ff']:.2f} fF at 1.2 V, Q {ends[0.0]['q_node']:.1f} and {ends[1.2]['q_node']:.1f}")
    assert 2.5 < spread / STEP < 3.0


def test_largest_capacitance_against_gate_area(ends):
    # The model's oxide (toxo 2.2404 nm) gives 15.4 fF/um2. Inversion-layer depth and
    # poly depletion take about a fifth off, overlaps add a little, so the largest value
    # must lie within 35 % of Cox W L, which a doubled or halved device would miss.
    _, devices = read_subcircuit("varactor", CELL)
    device = devices["XVP"]
    cox = 3.9 * 8.854e-12 / 2.2404e-9 * 1e3          # fF/um2
    hand = cox * device.width * device.length * device.multiplier
    assert abs(ends[0.0]["c_node_ff"] / hand - 1) < 0.35
