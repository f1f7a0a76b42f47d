"""Seeded faults: damaged copies of a cell's layout that a check must catch.

Each fault takes the built cell (its MagCell and the net of every routed shape) and returns a
damaged MagCell and the check that must fail on it. campaign() lists every fault for every cell
where it applies; run_campaign() checks the damaged copies in parallel (layouts come from the
route cache, so nothing is re-routed) and write_report() gives reports/faults.md.
"""
from __future__ import annotations

import copy
import itertools
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..layout.geometry import Rect
from .. import parallel
from ..request import REQUEST, fault_key
from ..rundir import run_folder
from ..tech import KLAYOUT_DRC, RULES as R, to_um, um


@dataclass
class Fault:
    name: str
    expect: str      # "drc" (both decks) or "lvs"
    what: str


def _copy(mag):
    m = copy.deepcopy(mag)
    m.shapes = {k: list(v) for k, v in mag.shapes.items()}
    return m


def spacing_cut(cell, mag, space: int = um(0.10)):
    """Bring two li1 shapes to `space` apart (0.10 um; li.3 asks 0.17): the closest legal facing
    pair."""
    m = _copy(mag)
    li = m.shapes["locali"]
    best = None
    for a in li:
        for b in li:
            if a is b or a.x1 >= b.x0:
                continue
            if min(a.y1, b.y1) - max(a.y0, b.y0) < R.li_w:  # must face each other
                continue
            gap = b.x0 - a.x1
            if gap < R.li_s or (best is not None and gap >= best[0]):
                continue
            # the gap must be empty: routed wires are unions of overlapping rects, and a pair
            # already bridged by li1 of its own net gives no spacing error when widened
            g = Rect(a.x1, max(a.y0, b.y0), b.x0, min(a.y1, b.y1))
            if any(c.x0 < g.x1 and g.x0 < c.x1 and c.y0 < g.y1 and g.y0 < c.y1 for c in li):
                continue
            best = (gap, a, b)
    if best is None:
        raise RuntimeError(f"{cell.name}: no facing li1 pair to cut")
    _, a, b = best
    y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
    li.append(Rect(a.x1, y0, b.x0 - space, y1))
    # 5 nm units: an even count is a whole hundredth of a um
    shown = f"{to_um(space):.2f}" if space % 2 == 0 else f"{to_um(space):.3f}"
    return m, Fault("spacing_cut", "drc", f"li1 widened to {shown} um from its neighbour at y={y0}")


def contact_removed(cell, mag, net=None):
    """Remove every diffusion contact of one strap (the node's only contact on that diffusion)."""
    m = _copy(mag)
    net = net or cell.outputs[0]
    strap = next(s for s in cell.placement.straps if s.net == net and s.row in ("n", "np"))
    for layer, diff in (("ndiffc", "ndiff"), ("pdiffc", "pdiff")):
        keep = []
        for r in m.shapes.get(layer, []):
            if strap.li.x0 <= r.x0 and r.x1 <= strap.li.x1 and layer == "ndiffc":
                m.shapes[diff].append(r)   # the diffusion stays, its contact goes
            else:
                keep.append(r)
        m.shapes[layer] = keep
    return m, Fault("contact_removed", "lvs", f"n-diffusion contact of {net} removed")


def node_cut(cell, mag, net=None):
    """Remove the routed met1 (or, if none, li1) of an inner node, splitting it."""
    m = _copy(mag)
    pins = set(cell.pins)
    fixed_all = set(cell.placement.shapes)
    inner = sorted({n for l, r, n in cell.nets if n not in pins and (l, r, n) not in fixed_all
                    and l in ("metal1", "locali")})
    if net is None:
        if not inner:
            raise RuntimeError(f"{cell.name}: no routed inner node to cut")
        net = inner[0]
    for layer in ("metal1", "locali"):
        mine = {r for l, r, n in cell.nets if l == layer and n == net}
        fixed = {r for l, r, n in cell.placement.shapes if l == layer}
        cut = mine - fixed
        if cut:
            m.shapes[layer] = [r for r in m.shapes[layer] if r not in cut]
            if layer == "metal1":
                m.shapes["viali"] = [r for r in m.shapes["viali"]
                                     if not any(c.touches(r) for c in cut) or r.y0 < 0 or r.y1 > 544]
            return m, Fault("node_cut", "lvs", f"{layer} wiring of {net} removed")
    raise RuntimeError(f"{cell.name}: net {net} has no routed wiring to cut")


