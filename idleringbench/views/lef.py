"""lib/idleringbench.lef: the MACROs Magic's `lef write` made from each cell's layout, merged."""
from __future__ import annotations

import re
from pathlib import Path

HEADER = ['VERSION 5.7 ;', 'NOWIREEXTENSIONATPIN ON ;', 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;']


def macro_text(lef: Path) -> str:
    text = lef.read_text()
    m = re.search(r"^MACRO .*?^END \S+\s*$", text, re.S | re.M)
    if not m:
        raise RuntimeError(f"no MACRO in {lef}")
    return m.group(0).rstrip() + "\n"


def write_lef(names: list[str], cell_dir: Path, path: Path) -> Path:
    parts = ["\n".join(HEADER), ""]
    for n in sorted(names):
        parts.append(macro_text(cell_dir / n / f"{n}.lef"))
    parts.append("END LIBRARY\n")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    return path


def parse_lef(path: Path) -> dict:
    """{macro: {"size": (w, h), "pins": {pin: [(layer, (x0, y0, x1, y1))]}, "obs": [...]}}"""
    out = {}
    text = path.read_text()
    for m in re.finditer(r"^MACRO (\S+)(.*?)^END \1", text, re.S | re.M):
        name, body = m.group(1), m.group(2)
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
        pins = {}
        for pm in re.finditer(r"^\s*PIN (\S+)(.*?)^\s*END \1", body, re.S | re.M):
            shapes, layer = [], None
            for line in pm.group(2).splitlines():
                line = line.strip()
                if line.startswith("LAYER"):
                    layer = line.split()[1]
                elif line.startswith("RECT"):
                    shapes.append((layer, tuple(float(v) for v in line.split()[1:5])))
            pins[pm.group(1)] = shapes
        out[name] = {"size": (float(size.group(1)), float(size.group(2))), "pins": pins}
    return out
