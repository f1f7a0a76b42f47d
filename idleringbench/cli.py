"""idleringbench command line: a thin layer over the library functions."""
from __future__ import annotations

import argparse
import sys

from . import cells as library


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="idleringbench", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("cells", help="write .mag, run DRC (Magic, KLayout), extract, LVS")
    c.add_argument("names", nargs="+", help="cell names, or 'all'")
    c.add_argument("-j", "--jobs", type=int, default=None, help="parallel cells (default: cores)")
    args = ap.parse_args(argv)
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
