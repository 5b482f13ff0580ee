# ----------------------------------------------------------------------
# test_tail_mirror.py   tail mirror current and compliance by leg state
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from chrtile.netlist import read_subcircuit
from chrtile.spice import models, simulate

ROOT      = Path(__file__).resolve().parents[1]
CELL      = ROOT / "schematics" / "tail_mirror.spice"
REFERENCE = 100e-6
LEVELS    = (0.6, 0.7, 0.8)
STATES    = ((0, 0), (1, 0), (0, 1), (1, 1))
CORNERS   = {"typical": ("mos_tt", "res_typ", "cap_typ"),
             "slow":    ("mos_ss", "res_wcs", "cap_wcs"),
             "fast":    ("mos_ff", "res_bcs", "cap_bcs")}


def without_end(text):
    return "\n".join(line for line in text.splitlines() if line.strip().lower() != ".end")


def units():
    """Reference-sized units of the fixed leg and of the legs of I1 and I2."""
    _, devices = read_subcircuit("tail_mirror", CELL)
    diode = devices["XMD"]
    share = {name: devices[name].width * devices[name].multiplier / (diode.width * diode.multiplier)
             for name in ("XM0", "XM1", "XM2")}
    return share["XM0"], share["XM1"], share["XM2"]


SWEEP     = (0.5, 0.6, 0.7, 0.8, 0.9)     # the CT points of benches/mirror.sp


def currents(folder, corner, i1, i2, levels=LEVELS):
    """Output currents (A) at the CT levels, from one dc sweep over the bench's points."""
    mos, res, cap = CORNERS[corner]
    m = models()
    picks = "\n".join(f"let i_{volts:.1f}_ua = out_ua[{SWEEP.index(volts)}]".replace(".", "v", 1)
                      for volts in levels)
    names = [f"i_{volts:.1f}".replace(".", "v") + "_ua" for volts in levels]
    deck = f"""* tail mirror
.lib {m / 'cornerMOSlv.lib'} {mos}
.lib {m / 'cornerRES.lib'} {res}
.lib {m / 'cornerCAP.lib'} {cap}
.temp 27
{without_end(CELL.read_text())}
xdut  ct ibias i1 i2 vdd 0 tail_mirror
vdd   vdd 0 dc 1.2
iref  ibias 0 dc {REFERENCE}
vi1   i1 0 dc {1.2 * i1}
vi2   i2 0 dc {1.2 * i2}
vct   ct 0 dc 0.7
.control
dc vct {SWEEP[0]} {SWEEP[-1]} 0.1
let out_ua = 1e6 * i(vct)
{picks}
print {" ".join(names)}
.endc
.end
"""
    found = simulate(folder, deck, *names)
    return [found[name] * 1e-6 for name in names]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("i1, i2", STATES)
def test_output_against_width_ratio(tmp_path, corner, i1, i2):
    fixed, leg1, leg2 = units()
    hand = REFERENCE * (fixed + i1 * leg1 + i2 * leg2)
    found = currents(tmp_path, corner, i1, i2)
    print(f"{corner} I1={i1} I2={i2}: " + ", ".join(f"{value * 1e3:.3f} mA at {level} V"
                                                    for value, level in zip(found, LEVELS)))
    # compliance: within 5 % of the width ratio over CT from 0.6 to 0.8 V
    for value in found:
        assert abs(value / hand - 1) < 0.05
