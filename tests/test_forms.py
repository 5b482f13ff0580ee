# ----------------------------------------------------------------------
# test_forms.py   bands forms, extraction modes and the timing decks
# ----------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from chrtile.benches import forms, timing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BANDS = (ROOT / "benches" / "bands.sp").read_text()
RC = next(form for form in timing.FORMS if form.name == "rc")


def table(values):
    return {(code, end): value for (code, end), value in zip(
        [(code, end) for code in forms.CODES for end in forms.ENDS], values)}


# ----------------------------------------------------------------------
# Comparison of two forms
# ----------------------------------------------------------------------

def test_worst_difference_against_hand():
    reference = table([27e9 + index * 1e8 for index in range(8)])
    candidate = dict(reference)
    candidate[(8, "vtune_1v2")] *= 1.0004
    candidate[(0, "vtune_0")] *= 0.9998
    worst, where = forms.worst_difference(reference, candidate)
    assert worst == pytest.approx(0.04, rel=1e-6)
    assert where == (8, "vtune_1v2")


def test_worst_difference_in_both_orders():
    reference = table([27e9] * 8)
    first, second = dict(reference), dict(reference)
    first[(0, "vtune_0")] *= 1.0003
    first[(15, "vtune_0")] *= 1.0001
    second[(0, "vtune_0")] *= 1.0001
    second[(15, "vtune_0")] *= 1.0003
    assert forms.worst_difference(reference, first)[1] == (0, "vtune_0")
    assert forms.worst_difference(reference, second)[1] == (15, "vtune_0")


@pytest.mark.parametrize("scale, inside", [(1.000499, True), (1.000501, False)])
def test_tolerance_at_its_limit(scale, inside):
    reference = table([27e9] * 8)
    candidate = dict(reference)
    candidate[(7, "vtune_0")] *= scale
    worst, _ = forms.worst_difference(reference, candidate)
    assert (worst <= forms.TOLERANCE) == inside


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop((7, "vtune_0")), "differ in their points"),
    (lambda table: table.update({(7, "vtune_0"): math.nan}), "frequency nan"),
    (lambda table: table.update({(7, "vtune_0"): 0.0}), "frequency 0"),
    (lambda table: table.update({(9, "vtune_0"): 27e9}), "differ in their points"),
])
def test_garbled_forms_refused(change, message):
    reference = table([27e9] * 8)
    candidate = dict(reference)
    change(candidate)
    with pytest.raises(forms.FormsError, match=message):
        forms.worst_difference(reference, candidate)


def test_empty_reference_refused():
    with pytest.raises(forms.FormsError, match="no frequency"):
        forms.worst_difference({}, {})


def test_falls_between_measured_codes():
    found = forms.falls(table([30e9, 31e9, 28e9, 29e9, 27.8e9, 28.9e9, 26e9, 27e9]))
    assert found[(0, 7, "vtune_0")] == pytest.approx(2e9)
    assert found[(7, 8, "vtune_1v2")] == pytest.approx(0.1e9)
    assert found[(8, 15, "vtune_0")] == pytest.approx(1.8e9)


# ----------------------------------------------------------------------
# Decks of the timing and forms commands
# ----------------------------------------------------------------------

def test_ci_form_is_the_bands_deck():
    form = timing.ci_form(BANDS)
    assert form.cell == "vco_core_c" and form.klu and not form.magic
    windows = form.windows
    assert (windows.step, windows.settle, windows.retune, windows.stop) == pytest.approx((1.1e-9, 0.6e-9, 0.2e-9, 1.8e-9))
    assert form.cycles == 11


@pytest.mark.parametrize("old", [".param tvtune  = 1.1n", ".param tsettle = 0.6n", ".param tretune = 0.2n"])
def test_ci_form_refuses_a_deck_without_its_times(old):
    assert old in BANDS
    with pytest.raises(timing.TimingError, match="0 times"):
        timing.ci_form(BANDS.replace(old, ""))


def test_ci_form_refuses_a_deck_without_its_transient():
    assert "  tran 0.5p 1.8n 0 0.5p" in BANDS
    with pytest.raises(timing.TimingError, match="runs tran 0 times"):
        timing.ci_form(BANDS.replace("  tran 0.5p 1.8n 0 0.5p", ""))


def test_circuit_of_one_code_and_cell():
    form = next(form for form in timing.FORMS if form.name == "rc")
    body = timing.circuit(BANDS, form, 7)
    assert "0  vco_core\n" in body and "vco_core_c" not in body
    assert ".param code = 7" in body and ".param tvtune = 1.6n" in body
    assert ".control" not in body and "bands  oscillation" not in body


def test_circuit_refuses_a_deck_without_the_core():
    with pytest.raises(timing.TimingError, match="no xdut"):
        timing.circuit(BANDS.replace("0  vco_core_c", "0  nokit_core"), timing.FORMS[0])


@pytest.mark.parametrize("klu", [True, False])
def test_header_sets_klu_once_or_not_at_all(klu):
    text = ".lib models.lib mos_tt\n.option seed=3 klu\n.temp 27\n"
    found = timing.header(text, klu)
    assert found.count("klu") == int(klu)
    assert ".option seed=3" in found and ".lib models.lib mos_tt" in found


def test_commands_refuse_to_run_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    for module in ("chrtile.benches.timing", "chrtile.benches.forms"):
        arguments = [sys.executable, "-m", module] + (["forms"] if module.endswith("forms") else [])
        done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, env=environment)
        assert done.returncode == 2 and "SIGNOFF_DIR" in done.stderr, module


# ----------------------------------------------------------------------
# Reading a timing run
# ----------------------------------------------------------------------

def ngspice(returncode=0, waveform=None):
    """Stands in for the subprocess module of timing.run; its ngspice leaves waveform as wave.raw."""
    def run(arguments, cwd, **options):
        assert arguments[0] == "ngspice"
        if waveform is not None:
            (Path(cwd) / "wave.raw").write_text(waveform)
        return subprocess.CompletedProcess(arguments, returncode, "ngspice printed this\n", "")
    return SimpleNamespace(run=run)


def run_rc(folder):
    return timing.run(folder, RC, ".temp 27\n", folder.parent / "vco_core.spice", BANDS)


@pytest.mark.parametrize("returncode", [0, 1])
def test_run_without_a_waveform_fails(tmp_path, monkeypatch, returncode):
    monkeypatch.setattr(timing, "subprocess", ngspice(returncode))
    with pytest.raises(timing.TimingError, match="ngspice failed on form rc; see .*timing.log"):
        run_rc(tmp_path / "rc")
    assert "ngspice printed this" in (tmp_path / "rc" / "timing.log").read_text()


def test_run_with_too_few_cycles_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timing, "subprocess", ngspice(waveform=(CASES / "timing_wave_short.txt").read_text()))
    with pytest.raises(timing.TimingError, match="form rc, code 15: 1 cycles .* fewer than 20"):
        run_rc(tmp_path / "rc")


@pytest.mark.parametrize("case", ["timing_wave_garbled.txt", "timing_wave_truncated.txt",
                                  "timing_wave_no_outn.txt", pytest.param(None, id="empty")])
def test_garbled_waveform_fails(tmp_path, monkeypatch, case):
    waveform = (CASES / case).read_text() if case else ""
    monkeypatch.setattr(timing, "subprocess", ngspice(waveform=waveform))
    with pytest.raises(timing.TimingError, match="wave.raw"):
        run_rc(tmp_path / "rc")
