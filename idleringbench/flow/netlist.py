"""Structural Verilog for the blocks, written from the cell descriptions (no synthesis: Yosys would
rebuild or drop state-holding cells it cannot map, so ORFS takes these netlists as they are)."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .. import cells as library

KIT = "sky130_fd_sc_hd__"
# kit cells used by the blocks, with their (inputs, outputs), as in the kit's Liberty
KIT_CELLS = {
    f"{KIT}dfxtp_1": (("CLK", "D"), ("Q",)),
    f"{KIT}inv_1": (("A",), ("Y",)),
    f"{KIT}clkbuf_1": (("A",), ("X",)),
    f"{KIT}dfrtp_1": (("CLK", "D", "RESET_B"), ("Q",)),
    f"{KIT}xor2_1": (("A", "B"), ("X",)),
    f"{KIT}and2_1": (("A", "B"), ("X",)),
}
RING_STAGES = 9


@dataclass
class Inst:
    cell: str
    name: str
    pins: dict[str, str]     # pin -> net


@dataclass
class Block:
    """A flat structural netlist: ports, instances, and the SDC lines that go with it."""
    name: str
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    insts: list[Inst] = field(default_factory=list)
    sdc: list[str] = field(default_factory=list)
    chain: tuple[str, str] | None = None   # (from, to) pins of a path timed with set_max_delay

    @property
    def custom(self) -> list[Inst]:
        return [i for i in self.insts if not i.cell.startswith(KIT)]

    def verilog(self) -> str:
        nets = sorted({n for i in self.insts for n in i.pins.values()}
                      - set(self.inputs) - set(self.outputs))
        L = [f"// {self.name}: written by idleringbench.flow.netlist; do not edit",
             f"module {self.name} ({', '.join(self.inputs + self.outputs)});"]
        L += [f"  input {p};" for p in self.inputs] + [f"  output {p};" for p in self.outputs]
        L += [f"  wire {n};" for n in nets]
        for i in self.insts:
            conns = ", ".join(f".{p}({n})" for p, n in sorted(i.pins.items()))
            L.append(f"  {i.cell} {i.name} ({conns});")
        L.append("endmodule")
        return "\n".join(L) + "\n"


def pins_of(cell: str) -> tuple[tuple[str, ...], tuple[str, ...]]:
    if cell in KIT_CELLS:
        return KIT_CELLS[cell]
    c = library.get(cell)
    return tuple(c.inputs), tuple(c.outputs)


BLOCK_CORNER = "tt"   # the corner the blocks are built and timed at (orfs.default_liberty), and
# the ring sweep their ring clock is read from


def ring_periods(stages: int, corner_name: str = BLOCK_CORNER) -> dict[int, float]:
    """Tokens -> period (ns) of each ring of `stages` that oscillates, from the committed sweep
    report of that ring at that corner (structures/ring.py)."""
    import json
    from ..build import ROOT
    path = ROOT / "reports" / "structures" / f"ring_{stages}_sweep_{corner_name}.json"
    if not path.exists():
        raise FileNotFoundError(f"no ring sweep report {path.name}: run `idleringbench ring "
                                f"--stages {stages} --sweep --corner {corner_name}`")
    periods = {r["tokens"]: r["period"] * 1e9 for r in json.loads(path.read_text())["rings"]
               if r.get("period")}
    if not periods:
        raise ValueError(f"{path.name}: no ring period")
    return periods


def fastest_ring_period(stages: int, corner_name: str = BLOCK_CORNER) -> float:
    """The shortest period (ns) over every token count: the fastest clock the ring block's
    divider and counter can see, so its timing is judged against that."""
    return min(ring_periods(stages, corner_name).values())


def lone_token_round(stages: int, corner_name: str = BLOCK_CORNER) -> float:
    """The period (ns) of the ring with one token: a lone token's trip round all `stages` (it
    meets no other token, so each stage adds its forward latency alone, the report's df)."""
    periods = ring_periods(stages, corner_name)
    if 1 not in periods:
        raise ValueError(f"ring of {stages}: no one-token period in the sweep report")
    return periods[1]


