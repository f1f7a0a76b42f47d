"""One ngspice 45 session: every bench of it in one netlist, models loaded once (the
characterisation runs one a cell and corner, characterise/run.py).

Benches are independent sub-circuits side by side. The session runs a list of transients in its
.control block; between runs only bench parameters change (input slew, load), and the elements
that read them are given their new values by `alter`, so the circuit is read once: a `reset`
re-reads it whole, which costs more than a short transient (docs/toolchain.md, 'ngspice: alter
instead of reset'). Waveforms come back in one binary raw file (a plot per run) and are
measured in Python (measure.py)."""
from __future__ import annotations

import ast
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..rundir import run_folder
from ..tools import run_lines
from .models import corner, model_deck

TMAX = 10e-12   # largest time step: keeps 50 % crossings of 20 ps-class delays well resolved
# first lines of every control block: one thread a session (ngspice links OpenMP and would take
# every core; sessions run a worker per core)
CONTROL_HEAD = ["set num_threads=1"]


def off_grid_stop(t: float, tmax: float = TMAX) -> float:
    """A stop at or after t, half a TMAX past a multiple of TMAX: a stop on a multiple can be
    reached a few ulps short after a stretch of TMAX steps, and ngspice then aborts ('timestep too
    small' at the stop: docs/toolchain.md, 'ngspice')."""
    return (math.ceil(t / tmax) + 0.5) * tmax


@dataclass
class Bench:
    """A block of netlist lines (own node prefix), the vectors to save, and the subckt files."""
    name: str
    lines: list[str]
    save: list[str]
    stop: float
    subckts: set[Path] = field(default_factory=set)


@dataclass
class Run:
    stop: float                  # 0 for a DC operating point
    params: dict[str, float] = field(default_factory=dict)
    tmax: float = TMAX
    # simulator options for this run alone (`option` after its reset; the next run's reset puts
    # the deck's own back: docs/toolchain.md, 'ngspice: options for one run')
    options: dict[str, float] = field(default_factory=dict)

    @property
    def op(self) -> bool:
        return self.stop == 0


# ngspice's own values of the options a Run may set (ngspice manual, 'Options'): a run after one
# that set options puts these back; an option not listed here is put back by a `reset`
DEFAULT_OPTIONS = {"gmin": 1e-12, "abstol": 1e-12}
_ELEMENT = re.compile(r"^([VCRvcr]\S*)\s+\S+\s+\S+\s+(.*)$")
_PWL = re.compile(r"^PWL\((.*)\)$", re.I)
_WORD = re.compile(r"'[^']*'|[^\s']+")
_NAME = re.compile(r"[A-Za-z_]\w*")


