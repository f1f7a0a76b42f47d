"""Margin tests on extracted netlists: the keeper hold of c2d_1 under leakage, and the overwrite
strength of c2k_1's stacks against its ratioed keeper (a leaking dynamic node needs a keeper:
lecture notes, Lecture4 Combinational Circuits, 漏电问题; a ratioed keeper must be overwritten: lecture
notes, Lecture5 时序逻辑, 数据的写入).

Hold (c2d_1).  Its stacks drive x only when A = B; in 10 and 01 x is held by the staticiser
(class docstring in cells/dynamic.py).  The four hold states (A or B high with x high, A or B low
with x low) are entered with 20 ps edges and held for HOLD_WINDOW.  A copy of the extracted
netlist brings x out and splits the keeper devices' x terminal onto their own port, joined to x
by a 0 V source, so the keeper's current is measured: at equilibrium it is the leakage it holds
off, taken at a DC operating point of each state (hold_op_benches, at function.LEAK_OPTIONS'
gmin), since a transient's last sample still carries nanoamperes of capacitor current where the
node leaks picoamperes.  A state holds indefinitely when x, on the held side of VDD/2, is not drifting towards
VDD/2 faster than DRIFT_EQ over the last HOLD_TAIL (the leakage balanced by a conducting static
path; a node still recovering from the edges' coupling moves away from VDD/2); the droop
is x's distance from its rail there.  Otherwise the hold time is when x crosses VDD/2 in the
window, or a linear extrapolation of the drift (marked as such).  The tests show the check
catching a keeper whose x port is left unconnected (the node floats), on a patched copy of the
benches.

Overwrite (c2k_1).  A copy of the netlist moves the stacks' rail terminals (the A/B-gated devices
on VPWR and VGND) onto ports SP and SN.  A series resistance R between the rail and that port
weakens one stack: 'rise' weakens the n stack (x pulled low against the pfet keeper, Y rises),
'fall' the p stack (x pulled high against the nfet keeper, Y falls; set up by an unweakened rise).
The overwrite margin is the largest R in the sweep for which Y still reaches its new level
(measure.logic_level) within FLIP_WINDOW: the weakest driver that still flips the cell is the
stack with that series resistance.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cells as library
from ..build import BUILD, ROOT
from ..characterise.function import LEAK_OPTIONS, LOAD
from ..characterise.measure import crossing, delay, logic_level
from ..characterise.models import corner
from ..characterise.run import pex_path
from ..characterise.spice import Bench, Run, run_session
from ..tech import CORNERS
from .common import Netlist
from .report import cell_digests, cells_line, figure, save_plot, si, write_atomic

EDGE = 20e-12
T_SET = 1.0e-9            # time per set-up step
HOLD_WINDOW = 20e-9       # hold time simulated after the last set-up edge
HOLD_TAIL = 5e-9          # drift measured over the window's last part
DRIFT_EQ = 10.0           # V/s (10 uV/us) towards the trip point: below this x has settled
FLIP_WINDOW = 10e-9
R_SWEEP = tuple([1.0] + [10 ** (2 + k / 2) for k in range(9)])   # 1 ohm (nominal), 100 .. 1M
R_NOMINAL = 1.0           # ohm: the rails' own path, for the stack not under test


# --- hold (c2d_1) ---------------------------------------------------------------------------------

HOLD_STATES = {   # name -> (edges of A, edges of B, x held high?)
    "A=1 B=0, x high": ((1,), (), True),
    "A=0 B=1, x high": ((), (1,), True),
    "A=0 B=1, x low": ((1, 3), (2,), False),
    "A=1 B=0, x low": ((1,), (2, 3), False),
}


def keeper_probe(nl: Netlist, out: str = "Y") -> str:
    """Keeper devices (gate = the output, a terminal on x) get their x terminal on node __xk;
    returns x's name."""
    x = nl.gate_of_output(out)
    n = 0
    for d in nl.devices:
        if d.g == out and x in (d.d, d.s):
            d.d, d.s = ("__xk" if d.d == x else d.d), ("__xk" if d.s == x else d.s)
            n += 1
    if not n:
        raise RuntimeError(f"{nl.cell}: no keeper device (gate {out}, a terminal on {x})")
    return x


def _pwl(edges, vdd: float) -> str:
    pts, v = ["0 0"], 0
    for k in edges:
        t = k * T_SET
        pts.append(f"{t:.4e} {v * vdd}")
        v ^= 1
        pts.append(f"{t + EDGE:.4e} {v * vdd}")
    return f"PWL({' '.join(pts)})"


