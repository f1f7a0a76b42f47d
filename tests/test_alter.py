"""Runs of a session change bench parameters by `alter`, not by re-reading the circuit (`reset`),
and give the waves a reset gives: spice.run_control, spice.alterables (docs/toolchain.md,
'ngspice: alter instead of reset')."""
import numpy as np
import pytest

from idleringbench.characterise import spice
from idleringbench.characterise.spice import (Bench, Bisect, Run, alterables, run_control,
                                              run_session)

# an RC bench whose input ramp (a PWL of parameter expressions, parked by `ta`) and load change
RC = Bench("rc", ["Vx x_i 0 PWL(0 0 '(1e-9)*ta' 0 '(1e-9+sl/0.8)*ta' 1.8)", "Rx x_i x_o 'rr'",
                  "Cx x_o 0 'ld'"], ["x_o"], 0)
START = {"sl": 1e-11, "ld": 1e-15, "ta": 1, "rr": 1e3}
RUNS = ([Run(3e-9, {"sl": s, "ld": l, "ta": 1}) for s in (1e-11, 2e-10) for l in (1e-15, 1e-12)]
        + [Run(3e-9, {"rr": 2e3}), Run(0, options={"gmin": 1e-15}), Run(2e-9, {"ta": 1e6})])


def control(folder):
    (cir,) = folder.glob("*/*.cir")
    return cir.read_text().split(".control\n", 1)[1].splitlines()


def test_alter_gives_the_waves_of_a_reset(tmp_path, monkeypatch):
    """The same runs with every parameter change by alter, and (patched: no element alterable)
    by alterparam + reset: the same time points (within 1e-21 s), the output within 1e-12 V,
    and each run's figure moved as its parameters say (a slower ramp, a larger load, a larger
    R: later)."""
    altered = run_session("tt", [RC], RUNS, tmp_path / "alter", params=START)
    ctl = control(tmp_path / "alter")
    assert "reset" not in ctl
    assert "alter @vx[pwl] = [ 0.0 0.0 1e-09 0.0 1.25e-09 1.8 ]" in ctl
    assert {"alter cx = 1e-12", "alter rx = 2000.0"} <= set(ctl)
    monkeypatch.setattr(spice, "alterables", lambda lines, params: ([], set(params)))
    reset = run_session("tt", [RC], RUNS, tmp_path / "reset", params=START)
    assert control(tmp_path / "reset").count("reset") == 5   # each run that changes a parameter
    for a, r in zip(altered, reset):
        # the same time points (numparam and Python round 1e-9+sl/0.8 a few ulps apart)
        assert np.allclose(a.get("time", 0), r.get("time", 0), rtol=0, atol=1e-21)
        assert np.max(np.abs(a["x_o"] - r["x_o"])) < 1e-12

    def t50(w):
        return float(np.interp(0.9, w["x_o"], w["time"]))
    t = [t50(w) for w in altered[:5]]
    assert t[0] < t[1] and t[0] < t[2] < t[3] and t[4] > t[3]
    assert altered[-1]["x_o"][-1] < 1e-6     # parked: the ramp falls after the run


def test_a_parameter_read_elsewhere_resets():
    """A parameter read by a line alter cannot set (a DC source, an .ic, a subcircuit's
    parameter) makes its runs reset; one read by PWL, C and R lines only does not."""
    lines = ["Vd d 0 DC 'vv'", ".ic v(n)='vv'", "Cx x 0 'ld'", "Xc a b c cell p='pp'"]
    params = {"vv": 1.0, "ld": 1e-15, "pp": 2.0}
    elements, elsewhere = alterables(lines, params)
    assert [e.name for e in elements] == ["Cx"] and elsewhere == {"vv", "pp"}
    for p, v in (("vv", 1.2), ("pp", 3.0)):
        ctl = run_control(lines, params, [Run(1e-9, {p: v})], "w", "w", "e")
        assert ctl[:2] == [f"alterparam {p} = {v}", "reset"]
    ctl = run_control(lines, params, [Run(1e-9, {"ld": 2e-15})], "w", "w", "e")
    assert "reset" not in ctl and "alter cx = 2e-15" in ctl


def test_an_unchanged_parameter_alters_nothing():
    lines = RC.lines
    ctl = run_control(lines, START, [Run(1e-9, dict(START))], "w", "w", "e")
    assert not [c for c in ctl if c.startswith(("alter ", "reset"))]


def test_after_a_bisection_its_parameter_is_the_sessions():
    """A Bisect leaves its parameter at a value only ngspice knows: a later run that must set
    an element reading it resets (the circuit re-read with every alterparam so far); one that
    touches no such element alters."""
    lines = ["Vx x 0 PWL(0 0 '1e-9+dt' 0 '1.1e-9+dt+sl' 1.8)", "Cx x 0 'ld'"]
    params = {"dt": 0.0, "sl": 1e-11, "ld": 1e-15}
    b = Bisect(2e-9, "dt", -1e-12, 1e-12, 3, "x", "x", 0.9)
    ctl = run_control(lines, params, [b, Run(2e-9, {"sl": 2e-11})], "w", "w", "e")
    assert ctl[ctl.index("alterparam sl = 2e-11") + 1] == "reset"
    ctl = run_control(lines, params, [b, Run(2e-9, {"ld": 2e-15})], "w", "w", "e")
    tail = ctl[ctl.index("alterparam ld = 2e-15"):]
    assert "reset" not in tail and "alter cx = 2e-15" in tail


def test_an_option_ngspice_default_is_not_known_for_resets():
    """An option without a known default of ngspice's (DEFAULT_OPTIONS) is put back by a reset."""
    assert "reltol" not in spice.DEFAULT_OPTIONS
    ctl = run_control([], {}, [Run(0, options={"reltol": 1e-4}), Run(0)], "w", "w", "e")
    assert ctl == ["option reltol=0.0001", "op", "w", "e", "reset", "op", "w", "e"]


@pytest.mark.parametrize("expr", ["__import__('os')", "sl**2", "max(sl, 1)", "sl if 1 else 2",
                                  "unknown*2"])
def test_only_bench_expressions_are_evaluated(expr):
    with pytest.raises(ValueError):
        spice._evaluate(expr, {"sl": 1.0})
