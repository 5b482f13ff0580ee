# ----------------------------------------------------------------------
# feed.py   feed inductance of the core's tank wiring
# ----------------------------------------------------------------------

import argparse
import math
import numbers
import sys
from dataclasses import dataclass

import numpy as np

from chrtile.sizing.budget import EXTRACTED_BOTTOM, INDUCTANCE

MU0                 = 4e-7 * math.pi      # H/m
UM                  = 1e-6
TOPMETAL2_THICKNESS = 3.0                 # um, TTM2, SG13G2 Process Specification, Section 2.16
TOPMETAL2_SHEET     = 0.011               # ohm/sq, RPSQ of TopMetal2, libs.tech/parasitics/itf/sg13g2_typ.itf
GMD                 = 0.2235              # geometric mean distance of a bar's section over w + t (Grover)
ARM                 = INDUCTANCE / 2      # lumped inductor, each end to CT
BOTTOM              = EXTRACTED_BOTTOM    # code 15 at VTUNE 0 V on the extracted core

# Per-node capacitances at code 15, extracted at typical, the varactor at VTUNE 0 V: the
# bank and varactor as resized in step 8 (doc/cap_bank.rst, Section 5.1, and the varactor
# bench), the pair of doc/cross_pair.rst, Section 3
CAPACITANCES = {
    "cap_bank":   199.20e-15,
    "cross_pair": 78.24e-15,
    "varactor":   16.22e-15,
}

JOINS        = ("cap_bank", "cross_pair", "varactor")
BANK_ENTRIES = ("near", "middle", "far")
NETS         = ("OUTP", "OUTN")
SIGNS        = {"OUTP": 1, "OUTN": -1}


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


def _spans(first, second):
    along = first.axis
    return sorted((first.start[along], first.end[along])), sorted((second.start[along], second.end[along]))


def _parallel_mutual(first, second, spacing):
    (a1, a2), (b1, b2) = _spans(first, second)
    total = (_primitive(b2 - a1, spacing) + _primitive(b1 - a2, spacing)
             - _primitive(b2 - a2, spacing) - _primitive(b1 - a1, spacing))
    return MU0 / (4 * math.pi) * UM * total * first.direction * second.direction


def _spacing(first, second):
    across = 1 - first.axis
    spacing = abs(first.start[across] - second.start[across])
    return 0.0 if spacing < 1e-9 else spacing


def segment_mutual(first, second):
    """Mutual partial inductance (H) of two segments as filaments, signed by their directions."""
    if first.axis != second.axis:
        return 0.0
    spacing = _spacing(first, second)
    (a1, a2), (b1, b2) = _spans(first, second)
    if spacing == 0.0 and a2 > b1 + 1e-9 and b2 > a1 + 1e-9:
        raise FeedError(f"{first.name} and {second.name} overlap on one line")
    return _parallel_mutual(first, second, spacing)


def piece_mutual(first, second):
    """Mutual partial inductance (H) of two pieces of route, and a piece's self-inductance.

    Pieces cut from one straight bar lie on one line, where the filament form of a piece
    with itself diverges. There the bar's geometric mean distance stands for the spacing,
    for every pair on that line, so that cutting a bar into pieces keeps its inductance.
    """
    if first.axis != second.axis:
        return 0.0
    spacing = _spacing(first, second)
    if spacing > 0.0:
        return segment_mutual(first, second)
    (a1, a2), (b1, b2) = _spans(first, second)
    if first != second and a2 > b1 + 1e-9 and b2 > a1 + 1e-9:
        raise FeedError(f"{first.name} and {second.name} overlap on one line")
    section = (first.width + first.thickness + second.width + second.thickness) / 2
    return _parallel_mutual(first, second, GMD * section)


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


# ----------------------------------------------------------------------
# Energy of the tank current
# ----------------------------------------------------------------------

CODES     = (0, 15)
VTUNES    = (0.0, 1.2)
BAND_ENDS = {0: 1.2, 15: 0.0}      # VTUNE at the top and at the bottom of the band
PORT      = "tank_inductor"


