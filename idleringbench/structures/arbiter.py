"""N-way arbiter tree of two-way 4-phase arbiter nodes built from the library's mutex.

Protocol (4-phase, return to zero, on every channel): a channel is a request r and a grant g;
r+ g+ r- g- in that order, the requester raising and dropping r, the arbiter raising and dropping
g.  A node has two channels below (r1, g1), (r2, g2) and one above (r, g).

Node (every gate a library cell or a referenced kit cell):
    a1 = r1 . !g2        kit and2b_1 (A_N = g2, B = r1): side 1 may enter the mutex only while
    a2 = r2 . !g1        the other side's grant is low
    m1, m2 = mutex(a1, a2)       mutex2_1 or mutex2_2 (R1 = a1, R2 = a2, G1 = m1, G2 = m2)
    r  = m1 + m2         kit or2_1: request to the level above
    g1 = C(m1, g)        c2_1 (A = m1, B = g, the late input)
    g2 = C(m2, g)
The root's channel above is closed by a kit buf_1 (g = r): the resource grants what is asked.

Why it is correct (side 1 shown; side 2 mirrors it):
- Exclusion: m1 and m2 are never high together past the mutex's filter, and gi rises only with mi,
  so g1 and g2 can only overlap if a grant is still high after its mi fell.  g1 falls only once
  both m1 and g are low, and while g1 is high a2 = 0 holds the mutex's other input low, so m2
  cannot rise until g1 has fallen.  The one timing assumption of the node: a2 falls (one
  and2b_1 after g1 rises) before m1 can fall, which takes the requester seeing g1 and dropping
  r1, then an and2b_1 and the mutex: one gate against a gate, a mutex and the requester.  Over
  the tree, a child's grant needs its parent's grant, so two leaf grants high together would
  need two grants high together at the node where their paths meet.
- No grant before the parent's: g1 = C(m1, g) rises only once g is high, and falls only once g
  is low (the C-element holds while m1 is low and g high), so a leaf's grant returning to zero
  means the release has reached the root and come back: the tree returns to zero as a whole.
- Return to zero of the channel above: r1- -> a1- -> m1- -> r- (m2 is held low by a2 = 0 while
  g1 is high) -> g- -> g1- (both C inputs low) -> a2 may rise -> m2+ -> r+ again.  So r makes one
  full 4-phase cycle per grant below and never glitches: m2 rises only after g1 fell, which is
  after g fell, which is after r fell.
- The mutex never sees a request withdrawn while it may be metastable: a2 falls only when g1
  rises, which is after m1 resolved and the parent granted; r1 falls only after g1 rose.
- Liveness: the root's resource always grants; a node passes its mutex on as soon as the holder's
  grant has returned to zero, and the mutex resolves (in a time that grows only as the log of
  the requests' closeness).  So every request is granted once the requests ahead of it at each
  node on its path are served, and each of those is bounded (below).
- Fairness: a waiting side's a rises one and2b_1 delay after the other side's grant falls; the
  side just served can re-enter only after its requester has seen its grant fall and raised r
  again, and then through an and2b_1 of its own.  So the waiting side enters the mutex first and
  contending sides alternate: under full contention every leaf is granted once in every N
  consecutive grants, and no leaf is granted twice while another waits (assumption: a requester
  answers a falling grant more slowly than the difference of and2b_1's A_N and B paths; above
  the leaves the re-request also passes a C-element, an and2b_1, the mutex and the or2_1).
- Why not gi = C(mi, g) on the raw requests (a1 = r1): when r1 falls while r2 waits, the mutex
  hands m2 over at once, r = m1 + m2 stays high, g stays high, g1 holds high in its C-element
  and g2 = C(m2, g) rises: a double grant (tests/test_structures_arbiter.py runs that node, as a patch on a copy
  of the tree's netlist, and the exclusion check catches it).

Requesters (leaves): kit o21ba_1, r = (en + r) . !g: raises r while enabled and not granted, drops
it on the grant, and never withdraws an ungranted request (en falling only stops the next one).
It starts at r = 0 by .ic (the gate is bistable while en and g are low).
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cells as library
from ..characterise.measure import crossing, crossings, delay
from ..characterise.models import corner
from ..characterise.spice import Bench, Bisect, Run, off_grid_stop, run_session
from .netlist import Netlist, StructureError
from .report import cell_digests, cells_line, figure, save_plot, write_atomic

MUTEXES = ("mutex2_1", "mutex2_2")     # the library's; the first is the default
CELEM = "c2_1"
GATE = "and2b_1"         # kit: X = !A_N . B
OR = "or2_1"             # kit
RESOURCE = "buf_1"       # kit: closes the root's channel (g = r)
CLIENT = "o21ba_1"       # kit: X = (A1 + A2) . !B1_N
EDGE = 50e-12            # enable edges, 10-90 %
MAX_WAYS = 16


def check_ways(ways: int):
    if ways < 2 or ways & (ways - 1):
        raise StructureError(f"--ways must be a power of two >= 2 (a balanced tree of two-way "
                             f"nodes); got {ways}")
    if ways > MAX_WAYS:
        raise StructureError(f"--ways at most {MAX_WAYS} (simulated time grows with N x depth); "
                             f"got {ways}")


def check_mutex(cell: str):
    """A library mutex (unknown names raise the library's UnknownCell)."""
    if not getattr(library.get(cell), "filter_outputs", None):
        raise StructureError(f"{cell} is not a mutex (the nodes need R1, R2 -> G1, G2)")


# ---- tree shapes: a leaf is its index, a node a pair (side 1, side 2) ----------------------

def balanced(leaves):
    leaves = list(leaves)
    if len(leaves) == 1:
        return leaves[0]
    h = len(leaves) // 2
    return (balanced(leaves[:h]), balanced(leaves[h:]))


def comb(leaves):
    """A chain of nodes (the seeded fairness fault): leaf 0 right under the root, each further
    leaf one node deeper, the last two side by side."""
    leaves = list(leaves)
    return leaves[0] if len(leaves) == 1 else (leaves[0], comb(leaves[1:]))


def leaves_of(shape) -> list[int]:
    return [shape] if isinstance(shape, int) else leaves_of(shape[0]) + leaves_of(shape[1])


@dataclass
class Tree:
    """Channels by name: 'n' the root's, 'n0', 'n01', ... internal, 'l<j>' the leaves'.
    parent[c] is the node (its channel name) that grants channel c; depth[c] of the channel."""
    shape: object
    ways: int
    parent: dict = field(default_factory=dict)
    kids: dict = field(default_factory=dict)       # node -> (side 1 channel, side 2 channel)
    depth: dict = field(default_factory=dict)
    nodes: list = field(default_factory=list)      # internal channel names, root first

    @property
    def leaves(self) -> list[str]:
        return [f"l{j}" for j in range(self.ways)]

    def path(self, leaf: int) -> list[str]:
        """Channels from the leaf up to the root."""
        out = [f"l{leaf}"]
        while out[-1] in self.parent:
            out.append(self.parent[out[-1]])
        return out


def tree_of(shape) -> Tree:
    t = Tree(shape, len(leaves_of(shape)))

    def walk(s, name, d):
        t.depth[name] = d
        if isinstance(s, int):
            return
        t.nodes.append(name)
        kids = [f"l{sub}" if isinstance(sub, int) else f"{name}{k}" for k, sub in enumerate(s)]
        t.kids[name] = tuple(kids)
        for child, sub in zip(kids, s):
            t.parent[child] = name
            walk(sub, child, d + 1)

    walk(shape, "n", 0)
    return t


def node_cells(name: str, c1: str, c2: str, mutex: str):
    """One node as (kit?, cell, instance, pins): channel `name` above, channels c1, c2 below;
    nets r_<channel>, g_<channel>.  The one description of the node, for the simulated tree and
    for the placed block (flow.netlist)."""
    a1, a2 = f"a1_{name}", f"a2_{name}"
    m1, m2 = f"m1_{name}", f"m2_{name}"
    return [(True, GATE, f"ga1_{name}", {"A_N": f"g_{c2}", "B": f"r_{c1}", "X": a1}),
            (True, GATE, f"ga2_{name}", {"A_N": f"g_{c1}", "B": f"r_{c2}", "X": a2}),
            (False, mutex, f"mx_{name}", {"R1": a1, "R2": a2, "G1": m1, "G2": m2}),
            (True, OR, f"or_{name}", {"A": m1, "B": m2, "X": f"r_{name}"}),
            (False, CELEM, f"c1_{name}", {"A": m1, "B": f"g_{name}", "Y": f"g_{c1}"}),
            (False, CELEM, f"c2_{name}", {"A": m2, "B": f"g_{name}", "Y": f"g_{c2}"})]


def arbiter_bench(tree: Tree, mutex: str, prefix: str, build: Path, vdd: float) -> Bench:
    """Enable of leaf j: rises (EDGE 10-90 %) at te<j> + dt<j> and falls `won` later
    (session parameters: a run sets them)."""
    nl = Netlist(prefix, build)
    nl.supply("vdd", vdd)
    for name in tree.nodes:
        for kit, cell, inst, pins in node_cells(name, *tree.kids[name], mutex):
            (nl.kit if kit else nl.ours)(inst, cell, pins)
    nl.kit("res", RESOURCE, {"A": "r_n", "X": "g_n"})
    ramp = EDGE / 0.8
    for j in range(tree.ways):
        t0, t1 = f"te{j}+dt{j}", f"te{j}+dt{j}+{ramp:.4e}"
        nl.lines.append(f"V{prefix}en{j} {nl.n(f'en{j}')} 0 PWL(0 0 '{t0}' 0 '{t1}' {vdd} "
                        f"'{t1}+won' {vdd} '{t1}+won+{ramp:.4e}' 0)")
        nl.kit(f"cl{j}", CLIENT, {"A1": f"en{j}", "A2": f"r_l{j}", "B1_N": f"g_l{j}",
                                  "X": f"r_l{j}"})
        nl.set_ic(f"r_l{j}", 0.0)
    chans = tree.leaves + tree.nodes
    save = [nl.n(f"{s}_{c}").lower() for c in chans for s in ("r", "g")]
    save += [nl.n(f"en{j}").lower() for j in range(tree.ways)]
    return Bench(f"arbiter {tree.ways}", nl.deck_lines(), save, 0.0, nl.subckts)


# ---- runs ---------------------------------------------------------------------------------

T_EN = 0.3e-9            # first enable edge
PARK = 1.0               # s: the enable time of a leaf that does not request in a run
WON_ONE = 0.2e-9         # enable window for one request (the requester raises r well within it)
LEVEL = 0.2              # x VDD: a grant above this is not a clean 0 (measure.logic_level's bound)
CLEAR = 10e-12           # a request this much earlier is clearly first (10x any balance skew)
BRACKET = 4e-12          # the bisection starts from skews -/+ this (balance skews: -0.5 to -1 ps)
# Run lengths only (too short a run fails its liveness check loudly), each ~ base + D x per level
# for a tree of depth D, measured at 4 and 8 ways and rounded up by about 10 %:
# CYCLE, the time between grants under full contention (requests queued up the tree meanwhile);
# TRIP, one request alone: up to the root and down, then its release the same way.
# T_RES: room for the deepest metastable resolution of the sweep.
CYCLE = {"tt": (1.0e-9, 0.7e-9), "ss": (1.7e-9, 1.1e-9)}
TRIP = {"tt": (0.25e-9, 1.4e-9), "ss": (0.35e-9, 2.2e-9)}
T_RES = {"tt": 2.0e-9, "ss": 4.0e-9}
# the report's sweep; tests pass smaller ones
COARSE = (1e-10, 3e-11, 1e-11)    # +/- each: every one clearly first
BISECT_STEPS = 16                 # 8 ps / 2^16: |dt - b| down to about 0.1 fs
ROUNDS = 3                        # requests per leaf under full contention


def check_corner(corner_name: str):
    corner(corner_name)            # unknown corner: its own clear error
    if corner_name not in CYCLE:
        raise StructureError(f"the arbiter runs at {' or '.join(CYCLE)} (its run lengths are sized "
                             f"from those); got {corner_name}")


def cycle(corner_name: str, depth: int) -> float:
    base, per = CYCLE[corner_name]
    return base + depth * per


def trip(corner_name: str, depth: int) -> float:
    base, per = TRIP[corner_name]
    return base + depth * per


def depth_of(shape) -> int:
    return 0 if isinstance(shape, int) else 1 + max(depth_of(s) for s in shape)


@dataclass
class Plan:
    """One transient (a bisection: `steps` of them). kind: lone, pair, bisect or contention."""
    kind: str
    leaves: tuple[int, ...]       # enabled leaves; a pair (a, b): b's enable comes dt after a's
    stop: float
    dt: float = 0.0
    won: float = WON_ONE
    meet: int | None = None       # depth of the node where a pair's paths meet
    steps: int = 0


def meet_depth(tree: Tree, a: int, b: int) -> int:
    pa, pb = tree.path(a), tree.path(b)
    common = [c for c in pa if c in pb]
    return tree.depth[common[0]]


def plans(tree: Tree, corner_name: str, coarse=COARSE, steps=BISECT_STEPS, rounds=ROUNDS,
          lone=True, res: float | None = None) -> list[Plan]:
    """Lone request (latency), leaf pairs meeting at each depth swept in skew (coarse, then a
    bisection to the balance skew), and all leaves under contention (fairness).  `res`: room
    for metastable resolution (default T_RES; a shallower bisection needs less)."""
    d = depth_of(tree.shape)
    cyc, trp = cycle(corner_name, d), trip(corner_name, d)
    res = T_RES[corner_name] if res is None else res
    out = []
    if lone:
        out.append(Plan("lone", (0,), T_EN + 1.5 * trp))
    n = tree.ways
    for k in range(d):
        a, b = 0, 2 ** k
        if b >= n:
            break
        m = meet_depth(tree, a, b)
        for dt in sorted({x for c in coarse for x in (c, -c)}):
            out.append(Plan("pair", (a, b), T_EN + abs(dt) + 2 * trp, dt, meet=m))
        if steps:
            out.append(Plan("bisect", (a, b), T_EN + res + 2 * trp, meet=m, steps=steps))
    if rounds:
        # one cycle more than (rounds - 1) rotations: the last leaf's first grant falls in time
        # for its second request (the start is metastable and slower than a cycle)
        won = ((rounds - 1) * n + 1) * cyc
        out.append(Plan("contention", tuple(range(n)), T_EN + res + won + (n + 1) * cyc,
                        won=won))
    return out


def to_run(plan: Plan, tree: Tree, prefix: str, vdd: float) -> Run | Bisect:
    stop = off_grid_stop(plan.stop)
    p = {"won": plan.won}
    for j in range(tree.ways):
        p[f"te{j}"] = T_EN if j in plan.leaves else PARK
        p[f"dt{j}"] = 0.0
    if plan.kind == "pair":
        p[f"dt{plan.leaves[1]}"] = plan.dt
    if plan.kind == "bisect":
        a, b = plan.leaves
        return Bisect(stop, f"dt{b}", -BRACKET, BRACKET, plan.steps, f"{prefix}g_l{a}",
                      f"{prefix}g_l{b}", vdd / 2, p)
    return Run(stop, p)


# ---- measures -----------------------------------------------------------------------------

PHASES = ("r+", "g+", "r-", "g-")


def channel_events(t, r, g, vdd) -> list[tuple[float, str]]:
    ev = [(x, f"{s}{'+' if up else '-'}") for s, v in (("r", r), ("g", g)) for up in (True, False)
          for x in crossings(t, v, vdd / 2, up)]
    return sorted(ev)


def who(chan: str) -> str:
    return f"leaf {chan[1:]}" if chan.startswith("l") else f"node {chan}"


def handshakes(chan: str, events, stop: float) -> tuple[list[tuple], str | None, str | None]:
    """4-phase cycles (r+, g+, r-, g-) of a channel (the last one may be open), what broke the
    order, and what was left open at `stop`."""
    cycles, cur = [], []
    for t, e in events:
        due = PHASES[len(cur)]
        if e != due:
            return cycles, f"{who(chan)}: {e} at {t * 1e9:.3f} ns where {due} was due", None
        cur.append(t)
        if len(cur) == 4:
            cycles.append(tuple(cur))
            cur = []
    if cur:
        left = (f"request at {cur[0] * 1e9:.3f} ns not granted" if len(cur) == 1 else
                "request not released by its requester" if len(cur) == 2 else
                f"grant of {cur[1] * 1e9:.3f} ns not released")
        return cycles + [tuple(cur)], None, f"{who(chan)}: {left} by {stop * 1e9:.2f} ns"
    return cycles, None, None


@dataclass
class RunResult:
    plan: Plan
    dt: float | None = None                # measured enable skew of a pair (b after a)
    grants: list = field(default_factory=list)      # (t, leaf) of every leaf grant, in order
    cycles: dict = field(default_factory=dict)      # leaf -> [(r+, g+, r-, g-)]
    second: float = 0.0                    # worst second-highest leaf grant (V)
    second_at: tuple = ()                  # (t, leaf, leaf)
    winner: int | None = None
    t_first: float | None = None           # later request (50 %) to the first leaf grant (50 %)
    overtake: int = 0                      # most grants of one leaf while another waited
    wait: int = 0                          # most grants of others while one leaf waited
    fails: dict = field(default_factory=dict)       # check -> [what failed]

    def fail(self, check: str, msg: str):
        assert check in CHECKS, check
        self.fails.setdefault(check, []).append(msg)

    @property
    def errors(self) -> list[str]:
        return [f"{k}: {m}" for k in CHECKS for m in self.fails.get(k, [])]


# what each check covers: (a) exclusion, (b) liveness and first come, (c) fairness, and the
# 4-phase order of every channel with no grant ahead of its parent's
CHECKS = ("exclusion", "liveness", "first come", "fairness", "order")


def measure_run(w, plan: Plan, tree: Tree, prefix: str, vdd: float) -> RunResult:
    t = w["time"]
    rr = RunResult(plan)

    def v(s, c):
        return w[f"{prefix}{s}_{c}".lower()]

    stop = float(t[-1])
    # handshake order on every channel; the levels at the end: all back at 0
    for c in tree.leaves + tree.nodes:
        cyc, bad, left = handshakes(c, channel_events(t, v("r", c), v("g", c), vdd), stop)
        if bad:
            rr.fail("order", bad)
        if left:
            rr.fail("liveness", left)
        if c.startswith("l"):
            rr.cycles[int(c[1:])] = cyc
        for s in "rg":
            if v(s, c)[-1] > LEVEL * vdd and not (bad or left):
                rr.fail("liveness", f"{who(c)}: {s} at {v(s, c)[-1]:.2f} V at the end")
    # a grant moves only after its parent's grant moved the same way
    for c, p in tree.parent.items():
        gp = v("g", p)
        for up in (True, False):
            for x in crossings(t, v("g", c), vdd / 2, up):
                lvl = float(np.interp(x, t, gp))
                if (lvl < vdd / 2) if up else (lvl > vdd / 2):
                    rr.fail("order", f"{who(c)}: grant {'rose' if up else 'fell'} at "
                                     f"{x * 1e9:.3f} ns while {who(p)}'s grant was "
                                     f"{'low' if up else 'high'}")
                    break
    # exclusion: the second-highest leaf grant at every time point
    g = np.vstack([v("g", c) for c in tree.leaves])
    order = np.argsort(g, axis=0)
    sec = np.take_along_axis(g, order[-2:-1], axis=0)[0]
    k = int(np.argmax(sec))
    rr.second = float(sec[k])
    rr.second_at = (float(t[k]), int(order[-1, k]), int(order[-2, k]))
    if rr.second > LEVEL * vdd:
        rr.fail("exclusion", f"leaves {rr.second_at[1]} and {rr.second_at[2]} granted together at "
                         f"{t[k] * 1e9:.3f} ns (second grant {rr.second:.2f} V > "
                         f"{LEVEL * vdd:.2f} V)")
    # every rising leaf grant, whether or not its handshake was in order
    rr.grants = sorted((x, j) for j in range(tree.ways)
                       for x in crossings(t, v("g", f"l{j}"), vdd / 2, True))
    # liveness: every enabled leaf requested and was served
    for j in plan.leaves:
        if not rr.cycles.get(j):
            rr.fail("liveness", f"leaf {j}: enabled but never requested")
    for j in set(range(tree.ways)) - set(plan.leaves):
        if rr.cycles.get(j):
            rr.fail("order", f"leaf {j}: not enabled but active")
    if plan.kind in ("pair", "bisect"):
        a, b = plan.leaves
        ta, tb = (crossing(t, w[f"{prefix}en{j}"], vdd / 2, True) for j in (a, b))
        rr.dt = tb - ta
        if rr.grants:
            t_g, rr.winner = rr.grants[0]
            if rr.cycles.get(a) and rr.cycles.get(b):
                rr.t_first = t_g - max(rr.cycles[a][0][0], rr.cycles[b][0][0])
            if abs(rr.dt) >= CLEAR and rr.winner != (a if rr.dt > 0 else b):
                rr.fail("first come", f"leaf {rr.winner} granted first although leaf "
                                 f"{a if rr.dt > 0 else b} requested {abs(rr.dt) * 1e12:.0f} ps "
                                 f"earlier")
    if plan.kind == "contention":
        fairness(rr, tree.ways)
    return rr


def fairness(rr: RunResult, ways: int):
    """Bounded overtaking: while a leaf's request waits (r+ to g+), no other leaf is granted more
    than once (so it waits for at most ways - 1 grants)."""
    for j, cs in rr.cycles.items():
        for cy in cs:
            end = cy[1] if len(cy) > 1 else math.inf
            others = [l for x, l in rr.grants if cy[0] < x < end and l != j]
            rr.wait = max(rr.wait, len(others))
            for l in set(others):
                n = others.count(l)
                if n > rr.overtake:
                    rr.overtake = n
                if n > 1:
                    rr.fail("fairness", f"leaf {j} waited from {cy[0] * 1e9:.3f} ns while leaf {l} "
                                     f"was granted {n} times (bound 1)")
    counts = grants_per_leaf(rr, ways)
    if max(counts) - min(counts) > 1:
        rr.fail("fairness", f"grants per leaf {counts}: differ by more than 1")


def grants_per_leaf(rr: RunResult, ways: int) -> list[int]:
    """Handshake cycles of each leaf 0 .. ways - 1 in one run (a leaf with none: 0)."""
    return [len(rr.cycles.get(j, [])) for j in range(ways)]


@dataclass
class Level:
    """Added latency of the node at `depth` on the lone request's path (50 % to 50 %)."""
    depth: int
    up_rise: float        # r below + -> r above +
    down_rise: float      # g above + -> g below +
    up_fall: float
    down_fall: float

    @property
    def rise(self):
        return self.up_rise + self.down_rise

    @property
    def fall(self):
        return self.up_fall + self.down_fall

    @property
    def tp(self):
        return (self.rise + self.fall) / 2


def latency(w, plan: Plan, tree: Tree, prefix: str, vdd: float):
    """Request to grant at every channel on the lone leaf's path (rising: tpLH-like, falling:
    release to grant low), and each node's added latency."""
    t = w["time"]

    def v(s, c):
        return w[f"{prefix}{s}_{c}".lower()]

    path = tree.path(plan.leaves[0])
    chan = {}
    for c in path:
        tg = crossing(t, v("g", c), vdd / 2, True)
        chan[tree.depth[c]] = (delay(t, v("r", c), v("g", c), vdd, True, True),
                               delay(t, v("r", c), v("g", c), vdd, False, False, after=tg or 0.0))
    levels = []
    for c, p in zip(path, path[1:]):
        tg = crossing(t, v("g", c), vdd / 2, True) or 0.0
        levels.append(Level(tree.depth[p],
                            delay(t, v("r", c), v("r", p), vdd, True, True),
                            delay(t, v("g", p), v("g", c), vdd, True, True),
                            delay(t, v("r", c), v("r", p), vdd, False, False, after=tg),
                            delay(t, v("g", p), v("g", c), vdd, False, False, after=tg)))
    return chan, sorted(levels, key=lambda l: l.depth)


# ---- one corner ---------------------------------------------------------------------------

@dataclass
class ArbiterResult:
    ways: int
    corner: str
    mutex: str
    runs: list = field(default_factory=list)
    channel_latency: dict = field(default_factory=dict)   # depth -> (rise, fall)
    levels: list = field(default_factory=list)
    balance: dict = field(default_factory=dict)           # meet depth -> (lo, hi) skew bracket
    errors: list = field(default_factory=list)
    cpu: float = 0.0                                      # ngspice CPU seconds
    wave: dict | None = None                              # the contention run's waves
    prefix: str = "a0_"

    def of(self, kind):
        return [r for r in self.runs if r.plan.kind == kind]


def simulate(ways: int, corner_name: str, build: Path, mutex: str = "mutex2_1", shape=None,
             plan_list: list[Plan] | None = None, folder=None,
             progress=lambda s: print(s, file=sys.stderr)) -> ArbiterResult:
    """Every plan in one ngspice session (models loaded once) on one tree."""
    check_ways(ways)
    check_mutex(mutex)
    check_corner(corner_name)
    _, _, vdd = corner(corner_name)
    tree = tree_of(shape if shape is not None else balanced(range(ways)))
    if tree.ways != ways:
        raise StructureError(f"shape has {tree.ways} leaves, not {ways}")
    plan_list = plan_list if plan_list is not None else plans(tree, corner_name)
    prefix = "a0_"
    bench = arbiter_bench(tree, mutex, prefix, build, vdd)
    runs = [to_run(p, tree, prefix, vdd) for p in plan_list]
    n = sum(p.steps or 1 for p in plan_list)
    sim_ns = sum(p.stop * (p.steps or 1) for p in plan_list) * 1e9
    progress(f"arbiter {ways} ways ({mutex}) {corner_name}: {n} transients, {sim_ns:.0f} ns "
             f"in one ngspice session")
    before = _children_cpu()
    waves = run_session(corner_name, [bench], runs,
                        folder or build / "structures" / "arbiter" / f"{ways}_{mutex}", tag="arbiter",
                        params=runs[0].params if runs else None)
    out = ArbiterResult(ways, corner_name, mutex)
    out.cpu = _children_cpu() - before
    k = 0
    for p in plan_list:
        for _ in range(p.steps or 1):
            w = waves[k]
            k += 1
            rr = measure_run(w, p, tree, prefix, vdd)
            out.runs.append(rr)
            if p.kind == "lone" and not rr.errors:
                out.channel_latency, out.levels = latency(w, p, tree, prefix, vdd)
            if p.kind == "contention":
                out.wave = w
    for r in out.runs:
        out.errors += [f"{describe(r)}: {e}" for e in r.errors]
    for m in sorted({p.meet for p in plan_list if p.kind == "bisect"}):
        out.balance[m] = bracket(out, m)
    return out


def _children_cpu() -> float:
    import resource
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def describe(r: RunResult) -> str:
    p = r.plan
    if p.kind == "lone":
        return f"lone request of leaf {p.leaves[0]}"
    if p.kind in ("pair", "bisect"):
        return (f"leaves {p.leaves[0]}/{p.leaves[1]} (meet at depth {p.meet}), skew "
                f"{'?' if r.dt is None else f'{r.dt * 1e12:.4g} ps'}")
    return f"all {len(p.leaves)} leaves under contention"


def tau_fit(res: ArbiterResult, meet: int):
    """((tau, T0, b, rms, points), None) of the first-grant time against skew near the balance
    point, t = T0 - tau ln|dt - b| (mutex_tau.fit_tau: the node's mutex with the tree around
    it); (None, why) when the fit fails. tau is a reported figure, not a check: the report goes
    on and says why there is none."""
    from .mutex_tau import SkewPoint, fit_tau
    pts = [SkewPoint(r.dt, "G1" if r.winner == r.plan.leaves[0] else "G2", r.t_first, 0.0, 0.0)
           for r in res.runs if r.plan.meet == meet and r.t_first is not None]
    try:
        return fit_tau(pts), None
    except RuntimeError as e:
        return None, "not fitted: " + " ".join(str(e).split())


def bracket(res: ArbiterResult, meet: int) -> tuple[float, float] | None:
    """(largest skew won by the later-enabled leaf b, smallest won by a) over every pair run
    meeting at `meet`: the balance skew lies between; None if the winners are not monotone."""
    pts = [(r.dt, r.winner == r.plan.leaves[0]) for r in res.runs
           if r.plan.meet == meet and r.winner is not None]
    lo = max((d for d, a_won in pts if not a_won), default=-math.inf)
    hi = min((d for d, a_won in pts if a_won), default=math.inf)
    return (lo, hi) if lo < hi else None


# ---- extremes the report states (one source each) ---------------------------------------

def worst_second(runs) -> RunResult:
    """The run with the highest second-highest leaf grant over `runs` (the first of equals)."""
    return max(runs, key=lambda r: r.second)


def slowest_first(runs) -> RunResult | None:
    """The run with the latest first grant (t_first) over `runs` with one; None if none has."""
    return max((r for r in runs if r.t_first is not None), key=lambda r: r.t_first, default=None)


def longest_wait(runs) -> float:
    """The longest request to grant (r+ to g+) of any leaf's handshake over `runs`; 0 if none."""
    return max((cy[1] - cy[0] for r in runs for cs in r.cycles.values() for cy in cs
                if len(cy) > 1), default=0.0)


def closest_to_balance(runs, b: float | None) -> float | None:
    """The least abs(dt - b) over `runs` for the balance skew b; None without b or runs."""
    return None if b is None else min((abs(r.dt - b) for r in runs), default=None)


def resolution_room(runs, trp: float) -> float:
    """The most time for metastable resolution (stop - T_EN - 2 trips) over the bisection runs
    among `runs`; 0 if none."""
    return max((r.plan.stop - T_EN - 2 * trp for r in runs if r.plan.kind == "bisect"),
               default=0.0)


def gap_range(grants) -> tuple[float, float] | None:
    """(least, greatest) time between successive grants (t, leaf) taken in time order; None
    with fewer than two."""
    ts = sorted(x for x, _ in grants)
    if len(ts) < 2:
        return None
    gaps = np.diff(ts)
    return float(np.min(gaps)), float(np.max(gaps))


# ---- report -------------------------------------------------------------------------------

def report_name(ways: int, corner_name: str, mutex: str) -> str:
    return f"arbiter_{ways}_{corner_name}" + ("" if mutex == MUTEXES[0] else f"_{mutex}")


def balance_of(res: ArbiterResult, meet: int) -> float | None:
    b = res.balance.get(meet)
    return None if b is None or not all(map(math.isfinite, b)) else (b[0] + b[1]) / 2


def write_report(res: ArbiterResult, path: Path, *, build: Path) -> Path:
    _, temp, vdd = corner(res.corner)
    n, thr = res.ways, LEVEL * vdd
    worst = worst_second(res.runs)
    pairs = [r for r in res.runs if r.plan.kind in ("pair", "bisect")]
    clear = [r for r in pairs if abs(r.dt) >= CLEAR]
    first_ok = [r for r in clear if r.winner == (r.plan.leaves[0] if r.dt > 0 else
                                                   r.plan.leaves[1])]
    cont = res.of("contention")
    n_req = sum(len(cs) for r in res.runs for cs in r.cycles.values())

    def ok(b):
        return "pass" if b else "FAIL"

    trp = trip(res.corner, int(math.log2(n)))
    res_allow = resolution_room(pairs, trp)
    L = [f"# Arbiter tree, {n} ways, {res.mutex} nodes, corner {res.corner} ({vdd} V, {temp} C)",
         "",
         f"Written by `idleringbench arbiter --ways {n} --corner {res.corner} --cell {res.mutex}`, "
         f"on the extracted netlists of `{res.mutex}` and `{CELEM}` with the kit's cell spice. "
         f"A balanced tree of {n - 1} two-way 4-phase nodes; each node: `a1 = r1.!g2`, "
         f"`a2 = r2.!g1` (kit `{GATE}`), `m1, m2 = {res.mutex}(a1, a2)`, `r = m1 + m2` (kit "
         f"`{OR}`), `gi = C(mi, g)` (`{CELEM}`); the root's channel is closed by a kit "
         f"`{RESOURCE}` (g = r). Each leaf's requester is a kit `{CLIENT}`, r = (en + r).!g: it "
         "requests while enabled and not granted, drops r on the grant and never withdraws a "
         "waiting request. Protocol and why the node is correct: the docstring of "
         "`idleringbench/structures/arbiter.py`. Delays at 50 % of VDD (lecture notes, "
         "Lecture1 introduction, 传输延迟 Delay); "
         f"{len(res.runs)} transients in one ngspice session ({res.cpu:.0f} CPU-s).", "",
         cells_line(cell_digests(build, [res.mutex, CELEM])), "",
         "| check | measure | bound | result |", "|---|---|---|---|",
         f"| (a) mutual exclusion | second-highest leaf grant, every time point of every run | "
         f"< {LEVEL:.0%} VDD = {thr * 1e3:.0f} mV | {worst.second * 1e3:.1f} mV "
         f"({describe(worst)}, t = {worst.second_at[0] * 1e9:.2f} ns): margin "
         f"{(thr - worst.second) * 1e3:.0f} mV, {ok(worst.second < thr)} |",
         f"| (b) liveness | every request granted and released, every channel back to 0, "
         f"within the run | a pair's run: {res_allow * 1e9:.0f} ns for resolution + two lone "
         f"request trips ({trp * 1e9:.1f} ns each) after the enables | {n_req} requests, "
         f"longest request to grant "
         f"{longest_wait(res.runs) * 1e9:.2f} ns: "
         f"{ok(not any(r.fails.get('liveness') for r in res.runs))} |",
         f"| (b) first come | the earlier leaf granted first when its request leads by "
         f">= {CLEAR * 1e12:.0f} ps | every such run | {len(first_ok)} of {len(clear)}: "
         f"{ok(len(first_ok) == len(clear))} |",
         "| 4-phase order, no early grant | every channel r+ g+ r- g-; each grant rises only while "
         "its parent's grant is high and falls only after it fell | every run | "
         + ok(not any(r.fails.get("order") for r in res.runs)) + " |"]
    if cont:
        c = cont[0]
        counts = grants_per_leaf(c, n)
        L.append(f"| (c) fairness | all {n} leaves request again as soon as their grant falls: "
                 "grants of one leaf while another waits (overtaking), grants of others during "
                 f"one wait, grants per leaf | overtaking <= 1, wait <= {n - 1}, counts within 1 "
                 f"| {c.overtake}, {c.wait}, {counts}: {ok(not c.fails.get('fairness'))} |")
    L += ["", "## Request skew sweep", "",
          f"Leaf pairs (0, b) whose paths meet at each depth; b's enable comes dt after 0's "
          "(the requesters are the same kit cell with the same load, so dt is the skew of the "
          f"requests). Coarse skews +/-{', '.join(f'{c * 1e12:.0f}' for c in COARSE)} ps, then "
          f"a bisection inside the session from +/-{BRACKET * 1e12:.0f} ps towards the balance "
          "skew b, where the node's mutex goes metastable. Resolution = the first leaf grant "
          "after the later request (both at 50 %); tau fitted as in `mutex-tau` "
          f"(t = T0 - tau ln|dt - b| over |dt| <= 10 ps): the node's mutex inside the tree.", "",
          "| meet depth | pair | runs | balance b (bracket) | closest abs(dt - b) | slowest first "
          "grant | first grant at abs(dt) = 100 ps | tau (fit) | worst second grant |",
          "|---|---|---|---|---|---|---|---|---|"]
    for m in sorted({r.plan.meet for r in pairs}):
        rs = [r for r in pairs if r.plan.meet == m]
        b = balance_of(res, m)
        br = res.balance.get(m)
        slow = slowest_first(rs)
        far = [r.t_first for r in rs if r.t_first is not None and abs(abs(r.dt) - 1e-10) < 1e-13]
        deep = closest_to_balance(rs, b)
        fit, why = tau_fit(res, m)
        # no fit: why, escaped for the table cell
        tau = (why.replace("|", "\\|") if fit is None else
               f"{fit[0] * 1e12:.1f} ps (rms {fit[3] * 1e12:.1f} ps, {fit[4]} points)")
        L.append(f"| {m} | 0, {rs[0].plan.leaves[1]} | {len(rs)} | "
                 + (f"{b * 1e15:.1f} fs ({br[0] * 1e15:.1f} .. {br[1] * 1e15:.1f})"
                    if b is not None else "not bracketed") + " | "
                 + (f"{deep * 1e15:.2g} fs" if deep is not None else "-") + " | "
                 + (f"{slow.t_first * 1e9:.3f} ns" if slow is not None else "-") + " | "
                 + (" / ".join(f"{x * 1e9:.3f} ns" for x in far) or "-") + " | "
                 + tau + " | "
                 + f"{worst_second(rs).second * 1e3:.1f} mV |")
    if cont:
        c = cont[0]
        L += ["", "## Contention", "",
              f"Every leaf enabled at {T_EN * 1e9:.1f} ns (the same instant: the leaf nodes and "
              f"the root start metastable) for {c.plan.won * 1e9:.1f} ns; each requests again "
              "as soon as its grant falls. Grant order: "
              + " ".join(str(j) for _, j in c.grants) + "."]
        span = gap_range(c.grants)
        if span is not None:
            gaps = np.diff(sorted(x for x, _ in c.grants))
            L.append(f"Time between successive grants: {np.mean(gaps) * 1e9:.2f} ns mean "
                     f"({span[0] * 1e9:.2f} .. {span[1] * 1e9:.2f}).")
    if res.levels:
        L += ["", "## Latency per level", "",
              "A lone request of leaf 0 through the idle tree. Request to grant at every channel "
              "on its path (the root's channel: the kit buf_1 resource alone); rise = r+ to g+, "
              "fall = r- to g-, 50 % to 50 %.", "",
              "| channel depth | request to grant (rise) ps | release to grant low (fall) ps |",
              "|---|---|---|"]
        for d, (ri, fa) in sorted(res.channel_latency.items()):
            L.append(f"| {d} | {ri * 1e12:.1f} | {fa * 1e12:.1f} |")
        L += ["", "Added by the node at each depth (the channel below it minus its own channel): "
              "up = r below to r above (and2b_1, mutex, or2_1), down = g above to g below "
              "(c2_1); tp the mean of rise and fall.", "",
              "| node depth | up rise | down rise | added rise | up fall | down fall | "
              "added fall | tp ps |", "|---|---|---|---|---|---|---|---|"]
        for l in res.levels:
            L.append(f"| {l.depth} | {l.up_rise * 1e12:.1f} | {l.down_rise * 1e12:.1f} | "
                     f"{l.rise * 1e12:.1f} | {l.up_fall * 1e12:.1f} | {l.down_fall * 1e12:.1f} | "
                     f"{l.fall * 1e12:.1f} | {l.tp * 1e12:.1f} |")
    L += ["", "## Pair runs", "", "| meet depth | pair | dt | winner | first grant after the "
          "later request | second grant |", "|---|---|---|---|---|---|"]
    for r in sorted(pairs, key=lambda r: (r.plan.meet, r.dt)):
        L.append(f"| {r.plan.meet} | {r.plan.leaves[0]}, {r.plan.leaves[1]} | "
                 f"{r.dt * 1e12:+.6g} ps | {'-' if r.winner is None else r.winner} | "
                 f"{'-' if r.t_first is None else f'{r.t_first * 1e12:.1f} ps'} | "
                 f"{r.second * 1e3:.1f} mV |")
    if res.errors:
        L += ["", "## Errors", ""] + [f"- {e}" for e in res.errors]
    png = path.with_suffix(".png")
    _plot(res, png, vdd)
    L += ["", f"![first grant against skew; contention]({png.name})", ""]
    write_atomic(path, "\n".join(L))
    return path


def _plot(res: ArbiterResult, png: Path, vdd: float):
    fig, (a0, a1) = figure(2)
    for m in sorted(res.balance):
        b = balance_of(res, m)
        if b is None:
            continue
        pts = [(abs(r.dt - b), r.t_first) for r in res.runs
               if r.plan.meet == m and r.t_first is not None and r.dt != b]
        x, y = zip(*sorted(pts))
        a0.semilogx(x, np.array(y) * 1e9, "o", ms=3, label=f"meet at depth {m}")
    a0.set_xlabel("|dt - b| (s)")
    a0.set_ylabel("first grant after later request (ns)")
    a0.legend(fontsize=7)
    if res.wave is not None:
        t = res.wave["time"] * 1e9
        for j in range(res.ways):
            a1.plot(t, res.wave[f"{res.prefix}g_l{j}"] + 1.2 * vdd * j, lw=0.8, label=f"g{j}")
        a1.set_xlabel("time (ns)")
        a1.set_ylabel("leaf grants (offset 1.2 VDD)")
        a1.set_title("contention", fontsize=8)
    save_plot(fig, png)


def run_arbiter(ways: int, corner_name: str, mutex: str, build: Path, report_dir: Path,
                **kw) -> tuple[ArbiterResult, Path]:
    res = simulate(ways, corner_name, build, mutex, **kw)
    path = write_report(res, report_dir / f"{report_name(ways, corner_name, mutex)}.md",
                        build=build)
    return res, path
