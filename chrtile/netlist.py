# ----------------------------------------------------------------------
# netlist.py   device sizes read from hand-written schematics
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from spicelib import SpiceEditor

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "schematics"

# models drawn by chrtile, besides the sg13_ transistors
PASSIVES = ("cap_cmim", "rppd")


class SchematicError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: list[str]
    width: float
    length: float
    fingers: int
    multiplier: int


def _micron(value) -> float:
    text = str(value).strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def read_subcircuit(cell: str, path: Path = None) -> tuple[list[str], dict[str, Device]]:
    """Ports and drawn devices of one subcircuit, sizes in um."""
    path = Path(path) if path else SCHEMATICS / f"{cell}.spice"
    if not path.is_file():
        raise SchematicError(f"no schematic {path}")
    try:
        editor = SpiceEditor(str(path))
        circuit = editor.get_subcircuit_named(cell)
    except Exception as error:
        raise SchematicError(f"cannot read {cell} from {path}: {error}") from None
    if circuit is None:
        raise SchematicError(f"{path} holds no subcircuit {cell}")

    ports = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
    devices = {}
    for name in circuit.get_components():
        parameters = circuit.get_component_parameters(name)
        model = str(parameters.get("Value", ""))
        if not (model.startswith("sg13_") or model in PASSIVES):
            continue
        try:
            devices[name] = Device(
                name=name,
                model=model,
                nets=list(circuit.get_component_nodes(name)),
                width=_micron(parameters["w"]),
                length=_micron(parameters["l"]),
                fingers=int(parameters.get("ng", 1)),
                multiplier=int(parameters.get("m", 1)),
            )
        except (KeyError, ValueError) as error:
            raise SchematicError(f"{cell}: device {name} has no readable size ({error})") from None
    return ports, devices


def logical_lines(text: str, title: bool = False) -> list[tuple[int, str]]:
    """(first line number, line) with '+' continuations joined and comments dropped.

    With title, the first line is the deck's title, as ngspice reads it, and is skipped.
    """
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if title and number == 1:
            continue
        line = re.split(r";|\s\$|//", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def instance_words(path: Path, cell: str) -> dict[str, list[str]]:
    """Words of every X instance line inside one subcircuit of a schematic, by instance name."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"no schematic {path}")
    found, inside = {}, False
    for _, line in logical_lines(path.read_text(), title=True):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            found[words[0]] = words[1:]
    return found
