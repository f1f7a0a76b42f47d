"""Builds that show progress and stop cleanly: a line per cell as it ends, a name given twice
built once, an interrupt (Ctrl-C, `kill`, even `kill -9` of the parent) that stops every job
and tool of the run at once and leaves no run folder and the last build as it was, and a
current build kept by `make lib` (build.is_current) while a changed input is built again."""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import types
from pathlib import Path

import pytest

from idleringbench import build, parallel, rundir, tools
from idleringbench.build import BUILD, ROOT

CLI = [sys.executable, "-m", "idleringbench.cli"]
MARK = "IDLERINGBENCH_TEST_RUN"   # in the environment of every process of a run started here
POLLS = 3000                      # polls of 10 ms: the hang guard of a wait below (not a limit)
LEFT = (rundir.RUN_SUFFIX, ".old", ".tmp")   # what an interrupted run must not leave


def tree(folder: Path) -> dict[str, str]:
    return {str(p.relative_to(folder)): hashlib.sha256(p.read_bytes()).hexdigest()
            for p in sorted(folder.rglob("*")) if p.is_file()}


def start_cells(names: list[str], build_dir: Path, *extra: str, **env_) -> subprocess.Popen:
    """`idleringbench cells` started in a process group of its own (tools.start), marked in its
    environment so that every process it starts, tools included, can be found."""
    env = dict(os.environ, IDLERINGBENCH_BUILD=str(build_dir),
               IDLERINGBENCH_ROUTE_CACHE=str(BUILD / "route_cache"), **{MARK: build_dir.name},
               **env_)
    return tools.start(CLI + ["cells", *names, *extra], stdout=subprocess.PIPE,
                       stderr=subprocess.PIPE, text=True, env=env, cwd=ROOT)


def processes(mark: str | None = None, group: int | None = None) -> list[str]:
    """Live processes (zombies aside) whose environment holds MARK=mark, or in process group
    `group`, as 'pid comm'."""
    out = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            stat = (d / "stat").read_text()
            env = (d / "environ").read_bytes().split(b"\0")
        except OSError:   # ended meanwhile, or not ours to read
            continue
        comm, rest = stat[stat.index("(") + 1:stat.rindex(")")], stat[stat.rindex(")") + 2:]
        state, _, pgrp = rest.split()[:3]
        if state == "Z":
            continue
        if (mark is not None and f"{MARK}={mark}".encode() in env) or \
                (group is not None and int(pgrp) == group):
            out.append(f"{d.name} {comm}")
    return out


def wait_for(cond, what: str):
    """Poll cond() every 10 ms until it is true, at most POLLS times (a hang guard)."""
    for _ in range(POLLS):
        got = cond()
        if got:
            return got
        time.sleep(0.01)
    raise AssertionError(f"not seen after {POLLS} polls: {what}")


def left_behind(folder: Path) -> list[str]:
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*") if p.name.endswith(LEFT))


# ---------------------------------------------------------------- interrupts
@pytest.mark.parametrize("how", ["SIGINT to the group (Ctrl-C)", "SIGTERM to the parent (kill)"])
def test_an_interrupt_stops_every_job_and_tool_at_once(tmp_path, how):
    """Three cells on two workers, stopped while their tools run: exit 130 / 143, one line on
    stderr after the heading, every process of the run gone, no run folder left, and the last
    build of a cell untouched."""
    sig = signal.SIGINT if how.startswith("SIGINT") else signal.SIGTERM
    names = ["c2_1", "c2_2", "c3_1"]
    b = tmp_path / "b"
    last = b / "cells" / "c2_1"   # a last build in place (a stand-in: only its bytes matter)
    last.mkdir(parents=True)
    (last / build.REPORT).write_text('{"name": "c2_1", "ok": true}\n')
    before = tree(last)
    p = start_cells(names, b, "-j", "2")
    try:
        head = p.stderr.readline()
        assert head.startswith(f"building {len(names)} cell(s)"), head
        # a tool of the run running (not only Python): that is when a stop has most to undo
        wait_for(lambda: [x for x in processes(b.name) if " python" not in x],
                 "a tool of the run")
        if sig == signal.SIGINT:
            os.killpg(p.pid, sig)   # a terminal's Ctrl-C reaches its whole process group
        else:
            os.kill(p.pid, sig)     # `kill PID` reaches the parent alone
        wait_for(lambda: p.poll() is not None, "the run's end")
    finally:
        if p.poll() is None:
            os.killpg(p.pid, signal.SIGKILL)
        out, err = p.communicate()
    assert p.returncode == 128 + sig, err
    n = parallel.workers(len(names), 2)
    assert err.splitlines() == [f"idleringbench: interrupted by {sig.name}; stopped {n} "
                                f"running job{'s' if n != 1 else ''}"], err
    assert out == ""
    assert processes(b.name) == [] and processes(group=p.pid) == []
    assert left_behind(b) == []
    assert tree(last) == before
    assert sorted(x.name for x in (b / "cells").iterdir() if not x.name.endswith(".lock")) \
        == ["c2_1"]


