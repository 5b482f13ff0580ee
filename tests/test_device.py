# ----------------------------------------------------------------------
# test_device.py   sizes of the drawn sg13_lv_nmos
# ----------------------------------------------------------------------

import pytest

from chrtile.checks.peer import measure
from chrtile.draw.canvas import DrawError
from chrtile.draw.canvas import new_layout
from chrtile.draw.mos import draw_nmos, new_device
from chrtile.kits import get_kit

KIT = get_kit("sg13g2")

# total width (um), length (um), fingers, dummies
SIZES = [
    (1.0,   0.13, 1, False),
    (0.3,   0.13, 2, True),
    (3.75,  0.13, 2, False),
    (3.75,  0.13, 2, True),
    (15.0,  0.13, 8, True),
    (10.0,  0.5,  4, False),
    (1.5,   1.0,  3, False),
    (4.0,   2.0,  4, True),
    (20.0,  0.13, 2, False),
]


@pytest.mark.parametrize("width, length, fingers, dummies", SIZES)
def test_extracted_size_equals_request(tmp_path, width, length, fingers, dummies):
    layout, cell = new_device(KIT, width, length, fingers, dummies)
    path = tmp_path / "device.gds"
    layout.write(str(path))
    result = measure(path, cell.name)
    assert result.w_um == pytest.approx(width, abs=0.5 * KIT.dbu)
    assert result.l_um == pytest.approx(length, abs=0.5 * KIT.dbu)
    assert result.fingers == fingers
    assert result.dummies == (2 if dummies else 0)


# ----------------------------------------------------------------------
# Refused sizes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("width, fingers", [(0.145, 1), (0.29, 2), (10.005, 1), (20.01, 2)])
def test_finger_width_outside_the_model_is_refused(width, fingers):
    with pytest.raises(DrawError, match=r"0\.15 to 10(\.0)? um"):
        new_device(KIT, width, 0.13, fingers)


def test_length_below_the_model_is_refused():
    with pytest.raises(DrawError, match=r"0\.13 to 10(\.0)? um"):
        new_device(KIT, 1.0, 0.125, 1)


@pytest.mark.parametrize("width, length, fingers", [(1.002, 0.13, 1), (1.0, 0.13, 3), (1.0, 0.132, 1)])
def test_off_grid_size_is_refused_naming_the_grid(width, length, fingers):
    with pytest.raises(DrawError, match=r"off the 0\.005 um grid"):
        new_device(KIT, width, length, fingers)


def test_refused_device_leaves_no_cell():
    layout = new_layout(KIT)
    with pytest.raises(DrawError, match="even finger count"):
        draw_nmos(layout, KIT, 3.0, 0.13, 3, dummies=True)
    assert layout.cells() == 0
