# ----------------------------------------------------------------------
# bank.py   switched bank Q by equation 2 and unit switch Ron
# ----------------------------------------------------------------------

import math
import numbers
import re
import tempfile
from pathlib import Path

from spicelib import SpiceEditor

from chrtile.draw.mim import cmim_capacitance
from chrtile.netlist import SCHEMATICS, SchematicError, _micron, read_subcircuit
from chrtile.spice import models, run_ngspice

CELL   = "cap_bank_unit"
SWITCH = "XS"
UNIT   = "XCP"

GATE_V  = 1.2
SWEEP_V = 10e-3

# corner -> section of cornerMOSlv.lib
MOS_CORNERS = {
    "typical": "mos_tt",
    "slow":    "mos_ss",
    "fast":    "mos_ff",
}

RON = re.compile(r"^\s*ron_ohm\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class SizingError(ValueError):
    pass


# ----------------------------------------------------------------------
# Equation 2
# ----------------------------------------------------------------------

def q_branch(frequency: float, ron: float, c_series: float) -> float:
    """Q of a switch of on-resistance ron (ohm) in series with c_series (F) at frequency (Hz)."""
    # The reference paper prints 2 pi f Ron Cu, which is 1/Q of the branch.
    for name, value in (("frequency", frequency), ("ron", ron), ("c_series", c_series)):
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
            raise SizingError(f"q_branch: {name} {value!r} must be positive and finite")
    return 1 / (2 * math.pi * frequency * ron * c_series)


# ----------------------------------------------------------------------
# Unit devices of the schematic
# ----------------------------------------------------------------------

def unit_switch(path=None):
    """The switch of one bank unit as a chrtile.netlist.Device, sizes in um."""
    _, devices = read_subcircuit(CELL, path)
    if SWITCH not in devices:
        raise SchematicError(f"{CELL} has no switch {SWITCH}")
    switch = devices[SWITCH]
    if switch.model != "sg13_lv_nmos" or switch.multiplier != 1:
        raise SchematicError(f"{CELL} {SWITCH} is {switch.model} m={switch.multiplier}, "
                             f"not one sg13_lv_nmos")
    return switch


def unit_size(path=None) -> tuple[float, float]:
    """Width and length (um) of the OUTP-side cap_cmim of one bank unit."""
    path = Path(path) if path else SCHEMATICS / f"{CELL}.spice"
    if not path.is_file():
        raise SchematicError(f"no schematic {path}")
    try:
        circuit = SpiceEditor(str(path)).get_subcircuit_named(CELL)
        parameters = circuit.get_component_parameters(UNIT)
    except Exception as error:
        raise SchematicError(f"cannot read {UNIT} of {CELL} from {path}: {error}") from None

    if str(parameters.get("Value")) != "cap_cmim" or int(parameters.get("m", 1)) != 1:
        raise SchematicError(f"{CELL} {UNIT} is not one cap_cmim")
    try:
        return _micron(parameters["w"]), _micron(parameters["l"])
    except (KeyError, ValueError) as error:
        raise SchematicError(f"{CELL} {UNIT} has no readable size ({error})") from None


def unit_capacitance(corner: str = "typical", path=None) -> float:
    """Model capacitance (F) of one cap_cmim of a bank unit."""
    width, length = unit_size(path)
    return cmim_capacitance(width, length, corner)


# ----------------------------------------------------------------------
# Switch on-resistance by DC sweep
# ----------------------------------------------------------------------

def _run_ngspice(folder: Path, deck: str) -> str:
    code, text = run_ngspice(folder, deck, "ron.sp")
    if code != 0:
        raise SizingError(f"ngspice failed on the unit switch sweep:\n{text}")
    return text


def switch_ron(corner: str = "typical", path=None, folder=None) -> float:
    """On-resistance (ohm) of a unit's switch at Vgs = 1.2 V and Vds = 0, from a DC sweep."""
    if corner not in MOS_CORNERS:
        raise SizingError(f"no corner named {corner!r}; corners: {', '.join(MOS_CORNERS)}")
    switch = unit_switch(path)

    # The drain goes +-10 mV about 0, so the slope is taken where the
    # switch sits in the bank, with source and drain at the same level.
    deck = "\n".join([
        "* unit switch on-resistance",
        f".lib {models() / 'cornerMOSlv.lib'} {MOS_CORNERS[corner]}",
        ".temp 27",
        f"xs  drain gate 0 0 sg13_lv_nmos w={switch.width}u l={switch.length}u ng={switch.fingers} m=1",
        f"vg  gate  0 dc {GATE_V}",
        "vd  drain 0 dc 0",
        ".control",
        f"dc vd {-SWEEP_V} {SWEEP_V} {SWEEP_V / 10}",
        "let id = -i(vd)",
        f"let ron_ohm = {2 * SWEEP_V} / (id[length(id) - 1] - id[0])",
        "print ron_ohm",
        ".endc",
        ".end",
    ]) + "\n"

    if folder is None:
        with tempfile.TemporaryDirectory(prefix="ron_") as scratch:
            text = _run_ngspice(Path(scratch), deck)
    else:
        text = _run_ngspice(Path(folder), deck)

    match = RON.search(text)
    if not match:
        raise SizingError(f"no ron_ohm in the ngspice output:\n{text}")
    ron = float(match[1])
    if not (math.isfinite(ron) and ron > 0):
        raise SizingError(f"unit switch on-resistance {ron} ohm is not positive")
    return ron
