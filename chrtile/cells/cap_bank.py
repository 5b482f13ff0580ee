# ----------------------------------------------------------------------
# cap_bank.py   four-bit switched bank of differential unit cells
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from chrtile.cells import bank_unit, write_gds
from chrtile.cells.inverter import draw_inverter
from chrtile.draw.canvas import Canvas, DrawError, new_layout
from chrtile.draw.mim import draw_cmim
from chrtile.draw.ring import Ring, ptap_ring, ptap_strip
from chrtile.draw.via import via_stack
from chrtile.kits import Kit, get_kit
from chrtile.netlist import SCHEMATICS, instance_words, read_subcircuit
from chrtile.place.patterns import binary_grid

CELL = "cap_bank"
PORTS = ["OUTP", "OUTN", "B0", "B1", "B2", "B3", "VDD", "VSS"]
BITS = 4
ROWS, COLUMNS = 5, 3

# centroid groups: group name -> unit cell name
GROUPS = {f"bit{bit}": f"{CELL}_bit{bit}" for bit in range(BITS)}
DUMMY_CELL = f"{CELL}_dummy"

# ----------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------

BAND = 3.8                  # bias band between unit rows
NB_TRACKS = (0.3, 0.76, 1.22, 1.68)          # NB lines on Metal3, band bottom up
GATE_TRACKS = (2.245, 2.705, 3.165, 3.625)   # bit lines on Metal4
STRIP = 0.3                 # ptap strip along the middle of every band
STRIP_INSET = 0.2           # strip contacts stop short of the ring's
LINE = 0.2                  # Metal2 riser and Metal3 to Metal5 line width
RISER_PITCH = 0.55          # bit and NB risers in the left dummy column
TIE_CUT = 0.8               # dummy MIM edge to its TopVia1 tie

# bias block under the array
JOG_PITCH = 0.6
JOG_DROP = 1.0              # last strip to the first jog
INVERTER_PITCH = 2.0
INVERTER_TOP = 3.41         # inverter cell top above its origin
INVERTER_GAP = 1.0          # last jog to the inverters' top
INPUT_X = 0.3
INPUT_PAD = 0.55
WELL_LOW = 0.99
RING_GAP = 0.6
PORT_DROP = 0.6
PORT_LENGTH = 1.0
VDD_STRAP = 0.6
VDD_STRAP_GAP = 0.9
BAR = 3.0                   # TopMetal2 port bars


