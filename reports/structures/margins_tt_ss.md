# Margins: keeper hold of c2d_1, overwrite strength of c2k_1 (tt, ss)

Written by `idleringbench margins`, on the extracted netlists. Method in idleringbench/structures/margins.py. Hold: each hold state is entered with 20 ps edges and simulated for 20 ns; the keeper's current is measured through a 0 V source between the keeper devices and x. A state holds indefinitely when x, on its side of VDD/2, drifts towards VDD/2 by less than 10 uV/us over the last 5 ns: a static equilibrium in which the conducting keeper supplies exactly the leakage. Droop = distance of x from its rail at the end.

## Hold at tt

| state | held | droop (end) | worst droop (from 2 ns in) | drift towards VDD/2 (last 5 ns) | keeper current (end) |
|---|---|---|---|---|---|
| A=1 B=0, x high | indefinitely | 0.0 uV | 0.00 mV | 8.17e-07 uV/us | 1.91 pA |
| A=0 B=1, x high | indefinitely | 11.1 uV | 0.16 mV | -651 uV/us | 1.06 nA |
| A=0 B=1, x low | indefinitely | 0.0 uV | 0.00 mV | -0.219 uV/us | 16.2 pA |
| A=1 B=0, x low | indefinitely | 7.3 uV | 0.12 mV | -551 uV/us | 1.69 nA |

## Hold at ss

| state | held | droop (end) | worst droop (from 2 ns in) | drift towards VDD/2 (last 5 ns) | keeper current (end) |
|---|---|---|---|---|---|
| A=1 B=0, x high | indefinitely | 0.1 uV | 0.00 mV | 1.4e-07 uV/us | 5.06 pA |
| A=0 B=1, x high | indefinitely | 22.3 uV | 0.32 mV | -1.31e+03 uV/us | 1.43 nA |
| A=0 B=1, x low | indefinitely | 0.0 uV | 0.00 mV | -0.272 uV/us | 13.3 pA |
| A=1 B=0, x low | indefinitely | 14.8 uV | 0.25 mV | -1.09e+03 uV/us | 1.91 nA |

## Leakage corners

Keeper current (= leakage held off) and droop per corner, worst hold state:

| corner | worst keeper current (state) | worst droop | all states held |
|---|---|---|---|
| tt | 1.69 nA (A=1 B=0, x low) | 11.1 uV (A=0 B=1, x high) | yes |
| ss | 1.91 nA (A=1 B=0, x low) | 22.3 uV (A=0 B=1, x high) | yes |
| ff | 1.19 nA (A=1 B=0, x low) | 6.5 uV (A=0 B=1, x high) | yes |
| sf | 1.67 nA (A=1 B=0, x low) | 11.5 uV (A=0 B=1, x high) | yes |
| fs | 1.59 nA (A=1 B=0, x low) | 10.8 uV (A=0 B=1, x high) | yes |

Worst leakage corner (largest keeper current): **ss**.

## Overwrite strength of c2k_1

A series resistance R between a stack and its rail weakens that stack; the margin is the largest R of the sweep (1 ohm, then 100 ohm to 1 Mohm, two per decade) for which Y still reaches its new level within 10 ns (Y into 5 fF; delays 50 % to 50 %, A and B switching together). 'rise': the n stack pulls x low against the pfet keeper; 'fall': the p stack pulls x high against the nfet keeper.

| corner | direction | weakened stack | largest R that flips | smallest R that does not | A, B -> Y at 1 ohm | A, B -> Y at the largest R |
|---|---|---|---|---|---|---|
| tt | rise | n | 100 kohm | 316 kohm | 198 ps | 3.12 ns |
| tt | fall | p | 3.16 kohm | 10 kohm | 343 ps | 564 ps |
| ss | rise | n | 100 kohm | 316 kohm | 297 ps | 2.54 ns |
| ss | fall | p | 10 kohm | 31.6 kohm | 467 ps | 1.26 ns |

![keeper currents per corner; flip delay against series R](margins_tt_ss.png)
