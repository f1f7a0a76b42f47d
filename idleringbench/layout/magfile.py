"""A cell's shapes, labels and properties, written as Magic `.mag` text."""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from ..tech import PDK
from .geometry import Rect

# Paint order matters: Magic composes poly over diffusion into its own transistor type, so the
# standard-cell device types (scnmos/scpmoshvt, which carry areaid.standardc) are painted after poly,
# and contacts after the layers they join.
PAINT_ORDER = [
    "nwell", "pwell", "ndiff", "pdiff", "poly", "scnmos", "scpmoshvt",
    "ndiffc", "pdiffc", "polycont", "locali", "viali", "metal1",
]


@dataclass
class Label:
    layer: str
    rect: Rect
    text: str
    port: int | None = None
    use: str = "signal"          # signal | power | ground
    direction: str = "input"     # input | output | bidirectional


@dataclass
class Use:
    """A reference (`use`) of another cell, e.g. a kit tap in a check wrapper."""
    cell: str
    inst: str
    x: int
    y: int
    mirror_y: bool = False
    path: str | None = None
    transform: tuple | None = None   # full Magic transform (a b c d e f), overrides x/y/mirror


@dataclass
class MagCell:
    name: str
    shapes: dict[str, list[Rect]] = field(default_factory=lambda: defaultdict(list))
    labels: list[Label] = field(default_factory=list)
    uses: list[Use] = field(default_factory=list)
    properties: dict[str, str] = field(default_factory=dict)

    def add(self, layer: str, r: Rect) -> None:
        if layer not in PAINT_ORDER:
            raise ValueError(f"unknown paint layer {layer}")
        self.shapes[layer].append(r)

    def text(self) -> str:
        out = ["magic", f"tech {PDK}", "magscale 1 2", "timestamp 0"]
        for layer in PAINT_ORDER:
            rects = self.shapes.get(layer)
            if rects:
                out.append(f"<< {layer} >>")
                for r in sorted(set(rects), key=lambda r: (r.y0, r.x0, r.y1, r.x1)):
                    out.append(f"rect {r.x0} {r.y0} {r.x1} {r.y1}")
        for u in self.uses:
            out.append(f"use {u.cell}  {u.inst}" + (f" {u.path}" if u.path else ""))
            out.append("timestamp 0")
            if u.transform:
                out.append("transform " + " ".join(str(v) for v in u.transform))
            elif u.mirror_y:
                # the use's box is its own bbox; mirroring about the x axis shifts it by its height
                out.append(f"transform 1 0 {u.x} 0 -1 {u.y}")
            else:
                out.append(f"transform 1 0 {u.x} 0 1 {u.y}")
            out.append("box 0 0 1 1")
        if self.labels:
            out.append("<< labels >>")
            for lb in self.labels:
                r = lb.rect
                out.append(f"rlabel {lb.layer} s {r.x0} {r.y0} {r.x1} {r.y1} 0 {lb.text}")
                if lb.port is not None:
                    out.append(f"port {lb.port} nsew {lb.use} {lb.direction}")
        if self.properties:
            out.append("<< properties >>")
            for k, v in self.properties.items():
                out.append(f"string {k} {v}")
        out.append("<< end >>")
        return "\n".join(out) + "\n"

    def write(self, folder: Path) -> Path:
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.mag"
        tmp = path.with_suffix(".mag.tmp")
        tmp.write_text(self.text())
        tmp.replace(path)
        return path
