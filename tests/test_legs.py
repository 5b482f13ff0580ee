# ----------------------------------------------------------------------
# test_legs.py   the I1 and I2 table and the benches that set the legs
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from chrtile.legs import (LegTableError, check_applied, check_deck, instances, read_table,
                          subcircuit_ports)

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
TABLE   = ROOT / "benches" / "legs.spice"
BENCHES = sorted((ROOT / "benches").glob("*.sp"))
VDD     = 1.2


def leg_benches():
    return [path for path in BENCHES if instances(path.read_text())]


def applied(table, vdd=VDD):
    return {code: (vdd * i1, vdd * i2) for code, (i1, i2) in table.items()}


# ----------------------------------------------------------------------
# The table
# ----------------------------------------------------------------------

def test_real_table_reads():
    table = read_table()
    assert sorted(table) == list(range(16))
    assert all(set(states) <= {0, 1} for states in table.values())
    assert read_table(TABLE) == table
    # the rows as printed, I1 then I2
    assert table[0] == (0, 0) and table[4] == (1, 0) and table[8] == (0, 1) and table[15] == (1, 1)


@pytest.mark.parametrize("case, message", [
    ("legs_code7_missing.spice",       "no row for code 7"),
    ("legs_value2.spice",              "leg_i2_code9 = 2 is not 0 or 1"),
    ("legs_func_skips_row.spice",      "leg_i1 does not reference leg_i1_code7"),
    ("legs_code_repeated.spice",       "code 3 repeated"),
    ("legs_garbled_param.spice",       "line 16: .*not a row"),
    ("legs_func_missing.spice",        r"no \.func leg_i2"),
    ("legs_func_swapped_rows.spice",   "out of order"),
    ("legs_func_wrong_code.spice",     "picks leg_i2_code8 for code == 9"),
])
def test_bad_table_refused(case, message):
    with pytest.raises(LegTableError, match=message):
        read_table(CASES / case)


def test_missing_table_refused(tmp_path):
    with pytest.raises(LegTableError, match="no leg table"):
        read_table(tmp_path / "legs.spice")


def test_refusals_are_value_errors():
    assert issubclass(LegTableError, ValueError)


# ----------------------------------------------------------------------
# Bench decks
# ----------------------------------------------------------------------

def test_bands_is_a_leg_bench():
    # guards the next test from passing on no bench at all
    assert ROOT / "benches" / "bands.sp" in leg_benches()


@pytest.mark.parametrize("bench", leg_benches(), ids=lambda path: path.name)
def test_benches_set_legs_from_table(bench):
    check_deck(bench.read_text())


@pytest.mark.parametrize("case, message", [
    ("legs_vi1_dc_vdd.sp",       r"bench line 18: 'vi1 .*dc \{vdd\}'.* must be set by"),
    ("legs_alter_vi1.sp",        r"bench line 26: 'alter vi1 dc = 1.2': alters vi1"),
    ("legs_second_source.sp",    r"second source on the I2 node i2 .*bench line 20: 'ileak"),
    ("legs_no_source.sp",        r"no source drives the I2 node i2 of bench line 7"),
    ("legs_swapped_sources.sp",  r"bench line 18: 'vi1 .*leg_i2\(code\)"),
    ("legs_bench_row.sp",        r"bench line 20: '\.param leg_i1_code3 = 1'"),
])
def test_bad_bench_refused(case, message):
    with pytest.raises(LegTableError, match=message):
        check_deck((CASES / case).read_text())


def test_leg_nodes_found_from_port_order():
    # en1 and en2 are the mirror's I1 and I2; the sources on nodes named i1
    # and i2 drive no leg and are not checked
    check_deck((CASES / "legs_tail_mirror_ok.sp").read_text())
    assert subcircuit_ports("vco_core").index("i1") == 8
    assert subcircuit_ports("tail_mirror").index("i1") == 2


