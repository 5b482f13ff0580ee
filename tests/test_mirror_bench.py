# ----------------------------------------------------------------------
# test_mirror_bench.py   mirror.sp deck and its post script
# ----------------------------------------------------------------------

import os
from pathlib import Path

import postrun
import pytest
from test_tail_mirror import currents, units

from chrtile.legs import instances, read_table
from chrtile.spice import figures, models, run_ngspice

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
BENCH     = ROOT / "benches" / "mirror.sp"
CELL      = ROOT / "schematics" / "tail_mirror.spice"
# the synthetic logs were written for the legs of 12, 3 and 7 units
STEP6     = ROOT / "tests" / "cases" / "mirror_units_step6.spice"
TABLE     = ROOT / "benches" / "legs.spice"
LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerCAP.lib", "cap_typ"), ("cornerRES.lib", "res_typ")]
REFERENCE = 100e-6
STATES    = ((0, 0), (1, 0), (0, 1), (1, 1))
LEVELS    = ("0v6", "0v7", "0v8")
TOLERANCE = 0.05


# ----------------------------------------------------------------------
# Deck assembly, ngspice and post script runs
# ----------------------------------------------------------------------

def without_end(lines):
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def run_deck(folder, cell):
    libraries = "\n".join(f".lib {models() / name} {section}" for name, section in LIBRARIES)
    body = without_end(BENCH.read_text().splitlines()[1:])
    deck = (f"* mirror test\n{libraries}\n.temp 27\n.param vdd=1.2\n{TABLE.read_text()}\n"
            f"{cell}\n{body}\n.end\n")
    code, text = run_ngspice(folder, deck)
    log = folder / "run.log"
    log.write_text(text)
    return code, log


def run_post(*arguments, env=None):
    return postrun.run_post("mirror", *arguments, env=env)


def post_figures(*arguments):
    return postrun.post_figures("mirror", *arguments)


def hand_current(i1, i2, scale=(1, 1, 1)):
    fixed, leg1, leg2 = (share * factor for share, factor in zip(units(), scale))
    return REFERENCE * (fixed + i1 * leg1 + i2 * leg2)


# ----------------------------------------------------------------------
# Deck on the schematic at typical
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    code, log = run_deck(tmp_path_factory.mktemp("mirror"), without_end(CELL.read_text().splitlines()))
    assert code == 0, log.read_text()
    return post_figures(log)


def test_deck_sets_the_mirror_legs():
    # test_legs.py runs check_deck over every bench that holds the mirror
    assert [cell for _, _, cell in instances(BENCH.read_text())] == ["tail_mirror"]


def test_states_against_width_ratio(typical):
    for i1, i2 in STATES:
        measured = typical[f"i_s{i1}{i2}_ct0v7_ua"] * 1e-6
        assert abs(measured / hand_current(i1, i2) - 1) < TOLERANCE

    # a halved or doubled leg misses every state that it carries
    for (i1, i2), leg in [((0, 0), 0), ((1, 0), 1), ((0, 1), 2), ((1, 1), 1), ((1, 1), 2)]:
        measured = typical[f"i_s{i1}{i2}_ct0v7_ua"] * 1e-6
        for factor in (0.5, 2):
            scale = [1, 1, 1]
            scale[leg] = factor
            assert abs(measured / hand_current(i1, i2, scale) - 1) > TOLERANCE


def test_codes_follow_their_states(typical):
    for code, (i1, i2) in read_table().items():
        assert typical[f"i_code{code}_ua"] == typical[f"i_s{i1}{i2}_ct0v7_ua"]


def test_figures_against_second_simulation(typical, tmp_path):
    compliance, ratio_error = [], []
    for i1, i2 in STATES:
        second = [value * 1e6 for value in currents(tmp_path, "typical", i1, i2)]
        for level, value in zip(LEVELS, second):
            assert typical[f"i_s{i1}{i2}_ct{level}_ua"] == pytest.approx(value, rel=1e-4)
        compliance.append(abs(second[2] / second[0] - 1))
        ratio_error.append(abs(second[1] * 1e-6 / hand_current(i1, i2) - 1))

    assert typical["compliance_pct"] == pytest.approx(100 * max(compliance), rel=1e-3)
    assert typical["ratio_error_pct"] == pytest.approx(100 * max(ratio_error), rel=1e-3)
    assert 0 < typical["compliance_pct"] < 5
    assert 0 < typical["ratio_error_pct"] < 5


