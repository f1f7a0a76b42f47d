"""lib/idleringbench.lef: one MACRO per cell, every shape written by Magic's `lef write` from the
built layout (build/cells/<cell>/<cell>.mag).

Magic puts the li1 rails and the li1 straps that touch them into VPWR/VGND (docs/toolchain.md,
'Magic: extraction and LEF');
the kit's cells have their supply pins on met1 only, with that li1 in OBS, so a router connects
the rails on met1 and never through li1. Magic's `lef write -toplayer` gives exactly those met1
supply ports; the signal pins keep every layer of the plain `lef write` (li1 and the met1 a net
may have), and the supply li1 the plain write had in its pins moves to OBS. Nothing is drawn here:
each RECT is one of Magic's, only regrouped."""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..check.magic import ToolError, run_magic
from ..rundir import run_folder

HEADER = ['VERSION 5.7 ;', '  NOWIREEXTENSIONATPIN ON ;', '  DIVIDERCHAR "/" ;',
          '  BUSBITCHARS "[]" ;']
SUPPLY_ON_MET1 = ("VPWR", "VGND")
Rect = tuple[float, float, float, float]


@dataclass
class Pin:
    head: list[str]                                   # DIRECTION, USE, ANTENNA... lines
    ports: dict[str, list[Rect]] = field(default_factory=dict)   # layer -> rects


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


@dataclass
class Macro:
    name: str
    head: list[str]                                   # CLASS ... SITE lines
    pins: dict[str, Pin] = field(default_factory=dict)
    obs: dict[str, list[Rect]] = field(default_factory=dict)

    @property
    def size(self) -> tuple[float, float]:
        for line in self.head:
            m = re.match(r"\s*SIZE ([\d.]+) BY ([\d.]+)", line)
            if m:
                return float(m.group(1)), float(m.group(2))
        raise ValueError(f"{self.name}: no SIZE")

    def text(self) -> str:
        L = [f"MACRO {self.name}", *self.head]
        for name, pin in self.pins.items():
            L += [f"  PIN {name}", *pin.head, "    PORT"]
            L += _layers(pin.ports)
            L += ["    END", f"  END {name}"]
        if self.obs:
            L += ["  OBS", *_layers(self.obs), "  END"]
        L.append(f"END {self.name}")
        return "\n".join(L) + "\n"


def _layers(shapes: dict[str, list[Rect]]) -> list[str]:
    out = []
    for layer, rects in shapes.items():
        out.append(f"      LAYER {layer} ;")
        out += [f"        RECT {r[0]:.3f} {r[1]:.3f} {r[2]:.3f} {r[3]:.3f} ;" for r in rects]
    return out


def _shapes(lines: list[str], where: str) -> dict[str, list[Rect]]:
    out: dict[str, list[Rect]] = {}
    layer = None
    for line in lines:
        w = line.split()
        if not w:
            continue
        if w[0] == "LAYER":
            layer = w[1]
            out.setdefault(layer, [])
        elif w[0] == "RECT":
            if layer is None or len(w) != 6:
                raise ValueError(f"{where}: bad line {line.strip()!r}")
            out[layer].append(tuple(float(v) for v in w[1:5]))
        else:
            raise ValueError(f"{where}: unexpected {line.strip()!r}")
    return out


def parse_lef(text: str) -> dict[str, Macro]:
    """Every MACRO of a LEF as written by Magic (or by write_lef below)."""
    macros = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\n", text, re.S | re.M):
        name, body = m.group(1), m.group(2)
        first = re.search(r"^  (PIN|OBS)\b", body, re.M)
        head = body[:first.start() if first else len(body)].rstrip("\n").splitlines()
        mac = Macro(name, head)
        for pm in re.finditer(r"^  PIN (\S+)\n(.*?)^    PORT\n(.*?)^    END\n^  END \1\n", body,
                              re.S | re.M):
            mac.pins[pm.group(1)] = Pin(pm.group(2).rstrip("\n").splitlines(),
                                        _shapes(pm.group(3).splitlines(), f"{name}/{pm.group(1)}"))
        om = re.search(r"^  OBS\n(.*?)^  END\n", body, re.S | re.M)
        if om:
            mac.obs = _shapes(om.group(1).splitlines(), f"{name}/OBS")
        macros[name] = mac
    return macros


