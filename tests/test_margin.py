# ----------------------------------------------------------------------
# test_margin.py   start-up margin of the assembled core and its judge
# ----------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from chrtile.benches import least, margin
from chrtile.spice import figures, kit_ngspice, run_ngspice

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORE  = CASES / "margin_core.spice"


# ----------------------------------------------------------------------
# The pair's drains broken out
# ----------------------------------------------------------------------

FINGERS = """* flat core
X0 VSS__a OUTP__label1 OUTN__label2 VSS__b sg13_lv_nmos w=1.9u l=0.13u
X1 OUTP__label3 OUTN__label4 VSS__c VSS__b sg13_lv_nmos w=1.9u l=0.13u
X2 net_a B0 net_b VSS sg13_lv_nmos w=6.4u l=0.13u
X3 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=1.85u l=0.5u
X4 OUTP net_c cap_cmim l=2.25u w=4.5u
"""


def test_split_finds_one_finger_a_side():
    split = margin.split_pair(FINGERS)
    assert split.sources == {"p": ["vpair_p0"], "n": ["vpair_n0"]}
    lines = split.netlist.splitlines()
    assert "vpair_n0 OUTN__label2 pair_n0 dc 0" in lines
    assert "X0 VSS__a OUTP__label1 pair_n0 VSS__b sg13_lv_nmos w=1.9u l=0.13u" in lines
    assert "vpair_p0 OUTP__label3 pair_p0 dc 0" in lines
    assert "X1 pair_p0 OUTN__label4 VSS__c VSS__b sg13_lv_nmos w=1.9u l=0.13u" in lines
    # the bank switch and the varactor are left as they are
    assert "X2 net_a B0 net_b VSS sg13_lv_nmos w=6.4u l=0.13u" in lines
    assert "X3 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=1.85u l=0.5u" in lines


@pytest.mark.parametrize("change, message", [
    (("X1 OUTP__label3", "X1 OUTN__label3"), "same tank net"),
    (("VSS__c VSS__b", "OUTN__x VSS__b"), "both channel terminals"),
    (("X1 OUTP__label3 OUTN__label4", "X1 net_d net_e"), "0 on OUTP, 1 on OUTN"),
    (("X0 VSS__a OUTP__label1 OUTN__label2", "X0 VSS__a VSS__d VSS__e"), "1 on OUTP, 0 on OUTN"),
])
def test_split_refuses_a_pair_it_cannot_read(change, message):
    with pytest.raises(margin.MarginError, match=message):
        margin.split_pair(FINGERS.replace(*change))


def test_split_refuses_a_netlist_without_a_pair():
    with pytest.raises(margin.MarginError, match="0 on OUTP, 0 on OUTN"):
        margin.split_pair("* empty\n")


# ----------------------------------------------------------------------
# Sweeps, resonance and figures
# ----------------------------------------------------------------------

def write_sweep(path, points, header=margin.COLUMNS, corrupt=None):
    lines = [" ".join(header)]
    for frequency, g_total, b_total, g_pair in points:
        row = [frequency, g_total, b_total, g_total, b_total, g_pair, 0.0, g_pair, 0.0]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    if corrupt:
        lines[corrupt[0]] = corrupt[1]
    path.write_text("\n".join(lines) + "\n")
    return path


def lc_points(g_rest=4e-3, g_pair=-6e-3, capacitance=380e-15, inductance=99e-12):
    """A parallel node of known loss and gain, 20 to 40 GHz in 250 MHz steps."""
    points = []
    for step in range(81):
        frequency = 20e9 + step * 250e6
        omega = 2 * math.pi * frequency
        points.append((frequency, g_rest + g_pair, omega * capacitance - 1 / (omega * inductance), g_pair))
    return points


def test_resonance_and_margin_against_hand(tmp_path):
    found = margin.figures(margin.resonance(margin.read_sweep(write_sweep(tmp_path / "sweep", lc_points()))))
    hand = 1 / (2 * math.pi * math.sqrt(380e-15 * 99e-12))
    assert found["f_ghz"] == pytest.approx(hand / 1e9, rel=2e-3)
    assert found["gneg_ms"] == pytest.approx(6.0)
    assert found["grest_ms"] == pytest.approx(4.0)
    assert found["margin"] == pytest.approx(1.5)


