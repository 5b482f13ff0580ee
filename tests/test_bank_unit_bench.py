# ----------------------------------------------------------------------
# test_bank_unit_bench.py   bank_unit.sp deck, post script and hand ratio
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import postrun
import pytest
from test_bank_bench import run_deck, without_end

from chrtile.benches.bank_unit import figures as unit_figures
from chrtile.benches.bank_unit import read_log
from chrtile.cells import bank_unit
from chrtile.draw.mim import cmim_capacitance
from chrtile.kits import get_kit
from chrtile.netlist import read_subcircuit
from chrtile.spice import figures, models, simulate

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
BENCH     = ROOT / "benches" / "bank_unit.sp"
SCHEMATIC = ROOT / "schematics" / "cap_bank_unit.spice"
CELL      = "cap_bank_unit"
BIAS_V    = 1.2
TOLERANCE = 0.05


def error(value, reference):
    return abs(value / reference - 1)


def run_post(*arguments):
    return postrun.run_post("bank_unit", *arguments)


def post_figures(*arguments):
    return postrun.post_figures("bank_unit", *arguments)


# ----------------------------------------------------------------------
# Hand ratio from the schematic's devices
# ----------------------------------------------------------------------

def unit_devices(path=SCHEMATIC):
    """MIM, switch and bias resistor on the SP side of the unit."""
    _, devices = read_subcircuit(CELL, path)
    side = [device for device in devices.values() if "SP" in device.nets]
    by_model = {device.model: device for device in side}
    assert sorted(by_model) == ["cap_cmim", "rppd", "sg13_lv_nmos"], side
    return by_model["cap_cmim"], by_model["sg13_lv_nmos"], by_model["rppd"]


def off_node_capacitance(folder, path=SCHEMATIC) -> float:
    """Capacitance (F) at SP of the off switch and SP's bias resistor, at 30 GHz."""
    _, switch, resistor = unit_devices(path)
    deck = "\n".join([
        "* cap_bank_unit off node capacitance",
        f".lib {models() / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models() / 'cornerRES.lib'} res_typ",
        ".temp 27",
        f"xs  sp g sn 0 sg13_lv_nmos w={switch.width}u l={switch.length}u ng={switch.fingers} m=1",
        f"xr  sp nb 0 rppd w={resistor.width}u l={resistor.length}u m=1",
        "vg  g  0 dc 0",
        f"vnb nb 0 dc {BIAS_V}",
        f"vsn sn 0 dc {BIAS_V}",
        f"vsp sp 0 dc {BIAS_V} ac 1",
        ".control",
        "ac lin 1 30g 30g",
        "let cp_ff = 1e15 * imag(-i(vsp) / v(sp)) / (2 * pi * real(frequency))",
        "print cp_ff",
        ".endc",
        ".end",
    ]) + "\n"
    return 1e-15 * simulate(folder, deck, "cp_ff")["cp_ff"]


def drawn_capacitance(corner="typical") -> float:
    """Capacitance (F) of the OUTP-side MIM box of the drawn cap_bank_unit."""
    layout, top, _ = bank_unit.build()
    layer = layout.layer(*get_kit("sg13g2").layer("MIM"))
    boxes = sorted((polygon.bbox() for polygon in kdb.Region(top.begin_shapes_rec(layer)).merged().each()),
                   key=lambda box: box.left)
    assert len(boxes) == 2, boxes
    return cmim_capacitance(boxes[0].width() * layout.dbu, boxes[0].height() * layout.dbu, corner)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    c_node = off_node_capacitance(tmp_path_factory.mktemp("cp"))
    code, log = run_deck(tmp_path_factory.mktemp("unit"), without_end(SCHEMATIC.read_text().splitlines()), BENCH)
    assert code == 0, log.read_text()
    return drawn_capacitance(), c_node, log


def test_drawn_mim_matches_the_schematic():
    mim, _, _ = unit_devices()
    assert drawn_capacitance() == pytest.approx(cmim_capacitance(mim.width, mim.length), rel=1e-9)


def test_ratio_matches_hand(typical):
    c_mim, c_node, log = typical
    assert error(1 + c_mim / c_node, post_figures(log)["unit_ratio"]) < TOLERANCE


def test_wrong_forms_miss(typical):
    c_mim, c_node, log = typical
    hand = 1 + c_mim / c_node
    rows = read_log(log)

    swapped = unit_figures({"on": rows["off"], "off": rows["on"]})["unit_ratio"]
    assert error(hand, swapped) > TOLERANCE

    half = 1 + c_mim / (c_node / 2)
    assert error(half, unit_figures(rows)["unit_ratio"]) > TOLERANCE


