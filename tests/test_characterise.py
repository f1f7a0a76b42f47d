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


RESIM_BOUND = 0.10   # the request: one arc a cell re-simulates within 10 % of its table


@pytest.fixture(scope="session")
def resim(characterised):
    """A fresh session (off the table's grid, at geometric midpoints) of the first arc of every
    cell: {cell: (arc, slew s, load F, delay s)}."""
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
    return {n: (arc, s, l, measure_arc(wave, arc, pre, te, vdd, MEASURE_WINDOW).delay)
            for n, arc, pre, te in meta}


def _table_group(text: str, cell: str, arc) -> re.Match:
    """The delay table of an arc in a Liberty text: its values group."""
    at = text.index(f'cell ("{cell}")')
    at = text.index(f'pin ("{arc.out}")', at)
    at = text.index(f'related_pin : "{arc.pin}";', at)
    name = "cell_rise" if arc.out_rise else "cell_fall"
    m = re.compile(name + r" \(\w+\) \{[^}]*?values \(([^)]*)\)").search(text, at)
    assert m, (cell, arc)
    return m


def table_at(lib, n: str, arc, s: float, l: float) -> float:
    """A parsed Liberty's delay table of an arc, read bilinearly on its own indices at (s, l),
    as an STA tool reads it."""
    cell = next(c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == n)
    pin = next(p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == arc.out)
    t = next(t for t in pin.get_groups("timing") if str(t["related_pin"]).strip('"') == arc.pin)
    g = next(g for g in t.groups if g.group_name == ("cell_rise" if arc.out_rise
                                                       else "cell_fall"))
    i1 = [float(v) * 1e-9 for v in g.get_array("index_1")[0]]
    i2 = [float(v) * 1e-12 for v in g.get_array("index_2")[0]]
    vals = [[float(v) * 1e-9 for v in row] for row in g.get_array("values")]
    i = max(k for k in range(len(i1) - 1) if i1[k] <= s)
    j = max(k for k in range(len(i2) - 1) if i2[k] <= l)
    fs, fl = (s - i1[i]) / (i1[i + 1] - i1[i]), (l - i2[j]) / (i2[j + 1] - i2[j])
    return ((1 - fs) * (1 - fl) * vals[i][j] + fs * (1 - fl) * vals[i + 1][j]
            + (1 - fs) * fl * vals[i][j + 1] + fs * fl * vals[i + 1][j + 1])


def resim_faults(lib_path: Path, measured: dict) -> list[str]:
    """The Liberty file as written (read with liberty-parser: a missing or unparsable file
    raises) against the fresh runs: a line per arc whose table is more than RESIM_BOUND off."""
    lib = parse_liberty(lib_path.read_text())
    bad = []
    for n, (arc, s, l, got) in measured.items():
        want = table_at(lib, n, arc, s, l)
        if not abs(got - want) / want < RESIM_BOUND:
            bad.append(f"{n} {arc.pin}->{arc.out}: re-simulated {got * 1e9:.4f} ns, table "
                       f"{want * 1e9:.4f} ns")
    return bad


@pytest.mark.proves("ci.arc_resim")
def test_one_arc_per_cell_resimulates_within_10_percent(resim, characterised):
    """Off the table's grid, a fresh session lands within 10 % of the written Liberty's table
    (the regenerated file; the committed one equals it) for the first arc of every cell."""
    assert resim_faults(characterised["tt"][1], resim) == []


def test_the_resim_gate_at_its_edge(resim, characterised, tmp_path):
    """Each cell's table scaled so that its re-simulation is 10.1 % off (the table high, then
    low) fails for that cell alone; 9.9 % off passes; a missing or garbled file fails."""
    text = characterised["tt"][1].read_text()
    lib = parse_liberty(text)
    for n, (arc, s, l, got) in resim.items():
        m = _table_group(text, n, arc)
        w0 = table_at(lib, n, arc, s, l)
        for off, ok in ((0.101, False), (0.099, True)):
            # the table high (the run off by -off of it) and low (+off): a table k times the
            # written one reads k times its value
            for k in (got / (w0 * (1 - off)), got / (w0 * (1 + off))):
                vals = re.sub(r"[0-9]+\.[0-9]+", lambda v: f"{float(v.group(0)) * k:.6f}",
                              m.group(1))
                scaled = tmp_path / "scaled.lib"
                scaled.write_text(text[:m.start(1)] + vals + text[m.end(1):])
                got_faults = resim_faults(scaled, resim)
                if ok:
                    assert got_faults == [], (n, off, k, got_faults)
                else:
                    assert len(got_faults) == 1 and got_faults[0].startswith(n), (n, off, k)
    with pytest.raises(FileNotFoundError):
        resim_faults(tmp_path / "missing.lib", resim)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(Exception):
        resim_faults(garbled, resim)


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


