# tog_1: circuit ready, layout blocked by the shared router

Status: the function, the behaviour model (`idleringbench/cells/toggle.py`, `ToggleBehaviour`),
the hand-drawn schematic (`schematics/tog_1.sch`) and a schematic-level function test at tt and
ss (`tests/test_toggle.py`) are done. No `Cell` is registered for tog_1: no device order tried
routes with the generator as it is, and the nearest needs more than 40 router rounds (10-15
minutes here), against the 2 CPU-minute budget. The generator change needed is at the end.

## Function

Input T, outputs Y0 and Y1 in quadrature, the Gray sequence (T, Y0, Y1)
`000 -T+-> 110 -T--> 011 -T+-> 101 -T--> 000`: Y0 is a latch open while T = 1 holding !Y1, Y1 a
latch open while T = 0 holding Y0. The two-output form is needed because `behaviour(inputs,
prev_outputs)` sees no hidden state (the single-output toggle's T = 1 after an edge and T = 1
held differ only in the master). No input fixes a latch pair at power-up, so there is an
active-high reset R: R = 1 gives Y0 = 0, and with T = 0 also Y1 = 0. Start inputs T = 0, R = 1.

## Circuit (24 devices, static, no keeper)

```
a  = T ? !b : !Y0    C2MOS latch: n (T.b) + (Tn.Y0), p (Tn.b) + (T.Y0), series pairs
b  = T ? !Y1 : !Y0   C2MOS latch: n (Tn.Y0) + (T.Y1), p (T.Y0) + (Tn.Y1)
Tn = !T              Y0 = !(a + R)     Y1 = !b
```
The C2MOS form (lecture 5) has no shared middle node, so no extra net against the AOI22 form
(whose p network needs a routed node per latch). Sizing: latch stacks 0.42/0.65 um (two deep
against 0.21/0.325, fan-out 3.1 into the output stage); T inverter 0.42/0.65; NOR nfets 0.65 (a)
and 0.42 (R), series pfets 1.00 (row cap); Y1 inverter 0.65/1.00.

Checked on the schematic netlist with ngspice (kit models): T slews 0.01, 0.65 and 2 ns, loads
0.5 and 68 fF, corners tt, ss, ff, sf, fs: the Gray sequence holds in every case; the
clock-overlap race (T rises, Y0 rises through the NOR before Tn falls and closes the Y1 latch)
is two gates against one and never fires. netgen matches the xschem netlist against the
simulated hand netlist uniquely.

## Layout: what was found

- **Columns.** 24 devices in 12 gate columns (every n device pairs with a p device of the same
  gate net). An exhaustive Euler search over the stack orientations finds no order without a
  diffusion break; the best have one break (15 sites unpadded) or two.
- **Contact row.** With 0.65/1.00 um devices the channel holds one poly-contact row, so every
  stripe needs 0.48 um (0.27 um poly pad + poly.2): 12 stripes at the 0.42 um contacted pitch
  fail the contact probe, and the placer's 10 nm widening loop spends about 17 s on each failed
  probe (over 6 min seen without converging). With the latch devices at 0.42/0.65 um the channel
  is two contact rows high and the probe passes at once (3 s, 15 sites, no padding).
- **Routing.** 7 signal nets (T: 3 stripes; Tn, Y0, b: 2 stripes and 2 straps; a, Y1, R) over 12
  columns. The PathFinder router did not converge for any order:
  - AOI22 and C2MOS forms, 0.65/1.00 um, contact pitch given from the start: 40 rounds, 50-250
    conflicts per round, 330-680 s each; with 0.1-0.22 um more per gap (18 and 21 sites) still
    15-40 conflicts after 12 rounds.
  - the same 16-site order routes in 7 rounds (30 s) once Tn is left out: the seventh net tips it.
  - 0.42/0.65 um latch devices, 60 orders queued (routing density 4-6): the 21 that ran 5-10
    rounds within a 400 s limit each stayed at 55 conflicts or more. The best order (`PROPOSED_STACK` in toggle.py, "n1") reaches 2 conflicts
    (T against Y0/a, met1 at x 2.07 um y 1.19 um, li1 at x 2.43 um y 1.52 um) after 35 rounds and
    stays there to round 40 (10-15 wall-minutes on the shared machine); given 120 rounds it stays at 2 until round 58,
    then diverges and T becomes unroutable (the present-congestion factor grows 1.6x a round).
- For scale, cold routing of landed cells here: c2_4 12 s, mutex2_2 45 s of CPU.

## Generator change needed (not made: shared code and the route cache key)

`layout/router.py`, `CellRouter.route` and the search beneath it. Two things are needed, and only
the first has been shown to be correct:
1. **Speed.** `Shapes.clear`, `away`, `clear_group` and `_soft` scan every shape of a layer for
   each grid edge (80 % of the routing time in a profile). A bucket index on x (0.5 um bins,
   queried with the spacing as margin; exact, because the gap is Chebyshev) gives identical
   geometry for mutex2_2 in 21 s instead of 38 s. That is not enough alone: n1 needs about 40
   rounds.
2. **Convergence.** The negotiation needs a schedule that does not diverge on a 12-column cell:
   for example cap the present-congestion factor and rip up only the nets in conflict each round
   (not all of them), so that the 2 conflicts left at round 35 can be resolved instead of the
   factor growing until T has no path. That was not tried here; it changes every cell's route
   search.

Either change alters the sources hashed into the route cache key, so every cell would be routed
again once. When routing works, tog_1 is `class TOG_1(ToggleBehaviour, Cell)` with
`stack = PROPOSED_STACK` (or a better order), expected at 15-16 sites. The schematic matches that
stack's series orders.
