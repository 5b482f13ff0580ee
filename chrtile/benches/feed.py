# ----------------------------------------------------------------------
# feed.py   tank routes as inductors against the lumped arms
# ----------------------------------------------------------------------

import argparse
import math
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from spicelib import RawRead

from chrtile.benches import finite, tagged_rows
from chrtile.benches.bands import MIN_CYCLES, BandsError, frequency
from chrtile.blocks import vco_core
from chrtile.kits import get_kit
from chrtile.legs import CODE_SOURCES, TABLE, LegTableError, check_applied, read_table
from chrtile.netlist import SCHEMATICS, instance_words, logical_lines
from chrtile.place.patterns import binary_grid
from chrtile.sizing.feed import (CODES, EXTRACTED, NETS, TOPMETAL2_SHEET, VTUNES, FeedError, NodeCapacitances,
                                 energy_inductance, piece_mutual, resonance_inductance, tank_network, tank_pieces)
from chrtile.sizing.inductor import MODEL, InductorError, read_model, spice_number
from chrtile.spice import models, run_ngspice

GENERATOR    = "chrtile.benches.feed"
ROOT         = Path(__file__).resolve().parents[2]
FOLDER       = ROOT / "build" / "feed"
CELLS        = ("cross_pair", "cap_bank_unit", "cap_bank", "varactor", "tail_mirror", "vco_core")
LIBRARIES    = (("cornerMOSlv.lib", "mos_tt"), ("cornerCAP.lib", "cap_typ"), ("cornerRES.lib", "res_typ"))
FORMS        = ("routes", "lumped")
FIGURES      = ("resonance", "energy")
RUNS         = tuple((code, vtune) for code in CODES for vtune in VTUNES)
VDD          = 1.2
LIMIT        = 0.005        # routes against lumped, relative
STEP         = 0.25e-12     # s; short route pieces can ring far above the band (DR-25)
STOP         = 1.2e-9       # s, each run
SETTLE       = 0.5e-9       # s, skipped from the start of each run
BANK_COLUMNS = 3

# Per-node capacitances of the cells' schematics at typical, which the bench simulates
#   bank_off, bank_on   143.30 and 235.58 fF, doc/cap_bank.rst, Section 5, and doc/vco_core.rst, Section 6
#   pair                58.71 fF at 19.2 um, benches/pair_op.sp on schematics/cross_pair.spice
#                       (one plain ngspice run at mos_tt; doc/cross_pair.rst gives 47.10 fF at 15.2 um)
#   varactor            22.23 and 5.49 fF at VTUNE 0 and 1.2 V, doc/varactor.rst, Section 3
#   port                CP and CN of models/tank_inductor.spice
SCHEMATIC = dict(
    bank_off      = 143.30e-15,
    bank_on       = 235.58e-15,
    pair          = 58.71e-15,
    varactor_low  = 22.23e-15,
    varactor_high = 5.49e-15,
)

# Lines that start with the tag must match LINE in full.
TAG  = re.compile(r"^\s*feed\s+run\b")
LINE = re.compile(r"^\s*feed\s+run\s+code\s+(\S+)\s+vtune_v\s+(\S+)\s+i1_v\s+(\S+)\s+i2_v\s+(\S+)"
                  r"\s+points\s+(\S+)\s*$")


class FeedBenchError(ValueError):
    pass


def without_end(text):
    return "\n".join(line for line in text.splitlines() if line.strip().lower() != ".end")


def run_name(form, code, vtune):
    return f"{form}_code{code}_vtune{'0' if vtune == 0.0 else '1v2'}"


# ----------------------------------------------------------------------
# Inductor arms
# ----------------------------------------------------------------------

