# ----------------------------------------------------------------------
# test_vco_core_layout.py   assembled core: ports, tank symmetry, schematic
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from chrtile.blocks import vco_core, vco_core_c
from chrtile.checks.gds import labels
from chrtile.draw.canvas import DrawError
from chrtile.kits import get_kit

KIT = get_kit("sg13g2")
ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "schematics" / "vco_core.spice"


@pytest.fixture(scope="module")
def routed():
    return vco_core.route(KIT)


def mirrored(box):
    x1, y1, x2, y2 = box
    return (round(-x2, 6), y1, round(-x1, 6), y2)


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
