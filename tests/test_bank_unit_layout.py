# ----------------------------------------------------------------------
# test_bank_unit_layout.py   bank unit cell drawing from its schematic
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from chrtile.cells import bank_unit
from chrtile.checks.gds import labels
from chrtile.draw.canvas import DrawError, new_layout
from chrtile.kits import get_kit
from chrtile.netlist import SCHEMATICS, SchematicError, read_subcircuit

KIT = get_kit("sg13g2")
LAYER_NAMES = {spec: name for name, spec in KIT.LAYERS.items()}
SUBCKT = ".subckt cap_bank_unit OUTP OUTN G NB VSS"
SWITCH = "XS  SP G SN VSS sg13_lv_nmos w=33.6u l=0.13u ng=7 m=1"


def asymmetry(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, kdb.Region]:
    """Layers whose x < 0 side, turned by 180 degrees about the cell centre, is not its x > 0 side."""
    box = cell.bbox().enlarged(1, 1)
    centre = box.center()
    turn = kdb.Trans(kdb.Trans.R180, 2 * centre.x, 2 * centre.y)
    left = kdb.Region(kdb.Box(box.left, box.bottom, centre.x, box.top))
    right = kdb.Region(kdb.Box(centre.x, box.bottom, box.right, box.top))
    found = {}
    for index in layout.layer_indexes():
        drawn = kdb.Region(cell.begin_shapes_rec(index)).merged()
        difference = (drawn & left).transformed(turn) ^ (drawn & right)
        if not difference.is_empty():
            info = layout.get_info(index)
            found[LAYER_NAMES.get((info.layer, info.datatype), str(info))] = difference
    return found


def drawn_layers(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, kdb.Region]:
    found = {}
    for index in layout.layer_indexes():
        drawn = kdb.Region(cell.begin_shapes_rec(index))
        if not drawn.is_empty():
            info = layout.get_info(index)
            found[LAYER_NAMES[(info.layer, info.datatype)]] = drawn
    return found


def unit():
    layout = new_layout(KIT)
    cell, geometry = bank_unit.draw_unit(layout, KIT, "unit", bank_unit.read_sizes(KIT))
    return layout, cell, geometry


def _schematic(tmp_path: Path, *edits: tuple[str, str]) -> Path:
    text = (SCHEMATICS / "cap_bank_unit.spice").read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "cap_bank_unit.spice"
    path.write_text(text)
    return path


def _resistors(length: str) -> tuple[tuple[str, str], tuple[str, str]]:
    return (("XRP SP NB VSS rppd w=0.5u l=5.4u", f"XRP SP NB VSS rppd w=0.5u l={length}u"),
            ("XRN SN NB VSS rppd w=0.5u l=5.4u", f"XRN SN NB VSS rppd w=0.5u l={length}u"))


# ----------------------------------------------------------------------
# Point symmetry
# ----------------------------------------------------------------------

@pytest.mark.parametrize("source", ["drawn", "stand-alone"])
def test_unit_is_its_own_half_turn(source):
    if source == "drawn":
        layout, cell, _ = unit()
    else:
        layout, _, _ = bank_unit.build()
        cell = layout.cell(f"{bank_unit.CELL}_core")
    assert asymmetry(layout, cell) == {}
    layers = drawn_layers(layout, cell)
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via4", "Metal5", "MIM", "TopMetal1",
                 "TopVia2", "TopMetal2", "PolyRes"):
        assert name in layers, name


@pytest.mark.parametrize("layer, box, side", [
    ("Metal3", (-1.1, -0.1, -0.9, 0.1), "left"),
    ("Metal3", (0.9, -0.1, 1.1, 0.1), "right"),
    ("TopMetal2", (-0.4, -0.2, 0.6, 0.2), "across"),
])
def test_unequal_halves_are_reported(layer, box, side):
    layout, cell, _ = unit()
    added = kdb.Box(*(KIT.dbu_of(value) for value in box))
    cell.shapes(layout.layer(*KIT.layer(layer))).insert(added)
    found = asymmetry(layout, cell)
    assert list(found) == [layer], side
    turned = added.transformed(kdb.Trans(kdb.Trans.R180, 0, 0))
    beyond = kdb.Box(turned.right, added.bottom, added.right, added.top)
    expected = {"left": turned, "right": added, "across": beyond}
    assert (found[layer] ^ kdb.Region(expected[side])).is_empty(), side


