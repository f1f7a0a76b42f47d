# C-elements beside the kit-composed equivalent (tt)

Reference: `sky130_fd_sc_hd__maj3_1` with X fed back to C (8 sites), extracted from the kit's layout. Same bench, same run: input slew 0.0531 ns (10-90 %), load four kit `inv_1` (FO4), B set up first, A last. tpLH/tpHL at 50 %, tp their mean, tr/tf 10-90 %, energy per transition = energy drawn from the cell's VPWR over the output edge (load charging included), mean of rise and fall; PDP per transition = that energy (the notes' P_av x t_p over one transition).

| cell | sites | area x | tpLH ps | tpHL ps | tp ps | tp x | tr ps | tf ps | energy fJ | energy x |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__maj3_1 | 8 | 1.000 | 219.6 | 387.2 | 303.4 | 1.00 | 209.9 | 173.3 | 33.19 | 1.00 |
| c2_1 | 7 | 0.875 | 192.0 | 269.4 | 230.7 | 0.76 | 181.6 | 122.0 | 29.74 | 0.90 |
| c2_2 | 8 | 1.000 | 156.3 | 250.7 | 203.5 | 0.67 | 110.5 | 91.2 | 39.86 | 1.20 |
| c2_4 | 11 | 1.375 | 168.3 | 315.9 | 242.1 | 0.80 | 84.6 | 101.2 | 51.08 | 1.54 |
| c2d_1 | 7 | 0.875 | 245.0 | 270.1 | 257.6 | 0.85 | 206.1 | 123.7 | 35.87 | 1.08 |
| c2k_1 | 8 | 1.000 | 228.6 | 359.2 | 293.9 | 0.97 | 293.7 | 197.0 | 51.72 | 1.56 |

Targets for c2_1: area <= 0.875x, tp <= 0.8x, energy per transition <= 0.8x.
