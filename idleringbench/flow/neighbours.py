"""Our cells beside kit logic cells, as placement puts them in a block.

The cell checks place each cell between kit taps, which carry no npc, hvtp or implant near their
edges; kit logic cells do: sky130_fd_sc_hd__inv_1's npc spans its whole width, so a neighbour's
npc must reach the shared edge or stay npc.2 (0.27 um) away from it. Each cell here stands between
two inv_1 in a row and again flipped and mirrored in the next row (sharing the rail), between
kit taps, and both decks judge the whole."""
from __future__ import annotations

import re
from pathlib import Path

from ..check.klayout_drc import run_klayout_drc
from ..check.magic import TAP_PATH, ToolError, drc
from ..rundir import run_folder
from ..layout.magfile import MagCell, Use
from ..tech import TAP_CELL, site_size
from .netlist import KIT

NEIGHBOUR = f"{KIT}inv_1"
NEIGHBOUR_SITES = 3


def neighbour_cell(cell: str, width: int) -> MagCell:
    tap_w, h = site_size()
    inv_w = NEIGHBOUR_SITES * tap_w
    m = MagCell(f"{cell}__kitnb")
    for row in (0, 1):
        x = 0
        for k, (name, w) in enumerate([(TAP_CELL, tap_w), (NEIGHBOUR, inv_w), (cell, width),
                                       (NEIGHBOUR, inv_w), (TAP_CELL, tap_w)]):
            flip_x = row == 1
            u = Use(name, f"r{row}_{k}", x, 0, path=None if name == cell else str(TAP_PATH))
            u.transform = (-1 if flip_x else 1, 0, x + (w if flip_x else 0),
                           0, -1 if row else 1, 2 * h if row else 0)
            m.uses.append(u)
            x += w
    return m


def check_neighbours(cell: str, cell_dir: Path, folder: Path) -> tuple[int, int, list[str]]:
    """(Magic drc(full) count, KLayout count, first reasons) for the cell between kit inv_1s."""
    src = cell_dir / cell / f"{cell}.mag"
    if not src.exists():
        raise ToolError(f"{src} missing: build the cell first")
    text = src.read_text()
    m = re.search(r"^string FIXED_BBOX 0 0 (\d+)", text, re.M)
    if not m:
        raise ToolError(f"{src}: no FIXED_BBOX")
    with run_folder(folder) as work:   # a run folder of its own, put in place as `folder`
        return _check_neighbours(cell, text, int(m.group(1)), work)


def _check_neighbours(cell: str, text: str, width: int, folder: Path):
    (folder / f"{cell}.mag").write_text(text)
    top = f"{cell}__kitnb"
    neighbour_cell(cell, width).write(folder)
    count, errors = drc(top, folder, f"\nload {top}\ngds write {top}.gds")
    k = run_klayout_drc(folder / f"{top}.gds", top, folder)
    return count, k.count, errors[:5] + [f"{c} x{n}" for c, n in k.categories.items()]
