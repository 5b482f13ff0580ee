# ----------------------------------------------------------------------
# test_peer.py   tests of the PCell peer comparison
# ----------------------------------------------------------------------

import dataclasses
import math

import klayout.db as kdb
import pytest

from chrtile.checks.peer import (DEFAULT_SETS, TOLERANCE, DeviceFigures, PeerError, build_peers,
                                 compare, main, measure, run, table)
from chrtile.kits import get_kit

KIT = get_kit("sg13g2")


# ----------------------------------------------------------------------
# Hand-drawn cells
# ----------------------------------------------------------------------

class Drawing:
    def __init__(self, top="TOP"):
        self.layout = kdb.Layout()
        self.layout.dbu = KIT.dbu
        self.top = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*KIT.layer(layer))
        (cell or self.top).shapes(index).insert(kdb.Box(left, bottom, right, top))

    def write(self, folder, name="hand.gds"):
        path = folder / name
        self.layout.write(str(path))
        return path


def one_finger(drawing, cell=None):
    """W 1 um, L 0.13 um, 0.5 um of diffusion on the left and 0.34 um on the right."""
    drawing.box("Activ", 0, 0, 970, 1000, cell)
    drawing.box("GatPoly", 500, -180, 630, 1180, cell)


def figures(**changes):
    base = DeviceFigures(cell="x", w_um=3.75, l_um=0.13, fingers=2, dummies=0, as_um2=1.275,
                         ad_um2=0.7125, ps_um=8.86, pd_um=4.51, outline_um2=2.475, footprint_um2=2.95)
    return dataclasses.replace(base, **changes)


# ----------------------------------------------------------------------
# Measurement against hand figures
# ----------------------------------------------------------------------

def test_one_finger_matches_hand_figures(tmp_path):
    drawing = Drawing()
    one_finger(drawing)
    result = measure(drawing.write(tmp_path), "TOP")

    # source is the left diffusion, 0.5 x 1 um, drain the right one, 0.34 x 1 um
    assert result.w_um == pytest.approx(1.0, rel=1e-9)
    assert result.l_um == pytest.approx(0.13, rel=1e-9)
    assert (result.fingers, result.dummies) == (1, 0)
    assert result.as_um2 == pytest.approx(0.5, rel=1e-9)
    assert result.ad_um2 == pytest.approx(0.34, rel=1e-9)
    assert result.ps_um == pytest.approx(2 * (0.5 + 1.0), rel=1e-9)
    assert result.pd_um == pytest.approx(2 * (0.34 + 1.0), rel=1e-9)
    assert result.outline_um2 == pytest.approx(0.97 * 1.0, rel=1e-9)
    assert result.footprint_um2 == pytest.approx(0.97 * 1.36, rel=1e-9)


def test_shared_drain_is_counted_once(tmp_path):
    drawing = Drawing()
    drawing.box("Activ", 0, 0, 1320, 1000)
    drawing.box("GatPoly", 340, -180, 470, 1180)
    drawing.box("GatPoly", 850, -180, 980, 1180)
    result = measure(drawing.write(tmp_path), "TOP")

    assert result.w_um == pytest.approx(2.0, rel=1e-9)
    assert result.fingers == 2
    assert result.as_um2 == pytest.approx(2 * 0.34, rel=1e-9)
    assert result.ad_um2 == pytest.approx(0.38, rel=1e-9)
    assert result.ps_um == pytest.approx(2 * 2 * (0.34 + 1.0), rel=1e-9)
    assert result.pd_um == pytest.approx(2 * (0.38 + 1.0), rel=1e-9)


def test_device_in_a_placed_child_is_measured_in_the_top(tmp_path):
    drawing = Drawing()
    child = drawing.layout.create_cell("CHILD")
    one_finger(drawing, child)
    drawing.top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(kdb.Vector(5000, -3000))))
    result = measure(drawing.write(tmp_path), "TOP")
    assert result.w_um == pytest.approx(1.0, rel=1e-9)
    assert result.as_um2 == pytest.approx(0.5, rel=1e-9)
    assert result.ad_um2 == pytest.approx(0.34, rel=1e-9)


def test_pSD_over_the_drain_leaves_no_nmos(tmp_path):
    drawing = Drawing()
    one_finger(drawing)
    drawing.box("pSD", 630, -300, 1200, 1300)
    with pytest.raises(PeerError, match="no NMOS transistor"):
        measure(drawing.write(tmp_path), "TOP")


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(PeerError, match="not found"):
        measure(tmp_path / "absent.gds", "TOP")


def test_text_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    with pytest.raises(PeerError, match="not a GDS file"):
        measure(path, "TOP")


