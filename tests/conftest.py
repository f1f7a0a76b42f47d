"""Shared fixtures: every cell built and checked once per session, in parallel."""
from __future__ import annotations

import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from idleringbench import cells as library
from idleringbench.build import BUILD, build_cell
from idleringbench.check import faults
from idleringbench.parallel import cores

TEST_BUILD = BUILD / "test"
CORNERS = ("tt", "ss")
NAMES = sorted(library.CELLS)


@pytest.fixture(scope="session")
def built():
    names = sorted(library.CELLS)
    out = TEST_BUILD / "cells"
    with ProcessPoolExecutor(max_workers=cores()) as pool:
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
    """{corner: ({cell: CellResult}, Liberty path)} for tt and ss, a process per corner."""
    with ProcessPoolExecutor(max_workers=2) as pool:
        res = dict(zip(CORNERS, pool.map(_corner_job, CORNERS)))
    return res


def _corner_job(c):
    from idleringbench.characterise.run import characterise
    from idleringbench.library import sites_from_build
    from idleringbench.views.liberty import write_liberty
    cells = [library.get(n) for n in NAMES]
    for cell in cells:
        cell.sites = sites_from_build(cell, TEST_BUILD)
    res = characterise(cells, c, TEST_BUILD)
    path = write_liberty(cells, res, c, TEST_BUILD / "lib" / f"idleringbench__{c}.lib")
    return res, path


# ---------------------------------------------------------------- stage times for .ci/run
_STAGE_TIMES: dict[str, float] = {}


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    import time
    t0 = time.time()
    yield
    stage = item.nodeid.split("::")[0]
    _STAGE_TIMES[stage] = _STAGE_TIMES.get(stage, 0.0) + time.time() - t0


def pytest_terminal_summary(terminalreporter):
    """Wall time per test file (a session fixture counts where it is first built)."""
    if not _STAGE_TIMES:
        return
    terminalreporter.write_sep("=", "time per stage (test file)")
    for stage, t in _STAGE_TIMES.items():
        terminalreporter.write_line(f"{stage:45s} {t:7.0f} s")
    terminalreporter.write_line(f"{'total':45s} {sum(_STAGE_TIMES.values()):7.0f} s")
