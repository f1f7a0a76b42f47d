"""A new user's first hour: the README's commands run as written after `make` (the tool on the
PATH the README gives, every subcommand's help with a line for every option), numbers refused in
one line by the option's name, the structure commands writing under build/ unless told
otherwise, and `unmet` without a test run saying what it needs and showing what the committed
files do. Nothing here simulates: each test takes seconds."""
import os
import re
import shlex
import sys
from types import SimpleNamespace

import pytest

from idleringbench import cli
from idleringbench import unmet as U
from idleringbench.build import BUILD, ROOT
from idleringbench.request import REQUEST
from idleringbench.structures import arbiter as A
from idleringbench.structures import array as AR
from idleringbench.structures import chain as C
from idleringbench.structures import monitor as M
from idleringbench.structures import ring as R
from idleringbench.structures.netlist import StructureError
from idleringbench.tools import run as run_tool

README = ROOT / "README.md"
MAKEFILE = ROOT / "Makefile"
STRUCTURE_REPORTS = BUILD / "reports" / "structures"
COMMITTED = ROOT / "reports" / "structures"
# the commands that write a structure report, and what each needs on its command line
STRUCTURES = {"ring": [], "monitor": ["--window", "1000"], "chain": [], "array": [],
              "arbiter": [], "padbuffer": [], "mutex-tau": [], "margins": []}
# what a subcommand needs besides the option under test to parse
NEEDS = {"cells": ["c2_1"], "block": ["ring"], "monitor": ["--window", "1000"]}


def sh_lines(text: str) -> list[str]:
    """The lines of the README's ```sh blocks."""
    out, inside = [], False
    for line in text.splitlines():
        if line.startswith("```"):
            inside = line.strip() == "```sh"
        elif inside:
            out.append(line)
    return out


def readme_commands() -> list[list[str]]:
    """Every `idleringbench ...` and `make ...` line of the sh blocks, split as the shell splits
    it, its comment dropped and [optional] parts given."""
    return [[w.strip("[]") for w in shlex.split(line, comments=True)]
            for line in sh_lines(README.read_text())
            if line.startswith(("idleringbench ", "make "))]


def subparsers():
    sub = next(a for a in cli.parser()._actions if a.dest == "cmd")
    return sub.choices


def options(p):
    return [a for a in p._actions if a.option_strings and a.dest != "help"]


def venv_bin() -> str:
    """The folder the README's set-up line puts on PATH, inside the checkout."""
    m = re.search(r'^export PATH="\$PWD/([^":]+):\$PATH"', README.read_text(), re.M)
    assert m, "the README's set-up gives no `export PATH=...` line"
    return m.group(1)


# ---- (a) the README's commands ------------------------------------------------------------------

def test_readme_commands_parse():
    cmds = readme_commands()
    assert len([c for c in cmds if c[0] == "idleringbench"]) >= 15, cmds
    targets = U.make_targets(MAKEFILE)
    for words in cmds:
        if words[0] == "make":
            assert f"make {words[1] if len(words) > 1 else 'all'}" in targets, words
        else:
            cli.parser().parse_args(words[1:])      # SystemExit on anything argparse refuses
    assert ["make", "reports"] in cmds


def test_make_prints_the_readme_path_line():
    """`make` ends with the line the README tells the user to type."""
    text = MAKEFILE.read_text()
    recipe = re.search(r"^all: cells\n((?:\t.*\n)+)", text, re.M)
    assert recipe, "no recipe under `all: cells`"
    shown = recipe.group(1).replace("$$", "$").replace("$(VENV)", "build/venv")
    assert f'export PATH="$PWD/{venv_bin()}:$PATH"' in shown, shown
    assert venv_bin() == "build/venv/bin"


def test_every_subcommand_help_runs_from_the_readme_path():
    env = dict(os.environ, PATH=f"{ROOT / venv_bin()}{os.pathsep}{os.environ.get('PATH', '')}",
               COLUMNS="100")
    for name, p in subparsers().items():
        r = run_tool(["idleringbench", name, "--help"], env=env, capture_output=True, text=True,
                     cwd=ROOT)
        assert r.returncode == 0 and r.stdout.startswith(f"usage: idleringbench {name}"), \
            (name, r.stderr)
        for a in options(p):
            assert a.help and a.help.strip(), f"{name} {a.option_strings}: no help"
            assert all(o in r.stdout for o in a.option_strings), (name, a.option_strings)
            if a.default is not None and a.default is not False:
                assert "(default: " in cli._Help("x")._get_help_string(a), \
                    f"{name} {a.option_strings}: its default is not in its help"
    # and by `python -m`, which needs no PATH
    r = run_tool([sys.executable, "-m", "idleringbench", "--help"], capture_output=True, text=True)
    assert r.returncode == 0 and all(n in r.stdout for n in subparsers()), r.stderr


