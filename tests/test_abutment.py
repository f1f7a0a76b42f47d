"""Abutment arrays per cell family: every cell beside every other and beside kit taps, two rows
sharing a rail (one flipped in Y, alternate cells mirrored in X): both DRC decks report zero."""
from collections import defaultdict

import pytest

from idleringbench import cells as library
from idleringbench.check.abutment import check_array, pair_walk
from idleringbench.tech import site_size

from conftest import TEST_BUILD


def families():
    fam = defaultdict(list)
    for name, cls in sorted(library.CELLS.items()):
        fam[cls.__module__.rsplit(".", 1)[-1]].append(name)
    return dict(fam)


def test_pair_walk_covers_every_pair():
    names = ["a", "b", "c", "d", "e", "f"]
    seq = pair_walk(names)
    pairs = {frozenset(p) for p in zip(seq, seq[1:])}
    assert all(frozenset((a, b)) in pairs for i, a in enumerate(names) for b in names[i + 1:])


@pytest.mark.proves("ci.drc_array")
@pytest.mark.parametrize("family", sorted(families()))
def test_family_array_is_clean(built, family):
    names = families()[family]
    widths = {n: built[n].sites * site_size()[0] for n in names}
    seq = pair_walk(names)
    magic, klayout, errors = check_array(family, seq, widths, TEST_BUILD / "cells",
                                         TEST_BUILD / "abut" / family)
    assert magic == 0 and klayout == 0, errors


def test_array_check_catches_overlap(built, tmp_path):
    """Seeded fault: two cells placed 0.46 um into each other must fail both decks."""
    names = sorted(built)[:1]
    w = built[names[0]].sites * site_size()[0]
    seq = names * 2
    magic, klayout, _ = check_array("overlap", seq, {names[0]: w - site_size()[0]},
                                    TEST_BUILD / "cells", tmp_path / "overlap")
    assert magic > 0 and klayout > 0


def test_tapped_row_keeps_pairs_and_pitch():
    """Taps every TAP_PITCH_UM at most, and every neighbour pair of the walk still abuts."""
    from idleringbench.check.abutment import tapped_row
    from idleringbench.tech import TAP_CELL, TAP_PITCH_UM, um
    w = site_size()[0]
    widths = {"a": 11 * w, "b": 8 * w, "c": 10 * w, "d": 6 * w}
    seq = pair_walk(sorted(widths))
    row = tapped_row(seq, widths)
    run = 0
    for n in row:
        run = 0 if n == TAP_CELL else run + widths[n]
        assert run <= um(TAP_PITCH_UM)
    pairs = {frozenset(p) for p in zip(row, row[1:])}
    assert all(frozenset(p) in pairs for p in zip(seq, seq[1:]))


# ---------------------------------------------------------------- beside kit logic cells
# Kit taps carry no npc; kit logic cells draw it edge to edge (inv_1: y 0.975-1.345), so each cell
# also stands between two sky130_fd_sc_hd__inv_1, two rows flipped and mirrored, both decks.
@pytest.mark.proves("ci.drc_array")
@pytest.mark.parametrize("name", sorted(library.CELLS))
def test_cell_beside_kit_inverters_is_clean(built, name):
    from idleringbench.flow.neighbours import check_neighbours
    magic, klayout, reasons = check_neighbours(name, TEST_BUILD / "cells",
                                               TEST_BUILD / "kit_neighbours" / name)
    assert (magic, klayout) == (0, 0), reasons


def test_kit_neighbour_check_catches_npc_near_the_edge(tmp_path):
    """Seeded fault (tests/cases/flow/npcedge_1): a poly contact whose npc ends 0.19 um from the
    cell's right edge is flagged npc.2 beside inv_1; the same cell 0.46 um wider is not."""
    from idleringbench.flow.neighbours import check_neighbours
    from idleringbench.build import ROOT
    case = ROOT / "tests" / "cases" / "flow"
    _, k, reasons = check_neighbours("npcedge_1", case, tmp_path / "near")
    assert any(r.startswith("npc.2") for r in reasons), reasons
    wide = tmp_path / "cells" / "npcedge_1"
    wide.mkdir(parents=True)
    text = (case / "npcedge_1" / "npcedge_1.mag").read_text()
    (wide / "npcedge_1.mag").write_text(text.replace("FIXED_BBOX 0 0 184", "FIXED_BBOX 0 0 276"))
    _, _, reasons = check_neighbours("npcedge_1", tmp_path / "cells", tmp_path / "far")
    assert not any(r.startswith("npc.2") for r in reasons), reasons


def test_npc_band_is_what_keeps_a_cell_clean_beside_kit_cells(built, tmp_path):
    """Seeded fault: c2k_1 (a poly contact 0.245 um from its edge) without its full-width npc
    band (MASKHINTS_NPC) is flagged npc.2 beside inv_1 again."""
    import re
    from idleringbench.flow.neighbours import check_neighbours
    src = (TEST_BUILD / "cells" / "c2k_1" / "c2k_1.mag").read_text()
    assert "MASKHINTS_NPC" in src
    cut = tmp_path / "cells" / "c2k_1"
    cut.mkdir(parents=True)
    (cut / "c2k_1.mag").write_text(re.sub(r"^string MASKHINTS_NPC .*\n", "", src, flags=re.M))
    _, _, reasons = check_neighbours("c2k_1", tmp_path / "cells", tmp_path / "nb")
    assert any(r.startswith("npc.2") for r in reasons), reasons
