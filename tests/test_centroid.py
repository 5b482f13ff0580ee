# ----------------------------------------------------------------------
# test_centroid.py   tests of the common-centroid check
# ----------------------------------------------------------------------

import os
import subprocess
import sys

import klayout.db as kdb
import pytest

from chrtile.checks.centroid import CentroidError, check, main
from chrtile.kits import get_kit

KIT = get_kit("sg13g2")
REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Unit geometry in dbu (1 nm). A finger is 130 nm long; its GatPoly runs
# 680 nm either side of the unit origin and ends in a strap on one side only,
# so any poly counted off the Activ would pull the centroid up.
FINGER_HALF = 65
POLY_HALF   = 680
STRAP       = (-200, 680, 200, 860)


# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

class Drawing:
    def __init__(self, top="TOP"):
        self.layout = kdb.Layout()
        self.layout.dbu = KIT.dbu
        self.top = self.layout.create_cell(top)

    def layer(self, name):
        return self.layout.layer(*KIT.layer(name))

    def cell(self, name):
        found = self.layout.cell(name)
        return found if found is not None else self.layout.create_cell(name)

    def mos_unit(self, name, fingers=(0,)):
        unit = self.cell(name)
        poly = unit.shapes(self.layer("GatPoly"))
        for x in fingers:
            poly.insert(kdb.Box(x - FINGER_HALF, -POLY_HALF, x + FINGER_HALF, POLY_HALF))
        poly.insert(kdb.Box(*STRAP))
        return unit

    def place(self, name, x, y, parent=None, trans=kdb.Trans.R0):
        parent = parent or self.top
        parent.insert(kdb.CellInstArray(self.cell(name).cell_index(), kdb.Trans(trans, x, y)))

    def activ(self, left, bottom, right, top, cell=None):
        (cell or self.top).shapes(self.layer("Activ")).insert(kdb.Box(left, bottom, right, top))

    def gate(self, name, x, y, half_height=500):
        """Unit placed at (x, y) on its own Activ island in the top cell."""
        self.mos_unit(name)
        self.place(name, x, y)
        self.activ(x - 200, y - half_height, x + 200, y + half_height)

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


def offsets_nm(report):
    return {group: (round(dx * 1000, 6), round(dy * 1000, 6))
            for group, (dx, dy) in report.offsets.items()}


# ----------------------------------------------------------------------
# Tolerance
# ----------------------------------------------------------------------

@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("offset_nm, ok", [(5, True), (6, False)])
def test_offset_against_5nm_limit(tmp_path, axis, offset_nm, ok):
    drawing = Drawing()
    for x in (-1000, 1000):
        for y in (-1500, 1500):
            drawing.gate("dummy", x, y)
    dx, dy = (offset_nm, 0) if axis == "x" else (0, offset_nm)
    drawing.gate("unit_a", dx, dy)
    gds = drawing.write(tmp_path / "limit.gds")

    report = check(gds, "TOP", {"A": "unit_a"}, dummies=["dummy"])

    assert offsets_nm(report) == {"A": (dx, dy)}
    assert report.worst == "A"
    assert report.worst_offset == pytest.approx(offset_nm / 1000, abs=1e-12)
    assert report.ok is ok


def test_half_nanometre_past_the_limit_fails(tmp_path):
    # two equal units at 5 and 6 nm put the centroid at 5.5 nm
    drawing = Drawing()
    for x in (-1000, 1000):
        for y in (-1500, 1500):
            drawing.gate("dummy", x, y)
    drawing.gate("unit_a", 5, -400, half_height=300)
    drawing.gate("unit_a", 6, 400, half_height=300)
    gds = drawing.write(tmp_path / "fraction.gds")

    report = check(gds, "TOP", {"A": "unit_a"}, dummies=["dummy"])

    assert report.offsets["A"][0] == pytest.approx(0.0055, abs=1e-12)
    assert not report.ok


