"""Every cell is clean: Magic drc(full) and the kit's KLayout deck between kit taps, strict LVS."""
import pytest

from idleringbench import cells as library
from idleringbench.tech import site_size

NAMES = sorted(library.CELLS)


@pytest.mark.proves("ci.rebuild", "ci.drc_cell")
@pytest.mark.parametrize("name", NAMES)
def test_magic_drc_zero(built, name):
    assert built[name].magic_drc == 0, built[name].reasons


@pytest.mark.proves("ci.rebuild", "ci.drc_cell")
@pytest.mark.parametrize("name", NAMES)
def test_klayout_drc_zero(built, name):
    assert built[name].klayout_drc == 0, built[name].reasons


@pytest.mark.proves("ci.rebuild", "ci.lvs")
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


def _mag_rects(text):
    """layer -> [(x0, y0, x1, y1)] of a .mag's paint."""
    import re
    out, layer = {}, None
    for line in text.splitlines():
        m = re.match(r"<< (\w+) >>", line)
        if m:
            layer = m.group(1)
        elif line.startswith("rect ") and layer:
            out.setdefault(layer, []).append(tuple(int(v) for v in line.split()[1:5]))
    return out


def _gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return max(dx, dy)   # Chebyshev, as Magic checks (and layout.geometry.Rect.gap)


@pytest.mark.parametrize("name", NAMES)
def test_npc_band_wherever_it_fits(built, name):
    """Each poly-contact row lies under a full-width MASKHINTS_NPC band (so npc joins the
    neighbour's at the shared edge, as the kit's cells draw it) unless a full-width band over it
    would break npc.4 (gate) or licon.13 (diffusion contact): read from the .mag alone (c3_1's
    contacts once went without a band because one contact of their row had no room)."""
    from idleringbench.tech import RULES as R
    text = (built[name].folder / f"{name}.mag").read_text()
    w = built[name].sites * site_size()[0]
    paint = _mag_rects(text)
    bands = []
    for line in text.splitlines():
        if "MASKHINTS_NPC" in line:
            v = [int(x) for x in line.split()[2:]]
            bands = [tuple(v[i:i + 4]) for i in range(0, len(v), 4)]
    assert all(b[0] == 0 and b[2] == w for b in bands), bands
    gates = paint.get("scnmos", []) + paint.get("scpmoshvt", [])   # Magic's gate layers
    cuts = paint.get("ndiffc", []) + paint.get("pdiffc", [])
    assert paint.get("polycont")
    for c in paint["polycont"]:
        if any(b[1] <= c[1] - R.npc_enc and c[3] + R.npc_enc <= b[3] for b in bands):
            continue
        band = (0, c[1] - R.npc_enc, w, c[3] + R.npc_enc)
        # excused: a band here breaks npc.4/licon.13, or lies closer than npc.2 to a drawn band
        # whose union with it does
        assert any(_gap(band, g) < R.npc_gate_s for g in gates) or \
            any(_gap(band, k) < R.npc_difflicon_s for k in cuts) or \
            any(0 < _gap(band, b) < R.npc_s for b in bands), \
            f"{name}: poly contact {c} has no npc band though one fits"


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


def test_notch_fill_meets_both_shapes_at_full_width():
    """heal's fill between two li1 shapes that overlap by less than li.1 across the gap (c2d_1's
    A net: 0.02 um) must meet each shape along the full width, not leave a 0.02 um sliver; the
    plain gap fill, the seeded fault (what heal drew before), is that sliver."""
    from idleringbench.layout.router import _fill, _widen
    from idleringbench.layout.geometry import Rect
    from idleringbench.tech import RULES as R
    a, b = Rect(366, 187, 400, 221), Rect(422, 157, 488, 191)

    def meets(f, s):
        return min(f.y1, s.y1) - max(f.y0, s.y0)

    thin = _fill(a, b)
    assert min(meets(thin, a), meets(thin, b)) < R.li_w      # the seeded fault is caught
    wide = _widen(thin, a, b, R.li_w)
    assert (wide.x0, wide.x1) == (a.x1, b.x0)
    assert meets(wide, a) >= R.li_w and meets(wide, b) >= R.li_w
    # the same pair turned on its side (overlap in x)
    t = lambda r: Rect(r.y0, r.x0, r.y1, r.x1)
    w2 = _widen(_fill(t(a), t(b)), t(a), t(b), R.li_w)
    assert w2 == t(wide)
    # an overlap already as wide as the rule is left alone
    c = Rect(422, 150, 488, 221)
    assert _widen(_fill(a, c), a, c, R.li_w) == _fill(a, c)
