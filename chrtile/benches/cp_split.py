# ----------------------------------------------------------------------
# cp_split.py   parts of Cp in an extracted cap_bank_unit
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from chrtile.benches import report
from chrtile.draw.canvas import DrawError
from chrtile.draw.mim import cmim_capacitance
from chrtile.netlist import _micron, logical_lines
from chrtile.spice import SpiceError, models, simulate

CELL      = "cap_bank_unit"
PORTS     = ("OUTP", "OUTN", "G", "NB", "VSS")
PARTNER   = {"sp": "sn", "sn": "sp"}
BIAS_V    = 1.2
FREQUENCY = "30g"

# corner -> sections of cornerMOSlv.lib and cornerRES.lib
CORNERS = {
    "typical": ("mos_tt", "res_typ"),
    "slow":    ("mos_ss", "res_wcs"),
    "fast":    ("mos_ff", "res_bcs"),
}

# ports of the device run, by the cell's port name
TIES = {"OUTP": "0", "OUTN": "0", "G": "g", "NB": "nb", "VSS": "0"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class CpSplitError(ValueError):
    pass


@dataclass
class Capacitor:
    name:   str
    nets:   tuple[str, str]
    farads: float


@dataclass
class Extraction:
    ports:      list[str]
    body:       list[str]                      # every line but the capacitors and MIMs
    capacitors: list[Capacitor]
    mims:       list[tuple[str, str, float]]   # plate nets, top first, and capacitance (F)
    nets:       dict[str, list[str]]           # pieces by base net


def base(net: str) -> str:
    """The net that a piece of an "rc" extraction belongs to, in lower case."""
    return net.split("__", 1)[0].lower()


# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------

def _farads(text: str, where: str) -> float:
    match = VALUE.match(text)
    if not match:
        raise CpSplitError(f"{where}: capacitance {text!r} is not a number")
    value = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
    if not (math.isfinite(value) and value > 0):
        raise CpSplitError(f"{where}: capacitance {text} is not positive")
    return value


def _mim(words: list[str], where: str, corner: str) -> tuple[str, str, float]:
    nets = [word for word in words[1:] if "=" not in word][:-1]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(nets) != 2:
        raise CpSplitError(f"{where}: cap_cmim has {len(nets)} nets, not 2")
    try:
        width, length = _micron(parameters["w"]), _micron(parameters["l"])
        count = int(parameters.get("m", 1))
        farads = count * cmim_capacitance(width, length, corner)
    except (KeyError, ValueError, DrawError) as error:
        raise CpSplitError(f"{where}: cap_cmim has no readable size ({error})") from None
    return nets[0], nets[1], farads


def read_extraction(path, corner: str = "typical") -> Extraction:
    """Devices, wires, capacitors and MIMs of an extracted flat cap_bank_unit."""
    path = Path(path)
    if not path.is_file():
        raise CpSplitError(f"no netlist {path}")

    ports, body, capacitors, mims, nets = None, [], [], [], {}
    for number, line in logical_lines(path.read_text(errors="replace")):
        where = f"{path.name} line {number}"
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or words[1].lower() != CELL:
                raise CpSplitError(f"{where}: subcircuit {' '.join(words[1:2])!r} is not {CELL}")
            ports = words[2:]
            if sorted(port.upper() for port in ports) != sorted(PORTS):
                raise CpSplitError(f"{where}: ports {' '.join(ports)} are not {' '.join(PORTS)}")
            continue
        if keyword.startswith("."):
            continue

        element = words[0][0].lower()
        positional = [word for word in words[1:] if "=" not in word]
        if element == "c":
            if len(words) != 4:
                raise CpSplitError(f"{where}: capacitor cannot be read: {line!r}")
            capacitors.append(Capacitor(words[0], (words[1], words[2]), _farads(words[3], where)))
        elif element == "x" and positional and positional[-1].lower() == "cap_cmim":
            mims.append(_mim(words, where, corner))
        else:
            body.append(" ".join(words))
        for net in positional[:-1] if element == "x" else positional[:2]:
            pieces = nets.setdefault(base(net), [])
            if net not in pieces:
                pieces.append(net)

    if ports is None:
        raise CpSplitError(f"{path} holds no .subckt {CELL}")
    missing = [node.upper() for node in PARTNER if node not in nets]
    if missing:
        raise CpSplitError(f"{path} has no net {' or '.join(missing)}")
    return Extraction(ports, body, capacitors, mims, nets)


# ----------------------------------------------------------------------
# Extracted capacitance
# ----------------------------------------------------------------------

def node_mims(extraction: Extraction, node: str) -> tuple[set[str], float]:
    """Far plate nets and summed capacitance (F) of the MIMs with a plate on node."""
    tops, farads = set(), 0.0
    for first, second, capacitance in extraction.mims:
        ends = {base(first), base(second)}
        if node not in ends:
            continue
        if ends == {node}:
            raise CpSplitError(f"a cap_cmim has both plates on {node.upper()}")
        tops |= ends - {node}
        farads += capacitance
    if not tops:
        raise CpSplitError(f"no cap_cmim sits on {node.upper()}")
    return tops, farads


def wiring(extraction: Extraction, node: str, tops: set[str]) -> tuple[float, float]:
    """Extracted capacitance (F) from node to other nets, and to its partner; its MIMs' far plates left out."""
    others = partner = 0.0
    for capacitor in extraction.capacitors:
        ends = [base(net) for net in capacitor.nets]
        if node not in ends:
            continue
        other = ends[1] if ends[0] == node else ends[0]
        if other == node or other in tops:
            continue
        if other == PARTNER[node]:
            partner += capacitor.farads
        else:
            others += capacitor.farads
    return others, partner


# ----------------------------------------------------------------------
# Device capacitance by .ac
# ----------------------------------------------------------------------

def _drive(extraction: Extraction, node: str) -> str:
    # Drive the piece that holds the node's MIM plate, where the tank current enters.
    # Another piece can sit behind a long wire of the rc network (Magic gave one of
    # 285 Ohm down to a bias resistor head), which shifts the phase of the reading.
    # figures() has already refused a node without a MIM.
    return next(net for first, second, _ in extraction.mims for net in (first, second) if base(net) == node)


def device_deck(extraction: Extraction, corner: str) -> str:
    mos, res = CORNERS[corner]
    drives = [_drive(extraction, node) for node in PARTNER]
    ties = [TIES[port.upper()] for port in extraction.ports]
    return "\n".join([
        f"* {CELL} device capacitance at SP and SN, switch off",
        f".lib {models() / 'cornerMOSlv.lib'} {mos}",
        f".lib {models() / 'cornerRES.lib'} {res}",
        ".temp 27",
        f".subckt {CELL}_devices {' '.join(extraction.ports)} {' '.join(drives)}",
        *extraction.body,
        f".ends {CELL}_devices",
        f"xdut {' '.join(ties)} sp sn {CELL}_devices",
        "vg  g  0 dc 0",
        f"vnb nb 0 dc {BIAS_V}",

        # SP and SN swing in antiphase, as in the tank, so a device capacitance
        # between them counts twice, as cp_ab does in the total.
        f"vsp sp 0 dc {BIAS_V} ac 0.5",
        f"vsn sn 0 dc {BIAS_V} ac 0.5 180",
        ".control",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let omega = 2 * pi * real(frequency)",
        "let cp_sp_ff = 1e15 * imag(-i(vsp) / v(sp)) / omega",
        "let cp_sn_ff = 1e15 * imag(-i(vsn) / v(sn)) / omega",
        "print cp_sp_ff cp_sn_ff",
        ".endc",
        ".end",
    ]) + "\n"


def device_capacitance(extraction: Extraction, corner: str) -> dict[str, float]:
    """Capacitance (F) at SP and SN of the devices alone, switch off."""
    with tempfile.TemporaryDirectory(prefix="cp_split_") as folder:
        found = simulate(folder, device_deck(extraction, corner), "cp_sp_ff", "cp_sn_ff")
    for node in PARTNER:
        if not found[f"cp_{node}_ff"] > 0:
            raise CpSplitError(f"device capacitance at {node.upper()} is {found[f'cp_{node}_ff']} fF, "
                               f"not positive")
    return {node: 1e-15 * found[f"cp_{node}_ff"] for node in PARTNER}


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def figures(path, corner: str = "typical") -> dict[str, float]:
    """Figures of the split by name, SP then SN."""
    if corner not in CORNERS:
        raise CpSplitError(f"no corner named {corner!r}; corners: {', '.join(CORNERS)}")
    extraction = read_extraction(path, corner)
    sides = {node: node_mims(extraction, node) for node in PARTNER}
    devices = device_capacitance(extraction, corner)

    found = {}
    for node, (tops, c_mim) in sides.items():
        others, partner = wiring(extraction, node, tops)
        total = devices[node] + others + 2 * partner
        found[f"cp_device_ff_{node}"] = 1e15 * devices[node]
        found[f"cp_vss_ff_{node}"]    = 1e15 * others
        found[f"cp_ab_ff_{node}"]     = 1e15 * partner
        found[f"cp_total_ff_{node}"]  = 1e15 * total
        found[f"ratio_hand_{node}"]   = 1 + c_mim / total
    return found


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.benches.cp_split",
                                     description=f"Parts of Cp at SP and SN of an extracted {CELL}.")
    parser.add_argument("netlist", help=f"flat extracted netlist, as build/extracted/{CELL}.spice")
    parser.add_argument("--corner", default="typical", choices=CORNERS)
    args = parser.parse_args(argv)
    return report("cp_split", lambda: figures(args.netlist, args.corner), (CpSplitError, SpiceError))


if __name__ == "__main__":
    sys.exit(main())
