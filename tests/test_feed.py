# ----------------------------------------------------------------------
# test_feed.py   feed inductance of the core's tank wiring
# ----------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from chrtile.benches import feed as bench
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


# ----------------------------------------------------------------------
# Energy of the tank current
# ----------------------------------------------------------------------

def hand_ladder():
    # An arm of 80 pH feeds 300 fF through 20 pH and then 100 fF through 40 pH more.
    # With L0 = 100 pH up to the first capacitor, the ladder resonates where
    # w^4 L0 L2 C1 C2 - w^2 (L0 (C1 + C2) + L2 C2) + 1 = 0:
    # a = 1.2e-46, b = 4.4e-23, w^2 = (b - sqrt(b^2 - 4a)) / 2a = 2.43435e22, 24.832 GHz,
    # which 400 fF resonates on 102.70 pH, 22.70 pH over the arm.
    return 80e-12, [20e-12, 40e-12], [300e-15, 100e-15], 24.832e9


def on_arm(arm, feed_inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt((arm + feed_inductance) * capacitance))


def test_ladder_by_energy_keeps_the_hand_resonance():
    # 20 x 1^2 + 40 x (100 / 400)^2 = 22.5 pH, 24.856 GHz on the arm
    arm, inductances, capacitances, hand = hand_ladder()
    found = feed.ladder_inductance(inductances, capacitances)
    assert found == pytest.approx(22.5e-12, rel=1e-12)
    assert on_arm(arm, found, sum(capacitances)) == pytest.approx(hand, rel=0.01)


def test_capacitance_share_misses_the_hand_resonance():
    # (300 x 20 + 100 x 60) / 400 = 30 pH, 23.994 GHz, 3.4 % under the ladder
    arm, inductances, capacitances, hand = hand_ladder()
    found = effective_inductance({"cap_bank": inductances[0], "varactor": inductances[0] + inductances[1]},
                                 {"cap_bank": capacitances[0], "varactor": capacitances[1]})
    assert found == pytest.approx(30e-12, rel=1e-12)
    assert abs(on_arm(arm, found, sum(capacitances)) / hand - 1) > 0.03


def test_capacitance_at_the_port_takes_its_share():
    # 100 fF at the port: 20 x (400 / 500)^2 + 40 x (100 / 500)^2 = 12.8 + 1.6 pH
    found = feed.ladder_inductance([20e-12, 40e-12], [300e-15, 100e-15], port=100e-15)
    assert found == pytest.approx(14.4e-12, rel=1e-12)


@pytest.mark.parametrize("inductances, capacitances", [([20e-12], [300e-15, 100e-15]), ([], []),
                                                       ([20e-12, 40e-12], [300e-15, 0.0]),
                                                       ([20e-12, math.nan], [300e-15, 100e-15])])
def test_refused_ladders(inductances, capacitances):
    with pytest.raises(FeedError):
        feed.ladder_inductance(inductances, capacitances)


def test_cut_bar_keeps_its_inductance():
    whole = Segment("whole", (0, 100), (0, 0), 3)
    parts = [Segment("upper", (0, 100), (0, 96), 3), Segment("lower", (0, 96), (0, 0), 3)]
    cut = sum(feed.piece_mutual(a, b) for a in parts for b in parts)
    assert cut == pytest.approx(feed.piece_mutual(whole, whole), rel=1e-12)
    # the geometric mean distance gives the closed form of a long bar within 0.1 %
    assert feed.piece_mutual(whole, whole) == pytest.approx(bar_inductance(100, 3, 3), rel=1e-3)


def test_overlapping_pieces_are_refused():
    with pytest.raises(FeedError, match="overlap"):
        feed.piece_mutual(Segment("a", (0, 0), (0, 20), 3), Segment("b", (0, 10), (0, 30), 3))


def bus_paths():
    outp = outp_paths()
    outp.update(cap_bank_bus0=[(-28.5, 160), (-28.5, 130)], cap_bank_bus1=[(-28.5, 160), (-28.5, 110)],
                cap_bank_bus2=[(-28.5, 160), (-28.5, 90)])
    return outp


class FakeBusCore(FakeCore):
    def __init__(self):
        outp = bus_paths()
        self.paths = {"OUTP": outp,
                      "OUTN": {key: [(-x, y) for x, y in points] for key, points in outp.items()}}


