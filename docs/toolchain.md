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
- ngspice `.ic` reaches a subcircuit's internal node as `v(xinst.node)`, Magic's extracted names
  included (`v(xr0_s3.a_71_200#)=0`); without `uic` the node is held only for the operating point,
  which is how a ring without reset starts from a chosen token pattern. The internal node's
  extracted name changes with the layout: find it from the devices (the gate of the nfet between
  Y and VGND), not by name.
- Kit cells simulate from `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` included whole
  (18k lines, parses in well under a second); their `w=650000u` sizes work with the combined model
  deck as they are.
- Simulation cost scales with devices x simulated time (TMAX-bound steps): an extracted mpstage_1
  costs about 0.05 CPU-s per stage per ns at TMAX = 10 ps on an idle core (two to three times that
  on a loaded machine), so ring tests are sized by ring periods, not by stage count alone.
- A kit `inv_1` driving 64 gate inputs is too slow to write an array within 1 ns: buffer data per
  row. Six levels of `mux2_1` take about 1 ns at tt.
