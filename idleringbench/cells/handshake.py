"""Handshake cells: the Muller pipeline stage and a toggle (lecture 4 sizing and ordering,
lecture 5 latches and their 'data write').

Corner set of every number below (ngspice, kit models, one session per corner): tt 1.8 V 27 C,
ss 1.6 V 100 C, sf 1.8 V 27 C, fs 1.8 V 27 C, ff 1.95 V -40 C; ff_mm/sf_mm for mismatch.
"""
from __future__ import annotations

from ..layout.stack import Stack
from .base import Cell, OUT1, REF, c_element

# REF.n(1) = 0.325 um is below the nfet minimum (0.36 um, and that only as special_nfet); a single
# nfet that only drives gates is therefore 0.42 um, the narrowest plain nfet_01v8.
WN_MIN = 0.42


class MPSTAGE_1(Cell):
    """Muller pipeline stage: Y = C(A, !B), a C-element with B inverted inside.

    A is the request from the previous stage, B the acknowledge from the next one.  Y follows A
    when A != B and holds when A = B: Y = A.!B + Y.(A + !B).  A ring is a row of these cells,
    each B tied to the next stage's Y.
    Late input: the acknowledge closes the handshake cycle and reaches the stack through the
    internal inverter, one gate later still, so Bn sits next to x in both stacks (lecture 4,
    reordering), A next to the rails.
    Circuit: the c2k_1 core (two-deep stacks drive x, Y = !x, a keeper inverter Y -> x) with an
    inverter B -> Bn.  The keeper is a ratioed overwrite path (lecture 5, data write) and the same
    as c2k_1's for the same reason: the hvt p stack (2 x 1.00 um) gives 55 uA (tt) / 71 uA
    (ff -40 C) into x, so the nfet keeper must be long.  Corner sweep of the worst ratio
    p stack : n keeper over the part of the swing where the keeper is on (W = 0.42 um):
    L = 1.0 um (the longest that fits 8 sites) is not overwritten at ff; L = 1.2 um 1.16 at ff;
    L = 1.5 um 1.98 tt, 2.41 ss, 1.65 sf, 2.42 fs, 1.42 ff (40 mismatch samples at ff_mm and
    sf_mm all overwritten).  n stack : p keeper is above 20 at every corner.
    Sizing: stacks two deep, 2 x REF = 0.65/1.00 um (row maximum); output OUT1; the B inverter
    drives only the two Bn gates (fan-out 1.8), so REF widths, n raised to WN_MIN.
    Euler order Y -x- VGND -A- . -Bn- x -Y- VGND -B- Bn: the output inverter shares the rail
    contact with the A-Bn stack, the keeper shares x with it and the rail contact with the B
    inverter.  (The order Y -x- VGND -Y- x -Bn- . -A- VGND -B- Bn routes as clean, but leaves A
    and B without a conflict-free pair of access points for OpenROAD, DRT-0087.)
    """

    name = "mpstage_1"
    target_sites = 8
    width_note = ("the keeper must be long-channel as in c2k_1 (L = 1.5 um; at 8 sites the "
                  "longest stripe that fits is L = 1.0 um, which the hvt p stack cannot overwrite "
                  "at ff -40 C), and the B inverter adds one column: 9 sites. The keeper-free "
                  "forms need a diffusion break instead: a static mirror (as c2_1) or a split "
                  "keeper (as c2d_1) plus the B inverter gives an n graph with four odd-degree "
                  "nodes (VGND 5, kn 3, Bn 1, Y 1), so the n row needs a break, and the best of "
                  "the 792 mirror orders (a break in each row) places in 9 sites (seven gate "
                  "columns, two island ends and difftap.3) before any contact is drawn")
    inputs = ("A", "B")
    outputs = ("Y",)
    function = "Y = A.!B + Y.(A + !B)"

    def behaviour(self, inputs, prev):
        return {"Y": c_element([inputs["A"], 1 - inputs["B"]], prev and prev["Y"])}

    def start_inputs(self):
        return {"A": 0, "B": 1}

    keeper_l = 1.5
    stack = Stack(
        n="Y x VGND A . Bn x Y VGND B Bn",
        p="Y x VPWR A . Bn x Y VPWR B Bn",
        wn=(OUT1.n(), REF.n(2), REF.n(2), 0.42, WN_MIN),
        wp=(OUT1.p(), REF.p(2), REF.p(2), 0.42, REF.p(1)),
        l=(None, None, None, keeper_l, None),
    )
