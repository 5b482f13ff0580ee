# ----------------------------------------------------------------------
# legs.py   the I1 and I2 table by code, and the benches that set them
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

from chrtile.netlist import logical_lines

ROOT       = Path(__file__).resolve().parent.parent
TABLE      = ROOT / "benches" / "legs.spice"
SCHEMATICS = ROOT / "schematics"

CODES     = range(16)
LEGS      = ("i1", "i2")
CELLS     = ("vco_core", "vco_core_c", "tail_mirror")
TOLERANCE = 1e-3   # V, applied leg voltage against vdd * state
GROUND    = ("0", "gnd")

ROW    = re.compile(r"\.param\s+leg_i1_code(\d+)\s*=\s*(\S+)\s+leg_i2_code(\d+)\s*=\s*(\S+)")
FUNC   = re.compile(r"\.func\s+(\w+)\s*\(\s*(\w+)\s*\)\s*=?\s*\{(.*)\}")
ARM    = re.compile(r"\s*(\w+)\s*==\s*(\d+)\s*\?\s*(\w+)\s*:")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?")
PARAM  = re.compile(r"leg_i\d+_code\d+")
# sources, whose first two nodes are the nodes they drive
SOURCES = "vibefgh"


# Bit and leg sources of the .param code, for the decks that chrtile writes itself
CODE_SOURCES = """vb0    b0    0     dc {vdd * (code - 2 * floor(code / 2))}
vb1    b1    0     dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb2    b2    0     dc {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vb3    b3    0     dc {vdd * floor(code / 8)}
vi1    i1    0     dc {vdd * leg_i1(code)}
vi2    i2    0     dc {vdd * leg_i2(code)}
"""


class LegTableError(ValueError):
    pass


# ----------------------------------------------------------------------
# SPICE lines
# ----------------------------------------------------------------------

def _where(number: int, line: str) -> str:
    line = line.strip()
    if len(line) > 100:
        line = line[:97] + "..."
    return f"line {number}: {line!r}"


# ----------------------------------------------------------------------
# The table
# ----------------------------------------------------------------------

def _state(text: str, name: str, where: str) -> int:
    if not NUMBER.fullmatch(text):
        raise LegTableError(f"{where}: {name} = {text!r} is not a number")
    value = float(text)
    if value not in (0.0, 1.0):
        raise LegTableError(f"{where}: {name} = {text} is not 0 or 1")
    return int(value)


def _check_func(name: str, argument: str, body: str, where: str) -> None:
    """The .func body must pick NAME_code0 .. NAME_code15, each for its own code, in order."""
    wanted = [f"{name}_code{code}" for code in CODES]
    found = PARAM.findall(body)
    if found != wanted:
        missing = [param for param in wanted if param not in found]
        repeated = sorted({param for param in found if found.count(param) > 1})
        foreign = [param for param in found if param not in wanted]
        details = []
        if missing:
            details.append(f"does not reference {', '.join(missing)}")
        if repeated:
            details.append(f"references {', '.join(repeated)} more than once")
        if foreign:
            details.append(f"references {', '.join(foreign)}, which are not its rows")
        if not details:
            details.append(f"references its rows out of order: {', '.join(found)}")
        raise LegTableError(f"{where}: .func {name} {'; '.join(details)}")

    position, arms = 0, []
    while match := ARM.match(body, position):
        arms.append(match.groups())
        position = match.end()
    fallback = body[position:].strip()
    for code, (variable, value, param) in zip(CODES, arms):
        if variable != argument or value != str(code) or param != f"{name}_code{code}":
            raise LegTableError(f"{where}: .func {name} picks {param} for {variable} == {value}, "
                                f"not {name}_code{code} for {argument} == {code}")
    if len(arms) != len(CODES) or not NUMBER.fullmatch(fallback):
        raise LegTableError(f"{where}: .func {name} is not the chain "
                            f"'{argument} == K ? {name}_codeK : ...' over codes 0 to 15 "
                            f"ending in a number")


