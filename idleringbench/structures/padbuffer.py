"""Tapered pad buffer: gamma measured, f from f = e^(1+gamma/f), the taper sized as in lecture
notes, Lecture3 Inverter, 对传输延迟的sizing优化.

The model of that section: an inverter's delay is t_p = t_p0 (1 + C_ext / C_int) with
C_int = gamma C_g, so with a fanout f (C_ext = f C_g) it is t_p0 (1 + f / gamma).  There
gamma ~ 1; here it is measured:

- gamma: a unit inverter (the kit's inv_1 widths, OUT1 = 0.65/1.00 um, nfet_01v8 / pfet_01v8_hvt,
  L = 0.15 um) driven by an identical inverter drives f identical inverters (each loaded by f more,
  so the loads switch as they would in a chain).  t_p (mean of tpHL and tpLH at 50 %) is linear in
  f; its intercept is t_p0 and its slope t_p0 / gamma, so gamma = intercept / slope.
- C_g (the delay-equivalent gate capacitance, needed for F = C_L / C_g): the same unit inverter
  into linear capacitors; C_g = (slope per fanout) / (slope per farad).  C_int = gamma C_g.
- f solves f = e^(1 + gamma/f) (scipy brentq); N = ln F / ln f, rounded; the N stages have the
  uniform ratio F^(1/N) of the same section (stage j = F^(j/N) unit inverters, j = 0..N-1).
  Tapers of f = 3.6 and 4 are sized the same way, and the tapers of neighbouring N are
  simulated too, so the report shows where the measured minimum lies.
The buffer is a schematic-level netlist of sized kit devices (wide stages split into fingers of at
most 5 um, each with unshared contacted end diffusions, as Magic extracts our cells' devices): no
layout, so no wiring capacitance between stages.
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ..build import BUILD, ROOT
from ..cells.base import OUT1
from ..characterise.measure import delay
from ..characterise.models import corner
from ..characterise.spice import Bench, Run, run_session
from .common import inverter
from .report import cells_line, figure, save_plot, si, write_atomic

FANOUTS = (1, 2, 3, 4, 6)            # gamma fit (t_p linear in f)
CAPS = (0.0, 4e-15, 8e-15)           # C_g calibration: unit inverter into these capacitors
# f at gamma = 1 as given in lecture notes, Lecture3 Inverter, 对传输延迟的sizing优化, and a
# fanout of four, the load of the comparison bench (reports/compare.md)
COMPARE_F = (3.6, 4.0)
SLEW = 50e-12                        # 10-90 % of the source ramp (shaped by a unit driver anyway)
T_RISE = 0.2e-9                      # source rise; it falls half a period later
HALF_GAMMA = 1.5e-9                  # half period of the gamma benches (unit loads settle)
HALF_PAD = 2.0e-9                    # half period of the taper benches per 10 pF of pad load


def optimum_f(gamma: float) -> float:
    """The stage ratio minimising an inverter chain's delay: the root of f = e^(1 + gamma/f)."""
    if not gamma > 0:
        raise ValueError(f"gamma must be positive, got {gamma}")
    # f ln f - f - gamma is monotone for f > 1 and negative at f = e: one root above e
    return float(brentq(lambda f: f * (math.log(f) - 1.0) - gamma, math.e, 1e3, xtol=1e-12))


def stages(F: float, f: float) -> int:
    """N = ln F / ln f, rounded, at least 1 (lecture notes, Lecture3 Inverter, 对传输延迟的sizing优化)."""
    if F <= 1:
        raise ValueError(f"load must exceed one unit gate (F = {F:.3g})")
    return max(1, round(math.log(F) / math.log(f)))


def taper(F: float, n: int) -> list[float]:
    """Stage sizes in unit inverters of an N-stage taper into F: the uniform ratio F^(1/N)
    (lecture notes, Lecture3 Inverter, 对传输延迟的sizing优化), stage j = F^(j/N), j = 0..N-1."""
    r = F ** (1.0 / n)
    return [r ** j for j in range(n)]


def model_tp(tp0: float, gamma: float, F: float, n: int) -> float:
    """t_p = N t_p0 (1 + F^(1/N) / gamma) (lecture notes, Lecture3 Inverter, 对传输延迟的sizing优化)."""
    return n * tp0 * (1 + F ** (1.0 / n) / gamma)


def _src(prefix: str, vdd: float, half: float) -> str:
    t1 = T_RISE + half
    return (f"V{prefix}in {prefix}in 0 PWL(0 0 {T_RISE:.4e} 0 {T_RISE + SLEW / 0.8:.4e} {vdd} "
            f"{t1:.4e} {vdd} {t1 + SLEW / 0.8:.4e} 0)")