def magic_lef(names: list[str], cell_dir: Path, folder: Path) -> dict[str, tuple[Path, Path]]:
    """One Magic session: for each cell the plain `lef write` and the `-toplayer` one."""
    folder.mkdir(parents=True, exist_ok=True)
    out, script = {}, []
    for n in names:
        mag = (cell_dir / n / f"{n}.mag").resolve()
        if not mag.exists():
            raise FileNotFoundError(f"{mag} missing: run `idleringbench cells {n}` first")
        plain, top = folder / f"{n}.lef", folder / f"{n}.top.lef"
        for p in (plain, top):
            p.unlink(missing_ok=True)
        # a loaded cell is the edit cell; `select clear` so that lef write never takes a selection
        script += [f"load {mag.with_suffix('')}", "select clear",
                   f"lef write {plain.name}", f"lef write {top.name} -toplayer"]
        out[n] = (plain, top)
    log = run_magic("\n".join(script) + '\nputs "DONE"', folder, "lef")
    missing = [n for n, (a, b) in out.items() if not (a.exists() and b.exists())]
    if "DONE" not in log or missing:
        raise ToolError(f"Magic lef write failed for {', '.join(missing) or 'the session'}; "
                        f"see {folder / 'lef.log'}")
    return out


def merged_macro(name: str, plain: Path, top: Path) -> Macro:
    """Magic's plain macro with the supply pins of its -toplayer write (see the module doc)."""
    p = parse_lef(plain.read_text()).get(name)
    t = parse_lef(top.read_text()).get(name)
    if p is None or t is None:
        raise ToolError(f"no MACRO {name} in {plain} / {top}")
    for s in SUPPLY_ON_MET1:
        if s not in p.pins or s not in t.pins:
            raise ToolError(f"{name}: Magic wrote no PIN {s}")
        if set(t.pins[s].ports) != {"met1"}:
            raise ToolError(f"{name}: -toplayer gave {s} on {sorted(t.pins[s].ports)}, not met1")
        for layer, rects in p.pins[s].ports.items():
            if layer != "met1":
                p.obs.setdefault(layer, []).extend(rects)
        p.pins[s] = t.pins[s]
    return p


def _labels(mag: Path) -> dict[str, Rect]:
    """Port label of each li1 pin of a .mag (um)."""
    from ..tech import to_um
    out = {}
    for line in mag.read_text().splitlines():
        w = line.split()
        if w[:1] == ["rlabel"] and w[1] == "locali":
            out[w[-1]] = tuple(to_um(int(v)) for v in w[3:7])
    return out


def _minus(r: Rect, c: Rect) -> list[Rect]:
    """r less the rectangle c, as up to four rectangles."""
    if c[0] >= r[2] or c[2] <= r[0] or c[1] >= r[3] or c[3] <= r[1]:
        return [r]
    out = []
    if r[1] < c[1]:
        out.append((r[0], r[1], r[2], c[1]))
    if c[3] < r[3]:
        out.append((r[0], c[3], r[2], r[3]))
    y0, y1 = max(r[1], c[1]), min(r[3], c[3])
    if r[0] < c[0]:
        out.append((r[0], y0, c[0], y1))
    if c[2] < r[2]:
        out.append((c[2], y0, r[2], y1))
    return out


