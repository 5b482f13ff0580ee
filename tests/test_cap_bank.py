# ----------------------------------------------------------------------
# test_cap_bank.py   cap_bank layout from its schematic
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from chrtile.cells import cap_bank
from chrtile.checks import centroid
from chrtile.checks.gds import labels
from chrtile.draw.canvas import DrawError
from chrtile.kits import get_kit
from chrtile.netlist import SCHEMATICS, SchematicError
from chrtile.place.patterns import PatternError, binary_grid

KIT = get_kit("sg13g2")

UNIT_MIM = (1.99, 3.8)
UNIT_SWITCH = 33.6
INVERTER_WIDTHS = 0.5 + 1.0
LENGTH = 0.13


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = cap_bank.write(tmp_path_factory.mktemp("bank") / "cap_bank.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    return path, layout


def _schematic(tmp_path: Path, old: str, new: str) -> Path:
    text = (SCHEMATICS / "cap_bank.spice").read_text()
    assert old in text
    path = tmp_path / "cap_bank.spice"
    path.write_text(text.replace(old, new))
    return path


def _region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*KIT.layer(name))))


def _placed(top, names):
    """(x, y, mirrored, cell name) of every instance of the named cells, in dbu."""
    found = []
    for instance in top.each_inst():
        if instance.cell.name in names:
            trans = instance.trans
            found.append((trans.disp.x, trans.disp.y, trans.is_mirror(), instance.cell.name))
    return found


def _array_box(top):
    box = kdb.Box()
    for instance in top.each_inst():
        if instance.cell.name in (*cap_bank.GROUPS.values(), cap_bank.DUMMY_CELL):
            box += instance.bbox()
    return box


