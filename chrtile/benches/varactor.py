# ----------------------------------------------------------------------
# varactor.py   varactor C and Q figures from varactor.sp
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass

from chrtile.benches import bench_log, finite, report, tagged_rows

LEVELS    = {"0v0": 0.0, "0v6": 0.6, "1v2": 1.2}   # VTUNE in V
TOLERANCE = 1e-3                                  # V, applied VTUNE against its level
NODES     = ("outp", "outn")

# Lines that start with the tag must match LINE in full.
TAG  = re.compile(r"^\s*varactor\s+vtune\b")
LINE = re.compile(r"^\s*varactor\s+vtune\s+(\S+)\s+freq_hz\s+(\S+)\s+re_yp_s\s+(\S+)\s+im_yp_s\s+(\S+)"
                  r"\s+re_yn_s\s+(\S+)\s+im_yn_s\s+(\S+)\s*$")


class VaractorLogError(ValueError):
    pass


@dataclass
class Node:
    re_s:    float
    im_s:    float
    omega:   float

    @property
    def c_ff(self) -> float:
        return 1e15 * self.im_s / self.omega

    @property
    def q(self) -> float:
        return self.im_s / self.re_s


# ----------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------

def _level(volts: float, number: int) -> str:
    for label, level in LEVELS.items():
        if abs(volts - level) <= TOLERANCE:
            return label
    raise VaractorLogError(f"line {number}: VTUNE {volts:.6g} V is none of "
                           f"{', '.join(f'{level:g}' for level in LEVELS.values())} V")


def _row(line: str, number: int) -> tuple[str, dict[str, Node]]:
    match = LINE.match(line)
    if not match:
        raise VaractorLogError(f"line {number} cannot be read: {line.strip()!r}")
    names = ["vtune", "freq_hz", "re_yp_s", "im_yp_s", "re_yn_s", "im_yn_s"]
    vtune, frequency, re_p, im_p, re_n, im_n = (finite(text, name, number, VaractorLogError)
                                                 for text, name in zip(match.groups(), names))
    label = _level(vtune, number)
    if not frequency > 0:
        raise VaractorLogError(f"line {number}: frequency {frequency} Hz is not positive")

    omega = 2 * math.pi * frequency
    nodes = {"outp": Node(re_p, im_p, omega), "outn": Node(re_n, im_n, omega)}
    for name, node in nodes.items():
        where = f"line {number}: {name.upper()} at VTUNE {LEVELS[label]:g} V"
        if not node.re_s > 0:
            raise VaractorLogError(f"{where} has Re(Y) {node.re_s} S, not positive")
        if not node.im_s > 0:
            raise VaractorLogError(f"{where} has C {node.c_ff:.6g} fF, not positive")
    return label, nodes


def read_log(path) -> dict[str, dict[str, Node]]:
    """Node admittances at the three VTUNE levels of a varactor.sp log, by level."""
    rows = tagged_rows(path, TAG, _row, lambda row: row[0], lambda label: f"VTUNE {LEVELS[label]:g} V",
                       VaractorLogError)
    rows = {label: nodes for label, (_, nodes) in rows.items()}
    if not rows:
        raise VaractorLogError(f"{path} holds no 'varactor vtune' line")
    missing = [f"{level:g}" for label, level in LEVELS.items() if label not in rows]
    if missing:
        raise VaractorLogError(f"{path} has no line for VTUNE {', '.join(missing)} V")
    return rows


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def figures(rows: dict[str, dict[str, Node]]) -> dict[str, float]:
    """Figures of the bench by name, in print order."""
    found = {}
    for label in LEVELS:
        for name in NODES:
            found[f"c_{name}_ff_vt{label}"] = rows[label][name].c_ff
        for name in NODES:
            found[f"q_{name}_vt{label}"] = rows[label][name].q

    found["range_ff"] = min(rows["0v0"][name].c_ff - rows["1v2"][name].c_ff for name in NODES)
    found["mismatch_pct"] = max(
        200 * abs(row["outp"].c_ff - row["outn"].c_ff) / (row["outp"].c_ff + row["outn"].c_ff)
        for row in rows.values())
    return found


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.benches.varactor",
                                     description="Figures of the varactor bench from its ngspice log.")
    parser.add_argument("log", nargs="?", help="bench log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    log = bench_log("varactor", args.log)
    if log is None:
        return 2
    return report("varactor", lambda: figures(read_log(log)),
                  VaractorLogError)


if __name__ == "__main__":
    sys.exit(main())
