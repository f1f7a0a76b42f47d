"""Limits and constraints against what the library and the request state.

- The Liberty files (committed and regenerated): at every output pin's max_capacitance no
  transition of its tables exceeds the max_transition that applies (referee/limits.py), with a
  case just past and just inside each pin's limit, one pin at a time, and the cases of
  `c-liberty-limits/case.json` under CASES with their bad inputs (read from their words).
- The blocks' constraints: each block's output load within the max_capacitance of the pins that
  drive its outputs, its input transition within the library's max_transition and its tables,
  its clocks (the ring's is the ring's own period, from the committed ring report at the
  block's corner), no derate, and the kit Liberty the flow times the kit cells with at the
  operating conditions of the Liberty corner it pairs with ours.
Damaged files are patches on copies.
"""
from __future__ import annotations

import functools
import json
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, CORNERS
from referee import limits

ROOT = Path(__file__).resolve().parent.parent
LIMITS_CASE = CASES / "c-liberty-limits" / "case.json"


def committed(corner_name: str) -> Path:
    return ROOT / "lib" / f"idleringbench__{corner_name}.lib"


def outputs(text: str) -> list[tuple[str, str, float]]:
    """(cell, output pin, max_capacitance) of a Liberty text, in file order."""
    out = []
    for c in parse_liberty(text).get_groups("cell"):
        for p in c.get_groups("pin"):
            if str(p["direction"]).strip('"') == "output":
                cap = p["max_capacitance"]
                out.append((str(c.args[0]).strip('"'), str(p.args[0]).strip('"'),
                            None if cap is None else float(cap)))
    return out


def with_max_cap(text: str, cell: str, pin: str, value: str | None) -> str:
    """The text with one output pin's max_capacitance set to `value` (pF), or removed."""
    at = text.index(f'pin ("{pin}")', text.index(f'cell ("{cell}")'))
    m = re.compile(r"^ *max_capacitance : ([0-9.]+);\n", re.M).search(text, at)
    assert m and m.start() < text.index("timing ()", at), (cell, pin)
    new = "" if value is None else m.group(0).replace(m.group(1), value)
    return text[:m.start()] + new + text[m.end():]


def crossing(text: str, cell: str, pin: str, limit: float) -> float | None:
    """The least load (pF) at which a row of the pin's transition tables reaches `limit`, read
    linear between loads; None where no row reaches it within the table."""
    lib = parse_liberty(text)
    c = next(c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == cell)
    p = next(p for p in c.get_groups("pin") if str(p.args[0]).strip('"') == pin)
    best = None
    for t in p.get_groups("timing"):
        for g in t.groups:
            if g.group_name not in limits.TRANSITIONS:
                continue
            i2 = [float(v) for v in g.get_array("index_2")[0]]
            for row in g.get_array("values"):
                row = [float(v) for v in row]
                for j in range(1, len(i2)):
                    if row[j] > limit >= row[j - 1]:
                        x = i2[j - 1] + (i2[j] - i2[j - 1]) * (limit - row[j - 1]) / (
                            row[j] - row[j - 1])
                        best = x if best is None else min(best, x)
                        break
    return best


@pytest.mark.parametrize("corner_name", CORNERS)
def test_committed_limits_agree_with_the_tables(corner_name):
    assert limits.faults(committed(corner_name)) == []


@pytest.mark.parametrize("corner_name", CORNERS)
def test_regenerated_limits_agree_with_the_tables(characterised, corner_name):
    assert limits.faults(characterised[corner_name][1]) == []


@pytest.mark.parametrize("corner_name", CORNERS)
def test_each_pin_just_past_its_max_capacitance_fails_alone(corner_name, tmp_path):
    """Each output pin in turn, its max_capacitance 0.5 % past the load where a transition of
    its tables reaches max_transition (or past the table's last load), fails with lines naming
    that pin only; 0.5 % inside passes."""
    text = committed(corner_name).read_text()
    limit = float(parse_liberty(text)["default_max_transition"])
    last = float(re.search(r'index_2 \("[^"]*, ([0-9.]+)"\)', text).group(1))
    for cell, pin, cap in outputs(text):
        edge = crossing(text, cell, pin, limit) or last
        assert cap <= edge, (cell, pin, cap, edge)
        past = tmp_path / "past.lib"
        past.write_text(with_max_cap(text, cell, pin, f"{edge * 1.005:.6f}"))
        got = limits.faults(past)
        assert got and all(g.startswith(f"{cell}/{pin}") for g in got), (cell, pin, got)
        inside = tmp_path / "inside.lib"
        inside.write_text(with_max_cap(text, cell, pin, f"{edge * 0.995:.6f}"))
        assert limits.faults(inside) == [], (cell, pin)


