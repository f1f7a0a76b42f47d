"""The request as data (request.py) and the one unmet list (unmet.py): the list moves with what a
run measured, row by row; `release` refuses while it holds a row; nothing in the suite skips."""
import dataclasses
import json
import os
import shutil
import sys
import tarfile
from pathlib import Path

import pytest

from idleringbench import cells as library
from idleringbench.build import REPORT, ROOT
from idleringbench.characterise import compare
from idleringbench.check import faults
from idleringbench.cli import main
from idleringbench.release import release
from idleringbench.request import REQUEST, fault_key
from idleringbench.unmet import (CI_RECORD, PROVED, CellBuilt, Measured, NotMeasured, Proof,
                                 built_cells, measure, unmet)
from idleringbench.tools import run as run_tool

from conftest import CORNERS, TEST_BUILD, proof_record

REF = REQUEST.compare_ref
CELL = REQUEST.compare_cell


# ---------------------------------------------------------------- one source of truth
def test_the_library_reads_its_targets_from_the_request():
    for name in library.CELLS:
        assert library.get(name).target_sites == REQUEST.cell(name).target_sites
    assert compare.REF == REF
    assert compare.TARGET_ENERGY == next(g.limit for g in REQUEST.compare_goals
                                         if g.key == "energy")
    assert set(faults.NAMED) == {f.label for f in REQUEST.named_faults}
    assert CORNERS == REQUEST.ci_corners
    # every key a fault job proves is a request key; every named fault is proven by a job
    keys = {k for j in faults.campaign() for k in j.proves()}
    assert keys <= REQUEST.keys()
    assert {fault_key(f) for f in REQUEST.named_faults} <= keys


# ---------------------------------------------------------------- the list moves
MET = dataclasses.replace(REQUEST, cells=tuple(   # the request with a target for every cell
    dataclasses.replace(c, target_sites=c.target_sites or 20) for c in REQUEST.cells))


def all_met(req=MET) -> Measured:
    """A measurement that meets every row of `req`: each cell at its target, c2_1 at its area
    goal exactly and 0.7x in tp and energy, every key proven, every block clean."""
    lib = frozenset(c.name for c in req.cells)
    ref_sites = 8
    cells = {c.name: CellBuilt(c.target_sites, True, f"cells/{c.name}") for c in req.cells}
    area = next(g.limit for g in req.compare_goals if g.key == "sites")
    cells[req.compare_cell] = CellBuilt(round(area * ref_sites), True, "cells/c")
    return Measured(
        run="run", library=lib, cells=cells, kit_sites={req.compare_ref: ref_sites},
        compare={req.compare_ref: {"tp": 1e-10, "energy": 1e-14},
                 req.compare_cell: {"tp": 0.7e-10, "energy": 0.7e-14}},
        commands=frozenset(req.commands), proofs={k: Proof(("t",)) for k in req.keys()},
        views={v.key: lib for v in req.views}, corners={c: lib for c in req.ci_corners},
        blocks={b: {"magic_drc": 0, "klayout_drc": 0, "lvs_ok": True} for b in req.blocks},
        ci={"seconds": req.ci_minutes * 60, "cores": req.ci_cores})


def one_row(m, req=MET):
    rows = unmet(m, req)
    assert len(rows) == 1, [r.line() for r in rows]
    return rows[0]


def test_a_manifest_whose_rows_are_all_met_gives_an_empty_list():
    assert unmet(all_met(), MET) == []


def test_a_cell_one_site_over_its_target_adds_its_row():
    m = all_met()
    t = MET.cell("c2k_1").target_sites
    m.cells["c2k_1"] = CellBuilt(t + 1, True, "cells/c2k_1/report.json")
    r = one_row(m)
    assert r.item == "width of c2k_1" and r.measured == f"{t + 1} sites"
    assert r.goal.startswith(f"<= {t} sites") and r.where == "cells/c2k_1/report.json"


def test_a_cell_removed_adds_its_row():
    m = all_met()
    m.library = m.library - {"mutex2_2"}
    r = one_row(m)
    assert r.item.startswith("cell mutex2_2 ") and r.measured == "not built"
    # built in the library but not in this run, or built unclean: one row each
    m = all_met()
    del m.cells["tog_1"]
    assert one_row(m).measured == "not built in this run"
    m = all_met()
    m.cells["tog_1"] = dataclasses.replace(m.cells["tog_1"], ok=False)
    assert one_row(m).measured == "DRC or LVS not clean"


def test_a_cell_without_a_target_is_a_row():
    name = next(c.name for c in REQUEST.cells if c.target_sites is None)
    m = all_met()
    r = one_row(m, REQUEST)
    assert r.item.startswith(f"cell {name} ") and "no site target" in r.measured


def test_a_command_removed_adds_its_row():
    for cmd in ("idleringbench mutex-tau", "make corners"):
        m = all_met()
        m.commands = m.commands - {cmd}
        r = one_row(m)
        assert r.item == f"command `{cmd}`" and r.measured == "not built"


