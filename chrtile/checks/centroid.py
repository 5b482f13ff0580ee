# ----------------------------------------------------------------------
# centroid.py   common-centroid check of drawn arrays
# ----------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from chrtile.checks.gds import read_gds

from chrtile.kits import KitError, get_kit



class CentroidError(Exception):
    pass


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

@dataclass
class CentroidReport:
    top:          str
    tolerance_um: float
    dbu:          float
    centre_um:    tuple[float, float]
    offsets:      dict[str, tuple[float, float]]
    centroids:    dict[str, tuple[float, float]]
    cells:        dict[str, str]
    units:        dict[str, int]
    empty_units:  dict[str, int]
    areas_um2:    dict[str, float]
    worst:        str
    worst_offset: float
    ok:           bool
    recognition:  tuple[str, ...] = field(default=())

    def passes(self, group: str) -> bool:
        # offsets are exact fractions of a dbu turned into floats, so only float noise is allowed
        limit = self.tolerance_um + 1e-9
        return all(abs(value) <= limit for value in self.offsets[group])

    def table(self) -> str:
        header = f"{'group':<12} {'cell':<20} {'units':>5} {'area_um2':>10} {'dx_um':>9} {'dy_um':>9}  status"
        lines = [f"centroid check of {self.top} on {'&'.join(self.recognition)}", header, "-" * len(header)]
        for group, (dx, dy) in self.offsets.items():
            status = "ok" if self.passes(group) else "FAIL"
            if self.empty_units[group]:
                status += f" ({self.empty_units[group]} units without area)"
            lines.append(
                f"{group:<12} {self.cells[group]:<20} {self.units[group]:>5} "
                f"{self.areas_um2[group]:>10.4f} {dx:>+9.4f} {dy:>+9.4f}  {status}"
            )
        lines.append("-" * len(header))
        lines.append(f"array centre   ({self.centre_um[0]:.4f}, {self.centre_um[1]:.4f}) um")
        verdict = "pass" if self.ok else "FAIL"
        lines.append(
            f"worst group    {self.worst}, {self.worst_offset:.4f} um "
            f"against {self.tolerance_um:.4f} um: {verdict}"
        )
        return "\n".join(lines)


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def _moments(region: kdb.Region) -> tuple[int, int, int]:
    """Twice the area and six times its first moments, in dbu and exact."""
    area2 = moment_x6 = moment_y6 = 0
    for polygon in region.each_merged():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
        for index, points in enumerate(contours):
            a = mx = my = 0
            for p, q in zip(points, points[1:] + points[:1]):
                cross = p.x * q.y - q.x * p.y
                a += cross
                mx += (p.x + q.x) * cross
                my += (p.y + q.y) * cross
            sign = 1 if a >= 0 else -1
            if index > 0:
                sign = -sign
            area2 += sign * a
            moment_x6 += sign * mx
            moment_y6 += sign * my
    return area2, moment_x6, moment_y6


def _read(gds_path) -> kdb.Layout:
    return read_gds(gds_path, CentroidError)


def _layer_index(layout: kdb.Layout, kit, name: str):
    try:
        number, datatype = kit.layer(name)
    except KitError as error:
        raise CentroidError(str(error)) from None
    return layout.find_layer(kdb.LayerInfo(number, datatype))


def _unit_regions(layout, top, cell_name, role, unit_layer, row_layer, paired):
    """Recognised region of every placed unit, in top coordinates."""
    cell = layout.cell(cell_name)
    if cell is None:
        raise CentroidError(f"{role} unit cell {cell_name!r} is not in the layout")

    shapes = kdb.Region()
    if unit_layer is not None:
        shapes = kdb.Region(cell.begin_shapes_rec(unit_layer))

    iterator = top.begin_instances_rec()
    iterator.targets = [cell.cell_index()]
    regions = []
    while not iterator.at_end():
        placed = shapes.transformed(iterator.trans() * iterator.inst_trans())
        if paired:
            # Only the row shapes touching this unit are fetched, so that a whole core stays fast
            row = kdb.Region()
            if row_layer is not None and not placed.is_empty():
                row = kdb.Region(top.begin_shapes_rec_touching(row_layer, placed.bbox()))
            placed = placed & row
        regions.append(placed)
        iterator.next()

    if not regions:
        raise CentroidError(f"{role} unit cell {cell_name!r} has no instance under {top.name}")
    if all(region.is_empty() for region in regions):
        raise CentroidError(f"{role} unit cell {cell_name!r} has no recognised area under {top.name}")
    return regions


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

