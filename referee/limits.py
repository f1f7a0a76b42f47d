"""A Liberty file's limits against its own tables: at each output pin's max_capacitance no
transition of the pin's tables, at any input slew of the table, may exceed the max_transition
that applies to the pin (its own, else the library's default_max_transition).  A tool that keeps
every net under max_capacitance then keeps every transition under max_transition.  The tables
are read as an STA tool reads them: linear in the load between two index points; a
max_capacitance past the table's last load is refused (the tool would extrapolate)."""
from __future__ import annotations

from pathlib import Path

from liberty.parser import parse_liberty

TRANSITIONS = ("rise_transition", "fall_transition")


def _s(v) -> str:
    return str(v).strip('"')


def at_load(index: list[float], row: list[float], load: float) -> float:
    """A table row at a load, linear between the two index points around it."""
    if load <= index[0]:
        j = 0
    else:
        j = max(k for k in range(len(index) - 1) if index[k] <= load)
    x0, x1, y0, y1 = index[j], index[j + 1], row[j], row[j + 1]
    return y0 + (y1 - y0) * (load - x0) / (x1 - x0)


def faults(path: Path) -> list[str]:
    """One line per output pin whose limits disagree with its tables, or that has none."""
    lib = parse_liberty(path.read_text())
    default = lib["default_max_transition"]
    bad = []
    for c in lib.get_groups("cell"):
        for p in c.get_groups("pin"):
            if _s(p["direction"]) != "output":
                continue
            where = f"{_s(c.args[0])}/{_s(p.args[0])}"
            cap = p["max_capacitance"]
            limit = p["max_transition"] if p["max_transition"] is not None else default
            if cap is None or limit is None:
                bad.append(f"{where}: max_capacitance {cap}, max_transition {limit}")
                continue
            cap, limit = float(cap), float(limit)
            for t in p.get_groups("timing"):
                for g in t.groups:
                    if g.group_name not in TRANSITIONS:
                        continue
                    i1 = [float(v) for v in g.get_array("index_1")[0]]
                    i2 = [float(v) for v in g.get_array("index_2")[0]]
                    if cap > i2[-1]:
                        bad.append(f"{where}: max_capacitance {cap} past the table's last load "
                                   f"{i2[-1]}")
                        continue
                    for s, row in zip(i1, g.get_array("values")):
                        v = at_load(i2, [float(x) for x in row], cap)
                        if v > limit:
                            bad.append(f"{where} {g.group_name} from {_s(t['related_pin'])} at "
                                       f"slew {s}: {v:.4f} at max_capacitance {cap}, "
                                       f"max_transition {limit}")
    return bad
