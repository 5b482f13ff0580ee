# ----------------------------------------------------------------------
# bank.py   cap_bank Q and capacitance figures from bank.sp
# ----------------------------------------------------------------------

import argparse
import re
import sys

from chrtile.benches import ImpedanceRow, bench_log, impedance_row, report, tagged_rows

CODES = range(16)
BITS  = range(4)

# Lines that start with the tag must match LINE in full.
TAG  = re.compile(r"^\s*bank\s+code\b")
LINE = re.compile(r"^\s*bank\s+code\s+(\S+)\s+re_z\s+(\S+)\s+im_z\s+(\S+)"
                  r"\s+c_outp_ff\s+(\S+)\s+c_outn_ff\s+(\S+)\s*$")


class BankLogError(ValueError):
    pass


# ----------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------

def _row(line: str, number: int) -> ImpedanceRow:
    match = LINE.match(line)
    if not match:
        raise BankLogError(f"line {number} cannot be read: {line.strip()!r}")
    code_text, re_text, im_text, outp_text, outn_text = match.groups()
    if not code_text.isdigit() or int(code_text) not in CODES:
        raise BankLogError(f"line {number}: code {code_text!r} is not one of 0 to 15")

    code = int(code_text)
    return impedance_row(code, (re_text, im_text, outp_text, outn_text), number, BankLogError, f"of code {code}")


def read_log(path) -> dict[int, ImpedanceRow]:
    """Rows of the sixteen codes in a bank.sp log, by code."""
    rows = tagged_rows(path, TAG, _row, lambda row: row.key, lambda code: f"code {code}", BankLogError)
    missing = [code for code in CODES if code not in rows]
    if missing:
        raise BankLogError(f"{path} has no line for code {', '.join(map(str, missing))}")
    return rows


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def figures(rows: dict[int, ImpedanceRow]) -> dict[str, float]:
    """Figures of the bench by name, in print order."""
    # Code 0 is left out of the least Q, because no switch conducts there.
    worst = min((code for code in CODES if code > 0), key=lambda code: rows[code].q)
    found = {"q_bankcap": rows[worst].q, "q_worst_code": worst}
    for code in CODES:
        found[f"q_code_{code}"] = rows[code].q

    capacitance = [rows[code].c_node_ff for code in CODES]
    if not capacitance[0] > 0:
        raise BankLogError(f"node capacitance of code 0 is {capacitance[0]} fF, not positive")
    for code in CODES:
        found[f"c_node_ff_{code}"] = capacitance[code]
    found["c_off_ff"] = capacitance[0]
    found["c_ratio"]  = capacitance[15] / capacitance[0]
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

    log = bench_log("bank", args.log)
    if log is None:
        return 2
    return report("bank", lambda: figures(read_log(log)),
                  BankLogError, _number)


if __name__ == "__main__":
    sys.exit(main())
