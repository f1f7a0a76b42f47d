"""The referee (referee/) against the Liberty files and the reports: each figure read from the file
as written and compared with a simulation by the referee's own code.

Leakage: every cell's cell_leakage_power, committed and regenerated, at each CI corner, within
referee.leakage.TOLERANCE of the mean static power over the states the inputs force, found from
the extracted netlist without the behaviour model; the simulation settled in gmin.  The verdict
has a case just past and just inside each side of its limit, a case for each of its terms, and
the cases of `c-leakage/case.json` under CASES (conftest.py) with their bad inputs, each read
from its words (words not understood fail).  Damaged Liberty files are patches on copies.

Keeper current: the margins report's held-off currents (each hold state, each corner's worst,
the worst corner) against operating points of c2d_1's extracted netlist at the conditions the
report states, within referee.keeper's tolerance, with the cases at its limits and of each term,
and the cases of `c-keeper-leakage/case.json`; margins.hold() itself against the same points.

Timing, power and pin capacitance: every delay and transition table at every point of its grid
(every point an STA tool reads) against the slowest state its arc occurs in (read from the
statetable), every internal_power table at every point against the most energetic state, every
input's capacitance against the largest charge its source moves, each within 10 %; a table point
no run simulated and a run whose outputs had not settled fail; the cases just past and inside,
the slowest or largest state in either order, and the cases of `c-mutex-release`,
`c-liberty-entries` (with its damaged copies) and `c-liberty-grid` (points no longer judged
before, each with a damaged value that must fail).
"""
from __future__ import annotations

import ast
import copy
import dataclasses
import difflib
import json
import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import CASES, CORNERS, NAMES, TEST_BUILD
from idleringbench.parallel import workers
from referee import arcs, keeper
from referee import leakage as leak
from referee.liberty import read

ROOT = Path(__file__).resolve().parent.parent
LEAK_CASE = CASES / "c-leakage" / "case.json"


def pex_of(name: str) -> Path:
    return TEST_BUILD / "cells" / name / f"{name}.pex.spice"


def committed(corner_name: str) -> Path:
    return ROOT / "lib" / f"idleringbench__{corner_name}.lib"


@pytest.fixture(scope="session")
def leak_sims(built):
    """{corner: {cell: Leakage}} from the committed Liberty's cells and operating conditions."""
    out = {}
    for c in CORNERS:
        lib = read(committed(c))
        out[c] = leak.simulate_library(lib, pex_of, TEST_BUILD / "referee" / "leakage",
                                       workers(len(lib.cells)))
    return out


# ---------------------------------------------------------------- the Liberty files
@pytest.mark.parametrize("corner_name", CORNERS)
def test_committed_leakage_against_the_referee(leak_sims, corner_name):
    lib = read(committed(corner_name))
    assert sorted(lib.cells) == NAMES
    assert leak.judge(lib, leak_sims[corner_name]) == []


@pytest.mark.parametrize("corner_name", CORNERS)
def test_regenerated_leakage_against_the_referee(leak_sims, characterised, corner_name):
    lib = read(characterised[corner_name][1])
    assert leak.judge(lib, leak_sims[corner_name]) == []


# ---------------------------------------------------------------- Liberty copies (patches)
def with_leakage(text: str, cell: str, value: str | None) -> str:
    """The Liberty text with `cell`'s cell_leakage_power set to `value` (a number in the file's
    unit), or its line removed (None)."""
    at = text.index(f'cell ("{cell}")')
    m = re.compile(r"^ *cell_leakage_power : ([^;]+);\n", re.M).search(text, at)
    assert m and m.start() < text.index("pin (", at), cell
    new = "" if value is None else m.group(0).replace(m.group(1), value)
    return text[:m.start()] + new + text[m.end():]


def leak_copy(tmp_path: Path, corner_name: str, cell: str, value: str | None):
    text = committed(corner_name).read_text()
    path = tmp_path / f"{corner_name}_{cell}.lib"
    path.write_text(with_leakage(text, cell, value))
    diff = [l for l in difflib.ndiff(text.splitlines(), path.read_text().splitlines())
            if l[:2] in ("- ", "+ ")]
    # the one line touched: changed (removed and added) or removed
    assert [l[:2] for l in diff] in (["- ", "+ "], ["- "]), diff
    assert all("cell_leakage_power" in l for l in diff), diff
    return read(path)


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("side", [+1, -1])
def test_one_cell_just_past_the_tolerance_fails_alone(leak_sims, tmp_path, corner_name, side):
    """Each cell in turn set just past (1.05 x TOLERANCE) the simulation on one side fails with
    one line naming it; just inside (0.95 x) passes."""
    sims = leak_sims[corner_name]
    for name in NAMES:
        ref = sims[name].mean_forced() * 1e9
        past = leak_copy(tmp_path, corner_name, name, f"{ref * (1 + side * 1.05 * leak.TOLERANCE):.9f}")
        bad = leak.judge(past, sims)
        assert len(bad) == 1 and bad[0].startswith(f"{name}: cell_leakage_power"), bad
        inside = leak_copy(tmp_path, corner_name, name,
                           f"{ref * (1 + side * 0.95 * leak.TOLERANCE):.9f}")
        assert leak.judge(inside, sims) == [], name


@pytest.mark.parametrize("corner_name", CORNERS)
def test_a_cell_without_leakage_or_simulation_fails(leak_sims, tmp_path, corner_name):
    sims = leak_sims[corner_name]
    for name in NAMES:
        assert leak.judge(leak_copy(tmp_path, corner_name, name, None), sims) == \
            [f"{name}: no cell_leakage_power in idleringbench__{corner_name}"]
    lib = read(committed(corner_name))
    fewer = {k: v for k, v in sims.items() if k != NAMES[0]}
    assert leak.judge(lib, fewer) == [f"{NAMES[0]}: in idleringbench__{corner_name} but not "
                                      "simulated"]
    more = dict(sims, extra_1=sims[NAMES[0]])
    assert leak.judge(lib, more) == [f"extra_1: simulated but not in idleringbench__{corner_name}"]


def test_a_simulation_not_settled_in_gmin_fails(leak_sims):
    """One forced state of one cell moved 1.05 % by halving gmin fails; 0.95 % passes."""
    corner_name = CORNERS[0]
    sims = leak_sims[corner_name]
    lib = read(committed(corner_name))
    name = NAMES[0]
    for k, shift, ok in ((0, 1.05, False), (0, 0.95, True), (-1, -1.05, False), (-1, -0.95, True)):
        sols = list(sims[name].solutions)
        forced = [i for i, s in enumerate(sols) if s in sims[name].forced().values()]
        i = forced[k]
        sols[i] = replace(sols[i], power_half=sols[i].power * (1 + shift * leak.GMIN_SETTLED))
        got = leak.judge(lib, dict(sims, **{name: leak.Leakage(name, sols)}))
        assert (got == []) == ok, (shift, got)
        assert ok or (len(got) == 1 and "halving gmin" in got[0]), got


