"""lib/idleringbench.v: a sequential UDP per output of each cell (tables derived from the cell's
behaviour model) and a `specify` block whose delays come from the tt Liberty."""
from __future__ import annotations

import itertools
import re
from pathlib import Path


def udp(cell, out: str) -> list[str]:
    """Sequential UDP for one output: other outputs become inputs (their present values)."""
    ins = list(cell.inputs)
    others = [o for o in cell.outputs if o != out]
    name = f"{cell.name}__{out}_udp"
    rows = []
    for iv in itertools.product((0, 1), repeat=len(ins)):
        for ov in itertools.product((0, 1), repeat=len(others)):
            for cur in (0, 1):
                prev = dict(zip(others, ov))
                prev[out] = cur
                try:
                    nxt = cell.behaviour(dict(zip(ins, iv)), prev)
                except ValueError:
                    continue
                n = nxt[out]
                rows.append("      " + " ".join(str(v) for v in iv + ov) + f" : {cur} : "
                            + ("-" if n == cur else str(n)) + ";")
    ports = ", ".join([out] + ins + others)
    return [f"primitive {name} ({ports});", f"  output {out};", f"  reg {out};",
            f"  input {', '.join(ins + others)};", "  table",
            f"    // {' '.join(ins + others)} : {out} : {out}+", *rows, "  endtable",
            "endprimitive", ""]


def lib_delays(lib_text: str, cell: str) -> dict[tuple[str, str], tuple[float, float]]:
    """(pin, out) -> (rise, fall) delay in ns at the tables' second slew and load entry."""
    m = re.search(rf'cell \("{cell}"\) \{{(.*?)\n  \}}', lib_text, re.S)
    if not m:
        raise KeyError(cell)
    out = {}
    for pm in re.finditer(r'pin \("(\w+)"\) \{(.*?)\n    \}', m.group(1), re.S):
        for tm in re.finditer(r'related_pin : "(\w+)";(.*?)\n      \}', pm.group(2), re.S):
            vals = {}
            for kind in ("cell_rise", "cell_fall"):
                km = re.search(kind + r' \(nldm_5x5\) \{.*?values \("([^"]*)", \\\s*"([^"]*)"', tm.group(2), re.S)
                if km:
                    vals[kind] = float(km.group(2).split(",")[1])
            out[(tm.group(1), pm.group(1))] = (vals.get("cell_rise", 0.0), vals.get("cell_fall", 0.0))
    return out


def write_verilog(cells, lib_tt: Path, path: Path) -> Path:
    lib_text = lib_tt.read_text()
    L = ["// idleringbench behavioural models: one sequential UDP per output, derived from each",
         "// cell's behaviour model; specify delays from lib/idleringbench__tt.lib (ns).",
         "`timescale 1ns / 1ps", ""]
    for cell in sorted(cells, key=lambda c: c.name):
        for o in cell.outputs:
            L += udp(cell, o)
        ports = list(cell.inputs) + list(cell.outputs)
        L += [f"// {cell.name}: {cell.function}", f"module {cell.name} ({', '.join(ports)}"
              + "\n`ifdef USE_POWER_PINS\n  , VPWR, VGND, VPB, VNB\n`endif\n);"]
        L += [f"  input {p};" for p in cell.inputs] + [f"  output {o};" for o in cell.outputs]
        L += ["`ifdef USE_POWER_PINS", "  inout VPWR, VGND, VPB, VNB;", "`endif"]
        for o in cell.outputs:
            others = [x for x in cell.outputs if x != o]
            L.append(f"  {cell.name}__{o}_udp u_{o} ({', '.join([o] + list(cell.inputs) + others)});")
        d = lib_delays(lib_text, cell.name)
        if d:
            L.append("  specify")
            for (p, o), (r, f) in sorted(d.items()):
                L.append(f"    ({p} *> {o}) = ({r:.3f}, {f:.3f});")
            L.append("  endspecify")
        L += ["endmodule", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path
