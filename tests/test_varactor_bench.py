# ----------------------------------------------------------------------
# test_varactor_bench.py   varactor.sp deck and its post script
# ----------------------------------------------------------------------

import math
import os
import re
from pathlib import Path

import postrun
import pytest

from chrtile.netlist import read_subcircuit
from chrtile.spice import figures, models, run_ngspice, simulate

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
BENCH     = ROOT / "benches" / "varactor.sp"
CELL      = ROOT / "schematics" / "varactor.spice"
LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerCAP.lib", "cap_typ"), ("cornerRES.lib", "res_typ")]
LEVELS    = {"0v0": 0.0, "0v6": 0.6, "1v2": 1.2}
NODES     = ("outp", "outn")
OMEGA     = 2 * math.pi * 30e9
COX       = 3.9 * 8.854e-12 / 2.2404e-9 * 1e3     # fF/um2, from the model's toxo
TOLERANCE = 0.35


# ----------------------------------------------------------------------
# Deck assembly, ngspice and post script runs
# ----------------------------------------------------------------------

def without_end(text):
    return "\n".join(line for line in text.splitlines() if line.strip().lower() != ".end")


def libraries():
    return "\n".join(f".lib {models() / name} {section}" for name, section in LIBRARIES)


def varactor_cell(outn_width=None):
    text = without_end(CELL.read_text())
    if outn_width:
        text = re.sub(r"^(XVN .*?)w=\S+", rf"\g<1>w={outn_width}", text, flags=re.MULTILINE)
        assert f"w={outn_width}" in text
    return text


def run_deck(folder, cell):
    body = without_end("\n".join(BENCH.read_text().splitlines()[1:]))
    deck = f"* varactor test\n{libraries()}\n.temp 27\n.param vdd=1.2\n{cell}\n{body}\n.end\n"
    code, text = run_ngspice(folder, deck)
    log = folder / "run.log"
    log.write_text(text)
    return code, log


def run_post(*arguments, env=None):
    return postrun.run_post("varactor", *arguments, env=env)


def post_figures(*arguments):
    return postrun.post_figures("varactor", *arguments)


def single_ended(folder, cell, node):
    """C and Q of one node with that node alone driven and the other held, at each VTUNE."""
    drive = {"outp": (1, 0), "outn": (0, 1)}[node]
    source = {"outp": "vp", "outn": "vn"}[node]
    lines = [f"* varactor {node} alone", libraries(), ".temp 27", cell,
             "xdut  outp  outn  vtune  0  varactor",
             "vtank tank  0     dc 0.65",
             f"vp    outp  tank  dc 0  ac {drive[0]}",
             f"vn    outn  tank  dc 0  ac {drive[1]}",
             ".param vtune = 0",
             "vt    vtune 0     dc {vtune}",
             ".control"]
    for label, level in LEVELS.items():
        lines += [f"alterparam vtune = {level}", "reset", "ac lin 1 30g 30g",
                  f"let y = -i({source}) / v({node})",
                  f"let c_{label} = 1e15 * imag(y) / {OMEGA}",
                  f"let q_{label} = imag(y) / real(y)",
                  f"print c_{label} q_{label}"]
    lines += [".endc", ".end", ""]
    names = [f"{kind}_{label}" for label in LEVELS for kind in ("c", "q")]
    return simulate(folder, "\n".join(lines), *names)


# ----------------------------------------------------------------------
# Deck on the schematic at typical
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    code, log = run_deck(tmp_path_factory.mktemp("varactor"), varactor_cell())
    assert code == 0, log.read_text()
    return post_figures(log)


def test_largest_capacitance_against_gate_area(typical):
    # test_varactor_range.py gives the reasons for the 35 % band
    _, devices = read_subcircuit("varactor", CELL)
    for node, name in zip(NODES, ("XVP", "XVN")):
        device = devices[name]
        hand = COX * device.width * device.length * device.multiplier
        largest = typical[f"c_{node}_ff_vt0v0"]
        assert largest == max(typical[f"c_{node}_ff_vt{label}"] for label in LEVELS)
        assert abs(largest / hand - 1) < TOLERANCE
        assert abs(largest / (hand / 2) - 1) > TOLERANCE
        assert abs(largest / (hand * 2) - 1) > TOLERANCE


def test_q_rises_with_vtune(typical):
    for node in NODES:
        assert typical[f"q_{node}_vt1v2"] > typical[f"q_{node}_vt0v0"] > 0


def test_equal_devices_match(typical):
    assert typical["range_ff"] == pytest.approx(typical["c_outp_ff_vt0v0"] - typical["c_outp_ff_vt1v2"])
    assert typical["range_ff"] > 0
    assert typical["mismatch_pct"] < 0.01


