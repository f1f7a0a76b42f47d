"""Corner model decks that load fast: the `.lib <corner>` section of the kit's combined library,
expanded into absolute `.include` lines (0.4 s a session instead of 4 s, identical models)."""
from __future__ import annotations

import re
from pathlib import Path

from ..tech import CORNERS as TECH_CORNERS, HD, PDK_DIR

# Corners: the named ones of tech.CORNERS (CI runs tt and ss) and every voltage/temperature point
# the kit characterises hd at, read from its Liberty file names (`make corners`).
def _kit_corners() -> dict:
    out = {}
    for f in sorted((HD / "lib").glob("sky130_fd_sc_hd__*.lib")):
        m = re.fullmatch(r"sky130_fd_sc_hd__(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d+)\.lib", f.name)
        if m:
            temp = -float(m.group(3)) if m.group(2) else float(m.group(3))
            out[f.name[len("sky130_fd_sc_hd__"):-4]] = (m.group(1), temp,
                                                      float(f"{m.group(4)}.{m.group(5)}"))
    return out


CORNERS = {**TECH_CORNERS, **_kit_corners()}

class UnknownCorner(KeyError):
    def __str__(self):
        return f"unknown corner {self.args[0]!r}; known: {', '.join(CORNERS)}"


def corner(name: str):
    """(process, temperature C, VDD V) of a corner, or a clear error."""
    try:
        return CORNERS[name]
    except KeyError:
        raise UnknownCorner(name) from None


def model_deck(name: str, folder: Path) -> Path:
    process, _, _ = corner(name)
    root = PDK_DIR / "libs.tech" / "combined"
    text = (root / "sky130.lib.spice").read_text()
    m = re.search(rf"^\.lib {process}\n(.*?)^\.endl", text, re.S | re.M)
    if not m:
        raise RuntimeError(f"section .lib {process} not found in the kit's sky130.lib.spice")
    lines = [f"* models for corner {name}, expanded from {root / 'sky130.lib.spice'} .lib {process}"]
    for line in m.group(1).splitlines():
        if line.startswith(".include"):
            f = line.split(None, 1)[1].strip().strip('"')
            lines.append(f'.include "{root / f}"')
        elif line.startswith(".param"):
            lines.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"models_{name}.spice"
    out.write_text("\n".join(lines) + "\n")
    return out
