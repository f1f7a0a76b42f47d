"""Blocks placed and routed with ORFS (sky130hd) at tt: netlists, pin access, STA with the loops cut
in SDC, and signoff of the merged GDS (Magic DRC, KLayout deck, netgen LVS), each check shown to
catch a seeded fault."""
import re
import sys
from pathlib import Path

import pytest

from idleringbench import cells as library
from idleringbench.check.magic import ToolError
from idleringbench.flow.access import access_points, pad_only_points, unreachable_pins, \
    via_unsafe_pins
from idleringbench.flow.netlist import KIT, Block, Inst, arbiter_block, every_block, ring_block
from idleringbench.flow.orfs import FLOW_HOME, block_views, liberty_cells
from idleringbench.flow.signoff import sta_block
from idleringbench.structures.chain import read_liberty_cell
from idleringbench.tools import run as run_tool

from conftest import TEST_BUILD

BLOCKS_DIR = TEST_BUILD / "blocks"


# ---------------------------------------------------------------- netlists
def test_ring_netlist_is_a_token_ring_with_a_divider():
    b = ring_block(stages=5, period_ns=2.0, chain_ns=4.0)
    st = {i.name: i.pins for i in b.insts if i.cell == "mpstage_1"}
    assert len(st) == 5
    for k in range(5):
        assert st[f"stage{k}"]["A"] == st[f"stage{(k - 1) % 5}"]["Y"]
        assert st[f"stage{k}"]["B"] == st[f"stage{(k + 1) % 5}"]["Y"]
    by = {i.name: i for i in b.insts}
    assert by["clkbuf"].cell == f"{KIT}clkbuf_1" and by["clkbuf"].pins["A"] == st["stage4"]["Y"]
    assert by["divff"].cell == f"{KIT}dfxtp_1" and by["divff"].pins["CLK"] == by["clkbuf"].pins["X"]
    assert by["divinv"].pins == {"A": "div", "Y": by["divff"].pins["D"]}
    with pytest.raises(ValueError):
        ring_block(stages=2)


def _monitor_of(b):
    return {i.name: (i.cell, i.pins) for i in b.insts if i.name.startswith("cnt_")}


def test_ring_block_holds_the_simulated_monitor():
    """The ring block's counter is the one structures/monitor.py simulates (same description),
    counting the divider's output, gate and reset from ports, every count bit an output.
    Seeded fault: a block whose bit 1 is clocked by bit 0 differs."""
    from idleringbench.structures.monitor import COUNT_BITS, counter_cells
    b = ring_block()
    want = {inst: (KIT + cell, pins)
            for cell, inst, pins in counter_cells(COUNT_BITS, "div", "gate", "rst_n", "cnt")}
    assert _monitor_of(b) == want
    assert b.inputs == ["gate", "rst_n"]
    assert b.outputs == ["div"] + [f"cnt_q{k}" for k in range(COUNT_BITS)]
    assert next(i for i in b.insts if i.name == "divff").pins["Q"] == "div"
    bad = ring_block()
    next(i for i in bad.insts if i.name == "cnt_ff1").pins["CLK"] = "cnt_q0"
    assert _monitor_of(bad) != want


def test_every_block_uses_every_pin_of_every_cell():
    b = every_block()
    masters = sorted(i.cell for i in b.custom)
    assert masters == sorted(library.CELLS)
    drivers, loads = {}, {}
    for p in b.inputs:
        drivers.setdefault(p, []).append("port")
    for p in b.outputs:
        loads.setdefault(p, []).append("port")
    for i in b.insts:
        c = library.get(i.cell)
        assert set(i.pins) == set(c.inputs) | set(c.outputs), i.name
        for p in c.inputs:
            loads.setdefault(i.pins[p], []).append(i.name)
        for p in c.outputs:
            drivers.setdefault(i.pins[p], []).append(i.name)
    for net in set(drivers) | set(loads):
        assert len(drivers.get(net, [])) == 1, f"{net}: drivers {drivers.get(net)}"
        assert loads.get(net), f"{net} drives nothing"


