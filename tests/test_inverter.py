# ----------------------------------------------------------------------
# test_inverter.py   PMOS rows, tie strips and the bit inverter
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from chrtile.cells.inverter import PORTS, draw_inverter
from chrtile.checks.gds import labels
from chrtile.draw.canvas import Canvas, DrawError, new_layout
from chrtile.draw.mos import draw_mos, draw_nmos, draw_pmos
from chrtile.draw.ring import ntap_strip, ptap_strip, tap_strip
from chrtile.kits import get_kit

KIT = get_kit("sg13g2")
CASES = Path(__file__).parent / "cases"
NMOS_CASE = CASES / "nmos_w15_nf8.txt"


def _nm(name: str) -> int:
    return KIT.dbu_of(KIT.rule(name))


def _region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*KIT.layer(name)))).merged()


def _inverter(**sizes):
    layout = new_layout(KIT)
    cell, ports = draw_inverter(layout, KIT, "bit_inverter", **sizes)
    return layout, cell, ports


def _rows(layout, cell):
    """PMOS, NMOS, ntap and ptap Activ of a drawn inverter."""
    activ, poly, well = (_region(layout, cell, name) for name in ("Activ", "GatPoly", "NWell"))
    inside, outside = activ.inside(well), activ.outside(well)
    return (inside.interacting(poly), outside.interacting(poly),
            inside.not_interacting(poly), outside.not_interacting(poly))


# ----------------------------------------------------------------------
# Recorded NMOS rows
# ----------------------------------------------------------------------

def read_case(path: Path) -> dict[tuple[int, str], kdb.Region]:
    """Boxes of a recorded row by (dummies, layer), from lines 'dummies layer x1 y1 x2 y2' in nm."""
    if not path.is_file():
        raise FileNotFoundError(f"recorded case {path} is missing")
    regions = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            dummies, layer, *corners = words
            x1, y1, x2, y2 = (int(word) for word in corners)
            key = (int(dummies), layer)
            KIT.layer(layer)
        except ValueError as error:
            raise ValueError(f"{path.name} line {number} is not 'dummies layer x1 y1 x2 y2': {line!r}") from error
        regions.setdefault(key, kdb.Region()).insert(kdb.Box(x1, y1, x2, y2))
    if not regions:
        raise ValueError(f"{path.name} holds no boxes")
    return regions


@pytest.mark.parametrize("dummies", [False, True])
def test_nmos_row_equals_the_recorded_case(dummies):
    recorded = {layer: region for (flag, layer), region in read_case(NMOS_CASE).items() if flag == int(dummies)}
    layout = new_layout(KIT)
    cell = draw_nmos(layout, KIT, 15.0, 0.13, 8, dummies)
    drawn = {}
    for name in KIT.LAYERS:
        region = _region(layout, cell, name)
        if not region.is_empty():
            drawn[name] = region
    assert sorted(drawn) == sorted(recorded)
    for name, region in drawn.items():
        assert (region ^ recorded[name]).is_empty(), name


@pytest.mark.parametrize("text, message", [
    ("0 Activ 0 0 4380\n", "line 1"),
    ("0 Activ 0 0 4380 1.5\n", "line 1"),
    ("# header\n0 Nolayer 0 0 10 10\n", "line 2"),
    ("# header only\n", "no boxes"),
])
def test_garbled_case_fails(tmp_path, text, message):
    path = tmp_path / "case.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_case(path)


def test_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        read_case(tmp_path / "absent.txt")


# ----------------------------------------------------------------------
# PMOS rows
# ----------------------------------------------------------------------

