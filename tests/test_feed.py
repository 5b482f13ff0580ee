# ----------------------------------------------------------------------
# test_feed.py   feed inductance of the core's tank wiring
# ----------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from chrtile.sizing import feed
from chrtile.sizing.feed import (CAPACITANCES, FeedError, Segment, bar_inductance,
                                 effective_inductance, estimate, filament_mutual,
                                 segment_mutual, shifted, side_inductance)

ROOT = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------
# Closed forms against hand figures
# ----------------------------------------------------------------------

def test_hand_bar():
    # l = 100 um, w = t = 3 um: ln(200 / 6) = 3.506558, 0.2235 x 6 / 100 = 0.013410,
    # bracket 4.019968; mu0 / 2 pi x 100 um = 2e-7 H/m x 1e-4 m = 20 pH, so 80.399 pH
    assert bar_inductance(100, 3, 3) == pytest.approx(80.399e-12, rel=1e-5)


def test_hand_mutual():
    # l = 100 um, d = 50 um: ln(2 + sqrt 5) = 1.443635, sqrt(1.25) = 1.118034, d / l = 0.5,
    # bracket 0.825601, times 20 pH is 16.512 pH
    assert filament_mutual(100, 50) == pytest.approx(16.512e-12, rel=1e-5)


def test_hand_filaments_in_line():
    # Two 20 um filaments on one line, 10 um apart: mu0 / 4 pi = 0.1 pH/um times
    # 50 ln 50 + 10 ln 10 - 2 x 30 ln 30 = 195.6012 + 23.0259 - 204.0718 = 14.5552
    first = Segment("first", (0, 0), (20, 0), 3)
    second = Segment("second", (30, 0), (50, 0), 3)
    assert segment_mutual(first, second) == pytest.approx(1.45552e-12, rel=1e-5)
    backwards = Segment("backwards", (50, 0), (30, 0), 3)
    assert segment_mutual(first, backwards) == pytest.approx(-1.45552e-12, rel=1e-5)


def test_side_by_side_segments_match_the_filament_form():
    left = Segment("left", (-28.5, 160), (-28.5, 40), 3)
    right = Segment("right", (28.5, 160), (28.5, 40), 3)
    assert segment_mutual(left, right) == pytest.approx(filament_mutual(120, 57), rel=1e-12)
    assert segment_mutual(right, left) == pytest.approx(filament_mutual(120, 57), rel=1e-12)


def test_mutual_below_self_and_falling_with_spacing():
    spacings = [3, 6, 10, 30, 57, 100]
    found = [filament_mutual(120, spacing) for spacing in spacings]
    assert all(value < bar_inductance(120, 3, 3) for value in found)
    assert all(a > b for a, b in zip(found, found[1:]))


def test_crossing_segments_do_not_couple():
    assert segment_mutual(Segment("x", (0, 0), (20, 0), 3), Segment("y", (10, -10), (10, 10), 3)) == 0.0


def test_overlapping_segments_on_one_line_are_refused():
    with pytest.raises(FeedError, match="overlap"):
        segment_mutual(Segment("a", (0, 0), (20, 0), 3), Segment("b", (19, 0), (40, 0), 3))


# ----------------------------------------------------------------------
# Differential loop
# ----------------------------------------------------------------------

def test_mirrored_lines_lose_their_mutual():
    outp = [Segment("OUTP", (-28.5, 160), (-28.5, 40), 3)]
    outn = [Segment("OUTN", (28.5, 160), (28.5, 40), 3)]
    assert side_inductance(outp, outn) == pytest.approx(bar_inductance(120, 3, 3) - filament_mutual(120, 57),
                                                        rel=1e-12)


def test_feeders_across_the_axis_gain_their_mutual():
    # Mirrored feeders both run towards the axis; with opposite currents they carry the
    # same direction of current across it.
    outp = [Segment("OUTP", (-28.5, 40), (-4, 40), 3)]
    outn = [Segment("OUTN", (28.5, 40), (4, 40), 3)]
    in_line = segment_mutual(outp[0], Segment("turned", (4, 40), (28.5, 40), 3))
    assert in_line > 0
    assert side_inductance(outp, outn) == pytest.approx(bar_inductance(24.5, 3, 3) + in_line, rel=1e-12)


def test_unequal_sides_give_half_the_loop():
    outp = [Segment("OUTP", (-28.5, 160), (-28.5, 100), 3)]
    outn = [Segment("OUTN", (28.5, 160), (28.5, 120), 3)]
    loop = bar_inductance(60, 3, 3) + bar_inductance(40, 3, 3) - 2 * segment_mutual(outp[0], outn[0])
    assert side_inductance(outp, outn) == pytest.approx(loop / 2, rel=1e-12)
    assert side_inductance(outn, outp) == pytest.approx(loop / 2, rel=1e-12)


