# Tool facts learned in this project

## Magic: layout and DRC

- A strap of a signal node must keep li.3 (0.17 um) from the li1 rail: signal contacts start
  0.33 um above the cell's bottom edge.
- The kit's implant bands bound device widths (docs/design.md, 'Row bounds found on the way');
  KLayout reports it as nsdm.1 on
  the tap, not on our cell.
- Magic warns "Mask-hint property number of values is not divisible by four" while flattening a
  wrapper with several cells; the hints still reach the GDS (KLayout finds no implant error).
- The kit's hd GDS and Magic's `gds write` both use a 1 nm database unit; kit cells sit with
  their boundary at (0, 0), so a same-width XOR needs no alignment beyond the four orientations.
- The router's notch fills (`heal`) between two wires of one net can reach within m1.2 of a
  keep-out the wires themselves respected, and one pass of fills can leave a new notch between a
  fill and a third shape (Magic met1.2): fills are repeated until none is added, and the landing
  is checked again on the finished cell.
- Kit logic cells draw npc (95/20) from edge to edge of the cell (inv_1, clkbuf_1: y 0.975-1.345;
  dfxtp_1: 0.685-1.925). A neighbour's npc must then reach the shared edge or keep npc.2's 0.27 um
  from it; the kit deck flags npc.2, Magic's drc(full) does not. Taps carry no npc, so a cell
  checked only between taps can pass and still fail in a placed block.
- Magic's sky130A npc rule is `grow 100; bridge; and-not diffcutarea; ...; mask-hints NPC`: the
  `MASKHINTS_NPC` property (x0 y0 x1 y1 in internal units, several rectangles allowed) is ORed in
  after the diffusion-contact subtraction, so a hint band must itself keep licon.13 (0.09 um) from
  diffusion contacts and npc.4 (0.09 um) from gates. Our cells draw one full-width band over the
  poly-contact row (y 0.98-1.35, overlapping inv_1's 0.975-1.345: the union is one polygon, which
  npc.2's `isolated` does not check inside).
- Magic (met1.1/li.1) and KLayout (m1.1) measure width euclidean across the inside of a merged
  polygon: two rectangles of one net overlapping only at a corner (a via pad and a wire one grid
  step off) leave two concave corners closer than the width rule even though each rectangle is
  wide enough. The router's heal step puts a minimum-width square over such overlaps. A fill can
  also leave a 5 nm slot to a third shape of its net, which Magic reports as met1.2 and KLayout as
  m1.2 plus an m1.7 hole; heal repeats its gap fills on the new fills.
- Magic's met1.2 and li.3 spacing is euclidean at corners, as KLayout's and OpenROAD's: met1
  squares 0.10 x 0.10 um apart diagonally (0.141 um) pass, 0.09 x 0.09 (0.127 um) is met1.2; li1
  0.125 x 0.125 passes. The cell router's Chebyshev gap is stricter; checks of what a block's
  router may place (via pads beside a cell's met1) measure euclidean (`Rect.dist`).

## Implant mask hints

- Magic derives nsdm, psdm and hvtp from the devices and stops them 0.2 um short of the cell
  edge; beside a tap or a kit cell the kit's KLayout deck then flags nsdm.1/psdm.1 (and hvtp.2,
  npc.2 in a block). Full-width bands given as `.mag` properties (`string MASKHINTS_NSDM x0 y0 x1
  y1`, likewise PSDM, HVTP, NPC; internal units) reach the GDS as drawn, so a cell's implants
  abut its neighbour's as the kit's own cells are drawn (cells/base.py).

## Magic: extraction and LEF

- Magic's `lef write` puts li1 shapes connected to the rails (the li1 rails and the straps that
  touch them) into the supply pins; the kit's cells keep that li1 in OBS. ORFS routes either way;
  lib/idleringbench.lef follows the kit (views/lef.py).
- Magic marks caps to an unlabelled substrate as `**FLOATING` in ext2spice output; ngspice rejects
  the token. The kit's own cells (extracted in place with `path search` + `extract path`) need it
  stripped.
- Magic's `lef write` (no cell argument) writes the *selected* cell when there is a selection, not
  the loaded one: after `select top cell` on a flattened DRC wrapper every cell's LEF was the
  wrapper's. Select the cell (or clear the selection) first.
