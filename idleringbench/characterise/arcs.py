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


def arc_conditions(cell) -> dict[Arc, list[Arc]]:
    """Every state in which each arc occurs.  For every (input, output, output edge): each
    reachable state (inputs and held outputs) in which flipping that input makes that output
    edge, as an Arc with the shortest set-up path to it, in the order a breadth-first walk from
    the start inputs meets them; keyed by the first (fewest flips).  A mutex's grant falls on its
    request's fall with the other request low, and with it high and waiting (the hand-over): the
    table must cover the slower (slowest)."""
    ins = list(cell.inputs)
    start = dict(cell.start_inputs())
    s0 = (start, cell.behaviour(start, None))
    seen = {(tuple(start.items()), tuple(s0[1].items()))}
    q = deque([(s0, ())])
    conds: dict[tuple, list[Arc]] = {}
    while q:
        (i, o), path = q.popleft()
        for p in ins:
            ni = dict(i)
            ni[p] ^= 1
            no = cell.behaviour(ni, o)
            for out in cell.outputs:
                if no[out] != o[out]:
                    conds.setdefault((p, out, bool(no[out])), []).append(start_by_ic(cell, Arc(
                        p, out, bool(ni[p]), bool(no[out]), path, tuple(i.items()),
                        tuple(o.items()), setup_flips(cell, path))))
            k = (tuple(ni.items()), tuple(no.items()))
            if k not in seen:
                seen.add(k)
                q.append(((ni, no), path + (p,)))
    out = {v[0]: v for v in conds.values()}
    return dict(sorted(out.items(), key=lambda kv: (kv[0].pin, kv[0].out, not kv[0].out_rise)))


def find_arcs(cell) -> list[Arc]:
    """For every (input, output, output edge) the shortest set-up path to a state where flipping
    that input makes that output edge; the first found (fewest flips) stands for the arc (its
    table covers every condition: arc_conditions, slowest)."""
    return list(arc_conditions(cell))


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
    save = ([f"{prefix}{arc.pin}".lower(), f"i(v{prefix}dd)", f"i(v{prefix}{arc.pin})".lower()]
            + [f"{prefix}{o}".lower() for o in cell.outputs])
    stop = t_edge + window(LOADS[-1], SLEWS[-1])
    return Bench(f"{cell.name} {arc.pin}->{arc.out}", lines, save, stop, {pex}), t_edge


BEFORE = 0.05e-9   # before the measured edge: where the held output is read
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


def slowest(points: list[ArcPoint]) -> ArcPoint:
    """One table point over the conditions an arc occurs in: the largest delay, the largest
    transition and the largest energy (measure_arc), each on its own (an STA tool reads each table
    alone, and none may be faster or cheaper than the arc in any state it occurs in); None only
    where no condition gives a value."""
    def worst(vals):
        vals = [v for v in vals if v is not None]
        return max(vals) if vals else None
    return ArcPoint(worst(p.delay for p in points), worst(p.transition for p in points),
                    max(p.energy for p in points))


def measure_arc(wave, arc: Arc, prefix: str, t_edge: float, vdd: float, window: float,
                load: float = 0.0) -> ArcPoint:
    """Delay, transition and energy of one arc.  The energy is what the supply delivers from
    just before the edge to the window's end, less VDD x the charge every output's load took
    from it by then (load x its rise), plus load x VDD^2 when the arc's own output rises: the
    arc's own energy per transition as if its output had settled (a slow output into a large
    load is a few % short of VDD at the window's end, and a full load x VDD^2 taken off would
    take energy the run never drew; another output's rise, a mutex's hand-over, belongs to that
    output's arc).  No quiet level is taken off: these cells leak under 0.1 nW (their
    cell_leakage_power), under 1e-3 fJ over a window, and a level read shortly after a set-up
    edge is that edge's settling, not leakage
    (docs/toolchain.md, 'ngspice: energy of an arc')."""
    t = wave["time"]
    vin = wave[f"{prefix}{arc.pin}".lower()]
    vout = wave[f"{prefix}{arc.out}".lower()]
    i = wave[f"i(v{prefix}dd)"]
    before = float(vout[min(np.searchsorted(t, t_edge - BEFORE), len(t) - 1)])
    if logic_level(before, vdd) != (0 if arc.out_rise else 1):
        raise ArcError(f"{arc.pin}->{arc.out}: output at {before:.3f} V before the edge; "
                       f"the held state {dict(arc.outs)} was not there")
    d = delay(t, vin, vout, vdd, arc.in_rise, arc.out_rise, after=t_edge - 1e-12)
    tr = transition(t, vout, vdd, arc.out_rise, after=t_edge - 1e-12)
    t0, t1 = t_edge - 10e-12, t_edge + window
    e = energy(t, i, vdd, t0, t1)
    for o, _ in arc.outs:
        v = wave[f"{prefix}{o}".lower()]
        e -= load * vdd * max(0.0, float(np.interp(t1, t, v) - np.interp(t0, t, v)))
    return ArcPoint(d, tr, e + (load * vdd * vdd if arc.out_rise else 0.0))


def input_cap(wave, arc: Arc, prefix: str, t_edge: float, vdd: float, ramp: float) -> float:
    """Charge the input source moves over its edge, over VDD (Miller coupling included)."""
    t = wave["time"]
    i = wave[f"i(v{prefix}{arc.pin})".lower()]
    m = (t >= t_edge - 5e-12) & (t <= t_edge + ramp + 20e-12)
    return abs(float(np.trapezoid(i[m], t[m]))) / vdd
