# ----------------------------------------------------------------------
# mos.py   multi-finger MOS rows with shared diffusion
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as kdb

from chrtile.draw.canvas import Canvas, DrawError, new_layout
from chrtile.kits import Kit


@dataclass
class RowGeometry:
    finger_width: float
    length: float
    gates: int
    gate_x: list[float] = field(default_factory=list)
    diffusion_x: list[float] = field(default_factory=list)
    contact_y: list[float] = field(default_factory=list)
    activ: tuple[float, float, float, float] = (0.0, 0.0, 0.0, 0.0)
    strap_low: float = 0.0
    strap_high: float = 0.0
    under_low: float = 0.0
    under_high: float = 0.0
    pad_width: float = 0.0

    @property
    def width(self) -> float:
        return self.activ[2] - self.activ[0]

    @property
    def top(self) -> float:
        return self.activ[3]


def check_size(kit: Kit, finger_width: float, length: float) -> None:
    low, high = kit.FINGER_WIDTH_RANGE
    if not low <= finger_width <= high:
        raise DrawError(f"finger width {finger_width} um is outside the model's {low} to {high} um")
    low, high = kit.LENGTH_RANGE
    if not low <= length <= high:
        raise DrawError(f"gate length {length} um is outside the model's {low} to {high} um")
    for name, value in (("finger width", finger_width), ("gate length", length)):
        if not kit.on_grid(value):
            raise DrawError(f"{name} {value} um is off the {kit.grid} um grid")


