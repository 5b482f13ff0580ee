# ----------------------------------------------------------------------
# test_tank_inductor.py   series L and Q of models/tank_inductor.spice
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

import chrtile.sizing.inductor as inductor
from chrtile.sizing.inductor import (InductorError, apparent_inductance, measure, read_model,
                                     series_inductance, spice_number)

ROOT  = Path(__file__).resolve().parents[1]
MODEL = ROOT / "models" / "tank_inductor.spice"

FREQUENCY = 30e9
OMEGA     = 2 * math.pi * FREQUENCY
L_TARGET  = 198.0   # pH
L_BAND    = 0.01    # relative
Q_TARGET  = 30.0
Q_BAND    = 1.0
HAND      = 1e-3    # hand calculation against ngspice


def meets(l_ph, q):
    return abs(l_ph / L_TARGET - 1) <= L_BAND and abs(q - Q_TARGET) <= Q_BAND


def element(text, name):
    """Printed value of one element line of the model, in SI units."""
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, flags=re.MULTILINE)
    assert match, f"no {name} line"
    return spice_number(match[1])


def copy_with(tmp_path, name="copy.spice", **values):
    """The model with the named elements' values replaced."""
    text = MODEL.read_text()
    for element_name, value in values.items():
        text, count = re.subn(rf"^({element_name}\s+\S+\s+\S+\s+)\S+", rf"\g<1>{value}",
                              text, flags=re.MULTILINE)
        assert count == 1, element_name
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def model():
    return measure(MODEL)


# ----------------------------------------------------------------------
# The model meets 198 pH and Q = 30 at 30 GHz
# ----------------------------------------------------------------------

def test_model_meets_target(model):
    assert model.frequency == FREQUENCY
    assert abs(model.l_ph / L_TARGET - 1) <= L_BAND
    assert abs(model.q - Q_TARGET) <= Q_BAND
    assert meets(model.l_ph, model.q)


def test_functions_agree(model, tmp_path):
    assert series_inductance(MODEL, folder=tmp_path) == pytest.approx((model.l_ph, model.q), rel=1e-12)
    assert apparent_inductance(MODEL) == pytest.approx((model.apparent_l_ph, model.apparent_q), rel=1e-12)
    # the copy is what ran, and the model file is left as it was
    assert (tmp_path / "tank_inductor_model.spice").read_text() == MODEL.read_text()


# ----------------------------------------------------------------------
# Hand calculation from the printed element values
# ----------------------------------------------------------------------

def test_hand_q_matches_simulation(model):
    text = MODEL.read_text()
    inductance = element(text, "LP") + element(text, "LN")
    resistance = element(text, "RP") + element(text, "RN")
    hand_q = OMEGA * inductance / resistance
    assert abs(model.q / hand_q - 1) < HAND
    assert abs(model.l_ph / (inductance * 1e12) - 1) < HAND


def test_shunt_removal_matters(model):
    # With CP and CN left in, the 198 pH reads as 198 / (1 - w^2 L Cd),
    # Cd = (CP + CN) / 4 = 4.585 fF: about 204.6 pH, 3.3 % high, and Q 29.0.
    text = MODEL.read_text()
    series = 2 * complex(element(text, "RP"), OMEGA * element(text, "LP"))
    shunt = OMEGA * (element(text, "CP") + element(text, "CN")) / 4
    hand = 1 / (1 / series + 1j * shunt)
    assert abs(model.apparent_l_ph / (hand.imag / OMEGA * 1e12) - 1) < HAND
    assert abs(model.apparent_q / (hand.imag / hand.real) - 1) < HAND

    assert model.apparent_l_ph > L_TARGET * (1 + L_BAND)
    assert model.apparent_l_ph == pytest.approx(204.59, abs=0.01)
    assert not meets(model.apparent_l_ph, model.q)


