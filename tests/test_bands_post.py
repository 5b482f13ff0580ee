# ----------------------------------------------------------------------
# test_bands_post.py   band figures of bands.sp and their picks
# ----------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from chrtile.benches import bands as post
from chrtile.benches.bands import Band, BandsError, Stress, figures
from chrtile.spice import figures as printed, run_ngspice

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "vco_core.limits.toml"
CODES  = range(16)


def limit(row, bound):
    specification = tomllib.loads(LIMITS.read_text())
    return next(spec for spec in specification["spec"] if spec["name"] == row)[bound]


def band_map(low=None, high=None, power=2e-3, volts=1.3, ct=None):
    """Sixteen bands, 38 GHz falling 450 MHz a code, 900 MHz of tuning."""
    low = low or [38e9 - code * 450e6 for code in CODES]
    high = high or [f + 900e6 for f in low]
    powers = power if isinstance(power, list) else [power] * 16
    stress = volts if isinstance(volts, list) else [volts] * 16
    levels = ct or [(0.7, 0.7)] * 16
    return {code: Band(code, low[code], high[code], (25, 25), powers[code], 1.2,
                       Stress(stress[code], f"xdut.x{code}", "gate-bulk", code), levels[code]) for code in CODES}


# ----------------------------------------------------------------------
# Picks, each in both input orders
# ----------------------------------------------------------------------

def test_nominal_map():
    found = figures(band_map())
    assert found["f_low_ghz"] == pytest.approx(38 - 15 * 0.45)
    assert found["f_high_ghz"] == pytest.approx(38.9)
    assert found["least_step_mhz"] == pytest.approx(450)
    assert found["least_overlap_mhz"] == pytest.approx(450)
    assert found["greatest_overlap_ratio"] == pytest.approx(1)


@pytest.mark.parametrize("code", [0, 14])
def test_lowest_band_in_both_orders(code):
    # the lowest frequency sits at code 15 in a monotonic map; here it is put elsewhere
    low = [38e9 - k * 450e6 for k in CODES]
    low[code] = 30e9
    found = figures(band_map(low=low, high=[f + 900e6 for f in low]))
    assert found["f_low_ghz"] == pytest.approx(30)


@pytest.mark.parametrize("code", [1, 15])
def test_highest_band_in_both_orders(code):
    low = [38e9 - k * 450e6 for k in CODES]
    high = [f + 900e6 for f in low]
    high[code] = 40e9
    assert figures(band_map(low=low, high=high))["f_high_ghz"] == pytest.approx(40)


@pytest.mark.parametrize("code", [2, 11])
def test_least_step_in_both_orders(code):
    low = [38e9 - k * 450e6 for k in CODES]
    for k in range(code + 1, 16):
        low[k] += 300e6        # the fall from code to code + 1 is 150 MHz
    found = figures(band_map(low=low))
    assert found["least_step_mhz"] == pytest.approx(150)


@pytest.mark.parametrize("code", [3, 12])
def test_least_step_at_one_end_only(code):
    low = [38e9 - k * 450e6 for k in CODES]
    high = [f + 900e6 for f in low]
    high[code + 1] += 400e6    # only the VTUNE = 1.2 V end falls by 50 MHz
    found = figures(band_map(low=low, high=high))
    assert found["least_step_mhz"] == pytest.approx(50)


@pytest.mark.parametrize("code", [4, 13])
def test_least_overlap_in_both_orders(code):
    low = [38e9 - k * 450e6 for k in CODES]
    high = [f + 900e6 for f in low]
    high[code + 1] -= 430e6    # the band above code keeps 20 MHz of overlap
    found = figures(band_map(low=low, high=high))
    assert found["least_overlap_mhz"] == pytest.approx(20)


@pytest.mark.parametrize("code", [5, 10])
def test_greatest_ratio_in_both_orders(code):
    low = [38e9 - k * 450e6 for k in CODES]
    for k in range(code + 1, 16):
        low[k] += 360e6        # a step of 90 MHz between code and code + 1
    found = figures(band_map(low=low))
    # overlap 900 - 90 MHz over a step of 90 MHz
    assert found["greatest_overlap_ratio"] == pytest.approx(810 / 90)


