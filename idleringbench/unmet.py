"""The one list of what the request (request.py) still lacks, measured from a run.

measure() reads what a run left in its folder (the tests' run, build/test, by default):
- each built cell's report.json (sites, DRC, LVS), written by build.build_cell;
- the compare bench's measured.json (c2_1 and the reference, one bench), by compare.compare;
- each routed block's signoff.json, by flow.block.run_block;
- the Liberty file of each corner characterised in the run (lib/idleringbench__<corner>.lib);
- proved.json: which tests passed, with the request keys they carry (`@pytest.mark.proves`),
  written by tests/conftest.py at the end of a whole-suite run;
- ci.json: `.ci/run`'s wall time and core count;
and, from the checkout itself, the library's cells, the CLI's commands, the Makefile's targets and
the committed views.  unmet() sets that beside the request: a row for every figure not met and
every part not built, each with its measured value, its goal and where it was measured.  Nothing
measured is typed here but TEST_TIME, the README's time of a whole run, told to a user who has
not run one.

Without a whole test run, committed() reads what the committed files alone show (each cell's
width in reports/widths.md, c2_1 beside the reference in reports/compare.md, the committed views,
the commands) and main_unmet prints those rows, marked as such, after one line saying what the
rest needs; the proofs, the run's corners, the blocks and the CI time need the run.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .request import REQUEST, Request, fault_key

PROVED = "proved.json"
CI_RECORD = "ci.json"
# what a whole test run takes (README.md, 'Set-up'; tests/test_first_hour.py holds
# the two equal)
TEST_TIME = "about 44 minutes on 2 cores"
WIDTHS = "reports/widths.md"     # committed: each cell's sites and whether it is clean
COMPARE = "reports/compare.md"   # committed: c2_1 and the others beside the reference


class NotMeasured(FileNotFoundError):
    """What unmet needs from the run has not been built (a one-line error at the CLI)."""


@dataclass(frozen=True)
class Row:
    item: str
    measured: str
    goal: str
    where: str

    def line(self) -> str:
        return f"{self.item}: {self.measured} (goal: {self.goal}) [{self.where}]"


@dataclass(frozen=True)
class CellBuilt:
    sites: int
    ok: bool
    where: str


@dataclass(frozen=True)
class Proof:
    passed: tuple[str, ...] = ()
    failed: tuple[str, ...] = ()       # failed, errored or not run


@dataclass
class Measured:
    run: str
    library: frozenset[str]                        # cells the library defines
    cells: dict[str, CellBuilt]                    # built in the run
    kit_sites: dict[str, int]                      # the compare reference's width, from the kit
    compare: dict[str, dict] | None                # cell -> compare row (tp, energy, ...)
    commands: frozenset[str]                       # "idleringbench <sub>", "make <target>"
    proofs: dict[str, Proof]                       # request key -> tests that carry it
    views: dict[str, frozenset[str]]               # view key -> cells the committed view holds
    corners: dict[str, frozenset[str]]             # corner -> cells in the run's Liberty
    blocks: dict[str, dict]                        # block -> its signoff record
    ci: dict | None = None                         # {"seconds": s, "cores": n}
    where: dict[str, str] = field(default_factory=dict)   # what -> file it was read from
    source: str = "this run"                       # what the figures come from, in the rows


# ------------------------------------------------------------------------------ measuring
def _rel(p: Path, root: Path) -> str:
    try:
        return str(p.resolve().relative_to(root.resolve()))
    except ValueError:
        return str(p)


def _json(p: Path):
    return json.loads(p.read_text()) if p.exists() else None


def cli_commands() -> frozenset[str]:
    from .cli import parser
    sub = next(a for a in parser()._actions if a.dest == "cmd")
    return frozenset(f"idleringbench {c}" for c in sub.choices)


def make_targets(makefile: Path) -> frozenset[str]:
    text = makefile.read_text() if makefile.exists() else ""
    return frozenset(f"make {t}" for t in re.findall(r"^([A-Za-z][\w-]*)\s*:(?!=)", text, re.M))


def liberty_cells(path: Path) -> frozenset[str]:
    text = path.read_text() if path.exists() else ""
    return frozenset(re.findall(r"^\s*cell\s*\(\s*\"?([\w]+)\"?\s*\)", text, re.M))


def view_cells(root: Path) -> tuple[dict[str, frozenset[str]], dict[str, str]]:
    """The cells each committed view holds (lib/, reports/datasheets/)."""
    lib = root / "lib"
    lef = (lib / "idleringbench.lef")
    v = lib / "idleringbench.v"
    libs = [lib / f"idleringbench__{c}.lib" for c in REQUEST.ci_corners]
    per_lib = [liberty_cells(p) for p in libs]
    views = {
        "view.lef": frozenset(re.findall(r"^MACRO (\w+)", lef.read_text(), re.M)
                              if lef.exists() else ()),
        "view.liberty": frozenset.intersection(*per_lib) if per_lib else frozenset(),
        "view.verilog": frozenset(re.findall(r"^module (\w+)", v.read_text(), re.M)
                                  if v.exists() else ()),
        "view.datasheets": frozenset(p.stem for p in (root / "reports" / "datasheets").glob("*.md")),
    }
    where = {"view.lef": _rel(lef, root), "view.liberty": ", ".join(_rel(p, root) for p in libs),
             "view.verilog": _rel(v, root), "view.datasheets": "reports/datasheets/"}
    return views, where


def built_cells(run: Path, root: Path) -> dict[str, CellBuilt]:
    """Each cell the run built, from its report.json (build.build_cell); the hidden folders of
    runs that did not end (rundir.py) are no build."""
    from .build import REPORT
    out = {}
    for p in sorted((run / "cells").glob(f"*/{REPORT}")):
        if p.parent.name.startswith("."):
            continue
        r = json.loads(p.read_text())
        out[r["name"]] = CellBuilt(r["sites"], r["ok"], _rel(p, root))
    return out


def measure(run: Path, root: Path | None = None) -> Measured:
    """Everything unmet() needs, from the run folder and the checkout; NotMeasured when the run
    has built no cells or holds no record of a whole test run."""
    from . import cells as library
    from .build import ROOT, kit_sites
    from .characterise.compare import MEASURED
    root = root or ROOT
    run = Path(run)
    cells = built_cells(run, root)
    if not cells:
        raise NotMeasured(f"no built cells in {run}/cells: run `make test` first ({TEST_TIME})")
    proved = _json(run / PROVED)
    if proved is None:
        raise NotMeasured(f"no test record {run / PROVED}: run the whole suite (`make test`, "
                          f"{TEST_TIME}) first")
    cmp_path = run / "compare" / MEASURED
    cmp = _json(cmp_path)
    proofs = {k: Proof(tuple(v["passed"]), tuple(v["failed"])) for k, v in proved["keys"].items()}
    views, where = view_cells(root)
    corners = {c: liberty_cells(run / "lib" / f"idleringbench__{c}.lib") for c in REQUEST.ci_corners}
    blocks = {}
    for b in REQUEST.blocks:
        rec = _json(run / "blocks" / b / "signoff.json")
        if rec is not None:
            blocks[b] = rec
    where.update({"compare": _rel(cmp_path, root), "proved": _rel(run / PROVED, root),
                  "lib": _rel(run / "lib", root), "blocks": _rel(run / "blocks", root),
                  "ci": _rel(run / CI_RECORD, root), "cli": "idleringbench/cli.py",
                  "make": "Makefile", "library": "idleringbench/cells/"})
    return Measured(
        run=_rel(run, root), library=frozenset(library.CELLS), cells=cells,
        kit_sites={REQUEST.compare_ref: kit_sites(REQUEST.compare_ref)},
        compare=None if cmp is None else {r["cell"]: r for r in cmp["rows"]},
        commands=cli_commands() | make_targets(root / "Makefile"), proofs=proofs, views=views,
        corners=corners, blocks=blocks, ci=_json(run / CI_RECORD), where=where)


def _md_table(path: Path, first: str) -> list[dict[str, str]]:
    """The rows of the Markdown table in `path` whose header starts with `first`, by column."""
    head, rows = None, []
    for line in (path.read_text().splitlines() if path.exists() else ()):
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if not line.startswith("|"):
            if head:
                break
        elif head is None:
            head = cells if cells[0] == first else None
        elif not set(cells[0]) <= set("-:"):
            rows.append(dict(zip(head, cells)))
    return rows


def committed(root: Path | None = None, req: Request = REQUEST) -> Measured:
    """What the committed files alone show, for a user with no test run: each cell's sites and
    cleanliness as reports/widths.md gives them, c2_1 and the reference as reports/compare.md
    gives them, the committed views, the commands. No proof, corner, block or CI record: those
    a run measures."""
    from . import cells as library
    from .build import ROOT
    root = root or ROOT
    cells = {r["cell"]: CellBuilt(int(r["sites"]), r["clean"] == "yes", WIDTHS)
             for r in _md_table(root / WIDTHS, "cell")}
    cmp = {r["cell"]: {"sites": int(r["sites"]), "tp": float(r["tp ps"]),
                       "energy": float(r["energy fJ"])}
           for r in _md_table(root / COMPARE, "cell")}
    views, where = view_cells(root)
    where.update({"compare": COMPARE, "cells": WIDTHS, "cli": "idleringbench/cli.py",
                  "make": "Makefile", "library": "idleringbench/cells/"})
    ref = cmp.get(req.compare_ref)
    return Measured(
        run="the committed files", library=frozenset(library.CELLS), cells=cells,
        kit_sites={req.compare_ref: ref["sites"]} if ref else {}, compare=cmp or None,
        commands=cli_commands() | make_targets(root / "Makefile"), proofs={}, views=views,
        corners={}, blocks={}, where=where, source="the committed reports")


# ------------------------------------------------------------------------------ the list
def _cell_rows(req: Request, m: Measured) -> list[Row]:
    rows = []
    for c in req.cells:
        item = f"cell {c.name} ({c.what})"
        goal = f"<= {c.target_sites} sites, clean" if c.target_sites else "built and clean"
        if c.name not in m.library:
            rows.append(Row(item, "not built", goal, m.where.get("library", "")))
        elif c.name not in m.cells:
            rows.append(Row(item, f"not built in {m.source}", goal,
                            m.where.get("cells", f"{m.run}/cells")))
        elif not m.cells[c.name].ok:
            rows.append(Row(item, "DRC or LVS not clean", goal, m.cells[c.name].where))
        elif c.target_sites is None:
            rows.append(Row(item, f"{m.cells[c.name].sites} sites, no site target set", goal,
                            "idleringbench/request.py"))
        elif m.cells[c.name].sites > c.target_sites:
            rows.append(Row(f"width of {c.name}", f"{m.cells[c.name].sites} sites", goal,
                            m.cells[c.name].where))
    return rows


def _compare_rows(req: Request, m: Measured) -> list[Row]:
    rows, cell, ref = [], req.compare_cell, req.compare_ref
    for g in req.compare_goals:
        item = f"{cell} {g.what} against {ref.removeprefix('sky130_fd_sc_hd__')} with feedback"
        goal = f"<= {g.limit}x"
        if g.key == "sites":
            b = m.cells.get(cell)
            if b is None or not b.ok or req.compare_ref not in m.kit_sites:
                rows.append(Row(item, f"not measured in {m.source}", goal,
                                m.where.get("cells", f"{m.run}/cells")))
                continue
            ratio, where = b.sites / m.kit_sites[ref], b.where
        else:
            rec = m.compare or {}
            if cell not in rec or ref not in rec or not rec[cell].get(g.key) or \
                    not rec[ref].get(g.key):
                rows.append(Row(item, f"not measured in {m.source}", goal,
                                m.where.get("compare", "")))
                continue
            ratio, where = rec[cell][g.key] / rec[ref][g.key], m.where.get("compare", "")
        if ratio > g.limit:
            rows.append(Row(item, f"{ratio:.3f}x", goal, where))
    return rows


def _proof_rows(req: Request, m: Measured) -> list[Row]:
    rows = []
    for p in req.proven():
        pr = m.proofs.get(p.key)
        if pr is None or not (pr.passed or pr.failed):
            rows.append(Row(p.what, "not built (no test proves it)", "proven by a test in CI",
                            m.where.get("proved", "")))
        elif pr.failed:
            rows.append(Row(p.what, f"{len(pr.failed)} test(s) failed or not run: "
                            + ", ".join(pr.failed[:3]), "every test that proves it passes",
                            m.where.get("proved", "")))
    return rows


def _view_rows(req: Request, m: Measured) -> list[Row]:
    rows = []
    for v in req.views:
        missing = sorted(m.library - m.views.get(v.key, frozenset()))
        if missing:
            rows.append(Row(f"{v.what}: every cell", "lacks " + ", ".join(missing),
                            "every library cell", m.where.get(v.key, "")))
    return rows


def _command_rows(req: Request, m: Measured) -> list[Row]:
    return [Row(f"command `{cmd}`", "not built", "present",
                m.where.get("make" if cmd.startswith("make") else "cli", ""))
            for cmd in req.commands if cmd not in m.commands]


def unmet_committed(m: Measured, req: Request = REQUEST) -> list[Row]:
    """The rows the committed files alone can show (committed()), in the request's order."""
    return _cell_rows(req, m) + _command_rows(req, m) + _view_rows(req, m) + _compare_rows(req, m)