def check(gds_path, top, groups, dummies=(), recognition=("Activ", "GatPoly"),
          kit_name="sg13g2", tolerance_um=0.005) -> CentroidReport:
    if not groups:
        raise CentroidError("no group given")
    if isinstance(recognition, str):
        recognition = (recognition,)
    recognition = tuple(recognition)
    if len(recognition) not in (1, 2):
        raise CentroidError(f"recognition takes one layer or a pair, not {recognition!r}")
    try:
        kit = get_kit(kit_name)
    except KitError as error:
        raise CentroidError(str(error)) from None

    layout = _read(str(gds_path))
    top_cell = layout.cell(top)
    if top_cell is None:
        tops = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise CentroidError(f"top cell {top!r} is not in {gds_path} (top cells: {tops})")

    # recognition layers
    paired = len(recognition) == 2
    layers = [_layer_index(layout, kit, name) for name in recognition]
    row_layer, unit_layer = (layers[0], layers[1]) if paired else (None, layers[0])

    # recognised units
    placed = {}
    for group, cell_name in groups.items():
        placed[group] = _unit_regions(layout, top_cell, cell_name, f"group {group}",
                                      unit_layer, row_layer, paired)
    extent = kdb.Box()
    for cell_name in dummies:
        for region in _unit_regions(layout, top_cell, cell_name, "dummy",
                                    unit_layer, row_layer, paired):
            extent += region.bbox()
    for regions in placed.values():
        for region in regions:
            extent += region.bbox()

    # Centroids stay exact fractions of a dbu until the final scaling to um.
    dbu = layout.dbu
    centre = (Fraction(extent.left + extent.right, 2), Fraction(extent.bottom + extent.top, 2))
    offsets, centroids, units, empty_units, areas = {}, {}, {}, {}, {}
    for group, regions in placed.items():
        area2 = moment_x6 = moment_y6 = 0
        for region in regions:
            a, mx, my = _moments(region)
            area2 += a
            moment_x6 += mx
            moment_y6 += my
        cx = Fraction(moment_x6, 3 * area2)
        cy = Fraction(moment_y6, 3 * area2)
        centroids[group] = (float(cx) * dbu, float(cy) * dbu)
        offsets[group] = (float(cx - centre[0]) * dbu, float(cy - centre[1]) * dbu)
        units[group] = len(regions)
        empty_units[group] = sum(1 for region in regions if region.is_empty())
        areas[group] = area2 / 2 * dbu * dbu

    # worst group, first listed on a tie
    worst, worst_offset = None, -1.0
    for group, (dx, dy) in offsets.items():
        if max(abs(dx), abs(dy)) > worst_offset:
            worst, worst_offset = group, max(abs(dx), abs(dy))

    report = CentroidReport(
        top=top, tolerance_um=tolerance_um, dbu=dbu,
        centre_um=(float(centre[0]) * dbu, float(centre[1]) * dbu),
        offsets=offsets, centroids=centroids, cells=dict(groups), units=units,
        empty_units=empty_units, areas_um2=areas, worst=worst,
        worst_offset=worst_offset, ok=False, recognition=recognition,
    )
    report.ok = all(report.passes(group) for group in offsets)
    return report


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def _group_spec(text: str) -> tuple[str, str]:
    name, sep, cell = text.partition("=")
    if not sep or not name or not cell:
        raise argparse.ArgumentTypeError(f"group must read NAME=CELL, not {text!r}")
    return name, cell


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.checks.centroid",
                                     description="Common-centroid check of a drawn GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", required=True)
    parser.add_argument("--group", action="append", type=_group_spec, required=True,
                        metavar="NAME=CELL")
    parser.add_argument("--dummy", action="append", default=[], metavar="CELL")
    parser.add_argument("--recognition", default="Activ,GatPoly")
    parser.add_argument("--kit", default="sg13g2")
    parser.add_argument("--tolerance", type=float, default=0.005, metavar="UM")
    args = parser.parse_args(argv)

    groups = {}
    for name, cell in args.group:
        if name in groups:
            parser.error(f"group {name} given twice")
        groups[name] = cell

    try:
        report = check(args.gds, args.top, groups, dummies=args.dummy,
                       recognition=[name.strip() for name in args.recognition.split(",")],
                       kit_name=args.kit, tolerance_um=args.tolerance)
    except CentroidError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 2
    print(report.table())
    return 0 if report.ok else 1


if __name__ == "__main__":
    sys.exit(main())
