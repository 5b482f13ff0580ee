# ----------------------------------------------------------------------
# peer.py   drawn NMOS against the kit's own PCell
# ----------------------------------------------------------------------

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass

import klayout.db as kdb

from chrtile.checks.gds import read_gds
from chrtile.draw.canvas import DrawError
from chrtile.draw.mos import check_size, new_device
from chrtile.kits import KitError, get_kit


# PCell that each kit offers as the peer of its drawn NMOS
PEER_PCELLS = {
    "sg13g2": {"library": "SG13_dev", "cell": "nmos", "technology": "sg13g2"},
}

DEFAULT_SETS = [(3.75, 0.13, 2), (15.0, 0.13, 8), (10.0, 0.5, 4), (1.5, 1.0, 3)]

# ----------------------------------------------------------------------
# Figures and tolerances
# ----------------------------------------------------------------------

# Judged figures and their limit on max(ours/peer, peer/ours) - 1. Diffusion
# areas and perimeters depend on drawing conventions, so they get 25 %, which
# still fails a factor of 2 either way.
TOLERANCE = {
    "w_um":        0.01,
    "l_um":        0.01,
    "fingers":     0.0,
    "as_um2":      0.25,
    "ad_um2":      0.25,
    "ps_um":       0.25,
    "pd_um":       0.25,
    "outline_um2": 0.25,
}

# Shown with a ratio but never judged, because our cell carries its own
# gate strap and source bus and the PCell carries none.
INFORMATION = ("footprint_um2",)

FOOTPRINT_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")

# Margin on the limit so that a ratio exactly at the tolerance is not lost to rounding
ROUNDING = 1e-9


class PeerError(Exception):
    pass


@dataclass
class DeviceFigures:
    cell:          str
    w_um:          float
    l_um:          float
    fingers:       int
    dummies:       int
    as_um2:        float
    ad_um2:        float
    ps_um:         float
    pd_um:         float
    outline_um2:   float
    footprint_um2: float


@dataclass
class Comparison:
    ours:       DeviceFigures
    peer:       DeviceFigures
    ratios:     dict[str, float]
    deviations: dict[str, float]
    tolerance:  dict[str, float]
    worst:      str
    ok:         bool

    def failing(self) -> list[str]:
        return [name for name, limit in self.tolerance.items()
                if self.deviations[name] > limit + ROUNDING]


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def _read(gds_path) -> kdb.Layout:
    return read_gds(gds_path, PeerError)


def _flat_copy(layout: kdb.Layout, cell: kdb.Cell) -> tuple[kdb.Layout, kdb.Cell]:
    """The cell and everything below it merged into one flat cell."""
    flat = kdb.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(True)
    return flat, top


