# ----------------------------------------------------------------------
# test_kit.py   kit lookup, rules and layers
# ----------------------------------------------------------------------

import pytest

from chrtile.kits import KitError, get_kit


def test_sg13g2_loads():
    kit = get_kit("sg13g2")
    assert kit.layer("Activ") == (1, 0)
    assert kit.pin("Metal1") == (8, 2)
    assert kit.label("Metal3") == (30, 25)
    assert kit.rule("Cnt.a") == pytest.approx(0.16)


def test_unknown_kit_names_the_kits_on_the_machine():
    with pytest.raises(KitError) as error:
        get_kit("nokit")
    assert "nokit" in str(error.value)
    assert "sg13g2" in str(error.value)


def test_unknown_rule_fails():
    kit = get_kit("sg13g2")
    with pytest.raises(KitError, match="M9.z"):
        kit.rule("M9.z")


def test_unknown_layer_fails():
    kit = get_kit("sg13g2")
    with pytest.raises(KitError, match="Metal9"):
        kit.layer("Metal9")


def test_grid():
    kit = get_kit("sg13g2")
    assert kit.on_grid(1.875)
    assert not kit.on_grid(1.8725)
    assert kit.snap(0.0074) == pytest.approx(0.005)
    assert kit.dbu_of(0.13) == 130


def test_every_rule_is_on_the_grid():
    kit = get_kit("sg13g2")
    areas = {"Gat.e", "M1.d", "Mn.d", "Act.d"}
    for name, value in kit.RULES.items():
        if name not in areas:
            assert kit.on_grid(value), name
