# ----------------------------------------------------------------------
# vco_core.py   the VCO core assembled from its signed-off cells
# ----------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from chrtile.cells import cap_bank, cross_pair, tail_mirror, varactor, write_gds
from chrtile.draw.canvas import Canvas, DrawError, new_layout
from chrtile.draw.mim import draw_cmim
from chrtile.draw.ring import Ring, ptap_ring
from chrtile.draw.via import cut_array, via_stack
from chrtile.kits import Kit, get_kit
from chrtile.netlist import SCHEMATICS, instance_words, read_subcircuit
from chrtile.place.placement import Placement
from chrtile.route.place import CLASSES as CELL_CLASSES, route_placement
from chrtile.route.router import NetClass

CELL = "vco_core"
WRAPPER = "vco_core_c"
PORTS = ["OUTP", "OUTN", "CT", "VTUNE", "B0", "B1", "B2", "B3", "I1", "I2", "IBIAS", "VDD", "VSS"]

# schematic instance -> (cell, its nets in the core)
INSTANCES = {
    "X1": ("cross_pair",  ["OUTP", "OUTN", "VSS"]),
    "X2": ("cap_bank",    ["OUTP", "OUTN", "B0", "B1", "B2", "B3", "VDD", "VSS"]),
    "X3": ("varactor",    ["OUTP", "OUTN", "VTUNE", "VSS"]),
    "X4": ("tail_mirror", ["CT", "IBIAS", "I1", "I2", "VDD", "VSS"]),
}
DECAP = "XCT"

# net classes of the core's own routes
CLASSES = {
    "signal": CELL_CLASSES["signal"],
    "wide":   CELL_CLASSES["wide"],
    "supply": NetClass("supply", 1.00, 0.24, ("Metal1", "Metal2", "Metal3", "Metal4")),
}
NET_CLASSES = {"B0": "signal", "B1": "signal", "B2": "signal", "B3": "signal",
               "I1": "signal", "I2": "signal", "IBIAS": "signal",
               "VTUNE": "wide", "VDD": "supply", "VSS": "supply"}

# ----------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------

RING_GAP    = 1.50      # cell outline to an enclosing ring's inner box
STACK_GAP   = 2.00      # between stacked cells
PAIR_GAP    = 3.00      # mirror to pair, which the CT bar on TopMetal2 tops
VTUNE_ROOM  = 2.50      # under the varactor, for the VTUNE route
MIRROR_GAP  = 3.00      # mirror outline to a decoupling MIM's bottom plate
TANK_WIDTH  = 3.00      # TopMetal2 tank routes, the width of the bank's bars
CLOSE_GAP   = 6.00      # between the OUTP and OUTN lines of the close pair
STACK_SIDE  = 2.20      # tank via stack from Metal3 up to TopMetal2, across
PORT_SIDE   = 0.60      # control port squares
PORT_PITCH  = 1.60
PORT_REACH  = 1.50      # outer ring to the control ports
SUPPLY_PORT = 1.20
CT_STUB     = 4.00      # CT TopMetal2 strip down to the bottom edge, width
BIT_REACH   = 0.60      # bank bit stubs drawn on past the bank, least
BIT_STAGGER = 0.90


@dataclass
class Core:
    layout:    kdb.Layout
    top:       kdb.Cell
    rings:     list
    pins:      dict = field(default_factory=dict)      # port -> (metal, box)
    tank:      dict = field(default_factory=dict)      # net -> list of (layer, box) of the tank routes
    paths:     dict = field(default_factory=dict)      # net -> cell -> centre line points from the feed port
    outline:   tuple = ()


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def read_plan(schematic: Path = None) -> tuple[float, float, int]:
    """Checks the core's schematic against the assembly and returns the decap's w, l and m."""
    path = Path(schematic) if schematic else SCHEMATICS / f"{CELL}.spice"
    ports, devices = read_subcircuit(CELL, path)
    if ports != PORTS:
        raise DrawError(f"{CELL} schematic ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    found = {name: [word for word in words if "=" not in word]
             for name, words in instance_words(path, CELL).items() if name != DECAP}
    for name, (cell, nets) in INSTANCES.items():
        words = found.pop(name, None)
        if words is None:
            raise DrawError(f"{CELL} schematic has no instance {name} of {cell}")
        if words[-1] != cell or words[:-1] != nets:
            raise DrawError(f"{CELL}: {name} is {' '.join(words)}, not {' '.join(nets)} {cell}")
    if found:
        raise DrawError(f"{CELL} schematic holds instances the assembly does not place: {', '.join(sorted(found))}")
    decap = devices.get(DECAP)
    if decap is None or decap.model != "cap_cmim" or decap.nets != ["CT", "VSS"]:
        raise DrawError(f"{CELL} schematic needs {DECAP} CT VSS cap_cmim")
    return decap.width, decap.length, decap.multiplier


