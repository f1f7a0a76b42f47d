"""Committed views against regenerated ones: equal text, except for a date line if a writer adds
one (ours write none; Liberty files from other tools carry `date : "...";`)."""
from __future__ import annotations

import difflib
import re
from pathlib import Path

DATE_LINE = re.compile(r'^\s*date\s*:.*$', re.I)


def _lines(text: str) -> list[str]:
    return [line for line in text.splitlines() if not DATE_LINE.match(line)]


def differences(committed: Path, regenerated: Path, context: int = 0) -> list[str]:
    """The differing lines (a unified diff; empty when the files agree)."""
    if not committed.exists():
        return [f"{committed} is missing (regenerate it with `make lib`)"]
    a, b = _lines(committed.read_text()), _lines(regenerated.read_text())
    if a == b:
        return []
    return list(difflib.unified_diff(a, b, str(committed), str(regenerated), n=context,
                                     lineterm=""))
