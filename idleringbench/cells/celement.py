"""Symmetric C-elements (lecture 4 sizing and ordering, lecture 5 static-latch write).

Input B is treated as the late input throughout the library: in the handshake cells the forward
request (A) arrives first and the acknowledge from the next stage (B) closes the cycle, so B's
device sits next to the internal output node x (lecture 4, transistor reordering: the early input's
internal node is already discharged when the late one switches).
"""
from __future__ import annotations

from ..layout.stack import Stack
from .base import Cell, OUT1, REF, c_element


class C2_1(Cell):
    """Static symmetric C-element as a mirror majority gate with the output fed back.

    x = !(A.B + Y.(A+B)), Y = !x: Y follows A and B when they agree and holds otherwise.
    Every branch of the mirror stack is two devices deep, so each device is 2x the reference.
    The output inverter shares the rail contact with the stack's Euler path
    G -B- k -A- G -A- . -B- x -Y- k (k: kn/kp, the branch nodes), so both A gates sit side by side
    on one poly contact; x feeds through the channel in li1 so that Y, kn and B cross it on met1.
    """

    name = "c2_1"
    target_sites = 7
    width_note = ("12 devices in six gate columns at the row's widest devices (0.65/1.00 um) leave "
                  "one poly-contact row in the channel; A and B each need two stripes joined on "
                  "met1; x must cross kn, Y and B, which met1 cannot do, so it feeds through the "
                  "channel in li1 and the contacts beside it step aside (licon.8a pad overhang + "
                  "li.3): 8 sites. Without the feed-through (7 sites) the router finds no "
                  "crossing-free met1 plan")
    inputs = ("A", "B")
    outputs = ("Y",)
    function = "Y = A.B + Y.(A+B)"

    def behaviour(self, inputs, prev):
        return {"Y": c_element([inputs["A"], inputs["B"]], prev and prev["Y"])}
    stack = Stack(
        n="Y x VGND B kn A VGND A . B x! Y kn",
        p="Y x VPWR B kp A VPWR A . B x! Y kp",
        wn=(REF.n(2),) * 5 + (OUT1.n(),),
        wp=(REF.p(2),) * 5 + (OUT1.p(),),
    )


class C2K_1(Cell):
    """C-element with a weak-feedback keeper (ratioed, lecture 5 'data write': forced overwrite).

    The two-deep stacks drive x, the output inverter drives Y, and a keeper inverter (gate Y)
    holds x.  The stack must overwrite the keeper.  The hvt p stack (2 x 1.00 um, the widest the
    row's psdm band allows) delivers only 55 uA into x = VDD/2 at tt (45 uA at sf), while even a
    minimum nfet keeper at L = 0.15 um sinks 164 uA: no L = 0.15 um keeper can be overwritten.
    The keeper is therefore one long-channel pair, W = 0.42 um, L = 1.5 um, the shortest L that
    flips at every corner (tt, ss, sf, fs, ff; L = 1.0 um fails at ff -40 C):
    overwrite ratio p stack : n keeper = 55 uA : 34 uA = 1.6 at tt (1.25 at sf),
    n stack : p keeper = 159 uA : 13 uA at tt.
    """

    name = "c2k_1"
    target_sites = 5
    width_note = ("the keeper must be long-channel (L = 1.5 um, see the class docstring: no "
                  "L = 0.15 um keeper can be overwritten by the hvt p stack), and its stripe alone "
                  "is 3.3 sites")
    inputs = ("A", "B")
    outputs = ("Y",)
    function = "Y = A.B + Y.(A+B)"

    def behaviour(self, inputs, prev):
        return {"Y": c_element([inputs["A"], inputs["B"]], prev and prev["Y"])}
    keeper_l = 1.5
    stack = Stack(
        n="VGND A . B x Y VGND x Y",
        p="VPWR A . B x Y VPWR x Y",
        wn=(REF.n(2), REF.n(2), 0.42, OUT1.n()),
        wp=(REF.p(2), REF.p(2), 0.42, OUT1.p()),
        l=(None, None, keeper_l, None),
    )
