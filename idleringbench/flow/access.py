"""Pin access from the router's side: can a met1 landing reach each signal pin of a macro?

A pin drawn only on li1 is reached by an mcon with a met1 pad (m1.4/m1.5 enclosure, the kit's
L1M1_PR vias), and that pad must keep m1.2 spacing from every other met1 shape of the cell (its OBS
and other pins). OpenROAD's detailed router stops with DRT-0073 when no such place exists; this
finds it from the LEF in a second, before a 2-minute flow, and names the pins."""
from __future__ import annotations

import re
from pathlib import Path

from ..tech import RULES as R, to_um

STEP = 0.005   # the manufacturing grid, um


def _rects(body: str) -> list[tuple[str, tuple[float, float, float, float]]]:
    out, layer = [], None
    for line in body.splitlines():
        line = line.strip()
        if line.startswith("LAYER"):
            layer = line.split()[1]
        elif line.startswith("RECT"):
            out.append((layer, tuple(float(v) for v in line.split()[1:5])))
    return out


def _gap(a, b) -> float:
    """Euclidean gap between two rectangles; negative when they overlap."""
    dx = max(b[0] - a[2], a[0] - b[2])
    dy = max(b[1] - a[3], a[1] - b[3])
    if dx < 0 and dy < 0:
        return -1.0
    return (max(dx, 0) ** 2 + max(dy, 0) ** 2) ** 0.5


def access_points(body: str, first: bool = False) -> dict[str, int]:
    """Signal pin -> number of legal mcon+met1 landings on its li1 shapes (-1: the pin has met1);
    with `first`, counting stops at one."""
    pins = {m.group(1): _rects(m.group(2))
            for m in re.finditer(r"^\s*PIN (\S+)(.*?)^\s*END \1\s*$", body, re.S | re.M)}
    om = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", body, re.S | re.M)
    obs = _rects(om.group(1)) if om else []
    cut, s = to_um(R.mcon), to_um(R.m1_s)
    pads = ((to_um(R.m1_enc2), to_um(R.m1_enc)), (to_um(R.m1_enc), to_um(R.m1_enc2)))
    out = {}
    for pin, shapes in pins.items():
        if pin in ("VPWR", "VGND", "VPB", "VNB"):
            continue
        if any(layer == "met1" for layer, _ in shapes):
            out[pin] = -1
            continue
        foreign = [r for layer, r in obs if layer == "met1"]
        foreign += [r for p, sh in pins.items() if p != pin for layer, r in sh if layer == "met1"]
        n = 0
        for layer, r in shapes:
            if layer != "li1" or (first and n):
                continue
            reach = 2 * cut + s   # only met1 this close to the li1 shape can touch a pad on it
            near = [f for f in foreign if _gap(r, f) < reach]
            nx = int(round((r[2] - r[0] - cut) / STEP))
            ny = int(round((r[3] - r[1] - cut) / STEP))
            for i in range(nx + 1):
                for j in range(ny + 1):
                    x, y = r[0] + i * STEP, r[1] + j * STEP
                    for ex, ey in pads:
                        pad = (x - ex, y - ey, x + cut + ex, y + cut + ey)
                        if all(_gap(pad, f) >= s - 1e-9 for f in near):
                            n += 1
                            if first:
                                break
                    if first and n:
                        break
                if first and n:
                    break
        out[pin] = n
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