def test_help_names_what_the_user_asked_for():
    from idleringbench.flow.netlist import BLOCKS
    from idleringbench.tech import CORNERS
    block = next(a for a in subparsers()["block"]._actions if a.dest == "names")
    assert all(b in block.help for b in BLOCKS), block.help
    margins = subparsers()["margins"].format_help()
    assert all(c in margins for c in CORNERS) and "worst leakage corner" in margins


# ---- (b) numbers ---------------------------------------------------------------------------------

def numeric_options():
    """(command, action) for every option that takes a number."""
    return [(n, a) for n, p in subparsers().items() for a in options(p)
            if a.type not in (None, cli.Path)]


def test_every_number_has_a_type():
    """The options the user types numbers into are exactly these, and no option with a number
    for its default is left untyped (argparse would take '-1' or 'abc' through)."""
    names = {o for _, a in numeric_options() for o in a.option_strings}
    assert names == {"--stages", "--tokens", "--length", "--rows", "--cols", "--ways", "--bits",
                     "--divide", "--window", "--cores", "-j", "--jobs", "--load"}
    for n, p in subparsers().items():
        for a in options(p):
            if isinstance(a.default, (int, float)) and not isinstance(a.default, bool):
                assert a.type is not None, (n, a.option_strings)


def _inside_and_past(a):
    """A value just inside the option's range at the parser, what it reads, and one just
    past it."""
    if a.type is cli._load:
        return "1f", 1e-15, "0"
    if a.type is cli._window:
        return "1e-3", 1e-12, "0"
    return str(a.type.least), a.type.least, str(a.type.least - 1)


@pytest.mark.parametrize("cmd,action", numeric_options(),
                         ids=[f"{n}{a.option_strings[-1]}" for n, a in numeric_options()])
def test_numbers_refused_by_name(cmd, action, capsys):
    opt = action.option_strings[-1]
    name = "/".join(action.option_strings)
    extra = NEEDS.get(cmd, []) if action.dest != "window" else []
    inside, value, past = _inside_and_past(action)
    for argv in ([f"{opt}=-1"], [opt, "-1"], [f"{opt}=-1p"], [opt, "-1p"], [opt, "abc"],
                 [opt, past]):
        assert cli.main([cmd, *argv, *extra]) == 2, argv
        out = capsys.readouterr()
        err = out.err.strip().splitlines()
        assert len(err) == 1 and err[0].startswith(f"idleringbench: {name}: "), (argv, err)
        assert not out.out
    args = cli.parser().parse_args([cmd, opt, inside, *extra])
    assert getattr(args, action.dest) == pytest.approx(value)


def test_a_negative_load_is_refused_alike_from_the_shell():
    for argv in (["--load", "-1p"], ["--load=-1p"]):
        r = run_tool([sys.executable, "-m", "idleringbench", "padbuffer", *argv],
                     capture_output=True, text=True)
        err = r.stderr.strip().splitlines()
        assert r.returncode == 2 and len(err) == 1, r.stderr
        assert err[0].startswith("idleringbench: --load: pad load must be positive"), err


def test_structure_ranges_just_inside_pass_just_past_fail():
    """The structures' own gates, beyond the parser's: each edge value inside passes, the next
    one out is refused."""
    R.check_ring(3, 1)
    A.check_ways(2)
    A.check_ways(A.MAX_WAYS)
    C.check_chain("c2_1", 4)
    AR.check_array(2, 2, "c2r_1")
    AR.check_array(16, 8, "c2r_1")
    for bad in (lambda: R.check_ring(2, 1), lambda: A.check_ways(1),
                lambda: A.check_ways(2 * A.MAX_WAYS), lambda: C.check_chain("c2_1", 3),
                lambda: AR.check_array(1, 2, "c2r_1"), lambda: AR.check_array(32, 8, "c2r_1"),
                lambda: AR.check_array(16, 16, "c2r_1")):
        with pytest.raises(StructureError):
            bad()


# ---- (c) where the structure commands write -----------------------------------------------------

def test_structure_commands_default_under_build():
    with_reports = {n for n, p in subparsers().items()
                    if any("--reports" in a.option_strings for a in options(p))}
    assert with_reports == set(STRUCTURES)
    for name, extra in STRUCTURES.items():
        a = cli.parser().parse_args([name, *extra])
        assert a.reports == STRUCTURE_REPORTS, name
        assert BUILD in a.reports.parents and ROOT / "reports" not in a.reports.parents


