# ----------------------------------------------------------------------
# test_router.py   grid router failures, classes, pairs and rip-up
# ----------------------------------------------------------------------

import klayout.db as kdb
import pytest

from chrtile.draw.canvas import Canvas, new_layout
from chrtile.kits import get_kit
from chrtile.route import NetClass, Route, RouteError, Router
from chrtile.route.router import ROUTING

KIT    = get_kit("sg13g2")
SIGNAL = NetClass("signal", 0.2, 0.21, ("Metal1", "Metal2", "Metal3"))
WIDE   = NetClass("wide", 0.8, 0.24, ("Metal2", "Metal3", "Metal4"))
ONLY2  = NetClass("metal2", 0.2, 0.21, ("Metal2",))
CUTS   = ("Via1", "Via2", "Via3", "Via4")


def pad(x, y, side=0.5):
    return (round(x - side / 2, 3), round(y - side / 2, 3), round(x + side / 2, 3), round(y + side / 2, 3))


def wall(router, box, layers=("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")):
    for layer in layers:
        router.obstacle(layer, box)


# ----------------------------------------------------------------------
# Drawn result and its connectivity
# ----------------------------------------------------------------------

def drawn(router, routing, extra=()):
    """Layout holding the terminals, the obstacles and the routes."""
    layout = new_layout(KIT)
    top = layout.create_cell("routed")
    canvas = Canvas(layout, top, KIT)
    for net in router.nets.values():
        for layer, box in net.terminals:
            top.shapes(canvas.layer_index(KIT.layer(layer))).insert(kdb.Box(*box))
    for layer, box, _ in router.obstacles:
        top.shapes(canvas.layer_index(KIT.layer(layer))).insert(kdb.Box(*box))
    routing.draw(canvas)
    return layout, top


def connected(router, routing, name):
    """True when the terminals and routes of one net form one piece through metal and cuts."""
    net = router.nets[name]
    pieces = [(layer, kdb.Box(*box)) for layer, box in net.terminals]
    pieces += [(layer, kdb.Box(*box)) for layer, box in routing.routes[name].shapes]
    cuts = [(layer, kdb.Box(*box)) for layer, box in routing.routes[name].cuts]
    parent = list(range(len(pieces)))

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    for a, (layer_a, box_a) in enumerate(pieces):
        for b in range(a + 1, len(pieces)):
            layer_b, box_b = pieces[b]
            if layer_a == layer_b and box_a.touches(box_b):
                parent[find(a)] = find(b)
    for cut_layer, cut in cuts:
        level = CUTS.index(cut_layer)
        below = [a for a, (layer, box) in enumerate(pieces) if layer == ROUTING[level] and box.contains(cut.center())]
        above = [a for a, (layer, box) in enumerate(pieces) if layer == ROUTING[level + 1] and box.contains(cut.center())]
        if not below or not above:
            return False
        for a in below + above:
            parent[find(a)] = find(below[0])
    roots = {find(a) for a in range(len(net.terminals))}
    return len(roots) == 1


# ----------------------------------------------------------------------
# Net classes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("net_class, message", [
    (NetClass("thin", 0.18, 0.21, ("Metal2",)),           r"net class thin: width 0.18 um on Metal2 is under Mn.a"),
    (NetClass("thin1", 0.14, 0.18, ("Metal1",)),          r"net class thin1: width 0.14 um on Metal1 is under M1.a"),
    (NetClass("close", 0.2, 0.2, ("Metal2",)),            r"net class close: space 0.2 um on Metal2 is under Mn.b"),
    (NetClass("widenear", 0.8, 0.22, ("Metal2",)),        r"net class widenear: space 0.22 um beside 0.8 um .* Mn.e"),
    (NetClass("top", 0.2, 0.21, ("TopMetal2",)),          r"net class top: TopMetal2 is not a routing metal"),
    (NetClass("none", 0.2, 0.21, ()),                     r"net class none allows no layer"),
    (NetClass("odd", 0.205, 0.21, ("Metal2",)),           r"net class odd: width 0.205 um is not a multiple"),
])
def test_class_under_kit_rule_is_refused_by_name(net_class, message):
    with pytest.raises(RouteError, match=message):
        Router(KIT, (0, 0, 10, 10), [net_class])


def test_class_at_the_kit_rules_is_taken():
    # Mn.a 0.2, Mn.b 0.21, M1.a 0.16, M1.b 0.18, Mn.e 0.24 beside lines over 0.39 um
    Router(KIT, (0, 0, 10, 10), [NetClass("least", 0.2, 0.21, ("Metal2", "Metal3")),
                                 NetClass("least1", 0.16, 0.18, ("Metal1",)),
                                 NetClass("wide", 0.8, 0.24, ("Metal2",))])