def test_ratio_error_at_the_outer_levels_against_second_simulation(typical, tmp_path):
    # the bench's figure at CT 0.5 and 0.9 V against a separate sweep of the schematic
    errors = {"0v5": [], "0v9": []}
    for i1, i2 in STATES:
        second = currents(tmp_path, "typical", i1, i2, levels=(0.5, 0.9))
        for level, value in zip(errors, second):
            assert typical[f"i_s{i1}{i2}_ct{level}_ua"] == pytest.approx(value * 1e6, rel=1e-4)
            errors[level].append(abs(value / hand_current(i1, i2) - 1))
    for level, found in errors.items():
        assert typical[f"ratio_error_ct{level}_pct"] == pytest.approx(100 * max(found), rel=1e-3)
    # the legs leave saturation as CT rises, so the error grows from 0.5 V to 0.9 V
    assert typical["ratio_error_ct0v9_pct"] > typical["ratio_error_ct0v5_pct"]


def test_missing_cell_fails(tmp_path):
    code, log = run_deck(tmp_path, "")
    assert code != 0
    assert "unknown subckt" in log.read_text()
    code, out, err = run_post(log)
    assert code != 0
    assert "holds no 'mirror code' line" in err
    assert not figures(out)


# ----------------------------------------------------------------------
# Post script on synthetic logs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, worst, compliance, ratio_error", [
    ("states_low",  (1, 0), 100 * (1 - 1440.6 / 1485), 2.0),
    ("states_high", (0, 1), 100 * (1 - 1861.43 / 1919), 2.5),
])
def test_worst_state_both_orders(case, worst, compliance, ratio_error):
    found = post_figures(CASES / f"mirror_{case}.log", "--schematic", STEP6)
    assert found["compliance_pct"] == pytest.approx(compliance, rel=1e-9)
    assert found["ratio_error_pct"] == pytest.approx(ratio_error, rel=1e-9)
    # the nominal figure is the worst state's at CT 0.7 V
    assert found["ratio_error_ct0v7_pct"] == found["ratio_error_pct"]

    # states are taken from codes 3 and 7, the first that the table gives them
    i1, i2 = worst
    assert found[f"i_s{i1}{i2}_ct0v7_ua"] == found[f"i_code{3 if worst == (1, 0) else 7}_ua"]
    assert len([name for name in found if name.startswith("i_s")]) == 20
    assert len([name for name in found if name.startswith("i_code")]) == 16


def test_code_just_inside_accepted():
    found = post_figures(CASES / "mirror_code_near.log")
    assert found["i_code5_ua"] == pytest.approx(1471.323)
    assert found["i_code13_ua"] == pytest.approx(2198.02)
    assert found["i_s10_ct0v7_ua"] == pytest.approx(1470)


@pytest.mark.parametrize("case, step", [("code_over", "+0.1001 %"), ("code_under", "-0.1001 %")])
def test_code_just_past_refused(case, step):
    code, out, err = run_post(CASES / f"mirror_{case}.log")
    assert code != 0
    assert "code 5 gives" in err and f"at CT 0.7 V, {step} from the 1470 uA of code 3" in err
    assert not figures(out)


def test_log_from_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "mirror_states_low.log").read_text())
    code, out, err = run_post("--schematic", STEP6, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert code == 0, err
    assert figures(out)["ratio_error_pct"] == pytest.approx(2.0)


@pytest.mark.parametrize("case, message", [
    ("missing_code",  "no line for code 9"),
    ("repeated_code", "code 9 appears twice"),
    ("garbled",       "ct0v7_ua '1470.0.1' is not a number"),
    ("truncated",     "line 59 cannot be read"),
    ("nan",           "ct0v8_ua is nan"),
    ("ref_zero",      "ref_ua of code 2 is 0.0 uA, not positive"),
    ("legs_swapped",  "code 4: I1 at 0 V, the table's 1 wants 1.2 V"),
    ("empty",         "holds no 'mirror code' line"),
])
def test_bad_log_fails(case, message):
    code, out, err = run_post(CASES / f"mirror_{case}.log")
    assert code != 0
    assert message in err
    assert not figures(out)




@pytest.mark.parametrize("option, case, message", [
    ("--schematic", "mirror_no_leg2.spice",       "tail_mirror has no device XM2"),
    ("--schematic", "mirror_missing.spice",       "no schematic"),
    ("--table",     "mirror_legs_no_state.spice", "gives no code for I1 = 1, I2 = 1"),
    ("--table",     "mirror_missing.spice",       "no leg table"),
])
def test_bad_sizes_or_table_fail(option, case, message):
    code, out, err = run_post(CASES / "mirror_states_low.log", option, CASES / case)
    assert code != 0
    assert message in err
    assert not figures(out)