# ---------------------------------------------------------------- the verdict's parts
def sol(inputs, outputs, power, half=None):
    return leak.Solution(inputs, outputs, power, power if half is None else half)


def test_forced_states_are_those_every_start_agrees_on():
    L = leak.Leakage
    p = 1e-12
    cases = {
        "one solution": ([sol((0,), (1,), p)], True),
        "two starts, same outputs and power": ([sol((0,), (1,), p), sol((0,), (1,), p)], True),
        "outputs differ (a held state)": ([sol((0,), (1,), p), sol((0,), (0,), p)], False),
        "between the rails": ([sol((0,), (None,), p)], False),
        "power just past AGREE": ([sol((0,), (1,), p),
                                   sol((0,), (1,), p * (1 + 1.05 * leak.AGREE))], False),
        "power just inside AGREE": ([sol((0,), (1,), p),
                                     sol((0,), (1,), p * (1 + 0.95 * leak.AGREE))], True),
    }
    for what, (sols, forced) in cases.items():
        for order in (sols, sols[::-1]):   # the larger power first and last
            assert (len(L("c", order).forced()) == 1) == forced, what


def test_mean_and_gmin_shift_take_the_right_extremes():
    """gmin_shift is the largest change of any forced state (in either order); the mean is over
    forced states only; a cell with none is an error, not a zero."""
    a = sol((0,), (0,), 2e-12, 2e-12 * 1.002)
    b = sol((1,), (1,), 6e-12, 6e-12 * 1.009)
    held = [sol((2,), (0,), 1e-9, 2e-9), sol((2,), (1,), 1e-6, 1e-6)]
    for sols in ([a, b, *held], [*held, b, a]):
        r = leak.Leakage("c", sols)
        assert r.gmin_shift() == pytest.approx(0.009, rel=1e-6, abs=0)
        assert r.mean_forced() == pytest.approx(4e-12, rel=1e-6, abs=0)
    with pytest.raises(ValueError, match="no input vector forces"):
        leak.Leakage("c", held).mean_forced()


def test_forced_states_are_the_behaviour_models(leak_sims):
    """The states the referee finds forced from the netlist alone are, cell by cell and corner by
    corner, those the behaviour model leaves no choice in (function.dc_states)."""
    from idleringbench import cells as library
    from idleringbench.characterise.function import dc_states
    for corner_name, sims in leak_sims.items():
        for name in NAMES:
            cell = library.get(name)
            lib = read(committed(corner_name)).cells[name]
            want = {tuple(st[p] for p in lib.inputs) for st in dc_states(cell)}
            assert set(sims[name].forced()) == want, (corner_name, name)


def test_a_deck_that_needs_stepping_is_split(monkeypatch, tmp_path):
    """Stepping forgets every nodeset of a deck: the deck is split until the start that needs it
    is alone, and only that start is marked unsettled.  The deck runner is a stand-in that steps
    on any deck holding start 5 and answers each start's own nodeset otherwise."""
    decks = []

    def fake_run(deck, folder, name):
        starts = [int(l.split()[0][2:]) for l in deck if l.startswith("Vs") and "_" not in
                  l.split()[0]]
        decks.append(starts)
        got = {}
        for k in starts:
            ns = next(l for l in deck if l.startswith(".nodeset") and f"v(s{k}_Y)" in l)
            v = float(ns.split("=")[-1])
            got[f"i(vs{k})"] = [-1e-12, -1e-12]
            got[f"v(s{k}_y)"] = [v, v]
        return got, 5 in starts

    monkeypatch.setattr(leak, "run", fake_run)
    pex = tmp_path / "c.spice"
    pex.write_text(".subckt c A B VGND VNB VPB VPWR Y\nX0 Y A VGND VNB n w=1 l=1\n.ends\n")
    r = leak.simulate(pex, "c", ["A", "B"], ["Y"], "tt", 25, 1.8, tmp_path)
    assert len(r.solutions) == 8
    assert [s.settled for s in r.solutions] == [k != 5 for k in range(8)]
    assert decks[0] == list(range(8)) and [5] in decks
    assert sorted(k for d in decks if 5 not in d for k in d) == [k for k in range(8) if k != 5]


# ---------------------------------------------------------------- the shared case
def case_corners(case: dict) -> dict[str, tuple[float, float, dict]]:
    """{corner: (temperature C, VDD V, {input vector: nW})} from keys such as
    'tt (25 C, 1.80 V)' and states such as 'A=0 B=1'; ValueError on other words."""
    out = {}
    for key, states in case["states_forced_by_inputs_nW"].items():
        m = re.fullmatch(r"(\w+) \((-?[0-9.]+) C, ([0-9.]+) V\)", key)
        if not m:
            raise ValueError(f"corner not understood: {key!r}")
        vecs = {}
        for words, nw in states.items():
            if words == "mean":
                continue
            pins = re.fullmatch(r"((?:\w+=[01] ?)+)", words)
            if not pins:
                raise ValueError(f"state not understood: {words!r}")
            vecs[tuple(sorted(tuple(p.split("=")) for p in words.split()))] = nw
        out[m.group(1)] = (float(m.group(2)), float(m.group(3)), vecs, states["mean"])
    return out


def bad_input(words: str, cell: str):
    """A Liberty copy's damage from a bad input's words: (cell, value function of the figure),
    the function returning None for a removed figure; ValueError on other words."""
    if re.fullmatch(rf"a Liberty copy whose {cell} cell_leakage_power is doubled must fail",
                    words):
        return cell, lambda v: f"{2 * v:.6f}"
    if re.fullmatch(r"a Liberty copy with cell_leakage_power removed from one cell must fail, "
                    r"not pass", words):
        return cell, lambda v: None
    raise ValueError(f"bad input not understood: {words!r}")


def test_case_words_read():
    case = json.loads(LEAK_CASE.read_text())
    cs = case_corners(case)
    assert set(cs) >= set(CORNERS)
    cell = case["cell"]
    for w in case["bad_inputs"]:
        assert bad_input(w, cell)[0] == cell
    for w in ("a Liberty copy whose c2_1 cell_leakage_power is halved must fail", ""):
        with pytest.raises(ValueError):
            bad_input(w, cell)
    with pytest.raises(ValueError):
        case_corners({"states_forced_by_inputs_nW": {"tt at 25 C": {"mean": 1}}})
    with pytest.raises(ValueError):
        case_corners({"states_forced_by_inputs_nW": {"tt (25 C, 1.80 V)": {"A B": 1,
                                                                             "mean": 1}}})