def test_limits_check_reads_rows_as_a_tool_does():
    assert limits.at_load([1, 2, 4], [10, 20, 60], 3) == pytest.approx(40)
    assert limits.at_load([1, 2, 4], [10, 20, 60], 0.5) == pytest.approx(5)
    assert limits.at_load([1, 2, 4], [10, 20, 60], 2) == pytest.approx(20)


def limit_bad_input(words: str):
    """A patch of a Liberty text from a bad input's words: (text, cell, pin) -> text."""
    if words == ("a copy of a Liberty file with one output pin's max_capacitance raised past the "
                 "load where its transition reaches max_transition must fail the check"):
        def raise_past(text, cell, pin):
            limit = float(parse_liberty(text)["default_max_transition"])
            last = float(re.search(r'index_2 \("[^"]*, ([0-9.]+)"\)', text).group(1))
            return with_max_cap(text, cell, pin,
                                f"{(crossing(text, cell, pin, limit) or last) * 1.01:.6f}")
        return raise_past
    if words == "a copy with max_capacitance removed from one output pin must fail, not pass":
        return lambda text, cell, pin: with_max_cap(text, cell, pin, None)
    raise ValueError(f"bad input not understood: {words!r}")


def test_shared_limits_case(tmp_path):
    """The case's files pass; each of its bad inputs fails on every output pin of each file;
    and the tables at the max_capacitance the files gave before (the case's findings) are the
    case's transitions, each above max_transition."""
    case = json.loads(LIMITS_CASE.read_text())
    for f in case["files"]:
        path = ROOT / f
        text = path.read_text()
        assert limits.faults(path) == []
        corner_name = re.search(r"__(\w+)\.lib$", f).group(1)
        found = case["found_at_this_commit"][corner_name]
        for words in case["bad_inputs"]:
            patch = limit_bad_input(words)
            for cell, pin, _ in outputs(text):
                bad = tmp_path / "bad.lib"
                bad.write_text(patch(text, cell, pin))
                got = limits.faults(bad)
                assert got and all(g.startswith(f"{cell}/{pin}") for g in got), (words, got)
        old = text
        for cell, pin, _ in outputs(text):
            old = with_max_cap(old, cell, pin, f"{found['max_capacitance']:.6f}")
        before = tmp_path / "before.lib"
        before.write_text(old)
        worst = {}
        for line in limits.faults(before):
            m = re.match(r"(\S+) \S+ from \S+ at slew \S+: ([0-9.]+) at", line)
            worst[m.group(1)] = max(worst.get(m.group(1), 0.0), float(m.group(2)))
        assert float(parse_liberty(text)["default_max_transition"]) == \
            found["default_max_transition"]
        for pin, ns in found["transition_at_max_capacitance_ns"].items():
            assert worst.get(pin) == pytest.approx(ns, abs=0.01), (corner_name, pin, worst)
    with pytest.raises(ValueError):
        limit_bad_input("a copy with max_capacitance halved")


# ---------------------------------------------------------------- the blocks' constraints
def sdc_value(sdc: list[str], command: str, option: str | None = None) -> list[tuple[float, str]]:
    """(value, the line) of each `command <value> ...` line of an SDC, or of its `-option
    <value>`."""
    out = []
    for line in sdc:
        if not line.startswith(command + " "):
            continue
        m = re.search(rf" -{option} ([0-9.]+)" if option else rf"^{command} ([0-9.]+)", line)
        if m:
            out.append((float(m.group(1)), line))
    return out


def kit_liberty() -> Path:
    """The kit Liberty the flow times the kit cells with (the platform's LIB_FILES)."""
    from idleringbench.flow.orfs import FLOW_HOME, PLATFORM
    text = (FLOW_HOME / "platforms" / PLATFORM / "config.mk").read_text()
    m = re.search(r"^export LIB_FILES\s*=\s*\$\(PLATFORM_DIR\)/(\S+)", text, re.M)
    return FLOW_HOME / "platforms" / PLATFORM / m.group(1)