@pytest.mark.parametrize("code", [0, 15])
def test_greatest_power_and_stress_in_both_orders(code):
    power = [2e-3] * 16
    power[code] = 3e-3
    volts = [1.3] * 16
    volts[code] = 1.45
    found = figures(band_map(power=power, volts=volts))
    assert found["max_power_mw"] == pytest.approx(3)
    assert found["max_device_v"] == pytest.approx(1.45)


@pytest.mark.parametrize("code", [0, 15])
def test_ct_levels_in_both_orders(code):
    ct = [(0.75, 0.76)] * 16
    ct[code] = (0.88, 0.62)
    found = figures(band_map(ct=ct))
    assert found["ct_high_v"] == pytest.approx(0.88)
    assert found["ct_low_v"] == pytest.approx(0.62)


def test_ct_level_that_is_missing_or_not_finite():
    ct = [(0.75, 0.76)] * 16
    ct[4] = ()
    with pytest.raises(BandsError, match="code 4 has no CT level"):
        figures(band_map(ct=ct))
    ct[4] = (0.75, math.nan)
    with pytest.raises(BandsError, match="code 4"):
        figures(band_map(ct=ct))


def node_ff(f):
    # by hand: C = 1 / (w^2 L / 2) with L = 198 pH
    return 1e15 / ((2 * math.pi * f) ** 2 * 99e-12)


def test_range_in_steps_against_hand():
    # node capacitance 200 fF + 6 fF a code at VTUNE 1.2 V, 13.8 fF more at 0 V: 2.3 steps
    high = [1 / (2 * math.pi * math.sqrt(99e-12 * (200 + 6 * k) * 1e-15)) for k in CODES]
    low = [1 / (2 * math.pi * math.sqrt(99e-12 * (213.8 + 6 * k) * 1e-15)) for k in CODES]
    assert node_ff(high[3]) == pytest.approx(218)
    found = figures(band_map(low=low, high=high))
    assert found["vtune_range_steps"] == pytest.approx(2.3, rel=1e-9)
    # swapped VTUNE ends give a negative range, not the same figure
    assert post.range_in_steps(high, low) == pytest.approx(-2.3, rel=1e-9)


def test_range_in_steps_of_a_map_with_no_fall():
    low = [38e9] * 16
    assert math.isinf(post.range_in_steps(low, [f + 900e6 for f in low]))


# ----------------------------------------------------------------------
# Cases just past each limit
# ----------------------------------------------------------------------

def test_bands_low_limit():
    bound = limit("bands_low", "max") * 1e9
    for offset, passes in ((-1e6, True), (1e6, False)):
        low = [bound + offset + (15 - k) * 450e6 for k in CODES]
        found = figures(band_map(low=low))
        assert (found["f_low_ghz"] <= bound / 1e9) is passes


def test_bands_high_limit():
    bound = limit("bands_high", "min") * 1e9
    for offset, passes in ((1e6, True), (-1e6, False)):
        low = [bound + offset - 900e6 - k * 450e6 for k in CODES]
        found = figures(band_map(low=low))
        assert (found["f_high_ghz"] >= bound / 1e9) is passes


def test_step_and_overlap_limits():
    step_bound = limit("monotonic", "min")
    overlap_bound = limit("overlap", "min")
    for margin, passes in ((0.5, True), (-0.5, False)):
        low = [38e9 - k * 450e6 for k in CODES]
        for k in range(8, 16):
            low[k] += 450e6 - (step_bound + margin) * 1e6
        found = figures(band_map(low=low))
        assert (found["least_step_mhz"] >= step_bound) is passes

        high = [f + 900e6 for f in low]
        high[8] = low[7] + (overlap_bound + margin) * 1e6
        found = figures(band_map(low=low, high=high))
        assert (found["least_overlap_mhz"] >= overlap_bound) is passes


def test_ratio_power_and_voltage_limits():
    ratio_bound = limit("overlap_ratio", "max")
    power_bound = limit("core_power", "max")
    volts_bound = limit("device_voltage", "max")
    for margin, passes in ((-0.01, True), (0.01, False)):
        low = [38e9 - k * 450e6 for k in CODES]
        step = 900e6 / (1 + ratio_bound + margin)
        for k in range(8, 16):
            low[k] += 450e6 - step
        found = figures(band_map(low=low, power=(power_bound + margin) * 1e-3, volts=volts_bound + margin))
        assert (found["greatest_overlap_ratio"] <= ratio_bound) is passes
        assert (found["max_power_mw"] <= power_bound) is passes
        assert (found["max_device_v"] <= volts_bound) is passes


