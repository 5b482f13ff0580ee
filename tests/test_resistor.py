# ----------------------------------------------------------------------
# test_resistor.py   rppd drawing, size limits and model resistance
# ----------------------------------------------------------------------

import math

import klayout.db as kdb
import pytest

from chrtile.draw.canvas import Canvas, DrawError, new_layout
from chrtile.draw.resistor import draw_rppd, rppd_length_for, rppd_resistance
from chrtile.kits import get_kit
from chrtile.spice import models, simulate

KIT     = get_kit("sg13g2")
MODELS  = models()
LIBRARY = {"typical": "res_typ", "slow": "res_wcs", "fast": "res_bcs"}
BANK    = (0.5, 21.575)


def _canvas():
    layout = new_layout(KIT)
    return Canvas(layout, layout.create_cell("top"), KIT)


def _region(canvas, name):
    return kdb.Region(canvas.cell.shapes(canvas.layout.layer(*KIT.layer(name)))).merged()


def _box(values):
    return kdb.Region(kdb.Box(*(KIT.dbu_of(v) for v in values)))


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

@pytest.mark.parametrize("vertical", [True, False])
def test_resistor_layer_overlap_is_the_body(vertical):
    canvas = _canvas()
    drawn = draw_rppd(canvas, 1.0, 2.0, 0.5, 3.0, vertical)
    overlap = _region(canvas, "PolyRes")
    for name in ("GatPoly", "EXTBlock", "SalBlock", "pSD"):
        overlap &= _region(canvas, name)
    assert (overlap ^ _box(drawn.body)).is_empty()
    span = (drawn.body[2] - drawn.body[0], drawn.body[3] - drawn.body[1])
    assert span == pytest.approx((0.5, 3.0) if vertical else (3.0, 0.5))


def test_contacts_sit_in_poly_and_metal_at_the_salblock_space():
    canvas = _canvas()
    drawn = draw_rppd(canvas, 0.0, 0.0, 1.2, 2.0)
    contacts = _region(canvas, "Cont")
    assert contacts.count() == 6
    poly_over = KIT.dbu_of(KIT.rule("Cnt.d"))
    assert (contacts.sized(poly_over) - _region(canvas, "GatPoly")).is_empty()
    for terminal in (drawn.first, drawn.second):
        assert (contacts & _box(terminal)).count() == 3
    salblock = _region(canvas, "SalBlock").bbox()
    gaps = {box.bottom - salblock.top if box.bottom > 0 else salblock.bottom - box.top
            for box in (polygon.bbox() for polygon in contacts.each())}
    assert gaps == {KIT.dbu_of(KIT.rule("Rppd.c"))}


def test_outline_holds_every_layer():
    canvas = _canvas()
    drawn = draw_rppd(canvas, 0.0, 0.0, 0.5, 0.5)
    outline = _box(drawn.outline)
    for name in ("GatPoly", "PolyRes", "Cont", "Metal1"):
        assert (_region(canvas, name) - outline).is_empty(), name
    metal = _region(canvas, "Metal1")
    assert metal.count() == 2
    assert min(p.area() for p in metal.each()) * KIT.dbu ** 2 >= KIT.rule("M1.d")


# ----------------------------------------------------------------------
# Size limits and garbled input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("width, length", [(0.5, 0.5), (0.505, 0.505), (2.0, 100.0)])
def test_sizes_at_and_inside_the_limits_are_drawn(width, length):
    x, y = (0.0 if KIT.on_grid(size / 2) else KIT.grid / 2 for size in (width, length))
    drawn = draw_rppd(_canvas(), x, y, width, length)
    assert drawn.body[2] - drawn.body[0] == pytest.approx(width)


