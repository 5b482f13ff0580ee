# ----------------------------------------------------------------------
# test_tail_mirror_layout.py   mirror grid, ntap ring and mirror placement
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from chrtile.cells import tail_mirror
from chrtile.checks import centroid
from chrtile.checks.gds import labels
from chrtile.draw.canvas import Canvas, DrawError, new_layout
from chrtile.draw.ring import ntap_ring
from chrtile.kits import get_kit
from chrtile.netlist import SCHEMATICS, SchematicError, read_subcircuit
from chrtile.place.patterns import SPARE, PatternError, mirror_grid

KIT = get_kit("sg13g2")
CASES = Path(__file__).resolve().parent / "cases"
COUNTS = {"XMD": 1, "XM0": 18, "XM1": 6, "XM2": 12}


def _doubled_sums(grid, group):
    """Slot positions summed in half-slot units about the centre, exact."""
    rows, columns = len(grid), len(grid[0])
    slots = [(2 * c - (columns - 1), 2 * r - (rows - 1))
             for r, line in enumerate(grid) for c, name in enumerate(line) if name == group]
    return len(slots), sum(x for x, _ in slots), sum(y for _, y in slots)


def _region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*KIT.layer(name)))).merged()


# ----------------------------------------------------------------------
# Mirror grid
# ----------------------------------------------------------------------

def test_grid_centres_every_group_exactly():
    grid = mirror_grid(COUNTS, 3, 13)
    for group, count in COUNTS.items():
        assert _doubled_sums(grid, group) == (count, 0, 0), group
    assert grid[1][6] == "XMD"
    assert _doubled_sums(grid, SPARE)[0] == 39 - 37


def test_grid_keeps_groups_apart_and_spares_at_row_ends():
    grid = mirror_grid(COUNTS, 3, 13)
    for r, line in enumerate(grid):
        for c, name in enumerate(line):
            if name == SPARE:
                assert c in (0, 12)
                continue
            if c + 1 < 13:
                assert line[c + 1] != name, (r, c)
            if r + 1 < 3:
                assert grid[r + 1][c] != name, (r, c)


def test_grid_does_not_follow_the_order_of_counts():
    forward = mirror_grid({"A": 7, "B": 3, "C": 1}, 3, 5)
    backward = mirror_grid({"C": 1, "B": 3, "A": 7}, 3, 5)
    mirrored = [line[::-1] for line in backward]
    assert forward in (backward, mirrored)
    for group, count in (("A", 7), ("B", 3), ("C", 1)):
        assert _doubled_sums(forward, group) == (count, 0, 0)


def test_grid_filled_exactly_and_one_unit_over():
    grid = mirror_grid({"A": 1, "B": 8}, 3, 3)
    assert _doubled_sums(grid, "B") == (8, 0, 0)
    with pytest.raises(PatternError, match="10 units do not fit 3 by 3"):
        mirror_grid({"A": 1, "B": 9}, 3, 3)


@pytest.mark.parametrize("counts, rows, columns, message", [
    ({"A": 1, "B": 1}, 2, 2, "group A has an odd count and cannot centre on 2 rows"),
    ({"A": 1, "B": 1, "C": 7}, 3, 3, "groups A and B each have one unit"),
    ({"A": 1, "B": 3}, 1, 5, r"no assignment of 1 by 5 slots centres every group \(counts A=1, B=3\)"),
    ({"XMD": 1, "XM0": 12, "XM1": 3, "XM2": 7}, 3, 7, "23 units do not fit 3 by 7"),
    ({"A": 0}, 3, 3, "group A needs a whole number of units, not 0"),
    ({"A": 2.5}, 3, 3, "group A needs a whole number of units"),
    ({"dummy": 2}, 3, 3, "has the name of the spare slots"),
    ({"A": 2}, 0, 3, "whole number of rows"),
    ({}, 3, 3, "at least one group"),
])
def test_grid_refuses(counts, rows, columns, message):
    with pytest.raises(PatternError, match=message):
        mirror_grid(counts, rows, columns)


def test_grid_search_stops_at_its_step_limit():
    with pytest.raises(PatternError, match="no centred assignment found in 5 search steps"):
        mirror_grid(COUNTS, 3, 13, steps=5)


# ----------------------------------------------------------------------
# ntap ring
# ----------------------------------------------------------------------

