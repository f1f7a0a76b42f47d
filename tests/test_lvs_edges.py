"""LVS alone at its edges: damaged copies of a built cell's two netlists, judged by the project's
LVS (check/lvs.py: compare).  The layout is untouched, so the copy's DRC is the build's: clean.

- Two ports exchanged in a `.subckt` line (the body unchanged) fail: every pair of every cell's
  ports in the layout-extracted netlist, and one pair in the schematic's.
- One device's W or L just past the kit setup's tolerance fails and just inside passes, wider
  and narrower: every device of every cell in the schematic netlist, the first device in the
  layout-extracted one.  The tolerance is read from the kit's netgen setup; past is 1.2x it,
  inside 0.8x it.
- The cases of `c-lvs-edges/case.json` under CASES (conftest.py), each damage read from its
  words; a case whose words are not understood fails.
The damages are patches on copies, written here; the product holds none.
"""
from __future__ import annotations

import itertools
import json
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES, NAMES
from idleringbench.check.lvs import compare, subckt_ports
from idleringbench.parallel import workers
from idleringbench.tech import DEVICES, NETGEN_SETUP

PORT_ORDER = "port order differs"


def kit_tolerance() -> dict[str, float]:
    """{'w': .., 'l': ..}: the tolerance the kit's netgen setup gives the class of our nfet."""
    text = NETGEN_SETUP.read_text()
    at = text.index(f"lappend devices {DEVICES.nfet}\n")
    line = next(l for l in text[at:].splitlines() if " tolerance " in l)
    tol = {k: float(v) for k, v in re.findall(r"\{([wl]) ([0-9.]+)\}", line)}
    assert set(tol) == {"w", "l"}, line
    return tol


TOL = kit_tolerance()


def edge_factors(prop: str) -> list[tuple[float, bool]]:
    """(factor, LVS passes) just past and just inside the tolerance of a property, on the wide
    side and on the narrow side."""
    t = TOL[prop]
    return [(1 + 1.2 * t, False), (1 + 0.8 * t, True), (1 - 1.2 * t, False), (1 - 0.8 * t, True)]


# ------------------------------------------------------------------------- damages (patches)
def exchange_ports(text: str, cell: str, a: str, b: str) -> str:
    """The netlist with ports a and b of its `.subckt <cell>` line exchanged, nothing else."""
    lines = text.splitlines(keepends=True)
    (i,) = [k for k, l in enumerate(lines) if l.split()[:2] == [".subckt", cell]]
    assert not lines[i + 1].startswith("+"), "a continued .subckt line"
    tok = lines[i].split()
    pa, pb = tok.index(a, 2), tok.index(b, 2)
    tok[pa], tok[pb] = tok[pb], tok[pa]
    lines[i] = " ".join(tok) + "\n"
    out = "".join(lines)
    assert out != text
    return out


def devices(text: str) -> list[int]:
    """Line numbers of the MOSFET instances (X lines whose model is a kit fet)."""
    return [k for k, l in enumerate(text.splitlines())
            if l[:1] in "Xx" and len(l.split()) > 5 and "fet_" in l.split()[5]]


def scale(text: str, line_no: int, prop: str, factor: float) -> str:
    """The netlist with `prop` (w or l, any case) of the device on line `line_no` times factor."""
    lines = text.splitlines(keepends=True)
    new, n = re.subn(rf"(?i)(?<=\s)({prop}=)([0-9.eE+-]+)",
                     lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.10g}", lines[line_no])
    assert n == 1, lines[line_no]
    lines[line_no] = new
    return "".join(lines)


def first_of(text: str, model: str) -> int:
    """The line of the first device of a kit model named without the kit's prefix (nfet_01v8:
    sky130_fd_pr__nfet_01v8, not special_nfet_01v8 nor nfet_01v8_lvt)."""
    lines = text.splitlines()
    return next(k for k in devices(text)
                if lines[k].split()[5] in (model, DEVICES.nfet.split("__")[0] + "__" + model))


