# ----------------------------------------------------------------------
# resistor.py   straight rppd poly resistors and their model
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

from chrtile.draw.canvas import Canvas, DrawError
from chrtile.kits import Kit, get_kit

Box = tuple[float, float, float, float]

# ----------------------------------------------------------------------
# Model values (resistors_mod.lib subckt rppd, cornerRES.lib)
# ----------------------------------------------------------------------

SHEET = {                 # rsh_rppd, ohm per square
    "typical": 260.0,     # res_typ
    "slow":    286.0,     # res_wcs
    "fast":    234.0,     # res_bcs
}
HEAD_SPEC = 35.0          # rzspec, ohm um for each head

# The subckt passes w + 0.006 um to r3_cmc, whose own xw adds another
# 0.006 um, so the body conducts over w + 0.012 um.
WIDTH_OFFSET = 0.012

# dfinf and dp scale r0 but cancel at zero bias, so they are left out.


@dataclass
class Rppd:
    first: Box            # Metal1 terminal at the low end (bottom or left)
    second: Box           # Metal1 terminal at the high end
    body: Box             # PolyRes under SalBlock, the model's w by l
    outline: Box          # pSD and EXTBlock


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

def _number(name: str, value, error=ValueError) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"rppd {name} {value!r} is not a number")
    return float(value)


def _positive(name: str, value, error=ValueError) -> float:
    value = _number(name, value, error)
    if value <= 0:
        raise error(f"rppd {name} {value} must be positive")
    return value


def _sheet(corner: str) -> float:
    if corner not in SHEET:
        raise ValueError(f"unknown corner {corner!r}; corners: {', '.join(sorted(SHEET))}")
    return SHEET[corner]


def _checked(kit: Kit, name, value, rule, meaning, error) -> float:
    value = _number(name, value, error)
    least = kit.rule(rule)
    if value < least - 1e-9:
        raise error(f"rppd {name} {value} um is under {rule}{meaning} ({least} um)")
    if not kit.on_grid(value):
        raise error(f"rppd {name} {value} um is off the {kit.grid} um grid")
    return value


def check_width(kit: Kit, width, error=DrawError) -> float:
    return _checked(kit, "width", width, "Rppd.a", "", error)


def check_length(kit: Kit, length, error=DrawError) -> float:
    return _checked(kit, "length", length, "Rppd.e", ", the least SalBlock length", error)


# ----------------------------------------------------------------------
# Resistance
# ----------------------------------------------------------------------

def rppd_resistance(width: float, length: float, corner: str = "typical") -> float:
    """Zero-bias resistance in ohms of one straight rppd, width and length in um, at 27 C."""
    width = _positive("width", width)
    length = _positive("length", length)
    sheet = _sheet(corner)
    return 2 * HEAD_SPEC / width + sheet * length / (width + WIDTH_OFFSET)


def rppd_length_for(resistance: float, width: float, corner: str, kit: Kit = None) -> float:
    """Least drawable length in um that reaches `resistance` ohms at `corner`."""
    kit = kit or get_kit("sg13g2")
    resistance = _positive("resistance", resistance)
    width = check_width(kit, width, ValueError)
    sheet = _sheet(corner)

    body = resistance - 2 * HEAD_SPEC / width
    steps = math.ceil(body * (width + WIDTH_OFFSET) / sheet / kit.grid - 1e-6)
    length = kit.snap(max(steps * kit.grid, kit.rule("Rppd.e")))

    # rounding can leave the exact step a hair short
    while rppd_resistance(width, length, corner) < resistance:
        length = kit.snap(length + kit.grid)
    return length


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def draw_rppd(canvas: Canvas, x: float, y: float, width: float, length: float, vertical: bool = True) -> Rppd:
    """One straight rppd with its body centred on (x, y) and a contact head at each end."""
    kit = canvas.kit
    width = check_width(kit, width)
    length = check_length(kit, length)
    x = _number("centre x", x, DrawError)
    y = _number("centre y", y, DrawError)
    across, along = (x, y) if vertical else (y, x)
    for edge in (across - width / 2, along - length / 2):
        if not kit.on_grid(edge):
            raise DrawError(f"rppd body edge at {edge:.4f} um is off the {kit.grid} um grid; "
                            f"an odd number of grid steps needs the centre on a half step")

    def place(u1, v1, u2, v2) -> Box:
        if vertical:
            return (kit.snap(x + u1), kit.snap(y + v1), kit.snap(x + u2), kit.snap(y + v2))
        return (kit.snap(x + v1), kit.snap(y + u1), kit.snap(x + v2), kit.snap(y + u2))

    def draw(layer, u1, v1, u2, v2) -> Box:
        box = place(u1, v1, u2, v2)
        canvas.box(layer, *box)
        return box

    half, end = width / 2, length / 2
    cont = kit.rule("Cnt.a")
    poly_over = kit.rule("Cnt.d")
    gap = kit.rule("Rppd.c")
    head = gap + cont + poly_over

    # poly strip, resistor marker, silicide block
    draw("GatPoly", -half, -end - head, half, end + head)
    body = draw("PolyRes", -half, -end, half, end)
    side = kit.rule("Sal.c")
    draw("SalBlock", -half - side, -end, half + side, end)

    # implant and extension block over the whole strip
    implant = kit.rule("Rppd.b")
    outline = draw("pSD", -half - implant, -end - head - implant, half + implant, end + head + implant)
    block = kit.rule("Rppd.d")
    draw("EXTBlock", -half - block, -end - head - block, half + block, end + head + block)

    # contact rows, exactly Rppd.c from the SalBlock
    pitch = cont + kit.rule("Cnt.b")
    count = max(1, int((width - 2 * poly_over + kit.rule("Cnt.b")) / pitch + 1e-9))
    first = -(count - 1) * pitch / 2
    reach = cont / 2 + kit.rule("M1.c1")
    rim = half - poly_over + kit.rule("M1.c1")
    terminals = []
    for sign in (-1, 1):
        v = sign * (end + gap + cont / 2)
        for i in range(count):
            u = first + i * pitch
            draw("Cont", u - cont / 2, v - cont / 2, u + cont / 2, v + cont / 2)
        terminals.append(draw("Metal1", -rim, v - reach, rim, v + reach))
    return Rppd(terminals[0], terminals[1], body, outline)
