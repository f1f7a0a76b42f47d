"""Pulse-density monitor (structures/monitor.py) at a CI size: the committed 9-stage, 3-token ring
(so the count is judged against its committed report) divided by 2, a 3-bit counter, a 20 ns
window (4 counts at tt, 2-3 at ss). Each check is paired with a seeded fault it must catch; the
counters with a seeded fault (patched copies of the counter's netlist, here) run beside the good
one at tt only (they test the checks)."""
import dataclasses
import re

import numpy as np
import pytest

from idleringbench.build import ROOT
from idleringbench.characterise.spice import TMAX
from idleringbench.cli import main
from idleringbench.structures import monitor as M
from idleringbench.structures import ring as R
from idleringbench.structures.netlist import KIT, StructureError, kit_pins

from conftest import CORNERS, TEST_BUILD

VDD = {"tt": 1.8, "ss": 1.6}
REPORTS = ROOT / "reports" / "structures"
RING = R.RingSpec(9, 3, divide=1)
WINDOW = 20e-9
BITS = 3
GOOD = M.CounterSpec(BITS)
REAL_COUNTER_BENCH = M.counter_bench


def miswired(cells, bit, name="cnt"):
    """A copy of counter_cells' list with bit `bit`'s flip-flop clocked by the bit below's Q."""
    return [(c, i, {**p, "CLK": f"{name}_q{bit - 1}"} if i == f"{name}_ff{bit}" else p)
            for c, i, p in cells]


def miswired_bench(bench, name, prefix, clk, bit=1):
    """A copy of a counter's bench with bit `bit`'s flip-flop clocked by bit `bit - 1`'s Q."""
    inst = f"X{prefix}{name}_ff{bit}"
    lines = [" ".join(f"{prefix}{name}_q{bit - 1}" if t == f"{prefix}{clk}" else t
                      for t in l.split()) if l.split()[0] == inst else l for l in bench.lines]
    return dataclasses.replace(bench, lines=lines)


def gate_stuck_open(bench, name, prefix, clk):
    """A copy of a counter's bench whose gate opens and never closes (its falling edge gone)."""
    src = f"V{prefix}{name}_gate "
    lines = [re.sub(r"PWL\((\S+ \S+ \S+ \S+ \S+ \S+) .*\)$", r"PWL(\1)", l)
             if l.startswith(src) else l for l in bench.lines]
    return dataclasses.replace(bench, lines=lines)


SEEDED = {"m1": miswired_bench, "m2": gate_stuck_open}   # counter name -> patch of its copy


def seeded_counter_bench(cs, name, clk, prefix, build, vdd, tm):
    b = REAL_COUNTER_BENCH(cs, name, clk, prefix, build, vdd, tm)
    return SEEDED[name](b, name, prefix, clk) if name in SEEDED else b


@pytest.fixture(scope="session")
def cells_ok(built):
    assert built[R.STAGE].ok, built[R.STAGE].line()


# ---- input checks and netlists (no simulation) ----------------------------------------------

@pytest.mark.parametrize("argv,msg", [
    (["--window", "3"], "too short to count one period"),
    (["--window", "1000", "--bits", "8"], "8-bit counter would overflow"),
    (["--window", "100", "--tokens", "5"], "at most 4 tokens"),
    (["--window", "100", "--stages", "2"], "at least 3 stages"),
    (["--window", "abc"], "not a time"),
    (["--window", "-5"], "must be positive"),
    (["--window", "100", "--bits", "0"], "--bits takes"),
    (["--window", "100", "--divide", "9"], "--divide takes"),
    (["--window", "100", "--corner", "xx"], "unknown corner"),
])
def test_monitor_rejects_bad_input(argv, msg, capsys):
    assert main(["monitor"] + argv) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and msg in err[0], err


def test_bad_input_writes_nothing(tmp_path):
    with pytest.raises(StructureError, match="overflow"):
        M.run_monitor(9, 3, 1000e-9, "tt", tmp_path / "build", tmp_path / "reports", bits=8)
    assert not any(tmp_path.rglob("*"))


def test_no_ring_report_is_refused(tmp_path):
    """The count is judged against the ring report's period: a ring with no committed report is
    refused in one line, before anything is simulated or written, with the command that writes
    one; simulate() will not run without the period either."""
    with pytest.raises(StructureError) as e:
        M.run_monitor(7, 3, 100e-9, "tt", tmp_path / "build", tmp_path / "reports")
    msg = str(e.value)
    assert len(msg.splitlines()) == 1, msg
    assert "ring_7x3_tt.md" in msg and "ring_7_sweep_tt.md" in msg, msg
    assert "`idleringbench ring --stages 7 --tokens 3 --corner tt`" in msg, msg
    for bad in (None, 0.0, -1e-9):
        with pytest.raises(StructureError, match="period must be a positive time"):
            M.simulate(R.RingSpec(7, 3, divide=1), [GOOD], 100e-9, "tt", tmp_path / "build", bad)
    assert not any(tmp_path.rglob("*"))