@pytest.mark.parametrize("goal", [g.key for g in REQUEST.compare_goals])
def test_a_compare_ratio_past_its_goal_adds_its_row(goal):
    g = next(x for x in MET.compare_goals if x.key == goal)
    m = all_met()
    if goal == "sites":     # the reference narrower, so the width alone stays on target
        m.kit_sites[REF] = m.cells[CELL].sites
        want = 1.0
    else:   # 1 % over the goal
        m.compare[CELL] = {**m.compare[CELL], goal: m.compare[REF][goal] * g.limit * 1.01}
        want = g.limit * 1.01
    r = one_row(m)
    assert r.item.startswith(f"{CELL} {g.what} against") and r.measured == f"{want:.3f}x"
    # at the goal exactly: met
    if goal != "sites":
        m.compare[CELL] = {**m.compare[CELL], goal: m.compare[REF][goal] * g.limit}
        assert unmet(m, MET) == []
    # not measured by the run: a row, never a pass
    m = all_met()
    m.compare = None
    if goal == "sites":
        del m.cells[CELL]
        assert any(r.measured == "not measured in this run" for r in unmet(m, MET))
    else:
        assert [r.measured for r in unmet(m, MET)] == ["not measured in this run"] * 2


def test_an_unproven_part_adds_its_row():
    m = all_met()
    del m.proofs["ring.tokens"]
    r = one_row(m)
    assert r.item == "ring period against tokens and bubbles" and "not built" in r.measured
    m = all_met()
    m.proofs["mutex.tau"] = Proof(("a",), ("tests/x.py::test_b",))
    assert "tests/x.py::test_b" in one_row(m).measured


def test_views_corners_blocks_and_ci_time_add_their_rows():
    m = all_met()
    m.views["view.verilog"] = m.views["view.verilog"] - {"c2_1"}
    assert one_row(m).measured == "lacks c2_1"
    m = all_met()
    m.corners["ss"] = frozenset()
    assert one_row(m).item == "corner ss in CI"
    m = all_met()
    del m.blocks["arbiter"]
    r = one_row(m)
    assert r.item == "block arbiter routed in CI" and r.measured == "not routed in this run"
    m = all_met()
    m.blocks["every"] = {"magic_drc": 0, "klayout_drc": 1, "lvs_ok": True}
    assert one_row(m).measured == "DRC 0/1, LVS match"
    m = all_met()
    m.ci = {"seconds": MET.ci_minutes * 60 + 1, "cores": MET.ci_cores}
    assert one_row(m).item == "CI wall time"
    m.ci = {"seconds": MET.ci_minutes * 60, "cores": MET.ci_cores + 1}   # not a 2-core run
    assert one_row(m).item == "CI wall time"
    m.ci = None
    assert one_row(m).measured.startswith("not measured")


def test_width_over_target_is_an_unmet_row(built):
    """The width gate on the cells this run built: a row for exactly each cell over its target,
    whatever its note says; seeded: c2_1 one site over its target adds its row."""
    m = all_met()
    m.cells = {**m.cells, **built_cells(TEST_BUILD, ROOT)}
    rows = {r.item for r in unmet(m, MET) if r.item.startswith("width of ")}
    over = {f"width of {n}" for n, b in m.cells.items() if b.sites > MET.cell(n).target_sites}
    assert rows == over
    t = MET.cell(CELL).target_sites
    m.cells[CELL] = dataclasses.replace(m.cells[CELL], sites=t + 1)
    rows2 = {r.item for r in unmet(m, MET) if r.item.startswith("width of ")}
    assert rows2 == rows | {f"width of {CELL}"}


# ---------------------------------------------------------------- measured from a run folder
def write_run(run: Path, m: Measured):
    """A run folder holding what `m` says, in the files the library writes."""
    for n, b in m.cells.items():
        d = run / "cells" / n
        d.mkdir(parents=True)
        (d / REPORT).write_text(json.dumps({"name": n, "sites": b.sites, "ok": b.ok}))
    (run / "compare").mkdir()
    (run / "compare" / compare.MEASURED).write_text(json.dumps(
        {"corner": "tt", "rows": [{"cell": c, **v} for c, v in m.compare.items()]}))
    for b, rec in m.blocks.items():
        (run / "blocks" / b).mkdir(parents=True)
        (run / "blocks" / b / "signoff.json").write_text(json.dumps(rec))
    (run / "lib").mkdir()
    for c, cells in m.corners.items():
        (run / "lib" / f"idleringbench__{c}.lib").write_text(
            "library (x) {\n" + "".join(f'  cell ("{n}") {{\n  }}\n' for n in sorted(cells))
            + "}\n")
    (run / PROVED).write_text(json.dumps(proof_record(
        {f"t::{k}": (k,) for k in m.proofs}, {f"t::{k}": "passed" for k in m.proofs})))
    (run / CI_RECORD).write_text(json.dumps(m.ci))