def pin_strips(macro: Macro, mag: Path) -> Macro:
    """A signal pin drawn only on li1 offers a block's router its label alone, the access
    strip the cell router kept every via1 pad clear of (layout.pinaccess.strip); the rest of
    its li1 goes to OBS, as the kit keeps li1 it does not offer as a pin. On a pin with met1 the
    router reaches the met1: it stays whole."""
    labels = _labels(mag)
    for name, pin in macro.pins.items():
        if set(pin.ports) != {"li1"} or name not in labels:
            continue
        strip = labels[name]
        rest = [piece for r in pin.ports["li1"] for piece in _minus(r, strip)]
        pin.ports["li1"] = [strip]
        macro.obs.setdefault("li1", []).extend(rest)
    return macro


def write_lef(names: list[str], cell_dir: Path, path: Path, work: Path) -> Path:
    """The library LEF (atomically: a temp file renamed over the old one); Magic's LEF in a
    run folder of its own, put in place as `work`."""
    with run_folder(work) as folder:
        files = magic_lef(sorted(names), cell_dir, folder)
        for n, (plain, _) in files.items():
            add_cut_obstructions(plain, cell_dir / n / f"{n}.mag")
        parts = ["\n".join(HEADER)]
        for n in sorted(names):
            macro = pin_strips(merged_macro(n, *files[n]), cell_dir / n / f"{n}.mag")
            parts.append(macro.text().rstrip("\n"))
    parts.append("END LIBRARY\n")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + f".tmp{os.getpid()}")
    tmp.write_text("\n".join(parts))
    tmp.replace(path)
    return path


# LEF layer -> Magic paint layer (sky130A tech)
MAG_LAYER = {"li1": "locali", "met1": "metal1", "nwell": "nwell", "pwell": "pwell"}


def net_geometry(cell, mag) -> dict[tuple[str, str], list]:
    """(Magic layer, net) -> rects (Magic units) of the layout: the shapes create_layout()
    attributed to each net, and every painted shape under a port label (rails, wells)."""
    geo: dict[tuple[str, str], list] = {}
    for layer, r, net in cell.nets:
        geo.setdefault((layer, net), []).append(r)
    for lab in mag.labels:
        for r in mag.shapes.get(lab.layer, []):
            if r.x0 <= lab.rect.x1 and lab.rect.x0 <= r.x1 and r.y0 <= lab.rect.y1 and lab.rect.y0 <= r.y1:
                geo.setdefault((lab.layer, lab.text), []).append(r)
    return geo


def _covered(box, rects) -> bool:
    """Is the integer box (x0, y0, x1, y1) inside the union of rects?"""
    x0, y0, x1, y1 = box
    clip = [(max(x0, r.x0), max(y0, r.y0), min(x1, r.x1), min(y1, r.y1)) for r in rects]
    clip = [c for c in clip if c[0] < c[2] and c[1] < c[3]]
    xs = sorted({x0, x1, *(c[0] for c in clip), *(c[2] for c in clip)})
    ys = sorted({y0, y1, *(c[1] for c in clip), *(c[3] for c in clip)})
    for xa, xb in zip(xs, xs[1:]):
        for ya, yb in zip(ys, ys[1:]):
            if not any(c[0] <= xa and xb <= c[2] and c[1] <= ya and yb <= c[3] for c in clip):
                return False
    return True


def pins_off_geometry(macro: Macro, cell, mag) -> list[str]:
    """Every pin shape of the macro must lie on the layout's geometry of that pin's net, on the
    same layer; the cell's every pin must be there. Returns the violations (empty: good)."""
    from ..tech import NM_PER_UNIT
    per_um = 1000 / NM_PER_UNIT
    geo = net_geometry(cell, mag)
    errors = [f"{cell.name}: pin {p} missing" for p in cell.pins if p not in macro.pins]
    for name, pin in macro.pins.items():
        if name not in cell.pins:
            errors.append(f"{cell.name}: LEF pin {name} is not a pin of the cell")
            continue
        for layer, rects in pin.ports.items():
            ml = MAG_LAYER.get(layer)
            for r in rects:
                box = tuple(round(v * per_um) for v in r)
                if ml is None or not _covered(box, geo.get((ml, name), [])):
                    errors.append(f"{cell.name}: {name} {layer} RECT {r} is not on the net's shapes")
    return errors
