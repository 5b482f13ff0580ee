# ----------------------------------------------------------------------
# tail_mirror.py   PMOS tail mirror and leg switches, placed for routing
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

from chrtile.draw.canvas import Canvas, DrawError, new_layout
from chrtile.draw.mos import (draw_diffusion, draw_dummy_gate, draw_gate_unit, draw_mos, row_geometry,
                              source_bus, stripe_width)
from chrtile.draw.ring import band_width, ntap_gap, ntap_ring, ntap_strip, ptap_ring
from chrtile.kits import Kit, get_kit
from chrtile.netlist import read_subcircuit
from chrtile.place.patterns import SPARE, mirror_grid
from chrtile.cells import drawn, route_cell, write_gds
from chrtile.place.placement import Placement

CELL = "tail_mirror"
PORTS = ["CT", "IBIAS", "I1", "I2", "VDD", "VSS"]
UNIT_FINGERS = 2
ROWS = 3
SPARES = "XDS"            # spare units, which fill the grid to whole rows

# centroid groups: group name -> unit cell name
GROUPS = {"XMD": f"{CELL}_unit_md", "XM0": f"{CELL}_unit_m0",
          "XM1": f"{CELL}_unit_m1", "XM2": f"{CELL}_unit_m2"}
DUMMY_CELL = f"{CELL}_dummy"
SPARE_CELL = f"{CELL}_spare"
SWITCHES = {"XP1": "n", "XU1": "p", "XP2": "n", "XU2": "p"}

# ----------------------------------------------------------------------
# Channel plan (um)
# ----------------------------------------------------------------------

PAD = 0.42               # Metal2 terminal pad side
CHANNEL = 2.75           # gate pads to the next row's Activ, six signal tracks and a space
STRAP = 0.60             # VDD strap below every row
BUS = 2.40               # CT bus on Metal3 above the top channel
PORT = 0.60              # IBIAS, I1 and I2 port boxes on Metal3
PORT_Y = (10.0, 11.0, 12.0)
SWITCH_PITCH = 1.80      # switch to switch, Activ left edges
SWITCH_GAP = 1.00        # PMOS switch Activ to the mirror ring's Activ
SWITCH_RING_GAP = 0.80   # NMOS switch ring's pSD to either NWell
SWITCH_MARGIN = 0.45     # NMOS switch pads to their ring's inner box
NMOS_Y = 1.50            # Activ bottom of the NMOS switches


