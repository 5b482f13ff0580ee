# ----------------------------------------------------------------------
# test_budget.py   tank capacitance budget against the frequency plan
# ----------------------------------------------------------------------

import math

import pytest

from chrtile.sizing.budget import (BOTTOM, TOP, BudgetError, Share, node_capacitance, predict,
                                   resonance)


@pytest.mark.parametrize("frequency, femtofarads", [
    (33.9e9, 222.6), (33.62e9, 226.4), (30.0e9, 284.3), (28.46e9, 315.9), (28.2e9, 321.7)])
def test_frequency_plan_table(frequency, femtofarads):
    # C per node of the frequency plan, 1 / (w^2 99 pH)
    assert node_capacitance(frequency) * 1e15 == pytest.approx(femtofarads, abs=0.05)


def test_resonance_inverts_node_capacitance():
    assert resonance(node_capacitance(31.234e9)) == pytest.approx(31.234e9, rel=1e-12)


def test_hand_resonance():
    # 99 pH with 250 fF per node
    hand = 1 / (2 * math.pi * math.sqrt(99e-12 * 250e-15))
    assert resonance(250e-15) == pytest.approx(hand, rel=1e-12)


def test_prediction_adds_shares_at_each_end():
    shares = [Share("pair", 10e-15, 10e-15), Share("bank", 30e-15, 20e-15)]
    found = predict(38e9, 31e9, shares)
    assert found.c_top == pytest.approx(node_capacitance(38e9) + 40e-15)
    assert found.c_bottom == pytest.approx(node_capacitance(31e9) + 30e-15)
    assert found.top_margin == pytest.approx(node_capacitance(TOP) - found.c_top)
    assert found.bottom_margin == pytest.approx(found.c_bottom - node_capacitance(BOTTOM))


def test_margins_change_sign_at_the_design_ends():
    exact = predict(TOP, BOTTOM, [])
    assert exact.top_margin == pytest.approx(0, abs=1e-20)
    assert exact.bottom_margin == pytest.approx(0, abs=1e-20)
    past = predict(TOP, BOTTOM, [Share("wiring", 0.1e-15, -0.1e-15)])
    assert past.top_margin < 0 and past.bottom_margin < 0


@pytest.mark.parametrize("top, bottom", [(30e9, 31e9), (0, 28e9), (math.nan, 28e9), ("33.9", 28e9)])
def test_refused_ends(top, bottom):
    with pytest.raises(BudgetError):
        predict(top, bottom, [])


# ----------------------------------------------------------------------
# Prediction of step 3, a listed miss
# ----------------------------------------------------------------------

# Schematic-level band ends at typical from `signoff sim signoff/vco_core.toml bands
# --schematic --samples 0`, and per-node shares that layout adds (doc/vco_core.rst, Section 6)
SCHEMATIC_TOP    = 39.1735805015e9
SCHEMATIC_BOTTOM = 31.1118215269e9
STEP_3 = [Share("cross_pair", 17.2e-15, 17.2e-15), Share("cap_bank", 59.12e-15, 33.73e-15),
          Share("varactor", 1.0e-15, 1.0e-15), Share("tail_mirror", 0.0, 0.0),
          Share("tank wiring", 10.0e-15, 10.0e-15)]

# The varactor's share is now extracted (varactor bench, typical, VTUNE 1.2 V at the top
# and 0 V at the bottom); the mirror stays on CT, which the differential mode does not see.
SHARES = [Share("cross_pair", 17.2e-15, 17.2e-15), Share("cap_bank", 59.12e-15, 33.73e-15),
          Share("varactor", 1.553e-15, 0.885e-15), Share("tail_mirror", 0.0, 0.0),
          Share("tank wiring", 10.0e-15, 10.0e-15)]


def test_prediction_of_step_3():
    found = predict(SCHEMATIC_TOP, SCHEMATIC_BOTTOM, STEP_3)
    assert found.f_top == pytest.approx(31.735e9, rel=1e-4)
    assert found.f_bottom == pytest.approx(28.004e9, rel=1e-4)


def test_prediction_of_step_4():
    found = predict(SCHEMATIC_TOP, SCHEMATIC_BOTTOM, SHARES)
    assert found.f_top == pytest.approx(31.701e9, rel=1e-4)
    assert found.f_bottom == pytest.approx(28.009e9, rel=1e-4)
    assert found.top_margin == pytest.approx(-31.96e-15, abs=0.01e-15)
    assert found.bottom_margin == pytest.approx(4.41e-15, abs=0.01e-15)


@pytest.mark.xfail(strict=True, reason="miss: the extracted bank switches 1.37 times its off "
                   "capacitance, and both design ends need about 1.64 (doc/vco_core.rst, Section 6)")
def test_predicted_band_keeps_both_design_ends():
    found = predict(SCHEMATIC_TOP, SCHEMATIC_BOTTOM, SHARES)
    assert found.top_margin >= 0 and found.bottom_margin >= 0