# ----------------------------------------------------------------------
# Maps that must fail
# ----------------------------------------------------------------------

def test_map_that_is_not_monotonic():
    low = [38e9 - k * 450e6 for k in CODES]
    low[8], low[7] = low[7], low[8]
    high = [f + 900e6 for f in low]
    found = figures(band_map(low=low, high=high))
    assert found["least_step_mhz"] == pytest.approx(-450)
    assert math.isinf(found["greatest_overlap_ratio"])
    assert post._number(found["greatest_overlap_ratio"]) == "1e+99"


def test_fewer_than_sixteen_codes():
    bands = band_map()
    del bands[9]
    with pytest.raises(BandsError, match="code 9"):
        figures(bands)


def test_frequency_that_is_not_finite():
    bands = band_map()
    bands[3].f_high_hz = math.nan
    with pytest.raises(BandsError, match="code 3"):
        figures(bands)


# ----------------------------------------------------------------------
# Zero crossings against a hand calculation
# ----------------------------------------------------------------------

def test_frequency_of_a_sampled_sine():
    generator = np.random.default_rng(1219)
    time = np.sort(generator.uniform(0, 1e-9, 4000))
    wave = np.sin(2 * np.pi * 31.234e9 * time + 0.3)
    found, cycles, _ = post.frequency(time, wave, 0, 1e-9, "code 0, VTUNE 0 V")
    assert cycles >= 20
    assert found == pytest.approx(31.234e9, rel=1e-5)


# ----------------------------------------------------------------------
# A run folder made by ngspice with known waveforms
# ----------------------------------------------------------------------

def fake_run(folder):
    shutil.copy(CASES / "bands_fake_cells.spice", folder / "cells.spice")
    shutil.copy(ROOT / "benches" / "legs.spice", folder / "legs.spice")
    deck = (CASES / "bands_fake_run.sp").read_text()
    code, log = run_ngspice(folder, deck, "run.sp")
    (folder / "run.log").write_text(log)
    assert code == 0, log
    return folder


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    return fake_run(tmp_path_factory.mktemp("bands"))


def run_post(folder, *options):
    done = subprocess.run([sys.executable, "-m", "chrtile.benches.bands", str(folder), "--vdd", "1.2", *options],
                          cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def test_fake_run_against_hand_figures(run_folder):
    code, out, err = run_post(run_folder)
    assert code == 0, err
    found = printed(out)
    assert found["f_low_ghz"] == pytest.approx(31.25, rel=1e-5)
    assert found["f_high_ghz"] == pytest.approx(38.9, rel=1e-5)
    assert found["least_step_mhz"] == pytest.approx(450, rel=1e-3)
    assert found["least_overlap_mhz"] == pytest.approx(450, rel=1e-3)
    assert found["greatest_overlap_ratio"] == pytest.approx(1, rel=1e-3)
    assert found["max_power_mw"] == pytest.approx(1.2 ** 2 / 600 * 1e3, rel=1e-6)
    # OUTP peaks at 0.7 + 0.5 V over VSS, across pin1 and pin3 of XD1
    assert found["max_device_v"] == pytest.approx(1.2, abs=2e-3)
    assert "pin1-pin3 of xdut.xd1" in out
    # CT at 0.7 V + 10 mV a code, held by a source
    assert found["ct_low_v"] == pytest.approx(0.7, abs=1e-9)
    assert found["ct_high_v"] == pytest.approx(0.85, abs=1e-9)


def broken_copy(run_folder, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(run_folder, folder)
    return folder


def edited_log(run_folder, tmp_path, code, old, new):
    """A copy of the run whose log line of code has old replaced by new."""
    folder = broken_copy(run_folder, tmp_path)
    log = folder / "run.log"
    text = log.read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"bands code {code} "))
    assert old in line
    log.write_text(text.replace(line, line.replace(old, new)))
    return folder


def test_missing_waveform_fails(run_folder, tmp_path):
    folder = broken_copy(run_folder, tmp_path)
    (folder / "bands_code6").unlink()
    code, out, err = run_post(folder)
    assert code != 0 and "bands_code6" in err and " = " not in out


def test_truncated_waveform_fails(run_folder, tmp_path):
    folder = broken_copy(run_folder, tmp_path)
    raw = folder / "bands_code2"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 3])
    code, out, err = run_post(folder)
    assert code != 0 and " = " not in out


