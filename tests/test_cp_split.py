# ----------------------------------------------------------------------
# test_cp_split.py   Cp split of hand-written cap_bank_unit extractions
# ----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest
from test_bank_unit_bench import off_node_capacitance

from chrtile.draw.mim import cmim_capacitance
from chrtile.spice import figures

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
UNIT  = CASES / "cap_bank_unit.spice"     # the devices of the both-orders case
NODES = ("sp", "sn")


def run_split(*arguments):
    done = subprocess.run([sys.executable, "-m", "chrtile.benches.cp_split", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def split_figures(case, *arguments):
    code, out, err = run_split(CASES / f"cp_split_{case}.spice", *arguments)
    assert code == 0, err
    return figures(out)


def c_mim_ff(side, corner="typical"):
    return 1e15 * cmim_capacitance(side, side, corner)


# ----------------------------------------------------------------------
# Split of a full extraction
# ----------------------------------------------------------------------

def test_unit_split():
    found = split_figures("unit")
    assert found["cp_vss_ff_sp"] == pytest.approx(4.15)
    assert found["cp_vss_ff_sn"] == pytest.approx(2.05)
    for node in NODES:
        assert found[f"cp_ab_ff_{node}"] == pytest.approx(0.5)
        assert found[f"cp_device_ff_{node}"] > 0
        total = found[f"cp_device_ff_{node}"] + found[f"cp_vss_ff_{node}"] + 2 * found[f"cp_ab_ff_{node}"]
        assert found[f"cp_total_ff_{node}"] == pytest.approx(total, rel=1e-9)
        assert found[f"ratio_hand_{node}"] == pytest.approx(1 + c_mim_ff(3.2) / total, rel=1e-9)


def test_device_run_drives_the_mim_plate():
    # The bare SN net sits 300 Ohm away from the MIM plate and the switch, as a bias
    # resistor head can in an rc extraction; the reading must not move with it.
    unit, far = split_figures("unit"), split_figures("far_bare_net")
    assert far["cp_device_ff_sn"] == pytest.approx(unit["cp_device_ff_sn"], rel=0.005)


def test_device_run_drops_capacitors_and_mims():
    # Same devices with no extracted capacitor and a MIM forty times larger.
    unit, bare = split_figures("unit"), split_figures("devices")
    for node in NODES:
        assert bare[f"cp_device_ff_{node}"] == pytest.approx(unit[f"cp_device_ff_{node}"], rel=1e-6)
        assert bare[f"cp_vss_ff_{node}"] == 0
        assert bare[f"cp_ab_ff_{node}"] == 0
        assert bare[f"ratio_hand_{node}"] == pytest.approx(
            1 + c_mim_ff(20) / bare[f"cp_device_ff_{node}"], rel=1e-6)


def test_pair_in_both_orders_adds():
    found = split_figures("both_orders")
    for node in NODES:
        assert found[f"cp_ab_ff_{node}"] == pytest.approx(1 + 2)
    assert found["cp_vss_ff_sp"] == pytest.approx(0.7 + 0.9)

    # SN's capacitor to OUTP counts, since OUTP tops the other MIM.
    assert found["cp_vss_ff_sn"] == pytest.approx(0.4 + 0.3)


def test_device_part_matches_hand(tmp_path):
    # Both orders holds UNIT's devices, so its device part is the off switch
    # and bias resistor at SP of the unit bench's hand figure.
    found = split_figures("both_orders")
    hand = 1e15 * off_node_capacitance(tmp_path, UNIT)
    assert found["cp_device_ff_sp"] == pytest.approx(hand, rel=0.01)
    assert found["cp_device_ff_sn"] == pytest.approx(hand, rel=0.01)


def test_slow_corner():
    typical, slow = split_figures("unit"), split_figures("unit", "--corner", "slow")
    assert slow["cp_device_ff_sp"] != pytest.approx(typical["cp_device_ff_sp"], rel=1e-3)
    assert slow["ratio_hand_sp"] == pytest.approx(1 + c_mim_ff(3.2, "slow") / slow["cp_total_ff_sp"], rel=1e-9)


# ----------------------------------------------------------------------
# Refused netlists
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("no_sp",          "has no net SP"),
    ("no_sn",          "has no net SN"),
    ("garbled_value",  "line 9: capacitance '2.0.1f' is not a number"),
    ("nan_value",      "line 10: capacitance 'nan' is not a number"),
    ("negative_value", "line 11: capacitance -0.9f is not positive"),
    ("garbled_line",   "line 9: capacitor cannot be read"),
    ("wrong_cell",     "subcircuit 'cap_bank' is not cap_bank_unit"),
    ("no_mim",         "no cap_cmim sits on SP"),
    ("bad_model",      "ngspice exited with 1"),
])
def test_bad_netlist_fails(case, message):
    code, out, err = run_split(CASES / f"cp_split_{case}.spice")
    assert code != 0
    assert message in err
    assert not figures(out)


def test_missing_netlist_fails(tmp_path):
    code, out, err = run_split(tmp_path / "cap_bank_unit.spice")
    assert code != 0
    assert "no netlist" in err
    assert not figures(out)


def test_unknown_corner_fails():
    code, out, err = run_split(CASES / "cp_split_unit.spice", "--corner", "nokit")
    assert code != 0
    assert "invalid choice" in err
    assert not figures(out)