def output_drivers(block, kit: Path) -> dict[str, tuple[str, str]]:
    """Block output -> (cell, pin) driving it (a kit cell's outputs from the kit's Liberty)."""
    from idleringbench.flow.netlist import KIT, pins_of
    kit_outs = max_caps(kit)
    out = {}
    for i in block.insts:
        outs = ([p for c, p in kit_outs if c == i.cell] if i.cell.startswith(KIT)
                else pins_of(i.cell)[1])
        assert outs, i.cell
        for p in outs:
            if i.pins.get(p) in block.outputs:
                out[i.pins[p]] = (i.cell, p)
    return out


@functools.lru_cache(maxsize=None)
def max_caps(path: Path) -> dict[tuple[str, str], float]:
    """(cell, output pin) -> max_capacitance (pF) of a Liberty file (read once: the kit's takes
    half a minute)."""
    lib = parse_liberty(path.read_text())
    return {(str(c.args[0]).strip('"'), str(p.args[0]).strip('"')): float(p["max_capacitance"])
            for c in lib.get_groups("cell") for p in c.get_groups("pin")
            if str(p["direction"]).strip('"') == "output" and p["max_capacitance"] is not None}


def constraint_faults(block, ours: Path, kit: Path) -> list[str]:
    """A block's SDC against the libraries: each output's load within the max_capacitance of the
    pin that drives it; the input transition within max_transition and the table's slews; no
    derate."""
    bad = []
    caps = max_caps(ours) | max_caps(kit)
    lib = parse_liberty(ours.read_text())
    limit = float(lib["default_max_transition"])
    (tmpl,) = [g for g in lib.get_groups("lu_table_template")]
    slews = [float(v) for v in tmpl.get_array("index_1")[0]]
    drivers = output_drivers(block, kit)
    for load, rest in sdc_value(block.sdc, "set_load"):
        if "[all_outputs]" not in rest:
            bad.append(f"{block.name}: set_load on {rest.strip()}, not every output")
        for port, (cell, pin) in drivers.items():
            if (cell, pin) not in caps:
                bad.append(f"{block.name}: {port} driven by {cell}/{pin}: no max_capacitance")
            elif load > caps[(cell, pin)]:
                bad.append(f"{block.name}: {port} loaded {load} pF, {cell}/{pin} max_capacitance "
                           f"{caps[(cell, pin)]}")
    for slew, _ in sdc_value(block.sdc, "set_input_transition"):
        if not (slews[0] <= slew <= slews[-1] and slew <= limit):
            bad.append(f"{block.name}: input transition {slew} ns outside {slews[0]} .. "
                       f"{min(slews[-1], limit)}")
    bad += [f"{block.name}: {l}" for l in block.sdc if "derate" in l]
    return bad


def test_blocks_constraints_against_the_libraries():
    """Every block: loads, input transitions and derates against our tt Liberty and the kit's."""
    from idleringbench.flow.netlist import BLOCKS
    for name, make in BLOCKS.items():
        assert constraint_faults(make(), committed("tt"), kit_liberty()) == [], name


def test_constraint_check_catches_each_term():
    """A load past the least max_capacitance of the every block's drivers, an input transition
    past the table's slews, a derate: each alone fails; the limits themselves pass."""
    from idleringbench.flow.netlist import every_block
    b = every_block()
    caps = max_caps(committed("tt"))
    least = min(caps[d] for d in output_drivers(b, kit_liberty()).values()
                if d in caps)
    for value, ok in ((least * 1.001, False), (least, True)):
        c = every_block()
        c.sdc = [f"set_load {value:.6f} [all_outputs]" if l.startswith("set_load") else l
                 for l in c.sdc]
        assert (constraint_faults(c, committed("tt"), kit_liberty()) == []) == ok, value
    c = every_block()
    c.sdc = [l.replace("set_input_transition 0.1", "set_input_transition 0.7") for l in c.sdc]
    assert len(constraint_faults(c, committed("tt"), kit_liberty())) == 1
    c = every_block()
    c.sdc = c.sdc + ["set_timing_derate -late 1.05"]
    assert len(constraint_faults(c, committed("tt"), kit_liberty())) == 1


