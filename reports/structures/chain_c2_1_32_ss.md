# Delay chain of 32 c2_1, inputs tied, corner ss (1.6 V, 100.0 C)

Each stage's A and B are driven by the previous stage's Y (extracted `c2_1` with parasitics); the input is an ideal ramp of 53.1 ps (10-90 %) and one extra stage loads the last. Measured over stages 8..23 (own VDD source): tpLH/tpHL at 50 % input to output, tp their mean, tr/tf 10-90 % of the output, energy per stage per transition (load charging included).

Liberty (`c2_1__ss.lib`) at the chain's point: input slew = the measured stage-input transition (267.2 ps rising, 160.9 ps falling), load = the next stage's A + B pin capacitance (8.46 fF); bilinear interpolation. A Liberty arc switches one input with the other already there; in the chain both switch together.

| | tpLH ps | tpHL ps | tp ps | tr ps | tf ps | energy/transition fJ |
|---|---|---|---|---|---|---|
| chain (measured) | 378.6 | 416.6 | 397.6 | 267.2 | 160.9 | 28.82 |
| Liberty arc A -> Y | 335.8 | 399.6 | 367.7 | 266.1 | 163.5 | 28.01 |
| Liberty arc B -> Y | 348.8 | 399.4 | 374.1 | 266.1 | 163.4 | 28.63 |
| chain / arc A | 1.13 | 1.04 | 1.08 | 1.00 | 0.98 | 1.03 |
| chain / arc B | 1.09 | 1.04 | 1.06 | 1.00 | 0.98 | 1.01 |

Check: tpLH, tpHL, tp and energy within 20% of the mean of the A and B arcs: pass.

![plot](chain_c2_1_32_ss.png)
