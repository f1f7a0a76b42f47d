"""Place and route a block with OpenROAD-flow-scripts (platform sky130hd) and our views.

The netlist goes in as SYNTH_NETLIST_FILES, so Yosys never sees our cells; our LEF, Liberty and GDS
are ADDITIONAL_*; PRE_FLOORPLAN_TCL ties supplies then marks our cells dont_touch
(docs/toolchain.md, 'ORFS with our cells')."""
from __future__ import annotations

import inspect
import math
import os
import re
import resource
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..build import BUILD, ROOT
from ..parallel import cores as free_cores
from ..tech import site_size, to_um
from ..tools import FLOW_HOME, ToolError, run
from ..views import lef as lef_view
from .access import (macro_met1, macro_sizes, macro_sizes_text, unreachable_pins,
                     via_unsafe_pins)
from .netlist import BLOCK_CORNER, Block

PLATFORM = "sky130hd"
HERE = Path(__file__).resolve().parent
# instance orientations a block may give a cell (LEF SYMMETRY X Y; rows alternate N and FS)
ORIENTS = ("R0", "MX", "MY", "R180")
# what openroad_pin_access reports for a cell whose pins each have access points but no
# conflict-free choice of one per pin (DRT-0087)
PATTERN = "<no access pattern>"
# and, after a pin's name, for a preferred access point that takes no via1 (its met1 pad would
# come within m1.2 of the cell's other met1): the block's router must then leave that pin on
# met1 between the cell's own wires, where it did not converge (docs/design.md, 'Pin access in a
# block')
NO_VIA = "<no via1 at its access point>"


def _platform_var(name: str) -> str:
    """A `?=` default of the platform's config.mk (the routing layers the flow uses)."""
    import re
    text = (FLOW_HOME / "platforms" / PLATFORM / "config.mk").read_text()
    return re.search(rf"^export {name}\s*\?=\s*(\S+)", text, re.M).group(1)
# The detailed route, seeded and bounded by count: OpenROAD shuffles its net order from OR_SEED
# only with OR_K > 0 (OR_SEED alone changes nothing: docs/toolchain.md,
# 'OpenROAD's seed'), and stops after
# DRT_ITERATIONS rip-up rounds whatever is left (the signoff then counts any violation).
OR_SEED = 42
OR_K = 1
DRT_ITERATIONS = 64     # ORFS's default, made explicit
UTILISATION = 0.25      # low: few cells, many pins per cell area, and IO pins on every side
MIN_CORE_UM = 35.0      # the PDN's met4/met5 straps are 27 um apart: the core spans at least one
CORE_MARGIN_UM = 5.0


def default_liberty() -> Path:
    """The committed Liberty of the blocks' corner once it exists, else a development one under
    build/."""
    name = f"idleringbench__{BLOCK_CORNER}.lib"
    committed = ROOT / "lib" / name
    return committed if committed.exists() else BUILD / "lib" / name


def liberty_cells(lib: Path) -> set[str]:
    import re
    return set(re.findall(r'^\s*cell \("?([\w]+)"?\)', lib.read_text(), re.M))


class PinAccessError(ToolError):
    def __init__(self, bad: dict[str, list[str]], unsafe: dict[str, list[str]] | None = None):
        self.bad, self.unsafe = bad, unsafe or {}
        parts = []
        if bad:
            parts.append("no access point (mcon + L1M1_PR pad at m1.2 from the cell's other met1 "
                         "and a met1 way out, layout/pinaccess.py) on pins: " +
                         ", ".join(f"{m}/{p}" for m, ps in sorted(bad.items()) for p in ps))
        if self.unsafe:
            parts.append("access points without room for a via1 pad on pins: " +
                         ", ".join(f"{m}/{p}" for m, ps in sorted(self.unsafe.items())
                                   for p in ps))
        super().__init__("; ".join(parts))


@dataclass
class Views:
    lef: Path
    gds: list[Path]
    liberty: Path
    spice: dict[str, Path]   # custom cell -> its layout folder (for the schematic netlist)


def merged_lef(names: list[str], cells_dir: Path, path: Path) -> Path:
    """views/lef.py's merged LEF (its newer write_lef takes a work folder for Magic)."""
    if "work" in inspect.signature(lef_view.write_lef).parameters:
        return lef_view.write_lef(names, cells_dir, path, work=path.parent / "lef")
    return lef_view.write_lef(names, cells_dir, path)


