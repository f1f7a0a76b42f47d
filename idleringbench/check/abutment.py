"""Abutment arrays: every cell of a family beside every other and beside kit taps, in two rows
that share a rail (the second flipped in Y, half of it mirrored in X), checked by both decks."""
from __future__ import annotations

from collections import defaultdict
from pathlib import Path

from ..layout.magfile import MagCell, Use
from ..tech import TAP_CELL, TAP_PITCH_UM, site_size, um
from .klayout_drc import run_klayout_drc
from ..rundir import run_folder
from .magic import TAP_PATH, ToolError, drc


def pair_walk(names: list[str]) -> list[str]:
    """A sequence in which every unordered pair of names stands side by side at least once:
    an Euler trail of the complete graph (with the fewest extra edges where degrees are odd)."""
    if len(names) == 1:
        return list(names)
    adj = defaultdict(list)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            adj[a].append(b)
            adj[b].append(a)
    odd = [n for n in names if len(adj[n]) % 2]
    for a, b in zip(odd[2::2], odd[3::2]):   # leave one pair odd: the trail's two ends
        adj[a].append(b)
        adj[b].append(a)
    start = odd[0] if odd else names[0]
    stack, trail = [start], []
    local = {k: list(v) for k, v in adj.items()}
    while stack:
        v = stack[-1]
        if local[v]:
            u = local[v].pop()
            local[u].remove(v)
            stack.append(u)
        else:
            trail.append(stack.pop())
    return trail[::-1]


def tapped_row(seq: list[str], widths: dict[str, int]) -> list[str]:
    """The sequence with a kit tap at both ends and wherever the cells since the last tap would
    pass TAP_PITCH_UM (LU.3).  The cell before a tap is repeated after it, so every neighbour pair
    of `seq` still stands side by side somewhere in the row."""
    pitch = um(TAP_PITCH_UM)
    items, run = [TAP_CELL], 0
    for k, name in enumerate(seq):
        w = widths[name]
        if w > pitch:
            raise ValueError(f"{name} is wider than the tap pitch")
        if run + w > pitch:
            items.append(TAP_CELL)
            run = 0
            if k > 0:
                items.append(seq[k - 1])
                run = widths[seq[k - 1]]
        items.append(name)
        run += w
    return items + [TAP_CELL]


def array_cell(family: str, seq: list[str], widths: dict[str, int]) -> MagCell:
    tap_w, h = site_size()
    m = MagCell(f"abut_{family}")
    for row in (0, 1):
        x = 0
        items = tapped_row(seq, widths)
        for k, name in enumerate(items):
            w = tap_w if name == TAP_CELL else widths[name]
            path = str(TAP_PATH) if name == TAP_CELL else None
            flip_x = row == 1 and k % 2 == 1
            u = Use(name, f"r{row}_{k}", x, 0, path=path)
            u.transform = (-1 if flip_x else 1, 0, x + (w if flip_x else 0),
                           0, -1 if row else 1, 2 * h if row else 0)
            m.uses.append(u)
            x += w
    return m


def check_array(family: str, seq: list[str], widths: dict[str, int], cell_dir: Path,
                folder: Path):
    """Magic drc(full) and the KLayout deck on the array, in a run folder of its own put in place
    as `folder` (rundir.py); returns (magic, klayout, errors)."""
    with run_folder(folder) as work:
        return _check_array(family, seq, widths, cell_dir, work)


def _check_array(family, seq, widths, cell_dir: Path, folder: Path):
    for n in set(seq):
        src = cell_dir / n / f"{n}.mag"
        if not src.exists():
            raise ToolError(f"{src} missing: build the cells first")
        (folder / f"{n}.mag").write_text(src.read_text())
    top = f"abut_{family}"
    array_cell(family, seq, widths).write(folder)
    count, errors = drc(top, folder, f"\nload {top}\ngds write {top}.gds")
    k = run_klayout_drc(folder / f"{top}.gds", top, folder)
    return count, k.count, errors[:5] + [f"{c} x{n}" for c, n in k.categories.items()]
