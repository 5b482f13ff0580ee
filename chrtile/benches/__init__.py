# ----------------------------------------------------------------------
# __init__.py   post scripts of the sign-off benches
# ----------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path


def finite(text: str, name: str, number: int, error: type) -> float:
    """A number read from line `number` of a log; error is raised on anything else."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"line {number}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"line {number}: {name} is {text}")
    return value


def bench_log(bench: str, given) -> Path:
    """The log named on the command line, or run.log in $SIGNOFF_DIR; None when neither is there."""
    if given is not None:
        return Path(given)
    if not os.environ.get("SIGNOFF_DIR"):
        print(f"{bench}: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return None
    return Path(os.environ["SIGNOFF_DIR"]) / "run.log"


def least(values: dict, error: type, what: str) -> tuple:
    """Key with the least value; the first of equal ones in the given order."""
    if not values:
        raise error(f"no {what} to judge")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def report(bench: str, compute, errors, number=lambda value: format(value, ".12g")) -> int:
    """Prints the figures that compute() returns as 'name = value', or the refusal and 1."""
    try:
        found = compute()
    except errors as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {number(value)}")
    return 0


def tagged_rows(path, tag, parse, key, name, error: type) -> dict:
    """Rows that parse(line, number) makes of the log lines matching tag, by key(row).

    A missing log or a key seen twice raises error; name(key) words the key in messages.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"no bench log {path}")
    rows, first = {}, {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not tag.match(line):
            continue
        row = parse(line, number)
        found = key(row)
        if found in rows:
            raise error(f"line {number}: {name(found)} appears twice (first on line {first[found]})")
        rows[found], first[found] = row, number
    return rows


# ----------------------------------------------------------------------
# Differential impedance rows of the bank benches
# ----------------------------------------------------------------------

@dataclass
class ImpedanceRow:
    key:       object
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


def impedance_row(key, texts, number: int, error: type, where: str) -> ImpedanceRow:
    """Row of Re(Z), Im(Z) and the two node capacitances read from line `number`; Re(Z) must be positive."""
    names = ("re_z", "im_z", "c_outp_ff", "c_outn_ff")
    row = ImpedanceRow(key, *(finite(text, name, number, error) for text, name in zip(texts, names)))
    if not row.re_z > 0:
        raise error(f"line {number}: Re(Z) {where} is {row.re_z} ohm, not positive")
    return row
