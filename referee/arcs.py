"""Timing arcs of a Liberty file re-simulated on the extracted netlist by the referee's own benches.

For each arc (input, output, output edge) every state it occurs in (function.conditions) is
reached by fast set-up edges from the last state on its path that the inputs alone set (the
operating point finds it), and then the input makes one linear edge whose transition between
the header's slew thresholds is the table's input slew, into the table's load on every output.
ngspice's `meas` takes the delay between the header's input and output thresholds and the
output's transition between its slew thresholds (divided by slew_derate_from_library).  A table
must equal the slowest state's figure (an STA tool reads it for every state), within TOLERANCE,
at every point of its grid: an STA tool reads every point.

One deck a cell, its models loaded once, an instance per state; a transient per (slew, load) point,
the point's ramps and loads set by `alter` (the circuit is read once). A set-up edge that moves an
output waits for it to settle into the point's load, and the run goes on after the measured edge as
long as its load needs (both grow with the load, so a small load's run is short); the benches check
themselves: every output within SETTLED of a rail just before the measured edge and at the run's
end, or the point is reported unsettled (docs/toolchain.md, 'ngspice: the referee's
windows')."""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

from .function import Condition, Function, conditions
from .liberty import Cell, Library, Table
from .spice import GROUND, POWER, kit_models, read_subckt, run

FAST = 20e-12        # s, set-up edges
T_FIRST = 0.3e-9     # s, the earliest set-up edge
QUIET_SLOT = 2e-9    # s after a set-up edge that moves no output: internal nodes settle (its
# supply current is then under 30 nA, a tail of under 0.4 % of the smallest arc energy)
MOVING_SLOT = (1.2e-9, 90e-12 / 1e-15)   # s + s/F x load after a set-up edge that moves an
# output: tog_1's Y0 into 68 fF at ss is then within 3 mV of its rail
SETTLE = (1.5e-9, 100e-12 / 1e-15)       # s + s/F x load simulated after the measured ramp
SETTLED = 0.01       # every output within this share of VDD of a rail before the edge and at the end
TMAX = 5e-12         # s, the largest time step
TOLERANCE = 0.10     # a table value within 10 % of the slowest state's
TABLES = {("cell_rise", True): "delay", ("cell_fall", False): "delay",
          ("rise_transition", True): "transition", ("fall_transition", False): "transition"}


def slot_after(load: float, moves: bool) -> float:
    """Time a set-up edge is given before the next edge, at a load."""
    return MOVING_SLOT[0] + MOVING_SLOT[1] * load if moves else QUIET_SLOT


def settle_after(load: float) -> float:
    return SETTLE[0] + SETTLE[1] * load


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
    off_rail: float | None = None  # V: the farthest any output is from its nearer rail, just
    # before the edge or at the run's end (None: not read)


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


def moves(f: Function, v0: tuple, flips: tuple) -> list[bool]:
    """For each flip from the inputs v0 (whose state they alone set): whether it moves an
    output."""
    (state,) = {f.next(v0, s) for s in itertools.product((0, 1), repeat=len(f.states))} - {None}
    ins, out = list(v0), []
    for p in flips:
        ins[f.inputs.index(p)] ^= 1
        new = f.next(tuple(ins), state)
        out.append(f.outputs(new) != f.outputs(state))
        state = new
    return out


