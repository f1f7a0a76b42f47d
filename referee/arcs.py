"""Timing arcs of a Liberty file re-simulated on the extracted netlist by the referee's own benches.

For each arc (input, output, output edge) every state it occurs in (function.conditions) is
reached by fast set-up edges SLOT apart, from the last state on its path that the inputs alone
set (the operating point finds it), and then the input makes one linear edge whose transition
between the header's slew thresholds is the table's input slew, into the table's load on every
output.  ngspice's `meas` takes the delay between the header's input and output thresholds and
the output's transition between its slew thresholds (divided by slew_derate_from_library).  A
table must equal the slowest state's figure (an STA tool reads it for every state), within
TOLERANCE."""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

from .function import Condition, Function, conditions
from .liberty import Cell, Library
from .spice import GROUND, POWER, kit_models, read_subckt, run

SLOT = 8e-9          # s between set-up edges: tog_1's Y0 rising into 68 fF at ss (10-90 % 3.2 ns,
# 50 % 2.0 ns after its edge) is within 1 % of VDD about 7.7 ns after it
FAST = 20e-12        # s, set-up edges
SETTLE = 5e-9        # s simulated after the measured edge's ramp
TMAX = 5e-12         # s, the largest time step
TOLERANCE = 0.10     # a table value within 10 % of the slowest state's
TABLES = {("cell_rise", True): "delay", ("cell_fall", False): "delay",
          ("rise_transition", True): "transition", ("fall_transition", False): "transition"}


@dataclass
class Measured:
    condition: Condition
    slew: float
    load: float
    delay: float | None
    transition: float | None
    before: float | None     # the output's level just before the edge, V
    energy: float | None = None   # J from VPWR/VPB from just before the edge to the run's end,
    # less VDD x the charge each output's load took by the end (load x its rise): the arc's
    # internal energy, whether or not a slow output has quite reached VDD when the run ends.  No
    # quiet level is taken off: the cells leak under 0.1 nW (under 1e-3 fJ over a run's end),
    # and a level read before the edge holds what is left of a set-up edge's settling
    charge: float | None = None   # C the switching input's source moves over its ramp


def start_of(f: Function, cond: Condition) -> tuple[tuple, tuple]:
    """(inputs at t = 0, the flips after them): the last state on the condition's path that its
    inputs alone set, and the flips from there."""
    ins, _ = f.start()
    vecs = [ins]
    for p in cond.path:
        k = f.inputs.index(p)
        vecs.append(tuple(v ^ (j == k) for j, v in enumerate(vecs[-1])))
    for j in range(len(vecs) - 1, -1, -1):
        ends = {f.next(vecs[j], s) for s in itertools.product((0, 1), repeat=len(f.states))}
        ends.discard(None)
        if len(ends) == 1:
            return vecs[j], cond.path[j:]
    raise ValueError(f"{cond}: no state on the path that the inputs set")


