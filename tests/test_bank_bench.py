# ----------------------------------------------------------------------
# test_bank_bench.py   bank.sp deck and its post script
# ----------------------------------------------------------------------

import os
import tomllib
from pathlib import Path

import postrun
import pytest

from chrtile.sizing.bank import unit_capacitance
from chrtile.spice import figures, models, run_ngspice

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
BENCH  = ROOT / "benches" / "bank.sp"
CELL   = ROOT / "schematics" / "cap_bank.spice"
LIMITS = ROOT / "signoff" / "vco_core.limits.toml"
LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerCAP.lib", "cap_typ"), ("cornerRES.lib", "res_typ")]


def q_bound():
    specification = tomllib.loads(LIMITS.read_text())
    row = next(spec for spec in specification["spec"] if spec["name"] == "bank_q")
    return row["min"]


# ----------------------------------------------------------------------
# Deck assembly, ngspice and post script runs
# ----------------------------------------------------------------------

def without_end(lines):
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def bank_cell():
    unit = ROOT / "schematics" / "cap_bank_unit.spice"
    return without_end(CELL.read_text().splitlines() + unit.read_text().splitlines())


def run_deck(folder, cell, bench=BENCH):
    libraries = "\n".join(f".lib {models() / name} {section}" for name, section in LIBRARIES)
    body = without_end(bench.read_text().splitlines()[1:])
    code, text = run_ngspice(folder, f"* bank test\n{libraries}\n.temp 27\n.param vdd=1.2\n{cell}\n{body}\n.end\n")
    log = folder / "run.log"
    log.write_text(text)
    return code, log


def run_post(*arguments, env=None):
    return postrun.run_post("bank", *arguments, env=env)


def post_figures(*arguments):
    return postrun.post_figures("bank", *arguments)


# ----------------------------------------------------------------------
# Post script on synthetic logs
# ----------------------------------------------------------------------

def test_q_just_under_bound():
    bound = q_bound()
    found = post_figures(CASES / "bank_q_under.log")
    assert found["q_bankcap"] == pytest.approx(bound - 0.01, abs=1e-9)
    assert found["q_bankcap"] < bound
    assert found["q_worst_code"] == 15


def test_q_just_over_bound():
    bound = q_bound()
    found = post_figures(CASES / "bank_q_over.log")
    assert found["q_bankcap"] == pytest.approx(bound + 0.01, abs=1e-9)
    assert found["q_worst_code"] == 15


@pytest.mark.parametrize("case, worst, runner_up", [("least_low", 2, 13), ("least_high", 13, 2)])
def test_least_q_both_orders(case, worst, runner_up):
    found = post_figures(CASES / f"bank_{case}.log")
    assert found["q_worst_code"] == worst
    assert found["q_bankcap"] == pytest.approx(33)
    assert found[f"q_code_{runner_up}"] == pytest.approx(34)


def test_code_zero_not_picked():
    found = post_figures(CASES / "bank_code0_lowest.log")
    assert found["q_code_0"] == pytest.approx(5)
    assert found["q_worst_code"] != 0
    assert found["q_bankcap"] > found["q_code_0"]
    assert len([name for name in found if name.startswith("q_code_")]) == 16


def test_capacitance_figures():
    found = post_figures(CASES / "bank_steps.log")
    assert found["c_off_ff"] == pytest.approx(100)
    assert found["c_node_ff_8"] == pytest.approx(174)
    assert [found[f"c_bit_ff_{bit}"] for bit in range(4)] == pytest.approx([10, 20, 40, 74])
    assert found["c_least_step_ff"] == pytest.approx(4)
    assert found["c_greatest_step_ff"] == pytest.approx(16)
    assert found["c_node_mismatch_ff"] == pytest.approx(3)


def test_log_from_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "bank_q_over.log").read_text())
    code, out, err = run_post(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert code == 0, err
    assert figures(out)["q_worst_code"] == 15


@pytest.mark.parametrize("case, message", [
    ("missing_code",  "no line for code 7"),
    ("repeated_code", "code 7 appears twice"),
    ("garbled",       "cannot be read"),
    ("nan",           "im_z is nan"),
    ("re_zero",       "Re(Z) of code 6 is 0.0 ohm"),
    ("re_negative",   "Re(Z) of code 6 is -0.1 ohm"),
])
def test_bad_log_fails(case, message):
    code, out, err = run_post(CASES / f"bank_{case}.log")
    assert code != 0
    assert message in err
    assert not figures(out)


# ----------------------------------------------------------------------
# Ratio of code 15 to code 0
# ----------------------------------------------------------------------

def test_ratio_from_the_two_lines():
    found = post_figures(CASES / "bank_ratio.log")
    code_0, code_15 = (96.5 + 101.5) / 2, (240.0 + 251.4) / 2
    assert found["c_off_ff"] == pytest.approx(code_0)
    assert found["c_ratio"] == pytest.approx(code_15 / code_0, rel=1e-9)
    assert found["c_ratio"] != pytest.approx(240.0 / 96.5, rel=1e-3)
    assert found["c_ratio"] != pytest.approx(251.4 / 101.5, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("missing_code0",  "no line for code 0"),
    ("missing_code15", "no line for code 15"),
    ("garbled_code0",  "c_outp_ff '1O8.042' is not a number"),
    ("garbled_code15", "c_outn_ff '195.8.59' is not a number"),
    ("nan_code0",      "c_outn_ff is nan"),
    ("nan_code15",     "c_outp_ff is nan"),
    ("code0_zero",     "node capacitance of code 0 is 0.0 fF, not positive"),
])
def test_bad_ratio_line_fails(case, message):
    code, out, err = run_post(CASES / f"bank_{case}.log")
    assert code != 0
    assert message in err
    assert not figures(out)


# ----------------------------------------------------------------------
# Deck on the schematic at typical
# ----------------------------------------------------------------------

def test_typical_schematic(tmp_path):
    code, log = run_deck(tmp_path, bank_cell())
    assert code == 0, log.read_text()
    found = post_figures(log)

    assert len([name for name in found if name.startswith("q_code_")]) == 16
    assert 20 < found["q_bankcap"] < 80
    capacitance = [found[f"c_node_ff_{code}"] for code in range(16)]
    assert capacitance == sorted(capacitance)
    assert found["c_least_step_ff"] > 0
    assert found["c_ratio"] == pytest.approx(capacitance[15] / capacitance[0], rel=1e-9)
    assert found["c_ratio"] > 1

    # With every switch on, each node sees the fifteen units of its side.
    assert found["c_node_ff_15"] == pytest.approx(15e15 * unit_capacitance("typical"), rel=0.05)


@pytest.mark.parametrize("cell, message", [
    ("missing", "unknown subckt"),
    ("garbled", "too few nodes"),
    ("truncated", "Mismatch of .subckt ... .ends"),
])
def test_broken_schematic_fails(tmp_path, cell, message):
    text = bank_cell()
    if cell == "missing":
        text = ""
    elif cell == "garbled":
        text = text.replace("XS  SP G SN VSS", "XS  SP G")
        assert text != bank_cell()
    elif cell == "truncated":
        text = "\n".join(text.splitlines()[:20])

    code, log = run_deck(tmp_path, text)
    assert code != 0
    assert message in log.read_text()

    code, out, err = run_post(log)
    assert code != 0
    assert not figures(out)
