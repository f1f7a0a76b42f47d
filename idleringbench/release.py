"""`make release`: the library's views in one archive, cut only when the unmet list is empty.

The archive holds what a user of the library takes: the committed LEF, Liberty per CI corner,
Verilog, datasheets and reports, and the README.  While the list (unmet.py) holds a row, the
release is refused with the list printed and nothing is written."""
from __future__ import annotations

import io
import sys
import tarfile
from pathlib import Path

from .build import BUILD, ROOT
from .request import REQUEST
from .structures.report import write_atomic
from .unmet import format_list, measure, unmet


def version(root: Path = ROOT) -> str:
    import re
    m = re.search(r'^version\s*=\s*"([^"]+)"', (root / "pyproject.toml").read_text(), re.M)
    if not m:
        raise RuntimeError("no version in pyproject.toml")
    return m.group(1)


def contents(root: Path = ROOT) -> list[Path]:
    lib = root / "lib"
    files = [lib / "idleringbench.lef", lib / "idleringbench.v"]
    files += [lib / f"idleringbench__{c}.lib" for c in REQUEST.ci_corners]
    files += sorted(p for p in (root / "reports").rglob("*") if p.is_file())
    return files + [root / "README.md"]


def release(rows: list, run: str, out: Path, root: Path = ROOT) -> int:
    """Refuse while `rows` (the unmet list) holds any, printing them; else write the archive."""
    if rows:
        print(format_list(rows, run))
        print(f"release refused: the unmet list holds {len(rows)} row(s)", file=sys.stderr)
        return 1
    name = f"idleringbench-{version(root)}"
    buf = io.BytesIO()
    with tarfile.open(fileobj=buf, mode="w:gz") as tar:
        for f in contents(root):
            tar.add(f, arcname=f"{name}/{f.relative_to(root)}")
    path = write_atomic(out / f"{name}.tar.gz", buf.getvalue())
    print(f"wrote {path}")
    return 0


def main_release(run: Path, out: Path | None = None) -> int:
    return release(unmet(measure(run)), str(run), out or BUILD / "release")
