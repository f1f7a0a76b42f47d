# Delay chain of 32 c2_1, inputs tied, corner tt (1.8 V, 25.0 C)

Each stage's A and B are driven by the previous stage's Y (extracted `c2_1` with parasitics); the input is an ideal ramp of 53.1 ps (10-90 %) and one extra stage loads the last. Measured over stages 8..23 (own VDD source): tpLH/tpHL at 50 % input to output, tp their mean, tr/tf 10-90 % of the output, energy per stage per transition (load charging included).

Liberty (`c2_1__tt.lib`) at the chain's point: input slew = the measured stage-input transition (200.3 ps rising, 107.1 ps falling), load = the next stage's A + B pin capacitance (8.79 fF); bilinear interpolation. A Liberty arc switches one input with the other already there; in the chain both switch together.

| | tpLH ps | tpHL ps | tp ps | tr ps | tf ps | energy/transition fJ |
|---|---|---|---|---|---|---|
| chain (measured) | 245.5 | 268.9 | 257.2 | 200.3 | 107.0 | 36.25 |
| Liberty arc A -> Y | 219.5 | 261.8 | 240.7 | 196.6 | 109.5 | 35.76 |
| Liberty arc B -> Y | 228.7 | 261.0 | 244.8 | 196.7 | 109.6 | 36.39 |
| chain / arc A | 1.12 | 1.03 | 1.07 | 1.02 | 0.98 | 1.01 |
| chain / arc B | 1.07 | 1.03 | 1.05 | 1.02 | 0.98 | 1.00 |

Check: tpLH, tpHL, tp and energy within 20% of the mean of the A and B arcs: pass.

![plot](chain_c2_1_32_tt.png)
