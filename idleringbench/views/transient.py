"""The SPICE function bench (characterise/function.py) of every cell, run once for the views: its
waveform is sampled per step for the Icarus cross-check and drawn in the datasheets."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..characterise.function import function_bench
from ..characterise.measure import logic_level
from ..characterise.models import corner
from ..characterise.spice import Run, run_session
from ..parallel import workers

PERIOD = 1.0e-9   # time per input step at tt: several times the slowest output delay into 5 fF


@dataclass
class FunctionRun:
    """Function benches of several cells; each cell in its own transient (benches side by side
    in one transient cost far more: every time step solves the whole matrix:
    docs/toolchain.md, 'ngspice')."""
    corner: str
    vdd: float
    period: float
    seqs: dict          # cell -> [(inputs, expected outputs)] from characterise.function.walk
    prefix: dict        # cell -> node prefix in the waveform
    waves: dict         # cell -> its transient

    def time(self, cell: str) -> np.ndarray:
        return self.waves[cell]["time"]

    def signal(self, cell: str, pin: str) -> np.ndarray:
        return self.waves[cell][f"{self.prefix[cell]}{pin}".lower()]

    def outputs(self, cell) -> list[dict]:
        """Each output's logic level at the end of each step (None: between 20 % and 80 %)."""
        t = self.time(cell.name)
        out = []
        for k in range(len(self.seqs[cell.name])):
            idx = min(int((t < (k + 0.98) * self.period).sum()), len(t) - 1)
            out.append({o: logic_level(float(self.signal(cell.name, o)[idx]), self.vdd)
                        for o in cell.outputs})
        return out


def function_run(cells, corner_name: str, build: Path, folder: Path,
                 period: float = PERIOD, jobs: int = 2) -> FunctionRun:
    """Every cell's function bench on its extracted netlist, an ngspice session per cell
    (`jobs` sessions at a time: more only adds CPU time on a loaded machine)."""
    _, _, vdd = corner(corner_name)
    benches, seqs, prefix = {}, {}, {}
    for cell in cells:
        pex = build / "cells" / cell.name / f"{cell.name}.pex.spice"
        if not pex.exists():
            raise FileNotFoundError(f"{pex} missing: run `idleringbench cells {cell.name}` first")
        benches[cell.name], seqs[cell.name] = function_bench(cell, pex, "v_", period, vdd)
        prefix[cell.name] = "v_"

    def one(name):
        b = benches[name]
        return run_session(corner_name, [b], [Run(b.stop)], folder / name, tag="function")[0]

    with ThreadPoolExecutor(max_workers=workers(len(benches), jobs)) as pool:
        waves = dict(zip(benches, pool.map(one, benches)))
    return FunctionRun(corner_name, vdd, period, seqs, prefix, waves)
