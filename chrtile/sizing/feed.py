# ----------------------------------------------------------------------
# feed.py   feed inductance of the core's tank wiring
# ----------------------------------------------------------------------

import argparse
import math
import numbers
import sys
from dataclasses import dataclass

from chrtile.sizing.budget import EXTRACTED_BOTTOM, INDUCTANCE

MU0                 = 4e-7 * math.pi      # H/m
UM                  = 1e-6
TOPMETAL2_THICKNESS = 3.0                 # um, TTM2, SG13G2 Process Specification, Section 2.16
ARM                 = INDUCTANCE / 2      # lumped inductor, each end to CT
BOTTOM              = EXTRACTED_BOTTOM    # code 15 at VTUNE 0 V on the extracted core

# Per-node capacitances at code 15, extracted at typical (doc/vco_core.rst, Section 6),
# the varactor at VTUNE 0 V
CAPACITANCES = {
    "cap_bank":   259.76e-15,
    "cross_pair": 62.90e-15,
    "varactor":   22.62e-15,
}

JOINS        = ("cap_bank", "cross_pair", "varactor")
BANK_ENTRIES = ("near", "middle", "far")
NETS         = ("OUTP", "OUTN")


class FeedError(ValueError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
        raise FeedError(f"{name} {value!r} must be positive and finite")


def _finite(name, value):
    if isinstance(value, bool) or not (isinstance(value, numbers.Real) and math.isfinite(value)):
        raise FeedError(f"{name} {value!r} must be a finite number")


# ----------------------------------------------------------------------
# Partial inductances
# ----------------------------------------------------------------------

def bar_inductance(length, width, thickness=TOPMETAL2_THICKNESS):
    """Partial self-inductance (H) of a straight rectangular bar, dimensions in um (Ruehli, Grover)."""
    _positive("length", length)
    _positive("width", width)
    _positive("thickness", thickness)
    section = width + thickness
    # The closed form is an expansion in (w + t) / l and goes wrong on stubby bars.
    if length < section:
        raise FeedError(f"a bar of {length!r} um is shorter than its width plus thickness ({section!r} um)")
    return MU0 * length * UM / (2 * math.pi) * (math.log(2 * length / section) + 0.5 + 0.2235 * section / length)


def filament_mutual(length, spacing):
    """Mutual partial inductance (H) of two parallel, side-by-side filaments of equal length (um)."""
    _positive("length", length)
    _positive("spacing", spacing)
    ratio = length / spacing
    return MU0 * length * UM / (2 * math.pi) * (math.log(ratio + math.sqrt(1 + ratio ** 2))
                                               - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def _primitive(offset, spacing):
    # second antiderivative of 1 / sqrt(offset^2 + spacing^2)
    if spacing > 0:
        return offset * math.asinh(offset / spacing) - math.hypot(offset, spacing)
    return abs(offset) * math.log(abs(offset)) - abs(offset) if offset else 0.0


@dataclass(frozen=True)
class Segment:
    """Straight, axis-parallel piece of a route, from the end nearer the feed port (um)."""
    name:      str
    start:     tuple
    end:       tuple
    width:     float
    thickness: float = TOPMETAL2_THICKNESS

    def __post_init__(self):
        for label, point in (("start", self.start), ("end", self.end)):
            if not (isinstance(point, tuple) and len(point) == 2):
                raise FeedError(f"{self.name}: {label} {point!r} is not an (x, y) pair")
            for value in point:
                _finite(f"{self.name} {label}", value)
        _positive(f"{self.name} width", self.width)
        _positive(f"{self.name} thickness", self.thickness)
        moved = [abs(b - a) > 1e-9 for a, b in zip(self.start, self.end)]
        if moved == [False, False]:
            raise FeedError(f"{self.name} has no length")
        if all(moved):
            raise FeedError(f"{self.name} runs neither along x nor along y")

    @property
    def axis(self):
        return 0 if abs(self.end[0] - self.start[0]) > 1e-9 else 1

    @property
    def length(self):
        return abs(self.end[self.axis] - self.start[self.axis])

    @property
    def direction(self):
        return 1 if self.end[self.axis] > self.start[self.axis] else -1

    def inductance(self):
        return bar_inductance(self.length, self.width, self.thickness)


def segment_mutual(first, second):
    """Mutual partial inductance (H) of two segments as filaments, signed by their directions."""
    if first.axis != second.axis:
        return 0.0
    along, across = first.axis, 1 - first.axis
    spacing = abs(first.start[across] - second.start[across])
    a1, a2 = sorted((first.start[along], first.end[along]))
    b1, b2 = sorted((second.start[along], second.end[along]))
    if spacing < 1e-9:
        spacing = 0.0
        if a2 > b1 + 1e-9 and b2 > a1 + 1e-9:
            raise FeedError(f"{first.name} and {second.name} overlap on one line")
    total = (_primitive(b2 - a1, spacing) + _primitive(b1 - a2, spacing)
             - _primitive(b2 - a2, spacing) - _primitive(b1 - a1, spacing))
    return MU0 / (4 * math.pi) * UM * total * first.direction * second.direction


def _path_inductance(path):
    total = 0.0
    for i, first in enumerate(path):
        total += first.inductance()
        for second in path[i + 1:]:
            total += 2 * segment_mutual(first, second)
    return total


def side_inductance(outp, outn):
    """Half the loop inductance (H) of the OUTP and OUTN paths, each from its feed port.

    OUTN carries the opposite current, so the mutual term is subtracted. A segment that
    runs across the axis, such as a feeder towards the pair, meets its mirror image with
    the same direction of current, and its mutual term adds.
    """
    outp, outn = list(outp), list(outn)
    if not outp or not outn:
        raise FeedError("both sides need a path")
    cross = sum(segment_mutual(a, b) for a in outp for b in outn)
    return (_path_inductance(outp) + _path_inductance(outn) - 2 * cross) / 2


def effective_inductance(inductances, capacitances):
    """Series inductance per side (H), the path inductances weighted by C_i / C_total."""
    if set(inductances) != set(capacitances):
        missing = sorted(set(inductances) ^ set(capacitances))
        raise FeedError(f"inductances and capacitances differ in {', '.join(map(str, missing))}")
    if not capacitances:
        raise FeedError("no capacitors")
    names = sorted(capacitances)
    for name in names:
        _positive(f"{name} capacitance", capacitances[name])
        _finite(f"{name} inductance", inductances[name])
        if inductances[name] < 0:
            raise FeedError(f"{name} inductance {inductances[name]!r} is negative")
    total = sum(capacitances[name] for name in names)
    return sum(capacitances[name] * inductances[name] for name in names) / total


def shifted(frequency, feed, arm=ARM):
    """Frequency (Hz) once feed (H) is added in series with each arm."""
    _positive("frequency", frequency)
    _positive("arm", arm)
    _finite("feed", feed)
    if arm + feed <= 0:
        raise FeedError(f"feed {feed!r} H leaves no inductance")
    return frequency * math.sqrt(arm / (arm + feed))


# ----------------------------------------------------------------------
# Routes of the core
# ----------------------------------------------------------------------

# path key of the core -> (capacitor, bank entry)
CORE_PATHS = {
    "cap_bank_near": ("cap_bank", "near"),
    "cap_bank":      ("cap_bank", "middle"),
    "cap_bank_far":  ("cap_bank", "far"),
    "varactor":      ("varactor", None),
    "cross_pair":    ("cross_pair", None),
}


def segments(net, name, points, width):
    """Segments along a centre line of points (um), from the feed port on."""
    if not isinstance(points, (list, tuple)) or len(points) < 2:
        raise FeedError(f"{net} {name}: a path needs two points or more, not {points!r}")
    found = []
    for index, (start, end) in enumerate(zip(points, points[1:])):
        found.append(Segment(f"{net} {name} {index}", tuple(start), tuple(end), width))
    return found


def read_paths(core, width):
    """Segments of each side by path name (as PATHS) from an assembled vco_core's centre lines."""
    found = {}
    for net in NETS:
        if net not in core.paths:
            raise FeedError(f"the core has no {net} tank path")
        missing = [key for key in CORE_PATHS if key not in core.paths[net]]
        if missing:
            raise FeedError(f"{net}: no path to {', '.join(missing)}")
        for key, (cell, entry) in CORE_PATHS.items():
            name = _path_name(cell, entry)
            found.setdefault(name, {})[net] = segments(net, name, core.paths[net][key], width)
    return found


# ----------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------

@dataclass
class Estimate:
    paths:     dict     # path name -> {net: [Segment]}
    per_side:  dict     # path name -> H
    weights:   dict     # cell -> C_i / C_total
    effective: dict     # bank entry -> H per side


PATHS = [f"cap_bank {entry}" for entry in BANK_ENTRIES] + ["varactor", "cross_pair"]


def _path_name(cell, entry):
    return f"{cell} {entry}" if entry else cell


def estimate(routes, capacitances=CAPACITANCES):
    """Path inductances and the weighted feed inductance per side for each bank entry.

    routes holds {path name: {net: [Segment]}} for every name of PATHS."""
    if set(capacitances) != set(JOINS):
        odd = sorted(set(capacitances) ^ set(JOINS))
        raise FeedError(f"capacitances differ from those of {', '.join(JOINS)} in {', '.join(odd)}")
    for name in JOINS:
        _positive(f"{name} capacitance", capacitances[name])
    missing = [name for name in PATHS if name not in routes or set(routes[name]) != set(NETS)]
    if missing:
        raise FeedError(f"no OUTP and OUTN path for {', '.join(missing)}")

    per_side = {name: side_inductance(routes[name]["OUTP"], routes[name]["OUTN"]) for name in PATHS}
    effective = {entry: effective_inductance(
        {cell: per_side[_path_name(cell, entry if cell == "cap_bank" else None)] for cell in JOINS}, capacitances)
        for entry in BANK_ENTRIES}
    total = sum(capacitances[name] for name in JOINS)
    weights = {name: capacitances[name] / total for name in JOINS}
    return Estimate({name: routes[name] for name in PATHS}, per_side, weights, effective)


def table(found, bottom=BOTTOM):
    """Lines of the path table and the feed inductance with its frequency shift."""
    lines = [f"{'path':<18}{'OUTP um':>9}{'OUTN um':>9}{'per side pH':>13}"]
    for name in PATHS:
        lengths = [sum(segment.length for segment in found.paths[name][net]) for net in NETS]
        lines.append(f"{name:<18}{lengths[0]:9.2f}{lengths[1]:9.2f}{found.per_side[name] * 1e12:13.2f}")
    lines.append("centre-line lengths from the feed port")

    lines += ["", "weights C_i / C_total: " + ", ".join(f"{name} {found.weights[name]:.4f}" for name in JOINS),
              "", f"{'bank entry':<12}{'feed pH':>9}{'bottom GHz':>12}{'shift %':>9}"]
    for entry in ("middle", "near", "far"):
        frequency = shifted(bottom, found.effective[entry])
        lines.append(f"{entry:<12}{found.effective[entry] * 1e12:9.2f}{frequency / 1e9:12.3f}"
                     f"{(frequency / bottom - 1) * 100:+9.2f}")
    lines.append(f"bottom of the band {bottom / 1e9:.3f} GHz on {ARM * 1e12:.0f} pH per side, "
                 f"TopMetal2 {TOPMETAL2_THICKNESS:.1f} um thick")
    return lines


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.sizing.feed",
                                     description="Series inductance per side of vco_core's tank wiring.")
    for name in JOINS:
        parser.add_argument(f"--{name.replace('_', '-')}", dest=name, type=float, metavar="FF",
                            default=CAPACITANCES[name] * 1e15,
                            help=f"capacitance per node at code 15 (default {CAPACITANCES[name] * 1e15:.2f})")
    parser.add_argument("--bottom", type=float, metavar="GHZ", default=BOTTOM / 1e9,
                        help=f"bottom of the band on {ARM * 1e12:.0f} pH (default {BOTTOM / 1e9:.2f})")
    args = parser.parse_args(argv)

    capacitances = {name: getattr(args, name) * 1e-15 for name in JOINS}
    try:
        for name, value in capacitances.items():
            _positive(f"{name} capacitance", value)
        _positive("bottom", args.bottom)
    except FeedError as error:
        parser.error(str(error))

    from chrtile.blocks import vco_core
    from chrtile.kits import get_kit

    core, _ = vco_core.assemble(get_kit("sg13g2"))
    found = estimate(read_paths(core, vco_core.TANK_WIDTH), capacitances)
    print("\n".join(table(found, args.bottom * 1e9)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
