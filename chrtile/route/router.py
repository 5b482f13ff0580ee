# ----------------------------------------------------------------------
# router.py   grid router with net classes and mirrored pairs
# ----------------------------------------------------------------------

import heapq
import math
from dataclasses import dataclass, field

import klayout.db as kdb
import numpy as np

from chrtile.kits import Kit, KitError

ROUTING  = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
PASSES   = 20
WRONG    = 3.0           # wrong-direction step, in pitches
VIA      = 4.0           # one via, in pitches
CROSSING = 40.0          # stepping over another net's wire while looking for victims
MOST_CUTS = 3            # cut rows and columns a via, to stay out of the array spacing rule

FREE, SHARED = -1, -2
SQUARE = 6               # sizing mode without corner cut-off


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class NetClass:
    name:   str
    width:  float
    space:  float
    layers: tuple[str, ...]


# ----------------------------------------------------------------------
# Kit rules of the routing metals
# ----------------------------------------------------------------------

@dataclass
class MetalRules:
    width: int
    space: int
    wide:  int            # lines wider than this need wide_space
    wide_space: int
    area:  float          # dbu squared


def metal_rules(kit: Kit, layer: str) -> MetalRules:
    d = kit.dbu_of
    if layer == "Metal1":
        names = ("M1.a", "M1.b", "M1.e.w", "M1.e", "M1.d")
    elif layer in ROUTING:
        names = ("Mn.a", "Mn.b", "Mn.e.w", "Mn.e", "Mn.d")
    else:
        raise RouteError(f"{layer} is not a routing metal; the router uses {', '.join(ROUTING)}")
    width, space, wide, wide_space, area = (kit.rule(name) for name in names)
    return MetalRules(d(width), d(space), d(wide), d(wide_space), area / kit.dbu ** 2)


def cut_rules(kit: Kit, level: int) -> tuple[int, int, int]:
    """Cut size, cut space and metal end-cap enclosure of the via above ROUTING[level]."""
    d = kit.dbu_of
    if level == 0:
        return d(kit.rule("V1.a")), d(kit.rule("V1.b")), d(max(kit.rule("V1.c1"), kit.rule("Mn.c1")))
    return d(kit.rule("Vn.a")), d(kit.rule("Vn.b")), d(max(kit.rule("Vn.c1"), kit.rule("Mn.c1")))


def check_class(kit: Kit, net_class: NetClass) -> None:
    """Refuses a class whose width or space breaks a kit rule on any of its layers."""
    if not net_class.layers:
        raise RouteError(f"net class {net_class.name} allows no layer")
    for layer in net_class.layers:
        if layer not in ROUTING:
            raise RouteError(f"net class {net_class.name}: {layer} is not a routing metal "
                             f"({', '.join(ROUTING)})")
        rules = metal_rules(kit, layer)
        rule = "M1" if layer == "Metal1" else "Mn"
        width, space = kit.dbu_of(net_class.width), kit.dbu_of(net_class.space)
        if width < rules.width:
            raise RouteError(f"net class {net_class.name}: width {net_class.width:g} um on {layer} "
                             f"is under {rule}.a ({rules.width * kit.dbu:g} um)")
        if space < rules.space:
            raise RouteError(f"net class {net_class.name}: space {net_class.space:g} um on {layer} "
                             f"is under {rule}.b ({rules.space * kit.dbu:g} um)")
        if width > rules.wide and space < rules.wide_space:
            raise RouteError(f"net class {net_class.name}: space {net_class.space:g} um beside "
                             f"{net_class.width:g} um lines on {layer} is under {rule}.e "
                             f"({rules.wide_space * kit.dbu:g} um)")
    step = 2 * kit.dbu_of(kit.grid)
    for name, value in (("width", net_class.width), ("space", net_class.space)):
        if kit.dbu_of(value) % step:
            raise RouteError(f"net class {net_class.name}: {name} {value:g} um is not a multiple "
                             f"of {2 * kit.grid:g} um")


# ----------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------

@dataclass
class Route:
    net:    str
    shapes: list = field(default_factory=list)     # (layer, box in dbu)
    cuts:   list = field(default_factory=list)     # (via layer, box in dbu)
    length: float = 0.0                            # um of centre line
    vias:   int = 0