def read_table(path=TABLE) -> dict[int, tuple[int, int]]:
    """(I1, I2) state, 0 or 1, of every code 0..15 in benches/legs.spice."""
    path = Path(path)
    if not path.is_file():
        raise LegTableError(f"no leg table {path}")

    rows, funcs = {}, {}
    for number, line in logical_lines(path.read_text()):
        where = f"{path} {_where(number, line)}"
        text = line.lower()
        keyword = text.split()[0]
        if keyword == ".param":
            match = ROW.fullmatch(text)
            if not match:
                raise LegTableError(f"{where}: not a row '.param leg_i1_codeK = X   leg_i2_codeK = Y'")
            code_1, value_1, code_2, value_2 = match.groups()
            if code_1 != code_2:
                raise LegTableError(f"{where}: leg_i1_code{code_1} and leg_i2_code{code_2} on one row")
            if code_1 != str(int(code_1)) or int(code_1) not in CODES:
                raise LegTableError(f"{where}: code {code_1} is not one of 0 to 15")
            code = int(code_1)
            if code in rows:
                raise LegTableError(f"{where}: code {code} repeated (first on line {rows[code][0]})")
            rows[code] = (number, _state(value_1, f"leg_i1_code{code}", where),
                          _state(value_2, f"leg_i2_code{code}", where))
        elif keyword == ".func":
            match = FUNC.fullmatch(text)
            if not match or match[1] not in ("leg_i1", "leg_i2"):
                raise LegTableError(f"{where}: not a .func leg_i1(code) or leg_i2(code)")
            name, argument, body = match.groups()
            if name in funcs:
                raise LegTableError(f"{where}: .func {name} repeated (first on line {funcs[name]})")
            _check_func(name, argument, body, where)
            funcs[name] = number
        else:
            # the file is included in every bench deck, so it holds nothing else
            raise LegTableError(f"{where}: neither a table row nor a leg .func")

    missing = [str(code) for code in CODES if code not in rows]
    if missing:
        raise LegTableError(f"{path}: no row for code {', '.join(missing)}")
    for name in ("leg_i1", "leg_i2"):
        if name not in funcs:
            raise LegTableError(f"{path}: no .func {name}(code)")
    return {code: (rows[code][1], rows[code][2]) for code in CODES}


# ----------------------------------------------------------------------
# Bench decks
# ----------------------------------------------------------------------

def subcircuit_ports(cell: str, schematics=SCHEMATICS) -> list[str]:
    """Ports of cell, in order, from the .subckt line of schematics/CELL.spice."""
    path = Path(schematics) / f"{cell}.spice"
    if not path.is_file():
        raise LegTableError(f"no schematic {path}")
    found = None
    for number, line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            if found is not None:
                raise LegTableError(f"{path} defines {cell} twice")
            found = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
    if found is None:
        raise LegTableError(f"{path} holds no subcircuit {cell}")
    for leg in LEGS:
        if found.count(leg) != 1:
            raise LegTableError(f"{path}: {cell} has {found.count(leg)} ports {leg.upper()}, not one")
    return found


def _words(line: str) -> list[str]:
    """Lower-case words of an element line, 'name = value' closed up to 'name=value'."""
    return re.sub(r"\s*=\s*", "=", line.lower()).split()


def _instance(words: list[str]) -> tuple[list[str], str]:
    """Nodes and subcircuit of an X line."""
    if "params:" in words:
        words = words[:words.index("params:")]
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        return [], ""
    return names[:-1], names[-1]


def instances(text: str) -> list[tuple[int, str, str]]:
    """(line number, line, cell) of every vco_core, vco_core_c or tail_mirror instance of a deck."""
    found, control = [], False
    for number, line in logical_lines(text, title=True):
        words = _words(line)
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif not control and words[0].startswith("x"):
            _, cell = _instance(words)
            if cell in CELLS:
                found.append((number, line, cell))
    return found


def _value(words: list[str]) -> str:
    return "".join(words[3:])


