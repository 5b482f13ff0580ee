# ----------------------------------------------------------------------
# test_budget.py   tank capacitance budget against the frequency plan
# ----------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from chrtile.sizing import budget
from chrtile.sizing.budget import (BOTTOM, CASES, EXTRACTED_ENDS, PREDICTION_ENDS, TOP, BudgetError,
                                   Ends, Share, available_ratio, centring, needed_ratio,
                                   node_capacitance, predict, resonance)

ROOT = Path(__file__).resolve().parents[1]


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


@pytest.mark.parametrize("shares", [
    [Share("pair", "17.2e-15", 17.2e-15)], [Share("pair", 17.2e-15, None)],
    [Share("pair", math.nan, 0.0)], [Share("pair", 0.0, math.inf)], [Share("pair", True, 0.0)],
    [("pair", 17.2e-15, 17.2e-15)]])
def test_refused_shares(shares):
    with pytest.raises(BudgetError):
        predict(TOP, BOTTOM, shares)


@pytest.mark.parametrize("share, end", [
    (Share("pair", -300e-15, 0.0), "top"), (Share("pair", 0.0, -400e-15), "bottom"),
    (Share("pair", -node_capacitance(TOP) - 0.01e-15, 0.0), "top")])
def test_refused_negative_capacitance(share, end):
    with pytest.raises(BudgetError, match=f"fF per node at the {end}"):
        predict(TOP, BOTTOM, [share])


def test_share_just_above_no_capacitance():
    found = predict(TOP, BOTTOM, [Share("pair", -node_capacitance(TOP) + 0.01e-15, 0.0)])
    assert found.c_top == pytest.approx(0.01e-15, rel=1e-6)


# ----------------------------------------------------------------------
# Design ends and centring
# ----------------------------------------------------------------------

def test_hand_ratios():
    # (33.9 / 28.2)^2 = 1.20213^2 and (33.72 / 28.37)^2 = 1.18858^2
    assert needed_ratio(PREDICTION_ENDS) == pytest.approx(1.44511, abs=1e-5)
    assert needed_ratio(EXTRACTED_ENDS) == pytest.approx(1.41272, abs=1e-5)
    found = predict(resonance(200e-15), resonance(300e-15), [Share("fixed", 10e-15, 20e-15)])
    assert available_ratio(found) == pytest.approx(320 / 210, rel=1e-12)


def test_hand_margins():
    # (2 pi 33.72 GHz)^2 99 pH = 4.44396e12, so 225.025 fF at the top end of the extracted core;
    # (2 pi 28.2 GHz)^2 99 pH = 3.10809e12, so 321.741 fF at the bottom end of a prediction
    found = predict(resonance(200e-15), resonance(300e-15), [Share("fixed", 10e-15, 20e-15)])
    assert centring(found, EXTRACTED_ENDS).top_margin == pytest.approx(15.025e-15, abs=0.001e-15)
    assert centring(found, PREDICTION_ENDS).bottom_margin == pytest.approx(-1.741e-15, abs=0.001e-15)


@pytest.mark.parametrize("ends", [PREDICTION_ENDS, EXTRACTED_ENDS], ids=lambda ends: ends.name)
def test_margins_flip_just_past_each_design_end(ends):
    inside = centring(predict(ends.top * 1.0001, ends.bottom * 0.9999, []), ends)
    assert inside.top_margin > 0 and inside.bottom_margin > 0
    short_at_top = centring(predict(ends.top * 0.9999, ends.bottom * 0.9999, []), ends)
    assert short_at_top.top_margin < 0 and short_at_top.bottom_margin > 0
    short_at_bottom = centring(predict(ends.top * 1.0001, ends.bottom * 1.0001, []), ends)
    assert short_at_bottom.top_margin > 0 and short_at_bottom.bottom_margin < 0


