"""How many worker processes to start."""
from __future__ import annotations

import os


def cores() -> int:
    """CPUs this process may run on (a CI runner's 2, even when the host has more)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:   # not on Linux
        return os.cpu_count() or 1
