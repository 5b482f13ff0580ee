# ----------------------------------------------------------------------
# route   the grid router of chrtile
# ----------------------------------------------------------------------

from chrtile.route.router import NetClass, Route, RouteError, Router, Routing, check_class

__all__ = ["NetClass", "Route", "RouteError", "Router", "Routing", "check_class"]
