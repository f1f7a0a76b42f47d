"""lib/idleringbench.v: a sequential UDP per output of each cell, its table derived from the cell's
behaviour model (the one model the SPICE function bench and the Liberty statetable also use), and a
`specify` block whose delays come from the tt Liberty.

Arbitration (mutex cells): requests that rise in the same simulation step have no defined winner
in the behaviour model; no UDP row matches, so both grants go X (the metastable case) until a
request falls. A request that rises while the other is granted waits, as in the circuit."""
from __future__ import annotations

import itertools
import os
import re
from pathlib import Path

from ..characterise.arcs import LOADS, SLEWS
from ..tools import run

# specify delays: the Liberty tables at this (slew, load) point, a typical in-row use
SPEC_SLEW, SPEC_LOAD = 1, 1


def udp_name(cell, out: str) -> str:
    return f"{cell.name}__{out}_udp"


def udp_rows(cell, out: str) -> list[str]:
    """Table rows `inputs others : current : next`; `?` where the next value does not depend on
    an entry, so that the power-up X state resolves from the start inputs as in the circuit."""
    ins = list(cell.inputs)
    others = [o for o in cell.outputs if o != out]
    rows = []
    for iv in itertools.product((0, 1), repeat=len(ins)):
        nxt = {}
        for ov in itertools.product((0, 1), repeat=len(others)):
            for cur in (0, 1):
                prev = dict(zip(others, ov))
                prev[out] = cur
                try:
                    nxt[(ov, cur)] = cell.behaviour(dict(zip(ins, iv)), prev)[out]
                except ValueError:    # undefined (the mutex's simultaneous requests): X
                    pass
        head = " ".join(str(v) for v in iv)
        full = len(nxt) == 2 ** (len(others) + 1)
        if full and len(set(nxt.values())) == 1:
            rows.append(f"{head}{' ?' * len(others)} : ? : {next(iter(nxt.values()))};")
            continue
        for ov in itertools.product((0, 1), repeat=len(others)):
            h = head + "".join(f" {v}" for v in ov)
            n0, n1 = nxt.get((ov, 0)), nxt.get((ov, 1))
            if n0 is not None and n0 == n1:
                rows.append(f"{h} : ? : {n0};")
                continue
            for cur, n in ((0, n0), (1, n1)):
                if n is not None:
                    rows.append(f"{h} : {cur} : {'-' if n == cur else n};")
    return rows


def udp(cell, out: str) -> list[str]:
    """Sequential UDP for one output: the other outputs are inputs (their present values)."""
    ins = list(cell.inputs)
    others = [o for o in cell.outputs if o != out]
    ports = ", ".join([out] + ins + others)
    return [f"primitive {udp_name(cell, out)} ({ports});", f"  output {out};", f"  reg {out};",
            f"  input {', '.join(ins + others)};", "  table",
            f"    // {' '.join(ins + others)} : {out} : {out}+",
            *("    " + r for r in udp_rows(cell, out)), "  endtable", "endprimitive", ""]


def lib_delays(lib_text: str, cell: str) -> dict[tuple[str, str], tuple[float | None, float | None]]:
    """(pin, out) -> (rise, fall) delay in ns from the Liberty's cell_rise / cell_fall tables at
    (SLEWS[SPEC_SLEW], LOADS[SPEC_LOAD]); None where the arc has no such edge."""
    m = re.search(rf'^  cell \("{re.escape(cell)}"\) \{{\n(.*?)^  \}}\n', lib_text, re.S | re.M)
    if not m:
        raise KeyError(f"cell {cell} not in the Liberty")
    out = {}
    for pm in re.finditer(r'^    pin \("(\w+)"\) \{\n(.*?)^    \}\n', m.group(1), re.S | re.M):
        for tm in re.finditer(r'^      timing \(\) \{\n(.*?)^      \}\n', pm.group(2), re.S | re.M):
            rel = re.search(r'related_pin : "(\w+)";', tm.group(1)).group(1)
            vals = []
            for kind in ("cell_rise", "cell_fall"):
                km = re.search(kind + r' \(\w+\) \{.*?values \((.*?)\);', tm.group(1), re.S)
                if km is None:
                    vals.append(None)
                    continue
                rows = re.findall(r'"([^"]*)"', km.group(1))
                if len(rows) != len(SLEWS):
                    raise ValueError(f"{cell} {rel}->{pm.group(1)} {kind}: {len(rows)} rows")
                vals.append(float(rows[SPEC_SLEW].split(",")[SPEC_LOAD]))
            out[(rel, pm.group(1))] = tuple(vals)
    return out