def _moved(path, tmp_path, shifts):
    """A copy of the bank with the first unit of each named group moved by its shift (dbu)."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell("cap_bank")
    for group, shift in shifts.items():
        target = layout.cell(cap_bank.GROUPS[group]).cell_index()
        instance = next(item for item in top.each_inst() if item.cell_index == target)
        instance.transform(kdb.Trans(*shift))
    moved = tmp_path / "moved.gds"
    layout.write(str(moved))
    return moved


def _centroid(path):
    return centroid.check(path, "cap_bank", cap_bank.GROUPS, dummies=[cap_bank.DUMMY_CELL],
                          recognition=("MIM",))


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

def test_binary_grid_counts_and_symmetry():
    grid = binary_grid()
    flat = [bit for row in grid for bit in row]
    assert [flat.count(bit) for bit in range(4)] == [1, 2, 4, 8]
    assert grid[2][1] == 0
    for row in range(5):
        for column in range(3):
            assert grid[row][column] == grid[4 - row][2 - column]


@pytest.mark.parametrize("bits, rows, columns", [(4, 4, 4), (3, 5, 3), (4, 5, 4), (4, 6, 3)])
def test_binary_grid_of_other_sizes_is_refused(bits, rows, columns):
    with pytest.raises(PatternError, match="5 by 3"):
        binary_grid(bits, rows, columns)


def test_units_sit_on_the_binary_grid(built):
    _, layout = built
    units = _placed(layout.cell("cap_bank"), set(cap_bank.GROUPS.values()))
    xs = sorted({x for x, _, _, _ in units})
    ys = sorted({y for _, y, _, _ in units})
    assert (len(units), len(xs), len(ys)) == (15, 3, 5)
    grid = binary_grid()
    for x, y, mirrored, name in units:
        row, column = ys.index(y), xs.index(x)
        assert name == cap_bank.GROUPS[f"bit{grid[row][column]}"], (row, column)
        assert mirrored == (column % 2 == 1), (row, column)


def test_dummies_ring_the_units(built):
    _, layout = built
    top = layout.cell("cap_bank")
    units = {(x, y) for x, y, _, _ in _placed(top, set(cap_bank.GROUPS.values()))}
    placed = _placed(top, {cap_bank.DUMMY_CELL})
    dummies = {(x, y) for x, y, _, _ in placed}
    assert len(placed) == len(dummies) == 20
    xs = sorted({x for x, _ in dummies})
    ys = sorted({y for _, y in dummies})
    assert (len(xs), len(ys)) == (5, 7)
    assert dummies | units == {(x, y) for x in xs for y in ys}
    assert not dummies & units
    assert {x for x, _ in units} == set(xs[1:-1]) and {y for _, y in units} == set(ys[1:-1])


def test_array_is_its_own_half_turn(built):
    # Point-symmetric units in a point-symmetric bit grid
    _, layout = built
    top = layout.cell("cap_bank")
    array = _array_box(top)
    assert array.center() == kdb.Point(0, 0)
    for name in ("GatPoly", "PolyRes", "MIM", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"):
        region = _region(layout, top, name).merged() & kdb.Region(array)
        assert not region.is_empty(), name
        assert (region.transformed(kdb.Trans(kdb.Trans.R180, 0, 0)) ^ region).is_empty(), name


# ----------------------------------------------------------------------
# Common centroid
# ----------------------------------------------------------------------

def test_bits_are_centred(built):
    path, _ = built
    report = _centroid(path)
    assert report.ok
    assert [report.units[f"bit{bit}"] for bit in range(4)] == [1, 2, 4, 8]
    assert report.empty_units == {f"bit{bit}": 0 for bit in range(4)}
    assert report.offsets == {f"bit{bit}": (0.0, 0.0) for bit in range(4)}
    assert report.worst_offset == 0


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("shift_nm, passes", [(40, True), (45, False)])
def test_centroid_limit_on_a_moved_unit(built, tmp_path, axis, shift_nm, passes):
    # One of eight bit-3 units moved by 40 nm puts the group 5 nm off, on the limit.
    path, _ = built
    shift = [0, 0]
    shift[axis] = shift_nm
    report = _centroid(_moved(path, tmp_path, {"bit3": shift}))
    assert report.ok == passes
    assert report.worst == "bit3"
    assert report.offsets["bit3"][axis] == pytest.approx(shift_nm / 8 / 1000, abs=1e-12)
    assert report.offsets["bit3"][1 - axis] == 0
    assert all(report.offsets[f"bit{bit}"] == (0.0, 0.0) for bit in range(3))


@pytest.mark.parametrize("bit2_nm, worst", [(30, "bit2"), (10, "bit3")])
def test_worst_bit_either_order(built, tmp_path, bit2_nm, worst):
    # bit 3 off by 45 / 8 nm, bit 2 by 30 / 4 or 10 / 4 nm
    path, _ = built
    report = _centroid(_moved(path, tmp_path, {"bit3": (0, 45), "bit2": (0, bit2_nm)}))
    assert not report.ok
    assert report.worst == worst
    assert report.offsets["bit2"][1] == pytest.approx(bit2_nm / 4 / 1000, abs=1e-12)
    assert report.worst_offset == pytest.approx(max(bit2_nm / 4, 45 / 8) / 1000, abs=1e-12)


def test_garbled_layout_fails_the_centroid_check(built, tmp_path):
    path, _ = built
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(path.read_bytes()[:4] + b"\xff" * 64)
    with pytest.raises(centroid.CentroidError, match="cannot read"):
        _centroid(garbled)
    with pytest.raises(centroid.CentroidError, match="not found"):
        _centroid(tmp_path / "absent.gds")


# ----------------------------------------------------------------------
# Drawn sizes and ports
# ----------------------------------------------------------------------

def test_mims_follow_the_unit_schematic(built):
    _, layout = built
    mims = list(_region(layout, layout.cell("cap_bank"), "MIM").merged().each())
    # two a unit cell, two a dummy cell
    assert len(mims) == 2 * 15 + 2 * 20
    for polygon in mims:
        assert polygon.is_box()
        box = polygon.bbox()
        assert (box.width() * layout.dbu, box.height() * layout.dbu) == pytest.approx(UNIT_MIM)


def test_switch_gate_area_follows_the_unit_schematic(built):
    _, layout = built
    unit = layout.cell(cap_bank.GROUPS["bit0"])
    gate = (_region(layout, unit, "Activ") & _region(layout, unit, "GatPoly")).area() * layout.dbu ** 2
    assert gate == pytest.approx(UNIT_SWITCH * LENGTH, rel=1e-6)
    top = layout.cell("cap_bank")
    gates = (_region(layout, top, "Activ") & _region(layout, top, "GatPoly")).area() * layout.dbu ** 2
    # fifteen unit switches and four inverters
    assert gates == pytest.approx((15 * UNIT_SWITCH + 4 * INVERTER_WIDTHS) * LENGTH, rel=1e-6)


def test_ports_are_labelled_on_their_layers(built):
    _, layout = built
    top = layout.cell("cap_bank")
    metals = {"OUTP": "TopMetal2", "OUTN": "TopMetal2", "B0": "Metal5", "B1": "Metal5", "B2": "Metal5",
              "B3": "Metal5", "VDD": "Metal2", "VSS": "Metal1"}
    assert set(metals) == set(cap_bank.PORTS)
    assert labels(layout, top) == {port: KIT.label(metal) for port, metal in metals.items()}

    # every label on its pin and on drawn metal
    for port, metal in metals.items():
        texts = [shape.text for shape in top.shapes(layout.layer(*KIT.label(metal))).each() if shape.is_text()]
        spot = next(text.trans.disp for text in texts if text.string == port)
        spot = kdb.Region(kdb.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))
        for layer in (KIT.layer(metal), KIT.pin(metal)):
            drawn = kdb.Region(top.begin_shapes_rec(layout.layer(*layer)))
            assert (spot - drawn).is_empty(), (port, layer)


def test_guard_ring_encloses_the_array():
    layout, top, rings = cap_bank.build()
    assert [(ring.name, ring.net) for ring in rings] == [("cap_bank_ring", "VSS")]
    inner = kdb.Box(*(KIT.dbu_of(value) for value in rings[0].inner))
    units = {*cap_bank.GROUPS.values(), *(f"cap_bank_inverter{bit}" for bit in range(4))}
    placed = [instance for instance in top.each_inst() if instance.cell.name in units]
    assert len(placed) == 15 + 4
    for instance in placed:
        assert inner.contains(instance.bbox().p1) and inner.contains(instance.bbox().p2), instance.cell.name

    # The dummies tie their Metal1 into the ring, and the ports leave on Metal2 and Metal5.
    for name in ("GatPoly", "PolyRes", "MIM", "NWell", "Metal3", "Metal4", "TopMetal1", "TopMetal2"):
        drawn = _region(layout, top, name)
        assert not drawn.is_empty() and (drawn - kdb.Region(inner)).is_empty(), name


# ----------------------------------------------------------------------
# Refused schematics
# ----------------------------------------------------------------------

UNIT_3 = "XU3 OUTP OUTN B3 NB3 VSS cap_bank_unit m=8"
UNIT_2 = "XU2 OUTP OUTN B2 NB2 VSS cap_bank_unit m=4"
UNIT_1 = "XU1 OUTP OUTN B1 NB1 VSS cap_bank_unit m=2"
SUBCKT = ".subckt cap_bank OUTP OUTN B0 B1 B2 B3 VDD VSS"


@pytest.mark.parametrize("old, new, message", [
    # not binary weighted, one unit off either way
    (UNIT_3, UNIT_3.replace("m=8", "m=7"), "bit 3 has 7 unit cells, not 8; the bank must be binary weighted"),
    (UNIT_3, UNIT_3.replace("m=8", "m=9"), "bit 3 has 9 unit cells, not 8"),
    (UNIT_3, UNIT_3.replace("m=8", "m=4") + "\n" + UNIT_3.replace("XU3", "XU3B").replace("m=8", "m=5"),
     "bit 3 has 9 unit cells, not 8"),
    (UNIT_2, UNIT_2 + "\nXU2B OUTP OUTN B2 NB2 VSS cap_bank_unit", "bit 2 has 5 unit cells, not 4"),
    (UNIT_1, UNIT_1.replace("B1 NB1", "B2 NB2"), "bit 1 has 0 unit cells, not 2"),
    # unequal unit
    (UNIT_2, UNIT_2 + " w=2u", "XU2 is not a plain cap_bank_unit with a whole m; every unit must be equal"),
    (UNIT_2, UNIT_2.replace("cap_bank_unit", "cap_bank_unit_wide"), "XU2 is not a plain cap_bank_unit"),
    (UNIT_2, UNIT_2.replace("m=4", "m=2.5"), "XU2 is not a plain cap_bank_unit with a whole m"),
    (UNIT_2, UNIT_2.replace("m=4", "m=0"), "XU2 is not a plain cap_bank_unit with a whole m"),
    # unit nets
    (UNIT_1, UNIT_1.replace("OUTP OUTN", "OUTN OUTP"), "XU1 joins OUTN OUTP B1 NB1 VSS"),
    (UNIT_1, UNIT_1.replace("B1 NB1", "B1 NB2"), "XU1 has gate B1 and bias NB2"),
    # ports
    (SUBCKT, SUBCKT.replace(" VDD", ""), "ports are OUTP OUTN B0 B1 B2 B3 VSS, not"),
    (SUBCKT, SUBCKT.replace("VDD VSS", "VSS VDD"), "ports are OUTP OUTN B0 B1 B2 B3 VSS VDD, not"),
    # inverters, unequal in either order
    ("XIN2 NB2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n", "", "lacks XIN2"),
    ("XIP2 NB2 B2 VDD VDD sg13_lv_pmos w=1u", "XIP2 NB2 B2 VDD VDD sg13_lv_pmos w=2u", "XIP2 differs from XIP0"),
    ("XIP0 NB0 B0 VDD VDD sg13_lv_pmos w=1u", "XIP0 NB0 B0 VDD VDD sg13_lv_pmos w=2u", "XIP1 differs from XIP0"),
    # dummies, one off either way
    ("m=40", "m=39", "XCD has m=39, not the 40 drawn dummy MIMs"),
    ("m=40", "m=41", "XCD has m=41, not the 40 drawn dummy MIMs"),
    ("XCD  VSS VSS cap_cmim w=1.99u", "XCD  VSS VSS cap_cmim w=2.5u", "XCD is not the unit's cap_cmim"),
])
def test_schematic_off_the_bank_is_refused(tmp_path, old, new, message):
    with pytest.raises(DrawError, match=message):
        cap_bank.build(schematic=_schematic(tmp_path, old, new))


def test_units_split_over_instances_are_counted(tmp_path):
    # bit 3 as two instances of four, bit 1 as two plain instances
    split = UNIT_3.replace("m=8", "m=4") + "\n" + UNIT_3.replace("XU3", "XU3B").replace("m=8", "m=4")
    path = _schematic(tmp_path, UNIT_3, split)
    plain = UNIT_1.replace(" m=2", "")
    text = path.read_text()
    assert UNIT_1 in text
    path.write_text(text.replace(UNIT_1, plain + "\n" + plain.replace("XU1", "XU1B")))
    plan = cap_bank.plan(KIT, path)
    assert plan == cap_bank.plan(KIT)
    assert (plan.unit.cap_width, plan.unit.cap_length, plan.unit.fingers) == (*UNIT_MIM, 7)


def test_garbled_schematic_fails(tmp_path):
    inverter = "XIN0 NB0 B0 VSS VSS sg13_lv_nmos w=0.5u"
    path = _schematic(tmp_path, inverter, inverter.replace("w=0.5u", "w=wide"))
    with pytest.raises(SchematicError, match="XIN0 has no readable size"):
        cap_bank.build(schematic=path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SchematicError, match="no schematic"):
        cap_bank.build(schematic=tmp_path / "absent.spice")