def ring_block(stages: int = RING_STAGES, period_ns: float | None = None,
               chain_ns: float | None = None) -> Block:
    """A token ring of mpstage_1 (A = previous stage's Y, B = next stage's Y), a kit flip-flop
    dividing the ring output by two, and the pulse-density monitor (structures/monitor.py: a gate
    synchroniser and a synchronous counter of kit cells) counting the divided output while the
    input `gate` is high; `rst_n` clears it, the count is read at cnt_q*. The clock is defined on
    a kit buffer outside the ring: a clock on a ring pin sends CTS into our cells (docs/toolchain.md,
    'ORFS with our cells')."""
    from ..structures.monitor import COUNT_BITS as bits, counter_cells
    if stages < 3:
        raise ValueError(f"a token ring needs at least 3 stages, not {stages}")
    if period_ns is None:
        # to 0.1 ps, rounded down: a clock no slower than the ring
        period_ns = math.floor(fastest_ring_period(stages) * 1e4) / 1e4
    if chain_ns is None:
        chain_ns = math.floor(lone_token_round(stages) * 1e4) / 1e4
    b = Block("irb_ring", inputs=["gate", "rst_n"],
              outputs=["div"] + [f"cnt_q{k}" for k in range(bits)])
    y = [f"ring_y{k}" for k in range(stages)]
    for k in range(stages):
        b.insts.append(Inst("mpstage_1", f"stage{k}",
                            {"A": y[k - 1], "B": y[(k + 1) % stages], "Y": y[k]}))
    b.insts += [Inst(f"{KIT}clkbuf_1", "clkbuf", {"A": y[stages - 1], "X": "clk"}),
                Inst(f"{KIT}dfxtp_1", "divff", {"CLK": "clk", "D": "div_n", "Q": "div"}),
                Inst(f"{KIT}inv_1", "divinv", {"A": "div", "Y": "div_n"})]
    b.insts += [Inst(KIT + cell, inst, pins)
                for cell, inst, pins in counter_cells(bits, "div", "gate", "rst_n", "cnt")]
    # Timing loops, broken explicitly: every B->Y arc (the backward ring, and each neighbour pair
    # Y(k) -> A(k+1) -> Y(k+1) -> B(k) -> Y(k)) and stage0's A->Y (the forward ring). What remains
    # is the forward chain stage0/Y -> stage1 .. stage{n-1}/Y, bounded by a max delay so that
    # OpenSTA times our cells' A->Y arcs (OpenSTA warns that an internal pin is not a start point,
    # then times it as an internal path start point).  The bound is the simulated ring's own: a
    # token crosses these n-1 stages within a lone token's round of all n (chain_ns); the clock
    # period is no bound on it (with T tokens a token's round takes T periods).
    last = f"stage{stages - 1}"
    b.sdc = [f"create_clock -name ring_clk -period {period_ns} [get_pins clkbuf/X]",
             "set_disable_timing -from B -to Y [get_cells stage*]",
             "set_disable_timing -from A -to Y [get_cells stage0]",
             f"set_max_delay {chain_ns} -from [get_pins stage0/Y] -to [get_pins {last}/Y]",
             f"set_output_delay {period_ns / 5:.3f} -clock ring_clk [get_ports div]",
             # the monitor counts on the divided output: a clock of its own, ring_clk / 2, from
             # the clock-source pin (a -source inside the loop can hang check_setup:
             # docs/toolchain.md, 'ORFS with our cells')
             "create_generated_clock -name div_clk -source [get_pins clkbuf/X] "
             "-master_clock ring_clk -divide_by 2 [get_pins divff/Q]",
             # the gate is asynchronous to the ring (two synchroniser flip-flops), the reset is
             # released while the counter is idle, and the count is read after the window closed
             "set_false_path -from [get_ports {gate rst_n}]",
             "set_false_path -to [get_ports cnt_q*]",
             "set_load 0.005 [all_outputs]"]
    b.chain = ("stage0/Y", f"{last}/Y")
    return b


def every_block(period_ns: float = 10.0) -> Block:
    """Every cell of the library once, in a chain with no loop: each cell's first input is the
    previous cell's first output, other inputs are block inputs, other outputs block outputs, the
    last cell's outputs too. So every pin of every cell is connected, and driven or loading."""
    b = Block("irb_every")
    prev = None
    names = sorted(library.CELLS)
    for k, n in enumerate(names):
        ins, outs = pins_of(n)
        pins = {}
        for j, p in enumerate(ins):
            if j == 0 and prev is not None:
                pins[p] = prev
            else:
                pins[p] = f"in_{n}_{p}"
                b.inputs.append(pins[p])
        for j, p in enumerate(outs):
            pins[p] = f"{n}_{p}"
            if j > 0 or k == len(names) - 1:
                b.outputs.append(pins[p])
        prev = pins[outs[0]]
        b.insts.append(Inst(n, f"u_{n}", pins))
    b.sdc = [f"create_clock -name vclk -period {period_ns}",
             f"set_input_delay 0 -clock vclk [all_inputs]",
             f"set_output_delay 0 -clock vclk [all_outputs]",
             "set_input_transition 0.1 [all_inputs]",
             "set_load 0.005 [all_outputs]"]
    return b


def arbiter_block(ways: int = 4, mutex: str = "mutex2_1", period_ns: float = 10.0) -> Block:
    """The arbiter tree of structures/arbiter.py, its nodes as written there (node_cells): leaf
    requests req<j> in and grants gnt<j> out; the root's channel leaves the block (req_top out,
    gnt_top in: the resource is outside)."""
    from ..structures.arbiter import balanced, node_cells, tree_of
    tree = tree_of(balanced(range(ways)))
    ports = {"r_n": "req_top", "g_n": "gnt_top"}
    for j in range(ways):
        ports |= {f"r_l{j}": f"req{j}", f"g_l{j}": f"gnt{j}"}
    b = Block("irb_arbiter", inputs=[f"req{j}" for j in range(ways)] + ["gnt_top"],
              outputs=[f"gnt{j}" for j in range(ways)] + ["req_top"])
    for name in tree.nodes:
        for kit, cell, inst, pins in node_cells(name, *tree.kids[name], mutex):
            b.insts.append(Inst(f"{KIT}{cell}" if kit else cell, inst,
                                {p: ports.get(n, n) for p, n in pins.items()}))
    # Every loop of a node runs from a grant below back into its mutex through the other side's
    # gate (g1 -> a2 -> mutex -> m1/m2 -> C -> g1 or g2, also through the parent): cutting the
    # gates' A_N -> X arcs cuts them all; requests up and grants down stay timed.
    b.sdc = [f"create_clock -name vclk -period {period_ns}",
             "set_input_delay 0 -clock vclk [all_inputs]",
             "set_output_delay 0 -clock vclk [all_outputs]",
             "set_input_transition 0.1 [all_inputs]",
             "set_load 0.005 [all_outputs]",
             "set_disable_timing -from A_N -to X [get_cells ga*]"]
    return b


BLOCKS = {"ring": ring_block, "every": every_block, "arbiter": arbiter_block}


class UnknownBlock(KeyError):
    def __str__(self):
        return f"unknown block {self.args[0]!r}; known: {', '.join(BLOCKS)}"


def get_block(name: str) -> Block:
    try:
        return BLOCKS[name]()
    except KeyError:
        raise UnknownBlock(name) from None