def _held_cell(p: str, subckt: str, ports: list[str]) -> list[str]:
    """The hold copy under prefix p with the 0 V source that measures its keeper (x to XK)."""
    conn = {"A": "a", "B": "b", "Y": "y", "XN": "x", "XK": "xk", "VPWR": "vdd", "VPB": "vdd"}
    nodes = ["0" if q in ("VGND", "VNB") else f"{p}{conn[q]}" for q in ports]
    return [f"X{p}c {' '.join(nodes)} {subckt}", f"V{p}k {p}x {p}xk 0"]


def hold_benches(netlist: Path, subckt: str, ports: list[str], vdd: float):
    benches = []
    for k, (state, (ea, eb, _)) in enumerate(HOLD_STATES.items()):
        p = f"h{k}_"
        lines = [f"V{p}dd {p}vdd 0 {vdd}", f"V{p}a {p}a 0 {_pwl(ea, vdd)}",
                 f"V{p}b {p}b 0 {_pwl(eb, vdd)}", *_held_cell(p, subckt, ports),
                 f"C{p}y {p}y 0 {LOAD}"]
        save = [f"{p}x", f"{p}y"]
        benches.append(Bench(f"hold {state}", lines, save, hold_stop(), {netlist}))
    return benches


def hold_op_benches(netlist: Path, subckt: str, ports: list[str], vdd: float):
    """Each hold state as a DC operating point: the inputs at their values in the state, x and Y
    started on the state's side (`.nodeset`), the keeper's current through the same 0 V source."""
    benches = []
    for k, (state, (ea, eb, high)) in enumerate(HOLD_STATES.items()):
        p = f"q{k}_"
        # an input ends high after an odd number of edges
        lines = [f"V{p}dd {p}vdd 0 {vdd}", f"V{p}a {p}a 0 {vdd * (len(ea) % 2)}",
                 f"V{p}b {p}b 0 {vdd * (len(eb) % 2)}", *_held_cell(p, subckt, ports),
                 f".nodeset v({p}x)={vdd * high} v({p}y)={vdd * (not high)}"]
        benches.append(Bench(f"hold op {state}", lines, [f"{p}x", f"i(v{p}k)"], 0, {netlist}))
    return benches


def hold_stop() -> float:
    last = max(max(ea + eb, default=0) for ea, eb, _ in HOLD_STATES.values())
    return (last + 1) * T_SET + HOLD_WINDOW


@dataclass
class HoldPoint:
    state: str
    high: bool
    droop: float           # V from the held rail at the end of the window
    worst_droop: float     # largest distance from the rail after settling in the window
    drift: float           # V/s over the window's tail (towards the trip point > 0)
    i_keeper: float | None  # A, at the state's DC operating point: the leakage it holds off
    lost_at: float | None  # s after entering the state; None if held
    extrapolated: bool = False

    @property
    def held(self) -> bool:
        return self.lost_at is None


def worst_keeper(points: list[HoldPoint]) -> HoldPoint:
    """The hold state whose keeper holds off the largest leakage (largest |i_keeper|, either
    sign); the earlier state where two tie."""
    return max(points, key=lambda p: abs(p.i_keeper))


def largest_droop(points: list[HoldPoint]) -> HoldPoint:
    """The hold state whose x ends furthest from its rail (largest end-of-window droop); the
    earlier state where two tie."""
    return max(points, key=lambda p: p.droop)


def measure_hold(w, op, k: int, state: str, high: bool, vdd: float,
                 t_state: float) -> HoldPoint:
    """The state's hold from the transient `w`, its keeper current from the operating point `op`
    (a transient's last sample is no equilibrium: capacitor currents of nanoamperes remain)."""
    p = f"h{k}_"
    t, x = w["time"], w[f"{p}x"]
    rail = vdd if high else 0.0
    dist = (rail - x) if high else x           # towards the trip point
    settle = t >= t_state + 2e-9
    tail = t >= t[-1] - HOLD_TAIL
    drift = float(np.polyfit(t[tail], dist[tail], 1)[0])
    ik = op.get(f"i(vq{k}_k)")
    x_op = float(op[f"q{k}_x"][0])
    if (x_op > vdd / 2) != high:
        raise RuntimeError(f"{state}: the operating point left the held state (x = {x_op:.3g} V)")
    lost = crossing(t, x, vdd / 2, rising=not high, after=t_state + EDGE)
    extrap = False
    if lost is not None:
        lost -= t_state
    elif drift >= DRIFT_EQ:
        # still moving towards the trip point: extrapolate the tail's drift linearly (no
        # leakage law assumed; a floating node's leakage falls as it moves, so this is a bound
        # only in that direction)
        margin = vdd / 2 - float(dist[-1])
        lost = (t[-1] - t_state) + max(margin, 0.0) / drift
        extrap = True
    return HoldPoint(state, high, float(dist[-1]), float(dist[settle].max()), drift,
                     None if ik is None else float(ik[-1]), lost, extrap)


