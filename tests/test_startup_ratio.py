# ----------------------------------------------------------------------
# test_startup_ratio.py   start-up rule: post script, judge, second simulation
# ----------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import postrun
import pytest
from test_pair_op import run_probes

from chrtile.benches.startup_ratio import (COLUMNS, RULE, StartupError, figures, judge, least, read_bias,
                                           read_ratio, read_sweep)
from chrtile.legs import read_table
from chrtile.spice import models, run_ngspice

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
BENCH     = ROOT / "benches" / "startup_ratio.sp"
CELLS     = ("tail_mirror", "cross_pair", "cap_bank_unit", "cap_bank", "varactor")
LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerCAP.lib", "cap_typ"), ("cornerRES.lib", "res_typ")]
L_NODE    = 99e-12          # half the tank inductance
C_TANK    = 260e-15
C_PAIR    = 60e-15
G_TANK    = 3.5e-3


# ----------------------------------------------------------------------
# Sweeps from a lumped tank and pair per node
# ----------------------------------------------------------------------

def write_sweep(folder, g_pair, g_tank=G_TANK, spread=0.0, start=20e9, stop=40e9, points=801,
                header=COLUMNS, corrupt=None):
    """An ac sweep as the deck writes it; P and N differ by +-spread of the tank's conductance."""
    lines = [" ".join(header)]
    for index in range(points):
        f = start + index * (stop - start) / (points - 1)
        w = 2 * math.pi * f
        b_tank = w * C_TANK - 1 / (w * L_NODE)
        row = [f, g_tank * (1 + spread), b_tank, g_tank * (1 - spread), b_tank,
               -g_pair, w * C_PAIR, -g_pair, w * C_PAIR]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    if corrupt:
        lines = corrupt(lines)
    path = Path(folder) / "startup_ac.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def case_figures(folder, g_pair, **sweep):
    write_sweep(folder, g_pair, **sweep)
    return figures(read_bias(CASES / "startup_op_code15.log"), read_sweep(Path(folder) / "startup_ac.txt"),
                   read_table())


# ----------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------

def test_resonance_and_loss_against_hand(tmp_path):
    found = case_figures(tmp_path, 5.6e-3, spread=0.1)
    hand = 1 / (2 * math.pi * math.sqrt(L_NODE * (C_TANK + C_PAIR)))
    assert found["f15_ghz"] == pytest.approx(hand / 1e9, rel=1e-4)
    # the mean of P and N, not either one
    assert found["gtank_ms"] == pytest.approx(3.5, rel=1e-9)
    assert found["gneg_ms"] == pytest.approx(5.6, rel=1e-9)
    assert found["startup_ratio"] == pytest.approx(1.6, rel=1e-9)
    assert found["id_ma"] == pytest.approx(1.08)
    assert found["ct_v"] == pytest.approx(0.75)


@pytest.mark.parametrize("factor, held", [(1.001, True), (0.999, False)])
def test_ratio_just_over_and_under_the_rule(tmp_path, factor, held):
    found = case_figures(tmp_path, RULE * factor * G_TANK)
    assert (found["startup_ratio"] >= RULE) is held


def test_pair_that_gives_no_energy_gives_a_negative_ratio(tmp_path):
    found = case_figures(tmp_path, -1e-3)
    assert found["startup_ratio"] < 0


@pytest.mark.parametrize("case, message", [
    ("startup_op_missing.log",        "holds no 'startup op' line"),
    ("startup_op_garbled.log",        "cannot be read"),
    ("startup_op_garbled_number.log", "is not a number"),
    ("startup_op_twice.log",          "appears twice"),
])
def test_bad_op_lines_fail(case, message):
    with pytest.raises(StartupError, match=message):
        read_bias(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("startup_op_legs_off.log",    "I2 at 0 V, band 15 wants 1.2 V"),
    ("startup_op_vtune_high.log",  "VTUNE at 1.2 V"),
    ("startup_op_no_current.log",  "carries no current"),
])
def test_wrong_bias_fails(tmp_path, case, message):
    write_sweep(tmp_path, 5e-3)
    with pytest.raises(StartupError, match=message):
        figures(read_bias(CASES / case), read_sweep(tmp_path / "startup_ac.txt"), read_table())


def _drop_line(lines):
    return lines[:10] + lines[11:]


def _garble(lines):
    return lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]


def _short_row(lines):
    return lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:]


def _repeat_row(lines):
    return lines[:5] + [lines[4]] + lines[5:]


@pytest.mark.parametrize("sweep, message", [
    ({"header": COLUMNS[:-1]},                           "the header is not"),
    ({"corrupt": _garble},                               "is not a number"),
    ({"corrupt": _short_row},                            "columns, not"),
    ({"corrupt": _repeat_row},                           "does not rise"),
    ({"start": 31e9, "stop": 40e9, "points": 361},       "0 resonances"),
    ({"points": 800},                                    "no point at 30 GHz"),
    ({"corrupt": lambda lines: lines[:2]},               "too few"),
])
def test_bad_sweeps_fail(tmp_path, sweep, message):
    with pytest.raises(StartupError, match=message):
        case_figures(tmp_path, 5e-3, **sweep)


def test_dropped_point_still_reads(tmp_path):
    # a missing row away from 30 GHz only widens one interpolation step
    found = case_figures(tmp_path, 5.6e-3, corrupt=_drop_line)
    assert found["startup_ratio"] == pytest.approx(1.6, rel=1e-9)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(StartupError, match="no sweep"):
        read_sweep(tmp_path / "startup_ac.txt")


