# ----------------------------------------------------------------------
# cap_bank.py   four-bit switched MIM bank of the VCO core
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from chrtile.cells import write_gds
from chrtile.cells.inverter import draw_inverter
from chrtile.draw.canvas import Canvas, DrawError, new_layout
from chrtile.draw.mim import Cmim, draw_cmim
from chrtile.draw.mos import check_size, row_geometry
from chrtile.draw.resistor import draw_rppd
from chrtile.draw.ring import Ring, ptap_ring
from chrtile.draw.via import via_stack
from chrtile.kits import Kit, get_kit
from chrtile.netlist import read_subcircuit
from chrtile.place.patterns import binary_grid

CELL = "cap_bank"
PORTS = ["OUTP", "OUTN", "B0", "B1", "B2", "B3", "VDD", "VSS"]
BITS = 4
SIDES = {"p": -1, "n": 1}                # P grid left of the axis, N grid mirrored right

# centroid groups of each side: group name -> unit cell name
GROUPS = {side: {f"bit{bit}": f"{CELL}_{side}_bit{bit}" for bit in range(BITS)} for side in SIDES}
DUMMY_CELLS = {side: f"{CELL}_{side}_dummy" for side in SIDES}

# ----------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------

SLOT = 3.0                  # lane and unit switch pitch
LANE = 2.3                  # lane width on Metal2 to Metal4
ROW = 3 * SLOT              # unit row pitch, three lanes a row
COLUMN = 4.6                # unit column pitch, set by TM1.b between a dummy and the OUTP plane
LANE_OF_COLUMN = (0, 1, -1)  # lane offset, in slots, of the units in columns 0, 1 and 2
DUMMY_REACH = 12.4          # axis to the centre of the dummy column beside the switches
GATE_X = (-3.6, -2.9, -2.2, -1.5)        # Metal5 gate line of each bit over the switches
INVERTER_X = (-3.0, -1.0, 1.0, 3.0)      # the same lines over the inverters
SIDE_X = (5.2, 6.2, 7.2, 8.2)            # Metal5 line and bias resistor of each bit, from the axis
RING_X = 9.0                # half width of the switch guard ring's inner box
LINE = 0.3                  # Metal5 gate and bias line width
PORT_BAR = 3.0              # TopMetal1 port bar width

# unit switch, drawn with its gates along x
STRAP_OFFSET = 0.18         # Activ edge to the poly strap
STRAP = 0.30                # poly strap width
STUB = (0.185, 0.445)       # gate Metal1 stub above the Activ
LANE_START = 4.68           # axis to the inner end of every lane
SPINE = 3.9                 # Metal1 length of a lane inside the ring, with Via1 onto Metal2

# bias block under the switches
RESISTOR_TOP = -5.5         # top of the resistors' contact heads
RESISTOR_HEAD = 0.43        # body end to the head's far edge (Rppd.c, Cnt.a and Cnt.d)
NB_DROP = 0.8               # resistor outline to the first NB line
NB_PITCH = 0.6              # NB line pitch on Metal3
NB_WIDTH = 0.3
INVERTER_GAP = 0.6          # last NB line to the inverters' top
INVERTER_TOP = 3.41         # inverter cell top above its origin
INPUT_X = 0.3               # gate line to the inverter origin, left of the cell
INPUT_PAD = 0.55            # input Metal1 stretched left of the cell
WELL_LOW = 0.99             # NWell bottom above the inverter origin
RING_GAP = 0.6              # ring inner edge below the inverters' VSS rail
RING_TOP = 1.4              # ring inner edge above the top lane
JOG_DROP = 0.8              # lowest lane to the first gate line jog
JOG_PITCH = 0.7
GATE_LINE_TOP = 1.0         # gate line end above the top lane, past the last gate stack
PORT_DROP = 0.6             # ring outer edge to the bottom of the ports
PORT_LENGTH = 1.0
VDD_STRAP = 0.6
VDD_STRAP_GAP = 0.9
DUMMY_TIE = 1.0