def test_hand_trim():
    # Ends of 225 and 324 fF: (170 + T)(395 + T) = 225 x 324 = 72900 = 180 x 405, so T = 10 fF,
    # and both trimmed ends clear by 225 / 180 = 405 / 324 = 1.25 in capacitance
    ends = Ends("round", resonance(225e-15), resonance(324e-15))
    plan = centring(predict(resonance(170e-15), resonance(395e-15), []), ends)
    assert plan.trim == pytest.approx(10e-15, abs=1e-21)
    assert plan.top_margin == pytest.approx(55e-15, abs=1e-21)
    assert plan.bottom_margin == pytest.approx(71e-15, abs=1e-21)
    assert 225e-15 / (170e-15 + plan.trim) == pytest.approx(1.25, rel=1e-9)
    assert (395e-15 + plan.trim) / 324e-15 == pytest.approx(1.25, rel=1e-9)
    assert plan.centred


@pytest.mark.parametrize("shift", [5e-15, -5e-15])
def test_trim_takes_back_a_common_shift(shift):
    plan = centring(predict(TOP, BOTTOM, [Share("fixed", shift, shift)]), PREDICTION_ENDS)
    assert plan.trim == pytest.approx(-shift, abs=1e-21)
    assert plan.centred


@pytest.mark.parametrize("ends", [PREDICTION_ENDS, EXTRACTED_ENDS], ids=lambda ends: ends.name)
@pytest.mark.parametrize("excess, centred", [(0.01e-15, True), (-0.01e-15, False)])
def test_centred_just_past_the_needed_swing(ends, excess, centred):
    c_top, c_bottom = node_capacitance(ends.top), node_capacitance(ends.bottom)
    low = c_top + 20e-15
    plan = centring(predict(resonance(low), resonance(low + c_bottom - c_top + excess), []), ends)
    assert plan.centred is centred
    trimmed_top = c_top - (low + plan.trim)
    assert (trimmed_top >= 0) is centred


def test_centring_needs_the_swing_not_the_ratio():
    # 150 / 100 fF beats the ratio of 1.445 but spans 50 fF of the 99.1 needed;
    # 400 / 300 fF falls short of it but spans 100 fF
    ratio_only = predict(resonance(100e-15), resonance(150e-15), [])
    assert available_ratio(ratio_only) > needed_ratio(PREDICTION_ENDS)
    assert not centring(ratio_only, PREDICTION_ENDS).centred
    swing_only = predict(resonance(300e-15), resonance(400e-15), [])
    assert available_ratio(swing_only) < needed_ratio(PREDICTION_ENDS)
    assert centring(swing_only, PREDICTION_ENDS).centred


@pytest.mark.parametrize("top, bottom", [(28e9, 33e9), (28e9, 28e9), ("33.9e9", 28.2e9), (None, 28.2e9),
                                         (33.9e9, math.nan)])
def test_refused_design_ends(top, bottom):
    with pytest.raises(BudgetError):
        Ends("garbled", top, bottom)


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


# Step 5: the unit-cell bank with the 15 um pair and the 2.6 um varactor
STEP_5_TOP    = 35.7996079755e9
STEP_5_BOTTOM = 29.0050317106e9
STEP_5 = [Share("cross_pair", 17.2e-15, 17.2e-15), Share("cap_bank", 48.544e-15, 24.175e-15),
          Share("varactor", 1.553e-15, 0.885e-15), Share("tail_mirror", 0.0, 0.0),
          Share("tank wiring", 10.0e-15, 10.0e-15)]


def test_prediction_of_step_5():
    found = predict(STEP_5_TOP, STEP_5_BOTTOM, STEP_5)
    assert found.f_top == pytest.approx(30.396e9, rel=1e-4)
    assert found.f_bottom == pytest.approx(26.794e9, rel=1e-4)
    assert found.c_bottom / found.c_top == pytest.approx(1.287, abs=0.001)
    assert found.top_margin == pytest.approx(-54.30e-15, abs=0.01e-15)
    assert found.bottom_margin == pytest.approx(34.65e-15, abs=0.01e-15)