@dataclass
class BankPlan:
    unit: bank_unit.UnitSizes
    nmos_width: float
    pmos_width: float
    inverter_length: float


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def plan(kit: Kit, schematic: Path = None, unit_schematic: Path = None) -> BankPlan:
    """Bank plan from its schematic: 2^b unit cells on bit b (m counts), one inverter a bit, and the dummies."""
    path = Path(schematic) if schematic else SCHEMATICS / f"{CELL}.spice"
    ports, devices = read_subcircuit(CELL, path)
    if ports != PORTS:
        raise DrawError(f"{CELL} schematic ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    instances = instance_words(path, CELL)

    units = {bit: 0 for bit in range(BITS)}
    for name, words in instances.items():
        if name in devices:
            continue
        nets = [word for word in words if "=" not in word]
        settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
        count = settings.pop("m", "1")
        if nets[-1] != bank_unit.CELL or settings or not count.isdigit() or int(count) < 1:
            raise DrawError(f"{CELL}: {name} is not a plain {bank_unit.CELL} with a whole m; every unit must be equal")
        nets = nets[:-1]
        if len(nets) != 5 or nets[0] != "OUTP" or nets[1] != "OUTN" or nets[4] != "VSS":
            raise DrawError(f"{CELL}: {name} joins {' '.join(nets)}, not OUTP OUTN Bb NBb VSS")
        bit = nets[2][1:] if nets[2].startswith("B") else ""
        if not bit.isdigit() or int(bit) not in units or nets[3] != f"NB{bit}":
            raise DrawError(f"{CELL}: {name} has gate {nets[2]} and bias {nets[3]}, not a bit and its NB")
        units[int(bit)] += int(count)
    for bit, count in units.items():
        if count != 2 ** bit:
            raise DrawError(f"{CELL}: bit {bit} has {count} unit cells, not {2 ** bit}; "
                            f"the bank must be binary weighted")

    needed = [f"{side}{bit}" for bit in range(BITS) for side in ("XIN", "XIP")] + ["XCD"]
    missing = [name for name in needed if name not in devices]
    if missing:
        raise DrawError(f"{CELL} schematic lacks {', '.join(missing)}")
    for side in ("XIN", "XIP"):
        first = devices[f"{side}0"]
        for bit in range(1, BITS):
            part = devices[f"{side}{bit}"]
            if (part.width, part.length, part.fingers) != (first.width, first.length, first.fingers):
                raise DrawError(f"{CELL}: {side}{bit} differs from {side}0")

    unit = bank_unit.read_sizes(kit, unit_schematic)
    dummy = devices["XCD"]
    if (dummy.width, dummy.length) != (unit.cap_width, unit.cap_length):
        raise DrawError(f"{CELL}: XCD is not the unit's cap_cmim")
    if dummy.multiplier != 2 * len(_dummy_slots()):
        raise DrawError(f"{CELL}: XCD has m={dummy.multiplier}, not the {2 * len(_dummy_slots())} drawn dummy MIMs")
    return BankPlan(unit, devices["XIN0"].width, devices["XIP0"].width, devices["XIN0"].length)


# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

def _dummy_slots() -> list[tuple[int, int]]:
    return [(row, column) for row in range(-1, ROWS + 1) for column in range(-1, COLUMNS + 1)
            if row in (-1, ROWS) or column in (-1, COLUMNS)]


class Grid:
    """Slot centres and the mirror of every column; odd columns are mirrored about x."""

    def __init__(self, kit: Kit, width: float, height: float):
        self.kit = kit
        self.pitch_x = width
        self.pitch_y = kit.snap(height + BAND)
        self.half_band = kit.snap(BAND / 2)
        self.plate_half = kit.snap(height / 2)

    def x(self, column: int) -> float:
        return self.kit.snap((column - (COLUMNS - 1) / 2) * self.pitch_x)

    def y(self, row: int) -> float:
        return self.kit.snap((row - (ROWS - 1) / 2) * self.pitch_y)

    @staticmethod
    def sign(column: int) -> int:
        return -1 if column % 2 else 1

    def trans(self, row: int, column: int) -> kdb.Trans:
        mirror = kdb.Trans.M90 if self.sign(column) < 0 else kdb.Trans.R0
        return kdb.Trans(mirror, self.kit.dbu_of(self.x(column)), self.kit.dbu_of(self.y(row)))

    def band(self, row: int) -> float:
        """Bottom of the band above a row."""
        return self.kit.snap(self.y(row) + self.plate_half)


# ----------------------------------------------------------------------
# Dummy unit
# ----------------------------------------------------------------------

def _dummy_cell(layout, kit: Kit, plan_: BankPlan, geometry: bank_unit.UnitGeometry, reach: float) -> kdb.Cell:
    """Both MIMs with both plates on VSS, no switch; each half ties its plates and drops to a strip."""
    s = kit.snap
    half = layout.create_cell(f"{DUMMY_CELL}_half")
    canvas = Canvas(layout, half, kit)
    sizes = plan_.unit
    cmim = draw_cmim(canvas, geometry.mim_x, 0.0, sizes.cap_width, sizes.cap_length)
    plate = geometry.plate

    # top plate to bottom plate through one TopVia1 above the MIM
    cut = kit.rule("TV1.a")
    cut_y = s(cmim.mim[3] + TIE_CUT)
    canvas.centred("TopVia1", geometry.mim_x, cut_y, cut, cut)
    rim = s(cut / 2 + kit.rule("TV1.c"))
    canvas.box("Metal5", plate[0], plate[1], plate[2], max(plate[3], s(cut_y + rim)))
    neck = s(kit.rule("TM1.a") / 2)
    canvas.box("TopMetal1", s(geometry.mim_x - neck), cmim.top[3], s(geometry.mim_x + neck),
               s(cut_y + cut / 2 + kit.rule("TV1.d")))

    # plate down to Metal1 at the spine, and on to the strip below
    bank_unit.draw_spine(canvas, geometry.spine, plate, s(-reach))

    cell = layout.create_cell(DUMMY_CELL)
    cell.insert(kdb.CellInstArray(half.cell_index(), kdb.Trans()))
    cell.insert(kdb.CellInstArray(half.cell_index(), kdb.Trans(kdb.Trans.R180, 0, 0)))
    return cell


# ----------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------

def _riser(canvas: Canvas, x: float, y1: float, y2: float) -> None:
    s = canvas.kit.snap
    low, high = sorted((y1, y2))
    half = LINE / 2
    cap = canvas.kit.rule("Vn.c1")
    canvas.box("Metal2", s(x - half), s(low - half - cap), s(x + half), s(high + half + cap))


def _riser_tap(canvas: Canvas, x: float, y: float) -> None:
    """NB line on Metal3 up to its Metal5 riser, through a Metal4 pad drawn along the riser.

    The pad is kept narrow across the risers, because via_stack would widen it there to
    meet Mn.d and close the space to the next riser.
    """
    kit = canvas.kit
    s = kit.snap
    via = kit.rule("Vn.a")
    half_x = s(via / 2 + kit.rule("Vn.c1"))
    half_y = s(kit.rule("Mn.d") / (4 * half_x) + kit.grid)
    canvas.box("Metal4", s(x - half_x), s(y - half_y), s(x + half_x), s(y + half_y))
    for cut in ("Via3", "Via4"):
        canvas.centred(cut, x, y, via, via)


def build(kit: Kit = None, schematic: Path = None) -> tuple[kdb.Layout, kdb.Cell, list[Ring]]:
    kit = kit or get_kit("sg13g2")
    s = kit.snap
    bank = plan(kit, schematic)
    grid_bits = binary_grid(BITS, ROWS, COLUMNS)

    layout = new_layout(kit)
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top, kit)
    units = {}
    for bit in range(BITS):
        units[bit], geometry = bank_unit.draw_unit(layout, kit, GROUPS[f"bit{bit}"], bank.unit)
    grid = Grid(kit, geometry.width, geometry.height)
    dummy = _dummy_cell(layout, kit, bank, geometry, grid.pitch_y / 2)

    # units and dummies
    for row in range(ROWS):
        for column in range(COLUMNS):
            cell = units[grid_bits[row][column]]
            top.insert(kdb.CellInstArray(cell.cell_index(), grid.trans(row, column)))
    for row, column in _dummy_slots():
        top.insert(kdb.CellInstArray(dummy.cell_index(), grid.trans(row, column)))

    # band strips, every band and one under the bottom dummy row
    left = s(grid.x(-1) - grid.pitch_x / 2)
    right = s(grid.x(COLUMNS) + grid.pitch_x / 2)
    strips = [s(grid.band(row) + grid.half_band) for row in range(-1, ROWS)]
    bottom_strip = s(grid.y(-1) - grid.pitch_y / 2)
    for index, y in enumerate([bottom_strip] + strips):
        ptap_strip(canvas, f"{CELL}_strip{index}", "VSS", s(left + STRIP_INSET), s(y - STRIP / 2),
                   s(right - STRIP_INSET), s(y + STRIP / 2))
        implant = kit.rule("pSD.c1")
        for x1, x2 in ((s(left - STRIP_INSET), s(left + STRIP_INSET)), (s(right - STRIP_INSET), s(right + STRIP_INSET))):
            for layer in ("Activ", "Metal1"):
                canvas.box(layer, x1, s(y - STRIP / 2), x2, s(y + STRIP / 2))
            canvas.box("pSD", x1, s(y - STRIP / 2 - implant), x2, s(y + STRIP / 2 + implant))

    # taps of every unit onto the lines of its band
    gate_x, gate_y = geometry.gate_pad
    head_x, head_y = geometry.bias_head
    for row in range(ROWS):
        for column in range(COLUMNS):
            bit, sign = grid_bits[row][column], grid.sign(column)
            x0, y0 = grid.x(column), grid.y(row)
            above, below = grid.band(row), s(grid.band(row - 1))

            # gate contact up to its bit line
            x, y = s(x0 + sign * gate_x), s(y0 + gate_y)
            track = s(above + GATE_TRACKS[bit])
            _riser(canvas, x, y, track)
            via_stack(canvas, x, track, "Metal2", "Metal4")

            # OUTN-side resistor up, OUTP-side resistor down, onto the NB line
            for x, y, band_bottom in ((s(x0 - sign * head_x), s(y0 - head_y), above),
                                      (s(x0 + sign * head_x), s(y0 + head_y), below)):
                track = s(band_bottom + NB_TRACKS[bit])
                canvas.centred("Via1", x, y, kit.rule("V1.a"), kit.rule("V1.a"))
                _riser(canvas, x, y, track)
                via_stack(canvas, x, track, "Metal2", "Metal3")

    # lines across every band, and the risers in the left dummy column
    riser_x = [s(grid.x(-1) + (index - 3.5) * RISER_PITCH) for index in range(2 * BITS)]
    bit_riser = {bit: riser_x[bit] for bit in range(BITS)}
    nb_riser = {bit: riser_x[BITS + bit] for bit in range(BITS)}
    line_end = s(right - 1.0)
    half = LINE / 2
    line_start = s(riser_x[0] - half - kit.rule("Vn.c1"))
    for row in range(-1, ROWS):
        band_bottom = grid.band(row)
        for bit in range(BITS):
            y = s(band_bottom + GATE_TRACKS[bit])
            canvas.box("Metal4", line_start, s(y - half), line_end, s(y + half))
            canvas.centred("Via4", bit_riser[bit], y, kit.rule("Vn.a"), kit.rule("Vn.a"))
            y = s(band_bottom + NB_TRACKS[bit])
            canvas.box("Metal3", line_start, s(y - half), line_end, s(y + half))
            _riser_tap(canvas, nb_riser[bit], y)

    # bias block under the array: jogs, inverters and ports
    top_line = s(grid.band(ROWS - 1) + GATE_TRACKS[-1])
    jog = [s(bottom_strip - STRIP / 2 - JOG_DROP - index * JOG_PITCH) for index in range(2 * BITS)]
    inverter_y = s(jog[-1] - INVERTER_GAP - INVERTER_TOP)
    first_x = s(riser_x[-1] + 1.5)
    vdd_box = vss_box = well = None
    for bit in range(BITS):
        x0 = s(first_x + bit * INVERTER_PITCH)
        cell, ports = draw_inverter(layout, kit, f"{CELL}_inverter{bit}", bank.nmos_width, bank.pmos_width,
                                    bank.inverter_length)
        canvas.place(cell, x0, inverter_y)
        inp, out = ports["IN"].box, ports["OUT"].box

        # bit line to the inverter input, down on Metal5 past the VDD rail
        in_x = s(x0 - INPUT_X)
        in_y = s(inverter_y + (inp[1] + inp[3]) / 2)
        cap = kit.rule("Vn.c1")
        canvas.box("Metal1", s(x0 - INPUT_PAD), s(inverter_y + inp[1]), s(x0 + inp[0]), s(inverter_y + inp[3]))
        canvas.box("Metal4", s(bit_riser[bit] - half - cap), s(jog[bit] - half), s(in_x + half + cap),
                   s(jog[bit] + half))
        canvas.centred("Via4", bit_riser[bit], jog[bit], kit.rule("Vn.a"), kit.rule("Vn.a"))
        canvas.centred("Via4", in_x, jog[bit], kit.rule("Vn.a"), kit.rule("Vn.a"))
        canvas.box("Metal5", s(in_x - half), s(in_y - half - cap), s(in_x + half), s(jog[bit] + half + cap))
        via_stack(canvas, in_x, in_y, "Metal1", "Metal5")

        # inverter output up to its NB riser
        out_x = s(x0 + (out[0] + out[2]) / 2)
        nb_jog = jog[BITS + bit]
        canvas.box("Metal4", s(nb_riser[bit] - half - cap), s(nb_jog - half), s(out_x + half + cap),
                   s(nb_jog + half))
        canvas.centred("Via4", nb_riser[bit], nb_jog, kit.rule("Vn.a"), kit.rule("Vn.a"))
        via_stack(canvas, out_x, nb_jog, "Metal2", "Metal4")
        canvas.box("Metal2", s(x0 + out[0]), s(inverter_y + out[3] - 0.1), s(x0 + out[2]), nb_jog)

        vdd, vss = ports["VDD"].box, ports["VSS"].box
        vdd_box = _grow(vdd_box, (s(x0 + vdd[0]), s(inverter_y + vdd[1]), s(x0 + vdd[2]), s(inverter_y + vdd[3])))
        vss_box = _grow(vss_box, (s(x0 + vss[0]), s(inverter_y + vss[1]), s(x0 + vss[2]), s(inverter_y + vss[3])))
        bbox = cell.dbbox()
        well = _grow(well, (s(x0 + bbox.left), s(inverter_y + WELL_LOW), s(x0 + bbox.right), s(inverter_y + bbox.top)))
    canvas.box("NWell", *well)
    canvas.box("Metal1", *vdd_box)

    # risers from the top band down to their jogs; bit risers go on to the ports
    ring_low = s(vss_box[1] - RING_GAP)
    ring = ptap_ring(canvas, f"{CELL}_ring", "VSS", left, ring_low, right, s(grid.y(ROWS) + grid.pitch_y / 2 - 0.21))
    canvas.box("Metal1", vss_box[0], ring.metal[1], vss_box[2], vss_box[3])
    port_low = s(ring.outer[1] - PORT_DROP)
    for bit in range(BITS):
        x = bit_riser[bit]
        canvas.box("Metal5", s(x - half), port_low, s(x + half), s(top_line + half + 0.05))
        canvas.pin("Metal5", f"B{bit}", s(x - half), port_low, s(x + half), s(port_low + PORT_LENGTH))
        x = nb_riser[bit]
        canvas.box("Metal5", s(x - half), s(jog[BITS + bit] - half - 0.05),
                   s(x + half), s(grid.band(ROWS - 1) + NB_TRACKS[bit] + half + 0.05))
    o = ring.metal
    canvas.pin("Metal1", "VSS", o[0], o[1], o[2], s(o[1] + ring.metal_width))

    # VDD strap from the inverter rail down to its port
    x = s(vdd_box[2] + VDD_STRAP_GAP)
    y = s((vdd_box[1] + vdd_box[3]) / 2)
    canvas.box("Metal1", vdd_box[2], vdd_box[1], s(x + 0.2), vdd_box[3])
    via_stack(canvas, x, y, "Metal1", "Metal2")
    canvas.box("Metal2", s(x - VDD_STRAP / 2), port_low, s(x + VDD_STRAP / 2), s(y + 0.15))
    canvas.pin("Metal2", "VDD", s(x - VDD_STRAP / 2), port_low, s(x + VDD_STRAP / 2), s(port_low + PORT_LENGTH))

    # OUTP and OUTN buses on TopMetal2 over the MIM columns, bars over the dummy rows
    # Neighbouring buses of one net are merged, because the buses and bars carry the
    # current of every unit and their resistance comes off the bank's Q.
    stub = geometry.stub
    spans = {"OUTP": [], "OUTN": []}
    for column in range(COLUMNS):
        sign, x0 = grid.sign(column), grid.x(column)
        for net, (x1, x2) in (("OUTP", (stub[0], stub[2])), ("OUTN", (-stub[2], -stub[0]))):
            spans[net].append(tuple(sorted((s(x0 + sign * x1), s(x0 + sign * x2)))))
    bars = {"OUTP": grid.y(ROWS), "OUTN": grid.y(-1)}
    ends = {"OUTP": s(grid.y(0) + stub[1]), "OUTN": s(grid.y(ROWS - 1) + stub[3])}
    for net, centre in bars.items():
        merged = []
        for a, b in sorted(spans[net]):
            if merged and a - merged[-1][1] < kit.rule("TM2.b"):
                merged[-1] = (merged[-1][0], b)
            else:
                merged.append((a, b))
        low, high = sorted((ends[net], centre))
        for a, b in merged:
            canvas.box("TopMetal2", a, low, b, high)
        box = (merged[0][0], s(centre - BAR / 2), merged[-1][1], s(centre + BAR / 2))
        canvas.box("TopMetal2", *box)
        canvas.pin("TopMetal2", net, *box)
    return layout, top, [ring]


def _grow(box, other):
    if box is None:
        return other
    return (min(box[0], other[0]), min(box[1], other[1]), max(box[2], other[2]), max(box[3], other[3]))


def write(path: Path, kit: Kit = None) -> Path:
    return write_gds(build, path, kit)