# ----------------------------------------------------------------------
# Worst group in either order
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_worst_group_either_order(tmp_path, order):
    drawing = Drawing()
    for x in (-2000, 2000):
        for y in (-2000, 2000):
            drawing.gate("dummy", x, y)

    # A is 4 nm off in x, B is 9 nm off in y
    positions = {"A": [(4, -1000), (4, 1000)], "B": [(-1000, -9), (1000, -9)]}
    for group in order:
        for x, y in positions[group]:
            drawing.gate(f"unit_{group.lower()}", x, y)
    gds = drawing.write(tmp_path / "worst.gds")

    groups = {group: f"unit_{group.lower()}" for group in order}
    report = check(gds, "TOP", groups, dummies=["dummy"])

    assert offsets_nm(report) == {"A": (4, 0), "B": (0, -9)}
    assert report.worst == "B"
    assert report.worst_offset == pytest.approx(0.009, abs=1e-12)
    assert not report.ok
    assert report.passes("A") and not report.passes("B")


# ----------------------------------------------------------------------
# Hand-calculated patterns
# ----------------------------------------------------------------------

def _cross_quad(tmp_path):
    """A B over B A, one Activ strip a row."""
    drawing = Drawing()
    for name, x, y in [("unit_a", 0, 0), ("unit_b", 500, 0), ("unit_b", 0, 2000), ("unit_a", 500, 2000)]:
        drawing.mos_unit(name)
        drawing.place(name, x, y)
    for y in (0, 2000):
        drawing.activ(-300, y - 500, 800, y + 500)
    gds = drawing.write(tmp_path / "quad.gds")
    return gds


def test_cross_quad_is_centred(tmp_path):
    gds = _cross_quad(tmp_path)

    report = check(gds, "TOP", {"A": "unit_a", "B": "unit_b"})

    assert report.offsets == {"A": (0.0, 0.0), "B": (0.0, 0.0)}
    assert report.centre_um == pytest.approx((0.25, 1.0), abs=1e-12)
    assert report.units == {"A": 2, "B": 2}
    assert report.ok


def test_abab_row_is_half_pitch_off(tmp_path):
    # Gates at 0, 500, 1000, 1500 nm on one Activ strip: the array centre is
    # at 750, A sits at 500 and B at 1000, so each is p/2 = 0.25 um off.
    drawing = Drawing()
    for name, x in [("unit_a", 0), ("unit_b", 500), ("unit_a", 1000), ("unit_b", 1500)]:
        drawing.mos_unit(name)
        drawing.place(name, x, 0)
    drawing.activ(-300, -500, 1800, 500)
    gds = drawing.write(tmp_path / "abab.gds")

    report = check(gds, "TOP", {"A": "unit_a", "B": "unit_b"})

    assert report.offsets["A"] == pytest.approx((-0.25, 0.0), abs=1e-12)
    assert report.offsets["B"] == pytest.approx((0.25, 0.0), abs=1e-12)
    assert report.areas_um2 == pytest.approx({"A": 0.26, "B": 0.26}, abs=1e-12)
    assert report.worst_offset == pytest.approx(0.25, abs=1e-12)
    assert not report.ok


def test_centroid_is_area_weighted(tmp_path):
    # Gates of 1.0 um and 0.5 um width at x = 0 and 900 nm weigh 2 to 1, so
    # A lies at 300 nm against a centre of (-665 + 1565) / 2 = 450 nm.
    drawing = Drawing()
    drawing.gate("dummy", -600, 0)
    drawing.gate("dummy", 1500, 0)
    drawing.gate("unit_a", 0, 0, half_height=500)
    drawing.gate("unit_a", 900, 0, half_height=250)
    gds = drawing.write(tmp_path / "weighted.gds")

    report = check(gds, "TOP", {"A": "unit_a"}, dummies=["dummy"])

    assert report.offsets["A"] == pytest.approx((-0.15, 0.0), abs=1e-12)
    assert report.areas_um2["A"] == pytest.approx(0.195, abs=1e-12)


# ----------------------------------------------------------------------
# Transforms
# ----------------------------------------------------------------------

