# ----------------------------------------------------------------------
# test_merge.py   merged extraction against the devices it came from
# ----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from chrtile import merge

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FINGERS = (CASES / "merge_fingers.spice").read_text()


def cards(text):
    return [line.split() for line in text.splitlines() if line[:1] in "XCR"]


def test_identical_fingers_merge_in_either_orientation():
    found = merge.merge(FINGERS, "fake_core")
    devices = [words for words in cards(found.text) if words[0][0] == "X"]
    # X0, X1 (drain and source swapped) and X2 are one device of m=3
    first = next(words for words in devices if words[0] == "X0")
    assert first[-1] == "m=3"
    names = [words[0] for words in devices]
    assert "X1" not in names and "X2" not in names


def test_other_geometry_or_nets_stay_apart():
    found = merge.merge(FINGERS, "fake_core")
    names = {words[0]: words for words in cards(found.text)}
    assert "X3" in names and names["X3"][-1] != "m=3"
    assert "X4" in names
    assert names["X6"][-1] == "m=2"
    assert "X9" in names


def test_dead_devices_dropped_and_counted():
    found = merge.merge(FINGERS, "fake_core")
    names = [words[0] for words in cards(found.text)]
    assert "X5" not in names and "X8" not in names
    assert (found.devices, found.dropped, found.instances) == (10, 2, 5)


def test_every_wire_kept():
    found = merge.merge(FINGERS, "fake_core")
    wires = [words for words in cards(found.text) if words[0][0] in "CR"]
    assert [words[0] for words in wires] == ["Cw0", "Cw1", "Rfloat0"]
    assert found.capacitors == 2


def test_total_width_kept():
    def width(text):
        total = 0.0
        for words in cards(text):
            if "sg13_lv_nmos" in words:
                sizes = dict(word.split("=") for word in words if "=" in word)
                total += float(sizes["w"][:-1]) * int(sizes.get("m", 1))
        return total
    assert width(merge.merge(FINGERS, "fake_core").text) == pytest.approx(width(FINGERS))


@pytest.mark.parametrize("old, new, message", [
    (".subckt fake_core", ".subckt other_core", "0 .subckt fake_core"),
    (".ends fake_core", "", "no .ends"),
    ("w=1u l=0.13u pre_layout=0\nX1", "w=1u l=0.13u pre_layout=0 m=2\nX1", "already has m"),
    ("X4 B G VSS VSS", "X4 B G VSS", "3 terminals"),
    ("ad=0.3p pd=3u", "pd=3u", "no ad"),
    ("Cw1 A B 2e-16", "Cw1 A B two", "value 'two'"),
    ("Cw1 A B 2e-16", "Lw1 A B 1p", "cannot read 'Lw1'"),
    ("X9 A VDD VSS rppd", "X9 A VDD VSS nokit_res", "no merge rule"),
    ("w=4.5u\nX8", "w=4.5u =\nX8", "cannot read '='"),
])
def test_garbled_extraction_fails(old, new, message):
    assert old in FINGERS
    with pytest.raises(merge.MergeError, match=message):
        merge.merge(FINGERS.replace(old, new, 1), "fake_core")


def test_command_line_refuses_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "chrtile.merge", str(tmp_path / "none.spice"), "--cell", "fake_core",
                           "-o", str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "no netlist" in done.stderr
    assert not (tmp_path / "out.spice").exists()
