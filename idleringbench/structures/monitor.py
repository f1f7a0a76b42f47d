"""Pulse-density monitor for the token ring: a counter of kit cells that counts the ring's divided
output over a gate window, so that a shuttle measurement reads the ring period digitally.

Circuit (kit cells only, referenced from the kit's spice / LEF, never copied):
- counted signal: the ring's own divider output (ring.py's netlist: Y0 -> inv_1 -> `divide`
  dfxtp_1 divide-by-2 stages), period Pc = 2^divide x the ring period;
- gate synchroniser: SYNC dfrtp_1 in series clocked by the counted signal (the gate comes from a
  pad, asynchronous to the ring); the last one's Q is the count enable;
- counter: `bits` dfrtp_1 clocked by the counted signal, D = Q xor carry, carry(0) = enable,
  carry(k+1) = carry(k) and Q(k) (and2_1): a synchronous up-counter, so every bit changes on the
  same edge and the count reads consistently whenever it is sampled; RESET_B clears it.
The same description (counter_cells) goes into the ngspice bench and into the ring block.

Quantisation: each rising edge of the counted signal that finds the gate high (sampled by the
first synchroniser flip-flop) adds one count, SYNC edges later. A window of length W holds
floor(W/Pc) or floor(W/Pc) + 1 such edges, depending on its phase against the signal: the count N
is one of these two (a +-1 count quantisation, 1/N of the period), and the period lies in
(W/(N+1), W/(N-1)]; the implied ring period is W / (N 2^divide)."""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..build import ROOT
from ..characterise.measure import energy, logic_level
from ..characterise.models import corner
from ..characterise.spice import Bench, Run, off_grid_stop, run_session
from . import ring as R
from .netlist import Netlist, StructureError
from .report import cell_digests, cells_line, figure, fmt, save_plot, write_atomic, write_json

FF = "dfrtp_1"
XOR = "xor2_1"
AND = "and2_1"
COUNT_BITS = 10         # default counter (and the ring block's): up to 1023 counts
DIVIDE = 1              # the ring block's divider: one dfxtp_1, the counted signal is ring / 2
# the committed ring reports (`make reports`), read when the report folder holds none
COMMITTED_REPORTS = ROOT / "reports" / "structures"
SYNC = 2                # gate synchroniser flip-flops (two: the gate is asynchronous to the ring)
# A counted edge within APERTURE of a gate edge may fall either way, and is allowed to count or
# not: the kit's dfrtp_1 Liberty gives D a setup of at most 0.11 ns (tt) and 0.27 ns (ss) at 10 ps
# slews (less with slower clock edges) and a negative hold.
APERTURE = 0.3e-9
EDGE = 50e-12           # gate and reset ramps
T_RESET = 0.5e-9        # reset released (RESET_B low in the operating point clears every bit)
# Counted periods after the window closes until the count is read: the first edge after it
# samples the gate low, the SYNC-th edge counts for the last time, one period for the bits to settle.
READ_PERIODS = SYNC + 1
HOLD_PERIODS = 1        # read again this much later: a closed window must keep the count
# est_period (ring.py) is the tt/ss stage latency padded by 10 %; ff at -40 C, 1.95 V ran the 9x3
# ring 1.25x faster than its tt estimate. A counter must hold 1.5x the estimated count.
FAST = 1.5
PREFIX = "r0_"          # the ring bench's node prefix; the counters' nets live under it


def counter_cells(bits: int, clk: str, gate: str, rst_n: str,
                  name: str = "cnt") -> list[tuple[str, str, dict[str, str]]]:
    """(kit cell, instance, {pin: net}) of the synchroniser and counter. Count bit k is net
    f"{name}_q{k}"; other nets and instances start with `name`."""
    if bits < 1:
        raise StructureError(f"a counter needs at least 1 bit; got {bits}")
    out = []
    d = gate
    for j in range(SYNC):
        q = f"{name}_en" if j == SYNC - 1 else f"{name}_s{j}"
        out.append((FF, f"{name}_sync{j}", {"CLK": clk, "D": d, "RESET_B": rst_n, "Q": q}))
        d = q
    carry = f"{name}_en"
    for k in range(bits):
        q = f"{name}_q{k}"
        out.append((XOR, f"{name}_x{k}", {"A": q, "B": carry, "X": f"{name}_d{k}"}))
        out.append((FF, f"{name}_ff{k}", {"CLK": clk, "D": f"{name}_d{k}", "RESET_B": rst_n,
                                          "Q": q}))
        if k < bits - 1:
            nxt = f"{name}_c{k + 1}"
            out.append((AND, f"{name}_a{k}", {"A": carry, "B": q, "X": nxt}))
            carry = nxt
    return out