def hold(corner_name: str, cell: str = "c2d_1", build: Path = BUILD,
         progress=lambda s: print(s, file=sys.stderr)) -> list[HoldPoint]:
    _, _, vdd = corner(corner_name)
    library.get(cell)
    folder = build / "structures" / "margins" / corner_name
    nl = Netlist.read(pex_path(build, cell), cell)
    x = keeper_probe(nl)
    name = f"{cell}_hold"
    path = nl.write(folder / f"{name}.spice", name, {x: "XN", "__xk": "XK"})
    ports = nl.ports + ["XN", "XK"]
    progress(f"margins {corner_name}: hold of {cell}, {len(HOLD_STATES)} states "
             f"x {si(HOLD_WINDOW, 's')}")
    benches = hold_benches(path, name, ports, vdd)
    w = run_session(corner_name, benches, [Run(hold_stop())], folder, tag="hold")[0]
    op = run_session(corner_name, hold_op_benches(path, name, ports, vdd),
                     [Run(0, options=LEAK_OPTIONS)], folder, tag="hold_op")[0]
    out = []
    for k, (state, (ea, eb, high)) in enumerate(HOLD_STATES.items()):
        t_state = max(ea + eb) * T_SET
        out.append(measure_hold(w, op, k, state, high, vdd, t_state))
    return out


# --- overwrite (c2k_1) ----------------------------------------------------------------------------

def stack_ports(nl: Netlist) -> Netlist:
    """The input-gated devices' rail terminals onto __sp (VPWR) and __sn (VGND)."""
    ins = set(library.get(nl.cell).inputs)
    for d in nl.devices:
        if d.g in ins:
            for a in ("d", "s"):
                if getattr(d, a) == "VPWR":
                    setattr(d, a, "__sp")
                elif getattr(d, a) == "VGND":
                    setattr(d, a, "__sn")
    return nl


OVERWRITE = {   # direction -> (A/B edges (both together), output edge rising?, weakened stack)
    "rise": ((1,), True, "n"),
    "fall": ((1, 2), False, "p"),
}


def overwrite_benches(netlist: Path, subckt: str, ports: list[str], vdd: float):
    benches = []
    for k, (d, (edges, _, weak)) in enumerate(OVERWRITE.items()):
        p = f"o{k}_"
        conn = {"A": "in", "B": "in", "Y": "y", "SP": "sp", "SN": "sn", "VPWR": "vdd",
                "VPB": "vdd"}
        nodes = ["0" if q in ("VGND", "VNB") else f"{p}{conn[q]}" for q in ports]
        rp, rn = ("rs", R_NOMINAL) if weak == "p" else (R_NOMINAL, "rs")
        lines = [f"V{p}dd {p}vdd 0 {vdd}", f"V{p}in {p}in 0 {_pwl(edges, vdd)}",
                 f"X{p}c {' '.join(nodes)} {subckt}", f"C{p}y {p}y 0 {LOAD}",
                 f"R{p}p {p}vdd {p}sp {rp}", f"R{p}n {p}sn 0 {rn}"]
        stop = (max(edges)) * T_SET + FLIP_WINDOW
        benches.append(Bench(f"overwrite {d}", lines, [f"{p}in", f"{p}y"], stop, {netlist}))
    return benches


@dataclass
class OverwriteResult:
    direction: str
    weak: str
    flips: dict = field(default_factory=dict)     # R -> flip delay (s) or None

    @property
    def r_max(self) -> float | None:
        """Largest R of the sweep that still flips, below the first R that does not."""
        best = None
        for r in sorted(self.flips):
            if self.flips[r] is None:
                break
            best = r
        return best

    @property
    def r_fail(self) -> float | None:
        """Smallest R of the sweep that does not flip."""
        return next((r for r in sorted(self.flips) if self.flips[r] is None), None)

    @property
    def delay_at_least_r(self) -> float | None:
        """Flip delay (s) at the least R of the sweep (R_NOMINAL: the unweakened stack); None if
        it does not flip."""
        return self.flips[min(self.flips)]


