"""LVS: the hand-drawn xschem schematic against Magic's extraction, compared by netgen, read strictly.

netgen exits 0 on a mismatch and prints "Circuits match uniquely." even when widths differ, so the
verdict comes from its report: any property error, pin mismatch or net/device mismatch fails, and
from its JSON, which a run must write: the top cell's pins pairwise identical.

Two things netgen does not judge are judged here (docs/toolchain.md, 'netgen: port order and
parallel devices'):
- the order of the ports in the two `.subckt` lines: netgen pairs pins by name, so a layout whose
  `.subckt` line has two ports exchanged matches, yet a netlist that instantiates the cell by
  position (SPICE, CDL) connects each port by its place; the two lists must be equal, place by
  place;
- each device's W and L on its own: the kit's setup merges parallel devices (W added) before its
  1 % tolerance, so one finger of two could be 1.2 % off as 0.6 % of the sum; the cells' setup
  (cell_setup) sources the kit's and turns that merge off, so every device is held to the 1 %.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..tech import NETGEN_SETUP, XSCHEMRC
from ..tools import ToolError, run

SCHEMATICS = Path(__file__).resolve().parents[2] / "schematics"

# Every report line holding one of these fails, none excepted: each of netgen 1.5's own strings
# that holds one reports a mismatch, a property error or a black box, and its "no property" lines
# ("No property %s found for device %s", "... has no property match in circuit 1.") hold none.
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


NO_JSON = "netgen wrote no JSON report"
UNMATCHED_PIN = "(no matching pin)"


def pin_reason(top) -> str | None:
    """netgen's JSON "pins" holds the two circuits' pin lists side by side, pair i of the lists
    matched to each other, an unmatched pin shown as "(no matching pin)". A clean match is two
    lists of one length, every pair the same name (case kept), none unmatched."""
    pins = top.get("pins") if isinstance(top, dict) else None
    if pins is None:
        return "netgen JSON has no pins for the top cell"
    if not isinstance(pins, list) or len(pins) != 2 or not all(isinstance(x, list) for x in pins):
        return f"netgen JSON pins are not two lists: {json.dumps(pins)[:300]}"
    a, b = pins
    if len(a) != len(b) or not a:
        return f"pin lists of {len(a)} and {len(b)} pins: {a} vs {b}"
    bad = [(x, y) for x, y in zip(a, b) if x != y or not isinstance(x, str) or x == UNMATCHED_PIN]
    if bad:
        return f"pins differ: {bad}"
    return None


def parse_netgen(report_text: str, json_data) -> LvsResult:
    """The report text, and netgen's JSON when given (None: text only, for reading a report alone;
    the tool runs go through parse_netgen_files, where a missing JSON fails)."""
    reasons = []
    for pat in FAIL_PATTERNS:
        for line in report_text.splitlines():
            if pat.lower() in line.lower():
                reasons.append(line.strip())
                break
    if "Circuits match uniquely." not in report_text and "Netlists match uniquely" not in report_text:
        reasons.append("netgen did not report a unique match")
    if json_data is not None:
        if not isinstance(json_data, list) or not json_data:
            reasons.append("netgen JSON report holds no circuit")
        else:
            top = json_data[-1]
            for key in ("badnets", "badelements", "properties"):
                if isinstance(top, dict) and top.get(key):
                    reasons.append(f"{key}: {json.dumps(top[key])[:300]}")
            if (why := pin_reason(top)) is not None:
                reasons.append(why)
    return LvsResult(ok=not reasons, reasons=sorted(set(reasons)))


def parse_netgen_files(report_text: str, jpath: Path) -> LvsResult:
    """A netgen run's verdict: the report text and its JSON, which must exist."""
    if not jpath.exists():
        res = parse_netgen(report_text, None)
        return LvsResult(ok=False, reasons=sorted(set(res.reasons + [NO_JSON])))
    return parse_netgen(report_text, json.loads(jpath.read_text()))


def subckt_ports(text: str, cell: str) -> list[str]:
    """The ports of the netlist's one `.subckt <cell>` line, in the order written (`+` lines
    continue it; a `name=value` parameter ends the ports).  ValueError when the netlist has no
    such line or more than one."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = []
    for line in lines:
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            ports = []
            for t in tok[2:]:
                if "=" in t or t.lower() == "params:":
                    break
                ports.append(t)
            found.append(ports)
    if len(found) != 1:
        raise ValueError(f"{len(found)} .subckt lines for {cell}")
    return found[0]


def port_order_reason(layout: list[str], schematic: list[str]) -> str | None:
    """None when the two port lists are equal place by place (names compared as written);
    otherwise the places that differ."""
    if layout == schematic:
        return None
    def at(ports: list[str], i: int) -> str:
        return ports[i] if i < len(ports) else "(none)"
    bad = [f"{i + 1}: {at(layout, i)} vs {at(schematic, i)}"
           for i in range(max(len(layout), len(schematic))) if at(layout, i) != at(schematic, i)]
    return f"port order differs from the schematic's (place: layout vs schematic): {'; '.join(bad)}"


def cell_setup(folder: Path) -> Path:
    """netgen's setup for a cell: the kit's, then no parallel merge of any device class, so each
    device's W and L meets the kit's 1 % tolerance on its own (module docstring)."""
    path = folder / "netgen_cell_setup.tcl"
    path.write_text(f"source {{{NETGEN_SETUP}}}\n"
                    "foreach c {1 2} {\n"
                    "    foreach dev [cells list -all -circuit$c] {\n"
                    "        property \"-circuit$c $dev\" parallel disable\n"
                    "    }\n"
                    "}\n")
    return path


def compare(cell: str, layout_spice: Path, sch_spice: Path, folder: Path) -> LvsResult:
    """The layout-extracted netlist against the schematic's, both `.subckt <cell>`: netgen with
    the cells' setup, read strictly, and the two port orders place by place."""
    report = folder / f"{cell}.lvs.txt"
    # an earlier run's report or JSON must not stand in for one this run did not write
    report.unlink(missing_ok=True)
    report.with_suffix(".json").unlink(missing_ok=True)
    proc = run(["netgen", "-batch", "lvs", f"{layout_spice.resolve()} {cell}",
                f"{sch_spice.resolve()} {cell}", str(cell_setup(folder).resolve()),
                str(report.resolve()), "-json"],
               cwd=folder, capture_output=True, text=True)
    if not report.exists():
        raise ToolError(f"{cell}: netgen wrote no report: {proc.stdout[-500:]}")
    text = report.read_text()
    res = parse_netgen_files(text + proc.stdout, report.with_suffix(".json"))
    try:
        why = port_order_reason(subckt_ports(layout_spice.read_text(), cell),
                                subckt_ports(sch_spice.read_text(), cell))
    except ValueError as e:
        why = f"port order not read: {e}"
    if why is not None:
        res = LvsResult(ok=False, reasons=sorted(set(res.reasons + [why])))
    res.report = report
    return res


def run_lvs(cell: str, layout_spice: Path, folder: Path, schematic: Path | None = None) -> LvsResult:
    """The cell's schematic netlisted by xschem, then compare()."""
    sch = schematic or SCHEMATICS / f"{cell}.sch"
    if not sch.exists():
        raise ToolError(f"{cell}: no schematic {sch}")
    sch_spice = netlist_schematic(sch, folder / f"{cell}.sch.spice")
    return compare(cell, layout_spice, sch_spice, folder)
