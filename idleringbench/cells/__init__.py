"""The cell library: name -> cell class."""
from __future__ import annotations

from .celement import C2_1, C2K_1

CELLS = {c.name: c for c in (C2_1, C2K_1)}


class UnknownCell(KeyError):
    def __str__(self):
        return f"unknown cell {self.args[0]!r}; known: {', '.join(sorted(CELLS))}"


def get(name: str):
    try:
        return CELLS[name]()
    except KeyError:
        raise UnknownCell(name) from None
