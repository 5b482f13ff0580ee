# ----------------------------------------------------------------------
# budget.py   tank capacitance budget and predicted band ends
# ----------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass

INDUCTANCE = 198e-12        # between OUTP and OUTN; each node sees half
TOP        = 33.9e9         # design ends, 0.8 % outside the coverage rows
BOTTOM     = 28.2e9


class BudgetError(ValueError):
    pass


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
    c_top = node_capacitance(f_top) + sum(share.top for share in shares)
    c_bottom = node_capacitance(f_bottom) + sum(share.bottom for share in shares)
    return Prediction(c_top, c_bottom, resonance(c_top), resonance(c_bottom),
                      node_capacitance(TOP) - c_top, c_bottom - node_capacitance(BOTTOM))
