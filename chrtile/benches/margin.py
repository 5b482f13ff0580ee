# ----------------------------------------------------------------------
# margin.py   start-up margin of the assembled core
# ----------------------------------------------------------------------

"""Start-up margin of vco_core on its own extraction, wiring included.

The core with the lumped inductor is driven differentially at OUTP and OUTN from the
centre tap, and a zero-volt source in the drain of every pair finger carries the pair's
own current. At the band's small-signal resonance (total susceptance rising through
zero) the margin is the pair's negative conductance over the conductance of everything
else: the inductor, bank, varactor, mirror, the pair's own output and gate losses and
the core's wiring. The core starts when it exceeds 1.
"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from chrtile.benches import finite, least
from chrtile.legs import CODE_SOURCES

CODES   = (0, 15)
START   = 16e9              # Hz, ac sweep
STOP    = 40e9
POINTS  = 961               # 25 MHz steps
RULES   = {27: 1.5, 125: 1.25}
COLUMNS = ("frequency", "gt_p", "bt_p", "gt_n", "bt_n", "gp_p", "bp_p", "gp_n", "bp_n")
TANK    = re.compile(r"(?i)^(outp|outn)(__\S*)?$")
ERROR   = re.compile(r"(?i)^\s*(error|fatal)\b")
RUN     = re.compile(r"^margin run corner (\S+) temp (\S+)\s*$")
MARGIN  = re.compile(r"^\s*margin_band(\d+)\s*=\s*(\S+)\s*$")
JUDGED  = (("typical", 27), ("slow", 27), ("fast", 27), ("slow", 125))
PRINTED = (("slow", -40),)


class MarginError(ValueError):
    pass


@dataclass
class Split:
    netlist: str
    sources: dict           # side "p" or "n" -> source names in the pair's drains


@dataclass
class Point:
    frequency: float
    g_total:   float        # S per node, mean of P and N
    b_total:   float
    g_pair:    float


# ----------------------------------------------------------------------
# Netlist with the pair's drains broken out
# ----------------------------------------------------------------------

def _side(net: str):
    match = TANK.match(net)
    return match.group(1).lower()[-1] if match else None


def split_pair(text: str) -> Split:
    """The extracted netlist with a zero-volt source in the drain of every pair finger.

    A pair finger is an sg13_lv_nmos whose gate and one channel terminal lie on
    opposite tank nets. Both sides must hold the same, non-zero count of fingers.
    """
    lines, sources = [], {"p": [], "n": []}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] == "sg13_lv_nmos":
            drain, gate, source = words[1], words[2], words[3]
            gate_side = _side(gate)
            sides = [_side(drain), _side(source)]
            if gate_side and any(sides):
                if all(sides):
                    raise MarginError(f"{words[0]} has both channel terminals on tank nets")
                where = 1 if sides[0] else 3
                side = _side(words[where])
                if side == gate_side:
                    raise MarginError(f"{words[0]} has its gate and channel on the same tank net {words[where]}")
                name = f"vpair_{side}{len(sources[side])}"
                node = f"pair_{side}{len(sources[side])}"
                lines.append(f"{name} {words[where]} {node} dc 0")
                words[where] = node
                sources[side].append(name)
                line = " ".join(words)
        lines.append(line)
    if not sources["p"] or len(sources["p"]) != len(sources["n"]):
        raise MarginError(f"pair fingers found: {len(sources['p'])} on OUTP, {len(sources['n'])} on OUTN; "
                          "the sides must match and hold at least one")
    return Split("\n".join(lines) + "\n", sources)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def deck(header: str, netlist: Path, split: Split, codes=CODES) -> str:
    pair = {side: " + ".join(f"i(v.xdut.{name})" for name in names) for side, names in split.sources.items()}
    loop = " ".join(str(code) for code in codes)
    return f"""margin  start-up margin of the extracted vco_core
{header}
.include "{netlist}"
.param code = 0
xdut   outp  outn  ct  vtune  b0  b1  b2  b3  i1  i2  ibias  vdd  0  vco_core
xind   outp  outn  ct  0      tank_inductor
vdd    vdd   0     dc {{vdd}}
ibias  ibias 0     dc 100u
vtune  vtune 0     dc 0
vp     outp  ct    dc 0  ac 1
vn     outn  ct    dc 0  ac 1 180
{CODE_SOURCES}
.control
foreach band {loop}
  alterparam code = $band
  reset
  op
  let ip_ma = 1e3 * ({pair['p']})
  let in_ma = 1e3 * ({pair['n']})
  let ct_v  = v(ct)
  let i1_v  = v(i1)
  let i2_v  = v(i2)
  echo "margin op code $band id_p_ma $&ip_ma id_n_ma $&in_ma ct_v $&ct_v i1_v $&i1_v i2_v $&i2_v"
  ac lin {POINTS} {START:g} {STOP:g}
  let gt_p = real(-i(vp))
  let bt_p = imag(-i(vp))
  let gt_n = real(i(vn))
  let bt_n = imag(i(vn))
  let gp_p = real({pair['p']})
  let bp_p = imag({pair['p']})
  let gp_n = real(-({pair['n']}))
  let bp_n = imag(-({pair['n']}))
  set wr_singlescale
  set wr_vecnames
  wrdata margin_ac_$band gt_p bt_p gt_n bt_n gp_p bp_p gp_n bp_n
  destroy all