- Magic `lef write` writes the *selected* cell when there is a selection (e.g. the flattened
  wrapper after `select top cell` for DRC), whatever was loaded last: `select clear` first.
- `lef write x.lef -toplayer` keeps only a pin's top layer in its PORT (VPWR/VGND on met1, as the
  kit has them) and moves the layers below into OBS; a signal pin with a met1 route then loses its
  li1. lib/idleringbench.lef takes the supply pins from the -toplayer write and the signal pins
  (li1, and met1 where routed) from the plain write (views/lef.py).
- Magic 8.3.629's `lef write` leaves contacts (mcon) out of the LEF (fixed in 8.3.684). OpenROAD
  then cannot see a cell's own mcons and dropped an L1M1 via against one on an output strap in the
  every block (two cuts merged into 0.17 x 0.34: KLayout ct.1_b). views/lef.add_cut_obstructions
  adds every mcon of the cell to its OBS, as the kit's LEFs list them.

## xschem netlists for LVS

- `xschem -n -s -q -x --rcfile <kit>/libs.tech/xschem/xschemrc --tcl "set lvs_netlist 1; set
  top_is_subckt 1" -o DIR -N NAME cell.sch`: without both `--tcl` settings the `.subckt` line is
  commented out, and without `--rcfile` every device is missing. A wrong symbol path still exits 0
  and writes `IS MISSING` into the netlist: check/lvs.py fails on it.

## netgen LVS

- netgen needs absolute netlist paths when run from another folder.
- netgen does not reorder series devices: exchanging the labels of two functionally equivalent
  inputs (A/B of a C-element) whose devices sit at different places in the stacks gives
  "Netlists match uniquely" and then "Top level cell failed pin matching".
- Magic `gds read` of ORFS's 6_final.gds, `extract all; ext2spice lvs` gives a hierarchical netlist
  whose kit subcircuits netgen compares against the kit's spice (`readnet spice` the kit file, our
  schematic netlists, then `readnet verilog` OpenROAD's `write_verilog -include_pwr_gnd` netlist
  into the same circuit set). Fill and tap cells: left out of the Verilog, ignored in the layout by
  the kit's netgen setup. ORFS's IO pins land on the labels Magic needs for top-level ports.
- Deleting one routed shape may not open a net (segments overlap at vias and corners): a seeded open
  is a gap cut through every top-cell shape of the layer across one wire.
- `-json` writes `<report>.json`: a list of circuits compared, the top cell last, with `badnets`,
  `badelements` and `pins`; `pins` is the two circuits' pin lists side by side, pair i matched to
  each other, an unmatched pin written "(no matching pin)". On every clean cell and block here the
  pairs are identical, case kept; a swap of two inputs shows as two "(no matching pin)" pairs.
- netgen 1.5's own strings that hold "no property" ("No property %s found for device %s",
  "... has no property match in circuit 1.") hold no failure pattern of check/lvs.py; the "No
  property ad/as/... found" lines appear in clean block runs.

## netgen: port order and parallel devices

- netgen pairs the two circuits' pins by name, not by place. A layout-extracted netlist whose
  `.subckt` line has two ports exchanged (`.subckt c2_1 Y B VGND VNB VPB VPWR A`, the body
  unchanged) gives "Cell pin lists are equivalent." and "Circuits match uniquely.", and its JSON
  `pins` pairs are identical. A netlist that instantiates the cell by position (SPICE, CDL)
  connects each port by its place, so check/lvs.py compares the two `.subckt` lines itself, place
  by place.
- The kit's setup (`sky130A_setup.tcl`) gives each MOSFET class `parallel enable`, `{w add}`,
  `{l critical}` and `tolerance {w 0.01} {l 0.01}`: parallel devices of one L are merged, their W
  summed, and the tolerance applies to the sum. One finger of two at W x1.012 is the sum at
  x1.006 and matches (c2_2's and c2_4's output inverters, mutex2_2's filter and grant pull-ups,
  all drawn as parallel devices). `property "-circuitN <class>" parallel disable` after the kit's
  setup turns the merge off; every cell still matches, each of its devices now held to the 1 %
  (W or L x1.012 fails, x1.008 passes, on every device of every cell). Symmetric parallel devices
  of unequal W are paired by netgen by property value ("Resolving symmetries by property value"),
  so a layout that draws them in another order still matches. The blocks' LVS (flow/signoff.py)
  keeps the kit's setup as it is: their cells come from the GDS that passed the cells' own LVS, and
  the kit's cells are compared against the kit's spice as the kit sets them up.