@dataclass(frozen=True)
class NodeCapacitances:
    """Per-node capacitances (F) of the tank's parts at the ends of the code and of VTUNE."""
    bank_off:      float     # code 0
    bank_on:       float     # code 15
    pair:          float
    varactor_low:  float     # VTUNE 0 V
    varactor_high: float     # VTUNE 1.2 V
    port:          float     # the inductor's own, at the feed port

    def __post_init__(self):
        for name, value in vars(self).items():
            _positive(f"{name} capacitance", value)

    def at(self, code, vtune):
        """Capacitance by part at code 0 or 15 and VTUNE 0 or 1.2 V."""
        if code not in CODES:
            raise FeedError(f"code {code!r}: the parts are known at codes 0 and 15 only")
        if vtune not in VTUNES:
            raise FeedError(f"VTUNE {vtune!r} V: the varactor is known at 0 and 1.2 V only")
        return {"cap_bank":   self.bank_on if code == 15 else self.bank_off,
                "cross_pair": self.pair,
                "varactor":   self.varactor_low if vtune == 0.0 else self.varactor_high,
                PORT:         self.port}


# Extracted at typical; the code 15 figures are those of CAPACITANCES.
#   bank_off       148.57 fF, doc/cap_bank.rst, Section 5.1 (c_off_ff)
#   pair           the same at every code, doc/cross_pair.rst, Section 3, of the 19.2 um pair
#   varactor_high  5.36 fF at VTUNE 1.2 V, varactor bench of step 8
#   port           9.17 fF, CP and CN of models/tank_inductor.spice
EXTRACTED = NodeCapacitances(
    bank_off      = 148.57e-15,
    bank_on       = CAPACITANCES["cap_bank"],
    pair          = CAPACITANCES["cross_pair"],
    varactor_low  = CAPACITANCES["varactor"],
    varactor_high = 5.36e-15,
    port          = 9.17e-15,
)


@dataclass(frozen=True)
class Piece:
    """Piece of a tank route between two joins, with its share of the arm's current."""
    segment: Segment
    net:     str
    share:   float
    start:   str       # node names, the feed port is the net's own
    end:     str


def _point(point):
    return tuple(round(value, 6) for value in point)


def cut_tree(net, loads, width):
    """Pieces of one side's routes and the node of each load.

    loads maps a name to (centre line from the feed port, share of the arm's current).
    Every line is cut wherever another load's line turns or ends on it, so each piece
    carries the sum of the shares of the loads beyond it.
    """
    if not loads:
        raise FeedError(f"{net}: no loads")
    lines = {name: segments(net, name, points, width) for name, (points, _) in loads.items()}
    roots = {_point(points[0]) for points, _ in loads.values()}
    if len(roots) != 1:
        raise FeedError(f"{net}: the loads' lines start at {len(roots)} points, not at one feed port")
    joins = {point for found in lines.values() for segment in found for point in (segment.start, segment.end)}

    shares, order = {}, []
    for name, found in lines.items():
        for segment in found:
            along, across = segment.axis, 1 - segment.axis
            low, high = sorted((segment.start[along], segment.end[along]))
            marks = sorted({point[along] for point in joins
                            if abs(point[across] - segment.start[across]) < 1e-9
                            and low + 1e-9 < point[along] < high - 1e-9},
                           reverse=segment.direction < 0)
            marks = [segment.start[along]] + marks + [segment.end[along]]
            for first, second in zip(marks, marks[1:]):
                start, end = list(segment.start), list(segment.start)
                start[along], end[along] = first, second
                key = (_point(start), _point(end))
                if key not in shares:
                    shares[key] = 0.0
                    order.append(key)
                shares[key] += loads[name][1]

    nodes = {roots.pop(): net}
    pieces = []
    for start, end in order:
        for point in (start, end):
            nodes.setdefault(point, f"{net}_{len(nodes)}")
        segment = Segment(f"{net} {nodes[start]} {nodes[end]}", start, end, width)
        pieces.append(Piece(segment, net, shares[(start, end)], nodes[start], nodes[end]))

    # refuses pieces that overlap on one line
    for index, first in enumerate(pieces):
        for second in pieces[index + 1:]:
            piece_mutual(first.segment, second.segment)

    ends = {name: nodes[_point(found[-1].end)] for name, found in lines.items()}
    return pieces, ends