def test_prediction_of_step_6_against_hand_sums():
    # By hand, per node: the schematic's top of 35.608 GHz is 1 / ((2 pi 35.608 GHz)^2 99 pH)
    # = 201.794 fF, plus 15.799 + 48.544 + 1.347 + 10 = 75.690 fF of shares, 277.484 fF;
    # 33.9 GHz holds 222.641 fF, so the top misses by 54.843 fF. The bottom of 28.699 GHz is
    # 310.650 fF, plus 15.799 + 24.175 + 0.382 + 10 = 50.356 fF, 361.006 fF, which lies
    # 39.265 fF past the 321.741 fF of 28.2 GHz.
    found = predict(budget.SCHEMATIC_TOP, budget.SCHEMATIC_BOTTOM, CASES["present"])
    assert found.c_top == pytest.approx(277.484e-15, abs=0.002e-15)
    assert found.c_bottom == pytest.approx(361.006e-15, abs=0.002e-15)
    assert found.top_margin == pytest.approx(-54.843e-15, abs=0.002e-15)
    assert found.bottom_margin == pytest.approx(39.265e-15, abs=0.002e-15)
    assert found.f_top == pytest.approx(30.366e9, rel=1e-4)
    assert found.f_bottom == pytest.approx(26.622e9, rel=1e-4)
    assert available_ratio(found) == pytest.approx(1.301, abs=0.001)


@pytest.mark.xfail(strict=True, reason="miss: the extracted unit-cell bank switches 1.354 times its off "
                   "capacitance (unit ratio 1.366), so the present shares of step 6 give a ratio of 1.301 "
                   "and a pair of 42 fF would give 1.331, against 1.445 for the design ends; bank and "
                   "varactor alone with no fixed capacitance reach 1.421 (doc/vco_core.rst, Section 6)")
