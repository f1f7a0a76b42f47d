"""Runs that repeat and never collide: a run folder per worker (rundir.py), every tool through one
runner with a named hang guard and one thread (tools.py), the kit from $PDK, the tools CI relies
on checked by name."""
import ast
import hashlib
import os
import re
import signal
import subprocess
import sys
import threading
import time
import types
from pathlib import Path

import pytest

from idleringbench import rundir, tech, tools
from idleringbench.build import BUILD, ROOT
from idleringbench.characterise.spice import CONTROL_HEAD, Run, Bench, run_session
from idleringbench.tools import ToolHung

from conftest import TEST_BUILD

CLI = [sys.executable, "-m", "idleringbench.cli"]


def tree(folder: Path) -> dict[str, str]:
    """{relative path: sha256} of every file under folder."""
    return {str(p.relative_to(folder)): hashlib.sha256(p.read_bytes()).hexdigest()
            for p in sorted(folder.rglob("*")) if p.is_file()}


# ---------------------------------------------------------------- one run folder per worker
def collide(mod, final: Path, runs: int = 2) -> list[str]:
    """`runs` threads each open `mod.run_folder(final)` at once, write a file of their own, wait
    for every other to have written, and report what is wrong with their folder: another run's
    file in it.  Once all have looked, every run puts its folder in place."""
    barrier = threading.Barrier(runs)
    errors: list[str] = []

    def one(k):
        try:
            with mod.run_folder(final) as f:
                (f / f"run{k}").write_text(str(k))
                barrier.wait()   # every run has written
                others = sorted(p.name for p in f.iterdir() if p.name != f"run{k}")
                if others:
                    errors.append(f"run {k} finds {others} in its folder")
                barrier.wait()   # every run has looked before any ends
        except Exception as e:   # a run that breaks is reported, and frees the others' waits
            barrier.abort()
            errors.append(f"run {k}: {e!r}")
    ts = [threading.Thread(target=one, args=(k,)) for k in range(runs)]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    return errors


def test_runs_started_together_never_share_a_folder(tmp_path):
    """Two runs of one result at once each write into their own folder; the result in place is
    one run's whole folder, and nothing else is left beside it but the lock."""
    final = tmp_path / "c"
    assert collide(rundir, final) == []
    assert [p.name for p in final.iterdir()] in (["run0"], ["run1"])
    assert sorted(p.name for p in tmp_path.iterdir()) == [".c.lock", "c"]


def test_a_shared_run_folder_is_caught(tmp_path):
    """Seeded fault, a patch to a copy of rundir.py: every run of a result in one fixed folder
    (what `cells` did with build/cells/.<cell>.tmp); the runs find each other's files."""
    src = Path(rundir.__file__).read_text()
    good = 'tmp = Path(tempfile.mkdtemp(prefix=f".{final.name}.", suffix=RUN_SUFFIX, dir=final.parent))'
    assert src.count(good) == 1
    bad = src.replace(good, 'tmp = final.parent / f".{final.name}.tmp"\n    '
                            'tmp.mkdir(exist_ok=True)')
    mod = types.ModuleType("rundir_shared")
    exec(compile(bad, "rundir_shared.py", "exec"), mod.__dict__)
    errors = collide(mod, tmp_path / "c")
    assert "run 0 finds ['run1'] in its folder" in errors
    assert "run 1 finds ['run0'] in its folder" in errors


def test_a_run_that_raises_leaves_the_last_result(tmp_path):
    final = tmp_path / "c"
    with rundir.run_folder(final) as f:
        (f / "x").write_text("good")
    with pytest.raises(RuntimeError):
        with rundir.run_folder(final) as f:
            (f / "x").write_text("half")
            raise RuntimeError("tool failed")
    assert tree(final) == {"x": hashlib.sha256(b"good").hexdigest()}
    # the broken run's folder stays beside it under its own name, with what it wrote
    (left,) = [p for p in tmp_path.iterdir() if p.name.endswith(rundir.RUN_SUFFIX)]
    assert (left / "x").read_text() == "half"


