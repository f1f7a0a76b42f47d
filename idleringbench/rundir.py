"""One run folder per worker.

A run writes into a fresh folder of its own, named beside the place of its result
(`.NAME.XXXXXXXX.run`), and moves it into place whole when it ends: two runs of the same thing
(two `idleringbench cells c2_1` started together, or two workers) never share a folder, and a
reader finds either the last whole result or the new one, never a mix.  The move is two renames
under a lock on the place, so two runs that end together replace it one after the other.  A run
that raises leaves the last result as it was; its own folder stays beside it, under its unique
name, with the logs its error names (`make clean` removes it)."""
from __future__ import annotations

import fcntl
import os
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path

RUN_SUFFIX = ".run"


@contextmanager
def run_folder(final: Path):
    """Yield a fresh folder for one run of `final`'s result; put it in place if the block ends
    without raising."""
    final.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{final.name}.", suffix=RUN_SUFFIX, dir=final.parent))
    tmp.chmod(0o755)   # as any other build folder (mkdtemp makes it private)
    yield tmp
    put_in_place(tmp, final)


@contextmanager
def place_lock(final: Path):
    """An exclusive lock on `final`'s place (a lock file beside it), held while the block runs."""
    final.parent.mkdir(parents=True, exist_ok=True)
    fd = os.open(final.parent / f".{final.name}.lock", os.O_RDWR | os.O_CREAT, 0o644)
    try:
        fcntl.flock(fd, fcntl.LOCK_EX)
        yield
    finally:
        os.close(fd)   # closing the descriptor releases the lock


def put_in_place(tmp: Path, final: Path) -> None:
    """Replace `final` by the folder `tmp` (same parent): the old result is renamed aside, the
    new one renamed in, and the old one removed once the lock is released."""
    old = None
    with place_lock(final):
        if final.exists() or final.is_symlink():
            old = Path(tempfile.mkdtemp(prefix=f".{final.name}.", suffix=".old",
                                        dir=final.parent))
            final.rename(old / final.name)
        tmp.rename(final)
    if old:
        shutil.rmtree(old, ignore_errors=True)