def check_deck(text: str, schematics=SCHEMATICS) -> None:
    """Refuses a deck whose I1 or I2 of vco_core, vco_core_c or tail_mirror is not set by the leg table.

    The first line of text is the deck's title, as ngspice reads it.
    """
    elements, control_lines, definitions = [], [], []
    control, subcircuit = False, None
    for number, line in logical_lines(text, title=True):
        words = _words(line)
        keyword = words[0]
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            control_lines.append((number, line, words))
        elif keyword == ".subckt":
            subcircuit = (words[1] if len(words) > 1 else "?",
                          [word for word in words[2:] if "=" not in word and word != "params:"])
        elif keyword == ".ends":
            subcircuit = None
        elif keyword.startswith("."):
            definitions.append((number, line, words))
        else:
            elements.append((number, line, words, subcircuit))

    # I1 and I2 nodes of every instance, from the port order of its schematic
    wanted, ports = {}, {}
    for number, line, words, subcircuit in elements:
        if not _is_instance(words):
            continue
        nodes, cell = _instance(words)
        if cell not in CELLS:
            continue
        if cell not in ports:
            ports[cell] = subcircuit_ports(cell, schematics)
        if len(nodes) != len(ports[cell]):
            raise LegTableError(f"bench {_where(number, line)}: {len(nodes)} nodes for the "
                                f"{len(ports[cell])} ports of {cell}")
        if subcircuit is not None:
            # inside a definition written into the deck (vco_core's own X4, say), the
            # legs must be ports of that definition, set where it is instantiated
            name, outer = subcircuit
            for leg in LEGS:
                if nodes[ports[cell].index(leg)] not in outer:
                    raise LegTableError(f"bench {_where(number, line)}: {leg.upper()} of {cell} inside "
                                        f".subckt {name} is not one of its ports, so no bench sets it")
            continue
        for leg in LEGS:
            node = nodes[ports[cell].index(leg)]
            if node in GROUND:
                raise LegTableError(f"bench {_where(number, line)}: {leg.upper()} of {cell} is on ground")
            if _ports_on(cell, nodes, node, ports) != {leg}:
                others = sorted(_ports_on(cell, nodes, node, ports) - {leg})
                raise LegTableError(f"bench {_where(number, line)}: node {node} of {leg.upper()} is "
                                    f"also on {', '.join(port.upper() for port in others)}")
            if node in wanted and wanted[node][0] != leg:
                raise LegTableError(f"bench {_where(number, line)}: node {node} is {leg.upper()} here and "
                                    f"{wanted[node][0].upper()} on line {wanted[node][1]}")
            wanted.setdefault(node, (leg, number, line))
    if not wanted:
        return

    # no bench sets the table's own names
    for number, line, words in definitions:
        if words[0] in (".param", ".func") and re.search(r"\bleg_i\d+", line.lower()):
            raise LegTableError(f"bench {_where(number, line)}: the leg table is set in "
                                f"benches/legs.spice only")
    for number, line, words in control_lines:
        if words[0] == "alterparam" and re.search(r"\bleg_i\d+", line.lower()):
            raise LegTableError(f"bench {_where(number, line)}: alters the leg table")

    for node, (leg, at, instance_line) in wanted.items():
        drivers = []
        for number, line, words, subcircuit in elements:
            if subcircuit is not None or (number, line) == (at, instance_line):
                continue
            if words[0][0] in SOURCES and node in words[1:3]:
                drivers.append((number, line, words))
            elif _is_instance(words):
                nodes, cell = _instance(words)
                if node in nodes and not (cell in CELLS and _ports_on(cell, nodes, node, ports) == {leg}):
                    raise LegTableError(f"bench {_where(number, line)}: {cell} also connects to the "
                                        f"{leg.upper()} node {node}, so it may drive it")
        instance = f"{leg.upper()} node {node} of bench {_where(at, instance_line)}"
        if not drivers:
            raise LegTableError(f"no source drives the {instance}")
        if len(drivers) > 1:
            raise LegTableError(f"a second source on the {instance}: "
                                + "; ".join(f"bench {_where(number, line)}" for number, line, _ in drivers))
        number, line, words = drivers[0]
        value = _value(words)
        if not (words[0][0] == "v" and len(words) > 3 and words[1] == node and words[2] in GROUND
                and value in (f"{{vdd*leg_{leg}(code)}}", f"dc{{vdd*leg_{leg}(code)}}")):
            raise LegTableError(f"bench {_where(number, line)}: the {instance} must be set by "
                                f"'v... {node} 0 dc {{vdd * leg_{leg}(code)}}'")
        for control_number, control_line, control_words in control_lines:
            if control_words[0] in ("alter", "altermod") and \
                    words[0] in re.split(r"[\s=@\[\]]+", control_line.lower()):
                raise LegTableError(f"bench {_where(control_number, control_line)}: alters {words[0]}, "
                                    f"the source of the {instance}")


def _is_instance(words: list[str]) -> bool:
    return words[0].startswith("x")


def _ports_on(cell: str, nodes: list[str], node: str, ports: dict) -> set[str]:
    """Ports of a vco_core, vco_core_c or tail_mirror instance that sit on node."""
    return {port for port, name in zip(ports[cell], nodes) if name == node}


# ----------------------------------------------------------------------
# Applied voltages
# ----------------------------------------------------------------------

def check_applied(pairs: dict[int, tuple[float, float]], vdd: float, table=None) -> None:
    """Refuses the I1 and I2 voltages a bench applied unless each is vdd * state within 1 mV."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise LegTableError(f"vdd {vdd!r} must be positive and finite")
    table = read_table() if table is None else table

    problems = []
    for code in sorted(table):
        if code not in pairs:
            problems.append(f"code {code}: no I1 and I2 applied")
            continue
        try:
            applied = [float(value) for value in pairs[code]]
        except (TypeError, ValueError):
            problems.append(f"code {code}: {pairs[code]!r} is not two voltages")
            continue
        if len(applied) != len(LEGS):
            problems.append(f"code {code}: {pairs[code]!r} is not two voltages")
            continue
        for leg, volts, state in zip(LEGS, applied, table[code]):
            if not (math.isfinite(volts) and abs(volts - vdd * state) <= TOLERANCE):
                problems.append(f"code {code}: {leg.upper()} at {volts:.6g} V, the table's "
                                f"{state} wants {vdd * state:.6g} V")
    for code in sorted(set(pairs) - set(table), key=str):
        problems.append(f"code {code}: not in the table")
    if problems:
        raise LegTableError("applied legs differ from the table:\n  " + "\n  ".join(problems))