HAND_PARTS = {"cap_bank": 240e-15, "cross_pair": 60e-15, "varactor": 20e-15, "tank_inductor": 80e-15}


def test_pieces_carry_the_shares_beyond_them():
    # total 400 fF; the bank 80 fF at each bus, 0.2 of the arm's current
    pieces, ends = feed.tank_pieces(FakeBusCore().paths, 3, HAND_PARTS)
    outp = [piece for piece in pieces if piece.net == "OUTP"]
    assert [piece.segment.length for piece in outp] == pytest.approx([30, 20, 20, 50, 24.5, 10, 10])
    assert [piece.share for piece in outp] == pytest.approx([0.8, 0.6, 0.4, 0.2, 0.2, 0.2, 0.15])
    assert ends["OUTN"]["cross_pair"] == "OUTN_7"
    assert {piece.start for piece in pieces} >= {"OUTP", "OUTN"}


def test_loads_at_the_end_give_the_side_inductance():
    # every load at the end of one line: the whole arm current runs the whole line
    line = [(-28.5, 160), (-28.5, 40)]
    paths = {key: line for key in ("cap_bank_bus0", "varactor", "cross_pair")}
    mirrored = {key: [(-x, y) for x, y in points] for key, points in paths.items()}
    parts = dict(HAND_PARTS, tank_inductor=1e-30)
    pieces, _ = feed.tank_pieces({"OUTP": paths, "OUTN": mirrored}, 3, parts)
    side = side_inductance([Segment("p", *line, 3)], [Segment("n", *[(-x, y) for x, y in line], 3)])
    assert feed.energy_inductance(pieces) == pytest.approx(side, rel=1e-3)


def test_hand_energy_of_two_mirrored_pieces():
    # OUTP and OUTN each 30 um to the bank and 90 um on to the rest, shares 1 and 0.2: the
    # loop holds 2 (L30 + 0.04 L90 + 0.4 M30,90) - 2 (Mx30 + 0.04 Mx90 + 0.2 (Mx30,90 + Mx90,30))
    paths = {"cap_bank_bus0": [(-28.5, 160), (-28.5, 130)], "varactor": [(-28.5, 160), (-28.5, 40)],
             "cross_pair": [(-28.5, 160), (-28.5, 40)]}
    mirrored = {key: [(-x, y) for x, y in points] for key, points in paths.items()}
    parts = {"cap_bank": 320e-15, "cross_pair": 40e-15, "varactor": 40e-15, "tank_inductor": 1e-30}
    pieces, _ = feed.tank_pieces({"OUTP": paths, "OUTN": mirrored}, 3, parts)

    p30, p90 = Segment("p30", (-28.5, 160), (-28.5, 130), 3), Segment("p90", (-28.5, 130), (-28.5, 40), 3)
    n30, n90 = Segment("n30", (28.5, 160), (28.5, 130), 3), Segment("n90", (28.5, 130), (28.5, 40), 3)
    mutual = feed.piece_mutual
    side = mutual(p30, p30) + 0.04 * mutual(p90, p90) + 0.4 * mutual(p30, p90)
    across = mutual(p30, n30) + 0.04 * mutual(p90, n90) + 0.2 * (mutual(p30, n90) + mutual(p90, n30))
    assert feed.energy_inductance(pieces) == pytest.approx(side - across, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda parts: parts.pop("tank_inductor"), "tank_inductor"),
    (lambda parts: parts.update(varactor=0.0), "varactor capacitance"),
    (lambda parts: parts.update(nokit=1e-15), "nokit"),
])
def test_refused_parts(change, message):
    parts = dict(HAND_PARTS)
    change(parts)
    with pytest.raises(FeedError, match=message):
        feed.tank_pieces(FakeBusCore().paths, 3, parts)


def test_refused_buses():
    core = FakeBusCore()
    core.paths["OUTN"].pop("cap_bank_bus2")
    with pytest.raises(FeedError, match="buses"):
        feed.tank_pieces(core.paths, 3, HAND_PARTS)
    with pytest.raises(FeedError, match="buses"):
        feed.tank_pieces(FakeCore().paths, 3, HAND_PARTS)


@pytest.mark.parametrize("code, vtune", [(7, 0.0), (15, 0.6)])
def test_parts_known_at_the_ends_only(code, vtune):
    with pytest.raises(FeedError):
        feed.EXTRACTED.at(code, vtune)