# dummy unit's tie from its top plate to its bottom plate
TIE_CUT_Y = 2.31            # TopVia1 centre above the MIM centre
TIE_TOP = 2.94              # TopMetal1 reach above the MIM centre


@dataclass
class BankSizes:
    cap_width: float
    cap_length: float
    finger_width: float
    length: float
    fingers: int
    resistor_width: float
    resistor_length: float
    nmos_width: float
    pmos_width: float
    inverter_length: float


def _binary(name, bit, value, expected):
    if abs(value - expected) > 1e-6 * max(1.0, abs(expected)):
        raise DrawError(f"{CELL}: {name}{bit} is {value:g}, not {expected:g} for bit {bit}")


def _sizes(kit: Kit, devices) -> BankSizes:
    needed = [f"{prefix}{bit}" for bit in range(BITS) for prefix in ("XCP", "XCN", "XS", "XRP", "XRN", "XIN", "XIP")]
    missing = [name for name in needed + ["XCD"] if name not in devices]
    if missing:
        raise DrawError(f"{CELL} schematic lacks {', '.join(missing)}")
    unit_cap, unit_switch = devices["XCP0"], devices["XS0"]
    resistor = devices["XRP0"]
    for bit in range(BITS):
        weight = 2 ** bit
        for side in ("XCP", "XCN"):
            cap = devices[f"{side}{bit}"]
            if (cap.width, cap.length) != (unit_cap.width, unit_cap.length):
                raise DrawError(f"{CELL}: {side}{bit} is not the unit capacitor")
            _binary(side, bit, cap.multiplier, weight)
        switch = devices[f"XS{bit}"]
        _binary("XS", bit, switch.width, weight * unit_switch.width)
        _binary("XS", bit, switch.fingers, weight * unit_switch.fingers)
        if switch.length != unit_switch.length or switch.multiplier != 1:
            raise DrawError(f"{CELL}: XS{bit} must have the unit's length and m=1")
        for side in ("XRP", "XRN"):
            part = devices[f"{side}{bit}"]
            if (part.width, part.length) != (resistor.width, resistor.length):
                raise DrawError(f"{CELL}: {side}{bit} differs from XRP0")
        for side in ("XIN", "XIP"):
            part, first = devices[f"{side}{bit}"], devices[f"{side}0"]
            if (part.width, part.length, part.fingers) != (first.width, first.length, first.fingers):
                raise DrawError(f"{CELL}: {side}{bit} differs from {side}0")
    dummy = devices["XCD"]
    if (dummy.width, dummy.length) != (unit_cap.width, unit_cap.length):
        raise DrawError(f"{CELL}: XCD is not the unit capacitor")
    if dummy.multiplier != 2 * len(_dummy_slots()):
        raise DrawError(f"{CELL}: XCD has m={dummy.multiplier}, not the {2 * len(_dummy_slots())} drawn dummies")

    finger_width = kit.snap(unit_switch.width / unit_switch.fingers)
    if abs(finger_width * unit_switch.fingers - unit_switch.width) > 1e-6:
        raise DrawError(f"{CELL}: unit switch w={unit_switch.width:g} um in {unit_switch.fingers} fingers "
                        f"is off the {kit.grid} um grid")
    check_size(kit, finger_width, unit_switch.length)
    if kit.snap(finger_width / 2 + STRAP_OFFSET + STRAP) >= LANE_START:
        raise DrawError(f"{CELL}: fingers of {finger_width:g} um reach the lanes")
    return BankSizes(unit_cap.width, unit_cap.length, finger_width, unit_switch.length, unit_switch.fingers,
                     resistor.width, resistor.length, devices["XIN0"].width, devices["XIP0"].width,
                     devices["XIN0"].length)


# ----------------------------------------------------------------------
# Grid positions
# ----------------------------------------------------------------------

