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


def add_cut_obstructions(lef: Path, mag: Path) -> None:
    """Add every mcon of the cell to its macro's OBS. Magic 8.3.629's `lef write` leaves contacts
    out (fixed in 8.3.684), so OpenROAD cannot see the cell's own mcons and may drop an L1M1 via
    against one (a 0.17 x 0.34 mcon: ct.1/ct.2 in the block); the kit's LEFs list them too."""
    from ..tech import to_um
    text, cuts, layer = mag.read_text(), [], None
    for line in text.splitlines():
        if line.startswith("<< "):
            layer = line[3:-3]
        elif layer == "viali" and line.startswith("rect "):
            cuts.append([to_um(int(v)) for v in line.split()[1:5]])
    if not cuts:
        return
    body = "      LAYER mcon ;\n" + "".join(
        f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;\n" for a, b, c, d in cuts)
    out = lef.read_text()
    m = re.search(r"^  OBS[ \t]*\n(.*?)^  END[ \t]*$", out, re.S | re.M)
    if m:
        out = out[:m.end(1)] + body + out[m.end(1):]
    else:
        end = re.search(r"^END (?!LIBRARY)\S+[ \t]*$", out, re.M).start()
        out = out[:end] + "  OBS\n" + body + "  END\n" + out[end:]
    tmp = lef.with_suffix(".lef.tmp")
    tmp.write_text(out)
    tmp.replace(lef)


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
