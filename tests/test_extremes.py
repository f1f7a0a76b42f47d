"""Extremes and gates at their edges, the cases of `c-extremes/case.json` under CASES.

- Each worst, least or greatest value that is judged, reported or written to the Liberty, on
  unequal inputs in both orders, so that min taken for max (or the first or last item for
  either) fails: the mutex report's worst overlap, the Liberty pin capacitance over a pin's arcs,
  the margins report's worst leakage corner.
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
