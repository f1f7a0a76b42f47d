"""Extremes and gates at their edges, the cases of `c-extremes/case.json` under CASES.

- Each worst, least or greatest value that is judged, reported or written to the Liberty, on
  unequal inputs in both orders, so that min taken for max (or the first or last item for
  either) fails: the mutex report's worst overlap, the Liberty pin capacitance over a pin's arcs,
  the margins report's worst leakage corner; the array report's worst read access, the pad
  buffer report's fastest taper and the spread of the chosen ones, the ring sweep's token- and
  bubble-limited ends and the triangle's larger limit, the monitor's least and greatest edge
  counts and its period bounds, and the Liberty max_capacitance where the slowest row is not the
  last slew (the arbiter's: tests/test_extremes_arbiter.py; the margins and mutex-tau reports':
  tests/test_extremes_margins.py), with the cases of `c-extremes-2/case.json`.
- The gates just past and just inside their limits: the DRC decks on li.3 (one 5 nm grid step
  under the rule fails both decks, exactly the rule passes both), and the re-simulated arc within
  10 % of the Liberty table (10.1 % fails, 9.9 % passes, a missing or garbled file fails).
Damaged inputs are patches on copies.
"""
from __future__ import annotations

import json
import re

import pytest

from conftest import CASES
from idleringbench.structures import margins, mutex_tau

EXTREMES = CASES / "c-extremes" / "case.json"
EXTREMES_2 = CASES / "c-extremes-2" / "case.json"


def case_entry(where: str) -> dict:
    (e,) = [c for c in json.loads(EXTREMES.read_text())["cases"] if c["where"].startswith(where)]
    return e


def skew_point(d: dict) -> mutex_tau.SkewPoint:
    if set(d) != {"dt_ps", "overlap_mV", "both_high_s"}:
        raise ValueError(f"skew point not understood: {d}")
    return mutex_tau.SkewPoint(d["dt_ps"] * 1e-12, "G1", None, d["overlap_mV"] * 1e-3,
                               d["both_high_s"])


def test_mutex_worst_overlap_in_both_orders():
    """The case's two skew points, in both orders: the worst is the 300 mV point; with 2 ps both
    high on the 5 mV point instead, that point (time both high outranks level)."""
    e = case_entry("mutex report")
    m = re.fullmatch(r"(\d+) mV at dt ([0-9.-]+) ps, in both orders; with both_high_s "
                     r"([0-9.e-]+) on the (\d+) mV point instead, that point "
                     r"\(time both high outranks level\)", e["expect"])
    assert m, e["expect"]
    for pts in e["inputs"]:
        r = mutex_tau.TauResult("mutex2_1", "tt", [skew_point(p) for p in pts])
        w = r.worst_overlap
        assert (w.overlap_v, w.dt) == pytest.approx((int(m.group(1)) * 1e-3,
                                                      float(m.group(2)) * 1e-12), rel=1e-6, abs=0)
        low = pytest.approx(int(m.group(4)) * 1e-3, rel=1e-6, abs=0)
        timed = [mutex_tau.SkewPoint(p.dt, p.winner, p.t_res, p.overlap_v,
                                     float(m.group(3)) if p.overlap_v == low else p.overlap_t)
                 for p in r.points]
        w = mutex_tau.TauResult("mutex2_1", "tt", timed).worst_overlap
        assert w.overlap_v == low and w.overlap_t == float(m.group(3))


def test_margins_worst_leakage_corner_in_both_orders():
    e = case_entry("margins report")
    want = re.fullmatch(r"(\w+), then (\w+)", e["expect"]).groups()
    P = margins.HoldPoint
    for currents, corner_name in zip(e["inputs"], want):
        hc = {c: [P("s", True, 0, 0, 0, i, None)] for c, i in currents.items()}
        for order in (hc, dict(reversed(list(hc.items())))):
            assert margins.worst_leakage_corner(order) == corner_name


def test_pin_capacitance_is_the_greatest_in_both_orders():
    """The Liberty's capacitance of a pin with several arcs is the greatest of their charges."""
    from idleringbench.characterise.run import greatest_caps
    e = case_entry("Liberty pin capacitance")
    assert "the greatest" in e["expect"]
    want = re.search(r"([0-9.]+) fF both times", e["expect"]).group(1)
    for caps in e["inputs"]:
        got = greatest_caps([("A", c) for c in caps] + [("B", 1e-15)])
        assert got == {"A": pytest.approx(float(want) * 1e-15, rel=1e-6, abs=0), "B": 1e-15}


def gate_cases(gate: str) -> list[str]:
    (g,) = [g for g in json.loads(EXTREMES.read_text())["gates_just_past"]
            if g["gate"].startswith(gate)]
    return g["cases"]