def verilog_text(cells, lib_text: str, lib_name: str = "lib/idleringbench__tt.lib") -> str:
    L = ["// idleringbench behavioural models: one sequential UDP per output, derived from each",
         "// cell's behaviour model; specify delays (ns) from " + lib_name + " at input slew "
         f"{SLEWS[SPEC_SLEW] * 1e9:.4f} ns, load {LOADS[SPEC_LOAD] * 1e12:.4f} pF.",
         "// Mutex arbitration: requests rising in the same step have no defined winner; both",
         "// grants are then X until a request falls. A request rising while the other is granted",
         "// waits for that grant to be released.",
         "`timescale 1ns / 1ps", ""]
    for cell in sorted(cells, key=lambda c: c.name):
        for o in cell.outputs:
            L += udp(cell, o)
        ports = list(cell.inputs) + list(cell.outputs)
        L += [f"// {cell.name}: {cell.function}",
              f"module {cell.name} ({', '.join(ports)}",
              "`ifdef USE_POWER_PINS", "  , VPWR, VGND, VPB, VNB", "`endif", ");"]
        L += [f"  input {p};" for p in cell.inputs] + [f"  output {o};" for o in cell.outputs]
        L += ["`ifdef USE_POWER_PINS", "  inout VPWR, VGND, VPB, VNB;", "`endif"]
        for o in cell.outputs:
            others = [x for x in cell.outputs if x != o]
            L.append(f"  {udp_name(cell, o)} u_{o} ({', '.join([o] + list(cell.inputs) + others)});")
        d = lib_delays(lib_text, cell.name)
        if not d:
            raise ValueError(f"{cell.name}: no timing arcs in the Liberty")
        L.append("  specify")
        for (p, o), (r, f) in sorted(d.items()):
            # an arc that only ever makes one output edge: the other value is never used
            r, f = (r if r is not None else f), (f if f is not None else r)
            L.append(f"    ({p} => {o}) = ({r:.3f}, {f:.3f});")
        L += ["  endspecify", "endmodule", ""]
    return "\n".join(L) + "\n"


def write_verilog(cells, lib_tt: Path, path: Path) -> Path:
    text = verilog_text(cells, lib_tt.read_text())
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + f".tmp{os.getpid()}")
    tmp.write_text(text)
    tmp.replace(path)
    return path


# ------------------------------------------------------------------ Icarus Verilog function run
def icarus_outputs(cells, seqs: dict, vfile: Path, period: float, folder: Path) -> dict:
    """Simulate the .v file in Icarus: each cell gets the inputs of its sequence, a step per
    `period`, and its outputs are sampled at the end of each step (as the SPICE bench is).
    Returns {cell: [ {out: 0/1/None(X or Z)} per step ]}."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    p = period * 1e9
    L = ["`timescale 1ns / 1ps", "module tb;"]
    for k, cell in enumerate(cells):
        ins, outs = list(cell.inputs), list(cell.outputs)
        L += [f"  reg {', '.join(f'c{k}_{i}' for i in ins)};",
              f"  wire {', '.join(f'c{k}_{o}' for o in outs)};",
              f"  {cell.name} dut{k} ({', '.join(f'.{x}(c{k}_{x})' for x in ins + outs)});",
              "  initial begin"]
        for s, (inp, _) in enumerate(seqs[cell.name]):
            L.append("    " + " ".join(f"c{k}_{i} = {inp[i]};" for i in ins))
            L.append(f"    #{0.98 * p:.4f} $display(\"S {cell.name} {s} %b\", "
                     f"{{{', '.join(f'c{k}_{o}' for o in outs)}}});")
            L.append(f"    #{0.02 * p:.4f};")
        L.append("  end")
    L += ["endmodule", ""]
    tb = folder / "tb.v"
    tb.write_text("\n".join(L))
    exe = folder / "tb.vvp"
    exe.unlink(missing_ok=True)
    c = run(["iverilog", "-g2012", "-gspecify", "-o", str(exe), str(tb),
             str(Path(vfile).resolve())], capture_output=True, text=True, cwd=folder)
    if c.returncode or not exe.exists():
        raise RuntimeError(f"iverilog failed:\n{c.stdout}{c.stderr}")
    r = run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=folder)
    if r.returncode:
        raise RuntimeError(f"vvp failed:\n{r.stdout}{r.stderr}")
    (folder / "vvp.log").write_text(r.stdout + r.stderr)
    out = {c.name: [None] * len(seqs[c.name]) for c in cells}
    names = {c.name: c for c in cells}
    for line in r.stdout.splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "S":
            cell = names[w[1]]
            out[w[1]][int(w[2])] = {o: (int(b) if b in "01" else None)
                                    for o, b in zip(cell.outputs, w[3])}
    return out
