# idleringbench

Self-timed (handshake) standard cells for SKY130 (`sky130A`), drawn to fit `sky130_fd_sc_hd` rows,
and the test structures that prove them on a shuttle. A Python tool, `idleringbench`, writes each
cell's Magic `.mag` as text from a short declarative description, drives Magic 8.3 in batch for DRC,
extraction and GDS, checks the GDS with the kit's KLayout deck, and compares the extracted layout
with a hand-drawn xschem schematic in netgen.

## Set-up

```sh
make        # installs into build/venv (about a minute), then runs `idleringbench cells all`
export PATH="$PWD/build/venv/bin:$PATH"   # idleringbench on PATH (or: . build/venv/bin/activate)
make test   # runs the tests (what .ci/run runs on a clean clone)
```

`make` ends by printing that second line; type it in each new shell (every `idleringbench ...`
below runs as written once it is typed; `build/venv/bin/python -m idleringbench ...` runs without
it). `idleringbench unmet` and `idleringbench release` need a whole test run (`make test`, about
44 minutes on 2 cores): without one, `unmet` says so in one line and prints only what the
committed files show (widths, the compare figures, views, commands), marked as such, exit code 2;
`release` refuses.

After the tests, `.ci/run` prints **the unmet list**: every cell, command, structure, check,
fault, view, corner, block and figure of the request (`idleringbench/request.py`) that the run
did not build or meet, each with what the run measured beside its goal and the file it was read
from. Print it yourself after `make test` with `make unmet` (or `idleringbench unmet [--run
build/test]`). A row does not fail CI, but `make release` refuses, printing the list, while it
holds one.

`make test` builds every cell (DRC, LVS), seeds faults into each and checks that every check
catches its fault, tiles the cells against each other and the kit's taps and inverters,
characterises the extracted cells at tt and ss and compares the regenerated Liberty, LEF and
Verilog with the committed ones, simulates the test structures, and places and routes the two
OpenROAD blocks with signoff. It prints the wall time of each test file. On a 2-core machine
(`taskset -c 0,1 bash .ci/run` on a clean clone; `.ci/run` gives itself an empty HOME) it took
44 minutes (2623 s) on 2026-12-18 with the referee judging every point of every table (912
tests, none skipped): the characterisation tests 5 minutes of them (one ngspice session per cell
and corner, a core each), the referee 13, the abutment arrays 9, the OpenROAD blocks 7;
everything is parallel per cell and per corner. That is inside the 60-minute limit, but without
the room a machine of this kind that runs half as fast needs: such a machine would take about
88 minutes, over the limit.

## Using it

```sh
idleringbench cells c2_1 c2k_1    # write .mag, run DRC (Magic + KLayout), extract, LVS
idleringbench cells all           # every cell; also regenerates reports/widths.md
idleringbench characterise all --corner tt --corner ss   # post-layout function + NLDM tables
idleringbench lib                 # cells, tt and ss Liberty, LEF, Verilog, datasheets, compare.md
make corners [CORNERS=ff_n40C_1v95]   # the kit's other PVT points (not committed)
idleringbench originality         # XOR of every cell against every kit cell: reports/originality.md
idleringbench faults --report     # seeded fault campaign: reports/faults.md
idleringbench padbuffer --load 10p --corner tt   # measured gamma, tapered pad buffers
idleringbench mutex-tau --corner ss              # mutex tau, T0; grant overlap check
idleringbench margins --corner ss                # c2d_1 keeper hold, c2k_1 overwrite margin
idleringbench ring --stages 9 --tokens 3 --corner tt   # token ring of mpstage_1 + kit inv ring
idleringbench ring --stages 9 --sweep                  # period against tokens (the triangle)
idleringbench monitor --stages 9 --tokens 3 --window 1000 --corner tt  # kit-cell counter of the
                                  # ring / 2 over a gate window: count, implied period
idleringbench chain --cell c2_1 --length 32            # delay chain vs the cell's Liberty
idleringbench array --rows 8 --cols 8 --dut c2r_1      # kit decoder + mux2_1 tree around the DUT
idleringbench arbiter --ways 4 --corner tt [--cell mutex2_2]   # arbiter tree of mutex nodes:
                                  # exclusion, liveness, first come, fairness, latency per level
idleringbench block ring every    # ORFS (sky130hd) place and route; Magic + KLayout DRC, netgen LVS
                                  # of the merged GDS, OpenSTA (--liberty PATH, --cores N)
idleringbench block arbiter       # the 4-way arbiter tree as a block (routed outside CI: its
                                  # detailed route takes 7.5 min on 2 cores)
idleringbench tools               # every program, ORFS's flow and the kit it uses (`make tools`);
                                  # one line naming what is missing, exit 2
idleringbench unmet               # what the request still lacks, measured by the last `make test`
                                  # (needs one: without it, what the committed files show, exit 2)
idleringbench release             # build/release/idleringbench-<version>.tar.gz, refused while
                                  # the unmet list holds a row or without `make test` (`make release`)
make reports                      # reruns every committed structure report into reports/structures/
```

