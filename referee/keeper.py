"""The current a keeper holds off in each hold state of a dynamic cell, from DC operating points of
its extracted netlist by the referee's own deck, and the verdict on the margins report's figures.

The keeper: the devices gated by the output with a terminal on x, the node that drives the output
stage (the gate of the devices with a terminal on the output).  That terminal moves to a node
joined to x by a 0 V source, whose current is the keeper's.  A state ("A=1 B=0, x high", the
report's own words) is its inputs at the rails and x and the output started on its side
(`.nodeset`); the operating point must stay there by Newton's iteration alone (stepping forgets
the nodesets) and must not need more current through the keeper than the cell draws."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .leakage import ABSTOL, GMIN
from .spice import GROUND, POWER, flatten, kit_models, nodes_of, read_subckt, run

TOLERANCE = 0.10     # a figure within 10 % of the operating point's ...
FLOOR = 10e-15       # ... or within 10 fA (10 x the solution's abstol), whichever is larger


@dataclass
class KeeperOp:
    state: str
    i_keeper: float      # A, magnitude, at GMIN
    i_half: float        # A, magnitude, at GMIN / 2
    i_supply: float      # A drawn from VPWR and VPB
    x: float             # V


def parse_state(words: str) -> tuple[dict[str, int], bool]:
    """'A=1 B=0, x high' -> ({'A': 1, 'B': 0}, True); ValueError on other words."""
    m = re.fullmatch(r"((?:\w+=[01] ?)+), x (high|low)", words.strip())
    if not m:
        raise ValueError(f"hold state not understood: {words!r}")
    ins = dict(p.split("=") for p in m.group(1).split())
    return {k: int(v) for k, v in ins.items()}, m.group(2) == "high"


def keeper_devices(body: list[list[str]], output: str) -> tuple[str, list[int]]:
    """(x, indices of the keeper devices) in a subckt body."""
    mos = [(k, nodes_of(el)) for k, el in enumerate(body) if el[0][0].upper() == "X"]
    drivers = {n[1] for _, n in mos if output in (n[0], n[2]) and n[1] != output}
    if len(drivers) != 1:
        raise ValueError(f"the output {output} is driven from gates {sorted(drivers)}, not one x")
    (x,) = drivers
    keepers = [k for k, n in mos if n[1] == output and x in (n[0], n[2])]
    if not keepers:
        raise ValueError(f"no keeper device (gate {output}, a terminal on {x})")
    return x, keepers


def simulate(pex: Path, cell: str, output: str, states: list[str], process: str, temp: float,
             vdd: float, folder: Path) -> dict[str, KeeperOp]:
    ports, body = read_subckt(pex, cell)
    x, keepers = keeper_devices(body, output)
    deck = [f"* referee: {cell} keeper current, {process} {temp} C {vdd} V",
            f'.lib "{kit_models()}" {process}', f".temp {temp}"]
    for k, words in enumerate(states):
        ins, high = parse_state(words)
        pre = f"k{k}_"
        kbody = [list(el) for el in body]
        for i in keepers:
            kbody[i] = [kbody[i][0]] + ["__xk" if (j in (1, 3) and w == x) else w
                                        for j, w in enumerate(kbody[i][1:], 1)]
        mapping = {p: "0" for p in GROUND}
        mapping.update({p: f"{pre}vp" for p in POWER})
        mapping.update({p: f"{pre}{p}" for p in ports if p not in POWER + GROUND})
        deck.append(f"Vs{k} {pre}vp 0 {vdd}")
        deck += [f"Vs{k}_{p} {pre}{p} 0 {vdd * b}" for p, b in ins.items()]
        deck += flatten(kbody, mapping, pre)
        deck.append(f"Vk{k} {pre}{x} {pre}__xk 0")
        deck.append(f".nodeset v({pre}{x})={vdd * high} v({pre}{output})={vdd * (not high)}")
    probes = [f"i(vk{k}) i(vs{k}) v(k{k}_{x})" for k in range(len(states))]
    deck += [".control", "set num_threads=1", f"option gmin={GMIN} abstol={ABSTOL}", "op",
             *[f"print {p}" for p in probes], f"option gmin={GMIN / 2}", "op",
             *[f"print {p}" for p in probes], ".endc", ".end"]
    got, stepped = run(deck, folder, f"keeper_{cell}_{process}")
    if stepped:
        raise RuntimeError(f"{cell} at {process}: an operating point needed stepping, which "
                           f"forgets the states' nodesets ({folder})")
    out = {}
    for k, words in enumerate(states):
        _, high = parse_state(words)
        ik, ih = (abs(v) for v in got[f"i(vk{k})"][:2])
        op = KeeperOp(words, ik, ih, -got[f"i(vs{k})"][0], got[f"v(k{k}_{x})".lower()][0])
        if (op.x > vdd / 2) != high:
            raise RuntimeError(f"{cell} {words}: the operating point left the state "
                               f"(x = {op.x:.3g} V)")
        if op.i_keeper > op.i_supply:
            raise RuntimeError(f"{cell} {words}: keeper current {op.i_keeper:.3g} A above the "
                               f"cell's supply current {op.i_supply:.3g} A")
        out[words] = op
    return out


# ---------------------------------------------------------------- the report and the verdict
SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def amps(text: str) -> float:
    """'1.44 pA' -> 1.44e-12; ValueError on other words."""
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?) ([afpnum]?)A", text.strip())
    if not m:
        raise ValueError(f"not a current: {text!r}")
    return float(m.group(1)) * SI[m.group(2)]


@dataclass
class MarginsReport:
    conditions: dict[str, tuple[str, float, float]] = field(default_factory=dict)
    hold: dict[str, dict[str, float]] = field(default_factory=dict)   # corner -> state -> A
    worst: dict[str, tuple[str, float]] = field(default_factory=dict)  # corner -> (state, A)
    worst_corner: str | None = None


def read_report(text: str) -> MarginsReport:
    """The keeper figures of a margins report: each 'Hold at <corner>' table's last column, the
    'Leakage corners' table (corner with its models, temperature and VDD; worst current and its
    state) and the worst leakage corner it names."""
    rep = MarginsReport()
    section = None
    for line in text.splitlines():
        if m := re.fullmatch(r"## Hold at (\w+)", line):
            section = ("hold", m.group(1))
            rep.hold[m.group(1)] = {}
        elif line.startswith("## "):
            section = ("corners", None) if line == "## Leakage corners" else None
        elif section and line.startswith("| ") and not line.startswith(("| state", "| corner")):
            cells = [c.strip() for c in line.strip("|").split("|")]
            if section[0] == "hold":
                rep.hold[section[1]][cells[0]] = amps(cells[-1])
            else:
                c = re.fullmatch(r"(\w+) \((\w+), (-?[0-9.]+) C, ([0-9.]+) V\)", cells[0])
                w = re.fullmatch(r"(.+?) \((.+)\)", cells[1])
                if not (c and w):
                    raise ValueError(f"leakage corner row not understood: {line!r}")
                rep.conditions[c.group(1)] = (c.group(2), float(c.group(3)), float(c.group(4)))
                rep.worst[c.group(1)] = (w.group(2), amps(w.group(1)))
        if m := re.search(r"Worst leakage corner \(largest keeper current\): \*\*(\w+)\*\*", line):
            rep.worst_corner = m.group(1)
    return rep


def close(figure: float, ref: float) -> bool:
    return abs(figure - ref) <= max(TOLERANCE * ref, FLOOR)


def judge(rep: MarginsReport, sims: dict[str, dict[str, KeeperOp]]) -> list[str]:
    """One line per fault: a corner without its operating points or its row, an operating point
    that halving gmin moves by more than close() allows, a figure off its operating point, a worst
    state or corner that is not the one with the largest current."""
    bad = []
    corners = sorted(set(rep.conditions) | set(rep.hold) | set(sims))
    for c in corners:
        if c not in sims:
            bad.append(f"{c}: no operating points")
            continue
        for op in sims[c].values():
            if not close(op.i_half, op.i_keeper):
                bad.append(f"{c} {op.state}: halving gmin moves the keeper current from "
                           f"{op.i_keeper:.3g} A to {op.i_half:.3g} A")
        if c not in rep.worst:
            bad.append(f"{c}: no leakage corner row")
        for state, figure in rep.hold.get(c, {}).items():
            op = sims[c].get(state)
            if op is None:
                bad.append(f"{c} {state}: no operating point")
            elif not close(figure, op.i_keeper):
                bad.append(f"{c} {state}: reported {figure:.3g} A, operating point "
                           f"{op.i_keeper:.3g} A")
        if c in rep.worst:
            top = max(sims[c].values(), key=lambda o: o.i_keeper)
            state, figure = rep.worst[c]
            if state != top.state:
                bad.append(f"{c}: worst state reported {state!r}, largest current in "
                           f"{top.state!r}")
            elif not close(figure, top.i_keeper):
                bad.append(f"{c}: worst current reported {figure:.3g} A, operating point "
                           f"{top.i_keeper:.3g} A")
    if sims:
        top_c = max(sims, key=lambda c: max(o.i_keeper for o in sims[c].values()))
        if rep.worst_corner != top_c:
            bad.append(f"worst leakage corner reported {rep.worst_corner}, largest current at "
                       f"{top_c}")
    return bad
