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
                    help="corner (tt, ss, ff, sf, fs); repeatable; default tt and ss")
    ch.add_argument("--no-tables", action="store_true", help="function benches only")
    sub.add_parser("lib", help="cells, characterisation at tt and ss, LEF, Liberty, Verilog")
    b = sub.add_parser("block", help="place and route a block (ORFS, sky130hd); DRC, LVS, STA")
    b.add_argument("names", nargs="+", help="ring, every, or all")
    b.add_argument("--liberty", type=Path, default=None,
                   help="our tt Liberty (default lib/idleringbench__tt.lib, else build/lib/)")
    b.add_argument("--cores", type=int, default=2, help="NUM_CORES for ORFS (default 2, as CI)")
    args = ap.parse_args(argv)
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
    if args.cmd == "lib":
        from .library import main_lib
        return main_lib()
    if args.cmd == "characterise":
        from .characterise.models import UnknownCorner, corner
        from .library import main_characterise
        try:
            corners = args.corner or ["tt", "ss"]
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


if __name__ == "__main__":
    sys.exit(main())