def test_parts_by_code():
    # doc/cap_bank.rst, doc/varactor.rst and the module's code 15 figures
    assert feed.EXTRACTED.at(0, 1.2)["cap_bank"] == pytest.approx(191.85e-15)
    assert feed.EXTRACTED.at(0, 1.2)["varactor"] == pytest.approx(6.85e-15)
    assert feed.EXTRACTED.at(15, 0.0) == pytest.approx(dict(CAPACITANCES, tank_inductor=9.17e-15))


def test_energy_of_the_core_lies_under_the_capacitance_share(core):
    built, _ = core
    found = feed.figures(built, 3.0)
    assert [(figure.code, figure.vtune) for figure in found] == [(0, 0.0), (0, 1.2), (15, 0.0), (15, 1.2)]
    for figure in found:
        assert 20e-12 < figure.energy < 40e-12
        assert figure.energy < 0.8 * figure.share


def test_bank_buses_lie_on_the_bar(core):
    built, _ = core
    for net in ("OUTP", "OUTN"):
        buses = feed.bus_keys(built.paths)
        # the narrower MIM of step 8 brings two of the three column buses within TM2.b, which merge
        assert len(buses) == 2
        ys = [built.paths[net][key][-1][1] for key in buses]
        assert ys == sorted(ys, reverse=True)
        assert built.paths[net]["cap_bank_far"][-1][1] <= ys[-1] < ys[0] <= built.paths[net]["cap_bank_near"][-1][1]


def test_command_prints_both_codes(core):
    built, _ = core
    done = run_feed()
    assert done.returncode == 0, done.stderr
    rows = [line.split() for line in done.stdout.splitlines() if line.split()[:1] in (["0"], ["15"])]
    found = feed.figures(built, 3.0)
    assert [(int(row[0]), float(row[1])) for row in rows] == [(f.code, f.vtune) for f in found]
    for row, figure in zip(rows, found):
        assert row[6] == f"{figure.energy * 1e12:.2f}"
        assert row[7] == f"{figure.share * 1e12:.2f}"


# ----------------------------------------------------------------------
# Resonance of the route network
# ----------------------------------------------------------------------

def ladder_resonance(arm, inductances, capacitances):
    # closed form of the two-capacitor ladder, as in hand_ladder, and the inductance over
    # the arm that the whole capacitance resonates on there
    near = arm + inductances[0]
    a = near * inductances[1] * capacitances[0] * capacitances[1]
    b = near * sum(capacitances) + inductances[1] * capacitances[1]
    omega = math.sqrt((b - math.sqrt(b ** 2 - 4 * a)) / (2 * a))
    return omega / (2 * math.pi), 1 / (omega ** 2 * sum(capacitances)) - arm


def test_resonance_keeps_the_hand_ladder():
    arm, inductances, capacitances, hand = hand_ladder()
    found = feed.lumped_equivalent(feed.ladder_network(inductances, capacitances), arm)
    assert on_arm(arm, found, sum(capacitances)) == pytest.approx(hand, rel=1e-3)
    assert found == pytest.approx(ladder_resonance(arm, inductances, capacitances)[1], rel=1e-9)


def test_resonance_tells_a_heavy_far_capacitor_from_the_energy():
    # 80 pH, then 10 pH to 100 fF and 100 pH more to 300 fF: a = 2.7e-46, b = 6.6e-23,
    # 20.275 GHz, 74.05 pH over the arm. The energy gives 10 + 100 x (3 / 4)^2 = 66.25 pH
    # and 20.809 GHz, 2.6 % high.
    arm, inductances, capacitances = 80e-12, [10e-12, 100e-12], [100e-15, 300e-15]
    hand, exact = ladder_resonance(arm, inductances, capacitances)
    assert hand == pytest.approx(20.275e9, rel=1e-4)
    found = feed.lumped_equivalent(feed.ladder_network(inductances, capacitances), arm)
    energy = feed.ladder_inductance(inductances, capacitances)
    assert found == pytest.approx(exact, rel=1e-9)
    assert feed.resonance(feed.ladder_network(inductances, capacitances), arm) == pytest.approx(hand, rel=1e-9)
    assert energy == pytest.approx(66.25e-12, rel=1e-12)
    assert abs(on_arm(arm, energy, sum(capacitances)) / hand - 1) > 0.01