def li_gap_cases() -> list[tuple[float, bool]]:
    """(gap um, fails) from the case's words; ValueError on other words."""
    out = []
    for words in gate_cases("DRC (both decks) on li.3"):
        m = re.fullmatch(r"(?:two li1 shapes |exactly )([0-9.]+) um apart(?: \(.*\))?: "
                         r"(fails|passes)", words)
        if not m:
            raise ValueError(f"gate case not understood: {words!r}")
        out.append((float(m.group(1)), m.group(2) == "fails"))
    return out


def test_li_gap_cases_read_and_sit_at_the_rule():
    from idleringbench.tech import RULES, um
    cases = li_gap_cases()
    assert {fails for _, fails in cases} == {True, False}
    for gap, fails in cases:
        # one 5 nm grid step under the rule fails, the rule itself passes
        assert um(gap) == RULES.li_s - (1 if fails else 0), (gap, fails)


@pytest.mark.parametrize("gap,fails", li_gap_cases())
def test_li_spacing_gate_at_its_edge(built, tmp_path, gap, fails):
    """c2_1 with one li1 shape widened to `gap` from its neighbour: both DRC decks flag it one grid
    step under li.3, neither at li.3 exactly (the damage is the fault campaign's spacing cut, on
    a copy)."""
    from idleringbench import cells as library
    from idleringbench.build import check_layout
    from idleringbench.check.faults import spacing_cut
    from idleringbench.tech import site_size, um
    cell = library.get("c2_1")
    damaged, _ = spacing_cut(cell, cell.create_layout(), space=um(gap))
    folder = tmp_path / "c2_1"
    folder.mkdir()
    damaged.write(folder)
    rep = check_layout("c2_1", folder, cell.sites * site_size()[0], klayout=True)
    if fails:
        assert rep.magic_drc > 0 and rep.klayout_drc > 0, (rep.magic_drc, rep.klayout_drc)
    else:
        assert rep.magic_drc == 0 and rep.klayout_drc == 0, (rep.magic_drc, rep.klayout_drc)


# ---------------------------------------------------------------- c-extremes-2 and the reports
def orders(items: list) -> list[list]:
    """The items as given, reversed, and with the first moved to the end (with three or more, an
    item that was first or last stands in the middle once)."""
    return [list(items), list(items)[::-1], list(items)[1:] + list(items)[:1]]


def case_2_entry(where: str) -> dict:
    (e,) = [c for c in json.loads(EXTREMES_2.read_text())["cases"] if c["where"].startswith(where)]
    return e


def array_case(e: dict) -> tuple[list[tuple[int, float]], tuple[int, float]]:
    """(op index, access s) inputs and the expected worst from the array case's words;
    ValueError on other words."""
    ins = []
    for d in e["inputs"]:
        if set(d) != {"read", "access_ps"}:
            raise ValueError(f"array input not understood: {d}")
        ins.append((int(d["read"]), d["access_ps"] * 1e-12))
    m = re.fullmatch(r"([0-9.]+) ps \(read (\d+)\)", e["expect"])
    if not m:
        raise ValueError(f"expectation not understood: {e['expect']!r}")
    return ins, (int(m.group(2)), float(m.group(1)) * 1e-12)


def test_array_worst_access_in_every_order():
    """The array case's reads in every order: the slowest read and its operation; the fastest
    (min for max) or the first or last read fails."""
    from idleringbench.structures.array import worst_access
    ins, (k, t) = array_case(case_2_entry("array report"))
    assert len({a for _, a in ins}) == len(ins) >= 3
    for order in orders(ins):
        got = worst_access(order)
        assert got[0] == k and got[1] == pytest.approx(t, rel=1e-9, abs=0), order
    assert worst_access([]) is None
    for bad in ({"inputs": [{"read": 1}], "expect": "1 ps (read 1)"},
                {"inputs": [], "expect": "1033 ps (op 11)"}):
        with pytest.raises(ValueError):
            array_case(bad)


def test_case_2_names_every_report_it_judges():
    """Every entry of the case is judged by one of the extremes tests (here, the arbiter's or
    the margins'): an entry of another report would be judged by none."""
    wheres = [c["where"] for c in json.loads(EXTREMES_2.read_text())["cases"]]
    assert wheres and all(w.startswith(("margins report", "array report", "arbiter report"))
                          for w in wheres), wheres


def test_padbuffer_fastest_taper_and_spread_in_every_order():
    """The fastest taper is the least t_p (not the first, the last or the slowest), in any order
    of the tapers; the spread of the chosen tapers is greatest over least."""
    from idleringbench.structures.padbuffer import fastest_taper, spread
    tps = {2: ([1, 8], 3.1e-10), 3: ([1, 4, 16], 2.2e-10), 4: ([1, 3, 8, 22], 2.5e-10),
           5: ([1, 2, 5, 11, 26], 2.9e-10)}     # N: (stage sizes, t_p)
    for order in orders(list(tps.items())):
        assert fastest_taper(dict(order)) == 3
    for order in orders([2.0, 3.0, 2.5]):
        assert spread(order) == pytest.approx(0.5, rel=1e-12, abs=0)