def overwrite(corner_name: str, cell: str = "c2k_1", rs=R_SWEEP, build: Path = BUILD,
              progress=lambda s: print(s, file=sys.stderr)) -> dict[str, OverwriteResult]:
    _, _, vdd = corner(corner_name)
    library.get(cell)
    folder = build / "structures" / "margins" / corner_name
    nl = stack_ports(Netlist.read(pex_path(build, cell), cell))
    name = f"{cell}_stacks"
    path = nl.write(folder / f"{name}.spice", name, {"__sp": "SP", "__sn": "SN"})
    benches = overwrite_benches(path, name, nl.ports + ["SP", "SN"], vdd)
    rs = sorted(rs)
    progress(f"margins {corner_name}: overwrite of {cell}, {len(rs)} series resistances")
    stop = max(b.stop for b in benches)
    waves = run_session(corner_name, benches, [Run(stop, {"rs": r}) for r in rs], folder,
                        params={"rs": rs[0]}, tag="overwrite")
    out = {}
    for k, (d, (edges, rise, weak)) in enumerate(OVERWRITE.items()):
        res = OverwriteResult(d, weak)
        p = f"o{k}_"
        t_edge = max(edges) * T_SET
        for r, w in zip(rs, waves):
            y = w[f"{p}y"]
            ok = logic_level(float(y[-1]), vdd) == int(rise)
            # 50 % to 50 % (lecture notes, Lecture1 introduction, 传输延迟 Delay): both inputs move
            # together, in the direction of Y
            res.flips[r] = delay(w["time"], w[f"{p}in"], y, vdd, rise, rise,
                                 after=t_edge - 1e-12) if ok else None
        out[d] = res
    return out


# --- the command --------------------------------------------------------------------------------

@dataclass
class MarginResult:
    corner: str
    hold: list
    hold_corners: dict     # corner -> list[HoldPoint] (leakage sweep)
    overwrite: dict


def margins(corner_name: str, build: Path = BUILD, leak_corners=tuple(CORNERS),
            progress=lambda s: print(s, file=sys.stderr)) -> MarginResult:
    corner(corner_name)
    hc = {c: hold(c, build=build, progress=progress) for c in leak_corners}
    h = hc.get(corner_name) or hold(corner_name, build=build, progress=progress)
    return MarginResult(corner_name, h, hc, overwrite(corner_name, build=build, progress=progress))


def worst_leakage_corner(hc: dict) -> str:
    """The corner whose keeper holds off the largest leakage current (any hold state)."""
    return max(hc, key=lambda c: abs(worst_keeper(hc[c]).i_keeper))


