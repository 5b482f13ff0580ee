# ----------------------------------------------------------------------
# build.py   writes every layout of the project
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from chrtile.cells import cap_bank, cross_pair, tail_mirror, varactor
from chrtile.netlist import ROOT

CELLS = {
    "cross_pair":  cross_pair.write,
    "cap_bank":    cap_bank.write,
    "varactor":    varactor.write,
    "tail_mirror": tail_mirror.write,
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args(argv)

    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"unknown cells: {', '.join(unknown)}; known: {', '.join(CELLS)}", file=sys.stderr)
        return 2
    for name in names:
        path = CELLS[name](Path(args.out) / f"{name}.gds")
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
