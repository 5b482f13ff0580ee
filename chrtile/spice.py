# ----------------------------------------------------------------------
# spice.py   one-thread ngspice runs on the kit's models
# ----------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def kit_ngspice() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def models() -> Path:
    return kit_ngspice() / "models"


def run_ngspice(folder, deck: str, name: str = "run.sp") -> tuple[int, str]:
    """Writes the deck and a one-thread .spiceinit into folder, runs ngspice in batch."""
    folder = Path(folder)
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit_ngspice() / 'osdi' / file}" for file in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    return done.returncode, done.stdout + done.stderr


def figures(text: str) -> dict[str, float]:
    """Every `name = number` line of an ngspice or post script output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


class SpiceError(RuntimeError):
    pass


def simulate(folder, deck: str, *names: str) -> dict[str, float]:
    """Figures of one ngspice run; raises when it fails or misses one of names."""
    code, text = run_ngspice(folder, deck)
    if code != 0:
        raise SpiceError(f"ngspice exited with {code}:\n{text}")
    found = figures(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}:\n{text}")
    return found
