"""The kit's KLayout deck (sky130A_mr.drc) with FEOL, BEOL and off-grid checks on."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..tech import KLAYOUT_DRC
from ..tools import ToolError, run


@dataclass
class KlayoutResult:
    count: int
    categories: dict[str, int]
    report: Path


def run_klayout_drc(gds: Path, top: str, folder: Path, threads: int = 1) -> KlayoutResult:
    """The deck on one GDS; on one thread unless told (it takes 4 by default, and runs in up to
    a worker per core)."""
    report = folder / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    # feol, beol and offgrid default to off in the deck: all three are passed on
    proc = run(["klayout", "-b", "-r", str(KLAYOUT_DRC), "-rd", f"input={gds.resolve()}",
                "-rd", f"top_cell={top}", "-rd", f"report={report.resolve()}", "-rd", "feol=1",
                "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"],
               capture_output=True, text=True, threads=threads)
    (folder / f"{top}.klayout.log").write_text(proc.stdout + proc.stderr)
    if not report.exists():
        raise ToolError(f"KLayout wrote no report for {top}: {proc.stderr[-400:]}")
    text = report.read_text()
    cats: dict[str, int] = {}
    for item in re.findall(r"<item>(.*?)</item>", text, re.S):
        m = re.search(r"<category>'?([^<']*)'?</category>", item)
        key = m.group(1) if m else "?"
        cats[key] = cats.get(key, 0) + 1
    return KlayoutResult(sum(cats.values()), cats, report)