def test_resonance_figure_fits_the_arm_it_leaves():
    # the network on what is left of 99 pH resonates where 99 pH does on the whole 400 fF
    network = feed.ladder_network([10e-12, 100e-12], [100e-15, 300e-15], port=20e-15)
    found = feed.resonance_inductance(network, 99e-12)
    assert feed.resonance(network, 99e-12 - found) == pytest.approx(on_arm(99e-12, 0.0, 420e-15), rel=1e-9)
    assert found > feed.ladder_inductance([10e-12, 100e-12], [100e-15, 300e-15], port=20e-15)


def test_coupled_pair_of_inductors_adds_its_mutual():
    # two 20 pH pieces in series on one line, 5 pH between them: 50 pH to one capacitor
    network = feed.Network((("input", "middle"), ("middle", "end")), [[20e-12, 5e-12], [5e-12, 20e-12]],
                           {"end": 400e-15}, {"input": 1})
    assert feed.lumped_equivalent(network, 80e-12) == pytest.approx(50e-12, rel=1e-9)


@pytest.mark.parametrize("inductances, capacitances, message", [
    ([20e-12, 40e-12], [], "one inductance for each capacitance"),
    ([], [], "one inductance for each capacitance"),
    ([20e-12, -40e-12], [300e-15, 100e-15], "negative"),
    ([20e-12, 40e-12], [300e-15, 0.0], "capacitance 1"),
    ([20e-12, math.nan], [300e-15, 100e-15], "inductance 1"),
])
def test_refused_resonance_ladders(inductances, capacitances, message):
    with pytest.raises(FeedError, match=message):
        feed.lumped_equivalent(feed.ladder_network(inductances, capacitances), 80e-12)


@pytest.mark.parametrize("matrix, capacitances, ports, message", [
    ([[20e-12, 0.0], [0.0, 40e-12]], {}, {"input": 1}, "at least one capacitance"),
    ([[20e-12, 0.0], [0.0, -40e-12]], {"end": 1e-13}, {"input": 1}, "negative"),
    ([[20e-12, 30e-12], [30e-12, 40e-12]], {"end": 1e-13}, {"input": 1}, "positive definite"),
    ([[20e-12, 1e-12], [0.0, 40e-12]], {"end": 1e-13}, {"input": 1}, "symmetric"),
    ([[20e-12]], {"end": 1e-13}, {"input": 1}, "not 2 by 2"),
    ([[20e-12, 0.0], [0.0, 40e-12]], {"far": 1e-13}, {"input": 1}, "no inductor reaches"),
    ([[20e-12, 0.0], [0.0, 40e-12]], {"end": 1e-13}, {"input": 2}, "signs"),
    ([[20e-12, 0.0], [0.0, 40e-12]], {"end": -1e-13}, {"input": 1}, "end capacitance"),
])
def test_refused_networks(matrix, capacitances, ports, message):
    with pytest.raises(FeedError, match=message):
        feed.Network((("input", "middle"), ("middle", "end")), matrix, capacitances, ports)


def test_refused_loose_node():
    with pytest.raises(FeedError, match="reach no port"):
        feed.Network((("input", "middle"), ("loose", "end")), [[20e-12, 0.0], [0.0, 40e-12]],
                     {"end": 1e-13}, {"input": 1})


@pytest.mark.parametrize("arm", [0.0, -80e-12, math.nan])
def test_refused_arm(arm):
    with pytest.raises(FeedError, match="arm"):
        feed.resonance(feed.ladder_network([20e-12, 40e-12], [300e-15, 100e-15]), arm)


def test_tank_loads_hold_every_part():
    pieces, ends = feed.tank_pieces(FakeBusCore().paths, 3, HAND_PARTS)
    loads = feed.tank_loads(ends, HAND_PARTS)
    network = feed.tank_network(pieces, ends, HAND_PARTS)
    assert network.side_capacitance == pytest.approx(sum(HAND_PARTS.values()), rel=1e-12)
    assert loads["OUTP"] == pytest.approx(HAND_PARTS["tank_inductor"])
    assert loads[ends["OUTN"]["cross_pair"]] == pytest.approx(HAND_PARTS["cross_pair"])
    assert loads[ends["OUTP"]["cap_bank_bus1"]] == pytest.approx(HAND_PARTS["cap_bank"] / 3)