def test_pmos_row_is_the_nmos_row_in_pSD_and_NWell():
    layout = new_layout(KIT)
    nmos = draw_nmos(layout, KIT, 3.75, 0.13, 2, True)
    pmos = draw_pmos(layout, KIT, 3.75, 0.13, 2, True)
    assert pmos.name == "pmos_w3p75_l0p13_nf2_dummies"
    for name in KIT.LAYERS:
        if name not in ("pSD", "NWell"):
            assert (_region(layout, nmos, name) ^ _region(layout, pmos, name)).is_empty(), name
    assert _region(layout, nmos, "pSD").is_empty() and _region(layout, nmos, "NWell").is_empty()

    activ = _region(layout, pmos, "Activ")
    gates = activ & _region(layout, pmos, "GatPoly")
    implant, well = _region(layout, pmos, "pSD"), _region(layout, pmos, "NWell")
    assert activ.enclosed_check(implant, _nm("pSD.c")).is_empty()
    assert gates.enclosed_check(implant, _nm("pSD.i")).is_empty()
    assert activ.enclosed_check(well, _nm("NW.c")).is_empty()


@pytest.mark.parametrize("width, length, fingers", [(0.145, 0.13, 1), (10.005, 0.13, 1), (1.0, 0.125, 1)])
def test_pmos_outside_the_model_is_refused(width, length, fingers):
    layout = new_layout(KIT)
    with pytest.raises(DrawError, match=r"0\.1[35] to 10(\.0)? um"):
        draw_pmos(layout, KIT, width, length, fingers)
    assert layout.cells() == 0


def test_unknown_polarity_is_refused():
    with pytest.raises(DrawError, match="neither 'n' nor 'p'"):
        draw_mos(new_layout(KIT), KIT, 1.0, 0.13, 1, polarity="q")


# ----------------------------------------------------------------------
# Tie strips
# ----------------------------------------------------------------------

def _canvas():
    layout = new_layout(KIT)
    return Canvas(layout, layout.create_cell("top"), KIT)


@pytest.mark.parametrize("box", [(0.0, 0.0, 0.72, 0.3), (0.0, 0.0, 0.305, 1.5)])
def test_ntap_strip_sits_in_its_own_NWell(box):
    canvas = _canvas()
    strip = ntap_strip(canvas, "tie", "VDD", *box)
    activ, well = _region(canvas.layout, canvas.cell, "Activ"), _region(canvas.layout, canvas.cell, "NWell")
    contacts = _region(canvas.layout, canvas.cell, "Cont")
    assert activ.enclosed_check(well, _nm("NW.e")).is_empty()
    assert not activ.enclosed_check(well, _nm("NW.e") + 5).is_empty()
    assert _region(canvas.layout, canvas.cell, "pSD").is_empty()
    assert contacts.count() == strip.contacts >= 2
    assert contacts.enclosed_check(activ, _nm("Cnt.c")).is_empty()
    assert (contacts - _region(canvas.layout, canvas.cell, "Metal1")).is_empty()
    assert contacts.space_check(_nm("Cnt.b")).is_empty()


def test_ptap_strip_sits_in_pSD():
    canvas = _canvas()
    ptap_strip(canvas, "tie", "VSS", 0.0, 0.0, 0.72, 0.3)
    activ, implant = _region(canvas.layout, canvas.cell, "Activ"), _region(canvas.layout, canvas.cell, "pSD")
    assert activ.enclosed_check(implant, _nm("pSD.c1")).is_empty()
    assert _region(canvas.layout, canvas.cell, "NWell").is_empty()


@pytest.mark.parametrize("kind, box, message", [
    ("ntap", (0.0, 0.0, 1.0, 0.295), "under the 0.3 um"),
    ("ntap", (0.0, 0.0, 0.40, 0.3), "Act.d"),
    ("ptap", (0.0, 0.0, 0.63, 0.3), "pSD.k"),
    ("ptap", (0.0, 0.0, 1.0025, 0.3), "off the"),
    ("xtap", (0.0, 0.0, 1.0, 0.3), "neither 'ptap' nor 'ntap'"),
])
def test_strip_past_a_limit_is_refused(kind, box, message):
    with pytest.raises(DrawError, match=message):
        tap_strip(_canvas(), kind, "tie", "NET", *box)


@pytest.mark.parametrize("kind, box", [("ntap", (0.0, 0.0, 0.41, 0.3)), ("ptap", (0.0, 0.0, 0.635, 0.3))])
def test_strip_at_a_limit_is_drawn(kind, box):
    assert tap_strip(_canvas(), kind, "tie", "NET", *box).contacts == 1


