"""Pad buffer (measured gamma, taper), mutex tau and filter check, c2d_1 hold, c2k_1 overwrite:
small sizes at tt and ss, each check shown to catch a seeded fault."""
import dataclasses
import math
import sys

import numpy as np
import pytest

from idleringbench import cells as library
from idleringbench.characterise.models import corner
from idleringbench.structures import margins, mutex_tau, padbuffer
from idleringbench.structures.report import parse_si
from idleringbench.tools import run as run_tool

from conftest import CORNERS, TEST_BUILD

quiet = dict(progress=lambda s: None)


@pytest.fixture(scope="module")
def cells(built):
    """The extracted netlists of the cells under test (conftest builds every cell once)."""
    for n in ("mutex2_1", "mutex2_2", "c2d_1", "c2k_1"):
        assert built[n].ok, built[n].line()


# --- pad buffer -------------------------------------------------------------------------------

@pytest.mark.proves("padbuffer")
def test_optimum_f_solves_the_chain_equation():
    """gamma = 1 gives f = 3.6 (3.59), as in lecture notes, Lecture3 Inverter, 对传输延迟的sizing优化;
    a solver of another equation would not."""
    # 3.5911 is the root to four decimals; 1e-3 is one unit of the third, well under the 0.4 from 4
    assert padbuffer.optimum_f(1.0) == pytest.approx(3.5911, abs=1e-3)
    for g in (0.5, 1.0, 2.0):
        f = padbuffer.optimum_f(g)
        assert f == pytest.approx(math.exp(1 + g / f), rel=1e-9)
    # seeded fault: the equation with gamma in the wrong place (f = e^(1 + f/gamma)) has no root
    # near 3.59 at gamma = 1, so the known-value check above cannot pass by accident
    assert abs(3.5911 - math.exp(1 + 3.5911 / 1.0)) > 1
    with pytest.raises(ValueError):
        padbuffer.optimum_f(0.0)


def test_taper_sizes():
    assert padbuffer.stages(4 ** 5, 4.0) == 5
    s = padbuffer.taper(1000.0, 3)
    assert s == pytest.approx([1, 10, 100])
    with pytest.raises(ValueError):
        padbuffer.stages(0.5, 4.0)


@pytest.fixture(scope="module", params=CORNERS)
def pad(request):
    # 1 pF keeps the tapers short; N = 2 is a deliberately bad taper (the seeded fault)
    return padbuffer.padbuffer(request.param, load=1e-12, build=TEST_BUILD, spread=0, extra=(2,),
                               **quiet)


# 2 %: the largest residual from the fit is 1.1 % (tt) / 1.2 % (ss), at f = 1, of one sign at both
# corners (the curve's bend, not noise: reports/structures/padbuffer_tt_ss.md); the crossings read
# with cubic instead of linear interpolation between the 10 ps steps move a t_p by 0.13 ps at most
# (0.4 % at f = 1).
LINEAR = 0.02


def on_line(fanout_tp: dict, tp0: float, gamma: float) -> bool:
    """Every t_p within LINEAR of the fit t_p0 (1 + f / gamma), relative (pytest.approx would add
    its 1 ps absolute floor: 3 % of the 30 ps at f = 1)."""
    return all(abs(tp / (tp0 * (1 + f / gamma)) - 1) <= LINEAR for f, tp in fanout_tp.items())


@pytest.mark.proves("padbuffer")
def test_gamma_measured(pad):
    """t_p is linear in fanout (every point within 2 % of the fit) and gamma, C_g are physical."""
    fs = padbuffer.FANOUTS
    fit = {f: pad.tp0 * (1 + f / pad.gamma) for f in fs}
    resid = {f: pad.fanout_tp[f] / fit[f] - 1 for f in fs}
    assert on_line(pad.fanout_tp, pad.tp0, pad.gamma), resid
    # just inside and just past: the measured bend grown until its largest residual is 0.99 and
    # 1.01 of the limit; a least-squares line's residuals are orthogonal to it, so the fit stays
    worst = max(abs(r) for r in resid.values())
    for k, ok in ((0.99, True), (1.01, False)):
        bent = {f: fit[f] * (1 + k * LINEAR / worst * resid[f]) for f in fs}
        assert padbuffer.fit_line(fs, [bent[f] for f in fs]) == pytest.approx(
            (pad.tp0, pad.tp0 / pad.gamma), rel=1e-9, abs=0)
        assert on_line(bent, pad.tp0, pad.gamma) is ok, k
    assert 0.5 < pad.gamma < 4.0
    assert 0.5e-15 < pad.cg < 5e-15
    assert pad.f_opt == pytest.approx(padbuffer.optimum_f(pad.gamma))