def test_ntap_ring_is_closed_in_its_well():
    layout = new_layout(KIT)
    cell = layout.create_cell("top")
    ring = ntap_ring(Canvas(layout, cell, KIT), "ring", "VDD", 0.0, 0.0, 1.0, 3.0)
    activ = _region(layout, cell, "Activ")
    assert activ.count() == 1 and next(activ.each()).holes() == 1
    assert (activ & kdb.Region(kdb.Box(-30, -30, 1030, 3030))).is_empty()
    well = _region(layout, cell, "NWell")
    assert (activ.sized(int(KIT.rule("NW.e") * 1000)) - well).is_empty()
    assert (kdb.Region(kdb.Box(0, 0, 1000, 3000)) - well).is_empty()
    contacts = _region(layout, cell, "Cont")
    assert contacts.count() > 10
    assert (contacts - activ).is_empty() and (contacts - _region(layout, cell, "Metal1")).is_empty()
    assert ring.metal == pytest.approx((-0.39, -0.39, 1.39, 3.39))


@pytest.mark.parametrize("box, message", [
    ((0.0, 0.0, 0.995, 3.0), "less than 1 um"),
    ((0.0, 0.0, 4.0025, 3.0), "off the grid"),
])
def test_ntap_ring_refuses_bad_boxes(box, message):
    layout = new_layout(KIT)
    with pytest.raises(DrawError, match=message):
        ntap_ring(Canvas(layout, layout.create_cell("top"), KIT), "ring", "VDD", *box)


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    placement = tail_mirror.place()
    path = tmp_path_factory.mktemp("mirror") / "tail_mirror.gds"
    placement.layout.write(str(path))
    return placement, path


def test_placement_is_centred(placed):
    placement, path = placed
    report = centroid.check(path, "tail_mirror", placement.groups, dummies=placement.dummies)
    print(report.table())
    assert report.ok
    assert report.units == COUNTS


def test_gate_area_matches_schematic_and_drawn_dummies(placed):
    placement, _ = placed
    layout, top = placement.layout, placement.top
    activ = _region(layout, top, "Activ")
    pmos = (activ & _region(layout, top, "GatPoly") & _region(layout, top, "NWell")).area() * layout.dbu ** 2

    # dummies as drawn, from their own cells
    dummies = 0.0
    for name in placement.dummies:
        cell = layout.cell(name)
        poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*KIT.layer("GatPoly"))))
        instances = top.begin_instances_rec()
        instances.targets = [cell.cell_index()]
        while not instances.at_end():
            dummies += (poly.transformed(instances.trans() * instances.inst_trans()) & activ).area()
            instances.next()
    dummies *= layout.dbu ** 2

    _, devices = read_subcircuit("tail_mirror")
    drawn = sum(d.width * d.length * d.multiplier for n, d in devices.items()
                if d.model == KIT.PMOS and not n.startswith("XD"))
    listed = sum(d.width * d.length * d.multiplier for n, d in devices.items() if n.startswith("XD"))
    assert dummies == pytest.approx(3 * 2 * 8.0 + 2 * 16.0)
    assert pmos == pytest.approx(drawn + dummies)
    assert listed == pytest.approx(dummies)


def test_terminals_are_metal_inside_area(placed):
    placement, _ = placed
    layout, top = placement.layout, placement.top
    x1, y1, x2, y2 = placement.area
    assert max(x2 - x1, y2 - y1) < 50.0
    assert set(placement.terminals) == {"CT", "IBIAS", "G1", "G2", "I1", "I2"}
    assert set(placement.classes) == set(placement.terminals)
    assert {net for net, name in placement.classes.items() if name == "wide"} == {"CT"}
    for net, boxes in placement.terminals.items():
        for metal, (a, b, c, d) in boxes:
            assert metal in KIT.METALS, (net, metal)
            assert x1 <= a < c <= x2 and y1 <= b < d <= y2, (net, metal, (a, b, c, d))
            assert c - a >= 0.42 - 1e-9 and d - b >= 0.42 - 1e-9, (net, (a, b, c, d))
            box = kdb.Region(kdb.Box(*(KIT.dbu_of(v) for v in (a, b, c, d))))
            assert (box - _region(layout, top, metal)).is_empty(), (net, metal, (a, b, c, d))
    bus = [box for metal, box in placement.terminals["CT"] if metal == "Metal3"]
    assert len(bus) == 1 and bus[0][3] - bus[0][1] >= 2.2
    assert len(placement.terminals["CT"]) == 1 + 18 + 6 + 12


def test_ports_are_labelled_on_metal(placed):
    placement, _ = placed
    found = labels(placement.layout, placement.top)
    for port in ("CT", "IBIAS", "I1", "I2"):
        assert found[port] == KIT.label("Metal3"), port
    for port in ("VDD", "VSS"):
        assert found[port] == KIT.label("Metal1"), port