def test_build_folder_moves_the_default(tmp_path):
    env = dict(os.environ, IDLERINGBENCH_BUILD=str(tmp_path / "b"), COLUMNS="300")
    r = run_tool([sys.executable, "-m", "idleringbench", "ring", "--help"], env=env,
                 capture_output=True, text=True)
    assert r.returncode == 0 and f"default: {tmp_path / 'b' / 'reports' / 'structures'}" in \
        r.stdout, r.stdout


def test_no_structure_command_writes_into_reports_by_default(monkeypatch, capsys):
    """Each command hands its structure the folder under build/ (the structure stubbed: nothing
    is simulated); margins says first that it sweeps the hold over every corner."""
    from idleringbench.structures import margins, mutex_tau, padbuffer
    seen = {}
    res = SimpleNamespace(errors=[], count=0, implied_period=None)

    def stub(name, ret, at):
        def f(*args, **kw):
            seen[name] = kw["out"] if at == "out" else args[at]
            return ret
        return f

    monkeypatch.setattr(R, "run_ring", stub("ring", ([], None), 4))
    monkeypatch.setattr(M, "run_monitor", stub("monitor", (res, None), 5))
    monkeypatch.setattr(C, "run_chain", stub("chain", (res, None, None), 4))
    monkeypatch.setattr(AR, "run_array", stub("array", (res, None), 5))
    monkeypatch.setattr(A, "run_arbiter", stub("arbiter", (res, None), 4))
    monkeypatch.setattr(padbuffer, "main", stub("padbuffer", 0, "out"))
    monkeypatch.setattr(mutex_tau, "main", stub("mutex-tau", 0, "out"))
    monkeypatch.setattr(margins, "main", stub("margins", 0, "out"))
    for name, extra in STRUCTURES.items():
        assert cli.main([name, *extra]) == 0, name
    assert seen == {n: STRUCTURE_REPORTS for n in STRUCTURES}
    err = capsys.readouterr().err
    assert "margins: c2d_1 hold at every corner (tt, ss, ff, sf, fs)" in err, err


class _Stop(Exception):
    pass


def test_monitor_reads_the_ring_report_beside_it_else_the_committed(tmp_path, monkeypatch):
    got = []

    def simulate(spec, counters, window, corner_name, build, period):
        got.append(period)
        raise _Stop

    monkeypatch.setattr(M, "simulate", simulate)
    committed, _ = M.ring_report_period(COMMITTED, 9, 3, "tt")
    assert committed
    with pytest.raises(_Stop):
        M.run_monitor(9, 3, 1000e-9, "tt", tmp_path / "build", tmp_path / "reports")
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "ring_9x3_tt.md").write_text(
        "| tokens T | period ns |\n|---|---|\n| 3 | 1.2345 |\n")
    with pytest.raises(_Stop):
        M.run_monitor(9, 3, 1000e-9, "tt", tmp_path / "build", tmp_path / "reports")
    assert got == [committed, pytest.approx(1.2345e-9, rel=1e-9, abs=0)]


# ---- (d) unmet without a run ---------------------------------------------------------------------

def test_unmet_without_a_run_says_what_it_needs_and_shows_the_committed_rows(tmp_path):
    r = run_tool([sys.executable, "-m", "idleringbench", "unmet", "--run", str(tmp_path)],
                 capture_output=True, text=True)
    err = r.stderr.strip().splitlines()
    assert r.returncode == 2 and len(err) == 1, r.stderr
    assert "`make test`" in err[0] and U.TEST_TIME in err[0], err
    head, *rows = r.stdout.strip().splitlines()
    assert "committed files only" in head and "not measured by a test run" in head, head
    want = U.unmet_committed(U.committed())
    assert rows == [f"  - {w.line()}" for w in want]
    # the rows the committed files show: every width over its target in reports/widths.md, the
    # cell the library lacks, c2_1's energy from reports/compare.md; nothing read from the run
    widths = {w["cell"]: int(w["sites"]) for w in U._md_table(ROOT / U.WIDTHS, "cell")}
    over = {c.name for c in REQUEST.cells if c.target_sites and c.name in widths
            and widths[c.name] > c.target_sites}
    assert over and {w.item.removeprefix("width of ") for w in want
                     if w.item.startswith("width of ")} == over
    assert any(w.where == U.COMPARE for w in want)
    assert all(str(tmp_path) not in w.where for w in want)


def test_the_time_told_is_the_readmes():
    text = " ".join(README.read_text().split())
    m = re.search(r"it took (\d+) minutes", text)
    assert m and U.TEST_TIME == f"about {m.group(1)} minutes on 2 cores" and U.TEST_TIME in text


def test_release_without_a_run_is_refused(tmp_path, capsys):
    assert cli.main(["release", "--run", str(tmp_path), "--out", str(tmp_path / "rel")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "`make test`" in err[0], err
    assert not (tmp_path / "rel").exists()