def one_stage_cost(pad) -> float:
    """What the taper model (padbuffer.model_tp, with the measured t_p0 and gamma) says a taper one
    whole stage off its continuous optimum N* = ln F / ln f costs: t(N* +- 1) / t(N*) - 1, the
    cheaper side."""
    ns = math.log(pad.F) / math.log(pad.f_opt)
    t = [padbuffer.model_tp(pad.tp0, pad.gamma, pad.F, n) for n in (ns - 1, ns, ns + 1)]
    return min(t[0], t[2]) / t[1] - 1


def taper_bound(pad) -> float:
    """The taper check's bound: the model's one-stage cost, never more than the 3 % it had."""
    return min(0.03, one_stage_cost(pad))


@pytest.mark.parametrize("below, above", [(1.02, 1.05), (1.05, 1.02)])
def test_one_stage_cost_is_the_cheaper_side(monkeypatch, below, above):
    """Min, not max: a model whose N* - 1 costs `below` and N* + 1 `above` (both orders) gives
    the cheaper; and the bound is the smaller of that and 3 % (a cost each side of 3 %)."""
    from types import SimpleNamespace
    pad = SimpleNamespace(F=math.e ** 4, f_opt=math.e, tp0=1.0, gamma=1.0)     # N* = 4
    model = {3.0: below, 4.0: 1.0, 5.0: above}
    monkeypatch.setattr(padbuffer, "model_tp", lambda tp0, g, F, n: model[round(n, 9)])
    assert one_stage_cost(pad) == pytest.approx(min(below, above) - 1)
    assert taper_bound(pad) == pytest.approx(0.02)
    model[3.0] = model[5.0] = 1.04
    assert taper_bound(pad) == pytest.approx(0.03)


def near_fastest(tapers: dict, n: int, bound: float) -> bool:
    """Taper n no slower than the fastest simulated one by more than `bound`."""
    return tapers[n][1] <= (1 + bound) * min(d for _, d in tapers.values())


@pytest.mark.proves("padbuffer")
def test_optimum_taper_is_near_the_fastest(pad):
    """The taper picked by the measured gamma is slower than the fastest simulated one by less than
    the model says one stage of error costs; the seeded bad taper (N = 2 into 1 pF) fails that
    bound and is as slow as the model predicts: the comparison can fail."""
    n_opt = pad.choice["optimum"][1]
    assert n_opt != 2
    # into 1 pF the model's one-stage cost is 2.9 % (tt) and 3.1 % (ss), the picks measure 1.8 % and
    # 1.6 %; where the model allows more than the 3 % this check had, 3 % stays
    bound = taper_bound(pad)
    assert near_fastest(pad.tapers, n_opt, bound)
    assert not near_fastest(pad.tapers, 2, bound)
    # N = 2 costs what the model predicts for it against n_opt (1.89x tt, 1.84x ss), less the same
    # bound; that threshold (1.83x, 1.79x) is above the 1.3x this check had
    model = {n: padbuffer.model_tp(pad.tp0, pad.gamma, pad.F, n) for n in (2, n_opt)}
    want = model[2] / model[n_opt] / (1 + bound)
    assert pad.tapers[2][1] / pad.tapers[n_opt][1] > want > 1.3, want
    # just inside and just past the bound
    best = min(d for _, d in pad.tapers.values())
    for k, ok in ((0.99, True), (1.01, False)):
        assert near_fastest({**pad.tapers, 0: ([], best * (1 + k * bound))}, 0, bound) is ok, k


@pytest.mark.proves("padbuffer")
def test_padbuffer_report(pad, tmp_path):
    md = padbuffer.write_report([pad], tmp_path)
    text = md.read_text()
    assert f"| {pad.corner} | {pad.choice['optimum'][1]} | " in text
    png = tmp_path / f"padbuffer_{pad.corner}.png"
    assert 0 < png.stat().st_size < 60_000


# --- mutex ----------------------------------------------------------------------------------------

