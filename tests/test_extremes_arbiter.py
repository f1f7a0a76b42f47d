"""Every worst, least or greatest value the arbiter report states or judges, on made-up unequal
inputs in the given order, reversed and (3 items or more) with the extreme in the middle, each
answer asserted exactly: taking min for max, or the first or last item, fails.

- The report's figures, one function each: the worst second grant (over all runs and per meet
  depth), the slowest first grant, the longest request to grant, the closest abs(dt - b), the
  room for resolution, the least and greatest time between grants; and write_report on a made-up
  result stating each of them, runs given and reversed.
- The balance bracket on runs in ascending, descending and every shuffled skew order.
- fairness: the greatest wait and overtaking in neither the first nor the last handshake, and
  the grants-per-leaf spread (2 fails on its own, 1 passes).
- measure_run on made-up waves: the worst second grant neither first nor last in time, the later
  request from either leaf, either leaf granted first.
- The arbiter cases of c-extremes-2 under CASES, in their order and reversed, their words read
  strictly (words not understood raise ValueError).
No simulation: every input is made up here.
"""
from __future__ import annotations

import itertools
import json
import re

import numpy as np
import pytest

from conftest import CASES
from idleringbench.characterise.models import corner
from idleringbench.structures import arbiter as A

NS, PS = 1e-9, 1e-12
VDD = corner("tt")[2]


def run(kind="pair", dt_ps=0.0, *, leaves=(0, 1), meet=1, second_mv=0.0, t_first_ns=None,
        stop=1 * NS, cycles=None, **kw) -> A.RunResult:
    """A made-up run (a pair's skew in ps, its second grant in mV, first grant in ns)."""
    return A.RunResult(A.Plan(kind, leaves, stop, meet=meet), dt=dt_ps * PS,
                       second=second_mv * 1e-3,
                       t_first=None if t_first_ns is None else t_first_ns * NS,
                       cycles=cycles or {}, **kw)


def orders(items) -> list[list]:
    """Every order of the items (3 items or more: the extreme first, in the middle and last)."""
    return [list(p) for p in itertools.permutations(items)]


# ---- the report's extremes, one function each -----------------------------------------------

def test_worst_second_is_the_highest_in_every_order():
    runs = [run(dt_ps=-100, second_mv=6.7), run(dt_ps=0.06, second_mv=120),
            run(dt_ps=100, second_mv=6.6)]
    for rs in orders(runs):
        assert A.worst_second(rs) is runs[1]


def test_slowest_first_is_the_latest_in_every_order():
    runs = [run(dt_ps=-100, t_first_ns=1.053), run(dt_ps=0.06, t_first_ns=1.961),
            run(dt_ps=100, t_first_ns=1.052), run(dt_ps=0.5)]      # the last: no first grant
    for rs in orders(runs):
        assert A.slowest_first(rs) is runs[1]
    assert A.slowest_first([run(), run()]) is None and A.slowest_first([]) is None


def test_longest_wait_over_every_handshake_in_every_order():
    """The longest r+ to g+ lies in the middle cycle of the middle leaf of one run; an open
    cycle (r+ only) has no wait."""
    def cyc(r_ns, g_ns):
        return (r_ns * NS, g_ns * NS, (g_ns + 0.1) * NS, (g_ns + 0.2) * NS)
    runs = [run(cycles={0: [cyc(1.0, 1.31)], 1: [cyc(2.0, 2.52)]}),
            run(cycles={0: [cyc(1.0, 1.2)], 1: [cyc(1.5, 1.94), cyc(2.5, 3.37), cyc(4.0, 4.6)],
                        2: [cyc(1.1, 1.75)]}),
            run(cycles={3: [cyc(0.5, 1.29), (3.0 * NS,)]})]
    back = [run(cycles={j: cs[::-1] for j, cs in reversed(list(r.cycles.items()))})
            for r in runs]
    want = 3.37 * NS - 2.5 * NS
    for rs in orders(runs) + orders(back):
        assert A.longest_wait(rs) == want
    assert A.longest_wait([]) == 0 and A.longest_wait([run(cycles={0: [(1 * NS,)]})]) == 0