# ----------------------------------------------------------------------
# Weighted sum
# ----------------------------------------------------------------------

def test_weights_follow_their_capacitors():
    # (1 x 10 + 3 x 40) / 4 = 32.5 pH; with the capacitances swapped (3 x 10 + 1 x 40) / 4 = 17.5 pH
    inductances = {"cap_bank": 10e-12, "cross_pair": 40e-12}
    assert effective_inductance(inductances, {"cap_bank": 1e-15, "cross_pair": 3e-15}) == pytest.approx(32.5e-12)
    assert effective_inductance(inductances, {"cross_pair": 3e-15, "cap_bank": 1e-15}) == pytest.approx(32.5e-12)
    assert effective_inductance(inductances, {"cap_bank": 3e-15, "cross_pair": 1e-15}) == pytest.approx(17.5e-12)
    assert effective_inductance(inductances, {"cross_pair": 1e-15, "cap_bank": 3e-15}) == pytest.approx(17.5e-12)


def test_shuffled_order_gives_the_same_result():
    inductances = {"cap_bank": 28.8e-12, "cross_pair": 90.0e-12, "varactor": 79.2e-12}
    orders = [["cap_bank", "cross_pair", "varactor"], ["varactor", "cap_bank", "cross_pair"],
              ["cross_pair", "varactor", "cap_bank"]]
    found = {effective_inductance({name: inductances[name] for name in reversed(order)},
                                  {name: CAPACITANCES[name] for name in order}) for order in orders}
    assert len(found) == 1


def test_frequency_scales_with_the_root_of_the_inductance():
    # 99 pH plus 33 pH is 4 / 3 of it, so the frequency falls by sqrt(3 / 4)
    assert shifted(30e9, 33e-12) == pytest.approx(30e9 * math.sqrt(0.75), rel=1e-12)


@pytest.mark.parametrize("value", [0, -1.0, math.nan, math.inf, None, "3", True])
@pytest.mark.parametrize("call", [
    lambda value: bar_inductance(value, 3, 3), lambda value: bar_inductance(100, value, 3),
    lambda value: bar_inductance(100, 3, value), lambda value: filament_mutual(value, 57),
    lambda value: filament_mutual(120, value)],
    ids=["length", "width", "thickness", "mutual length", "spacing"])
def test_refused_dimensions(call, value):
    with pytest.raises(FeedError):
        call(value)


def test_dimensions_just_inside_their_limits():
    assert filament_mutual(120, 1e-6) > filament_mutual(120, 3)
    assert bar_inductance(6, 3, 3) > 0
    with pytest.raises(FeedError, match="shorter than its width plus thickness"):
        bar_inductance(5.999, 3, 3)


@pytest.mark.parametrize("value", [0, -1e-15, math.nan, None, "62.9e-15"])
def test_refused_capacitance(value):
    with pytest.raises(FeedError):
        effective_inductance({"cap_bank": 30e-12, "cross_pair": 90e-12}, {"cap_bank": 259.76e-15, "cross_pair": value})


def test_refused_missing_capacitance():
    with pytest.raises(FeedError, match="cross_pair"):
        effective_inductance({"cap_bank": 30e-12, "cross_pair": 90e-12}, {"cap_bank": 259.76e-15})
    with pytest.raises(FeedError, match="varactor"):
        estimate(feed.read_paths(FakeCore(), 3), {"cap_bank": 259.76e-15, "cross_pair": 62.9e-15})


@pytest.mark.parametrize("start, end", [((0, 0), (0, 0)), ((0, 0), (10, 10)), ((0, math.nan), (0, 10)),
                                        ((0,), (0, 10))])
def test_refused_segments(start, end):
    with pytest.raises(FeedError):
        Segment("garbled", start, end, 3)


# ----------------------------------------------------------------------
# Routes given as centre lines
# ----------------------------------------------------------------------

def mirror(box):
    return (-box[2], box[1], -box[0], box[3])


def outp_paths():
    """A line from the feed port at y = 160 down to a turn at 40, then a close pair at x = -4."""
    down = [(-28.5, 160), (-28.5, 40), (-4, 40)]
    return {"cap_bank_near": [(-28.5, 160), (-28.5, 130)], "cap_bank": [(-28.5, 160), (-28.5, 110)],
            "cap_bank_far": [(-28.5, 160), (-28.5, 90)], "varactor": down + [(-4, 30)],
            "cross_pair": down + [(-4, 20)]}


class FakeCore:
    def __init__(self):
        outp = outp_paths()
        self.paths = {"OUTP": outp,
                      "OUTN": {key: [(-x, y) for x, y in points] for key, points in outp.items()}}


