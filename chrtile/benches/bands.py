# ----------------------------------------------------------------------
# bands.py   band table and figures of vco_core from bands.sp
# ----------------------------------------------------------------------

import argparse
import itertools
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from chrtile.benches import finite, tagged_rows
from chrtile.legs import LegTableError, check_applied
from chrtile.netlist import logical_lines

CODES      = range(16)
INSTANCE   = "xdut"
CELLS      = ("vco_core_c", "vco_core")
MIN_CYCLES = 11         # settled cycles a window, at least
ARM        = 0.5        # of the window's half swing; settled troughs reach 0.93 of it, a 15 % ring 0.15
SPREAD     = 0.01       # (longest - shortest) / mean period of a window; settled runs show 0.07 % at most
INDUCTANCE = 198e-12    # tank inductance between OUTP and OUTN, models/tank_inductor.spice
SAME_DRAW  = 1e-4       # V, IBIAS spread over the codes of one run; ngspice gives 5 uV

# Lines that start with the tag must match LINE in full.
TAG  = re.compile(r"^\s*bands\s+code\b")
LINE = re.compile(r"^\s*bands\s+code\s+(\S+)\s+i1_v\s+(\S+)\s+i2_v\s+(\S+)\s+ibias_v\s+(\S+)"
                  r"\s+points\s+(\S+)\s*$")
TIME = r"\s*=\s*([0-9.eE+-]+)(n|p)?\s*$"
VTUNE_STEP = re.compile(r"^\s*\.param\s+tvtune" + TIME, re.IGNORECASE | re.MULTILINE)
SETTLE = re.compile(r"^\s*\.param\s+tsettle" + TIME, re.IGNORECASE | re.MULTILINE)
RETUNE = re.compile(r"^\s*\.param\s+tretune" + TIME, re.IGNORECASE | re.MULTILINE)
TRAN = re.compile(r"^\s*tran\s+\S+\s+([0-9.eE+-]+)(n|p)?(?:\s|$)", re.IGNORECASE | re.MULTILINE)

# terminal names by model, in netlist order
TERMINALS = {
    "sg13_lv_nmos": ("drain", "gate", "source", "bulk"),
    "sg13_lv_pmos": ("drain", "gate", "source", "bulk"),
    "cap_cmim":     ("top", "bottom"),
    "rppd":         ("end1", "end2", "bulk"),
}


class BandsError(ValueError):
    pass


@dataclass
class Stress:
    volts:  float
    device: str
    pair:   str
    code:   int

    def __str__(self):
        return f"{self.volts:.4f} V across {self.pair} of {self.device} at code {self.code}"


@dataclass
class Band:
    code:         int
    f_low_hz:     float    # VTUNE at 0 V
    f_high_hz:    float    # VTUNE at 1.2 V
    cycles:       tuple
    power_w:      float
    amplitude_v:  float
    stress:       Stress
    ct_v:         tuple    # mean CT level in each window, V


@dataclass(frozen=True)
class Windows:
    step:   float    # s, VTUNE steps from 0 V to 1.2 V
    settle: float    # s, skipped from the start of the run
    retune: float    # s, skipped after the VTUNE step
    stop:   float    # s, end of the transient

    def spans(self, end):
        """(VTUNE, start, stop) of the two counting windows of a run whose last point is at end."""
        return (("0 V", self.settle, self.step), ("1.2 V", self.step + self.retune, end))


# ----------------------------------------------------------------------
# Frequency from interpolated zero crossings
# ----------------------------------------------------------------------