# ----------------------------------------------------------------------
# Failures name the net
# ----------------------------------------------------------------------

def test_blocked_target_names_the_net():
    router = Router(KIT, (0, 0, 20, 20), [SIGNAL])
    router.net("A", "signal", [("Metal2", pad(2, 2)), ("Metal2", pad(15, 15))])
    # a ring of foreign Metal2 closer than Mn.b all round the second terminal
    for box in ((14.5, 14.5, 15.6, 14.7), (14.5, 15.3, 15.6, 15.5), (14.5, 14.7, 14.7, 15.3), (15.3, 14.7, 15.5, 15.3)):
        router.obstacle("Metal2", box)
    with pytest.raises(RouteError, match=r"net A: terminal on Metal2 at \(14.750, 14.750, 15.250, 15.250\) "
                                         r"has no free grid node .*target blocked"):
        router.route()


def test_net_with_no_legal_path_is_named():
    router = Router(KIT, (0, 0, 20, 20), [SIGNAL])
    router.net("B", "signal", [("Metal2", pad(2, 10)), ("Metal2", pad(18, 10))])
    router.net("C", "signal", [("Metal2", pad(2, 2)), ("Metal2", pad(6, 2))])
    wall(router, (9, 0, 10, 20))
    with pytest.raises(RouteError, match=r"no legal path for net B"):
        router.route()


def test_grid_too_small_names_the_net():
    router = Router(KIT, (0, 0, 0.4, 0.4), [SIGNAL])
    router.net("D", "signal", [("Metal2", (0.0, 0.0, 0.1, 0.1)), ("Metal2", (0.3, 0.3, 0.4, 0.4))])
    with pytest.raises(RouteError, match=r"net D: the grid of class signal holds no track"):
        router.route()


def test_terminal_outside_the_area_names_the_net():
    router = Router(KIT, (0, 0, 5, 5), [SIGNAL])
    router.net("E", "signal", [("Metal2", pad(1, 1)), ("Metal2", pad(7, 1))])
    with pytest.raises(RouteError, match=r"net E: terminal on Metal2 .* lies outside the routing area"):
        router.route()


@pytest.mark.parametrize("terminals, message", [
    ([],                                   r"net F has no terminal"),
    ([("Poly", (0, 0, 1, 1))],             r"net F: terminal on Poly, which is not a routing metal"),
    ([("Metal2", (1, 1, 1, 2))],           r"net F: terminal box .* is empty"),
])
def test_garbled_terminals_are_refused(terminals, message):
    router = Router(KIT, (0, 0, 5, 5), [SIGNAL])
    with pytest.raises(RouteError, match=message):
        router.net("F", "signal", terminals)


def test_unknown_class_is_refused():
    router = Router(KIT, (0, 0, 5, 5), [SIGNAL])
    with pytest.raises(RouteError, match=r"net G: no net class named 'power'"):
        router.net("G", "power", [("Metal2", pad(1, 1))])


# ----------------------------------------------------------------------
# Routes, rip-up and the result
# ----------------------------------------------------------------------

def test_nets_are_joined_and_drawn_clean():
    router = Router(KIT, (0, 0, 20, 20), [SIGNAL, WIDE])
    router.net("A", "signal", [("Metal2", pad(1, 1)), ("Metal2", pad(8, 15)), ("Metal1", (4, 8, 4.2, 9))])
    router.net("B", "signal", [("Metal2", pad(1, 15)), ("Metal2", pad(8, 1))])
    router.net("W", "wide", [("Metal3", (12, 2, 13.5, 3.5)), ("Metal2", (15, 16, 16.2, 17.2))])
    router.obstacle("Metal2", (3, 0, 3.5, 12))
    routing = router.route()
    for name in ("A", "B", "W"):
        assert connected(router, routing, name), name
    # the wide net is drawn at its class width on every metal it uses
    for layer in ("Metal2", "Metal3", "Metal4"):
        wires = kdb.Region([kdb.Box(*box) for lay, box in routing.routes["W"].shapes if lay == layer]).merged()
        assert wires.width_check(800).is_empty(), layer


