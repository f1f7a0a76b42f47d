"""Each check catches a seeded fault on a damaged copy of every cell."""
import pytest

from idleringbench import cells as library
from idleringbench.check import faults

JOBS = [(n, f) for n in sorted(library.CELLS) for f in faults.GENERIC]


@pytest.mark.parametrize("name,fault", JOBS)
def test_fault_is_caught(fault_results, name, fault):
    f, rep = fault_results[(name, fault)]
    if f.expect == "drc":
        assert rep.magic_drc > 0, f"Magic missed {f.what}"
        assert rep.klayout_drc > 0, f"KLayout missed {f.what}"
    else:
        assert not rep.lvs_ok, f"LVS missed {f.what}"
    if fault == "width_changed":
        assert any("property" in r.lower() for r in rep.reasons), rep.reasons