def _check(kit: Kit, ports, devices):
    if ports != PORTS:
        raise DrawError(f"{CELL} schematic ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    missing = [name for name in (*GROUPS, *SWITCHES) if name not in devices]
    if missing:
        raise DrawError(f"{CELL} schematic has no {', '.join(missing)}")

    # mirror units
    diode = devices["XMD"]
    for name in GROUPS:
        device = devices[name]
        if device.model != kit.PMOS:
            raise DrawError(f"{CELL}: {name} is {device.model}, not {kit.PMOS}")
        for label, value, reference in (("w", device.width, diode.width), ("l", device.length, diode.length),
                                        ("ng", device.fingers, diode.fingers)):
            if abs(value - reference) > 1e-9:
                raise DrawError(f"{CELL}: {name} has {label}={value:g}, not the {reference:g} of XMD")
        if device.nets[2:] != ["VDD", "VDD"]:
            raise DrawError(f"{CELL}: {name} needs source and bulk on VDD, not {' '.join(device.nets[2:])}")
        if device.multiplier < 1:
            raise DrawError(f"{CELL}: {name} has m={device.multiplier}")
    if diode.fingers != UNIT_FINGERS:
        raise DrawError(f"{CELL}: ng={diode.fingers} is not the {UNIT_FINGERS}-finger unit")

    # switches
    for name, polarity in SWITCHES.items():
        device = devices[name]
        model, bulk = (kit.NMOS, "VSS") if polarity == "n" else (kit.PMOS, "VDD")
        if device.model != model:
            raise DrawError(f"{CELL}: {name} is {device.model}, not {model}")
        if device.multiplier != 1:
            raise DrawError(f"{CELL}: {name} has m={device.multiplier}, drawn as one device")
        if device.nets[3] != bulk:
            raise DrawError(f"{CELL}: {name} has its bulk on {device.nets[3]}, not {bulk}")
        if polarity == "p" and device.nets[2] != "VDD":
            raise DrawError(f"{CELL}: {name} has its source on {device.nets[2]}, not VDD")


def _pad(canvas: Canvas, x: float, y: float, metal1: tuple = None) -> tuple[float, float, float, float]:
    """Via1 centred on (x, y) under a square Metal2 terminal pad."""
    kit = canvas.kit
    via = kit.rule("V1.a")
    canvas.centred("Via1", x, y, via, via)
    box = (kit.snap(x - PAD / 2), kit.snap(y - PAD / 2), kit.snap(x + PAD / 2), kit.snap(y + PAD / 2))
    canvas.box("Metal2", *box)
    if metal1:
        canvas.box("Metal1", *metal1)
    return box


def _shift(box, dx: float, dy: float, kit: Kit):
    return (kit.snap(box[0] + dx), kit.snap(box[1] + dy), kit.snap(box[2] + dx), kit.snap(box[3] + dy))


# ----------------------------------------------------------------------
# Mirror rows
# ----------------------------------------------------------------------

def _widen(canvas: Canvas, geometry, gates, low: float, high: float) -> None:
    """Full finger width over a gate's pad or strap.

    The pads are narrower than a 1 um finger, and the finger ends beside them would
    fall short of Gat.c.
    """
    kit = canvas.kit
    for gate in gates:
        x = geometry.gate_x[gate]
        canvas.box("GatPoly", kit.snap(x - geometry.length / 2), low, kit.snap(x + geometry.length / 2), high)


def _gate_cell(layout, kit, name, geometry) -> kdb.Cell:
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    draw_gate_unit(canvas, geometry, 1, UNIT_FINGERS)
    _widen(canvas, geometry, range(1, UNIT_FINGERS + 1), geometry.strap_low, geometry.strap_high)
    return cell


def _dummy_cell(layout, kit, name, geometry, gates) -> kdb.Cell:
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    for gate in gates:
        draw_dummy_gate(canvas, geometry, gate)
    _widen(canvas, geometry, gates, geometry.under_low, geometry.under_high)
    return cell


def _row(layout, kit, name, geometry, line, units, spare, dummy, nets, strap_low) -> tuple[kdb.Cell, dict]:
    """One Activ strip: end dummy, a unit in every slot, end dummy. Returns terminal pads by net."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    pitch = geometry.gate_x[1] - geometry.gate_x[0]
    cont = kit.rule("Cnt.a")
    half = stripe_width(kit) / 2
    stub = kit.snap(cont + 2 * kit.rule("M1.c1"))
    gate_y = kit.snap((geometry.strap_low + geometry.strap_high) / 2)
    under_y = kit.snap((geometry.under_low + geometry.under_high) / 2)
    gate_count = len(geometry.gate_x)
    pads = {}

    def bar(first, last, y):
        canvas.box("Metal1", kit.snap(geometry.diffusion_x[first] - half), kit.snap(y - cont / 2),
                   kit.snap(geometry.diffusion_x[last] + half), kit.snap(y + cont / 2))

    # units and spares
    supply = set(range(1, gate_count, 2)) | {0, gate_count}
    for slot, group in enumerate(line):
        first = 1 + UNIT_FINGERS * slot
        final = first + UNIT_FINGERS - 1
        drain = first + 1
        offset = kit.snap(slot * UNIT_FINGERS * pitch)
        if group == SPARE:
            canvas.place(spare, offset, 0.0)
            supply.add(drain)
            bar(first, final + 1, under_y)
            continue
        canvas.place(units[group], offset, 0.0)
        drain_net, gate_net = nets[group]

        # gate contacts, Metal1 bar and a pad above the drain column
        for gate in (first, final):
            canvas.centred("Cont", geometry.gate_x[gate], gate_y, cont, cont)
        low = kit.snap(gate_y - cont / 2)
        canvas.box("Metal1", kit.snap(geometry.gate_x[first] - stub / 2), low,
                   kit.snap(geometry.gate_x[final] + stub / 2), kit.snap(gate_y + cont / 2))
        x = geometry.diffusion_x[drain]
        metal1 = (kit.snap(x - PAD / 2), low, kit.snap(x + PAD / 2), kit.snap(low + PAD))
        pads.setdefault(gate_net, []).append(_pad(canvas, x, kit.snap(low + PAD / 2), metal1))
        pads.setdefault(drain_net, []).append(_pad(canvas, x, kit.snap(geometry.finger_width / 2)))

    # end dummies tied to the outer sources
    for gate in (0, gate_count - 1):
        canvas.place(dummy, kit.snap(gate * pitch), 0.0)
    bar(0, 1, under_y)
    bar(gate_count - 1, gate_count, under_y)

    # diffusion, supply columns run down into the VDD strap
    ends = {column: (strap_low, 0.0) for column in supply}
    draw_diffusion(canvas, geometry, ends)

    # pSD, with pSD.i past the gate edges on the Activ top and bottom
    x1, y1, x2, y2 = geometry.activ
    side = kit.rule("pSD.c")
    end = max(kit.rule("pSD.c"), kit.rule("pSD.i"))
    canvas.box("pSD", kit.snap(x1 - side), kit.snap(y1 - end), kit.snap(x2 + side), kit.snap(y2 + end))
    return cell, pads


# ----------------------------------------------------------------------
# Leg switches
# ----------------------------------------------------------------------

def _switch(canvas: Canvas, device_cell: kdb.Cell, geometry, x: float, y: float, with_source: bool) -> dict:
    """Places one switch and draws its drain, gate and (optionally) source terminal pads."""
    kit = canvas.kit
    canvas.place(device_cell, x, y)
    cont = kit.rule("Cnt.a")
    pads = {}

    # drain pad over the device's own Via1
    drain = (kit.snap(x + geometry.diffusion_x[1]), kit.snap(y + geometry.finger_width / 2))
    box = (kit.snap(drain[0] - PAD / 2), kit.snap(drain[1] - PAD / 2), kit.snap(drain[0] + PAD / 2),
           kit.snap(drain[1] + PAD / 2))
    canvas.box("Metal2", *box)
    pads["drain"] = box

    # The gate Via1 sits above the poly contact, not on it.
    gate_x = kit.snap(x + geometry.gate_x[0])
    low = kit.snap(y + (geometry.strap_low + geometry.strap_high) / 2 - cont / 2)
    top = kit.snap(low + cont + PAD)
    canvas.box("Metal1", kit.snap(gate_x - PAD / 2), low, kit.snap(gate_x + PAD / 2), top)
    pads["gate"] = _pad(canvas, gate_x, kit.snap(top - PAD / 2))

    if with_source:
        bus = _shift(source_bus(kit, geometry), x, y, kit)
        pads["source"] = _pad(canvas, kit.snap((bus[0] + bus[2]) / 2), kit.snap((bus[1] + bus[3]) / 2))
    return pads


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

def place(kit: Kit = None, schematic: Path = None) -> Placement:
    kit = kit or get_kit("sg13g2")
    ports, devices = read_subcircuit(CELL, schematic)
    _check(kit, ports, devices)
    diode = devices["XMD"]
    finger_width = diode.width / diode.fingers
    if not kit.on_grid(finger_width):
        raise DrawError(f"{CELL}: finger width {finger_width:.6g} um is off the {kit.grid} um grid")
    finger_width = kit.snap(finger_width)
    counts = {name: devices[name].multiplier for name in GROUPS}
    spares = devices[SPARES].multiplier if SPARES in devices else 0
    slots = sum(counts.values()) + spares
    if slots % ROWS:
        raise DrawError(f"{CELL}: {sum(counts.values())} units and {spares} spares do not fill {ROWS} rows")
    columns = slots // ROWS
    gates = columns * UNIT_FINGERS + 2
    geometry = row_geometry(kit, finger_width, diode.length, gates)
    pattern = mirror_grid(counts, ROWS, columns)
    nets = {name: (devices[name].nets[0], devices[name].nets[1]) for name in GROUPS}

    layout = new_layout(kit)
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top, kit)
    units = {group: _gate_cell(layout, kit, name, geometry) for group, name in GROUPS.items()}
    spare = _dummy_cell(layout, kit, SPARE_CELL, geometry, range(1, UNIT_FINGERS + 1))
    dummy = _dummy_cell(layout, kit, DUMMY_CELL, geometry, [0])

    # vertical plan of a row, from its Activ bottom
    cont = kit.rule("Cnt.a")
    column_low = kit.snap(geometry.contact_y[0] - cont / 2 - kit.rule("M1.c1"))
    strap_high = kit.snap(column_low - kit.rule("M1.e"))
    strap_low = kit.snap(strap_high - STRAP)
    gate_low = kit.snap((geometry.strap_low + geometry.strap_high) / 2 - cont / 2)
    pitch = kit.snap(gate_low + PAD + CHANNEL)

    # rows, all upright, so every row sees the same channel above and below
    terminals = {}
    for index, line in enumerate(pattern):
        cell, pads = _row(layout, kit, f"{CELL}_row{index}", geometry, line, units, spare, dummy, nets, strap_low)
        y = kit.snap(index * pitch)
        canvas.place(cell, 0.0, y)
        for net, boxes in pads.items():
            terminals.setdefault(net, []).extend(("Metal2", _shift(box, 0.0, y, kit)) for box in boxes)

    # mirror ring
    # Its bottom band clears the dummy gate pads of row 0 by Gat.d and their contacts by Cnt.e.
    implant_end = max(kit.rule("pSD.c"), kit.rule("pSD.i"))
    under_contact = kit.snap((geometry.under_low + geometry.under_high) / 2 - cont / 2)
    band_top = min(geometry.under_low - kit.rule("Gat.d"), under_contact - kit.rule("Cnt.e"),
                   -implant_end - kit.rule("pSD.d1"))
    side = kit.rule("pSD.c")
    box = (kit.snap(-side), kit.snap(band_top + ntap_gap(kit)), kit.snap(geometry.width + side),
           kit.snap((ROWS - 1) * pitch + gate_low + PAD + CHANNEL))
    ring = ntap_ring(canvas, f"{CELL}_ring", "VDD", *box)
    metal = ring.metal

    # VDD straps from band to band
    for index in range(ROWS):
        y = kit.snap(index * pitch)
        canvas.box("Metal1", metal[0], kit.snap(y + strap_low), metal[2], kit.snap(y + strap_high))
    canvas.pin("Metal1", "VDD", metal[0], metal[1], metal[2], kit.snap(metal[1] + ring.metal_width))

    # switch devices
    for first, second in (("XP1", "XP2"), ("XU1", "XU2")):
        a, b = devices[first], devices[second]
        if (a.width, a.length) != (b.width, b.length):
            raise DrawError(f"{CELL}: {first} and {second} must match in w and l")
    switch_cells, switch_geometry = {}, {}
    for name, polarity in SWITCHES.items():
        device = devices[name]
        if device.fingers != 1:
            raise DrawError(f"{CELL}: {name} has ng={device.fingers}, drawn with one finger")
        switch_cells[name] = draw_mos(layout, kit, device.width, device.length, 1,
                                      name=f"{CELL}_{name.lower()}", polarity=polarity)
        switch_geometry[name] = row_geometry(kit, device.width, device.length, 1)

    def add(net, box, metal_name="Metal2"):
        terminals.setdefault(net, []).append((metal_name, box))

    def place_switches(names, x, y, with_source):
        for name in names:
            pads = _switch(canvas, switch_cells[name], switch_geometry[name], x[name], y, with_source)
            drain, gate, source, _ = devices[name].nets
            add(drain, pads["drain"])
            add(gate, pads["gate"])
            if with_source:
                add(source, pads["source"])

    # NMOS switches in their own ptap ring, clear of the mirror NWell
    nmos = switch_geometry["XP2"]
    bus = source_bus(kit, nmos)
    drain_pad_right = nmos.diffusion_x[1] + PAD / 2
    gate_pad_top = (nmos.strap_low + nmos.strap_high) / 2 + cont / 2 + PAD
    source_pad_low = (bus[1] + bus[3]) / 2 - PAD / 2
    band = kit.snap(2 * kit.rule("pSD.c1") + band_width(kit))
    switch_right = kit.snap(ring.outer[0] - SWITCH_RING_GAP - band)
    nmos_x = {"XP2": kit.snap(switch_right - SWITCH_MARGIN - drain_pad_right)}
    nmos_x["XP1"] = kit.snap(nmos_x["XP2"] - SWITCH_PITCH)
    place_switches(("XP1", "XP2"), nmos_x, NMOS_Y, True)
    switch_ring = ptap_ring(canvas, f"{CELL}_switch_ring", "VSS", kit.snap(nmos_x["XP1"] - SWITCH_MARGIN),
                            kit.snap(NMOS_Y + source_pad_low - SWITCH_MARGIN), switch_right,
                            kit.snap(NMOS_Y + gate_pad_top + SWITCH_MARGIN))
    o = switch_ring.metal
    canvas.pin("Metal1", "VSS", o[0], o[1], o[2], kit.snap(o[1] + switch_ring.metal_width))

    # PMOS switches above, their own ntap strip joined to the mirror ring
    pmos = switch_geometry["XU2"]
    bus = source_bus(kit, pmos)
    pmos_y = kit.snap(switch_ring.outer[3] + SWITCH_RING_GAP + kit.rule("NW.e") - bus[1])
    pmos_x = {"XU2": kit.snap(metal[0] - SWITCH_GAP - pmos.width)}
    pmos_x["XU1"] = kit.snap(pmos_x["XU2"] - SWITCH_PITCH)
    place_switches(("XU1", "XU2"), pmos_x, pmos_y, False)
    strip_right = kit.snap(metal[0] - kit.rule("Act.b"))
    strip = ntap_strip(canvas, f"{CELL}_switch_ntap", "VDD", kit.snap(pmos_x["XU1"] + bus[0]),
                       kit.snap(pmos_y + bus[1]), strip_right, kit.snap(pmos_y + bus[3]))
    canvas.box("Metal1", kit.snap(strip_right - cont), strip.activ[1], kit.snap(metal[0] + ring.metal_width / 2),
               strip.activ[3])
    well = kit.rule("NW.c")
    canvas.box("NWell", kit.snap(pmos_x["XU1"] - well), strip.outer[1], metal[0],
               kit.snap(pmos_y + pmos.activ[3] + well))

    # CT bus along the top edge, port boxes on the left edge
    left = min(switch_ring.outer[0], kit.snap(pmos_x["XU1"] - well))
    right = ring.outer[2]
    bus = (left, box[3], right, kit.snap(box[3] + BUS))
    canvas.box("Metal3", *bus)
    canvas.pin("Metal3", "CT", *bus)
    add("CT", bus, "Metal3")
    for net, y in zip(("IBIAS", "I1", "I2"), PORT_Y):
        port = (left, kit.snap(y), kit.snap(left + PORT), kit.snap(y + PORT))
        canvas.box("Metal3", *port)
        canvas.pin("Metal3", net, *port)
        add(net, port, "Metal3")

    bbox = top.dbbox()
    area = (kit.snap(bbox.left), kit.snap(bbox.bottom), kit.snap(bbox.right), kit.snap(bbox.top))
    # CT gathers up to 3.6 mA from the legs, so it runs wide into the bus
    classes = {net: "wide" if net == "CT" else "signal" for net in terminals}
    return Placement(layout, top, [ring, switch_ring], terminals, classes, area,
                     groups=dict(GROUPS), dummies=[DUMMY_CELL, SPARE_CELL])


def route(kit: Kit = None, schematic: Path = None):
    """The placement with its routes drawn, and the routing."""
    return route_cell(place, kit, schematic)


def build(kit: Kit = None, schematic: Path = None):
    return drawn(route(kit, schematic)[0])


def write(path: Path, kit: Kit = None) -> Path:
    return write_gds(build, path, kit)
