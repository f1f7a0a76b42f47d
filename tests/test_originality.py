"""Originality XOR: none of our cells equals a kit hd cell, and a kit cell presented as ours is caught."""
import pytest

from idleringbench import cells as library
from idleringbench.check import originality as orig

from conftest import TEST_BUILD

KIT = "sky130_fd_sc_hd__nand2_1"


@pytest.mark.proves("ci.xor")
def test_originality(built, tmp_path):
    ours = orig.our_cells(sorted(library.CELLS), TEST_BUILD / "cells")
    seeded = [  # a kit cell presented as ours: as is, mirrored, and touched up by one li1 box
        orig.seed_copy(KIT, tmp_path / "copy.gds", "nand2_copy"),
        orig.seed_copy(KIT, tmp_path / "mirror.gds", "nand2_mirror", orient="MY"),
        orig.seed_copy(KIT, tmp_path / "touched.gds", "nand2_touched",
                       add_li1=(400, 1700, 500, 2400)),
    ]
    res = {m.cell: m for m in orig.compare(ours + seeded)}
    for n in sorted(library.CELLS):
        m = res[n]
        assert m.ok, f"{n}: {m.verdict} ({m.kit} {m.orient}, XOR {m.xor_um2} um2)"
        assert m.compared > 0 and m.xor_um2 > 0, f"{n}: nothing compared"
    for s in seeded:
        m = res[s.name]
        assert not m.ok and m.kit == KIT, f"{s.name} not flagged: {m}"
    assert res["nand2_copy"].equal and res["nand2_mirror"].equal
    assert res["nand2_mirror"].orient == "MY"
    assert res["nand2_touched"].verdict == "NEAR COPY OF KIT CELL"
    # the report says so
    text = orig.write_report(list(res.values()), tmp_path / "originality.md").read_text()
    assert text.count("EQUAL TO KIT CELL") == 2 and text.count("NEAR COPY") == 1