def read_arm(path=MODEL):
    """Inductance, resistance and end capacitance of one arm of the lumped inductor."""
    try:
        _, shunts = read_model(path)
    except InductorError as error:
        raise FeedBenchError(str(error)) from None
    found, inside = {}, False
    for _, line in logical_lines(Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "tank_inductor"
        elif keyword == ".ends":
            inside = False
        elif inside and words[0].upper() in ("LP", "LN", "RP", "RN") and len(words) >= 4:
            found[words[0].upper()] = spice_number(words[3])
    if sorted(found) != ["LN", "LP", "RN", "RP"] or found["LP"] != found["LN"] or found["RP"] != found["RN"]:
        raise FeedBenchError(f"{path}: tank_inductor needs equal LP and LN and equal RP and RN")
    if shunts["CP"][1] != shunts["CN"][1]:
        raise FeedBenchError(f"{path}: CP and CN differ")
    return found["LP"], found["RP"], shunts["CP"][1]


def short_inductor(path=MODEL):
    """tank_inductor_short: the lumped inductor with each arm set by the parameters arm and arm_r."""
    lines, inside = [], False
    for _, line in logical_lines(Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "tank_inductor":
            inside = True
            lines.append(" ".join([words[0], "tank_inductor_short"] + words[2:]))
        elif inside and keyword == ".ends":
            inside = False
            lines.append(".ends tank_inductor_short")
        elif inside:
            name = words[0].upper()
            if name in ("LP", "LN"):
                words[3] = "{arm}"
            elif name in ("RP", "RN"):
                words[3] = "{arm_r}"
            lines.append(" ".join(words))
    if not lines or inside:
        raise FeedBenchError(f"{path} holds no whole subcircuit tank_inductor")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Bank hung on its buses
# ----------------------------------------------------------------------

def bank_on_buses(path=SCHEMATICS / "cap_bank.spice", buses=BANK_COLUMNS):
    """cap_bank_buses: the bank's unit cells a column a bus, as the floor plan's grid holds them.

    At codes 0 and 15 every unit is in one state, so the columns are alike and their
    order along the bar changes nothing; the bench runs no other code.
    """
    grid = binary_grid()
    if buses != len(grid[0]):
        raise FeedBenchError(f"the core records {buses} bank buses for the {len(grid[0])} columns of the grid")
    counts = [{} for _ in range(buses)]
    for row in grid:
        for column, bit in enumerate(row):
            counts[column][bit] = counts[column].get(bit, 0) + 1

    ports = [f"OUTP{index}" for index in range(buses)] + [f"OUTN{index}" for index in range(buses)]
    lines, inside, placed = [], False, {}
    for _, line in logical_lines(Path(path).read_text(), title=True):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == "cap_bank":
            inside = True
            if words[2:4] != ["OUTP", "OUTN"]:
                raise FeedBenchError(f"{path}: cap_bank ports begin {' '.join(words[2:4])}, not OUTP OUTN")
            lines.append(" ".join([".subckt", "cap_bank_buses"] + ports + words[4:]))
        elif inside and keyword == ".ends":
            inside = False
            lines.append(".ends cap_bank_buses")
        elif inside and keyword.startswith("x") and "cap_bank_unit" in words:
            nets = [word for word in words[1:] if "=" not in word][:-1]
            settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
            bit = int(nets[2][1:])
            placed[bit] = placed.get(bit, 0) + int(settings.get("m", "1"))
            for column in range(buses):
                count = counts[column].get(bit, 0)
                if count:
                    lines.append(f"{words[0]}c{column} OUTP{column} OUTN{column} {' '.join(nets[2:])} "
                                 f"cap_bank_unit m={count}")
        elif inside:
            lines.append(line)
    drawn = {bit: sum(column.get(bit, 0) for column in counts) for bit in placed}
    if not placed or placed != drawn:
        raise FeedBenchError(f"{path}: the bank's units by bit {placed} differ from the grid's {drawn}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Core with its routes
# ----------------------------------------------------------------------

def routed_core(pieces, ends, path=SCHEMATICS / "vco_core.spice"):
    """vco_core_routes: the core's schematic with each piece of route as L and R in series."""
    found = instance_words(path, "vco_core")
    for name, (cell, nets) in vco_core.INSTANCES.items():
        words = [word for word in found.get(name, []) if "=" not in word]
        if words != nets + [cell]:
            raise FeedBenchError(f"{path}: {name} is {' '.join(words)}, not {' '.join(nets)} {cell}")

    lines = [f".subckt vco_core_routes {' '.join(vco_core.PORTS)}",
             "* tank routes on TopMetal2, from the feed ports on"]
    selfs = [piece_mutual(piece.segment, piece.segment) for piece in pieces]
    for index, (piece, inductance) in enumerate(zip(pieces, selfs), 1):
        resistance = TOPMETAL2_SHEET * piece.segment.length / piece.segment.width
        lines.append(f"L{index:<4d}{piece.start:<9}{'m' + str(index):<9}{inductance:.6e}")
        lines.append(f"R{index:<4d}{'m' + str(index):<9}{piece.end:<9}{resistance:.6e}")

    lines.append("* mutual inductance of every parallel pair")
    for first, piece in enumerate(pieces):
        for second in range(first + 1, len(pieces)):
            mutual = piece_mutual(piece.segment, pieces[second].segment)
            if mutual == 0.0:
                continue
            coupling = mutual / math.sqrt(selfs[first] * selfs[second])
            lines.append(f"K{first + 1}_{second + 1:<6d}L{first + 1:<4d}L{second + 1:<4d}{coupling:+.9f}")

    lines.append("* cells at the ends of their routes")
    buses = sorted(key for key in ends["OUTP"] if key.startswith("cap_bank_bus"))
    for name, (cell, nets) in vco_core.INSTANCES.items():
        words = found[name]
        if cell == "cap_bank":
            taps = [ends[net][key] for net in NETS for key in buses]
            lines.append(" ".join([name] + taps + nets[2:] + ["cap_bank_buses"]))
        elif cell in ("cross_pair", "varactor"):
            nets = [ends[net][cell] if net in NETS else net for net in nets]
            lines.append(" ".join([name] + nets + [cell]))
        else:
            lines.append(" ".join([name] + words))
    decap = [(name, words) for name, words in found.items() if name not in vco_core.INSTANCES]
    lines += [" ".join([name] + words) for name, words in decap]
    lines.append(".ends vco_core_routes")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def arms(figures, inductance, resistance):
    """Arm inductance and resistance by run: the arm shortened by the estimate, its R in proportion."""
    found = {}
    for run, feed in figures.items():
        arm = inductance - feed
        if not arm > 0:
            raise FeedBenchError(f"the estimate {feed * 1e12:.2f} pH leaves no arm of {inductance * 1e12:.2f} pH")
        found[run] = (arm, resistance * arm / inductance)
    return found


def deck(form, runs, routed=None, buses=BANK_COLUMNS, step=STEP, own_arm=None):
    """One ngspice deck of a form, one transient a run; runs maps (code, VTUNE) to (arm, arm_r).

    routed is the text of vco_core_routes, which the routes form needs; own_arm is the
    lumped inductor's arm, L and R, which the parameters hold until a run sets them.
    """
    own_arm = own_arm or read_arm()[:2]
    libraries = "\n".join(f".lib {models() / name} {section}" for name, section in LIBRARIES)
    cells = "\n".join(without_end((SCHEMATICS / f"{name}.spice").read_text()) for name in CELLS)
    table = without_end(TABLE.read_text())
    if form == "routes":
        core, inductor = "vco_core_routes", "tank_inductor_short"
        if routed is None:
            raise FeedBenchError("the routes form needs the routed core")
        parts = "\n".join([bank_on_buses(buses=buses), routed, short_inductor()])
    elif form == "lumped":
        core, inductor = "vco_core", "tank_inductor"
        parts = without_end(MODEL.read_text())
    else:
        raise FeedBenchError(f"no form {form!r}")

    control = []
    for (code, vtune), (arm, arm_r) in runs.items():
        if code not in CODES or vtune not in VTUNES:
            raise FeedBenchError(f"code {code} at VTUNE {vtune} V: the bench runs codes 0 and 15 at 0 and 1.2 V")
        name = run_name(form, code, vtune)
        control += [f"alterparam code = {code}", f"alterparam vtune_v = {vtune}",
                    f"alterparam arm = {arm:.6e}", f"alterparam arm_r = {arm_r:.6e}",
                    "reset", "setplot const", "let points = 0",
                    f"tran {step:.4g} {STOP:.4g} 0 {step:.4g}",
                    "let points = length(time)",
                    "if points < 2",
                    f'  echo "Error: no transient of {name}"',
                    "  quit 1",
                    "end",
                    "let vi1 = v(i1)[0]", "let vi2 = v(i2)[0]",
                    f'echo "feed run code {code} vtune_v {vtune} i1_v $&vi1 i2_v $&vi2 points $&points"',
                    f"write {name} v(outp) v(outn)", "setplot const", ""]

    return f"""* written by {GENERATOR}, {form} form; do not edit
* ----------------------------------------------------------------------
* {form}.sp   vco_core at typical, one transient a code and VTUNE
* ----------------------------------------------------------------------
{libraries}
.temp 27
.param vdd = {VDD}
.param code = 15
.param vtune_v = 0
.param arm = {own_arm[0]:.6e}
.param arm_r = {own_arm[1]:.6e}
{cells}
{parts}
{table}

xdut   outp  outn  ct  vtune  b0  b1  b2  b3  i1  i2  ibias  vdd  0  {core}
xind   outp  outn  ct  0      {inductor}
vdd    vdd   0     dc {{vdd}}
ibias  ibias 0     dc 100u
vtune  vtune 0     dc {{vtune_v}}
ikick  outn  outp  pulse(0 16m 1p 1p 1p 8p 1)
{CODE_SOURCES}
.control
{chr(10).join(control)}.endc
.end
"""


# ----------------------------------------------------------------------
# Log and waveforms
# ----------------------------------------------------------------------

def read_log(path, runs=RUNS, vdd=VDD):
    """Points of each run from the feed lines of an ngspice log; the legs must match the table."""
    def parse(line, number):
        match = LINE.match(line)
        if not match:
            raise FeedBenchError(f"line {number} cannot be read: {line.strip()!r}")
        code_text, vtune_text, i1_text, i2_text, points_text = match.groups()
        if not code_text.isdigit() or int(code_text) not in CODES:
            raise FeedBenchError(f"line {number}: code {code_text!r} is not 0 or 15")
        vtune = finite(vtune_text, "VTUNE", number, FeedBenchError)
        known = [value for value in VTUNES if abs(vtune - value) < 1e-9]
        if not known:
            raise FeedBenchError(f"line {number}: VTUNE {vtune_text} V is not 0 or 1.2 V")
        legs = tuple(finite(text, name, number, FeedBenchError) for text, name in ((i1_text, "I1"), (i2_text, "I2")))
        points = finite(points_text, "points", number, FeedBenchError)
        if points != int(points) or points < 2:
            raise FeedBenchError(f"line {number}: {points_text} points is no transient")
        return (int(code_text), known[0]), legs, int(points)

    rows = tagged_rows(path, TAG, parse, lambda row: row[0], lambda run: f"code {run[0]} at {run[1]} V",
                       FeedBenchError)
    def named(found):
        return ", ".join(f"code {code} at {vtune} V" for code, vtune in found)

    missing = [run for run in runs if run not in rows]
    if missing:
        raise FeedBenchError(f"{path} has no line for {named(missing)}")
    extra = [run for run in rows if run not in runs]
    if extra:
        raise FeedBenchError(f"{path} has lines for runs not asked: {named(extra)}")

    table = read_table()
    for vtune in {vtune for _, vtune in runs}:
        applied = {code: legs for (code, at), legs, _ in rows.values() if at == vtune}
        try:
            check_applied(applied, vdd, {code: table[code] for code in applied})
        except LegTableError as error:
            raise FeedBenchError(f"{path}: {error}") from None
    return {run: points for run, _, points in rows.values()}


def read_frequency(path, settle=SETTLE):
    """Oscillation frequency (Hz) of one waveform file, from settle to its end."""
    path = Path(path)
    if not path.is_file():
        raise FeedBenchError(f"no waveform file {path}")
    try:
        raw = RawRead(str(path), verbose=False)
        time_axis = np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float))
        wave = (np.asarray(raw.get_trace("v(outp)").get_wave(), dtype=float)
                - np.asarray(raw.get_trace("v(outn)").get_wave(), dtype=float))
    except Exception as error:
        raise FeedBenchError(f"cannot read {path}: {error}") from None
    if len(time_axis) != len(wave) or not np.all(np.isfinite(wave)):
        raise FeedBenchError(f"{path}: the waveform is short or not finite")
    try:
        found, cycles, _ = frequency(time_axis, wave, settle, time_axis[-1], path.name)
    except BandsError as error:
        raise FeedBenchError(str(error)) from None
    if cycles < MIN_CYCLES:
        raise FeedBenchError(f"{path}: {cycles} cycles after {settle * 1e9:.2f} ns, fewer than {MIN_CYCLES}")
    return found


# ----------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------

def judge(frequencies, limit=LIMIT):
    """Rows of routes against lumped by run, and whether every one lies within the limit."""
    rows, held = [], True
    for run in sorted(frequencies):
        routes, lumped = frequencies[run]["routes"], frequencies[run]["lumped"]
        for value in (routes, lumped):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise FeedBenchError(f"code {run[0]} at {run[1]} V: frequency {value!r} is not positive")
        difference = routes / lumped - 1
        inside = abs(difference) <= limit
        held = held and inside
        rows.append((run, routes, lumped, difference, inside))
    if not rows:
        raise FeedBenchError("no frequencies to judge")
    return rows, held


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def estimates(core, width, parts, arm):
    """Pieces, their ends and the feed figures per side by run, each figure by name."""
    found = {}
    for run in RUNS:
        capacitance = parts.at(*run)
        pieces, ends = tank_pieces(core.paths, width, capacitance)
        network = tank_network(pieces, ends, capacitance)
        found[run] = (pieces, ends, {"resonance": resonance_inductance(network, arm),
                                     "energy":    energy_inductance(pieces)})
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.benches.feed",
                                     description="vco_core with its tank routes as inductors against the lumped arms.")
    parser.add_argument("--folder", type=Path, default=FOLDER, help=f"run folder (default {FOLDER})")
    parser.add_argument("--step", type=float, default=STEP * 1e12, metavar="PS",
                        help=f"transient step (default {STEP * 1e12:.2f})")
    parser.add_argument("--figure", choices=FIGURES, default=FIGURES[0],
                        help=f"feed figure that shortens the arms (default {FIGURES[0]})")
    args = parser.parse_args(argv)
    if not (math.isfinite(args.step) and args.step > 0):
        parser.error(f"step {args.step} ps must be positive")

    try:
        inductance, resistance, port = read_arm()
        parts = NodeCapacitances(port=port, **SCHEMATIC)
        core, _ = vco_core.assemble(get_kit("sg13g2"))
        found = estimates(core, vco_core.TANK_WIDTH, parts, inductance)
        extracted = estimates(core, vco_core.TANK_WIDTH, EXTRACTED, inductance)
        feeds = {run: figures[args.figure] for run, (_, _, figures) in found.items()}

        # The routes are the same at every run; only the shares, and so the arm, differ.
        pieces, ends, _ = found[RUNS[0]]
        buses = len([key for key in ends["OUTP"] if key.startswith("cap_bank_bus")])
        routed = routed_core(pieces, ends)
        runs = {"routes": arms(feeds, inductance, resistance),
                "lumped": {run: (inductance, resistance) for run in RUNS}}
    except (FeedError, FeedBenchError) as error:
        print(f"feed: {error}", file=sys.stderr)
        return 1

    args.folder.mkdir(parents=True, exist_ok=True)
    decks = {form: deck(form, runs[form], routed, buses, args.step * 1e-12, (inductance, resistance))
             for form in FORMS}
    for form, text in decks.items():
        (args.folder / f"{form}.sp").write_text(text)

    # one thread for each ngspice, the two forms side by side
    before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=len(FORMS)) as pool:
            done = dict(zip(FORMS, pool.map(lambda form: run_ngspice(args.folder, decks[form], f"{form}.sp"),
                                            FORMS)))
    except OSError as error:
        print(f"feed: cannot run ngspice: {error}", file=sys.stderr)
        return 1
    after, wall = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    try:
        frequencies = {run: {} for run in RUNS}
        for form, (status, text) in done.items():
            log = args.folder / f"{form}.log"
            log.write_text(text)
            if status != 0:
                raise FeedBenchError(f"ngspice exited with {status} on {form}.sp (see {log})")
            read_log(log)
            for run in RUNS:
                frequencies[run][form] = read_frequency(args.folder / run_name(form, *run))
        rows, held = judge(frequencies)
    except FeedBenchError as error:
        print(f"feed: {error}", file=sys.stderr)
        return 1

    print(f"{'code':>4}{'VTUNE V':>9}{'resonance pH':>14}{'energy pH':>11}{'extracted pH':>14}{'arm pH':>8}"
          f"{'routes GHz':>12}{'lumped GHz':>12}{'diff %':>9}")
    for run, routed_frequency, lumped_frequency, difference, inside in rows:
        arm, figures = runs["routes"][run][0], found[run][2]
        print(f"{run[0]:4d}{run[1]:9.1f}{figures['resonance'] * 1e12:14.2f}{figures['energy'] * 1e12:11.2f}"
              f"{extracted[run][2][args.figure] * 1e12:14.2f}"
              f"{arm * 1e12:8.2f}{routed_frequency / 1e9:12.4f}{lumped_frequency / 1e9:12.4f}"
              f"{difference * 100:+9.3f}"
              f"{'' if inside else '  beyond'}")
    print(f"resonance, energy: feed per side on the schematic's capacitances; extracted: the {args.figure} figure "
          f"on the cells' extractions")
    print(f"arms shortened by the {args.figure} figure; limit {LIMIT * 100:.1f} %, step {args.step:.3g} ps")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
