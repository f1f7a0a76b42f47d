"""Timing arcs from the behaviour model, and the benches that measure them over slew x load."""
from __future__ import annotations

import dataclasses
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .function import subckt_pins
from .measure import delay, energy, logic_level, transition
from .spice import Bench

# Axes like the kit's (a 5-point subset of sky130_fd_sc_hd's 7-point index_1 / index_2).
SLEWS = (0.01e-9, 0.0531e-9, 0.1225e-9, 0.2823e-9, 0.6507e-9)     # input 10-90 % transition
LOADS = (0.0005e-12, 0.0036e-12, 0.0095e-12, 0.0254e-12, 0.0679e-12)
FAST = 20e-12        # set-up edges (not measured)
T_START = 0.3e-9     # first set-up edge
SETUP_SLOT = 1.0e-9  # per set-up edge: internal nodes settle (the outputs hold through them)
MEASURE_WINDOW = 5.0e-9   # after the measured edge: the slowest output (c2r_1 rising through its NOR's
# two series pfets into 68 fF at ss: 10-90 % 3.1 ns, 90 % reached 3.6 ns after the edge) settles
WINDOW_BASE = 1.0e-9      # ... and into no load; in between the window grows with the load, as the
# settling does (ss tables, every cell: the output is fully settled 0.78, 0.86, 1.0, 1.8 and 3.9 ns
# after the input's 50 % at the five loads, each under this line by 0.25 ns or more)


def window(load: float, slew: float) -> float:
    """Time after the measured edge starts that a run simulates and integrates energy over: the
    input ramp (10-90 % slew / 0.8) and the settling at this load."""
    return slew / 0.8 + WINDOW_BASE + (MEASURE_WINDOW - WINDOW_BASE) * load / LOADS[-1]


class ArcError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    out: str
    in_rise: bool
    out_rise: bool
    path: tuple          # input flips (pin names) from the start inputs to the arc's state
    state: tuple         # inputs (as a tuple of (pin, value)) just before the measured edge
    outs: tuple = ()     # outputs (pin, value) just before the measured edge: the held state
    setup: tuple = ()    # the path's last flips, from the last state its inputs alone determine
    ic: tuple = ()       # outputs (pin, value) set by .ic instead of set-up flips (start_by_ic)


def setup_flips(cell, path) -> tuple:
    """The shortest tail of a set-up path that starts in a state the inputs alone determine (the
    operating point then finds it without history); a hold state needs the flips into it."""
    start = dict(cell.start_inputs())
    states = [(dict(start), cell.behaviour(start, None))]
    for p in path:
        i, o = states[-1]
        ni = dict(i)
        ni[p] ^= 1
        states.append((ni, cell.behaviour(ni, o)))
    for j in range(len(states) - 1, -1, -1):
        i, o = states[j]
        try:
            if cell.behaviour(i, None) == o:
                return tuple(path[j:])
        except ValueError:
            continue
    return tuple(path)


def setup_moves_outputs(cell, arc) -> bool:
    """Whether a set-up flip changes an output: the output must then settle into the run's load
    before the next flip, up to 4 ns at 68 fF (tog_1's Y0 through two series pfets at ss)."""
    v = dict(arc.state)
    for p in arc.setup:
        v[p] ^= 1
    o = cell.behaviour(v, None)
    for p in arc.setup:
        v[p] ^= 1
        n = cell.behaviour(v, o)
        if n != o:
            return True
        o = n
    return False


def start_by_ic(cell, arc) -> Arc:
    """An arc whose set-up flips would move an output starts in its held state by .ic on the
    outputs instead: a set-up slot long enough for the largest load would lengthen every arc run
    of the session about threefold.  Sound only where the outputs close every storage loop (a
    latch fed back from its output: tog_1); a mutex, whose latch nodes are not its grants, keeps
    its flips (docs/toolchain.md, 'ngspice: what the benches cost and measure'), and none of its
    set-ups moves an output.  measure_arc checks the held state before the edge either way."""
    if not setup_moves_outputs(cell, arc):
        return arc
    return dataclasses.replace(arc, setup=(), ic=arc.outs)


def setup_edges(arcs) -> int:
    """Set-up edges before the measured edge shared by every arc bench of a session."""
    return max((len(a.setup) for a in arcs), default=0)


def edge_time(n_setup: int) -> float:
    return T_START + n_setup * SETUP_SLOT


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
                        arcs[key] = start_by_ic(cell, Arc(
                            p, out, bool(ni[p]), bool(no[out]), path, tuple(i.items()),
                            tuple(o.items()), setup_flips(cell, path)))
            k = (tuple(ni.items()), tuple(no.items()))
            if k not in seen:
                seen.add(k)
                q.append(((ni, no), path + (p,)))
    return sorted(arcs.values(), key=lambda a: (a.pin, a.out, not a.out_rise))