def test_truncated_gds_fails(tmp_path):
    drawing = Drawing()
    one_finger(drawing)
    whole = drawing.write(tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(PeerError, match="cannot read"):
        measure(path, "TOP")


def test_missing_cell_fails(tmp_path):
    drawing = Drawing()
    one_finger(drawing)
    with pytest.raises(PeerError, match="'OTHER' is not in"):
        measure(drawing.write(tmp_path), "OTHER")


def test_cell_without_transistor_fails(tmp_path):
    drawing = Drawing()
    drawing.box("Activ", 0, 0, 970, 1000)
    drawing.box("Metal1", 0, 0, 970, 1000)
    with pytest.raises(PeerError, match="no NMOS transistor"):
        measure(drawing.write(tmp_path), "TOP")


def test_pmos_in_nwell_is_no_nmos(tmp_path):
    drawing = Drawing()
    one_finger(drawing)
    drawing.box("NWell", -310, -310, 1280, 1310)
    drawing.box("pSD", -30, -300, 1000, 1300)
    with pytest.raises(PeerError, match="no NMOS transistor"):
        measure(drawing.write(tmp_path), "TOP")


def test_shorted_finger_is_a_dummy_not_a_transistor(tmp_path):
    drawing = Drawing()
    one_finger(drawing)
    for x in (170, 720):
        drawing.box("Cont", x, 420, x + 160, 580)
    drawing.box("Metal1", 120, 370, 930, 630)
    with pytest.raises(PeerError, match="1 with source and drain shorted"):
        measure(drawing.write(tmp_path), "TOP")


def test_outer_diffusions_joined_around_three_fingers_fail(tmp_path):
    drawing = Drawing()
    drawing.box("Activ", 0, 0, 1830, 1000)
    for x in (340, 850, 1360):
        drawing.box("GatPoly", x, -180, x + 130, 1180)
    for x in (90, 1580):
        drawing.box("Cont", x, 420, x + 160, 580)
        drawing.box("Metal1", x - 20, 370, x + 180, 1500)
    drawing.box("Metal1", 70, 1300, 1760, 1500)
    with pytest.raises(PeerError, match="odd loop"):
        measure(drawing.write(tmp_path), "TOP")


def test_two_unconnected_transistors_fail(tmp_path):
    drawing = Drawing()
    child = drawing.layout.create_cell("CHILD")
    one_finger(drawing, child)
    for x in (0, 3000):
        drawing.top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(kdb.Vector(x, 0))))
    with pytest.raises(PeerError, match="more than one device"):
        measure(drawing.write(tmp_path), "TOP")


def test_unequal_finger_lengths_fail(tmp_path):
    drawing = Drawing()
    drawing.box("Activ", 0, 0, 1320, 1000)
    drawing.box("GatPoly", 340, -180, 470, 1180)
    drawing.box("GatPoly", 850, -180, 1000, 1180)
    with pytest.raises(PeerError, match="differ in length"):
        measure(drawing.write(tmp_path), "TOP")


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def test_equal_figures_pass():
    result = compare(figures(), figures())
    assert result.ok
    assert all(ratio == 1.0 for ratio in result.ratios.values())


