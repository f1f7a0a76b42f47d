"""Mutex metastability: resolution time constant tau from a skew sweep, and the filter check.

Both requests rise (50 ps, 10-90 %) with a skew dt = t(R2) - t(R1); the resolution time is from
the later request's 50 % point to the winning grant's 50 % point.  Near a balance skew b (not 0:
the extracted layout is not perfectly symmetric) the latch starts metastable with an imbalance
proportional to dt - b and resolves exponentially, so t_res = T0 - tau ln|dt - b|.  b, T0 and tau
are fitted (scipy curve_fit) over the skews with |dt| <= FIT_WINDOW; larger skews are the
ordinary (non-metastable) grant delay.

Filter check: in every run both grants are sampled at every time point; the worst overlap is the
largest min(G1, G2) and the time both sit above OVERLAP_LEVEL (20 % of VDD: measure.logic_level's
bound of a clean 0).  The seeded fault `filter_removed` ties each filter pfet's source to VPWR
(each grant becomes a plain inverter of its NAND output).  In these cells the latch's metastable
level sits above that inverter's trip point, so even without the filter both grants stay near 0
(the report measures it); the fault that the tests show the check catching is a copy with the
filter removed and the cross-coupling cut (each grant follows its request).
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from .. import cells as library
from ..build import BUILD, ROOT
from ..characterise.function import LOAD
from ..characterise.measure import crossing
from ..characterise.models import corner
from ..characterise.run import pex_path
from ..characterise.spice import Bench, Run, run_session
from .common import Netlist
from .report import cell_digests, cells_line, figure, save_plot, si, write_atomic

CELLS = ("mutex2_1", "mutex2_2")
EDGE = 50e-12                    # request 10-90 %
T_REQ = 0.5e-9                   # R1's edge
STOP = 4.0e-9                    # a grant resolves within this at ss even at the balance point
FIT_WINDOW = 10e-12              # |dt| range of the log-linear fit
OVERLAP_LEVEL = 0.2              # x VDD: a grant above this is not a clean 0


def sym(mags) -> list[float]:
    return sorted({0.0, *mags, *(-m for m in mags)})


def logspace(lo: int, hi: int, per_decade: int = 2) -> list[float]:
    return [10 ** (lo + k / per_decade) for k in range((hi - lo) * per_decade + 1)]


# Pass 1 brackets and fits the balance skew b; pass 2 samples |dt - b| down to 1 fs.
COARSE = tuple(sym(logspace(-13, -11, 1) + [3e-11, 1e-10]))
FINE = tuple(d for d in sym(logspace(-15, -13, 2)) if d != 0.0)


def filter_removed(nl: Netlist) -> Netlist:
    """Seeded fault: every pfet driving a grant gets VPWR as its source (no filter)."""
    outs = set(library.get(nl.cell).filter_outputs)
    for d in nl.devices:
        if "pfet" in d.model:
            if d.d in outs and d.s != "VPWR":
                d.s = "VPWR"
            elif d.s in outs and d.d != "VPWR":
                d.d = "VPWR"
    return nl


def bench(cell: str, netlist: Path, subckt: str, prefix: str, vdd: float, dt: str) -> Bench:
    lines = [f"V{prefix}dd {prefix}vdd 0 {vdd}",
             f"V{prefix}r1 {prefix}r1 0 PWL(0 0 {T_REQ:.6e} 0 {T_REQ + EDGE / 0.8:.6e} {vdd})",
             f"V{prefix}r2 {prefix}r2 0 PWL(0 0 '{T_REQ:.6e}+{dt}' 0 "
             f"'{T_REQ + EDGE / 0.8:.6e}+{dt}' {vdd})"]
    nl = Netlist.read(netlist, subckt)
    conn = {"R1": "r1", "R2": "r2", "G1": "g1", "G2": "g2", "VPWR": "vdd", "VPB": "vdd"}
    nodes = ["0" if p in ("VGND", "VNB") else f"{prefix}{conn[p]}" for p in nl.ports]
    lines.append(f"X{prefix}m {' '.join(nodes)} {subckt}")
    lines += [f"C{prefix}g1 {prefix}g1 0 {LOAD}", f"C{prefix}g2 {prefix}g2 0 {LOAD}"]
    return Bench(f"{cell} skew", lines, [f"{prefix}{n}" for n in ("r1", "r2", "g1", "g2")], STOP,
                 {netlist})


@dataclass
class SkewPoint:
    dt: float
    winner: str | None       # "G1", "G2" or None (no grant within the window)
    t_res: float | None
    overlap_v: float         # max over time of min(G1, G2)
    overlap_t: float         # time both above OVERLAP_LEVEL x VDD


@dataclass
class TauResult:
    cell: str
    corner: str
    points: list = field(default_factory=list)
    tau: float = math.nan
    t0: float = math.nan
    balance: float = math.nan
    rms: float = math.nan     # fit residual
    n_fit: int = 0

    @property
    def worst_overlap(self) -> SkewPoint:
        return max(self.points, key=lambda p: (p.overlap_t, p.overlap_v))


def measure(w, prefix: str, dt: float, vdd: float) -> SkewPoint:
    t = w["time"]
    g1, g2 = w[f"{prefix}g1"], w[f"{prefix}g2"]
    both = np.minimum(g1, g2)
    hi = both > OVERLAP_LEVEL * vdd
    overlap_t = float(np.sum(np.diff(t)[hi[:-1] & hi[1:]]))
    later = max(crossing(t, w[f"{prefix}r1"], vdd / 2, True),
                crossing(t, w[f"{prefix}r2"], vdd / 2, True))
    c1 = crossing(t, g1, vdd / 2, True)
    c2 = crossing(t, g2, vdd / 2, True)
    first = [(c, n) for c, n in ((c1, "G1"), (c2, "G2")) if c is not None]
    winner, t_res = (None, None)
    if first:
        c, winner = min(first)
        t_res = c - later
    return SkewPoint(dt, winner, t_res, float(both.max()), overlap_t)


def balance_bracket(points: list[SkewPoint]) -> tuple[float, float]:
    """(lo, hi) around the balance skew: the largest skew won by G2 and the smallest won by G1
    (without a G2 win, the least skew less FIT_WINDOW; without a G1 win, the greatest plus it).
    RuntimeError when lo >= hi: the winner is not monotone in the skew."""
    g2 = [p.dt for p in points if p.winner == "G2"]
    g1 = [p.dt for p in points if p.winner == "G1"]
    lo = max(g2) if g2 else min(p.dt for p in points) - FIT_WINDOW
    hi = min(g1) if g1 else max(p.dt for p in points) + FIT_WINDOW
    if lo >= hi:
        raise RuntimeError("grant winner is not monotone in the skew")
    return lo, hi


def fit_tau(points: list[SkewPoint]) -> tuple[float, float, float, float, int]:
    """(tau, T0, balance skew, rms residual, points used) of t_res = T0 - tau ln|dt - b|."""
    pts = [p for p in points if p.t_res is not None and abs(p.dt) <= FIT_WINDOW]
    if len(pts) < 4:
        raise RuntimeError(f"only {len(pts)} resolved skews inside the fit window")
    dt = np.array([p.dt for p in pts])
    tr = np.array([p.t_res for p in pts])
    lo, hi = balance_bracket(pts)      # the bounds on b: it lies between the winners

    def model(x, t0, tau, b):
        return t0 - tau * np.log(np.abs(x - b))

    b0 = (lo + hi) / 2
    # scale to ps for a well-conditioned fit
    p, _ = curve_fit(lambda x, t0, tau, b: model(x, t0, tau, b), dt * 1e12, tr * 1e12,
                     p0=(float(tr.mean() * 1e12), 50.0, b0 * 1e12),
                     bounds=([-np.inf, 0.0, lo * 1e12], [np.inf, np.inf, hi * 1e12]))
    t0, tau, b = p
    res = tr * 1e12 - model(dt * 1e12, t0, tau, b)
    # T0 in seconds: t_res = T0 - tau ln|dt - b| with dt in seconds
    t0_s = (t0 - tau * math.log(1e12)) * 1e-12
    return tau * 1e-12, t0_s, b * 1e-12, float(np.sqrt(np.mean(res ** 2))) * 1e-12, len(pts)


def deepest(points: list[SkewPoint], balance: float) -> SkewPoint:
    """The resolved point (t_res not None) of least |dt - balance|: the deepest metastability
    sampled; the earlier point where two tie."""
    return min((p for p in points if p.t_res is not None), key=lambda p: abs(p.dt - balance))


def nearest_depth(points: list[SkewPoint], balance: float, depth: float = 1e-12) -> SkewPoint:
    """The resolved point whose |dt - balance| is nearest `depth` on a log scale (the fit's
    axis); the earlier point where two tie."""
    return min((p for p in points if p.t_res is not None),
               key=lambda p: abs(math.log(abs(p.dt - balance) + 1e-30) - math.log(depth)))


def _session(corner_name, benches, per_cell_dts, folder, tag, vdd):
    """A run per skew index; cell k's skew is the parameter dt<k>."""
    n = len(per_cell_dts[0])
    runs = [Run(STOP, {f"dt{k}": float(d[i]) for k, d in enumerate(per_cell_dts)})
            for i in range(n)]
    waves = run_session(corner_name, benches, runs, folder, tag=tag,
                        params={f"dt{k}": 0.0 for k in range(len(per_cell_dts))})
    return [[measure(w, f"m{k}_", d[i], vdd) for i, w in enumerate(waves)]
            for k, d in enumerate(per_cell_dts)]