def test_closest_to_balance_in_every_order():
    b = 0.02 * PS
    runs = [run(dt_ps=-100), run(dt_ps=0.01), run(dt_ps=0.06), run(dt_ps=100)]
    for rs in orders(runs):
        assert A.closest_to_balance(rs, b) == abs(0.01 * PS - b)
    assert A.closest_to_balance(runs, None) is None and A.closest_to_balance([], b) is None


def test_resolution_room_is_the_most_over_bisections_in_every_order():
    """Bisection rooms 1, 3 and 2 ns: 3 ns; a pair run with a longer stop is not a bisection."""
    trp = A.trip("tt", 2)
    base = A.T_EN + 2 * trp
    runs = [run("bisect", stop=base + 1 * NS), run("bisect", stop=base + 3 * NS),
            run("bisect", stop=base + 2 * NS), run("pair", stop=base + 5 * NS)]
    for rs in orders(runs):
        assert A.resolution_room(rs, trp) == base + 3 * NS - A.T_EN - 2 * trp
    assert A.resolution_room(runs[3:], trp) == 0


def test_gap_range_in_every_order():
    """Grants at 1, 2, 4.5, 5, 6 ns: gaps 1, 2.5, 0.5, 1 (least and greatest in the middle);
    the same from the list in any order, and from the mirrored timeline."""
    ts = [1.0 * NS, 2.0 * NS, 4.5 * NS, 5.0 * NS, 6.0 * NS]
    want = (5.0 * NS - 4.5 * NS, 4.5 * NS - 2.0 * NS)
    grants = [(t, j % 4) for j, t in enumerate(ts)]
    for gs in (grants, grants[::-1], [grants[k] for k in (2, 4, 0, 3, 1)]):
        assert A.gap_range(gs) == want
    mirrored = [(7.0 * NS - t, j) for t, j in grants]        # gaps 1, 0.5, 2.5, 1
    least, most = A.gap_range(mirrored)
    assert least == pytest.approx(0.5 * NS, rel=1e-9, abs=0)
    assert most == pytest.approx(2.5 * NS, rel=1e-9, abs=0)
    assert A.gap_range(grants[:1]) is None and A.gap_range([]) is None


# ---- the balance bracket --------------------------------------------------------------------

def test_bracket_in_every_skew_order():
    """b wins up to -0.5 ps, a from 0.2 ps: (-0.5, 0.2) ps from runs ascending, descending and
    in every other order (a run of another meet depth does not count)."""
    pts = [(-3.0, 1), (-1.0, 1), (-0.5, 1), (0.2, 0), (1.0, 0), (4.0, 0)]
    other = run("pair", 0.0, meet=0, winner=1)
    for p in orders(pts):
        res = A.ArbiterResult(4, "tt", "mutex2_1")
        res.runs = [run("bisect", d, winner=w) for d, w in p] + [other]
        assert A.bracket(res, 1) == (-0.5 * PS, 0.2 * PS)


# ---- fairness -------------------------------------------------------------------------------

def contention(cycles: dict[int, list[tuple[float, float]]], ways: int = 4,
               reverse: bool = False) -> A.RunResult:
    """A contention run from each leaf's (request, grant) times in ns, judged by fairness; with
    `reverse` the leaves and their cycles are given back to front."""
    rr = A.RunResult(A.Plan("contention", tuple(range(ways)), 10 * NS))
    items = list(cycles.items())[::-1] if reverse else list(cycles.items())
    for j, cs in items:
        cs = [(r * NS, g * NS, (g + 0.01) * NS, (g + 0.02) * NS) for r, g in cs]
        rr.cycles[j] = cs[::-1] if reverse else cs
    rr.grants = sorted((cy[1], j) for j, cs in rr.cycles.items() for cy in cs)
    A.fairness(rr, ways)
    return rr


@pytest.mark.parametrize("reverse", (False, True))
def test_fairness_greatest_wait_is_neither_first_nor_last(reverse):
    """Round robin 0 1 2 3 0 1 2 3 at 1 .. 8 ns; waits 0, 1 | 1, 3 | 1, 1 | 0, 2 (by leaf, in
    time): the greatest, 3, is leaf 1's second."""
    rr = contention({0: [(0.9, 1), (3.5, 5)], 1: [(0.5, 2), (2.5, 6)], 2: [(1.5, 3), (5.5, 7)],
                     3: [(3.5, 4), (5.5, 8)]}, reverse=reverse)
    assert rr.wait == 3 and rr.overtake == 1 and not rr.fails