def stored_inductance(matrix, currents):
    """Inductance (H) that stores, with unit current, the energy of currents in partial inductances."""
    if len(matrix) != len(currents) or any(len(row) != len(currents) for row in matrix):
        raise FeedError("the inductance matrix and the currents differ in size")
    return sum(current * other * mutual
               for current, row in zip(currents, matrix) for other, mutual in zip(currents, row))


def ladder_inductance(inductances, capacitances, port=0.0):
    """Series inductance (H) of a ladder: inductances[k] leads on to capacitances[k].

    port is capacitance at the ladder's input, which takes current but none of the ladder's.
    """
    if len(inductances) != len(capacitances) or not capacitances:
        raise FeedError("a ladder needs one inductance for each capacitance")
    for index, (inductance, capacitance) in enumerate(zip(inductances, capacitances)):
        _finite(f"inductance {index}", inductance)
        _positive(f"capacitance {index}", capacitance)
    if port:
        _positive("port capacitance", port)
    total = sum(capacitances) + port
    currents = [sum(capacitances[index:]) / total for index in range(len(capacitances))]
    matrix = [[inductance if row == column else 0.0 for column in range(len(inductances))]
              for row, inductance in enumerate(inductances)]
    return stored_inductance(matrix, currents)


def bus_keys(paths):
    """Path keys of the bank's buses, from the feed port down, the same on both sides."""
    found = [sorted(key for key in paths.get(net, {}) if key.startswith("cap_bank_bus")) for net in NETS]
    if not found[0] or found[0] != found[1]:
        raise FeedError("the core records no bank buses, or not the same on both sides")
    return found[0]


def tank_pieces(paths, width, capacitances):
    """Pieces of both sides with their shares, and the node of each load by net.

    The bank's current enters its bar where the buses join it, an equal share at each. A bus
    that serves more than one column should take more (a listed miss); at codes 0 and 15
    every unit is in one state.
    """
    parts = set(JOINS) | {PORT}
    if set(capacitances) != parts:
        odd = sorted(set(capacitances) ^ parts)
        raise FeedError(f"capacitances differ from those of {', '.join(sorted(parts))} in {', '.join(odd)}")
    for name in sorted(parts):
        _positive(f"{name} capacitance", capacitances[name])
    total = sum(capacitances.values())
    buses = bus_keys(paths)

    pieces, ends = [], {}
    for net in NETS:
        missing = [key for key in ("varactor", "cross_pair") if key not in paths[net]]
        if missing:
            raise FeedError(f"{net}: no path to {', '.join(missing)}")
        loads = {key: (paths[net][key], capacitances["cap_bank"] / len(buses) / total) for key in buses}
        loads.update({key: (paths[net][key], capacitances[key] / total) for key in ("varactor", "cross_pair")})
        found, ends[net] = cut_tree(net, loads, width)
        pieces += found
    return pieces, ends


def inductance_matrix(pieces):
    return [[piece_mutual(first.segment, second.segment) for second in pieces] for first in pieces]


def energy_inductance(pieces):
    """Series inductance per side (H) that stores the energy of the pieces' currents.

    OUTN carries the opposite current, and half the loop is counted for each side.
    """
    currents = [piece.share * SIGNS[piece.net] for piece in pieces]
    return stored_inductance(inductance_matrix(pieces), currents) / 2


# ----------------------------------------------------------------------
# Resonance of the route network
# ----------------------------------------------------------------------

SCAN     = 64        # trial frequencies from a tenth of the lumped resonance up to twice it
BISECT   = 80
SETTLED  = 1e-18     # H, change of the arm's share between passes
PASSES   = 50


