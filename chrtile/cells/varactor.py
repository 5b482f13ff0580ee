# ----------------------------------------------------------------------
# varactor.py   mirrored MOS varactor pair, placed for routing
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

from chrtile.draw.canvas import Canvas, DrawError, new_layout
from chrtile.draw.mos import draw_diffusion, draw_gate_unit, row_geometry
from chrtile.draw.ring import ptap_ring
from chrtile.kits import Kit, get_kit
from chrtile.netlist import read_subcircuit
from chrtile.cells import drawn, route_cell, write_gds
from chrtile.place.placement import Placement

CELL = "varactor"
PORTS = ["OUTP", "OUTN", "VTUNE", "VSS"]
DEVICES = {"XVP": "OUTP", "XVN": "OUTN"}      # device -> gate net
DEVICE_CELL = f"{CELL}_device"
# VTUNE carries the channel current of both varactors under differential swing, so
# it runs wide like the tank nets.
CLASSES = {"OUTP": "wide", "OUTN": "wide", "VTUNE": "wide"}

# ----------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------

SIDE_GAP     = 1.00     # ring box to the outer Activ edge
CENTRE_GAP   = 1.70     # Activ to Activ across the axis
FLOOR        = 1.00     # ring box to the Activ bottom
HEADROOM     = 0.60     # gate pad top to the ring box
GATE_PAD     = 1.05     # Metal2 gate pad and Metal3 port side, over the wide pitch
TERMINAL     = 0.42     # least side of a signal terminal
VTUNE_PORT   = 0.60
VIA_ROWS     = 3        # Via1 rows on every diffusion stripe and on the gate pad, at most
GATE_COLUMNS = 3        # Via1 columns on the gate pad, at most


def _sizes(kit: Kit, devices) -> tuple[float, float, int]:
    found = {name: devices.get(name) for name in DEVICES}
    for name, device in found.items():
        if device is None:
            raise DrawError(f"{CELL} schematic has no device {name}")
        if device.model != kit.NMOS:
            raise DrawError(f"{CELL}: {name} is a {device.model}, not a {kit.NMOS}")
        drain, gate, source = device.nets[:3]
        if (drain, gate, source) != ("VTUNE", DEVICES[name], "VTUNE"):
            raise DrawError(f"{CELL}: {name} has drain, gate and source on {drain} {gate} {source}, "
                            f"not VTUNE {DEVICES[name]} VTUNE")
        if device.multiplier != 1:
            raise DrawError(f"{CELL}: {name} has m={device.multiplier}; give its size in w and ng")
        if device.fingers < 2 or device.fingers % 2:
            raise DrawError(f"{CELL}: {name} has ng={device.fingers}; the varactor is drawn with an even finger count")
    first, second = found["XVP"], found["XVN"]
    size = (first.width, first.length, first.fingers)
    other = (second.width, second.length, second.fingers)
    if size != other:
        raise DrawError(f"{CELL}: XVN (w={other[0]:g} l={other[1]:g} ng={other[2]}) does not match "
                        f"XVP (w={size[0]:g} l={size[1]:g} ng={size[2]})")
    finger_width = first.width / first.fingers
    if not kit.on_grid(finger_width):
        raise DrawError(f"{CELL}: XVP finger width {finger_width:.6g} um is off the {kit.grid} um grid")
    return kit.snap(finger_width), first.length, first.fingers


def _via_rows(kit: Kit, low: float, high: float) -> int:
    size, pitch = kit.rule("V1.a"), kit.rule("V1.a") + kit.rule("V1.b")
    room = high - low - 2 * kit.rule("V1.c1") - size
    if room < 0:
        raise DrawError(f"{CELL}: a {high - low:g} um stripe takes no Via1")
    return min(VIA_ROWS, int(room / pitch + 1e-9) + 1)


