"""Every cell is clean: Magic drc(full) and the kit's KLayout deck between kit taps, strict LVS."""
import pytest

from idleringbench import cells as library
from idleringbench.tech import site_size

NAMES = sorted(library.CELLS)


@pytest.mark.parametrize("name", NAMES)
def test_magic_drc_zero(built, name):
    assert built[name].magic_drc == 0, built[name].reasons


@pytest.mark.parametrize("name", NAMES)
def test_klayout_drc_zero(built, name):
    assert built[name].klayout_drc == 0, built[name].reasons


@pytest.mark.parametrize("name", NAMES)
def test_lvs_matches_schematic(built, name):
    assert built[name].lvs_ok, built[name].reasons


@pytest.mark.parametrize("name", NAMES)
def test_cell_fits_the_row(built, name):
    """Whole sites, FIXED_BBOX at the row height, areaid.standardc devices, kit mask hints."""
    text = (built[name].folder / f"{name}.mag").read_text()
    w, h = site_size()
    width = built[name].sites * w
    assert f"string FIXED_BBOX 0 0 {width} {h}" in text
    assert "<< scnmos >>" in text and "<< scpmoshvt >>" in text
    assert "<< nmos >>" not in text and "<< pmoshvt >>" not in text
    for hint in ("MASKHINTS_NSDM", "MASKHINTS_PSDM", "MASKHINTS_HVTP"):
        assert hint in text


@pytest.mark.parametrize("name", NAMES)
def test_extracted_devices_are_kit_devices(built, name):
    spice = (built[name].folder / f"{name}.lvs.spice").read_text()
    models = {tok for line in spice.splitlines() if line.startswith("X")
              for tok in line.split() if tok.startswith("sky130_fd_pr__")}
    assert models <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8",
                      "sky130_fd_pr__pfet_01v8_hvt"}, models
    assert models


def test_targets_reported(built):
    """Each cell either meets its site target or says why it cannot."""
    for name, rep in built.items():
        cell = library.get(name)
        if rep.sites > cell.target_sites:
            assert cell.width_note, f"{name}: {rep.sites} sites > target {cell.target_sites}, no note"
