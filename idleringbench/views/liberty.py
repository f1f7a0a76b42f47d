"""Liberty (NLDM) per corner from our own ngspice runs.

State-holding cells are written with a `statetable` derived from the cell's behaviour model and
`state_function` on each output, so OpenSTA reads them and times through their arcs."""
from __future__ import annotations

import itertools
import math
import os
from pathlib import Path

from ..characterise.arcs import LOADS, SLEWS
from ..characterise.models import corner
from ..structures.report import liberty_comment
from ..tech import site_size, to_um

LIB_NAME = "idleringbench"


def _fmt(x: float) -> str:
    return f"{x:.6f}"


def _table(name: str, tab, key, where: str = "") -> list[str]:
    rows = []
    for s in SLEWS:
        vals = []
        for l in LOADS:
            v = key(tab[(s, l)])
            if v is None:
                raise ValueError(f"{where}{name}: missing measurement at slew {s}, load {l}")
            vals.append(_fmt(v))
        rows.append('"' + ", ".join(vals) + '"')
    return [f"        {name} (nldm_5x5) {{",
            '          index_1 ("' + ", ".join(_fmt(s * 1e9) for s in SLEWS) + '");',
            '          index_2 ("' + ", ".join(_fmt(l * 1e12) for l in LOADS) + '");',
            "          values (" + ", \\\n                  ".join(rows) + ");", "        }"]


def statetable(cell) -> list[str]:
    """Rows over every input combination and every previous output state."""
    ins, outs = list(cell.inputs), list(cell.outputs)
    states = [f"IQ{k}" if len(outs) > 1 else "IQ" for k in range(len(outs))]
    rows = []
    hl = {0: "L", 1: "H"}
    for iv in itertools.product((0, 1), repeat=len(ins)):
        for sv in itertools.product((0, 1), repeat=len(outs)):
            try:
                nxt = cell.behaviour(dict(zip(ins, iv)), dict(zip(outs, sv)))
            except ValueError:
                continue
            nx = [("N" if nxt[o] == sv[k] else hl[nxt[o]]) for k, o in enumerate(outs)]
            rows.append(" ".join(hl[v] for v in iv) + " : " + " ".join(hl[v] for v in sv) + " : "
                        + " ".join(nx))
    body = ", \\\n               ".join(rows)
    return [f'    statetable ("{" ".join(ins)}", "{" ".join(states)}") {{',
            f'      table : "{body}";', "    }"], dict(zip(outs, states))


# The library's max_transition, the kit's hd libraries' own (default_max_transition 1.5 ns in
# sky130_fd_sc_hd's tt and ss Liberty files).
MAX_TRANSITION = 1.5e-9


def max_capacitance(res, out: str, limit: float = MAX_TRANSITION) -> float:
    """The largest load (F) at which no transition into `out`, from any of its arcs at any input
    slew of the grid, exceeds `limit`: each table row read linear in the load between grid
    loads, as an STA tool reads it; the grid's last load where every row stays under the limit
    there.  So a tool that keeps a net under max_capacitance keeps its transition under
    max_transition (the kit sets its outputs' max_capacitance the same way)."""
    best = LOADS[-1]
    for arc, table in res.tables.items():
        if arc.out != out:
            continue
        for s in SLEWS:
            # the row as the file gives it (6 decimals of ns): a crossing of the unrounded row
            # can lie past the written row's, and a tool reads the written one
            row = [float(_fmt(table[(s, l)].transition * 1e9)) * 1e-9 for l in LOADS]
            for j in range(len(LOADS)):
                if row[j] <= limit:
                    continue
                if j == 0:
                    raise ValueError(f"{arc.pin}->{out}: transition {row[0]:.3g} s above "
                                     f"{limit:.3g} s at the least load")
                x0, x1, y0, y1 = LOADS[j - 1], LOADS[j], row[j - 1], row[j]
                best = min(best, x0 + (x1 - x0) * (limit - y0) / (y1 - y0))
                break
    return best


def _floor(x: float) -> str:
    """x to the file's 6 decimals, rounded down (a limit must not round past itself)."""
    return f"{math.floor(x * 1e6) / 1e6:.6f}"