- netgen runs a cell's LVS in about 40 ms.

## KLayout

- `klayout -b -r script.py -rd name=value` runs a Python script (the binary's own `pya`, no pip
  package needed); each `-rd` value is a global string in the script.
- Cost of one cell's check: Magic DRC + GDS + extraction about 1.2 s CPU, the KLayout deck about
  5 s, netgen under 0.2 s; faults that LVS must catch skip the KLayout deck.

## ngspice

- Fast model loading: expand `.lib <corner>` of `libs.tech/combined/sky130.lib.spice` into absolute
  `.include` lines (0.4 s per session instead of 4 s).
- Many benches side by side in one transient are slow (each step solves the whole matrix): 200
  benches took 160 s where each alone takes 0.25 s. The characteriser runs one session a cell
  (its function bench and an arc bench per state), its slews and loads set by `alter` between
  runs ('ngspice: alter instead of reset'). `.tran` with TMAX (4th argument) set; without it
  TMAX = TSTEP.
- `set appendwrite` + `write` after each run gives one raw file with a plot per run.
- ngspice 45 `reset` after `alterparam` re-loads the whole circuit, models included: 0.2-1 s a
  run for a bench of a few cells, whatever the transient's length, and far more for a large
  circuit ('ngspice: alter instead of reset'). A skew sweep of 13 runs with
  two mutexes took 18 s; the same 26 benches side by side in one run took 40 s, so separate runs
  stay cheaper for small benches.
- PWL breakpoints may be quoted parameter expressions (`'0.5e-9+dt'`) changed by `alterparam`:
  request skews down to 0.1 fs resolve (a mutex's resolution time stays log-linear in the skew
  from 10 ps down to 0.1 fs at the default tolerances, TMAX 10 ps).
- `m=` on a kit device sub-circuit instance (`Xn d g s b sky130_fd_pr__nfet_01v8 w=... m=8`) is
  accepted and scales the device; wide buffer stages use fingers of at most 5 um (inside one bin).
- ngspice `.ic` reaches a subcircuit's internal node as `v(xinst.node)`, Magic's extracted names
  included (`v(xr0_s3.a_71_200#)=0`); without `uic` the node is held only for the operating point,
  which is how a ring without reset starts from a chosen token pattern. The internal node's
  extracted name changes with the layout: find it from the devices (the gate of the nfet between
  Y and VGND), not by name.
- Kit cells simulate from `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` included whole
  (18k lines, parses in well under a second); their `w=650000u` sizes work with the combined model
  deck as they are.
- A grid of PWL breakpoints as a local TMAX does not pay: after each breakpoint ngspice cuts the
  next step to a tenth of the interval, so 300 breakpoints gave more points than a uniform step.
- Several ngspice sessions at once on the loaded 8-core machine cost far more CPU than the same
  sessions one after another (13 function benches: 25 s serially, 70 s four at a time).
- ngspice 45 `.options klu`: no faster on the characterisation session (50 s with it, 46 s without, for one
  arc run of all 73 benches); device evaluation, not the matrix, dominates.
- ngspice control loops (`while`, `if`, `meas tran ... when`, `alterparam p = $&vec`, `reset`,
  `tran`) run a bisection inside one session (`spice.Bisect`). A `let` lands in the *current*
  plot and every `tran` makes a new one, so loop state must be kept in the `const` plot
  (`setplot const` before each update), or the next iteration finds no vector. `$&vec` passes 6
  significant digits: bisect an offset near 0 (a skew), never an absolute time.
- A transient whose stop is a multiple of TMAX can end with "Timestep too small ... trouble with
  node v...#branch" *at* the stop time: after a quiet stretch of TMAX steps the accumulated time
  lands a few ulps short of the stop (an arbiter run to 42 ns at TMAX 10 ps; 38 or 40.5 ns ran).
  The arbiter's runs stop half a TMAX past a multiple (`spice.off_grid_stop`). The monitor hit it
  too (kit flip-flops switching at a stop of 74, 74.1 or 76 ns: "timestep = 1.25e-23"; 76.005 ns
  ran).