def simulate(lib: Library, cell: Cell, pex: Path, points: list[tuple[float, float]],
             folder: Path) -> list[Measured]:
    """Every condition of every arc of the cell at each (slew, load) point: one deck, an instance
    per condition, a transient per point."""
    ports, _ = read_subckt(pex, cell.name)
    f = Function(cell)
    th = lib.thresholds
    vdd = lib.voltage
    lo, hi = th["slew_lower_threshold_pct_rise"] / 100, th["slew_upper_threshold_pct_rise"] / 100
    conds = [c for cs in conditions(cell).values() for c in cs]
    plans = {c: start_of(f, c) for c in conds}
    # set-up edges of each kind before the measured edge, the most any condition needs: every
    # instance makes its measured edge at one time (`te`), so they share the simulator's steps
    kinds = {c: moves(f, *plans[c]) for c in conds}
    n_quiet = max(m.count(False) for m in kinds.values())
    n_moving = max(m.count(True) for m in kinds.values())
    deck = [f"* referee: {cell.name} arcs, {lib.process} {lib.temperature} C {vdd} V",
            f'.lib "{kit_models()}" {lib.process}', f'.include "{pex}"',
            f".temp {lib.temperature}"]

    def pwl(c, te, ramp, sm):
        """{input pin: PWL word list} of a condition's instance at one point: its set-up flips
        counted back from the measured edge at te (a moving one's slot sm), then the edge."""
        v0, fl = plans[c]
        at, q, m = {}, 0, 0     # each flip's time, counted back from the measured edge
        for j in range(len(fl) - 1, -1, -1):
            q, m = q + (not kinds[c][j]), m + kinds[c][j]
            at[j] = te - q * QUIET_SLOT - m * sm
        out = {}
        for pin, v in zip(f.inputs, v0):
            pts = [0.0, vdd * v]
            for j, fp in enumerate(fl):
                if fp == pin:
                    pts += [at[j], vdd * v, at[j] + FAST, vdd * (1 - v)]
                    v ^= 1
            if pin == c.pin:
                pts += [te, vdd * v, te + ramp, vdd * (1 - v)]
            out[pin] = " ".join(f"{x:.9e}" for x in pts)
        return out

    def point(slew, load):
        ramp = slew / (hi - lo)       # a linear ramp crosses the slew thresholds in this share
        te = T_FIRST + n_quiet * QUIET_SLOT + n_moving * slot_after(load, True)
        return te, ramp, slot_after(load, True), te + ramp + settle_after(load)

    te0, ramp0, sm0, _ = point(*points[0])
    for k, c in enumerate(conds):
        pre = f"a{k}_"
        for pin, words in pwl(c, te0, ramp0, sm0).items():
            deck.append(f"V{pre}{pin} {pre}{pin} 0 PWL({words})")
        deck.append(f"V{pre}p {pre}vp 0 {vdd}")
        conn = [f"{pre}vp" if p in POWER else "0" if p in GROUND else f"{pre}{p}" for p in ports]
        deck.append(f"X{pre}c {' '.join(conn)} {cell.name}")
        deck += [f"C{pre}{o} {pre}{o} 0 {points[0][1]:.9e}" for o in cell.outputs]
    ctl, jobs = [".control", "set num_threads=1"], []
    for r, (slew, load) in enumerate(points):
        # each point's ramps and loads set by `alter` (no `reset`: re-reading the circuit would
        # cost more than a short run), every source and load of every instance set afresh
        te, ramp, sm, stop = point(slew, load)
        for k, c in enumerate(conds):
            pre = f"a{k}_"
            ctl += [f"alter @v{pre}{pin}[pwl] = [ {words} ]".lower()
                    for pin, words in pwl(c, te, ramp, sm).items()]
            ctl += [f"alter c{pre}{o} = {load:.9e}".lower() for o in cell.outputs]
        ctl.append(f"tran {TMAX / 5} {stop:.6e} 0 {TMAX}")
        for k, c in enumerate(conds):
            pre, n = f"a{k}_", f"{k}_{r}"
            i_dir = "rise" if c.in_rise else "fall"
            o_dir = "rise" if c.out_rise else "fall"
            i_th = th[f"input_threshold_pct_{i_dir}"] / 100 * vdd
            o_th = th[f"output_threshold_pct_{o_dir}"] / 100 * vdd
            s_lo = th[f"slew_lower_threshold_pct_{o_dir}"] / 100 * vdd
            s_hi = th[f"slew_upper_threshold_pct_{o_dir}"] / 100 * vdd
            td = te - 1e-12
            out = f"v({pre}{c.out})"
            first_t, second_t = (s_lo, s_hi) if c.out_rise else (s_hi, s_lo)
            t0, t1 = te - 10e-12, stop - 1e-12
            ctl += [f"meas tran e{n} integ i(V{pre}p) from={t0:.6e} to={t1:.6e}",
                    f"meas tran c{n} integ i(V{pre}{c.pin}) from={te - 5e-12:.6e} "
                    f"to={te + ramp + 20e-12:.6e}",
                    f"meas tran d{n} trig v({pre}{c.pin}) val={i_th} {i_dir}=1 td={td:.6e} "
                    f"targ {out} val={o_th} {o_dir}=1 td={td:.6e}",
                    f"meas tran t{n} trig {out} val={first_t} {o_dir}=1 td={td:.6e} "
                    f"targ {out} val={second_t} {o_dir}=1 td={td:.6e}",
                    f"meas tran b{n} find {out} at={t0:.6e}"]
            ctl += [f"meas tran {x}{n}_{j} find v({pre}{o}) at={when:.6e}"
                    for j, o in enumerate(cell.outputs) for x, when in (("u", t0), ("w", t1))]
            jobs.append((c, slew, load, n))
    deck += ctl + [".endc", ".end"]
    got, _ = run(deck, folder, f"arcs_{cell.name}_{lib.process}")
    derate = th.get("slew_derate_from_library", 1.0)
    out = []
    for c, slew, load, n in jobs:
        d, t, b, e, ch = (got.get(f"{x}{n}", [None])[0] for x in "dtbec")
        ends = [(got.get(f"u{n}_{j}", [None])[0], got.get(f"w{n}_{j}", [None])[0])
                for j in range(len(cell.outputs))]
        energy = off = None
        if all(None not in uw for uw in ends):
            off = max(min(abs(v), abs(vdd - v)) for uw in ends for v in uw)
            if e is not None:
                energy = -vdd * e - sum(load * vdd * max(0.0, w - u) for u, w in ends)
        out.append(Measured(c, slew, load, d, None if t is None else t * derate, b, energy,
                            None if ch is None else abs(ch), off))
    return out