def test_mirrored_instance(tmp_path):
    # The unit holds its own Activ from y = 200 to 1000 nm, so its gate
    # centroid is at y = 600. B is mirrored by M0 at y = 3000 and lands at
    # 2400, the centre is at 1500 and the offsets are -0.9 and +0.9 um.
    # Without the mirror they would be -1.5 and +1.5 um.
    drawing = Drawing()
    for name in ("unit_a", "unit_b"):
        unit = drawing.cell(name)
        unit.shapes(drawing.layer("GatPoly")).insert(kdb.Box(-65, 20, 65, 1180))
        unit.shapes(drawing.layer("GatPoly")).insert(kdb.Box(-200, 1180, 200, 1300))
        drawing.activ(-300, 200, 300, 1000, cell=unit)
    drawing.place("unit_a", 0, 0)
    drawing.place("unit_b", 0, 3000, trans=kdb.Trans.M0)
    gds = drawing.write(tmp_path / "mirror.gds")

    report = check(gds, "TOP", {"A": "unit_a", "B": "unit_b"})

    assert report.offsets["A"] == pytest.approx((0.0, -0.9), abs=1e-12)
    assert report.offsets["B"] == pytest.approx((0.0, 0.9), abs=1e-12)
    assert report.centroids["B"] == pytest.approx((0.0, 2.4), abs=1e-12)


def test_nested_rotated_array(tmp_path):
    # An ABAB row of arrays in a sub cell, placed with R90, becomes a column
    # in the top, so the half-pitch offsets move from x to y.
    drawing = Drawing()
    row = drawing.cell("row")
    for name, x in (("unit_a", 0), ("unit_b", 500)):
        unit = drawing.mos_unit(name)
        row.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(x, 0),
                                     kdb.Vector(1000, 0), kdb.Vector(0, 0), 2, 1))
    drawing.activ(-300, -500, 1800, 500, cell=row)
    drawing.place("row", 5000, 0, trans=kdb.Trans.R90)
    gds = drawing.write(tmp_path / "nested.gds")

    report = check(gds, "TOP", {"A": "unit_a", "B": "unit_b"})

    assert report.units == {"A": 2, "B": 2}
    assert report.offsets["A"] == pytest.approx((0.0, -0.25), abs=1e-12)
    assert report.offsets["B"] == pytest.approx((0.0, 0.25), abs=1e-12)
    assert report.centre_um == pytest.approx((5.0, 0.75), abs=1e-12)


# ----------------------------------------------------------------------
# MIM recognition
# ----------------------------------------------------------------------

def mim_row(tmp_path):
    # 2 by 2 um MIM units in an ABAB row of 3 um pitch: A at 4 um and B at
    # 7 um against a centre of 5.5 um. The larger Metal5 plate and the
    # GatPoly mark must not count.
    drawing = Drawing()
    for name in ("cmim_a", "cmim_b"):
        unit = drawing.cell(name)
        unit.shapes(drawing.layer("MIM")).insert(kdb.Box(0, 0, 2000, 2000))
        unit.shapes(drawing.layer("Metal5")).insert(kdb.Box(-500, -500, 2500, 3000))
        unit.shapes(drawing.layer("GatPoly")).insert(kdb.Box(0, 2500, 400, 2900))
    for name, x in [("cmim_a", 0), ("cmim_b", 3000), ("cmim_a", 6000), ("cmim_b", 9000)]:
        drawing.place(name, x, 0)
    drawing.activ(-1000, -1000, 12000, 4000)
    return drawing.write(tmp_path / "mim.gds")


@pytest.mark.parametrize("recognition", ["MIM", ("MIM",)])
def test_mim_recognition(tmp_path, recognition):
    report = check(mim_row(tmp_path), "TOP", {"A": "cmim_a", "B": "cmim_b"}, recognition=recognition)

    assert report.offsets["A"] == pytest.approx((-1.5, 0.0), abs=1e-12)
    assert report.offsets["B"] == pytest.approx((1.5, 0.0), abs=1e-12)
    assert report.areas_um2 == pytest.approx({"A": 8.0, "B": 8.0}, abs=1e-12)


# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

def good_pair(tmp_path):
    drawing = Drawing()
    drawing.gate("unit_a", 0, 0)
    drawing.gate("unit_b", 1000, 0)
    return drawing


def case_missing_file(tmp_path):
    return dict(gds=str(tmp_path / "absent.gds")), "GDS file not found"


def case_garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 8)
    return dict(gds=str(path)), "is not a GDS file"


