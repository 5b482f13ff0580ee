# ----------------------------------------------------------------------
# test_bank_q_hand.py   equation 2 against the bank bench at typical
# ----------------------------------------------------------------------

import math
import re

import klayout.db as kdb
import pytest
from spicelib import SpiceEditor
from test_bank_bench import CELL, bank_cell, post_figures, run_deck

from chrtile.benches.bank import read_log
from chrtile.cells import cap_bank
from chrtile.draw.mim import cmim_capacitance
from chrtile.kits import get_kit
from chrtile.netlist import SchematicError, read_subcircuit
from chrtile.sizing.bank import (SizingError, q_branch, switch_ron, unit_capacitance, unit_size,
                                 unit_switch)

FREQUENCY = 30e9
TOLERANCE = 0.15


def error(value, reference):
    return abs(value / reference - 1)


def drawn_unit_capacitance(corner="typical"):
    """Unit capacitance from the MIM box of the drawn bit-0 unit of cap_bank."""
    layout, _, _ = cap_bank.build()
    unit = layout.cell(cap_bank.GROUPS["p"]["bit0"])
    box = kdb.Region(unit.begin_shapes_rec(layout.layer(*get_kit("sg13g2").layer("MIM")))).bbox()
    return cmim_capacitance(box.width() * layout.dbu, box.height() * layout.dbu, corner)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    ron = switch_ron("typical", folder=tmp_path_factory.mktemp("ron"))
    code, log = run_deck(tmp_path_factory.mktemp("bank"), bank_cell())
    assert code == 0, log.read_text()
    return ron, drawn_unit_capacitance(), post_figures(log)["q_code_15"], read_log(log)[15]


def test_drawn_unit_matches_the_schematic():
    assert drawn_unit_capacitance() == pytest.approx(unit_capacitance("typical"), rel=1e-9)


# ----------------------------------------------------------------------
# Hand Q against the .ac Q of code 15
# ----------------------------------------------------------------------

def test_hand_q_matches_ac(typical):
    ron, c_unit, q_ac, _ = typical
    hand = q_branch(FREQUENCY, ron, c_unit / 2)
    assert error(hand, q_ac) < TOLERANCE


def test_wrong_forms_miss(typical):
    ron, c_unit, q_ac, _ = typical

    # equation 2 as printed in the paper, which is 1/Q
    printed = 2 * math.pi * FREQUENCY * ron * c_unit
    assert error(printed, q_ac) > TOLERANCE

    # series capacitance off by 2 either way
    assert error(q_branch(FREQUENCY, ron, c_unit), q_ac) > TOLERANCE
    assert error(q_branch(FREQUENCY, ron, c_unit / 4), q_ac) > TOLERANCE


def test_ron_matches_bank_resistance(typical):
    # At code 15 the four branches hold 15 unit switches in parallel.
    ron, _, _, row = typical
    assert error(ron / 15, row.re_z) < TOLERANCE
    assert error(ron / 30, row.re_z) > TOLERANCE
    assert error(ron * 2 / 15, row.re_z) > TOLERANCE


def test_bits_scale_from_unit():
    # Every bit has the Q of bit 0 only when its switch and units scale together.
    _, devices = read_subcircuit("cap_bank")
    switch = unit_switch()
    circuit = SpiceEditor(str(CELL)).get_subcircuit_named("cap_bank")
    unit = circuit.get_component_parameters("XCP0")
    for bit in range(4):
        device = devices[f"XS{bit}"]
        assert device.width == pytest.approx(2 ** bit * switch.width)
        assert device.fingers == 2 ** bit * switch.fingers
        assert device.length == switch.length
        for side in ("XCP", "XCN"):
            units = circuit.get_component_parameters(f"{side}{bit}")
            assert int(units["m"]) == 2 ** bit
            assert (str(units["w"]), str(units["l"])) == (str(unit["w"]), str(unit["l"]))


# ----------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------

def test_q_branch_value():
    assert q_branch(1 / (2 * math.pi), 1.0, 1.0) == pytest.approx(1.0)
    assert q_branch(30e9, 20.0, 6.5e-15) == pytest.approx(40.81, rel=1e-3)


@pytest.mark.parametrize("arguments", [
    (0, 20.0, 6.5e-15),
    (30e9, -20.0, 6.5e-15),
    (30e9, 20.0, 0.0),
    (30e9, math.nan, 6.5e-15),
    (math.inf, 20.0, 6.5e-15),
    (30e9, "20", 6.5e-15),
])
def test_q_branch_refuses(arguments):
    with pytest.raises(SizingError):
        q_branch(*arguments)


def test_unknown_corner_refused(tmp_path):
    with pytest.raises(SizingError, match="no corner named 'nominal'"):
        switch_ron("nominal", folder=tmp_path)


def test_missing_schematic_refused(tmp_path):
    with pytest.raises(SchematicError, match="no schematic"):
        switch_ron("typical", path=tmp_path / "cap_bank.spice", folder=tmp_path)
    with pytest.raises(SchematicError, match="no schematic"):
        unit_capacitance("typical", path=tmp_path / "cap_bank.spice")


def test_garbled_schematic_refused(tmp_path):
    garbled = tmp_path / "cap_bank.spice"
    text = re.sub(r"^(XS0 .*?)w=\S+", r"\g<1>w=wide", CELL.read_text(), flags=re.MULTILINE)
    garbled.write_text(re.sub(r"^(XCP0 .*?)w=\S+", r"\g<1>w=wide", text, flags=re.MULTILINE))
    assert garbled.read_text().count("w=wide") == 2
    with pytest.raises(SchematicError, match="no readable size"):
        unit_switch(garbled)
    with pytest.raises(SchematicError, match="no readable size"):
        unit_size(garbled)