def test_port_order_read_from_schematic(tmp_path):
    # with I1 and I2 exchanged in the .subckt line, bands.sp drives them wrongly
    for cell in ("vco_core", "vco_core_c", "tail_mirror"):
        text = (ROOT / "schematics" / f"{cell}.spice").read_text()
        (tmp_path / f"{cell}.spice").write_text(text.replace(" I1 I2 ", " I2 I1 ", 1))
    bands = (ROOT / "benches" / "bands.sp").read_text()
    with pytest.raises(LegTableError, match="must be set by"):
        check_deck(bands, schematics=tmp_path)
    with pytest.raises(LegTableError, match="must be set by"):
        check_deck((CASES / "legs_tail_mirror_ok.sp").read_text(), schematics=tmp_path)


def test_wrong_node_count_refused():
    bands = (ROOT / "benches" / "bands.sp").read_text()
    with pytest.raises(LegTableError, match="12 nodes for the 13 ports of vco_core_c"):
        check_deck(bands.replace("ibias  vdd  0  vco_core_c", "ibias  vdd  vco_core_c"))


def inline_bands():
    """bands.sp with vco_core_c, vco_core and tail_mirror written into the deck, as a test harness may."""
    cells = "".join((ROOT / "schematics" / f"{cell}.spice").read_text().replace(".end\n", "")
                    for cell in ("vco_core_c", "vco_core", "tail_mirror"))
    title, body = (ROOT / "benches" / "bands.sp").read_text().split("\n", 1)
    return f"{title}\n{cells}{body}"


def test_inline_definitions_pass():
    # vco_core's own X4 passes its I1 and I2 ports to the mirror
    check_deck(inline_bands())


def test_leg_set_inside_definition_refused():
    deck = inline_bands().replace("X4  CT IBIAS I1 I2 VDD VSS tail_mirror", "X4  CT IBIAS I1 LOCAL VDD VSS tail_mirror")
    with pytest.raises(LegTableError, match="I2 of tail_mirror inside .subckt vco_core is not one of its ports"):
        check_deck(deck)


def test_deck_without_core_passes():
    check_deck((ROOT / "benches" / "pair_op.sp").read_text())


# ----------------------------------------------------------------------
# Applied voltages against the table
# ----------------------------------------------------------------------

def test_applied_table_passes():
    check_applied(applied(read_table()), VDD)


def test_swapped_code_refused():
    pairs = applied(read_table())
    pairs[5] = pairs[5][::-1]
    pairs[9] = pairs[9][::-1]
    with pytest.raises(LegTableError, match="code 5: I1 at 0 V") as refused:
        check_applied(pairs, VDD)
    assert "code 9: I1 at 1.2 V" in str(refused.value)
    assert "code 4" not in str(refused.value)


@pytest.mark.parametrize("offset, passes", [(0.5e-3, True), (-0.5e-3, True), (2e-3, False), (-2e-3, False)])
def test_applied_tolerance(offset, passes):
    pairs = applied(read_table())
    pairs[12] = (pairs[12][0] + offset, pairs[12][1])
    pairs[0] = (pairs[0][0], pairs[0][1] + offset)
    if passes:
        check_applied(pairs, VDD)
    else:
        with pytest.raises(LegTableError, match="code 0: I2 .*\n  code 12: I1"):
            check_applied(pairs, VDD)


def test_missing_code_refused():
    pairs = applied(read_table())
    del pairs[7]
    with pytest.raises(LegTableError, match="code 7: no I1 and I2 applied"):
        check_applied(pairs, VDD)


def test_extra_code_and_nan_refused():
    pairs = applied(read_table())
    pairs[16] = (0.0, 0.0)
    with pytest.raises(LegTableError, match="code 16: not in the table"):
        check_applied(pairs, VDD)
    pairs = applied(read_table())
    pairs[3] = (float("nan"), 0.0)
    with pytest.raises(LegTableError, match="code 3: I1 at nan"):
        check_applied(pairs, VDD)


def test_given_table_used():
    table = {code: (1, 0) for code in range(16)}
    check_applied(applied(table, 1.0), 1.0, table)
    with pytest.raises(LegTableError):
        check_applied(applied(read_table(), 1.0), 1.0, table)