def block_views(block: Block, liberty: Path, cells_dir: Path, out: Path) -> Views:
    """Our cells' views for the block, refusing to start when one is missing."""
    used = sorted({i.cell for i in block.custom})
    if not liberty.exists():
        raise FileNotFoundError(f"Liberty {liberty} missing: characterise the cells first "
                                "(idleringbench characterise all --corner tt)")
    missing = set(used) - liberty_cells(liberty)
    if missing:
        raise ToolError(f"{liberty} has no cell(s) {', '.join(sorted(missing))}")
    for n in used:
        for ext in ("lef", "gds"):
            if not (cells_dir / n / f"{n}.{ext}").exists():
                raise FileNotFoundError(f"{cells_dir / n / f'{n}.{ext}'} missing: run "
                                        f"`idleringbench cells {n}` first")
    lef = merged_lef(used, cells_dir, out / "idleringbench.lef")
    macros = macro_sizes(lef)
    if sorted(macros) != used:   # guard against a cell's LEF naming another macro
        raise ToolError(f"merged LEF has macros {sorted(macros)}, expected {used}")
    bad, unsafe = unreachable_pins(lef), via_unsafe_pins(lef)
    if bad or unsafe:   # the detailed router would stop on these (DRT-0073) or not converge
        raise PinAccessError(bad, unsafe)
    return Views(lef, [cells_dir / n / f"{n}.gds" for n in used], liberty,
                 {n: cells_dir / n for n in used})


def openroad_pin_access(lef: Path, folder: Path) -> dict[str, list[str]]:
    """{macro: [pins]} that OpenROAD's own `pin_access` finds no access point for (DRT-0073), each
    macro of `lef` placed in each orientation on the platform's tracks and routing layers,
    {macro: [PATTERN]} where no conflict-free choice of access points exists (DRT-0087), and
    {macro: ["pin NO_VIA"]} where the access point it chose for a pin takes no via1: the
    ground truth that flow/access.py models, in a few seconds instead of a block's flow."""
    folder.mkdir(parents=True, exist_ok=True)
    text = lef.read_text()
    macros = re.findall(r"^MACRO (\S+)(.*?)^END \1\s*$", text, re.S | re.M)
    sw, sh = (to_um(v) for v in site_size())
    v, place, x = ["module pa_top ();"], [], 2 * sw
    for name, body in macros:
        pins = [p for p in re.findall(r"^\s*PIN (\S+)", body, re.M)
                if p not in ("VPWR", "VGND", "VPB", "VNB")]
        w = macro_sizes(lef)[name][0]
        for k, orient in enumerate(ORIENTS):
            inst = f"u_{name}_{k}"
            v += [f"  wire {inst}_{p};" for p in pins]
            v.append(f"  {name} {inst} (" + ", ".join(f".{p}({inst}_{p})" for p in pins) + ");")
            place.append(f"place_inst -name {inst} -location {{{x:.2f} {(2 + k) * sh:.2f}}} "
                         f"-orientation {orient} -status FIRM")
        x += math.ceil(w / sw) * sw + 2 * sw
    v.append("endmodule")
    (folder / "pa_top.v").write_text("\n".join(v) + "\n")
    plat = FLOW_HOME / "platforms" / PLATFORM
    tcl = folder / "pa.tcl"
    tcl.write_text("\n".join([
        f"read_lef {plat / 'lef' / 'sky130_fd_sc_hd.tlef'}",
        f"read_lef {plat / 'lef' / 'sky130_fd_sc_hd_merged.lef'}",
        f"read_lef {lef}",
        f"read_verilog {folder / 'pa_top.v'}",
        "link_design pa_top",
        f"initialize_floorplan -die_area {{0 0 {x + 2 * sw:.2f} {10 * sh:.2f}}} "
        f"-core_area {{0 0 {x + 2 * sw:.2f} {10 * sh:.2f}}} -site unithd",
        f"source {plat / 'make_tracks.tcl'}",
        *place,
        # as the platform's fastroute.tcl: li1 is no routing layer, so every li1 pin is reached
        # by an mcon from met1 (without this pin_access also offers li1 and misses DRT-0085)
        f"set_routing_layers -signal {_platform_var('MIN_ROUTING_LAYER')}-"
        f"{_platform_var('MAX_ROUTING_LAYER')}",
        'if {[catch {pin_access} e]} { puts "PA_FAILED $e" } else { puts "PA_DONE" }',
        # the access point each pin's pattern chose (x y relative to the placed instance)
        "foreach inst [[ord::get_db_block] getInsts] {",
        "  foreach it [$inst getITerms] {",
        '    if {[[$it getMTerm] getSigType] != "SIGNAL"} continue',
        "    foreach ap [$it getPrefAccessPoints] {",
        '      puts "PREF [[$inst getMaster] getName] [$inst getOrient] '
        '[[$it getMTerm] getName] [$ap getPoint] [[$ap getLayer] getName]"',
        "    }",
        "  }",
        "}",
    ]) + "\n")
    proc = run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
               cwd=folder)
    out = proc.stdout + proc.stderr
    (folder / "pa.log").write_text(out)
    if "PA_DONE" not in out and "PA_FAILED" not in out:
        raise ToolError(f"openroad pin_access did not run; see {folder / 'pa.log'}")
    bad: dict[str, set] = {}
    for inst, pin, cell in re.findall(r"DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)", out):
        bad.setdefault(cell, set()).add(pin)
    # every pin has access points, but no choice of one each is free of conflicts (DRT-0085 in a
    # block's global route)
    for inst, cell in re.findall(r"DRT-0087\] No valid pattern for unique instance (\S+), "
                                 r"master is (\S+)\.", out):
        bad.setdefault(cell, set()).add(PATTERN)
    reported = set(re.findall(r"^PREF (\S+) ", out, re.M))
    silent = [name for name, _ in macros if name not in reported and name not in bad]
    if "PA_DONE" in out and silent:   # the via check below must not pass for want of data
        raise ToolError(f"openroad pin_access reported no access point for {silent}; "
                        f"see {folder / 'pa.log'}")
    for cell, pin in preferred_without_via(text, out):
        bad.setdefault(cell, set()).add(f"{pin} {NO_VIA}")
    return {c: sorted(p) for c, p in bad.items()}


