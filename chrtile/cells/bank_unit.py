# ----------------------------------------------------------------------
# bank_unit.py   differential unit cell of the switched bank
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from chrtile.cells import write_gds
from chrtile.draw.canvas import Canvas, DrawError, new_layout
from chrtile.draw.mim import check_cmim, draw_cmim
from chrtile.draw.mos import check_size
from chrtile.draw.resistor import draw_rppd
from chrtile.draw.ring import Ring, ptap_ring
from chrtile.draw.via import cut_array, via_stack
from chrtile.kits import Kit, get_kit
from chrtile.netlist import read_subcircuit

CELL = "cap_bank_unit"
PORTS = ["OUTP", "OUTN", "G", "NB", "VSS"]
DEVICES = ("XCP", "XCN", "XS", "XRP", "XRN")

# ----------------------------------------------------------------------
# Slice drawing (um)
# ----------------------------------------------------------------------

STRIPE = 0.16               # Metal1 over each contact row, no side enclosure
GATE_GAP = 0.05             # contact to gate space beyond Cnt.f
STRAP = 0.30                # poly strap at each end of the fingers
STRAP_OFFSET = 0.18         # Activ edge to the strap, the finger end cap
PAD_REACH = 0.41            # gate contact to its Via1, along the strap
SPINE_GAP = 0.21            # gate pad to the spine, Mn.b on the Metal2 pad
SPINE_COLUMNS = 4           # Via1 to Via4 columns on the spine
SPINE_INSET = 0.3           # plate edge to the spine's cut rows
MIM_GAP = 0.2               # spine to the MIM edge
EDGE = 0.3                  # plate edge to the unit outline
RESISTOR_GAP = 0.45         # plate edge to the bias resistor's body centre


@dataclass
class UnitSizes:
    cap_width: float
    cap_length: float
    width: float
    length: float
    fingers: int
    resistor_width: float
    resistor_length: float

    @property
    def finger_width(self) -> float:
        return self.width / self.fingers


@dataclass
class UnitGeometry:
    """OUTP-side coordinates of a unit about its centre; the OUTN side is their half turn."""
    width: float                                        # unit outline, x
    height: float                                       # MIM band, y
    mim_x: float                                        # OUTP-side MIM centre
    plate: tuple[float, float, float, float]            # OUTP-side Metal5 plate
    top_plate: tuple[float, float, float, float]        # OUTP-side TopMetal1
    stub: tuple[float, float, float, float]             # OUTP-side TopMetal2 stub
    spine: tuple[float, float]                          # OUTP-side spine, left and right edge
    gate_pad: tuple[float, float]                       # Via1 of the top left gate contact
    bias_head: tuple[float, float]                      # NB end of the OUTP-side resistor
    resistor: tuple[float, float, float, float]         # OUTP-side resistor outline


def sizes_from(kit: Kit, devices) -> UnitSizes:
    """Unit sizes from the devices of a unit schematic, checked for drawing."""
    missing = [name for name in DEVICES if name not in devices]
    if missing:
        raise DrawError(f"{CELL} schematic lacks {', '.join(missing)}")
    cap, other = devices["XCP"], devices["XCN"]
    if (cap.width, cap.length, cap.multiplier) != (other.width, other.length, other.multiplier):
        raise DrawError(f"{CELL}: XCP and XCN differ")
    if cap.multiplier != 1:
        raise DrawError(f"{CELL}: XCP must be one cap_cmim")
    check_cmim(kit, cap.width, cap.length)
    switch = devices["XS"]
    if switch.model != kit.NMOS or switch.multiplier != 1:
        raise DrawError(f"{CELL}: XS must be one {kit.NMOS}")
    if switch.fingers % 2 == 0:
        raise DrawError(f"{CELL}: XS has {switch.fingers} fingers; an odd count keeps the slice point-symmetric")
    # Fingers are drawn centred on the slice axis, so half a finger must lie on the grid too.
    finger = switch.width / switch.fingers
    if not kit.on_grid(finger / 2):
        raise DrawError(f"{CELL}: XS fingers of {finger:.6g} um are not an even number of {kit.grid} um grid steps")
    check_size(kit, kit.snap(finger), switch.length)
    first, second = devices["XRP"], devices["XRN"]
    if (first.width, first.length) != (second.width, second.length):
        raise DrawError(f"{CELL}: XRP and XRN differ")
    return UnitSizes(cap.width, cap.length, switch.width, switch.length, switch.fingers, first.width, first.length)


