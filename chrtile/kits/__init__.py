# ----------------------------------------------------------------------
# kits/__init__.py   kit lookup by name
# ----------------------------------------------------------------------

import importlib
from types import ModuleType

KITS = {"sg13g2": "chrtile.kits.sg13g2"}


class KitError(ValueError):
    pass


class Kit:
    def __init__(self, module: ModuleType):
        self.module = module
        self.name = module.NAME
        self.dbu = module.DBU
        self.grid = module.GRID

    def __getattr__(self, item):
        return getattr(self.module, item)

    def rule(self, name: str) -> float:
        try:
            return self.module.RULES[name]
        except KeyError:
            raise KitError(f"kit {self.name} holds no rule named {name!r}") from None

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.module.LAYERS[name]
        except KeyError:
            raise KitError(f"kit {self.name} holds no layer named {name!r}") from None

    def pin(self, metal: str) -> tuple[int, int]:
        return (self.layer(metal)[0], self.module.PIN_DATATYPE)

    def label(self, metal: str) -> tuple[int, int]:
        return (self.layer(metal)[0], self.module.LABEL_DATATYPE)

    def snap(self, value_um: float) -> float:
        return round(round(value_um / self.grid) * self.grid, 6)

    def on_grid(self, value_um: float) -> bool:
        return abs(value_um / self.grid - round(value_um / self.grid)) < 1e-6

    def dbu_of(self, value_um: float) -> int:
        return int(round(value_um / self.dbu))


def get_kit(name: str) -> Kit:
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"no kit named {name!r} on this machine; kits: {known}")
    return Kit(importlib.import_module(KITS[name]))