def unmet(m: Measured, req: Request = REQUEST) -> list[Row]:
    """Every row of the request that the run shows not met, in the request's order."""
    rows = _cell_rows(req, m)
    rows += _command_rows(req, m)
    rows += _proof_rows(req, m)
    rows += _view_rows(req, m)
    for c in req.ci_corners:
        missing = sorted(m.library - m.corners.get(c, frozenset()))
        if missing:
            rows.append(Row(f"corner {c} in CI", "no Liberty for " + ", ".join(missing),
                            "every cell characterised", m.where.get("lib", "")))
    rows += _compare_rows(req, m)
    for b in req.blocks:
        rec = m.blocks.get(b)
        item, goal = f"block {b} routed in CI", "merged-GDS DRC 0 (Magic, KLayout), LVS match"
        where = f"{m.where.get('blocks', '')}/{b}"
        if rec is None:
            rows.append(Row(item, "not routed in this run", goal, where))
        elif not (rec["magic_drc"] == 0 and rec["klayout_drc"] == 0 and rec["lvs_ok"]):
            rows.append(Row(item, f"DRC {rec['magic_drc']}/{rec['klayout_drc']}, LVS "
                            f"{'match' if rec['lvs_ok'] else 'fail'}", goal, where))
    goal = f"<= {req.ci_minutes} min on {req.ci_cores} cores"
    if m.ci is None:
        rows.append(Row("CI wall time", "not measured in this run (.ci/run measures it)", goal,
                        m.where.get("ci", "")))
    elif m.ci["seconds"] > req.ci_minutes * 60 or m.ci["cores"] > req.ci_cores:
        rows.append(Row("CI wall time", f"{m.ci['seconds'] / 60:.1f} min on {m.ci['cores']} "
                        "cores", goal, m.where.get("ci", "")))
    return rows


def format_list(rows: list[Row], run: str) -> str:
    head = f"unmet: {len(rows)} row(s), measured in {run}"
    return "\n".join([head] + [f"  - {r.line()}" for r in rows])


def main_unmet(run: Path) -> int:
    """The list from a whole test run (exit 0). Without one: a line on stderr saying what it
    needs, then the rows the committed files show, headed as such; exit 2 (not measured)."""
    import sys
    try:
        m = measure(run)
    except NotMeasured as e:
        print(f"idleringbench: {e}; below, only what the committed files show", file=sys.stderr,
              flush=True)
        rows = unmet_committed(committed())
        print(f"unmet, from the committed files only, not measured by a test run: {len(rows)} "
              f"row(s) (widths, compare, views, commands); the proofs, corners, blocks and CI "
              f"time need `make test`")
        print("\n".join(f"  - {r.line()}" for r in rows))
        return 2
    print(format_list(unmet(m), str(run)))
    return 0
