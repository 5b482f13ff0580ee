# ----------------------------------------------------------------------
# test_current.py   current density against the kit's limits
# ----------------------------------------------------------------------

import math

import pytest

from chrtile.sizing.current import CurrentError, cut_use, line_use

# Code 15 at VTUNE 0 V, `signoff sim signoff/vco_core.toml currents --samples 0` at step 7,
# the greatest of the three corners (mA rms): inductor arm 16.928 (typical), pair node
# 3.536 and varactor node 1.1756 (fast), drain of one pair device 1.9486 (fast)
ARM, PAIR_NODE, VARACTOR_NODE, DRAIN = 16.928, 3.536, 1.1756, 1.9486


def test_wide_line_against_hand():
    # 16.928 mA over 3 um of TopMetal2 is 5.643 mA/um against 16 mA/um
    found = line_use("TopMetal2", 3.0, ARM)
    assert found.limit_ma == pytest.approx(48.0)
    assert found.fraction == pytest.approx(16.928 / 48.0)


def test_narrow_metal1_takes_the_line_limit():
    assert line_use("Metal1", 0.36, 0.18).limit_ma == pytest.approx(0.36)
    assert line_use("Metal1", 0.365, 0.18).limit_ma == pytest.approx(0.365)


@pytest.mark.parametrize("current, over", [(0.399, False), (0.401, True)])
def test_cut_just_either_side_of_its_limit(current, over):
    assert (cut_use("Via1", 1, current).fraction > 1) == over


def test_cuts_share_evenly():
    found = cut_use("TopVia2", 4, PAIR_NODE)
    assert found.current_ma == pytest.approx(0.884)
    assert found.fraction == pytest.approx(0.0884)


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


@pytest.mark.xfail(strict=True, reason="miss: each of the four 0.21 um Metal1 drain stripes of a pair device carries "
                                       "0.49 mA rms at code 15 (fast), over the 0.36 mA of a Metal1 line of 0.16 to "
                                       "0.36 um; its DC part, 0.28 mA, is within (doc/vco_core.rst, Section 11)")
def test_pair_drain_stripes_within_their_limit():
    assert line_use("Metal1", 0.21, DRAIN, lines=4).fraction <= 1


def test_bank_current_against_hand():
    # The same run at typical gives 853.08 mV of differential peak and 12.839 mA rms into
    # the bank. By hand: 2 pi 26.42 GHz x 259.76 fF (the bank at code 15, per node) x
    # 0.42654 V = 18.39 mA peak, 13.00 mA rms for a sine. A peak read as rms, or the
    # differential amplitude on one node, would miss by 41 % or 100 %.
    hand = 2 * math.pi * 26.42e9 * 259.76e-15 * (0.85308 / 2) / math.sqrt(2) * 1e3
    assert 12.839 == pytest.approx(hand, rel=0.05)


def test_bare_pair_of_the_currents_bench_is_the_schematic_pair():
    from pathlib import Path
    from chrtile.netlist import read_subcircuit
    _, devices = read_subcircuit("cross_pair")
    bench = (Path(__file__).resolve().parents[1] / "benches" / "currents.sp").read_text()
    device = devices["XM1"]
    size = f"sg13_lv_nmos w={device.width:g}u l={device.length:g}u ng={device.fingers}"
    assert bench.count(size) == 2, size
