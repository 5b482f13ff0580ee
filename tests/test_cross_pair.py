# ----------------------------------------------------------------------
# test_cross_pair.py   cross_pair layout from its schematic
# ----------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from chrtile.cells import cross_pair
from chrtile.checks import centroid
from chrtile.checks.gds import labels
from chrtile.draw.canvas import DrawError
from chrtile.netlist import SCHEMATICS, SchematicError
from chrtile.place.patterns import PatternError


def _schematic(tmp_path: Path, width: str, fingers: int, second_width: str = None) -> Path:
    text = (SCHEMATICS / "cross_pair.spice").read_text()
    text, count = re.subn(r"XM1 OUTP OUTN VSS VSS sg13_lv_nmos w=\S+ l=0.13u ng=8",
                          f"XM1 OUTP OUTN VSS VSS sg13_lv_nmos w={width} l=0.13u ng={fingers}", text)
    assert count == 1
    text, count = re.subn(r"XM2 OUTN OUTP VSS VSS sg13_lv_nmos w=\S+ l=0.13u ng=8",
                          f"XM2 OUTN OUTP VSS VSS sg13_lv_nmos w={second_width or width} l=0.13u ng={fingers}", text)
    assert count == 1
    path = tmp_path / "cross_pair.spice"
    path.write_text(text)
    return path


def _gate_area(layout: kdb.Layout, top: kdb.Cell) -> float:
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    return (activ & poly).area() * layout.dbu ** 2


def test_layout_is_centred(tmp_path):
    path = cross_pair.write(tmp_path / "cross_pair.gds")
    report = centroid.check(path, "cross_pair", cross_pair.GROUPS, dummies=[cross_pair.DUMMY_CELL])
    assert report.ok
    assert report.units["XM1"] == 4 and report.units["XM2"] == 4


def test_gate_area_follows_the_schematic(tmp_path):
    layout, top, _ = cross_pair.build(schematic=_schematic(tmp_path, "30u", 16))
    # two devices of 30 um and four end dummies of 1.875 um, all at L = 0.13 um
    assert _gate_area(layout, top) == pytest.approx((2 * 30 + 4 * 1.875) * 0.13, rel=1e-6)


def test_ports_are_labelled_on_metal(tmp_path):
    layout, top, _ = cross_pair.build()
    assert labels(layout, top) == {"OUTP": (30, 25), "OUTN": (30, 25), "VSS": (8, 25)}


def test_guard_ring_is_closed(tmp_path):
    layout, top, rings = cross_pair.build()
    activ = kdb.Region(top.shapes(layout.layer(1, 0))).merged()
    holes = [polygon for polygon in activ.each() if polygon.holes() == 1]
    assert len(holes) == 1
    inner = kdb.Region(holes[0]).holes()
    rows = kdb.Region(top.begin_shapes_rec(layout.layer(1, 0))) - kdb.Region(top.shapes(layout.layer(1, 0)))
    assert (rows - inner).is_empty()


def test_unmatched_pair_is_refused(tmp_path):
    with pytest.raises(DrawError, match="must match"):
        cross_pair.build(schematic=_schematic(tmp_path, "15u", 8, second_width="16u"))


def test_finger_count_off_the_pattern_is_refused(tmp_path):
    with pytest.raises(PatternError, match="multiple of 4"):
        cross_pair.build(schematic=_schematic(tmp_path, "11.25u", 6))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SchematicError, match="no schematic"):
        cross_pair.build(schematic=tmp_path / "absent.spice")


def test_garbled_schematic_fails(tmp_path):
    path = tmp_path / "cross_pair.spice"
    path.write_text(".subckt cross_pair OUTP OUTN VSS\nXM1 OUTP OUTN VSS VSS sg13_lv_nmos l=0.13u\n")
    with pytest.raises(SchematicError):
        cross_pair.build(schematic=path)


def test_half_turn_maps_the_drawing_onto_itself(tmp_path):
    # OUTP and OUTN swap under the half turn, so both nets see the same wiring
    layout, top, rings = cross_pair.build()
    outer = rings[0].outer
    centre_x = round((outer[0] + outer[2]) / 2 / layout.dbu)
    centre_y = round((outer[1] + outer[3]) / 2 / layout.dbu)
    turn = kdb.Trans(kdb.Trans.R180, kdb.Vector(2 * centre_x, 2 * centre_y))
    checked = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 0:
            continue
        drawn = kdb.Region(top.begin_shapes_rec(index)).merged()
        assert (drawn ^ drawn.transformed(turn)).is_empty(), f"layer {info.layer}/{info.datatype}"
        checked += 1
    assert checked >= 8


def test_wrong_ports_are_refused(tmp_path):
    path = _schematic(tmp_path, "15u", 8)
    path.write_text(path.read_text().replace(".subckt cross_pair OUTP OUTN VSS", ".subckt cross_pair OUTN OUTP VSS"))
    with pytest.raises(DrawError, match="ports"):
        cross_pair.build(schematic=path)
