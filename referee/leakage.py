"""A cell's static power from DC operating points of its extracted netlist, found without the
cell's behaviour model: every input vector is solved from a start per combination of its outputs
at the rails (`.nodeset`), and a vector whose solutions all agree (outputs at the same rails,
power within AGREE) is a state the inputs force; the others are held states.  The solutions
hold their starts only where Newton's iteration converged from the nodesets: gmin or source
stepping forgets them, so a deck that needed it is split until each start that needs it is
alone, and such a start keeps the state that stepping finds (a start that is no state of the
cell, such as an output nodeset against the one its inputs force, is one).  A state that shows
at no output (a node inside that the outputs do not set) is not told apart.  Power = VDD x the current drawn
from VPWR and VPB."""
from __future__ import annotations

import itertools
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .liberty import Cell, Library
from .spice import GROUND, POWER, flatten, kit_models, read_subckt, run

GMIN = 1e-15          # S: ngspice's default 1e-12 carries more current than these cells leak
ABSTOL = 1e-15        # A: currents of picoamperes converge
LEVEL = 0.1           # an output within 10 % of VDD of a rail is at that rail
AGREE = 0.05          # solutions of one vector agree when their powers lie within 5 %


@dataclass
class Solution:
    inputs: tuple[int, ...]
    outputs: tuple[int | None, ...]   # None: between the rails
    power: float                       # W at GMIN
    power_half: float                  # W at GMIN / 2
    start: tuple[int, ...] = ()        # the outputs' nodeset
    settled: bool = True               # Newton converged from the start (no stepping)


@dataclass
class Leakage:
    cell: str
    solutions: list[Solution]

    def vectors(self) -> dict[tuple, list[Solution]]:
        out: dict[tuple, list[Solution]] = {}
        for s in self.solutions:
            out.setdefault(s.inputs, []).append(s)
        return out

    def forced(self) -> dict[tuple, Solution]:
        """The vectors whose every start reaches the same outputs, at rails, and the same power."""
        out = {}
        for vec, sols in self.vectors().items():
            outs = {s.outputs for s in sols}
            if len(outs) != 1 or None in next(iter(outs)):
                continue
            p = [s.power for s in sols]
            if max(p) > (1 + AGREE) * min(p):
                continue
            out[vec] = sols[0]
        return out

    def mean_forced(self) -> float:
        f = self.forced()
        if not f:
            raise ValueError(f"{self.cell}: no input vector forces a state")
        return sum(s.power for s in f.values()) / len(f)

    def gmin_shift(self) -> float:
        """The largest relative change of a forced state's power when GMIN is halved."""
        return max(abs(s.power_half - s.power) / s.power for s in self.forced().values())