def test_predicted_band_keeps_both_design_ends():
    found = predict(budget.SCHEMATIC_TOP, budget.SCHEMATIC_BOTTOM, CASES["present"])
    assert found.top_margin >= 0 and found.bottom_margin >= 0


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def run_budget(*arguments):
    return subprocess.run([sys.executable, "-m", "chrtile.sizing.budget", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_both_cases():
    done = run_budget()
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    for name in ("present", "targets"):
        found = predict(budget.SCHEMATIC_TOP, budget.SCHEMATIC_BOTTOM, CASES[name])
        rows = [line.split() for line in lines if line.startswith(name + " ")]
        assert len(rows) == 3
        assert rows[0][1:3] == [f"{found.f_top / 1e9:.3f}", f"{found.f_bottom / 1e9:.3f}"]
        assert [row[1] for row in rows[1:]] == ["prediction", "extracted"]
        assert rows[1][3] == f"{centring(found).top_margin * 1e15:+.2f}"


def test_command_refuses_an_unknown_case():
    done = run_budget("present", "guessed")
    assert done.returncode == 2
    assert "no case guessed" in done.stderr


# ----------------------------------------------------------------------
# Tank wiring measured on the extracted core
# ----------------------------------------------------------------------

def test_core_wiring_against_hand():
    # 26.41613 GHz on 99 pH: 1 / ((2 pi 26.41613e9)^2 99e-12) = 366.66 fF per node; the
    # present case without its 10 fF allowance predicts 361.01 - 10 = 351.01 fF.
    # 30.04103 GHz: 283.51 fF against 277.48 - 10 = 267.48 fF.
    top, bottom = budget.core_wiring()
    assert bottom * 1e15 == pytest.approx(366.66 - 351.01, abs=0.02)
    assert top * 1e15 == pytest.approx(283.51 - 267.48, abs=0.02)


def test_core_case_predicts_the_measured_band():
    found = predict(budget.SCHEMATIC_TOP, budget.SCHEMATIC_BOTTOM, CASES["core"])
    assert found.f_top == pytest.approx(budget.CORE_TOP, rel=1e-9)
    assert found.f_bottom == pytest.approx(budget.CORE_BOTTOM, rel=1e-9)


def test_unexplained_sign_follows_the_measurement():
    shares = [Share("nothing", 0.0, 0.0)]
    top, bottom = budget.unexplained(29e9, 27e9, 29e9, 27e9, shares)
    assert top == pytest.approx(0, abs=1e-21) and bottom == pytest.approx(0, abs=1e-21)
    # a lower measured frequency means more capacitance than predicted, at that end only
    top, bottom = budget.unexplained(29e9, 26.9e9, 29e9, 27e9, shares)
    assert top == pytest.approx(0, abs=1e-21) and bottom > 0


@pytest.mark.parametrize("top, bottom", [(26e9, 27e9), (27e9, 27e9), (0.0, 27e9), (29e9, math.nan)])
def test_unexplained_refuses_garbled_ends(top, bottom):
    with pytest.raises(BudgetError):
        budget.unexplained(top, bottom, 29e9, 27e9, [Share("nothing", 0.0, 0.0)])


def test_wide_pair_case_adds_the_pair_difference_at_both_ends():
    # 78.236 - 62.898 = 15.338 fF more at each end than the core case: 366.66 + 15.34 at the
    # bottom and 283.51 + 15.34 at the top, by hand from the core case's table
    wide = predict(budget.SCHEMATIC_TOP, budget.SCHEMATIC_BOTTOM, CASES["wide pair"])
    core = predict(budget.SCHEMATIC_TOP, budget.SCHEMATIC_BOTTOM, CASES["core"])
    assert wide.c_bottom - core.c_bottom == pytest.approx(15.338e-15, rel=1e-6)
    assert wide.c_top - core.c_top == pytest.approx(15.338e-15, rel=1e-6)
    assert wide.c_bottom * 1e15 == pytest.approx(366.66 + 15.338, abs=0.01)
    assert wide.f_bottom < core.f_bottom and wide.f_top < core.f_top


# ----------------------------------------------------------------------
# Placement on bands_low
# ----------------------------------------------------------------------

def test_placement_scale_against_hand():
    # 25.795 GHz on 99 pH: (2 pi 25.795 GHz)^2 99 pH = 2.60059e12, so 384.53 fF a node, and
    # 28.37 GHz gives 3.14571e12, 317.90 fF. With 282.38 fF scaled (bank 259.76 fF and
    # varactor 22.62 fF at code 15) the fixed part is 102.15 fF and the scale is
    # (317.90 - 102.15) / 282.38 = 0.7640.
    assert budget.placement_scale(25.795e9, 28.37e9, 282.38e-15) == pytest.approx(0.7640, abs=2e-4)


def test_secant_scale_against_hand():
    # 28.1235 GHz is 323.49 fF and 28.3734 GHz 317.82 fF; 28.37 GHz (317.90 fF) lies
    # 5.59 / 5.67 of the way, so 0.7693 - 0.986 x 0.0219 = 0.7477.
    found = budget.secant_scale((0.7693, 28.1235e9), (0.7474, 28.3734e9), 28.37e9)
    assert found == pytest.approx(0.7477, abs=2e-4)
    assert budget.secant_scale((0.7474, 28.3734e9), (0.7693, 28.1235e9), 28.37e9) == pytest.approx(found, rel=1e-12)


def test_placement_scale_at_the_node_limit():
    whole = budget.node_capacitance(25.795e9)
    assert budget.placement_scale(25.795e9, 28.37e9, whole * (1 - 1e-9)) > 0
    with pytest.raises(budget.BudgetError, match="is not under the node's"):
        budget.placement_scale(25.795e9, 28.37e9, whole)


def test_placement_beyond_reach_fails():
    with pytest.raises(budget.BudgetError, match="no scale reaches"):
        budget.placement_scale(25.795e9, 60e9, 100e-15)


@pytest.mark.parametrize("call", [
    lambda: budget.placement_scale(float("nan"), 28.37e9, 282e-15),
    lambda: budget.placement_scale(25.795e9, 28.37e9, -1e-15),
    lambda: budget.secant_scale((0.75, 28.1e9), (0.75, 28.3e9), 28.37e9),
    lambda: budget.secant_scale((0.77, 28.1e9), (0.75, 28.1e9), 28.37e9),
    lambda: budget.secant_scale((0.0, 28.1e9), (0.75, 28.3e9), 28.37e9),
])
def test_garbled_placement_inputs_fail(call):
    with pytest.raises(budget.BudgetError):
        call()