def test_arbiter_block_is_the_simulated_tree():
    """The block's nodes are structures/arbiter.py's node_cells (one description of the node):
    same masters, same nets, the leaf and root channels renamed to ports."""
    from idleringbench.structures.arbiter import balanced, node_cells, tree_of
    b = arbiter_block(4)
    tree = tree_of(balanced(range(4)))
    ports = {"r_n": "req_top", "g_n": "gnt_top"}
    for j in range(4):
        ports |= {f"r_l{j}": f"req{j}", f"g_l{j}": f"gnt{j}"}
    want = set()
    for name in tree.nodes:
        for kit, c, i, pins in node_cells(name, *tree.kids[name], "mutex2_1"):
            want.add((f"{KIT}{c}" if kit else c, i,
                      tuple(sorted((p, ports.get(n, n)) for p, n in pins.items()))))
    got = {(i.cell, i.name, tuple(sorted(i.pins.items()))) for i in b.insts}
    assert got == want
    assert set(b.inputs) == {"req0", "req1", "req2", "req3", "gnt_top"}
    assert set(b.outputs) == {"gnt0", "gnt1", "gnt2", "gnt3", "req_top"}


def test_unknown_block_is_a_clear_error():
    p = run_tool([sys.executable, "-m", "idleringbench.cli", "block", "rign"],
                 capture_output=True, text=True)
    assert p.returncode == 2
    assert "unknown block 'rign'" in p.stderr and "every" in p.stderr


# ---------------------------------------------------------------- pin access
MACRO = """MACRO t
  SIZE 2.760 BY 2.720 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 1.000 1.000 1.170 1.330 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT {x0:.3f} 0.800 {x1:.3f} 1.500 ;
  END
END t
"""


