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
