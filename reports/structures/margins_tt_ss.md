# Margins: keeper hold of c2d_1, overwrite strength of c2k_1 (tt, ss)

Written by `idleringbench margins`, on the extracted netlists. Method in idleringbench/structures/margins.py. Hold: each hold state is entered with 20 ps edges and simulated for 20 ns. The keeper's current is measured through a 0 V source between the keeper devices and x, at a DC operating point of each hold state (inputs at their values in the state, x and Y started on its side, gmin 1e-15 S: ngspice's default gmin carries more than the node leaks); a transient's last sample is no equilibrium. A state holds indefinitely when x, on its side of VDD/2, drifts towards VDD/2 by less than 10 uV/us over the last 5 ns: a static equilibrium in which the conducting keeper supplies exactly the leakage. Droop = distance of x from its rail at the end.

Cells (layout: sha256 of the generated .mag, first 12 hex): `c2d_1` 82dfe59902f6, `c2k_1` 56227b9a0fca.

## Hold at tt

| state | held | droop (end) | worst droop (from 2 ns in) | drift towards VDD/2 (last 5 ns) | keeper current (operating point) |
|---|---|---|---|---|---|
| A=1 B=0, x high | indefinitely | 0.0 uV | 0.00 mV | -4.15e-08 uV/us | 32.2 fA |
| A=0 B=1, x high | indefinitely | 6.3 uV | 0.09 mV | -366 uV/us | 27.8 fA |
| A=0 B=1, x low | indefinitely | 0.0 uV | 0.00 mV | -0.0978 uV/us | 1.44 pA |
| A=1 B=0, x low | indefinitely | 3.7 uV | 0.06 mV | -283 uV/us | 79.8 fA |

## Hold at ss

| state | held | droop (end) | worst droop (from 2 ns in) | drift towards VDD/2 (last 5 ns) | keeper current (operating point) |
|---|---|---|---|---|---|
| A=1 B=0, x high | indefinitely | 0.1 uV | 0.00 mV | 1.7e-06 uV/us | 522 fA |
| A=0 B=1, x high | indefinitely | 11.6 uV | 0.17 mV | -678 uV/us | 1.04 pA |
| A=0 B=1, x low | indefinitely | 0.0 uV | 0.00 mV | -0.116 uV/us | 1.11 pA |
| A=1 B=0, x low | indefinitely | 9.6 uV | 0.17 mV | -714 uV/us | 1.19 pA |

## Leakage corners

Keeper current (= leakage held off) and droop per corner, worst hold state:

| corner (models, temperature, VDD) | worst keeper current (state) | worst droop | all states held |
|---|---|---|---|
| tt (tt, 25 C, 1.80 V) | 1.44 pA (A=0 B=1, x low) | 6.3 uV (A=0 B=1, x high) | yes |
| ss (ss, 100 C, 1.60 V) | 1.19 pA (A=1 B=0, x low) | 11.6 uV (A=0 B=1, x high) | yes |
| ff (ff, -40 C, 1.95 V) | 3.77 pA (A=0 B=1, x low) | 3.7 uV (A=0 B=1, x high) | yes |
| sf (sf, 25 C, 1.80 V) | 1.43 pA (A=0 B=1, x low) | 6.7 uV (A=0 B=1, x high) | yes |
| fs (fs, 25 C, 1.80 V) | 1.77 pA (A=0 B=1, x low) | 6.1 uV (A=0 B=1, x high) | yes |

Worst leakage corner (largest keeper current): **ff**.

## Overwrite strength of c2k_1

A series resistance R between a stack and its rail weakens that stack; the margin is the largest R of the sweep (1 ohm, then 100 ohm to 1 Mohm, two per decade) for which Y still reaches its new level within 10 ns (Y into 5 fF; delays 50 % to 50 %, A and B switching together). 'rise': the n stack pulls x low against the pfet keeper; 'fall': the p stack pulls x high against the nfet keeper.

| corner | direction | weakened stack | largest R that flips | smallest R that does not | A, B -> Y at 1 ohm | A, B -> Y at the largest R |
|---|---|---|---|---|---|---|
| tt | rise | n | 100 kohm | 316 kohm | 197 ps | 3.12 ns |
| tt | fall | p | 3.16 kohm | 10 kohm | 342 ps | 562 ps |
| ss | rise | n | 100 kohm | 316 kohm | 295 ps | 2.53 ns |
| ss | fall | p | 10 kohm | 31.6 kohm | 466 ps | 1.26 ns |

![keeper currents per corner; flip delay against series R](margins_tt_ss.png)
