# ----------------------------------------------------------------------
# test_rings.py   every declared guard ring is drawn closed
# ----------------------------------------------------------------------

import klayout.db as kdb
import pytest

from chrtile.blocks import vco_core
from chrtile.cells import cap_bank, cross_pair, tail_mirror, varactor
from chrtile.kits import get_kit

KIT = get_kit("sg13g2")

# declared rings of each cell: name -> net
DECLARED = {
    "cross_pair":  {"cross_pair_ring": "VSS"},
    "cap_bank":    {"cap_bank_ring": "VSS"},
    "varactor":    {"varactor_ring": "VSS"},
    "tail_mirror": {"tail_mirror_ring": "VDD", "tail_mirror_switch_ring": "VSS"},
    # pair, bank, varactor, bank and varactor, mirror and switches, outer
    "vco_core":    {"vco_core_pair_ring": "VSS", "cap_bank_ring": "VSS", "varactor_ring": "VSS",
                    "vco_core_bank_varactor_ring": "VSS", "tail_mirror_ring": "VDD",
                    "tail_mirror_switch_ring": "VSS", "vco_core_outer_ring": "VSS"},
}
BUILDS = {"cross_pair": cross_pair.build, "cap_bank": cap_bank.build,
          "varactor": varactor.build, "tail_mirror": tail_mirror.build, "vco_core": vco_core.build}


def box(values):
    return kdb.Box(*(KIT.dbu_of(value) for value in values))


def band(layout, top, layer, ring):
    """The drawn layer inside the ring's outer box and outside its inner box."""
    drawn = kdb.Region(top.begin_shapes_rec(layout.layer(*KIT.layer(layer))))
    frame = kdb.Region(box(ring.outer)) - kdb.Region(box(ring.inner))
    return (drawn & frame).merged()


@pytest.fixture(scope="module", params=sorted(BUILDS))
def built(request):
    return request.param, BUILDS[request.param]()


def test_every_declared_ring_is_returned(built):
    name, (_, _, rings) = built
    assert {ring.name: ring.net for ring in rings} == DECLARED[name]


@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_every_ring_is_closed(built, layer):
    name, (layout, top, rings) = built
    for ring in rings:
        pieces = [polygon for polygon in band(layout, top, layer, ring).each() if polygon.holes() == 1]
        assert pieces, (name, ring.name, layer)
        hole = kdb.Region(pieces[0]).holes()
        assert (kdb.Region(box(ring.inner)) - hole).is_empty(), (name, ring.name, layer)


def test_a_cut_ring_is_seen_open():
    # the same test on a copy of the varactor with one side of its ring removed
    layout, top, rings = varactor.build()
    ring = rings[0]
    x1, y1, x2, y2 = ring.outer
    cut = kdb.Region(box((x1, y1, x1 + 0.6, y2)))
    for layer in ("Activ", "Metal1"):
        index = layout.layer(*KIT.layer(layer))
        region = (kdb.Region(top.begin_shapes_rec(index)) - cut)
        layout.clear_layer(index)
        top.shapes(index).insert(region)
    for layer in ("Activ", "Metal1"):
        pieces = [polygon for polygon in band(layout, top, layer, ring).each() if polygon.holes() == 1]
        assert not pieces, layer
