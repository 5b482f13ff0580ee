# ----------------------------------------------------------------------
# inverter.py   bit inverter of the switched capacitor bank
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import klayout.db as kdb

from chrtile.draw.canvas import Canvas, DrawError
from chrtile.draw.mos import check_size, draw_nmos, draw_pmos, row_geometry, source_bus, stripe_width
from chrtile.draw.ring import ntap_strip, ptap_strip
from chrtile.kits import Kit

PORTS = ("IN", "OUT", "VDD", "VSS")


@dataclass
class Port:
    layer: str
    box: tuple[float, float, float, float]


def _middle(low: float, high: float) -> float:
    return (low + high) / 2


def _drain_pad(kit: Kit, geometry) -> tuple[float, float, float, float]:
    """Metal1 on the drain column, in the device cell, that holds Via1 with end caps and M1.d."""
    half = stripe_width(kit) / 2
    x = geometry.diffusion_x[1]
    cont = kit.rule("Cnt.a")
    via_y = kit.snap(geometry.finger_width / 2)
    reach = kit.rule("V1.a") / 2 + kit.rule("V1.c1")
    top = max(geometry.contact_y[-1] + cont / 2 + kit.rule("M1.c1"), via_y + reach)
    height = kit.grid * math.ceil(kit.rule("M1.d") / (2 * half) / kit.grid - 1e-9)
    bottom = min(geometry.contact_y[0] - cont / 2 - kit.rule("M1.c1"), via_y - reach, top - height)
    contact_low = _middle(geometry.strap_low, geometry.strap_high) - cont / 2
    if top + kit.rule("M1.b") > contact_low + 1e-9:
        raise DrawError(f"finger width {geometry.finger_width:g} um leaves no M1.b space between "
                        f"the drain pad and the gate contact")
    return kit.snap(x - half), kit.snap(bottom), kit.snap(x + half), kit.snap(top)


def draw_inverter(layout: kdb.Layout, kit: Kit, name: str, nmos_width: float = 0.5, pmos_width: float = 1.0,
                  length: float = 0.13, labels: bool = False) -> tuple[kdb.Cell, dict[str, Port]]:
    """One-finger NMOS below a mirrored one-finger PMOS, gates joined, each with its own tie strip."""
    for width in (nmos_width, pmos_width):
        check_size(kit, width, length)
    if layout.has_cell(name):
        raise DrawError(f"layout already holds a cell named {name!r}")
    lower = row_geometry(kit, nmos_width, length, 1)
    upper = row_geometry(kit, pmos_width, length, 1)
    for geometry in (lower, upper):
        _drain_pad(kit, geometry)
    cont = kit.rule("Cnt.a")

    # PMOS height
    # The PMOS is mirrored about its Activ top at y = rise. Both gate contacts stay apart
    # (Cnt.b) and the NWell edge between the rows keeps NW.c and NW.d.
    lower_contact = _middle(lower.strap_low, lower.strap_high)
    upper_depth = _middle(upper.strap_low, upper.strap_high)
    rise = kit.snap(max(nmos_width + kit.rule("NW.d") + kit.rule("NW.c") + pmos_width,
                        lower_contact + cont + kit.rule("Cnt.b") + upper_depth))
    upper_contact = kit.snap(rise - upper_depth)

    top = layout.create_cell(name)
    canvas = Canvas(layout, top, kit)
    canvas.place(draw_nmos(layout, kit, nmos_width, length, 1, name=f"{name}_nmos"), 0.0, 0.0)
    canvas.place(draw_pmos(layout, kit, pmos_width, length, 1, name=f"{name}_pmos"), 0.0, rise, mirror_x=True)

    # gate bridge in poly and Metal1
    gate_x = lower.gate_x[0]
    pad = lower.pad_width / 2
    canvas.box("GatPoly", kit.snap(gate_x - pad), lower.strap_low, kit.snap(gate_x + pad),
               kit.snap(rise - upper.strap_low))
    half = stripe_width(kit) / 2
    gate_in = (kit.snap(lower.diffusion_x[0] - half), kit.snap(lower_contact - cont / 2),
               kit.snap(gate_x + cont / 2 + kit.rule("M1.c1")), kit.snap(upper_contact + cont / 2))
    canvas.box("Metal1", *gate_in)

    # drain pads, the PMOS one mirrored
    x1, y1, x2, y2 = _drain_pad(kit, lower)
    canvas.box("Metal1", x1, y1, x2, y2)
    x1, y1, x2, y2 = _drain_pad(kit, upper)
    canvas.box("Metal1", x1, kit.snap(rise - y2), x2, kit.snap(rise - y1))

    # drains joined on Metal2
    drain_x = lower.diffusion_x[1]
    edge = kit.snap(kit.rule("V1.a") / 2 + kit.rule("Vn.c1"))
    out = (kit.snap(drain_x - edge), kit.snap(nmos_width / 2 - edge),
           kit.snap(drain_x + edge), kit.snap(rise - pmos_width / 2 + edge))
    canvas.box("Metal2", *out)

    # ties under the source buses
    # A tie strip takes the whole source bus, so the bus Metal1 is the rail.
    vss = source_bus(kit, lower)
    ptap_strip(canvas, f"{name}_ptap", "VSS", *vss)
    x1, y1, x2, y2 = source_bus(kit, upper)
    vdd = (x1, kit.snap(rise - y2), x2, kit.snap(rise - y1))
    ntap = ntap_strip(canvas, f"{name}_ntap", "VDD", *vdd)

    # one NWell over the PMOS and its tie
    # Their own wells lie closer than NW.b, so they are merged here.
    well = kit.rule("NW.c")
    activ = upper.activ
    canvas.box("NWell", min(kit.snap(activ[0] - well), ntap.outer[0]), kit.snap(rise - pmos_width - well),
               max(kit.snap(activ[2] + well), ntap.outer[2]), max(kit.snap(rise + well), ntap.outer[3]))

    ports = {"IN": Port("Metal1", gate_in), "OUT": Port("Metal2", out),
             "VDD": Port("Metal1", vdd), "VSS": Port("Metal1", vss)}
    if labels:
        for port, item in ports.items():
            canvas.pin(item.layer, port, *item.box)
    return top, ports
