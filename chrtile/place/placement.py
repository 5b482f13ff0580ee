# ----------------------------------------------------------------------
# placement.py   a placed cell waiting for its routes
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as kdb

Box = tuple[float, float, float, float]


@dataclass
class Placement:
    layout:    kdb.Layout
    top:       kdb.Cell
    rings:     list
    terminals: dict[str, list[tuple[str, Box]]]
    classes:   dict[str, str]
    area:      Box
    axis:      float = None
    pairs:     list[tuple[str, str]] = field(default_factory=list)
    groups:    dict[str, str] = field(default_factory=dict)
    dummies:   list[str] = field(default_factory=list)
