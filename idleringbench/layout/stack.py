"""Device placement: a cell's transistor rows, given as text, turned into diffusion, gates and contacts.

A row is written left to right as alternating diffusion nodes and gates::

    n = "VGND A . B x  Y VGND  x Y"
    p = "VPWR A . B x  Y VPWR  x Y"

Node tokens: a net name (contacted when the net is used anywhere else), ``.`` an unnamed node
between two series devices (never contacted, so the gates sit at poly pitch), ``_`` no diffusion,
``a|b`` a diffusion break (a ends one island, b starts the next), ``x!`` a contacted node whose
li1 strap feeds through the channel to the other row (the gates beside it step aside for it).  Gate tokens: a net name, or ``-``
for no device in this row at this column.  A gate with the same net in both rows is one poly stripe.
Widths are per gate column, in um, in ``wn`` and ``wp``.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field

from ..tech import RULES as R, Row, um
from .geometry import Rect

RAILS = {"n": "VGND", "p": "VPWR"}
# one contact per strap: keeps the straps at the rail side so li1 can run along the diffusion
# between them and the gate contacts (a licon is about 15 ohm, small beside a device)
MAX_CONTACTS = 1


class StackError(ValueError):
    pass


@dataclass
class Stack:
    n: str
    p: str
    wn: tuple
    wp: tuple
    pad: tuple = ()   # extra gate-to-gate space (units) after each column, added by the router's retries
    l: tuple = ()     # gate length per column in um (default L = 0.15 um)

    def half_lengths(self, ncol):
        ls = list(self.l) + [None] * ncol
        return [um(x) // 2 if x else R.poly_w // 2 for x in ls[:ncol]]

    def rows(self):
        return {"n": self.n.split(), "p": self.p.split()}


@dataclass
class Strap:
    """A contacted diffusion column: its li1 strap is a terminal of `net`."""
    net: str
    row: str
    x: int
    li: Rect


@dataclass
class Stripe:
    """One poly gate stripe (a terminal of its gate net)."""
    net: str
    col: int
    rect: Rect
    rows: str  # "n", "p" or "np"


@dataclass
class Placement:
    width: int
    gate_x: list[int]
    shapes: list[tuple[str, Rect, str | None]] = field(default_factory=list)  # (layer, rect, net)
    straps: list[Strap] = field(default_factory=list)
    stripes: list[Stripe] = field(default_factory=list)
    devices: list[tuple[str, str, str, str, int]] = field(default_factory=list)  # row, gate, a, b, W

    def add(self, layer, rect, net=None):
        self.shapes.append((layer, rect, net))


def _parse(stack: Stack):
    rows = stack.rows()
    ncol = None
    for r, toks in rows.items():
        if len(toks) % 2 != 1:
            raise StackError(f"{r} row must alternate node gate ... node: {toks}")
        k = len(toks) // 2
        if ncol is not None and k != ncol:
            raise StackError("n and p rows have different numbers of gate columns")
        ncol = k
    if len(stack.wn) != ncol or len(stack.wp) != ncol:
        raise StackError(f"need {ncol} widths per row")
    return rows, ncol


def _contacted(rows) -> set[str]:
    """Nets whose diffusion needs a contact: rails, and nets that appear more than once anywhere."""
    uses = Counter()
    for toks in rows.values():
        for i, t in enumerate(toks):
            for part in t.rstrip("!").split("|"):
                if part not in (".", "_", "-"):
                    uses[part] += 1
    return {n for n, c in uses.items() if c > 1 or n in RAILS.values()}


def _gate_to_contact(tok: str) -> int:
    """Gate edge to contact edge: licon.11a, or for a feed-through (`x!`) the room that keeps its
    li1 strap li.3 from the neighbouring gate's contact pad shifted away from it."""
    if tok.endswith("!"):
        pad_shift = (R.licon + 2 * R.licon_poly_enc - R.poly_w) // 2
        return R.li_w + R.li_s - pad_shift - R.poly_w // 2 - R.licon // 2
    return R.licon_gate_s


def _end(tok: str) -> int:
    """Gate edge to the end of an island whose last node is `tok`."""
    return _gate_to_contact(tok) + R.licon + R.licon_diff_enc


