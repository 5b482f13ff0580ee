# ----------------------------------------------------------------------
# place.py   net classes and the routing of a placed cell
# ----------------------------------------------------------------------

from chrtile.draw.canvas import Canvas
from chrtile.kits import Kit
from chrtile.place.placement import Placement
from chrtile.route.router import PASSES, NetClass, RouteError, Router, Routing

# ----------------------------------------------------------------------
# Net classes of the SG13G2 cells
# ----------------------------------------------------------------------

CLASSES = {
    "signal": NetClass("signal", 0.20, 0.21, ("Metal1", "Metal2", "Metal3")),
    "wide":   NetClass("wide",   0.80, 0.24, ("Metal2", "Metal3", "Metal4")),
}


def route_placement(placement: Placement, kit: Kit, passes: int = PASSES, classes: dict = None) -> Routing:
    """Routes every terminal of a placement and draws the routes into its top cell."""
    classes = CLASSES if classes is None else classes
    missing = sorted(net for net in placement.terminals if net not in placement.classes)
    if missing:
        raise RouteError(f"no net class for {', '.join(missing)}")
    unknown = sorted({name for name in placement.classes.values() if name not in classes})
    if unknown:
        raise RouteError(f"unknown net class {', '.join(unknown)}; classes: {', '.join(classes)}")
    used = sorted({placement.classes[net] for net in placement.terminals})
    router = Router(kit, placement.area, [classes[name] for name in used], axis=placement.axis, passes=passes)
    for net in sorted(placement.terminals):
        router.net(net, placement.classes[net], placement.terminals[net])
    for left, right in placement.pairs:
        router.pair(left, right)
    router.read_layout(placement.layout, placement.top)
    routing = router.route()
    routing.draw(Canvas(placement.layout, placement.top, kit))
    return routing
