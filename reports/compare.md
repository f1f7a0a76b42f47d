# C-elements beside the kit-composed equivalent (tt)

Reference: `sky130_fd_sc_hd__maj3_1` with X fed back to C (8 sites), extracted from the kit's layout. Same bench, same run: input slew 0.0531 ns (10-90 %), load four kit `inv_1` (FO4), B set up first, A last. tpLH/tpHL at 50 %, tp their mean, tr/tf 10-90 %, energy per transition = energy drawn from the cell's VPWR over the output edge (load charging included), mean of rise and fall; PDP per transition = that energy (the notes' P_av x t_p over one transition).

| cell | sites | area x | tpLH ps | tpHL ps | tp ps | tp x | tr ps | tf ps | energy fJ | energy x |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__maj3_1 | 8 | 1.000 | 219.6 | 387.2 | 303.4 | 1.00 | 209.9 | 173.3 | 33.19 | 1.00 |
| c2_1 | 8 | 1.000 | 185.5 | 235.3 | 210.4 | 0.69 | 188.5 | 112.2 | 35.13 | 1.06 |
| c2k_1 | 8 | 1.000 | 228.1 | 358.0 | 293.1 | 0.97 | 293.2 | 196.6 | 51.62 | 1.55 |

Targets for c2_1: area <= 0.875x, tp <= 0.8x, energy per transition <= 0.8x.