def parse_window(text: str) -> float:
    """'1000' (ns), '1000n', '1000ns', '1us' -> seconds."""
    from .report import parse_si
    t = text.strip()
    try:
        w = float(t) * 1e-9 if re.fullmatch(r"[-+]?[\d.]+(?:e[-+]?\d+)?", t, re.I) else parse_si(t)
    except ValueError:
        raise StructureError(f"window {text!r} is not a time (ns, or with a unit: 500ns, 1us)") \
            from None
    if not w > 0:
        raise StructureError(f"window must be positive; got {text}")
    return w


def counted_period_est(stages: int, tokens: int, divide: int, corner_name: str) -> float:
    return 2 ** divide * R.est_period(stages, tokens, corner_name)


def check_monitor(stages: int, tokens: int, window: float, bits: int, divide: int,
                  corner_name: str):
    """Clear errors before any simulation: an impossible ring, a window that cannot hold one
    period of the counted signal, a counter that would overflow."""
    corner(corner_name)
    R.check_ring(stages, tokens)
    if not 1 <= divide <= 8:
        raise StructureError(f"--divide takes 1 to 8 flip-flops; got {divide}")
    if not 1 <= bits <= 24:
        raise StructureError(f"--bits takes 1 to 24; got {bits}")
    pc = counted_period_est(stages, tokens, divide, corner_name)
    if window < pc:
        raise StructureError(
            f"window {window * 1e9:.3g} ns is too short to count one period of the counted signal "
            f"(ring / {2 ** divide}: about {pc * 1e9:.3g} ns at {corner_name})")
    most = math.floor(window * FAST / pc) + 1
    if most > 2 ** bits - 1:
        need = most.bit_length()
        raise StructureError(
            f"a {bits}-bit counter would overflow: a {window * 1e9:.4g} ns window may hold up to "
            f"{most} periods of ring / {2 ** divide} ({FAST}x the {corner_name} estimate of "
            f"{pc * 1e9:.3g} ns); use --bits {need} or a shorter window")


@dataclass
class CounterSpec:
    """One counter on the ring's divided output, with its own gate and supply."""
    bits: int


@dataclass
class Timing:
    t0: float         # ring settled (ring.py's measurements start here)
    t_open: float     # gate rises (mid-ramp)
    t_close: float    # gate falls (mid-ramp)
    stop: float
    window: float     # as asked (t_close - t_open up to rounding)


def plan(spec: R.RingSpec, window: float, corner_name: str) -> Timing:
    p = R.est_period(spec.stages, spec.tokens, corner_name)
    pc = 2 ** spec.divide * p
    t0 = R.SETTLE_PERIODS * p
    t_open = max(t0, T_RESET) + pc       # the divider and the synchroniser out of reset
    t_close = t_open + window
    return Timing(t0, t_open, t_close,
                  off_grid_stop(t_close + (READ_PERIODS + HOLD_PERIODS + 0.5) * pc), window)


def counter_bench(cs: CounterSpec, name: str, clk: str, prefix: str, build: Path, vdd: float,
                  tm: Timing) -> Bench:
    """Counter `name` under the ring bench's prefix (so `clk` is the ring's net), its own supply,
    gate and reset sources."""
    nl = Netlist(prefix, build)
    sup = nl.supply(f"{name}_vdd", vdd)
    gate, rst = f"{name}_gate", f"{name}_rst_n"
    a, b = tm.t_open - EDGE / 2, tm.t_close - EDGE / 2
    pwl = f"0 0 {a:.6g} 0 {a + EDGE:.6g} {vdd} {b:.6g} {vdd} {b + EDGE:.6g} 0"
    nl.lines.append(f"V{prefix}{gate} {nl.n(gate)} 0 PWL({pwl})")
    nl.lines.append(f"V{prefix}{rst} {nl.n(rst)} 0 PWL(0 0 {T_RESET:.6g} 0 "
                    f"{T_RESET + EDGE:.6g} {vdd})")
    for cell, inst, pins in counter_cells(cs.bits, clk, gate, rst, name):
        nl.kit(inst, cell, pins, vdd=sup)
    save = [nl.n(f"{name}_q{k}") for k in range(cs.bits)] + [nl.n(gate), nl.n(f"{name}_en"),
                                                               f"i(v{prefix}{sup})"]
    return Bench(f"counter {name}", nl.deck_lines(), [s.lower() for s in save], 0.0, nl.subckts)


