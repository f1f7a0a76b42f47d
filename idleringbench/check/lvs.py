"""LVS: the hand-drawn xschem schematic against Magic's extraction, compared by netgen, read strictly.

netgen exits 0 on a mismatch and prints "Circuits match uniquely." even when widths differ, so the
verdict comes from its report: any property error, pin mismatch or net/device mismatch fails.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..tech import NETGEN_SETUP, XSCHEMRC
from ..tools import ToolError, run

SCHEMATICS = Path(__file__).resolve().parents[2] / "schematics"

FAIL_PATTERNS = (
    "property errors", "Property errors were found", "failed pin matching",
    "do not match", "Netlists do not match", "mismatch", "is a black box",
)


def netlist_schematic(sch: Path, out: Path) -> Path:
    """xschem 3.4 batch netlist with a real .subckt line (docs/toolchain.md, 'xschem netlists for
    LVS')."""
    out.parent.mkdir(parents=True, exist_ok=True)
    # with an empty HOME, parallel runs that each create ~/.xschem can exit 1 with no netlist;
    # undo kept in memory writes nothing there (docs/toolchain.md, 'xschem in parallel')
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    proc = run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl",
                "set lvs_netlist 1; set top_is_subckt 1; set undo_type memory",
                "-o", str(out.parent), "-N", out.name, str(sch)], capture_output=True, text=True)
    if proc.returncode != 0 or not out.exists():
        raise ToolError(f"xschem failed on {sch}: {proc.stderr[-500:]}")
    text = out.read_text()
    if "IS MISSING" in text or ".subckt" not in text:
        raise ToolError(f"{sch}: schematic netlist is incomplete (missing symbol or subckt)")
    return out


@dataclass
class LvsResult:
    ok: bool
    reasons: list[str] = field(default_factory=list)
    report: Path | None = None


def parse_netgen(report_text: str, json_data) -> LvsResult:
    reasons = []
    for pat in FAIL_PATTERNS:
        for line in report_text.splitlines():
            if pat.lower() in line.lower() and "no property" not in line.lower():
                reasons.append(line.strip())
                break
    if "Circuits match uniquely." not in report_text and "Netlists match uniquely" not in report_text:
        reasons.append("netgen did not report a unique match")
    if json_data:
        top = json_data[-1]
        for key in ("badnets", "badelements", "properties"):
            if top.get(key):
                reasons.append(f"{key}: {json.dumps(top[key])[:300]}")
        pins = top.get("pins")
        if pins and len(pins) == 2:
            a, b = pins
            if sorted(x.lower() for x in a) != sorted(x.lower() for x in b):
                reasons.append(f"pins differ: {a} vs {b}")
    return LvsResult(ok=not reasons, reasons=sorted(set(reasons)))


def run_lvs(cell: str, layout_spice: Path, folder: Path, schematic: Path | None = None) -> LvsResult:
    sch = schematic or SCHEMATICS / f"{cell}.sch"
    if not sch.exists():
        raise ToolError(f"{cell}: no schematic {sch}")
    sch_spice = netlist_schematic(sch, folder / f"{cell}.sch.spice")
    report = folder / f"{cell}.lvs.txt"
    proc = run(["netgen", "-batch", "lvs", f"{layout_spice.resolve()} {cell}",
                f"{sch_spice.resolve()} {cell}", str(NETGEN_SETUP), str(report.resolve()), "-json"],
               cwd=folder, capture_output=True, text=True)
    if not report.exists():
        raise ToolError(f"{cell}: netgen wrote no report: {proc.stdout[-500:]}")
    text = report.read_text()
    jpath = report.with_suffix(".json")
    data = json.loads(jpath.read_text()) if jpath.exists() else None
    res = parse_netgen(text + proc.stdout, data)
    res.report = report
    return res
