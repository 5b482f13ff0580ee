# ----------------------------------------------------------------------
# test_draw.py   guard rings and via stacks
# ----------------------------------------------------------------------

import klayout.db as kdb
import pytest

from chrtile.draw.canvas import Canvas, DrawError, new_layout
from chrtile.draw.ring import ptap_ring
from chrtile.draw.via import via_stack
from chrtile.kits import get_kit

KIT = get_kit("sg13g2")


def _canvas():
    layout = new_layout(KIT)
    return Canvas(layout, layout.create_cell("top"), KIT)


def _region(canvas, name):
    return kdb.Region(canvas.cell.shapes(canvas.layout.layer(*KIT.layer(name)))).merged()


def test_ring_is_closed_and_leaves_its_box_free():
    canvas = _canvas()
    ring = ptap_ring(canvas, "ring", "VSS", 0.0, 0.0, 4.0, 3.0)
    box = kdb.Region(kdb.Box(0, 0, 4000, 3000))
    for name in ("Activ", "Metal1", "pSD"):
        region = _region(canvas, name)
        assert region.count() == 1 and next(region.each()).holes() == 1, name
        assert (region & box).is_empty(), name
    activ, implant = _region(canvas, "Activ"), _region(canvas, "pSD")
    assert (activ - implant).is_empty()
    assert (activ.sized(30) - implant).is_empty()
    # pSD edge on the box, 0.03 um to Activ, a 0.36 um band, 0.03 um of pSD outside
    assert ring.metal == pytest.approx((-0.39, -0.39, 4.39, 3.39))
    assert ring.outer == pytest.approx((-0.42, -0.42, 4.42, 3.42))


def test_ring_contacts_sit_in_activ_and_metal1():
    canvas = _canvas()
    ptap_ring(canvas, "ring", "VSS", 0.0, 0.0, 4.0, 3.0)
    contacts = _region(canvas, "Cont")
    assert contacts.count() > 20
    assert (contacts - _region(canvas, "Activ")).is_empty()
    assert (contacts - _region(canvas, "Metal1")).is_empty()
    assert contacts.space_check(int(KIT.rule("Cnt.b") * 1000)).is_empty()


@pytest.mark.parametrize("box, message", [
    ((0.0, 0.0, 4.0, 0.9), "less than 1 um"),
    ((0.0, 0.0, 4.0025, 3.0), "off the grid"),
])
def test_ring_refuses_bad_boxes(box, message):
    with pytest.raises(DrawError, match=message):
        ptap_ring(_canvas(), "ring", "VSS", *box)


def test_via_stack_reaches_metal3_with_legal_pads():
    canvas = _canvas()
    via_stack(canvas, 1.0, 1.0, "Metal1", "Metal3", columns=2, rows=2)
    assert _region(canvas, "Via1").count() == 4
    assert _region(canvas, "Via2").count() == 4
    for metal, area in (("Metal1", KIT.rule("M1.d")), ("Metal2", KIT.rule("Mn.d")), ("Metal3", KIT.rule("Mn.d"))):
        pad = _region(canvas, metal)
        assert pad.area() * KIT.dbu ** 2 >= area - 1e-9, metal
        for via in ("Via1", "Via2"):
            if (metal, via) in (("Metal1", "Via1"), ("Metal2", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via2")):
                assert (_region(canvas, via).sized(50) - pad).is_empty(), (metal, via)


@pytest.mark.parametrize("bottom, top", [("Metal3", "Metal2"), ("Metal2", "Metal2"), ("Metal4", "TopMetal1")])
def test_via_stack_refuses_bad_directions(bottom, top):
    with pytest.raises(DrawError):
        via_stack(_canvas(), 1.0, 1.0, bottom, top)


def test_off_grid_box_is_refused():
    with pytest.raises(DrawError, match="grid"):
        _canvas().box("Metal1", 0.0, 0.0, 0.1025, 0.2)
