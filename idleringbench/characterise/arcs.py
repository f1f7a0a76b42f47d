"""Timing arcs from the behaviour model, and the benches that measure them over slew x load."""
from __future__ import annotations

from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .function import subckt_pins
from .measure import delay, energy, transition
from .spice import Bench

# Axes like the kit's (a 5-point subset of sky130_fd_sc_hd's 7-point index_1 / index_2).
SLEWS = (0.01e-9, 0.0531e-9, 0.1225e-9, 0.2823e-9, 0.6507e-9)     # input 10-90 % transition
LOADS = (0.0005e-12, 0.0036e-12, 0.0095e-12, 0.0254e-12, 0.0679e-12)
FAST = 20e-12        # edges that set up a state (not measured)
SETTLE = 3.0e-9      # time per set-up step: the slowest output (a mutex grant into the largest load) settles
MEASURE_WINDOW = 3.0e-9   # after the measured edge: output settles at the largest load, any corner


@dataclass(frozen=True)
class Arc:
    pin: str
    out: str
    in_rise: bool
    out_rise: bool
    path: tuple          # input flips (pin names) from the start inputs to the arc's state
    state: tuple         # inputs (as a tuple of (pin, value)) just before the measured edge


def find_arcs(cell) -> list[Arc]:
    """For every (input, output, output edge) the shortest set-up path to a state where flipping
    that input makes that output edge; the first found (fewest flips) is the arc's condition."""
    ins = list(cell.inputs)
    start = dict(cell.start_inputs())
    s0 = (start, cell.behaviour(start, None))
    seen = {(tuple(start.items()), tuple(s0[1].items()))}
    q = deque([(s0, ())])
    arcs = {}
    while q:
        (i, o), path = q.popleft()
        for p in ins:
            ni = dict(i)
            ni[p] ^= 1
            no = cell.behaviour(ni, o)
            for out in cell.outputs:
                if no[out] != o[out]:
                    key = (p, out, bool(no[out]))
                    if key not in arcs:
                        arcs[key] = Arc(p, out, bool(ni[p]), bool(no[out]), path, tuple(i.items()))
            k = (tuple(ni.items()), tuple(no.items()))
            if k not in seen:
                seen.add(k)
                q.append(((ni, no), path + (p,)))
    return sorted(arcs.values(), key=lambda a: (a.pin, a.out, not a.out_rise))


def edge_time(arcs) -> float:
    """The one time at which every arc bench of a session makes its measured edge: after the
    longest set-up path.  Aligned edges let the benches share the simulator's time steps
    (unaligned benches side by side multiply the steps of the whole matrix)."""
    return (max((len(a.path) for a in arcs), default=0) + 1) * SETTLE


def arc_bench(cell, pex: Path, arc: Arc, prefix: str, vdd: float, t_edge: float | None = None,
              park: str | None = None):
    """One arc: set up the state with fast edges in the set-up slots just before t_edge, then one
    edge on arc.pin whose 10-90 % time is the session parameter `sl`, into the load `ld` on every
    output.  `park` names a session parameter that scales every time of the bench's sources:
    1 runs the bench, a large value parks it in its start state (its edges fall after the run)."""
    pins = subckt_pins(pex, cell.name)
    start = dict(cell.start_inputs())
    t_edge = t_edge if t_edge is not None else (len(arc.path) + 1) * SETTLE
    first = t_edge - len(arc.path) * SETTLE   # slot of the first set-up flip
    k_ = f"*{park}" if park else ""

    def at(t, extra=""):
        return f"'({t:.5e}{extra}){k_}'" if (park or extra) else f"{t:.5e}"

    lines = [f"V{prefix}dd {prefix}vdd 0 {vdd}"]
    for p in cell.inputs:
        v = start[p]
        pts = [f"0 {vdd * v}"]
        for k, fp in enumerate(arc.path):
            if fp == p:
                t = first + k * SETTLE
                pts.append(f"{at(t)} {vdd * v}")
                v ^= 1
                pts.append(f"{at(t + FAST)} {vdd * v}")
        if p == arc.pin:
            pts.append(f"{at(t_edge)} {vdd * v}")
            v ^= 1
            # 10-90 % of a linear ramp is 80 % of it
            pts.append(f"{at(t_edge, '+sl/0.8')} {vdd * v}")
        lines.append(f"V{prefix}{p} {prefix}{p} 0 PWL({' '.join(pts)})")
    conn = [f"{prefix}vdd" if q in ("VPWR", "VPB") else "0" if q in ("VGND", "VNB") else f"{prefix}{q}"
            for q in pins]
    lines.append(f"X{prefix}dut {' '.join(conn)} {cell.name}")
    for o in cell.outputs:
        lines.append(f"C{prefix}{o} {prefix}{o} 0 'ld'")
    save = [f"{prefix}{arc.pin}".lower(), f"{prefix}{arc.out}".lower(), f"i(v{prefix}dd)",
            f"i(v{prefix}{arc.pin})".lower()]
    stop = t_edge + max(SLEWS) / 0.8 + MEASURE_WINDOW
    return Bench(f"{cell.name} {arc.pin}->{arc.out}", lines, save, stop, {pex}), t_edge


@dataclass
class ArcPoint:
    delay: float | None
    transition: float | None
    energy: float


def measure_arc(wave, arc: Arc, prefix: str, t_edge: float, vdd: float, window: float) -> ArcPoint:
    t = wave["time"]
    vin = wave[f"{prefix}{arc.pin}".lower()]
    vout = wave[f"{prefix}{arc.out}".lower()]
    i = wave[f"i(v{prefix}dd)"]
    d = delay(t, vin, vout, vdd, arc.in_rise, arc.out_rise, after=t_edge - 1e-12)
    tr = transition(t, vout, vdd, arc.out_rise, after=t_edge - 1e-12)
    e = energy(t, i, vdd, t_edge - 10e-12, t_edge + window)
    # leakage over the window is not switching energy: take it off with the quiet level before
    m = (t > t_edge - 0.3e-9) & (t < t_edge - 0.05e-9)
    leak = float(-vdd * np.mean(i[m])) if m.any() else 0.0
    return ArcPoint(d, tr, e - leak * (window + 10e-12))


def input_cap(wave, arc: Arc, prefix: str, t_edge: float, vdd: float, ramp: float) -> float:
    """Charge the input source moves over its edge, over VDD (Miller coupling included)."""
    t = wave["time"]
    i = wave[f"i(v{prefix}{arc.pin})".lower()]
    m = (t >= t_edge - 5e-12) & (t <= t_edge + ramp + 20e-12)
    return abs(float(np.trapezoid(i[m], t[m]))) / vdd
