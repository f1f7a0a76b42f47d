"""Pin access from the router's side: can a met1 landing reach each signal pin of a macro?

A pin drawn only on li1 is reached by an mcon with a met1 pad (the kit's L1M1_PR vias); OpenROAD's
detailed router stops with DRT-0073 when no access point exists (layout.pinaccess models which it
tries). This finds such pins from the LEF in a second, before a 2-minute flow, and names them."""
from __future__ import annotations

import re
from pathlib import Path

from ..layout import pinaccess
from ..layout.geometry import Rect
from ..tech import NM_PER_UNIT, row as hd_row


def _rects(body: str) -> list[tuple[str, Rect]]:
    out, layer = [], None
    for line in body.splitlines():
        line = line.strip()
        if line.startswith("LAYER"):
            layer = line.split()[1]
        elif line.startswith("RECT"):
            out.append((layer, Rect(*(round(float(v) * 1000 / NM_PER_UNIT)
                                      for v in line.split()[1:5]))))
    return out


def _gap(a: Rect, b: Rect) -> float:
    """Euclidean gap between two rectangles (the router's spacing check); < 0 when they overlap."""
    dx = max(b.x0 - a.x1, a.x0 - b.x1)
    dy = max(b.y0 - a.y1, a.y0 - b.y1)
    if dx < 0 and dy < 0:
        return -1.0
    return (max(dx, 0) ** 2 + max(dy, 0) ** 2) ** 0.5


def access_points(body: str, first: bool = False) -> dict[str, int]:
    """Signal pin -> number of access points on its li1 shapes (-1: the pin has met1); with
    `first`, counting stops at one."""
    pins = {m.group(1): _rects(m.group(2))
            for m in re.finditer(r"^\s*PIN (\S+)(.*?)^\s*END \1\s*$", body, re.S | re.M)}
    om = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", body, re.S | re.M)
    obs = _rects(om.group(1)) if om else []
    row = hd_row()
    out = {}
    for pin, shapes in pins.items():
        if pin in ("VPWR", "VGND", "VPB", "VNB"):
            continue
        if any(layer == "met1" for layer, _ in shapes):
            out[pin] = -1
            continue
        foreign = [r for layer, r in obs if layer == "met1"]
        foreign += [r for p, sh in pins.items() if p != pin for layer, r in sh if layer == "met1"]
        out[pin] = pinaccess.count([r for layer, r in shapes if layer == "li1"], foreign, row,
                                   _gap, first)
    return out


def macro_sizes(lef: Path) -> dict[str, tuple[float, float]]:
    """{macro: (width, height)} in um."""
    return {m.group(1): (float(m.group(3)), float(m.group(4))) for m in re.finditer(
        r"^MACRO (\S+)(.*?)SIZE ([\d.]+) BY ([\d.]+)", lef.read_text(), re.S | re.M)}


def unreachable_pins(lef: Path, macros: list[str] | None = None) -> dict[str, list[str]]:
    """{macro: [pins without any met1 landing]} for the macros of a LEF file."""
    text = lef.read_text()
    bad = {}
    for m in re.finditer(r"^MACRO (\S+)(.*?)^END \1\s*$", text, re.S | re.M):
        if macros is not None and m.group(1) not in macros:
            continue
        pins = [p for p, n in access_points(m.group(2), first=True).items() if n == 0]
        if pins:
            bad[m.group(1)] = pins
    return bad
