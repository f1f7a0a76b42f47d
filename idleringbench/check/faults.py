"""Seeded faults: damaged copies of a cell's layout that a check must catch.

Each fault takes the built cell (its MagCell and the net of every routed shape) and returns a
damaged MagCell and the check that must fail on it.
"""
from __future__ import annotations

import copy
from dataclasses import dataclass

from ..layout.geometry import Rect
from ..tech import RULES as R


@dataclass
class Fault:
    name: str
    expect: str      # "drc" (both decks) or "lvs"
    what: str


def _copy(mag):
    m = copy.deepcopy(mag)
    m.shapes = {k: list(v) for k, v in mag.shapes.items()}
    return m


def spacing_cut(cell, mag):
    """Bring two li1 shapes to 0.10 um apart (li.3 asks 0.17): the closest legal facing pair."""
    m = _copy(mag)
    li = m.shapes["locali"]
    best = None
    for a in li:
        for b in li:
            if a is b or a.x1 >= b.x0:
                continue
            if min(a.y1, b.y1) - max(a.y0, b.y0) < R.li_w:  # must face each other
                continue
            gap = b.x0 - a.x1
            if gap < R.li_s or (best is not None and gap >= best[0]):
                continue
            # the gap must be empty: routed wires are unions of overlapping rects, and a pair
            # already bridged by li1 of its own net gives no spacing error when widened
            g = Rect(a.x1, max(a.y0, b.y0), b.x0, min(a.y1, b.y1))
            if any(c.x0 < g.x1 and g.x0 < c.x1 and c.y0 < g.y1 and g.y0 < c.y1 for c in li):
                continue
            best = (gap, a, b)
    if best is None:
        raise RuntimeError(f"{cell.name}: no facing li1 pair to cut")
    _, a, b = best
    y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
    li.append(Rect(a.x1, y0, b.x0 - 20, y1))     # 20 units = 0.10 um short of b
    return m, Fault("spacing_cut", "drc", f"li1 widened to 0.10 um from its neighbour at y={y0}")


def contact_removed(cell, mag, net=None):
    """Remove every diffusion contact of one strap (the node's only contact on that diffusion)."""
    m = _copy(mag)
    net = net or cell.outputs[0]
    strap = next(s for s in cell.placement.straps if s.net == net and s.row in ("n", "np"))
    for layer, diff in (("ndiffc", "ndiff"), ("pdiffc", "pdiff")):
        keep = []
        for r in m.shapes.get(layer, []):
            if strap.li.x0 <= r.x0 and r.x1 <= strap.li.x1 and layer == "ndiffc":
                m.shapes[diff].append(r)   # the diffusion stays, its contact goes
            else:
                keep.append(r)
        m.shapes[layer] = keep
    return m, Fault("contact_removed", "lvs", f"n-diffusion contact of {net} removed")


def node_cut(cell, mag, net=None):
    """Remove the routed met1 (or, if none, li1) of an inner node, splitting it."""
    m = _copy(mag)
    pins = set(cell.pins)
    fixed_all = set(cell.placement.shapes)
    inner = sorted({n for l, r, n in cell.nets if n not in pins and (l, r, n) not in fixed_all
                    and l in ("metal1", "locali")})
    if net is None:
        if not inner:
            raise RuntimeError(f"{cell.name}: no routed inner node to cut")
        net = inner[0]
    for layer in ("metal1", "locali"):
        mine = {r for l, r, n in cell.nets if l == layer and n == net}
        fixed = {r for l, r, n in cell.placement.shapes if l == layer}
        cut = mine - fixed
        if cut:
            m.shapes[layer] = [r for r in m.shapes[layer] if r not in cut]
            if layer == "metal1":
                m.shapes["viali"] = [r for r in m.shapes["viali"]
                                     if not any(c.touches(r) for c in cut) or r.y0 < 0 or r.y1 > 544]
            return m, Fault("node_cut", "lvs", f"{layer} wiring of {net} removed")
    raise RuntimeError(f"{cell.name}: net {net} has no routed wiring to cut")


def width_changed(cell, mag):
    """Narrow the first nfet by 0.05 um at its top edge (a W property error for netgen)."""
    m = _copy(mag)
    dev = min(m.shapes["scnmos"], key=lambda r: r.x0)
    narrow = Rect(dev.x0, dev.y0, dev.x1, dev.y1 - 10)
    for layer in ("scnmos", "ndiff"):
        m.shapes[layer] = [narrow if r == dev else r for r in m.shapes[layer]]
    return m, Fault("width_changed", "lvs", "first nfet 0.05 um narrower")


GENERIC = {"spacing_cut": spacing_cut, "contact_removed": contact_removed,
           "node_cut": node_cut, "width_changed": width_changed}


def pins_swapped(cell, mag, a="A", b="B"):
    """Exchange the labels of two input pins (the wires stay): an asymmetric cell must fail LVS."""
    m = _copy(mag)
    m.labels = [copy.copy(lb) for lb in mag.labels]
    for lb in m.labels:
        if lb.text == a:
            lb.text = b
        elif lb.text == b:
            lb.text = a
    return m, Fault("pins_swapped", "lvs", f"{a} and {b} exchanged")


# The request's named faults: (cell, fault function, arguments)
NAMED = {
    "ac2p_1 A/B swapped": ("ac2p_1", pins_swapped, {"a": "A", "b": "B"}),
    "c2k_1 keeper node cut": ("c2k_1", node_cut, {"net": "x"}),
    "mutex2_1 filter output contact removed": ("mutex2_1", contact_removed, {"net": "G1"}),
}