def _evaluate(expr: str, params: dict[str, float]) -> float:
    """A bench's parameter expression (numbers, parameter names, + - * / and parentheses), in
    Python's double precision as numparam's; ValueError for anything else."""
    tree = ast.parse(expr.strip(), mode="eval")

    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            return float(n.value)
        if isinstance(n, ast.Name) and n.id in params:
            return float(params[n.id])
        if isinstance(n, ast.UnaryOp) and isinstance(n.op, (ast.USub, ast.UAdd)):
            return -ev(n.operand) if isinstance(n.op, ast.USub) else ev(n.operand)
        if isinstance(n, ast.BinOp) and isinstance(n.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            a, b = ev(n.left), ev(n.right)
            return {ast.Add: a + b, ast.Sub: a - b, ast.Mult: a * b}.get(type(n.op)) \
                if not isinstance(n.op, ast.Div) else a / b
        raise ValueError(f"not a bench expression: {expr!r}")
    return ev(tree)


def _word_value(word: str, params: dict[str, float]) -> float:
    """A value word of a netlist line: a number, a quoted expression or a parameter's name."""
    w = word[1:-1] if word.startswith("'") and word.endswith("'") else word
    if w in params:
        return float(params[w])
    return _evaluate(w, params)


@dataclass
class _Alterable:
    """An element whose value words read session parameters: a source's PWL list or a C/R
    value, which `alter` sets without re-reading the circuit."""
    name: str
    words: list[str]
    pwl: bool
    reads: set[str]

    def command(self, params: dict[str, float]) -> str:
        vals = [repr(_word_value(w, params)) for w in self.words]
        if self.pwl:
            return f"alter @{self.name.lower()}[pwl] = [ {' '.join(vals)} ]"
        return f"alter {self.name.lower()} = {vals[0]}"


def _reads(words, params) -> set[str]:
    """The parameters the words name (a word that is no expression: every name-like part)."""
    out = set()
    for w in words:
        w = w.strip("'")
        try:
            names = {n.id for n in ast.walk(ast.parse(w.strip(), mode="eval"))
                     if isinstance(n, ast.Name)}
        except SyntaxError:
            names = set(_NAME.findall(w))
        out |= names & set(params)
    return out


def alterables(lines: list[str], params: dict[str, float]) -> tuple[list[_Alterable], set[str]]:
    """The elements `alter` can set when parameters change, and the parameters read anywhere
    else (a change of one of those needs `alterparam` and a `reset`)."""
    out, elsewhere = [], set()
    for line in lines:
        m = _ELEMENT.match(line)
        words = _WORD.findall(line)
        reads = _reads(words, params)
        if not reads:
            continue
        if m:
            rest = m.group(2).strip()
            pwl = _PWL.match(rest)
            vals = _WORD.findall(pwl.group(1)) if pwl else _WORD.findall(rest)
            ok = (pwl and m.group(1)[0] in "Vv") or (not pwl and len(vals) == 1
                                                        and m.group(1)[0] in "CRcr")
            try:
                if ok:
                    for w in vals:
                        _word_value(w, params)
                    out.append(_Alterable(m.group(1), vals, bool(pwl), reads))
                    continue
            except (ValueError, SyntaxError, ZeroDivisionError):
                pass
        elsewhere |= reads
    return out, elsewhere


@dataclass
class Bisect:
    """`steps` transients that halve the bracket [lo, hi] of parameter `param` inside the session
    (ngspice control loop, models loaded once): after each, the node that rises through `level`
    first decides, `first` -> hi = mid, else lo = mid (a node that never rises counts as last).
    One plot per step; the caller reads the value each step used from its waves (ngspice passes
    6 significant digits of mid to `alterparam`: bisect an offset near 0, not an absolute time)."""
    stop: float
    param: str
    lo: float
    hi: float
    steps: int
    first: str
    second: str
    level: float
    params: dict[str, float] = field(default_factory=dict)
    tmax: float = TMAX

    def control(self, write: str) -> list[str]:
        # loop state lives in the const plot (a `let` lands in the current plot, and each tran
        # makes a new one); the measures and the write use the run's own plot
        never = 1.0    # s: after any stop
        return ["setplot const", f"let bis_lo = {self.lo}", f"let bis_hi = {self.hi}",
                "let bis_k = 0", f"while bis_k < {self.steps}",
                "let bis_mid = (bis_lo + bis_hi) / 2",
                f"alterparam {self.param} = $&bis_mid", "reset",
                f"tran {self.tmax / 2} {self.stop} 0 {self.tmax}",
                f"let bis_a = {never}", f"let bis_b = {never}",
                f"meas tran bis_a when v({self.first})={self.level} rise=1",
                f"meas tran bis_b when v({self.second})={self.level} rise=1",
                write,
                "if bis_a < bis_b", "setplot const", "let bis_hi = bis_mid",
                "else", "setplot const", "let bis_lo = bis_mid", "end",
                "let bis_k = bis_k + 1", "end"]


# echoed by the session after each run's `write`: the parent counts the runs written
RUN_WRITTEN = "idleringbench: run written"
# ngspice's own progress: the simulated time of the running transient, printed to stdout (and
# flushed) about every 0.25 s of CPU time, ended by \r (docs/toolchain.md, 'ngspice')
_REFERENCE = re.compile(r"^\s*Reference value\s*:\s*(\S+)\s*$")
PROGRESS_STEP = 0.05   # a progress line each time the session gets 5 % further (SessionProgress)


def _stderr(line: str) -> None:
    print(line, file=sys.stderr, flush=True)


class SessionProgress:
    """Progress lines for one session, from the lines ngspice prints: runs written (RUN_WRITTEN)
    and the simulated time of the running transient (_REFERENCE).  The way done is the runs
    written plus the running one's simulated time over its stop, over the runs: each run counts
    alike, as each pays a circuit reset and every bench (in the characterisation session of 81
    benches an operating point took about 20 s, a 5 ns arc run 20-40 s, the 124 ns function run
    65 s).  A line each PROGRESS_STEP of the way, never by the clock; the estimate left is the
    wall time so far over the way done, an estimate and no limit.  Output only: nothing it does
    reaches the deck."""

    DONE = ": done, "   # in the line done() reports, and in no other

    def __init__(self, tag: str, corner_name: str, runs: list[Run | Bisect], report=_stderr):
        self.name = f"sim {tag} {corner_name}"
        # one stop a plot: a Bisect writes one a step
        self.stops = [r.stop for r in runs for _ in range(r.steps if isinstance(r, Bisect) else 1)]
        self.report = report
        self.k = 0        # runs written
        self.t = 0.0      # simulated time of the running transient
        self.shown = 0    # steps of PROGRESS_STEP reported
        self.t0 = time.monotonic()

    def line(self, text: str) -> None:
        if text.strip() == RUN_WRITTEN:
            self.k, self.t = self.k + 1, 0.0
        elif (m := _REFERENCE.match(text)) and self.k < len(self.stops):
            try:
                self.t = min(max(float(m.group(1)), 0.0), self.stops[self.k])
            except ValueError:
                return
        else:
            return
        n = len(self.stops)
        running = self.t / self.stops[self.k] if self.k < n and self.stops[self.k] > 0 else 0.0
        f = min((self.k + running) / max(n, 1), 1.0)
        if f <= 0 or int(f / PROGRESS_STEP + 1e-9) <= self.shown:
            return
        self.shown = int(f / PROGRESS_STEP + 1e-9)
        wall = time.monotonic() - self.t0
        self.report(f"{self.name}: {self.k}/{n} runs, {_ns(sum(self.stops[:self.k]) + self.t)} "
                    f"of {_ns(sum(self.stops))} simulated, ~{wall * (1 - f) / f:.0f} s left "
                    f"(wall {wall:.0f} s)")

    def done(self) -> None:
        self.report(f"{self.name}{self.DONE}{len(self.stops)} runs in "
                    f"{time.monotonic() - self.t0:.0f} s")


def _ns(t: float) -> str:
    return f"{t * 1e9:.4g} ns"


def run_session(corner_name: str, benches: list[Bench], runs: list[Run | Bisect], folder: Path,
                params: dict[str, float] | None = None,
                tag: str = "session", progress=_stderr) -> list[dict[str, np.ndarray]]:
    """Simulate every bench for each run, in one ngspice session; a waveform dict per run (per
    step of a Bisect).  The session runs in a folder of its own, put in place as
    `folder/<tag>_<corner>/` when it ends well (rundir.py).  Its work is bounded by counts: each
    transient by its stop time over TMAX, each Bisect by its steps.  While it runs, `progress`
    gets a line every few percent of its simulated time and one when it is done
    (SessionProgress)."""
    corner(corner_name)
    with run_folder(folder.resolve() / f"{tag}_{corner_name}") as tmp:
        return _session(corner_name, benches, runs, tmp, params, tag, progress)


def _session(corner_name, benches, runs, folder: Path, params, tag, progress=_stderr):
    _, temp, vdd = corner(corner_name)
    models = model_deck(corner_name, folder)
    subckts = sorted({p.resolve() for b in benches for p in b.subckts})
    save = sorted({n for b in benches for n in b.save})
    raw = folder / f"{tag}_{corner_name}.raw"
    raw.unlink(missing_ok=True)
    deck = [f"* idleringbench characterisation, corner {corner_name}",
            f'.include "{models}"'] + [f'.include "{p}"' for p in subckts]
    pdefs = {"vdd": vdd, **(params or {})}
    deck += [f".temp {temp}", ".param " + " ".join(f"{k}={v}" for k, v in pdefs.items())]
    for b in benches:
        deck.append(f"* bench {b.name}")
        deck += b.lines
    vecs = " ".join(f"v({n})" if not n.startswith("i(") else n for n in save)
    ctl = [".control", *CONTROL_HEAD, "set filetype=binary", "set appendwrite"]
    written = f"echo {RUN_WRITTEN}"   # after every write: output only
    ctl += run_control([ln for b in benches for ln in b.lines], pdefs, runs,
                       f"write {raw} time {vecs}", f"write {raw} {vecs}", written)
    ctl += [".endc", ".end"]
    cir = folder / f"{tag}_{corner_name}.cir"
    cir.write_text("\n".join(deck + ctl) + "\n")
    shown = SessionProgress(tag, corner_name, runs, progress)
    proc = run_lines(["ngspice", "-b", str(cir)], shown.line, cwd=folder)
    log = proc.stdout + proc.stderr
    (folder / f"{tag}_{corner_name}.log").write_text(log)
    if not raw.exists() or re.search(r"^Error|simulation interrupted|Fatal|singular", log, re.M | re.I):
        raise RuntimeError(f"ngspice failed at {corner_name}; see {folder}/{tag}_{corner_name}.log")
    plots = read_raw(raw)
    expected = sum(r.steps if isinstance(r, Bisect) else 1 for r in runs)
    if len(plots) != expected:
        raise RuntimeError(f"ngspice wrote {len(plots)} of {expected} runs at {corner_name}")
    shown.done()
    return plots


def run_control(lines: list[str], params: dict[str, float], runs: list[Run | Bisect],
                write_tran: str, write_op: str, written: str) -> list[str]:
    """The control lines of the runs.  Each run's parameters are recorded by `alterparam` (what
    a later `reset` re-reads the circuit with); where every parameter that changed is read only
    by PWL lists and C/R values (`alterables`) those elements are set by `alter` and the circuit
    is not re-read, else the run resets.  A run after one that set options puts ngspice's own
    values back (DEFAULT_OPTIONS), or resets for an option not there."""
    elements, elsewhere = alterables(lines, params)
    now: dict[str, float | None] = dict(params)   # None: set inside the session (a Bisect)
    ctl, optioned = [], {}
    for r in runs:
        changed = {k for k, v in r.params.items() if now.get(k) != v}
        for k, v in r.params.items():
            ctl.append(f"alterparam {k} = {v}")
        now.update(r.params)
        if isinstance(r, Bisect):
            # each of its steps resets, which also drops a previous run's options
            for line in r.control(write_tran):
                ctl += [line, written] if line == write_tran else [line]
            optioned, now[r.param] = {}, None
            continue
        back = {k: DEFAULT_OPTIONS.get(k) for k in optioned if k not in r.options}
        unknown = {k for k, v in now.items() if v is None}
        alter = [e for e in elements if e.reads & changed]
        if changed & elsewhere or any(e.reads & unknown for e in alter) or None in back.values():
            ctl.append("reset")    # re-reads the circuit, options put back
            back = {}
        else:
            ctl += [e.command(now) for e in alter]
        opts = {**back, **r.options}
        if opts:
            ctl.append("option " + " ".join(f"{k}={v}" for k, v in opts.items()))
        optioned = dict(r.options)
        if r.op:
            ctl += ["op", write_op]
        else:
            ctl += [f"tran {r.tmax / 2} {r.stop} 0 {r.tmax}", write_tran]
        ctl.append(written)
    return ctl


def read_raw(path: Path) -> list[dict[str, np.ndarray]]:
    """All plots of a binary ngspice raw file (real data)."""
    data = path.read_bytes()
    plots, pos = [], 0
    while pos < len(data):
        mark = data.index(b"Binary:\n", pos)
        head = data[pos:mark].decode("latin-1")
        body = mark + len(b"Binary:\n")
        nvars = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
        npts = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
        block = head.split("Variables:\n", 1)[1]
        names = [line.split()[1].lower() for line in block.strip().splitlines()[:nvars]]
        n = 8 * nvars * npts
        arr = np.frombuffer(data[body:body + n], dtype="<f8").reshape(npts, nvars)
        plot = {}
        for i, name in enumerate(names):
            key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            plot[key] = arr[:, i]
        plots.append(plot)
        pos = body + n
    return plots