def test_jobs_end_with_their_parent_even_killed(tmp_path):
    """`kill -9` of the parent runs no handler of it: each job gets SIGTERM from the kernel
    (parallel._die_with_parent) and stops its tool and removes its run folder itself."""
    b = tmp_path / "b"
    p = start_cells(["c2_1", "c3_1"], b, "-j", "2")
    try:
        p.stderr.readline()
        wait_for(lambda: [x for x in processes(b.name) if " python" not in x],
                 "a tool of the run")
        os.kill(p.pid, signal.SIGKILL)
        p.wait()
        wait_for(lambda: processes(b.name) == [], "every process of the run gone")
    finally:
        if p.poll() is None:
            os.killpg(p.pid, signal.SIGKILL)
        p.communicate()
    assert left_behind(b) == []
    # stopped, not run to their end: no build was put in place
    assert [x.name for x in (b / "cells").iterdir() if not x.name.endswith(".lock")] == []


@pytest.mark.parametrize("sig, stop", [(signal.SIGINT, KeyboardInterrupt),
                                       (signal.SIGTERM, parallel.Terminated)])
def test_an_interrupt_while_a_tool_starts_stops_the_tool(monkeypatch, sig, stop):
    """Ctrl-C or kill that comes while Popen is still starting a tool, before run() holds it
    (planted: the signal raised as tools.start returns): the tool is stopped all the same, not
    left running in its process group (a cell run stopped then left Magic running)."""
    real, started = tools.start, []

    def start_then_interrupt(cmd, **kw):
        started.append(real(cmd, **kw))
        signal.raise_signal(sig)
        return started[-1]
    monkeypatch.setattr(tools, "start", start_then_interrupt)
    old = signal.signal(signal.SIGTERM, parallel.terminated)   # as a run's parent and jobs have
    try:
        with pytest.raises(stop):
            tools.run(["sleep", "60"])
    finally:
        signal.signal(signal.SIGTERM, old)
    (p,) = started
    assert p.poll() == -signal.SIGKILL


# ---------------------------------------------------------------- run folders
def test_an_interrupted_run_leaves_no_folder_and_a_failed_one_keeps_its_own(tmp_path):
    final = tmp_path / "c"
    with rundir.run_folder(final) as f:
        (f / "x").write_text("good")
    for stop in (KeyboardInterrupt(), parallel.Terminated(143)):
        with pytest.raises(type(stop)):
            with rundir.run_folder(final) as f:
                (f / "x").write_text("half")
                raise stop
        assert left_behind(tmp_path) == [] and (final / "x").read_text() == "good"
    with pytest.raises(RuntimeError):   # a failure: its folder stays for inspection
        with rundir.run_folder(final) as f:
            (f / "x").write_text("half")
            raise RuntimeError("tool failed")
    (kept,) = [p for p in tmp_path.iterdir() if p.name.endswith(rundir.RUN_SUFFIX)]
    assert (kept / "x").read_text() == "half" and (final / "x").read_text() == "good"


def _rundir_copy(src: str, name: str) -> types.ModuleType:
    mod = types.ModuleType(name)
    exec(compile(src, f"{name}.py", "exec"), mod.__dict__)
    return mod


def test_an_interrupt_between_the_two_renames_waits_for_the_second(tmp_path):
    """Ctrl-C between the old result renamed aside and the new one renamed in (planted in a copy
    of rundir.py): it is acted on once the new result is in place.  Seeded fault, the same copy
    without the hold: the place is left empty."""
    src = Path(rundir.__file__).read_text()
    between = "            tmp.rename(final)\n"
    assert src.count(between) == 1
    planted = src.replace(between, "            signal.raise_signal(signal.SIGINT)\n" + between)

    def swap(mod, tmp_path: Path) -> Path:
        final = tmp_path / "c"
        for text in ("old", "new"):
            new = tmp_path / f".{text}.run"
            new.mkdir()
            (new / "x").write_text(text)
            if text == "old":
                new.rename(final)
        with pytest.raises(KeyboardInterrupt):
            mod.put_in_place(new, final)
        return final

    held = tmp_path / "held"
    held.mkdir()
    final = swap(_rundir_copy(planted, "rundir_planted"), held)
    assert (final / "x").read_text() == "new"
    assert left_behind(held) == []
    unheld = planted.replace("    with signals_held():\n        with place_lock(final):",
                             "    with nullcontext():\n        with place_lock(final):")
    unheld = unheld.replace("from contextlib import contextmanager\n",
                            "from contextlib import contextmanager, nullcontext\n")
    assert unheld.count("nullcontext") == 2
    bare = tmp_path / "bare"
    bare.mkdir()
    assert not swap(_rundir_copy(unheld, "rundir_unheld"), bare).exists()