def case_truncated(tmp_path):
    path = tmp_path / "truncated.gds"
    data = open(good_pair(tmp_path).write(path), "rb").read()
    path.write_bytes(data[: len(data) // 2])
    return dict(gds=str(path)), "cannot read"


def case_missing_top(tmp_path):
    gds = good_pair(tmp_path).write(tmp_path / "pair.gds")
    return dict(gds=gds, top="CORE"), "top cell 'CORE' is not in"


def case_missing_group_cell(tmp_path):
    gds = good_pair(tmp_path).write(tmp_path / "pair.gds")
    return dict(gds=gds, groups={"A": "unit_a", "B": "unit_c"}), "'unit_c' is not in the layout"


def case_group_without_instance(tmp_path):
    drawing = good_pair(tmp_path)
    drawing.mos_unit("unit_c")
    return dict(gds=drawing.write(tmp_path / "pair.gds"),
                groups={"A": "unit_a", "C": "unit_c"}), "'unit_c' has no instance under TOP"


def case_group_without_area(tmp_path):
    drawing = good_pair(tmp_path)
    drawing.mos_unit("unit_c")
    drawing.place("unit_c", 5000, 0)
    return dict(gds=drawing.write(tmp_path / "pair.gds"),
                groups={"A": "unit_a", "C": "unit_c"}), "'unit_c' has no recognised area"


def case_missing_dummy_cell(tmp_path):
    gds = good_pair(tmp_path).write(tmp_path / "pair.gds")
    return dict(gds=gds, dummies=["dummy"]), "dummy unit cell 'dummy' is not in"


def case_unknown_layer(tmp_path):
    gds = good_pair(tmp_path).write(tmp_path / "pair.gds")
    return dict(gds=gds, recognition=("Activ", "Poly")), "no layer named 'Poly'"


def case_unknown_kit(tmp_path):
    gds = good_pair(tmp_path).write(tmp_path / "pair.gds")
    return dict(gds=gds, kit="nokit"), "no kit named 'nokit'"


BAD_INPUTS = [
    case_missing_file, case_garbled, case_truncated, case_missing_top,
    case_missing_group_cell, case_group_without_instance, case_group_without_area,
    case_missing_dummy_cell, case_unknown_layer, case_unknown_kit,
]


def bad_input(tmp_path, make):
    overrides, message = make(tmp_path)
    args = dict(top="TOP", groups={"A": "unit_a", "B": "unit_b"}, dummies=[],
                recognition=("Activ", "GatPoly"), kit="sg13g2")
    args.update(overrides)
    return args, message


@pytest.mark.parametrize("make", BAD_INPUTS, ids=lambda make: make.__name__[5:])
def test_bad_input_raises(tmp_path, make):
    args, message = bad_input(tmp_path, make)
    with pytest.raises(CentroidError, match=message):
        check(args["gds"], args["top"], args["groups"], dummies=args["dummies"],
              recognition=args["recognition"], kit_name=args["kit"])


@pytest.mark.parametrize("make", BAD_INPUTS, ids=lambda make: make.__name__[5:])
def test_bad_input_exits_2(tmp_path, make, capsys):
    args, message = bad_input(tmp_path, make)
    argv = [args["gds"], "--top", args["top"], "--recognition", ",".join(args["recognition"]),
            "--kit", args["kit"]]
    argv += [item for name, cell in args["groups"].items() for item in ("--group", f"{name}={cell}")]
    argv += [item for cell in args["dummies"] for item in ("--dummy", cell)]

    assert main(argv) == 2
    captured = capsys.readouterr()
    assert message.replace("'", "") in captured.err.replace("'", "")
    assert captured.out == ""


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_cli_passes_cross_quad(tmp_path, capsys):
    gds = _cross_quad(tmp_path)

    assert main([gds, "--top", "TOP", "--group", "A=unit_a", "--group", "B=unit_b"]) == 0
    table = capsys.readouterr().out
    assert "unit_a" in table and "unit_b" in table and "pass" in table


def test_cli_mim_fails_past_limit(tmp_path, capsys):
    argv = [mim_row(tmp_path), "--top", "TOP", "--group", "A=cmim_a", "--group", "B=cmim_b",
            "--recognition", "MIM"]

    assert main(argv) == 1
    table = capsys.readouterr().out
    assert "-1.5000" in table and "+1.5000" in table and "FAIL" in table


def test_cli_module_entry(tmp_path):
    gds = mim_row(tmp_path)
    command = [sys.executable, "-m", "chrtile.checks.centroid", gds, "--top", "TOP",
               "--group", "A=cmim_a", "--group", "B=cmim_b", "--recognition", "MIM"]

    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)

    assert result.returncode == 1, result.stderr
    assert "FAIL" in result.stdout