end
.endc
.end
"""


# ----------------------------------------------------------------------
# Reading and figures
# ----------------------------------------------------------------------

def read_sweep(path) -> list[Point]:
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"no sweep {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split() != list(COLUMNS):
        raise MarginError(f"{path}: the header is not {' '.join(COLUMNS)}")
    points = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise MarginError(f"{path} line {number}: {len(words)} columns, not {len(COLUMNS)}")
        value = dict(zip(COLUMNS, (finite(word, name, number, MarginError) for word, name in zip(words, COLUMNS))))
        if points and not value["frequency"] > points[-1].frequency:
            raise MarginError(f"{path} line {number}: frequency {value['frequency']:.6g} Hz does not rise")
        points.append(Point(value["frequency"], (value["gt_p"] + value["gt_n"]) / 2,
                            (value["bt_p"] + value["bt_n"]) / 2, (value["gp_p"] + value["gp_n"]) / 2))
    if len(points) < 2:
        raise MarginError(f"{path} holds {len(points)} points, too few for a resonance")
    return points


def resonance(points: list[Point]) -> Point:
    """The point, linearly interpolated, where the total susceptance rises through zero; exactly one."""
    found = []
    for low, high in zip(points, points[1:]):
        if low.b_total < 0 <= high.b_total:
            share = -low.b_total / (high.b_total - low.b_total)
            found.append(Point(*(a + share * (b - a) for a, b in
                                 ((low.frequency, high.frequency), (low.g_total, high.g_total),
                                  (low.b_total, high.b_total), (low.g_pair, high.g_pair)))))
    if len(found) != 1:
        raise MarginError(f"{len(found)} resonances between {points[0].frequency / 1e9:.6g} and "
                          f"{points[-1].frequency / 1e9:.6g} GHz, not one")
    return found[0]


def figures(point: Point) -> dict[str, float]:
    """Margin at a resonance: the pair's negative conductance over the rest of the node's loss."""
    g_neg = -point.g_pair
    g_rest = point.g_total - point.g_pair
    if not g_neg > 0:
        raise MarginError(f"the pair gives no negative conductance at {point.frequency / 1e9:.6g} GHz "
                          f"({1e3 * point.g_pair:.6g} mS)")
    if not g_rest > 0:
        raise MarginError(f"the tank's conductance at {point.frequency / 1e9:.6g} GHz is {g_rest} S, not a loss")
    return {"f_ghz": point.frequency / 1e9, "gneg_ms": 1e3 * g_neg, "grest_ms": 1e3 * g_rest,
            "gnet_ms": 1e3 * point.g_total, "margin": g_neg / g_rest}


# ----------------------------------------------------------------------
# Command under signoff sim
# ----------------------------------------------------------------------

def run(folder: Path, netlist: Path, header: str, codes=CODES) -> dict[str, float]:
    split = split_pair(netlist.read_text())
    broken = folder / "vco_core_pair.spice"
    broken.write_text(split.netlist)
    (folder / "margin.sp").write_text(deck(header, broken, split, codes))
    done = subprocess.run(["ngspice", "-b", "margin.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "margin.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.match(line)]
    if done.returncode != 0 or errors:
        raise MarginError(f"ngspice failed{': ' + errors[0] if errors else ''}; see {folder / 'margin.log'}")
    found = {}
    for code in codes:
        op = re.search(rf"(?m)^margin op code {code} id_p_ma (\S+) id_n_ma (\S+) ct_v (\S+)", log)
        if not op:
            raise MarginError(f"no op line of code {code} in {folder / 'margin.log'}")
        values = figures(resonance(read_sweep(folder / f"margin_ac_{code}")))
        values["id_ma"] = (finite(op[1], "id_p_ma", 0, MarginError) + finite(op[2], "id_n_ma", 0, MarginError)) / 2
        values["ct_v"] = finite(op[3], "ct_v", 0, MarginError)
        for name, value in values.items():
            found[f"{name}_band{code}" if name != "margin" else f"margin_band{code}"] = value
    return found


# ----------------------------------------------------------------------
# Judge over the runs of one or more signoff sim folders
# ----------------------------------------------------------------------

def read_run(path) -> tuple[tuple[str, float], dict[int, float]]:
    """Corner, temperature and margin by band of one run's command.log."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"no run log {path}")
    where, margins = None, {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("margin run"):
            match = RUN.match(line)
            if not match or where is not None:
                raise MarginError(f"{path} line {number}: {line.strip()!r} is not the one run line")
            where = (match[1], finite(match[2], "temp", number, MarginError))
        elif line.strip().startswith("margin_band"):
            match = MARGIN.match(line)
            if not match:
                raise MarginError(f"{path} line {number} cannot be read: {line.strip()!r}")
            band = int(match[1])
            if band in margins:
                raise MarginError(f"{path} line {number}: band {band} appears twice")
            margins[band] = finite(match[2], f"margin_band{band}", number, MarginError)
    if where is None:
        raise MarginError(f"{path} has no run line")
    if sorted(margins) != sorted(CODES):
        raise MarginError(f"{path} holds bands {sorted(margins)}, not {list(CODES)}")
    return where, margins


def collect(folders) -> dict:
    """Margins by (corner, temperature) of every command.log under the folders."""
    runs = {}
    for folder in folders:
        logs = sorted(Path(folder).rglob("command.log"))
        if not logs:
            raise MarginError(f"no run under {folder}")
        for log in logs:
            where, margins = read_run(log)
            if where in runs:
                raise MarginError(f"{where[0]} at {where[1]:g} C appears twice ({log})")
            runs[where] = margins
    return runs


def judge(folders) -> tuple[list[str], bool]:
    """Lines of the verdict and whether every judged run holds its rule."""
    runs = collect(folders)
    missing = [f"{corner} at {temp} C" for corner, temp in (*JUDGED, *PRINTED) if (corner, temp) not in runs]
    if missing:
        raise MarginError(f"no run of {', '.join(missing)}")
    lines, held = [], True
    for corner, temp in (*JUDGED, *PRINTED):
        band, value = least({f"band {band}": margin for band, margin in runs[(corner, temp)].items()},
                            MarginError, "margin")
        rule = RULES.get(temp) if (corner, temp) in JUDGED else None
        shown = " / ".join(f"{runs[(corner, temp)][code]:.4f}" for code in CODES)
        if rule is None:
            lines.append(f"margin at {corner}, {temp} C: {shown} (printed)")
            continue
        met = value >= rule
        held = held and met
        lines.append(f"margin at {corner}, {temp} C: {shown}, least {value:.4f} at {band}, "
                     f"rule {rule:g}: {'met' if met else 'MISSED'}")
    return lines, held


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.benches.margin")
    parser.add_argument("--judge", nargs="+", metavar="FOLDER",
                        help="judge every run under the folders instead of running one")
    parser.add_argument("--every-code", action="store_true", help="run codes 0 to 15, not only 0 and 15")
    args = parser.parse_args(argv)
    if args.judge:
        try:
            lines, held = judge(args.judge)
        except MarginError as error:
            print(f"margin: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0 if held else 1

    needed = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"margin: {', '.join(missing)} not set; run it through signoff sim", file=sys.stderr)
        return 2
    try:
        found = run(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_NETLIST"]),
                    Path(os.environ["SIGNOFF_HEADER"]).read_text(), range(16) if args.every_code else CODES)
    except MarginError as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    print(f"margin run corner {os.environ.get('SIGNOFF_CORNER', '?')} temp {os.environ.get('SIGNOFF_TEMP', '?')}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
