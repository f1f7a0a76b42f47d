"""The fault campaign: every seeded fault on every cell where it applies is caught."""
import pytest

from idleringbench import cells as library
from idleringbench.check import faults

JOBS = faults.campaign()


@pytest.mark.parametrize("job", [pytest.param(j, marks=pytest.mark.proves(*j.proves()), id=j.id)
                                 for j in JOBS if j.counts])
def test_fault_is_caught(fault_results, job):
    o = fault_results[job]
    assert not o.error, o.error
    if o.fault.expect == "drc":
        assert o.magic_drc > 0, f"Magic missed {o.fault.what}"
        assert o.klayout_drc > 0, f"KLayout missed {o.fault.what}"
    else:
        assert o.lvs_ok is False, f"LVS missed {o.fault.what}"
    if job.fault == "width_changed":
        assert "property errors: w" in o.lvs_summary, o.lvs_summary
    if job.fault == "pins_swapped":
        assert o.lvs_summary, o.reasons
    assert o.caught


def test_campaign_covers_every_cell_and_the_named_faults():
    for n in library.CELLS:
        mine = {j.fault for j in JOBS if j.cell == n and j.counts}
        assert set(faults.GENERIC) <= mine, n
    assert {j.named for j in JOBS if j.named} == set(faults.NAMED)
    # every asymmetric cell gets an input swap that counts
    for n in ("ac2p_1", "ac2m_1", "mpstage_1", "mutex2_1", "c2r_1", "c2s_1"):
        assert any(j.cell == n and j.fault == "pins_swapped" and j.counts for j in JOBS), n


def test_input_equivalence_from_the_behaviour_model():
    eq = faults.equivalent_inputs
    assert eq(library.get("c2_1"), "A", "B")
    assert eq(library.get("c3_1"), "A", "C")
    assert not eq(library.get("ac2p_1"), "A", "B")
    assert not eq(library.get("ac2m_1"), "A", "B")
    assert not eq(library.get("mpstage_1"), "A", "B")
    assert not eq(library.get("c2r_1"), "A", "R")
    assert not eq(library.get("mutex2_1"), "R1", "R2")   # the grants stay where they are


def test_equivalent_swaps_run(fault_results):
    """Function-preserving swaps are not counted as faults, but they did run; what LVS said is
    reported (see reports/faults.md)."""
    same = [o for j, o in fault_results.items() if not j.counts]
    assert same and all(not o.error and o.lvs_ok is not None for o in same)


def test_report(fault_results, tmp_path):
    views = tmp_path / "test_views.py"
    views.write_text("def test_lef_pin_moved_is_caught():\n    pass\n")
    text = faults.write_report(list(fault_results.values()), tmp_path / "faults.md", views).read_text()
    n = sum(j.counts for j in fault_results)
    assert f"**{n} of {n} faults caught.**" in text
    for label in faults.NAMED:
        assert f"**{label}**" in text
    assert "`test_views.py::test_lef_pin_moved_is_caught`" in text
    assert "Liberty delay halved | every cell | views | see `tests/test_views.py`" in text
    assert "MISSED" not in text


def test_summarise_netgen_reads_the_counts():
    text = ("Number of nets: 13 **Mismatch**            |Number of nets: 12 **Mismatch**\n"
            "A                                          |B **Mismatch**\n"
            " w circuit1: 0.6   circuit2: 0.65   (delta=8%, cutoff=1%)\n"
            "Final result: Netlists do not match.\n")
    s = faults.summarise_netgen(text)
    assert s.startswith("Netlists do not match") and "nets 13 vs 12" in s
    assert "A (layout) vs B (schematic)" in s and "w 0.6 vs 0.65" in s
