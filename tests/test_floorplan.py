# ----------------------------------------------------------------------
# test_floorplan.py   floor plan picture from a GDS
# ----------------------------------------------------------------------

import pytest

from chrtile.cells import cross_pair
from chrtile.views import floorplan


@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("floorplan") / "cross_pair.gds"
    return cross_pair.write(path)


def test_picture_carries_its_generator(pair_gds, tmp_path):
    path = floorplan.render(pair_gds, "cross_pair", tmp_path / "pair.png", width=200)
    raw = path.read_bytes()
    assert raw[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"written by chrtile.views.floorplan from cross_pair.gds, cell cross_pair" in raw


def test_missing_layout_fails(tmp_path):
    with pytest.raises(floorplan.FloorplanError, match="no layout"):
        floorplan.render(tmp_path / "none.gds", "vco_core", tmp_path / "out.png")


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(floorplan.FloorplanError, match="cannot read"):
        floorplan.render(garbled, "vco_core", tmp_path / "out.png")


def test_missing_cell_fails(pair_gds, tmp_path):
    with pytest.raises(floorplan.FloorplanError, match="no cell nokit_core"):
        floorplan.render(pair_gds, "nokit_core", tmp_path / "out.png")


def test_stamp_refuses_a_file_that_is_no_png(tmp_path):
    path = tmp_path / "plain.png"
    path.write_bytes(b"plain text")
    with pytest.raises(floorplan.FloorplanError, match="is not a PNG"):
        floorplan.stamp(path, "comment")