def test_pair_is_a_mirror_image_with_equal_length_and_vias():
    router = Router(KIT, (0, 0, 20, 20), [WIDE, SIGNAL], axis=10.0)
    router.net("P", "wide", [("Metal3", (0.5, 5, 2, 6.5)), ("Metal2", (7, 9, 8.2, 10.2))])
    router.net("N", "wide", [("Metal3", (18, 5, 19.5, 6.5)), ("Metal2", (11.8, 9, 13, 10.2))])
    router.net("S", "signal", [("Metal2", pad(4, 2)), ("Metal2", pad(4, 17))])
    router.pair("P", "N")
    routing = router.route()
    layout, top = drawn(router, routing)

    # geometry of each net read back from the routes, mirrored and compared
    for layer in ("Metal2", "Metal3", "Metal4"):
        left = kdb.Region([kdb.Box(*box) for lay, box in routing.routes["P"].shapes if lay == layer])
        right = kdb.Region([kdb.Box(*box) for lay, box in routing.routes["N"].shapes if lay == layer])
        mirror = kdb.Trans(kdb.Trans.M90, kdb.Vector(20000, 0))
        assert (left.transformed(mirror) ^ right).is_empty(), layer

    def centre_length(route):
        total = 0
        for layer, box in route.shapes:
            long, short = max(box[2] - box[0], box[3] - box[1]), min(box[2] - box[0], box[3] - box[1])
            total += long - short
        return total

    p, n = routing.routes["P"], routing.routes["N"]
    assert centre_length(p) == centre_length(n) and p.length == n.length
    assert len(p.cuts) == len(n.cuts) and p.vias == n.vias > 0
    assert connected(router, routing, "P") and connected(router, routing, "N")


def test_pair_terminals_must_mirror():
    router = Router(KIT, (0, 0, 20, 20), [WIDE], axis=10.0)
    router.net("P", "wide", [("Metal3", (0.5, 5, 2, 6.5))])
    router.net("N", "wide", [("Metal3", (18, 5.2, 19.5, 6.7))])
    with pytest.raises(RouteError, match=r"pair P/N: the terminals are not mirror images"):
        router.pair("P", "N")


def rip_up_case(passes):
    # X is shorter, so it goes first and takes the one Metal2 gap in the wall. Y may use
    # Metal2 only, fails, and rips X up, which then crosses over the wall on Metal3.
    router = Router(KIT, (0, 0, 20, 12), [SIGNAL, ONLY2], passes=passes)
    router.net("X", "signal", [("Metal2", pad(8, 6)), ("Metal2", pad(12, 6))])
    router.net("Y", "metal2", [("Metal2", pad(1, 2)), ("Metal2", pad(19, 2))])
    router.obstacle("Metal2", (10, 0, 10.5, 5.5))
    router.obstacle("Metal2", (10, 6.5, 10.5, 12))
    return router


def test_rip_up_frees_the_gap():
    router = rip_up_case(20)
    routing = router.route()
    assert routing.passes == 2
    assert routing.routes["X"].vias >= 2 and routing.routes["Y"].vias == 0
    assert connected(router, routing, "X") and connected(router, routing, "Y")


def test_pass_count_bounds_the_rip_up():
    with pytest.raises(RouteError, match=r"could not route Y in 1 passes"):
        rip_up_case(1).route()


def test_failure_writes_nothing():
    layout = new_layout(KIT)
    top = layout.create_cell("placed")
    canvas = Canvas(layout, top, KIT)
    canvas.box("Metal2", *pad(2, 10))
    canvas.box("Metal2", *pad(18, 10))
    before = sum(top.shapes(index).size() for index in layout.layer_indexes())
    router = Router(KIT, (0, 0, 20, 20), [SIGNAL])
    router.net("B", "signal", [("Metal2", pad(2, 10)), ("Metal2", pad(18, 10))])
    wall(router, (9, 0, 10, 20))
    router.read_layout(layout, top)
    with pytest.raises(RouteError):
        router.route()
    assert sum(top.shapes(index).size() for index in layout.layer_indexes()) == before


def test_layout_piece_on_two_nets_is_refused():
    layout = new_layout(KIT)
    top = layout.create_cell("placed")
    Canvas(layout, top, KIT).box("Metal2", 1, 1, 6, 1.5)
    router = Router(KIT, (0, 0, 10, 10), [SIGNAL])
    router.net("A", "signal", [("Metal2", (1, 1, 1.5, 1.5))])
    router.net("B", "signal", [("Metal2", (5.5, 1, 6, 1.5))])
    with pytest.raises(RouteError, match=r"terminals of A and B touch one piece of Metal2"):
        router.read_layout(layout, top)


def test_rip_up_fits_a_limit_of_two_passes():
    assert rip_up_case(2).route().passes == 2


