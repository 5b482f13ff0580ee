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
from chrtile.draw.mim import cmim_capacitance
from chrtile.kits import get_kit
from chrtile.netlist import SCHEMATICS, SchematicError
from chrtile.place.patterns import PatternError, binary_grid

KIT = get_kit("sg13g2")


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


def test_binary_grid_of_other_sizes_is_refused():
    with pytest.raises(PatternError, match="5 by 3"):
        binary_grid(4, 4, 4)


@pytest.mark.parametrize("side", ["p", "n"])
def test_both_grids_are_centred(built, side):
    path, _ = built
    report = centroid.check(path, "cap_bank", cap_bank.GROUPS[side], dummies=[cap_bank.DUMMY_CELLS[side]],
                            recognition="MIM")
    assert report.ok
    assert [report.units[f"bit{bit}"] for bit in range(4)] == [1, 2, 4, 8]
    assert report.worst_offset == 0


@pytest.mark.parametrize("shift_nm, passes", [(40, True), (45, False)])
def test_centroid_limit_on_a_moved_unit(built, tmp_path, shift_nm, passes):
    # One of eight bit-3 units moved by 40 nm puts the group 5 nm off, on the limit.
    path, _ = built
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell("cap_bank")
    target = layout.cell(cap_bank.GROUPS["p"]["bit3"]).cell_index()
    instance = next(item for item in top.each_inst() if item.cell_index == target)
    instance.transform(kdb.Trans(0, shift_nm))
    moved = tmp_path / "moved.gds"
    layout.write(str(moved))
    report = centroid.check(moved, "cap_bank", cap_bank.GROUPS["p"], dummies=[cap_bank.DUMMY_CELLS["p"]],
                            recognition="MIM")
    assert report.ok == passes
    assert report.worst == "bit3"
    assert report.offsets["bit3"][1] == pytest.approx(shift_nm / 8 / 1000)


def test_sides_are_mirror_images(built):
    _, layout = built
    top = layout.cell("cap_bank")
    for name in ("MIM", "Metal5", "TopMetal1", "Metal4"):
        region = _region(layout, top, name).merged()
        left = region & kdb.Region(kdb.Box(-100000, -100000, -9500, 100000))
        right = region & kdb.Region(kdb.Box(9500, -100000, 100000, 100000))
        assert (left.transformed(kdb.Trans(kdb.Trans.M90)) ^ right).is_empty(), name


# ----------------------------------------------------------------------
# Drawn sizes and ports
# ----------------------------------------------------------------------

def test_units_follow_the_schematic(built):
    _, layout = built
    top = layout.cell("cap_bank")
    mim = _region(layout, top, "MIM")
    assert mim.count() == 30 + 40
    unit = layout.cell(cap_bank.GROUPS["p"]["bit0"])
    box = kdb.Region(unit.begin_shapes_rec(layout.layer(*KIT.layer("MIM")))).bbox()
    width, length = box.width() * layout.dbu, box.height() * layout.dbu
    assert (width, length) == pytest.approx((2.9, 2.9))
    assert cmim_capacitance(width, length) == pytest.approx(13.079e-15, rel=1e-3)


def test_switch_gate_area_follows_the_schematic(built):
    _, layout = built
    top = layout.cell("cap_bank")
    switches = kdb.Region(kdb.Box(-5000, -5000, 5000, 41000))
    gates = _region(layout, top, "Activ") & _region(layout, top, "GatPoly") & switches
    # fifteen unit switches of 31.6 um at L = 0.13 um
    assert gates.area() * layout.dbu ** 2 == pytest.approx(15 * 31.6 * 0.13, rel=1e-6)


def test_ports_are_labelled(built):
    _, layout = built
    top = layout.cell("cap_bank")
    assert set(labels(layout, top)) == set(cap_bank.PORTS)


def test_guard_ring_is_closed():
    layout, top, rings = cap_bank.build()
    assert [ring.net for ring in rings] == ["VSS"]
    activ = kdb.Region(top.shapes(layout.layer(*KIT.layer("Activ")))).merged()
    closed = [polygon for polygon in activ.each() if polygon.holes()]
    assert [polygon.holes() for polygon in closed] == [1]
    switches = activ - kdb.Region(closed[0])
    assert switches.count() == 15 and (switches - kdb.Region(closed[0]).holes()).is_empty()


# ----------------------------------------------------------------------
# Refused schematics
# ----------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("w=126.4u l=0.13u ng=16", "w=120u l=0.13u ng=16", "XS2"),
    ("XCN3 OUTN SN3 cap_cmim w=2.9u l=2.9u m=8", "XCN3 OUTN SN3 cap_cmim w=2.9u l=2.9u m=7", "XCN3"),
    ("m=40", "m=36", "40 drawn dummies"),
    ("XRN2 SN2 NB2 VSS rppd w=0.5u l=21.575u m=1\n", "", "XRN2"),
    ("XIP2 NB2 B2 VDD VDD sg13_lv_pmos w=1u", "XIP2 NB2 B2 VDD VDD sg13_lv_pmos w=2u", "XIP2"),
    (".subckt cap_bank OUTP OUTN B0 B1 B2 B3 VDD VSS", ".subckt cap_bank OUTP OUTN B0 B1 B2 B3 VSS VDD", "ports"),
])
def test_schematic_off_the_bank_is_refused(tmp_path, old, new, message):
    with pytest.raises(DrawError, match=message):
        cap_bank.build(schematic=_schematic(tmp_path, old, new))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SchematicError, match="no schematic"):
        cap_bank.build(schematic=tmp_path / "absent.spice")
