# ----------------------------------------------------------------------
# test_mim.py   cap_cmim drawing and model capacitance
# ----------------------------------------------------------------------

import math

import klayout.db as kdb
import pytest

from chrtile.draw.canvas import Canvas, DrawError, new_layout
from chrtile.draw.mim import cmim_capacitance, cmim_parts, cmim_side_for, draw_cmim
from chrtile.kits import get_kit
from chrtile.spice import models, simulate

KIT     = get_kit("sg13g2")
MODELS  = models()
LIBRARY = {"typical": "cap_typ", "slow": "cap_wcs", "fast": "cap_bcs"}
UNIT    = 13.1e-15


def _canvas():
    layout = new_layout(KIT)
    return Canvas(layout, layout.create_cell("top"), KIT)


def _region(canvas, name):
    return kdb.Region(canvas.cell.shapes(canvas.layout.layer(*KIT.layer(name)))).merged()


def _um(value):
    return int(round(value * 1000))


# ----------------------------------------------------------------------
# Model capacitance against ngspice
# ----------------------------------------------------------------------

def simulated(folder, width, length, corner):
    return simulate(folder, f"* cap_cmim at 1 GHz\n"
                            f".lib {MODELS / 'cornerCAP.lib'} {LIBRARY[corner]}\n"
                            f".temp 27\n"
                            f"v1 plus 0 dc 0 ac 1\n"
                            f"xc1 plus 0 cap_cmim w={width}u l={length}u\n"
                            f".control\nac lin 1 1e9 1e9\n"
                            f"let farads = -imag(i(v1)) / (2 * pi * 1e9)\nprint farads\n.endc\n.end\n",
                            "farads")["farads"]


@pytest.mark.parametrize("width, length, corner", [
    (2.9, 2.9, "typical"),
    (1.14, 60.0, "typical"),
    (1.14, 60.0, "slow"),
    (1.14, 60.0, "fast"),
])
def test_capacitance_matches_ngspice(tmp_path, width, length, corner):
    farads = simulated(tmp_path, width, length, corner)
    assert cmim_capacitance(width, length, corner) == pytest.approx(farads, rel=0.01)

    # The narrow strip carries 5 % in its perimeter, so the area term alone must miss.
    if length > 10 * width:
        area, _ = cmim_parts(width, length, corner)
        assert abs(area / farads - 1) > 0.02


def test_corners_order_and_perimeter_stays():
    typical, slow, fast = (cmim_parts(2.9, 2.9, corner) for corner in ("typical", "slow", "fast"))
    assert slow[0] == pytest.approx(1.1 * typical[0])
    assert fast[0] == pytest.approx(0.9 * typical[0])
    assert slow[1] == typical[1] == fast[1] == pytest.approx(2 * 40e-18 * 5.8)


@pytest.mark.parametrize("width, length, corner, message", [
    (2.9, 2.9, "nominal", "no cap_cmim corner"),
    (0.0, 2.9, "typical", "positive"),
    (2.9, -2.9, "typical", "positive"),
    (math.nan, 2.9, "typical", "positive"),
    ("wide", 2.9, "typical", "not a number"),
])
def test_capacitance_refuses_garbled_input(width, length, corner, message):
    with pytest.raises(ValueError, match=message):
        cmim_capacitance(width, length, corner)


# ----------------------------------------------------------------------
# Square side for a target
# ----------------------------------------------------------------------

def test_unit_side_is_nearest_on_grid():
    side = cmim_side_for(UNIT)
    assert side == pytest.approx(2.9)
    error = abs(cmim_capacitance(side, side) - UNIT)
    for other in (side - KIT.grid, side + KIT.grid):
        assert abs(cmim_capacitance(other, other) - UNIT) > error
    assert cmim_side_for(UNIT, "slow") < side < cmim_side_for(UNIT, "fast")


def test_side_for_smallest_legal_square():
    assert cmim_side_for(cmim_capacitance(1.145, 1.145)) == pytest.approx(1.145)
    with pytest.raises(DrawError, match="MIM.f"):
        cmim_side_for(cmim_capacitance(1.14, 1.14))


