"""idleringbench command line: a thin layer over the library functions.

Bad input (an unknown cell, corner or block, impossible structure parameters, missing inputs)
is one line on stderr and exit code 2; a failed check is exit code 1."""
from __future__ import annotations

import argparse
import signal
import sys
from pathlib import Path

from . import cells as library


class UsageError(ValueError):
    pass


def _test_run() -> Path:
    from .build import TEST_RUN
    return TEST_RUN


def _user_errors():
    """Everything a user's input can raise, as one tuple (imported late: modules are heavy)."""
    from .characterise.models import UnknownCorner
    from .flow.netlist import UnknownBlock
    from .structures.netlist import StructureError
    from .unmet import NotMeasured
    return (UsageError, library.UnknownCell, UnknownCorner, UnknownBlock, StructureError,
            NotMeasured, ValueError, FileNotFoundError)


def _cells(names: list[str]) -> list[str]:
    """Cell names ('all' for every cell), each checked before any work starts."""
    names = sorted(library.CELLS) if names in (["all"], []) else names
    for n in names:
        library.get(n)
    return names


def _corners(names: list[str] | None, default: list[str]) -> list[str]:
    from .characterise.models import corner
    names = names or default
    for c in names:
        corner(c)
    return names


def cmd_cells(a):
    from .build import ROOT, main_cells
    _cells(a.names)
    report = ROOT / "reports" / "widths.md" if a.names == ["all"] else None
    return main_cells(a.names, a.jobs, report)


def cmd_characterise(a):
    from .characterise.models import CORNERS
    from .library import main_characterise
    corners = ([c for c in CORNERS if c not in ("tt", "ss")] if a.remaining_corners
               else _corners(a.corner, ["tt", "ss"]))
    return main_characterise(_cells(a.names), corners, tables=not a.no_tables,
                             write_lib=a.names == ["all"])


def cmd_lib(a):
    from .library import main_lib
    return main_lib()


def cmd_originality(a):
    from .build import BUILD, ROOT
    from .check.originality import main_originality
    report = ROOT / "reports" / "originality.md" if a.names == ["all"] else None
    return main_originality(_cells(a.names), BUILD / "cells", report)


def cmd_faults(a):
    from .build import BUILD, ROOT
    from .check.faults import main_faults
    names = _cells(a.names)
    if a.report and a.names != ["all"]:
        raise UsageError("--report covers all cells; give no names")
    return main_faults(names, ROOT / "reports" / "faults.md" if a.report else None,
                       BUILD / "faults", ROOT / "tests" / "test_views.py", a.jobs)


def cmd_padbuffer(a):
    from .structures import padbuffer
    from .structures.report import parse_si
    load = parse_si(a.load)
    if not load > 0:
        raise UsageError(f"pad load must be positive, got {a.load}")
    return padbuffer.main(_corners(a.corner, ["tt"]), load)


def cmd_mutex_tau(a):
    from .structures import mutex_tau
    for n in _cells(a.cells):
        if not getattr(library.get(n), "filter_outputs", None):
            raise UsageError(f"{n} is not a mutex")
    return mutex_tau.main(_corners(a.corner, ["tt"]), a.cells)


def cmd_margins(a):
    from .structures import margins
    return margins.main(_corners(a.corner, ["tt"]))


def _report(path, errors) -> int:
    from .build import ROOT
    if path:
        print(f"wrote {path.relative_to(ROOT)}")
    for e in errors:
        print(f"  {e}")
    return 1 if errors else 0


def cmd_ring(a):
    from .build import BUILD, ROOT
    from .structures.ring import run_ring
    res, path = run_ring(a.stages, None if a.sweep else a.tokens, a.corner, BUILD,
                         ROOT / "reports" / "structures", sweep=a.sweep, divide=a.divide)
    return _report(path, [e for x in res for e in x.errors])


def cmd_monitor(a):
    from .build import BUILD, ROOT
    from .structures.monitor import parse_window, run_monitor
    res, path = run_monitor(a.stages, a.tokens, parse_window(a.window), a.corner, BUILD,
                            ROOT / "reports" / "structures", bits=a.bits, divide=a.divide)
    print(f"count {res.count}, implied ring period "
          f"{'-' if not res.implied_period else f'{res.implied_period * 1e9:.4f} ns'}")
    return _report(path, res.errors)