@pytest.mark.proves("mutex.tau")
def test_tau_fit_recovers_known_values():
    """The fit on synthetic t_res = T0 - tau ln|dt - b| returns tau, T0 and b; a seeded wrong law
    (linear in dt) leaves a large residual."""
    tau, t0, b = 50e-12, -1.2e-9, -0.3e-12
    dts = mutex_tau.sym(mutex_tau.logspace(-15, -11, 2))
    pts = [mutex_tau.SkewPoint(d, "G1" if d > b else "G2", t0 - tau * math.log(abs(d - b)), 0, 0)
           for d in dts]
    ftau, ft0, fb, rms, n = mutex_tau.fit_tau(pts)
    assert (ftau, ft0, fb) == pytest.approx((tau, t0, b), rel=1e-3)
    assert rms < 1e-15
    bad = [mutex_tau.SkewPoint(p.dt, p.winner, 500e-12 - 10 * p.dt, 0, 0) for p in pts]
    assert mutex_tau.fit_tau(bad)[3] > 1e-12


@pytest.fixture(scope="module", params=CORNERS)
def tau(request, cells):
    return request.param, mutex_tau.mutex_tau(
        request.param, coarse=(-1e-11, -1e-12, 0.0, 1e-12, 1e-11),
        fine=(-1e-13, -1e-14, 1e-14, 1e-13),
        build=TEST_BUILD, **quiet)


@pytest.mark.proves("mutex.tau")
def test_mutex_tau(tau):
    c, res = tau
    for r in res.values():
        assert 10e-12 < r.tau < 500e-12, r
        # 0.1 tau: the fits leave an rms of 1.6 to 7.5 % of tau over 17 skews (mutex2_2 tt to
        # mutex2_1 ss, reports/structures/mutex_tau_tt_ss.md), 1.5 to 7.0 % over these 9
        assert r.rms < 0.1 * r.tau
        assert abs(r.balance) < 5e-12
        assert r.n_fit == 9
        # deeper metastability resolves later: t_res falls with |dt - b|
        pts = sorted((abs(p.dt - r.balance), p.t_res) for p in r.points)
        assert pts[0][1] > pts[-1][1] + 2 * r.tau


@pytest.mark.proves("mutex.no_double_grant")
def test_grants_never_high_together(tau):
    c, res = tau
    _, _, vdd = corner(c)
    for r in res.values():
        w = r.worst_overlap
        assert w.overlap_t == 0.0 and w.overlap_v < mutex_tau.OVERLAP_LEVEL * vdd, (r.cell, w)


@pytest.mark.proves("mutex.no_double_grant")
@pytest.mark.parametrize("corner_name", CORNERS)
def test_overlap_check_catches_no_arbitration(cells, corner_name):
    """Seeded fault on a copy of the netlist: filter removed and cross-coupling cut; both grants
    follow the requests."""
    res = mutex_tau.mutex_tau(corner_name, cells=("mutex2_1",), dts=[0.0],
                              variant=no_arbitration, build=TEST_BUILD, **quiet)
    w = res["mutex2_1"].worst_overlap
    assert w.overlap_t > 1e-9


def no_arbitration(nl):
    """Seeded fault: the filter removed and the latch's cross-coupling cut (each NAND's feedback
    nfet always on, its feedback pfet always off), so each grant just follows its request."""
    outs = set(library.get(nl.cell).filter_outputs)
    latch = {d.g for d in nl.devices if "nfet" in d.model and {d.d, d.s} & outs}
    mutex_tau.filter_removed(nl)
    for d in nl.devices:
        if d.g in latch and not {d.d, d.s} & outs:
            d.g = "VPWR"
    return nl


# --- margins --------------------------------------------------------------------------------------

@pytest.mark.proves("margin.c2d_1_hold")
@pytest.mark.parametrize("corner_name", CORNERS)
def test_c2d_1_holds_under_leakage(cells, corner_name):
    pts = margins.hold(corner_name, build=TEST_BUILD, **quiet)
    for p in pts:
        assert p.held, p
        assert p.droop < 1e-3, p
        assert 0 < abs(p.i_keeper) < 1e-6, p