def test_typical_figures(typical):
    c_mim, _, log = typical
    found = post_figures(log)
    assert error(found["c_on_ff"], 1e15 * c_mim) < TOLERANCE
    assert found["c_off_ff"] < found["c_on_ff"]
    assert 20 < found["q_on"] < 80
    assert found["c_node_mismatch_ff"] < 0.01


def test_missing_cell_fails(tmp_path):
    code, log = run_deck(tmp_path, "", BENCH)
    assert code != 0
    assert "unknown subckt" in log.read_text()

    code, out, err = run_post(log)
    assert code != 0
    assert not figures(out)


# ----------------------------------------------------------------------
# Post script on synthetic logs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case", ["states", "off_first"])
def test_figures(case):
    found = post_figures(CASES / f"bank_unit_{case}.log")
    assert found["c_on_ff"] == pytest.approx(15.75)
    assert found["c_off_ff"] == pytest.approx(9.0)
    assert found["unit_ratio"] == pytest.approx(15.75 / 9.0, rel=1e-9)
    assert found["q_on"] == pytest.approx(669.337 / 16.9186, rel=1e-9)
    assert found["c_node_mismatch_ff"] == pytest.approx(1.0)


@pytest.mark.parametrize("case, larger", [("states", "on"), ("mismatch_off", "off")])
def test_mismatch_either_state(case, larger):
    rows = read_log(CASES / f"bank_unit_{case}.log")
    smaller = "off" if larger == "on" else "on"
    assert abs(rows[larger].c_outp_ff - rows[larger].c_outn_ff) == pytest.approx(1.0)
    assert abs(rows[smaller].c_outp_ff - rows[smaller].c_outn_ff) == pytest.approx(0.5)
    assert post_figures(CASES / f"bank_unit_{case}.log")["c_node_mismatch_ff"] == pytest.approx(1.0)


@pytest.mark.parametrize("case, message", [
    ("missing_on",     "no line for state on"),
    ("missing_off",    "no line for state off"),
    ("empty",          "no line for state on, off"),
    ("repeated_off",   "state off appears twice"),
    ("garbled",        "cannot be read"),
    ("garbled_number", "c_outn_ff '9.2.5' is not a number"),
    ("unknown_state",  "state 'of' is neither on nor off"),
    ("nan",            "im_z is nan"),
    ("re_zero",        "Re(Z) with the switch on is 0.0 ohm"),
    ("re_negative",    "Re(Z) with the switch off is -0.5 ohm"),
    ("c_off_zero",     "node capacitance with the switch off is 0.0 fF"),
])
def test_bad_log_fails(case, message):
    code, out, err = run_post(CASES / f"bank_unit_{case}.log")
    assert code != 0
    assert message in err
    assert not figures(out)


# ----------------------------------------------------------------------
# Hand ratio from a Cp split with wiring
# ----------------------------------------------------------------------

# Wiring of the size the extracted unit holds (doc/cap_bank.rst, Section 2), added to
# the schematic so that every part of the split is known exactly.
WIRING = {"ab": 4e-15, "vss": 4e-15, "tank": 0.67e-15}
SPLIT_TOLERANCE = 0.02


def wired_cell():
    lines = without_end(SCHEMATIC.read_text().splitlines()).splitlines()
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    added = [f"cab SP SN {WIRING['ab']}", f"cpv SP VSS {WIRING['vss']}", f"cnv SN VSS {WIRING['vss']}",
             f"cpt OUTP VSS {WIRING['tank']}", f"cnt OUTN VSS {WIRING['tank']}"]
    return "\n".join(lines[:end] + added + lines[end:])


def hand_ratio(c_mim, c_device, ab_count=2):
    """On over off per-node capacitance from the split; the tank-node wiring sits in both states."""
    cp = c_device + WIRING["vss"] + ab_count * WIRING["ab"]
    off = c_mim * cp / (c_mim + cp)
    return (c_mim + WIRING["tank"]) / (off + WIRING["tank"])


@pytest.fixture(scope="module")
def wired(tmp_path_factory, typical):
    c_mim, c_device, _ = typical
    code, log = run_deck(tmp_path_factory.mktemp("wired"), wired_cell(), BENCH)
    assert code == 0, log.read_text()
    return c_mim, c_device, log


def test_split_ratio_matches_bench(wired):
    c_mim, c_device, log = wired
    assert error(hand_ratio(c_mim, c_device), post_figures(log)["unit_ratio"]) < SPLIT_TOLERANCE


def test_split_counted_wrong_misses(wired):
    c_mim, c_device, log = wired
    bench = post_figures(log)["unit_ratio"]
    assert error(hand_ratio(c_mim, c_device, ab_count=1), bench) > SPLIT_TOLERANCE
    rows = read_log(log)
    swapped = unit_figures({"on": rows["off"], "off": rows["on"]})["unit_ratio"]
    assert error(hand_ratio(c_mim, c_device), swapped) > SPLIT_TOLERANCE