def test_resonance_of_the_core_lies_just_over_the_energy(core):
    # the cells behind the long lines ring a little on them, which the energy misses
    built, _ = core
    for figure in feed.figures(built, 3.0):
        assert figure.energy < figure.resonance < 1.1 * figure.energy


def test_command_prints_the_resonance(core):
    built, _ = core
    done = run_feed()
    assert done.returncode == 0, done.stderr
    rows = [line.split() for line in done.stdout.splitlines() if line.split()[:1] in (["0"], ["15"])]
    found = feed.figures(built, 3.0)
    for row, figure in zip(rows, found):
        assert row[8] == f"{figure.resonance * 1e12:.2f}"
        assert row[9] == f"{(feed.ARM - figure.resonance) * 1e12:.2f}"


# ----------------------------------------------------------------------
# Feed bench: netlist, log reader and judge
# ----------------------------------------------------------------------

GOOD_LOG = """Circuit: * written by chrtile.benches.feed, routes form; do not edit
feed run code 0 vtune_v 0.0 i1_v 0 i2_v 0 points 4821
feed run code 0 vtune_v 1.2 i1_v 0 i2_v 0 points 4820
feed run code 15 vtune_v 0.0 i1_v 1.2 i2_v 1.2 points 4821
feed run code 15 vtune_v 1.2 i1_v 1.2 i2_v 1.2 points 4819
"""


def write_log(folder, text):
    path = Path(folder) / "routes.log"
    path.write_text(text)
    return path


def test_reader_takes_a_whole_log(tmp_path):
    found = bench.read_log(write_log(tmp_path, GOOD_LOG))
    assert found == {(0, 0.0): 4821, (0, 1.2): 4820, (15, 0.0): 4821, (15, 1.2): 4819}


def test_reader_refuses_a_missing_log(tmp_path):
    with pytest.raises(bench.FeedBenchError, match="no bench log"):
        bench.read_log(tmp_path / "routes.log")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("i2_v 1.2 points 4819", "i2_v 1.2 points"), "cannot be read"),
    (lambda text: text.replace("i1_v 1.2 i2_v 1.2 points 4821", "i1_v 1.2 i2_v x points 4821"), "not a number"),
    (lambda text: text.replace("i2_v 0 points 4820", "i2_v nan points 4820"), "I2 is nan"),
    (lambda text: text.replace("code 0 vtune_v 1.2", "code 7 vtune_v 1.2"), "not 0 or 15"),
    (lambda text: text.replace("code 0 vtune_v 1.2", "code 0 vtune_v 0.6"), "not 0 or 1.2"),
    (lambda text: text.replace("points 4819", "points 1"), "no transient"),
    (lambda text: text.replace("points 4819", "points 48.5"), "no transient"),
    (lambda text: "\n".join(text.splitlines()[:-1]), "no line for code 15 at 1.2 V"),
    (lambda text: text + "feed run code 15 vtune_v 1.2 i1_v 1.2 i2_v 1.2 points 4819\n", "appears twice"),
    (lambda text: text.replace("code 15 vtune_v 0.0 i1_v 1.2", "code 15 vtune_v 0.0 i1_v 0"), "I1 at 0 V"),
    (lambda text: text.split("\n", 1)[0] + "\n", "no line for code 0"),
    (lambda text: "", "no line for code 0"),
])
def test_reader_refuses_a_garbled_log(tmp_path, change, message):
    with pytest.raises(bench.FeedBenchError, match=message):
        bench.read_log(write_log(tmp_path, change(GOOD_LOG)))


def test_reader_refuses_a_missing_waveform(tmp_path):
    with pytest.raises(bench.FeedBenchError, match="no waveform"):
        bench.read_frequency(tmp_path / "routes_code15_vtune0")


def synthetic(factor):
    return {(15, 0.0): {"routes": 28.0e9, "lumped": 28.0e9},
            (0, 1.2):  {"routes": 34.0e9 * factor, "lumped": 34.0e9}}


@pytest.mark.parametrize("factor, held", [(1.00501, False), (1.00499, True), (0.99499, False), (0.99501, True)])
def test_judge_at_the_limit(factor, held):
    rows, found = bench.judge(synthetic(factor))
    assert found is held
    assert {row[0]: row[4] for row in rows} == {(15, 0.0): True, (0, 1.2): held}


@pytest.mark.parametrize("value", [0.0, -28e9, math.nan, math.inf, None])
def test_judge_refuses_a_frequency(value):
    frequencies = synthetic(1.0)
    frequencies[(15, 0.0)]["routes"] = value
    with pytest.raises(bench.FeedBenchError):
        bench.judge(frequencies)


