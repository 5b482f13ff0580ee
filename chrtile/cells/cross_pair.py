# ----------------------------------------------------------------------
# cross_pair.py   cross-coupled NMOS pair in a cross-quad
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

from chrtile.cells import write_gds
from chrtile.draw.canvas import Canvas, DrawError, new_layout
from chrtile.draw.mos import draw_diffusion, draw_dummy_gate, draw_gate_unit, row_geometry, stripe_width
from chrtile.draw.ring import Ring, band_width, ptap_ring
from chrtile.draw.via import via_stack
from chrtile.kits import Kit, get_kit
from chrtile.netlist import read_subcircuit
from chrtile.place.patterns import cross_quad

CELL = "cross_pair"
PORTS = ["OUTP", "OUTN", "VSS"]
UNIT_FINGERS = 2

# centroid groups: group name -> unit cell name
GROUPS = {"XM1": f"{CELL}_unit_m1", "XM2": f"{CELL}_unit_m2"}
DUMMY_CELL = f"{CELL}_dummy"

# ----------------------------------------------------------------------
# Channel plan (um, from the Activ edge of a row)
# ----------------------------------------------------------------------

# The drain path carries 3.4 mA rms a device, 0.85 mA in each drain stripe and 1.7 mA in
# each drain track. Its widths and cut counts hold every conductor to at most 95 % of its
# limit in Section 2.15 of the process specification (chrtile.sizing.current).
TRACK_WIDTH       = 0.62          # Metal2 gate tracks, two Via1 rows high
DRAIN_TRACK_WIDTH = 0.90          # Metal2 drain tracks
DRAIN_STRAP       = 0.45          # Metal2 over each drain stripe, joined to it by Via1 along its length
JUMPER_WIDTH      = 0.45          # Metal3 from a far drain's strap over the near track
TRACK_GAP         = 0.80          # OUTP track to OUTN track in one channel, for their coupling
VIA_ROWS          = 2             # cuts on every tank connection, to halve their resistance
LANDING_COLUMNS   = 2             # Via2 columns where a jumper lands on its far track
STRAP_VIA_COLUMNS = 3             # Via2 columns from a drain track up to its strap
GATE_TRACKS       = (0.855, 0.855 + TRACK_WIDTH + TRACK_GAP)           # middle channel, from the lower row
GATE_CHANNEL      = GATE_TRACKS[1] + 0.855                            # Activ to Activ between the two rows
DRAIN_TRACKS      = (1.00, 1.00 + DRAIN_TRACK_WIDTH + TRACK_GAP)       # outer channels, away from the row
SOURCE_REACH      = DRAIN_TRACKS[1] + 0.72                            # outer Activ edge to the ring's inner edge
STRAP_WIDTH       = 1.12          # Metal3 straps that join the tank nets, three Via2 columns wide
STRAP_GAP         = 1.20          # row end to strap centre
RING_GAP          = 0.80          # strap edge to the ring's inner box


def _sizes(devices):
    pair = [devices.get("XM1"), devices.get("XM2")]
    if None in pair:
        raise DrawError(f"{CELL} schematic needs XM1 and XM2")
    first, second = pair
    if (first.width, first.length, first.fingers) != (second.width, second.length, second.fingers):
        raise DrawError(f"{CELL}: XM1 and XM2 must match in w, l and ng")
    if first.fingers % UNIT_FINGERS:
        raise DrawError(f"{CELL}: ng={first.fingers} is not a whole number of {UNIT_FINGERS}-finger units")
    return first.width / first.fingers, first.length, first.fingers // UNIT_FINGERS


def _via_column(canvas: Canvas, x: float, y: float) -> float:
    """VIA_ROWS Via1 cuts stacked on (x, y); returns the Metal1 reach above and below y."""
    kit = canvas.kit
    size, space = kit.rule("V1.a"), kit.rule("V1.b")
    span = VIA_ROWS * size + (VIA_ROWS - 1) * space
    for row in range(VIA_ROWS):
        canvas.box("Via1", kit.snap(x - size / 2), kit.snap(y - span / 2 + row * (size + space)),
                   kit.snap(x + size / 2), kit.snap(y - span / 2 + row * (size + space) + size))
    return kit.snap(span / 2 + kit.rule("V1.c1"))