def read_count(wave, prefix: str, name: str, bits: int, t: float, vdd: float):
    """The count at time t from the flip-flop outputs; None (and the bit) if a bit is mid-rail."""
    n = 0
    for k in range(bits):
        v = float(np.interp(t, wave["time"], wave[f"{prefix}{name}_q{k}".lower()]))
        b = logic_level(v, vdd)
        if b is None:
            return None, k
        n |= b << k
    return n, None


def count_trace(wave, prefix: str, name: str, bits: int, vdd: float) -> np.ndarray:
    """The counter's value at every time point (bits thresholded at VDD/2), for the plot."""
    out = np.zeros(len(wave["time"]), dtype=int)
    for k in range(bits):
        out |= (wave[f"{prefix}{name}_q{k}".lower()] > vdd / 2).astype(int) << k
    return out


def ring_report_names(stages: int, tokens: int, corner_name: str) -> tuple[str, str]:
    """The ring reports that may give this ring's period, in order: its own, then the sweep."""
    return f"ring_{stages}x{tokens}_{corner_name}.md", f"ring_{stages}_sweep_{corner_name}.md"


def ring_report_period(report_dir: Path, stages: int, tokens: int, corner_name: str):
    """The ring period (s) a committed ring report gives for this ring and corner, with its path;
    (None, None) when there is none. ring_<N>x<T>_<corner>.md first, else the sweep report."""
    for name in ring_report_names(stages, tokens, corner_name):
        path = report_dir / name
        if not path.exists():
            continue
        rows = [l.split("|")[1:-1] for l in path.read_text().splitlines() if l.startswith("|")]
        head = [c.strip() for c in rows[0]]
        col = head.index("period ns")
        for r in rows[2:]:
            if r[0].strip() == str(tokens):
                try:
                    return float(r[col]) * 1e-9, path
                except ValueError:
                    break
    return None, None


@dataclass
class MonitorResult:
    corner: str
    stages: int
    tokens: int
    divide: int
    bits: int
    window: float
    ring: R.RingResult
    report_period: float                      # ring period of the committed ring report
    count: int | None = None
    count_later: int | None = None
    edges: tuple[int, int] | None = None      # counted-signal edges in the window (lo, hi)
    counted_period: float | None = None       # measured in the same simulation
    report_path: Path | None = None           # where report_period comes from (run_monitor)
    power: float | None = None                # counter + synchroniser, mean over the window
    errors: list[str] = field(default_factory=list)

    @property
    def expected(self):
        """floor(W / Pc) with Pc measured in the same simulation."""
        return None if not self.counted_period else math.floor(self.window / self.counted_period)

    @property
    def expected_report(self):
        """floor(W / (2^divide x the ring report's period))."""
        return math.floor(self.window / (2 ** self.divide * self.report_period))

    @property
    def implied_period(self):
        """Ring period implied by the count: W / (N 2^divide)."""
        return self.window / (self.count * 2 ** self.divide) if self.count else None

    @property
    def implied_bounds(self):
        """(lo, hi] of the ring period consistent with the count (+-1 count quantisation)."""
        if not self.count:
            return None
        s = 2 ** self.divide
        return (self.window / ((self.count + 1) * s),
                self.window / ((self.count - 1) * s) if self.count > 1 else math.inf)

    @property
    def report_error(self):
        if not self.implied_period:
            return None
        return self.implied_period / self.report_period - 1


def edge_counts(edges, t_open: float, t_close: float) -> tuple[int, int]:
    """(least, greatest) number of the counted signal's rising edges the window [t_open,
    t_close] held: those inside it by more than APERTURE, and those not outside it by more."""
    e = np.asarray(edges, dtype=float)
    return (int(np.sum((e >= t_open + APERTURE) & (e <= t_close - APERTURE))),
            int(np.sum((e > t_open - APERTURE) & (e < t_close + APERTURE))))


