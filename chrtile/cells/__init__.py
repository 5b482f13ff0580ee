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