- Progress of a long session: ngspice 45 in batch mode prints ` Reference value : <t>` to stdout
  (the running transient's simulated time, ended by `\r`, stdout flushed with it) about every
  0.25 s of CPU time; a transient under that prints none. With an `echo` after each run's `write`
  the session counts runs and reads the simulated time as ngspice runs (`spice.SessionProgress`
  over `tools.run_lines`); the deck gains only the `echo` lines, and the waves stay bit-identical.
  Breakpoints were tried for it and are not used: `stop when time > T` + `resume` adds a time
  point at T and restarts the step small (an RC deck: 4138 points instead of 4129, values moved
  by 1e-10 V), and the breakpoint fires again at every later step until `delete`d. `stop after N`
  (N time points) + `resume` left the waves bit-identical (the RC deck and a c2_1 function bench),
  but each pause prints "simulation interrupted" to stderr, which the session's error check
  refuses (a pause left unresumed writes a cut-short run), and a `resume` with nothing paused
  starts a new run ("Note: run starting").

## ngspice: gmin and leakage

- ngspice's default `gmin` (1e-12 S) is put across every device junction and channel; at 1.8 V its
  current is larger than these cells' leakage (c2_1 at tt: 14.5 pW with the default, 4.79 pW with
  1e-15 S; 2-5x over the library). Leakage operating points run with `gmin=1e-15` and
  `abstol=1e-15` (`function.LEAK_OPTIONS`); halving gmin again moves no cell's forced-state power
  by 0.4 % (the referee checks under 1 %).
- A transient's last sample is no equilibrium current: 20 ns after c2d_1 entered a hold state
  the 0 V source on its keeper still carried 0.6-17 nA at tt (up to 115 nA at ff) of capacitor
  and settling current, where the state's DC operating point gives 0.03-1.4 pA at tt and at most
  3.8 pA at any corner. The held-off leakage is taken at an operating point (`.nodeset` on x and
  Y for the state, gmin 1e-15 S).
- The kit's own Liberty is no anchor for that figure within a factor of 2: ngspice 45 with the
  kit's models and the kit's netlists gives, against the kit's tt `cell_leakage_power`, 0.34x
  (maj3_1), 3.6x (inv_1), 1.4x (nand2_1), 0.97x (dlxtp_1), 0.57x (o21ai_1).

## ngspice: options for one run

- `option gmin=... abstol=...` in the control block takes effect for the next analysis without a
  `reset`; a `reset` puts back the deck's own options (its `.option` lines, else ngspice's
  defaults). `spice.Run.options` writes the `option` line after the run's reset and makes the next
  run reset, so a run's options are its own.
- `.nodeset` holds only while Newton's iteration converges from it: when an operating point falls
  back on dynamic gmin stepping or source stepping ("Starting dynamic gmin stepping" in the log)
  the nodesets are forgotten, and a deck of many cells started at random rail values on every
  node landed every copy of c2k_1 in one state. Started from each combination of the outputs alone
  the same decks converge directly; the referee refuses a log that mentions stepping.

## ngspice: what the benches cost and measure

- `sky130_fd_pr__special_nfet_01v8` has no bins for L != 0.15 um, and `pfet_01v8_hvt` at
  W = 0.42 um, L = 0.5 um fails BSIM bin checks at ss.
- A mutex grant into 68 fF takes over 1 ns at ss: arc set-up steps are 3 ns.
- The extracted mutexes are not balanced at zero skew: their balance skew is -0.3 to -0.6 ps
  (layout asymmetry), so tau is fitted with the balance point as a free parameter.
- Characterising one cell per ngspice session took 15-260 s a cell under load while every run
  reset; all 13 cells in one session (73 benches) ran 38 min and wrote 15 of 26 runs. With
  `alter` a cell's session takes 6-45 s at tt on an idle core ('ngspice: alter instead of
  reset'), and the tests run the (corner, cell) sessions a core each.
- Simulation cost scales with devices x simulated time (TMAX-bound steps): an extracted mpstage_1
  costs about 0.05 CPU-s per stage per ns at TMAX = 10 ps on an idle core (two to three times that
  on a loaded machine), so ring tests are sized by ring periods, not by stage count alone.
- A kit `inv_1` driving 64 gate inputs is too slow to write an array within 1 ns: buffer data per
  row. Six levels of `mux2_1` take about 1 ns at tt.