def test_measure_reads_what_the_run_wrote(tmp_path):
    """A run folder written from a measurement that meets the request: measure() reads it back,
    and the only rows are the request's cells the library does not define yet."""
    want = all_met(REQUEST)
    lib = frozenset(library.CELLS)
    want.cells = {n: b for n, b in want.cells.items() if n in lib}
    want.corners = {c: lib for c in REQUEST.ci_corners}
    run = tmp_path / "run"
    write_run(run, want)
    m = measure(run)
    assert m.cells.keys() == want.cells.keys()
    assert all(m.cells[n].sites == want.cells[n].sites for n in lib)
    assert m.compare[CELL]["tp"] == want.compare[CELL]["tp"]
    assert m.blocks == want.blocks and m.ci == want.ci and m.corners == want.corners
    assert set(m.proofs) == REQUEST.keys()
    assert REQUEST.commands and set(REQUEST.commands) <= m.commands
    rows = unmet(m)
    missing = [c.name for c in REQUEST.cells if c.name not in lib]
    assert [r.item.split()[1] for r in rows] == missing
    assert all(r.measured == "not built" for r in rows)
    # the CLI prints the same list, exit 0; a run with no cells or no test record is one line
    assert main(["unmet", "--run", str(run)]) == 0
    shutil.rmtree(run / "cells")
    with pytest.raises(NotMeasured, match="no built cells"):
        measure(run)
    write_run(tmp_path / "r2", want)
    (tmp_path / "r2" / PROVED).unlink()
    p = run_tool([sys.executable, "-m", "idleringbench.cli", "unmet", "--run",
                  str(tmp_path / "r2")], capture_output=True, text=True)
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1, p.stderr
    assert "no test record" in p.stderr


def test_proof_record_counts_a_test_that_did_not_pass_against_its_keys():
    rec = proof_record({"a": ("k1",), "b": ("k1", "k2"), "c": ("k2",)},
                       {"a": "passed", "b": "failed", "c": "skipped"})
    assert rec["keys"]["k1"] == {"passed": ["a"], "failed": ["b"]}
    assert rec["keys"]["k2"] == {"passed": [], "failed": ["b", "c"]}
    assert proof_record({"d": ("k3",)}, {})["keys"]["k3"]["failed"] == ["d"]   # not run


# ---------------------------------------------------------------- release
def test_release_refuses_while_the_list_holds_a_row(tmp_path, capsys):
    rows = unmet(all_met(REQUEST), REQUEST)
    assert rows
    assert release(rows, "run", tmp_path / "rel") == 1
    out = capsys.readouterr()
    assert "release refused" in out.err and rows[0].item in out.out
    assert not (tmp_path / "rel").exists()
    assert release([], "run", tmp_path / "rel") == 0
    (tar,) = (tmp_path / "rel").glob("idleringbench-*.tar.gz")
    names = tarfile.open(tar).getnames()
    for c in REQUEST.ci_corners:
        assert any(n.endswith(f"lib/idleringbench__{c}.lib") for n in names)
    assert any(n.endswith("lib/idleringbench.lef") for n in names)


def test_make_release_refuses_on_this_checkout():
    """The Makefile's release runs `idleringbench release`, which refuses while a row remains
    (today: the next release's latch controller, at least)."""
    text = (ROOT / "Makefile").read_text()
    assert "\nrelease: " in text and "idleringbench release" in text
    assert unmet(all_met(REQUEST), REQUEST)


# ---------------------------------------------------------------- every test runs
SEEDED = {   # a test that does not run to a pass, each way pytest offers
    "fixture": "import pytest\n\n@pytest.fixture\ndef f():\n    pytest.skip('no')\n\n"
               "def test_a(f):\n    pass\n",
    "mark": "import pytest\n\n@pytest.mark.skipif(True, reason='no')\ndef test_a():\n"
            "    pass\n",
    "expected failure": "import pytest\n\n@pytest.mark.xfail\ndef test_a():\n"
                        "    assert False\n",
    "expected failure that passes": "import pytest\n\n@pytest.mark.xfail\ndef test_a():\n"
                                    "    pass\n",
}


@pytest.mark.parametrize("how", sorted(SEEDED))
def test_a_test_that_does_not_run_fails_the_session(tmp_path, how):
    """The suite's conftest and pytest settings (pyproject.toml) fail a session in which any
    collected test did not run to a pass; the same file with a plain test passes."""
    shutil.copy(Path(__file__).parent / "conftest.py", tmp_path / "conftest.py")
    (tmp_path / "test_s.py").write_text(SEEDED[how])
    args = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-c",
            str(ROOT / "pyproject.toml"), "--rootdir", str(tmp_path), str(tmp_path)]
    env = {**os.environ, "IDLERINGBENCH_BUILD": str(tmp_path / "build")}   # not this run's record
    p = run_tool(args, capture_output=True, text=True, cwd=tmp_path, env=env)
    assert p.returncode == 1, p.stdout
    if how != "expected failure that passes":    # that one fails as a test (strict)
        assert "tests that did not run: not allowed" in p.stdout, p.stdout
    (tmp_path / "test_s.py").write_text("def test_a():\n    pass\n")
    p = run_tool(args, capture_output=True, text=True, cwd=tmp_path, env=env)
    assert p.returncode == 0, p.stdout
