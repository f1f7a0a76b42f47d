"""Addressable array of a C-element DUT with a kit-cell decoder and a kit mux tree.

Cell (r, c) has address a = r * cols + c (column bits low).  Decoders (kit cells): active-low row
lines RSn[r] = NAND(row address literals) and column lines CSn[c] = NAND(column literals, WE) --
a write-enabled column decode.  Per cell:  sel = NOR2(RSn[r], CSn[c]),  A = NAND2(sel, !D),
B = AND2(sel, D).  An unselected cell sees A = 1, B = 0 and holds (a C-element keeps its state while
its inputs disagree); the selected cell sees A = B = D and follows D: the write.  Reading is the
mux2_1 tree over every cell's Y, selected by the address bits (lowest bit at the leaves), with WE
low.  A DUT with a reset input R gets a global clear at the start; another DUT starts from .ic
(Y = 0, its internal node x = 1)."""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cells as library
from ..characterise.measure import crossing, logic_level
from ..characterise.models import corner
from ..characterise.run import pex_path
from ..characterise.spice import Bench, Run, run_session
from .chain import check_chain
from .netlist import Netlist, StructureError, output_driver_gate
from .report import cell_digests, cells_line, figure, save_plot, write_atomic

# time per write or read: a base (decoder, gating, DUT write ~0.75 ns at tt on 4 x 4) plus one
# mux level per address bit; WE is high over the middle 60 % of a write
T_OP = {"tt": 1.2e-9, "ss": 1.9e-9}
T_LEVEL = {"tt": 0.15e-9, "ss": 0.25e-9}
EDGE = 50e-12
NAND = {2: "nand2_1", 3: "nand3_1", 4: "nand4_1"}


def check_array(rows: int, cols: int, dut: str):
    for what, n, most in (("rows", rows, 16), ("cols", cols, 8)):
        if n < 2 or n > most or n & (n - 1):
            raise StructureError(f"{what} must be a power of two from 2 to {most} (the kit's widest "
                                 f"nand is nand4_1; the column decode also takes WE); got {n}")
    cell = check_chain(dut, 4)      # A, B and Y, and a C-element when A, B agree
    extra = set(cell.inputs) - {"A", "B", "R", "S"}
    if extra:
        raise StructureError(f"{dut}: input(s) {', '.join(sorted(extra))} have no role in the array")
    return cell


@dataclass
class Op:
    kind: str          # "write" or "read"
    addr: int
    bit: int | None = None


def op_time(corner_name: str, rows: int, cols: int) -> float:
    nbits = int(math.log2(rows * cols))
    return T_OP.get(corner_name, T_OP["tt"]) + nbits * T_LEVEL.get(corner_name, T_LEVEL["tt"])


def default_ops(rows: int, cols: int) -> list[Op]:
    """Several writes (a diagonal, then one overwritten back to 0) and reads of every written
    cell and of an unaddressed neighbour of each."""
    n = rows * cols
    ones = sorted({r * cols + (r % cols) for r in range(rows)})
    ops = [Op("write", a, 1) for a in ones]
    ops.append(Op("write", ones[0], 0))
    reads = sorted(set(ones) | {(a + 1) % n for a in ones})
    ops += [Op("read", a) for a in reads]
    return ops


def small_ops(rows: int, cols: int) -> list[Op]:
    """The short CI sequence: write 1 to two cells, overwrite one, read every cell."""
    n = rows * cols
    return ([Op("write", 1, 1), Op("write", n - 2, 1), Op("write", n - 2, 0)] +
            [Op("read", a) for a in range(n)])


def _bits(x: int, n: int) -> list[int]:
    return [(x >> k) & 1 for k in range(n)]