@dataclass
class Routing:
    routes: dict
    passes: int
    dbu:    float

    def draw(self, canvas) -> None:
        for route in self.routes.values():
            for layer, box in route.shapes + route.cuts:
                index = canvas.layer_index(canvas.kit.layer(layer))
                canvas.cell.shapes(index).insert(kdb.Box(*box))

    def summary(self) -> list[str]:
        lines = [f"{'net':<10} {'length_um':>10} {'vias':>5}"]
        for net, route in sorted(self.routes.items()):
            lines.append(f"{net:<10} {route.length:>10.2f} {route.vias:>5}")
        lines.append(f"passes {self.passes}")
        return lines


# ----------------------------------------------------------------------
# Grid of one class
# ----------------------------------------------------------------------

class Grid:
    def __init__(self, kit: Kit, net_class: NetClass, area, origin_x):
        self.net_class = net_class
        grid = kit.dbu_of(kit.grid)
        self.width = kit.dbu_of(net_class.width)
        self.space = kit.dbu_of(net_class.space)
        self.rules = {layer: metal_rules(kit, layer) for layer in ROUTING}
        # check_class holds the space at or over every layer's rule
        self.pitch = -(-(self.width + self.space) // grid) * grid

        # via pads and cut arrays, each pad square and on the double grid
        self.cuts = {}
        for level in range(len(ROUTING) - 1):
            size, space, enclosure = cut_rules(kit, level)
            count = max(1, min(MOST_CUTS, (self.width - 2 * enclosure + space) // (size + space)))
            self.cuts[level] = (count, size, space, enclosure)
        self.pad = {}
        for index, layer in enumerate(ROUTING):
            side = self.width
            for level in (index - 1, index):
                if level in self.cuts:
                    count, size, space, enclosure = self.cuts[level]
                    side = max(side, count * size + (count - 1) * space + 2 * enclosure)
            side = max(side, math.ceil(math.sqrt(self.rules[layer].area)))
            self.pad[layer] = -(-side // (2 * grid)) * (2 * grid)

        x1, y1, x2, y2 = area
        reach = max(self.pad.values()) // 2
        first = math.ceil((x1 + reach - origin_x) / self.pitch)
        last = math.floor((x2 - reach - origin_x) / self.pitch)
        self.xs = np.array([origin_x + k * self.pitch for k in range(first, last + 1)], dtype=np.int64)
        first = math.ceil((y1 + reach - y1) / self.pitch)
        last = math.floor((y2 - reach - y1) / self.pitch)
        self.ys = np.array([y1 + k * self.pitch for k in range(first, last + 1)], dtype=np.int64)
        self.nx, self.ny = len(self.xs), len(self.ys)
        self.axis_index = None
        if self.nx:
            found = np.nonzero(self.xs == origin_x)[0]
            self.axis_index = int(found[0]) if len(found) else None

        shape = (self.nx, self.ny)
        self.fixed = {layer: self._arrays(shape) for layer in ROUTING}
        self.wires = {layer: self._arrays(shape) for layer in ROUTING}

    @staticmethod
    def _arrays(shape):
        nx, ny = shape
        return {"node": np.full((nx, ny), FREE, np.int32),
                "pad":  np.full((nx, ny), FREE, np.int32),
                "h":    np.full((max(nx - 1, 0), ny), FREE, np.int32),
                "v":    np.full((nx, max(ny - 1, 0)), FREE, np.int32)}

    def spacing(self, layer, wide):
        rules = self.rules[layer]
        return max(self.space, rules.wide_space) if wide else max(self.space, rules.space)

    def mark(self, target, layer, box, owner, wide):
        """Marks every node and edge that a shape of owner on layer blocks."""
        if not self.nx or not self.ny:
            return
        arrays = target[layer]
        space = self.spacing(layer, wide)
        x1, y1, x2, y2 = box
        xs, ys = self.xs, self.ys
        half = self.width // 2
        for key, reach in (("node", half), ("pad", self.pad[layer] // 2)):
            i0, i1 = np.searchsorted(xs, x1 - reach - space, "right"), np.searchsorted(xs, x2 + reach + space, "left")
            j0, j1 = np.searchsorted(ys, y1 - reach - space, "right"), np.searchsorted(ys, y2 + reach + space, "left")
            _own(arrays[key][i0:i1, j0:j1], owner)
        i0 = max(np.searchsorted(xs, x1 - half - space, "right") - 1, 0)
        i1 = np.searchsorted(xs, x2 + half + space, "left")
        j0, j1 = np.searchsorted(ys, y1 - half - space, "right"), np.searchsorted(ys, y2 + half + space, "left")
        _own(arrays["h"][i0:i1, j0:j1], owner)
        i0, i1 = np.searchsorted(xs, x1 - half - space, "right"), np.searchsorted(xs, x2 + half + space, "left")
        j0 = max(np.searchsorted(ys, y1 - half - space, "right") - 1, 0)
        j1 = np.searchsorted(ys, y2 + half + space, "left")
        _own(arrays["v"][i0:i1, j0:j1], owner)

    def clear_wires(self):
        shape = (self.nx, self.ny)
        self.wires = {layer: self._arrays(shape) for layer in ROUTING}


def _own(view, owner):
    if view.size == 0:
        return
    if owner == SHARED:
        view[...] = SHARED
        return
    view[(view != FREE) & (view != owner)] = SHARED
    view[view == FREE] = owner


def _near(a, b, space):
    """True when boxes a and b come closer than space in both axes (or overlap)."""
    return a[0] - space < b[2] and b[0] - space < a[2] and a[1] - space < b[3] and b[1] - space < a[3]


# ----------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------

@dataclass
class Net:
    name:      str
    net_class: str
    terminals: list
    ident:     int = 0
    mirror:    str = None       # the right-hand net of a pair, on the left net
    follower:  bool = False     # the right-hand net of a pair


class Router:
    def __init__(self, kit: Kit, area, classes, axis: float = None, passes: int = PASSES):
        self.kit = kit
        self.d = kit.dbu_of
        for value in area:
            if not kit.on_grid(value):
                raise RouteError(f"routing area {area} is off the {kit.grid} um grid")
        self.area = tuple(self.d(value) for value in area)
        if self.area[2] <= self.area[0] or self.area[3] <= self.area[1]:
            raise RouteError(f"routing area {area} is empty")
        if axis is not None and not kit.on_grid(axis):
            raise RouteError(f"axis {axis} um is off the {kit.grid} um grid")
        self.axis = None if axis is None else self.d(axis)
        self.passes = passes
        self.classes = {}
        for net_class in classes:
            check_class(kit, net_class)
            self.classes[net_class.name] = net_class
        self.nets = {}
        self.obstacles = []            # (layer, box, owner name or None)
        self.pairs = []

    # ------------------------------------------------------------------
    # Inputs
    # ------------------------------------------------------------------

    def net(self, name, net_class, terminals):
        if name in self.nets:
            raise RouteError(f"net {name} given twice")
        if net_class not in self.classes:
            raise RouteError(f"net {name}: no net class named {net_class!r}")
        if not terminals:
            raise RouteError(f"net {name} has no terminal")
        checked = []
        for layer, box in terminals:
            if layer not in ROUTING:
                raise RouteError(f"net {name}: terminal on {layer}, which is not a routing metal")
            dbu_box = tuple(self.d(value) for value in box)
            if dbu_box[2] <= dbu_box[0] or dbu_box[3] <= dbu_box[1]:
                raise RouteError(f"net {name}: terminal box {box} on {layer} is empty")
            checked.append((layer, dbu_box))
        self.nets[name] = Net(name, net_class, checked, ident=len(self.nets))

    def pair(self, left, right):
        """Routes right as the mirror image of left about the axis."""
        if self.axis is None:
            raise RouteError(f"pair {left}/{right} needs an axis")
        for name in (left, right):
            if name not in self.nets:
                raise RouteError(f"pair {left}/{right}: no net {name}")
        first, second = self.nets[left], self.nets[right]
        if first.net_class != second.net_class:
            raise RouteError(f"pair {left}/{right}: the nets are of different classes")
        mirrored = sorted((layer, self._mirror_box(box)) for layer, box in first.terminals)
        if mirrored != sorted(second.terminals):
            raise RouteError(f"pair {left}/{right}: the terminals are not mirror images about the axis")
        if any(box[2] > self.axis for _, box in first.terminals):
            raise RouteError(f"pair {left}/{right}: {left} must lie left of the axis")
        first.mirror = right
        second.follower = True
        self.pairs.append((left, right))

    def obstacle(self, layer, box, net=None):
        self.obstacles.append((layer, tuple(self.d(value) for value in box), net))

    def read_layout(self, layout: kdb.Layout, top: kdb.Cell):
        """Takes every routing metal of the flattened cell; a piece touching a terminal joins its net."""
        for layer in ROUTING:
            number, datatype = self.kit.layer(layer)
            index = layout.find_layer(kdb.LayerInfo(number, datatype))
            if index is None:
                continue
            region = kdb.Region(top.begin_shapes_rec(index)).merged()
            for polygon in region.each():
                owner = None
                piece = kdb.Region(polygon)
                for net in self.nets.values():
                    for terminal_layer, box in net.terminals:
                        if terminal_layer == layer and not piece.interacting(kdb.Region(kdb.Box(*box))).is_empty():
                            if owner not in (None, net.name):
                                centre = polygon.bbox().center()
                                raise RouteError(f"terminals of {owner} and {net.name} touch one piece of "
                                                 f"{layer} at ({centre.x * self.kit.dbu:.3f}, "
                                                 f"{centre.y * self.kit.dbu:.3f})")
                            owner = net.name
                for trapezoid in polygon.decompose_trapezoids():
                    box = trapezoid.bbox()
                    self.obstacles.append((layer, (box.left, box.bottom, box.right, box.top), owner))

    # ------------------------------------------------------------------
    # Set-up
    # ------------------------------------------------------------------

    def _mirror_box(self, box):
        return (2 * self.axis - box[2], box[1], 2 * self.axis - box[0], box[3])

    def _wide(self, layer, box):
        rules = metal_rules(self.kit, layer)
        return min(box[2] - box[0], box[3] - box[1]) > rules.wide

    def _prepare(self):
        origin = self.axis if self.axis is not None else self.area[0]
        self.grids = {name: Grid(self.kit, net_class, self.area, origin) for name, net_class in self.classes.items()}
        for net in self.nets.values():
            grid = self.grids[net.net_class]
            if not grid.nx or not grid.ny:
                raise RouteError(f"net {net.name}: the grid of class {net.net_class} holds no track in the "
                                 f"routing area")
            if net.mirror and grid.axis_index is None:
                raise RouteError(f"net {net.name}: the axis lies on no track of class {net.net_class}")
            for layer, box in net.terminals:
                x1, y1, x2, y2 = self.area
                if box[0] < x1 or box[1] < y1 or box[2] > x2 or box[3] > y2:
                    raise RouteError(f"net {net.name}: terminal on {layer} at {self._um(box)} lies outside "
                                     f"the routing area")

        # fixed shapes: every obstacle and every terminal
        self.fixed = {layer: [] for layer in ROUTING}
        for layer, box, owner in self.obstacles:
            self.fixed[layer].append((box, owner, self._wide(layer, box)))
        for net in self.nets.values():
            for layer, box in net.terminals:
                self.fixed[layer].append((box, net.name, self._wide(layer, box)))
        for grid in self.grids.values():
            for layer, shapes in self.fixed.items():
                for box, owner, wide in shapes:
                    grid.mark(grid.fixed, layer, box, self._ident(owner), wide)
        # a net of one terminal has nothing to join, so its terminal needs no free node
        self.access = {name: [self._access(net, index) for index in range(len(net.terminals))]
                       for name, net in self.nets.items() if not net.follower and len(net.terminals) > 1}

    def _ident(self, owner):
        return SHARED if owner is None else self.nets[owner].ident

    def _um(self, box):
        return "(" + ", ".join(f"{value * self.kit.dbu:.3f}" for value in box) + ")"

    def _clear(self, layer, box, name, space_class, wires=True):
        """True when box on layer keeps its space to every shape of another net."""
        grid = space_class
        shapes = list(self.fixed[layer])
        if wires:
            for other, route in self.routes.items():
                if other != name:
                    shapes += [(b, other, self._wide(layer, b)) for lay, b in route.shapes if lay == layer]
        for other_box, owner, wide in shapes:
            if owner == name:
                continue
            if _near(box, other_box, grid.spacing(layer, wide or self._wide(layer, box))):
                return False
        return True

    def _access(self, net, index):
        """Grid nodes that reach one terminal: (layer index, i, j, patch box or None)."""
        layer, box = net.terminals[index]
        grid = self.grids[net.net_class]
        level = ROUTING.index(layer)
        ident = net.ident
        half = grid.width // 2
        xs, ys = grid.xs, grid.ys
        i0, i1 = np.searchsorted(xs, box[0] - grid.pitch, "left"), np.searchsorted(xs, box[2] + grid.pitch, "right")
        j0, j1 = np.searchsorted(ys, box[1] - grid.pitch, "left"), np.searchsorted(ys, box[3] + grid.pitch, "right")
        found = []
        for i in range(i0, i1):
            for j in range(j0, j1):
                if grid.fixed[layer]["node"][i, j] not in (FREE, ident):
                    continue
                x, y = int(xs[i]), int(ys[j])
                if box[0] <= x - half and x + half <= box[2] and box[1] <= y - half and y + half <= box[3]:
                    found.append((level, i, j, None))
                    continue
                # A wire end that only clips the terminal would join it through a neck under
                # the width rule, so every other node gets a patch a full wire wide.
                patch = self._patch(box, x, y, half)
                partner = self.nets[net.mirror] if net.mirror else None
                if not self._clear(layer, patch, net.name, grid, wires=False):
                    continue
                if partner and not self._clear(layer, self._mirror_box(patch), partner.name, grid, wires=False):
                    continue
                found.append((level, i, j, patch))
        if not found:
            raise RouteError(f"net {net.name}: terminal on {layer} at {self._um(box)} has no free grid node "
                             f"within one pitch (target blocked)")
        direct = [entry for entry in found if entry[3] is None]
        return direct or found

    @staticmethod
    def _patch(box, x, y, half):
        """Box that joins the wire end at (x, y) to the terminal box."""
        def span(low, high, centre):
            if high - low <= 2 * half:
                return low, high
            inner = min(max(centre, low + half), high - half)
            return inner - half, inner + half
        sx = span(box[0], box[2], x)
        sy = span(box[1], box[3], y)
        return (min(x - half, sx[0]), min(y - half, sy[0]), max(x + half, sx[1]), max(y + half, sy[1]))

    # ------------------------------------------------------------------
    # Search
    # ------------------------------------------------------------------

    def _free_maps(self, grid, net, soft):
        """Per layer and key: bytes, 1 where the net may go; with soft, 2 where it crosses a wire."""
        maps = {}
        for layer in ROUTING:
            entry = {}
            for key in ("node", "pad", "h", "v"):
                fixed = grid.fixed[layer][key]
                wires = grid.wires[layer][key]
                free_fixed = (fixed == FREE) | (fixed == net.ident)
                free_wires = (wires == FREE) | (wires == net.ident)
                value = np.where(free_fixed & free_wires, 1, 0).astype(np.uint8)
                if soft:
                    value[free_fixed & ~free_wires] = 2
                entry[key] = value
            maps[layer] = entry
        return maps

    def _search(self, net, tree, targets, maps, mirror_maps, limit_i):
        grid = self.grids[net.net_class]
        nx, ny = grid.nx, grid.ny
        nxy = nx * ny
        pitch = grid.pitch
        layers = [layer for layer in ROUTING]
        allowed = [layer in grid.net_class.layers for layer in layers]
        direction = [self.kit.DIRECTIONS.get(layer, "h") for layer in layers]
        xs, ys = grid.xs, grid.ys
        axis = grid.axis_index

        node = [maps[layer]["node"].ravel() for layer in layers]
        pad = [maps[layer]["pad"].ravel() for layer in layers]
        hmap = [maps[layer]["h"].ravel() for layer in layers]
        vmap = [maps[layer]["v"].ravel() for layer in layers]
        if mirror_maps is not None:
            m_node = [mirror_maps[layer]["node"] for layer in layers]
            m_pad = [mirror_maps[layer]["pad"] for layer in layers]
            m_h = [mirror_maps[layer]["h"] for layer in layers]
            m_v = [mirror_maps[layer]["v"] for layer in layers]

        box = targets["box"]
        target_states = targets["states"]

        def heuristic(level, i, j):
            x, y = int(xs[i]), int(ys[j])
            dx = max(box[0] - x, 0, x - box[2])
            dy = max(box[1] - y, 0, y - box[3])
            return dx + dy

        def mirrored_ok(level, i, j, key):
            if mirror_maps is None:
                return 1
            k = 2 * axis - i
            if key == "node":
                return m_node[level][k, j]
            if key == "pad":
                return m_pad[level][k, j]
            return m_h[level][k - 1, j]       # h edge from i to i + 1 maps to k - 1 to k

        def cost_of(flag):
            return CROSSING * pitch if flag == 2 else 0.0

        best = {}
        parent = {}
        heap = []
        for state in tree:
            best[state] = 0.0
            parent[state] = None
            level, rest = divmod(state, nxy)
            i, j = divmod(rest, ny)
            heapq.heappush(heap, (heuristic(level, i, j), 0.0, state))

        while heap:
            _, g, state = heapq.heappop(heap)
            if g > best.get(state, math.inf):
                continue
            if state in target_states:
                path = [state]
                while parent[path[-1]] is not None:
                    path.append(parent[path[-1]])
                return path[::-1]
            level, rest = divmod(state, nxy)
            i, j = divmod(rest, ny)
            moves = []
            if allowed[level]:
                step_h = pitch * (1.0 if direction[level] == "h" else WRONG)
                step_v = pitch * (1.0 if direction[level] == "v" else WRONG)
                if i + 1 < nx and i + 1 <= limit_i:
                    moves.append((level, i + 1, j, step_h, hmap[level][i * ny + j], "h", i, j))
                if i > 0:
                    moves.append((level, i - 1, j, step_h, hmap[level][(i - 1) * ny + j], "h", i - 1, j))
                if j + 1 < ny:
                    moves.append((level, i, j + 1, step_v, vmap[level][i * (ny - 1) + j], "v", i, j))
                if j > 0:
                    moves.append((level, i, j - 1, step_v, vmap[level][i * (ny - 1) + j - 1], "v", i, j - 1))
            for other in (level - 1, level + 1):
                if 0 <= other < len(layers):
                    here, there = pad[level][rest], pad[other][rest]
                    if not here or not there:
                        continue
                    if mirror_maps is not None and not (mirrored_ok(level, i, j, "pad")
                                                        and mirrored_ok(other, i, j, "pad")):
                        continue
                    extra = cost_of(here) + cost_of(there)
                    moves.append((other, i, j, VIA * pitch + extra, 1, "via", i, j))
            for new_level, ni, nj, step, edge_flag, kind, ei, ej in moves:
                if not edge_flag:
                    continue
                flag = node[new_level][ni * ny + nj]
                if not flag:
                    continue
                if mirror_maps is not None:
                    if not mirrored_ok(new_level, ni, nj, "node"):
                        continue
                    if kind == "h" and not mirrored_ok(new_level, ei, ej, "h"):
                        continue
                    if kind == "v" and not m_v[new_level][2 * axis - ei, ej]:
                        continue
                extra = 0.0
                if kind in ("h", "v"):
                    extra = cost_of(edge_flag) + cost_of(flag)
                new_state = (new_level * nx + ni) * ny + nj
                new_g = g + step + extra
                if new_g < best.get(new_state, math.inf):
                    best[new_state] = new_g
                    parent[new_state] = state
                    heapq.heappush(heap, (new_g + heuristic(new_level, ni, nj), new_g, new_state))
        return None

    def _route_net(self, net, soft=False):
        """Shapes of one net (and of its mirror), or None when no path exists."""
        grid = self.grids[net.net_class]
        nx, ny = grid.nx, grid.ny
        maps = self._free_maps(grid, net, soft)
        mirror_maps = None
        limit_i = nx - 1
        partner = self.nets[net.mirror] if net.mirror else None
        if partner:
            mirror_maps = self._free_maps(grid, partner, soft)
            reach = max(grid.pad.values()) + grid.spacing("Metal2", False)
            limit_i = grid.axis_index - math.ceil(reach / (2 * grid.pitch))

        def encode(level, i, j):
            return (level * nx + i) * ny + j

        access = self.access[net.name]
        usable = []
        for entries in access:
            keep = []
            for level, i, j, patch in entries:
                layer = ROUTING[level]
                if not maps[layer]["node"][i, j] or i > limit_i:
                    continue
                if partner is not None and not mirror_maps[layer]["node"][2 * grid.axis_index - i, j]:
                    continue
                if patch is not None and not soft:
                    if not self._clear(layer, patch, net.name, grid):
                        continue
                    if partner and not self._clear(layer, self._mirror_box(patch), partner.name, grid):
                        continue
                keep.append((encode(level, i, j), patch))
            if not keep:
                return None
            usable.append(keep)

        # grow a tree from the first terminal, nearest terminal next
        first = usable[0]
        direct = [state for state, patch in first if patch is None]
        tree = set(direct) if direct else {first[0][0]}
        patches = [] if direct else [(ROUTING[first[0][0] // (nx * ny)], first[0][1])]
        paths = []
        waiting = list(range(1, len(usable)))
        while waiting:
            states_now = np.fromiter(tree, dtype=np.int64)
            tree_x = grid.xs[(states_now % (nx * ny)) // ny]
            tree_y = grid.ys[states_now % ny]

            def distance(index):
                _, box = net.terminals[index]
                return int(np.min(np.abs(tree_x - (box[0] + box[2]) // 2) + np.abs(tree_y - (box[1] + box[3]) // 2)))

            waiting.sort(key=lambda index: (distance(index), index))
            index = waiting.pop(0)
            states = {state: patch for state, patch in usable[index]}
            if tree & set(states):
                hit = next(iter(sorted(tree & set(states))))
                if states[hit] is not None:
                    patches.append((ROUTING[hit // (nx * ny)], states[hit]))
                continue
            targets = {"box": net.terminals[index][1], "states": states}
            path = self._search(net, tree, targets, maps, mirror_maps, limit_i)
            if path is None:
                return None
            end = path[-1]
            if states[end] is not None:
                patches.append((ROUTING[end // (nx * ny)], states[end]))
            paths.append(path)
            tree.update(path)
            tree.update(state for state, patch in usable[index] if patch is None)
        return self._shapes(net, grid, paths, patches)

    def _shapes(self, net, grid, paths, patches):
        nx, ny = grid.nx, grid.ny
        route = Route(net.name)
        half = grid.width // 2

        def decode(state):
            level, rest = divmod(state, nx * ny)
            i, j = divmod(rest, ny)
            return level, int(grid.xs[i]), int(grid.ys[j])

        for path in paths:
            points = [decode(state) for state in path]
            run = [points[0]]
            for point in points[1:]:
                previous = run[-1]
                if point[0] != previous[0]:
                    self._emit_run(route, run, half)
                    self._emit_via(route, grid, min(point[0], previous[0]), point[1], point[2])
                    run = [point]
                    continue
                if len(run) >= 2:
                    straight = (run[-2][1] == previous[1] == point[1]) or (run[-2][2] == previous[2] == point[2])
                    if not straight:
                        self._emit_run(route, run, half)
                        run = [previous]
                run.append(point)
                route.length += (abs(point[1] - previous[1]) + abs(point[2] - previous[2])) * self.kit.dbu
            self._emit_run(route, run, half)
        for layer, patch in patches:
            route.shapes.append((layer, patch))
        return route

    @staticmethod
    def _emit_run(route, run, half):
        if len(run) < 2:
            return
        level = run[0][0]
        xs = [point[1] for point in run]
        ys = [point[2] for point in run]
        route.shapes.append((ROUTING[level], (min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half)))

    def _emit_via(self, route, grid, level, x, y):
        count, size, space, enclosure = grid.cuts[level]
        span = count * size + (count - 1) * space
        for layer in (ROUTING[level], ROUTING[level + 1]):
            side = grid.pad[layer] // 2
            route.shapes.append((layer, (x - side, y - side, x + side, y + side)))
        x0, y0 = x - span // 2, y - span // 2
        cut = self.kit.VIAS[level]
        for a in range(count):
            for b in range(count):
                cx, cy = x0 + a * (size + space), y0 + b * (size + space)
                route.cuts.append((cut, (cx, cy, cx + size, cy + size)))
        route.vias += 1

    def _mirror_route(self, route, name):
        mirrored = Route(name, length=route.length, vias=route.vias)
        mirrored.shapes = [(layer, self._mirror_box(box)) for layer, box in route.shapes]
        mirrored.cuts = [(layer, self._mirror_box(box)) for layer, box in route.cuts]
        return mirrored

    # ------------------------------------------------------------------
    # Passes
    # ------------------------------------------------------------------

    def _commit(self, net, route):
        self.routes[net.name] = route
        grid_shapes = [(net, route)]
        if net.mirror:
            partner = self.nets[net.mirror]
            mirrored = self._mirror_route(route, partner.name)
            self.routes[partner.name] = mirrored
            grid_shapes.append((partner, mirrored))
        for owner, shapes in grid_shapes:
            for grid in self.grids.values():
                for layer, box in shapes.shapes:
                    grid.mark(grid.wires, layer, box, owner.ident, self._wide(layer, box))

    def _rip(self, names):
        for name in names:
            self.routes.pop(name, None)
            partner = self.nets[name].mirror
            if partner:
                self.routes.pop(partner, None)
        for grid in self.grids.values():
            grid.clear_wires()
            for name, route in self.routes.items():
                for layer, box in route.shapes:
                    grid.mark(grid.wires, layer, box, self.nets[name].ident, self._wide(layer, box))

    def _victims(self, net, route):
        """Routed nets whose wires the soft route of net crosses."""
        found = []
        names = [net.name] + ([net.mirror] if net.mirror else [])
        shapes = list(route.shapes)
        if net.mirror:
            shapes += self._mirror_route(route, net.mirror).shapes
        grid = self.grids[net.net_class]
        for other, other_route in self.routes.items():
            if other in names:
                continue
            for layer, box in shapes:
                if any(lay == layer and _near(box, b, grid.spacing(layer, True)) for lay, b in other_route.shapes):
                    leader = other
                    for first, second in self.pairs:
                        if other == second:
                            leader = first
                    if leader not in found:
                        found.append(leader)
                    break
        return found

    def route(self) -> Routing:
        """Routes every net; raises RouteError naming the nets left open, and writes nothing."""
        self._prepare()
        self.routes = {}
        leaders = [net for net in self.nets.values() if not net.follower and len(net.terminals) > 1]

        def span(net):
            boxes = [box for _, box in net.terminals]
            return (max(b[2] for b in boxes) - min(b[0] for b in boxes)) + (max(b[3] for b in boxes) - min(b[1] for b in boxes))

        queue = sorted(leaders, key=lambda net: (net.mirror is None, span(net), net.name))
        for number in range(1, self.passes + 1):
            failed = []
            for net in queue:
                route = self._route_net(net)
                if route is None:
                    failed.append(net)
                else:
                    self._commit(net, route)
            if not failed:
                self._fill()
                self._final_check()
                return Routing(dict(self.routes), number, self.kit.dbu)
            if number == self.passes:
                break
            victims = []
            for net in failed:
                soft = self._route_net(net, soft=True)
                if soft is None:
                    raise RouteError(f"no legal path for net {self._names(net)}, even with every other "
                                     f"route removed")
                for name in self._victims(net, soft):
                    if name not in victims:
                        victims.append(self.nets[name])
            self._rip([net.name for net in victims])
            queue = failed + [net for net in victims if net not in failed]
        names = ", ".join(self._names(net) for net in failed)
        raise RouteError(f"could not route {names} in {self.passes} passes")

    def _names(self, net):
        return f"{net.name}/{net.mirror}" if net.mirror else net.name

    # ------------------------------------------------------------------
    # Notches and the final spacing check
    # ------------------------------------------------------------------

    def _regions(self, layer, name):
        region = kdb.Region()
        for box, owner, _ in self.fixed[layer]:
            if owner == name:
                region.insert(kdb.Box(*box))
        if name in self.routes:
            for lay, box in self.routes[name].shapes:
                if lay == layer:
                    region.insert(kdb.Box(*box))
        return region.merged()

    def _fill(self):
        """Fills gaps and notches under the space rule between shapes of one routed net."""
        for name, route in self.routes.items():
            for layer in ROUTING:
                if not any(lay == layer for lay, _ in route.shapes):
                    continue
                # A closing with square corners keeps every edge on the grid, where the
                # edge pairs of a space check would not.
                half = metal_rules(self.kit, layer).space // 2
                region = self._regions(layer, name)
                filled = region.sized(half, half, SQUARE).sized(-half, -half, SQUARE) - region
                for polygon in filled.each():
                    for trapezoid in polygon.decompose_trapezoids():
                        box = trapezoid.bbox()
                        route.shapes.append((layer, (box.left, box.bottom, box.right, box.top)))

    def _final_check(self):
        """Raises when a route comes closer to another net, or narrower, than the kit allows; that is a router fault."""
        for layer in ROUTING:
            rules = metal_rules(self.kit, layer)
            for name, route in self.routes.items():
                mine = kdb.Region([kdb.Box(*box) for lay, box in route.shapes if lay == layer]).merged()
                if mine.is_empty():
                    continue
                others = kdb.Region()
                for box, owner, _ in self.fixed[layer]:
                    if owner != name:
                        others.insert(kdb.Box(*box))
                for other, other_route in self.routes.items():
                    if other != name:
                        for lay, box in other_route.shapes:
                            if lay == layer:
                                others.insert(kdb.Box(*box))
                others.merge()
                touching = mine & others
                faults = list(mine.separation_check(others, rules.space).each())
                wide = rules.wide // 2
                run = kdb.Metrics.Euclidian
                faults += list(mine.sized(-wide).sized(wide).separation_check(
                    others, rules.wide_space, False, run, None, 1001).each())
                faults += list(others.sized(-wide).sized(wide).separation_check(
                    mine, rules.wide_space, False, run, None, 1001).each())
                if not touching.is_empty() or faults:
                    where = (touching.bbox() if not touching.is_empty() else faults[0].bbox()).center()
                    raise RouteError(f"router fault: net {name} comes too close to another net on {layer} at "
                                     f"({where.x * self.kit.dbu:.3f}, {where.y * self.kit.dbu:.3f})")
                narrow = [pair for pair in self._regions(layer, name).width_check(rules.width).each()
                          if not mine.interacting(kdb.Region(pair.bbox())).is_empty()]
                if narrow:
                    where = narrow[0].bbox().center()
                    raise RouteError(f"router fault: net {name} is narrower than the width rule on {layer} at "
                                     f"({where.x * self.kit.dbu:.3f}, {where.y * self.kit.dbu:.3f})")