# ------------------------------------------------------------------------- running a copy
@pytest.fixture
def lvs_copy(built, tmp_path):
    """lvs_copy(cell, layout=fn, schematic=fn): the verdict on copies of the built cell's
    layout-extracted and schematic netlists, each passed through its damage (or unchanged)."""
    runs = itertools.count()

    def run(cell: str, layout=None, schematic=None):
        rep = built[cell]
        assert rep.magic_drc == 0 and rep.klayout_drc == 0, rep.reasons   # the copy's DRC
        folder = tmp_path / f"{cell}-{next(runs)}"
        folder.mkdir()
        lay, sch = folder / f"{cell}.lvs.spice", folder / f"{cell}.sch.spice"
        for dst, fn in ((lay, layout), (sch, schematic)):
            text = (rep.folder / dst.name).read_text()
            dst.write_text(fn(text) if fn else text)
        return compare(cell, lay, sch, folder)
    return run


def verdicts(lvs_copy, cell: str, damages: list[dict]) -> list:
    """lvs_copy(cell, **d) for each d, a netgen run per core at a time (each in its folder)."""
    with ThreadPoolExecutor(max_workers=workers(len(damages))) as pool:
        return list(pool.map(lambda d: lvs_copy(cell, **d), damages))


def texts(built, cell):
    return ((built[cell].folder / f"{cell}.lvs.spice").read_text(),
            (built[cell].folder / f"{cell}.sch.spice").read_text())


# ------------------------------------------------------------------------- every cell
@pytest.mark.proves("ci.lvs")
@pytest.mark.parametrize("name", NAMES)
def test_ports_exchanged_fail(built, lvs_copy, name):
    """The copies unchanged match; each pair of ports exchanged in the layout's .subckt line
    fails on the port order (netgen itself pairs pins by name and matches), and so does the first
    and last port exchanged in the schematic's."""
    assert lvs_copy(name).ok
    lay, _ = texts(built, name)
    ports = subckt_ports(lay, name)
    pairs = list(itertools.combinations(ports, 2))
    damages = [{"layout": lambda t, a=a, b=b: exchange_ports(t, name, a, b)} for a, b in pairs]
    missed = [(pair, res.reasons) for pair, res in zip(pairs, verdicts(lvs_copy, name, damages))
              if res.ok or [r.startswith(PORT_ORDER) for r in res.reasons] != [True]]
    assert not missed, missed
    res = lvs_copy(name, schematic=lambda t: exchange_ports(t, name, ports[0], ports[-1]))
    assert not res.ok and [r.startswith(PORT_ORDER) for r in res.reasons] == [True], res.reasons


@pytest.mark.proves("ci.lvs")
@pytest.mark.parametrize("name", NAMES)
def test_device_size_at_the_tolerance(built, lvs_copy, name):
    """Every device's W and L in the schematic netlist, and the first device's in the layout's:
    just past the tolerance fails on a property error, just inside passes."""
    lay, sch = texts(built, name)
    places = [("schematic", k) for k in devices(sch)] + [("layout", devices(lay)[0])]
    assert len(places) > 1
    cases = [(side, k, prop, factor, should_pass) for side, k in places for prop in ("w", "l")
             for factor, should_pass in edge_factors(prop)]
    damages = [{side: lambda t, k=k, prop=prop, factor=factor: scale(t, k, prop, factor)}
               for side, k, prop, factor, _ in cases]
    wrong = [(case, res.reasons) for case, res in zip(cases, verdicts(lvs_copy, name, damages))
             if res.ok != case[-1]
             or (not res.ok and not any("propert" in r.lower() for r in res.reasons))]
    assert not wrong, wrong


def parallel_twin(text: str) -> int:
    """The line of the first device with a parallel twin: another of the same model, L and
    terminals (drain and source either way round)."""
    lines = text.splitlines()

    def key(k):
        t = lines[k].split()
        ends = tuple(sorted((t[1], t[3])))
        return ends, t[2], t[4], t[5], re.search(r"(?i)\sl=(\S+)", lines[k]).group(1)
    keys = [key(k) for k in devices(text)]
    return next(k for k, kk in zip(devices(text), keys) if keys.count(kk) > 1)


