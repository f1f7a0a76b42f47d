"""The Liberty file as written, read with liberty-parser: what the referee compares."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

UNITS = {"1nW": 1e-9, "1pW": 1e-12, "1uW": 1e-6, "1mW": 1e-3}


@dataclass
class Cell:
    name: str
    inputs: list[str]
    outputs: list[str]
    leakage: float | None        # W; None when the cell gives no cell_leakage_power


@dataclass
class Library:
    name: str
    process: str                 # the operating conditions' name starts with the kit's corner
    temperature: float
    voltage: float
    cells: dict[str, Cell] = field(default_factory=dict)


def _s(v) -> str:
    return str(v).strip('"')


def read(path: Path) -> Library:
    lib = parse_liberty(path.read_text())
    (oc,) = lib.get_groups("operating_conditions")
    unit = UNITS[_s(lib["leakage_power_unit"])]
    out = Library(_s(lib.args[0]), _s(oc.args[0])[:2], float(oc["temperature"]),
                  float(oc["voltage"]))
    for c in lib.get_groups("cell"):
        pins = {_s(p.args[0]): _s(p["direction"]) for p in c.get_groups("pin")}
        leak = c["cell_leakage_power"]
        name = _s(c.args[0])
        out.cells[name] = Cell(name, [p for p, d in pins.items() if d == "input"],
                               [p for p, d in pins.items() if d == "output"],
                               None if leak is None else float(leak) * unit)
    return out