def test_window_parsing():
    assert M.parse_window("20") == pytest.approx(20e-9, rel=1e-9, abs=0)
    assert M.parse_window("20ns") == pytest.approx(20e-9, rel=1e-9, abs=0)
    assert M.parse_window("1us") == pytest.approx(1e-6, rel=1e-9, abs=0)
    assert M.parse_window("1.5e3") == pytest.approx(1.5e-6, rel=1e-9, abs=0)


def counter_problems(cells, bits, clk="clk", gate="gate", rst="rst_n", name="cnt"):
    """What is wrong with a netlist against the intended counter: every flip-flop on the counted
    clock and the reset, a two-flop synchroniser, D(k) = Q(k) xor carry(k), carry(k+1) = carry(k)
    and Q(k), carry(0) = the synchronised enable."""
    by = {inst: (cell, pins) for cell, inst, pins in cells}
    bad = []
    for cell, inst, pins in cells:
        if set(pins) != set(kit_pins(KIT + cell)) - {"VGND", "VNB", "VPB", "VPWR"}:
            bad.append(f"{inst}: pins {sorted(pins)}")
        if cell == M.FF and (pins["CLK"] != clk or pins["RESET_B"] != rst):
            bad.append(f"{inst}: CLK {pins['CLK']}, RESET_B {pins['RESET_B']}")
    d = gate
    for j in range(M.SYNC):
        cell, pins = by[f"{name}_sync{j}"]
        if pins["D"] != d:
            bad.append(f"sync{j} D {pins['D']}")
        d = pins["Q"]
    carry = d
    for k in range(bits):
        q = f"{name}_q{k}"
        _, ff = by[f"{name}_ff{k}"]
        x = next(p for c, _, p in cells if c == M.XOR and p["X"] == ff["D"])
        if ff["Q"] != q or {x["A"], x["B"]} != {q, carry}:
            bad.append(f"bit {k}: D = {x['A']} xor {x['B']}")
        if k < bits - 1:
            a = next(p for c, _, p in cells if c == M.AND and {p["A"], p["B"]} == {carry, q})
            carry = a["X"]
    return bad


def test_counter_netlist():
    assert counter_problems(M.counter_cells(4, "clk", "gate", "rst_n"), 4) == []
    assert len(M.counter_cells(4, "clk", "gate", "rst_n")) == (4 + M.SYNC) + 4 + 3
    # seeded fault: bit 2's flip-flop clocked by bit 1's Q
    bad = counter_problems(miswired(M.counter_cells(4, "clk", "gate", "rst_n"), 2), 4)
    assert bad == ["cnt_ff2: CLK cnt_q1, RESET_B rst_n"], bad


def test_ring_report_period():
    p, path = M.ring_report_period(REPORTS, 9, 3, "tt")
    assert p == pytest.approx(2.410e-9, rel=1e-9, abs=0) and path.name == "ring_9x3_tt.md"
    assert M.ring_report_period(REPORTS, 9, 3, "ss")[0] == pytest.approx(3.616e-9, rel=1e-9, abs=0)
    p2, path2 = M.ring_report_period(REPORTS, 9, 2, "tt")    # only in the sweep report
    assert path2.name == "ring_9_sweep_tt.md" and 0 < p2 < p
    assert M.ring_report_period(REPORTS, 7, 3, "tt") == (None, None)


def test_each_seeded_counter_patch_changes_only_its_lines_on_a_copy():
    """The miswiring changes bit 1's flip-flop's clock alone, the stuck gate its gate source's
    falling edge alone, each on a copy: the counter's own netlist stays as the product writes it."""
    tm = M.plan(RING, WINDOW, "tt")
    for name, patch in SEEDED.items():
        good = M.counter_bench(GOOD, name, "q0", M.PREFIX, TEST_BUILD, 1.8, tm)
        before = list(good.lines)
        bad = patch(good, name, M.PREFIX, "q0")
        assert good.lines == before
        diff = [(g, b) for g, b in zip(good.lines, bad.lines) if g != b]
        assert len(diff) == 1 and len(bad.lines) == len(good.lines), diff
        (g, b), = diff
        if patch is miswired_bench:
            assert g.split()[0] == f"X{M.PREFIX}{name}_ff1"
            assert [(x, y) for x, y in zip(g.split(), b.split()) if x != y] == \
                [(f"{M.PREFIX}q0", f"{M.PREFIX}{name}_q0")]
        else:
            assert g.startswith(f"V{M.PREFIX}{name}_gate ") and g.count(" ") == b.count(" ") + 4


# ---- simulation -----------------------------------------------------------------------------

_MONITOR = {}


def _monitor(c):
    """The monitor at corner c, simulated once per session (monitor and monitor_tt share it)."""
    if c not in _MONITOR:
        counters = [GOOD] * (1 + len(SEEDED) if c == "tt" else 1)
        p_rep, _ = M.ring_report_period(REPORTS, RING.stages, RING.tokens, c)
        assert p_rep, f"no committed ring report for 9x3 at {c}"
        with pytest.MonkeyPatch.context() as m:
            m.setattr(M, "counter_bench", seeded_counter_bench)
            res, wave, tm = M.simulate(RING, counters, WINDOW, c, TEST_BUILD, p_rep)
        _MONITOR[c] = c, dict(zip(("good", "miswired", "stuck"), res)), wave, tm, p_rep
    return _MONITOR[c]