# ----------------------------------------------------------------------
# Stand-alone cell
# ----------------------------------------------------------------------

def test_stand_alone_unit_is_labelled():
    layout, top, rings = bank_unit.build()
    assert top.name == bank_unit.CELL
    assert [(ring.name, ring.net) for ring in rings] == [("cap_bank_unit_ring", "VSS")]
    metals = {"OUTP": "TopMetal2", "OUTN": "TopMetal2", "G": "Metal4", "NB": "Metal3", "VSS": "Metal1"}
    assert list(metals) == bank_unit.PORTS
    assert labels(layout, top) == {port: KIT.label(metal) for port, metal in metals.items()}

    # every label on its pin and on drawn metal, OUTP left of OUTN
    spots = {}
    for port, metal in metals.items():
        texts = [shape.text for shape in top.shapes(layout.layer(*KIT.label(metal))).each() if shape.is_text()]
        spots[port] = next(text.trans.disp for text in texts if text.string == port)
        spot = kdb.Region(kdb.Box(spots[port].x - 1, spots[port].y - 1, spots[port].x + 1, spots[port].y + 1))
        for layer in (KIT.layer(metal), KIT.pin(metal)):
            assert (spot - kdb.Region(top.begin_shapes_rec(layout.layer(*layer)))).is_empty(), (port, layer)
    assert spots["OUTP"].x < 0 < spots["OUTN"].x


def test_drawn_devices_follow_the_schematic():
    layout, cell, _ = unit()
    layers = drawn_layers(layout, cell)
    gate = (layers["Activ"] & layers["GatPoly"]).area() * layout.dbu ** 2
    assert gate == pytest.approx(33.6 * 0.13, rel=1e-6)
    mims = sorted((polygon.bbox() for polygon in layers["MIM"].merged().each()), key=lambda box: box.left)
    sizes = bank_unit.read_sizes(KIT)
    assert [(box.width(), box.height()) for box in mims] == \
        [(KIT.dbu_of(sizes.cap_width), KIT.dbu_of(sizes.cap_length))] * 2
    bodies = [polygon.bbox() for polygon in layers["PolyRes"].merged().each()]
    assert [(box.width(), box.height()) for box in bodies] == [(KIT.dbu_of(5.4), KIT.dbu_of(0.5))] * 2


# ----------------------------------------------------------------------
# Refused schematics
# ----------------------------------------------------------------------