def width_changed(cell, mag):
    """Narrow the first nfet by 0.05 um at its top edge (a W property error for netgen)."""
    m = _copy(mag)
    dev = min(m.shapes["scnmos"], key=lambda r: r.x0)
    narrow = Rect(dev.x0, dev.y0, dev.x1, dev.y1 - 10)
    for layer in ("scnmos", "ndiff"):
        m.shapes[layer] = [narrow if r == dev else r for r in m.shapes[layer]]
    return m, Fault("width_changed", "lvs", "first nfet 0.05 um narrower")


GENERIC = {"spacing_cut": spacing_cut, "contact_removed": contact_removed,
           "node_cut": node_cut, "width_changed": width_changed}


def pins_swapped(cell, mag, a="A", b="B"):
    """Exchange the labels of two input pins (the wires stay): an asymmetric cell must fail LVS."""
    m = _copy(mag)
    m.labels = [copy.copy(lb) for lb in mag.labels]
    for lb in m.labels:
        if lb.text == a:
            lb.text = b
        elif lb.text == b:
            lb.text = a
    return m, Fault("pins_swapped", "lvs", f"{a} and {b} exchanged")


FAULTS = {**GENERIC, "pins_swapped": pins_swapped}

# The request's named faults (request.py): label -> (cell, fault function, arguments)
NAMED = {f.label: (f.cell, FAULTS[f.fault], dict(f.args)) for f in REQUEST.named_faults}
# The request's fault kinds (request.fault_kinds) that each fault function damages a copy with
# (width_changed is ours: a device property that LVS must compare)
KIND = {"spacing_cut": "fault.spacing_cut", "contact_removed": "fault.contact_removed",
        "node_cut": "fault.node_cut", "pins_swapped": "fault.inputs_swapped"}


# ------------------------------------------------------------------------------- the campaign
def equivalent_inputs(cell, a: str, b: str) -> bool:
    """True when exchanging inputs a and b leaves the cell's function unchanged, judged from its
    behaviour model (the one model of its function) over every input vector and previous state."""
    outs = list(cell.outputs)
    prevs = [None] + [dict(zip(outs, v)) for v in itertools.product((0, 1), repeat=len(outs))]

    def run(ins, prev):
        try:
            return cell.behaviour(ins, prev)
        except ValueError:       # undefined (e.g. arbitration): must be undefined both ways
            return "undefined"
    for vec in itertools.product((0, 1), repeat=len(cell.inputs)):
        ins = dict(zip(cell.inputs, vec))
        swapped = {**ins, a: ins[b], b: ins[a]}
        if any(run(ins, p) != run(swapped, p) for p in prevs):
            return False
    return True


@dataclass(frozen=True)
class Job:
    cell: str
    fault: str                  # key of FAULTS
    kwargs: tuple = ()          # (name, value) pairs for the fault function
    named: str = ""             # the request's label, for its named faults
    counts: bool = True         # False: an input swap that leaves the function unchanged

    def proves(self) -> tuple[str, ...]:
        """The request keys (request.py) a caught copy proves: its fault kind, its named fault."""
        keys = (KIND[self.fault],) if self.fault in KIND and self.counts else ()
        if self.named:
            keys += (fault_key(REQUEST.named_fault(self.named)),)
        return keys

    @property
    def id(self) -> str:
        extra = "_".join(str(v) for _, v in self.kwargs)
        return "-".join(x for x in (self.cell, self.fault, extra) if x)


def campaign(names: list[str] | None = None) -> list[Job]:
    """Every fault for every cell where it applies, plus the request's named faults."""
    from .. import cells as library
    names = sorted(library.CELLS) if names is None else names
    jobs = []
    for n in names:
        cell = library.get(n)
        jobs += [Job(n, f) for f in GENERIC]
        for a, b in itertools.combinations(cell.inputs, 2):
            jobs.append(Job(n, "pins_swapped", (("a", a), ("b", b)),
                            counts=not equivalent_inputs(cell, a, b)))
    for label, (n, fn, kw) in NAMED.items():
        if n in names:
            fname = next(k for k, v in FAULTS.items() if v is fn)
            job = Job(n, fname, tuple(sorted(kw.items())), named=label)
            same = [i for i, j in enumerate(jobs) if (j.cell, j.fault, j.kwargs) ==
                    (job.cell, job.fault, job.kwargs)]
            if same:   # already in the campaign (ac2p_1 A/B): label it rather than run it twice
                jobs[same[0]] = job
            else:
                jobs.append(job)
    return jobs


