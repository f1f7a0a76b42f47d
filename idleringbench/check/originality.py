"""Originality: XOR of diffusion, poly, li1 and met1 between each of our cells and every kit hd
cell of the same width, in all four orientations a placer or a tracer could use.

A cell equal to a kit cell (XOR area zero on every layer, in some orientation) is a copy, which
the rules of the field forbid; so is a traced copy with a few shapes touched, which we call a near
copy: XOR below NEAR_COPY of our own area on those layers. Our generated cells sit at 38 % and up
(see reports/originality.md), so the bound does not sit at the edge of any real cell. The smallest
XOR found per cell goes to reports/originality.md.
"""
from __future__ import annotations

import json
import os
import re
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from ..tech import HD, NM_PER_UNIT, site_size
from ..tools import ToolError, run

KIT_GDS = HD / "gds" / "sky130_fd_sc_hd.gds"
KIT_LEF = HD / "lef" / "sky130_fd_sc_hd.lef"
# drawing datatypes of the kit's layer map (libs.tech/klayout/tech/sky130A.lyp)
LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
SCRIPT = Path(__file__).with_name("originality_xor.py")
NEAR_COPY = 0.05  # XOR / own area below this is a traced copy
DBU_NM = 1  # the kit's GDS and Magic's both use 1 nm; the KLayout side refuses anything else


@dataclass
class Candidate:
    """A layout presented as ours: `top` inside `gds`, `width_nm` wide."""
    name: str
    gds: Path
    top: str
    width_nm: int


@dataclass
class Match:
    cell: str
    kit: str | None          # nearest kit cell of the same width (None: no kit cell that wide)
    orient: str | None
    xor_um2: float | None    # total XOR area over the four layers
    per_layer_um2: dict[str, float]
    own_um2: float           # our area on the four layers, for scale
    compared: int            # kit cells compared

    @property
    def equal(self) -> bool:
        return self.xor_um2 is not None and self.xor_um2 == 0.0

    @property
    def verdict(self) -> str:
        if self.xor_um2 is None:
            return "original (no kit cell this wide)"
        if self.equal:
            return "EQUAL TO KIT CELL"
        if self.xor_um2 < NEAR_COPY * self.own_um2:
            return "NEAR COPY OF KIT CELL"
        return "original"

    @property
    def ok(self) -> bool:
        return self.verdict.startswith("original")


def kit_widths() -> dict[str, int]:
    """Every kit hd macro's width in nm, from the kit's LEF."""
    text = KIT_LEF.read_text()
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\s*$(.*?)^END \1", text, re.S | re.M):
        s = re.search(r"SIZE\s+([\d.]+)\s+BY", m.group(2))
        if s:
            out[m.group(1)] = round(float(s.group(1)) * 1000)
    if not out:
        raise ToolError(f"no MACRO sizes in {KIT_LEF}")
    return out


def our_cells(names: list[str], folder: Path) -> list[Candidate]:
    """Our built cells: the bare cell inside Magic's tap-wrapped GDS (<cell>__taps.gds)."""
    from .. import cells as library
    out = []
    for n in names:
        library.get(n)  # unknown names fail here
        gds, mag = folder / n / f"{n}__taps.gds", folder / n / f"{n}.mag"
        if not gds.exists() or not mag.exists():
            raise FileNotFoundError(f"{gds} missing: run `idleringbench cells {n}` first")
        # the width is the cell's FIXED_BBOX (what LEF and the row see), in Magic units
        m = re.search(r"^string FIXED_BBOX 0 0 (\d+) (\d+)$", mag.read_text(), re.M)
        if not m:
            raise ToolError(f"{mag}: no FIXED_BBOX")
        out.append(Candidate(n, gds, n, int(m.group(1)) * NM_PER_UNIT))
    return out