@pytest.mark.parametrize("name", [name for name in TOLERANCE if name != "fingers"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails_on_every_figure(name, factor):
    base = figures()
    result = compare(figures(**{name: getattr(base, name) * factor}), base)
    assert not result.ok
    assert result.worst == name


def test_double_finger_count_fails():
    result = compare(figures(fingers=4, w_um=3.75), figures())
    assert not result.ok and result.worst == "fingers"


def test_worst_is_picked_in_both_orders():
    base = figures()

    # W is 3 limits out, AS 2 limits out
    first = compare(figures(w_um=3.75 * 1.03, as_um2=1.275 * 1.5), base)
    assert first.worst == "w_um"
    assert first.failing() == ["w_um", "as_um2"]

    # W is half a limit out, AS 1.2 limits out
    second = compare(figures(w_um=3.75 * 1.005, as_um2=1.275 * 1.3), base)
    assert second.worst == "as_um2"
    assert second.failing() == ["as_um2"]


def test_ours_and_peer_swapped_give_the_same_verdict():
    small, large = figures(), figures(pd_um=4.51 * 1.6)
    forward, backward = compare(large, small), compare(small, large)
    assert forward.worst == backward.worst == "pd_um"
    assert forward.ratios["pd_um"] == pytest.approx(1.6)
    assert backward.ratios["pd_um"] == pytest.approx(1 / 1.6)
    assert not forward.ok and not backward.ok


@pytest.mark.parametrize("name, limit", [("as_um2", 0.25), ("outline_um2", 0.25), ("w_um", 0.01), ("l_um", 0.01)])
def test_just_past_the_limit_fails_either_way(name, limit):
    base = figures()
    value = getattr(base, name)
    assert compare(figures(**{name: value * (1 + limit)}), base).ok
    assert compare(figures(**{name: value / (1 + limit)}), base).ok
    assert not compare(figures(**{name: value * (1 + limit + 1e-4)}), base).ok
    assert not compare(figures(**{name: value / (1 + limit + 1e-4)}), base).ok


def test_table_names_the_failing_figure():
    text = table(compare(figures(ps_um=8.86 / 2), figures()), "title")
    assert "ps_um              4.4300     8.8600   0.500   25 %  FAIL" in text
    assert text.endswith("worst figure   ps_um, ratio 0.500: FAIL")
    assert table(compare(figures(), figures()), "title").endswith("every judged figure equal: pass")


def test_footprint_is_shown_but_not_judged():
    result = compare(figures(footprint_um2=5.9), figures())
    assert result.ok
    assert result.ratios["footprint_um2"] == pytest.approx(2.0)


@pytest.mark.parametrize("value", [math.nan, -1.0, None, "1.275"])
def test_garbled_figure_fails(value):
    with pytest.raises(PeerError, match="as_um2 is garbled"):
        compare(figures(as_um2=value), figures())
    with pytest.raises(PeerError, match="as_um2 is garbled"):
        compare(figures(), figures(as_um2=value))


def test_zero_against_nonzero_fails():
    assert not compare(figures(ad_um2=0.0), figures()).ok
    assert not compare(figures(), figures(ad_um2=0.0)).ok


def test_garbled_tolerance_fails():
    partial = dict(TOLERANCE)
    del partial["pd_um"]
    with pytest.raises(PeerError, match="tolerance of pd_um"):
        compare(figures(), figures(), partial)
    with pytest.raises(PeerError, match="tolerance of w_um"):
        compare(figures(), figures(), dict(TOLERANCE, w_um=-0.01))
    with pytest.raises(PeerError, match="unknown figures"):
        compare(figures(), figures(), dict(TOLERANCE, gm=0.1))


def test_non_figures_fail():
    with pytest.raises(PeerError, match="peer is not a set of device figures"):
        compare(figures(), {"w_um": 3.75})


# ----------------------------------------------------------------------
# Peer PCell
# ----------------------------------------------------------------------

def test_drawn_device_matches_the_pcell(tmp_path):
    results = run(DEFAULT_SETS, str(tmp_path))
    assert [entry for entry, _ in results] == DEFAULT_SETS
    for entry, comparison in results:
        assert comparison.ok, (entry, comparison.worst, comparison.ratios)

    # 3.75 um in 2 fingers of 1.875 um, S D S with 0.34 um ends and a 0.38 um drain
    peer = results[0][1].peer
    assert peer.cell == "peer_w3p75_l0p13_ng2"
    assert peer.as_um2 == pytest.approx(2 * 0.34 * 1.875, rel=1e-6)
    assert peer.ad_um2 == pytest.approx(0.38 * 1.875, rel=1e-6)
    assert peer.outline_um2 == pytest.approx(1.32 * 1.875, rel=1e-6)


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(PeerError, match="nokit"):
        build_peers([(3.75, 0.13, 2)], str(tmp_path), kit_name="nokit")


def test_missing_klayout_fails(tmp_path):
    with pytest.raises(PeerError, match="not found"):
        build_peers([(3.75, 0.13, 2)], str(tmp_path), klayout=str(tmp_path / "klayout"))


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PeerError, match="PDK_ROOT is not set"):
        build_peers([(3.75, 0.13, 2)], str(tmp_path))


def test_kit_without_pcell_library_fails(tmp_path, monkeypatch):
    technology = tmp_path / "pdk" / KIT.SIGNOFF_KIT / "libs.tech" / "klayout"
    technology.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(PeerError, match="did not load"):
        build_peers([(3.75, 0.13, 2)], str(tmp_path / "out"))


def test_off_grid_set_fails(tmp_path):
    with pytest.raises(PeerError, match="off the 0.005 um grid"):
        build_peers([(1.0, 0.13, 3)], str(tmp_path))


def test_command_line_reports_errors(tmp_path, capsys):
    assert main(["--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err
    with pytest.raises(SystemExit) as stop:
        main(["--set", "3.75,0.13", "--out", str(tmp_path)])
    assert stop.value.code == 2
