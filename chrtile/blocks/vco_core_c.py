# ----------------------------------------------------------------------
# vco_core_c.py   one vco_core instance, extracted without wire resistance
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

from chrtile.blocks import vco_core
from chrtile.cells import write_gds
from chrtile.draw.canvas import Canvas
from chrtile.kits import Kit, get_kit

CELL = vco_core.WRAPPER


def build(kit: Kit = None):
    """vco_core under a top of its own, with every port pinned again in that top."""
    kit = kit or get_kit("sg13g2")
    core, _ = vco_core.route(kit)
    layout = core.layout
    top = layout.create_cell(CELL)
    top.insert(kdb.CellInstArray(core.top.cell_index(), kdb.Trans()))
    canvas = Canvas(layout, top, kit)
    for net in vco_core.PORTS:
        metal, box = core.pins[net]
        canvas.box(metal, *box)
        canvas.pin(metal, net, *box)
    return layout, top, core.rings


def write(path: Path, kit: Kit = None) -> Path:
    return write_gds(build, path, kit)
