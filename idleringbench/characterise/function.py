"""Post-layout function: the extracted netlist follows the cell's behaviour model through a
sequence that takes every single-input transition from every reachable state (hold states, reset,
asymmetric edges, grant order included)."""
from __future__ import annotations

import itertools
import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from .measure import logic_level
from .spice import Bench

EDGE = 50e-12        # input edge time of the function bench
LOAD = 5e-15         # output load of the function bench (5 fF, about two inv_1 inputs)


def subckt_pins(spice: Path, cell: str) -> list[str]:
    text = spice.read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"no .subckt {cell} in {spice}")
    return [p for p in m.group(1).split() if "=" not in p]


def walk(cell) -> list[tuple[dict, dict]]:
    """(inputs, expected outputs) per step, from the cell's start inputs, covering every edge
    (state, single input flip) of the reachable state graph."""
    ins = list(cell.inputs)
    start_in = dict(cell.start_inputs())
    start_out = cell.behaviour(start_in, None)

    def key(i, o):
        return tuple(i[p] for p in ins), tuple(o[p] for p in cell.outputs)

    def step(i, o, p):
        ni = dict(i)
        ni[p] ^= 1
        return ni, cell.behaviour(ni, o)

    seen_edges = set()
    seq = [(start_in, start_out)]
    cur = (start_in, start_out)
    # all reachable states first
    states = {key(*cur): cur}
    q = deque([cur])
    while q:
        i, o = q.popleft()
        for p in ins:
            nxt = step(i, o, p)
            k = key(*nxt)
            if k not in states:
                states[k] = nxt
                q.append(nxt)
    all_edges = {(k, p) for k in states for p in ins}
    while len(seen_edges) < len(all_edges):
        i, o = cur
        free = [p for p in ins if (key(i, o), p) not in seen_edges]
        if free:
            p = free[0]
            seen_edges.add((key(i, o), p))
            cur = step(i, o, p)
            seq.append(cur)
            continue
        # shortest path to a state with an untaken edge
        prev = {key(i, o): None}
        q = deque([cur])
        target = None
        while q and target is None:
            si, so = q.popleft()
            for p in ins:
                nxt = step(si, so, p)
                k = key(*nxt)
                if k in prev:
                    continue
                prev[k] = (key(si, so), p, (si, so))
                if any((k, pp) not in seen_edges for pp in ins):
                    target = nxt
                    break
                q.append(nxt)
        if target is None:
            break
        path = []
        k = key(*target)
        while prev[k] is not None:
            pk, p, s = prev[k]
            path.append(p)
            k = pk
        for p in reversed(path):
            i, o = cur
            seen_edges.add((key(i, o), p))
            cur = step(i, o, p)
            seq.append(cur)
    return seq


def dc_states(cell) -> list[dict]:
    """The input vectors whose outputs the inputs alone determine (behaviour without history):
    the states whose DC operating point is unique, where leakage is taken."""
    out = []
    for vec in itertools.product((0, 1), repeat=len(cell.inputs)):
        ins = dict(zip(cell.inputs, vec))
        try:
            cell.behaviour(ins, None)
        except ValueError:
            continue
        out.append(ins)
    return out


def input_param(prefix: str, pin: str) -> str:
    """The session parameter holding a function bench's input at t = 0 (the start value for the
    transient, a DC state's value for the leakage operating points)."""
    return f"in_{prefix}{pin}".lower()


def function_bench(cell, pex: Path, prefix: str, period: float, vdd: float,
                   park: str | None = None):
    """The walk as PWL inputs, one step per period.  `park`: a session parameter scaling every
    source time (1 runs the bench; a large value holds it in its start state), so that one
    netlist serves runs that exercise different benches (see arcs.arc_bench).  With `park`, each
    input's value at t = 0 is the session parameter input_param(prefix, pin), which the session
    sets to the start value before the transient (start_params)."""
    seq = walk(cell)
    k_ = f"*{park}" if park else ""
    pins = subckt_pins(pex, cell.name)
    lines = [f"V{prefix}dd {prefix}vdd 0 {vdd}"]
    for p in cell.inputs:
        pts = []
        for k, (i, _) in enumerate(seq):
            v = vdd * i[p]
            if park and k == 0:
                pts.append(f"0 '{input_param(prefix, p)}'")
                pts.append(f"'{period:.4e}{k_}' {v}")
                continue
            t = k * period
            t0, t1 = t + (EDGE if k else 0), (k + 1) * period
            pts.append((f"'{t0:.4e}{k_}'" if park else f"{t0:.4e}") + f" {v}")
            pts.append((f"'{t1:.4e}{k_}'" if park else f"{t1:.4e}") + f" {v}")
        lines.append(f"V{prefix}{p} {prefix}{p} 0 PWL({' '.join(pts)})")
    conn = []
    for pin in pins:
        if pin in ("VPWR", "VPB"):
            conn.append(f"{prefix}vdd")
        elif pin in ("VGND", "VNB"):
            conn.append("0")
        else:
            conn.append(f"{prefix}{pin}")
    lines.append(f"X{prefix}dut {' '.join(conn)} {cell.name}")
    for o in cell.outputs:
        lines.append(f"C{prefix}{o} {prefix}{o} 0 {LOAD}")
    save = [f"{prefix}{p}".lower() for p in list(cell.inputs) + list(cell.outputs)]
    save.append(f"i(v{prefix}dd)")
    bench = Bench(f"{cell.name} function", lines, save, stop=len(seq) * period, subckts={pex})
    return bench, seq


def check_function(cell, seq, wave, prefix: str, period: float, vdd: float) -> list[str]:
    """Sample each output at the end of each step; any wrong or intermediate level is an error."""
    t = wave["time"]
    errors = []
    for k, (i, expect) in enumerate(seq):
        ts = (k + 1) * period - 0.02 * period
        idx = min(int((t < ts).sum()), len(t) - 1)
        for o in cell.outputs:
            got = logic_level(float(wave[f"{prefix}{o}".lower()][idx]), vdd)
            if got != expect[o]:
                errors.append(f"step {k} inputs {i}: {o} = {got}, expected {expect[o]}")
    return errors


def start_params(cell, prefix: str, vdd: float, inputs: dict | None = None) -> dict:
    """input_param values putting a parked function bench's inputs at `inputs` (default: the
    start inputs) at t = 0."""
    inputs = inputs or cell.start_inputs()
    return {input_param(prefix, p): vdd * inputs[p] for p in cell.inputs}


# Options of the leakage operating points.  ngspice's default gmin (1e-12 S across every
# junction and channel) carries more current at 1.8 V than a cell's devices leak (2-5x for these
# cells: docs/toolchain.md, 'ngspice: gmin and leakage'); 1e-15 S is small enough that halving it
# moves no cell's leakage by 1 % (tests/test_referee.py), and abstol at the same scale lets the
# solution converge on picoampere currents.
LEAK_OPTIONS = {"gmin": 1e-15, "abstol": 1e-15}


def leakage(ops: list[dict], prefix: str, vdd: float) -> float:
    """Static power: the mean supply current over DC operating points (run with LEAK_OPTIONS),
    one per state in dc_states (a transient's quiet end is no measure: its capacitor currents
    ring under the trapezoidal rule at +-2 uA, and floating stack nodes still settle nanoseconds
    after an edge)."""
    vals = [-vdd * float(w[f"i(v{prefix}dd)"][0]) for w in ops]
    return sum(vals) / len(vals)
