"""Pad buffer (measured gamma, taper), mutex tau and filter check, c2d_1 hold, c2k_1 overwrite:
small sizes at tt and ss, each check shown to catch a seeded fault."""
import math
import sys

import numpy as np
import pytest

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
def test_optimum_f_solves_the_lecture_equation():
    """gamma = 1 gives the lecture's f = 3.6 (3.59); a solver of another equation would not."""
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


@pytest.mark.proves("padbuffer")
def test_gamma_measured(pad):
    """t_p is linear in fanout (every point within 2 % of the fit) and gamma, C_g are physical."""
    fs = padbuffer.FANOUTS
    for f in fs:
        fit = pad.tp0 * (1 + f / pad.gamma)
        assert pad.fanout_tp[f] == pytest.approx(fit, rel=0.02), f
    assert 0.5 < pad.gamma < 4.0
    assert 0.5e-15 < pad.cg < 5e-15
    assert pad.f_opt == pytest.approx(padbuffer.optimum_f(pad.gamma))


@pytest.mark.proves("padbuffer")
def test_optimum_taper_is_near_the_fastest(pad):
    """The taper picked by the measured gamma is within 3 % of the fastest simulated one, while the
    seeded bad taper (N = 2 into 1 pF) is over 30 % slower: the comparison can fail."""
    n_opt = pad.choice["optimum"][1]
    assert n_opt != 2
    best = min(d for _, d in pad.tapers.values())
    assert pad.tapers[n_opt][1] <= 1.03 * best
    assert pad.tapers[2][1] > 1.3 * pad.tapers[n_opt][1]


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
    """Seeded fault: filter removed and cross-coupling cut; both grants follow the requests."""
    res = mutex_tau.mutex_tau(corner_name, cells=("mutex2_1",), dts=[0.0],
                              fault=mutex_tau.no_arbitration, build=TEST_BUILD, **quiet)
    w = res["mutex2_1"].worst_overlap
    assert w.overlap_t > 1e-9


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
def test_hold_check_catches_an_open_keeper(cells, corner_name):
    """Seeded fault: the keeper devices' x port left open; x floats and at least one state is
    reported lost."""
    pts = margins.hold(corner_name, build=TEST_BUILD, fault=margins.keeper_open, **quiet)
    assert any(not p.held for p in pts)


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
    P = margins.HoldPoint
    hc = {"tt": [P("s", True, 0, 0, 0, 1e-9, None)], "ss": [P("s", True, 0, 0, 0, -2e-9, None)]}
    assert margins.worst_leakage_corner(hc) == "ss"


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
    assert parse_si("10p") == pytest.approx(10e-12)
    assert parse_si("10pF") == pytest.approx(10e-12)
    assert parse_si("2.5e-12") == pytest.approx(2.5e-12)
    assert parse_si("1meg") == pytest.approx(1e6)
    assert np.isclose(parse_si("3k"), 3e3)