Bad input (an unknown cell or corner, an impossible ring, an unknown kit in `$PDK`) is a one-line
error with exit code 2, before anything is written; long runs print a progress line per cell or
corner. The kit is `$PDK` under `$PDK_ROOT` (`$PDK` defaults to `sky130A`;
`$PDK_ROOT` has no default, and unset it is a one-line error).

Runs repeat and never collide: each cell build, damaged copy, ngspice session and routed block
works in a folder of its own and is moved into place whole when it ends, so two runs started
together both end well and a run that breaks or is stopped leaves the last result as it was
(`docs/design.md`, 'Runs that repeat and never collide'). Every tool runs on one thread, a worker
per core; OpenROAD's detailed route is seeded; work is bounded by counts, and a tool still
running after `tools.HANG_GUARD` is stopped as hung, named in the error.

Everything generated goes under `build/`
(never committed); per cell `build/cells/<cell>/` holds the `.mag`, the cell between two kit
`sky130_fd_sc_hd__tapvpwrvgnd_1` cells (referenced, not copied), its GDS, the LVS and parasitic
extractions, the schematic netlist and the netgen report. `cells` prints one line per cell: width
in sites, DRC counts (Magic `drc(full)` and the kit's `sky130A_mr.drc` with feol/beol/offgrid), LVS
verdict, time. Magic's full style is the only deck here with the tap rules (nwell.4, LU.2, LU.3:
`drc(fast)` and the KLayout deck have none), and one script runs it for the cells, the arrays,
the kit-neighbour rows and the blocks' signoff; `make test` shows it runs (`tests/test_magic_full.py`):
c2_1 alone fails on those rules where the fast style and the KLayout deck report nothing, a row
whose last diffusion lies one site past a tap contact's reach (14.915 um in the kit's tech file)
fails and one site nearer passes (c2_1 on LU.2 and LU.3, c2d_1 on LU.2 alone; no cell's rows can
fail LU.3 alone), an array with its inner taps taken out fails, and so does the blocks' signoff
DRC on a GDS without taps. LVS is netgen with the kit's setup read strictly, plus two terms netgen does not
judge: the ports of the extracted `.subckt` line must stand in the schematic's order, place by
place (netgen pairs pins by name, but a netlist that instantiates the cell by position connects
them by place), and every device's W and L is held to the kit's 1 % on its own (the kit's setup
merges parallel devices first, so one finger of two could be 1.2 % off); `make test` fails LVS,
with DRC clean, on every cell with any two ports exchanged and with any one device's W or L 1.2 %
off (wider or narrower), and passes it at 0.8 % off (docs/toolchain.md, 'netgen: port order and
parallel devices'). The structure commands (`ring`, `monitor`, `chain`, `array`, `arbiter`, `padbuffer`,
`mutex-tau`, `margins`) write a short report and plot to `build/reports/structures/` (`--reports DIR`
for another folder); `make reports` is the only command that writes the committed
`reports/structures/`. `monitor` judges its count against the ring report's period, from the
`--reports` folder if a ring run wrote one there, else from the committed report.

## What is committed