def cmd_chain(a):
    from .build import BUILD, ROOT
    from .structures.chain import run_chain
    res, _, path = run_chain(a.cell, a.length, a.corner, BUILD, ROOT / "reports" / "structures",
                             [ROOT / "lib" / f"idleringbench__{a.corner}.lib"])
    return _report(path, res.errors)


def cmd_array(a):
    from .build import BUILD, ROOT
    from .structures.array import run_array
    res, path = run_array(a.rows, a.cols, a.dut, a.corner, BUILD, ROOT / "reports" / "structures")
    return _report(path, res.errors)


def cmd_arbiter(a):
    from .build import BUILD, ROOT
    from .structures.arbiter import run_arbiter
    res, path = run_arbiter(a.ways, a.corner, a.cell, BUILD, ROOT / "reports" / "structures")
    return _report(path, res.errors)


def cmd_block(a):
    from .flow.block import main_block
    from .flow.netlist import BLOCKS, get_block
    names = list(BLOCKS) if a.names == ["all"] else a.names
    for n in names:
        get_block(n)
    if a.liberty is not None and not a.liberty.exists():
        raise UsageError(f"no Liberty {a.liberty}")
    return main_block(names, a.liberty, a.cores)


def cmd_tools(a):
    from .tools import main_tools
    return main_tools()


def cmd_unmet(a):
    from .unmet import main_unmet
    return main_unmet(a.run)


def cmd_release(a):
    from .release import main_release
    return main_release(a.run, a.out)


