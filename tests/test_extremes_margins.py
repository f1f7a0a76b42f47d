"""Extremes of the margins and mutex-tau reports, each on made-up unequal inputs judged in the
given order and reversed (with three or more items the extreme also stands in the middle), with
exact answers: each test fails if min were taken for max, or the first or last item for the
extreme.

- margins: the worst keeper current and the largest end droop of a corner (the 'Leakage corners'
  table, the command's summary line, the worst leakage corner), the worst droop over time of one
  hold state (measure_hold on a made-up wave), the overwrite sweep's largest R that flips, the
  smallest R that does not and the delay at the least R (flips in any order, including an R that
  flips above one that does not);
- mutex-tau: the fit's balance bracket (and its refusal), the deepest sampled point and the point
  nearest 1 ps from the balance skew, and measure's overlap level, later request and winning
  grant on made-up waves;
- the margins entry of `c-extremes-2/case.json`: its hold states, read strictly, give the stated
  worst droop in both orders.
No test here builds a cell or simulates: the reports and the summary are written from made-up
results.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from idleringbench.structures import margins, mutex_tau

EXTREMES_2 = CASES / "c-extremes-2" / "case.json"
P = margins.HoldPoint
S = mutex_tau.SkewPoint


def orders(items: list) -> list[list]:
    """The items as given and reversed."""
    return [list(items), list(items)[::-1]]


def hold_point(state: str, droop: float = 0.0, worst: float = 0.0,
               i_keeper: float = 1e-12) -> margins.HoldPoint:
    return P(state, margins.HOLD_STATES[state][2], droop, worst, 0.0, i_keeper, None)


def fake_build(tmp_path: Path, names: list[str]) -> Path:
    """A build folder holding only what a report's Cells line reads: each cell's extracted netlist
    beside its layout."""
    build = tmp_path / "build"
    for n in names:
        d = build / "cells" / n
        d.mkdir(parents=True)
        (d / f"{n}.pex.spice").write_text(f"* {n}\n")
        (d / f"{n}.mag").write_text(f"magic {n}\n")
    return build


# --- margins: hold --------------------------------------------------------------------------------

A1X1, A0X1, A0X0, A1X0 = margins.HOLD_STATES     # the four states, in the report's order


def keeper_states() -> list[margins.HoldPoint]:
    """The largest |current| is negative and second; the largest signed current third; the
    largest droop last (a function reading another field fails)."""
    return [hold_point(A1X1, 1e-6, 1e-4, 1.0e-12), hold_point(A0X1, 2e-6, 2e-4, -3.0e-12),
            hold_point(A0X0, 3e-6, 3e-4, 2.0e-12), hold_point(A1X0, 9e-6, 1e-4, 0.5e-12)]


def test_worst_keeper_in_both_orders():
    """The state of the largest |i_keeper| whatever its sign, in the middle in either order."""
    pts = keeper_states()
    for order in orders(pts):
        assert margins.worst_keeper(order) is pts[1]


def droop_states() -> list[margins.HoldPoint]:
    """The largest end droop second; the largest droop over time third (that is the report's
    other column, not this figure)."""
    return [hold_point(A1X1, 1.0e-6, 0.05e-3), hold_point(A0X1, 6.3e-6, 0.09e-3),
            hold_point(A0X0, 2.0e-6, 0.20e-3), hold_point(A1X0, 3.7e-6, 0.06e-3)]


def test_largest_droop_in_both_orders():
    pts = droop_states()
    for order in orders(pts):
        assert margins.largest_droop(order) is pts[1]


def test_worst_leakage_corner_takes_each_corners_largest_state():
    """The corner holding the largest single state current (in its middle state) is neither the
    corner of the largest first state nor of the largest last, nor of the largest least state;
    corners and states in both orders, the worst corner in the middle."""
    currents = {"ss": [3e-12, 2e-12, 4e-12], "tt": [1e-12, -5e-12, 2e-12],
                "ff": [0.5e-12, 0.6e-12, 0.7e-12]}
    hc = {c: [hold_point(s, i_keeper=i) for s, i in zip(margins.HOLD_STATES, v)]
          for c, v in currents.items()}
    for corners in orders(list(hc)):
        for states in (lambda v: v, lambda v: v[::-1]):
            assert margins.worst_leakage_corner({c: states(hc[c]) for c in corners}) == "tt"


def hold_wave(k: int, high: bool, vdd: float, knots: list[int], dist: list[float]):
    """Transient and operating point of hold state k: x's distance from its rail linear between
    knots (sample indices, 0.1 ns apart), the operating point on the held side."""
    n = np.arange(211)
    d = np.interp(n, knots, dist)
    w = {"time": n * 1e-10, f"h{k}_x": vdd - d if high else d}
    op = {f"i(vq{k}_k)": np.array([2e-12]), f"q{k}_x": np.array([vdd if high else 0.0])}
    return w, op


@pytest.mark.parametrize("k, high, knots, dist, peak, end", [
    # x high: the settled part (from 3 ns) starts above where it ends
    (0, True, [0, 12, 15, 29, 31, 100, 210], [0, 0, 5e-3, 0.3e-3, 0.3e-3, 1e-3, 0.2e-3], 1e-3,
     0.2e-3),
    # x low: the settled part ends above where it starts
    (2, False, [0, 12, 15, 29, 31, 140, 210], [0, 0, 4e-3, 0.1e-3, 0.1e-3, 0.8e-3, 0.5e-3],
     0.8e-3, 0.5e-3),
])
def test_measure_hold_worst_droop_is_the_settled_peak(k, high, knots, dist, peak, end):
    """HoldPoint.worst_droop is the largest distance from the rail after settling: the peak in the
    middle of the window, not its first or last settled sample, not the least, and not the larger
    coupling spike before the 2 ns settling time."""
    state = list(margins.HOLD_STATES)[k]
    vdd = 1.8
    w, op = hold_wave(k, high, vdd, knots, dist)
    p = margins.measure_hold(w, op, k, state, high, vdd, t_state=1e-9)
    assert p.worst_droop == pytest.approx(peak, rel=1e-9, abs=0)
    assert p.droop == pytest.approx(end, rel=1e-9, abs=0)
    assert p.held and p.drift < 0 and p.i_keeper == 2e-12


# --- margins: overwrite ---------------------------------------------------------------------------

R = (1.0, 100.0, 316.2, 1000.0, 3162.0, 10000.0)


def flips_orders(flips: dict) -> list[dict]:
    """The same sweep inserted ascending, descending and shuffled (the least and the greatest R
    in the middle)."""
    rs = sorted(flips)
    shuffled = rs[3:4] + rs[:1] + rs[4:5] + rs[1:2] + rs[5:] + rs[2:3]
    return [{r: flips[r] for r in order} for order in (rs, rs[::-1], shuffled)]


def test_overwrite_extremes_when_the_flip_is_not_monotone():
    """316 ohm flips, 1 kohm does not, 3.16 kohm flips again: the margin is 316 ohm (not the
    largest R that flips), the first failure 1 kohm (not the largest that fails), the delay at
    1 ohm the least R's; in every insertion order."""
    flips = dict(zip(R, (200e-12, 250e-12, 400e-12, None, 900e-12, None)))
    for f in flips_orders(flips):
        o = margins.OverwriteResult("rise", "n", f)
        assert (o.r_max, o.r_fail, o.delay_at_least_r) == (316.2, 1000.0, 200e-12), list(f)


