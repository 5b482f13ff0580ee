# ----------------------------------------------------------------------
# test_band_map.py   band map picture and table from a spec folder
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from chrtile.views import band_map
from chrtile.views.band_map import BandMapError, least_overlap, least_step, read_log, read_spec

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "band_map"


def build_spec(folder: Path, samples=30) -> Path:
    """A spec folder of the three corners and samples copied from the typical case."""
    for corner in ("typical", "slow", "fast"):
        place(folder, corner, f"{corner}.log")
    for number in range(1, samples + 1):
        place(folder, f"typical_sample_{number}", "typical.log")
    return folder


def place(folder: Path, run: str, case: str) -> Path:
    target = folder / "bands" / run / "post.log"
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, target)
    return target


@pytest.fixture
def spec(tmp_path):
    return build_spec(tmp_path / "spec")


def falling(falls, start=30.0):
    """Band edges from start GHz down by the given falls."""
    edges = [start]
    for fall in falls:
        edges.append(edges[-1] - fall)
    return edges


def log_text(low, high, step, overlap):
    lines = [f"least_step_mhz = {step!r}", f"least_overlap_mhz = {overlap!r}"]
    for code in range(16):
        lines += [f"f_code_{code}_vtune_0_ghz = {low[code]!r}", f"f_code_{code}_vtune_1v2_ghz = {high[code]!r}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Least step and overlap
# ----------------------------------------------------------------------

@pytest.mark.parametrize("smaller, larger", [(3, 11), (11, 3)])
def test_least_step_at_the_low_end(smaller, larger):
    falls = [0.2] * 15
    falls[smaller], falls[larger] = 0.15, 0.17
    low = falling(falls)
    high = [f + 0.6 for f in falling([0.2] * 15)]
    code, value = least_step(low, high)
    assert code == smaller
    assert value == pytest.approx(150.0, rel=1e-9)


@pytest.mark.parametrize("smaller, larger", [(3, 11), (11, 3)])
def test_least_step_at_the_high_end(smaller, larger):
    falls = [0.2] * 15
    falls[smaller], falls[larger] = 0.16, 0.18
    low = falling([0.2] * 15)
    high = [f + 0.6 for f in falling(falls)]
    code, value = least_step(low, high)
    assert code == smaller
    assert value == pytest.approx(160.0, rel=1e-9)


@pytest.mark.parametrize("smaller, larger", [(3, 11), (11, 3)])
def test_least_overlap(smaller, larger):
    low = falling([0.2] * 15)
    high = [f + 0.6 for f in low]
    high[smaller + 1] -= 0.3
    high[larger + 1] -= 0.25
    code, value = least_overlap(low, high)
    assert code == smaller
    assert value == pytest.approx(100.0, rel=1e-9)


def test_equal_least_steps_name_the_lower_code():
    low = falling([0.2] * 15)
    high = [f + 0.6 for f in low]
    assert least_step(low, high)[0] == 0


def test_typical_case_figures():
    bands = read_log(CASES / "typical.log")
    assert least_step(bands.low, bands.high)[0] == 6
    assert least_overlap(bands.low, bands.high)[0] == 12
    assert bands.least_step_mhz == pytest.approx(179.9999999, rel=1e-9)
    assert bands.least_overlap_mhz == pytest.approx(320.0000001, rel=1e-9)


def test_non_monotonic_bands_are_read():
    bands = read_log(CASES / "non_monotonic.log")
    assert bands.low[8] > bands.low[7]
    assert bands.high[3] < bands.low[3]
    assert bands.least_step_mhz == pytest.approx(-390.0000001, rel=1e-9)


# ----------------------------------------------------------------------
# Printed figures against the codes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["step", "overlap"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, agrees", [(0.5e-6, True), (1.5e-6, False)])
def test_agreement_tolerance(tmp_path, name, sign, offset, agrees):
    low = falling([0.2] * 15)
    high = [f + 0.6 for f in low]
    _, step = least_step(low, high)
    _, overlap = least_overlap(low, high)
    if name == "step":
        step *= 1 + sign * offset
    else:
        overlap *= 1 + sign * offset
    path = tmp_path / "post.log"
    path.write_text(log_text(low, high, step, overlap))
    if agrees:
        read_log(path)
    else:
        with pytest.raises(BandMapError, match=re.escape(f"{path}: least_{name}_mhz is")):
            read_log(path)


@pytest.mark.parametrize("printed, agrees", [(0.5e-6, True), (1.5e-6, False)])
def test_agreement_near_zero_overlap(tmp_path, printed, agrees):
    low = falling([0.25] * 15)
    high = [low[code - 1] if code else low[0] + 0.25 for code in range(16)]
    assert least_overlap(low, high)[1] == 0.0
    path = tmp_path / "post.log"
    path.write_text(log_text(low, high, least_step(low, high)[1], printed))
    if agrees:
        read_log(path)
    else:
        with pytest.raises(BandMapError, match="least_overlap_mhz is"):
            read_log(path)


def test_wrong_printed_step_fails():
    with pytest.raises(BandMapError, match=r"wrong_step.log: least_step_mhz is 180.1, but its codes give 179.99"):
        read_log(CASES / "wrong_step.log")


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("missing_code.log",       "has no f_code_9_vtune_1v2_ghz"),
    ("repeated_code.log",      r"line 55: f_code_4_vtune_0_ghz appears twice \(first on line 31\)"),
    ("nan_figure.log",         "line 33: f_code_5_vtune_0_ghz is nan"),
    ("infinite_figure.log",    "line 34: f_code_5_vtune_1v2_ghz is inf"),
    ("garbled_figure.log",     "line 33: f_code_5_vtune_0_ghz '29.07345x67896' is not a number"),
    ("garbled_line.log",       "line 33 cannot be read"),
    ("unknown_code.log",       "line 55: code 16 is not a bank code"),
    ("negative_frequency.log", "line 53: f_code_15_vtune_0_ghz is -27.0034567906, not a frequency"),
    ("no_least_overlap.log",   "has no least_overlap_mhz"),
])
def test_defective_log_fails(case, message):
    with pytest.raises(BandMapError, match=re.escape(case) + " " + message):
        read_log(CASES / case)