def test_the_swap_waits_for_the_lock(tmp_path):
    """A run ending while another holds the place's lock waits for it (the two renames of one
    run never interleave with another's)."""
    final = tmp_path / "c"
    done = threading.Event()

    def late():
        with rundir.run_folder(final) as f:
            (f / "x").write_text("late")
        done.set()
    with rundir.place_lock(final):
        t = threading.Thread(target=late)
        t.start()
        time.sleep(0.5)   # (a wait for the thread to reach the lock: not a limit on any work)
        assert not done.is_set() and not final.exists()
    t.join()
    assert done.is_set() and (final / "x").read_text() == "late"


def _cells_run(names, build: Path) -> subprocess.Popen:
    """`idleringbench cells` started, not waited on (its own process group, as tools.run's)."""
    env = dict(os.environ, IDLERINGBENCH_BUILD=str(build),
               IDLERINGBENCH_ROUTE_CACHE=str(BUILD / "route_cache"))
    return tools.start(CLI + ["cells", *names], stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, env=env, cwd=ROOT)


WHOLE = {"{c}.mag", "{c}.gds", "{c}.lef", "{c}.lvs.spice", "{c}.pex.spice", "{c}.lvs.txt",
         "{c}__taps.gds", "{c}__taps.lyrdb", "report.json"}


def test_two_cell_runs_at_once_both_end_well(built, tmp_path):
    """Two `idleringbench cells c2d_1 mpstage_1 tog_1` started together in one build folder:
    both end well, and each cell's folder in place is whole and the same as the suite's build."""
    names = ["c2d_1", "mpstage_1", "tog_1"]
    build = tmp_path / "b"
    procs = [_cells_run(names, build) for _ in range(2)]
    outs = [p.communicate()[0] for p in procs]
    for p, out in zip(procs, outs):
        assert p.returncode == 0, out
        assert f"{len(names)}/{len(names)} clean" in out, out
    cells = build / "cells"
    assert sorted(p.name for p in cells.iterdir() if not p.name.endswith(".lock")) == names
    for c in names:
        have = {p.name for p in (cells / c).iterdir()}
        assert {w.format(c=c) for w in WHOLE} <= have, c
        assert '"ok": true' in (cells / c / "report.json").read_text()
        assert (cells / c / f"{c}.mag").read_text() == \
            (TEST_BUILD / "cells" / c / f"{c}.mag").read_text()


def test_a_cell_run_stopped_midway_leaves_the_last_build(built, tmp_path):
    """A run stopped (SIGTERM) while its Magic/KLayout/netgen work is under way: the cell's last
    build is untouched, byte for byte."""
    build = tmp_path / "b"
    first = _cells_run(["c2d_1"], build)
    assert first.wait() == 0
    before = tree(build / "cells" / "c2d_1")
    second = _cells_run(["c2d_1"], build)
    run_dirs = []
    for _ in range(20000):   # polls of 5 ms until the run folder has its layout (a hang guard)
        run_dirs = [d for d in (build / "cells").glob(".c2d_1.*" + rundir.RUN_SUFFIX)
                    if (d / "c2d_1.mag").exists()]
        if run_dirs or second.poll() is not None:
            break
        time.sleep(0.005)
    assert run_dirs, "the second run ended before it could be stopped"
    os.killpg(second.pid, signal.SIGTERM)
    second.wait()
    assert second.returncode != 0
    assert tree(build / "cells" / "c2d_1") == before


# ---------------------------------------------------------------- the tool runner
def test_a_hung_tool_is_stopped_by_the_guard_and_named():
    """Just past the guard: the tool is stopped, with every process it started, and the error
    names the guard and the tool; just inside it the run is good."""
    mark = "13.579"   # a sleep no other process runs
    with pytest.raises(ToolHung, match=r"hang guard: sh still running after 0\.5 s"):
        tools.run(["sh", "-c", f"sleep {mark} & sleep {mark}"], guard=0.5)
    time.sleep(0.2)
    left = tools.run(["pgrep", "-f", f"sleep {mark}"], capture_output=True, text=True)
    assert left.stdout == "", "the hung tool's children outlived the guard"
    assert tools.run(["sleep", "0.2"], guard=2.0).returncode == 0