@dataclass
class Outcome:
    job: Job
    fault: Fault | None = None
    magic_drc: int = -1
    klayout_drc: int = -1
    lvs_ok: bool | None = None
    reasons: list[str] = field(default_factory=list)
    error: str = ""
    seconds: float = 0.0
    lvs_summary: str = ""

    @property
    def caught(self) -> bool:
        if self.error or self.fault is None:
            return False
        if self.fault.expect == "drc":
            return self.magic_drc > 0 and self.klayout_drc > 0
        return self.lvs_ok is False

    def how(self) -> str:
        """The count or verdict that failed."""
        if self.error:
            return f"error: {self.error}"
        if self.fault.expect == "drc":
            mrules = sorted({r.split(" :: ")[0].removeprefix("magic: ") for r in self.reasons
                             if r.startswith("magic: ")})
            krules = sorted({r.removeprefix("klayout: ") for r in self.reasons
                             if r.startswith("klayout: ")})
            return (f"Magic DRC count {self.magic_drc} ({'; '.join(mrules)[:120]}), KLayout deck "
                    f"count {self.klayout_drc} ({', '.join(krules)})")
        return f"netgen: {self.lvs_summary or 'circuits match'}"


def summarise_netgen(text: str) -> str:
    """The verdict and the counts that failed, from netgen's report."""
    parts = []
    final = re.findall(r"^Final result: (.*)$", text, re.M)
    if final:
        parts.append(final[-1].strip().rstrip("."))
    for what, a, b in re.findall(r"^Number of (\w+): (\d+) \*\*Mismatch\*\*\s*\|Number of \w+: (\d+)",
                                 text, re.M):
        parts.append(f"{what} {a} vs {b}")
    m = re.search(r"NET mismatches.*?\n-{20,}\n(.*?)\n-{20,}", text, re.S)
    if m:
        parts.append(f"{len(re.findall(r'^Net: ', m.group(1), re.M))} net class(es) unmatched")
    if "match locally but not globally" in text:
        parts.append("networks match locally but not globally")
    swaps = re.findall(r"^(\S+)\s+\|(\S+) \*\*Mismatch\*\*", text, re.M)
    if swaps:
        parts.append("pins " + ", ".join(f"{a} (layout) vs {b} (schematic)" for a, b in swaps))
    props = re.findall(r"^\s+(\w+) circuit1: (\S+)\s+circuit2: (\S+)", text, re.M)
    if props:
        parts.append("property errors: " + ", ".join(f"{k} {a} vs {b}" for k, a, b in props))
    return "; ".join(parts)


def run_job(job: Job, out: Path) -> Outcome:
    """Damage a copy of the cell's layout and check it; a failure to seed is an error, not a catch."""
    from .. import cells as library
    from ..build import check_layout
    from ..tech import site_size
    t0 = time.time()
    res = Outcome(job)
    try:
        cell = library.get(job.cell)
        mag = cell.create_layout()
        damaged, res.fault = FAULTS[job.fault](cell, mag, **dict(job.kwargs))
        with run_folder(out / job.cell / job.id) as folder:
            damaged.write(folder)
            # the KLayout deck only where DRC is the check that must catch the fault
            rep = check_layout(job.cell, folder, cell.sites * site_size()[0],
                               klayout=res.fault.expect == "drc")
            res.magic_drc, res.klayout_drc, res.lvs_ok = rep.magic_drc, rep.klayout_drc, rep.lvs_ok
            res.reasons = rep.reasons
            lvs_txt = folder / f"{job.cell}.lvs.txt"
            if lvs_txt.exists():
                res.lvs_summary = summarise_netgen(lvs_txt.read_text())
    except Exception as e:  # reported as an uncaught fault with its reason
        res.error = f"{type(e).__name__}: {e}"
    res.seconds = time.time() - t0
    return res


def run_campaign(jobs: list[Job], out: Path, workers: int | None = None,
                 progress=None) -> list[Outcome]:
    results = []
    with ProcessPoolExecutor(max_workers=parallel.workers(len(jobs), workers)) as pool:
        for i, r in enumerate(pool.map(run_job, jobs, [out] * len(jobs)), 1):
            if progress:
                verdict = "caught" if r.caught else ("not a fault" if not r.job.counts
                                                     else "MISSED")
                progress(f"[{i}/{len(jobs)}] {r.job.id:36s} {verdict}")
            results.append(r)
    return results