def _cuts(canvas: Canvas, x: float, y: float, columns: int, rows: int) -> tuple[float, float]:
    """Via1 array centred on (x, y); returns its half spans in x and y."""
    kit = canvas.kit
    size, pitch = kit.rule("V1.a"), kit.rule("V1.a") + kit.rule("V1.b")
    half_x = kit.snap((columns * pitch - kit.rule("V1.b")) / 2)
    half_y = kit.snap((rows * pitch - kit.rule("V1.b")) / 2)
    for column in range(columns):
        for row in range(rows):
            left = kit.snap(x - half_x + column * pitch)
            bottom = kit.snap(y - half_y + row * pitch)
            canvas.box("Via1", left, bottom, kit.snap(left + size), kit.snap(bottom + size))
    return half_x, half_y


def _device(layout: kdb.Layout, kit: Kit, geometry) -> tuple[kdb.Cell, dict]:
    """One varactor with every diffusion column on a Metal2 bar and a Metal2 gate pad above."""
    cell = layout.create_cell(DEVICE_CELL)
    canvas = Canvas(layout, cell, kit)
    cont = kit.rule("Cnt.a")
    end = kit.rule("Vn.c1")
    centre = kit.snap(geometry.width / 2)

    # channel side, every column on one Metal2 bar
    draw_diffusion(canvas, geometry)
    low = kit.snap(geometry.contact_y[0] - cont / 2 - kit.rule("M1.c1"))
    high = kit.snap(geometry.contact_y[-1] + cont / 2 + kit.rule("M1.c1"))
    middle = kit.snap((low + high) / 2)
    rows = _via_rows(kit, low, high)
    for x in geometry.diffusion_x:
        half_x, half_y = _cuts(canvas, x, middle, 1, rows)
    reach = max(kit.snap(half_y + end), TERMINAL / 2)
    bar = (kit.snap(geometry.diffusion_x[0] - half_x - end), kit.snap(middle - reach),
           kit.snap(geometry.diffusion_x[-1] + half_x + end), kit.snap(middle + reach))
    canvas.box("Metal2", *bar)

    # gate strap, two contact rows along its whole length
    # draw_gate_unit makes the strap one contact pad wide, narrower than a long finger, so the
    # strap is widened to the outer finger edges to keep the Gat.c end cap on every finger. The
    # second row halves the contact resistance in series with the tank.
    draw_gate_unit(canvas, geometry, 0, geometry.gates)
    half = geometry.length / 2
    strap_left = kit.snap(geometry.gate_x[0] - half)
    strap_right = kit.snap(geometry.gate_x[-1] + half)
    row_pitch = kit.snap(cont + kit.rule("Cnt.b"))
    canvas.box("GatPoly", strap_left, geometry.strap_low, strap_right, kit.snap(geometry.strap_high + row_pitch))
    span = strap_right - strap_left - 2 * kit.rule("Cnt.d") - cont
    count = int(span / row_pitch + 1e-9) + 1
    step = kit.grid * int(span / max(count - 1, 1) / kit.grid + 1e-9) if count > 1 else 0.0
    first = kit.snap((strap_left + strap_right) / 2 - (count - 1) * step / 2)
    strap_y = kit.snap((geometry.strap_low + geometry.strap_high) / 2)
    for row in range(2):
        for column in range(count):
            canvas.centred("Cont", kit.snap(first + column * step), kit.snap(strap_y + row * row_pitch), cont, cont)
    metal_low = kit.snap(strap_y - cont / 2)
    metal_left = kit.snap(first - cont / 2 - kit.rule("M1.c1"))
    metal_right = kit.snap(first + (count - 1) * step + cont / 2 + kit.rule("M1.c1"))

    # gate pad clear of the bar by Mn.e, cuts clear of the metal bottom
    size, pitch = kit.rule("V1.a"), kit.rule("V1.a") + kit.rule("V1.b")
    room = metal_right - metal_left - 2 * kit.rule("V1.c1") - size
    columns = min(GATE_COLUMNS, int(room / pitch + 1e-9) + 1)
    half_y = kit.snap((VIA_ROWS * pitch - kit.rule("V1.b")) / 2)
    pad_y = max(kit.snap(metal_low + kit.rule("V1.c1") + half_y),
                kit.snap(bar[3] + kit.rule("Mn.e") + GATE_PAD / 2))
    half_x, half_y = _cuts(canvas, centre, pad_y, columns, VIA_ROWS)
    canvas.box("Metal1", metal_left, metal_low, metal_right, kit.snap(pad_y + half_y + kit.rule("V1.c1")))
    side = max(GATE_PAD / 2, kit.snap(half_x + end))
    pad = (kit.snap(centre - side), kit.snap(pad_y - GATE_PAD / 2),
           kit.snap(centre + side), kit.snap(pad_y + GATE_PAD / 2))
    canvas.box("Metal2", *pad)
    return cell, {"bar": bar, "pad": pad}