def write_report(results: list[MarginResult], out: Path | None = None,
                 build: Path = BUILD) -> Path:
    out = out or ROOT / "reports" / "structures"
    tag = "_".join(r.corner for r in results)
    fig, (ax1, ax2) = figure(2)
    hc = results[0].hold_corners
    states = list(HOLD_STATES)
    xs = np.arange(len(hc))
    for k, s in enumerate(states):
        ax1.bar(xs + (k - 1.5) * 0.2, [abs(hc[c][k].i_keeper) * 1e12 for c in hc], 0.2,
                label=s)
    ax1.set_xticks(xs, list(hc))
    ax1.set_yscale("log")
    ax1.set_ylim(top=ax1.get_ylim()[1] * 100)
    ax1.set_ylabel("keeper current at hold (pA)")
    ax1.legend(fontsize=6, ncol=2, loc="upper left")
    for r in results:
        for d, o in r.overwrite.items():
            rs = sorted(o.flips)
            ax2.semilogx([max(x, 10) for x in rs],
                         [o.flips[x] * 1e12 if o.flips[x] is not None else np.nan for x in rs],
                         "o-", label=f"{r.corner} {d} ({o.weak} stack + R)")
    ax2.set_xlabel("series resistance R (ohm; 1 ohm drawn at 10)")
    ax2.set_ylabel("A, B -> Y delay, 50 % (ps)")
    ax2.legend(fontsize=6)
    png = save_plot(fig, out / f"margins_{tag}.png")
    lines = [f"# Margins: keeper hold of c2d_1, overwrite strength of c2k_1 "
             f"({', '.join(r.corner for r in results)})", "",
             "Written by `idleringbench margins`, on the extracted netlists. Method in "
             "idleringbench/structures/margins.py. Hold: each hold state is entered with 20 ps "
             f"edges and simulated for {si(HOLD_WINDOW, 's')}. The keeper's current is measured "
             "through a 0 V source between the keeper devices and x, at a DC operating point of "
             "each hold state (inputs at their values in the state, x and Y started on its side, "
             f"gmin {LEAK_OPTIONS['gmin']:.0e} S: ngspice's default gmin carries more than "
             "the node leaks); a transient's last sample is no equilibrium. A state holds "
             "indefinitely "
             f"when x, on its side of VDD/2, drifts towards VDD/2 by less than "
             f"{DRIFT_EQ:.0f} uV/us over the last {si(HOLD_TAIL, 's')}: a static equilibrium "
             "in which the "
             "conducting keeper supplies exactly the leakage. Droop = distance of x from its "
             "rail at the end.", "",
             # the cells of hold() and overwrite() as main() runs them (their defaults)
             cells_line(cell_digests(build, ["c2d_1", "c2k_1"])), ""]
    for r in results:
        lines += [f"## Hold at {r.corner}", "",
                  "| state | held | droop (end) | worst droop (from 2 ns in) | "
                  "drift towards VDD/2 (last 5 ns) | keeper current (operating point) |",
                  "|---|---|---|---|---|---|"]
        for p in r.hold:
            held = "indefinitely" if p.held else (
                f"lost after {si(p.lost_at, 's')}" + (" (extrapolated)" if p.extrapolated else ""))
            lines.append(f"| {p.state} | {held} | {p.droop * 1e6:.1f} uV | "
                         f"{p.worst_droop * 1e3:.2f} mV | {p.drift:.3g} uV/us | "
                         f"{si(abs(p.i_keeper), 'A')} |")
        lines.append("")
    lines += ["## Leakage corners", "",
              "Keeper current (= leakage held off) and droop per corner, worst hold state:", "",
              "| corner (models, temperature, VDD) | worst keeper current (state) | worst droop "
              "| all states held |",
              "|---|---|---|---|"]
    for c, pts in hc.items():
        wi, wd = worst_keeper(pts), largest_droop(pts)
        process, temp, vdd = corner(c)
        lines.append(f"| {c} ({process}, {temp:g} C, {vdd:.2f} V) | "
                     f"{si(abs(wi.i_keeper), 'A')} ({wi.state}) | "
                     f"{wd.droop * 1e6:.1f} uV ({wd.state}) | "
                     f"{'yes' if all(p.held for p in pts) else 'no'} |")
    lines += ["", f"Worst leakage corner (largest keeper current): **{worst_leakage_corner(hc)}**.",
              "", "## Overwrite strength of c2k_1", "",
              "A series resistance R between a stack and its rail weakens that stack; the margin "
              "is the largest R of the sweep (1 ohm, then 100 ohm to 1 Mohm, two per decade) for "
              f"which Y still reaches its new level within {si(FLIP_WINDOW, 's')} (Y into "
              f"{si(LOAD, 'F')}; delays 50 % to 50 %, A and B switching together). 'rise': "
              "the n stack pulls x low against the pfet keeper; "
              "'fall': the p stack pulls x high against the nfet keeper.", "",
              "| corner | direction | weakened stack | largest R that flips | smallest R that "
              "does not | A, B -> Y at 1 ohm | A, B -> Y at the largest R |",
              "|---|---|---|---|---|---|---|"]
    for r in results:
        for d, o in r.overwrite.items():
            rm, rf, d1 = o.r_max, o.r_fail, o.delay_at_least_r
            lines.append(f"| {r.corner} | {d} | {o.weak} | {si(rm, 'ohm') if rm else 'none'} | "
                         f"{si(rf, 'ohm') if rf else '> sweep'} | "
                         f"{si(d1, 's') if d1 else '-'} | "
                         f"{si(o.flips[rm], 's') if rm else '-'} |")
    lines += ["", f"![keeper currents per corner; flip delay against series R]({png.name})", ""]
    return write_atomic(out / f"margins_{tag}.md", "\n".join(lines))


def main(corners: list[str], out: Path | None = None) -> int:
    """`out`: the report's folder (write_report's default when None)."""
    results = []
    hc = None
    for c in corners:
        # the leakage-corner sweep is the same for every requested corner: run it once
        if hc is None:
            r = margins(c)
            hc = r.hold_corners
        else:
            r = MarginResult(c, hc.get(c) or hold(c), hc, overwrite(c))
        results.append(r)
    path = write_report(results, out=out)
    bad = 0
    for r in results:
        held = all(p.held for p in r.hold)
        worst = largest_droop(r.hold)
        print(f"{r.corner}: c2d_1 hold {'indefinite' if held else 'LOST'}, worst droop "
              f"{worst.droop * 1e6:.1f} uV ({worst.state}); c2k_1 overwrite margin "
              + ", ".join(f"{d} {si(o.r_max, 'ohm') if o.r_max else 'none'}"
                          for d, o in r.overwrite.items()))
        bad += not held or any(o.r_max is None for o in r.overwrite.values())
    print(f"worst leakage corner: {worst_leakage_corner(hc)}")
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 1 if bad else 0