def compare(cands: list[Candidate]) -> list[Match]:
    """One KLayout run for all candidates."""
    widths = kit_widths()
    want = {c.width_nm for c in cands}
    kit = {k: w for k, w in widths.items() if w in want}
    names = list(LAYERS)
    with tempfile.TemporaryDirectory(prefix="originality") as tmp:
        jobs, out = Path(tmp) / "jobs.json", Path(tmp) / "out.json"
        jobs.write_text(json.dumps({
            "kit_gds": str(KIT_GDS), "layers": [list(LAYERS[n]) for n in names],
            "height": site_size()[1] * NM_PER_UNIT // DBU_NM, "kit": kit,
            "ours": [{"name": c.name, "gds": str(c.gds.resolve()), "top": c.top,
                      "width": c.width_nm // DBU_NM} for c in cands]}))
        proc = run(["klayout", "-b", "-r", str(SCRIPT), "-rd", f"jobs={jobs}",
                    "-rd", f"out={out}"], capture_output=True, text=True)
        if proc.returncode != 0 or not out.exists():
            raise ToolError(f"KLayout XOR failed: {(proc.stdout + proc.stderr)[-800:]}")
        res = json.loads(out.read_text())
    matches = []
    for c in cands:
        r = res[c.name]
        a = (r["dbu"]) ** 2  # dbu^2 -> um^2
        best = None
        for kname, by_or in r["xor"].items():
            for o, areas in by_or.items():
                tot = sum(areas)
                if best is None or tot < best[0]:
                    best = (tot, kname, o, areas)
        own = sum(r["area"]) * a
        if best is None:
            matches.append(Match(c.name, None, None, None, {}, own, 0))
        else:
            matches.append(Match(c.name, best[1], best[2], best[0] * a,
                                 {n: v * a for n, v in zip(names, best[3])}, own, len(r["xor"])))
    return matches


def write_report(matches: list[Match], path: Path) -> Path:
    lines = ["# Originality", "",
             "Generated by `idleringbench originality`: KLayout XOR of diff (65/20), poly (66/20), "
             "li1 (67/20) and met1 (68/20) between each of our cells (the bare cell inside "
             "`build/cells/<cell>/<cell>__taps.gds`) and every sky130_fd_sc_hd cell of the same "
             "width (kit LEF), in orientations R0, MX, MY and R180. A cell equal to a kit cell "
             f"(XOR area 0) fails, and so does a near copy (XOR below {NEAR_COPY:.0%} of our own "
             "area on these layers). Diffusion alone can come close to a kit cell's (a few gates on "
             "the site grid leave few choices), so the verdict is on the four layers together.", "",
             "| cell | kit cells compared | nearest kit cell | orientation | XOR um² | "
             "diff | poly | li1 | met1 | our area um² | XOR / ours | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for m in sorted(matches, key=lambda m: m.cell):
        if m.kit is None:
            lines.append(f"| {m.cell} | 0 | - | - | - | - | - | - | - | {m.own_um2:.2f} | - | "
                         f"{m.verdict} |")
            continue
        pl = " | ".join(f"{m.per_layer_um2[n]:.2f}" for n in LAYERS)
        lines.append(f"| {m.cell} | {m.compared} | {m.kit.removeprefix('sky130_fd_sc_hd__')} | "
                     f"{m.orient} | {m.xor_um2:.2f} | {pl} | {m.own_um2:.2f} | "
                     f"{m.xor_um2 / m.own_um2:.0%} | {m.verdict} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.rename(path)
    return path


def main_originality(names: list[str], folder: Path, report: Path | None) -> int:
    t0 = time.time()
    print(f"XOR of {len(names)} cell(s) against the kit's hd cells", file=sys.stderr)
    matches = compare(our_cells(names, folder))
    for m in matches:
        print(f"{m.cell:10s} nearest {m.kit or '-':32s} {m.orient or '':4s} XOR "
              f"{m.xor_um2 if m.xor_um2 is not None else float('nan'):8.2f} um2"
              + ("" if m.ok else f"  {m.verdict}"))
    if report:
        write_report(matches, report)
    bad = [m.cell for m in matches if not m.ok]
    print(f"{len(matches) - len(bad)}/{len(matches)} original in {time.time() - t0:.0f} s"
          + (f"; copies of a kit cell: {', '.join(bad)}" if bad else ""))
    return 1 if bad else 0


def seed_copy(kit_cell: str, dst: Path, name: str, orient: str = "R0",
              add_li1: tuple[int, int, int, int] | None = None) -> Candidate:
    """A seeded fault: a kit cell copied under our name (turned, or touched up by a li1 box in
    nm), as a tracer would present it."""
    width = kit_widths()[kit_cell]
    spec = dst.with_suffix(".json")
    spec.write_text(json.dumps({"src": str(KIT_GDS), "top": kit_cell, "dst": str(dst), "name": name,
                                "orient": orient, "width": width // DBU_NM,
                                "height": site_size()[1] * NM_PER_UNIT // DBU_NM,
                                "add_li1": add_li1}))
    proc = run(["klayout", "-b", "-r", str(SCRIPT), "-rd", f"seed_spec={spec}"],
               capture_output=True, text=True)
    if proc.returncode != 0 or not dst.exists():
        raise ToolError(f"KLayout copy failed: {(proc.stdout + proc.stderr)[-800:]}")
    return Candidate(name, dst, name, width)