def test_judge_refuses_nothing_to_judge():
    with pytest.raises(bench.FeedBenchError):
        bench.judge({})


def test_arms_shortened_by_the_estimate():
    found = bench.arms({(15, 0.0): 29e-12}, 99e-12, 0.622)
    assert found[(15, 0.0)] == pytest.approx((70e-12, 0.622 * 70 / 99))
    with pytest.raises(bench.FeedBenchError, match="leaves no arm"):
        bench.arms({(15, 0.0): 99e-12}, 99e-12, 0.622)


def test_inductor_arm_read_from_the_model():
    assert bench.read_arm() == pytest.approx((99e-12, 0.622, 9.17e-15))
    text = bench.short_inductor()
    assert text.splitlines()[0].split()[:2] == [".subckt", "tank_inductor_short"]
    assert "LP P P1 {arm}" in text and "RN N1 CT {arm_r}" in text and "CP P VSS 9.17f" in text


def test_bank_on_buses_keeps_every_unit():
    text = bench.bank_on_buses()
    units = {}
    for line in text.splitlines():
        words = line.split()
        if "cap_bank_unit" in words:
            bit = int(words[3][1:])
            units[bit] = units.get(bit, 0) + int(words[-1].split("=")[1])
            assert words[1] == f"OUTP{words[0][-1]}" and words[2] == f"OUTN{words[0][-1]}"
    assert units == {0: 1, 1: 2, 2: 4, 3: 8}
    with pytest.raises(bench.FeedBenchError, match="columns"):
        bench.bank_on_buses(buses=2)


def test_routes_deck_from_the_core(core):
    built, _ = core
    pieces, ends = feed.tank_pieces(built.paths, 3.0, feed.EXTRACTED.at(15, 0.0))
    routed = bench.routed_core(pieces, ends)
    runs = {(15, 0.0): (70e-12, 0.44)}
    text = bench.deck("routes", runs, routed)
    assert text.splitlines()[0].startswith("* written by chrtile.benches.feed")
    lines = [line.split() for line in routed.splitlines()]
    inductors = {words[0]: words for words in lines if words[0].startswith("L")}
    resistors = [words for words in lines if words[0].startswith("R")]
    assert len(inductors) == len(resistors) == len(pieces)
    for words in lines:
        if words[0].startswith("K"):
            assert words[1] in inductors and words[2] in inductors and abs(float(words[3])) < 1
    # TopMetal2 at 11 mohm/sq: the first OUTP piece of 38.09 um by 3 um
    first = pieces[0].segment
    assert float(resistors[0][3]) == pytest.approx(0.011 * first.length / 3)
    pair = next(words for words in lines if words[0] == "X1")
    assert pair[1:3] == [ends["OUTP"]["cross_pair"], ends["OUTN"]["cross_pair"]]
    assert "alterparam arm = 7.000000e-11" in text and "xdut" in text
    with pytest.raises(bench.FeedBenchError):
        bench.deck("routes", runs)
    with pytest.raises(bench.FeedBenchError):
        bench.deck("routes", {(7, 0.0): (70e-12, 0.44)}, routed)


def test_bench_figures_match_the_printout(core):
    built, _ = core
    found = bench.estimates(built, 3.0, feed.EXTRACTED, feed.ARM)
    for figure in feed.figures(built, 3.0):
        figures = found[(figure.code, figure.vtune)][2]
        assert figures == pytest.approx({"resonance": figure.resonance, "energy": figure.energy}, rel=1e-12)


@pytest.mark.xfail(strict=True, reason="miss: tank_loads gives each bank bus an equal share of the bank, while one of "
                                       "the two buses of the resized bank serves two of the three columns and should "
                                       "carry twice the other's share (doc/vco_core.rst, Section 13)")
def test_bank_load_follows_the_columns_each_bus_serves(core):
    built, _ = core
    parts = feed.EXTRACTED.at(15, 0.0)
    _, ends = feed.tank_pieces(built.paths, 3.0, parts)
    loads = feed.tank_loads(ends, parts)
    shares = sorted(loads[ends["OUTP"][key]] * 1e15 for key in feed.bus_keys(built.paths))
    assert shares[-1] == pytest.approx(2 * shares[0], rel=0.05)