def array_bench(cell, rows, cols, ops, prefix, build, vdd, t_op):
    """The array, its decoders, drivers and read mux tree as one bench under `prefix`."""
    nl = Netlist(prefix, build)
    nl.supply("vdd", vdd)
    nl.supply("vdut", vdd)
    rb, cb = int(math.log2(rows)), int(math.log2(cols))
    nbits = rb + cb
    has_reset = "R" in cell.inputs
    t_reset = t_op if has_reset else 0.0

    def pwl(name, levels):
        """A source that takes levels[k] during op k (edges EDGE long at the op's start)."""
        pts = [f"0 {vdd * levels[0]}"]
        for k in range(1, len(levels)):
            t = t_reset + k * t_op
            pts += [f"{t:.4e} {vdd * levels[k - 1]}", f"{t + EDGE:.4e} {vdd * levels[k]}"]
        nl.lines.append(f"V{prefix}{name} {nl.n(name)} 0 PWL({' '.join(pts)})")

    addr = [_bits(op.addr, nbits) for op in ops]
    for k in range(nbits):
        pwl(f"a{k}", [a[k] for a in addr])
        nl.kit(f"ia{k}", "inv_1", {"A": f"a{k}", "Y": f"an{k}"})
    data = [op.bit if op.kind == "write" else 0 for op in ops]
    pwl("d", data)
    # D and !D buffered per row (kit buf_2, inv_2): one inv_1 into 64 gates is too slow to write
    for r in range(rows):
        nl.kit(f"bd{r}", "buf_2", {"A": "d", "X": f"d{r}"})
        nl.kit(f"bn{r}", "inv_2", {"A": "d", "Y": f"dn{r}"})
    # WE: high from 20 % to 80 % of a write op (address and data set up before, held after)
    pts = ["0 0"]
    for k, op in enumerate(ops):
        if op.kind == "write":
            t = t_reset + k * t_op
            pts += [f"{t + 0.2 * t_op:.4e} 0", f"{t + 0.2 * t_op + EDGE:.4e} {vdd}",
                    f"{t + 0.8 * t_op:.4e} {vdd}", f"{t + 0.8 * t_op + EDGE:.4e} 0"]
    nl.lines.append(f"V{prefix}we {nl.n('we')} 0 PWL({' '.join(pts)})")
    if has_reset:
        nl.lines.append(f"V{prefix}rst {nl.n('rst')} 0 PWL(0 {vdd} {0.8 * t_op:.4e} {vdd} "
                        f"{0.8 * t_op + EDGE:.4e} 0)")

    def lit(bit, val):
        return f"a{bit}" if val else f"an{bit}"

    def decode(kind, n, k, bitoff, extra):
        ins = [lit(bitoff + j, v) for j, v in enumerate(_bits(n, k))] + extra
        out = f"{kind}n{n}"
        if len(ins) == 1:
            # NAND of one literal is its inverse
            nl.kit(f"{kind}d{n}", "inv_1", {"A": ins[0], "Y": out})
        else:
            pins = "ABCD"[:len(ins)]
            nl.kit(f"{kind}d{n}", NAND[len(ins)], {**dict(zip(pins, ins)), "Y": out})
        return out

    rown = [decode("rs", r, rb, cb, []) for r in range(rows)]
    coln = [decode("cs", c, cb, 0, ["we"]) for c in range(cols)]
    x = None if has_reset else output_driver_gate(pex_path(build, cell.name), cell.name)
    for r in range(rows):
        for c in range(cols):
            a = r * cols + c
            nl.kit(f"sel{a}", "nor2_1", {"A": rown[r], "B": coln[c], "Y": f"sel{a}"})
            nl.kit(f"ga{a}", "nand2_1", {"A": f"sel{a}", "B": f"dn{r}", "Y": f"ia{a}"})
            nl.kit(f"gb{a}", "and2_1", {"A": f"sel{a}", "B": f"d{r}", "X": f"ib{a}"})
            conns = {"A": f"ia{a}", "B": f"ib{a}", "Y": f"y{a}"}
            if "R" in cell.inputs:
                conns["R"] = "rst"
            if "S" in cell.inputs:
                conns["S"] = "0"
            inst = nl.ours(f"dut{a}", cell.name, conns, vdd="vdut")
            if not has_reset:
                nl.set_ic(f"y{a}", 0.0)
                nl.set_ic(f"{inst}.{x}", vdd)
    # mux tree: level l selects with address bit l
    level = [f"y{a}" for a in range(rows * cols)]
    for lv in range(nbits):
        nxt = []
        for i in range(0, len(level), 2):
            out = "q" if len(level) == 2 else f"m{lv}_{i // 2}"
            nl.kit(f"mx{lv}_{i // 2}", "mux2_1", {"A0": level[i], "A1": level[i + 1],
                                                   "S": f"a{lv}", "X": out})
            nxt.append(out)
        level = nxt
    nl.kit("qload", "inv_1", {"A": "q", "Y": "qn"})
    save = ["q", "we", "d"] + [f"y{a}" for a in range(rows * cols)]
    stop = t_reset + len(ops) * t_op
    return Bench(f"array {rows}x{cols} {cell.name}", nl.deck_lines(),
                 [nl.n(s).lower() for s in save], stop, nl.subckts), t_reset


