# Tool facts learned in this project (beyond ../shared/TOOLCHAIN.md)

- A strap of a signal node must keep li.3 (0.17 um) from the li1 rail: signal contacts start
  0.33 um above the cell's bottom edge.
- The kit's implant bands bound device widths (see docs/design.md); KLayout reports it as nsdm.1 on
  the tap, not on our cell.
- `sky130_fd_pr__special_nfet_01v8` has no bins for L != 0.15 um, and `pfet_01v8_hvt` at
  W = 0.42 um, L = 0.5 um fails BSIM bin checks at ss.
- Fast model loading: expand `.lib <corner>` of `libs.tech/combined/sky130.lib.spice` into absolute
  `.include` lines (0.4 s per session instead of 4 s).
- netgen needs absolute netlist paths when run from another folder.
- Magic warns "Mask-hint property number of values is not divisible by four" while flattening a
  wrapper with several cells; the hints still reach the GDS (KLayout finds no implant error).
- Many benches side by side in one transient are slow (each step solves the whole matrix): 200
  benches took 160 s where each alone takes 0.25 s. One netlist per corner with one bench per arc
  and `alterparam` + `reset` between runs (slew, load) keeps one session per corner and costs
  about 1 s a run for four cells. `.tran` with TMAX (4th argument) set; without it TMAX = TSTEP.
- `set appendwrite` + `write` after each run gives one raw file with a plot per run.
- Magic marks caps to an unlabelled substrate as `**FLOATING` in ext2spice output; ngspice rejects
  the token. The kit's own cells (extracted in place with `path search` + `extract path`) need it
  stripped.
- OpenSTA 3.1 reads `statetable` + `state_function` without warnings and times through the
  output's timing arcs: the way our C-elements and mutexes are described.
- A mutex grant into 68 fF takes over 1 ns at ss: arc set-up steps are 3 ns.
- `klayout -b -r script.py -rd name=value` runs a Python script (the binary's own `pya`, no pip
  package needed); each `-rd` value is a global string in the script.
- The kit's hd GDS and Magic's `gds write` both use a 1 nm database unit; kit cells sit with
  their boundary at (0, 0), so a same-width XOR needs no alignment beyond the four orientations.
- netgen does not reorder series devices: exchanging the labels of two functionally equivalent
  inputs (A/B of a C-element) whose devices sit at different places in the stacks gives
  "Netlists match uniquely" and then "Top level cell failed pin matching".
- Cost of one cell's check: Magic DRC + GDS + extraction about 1.2 s CPU, the KLayout deck about
  5 s, netgen under 0.2 s; faults that LVS must catch skip the KLayout deck.
- ngspice 45 `reset` after `alterparam` re-loads the whole circuit, models included: about 1 s a
  run even for a 10-device bench, whatever the transient's length. A skew sweep of 13 runs with
  two mutexes took 18 s; the same 26 benches side by side in one run took 40 s, so separate runs
  stay cheaper for small benches.
- PWL breakpoints may be quoted parameter expressions (`'0.5e-9+dt'`) changed by `alterparam`:
  request skews down to 0.1 fs resolve (a mutex's resolution time stays log-linear in the skew
  from 10 ps down to 0.1 fs at the default tolerances, TMAX 10 ps).
- The extracted mutexes are not balanced at zero skew: their balance skew is -0.3 to -0.6 ps
  (layout asymmetry), so tau is fitted with the balance point as a free parameter.
- `m=` on a kit device sub-circuit instance (`Xn d g s b sky130_fd_pr__nfet_01v8 w=... m=8`) is
  accepted and scales the device; wide buffer stages use fingers of at most 5 um (inside one bin).
