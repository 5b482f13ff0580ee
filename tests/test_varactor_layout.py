# ----------------------------------------------------------------------
# test_varactor_layout.py   varactor placement from its schematic
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from chrtile.cells import varactor
from chrtile.checks.gds import labels
from chrtile.draw.canvas import DrawError
from chrtile.kits import get_kit
from chrtile.netlist import SchematicError, read_subcircuit

KIT   = get_kit("sg13g2")
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def placed():
    return varactor.place()


def _region(placement, name):
    layer = placement.layout.layer(*KIT.layer(name))
    return kdb.Region(placement.top.begin_shapes_rec(layer)).merged()


def _gate_area(placement):
    return (_region(placement, "Activ") & _region(placement, "GatPoly")).area() * KIT.dbu ** 2


def _mirror(box, axis):
    return (round(2 * axis - box[2], 6), box[1], round(2 * axis - box[0], 6), box[3])


def _dbu(box):
    return kdb.Box(*(KIT.dbu_of(value) for value in box))


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def test_devices_are_mirror_images(placed):
    axis = KIT.dbu_of(placed.axis)
    bounds = placed.top.bbox()
    left = kdb.Region(kdb.Box(bounds.left, bounds.bottom, axis, bounds.top))
    right = kdb.Region(kdb.Box(axis, bounds.bottom, bounds.right, bounds.top))
    flip = kdb.Trans(kdb.Trans.M90, kdb.Vector(2 * axis, 0))
    for name in ("Activ", "GatPoly"):
        drawn = _region(placed, name)
        assert not (drawn & right).is_empty(), name
        assert ((drawn & left).transformed(flip) ^ (drawn & right)).is_empty(), name
    gates = _region(placed, "Activ") & _region(placed, "GatPoly")
    assert not (gates & left).is_empty() and not (gates & right).is_empty()


def test_gate_area_follows_the_schematic(placed):
    _, devices = read_subcircuit("varactor")
    area = sum(devices[name].width * devices[name].length for name in ("XVP", "XVN"))
    assert area == pytest.approx(2 * 2.54 * 0.5, rel=1e-6)
    assert _gate_area(placed) == pytest.approx(area, rel=1e-6)


def test_four_fingers_are_drawn():
    assert _gate_area(varactor.place(schematic=CASES / "varactor_layout_four_fingers.spice")) == \
        pytest.approx(2 * 5.2 * 0.5, rel=1e-6)


def test_ports_are_labelled_on_metal(placed):
    assert labels(placed.layout, placed.top) == {
        "OUTP": (30, 25), "OUTN": (30, 25), "VTUNE": (10, 25), "VSS": (8, 25)}


# ----------------------------------------------------------------------
# Terminals for the router
# ----------------------------------------------------------------------

def test_outp_terminals_mirror_outn(placed):
    mirrored = sorted((metal, _mirror(box, placed.axis)) for metal, box in placed.terminals["OUTP"])
    assert mirrored == sorted(placed.terminals["OUTN"])
    assert placed.pairs == [("OUTP", "OUTN")]


def test_terminals_lie_inside_the_area_on_drawn_metal(placed):
    area = _dbu(placed.area)
    assert set(placed.classes) == set(placed.terminals)
    for net, boxes in placed.terminals.items():
        # The tank pads hold a whole wide-class pitch. VTUNE runs wide too, but its bars are
        # reached by the router's access patches, so they keep the signal least side.
        least = 1.05 if net in ("OUTP", "OUTN") else 0.42
        for metal, box in boxes:
            assert area.contains(_dbu(box).p1) and area.contains(_dbu(box).p2), (net, box)
            assert (kdb.Region(_dbu(box)) - _region(placed, metal)).is_empty(), (net, metal, box)
            assert min(box[2] - box[0], box[3] - box[1]) >= least - 1e-9, (net, box)


# ----------------------------------------------------------------------
# Refused schematics
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, error, message", [
    ("unmatched_width",  DrawError,       "XVN .*does not match XVP"),
    ("unmatched_length", DrawError,       "XVN .*does not match XVP"),
    ("odd_fingers",      DrawError,       "XVP has ng=3"),
    ("one_finger",       DrawError,       "XVP has ng=1"),
    ("multiplier",       DrawError,       "XVP has m=2"),
    ("pmos",             DrawError,       "XVP is a sg13_lv_pmos"),
    ("no_xvn",           DrawError,       "no device XVN"),
    ("gates_swapped",    DrawError,       "XVP has drain, gate and source on VTUNE OUTN VTUNE"),
    ("swapped_ports",    DrawError,       "ports are OUTN OUTP"),
    ("garbled",          SchematicError,  "XVN has no readable size"),
])
def test_bad_schematic_is_refused(case, error, message):
    with pytest.raises(error, match=message):
        varactor.place(schematic=CASES / f"varactor_layout_{case}.spice")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SchematicError, match="absent.spice"):
        varactor.place(schematic=tmp_path / "absent.spice")


# ----------------------------------------------------------------------
# Routed cell
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def routed():
    return varactor.route()


def test_tank_routes_mirror_with_equal_length_and_vias(routed):
    placement, routing = routed
    outp, outn = routing.routes["OUTP"], routing.routes["OUTN"]
    print(f"varactor routes: OUTP {outp.length:.2f} um {outp.vias} vias, "
          f"OUTN {outn.length:.2f} um {outn.vias} vias, passes {routing.passes}")
    assert outp.length == outn.length and outp.vias == outn.vias
    axis = KIT.dbu_of(placement.axis)
    for layer in ("Metal2", "Metal3", "Metal4"):
        left = kdb.Region([kdb.Box(*box) for lay, box in outp.shapes if lay == layer])
        right = kdb.Region([kdb.Box(*box) for lay, box in outn.shapes if lay == layer])
        assert (left.transformed(kdb.Trans(kdb.Trans.M90, kdb.Vector(2 * axis, 0))) ^ right).is_empty(), layer
    assert 1 <= routing.passes <= 20


def test_routed_cell_keeps_its_ports(routed):
    placement, _ = routed
    assert labels(placement.layout, placement.top) == {
        "OUTP": (30, 25), "OUTN": (30, 25), "VTUNE": (10, 25), "VSS": (8, 25)}


def test_routes_join_every_terminal(routed):
    # every VTUNE terminal and tank pad touches routed metal of its own net
    placement, routing = routed
    for net, terminals in placement.terminals.items():
        for layer, box in terminals:
            mine = kdb.Region([kdb.Box(*shape) for lay, shape in routing.routes[net].shapes if lay == layer])
            assert not mine.interacting(kdb.Region(_dbu(box))).is_empty(), (net, layer, box)