@pytest.mark.parametrize("corner_name", CORNERS)
def test_shared_leakage_case(leak_sims, characterised, tmp_path, corner_name):
    """The case's cell at each corner: the Liberty's operating conditions are the case's, the
    referee's forced states and their mean are the case's figures (within 1 %: they are given to
    3 digits), every reachable state's mean too; the Liberty (committed and regenerated) passes,
    and each bad input and the case's gmin-current figure fail."""
    case = json.loads(LEAK_CASE.read_text())
    cell = case["cell"]
    temp, vdd, vecs, mean = case_corners(case)[corner_name]
    lib = read(committed(corner_name))
    assert (lib.temperature, lib.voltage) == (temp, vdd)
    sim = leak_sims[corner_name][cell]
    ins = lib.cells[cell].inputs
    forced = {tuple(sorted((p, str(b)) for p, b in zip(ins, vec))): s.power * 1e9
              for vec, s in sim.forced().items()}
    assert set(forced) == set(vecs)
    for k, nw in vecs.items():
        assert forced[k] == pytest.approx(nw, rel=0.01, abs=0), k
    assert sim.mean_forced() * 1e9 == pytest.approx(mean, rel=0.01, abs=0)
    every = {(s.inputs, s.outputs): s.power for s in sim.solutions if None not in s.outputs}
    assert sum(every.values()) / len(every) * 1e9 == pytest.approx(
        case["all_six_reachable_states_mean_nW"][corner_name], rel=0.01, abs=0)
    assert len(every) == 6
    sims = leak_sims[corner_name]
    for path in (committed(corner_name), characterised[corner_name][1]):
        assert leak.judge(read(path), sims) == []
    figure = lib.cells[cell].leakage * 1e9
    for words in case["bad_inputs"]:
        name, damage = bad_input(words, cell)
        assert leak.judge(leak_copy(tmp_path, corner_name, name, damage(figure)), sims), words
    gmin_figure = case["committed_liberty_nW"][corner_name]
    assert leak.judge(leak_copy(tmp_path, corner_name, cell, f"{gmin_figure:.6f}"), sims)