- Characterisation cost is (devices in the netlist) x (time points of each run): every bench of a
  session is solved at every time point of every run, parked or not. So the arc benches all make
  their measured edge at one time (`arcs.edge_time`), start from the last state on their set-up
  path that the inputs alone determine (at most two set-up edges, 1 ns apart, instead of the
  whole path at 3 ns a step), and the benches a run does not use are parked by scaling their PWL
  times with a session parameter (`tf`, `ta`) so their edges fall after the run. A 13-cell session
  went from 21.8 ns to 6.1 ns per arc run.
- `.ic` on a cell's outputs does not set a mutex's state: the latch nodes are not the grants, and
  the operating point with both requests high resolves either way. Starting from an
  input-determined state and flipping into the hold state does; `measure_arc` checks the output
  level before each measured edge, so a state that was not reached is an error, not a number.
- Arc runs at TMAX 5 ps against 2 ps (c2_1, mutex2_1, 25 points each): delay within 0.35 %,
  10-90 % transition within 2.8 %, energy within 0.9 %; at 10 ps the transition of a 30 ps edge
  was 9 % off.
- An arc bench's set-up must settle before the leakage level is taken: with a grant rising into
  68 fF 3 ns earlier, 360 nA still flowed and the subtracted "leakage" erased 95 % of a 18 fJ
  transition energy.
- A kit flip-flop is expensive to simulate: a 9-stage mpstage_1 ring took 1.4 ms a time step
  (TMAX 10 ps); with three 3-bit counters beside it (15 `dfrtp_1`, 9 `xor2_1`, 6 `and2_1`) 8 ms.

- An arc's delay depends on the state it occurs in, not only on its pins: mutex2_1's G1 falls
  0.331 ns after R1 with R2 low and 0.378 ns with R2 high and waiting (tt, 10 ps slew, 68 fF;
  its fall transition 0.42 against 0.52 ns), as the latch hands the grant over. The tables take
  every condition (`arcs.arc_conditions`) and keep the slowest (`arcs.slowest`); in the hand-over
  the other grant's load charge (68 fF x VDD^2, 0.22 pJ at tt) belongs to that grant's arc, not
  to the release's energy ('ngspice: energy of an arc').
- `meas tran NAME trig v(a) val=.. rise=1 td=.. targ v(y) val=.. fall=1 td=..` in a control
  block prints `NAME = <value> targ= .. trig= ..` (a measurement that fails prints an error line
  and no value); `meas tran NAME find v(y) at=..` prints `NAME = <value>`.

## ngspice: energy of an arc

- An output into 68 fF at ss is not at VDD when a 5-6 ns window ends: c2r_1's Y (10-90 % 3.1 ns)
  stands at 1.576 of 1.60 V, tog_1's Y0 (3.2 ns) further off. Taking a full load x VDD^2 off the
  supply's energy then takes what the run never drew (2.6 fJ for c2r_1 against 7-10 fJ of
  internal energy). `arcs.measure_arc` takes off VDD x the charge each output's load took in the
  window (load x its rise), and adds load x VDD^2 back for the arc's own rising output; an other
  output's rise (a mutex's hand-over) is that output's arc's.
