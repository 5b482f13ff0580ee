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


def devices(text):
    return {words[0]: words for words in cards(text) if words[0][0] == "X"}


def sizes(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_fingers_merge_in_either_orientation():
    found = devices(merge.merge(FINGERS, "fake_core").text)
    # X0, X1 (drain and source swapped), X2 and X3 (other junctions) are one device of m=4
    assert found["X0"][-1] == "m=4"
    assert not {"X1", "X2", "X3"} & set(found)


def test_unequal_junctions_summed_on_each_net():
    # on A: 0.2p + 0.2p (X1's source) + 0.2p + 0.3p = 0.9p and 9 um over 4 fingers;
    # on VSS: 4 x 0.1p and 4 x 1 um
    card = sizes(devices(merge.merge(FINGERS, "fake_core").text)["X0"])
    assert float(card["ad"]) == pytest.approx(0.225e-12, rel=1e-9)
    assert float(card["pd"]) == pytest.approx(2.25e-6, rel=1e-9)
    assert float(card["as"]) == pytest.approx(0.1e-12, rel=1e-9)
    assert float(card["ps"]) == pytest.approx(1e-6, rel=1e-9)


def test_unequal_junctions_on_one_channel_net_split_between_ends():
    # X12 and X13 have drain and source on VDD: 0.6p and 6 um over 2 fingers and 2 ends
    card = sizes(devices(merge.merge(FINGERS, "fake_core").text)["X12"])
    assert card["m"] == "2"
    for name, value in (("ad", 0.15e-12), ("as", 0.15e-12), ("pd", 1.5e-6), ("ps", 1.5e-6)):
        assert float(card[name]) == pytest.approx(value, rel=1e-9)


def test_equal_fingers_keep_their_sizes_as_written():
    # X11 is X4 with drain and source swapped
    card = devices(merge.merge(FINGERS, "fake_core").text)["X4"]
    assert card[1:4] == ["B", "G", "VSS"]
    assert sizes(card) == {"ad": "0.2p", "pd": "2u", "as": "0.1p", "ps": "1u", "w": "1u", "l": "0.13u",
                           "pre_layout": "0", "m": "2"}


def test_other_width_or_nets_stay_apart():
    found = devices(merge.merge(FINGERS, "fake_core").text)
    assert "X10" in found and "m" not in sizes(found["X10"])
    assert "X4" in found and "X0" in found
    assert found["X6"][-1] == "m=2"
    assert "X9" in found


def test_dead_devices_dropped_and_counted():
    found = merge.merge(FINGERS, "fake_core")
    names = devices(found.text)
    assert "X5" not in names and "X8" not in names
    assert (found.devices, found.dropped, found.instances, found.summed) == (14, 2, 6, 2)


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
    ("ad=0.3p pd=3u", "ad=0.3x pd=3u", "ad=0.3x is not a number"),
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
