# ----------------------------------------------------------------------
# budget.py   tank capacitance budget and predicted band ends
# ----------------------------------------------------------------------

import argparse
import math
import numbers
import sys
from dataclasses import dataclass

INDUCTANCE       = 198e-12      # between OUTP and OUTN; each node sees half
TOP              = 33.9e9       # ends of a prediction, 0.8 % outside the coverage rows
BOTTOM           = 28.2e9
EXTRACTED_TOP    = 33.72e9      # ends of the extracted core, 0.3 % outside
EXTRACTED_BOTTOM = 28.37e9


class BudgetError(ValueError):
    pass


def _finite(name, value):
    if isinstance(value, bool) or not (isinstance(value, numbers.Real) and math.isfinite(value)):
        raise BudgetError(f"{name} {value!r} must be a finite number")


def _positive(name, value):
    if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
        raise BudgetError(f"{name} {value!r} must be positive and finite")


def node_capacitance(frequency, inductance=INDUCTANCE):
    """Capacitance per node (F) that resonates half the inductance at frequency (Hz)."""
    _positive("frequency", frequency)
    _positive("inductance", inductance)
    return 1 / ((2 * math.pi * frequency) ** 2 * inductance / 2)


def resonance(capacitance, inductance=INDUCTANCE):
    """Frequency (Hz) of a node capacitance (F) on half the inductance."""
    _positive("capacitance", capacitance)
    _positive("inductance", inductance)
    return 1 / (2 * math.pi * math.sqrt(capacitance * inductance / 2))


# ----------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------

@dataclass
class Share:
    """Capacitance per node added after layout, at the top and bottom of the band (F)."""
    name:   str
    top:    float
    bottom: float


@dataclass
class Prediction:
    c_top:        float
    c_bottom:     float
    f_top:        float
    f_bottom:     float
    top_margin:    float     # F per node below the capacitance of TOP; negative misses
    bottom_margin: float     # F per node above the capacitance of BOTTOM


def predict(f_top, f_bottom, shares):
    """Band ends after layout from schematic-level ends and the shares that layout adds."""
    _positive("top", f_top)
    _positive("bottom", f_bottom)
    if not f_top > f_bottom:
        raise BudgetError(f"the top {f_top!r} Hz must lie above the bottom {f_bottom!r} Hz")
    shares = list(shares)
    for share in shares:
        if not isinstance(share, Share):
            raise BudgetError(f"{share!r} is not a Share")
        _finite(f"{share.name} top share", share.top)
        _finite(f"{share.name} bottom share", share.bottom)
    c_top = node_capacitance(f_top) + sum(share.top for share in shares)
    c_bottom = node_capacitance(f_bottom) + sum(share.bottom for share in shares)
    for end, capacitance in (("top", c_top), ("bottom", c_bottom)):
        if not capacitance > 0:
            raise BudgetError(f"the shares leave {capacitance * 1e15:.3f} fF per node at the {end}")
    return Prediction(c_top, c_bottom, resonance(c_top), resonance(c_bottom),
                      node_capacitance(TOP) - c_top, c_bottom - node_capacitance(BOTTOM))


def available_ratio(prediction):
    """Capacitance ratio c_bottom / c_top of a prediction."""
    return prediction.c_bottom / prediction.c_top


def unexplained(f_top, f_bottom, base_top, base_bottom, shares):
    """Capacitance per node (F) at the top and bottom that a measured band holds beyond a prediction.

    The prediction is made from the base ends and the shares; a positive figure means that
    the measured band holds more capacitance than predicted there."""
    _positive("measured top", f_top)
    _positive("measured bottom", f_bottom)
    if not f_top > f_bottom:
        raise BudgetError(f"the measured top {f_top!r} Hz must lie above the bottom {f_bottom!r} Hz")
    found = predict(base_top, base_bottom, shares)
    return node_capacitance(f_top) - found.c_top, node_capacitance(f_bottom) - found.c_bottom


# ----------------------------------------------------------------------
# Design ends and centring
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Ends:
    """A pair of design ends (Hz) that the band must reach."""
    name:   str
    top:    float
    bottom: float

    def __post_init__(self):
        _positive(f"{self.name} top", self.top)
        _positive(f"{self.name} bottom", self.bottom)
        if not self.top > self.bottom:
            raise BudgetError(f"{self.name}: the top {self.top!r} Hz must lie above "
                              f"the bottom {self.bottom!r} Hz")