def grid(lib: Library) -> list[tuple[float, float]]:
    """Every (slew, load) point of every timing and internal_power table of the file, sorted:
    the points an STA tool reads, so the points the referee simulates."""
    tables = [t for c in lib.cells.values() for e in c.timing.values()
              for n, t in e.items() if n != "timing_sense"]
    tables += [t for c in lib.cells.values() for e in c.power.values() for t in e.values()]
    return sorted({(s, l) for t in tables for s in t.index_1 for l in t.index_2})


def key(slew: float, load: float) -> tuple[int, int]:
    """A grid point in the file's resolution (1 fs, 1 aF), to match simulations to tables."""
    return round(slew / 1e-15), round(load / 1e-18)


def grid_of(cell: Cell, out: str, pin: str, name: str, table: Table, sims: dict):
    """(where, the table's value, the simulated figure or None) at every point of its grid."""
    for i, slew in enumerate(table.index_1):
        for j, load in enumerate(table.index_2):
            yield (f"{cell.name} {pin}->{out} {name} at slew {slew * 1e9:.4f} ns, load "
                   f"{load * 1e12:.4f} pF", table.values[i][j], sims.get(key(slew, load)))


def unsettled(lib: Library, cell: Cell, measured: list[Measured]) -> list[str]:
    """One line per run in which an output was more than SETTLED x VDD off its rails just
    before the edge or at the end (a set-up slot or the run too short for its load)."""
    bad = []
    for m in measured:
        if m.off_rail is None or not m.off_rail <= SETTLED * lib.voltage:
            c = m.condition
            bad.append(f"{cell.name} {c.pin}->{c.out} in {dict(zip(cell.inputs, c.inputs))} at "
                       f"slew {m.slew:.4g} load {m.load:.4g}: an output {m.off_rail} V off its "
                       f"rail before the edge or at the end")
    return bad