@pytest.mark.parametrize("edits, message", [
    # odd finger count, either side of seven
    ([(SWITCH, SWITCH.replace("w=33.6u", "w=28.8u").replace("ng=7", "ng=6"))], "XS has 6 fingers; an odd count"),
    ([(SWITCH, SWITCH.replace("w=33.6u", "w=38.4u").replace("ng=7", "ng=8"))], "XS has 8 fingers; an odd count"),
    # unequal MIMs, either one changed
    ([("XCP OUTP SP cap_cmim w=1.99u", "XCP OUTP SP cap_cmim w=2.5u")], "XCP and XCN differ"),
    ([("XCN OUTN SN cap_cmim w=1.99u", "XCN OUTN SN cap_cmim w=2.5u")], "XCP and XCN differ"),
    ([("XCN OUTN SN cap_cmim w=1.99u l=3.8u m=1", "XCN OUTN SN cap_cmim w=1.99u l=3.8u m=2")], "XCP and XCN differ"),
    # unequal resistors, either one changed
    ([_resistors("6.6")[0]], "XRP and XRN differ"),
    ([_resistors("6.6")[1]], "XRP and XRN differ"),
    ([("XRN SN NB VSS rppd w=0.5u", "XRN SN NB VSS rppd w=0.6u")], "XRP and XRN differ"),
    # the switch itself
    ([(SWITCH, SWITCH.replace("m=1", "m=2"))], "XS must be one sg13_lv_nmos"),
    ([(SWITCH, SWITCH.replace("nmos", "pmos"))], "XS must be one sg13_lv_nmos"),
    ([(SWITCH, SWITCH.replace("w=33.6u", "w=33.60001u"))], "not an even number of 0.005 um grid steps"),
    ([(SWITCH, SWITCH.replace("w=33.6u", "w=33.635u"))], "not an even number of 0.005 um grid steps"),
    # ports
    ([(SUBCKT, SUBCKT.replace("OUTP OUTN", "OUTN OUTP"))], "ports are OUTN OUTP G NB VSS, not OUTP OUTN G NB VSS"),
    ([(SUBCKT, SUBCKT.replace(" NB", ""))], "ports are OUTP OUTN G VSS, not"),
])
def test_schematic_off_the_unit_is_refused(tmp_path, edits, message):
    path = _schematic(tmp_path, *edits)
    with pytest.raises(DrawError, match=message):
        bank_unit.read_sizes(KIT, path)
    with pytest.raises(DrawError, match=message):
        bank_unit.build(schematic=path)


@pytest.mark.parametrize("device", bank_unit.DEVICES)
def test_unit_missing_a_device_is_refused(tmp_path, device):
    lines = [line for line in (SCHEMATICS / "cap_bank_unit.spice").read_text().splitlines(keepends=True)
             if line.split()[:1] == [device]]
    assert len(lines) == 1
    path = _schematic(tmp_path, (lines[0], ""))
    with pytest.raises(DrawError, match=f"cap_bank_unit schematic lacks {device}$"):
        bank_unit.read_sizes(KIT, path)


def test_sizes_from_devices_lacking_two():
    _, devices = read_subcircuit(bank_unit.CELL)
    assert bank_unit.sizes_from(KIT, devices).fingers == 7
    for name in ("XS", "XCN"):
        del devices[name]
    with pytest.raises(DrawError, match="lacks XCN, XS"):
        bank_unit.sizes_from(KIT, devices)


def test_garbled_schematic_fails(tmp_path):
    path = _schematic(tmp_path, (SWITCH, SWITCH.replace("w=33.6u", "w=wide")))
    with pytest.raises(SchematicError, match="XS has no readable size"):
        bank_unit.read_sizes(KIT, path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SchematicError, match="no schematic"):
        bank_unit.read_sizes(KIT, tmp_path / "absent.spice")


# ----------------------------------------------------------------------
# NB head beside the gate contact
# ----------------------------------------------------------------------

# The OUTN-side NB head lies one riser pitch, 2 x 0.2 + 0.21 um, from the gate contact
# with resistors of 5.51 um and 6.73 um, and closer between them.
@pytest.mark.parametrize("length", ["4.5", "5.5", "5.51", "6.73", "6.8"])
def test_resistor_clear_of_the_gate_contact_is_drawn(tmp_path, length):
    layout, top, _ = bank_unit.build(schematic=_schematic(tmp_path, *_resistors(length)))
    bodies = kdb.Region(top.begin_shapes_rec(layout.layer(*KIT.layer("PolyRes")))).merged()
    assert [polygon.bbox().width() * layout.dbu for polygon in bodies.each()] == \
        pytest.approx([float(length)] * 2)


@pytest.mark.parametrize("length", ["5.52", "6.1", "6.72"])
def test_resistor_head_at_the_gate_contact_is_refused(tmp_path, length):
    with pytest.raises(DrawError, match=f"a bias resistor of {length} um puts its NB head within 0.61 um"):
        bank_unit.build(schematic=_schematic(tmp_path, *_resistors(length)))