@dataclass(frozen=True)
class Network:
    """Coupled inductors between nodes, capacitors to ground and the ports that the arms feed.

    branches are (start, end) node pairs, the current flowing from start to end; matrix
    holds their self and mutual inductances (H). ports maps a port node to the sign of
    its arm's current, +1 and -1 for a differential pair.
    """
    branches:     tuple
    matrix:       np.ndarray
    capacitances: dict
    ports:        dict

    def __post_init__(self):
        if not self.branches:
            raise FeedError("a network needs at least one inductor")
        matrix = np.asarray(self.matrix, dtype=float)
        size = len(self.branches)
        if matrix.shape != (size, size):
            raise FeedError(f"the inductance matrix is {matrix.shape}, not {size} by {size}")
        if not np.all(np.isfinite(matrix)):
            raise FeedError("the inductance matrix is not finite")
        for index, (start, end) in enumerate(self.branches):
            if start == end:
                raise FeedError(f"inductor {index} runs from {start} to itself")
            if not matrix[index, index] > 0:
                raise FeedError(f"inductor {index} from {start} to {end} has a negative or no inductance "
                                f"({float(matrix[index, index])!r} H)")
        if not np.allclose(matrix, matrix.T, rtol=1e-9, atol=0.0):
            raise FeedError("the inductance matrix is not symmetric")
        try:
            np.linalg.cholesky(matrix)
        except np.linalg.LinAlgError:
            raise FeedError("the inductance matrix is not positive definite; "
                            "some coupling stores negative energy") from None
        object.__setattr__(self, "matrix", matrix)

        if not self.capacitances:
            raise FeedError("a network needs at least one capacitance")
        nodes = self.nodes
        for node, value in self.capacitances.items():
            _positive(f"{node} capacitance", value)
            if node not in nodes:
                raise FeedError(f"capacitance at {node}, which no inductor reaches")
        if not self.ports or any(sign not in (1, -1) for sign in self.ports.values()):
            raise FeedError(f"ports {self.ports!r} need signs of +1 or -1")
        for node in self.ports:
            if node not in nodes:
                raise FeedError(f"port {node} is on no inductor")

        # every node must hang from a port, or its voltage is undefined
        reached, stack = set(self.ports), list(self.ports)
        while stack:
            node = stack.pop()
            for start, end in self.branches:
                for near, far in ((start, end), (end, start)):
                    if near == node and far not in reached:
                        reached.add(far)
                        stack.append(far)
        if reached != set(nodes):
            raise FeedError(f"{', '.join(sorted(set(nodes) - reached))} reach no port")

    @property
    def nodes(self):
        found = []
        for pair in self.branches:
            found += [node for node in pair if node not in found]
        return found

    @property
    def side_capacitance(self):
        return sum(self.capacitances.values()) / len(self.ports)


def susceptance(network, omega):
    """Susceptance (S) per side into the ports at omega (rad/s), by modified nodal analysis."""
    nodes = network.nodes
    index = {node: number for number, node in enumerate(nodes)}
    count, size = len(nodes), len(network.branches)
    incidence = np.zeros((count, size))
    for branch, (start, end) in enumerate(network.branches):
        incidence[index[start], branch] = 1.0
        incidence[index[end], branch] = -1.0
    capacitance = np.zeros(count)
    for node, value in network.capacitances.items():
        capacitance[index[node]] = value

    system = np.block([[np.diag(1j * omega * capacitance), incidence],
                       [incidence.T, -1j * omega * network.matrix]])
    drive = np.zeros(count + size, dtype=complex)
    for node, sign in network.ports.items():
        drive[index[node]] = sign
    try:
        solved = np.linalg.solve(system, drive)
    except np.linalg.LinAlgError:
        raise FeedError(f"the network is singular at {omega / (2 * math.pi) / 1e9:.4g} GHz") from None
    impedance = sum(sign * solved[index[node]] for node, sign in network.ports.items()) / len(network.ports)
    return float(np.imag(1 / impedance))


