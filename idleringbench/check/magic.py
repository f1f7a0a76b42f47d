"""Magic 8.3 in batch: DRC (full style) between kit taps, GDS, extraction (LVS and parasitic C)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..layout.magfile import MagCell, Use
from ..tech import HD, MAGICRC, TAP_CELL, site_size
from ..tools import ToolError, run

TAP_PATH = HD / "mag"
__all__ = ["ToolError", "run_magic", "tap_wrapper", "check_cell", "drc", "DRC_TCL", "DRC_STYLE",
           "TAP_PATH"]


def run_magic(script: str, cwd: Path, log_name: str) -> str:
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / f"{log_name}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    proc = run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl.name)],
               cwd=cwd, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (cwd / f"{log_name}.log").write_text(out)
    return out


def tap_wrapper(cell: str, width: int, name: str | None = None) -> MagCell:
    """The cell between two kit tap cells (referenced, never copied)."""
    tap_w, _ = site_size()
    w = MagCell(name or f"{cell}__taps")
    w.uses.append(Use(TAP_CELL, "tap_l", 0, 0, path=str(TAP_PATH)))
    w.uses.append(Use(cell, "dut", tap_w, 0))
    w.uses.append(Use(TAP_CELL, "tap_r", tap_w + width, 0, path=str(TAP_PATH)))
    return w


# The kit's full DRC style: the only deck here with the tap rules (nwell.4, LU.2, LU.3 sit under
# `variants (full)` in sky130A.tech; drc(fast) and the kit's KLayout deck have none)
DRC_STYLE = "drc(full)"
DRC_TCL = """
load {top}
flatten {top}_flat
load {top}_flat
select top cell
drc style """ + DRC_STYLE + """
drc check
drc catchup
set n 0
foreach {{why boxes}} [drc listall why] {{
    foreach b $boxes {{ incr n; puts "DRCERR: $why :: $b" }}
}}
puts "DRCCOUNT: $n"
"""


def drc(top: str, folder: Path, then: str = "") -> tuple[int, list[str]]:
    """(count, 'why :: box' lines) of DRC_TCL on the cell `top` in `folder`, then the Tcl
    `then` in the same session."""
    out = run_magic(DRC_TCL.format(top=top) + then + "\nputs DONE\n", folder, f"{top}.drc")
    m = re.search(r"DRCCOUNT: (\d+)", out)
    if not m or "DONE" not in out:
        raise ToolError(f"{top}: Magic did not finish; see {folder / (top + '.drc.log')}")
    return int(m.group(1)), re.findall(r"DRCERR: (.*)", out)


@dataclass
class MagicResult:
    drc_count: int
    drc_errors: list[str]
    gds: Path
    lvs_spice: Path
    pex_spice: Path


def check_cell(cell: str, width: int, folder: Path) -> MagicResult:
    """One Magic session: DRC of the cell between taps, GDS of the wrapper, extraction of the cell,
    its own GDS and LEF (the views blocks are built from). `lef write` writes the *selected* cell,
    and the DRC left the flattened wrapper selected: the cell is selected again first."""
    top = f"{cell}__taps"
    tap_wrapper(cell, width).write(folder)
    script = DRC_TCL.format(top=top) + f"""
load {top}
gds write {top}.gds
load {cell}
extract do local
extract all
ext2spice lvs
ext2spice -o {cell}.lvs.spice
ext2spice cthresh 0
ext2spice -o {cell}.pex.spice
load {cell}
select top cell
gds write {cell}.gds
lef write {cell}.lef
puts "DONE"
"""
    out = run_magic(script, folder, f"{cell}.magic")
    m = re.search(r"DRCCOUNT: (\d+)", out)
    if not m or "DONE" not in out:
        raise ToolError(f"{cell}: Magic did not finish; see {folder / (cell + '.magic.log')}")
    errors = re.findall(r"DRCERR: (.*)", out)
    from ..views.lef import add_cut_obstructions   # (views.lef imports this module)
    add_cut_obstructions(folder / f"{cell}.lef", folder / f"{cell}.mag")
    return MagicResult(int(m.group(1)), errors, folder / f"{top}.gds",
                       folder / f"{cell}.lvs.spice", folder / f"{cell}.pex.spice")