def place(stack: Stack, row: Row, pins: set[str]) -> Placement:
    rows, ncol = _parse(stack)
    contacted = _contacted(rows) | pins
    widths = {"n": [um(w) if w else 0 for w in stack.wn], "p": [um(w) if w else 0 for w in stack.wp]}
    halves = stack.half_lengths(ncol)
    c_gap = R.licon_gate_s + R.licon + R.licon_gate_s          # gate edge to gate edge over a contact
    for r, toks in rows.items():
        for j in range(ncol):
            g = toks[2 * j + 1]
            if (g == "-") != (widths[r][j] == 0):
                raise StackError(f"{r} column {j}: width given iff a device is present")
            if g != "-" and widths[r][j] < (R.nfet_wmin if r == "n" else R.pfet_wmin):
                raise StackError(f"{r} column {j}: width below the minimum device width")
            if widths[r][j] > (row.wn_max if r == "n" else row.wp_max):
                raise StackError(f"{r} column {j}: width above the row's implant band allows")

    # Gate centre constraints (from, to, distance); column -1 is the cell's left edge.
    cons: list[tuple[int, int, int]] = []
    extra = list(stack.pad) + [0] * ncol
    for j in range(ncol - 1):
        cons.append((j, j + 1, halves[j] + halves[j + 1] + R.poly_s + extra[j]))
    for r, toks in rows.items():
        present = [j for j in range(ncol) if toks[2 * j + 1] != "-"]
        if not present:
            continue
        for a, b in zip(present, present[1:]):
            if b == a + 1:
                node = toks[2 * a + 2]
                if node == "_":
                    raise StackError(f"{r}: adjacent devices {a},{b} need diffusion between them")
                if node.endswith("!"):
                    d = 2 * _gate_to_contact(node) + R.licon
                elif "|" in node:
                    a_end, b_start = node.split("|")
                    d = _end(a_end) + R.diff_s + _end(b_start)
                elif node == "." or node not in contacted:
                    d = R.poly_s
                else:
                    d = c_gap
                if widths[r][a] != widths[r][b]:
                    # the wider device's source/drain keeps poly.7 (0.25) past its gate while the
                    # jog stays poly.4 (0.075) from the narrower stripe
                    d = max(d, R.diff_past_gate + R.poly_diff_s)
            else:
                d = _end(toks[2 * a + 2].split("|")[0]) + R.diff_s + _end(toks[2 * b].split("|")[-1])
            cons.append((a, b, halves[a] + halves[b] + d + sum(extra[a:b])))
        cons.append((-1, present[0], row.diff_edge + _end(toks[2 * present[0]]) + halves[present[0]]))
    pos = {-1: 0}
    for j in range(ncol):
        pos[j] = max((pos[a] + d) for a, b, d in cons if b == j)
    right = 0
    for r, toks in rows.items():
        present = [j for j in range(ncol) if toks[2 * j + 1] != "-"]
        if present:
            last = present[-1]
            right = max(right, pos[last] + halves[last] + _end(toks[2 * last + 2]) + row.diff_edge)
    sites = -(-right // row.site_w)
    width = sites * row.site_w
    shift = (width - right) // 2
    gx = [pos[j] + shift for j in range(ncol)]
    pl = Placement(width=width, gate_x=gx)

    for r, toks in rows.items():
        _place_row(pl, r, toks, widths[r], gx, halves, row, contacted)
    _place_gates(pl, rows, widths, gx, halves, row)
    _feed_through(pl, rows)
    return pl


def _feed_through(pl: Placement, rows):
    """Join the n and p straps of each `x!` node with one li1 strap across the channel."""
    feeds = {t.rstrip("!") for toks in rows.values() for t in toks[::2] if t.endswith("!")}
    for net in feeds:
        ns = [s for s in pl.straps if s.net == net and s.row == "n"]
        ps = [s for s in pl.straps if s.net == net and s.row == "p"]
        pairs = [(a, b) for a in ns for b in ps if a.x == b.x]
        if not pairs:
            raise StackError(f"{net}!: needs the same node in both rows at one column")
        for a, b in pairs:
            li = Rect(a.li.x0, a.li.y0, a.li.x1, b.li.y1)
            pl.add("locali", li, net)
            pl.straps.remove(a)
            pl.straps.remove(b)
            pl.straps.append(Strap(net, "np", a.x, li))


def _yrange(r: str, row: Row, w: int) -> tuple[int, int]:
    return (row.ndiff_bot, row.ndiff_bot + w) if r == "n" else (row.pdiff_top - w, row.pdiff_top)


def _place_row(pl: Placement, r, toks, ws, gx, halves, row: Row, contacted):
    diff = "ndiff" if r == "n" else "pdiff"
    ncol = len(ws)
    for j in range(ncol):
        g = toks[2 * j + 1]
        if g == "-":
            continue
        y0, y1 = _yrange(r, row, ws[j])
        h = halves[j]
        pl.add(diff, Rect(gx[j] - h, y0, gx[j] + h, y1))
        pl.add("scnmos" if r == "n" else "scpmoshvt", Rect(gx[j] - h, y0, gx[j] + h, y1))
        left, right = toks[2 * j], toks[2 * j + 2]
        pl.devices.append((r, g, left.rstrip("!").split("|")[-1], right.rstrip("!").split("|")[0], ws[j]))
    # diffusion nodes
    for i in range(ncol + 1):
        raw = toks[2 * i]
        tok = raw.rstrip("!")
        if tok == "_":
            continue
        lj, rj = i - 1, i  # gate columns either side
        lp = lj >= 0 and toks[2 * lj + 1] != "-"
        rp = rj < ncol and toks[2 * rj + 1] != "-"
        parts = tok.split("|")
        if "|" in tok or not (lp and rp):
            # island ends: each side with its own contact
            rparts = raw.split("|")
            if lp:
                e, g2c = _end(rparts[0]), _gate_to_contact(rparts[0])
                _node(pl, r, parts[0], gx[lj] + halves[lj], gx[lj] + halves[lj] + e, ws[lj], ws[lj],
                      row, contacted, cx=gx[lj] + halves[lj] + g2c)
            if rp:
                e, g2c = _end(rparts[-1]), _gate_to_contact(rparts[-1])
                _node(pl, r, parts[-1], gx[rj] - halves[rj] - e, gx[rj] - halves[rj], ws[rj], ws[rj],
                      row, contacted, cx=gx[rj] - halves[rj] - g2c - R.licon)
            continue
        x0, x1 = gx[lj] + halves[lj], gx[rj] - halves[rj]
        _node(pl, r, tok, x0, x1, ws[lj], ws[rj], row, contacted, cx=(x0 + x1) // 2 - R.licon // 2)


def _node(pl, r, net, x0, x1, wl, wr, row, contacted, cx):
    """Diffusion between two gate edges x0..x1 (or an island end), with its contact if needed."""
    diff = "ndiff" if r == "n" else "pdiff"
    wmin, wmax = min(wl, wr), max(wl, wr)
    y0, y1 = _yrange(r, row, wmin)
    pl.add(diff, Rect(x0, y0, x1, y1))
    if wmax > wmin:
        # the wider part keeps poly.4 clearance from the narrower gate's stripe
        a = x0 + (R.poly_diff_s if wl < wr else 0)
        b = x1 - (R.poly_diff_s if wr < wl else 0)
        if b - a >= R.diff_w:
            ya, yb = _yrange(r, row, wmax)
            pl.add(diff, Rect(a, ya, b, yb))
    if net == "." or net not in contacted:
        return
    # contacts stacked at licon pitch, licon.5c enclosure (0.06) top and bottom
    # as many as fit with licon.5c below and the strap's li.5 end still inside the diffusion, so
    # the channel above stays free for gate contacts
    avail = wmin - 2 * R.licon_diff_enc2 - R.li_enc2
    n = max(1, (avail + R.licon_s) // (R.licon + R.licon_s))
    n = min(n, MAX_CONTACTS)
    stack_h = n * R.licon + (n - 1) * R.licon_s
    # contacts sit at the rail side of the diffusion, keeping the strap out of the channel
    yc0 = y0 + R.licon_diff_enc2 if r == "n" else y1 - R.licon_diff_enc2 - stack_h
    if net != RAILS[r]:
        # a signal strap keeps li.3 from the li1 rail
        clear = row.li_rail_w // 2 + R.li_s + R.li_enc2
        yc0 = max(yc0, clear) if r == "n" else min(yc0, row.height - clear - stack_h)
        if (r == "n" and yc0 + stack_h > y1 - R.licon_diff_enc2) or \
           (r == "p" and yc0 < y0 + R.licon_diff_enc2):
            n -= 1
            if n < 1:
                raise StackError(f"{net}: diffusion too narrow for a contact clear of the rail")
            stack_h = n * R.licon + (n - 1) * R.licon_s
            yc0 = clear if r == "n" else row.height - clear - stack_h
    cont = "ndiffc" if r == "n" else "pdiffc"
    for k in range(n):
        yk = yc0 + k * (R.licon + R.licon_s)
        pl.add(cont, Rect(cx, yk, cx + R.licon, yk + R.licon), net)
    li = Rect(cx, yc0 - R.li_enc2, cx + R.licon, yc0 + stack_h + R.li_enc2)
    if net == RAILS[r]:
        # strap the rail contact straight onto the li1 rail
        li = Rect(li.x0, 0, li.x1, li.y1) if r == "n" else Rect(li.x0, li.y0, li.x1, row.height)
    elif net in RAILS.values():
        raise ValueError(f"{net} diffusion in the {r} row cannot reach its rail")
    pl.add("locali", li, net)
    pl.straps.append(Strap(net, r, cx + R.licon // 2, li))


def _place_gates(pl: Placement, rows, widths, gx, halves, row: Row):
    for j, x in enumerate(gx):
        half = halves[j]
        gn, gp = rows["n"][2 * j + 1], rows["p"][2 * j + 1]
        ny = _yrange("n", row, widths["n"][j]) if gn != "-" else None
        py = _yrange("p", row, widths["p"][j]) if gp != "-" else None
        if gn != "-" and gn == gp:
            rect = Rect(x - half, ny[0] - R.poly_endcap, x + half, py[1] + R.poly_endcap)
            pl.add("poly", rect, gn)
            pl.stripes.append(Stripe(gn, j, rect, "np"))
            continue
        if gn != "-":
            rect = Rect(x - half, ny[0] - R.poly_endcap, x + half, ny[1] + R.poly_endcap)
            pl.add("poly", rect, gn)
            pl.stripes.append(Stripe(gn, j, rect, "n"))
        if gp != "-":
            rect = Rect(x - half, py[0] - R.poly_endcap, x + half, py[1] + R.poly_endcap)
            pl.add("poly", rect, gp)
            pl.stripes.append(Stripe(gp, j, rect, "p"))