# ----------------------------------------------------------------------
# Bit inverter
# ----------------------------------------------------------------------

def test_nwell_encloses_the_pmos_and_clears_the_nmos():
    layout, cell, _ = _inverter()
    pmos, nmos, ntap, ptap = _rows(layout, cell)
    assert (pmos.count(), nmos.count(), ntap.count(), ptap.count()) == (1, 1, 1, 1)
    well = _region(layout, cell, "NWell")
    assert well.count() == 1
    assert pmos.enclosed_check(well, _nm("NW.c")).is_empty()
    assert ntap.enclosed_check(well, _nm("NW.e")).is_empty()
    assert well.separation_check(nmos, _nm("NW.d")).is_empty()
    assert well.separation_check(ptap, _nm("NW.f")).is_empty()


def test_pSD_covers_the_pmos_and_no_nmos():
    layout, cell, _ = _inverter()
    pmos, nmos, ntap, ptap = _rows(layout, cell)
    implant = _region(layout, cell, "pSD")
    gates = pmos & _region(layout, cell, "GatPoly")
    assert (pmos - implant).is_empty()
    assert gates.enclosed_check(implant, _nm("pSD.i")).is_empty()
    assert (nmos & implant).is_empty() and (ntap & implant).is_empty()
    assert (ptap - implant).is_empty()
    assert implant.separation_check(nmos & _region(layout, cell, "GatPoly"), _nm("pSD.j")).is_empty()


def test_gates_follow_the_requested_sizes():
    layout, cell, _ = _inverter(nmos_width=0.8, pmos_width=2.0, length=0.2)
    pmos, nmos, _, _ = _rows(layout, cell)
    poly = _region(layout, cell, "GatPoly")
    assert (pmos & poly).area() * KIT.dbu ** 2 == pytest.approx(2.0 * 0.2, rel=1e-9)
    assert (nmos & poly).area() * KIT.dbu ** 2 == pytest.approx(0.8 * 0.2, rel=1e-9)


def test_ports_lie_on_their_metal_and_carry_no_labels():
    layout, cell, ports = _inverter()
    assert tuple(ports) == PORTS
    assert {name: port.layer for name, port in ports.items()} == {
        "IN": "Metal1", "OUT": "Metal2", "VDD": "Metal1", "VSS": "Metal1"}
    for name, port in ports.items():
        box = kdb.Region(kdb.Box(*(KIT.dbu_of(value) for value in port.box)))
        assert (box - _region(layout, cell, port.layer)).is_empty(), name
    assert labels(layout, cell) == {}


def test_labels_for_a_trial_sit_on_the_port_metal():
    layout = new_layout(KIT)
    cell, ports = draw_inverter(layout, KIT, "bit_inverter", labels=True)
    assert labels(layout, cell) == {name: KIT.label(port.layer) for name, port in ports.items()}


@pytest.mark.parametrize("sizes, message", [
    ({"pmos_width": 10.005}, r"0\.15 to 10(\.0)? um"),
    ({"nmos_width": 0.145}, r"0\.15 to 10(\.0)? um"),
    ({"length": 0.125}, r"0\.13 to 10(\.0)? um"),
    ({"nmos_width": 0.36}, "M1.b"),
])
def test_refused_inverter_leaves_no_cell(sizes, message):
    layout = new_layout(KIT)
    with pytest.raises(DrawError, match=message):
        draw_inverter(layout, KIT, "bit_inverter", **sizes)
    assert layout.cells() == 0


def test_narrowest_nmos_is_drawn():
    layout, cell, _ = _inverter(nmos_width=0.365)
    _, nmos, _, _ = _rows(layout, cell)
    assert nmos.bbox().height() == KIT.dbu_of(0.365)


def test_second_inverter_of_the_same_name_is_refused():
    layout = new_layout(KIT)
    draw_inverter(layout, KIT, "bit_inverter")
    with pytest.raises(DrawError, match="already holds"):
        draw_inverter(layout, KIT, "bit_inverter")