@pytest.mark.parametrize("points, message", [
    (lc_points(g_pair=1e-3), "no negative conductance"),
    (lc_points(g_rest=-1e-3), "not a loss"),
    ([(f, g, -abs(b) - 1, p) for f, g, b, p in lc_points()], "0 resonances"),
])
def test_bad_sweeps_give_no_margin(tmp_path, points, message):
    with pytest.raises(margin.MarginError, match=message):
        margin.figures(margin.resonance(margin.read_sweep(write_sweep(tmp_path / "sweep", points))))


def test_two_resonances_fail(tmp_path):
    points = lc_points()
    twice = points + [(f + 30e9, g, b, p) for f, g, b, p in points]
    with pytest.raises(margin.MarginError, match="2 resonances"):
        margin.resonance(margin.read_sweep(write_sweep(tmp_path / "sweep", twice)))


@pytest.mark.parametrize("kind, message", [
    ({"header": margin.COLUMNS[:-1]}, "the header is not"),
    ({"corrupt": (3, "2.05e10 1 2 3")}, "4 columns"),
    ({"corrupt": (3, "2.05e10 1 2 3 4 nan 6 7 8")}, "is nan"),
    ({"corrupt": (3, "2.05e10 1 2 x 4 5 6 7 8")}, "not a number"),
    ({"corrupt": (3, "1e9 1 2 3 4 5 6 7 8")}, "does not rise"),
])
def test_garbled_sweeps_fail(tmp_path, kind, message):
    with pytest.raises(margin.MarginError, match=message):
        margin.read_sweep(write_sweep(tmp_path / "sweep", lc_points(), **kind))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(margin.MarginError, match="no sweep"):
        margin.read_sweep(tmp_path / "margin_ac_0")


# ----------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------

def write_run(folder, corner, temp, band0, band15, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(f"margin run corner {corner} temp {temp}\n"
                                        f"f_ghz_band0 = 28.5\nmargin_band0 = {band0}\n"
                                        f"f_ghz_band15 = 25.4\nmargin_band15 = {band15}\n{extra}")


def write_runs(root, values=None):
    values = values or {}
    for corner, temp in (*margin.JUDGED, *margin.PRINTED):
        band0, band15 = values.get((corner, temp), (1.8, 1.7))
        write_run(root / f"{corner}_temp_{temp}.0", corner, temp, band0, band15)
    return root


@pytest.mark.parametrize("where, value, held", [
    (("slow", 27), 1.499, False), (("slow", 27), 1.501, True),
    (("typical", 27), 1.499, False), (("fast", 27), 1.499, False),
    (("slow", 125), 1.249, False), (("slow", 125), 1.251, True),
    (("slow", -40), 0.9, True),
])
def test_judge_just_under_and_over(tmp_path, where, value, held):
    root = write_runs(tmp_path, {where: (value, 2.0)})
    lines, verdict = margin.judge([root])
    assert verdict is held
    assert ("MISSED" in "\n".join(lines)) is not held


@pytest.mark.parametrize("bands, band", [((1.6, 1.4), "band 15"), ((1.4, 1.6), "band 0")])
def test_judge_names_the_least_band_in_both_orders(tmp_path, bands, band):
    lines, verdict = margin.judge([write_runs(tmp_path, {("slow", 27): bands})])
    assert not verdict
    assert any(line.startswith("margin at slow, 27 C") and f"least 1.4000 at {band}" in line for line in lines)


@pytest.mark.parametrize("values, key", [({"a": 1.3, "b": 1.2}, "b"), ({"b": 1.2, "a": 1.3}, "b"),
                                         ({"a": 1.2, "b": 1.3}, "a"), ({"b": 1.3, "a": 1.2}, "a")])
def test_least_in_every_order(values, key):
    assert least(values, margin.MarginError, "margin") == (key, values[key])


def test_least_of_nothing_fails():
    with pytest.raises(margin.MarginError, match="no margin to judge"):
        least({}, margin.MarginError, "margin")


def test_judge_over_two_folders(tmp_path):
    root = write_runs(tmp_path / "all")
    hot = tmp_path / "hot"
    (root / "slow_temp_125.0").rename(hot)
    assert margin.judge([root, hot])[1]


def test_judge_refuses_a_missing_run(tmp_path):
    root = write_runs(tmp_path)
    (root / "slow_temp_125.0" / "command.log").unlink()
    with pytest.raises(margin.MarginError, match="no run of slow at 125 C"):
        margin.judge([root])


def test_judge_refuses_an_empty_folder(tmp_path):
    with pytest.raises(margin.MarginError, match="no run under"):
        margin.judge([tmp_path])


@pytest.mark.parametrize("text, message", [
    ("margin_band0 = 1.8\nmargin_band15 = 1.7\n", "no run line"),
    ("margin run corner slow temp 27\nmargin_band0 = 1.8\n", r"bands \[0\], not \[0, 15\]"),
    ("margin run corner slow temp 27\nmargin_band0 = 1.8\nmargin_band0 = 1.9\nmargin_band15 = 1.7\n", "twice"),
    ("margin run corner slow temp 27\nmargin_band0 = abc\nmargin_band15 = 1.7\n", "not a number"),
    ("margin run corner slow temp 27\nmargin_band0 = 1.8 V\nmargin_band15 = 1.7\n", "cannot be read"),
    ("margin run corner slow\nmargin_band0 = 1.8\nmargin_band15 = 1.7\n", "not the one run line"),
])
def test_judge_refuses_a_garbled_log(tmp_path, text, message):
    root = write_runs(tmp_path)
    (root / "slow_temp_27.0" / "command.log").write_text(text)
    with pytest.raises(margin.MarginError, match=message):
        margin.judge([root])


def test_judge_refuses_a_run_given_twice(tmp_path):
    root = write_runs(tmp_path)
    write_run(root / "again", "slow", 27, 1.8, 1.7)
    with pytest.raises(margin.MarginError, match="appears twice"):
        margin.judge([root])


def test_judge_command_line(tmp_path):
    from tests import postrun
    root = write_runs(tmp_path, {("slow", 125): (1.2, 1.3)})
    code, out, err = postrun.run_post("margin", "--judge", root)
    assert code == 1 and "rule 1.25: MISSED" in out
    code, out, err = postrun.run_post("margin", "--judge", tmp_path / "nothing")
    assert code == 1 and "no run under" in err


# ----------------------------------------------------------------------
# Hand calculation: a pair on a known load
# ----------------------------------------------------------------------

LIBRARIES = [("cornerMOSlv.lib", "mos_tt")]


def header():
    libraries = "\n".join(f".lib {kit_ngspice() / 'models' / name} {section}" for name, section in LIBRARIES)
    included = "\n".join(f'.include "{ROOT / path}"' for path in ("models/tank_inductor.spice", "benches/legs.spice"))
    return f"{libraries}\n.temp 27\n.param vdd=1.2\n{included}\n"


@pytest.fixture(scope="module")
def core_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("margin")
    run_ngspice(folder, "* init only\n.end\n", "init.sp")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(folder))
        found = margin.run(folder, CORE, header(), codes=(0,))
    return folder, found


