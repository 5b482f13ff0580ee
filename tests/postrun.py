# ----------------------------------------------------------------------
# postrun.py   runs a bench post script as sign-off does
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

from chrtile.spice import figures

ROOT = Path(__file__).resolve().parents[1]


def run_post(bench, *arguments, env=None):
    """Exit code, output and errors of python3 -m chrtile.benches.BENCH."""
    done = subprocess.run([sys.executable, "-m", f"chrtile.benches.{bench}", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=env or dict(os.environ))
    return done.returncode, done.stdout, done.stderr


def post_figures(bench, *arguments):
    code, out, err = run_post(bench, *arguments)
    assert code == 0, err
    return figures(out)
