# ----------------------------------------------------------------------
# current.py   current density of a conductor against the kit's limit
# ----------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass

# SG13G2 Process Specification, Section 2.15 (11 years at 105 C). A line is held to
# a current a line where the section gives one for its width, else to a density.
LINE_LIMITS = {                 # metal -> (widest line, mA a line)
    "Metal1": (0.36, 0.36),
    "Metal2": (0.30, 0.6),
    "Metal3": (0.30, 0.6),
    "Metal4": (0.30, 0.6),
    "Metal5": (0.30, 0.6),
}
DENSITY_LIMITS = {              # metal -> mA/um
    "Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
    "TopMetal1": 15.0, "TopMetal2": 16.0,
}
CUT_LIMITS = {                  # cut -> mA a cut
    "Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0,
}


class CurrentError(ValueError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
        raise CurrentError(f"{name} {value!r} must be positive and finite")


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise CurrentError(f"{value!r} {name} is not a whole count")


@dataclass
class Use:
    current_ma: float       # in each line or cut
    limit_ma:   float
    fraction:   float       # current over limit


def line_use(metal, width, current_ma, lines=1):
    """Share of the limit that current_ma (split over `lines` parallel lines of width um) takes."""
    _positive("width", width)
    _positive("current", current_ma)
    _count("lines", lines)
    if metal not in DENSITY_LIMITS:
        raise CurrentError(f"no current limit for {metal!r}; metals: {', '.join(DENSITY_LIMITS)}")
    each = current_ma / lines
    narrow = LINE_LIMITS.get(metal)
    limit = narrow[1] if narrow and width <= narrow[0] + 1e-9 else DENSITY_LIMITS[metal] * width
    return Use(each, limit, each / limit)


def cut_use(cut, count, current_ma):
    """Share of the limit a cut takes when count cuts share current_ma evenly."""
    _positive("current", current_ma)
    _count("cuts", count)
    if cut not in CUT_LIMITS:
        raise CurrentError(f"no current limit for {cut!r}; cuts: {', '.join(CUT_LIMITS)}")
    each = current_ma / count
    return Use(each, CUT_LIMITS[cut], each / CUT_LIMITS[cut])
