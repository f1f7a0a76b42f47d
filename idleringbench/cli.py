"""idleringbench command line: a thin layer over the library functions."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import cells as library


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="idleringbench", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("cells", help="write .mag, run DRC (Magic, KLayout), extract, LVS")
    c.add_argument("names", nargs="+", help="cell names, or 'all'")
    c.add_argument("-j", "--jobs", type=int, default=None, help="parallel cells (default: cores)")
    ch = sub.add_parser("characterise", help="post-layout function and NLDM tables; Liberty")
    ch.add_argument("names", nargs="*", default=["all"], help="cell names (default: all)")
    ch.add_argument("--corner", action="append", default=None,
                    help="corner (tt, ss, ff, sf, fs or a kit point such as ss_n40C_1v60); "
                         "repeatable; default tt and ss")
    ch.add_argument("--remaining-corners", action="store_true",
                    help="every corner but tt and ss (`make corners`)")
    ch.add_argument("--no-tables", action="store_true", help="function benches only")
    o = sub.add_parser("originality", help="KLayout XOR of each built cell against the kit's hd "
                       "cells of the same width; writes reports/originality.md")
    o.add_argument("names", nargs="*", default=["all"], help="cell names (default: all)")
    fa = sub.add_parser("faults", help="seeded-fault campaign: every fault on every cell where "
                        "it applies must be caught by DRC or LVS")
    fa.add_argument("names", nargs="*", default=["all"], help="cell names (default: all)")
    fa.add_argument("--report", action="store_true", help="write reports/faults.md (all cells)")
    fa.add_argument("-j", "--jobs", type=int, default=None, help="parallel checks (default: cores)")
    sub.add_parser("lib", help="cells, characterisation at tt and ss, LEF, Liberty, Verilog")
    pb = sub.add_parser("padbuffer", help="measure gamma, size and simulate tapered pad buffers")
    pb.add_argument("--load", default="10p", help="pad load capacitance (default 10p)")
    mt = sub.add_parser("mutex-tau", help="mutex resolution time constant and grant overlap")
    mt.add_argument("--cells", nargs="+", default=["mutex2_1", "mutex2_2"])
    sub.add_parser("margins", help="c2d_1 keeper hold under leakage, c2k_1 overwrite strength")
    for p in (pb, mt, sub.choices["margins"]):
        p.add_argument("--corner", action="append", default=None,
                       help="corner (tt, ss, ff, sf, fs); repeatable; default tt")
    b = sub.add_parser("block", help="place and route a block (ORFS, sky130hd); DRC, LVS, STA")
    b.add_argument("names", nargs="+", help="ring, every, or all")
    b.add_argument("--liberty", type=Path, default=None,
                   help="our tt Liberty (default lib/idleringbench__tt.lib, else build/lib/)")
    b.add_argument("--cores", type=int, default=2, help="NUM_CORES for ORFS (default 2, as CI)")
    r = sub.add_parser("ring", help="token ring of mpstage_1 beside a kit inverter ring")
    r.add_argument("--stages", type=int, default=9)
    r.add_argument("--tokens", type=int, default=3, help="4-phase tokens (valid + empty)")
    r.add_argument("--sweep", action="store_true", help="every token count 1 .. stages-1")
    r.add_argument("--divide", type=int, default=3, help="divide-by-2 flip-flops (default 3)")
    r.add_argument("--corner", default="tt")
    k = sub.add_parser("chain", help="delay chain of a C-element, inputs tied; vs its Liberty")
    k.add_argument("--cell", default="c2_1")
    k.add_argument("--length", type=int, default=32)
    k.add_argument("--corner", default="tt")
    a = sub.add_parser("array", help="addressable array with kit decoder and mux")
    a.add_argument("--rows", type=int, default=8)
    a.add_argument("--cols", type=int, default=8)
    a.add_argument("--dut", default="c2r_1")
    a.add_argument("--corner", default="tt")
    args = ap.parse_args(argv)
    if args.cmd in ("padbuffer", "mutex-tau", "margins"):
        return structure(args)
    if args.cmd == "block":
        from .flow.block import main_block
        from .flow.netlist import BLOCKS, UnknownBlock, get_block
        names = list(BLOCKS) if args.names == ["all"] else args.names
        try:
            for n in names:
                get_block(n)
        except UnknownBlock as e:
            print(f"idleringbench: {e}", file=sys.stderr)
            return 2
        if args.liberty is not None and not args.liberty.exists():
            print(f"idleringbench: no Liberty {args.liberty}", file=sys.stderr)
            return 2
        return main_block(names, args.liberty, args.cores)
    if args.cmd in ("ring", "chain", "array"):
        return main_structure(args)
    if args.cmd == "lib":
        from .library import main_lib
        return main_lib()
    if args.cmd == "characterise":
        from .characterise.models import UnknownCorner, corner
        from .library import main_characterise
        try:
            from .characterise.models import CORNERS
            corners = args.corner or ["tt", "ss"]
            if args.remaining_corners:
                corners = [c for c in CORNERS if c not in ("tt", "ss")]
            for c in corners:
                corner(c)
            names = sorted(library.CELLS) if args.names == ["all"] else args.names
            for n in names:
                library.get(n)
        except (UnknownCorner, library.UnknownCell) as e:
            print(f"idleringbench: {e}", file=sys.stderr)
            return 2
        return main_characterise(names, corners, tables=not args.no_tables,
                                 write_lib=args.names == ["all"])
    if args.cmd == "originality":
        from .build import BUILD, ROOT
        from .check.originality import main_originality
        try:
            names = sorted(library.CELLS) if args.names == ["all"] else args.names
            for n in names:
                library.get(n)
        except library.UnknownCell as e:
            print(f"idleringbench: {e}", file=sys.stderr)
            return 2
        try:
            return main_originality(names, BUILD / "cells",
                                    ROOT / "reports" / "originality.md" if args.names == ["all"] else None)
        except FileNotFoundError as e:
            print(f"idleringbench: {e}", file=sys.stderr)
            return 2
    if args.cmd == "faults":
        from .build import BUILD, ROOT
        from .check.faults import main_faults
        try:
            names = sorted(library.CELLS) if args.names == ["all"] else args.names
            for n in names:
                library.get(n)
        except library.UnknownCell as e:
            print(f"idleringbench: {e}", file=sys.stderr)
            return 2
        if args.report and args.names != ["all"]:
            print("idleringbench: --report covers all cells; give no names", file=sys.stderr)
            return 2
        return main_faults(names, ROOT / "reports" / "faults.md" if args.report else None,
                           BUILD / "faults", ROOT / "tests" / "test_views.py", args.jobs)
    if args.cmd == "cells":
        from .build import ROOT, main_cells
        try:
            for n in args.names:
                if n != "all":
                    library.get(n)
        except library.UnknownCell as e:
            print(f"idleringbench: {e}", file=sys.stderr)
            return 2
        report = ROOT / "reports" / "widths.md" if args.names == ["all"] else None
        return main_cells(args.names, args.jobs, report)
    return 2


def structure(args) -> int:
    """The test structures: check the arguments, then run (errors are clear, exit code 2)."""
    from .characterise.models import UnknownCorner, corner
    corners = args.corner or ["tt"]
    try:
        for c in corners:
            corner(c)
        if args.cmd == "padbuffer":
            from .structures import padbuffer
            from .structures.common import parse_si
            load = parse_si(args.load)
            if not load > 0:
                raise ValueError(f"pad load must be positive, got {args.load}")
            return padbuffer.main(corners, load)
        if args.cmd == "mutex-tau":
            from .structures import mutex_tau
            for n in args.cells:
                if not getattr(library.get(n), "filter_outputs", None):
                    raise ValueError(f"{n} is not a mutex")
            return mutex_tau.main(corners, args.cells)
        from .structures import margins
        return margins.main(corners)
    except (UnknownCorner, library.UnknownCell, ValueError, FileNotFoundError) as e:
        print(f"idleringbench: {e}", file=sys.stderr)
        return 2


def main_structure(args) -> int:
    """Bad parameters, corners or cells: one line and exit code 2; a failed check: exit code 1."""
    from .build import BUILD, ROOT
    from .characterise.models import UnknownCorner
    from .structures.netlist import StructureError
    reports = ROOT / "reports" / "structures"
    try:
        if args.cmd == "ring":
            from .structures.ring import run_ring
            res, path = run_ring(args.stages, None if args.sweep else args.tokens, args.corner,
                                 BUILD, reports, sweep=args.sweep, divide=args.divide)
            errors = [e for x in res for e in x.errors]
        elif args.cmd == "chain":
            from .structures.chain import run_chain
            res, _, path = run_chain(args.cell, args.length, args.corner, BUILD, reports,
                                     [ROOT / "lib" / f"idleringbench__{args.corner}.lib"])
            errors = res.errors
        else:
            from .structures.array import run_array
            res, path = run_array(args.rows, args.cols, args.dut, args.corner, BUILD, reports)
            errors = res.errors
    except (StructureError, UnknownCorner, library.UnknownCell, FileNotFoundError) as e:
        print(f"idleringbench: {e}", file=sys.stderr)
        return 2
    if path:
        print(f"wrote {path.relative_to(ROOT)}")
    for e in errors:
        print(f"  {e}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
