"""Post-layout characterisation at tt and ss: function, Liberty read back, OpenSTA, re-simulation."""
import json
import math
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from idleringbench import cells as library
from idleringbench.characterise.arcs import LOADS, SLEWS, find_arcs
from idleringbench.characterise.function import check_function, function_bench
from idleringbench.characterise.models import UnknownCorner, corner
from idleringbench.characterise.run import PERIOD, characterise, pex_path
from idleringbench.characterise.spice import Run, run_session
from idleringbench.views.liberty import write_liberty
from idleringbench.tools import run as run_tool

from conftest import CORNERS, NAMES, TEST_BUILD


@pytest.mark.proves("ci.function")
@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("name", NAMES)
def test_function_matches_model(characterised, corner_name, name):
    r = characterised[corner_name][0][name]
    assert r.steps > 0
    assert not r.function_errors, r.function_errors[:5]


def test_function_check_catches_a_wrong_model(built):
    """Seeded fault: c2_1's extracted netlist judged as an AND gate must fail in its hold states,
    while the same bench judged against its own model passes."""
    _, _, vdd = corner("tt")
    cell = library.get("c2_1")
    wrong = library.get("c2_1")
    wrong.behaviour = lambda i, p: {"Y": i["A"] & i["B"]}
    pex = pex_path(TEST_BUILD, "c2_1")
    good_b, good_seq = function_bench(cell, pex, "g_", PERIOD, vdd)
    bad_b, bad_seq = function_bench(wrong, pex, "w_", PERIOD, vdd)
    stop = max(good_b.stop, bad_b.stop)
    wave = run_session("tt", [good_b, bad_b], [Run(stop)], TEST_BUILD / "char_fault")[0]
    assert not check_function(cell, good_seq, wave, "g_", PERIOD, vdd)
    assert check_function(wrong, bad_seq, wave, "w_", PERIOD, vdd)


def test_unknown_corner_is_a_clear_error():
    with pytest.raises(UnknownCorner, match="unknown corner 'xx'"):
        corner("xx")


@pytest.mark.proves("view.liberty")
@pytest.mark.parametrize("corner_name", CORNERS)
def test_liberty_parses_back(characterised, corner_name):
    lib = parse_liberty(characterised[corner_name][1].read_text())
    cells = {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}
    assert set(cells) == set(NAMES)
    for name, c in cells.items():
        assert float(c["area"]) > 0
        assert c.get_groups("statetable"), name
        outs = [p for p in c.get_groups("pin") if str(p["direction"]) == "output"]
        for p in outs:
            timings = p.get_groups("timing")
            assert timings, f"{name}: no arcs"
            for t in timings:
                for g in t.groups:
                    vals = g.get_array("values")
                    assert vals.shape == (len(SLEWS), len(LOADS))
                    assert (vals > 0).all(), f"{name} {g.group_name}"
        for p in c.get_groups("pin"):
            if str(p["direction"]) == "input":
                assert 0.0005 < float(p["capacitance"]) < 0.05, f"{name} pin cap"


@pytest.mark.proves("ci.sta")
@pytest.mark.parametrize("corner_name", CORNERS)
def test_opensta_times_through_every_cell(characterised, corner_name, tmp_path):
    lib = characterised[corner_name][1]
    lines = ["module top(" + ", ".join(f"i{k}_{p}" for k, n in enumerate(NAMES)
                                        for p in library.get(n).inputs)
             + ", " + ", ".join(f"o{k}_{o}" for k, n in enumerate(NAMES)
                                for o in library.get(n).outputs) + ");"]
    for k, n in enumerate(NAMES):
        c = library.get(n)
        lines += [f"  input {', '.join(f'i{k}_{p}' for p in c.inputs)};",
                  f"  output {', '.join(f'o{k}_{o}' for o in c.outputs)};"]
        conns = [f".{p}(i{k}_{p})" for p in c.inputs] + [f".{o}(o{k}_{o})" for o in c.outputs]
        lines.append(f"  {n} u{k} ({', '.join(conns)});")
    lines.append("endmodule")
    (tmp_path / "top.v").write_text("\n".join(lines) + "\n")
    checks = "\n".join(f"report_checks -through u{k}/{library.get(n).outputs[0]} -format end"
                       for k, n in enumerate(NAMES))
    (tmp_path / "t.tcl").write_text(f"""read_liberty {lib}
read_verilog top.v
link_design top
create_clock -name v -period 10
set_input_delay 0 -clock v [all_inputs]
set_output_delay 0 -clock v [all_outputs]
{checks}
exit
""")
    p = run_tool(["sta", "-no_init", "-exit", "t.tcl"], cwd=tmp_path, capture_output=True,
                 text=True)
    out = p.stdout + p.stderr
    assert "Warning" not in out and "Error" not in out, out[-2000:]
    want = {f"o{k}_{library.get(n).outputs[0]}" for k, n in enumerate(NAMES)}
    assert timed_through(out, want), out[-2000:]
    # seeded: the last cell's path missing (half the paths would still pass a count of the word
    # MET that sees each line twice), or one path violated
    cut = out[:out.rindex("max_delay/setup group")]
    assert not timed_through(cut, want)
    assert not timed_through(out.replace("(MET)", "(VIOLATED)", 1), want)
    assert not timed_through(out + out[out.rindex("max_delay/setup group"):], want)  # twice


