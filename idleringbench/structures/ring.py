"""Token ring of mpstage_1 cells (a self-timed ring, Muller pipeline closed on itself), its output
divided down by kit flip-flops, beside a kit inverter ring.

Stage i: A = Y[i-1] (request from the previous stage), B = Y[i+1] (acknowledge = the next stage's
output), Y[i] = C(A, !B): it copies its predecessor when its successor has already copied it.

Tokens (4-phase convention of J. Sparsø and S. Furber, *Principles of Asynchronous Circuit Design:
A Systems Perspective*, chapter 3, section 'Pipelines and rings'): stage i holds a *handshake token* when
Y[i] != Y[i+1] (its value is not yet copied downstream) -- a valid token if Y[i] = 1, an empty
token if Y[i] = 0 -- and a *bubble* when Y[i] = Y[i+1].  Around a ring the handshake tokens
alternate valid/empty, so their number E is always even (the output changes an even number of times
around a cycle).  One `--tokens` token is one data token of the 4-phase protocol: a valid token and
the empty token behind it, so T tokens are E = 2T handshake tokens and N - 2T bubbles.
A ring oscillates iff it holds at least one token (T >= 1) and at least one bubble (2T <= N - 1);
the smallest ring is therefore N = 3 (valid, empty, bubble).  In 2-phase terms E = 2T is the number
of transition events: an odd event count cannot exist on a ring at all.

mpstage_1 has no reset, so the state is placed by initial conditions: .ic on every stage's Y and on
its internal node x (= !Y, the node that drives the output inverter), consistent with the pattern
(make_pattern: handshake tokens evenly spread, at stages floor(k N / 2T), k = 0 .. 2T-1, stage 0
holding a valid token).  The divider flip-flops start at Q = 0 likewise.

Period against tokens (the 'triangle'): a handshake token moves forward one stage in the forward
latency df, a bubble moves back one stage in the reverse latency dr; each stage sees 2 handshake
tokens per period, so P = max(N df / T, 2 N dr / (N - 2T)): token-limited (frequency rising with T)
then bubble-limited (falling), meeting where T / N = df / (2 (df + dr)).
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..characterise.measure import crossing, crossings, energy
from ..characterise.models import corner
from ..characterise.run import pex_path
from ..characterise.spice import Bench, Run, run_session
from .netlist import Netlist, StructureError, output_driver_gate
from .report import cell_digests, cells_line, figure, fmt, save_plot, write_atomic, write_json

STAGE = "mpstage_1"
INV = "inv_1"
FF = "dfxtp_1"
# stage latency (forward and reverse) measured at tt and ss on 7-stage rings, rounded up by 10 %:
# only sizes the simulated time (a short run fails loudly: too few edges to measure)
D_EST = {"tt": 430e-12, "ss": 650e-12}
SETTLE_PERIODS = 1      # periods skipped before measuring (tokens start evenly spread)
MEASURE_PERIODS = 3     # ring periods measured; the divider's output needs two rising edges


def check_ring(stages: int, tokens: int):
    """A clear error for a ring that cannot be built or cannot oscillate."""
    if stages < 3:
        raise StructureError(f"a ring needs at least 3 stages (a valid token, an empty token and "
                             f"a bubble); got {stages}")
    if tokens < 1:
        raise StructureError(f"a ring needs at least 1 token to oscillate; got {tokens}")
    if tokens >= stages:
        raise StructureError(f"tokens ({tokens}) must be fewer than stages ({stages})")
    if 2 * tokens > stages - 1:
        raise StructureError(
            f"{tokens} tokens cannot oscillate in {stages} stages: each 4-phase token is a valid "
            f"and an empty handshake token, and 2 x {tokens} = {2 * tokens} leaves no bubble "
            f"(at most {(stages - 1) // 2} tokens)")


def make_pattern(stages: int, tokens: int) -> list[int]:
    """Stage outputs Y[0..N-1] for T tokens: handshake tokens (Y[i] != Y[i+1]) at stages
    floor(k N / 2T), k = 0 .. 2T-1; Y[0] = 1, so stage 0 holds a valid token."""
    at = {(k * stages) // (2 * tokens) for k in range(2 * tokens)}
    y = [1]
    for i in range(stages - 1):
        y.append(y[i] ^ (i in at))
    return y


def count_tokens(y: list[int]) -> int:
    """Handshake tokens of a pattern over 2: the 4-phase token count."""
    n = len(y)
    return sum(y[i] != y[(i + 1) % n] for i in range(n)) // 2


@dataclass
class RingSpec:
    stages: int
    tokens: int
    divide: int = 3               # flip-flops: output period = 2**divide ring periods


def ring_bench(spec: RingSpec, prefix: str, build: Path, vdd: float) -> tuple[Bench, dict]:
    n, t = spec.stages, spec.tokens
    check_ring(n, t)
    pat = make_pattern(n, t)
    x = output_driver_gate(pex_path(build, STAGE), STAGE)
    nl = Netlist(prefix, build)
    nl.supply("vdd", vdd)
    nl.supply("vring", vdd)
    for i in range(n):
        inst = nl.ours(f"s{i}", STAGE, {"A": f"y{(i - 1) % n}", "B": f"y{(i + 1) % n}",
                                         "Y": f"y{i}"}, vdd="vring")
        nl.set_ic(f"y{i}", vdd * pat[i])
        nl.set_ic(f"{inst}.{x}", vdd * (1 - pat[i]))
        # every stage drives one kit inv_1 (a uniform load); stage 0's clocks the divider
        nl.kit(f"t{i}", INV, {"A": f"y{i}", "Y": f"tap{i}"})
    clk = "tap0"
    for k in range(spec.divide):
        nl.kit(f"ff{k}", FF, {"CLK": clk, "D": f"d{k}", "Q": f"q{k}"})
        nl.kit(f"fi{k}", INV, {"A": f"q{k}", "Y": f"d{k}"})
        nl.set_ic(f"q{k}", 0.0)
        clk = f"q{k}"
    save = [nl.n(f"y{i}") for i in range(n)] + [nl.n(f"q{spec.divide - 1}"), f"i(v{prefix}vring)"]
    return Bench(f"ring {n}x{t}", nl.deck_lines(), [s.lower() for s in save], 0.0,
                 nl.subckts), {"pattern": pat}


def inverter_ring_bench(count: int, prefix: str, build: Path, vdd: float) -> Bench:
    """A ring of kit inv_1; odd count oscillates. Started from alternating levels."""
    nl = Netlist(prefix, build)
    nl.supply("vdd", vdd)
    for i in range(count):
        nl.kit(f"i{i}", INV, {"A": f"n{i}", "Y": f"n{(i + 1) % count}"})
        nl.set_ic(f"n{i}", vdd * (i % 2))
    return Bench(f"inverter ring {count}", nl.deck_lines(), [nl.n("n0").lower()], 0.0, nl.subckts)


def rising_edges(t, v, vdd, after):
    return crossings(t, v, 0.5 * vdd, True, after)


def period(t, v, vdd, after, need=3):
    """Mean time between rising edges after `after` (at least `need` edges, else None)."""
    e = rising_edges(t, v, vdd, after)
    if len(e) < need:
        return None
    d = np.diff(e)
    return float(np.mean(d))


@dataclass
class RingResult:
    stages: int
    tokens: int                      # as the spec places them
    period: float | None = None
    tokens_measured: int | None = None
    lag: float | None = None         # mean forward latency per stage (a rising wave)
    divided_period: float | None = None
    energy_per_transition: float | None = None
    errors: list[str] = field(default_factory=list)

    @property
    def bubbles(self):
        return self.stages - 2 * self.tokens


def measure_ring(wave, spec: RingSpec, prefix: str, vdd: float, t0: float) -> RingResult:
    t = wave["time"]
    n = spec.stages
    r = RingResult(n, spec.tokens)
    ys = [wave[f"{prefix}y{i}".lower()] for i in range(n)]
    p = period(t, ys[0], vdd, t0)
    if p is None:
        r.errors.append("ring does not oscillate")
        return r
    r.period = p
    # phase: the first rising edge of Y[i+1] after each of Y[i]'s; summed around the ring it is
    # a whole number of periods, one per token (each token's valid wave goes round once)
    lags = []
    for i in range(n):
        e = rising_edges(t, ys[i], vdd, t0)[:-1]
        d = []
        for te in e:
            c = crossing(t, ys[(i + 1) % n], 0.5 * vdd, True, te)
            if c is not None:
                d.append(c - te)
        if not d:
            r.errors.append(f"stage {(i + 1) % n} does not follow stage {i}")
            return r
        lags.append(float(np.mean(d)))
    r.lag = float(np.mean(lags))
    r.tokens_measured = int(round(sum(lags) / p))
    if r.tokens_measured != spec.tokens:
        r.errors.append(f"measured {r.tokens_measured} tokens, ring claims {spec.tokens}")
    q = wave[f"{prefix}q{spec.divide - 1}".lower()]
    r.divided_period = period(t, q, vdd, t0, need=2)
    if r.divided_period is None:
        r.errors.append("divider output does not toggle")
    elif abs(r.divided_period / (p * 2 ** spec.divide) - 1) > 0.01:
        r.errors.append(f"divided period {r.divided_period * 1e9:.3f} ns is not "
                        f"2^{spec.divide} x {p * 1e9:.4f} ns")
    # energy from the ring's own supply over whole periods; each stage makes 2 transitions a period
    e = rising_edges(t, ys[0], vdd, t0)
    i = wave[f"i(v{prefix}vring)"]
    r.energy_per_transition = energy(t, i, vdd, e[0], e[-1]) / ((len(e) - 1) * 2 * n)
    return r


def est_period(n, tokens, corner_name):
    d = D_EST.get(corner_name, D_EST["tt"])
    return max(n * d / tokens, 2 * n * d / max(n - 2 * tokens, 1))


def simulate(specs: list[RingSpec], corner_name: str, build: Path, inverters: list[int] = (),
             progress=lambda s: print(s, file=sys.stderr)):
    """Every ring (and inverter ring) side by side in one run of one ngspice session."""
    _, _, vdd = corner(corner_name)
    benches, metas = [], []
    stop, t0s = 0.0, []
    for k, s in enumerate(specs):
        b, meta = ring_bench(s, f"r{k}_", build, vdd)
        benches.append(b)
        metas.append(meta)
        pe = est_period(s.stages, s.tokens, corner_name)
        t0s.append(SETTLE_PERIODS * pe)
        # the divided output's first rising edge may come up to 2^K periods after t0
        stop = max(stop, t0s[-1] + max(MEASURE_PERIODS + 1, 2 * 2 ** s.divide + 1) * pe)
    t0 = max(t0s, default=0.0)
    for k, m in enumerate(inverters):
        benches.append(inverter_ring_bench(m, f"i{k}_", build, vdd))
    progress(f"ring {corner_name}: {len(specs)} token ring(s), {len(inverters)} inverter ring(s), "
             f"{stop * 1e9:.0f} ns in one ngspice session")
    wave = run_session(corner_name, benches, [Run(stop)], build / "structures" / "ring",
                       tag="ring")[0]
    rings = [measure_ring(wave, s, f"r{k}_", vdd, t0s[k]) for k, s in enumerate(specs)]
    invs = []
    for k, m in enumerate(inverters):
        invs.append((m, period(wave["time"], wave[f"i{k}_n0"], vdd, t0)))
    return rings, invs, wave, t0s


def triangle(n, df, dr, tokens):
    """Expected period at T tokens from the forward and reverse stage latencies."""
    return max(n * df / tokens, 2 * n * dr / (n - 2 * tokens))


def inverter_count(stages: int) -> int:
    return stages if stages % 2 else stages + 1


def run_ring(stages: int, tokens: int | None, corner_name: str, build: Path, report_dir: Path,
             sweep: bool = False, divide: int = 3) -> tuple[list[RingResult], Path]:
    corner(corner_name)
    if not 1 <= divide <= 8:
        raise StructureError(f"--divide takes 1 to 8 flip-flops; got {divide}")
    if sweep:
        check_ring(stages, 1)
        tlist = [t for t in range(1, stages) if 2 * t <= stages - 1]
    else:
        check_ring(stages, tokens)
        tlist = [tokens]
    specs = [RingSpec(stages, t, divide) for t in tlist]
    m = inverter_count(stages)
    rings, invs, wave, _ = simulate(specs, corner_name, build, [m])
    inv_p = invs[0][1]
    name = f"ring_{stages}_sweep_{corner_name}" if sweep else f"ring_{stages}x{tokens}_{corner_name}"
    path = write_report(rings, stages, m, inv_p, corner_name, report_dir / f"{name}.md", sweep,
                        wave, divide, build=build)
    return rings, path


RECORDED = ("tokens", "period", "tokens_measured", "lag", "divided_period",
            "energy_per_transition")


def ring_record(rings, stages, sweep) -> dict:
    """What the report's table is written from (the report's JSON beside it)."""
    return {"stages": stages, "sweep": sweep,
            "rings": [{k: getattr(r, k) for k in RECORDED} for r in rings]}


def rings_from_record(rec: dict) -> list[RingResult]:
    return [RingResult(rec["stages"], **x) for x in rec["rings"]]


def ends(rings):
    """(the oscillating ring with the fewest tokens, the one with the most): the token-limited
    and the bubble-limited end of a sweep, in whatever order its rings come; (None, None)
    without a ring that oscillates."""
    good = [r for r in rings if r.period]
    if not good:
        return None, None
    return min(good, key=lambda r: r.tokens), max(good, key=lambda r: r.tokens)


def latencies(rings, stages):
    """(df, dr): forward latency from the token-limited end, reverse from the bubble-limited end;
    (None, None) without a ring that oscillates."""
    first, last = ends(rings)
    if first is None:
        return None, None
    return first.period * first.tokens / stages, last.period * last.bubbles / (2 * stages)


def ring_rows(rings, stages, sweep) -> list[str]:
    """The table rows, one per token count (a sweep lists the counts that cannot oscillate)."""
    good = [r for r in rings if r.period]
    df, dr = latencies(rings, stages)
    rows = []
    for t in range(1, stages):
        r = next((x for x in rings if x.tokens == t), None)
        if r is None:
            if sweep:
                rows.append(f"| {t} | {2 * t} | none | cannot oscillate (2T > N - 1) "
                            "| | | | | | |")
            continue
        exp = triangle(stages, df, dr, t) if df and len(good) > 1 else None
        rows.append(f"| {t} | {2 * t} | {r.bubbles} | {fmt(r.period, 1e9, 3)} | "
                    f"{fmt(r.period and 1 / r.period, 1e-6, 0)} | {r.tokens_measured} | "
                    f"{fmt(r.lag)} | {fmt(r.divided_period, 1e9, 2)} | "
                    f"{fmt(r.energy_per_transition, 1e15, 2)} | {fmt(exp, 1e9, 3)} |")
    return rows


def write_report(rings, stages, m, inv_p, corner_name, path: Path, sweep, wave, divide, *,
                 build: Path) -> Path:
    _, temp, vdd = corner(corner_name)
    good = [r for r in rings if r.period]
    L = [f"# Token ring of {STAGE}, {stages} stages, corner {corner_name} ({vdd} V, {temp} C)", "",
         f"Ring of {stages} `{STAGE}` (extracted with parasitics), stage i: A = Y[i-1], "
         "B = Y[i+1]; each Y loads one kit `inv_1`; stage 0's drives a divide-by-2 chain of "
         f"{divide} kit `dfxtp_1` (each with a kit `inv_1` from Q to D), so the divided output's "
         f"period is 2^{divide} ring periods. Beside it: a ring of {m} kit `inv_1`.", "",
         "Tokens (4-phase): stage i holds a handshake token when Y[i] != Y[i+1] (valid if "
         "Y[i] = 1, empty if 0), a bubble when Y[i] = Y[i+1]; one token = a valid plus an empty "
         "handshake token, so T tokens leave N - 2T bubbles and a ring oscillates iff "
         "1 <= T <= (N-1)/2. Tokens placed by .ic on every Y and internal node x; the measured "
         "token count is the sum of stage-to-stage rising-edge lags over the period.", "",
         cells_line(cell_digests(build, [STAGE])), "",
         "| tokens T | handshake tokens 2T | bubbles | period ns | freq MHz | measured T | "
         "lag/stage ps | divided period ns | energy/stage transition fJ | expected ns |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    df, dr = latencies(rings, stages)
    L += ring_rows(rings, stages, sweep)
    L += ["", f"Kit inverter ring, {m} x `inv_1`: period {fmt(inv_p, 1e9, 3)} ns "
          f"(tp = P / 2M = {fmt(inv_p and inv_p / (2 * m))} ps)."]
    if df and len(good) > 1:
        first, last = ends(rings)
        L += ["", f"Expected: P = max(N df / T, 2 N dr / (N - 2T)) with df = {df * 1e12:.1f} ps "
              f"(from T = {first.tokens}) and dr = {dr * 1e12:.1f} ps (from T = {last.tokens})."]
    errs = [f"T = {r.tokens}: {e}" for r in rings for e in r.errors]
    if errs:
        L += ["", "Errors:"] + [f"- {e}" for e in errs]
    png = path.with_suffix(".png")
    fig, ax = figure()
    if sweep and good:
        ts = [r.tokens for r in good]
        ax.plot(ts, [1e-6 / r.period for r in good], "o-", label="mpstage_1 ring (measured)")
        if df and len(good) > 1:
            tt = np.linspace(0.5, (stages - 1) / 2, 200)
            ax.plot(tt, [1e-6 / triangle(stages, df, dr, x) for x in tt], "--",
                    label="max(N df/T, 2N dr/(N-2T))")
        if inv_p:    # 5x faster: a line would flatten the triangle, so it goes in the legend
            ax.plot([], [], " ", label=f"inv_1 ring ({m}): {1e-6 / inv_p:.0f} MHz")
        ax.set_xlabel("tokens T (bubbles N - 2T)")
        ax.set_ylabel("frequency (MHz)")
        ax.legend(fontsize=7)
    else:
        t = wave["time"]
        tail = t >= t[-1] - 3 * (good[0].period if good else 1e-9)
        for i in range(min(stages, 4)):
            ax.plot(t[tail] * 1e9, wave[f"r0_y{i}"][tail] + 1.2 * vdd * i,
                    label=f"Y{i} (+{1.2 * i:.1f} VDD)")
        ax.set_xlabel("time (ns)")
        ax.set_ylabel("V")
        ax.legend(fontsize=7)
    ax.set_title(f"{STAGE} ring, {stages} stages, {corner_name}")
    save_plot(fig, png)
    L += ["", f"![plot]({png.name})"]
    write_json(path.with_suffix(".json"), ring_record(rings, stages, sweep))
    write_atomic(path, "\n".join(L) + "\n")
    return path