def _unit(name, a, y, vdd, size: float = 1.0, m: int = 1):
    return inverter(name, a, y, vdd, OUT1.n() * size, OUT1.p() * size, m)


def gamma_benches(vdd: float) -> list[Bench]:
    """Driver -> unit DUT (a -> y) -> f unit loads (each loaded by f more); and DUT into caps."""
    out, stop = [], T_RISE + 2 * HALF_GAMMA
    for f in FANOUTS:
        p = f"gf{f}_"
        lines = [f"V{p}dd {p}vdd 0 {vdd}", _src(p, vdd, HALF_GAMMA)]
        lines += _unit(f"{p}drv", f"{p}in", f"{p}a", f"{p}vdd")
        lines += _unit(f"{p}dut", f"{p}a", f"{p}y", f"{p}vdd")
        lines += _unit(f"{p}ld", f"{p}y", f"{p}z", f"{p}vdd", m=f)
        lines += _unit(f"{p}ld2", f"{p}z", f"{p}w", f"{p}vdd", m=f * f)
        out.append(Bench(f"gamma fanout {f}", lines, [f"{p}a", f"{p}y"], stop))
    for k, c in enumerate(CAPS):
        p = f"gc{k}_"
        lines = [f"V{p}dd {p}vdd 0 {vdd}", _src(p, vdd, HALF_GAMMA)]
        lines += _unit(f"{p}drv", f"{p}in", f"{p}a", f"{p}vdd")
        lines += _unit(f"{p}dut", f"{p}a", f"{p}y", f"{p}vdd")
        if c > 0:
            lines.append(f"C{p}l {p}y 0 {c:.4e}")
        out.append(Bench(f"gamma cap {c}", lines, [f"{p}a", f"{p}y"], stop))
    return out


def taper_bench(n: int, sizes: list[float], load: float, vdd: float, half: float) -> Bench:
    """Unit driver -> stages of the given sizes -> pad capacitor; nodes t{n}_s0 .. t{n}_s{N}."""
    p = f"t{n}_"
    lines = [f"V{p}dd {p}vdd 0 {vdd}", _src(p, vdd, half)]
    lines += _unit(f"{p}drv", f"{p}in", f"{p}s0", f"{p}vdd")
    for j, s in enumerate(sizes):
        lines += _unit(f"{p}st{j}", f"{p}s{j}", f"{p}s{j + 1}", f"{p}vdd", size=s)
    lines.append(f"C{p}pad {p}s{len(sizes)} 0 {load:.4e}")
    return Bench(f"taper {n}", lines, [f"{p}s0", f"{p}s{len(sizes)}"], T_RISE + 2 * half)


def tp(t, a, y, vdd, half: float, inverting: bool = True) -> float:
    """t_p = (tpHL + tpLH) / 2 at 50 % of a path a -> y; a is a unit driver's output, so it falls on
    the source's rise and rises half a period later."""
    ds = []
    for a_rise, t0 in ((False, T_RISE), (True, T_RISE + half)):
        d = delay(t, a, y, vdd, in_rise=a_rise, out_rise=a_rise ^ inverting, after=t0 - 1e-12)
        if d is None or d > half:
            raise RuntimeError("an output did not switch within the half period "
                               "(pad load too large for the window?)")
        ds.append(d)
    return sum(ds) / 2


@dataclass
class PadResult:
    corner: str
    load: float
    fanout_tp: dict = field(default_factory=dict)   # f -> t_p
    cap_tp: dict = field(default_factory=dict)      # C -> t_p
    tp0: float = 0.0
    gamma: float = 0.0
    cg: float = 0.0
    f_opt: float = 0.0
    F: float = 0.0
    choice: dict = field(default_factory=dict)      # label -> (f, N)
    tapers: dict = field(default_factory=dict)      # N -> (sizes, t_p)


def fit_line(x, y) -> tuple[float, float]:
    """(intercept, slope) of a least-squares line."""
    slope, icpt = np.polyfit(np.asarray(x, float), np.asarray(y, float), 1)
    return float(icpt), float(slope)


def measure_gamma(corner_name: str, folder: Path, r: PadResult) -> None:
    _, _, vdd = corner(corner_name)
    w = run_session(corner_name, gamma_benches(vdd), [Run(T_RISE + 2 * HALF_GAMMA)], folder,
                    tag="gamma")[0]
    for f in FANOUTS:
        r.fanout_tp[f] = tp(w["time"], w[f"gf{f}_a"], w[f"gf{f}_y"], vdd, HALF_GAMMA)
    for k, c in enumerate(CAPS):
        r.cap_tp[c] = tp(w["time"], w[f"gc{k}_a"], w[f"gc{k}_y"], vdd, HALF_GAMMA)
    r.tp0, slope_f = fit_line(FANOUTS, [r.fanout_tp[f] for f in FANOUTS])
    _, slope_c = fit_line(CAPS, [r.cap_tp[c] for c in CAPS])
    if not (slope_f > 0 and slope_c > 0 and r.tp0 > 0):
        raise RuntimeError(f"gamma fit failed at {corner_name}: intercept {r.tp0}, slope {slope_f}")
    r.gamma = r.tp0 / slope_f
    r.cg = slope_f / slope_c