def _unit_x(column: int) -> float:
    """Distance of a unit column from the axis; column -1 and 3 hold dummies."""
    return DUMMY_REACH + (column + 1) * COLUMN


def _row_y(row: int) -> float:
    return row * ROW


def _dummy_slots() -> list[tuple[int, int]]:
    return [(row, column) for row in range(-1, 6) for column in range(-1, 4)
            if row in (-1, 5) or column in (-1, 3)]


def _dummy_turn(row: int, column: int, sign: int) -> int:
    """Rotation of a dummy, in quarter turns, that points its plate tie away from the grid."""
    if row == 5:
        return 0
    if row == -1:
        return 2
    outward = -sign if column == -1 else sign    # +1 when the tie points to +x
    return 3 if outward > 0 else 1


# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

def _unit_cell(layout, kit, name, sizes) -> tuple[kdb.Cell, Cmim]:
    cell = layout.create_cell(name)
    return cell, draw_cmim(Canvas(layout, cell, kit), 0.0, 0.0, sizes.cap_width, sizes.cap_length)


def _dummy_cell(layout, kit, name, sizes) -> kdb.Cell:
    """A unit whose top plate is tied to its bottom plate through one TopVia1 above it."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    cmim = draw_cmim(canvas, 0.0, 0.0, sizes.cap_width, sizes.cap_length)
    cut = kit.rule("TV1.a")
    y1, y2 = kit.snap(TIE_CUT_Y - cut / 2), kit.snap(TIE_CUT_Y + cut / 2)
    canvas.box("TopVia1", kit.snap(-cut / 2), y1, kit.snap(cut / 2), y2)
    rim = kit.snap(cut / 2 + kit.rule("TV1.c"))
    canvas.box("Metal5", -rim, cmim.bottom[3], rim, kit.snap(y2 + kit.rule("TV1.c")))
    half = kit.snap(kit.rule("TM1.a") / 2)
    canvas.box("TopMetal1", -half, cmim.top[3], half, TIE_TOP)
    return cell


def _rotate(kit, x, y, turns) -> kdb.Trans:
    return kdb.Trans(turns % 4, False, kit.dbu_of(x), kit.dbu_of(y))


# ----------------------------------------------------------------------
# Unit switch
# ----------------------------------------------------------------------

def _unit_switch(canvas: Canvas, sizes: BankSizes, centre: float, gate_x: float) -> None:
    """One unit switch centred on the axis at height `centre`, fingers along x.

    Even diffusion stripes are node SP and run left on Metal1 to the P lane, odd ones
    are SN and run right. Nothing is drawn over the device on Metal2, because stripes
    of both nets side by side on a second metal doubled the SP to SN coupling.
    """
    kit = canvas.kit
    s = kit.snap
    fw, length = sizes.finger_width, sizes.length
    geometry = row_geometry(kit, fw, length, sizes.fingers)
    half_w, half_h = fw / 2, geometry.width / 2
    base = centre - half_h
    cont = kit.rule("Cnt.a")

    canvas.box("Activ", s(-half_w), s(base), s(half_w), s(centre + half_h))

    # poly fingers joined by a strap left of the Activ, contacted above the row
    strap = (s(-half_w - STRAP_OFFSET - STRAP), s(-half_w - STRAP_OFFSET))
    stub = (s(centre + half_h + STUB[0]), s(centre + half_h + STUB[1]))
    stub_y = s((stub[0] + stub[1]) / 2)
    for y in geometry.gate_x:
        canvas.box("GatPoly", strap[0], s(base + y - length / 2), s(half_w + kit.rule("Gat.c")),
                   s(base + y + length / 2))
    canvas.box("GatPoly", strap[0], s(base + geometry.gate_x[0] - length / 2), strap[1],
               s(stub_y + cont / 2 + kit.rule("Cnt.d")))
    contact_x = s((strap[0] + strap[1]) / 2)
    canvas.centred("Cont", contact_x, stub_y, cont, cont)
    canvas.box("Metal1", s(contact_x - cont / 2 - kit.rule("M1.c1")), stub[0], s(gate_x + 0.2), stub[1])
    via_stack(canvas, gate_x, stub_y, "Metal1", "Metal5")

    # diffusion stripes with contacts, each running out to its lane's spine
    along = [s(u - half_w) for u in geometry.contact_y]
    m1_low = s(along[0] - cont / 2 - kit.rule("M1.c1"))
    m1_high = s(along[-1] + cont / 2 + kit.rule("M1.c1"))
    stripe = kit.snap(cont / 2 + kit.rule("M1.c1"))
    for index, v in enumerate(geometry.diffusion_x):
        y = s(base + v)
        for u in along:
            canvas.centred("Cont", u, y, cont, cont)
        if index % 2 == 0:
            canvas.box("Metal1", -LANE_START, s(y - stripe), m1_high, s(y + stripe))
        else:
            canvas.box("Metal1", m1_low, s(y - stripe), LANE_START, s(y + stripe))


# ----------------------------------------------------------------------
# Lanes, plates and via arrays
# ----------------------------------------------------------------------

def _cut_array(canvas: Canvas, cut: str, x1, y1, x2, y2) -> int:
    """Cuts of one via layer filling the box less its end cap enclosure; returns the count.

    Arrays over 3 by 3 cuts take the wider array space (Vn.b1) between columns.
    """
    kit = canvas.kit
    family = "V1" if cut == "Via1" else "Vn"
    size, space, enclosure = kit.rule(f"{family}.a"), kit.rule(f"{family}.b"), kit.rule(f"{family}.c1")

    def fit(extent, gap):
        return int((extent - 2 * enclosure + gap) / (size + gap) + 1e-9)

    rows = fit(y2 - y1, space)
    columns = fit(x2 - x1, space)
    column_space = space
    if rows > 3 and columns > 3:
        column_space = kit.rule(f"{family}.b1")
        columns = fit(x2 - x1, column_space)
    if columns < 1 or rows < 1:
        raise DrawError(f"no room for {cut} in ({x1}, {y1}, {x2}, {y2})")
    x0 = kit.snap((x1 + x2) / 2 - (columns * size + (columns - 1) * column_space) / 2)
    y0 = kit.snap((y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = kit.snap(x0 + i * (size + column_space)), kit.snap(y0 + j * (size + space))
            canvas.box(cut, x, y, kit.snap(x + size), kit.snap(y + size))
    return columns * rows


def _lane(canvas: Canvas, x1: float, x2: float, centre: float) -> tuple[float, float, float, float]:
    """Metal2 to Metal4 band from x1 to x2, tied by Via2 and Via3 over its length."""
    kit = canvas.kit
    box = (kit.snap(x1), kit.snap(centre - LANE / 2), kit.snap(x2), kit.snap(centre + LANE / 2))
    for metal in ("Metal2", "Metal3", "Metal4"):
        canvas.box(metal, *box)
    for cut in ("Via2", "Via3"):
        _cut_array(canvas, cut, *box)
    return box


# ----------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------

def build(kit: Kit = None, schematic: Path = None) -> tuple[kdb.Layout, kdb.Cell, list[Ring]]:
    kit = kit or get_kit("sg13g2")
    s = kit.snap
    ports, devices = read_subcircuit(CELL, schematic)
    if ports != PORTS:
        raise DrawError(f"{CELL} schematic ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    sizes = _sizes(kit, devices)
    grid = binary_grid(BITS)

    layout = new_layout(kit)
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top, kit)
    units = {(side, bit): _unit_cell(layout, kit, GROUPS[side][f"bit{bit}"], sizes)
             for side in SIDES for bit in range(BITS)}
    unit_cells = {side: {bit: units[side, bit][0] for bit in range(BITS)} for side in SIDES}
    top_half = kit.snap(units["p", 0][1].top[2])
    dummy_cells = {side: _dummy_cell(layout, kit, DUMMY_CELLS[side], sizes) for side in SIDES}
    plate = kit.snap(sizes.cap_width / 2 + kit.rule("MIM.c"))

    # lanes, from the bottom: one per unit, each with its unit switch on the axis
    lanes = []
    for row in range(5):
        for column in range(3):
            centre = s(_row_y(row) + LANE_OF_COLUMN[column] * SLOT)
            lanes.append((centre, row, column, grid[row][column]))
    lanes.sort()
    for centre, row, column, bit in lanes:
        _unit_switch(canvas, sizes, centre, GATE_X[bit])

    for side, sign in SIDES.items():
        # units, their plate extensions, Via4 onto the lane, and the lane
        for centre, row, column, bit in lanes:
            x, y = s(sign * _unit_x(column)), _row_y(row)
            canvas.cell.insert(kdb.CellInstArray(unit_cells[side][bit].cell_index(),
                                                 _rotate(kit, x, y, 0)))
            band = (s(centre - LANE / 2), s(centre + LANE / 2))
            canvas.box("Metal5", s(x - plate), min(s(y - plate), band[0]), s(x + plate), max(s(y + plate), band[1]))
            _cut_array(canvas, "Via4", s(x - plate), band[0], s(x + plate), band[1])
            inner, outer = s(sign * LANE_START), s(x + sign * plate)
            _lane(canvas, min(inner, outer), max(inner, outer), centre)
            spine = sorted((inner, s(sign * (LANE_START + SPINE))))
            canvas.box("Metal1", spine[0], band[0], spine[1], band[1])
            _cut_array(canvas, "Via1", spine[0], band[0], spine[1], band[1])

            # Via4 onto the bias line of its bit
            line_x = s(sign * SIDE_X[bit])
            _cut_array(canvas, "Via4", s(line_x - LINE / 2), band[0], s(line_x + LINE / 2), band[1])

        # dummies and their Metal5 ties to each other
        for row, column in _dummy_slots():
            x, y = s(sign * _unit_x(column)), _row_y(row)
            canvas.cell.insert(kdb.CellInstArray(dummy_cells[side].cell_index(),
                                                 _rotate(kit, x, y, _dummy_turn(row, column, sign))))
        for row in (-1, 5):
            x1, x2 = sorted((s(sign * _unit_x(-1)), s(sign * _unit_x(3))))
            canvas.box("Metal5", x1, s(_row_y(row) - plate / 2), x2, s(_row_y(row) + plate / 2))
        for column in (-1, 3):
            x = s(sign * _unit_x(column))
            canvas.box("Metal5", s(x - plate / 2), _row_y(-1), s(x + plate / 2), _row_y(5))

        # OUTP or OUTN plane over the units, with necks out between the outer dummies
        net = "OUTP" if side == "p" else "OUTN"
        x1, x2 = sorted((s(sign * (_unit_x(0) - top_half)), s(sign * (_unit_x(2) + top_half))))
        canvas.box("TopMetal1", x1, s(_row_y(0) - top_half), x2, s(_row_y(4) + top_half))
        bar_in = s(_unit_x(3) + TIE_TOP + kit.rule("TM1.b"))
        bar = sorted((s(sign * bar_in), s(sign * (bar_in + PORT_BAR))))
        neck = sorted((s(sign * (_unit_x(2))), s(sign * bar_in)))
        for row in range(4):
            low = s(_row_y(row) + top_half + kit.rule("TM1.b"))
            high = s(_row_y(row + 1) - top_half - kit.rule("TM1.b"))
            canvas.box("TopMetal1", neck[0], low, neck[1], high)
        canvas.box("TopMetal1", bar[0], _row_y(-1), bar[1], _row_y(5))
        canvas.pin("TopMetal1", net, bar[0], _row_y(-1), bar[1], _row_y(5))

    # Metal5 gate lines and bias lines over the switches
    lane_top = s(lanes[-1][0] + LANE / 2)
    for bit in range(BITS):
        for sign in SIDES.values():
            x = s(sign * SIDE_X[bit])
            canvas.box("Metal5", s(x - LINE / 2), RESISTOR_TOP, s(x + LINE / 2), lane_top)

    # bias resistors under their lines, one row of them a side
    # Their pSD, EXTBlock and SalBlock are merged a side, because the strips sit closer
    # than those layers' own spacing rules.
    centre_y = round(RESISTOR_TOP - sizes.resistor_length / 2 - RESISTOR_HEAD, 4)
    resistors = {}
    for side, sign in SIDES.items():
        for bit in range(BITS):
            x = s(sign * SIDE_X[bit])
            resistors[side, bit] = draw_rppd(canvas, x, centre_y, sizes.resistor_width, sizes.resistor_length)
            top_terminal = resistors[side, bit].second
            y = s((top_terminal[1] + top_terminal[3]) / 2)
            via_stack(canvas, x, y, "Metal1", "Metal5")
            canvas.box("Metal5", s(x - LINE / 2), y, s(x + LINE / 2), RESISTOR_TOP)
        outlines = [resistors[side, bit].outline for bit in range(BITS)]
        bodies = [resistors[side, bit].body for bit in range(BITS)]
        x1, x2 = min(box[0] for box in outlines), max(box[2] for box in outlines)
        y1, y2 = outlines[0][1], outlines[0][3]
        canvas.box("pSD", x1, y1, x2, y2)
        block = kit.rule("Rppd.d") - kit.rule("Rppd.b")
        canvas.box("EXTBlock", s(x1 - block), s(y1 - block), s(x2 + block), s(y2 + block))
        side_block = kit.rule("Sal.c")
        canvas.box("SalBlock", s(min(box[0] for box in bodies) - side_block), bodies[0][1],
                   s(max(box[2] for box in bodies) + side_block), bodies[0][3])

    # inverters, their inputs on the gate lines and their outputs on the NB lines
    inverter_y = s(min(box[1] for box in (item.outline for item in resistors.values())) - NB_DROP
                   - BITS * NB_PITCH - INVERTER_GAP - INVERTER_TOP)
    nb_y = [s(inverter_y + INVERTER_TOP + INVERTER_GAP + (BITS - 1 - bit) * NB_PITCH) for bit in range(BITS)]
    vdd_box = vss_box = None
    well = None
    for bit in range(BITS):
        x0 = s(INVERTER_X[bit] + INPUT_X)
        cell, ports = draw_inverter(layout, kit, f"{CELL}_inverter{bit}", sizes.nmos_width, sizes.pmos_width,
                                    sizes.inverter_length)
        canvas.place(cell, x0, inverter_y)
        inp = ports["IN"].box
        canvas.box("Metal1", s(x0 - INPUT_PAD), s(inverter_y + inp[1]), s(x0 + inp[0]),
                   s(inverter_y + inp[3]))
        via_stack(canvas, INVERTER_X[bit], s(inverter_y + (inp[1] + inp[3]) / 2), "Metal1", "Metal5")
        out = ports["OUT"].box
        out_x = s(x0 + (out[0] + out[2]) / 2)
        canvas.box("Metal2", s(x0 + out[0]), s(inverter_y + out[3] - 0.1), s(x0 + out[2]),
                   s(nb_y[bit] + NB_WIDTH / 2))
        via_stack(canvas, out_x, nb_y[bit], "Metal2", "Metal3")
        vdd = ports["VDD"].box
        vss = ports["VSS"].box
        vdd_box = _grow(vdd_box, (s(x0 + vdd[0]), s(inverter_y + vdd[1]), s(x0 + vdd[2]), s(inverter_y + vdd[3])))
        vss_box = _grow(vss_box, (s(x0 + vss[0]), s(inverter_y + vss[1]), s(x0 + vss[2]), s(inverter_y + vss[3])))
        bbox = cell.dbbox()
        well = _grow(well, (s(x0 + bbox.left), s(inverter_y + WELL_LOW), s(x0 + bbox.right), s(inverter_y + bbox.top)))
    canvas.box("NWell", *well)
    canvas.box("Metal1", *vdd_box)

    # NB lines and the resistors' lower ends
    for bit in range(BITS):
        for side, sign in SIDES.items():
            low = resistors[side, bit].first
            x = s(sign * SIDE_X[bit])
            canvas.box("Metal1", low[0], s(nb_y[bit] - 0.15), low[2], low[3])
            via_stack(canvas, x, nb_y[bit], "Metal1", "Metal3")
        canvas.box("Metal3", s(-SIDE_X[bit] - 0.2), s(nb_y[bit] - NB_WIDTH / 2), s(SIDE_X[bit] + 0.2),
                   s(nb_y[bit] + NB_WIDTH / 2))

    # guard ring around switches, resistors and inverters
    ring_low = s(vss_box[1] - RING_GAP)
    ring_high = s(lane_top + RING_TOP)
    ring = ptap_ring(canvas, f"{CELL}_ring", "VSS", -RING_X, ring_low, RING_X, ring_high)
    canvas.box("Metal1", vss_box[0], ring.metal[1], vss_box[2], vss_box[3])
    o = ring.metal
    canvas.pin("Metal1", "VSS", o[0], o[1], o[2], s(o[1] + ring.metal_width))

    # gate lines down to the bit ports under the ring, fanned out under the switches
    port_low = s(ring.outer[1] - PORT_DROP)
    for bit in range(BITS):
        jog = s(lanes[0][0] - LANE / 2 - JOG_DROP - (BITS - 1 - bit) * JOG_PITCH)
        x1, x2 = GATE_X[bit], INVERTER_X[bit]
        canvas.box("Metal5", s(x1 - LINE / 2), s(jog - LINE / 2), s(x1 + LINE / 2), s(lane_top + GATE_LINE_TOP))
        canvas.box("Metal5", s(min(x1, x2) - LINE / 2), s(jog - LINE / 2), s(max(x1, x2) + LINE / 2),
                   s(jog + LINE / 2))
        canvas.box("Metal5", s(x2 - LINE / 2), port_low, s(x2 + LINE / 2), s(jog + LINE / 2))
        canvas.pin("Metal5", f"B{bit}", s(x2 - LINE / 2), port_low, s(x2 + LINE / 2), s(port_low + PORT_LENGTH))

    # VDD strap from the inverter rail down to its port
    x = s(vdd_box[2] + VDD_STRAP_GAP)
    y = s((vdd_box[1] + vdd_box[3]) / 2)
    canvas.box("Metal1", vdd_box[2], vdd_box[1], s(x + 0.2), vdd_box[3])
    via_stack(canvas, x, y, "Metal1", "Metal2")
    canvas.box("Metal2", s(x - VDD_STRAP / 2), port_low, s(x + VDD_STRAP / 2), s(y + 0.15))
    canvas.pin("Metal2", "VDD", s(x - VDD_STRAP / 2), port_low, s(x + VDD_STRAP / 2), s(port_low + PORT_LENGTH))

    # dummy Metal5 network to the ring on both sides
    for side, sign in SIDES.items():
        x = s(sign * (RING_X + kit.snap(ring.metal_width / 2) + kit.rule("pSD.c1")))
        y = _row_y(-1)
        via_stack(canvas, x, y, "Metal1", "Metal5")
        x1, x2 = sorted((x, s(sign * (_unit_x(-1) - plate))))
        canvas.box("Metal5", x1, s(y - DUMMY_TIE / 2), x2, s(y + DUMMY_TIE / 2))
    return layout, top, [ring]


def _grow(box, other):
    if box is None:
        return other
    return (min(box[0], other[0]), min(box[1], other[1]), max(box[2], other[2]), max(box[3], other[3]))


def write(path: Path, kit: Kit = None) -> Path:
    return write_gds(build, path, kit)
