# ----------------------------------------------------------------------
# cells/__init__.py   GDS writing shared by the cells
# ----------------------------------------------------------------------

from pathlib import Path


def write_gds(build, path, kit=None) -> Path:
    """Runs a cell's build and writes its layout to path."""
    layout, _, _ = build(kit)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def route_cell(place, kit=None, schematic=None):
    """A cell placed by place(kit, schematic) with its routes drawn, and the routing."""
    from chrtile.kits import get_kit
    from chrtile.route.place import route_placement

    kit = kit or get_kit("sg13g2")
    placement = place(kit, schematic)
    return placement, route_placement(placement, kit)


def drawn(placement):
    """Layout, top cell and rings of a routed placement, as every build() returns them."""
    return placement.layout, placement.top, placement.rings