def test_garbled_log_line_fails(run_folder, tmp_path):
    code, out, err = run_post(edited_log(run_folder, tmp_path, 4, "i1_v", "i1_v ?? i1_v"))
    assert code != 0 and "cannot be read" in err


def test_nan_in_log_fails(run_folder, tmp_path):
    code, out, err = run_post(edited_log(run_folder, tmp_path, 5, "i1_v 1.2 ", "i1_v nan "))
    assert code != 0 and "I1 is nan" in err and " = " not in out


def test_repeated_code_in_log_fails(run_folder, tmp_path):
    folder = broken_copy(run_folder, tmp_path)
    log = folder / "run.log"
    line = next(line for line in log.read_text().splitlines() if line.startswith("bands code 9 "))
    log.write_text(log.read_text() + line + "\n")
    code, out, err = run_post(folder)
    assert code != 0 and "code 9 appears twice" in err


def test_missing_code_in_log_fails(run_folder, tmp_path):
    folder = broken_copy(run_folder, tmp_path)
    log = folder / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("bands code 11 ")))
    code, out, err = run_post(folder)
    assert code != 0 and "code 11" in err


def test_legs_other_than_the_table_fail(run_folder, tmp_path):
    code, out, err = run_post(edited_log(run_folder, tmp_path, 0, "i1_v 0 ", "i1_v 1.2 "))
    assert code != 0 and "table" in err


def test_missing_netlist_fails(run_folder, tmp_path):
    folder = broken_copy(run_folder, tmp_path)
    (folder / "cells.spice").unlink()
    code, out, err = run_post(folder)
    assert code != 0 and "cells.spice" in err


def test_too_few_cycles_fail(run_folder, tmp_path):
    # A VTUNE step at 0.8 ns leaves 0.05 ns of the first window to measure.
    folder = broken_copy(run_folder, tmp_path)
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace(".param tvtune = 1.6n", ".param tvtune = 0.8n"))
    code, out, err = run_post(folder)
    assert code != 0 and "fewer than 11" in err and " = " not in out


def test_devices_read_from_the_netlist():
    cells = (CASES / "bands_fake_cells.spice").read_text()
    deck = (CASES / "bands_fake_run.sp").read_text()
    found = post.devices(cells, deck)
    assert found == [("xdut.xd1", "fake_three", ["outp", "outn", "0"]),
                     ("xdut.xd2", "fake_two", ["ct", "0"])]


def test_core_of_the_real_schematics():
    names = ("cross_pair", "cap_bank_unit", "cap_bank", "varactor", "tail_mirror", "vco_core", "vco_core_c")
    cells = "\n".join((ROOT / "schematics" / f"{name}.spice").read_text() for name in names)
    deck = (ROOT / "benches" / "bands.sp").read_text()
    found = {path: nets for path, _, nets in post.devices(cells, deck)}
    assert found["xdut.x1.x1.xm1"] == ["outp", "outn", "0", "0"]
    assert found["xdut.x1.x2.xu3.xs"] == ["xdut.x1.x2.xu3.sp", "b3", "xdut.x1.x2.xu3.sn", "0"]
    assert found["xdut.x1.x2.xu3.xrn"] == ["xdut.x1.x2.xu3.sn", "xdut.x1.x2.nb3", "0"]
    assert found["xdut.x1.x4.xm1"] == ["ct", "xdut.x1.x4.g1", "vdd", "vdd"]


def test_instance_of_another_cell_fails():
    deck = (CASES / "bands_fake_run.sp").read_text().replace(" 0 vco_core\n", " 0 nokit_core\n")
    with pytest.raises(post.BandsError, match="nokit_core"):
        post.devices((CASES / "bands_fake_cells.spice").read_text(), deck)


def settled_window(tmp_path, run_folder, settle):
    """A copy of the fake run whose deck skips settle seconds of each half."""
    folder = broken_copy(run_folder, tmp_path)
    deck = folder / "run.sp"
    text = deck.read_text().replace(".param tsettle = 0.75n", f".param tsettle = {settle * 1e12:.6g}p")
    deck.write_text(text.replace(".param tretune = 0.75n", f".param tretune = {settle * 1e12:.6g}p"))
    return folder


