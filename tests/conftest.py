"""Shared fixtures: every cell built and checked once per session, in parallel."""
from __future__ import annotations

import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from idleringbench import cells as library
from idleringbench.build import BUILD, build_cell
from idleringbench.check import faults

TEST_BUILD = BUILD / "test"


@pytest.fixture(scope="session")
def built():
    names = sorted(library.CELLS)
    out = TEST_BUILD / "cells"
    with ProcessPoolExecutor(max_workers=os.cpu_count()) as pool:
        reps = list(pool.map(build_cell, names, [out] * len(names)))
    return {r.name: r for r in reps}


@pytest.fixture(scope="session")
def fault_results(built):
    """The whole campaign (every fault on every cell where it applies), checked in parallel."""
    jobs = faults.campaign()
    res = faults.run_campaign(jobs, TEST_BUILD / "faults")
    return {o.job: o for o in res}