def padbuffer(corner_name: str, load: float = 10e-12, build: Path = BUILD, spread: int = 1,
              extra=(), progress=lambda s: print(s, file=sys.stderr)) -> PadResult:
    """Measure gamma and C_g, then simulate the uniform tapers of N stages from the smallest to the
    largest N chosen by f_opt, 3.6 and 4, widened by `spread` on each side (and N in `extra`)."""
    _, _, vdd = corner(corner_name)
    if not load > 0:
        raise ValueError(f"pad load must be positive, got {load}")
    folder = build / "structures" / "padbuffer" / corner_name
    progress(f"padbuffer {corner_name}: gamma and C_g benches")
    r = PadResult(corner_name, load)
    measure_gamma(corner_name, folder, r)
    r.f_opt = optimum_f(r.gamma)
    r.F = load / r.cg
    r.choice = {"optimum": (r.f_opt, stages(r.F, r.f_opt))}
    r.choice.update({f"f = {f:g}": (f, stages(r.F, f)) for f in COMPARE_F})
    ns = [n for _, n in r.choice.values()]
    ns = sorted(set(range(max(1, min(ns) - spread), max(ns) + spread + 1)) | set(extra))
    half = HALF_PAD * max(1.0, load / 10e-12)
    progress(f"padbuffer {corner_name}: gamma {r.gamma:.3f}, f {r.f_opt:.3f}, F {r.F:.0f}; "
             f"tapers of {', '.join(map(str, ns))} stages into {si(load, 'F')}")
    sizes = {n: taper(r.F, n) for n in ns}
    tb = [taper_bench(n, s, load, vdd, half) for n, s in sizes.items()]
    w = run_session(corner_name, tb, [Run(T_RISE + 2 * half)], folder, tag="taper")[0]
    for n, s in sizes.items():
        d = tp(w["time"], w[f"t{n}_s0"], w[f"t{n}_s{n}"], vdd, half, inverting=n % 2 == 1)
        r.tapers[n] = (s, d)
    return r


def fastest_taper(tapers: dict) -> int:
    """The stage count N of the fastest measured taper (least t_p) of {N: (sizes, t_p)}; the
    fewer stages where two tie."""
    return min(sorted(tapers), key=lambda n: tapers[n][1])


def spread(values) -> float:
    """How far the greatest of some positive values lies above the least, as a share of it."""
    v = list(values)
    return max(v) / min(v) - 1