def mutex_tau(corner_name: str, cells=CELLS, coarse=COARSE, fine=FINE, dts=None,
              build: Path = BUILD, variant=None,
              progress=lambda s: print(s, file=sys.stderr)) -> dict[str, TauResult]:
    """One ngspice session per pass (a run per skew, alterparam), the cells side by side.
    `variant`: a function applied to a copy of each cell's extracted netlist (the report's
    filter_removed), simulated under the cell name with the function's name appended.
    With `dts` (a list, or a list per cell) or a variant: those skews only, no fit."""
    _, _, vdd = corner(corner_name)
    folder = build / "structures" / "mutex_tau" / corner_name
    benches = []
    for k, cell in enumerate(cells):
        library.get(cell)
        pex = pex_path(build, cell)
        name = cell
        if variant is not None:
            name = f"{cell}_{variant.__name__}"
            pex = variant(Netlist.read(pex, cell)).write(folder / f"{name}.spice", name)
        benches.append(bench(cell, pex, name, f"m{k}_", vdd, f"dt{k}"))
    out = {c: TauResult(c, corner_name) for c in cells}
    first = dts if dts is not None else coarse
    first = [list(first[c]) if isinstance(first, dict) else list(first) for c in cells]
    progress(f"mutex-tau {corner_name}: {len(cells)} cell(s), {len(first[0])} skews"
             + (f" (variant {variant.__name__})" if variant else ""))
    pts = _session(corner_name, benches, first, folder,
                   "skew" + (f"_{variant.__name__}" if variant else ""), vdd)
    for c, p in zip(cells, pts):
        out[c].points = p
    if dts is not None or variant is not None:
        return out
    # pass 2: around each cell's balance skew, then one fit over both passes
    bal = [fit_tau(out[c].points)[2] for c in cells]
    progress(f"mutex-tau {corner_name}: {len(fine)} skews around the balance points "
             + ", ".join(si(b, "s") for b in bal))
    pts = _session(corner_name, benches, [[b + d for d in fine] for b in bal], folder,
                   "skew_fine", vdd)
    for c, p in zip(cells, pts):
        r = out[c]
        r.points = sorted(r.points + p, key=lambda q: q.dt)
        r.tau, r.t0, r.balance, r.rms, r.n_fit = fit_tau(r.points)
    return out