def fake_cycles(settle, half=1.6e-9, stop=3.2e-9):
    """Fewest whole cycles of the fake run's OUTP - OUTN in a settled half, over every code.

    OUTP - OUTN is 0.1 V plus a 1 V sine of phase flow min(t, tvtune) + fhigh max(t - tvtune, 0)
    cycles, so it rises through zero where that phase plus asin(0.1) / 2 pi is whole."""
    shift = np.arcsin(0.1) / (2 * np.pi)
    fewest = None
    for code in range(16):
        low = 38e9 - code * 0.45e9
        high = low + 0.9e9

        def phase(t):
            return low * min(t, half) + high * max(t - half, 0)

        for start, end in ((settle, half), (half + settle, stop)):
            count = int(np.floor(phase(end) + shift) - np.ceil(phase(start) + shift))
            fewest = count if fewest is None else min(fewest, count)
    return fewest


@pytest.mark.parametrize("cycles, passes", [(11, True), (10, False)])
def test_least_cycles_at_the_limit(run_folder, tmp_path, cycles, passes):
    settle = next(1.6e-9 - step * 1e-12 for step in range(300, 1000) if fake_cycles(1.6e-9 - step * 1e-12) == cycles)
    code, out, err = run_post(settled_window(tmp_path, run_folder, settle))
    assert (code == 0) == passes, err
    if not passes:
        assert ": 10 cycles between" in err


@pytest.mark.parametrize("old, new, message", [
    (".param tsettle = 0.75n", "", "tsettle 0 times"),
    (".param tsettle = 0.75n", ".param tsettle = 0.75n\n.param tsettle = 0.5n", "tsettle 2 times"),
    (".param tsettle = 0.75n", ".param tsettle = 1.6n", "leaves nothing"),
    (".param tsettle = 0.75n", ".param tsettle = 0n", "not a positive time"),
    (".param tretune = 0.75n", "", "tretune 0 times"),
    (".param tretune = 0.75n", ".param tretune = 1.6n", "leaves nothing of the run after the VTUNE step"),
    (".param tretune = 0.75n", ".param tretune = 0.7x", "tretune 0 times"),
    ("  tran 0.5p 3.2n 0 0.5p", "  tran 0.5p 0 0.5p", "not a positive time"),
    ("  tran 0.5p 3.2n 0 0.5p", "", "runs tran 0 times"),
])
def test_settling_that_is_missing_or_garbled_fails(run_folder, tmp_path, old, new, message):
    folder = broken_copy(run_folder, tmp_path)
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace(old, new))
    code, out, err = run_post(folder)
    assert code != 0 and message in err and " = " not in out


def test_mismatch_drawn_again_fails(run_folder, tmp_path):
    code, out, err = run_post(edited_log(run_folder, tmp_path, 13, "ibias_v 0.45 ", "ibias_v 0.4502 "))
    assert code != 0 and "drawn again" in err


def test_ibias_spread_just_inside_passes(run_folder, tmp_path):
    code, out, err = run_post(edited_log(run_folder, tmp_path, 13, "ibias_v 0.45 ", "ibias_v 0.45009 "))
    assert code == 0, err


def test_waves_dropped_only_on_request(run_folder, tmp_path):
    folder = broken_copy(run_folder, tmp_path)
    code, out, err = run_post(folder)
    assert code == 0 and (folder / "bands_code15").is_file()
    code, again, err = run_post(folder, "--drop-waves")
    assert code == 0 and again == out
    assert not any(folder.glob("bands_code*"))


def test_waves_kept_when_the_run_fails(run_folder, tmp_path):
    folder = edited_log(run_folder, tmp_path, 0, "i1_v 0 ", "i1_v 1.2 ")
    code, out, err = run_post(folder, "--drop-waves")
    assert code != 0 and (folder / "bands_code0").is_file()


def test_device_net_that_is_not_finite_fails(run_folder, monkeypatch):
    # v(ct) reaches the post script only through the stress of XD2
    real = post.RawRead

    class Spoiled:
        def __init__(self, *args, **kwargs):
            self.raw = real(*args, **kwargs)

        def get_trace(self, name):
            trace = self.raw.get_trace(name)
            if name != "v(ct)":
                return trace
            values = np.array(trace.get_wave(), dtype=float)
            values[len(values) // 2] = np.nan
            return type("Trace", (), {"get_wave": lambda self: values})()

    monkeypatch.setattr(post, "RawRead", Spoiled)
    with pytest.raises(BandsError, match="v\\(ct\\)"):
        post.read_run(run_folder, 1.2)
