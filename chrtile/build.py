# ----------------------------------------------------------------------
# build.py   writes every layout of the project
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from chrtile.blocks import vco_core, vco_core_c
from chrtile.cells import bank_unit, cap_bank, cross_pair, tail_mirror, varactor
from chrtile.netlist import ROOT

CELLS = {
    "cross_pair":    cross_pair,
    "cap_bank_unit": bank_unit,
    "cap_bank":      cap_bank,
    "varactor":      varactor,
    "tail_mirror":   tail_mirror,
    "vco_core":      vco_core,
    "vco_core_c":    vco_core_c,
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
        path = Path(args.out) / f"{name}.gds"
        module = CELLS[name]
        if hasattr(module, "route"):
            # routed cells print what the router spent on them
            placement, routing = module.route()
            path.parent.mkdir(parents=True, exist_ok=True)
            placement.layout.write(str(path))
            print(f"wrote {path}")
            for line in routing.summary():
                print(f"  {name} {line}")
        else:
            print(f"wrote {module.write(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
