# ----------------------------------------------------------------------
# floorplan.py   PNG of a cell's floor plan from its GDS
# ----------------------------------------------------------------------

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

from chrtile.kits import get_kit

LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1", "TopMetal2")
WIDTH  = 900               # pixels; the height follows the cell's outline


class FloorplanError(ValueError):
    pass


def properties():
    """The kit's own layer colours, or None where the kit has none on this machine."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    return path if path.is_file() else None


def comment_chunk(text: str) -> bytes:
    data = b"Comment\0" + text.encode("latin-1")
    return struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", zlib.crc32(b"tEXt" + data) & 0xFFFFFFFF)


def stamp(path: Path, text: str) -> None:
    """Puts a tEXt comment right after the PNG's header chunk."""
    raw = path.read_bytes()
    if raw[:8] != b"\x89PNG\r\n\x1a\n" or raw[12:16] != b"IHDR":
        raise FloorplanError(f"{path} is not a PNG that KLayout wrote")
    end = 8 + 8 + struct.unpack(">I", raw[8:12])[0] + 4
    path.write_bytes(raw[:end] + comment_chunk(text) + raw[end:])


def render(gds: Path, cell: str, output: Path, width: int = WIDTH) -> Path:
    gds = Path(gds)
    if not gds.is_file():
        raise FloorplanError(f"no layout {gds}; run make layout")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise FloorplanError(f"cannot read {gds}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise FloorplanError(f"{gds} holds no cell {cell}")

    kit = get_kit("sg13g2")
    shown = {kit.layer(name) for name in LAYERS}
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    view.active_cellview().cell_name = cell
    lyp = properties()
    if lyp:
        view.load_layer_props(str(lyp))
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layer.next()
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), width, height)
    view.erase_cellview(index)
    stamp(output, f"written by chrtile.views.floorplan from {gds.name}, cell {cell}")
    return output


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.views.floorplan")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        path = render(Path(args.gds), args.cell, Path(args.output))
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
