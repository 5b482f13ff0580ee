# ----------------------------------------------------------------------
# test_current.py   current density against the kit's limits
# ----------------------------------------------------------------------

import math

import pytest

from chrtile.sizing.current import CurrentError, cut_use, line_use

# Code 15 at VTUNE 0 V, `signoff sim signoff/vco_core.toml currents --samples 0` after the
# start-up repair, the greatest of the three corners (mA rms): inductor arm 25.689 (slow),
# pair node 6.0667 and varactor node 1.5744 (fast), drain of one pair device 3.2828 (fast)
ARM, PAIR_NODE, VARACTOR_NODE, DRAIN = 25.689, 6.0667, 1.5744, 3.2828

# Each device has four drain stripes, each with 7 contacts and 6 Via1 to its Metal2 strap,
# and each Metal2 drain track and Metal3 jumper takes two stripes or one
STRIPES, CONTACTS, STRAP_VIAS, TRACK_VIAS = 4, 7, 6, 6


def test_wide_line_against_hand():
    # 25.689 mA over 3 um of TopMetal2 is 8.563 mA/um against 16 mA/um
    found = line_use("TopMetal2", 3.0, ARM)
    assert found.limit_ma == pytest.approx(48.0)
    assert found.fraction == pytest.approx(25.689 / 48.0)


def test_narrow_metal1_takes_the_line_limit():
    assert line_use("Metal1", 0.36, 0.18).limit_ma == pytest.approx(0.36)
    assert line_use("Metal1", 0.365, 0.18).limit_ma == pytest.approx(0.365)


@pytest.mark.parametrize("current, over", [(0.399, False), (0.401, True)])
def test_cut_just_either_side_of_its_limit(current, over):
    assert (cut_use("Via1", 1, current).fraction > 1) == over


def test_cuts_share_evenly():
    found = cut_use("TopVia2", 4, PAIR_NODE)
    assert found.current_ma == pytest.approx(1.5167, rel=1e-4)
    assert found.fraction == pytest.approx(0.15167, rel=1e-4)


@pytest.mark.parametrize("call", [
    lambda: line_use("Metal1", 0.0, 1.0),
    lambda: line_use("Metal1", 0.21, math.nan),
    lambda: line_use("nokit_metal", 0.21, 1.0),
    lambda: line_use("Metal1", 0.21, 1.0, lines=0),
    lambda: cut_use("Via1", 2.5, 1.0),
    lambda: cut_use("nokit_via", 2, 1.0),
    lambda: cut_use("Via1", 2, -1.0),
])
def test_garbled_inputs_refused(call):
    with pytest.raises(CurrentError):
        call()


def test_tank_routes_and_stacks_within_their_limits():
    # lines of 3 um; the pair's stack holds 40 Via3, 80 Via4, 18 TopVia1 and 4 TopVia2,
    # the varactor's 4 Via3, 20 Via4, 4 TopVia1 and 1 TopVia2
    uses = [line_use("TopMetal2", 3.0, ARM), line_use("TopMetal2", 3.0, PAIR_NODE + VARACTOR_NODE),
            cut_use("Via3", 40, PAIR_NODE), cut_use("Via4", 80, PAIR_NODE), cut_use("TopVia1", 18, PAIR_NODE),
            cut_use("TopVia2", 4, PAIR_NODE), cut_use("Via3", 4, VARACTOR_NODE), cut_use("Via4", 20, VARACTOR_NODE),
            cut_use("TopVia1", 4, VARACTOR_NODE), cut_use("TopVia2", 1, VARACTOR_NODE)]
    assert max(use.fraction for use in uses) < 1


def test_pair_drain_path_within_its_limits():
    from chrtile.cells import cross_pair
    stripe = DRAIN / STRIPES
    uses = {
        # Between two neighbouring Via1 the Metal1 stripe carries at most the current of
        # the two contacts there, because the strap above it is the lower resistance path.
        "Metal1 stripe":   line_use("Metal1", 0.21, 2 * stripe / CONTACTS),
        "Cont":            cut_use("Cont", CONTACTS, stripe),
        "Via1 to strap":   cut_use("Via1", STRAP_VIAS, stripe),
        "Metal2 strap":    line_use("Metal2", cross_pair.DRAIN_STRAP, stripe),
        "Metal3 jumper":   line_use("Metal3", cross_pair.JUMPER_WIDTH, stripe),
        "Metal2 track":    line_use("Metal2", cross_pair.DRAIN_TRACK_WIDTH, 2 * stripe),
        "Via2 to strap":   cut_use("Via2", TRACK_VIAS, 2 * stripe),
        "Metal3 strap":    line_use("Metal3", cross_pair.STRAP_WIDTH, 2 * stripe),
    }
    worst = max(uses, key=lambda name: uses[name].fraction)
    assert uses[worst].fraction <= 1, (worst, uses[worst])


def test_step_7_drain_stripe_was_over_its_limit():
    # the bare 0.21 um Metal1 stripe of step 7 would carry the whole stripe current
    assert line_use("Metal1", 0.21, DRAIN, lines=STRIPES).fraction > 2


@pytest.mark.xfail(strict=True, reason="miss: the source stripe between two units of one pair device is still 0.21 um "
                                       "of Metal1 to the ring and carries two fingers of that device, about 0.82 mA "
                                       "rms at code 15 (fast), over the 0.36 mA of a Metal1 line of 0.16 to 0.36 um "
                                       "(doc/vco_core.rst, Section 11)")
def test_pair_source_stripes_within_their_limit():
    assert line_use("Metal1", 0.21, 2 * DRAIN / 8).fraction <= 1


def test_bank_current_against_hand():
    # The same run at typical gives 1193.2 mV of differential peak and 18.035 mA rms into
    # the bank. By hand: 2 pi 25.80 GHz (code 15 at VTUNE 0 V, Section 9 of the datasheet)
    # x 259.76 fF (the bank at code 15, per node) x 0.5966 V = 25.12 mA peak, 17.76 mA rms
    # for a sine. A peak read as rms, or the differential amplitude on one node, would miss
    # by 41 % or 100 %.
    hand = 2 * math.pi * 25.80e9 * 259.76e-15 * (1.1932 / 2) / math.sqrt(2) * 1e3
    assert 18.035 == pytest.approx(hand, rel=0.05)


def test_bare_pair_of_the_currents_bench_is_the_schematic_pair():
    from pathlib import Path
    from chrtile.netlist import read_subcircuit
    _, devices = read_subcircuit("cross_pair")
    bench = (Path(__file__).resolve().parents[1] / "benches" / "currents.sp").read_text()
    device = devices["XM1"]
    size = f"sg13_lv_nmos w={device.width:g}u l={device.length:g}u ng={device.fingers}"
    assert bench.count(size) == 2, size