def rising_crossings(time, value, depth):
    """Times at which value rises through zero, linearly interpolated.

    A crossing counts only once value has gone below -depth since the last counted
    one, so that a ring riding on the wave adds no crossing (DR-25)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    armed = np.maximum.accumulate(np.where(value < -depth, np.arange(len(value)), -1))

    counted, last = [], -1
    for candidate in index:
        if armed[candidate] > last:
            counted.append(candidate)
            last = candidate
    index = np.asarray(counted, dtype=int)
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def frequency(time, value, start, stop, where):
    """Frequency (Hz) between the first and last counted crossing in [start, stop], cycles and crossings.

    A window whose periods spread by more than SPREAD is refused; where names it in
    the error, such as "code 7, VTUNE 0 V"."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = value[(time >= start) & (time <= stop)]
    depth = ARM * (np.max(inside) - np.min(inside)) / 2 if len(inside) else 0.0

    crossings = rising_crossings(time, value, depth)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    cycles = len(crossings) - 1
    if cycles < 1:
        return math.nan, max(cycles, 0), crossings

    periods = np.diff(crossings)
    spread = (np.max(periods) - np.min(periods)) / np.mean(periods)
    if not spread <= SPREAD:
        raise BandsError(f"{where} window {start * 1e9:.4g} to {stop * 1e9:.4g} ns: periods spread "
                         f"{spread * 100:.3g} % ({np.min(periods) * 1e12:.4g} to {np.max(periods) * 1e12:.4g} ps "
                         f"over {cycles} cycles), more than {SPREAD * 100:g} %")
    return cycles / (crossings[-1] - crossings[0]), cycles, crossings


def mean_over(time, value, start, stop):
    """Time average of value between start and stop, by the trapezoid rule."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BandsError(f"fewer than two points between {start:.4g} s and {stop:.4g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# ----------------------------------------------------------------------
# Devices of the core, from the simulated netlist
# ----------------------------------------------------------------------

def subcircuits(text):
    """Ports and X cards of every .subckt in a netlist, by lower-case name."""
    found, current = {}, None
    for _, card in logical_lines(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise BandsError(f"a .subckt line without a name: {card!r}")
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            found[current][1].append([w.lower() for w in words if "=" not in w])
    return found


def instance_nets(deck_text, instance=INSTANCE, cells=CELLS):
    """Cell of the deck's instance of the core, and the nets it sits on in port order."""
    for _, card in logical_lines(deck_text, title=True):
        words = [w.lower() for w in card.split() if "=" not in w]
        if words[0] == instance:
            if words[-1] not in cells:
                raise BandsError(f"{instance} is an instance of {words[-1]}, not of {' or '.join(cells)}")
            return words[-1], words[1:-1]
    raise BandsError(f"the deck has no instance {instance} of {' or '.join(cells)}")


def devices(cells_text, deck_text, instance=INSTANCE, cells=CELLS):
    """Every leaf device under the core's instance, as (path, model, top-level nets)."""
    library = subcircuits(cells_text)
    cell, top = instance_nets(deck_text, instance, cells)
    if cell not in library:
        raise BandsError(f"the simulated netlist holds no subcircuit {cell}")

    found = []

    def walk(name, path, nets):
        ports, cards = library[name]
        if len(ports) != len(nets):
            raise BandsError(f"{path} has {len(nets)} nets for the {len(ports)} ports of {name}")
        local = dict(zip(ports, nets))

        def net(word):
            if word in ("0", "gnd"):
                return "0"
            return local.get(word, f"{path}.{word}")

        for words in cards:
            child, model, pins = f"{path}.{words[0]}", words[-1], words[1:-1]
            if model in library:
                walk(model, child, [net(pin) for pin in pins])
            else:
                found.append((child, model, [net(pin) for pin in pins]))

    walk(cell, instance, top)
    if not found:
        raise BandsError(f"no device found under {instance}")
    return found


def terminal_names(model, count):
    names = TERMINALS.get(model)
    if names is None or len(names) != count:
        return tuple(f"pin{index + 1}" for index in range(count))
    return names


# ----------------------------------------------------------------------
# One code from its waveform file
# ----------------------------------------------------------------------

def trace(raw, name, path):
    try:
        return np.asarray(raw.get_trace(name).get_wave(), dtype=float)
    except Exception:
        raise BandsError(f"{path} has no trace {name}") from None