def test_figures_against_second_simulation(tmp_path):
    # A narrower OUTN device gives the nodes their own values.
    cell = varactor_cell(outn_width="2.4u")
    code, log = run_deck(tmp_path, cell)
    assert code == 0, log.read_text()
    bench = post_figures(log)
    second = {node: single_ended(tmp_path, cell, node) for node in NODES}

    for node in NODES:
        for label in LEVELS:
            assert bench[f"c_{node}_ff_vt{label}"] == pytest.approx(second[node][f"c_{label}"], rel=1e-4)
            assert bench[f"q_{node}_vt{label}"] == pytest.approx(second[node][f"q_{label}"], rel=1e-4)

    spread = min(second[node]["c_0v0"] - second[node]["c_1v2"] for node in NODES)
    mismatch = max(abs(second["outp"][f"c_{label}"] - second["outn"][f"c_{label}"])
                   / (second["outp"][f"c_{label}"] + second["outn"][f"c_{label}"]) for label in LEVELS)
    assert bench["range_ff"] == pytest.approx(spread, rel=1e-3)
    assert bench["range_ff"] == pytest.approx(second["outn"]["c_0v0"] - second["outn"]["c_1v2"], rel=1e-3)

    # difference over the mean of the two nodes
    assert bench["mismatch_pct"] == pytest.approx(200 * mismatch, rel=1e-3)
    assert bench["mismatch_pct"] > 4


def test_missing_cell_fails(tmp_path):
    code, log = run_deck(tmp_path, "")
    assert code != 0
    assert "unknown subckt" in log.read_text()
    code, out, err = run_post(log)
    assert code != 0
    assert "holds no 'varactor vtune' line" in err
    assert not figures(out)


# ----------------------------------------------------------------------
# Post script on synthetic logs
# ----------------------------------------------------------------------

def test_unequal_nodes_both_orders():
    outp_larger = post_figures(CASES / "varactor_unequal_p.log")
    outn_larger = post_figures(CASES / "varactor_unequal_n.log")

    assert outp_larger["mismatch_pct"] == pytest.approx(outn_larger["mismatch_pct"], rel=1e-12)
    assert outp_larger["range_ff"] == pytest.approx(outn_larger["range_ff"], rel=1e-12)
    assert outp_larger["mismatch_pct"] == pytest.approx(200 * (16 - 15) / (16 + 15), rel=1e-9)
    assert outp_larger["range_ff"] == pytest.approx(15 - 3.8, rel=1e-9)

    for label in LEVELS:
        assert outp_larger[f"c_outp_ff_vt{label}"] == pytest.approx(outn_larger[f"c_outn_ff_vt{label}"])
        assert outp_larger[f"q_outn_vt{label}"] == pytest.approx(outn_larger[f"q_outp_vt{label}"])
    assert outp_larger["c_outp_ff_vt0v0"] == pytest.approx(16)
    assert outp_larger["q_outp_vt0v0"] == pytest.approx(16e-15 * OMEGA / 1e-4)


def test_edges_accepted():
    # VTUNE 0.9 mV off its level, and the least positive Re(Y) and C
    found = post_figures(CASES / "varactor_edges.log")
    assert found["c_outp_ff_vt0v6"] == pytest.approx(4)
    assert found["q_outp_vt1v2"] == pytest.approx(3.8e-15 * OMEGA / 1e-15)
    assert found["c_outn_ff_vt1v2"] == pytest.approx(1e-3 / OMEGA)


def test_log_from_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "varactor_unequal_p.log").read_text())
    code, out, err = run_post(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert code == 0, err
    assert figures(out)["range_ff"] == pytest.approx(11.2)


@pytest.mark.parametrize("case, message", [
    ("level_off",      "VTUNE 0.6011 V is none of 0, 0.6, 1.2 V"),
    ("missing_level",  "no line for VTUNE 1.2 V"),
    ("repeated_level", "VTUNE 0.6 V appears twice"),
    ("garbled",        "im_yp_s '7.54e-4e' is not a number"),
    ("truncated",      "line 19 cannot be read"),
    ("nan",            "re_yn_s is nan"),
    ("c_negative",     "OUTN at VTUNE 0.6 V has C -4.00009 fF, not positive"),
    ("c_zero",         "OUTP at VTUNE 1.2 V has C 0 fF, not positive"),
    ("re_zero",        "OUTN at VTUNE 0 V has Re(Y) 0.0 S, not positive"),
    ("re_negative",    "OUTP at VTUNE 0 V has Re(Y) -1e-06 S, not positive"),
    ("empty",          "holds no 'varactor vtune' line"),
])
def test_bad_log_fails(case, message):
    code, out, err = run_post(CASES / f"varactor_{case}.log")
    assert code != 0
    assert message in err
    assert not figures(out)