@pytest.mark.parametrize("reverse", (False, True))
def test_fairness_greatest_overtaking_is_neither_first_nor_last(reverse):
    """Leaf 2 waits from 0.5 ns while leaf 0 is granted at 1 and 3 ns: overtaking 2, in the
    middle of waits that each see 0 or 1 grant of any other leaf."""
    rr = contention({0: [(0.9, 1), (1.5, 3)], 1: [(0.5, 2), (3.5, 5)], 2: [(0.5, 4)],
                     3: [(4.5, 6)]}, reverse=reverse)
    assert rr.overtake == 2 and rr.wait == 3
    assert rr.fails == {"fairness": ["leaf 2 waited from 0.500 ns while leaf 0 was granted 2 "
                                     "times (bound 1)"]}


def counts_only(counts: list[int]) -> A.RunResult:
    """Grants 1 ns apart, leaf by leaf, each request 0.1 ns before its grant (nobody overtakes,
    nobody waits for another): `counts` grants per leaf."""
    t, cycles = 0.0, {}
    for j, n in enumerate(counts):
        for _ in range(n):
            t += 1.0
            cycles.setdefault(j, []).append((t - 0.1, t))
    return contention(cycles, ways=len(counts))


@pytest.mark.parametrize("counts", ([2, 3, 1, 2], [2, 1, 3, 2]))
def test_fairness_counts_spread_of_two_fails_alone(counts):
    rr = counts_only(counts)
    assert A.grants_per_leaf(rr, 4) == counts and rr.overtake == 0 and rr.wait == 0
    assert rr.fails == {"fairness": [f"grants per leaf {counts}: differ by more than 1"]}


@pytest.mark.parametrize("counts", ([2, 3, 2, 2], [2, 2, 3, 2], [1, 2, 1, 1]))
def test_fairness_counts_spread_of_one_passes(counts):
    rr = counts_only(counts)
    assert A.grants_per_leaf(rr, 4) == counts and not rr.fails


def test_grants_per_leaf_counts_a_silent_leaf_as_zero():
    rr = A.RunResult(A.Plan("contention", (0, 1, 2), 1.0), cycles={2: [(0, 1, 2, 3)] * 2,
                                                                    0: [(0, 1, 2, 3)]})
    assert A.grants_per_leaf(rr, 3) == [1, 0, 2]


# ---- measure_run on made-up waves -----------------------------------------------------------

T = np.arange(6001) * PS          # 0 .. 6 ns, 1 ps apart: every event below sits on a point
EDGE_PS = 10                      # half of a 20 ps ramp: 50 % exactly at the event


def level(up_ps: int, down_ps: int | None = None, height: float = VDD):
    """High from up_ps to down_ps (50 % at each), 0 elsewhere."""
    x = [up_ps - EDGE_PS, up_ps + EDGE_PS] + ([] if down_ps is None else
                                             [down_ps - EDGE_PS, down_ps + EDGE_PS])
    y = [0.0, height] + ([] if down_ps is None else [height, 0.0])
    return np.interp(T, np.array(x) * PS, y)


def bump(at_ps: int, height: float):
    return np.interp(T, np.array([at_ps - EDGE_PS, at_ps, at_ps + EDGE_PS]) * PS,
                     [0.0, height, 0.0])