@pytest.fixture(scope="session", params=CORNERS)
def monitor(request, cells_ok):
    return _monitor(request.param)


@pytest.fixture(scope="session")
def monitor_tt(cells_ok):
    """tt, with the seeded-fault counters beside the good one (they test the checks)."""
    return _monitor("tt")


@pytest.mark.proves("next.monitor")
def test_monitor_counts_the_window(monitor):
    c, res, wave, tm, p_rep = monitor
    r = res["good"]
    assert not r.errors, r.errors
    assert r.count == r.edges[0] == r.edges[1] == r.count_later
    assert r.count - r.expected in (0, 1)
    assert abs(r.count - r.expected_report) <= 1
    lo, hi = r.implied_bounds
    assert lo < r.ring.period <= hi and lo < p_rep <= hi
    assert r.power > 0
    # exactly 2 ring periods P, off by 2 TMAX / P at most (the edges' time steps, as for the divider
    # in tests/test_structures_ring.py): 0.83 % tt, 0.55 % ss (measured 0.001 %), never above 1 %
    assert abs(r.counted_period / (2 * r.ring.period) - 1) <= min(0.01, 2 * TMAX / r.ring.period)


@pytest.mark.proves("next.monitor")
def test_miswired_counter_bit_is_caught(monitor_tt):
    c, res, *_ = monitor_tt
    r = res["miswired"]
    assert r.count != res["good"].count
    assert any("counter reads" in e for e in r.errors), r.errors
    assert any("neither floor" in e for e in r.errors), r.errors
    assert any("of the ring report" in e for e in r.errors), r.errors


@pytest.mark.proves("next.monitor")
def test_gate_that_never_closes_is_caught(monitor_tt):
    c, res, *_ = monitor_tt
    r = res["stuck"]
    assert any("count changed after the window closed" in e for e in r.errors), r.errors
    assert any("counter reads" in e for e in r.errors), r.errors


@pytest.mark.proves("next.monitor")
def test_overflow_is_caught(monitor):
    """Seeded fault: the same waveform read with its top bit left off, a counter one bit too
    short for the window."""
    c, res, wave, tm, p_rep = monitor
    short = (res["good"].expected + 1).bit_length() - 1
    assert short >= 1
    r = M.measure_monitor(wave, RING, M.CounterSpec(short), "m0", "r0_", VDD[c], tm, c, p_rep)
    assert any("counter overflowed" in e for e in r.errors), r.errors


@pytest.mark.proves("next.monitor")
def test_wrong_ring_report_is_caught(monitor_tt):
    """Seeded fault: the ss ring report's period read at tt (the ss count is too small for the
    tt period to differ by more than one count in this window)."""
    c, res, wave, tm, _ = monitor_tt
    p_ss, _ = M.ring_report_period(REPORTS, 9, 3, "ss")
    r = M.measure_monitor(wave, RING, GOOD, "m0", "r0_", VDD[c], tm, c, p_ss)
    assert any("of the ring report" in e for e in r.errors), r.errors


@pytest.mark.proves("next.monitor")
def test_short_simulation_is_caught(monitor):
    """Seeded fault: a window judged to close late, so the count cannot be read twice before the
    simulation ends."""
    c, res, wave, tm, p_rep = monitor
    late = dataclasses.replace(tm, t_close=tm.stop - res["good"].counted_period)
    r = M.measure_monitor(wave, RING, GOOD, "m0", "r0_", VDD[c], late, c, p_rep)
    assert any("simulation ends" in e for e in r.errors), r.errors


@pytest.mark.proves("next.monitor")
def test_count_read_mid_transition_is_refused(monitor):
    """Seeded fault: reading while bit 0 switches gives no number."""
    c, res, wave, tm, _ = monitor
    t, q0 = wave["time"], wave["r0_m0_q0"]
    inside = (t > tm.t_open) & (t < tm.t_close)
    k = np.argmin(np.where(inside, np.abs(q0 - VDD[c] / 2), np.inf))
    assert M.read_count(wave, "r0_", "m0", BITS, float(t[k]), VDD[c]) == (None, 0)
    assert M.read_count(wave, "r0_", "m0", BITS, tm.t_close + M.READ_PERIODS *
                        res["good"].counted_period, VDD[c])[0] == res["good"].count


@pytest.mark.proves("next.monitor")
def test_monitor_report(monitor, tmp_path):
    c, res, wave, tm, _ = monitor
    r = res["good"]
    path = M.write_report(r, wave, tm, tmp_path / "monitor.md", build=TEST_BUILD)
    text = path.read_text()
    assert f"| count N (read) | {r.count} |" in text
    assert "error of the implied against the ring report" in text and "Errors:" not in text
    assert path.with_suffix(".png").read_bytes()[:4] == b"\x89PNG"