def test_margin_against_gm_and_the_load_by_hand(core_run, tmp_path):
    _, found = core_run
    probes = ["ids", "gm", "gds"]
    lines = [header(), CORE.read_text(),
             "xdut outp outn ct vtune 0 0 0 0 0 0 ibias vdd 0 vco_core",
             "xind outp outn ct 0 tank_inductor", "vdd vdd 0 dc 1.2", "ibias ibias 0 dc 100u",
             "vtune vtune 0 dc 0", ".control", "op"]
    for name in probes:
        lines += [f"let m1_{name} = @n.xdut.xm1.nsg13_lv_nmos[{name}]", f"print m1_{name}"]
    code, text = run_ngspice(tmp_path, "* margin probes\n" + "\n".join(lines) + "\n.endc\n.end\n")
    assert code == 0, text
    device = figures(text)
    assert 1e3 * device["m1_ids"] == pytest.approx(found["id_ma_band0"], rel=1e-3)

    # Per node the pair gives gm less gds; the load is the 2 kOhm resistor and the
    # inductor arm's series 0.622 Ohm seen at resonance. A differential figure
    # (gm / 2) or an arm counted twice falls far outside.
    omega = 2 * math.pi * found["f_ghz_band0"] * 1e9
    arm = 0.622 / (0.622 ** 2 + (omega * 99e-12) ** 2)
    g_neg = device["m1_gm"] - device["m1_gds"]
    g_rest = 1 / 2000 + arm
    assert found["gneg_ms_band0"] == pytest.approx(1e3 * g_neg, rel=0.1)
    assert found["grest_ms_band0"] == pytest.approx(1e3 * g_rest, rel=0.1)
    assert found["margin_band0"] == pytest.approx(g_neg / g_rest, rel=0.15)