def simulate(lib: Library, cell: Cell, pex: Path, points: list[tuple[float, float]],
             folder: Path) -> list[Measured]:
    """Every condition of every arc of the cell at each (slew, load) point, in one deck."""
    ports, _ = read_subckt(pex, cell.name)
    f = Function(cell)
    th = lib.thresholds
    vdd = lib.voltage
    lo, hi = th["slew_lower_threshold_pct_rise"] / 100, th["slew_upper_threshold_pct_rise"] / 100
    conds = [c for cs in conditions(cell).values() for c in cs]
    flips = {c: start_of(f, c) for c in conds}
    n_setup = max(len(fl) for _, fl in flips.values())
    t_edge = 0.5e-9 + n_setup * SLOT
    ramp_max = max(s for s, _ in points) / (hi - lo)
    stop = t_edge + ramp_max + SETTLE
    deck = [f"* referee: {cell.name} arcs, {lib.process} {lib.temperature} C {vdd} V",
            f'.lib "{kit_models()}" {lib.process}', f'.include "{pex}"',
            f".temp {lib.temperature}"]
    meas, jobs = [], []
    for (c, (v0, fl)), (slew, load) in itertools.product(flips.items(), points):
        k = len(jobs)
        pre = f"a{k}_"
        ramp = slew / (hi - lo)       # a linear ramp crosses the slew thresholds in this share
        first = t_edge - len(fl) * SLOT
        for pin, v in zip(f.inputs, v0):
            pts = [f"0 {vdd * v}"]
            for j, fp in enumerate(fl):
                if fp == pin:
                    t = first + j * SLOT
                    pts += [f"{t:.6e} {vdd * v}", f"{t + FAST:.6e} {vdd * (1 - v)}"]
                    v ^= 1
            if pin == c.pin:
                pts += [f"{t_edge:.6e} {vdd * v}", f"{t_edge + ramp:.6e} {vdd * (1 - v)}"]
            deck.append(f"V{pre}{pin} {pre}{pin} 0 PWL({' '.join(pts)})")
        deck.append(f"V{pre}p {pre}vp 0 {vdd}")
        conn = [f"{pre}vp" if q in POWER else "0" if q in GROUND else f"{pre}{q}" for q in ports]
        deck.append(f"X{pre}c {' '.join(conn)} {cell.name}")
        deck += [f"C{pre}{o} {pre}{o} 0 {load}" for o in cell.outputs]
        i_dir = "rise" if c.in_rise else "fall"
        o_dir = "rise" if c.out_rise else "fall"
        i_th = th[f"input_threshold_pct_{i_dir}"] / 100 * vdd
        o_th = th[f"output_threshold_pct_{o_dir}"] / 100 * vdd
        s_lo = th[f"slew_lower_threshold_pct_{o_dir}"] / 100 * vdd
        s_hi = th[f"slew_upper_threshold_pct_{o_dir}"] / 100 * vdd
        td = t_edge - 1e-12
        out = f"v({pre}{c.out})"
        first_t, second_t = (s_lo, s_hi) if c.out_rise else (s_hi, s_lo)
        t0, t1 = t_edge - 10e-12, stop - 1e-12
        meas += [f"meas tran e{k} integ i(V{pre}p) from={t0} to={t1}",
                 f"meas tran c{k} integ i(V{pre}{c.pin}) from={t_edge - 5e-12} "
                 f"to={t_edge + ramp + 20e-12}"]
        meas += [f"meas tran d{k} trig v({pre}{c.pin}) val={i_th} {i_dir}=1 td={td} "
                 f"targ {out} val={o_th} {o_dir}=1 td={td}",
                 f"meas tran t{k} trig {out} val={first_t} {o_dir}=1 td={td} "
                 f"targ {out} val={second_t} {o_dir}=1 td={td}",
                 f"meas tran b{k} find {out} at={t_edge - 10e-12}"]
        meas += [f"meas tran {x}{k}_{j} find v({pre}{o}) at={at}"
                 for j, o in enumerate(cell.outputs) for x, at in (("u", t0), ("w", t1))]
        jobs.append((c, slew, load, t1 - t0))
    deck += [".control", "set num_threads=1", f"tran {TMAX / 5} {stop} 0 {TMAX}", *meas,
             ".endc", ".end"]
    got, _ = run(deck, folder, f"arcs_{cell.name}_{lib.process}")
    derate = th.get("slew_derate_from_library", 1.0)
    out = []
    for k, (c, slew, load, _) in enumerate(jobs):
        d, t, b, e, ch = (got.get(f"{x}{k}", [None])[0] for x in "dtbec")
        ends = [(got.get(f"u{k}_{j}", [None])[0], got.get(f"w{k}_{j}", [None])[0])
                for j in range(len(cell.outputs))]
        energy = None
        if e is not None and all(None not in uw for uw in ends):
            energy = -vdd * e - sum(load * vdd * max(0.0, w - u) for u, w in ends)
        out.append(Measured(c, slew, load, d, None if t is None else t * derate, b, energy,
                            None if ch is None else abs(ch)))
    return out