def test_overwrite_extremes_at_the_sweeps_ends():
    """Every R flips: the margin is the greatest, nothing fails. The least R fails: no margin,
    the least R is the failure, no delay there, though larger ones flip."""
    every = dict(zip(R, (200e-12, 210e-12, 220e-12, 230e-12, 240e-12, 250e-12)))
    none = dict(zip(R, (None, 5e-12, None, 6e-12, None, None)))
    for f in flips_orders(every):
        o = margins.OverwriteResult("fall", "p", f)
        assert (o.r_max, o.r_fail, o.delay_at_least_r) == (10000.0, None, 200e-12), list(f)
    for f in flips_orders(none):
        o = margins.OverwriteResult("fall", "p", f)
        assert (o.r_max, o.r_fail, o.delay_at_least_r) == (None, 1.0, None), list(f)


# --- margins: the report and the summary line -----------------------------------------------------

def made_up_margins(reverse: bool) -> list[margins.MarginResult]:
    """tt and ss, each with its own worst keeper state and largest droop state (neither first
    nor last in the report's state order), overwrite sweeps not monotone in R."""
    def pts(droops, currents):
        out = [hold_point(s, d, d * 10, i) for s, d, i in zip(margins.HOLD_STATES, droops,
                                                               currents)]
        return out[::-1] if reverse else out
    hc = {"tt": pts((0.0, 6.3e-6, 0.0, 3.7e-6), (32e-15, 28e-15, 1.44e-12, 80e-15)),
          "ss": pts((0.1e-6, 9.6e-6, 11.6e-6, 0.0), (0.52e-12, -1.19e-12, 1.11e-12, 1.0e-12))}
    if reverse:
        hc = dict(reversed(list(hc.items())))
    ov = {"rise": dict(zip(R, (197e-12, 250e-12, 3.12e-9, None, 4e-9, None))),
          "fall": dict(zip(R, (342e-12, 562e-12, None, None, 1e-9, None)))}
    out = []
    for c in ("tt", "ss"):
        o = {d: margins.OverwriteResult(d, w, flips_orders(ov[d])[2 if reverse else 0])
             for d, w in (("rise", "n"), ("fall", "p"))}
        out.append(margins.MarginResult(c, hc[c], hc, o))
    return out


