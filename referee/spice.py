"""ngspice decks for the referee: the kit's models by `.lib`, a cell flattened under a prefix,
results read from `print` lines.  Of the package it checks it uses only the process runner
(idleringbench.tools: hang guard, one thread, the tool stopped with its caller)."""
from __future__ import annotations

import os
import re
from pathlib import Path

from idleringbench import tools

POWER = ("VPWR", "VPB")      # the kit's supply and n-well pins: the current drawn is the cell's
GROUND = ("VGND", "VNB")


def kit_models() -> Path:
    """The kit's combined model library (`.lib <file> <process>` selects a corner's section), under
    $PDK_ROOT/$PDK as the machine gives them."""
    path = (Path(os.environ.get("PDK_ROOT", "$PDK_ROOT")) / os.environ.get("PDK", "sky130A")
            / "libs.tech" / "combined" / "sky130.lib.spice")
    if not path.is_file():
        raise FileNotFoundError(f"no kit model library {path} (set PDK_ROOT and PDK)")
    return path


def read_subckt(path: Path, name: str) -> tuple[list[str], list[list[str]]]:
    """(ports, element lines as word lists) of `.subckt name` in a flat netlist."""
    text = path.read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {name} in {path}")
    ports = [w for w in m.group(1).split() if "=" not in w]
    body = [ln.split() for ln in m.group(2).splitlines() if ln.strip() and ln[0] not in "*."]
    return ports, body


def nodes_of(element: list[str]) -> list[str]:
    """The node words of an X (kit device: 4 nodes, then the model), C or R line."""
    kind = element[0][0].upper()
    if kind == "X":
        words = [w for w in element[1:] if "=" not in w]
        return words[:-1]
    if kind in "CR":
        return element[1:3]
    raise ValueError(f"element {element[0]}: only X, C and R are read")


def flatten(body: list[list[str]], mapping: dict[str, str], prefix: str) -> list[str]:
    """The body with each node mapped (ports) or prefixed (internal), element names prefixed."""
    out = []
    for el in body:
        n = len(nodes_of(el))
        nodes = [mapping.get(w, prefix + w) for w in el[1:1 + n]]
        out.append(" ".join([el[0][0] + prefix + el[0][1:], *nodes, *el[1 + n:]]))
    return out


def run(deck: list[str], folder: Path, name: str) -> tuple[dict[str, list[float]], bool]:
    """Run a deck in batch mode: every `name = value` it prints first on a line, in order, by
    name (a `meas` that fails prints none); and
    whether an operating point needed gmin or source stepping (which starts the solution afresh,
    forgetting the nodesets)."""
    folder.mkdir(parents=True, exist_ok=True)
    cir = folder / f"{name}.cir"
    cir.write_text("\n".join(deck) + "\n")
    p = tools.run(["ngspice", "-b", cir.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(p.stdout + p.stderr)
    log = p.stdout + p.stderr
    if p.returncode or re.search(r"^\s*Error|singular|no convergence|Fatal", log, re.M | re.I):
        raise RuntimeError(f"ngspice failed on {cir}: see {folder / (name + '.log')}")
    out: dict[str, list[float]] = {}
    # `print` lines ("i(vs0) = -3.65e-12") and `meas` lines ("d0   =  1.54e-10 targ= ...")
    for m in re.finditer(r"^(\S+)\s+=\s+(\S+)(?:\s|$)", p.stdout, re.M):
        try:
            out.setdefault(m.group(1).lower(), []).append(float(m.group(2)))
        except ValueError:
            pass
    return out, bool(re.search(r"^Note: Starting .*stepping", log, re.M))