def test_tools_run_on_one_thread_unless_told():
    echo = ["sh", "-c", "echo $OMP_NUM_THREADS"]
    assert tools.run(echo, capture_output=True, text=True).stdout.strip() == "1"
    assert tools.run(echo, capture_output=True, text=True, threads=3).stdout.strip() == "3"


def test_every_ngspice_session_runs_on_one_thread(tmp_path):
    """The control block of a session starts with `set num_threads=1` (ngspice links OpenMP)."""
    assert CONTROL_HEAD == ["set num_threads=1"]
    b = Bench("div", ["Vd d_a 0 1", "Rd1 d_a d_b 1k", "Rd2 d_b 0 1k"], ["d_b"], 0)
    (op,) = run_session("tt", [b], [Run(0)], tmp_path)
    assert op["d_b"][0] == pytest.approx(0.5)
    (cir,) = (tmp_path / "session_tt").glob("*.cir")
    ctl = cir.read_text().split(".control\n", 1)[1].splitlines()
    assert ctl[0] == "set num_threads=1"


def test_a_runs_options_hold_for_that_run_alone(tmp_path):
    """Options a Run sets (the leakage operating points' gmin) apply to it and not to the runs
    after it: an off nfet's drain current with gmin 1e-15 S, then with ngspice's own 1e-12 S
    (spice.DEFAULT_OPTIONS, put back by the next run), then 1e-15 S again."""
    from idleringbench.characterise.function import LEAK_OPTIONS
    from idleringbench.characterise.spice import DEFAULT_OPTIONS
    b = Bench("off", ["Vo o_d 0 1.8", f"Xo o_d 0 0 0 {tech.DEVICES.nfet} w=1 l=0.15"],
              ["i(vo)"], 0)
    low, default, again = run_session("tt", [b], [Run(0, options=LEAK_OPTIONS), Run(0),
                                                   Run(0, options=LEAK_OPTIONS)], tmp_path)
    i = [-float(w["i(vo)"][0]) for w in (low, default, again)]
    assert i[0] == pytest.approx(i[2], rel=1e-6, abs=0)
    assert i[1] > 2 * i[0] > 0, i   # the default gmin's current is not the device's
    (cir,) = (tmp_path / "session_tt").glob("*.cir")
    ctl = cir.read_text().split(".control\n", 1)[1].splitlines()
    at = [k for k, line in enumerate(ctl) if line == "op"]
    def option(d):
        return "option " + " ".join(f"{k}={v}" for k, v in d.items())
    assert [ctl[k - 1] for k in at] == [option(LEAK_OPTIONS), option(DEFAULT_OPTIONS),
                                        option(LEAK_OPTIONS)]
    assert "reset" not in ctl   # ngspice's own values put back by `option`, not by re-reading
    # ... and they are ngspice's own: a session that never set an option draws the same current
    (fresh,) = run_session("tt", [b], [Run(0)], tmp_path / "fresh")
    assert -float(fresh["i(vo)"][0]) == pytest.approx(i[1], rel=1e-6, abs=0)