@dataclass
class ArrayResult:
    rows: int
    cols: int
    dut: str
    reads: list = field(default_factory=list)     # (op index, addr, expected, read)
    access: float | None = None                  # worst address-to-q 50 % time of a changing read
    access_op: int | None = None                 # the operation (index) that read it
    errors: list[str] = field(default_factory=list)


def measure_array(wave, cell, rows, cols, ops, prefix, vdd, t_op, t_reset) -> ArrayResult:
    t = wave["time"]
    r = ArrayResult(rows, cols, cell.name)
    state = [0] * (rows * cols)
    q = wave[f"{prefix}q"]
    prev_q = None
    access = []
    for k, op in enumerate(ops):
        t_end = t_reset + (k + 1) * t_op - 0.05 * t_op
        if op.kind == "write":
            state[op.addr] = op.bit
        for a in range(rows * cols):
            got = logic_level(float(np.interp(t_end, t, wave[f"{prefix}y{a}"])), vdd)
            if got != state[a]:
                r.errors.append(f"after op {k} ({op.kind} {op.addr}): cell {a} holds {got}, "
                                f"expected {state[a]}")
        if op.kind == "read":
            got = logic_level(float(np.interp(t_end, t, q)), vdd)
            r.reads.append((k, op.addr, state[op.addr], got))
            if got != state[op.addr]:
                r.errors.append(f"read {op.addr} (op {k}) gave {got}, expected {state[op.addr]}")
            elif prev_q is not None and got != prev_q:
                t0 = t_reset + k * t_op
                c = crossing(t, q, 0.5 * vdd, bool(got), t0)
                if c is not None:
                    access.append((k, c - t0))
            prev_q = got
    r.access_op, r.access = worst_access(access) or (None, None)
    return r


def worst_access(access: list[tuple[int, float]]) -> tuple[int, float] | None:
    """(operation index, time) of the slowest changing read: the greatest address-to-output
    time; None without one."""
    return max(access, key=lambda a: a[1]) if access else None


def simulate(rows, cols, dut, corner_name, build: Path, ops=None, arrays=1,
             progress=lambda s: print(s, file=sys.stderr)):
    """`arrays` arrays, each array_bench under its own prefix (a0_, a1_, ...), side by side in
    one ngspice run; a result each."""
    cell = check_array(rows, cols, dut)
    _, _, vdd = corner(corner_name)
    ops = ops or default_ops(rows, cols)
    t_op = op_time(corner_name, rows, cols)
    benches, t_reset = [], 0.0
    for j in range(arrays):
        b, t_reset = array_bench(cell, rows, cols, ops, f"a{j}_", build, vdd, t_op)
        benches.append(b)
    stop = benches[0].stop
    progress(f"array {corner_name}: {len(benches)} array(s) {rows}x{cols} of {dut}, {len(ops)} "
             f"operations, {stop * 1e9:.0f} ns in one ngspice session")
    wave = run_session(corner_name, benches, [Run(stop)], build / "structures" / "array",
                       tag=f"array_{dut}")[0]
    res = [measure_array(wave, cell, rows, cols, ops, f"a{j}_", vdd, t_op, t_reset)
           for j in range(arrays)]
    return res, wave, ops, t_op, t_reset