def read_code(path, code, windows, device_list):
    path = Path(path)
    if not path.is_file():
        raise BandsError(f"no waveform file {path}")
    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as error:
        raise BandsError(f"cannot read {path}: {error}") from None

    time = np.abs(trace(raw, "time", path))
    waves = {}

    def checked(name):
        values = trace(raw, name, path)
        if len(values) != len(time) or not np.all(np.isfinite(values)):
            raise BandsError(f"{path}: trace {name} is short or not finite")
        return values

    def wave(net):
        if net == "0":
            return np.zeros_like(time)
        if net not in waves:
            waves[net] = checked(f"v({net})")
        return waves[net]

    if not np.all(np.isfinite(time)):
        raise BandsError(f"{path}: time is not finite")
    supply = checked("i(vdd)")
    # the run ends at the deck's stop time, within rounding
    if time[-1] < windows.stop * (1 - 1e-9):
        raise BandsError(f"{path} ends at {time[-1]:.4g} s, before {windows.stop:.4g} s")

    differential = wave("outp") - wave("outn")
    frequencies, cycles, power, amplitude, spans, levels = [], [], [], 0.0, [], []
    for vtune, start, stop in windows.spans(time[-1]):
        found, count, crossings = frequency(time, differential, start, stop, f"code {code}, VTUNE {vtune}")
        if count < MIN_CYCLES:
            raise BandsError(f"code {code}: {count} cycles between {start * 1e9:.3f} and "
                             f"{stop * 1e9:.3f} ns, fewer than {MIN_CYCLES}")
        frequencies.append(found)
        cycles.append(count)
        spans.append((crossings[0], crossings[-1]))
        power.append(-mean_over(time, wave("vdd") * supply, crossings[0], crossings[-1]))
        levels.append(mean_over(time, wave("ct"), crossings[0], crossings[-1]))
        inside = (time >= crossings[0]) & (time <= crossings[-1])
        amplitude = max(amplitude, float(np.max(np.abs(differential[inside]))))

    steady = np.zeros_like(time, dtype=bool)
    for first, last in spans:
        steady |= (time >= first) & (time <= last)
    worst = None
    for name, model, nets in device_list:
        labels = terminal_names(model, len(nets))
        for (label_a, net_a), (label_b, net_b) in itertools.combinations(zip(labels, nets), 2):
            if net_a == net_b:
                continue
            volts = float(np.max(np.abs(wave(net_a)[steady] - wave(net_b)[steady])))
            if worst is None or volts > worst.volts:
                worst = Stress(volts, name, f"{label_a}-{label_b}", code)

    return Band(code, frequencies[0], frequencies[1], tuple(cycles), max(power), amplitude, worst,
                tuple(levels))


# ----------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------

def read_log(path):
    """I1 and I2 volts by code from the bands lines of a run log.

    Raises when IBIAS differs between codes, which means that the mismatch
    of the run was drawn again between them."""
    def parse(line, number):
        match = LINE.match(line)
        if not match:
            raise BandsError(f"line {number} cannot be read: {line.strip()!r}")
        code_text, i1_text, i2_text, ibias_text, _ = match.groups()
        if not code_text.isdigit() or int(code_text) not in CODES:
            raise BandsError(f"line {number}: code {code_text!r} is not one of 0 to 15")
        values = [finite(text, name, number, BandsError)
                  for text, name in ((i1_text, "I1"), (i2_text, "I2"), (ibias_text, "IBIAS"))]
        return int(code_text), values

    rows = tagged_rows(path, TAG, parse, lambda row: row[0], lambda code: f"code {code}", BandsError)
    applied = {code: (values[0], values[1]) for code, values in rows.values()}
    reference = {code: values[2] for code, values in rows.values()}
    missing = [code for code in CODES if code not in applied]
    if missing:
        raise BandsError(f"{path} has no line for code {', '.join(map(str, missing))}")
    spread = max(reference.values()) - min(reference.values())
    if not spread <= SAME_DRAW:
        raise BandsError(f"IBIAS spreads {spread:.3g} V over the codes; the mismatch was drawn again")
    return applied


