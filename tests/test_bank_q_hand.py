# ----------------------------------------------------------------------
# test_bank_q_hand.py   equation 2 against the bank bench at typical
# ----------------------------------------------------------------------

import math
import re

import klayout.db as kdb
import pytest
from spicelib import SpiceEditor
from test_bank_bench import CELL, post_figures, run_deck, without_end

from chrtile.benches.bank import read_log
from chrtile.cells import cap_bank
from chrtile.draw.mim import cmim_capacitance
from chrtile.kits import get_kit
from chrtile.netlist import SCHEMATICS, SchematicError, read_subcircuit
from chrtile.sizing.bank import (SizingError, q_branch, switch_ron, unit_capacitance, unit_size,
                                 unit_switch)

UNIT      = SCHEMATICS / "cap_bank_unit.spice"
FREQUENCY = 30e9
TOLERANCE = 0.15


def error(value, reference):
    return abs(value / reference - 1)


def bank_and_unit():
    """The bank subcircuit and the unit it instantiates, for the bench."""
    return "\n".join(without_end(path.read_text().splitlines()) for path in (CELL, UNIT))


def drawn_unit_capacitances(corner="typical"):
    """Capacitance of the OUTP-side and the OUTN-side MIM of the drawn bit-0 unit of cap_bank."""
    layout, _, _ = cap_bank.build()
    unit = layout.cell(cap_bank.GROUPS["bit0"])
    mim = kdb.Region(unit.begin_shapes_rec(layout.layer(*get_kit("sg13g2").layer("MIM")))).merged()
    boxes = sorted((polygon.bbox() for polygon in mim.each()), key=lambda box: box.left)
    assert len(boxes) == 2, boxes
    return [cmim_capacitance(box.width() * layout.dbu, box.height() * layout.dbu, corner) for box in boxes]


def _unit_copy(tmp_path, pattern, replacement):
    text = UNIT.read_text()
    edited = re.sub(pattern, replacement, text, flags=re.MULTILINE)
    assert edited != text
    path = tmp_path / "cap_bank_unit.spice"
    path.write_text(edited)
    return path


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    ron = switch_ron("typical", folder=tmp_path_factory.mktemp("ron"))
    code, log = run_deck(tmp_path_factory.mktemp("bank"), bank_and_unit())
    assert code == 0, log.read_text()
    return ron, drawn_unit_capacitances()[0], post_figures(log)["q_code_15"], read_log(log)[15]


def test_drawn_unit_matches_the_schematic():
    assert drawn_unit_capacitances() == pytest.approx([unit_capacitance("typical")] * 2, rel=1e-9)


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


def test_bits_are_equal_units():
    # Every bit has the Q of one unit only when it is 2^b equal units on its own gate,
    # and the unit's series capacitance is half its MIM only when both MIMs are equal.
    circuit = SpiceEditor(str(CELL)).get_subcircuit_named("cap_bank")
    units = {f"B{bit}": 0 for bit in range(4)}
    for name in circuit.get_components():
        parameters = circuit.get_component_parameters(name)
        if str(parameters.get("Value")) != "cap_bank_unit":
            continue
        assert set(parameters) <= {"Value", "m"}, name
        outp, outn, gate, bias, ground = circuit.get_component_nodes(name)
        assert (outp, outn, bias, ground) == ("OUTP", "OUTN", f"N{gate}", "VSS"), name
        units[gate] += int(parameters.get("m", 1))
    assert units == {f"B{bit}": 2 ** bit for bit in range(4)}

    _, devices = read_subcircuit("cap_bank_unit")
    first, second = devices["XCP"], devices["XCN"]
    assert (first.width, first.length, first.multiplier) == (second.width, second.length, second.multiplier)
    assert unit_size() == (first.width, first.length)


# ----------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------

def test_q_branch_value():
    # a 13.7 ohm unit switch in series with half of a 15.64 fF unit MIM
    assert q_branch(1 / (2 * math.pi), 1.0, 1.0) == pytest.approx(1.0)
    assert q_branch(30e9, 13.7, 7.82e-15) == pytest.approx(49.52, rel=1e-3)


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
        switch_ron("typical", path=tmp_path / "cap_bank_unit.spice", folder=tmp_path)
    with pytest.raises(SchematicError, match="no schematic"):
        unit_capacitance("typical", path=tmp_path / "cap_bank_unit.spice")


def test_garbled_schematic_refused(tmp_path):
    garbled = _unit_copy(tmp_path, r"^((?:XS|XCP) .*?)w=\S+", r"\g<1>w=wide")
    assert garbled.read_text().count("w=wide") == 2
    with pytest.raises(SchematicError, match="no readable size"):
        unit_switch(garbled)
    with pytest.raises(SchematicError, match="no readable size"):
        unit_size(garbled)


@pytest.mark.parametrize("pattern, replacement, read, message", [
    (r"^XS .*\n", "", unit_switch, "cap_bank_unit has no switch XS"),
    (r"^(XS .*)m=1$", r"\g<1>m=2", unit_switch, "XS is sg13_lv_nmos m=2, not one sg13_lv_nmos"),
    (r"^(XS .*)sg13_lv_nmos", r"\g<1>sg13_lv_pmos", unit_switch, "XS is sg13_lv_pmos m=1"),
    (r"^(XCP .*)m=1$", r"\g<1>m=2", unit_size, "XCP is not one cap_cmim"),
])
def test_unit_off_the_sizing_is_refused(tmp_path, pattern, replacement, read, message):
    with pytest.raises(SchematicError, match=message):
        read(_unit_copy(tmp_path, pattern, replacement))