def write_liberty(cells, results, corner_name: str, path: Path) -> Path:
    process, temp, vdd = corner(corner_name)
    w, h = site_size()
    L = [f'library ("{LIB_NAME}__{corner_name}") {{',
         '  technology ("cmos");', "  delay_model : table_lookup;",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
         '  leakage_power_unit : "1nW";', '  pulling_resistance_unit : "1kohm";',
         "  capacitive_load_unit (1, pf);",
         f"  nom_process : 1.0;", f"  nom_temperature : {temp};", f"  nom_voltage : {vdd};",
         f'  operating_conditions ("{corner_name}") {{ process : 1.0; temperature : {temp}; '
         f'voltage : {vdd}; }}',
         f'  default_operating_conditions : "{corner_name}";',
         # delays at 50 %, transitions 10-90 %, as defined in lecture notes, Lecture1 introduction,
         # 传输延迟 Delay
         "  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 10; slew_upper_threshold_pct_rise : 90;",
         "  slew_lower_threshold_pct_fall : 10; slew_upper_threshold_pct_fall : 90;",
         "  slew_derate_from_library : 1.0;",
         f"  default_max_transition : {_fmt(MAX_TRANSITION * 1e9)};",
         "  lu_table_template (nldm_5x5) {",
         "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;",
         '    index_1 ("' + ", ".join(_fmt(s * 1e9) for s in SLEWS) + '");',
         '    index_2 ("' + ", ".join(_fmt(l * 1e12) for l in LOADS) + '");', "  }",
         "  power_lut_template (energy_5x5) {",
         "    variable_1 : input_transition_time;",
         "    variable_2 : total_output_net_capacitance;",
         '    index_1 ("' + ", ".join(_fmt(s * 1e9) for s in SLEWS) + '");',
         '    index_2 ("' + ", ".join(_fmt(l * 1e12) for l in LOADS) + '");', "  }"]
    for cell in sorted(cells, key=lambda c: c.name):
        res = results[cell.name]
        try:
            L += _cell(cell, res, corner_name, w, h, vdd)
        except ValueError as e:
            raise ValueError(f"{cell.name} at {corner_name}: {e}") from None
    L.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + f".tmp{os.getpid()}")
    tmp.write_text("\n".join(L) + "\n")
    tmp.replace(path)
    return path


def _cell(cell, res, corner_name, w, h, vdd) -> list[str]:
    """One cell group: pins, statetable, a timing and an internal_power group per arc."""
    L = []
    area = cell.sites * to_um(w) * to_um(h)
    L += [f'  cell ("{cell.name}") {{'] + ([liberty_comment(res.layout)] if res.layout else [])
    L += [f"    area : {area:.4f};",
          f"    cell_leakage_power : {res.leakage * 1e9:.6f};"]
    for pg, typ in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"),
                    ("VPWR", "primary_power")):
        L.append(f'    pg_pin ("{pg}") {{ pg_type : {typ}; voltage_name : "{pg}"; }}')
    st_lines, state_of = statetable(cell)
    L += st_lines
    for p in cell.inputs:
        L += [f'    pin ("{p}") {{', "      direction : input;",
              f"      capacitance : {res.pin_cap.get(p, 0.0) * 1e12:.6f};",
              '      related_power_pin : "VPWR"; related_ground_pin : "VGND";', "    }"]
    for o in cell.outputs:
        L += [f'    pin ("{o}") {{', "      direction : output;",
              f'      state_function : "{state_of[o]}";',
              f"      max_capacitance : {_floor(max_capacitance(res, o) * 1e12)};",
              '      related_power_pin : "VPWR"; related_ground_pin : "VGND";']
        arcs = [a for a in res.tables if a.out == o]
        for p in sorted({a.pin for a in arcs}):
            rise = next((a for a in arcs if a.pin == p and a.out_rise), None)
            fall = next((a for a in arcs if a.pin == p and not a.out_rise), None)
            senses = {a.in_rise == a.out_rise for a in (rise, fall) if a}
            sense = ("positive_unate" if senses == {True} else
                     "negative_unate" if senses == {False} else "non_unate")
            where = f"{p}->{o}: "
            L += ["      timing () {", f'        related_pin : "{p}";',
                  f"        timing_sense : {sense};"]
            if rise:
                t = res.tables[rise]
                L += _table("cell_rise", t, lambda x: x.delay and x.delay * 1e9, where)
                L += _table("rise_transition", t, lambda x: x.transition and x.transition * 1e9, where)
            if fall:
                t = res.tables[fall]
                L += _table("cell_fall", t, lambda x: x.delay and x.delay * 1e9, where)
                L += _table("fall_transition", t, lambda x: x.transition and x.transition * 1e9, where)
            L.append("      }")
            # energy per transition less the load's own C.V^2 on a rising output
            L += ["      internal_power () {", f'        related_pin : "{p}";']
            if rise:
                L += [x.replace("nldm_5x5", "energy_5x5") for x in _table(
                    "rise_power", res.tables[rise],
                    lambda x, t=res.tables[rise]: _internal(x, t, vdd, True))]
            if fall:
                L += [x.replace("nldm_5x5", "energy_5x5") for x in _table(
                    "fall_power", res.tables[fall],
                    lambda x, t=res.tables[fall]: _internal(x, t, vdd, False))]
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def _internal(point, table, vdd, rising):
    load = next(l for (s, l), p in table.items() if p is point)
    e = point.energy - (load * vdd * vdd if rising else 0.0)
    return e * 1e12   # pJ (1 mW x 1 ns)
