# ----------------------------------------------------------------------
# test_spice.py   one ngspice run and its figures
# ----------------------------------------------------------------------

import pytest

from chrtile.spice import SpiceError, simulate

DIVIDER = """* divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 3k
.control
op
let vb = v(b)
print vb
.endc
.end
"""


def test_figure_of_a_divider(tmp_path):
    assert simulate(tmp_path, DIVIDER, "vb")["vb"] == pytest.approx(0.75)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(SpiceError, match="no va"):
        simulate(tmp_path, DIVIDER, "vb", "va")


def test_failed_run_fails(tmp_path):
    with pytest.raises(SpiceError, match="exited"):
        simulate(tmp_path, DIVIDER.replace("op\n", "op\nquit 1\n"), "vb")