def test_pin_access_of_the_kit_library():
    """The check against the kit: every signal pin of sky130_fd_sc_hd is reachable, except the
    probe cells (met5 pins, and dont_use on the platform)."""
    bad = unreachable_pins(FLOW_HOME / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd_merged.lef")
    assert set(bad) == {"sky130_fd_sc_hd__probe_p_8", "sky130_fd_sc_hd__probec_p_8"}


def test_pin_access_catches_a_crowded_pin():
    """Seeded fault: a met1 strap 0.1 um beside a li1-only pin leaves no room for an mcon pad."""
    body = lambda x0: MACRO.format(x0=x0, x1=x0 + 0.14)
    assert access_points(body(1.27))["A"] == 0
    assert access_points(body(1.60))["A"] > 0


def test_pin_access_catches_a_pad_without_via():
    """Seeded fault: met1 0.265 um right of the pin's centre line (x 1.085) leaves room for the
    L1M1_PR pad turned upright (half width 0.115 + m1.2 = 0.255) on that line, but for neither
    via1 pad (0.13 or 0.16 + m1.2); 0.275 um away the upright via1 pad fits."""
    body = lambda x0: MACRO.format(x0=x0, x1=x0 + 0.14)
    bad = pad_only_points(body(1.350))["A"]
    assert (-1, -1) in bad and {x for x, _ in bad if x >= 0} == {round(1.085 / 0.005)}
    assert access_points(body(1.350))["A"] > 0      # reachable: only the via check sees it
    assert "A" not in pad_only_points(body(1.360))


def test_pins_of_our_cells_are_reachable(built):
    """Every li1-only pin of our LEF is reachable, and each of its access points takes a via1:
    the cell router keeps its strip's via1 pads clear (stricter than the kit, whose pins may
    have pad-only points beside the rails; its cells draw no other met1)."""
    from idleringbench.flow.orfs import merged_lef
    lef = merged_lef(sorted(library.CELLS), TEST_BUILD / "cells", BLOCKS_DIR / "lef" / "all.lef")
    assert unreachable_pins(lef) == {}
    assert via_unsafe_pins(lef) == {}


def _crowd(lef_text, cell, pin):
    """A met1 obstruction over the first li1 rectangle of `cell`/`pin` (a seeded fault)."""
    m = re.search(rf"^MACRO {cell}\n.*?^END {cell}\n", lef_text, re.S | re.M)
    body = m.group(0)
    pm = re.search(rf"^\s*PIN {pin}\n.*?LAYER li1 ;\s*RECT ([\d. ]+);", body, re.S | re.M)
    x0, y0, x1, y1 = (float(v) for v in pm.group(1).split())
    obs = f"  OBS\n      LAYER met1 ;\n        RECT {x0 - 0.05:.3f} {y0:.3f} {x1 + 0.05:.3f} {y1:.3f} ;\n"
    new = re.sub(r"^  OBS\n", obs, body, count=1, flags=re.M) if re.search(r"^  OBS$", body, re.M) \
        else body.replace(f"END {cell}\n", obs + f"  END\nEND {cell}\n")
    return lef_text.replace(body, new)


def test_openroad_pin_access_of_our_cells(built, tmp_path):
    """The ground truth the LEF check models: OpenROAD's pin_access (DRT-0073) on every cell,
    in every orientation, with the platform's routing layers, and a conflict-free choice of
    access points per instance (DRT-0087; ac2p_1's first order had none, a block failed on it).
    Seeded fault: met1 over c2r_1's li1-only pin R is found by both; the obstruction reaches
    0.05 um past R and, depending on the layout, also takes B's access points (OpenROAD names
    only the first pin of an instance that it cannot reach)."""
    from idleringbench.flow.orfs import merged_lef, openroad_pin_access
    lef = merged_lef(sorted(library.CELLS), TEST_BUILD / "cells", BLOCKS_DIR / "lef" / "all.lef")
    assert openroad_pin_access(lef, tmp_path / "ok") == {}
    bad = tmp_path / "crowded.lef"
    bad.write_text(_crowd(lef.read_text(), "c2r_1", "R"))
    assert set(openroad_pin_access(bad, tmp_path / "bad")) == {"c2r_1"}
    model = unreachable_pins(bad)
    assert set(model) == {"c2r_1"} and "R" in model["c2r_1"]


STRIP_MACRO = """VERSION 5.7 ;
MACRO t
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.235 1.275 ;
    END
  END A
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  OBS
      LAYER met1 ;
        RECT {x0:.3f} 0.890 {x1:.3f} 1.490 ;
  END
END t
END LIBRARY
"""


def test_openroad_pin_access_catches_an_access_point_without_via(tmp_path):
    """Seeded fault on a one-pin macro whose pin is a strip (0.17 um square centred on x 1.15,
    y 1.19, as our cells offer): met1 0.265 um right of the centre leaves OpenROAD its upright
    L1M1 pad there (0.255 needed) but no via1 pad (0.27); 0.275 um away the via1 fits."""
    from idleringbench.flow.orfs import NO_VIA, openroad_pin_access
    for gap, expect in ((0.265, {"t": [f"A {NO_VIA}"]}), (0.275, {})):
        lef = tmp_path / f"t{gap}.lef"
        lef.write_text(STRIP_MACRO.format(x0=1.15 + gap, x1=1.15 + gap + 0.14))
        assert openroad_pin_access(lef, tmp_path / f"pa{gap}") == expect, gap


def test_openroad_pin_access_catches_a_pin_clash(tmp_path):
    """Seeded case: ac2p_1 in its first Euler order (x A B Y), whose A, B and Y each have access
    points but no conflict-free choice of one each (a block failed on it in global route)."""
    from idleringbench.flow.orfs import PATTERN, openroad_pin_access
    case = Path(__file__).parent / "cases" / "ac2p_1_pin_clash.lef"
    assert openroad_pin_access(case, tmp_path) == {"ac2p_1": [PATTERN]}


# ---------------------------------------------------------------- Liberty and STA
def _characterise_one(name):
    """One cell in its own ngspice session (small matrices: much faster than all cells at once)."""
    from idleringbench.characterise.run import characterise
    from idleringbench.library import sites_from_build
    root = TEST_BUILD / "flow_char" / name
    root.mkdir(parents=True, exist_ok=True)
    link = root / "cells"
    if not link.exists():
        link.symlink_to((TEST_BUILD / "cells").resolve())
    c = library.get(name)
    c.sites = sites_from_build(c, TEST_BUILD)
    return characterise([c], "tt", root)[name]


@pytest.fixture(scope="session")
def tt_lib(built):
    """Our tt Liberty: $IDLERINGBENCH_LIBERTY, the committed one, the one test_characterise wrote in
    this session, or else characterised here cell by cell."""
    import os
    from concurrent.futures import ProcessPoolExecutor
    from idleringbench.build import ROOT
    from idleringbench.library import sites_from_build
    from idleringbench.parallel import workers
    from idleringbench.views.liberty import write_liberty
    env = os.environ.get("IDLERINGBENCH_LIBERTY")
    for p in ([Path(env)] if env else []) + [ROOT / "lib" / "idleringbench__tt.lib",
                                              TEST_BUILD / "lib" / "idleringbench__tt.lib"]:
        if p.exists() and set(library.CELLS) <= liberty_cells(p):
            return p
    names = sorted(library.CELLS)
    with ProcessPoolExecutor(max_workers=workers(len(names), 2)) as pool:
        res = dict(zip(names, pool.map(_characterise_one, names)))
    cells = [library.get(n) for n in names]
    for c in cells:
        c.sites = sites_from_build(c, TEST_BUILD)
    return write_liberty(cells, res, "tt", TEST_BUILD / "lib" / "idleringbench__tt.lib")


def test_views_refuse_a_liberty_without_the_cell(built, tmp_path):
    lib = tmp_path / "x.lib"
    lib.write_text('library ("x") {\n  cell ("c2_1") {\n  }\n}\n')
    with pytest.raises(ToolError, match="mpstage_1"):
        block_views(ring_block(), lib, TEST_BUILD / "cells", tmp_path)


def test_sta_ring_loops_cut_in_sdc(tt_lib, tmp_path):
    """Structural netlist: every loop OpenSTA finds is cut by a set_disable_timing of the SDC, and
    the remaining forward chain is timed through our cells' Liberty arcs. Seeded fault: without
    the cut of stage0's A->Y the forward ring is left open."""
    b = ring_block()
    v = tmp_path / f"{b.name}.v"
    v.write_text(b.verilog())
    r = sta_block(b.name, v, b.sdc, tt_lib, None, tmp_path, b.chain)
    assert len(r.loops) >= len([i for i in b.insts if i.cell == "mpstage_1"])
    assert r.open_loops == [] and r.ok
    stages = len(b.custom) - 1
    # each A->Y arc is mpstage_1's Liberty table read at its stage's slew and pin load (inside the
    # axes; the start point's zero slew 0.01 ns below them), so between the table's smallest and
    # largest entries a stage (tt: 0.163 and 0.851 ns; 0.39 ns measured)
    tab = read_liberty_cell(tt_lib, "mpstage_1").tables
    vals = [tab[("A", k)][2] for k in ("cell_rise", "cell_fall")]
    lo, hi = min(x.min() for x in vals), max(x.max() for x in vals)
    assert lo * stages < r.chain_delay < hi * stages, (r.chain_delay, lo, hi)
    assert "mpstage_1" in r.through
    # the monitor's counter is timed on its clock (the divided ring); seeded fault: without the
    # generated clock its flip-flops are unclocked and no path through them is reported
    assert {f"{KIT}dfrtp_1", f"{KIT}and2_1"} <= r.through
    nogen = [l for l in b.sdc if not l.startswith("create_generated_clock")]
    assert f"{KIT}dfrtp_1" not in sta_block(b.name, v, nogen, tt_lib, None, tmp_path / "nogen",
                                            b.chain).through
    # the chain's max delay is a gate: 1 % under the chain as timed it fails, 1 % over it passes
    for f, ok in ((0.99, False), (1.01, True)):
        c = ring_block(chain_ns=round(r.chain_delay * f, 4))
        assert sta_block(c.name, v, c.sdc, tt_lib, None, tmp_path / f"chain{f}",
                         c.chain).ok == ok, (f, r.chain_delay)
    sdc = [l for l in b.sdc if "[get_cells stage0]" not in l]
    bad = sta_block(b.name, v, sdc, tt_lib, None, tmp_path / "fault", b.chain)
    assert len(bad.open_loops) == 1 and not bad.ok
    assert {"stage0/A", "stage8/Y"} <= set(bad.open_loops[0])


def test_sta_arbiter_loops_cut_in_sdc(tt_lib, tmp_path):
    """Each node's grant feedback (g1 -> a2 -> mutex -> C -> g1/g2) makes loops; the SDC cuts the
    gates' A_N -> X arcs and every loop is cut, the requests up and grants down timed through
    our cells. Seeded fault: without that cut every loop is open."""
    b = arbiter_block(4)
    v = tmp_path / f"{b.name}.v"
    v.write_text(b.verilog())
    r = sta_block(b.name, v, b.sdc, tt_lib, None, tmp_path)
    assert len(r.loops) >= 3 and r.open_loops == [] and r.ok
    assert {"mutex2_1", "c2_1"} <= r.through
    sdc = [l for l in b.sdc if "A_N" not in l]
    bad = sta_block(b.name, v, sdc, tt_lib, None, tmp_path / "fault")
    assert len(bad.open_loops) == len(r.loops) and not bad.ok


def test_sta_every_block_times_through_every_cell(tt_lib, tmp_path):
    b = every_block()
    v = tmp_path / f"{b.name}.v"
    v.write_text(b.verilog())
    r = sta_block(b.name, v, b.sdc, tt_lib, None, tmp_path)
    assert r.loops == [] and r.ok
    assert set(library.CELLS) <= r.through


# ---------------------------------------------------------------- the routed blocks
_RESULTS = {}
# The arbiter block routes and signs off clean too (`idleringbench block arbiter`: DRC 0/0, LVS
# match, 8 loops cut), but its detailed route takes 14 iterations to clear met1 shorts and
# spacing where the mutex grants reach c2_1's A pins (7.5 min wall, 13 CPU-min on 2 cores with
# c2_1's access strips, against about 1 min for ring and every): outside CI's 60-minute budget.
ROUTED = ["ring", "every"]


def routed(name, tt_lib):
    """ORFS + signoff + STA of one block, once per session (NUM_CORES=2, as CI)."""
    from idleringbench.flow.block import run_block
    if name not in _RESULTS:
        try:
            _RESULTS[name] = run_block(name, tt_lib, cores=2, out=BLOCKS_DIR,
                                       cells_dir=TEST_BUILD / "cells")
        except ToolError as e:   # each test of the block fails with the cause, not only the first
            _RESULTS[name] = e
    r = _RESULTS[name]
    if isinstance(r, ToolError):
        raise r
    return r


@pytest.mark.parametrize("name", ROUTED)
def test_block_signoff_clean(name, tt_lib):
    r = routed(name, tt_lib)
    s = r.signoff
    assert s.magic_drc == 0, s.reasons
    assert s.klayout_drc == 0, s.reasons
    assert s.lvs_ok, s.reasons


@pytest.mark.parametrize("name", ROUTED)
def test_block_keeps_our_cells_and_has_taps_and_fillers(name, tt_lib):
    r = routed(name, tt_lib)
    v = r.ref_v.read_text()
    for i in r.block.custom:
        assert re.search(rf"^\s*{i.cell}\s+{re.escape(i.name)}\s*\(", v, re.M), i.name
    defn = (r.flow.gds.parent / "6_final.def").read_text()
    assert f"{KIT}tapvpwrvgnd_1" in defn
    assert re.search(rf"{KIT}fill_\d", defn)


@pytest.mark.parametrize("name", ROUTED)
def test_block_sta_after_routing(name, tt_lib):
    r = routed(name, tt_lib)
    assert r.sta.ok, r.sta.report
    assert {i.cell for i in r.block.custom} <= r.sta.through, r.sta.report
    if r.block.chain:
        assert r.sta.chain_delay and r.sta.chain_delay > 0


# ---------------------------------------------------------------- signoff catches seeded faults
def probe_block():
    """A small block with a kit divider and two c2d_1 (every pin reachable, npc clear of its edges
    today), so that the signoff machinery and its seeded faults run whatever the other cells'
    state."""
    b = Block("irb_probe", inputs=["clk_in", "a", "b"], outputs=["y", "div"])
    b.insts = [Inst(f"{KIT}clkbuf_1", "clkbuf", {"A": "clk_in", "X": "clk"}),
               Inst(f"{KIT}dfxtp_1", "divff", {"CLK": "clk", "D": "div_n", "Q": "div"}),
               Inst(f"{KIT}inv_1", "divinv", {"A": "div", "Y": "div_n"}),
               Inst("c2d_1", "u_c2d", {"A": "a", "B": "div", "Y": "m"}),
               Inst("c2d_1", "u_c2", {"A": "m", "B": "b", "Y": "y"})]
    b.sdc = ["create_clock -name clk -period 10 [get_ports clk_in]",
             "set_input_delay 0 -clock clk [get_ports {a b}]",
             "set_output_delay 2 -clock clk [all_outputs]"]
    return b


@pytest.fixture(scope="session")
def probe(tt_lib, monkeypatch_session):
    from idleringbench.flow import netlist
    from idleringbench.flow.block import run_block
    monkeypatch_session.setitem(netlist.BLOCKS, "probe", probe_block)
    return run_block("probe", tt_lib, cores=2, out=BLOCKS_DIR, cells_dir=TEST_BUILD / "cells")


@pytest.fixture(scope="session")
def monkeypatch_session():
    mp = pytest.MonkeyPatch()
    yield mp
    mp.undo()


def test_probe_block_signoff_clean(probe):
    s = probe.signoff
    assert (s.magic_drc, s.klayout_drc, s.lvs_ok) == (0, 0, True), s.reasons
    assert probe.sta.ok and "c2d_1" in probe.sta.through


def route_not_seeded(log: str) -> list[str]:
    """What the one detailed_route command of a flow log lacks of orfs.py's seeded, counted route
    (OR_SEED with OR_K: the seed alone shuffles nothing; DRT_ITERATIONS)."""
    from idleringbench.flow.orfs import DRT_ITERATIONS, OR_K, OR_SEED
    cmds = re.findall(r"^detailed_route .*$", log, re.M)
    if len(cmds) != 1:
        return [f"{len(cmds)} detailed_route commands"]
    args = cmds[0].split()
    pairs = set(zip(args, args[1:]))
    return [f"{k} {v}" for k, v in (("-or_seed", OR_SEED), ("-or_k", OR_K),
                                    ("-droute_end_iter", DRT_ITERATIONS))
            if (k, str(v)) not in pairs]


def test_the_route_seed_check():
    """Seeded logs: the seeded route passes; without the shuffle, with a shuffle of 0, another
    seed, one iteration fewer, no route or two, each fails on what it lacks."""
    from idleringbench.flow.orfs import DRT_ITERATIONS as N, OR_K as K, OR_SEED as S
    ok = f"detailed_route -output_drc x.rpt -or_seed {S} -or_k {K} -droute_end_iter {N} -verbose 1"
    assert route_not_seeded(f"[INFO] a\n{ok}\n") == []
    assert route_not_seeded(ok.replace(f" -or_k {K}", "")) == [f"-or_k {K}"]
    assert route_not_seeded(ok.replace(f"-or_k {K}", "-or_k 0")) == [f"-or_k {K}"]
    assert route_not_seeded(ok.replace(f"-or_seed {S}", f"-or_seed {S + 1}")) == [f"-or_seed {S}"]
    assert route_not_seeded(ok.replace(f"-droute_end_iter {N}", f"-droute_end_iter {N - 1}")) \
        == [f"-droute_end_iter {N}"]
    assert route_not_seeded("no route\n") and route_not_seeded(f"{ok}\n{ok}\n")


def test_the_seeded_route_repeats(probe, tt_lib, tmp_path):
    """The probe block's flow run again from the same views gives the same DEF, byte for byte,
    with the detailed route seeded and counted in both runs."""
    from idleringbench.flow.orfs import run_orfs
    views = block_views(probe.block, tt_lib, TEST_BUILD / "cells", tmp_path / "views")
    again = run_orfs(probe.block, views, tmp_path, cores=2)
    first, second = (f.gds.parent / "6_final.def" for f in (probe.flow, again))
    assert first.read_bytes() == second.read_bytes()
    for f in (probe.flow, again):
        assert route_not_seeded(f.log.read_text()) == []


@pytest.fixture(scope="session")
def faults(probe):
    """Seeded faults on the routed probe block's GDS: a gap cut across its longest met2 wire, and
    a met2 square 0.10 um beside that wire (m2.2 is 0.14 um)."""
    from idleringbench.flow.block import signoff
    from idleringbench.flow.signoff import gds_edit
    out = {}
    for mode in ("cut", "near"):
        folder = BLOCKS_DIR / "faults" / mode
        folder.mkdir(parents=True, exist_ok=True)
        gds = folder / "damaged.gds"
        what = gds_edit(mode, probe.flow.gds, gds)
        out[mode] = (what, signoff(probe.block, gds, probe.ref_v, folder / "signoff"))
    return out


def test_cut_wire_fails_lvs(faults):
    what, s = faults["cut"]
    assert not s.lvs_ok, what


def test_shape_at_sub_rule_spacing_fails_drc(faults):
    what, s = faults["near"]
    assert s.magic_drc > 0, what
    assert s.klayout_drc > 0, what
    assert any("met2.2" in r or "m2.2" in r for r in s.reasons), s.reasons
