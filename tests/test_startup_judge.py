# ----------------------------------------------------------------------
# test_startup_judge.py   hot start-up amplitudes against the floor
# ----------------------------------------------------------------------

import pytest

from chrtile.benches import least, startup
from tests import postrun


def write_runs(root, values):
    for name, (band0, band15) in values.items():
        folder = root / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"startup code 0 i1_v 0 i2_v 0\nband0_amp_mv = {band0}\n"
                                        f"startup code 15 i1_v 1.2 i2_v 1.2\nband15_amp_mv = {band15}\n")
    return root


@pytest.mark.parametrize("value, held", [(199.9, False), (200.1, True)])
def test_floor_just_under_and_over(tmp_path, value, held):
    root = write_runs(tmp_path, {"slow_temp_-40.0": (400, 500), "slow_temp_125.0": (value, 500)})
    lines, verdict = startup.judge(root)
    assert verdict is held
    assert lines[-1].endswith("met" if held else "MISSED")


@pytest.mark.parametrize("values, where", [
    ({"slow_temp_-40.0": (300, 250), "slow_temp_125.0": (260, 400)}, "band 15 at slow_temp_-40.0"),
    ({"slow_temp_-40.0": (260, 400), "slow_temp_125.0": (300, 250)}, "band 15 at slow_temp_125.0"),
    ({"slow_temp_-40.0": (250, 300), "slow_temp_125.0": (400, 260)}, "band 0 at slow_temp_-40.0"),
])
def test_least_named_in_any_order(tmp_path, values, where):
    lines, verdict = startup.judge(write_runs(tmp_path, values))
    assert verdict and "least amplitude 250.0 mV, " + where in lines[-1]


@pytest.mark.parametrize("values, key", [({"a": 2.0, "b": 1.0}, "b"), ({"b": 1.0, "a": 2.0}, "b")])
def test_least_in_both_orders(values, key):
    assert least(values, startup.StartupJudgeError, "amplitude") == (key, 1.0)


@pytest.mark.parametrize("text, message", [
    ("band0_amp_mv = 300\n", r"bands \[0\], not \[0, 15\]"),
    ("band0_amp_mv = 300\nband15_amp_mv = 3e\n", "not a number"),
    ("band0_amp_mv = 300\nband15_amp_mv = 300 mV\n", "cannot be read"),
    ("band0_amp_mv = 300\nband0_amp_mv = 310\nband15_amp_mv = 300\n", "twice"),
    ("band0_amp_mv = nan\nband15_amp_mv = 300\n", "is nan"),
])
def test_garbled_logs_fail(tmp_path, text, message):
    root = write_runs(tmp_path, {"slow_temp_125.0": (300, 300)})
    (root / "slow_temp_125.0" / "run.log").write_text(text)
    with pytest.raises(startup.StartupJudgeError, match=message):
        startup.judge(root)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(startup.StartupJudgeError, match="no run under"):
        startup.judge(tmp_path)
    write_runs(tmp_path, {"slow_temp_125.0": (300, 300)})
    (tmp_path / "slow_temp_-40.0").mkdir()
    with pytest.raises(startup.StartupJudgeError, match="no run log"):
        startup.judge(tmp_path)


def test_command_line(tmp_path):
    root = write_runs(tmp_path / "hot", {"slow_temp_125.0": (150, 300)})
    code, out, _ = postrun.run_post("startup", "--judge", root)
    assert code == 1 and "MISSED" in out
    code, _, err = postrun.run_post("startup", "--judge", tmp_path / "none")
    assert code == 1 and "no run under" in err