def pair_waves(tree: A.Tree, a: int, b: int, dt_ps: int, winner: int, bumps):
    """Waves of a pair run on `tree`: a enabled at 1 ns, b dt_ps later, each requesting 100 ps
    after its enable; the winner granted at 2 ns, the other at 3.5 ns, each grant passed down
    from the root through the node above the leaf in 4-phase order; `bumps` (ps, leaf, V) are
    glitches on leaf grants while the other grant is high."""
    w = {"time": T}
    zero = np.zeros_like(T)
    for c in tree.leaves + tree.nodes:
        w[f"a0_r_{c}"], w[f"a0_g_{c}"] = zero.copy(), zero.copy()
    for j in range(tree.ways):
        w[f"a0_en{j}"] = zero.copy()
    loser = b if winner == a else a
    for j, t_en in ((a, 1000), (b, 1000 + dt_ps)):
        w[f"a0_en{j}"] = level(t_en, 5000)
    for j, tg in ((winner, 2000), (loser, 3500)):
        t_req = (1000 if j == a else 1000 + dt_ps) + 100
        leaf, node, root = tree.path(j)
        for c, (rp, gp, rm, gm) in ((leaf, (t_req, tg, tg + 100, tg + 500)),
                                    (node, (tg - 300, tg - 100, tg + 150, tg + 400)),
                                    (root, (tg - 250, tg - 200, tg + 200, tg + 300))):
            w[f"a0_r_{c}"] += level(rp, rm)
            w[f"a0_g_{c}"] += level(gp, gm)
    for at, j, h in bumps:
        w[f"a0_g_l{j}"] += bump(at, h)
    return w


@pytest.mark.parametrize("peak", (0.12, 0.5))
@pytest.mark.parametrize("middle_on", ("loser", "winner"))
@pytest.mark.parametrize("heights", ((0.06, 0.05), (0.05, 0.06)))
@pytest.mark.parametrize("winner_is_a", (True, False))
@pytest.mark.parametrize("dt_ps", (8, -8))
def test_measure_run_extremes_on_made_up_waves(dt_ps, winner_is_a, heights, middle_on, peak):
    """The worst second grant is the middle of three glitches in time (on the waiting leaf's
    grant during the first grant, or on the first leaf's grant during the second); the later
    request is b (dt > 0) or a (dt < 0); either leaf is granted first.  Second grant, where and
    between whom, the winner and the first grant after the later request, exactly; above the
    exclusion bound (0.5 V) the fault names the same point."""
    tree = A.tree_of(A.balanced(range(4)))
    a, b = 0, 1
    winner = a if winner_is_a else b
    loser = b if winner_is_a else a
    mid = (2350, loser, winner) if middle_on == "loser" else (3650, winner, loser)
    bumps = [(2150, loser, heights[0]), (mid[0], mid[1], peak), (3850, winner, heights[1])]
    w = pair_waves(tree, a, b, dt_ps, winner, bumps)
    rr = A.measure_run(w, A.Plan("pair", (a, b), 6 * NS, dt_ps * PS, meet=1), tree, "a0_", VDD)
    assert rr.second == peak
    assert rr.second_at == (T[mid[0]], mid[2], mid[1])
    assert rr.winner == winner and [j for _, j in rr.grants] == [winner, loser]
    assert rr.dt == pytest.approx(dt_ps * PS, rel=1e-6, abs=0)
    later = 1100 + max(0, dt_ps)
    assert rr.t_first == pytest.approx((2000 - later) * PS, rel=1e-6, abs=0)
    if peak < A.LEVEL * VDD:
        assert not rr.fails
    else:
        assert rr.fails == {"exclusion": [
            f"leaves {mid[2]} and {mid[1]} granted together at {T[mid[0]] / NS:.3f} ns (second "
            f"grant {peak:.2f} V > {A.LEVEL * VDD:.2f} V)"]}


# ---- the report states each extreme -------------------------------------------------------

