# idleringbench

Self-timed (handshake) standard cells for SKY130 (`sky130A`), drawn to fit `sky130_fd_sc_hd` rows,
and the test structures that prove them on a shuttle. A Python tool, `idleringbench`, writes each
cell's Magic `.mag` as text from a short declarative description, drives Magic 8.3 in batch for DRC,
extraction and GDS, checks the GDS with the kit's KLayout deck, and compares the extracted layout
with a hand-drawn xschem schematic in netgen.

## Set-up (two commands)

```sh
make        # installs into build/venv and runs `idleringbench cells all` (default corner)
make test   # runs the tests (what .ci/run runs on a clean clone)
```

`make test` (= `bash .ci/run`) builds every cell, checks seeded faults, the abutment arrays and
characterises at tt and ss; about 5 minutes on 8 cores. `.ci/run` prints each stage's time.

## Using it

```sh
idleringbench cells c2_1 c2k_1    # write .mag, run DRC (Magic + KLayout), extract, LVS
idleringbench cells all           # every cell; also regenerates reports/widths.md
idleringbench characterise --corner tt --corner ss   # post-layout function + NLDM; Liberty
idleringbench lib                 # all of the above, plus LEF, Verilog, reports/compare.md
idleringbench padbuffer --load 10p --corner tt   # measured gamma, tapered pad buffers
idleringbench mutex-tau --corner ss              # mutex tau, T0; grant overlap check
idleringbench margins --corner ss                # c2d_1 keeper hold, c2k_1 overwrite margin
idleringbench block ring every    # ORFS (sky130hd) place and route; Magic + KLayout DRC, netgen LVS
                                  # of the merged GDS, OpenSTA (--liberty PATH, --cores N)
idleringbench ring --stages 9 --tokens 3 --corner tt   # token ring of mpstage_1 + kit inv ring
idleringbench ring --stages 9 --sweep                  # period against tokens (the triangle)
idleringbench chain --cell c2_1 --length 32            # delay chain vs the cell's Liberty
idleringbench array --rows 8 --cols 8 --dut c2r_1      # kit decoder + mux2_1 tree around the DUT
```

The three structure commands write a short report and plot to `reports/structures/` (mutex-tau and
margins need `idleringbench cells mutex2_1 mutex2_2 c2d_1 c2k_1` first).


The structures (`idleringbench/structures/`) simulate our extracted cells with the kit's cell spice
(referenced in place) in one ngspice session per corner and write a short report and plot under
`reports/structures/`. Impossible parameters are one-line errors with exit code 2. Ring tokens
follow the 4-phase convention: one token is a valid and an empty handshake token, so a ring of N
stages oscillates with 1 <= T <= (N-1)/2 tokens (see `structures/ring.py`).

One line per cell: width in sites, DRC error counts (Magic `drc(full)` and the kit's
`sky130A_mr.drc` with feol/beol/offgrid), LVS verdict, time. It exits non-zero on any failure and
prints why. Everything it writes goes under `build/` (never committed): per cell
`build/cells/<cell>/` holds the `.mag`, the cell placed between two kit
`sky130_fd_sc_hd__tapvpwrvgnd_1` cells (referenced, not copied), its GDS, the LVS and parasitic
extractions, the schematic netlist and the netgen report.

## Cells

| cell | function | sites (target) |
|---|---|---|
| c2_1 | static symmetric C-element, Y = A.B + Y.(A+B) | 8 (7) |
| c2k_1 | C-element with a ratioed weak-feedback keeper (long-channel keeper) | 8 (5) |
| mutex2_1 | mutex: cross-coupled NANDs + Seitz filter, R1/R2 -> G1/G2 | 8 (10) |
| mutex2_2 | mutex2_1 with fingered filter and grant pull-up (2x drive) | 11 (12) |

Drawn clean but not yet landed (they await the full test suite and a faster router):
`idleringbench/cells_pending/` holds c2_2, c2_4, c3_1, c2r_1, c2s_1, ac2p_1, ac2m_1, c2d_1,
mpstage_1.

Widths beside `sky130_fd_sc_hd__maj3_1` (8 sites) and `__dlxtp_1` (12): `reports/widths.md`.

## Layout of the code

- `idleringbench/tech.py`: design rules and the hd row template (the site is read from the kit's
  technology LEF); the one place that owns these numbers.
- `idleringbench/layout/`: `.mag` writer, the stack placer (rows of devices from text), and the cell
  router (li1/met1, poly contacts; rule-checked, negotiated congestion).
- `idleringbench/cells/`: one class per cell: devices, sizes, stack order, nets; `create_layout()`.
- `idleringbench/check/`: Magic batch, KLayout deck, xschem + netgen LVS (strict), seeded faults.
- `idleringbench/flow/`: the blocks (structural Verilog written from the cells, SDC with the ring's
  loops cut), the ORFS configuration, a met1 pin-access check of our LEF, and the blocks' signoff.
- `schematics/`: hand-drawn xschem 3.4 schematics with the kit's symbols (never derived from layout).
- `docs/design.md`: how the generator works and the sizing decisions; `docs/toolchain.md`: tool
  facts learned here.

## Toolchain expected

Magic 8.3, netgen 1.5, KLayout 0.30, xschem 3.4, ngspice 45, Python >= 3.10, and the sky130A kit in
`$PDK_ROOT` (`/opt/pdk` by default). Python packages are installed into `build/venv` by `make`.

## Substitutions

None: every package the request names is used as named (`liberty-parser` from PyPI reads the
Liberty files back in the tests).