PREDICTION_ENDS = Ends("prediction", TOP, BOTTOM)
EXTRACTED_ENDS  = Ends("extracted", EXTRACTED_TOP, EXTRACTED_BOTTOM)


def needed_ratio(ends):
    """Capacitance ratio between the bottom and top design ends."""
    return node_capacitance(ends.bottom) / node_capacitance(ends.top)


@dataclass
class Centring:
    ends:          Ends
    top_margin:    float     # F per node below the top end's capacitance; negative misses
    bottom_margin: float     # F per node above the bottom end's capacitance
    trim:          float     # F per node added at both ends; negative removes
    centred:       bool      # both ends met once the trim is added


def centring(prediction, ends=PREDICTION_ENDS):
    """Margins of a prediction against a pair of design ends and the trim that centres it."""
    c_top, c_bottom = node_capacitance(ends.top), node_capacitance(ends.bottom)
    swing = prediction.c_bottom - prediction.c_top
    # trim that puts the geometric mean of the band's capacitances on that of the ends
    trim = (math.sqrt(swing ** 2 + 4 * c_top * c_bottom) - prediction.c_top - prediction.c_bottom) / 2
    # A common trim keeps the difference between the band's capacitances, not their ratio,
    # so the band can be centred only if that difference reaches the ends' difference.
    return Centring(ends, c_top - prediction.c_top, prediction.c_bottom - c_bottom, trim,
                    swing >= c_bottom - c_top)


# ----------------------------------------------------------------------
# Placement on bands_low
# ----------------------------------------------------------------------

def placement_scale(f_now, f_target, c_scaled, inductance=INDUCTANCE):
    """Factor on the scaled capacitance per node (F) that moves a band end from f_now to f_target (Hz).

    The scaled part is what the unit MIM, its switch slice and the varactor hold at that end;
    the rest of the node is taken as fixed."""
    _positive("scaled capacitance", c_scaled)
    now, target = node_capacitance(f_now, inductance), node_capacitance(f_target, inductance)
    if not c_scaled < now:
        raise BudgetError(f"the scaled {c_scaled * 1e15:.3f} fF is not under the node's {now * 1e15:.3f} fF")
    factor = (target - (now - c_scaled)) / c_scaled
    if not factor > 0:
        raise BudgetError(f"no scale reaches {f_target / 1e9:.4f} GHz: the fixed "
                          f"{(now - c_scaled) * 1e15:.3f} fF alone exceeds its {target * 1e15:.3f} fF")
    return factor


def secant_scale(first, second, f_target, inductance=INDUCTANCE):
    """Scale that puts a band end on f_target from two trials, each (scale, frequency in Hz).

    The node capacitance is taken as linear in the scale between and beyond the trials."""
    (k1, f1), (k2, f2) = first, second
    _positive("first scale", k1)
    _positive("second scale", k2)
    c1, c2 = node_capacitance(f1, inductance), node_capacitance(f2, inductance)
    if k1 == k2 or c1 == c2:
        raise BudgetError("the two trials must differ in scale and in frequency")
    factor = k1 + (node_capacitance(f_target, inductance) - c1) * (k2 - k1) / (c2 - c1)
    if not factor > 0:
        raise BudgetError(f"the trials point to a scale of {factor:.4f}")
    return factor


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

# Schematic-level band ends at typical with the pair of 15.2 um and the varactor of 3.7 um,
# code 0 at VTUNE 1.2 V and code 15 at VTUNE 0 V, from `signoff run signoff/vco_core.toml`
# (bands at typical, schematic)
SCHEMATIC_TOP    = 35.6080664193e9
SCHEMATIC_BOTTOM = 28.699009087e9

