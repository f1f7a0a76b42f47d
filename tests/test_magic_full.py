"""Magic's DRC runs in its full style, the only deck here that checks taps.

The kit's sky130A.tech puts nwell.4 (every nwell holds a metal-connected n-tap) and the latch-up
rules LU.2 (n-diffusion within reach of a p-tap) and LU.3 (p-diffusion within reach of an n-tap)
under `variants (full)`; drc(fast) and the kit's KLayout deck have none of them.  So a cell, an
abutment array or a block that lost a tap, or whose taps drift apart, is seen by the full style
alone, and these tests hold the product's Magic DRC (check.magic.DRC_TCL, which the cells, the
arrays, the kit-neighbour rows and the blocks' signoff all run) to that:

- c2_1 alone (no tap beside it): the product's DRC reports nwell.4, LU.2 and LU.3, a copy of its
  script in the fast style reports nothing, the KLayout deck nothing; between kit taps, as the
  product checks it, nothing (the cases of `c-magic-full/case.json` under CASES);
- the tap-reach gate at its edge: a row of a kit tap, kit fill_1 cells and one of our cells, whose
  last diffusion is one site past the reach the kit's tech file gives a tap contact (14.915 um,
  read from its `ptap_reach`/`ntap_reach` layers), fails; one site nearer passes.  c2_1 (its last
  n- and p-diffusion end together) fails LU.2 and LU.3 together; c2d_1 (its n-diffusion reaches
  0.84 um further) fails LU.2 alone.  No cell of the library or the kit ends its p-diffusion far
  enough past its n-diffusion for a row of whole sites to fail LU.3 alone;
- an abutment array whose inner taps are taken out (a patch of the array's row maker, in the
  test's process) fails the array check's Magic DRC on the tap-reach rules, KLayout clean;
- the blocks' signoff DRC (a GDS read, flattened, full style) on c2_1's GDS alone reports the tap
  rules.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from conftest import CASES, TEST_BUILD
from idleringbench.check import abutment
from idleringbench.check.klayout_drc import run_klayout_drc
from idleringbench.check.magic import DRC_STYLE, DRC_TCL, TAP_PATH, drc, run_magic, tap_wrapper
from idleringbench.layout.magfile import MagCell, Use
from idleringbench.flow.netlist import KIT
from idleringbench.tech import NM_PER_UNIT, PDK_DIR, TAP_CELL, site_size

CASE = CASES / "c-magic-full" / "case.json"
TECH = PDK_DIR / "libs.tech" / "magic" / f"{PDK_DIR.name}.tech"
FILL = f"{KIT}fill_1"
TAP_RULES = {"nwell.4", "LU.2", "LU.3"}


def rules(errors: list[str]) -> set[str]:
    """The rule names ('(LU.2)' at the end of Magic's reason) of 'why :: box' lines."""
    return {m.group(1) for e in errors if (m := re.search(r"\(([A-Za-z]+\.[\w.]+)\)\s*::", e))}


def fast_drc(top: str, folder: Path) -> tuple[int, list[str]]:
    """The product's DRC script with its style line alone changed to drc(fast) (a copy)."""
    script = DRC_TCL.replace(f"drc style {DRC_STYLE}", "drc style drc(fast)")
    assert script.count("drc(fast)") == 1 and DRC_STYLE not in script
    out = run_magic(script.format(top=top) + "\nputs DONE\n", folder, f"{top}.fast")
    assert "DONE" in out
    return int(re.search(r"DRCCOUNT: (\d+)", out).group(1)), re.findall(r"DRCERR: (.*)", out)


def mag_of(name: str) -> str:
    return (TEST_BUILD / "cells" / name / f"{name}.mag").read_text()


def width_of(text: str) -> int:
    return int(re.search(r"^string FIXED_BBOX 0 0 (\d+)", text, re.M).group(1))


# ---------------------------------------------------------------- c-magic-full
def case_entry(e: dict) -> tuple[str, str, tuple[set[str], int] | None]:
    """(layout: 'alone' | 'taps', deck: 'full' | 'fast' | 'klayout', None for 0 errors or (rules
    reported, error boxes)) from the case's words; ValueError on other words."""
    lay = e["layout"]
    if lay.startswith("the cell as built, alone"):
        layout = "alone"
    elif lay.startswith(f"between two kit {TAP_CELL} cells"):
        layout = "taps"
    else:
        raise ValueError(f"layout not understood: {lay!r}")
    decks = {"Magic drc(full)": "full", "Magic drc(fast)": "fast",
             "KLayout sky130A_mr.drc with feol, beol and offgrid": "klayout"}
    if e["deck"] not in decks:
        raise ValueError(f"deck not understood: {e['deck']!r}")
    if re.fullmatch(r"0 errors(: .*)?", e["expect"]):
        return layout, decks[e["deck"]], None
    m = re.fullmatch(r"fails: (.+) are reported \((\d+) error boxes[^)]*\)", e["expect"])
    if not m:
        raise ValueError(f"expectation not understood: {e['expect']!r}")
    names = re.split(r", | and ", m.group(1))
    return layout, decks[e["deck"]], (set(names), int(m.group(2)))


def test_case_words_read():
    entries = [case_entry(e) for e in json.loads(CASE.read_text())["cases"]]
    assert {(lay, deck) for lay, deck, _ in entries} >= {("alone", "full"), ("alone", "fast"),
                                                         ("alone", "klayout"), ("taps", "full")}
    base = {"layout": "the cell as built, alone", "deck": "Magic drc(full)", "expect": "0 errors"}
    for bad in ({"layout": "beside one tap"}, {"deck": "Magic drc(routing)"},
                {"expect": "fails: LU.2 is reported"}, {"expect": "some errors"}):
        with pytest.raises(ValueError):
            case_entry({**base, **bad})


def test_shared_magic_full_case(built, tmp_path):
    """c2_1 alone: the product's Magic DRC reports the case's rules and count, the fast style and
    the KLayout deck nothing; between kit taps nothing."""
    name = "c2_1"
    alone = tmp_path / "alone"
    alone.mkdir()
    (alone / f"{name}.mag").write_text(mag_of(name))
    taps = tmp_path / "taps"
    taps.mkdir()
    (taps / f"{name}.mag").write_text(mag_of(name))
    tap_wrapper(name, width_of(mag_of(name))).write(taps)
    for e in json.loads(CASE.read_text())["cases"]:
        assert e["cell"] == name, e
        layout, deck, want = case_entry(e)
        folder, top = (alone, name) if layout == "alone" else (taps, f"{name}__taps")
        if deck == "full":
            n, errors = drc(top, folder, f"\nload {top}\ngds write {top}.gds")
        elif deck == "fast":
            n, errors = fast_drc(top, folder)
        else:
            drc(top, folder, f"\nload {top}\ngds write {top}.gds")
            k = run_klayout_drc(folder / f"{top}.gds", top, folder)
            n, errors = k.count, list(k.categories)
        if want is None:
            assert n == 0, (e, errors[:5])
        else:
            assert rules(errors) == want[0] and n == want[1], (e, n, rules(errors))


# ---------------------------------------------------------------- the tap reach, at its edge
def tech_reach(layer: str) -> int:
    """nm a tap contact reaches in the kit's tech file: the grows of its `templayer <layer>`."""
    text = TECH.read_text()
    m = re.search(rf"^\s*templayer {layer}\b(.*?)^\s*templayer ", text, re.M | re.S)
    return sum(int(g) for g in re.findall(r"^\s*grow (\d+)", m.group(1), re.M))


def last_x(text: str, layers: set[str]) -> int:
    """The right edge (Magic units) of a .mag's rectangles on `layers`."""
    xs, cur = [], None
    for ln in text.splitlines():
        if m := re.match(r"<< (\w+) >>", ln):
            cur = m.group(1)
        elif cur in layers and ln.startswith("rect "):
            xs.append(int(ln.split()[3]))
    return max(xs)


def tap_row(cell: str, fills: int, folder: Path) -> tuple[str, dict[str, int]]:
    """A kit tap, `fills` kit fill_1 cells and the cell, no tap after it: (top, nm from the tap's
    p- and n-contact to the cell's last n- and p-diffusion: {'LU.2': .., 'LU.3': ..})."""
    text = mag_of(cell)
    (folder / f"{cell}.mag").write_text(text)
    tap_w, _ = site_size()
    top = f"{cell}_row{fills}"
    row = MagCell(top)
    row.uses.append(Use(TAP_CELL, "tap", 0, 0, path=str(TAP_PATH)))
    row.uses += [Use(FILL, f"f{k}", tap_w * (1 + k), 0, path=str(TAP_PATH))
                 for k in range(fills)]
    x = tap_w * (1 + fills)
    row.uses.append(Use(cell, "dut", x, 0))
    row.write(folder)
    tap = (TAP_PATH / f"{TAP_CELL}.mag").read_text()
    return top, {"LU.2": (x + last_x(text, {"ndiff", "ndiffc"})
                          - last_x(tap, {"psubdiffcont"})) * NM_PER_UNIT,
                 "LU.3": (x + last_x(text, {"pdiff", "pdiffc"})
                          - last_x(tap, {"nsubdiffcont"})) * NM_PER_UNIT}


REACH = {"LU.2": "ptap_reach", "LU.3": "ntap_reach"}


def edge_fills(cell: str, rule: str, folder: Path) -> int:
    """The most fill_1 cells after which the cell's diffusion of `rule` is still within reach."""
    reach = tech_reach(REACH[rule])
    _, d0 = tap_row(cell, 0, folder)
    return (reach - d0[rule]) // (site_size()[0] * NM_PER_UNIT)


@pytest.mark.parametrize("cell,past", [("c2_1", {"LU.2", "LU.3"}), ("c2d_1", {"LU.2"})])
def test_tap_reach_gate_at_its_edge(built, tmp_path, cell, past):
    """One site past the tap contact's reach fails the product's Magic DRC on the rule(s) whose
    diffusion is past it, and on nothing else; one site nearer passes; the fast style and the
    KLayout deck see neither."""
    reach = {r: tech_reach(layer) for r, layer in REACH.items()}
    assert reach == {"LU.2": 14915, "LU.3": 14915}    # the rule's 15 um, as the tech grows it
    k = min(edge_fills(cell, r, tmp_path) for r in past)
    site_nm = site_size()[0] * NM_PER_UNIT
    for fills, fails in ((k, False), (k + 1, True)):
        folder = tmp_path / f"k{fills}"
        folder.mkdir()
        top, dist = tap_row(cell, fills, folder)
        beyond = {r for r, d in dist.items() if d > reach[r]}
        assert beyond == (past if fails else set()), (fills, dist)
        if fails:    # just past: within one site of the reach
            assert all(dist[r] - reach[r] <= site_nm for r in past), dist
        n, errors = drc(top, folder, f"\nload {top}\ngds write {top}.gds")
        assert rules(errors) == beyond and (n > 0) == fails, (fills, dist, errors[:5])
        if fails:
            assert fast_drc(top, folder)[0] == 0
            assert run_klayout_drc(folder / f"{top}.gds", top, folder).count == 0


# ---------------------------------------------------------------- arrays and blocks
def test_array_without_its_inner_taps_fails_on_the_tap_rules(built, tmp_path, monkeypatch):
    """The array check on a row of c2_1 cells longer than two tap reaches with the taps between
    them taken out (the row maker patched to put taps at the ends only): its Magic DRC reports
    LU.2 and LU.3, its KLayout deck nothing."""
    w = width_of(mag_of("c2_1"))
    n = 12    # 12 x 3.22 um: the middle cells lie over 15 um from both end taps
    assert n * w * NM_PER_UNIT > 2 * tech_reach("ptap_reach")
    monkeypatch.setattr(abutment, "tapped_row", lambda seq, widths: [TAP_CELL, *seq, TAP_CELL])
    magic, klayout, errors = abutment.check_array(
        "lu", ["c2_1"] * n, {"c2_1": w}, TEST_BUILD / "cells", tmp_path / "lu")
    assert magic > 0 and klayout == 0, errors
    # the check keeps its first reasons: tap-reach rules, and nothing else
    assert rules(errors) and rules(errors) <= {"LU.2", "LU.3"}, errors


def test_block_signoff_drc_sees_a_missing_tap(built, tmp_path):
    """The blocks' signoff DRC (their GDS read, flattened, the same script) on c2_1's own GDS,
    which has no tap: the tap rules are reported."""
    from idleringbench.flow.signoff import magic_block
    gds = TEST_BUILD / "cells" / "c2_1" / "c2_1.gds"
    res = magic_block(gds, "c2_1", tmp_path)
    assert TAP_RULES <= rules(res.drc_errors), res.drc_errors[:5]