def test_the_ring_clock_is_the_ring():
    """The ring block's clock is no slower than the fastest ring of its stages over every token
    count, as the committed tt sweep report gives it (read here from its table), to 0.1 ps; the
    forward chain's max delay is the one-token ring's period (a lone token's round), not the
    clock's (a token's round takes T periods: with two tokens the chain could not fit one)."""
    from idleringbench.flow.netlist import BLOCK_CORNER, RING_STAGES, ring_block
    assert BLOCK_CORNER == "tt"
    report = ROOT / "reports" / "structures" / f"ring_{RING_STAGES}_sweep_tt.md"
    periods = {}
    for line in report.read_text().splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0].isdigit():
            try:
                periods[int(cells[0])] = float(cells[3])
            except ValueError:
                continue          # a token count that cannot oscillate
    assert len(periods) >= 2 and 1 in periods
    ((period, rest),) = sdc_value(ring_block().sdc, "create_clock", "period")
    assert "ring_clk" in rest
    fastest = min(periods.values())
    assert fastest - 0.001 <= period <= fastest, (period, periods)
    ((bound, _),) = sdc_value(ring_block().sdc, "set_max_delay")
    # the table's 3 decimals against the SDC's 4 (rounded down)
    assert abs(bound - periods[1]) <= 0.0006, (bound, periods)


def test_the_flow_times_the_kit_cells_at_our_corner():
    """The kit Liberty the flow reads for its own cells is at the operating conditions of our
    Liberty the blocks are built with (tt: 25 C, 1.80 V)."""
    ours = parse_liberty(committed("tt").read_text())
    head = kit_liberty().read_text()[:20000]    # the library's attributes, before its cells
    kit = {k: float(re.search(rf"^\s*{k} : ([0-9.]+);", head, re.M).group(1))
           for k in ("nom_temperature", "nom_voltage", "default_max_transition")}
    assert kit["nom_temperature"] == float(ours["nom_temperature"])
    assert kit["nom_voltage"] == float(ours["nom_voltage"])
    # the library's max_transition, which sets every output's max_capacitance, is the kit's
    assert kit["default_max_transition"] == float(ours["default_max_transition"])
    assert kit_liberty().name.startswith("sky130_fd_sc_hd__tt_")


def test_the_rc_corner_paired_with_the_tt_liberty(tmp_path):
    """The blocks' parasitics come from the platform's one RC extraction rule set (ORFS's
    RCX_RULES; the platform holds no other), nominal, and are paired with the tt Liberty files
    only (ours, and the kit's: the test above): the blocks' configuration sets no other rules,
    RC or Liberty, and the flow's default Liberty is our tt one."""
    from idleringbench.flow.netlist import every_block
    from idleringbench.flow.orfs import FLOW_HOME, PLATFORM, Views, default_liberty, write_config
    platform = FLOW_HOME / "platforms" / PLATFORM
    assert [p.name for p in platform.glob("*.rules")] == ["rcx_patterns.rules"]
    assert re.search(r"^export RCX_RULES\s*\??=\s*\$\(PLATFORM_DIR\)/rcx_patterns\.rules\s*$",
                     (platform / "config.mk").read_text(), re.M)
    assert default_liberty().name == "idleringbench__tt.lib"
    cfg = write_config(every_block(), Views(ROOT / "lib" / "idleringbench.lef", [],
                                            committed("tt"), {}), tmp_path).read_text()
    for name in ("RCX_RULES", "SET_RC_TCL", "LIB_FILES", "CORNER"):
        assert not re.search(rf"^export {name}\b", cfg, re.M), name
    (libs,) = re.findall(r"^export ADDITIONAL_LIBS = (.*)$", cfg, re.M)
    assert libs.split() == [str(committed("tt").resolve())]