MARGIN_ROWS = [
    "| tt (tt, 25 C, 1.80 V) | 1.44 pA (A=0 B=1, x low) | 6.3 uV (A=0 B=1, x high) | yes |",
    "| ss (ss, 100 C, 1.60 V) | 1.19 pA (A=0 B=1, x high) | 11.6 uV (A=0 B=1, x low) | yes |",
    "Worst leakage corner (largest keeper current): **tt**.",
    "| tt | rise | n | 316 ohm | 1 kohm | 197 ps | 3.12 ns |",
    "| tt | fall | p | 100 ohm | 316 ohm | 342 ps | 562 ps |",
]


@pytest.mark.parametrize("reverse", [False, True])
def test_margins_report_states_the_extremes(tmp_path, reverse):
    """The 'Leakage corners' rows, the worst leakage corner and the overwrite rows, with the
    states, corners and sweep given in either order."""
    md = margins.write_report(made_up_margins(reverse), out=tmp_path,
                              build=fake_build(tmp_path, ["c2d_1", "c2k_1"]))
    lines = md.read_text().splitlines()
    for row in MARGIN_ROWS:
        assert row in lines, row


@pytest.mark.parametrize("reverse", [False, True])
def test_margins_summary_line_states_the_largest_droop(tmp_path, monkeypatch, capsys, reverse):
    """main()'s printed line per corner, with made-up results in place of the simulations."""
    res = {r.corner: r for r in made_up_margins(reverse)}
    monkeypatch.setattr(margins, "margins", lambda c: res[c])
    monkeypatch.setattr(margins, "overwrite", lambda c: res[c].overwrite)
    monkeypatch.setattr(margins, "write_report", lambda results, out=None: tmp_path / "m.md")
    assert margins.main(["tt", "ss"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:3] == [
        "tt: c2d_1 hold indefinite, worst droop 6.3 uV (A=0 B=1, x high); c2k_1 overwrite margin "
        "rise 316 ohm, fall 100 ohm",
        "ss: c2d_1 hold indefinite, worst droop 11.6 uV (A=0 B=1, x low); c2k_1 overwrite margin "
        "rise 316 ohm, fall 100 ohm",
        "worst leakage corner: tt"]


# --- the case: c-extremes-2, margins report -------------------------------------------------------

STATE = re.compile(r"A=[01] B=[01], x (?:high|low)")


def hold_state(words: str) -> str:
    """A hold state's name as the margins report writes it (margins.HOLD_STATES); ValueError on
    other words."""
    if not STATE.fullmatch(words) or words not in margins.HOLD_STATES:
        raise ValueError(f"hold state not understood: {words!r}")
    return words


def case_hold_point(d: dict) -> margins.HoldPoint:
    """A HoldPoint from one input of the case ({"state", "droop_uV"}); ValueError otherwise."""
    if set(d) != {"state", "droop_uV"} or type(d["droop_uV"]) not in (int, float):
        raise ValueError(f"hold input not understood: {d}")
    return hold_point(hold_state(d["state"]), d["droop_uV"] * 1e-6)


def droop_expect(words: str) -> tuple[float, str]:
    """(droop V, state) from '6.3 uV (A=0 B=1, x high)'; ValueError on other words."""
    m = re.fullmatch(r"(\d+\.\d) uV \((.*)\)", words)
    if not m:
        raise ValueError(f"expectation not understood: {words!r}")
    return float(m.group(1)) * 1e-6, hold_state(m.group(2))


def case_2_entry(where: str) -> dict:
    (e,) = [c for c in json.loads(EXTREMES_2.read_text())["cases"] if c["where"].startswith(where)]
    return e


def test_case_worst_droop_in_both_orders():
    """The case's hold states, in the given order and reversed: the largest droop and its state,
    as the 'Leakage corners' table and the summary line write them."""
    e = case_2_entry("margins report")
    droop, state = droop_expect(e["expect"])
    pts = [case_hold_point(d) for d in e["inputs"]]
    assert len(pts) >= 3
    for order in orders(pts):
        w = margins.largest_droop(order)
        assert (w.droop, w.state) == (pytest.approx(droop, rel=1e-9, abs=0), state)
        assert f"{w.droop * 1e6:.1f} uV ({w.state})" == e["expect"]


@pytest.mark.parametrize("read, words", [
    (hold_state, "A=1 B=0 x high"), (hold_state, "A=2 B=0, x high"),
    (hold_state, "A=1 B=1, x high"), (hold_state, "A=0 B=1, x middle"),
    (case_hold_point, {"state": "A=0 B=1, x high", "droop_mV": 6.3}),
    (case_hold_point, {"state": "A=0 B=1, x high", "droop_uV": "6.3"}),
    (case_hold_point, {"state": "A=0 B=1, x high", "droop_uV": 6.3, "corner": "tt"}),
    (case_hold_point, {"state": "A=0 B=1, x hi", "droop_uV": 6.3}),
    (droop_expect, "6.3 mV (A=0 B=1, x high)"), (droop_expect, "about 6.3 uV (A=0 B=1, x high)"),
    (droop_expect, "6.3 uV (A=0 B=1, x sideways)"), (droop_expect, "6.3 uV"),
])
def test_case_words_not_understood_raise(read, words):
    with pytest.raises(ValueError):
        read(words)


# --- mutex-tau: the fit's bracket -----------------------------------------------------------------

def skews(won: dict) -> list[mutex_tau.SkewPoint]:
    """Resolved points {dt ps: winner}, in the dict's order."""
    return [S(d * 1e-12, w, 300e-12 + abs(d) * 1e-12, 0.0, 0.0) for d, w in won.items()]


def skew_orders(won: dict) -> list[list[mutex_tau.SkewPoint]]:
    """Ascending, descending and shuffled in dt; the shuffle puts the least and the greatest skew
    away from the ends."""
    asc = sorted(won)
    shuffled = [asc[1], asc[5], asc[2], asc[3], asc[0], asc[4]]
    return [skews({d: won[d] for d in o}) for o in (asc, asc[::-1], shuffled)]


def test_balance_bracket_in_every_order():
    """The largest skew won by G2 (-1 ps) and the smallest won by G1 (0.5 ps)."""
    won = {-5.0: "G2", -3.0: "G2", -1.0: "G2", 0.5: "G1", 2.0: "G1", 4.0: "G1"}
    for pts in skew_orders(won):
        assert mutex_tau.balance_bracket(pts) == (-1e-12, 0.5e-12), [p.dt for p in pts]


def test_balance_bracket_with_one_winner_in_every_order():
    """All won by G1: from the least skew less FIT_WINDOW to the least skew; all won by G2: from
    the greatest skew to it plus FIT_WINDOW."""
    w = mutex_tau.FIT_WINDOW
    for winner, want in (("G1", (-6e-12 - w, -6e-12)), ("G2", (5e-12, 5e-12 + w))):
        won = {d: winner for d in (-6.0, -2.0, -1.0, 1.0, 3.0, 5.0)}
        for pts in skew_orders(won):
            assert mutex_tau.balance_bracket(pts) == want, (winner, [p.dt for p in pts])


def test_fit_refuses_a_winner_not_monotone_in_every_order():
    """G2 wins at 2 ps, above G1's 0.5 ps: refused by the bracket and by the fit (the least G2 skew
    or the greatest G1 skew would have let it pass)."""
    won = {-5.0: "G2", -3.0: "G2", 0.5: "G1", 1.0: "G1", 2.0: "G2", 4.0: "G1"}
    for pts in skew_orders(won):
        with pytest.raises(RuntimeError, match="not monotone"):
            mutex_tau.balance_bracket(pts)
        with pytest.raises(RuntimeError, match="not monotone"):
            mutex_tau.fit_tau(pts)


# --- mutex-tau: the report's deepest point and the point at 1 ps ----------------------------------

B = 0.3e-12
# |dt - b| of resolved points: 2 fs the deepest, 0.9 ps nearest 1 ps on the log axis (both in the
# middle); the unresolved points, deeper still and at 1 ps exactly, are not samples of t_res
OFFSETS = (5e-12, -2e-15, 0.9e-12, -3e-13, 1e-10)


def tau_points() -> list[mutex_tau.SkewPoint]:
    pts = [S(B + d, "G1" if d > 0 else "G2", 400e-12 + k * 1e-12, 0.0, 0.0)
           for k, d in enumerate(OFFSETS)]
    return pts[:2] + [S(B + 1e-18, None, None, 0.0, 0.0), S(B + 1e-12, None, None, 0.0, 0.0)] \
        + pts[2:]


def test_deepest_and_nearest_1ps_in_both_orders():
    pts = tau_points()
    for order in orders(pts):
        assert mutex_tau.deepest(order, B) is pts[1]
        assert mutex_tau.nearest_depth(order, B, 1e-12) is pts[4]


@pytest.mark.parametrize("reverse", [False, True])
def test_mutex_report_states_the_deepest_and_1ps_points(tmp_path, reverse):
    """The resolution-time row: |dt - b| of the deepest point and its t_res, the t_res nearest
    1 ps, the two ordinary grant delays; the points in either order."""
    pts = tau_points() + [S(-1e-10, "G2", 90e-12, 0.0, 0.0), S(1e-10, "G1", 88e-12, 0.0, 0.0)]
    pts = pts[::-1] if reverse else pts
    r = mutex_tau.TauResult("mutex2_1", "tt", pts, tau=40e-12, t0=-0.7e-9, balance=B,
                            rms=1e-12, n_fit=len(pts))
    md = mutex_tau.write_report([r], out=tmp_path, build=fake_build(tmp_path, ["mutex2_1"]))
    far = "88 ps / 90 ps" if reverse else "90 ps / 88 ps"
    assert f"| mutex2_1 | tt | 2 fs | 401 ps | 402 ps | {far} |" in md.read_text().splitlines()


# --- mutex-tau: measure on made-up waves ----------------------------------------------------------

def mutex_wave(vdd: float, later: str, winner: str) -> dict:
    """0.1 ns samples to 4 ns, signals linear between knots at sample indices. The earlier request
    crosses 50 % at 1.05 ns, the later at 1.25 ns; the winning grant at 1.55 ns (high until 3 ns),
    the other first bumps to 0.3 VDD (2 to 2.5 ns: the overlap's peak, mid-wave), then crosses
    50 % at 3.45 ns after the winner has fallen."""
    n = np.arange(41)
    early = np.interp(n, [10, 11], [0, vdd])
    late = np.interp(n, [12, 13], [0, vdd])
    win = np.interp(n, [15, 16, 30, 31], [0, vdd, vdd, 0])
    lose = np.interp(n, [19, 20, 25, 26, 34, 35], [0, 0.3 * vdd, 0.3 * vdd, 0.05 * vdd,
                                                   0.05 * vdd, vdd])
    other = {"R1": "R2", "R2": "R1", "G1": "G2", "G2": "G1"}
    sig = {later: late, other[later]: early, winner: win, other[winner]: lose}
    return {"time": n * 1e-10, **{f"m0_{k.lower()}": v for k, v in sig.items()}}


@pytest.mark.parametrize("later, winner", [("R2", "G1"), ("R1", "G2")])
def test_measure_takes_the_peak_overlap_the_later_request_and_the_first_grant(later, winner):
    vdd = 1.8
    p = mutex_tau.measure(mutex_wave(vdd, later, winner), "m0_", 1e-12, vdd)
    assert p.winner == winner
    # from the later request (1.25 ns) to the winner (1.55 ns)
    assert p.t_res == pytest.approx(0.30e-9, rel=1e-9, abs=0)
    assert p.overlap_v == pytest.approx(0.3 * vdd, rel=1e-9, abs=0)
    assert p.overlap_t == pytest.approx(0.5e-9, rel=1e-9, abs=0)
    assert p.dt == 1e-12
