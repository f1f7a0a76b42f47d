"""C-elements with reset / set (placeholder while the order is searched)."""
from __future__ import annotations

from ..layout.stack import Stack
from .base import Cell, OUT1, REF, c_element


class C2R_1(Cell):
    name = "c2r_1"
    target_sites = 8
    inputs = ("A", "B", "R")
    outputs = ("Y",)
    function = "Y = !R.(A.B + Y.(A+B))"

    def behaviour(self, inputs, prev):
        if inputs["R"]:
            return {"Y": 0}
        return {"Y": c_element([inputs["A"], inputs["B"]], prev and prev["Y"])}

    def start_inputs(self):
        return {"A": 0, "B": 0, "R": 1}
    stack = Stack(
        n="kn Y x! B i A VGND A kn B VGND R Y x VGND",
        p="kp Y x! B j A VPWR A kp B VPWR R pr x Y",
        wn=(REF.n(2),) * 5 + (OUT1.n(),) * 2,
        wp=(REF.p(2),) * 5 + (OUT1.p(),) * 2,
    )


class C2S_1(Cell):
    name = "c2s_1"
    target_sites = 8
    inputs = ("A", "B", "S")
    outputs = ("Y",)
    function = "Y = S + A.B + Y.(A+B)"

    def behaviour(self, inputs, prev):
        if inputs["S"]:
            return {"Y": 1}
        return {"Y": c_element([inputs["A"], inputs["B"]], prev and prev["Y"])}
    stack = Stack(
        n="VGND x Y|x S VGND A i B x! Y kn A VGND B kn",
        p="Y x VPWR S ps A j B x! Y kp A ps B kp",
        wn=(OUT1.n(),) + (REF.n(2),) * 6,
        wp=(OUT1.p(),) + (REF.p(2),) * 6,
    )