def simulate(pex: Path, cell: str, inputs: list[str], outputs: list[str], process: str,
             temp: float, vdd: float, folder: Path) -> Leakage:
    ports, body = read_subckt(pex, cell)
    missing = set(inputs) | set(outputs) | set(POWER) | set(GROUND)
    missing -= set(ports)
    if missing:
        raise ValueError(f"{cell}: no port {sorted(missing)} in {pex}")
    starts = [(vec, outs) for vec in itertools.product((0, 1), repeat=len(inputs))
              for outs in itertools.product((0, 1), repeat=len(outputs))]
    head = [f"* referee: {cell} static power, {process} {temp} C {vdd} V",
            f'.lib "{kit_models()}" {process}', f".temp {temp}"]
    runs = []

    def solve(group: list[int]) -> list[Solution]:
        """The starts `group` (indices) in one deck; a deck that needed stepping is split, as
        one start whose Newton iteration fails takes the nodesets of all with it; a single such
        start keeps the state stepping finds (not its start: `settled` False)."""
        deck = list(head)
        for k in group:
            vec, outs = starts[k]
            pre = f"s{k}_"
            mapping = {p: "0" for p in GROUND}
            mapping.update({p: f"{pre}vp" for p in POWER})
            mapping.update({p: f"{pre}{p}" for p in inputs + outputs})
            deck.append(f"Vs{k} {pre}vp 0 {vdd}")
            deck += [f"Vs{k}_{p} {pre}{p} 0 {vdd * b}" for p, b in zip(inputs, vec)]
            deck += flatten(body, mapping, pre)
            deck.append(".nodeset " + " ".join(f"v({pre}{o})={vdd * b}"
                                              for o, b in zip(outputs, outs)))
        probes = [f"i(vs{k})" for k in group] + [f"v(s{k}_{o})" for k in group for o in outputs]
        prints = [f"print {' '.join(probes[i:i + 50])}" for i in range(0, len(probes), 50)]
        deck += [".control", "set num_threads=1", f"option gmin={GMIN} abstol={ABSTOL}", "op",
                 *prints, f"option gmin={GMIN / 2}", "op", *prints, ".endc", ".end"]
        runs.append(group)
        got, stepped = run(deck, folder, f"leak_{cell}_{len(runs)}")
        if stepped and len(group) > 1:
            half = len(group) // 2
            return solve(group[:half]) + solve(group[half:])
        sols = []
        for k in group:
            i_a, i_b = got[f"i(vs{k})"][:2]
            levels = []
            for o in outputs:
                v = got[f"v(s{k}_{o})".lower()][0]
                levels.append(1 if v > (1 - LEVEL) * vdd else 0 if v < LEVEL * vdd else None)
            sols.append(Solution(starts[k][0], tuple(levels), -vdd * i_a, -vdd * i_b,
                                 starts[k][1], not stepped))
        return sols

    return Leakage(cell, solve(list(range(len(starts)))))


# The verdict on a Liberty's cell_leakage_power against simulate(): the Liberty states the mean
# static power over the states its inputs force, which is what mean_forced() computes on its own.
TOLERANCE = 0.10      # relative: within 10 %, far inside the factor of 2 it must catch
GMIN_SETTLED = 0.01   # halving GMIN moves each forced state's power by under 1 %


def simulate_library(lib: Library, pex_of, folder: Path, workers: int = 1) -> dict[str, Leakage]:
    """simulate() for every cell of a Liberty at its operating conditions, `workers` at once;
    pex_of(cell name) -> the extracted netlist."""
    def one(c: Cell) -> tuple[str, Leakage]:
        return c.name, simulate(pex_of(c.name), c.name, c.inputs, c.outputs, lib.process,
                                lib.temperature, lib.voltage, folder / lib.name / c.name)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return dict(pool.map(one, lib.cells.values()))


def judge(lib: Library, sims: dict[str, Leakage]) -> list[str]:
    """One line per fault: a cell without cell_leakage_power or without a simulation, a figure
    off the simulation by more than TOLERANCE, a simulation not settled in GMIN."""
    bad = []
    for name in sorted(set(lib.cells) | set(sims)):
        cell, sim = lib.cells.get(name), sims.get(name)
        if cell is None:
            bad.append(f"{name}: simulated but not in {lib.name}")
            continue
        if sim is None:
            bad.append(f"{name}: in {lib.name} but not simulated")
            continue
        if cell.leakage is None:
            bad.append(f"{name}: no cell_leakage_power in {lib.name}")
            continue
        shift = sim.gmin_shift()
        if not shift < GMIN_SETTLED:
            bad.append(f"{name}: halving gmin moves a state's power by {shift:.2%} "
                       f"(at most {GMIN_SETTLED:.0%})")
        ref = sim.mean_forced()
        if not abs(cell.leakage - ref) <= TOLERANCE * ref:
            bad.append(f"{name}: cell_leakage_power {cell.leakage * 1e9:.6f} nW, simulated "
                       f"{ref * 1e9:.6f} nW ({cell.leakage / ref:.3f}x; within "
                       f"{TOLERANCE:.0%} asked)")
    return bad