def test_max_capacitance_is_the_least_crossing_in_either_order():
    """views.liberty.max_capacitance on made-up tables: two arcs into one output, the one whose
    transition reaches the limit at the smaller load sets it, in either order of the arcs and of
    the slews' rows; an output whose rows never reach it keeps the last load; a row over the
    limit at the least load is refused."""
    from types import SimpleNamespace
    from idleringbench.characterise.arcs import LOADS, SLEWS, ArcPoint
    from idleringbench.views.liberty import max_capacitance

    def table(scale):
        # transition linear in load: scale x (load / last load) x 2 ns, the same at every slew
        # but the last, which is 10 % slower
        return {(sl, l): ArcPoint(None, scale * 2e-9 * l / LOADS[-1]
                                  * (1.1 if sl == SLEWS[-1] else 1.0), 0.0)
                for sl in SLEWS for l in LOADS}

    from collections import namedtuple
    arc = namedtuple("arc", "pin out")
    fast, slow = arc("A", "Y"), arc("B", "Y")
    # slow reaches 1.5 ns where 2 x 2.2 ns x l / L = 1.5 ns (its slowest row, as the file
    # writes it: 6 decimals of ns), fast at 1.1 x 1.0 x 2 ns x l / L, at twice that load
    row = [round(2.0 * 2.2 * l / LOADS[-1], 6) for l in LOADS]
    j = next(k for k, v in enumerate(row) if v > 1.5)
    want = LOADS[j - 1] + (LOADS[j] - LOADS[j - 1]) * (1.5 - row[j - 1]) / (row[j] - row[j - 1])
    assert want == pytest.approx(1.5 / 4.4 * LOADS[-1], rel=1e-5, abs=0)
    for order in ([(fast, 1.0), (slow, 2.0)], [(slow, 2.0), (fast, 1.0)]):
        res = SimpleNamespace(tables={a: table(k) for a, k in order})
        assert max_capacitance(res, "Y", 1.5e-9) == pytest.approx(want, rel=1e-9, abs=0)
    res = SimpleNamespace(tables={fast: table(0.5)})
    assert max_capacitance(res, "Y", 1.5e-9) == LOADS[-1]
    assert max_capacitance(res, "X", 1.5e-9) == LOADS[-1]
    with pytest.raises(ValueError):
        max_capacitance(SimpleNamespace(tables={fast: table(1e4)}), "Y", 1.5e-9)


def test_ring_periods_fastest_and_lone_token_in_either_order(tmp_path, monkeypatch):
    """The ring clock is the least period of the sweep, the chain's bound the one-token ring's,
    whatever the order of the report's rows; a token count that cannot oscillate (no period) is
    left out, and a sweep without the one-token ring is refused."""
    import idleringbench.build as build
    from idleringbench.flow import netlist
    folder = tmp_path / "reports" / "structures"
    folder.mkdir(parents=True)
    monkeypatch.setattr(build, "ROOT", tmp_path)
    rows = [{"tokens": 1, "period": 3.0e-9}, {"tokens": 2, "period": 1.5e-9},
            {"tokens": 3, "period": 2.0e-9}, {"tokens": 4, "period": None}]
    for order in (rows, rows[::-1]):
        (folder / "ring_7_sweep_tt.json").write_text(json.dumps({"rings": order}))
        assert netlist.fastest_ring_period(7) == pytest.approx(1.5, rel=1e-6, abs=0)
        assert netlist.lone_token_round(7) == pytest.approx(3.0, rel=1e-6, abs=0)
    (folder / "ring_7_sweep_tt.json").write_text(json.dumps({"rings": rows[1:]}))
    with pytest.raises(ValueError):
        netlist.lone_token_round(7)


def test_max_capacitance_is_read_on_the_rows_as_written():
    """A row whose last value is rounded up in the file (6 decimals of ns) crosses the limit at
    a smaller load than the unrounded row: the max_capacitance written is the written row's
    crossing, rounded down, so the file's own tables stay under max_transition there.  Made-up
    rows, the first found (in a fixed order) where the unrounded crossing rounds past the file's."""
    import math
    from collections import namedtuple
    from types import SimpleNamespace
    from idleringbench.characterise.arcs import LOADS, SLEWS, ArcPoint
    from idleringbench.views.liberty import max_capacitance
    l3, l4 = LOADS[-2] * 1e12, LOADS[-1] * 1e12

    def crossing(y4):    # pF where 1.0 ns at l3 and y4 ns at l4 reach 1.5 ns
        return l3 + (l4 - l3) * 0.5 / (y4 - 1.0)
    found = None
    for k in range(1_900_000, 2_200_000):
        written = k * 1e-6
        exact = written - 4.9e-7            # written rounds it up
        if math.floor(crossing(exact) * 1e6) / 1e6 > crossing(written):
            found = exact, written
            break
    assert found, "no row rounds past its crossing: the check below could not fail"
    exact, written = found
    arc = namedtuple("arc", "pin out")("A", "Y")
    vals = {LOADS[-2]: 1.0e-9, LOADS[-1]: exact * 1e-9}
    res = SimpleNamespace(tables={arc: {(s, l): ArcPoint(None, vals.get(l, 0.5e-9), 0.0)
                                        for s in SLEWS for l in LOADS}})
    cap = math.floor(max_capacitance(res, "Y", 1.5e-9) * 1e18) / 1e18    # as _floor writes it
    row = [0.5, 0.5, 0.5, 1.0, written]
    assert limits.at_load([l * 1e12 for l in LOADS], row, cap * 1e12) <= 1.5
