"""The Liberty file as written, read with liberty-parser: what the referee compares."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

UNITS = {"1nW": 1e-9, "1pW": 1e-12, "1uW": 1e-6, "1mW": 1e-3}


@dataclass
class Table:
    index_1: list[float]         # input transition, s
    index_2: list[float]         # output load, F
    values: list[list[float]]    # s (delay, transition) or J (energy), [slew][load]

    def at(self, slew: float, load: float) -> float:
        """The value at a grid point (no interpolation: the referee simulates grid points)."""
        i = min(range(len(self.index_1)), key=lambda k: abs(self.index_1[k] - slew))
        j = min(range(len(self.index_2)), key=lambda k: abs(self.index_2[k] - load))
        if not (abs(self.index_1[i] - slew) <= 1e-6 * slew and
                abs(self.index_2[j] - load) <= 1e-6 * load):
            raise ValueError(f"({slew}, {load}) is not a point of the table")
        return self.values[i][j]


@dataclass
class Cell:
    name: str
    inputs: list[str]
    outputs: list[str]
    leakage: float | None        # W; None when the cell gives no cell_leakage_power
    pin_cap: dict = field(default_factory=dict)      # input -> F
    state_of: dict = field(default_factory=dict)     # output -> statetable variable
    statetable: tuple = ()       # (inputs, variables, rows of (in, state, next) words)
    # (output, related pin) -> {'timing_sense': word, 'cell_rise'|...: Table}
    timing: dict = field(default_factory=dict)
    # (output, related pin) -> {'rise_power'|'fall_power': Table}
    power: dict = field(default_factory=dict)


@dataclass
class Library:
    name: str
    process: str                 # the operating conditions' name starts with the kit's corner
    temperature: float
    voltage: float
    cells: dict[str, Cell] = field(default_factory=dict)
    thresholds: dict[str, float] = field(default_factory=dict)   # the header's, in %


def _s(v) -> str:
    return str(v).strip('"')


TIME = {"1ns": 1e-9, "1ps": 1e-12}
CAP = {"pf": 1e-12, "ff": 1e-15}
ENERGY_PER = 1e-12    # internal power tables: the library's energy unit is 1 pJ (1 mW x 1 ns)


def _table(g, x_unit: float, y_unit: float, v_unit: float) -> Table:
    return Table([float(v) * x_unit for v in g.get_array("index_1")[0]],
                 [float(v) * y_unit for v in g.get_array("index_2")[0]],
                 [[float(v) * v_unit for v in row] for row in g.get_array("values")])


def _statetable(st) -> tuple:
    ins, states = (_s(a).split() for a in st.args)
    rows = []
    for row in _s(st["table"]).replace("\\", " ").split(","):
        parts = [p.split() for p in row.split(":")]
        if len(parts) != 3:
            raise ValueError(f"statetable row not understood: {row!r}")
        rows.append(tuple(tuple(p) for p in parts))
    return tuple(ins), tuple(states), tuple(rows)


def read(path: Path) -> Library:
    lib = parse_liberty(path.read_text())
    (oc,) = lib.get_groups("operating_conditions")
    unit = UNITS[_s(lib["leakage_power_unit"])]
    t_unit = TIME[_s(lib["time_unit"])]
    ((scale, cunit),) = lib.get_attributes("capacitive_load_unit")
    c_unit = float(scale) * CAP[str(cunit).strip('"').lower()]
    out = Library(_s(lib.args[0]), _s(oc.args[0])[:2], float(oc["temperature"]),
                  float(oc["voltage"]))
    for c in lib.get_groups("cell"):
        pins = {_s(p.args[0]): _s(p["direction"]) for p in c.get_groups("pin")}
        leak = c["cell_leakage_power"]
        name = _s(c.args[0])
        cell = Cell(name, [p for p, d in pins.items() if d == "input"],
                    [p for p, d in pins.items() if d == "output"],
                    None if leak is None else float(leak) * unit)
        for st in c.get_groups("statetable"):
            cell.statetable = _statetable(st)
        for p in c.get_groups("pin"):
            pin = _s(p.args[0])
            if pins[pin] == "input":
                if p["capacitance"] is not None:
                    cell.pin_cap[pin] = float(p["capacitance"]) * c_unit
                continue
            if p["state_function"] is not None:
                cell.state_of[pin] = _s(p["state_function"])
            for t in p.get_groups("timing"):
                entry = {"timing_sense": _s(t["timing_sense"])}
                for g in t.groups:
                    entry[g.group_name] = _table(g, t_unit, c_unit, t_unit)
                cell.timing[(pin, _s(t["related_pin"]))] = entry
            for ip in p.get_groups("internal_power"):
                cell.power[(pin, _s(ip["related_pin"]))] = {
                    g.group_name: _table(g, t_unit, c_unit, ENERGY_PER) for g in ip.groups}
        out.cells[name] = cell
    out.thresholds = {k: float(lib[k]) for k in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
        "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_fall", "slew_derate_from_library") if lib[k] is not None}
    return out
