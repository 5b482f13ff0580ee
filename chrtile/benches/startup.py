# ----------------------------------------------------------------------
# startup.py   judge of start-up runs outside the sign-off corners
# ----------------------------------------------------------------------

"""Start-up amplitudes of every run under a `signoff sim` folder, held at 200 mV.

The start-up rows are judged by sign-off at 27 C. `make startup-hot` runs the same bench
at the slow corner at -40 and 125 C, and this judge reads each run's run.log.
"""

import argparse
import re
import sys
from pathlib import Path

from chrtile.benches import finite, least

FLOOR   = 200.0             # mV, startup_band0 and startup_band15
BANDS   = (0, 15)
FIGURE  = re.compile(r"^\s*band(\d+)_amp_mv\s*=\s*(\S+)\s*$")


class StartupJudgeError(ValueError):
    pass


def read_amplitudes(path) -> dict[int, float]:
    """Amplitude by band of one run.log; each band exactly once."""
    path = Path(path)
    if not path.is_file():
        raise StartupJudgeError(f"no run log {path}")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not re.match(r"^\s*band\d+_amp_mv\b", line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise StartupJudgeError(f"{path} line {number} cannot be read: {line.strip()!r}")
        band = int(match[1])
        if band in found:
            raise StartupJudgeError(f"{path} line {number}: band {band} appears twice")
        found[band] = finite(match[2], f"band{band}_amp_mv", number, StartupJudgeError)
    if sorted(found) != list(BANDS):
        raise StartupJudgeError(f"{path} holds bands {sorted(found)}, not {list(BANDS)}")
    return found


def judge(folder, floor: float = FLOOR) -> tuple[list[str], bool]:
    """Lines of the verdict over every run folder under folder, and whether all reach the floor."""
    folder = Path(folder)
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise StartupJudgeError(f"no run under {folder}")
    logs = [run / "run.log" for run in runs]
    amplitudes = {}
    lines = []
    for log in logs:
        bands = read_amplitudes(log)
        lines.append(f"startup at {log.parent.name}: " + ", ".join(f"band {band} {bands[band]:.1f} mV" for band in BANDS))
        for band, value in bands.items():
            amplitudes[f"band {band} at {log.parent.name}"] = value
    where, value = least(amplitudes, StartupJudgeError, "amplitude")
    held = value >= floor
    lines.append(f"least amplitude {value:.1f} mV, {where}, floor {floor:g} mV: {'met' if held else 'MISSED'}")
    return lines, held


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.benches.startup")
    parser.add_argument("--judge", required=True, metavar="FOLDER", help="the bench's folder of a signoff sim run")
    args = parser.parse_args(argv)
    try:
        lines, held = judge(args.judge)
    except StartupJudgeError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
