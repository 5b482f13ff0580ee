# ----------------------------------------------------------------------
# mim.py   cap_cmim MIM capacitors and their model capacitance
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

from chrtile.draw.canvas import Canvas, DrawError
from chrtile.kits import Kit, get_kit

# ----------------------------------------------------------------------
# cap_cmim model (capacitors_mod.lib, cornerCAP.lib)
# ----------------------------------------------------------------------

# w and l enter cmim_core in um, so CJ is per um2 and CJSW per um.
AREA_DENSITY = 1.5e-15          # cap_carea of cap_typ (F/um2)
PERIMETER_DENSITY = 40e-18      # CJSW (F/um), which no corner scales

# corner -> (library section, factor on cap_carea)
CORNERS = {
    "typical": ("cap_typ", 1.0),
    "slow":    ("cap_wcs", 1.1),
    "fast":    ("cap_bcs", 0.9),
}


@dataclass
class Cmim:
    mim: tuple[float, float, float, float]
    bottom: tuple[float, float, float, float]
    top: tuple[float, float, float, float]
    cuts: int


def _number(name: str, value) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise DrawError(f"cap_cmim {name} {value!r} is not a number") from None
    if not value > 0 or math.isinf(value):
        raise DrawError(f"cap_cmim {name} {value} must be positive and finite")
    return value


def _corner_factor(corner: str) -> float:
    if corner not in CORNERS:
        known = ", ".join(CORNERS)
        raise ValueError(f"no cap_cmim corner named {corner!r}; corners: {known}")
    return CORNERS[corner][1]


# ----------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------

def cmim_parts(width: float, length: float, corner: str = "typical") -> tuple[float, float]:
    """Area and perimeter capacitance (F) of one cap_cmim of width x length um at 27 C."""
    width, length = _number("width", width), _number("length", length)
    factor = _corner_factor(corner)
    area = factor * AREA_DENSITY * width * length
    perimeter = 2 * PERIMETER_DENSITY * (width + length)
    return area, perimeter


def cmim_capacitance(width: float, length: float, corner: str = "typical") -> float:
    area, perimeter = cmim_parts(width, length, corner)
    return area + perimeter


def check_cmim(kit: Kit, width: float, length: float) -> None:
    width, length = _number("width", width), _number("length", length)
    for name, value in (("width", width), ("length", length)):
        if not kit.on_grid(value):
            raise DrawError(f"cap_cmim {name} {value} um is off the {kit.grid} um grid")
        if value < kit.rule("MIM.a") - 1e-9:
            raise DrawError(f"cap_cmim {name} {value} um is under MIM.a ({kit.rule('MIM.a')} um)")
    area = width * length
    if area < kit.rule("MIM.f") - 1e-9:
        raise DrawError(f"cap_cmim area {area:.6g} um2 is under MIM.f ({kit.rule('MIM.f')} um2)")
    if area > kit.rule("MIM.g") + 1e-9:
        raise DrawError(f"cap_cmim area {area:.6g} um2 is over MIM.g ({kit.rule('MIM.g')} um2)")


def cmim_side_for(capacitance: float, corner: str = "typical", kit: Kit = None) -> float:
    """Side (um) on the grid of the square cap_cmim nearest to `capacitance` (F)."""
    kit = kit or get_kit("sg13g2")
    target = _number("capacitance", capacitance)
    area_density = _corner_factor(corner) * AREA_DENSITY
    linear = 4 * PERIMETER_DENSITY

    exact = (-linear + math.sqrt(linear ** 2 + 4 * area_density * target)) / (2 * area_density)
    low = kit.grid * math.floor(exact / kit.grid + 1e-9)
    sides = [kit.snap(low), kit.snap(low + kit.grid)]
    side = min(sides, key=lambda s: abs(cmim_capacitance(s, s, corner) - target))
    check_cmim(kit, side, side)
    return side


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def _cut_row(kit: Kit, start: float, extent: float) -> tuple[list[float], float]:
    """Cut positions along one side of the MIM, and their span."""
    size, space, enclosure = kit.rule("TV1.a"), kit.rule("TV1.b"), kit.rule("MIM.d")
    pitch = size + space
    count = int((extent - 2 * enclosure + space) / pitch + 1e-9)
    span = kit.snap(count * size + (count - 1) * space)
    margin = kit.grid * math.floor((extent - span) / 2 / kit.grid + 1e-9)
    first = kit.snap(start + margin)
    return [kit.snap(first + i * pitch) for i in range(count)], span


def draw_cmim(canvas: Canvas, x: float, y: float, width: float, length: float) -> Cmim:
    """One cap_cmim with its MIM box of width x length centred on (x, y); w runs along x."""
    kit = canvas.kit
    check_cmim(kit, width, length)
    if not (kit.on_grid(x) and kit.on_grid(y)):
        raise DrawError(f"cap_cmim centre ({x}, {y}) is off the {kit.grid} um grid")

    # MIM and bottom plate
    # A size of an odd number of grid steps cannot sit exactly on its centre, so the
    # lower left corner is snapped and the MIM stays within half a step of (x, y).
    x1, y1 = kit.snap(x - width / 2), kit.snap(y - length / 2)
    mim = (x1, y1, kit.snap(x1 + width), kit.snap(y1 + length))
    ring = kit.rule("MIM.c")
    bottom = (kit.snap(mim[0] - ring), kit.snap(mim[1] - ring), kit.snap(mim[2] + ring), kit.snap(mim[3] + ring))
    canvas.box("Metal5", *bottom)
    canvas.box("MIM", *mim)

    # Vmim array
    size = kit.rule("TV1.a")
    columns, span_x = _cut_row(kit, mim[0], width)
    rows, span_y = _cut_row(kit, mim[1], length)
    for cx in columns:
        for cy in rows:
            canvas.box("Vmim", cx, cy, kit.snap(cx + size), kit.snap(cy + size))

    # top plate
    enclosure = kit.rule("TV1.d")
    plate_x = max(kit.snap(span_x + 2 * enclosure), kit.rule("TM1.a"))
    plate_y = max(kit.snap(span_y + 2 * enclosure), kit.rule("TM1.a"))
    middle_x, middle_y = kit.snap(columns[0] + span_x / 2), kit.snap(rows[0] + span_y / 2)
    top = (kit.snap(middle_x - plate_x / 2), kit.snap(middle_y - plate_y / 2),
           kit.snap(middle_x + plate_x / 2), kit.snap(middle_y + plate_y / 2))
    canvas.box("TopMetal1", *top)
    return Cmim(mim, bottom, top, len(columns) * len(rows))
