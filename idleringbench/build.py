"""Build and check cells: .mag from the description, Magic DRC/extraction, KLayout DRC, netgen LVS."""
from __future__ import annotations

import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cells as library
from .check.klayout_drc import run_klayout_drc
from .check.lvs import run_lvs
from .check.magic import check_cell
from .parallel import workers
from .request import REQUEST
from .rundir import run_folder
from .tech import HD, site_size, to_um

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("IDLERINGBENCH_BUILD", ROOT / "build"))
TEST_RUN = BUILD / "test"     # the run folder of `make test` (what .ci/run's unmet list reads)


REPORT = "report.json"    # in each built cell's folder: what its build measured


@dataclass
class CellReport:
    name: str
    sites: int = 0
    magic_drc: int = -1
    klayout_drc: int = -1
    lvs_ok: bool = False
    seconds: float = 0.0
    reasons: list[str] = field(default_factory=list)
    folder: Path | None = None

    @property
    def ok(self) -> bool:
        return self.magic_drc == 0 and self.klayout_drc == 0 and self.lvs_ok and not self.reasons

    def record(self) -> dict:
        """What the build measured, as the cell folder's report.json (read by unmet.py)."""
        return {"name": self.name, "sites": self.sites, "magic_drc": self.magic_drc,
                "klayout_drc": self.klayout_drc, "lvs_ok": self.lvs_ok, "ok": self.ok}

    def line(self) -> str:
        verdict = "ok" if self.ok else "FAIL"
        s = (f"{self.name:10s} {self.sites:3d} sites  DRC magic {self.magic_drc:3d} klayout "
             f"{self.klayout_drc:3d}  LVS {'match' if self.lvs_ok else 'FAIL '}  {self.seconds:5.1f} s  {verdict}")
        if self.reasons:
            s += "\n    " + "\n    ".join(self.reasons)
        return s


def check_layout(name: str, folder: Path, width: int, schematic: Path | None = None,
                 klayout: bool = True) -> CellReport:
    """Run the three checks on the .mag already in `folder` (also used on damaged copies).
    klayout=False skips the KLayout deck (-1 in the report): the fault campaign's LVS faults
    need only Magic's extraction, and the deck is most of a check's CPU time."""
    rep = CellReport(name, sites=width // site_size()[0], folder=folder)
    mres = check_cell(name, width, folder)
    rep.magic_drc = mres.drc_count
    rep.reasons += [f"magic: {e}" for e in mres.drc_errors[:5]]
    if klayout:
        kres = run_klayout_drc(mres.gds, f"{name}__taps", folder)
        rep.klayout_drc = kres.count
        rep.reasons += [f"klayout: {k} x{v}" for k, v in kres.categories.items()]
    lres = run_lvs(name, mres.lvs_spice, folder, schematic)
    rep.lvs_ok = lres.ok
    rep.reasons += [f"lvs: {r}" for r in lres.reasons[:5]]
    return rep


def build_cell(name: str, out: Path | None = None) -> CellReport:
    """Write the cell's .mag and check it, in a run folder of its own (rundir.py): the cell's
    folder is replaced whole when the build ends, and a build that breaks (a tool or the
    generator raising) leaves the last one as it was."""
    t0 = time.time()
    cell = library.get(name)
    final = (out or BUILD / "cells") / name
    try:
        with run_folder(final) as tmp:
            mag = cell.create_layout()
            mag.write(tmp)
            rep = check_layout(name, tmp, cell.sites * site_size()[0])
            (tmp / REPORT).write_text(json.dumps(rep.record(), indent=1) + "\n")
    except Exception as e:  # a tool or generator failure is a failed cell, with its reason
        rep = CellReport(name, reasons=[f"{type(e).__name__}: {e}"])
        rep.seconds = time.time() - t0
        return rep
    rep.folder = final
    rep.seconds = time.time() - t0
    return rep


def build_cells(names: list[str], jobs: int | None = None, progress=print) -> list[CellReport]:
    for n in names:
        library.get(n)  # unknown names fail before any work starts
    reports = []
    with ProcessPoolExecutor(max_workers=workers(len(names), jobs)) as pool:
        for rep in pool.map(build_cell, names):
            progress(rep.line())
            reports.append(rep)
    return reports


def kit_sites(cell: str) -> int:
    """A kit cell's width in sites, from the kit's LEF."""
    lef = (HD / "lef" / "sky130_fd_sc_hd.lef").read_text()
    m = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY", lef, re.S)
    if not m:
        raise KeyError(cell)
    return round(float(m.group(1)) * 1000) // (site_size()[0] * 5)


def width_report(reports: list[CellReport], path: Path) -> Path:
    """reports/widths.md: each cell's sites beside the request's kit cells (request.width_refs)."""
    refs = {c: kit_sites(c) for c in REQUEST.width_refs}
    site_um = to_um(site_size()[0])
    short = [c.removeprefix("sky130_fd_sc_hd__") for c in refs]
    lines = ["# Cell widths", "",
             f"Generated by `idleringbench cells`; one site is {site_um:.2f} um.", "",
             "| cell | sites | width um | target | "
             + " | ".join(f"vs {s} ({n})" for s, n in zip(short, refs.values())) + " | clean |",
             "|---|---|---|---|" + "---|" * len(refs) + "---|"]
    for r in sorted(reports, key=lambda r: r.name):
        tgt = library.get(r.name).target_sites
        lines.append(f"| {r.name} | {r.sites} | {r.sites * site_um:.2f} | {tgt or '-'} | "
                     + " | ".join(f"{r.sites / n:.2f}x" for n in refs.values())
                     + f" | {'yes' if r.ok else 'NO'} |")
    notes = [(r.name, library.get(r.name).width_note) for r in reports
             if getattr(library.get(r.name), "width_note", "")]
    if notes:
        lines += ["", "## Where a target is missed", ""]
        lines += [f"- {n}: {t}" for n, t in notes]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main_cells(names: list[str], jobs: int | None = None, report: Path | None = None) -> int:
    if names == ["all"]:
        names = sorted(library.CELLS)
    t0 = time.time()
    print(f"building {len(names)} cell(s) on {workers(len(names), jobs)} worker(s)",
          file=sys.stderr)
    reps = build_cells(names, jobs)
    if report:
        width_report(reps, report)
    bad = [r.name for r in reps if not r.ok]
    print(f"{len(reps) - len(bad)}/{len(reps)} clean in {time.time() - t0:.0f} s"
          + (f"; failed: {', '.join(bad)}" if bad else ""))
    return 1 if bad else 0
