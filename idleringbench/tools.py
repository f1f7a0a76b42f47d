"""The external tools: the one way they are run, and the list that `.ci/run` checks.

Work is bounded by counts, never by the clock: the cell router's negotiation rounds, OpenROAD's
detailed-route iterations (flow/orfs.py), each transient's stop time over its largest step and
each bisection's steps (characterise/spice.py).  A tool still running after HANG_GUARD seconds is
taken as hung, stopped with every process it started, and named in the error; the guard is no
limit on a good run.  Every tool runs on one thread unless told `threads` (the worker pools share
the cores out: parallel.py), so that parallel workers never ask for more threads than cores."""
from __future__ import annotations

import os
import re
import selectors
import shutil
import signal
import subprocess
import sys
import time
from contextlib import ExitStack, contextmanager
from pathlib import Path

from .rundir import signals_held
from .tech import PDK, PDK_ROOT, UnknownKit, check_kit

# s.  The longest good tool call is the characterisation's ngspice session at one corner (every
# cell in one session): 13 min on one core of this machine kind, 16 min in CI on 2 cores
# (2026-12-17); machines of the kind differ about 2x in speed.  The guard is over three times the
# slow machine's 32 min: only a hung tool reaches it.
HANG_GUARD = 2 * 3600

# OpenROAD-flow-scripts' flow folder: $FLOW_HOME, no default (unset, "$FLOW_HOME", which holds no
# flow, so `idleringbench tools` names it as missing)
FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "$FLOW_HOME")

# every program the project runs (vvp comes with iverilog; make runs ORFS; yosys is ORFS's; git
# lists the files the wording checks read)
PROGRAMS = ("magic", "netgen", "ngspice", "klayout", "xschem", "iverilog", "vvp", "openroad",
            "sta", "yosys", "make", "git")


class ToolError(RuntimeError):
    pass


class ToolHung(ToolError):
    pass


def run(cmd: list[str], *, guard: float = HANG_GUARD, threads: int = 1,
        env: dict[str, str] | None = None, **kw) -> subprocess.CompletedProcess:
    """subprocess.run with the hang guard; the tool gets its own process group, so a hung tool is
    stopped with everything it started (ORFS's make and its openroad), also when the caller is
    interrupted.  OMP_NUM_THREADS caps OpenMP tools (ngspice links it) at `threads`."""
    if kw.pop("capture_output", False):
        kw["stdout"] = kw["stderr"] = subprocess.PIPE
    with _tool(cmd, guard, threads=threads, env=env, **kw) as p:
        out, err = p.communicate(timeout=guard)
    return subprocess.CompletedProcess(p.args, p.returncode, out, err)


@contextmanager
def _tool(cmd: list[str], guard: float, **kw):
    """start() and _guarded() as one step: SIGINT and SIGTERM wait while the tool is started and
    the guard put on it (rundir.signals_held), so an interrupt that comes between the fork and the
    guard (Popen still starting the tool) stops the tool like any other instead of leaving it
    running, unheld, in its own process group."""
    with ExitStack() as stack:
        with signals_held():
            p = stack.enter_context(start(cmd, **kw))
            stack.enter_context(_guarded(p, cmd, guard))
        yield p


@contextmanager
def _guarded(p: subprocess.Popen, cmd: list[str], guard: float):
    """The tool's process group stopped on the hang guard (as ToolHung) or on an interrupt."""
    try:
        yield
    except subprocess.TimeoutExpired:
        _stop(p)
        raise ToolHung(f"hang guard: {Path(str(cmd[0])).name} still running after {guard:g} s "
                       f"was stopped as hung (no limit on a good run: work is bounded by "
                       f"counts): {' '.join(str(c) for c in cmd)[:300]}") from None
    except BaseException:
        _stop(p)
        raise