def test_kit_setup_alone_misses_a_finger(built, lvs_copy, monkeypatch):
    """Why the cells' setup turns the parallel merge off: with the kit's setup alone (check/lvs.py's
    cell_setup patched in this test's process), one of c2_2's parallel output devices at W just past the
    tolerance matches, as its share of the merged W is within it."""
    from idleringbench.check import lvs
    _, sch = texts(built, "c2_2")
    k = parallel_twin(sch)
    past = edge_factors("w")[0][0]
    assert not lvs_copy("c2_2", schematic=lambda t: scale(t, k, "w", past)).ok
    monkeypatch.setattr(lvs, "cell_setup", lambda folder: NETGEN_SETUP)
    assert lvs_copy("c2_2", schematic=lambda t: scale(t, k, "w", past)).ok


def test_netgen_alone_misses_a_port_exchange(lvs_copy, monkeypatch):
    """Why the port order is compared here: without that term (check/lvs.py's
    port_order_reason patched in this test's process), a copy with A and Y exchanged in the layout's .subckt line matches."""
    from idleringbench.check import lvs
    monkeypatch.setattr(lvs, "port_order_reason", lambda a, b: None)
    assert lvs_copy("c2_1", layout=lambda t: exchange_ports(t, "c2_1", "A", "Y")).ok


# ------------------------------------------------------------------------- the shared cases
CASE_FILE = CASES / "c-lvs-edges" / "case.json"
SIDE = {"layout-extracted": "layout", "schematic": "schematic"}


def damage_of(case: dict):
    """(side, damage function) from a case's words; ValueError for words not understood."""
    words, cell = case["damage"], case["cell"]
    m = re.search(r"in the (layout-extracted|schematic) netlist's \.subckt line, ports (\S+) and "
                  r"(\S+) exchange places", words)
    if m:
        side, a, b = SIDE[m.group(1)], m.group(2), m.group(3)
        return side, lambda t: exchange_ports(t, cell, a, b)
    m = re.search(r"\b([wlWL]) of the first (\S+) in the (layout-extracted|schematic) netlist "
                  r"multiplied by ([0-9.]+)", words)
    if m:
        prop, model, side, factor = m.group(1).lower(), m.group(2), SIDE[m.group(3)], \
            float(m.group(4))
        return side, lambda t: scale(t, first_of(t, model), prop, factor)
    raise ValueError(f"damage not understood: {words!r}")


def load_cases() -> list:
    data = json.loads(CASE_FILE.read_text())
    return [pytest.param(c, id=f"{i}-{c['cell']}") for i, c in enumerate(data["cases"])]


@pytest.mark.proves("ci.lvs")
@pytest.mark.parametrize("case", load_cases())
def test_shared_case(lvs_copy, case):
    expect = {"LVS fails": False, "LVS passes": True}[case["expect"]]
    side, fn = damage_of(case)
    res = lvs_copy(case["cell"], **{side: fn})
    assert res.ok == expect, (case, res.reasons)


def test_case_words_read(tmp_path):
    """Each form of the case words is read to the damage it names; other words fail."""
    lay = ".subckt c A B Y VGND\nX0 Y A VGND VGND sky130_fd_pr__special_nfet_01v8 w=0.36 " \
          "l=0.15\nX1 Y B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n"
    side, fn = damage_of({"cell": "c", "damage": "in the layout-extracted netlist's .subckt "
                          "line, ports A and Y exchange places (the body is unchanged)"})
    assert side == "layout" and fn(lay).splitlines()[0] == ".subckt c Y B A VGND"
    side, fn = damage_of({"cell": "c", "damage": "l of the first nfet_01v8 in the schematic "
                          "netlist multiplied by 1.5 (x)"})
    assert side == "schematic"
    assert fn(lay).splitlines()[1:3] == [lay.splitlines()[1], "X1 Y B VGND VGND "
                                         "sky130_fd_pr__nfet_01v8 w=0.42 l=0.225"]
    for words in ("ports A and Y swapped", "w of the first nfet multiplied", ""):
        with pytest.raises(ValueError):
            damage_of({"cell": "c", "damage": words})


def test_tolerance_and_factors_from_the_kit():
    """The factors follow the kit's setup (1 % there: 1.012 and 0.988 past, 1.008 and 0.992
    inside)."""
    assert TOL == {"w": 0.01, "l": 0.01}
    for prop in ("w", "l"):
        assert [f for f, _ in edge_factors(prop)] == pytest.approx([1.012, 1.008, 0.988, 0.992])
        assert [ok for _, ok in edge_factors(prop)] == [False, True, False, True]