def write_report(results: list[PadResult], out: Path | None = None) -> Path:
    out = out or ROOT / "reports" / "structures"
    tag = "_".join(r.corner for r in results)
    fig, (ax1, ax2) = figure(2)
    for r in results:
        fs = np.array(FANOUTS, float)
        l1, = ax1.plot(fs, [r.fanout_tp[f] * 1e12 for f in FANOUTS], "o")
        ax1.plot(np.r_[0, fs], (r.tp0 + r.tp0 / r.gamma * np.r_[0, fs]) * 1e12, "-",
                 color=l1.get_color(), label=f"{r.corner}: gamma {r.gamma:.2f}")
        ns = sorted(r.tapers)
        l2, = ax2.plot(ns, [r.tapers[n][1] * 1e12 for n in ns], "o-", label=f"{r.corner} measured")
        ax2.plot(ns, [model_tp(r.tp0, r.gamma, r.F, n) * 1e12 for n in ns], ":",
                 color=l2.get_color(), label=f"{r.corner} N t_p0 (1 + F^(1/N)/gamma)")
        for n in sorted({m for _, m in r.choice.values()}):
            label = ", ".join(f"f={f:.2f}" for f, m in r.choice.values() if m == n)
            ax2.annotate(label, (n, r.tapers[n][1] * 1e12), fontsize=6, xytext=(0, 6),
                         textcoords="offset points", ha="center")
    ax1.set_xlabel("fanout f (unit inverters)")
    ax1.set_ylabel("t_p (ps)")
    ax1.legend(fontsize=7)
    ax2.set_xlabel("stages N (uniform ratio F^(1/N))")
    ax2.set_ylabel(f"t_p into {si(results[0].load, 'F')} (ps)")
    ax2.legend(fontsize=6)
    png = save_plot(fig, out / f"padbuffer_{tag}.png")
    lines = [f"# Pad buffer: measured gamma and the optimum taper "
             f"({', '.join(r.corner for r in results)})", "",
             "Written by `idleringbench padbuffer`; the taper sized as in lecture notes, "
             "Lecture3 Inverter, 对传输延迟的sizing优化. Method:",
             "",
             "- Unit inverter: the kit's inv_1 widths, nfet_01v8 0.65 um / pfet_01v8_hvt 1.00 um, "
             "L = 0.15 um; a schematic-level netlist of kit devices (contacted end diffusions, "
             "wide stages in fingers of at most 5 um, no wiring capacitance).",
             "- gamma: the unit, driven by a unit, drives f units (each loaded by f more); "
             "t_p = (tpHL + tpLH) / 2 at 50 % fitted as t_p0 (1 + f / gamma): "
             "gamma = intercept / slope.",
             "- C_g: delay-equivalent gate capacitance, slope per fanout over slope per farad "
             "(the unit into 0, 4, 8 fF); F = C_L / C_g.",
             "- f solves f = e^(1 + gamma / f) (scipy brentq); N = round(ln F / ln f); the taper "
             "of N stages has the uniform ratio F^(1/N) (stage j = F^(j/N) units). Each taper is "
             "driven by a unit inverter; its t_p runs from the first stage's input to the pad, "
             "mean of both edges.", "",
             cells_line({}), "",
             "| corner | t_p0 | gamma | C_g | C_int = gamma C_g | f (optimum) | F |",
             "|---|---|---|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r.corner} | {si(r.tp0, 's')} | {r.gamma:.3f} | {si(r.cg, 'F')} | "
                     f"{si(r.gamma * r.cg, 'F')} | {r.f_opt:.3f} | {r.F:.0f} |")
    lines += ["", "t_p per fanout f:", "",
              "| corner | " + " | ".join(f"f = {f}" for f in FANOUTS) + " |",
              "|---|" + "---|" * len(FANOUTS)]
    for r in results:
        lines.append(f"| {r.corner} | " + " | ".join(si(r.fanout_tp[f], "s") for f in FANOUTS)
                     + " |")
    lines += ["", f"Tapers into C_L = {si(results[0].load, 'F')} (measured t_p; the model is "
              "N t_p0 (1 + F^(1/N) / gamma) with the measured t_p0, gamma):", "",
              "| corner | N | ratio F^(1/N) | chosen by | stage sizes (units) | t_p | model |",
              "|---|---|---|---|---|---|---|"]
    for r in results:
        best = fastest_taper(r.tapers)
        for n, (s, d) in sorted(r.tapers.items()):
            by = ", ".join(f"{k} ({f:.2f})" for k, (f, m) in r.choice.items() if m == n)
            lines.append(f"| {r.corner} | {n} | {r.F ** (1 / n):.2f} | {by or '-'} | "
                         f"{', '.join(f'{x:.3g}' for x in s)} | {si(d, 's')}"
                         f"{' (fastest)' if n == best else ''} | "
                         f"{si(model_tp(r.tp0, r.gamma, r.F, n), 's')} |")
    for r in results:
        chosen = {n: r.tapers[n][1] for _, n in r.choice.values()}
        best_n = fastest_taper(r.tapers)
        opt_n = r.choice["optimum"][1]
        lines += ["", f"{r.corner}: the optimum f ({r.f_opt:.2f}) picks N = {opt_n}, "
                  f"{si(r.tapers[opt_n][1], 's')}; the fastest measured taper is N = {best_n}, "
                  f"{si(r.tapers[best_n][1], 's')}; the tapers chosen by the three f differ by "
                  f"{spread(chosen.values()) * 100:.1f} %. The model "
                  f"under-predicts the measured t_p by "
                  f"{(1 - model_tp(r.tp0, r.gamma, r.F, opt_n) / r.tapers[opt_n][1]) * 100:.0f} % "
                  "at that N."]
    lines += ["", f"![t_p against fanout, and per taper]({png.name})", ""]
    return write_atomic(out / f"padbuffer_{tag}.md", "\n".join(lines))


def main(corners: list[str], load: float, out: Path | None = None) -> int:
    """`out`: the report's folder (write_report's default when None)."""
    results = [padbuffer(c, load) for c in corners]
    path = write_report(results, out=out)
    for r in results:
        best = fastest_taper(r.tapers)
        print(f"{r.corner}: gamma {r.gamma:.3f}, C_g {si(r.cg, 'F')}, f {r.f_opt:.3f}, "
              f"N {r.choice['optimum'][1]} -> t_p {si(r.tapers[r.choice['optimum'][1]][1], 's')}"
              f" (fastest N {best}: {si(r.tapers[best][1], 's')})")
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0