def measure_monitor(wave, ring_spec: R.RingSpec, cs: CounterSpec, name: str, prefix: str,
                    vdd: float, tm: Timing, corner_name: str,
                    report_period: float) -> MonitorResult:
    """Read the count after the window and judge it: against the edges the counted signal made in
    the window, floor(W / Pc) with Pc measured in this simulation, and the ring report's period."""
    ring = R.measure_ring(wave, ring_spec, prefix, vdd, tm.t0)
    res = MonitorResult(corner_name, ring_spec.stages, ring_spec.tokens, ring_spec.divide, cs.bits,
                        tm.window, ring, report_period)
    res.errors += [f"ring: {e}" for e in ring.errors]
    t = wave["time"]
    q = wave[f"{prefix}q{ring_spec.divide - 1}".lower()]
    pc = ring.divided_period
    if pc is None:
        return res
    res.counted_period = pc
    a, b = tm.t_open, tm.t_close
    res.edges = edge_counts(R.rising_edges(t, q, vdd, 0.0), a, b)
    t_read = b + READ_PERIODS * pc
    t_later = t_read + HOLD_PERIODS * pc
    if t_later > t[-1]:
        res.errors.append(f"simulation ends at {t[-1] * 1e9:.1f} ns, before the count can be read "
                          f"again at {t_later * 1e9:.1f} ns (counted period {pc * 1e9:.2f} ns)")
        return res
    res.count, bad = read_count(wave, prefix, name, cs.bits, t_read, vdd)
    if res.count is None:
        res.errors.append(f"count bit {bad} is between the logic levels at {t_read * 1e9:.1f} ns")
        return res
    res.count_later, bad = read_count(wave, prefix, name, cs.bits, t_later, vdd)
    if res.count_later is None:
        res.errors.append(f"count bit {bad} is between the logic levels at {t_later * 1e9:.1f} ns")
        return res
    i_sup = wave[f"i(v{prefix}{name}_vdd)".lower()]
    res.power = energy(t, i_sup, vdd, a, b) / tm.window
    full = 2 ** cs.bits - 1
    if res.expected + 1 > full:
        res.errors.append(f"counter overflowed: the window holds up to {res.expected + 1} periods "
                          f"of the counted signal, a {cs.bits}-bit counter reads at most {full}")
    if res.count_later != res.count:
        res.errors.append(f"count changed after the window closed: {res.count} at "
                          f"{t_read * 1e9:.1f} ns, {res.count_later} at {t_later * 1e9:.1f} ns")
    lo, hi = res.edges
    if not lo <= res.count <= hi:
        res.errors.append(f"counter reads {res.count}; the counted signal rose "
                          f"{lo if lo == hi else f'{lo} to {hi}'} times in the window")
    if not 0 <= res.count - res.expected <= 1:
        res.errors.append(f"count {res.count} is neither floor(W/Pc) = {res.expected} nor one more "
                          f"(W = {tm.window * 1e9:.3f} ns, Pc = {pc * 1e9:.4f} ns measured)")
    er = res.expected_report
    if abs(res.count - er) > 1:
        res.errors.append(f"count {res.count} is more than 1 from floor(W / (2^{ring_spec.divide} x "
                          f"{report_period * 1e9:.4g} ns)) = {er} of the ring report")
    return res


def simulate(ring_spec: R.RingSpec, counters: list[CounterSpec], window: float, corner_name: str,
             build: Path, report_period: float,
             progress=lambda s: print(s, file=sys.stderr)):
    """One ring (ring.py's netlist and token placement) and counters on its divided output, in
    one ngspice session: counter j is named f"m{j}" under the ring's prefix PREFIX; each count is
    judged against `report_period`, the ring period of the committed ring report (s).
    Returns ([MonitorResult per counter], wave, timing)."""
    if not isinstance(report_period, (int, float)) or not report_period > 0:
        raise StructureError(f"the ring report's period must be a positive time in seconds; "
                             f"got {report_period!r}")
    _, _, vdd = corner(corner_name)
    prefix = PREFIX
    ring_bench, _ = R.ring_bench(ring_spec, prefix, build, vdd)
    tm = plan(ring_spec, window, corner_name)
    clk = f"q{ring_spec.divide - 1}"
    benches = [ring_bench] + [counter_bench(cs, f"m{j}", clk, prefix, build, vdd, tm)
                              for j, cs in enumerate(counters)]
    progress(f"monitor {corner_name}: ring {ring_spec.stages}x{ring_spec.tokens} / "
             f"{2 ** ring_spec.divide}, {len(counters)} counter(s) of "
             f"{', '.join(str(c.bits) for c in counters)} bits, window {window * 1e9:.4g} ns; "
             f"{tm.stop * 1e9:.0f} ns in one ngspice session")
    wave = run_session(corner_name, benches, [Run(tm.stop)], build / "structures" / "monitor",
                       tag="monitor")[0]
    res = [measure_monitor(wave, ring_spec, cs, f"m{j}", prefix, vdd, tm, corner_name,
                           report_period) for j, cs in enumerate(counters)]
    return res, wave, tm


