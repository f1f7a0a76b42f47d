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
    for hint in ("MASKHINTS_NSDM", "MASKHINTS_PSDM", "MASKHINTS_HVTP", "MASKHINTS_NPC"):
        assert hint in text


@pytest.mark.parametrize("name", NAMES)
def test_lef_lists_every_mcon(built, name):
    """OpenROAD must see the cell's mcons (ct.2 against its own vias): each one in the LEF."""
    import re
    mag = (built[name].folder / f"{name}.mag").read_text()
    cuts = re.search(r"^<< viali >>\n((?:rect .*\n)+)", mag, re.M).group(1).count("rect")
    lef = (built[name].folder / f"{name}.lef").read_text()
    m = re.search(r"LAYER mcon ;\n((?:\s+RECT .*\n)+)", lef)
    assert m and m.group(1).count("RECT") == cuts


def test_cut_obstructions_are_added_where_magic_leaves_none(tmp_path):
    """Seeded case: a macro without OBS gets one with its mcons; one with OBS keeps its shapes."""
    from idleringbench.views.lef import add_cut_obstructions
    mag = tmp_path / "x.mag"
    mag.write_text("magic\n<< locali >>\nrect 0 0 34 34\n<< viali >>\nrect 0 0 34 34\n<< end >>\n")
    lef = tmp_path / "x.lef"
    lef.write_text("MACRO x\n  SIZE 0.460 BY 2.720 ;\nEND x\nEND LIBRARY\n")
    add_cut_obstructions(lef, mag)
    assert "  OBS\n      LAYER mcon ;\n        RECT 0.000 0.000 0.170 0.170 ;\n  END\nEND x\n" \
        in lef.read_text()
    lef.write_text("MACRO x\n  OBS\n      LAYER li1 ;\n        RECT 0 0 1 1 ;\n  END\nEND x\n")
    add_cut_obstructions(lef, mag)
    assert lef.read_text() == ("MACRO x\n  OBS\n      LAYER li1 ;\n        RECT 0 0 1 1 ;\n"
                               "      LAYER mcon ;\n        RECT 0.000 0.000 0.170 0.170 ;\n"
                               "  END\nEND x\n")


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