# ----------------------------------------------------------------------
# Cases just past each limit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("arm_ph, passes", [
    (100.1, False),   # 200.2 pH, +1.11 %
    (99.9,  True),    # 199.8 pH, +0.91 %
    (98.1,  True),    # 196.2 pH, -0.91 %
    (98.0,  False),   # 196.0 pH, -1.01 %
])
def test_inductance_band_edges(tmp_path, arm_ph, passes):
    path = copy_with(tmp_path, LP=f"{arm_ph}p", LN=f"{arm_ph}p")
    l_ph, q = series_inductance(path)
    assert l_ph == pytest.approx(2 * arm_ph, rel=HAND)
    assert abs(q - Q_TARGET) <= Q_BAND
    assert meets(l_ph, q) is passes


@pytest.mark.parametrize("target_q, passes", [
    (28.95, False),
    (29.05, True),
    (30.95, True),
    (31.05, False),
])
def test_q_band_edges(tmp_path, target_q, passes):
    arm = element(MODEL.read_text(), "LP")
    resistance = OMEGA * arm / target_q
    path = copy_with(tmp_path, RP=f"{resistance:.6g}", RN=f"{resistance:.6g}")
    l_ph, q = series_inductance(path)
    assert q == pytest.approx(target_q, abs=0.005)
    assert abs(l_ph / L_TARGET - 1) <= L_BAND
    assert meets(l_ph, q) is passes


# ----------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------

def test_missing_file_refused(tmp_path):
    with pytest.raises(InductorError, match="no inductor model"):
        measure(tmp_path / "tank_inductor.spice")


def test_no_subcircuit_refused(tmp_path):
    path = tmp_path / "renamed.spice"
    path.write_text(MODEL.read_text().replace("tank_inductor", "tank_coil"))
    with pytest.raises(InductorError, match="no subcircuit tank_inductor"):
        measure(path)


@pytest.mark.parametrize("value", ["9..17f", "nine", "{cp}", "-9.17f"])
def test_garbled_cp_refused(tmp_path, value):
    with pytest.raises(InductorError, match="CP"):
        measure(copy_with(tmp_path, CP=value))


@pytest.mark.parametrize("name", ["CP", "CN"])
def test_missing_shunt_line_refused(tmp_path, name):
    path = tmp_path / "no_shunt.spice"
    path.write_text(re.sub(rf"^{name}\s.*$", "", MODEL.read_text(), flags=re.MULTILINE))
    with pytest.raises(InductorError, match=f"no {name} line"):
        read_model(path)


def test_failed_ngspice_run_refused(tmp_path):
    # the file reads, and ngspice stops on the unknown subcircuit
    path = tmp_path / "unknown.spice"
    path.write_text(MODEL.read_text().replace("CCT CT", "X9 P N nowhere\nCCT CT"))
    with pytest.raises(InductorError, match="ngspice failed"):
        measure(path)


def test_no_inductance_refused(tmp_path):
    # LP without a value: ngspice runs, but P to N is no longer a lossy inductance
    path = tmp_path / "no_value.spice"
    path.write_text(re.sub(r"^(LP\s+\S+\s+\S+)\s+\S+", r"\1", MODEL.read_text(), flags=re.MULTILINE))
    with pytest.raises(InductorError, match="not a lossy inductance"):
        measure(path)


@pytest.mark.parametrize("output", [(0, ""), (0, "tank_re_z = 1.2\ntank_f = 3e10\n"),
                                    (0, "tank_re_z = nan\ntank_im_z = 37.3\ntank_f = 3e10\n"),
                                    (0, "tank_re_z = 0\ntank_im_z = 37.3\ntank_f = 3e10\n"),
                                    (1, "tank_re_z = 1.2\ntank_im_z = 37.3\ntank_f = 3e10\n")])
def test_empty_or_bad_run_refused(monkeypatch, output):
    monkeypatch.setattr(inductor, "run_ngspice", lambda *arguments: output)
    with pytest.raises(InductorError):
        measure(MODEL)


def test_bad_frequency_refused():
    for frequency in (0, -30e9, math.nan, math.inf):
        with pytest.raises(InductorError, match="frequency"):
            measure(MODEL, frequency)