# ----------------------------------------------------------------------
# Cells and their pins
# ----------------------------------------------------------------------

def _metal_of(kit: Kit, layer: int) -> str:
    for metal in kit.METALS:
        if kit.layer(metal)[0] == layer:
            return metal
    raise DrawError(f"pin on layer {layer}, which is no metal")


def _cell_pins(layout: kdb.Layout, cell: kdb.Cell, kit: Kit) -> dict[str, list[tuple[str, kdb.Box]]]:
    """Port pins of a cell's own top: label text -> [(metal, pin box in dbu)]."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != kit.LABEL_DATATYPE:
            continue
        pin_index = layout.find_layer(info.layer, kit.PIN_DATATYPE)
        boxes = [shape.bbox() for shape in cell.shapes(pin_index).each()] if pin_index is not None else []
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = kdb.Point(shape.text.x, shape.text.y)
            inside = [box for box in boxes if box.contains(point)]
            if not inside:
                raise DrawError(f"{cell.name}: label {shape.text.string} lies on no pin box")
            found.setdefault(shape.text.string, []).append((_metal_of(kit, info.layer), inside[0]))
    return found


def _import(layout: kdb.Layout, module, kit: Kit):
    """Builds a cell in its own layout and copies its hierarchy into the core's."""
    source, top, rings = module.build(kit)
    cell = layout.create_cell(top.name)
    cell.copy_tree(top)
    return cell, rings, _cell_pins(source, top, kit)


@dataclass
class Placed:
    cell:  kdb.Cell
    trans: kdb.Trans
    rings: list
    pins:  dict

    def box(self, box: kdb.Box) -> kdb.Box:
        return self.trans * box


def _um(kit: Kit, box: kdb.Box) -> tuple:
    return tuple(round(value * kit.dbu, 6) for value in (box.left, box.bottom, box.right, box.top))


def _dbu(kit: Kit, box) -> kdb.Box:
    return kdb.Box(*(kit.dbu_of(value) for value in box))


def _moved_ring(kit: Kit, ring: Ring, trans: kdb.Trans, name: str = None) -> Ring:
    inner, outer, metal = (_um(kit, trans * _dbu(kit, box)) for box in (ring.inner, ring.outer, ring.metal))
    return Ring(name or ring.name, ring.net, inner, outer, metal, ring.metal_width)


# ----------------------------------------------------------------------
# Tank routes and via stacks
# ----------------------------------------------------------------------

def bus_taps(kit: Kit, layout: kdb.Layout, placed: Placed, bar) -> list[float]:
    """Heights at which the bank's TopMetal2 buses join its vertical bar, highest first.

    Each bus carries the current of one column of unit cells into the bar, so these are
    the points where the bank's current leaves the tank route.
    """
    taps = []
    for shape in placed.cell.shapes(layout.layer(*kit.layer("TopMetal2"))).each():
        box = _um(kit, placed.trans * shape.bbox())
        if all(abs(edge - other) < 1e-6 for edge, other in zip(box, bar)):
            continue
        overlaps = box[0] < bar[2] and box[2] > bar[0] and box[1] < bar[3] and box[3] > bar[1]
        if overlaps and box[1] >= bar[1] - 1e-6 and box[3] <= bar[3] + 1e-6:
            taps.append(kit.snap((box[1] + box[3]) / 2))
    if not taps:
        raise DrawError(f"{CELL}: no TopMetal2 bus of the bank joins its bar {bar}")
    return sorted(taps, reverse=True)