@pytest.mark.parametrize("target, corner, message", [
    (0.0, "typical", "positive"),
    (-UNIT, "typical", "positive"),
    (None, "typical", "not a number"),
    (UNIT, "worst", "no cap_cmim corner"),
])
def test_side_for_refuses_garbled_input(target, corner, message):
    with pytest.raises(ValueError, match=message):
        cmim_side_for(target, corner)


# ----------------------------------------------------------------------
# Drawing limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("width, length, message", [
    (1.135, 2.0, "MIM.a"),
    (2.0, 1.135, "MIM.a"),
    (1.14, 1.14, "MIM.f"),
    (75.0, 75.005, "MIM.g"),
    (0.0, 2.9, "positive"),
    (-2.9, 2.9, "positive"),
    (2.9025, 2.9, "grid"),
    ("2.9 um", 2.9, "not a number"),
])
def test_draw_refuses(width, length, message):
    with pytest.raises(DrawError, match=message):
        draw_cmim(_canvas(), 0.0, 0.0, width, length)


def test_draw_refuses_centre_off_grid():
    with pytest.raises(DrawError, match="grid"):
        draw_cmim(_canvas(), 0.0025, 0.0, 2.9, 2.9)


@pytest.mark.parametrize("width, length", [(1.14, 2.0), (1.14, 1.145), (75.0, 75.0)])
def test_draw_accepts_limits(width, length):
    unit = draw_cmim(_canvas(), 0.0, 0.0, width, length)
    assert unit.cuts >= 1


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

@pytest.mark.parametrize("width, length", [(2.9, 2.9), (1.14, 1.145), (2.905, 4.0), (12.0, 3.0)])
def test_geometry(width, length):
    canvas = _canvas()
    unit = draw_cmim(canvas, 1.0, 2.0, width, length)
    mim, metal5, vmim, top = (_region(canvas, name) for name in ("MIM", "Metal5", "Vmim", "TopMetal1"))

    # MIM exactly as asked, inside Metal5 by MIM.c
    x1, y1, x2, y2 = unit.mim
    assert (x2 - x1, y2 - y1) == pytest.approx((width, length))
    assert abs((x1 + x2) / 2 - 1.0) <= KIT.grid / 2 and abs((y1 + y2) / 2 - 2.0) <= KIT.grid / 2
    ring = _um(KIT.rule("MIM.c"))
    assert mim.bbox() == kdb.Box(*(_um(v) for v in unit.mim))
    assert metal5.bbox() == mim.bbox().enlarged(ring, ring)
    assert metal5.bbox() == kdb.Box(*(_um(v) for v in unit.bottom))

    # Vmim of TV1.a, TV1.b apart, inside MIM by MIM.d
    size = _um(KIT.rule("TV1.a"))
    assert vmim.count() == unit.cuts
    assert all(p.bbox().width() == size and p.bbox().height() == size for p in vmim.each())
    assert vmim.space_check(_um(KIT.rule("TV1.b"))).is_empty()
    assert (vmim.sized(_um(KIT.rule("MIM.d"))) - mim).is_empty()

    # TopMetal1 over every Vmim by TV1.d, at least TM1.a wide
    assert top.count() == 1
    assert top.bbox() == kdb.Box(*(_um(v) for v in unit.top))
    assert (vmim.sized(_um(KIT.rule("TV1.d"))) - top).is_empty()
    assert top.width_check(_um(KIT.rule("TM1.a"))).is_empty()


def test_unit_cut_array():
    side = cmim_side_for(UNIT)
    unit = draw_cmim(_canvas(), 0.0, 0.0, side, side)
    assert unit.cuts == 9
    assert unit.mim == pytest.approx((-1.45, -1.45, 1.45, 1.45))
    assert unit.bottom == pytest.approx((-2.05, -2.05, 2.05, 2.05))
    assert unit.top == pytest.approx((-1.47, -1.47, 1.47, 1.47))