def made_up_result() -> A.ArbiterResult:
    """Runs whose every stated extreme sits in neither the first nor the last run: meet depth 1
    (pairs 0, 1: balance 0.02 ps) and 0 (pairs 0, 2), and a contention run."""
    trp = A.trip("tt", 2)
    room = A.T_EN + 2 * trp

    def cyc(r_ns, g_ns):
        return (r_ns * NS, g_ns * NS, (g_ns + 0.1) * NS, (g_ns + 0.2) * NS)
    res = A.ArbiterResult(4, "tt", "mutex2_1")
    res.runs = [
        run("pair", -100, leaves=(0, 2), meet=0, second_mv=5, t_first_ns=1.2, winner=2,
            second_at=(1.1 * NS, 0, 2), cycles={0: [cyc(1, 1.31)], 2: [cyc(1, 2.5)]},
            stop=room),
        run("pair", -100, second_mv=6.7, t_first_ns=1.053, winner=1, second_at=(1.2 * NS, 1, 0),
            cycles={0: [cyc(1, 2.6)], 1: [cyc(1, 1.44)]}, stop=room),
        run("bisect", 0.01, second_mv=30, t_first_ns=1.4, winner=1, second_at=(1.3 * NS, 1, 0),
            cycles={0: [cyc(1, 2.4)], 1: [cyc(1, 1.52)]}, stop=room + 1 * NS),
        run("bisect", 0.06, second_mv=120, t_first_ns=1.961, winner=0,
            second_at=(1.5 * NS, 0, 1), cycles={0: [cyc(1, 2.0)], 1: [cyc(1, 3.87)]},
            stop=room + 3 * NS),
        run("bisect", 0.5, leaves=(0, 2), meet=0, second_mv=40, t_first_ns=1.6, winner=0,
            second_at=(1.4 * NS, 0, 2), cycles={0: [cyc(1, 2.7)], 2: [cyc(1, 3.5)]},
            stop=room + 2 * NS),
        run("pair", 100, second_mv=6.6, t_first_ns=1.052, winner=0, second_at=(1.6 * NS, 0, 1),
            cycles={0: [cyc(1, 1.21)], 1: [cyc(1, 2.3)]}, stop=room),
        run("pair", 100, leaves=(0, 2), meet=0, second_mv=4, t_first_ns=1.1, winner=0,
            second_at=(1.7 * NS, 0, 2), cycles={0: [cyc(1, 1.2)], 2: [cyc(1, 2.2)]}, stop=room)]
    c = A.RunResult(A.Plan("contention", (0, 1, 2, 3), 9 * NS, won=5 * NS), second=0.05,
                    second_at=(4.5 * NS, 2, 1), overtake=1, wait=3)
    gs = [1.0, 2.0, 4.5, 5.0, 6.0]
    for k, g in enumerate(gs):
        c.cycles.setdefault(k % 4, []).append(cyc(g - 0.7, g))
    c.grants = [(g * NS, k % 4) for k, g in enumerate(gs)]
    res.runs.append(c)
    res.balance = {1: (0.01 * PS, 0.03 * PS)}
    return res


def fake_build(tmp_path):
    """The layouts the report names (an empty netlist beside a made-up .mag per cell)."""
    build = tmp_path / "build"
    for n in ("mutex2_1", A.CELEM):
        d = build / "cells" / n
        d.mkdir(parents=True)
        (d / f"{n}.pex.spice").write_text("")
        (d / f"{n}.mag").write_text(f"magic {n}\n")
    return build


@pytest.mark.parametrize("reverse", (False, True))
def test_report_states_each_extreme(tmp_path, reverse):
    res = made_up_result()
    if reverse:
        res.runs.reverse()
    text = A.write_report(res, tmp_path / "arbiter.md", build=fake_build(tmp_path)).read_text()
    checks, rest = text.split("## Request skew sweep")
    sweep = rest.split("## ")[0]
    trp = A.trip("tt", 2)

    def rows(part):
        cells = [line.strip("| ").split(" | ") for line in part.splitlines()
                 if line.startswith("| ")]
        return {c[0]: c for c in cells}
    top = rows(checks)
    assert top["(a) mutual exclusion"][3] == (
        "120.0 mV (leaves 0/1 (meet at depth 1), skew 0.06 ps, t = 1.50 ns): margin 240 mV, pass")
    assert top["(b) liveness"][2:] == [
        f"a pair's run: 3 ns for resolution + two lone request trips ({trp * 1e9:.1f} ns each) "
        "after the enables", "19 requests, longest request to grant 2.87 ns: pass"]
    assert top["(c) fairness"][3] == "1, 3, [2, 1, 1, 1]: pass"
    # per meet depth: closest abs(dt - b), slowest first grant, worst second grant
    one, zero = rows(sweep)["1"], rows(sweep)["0"]
    assert (one[3], one[4], one[5], one[8]) == ("20.0 fs (10.0 .. 30.0)", "10 fs", "1.961 ns",
                                                "120.0 mV")
    assert (zero[3], zero[4], zero[5], zero[8]) == ("not bracketed", "-", "1.600 ns", "40.0 mV")
    assert "Time between successive grants: 1.25 ns mean (0.50 .. 2.50)." in text


# ---- the c-extremes-2 cases -----------------------------------------------------------------