def read_sizes(kit: Kit, schematic: Path = None) -> UnitSizes:
    ports, devices = read_subcircuit(CELL, schematic)
    if ports != PORTS:
        raise DrawError(f"{CELL} schematic ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    return sizes_from(kit, devices)


# ----------------------------------------------------------------------
# Switch rows
# ----------------------------------------------------------------------

def _rows(kit: Kit, sizes: UnitSizes) -> tuple[list[float], list[float], float]:
    """Gate and stripe centres across the fingers, and the Activ half height."""
    cont = kit.rule("Cnt.a")
    side = kit.rule("Cnt.f") + GATE_GAP
    end = kit.rule("Cnt.c") + cont + side
    inner = 2 * side + cont
    pitch = sizes.length + inner
    half = kit.snap((2 * end + sizes.fingers * sizes.length + (sizes.fingers - 1) * inner) / 2)
    gates = [kit.snap(-half + end + sizes.length / 2 + i * pitch) for i in range(sizes.fingers)]
    stripes = [kit.snap(-half + kit.rule("Cnt.c") + cont / 2)]
    stripes += [kit.snap(gate + pitch / 2) for gate in gates[:-1]]
    stripes.append(kit.snap(half - kit.rule("Cnt.c") - cont / 2))
    return gates, stripes, half


def _contacts(kit: Kit, finger_width: float) -> list[float]:
    cont, space = kit.rule("Cnt.a"), kit.rule("Cnt.b")
    usable = finger_width - 2 * kit.rule("Cnt.c")
    count = max(1, int((usable + space) / (cont + space) + 1e-9))
    if count == 1:
        return [0.0]
    step = kit.grid * int((usable - cont) / (count - 1) / kit.grid + 1e-9)
    first = -(count - 1) * step / 2
    return [kit.snap(first + i * step) for i in range(count)]


# ----------------------------------------------------------------------
# Half unit
# ----------------------------------------------------------------------

def _spine_box(kit: Kit, gate_pad_x: float):
    """Left and right edge of the A spine at the inner edge of the OUTP-side plate."""
    via = kit.rule("Vn.a")
    width = kit.snap(SPINE_COLUMNS * via + (SPINE_COLUMNS - 1) * kit.rule("Vn.b1") + 2 * kit.rule("Vn.c1"))
    right = kit.snap(gate_pad_x - kit.snap(via / 2 + kit.rule("Vn.c1")) - SPINE_GAP)
    return kit.snap(right - width), right


def draw_spine(canvas: Canvas, spine: tuple[float, float], plate, metal1_low: float) -> None:
    """Metal1 to Metal4 bars and Via1 to Via4 arrays under a plate, Metal1 reaching down to metal1_low."""
    s = canvas.kit.snap
    left, right = spine
    low, high = s(plate[1] + SPINE_INSET), s(plate[3] - SPINE_INSET)
    canvas.box("Metal1", left, metal1_low, right, high)
    for metal in ("Metal2", "Metal3", "Metal4"):
        canvas.box(metal, left, low, right, high)
    for cut in ("Via1", "Via2", "Via3", "Via4"):
        cut_array(canvas, cut, left, low, right, high)


def _draw_half(canvas: Canvas, sizes: UnitSizes) -> UnitGeometry:
    """The OUTP side: MIM, plate, spine, A stripes, left strap, gate contact and resistor.

    The OUTN side is this cell turned by 180 degrees, which maps the A stripes on the B
    stripes because the finger count is odd.
    """
    kit = canvas.kit
    s = kit.snap
    cont = kit.rule("Cnt.a")
    gates, stripes, half_h = _rows(kit, sizes)
    half_w = s(sizes.finger_width / 2)
    contacts = _contacts(kit, s(sizes.finger_width))

    # strap and its gate contact above the top A stripe
    strap = (s(-half_w - STRAP_OFFSET - STRAP), s(-half_w - STRAP_OFFSET))
    pad_x = s((strap[0] + strap[1]) / 2)
    top_a = max(y for i, y in enumerate(stripes) if i % 2 == 0)
    contact_y = s(top_a + STRIPE / 2 + kit.rule("M1.b") + kit.rule("M1.c1") + cont / 2)
    canvas.box("GatPoly", strap[0], s(gates[0] - sizes.length / 2), strap[1],
               s(contact_y + cont / 2 + kit.rule("Cnt.d")))
    canvas.centred("Cont", pad_x, contact_y, cont, cont)
    via = kit.rule("V1.a")
    via_y = s(contact_y + PAD_REACH)
    rim = s(via / 2 + kit.rule("V1.c1"))
    canvas.box("Metal1", s(pad_x - rim), s(contact_y - cont / 2 - kit.rule("M1.c1")), s(pad_x + rim),
               s(via_y + rim))
    canvas.centred("Via1", pad_x, via_y, via, via)
    m2 = s(max(kit.rule("Mn.d") / (2 * rim), 2 * rim) / 2 + kit.grid)
    canvas.box("Metal2", s(pad_x - rim), s(via_y - m2), s(pad_x + rim), s(via_y + m2))

    # A stripes out to the spine
    spine_left, spine_right = _spine_box(kit, pad_x)
    reach = s(contacts[-1] + cont / 2 + kit.rule("M1.c1"))
    for index, y in enumerate(stripes):
        if index % 2:
            continue
        for x in contacts:
            canvas.centred("Cont", x, y, cont, cont)
        canvas.box("Metal1", spine_left, s(y - STRIPE / 2), reach, s(y + STRIPE / 2))

    # MIM left of the spine, its plate reaching over the spine
    mim_x = s(spine_left - MIM_GAP - sizes.cap_width / 2)
    cmim = draw_cmim(canvas, mim_x, 0.0, sizes.cap_width, sizes.cap_length)
    plate = (cmim.bottom[0], cmim.bottom[1], s(spine_right + kit.rule("Vn.c1")), cmim.bottom[3])
    canvas.box("Metal5", *plate)

    # resistor to NB in the band below, its A head under the spine
    spine_x = s((spine_left + spine_right) / 2)
    head = kit.rule("Rppd.c") + cont / 2
    centre_x = s(spine_x + head + sizes.resistor_length / 2)
    resistor = draw_rppd(canvas, centre_x, s(plate[1] - RESISTOR_GAP), sizes.resistor_width,
                         sizes.resistor_length, vertical=False)

    # spine cuts up to the plate
    draw_spine(canvas, (spine_left, spine_right), plate, resistor.first[1])

    # TopVia2 column and a TopMetal2 stub on the top plate, two cuts where the plate holds them
    size, space = kit.rule("TV2.a"), kit.rule("TV2.b")
    pitch = s(size + space)
    room = cmim.top[3] - cmim.top[1] - 2 * kit.rule("TV2.c")
    if room < size - 1e-9:
        raise DrawError(f"{CELL}: the MIM's top plate of {cmim.top[3] - cmim.top[1]:g} um holds no TopVia2")
    cuts = 2 if room >= pitch + size - 1e-9 else 1
    offsets = (s(-pitch / 2), s(pitch / 2)) if cuts == 2 else (0.0,)
    for y in offsets:
        canvas.centred("TopVia2", mim_x, y, size, size)
    enclosure = kit.rule("TV2.d")
    half_x = s(max(size / 2 + enclosure, kit.rule("TM2.a") / 2))
    half_y = s(max(offsets[-1] + size / 2 + enclosure, kit.rule("TM2.a") / 2))
    stub = (s(mim_x - half_x), -half_y, s(mim_x + half_x), half_y)
    canvas.box("TopMetal2", *stub)

    # The OUTN-side NB head lands beside this gate contact, and both take a Metal2 riser.
    tail = resistor.second
    riser = s(2 * kit.rule("Mn.a") + kit.rule("Mn.b"))
    if round(abs((tail[0] + tail[2]) / 2 + pad_x), 6) < riser:
        raise DrawError(f"{CELL}: a bias resistor of {sizes.resistor_length:g} um puts its NB head "
                        f"within {riser:g} um of the gate contact")
    return UnitGeometry(width=s(2 * (EDGE - plate[0])), height=s(plate[3] - plate[1]), mim_x=mim_x,
                        plate=plate, top_plate=cmim.top, stub=stub, spine=(spine_left, spine_right),
                        gate_pad=(pad_x, via_y),
                        bias_head=(s((tail[0] + tail[2]) / 2), s((tail[1] + tail[3]) / 2)),
                        resistor=resistor.outline)


def _draw_core(canvas: Canvas, sizes: UnitSizes) -> None:
    """Activ and the poly fingers, which are their own image under the half turn."""
    kit = canvas.kit
    s = kit.snap
    gates, _, half_h = _rows(kit, sizes)
    half_w = s(sizes.finger_width / 2)
    canvas.box("Activ", -half_w, -half_h, half_w, half_h)
    reach = s(half_w + STRAP_OFFSET + STRAP)
    for y in gates:
        canvas.box("GatPoly", -reach, s(y - sizes.length / 2), reach, s(y + sizes.length / 2))


def half_cell(layout: kdb.Layout, kit: Kit, sizes: UnitSizes) -> tuple[kdb.Cell, UnitGeometry]:
    """The half unit of this layout, drawn on first use."""
    name = f"{CELL}_half"
    if layout.has_cell(name):
        scratch = new_layout(kit)
        return layout.cell(name), _draw_half(Canvas(scratch, scratch.create_cell(name), kit), sizes)
    cell = layout.create_cell(name)
    return cell, _draw_half(Canvas(layout, cell, kit), sizes)


def draw_unit(layout: kdb.Layout, kit: Kit, name: str, sizes: UnitSizes) -> tuple[kdb.Cell, UnitGeometry]:
    """One unit cell: the half unit placed as drawn and turned by 180 degrees."""
    if layout.has_cell(name):
        raise DrawError(f"layout already holds a cell named {name!r}")
    half, geometry = half_cell(layout, kit, sizes)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    _draw_core(canvas, sizes)
    canvas.place(half)
    cell.insert(kdb.CellInstArray(half.cell_index(), kdb.Trans(kdb.Trans.R180, 0, 0)))
    return cell, geometry


# ----------------------------------------------------------------------
# Stand-alone unit for sign-off
# ----------------------------------------------------------------------

GATE_LINE_Y = 4.4           # G line on Metal4, above the unit
BIAS_X = -9.4               # NB riser on Metal3, left of the OUTP plate
RING_BOX = (-10.4, -4.6, 10.4, 5.4)


def build(kit: Kit = None, schematic: Path = None) -> tuple[kdb.Layout, kdb.Cell, list[Ring]]:
    kit = kit or get_kit("sg13g2")
    s = kit.snap
    sizes = read_sizes(kit, schematic)
    layout = new_layout(kit)
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top, kit)
    unit, geometry = draw_unit(layout, kit, f"{CELL}_core", sizes)
    canvas.place(unit)

    # gate from the top left contact up to the G line
    x, y = geometry.gate_pad
    width = kit.rule("Mn.a")
    canvas.box("Metal2", s(x - width / 2), y, s(x + width / 2), GATE_LINE_Y)
    via_stack(canvas, x, GATE_LINE_Y, "Metal2", "Metal4")
    canvas.box("Metal4", BIAS_X, s(GATE_LINE_Y - width / 2), s(x + width / 2), s(GATE_LINE_Y + width / 2))
    canvas.pin("Metal4", "G", BIAS_X, s(GATE_LINE_Y - width / 2), s(BIAS_X + 1.0), s(GATE_LINE_Y + width / 2))

    # both NB heads to one riser
    heads = [geometry.bias_head, (-geometry.bias_head[0], -geometry.bias_head[1])]
    for x, y in heads:
        via_stack(canvas, x, y, "Metal1", "Metal3")
        canvas.box("Metal3", s(BIAS_X - width / 2), s(y - width / 2), s(x + width / 2), s(y + width / 2))
    low, high = sorted(y for _, y in heads)
    canvas.box("Metal3", s(BIAS_X - width / 2), s(low - width / 2), s(BIAS_X + width / 2), s(high + width / 2))
    canvas.pin("Metal3", "NB", s(BIAS_X - width / 2), s(-0.5), s(BIAS_X + width / 2), 0.5)

    # tank pins on the TopMetal2 stubs
    x1, y1, x2, y2 = geometry.stub
    canvas.pin("TopMetal2", "OUTP", x1, y1, x2, y2)
    canvas.pin("TopMetal2", "OUTN", -x2, -y2, -x1, -y1)

    # substrate ring
    ring = ptap_ring(canvas, f"{CELL}_ring", "VSS", *RING_BOX)
    o = ring.metal
    canvas.pin("Metal1", "VSS", o[0], o[1], o[2], s(o[1] + ring.metal_width))
    return layout, top, [ring]


def write(path: Path, kit: Kit = None) -> Path:
    return write_gds(build, path, kit)
