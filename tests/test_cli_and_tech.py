"""The CLI's errors, the row template read from the kit, and the width report."""
import sys

from idleringbench import cells as library
from idleringbench.build import kit_sites, width_report, CellReport
from idleringbench.tech import row, site_size, to_um
from idleringbench.tools import run as run_tool


def test_site_from_kit_tlef():
    assert site_size() == (92, 544)  # 0.46 x 2.72 um


def test_row_device_bounds():
    r = row()
    assert (to_um(r.wn_max), to_um(r.wp_max)) == (0.655, 1.005)


def test_unknown_cell_is_a_clear_error():
    p = run_tool([sys.executable, "-m", "idleringbench.cli", "cells", "c9_9"],
                 capture_output=True, text=True)
    assert p.returncode == 2
    assert "unknown cell 'c9_9'" in p.stderr and "c2_1" in p.stderr


def test_kit_reference_widths():
    assert kit_sites("sky130_fd_sc_hd__maj3_1") == 8
    assert kit_sites("sky130_fd_sc_hd__dlxtp_1") == 12


def test_width_report_lists_every_cell(tmp_path):
    reps = [CellReport(n, sites=5, magic_drc=0, klayout_drc=0, lvs_ok=True) for n in library.CELLS]
    text = width_report(reps, tmp_path / "w.md").read_text()
    for n in library.CELLS:
        assert f"| {n} | 5 |" in text
    assert "maj3_1 (8)" in text and "dlxtp_1 (12)" in text
