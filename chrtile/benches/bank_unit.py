# ----------------------------------------------------------------------
# bank_unit.py   cap_bank_unit ratio and Q from bank_unit.sp
# ----------------------------------------------------------------------

import argparse
import re
import sys
from chrtile.benches import ImpedanceRow, bench_log, impedance_row, report, tagged_rows

STATES = ("on", "off")

# A tagged line that LINE does not match in full is refused.
TAG  = re.compile(r"^\s*bank_unit\s+state\b")
LINE = re.compile(r"^\s*bank_unit\s+state\s+(\S+)\s+re_z\s+(\S+)\s+im_z\s+(\S+)"
                  r"\s+c_outp_ff\s+(\S+)\s+c_outn_ff\s+(\S+)\s*$")


class UnitLogError(ValueError):
    pass


# ----------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------

def _row(line: str, number: int) -> ImpedanceRow:
    match = LINE.match(line)
    if not match:
        raise UnitLogError(f"line {number} cannot be read: {line.strip()!r}")
    state, re_text, im_text, outp_text, outn_text = match.groups()
    if state not in STATES:
        raise UnitLogError(f"line {number}: state {state!r} is neither on nor off")

    row = impedance_row(state, (re_text, im_text, outp_text, outn_text), number, UnitLogError,
                        f"with the switch {state}")
    if not row.c_node_ff > 0:
        raise UnitLogError(f"line {number}: node capacitance with the switch {state} is "
                           f"{row.c_node_ff} fF, not positive")
    return row


def read_log(path) -> dict[str, ImpedanceRow]:
    """Rows of the two switch states in a bank_unit.sp log, by state."""
    rows = tagged_rows(path, TAG, _row, lambda row: row.key, lambda state: f"state {state}", UnitLogError)
    missing = [state for state in STATES if state not in rows]
    if missing:
        raise UnitLogError(f"{path} has no line for state {', '.join(missing)}")
    return rows


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def figures(rows: dict[str, ImpedanceRow]) -> dict[str, float]:
    """Figures of the bench by name, in print order."""
    on, off = rows["on"], rows["off"]
    return {
        "c_on_ff":            on.c_node_ff,
        "c_off_ff":           off.c_node_ff,
        "unit_ratio":         on.c_node_ff / off.c_node_ff,
        "q_on":               on.q,
        "c_node_mismatch_ff": max(abs(row.c_outp_ff - row.c_outn_ff) for row in rows.values()),
    }


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.benches.bank_unit",
                                     description="Figures of the cap_bank_unit bench from its ngspice log.")
    parser.add_argument("log", nargs="?", help="bench log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    log = bench_log("bank_unit", args.log)
    if log is None:
        return 2
    return report("bank_unit", lambda: figures(read_log(log)), UnitLogError)


if __name__ == "__main__":
    sys.exit(main())
