"""A cell's function as its Liberty states it (statetable and state_function), walked for every
arc and every state each arc occurs in: what the referee simulates, read from the file and not
from the behaviour model that wrote it.

A statetable row maps (inputs, present state) to the next state ('N': no change); the state
after an input change is the fixed point of the rows (at most MAX_STEPS of them).  An input
vector and state that no row covers is not a state the cell is used in."""
from __future__ import annotations

import itertools
from collections import deque
from dataclasses import dataclass

from .liberty import Cell

MAX_STEPS = 8


def _lh(v: int) -> str:
    return "H" if v else "L"


class Function:
    def __init__(self, cell: Cell):
        if not cell.statetable:
            raise ValueError(f"{cell.name}: no statetable")
        self.cell = cell
        self.inputs, self.states, rows = cell.statetable
        if list(self.inputs) != list(cell.inputs):
            raise ValueError(f"{cell.name}: statetable inputs {self.inputs}, pins {cell.inputs}")
        self.rows = {(i, s): n for i, s, n in rows}

    def next(self, ins: tuple, state: tuple) -> tuple | None:
        """The state the inputs settle the cell in from `state`; None where no row applies."""
        for _ in range(MAX_STEPS):
            n = self.rows.get((tuple(map(_lh, ins)), tuple(map(_lh, state))))
            if n is None:
                return None
            new = tuple(s if w == "N" else int(w == "H") for s, w in zip(state, n))
            if new == state:
                return state
            state = new
        raise ValueError(f"{self.cell.name}: no fixed point from {ins}, {state}")

    def outputs(self, state: tuple) -> dict[str, int]:
        return {o: state[self.states.index(v)] for o, v in self.cell.state_of.items()}

    def start(self) -> tuple[tuple, tuple]:
        """The first input vector (all low first) that settles every state to one."""
        for ins in itertools.product((0, 1), repeat=len(self.inputs)):
            ends = {self.next(ins, s) for s in itertools.product((0, 1), repeat=len(self.states))}
            ends.discard(None)
            if len(ends) == 1:
                return ins, ends.pop()
        raise ValueError(f"{self.cell.name}: no input vector sets the state")


@dataclass(frozen=True)
class Condition:
    """A state an arc occurs in and the flips that reach it from the start."""
    pin: str
    out: str
    out_rise: bool
    in_rise: bool
    inputs: tuple       # values before the edge, in pin order
    state: tuple        # statetable variables before the edge
    path: tuple         # input pins flipped, in order, from the start


def conditions(cell: Cell) -> dict[tuple[str, str, bool], list[Condition]]:
    """{(pin, output, output rises): every reachable state in which flipping the pin makes that
    output edge}, by a breadth-first walk of single input flips from the start."""
    f = Function(cell)
    start = f.start()
    seen = {start: ()}
    q = deque([start])
    out: dict = {}
    while q:
        ins, state = q.popleft()
        for k, pin in enumerate(f.inputs):
            ni = tuple(v ^ (j == k) for j, v in enumerate(ins))
            ns = f.next(ni, state)
            if ns is None:
                continue
            before, after = f.outputs(state), f.outputs(ns)
            for o in cell.outputs:
                if before[o] != after[o]:
                    out.setdefault((pin, o, bool(after[o])), []).append(Condition(
                        pin, o, bool(after[o]), bool(ni[k]), ins, state, seen[(ins, state)]))
            if (ni, ns) not in seen:
                seen[(ni, ns)] = seen[(ins, state)] + (pin,)
                q.append((ni, ns))
    return out