def run_monitor(stages: int, tokens: int, window: float, corner_name: str, build: Path,
                report_dir: Path, bits: int = COUNT_BITS, divide: int = DIVIDE):
    check_monitor(stages, tokens, window, bits, divide, corner_name)
    # the ring report written beside this one (a ring run with the same --reports) first, else
    # the committed one
    dirs = list(dict.fromkeys([Path(report_dir), COMMITTED_REPORTS]))
    for d in dirs:
        p_rep, rep_path = ring_report_period(d, stages, tokens, corner_name)
        if p_rep is not None:
            break
    if p_rep is None:
        # the count is judged against the ring report's period: no report, no monitor run
        own, sweep = ring_report_names(stages, tokens, corner_name)
        raise StructureError(
            f"no ring report gives the period of the {stages}x{tokens} ring at {corner_name}: "
            f"looked in {' and '.join(map(str, dirs))} for {own} and {sweep}; write one with "
            f"`idleringbench ring --stages {stages} --tokens {tokens} --corner {corner_name}`")
    spec = R.RingSpec(stages, tokens, divide)
    (res,), wave, tm = simulate(spec, [CounterSpec(bits)], window, corner_name, build, p_rep)
    res.report_path = rep_path
    path = report_dir / f"monitor_{stages}x{tokens}_{window * 1e9:.4g}ns_{corner_name}.md"
    return res, write_report(res, wave, tm, path, build=build)


RECORDED = ("corner", "stages", "tokens", "divide", "bits", "window", "report_period", "count",
            "count_later", "edges", "counted_period", "power")


def monitor_record(r: MonitorResult) -> dict:
    """What the report's table is written from (the report's JSON beside it)."""
    rec = {k: getattr(r, k) for k in RECORDED}
    rec["ring_period"] = r.ring.period
    rec["report_path"] = r.report_path.name if r.report_path else None
    return rec


def monitor_from_record(rec: dict) -> MonitorResult:
    rec = dict(rec)
    ring = R.RingResult(rec["stages"], rec["tokens"], period=rec.pop("ring_period"))
    path = rec.pop("report_path")
    edges = rec.pop("edges")
    return MonitorResult(**rec, ring=ring, edges=tuple(edges) if edges else None,
                         report_path=Path(path) if path else None)


def monitor_rows(r: MonitorResult) -> list[str]:
    """The table of measured quantities, the count first."""
    s = 2 ** r.divide
    ring = r.ring
    return [
        f"| count N (read) | {r.count if r.count is not None else '-'} |",
        f"| count read {HOLD_PERIODS} period(s) later | "
        f"{r.count_later if r.count_later is not None else '-'} |",
        f"| counted-signal edges in the window | "
        f"{'-' if r.edges is None else (r.edges[0] if r.edges[0] == r.edges[1] else f'{r.edges[0]}-{r.edges[1]}')} |",
        f"| ring period measured in this run | {fmt(ring.period, 1e9, 4)} ns |",
        f"| counted period Pc measured (ring / {s}) | {fmt(r.counted_period, 1e9, 4)} ns |",
        f"| floor(W / Pc) | {r.expected if r.expected is not None else '-'} |",
        f"| implied ring period W / (N {s}) | {fmt(r.implied_period, 1e9, 4)} ns |",
        f"| ring period range for N (+-1 count) | "
        + ("-" if not r.implied_bounds else
           f"{r.implied_bounds[0] * 1e9:.4f} - {r.implied_bounds[1] * 1e9:.4f} ns") + " |",
        f"| error of the implied against this run's period | "
        f"{fmt(r.implied_period and ring.period and r.implied_period / ring.period - 1, 100, 2)} % |",
        f"| ring report period{f' ({r.report_path.name})' if r.report_path else ''} | "
        f"{fmt(r.report_period, 1e9, 3)} ns |",
        f"| floor(W / ({s} x report period)) | {r.expected_report} |",
        f"| error of the implied against the ring report | {fmt(r.report_error, 100, 2)} % |",
        f"| counter + synchroniser power over the window | {fmt(r.power, 1e6, 1)} uW |"]