def _cut_line(canvas: Canvas, cut: str, x: float, low: float, high: float) -> int:
    """As many cuts as fit in one column from low to high, end caps included; returns the count."""
    kit = canvas.kit
    family = "V1" if cut == "Via1" else "Vn"
    size, space, cap = kit.rule(f"{family}.a"), kit.rule(f"{family}.b"), kit.rule(f"{family}.c1")
    usable = high - low - 2 * cap
    count = int((usable + space) / (size + space) + 1e-9)
    if count < 1:
        raise DrawError(f"{CELL}: no {cut} fits between {low} and {high} um")
    step = kit.grid * int((usable - size) / max(count - 1, 1) / kit.grid + 1e-9)
    span = (count - 1) * step + size
    first = kit.snap((low + high - span) / 2)
    for index in range(count):
        canvas.box(cut, kit.snap(x - size / 2), kit.snap(first + index * step),
                   kit.snap(x + size / 2), kit.snap(first + index * step + size))
    return count


def _unit_cell(layout, kit, name, geometry) -> kdb.Cell:
    cell = layout.create_cell(name)
    draw_gate_unit(Canvas(layout, cell, kit), geometry, 1, UNIT_FINGERS)
    return cell


def _row(layout, kit, name, geometry, pattern, units, dummy, contact_side) -> tuple[kdb.Cell, dict]:
    """One Activ strip: dummy, units in pattern order, dummy. Returns gate contacts and drains by group."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    pitch = geometry.gate_x[1] - geometry.gate_x[0]
    cont = kit.rule("Cnt.a")
    stub = kit.snap(cont + 2 * kit.rule("M1.c1"))

    contacts = {group: [] for group in units}
    drains = {group: [] for group in units}
    y = kit.snap((geometry.strap_low + geometry.strap_high) / 2)
    for slot, group in enumerate(pattern):
        first = 1 + UNIT_FINGERS * slot
        final = first + UNIT_FINGERS - 1
        canvas.place(units[group], kit.snap(slot * UNIT_FINGERS * pitch), 0.0)
        for gate in (first, final):
            canvas.centred("Cont", geometry.gate_x[gate], y, cont, cont)
        canvas.box("Metal1", kit.snap(geometry.gate_x[first] - stub / 2), kit.snap(y - cont / 2),
                   kit.snap(geometry.gate_x[final] + stub / 2), kit.snap(y + cont / 2))
        x = geometry.gate_x[first if contact_side == "left" else final]
        contacts[group].append((x, kit.snap(y - cont / 2), stub))
        drains[group].append(first + 1)

    last = len(geometry.gate_x) - 1
    for gate in (0, last):
        canvas.place(dummy, kit.snap(gate * pitch), 0.0)
    return cell, {"contacts": contacts, "drains": drains}


def build(kit: Kit = None, schematic: Path = None) -> tuple[kdb.Layout, kdb.Cell, list[Ring]]:
    kit = kit or get_kit("sg13g2")
    ports, devices = read_subcircuit(CELL, schematic)
    if ports != PORTS:
        raise DrawError(f"{CELL} schematic ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    finger_width, length, units = _sizes(devices)
    finger_width = kit.snap(finger_width)
    rows = cross_quad(units, "XM1", "XM2")
    slots = len(rows[0])
    gates = slots * UNIT_FINGERS + 2
    geometry = row_geometry(kit, finger_width, length, gates)

    layout = new_layout(kit)
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top, kit)
    units_cells = {group: _unit_cell(layout, kit, name, geometry) for group, name in GROUPS.items()}
    dummy = layout.create_cell(DUMMY_CELL)
    dummy_contact = draw_dummy_gate(Canvas(layout, dummy, kit), geometry, 0)

    # rows: lower one upright, upper one mirrored so both straps face the middle channel
    lower_y = 0.0
    upper_y = kit.snap(finger_width + GATE_CHANNEL + finger_width)
    nets = {"XM1": ("OUTP", "OUTN"), "XM2": ("OUTN", "OUTP")}   # drain, gate
    row_cells = []
    for index, (pattern, side) in enumerate(zip(rows, ("left", "right"))):
        cell, taps = _row(layout, kit, f"{CELL}_row{index}", geometry, pattern, units_cells, dummy, side)
        row_cells.append((cell, taps))
    half = stripe_width(kit) / 2
    width = geometry.width

    def to_top(y_local, row):
        return kit.snap(lower_y + y_local) if row == 0 else kit.snap(upper_y - y_local)

    # gate tracks in the middle channel
    gate_track_y = {"OUTN": kit.snap(finger_width + GATE_TRACKS[0]), "OUTP": kit.snap(finger_width + GATE_TRACKS[1])}
    track_span = {net: [] for net in ("OUTP", "OUTN")}
    for row, (cell, taps) in enumerate(row_cells):
        for group, points in taps["contacts"].items():
            net = nets[group][1]
            ty = gate_track_y[net]
            for x, y_bottom, stub in points:
                y_contact = to_top(y_bottom, row)
                y_far = to_top(y_bottom + kit.rule("Cnt.a"), row)
                reach = _via_column(canvas, x, ty)
                low = min(y_contact, y_far, ty - reach)
                high = max(y_contact, y_far, ty + reach)
                canvas.box("Metal1", kit.snap(x - stub / 2), low, kit.snap(x + stub / 2), high)
                track_span[net].append(x)

    # drains and sources in the outer channels
    # The upper channel swaps the track order, so the cell maps onto itself with OUTP and
    # OUTN exchanged under a half turn and both nets see the same wiring.
    drain_track_y, near_net = {}, {}
    for row, (near, far) in enumerate((("OUTP", "OUTN"), ("OUTN", "OUTP"))):
        near_net[row] = near
        sign = -1 if row == 0 else 1
        edge = lower_y if row == 0 else upper_y
        drain_track_y[(near, row)] = kit.snap(edge + sign * DRAIN_TRACKS[0])
        drain_track_y[(far, row)] = kit.snap(edge + sign * DRAIN_TRACKS[1])
    ring_inner_low = kit.snap(lower_y - SOURCE_REACH)
    ring_inner_high = kit.snap(upper_y + SOURCE_REACH)
    ring_metal = band_width(kit)

    # Each drain stripe hands its current to a Metal2 strap through Via1 along its length.
    # A near drain's strap runs on into its track. A far drain's strap rises on Via2 to a
    # Metal3 jumper, since Metal2 cannot cross the near track.
    cont = kit.rule("Cnt.a")
    stripe_low = kit.snap(geometry.contact_y[0] - cont / 2 - kit.rule("M1.c1"))
    stripe_high = kit.snap(geometry.contact_y[-1] + cont / 2 + kit.rule("M1.c1"))
    for row, (cell, taps) in enumerate(row_cells):
        row_canvas = Canvas(layout, cell, kit)
        ends = {}
        drain_of = {}
        for group, columns in taps["drains"].items():
            for column in columns:
                drain_of[column] = nets[group][0]
        for column in range(gates + 1):
            if column in drain_of:
                net = drain_of[column]
                ty = drain_track_y[(net, row)]
                x = geometry.diffusion_x[column]
                local = (lower_y - ty) if row == 0 else (ty - upper_y)
                _cut_line(row_canvas, "Via1", x, stripe_low, stripe_high)
                track_span[net].append(x)
                if net == near_net[row]:
                    row_canvas.box("Metal2", kit.snap(x - DRAIN_STRAP / 2), kit.snap(-local),
                                   kit.snap(x + DRAIN_STRAP / 2), stripe_high)
                else:
                    row_canvas.box("Metal2", kit.snap(x - DRAIN_STRAP / 2), stripe_low,
                                   kit.snap(x + DRAIN_STRAP / 2), stripe_high)
                    _cut_line(row_canvas, "Via2", x, stripe_low, stripe_high)
                    pad = via_stack(canvas, x, ty, "Metal2", "Metal3", columns=LANDING_COLUMNS, rows=VIA_ROWS)
                    landing = kit.snap((pad[3] - pad[1]) / 2)
                    row_canvas.box("Metal3", kit.snap(x - JUMPER_WIDTH / 2), kit.snap(-local - landing),
                                   kit.snap(x + JUMPER_WIDTH / 2), stripe_high)
            else:
                ends[column] = (kit.snap(-SOURCE_REACH - ring_metal / 2), 0.0)
        draw_diffusion(row_canvas, geometry, ends)

        # dummies tied to the outer sources
        y = dummy_contact[1]
        for side, inner in ((0, 1), (gates, gates - 1)):
            left = min(geometry.diffusion_x[side], geometry.diffusion_x[inner]) - half
            right = max(geometry.diffusion_x[side], geometry.diffusion_x[inner]) + half
            row_canvas.box("Metal1", kit.snap(left), kit.snap(y - cont / 2), kit.snap(right), kit.snap(y + cont / 2))

    canvas.place(row_cells[0][0], 0.0, lower_y)
    canvas.place(row_cells[1][0], 0.0, upper_y, mirror_x=True)

    # Metal2 tracks and Metal3 straps: OUTP on the left, OUTN on the right
    strap_x = {"OUTP": kit.snap(-STRAP_GAP), "OUTN": kit.snap(width + STRAP_GAP)}
    edge = kit.snap(kit.rule("V1.a") / 2 + kit.rule("Vn.c1"))
    for net in ("OUTP", "OUTN"):
        tracks = [(gate_track_y[net], TRACK_WIDTH, 2),
                  (drain_track_y[(net, 0)], DRAIN_TRACK_WIDTH, STRAP_VIA_COLUMNS),
                  (drain_track_y[(net, 1)], DRAIN_TRACK_WIDTH, STRAP_VIA_COLUMNS)]
        ys = [ty for ty, _, _ in tracks]
        xs = track_span[net] + [strap_x[net]]
        for ty, track_width, columns in tracks:
            canvas.box("Metal2", kit.snap(min(xs) - edge), kit.snap(ty - track_width / 2),
                       kit.snap(max(xs) + edge), kit.snap(ty + track_width / 2))
            pad = via_stack(canvas, strap_x[net], ty, "Metal2", "Metal3", columns=columns, rows=VIA_ROWS)
        sx = strap_x[net]
        reach = kit.snap((pad[3] - pad[1]) / 2)
        low, high = kit.snap(min(ys) - reach), kit.snap(max(ys) + reach)
        canvas.box("Metal3", kit.snap(sx - STRAP_WIDTH / 2), low, kit.snap(sx + STRAP_WIDTH / 2), high)
        canvas.pin("Metal3", net, kit.snap(sx - STRAP_WIDTH / 2), low, kit.snap(sx + STRAP_WIDTH / 2), high)

    # guard ring, whose Metal1 takes every source
    x1 = kit.snap(strap_x["OUTP"] - STRAP_WIDTH / 2 - RING_GAP)
    x2 = kit.snap(strap_x["OUTN"] + STRAP_WIDTH / 2 + RING_GAP)
    ring = ptap_ring(canvas, f"{CELL}_ring", "VSS", x1, ring_inner_low, x2, ring_inner_high)
    o = ring.metal
    canvas.pin("Metal1", "VSS", o[0], o[1], o[2], kit.snap(o[1] + ring.metal_width))
    return layout, top, [ring]


def write(path: Path, kit: Kit = None) -> Path:
    return write_gds(build, path, kit)