def run_array(rows, cols, dut, corner_name, build: Path, report_dir: Path):
    corner(corner_name)
    (r,), wave, ops, t_op, t_reset = simulate(rows, cols, dut, corner_name, build)
    path = write_report(r, ops, wave, corner_name, t_op, t_reset,
                        report_dir / f"array_{dut}_{rows}x{cols}_{corner_name}.md", build=build)
    return r, path


def write_report(r: ArrayResult, ops, wave, corner_name, t_op, t_reset, path: Path, *,
                 build: Path) -> Path:
    _, temp, vdd = corner(corner_name)
    n = r.rows * r.cols
    L = [f"# Addressable array {r.rows} x {r.cols} of {r.dut}, corner {corner_name} "
         f"({vdd} V, {temp} C)", "",
         f"{n} extracted `{r.dut}` cells. Kit decoders: row lines RSn = NAND(row literals), "
         "column lines CSn = NAND(column literals, WE); D and !D buffered per row "
         "(`buf_2`, `inv_2`); per cell sel = `nor2_1`(RSn, CSn), "
         "A = `nand2_1`(sel, !D), B = `and2_1`(sel, D) (unselected: A = 1, B = 0, the cell holds). "
         f"Read through a tree of {n - 1} kit `mux2_1` (address bit k selects at level k). "
         f"{t_op * 1e9:.1f} ns per operation"
         + (", after a global reset (R) of every cell." if "R" in library.get(r.dut).inputs
            else ", cells start at Y = 0 by .ic.")
         + " After every operation every cell's Y is compared with the model (unaddressed cells "
         "must hold), and each read's output with the addressed cell's bit.", "",
         cells_line(cell_digests(build, [r.dut])), "",
         f"Operations: {len(ops)} ({sum(o.kind == 'write' for o in ops)} writes, "
         f"{sum(o.kind == 'read' for o in ops)} reads). Result: "
         + ("**all reads and all cell states as expected**" if not r.errors else
            f"**{len(r.errors)} error(s)**")
         + (f"; worst read access (address to output 50 %) {r.access * 1e12:.0f} ps (op "
            f"{r.access_op})." if r.access else "."), "",
         "| op | operation | address (row, col) | expected | read |", "|---|---|---|---|---|"]
    reads = {k: (e, g) for k, a, e, g in r.reads}
    for k, op in enumerate(ops):
        rc = f"{op.addr} ({op.addr // r.cols}, {op.addr % r.cols})"
        if op.kind == "write":
            L.append(f"| {k} | write {op.bit} | {rc} | | |")
        else:
            e, g = reads[k]
            L.append(f"| {k} | read | {rc} | {e} | {g} |")
    if r.errors:
        L += ["", "Errors:"] + [f"- {e}" for e in r.errors[:20]]
    png = path.with_suffix(".png")
    fig, ax = figure(w=7, h=3.2)
    t = wave["time"] * 1e9
    ax.plot(t, wave["a0_we"] + 2.2 * vdd, label="WE", lw=1)
    ax.plot(t, wave["a0_d"] + 1.1 * vdd, label="D", lw=1)
    ax.plot(t, wave["a0_q"], label="Q (mux out)", lw=1.2)
    for k, op in enumerate(ops):
        x0 = (t_reset + k * t_op) * 1e9
        ax.axvline(x0, color="0.85", lw=0.5)
        ax.text(x0 + 0.05, 3.3 * vdd, f"{'W' if op.kind == 'write' else 'R'}{op.addr}",
                fontsize=5)
    ax.set_yticks([])
    ax.set_xlabel("time (ns)")
    ax.set_title(f"{r.dut} array {r.rows}x{r.cols}, {corner_name}")
    ax.legend(fontsize=6, loc="lower right")
    save_plot(fig, png)
    L += ["", f"![plot]({png.name})"]
    write_atomic(path, "\n".join(L) + "\n")
    return path