def _time(number, unit, name):
    scale = {"n": 1e-9, "p": 1e-12, "": 1.0}[unit.lower()]
    try:
        value = float(number) * scale
    except ValueError:
        raise BandsError(f"{name} = {number}{unit} is not a time") from None
    if not math.isfinite(value) or not value > 0:
        raise BandsError(f"{name} = {number}{unit} is not a positive time")
    return value


def _seconds(pattern, name, deck_text):
    found = pattern.findall(deck_text)
    if len(found) != 1:
        raise BandsError(f"the deck sets .param {name} {len(found)} times, not once")
    return _time(*found[0], f".param {name}")


def run_stop(deck_text):
    """Stop time of the deck's one transient."""
    found = TRAN.findall(deck_text)
    if len(found) != 1:
        raise BandsError(f"the deck runs tran {len(found)} times, not once")
    return _time(*found[0], "the tran stop time")


def windows(deck_text):
    """Counting windows of a bands deck: from tsettle to the VTUNE step at tvtune, and
    from tretune after the step to the end of the run."""
    step = _seconds(VTUNE_STEP, "tvtune", deck_text)
    settle = _seconds(SETTLE, "tsettle", deck_text)
    retune = _seconds(RETUNE, "tretune", deck_text)
    stop = run_stop(deck_text)
    if not settle < step:
        raise BandsError(f"tsettle {settle:.4g} s leaves nothing before the VTUNE step at {step:.4g} s")
    if not step + retune < stop:
        raise BandsError(f"tretune {retune:.4g} s leaves nothing of the run after the VTUNE step "
                         f"at {step:.4g} s, which stops at {stop:.4g} s")
    return Windows(step, settle, retune, stop)


def read_run(folder, vdd):
    """Bands of the sixteen codes from a bands.sp run folder."""
    folder = Path(folder)
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise BandsError(f"no {name} in {folder}")
    deck = (folder / "run.sp").read_text()
    try:
        check_applied(read_log(folder / "run.log"), vdd)
    except LegTableError as error:
        raise BandsError(f"I1 and I2 differ from the table: {error}") from None

    device_list = devices((folder / "cells.spice").read_text(), deck)
    counted = windows(deck)
    return {code: read_code(folder / f"bands_code{code}", code, counted, device_list) for code in CODES}


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def falls(low, high):
    """Fall of frequency from code k to k + 1 at VTUNE 0 V and 1.2 V, by k.

    A higher code adds capacitance, so a monotonic map falls at every step."""
    return {code: (low[code] - low[code + 1], high[code] - high[code + 1]) for code in CODES[:-1]}


def overlaps(low, high):
    """f(k + 1, 1.2 V) - f(k, 0 V), by k: how far band k + 1 reaches over band k."""
    return {code: high[code + 1] - low[code] for code in CODES[:-1]}