@pytest.mark.parametrize("run", ["typical", "slow", "fast", "typical_sample_17"])
@pytest.mark.parametrize("case", ["missing_code.log", "nan_figure.log", "garbled_figure.log"])
def test_defective_log_in_any_run_fails(spec, run, case):
    target = place(spec, run, case)
    with pytest.raises(BandMapError, match=re.escape(str(target))):
        read_spec(spec)


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(BandMapError, match=re.escape(f"no spec folder {tmp_path / 'none'}")):
        read_spec(tmp_path / "none")


def test_spec_folder_without_bands_fails(tmp_path):
    with pytest.raises(BandMapError, match="holds no bands run"):
        read_spec(tmp_path)


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_missing_corner_fails(spec, corner):
    shutil.rmtree(spec / "bands" / corner)
    with pytest.raises(BandMapError, match=re.escape(f"{spec / 'bands'} has no {corner} corner")):
        read_spec(spec)


@pytest.mark.parametrize("run", ["typical", "fast", "typical_sample_30"])
def test_missing_post_log_fails(spec, run):
    log = spec / "bands" / run / "post.log"
    log.unlink()
    with pytest.raises(BandMapError, match=re.escape(f"no post log {log}")):
        read_spec(spec)


def test_29_samples_fail(tmp_path):
    spec = build_spec(tmp_path / "spec", samples=29)
    with pytest.raises(BandMapError, match="holds 29 typical samples, fewer than 30"):
        read_spec(spec)


def test_30_samples_pass(spec):
    assert len(read_spec(spec).samples) == 30


def test_gap_in_samples_fails(spec):
    place(spec, "typical_sample_31", "typical.log")
    shutil.rmtree(spec / "bands" / "typical_sample_4")
    with pytest.raises(BandMapError, match="has no typical_sample_4"):
        read_spec(spec)


# ----------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------

def test_table_matches_the_hand_written_one(spec, tmp_path):
    path = band_map.write_table(read_spec(spec).corners["typical"], tmp_path / "views" / "bands.csv")
    lines = path.read_text().splitlines()
    source = spec / "bands" / "typical" / "post.log"
    assert lines[0] == f"# written by python3 -m chrtile.views.band_map from {source}"
    assert lines[1:] == (CASES / "typical.csv").read_text().splitlines()


def test_picture_carries_its_generator(spec, tmp_path):
    path = band_map.render(read_spec(spec), tmp_path / "map.png")
    raw = path.read_bytes()
    assert raw[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"tEXtComment\0written by chrtile.views.band_map from " + str(spec).encode() in raw


def test_non_monotonic_bands_are_drawn(spec, tmp_path):
    place(spec, "typical", "non_monotonic.log")
    place(spec, "typical_sample_9", "non_monotonic.log")
    path = band_map.render(read_spec(spec), tmp_path / "map.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "chrtile.views.band_map", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_writes_both(spec, tmp_path):
    picture, table = tmp_path / "doc" / "map.png", tmp_path / "views" / "bands.csv"
    done = run_command(spec, "--png", picture, "--csv", table)
    assert done.returncode == 0, done.stderr
    assert picture.is_file() and table.is_file()


def test_command_refuses_with_the_file_named(spec, tmp_path):
    target = place(spec, "slow", "nan_figure.log")
    picture, table = tmp_path / "map.png", tmp_path / "bands.csv"
    done = run_command(spec, "--png", picture, "--csv", table)
    assert done.returncode == 1
    assert str(target) in done.stderr
    assert not picture.exists() and not table.exists()
