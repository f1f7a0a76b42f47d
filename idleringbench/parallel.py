"""How many worker processes to start: the cores shared out by the worker count, each worker's
tools on one thread (tools.run), so that the threads never outnumber the cores."""
from __future__ import annotations

import os


def cores() -> int:
    """CPUs this process may run on (a CI runner's 2, even when the host has more)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:   # not on Linux
        return os.cpu_count() or 1


def workers(pieces: int, wanted: int | None = None) -> int:
    """Workers for `pieces` of work: as many as asked (default one a core), never more than
    the cores or the pieces, at least one."""
    return max(1, min(wanted or cores(), cores(), pieces))
