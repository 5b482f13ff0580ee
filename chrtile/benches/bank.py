# ----------------------------------------------------------------------
# bank.py   cap_bank Q and capacitance figures from bank.sp
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CODES = range(16)
BITS  = range(4)

# Lines that start with the tag must match LINE in full.
TAG  = re.compile(r"^\s*bank\s+code\b")
LINE = re.compile(r"^\s*bank\s+code\s+(\S+)\s+re_z\s+(\S+)\s+im_z\s+(\S+)"
                  r"\s+c_outp_ff\s+(\S+)\s+c_outn_ff\s+(\S+)\s*$")


class BankLogError(ValueError):
    pass


@dataclass
class Row:
    code:      int
    re_z:      float
    im_z:      float
    c_outp_ff: float
    c_outn_ff: float

    @property
    def q(self) -> float:
        return -self.im_z / self.re_z

    @property
    def c_node_ff(self) -> float:
        return (self.c_outp_ff + self.c_outn_ff) / 2


# ----------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------

def _finite(text: str, name: str, number: int) -> float:
    try:
        value = float(text)
    except ValueError:
        raise BankLogError(f"line {number}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BankLogError(f"line {number}: {name} is {text}")
    return value


def _row(line: str, number: int) -> Row:
    match = LINE.match(line)
    if not match:
        raise BankLogError(f"line {number} cannot be read: {line.strip()!r}")
    code_text, re_text, im_text, outp_text, outn_text = match.groups()
    if not code_text.isdigit() or int(code_text) not in CODES:
        raise BankLogError(f"line {number}: code {code_text!r} is not one of 0 to 15")

    row = Row(int(code_text),
              _finite(re_text, "re_z", number),
              _finite(im_text, "im_z", number),
              _finite(outp_text, "c_outp_ff", number),
              _finite(outn_text, "c_outn_ff", number))
    if not row.re_z > 0:
        raise BankLogError(f"line {number}: Re(Z) of code {row.code} is {row.re_z} ohm, not positive")
    return row


def read_log(path) -> dict[int, Row]:
    """Rows of the sixteen codes in a bank.sp log, by code."""
    path = Path(path)
    if not path.is_file():
        raise BankLogError(f"no bench log {path}")

    rows = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not TAG.match(line):
            continue
        row = _row(line, number)
        if row.code in rows:
            raise BankLogError(f"line {number}: code {row.code} appears twice")
        rows[row.code] = row

    missing = [code for code in CODES if code not in rows]
    if missing:
        raise BankLogError(f"{path} has no line for code {', '.join(map(str, missing))}")
    return rows


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def figures(rows: dict[int, Row]) -> dict[str, float]:
    """Figures of the bench by name, in print order."""
    # Code 0 is left out of the least Q, because no switch conducts there.
    worst = min((code for code in CODES if code > 0), key=lambda code: rows[code].q)
    found = {"q_bankcap": rows[worst].q, "q_worst_code": worst}
    for code in CODES:
        found[f"q_code_{code}"] = rows[code].q

    capacitance = [rows[code].c_node_ff for code in CODES]
    for code in CODES:
        found[f"c_node_ff_{code}"] = capacitance[code]
    found["c_off_ff"] = capacitance[0]
    for bit in BITS:
        found[f"c_bit_ff_{bit}"] = capacitance[2 ** bit] - capacitance[0]

    steps = [capacitance[code + 1] - capacitance[code] for code in CODES[:-1]]
    found["c_least_step_ff"]    = min(steps)
    found["c_greatest_step_ff"] = max(steps)
    found["c_node_mismatch_ff"] = max(abs(rows[code].c_outp_ff - rows[code].c_outn_ff) for code in CODES)
    return found


def _number(value) -> str:
    # Twelve digits keep a Q just under its bound from rounding up onto it.
    return str(value) if isinstance(value, int) else format(value, ".12g")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.benches.bank",
                                     description="Figures of the cap_bank bench from its ngspice log.")
    parser.add_argument("log", nargs="?", help="bench log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    log = args.log
    if log is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("bank: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"

    try:
        found = figures(read_log(log))
    except BankLogError as error:
        print(f"bank: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {_number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
