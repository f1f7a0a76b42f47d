"""The toggle tog_1 (lecture 5: static latches, a register as two latches; lecture 4: sizing and
ordering).  Only its function, circuit and schematic are here: no layout class is registered,
because the shared router cannot route it (docs/tog_1.md gives the evidence and the generator
change it needs).

Function (the two-output form, so that the whole state is visible to `behaviour`): input T,
outputs Y0 and Y1 in quadrature, the Gray sequence (T, Y0, Y1)
    000 -T+-> 110 -T--> 011 -T+-> 101 -T--> 000:
Y0 is a latch open while T = 1 holding !Y1, Y1 a latch open while T = 0 holding Y0 (a
master-slave divide by two; each output changes on one edge of T).  The single-output toggle
cannot be modelled by behaviour(inputs, prev_outputs): T = 1 after a rising edge and T = 1 held
differ only in the master's hidden state.

Power-up: no input value fixes a latch pair's state, so tog_1 has an active-high reset R (R = 1
forces Y0 = 0, and with T = 0 also Y1 = 0, through the open Y1 latch).  start_inputs() is
T = 0, R = 1, as c2r_1 starts in reset.
"""
from __future__ import annotations

from ..layout.stack import Stack
from .base import OUT1, InverterRef

# Latch stacks are sized against a reference of 0.65 x REF (0.21/0.325 um, same p/n ratio): a
# latch node drives only its output stage (0.65 + 1.00 um of gate), so a two-deep stack of
# 0.42/0.65 um gives fan-out 3.1, near lecture 4's optimum of about 4 (REF would give 2).  The
# narrower devices also leave the channel two poly-contact rows high (docs/tog_1.md).
LATCH = InverterRef(wn=0.21, wp=0.325)
WN_MIN = 0.42   # plain nfet_01v8 minimum as the generator draws it; R and the T inverter's nfet


class ToggleBehaviour:
    """Toggle with reset: Y0 = T ? !Y1 : Y0, Y1 = T ? Y1 : Y0; R = 1 forces Y0 = 0.

    Circuit (schematics/tog_1.sch), static CMOS, every node driven in every state (no keeper,
    so no ratio to size):
      a = T ? !b : !Y0     latch Y0: C2MOS clocked inverters, n (T.b) + (Tn.Y0), p (Tn.b) + (T.Y0)
      b = T ? !Y1 : !Y0    latch Y1: n (Tn.Y0) + (T.Y1), p (T.Y0) + (Tn.Y1)
      Tn = !T              the second clock phase
      Y0 = !(a + R)        output NOR: the reset acts on the output stage, as in c2r_1
      Y1 = !b
    Late input (lecture 4, reordering): T is the late input of each latch's opening path (the
    data b or Y0 has settled before the clock edge).  The only 12-column device orders the
    router came near to routing put the clock at the rail in two opening stacks (T-b in the Y0
    latch's n stack, T-Y0 in the Y1 latch's p stack); docs/tog_1.md lists the orders.
    Sizing (lecture 4): latch stacks two deep against LATCH, 0.42/0.65 um; the T inverter drives
    four latch gates (2.1 um) from 0.42/0.65 um, fan-out 2; output NOR nfets a 0.65 um (OUT1),
    R 0.42 um; its series pfets would need 2 x 1.00 um for inv_1 drive and are capped at the row's
    1.00 um, so Y0 rises at half of inv_1's pull-up (as c2r_1's Y); Y1 inverter OUT1.
    Schematic-level function (tests/test_toggle.py, and 0.01-2 ns T slews into 0.5-68 fF at all
    five corners): the Gray sequence holds; the clock-overlap race (T rises, Y0 rises through the
    NOR before Tn falls and closes the Y1 latch) is two gates against one and does not fire.
    """

    name = "tog_1"
    inputs = ("T", "R")
    outputs = ("Y0", "Y1")
    target_sites = 16
    function = ("Y0 = T ? !Y1 : Y0, Y1 = T ? Y1 : Y0 (Gray toggle: Y0 changes on T rising, "
                "Y1 on T falling); R = 1 forces Y0 = 0 (and Y1 = 0 while T = 0)")

    def behaviour(self, inputs, prev):
        t, r = inputs["T"], inputs["R"]
        if t:
            if prev is None:
                raise ValueError("tog_1 state undefined: T = 1 at power-up")
            y1 = prev["Y1"]                    # the Y1 latch is closed
            y0 = 0 if r else 1 - y1            # the Y0 latch is open
        else:
            if r:
                y0 = 0
            elif prev is None:
                raise ValueError("tog_1 state undefined: T = 0, R = 0 at power-up")
            else:
                y0 = prev["Y0"]                # the Y0 latch is closed
            y1 = y0                            # the Y1 latch is open
        return {"Y0": y0, "Y1": y1}

    def start_inputs(self):
        return {"T": 0, "R": 1}


# The nearest-to-routable order found (docs/tog_1.md, "n1"): columns a R | T Y0 Tn b T Y0 Tn Y1 T b.
PROPOSED_STACK = Stack(
    n="Y0 a VGND R Y0|Tn T VGND Y0 . Tn a b . T VGND Y0 . Tn b Y1 . T VGND b Y1",
    p="Y0 a . R VPWR T . Y0 a Tn . b VPWR T . Y0 b Tn . Y1 VPWR T Tn|VPWR b Y1",
    wn=(OUT1.n(), WN_MIN, WN_MIN) + (LATCH.n(2),) * 8 + (OUT1.n(),),
    wp=(OUT1.p(), OUT1.p()) + (LATCH.p(2),) * 9 + (OUT1.p(),),
)