def row_geometry(kit: Kit, finger_width: float, length: float, gates: int) -> RowGeometry:
    """Places gates and contact columns of one Activ strip, lower left at the origin."""
    check_size(kit, finger_width, length)
    if gates < 1:
        raise DrawError("a row needs at least one gate")
    cont = kit.rule("Cnt.a")
    end = kit.rule("Cnt.c") + cont + kit.rule("Cnt.f")
    inner = 2 * kit.rule("Cnt.f") + cont
    pitch = length + inner

    geometry = RowGeometry(finger_width, length, gates)
    left = end
    for i in range(gates):
        geometry.gate_x.append(kit.snap(left + i * pitch + length / 2))
    geometry.diffusion_x.append(kit.snap(kit.rule("Cnt.c") + cont / 2))
    for i in range(gates - 1):
        geometry.diffusion_x.append(kit.snap(geometry.gate_x[i] + pitch / 2))
    right = kit.snap(geometry.gate_x[-1] + length / 2 + end)
    geometry.diffusion_x.append(kit.snap(right - kit.rule("Cnt.c") - cont / 2))
    geometry.activ = (0.0, 0.0, right, finger_width)

    # contact column
    usable = finger_width - 2 * kit.rule("Cnt.c")
    space = kit.rule("Cnt.b")
    count = max(1, int((usable + space) // (cont + space) + 1e-9))
    if count == 1:
        geometry.contact_y = [kit.snap(finger_width / 2)]
    else:
        step = (usable - cont) / (count - 1)
        step = kit.grid * int(step / kit.grid + 1e-9)
        span = (count - 1) * step + cont
        first = kit.snap((finger_width - span) / 2 + cont / 2)
        geometry.contact_y = [kit.snap(first + i * step) for i in range(count)]

    # poly strap with contact pads over the top Activ edge
    # Its contact clears both Activ (Cnt.e) and the Metal1 of the diffusion columns (M1.b).
    geometry.pad_width = cont + 2 * kit.rule("Cnt.d")
    column_top = geometry.contact_y[-1] + cont / 2 + kit.rule("M1.c1")
    contact_low = max(finger_width + kit.rule("Cnt.e"), column_top + kit.rule("M1.b"))
    geometry.strap_low = kit.snap(contact_low - kit.rule("Cnt.d"))
    geometry.strap_high = kit.snap(geometry.strap_low + geometry.pad_width)

    # the same pad mirrored below the row, for dummies
    column_low = geometry.contact_y[0] - cont / 2 - kit.rule("M1.c1")
    contact_high = min(-kit.rule("Cnt.e"), column_low - kit.rule("M1.b"))
    geometry.under_high = kit.snap(contact_high + kit.rule("Cnt.d"))
    geometry.under_low = kit.snap(geometry.under_high - geometry.pad_width)
    return geometry


def stripe_width(kit: Kit) -> float:
    return kit.snap(kit.rule("V1.a") + 2 * kit.rule("V1.c"))


def draw_diffusion(canvas: Canvas, geometry: RowGeometry, stripe_ends: dict[int, tuple[float, float]] = None) -> None:
    """Activ, contacts and a Metal1 stripe wide enough for Via1 on every diffusion column."""
    kit = canvas.kit
    canvas.box("Activ", *geometry.activ)
    cont = kit.rule("Cnt.a")
    half = stripe_width(kit) / 2
    low = kit.snap(geometry.contact_y[0] - cont / 2 - kit.rule("M1.c1"))
    high = kit.snap(geometry.contact_y[-1] + cont / 2 + kit.rule("M1.c1"))
    stripe_ends = stripe_ends or {}
    for index, x in enumerate(geometry.diffusion_x):
        for y in geometry.contact_y:
            canvas.centred("Cont", x, y, cont, cont)
        bottom, top = stripe_ends.get(index, (low, high))
        canvas.box("Metal1", kit.snap(x - half), min(low, bottom), kit.snap(x + half), max(high, top))


def draw_gate_unit(canvas: Canvas, geometry: RowGeometry, first: int, count: int) -> None:
    """Poly fingers of one unit joined by a strap above the row."""
    kit = canvas.kit
    bottom = -kit.rule("Gat.c")
    half = geometry.length / 2
    for i in range(first, first + count):
        x = geometry.gate_x[i]
        canvas.box("GatPoly", kit.snap(x - half), bottom, kit.snap(x + half), geometry.strap_low)
    pad = geometry.pad_width / 2
    left = kit.snap(geometry.gate_x[first] - pad)
    right = kit.snap(geometry.gate_x[first + count - 1] + pad)
    canvas.box("GatPoly", left, geometry.strap_low, right, geometry.strap_high)


def gate_contact(canvas: Canvas, geometry: RowGeometry, gate: int) -> tuple[float, float]:
    """Contact on the strap above one gate, with its Metal1 pad."""
    kit = canvas.kit
    cont = kit.rule("Cnt.a")
    x = geometry.gate_x[gate]
    y = kit.snap((geometry.strap_low + geometry.strap_high) / 2)
    canvas.centred("Cont", x, y, cont, cont)
    return x, y


def draw_dummy_gate(canvas: Canvas, geometry: RowGeometry, gate: int) -> tuple[float, float]:
    """Dummy finger whose pad and contact sit below the row, to be tied to its source."""
    kit = canvas.kit
    cont = kit.rule("Cnt.a")
    x = geometry.gate_x[gate]
    half = geometry.length / 2
    pad_high, pad_low = geometry.under_high, geometry.under_low
    canvas.box("GatPoly", kit.snap(x - half), pad_high, kit.snap(x + half), geometry.finger_width + kit.rule("Gat.c"))
    canvas.box("GatPoly", kit.snap(x - geometry.pad_width / 2), pad_low, kit.snap(x + geometry.pad_width / 2), pad_high)
    y = kit.snap((pad_low + pad_high) / 2)
    canvas.centred("Cont", x, y, cont, cont)
    return x, y


# ----------------------------------------------------------------------
# Stand-alone device
# ----------------------------------------------------------------------

SOURCE_BUS = 0.3                  # Metal1 source bus height below the row
POLARITIES = {"n": "nmos", "p": "pmos"}


def source_bus(kit: Kit, geometry: RowGeometry) -> tuple[float, float, float, float]:
    """Metal1 source bus of a stand-alone device, in the device cell."""
    half = stripe_width(kit) / 2
    bottom = kit.snap(geometry.under_low - kit.rule("M1.b") - SOURCE_BUS)
    return (kit.snap(geometry.diffusion_x[0] - half), bottom,
            kit.snap(geometry.diffusion_x[-1] + half), kit.snap(bottom + SOURCE_BUS))


def draw_well(canvas: Canvas, geometry: RowGeometry) -> None:
    """pSD and NWell around the Activ of a PMOS row."""
    kit = canvas.kit
    x1, y1, x2, y2 = geometry.activ
    side = kit.rule("pSD.c")
    # The gate edges lie on the Activ edges across the row, so pSD.i sets the margin there.
    end = max(kit.rule("pSD.c"), kit.rule("pSD.i"))
    canvas.box("pSD", kit.snap(x1 - side), kit.snap(y1 - end), kit.snap(x2 + side), kit.snap(y2 + end))
    well = kit.rule("NW.c")
    canvas.box("NWell", kit.snap(x1 - well), kit.snap(y1 - well), kit.snap(x2 + well), kit.snap(y2 + well))


def draw_nmos(layout: kdb.Layout, kit: Kit, width: float, length: float, fingers: int,
              dummies: bool = False, name: str = None) -> kdb.Cell:
    """One sg13_lv_nmos of total width `width`, sources on the outer columns."""
    return draw_mos(layout, kit, width, length, fingers, dummies, name, polarity="n")


def draw_pmos(layout: kdb.Layout, kit: Kit, width: float, length: float, fingers: int,
              dummies: bool = False, name: str = None) -> kdb.Cell:
    """One sg13_lv_pmos, drawn as draw_nmos inside pSD and its own NWell."""
    return draw_mos(layout, kit, width, length, fingers, dummies, name, polarity="p")


def draw_mos(layout: kdb.Layout, kit: Kit, width: float, length: float, fingers: int,
             dummies: bool = False, name: str = None, polarity: str = "n") -> kdb.Cell:
    """One MOS row of either polarity; the body is left to the caller's ties."""
    if polarity not in POLARITIES:
        raise DrawError(f"polarity {polarity!r} is neither 'n' nor 'p'")
    if fingers < 1:
        raise DrawError("a device needs at least one finger")
    finger_width = width / fingers
    if not kit.on_grid(finger_width):
        raise DrawError(f"finger width {finger_width:.6g} um of {width} um in {fingers} fingers "
                        f"is off the {kit.grid} um grid")
    finger_width = kit.snap(finger_width)
    check_size(kit, finger_width, length)
    if dummies and fingers % 2:
        raise DrawError("dummies need an even finger count, so that both ends are sources")

    extra = 1 if dummies else 0
    gates = fingers + 2 * extra
    geometry = row_geometry(kit, finger_width, length, gates)
    kind = POLARITIES[polarity]
    name = name or f"{kind}_w{width:g}_l{length:g}_nf{fingers}{'_dummies' if dummies else ''}"
    cell = layout.create_cell(name.replace(".", "p"))
    canvas = Canvas(layout, cell, kit)

    cont = kit.rule("Cnt.a")
    half = stripe_width(kit) / 2
    low = kit.snap(geometry.contact_y[0] - cont / 2 - kit.rule("M1.c1"))
    bus = SOURCE_BUS
    source_bottom = source_bus(kit, geometry)[1]
    drains = []
    ends = {}
    for index in range(gates + 1):
        inside = index - extra
        if 0 <= inside <= fingers and inside % 2 == 1:
            drains.append(geometry.diffusion_x[index])
        else:
            ends[index] = (source_bottom, low)
    draw_diffusion(canvas, geometry, ends)

    # gate strap
    draw_gate_unit(canvas, geometry, extra, fingers)
    for gate in range(extra, extra + fingers):
        gate_contact(canvas, geometry, gate)
    strap_y = kit.snap((geometry.strap_low + geometry.strap_high) / 2)
    canvas.box("Metal1", kit.snap(geometry.gate_x[extra] - cont / 2 - kit.rule("M1.c1")), kit.snap(strap_y - cont / 2),
               kit.snap(geometry.gate_x[extra + fingers - 1] + cont / 2 + kit.rule("M1.c1")), kit.snap(strap_y + cont / 2))

    # dummies tied to the outer sources
    if dummies:
        for gate, side in ((0, 0), (gates - 1, gates)):
            x, y = draw_dummy_gate(canvas, geometry, gate)
            inner = 1 if side == 0 else gates - 1
            left = min(geometry.diffusion_x[side], geometry.diffusion_x[inner]) - half
            right = max(geometry.diffusion_x[side], geometry.diffusion_x[inner]) + half
            canvas.box("Metal1", kit.snap(left), kit.snap(y - cont / 2), kit.snap(right), kit.snap(y + cont / 2))

    # source bus on Metal1, drain bus on Metal2 over the row
    first, last = geometry.diffusion_x[0], geometry.diffusion_x[-1]
    canvas.box("Metal1", kit.snap(first - half), source_bottom, kit.snap(last + half), kit.snap(source_bottom + bus))
    if drains:
        via = kit.rule("V1.a")
        y = kit.snap(geometry.finger_width / 2)
        for x in drains:
            canvas.centred("Via1", x, y, via, via)
        edge = kit.snap(via / 2 + kit.rule("Vn.c1"))
        canvas.box("Metal2", kit.snap(drains[0] - edge), kit.snap(y - edge), kit.snap(drains[-1] + edge), kit.snap(y + edge))

    if polarity == "p":
        draw_well(canvas, geometry)
    return cell


def new_device(kit: Kit, width: float, length: float, fingers: int, dummies: bool = False,
               polarity: str = "n") -> tuple[kdb.Layout, kdb.Cell]:
    layout = new_layout(kit)
    return layout, draw_mos(layout, kit, width, length, fingers, dummies, polarity=polarity)