- `lib/idleringbench__tt.lib`, `lib/idleringbench__ss.lib`, `lib/idleringbench.lef`,
  `lib/idleringbench.v` (UDP + specify), `reports/datasheets/<cell>.md`. Each table of an arc is
  the slowest (and most energetic) of the states the arc occurs in; each output's
  `max_capacitance` is the load at which its worst transition reaches the library's
  `max_transition` (1.5 ns, the kit's), or the tables' last load, 0.0679 pF, where it never does
  (`tests/test_limits.py`, `referee/limits.py`). The blocks' SDC is checked against these limits
  and the kit's; the ring block's clock is the fastest ring of the committed tt sweep report
  (1.8165 ns, two tokens), and its forward chain's max delay (the path that makes OpenSTA time
  the stages) a lone token's round, the one-token ring's period (3.663 ns), since with T tokens
  a token's round takes T periods; the every and arbiter blocks' 10 ns virtual clock bounds their
  combinational paths only: the request states no clock for them. The routed blocks' parasitics
  come from the platform's one RC extraction rule set (nominal) and are timed with the tt
  Liberty files only, ours and the kit's; the platform has no slow RC corner, so no block is
  timed at ss;
- `reports/widths.md` (sites against the kit's maj3_1 and dlxtp_1, and why a target is missed),
  `reports/compare.md` (area, delay, energy against the kit's cells), `reports/faults.md`,
  `reports/originality.md`, `reports/structures/` (written by `make reports` only).

## Cells

| cell | what it is | sites (target) |
|---|---|---|
| c2_1 | static symmetric C-element (mirror majority gate), Y = A.B + Y.(A+B) | 7 (7) |
| c2_2, c2_4 | c2_1 with 2x and 4x output drive | 8 (8), 11 (11) |
| c2k_1 | C-element with a ratioed weak-feedback keeper (long-channel keeper) | 8 (5) |
| c2d_1 | dynamic C-element with a split keeper (staticiser) | 7 (7) |
| c3_1 | three-input static C-element | 10 (9) |
| c2r_1 | C-element with active-high reset (R = 1 forces Y = 0) | 8 (8) |
| c2s_1 | C-element with active-high set (S = 1 forces Y = 1) | 10 (8) |
| ac2p_1 | asymmetric C-element, B acts on the rising edge only | 6 (7) |
| ac2m_1 | asymmetric C-element, B acts on the falling edge only | 6 (7) |
| mpstage_1 | Muller pipeline stage, Y = C(A, !B) | 9 (8) |
| mutex2_1 | mutex: cross-coupled NANDs + Seitz filter, R1/R2 -> G1/G2 | 8 (10) |
| mutex2_2 | mutex2_1 with fingered filter and grant pull-up (2x drive) | 11 (12) |
| tog_1 | toggle, Gray two-output form: Y0 changes on T rising, Y1 on T falling; R = 1 resets | 15 (16) |

Targets are `request.py`'s; a width over its target is a row of the unmet list, and why it is
missed is explained in `reports/widths.md`; `reports/compare.md` sets c2_1 beside the
kit's maj3_1 with its output fed back (area, delay, energy), and `docs/design.md`,
'Energy of c2_1 beside the kit-composed C-element' says why its energy stays above 0.8x of that
reference.

## Layout of the code

- `idleringbench/request.py`: the request as data, the one place for its targets and goals:
  each cell's site target, the commands, structures, margin tests, CI checks, fault kinds and
  named faults, views, corners, c2_1's goals against maj3_1 with feedback, the next release and
  the routed blocks. Cells, the compare bench, the fault campaign and the tests read it; tests
  carry `@pytest.mark.proves(key)` for the part of it they prove.
- `idleringbench/unmet.py`: the unmet list, from what a run measured (each cell's
  `report.json`, the compare bench's `measured.json`, each block's `signoff.json`, the run's
  Liberty, `proved.json` of the tests that passed, `.ci/run`'s `ci.json`); `release.py` the
  archive it guards.
- `idleringbench/tech.py`: design rules and the hd row template (the site is read from the kit's
  technology LEF), the kit from `$PDK`; the one place that owns these numbers.
- `idleringbench/tools.py`: the one runner of every external tool (hang guard, threads) and the
  list `.ci/run` checks; `rundir.py` the run folders; `parallel.py` the worker count.
- `idleringbench/layout/`: `.mag` writer, the stack placer (rows of devices from text), and the cell
  router (li1/met1, poly contacts; rule-checked, negotiated congestion).
- `idleringbench/cells/`: one class per cell: devices, sizes, stack order, nets; `create_layout()`.
- `idleringbench/check/`: Magic batch, KLayout deck, xschem + netgen LVS (strict), seeded faults,
  abutment arrays, originality XOR.
- `idleringbench/characterise/`: ngspice benches on the extracted netlists (one session per cell
  and corner), function check, NLDM arcs measured as defined in lecture notes, Lecture1
  introduction, 传输延迟 Delay.
- `idleringbench/views/`: LEF, Liberty, Verilog, datasheets.
- `referee/`: separate code that reads the Liberty files as written and compares their entries
  with ngspice runs of its own decks on the extracted netlists (the kit's models by `.lib`); of
  the package it imports only the process runner. Today it judges `cell_leakage_power` (the mean
  static power over the states the inputs force, found from the netlist alone; gmin 1e-15 S,
  docs/toolchain.md, 'ngspice: gmin and leakage') within 10 %; every delay and transition table
  at every point of its grid (all 5 x 5 slews and loads: every point an STA tool reads; a point
  no run simulated fails), against the slowest of the states its arc occurs in (read from the
  Liberty's statetable: a mutex's grant release with the other request low and waiting),
  within 10 %; the internal power of each arc (rise_power/fall_power: the energy drawn from the
  supply, less VDD x the charge each output's load took, load x its rise) at every point too,
  against the most energetic state, and each input pin's capacitance (the greatest over its
  arcs, at the second slew and the least load) within 10 %; its runs check themselves (every
  output settled within 1 % of VDD before the measured edge and at the run's end:
  docs/toolchain.md, 'ngspice: the referee's windows'); each output's `max_capacitance` against its own transition tables
  (`referee/limits.py`); and the margins report's keeper currents (c2d_1's held-off leakage in
  each hold state, at each corner the report states) within 10 % or 10 fA
  (`tests/test_referee.py`, `tests/test_limits.py`).
- `idleringbench/structures/`: token ring, its pulse-density monitor (a counter of kit cells),
  delay chain, addressable array, pad buffers, mutex tau, arbiter tree (its module docstring
  states the node's protocol and why it is correct).
- `idleringbench/flow/`: the blocks (structural Verilog written from the cells, SDC with the ring's
  loops cut; the ring block carries the monitor's counter), the ORFS configuration, a pin-access
  check of our LEF (an access point on every pin, room for a via1 on it; OpenROAD's own
  `pin_access` in the tests), and the blocks' signoff.
- `schematics/`: hand-drawn xschem 3.4 schematics with the kit's symbols (never derived from layout).
- `docs/design.md`: how the generator works and the sizing decisions; `docs/toolchain.md`: tool
  facts learned here.
- `shared/reference/`: the request and the lecture notes of Advanced Digital IC Design, verbatim,
  with their one-page index; `make reference` copies them again from the platform's shared folder
  beside the repository (every file, then the folder's own index script; set `REFERENCE_SRC` for
  another place). A citation of them gives the headings as written there (e.g. "lecture
  notes, Lecture4 Combinational Circuits, 晶体管的重排"), of the project's documents
  "docs/<name>.md, '<heading>'", of other works author, title and chapter
  (docs/design.md, 'Sources outside the repository'); `tests/test_words.py` holds every file to
  that, and to no path out of the repository and no ticket talk.
- `tools/`: debug and analysis aids outside the checks: `render.py` (GDS to PNG),
  `energy_breakdown.py` (a C-element's energy per transition by node and mechanism, beside the
  reference of `reports/compare.md`).

## Toolchain expected

Magic 8.3, netgen 1.5, KLayout 0.30, xschem 3.4, ngspice 45, Icarus Verilog, OpenROAD with OpenSTA,
Yosys and OpenROAD-flow-scripts in `$FLOW_HOME`, Python >= 3.10, and the sky130A kit in
`$PDK_ROOT` (set in the environment; no default). Python packages are installed into `build/venv` by `make`.

## Substitutions

None: every package the request names is used as named (`liberty-parser` from PyPI reads the
Liberty files back in the tests).