def test_nets_declared_in_either_order_route_the_same():
    def routed(order):
        router = Router(KIT, (0, 0, 20, 20), [SIGNAL])
        nets = {"A": [("Metal2", pad(1, 1)), ("Metal2", pad(8, 15))],
                "B": [("Metal2", pad(1, 15)), ("Metal2", pad(8, 1))]}
        for name in order:
            router.net(name, "signal", nets[name])
        router.obstacle("Metal2", (3, 0, 3.5, 12))
        routing = router.route()
        return {name: sorted(route.shapes) for name, route in routing.routes.items()}

    assert routed("AB") == routed("BA")


def test_single_terminal_net_is_left_alone():
    # a port with nothing to join may sit in a crowded corner
    router = Router(KIT, (0, 0, 20, 20), [SIGNAL])
    router.net("A", "signal", [("Metal2", pad(2, 2)), ("Metal2", pad(8, 12))])
    router.net("P", "signal", [("Metal2", pad(15, 15))])
    for box in ((14.5, 14.5, 15.6, 14.7), (14.5, 15.3, 15.6, 15.5), (14.5, 14.7, 14.7, 15.3), (15.3, 14.7, 15.5, 15.3)):
        router.obstacle("Metal2", box)
    routing = router.route()
    assert "P" not in routing.routes and connected(router, routing, "A")


# ----------------------------------------------------------------------
# Final check of the drawn routes
# ----------------------------------------------------------------------

def checked(route_boxes, foreign):
    """Runs the router's final check on hand-made Metal2 routes of net A beside foreign metal."""
    router = Router(KIT, (0, 0, 20, 20), [SIGNAL, WIDE])
    router.net("A", "signal", [("Metal2", (1, 1, 1.5, 1.5)), ("Metal2", (15, 1, 15.5, 1.5))])
    for box in foreign:
        router.obstacle("Metal2", box)
    router._prepare()
    route = Route("A", shapes=[("Metal2", tuple(KIT.dbu_of(value) for value in box)) for box in route_boxes])
    router.routes = {"A": route}
    router._final_check()


@pytest.mark.parametrize("gap, fails", [(0.21, False), (0.205, True)])
def test_final_check_space(gap, fails):
    wire = (1.5, 1.15, 15, 1.35)
    foreign = (5, 1.35 + gap, 6, 2.5)
    if fails:
        with pytest.raises(RouteError, match=r"router fault: net A comes too close to another net on Metal2"):
            checked([wire], [foreign])
    else:
        checked([wire], [foreign])


@pytest.mark.parametrize("gap, fails", [(0.24, False), (0.235, True)])
def test_final_check_wide_line_space(gap, fails):
    # 0.8 um wire beside a foreign line over a parallel run of 2 um
    wire = (1.5, 0.9, 15, 1.7)
    foreign = (5, 1.7 + gap, 7, 2.5)
    if fails:
        with pytest.raises(RouteError, match=r"router fault: net A comes too close"):
            checked([wire], [foreign])
    else:
        checked([wire], [foreign])


def test_final_check_sees_a_neck():
    # a wire that clips the terminal's corner joins it through 0.17 um
    with pytest.raises(RouteError, match=r"router fault: net A is narrower than the width rule on Metal2"):
        checked([(1.38, 1.38, 15, 1.58)], [])


def test_reported_length_and_vias_against_hand():
    # Metal2 runs along x: 1.23 um to 9.43 um on one track is 8.20 um and no via. Along y,
    # Metal3 takes the run, 2.05 um to 12.30 um, with a via at each end.
    router = Router(KIT, (0, 0, 20, 20), [SIGNAL])
    router.net("X", "signal", [("Metal2", pad(1.23, 2.05)), ("Metal2", pad(9.43, 2.05))])
    router.net("Y", "signal", [("Metal2", pad(16.4, 2.05)), ("Metal2", pad(16.4, 12.3))])
    routing = router.route()
    assert routing.routes["X"].length == pytest.approx(8.20) and routing.routes["X"].vias == 0
    assert routing.routes["Y"].length == pytest.approx(10.25) and routing.routes["Y"].vias == 2
    assert len(routing.routes["Y"].cuts) == 2


def test_nearest_terminal_goes_next_in_either_order():
    def routed(terminals):
        router = Router(KIT, (0, 0, 20, 20), [SIGNAL])
        router.net("T", "signal", terminals)
        return sorted(router.route().routes["T"].shapes)

    first, near, far = ("Metal2", pad(1.23, 2.05)), ("Metal2", pad(5.33, 2.05)), ("Metal2", pad(15.17, 9.43))
    assert routed([first, near, far]) == routed([first, far, near])