def tank_stack(canvas: Canvas, metal3, box) -> None:
    """Via stack from a Metal3 terminal up to TopMetal2 over box; Via3 only where the terminal lies."""
    kit = canvas.kit
    x1, y1, x2, y2 = box
    landing = (max(x1, metal3[0]), max(y1, metal3[1]), min(x2, metal3[2]), min(y2, metal3[3]))
    if landing[2] <= landing[0] or landing[3] <= landing[1]:
        raise DrawError(f"tank stack {box} misses its Metal3 terminal {metal3}")
    cut_array(canvas, "Via3", *landing)
    for metal in ("Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        canvas.box(metal, *box)
    for cut in ("Via4", "TopVia1", "TopVia2"):
        cut_array(canvas, cut, *box)


# ----------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------

def assemble(kit: Kit = None, schematic: Path = None) -> tuple[Core, Placement]:
    """The core with every cell placed and the tank, CT and rings drawn, waiting for its routes."""
    kit = kit or get_kit("sg13g2")
    decap_width, decap_length, decap_count = read_plan(schematic)
    if decap_count != 2:
        raise DrawError(f"{CELL}: {DECAP} has m={decap_count}; the floor plan holds two decoupling MIMs")
    s, d = kit.snap, kit.dbu_of

    layout = new_layout(kit)
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top, kit)
    cells = {name: _import(layout, module, kit) for name, module in
             (("cross_pair", cross_pair), ("cap_bank", cap_bank), ("varactor", varactor), ("tail_mirror", tail_mirror))}

    def outline(name, trans):
        return _um(kit, trans * cells[name][0].bbox())

    # mirror at the bottom, flipped so that its enables face the port edge
    mirror_box = cells["tail_mirror"][0].bbox()
    pmos_ring = next(ring for ring in cells["tail_mirror"][1] if ring.net == "VDD")
    mirror_axis = s((pmos_ring.outer[0] + pmos_ring.outer[2]) / 2)
    mirror_y = s(RING_GAP - mirror_box.bottom * kit.dbu)
    mirror_trans = kdb.Trans(kdb.Trans.M90, kdb.Vector(d(mirror_axis), d(mirror_y)))
    mirror = outline("tail_mirror", mirror_trans)

    # decoupling MIMs either side of the mirror
    plate = kit.rule("MIM.c")
    decap_x = s(max(abs(mirror[0]), abs(mirror[2])) + MIRROR_GAP + plate + decap_width / 2)
    decap_y = s((mirror[1] + mirror[3]) / 2)

    # pair above the mirror
    pair_ring = cells["cross_pair"][1][0]
    pair_axis = s((pair_ring.outer[0] + pair_ring.outer[2]) / 2)
    pair_y = s(mirror[3] + PAIR_GAP - cells["cross_pair"][0].bbox().bottom * kit.dbu)
    pair_trans = kdb.Trans(kdb.Trans.R0, kdb.Vector(d(-pair_axis), d(pair_y)))
    pair = outline("cross_pair", pair_trans)

    # bank and varactor in one ring above the pair
    shared_low = s(pair[3] + RING_GAP)
    varactor_ring = cells["varactor"][1][0]
    varactor_axis = s((varactor_ring.outer[0] + varactor_ring.outer[2]) / 2)
    varactor_y = s(shared_low + VTUNE_ROOM - cells["varactor"][0].bbox().bottom * kit.dbu)
    varactor_trans = kdb.Trans(kdb.Trans.R0, kdb.Vector(d(-varactor_axis), d(varactor_y)))
    tune = outline("varactor", varactor_trans)

    # The bank is turned a quarter so that its OUTP bar lies left of the axis and its
    # OUTN bar right of it, each under its own feed point.
    bank_box = cells["cap_bank"][0].bbox()
    turned = kdb.Trans(kdb.Trans.R90, kdb.Vector(0, 0)) * bank_box
    bank_y = s(tune[3] + STACK_GAP - turned.bottom * kit.dbu)
    bank_trans = kdb.Trans(kdb.Trans.R90, kdb.Vector(0, d(bank_y)))
    bank = outline("cap_bank", bank_trans)

    for name, trans in (("tail_mirror", mirror_trans), ("cross_pair", pair_trans),
                        ("varactor", varactor_trans), ("cap_bank", bank_trans)):
        top.insert(kdb.CellInstArray(cells[name][0].cell_index(), trans))
    placed = {name: Placed(cells[name][0], trans, cells[name][1], cells[name][2]) for name, trans in
              (("tail_mirror", mirror_trans), ("cross_pair", pair_trans),
               ("varactor", varactor_trans), ("cap_bank", bank_trans))}

    def pin(name, net, index=0):
        metal, box = placed[name].pins[net][index]
        return metal, _um(kit, placed[name].box(box))

    # ------------------------------------------------------------------
    # Rings
    # ------------------------------------------------------------------
    shared_box = (s(min(bank[0], tune[0]) - RING_GAP), shared_low,
                  s(max(bank[2], tune[2]) + RING_GAP), s(bank[3] + RING_GAP))
    shared = ptap_ring(canvas, f"{CELL}_bank_varactor_ring", "VSS", *shared_box)

    # CT decoupling
    mims = []
    for side in (-1, 1):
        mims.append(draw_cmim(canvas, s(side * decap_x), decap_y, decap_width, decap_length))
    lowest = min(mirror[1], min(mim.bottom[1] for mim in mims))
    left = min(shared.outer[0], pair[0], mirror[0], min(mim.bottom[0] for mim in mims))
    right = max(shared.outer[2], pair[2], mirror[2], max(mim.bottom[2] for mim in mims))
    outer_box = (s(left - RING_GAP), s(lowest - RING_GAP), s(right + RING_GAP), s(shared.outer[3] + RING_GAP))
    outer = ptap_ring(canvas, f"{CELL}_outer_ring", "VSS", *outer_box)

    rings = [_moved_ring(kit, placed["cross_pair"].rings[0], pair_trans, f"{CELL}_pair_ring"),
             _moved_ring(kit, placed["cap_bank"].rings[0], bank_trans),
             _moved_ring(kit, placed["varactor"].rings[0], varactor_trans),
             shared]
    rings += [_moved_ring(kit, ring, mirror_trans) for ring in placed["tail_mirror"].rings]
    rings.append(outer)

    # ------------------------------------------------------------------
    # Tank routes: a line a side down the bank's bar, then a close pair to the
    # varactor and the pair, so that their loop does not span the bank
    # ------------------------------------------------------------------
    tank = {"OUTP": [], "OUTN": []}
    bar_p = pin("cap_bank", "OUTP")[1]
    bar_n = pin("cap_bank", "OUTN")[1]
    if abs(bar_p[0] + bar_n[2]) > 1e-6 or abs(bar_p[2] + bar_n[0]) > 1e-6:
        raise DrawError(f"{CELL}: the bank's OUTP and OUTN bars are not mirror images about the axis")
    line_x = (bar_p[0], bar_p[2])
    top_edge = outer.outer[3]

    pair_p = pin("cross_pair", "OUTP")[1]
    pair_n = pin("cross_pair", "OUTN")[1]
    tune_p = pin("varactor", "OUTP")[1]
    # the pair's tracks cover different heights; the stack takes the part they share
    shared_low_y, shared_high_y = max(pair_p[1], pair_n[1]), min(pair_p[3], pair_n[3])
    pair_feed_y = s((shared_low_y + shared_high_y) / 2)
    tune_feed_y = s((tune_p[1] + tune_p[3]) / 2)
    track_x = s((pair_p[0] + pair_p[2]) / 2)
    pair_stack = (s(track_x - STACK_SIDE / 2), s(shared_low_y + 0.5), s(track_x + STACK_SIDE / 2), s(shared_high_y - 0.5))
    tune_x = s((tune_p[0] + tune_p[2]) / 2)
    tune_stack = (s(tune_x - STACK_SIDE / 2), s(tune_feed_y - STACK_SIDE / 2),
                  s(tune_x + STACK_SIDE / 2), s(tune_feed_y + STACK_SIDE / 2))

    # The turn runs under the bank's lowest OUTP strip, which ends at the bar's foot,
    # one TopMetal2 space below it so that the OUTN turn clears that strip.
    turn_high = s(bar_p[1] - kit.rule("TM2.b"))
    turn = (line_x[0], s(turn_high - TANK_WIDTH), s(-CLOSE_GAP / 2), turn_high)
    close = (s(-CLOSE_GAP / 2 - TANK_WIDTH), pair_stack[1], s(-CLOSE_GAP / 2), turn_high)
    for stack in (pair_stack, tune_stack):
        if stack[2] < close[0] or stack[0] > close[2]:
            raise DrawError(f"{CELL}: the tank stack {stack} lies off the close pair {close}")

    def left_tank(net, box):
        canvas.box("TopMetal2", *box)
        tank[net].append(("TopMetal2", box))

    feeds, paths = {}, {}
    line_centre = s((line_x[0] + line_x[1]) / 2)
    close_centre = s((close[0] + close[2]) / 2)
    turn_centre = s((turn[1] + turn[3]) / 2)
    for net, sign in (("OUTP", 1), ("OUTN", -1)):
        def mirror_box(box):
            return box if sign == 1 else (s(-box[2]), box[1], s(-box[0]), box[3])

        def mirror_point(x, y):
            return (s(sign * x), y)

        left_tank(net, mirror_box((line_x[0], turn[1], line_x[1], top_edge)))
        left_tank(net, mirror_box(turn))
        left_tank(net, mirror_box(close))
        own_pair = pair_p if sign == 1 else pair_n
        own_tune = tune_p if sign == 1 else pin("varactor", "OUTN")[1]
        tank_stack(canvas, own_pair, mirror_box(pair_stack))
        tank_stack(canvas, own_tune, mirror_box(tune_stack))
        tank[net] += [("TopMetal2", mirror_box(pair_stack)), ("TopMetal2", mirror_box(tune_stack))]
        feed = mirror_box((line_x[0], s(top_edge - TANK_WIDTH), line_x[1], top_edge))
        canvas.pin("TopMetal2", net, *feed)
        feeds[net] = ("TopMetal2", feed)

        # centre lines from the feed port to where each cell is joined
        start = mirror_point(line_centre, top_edge)
        down = [start, mirror_point(line_centre, turn_centre), mirror_point(close_centre, turn_centre)]
        bar = bar_p if sign == 1 else bar_n
        paths[net] = {
            "cap_bank":   [start, mirror_point(line_centre, s((bar[1] + bar[3]) / 2))],
            "cap_bank_near": [start, mirror_point(line_centre, bar[3])],
            "cap_bank_far":  [start, mirror_point(line_centre, bar[1])],
            "varactor":   down + [mirror_point(close_centre, tune_feed_y)],
            "cross_pair": down + [mirror_point(close_centre, pair_feed_y)],
        }
        for index, tap in enumerate(bus_taps(kit, layout, placed["cap_bank"], bar)):
            paths[net][f"cap_bank_bus{index}"] = [start, mirror_point(line_centre, tap)]

    # ------------------------------------------------------------------
    # CT: mirror bus up to TopMetal2, over both MIM plates, stub to the bottom edge
    # ------------------------------------------------------------------
    ct_bus = pin("tail_mirror", "CT")[1]
    ct_high = ct_bus[3]
    ct_low = s(ct_high - max(ct_bus[3] - ct_bus[1], 2 * kit.rule("TM2.a")))
    ct_bar = (s(-decap_x - decap_width / 2), ct_low, s(decap_x + decap_width / 2), ct_high)
    landing = (ct_bus[0], ct_bus[1], ct_bus[2], ct_bus[3])
    tank_stack(canvas, landing, landing)
    canvas.box("TopMetal2", *ct_bar)
    for mim in mims:
        plate_box = mim.top
        canvas.box("TopMetal2", plate_box[0], plate_box[1], plate_box[2], ct_high)
        cut_array(canvas, "TopVia2", *plate_box)
    stub = (s(-CT_STUB / 2), outer.outer[1], s(CT_STUB / 2), ct_high)
    canvas.box("TopMetal2", *stub)
    ct_pin = (stub[0], outer.outer[1], stub[2], s(outer.outer[1] + CT_STUB))
    canvas.pin("TopMetal2", "CT", *ct_pin)

    # MIM bottom plates to VSS: a Metal5 tab beside each plate, stacked down to Metal2
    terminals = {net: [] for net in NET_CLASSES}
    for mim in mims:
        centre = s((mim.bottom[0] + mim.bottom[2]) / 2)
        tab = (s(centre - 1.0), s(mim.bottom[1] - 1.6), s(centre + 1.0), mim.bottom[1])
        canvas.box("Metal5", *tab)
        pad = via_stack(canvas, centre, s(tab[1] + 0.6), "Metal2", "Metal5", columns=3, rows=2)
        terminals["VSS"].append(("Metal2", pad))

    # ------------------------------------------------------------------
    # Control and supply ports on the right edge, and the router's terminals
    # ------------------------------------------------------------------
    port_x = s(outer.outer[2] + PORT_REACH)
    pins = dict(feeds, CT=("TopMetal2", ct_pin))

    def port(net, metal, y, side=PORT_SIDE):
        box = (port_x, s(y - side / 2), s(port_x + side), s(y + side / 2))
        canvas.box(metal, *box)
        canvas.pin(metal, net, *box)
        pins[net] = (metal, box)
        terminals[net].append((metal, box))

    # The bank's bit pins are Metal5 stubs on a 0.55 um pitch, closer than a signal
    # track; each is drawn on by a staggered length and taken down to Metal3.
    for index, net in enumerate(("B0", "B1", "B2", "B3")):
        metal, box = pin("cap_bank", net)
        end = s(box[2] + BIT_REACH + index * BIT_STAGGER)
        middle = s((box[1] + box[3]) / 2)
        canvas.box(metal, box[0], box[1], end, box[3])
        pad = via_stack(canvas, s(end - 0.15), middle, "Metal3", "Metal5")
        terminals[net].append(("Metal3", pad))
    bits_y = s((pin("cap_bank", "B0")[1][1] + pin("cap_bank", "B3")[1][3]) / 2)
    for index, net in enumerate(("B3", "B2", "B1", "B0")):
        port(net, "Metal3", s(bits_y + (index - 1.5) * PORT_PITCH))
    for net in ("IBIAS", "I1", "I2"):
        metal, box = pin("tail_mirror", net)
        terminals[net].append((metal, box))
        port(net, "Metal3", s((box[1] + box[3]) / 2))
    metal, box = pin("varactor", "VTUNE")
    terminals["VTUNE"].append((metal, box))
    port("VTUNE", "Metal3", s(varactor_y - 1.0), side=1.0)

    vdd_bank = pin("cap_bank", "VDD")
    terminals["VDD"] += [vdd_bank, pin("tail_mirror", "VDD")]
    # VDD below the bit ports, so that no two ports share a place in plan
    port("VDD", "Metal2", s(bits_y - 3 * PORT_PITCH - SUPPLY_PORT / 2), side=SUPPLY_PORT)
    for name in ("cross_pair", "varactor", "cap_bank", "tail_mirror"):
        terminals["VSS"].append(pin(name, "VSS"))
    terminals["VSS"].append(("Metal1", (shared.metal[0], shared.metal[1], shared.metal[2], s(shared.metal[1] + shared.metal_width))))
    band = (outer.metal[0], outer.metal[1], outer.metal[2], s(outer.metal[1] + outer.metal_width))
    terminals["VSS"].append(("Metal1", band))
    # VSS is pinned on the bottom band left of the CT stub, which crosses the band
    vss_pin = (band[0], band[1], s(stub[0] - kit.rule("TM2.b")), band[3])
    canvas.pin("Metal1", "VSS", *vss_pin)
    pins["VSS"] = ("Metal1", vss_pin)

    area = (s(outer.outer[0]), s(outer.outer[1]), s(port_x + 2 * PORT_SIDE), s(outer.outer[3]))
    core = Core(layout, top, rings, pins, tank, paths, (outer.outer[0], outer.outer[1], area[2], outer.outer[3]))
    placement = Placement(layout, top, rings, terminals, dict(NET_CLASSES), area)
    return core, placement


def route(kit: Kit = None, schematic: Path = None):
    """The core with its routes drawn, and the routing."""
    kit = kit or get_kit("sg13g2")
    core, placement = assemble(kit, schematic)
    return core, route_placement(placement, kit, classes=CLASSES)


def build(kit: Kit = None, schematic: Path = None):
    core, _ = route(kit, schematic)
    return core.layout, core.top, core.rings


def write(path: Path, kit: Kit = None) -> Path:
    return write_gds(build, path, kit)