@pytest.mark.parametrize("path, error, message", [
    (CASES / "mirror_layout_long_unit.spice", DrawError, "XM1 has l=0.5, not the 1 of XMD"),
    (CASES / "mirror_no_leg2.spice", DrawError, "tail_mirror schematic has no XM2"),
    (CASES / "mirror_layout_absent.spice", SchematicError, "mirror_layout_absent.spice"),
])
def test_placement_refuses_schematic(path, error, message):
    with pytest.raises(error, match=message):
        tail_mirror.place(schematic=path)


@pytest.mark.parametrize("line, changed, message", [
    ("XM2 CT G2 VDD VDD sg13_lv_pmos w=16u", "XM2 CT G2 VDD VDD sg13_lv_pmos w=15u", "XM2 has w=15, not the 16 of XMD"),
    ("XM0 CT IBIAS VDD VDD", "XM0 CT IBIAS CT VDD", "XM0 needs source and bulk on VDD, not CT VDD"),
    ("XMD IBIAS IBIAS VDD VDD sg13_lv_pmos w=16u l=1u ng=2", "XMD IBIAS IBIAS VDD VDD sg13_lv_pmos w=16u l=1u ng=4",
     "XM0 has ng=2, not the 4 of XMD"),
    ("XP1 IBIAS I1 G1 VSS sg13_lv_nmos", "XP1 IBIAS I1 G1 VSS sg13_lv_pmos", "XP1 is sg13_lv_pmos, not sg13_lv_nmos"),
    ("XU2 G2 I2 VDD VDD", "XU2 G2 I2 VDD VSS", "XU2 has its bulk on VSS, not VDD"),
    ("XU1 G1 I1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1", "XU1 G1 I1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=2",
     "XU1 has m=2"),
    ("XP2 IBIAS I2 G2 VSS sg13_lv_nmos w=1u l=0.13u ng=1", "XP2 IBIAS I2 G2 VSS sg13_lv_nmos w=1u l=0.13u ng=2",
     "XP2 has ng=2, drawn with one finger"),
    (".subckt tail_mirror CT IBIAS I1 I2 VDD VSS", ".subckt tail_mirror CT IBIAS I2 I1 VDD VSS",
     "ports are CT IBIAS I2 I1 VDD VSS"),
])
def test_placement_refuses_changed_devices(tmp_path, line, changed, message):
    text = (SCHEMATICS / "tail_mirror.spice").read_text()
    assert line in text
    path = tmp_path / "tail_mirror.spice"
    path.write_text(text.replace(line, changed))
    with pytest.raises(DrawError, match=message):
        tail_mirror.place(schematic=path)


def test_schematic_ports_are_the_drawn_ones():
    ports, _ = read_subcircuit("tail_mirror", SCHEMATICS / "tail_mirror.spice")
    assert ports == tail_mirror.PORTS


# ----------------------------------------------------------------------
# Routed cell
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def routed():
    return tail_mirror.route()


def test_routes_join_every_terminal(routed):
    placement, routing = routed
    print("\n".join(routing.summary()))
    assert 1 <= routing.passes <= 20
    for net, terminals in placement.terminals.items():
        for layer, box in terminals:
            mine = kdb.Region([kdb.Box(*shape) for lay, shape in routing.routes[net].shapes if lay == layer])
            target = kdb.Region(kdb.Box(*(KIT.dbu_of(value) for value in box)))
            assert not mine.interacting(target).is_empty(), (net, layer, box)


def test_output_runs_wide(routed):
    _, routing = routed
    shortest = min(min(box[2] - box[0], box[3] - box[1]) for layer, box in routing.routes["CT"].shapes)
    assert shortest * KIT.dbu >= 0.8 - 1e-9


def test_routed_cell_is_still_centred(routed, tmp_path):
    placement, _ = routed
    path = tmp_path / "tail_mirror.gds"
    placement.layout.write(str(path))
    assert centroid.check(path, "tail_mirror", placement.groups, dummies=placement.dummies).ok


@pytest.mark.parametrize("spares, fits", [(2, True), (3, False), (8, True)])
def test_units_and_spares_fill_whole_rows(tmp_path, spares, fits):
    text = (SCHEMATICS / "tail_mirror.spice").read_text()
    path = tmp_path / "tail_mirror.spice"
    path.write_text(text.replace("ng=2 m=2\n.ends", f"ng=2 m={spares}\n.ends"))
    assert f"m={spares}\n.ends" in path.read_text()
    if fits:
        assert tail_mirror.place(KIT, path).area
    else:
        with pytest.raises(DrawError, match="37 units and 3 spares do not fill 3 rows"):
            tail_mirror.place(KIT, path)