@pytest.mark.parametrize("corner_name", CORNERS)
def test_leakage_over_a_window_is_no_part_of_an_arcs_energy(characterised, corner_name):
    """measure_arc takes no quiet level off an arc's energy: the cell's static power over the
    longest window is under 0.1 % of the least energy of any of its table points."""
    from idleringbench.characterise.arcs import window
    longest = window(LOADS[-1], SLEWS[-1])
    for name, r in characterised[corner_name][0].items():
        least = min(abs(p.energy) for t in r.tables.values() for p in t.values())
        assert r.leakage * longest < 1e-3 * least, (name, r.leakage, least)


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


def test_slowest_takes_each_largest_in_either_order():
    """A table point over an arc's conditions: each of delay, transition and energy the largest,
    on unequal inputs in both orders (min for max would fail); a condition without a value does
    not hide another's."""
    from idleringbench.characterise.arcs import ArcPoint, slowest
    a = ArcPoint(1.0e-10, 3.0e-10, 2e-14)
    b = ArcPoint(1.2e-10, 2.0e-10, 5e-14)
    for pts in ([a, b], [b, a]):
        assert slowest(pts) == ArcPoint(1.2e-10, 3.0e-10, 5e-14)
    none = ArcPoint(None, None, 1e-14)
    assert slowest([none, a]) == ArcPoint(1.0e-10, 3.0e-10, 2e-14)
    assert slowest([none]).delay is None


def test_every_condition_of_a_mutex_release_is_an_arc_condition():
    """mutex2_1's grant falls on its request's fall with the other request low and with it
    waiting (the hand-over, where the other grant rises); a C-element's arcs occur in one state
    each."""
    from idleringbench.characterise.arcs import arc_conditions
    conds = arc_conditions(library.get("mutex2_1"))
    fall = next(v for a, v in conds.items() if (a.pin, a.out, a.out_rise) == ("R1", "G1", False))
    assert [dict(c.state) for c in fall] == [{"R1": 1, "R2": 0}, {"R1": 1, "R2": 1}]
    assert all(len(v) == 1 for v in arc_conditions(library.get("c2_1")).values())


def test_an_arcs_energy_takes_off_the_charge_its_loads_took():
    """measure_arc on made-up waves (VDD 1.8 V, 10 fF on each output, the supply delivering
    100 uA for 1 ns: 180 fJ): the hand-over (G1 falls, G2 rises to 98 % of VDD by the window's
    end) is 180 fJ less 10 fF x 1.8 V x 0.98 x 1.8 V, the other grant's charge; a grant that
    rises to 98 % is 180 fJ less the charge it took plus 10 fF x VDD^2 (its energy settled); and
    an output that falls gives nothing back."""
    import numpy as np
    from idleringbench.characterise.arcs import arc_conditions, measure_arc
    vdd, load, te, win = 1.8, 1e-14, 2e-9, 5e-9
    t = np.linspace(0, 8e-9, 16001)
    conds = arc_conditions(library.get("mutex2_1"))
    (release, handover) = next(v for a, v in conds.items()
                               if (a.pin, a.out, a.out_rise) == ("R1", "G1", False))
    (grant,) = next(v for a, v in conds.items()
                    if (a.pin, a.out, a.out_rise) == ("R1", "G1", True))

    def ramp(t0, t1, v0, v1):
        return np.interp(t, [t0, t1], [v0, v1])

    i = np.where((t >= te) & (t <= te + 1e-9), -1e-4, 0.0)
    fall = ramp(te + 0.1e-9, te + 0.5e-9, vdd, 0.0)
    slow = ramp(te + 0.2e-9, te + win, 0.0, 0.98 * vdd)
    wave = {"time": t, "p_r1": ramp(te, te + 20e-12, vdd, 0.0), "p_g1": fall, "p_g2": slow,
            "i(vp_dd)": i}
    p = measure_arc(wave, handover, "p_", te, vdd, win, load)
    assert p.energy == pytest.approx(180e-15 - load * vdd * 0.98 * vdd, rel=1e-3, abs=0)
    assert p.delay > 0 and p.transition > 0
    # the other request low: nothing else rises
    wave["p_g2"] = np.zeros_like(t)
    assert measure_arc(wave, release, "p_", te, vdd, win, load).energy == \
        pytest.approx(180e-15, rel=1e-3, abs=0)
    # the grant itself rising to 98 %, the other grant low throughout
    wave = {"time": t, "p_r1": ramp(te, te + 20e-12, 0.0, vdd), "p_g1": slow,
            "p_g2": np.zeros_like(t), "i(vp_dd)": i}
    e = measure_arc(wave, grant, "p_", te, vdd, win, load).energy
    assert e == pytest.approx(180e-15 - load * vdd * 0.98 * vdd + load * vdd * vdd, rel=1e-3, abs=0)
    # an output that falls in the window gives no charge back to the supply
    wave["p_g2"] = ramp(te + 0.1e-9, te + 0.5e-9, vdd, 0.0)
    assert measure_arc(wave, grant, "p_", te, vdd, win, load).energy == \
        pytest.approx(e, rel=1e-6, abs=0)