def judge(lib: Library, cell: Cell, measured: list[Measured]) -> list[str]:
    """One line per fault: a run not settled; a condition whose output was not at its level
    before the edge or made no edge; an arc the Liberty has no table for or a table no arc of
    the function has; a point of a table's grid that no run simulated, or whose value is off
    the slowest state's by more than TOLERANCE."""
    bad = unsettled(lib, cell, measured)
    vdd = lib.voltage
    worst: dict = {}    # (output, pin, rise, kind) -> {grid point: slowest state's figure}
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
            pts = worst.setdefault((c.out, c.pin, c.out_rise, kind), {})
            k = key(m.slew, m.load)
            pts[k] = max(pts.get(k, v), v)
    arcs = {(c.out, c.pin, c.out_rise) for c in (m.condition for m in measured)}
    want = {(o, p, name) for o, p, rise in arcs for (name, r) in TABLES if r == rise}
    have = {(o, p, name) for (o, p), e in cell.timing.items() for (name, _) in TABLES
            if name in e}
    for o, p, name in sorted(have - want):
        bad.append(f"{cell.name} {p}->{o}: a {name} table, and no such arc in the function")
    for o, p, name in sorted(want - have):
        bad.append(f"{cell.name} {p}->{o}: no {name} table")
    for (o, p, name) in sorted(have & want):
        rise = next(r for (n, r) in TABLES if n == name)
        sims = worst.get((o, p, rise, TABLES[(name, rise)]), {})
        for at, v, ref in grid_of(cell, o, p, name, cell.timing[(o, p)][name], sims):
            if ref is None:
                bad.append(f"{at}: no simulation")
            elif not abs(v - ref) <= TOLERANCE * ref:
                bad.append(f"{at}: {v * 1e9:.4f} ns, slowest state {ref * 1e9:.4f} ns "
                           f"({v / ref:.3f}x)")
    return bad


POWER_TABLES = {True: "rise_power", False: "fall_power"}


def judge_power(lib: Library, cell: Cell, measured: list[Measured]) -> list[str]:
    """One line per run not settled, per arc without its internal_power table, and per point of
    its grid that no run simulated or whose value is off the most energetic state of the arc by
    more than TOLERANCE."""
    bad, worst = unsettled(lib, cell, measured), {}
    for m in measured:
        c = m.condition
        if m.energy is None:
            bad.append(f"{cell.name} {c.pin}->{c.out}: no energy at slew {m.slew:.4g}")
            continue
        pts = worst.setdefault((c.out, c.pin, c.out_rise), {})
        k = key(m.slew, m.load)
        pts[k] = max(pts.get(k, m.energy), m.energy)
    for (o, p, rise), sims in sorted(worst.items()):
        name = POWER_TABLES[rise]
        t = cell.power.get((o, p), {}).get(name)
        if t is None:
            bad.append(f"{cell.name} {p}->{o}: no {name} table")
            continue
        for at, v, ref in grid_of(cell, o, p, name, t, sims):
            if ref is None:
                bad.append(f"{at}: no simulation")
            elif not abs(v - ref) <= TOLERANCE * abs(ref):
                bad.append(f"{at}: {v * 1e15:.3f} fJ, most energetic state {ref * 1e15:.3f} fJ")
    return sorted(set(bad))


def judge_pin_caps(lib: Library, cell: Cell, measured: list[Measured], slew: float,
                   load: float) -> list[str]:
    """One line per input pin whose capacitance is off by more than TOLERANCE from the largest
    charge over VDD that its source moves over an edge (any state, either edge) at this point,
    or that has none."""
    bad, worst = [], {}
    for m in measured:
        if key(m.slew, m.load) == key(slew, load) and m.charge is not None:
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