def test_hand_path_lengths():
    found = feed.read_paths(FakeCore(), 3)
    assert [segment.length for segment in found["cross_pair"]["OUTP"]] == pytest.approx([120, 24.5, 20])
    assert [segment.length for segment in found["varactor"]["OUTN"]] == pytest.approx([120, 24.5, 10])
    assert found["cap_bank middle"]["OUTP"][0].length == pytest.approx(50)
    assert found["cap_bank near"]["OUTP"][0].length == pytest.approx(30)
    assert found["cap_bank far"]["OUTP"][0].length == pytest.approx(70)


def test_hand_side_inductance_of_the_pair():
    found = estimate(feed.read_paths(FakeCore(), 3))
    wide = bar_inductance(120, 3, 3) - filament_mutual(120, 57)
    turn = bar_inductance(24.5, 3, 3) + segment_mutual(Segment("a", (-28.5, 0), (-4, 0), 3),
                                                       Segment("b", (4, 0), (28.5, 0), 3))
    close = bar_inductance(20, 3, 3) - filament_mutual(20, 8)
    # the wide line and the close pair run the same way on one side, 24.5 um apart
    same_side = 2 * segment_mutual(Segment("a", (-28.5, 160), (-28.5, 40), 3), Segment("c", (-4, 40), (-4, 20), 3))
    across = 2 * segment_mutual(Segment("a", (-28.5, 160), (-28.5, 40), 3), Segment("d", (4, 40), (4, 20), 3))
    assert found.per_side["cross_pair"] == pytest.approx(wide + turn + close + same_side - across, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda core: core.paths["OUTP"].pop("varactor"), "no path to varactor"),
    (lambda core: core.paths.pop("OUTN"), "no OUTN tank path"),
    (lambda core: core.paths["OUTP"].update(cross_pair=[(-4, 20)]), "two points or more"),
    (lambda core: core.paths["OUTP"].update(cross_pair=[(-4, 20), (-3, 10)]), "neither along x nor along y"),
    (lambda core: core.paths["OUTP"].update(cross_pair=[(-4, 20), (-4, 20)]), "no length"),
    (lambda core: core.paths["OUTP"].update(cross_pair=[(-4, 20), (-4, math.nan)]), "finite"),
    (lambda core: core.paths["OUTP"].update(cross_pair=[(-4, 20), (-4,)]), "pair"),
])
def test_refused_paths(change, message):
    core = FakeCore()
    change(core)
    with pytest.raises(FeedError, match=message):
        feed.read_paths(core, 3)


# ----------------------------------------------------------------------
# The core's geometry
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def core():
    from chrtile.blocks import vco_core
    from chrtile.kits import get_kit
    kit = get_kit("sg13g2")
    built, _ = vco_core.assemble(kit)
    return built, kit


def test_tank_routes_are_mirror_images(core):
    built, _ = core
    outp, outn = built.tank["OUTP"], built.tank["OUTN"]
    assert len(outp) == len(outn)
    for layer, box in outp:
        assert any(other_layer == layer and all(abs(a - b) < 1e-6 for a, b in zip(mirror(box), other))
                   for other_layer, other in outn), box


def test_feed_of_the_core_is_plausible(core):
    # Between 1 and 100 pH per side: the line runs about 80 um from the feed port down to
    # the turn, 57 um from its twin, before the close pair takes over.
    built, kit = core
    found = estimate(feed.read_paths(built, 3.0))
    assert 1e-12 < found.effective["middle"] < 100e-12
    assert found.effective["near"] < found.effective["middle"] < found.effective["far"]
    assert found.per_side["cap_bank near"] < found.per_side["varactor"] < found.per_side["cross_pair"]
    assert sum(found.weights.values()) == pytest.approx(1)


def run_feed(*arguments):
    return subprocess.run([sys.executable, "-m", "chrtile.sizing.feed", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_the_feed(core):
    built, kit = core
    found = estimate(feed.read_paths(built, 3.0))
    done = run_feed()
    assert done.returncode == 0, done.stderr
    rows = {line.split()[0]: line.split() for line in done.stdout.splitlines() if line.strip()}
    assert rows["middle"][1] == f"{found.effective['middle'] * 1e12:.2f}"
    assert rows["cross_pair"][-1] == f"{found.per_side['cross_pair'] * 1e12:.2f}"


@pytest.mark.parametrize("arguments", [["--cap-bank", "0"], ["--varactor", "nan"], ["--cross-pair", "-62.9"],
                                       ["--cross-pair", "many"]])
def test_command_refuses_a_capacitance(arguments):
    done = run_feed(*arguments)
    assert done.returncode == 2
    assert "capacitance" in done.stderr or "invalid float" in done.stderr
