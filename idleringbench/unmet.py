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
measured is typed here.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .request import REQUEST, Request, fault_key

PROVED = "proved.json"
CI_RECORD = "ci.json"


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
        raise NotMeasured(f"no built cells in {run}/cells: run `make test` first")
    proved = _json(run / PROVED)
    if proved is None:
        raise NotMeasured(f"no test record {run / PROVED}: run the whole suite (`make test`) first")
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


# ------------------------------------------------------------------------------ the list
def _cell_rows(req: Request, m: Measured) -> list[Row]:
    rows = []
    for c in req.cells:
        item = f"cell {c.name} ({c.what})"
        goal = f"<= {c.target_sites} sites, clean" if c.target_sites else "built and clean"
        if c.name not in m.library:
            rows.append(Row(item, "not built", goal, m.where.get("library", "")))
        elif c.name not in m.cells:
            rows.append(Row(item, "not built in this run", goal, f"{m.run}/cells"))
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
            if b is None or not b.ok:
                rows.append(Row(item, "not measured in this run", goal, f"{m.run}/cells"))
                continue
            ratio, where = b.sites / m.kit_sites[ref], b.where
        else:
            rec = m.compare or {}
            if cell not in rec or ref not in rec or not rec[cell].get(g.key) or \
                    not rec[ref].get(g.key):
                rows.append(Row(item, "not measured in this run", goal, m.where.get("compare", "")))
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


def unmet(m: Measured, req: Request = REQUEST) -> list[Row]:
    """Every row of the request that the run shows not met, in the request's order."""
    rows = _cell_rows(req, m)
    for cmd in req.commands:
        if cmd not in m.commands:
            rows.append(Row(f"command `{cmd}`", "not built", "present",
                            m.where.get("make" if cmd.startswith("make") else "cli", "")))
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
    rows = unmet(measure(run))
    print(format_list(rows, str(run)))
    return 0