def write_report(results: list[TauResult], unfiltered: list[TauResult] = (),
                 out: Path | None = None, build: Path = BUILD) -> Path:
    out = out or ROOT / "reports" / "structures"
    corners = sorted({r.corner for r in results}, key=[r.corner for r in results].index)
    tag = "_".join(corners)
    fig, ax = figure()
    for r in results:
        pts = [p for p in r.points if p.t_res is not None]
        x = np.array([abs(p.dt - r.balance) for p in pts])
        l, = ax.semilogx(x, [p.t_res * 1e12 for p in pts], "o", ms=3)
        xs = np.logspace(-15, math.log10(FIT_WINDOW), 20)
        ax.semilogx(xs, (r.t0 - r.tau * np.log(xs)) * 1e12, "-", color=l.get_color(),
                    label=f"{r.cell} {r.corner}: tau {r.tau * 1e12:.1f} ps")
    ax.set_xlabel("|dt - b| (s)")
    ax.set_ylabel("resolution time (ps)")
    ax.legend(fontsize=7)
    png = save_plot(fig, out / f"mutex_tau_{tag}.png")
    lines = [f"# Mutex resolution time constant and filter check ({', '.join(corners)})", "",
             "Written by `idleringbench mutex-tau`, on the extracted netlists "
             "(build/cells/<cell>/<cell>.pex.spice). Both requests rise (50 ps 10-90 %) with a "
             "skew dt = t(R2) - t(R1); each grant into "
             f"{si(LOAD, 'F')}. The resolution time runs from the later request's 50 % point to "
             "the winning grant's 50 % point. Fit over |dt| <= "
             f"{si(FIT_WINDOW, 's')}: t_res = T0 - tau ln|dt - b|, b the balance skew (the "
             "extracted layout is not symmetric, so the latch is balanced at b, not at 0). "
             "Filter check: both grants sampled at every time step of every run; worst overlap = "
             f"max min(G1, G2), and the time both are above {OVERLAP_LEVEL:.0%} of VDD.", "",
             cells_line(cell_digests(build, [r.cell for r in results])), "",
             "| cell | corner | tau | T0 | b | fit rms | points | worst min(G1,G2) | "
             "time both high | skews |", "|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        w = r.worst_overlap
        lines.append(f"| {r.cell} | {r.corner} | {si(r.tau, 's')} | {si(r.t0, 's')} | "
                     f"{si(r.balance, 's')} | {si(r.rms, 's')} | {r.n_fit} | "
                     f"{w.overlap_v * 1e3:.0f} mV (dt {si(w.dt, 's')}) | {si(w.overlap_t, 's')} | "
                     f"{len(r.points)} |")
    if unfiltered:
        lines += ["", "The same cells with the filter removed (seeded fault `filter_removed`: each "
                  "filter pfet's source on VPWR, so each grant is a plain inverter of its NAND "
                  "output), skews within 1 fs to 100 fs of the filtered cell's balance point b:",
                  "",
                  "| cell | corner | worst min(G1,G2) | time both above "
                  f"{OVERLAP_LEVEL:.0%} VDD |", "|---|---|---|---|"]
        for r in unfiltered:
            w = r.worst_overlap
            lines.append(f"| {r.cell} | {r.corner} | {w.overlap_v * 1e3:.0f} mV | "
                         f"{si(w.overlap_t, 's')} |")
        if all(r.worst_overlap.overlap_t == 0 for r in unfiltered):
            lines += ["", "Even without the filter the grants stay near 0 while the latch is "
                      "metastable here: the NAND outputs' metastable level sits above the plain "
                      "inverters' trip point. The filter guarantees exclusion by construction "
                      "(mutex.py docstring), not by that margin."]
        else:
            lines += ["", "Without the filter both grants rise while the latch is metastable."]
    lines += ["", "Resolution time at the deepest sampled metastability, at |dt - b| = 1 ps, "
              "and the ordinary grant delay (|dt| = 100 ps):", "",
              "| cell | corner | smallest abs(dt - b) | t_res there | t_res at abs(dt - b) ~ 1 ps "
              "| t_res at dt = +/-100 ps |", "|---|---|---|---|---|---|"]
    for r in results:
        ok = [p for p in r.points if p.t_res is not None]
        deep, one = deepest(ok, r.balance), nearest_depth(ok, r.balance, 1e-12)
        far = [p.t_res for p in ok if abs(abs(p.dt) - 1e-10) < 1e-13]
        lines.append(f"| {r.cell} | {r.corner} | {si(abs(deep.dt - r.balance), 's')} | "
                     f"{si(deep.t_res, 's')} | {si(one.t_res, 's')} | "
                     + " / ".join(si(t, "s") for t in far) + " |")
    lines += ["", f"![resolution time against log skew]({png.name})", ""]
    return write_atomic(out / f"mutex_tau_{tag}.md", "\n".join(lines))


def main(corners: list[str], cells=CELLS, out: Path | None = None) -> int:
    """`out`: the report's folder (write_report's default when None)."""
    results, unfiltered = [], []
    for c in corners:
        res = mutex_tau(c, cells)
        results += res.values()
        near = {n: [res[n].balance + d for d in FINE] for n in cells}
        unfiltered += mutex_tau(c, cells, dts=near, variant=filter_removed).values()
    path = write_report(results, unfiltered, out=out)
    bad = 0
    for r in results:
        w = r.worst_overlap
        print(f"{r.cell} {r.corner}: tau {si(r.tau, 's')}, T0 {si(r.t0, 's')}, balance "
              f"{si(r.balance, 's')}; worst min(G1,G2) {w.overlap_v * 1e3:.0f} mV, both high "
              f"{si(w.overlap_t, 's')}")
        bad += w.overlap_t > 0
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 1 if bad else 0