def preferred_without_via(lef_text: str, log: str) -> set[tuple[str, str]]:
    """(macro, pin) whose preferred access point on li1 (a PREF line of openroad_pin_access's
    log) in some orientation takes no via1 pad, either way round, at m1.2 (euclidean, as
    OpenROAD and both decks measure it) from the macro's met1 that is not the pin's own (OBS and
    the other pins).  A pin with met1 of its own, reached on that met1, is not judged here."""
    from ..layout import pinaccess
    from ..layout.geometry import Rect
    from ..tech import NM_PER_UNIT, um
    sizes = {m: (um(w), um(h)) for m, (w, h) in macro_sizes_text(lef_text).items()}
    met1 = {}
    out = set()
    for cell, orient, pin, x, y, layer in re.findall(
            r"^PREF (\S+) (\S+) (\S+) (-?\d+) (-?\d+) (\S+)\s*$", log, re.M):
        if cell not in sizes or layer != "li1":
            continue
        if cell not in met1:
            met1[cell] = macro_met1(lef_text, cell)
        w, h = sizes[cell]
        x, y = round(int(x) / NM_PER_UNIT), round(int(y) / NM_PER_UNIT)
        if orient in ("MY", "R180"):
            x = w - x
        if orient in ("MX", "R180"):
            y = h - y
        foreign = [r for p, r in met1[cell] if p != pin]
        if not pinaccess.via_capable(x, y, foreign, Rect.dist):
            out.add((cell, pin))
    return out


def floorplan(block: Block, lef: Path) -> tuple[str, str]:
    """DIE_AREA and CORE_AREA (um) from the cell area: a square core, on the site grid."""
    sw, sh = (to_um(v) for v in site_size())
    macros = macro_sizes(lef)
    kit_area = 0.0
    for i in block.insts:
        if i.cell in macros:
            w, h = macros[i.cell]
            kit_area += w * h
        else:
            kit_area += 20 * sw * sh   # kit cells of the blocks are at most 20 sites (dfrtp_1)
    side = max(MIN_CORE_UM, math.sqrt(kit_area / UTILISATION))
    cw = math.ceil(side / sw) * sw
    ch = math.ceil(side / sh) * sh
    m = CORE_MARGIN_UM
    mx = math.ceil(m / sw) * sw
    my = math.ceil(m / sh) * sh
    die = f"0 0 {cw + 2 * mx:.2f} {ch + 2 * my:.2f}"
    core = f"{mx:.2f} {my:.2f} {mx + cw:.2f} {my + ch:.2f}"
    return die, core


