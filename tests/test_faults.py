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


# the request's named faults
@pytest.mark.parametrize("label", sorted(k for k, v in faults.NAMED.items() if v[0] in library.CELLS))
def test_named_fault_is_caught(label, tmp_path):
    """The request's named faults, each caught by LVS against the hand-drawn schematic."""
    from idleringbench.build import check_layout
    from idleringbench.tech import site_size
    name, fn, kw = faults.NAMED[label]
    cell = library.get(name)
    mag = cell.create_layout()
    damaged, fault = fn(cell, mag, **kw)
    damaged.write(tmp_path)
    rep = check_layout(name, tmp_path, cell.sites * site_size()[0])
    assert not rep.lvs_ok, f"{label} not caught"
