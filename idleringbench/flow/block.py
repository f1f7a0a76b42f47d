"""`idleringbench block ring|every`: netlist -> ORFS -> signoff of the merged GDS -> OpenSTA."""
from __future__ import annotations

import json
import shutil
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..build import BUILD
from ..check.klayout_drc import run_klayout_drc
from ..parallel import cores
from ..rundir import run_folder
from ..structures.report import write_atomic
from ..tools import ToolError
from .netlist import Block, get_block
from .orfs import FlowResult, block_views, default_liberty, run_orfs
from .signoff import (StaResult, gds_edit, lvs_block, magic_block, reference_netlist,
                      sta_block)


@dataclass
class Signoff:
    magic_drc: int = -1
    klayout_drc: int = -1
    lvs_ok: bool = False
    reasons: list[str] = field(default_factory=list)
    seconds: float = 0.0

    @property
    def ok(self) -> bool:
        return self.magic_drc == 0 and self.klayout_drc == 0 and self.lvs_ok

    def line(self) -> str:
        s = (f"DRC magic {self.magic_drc} klayout {self.klayout_drc}  "
             f"LVS {'match' if self.lvs_ok else 'FAIL'}  {self.seconds:.0f} s")
        return s + ("".join(f"\n    {r}" for r in self.reasons[:12]))


def signoff(block: Block, gds: Path, ref_v: Path, folder: Path) -> Signoff:
    """The three checks on one GDS (the routed one, or a damaged copy). Pin shapes are copied onto
    the drawing layer first: ORFS writes IO pins as pin datatype only, which the kit's deck then
    sees as missing metal (m3.6 area); a real tape-out carries the metal."""
    t0 = time.time()
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    s = Signoff()
    final = folder / f"{block.name}.gds"
    gds_edit("pins", gds, final)
    mres = magic_block(final, block.name, folder)
    s.magic_drc = mres.drc_count
    s.reasons += [f"magic: {e}" for e in mres.drc_errors[:5]]
    kres = run_klayout_drc(final, block.name, folder, threads=cores())   # one check at a time
    s.klayout_drc = kres.count
    s.reasons += [f"klayout: {k} x{v}" for k, v in kres.categories.items()]
    lres = lvs_block(block.name, mres.spice, ref_v, [i.cell for i in block.custom], folder)
    s.lvs_ok = lres.ok
    s.reasons += [f"lvs: {r}" for r in lres.reasons[:5]]
    s.seconds = time.time() - t0
    return s


@dataclass
class BlockResult:
    block: Block
    flow: FlowResult
    signoff: Signoff
    sta: StaResult
    folder: Path
    ref_v: Path


def run_block(name: str, liberty: Path | None = None, cores: int = 2, out: Path | None = None,
              cells_dir: Path | None = None, progress=lambda s: print(s, file=sys.stderr)) -> BlockResult:
    """The block's flow, signoff and STA in a run folder of its own, put in place as
    `out/<name>/` when it ends (rundir.py); the result's paths point there."""
    block = get_block(name)
    liberty = liberty or default_liberty()
    final = (out or BUILD / "blocks") / name
    (final / "signoff.json").unlink(missing_ok=True)   # a failed rerun leaves no stale record
    with run_folder(final) as folder:
        res = _run_block(block, liberty, cores, folder, cells_dir, progress)

    def moved(p: Path | None) -> Path | None:
        return final / p.relative_to(folder) if p is not None and p.is_relative_to(folder) else p
    flow = replace(res.flow, **{k: moved(getattr(res.flow, k))
                                for k in ("gds", "odb", "verilog", "sdc", "spef", "log")})
    return BlockResult(block, flow, res.signoff, replace(res.sta, report=moved(res.sta.report)),
                       final, moved(res.ref_v))


def _run_block(block: Block, liberty: Path, cores: int, folder: Path, cells_dir: Path | None,
               progress) -> BlockResult:
    name = block.name
    views = block_views(block, liberty, cells_dir or BUILD / "cells", folder / "views")
    flow = run_orfs(block, views, folder, cores, progress)
    so_dir = folder / "signoff"
    shutil.rmtree(so_dir, ignore_errors=True)
    so_dir.mkdir(parents=True)
    ref_v = reference_netlist(flow.odb, so_dir / f"{block.name}.ref.v")
    progress(f"{name}: signoff (Magic DRC, KLayout DRC, netgen LVS)")
    so = signoff(block, flow.gds, ref_v, so_dir)
    progress(f"{name}: {so.line()}")
    sta = sta_block(block.name, flow.verilog, block.sdc, liberty, flow.spef, so_dir, block.chain)
    # what the run measured of the routed block (read by unmet.py), beside its signoff folder
    write_atomic(folder / "signoff.json", json.dumps(
        {"block": name, "magic_drc": so.magic_drc, "klayout_drc": so.klayout_drc,
         "lvs_ok": so.lvs_ok, "sta_ok": sta.ok, "open_loops": len(sta.open_loops)}, indent=1))
    progress(f"{name}: STA {len(sta.loops)} loop(s), {len(sta.open_loops)} not cut by the SDC; "
             f"worst setup slack {sta.worst_slack} ns"
             + (f"; chain {block.chain[0]} -> {block.chain[1]} {sta.chain_delay} ns"
                if block.chain else ""))
    return BlockResult(block, flow, so, sta, folder, ref_v)


def main_block(names: list[str], liberty: Path | None, cores: int) -> int:
    bad = []
    for n in names:
        try:
            r = run_block(n, liberty, cores)
        except (ToolError, FileNotFoundError) as e:
            print(f"{n}: FAIL: {e}", file=sys.stderr)
            bad.append(n)
            continue
        ok = r.signoff.ok and r.sta.ok
        print(f"{n}: ORFS {r.flow.wall:.0f} s wall {r.flow.cpu:.0f} s CPU; {r.signoff.line()}; "
              f"STA open loops {len(r.sta.open_loops)} WNS {r.sta.worst_slack} ns  "
              f"{'ok' if ok else 'FAIL'}")
        if not ok:
            bad.append(n)
    return 1 if bad else 0