def write_config(block: Block, views: Views, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    v = folder / f"{block.name}.v"
    v.write_text(block.verilog())
    sdc = folder / f"{block.name}.sdc"
    sdc.write_text("\n".join(block.sdc) + "\n")
    die, core = floorplan(block, views.lef)
    custom = sorted({i.cell for i in block.custom})
    dont_touch = " ".join(i.name for i in block.insts if i.name == "clkbuf")
    cfg = [f"# {block.name}: written by idleringbench.flow.orfs; do not edit",
           f"export DESIGN_NAME = {block.name}",
           f"export DESIGN_NICKNAME = {block.name}",
           f"export PLATFORM = {PLATFORM}",
           f"export SYNTH_NETLIST_FILES = {v.resolve()}",
           f"export SDC_FILE = {sdc.resolve()}",
           f"export ADDITIONAL_LEFS = {views.lef.resolve()}",
           f"export ADDITIONAL_LIBS = {views.liberty.resolve()}",
           f"export ADDITIONAL_GDS = {' '.join(str(g.resolve()) for g in views.gds)}",
           f"export PRE_FLOORPLAN_TCL = {HERE / 'pre_floorplan.tcl'}",
           f"export IRB_CUSTOM_CELLS = {' '.join(custom)}",
           f"export IRB_DONT_TOUCH_INSTS = {dont_touch}",
           f"export DIE_AREA = {die}",
           f"export CORE_AREA = {core}",
           # our cells' met1 and li1 pins crowd a neighbour's pin access more than the kit's:
           # one site between cells, and room to spread (the every block's detailed route did
           # not converge without, at five other settings: shorts at c2r_1/R, mutex2_2/R1)
           "export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1",
           "export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1",
           "export PLACE_DENSITY = 0.4",
           "export TNS_END_PERCENT = 100",
           f"export OR_SEED = {OR_SEED}",
           f"export OR_K = {OR_K}",
           f"export DETAILED_ROUTE_END_ITERATION = {DRT_ITERATIONS}",
           # nothing to gain on blocks this small; saves CI time
           "export SKIP_LAST_GASP = 1",
           "export SKIP_INCREMENTAL_REPAIR = 1",
           "export SKIP_REPORT_METRICS = 1",
           ""]
    path = folder / "config.mk"
    path.write_text("\n".join(cfg))
    return path


@dataclass
class FlowResult:
    gds: Path
    odb: Path
    verilog: Path
    sdc: Path
    spef: Path | None
    wall: float
    cpu: float
    log: Path


def results_dir(work: Path, block: Block) -> Path:
    return work / "results" / PLATFORM / block.name / "base"


def run_orfs(block: Block, views: Views, folder: Path, cores: int = 2,
             progress=lambda s: print(s, file=sys.stderr)) -> FlowResult:
    """The whole ORFS flow in one make call (with SYNTH_NETLIST_FILES the netlist always looks
    stale, so separate calls would rerun everything). The work folder is replaced whole; ORFS
    gets `cores` threads, never more than this process may run on."""
    cores = max(1, min(cores, free_cores()))
    cfg = write_config(block, views, folder)
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    log = folder / "orfs.log"
    env = {k: v for k, v in os.environ.items()
           if not k.startswith(("DESIGN_", "WORK_HOME", "PLATFORM", "MAKEFLAGS", "MFLAGS", "MAKELEVEL"))}
    progress(f"{block.name}: ORFS on {cores} core(s), log {log}")
    t0, r0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as fh:
        proc = run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={cfg.resolve()}",
                    f"WORK_HOME={work.resolve()}", f"NUM_CORES={cores}", "finish"],
                   stdout=fh, stderr=fh, env=env, threads=cores)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time() - t0
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    res = results_dir(work, block)
    gds = res / "6_final.gds"
    if proc.returncode != 0 or not gds.exists():
        tail = log.read_text()[-1500:]
        raise ToolError(f"{block.name}: ORFS failed (exit {proc.returncode}); see {log}\n{tail}")
    spef = res / "6_final.spef"
    progress(f"{block.name}: ORFS done in {wall:.0f} s wall, {cpu:.0f} s CPU")
    return FlowResult(gds, res / "6_final.odb", res / "6_final.v", res / "6_final.sdc",
                      spef if spef.exists() else None, wall, cpu, log)