def _inside_point(polygon: kdb.Polygon) -> kdb.Point:
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(p.x for p in points) // len(points)
    y = sum(p.y for p in points) // len(points)
    return kdb.Point(x, y)


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def measure(gds_path, cell_name: str, kit_name: str = "sg13g2") -> DeviceFigures:
    """Figures of the NMOS in one cell, found with KLayout's MOS3 extractor.

    A transistor whose source and drain are on one net is counted as a
    dummy and left out of W, L and the diffusion figures.
    """
    try:
        kit = get_kit(kit_name)
    except KitError as error:
        raise PeerError(str(error)) from None

    layout = _read(gds_path)
    source = layout.cell(cell_name)
    if source is None:
        tops = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise PeerError(f"cell {cell_name!r} is not in {gds_path} (top cells: {tops})")
    flat, top = _flat_copy(layout, source)
    dbu = flat.dbu

    # layers
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(flat, top, []))

    def layer(name: str):
        index = flat.find_layer(*kit.layer(name))
        return l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)

    activ, poly, psd, nwell, cont = (layer(name) for name in ("Activ", "GatPoly", "pSD", "NWell", "Cont"))
    metals = [layer(name) for name in kit.METALS]
    vias = [layer(name) for name in kit.VIAS]

    gate = (activ & poly) - nwell
    diffusion = ((activ - poly) - psd) - nwell
    l2n.register(gate, "gate")
    l2n.register(diffusion, "diffusion")

    # devices and nets
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor(kit.NMOS), {"SD": diffusion, "G": gate, "P": poly})
    for region in [diffusion, poly, cont] + metals + vias:
        l2n.connect(region)
    l2n.connect(diffusion, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, metals[0])
    for index, via in enumerate(vias):
        l2n.connect(metals[index], via)
        l2n.connect(via, metals[index + 1])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    devices = list(circuit.each_device()) if circuit is not None else []
    fingers, dummies = [], 0
    for device in devices:
        if device.net_for_terminal("S").cluster_id == device.net_for_terminal("D").cluster_id:
            dummies += 1
        else:
            fingers.append(device)
    if not fingers:
        found = f" ({dummies} with source and drain shorted)" if dummies else ""
        raise PeerError(f"cell {cell_name!r} holds no NMOS transistor{found}")

    lengths = [device.parameter("L") for device in fingers]
    if max(lengths) - min(lengths) > 1.5 * dbu:
        raise PeerError(f"fingers of {cell_name!r} differ in length ({min(lengths):g} to {max(lengths):g} um)")

    # source and drain by net
    # Nets are coloured along the fingers, with the net of the leftmost
    # diffusion as source. The extractor splits a shared diffusion among the
    # gates touching it, so a part next to a dummy stays with the dummy.
    finger_nets = set()
    for device in fingers:
        finger_nets.add(device.net_for_terminal("S").cluster_id)
        finger_nets.add(device.net_for_terminal("D").cluster_id)
    candidates = sorted(diffusion.each_merged(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    start = None
    for polygon in candidates:
        net = l2n.probe_net(diffusion, _inside_point(polygon).to_dtype(dbu))
        if net is not None and net.cluster_id in finger_nets:
            start = net.cluster_id
            break
    if start is None:
        raise PeerError(f"no diffusion of {cell_name!r} could be traced to a finger")

    role = {start: "S"}
    pending = [start]
    while pending:
        net = pending.pop()
        for device in fingers:
            ends = (device.net_for_terminal("S").cluster_id, device.net_for_terminal("D").cluster_id)
            if net not in ends:
                continue
            other = ends[1] if ends[0] == net else ends[0]
            wanted = "D" if role[net] == "S" else "S"
            if other not in role:
                role[other] = wanted
                pending.append(other)
            elif role[other] != wanted:
                raise PeerError(f"source and drain of {cell_name!r} cannot be told apart (nets form an odd loop)")
    if len(role) < len(finger_nets):
        raise PeerError(f"fingers of {cell_name!r} form more than one device")

    totals = {"S": [0.0, 0.0], "D": [0.0, 0.0]}
    for device in fingers:
        for terminal in ("S", "D"):
            side = role[device.net_for_terminal(terminal).cluster_id]
            totals[side][0] += device.parameter("A" + terminal)
            totals[side][1] += device.parameter("P" + terminal)

    # outlines
    outline = activ.bbox()
    extent = kdb.Box()
    for name in FOOTPRINT_LAYERS:
        index = flat.find_layer(*kit.layer(name))
        if index is not None:
            extent += kdb.Region(top.begin_shapes_rec(index)).bbox()

    return DeviceFigures(
        cell=cell_name,
        w_um=sum(device.parameter("W") for device in fingers),
        l_um=sum(lengths) / len(lengths),
        fingers=len(fingers),
        dummies=dummies,
        as_um2=totals["S"][0],
        ad_um2=totals["D"][0],
        ps_um=totals["S"][1],
        pd_um=totals["D"][1],
        outline_um2=outline.width() * outline.height() * dbu * dbu,
        footprint_um2=extent.width() * extent.height() * dbu * dbu,
    )


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def _figure(figures: DeviceFigures, name: str, role: str) -> float:
    value = getattr(figures, name, None)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) or value < 0:
        raise PeerError(f"{role} figure {name} is garbled ({value!r})")
    return float(value)


def _ratio(ours: float, peer: float) -> float:
    if peer == 0:
        return 1.0 if ours == 0 else math.inf
    return ours / peer


def _deviation(ratio: float) -> float:
    if ratio == 0 or math.isinf(ratio):
        return math.inf
    return max(ratio, 1 / ratio) - 1


def compare(ours: DeviceFigures, peer: DeviceFigures, tolerance: dict = None) -> Comparison:
    """Ratios ours/peer and a verdict. The worst figure is the one furthest
    past its limit, counted in multiples of that limit, first listed on a tie."""
    tolerance = dict(TOLERANCE if tolerance is None else tolerance)
    for name in TOLERANCE:
        limit = tolerance.get(name)
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or math.isnan(limit) or limit < 0:
            raise PeerError(f"tolerance of {name} is missing or garbled ({limit!r})")
    unknown = set(tolerance) - set(TOLERANCE)
    if unknown:
        raise PeerError(f"tolerance names unknown figures: {', '.join(sorted(unknown))}")
    for figures, role in ((ours, "ours"), (peer, "peer")):
        if not isinstance(figures, DeviceFigures):
            raise PeerError(f"{role} is not a set of device figures ({type(figures).__name__})")

    ratios, deviations = {}, {}
    for name in list(TOLERANCE) + list(INFORMATION):
        ratios[name] = _ratio(_figure(ours, name, "ours"), _figure(peer, name, "peer"))
        deviations[name] = _deviation(ratios[name])

    worst, worst_score = None, -1.0
    for name, limit in tolerance.items():
        if deviations[name] <= ROUNDING:
            score = 0.0
        else:
            score = deviations[name] / limit if limit > 0 else math.inf
        if score > worst_score:
            worst, worst_score = name, score

    comparison = Comparison(ours=ours, peer=peer, ratios=ratios, deviations=deviations,
                            tolerance=tolerance, worst=worst, ok=False)
    comparison.ok = not comparison.failing()
    return comparison


def table(comparison: Comparison, title: str) -> str:
    header = f"{'figure':<14} {'ours':>10} {'PCell':>10} {'ratio':>7} {'limit':>6}  status"
    lines = [title, header, "-" * len(header)]
    failing = comparison.failing()
    for name in list(TOLERANCE) + list(INFORMATION):
        ours = getattr(comparison.ours, name)
        peer = getattr(comparison.peer, name)
        if name in comparison.tolerance:
            limit = f"{100 * comparison.tolerance[name]:.0f} %"
            status = "FAIL" if name in failing else "ok"
        else:
            limit, status = "", "info"
        shown = [f"{value:>10d}" if isinstance(value, int) else f"{value:>10.4f}" for value in (ours, peer)]
        lines.append(f"{name:<14} {shown[0]} {shown[1]} {comparison.ratios[name]:>7.3f} {limit:>6}  {status}")
    lines.append("-" * len(header))
    verdict = "pass" if comparison.ok else "FAIL"
    if comparison.deviations[comparison.worst] <= ROUNDING:
        lines.append(f"worst figure   none, every judged figure equal: {verdict}")
    else:
        lines.append(f"worst figure   {comparison.worst}, ratio {comparison.ratios[comparison.worst]:.3f}: {verdict}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Peer PCell through KLayout
# ----------------------------------------------------------------------

PCELL_SCRIPT = '''\
# Generated by chrtile.checks.peer; rewritten on every run, do not edit.
import sys
import pya

failures = []
for entry in SETS.split(";"):
    width, length, fingers, path, top_name = entry.split(",")
    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    params = {"w": width + "u", "l": length + "u", "ng": fingers}
    device = layout.create_cell(PCELL, LIBRARY, params)
    if device is None:
        failures.append(f"PCell {PCELL} of library {LIBRARY} did not load for {params}")
        continue
    top = layout.create_cell(top_name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    layout.write(path)

for failure in failures:
    print("peer: " + failure)
sys.exit(1 if failures else 0)
'''


def set_name(width: float, length: float, fingers: int) -> str:
    return f"w{width:g}_l{length:g}_ng{fingers}".replace(".", "p")


def check_set(kit, width: float, length: float, fingers: int) -> None:
    if fingers < 1 or int(fingers) != fingers:
        raise PeerError(f"finger count {fingers} is not a whole number of at least 1")
    try:
        check_size(kit, width / fingers, length)
    except DrawError as error:
        raise PeerError(f"set {set_name(width, length, fingers)}: {error}") from None


def build_peers(sets, out_dir, kit_name: str = "sg13g2", klayout: str = "klayout") -> dict[tuple, tuple[str, str]]:
    """Writes one PCell GDS per set and returns (path, top cell) by set."""
    try:
        kit = get_kit(kit_name)
    except KitError as error:
        raise PeerError(str(error)) from None
    if kit.name not in PEER_PCELLS:
        raise PeerError(f"kit {kit.name} names no peer PCell")
    peer = PEER_PCELLS[kit.name]

    executable = shutil.which(klayout)
    if executable is None:
        raise PeerError(f"KLayout executable {klayout!r} is not found")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PeerError("PDK_ROOT is not set, so the kit's PCells cannot be loaded")
    technology = os.path.join(pdk_root, kit.SIGNOFF_KIT, "libs.tech", "klayout")
    if not os.path.isdir(technology):
        raise PeerError(f"kit {kit.SIGNOFF_KIT} has no KLayout technology at {technology}")

    os.makedirs(out_dir, exist_ok=True)
    results, entries = {}, []
    for width, length, fingers in sets:
        check_set(kit, width, length, fingers)
        name = "peer_" + set_name(width, length, fingers)
        path = os.path.abspath(os.path.join(out_dir, name + ".gds"))
        if os.path.exists(path):
            os.remove(path)
        results[(width, length, fingers)] = (path, name)
        entries.append(f"{width:g},{length:g},{fingers},{path},{name}")

    script = os.path.join(out_dir, "make_pcells.py")
    with open(script, "w") as stream:
        stream.write(PCELL_SCRIPT)
    command = [executable, "-zz",
               "-rd", f"SETS={';'.join(entries)}",
               "-rd", f"LIBRARY={peer['library']}",
               "-rd", f"PCELL={peer['cell']}",
               "-rd", f"TECHNOLOGY={peer['technology']}",
               "-r", script]
    environment = dict(os.environ, KLAYOUT_PATH=technology)
    run = subprocess.run(command, env=environment, capture_output=True, text=True)
    if run.returncode != 0:
        message = (run.stdout + run.stderr).strip().splitlines()
        raise PeerError("KLayout failed to draw the PCells: " + (message[-1] if message else f"exit {run.returncode}"))
    for path, _ in results.values():
        if not os.path.isfile(path):
            raise PeerError(f"KLayout wrote no {path}")
    return results


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def run(sets=DEFAULT_SETS, out_dir: str = "build/peer", kit_name: str = "sg13g2",
        klayout: str = "klayout", tolerance: dict = None) -> list[tuple[tuple, Comparison]]:
    peers = build_peers(sets, out_dir, kit_name, klayout)
    kit = get_kit(kit_name)
    results = []
    for width, length, fingers in sets:
        path, name = peers[(width, length, fingers)]
        try:
            layout, cell = new_device(kit, width, length, fingers)
        except DrawError as error:
            raise PeerError(f"cannot draw {set_name(width, length, fingers)}: {error}") from None
        ours_path = os.path.join(out_dir, "ours_" + set_name(width, length, fingers) + ".gds")
        layout.write(ours_path)
        comparison = compare(measure(ours_path, cell.name, kit_name), measure(path, name, kit_name), tolerance)
        results.append(((width, length, fingers), comparison))
    return results


def _set_spec(text: str) -> tuple[float, float, int]:
    parts = text.split(",")
    try:
        width, length, fingers = float(parts[0]), float(parts[1]), int(parts[2])
        if len(parts) != 3:
            raise ValueError
    except (ValueError, IndexError):
        raise argparse.ArgumentTypeError(f"a set reads W,L,NG in um, um and fingers, not {text!r}") from None
    return width, length, fingers


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.checks.peer",
                                     description="Drawn NMOS against the kit's NMOS PCell.")
    parser.add_argument("--set", action="append", type=_set_spec, metavar="W,L,NG",
                        help="total width (um), length (um) and finger count; repeatable")
    parser.add_argument("--out", default="build/peer")
    parser.add_argument("--kit", default="sg13g2")
    parser.add_argument("--klayout", default="klayout")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        results = run(args.set or DEFAULT_SETS, args.out, args.kit, args.klayout)
    except PeerError as error:
        print(f"peer: {error}", file=sys.stderr)
        return 2

    for (width, length, fingers), comparison in results:
        title = f"sg13_lv_nmos W {width:g} um, L {length:g} um, {fingers} fingers"
        print(table(comparison, title))
        print()
    passed = sum(1 for _, comparison in results if comparison.ok)
    print(f"{passed} of {len(results)} sets pass in {time.monotonic() - started:.1f} s")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
