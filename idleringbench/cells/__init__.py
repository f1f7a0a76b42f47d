"""The cell library: every Cell subclass with a name in this package's modules, by name."""
from __future__ import annotations

import importlib
import pkgutil

from .base import Cell

CELLS: dict[str, type[Cell]] = {}


def _discover():
    for mod in pkgutil.iter_modules(__path__):
        if mod.name == "base":
            continue
        module = importlib.import_module(f"{__name__}.{mod.name}")
        for obj in vars(module).values():
            if isinstance(obj, type) and issubclass(obj, Cell) and obj.name:
                if obj.name in CELLS and CELLS[obj.name] is not obj:
                    raise RuntimeError(f"cell {obj.name} defined twice")
                CELLS[obj.name] = obj


_discover()


class UnknownCell(KeyError):
    def __str__(self):
        return f"unknown cell {self.args[0]!r}; known: {', '.join(sorted(CELLS))}"


def get(name: str) -> Cell:
    try:
        return CELLS[name]()
    except KeyError:
        raise UnknownCell(name) from None