# Shares per node against those ends, each a cell's extraction against its schematic at
# typical: the pair's pair_op bench (62.898 against 47.099 fF), the bank's bank bench
# (191.85 against 143.30 fF at code 0, 259.76 against 235.58 fF at code 15) and the
# varactor's bench (6.837 against 5.491 fF at VTUNE 1.2 V, 22.615 against 22.233 fF at
# 0 V). The mirror sits on CT, which the differential mode does not see, and the tank
# wiring between the cells is an allowance until the core is laid out. "targets" puts the
# pair at the 42 fF of chrtile architecture, Section 2.4, which the start-up rule does not
# allow, and the tank wiring at 6 fF.
CASES = {
    "present": [Share("cross_pair",   15.799e-15, 15.799e-15),
                Share("cap_bank",     48.544e-15, 24.175e-15),
                Share("varactor",     1.3466e-15, 0.382e-15),
                Share("tail_mirror",  0.0,        0.0),
                Share("tank wiring",  10.0e-15,   10.0e-15)],
    "targets": [Share("cross_pair",   -5.099e-15, -5.099e-15),
                Share("cap_bank",     48.544e-15, 24.175e-15),
                Share("varactor",     1.3466e-15, 0.382e-15),
                Share("tail_mirror",  0.0,        0.0),
                Share("tank wiring",  6.0e-15,    6.0e-15)],
}


# Band ends of the extracted core at typical, code 0 at VTUNE 1.2 V and code 15 at VTUNE
# 0 V, from the bands bench on vco_core_c ("c" extraction, merged by m, 1.6 ns form) in
# `signoff run signoff/vco_core.toml` at step 7
CORE_TOP    = 30.04103e9
CORE_BOTTOM = 26.41613e9


def core_wiring():
    """Tank wiring per node (F) at the top and bottom that the extracted core shows.

    It is what the core holds beyond the schematic ends and the cells' own shares, that is
    the "present" case less its wiring allowance."""
    cells = [share for share in CASES["present"] if share.name != "tank wiring"]
    return unexplained(CORE_TOP, CORE_BOTTOM, SCHEMATIC_TOP, SCHEMATIC_BOTTOM, cells)


def _core_case():
    top, bottom = core_wiring()
    return [share for share in CASES["present"] if share.name != "tank wiring"] + [Share("tank wiring", top, bottom)]


CASES["core"] = _core_case()

# The pair of 19.2 um with a Metal2 strap along each drain stripe holds 78.236 fF per node
# at typical in its pair_op bench, 15.338 fF more than the 62.898 fF of the pair of 15.2 um
# that the other cases hold. "wide pair" is the core case with that much more pair.
WIDE_PAIR = 78.236e-15 - 62.898e-15
CASES["wide pair"] = [Share(share.name, share.top + WIDE_PAIR, share.bottom + WIDE_PAIR)
                      if share.name == "cross_pair" else share for share in CASES["core"]]


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def table(names=None, cases=CASES):
    """Lines of the band and centring tables for the named cases."""
    names = list(cases) if names is None else names
    predictions = {name: predict(SCHEMATIC_TOP, SCHEMATIC_BOTTOM, cases[name]) for name in names}

    lines = [f"{'case':<10}{'top GHz':>8}{'bottom GHz':>12}{'c_top fF':>10}{'c_bottom fF':>13}"
             f"{'ratio':>7}"]
    for name, found in predictions.items():
        lines.append(f"{name:<10}{found.f_top / 1e9:8.3f}{found.f_bottom / 1e9:12.3f}"
                     f"{found.c_top * 1e15:10.2f}{found.c_bottom * 1e15:13.2f}"
                     f"{available_ratio(found):7.3f}")

    lines += ["", f"{'case':<10}{'ends':<12}{'needed':>6}{'top margin fF':>15}"
                  f"{'bottom margin fF':>18}{'trim fF':>9}  centred"]
    for name, found in predictions.items():
        for ends in (PREDICTION_ENDS, EXTRACTED_ENDS):
            plan = centring(found, ends)
            lines.append(f"{name:<10}{ends.name:<12}{needed_ratio(ends):6.3f}"
                         f"{plan.top_margin * 1e15:+15.2f}{plan.bottom_margin * 1e15:+18.2f}"
                         f"{plan.trim * 1e15:+9.2f}  {'yes' if plan.centred else 'no'}")
    return lines


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.sizing.budget",
                                     description="Predicted band, margins and centring trim per node.")
    parser.add_argument("cases", nargs="*", metavar="case",
                        help=f"one of {', '.join(CASES)} (default: all)")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cases if name not in CASES]
    if unknown:
        parser.error(f"no case {', '.join(unknown)}")
    print("\n".join(table(args.cases or None)))
    top, bottom = core_wiring()
    print(f"\ncore: tank wiring measured on the extracted core {top * 1e15:.2f} fF at the top and "
          f"{bottom * 1e15:.2f} fF at the bottom, against the allowance of 10 fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
