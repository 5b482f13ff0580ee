# ----------------------------------------------------------------------
# gds.py   guarded GDS reading for the own checks
# ----------------------------------------------------------------------

import os

import klayout.db as kdb

GDS_HEADER = b"\x00\x06\x00\x02"


def read_gds(gds_path, error: type[Exception]) -> kdb.Layout:
    """Reads a GDS file, raising `error` for a missing, foreign or broken file."""
    gds_path = str(gds_path)
    if not os.path.isfile(gds_path):
        raise error(f"GDS file not found: {gds_path}")
    with open(gds_path, "rb") as stream:
        start = stream.read(len(GDS_HEADER))
    if start != GDS_HEADER:
        raise error(f"{gds_path} is not a GDS file (no GDS header record)")
    layout = kdb.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as failure:
        raise error(f"cannot read {gds_path}: {failure}") from None
    return layout


def labels(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, tuple[int, int]]:
    """Text labels of one cell, not its children, as name -> (layer, datatype)."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (info.layer, info.datatype)
    return found
