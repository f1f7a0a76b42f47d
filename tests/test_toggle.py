"""tog_1's own checks beside the library-wide ones (which build, tile, characterise and route it
like every cell): its behaviour model walks the Gray cycle, its two-output views are complete,
the hand-drawn schematic itself follows the model at tt and ss, and its arcs whose set-up would
move an output start from .ic in the held state."""
import dataclasses
from pathlib import Path

import pytest

from idleringbench.cells.handshake import TOG_1
from idleringbench.characterise.arcs import find_arcs
from idleringbench.characterise.function import check_function, function_bench, walk
from idleringbench.characterise.models import corner
from idleringbench.characterise.run import PERIOD
from idleringbench.characterise.spice import Run, run_session
from idleringbench.check.lvs import SCHEMATICS, netlist_schematic
from idleringbench.views.liberty import statetable
from idleringbench.views.verilog import udp

from conftest import CORNERS, TEST_BUILD

GRAY = [(0, 0), (1, 0), (1, 1), (0, 1)]   # (Y0, Y1) after 0, 1, 2, 3 edges of T


def gray_errors(cell) -> list[str]:
    """Release the reset with T = 0, then 8 edges of T: the outputs must walk the Gray cycle."""
    i = dict(cell.start_inputs())
    o = cell.behaviour(i, None)
    i["R"] = 0
    o = cell.behaviour(i, o)
    errors = []
    for k in range(9):
        if (o["Y0"], o["Y1"]) != GRAY[k % 4]:
            errors.append(f"after {k} edges: {o}, expected {GRAY[k % 4]}")
        i["T"] ^= 1
        o = cell.behaviour(i, o)
    return errors


class SlaveOnWrongPhase(TOG_1):
    """Seeded fault: the Y1 latch open while T = 1 (both latches on one phase)."""

    def behaviour(self, inputs, prev):
        o = super().behaviour(inputs, prev)
        if prev is not None:
            o["Y1"] = o["Y0"] if inputs["T"] else prev["Y1"]
        return o


def test_gray_sequence():
    assert not gray_errors(TOG_1())
    assert gray_errors(SlaveOnWrongPhase())


def test_power_up_and_reset():
    cell = TOG_1()
    assert cell.behaviour(cell.start_inputs(), None) == {"Y0": 0, "Y1": 0}
    for bad in ({"T": 1, "R": 0}, {"T": 1, "R": 1}, {"T": 0, "R": 0}):
        with pytest.raises(ValueError):
            cell.behaviour(bad, None)
    # reset while T = 1 clears Y0 only; Y1 follows once T falls
    assert cell.behaviour({"T": 1, "R": 1}, {"Y0": 0, "Y1": 1}) == {"Y0": 0, "Y1": 1}
    assert cell.behaviour({"T": 0, "R": 1}, {"Y0": 0, "Y1": 1}) == {"Y0": 0, "Y1": 0}


def _udp_errors(cell, out, lines):
    """Rows of a two-output cell's UDP that overlap, leave a combination of (T, R, other output,
    own output) out, or disagree with the behaviour model."""
    import itertools
    other = [o for o in cell.outputs if o != out][0]
    seen, errors = {}, []
    for line in lines:
        if not (line.rstrip().endswith(";") and " : " in line):
            continue
        ins, q, nxt = (f.split() for f in line.rstrip().rstrip(";").split(":"))
        for combo in itertools.product(*[(0, 1) if v == "?" else (int(v),) for v in ins + q]):
            if combo in seen:
                errors.append(("overlap", line))
            seen[combo] = combo[-1] if nxt[0] == "-" else int(nxt[0])
    if len(seen) != 16:
        errors.append(("rows", len(seen)))
    for (t, r, o, q), y in seen.items():
        if y != cell.behaviour({"T": t, "R": r}, {out: q, other: o})[out]:
            errors.append(("value", (t, r, o, q)))
    return errors