def test_the_klayout_deck_runs_on_one_thread_per_worker(tmp_path, monkeypatch):
    """The deck takes 4 threads unless told: `-rd thr=1` on every cell check (a stand-in klayout
    on PATH records the command line)."""
    from idleringbench.check.klayout_drc import run_klayout_drc
    fake = tmp_path / "bin" / "klayout"
    fake.parent.mkdir()
    fake.write_text('#!/bin/sh\necho "$@" > "$(dirname "$0")/args"\n'
                    'for a in "$@"; do case "$a" in report=*) : > "${a#report=}";; esac; done\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    run_klayout_drc(tmp_path / "x.gds", "x", tmp_path)
    assert "-rd thr=1" in (fake.parent / "args").read_text()
    run_klayout_drc(tmp_path / "x.gds", "x", tmp_path, threads=2)
    assert "-rd thr=2" in (fake.parent / "args").read_text()


def test_workers_never_outnumber_the_cores():
    from idleringbench.parallel import cores, workers
    n = cores()
    assert workers(100) == n and workers(100, n + 1) == n and workers(100, 1) == 1
    assert workers(1) == 1 and workers(0) == 1


# a tool call in the package's, the tools' or the tests' sources: starting a process is tools.py's
# alone, and no call carries a timeout of its own (subprocess.PIPE and friends are constants)
def tool_calls_outside_the_runner(src: str) -> list[str]:
    bad = []
    for node in ast.walk(ast.parse(src)):
        if isinstance(node, ast.Call):
            f = ast.unparse(node.func)
            if f.startswith(("subprocess.", "os.system", "os.popen", "os.exec", "os.spawn")) or \
                    any(k.arg == "timeout" for k in node.keywords):
                bad.append(f"line {node.lineno}: {ast.unparse(node)[:80]}")
        elif isinstance(node, (ast.Import, ast.ImportFrom)):
            if isinstance(node, ast.ImportFrom) and node.module == "subprocess":
                bad.append(f"line {node.lineno}: imports from subprocess")
    return bad


def test_no_tool_call_is_bounded_in_seconds_but_by_the_hang_guard():
    srcs = [p for p in sorted((ROOT / "idleringbench").rglob("*.py")) if p.name != "tools.py"]
    srcs += sorted((ROOT / "tools").glob("*.py")) + sorted((ROOT / "tests").glob("*.py"))
    srcs += sorted((ROOT / "referee").glob("*.py"))
    found = {str(p.relative_to(ROOT)): tool_calls_outside_the_runner(p.read_text()) for p in srcs}
    assert {k: v for k, v in found.items() if v} == {}
    # seeded: each form the scan must see, and the constant it must not
    for case in ('import subprocess\nsubprocess.run(["magic"])\n',
                 'import subprocess\nsubprocess.Popen(["magic"])\n',
                 'from subprocess import run\n', 'run(["x"], timeout=3)\n',
                 'b.wait(timeout=60)\n', 'import os\nos.system("ngspice -b x")\n'):
        assert tool_calls_outside_the_runner(case), case
    assert tool_calls_outside_the_runner("import subprocess\nx = subprocess.PIPE\n") == []


# ---------------------------------------------------------------- $PDK
def test_an_unknown_kit_is_one_line_and_writes_nothing(tmp_path):
    build = tmp_path / "b"
    env = dict(os.environ, PDK="nokit", IDLERINGBENCH_BUILD=str(build))
    p = tools.run(CLI + ["cells", "c2_1"], capture_output=True, text=True, env=env)
    assert p.returncode == 2
    assert p.stdout == "" and len(p.stderr.splitlines()) == 1, p.stderr
    assert "'nokit'" in p.stderr and f"{tech.PDK_ROOT}" in p.stderr and "sky130A" in p.stderr
    assert not build.exists()
    # no kit under the root at all
    env["PDK_ROOT"] = str(tmp_path / "empty")
    p = tools.run(CLI + ["characterise", "c2_1"], capture_output=True, text=True, env=env)
    assert p.returncode == 2 and p.stderr.strip().endswith("cells: none"), p.stderr
    assert not build.exists()


@pytest.mark.parametrize("value", ["", None])
def test_pdk_root_unset_is_one_line_and_writes_nothing(tmp_path, value):
    """$PDK_ROOT has no default (no path of one machine stands in for it): unset or empty, any
    command that needs the kit stops in one line naming the variable, before writing."""
    build = tmp_path / "b"
    env = dict(os.environ, IDLERINGBENCH_BUILD=str(build))
    env.pop("PDK_ROOT")
    if value is not None:
        env["PDK_ROOT"] = value
    p = tools.run(CLI + ["cells", "c2_1"], capture_output=True, text=True, env=env)
    assert p.returncode == 2 and p.stdout == "", p.stderr
    (line,) = p.stderr.splitlines()
    assert "$PDK_ROOT is not set" in line and "sky130A" in line
    assert not build.exists()


def test_the_mag_header_carries_the_kit_from_one_place():
    from idleringbench.layout.magfile import MagCell
    assert MagCell("x").text().splitlines()[1] == f"tech {tech.PDK}"
    env = dict(os.environ, PDK="nokit")
    p = tools.run([sys.executable, "-c", "from idleringbench.layout.magfile import MagCell;"
                   "print(MagCell('x').text().splitlines()[1])"],
                  capture_output=True, text=True, env=env)
    assert p.stdout.strip() == "tech nokit"


def test_a_kit_lacking_one_file_is_no_kit(tmp_path, monkeypatch):
    """A folder under $PDK_ROOT is a kit only with every file the library reads; one missing is
    enough to drop it, the others still count."""
    for kit in ("k1", "k2"):
        for f in tech._kit_files(tmp_path / kit).values():
            f.parent.mkdir(parents=True, exist_ok=True)
            f.write_text("")
    monkeypatch.setattr(tech, "PDK_ROOT", tmp_path)
    assert tech.kits() == ["k1", "k2"]
    tech._kit_files(tmp_path / "k2")["klayout"].unlink()
    assert tech.kits() == ["k1"]


# ---------------------------------------------------------------- the tools CI relies on
def _tools_check(env) -> subprocess.CompletedProcess:
    return tools.run(CLI + ["tools"], capture_output=True, text=True, env=env)


def test_the_tools_check_passes_here():
    p = _tools_check(dict(os.environ))
    assert p.returncode == 0, p.stderr
    for prog in tools.PROGRAMS:
        assert re.search(rf"^{prog}\s+/", p.stdout, re.M), prog


@pytest.mark.parametrize("gone", ["xschem", "sta", "$FLOW_HOME", "$FLOW_HOME unset",
                                  "$PDK_ROOT/$PDK"])
def test_the_tools_check_names_the_one_thing_missing(tmp_path, gone):
    """Everything there but one program, ORFS or the kit: one line naming just that, exit 2."""
    import shutil
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for prog in tools.PROGRAMS:
        if prog != gone:
            (bin_ / prog).symlink_to(shutil.which(prog))
    env = dict(os.environ, PATH=str(bin_))
    if gone == "$FLOW_HOME":
        env["FLOW_HOME"] = str(tmp_path / "noflow")
    if gone == "$FLOW_HOME unset":
        env.pop("FLOW_HOME")
    if gone == "$PDK_ROOT/$PDK":
        env["PDK"] = "nokit"
    p = _tools_check(env)
    assert p.returncode == 2 and p.stdout == ""
    (line,) = p.stderr.splitlines()
    assert line.startswith("idleringbench: missing: ")
    named = gone.split()[0]
    assert [w.split(" (")[0] for w in line.split("missing: ", 1)[1].split(", ")] == [named]
    assert ("(not set)" in line) == gone.endswith("unset"), line


# ---------------------------------------------------------------- seeds
def unseeded_randomness(src: str) -> list[str]:
    """Random numbers in a source: the `random` module, numpy's (`np.random`, `default_rng`)."""
    return [m.group(0) for m in re.finditer(
        r"^\s*(import random\b|from random import|.*\bnp\.random\b|.*\bnumpy\.random\b"
        r"|.*\bdefault_rng\b).*$", src, re.M)]


def test_no_randomness_but_the_seeded_route():
    """OpenROAD's route is the one random step (seeded, flow/orfs.py); the package draws no
    random number of its own.  Seeded forms the scan must see."""
    srcs = sorted((ROOT / "idleringbench").rglob("*.py")) + sorted((ROOT / "tools").glob("*.py"))
    srcs += sorted((ROOT / "referee").glob("*.py"))
    assert {str(p.relative_to(ROOT)): unseeded_randomness(p.read_text()) for p in srcs
            if unseeded_randomness(p.read_text())} == {}
    for case in ("import random\n", "from random import shuffle\n", "x = np.random.rand(3)\n",
                 "g = numpy.random.default_rng()\n"):
        assert unseeded_randomness(case), case
    from idleringbench.flow import orfs
    assert orfs.OR_SEED is not None and orfs.OR_K > 0