@pytest.mark.parametrize("width, length, message", [
    (0.495, 1.0, "Rppd.a"),
    (1.0, 0.495, "Rppd.e"),
    (0.5025, 1.0, "width 0.5025 um is off the 0.005 um grid"),
    (1.0, 0.5025, "length 0.5025 um is off the 0.005 um grid"),
    ("0.5", 1.0, "not a number"),
    (None, 1.0, "not a number"),
    (1.0, float("nan"), "not a number"),
    (1.0, True, "not a number"),
])
def test_bad_sizes_are_refused(width, length, message):
    with pytest.raises(DrawError, match=message):
        draw_rppd(_canvas(), 0.0, 0.0, width, length)


def test_odd_width_on_a_whole_step_centre_is_refused():
    with pytest.raises(DrawError, match="half step"):
        draw_rppd(_canvas(), 0.0, 0.0, 0.505, 1.0)


# ----------------------------------------------------------------------
# Model resistance and length search
# ----------------------------------------------------------------------

def test_corners_order_and_bank_resistor():
    values = {corner: rppd_resistance(*BANK, corner) for corner in LIBRARY}
    assert values["fast"] < values["typical"] < values["slow"]
    assert rppd_length_for(10e3, 0.5, "fast") == pytest.approx(BANK[1])
    assert min(values.values()) >= 10e3
    assert rppd_resistance(0.5, BANK[1] - KIT.grid, "fast") < 10e3


@pytest.mark.parametrize("corner", list(LIBRARY))
def test_length_for_is_the_least_on_the_grid(corner):
    for target, width in ((10e3, 0.5), (2.5e3, 1.0), (777.0, 3.0)):
        length = rppd_length_for(target, width, corner)
        assert KIT.on_grid(length)
        assert rppd_resistance(width, length, corner) >= target
        assert rppd_resistance(width, length - KIT.grid, corner) < target


def test_length_for_stops_at_the_least_length():
    assert rppd_length_for(1.0, 0.5, "typical") == pytest.approx(KIT.rule("Rppd.e"))


@pytest.mark.parametrize("call, message", [
    (lambda: rppd_resistance(0.5, 1.0, "nominal"), "unknown corner 'nominal'"),
    (lambda: rppd_resistance(0.5, 1.0, "tt"), "unknown corner"),
    (lambda: rppd_resistance(0.0, 1.0), "positive"),
    (lambda: rppd_resistance(0.5, -1.0), "positive"),
    (lambda: rppd_resistance("wide", 1.0), "not a number"),
    (lambda: rppd_length_for(10e3, 0.495, "fast"), "Rppd.a"),
    (lambda: rppd_length_for(10e3, 0.5025, "fast"), "grid"),
    (lambda: rppd_length_for(0.0, 0.5, "fast"), "positive"),
    (lambda: rppd_length_for(float("inf"), 0.5, "fast"), "not a number"),
    (lambda: rppd_length_for(10e3, 0.5, "hot"), "unknown corner"),
])
def test_bad_model_input_is_refused(call, message):
    with pytest.raises(ValueError, match=message):
        call()


# ----------------------------------------------------------------------
# Against the kit's rppd in ngspice
# ----------------------------------------------------------------------

def ngspice_resistance(folder, width, length, corner):
    return simulate(folder, f"* rppd resistance test\n"
                            f".lib {MODELS / 'cornerRES.lib'} {LIBRARY[corner]}\n"
                            f".temp 27\n"
                            f"xr1 a 0 0 rppd w={width}u l={length}u\n"
                            f"va a 0 dc 0.01\n"
                            f".control\nop\nlet ohms = -0.01 / i(va)\nprint ohms\n.endc\n.end\n",
                            "ohms")["ohms"]


@pytest.mark.parametrize("width, length, corner", [
    (*BANK, "typical"),
    (*BANK, "fast"),
    (2.0, 3.0, "slow"),
])
def test_resistance_matches_ngspice(tmp_path, width, length, corner):
    simulated = ngspice_resistance(tmp_path, width, length, corner)
    assert math.isfinite(simulated) and simulated > 0
    assert rppd_resistance(width, length, corner) == pytest.approx(simulated, rel=0.01)