def timed_through(out: str, endpoints: set[str]) -> bool:
    """Every endpoint reported once by `report_checks -format end`, each with its slack MET."""
    got = re.findall(r"^(\S+) \(output\)\s+\S+\s+\S+\s+\S+ \((MET|VIOLATED)\)$", out, re.M)
    return (sorted(e for e, _ in got) == sorted(endpoints)
            and all(v == "MET" for _, v in got))


def _interp(table, s, l):
    """Bilinear interpolation in (slew, load), as an STA tool reads an NLDM table."""
    i = max(k for k in range(len(SLEWS) - 1) if SLEWS[k] <= s)
    j = max(k for k in range(len(LOADS) - 1) if LOADS[k] <= l)
    fs = (s - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    fl = (l - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    v = lambda a, b: table[(SLEWS[a], LOADS[b])].delay
    return ((1 - fs) * (1 - fl) * v(i, j) + fs * (1 - fl) * v(i + 1, j)
            + (1 - fs) * fl * v(i, j + 1) + fs * fl * v(i + 1, j + 1))


@pytest.mark.proves("ci.arc_resim")
def test_one_arc_per_cell_resimulates_within_10_percent(characterised):
    """Off the table's grid (geometric midpoints), a fresh session lands within 10 % of the
    interpolated table for the first arc of every cell."""
    from idleringbench.characterise.arcs import arc_bench, measure_arc, MEASURE_WINDOW
    s = math.sqrt(SLEWS[1] * SLEWS[2])
    l = math.sqrt(LOADS[2] * LOADS[3])
    _, _, vdd = corner("tt")
    benches, meta = [], []
    for k, n in enumerate(NAMES):
        cell = library.get(n)
        arc = find_arcs(cell)[0]
        b, te = arc_bench(cell, pex_path(TEST_BUILD, n), arc, f"r{k}_", vdd)
        benches.append(b)
        meta.append((n, arc, f"r{k}_", te))
    wave = run_session("tt", benches, [Run(max(b.stop for b in benches), {"sl": s, "ld": l})],
                       TEST_BUILD / "resim", params={"sl": s, "ld": l})[0]
    for n, arc, pre, te in meta:
        got = measure_arc(wave, arc, pre, te, vdd, MEASURE_WINDOW).delay
        want = _interp(characterised["tt"][0][n].tables[arc], s, l)
        assert abs(got - want) / want < 0.10, f"{n} {arc.pin}->{arc.out}: {got} vs {want}"


def test_compare_c2_1_against_maj3_with_feedback(built, tmp_path):
    """the request's comparison bench: c2_1 beside maj3_1 with X fed back to C, same FO4 load, one
    run. Area and tp meet their goals (request.py); the load alone is below either cell's
    energy. Seeded fault: c2_1 with its output inverter at minimum width is too slow."""
    from idleringbench.build import kit_sites
    from idleringbench.characterise.compare import LOAD, MEASURED, REF, compare
    from idleringbench.library import sites_from_build
    from idleringbench.request import REQUEST
    cell = library.get("c2_1")
    pex = pex_path(TEST_BUILD, "c2_1")
    weak = tmp_path / "c2_1.pex.spice"
    text = pex.read_text()
    # the output inverter: the only devices with a channel terminal on Y (the hold branch is
    # gated by Y), narrowed to the minimum of either type
    lines, hit = [], 0
    for line in text.splitlines():
        f = line.split()
        if re.match(r"X\S+ ", line) and "Y" in (f[1], f[3]):
            line = re.sub(r"\bw=\S+", "w=0.42", line)
            hit += 1
        lines.append(line)
    assert hit == 2, hit
    weak.write_text("\n".join(lines) + "\n")
    goal = {g.key: g.limit for g in REQUEST.compare_goals}
    rows = {r["cell"]: r for r in compare([cell], TEST_BUILD)}
    ref, c2, load = rows[REF], rows["c2_1"], rows[LOAD]["energy"]
    assert sites_from_build(cell, TEST_BUILD) / kit_sites(REF) <= goal["sites"]
    assert c2["tp"] / ref["tp"] <= goal["tp"]
    assert 0 < load < c2["energy"] and load < ref["energy"]
    # the run's record (what the unmet list reads) holds these rows; a seeded copy never lands
    record = TEST_BUILD / "compare" / MEASURED
    recorded = {r["cell"]: r for r in json.loads(record.read_text())["rows"]}
    assert recorded["c2_1"]["tp"] == c2["tp"] and recorded[REF]["energy"] == ref["energy"]
    before = record.read_bytes()
    slow = {r["cell"]: r for r in compare([cell], TEST_BUILD, pex={"c2_1": weak})}
    assert slow["c2_1"]["tp"] / slow[REF]["tp"] > goal["tp"]
    assert record.read_bytes() == before


def test_compare_counts_energy_drawn_while_the_first_input_is_set_up(built, tmp_path):
    """The comparison's energy is the whole handshake cycle, in both input orders. Seeded fault:
    10 fF on c2_1's n-stack middle node (between its A and B devices), which x charges when B is
    set up first and which A's edge then discharges into ground: the energy drawn from VPWR
    rises by about C x VDD x (VDD - Vt) / 2 in that order, all of it at B's edge, where the
    window after A's edges (the old measure) sees nothing; in the other order the node never
    charges."""
    from idleringbench.characterise.compare import compare
    cell = library.get("c2_1")
    pex = pex_path(TEST_BUILD, "c2_1")
    text = pex.read_text()
    devs = [l.split() for l in text.splitlines() if re.match(r"X\S+ ", l)]
    gates = {}
    for d in devs:
        for n in (d[1], d[3]):
            gates.setdefault(n, []).append((d[2], "nfet" in d[5]))
    mid = [n for n, g in gates.items() if sorted(g) == [("A", True), ("B", True)]]
    assert len(mid) == 1, mid
    seeded = tmp_path / "c2_1.pex.spice"
    seeded.write_text(text.replace("\n.ends", f"\nCseed {mid[0]} VGND 10f\n.ends", 1))
    good = next(r for r in compare([cell], TEST_BUILD) if r["cell"] == "c2_1")["orders"]
    bad = next(r for r in compare([cell], TEST_BUILD, pex={"c2_1": seeded})
               if r["cell"] == "c2_1")["orders"]
    first_b, first_a = "B, then A", "A, then B"
    assert bad[first_b]["energy"] - good[first_b]["energy"] > 5e-15
    assert abs(bad[first_b]["energy_window"] - good[first_b]["energy_window"]) < 1e-15
    assert abs(bad[first_a]["energy"] - good[first_a]["energy"]) < 1e-15


LEAK_MAX = 10e-9   # W: the kit's hd cells leak 0.001-0.1 nW at tt; a conducting path is microwatts


@pytest.mark.parametrize("corner_name", CORNERS)
def test_leakage_is_static_power(characterised, corner_name):
    """Leakage from DC operating points: positive, and far below a conducting path."""
    for name, r in characterised[corner_name][0].items():
        assert 0 < r.leakage < LEAK_MAX, f"{name}: {r.leakage}"


def test_leakage_check_catches_a_conducting_path(built, tmp_path):
    """Seeded fault: c2_1 with 1 Mohm from VPWR to VGND inside the cell leaks 3 uW, which the
    operating points measure and the bound refuses; the undamaged cell passes."""
    from idleringbench.characterise.function import (LEAK_OPTIONS, dc_states, leakage,
                                                     start_params)
    _, _, vdd = corner("tt")
    cell = library.get("c2_1")
    pex = pex_path(TEST_BUILD, "c2_1")
    bad = tmp_path / "c2_1.pex.spice"
    bad.write_text(pex.read_text().replace("\n.ends", "\nRleak VPWR VGND 1meg\n.ends", 1))
    good_b, _ = function_bench(cell, pex, "g_", PERIOD, vdd, park="tf")
    bad_b, _ = function_bench(cell, bad, "w_", PERIOD, vdd, park="tf")
    bad_b.lines = [l.replace(" c2_1", " c2_1_bad") if l.startswith("Xw_dut") else l
                   for l in bad_b.lines]
    bad.write_text(bad.read_text().replace(".subckt c2_1 ", ".subckt c2_1_bad "))
    runs = []
    for st in dc_states(cell):
        runs.append(Run(0, {"tf": 1e6, **start_params(cell, "g_", vdd, st),
                            **start_params(cell, "w_", vdd, st)}, options=LEAK_OPTIONS))
    params = {"tf": 1e6, **start_params(cell, "g_", vdd), **start_params(cell, "w_", vdd)}
    ops = run_session("tt", [good_b, bad_b], runs, TEST_BUILD / "leak_fault", params=params)
    assert 0 < leakage(ops, "g_", vdd) < LEAK_MAX
    assert leakage(ops, "w_", vdd) > LEAK_MAX