def judge(lib: Library, cell: Cell, measured: list[Measured]) -> list[str]:
    """One line per fault: a condition whose output was not at its level before the edge or made
    no edge, an arc the Liberty has no table for or a table no arc of the function has, a table
    value off the slowest state's by more than TOLERANCE."""
    bad = []
    vdd = lib.voltage
    worst: dict = {}
    for m in measured:
        c = m.condition
        where = f"{cell.name} {c.pin}->{c.out} {'rise' if c.out_rise else 'fall'} in " \
                f"{dict(zip(cell.inputs, c.inputs))}"
        if m.before is None or (m.before > vdd / 2) == c.out_rise:
            bad.append(f"{where}: output at {m.before} V before the edge")
            continue
        for kind in ("delay", "transition"):
            v = getattr(m, kind)
            if v is None:
                bad.append(f"{where}: no {kind} at slew {m.slew:.4g} load {m.load:.4g}")
                continue
            key = (c.out, c.pin, c.out_rise, kind, m.slew, m.load)
            worst[key] = max(worst.get(key, v), v)
    arcs = {(c.out, c.pin, c.out_rise) for c in (m.condition for m in measured)}
    want = {(o, p, name) for o, p, rise in arcs for (name, r) in TABLES if r == rise}
    have = {(o, p, name) for (o, p), e in cell.timing.items() for (name, _) in TABLES
            if name in e}
    for o, p, name in sorted(have - want):
        bad.append(f"{cell.name} {p}->{o}: a {name} table, and no such arc in the function")
    for o, p, name in sorted(want - have):
        bad.append(f"{cell.name} {p}->{o}: no {name} table")
    for (o, p, rise, kind, slew, load), ref in sorted(worst.items()):
        entry = cell.timing.get((o, p), {})
        for (name, r), k in TABLES.items():
            if r != rise or k != kind or name not in entry:
                continue    # a missing table is reported above
            try:
                v = entry[name].at(slew, load)
            except ValueError as e:
                bad.append(f"{cell.name} {p}->{o} {name}: {e}")
                continue
            if not abs(v - ref) <= TOLERANCE * ref:
                bad.append(f"{cell.name} {p}->{o} {name} at slew {slew * 1e9:.4f} ns, load "
                           f"{load * 1e12:.4f} pF: {v * 1e9:.4f} ns, slowest state "
                           f"{ref * 1e9:.4f} ns ({v / ref:.3f}x)")
    return bad


POWER_TABLES = {True: "rise_power", False: "fall_power"}


def judge_power(lib: Library, cell: Cell, measured: list[Measured]) -> list[str]:
    """One line per internal_power table point off the most energetic state of its arc by more
    than TOLERANCE, and per arc without its table."""
    bad, worst = [], {}
    for m in measured:
        c = m.condition
        if m.energy is None:
            bad.append(f"{cell.name} {c.pin}->{c.out}: no energy at slew {m.slew:.4g}")
            continue
        key = (c.out, c.pin, c.out_rise, m.slew, m.load)
        worst[key] = max(worst.get(key, m.energy), m.energy)
    for (o, p, rise, slew, load), ref in sorted(worst.items()):
        name = POWER_TABLES[rise]
        t = cell.power.get((o, p), {}).get(name)
        if t is None:
            bad.append(f"{cell.name} {p}->{o}: no {name} table")
            continue
        v = t.at(slew, load)
        if not abs(v - ref) <= TOLERANCE * abs(ref):
            bad.append(f"{cell.name} {p}->{o} {name} at slew {slew * 1e9:.4f} ns, load "
                       f"{load * 1e12:.4f} pF: {v * 1e15:.3f} fJ, most energetic state "
                       f"{ref * 1e15:.3f} fJ")
    return sorted(set(bad))


def judge_pin_caps(lib: Library, cell: Cell, measured: list[Measured], slew: float,
                   load: float) -> list[str]:
    """One line per input pin whose capacitance is off by more than TOLERANCE from the largest
    charge over VDD that its source moves over an edge (any state, either edge) at this point,
    or that has none."""
    bad, worst = [], {}
    for m in measured:
        if (m.slew, m.load) == (slew, load) and m.charge is not None:
            p = m.condition.pin
            worst[p] = max(worst.get(p, 0.0), m.charge / lib.voltage)
    for p in cell.inputs:
        v, ref = cell.pin_cap.get(p), worst.get(p)
        if v is None or ref is None:
            bad.append(f"{cell.name} {p}: capacitance {v}, simulated {ref}")
        elif not abs(v - ref) <= TOLERANCE * ref:
            bad.append(f"{cell.name} {p}: capacitance {v * 1e15:.3f} fF, simulated "
                       f"{ref * 1e15:.3f} fF")
    return bad