# ---------------------------------------------------------------- progress and names
def test_lines_in_the_order_cells_end_and_reports_in_the_order_of_the_names(tmp_path,
                                                                            monkeypatch):
    """A build_cell stand-in: 'slow' ends only once the parent has shown 'quick''s line (it
    reads a FIFO that the line's printing writes), so the order they end in is fixed without
    a clock."""
    if parallel.workers(2, 2) < 2:
        pytest.fail("needs two cores: the two stand-ins must run at once")
    fifo = tmp_path / "fifo"
    os.mkfifo(fifo)

    def fake(name, out=None, reuse=False):
        if name == "slow":
            fifo.read_text()
        return build.CellReport(name, sites=1, magic_drc=0, klayout_drc=0, lvs_ok=True)
    lines = []

    def show(line):
        lines.append(line)
        if " quick " in line:
            fifo.write_text("shown\n")
    monkeypatch.setattr(build, "build_cell", fake)
    monkeypatch.setattr(build.library, "get", lambda n: None)
    reps = build.build_cells(["slow", "quick", "slow"], jobs=2, progress=show)
    assert [r.name for r in reps] == ["slow", "quick"]          # once each, in name order
    assert [re.sub(r"^\[\d/2\] (\S+).*", r"\1", s) for s in lines] == ["quick", "slow"], lines
    assert lines[0].startswith("[1/2]") and lines[1].startswith("[2/2]")


def test_a_job_killed_on_its_own_is_a_failed_cell_and_the_others_go_on(monkeypatch):
    def fake(name, out=None, reuse=False):
        if name == "lost":
            os.kill(os.getpid(), signal.SIGKILL)
        return build.CellReport(name, sites=1, magic_drc=0, klayout_drc=0, lvs_ok=True)
    monkeypatch.setattr(build, "build_cell", fake)
    monkeypatch.setattr(build.library, "get", lambda n: None)
    lost, fine = build.build_cells(["lost", "fine"], jobs=1, progress=lambda s: None)
    assert fine.ok and not lost.ok
    assert lost.reasons == ["RuntimeError: the job for 'lost' ended (exit -9) with no result"]


def test_a_name_given_twice_is_built_once(tmp_path):
    b = tmp_path / "b"
    p = start_cells(["c3_1", "c3_1"], b)
    out, err = p.communicate()
    assert p.returncode == 0, out + err
    assert err.splitlines()[0].startswith("building 1 cell(s)"), err
    lines = out.splitlines()
    assert len(lines) == 2 and lines[0].startswith("[1/1] c3_1 ") and lines[0].endswith(" ok")
    assert re.fullmatch(r"1/1 clean in \d+ s", lines[1]), lines
    assert left_behind(b) == []


def test_a_quick_cell_shows_before_a_slow_one_named_first(tmp_path):
    """tog_1 named before c3_1, both building at once: c3_1's line comes first, then tog_1's,
    then the summary.  With the route cache warm every cell builds in about the same time, so
    tog_1 is made the slow one: a stand-in klayout on PATH starts the real one on tog_1 only once
    c3_1's build is in place (polls of 10 ms, POLLS at most: a hang guard)."""
    if parallel.workers(2, 2) < 2:
        pytest.fail("needs two cores: the two cells must build at once")
    b = tmp_path / "b"
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    (bin_ / "klayout").write_text(
        '#!/bin/sh\ncase "$*" in *top_cell=tog_1__taps*)\n  n=0\n'
        f'  while [ ! -f "{b}/cells/c3_1/{build.REPORT}" ] && [ $n -lt {POLLS} ]; do\n'
        '    sleep 0.01; n=$((n + 1)); done;;\nesac\n'
        f'exec "{shutil.which("klayout")}" "$@"\n')
    (bin_ / "klayout").chmod(0o755)
    p = start_cells(["tog_1", "c3_1"], b, "-j", "2", PATH=f"{bin_}:{os.environ['PATH']}")
    out, err = p.communicate()
    assert p.returncode == 0, out + err
    lines = out.splitlines()
    assert [s.split()[1] for s in lines[:2]] == ["c3_1", "tog_1"], lines
    assert lines[0].startswith("[1/2]") and lines[1].startswith("[2/2]")
    assert re.fullmatch(r"2/2 clean in \d+ s", lines[2]), lines