VIEW_FAULTS = (  # done in tests/test_views.py: (fault, what to look for in its test names)
    ("LEF pin moved off its shape", ("lef", "pin")),
    ("Liberty delay halved", ("liberty", "delay")),
)


def _view_rows(tests: Path) -> list[str]:
    names = re.findall(r"^def (test_\w+)", tests.read_text(), re.M) if tests.exists() else []
    rows = []
    for label, words in VIEW_FAULTS:
        hits = [n for n in names if all(w in n.lower() for w in words)]
        where = (", ".join(f"`{tests.name}::{n}`" for n in hits) if hits
                 else f"see `tests/{tests.name}`")
        rows.append(f"| {label} | every cell | views | {where} |")
    return rows


def write_report(outcomes: list[Outcome], path: Path, views_tests: Path | None = None) -> Path:
    counted = [o for o in outcomes if o.job.counts]
    caught = sum(o.caught for o in counted)
    lines = ["# Fault campaign", "",
             "Generated by `idleringbench faults --report`. Each fault damages a copy of a cell's "
             "layout (from the route cache) and the check named must fail on it: DRC faults "
             "must be caught by both decks (Magic `drc(full)` between kit taps, and the kit's "
             f"KLayout deck `{KLAYOUT_DRC.name}`), LVS faults by netgen against the hand-drawn "
             "schematic.", "",
             f"**{caught} of {len(counted)} faults caught.**", "",
             "| fault | cell | check | caught by (the count or verdict that failed) |",
             "|---|---|---|---|"]
    for o in sorted(counted, key=lambda o: (o.job.named == "", o.job.fault, o.job.cell, o.job.id)):
        what = o.job.named or (o.fault.what if o.fault else o.job.id)
        name = f"{o.job.fault}: {what}" if not o.job.named else f"**{what}**"
        check = ("DRC (Magic + KLayout)" if o.fault and o.fault.expect == "drc" else "LVS")
        verdict = o.how() if o.caught else f"**MISSED**: {o.how()}"
        lines.append(f"| {name} | {o.job.cell} | {check} | {verdict} |")
    if views_tests is not None:
        lines += _view_rows(views_tests)
    same = [o for o in outcomes if not o.job.counts]
    if same:
        told = sum(o.lvs_ok is False for o in same)
        lines += ["", "## Input swaps that are not faults", "",
                  "Exchanging two inputs that the cell's behaviour model treats alike (A/B of a "
                  "symmetric C-element) leaves its function unchanged, so it is not counted as a "
                  "fault. It is still run and LVS's verdict recorded: netgen matches the "
                  "transistors by topology and does not reorder series devices, so where the two "
                  "inputs' devices sit at different places in the stacks (B, the late input, next "
                  "to the output node x: lecture notes, Lecture4 Combinational Circuits, "
                  "晶体管的重排) it still tells the "
                  "swap apart, by failing pin matching; that swap would change the cell's timing, "
                  "not its function. Where the inputs were drawn alike, netgen would match. "
                  f"Here {told} of {len(same)} such swaps fail LVS.", "",
                  "| cell | inputs swapped | LVS |", "|---|---|---|"]
        for o in sorted(same, key=lambda o: o.job.id):
            a, b = (v for _, v in o.job.kwargs)
            lines.append(f"| {o.job.cell} | {a} <-> {b} | {o.how()} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.rename(path)
    return path


def main_faults(names: list[str] | None, report: Path | None, out: Path,
                views_tests: Path | None = None, workers: int | None = None) -> int:
    t0 = time.time()
    jobs = campaign(names)
    print(f"fault campaign: {len(jobs)} damaged copies on "
          f"{parallel.workers(len(jobs), workers)} worker(s)", file=sys.stderr)
    res = run_campaign(jobs, out, workers, progress=lambda s: print(s, file=sys.stderr))
    if report:
        write_report(res, report, views_tests)
    missed = [o.job.id for o in res if o.job.counts and not o.caught]
    n = sum(o.job.counts for o in res)
    print(f"{n - len(missed)}/{n} faults caught in {time.time() - t0:.0f} s"
          + (f"; missed: {', '.join(missed)}" if missed else ""))
    return 1 if missed else 0
