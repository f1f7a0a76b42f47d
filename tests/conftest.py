"""Shared fixtures: every cell built and checked once per session, in parallel."""
from __future__ import annotations

import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from idleringbench import cells as library
from idleringbench.build import BUILD, build_cell, check_layout
from idleringbench.check import faults
from idleringbench.tech import site_size

TEST_BUILD = BUILD / "test"
CORNERS = ("tt", "ss")
NAMES = sorted(library.CELLS)


@pytest.fixture(scope="session")
def built():
    names = sorted(library.CELLS)
    out = TEST_BUILD / "cells"
    with ProcessPoolExecutor(max_workers=os.cpu_count()) as pool:
        reps = list(pool.map(build_cell, names, [out] * len(names)))
    return {r.name: r for r in reps}


def _fault_job(args):
    name, fname = args
    cell = library.get(name)
    mag = cell.create_layout()
    damaged, fault = faults.GENERIC[fname](cell, mag)
    folder = TEST_BUILD / "faults" / name / fname
    damaged.write(folder)
    return name, fname, fault, check_layout(name, folder, cell.sites * site_size()[0])


@pytest.fixture(scope="session")
def fault_results(built):
    jobs = [(n, f) for n in sorted(library.CELLS) for f in faults.GENERIC]
    with ProcessPoolExecutor(max_workers=os.cpu_count()) as pool:
        res = list(pool.map(_fault_job, jobs))
    return {(n, f): (fault, rep) for n, f, fault, rep in res}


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