def test_arcs_and_views_of_two_outputs():
    cell = TOG_1()
    arcs = {(a.pin, a.out, a.in_rise, a.out_rise) for a in find_arcs(cell)}
    # Y0 changes only on T rising, Y1 only on T falling, each both ways
    t_arcs = {a for a in arcs if a[0] == "T"}
    assert t_arcs == {("T", "Y0", True, True), ("T", "Y0", True, False),
                      ("T", "Y1", False, True), ("T", "Y1", False, False)}
    wrong = {(a.pin, a.out, a.in_rise, a.out_rise) for a in find_arcs(SlaveOnWrongPhase())}
    assert {a for a in wrong if a[0] == "T"} != t_arcs
    # every (input, other output, own output) combination, 2 x 2 x 2 x 2 per output, is covered
    # by exactly one row ('?' expanded) and gives the behaviour model's next output
    for out in cell.outputs:
        lines = udp(cell, out)
        assert _udp_errors(cell, out, lines) == []
        # seeded fault: one row's next state inverted
        k = next(n for n, l in enumerate(lines) if l.rstrip().endswith(": 1;"))
        bad = lines[:k] + [lines[k].replace(": 1;", ": 0;")] + lines[k + 1:]
        assert _udp_errors(cell, out, bad)
    lines, states = statetable(cell)
    assert states == {"Y0": "IQ0", "Y1": "IQ1"}
    assert len(lines[1].split('"')[1].split(",")) == 16


@pytest.fixture(scope="module")
def schematic_netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("tog") / "tog_1.spice"
    return netlist_schematic(SCHEMATICS / "tog_1.sch", out)


def _simulate(cell, netlist: Path, corner_name: str, tag: str):
    _, _, vdd = corner(corner_name)
    bench, seq = function_bench(cell, netlist, "t_", PERIOD, vdd)
    wave = run_session(corner_name, [bench], [Run(bench.stop)], TEST_BUILD / "tog" / tag,
                       tag=f"tog_{tag}")[0]
    return check_function(cell, seq, wave, "t_", PERIOD, vdd)


@pytest.mark.parametrize("corner_name", CORNERS)
def test_schematic_follows_model(schematic_netlist, corner_name):
    """The hand-drawn schematic walks every (state, input edge) of the model's state graph."""
    assert not _simulate(TOG_1(), schematic_netlist, corner_name, corner_name)


def test_schematic_check_catches_a_swapped_clock(schematic_netlist, tmp_path):
    """Seeded fault: the Y1 latch's n transfer device on T instead of Tn must fail the bench."""
    text = schematic_netlist.read_text()
    damaged = text.replace("b Tn nb1 VNB", "b T nb1 VNB")
    assert damaged != text
    bad = tmp_path / "tog_1.spice"
    bad.write_text(damaged)
    assert _simulate(TOG_1(), bad, "tt", "fault")


def test_only_output_moving_setups_start_by_ic():
    """.ic replaces set-up flips exactly where a flip would move an output (tog_1 only)."""
    from idleringbench import cells as library
    from idleringbench.characterise.arcs import setup_flips, setup_moves_outputs
    for name in library.CELLS:
        cell = library.get(name)
        for a in find_arcs(cell):
            full = dataclasses.replace(a, setup=setup_flips(cell, a.path), ic=())
            assert bool(a.ic) == setup_moves_outputs(cell, full), (name, a)
            assert not (a.ic and a.setup)
            if a.ic:
                assert a.ic == a.outs
    assert any(a.ic for a in find_arcs(TOG_1()))


def test_held_state_check_catches_a_wrong_ic(built):
    """Seeded fault: a tog_1 arc bench started by .ic in the opposite output state must be
    refused by measure_arc's held-state check, and the right .ic must pass it."""
    from idleringbench.characterise.arcs import ArcError, arc_bench, measure_arc, window
    from idleringbench.characterise.run import pex_path
    from idleringbench.characterise.arcs import LOADS, SLEWS
    _, _, vdd = corner("tt")
    cell = TOG_1()
    arc = next(a for a in find_arcs(cell) if a.ic)
    wrong = dataclasses.replace(arc, ic=tuple((o, 1 - v) for o, v in arc.ic))
    pex = pex_path(TEST_BUILD, cell.name)
    good, te = arc_bench(cell, pex, arc, "g_", vdd)
    bad, _ = arc_bench(cell, pex, wrong, "w_", vdd)
    params = {"sl": SLEWS[1], "ld": LOADS[-1]}
    wave = run_session("tt", [good, bad], [Run(good.stop, params)], TEST_BUILD / "tog" / "ic",
                       params=params, tag="ic")[0]
    assert measure_arc(wave, arc, "g_", te, vdd, window(LOADS[-1], SLEWS[1])).delay > 0
    with pytest.raises(ArcError):
        measure_arc(wave, wrong, "w_", te, vdd, window(LOADS[-1], SLEWS[1]))
