"""Shared fixtures: every cell built and checked once per session, in parallel.  Also the
suite's record for the unmet list: which tests passed, by the request key (request.py) each
carries in `@pytest.mark.proves(key)`, and the guard that every collected test runs."""
from __future__ import annotations

import json
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from idleringbench import cells as library
from idleringbench.build import TEST_RUN, build_cell
from idleringbench.check import faults
from idleringbench.parallel import workers
from idleringbench.request import REQUEST
from idleringbench.unmet import PROVED

TEST_BUILD = TEST_RUN
CORNERS = REQUEST.ci_corners   # characterised in CI (request.py); the rest by `make corners`
NAMES = sorted(library.CELLS)
# The cases, a folder of <case>/case.json: $IDLERINGBENCH_CASES where it is set (.ci/run sets it to
# the platform's case folder beside the project when there is one), else the copies committed here
CASES = Path(os.environ.get("IDLERINGBENCH_CASES") or Path(__file__).parent / "cases" / "shared")


@pytest.fixture(scope="session")
def built():
    names = sorted(library.CELLS)
    out = TEST_BUILD / "cells"
    with ProcessPoolExecutor(max_workers=workers(len(names))) as pool:
        reps = list(pool.map(build_cell, names, [out] * len(names)))
    return {r.name: r for r in reps}


@pytest.fixture(scope="session")
def fault_results(built):
    """The whole campaign (every fault on every cell where it applies), checked in parallel."""
    jobs = faults.campaign()
    res = faults.run_campaign(jobs, TEST_BUILD / "faults")
    return {o.job: o for o in res}


@pytest.fixture(scope="session")
def characterised(built):
    """{corner: ({cell: CellResult}, Liberty path)} for tt and ss, a process per (corner, cell)."""
    from idleringbench.library import characterise_cells
    from idleringbench.views.liberty import write_liberty
    out = {}
    for c, (cells, res) in characterise_cells(NAMES, CORNERS, TEST_BUILD).items():
        out[c] = res, write_liberty(cells, res, c, TEST_BUILD / "lib" / f"idleringbench__{c}.lib")
    return out


# ---------------------------------------------------------------- stage times for .ci/run
_STAGE_TIMES: dict[str, float] = {}


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    import time
    t0 = time.time()
    yield
    stage = item.nodeid.split("::")[0]
    _STAGE_TIMES[stage] = _STAGE_TIMES.get(stage, 0.0) + time.time() - t0


def pytest_terminal_summary(terminalreporter, config):
    """Wall time per test file (a session fixture counts where it is first built); the tests
    that did not run, which fail the session."""
    not_run = getattr(config, "_not_run", [])
    if not_run:
        terminalreporter.write_sep("=", "tests that did not run: not allowed (every collected "
                                   "test must run)")
        for n in not_run:
            terminalreporter.write_line(n)
    if not _STAGE_TIMES:
        return
    terminalreporter.write_sep("=", "time per stage (test file)")
    for stage, t in _STAGE_TIMES.items():
        terminalreporter.write_line(f"{stage:45s} {t:7.0f} s")
    terminalreporter.write_line(f"{'total':45s} {sum(_STAGE_TIMES.values()):7.0f} s")


# ---------------------------------------------------------------- the request keys tests prove
_KEYS: dict[str, tuple[str, ...]] = {}      # nodeid -> request keys its proves marks carry
_OUTCOME: dict[str, str] = {}               # nodeid -> passed / failed / not run
_TESTS = Path(__file__).resolve().parent


def pytest_configure(config):
    config.addinivalue_line("markers", "proves(*keys): the parts of the request (request.py) "
                            "this test proves; `idleringbench unmet` lists those no passing test "
                            "proves")


def pytest_collection_modifyitems(session, config, items):
    known = REQUEST.keys()
    for item in items:
        keys = tuple(k for m in item.iter_markers("proves") for k in m.args)
        bad = [k for k in keys if k not in known]
        if bad:
            raise pytest.UsageError(f"{item.nodeid}: proves unknown request key(s) {bad}")
        _KEYS[item.nodeid] = keys


def pytest_runtest_logreport(report):
    """A test passed when its call passed and no phase failed; a report of any phase that says
    the test did not run (whatever the reason) is recorded as such and fails the session, below.
    An expected failure that passes is a failure (pyproject's strict setting)."""
    prev = _OUTCOME.get(report.nodeid)
    if report.failed:
        _OUTCOME[report.nodeid] = "failed"
    elif report.outcome != "passed" and prev != "failed":
        _OUTCOME[report.nodeid] = "not run"
    elif report.when == "call" and prev is None:
        _OUTCOME[report.nodeid] = "passed"


def whole_suite(config) -> bool:
    """Only a run of every test speaks for the suite: no paths, -k, -m, --deselect, --lf or
    --collect-only."""
    o = config.option
    paths = {Path(a.split("::")[0]).resolve() for a in config.args}
    return (paths <= {_TESTS} and not o.keyword and not o.markexpr and not o.collectonly
            and not getattr(o, "deselect", None) and not getattr(o, "lf", False))


def proof_record(keys: dict[str, tuple[str, ...]], outcome: dict[str, str]) -> dict:
    """{key: {passed: [...], failed: [...]}}; a test that did not pass (failed or not run)
    counts against every key it carries."""
    out = {}
    for nodeid, ks in keys.items():
        for k in ks:
            e = out.setdefault(k, {"passed": [], "failed": []})
            e["passed" if outcome.get(nodeid) == "passed" else "failed"].append(nodeid)
    return {"keys": out, "tests": len(keys),
            "passed": sum(v == "passed" for v in outcome.values())}


def pytest_sessionfinish(session, exitstatus):
    not_run = [n for n, v in _OUTCOME.items() if v == "not run"]
    if not_run:    # every collected test runs: a figure not met goes on the unmet list instead
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
        session.config._not_run = not_run
    if _KEYS and whole_suite(session.config) and not hasattr(session.config, "workerinput"):
        from idleringbench.structures.report import write_atomic
        write_atomic(TEST_BUILD / PROVED, json.dumps(proof_record(_KEYS, _OUTCOME), indent=1,
                                                     sort_keys=True) + "\n")