def _shift(box, dx: float, dy: float, kit: Kit):
    return (kit.snap(box[0] + dx), kit.snap(box[1] + dy), kit.snap(box[2] + dx), kit.snap(box[3] + dy))


def _mirror(box, axis: float, kit: Kit):
    return (kit.snap(2 * axis - box[2]), box[1], kit.snap(2 * axis - box[0]), box[3])


def place(kit: Kit = None, schematic: Path = None) -> Placement:
    """Both varactors, their ring and ports, with the terminals the router joins."""
    kit = kit or get_kit("sg13g2")
    ports, devices = read_subcircuit(CELL, schematic)
    if ports != PORTS:
        raise DrawError(f"{CELL} schematic ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    finger_width, length, fingers = _sizes(kit, devices)
    geometry = row_geometry(kit, finger_width, length, fingers)

    layout = new_layout(kit)
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top, kit)
    device, local = _device(layout, kit, geometry)

    # XVP left, XVN its mirror image about the axis
    width = geometry.width
    axis = kit.snap(SIDE_GAP + width + CENTRE_GAP / 2)
    left = kit.snap(axis - CENTRE_GAP / 2 - width)
    canvas.place(device, left, FLOOR)
    right = kdb.Vector(kit.dbu_of(kit.snap(axis + CENTRE_GAP / 2 + width)), kit.dbu_of(FLOOR))
    top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans(kdb.Trans.M90, right)))

    bar = _shift(local["bar"], left, FLOOR, kit)
    pad = _shift(local["pad"], left, FLOOR, kit)
    ring_top = kit.snap(pad[3] + HEADROOM)
    ring = ptap_ring(canvas, f"{CELL}_ring", "VSS", 0.0, 0.0, kit.snap(2 * axis), ring_top)
    outer = ring.outer

    # ports
    port_y = kit.snap((pad[1] + pad[3]) / 2)
    outp = (outer[0], kit.snap(port_y - GATE_PAD / 2), kit.snap(outer[0] + GATE_PAD), kit.snap(port_y + GATE_PAD / 2))
    vtune = (kit.snap(axis - VTUNE_PORT / 2), outer[1],
             kit.snap(axis + VTUNE_PORT / 2), kit.snap(outer[1] + VTUNE_PORT))
    for net, metal, box in (("OUTP", "Metal3", outp), ("OUTN", "Metal3", _mirror(outp, axis, kit)),
                            ("VTUNE", "Metal2", vtune)):
        canvas.box(metal, *box)
        canvas.pin(metal, net, *box)
    # VSS is pinned on the top band, so its label stays clear of the VTUNE port below.
    band = ring.metal
    canvas.pin("Metal1", "VSS", band[0], kit.snap(band[3] - ring.metal_width), band[2], band[3])

    terminals = {
        "OUTP":  [("Metal2", pad), ("Metal3", outp)],
        "OUTN":  [("Metal2", _mirror(pad, axis, kit)), ("Metal3", _mirror(outp, axis, kit))],
        "VTUNE": [("Metal2", bar), ("Metal2", _mirror(bar, axis, kit)), ("Metal2", vtune)],
    }
    return Placement(layout, top, [ring], terminals, dict(CLASSES), outer,
                     axis=axis, pairs=[("OUTP", "OUTN")])


def route(kit: Kit = None, schematic: Path = None):
    """The placement with its routes drawn, and the routing."""
    return route_cell(place, kit, schematic)


def build(kit: Kit = None, schematic: Path = None):
    return drawn(route(kit, schematic)[0])


def write(path: Path, kit: Kit = None) -> Path:
    return write_gds(build, path, kit)
