# ----------------------------------------------------------------------
# test_bench_posts.py   post scripts refuse a missing log
# ----------------------------------------------------------------------

import os

import pytest
from postrun import run_post

from chrtile.spice import figures


@pytest.mark.parametrize("bench", ["bank", "bank_unit", "mirror", "varactor"])
def test_missing_log_fails(tmp_path, bench):
    code, out, err = run_post(bench, tmp_path / "run.log")
    assert code != 0
    assert "no bench log" in err
    assert not figures(out)

    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    code, out, err = run_post(bench, env=environment)
    assert code != 0
    assert "SIGNOFF_DIR is not set" in err
    assert not figures(out)
