"""Library-level jobs over all cells: characterisation per corner and the Liberty files."""
from __future__ import annotations

import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import cells as library
from .build import BUILD, ROOT
from .characterise.run import characterise_cell, pex_path
from .parallel import workers
from .tech import site_size
from .views.liberty import write_liberty

LIB = ROOT / "lib"


def sites_from_build(cell, build: Path = BUILD) -> int:
    """The width of the built cell, read back from its FIXED_BBOX."""
    text = (build / "cells" / cell.name / f"{cell.name}.mag").read_text()
    for line in text.splitlines():
        if line.startswith("string FIXED_BBOX"):
            return int(line.split()[4]) // site_size()[0]
    raise RuntimeError(f"{cell.name}: no FIXED_BBOX in the built layout")


def _cell_job(args):
    name, corner_name, build, tables = args
    cell = library.get(name)
    cell.sites = sites_from_build(cell, build)
    return characterise_cell(cell, corner_name, build, tables)


def characterise_cells(names, corners, build: Path = BUILD, tables=True) -> dict:
    """{corner: ([cells], {cell: CellResult})}: a process per (corner, cell), as many at once as
    the cores, the largest extracted netlists first so that none is left running alone at the
    end."""
    jobs = sorted(((n, c, build, tables) for c in corners for n in names),
                  key=lambda j: -pex_path(build, j[0]).stat().st_size)
    with ProcessPoolExecutor(max_workers=workers(len(jobs))) as pool:
        got = dict(zip([(n, c) for n, c, *_ in jobs], pool.map(_cell_job, jobs)))
    out = {}
    for c in corners:
        cells = [library.get(n) for n in names]
        for cell in cells:
            cell.sites = sites_from_build(cell, build)
        out[c] = (cells, {n: got[(n, c)] for n in names})
    return out


def characterise_corners(names, corners, tables=True, write_lib=False) -> tuple[int, dict]:
    """Every corner and cell in parallel (characterise_cells); per corner a summary line per cell
    and, with write_lib, lib/idleringbench__<corner>.lib. Returns (exit code, {corner: (cells,
    results)})."""
    t0 = time.time()
    bad, out = [], characterise_cells(names, corners, BUILD, tables)
    for corner_name, (cells, res) in out.items():
        for c in cells:
            r = res[c.name]
            worst = max((p.delay for t in r.tables.values() for p in t.values() if p.delay),
                        default=0.0)
            ok = not r.function_errors
            print(f"{corner_name} {c.name:10s} function {'ok' if ok else 'FAIL'} "
                  f"({r.steps} steps)  worst delay {worst * 1e12:6.0f} ps")
            if not ok:
                bad.append(f"{c.name}@{corner_name}")
                for e in r.function_errors[:5]:
                    print(f"    {e}")
        if tables and write_lib:
            path = write_liberty(cells, res, corner_name, LIB / f"idleringbench__{corner_name}.lib")
            print(f"wrote {path.relative_to(ROOT)}")
    print(f"characterised {len(names)} cell(s) at {', '.join(corners)} in {time.time() - t0:.0f} s"
          + (f"; function failures: {', '.join(bad)}" if bad else ""), file=sys.stderr)
    return (1 if bad else 0), out


def main_characterise(names, corners, tables=True, write_lib=False) -> int:
    return characterise_corners(names, corners, tables, write_lib)[0]


def write_views(cells, results: dict, build: Path = BUILD, root: Path = ROOT) -> list[Path]:
    """LEF, Verilog (specify from the tt Liberty already written) and the datasheets.
    results: {corner: {cell: CellResult}} with tt and ss."""
    from .build import kit_sites
    from .views.datasheet import KIT_REFS, write_datasheet
    from .views.lef import write_lef
    from .views.transient import function_run
    from .views.verilog import write_verilog
    lib = root / "lib"
    names = [c.name for c in cells]
    out = [write_lef(names, build / "cells", lib / "idleringbench.lef", build / "lef"),
           write_verilog(cells, lib / "idleringbench__tt.lib", lib / "idleringbench.v")]
    print("function benches for the datasheets (tt) ...", file=sys.stderr)
    run = function_run(cells, "tt", build, build / "views" / "function")
    kit = {k: kit_sites(k) for k in KIT_REFS}
    for c in cells:
        per = {k: results[k][c.name] for k in ("tt", "ss")}
        out.append(write_datasheet(c, per, run, sites_from_build(c, build), kit,
                                   root / "reports" / "datasheets"))
    return out


def main_lib(corners=("tt", "ss")) -> int:
    """`make lib`: every cell built and checked, characterised per corner, and the views written
    (Liberty per corner, merged LEF, Verilog with specify delays from tt, datasheets, the compare
    report)."""
    from .build import kit_sites, main_cells
    from .characterise.compare import REF, compare, write_report
    names = sorted(library.CELLS)
    # a cell `make` built from the same inputs is kept as it is (build.is_current)
    rc = main_cells(["all"], report=ROOT / "reports" / "widths.md", reuse=True)
    if rc:
        return rc
    rc, res = characterise_corners(names, list(corners), tables=True, write_lib=True)
    if rc:
        return rc
    cells = res["tt"][0]
    for p in write_views(cells, {k: r for k, (_, r) in res.items()}):
        print(f"wrote {p.relative_to(ROOT)}")
    celems = [c for c in cells if set(c.inputs) == {"A", "B"} and c.outputs == ("Y",)
              and c.function == "Y = A.B + Y.(A+B)"]
    sites = {c.name: sites_from_build(c) for c in celems}
    sites[REF] = kit_sites(REF)
    write_report(compare(celems, BUILD), sites, ROOT / "reports" / "compare.md")
    print("wrote reports/compare.md")
    return 0
