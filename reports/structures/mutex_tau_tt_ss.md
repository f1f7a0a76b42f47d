# Mutex resolution time constant and filter check (tt, ss)

Written by `idleringbench mutex-tau`, on the extracted netlists (build/cells/<cell>/<cell>.pex.spice). Both requests rise (50 ps 10-90 %) with a skew dt = t(R2) - t(R1); each grant into 5 fF. The resolution time runs from the later request's 50 % point to the winning grant's 50 % point. Fit over |dt| <= 10 ps: t_res = T0 - tau ln|dt - b|, b the balance skew (the extracted layout is not symmetric, so the latch is balanced at b, not at 0). Filter check: both grants sampled at every time step of every run; worst overlap = max min(G1, G2), and the time both are above 20% of VDD.

| cell | corner | tau | T0 | b | fit rms | points | worst min(G1,G2) | time both high | skews |
|---|---|---|---|---|---|---|---|---|---|
| mutex2_1 | tt | 65.7 ps | -1.42 ns | -416 fs | 2.78 ps | 17 | 6 mV (dt -405 fs) | 0 s | 21 |
| mutex2_2 | tt | 68.5 ps | -1.48 ns | -288 fs | 774 fs | 17 | 5 mV (dt -258 fs) | 0 s | 21 |
| mutex2_1 | ss | 142 ps | -3.17 ns | -605 fs | 9.58 ps | 17 | 6 mV (dt -517 fs) | 0 s | 21 |
| mutex2_2 | ss | 148 ps | -3.28 ns | -486 fs | 5.57 ps | 17 | 4 mV (dt -387 fs) | 0 s | 21 |

The same cells with the filter removed (seeded fault `filter_removed`: each filter pfet's source on VPWR, so each grant is a plain inverter of its NAND output), skews within 1 fs to 100 fs of the filtered cell's balance point b:

| cell | corner | worst min(G1,G2) | time both above 20% VDD |
|---|---|---|---|
| mutex2_1 | tt | 312 mV | 0 s |
| mutex2_2 | tt | 75 mV | 0 s |
| mutex2_1 | ss | 222 mV | 0 s |
| mutex2_2 | ss | 42 mV | 0 s |

Even without the filter the grants stay near 0 while the latch is metastable here: the NAND outputs' metastable level sits above the plain inverters' trip point. The filter guarantees exclusion by construction (mutex.py docstring), not by that margin.

Resolution time at the deepest sampled metastability, at |dt - b| = 1 ps, and the ordinary grant delay (|dt| = 100 ps):

| cell | corner | smallest abs(dt - b) | t_res there | t_res at abs(dt - b) ~ 1 ps | t_res at dt = +/-100 ps |
|---|---|---|---|---|---|
| mutex2_1 | tt | 91.2 as | 1.01 ns | 371 ps | 90.4 ps / 86.8 ps |
| mutex2_2 | tt | 437 as | 947 ps | 399 ps | 94.5 ps / 92.3 ps |
| mutex2_1 | ss | 1.08 fs | 1.7 ns | 774 ps | 209 ps / 204 ps |
| mutex2_2 | ss | 45.9 as | 2.28 ns | 735 ps | 220 ps / 216 ps |

![resolution time against log skew](mutex_tau_tt_ss.png)