NUMBER = r"[+-]?\d+(?:\.\d+)?"
EXPECT = re.compile(rf"(?P<value>{NUMBER}) (?P<unit>mV|ns) \(dt (?P<dt>{NUMBER}) ps\)")
# the words of a case's "where" -> (the input's value key, its unit, the report's function)
KINDS = {"worst second grant of a meet depth": ("second_mV", "mV", A.worst_second),
         "slowest first grant of a meet depth": ("first_grant_ns", "ns", A.slowest_first)}


def arbiter_case_kind(entry: dict) -> tuple[str, str, object]:
    where = entry["where"]
    if not where.startswith("arbiter report, "):
        raise ValueError(f"not an arbiter case: {where!r}")
    what = where.removeprefix("arbiter report, ").split(" (")[0]
    if what not in KINDS:
        raise ValueError(f"arbiter case not understood: {where!r}")
    return KINDS[what]


def case_run(point: dict, key: str) -> A.RunResult:
    if set(point) != {"dt_ps", key}:
        raise ValueError(f"case input not understood: {point}")
    if key == "second_mV":
        return run(dt_ps=point["dt_ps"], second_mv=point[key])
    return run(dt_ps=point["dt_ps"], t_first_ns=point[key])


def arbiter_case_expect(entry: dict) -> tuple[float, float]:
    """(value in the case's unit, dt ps) from its "expect"; ValueError on any other words."""
    m = EXPECT.fullmatch(entry["expect"])
    if not m or m["unit"] != arbiter_case_kind(entry)[1]:
        raise ValueError(f"expect not understood: {entry['expect']!r}")
    return float(m["value"]), float(m["dt"])


def arbiter_case_answers(entry: dict) -> list[tuple[float, float]]:
    """(value in the case's unit, dt ps) the report's function gives on the case's inputs, in
    the order given and reversed."""
    key, unit, pick = arbiter_case_kind(entry)
    out = []
    for points in (entry["inputs"], entry["inputs"][::-1]):
        r = pick([case_run(p, key) for p in points])
        value = r.second * 1e3 if unit == "mV" else r.t_first / NS
        out.append((value, r.dt / PS))
    return out


def judge(entry: dict) -> tuple[tuple[float, float], list[tuple[float, float]]]:
    """(what the case expects, what the report's function answers in both orders)."""
    return arbiter_case_expect(entry), arbiter_case_answers(entry)


def test_arbiter_cases_in_both_orders():
    cases = [e for e in json.loads((CASES / "c-extremes-2" / "case.json").read_text())["cases"]
             if e["where"].startswith("arbiter report")]
    assert {arbiter_case_kind(e)[0] for e in cases} >= {"second_mV", "first_grant_ns"}
    for e in cases:
        want, got = judge(e)
        assert got == [pytest.approx(want, rel=1e-9, abs=0)] * 2, e["where"]


GOOD = {"where": "arbiter report, worst second grant of a meet depth (skew sweep table)",
        "inputs": [{"dt_ps": -1.0, "second_mV": 6.0}, {"dt_ps": 0.5, "second_mV": 90.0}],
        "expect": "90 mV (dt 0.5 ps)"}


@pytest.mark.parametrize("change", [
    {"expect": "90 mV (dt 0.5 ps) or so"}, {"expect": "about 90 mV (dt 0.5 ps)"},
    {"expect": "90 uV (dt 0.5 ps)"}, {"expect": "90 ns (dt 0.5 ps)"},
    {"expect": "90 mV at dt 0.5 ps"}, {"expect": "90 mV (dt 0.5 fs)"},
    {"where": "arbiter report, best second grant of a meet depth (skew sweep table)"},
    {"where": "margins report, worst second grant of a meet depth"},
    {"inputs": [{"dt_ps": -1.0, "second_V": 0.006}, {"dt_ps": 0.5, "second_mV": 90.0}]},
    {"inputs": [{"dt_ps": -1.0, "second_mV": 6.0, "leaf": 1}]}])
def test_arbiter_case_words_not_understood_raise(change):
    assert judge(GOOD) == ((90.0, 0.5), [(90.0, 0.5)] * 2)
    with pytest.raises(ValueError):
        judge({**GOOD, **change})
