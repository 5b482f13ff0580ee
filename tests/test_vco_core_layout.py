# ----------------------------------------------------------------------
# test_vco_core_layout.py   assembled core: ports, tank symmetry, schematic
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

import chrtile.netlist as netlist
from chrtile.blocks import vco_core, vco_core_c
from chrtile.cells import cap_bank
from chrtile.checks.gds import labels
from chrtile.draw.canvas import Canvas, DrawError
from chrtile.kits import get_kit
from chrtile.netlist import SchematicError
from chrtile.route import RouteError

KIT = get_kit("sg13g2")
ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "schematics" / "vco_core.spice"
TANK_METALS = ("TopMetal2", "TopMetal1")


@pytest.fixture(scope="module")
def routed():
    return vco_core.route(KIT)


@pytest.fixture(scope="module")
def written(routed, tmp_path_factory):
    core, _ = routed
    path = tmp_path_factory.mktemp("vco_core") / "vco_core.gds"
    core.layout.write(str(path))
    return path


def mirrored(box):
    x1, y1, x2, y2 = box
    return (round(-x2, 6), y1, round(-x1, 6), y2)


def dbu_box(box):
    return kdb.Box(*(KIT.dbu_of(value) for value in box))


def read_top(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.cell(vco_core.CELL)


def tank_asymmetry(layout, top, tank):
    """Per tank metal, the top's own OUTP tank shapes mirrored about x = 0, XOR its OUTN tank shapes."""
    found = {}
    for metal in TANK_METALS:
        drawn = kdb.Region(top.shapes(layout.layer(*KIT.layer(metal))))
        left, right = (drawn.interacting(kdb.Region([dbu_box(box) for _, box in tank[net]]))
                       for net in ("OUTP", "OUTN"))
        assert not left.is_empty() and not right.is_empty(), metal
        found[metal] = left.transformed(kdb.Trans(kdb.Trans.M90)) ^ right
    return found


def test_every_port_labelled_on_metal_in_the_top(routed):
    core, _ = routed
    found = labels(core.layout, core.top)
    assert sorted(found) == sorted(vco_core.PORTS)
    for net, (layer, datatype) in found.items():
        metal, box = core.pins[net]
        assert (layer, datatype) == KIT.label(metal), net
        drawn = kdb.Region(core.top.begin_shapes_rec(core.layout.layer(*KIT.layer(metal))))
        assert (kdb.Region(kdb.Box(*(KIT.dbu_of(v) for v in box))) - drawn).is_empty(), net


def test_tank_routes_are_mirror_images(routed):
    core, _ = routed
    outp = sorted(box for _, box in core.tank["OUTP"])
    outn = sorted(mirrored(box) for _, box in core.tank["OUTN"])
    assert outp and outp == outn
    assert all(box[2] <= 0 for box in outp)


def test_tank_metals_in_the_gds_are_mirror_images(routed, written):
    core, _ = routed
    found = tank_asymmetry(*read_top(written), core.tank)
    for metal, difference in found.items():
        assert difference.is_empty(), (metal, [str(polygon) for polygon in difference.each()])


@pytest.mark.parametrize("metal", TANK_METALS)
def test_tank_shape_on_one_side_breaks_the_mirror(routed, written, metal):
    core, _ = routed
    layout, top = read_top(written)
    _, line = core.tank["OUTP"][0]
    middle = (line[1] + line[3]) / 2
    bump = (line[2] - 1.0, middle - 1.0, line[2] + 1.0, middle + 1.0)
    top.shapes(layout.layer(*KIT.layer(metal))).insert(dbu_box(bump))

    found = tank_asymmetry(layout, top, core.tank)
    assert not found[metal].is_empty()
    assert all(difference.is_empty() for other, difference in found.items() if other != metal)


def test_feed_ports_at_the_top_edge(routed):
    core, _ = routed
    top = core.outline[3]
    for net in ("OUTP", "OUTN"):
        metal, box = core.pins[net]
        assert metal == "TopMetal2" and box[3] == pytest.approx(top)
    assert core.pins["OUTP"][1] == mirrored(core.pins["OUTN"][1])


def test_paths_run_inside_the_drawn_routes(routed):
    core, _ = routed
    for net, paths in core.paths.items():
        boxes = [box for _, box in core.tank[net]]
        for cell, points in paths.items():
            for (x1, y1), (x2, y2) in zip(points, points[1:]):
                assert x1 == x2 or y1 == y2, (net, cell)
                for fraction in (0.0, 0.25, 0.5, 0.75, 1.0):
                    x, y = x1 + fraction * (x2 - x1), y1 + fraction * (y2 - y1)
                    assert any(b[0] <= x <= b[2] and b[1] <= y <= b[3] for b in boxes), (net, cell, x, y)


def test_router_joins_every_control_and_supply_net(routed):
    _, routing = routed
    assert sorted(routing.routes) == sorted(vco_core.NET_CLASSES)
    assert routing.passes <= 20


def test_wrapper_pins_every_port_again():
    layout, top, _ = vco_core_c.build(KIT)
    assert top.name == vco_core.WRAPPER
    assert sorted(labels(layout, top)) == sorted(vco_core.PORTS)
    children = [layout.cell(index).name for index in top.each_child_cell()]
    assert children == [vco_core.CELL]


# ----------------------------------------------------------------------
# Schematic refusals
# ----------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("X3  OUTP OUTN VTUNE VSS varactor\n", "", "no instance X3"),
    ("X1  OUTP OUTN VSS cross_pair", "X1  OUTN OUTP VSS cross_pair", "X1 is OUTN OUTP VSS cross_pair"),
    ("X4  CT IBIAS I1 I2 VDD VSS tail_mirror", "X4  CT IBIAS I1 I2 VDD VSS nokit_mirror", "X4 is"),
    ("w=20u l=20u m=2", "w=20u l=20u m=3", "m=3"),
    ("XCT CT VSS cap_cmim", "XCT CT VDD cap_cmim", "XCT CT VSS cap_cmim"),
    ("VTUNE B0", "VTUNE BX", "ports"),
])
def test_schematic_refusals(tmp_path, old, new, message):
    text = SCHEMATIC.read_text()
    assert old in text, old
    path = tmp_path / "vco_core.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(DrawError, match=message):
        vco_core.assemble(KIT, path)