def test_two_resonances_fail(tmp_path):
    def second_crossing(lines):
        # a row below resonance turned capacitive makes a second upward crossing
        words = lines[3].split()
        words[2] = words[4] = "1e-1"
        return lines[:3] + [" ".join(words)] + lines[4:]
    with pytest.raises(StartupError, match="2 resonances"):
        case_figures(tmp_path, 5e-3, corrupt=second_crossing)


def test_post_script_command_line(tmp_path):
    shutil.copy(CASES / "startup_op_code15.log", tmp_path / "run.log")
    write_sweep(tmp_path, 5.6e-3)
    found = postrun.post_figures("startup_ratio", tmp_path / "run.log")
    assert found["startup_ratio"] == pytest.approx(1.6, rel=1e-9)

    (tmp_path / "startup_ac.txt").unlink()
    code, out, err = postrun.run_post("startup_ratio", tmp_path / "run.log")
    assert code == 1 and "no sweep" in err and "startup_ratio =" not in out


# ----------------------------------------------------------------------
# Judge over the corners
# ----------------------------------------------------------------------

def write_corners(folder, ratios):
    for corner, value in ratios.items():
        (Path(folder) / corner).mkdir(parents=True, exist_ok=True)
        text = value if isinstance(value, str) else f"id_ma = 1.07\nstartup_ratio = {value!r}\n"
        (Path(folder) / corner / "post.log").write_text(text)


@pytest.mark.parametrize("ratios, corner", [
    ({"typical": 1.72, "slow": 1.53, "fast": 1.90}, "slow"),
    ({"typical": 1.53, "slow": 1.72, "fast": 1.90}, "typical"),
    ({"typical": 1.90, "slow": 1.72, "fast": 1.53}, "fast"),
])
def test_least_corner_in_every_order(ratios, corner):
    assert least(ratios) == (corner, 1.53)
    assert least(dict(reversed(list(ratios.items())))) == (corner, 1.53)


@pytest.mark.parametrize("slow, held", [(1.5001, True), (1.4999, False)])
def test_judge_just_over_and_under(tmp_path, slow, held):
    write_corners(tmp_path, {"typical": 1.7, "slow": slow, "fast": 1.9})
    lines, verdict = judge(tmp_path)
    assert verdict is held
    assert lines[-1].startswith(f"least startup_ratio {slow:.4f} at slow")

    code, out, _ = postrun.run_post("startup_ratio", "--judge", tmp_path)
    assert code == (0 if held else 1)
    assert ("MISSED" in out) is not held


@pytest.mark.parametrize("slow_log, message", [
    (None,                                   "no post log"),
    ("id_ma = 1.07\n",                       "holds 0 startup_ratio lines"),
    ("startup_ratio = 1.6\nstartup_ratio = 1.7\n", "holds 2 startup_ratio lines"),
    ("startup_ratio = fast\n",               "is not a number"),
    ("startup_ratio: 1.6\n",                 "cannot be read"),
    ("startup_ratio = nan\n",                "is nan"),
])
def test_judge_refuses_missing_and_garbled_logs(tmp_path, slow_log, message):
    write_corners(tmp_path, {"typical": 1.7, "fast": 1.9})
    if slow_log is not None:
        write_corners(tmp_path, {"slow": slow_log})
    with pytest.raises(StartupError, match=message):
        judge(tmp_path)
    code, out, err = postrun.run_post("startup_ratio", "--judge", tmp_path)
    assert code == 1 and message.split()[0] in err and "least" not in out


def test_read_ratio_of_one_log(tmp_path):
    (tmp_path / "post.log").write_text("gneg_ms = 5.6\nstartup_ratio = 1.5298\n")
    assert read_ratio(tmp_path / "post.log") == 1.5298


# ----------------------------------------------------------------------
# Second simulation: the schematic pair's gm at the bench's bias
# ----------------------------------------------------------------------

def without_end(text):
    return "\n".join(line for line in text.splitlines() if line.strip().lower() != ".end")


def schematic_deck():
    libraries = "\n".join(f".lib {models() / name} {section}" for name, section in LIBRARIES)
    cells = "\n".join(without_end((ROOT / "schematics" / f"{name}.spice").read_text()) for name in CELLS)
    included = "\n".join(without_end(path.read_text()) for path in
                         (ROOT / "models" / "tank_inductor.spice", ROOT / "benches" / "legs.spice"))
    body = without_end("\n".join(BENCH.read_text().splitlines()[1:]))
    return f"* startup_ratio on the schematic\n{libraries}\n.temp 27\n.param vdd = 1.2\n{cells}\n{included}\n{body}\n.end\n"


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    code, text = run_ngspice(folder, schematic_deck())
    assert code == 0, text[-3000:]
    (folder / "run.log").write_text(text)
    found = postrun.post_figures("startup_ratio", folder / "run.log")
    return folder, found


def test_schematic_gm_against_bench_conductance(schematic_run, tmp_path):
    _, bench = schematic_run
    cell = without_end((ROOT / "schematics" / "cross_pair.spice").read_text())
    first, second = run_probes(tmp_path, cell, bench["ct_v"])
    for device in (first, second):
        assert 1e3 * device["ids"] == pytest.approx(bench["id_ma"], rel=1e-3)
        # per node the pair gives gm less its drain and gate losses; a differential
        # figure (gm / 2) or a doubled one falls far outside
        assert bench["gneg_ms"] == pytest.approx(1e3 * device["gm"], rel=0.15)
        assert bench["gneg_ms"] < 1e3 * device["gm"]