def figures(bands):
    """Row figures and the band table, in print order."""
    missing = [code for code in CODES if code not in bands]
    if missing:
        raise BandsError(f"no band for code {', '.join(map(str, missing))}")
    for code in CODES:
        band = bands[code]
        if not band.ct_v:
            raise BandsError(f"code {code} has no CT level")
        for value in (band.f_low_hz, band.f_high_hz, band.power_w, band.stress.volts, *band.ct_v):
            if not math.isfinite(value):
                raise BandsError(f"code {code} has a figure that is not finite")
        if not band.f_low_hz > 0 or not band.f_high_hz > 0:
            raise BandsError(f"code {code} has a frequency that is not positive")

    low  = [bands[code].f_low_hz for code in CODES]
    high = [bands[code].f_high_hz for code in CODES]

    fall     = falls(low, high)
    overlap  = overlaps(low, high)
    steps    = [(a + b) / 2 for a, b in fall.values()]
    ratios   = [value / step if step > 0 else math.inf for value, step in zip(overlap.values(), steps)]

    found = {
        "f_low_ghz":              min(low + high) / 1e9,
        "f_high_ghz":             max(low + high) / 1e9,
        "least_step_mhz":         min(min(pair) for pair in fall.values()) / 1e6,
        "least_overlap_mhz":      min(overlap.values()) / 1e6,
        "greatest_overlap_ratio": max(ratios),
        "max_power_mw":           max(bands[code].power_w for code in CODES) * 1e3,
        "max_device_v":           max(bands[code].stress.volts for code in CODES),
        "ct_low_v":               min(min(bands[code].ct_v) for code in CODES),
        "ct_high_v":              max(max(bands[code].ct_v) for code in CODES),
        "vtune_range_steps":      range_in_steps(low, high),
    }
    for code in CODES:
        found[f"f_code_{code}_vtune_0_ghz"]   = low[code] / 1e9
        found[f"f_code_{code}_vtune_1v2_ghz"] = high[code] / 1e9
    for code in CODES:
        found[f"amp_code_{code}_mv"] = bands[code].amplitude_v * 1e3
    return found


def range_in_steps(low, high, inductance=INDUCTANCE):
    """VTUNE's mean range of node capacitance over the codes, in mean bank steps.

    Each frequency is turned into the node capacitance that resonates half the
    inductance; a step is the change from code 0 to code 15 at either VTUNE end,
    over 15. A map with no fall from code 0 to code 15 gives infinity."""
    def node(f):
        return 2 / ((2 * math.pi * f) ** 2 * inductance)
    step = (node(low[-1]) - node(low[0]) + node(high[-1]) - node(high[0])) / (2 * (len(low) - 1))
    spans = [node(f_low) - node(f_high) for f_low, f_high in zip(low, high)]
    if not step > 0:
        return math.inf
    return sum(spans) / len(spans) / step


def worst_stress(bands):
    return max((bands[code].stress for code in CODES), key=lambda stress: stress.volts)


def _number(value):
    # An undefined ratio (no fall between two codes) prints as a number that fails its row.
    if math.isinf(value):
        return "1e+99"
    return format(value, ".12g")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.benches.bands",
                                     description="Band table and figures of vco_core from a bands.sp run.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--drop-waves", action="store_true",
                        help="delete the waveform files once every figure is printed")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if not folder or vdd is None:
        print("bands: give the run folder and --vdd, or set SIGNOFF_DIR and SIGNOFF_VDD", file=sys.stderr)
        return 2

    try:
        bands = read_run(folder, float(vdd))
        found = figures(bands)
    except (BandsError, ValueError) as error:
        print(f"bands: {error}", file=sys.stderr)
        return 1

    print("bands table: code, f at VTUNE 0 V and 1.2 V (GHz), cycles, power (mW), amplitude (mV), "
          "CT level at VTUNE 0 V and 1.2 V (V)")
    for code in range(16):
        band = bands[code]
        print(f"bands row {code:2d}  {band.f_low_hz / 1e9:9.4f}  {band.f_high_hz / 1e9:9.4f}  "
              f"{band.cycles[0]:3d} {band.cycles[1]:3d}  {band.power_w * 1e3:7.3f}  {band.amplitude_v * 1e3:7.1f}  "
              f"{band.ct_v[0]:6.4f} {band.ct_v[-1]:6.4f}")
    print(f"bands stress: {worst_stress(bands)}")
    for name, value in found.items():
        print(f"{name} = {_number(value)}")

    # A run of all 16 codes leaves about 140 MB of waveforms, and sign-off makes 33 runs.
    if args.drop_waves:
        for code in CODES:
            (Path(folder) / f"bands_code{code}").unlink()
    return 0


if __name__ == "__main__":
    sys.exit(main())