def start(cmd: list[str], *, threads: int = 1, env: dict[str, str] | None = None,
          **kw) -> subprocess.Popen:
    """A tool started in a process group of its own, on `threads` threads: what run() waits on,
    and what a caller that stops runs part-way (the tests) starts them with."""
    e = dict(os.environ if env is None else env)
    e["OMP_NUM_THREADS"] = str(threads)
    kw.setdefault("stdin", subprocess.DEVNULL)
    return subprocess.Popen([str(c) for c in cmd], env=e, start_new_session=True, **kw)


def run_lines(cmd: list[str], on_line, *, guard: float = HANG_GUARD, threads: int = 1,
              env: dict[str, str] | None = None, **kw) -> subprocess.CompletedProcess:
    """run(cmd, capture_output=True, text=True) that also hands each line of the tool's stdout to
    `on_line` as it comes, for a progress report (a line ends at \\n or \\r: ngspice ends its own
    progress in \\r).  Both outputs come back whole, decoded as run() decodes them; same guard."""
    deadline = time.monotonic() + guard
    with _tool(cmd, guard, threads=threads, env=env, stdout=subprocess.PIPE,
               stderr=subprocess.PIPE, text=True, **kw) as p:
        out, err = _read_both(p, on_line, deadline)
        p.wait(timeout=max(0.0, deadline - time.monotonic()))
    return subprocess.CompletedProcess(p.args, p.returncode, out, err)


_LINE_END = re.compile(rb"[\r\n]")


def _read_both(p: subprocess.Popen, on_line, deadline: float) -> tuple[str, str]:
    """Both pipes of `p` read to their end (neither can fill and stall the tool), stdout's lines
    handed to on_line on the way; TimeoutExpired at the deadline."""
    o, e = p.stdout.fileno(), p.stderr.fileno()
    got = {o: bytearray(), e: bytearray()}
    done = 0   # bytes of stdout handed on
    with selectors.DefaultSelector() as sel:
        for fd in got:
            sel.register(fd, selectors.EVENT_READ)
        while sel.get_map():
            left = deadline - time.monotonic()
            if left <= 0:
                raise subprocess.TimeoutExpired(p.args, left)
            for key, _ in sel.select(left):
                chunk = os.read(key.fd, 1 << 16)
                if chunk:
                    got[key.fd] += chunk
                else:
                    sel.unregister(key.fd)
            while m := _LINE_END.search(got[o], done):
                line = got[o][done:m.start()].decode(p.stdout.encoding, "replace")
                done = m.end()
                if line.strip():
                    on_line(line)
    if got[o][done:].strip():
        on_line(got[o][done:].decode(p.stdout.encoding, "replace"))

    def text(b: bytearray, f) -> str:   # as Popen.communicate decodes in text mode
        return b.decode(f.encoding, f.errors).replace("\r\n", "\n").replace("\r", "\n")
    return text(got[o], p.stdout), text(got[e], p.stderr)


def _stop(p: subprocess.Popen) -> None:
    try:
        os.killpg(p.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    p.communicate()


def missing() -> list[str]:
    """What the project relies on and this machine lacks: programs not on PATH, ORFS's flow
    folder, the kit; empty when all is there."""
    out = [p for p in PROGRAMS if shutil.which(p) is None]
    if not os.environ.get("FLOW_HOME") and str(FLOW_HOME) == "$FLOW_HOME":
        out.append("$FLOW_HOME (not set)")
    elif not (FLOW_HOME / "Makefile").is_file():
        out.append(f"$FLOW_HOME ({FLOW_HOME}: no ORFS Makefile)")
    try:
        check_kit()
    except UnknownKit:
        out.append(f"$PDK_ROOT/$PDK ({PDK_ROOT / PDK})")
    return out


def main_tools() -> int:
    """`idleringbench tools`: a line per program with its path, or one line naming what is
    missing (exit 2)."""
    gone = missing()
    if gone:
        print(f"idleringbench: missing: {', '.join(gone)}", file=sys.stderr)
        return 2
    for p in PROGRAMS:
        print(f"{p:9s} {shutil.which(p)}")
    print(f"{'ORFS':9s} {FLOW_HOME}")
    print(f"{'kit':9s} {PDK_ROOT / PDK}")
    return 0
