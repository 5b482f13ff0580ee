# ----------------------------------------------------------------------
# startup_ratio.py   start-up rule figures from startup_ratio.sp
# ----------------------------------------------------------------------

"""The pair's negative conductance per node at 30 GHz against the tank loss per node in band 15.

chrtile architecture, Section 2.4: the pair is the least width at which the ratio is at
least 1.5 at the slow corner, at the current that the I1 and I2 table sets for code 15.
A run's figures come from its op line in run.log and its sweep in startup_ac.txt; the
judge reads the post.log of every corner of a `signoff sim` run and names the least.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from chrtile.benches import bench_log, finite, report, tagged_rows
from chrtile.legs import TABLE, LegTableError, read_table

CODE      = 15              # band of the tank
PAIR_AT   = 30e9            # Hz, where the pair's conductance is read
RULE      = 1.5             # least ratio, chrtile architecture, Section 2.4
TOLERANCE = 1e-3            # V, applied bits, legs and VTUNE against their levels
CORNERS   = ("typical", "slow", "fast")
SWEEP     = "startup_ac.txt"
COLUMNS   = ("frequency", "gt_p", "bt_p", "gt_n", "bt_n", "gp_p", "bp_p", "gp_n", "bp_n")

# Lines that start with the tag must match LINE in full.
TAG  = re.compile(r"^\s*startup\s+op\b")
LINE = re.compile(r"^\s*startup\s+op\s+id1_ma\s+(\S+)\s+id2_ma\s+(\S+)\s+ct_v\s+(\S+)\s+i1_v\s+(\S+)"
                  r"\s+i2_v\s+(\S+)\s+vdd_v\s+(\S+)\s+vbit_v\s+(\S+)\s+vtune_v\s+(\S+)\s*$")
FIGURE = re.compile(r"^\s*startup_ratio\s*=\s*(\S+)\s*$")


class StartupError(ValueError):
    pass


@dataclass
class Bias:
    id1_ma:  float
    id2_ma:  float
    ct_v:    float
    i1_v:    float
    i2_v:    float
    vdd_v:   float
    vbit_v:  float
    vtune_v: float


@dataclass
class Point:
    frequency: float
    gt:        float     # tank conductance per node, S (mean of P and N)
    bt:        float     # tank susceptance per node, S
    gp:        float     # pair conductance per node, S
    bp:        float     # pair susceptance per node, S


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def _bias(line: str, number: int) -> Bias:
    match = LINE.match(line)
    if not match:
        raise StartupError(f"line {number} cannot be read: {line.strip()!r}")
    names = ("id1_ma", "id2_ma", "ct_v", "i1_v", "i2_v", "vdd_v", "vbit_v", "vtune_v")
    return Bias(*(finite(text, name, number, StartupError) for text, name in zip(match.groups(), names)))


def read_bias(path) -> Bias:
    """The one op line of a startup_ratio.sp log."""
    rows = tagged_rows(path, TAG, _bias, lambda row: "op", lambda key: "the op line", StartupError)
    if not rows:
        raise StartupError(f"{path} holds no 'startup op' line")
    return rows["op"]


def read_sweep(path) -> list[Point]:
    """Rows of the ac sweep that the deck writes, P and N averaged per node."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"no sweep {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split() != list(COLUMNS):
        raise StartupError(f"{path}: the header is not {' '.join(COLUMNS)}")
    points = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise StartupError(f"{path} line {number}: {len(words)} columns, not {len(COLUMNS)}")
        value = dict(zip(COLUMNS, (finite(word, name, number, StartupError)
                                   for word, name in zip(words, COLUMNS))))
        if points and not value["frequency"] > points[-1].frequency:
            raise StartupError(f"{path} line {number}: frequency {value['frequency']:.6g} Hz does not rise")
        points.append(Point(value["frequency"],
                            (value["gt_p"] + value["gt_n"]) / 2, (value["bt_p"] + value["bt_n"]) / 2,
                            (value["gp_p"] + value["gp_n"]) / 2, (value["bp_p"] + value["bp_n"]) / 2))
    if len(points) < 2:
        raise StartupError(f"{path} holds {len(points)} points, too few for a resonance")
    return points


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def check_bias(bias: Bias, table=None) -> None:
    """Refuses a run whose legs are not code 15's, whose bank is not all on or whose VTUNE is not 0 V."""
    table = read_table() if table is None else table
    if CODE not in table:
        raise StartupError(f"the leg table has no code {CODE}")
    if not bias.vdd_v > 0:
        raise StartupError(f"vdd {bias.vdd_v} V is not positive")
    wanted = {"I1": (bias.i1_v, bias.vdd_v * table[CODE][0]), "I2": (bias.i2_v, bias.vdd_v * table[CODE][1]),
              "the bits": (bias.vbit_v, bias.vdd_v), "VTUNE": (bias.vtune_v, 0.0)}
    for name, (applied, level) in wanted.items():
        if abs(applied - level) > TOLERANCE:
            raise StartupError(f"{name} at {applied:.6g} V, band {CODE} wants {level:.6g} V")
    for name, value in (("id1_ma", bias.id1_ma), ("id2_ma", bias.id2_ma)):
        if not value > 0:
            raise StartupError(f"{name} is {value} mA, so the pair carries no current")


def resonance(points: list[Point]) -> tuple[float, float]:
    """Frequency where the summed susceptance of tank and pair rises through zero, and the tank's
    conductance there, both linearly interpolated. Exactly one such crossing must lie in the sweep."""
    crossings = []
    for low, high in zip(points, points[1:]):
        b_low, b_high = low.bt + low.bp, high.bt + high.bp
        if b_low < 0 <= b_high:
            share = -b_low / (b_high - b_low)
            crossings.append((low.frequency + share * (high.frequency - low.frequency),
                              low.gt + share * (high.gt - low.gt)))
    if len(crossings) != 1:
        raise StartupError(f"{len(crossings)} resonances of tank and pair between "
                           f"{points[0].frequency / 1e9:.6g} and {points[-1].frequency / 1e9:.6g} GHz, not one")
    return crossings[0]


def pair_conductance(points: list[Point], at: float = PAIR_AT) -> float:
    """The pair's conductance per node (S) at the sweep point `at`; negative when it gives energy."""
    for point in points:
        if abs(point.frequency - at) <= 1e-6 * at:
            return point.gp
    raise StartupError(f"the sweep has no point at {at / 1e9:g} GHz")


def figures(bias: Bias, points: list[Point], table=None) -> dict[str, float]:
    """Figures of one run by name, in print order."""
    check_bias(bias, table)
    f_res, g_tank = resonance(points)
    if not g_tank > 0:
        raise StartupError(f"the tank's conductance at {f_res / 1e9:.6g} GHz is {g_tank} S, not a loss")
    g_neg = -pair_conductance(points)
    return {"id_ma":         (bias.id1_ma + bias.id2_ma) / 2,
            "ct_v":          bias.ct_v,
            "f15_ghz":       f_res / 1e9,
            "gneg_ms":       1e3 * g_neg,
            "gtank_ms":      1e3 * g_tank,
            "startup_ratio": g_neg / g_tank}


# ----------------------------------------------------------------------
# Judge over the corners of a run
# ----------------------------------------------------------------------

def read_ratio(path) -> float:
    """The one startup_ratio figure of a post.log."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"no post log {path}")
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.strip().startswith("startup_ratio"):
            match = FIGURE.match(line)
            if not match:
                raise StartupError(f"{path} line {number} cannot be read: {line.strip()!r}")
            found.append(finite(match.group(1), "startup_ratio", number, StartupError))
    if len(found) != 1:
        raise StartupError(f"{path} holds {len(found)} startup_ratio lines, not one")
    return found[0]


def least(ratios: dict[str, float]) -> tuple[str, float]:
    """Corner with the least ratio; the first of equal ones in the given order."""
    if not ratios:
        raise StartupError("no corner to judge")
    corner = min(ratios, key=lambda name: ratios[name])
    return corner, ratios[corner]


def judge(folder, corners=CORNERS) -> tuple[list[str], bool]:
    """Lines of the verdict and whether every corner holds the rule."""
    ratios = {corner: read_ratio(Path(folder) / corner / "post.log") for corner in corners}
    corner, value = least(ratios)
    lines = [f"startup_ratio at {name}: {ratios[name]:.4f}" for name in corners]
    lines.append(f"least startup_ratio {value:.4f} at {corner}, rule {RULE:g}: "
                 f"{'met' if value >= RULE else 'MISSED'}")
    return lines, value >= RULE


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.benches.startup_ratio",
                                     description="Start-up ratio of the pair against the band 15 tank.")
    parser.add_argument("log", nargs="?", help="bench log (default: $SIGNOFF_DIR/run.log); "
                                               "the sweep is startup_ac.txt beside it")
    parser.add_argument("--table", default=TABLE, help="I1 and I2 table (default: benches/legs.spice)")
    parser.add_argument("--judge", metavar="FOLDER",
                        help="judge the post.log of every corner under FOLDER instead")
    args = parser.parse_args(argv)

    if args.judge:
        try:
            lines, held = judge(args.judge)
        except StartupError as error:
            print(f"startup_ratio: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0 if held else 1

    log = bench_log("startup_ratio", args.log)
    if log is None:
        return 2
    return report("startup_ratio",
                  lambda: figures(read_bias(log), read_sweep(Path(log).parent / SWEEP), read_table(args.table)),
                  (StartupError, LegTableError))


if __name__ == "__main__":
    sys.exit(main())