def resonance(network, arm=ARM):
    """Lowest resonance (Hz) of the network with an arm of arm (H) from each port to ground."""
    _positive("arm", arm)
    lumped = 1 / math.sqrt(arm * network.side_capacitance)

    def balance(omega):
        return susceptance(network, omega) - 1 / (omega * arm)

    # Between its poles a lossless port's susceptance rises with frequency (Foster), so
    # the first rise through zero is the lowest resonance and not a pole of the network.
    trials = np.geomspace(lumped / 10, 2 * lumped, SCAN)
    below = balance(trials[0])
    if not below < 0:
        raise FeedError(f"the network holds no resonance near {trials[0] / (2 * math.pi) / 1e9:.4g} GHz or above")
    for low, high in zip(trials, trials[1:]):
        above = balance(high)
        if above >= 0:
            break
    else:
        raise FeedError(f"no resonance below {trials[-1] / (2 * math.pi) / 1e9:.4g} GHz")

    for _ in range(BISECT):
        middle = math.sqrt(low * high)
        if balance(middle) < 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high) / (2 * math.pi)


def lumped_equivalent(network, arm=ARM):
    """Series inductance per side (H) that, with the capacitance lumped at the port, resonates
    with the arm where the network does."""
    omega = 2 * math.pi * resonance(network, arm)
    return 1 / (omega ** 2 * network.side_capacitance) - arm


def resonance_inductance(network, arm=ARM):
    """Lumped equivalent of the network behind the arm shortened by it, so that the network on
    what is left of the arm resonates where the whole arm does with the capacitance lumped."""
    _positive("arm", arm)
    found = 0.0
    for _ in range(PASSES):
        if not found < arm:
            raise FeedError(f"the network's {found * 1e12:.2f} pH leaves no arm of {arm * 1e12:.2f} pH")
        following = lumped_equivalent(network, arm - found)
        if abs(following - found) < SETTLED:
            return following
        found = following
    raise FeedError(f"the arm's share did not settle in {PASSES} passes")


def ladder_network(inductances, capacitances, port=0.0):
    """Network of a ladder: inductances[k] leads on to capacitances[k], port at its input."""
    if len(inductances) != len(capacitances) or not capacitances:
        raise FeedError("a ladder needs one inductance for each capacitance")
    for index, (inductance, capacitance) in enumerate(zip(inductances, capacitances)):
        _finite(f"inductance {index}", inductance)
        _positive(f"capacitance {index}", capacitance)
    nodes = ["input"] + [f"node{index}" for index in range(1, len(inductances) + 1)]
    shunts = dict(zip(nodes[1:], capacitances))
    if port:
        _positive("port capacitance", port)
        shunts["input"] = port
    return Network(tuple(zip(nodes, nodes[1:])), np.diag(np.asarray(inductances, dtype=float)), shunts,
                   {"input": 1})


def tank_loads(ends, capacitances):
    """Capacitance (F) at each node of both sides: the cells where their lines end, an equal
    share of the bank at each bus, and the inductor's own at the feed port."""
    loads = {}
    for net in NETS:
        buses = [key for key in ends[net] if key.startswith("cap_bank_bus")]
        if not buses:
            raise FeedError(f"{net}: no bank buses among the loads")
        for key, node in ends[net].items():
            value = capacitances["cap_bank"] / len(buses) if key in buses else capacitances[key]
            loads[node] = loads.get(node, 0.0) + value
        loads[net] = loads.get(net, 0.0) + capacitances[PORT]
    return loads


def tank_network(pieces, ends, capacitances):
    """Network of both sides' pieces with their mutuals and the cells' capacitances, driven
    differentially at the feed ports."""
    return Network(tuple((piece.start, piece.end) for piece in pieces), np.asarray(inductance_matrix(pieces)),
                   tank_loads(ends, capacitances), dict(SIGNS))


@dataclass
class Figure:
    code:        int
    vtune:       float
    capacitance: dict    # part -> F
    energy:      float   # H per side
    share:       float   # H per side, capacitance share with the bank at the middle of its bar
    resonance:   float   # H per side, lumped equivalent of the network behind the arm it leaves


