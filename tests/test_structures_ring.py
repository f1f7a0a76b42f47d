"""Test structures at small sizes, tt and ss: token ring, delay chain, addressable array.
Each check is paired with a seeded fault it must catch."""
import dataclasses

import numpy as np
import pytest

from idleringbench.characterise.measure import delay
from idleringbench.characterise.spice import TMAX
from idleringbench.cli import main
from idleringbench.structures import array as A
from idleringbench.structures import chain as C
from idleringbench.structures import ring as R
from idleringbench.structures.netlist import StructureError

from conftest import CORNERS, TEST_BUILD

NEEDED = ("mpstage_1", "c2_1", "c2r_1")


@pytest.fixture(scope="session")
def cells_ok(built):
    for n in NEEDED:
        assert built[n].ok, built[n].line()


# ---- parameters and patterns (no simulation) ------------------------------------------------

@pytest.mark.parametrize("stages,tokens,msg", [
    (2, 1, "at least 3 stages"), (5, 0, "at least 1 token"), (5, 5, "fewer than stages"),
    (5, 3, "leaves no bubble"), (9, 5, "at most 4 tokens")])
def test_ring_rejects_impossible(stages, tokens, msg, capsys):
    with pytest.raises(StructureError, match=msg):
        R.check_ring(stages, tokens)
    assert main(["ring", "--stages", str(stages), "--tokens", str(tokens)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and msg in err[0]


@pytest.mark.parametrize("argv", [["chain", "--cell", "mpstage_1"], ["chain", "--length", "3"],
                                  ["chain", "--cell", "nope"], ["array", "--rows", "3"],
                                  ["array", "--cols", "16"], ["ring", "--corner", "xx"]])
def test_structure_cli_bad_input(argv, capsys):
    assert main(argv) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_token_pattern():
    for n in range(3, 16):
        for t in range(1, (n - 1) // 2 + 1):
            y = R.make_pattern(n, t)
            assert R.count_tokens(y) == t
            assert y[0] == 1 and y[1] == 0          # stage 0 holds a valid token
    # seeded fault: a pattern for one token more is counted as such
    assert R.count_tokens(R.make_pattern(7, 2)) != 1


# ---- ring -----------------------------------------------------------------------------------

RING_N = 5
RING_SPECS = [R.RingSpec(RING_N, 1, divide=1), R.RingSpec(RING_N, 2, divide=1)]
STUCK = "r1_"     # seeded fault on the second ring's copy of its netlist: divider_stuck
INVERTERS = [RING_N, RING_N - 1]      # the even one is a seeded fault: it latches
REAL_RING_BENCH = R.ring_bench


def divider_stuck(bench, prefix):
    """A copy of a ring's bench whose divider has no feedback inverter: each flip-flop's D is
    tied to its Q (a 1 ohm resistor in place of the kit inv_1), so it never toggles."""
    lines = []
    for line in bench.lines:
        tok = line.split()
        if tok and tok[0].startswith(f"X{prefix}fi"):
            k = tok[0].removeprefix(f"X{prefix}fi")
            line = f"R{prefix}fb{k} {prefix}q{k} {prefix}d{k} 1"
        lines.append(line)
    return dataclasses.replace(bench, lines=lines)


def seeded_ring_bench(spec, prefix, build, vdd):
    b, meta = REAL_RING_BENCH(spec, prefix, build, vdd)
    return (divider_stuck(b, prefix) if prefix == STUCK else b), meta


@pytest.fixture(scope="session", params=CORNERS)
def ring(request, cells_ok):
    with pytest.MonkeyPatch.context() as m:
        m.setattr(R, "ring_bench", seeded_ring_bench)
        rings, invs, wave, t0s = R.simulate(RING_SPECS, request.param, TEST_BUILD, INVERTERS)
    return request.param, rings, invs, wave, t0s


def test_the_stuck_divider_patch_changes_only_the_feedback_on_a_copy(cells_ok):
    """The patch replaces the divider's feedback inverters alone, on a copy: the ring's own
    netlist stays as the product writes it."""
    good, _ = R.ring_bench(RING_SPECS[1], STUCK, TEST_BUILD, 1.8)
    before = list(good.lines)
    bad = divider_stuck(good, STUCK)
    assert good.lines == before
    assert sorted(set(good.lines) - set(bad.lines)) == [l for l in before
                                                        if l.startswith(f"X{STUCK}fi")]
    assert sorted(set(bad.lines) - set(good.lines)) == [f"R{STUCK}fb0 {STUCK}q0 {STUCK}d0 1"]


@pytest.mark.proves("ring")
def test_ring_holds_the_placed_tokens(ring):
    c, rings, _, wave, t0s = ring
    for spec, r in zip(RING_SPECS, rings):
        assert r.period is not None, (c, r.errors)
        assert r.tokens_measured == spec.tokens, (c, r)
    # seeded fault: the 2-token ring claimed as a 1-token ring is caught by its measured tokens
    vdd = {"tt": 1.8, "ss": 1.6}[c]
    wrong = dataclasses.replace(RING_SPECS[1], tokens=1)
    bad = R.measure_ring(wave, wrong, "r1_", vdd, t0s[1])
    assert any("claims 1" in e for e in bad.errors), bad.errors


@pytest.mark.proves("ring.tokens")
def test_ring_period_follows_the_triangle(ring):
    """5 stages: 1 token is token-limited (P = N df), 2 tokens leave one bubble and are
    bubble-limited (P = 2 N dr); with df ~ dr (the stage's forward and reverse paths are the same
    C-element) the 2-token ring is about twice as slow."""
    _, rings, *_ = ring
    p1, p2 = rings[0].period, rings[1].period
    assert on_triangle(p1, p2), (p1, p2)
    # seeded faults: the two rings' periods labelled with each other's token counts, and a ring
    # that kept 1 token where 2 were placed (its period the 1-token one)
    assert not on_triangle(p2, p1)
    assert not on_triangle(p1, p1)
    # just inside and just past each limit of the ratio
    assert on_triangle(1.0, 1.51) and not on_triangle(1.0, 1.49)
    assert on_triangle(1.0, 2.49) and not on_triangle(1.0, 2.51)


def on_triangle(p1: float, p2: float) -> bool:
    """The 5-stage ring's 2-token period against its 1-token one: about 2 (1.5 to 2.5)."""
    return 1.5 < p2 / p1 < 2.5


@pytest.mark.proves("ring")
def test_ring_divider(ring):
    _, rings, *_ = ring
    good, stuck = rings
    assert not good.errors, good.errors
    # exactly 2 ring periods P; each edge lies within its time step (TMAX at most), so the divided
    # period (2 edges at least) and twice the ring's (3 at least) are each off by 2 TMAX at most:
    # 2 TMAX / P of 2 P, 0.99 % tt and 0.71 % ss (measured 0.001 %), never above the 1 % it was
    assert abs(good.divided_period / (2 * good.period) - 1) <= min(0.01, 2 * TMAX / good.period)
    assert good.energy_per_transition > 0
    # seeded fault: no feedback inverter, the divider never toggles and the check says so
    assert any("does not toggle" in e for e in stuck.errors), stuck.errors


@pytest.mark.proves("ring")
def test_inverter_ring(ring):
    c, _, invs, *_ = ring
    (m, p), (m_even, p_even) = invs
    assert p is not None, f"{m}-stage inverter ring does not oscillate at {c}"
    assert 10e-12 < p / (2 * m) < 100e-12       # inv_1 stage delay, lightly loaded
    # seeded fault: an even ring latches and the same measure reports no period
    assert p_even is None


@pytest.mark.proves("ring")
def test_ring_report(ring, tmp_path):
    c, rings, invs, wave, _ = ring
    path = R.write_report(rings, RING_N, INVERTERS[0], invs[0][1], c, tmp_path / "ring.md",
                          True, wave, 1, build=TEST_BUILD)
    text = path.read_text()
    assert "| 1 | 2 | 3 |" in text and "cannot oscillate" in text
    assert path.with_suffix(".png").read_bytes()[:4] == b"\x89PNG"


# ---- chain ----------------------------------------------------------------------------------

CHAIN_CELL, CHAIN_N, CUT = "c2_1", 8, 3


@pytest.fixture(scope="session", params=CORNERS)
def chain(request, cells_ok):
    c = request.param
    res, wave = C.simulate(CHAIN_CELL, CHAIN_N, c, TEST_BUILD, cuts=(None, CUT))
    lib = C.liberty_for(CHAIN_CELL, c, TEST_BUILD, [TEST_BUILD / "lib" / f"idleringbench__{c}.lib"])
    return c, res, lib, wave


# 5 %: the measured stages' tpLH agree within 0.04 % (tt, 218.76 to 218.85 ps) and 0.01 % (ss);
# the stage the ideal 53 ps ramp drives is 16 % (tt) / 18 % (ss) faster and must fall outside
STAGE_SPREAD = 0.05


def stages_agree(delays) -> bool:
    return max(delays) / min(delays) < 1 + STAGE_SPREAD


@pytest.mark.proves("chain")
def test_chain_propagates(chain):
    c, (good, cut), _, wave = chain
    assert not good.errors, good.errors
    assert 0 < good.tpLH < 1e-9 and 0 < good.tpHL < 1e-9
    assert 0 < good.tr < 1e-9 and 0 < good.tf < 1e-9 and good.energy > 0
    # per-stage delays inside the chain agree (the measured stages see the same slew and load)
    lh = [a for _, a, _ in good.per_stage]
    assert stages_agree(lh), lh
    # seeded: the stage the ideal input ramp drives (not a chain's slew) among them
    vdd = {"tt": 1.8, "ss": 1.6}[c]
    first = delay(wave["time"], wave["c0_n0"], wave["c0_n1"], vdd, True, True)
    assert not stages_agree(lh + [first]), first
    # just inside and just past the limit
    assert stages_agree([1.0, 1.0 + 0.99 * STAGE_SPREAD])
    assert not stages_agree([1.0, 1.0 + 1.01 * STAGE_SPREAD])
    # seeded fault: a stage with its inputs cut from the previous one stops the wave
    assert any(f"stage {CUT}'s output never rises" in e for e in cut.errors), cut.errors


@pytest.mark.proves("chain")
def test_chain_matches_liberty(chain):
    c, (good, _), lib, _ = chain
    vdd = {"tt": 1.8, "ss": 1.6}[c]
    cmp = C.compare_liberty(good, lib, vdd)
    assert not C.liberty_mismatches(good, cmp), C.liberty_mismatches(good, cmp)
    # seeded fault: a Liberty with its delays halved is caught
    halved = dict(lib.tables)
    for key, (x, y, v) in lib.tables.items():
        if key[1] in ("cell_rise", "cell_fall"):
            halved[key] = (x, y, v * 0.5)
    bad = C.compare_liberty(good, dataclasses.replace(lib, tables=halved), vdd)
    assert any(m.startswith("tp") for m in C.liberty_mismatches(good, bad))
    # just inside and just past the bound: the Liberty's delays scaled until the chain's largest
    # delay ratio to it (tpLH, +10 %) is 0.999 and 1.001 of 1 + LIB_TOLERANCE
    ratio = max(getattr(good, k) / ((cmp["A"][k] + cmp["B"][k]) / 2)
                for k in ("tpLH", "tpHL", "tp"))
    for k, ok in ((0.999, True), (1.001, False)):
        s = ratio / (1 + k * C.LIB_TOLERANCE)
        scaled = {key: (x, y, v * s if key[1] in ("cell_rise", "cell_fall") else v)
                  for key, (x, y, v) in lib.tables.items()}
        near = C.compare_liberty(good, dataclasses.replace(lib, tables=scaled), vdd)
        assert (not C.liberty_mismatches(good, near)) is ok, (k, C.liberty_mismatches(good, near))


def test_interpolation_is_bilinear():
    x, y = np.array([0.0, 1.0, 2.0]), np.array([0.0, 10.0])
    v = np.array([[0.0, 10.0], [1.0, 11.0], [2.0, 12.0]])
    assert C._interp((x, y, v), 0.5, 5.0) == pytest.approx(5.5)
    assert C._interp((x, y, v), 3.0, 0.0) == pytest.approx(3.0)     # linear beyond the axis


# ---- array ----------------------------------------------------------------------------------

_ARRAY = {}
SEEDED = "a1_"     # the prefix of the array that the seeded copy replaces


def mux_selects_swapped(bench, prefix):
    """A copy of an array's bench whose first two mux levels take each other's address bit
    (level 0 selects with a1, level 1 with a0): reading address 1 returns cell 2, and 2 cell 1."""
    swap = {f"{prefix}a0": f"{prefix}a1", f"{prefix}a1": f"{prefix}a0"}
    muxes = (f"X{prefix}mx0_", f"X{prefix}mx1_")
    lines = [" ".join(swap.get(t, t) for t in l.split()) if l.startswith(muxes) else l
             for l in bench.lines]
    return dataclasses.replace(bench, lines=lines)


def seeded_array_bench(cell, rows, cols, ops, prefix, build, vdd, t_op):
    """A.array_bench, with the bench under SEEDED replaced by its mux_selects_swapped copy."""
    b, t_reset = REAL_ARRAY_BENCH(cell, rows, cols, ops, prefix, build, vdd, t_op)
    return (mux_selects_swapped(b, prefix) if prefix == SEEDED else b), t_reset


REAL_ARRAY_BENCH = A.array_bench


def _array(c):
    """The 2 x 2 array at corner c, simulated once per session (array and array_tt share it); at
    tt a seeded copy (mux selects swapped, patched into a copy of the netlist) runs beside it in
    the same session: it tests the check."""
    if c not in _ARRAY:
        with pytest.MonkeyPatch.context() as m:
            if c == "tt":
                m.setattr(A, "array_bench", seeded_array_bench)
            res, wave, ops, t_op, t_reset = A.simulate(2, 2, "c2r_1", c, TEST_BUILD,
                                                       ops=A.small_ops(2, 2),
                                                       arrays=2 if c == "tt" else 1)
        _ARRAY[c] = c, res, ops, wave, t_op, t_reset
    return _ARRAY[c]


def test_the_seeded_mux_patch_changes_only_mux_selects_on_a_copy(cells_ok):
    """The patch touches the S pins of the first two mux levels alone, on a copy: the array's own
    netlist stays as the product writes it."""
    cell, ops = A.check_array(2, 2, "c2r_1"), A.small_ops(2, 2)
    good, _ = A.array_bench(cell, 2, 2, ops, SEEDED, TEST_BUILD, 1.8, 1e-9)
    before = list(good.lines)
    bad = mux_selects_swapped(good, SEEDED)
    assert good.lines == before
    changed = [(g, b) for g, b in zip(good.lines, bad.lines) if g != b]
    assert sorted(g.split()[0] for g, _ in changed) == ["Xa1_mx0_0", "Xa1_mx0_1", "Xa1_mx1_0"]
    for g, b in changed:
        diff = [(x, y) for x, y in zip(g.split(), b.split()) if x != y]
        assert diff in ([("a1_a0", "a1_a1")], [("a1_a1", "a1_a0")]), diff


@pytest.fixture(scope="session", params=CORNERS)
def array(request, cells_ok):
    return _array(request.param)


@pytest.fixture(scope="session")
def array_tt(cells_ok):
    return _array("tt")


@pytest.mark.proves("array")
def test_array_writes_and_reads(array):
    c, (good, *swapped), *_ = array
    assert not good.errors, good.errors
    reads = {addr: got for _, addr, _, got in good.reads}
    assert reads == {0: 0, 1: 1, 2: 0, 3: 0}
    assert good.access is not None and good.access < 1e-9


@pytest.mark.proves("array")
def test_array_read_check_catches_a_swapped_mux(array_tt):
    c, (good, swapped), *_ = array_tt
    # seeded fault: mux select bits swapped, reading address 1 returns cell 2 (and 2 returns 1)
    assert any("read 1" in e for e in swapped.errors), swapped.errors
    assert any("read 2" in e for e in swapped.errors), swapped.errors


@pytest.mark.proves("array")
def test_array_state_check_catches_a_misdirected_write(array):
    """Every cell's Y is checked after every operation: judged against a sequence whose first
    write went to cell 0 (a decoder hitting the wrong cell), the simulated array disagrees on
    cells 0 and 1."""
    c, _, ops, wave, t_op, t_reset = array
    vdd = {"tt": 1.8, "ss": 1.6}[c]
    wrong = [A.Op("write", 0, 1)] + ops[1:]
    res = A.measure_array(wave, A.check_array(2, 2, "c2r_1"), 2, 2, wrong, "a0_", vdd, t_op,
                          t_reset)
    assert any("cell 0 holds 0, expected 1" in e for e in res.errors), res.errors
    assert any("cell 1 holds 1, expected 0" in e for e in res.errors), res.errors


# ---- a structure command as a user runs it ------------------------------------------------------

def _status() -> str:
    from idleringbench.build import ROOT
    from idleringbench.tools import run as run_tool
    p = run_tool(["git", "status", "--porcelain", "--untracked-files=all"], cwd=ROOT,
                 capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return p.stdout


@pytest.mark.proves("chain")
def test_a_structure_command_leaves_the_tree_clean(tmp_path, cells_ok):
    """`idleringbench cells c2_1` then `idleringbench chain` as the README types them (a short
    chain), in a build folder of their own: the chain's report and plot land under that build folder, and the checkout's `git status` is
    what it was (the committed reports are `make reports`' alone)."""
    import os
    import sys

    from idleringbench.build import ROOT
    from idleringbench.layout.cache import cache_dir
    from idleringbench.tools import run as run_tool
    before = _status()
    env = dict(os.environ, IDLERINGBENCH_BUILD=str(tmp_path / "build"),
               IDLERINGBENCH_ROUTE_CACHE=str(cache_dir()))     # the routes already made
    # as after `make`: the cell built first, in the same build folder
    for argv in (["cells", "c2_1"], ["chain", "--cell", "c2_1", "--length", "4", "--corner", "tt"]):
        p = run_tool([sys.executable, "-m", "idleringbench", *argv], cwd=ROOT, env=env,
                     capture_output=True, text=True)
        assert p.returncode == 0, p.stdout + p.stderr
    written = sorted(x.name for x in (tmp_path / "build" / "reports" / "structures").iterdir())
    assert written == ["chain_c2_1_4_tt.md", "chain_c2_1_4_tt.png"], written
    assert "wrote " in p.stdout and "reports/structures/chain_c2_1_4_tt.md" in p.stdout
    assert _status() == before
    # seeded: a report written into the committed folder is what the status check sees
    seed = ROOT / "reports" / "structures" / "chain_c2_1_4_tt.md"
    try:
        seed.write_text("x\n")
        assert _status() != before
    finally:
        seed.unlink()
    assert _status() == before