def test_ring_ends_in_every_order():
    """The token-limited end is the oscillating ring with the fewest tokens, the bubble-limited
    end the one with the most, whatever order the sweep's rings come in; a ring that does not
    oscillate is neither."""
    from idleringbench.structures.ring import RingResult, ends, latencies
    n = 9
    rings = [RingResult(n, 2, 1.8e-9), RingResult(n, 1, 3.6e-9), RingResult(n, 4, 4.0e-9),
             RingResult(n, 3, 2.4e-9), RingResult(n, 5, None)]
    for order in orders(rings):
        first, last = ends(order)
        assert (first.tokens, last.tokens) == (1, 4), order
        df, dr = latencies(order, n)
        assert df == pytest.approx(3.6e-9 * 1 / n, rel=1e-12, abs=0)
        assert dr == pytest.approx(4.0e-9 * (n - 8) / (2 * n), rel=1e-12, abs=0)
    assert ends([RingResult(n, 1, None)]) == (None, None)


def test_ring_triangle_takes_the_larger_limit():
    """P = max(N df / T, 2 N dr / (N - 2T)): with few tokens the forward limit is the larger,
    with many the reverse; either taken for the other fails."""
    from idleringbench.structures.ring import triangle
    n, df, dr = 9, 0.2e-9, 0.15e-9
    assert triangle(n, df, dr, 1) == pytest.approx(n * df, rel=1e-12, abs=0)
    assert triangle(n, df, dr, 4) == pytest.approx(2 * n * dr / (n - 8), rel=1e-12, abs=0)


def test_monitor_edge_counts_and_period_bounds():
    """The edges the window surely held (inside by more than the aperture) are the least count,
    those it may have held the greatest, in any order of the edges; the count's period bounds
    are (least, greatest) of the periods it allows."""
    from idleringbench.structures import monitor as M
    a, b, ap = 10e-9, 20e-9, M.APERTURE
    edges = [a - 2 * ap, a + 0.5 * ap, 12e-9, 15e-9, b - 0.5 * ap, b + 2 * ap]
    for order in orders(edges):
        assert M.edge_counts(order, a, b) == (2, 4), order
    ring = M.R.RingResult(9, 3)
    res = M.MonitorResult("tt", 9, 3, 2, 8, 1000e-9, ring, 2e-9, count=100)
    lo, hi = res.implied_bounds
    assert lo == pytest.approx(1000e-9 / (101 * 4), rel=1e-12, abs=0)
    assert hi == pytest.approx(1000e-9 / (99 * 4), rel=1e-12, abs=0)
    assert lo < res.implied_period < hi


def test_max_capacitance_where_an_early_slew_is_the_slowest():
    """views.liberty.max_capacitance where the row that reaches the limit first is the first
    slew's, then a middle one's, in either order of two arcs: reading one row (the last) alone
    fails."""
    from collections import namedtuple
    from types import SimpleNamespace
    from idleringbench.characterise.arcs import LOADS, SLEWS, ArcPoint
    from idleringbench.views.liberty import max_capacitance
    arc = namedtuple("arc", "pin out")
    for slow in (SLEWS[0], SLEWS[2]):
        def table(scale):
            return {(sl, l): ArcPoint(None, scale * l / LOADS[-1] * (2.0 if sl == slow else 1.0),
                                      0.0) for sl in SLEWS for l in LOADS}
        # the slow row reaches 1.5 ns where 2 x 2 ns x l / L = 1.5 ns, as the file writes it
        row = [round(4.0 * l / LOADS[-1], 6) for l in LOADS]
        j = next(k for k, v in enumerate(row) if v > 1.5)
        want = LOADS[j - 1] + (LOADS[j] - LOADS[j - 1]) * (1.5 - row[j - 1]) / (
            row[j] - row[j - 1])
        for order in ([(arc("A", "Y"), 2e-9), (arc("B", "Y"), 1e-9)],
                      [(arc("B", "Y"), 1e-9), (arc("A", "Y"), 2e-9)]):
            res = SimpleNamespace(tables={a: table(k) for a, k in order})
            assert max_capacitance(res, "Y", 1.5e-9) == pytest.approx(want, rel=1e-9, abs=0)


def test_padbuffer_stage_count_is_at_least_one():
    """N = round(ln F / ln f) and never under 1: a load of under sqrt(f) unit gates rounds to 0
    stages and takes 1 (min taken for that floor gives 0), a large one takes its own count."""
    from idleringbench.structures.padbuffer import stages
    assert stages(1.5, 4.0) == 1
    assert stages(4.0 ** 3, 4.0) == 3
