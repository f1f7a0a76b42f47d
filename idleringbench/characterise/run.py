"""Characterise cells at one corner: a cell's function bench, its leakage states and every arc
over slew x load, in one ngspice session a cell (models loaded once a cell)."""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..structures.report import layout_digest
from .arcs import (LOADS, ARC_TMAX, SLEWS, Arc, arc_bench, arc_conditions, input_cap, window,
                   measure_arc, setup_edges, slowest)
from .function import (LEAK_OPTIONS, check_function, dc_states, function_bench, leakage,
                       start_params)
from .models import corner
from .spice import Run, SessionProgress, run_session

PERIOD = 2.0e-9   # function bench: time per input step (well above any cell's delay at ss)
PARKED = 1e6      # time scale that holds a bench in its start state for a run (edges after the end)
FUNCTION_TMAX = 50e-12   # function run: levels sampled at the end of each step, no crossings timed


@dataclass
class CellResult:
    name: str
    function_errors: list[str] = field(default_factory=list)
    steps: int = 0
    tables: dict = field(default_factory=dict)   # Arc -> {(slew, load): ArcPoint}, the slowest
    # of its conditions; Arc -> {condition Arc: {(slew, load): ArcPoint}}, each as measured
    conditions: dict = field(default_factory=dict)
    leakage: float = 0.0                         # W, mean over dc_states (operating points)
    pin_cap: dict = field(default_factory=dict)  # input pin -> F
    layout: str = ""     # digest of the layout characterised (structures/report.py)


def greatest_caps(pairs) -> dict[str, float]:
    """An input pin's Liberty capacitance: the greatest over its arcs and their conditions (the
    load a driver must be sized for), from (pin, capacitance) pairs in any order."""
    out: dict[str, float] = {}
    for pin, c in pairs:
        out[pin] = max(out.get(pin, c), c)
    return out


def pex_path(build: Path, name: str) -> Path:
    p = build / "cells" / name / f"{name}.pex.spice"
    if not p.exists():
        raise FileNotFoundError(f"{p} missing: run `idleringbench cells {name}` first")
    return p


def characterise(cells, corner_name: str, build: Path, tables: bool = True,
                 progress=lambda s: print(s, file=sys.stderr)) -> dict[str, CellResult]:
    """Every cell at one corner, a session each (characterise_cell)."""
    return {c.name: characterise_cell(c, corner_name, build, tables, progress) for c in cells}


def characterise_cell(cell, corner_name: str, build: Path, tables: bool = True,
                      progress=lambda s: print(s, file=sys.stderr)) -> CellResult:
    """One cell at one corner in one ngspice session of its own.  Every bench of a session is
    solved at every time point of every run, parked or not, and a session's circuit costs more to
    read than its size (docs/toolchain.md, 'ngspice: what the benches cost and measure'): a cell's
    benches alone, with its own set-up edges, cost a fraction of a library-wide netlist."""
    _, _, vdd = corner(corner_name)
    # One netlist: the function bench runs in the first transient while the arc benches are
    # parked, then the arc benches (their measured edges at one time) run per slew x load point
    # while the function bench is parked.  Parked benches add matrix size but no time steps.
    pex = pex_path(build, cell.name)
    pre = "f_"
    fb, seq = function_bench(cell, pex, pre, PERIOD, vdd, park="tf")
    benches, ameta = [fb], []
    conds = [(arc, c) for arc, cs in (arc_conditions(cell) if tables else {}).items() for c in cs]
    n_setup = setup_edges([c for _, c in conds])
    for ai, (arc, cond) in enumerate(conds):
        ab, t_edge = arc_bench(cell, pex, cond, f"a{ai}_", vdd, n_setup, park="ta")
        benches.append(ab)
        ameta.append((arc, cond, f"a{ai}_", t_edge))
    # leakage: DC operating points, one per state the inputs alone determine (dc_states)
    states = dc_states(cell)
    parked = {"sl": SLEWS[0], "ld": LOADS[0], "tf": PARKED, "ta": PARKED}
    runs = [Run(0, {**parked, **start_params(cell, pre, vdd, st)}, options=LEAK_OPTIONS)
            for st in states]
    start = start_params(cell, pre, vdd)
    runs.append(Run(len(seq) * PERIOD, {"sl": SLEWS[0], "ld": LOADS[0], "tf": 1, "ta": PARKED,
                                        **start}, FUNCTION_TMAX))
    points = []
    if tables:
        # every arc bench has its measured edge at one time; each run stops when its load settles
        t_edge = max(t for *_, t in ameta)
        for s in SLEWS:
            for l in LOADS:
                runs.append(Run(t_edge + window(l, s), {"sl": s, "ld": l, "tf": PARKED, "ta": 1},
                                ARC_TMAX))
                points.append((s, l))
    progress(f"{corner_name} {cell.name}: {len(benches)} benches, {len(states)} operating points "
             f"and {len(runs) - len(states)} transients in one ngspice session")
    waves = run_session(corner_name, benches, runs, build / "char" / corner_name, tag=cell.name,
                        params={"sl": SLEWS[0], "ld": LOADS[0], "tf": 1, "ta": PARKED, **start},
                        progress=lambda line: progress(line) if SessionProgress.DONE in line
                        else None)   # a few seconds a session: its end only
    ops, fwave, waves = waves[:len(states)], waves[len(states)], waves[len(states) + 1:]
    out = CellResult(cell.name, layout=layout_digest(pex), steps=len(seq))
    out.function_errors = check_function(cell, seq, fwave, pre, PERIOD, vdd)
    out.leakage = leakage(ops, pre, vdd)
    charges = []   # (pin, input capacitance) of every condition
    for k, (s, l) in enumerate(points):
        w = waves[k]
        for arc, cond, apre, t_edge in ameta:
            out.conditions.setdefault(arc, {}).setdefault(cond, {})[(s, l)] = \
                measure_arc(w, cond, apre, t_edge, vdd, window(l, s) - 20e-12, l)
            if (s, l) == (SLEWS[1], LOADS[0]):
                charges.append((arc.pin, input_cap(w, cond, apre, t_edge, vdd, s / 0.8)))
    out.pin_cap = greatest_caps(charges)
    for arc, cs in out.conditions.items():
        out.tables[arc] = {(s, l): slowest([t[(s, l)] for t in cs.values()]) for s, l in points}
    return out
