# ----------------------------------------------------------------------
# mirror.py   tail_mirror current figures from mirror.sp
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass

from chrtile.benches import bench_log, finite, report, tagged_rows
from chrtile.legs import TABLE, LegTableError, check_applied, read_table
from chrtile.netlist import SCHEMATICS, SchematicError, read_subcircuit

CODES     = range(16)
STATES    = ((0, 0), (1, 0), (0, 1), (1, 1))
LEVELS    = {"0v5": 0.5, "0v6": 0.6, "0v7": 0.7, "0v8": 0.8, "0v9": 0.9}   # CT in V
NOMINAL   = 2            # CT at 0.7 V
SPAN      = (1, 3)       # compliance from CT at 0.6 V to 0.8 V
SAME      = 1e-3         # largest relative step of a code's current from its state's
SCHEMATIC = SCHEMATICS / "tail_mirror.spice"

# reference diode, fixed leg, legs of I1 and I2
DIODE, FIXED, LEG1, LEG2 = "XMD", "XM0", "XM1", "XM2"

# Lines that start with the tag must match LINE in full.
TAG  = re.compile(r"^\s*mirror\s+code\b")
LINE = re.compile(r"^\s*mirror\s+code\s+(\S+)\s+vdd_v\s+(\S+)\s+i1_v\s+(\S+)\s+i2_v\s+(\S+)"
                  r"\s+ref_ua\s+(\S+)\s+ct0v5_ua\s+(\S+)\s+ct0v6_ua\s+(\S+)\s+ct0v7_ua\s+(\S+)"
                  r"\s+ct0v8_ua\s+(\S+)\s+ct0v9_ua\s+(\S+)\s*$")


class MirrorLogError(ValueError):
    pass


@dataclass
class Row:
    code:   int
    vdd_v:  float
    i1_v:   float
    i2_v:   float
    ref_ua: float
    out_ua: tuple     # into CT at 0.5, 0.6, 0.7, 0.8 and 0.9 V


# ----------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------

def _row(line: str, number: int) -> Row:
    match = LINE.match(line)
    if not match:
        raise MirrorLogError(f"line {number} cannot be read: {line.strip()!r}")
    code_text, *fields = match.groups()
    if not code_text.isdigit() or int(code_text) not in CODES:
        raise MirrorLogError(f"line {number}: code {code_text!r} is not one of 0 to 15")
    names = ["vdd_v", "i1_v", "i2_v", "ref_ua"] + [f"ct{level}_ua" for level in LEVELS]
    values = [finite(text, name, number, MirrorLogError) for text, name in zip(fields, names)]

    # every ratio below divides by these
    for name, value in zip(names[3:], values[3:]):
        if not value > 0:
            raise MirrorLogError(f"line {number}: {name} of code {code_text} is {value} uA, not positive")
    return Row(int(code_text), *values[:4], tuple(values[4:]))


def read_log(path) -> dict[int, Row]:
    """Rows of the sixteen codes in a mirror.sp log, by code."""
    rows = tagged_rows(path, TAG, _row, lambda row: row.code, lambda code: f"code {code}", MirrorLogError)
    if not rows:
        raise MirrorLogError(f"{path} holds no 'mirror code' line")
    missing = [code for code in CODES if code not in rows]
    if missing:
        raise MirrorLogError(f"{path} has no line for code {', '.join(map(str, missing))}")
    return rows


# ----------------------------------------------------------------------
# Leg sizes and the table
# ----------------------------------------------------------------------

def units(path=SCHEMATIC) -> tuple[float, float, float]:
    """W/L of the fixed leg and of the legs of I1 and I2, in reference diodes."""
    _, devices = read_subcircuit("tail_mirror", path)
    size = {}
    for name in (DIODE, FIXED, LEG1, LEG2):
        if name not in devices:
            raise SchematicError(f"{path}: tail_mirror has no device {name}")
        device = devices[name]
        size[name] = device.width * device.multiplier / device.length
        if not (math.isfinite(size[name]) and size[name] > 0):
            raise SchematicError(f"{path}: device {name} has no positive size")
    return tuple(size[name] / size[DIODE] for name in (FIXED, LEG1, LEG2))


def state_codes(table: dict[int, tuple[int, int]]) -> dict[tuple[int, int], int]:
    """First code of the table that gives each I1 and I2 state."""
    found = {}
    for code in sorted(table):
        found.setdefault(tuple(table[code]), code)
    missing = [state for state in STATES if state not in found]
    if missing:
        raise LegTableError("the leg table gives no code for "
                            + ", ".join(f"I1 = {i1}, I2 = {i2}" for i1, i2 in missing))
    return found


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def figures(rows: dict[int, Row], table: dict[int, tuple[int, int]],
            legs: tuple[float, float, float]) -> dict[str, float]:
    """Figures of the bench by name, in print order."""
    codes = state_codes(table)
    check_applied({code: (row.i1_v, row.i2_v) for code, row in rows.items()}, rows[0].vdd_v, table)

    for code in CODES:
        state = tuple(table[code])
        first = codes[state]
        for index, level in enumerate(LEVELS):
            value, reference = rows[code].out_ua[index], rows[first].out_ua[index]
            step = value / reference - 1
            if abs(step) > SAME:
                raise MirrorLogError(f"code {code} gives {value:.6g} uA at CT {LEVELS[level]:g} V, "
                                     f"{100 * step:+.4f} % from the {reference:.6g} uA of code {first} "
                                     f"with the same I1 = {state[0]}, I2 = {state[1]}")

    found = {}
    for i1, i2 in STATES:
        for index, level in enumerate(LEVELS):
            found[f"i_s{i1}{i2}_ct{level}_ua"] = rows[codes[i1, i2]].out_ua[index]
    for code in CODES:
        found[f"i_code{code}_ua"] = rows[code].out_ua[NOMINAL]

    fixed, leg1, leg2 = legs
    compliance, ratio_error = [], {level: [] for level in LEVELS}
    for i1, i2 in STATES:
        row = rows[codes[i1, i2]]
        compliance.append(abs(row.out_ua[SPAN[1]] / row.out_ua[SPAN[0]] - 1))
        ratio = fixed + i1 * leg1 + i2 * leg2
        for index, level in enumerate(LEVELS):
            ratio_error[level].append(abs(row.out_ua[index] / (ratio * row.ref_ua) - 1))
    found["compliance_pct"]  = 100 * max(compliance)
    found["ratio_error_pct"] = 100 * max(ratio_error[list(LEVELS)[NOMINAL]])
    # the worst state at each CT level, for the levels that the core reaches
    for level in LEVELS:
        found[f"ratio_error_ct{level}_pct"] = 100 * max(ratio_error[level])
    return found


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.benches.mirror",
                                     description="Figures of the tail_mirror bench from its ngspice log.")
    parser.add_argument("log", nargs="?", help="bench log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--table", default=TABLE, help="I1 and I2 table (default: benches/legs.spice)")
    parser.add_argument("--schematic", default=SCHEMATIC,
                        help="leg sizes (default: schematics/tail_mirror.spice)")
    args = parser.parse_args(argv)

    log = bench_log("mirror", args.log)
    if log is None:
        return 2
    return report("mirror", lambda: figures(read_log(log), read_table(args.table), units(args.schematic)),
                  (MirrorLogError, LegTableError, SchematicError))


if __name__ == "__main__":
    sys.exit(main())