def parser() -> argparse.ArgumentParser:
    from .structures.monitor import COUNT_BITS, DIVIDE
    ap = argparse.ArgumentParser(prog="idleringbench", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)

    def add(name, func, help_):
        p = sub.add_parser(name, help=help_)
        p.set_defaults(func=func)
        return p

    def names(p, required=False):
        p.add_argument("names", nargs="+" if required else "*", default=["all"],
                       help="cell names, or 'all'" + ("" if required else " (default)"))

    def corners(p, default):
        p.add_argument("--corner", action="append", default=None,
                       help=f"corner (tt, ss, ff, sf, fs or a kit point such as ss_n40C_1v60); "
                            f"repeatable; default {default}")

    p = add("cells", cmd_cells, "write .mag, run DRC (Magic, KLayout), extract, LVS")
    names(p, required=True)
    p.add_argument("-j", "--jobs", type=int, default=None, help="parallel cells (default: cores)")
    p = add("characterise", cmd_characterise, "post-layout function and NLDM tables; Liberty")
    names(p)
    corners(p, "tt and ss")
    p.add_argument("--remaining-corners", action="store_true",
                   help="every corner but tt and ss (`make corners`)")
    p.add_argument("--no-tables", action="store_true", help="function benches only")
    add("lib", cmd_lib, "cells, characterisation at tt and ss, LEF, Liberty, Verilog, datasheets")
    p = add("originality", cmd_originality, "KLayout XOR of each built cell against the kit's hd "
            "cells of the same width; writes reports/originality.md")
    names(p)
    p = add("faults", cmd_faults, "seeded-fault campaign: every fault on every cell where it "
            "applies must be caught by DRC or LVS")
    names(p)
    p.add_argument("--report", action="store_true", help="write reports/faults.md (all cells)")
    p.add_argument("-j", "--jobs", type=int, default=None, help="parallel checks (default: cores)")
    p = add("padbuffer", cmd_padbuffer, "measure gamma, size and simulate tapered pad buffers")
    p.add_argument("--load", default="10p", help="pad load capacitance (default 10p)")
    corners(p, "tt")
    p = add("mutex-tau", cmd_mutex_tau, "mutex resolution time constant and grant overlap")
    p.add_argument("--cells", nargs="+", default=["mutex2_1", "mutex2_2"])
    corners(p, "tt")
    p = add("margins", cmd_margins, "c2d_1 keeper hold under leakage, c2k_1 overwrite strength")
    corners(p, "tt")
    p = add("ring", cmd_ring, "token ring of mpstage_1 beside a kit inverter ring")
    p.add_argument("--stages", type=int, default=9)
    p.add_argument("--tokens", type=int, default=3, help="4-phase tokens (valid + empty)")
    p.add_argument("--sweep", action="store_true", help="every token count 1 .. stages-1")
    p.add_argument("--divide", type=int, default=3, help="divide-by-2 flip-flops (default 3)")
    p.add_argument("--corner", default="tt")
    p = add("monitor", cmd_monitor, "pulse-density monitor: a kit-cell counter of the token "
            "ring's divided output over a gate window")
    p.add_argument("--stages", type=int, default=9)
    p.add_argument("--tokens", type=int, default=3, help="4-phase tokens (valid + empty)")
    p.add_argument("--window", required=True,
                   help="gate window: ns (1000), or with a unit (1000ns, 1us)")
    p.add_argument("--bits", type=int, default=COUNT_BITS,
                   help=f"counter bits (default {COUNT_BITS}, as in the ring block)")
    p.add_argument("--divide", type=int, default=DIVIDE,
                   help=f"divide-by-2 flip-flops before the counter (default {DIVIDE})")
    p.add_argument("--corner", default="tt")
    p = add("chain", cmd_chain, "delay chain of a C-element, inputs tied; vs its Liberty")
    p.add_argument("--cell", default="c2_1")
    p.add_argument("--length", type=int, default=32)
    p.add_argument("--corner", default="tt")
    p = add("array", cmd_array, "addressable array with kit decoder and mux")
    p.add_argument("--rows", type=int, default=8)
    p.add_argument("--cols", type=int, default=8)
    p.add_argument("--dut", default="c2r_1")
    p.add_argument("--corner", default="tt")
    p = add("arbiter", cmd_arbiter, "N-way arbiter tree of mutex nodes: exclusion, liveness, "
            "fairness, latency per level")
    p.add_argument("--ways", type=int, default=4, help="leaves, a power of two >= 2 (default 4)")
    p.add_argument("--corner", default="tt", help="tt or ss (default tt)")
    p.add_argument("--cell", default="mutex2_1", help="the nodes' mutex: mutex2_1 or mutex2_2")
    p = add("block", cmd_block, "place and route a block (ORFS, sky130hd); DRC, LVS, STA")
    p.add_argument("names", nargs="+", help="ring, every, or all")
    p.add_argument("--liberty", type=Path, default=None,
                   help="our tt Liberty (default lib/idleringbench__tt.lib, else build/lib/)")
    p.add_argument("--cores", type=int, default=2, help="NUM_CORES for ORFS (default 2, as CI)")
    add("tools", cmd_tools, "check that every program, ORFS's flow and the kit the project "
        "uses are here")
    p = add("unmet", cmd_unmet, "every figure and part of the request not yet met, measured by a "
            "test run (request.py beside what the run measured)")
    p.add_argument("--run", type=Path, default=_test_run(),
                   help="the run folder (default build/test, what `make test` writes)")
    p = add("release", cmd_release, "the release archive of the library's views, refused while "
            "the unmet list holds a row")
    p.add_argument("--run", type=Path, default=_test_run(), help="the run folder (default "
                   "build/test)")
    p.add_argument("--out", type=Path, default=None, help="folder for the archive (default "
                   "build/release)")
    return ap


# commands that read no kit (the `tools` check names a missing kit itself)
NO_KIT = ("tools", "unmet", "release")


def _terminated(signum, frame):
    """SIGTERM ends the run as an interrupt does: each tool running is stopped with its process
    group (tools.run), and no half-written result is put in place (rundir.py)."""
    raise SystemExit(128 + signum)


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    signal.signal(signal.SIGTERM, _terminated)
    try:
        if args.cmd not in NO_KIT:
            from .tech import check_kit
            check_kit()   # before anything is written
        return args.func(args)
    except _user_errors() as e:
        print(f"idleringbench: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
