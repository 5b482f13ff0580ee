# ----------------------------------------------------------------------
# canvas.py   grid-checked drawing on a klayout cell
# ----------------------------------------------------------------------

import klayout.db as kdb

from chrtile.kits import Kit


class DrawError(ValueError):
    pass


class Canvas:
    def __init__(self, layout: kdb.Layout, cell: kdb.Cell, kit: Kit):
        self.layout = layout
        self.cell = cell
        self.kit = kit
        self._layers = {}

    def layer_index(self, spec: tuple[int, int]) -> int:
        if spec not in self._layers:
            self._layers[spec] = self.layout.layer(spec[0], spec[1])
        return self._layers[spec]

    def dbu(self, value_um: float) -> int:
        if not self.kit.on_grid(value_um):
            raise DrawError(f"{value_um} um is off the {self.kit.grid} um grid")
        return self.kit.dbu_of(value_um)

    def box(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> kdb.Box:
        if x2 <= x1 or y2 <= y1:
            raise DrawError(f"empty {layer} box ({x1}, {y1}, {x2}, {y2})")
        shape = kdb.Box(self.dbu(x1), self.dbu(y1), self.dbu(x2), self.dbu(y2))
        self.cell.shapes(self.layer_index(self.kit.layer(layer))).insert(shape)
        return shape

    def centred(self, layer: str, x: float, y: float, width: float, height: float) -> kdb.Box:
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pin(self, metal: str, text: str, x1: float, y1: float, x2: float, y2: float) -> None:
        shape = kdb.Box(self.dbu(x1), self.dbu(y1), self.dbu(x2), self.dbu(y2))
        self.cell.shapes(self.layer_index(self.kit.pin(metal))).insert(shape)
        centre = shape.center()
        label = kdb.Text(text, kdb.Trans(centre.x, centre.y))
        self.cell.shapes(self.layer_index(self.kit.label(metal))).insert(label)

    def place(self, child: kdb.Cell, x: float = 0.0, y: float = 0.0, mirror_x: bool = False) -> kdb.Instance:
        trans = kdb.Trans(kdb.Trans.M0 if mirror_x else kdb.Trans.R0, kdb.Vector(self.dbu(x), self.dbu(y)))
        return self.cell.insert(kdb.CellInstArray(child.cell_index(), trans))


def new_layout(kit: Kit) -> kdb.Layout:
    layout = kdb.Layout()
    layout.dbu = kit.dbu
    return layout
