"""A disk cache of placed-and-routed cells, so that a cell is routed once per source version.

The key is the cell's description (its Stack) plus the text of every module that turns a
description into geometry (tech, layout/*, cells/base.py).  Any change to the generator or to
the cell gives a new key, so a stale layout is never reused; the fault campaign and the
characterisation then reuse the one routing instead of searching again (the router is the slow
step: minutes of CPU for some cells).
"""
from __future__ import annotations

import hashlib
import os
import pickle
from pathlib import Path

_PKG = Path(__file__).resolve().parents[1]
_SOURCES = [_PKG / "tech.py", _PKG / "cells" / "base.py", *sorted((_PKG / "layout").glob("*.py"))]


def cache_dir() -> Path:
    if os.environ.get("IDLERINGBENCH_ROUTE_CACHE"):
        return Path(os.environ["IDLERINGBENCH_ROUTE_CACHE"])
    root = Path(os.environ.get("IDLERINGBENCH_BUILD", _PKG.parent / "build"))
    return root / "route_cache"


def key(cell) -> str:
    h = hashlib.sha256()
    h.update(repr((cell.name, cell.stack)).encode())
    for src in _SOURCES:
        h.update(src.read_bytes())
    return h.hexdigest()[:24]


def load(cell):
    if os.environ.get("IDLERINGBENCH_NO_ROUTE_CACHE"):
        return None
    path = cache_dir() / f"{cell.name}-{key(cell)}.pickle"
    try:
        return pickle.loads(path.read_bytes())
    except (OSError, pickle.PickleError, EOFError):
        return None


def store(cell, value) -> None:
    d = cache_dir()
    d.mkdir(parents=True, exist_ok=True)
    path = d / f"{cell.name}-{key(cell)}.pickle"
    tmp = path.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_bytes(pickle.dumps(value))
    tmp.replace(path)   # atomic: parallel workers never read a half-written entry
