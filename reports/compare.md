# C-elements beside the kit-composed equivalent (tt)

Reference: `sky130_fd_sc_hd__maj3_1` with X fed back to C (8 sites), extracted from the kit's layout. Same bench, same run: input slew 0.0531 ns (10-90 %), load four kit `inv_1` (FO4), B set up first, A last. tpLH/tpHL at 50 %, tp their mean, tr/tf 10-90 %, energy per transition = energy drawn from the cell's VPWR over the output edge (load charging included), mean of rise and fall; PDP per transition = that energy (the notes' P_av x t_p over one transition).

| cell | sites | area x | tpLH ps | tpHL ps | tp ps | tp x | tr ps | tf ps | energy fJ | energy x |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__maj3_1 | 8 | 1.000 | 219.6 | 387.2 | 303.4 | 1.00 | 209.9 | 173.3 | 33.19 | 1.00 |
| c2_1 | 8 | 1.000 | 185.9 | 236.0 | 211.0 | 0.70 | 188.8 | 112.6 | 35.22 | 1.06 |
| c2_2 | 8 | 1.000 | 156.6 | 252.0 | 204.3 | 0.67 | 110.5 | 90.7 | 39.86 | 1.20 |
| c2_4 | 11 | 1.375 | 169.1 | 317.3 | 243.2 | 0.80 | 84.9 | 101.9 | 51.27 | 1.54 |
| c2d_1 | 7 | 0.875 | 239.1 | 267.6 | 253.3 | 0.83 | 205.5 | 120.5 | 35.35 | 1.07 |
| c2k_1 | 8 | 1.000 | 226.9 | 357.6 | 292.3 | 0.96 | 291.0 | 195.1 | 51.30 | 1.55 |

Targets for c2_1: area <= 0.875x, tp <= 0.8x, energy per transition <= 0.8x.
