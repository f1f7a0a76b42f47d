"""Characterise cells at one corner: function benches and every arc over slew x load, in one
ngspice session (models loaded once)."""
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
from .spice import Run, run_session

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
    _, _, vdd = corner(corner_name)
    # One netlist: the function benches run in the first transient while the arc benches are
    # parked, then the arc benches (their measured edges at one time) run per slew x load point
    # while the function benches are parked.  Parked benches add matrix size but no time steps.
    benches, fmeta, ameta = [], [], []
    arcs = {cell.name: arc_conditions(cell) if tables else {} for cell in cells}
    n_setup = setup_edges([c for v in arcs.values() for cs in v.values() for c in cs])
    for ci, cell in enumerate(cells):
        pex = pex_path(build, cell.name)
        fb, seq = function_bench(cell, pex, f"f{ci}_", PERIOD, vdd, park="tf")
        benches.append(fb)
        fmeta.append((cell, seq, f"f{ci}_"))
        conds = [(arc, c) for arc, cs in arcs[cell.name].items() for c in cs]
        for ai, (arc, cond) in enumerate(conds):
            ab, t_edge = arc_bench(cell, pex, cond, f"a{ci}_{ai}_", vdd, n_setup, park="ta")
            benches.append(ab)
            ameta.append((cell, arc, cond, f"a{ci}_{ai}_", t_edge))
    fstop = max(len(seq) for _, seq, _ in fmeta) * PERIOD
    # leakage: DC operating points, round k putting every function bench in its k-th state that
    # the inputs alone determine (cells with fewer states repeat theirs; the mean is per state)
    states = {cell.name: dc_states(cell) for cell, _, _ in fmeta}
    n_ops = max(len(v) for v in states.values())
    parked = {"sl": SLEWS[0], "ld": LOADS[0], "tf": PARKED, "ta": PARKED}
    runs = []
    for k in range(n_ops):
        p = dict(parked)
        for cell, _, pre in fmeta:
            p.update(start_params(cell, pre, vdd, states[cell.name][k % len(states[cell.name])]))
        runs.append(Run(0, p, options=LEAK_OPTIONS))
    start = {k: v for cell, _, pre in fmeta for k, v in start_params(cell, pre, vdd).items()}
    runs.append(Run(fstop, {"sl": SLEWS[0], "ld": LOADS[0], "tf": 1, "ta": PARKED, **start},
                    FUNCTION_TMAX))
    points = []
    if tables:
        # every arc bench has its measured edge at one time; each run stops when its load settles
        t_edge = max(t for *_, t in ameta)
        for s in SLEWS:
            for l in LOADS:
                runs.append(Run(t_edge + window(l, s), {"sl": s, "ld": l, "tf": PARKED, "ta": 1},
                                ARC_TMAX))
                points.append((s, l))
    progress(f"{corner_name}: {len(benches)} benches, {n_ops} operating points and "
             f"{len(runs) - n_ops} transients in one ngspice session")
    waves = run_session(corner_name, benches, runs, build / "char" / corner_name,
                        params={"sl": SLEWS[0], "ld": LOADS[0], "tf": 1, "ta": PARKED, **start})
    ops, fwave, waves = waves[:n_ops], waves[n_ops], waves[n_ops + 1:]
    out = {c.name: CellResult(c.name, layout=layout_digest(pex_path(build, c.name)))
           for c in cells}
    for cell, seq, pre in fmeta:
        out[cell.name].steps = len(seq)
        out[cell.name].function_errors = check_function(cell, seq, fwave, pre, PERIOD, vdd)
        out[cell.name].leakage = leakage(ops[:len(states[cell.name])], pre, vdd)
    charges: dict[str, list] = {}   # cell -> (pin, input capacitance) of every condition
    for k, (s, l) in enumerate(points):
        w = waves[k]
        for cell, arc, cond, pre, t_edge in ameta:
            out[cell.name].conditions.setdefault(arc, {}).setdefault(cond, {})[(s, l)] = \
                measure_arc(w, cond, pre, t_edge, vdd, window(l, s) - 20e-12, l)
            if (s, l) == (SLEWS[1], LOADS[0]):
                charges.setdefault(cell.name, []).append(
                    (arc.pin, input_cap(w, cond, pre, t_edge, vdd, s / 0.8)))
    for name, pairs in charges.items():
        out[name].pin_cap = greatest_caps(pairs)
    for cell in cells:
        r = out[cell.name]
        for arc, conds in r.conditions.items():
            r.tables[arc] = {(s, l): slowest([t[(s, l)] for t in conds.values()])
                             for s, l in points}
    return out