def write_report(r: MonitorResult, wave, tm: Timing, path: Path, *, build: Path) -> Path:
    _, temp, vdd = corner(r.corner)
    s = 2 ** r.divide
    nff = SYNC + r.bits
    L = [f"# Pulse-density monitor on the token ring, {r.stages} stages, {r.tokens} tokens, "
         f"corner {r.corner} ({vdd} V, {temp} C)", "",
         f"The token ring of `ring.py` ({r.stages} extracted `{R.STAGE}`, tokens placed by .ic, "
         f"stage 0's output through a kit `inv_1` into {r.divide} kit `dfxtp_1` divide-by-2 "
         f"stage(s)) drives a counter of kit cells: {SYNC} `{FF}` synchronise the gate window to "
         f"the counted signal (ring / {s}); a {r.bits}-bit synchronous counter of `{FF}` "
         f"(D = Q xor carry, carry chain of `{AND}` from the synchronised enable, `{XOR}`) counts "
         f"its rising edges while the enable is high; RESET_B clears it. {nff} `{FF}`, "
         f"{r.bits} `{XOR}`, {r.bits - 1} `{AND}`, all from the kit's spice (referenced).", "",
         f"Gate window W = {r.window * 1e9:.4g} ns ({tm.t_open * 1e9:.2f} to "
         f"{tm.t_close * 1e9:.2f} ns); the count is read from the flip-flop outputs "
         f"{READ_PERIODS} counted periods after the window closes (the synchroniser's latency and "
         f"the last counting edge) and again {HOLD_PERIODS} period(s) later.", "",
         "Quantisation: each counted-signal edge that finds the gate high adds one, so a window "
         "of W holds floor(W / Pc) or floor(W / Pc) + 1 counts by its phase (Pc the counted "
         "period): +-1 count, 1/N of the period. The implied ring period is W / (N x "
         f"{s}); the ring period consistent with N lies in (W / ((N+1) {s}), W / ((N-1) {s})]. "
         "Checks: N = the counted signal's rising edges in the window (either way for an edge "
         f"within {APERTURE * 1e9:.1f} ns of a gate edge); N - floor(W / Pc) in {{0, 1}} with Pc "
         "measured in this simulation; |N - floor(W / (Pc of the ring report))| <= 1; the count "
         "unchanged after the window.", "",
         cells_line(cell_digests(build, [R.STAGE])), "",
         "| quantity | value |", "|---|---|"] + monitor_rows(r)
    if r.errors:
        L += ["", "Errors:"] + [f"- {e}" for e in r.errors]
    png = path.with_suffix(".png")
    fig, ax = figure()
    t = wave["time"]
    # the count just before each counted edge (settled for a period; bits switching together
    # would show transient codes if the trace were plotted as it is)
    q = wave[f"{PREFIX}q{r.divide - 1}"]
    e = np.array(R.rising_edges(t, q, vdd, 0.0))
    n = count_trace(wave, PREFIX, "m0", r.bits, vdd)[np.maximum(np.searchsorted(t, e) - 1, 0)]
    ax.step(e * 1e9, n, where="post", lw=1, label="counter value (before each counted edge)")
    if r.expected is not None:
        ax.axhline(r.expected, ls=":", lw=1, color="C1", label=f"floor(W / Pc) = {r.expected}")
    ax.axhline(r.expected_report + 0.1, ls="--", lw=1, color="C2",
               label=f"floor(W / ({s} x ring report period)) = {r.expected_report}")
    ax.axvspan(tm.t_open * 1e9, tm.t_close * 1e9, color="0.9", label="gate window")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("count")
    ax.set_title(f"monitor on {R.STAGE} ring {r.stages}x{r.tokens} / {s}, {r.corner}: "
                 f"N = {r.count}")
    ax.legend(fontsize=7, loc="upper left")
    save_plot(fig, png)
    L += ["", f"![plot]({png.name})"]
    write_json(path.with_suffix(".json"), monitor_record(r))
    write_atomic(path, "\n".join(L) + "\n")
    return path