def arc_bench(cell, pex: Path, arc: Arc, prefix: str, vdd: float, n_setup: int | None = None,
              park: str | None = None):
    """One arc: the inputs start in the last state on the arc's set-up path that they alone
    determine, take the path's remaining flips (arc.setup) as fast edges one SETUP_SLOT apart,
    ending at the edge time of `n_setup` set-up edges, and then one edge on arc.pin whose 10-90 %
    time is the session parameter `sl`, into the load `ld` on every output.  All arc benches of a
    session share n_setup, so their edges fall together and they share the simulator's time steps.
    measure_arc checks that the held state was there before the edge.  `park` names a session
    parameter scaling every edge time: 1 runs the bench, a large value parks it."""
    pins = subckt_pins(pex, cell.name)
    n_setup = len(arc.setup) if n_setup is None else n_setup
    if n_setup < len(arc.setup):
        raise ValueError(f"{arc}: needs {len(arc.setup)} set-up edges, the session gives {n_setup}")
    t_edge = edge_time(n_setup)
    first = t_edge - len(arc.setup) * SETUP_SLOT
    v0 = dict(arc.state)
    for p in arc.setup:       # undo the tail: the inputs where the set-up starts
        v0[p] ^= 1
    k_ = f"*{park}" if park else ""

    def at(t, extra=""):
        return f"'({t:.5e}{extra}){k_}'" if (park or extra) else f"{t:.5e}"

    lines = [f"V{prefix}dd {prefix}vdd 0 {vdd}"]
    for p in cell.inputs:
        v = v0[p]
        pts = [f"0 {vdd * v}"]
        for k, fp in enumerate(arc.setup):
            if fp == p:
                t = first + k * SETUP_SLOT
                pts += [f"{at(t)} {vdd * v}", f"{at(t + FAST)} {vdd * (1 - v)}"]
                v ^= 1
        if p == arc.pin:
            # 10-90 % of a linear ramp is 80 % of it
            pts += [f"{at(t_edge)} {vdd * v}", f"{at(t_edge, '+sl/0.8')} {vdd * (1 - v)}"]
        lines.append(f"V{prefix}{p} {prefix}{p} 0 PWL({' '.join(pts)})")
    conn = [f"{prefix}vdd" if q in ("VPWR", "VPB") else "0" if q in ("VGND", "VNB") else f"{prefix}{q}"
            for q in pins]
    lines.append(f"X{prefix}dut {' '.join(conn)} {cell.name}")
    for o in cell.outputs:
        lines.append(f"C{prefix}{o} {prefix}{o} 0 'ld'")
    if arc.ic:
        lines.append(".ic " + " ".join(f"v({prefix}{o})={vdd * v}" for o, v in arc.ic))
    save = [f"{prefix}{arc.pin}".lower(), f"{prefix}{arc.out}".lower(), f"i(v{prefix}dd)",
            f"i(v{prefix}{arc.pin})".lower()]
    stop = t_edge + window(LOADS[-1], SLEWS[-1])
    return Bench(f"{cell.name} {arc.pin}->{arc.out}", lines, save, stop, {pex}), t_edge


LEAK_WINDOW = (0.3e-9, 0.05e-9)   # before the measured edge: the quiet level taken as leakage
# Largest time step of an arc run.  Against a 2 ps step: docs/toolchain.md, 'ngspice: what the
# benches cost and measure'.  (A grid of PWL breakpoints in the window only was tried: ngspice
# cuts the step to a tenth of the interval after every breakpoint, so it cost more points than a
# uniform step.)
ARC_TMAX = 5e-12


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
    before = float(vout[min(np.searchsorted(t, t_edge - LEAK_WINDOW[1]), len(t) - 1)])
    if logic_level(before, vdd) != (0 if arc.out_rise else 1):
        raise ArcError(f"{arc.pin}->{arc.out}: output at {before:.3f} V before the edge; "
                       f"the held state {dict(arc.outs)} was not there")
    d = delay(t, vin, vout, vdd, arc.in_rise, arc.out_rise, after=t_edge - 1e-12)
    tr = transition(t, vout, vdd, arc.out_rise, after=t_edge - 1e-12)
    e = energy(t, i, vdd, t_edge - 10e-12, t_edge + window)
    # leakage over the window is not switching energy: take it off with the quiet level before
    m = (t > t_edge - LEAK_WINDOW[0]) & (t < t_edge - LEAK_WINDOW[1])
    leak = (float(-vdd * np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0])) if m.sum() > 1
            else 0.0)
    return ArcPoint(d, tr, e - leak * (window + 10e-12))


def input_cap(wave, arc: Arc, prefix: str, t_edge: float, vdd: float, ramp: float) -> float:
    """Charge the input source moves over its edge, over VDD (Miller coupling included)."""
    t = wave["time"]
    i = wave[f"i(v{prefix}{arc.pin})".lower()]
    m = (t >= t_edge - 5e-12) & (t <= t_edge + ramp + 20e-12)
    return abs(float(np.trapezoid(i[m], t[m]))) / vdd