def test_extra_instance_refused(tmp_path):
    text = SCHEMATIC.read_text().replace("* centre tap", "X5  OUTP OUTN VSS cross_pair\n* centre tap")
    path = tmp_path / "vco_core.spice"
    path.write_text(text)
    with pytest.raises(DrawError, match="X5"):
        vco_core.assemble(KIT, path)


def test_no_two_ports_share_a_place(routed):
    core, _ = routed
    boxes = sorted(core.pins.items())
    for index, (net, (_, a)) in enumerate(boxes):
        for other, (_, b) in boxes[index + 1:]:
            apart = a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1]
            assert apart, (net, other)


# ----------------------------------------------------------------------
# Missing cells and unreachable ports
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["cross_pair", "cap_bank", "varactor", "tail_mirror"])
def test_cell_without_its_schematic_is_named(tmp_path, monkeypatch, cell):
    for path in SCHEMATIC.parent.glob("*.spice"):
        if path.stem != cell:
            (tmp_path / path.name).write_text(path.read_text())
    monkeypatch.setattr(netlist, "SCHEMATICS", tmp_path)
    monkeypatch.setattr(cap_bank, "SCHEMATICS", tmp_path)
    with pytest.raises(SchematicError, match=rf"no schematic .*/{cell}\.spice"):
        vco_core.route(KIT, SCHEMATIC)


@pytest.mark.parametrize("net", ["IBIAS", "VTUNE", "VDD"])
def test_walled_port_names_its_net(monkeypatch, net):
    assemble = vco_core.assemble

    # foreign metal round the port on every routing metal, closer than any class space
    def walled(kit=None, schematic=None):
        core, placement = assemble(kit, schematic)
        _, (x1, y1, x2, y2) = core.pins[net]
        gap, width = 0.10, 0.20
        low, high = round(x1 - gap - width, 3), round(x2 + gap + width, 3)
        canvas = Canvas(core.layout, core.top, KIT)
        for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
            canvas.box(metal, low, round(y1 - gap - width, 3), high, round(y1 - gap, 3))
            canvas.box(metal, low, round(y2 + gap, 3), high, round(y2 + gap + width, 3))
            canvas.box(metal, low, round(y1 - gap, 3), round(x1 - gap, 3), round(y2 + gap, 3))
            canvas.box(metal, round(x2 + gap, 3), round(y1 - gap, 3), high, round(y2 + gap, 3))
        return core, placement

    monkeypatch.setattr(vco_core, "assemble", walled)
    with pytest.raises(RouteError, match=rf"net {net}\b"):
        vco_core.route(KIT)