- A supply level read just before the edge is no leakage when a set-up edge came 1 ns earlier:
  c2r_1 at ss after B falls (A high, Y held high) still drew 226 nA there, and that level over
  the window took 2.1 fJ off an arc of 18.5 fJ. These cells leak under 0.1 nW (under 1e-3 fJ
  over a window), so no quiet level is taken off; the referee takes none off either (its set-up
  windows: 'ngspice: the referee's windows').

## ngspice: the referee's windows

- The referee judges every point of every 5 x 5 table. Its old decks put every (state, point) in
  one transient, each instance solved at every step of every other, with 8 ns between set-up
  edges and 5 ns after the ramp for the largest load: 4 points of both corners took about
  1500 CPU-s. The whole grid that way would take six times that. `referee/arcs.py` now writes one
  deck a cell (models read once by `.lib`), an instance per state, and one transient per point
  (each source's PWL and each load set by `alter`), with windows that grow
  with the load: all 25 points of both corners took 2170 CPU-s on 8 busy cores (tog_1 750 of
  them: its set-up flips move its outputs, so wait for its load).
- Windows: 2 ns after a set-up edge that moves no output; 1.2 ns + 90 ps/fF after one that moves
  an output; 1.5 ns + 100 ps/fF after the measured ramp. Against 12 ns set-up slots, the energy
  of c2_1, c2r_1 and c2s_1 at ss (0.5 fF) is within 0.35 %; against the old windows (8 ns slots,
  TMAX 2 ps) c2_1 at 10 points is within 0.4 % in delay, transition, energy and pin charge.
- A window too short is seen by the runs themselves: with 0.8 ns + 60 ps/fF after a moving set-up
  edge, tog_1's Y0 stood 38 mV (2.4 % of VDD) off its rail at the measured edge at ss and its
  energy was 9.8 % off at 25 fF; `arcs.unsettled` fails a run whose outputs are more than 1 % of
  VDD off their rails before the edge or at the end. The supply current is no such sign: at the
  end of a run whose outputs stood within 0.01 mV of their rails, trapezoidal integration left
  100-700 nA in the supply source's current.

## ngspice: alter instead of reset

- Reading a circuit costs more than its size: the characterisation session of all 14 cells at
  once (93 benches, about 1200 kit devices, each a sub-circuit of the continuous models) took
  36 s to read and 20 s for every `reset`; 1, 10 and 40 of its benches took 0.5, 1.3 and 8.6 s.
  With a reset before each of its 32 runs, resets were half of its 21 minutes.
- `alter` sets an element without re-reading the circuit: `alter @vx[pwl] = [ t0 v0 t1 v1 ... ]`
  replaces a source's PWL list (its breakpoints included), `alter cx = 1e-12` a capacitor,
  `alter rx = 2000` a resistor. The next `tran` starts from its own operating point as after a
  reset. `spice.run_control` evaluates the bench's parameter expressions in Python and alters the
  elements that read a changed parameter; a parameter read anywhere else (a DC value, an `.ic`, a
  sub-circuit parameter) still goes by `alterparam` + `reset`, and `alterparam` is written for
  every change, so a later reset re-reads the same values. Options a run set are put back with
  ngspice's own values (`gmin` and `abstol` 1e-12) instead of a reset.
- Checked: the whole tt characterisation with alter gave a Liberty file identical to the one
  with resets, in 685 s instead of 1260 s (one core). One session a cell, with alter: 231 s for
  the 14 cells, every figure within 0.04 % of the one-session run (each cell's own set-up edges
  and no parked benches move the time steps). The referee's decks with alter: delay, transition
  and pin charge identical, energy within 0.02 % (`tests/test_alter.py` compares alter and reset
  on an RC bench).

## ORFS with our cells

- A design config whose `SYNTH_NETLIST_FILES` names a structural netlist skips Yosys, so our
  cells are never touched; they come in as `ADDITIONAL_LEFS`, `ADDITIONAL_LIBS`,
  `ADDITIONAL_GDS`. The netlist always looks stale then, so the flow runs in one `make ... finish`.
- Supplies are tied (`add_global_connection`, `global_connect`) in `PRE_FLOORPLAN_TCL` before any
  `set_dont_touch`: the PDN's global connect skips dont_touch instances.
- A clock defined on a ring pin sends CTS into our cells and it fails: the ring block's clock is
  a kit buffer's output outside the ring.
- `create_generated_clock -source` on a pin downstream of a loop can hang OpenSTA's
  `check_setup`; the clock-source pin with `-master_clock` does not.

## OpenROAD: pin access and detailed route

- ORFS detailed routing stops with `DRT-0073 No access point` when a pin drawn only on li1 has no
  place for an mcon with its met1 pad (L1M1_PR: 0.29 x 0.23 um) at m1.2 spacing from the cell's
  other met1. The error names one instance per orientation/offset class, not every instance.
  `idleringbench.flow.access` finds such pins from the LEF in a second; every kit hd cell passes.
  Magic's LEF puts every shape connected to a pin's label in the PIN, so a pin whose net has met1
  is reached on met1; an li1-only pin needs a free landing. The cell router now routes once, then
  reserves a landing (an undrawn met1 keep-out owned by the pin's net, reached on li1 from the
  pin) for each pin left without one and routes again.
- What OpenROAD 26Q2 `pin_access` accepts (measured on one-pin test macros, layout/pinaccess.py):
  it tries only a few points per pin rectangle: x on li1 tracks and half tracks (k 0.23; the
  half tracks found later from its chosen points), the centre and the edges less half a cut; y
  on met1 tracks and half tracks (0.17 + k 0.17), centre, edges less half a cut (the cut may
  overhang the pin). The point needs L1M1_PR or L1M1_PR_R clear at m1.2, and a
  met1 way out: in some direction no met1 of the cell within 0.61-0.63 um of the point along a
  0.14 wire. A pad with 0.3 um free all round but met1 0.3-0.45 um away on all four sides fails.
  A free spot anywhere on the 5 nm grid is not enough (the first check said 33 points for c2r_1/R
  where DRT found none). `orfs.openroad_pin_access` runs the real `pin_access` on a LEF in ~25 s
  (`read_lef`s, `initialize_floorplan`, `make_tracks.tcl`, `place_inst`, `pin_access`).
- Keeping a landing free costs routing time: a second negotiated routing for the cells with a
  hemmed-in pin, and failed orders cost 40 rounds each. Cold build of the 13 cells (8 workers,
  shared machine): 15.6 CPU-min, 4.5 min wall, against 7.7 CPU-min, 2.2 min before.
- OpenROAD `pin_access` on a bare floorplan also offers li1 as a routing layer, so it finds
  access that a block (whose floorplan ran the platform's `set_routing_layers -signal met1-met5`)
  does not: ac2p_1 passed the bare check and stopped the every block in global route with
  DRT-0085 ("valid access pattern combination not found"), warned as DRT-0087 ("no valid pattern
  for unique instance"). With the routing layers set, the bare check reproduces it in 3 s.
  The failure was a three-pin conflict (A, B and the met1 output Y; any two of them pass) and
  vanished when B's li1 moved 0.02 um: OpenROAD keeps only a few access points per pin, by its
  own coordinate priorities, before it pairs them, which our geometric model (layout/pinaccess)
  does not reproduce; OpenROAD itself is the check (tests/test_flow.py, every orientation).
- OpenROAD names only the first unreachable pin of an instance (DRT-0073), one line per
  instance: a check that expects a set of pins must expect the cell, not the pin.
- OpenROAD 26Q2 `pin_access` keeps, per instance pin, the access point its pattern chose:
  `[$iterm getPrefAccessPoints]`, and `[$ap getPoint]` gives "x y" in DBU relative to the placed
  instance's lower-left corner in its own orientation (MX: y' = H - y, MY: x' = W - x), `[$ap
  getLayer]` the pin layer. Its x on an li1 pin is an li1 track, a half track (x = 0.92, 1.38,
  2.30 um seen) or the rectangle's centre, tried in that order of preference; it does not
  prefer points with room for a via1 (M1M2_PR) on the L1M1 pad. A chosen point without that
  room marked every place where the every-cell block's detailed route did not converge.
- OpenROAD's `pin_access` and detailed route accept an li1 PIN of 0.17 x 0.17 um (below li.6's
  area; the real li1 around it is larger) with the rest of the net's li1 as OBS touching it: the
  access point is the square's centre, and a three-instance test block routed with 0 violations.
- Detailed route of a small test block without ORFS (seconds): `read_lef` the platform's tlef,
  merged kit LEF and ours, `read_verilog`, `link_design`, `initialize_floorplan`, `make_tracks.tcl`,
  `place_inst ... -status FIRM`, `set_routing_layers -signal met1-met5`, `global_route
  -allow_congestion`, `detailed_route -droute_end_iter N`.

## OpenSTA

- OpenSTA 3.1 reads `statetable` + `state_function` without warnings and times through the
  output's timing arcs: the way our C-elements and mutexes are described.
- OpenSTA 3.1 `check_setup -loops` lists every structural combinational loop even after
  `set_disable_timing` has cut it; `report_disabled_edges` shows the cuts ("constraint"). A loop is
  handled when one of its cell arcs is disabled. `set_max_delay -from/-to` internal pins warns
  "not a valid start point" and still times the path as an internal path start point.
- OpenSTA `report_checks -format end` prints one line per endpoint, `o0_Y (output)  10.00  0.22
  9.78 (MET)`: count endpoints by that line (name and `(MET)`/`(VIOLATED)`), not occurrences of
  the word `MET`, which each line holds twice.

## Icarus Verilog

- Icarus Verilog 13: a sequential UDP starts at X; rows whose next value does not depend on the
  current state need `?` in the current-state column, or the output stays X from power-up.
  Module `specify` path delays are applied only with `-gspecify`.

## pytest

- pytest 9: run with no arguments, `config.args` holds the ini `testpaths` (here `tests`), so a
  whole-suite run is told from a selection by its args (plus no `-k`, `-m`, `--deselect`, `--lf`,
  `--collect-only`). A skip raised inside a fixture arrives as a setup report with
  `skipped=True` and an xfail as a skipped report carrying `wasxfail`: a `pytest_runtest_logreport`
  hook sees both, a scan of the test sources sees only the calls written there.

## Runs that repeat and never collide

### OpenROAD's seed
- `detailed_route -or_seed S -or_k K` (ORFS: `OR_SEED`, `OR_K` in the design config) shuffles the
  net order only with K > 0; ORFS logs the command it ran (`detailed_route ... -or_seed S -or_k K
  -droute_end_iter N ...` in the flow log), which is how a test sees the seed reach the router.
- The probe block (two c2d_1 and a kit divider, 2 cores) gives a byte-identical `6_final.def` on
  two runs from different folders, and the same DEF with another seed (7 against flow/orfs.py's):
  its route converges in the second iteration, before a shuffle has anything to reorder. The DEF
  holds no path or date.
- `DETAILED_ROUTE_END_ITERATION` (default 64) bounds the detailed route by count.

### Threads
- The kit's KLayout deck reads `-rd thr=N` and takes 4 threads without it; its log does not say
  how many it used (a stand-in `klayout` on PATH that records its arguments shows what is passed).
- ngspice 45 takes `set num_threads=1` as the first line of the control block (OpenMP in device
  evaluation); `OMP_NUM_THREADS` in its environment is set to the same by `tools.run`.

### Stopping a tool with what it started
- `subprocess.run(timeout=...)` kills only the child: ORFS's `make` dies and its `openroad` runs
  on. A tool started in a session of its own (`start_new_session=True`) is stopped with
  `os.killpg`, children included (`tools.run`, tested with `sh -c "sleep & sleep"`).
- A Python process killed by SIGTERM runs no `finally`; the CLI turns SIGTERM into `SystemExit`
  (`parallel.Terminated`), so each tool running is stopped with its group.
- A `ProcessPoolExecutor` worker (Python 3.11) catches whatever its job raises, KeyboardInterrupt
  and SystemExit included, sends it back as the job's result and takes the next job from its
  queue; the pool's `__exit__` waits for the queued jobs, and a `kill` of the parent alone reaches
  no worker. `idleringbench cells` runs its jobs with `parallel.Jobs` instead: a forked process per
  job, SIGTERM from the parent to each on an interrupt, each exiting once its tool is stopped and
  its run folder removed, and SIGTERM from the kernel when the parent dies (`prctl`
  PR_SET_PDEATHSIG), so even `kill -9` of the parent leaves no job (tests/test_interrupts.py).
- A handler set to `SIG_IGN` while a signal is already on its way makes Python print "Signal 15
  ignored due to race condition" with a traceback on stderr; a handler that does nothing does not.
- An interrupt that lands while `subprocess.Popen` is still starting a tool (after the fork, while
  Popen waits for the exec) raises out of Popen with the tool already running and nobody holding
  it: in its own session, no `killpg` reaches it. Stopping a 2-core `idleringbench cells` run
  with `kill` hit that window in about one run of ten and left Magic running, or its run folder
  behind. `tools.run` holds SIGINT and SIGTERM while it starts the tool and puts its guard on
  (`rundir.signals_held`), then acts on them, so the tool is stopped with its group.

### xschem in parallel
- With an empty HOME, create `~/.xschem` before starting runs in parallel (two runs creating it at
  once can exit 1 with no netlist) and pass `set undo_type memory` in `--tcl`.

### The kits under $PDK_ROOT
- `$PDK_ROOT` holds other folders beside `sky130A` (another process's kit, single libraries, the
  source tree); only a folder holding every file the library reads (Magic's rc, netgen's setup,
  xschemrc, the KLayout deck `<kit>_mr.drc`, the hd tech LEF) counts as a kit (`tech.kits()`).