# ---------------------------------------------------------------- independence
def package_imports(src: str) -> list[str]:
    """What a source imports from idleringbench beyond its process runner (tools)."""
    names = []
    for node in ast.walk(ast.parse(src)):
        if isinstance(node, ast.Import):
            names += [a.name for a in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            names += [f"{node.module}.{a.name}" for a in node.names]
    return [n for n in names if (n == "idleringbench" or n.startswith("idleringbench."))
            and n != "idleringbench.tools"]


def test_the_referee_imports_only_the_process_runner():
    found = {p.name: package_imports(p.read_text())
             for p in sorted((ROOT / "referee").glob("*.py"))}
    assert {k: v for k, v in found.items() if v} == {}
    # seeded: each form the scan must see, and the runner it allows
    for src in ("import idleringbench.characterise.run\n",
                "from idleringbench.characterise import run\n",
                "from idleringbench import views\n", "import idleringbench\n"):
        assert package_imports(src), src
    assert package_imports("from idleringbench import tools\nimport re\n") == []


# ---------------------------------------------------------------- keeper current (margins report)
MARGINS = sorted((ROOT / "reports" / "structures").glob("margins_*.md"))
KEEPER_CASE = CASES / "c-keeper-leakage" / "case.json"
HOLD_CELL = "c2d_1"


def hold_states(rep) -> list[str]:
    return sorted({s for t in rep.hold.values() for s in t} | {s for s, _ in rep.worst.values()})


@pytest.fixture(scope="session")
def keeper_sims(built):
    """{report name: {corner: {state: KeeperOp}}}: the referee's operating points at every corner
    a committed margins report names, for every state it names."""
    from concurrent.futures import ThreadPoolExecutor
    (output,) = read(committed(CORNERS[0])).cells[HOLD_CELL].outputs
    jobs = []
    for path in MARGINS:
        rep = keeper.read_report(path.read_text())
        for c, (process, temp, vdd) in rep.conditions.items():
            jobs.append((path.name, c, process, temp, vdd, hold_states(rep)))

    def one(job):
        name, c, process, temp, vdd, states = job
        return name, c, keeper.simulate(pex_of(HOLD_CELL), HOLD_CELL, output, states, process,
                                        temp, vdd, TEST_BUILD / "referee" / "keeper" / name / c)
    out: dict = {}
    with ThreadPoolExecutor(max_workers=workers(len(jobs))) as pool:
        for name, c, ops in pool.map(one, jobs):
            out.setdefault(name, {})[c] = ops
    return out


def test_there_is_a_margins_report():
    assert MARGINS


@pytest.mark.parametrize("path", MARGINS, ids=lambda p: p.name)
def test_margins_report_keeper_currents_against_the_referee(keeper_sims, path):
    rep = keeper.read_report(path.read_text())
    assert rep.hold and rep.worst and rep.worst_corner
    assert keeper.judge(rep, keeper_sims[path.name]) == []


@pytest.mark.parametrize("corner_name", ["tt", "ss", "ff"])
def test_hold_keeper_currents_against_the_referee(keeper_sims, corner_name):
    """margins.hold() as the product runs it, state by state, against the referee."""
    from idleringbench.structures import margins
    sims = next(iter(keeper_sims.values()))[corner_name]
    pts = margins.hold(corner_name, build=TEST_BUILD, progress=lambda s: None)
    assert {p.state for p in pts} == set(sims)
    for p in pts:
        assert keeper.close(abs(p.i_keeper), sims[p.state].i_keeper), (p, sims[p.state])


def with_cell(text: str, row_start: str, column: int, value: str) -> str:
    """A report copy with one table cell (the row that starts so; column from 0) replaced."""
    lines = text.splitlines()
    (k,) = [i for i, l in enumerate(lines) if l.startswith(row_start)]
    cells = lines[k].split("|")
    cells[column + 1] = f" {value} "
    lines[k] = "|".join(cells)
    return "\n".join(lines) + "\n"


def fmt(a: float) -> str:
    return f"{a * 1e15:.4f} fA"


def test_a_keeper_figure_just_past_the_tolerance_fails_alone(keeper_sims):
    """Each figure of the hold tables and of the corner rows, set just past the tolerance on either
    side of the referee's value (10 % above FLOOR / TOLERANCE, FLOOR below it), fails with one
    line; just inside passes."""
    path = MARGINS[0]
    text = path.read_text()
    sims = keeper_sims[path.name]
    rep = keeper.read_report(text)
    T, F = keeper.TOLERANCE, keeper.FLOOR

    def edits():
        for c, rows in rep.hold.items():
            section = text.index(f"## Hold at {c}")
            for state in rows:
                yield c, sims[c][state].i_keeper, ("hold", section, state)
        for c, (state, _) in rep.worst.items():
            yield c, sims[c][state].i_keeper, ("worst", c)

    for c, ref, where in edits():
        for side in (+1, -1):
            for k, ok in ((1.05, False), (0.95, True)):
                v = ref * (1 + side * k * T) if T * ref > F else ref + side * k * F
                if v <= 0:
                    continue
                if where[0] == "hold":
                    end = text.index("\n## ", where[1])   # the section's table alone
                    body = with_cell(text[where[1]:end], f"| {where[2]} |", 5, fmt(v))
                    copy = text[:where[1]] + body.rstrip("\n") + text[end:]
                else:
                    row = next(l for l in text.splitlines() if l.startswith(f"| {c} ("))
                    state = rep.worst[c][0]
                    copy = with_cell(text, row[:row.index(")") + 1], 1, f"{fmt(v)} ({state})")
                got = keeper.judge(keeper.read_report(copy), sims)
                assert (got == []) == ok, (c, where, side, k, got)
                assert ok or len(got) == 1, got


def test_worst_state_and_corner_are_the_largest(keeper_sims):
    """Naming the least state of a corner, or the corner of the least current, as the worst
    fails; the verdict finds the largest in either order of its inputs."""
    path = MARGINS[0]
    text = path.read_text()
    sims = keeper_sims[path.name]
    rep = keeper.read_report(text)
    for c, (state, _) in rep.worst.items():
        least = min(sims[c].values(), key=lambda o: o.i_keeper)
        row = next(l for l in text.splitlines() if l.startswith(f"| {c} ("))
        copy = with_cell(text, row[:row.index(")") + 1], 1,
                         f"{fmt(least.i_keeper)} ({least.state})")
        got = keeper.judge(keeper.read_report(copy), sims)
        assert got == [f"{c}: worst state reported {least.state!r}, largest current in "
                       f"{state!r}"], got
    tops = {c: max(o.i_keeper for o in ops.values()) for c, ops in sims.items()}
    least_c = min(tops, key=tops.get)
    named = text.replace(f"**{rep.worst_corner}**", f"**{least_c}**")
    assert keeper.judge(keeper.read_report(named), sims) == [
        f"worst leakage corner reported {least_c}, largest current at {rep.worst_corner}"]
    for order in (sims, dict(reversed(list(sims.items()))),
                  {c: dict(reversed(list(ops.items()))) for c, ops in sims.items()}):
        assert keeper.judge(rep, order) == []


def test_the_keeper_verdicts_other_terms(keeper_sims):
    path = MARGINS[0]
    text = path.read_text()
    sims = keeper_sims[path.name]
    rep = keeper.read_report(text)
    c = next(iter(rep.worst))
    row = next(l for l in text.splitlines() if l.startswith(f"| {c} ("))
    gone = keeper.read_report(text.replace(row + "\n", ""))
    assert keeper.judge(gone, sims) == [f"{c}: no leakage corner row"]
    fewer = {k: v for k, v in sims.items() if k != c}
    assert keeper.judge(rep, fewer) == [f"{c}: no operating points"]
    op = max(sims[c].values(), key=lambda o: o.i_keeper)
    for k, ok in ((1.05, False), (0.95, True)):
        moved = dataclasses.replace(op, i_half=op.i_keeper * (1 + k * keeper.TOLERANCE))
        got = keeper.judge(rep, dict(sims, **{c: dict(sims[c], **{op.state: moved})}))
        assert (got == []) == ok and (ok or "halving gmin" in got[0]), got


def test_report_words_read():
    assert keeper.parse_state("A=1 B=0, x high") == ({"A": 1, "B": 0}, True)
    assert keeper.amps("1.44 pA") == pytest.approx(1.44e-12, rel=1e-6, abs=0)
    assert keeper.amps("32.2 fA") == pytest.approx(32.2e-15, rel=1e-6, abs=0)
    for bad in ("A=1 B=0 x high", "A=2, x low", ""):
        with pytest.raises(ValueError):
            keeper.parse_state(bad)
    for bad in ("1.44 pV", "1.44", "pA"):
        with pytest.raises(ValueError):
            keeper.amps(bad)
    with pytest.raises(ValueError):
        keeper.read_report("## Leakage corners\n\n| tt | 1.44 pA (A=0 B=1, x low) | - | yes |\n")


def keeper_bound(words: str) -> tuple[float, float, float]:
    """(ceiling A, factor, floor A) from the case's bound; ValueError on other words."""
    m = re.fullmatch(r"every state at every corner below ([0-9.e-]+) A \(\d+ pA\); a figure "
                     r"reported as the leakage held off agrees with a DC operating point of the "
                     r"same netlist in the same state \(gmin [0-9.e-]+\) within a factor of "
                     r"(\d+) or (\d+) pA, whichever is larger", words)
    if not m:
        raise ValueError(f"bound not understood: {words!r}")
    return float(m.group(1)), float(m.group(2)), float(m.group(3)) * 1e-12


def agrees(a: float, b: float, factor: float, floor: float) -> bool:
    return abs(a - b) <= floor or (b / factor <= a <= b * factor)


def test_shared_keeper_case(keeper_sims):
    """Each state of the case at each of its corners: the margins report's conditions are the
    case's, the referee's operating point agrees with the case's figure, and the product's
    (margins.hold on this run's cells) is below the case's ceiling and agrees with the referee,
    by the case's words."""
    from idleringbench.structures import margins
    case = json.loads(KEEPER_CASE.read_text())
    assert case["cell"] == HOLD_CELL
    ceiling, factor, floor = keeper_bound(case["bound"])
    path = MARGINS[0]
    rep = keeper.read_report(path.read_text())
    for c, cond in case["corners"].items():
        m = re.fullmatch(r"(-?[0-9.]+) C, ([0-9.]+) V", cond)
        assert m and rep.conditions[c][1:] == (float(m.group(1)), float(m.group(2))), (c, cond)
        sims = keeper_sims[path.name][c]
        pts = {p.state: p for p in margins.hold(c, build=TEST_BUILD, progress=lambda s: None)}
        for state, want in zip(case["states"], case["expected_abs_keeper_current_A"][c]):
            ref = sims[state].i_keeper
            assert agrees(ref, want, factor, floor), (c, state, ref, want)
            got = abs(pts[state].i_keeper)
            assert got < ceiling and agrees(got, ref, factor, floor), (c, state, got, ref)
    # the figures the report gave before (a transient's last sample) fail the case's words
    for c, old in (("tt", 16.9e-9), ("ss", 2.61e-9)):
        assert not (old < ceiling)
    with pytest.raises(ValueError):
        keeper_bound("every state below 1e-10 A")


# ---------------------------------------------------------------- timing tables
MUTEX_CASE = CASES / "c-mutex-release" / "case.json"


def grid_points(lib) -> list[tuple[float, float]]:
    """The points simulated: every point of every table's grid in the file (arcs.grid)."""
    return arcs.grid(lib)


def pin_point(lib) -> tuple[float, float]:
    """Where the pin capacitances are judged: the first table's second slew at its first load."""
    t = next(e[n] for c in lib.cells.values() for e in c.timing.values() for n in e
             if n != "timing_sense")
    return t.index_1[1], t.index_2[0]


def sim_cost(lib, name: str) -> int:
    """A cell's simulated set-up edges over its conditions: the long runs start first."""
    from referee.function import Function, conditions
    f = Function(lib.cells[name])
    return sum(1 + len(arcs.start_of(f, c)[1]) for cs in conditions(lib.cells[name]).values()
               for c in cs)


@pytest.fixture(scope="session")
def arc_sims(built):
    """{corner: {cell: [Measured]}}: every condition of every arc at grid_points, at the
    operating conditions of the committed Liberty."""
    from concurrent.futures import ThreadPoolExecutor
    jobs = []
    for c in CORNERS:
        lib = read(committed(c))
        jobs += [(c, lib, name) for name in NAMES]
    jobs.sort(key=lambda j: -sim_cost(j[1], j[2]))

    def one(job):
        c, lib, name = job
        return c, name, arcs.simulate(lib, lib.cells[name], pex_of(name), grid_points(lib),
                                      TEST_BUILD / "referee" / "arcs" / c)
    out: dict = {}
    with ThreadPoolExecutor(max_workers=workers(len(jobs))) as pool:
        for c, name, ms in pool.map(one, jobs):
            out.setdefault(c, {})[name] = ms
    return out


def judge_all(lib, sims) -> list[str]:
    return [b for name in NAMES for b in arcs.judge(lib, lib.cells[name], sims[name])]


@pytest.mark.parametrize("corner_name", CORNERS)
def test_committed_timing_against_the_referee(arc_sims, corner_name):
    """Every delay and transition table of every cell, at every point of its grid, against the
    slowest state its arc occurs in."""
    assert judge_all(read(committed(corner_name)), arc_sims[corner_name]) == []


@pytest.mark.parametrize("corner_name", CORNERS)
def test_regenerated_timing_against_the_referee(arc_sims, characterised, corner_name):
    assert judge_all(read(characterised[corner_name][1]), arc_sims[corner_name]) == []


def with_value(cell, out: str, pin: str, name: str, slew: float, load: float, value: float):
    """A copy of a parsed cell whose one table point is `value` (s)."""
    cell = copy.deepcopy(cell)
    t = cell.timing[(out, pin)][name]
    i = min(range(len(t.index_1)), key=lambda k: abs(t.index_1[k] - slew))
    j = min(range(len(t.index_2)), key=lambda k: abs(t.index_2[k] - load))
    t.values[i][j] = value
    return cell


@pytest.mark.parametrize("corner_name", CORNERS)
def test_a_table_point_just_past_the_tolerance_fails_alone(arc_sims, corner_name):
    """In every cell, each kind of table (delay and transition, rise and fall) of its first arc
    with it, at every point of its grid, set just past the tolerance of the slowest state on
    either side fails with one line naming it; just inside passes."""
    lib = read(committed(corner_name))
    T = arcs.TOLERANCE
    for name in NAMES:
        ms = arc_sims[corner_name][name]
        cell = copy.deepcopy(lib.cells[name])     # one point changed at a time, then put back
        for tab, rise in arcs.TABLES:
            kind = arcs.TABLES[(tab, rise)]
            arc = next(((m.condition.out, m.condition.pin) for m in ms
                        if m.condition.out_rise == rise and tab in
                        cell.timing[(m.condition.out, m.condition.pin)]), None)
            if arc is None:
                continue
            t = cell.timing[arc][tab]
            for i, slew in enumerate(t.index_1):
                for j, load in enumerate(t.index_2):
                    ref = max(getattr(m, kind) for m in ms if (m.condition.out, m.condition.pin)
                              == arc and m.condition.out_rise == rise and (m.slew, m.load) ==
                              (slew, load))
                    was = t.values[i][j]
                    for side in (+1, -1):
                        t.values[i][j] = ref * (1 + side * 1.05 * T)
                        got = arcs.judge(lib, cell, ms)
                        assert len(got) == 1 and tab in got[0], (name, tab, got)
                        t.values[i][j] = ref * (1 + side * 0.95 * T)
                        assert arcs.judge(lib, cell, ms) == [], (name, tab, slew, load)
                    t.values[i][j] = was


def test_a_point_no_run_simulated_fails(arc_sims):
    """The runs of one grid point left out (each point in turn, in one cell a corner): every
    timing and internal_power table of the cell fails there, with a line per table naming the
    point, and nothing else; every point of every table is judged."""
    for corner_name in CORNERS:
        lib = read(committed(corner_name))
        name = NAMES[(CORNERS.index(corner_name) * 5) % len(NAMES)]
        cell, ms = lib.cells[name], arc_sims[corner_name][name]
        n_timing = sum(n != "timing_sense" for e in cell.timing.values() for n in e)
        n_power = sum(len(e) for e in cell.power.values())
        for slew, load in grid_points(lib):
            left = [m for m in ms if (m.slew, m.load) != (slew, load)]
            got = arcs.judge(lib, cell, left)
            assert len(got) == n_timing and all(b.endswith(": no simulation") for b in got), got
            where = f"at slew {slew * 1e9:.4f} ns, load {load * 1e12:.4f} pF"
            assert all(where in b for b in got), (where, got)
            got = arcs.judge_power(lib, cell, left)
            assert len(got) == n_power and all(b.endswith(": no simulation") for b in got), got


def test_a_run_not_settled_fails(arc_sims):
    """One run whose outputs were just past SETTLED x VDD off their rails (before the edge or
    at its end) fails the timing and the power verdict with one line each; just inside passes;
    a run whose levels were not read fails."""
    lib = read(committed(CORNERS[0]))
    for name in ("c2_1", "tog_1"):
        cell, ms = lib.cells[name], arc_sims[CORNERS[0]][name]
        limit = arcs.SETTLED * lib.voltage
        for k in (0, len(ms) - 1):
            for off, ok in ((1.01 * limit, False), (0.99 * limit, True), (None, False)):
                bad = [dataclasses.replace(m, off_rail=off) if q == k else m
                       for q, m in enumerate(ms)]
                for verdict in (arcs.judge, arcs.judge_power):
                    got = verdict(lib, cell, bad)
                    assert (got == []) == ok and (ok or (len(got) == 1 and "off its rail"
                                                         in got[0])), (name, k, off, got)


def test_set_up_edges_that_move_an_output_are_found():
    """Which set-up flips move an output, from the statetable as written: every flip of a
    toggle after its reset is released moves one, a mutex's second request moves none."""
    from referee.function import Function
    for path, want in ((("tog_1", (0, 1), ("T", "R", "T", "T", "R")),
                        [False, True, True, True, False]),
                       (("mutex2_1", (1, 0), ("R2",)), [False]),
                       (("c2r_1", (0, 0, 0), ("A", "B")), [False, True])):
        name, v0, flips = path
        f = Function(read(committed(CORNERS[0])).cells[name])
        assert arcs.moves(f, v0, flips) == want, name
    # a moving flip waits for its load, longer at a larger load; a quiet one does not
    assert arcs.slot_after(68e-15, True) > arcs.slot_after(1e-15, True) > 0
    assert arcs.slot_after(68e-15, False) == arcs.slot_after(1e-15, False) == arcs.QUIET_SLOT
    assert arcs.settle_after(68e-15) > arcs.settle_after(1e-15) > 0


def test_a_missing_table_or_arc_fails(arc_sims):
    lib = read(committed(CORNERS[0]))
    name = "mutex2_1"
    cell, ms = lib.cells[name], arc_sims[CORNERS[0]][name]
    for tab in ("cell_fall", "fall_transition"):
        gone = copy.deepcopy(cell)
        del gone.timing[("G1", "R1")][tab]
        assert arcs.judge(lib, gone, ms) == [f"{name} R1->G1: no {tab} table"]
    extra = copy.deepcopy(cell)
    extra.timing[("G1", "R2")]["cell_fall"] = extra.timing[("G1", "R1")]["cell_fall"]
    assert arcs.judge(lib, extra, ms) == [
        f"{name} R2->G1: a cell_fall table, and no such arc in the function"]
    # the output already at its new level before the edge: the state was not reached
    stuck = [dataclasses.replace(m, before=lib.voltage if m.condition.out_rise else 0.0)
             if k == 0 else m for k, m in enumerate(ms)]
    assert [b for b in arcs.judge(lib, cell, stuck) if "before the edge" in b]
    silent = [dataclasses.replace(m, delay=None) if k == 0 else m for k, m in enumerate(ms)]
    assert any("no delay" in b for b in arcs.judge(lib, cell, silent))


def test_the_slowest_state_sets_the_table():
    """Two states of one arc, 20 % apart, in either order: a table at the slower passes, at the
    faster fails (min taken for max)."""
    from referee.function import Condition
    from referee.liberty import Cell, Library, Table
    lib = Library("l", "tt", 25.0, 1.8, thresholds={})
    c1 = Condition("A", "Y", False, False, (1, 0), (1,), ())
    c2 = Condition("A", "Y", False, False, (1, 1), (1,), ("B",))
    s, l = 1e-11, 1e-14

    def cell(v):
        t = Table([s], [l], [[v]])
        return Cell("c", ["A", "B"], ["Y"], 0.0, timing={("Y", "A"): {
            "timing_sense": "positive_unate", "cell_fall": t, "fall_transition": Table(
                [s], [l], [[1e-10]])}})
    fast = arcs.Measured(c1, s, l, 1.0e-10, 1e-10, 1.8, off_rail=0.0)
    slow = arcs.Measured(c2, s, l, 1.2e-10, 1e-10, 1.8, off_rail=0.0)
    for ms in ([fast, slow], [slow, fast]):
        assert arcs.judge(lib, cell(1.2e-10), ms) == []
        assert len(arcs.judge(lib, cell(1.0e-10), ms)) == 1


def mutex_case_points(case: dict) -> dict:
    """{corner: {(slew s, load F): {side words: s}}} from the case; ValueError on other words."""
    out = {}
    for c, pts in case["measured_ns"].items():
        for words, sides in pts.items():
            m = re.fullmatch(r"slew ([0-9.]+) load ([0-9.]+)", words)
            if not m or set(sides) != {"R2 low", "R2 waiting"}:
                raise ValueError(f"point not understood: {words!r} {sides}")
            out.setdefault(c, {})[(float(m.group(1)) * 1e-9, float(m.group(2)) * 1e-12)] = {
                k: v * 1e-9 for k, v in sides.items()}
    return out


def test_shared_mutex_release_case(arc_sims, characterised, tmp_path):
    """mutex2_1's R1 -> G1 fall: the referee's two states are the case's figures (within 1 %:
    given to 4 digits), the Liberty (committed and regenerated) is within 10 % of the slower at
    every point of the case, and the figure the Liberty gave before (the faster state) fails."""
    case = json.loads(MUTEX_CASE.read_text())
    assert case["cell"] == "mutex2_1"
    for c, pts in mutex_case_points(case).items():
        ms = arc_sims[c]["mutex2_1"]
        for (slew, load), sides in pts.items():
            got = {m.condition.inputs: m.delay for m in ms
                   if (m.condition.pin, m.condition.out, m.condition.out_rise) ==
                   ("R1", "G1", False) and math.isclose(m.slew, slew, rel_tol=1e-6)
                   and math.isclose(m.load, load, rel_tol=1e-6)}
            assert got, (c, slew, load)
            assert got[(1, 0)] == pytest.approx(sides["R2 low"], rel=0.01, abs=0)
            assert got[(1, 1)] == pytest.approx(sides["R2 waiting"], rel=0.01, abs=0)
            slow = max(sides.values())
            for path in (committed(c), characterised[c][1]):
                v = read(path).cells["mutex2_1"].timing[("G1", "R1")]["cell_fall"].at(slew, load)
                assert abs(v - slow) <= 0.10 * slow, (c, slew, load, v, slow)
    lib = read(committed("tt"))
    old = case["committed_liberty_tt_R1_G1_cell_fall_at_slew_0.0100_load_0.0679"] * 1e-9
    bad = with_value(lib.cells["mutex2_1"], "G1", "R1", "cell_fall", 0.01e-9, 0.0679e-12, old)
    assert any("R1->G1 cell_fall" in b for b in arcs.judge(lib, bad, arc_sims["tt"]["mutex2_1"]))
    with pytest.raises(ValueError):
        mutex_case_points({"measured_ns": {"tt": {"slew 1": {"R2 low": 1, "R2 waiting": 1}}}})


# ---------------------------------------------------------------- internal power, pin capacitance
def judge_entries(lib, sims) -> list[str]:
    """Every entry type the arc benches measure: delay, transition, internal power, pin
    capacitance."""
    pin = pin_point(lib)
    return [b for name in NAMES for b in (
        arcs.judge(lib, lib.cells[name], sims[name])
        + arcs.judge_power(lib, lib.cells[name], sims[name])
        + arcs.judge_pin_caps(lib, lib.cells[name], sims[name], *pin))]


@pytest.mark.parametrize("corner_name", CORNERS)
def test_committed_power_and_pin_caps_against_the_referee(arc_sims, corner_name):
    lib = read(committed(corner_name))
    pin = pin_point(lib)
    bad = [b for name in NAMES for b in (
        arcs.judge_power(lib, lib.cells[name], arc_sims[corner_name][name])
        + arcs.judge_pin_caps(lib, lib.cells[name], arc_sims[corner_name][name], *pin))]
    assert bad == []


@pytest.mark.parametrize("corner_name", CORNERS)
def test_regenerated_power_and_pin_caps_against_the_referee(arc_sims, characterised,
                                                            corner_name):
    assert judge_entries(read(characterised[corner_name][1]), arc_sims[corner_name]) == []


def test_power_and_pin_cap_just_past_the_tolerance_fail_alone(arc_sims):
    """In every cell: its first arc's energy at each point, and each input's capacitance, set
    just past the tolerance on either side fails with one line; just inside passes; the most
    energetic state and the largest charge set the figure, in either order of the states."""
    corner_name = CORNERS[0]
    lib = read(committed(corner_name))
    T = arcs.TOLERANCE
    pin = pin_point(lib)
    for name in NAMES:
        cell, ms = lib.cells[name], arc_sims[corner_name][name]
        c0 = ms[0].condition
        tab = arcs.POWER_TABLES[c0.out_rise]
        for slew, load in grid_points(lib):
            same = [m for m in ms if (m.condition.out, m.condition.pin, m.condition.out_rise)
                    == (c0.out, c0.pin, c0.out_rise) and (m.slew, m.load) == (slew, load)]
            ref = max(m.energy for m in same)
            for side in (+1, -1):
                for k, ok in ((1.05, False), (0.95, True)):
                    bad = copy.deepcopy(cell)
                    t = bad.power[(c0.out, c0.pin)][tab]
                    i, j = t.index_1.index(slew), t.index_2.index(load)
                    t.values[i][j] = ref + side * k * T * abs(ref)
                    got = arcs.judge_power(lib, bad, ms)
                    assert (got == []) == ok and (ok or len(got) == 1), (name, got)
            assert arcs.judge_power(lib, cell, same[::-1] + ms) == []
        for p in cell.inputs:
            ref = max(m.charge for m in ms if m.condition.pin == p and
                      (m.slew, m.load) == pin) / lib.voltage
            for side in (+1, -1):
                for k, ok in ((1.05, False), (0.95, True)):
                    bad = copy.deepcopy(cell)
                    bad.pin_cap[p] = ref * (1 + side * k * T)
                    got = arcs.judge_pin_caps(lib, bad, ms, *pin)
                    assert (got == []) == ok and (ok or len(got) == 1), (name, p, got)
            assert arcs.judge_pin_caps(lib, cell, ms[::-1], *pin) == []
            gone = copy.deepcopy(cell)
            del gone.pin_cap[p]
            assert len(arcs.judge_pin_caps(lib, gone, ms, *pin)) == 1


# ---------------------------------------------------------------- c-liberty-entries
ENTRIES_CASE = CASES / "c-liberty-entries" / "case.json"


def transitions_doubled(text: str) -> str:
    def double(m):
        vals = re.sub(r"[0-9]+\.[0-9]+", lambda v: f"{2 * float(v.group(0)):.6f}", m.group(2))
        return m.group(1) + vals
    return re.sub(r"((?:rise|fall)_transition \(\w+\) \{[^}]*?values )(\([^)]*\))", double,
                  text)


def pin_caps_doubled(text: str) -> str:
    return re.sub(r"(direction : input;\n\s*capacitance : )([0-9.]+)",
                  lambda m: f"{m.group(1)}{2 * float(m.group(2)):.6f}", text)


def transitions_exchanged(text: str) -> str:
    return re.sub(r"(rise|fall)_transition", lambda m: {"rise": "fall", "fall": "rise"}[
        m.group(1)] + "_transition", text)


def one_transition_removed(text: str, cell: str) -> str:
    at = text.index(f'cell ("{cell}")')
    m = re.compile(r"\n *rise_transition \(\w+\) \{[^}]*\}").search(text, at)
    return text[:m.start()] + text[m.end():]


def entries_damage(words: str, cell: str):
    """A damaged copy's patch from the case's words; ValueError on other words."""
    w = words.strip()
    if w == "a Liberty copy with every rise_transition/fall_transition doubled must fail":
        return transitions_doubled
    if w == "a copy with every input pin capacitance doubled must fail":
        return pin_caps_doubled
    if w == "a copy with rise_transition and fall_transition exchanged must fail":
        return transitions_exchanged
    if w == "a copy with one cell's transition table removed must fail":
        return lambda text: one_transition_removed(text, cell)
    raise ValueError(f"damaged copy not understood: {words!r}")


def entries_copies(case: dict) -> list[str]:
    """The damaged copies the case's expectation names, one clause each."""
    _, copies = case["expect"].split("; ", 1)
    return copies.split("; ")


def test_entries_case_words_read():
    case = json.loads(ENTRIES_CASE.read_text())
    assert len(entries_copies(case)) == 4
    for w in entries_copies(case):
        entries_damage(w, "c2_1")
    for w in ("a copy with every delay doubled must fail", ""):
        with pytest.raises(ValueError):
            entries_damage(w, "c2_1")


def test_the_patches_touch_only_their_entries():
    """Each patch changes its entries and nothing else: the copy and the file are the same once
    the entries are blanked out of both."""
    text = committed(CORNERS[0]).read_text()
    trans = re.compile(r"(?:rise|fall)_transition (\(\w+\) \{[^}]*\})")
    caps = re.compile(r"(direction : input;\n\s*capacitance : )[0-9.]+")
    for patch, blank in ((transitions_doubled, lambda t: trans.sub("T", t)),
                         (transitions_exchanged, lambda t: trans.sub(r"T \1", t)),
                         (pin_caps_doubled, lambda t: caps.sub(r"\1C", t))):
        bad = patch(text)
        assert bad != text and blank(bad) == blank(text), patch.__name__
    gone = one_transition_removed(text, "c2_1")
    assert gone.count("rise_transition") == text.count("rise_transition") - 1
    assert len(text) - len(gone) < 1000


@pytest.mark.parametrize("corner_name", CORNERS)
def test_shared_liberty_entries_case(corner_name, characterised, arc_sims, tmp_path):
    """c2_1 at the case's points: the referee's delays and transitions are the case's figures
    (within 2 %), the Liberty's (committed and regenerated) within the referee's tolerance of
    them; the Liberty's pin capacitances within 25 % of the case's held-state figures; and each
    damaged copy the case names fails the referee's verdict on every cell."""
    case = json.loads(ENTRIES_CASE.read_text())
    pts = [p for p in case["points_ns_pF"] if p["corner"] == corner_name]
    assert len(pts) == 3
    lib = read(committed(corner_name))
    cond = case["corners"][corner_name]
    m = re.fullmatch(r"(-?[0-9.]+) C, ([0-9.]+) V", cond)
    assert (lib.temperature, lib.voltage) == (float(m.group(1)), float(m.group(2)))
    points = [(p["slew"] * 1e-9, p["load"] * 1e-12) for p in pts]
    ms = arcs.simulate(lib, lib.cells["c2_1"], pex_of("c2_1"), points,
                       TEST_BUILD / "referee" / "entries" / corner_name)
    keys = {"A->Y rise delay": ("A", True, "delay", "cell_rise"),
            "rise_transition": ("A", True, "transition", "rise_transition"),
            "B->Y fall delay": ("B", False, "delay", "cell_fall"),
            "fall_transition": ("B", False, "transition", "fall_transition")}
    for p, (slew, load) in zip(pts, points):
        for words, (pin, rise, kind, tab) in keys.items():
            (got,) = [getattr(x, kind) for x in ms if (x.condition.pin, x.condition.out_rise,
                      x.slew, x.load) == (pin, rise, slew, load)]
            assert got == pytest.approx(p[words] * 1e-9, rel=0.02, abs=0), (p, words, got)
            for path in (committed(corner_name), characterised[corner_name][1]):
                v = read(path).cells["c2_1"].timing[("Y", pin)][tab].at(slew, load)
                assert abs(v - got) <= arcs.TOLERANCE * got, (path.name, p, words, v, got)
    for pin, ff in case["pin_capacitance_fF_held"][corner_name].items():
        assert lib.cells["c2_1"].pin_cap[pin] == pytest.approx(ff * 1e-15, rel=0.25, abs=0), pin
    sims = arc_sims[corner_name]
    assert judge_entries(lib, sims) == []
    text = committed(corner_name).read_text()
    for words in entries_copies(case):
        bad = tmp_path / "bad.lib"
        bad.write_text(entries_damage(words, "c2_1")(text))
        assert judge_entries(read(bad), sims), words


# ---------------------------------------------------------------- c-liberty-grid
GRID_CASE = CASES / "c-liberty-grid" / "case.json"
EDGE = {"rises": True, "falls": False}


def grid_case_arc(words: str) -> tuple[str, bool, str, bool, dict[str, int]]:
    """(input, input rises, output, output rises, {pin: level before the edge}) from the case's
    words, e.g. 'R1 falls -> G1 falls (R2 high and waiting)' (a mutex's other request high, its
    grant low: the hand-over); ValueError on other words."""
    m = re.fullmatch(r"(\w+) (rises|falls) -> (\w+) (rises|falls) \((.+)\)", words.strip())
    if not m:
        raise ValueError(f"arc not understood: {words!r}")
    levels = {}
    for clause in m.group(5).split(", "):
        c = re.fullmatch(r"(\w+(?: and \w+)*) (high|low)( and waiting)?", clause)
        if not c or (c.group(3) and c.group(2) != "high"):
            raise ValueError(f"condition not understood: {clause!r}")
        for pin in c.group(1).split(" and "):
            levels[pin] = int(c.group(2) == "high")
    return m.group(1), EDGE[m.group(2)], m.group(3), EDGE[m.group(4)], levels


def with_table_text(text: str, cell: str, out: str, pin: str, table: str, slew: float,
                    load: float, value: float) -> str:
    """The Liberty text with one point (slew s, load F) of one table set to `value` (s), in the
    file's own format; nothing else changed."""
    at = text.index(f'cell ("{cell}")')
    end = text.find("\n  cell (", at + 1)
    end = len(text) if end < 0 else end
    at = text.index(f'pin ("{out}")', at, end)
    at = text.index(f'related_pin : "{pin}";', at, end)
    g = re.compile(table + r" \(\w+\) \{(.*?)\}", re.S).search(text, at, end)
    body = g.group(1)
    i1 = [float(v) * 1e-9 for v in re.search(r'index_1 \("([^"]*)"\)', body).group(1).split(",")]
    i2 = [float(v) * 1e-12 for v in re.search(r'index_2 \("([^"]*)"\)', body).group(1).split(",")]
    i = min(range(len(i1)), key=lambda k: abs(i1[k] - slew))
    j = min(range(len(i2)), key=lambda k: abs(i2[k] - load))
    vals = re.search(r"values \((.*?)\);", body, re.S)
    rows = list(re.finditer(r'"([^"]*)"', vals.group(1)))
    row = rows[i].group(1).split(", ")
    row[j] = f"{value * 1e9:.6f}"
    start = g.start(1) + vals.start(1) + rows[i].start(1)
    stop = g.start(1) + vals.start(1) + rows[i].end(1)
    return text[:start] + ", ".join(row) + text[stop:]


def test_grid_case_words_read():
    case = json.loads(GRID_CASE.read_text())
    assert case["cases"]
    for e in case["cases"]:
        grid_case_arc(e["arc"])
    assert grid_case_arc("R1 falls -> G1 falls (R2 high and waiting)") == (
        "R1", False, "G1", False, {"R2": 1})
    assert grid_case_arc("R rises -> Y falls (A and B high)") == (
        "R", True, "Y", False, {"A": 1, "B": 1})
    for words in ("B falls -> Y falls", "B falls -> Y falls (A floating)",
                  "B drops -> Y falls (A low)", "B falls -> Y falls (A low and waiting)"):
        with pytest.raises(ValueError):
            grid_case_arc(words)


def test_a_table_patch_touches_one_value():
    """with_table_text changes the one number it names: every point of a table in turn, in the
    committed file, reads back changed there and nowhere else."""
    path = committed(CORNERS[0])
    text = path.read_text()
    lib = read(path)
    t = lib.cells["mutex2_2"].timing[("G1", "R1")]["cell_fall"]
    for i, slew in enumerate(t.index_1):
        for j, load in enumerate(t.index_2):
            bad = with_table_text(text, "mutex2_2", "G1", "R1", "cell_fall", slew, load, 9e-9)
            diff = [ln for ln in difflib.ndiff(text.splitlines(), bad.splitlines())
                    if ln[:1] in "+-"]
            assert len(diff) == 2, diff
            assert diff[0].replace("-", "+", 1).replace(f"{t.values[i][j] * 1e9:.6f}",
                                                        "9.000000") == diff[1]


def test_shared_liberty_grid_case(arc_sims, characterised, tmp_path):
    """Each point of the case, none of them judged before: the referee's run of the stated state
    is the case's simulated figure (within 2 %: given to 4 digits, from decks of its own); the
    Liberty (committed and regenerated) is within the referee's tolerance of the slowest state
    there and of the case's figure; and the committed file with that one value set to the
    case's damaged value fails the referee's verdict, with one line naming that table and point."""
    case = json.loads(GRID_CASE.read_text())
    for e in case["cases"]:
        pin, in_rise, out, out_rise, levels = grid_case_arc(e["arc"])
        kind = arcs.TABLES[(e["table"], out_rise)]
        corner_name, name = e["corner"], e["cell"]
        slew, load = e["slew_ns"] * 1e-9, e["load_pF"] * 1e-12
        lib = read(committed(corner_name))
        cell = lib.cells[name]
        at = [m for m in arc_sims[corner_name][name]
              if (m.condition.pin, m.condition.in_rise, m.condition.out, m.condition.out_rise)
              == (pin, in_rise, out, out_rise) and arcs.key(m.slew, m.load) == arcs.key(slew, load)]
        stated = [m for m in at if all(m.condition.inputs[cell.inputs.index(p)] == v
                                       for p, v in levels.items())]
        assert len(stated) == 1, (e, [m.condition for m in at])
        want = e["simulated_ns"] * 1e-9
        assert getattr(stated[0], kind) == pytest.approx(want, rel=0.02, abs=0), e
        slowest = max(getattr(m, kind) for m in at)
        for path in (committed(corner_name), characterised[corner_name][1]):
            v = read(path).cells[name].timing[(out, pin)][e["table"]].at(slew, load)
            assert abs(v - slowest) <= arcs.TOLERANCE * slowest, (path.name, e, v, slowest)
            assert abs(v - want) <= arcs.TOLERANCE * want, (path.name, e, v)
        bad = tmp_path / f"{corner_name}_{name}.lib"
        bad.write_text(with_table_text(committed(corner_name).read_text(), name, out, pin,
                                       e["table"], slew, load, e["damaged_value_ns"] * 1e-9))
        got = judge_all(read(bad), arc_sims[corner_name])
        where = (f"{name} {pin}->{out} {e['table']} at slew {slew * 1e9:.4f} ns, load "
                 f"{load * 1e12:.4f} pF")
        assert len(got) == 1 and got[0].startswith(where), (e, got)