# ---------------------------------------------------------------- a current build is kept
@pytest.fixture
def tool_log(tmp_path, monkeypatch) -> Path:
    """Every tool the checks start goes through a stand-in on PATH that logs its name and runs
    the real one: the log counts the tools a build started."""
    log = tmp_path / "tools.log"
    log.write_text("")
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for prog in ("magic", "netgen", "klayout", "xschem"):
        real = shutil.which(prog)
        (bin_ / prog).write_text(f'#!/bin/sh\necho {prog} >> "{log}"\nexec "{real}" "$@"\n')
        (bin_ / prog).chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_}:{os.environ['PATH']}")
    return log


def _started(log: Path) -> list[str]:
    return log.read_text().split()


def test_a_current_build_is_kept_and_a_changed_one_built_again(tmp_path, tool_log, monkeypatch):
    name = "c3_1"
    out = tmp_path / "cells"
    first = build.build_cell(name, out)
    assert first.ok and not first.reused, first.line()
    assert {"magic", "klayout", "netgen", "xschem"} <= set(_started(tool_log))
    rec = json.loads((out / name / build.REPORT).read_text())
    assert rec["inputs"] == first.inputs and len(rec["inputs"]) == 64 and rec["built"]
    before = tree(out / name)

    # just inside: nothing changed, the build is kept; no tool starts, not a byte is rewritten
    tool_log.write_text("")
    kept = build.build_cell(name, out, reuse=True)
    assert kept.reused and kept.ok and kept.sites == first.sites, kept.line()
    assert _started(tool_log) == [] and tree(out / name) == before
    # the same through build_cells, in a job's process, as `make lib` runs it
    (rep,) = build.build_cells([name], out=out, reuse=True, progress=lambda s: None)
    assert rep.reused and _started(tool_log) == []

    # just past: the build's .mag is not the generated one (a patched generator output)
    mag = out / name / f"{name}.mag"
    good = mag.read_text()
    mag.write_text(good.replace("<< end >>", "<< labels >>\n<< end >>"))
    again = build.build_cell(name, out, reuse=True)
    assert again.ok and not again.reused and "magic" in _started(tool_log), again.line()
    assert mag.read_text() == good
    assert json.loads((out / name / build.REPORT).read_text())["inputs"] == first.inputs


def test_what_makes_a_build_current(tmp_path, monkeypatch):
    """is_current on a stand-in folder (no tool): the same inputs and a clean report pass; one
    byte more in the schematic, in a kit file the checks read or in the .mag, a report not
    clean, or a file of the build missing, each fails."""
    from idleringbench import cells as library
    from idleringbench.check import lvs
    name = "c2_1"
    text = library.get(name).create_layout().text()
    sch = lvs.SCHEMATICS / f"{name}.sch"
    digest = build.inputs_digest(name, text, sch)
    folder = tmp_path / name
    folder.mkdir()
    for o in build.OUTPUTS:
        (folder / o.format(c=name)).write_text("")
    (folder / f"{name}.mag").write_text(text)
    rec = {"name": name, "sites": 7, "magic_drc": 0, "klayout_drc": 0, "lvs_ok": True,
           "ok": True, "inputs": digest}
    (folder / build.REPORT).write_text(json.dumps(rec))
    assert build.is_current(name, folder, text, digest).reused

    # the schematic: a copy byte for byte is the same input, one byte more is not
    same, more = tmp_path / "same.sch", tmp_path / "more.sch"
    shutil.copy(sch, same)
    more.write_bytes(sch.read_bytes() + b"\n")
    assert build.inputs_digest(name, text, same) == digest
    assert build.inputs_digest(name, text, more) != digest
    # a kit file the checks read (the KLayout deck)
    deck = tmp_path / "deck.drc"
    deck.write_bytes(build.KLAYOUT_DRC.read_bytes() + b"\n")
    monkeypatch.setattr(build, "KLAYOUT_DRC", deck)
    assert build.inputs_digest(name, text, sch) != digest
    monkeypatch.undo()
    # the generated .mag
    assert build.inputs_digest(name, text + "\n", sch) != digest
    assert build.is_current(name, folder, text + "\n", digest) is None

    for broken in ({**rec, "ok": False}, {**rec, "klayout_drc": 1}, {**rec, "inputs": "0" * 64}):
        (folder / build.REPORT).write_text(json.dumps(broken))
        assert build.is_current(name, folder, text, digest) is None, broken
    (folder / build.REPORT).write_text(json.dumps(rec))
    (folder / f"{name}.lef").unlink()
    assert build.is_current(name, folder, text, digest) is None