def figures(core, width, parts=EXTRACTED, arm=ARM):
    """Resonance, energy and capacitance-share figures at codes 0 and 15, each at both VTUNE ends."""
    routes = read_paths(core, width)
    found = []
    for code in CODES:
        for vtune in VTUNES:
            capacitance = parts.at(code, vtune)
            pieces, ends = tank_pieces(core.paths, width, capacitance)
            share = estimate(routes, {name: capacitance[name] for name in JOINS}).effective["middle"]
            network = tank_network(pieces, ends, capacitance)
            found.append(Figure(code, vtune, capacitance, energy_inductance(pieces), share,
                                resonance_inductance(network, arm)))
    return found


def figure_table(found):
    """Lines of the feed figures by code and VTUNE: energy and capacitance share, then resonance."""
    lines = [f"{'code':>4}{'VTUNE V':>9}{'bank fF':>9}{'pair fF':>9}{'varactor fF':>13}{'port fF':>9}"
             f"{'energy pH':>11}{'share pH':>10}{'resonance pH':>14}{'arm pH':>8}"]
    for figure in found:
        femto = {name: value * 1e15 for name, value in figure.capacitance.items()}
        end = "  band end" if BAND_ENDS[figure.code] == figure.vtune else ""
        lines.append(f"{figure.code:4d}{figure.vtune:9.1f}{femto['cap_bank']:9.2f}{femto['cross_pair']:9.2f}"
                     f"{femto['varactor']:13.2f}{femto[PORT]:9.2f}{figure.energy * 1e12:11.2f}"
                     f"{figure.share * 1e12:10.2f}{figure.resonance * 1e12:14.2f}"
                     f"{(ARM - figure.resonance) * 1e12:8.2f}{end}")
    lines += ["energy: each piece weighted by the square of its share of the arm's current, an equal share of the "
              "bank's at each bus",
              "share: the old weighting by C_i / C_total, the bank at the middle of its bar",
              "resonance: the network with the cells' capacitances where they hang, lumped at the port on the arm "
              "it leaves; the estimate",
              f"arm: what is left of {ARM * 1e12:.0f} pH after the resonance figure"]
    return lines


def piece_table(pieces):
    """Lines of the pieces of route with their shares of the arm's current."""
    lines = [f"{'piece':<18}{'um':>8}{'self pH':>9}{'share':>8}"]
    for piece in pieces:
        lines.append(f"{piece.start + ' ' + piece.end:<18}{piece.segment.length:8.2f}"
                     f"{piece_mutual(piece.segment, piece.segment) * 1e12:9.2f}{piece.share:8.4f}")
    lines.append("pieces between joins at code 15, VTUNE 0 V, shares of the arm's current")
    return lines


def table(found, bottom=BOTTOM):
    """Lines of the path table and the feed inductance with its frequency shift."""
    lines = [f"{'path':<18}{'OUTP um':>9}{'OUTN um':>9}{'per side pH':>13}"]
    for name in PATHS:
        lengths = [sum(segment.length for segment in found.paths[name][net]) for net in NETS]
        lines.append(f"{name:<18}{lengths[0]:9.2f}{lengths[1]:9.2f}{found.per_side[name] * 1e12:13.2f}")
    lines.append("centre-line lengths from the feed port")

    lines += ["", "capacitance share at code 15, the weighting that DR-24 replaced",
              "weights C_i / C_total: " + ", ".join(f"{name} {found.weights[name]:.4f}" for name in JOINS),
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

    parts = NodeCapacitances(EXTRACTED.bank_off, capacitances["cap_bank"], capacitances["cross_pair"],
                             capacitances["varactor"], EXTRACTED.varactor_high, EXTRACTED.port)
    core, _ = vco_core.assemble(get_kit("sg13g2"))
    found = estimate(read_paths(core, vco_core.TANK_WIDTH), capacitances)
    pieces, _ = tank_pieces(core.paths, vco_core.TANK_WIDTH, parts.at(15, BAND_ENDS[15]))
    print("\n".join(table(found, args.bottom * 1e9) + [""] + piece_table(pieces) + [""]
                    + figure_table(figures(core, vco_core.TANK_WIDTH, parts))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