@pytest.mark.proves("margin.c2d_1_hold")
@pytest.mark.parametrize("corner_name", CORNERS)
def test_hold_check_catches_an_open_keeper(cells, corner_name, monkeypatch):
    """Seeded fault: the keeper devices' x port left open (a patched copy of the benches); x
    floats and at least one state is reported lost."""
    monkeypatch.setattr(margins, "hold_benches", keeper_open(margins.hold_benches))
    pts = margins.hold(corner_name, build=TEST_BUILD, **quiet)
    assert any(not p.held for p in pts)


def keeper_open(real):
    """hold_benches returning copies whose keeper x port is left unconnected: each bench's 0 V
    source joining x to the keeper's port removed."""
    def benches(*args):
        out = []
        for b in real(*args):
            src = [l for l in b.lines if l.startswith("V") and l.split()[0].endswith("_k")]
            assert len(src) == 1, b.lines
            out.append(dataclasses.replace(b, lines=[l for l in b.lines if l != src[0]]))
        return out
    return benches


def test_the_open_keeper_patch_removes_only_the_keeper_source(cells):
    """On a copy: one line fewer per bench, the product's benches as they were."""
    args = (TEST_BUILD / "x.spice", "c2d_1_hold", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y",
                                                  "XN", "XK"], 1.8)
    good = margins.hold_benches(*args)
    before = [(list(b.lines), list(b.save)) for b in good]
    bad = keeper_open(lambda *a: good)(*args)
    assert [(b.lines, b.save) for b in good] == before
    for g, b in zip(good, bad):
        assert set(g.lines) - set(b.lines) == {l for l in g.lines if l.startswith("V")
                                               and l.split()[0].endswith("_k")}
        assert len(b.lines) == len(g.lines) - 1 and b.save == g.save


@pytest.mark.proves("margin.c2k_1_overwrite")
@pytest.mark.parametrize("corner_name", CORNERS)
def test_c2k_1_overwrite_margin(cells, corner_name):
    """Both stacks flip c2k_1 with 1 kohm in series; the seeded under-strength driver (1 Mohm in
    series with either stack) does not."""
    res = margins.overwrite(corner_name, rs=(1.0, 1e3, 1e6), build=TEST_BUILD, **quiet)
    for d, o in res.items():
        assert o.flips[1.0] is not None and o.flips[1e3] is not None, (d, o.flips)
        assert o.flips[1e6] is None, (d, o.flips)
        assert o.r_max == 1e3 and o.r_fail == 1e6


def test_worst_leakage_corner():
    """The corner of the largest |current| over its states, whichever order the corners and the
    states come in, and whatever the current's sign."""
    P = margins.HoldPoint
    hc = {"tt": [P("s", True, 0, 0, 0, 1e-12, None), P("t", True, 0, 0, 0, 3e-12, None)],
          "ss": [P("s", True, 0, 0, 0, -2e-12, None), P("t", True, 0, 0, 0, 1e-13, None)]}
    for order in (hc, dict(reversed(list(hc.items()))),
                  {c: pts[::-1] for c, pts in hc.items()}):
        assert margins.worst_leakage_corner(order) == "tt"
    hc["ss"][1] = P("t", True, 0, 0, 0, -4e-12, None)
    for order in (hc, dict(reversed(list(hc.items())))):
        assert margins.worst_leakage_corner(order) == "ss"


# --- command line ---------------------------------------------------------------------------

@pytest.mark.parametrize("args,msg", [
    (["padbuffer", "--corner", "xx"], "unknown corner 'xx'"),
    (["padbuffer", "--load=-1p"], "pad load must be positive"),
    (["padbuffer", "--load", "ten"], "not a number"),
    (["mutex-tau", "--cells", "c2_1"], "c2_1 is not a mutex"),
    (["mutex-tau", "--cells", "m9_9"], "unknown cell 'm9_9'"),
    (["margins", "--corner", "zz"], "unknown corner 'zz'"),
])
def test_cli_errors(args, msg):
    p = run_tool([sys.executable, "-m", "idleringbench.cli"] + args, capture_output=True,
                 text=True)
    assert p.returncode == 2 and msg in p.stderr, p.stderr


def test_parse_si():
    assert parse_si("10p") == pytest.approx(10e-12, rel=1e-9, abs=0)
    assert parse_si("10pF") == pytest.approx(10e-12, rel=1e-9, abs=0)
    assert parse_si("2.5e-12") == pytest.approx(2.5e-12, rel=1e-9, abs=0)
    assert parse_si("1meg") == pytest.approx(1e6)
    assert np.isclose(parse_si("3k"), 3e3)
