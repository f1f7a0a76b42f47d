"""Where a block's detailed router can land on a pin drawn on li1 (OpenROAD pin access, modelled).

OpenROAD reaches an li1 pin with an mcon and its met1 pad (the kit's L1M1_PR, either way round)
and stops with DRT-0073 when a pin has no access point. It tries only a few points on each pin
rectangle: x on li1 tracks, the centre, the edges less half a cut; y likewise on met1 tracks and
half tracks. A point counts when the pad keeps m1.2 from the cell's other met1 and a met1 wire can
leave the pad in some direction (Row.pa_exit). The cell router and the LEF check share this."""
from __future__ import annotations

from collections.abc import Callable, Iterable

from ..tech import RULES as R, Row
from .geometry import Rect, box

# met1 pad on an mcon: 0.06 beyond the cut on one pair of sides, 0.03 on the other (m1.4, m1.5)
PADS = ((R.mcon + 2 * R.m1_enc2, R.mcon + 2 * R.m1_enc),
        (R.mcon + 2 * R.m1_enc, R.mcon + 2 * R.m1_enc2))


def coords(lo: int, hi: int, off: int, pitch: int, half: bool) -> list[int]:
    """Candidate coordinates along one axis of a pin rectangle [lo, hi]."""
    step = pitch // 2 if half else pitch
    first = off + -(-(lo - off) // step) * step
    out = set(range(first, hi + 1, step))
    out.add((lo + hi) // 2)
    if hi - lo >= R.mcon:
        out |= {lo + R.mcon // 2, hi - R.mcon // 2}
    return sorted(out)


def points(rect: Rect, row: Row) -> list[tuple[int, int]]:
    return [(x, y) for x in coords(rect.x0, rect.x1, row.li_track_off, row.li_track, False)
            for y in coords(rect.y0, rect.y1, row.m1_track_off, row.m1_track, True)]


def exits(x: int, y: int, row: Row) -> list[Rect]:
    """The met1 wires that leave a pad at (x, y): west, east, south, north."""
    h, n = R.m1_w // 2, row.pa_exit
    return [Rect(x - n, y - h, x, y + h), Rect(x, y - h, x + n, y + h),
            Rect(x - h, y - n, x + h, y), Rect(x - h, y, x + h, y + n)]


def lands(x: int, y: int, foreign: list[Rect], row: Row,
          gap: Callable[[Rect, Rect], float]) -> bool:
    """An access point at (x, y): a pad and a way out, each m1.2 from every `foreign` met1."""
    def free(r):
        return all(gap(r, f) >= R.m1_s for f in foreign)
    return any(free(box(x, y, w, h)) for w, h in PADS) and any(free(e) for e in exits(x, y, row))


def count(li: Iterable[Rect], foreign: list[Rect], row: Row,
          gap: Callable[[Rect, Rect], float] = Rect.gap, first: bool = False) -> int:
    """Access points on a pin's li1 rectangles; with `first`, stop at one."""
    reach = row.pa_exit + R.m1_s + R.mcon
    n = 0
    for r in li:
        near = [f for f in foreign if r.gap(f) < reach]
        for x, y in points(r, row):
            if lands(x, y, near, row, gap):
                n += 1
                if first:
                    return n
    return n
