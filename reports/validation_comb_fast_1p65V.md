# CSM validation at fast_1p65V

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (0.5 ps print step), 896 cases: 14 arcs of 4 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner fast_1p65V: mos_ff, 1.65 V, -40 C.

**Result: FAIL.** Worst delay error 5.93%, worst slew error 6.51%; median 0.24% / 0.20%. This run: 1185 ngspice runs and 0 decks reused from the cache, 12.3 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control. An arc's cases start in the states its model stands for (its state group) in turn, its own first: 0 of the 896 cases in another state of the group than the model's own. The direct runs enter the state with the related pin's own previous edge last, 1.5 ns before the edge, where the cell has one (`ifstac.csm.direct.arc_events`).

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 A:Y:rise | plateau | 16 | 0.20% | 2.77% | 4.39% | 0.21% | 1.56% | 3.20% |
| sg13g2_inv_1 A:Y:rise | ramp | 16 | 0.05% | 0.87% | 1.92% | 0.19% | 2.02% | 3.68% |
| sg13g2_inv_1 A:Y:rise | rc | 16 | 0.08% | 0.86% | 1.77% | 0.14% | 1.86% | 2.65% |
| sg13g2_inv_1 A:Y:rise | tail | 16 | 0.30% | 1.85% | 2.78% | 0.08% | 1.19% | 2.02% |
| sg13g2_inv_1 A:Y:fall | plateau | 16 | 0.23% | 3.14% | 5.39% | 0.13% | 1.49% | 2.66% |
| sg13g2_inv_1 A:Y:fall | ramp | 16 | 0.08% | 1.22% | 2.31% | 0.09% | 1.69% | 2.96% |
| sg13g2_inv_1 A:Y:fall | rc | 16 | 0.12% | 1.43% | 2.38% | 0.14% | 1.79% | 2.85% |
| sg13g2_inv_1 A:Y:fall | tail | 16 | 0.30% | 2.04% | 3.37% | 0.08% | 1.27% | 2.11% |
| sg13g2_buf_1 A:X:rise | plateau | 16 | 0.34% | 0.82% | 1.06% | 0.06% | 1.59% | 2.85% |
| sg13g2_buf_1 A:X:rise | ramp | 16 | 0.19% | 0.43% | 0.62% | 0.15% | 1.49% | 1.97% |
| sg13g2_buf_1 A:X:rise | rc | 16 | 0.19% | 0.34% | 0.37% | 0.05% | 1.35% | 1.86% |
| sg13g2_buf_1 A:X:rise | tail | 16 | 0.26% | 0.43% | 0.54% | 0.07% | 1.35% | 1.46% |
| sg13g2_buf_1 A:X:fall | plateau | 16 | 0.43% | 0.70% | 0.73% | 0.05% | 0.70% | 1.51% |
| sg13g2_buf_1 A:X:fall | ramp | 16 | 0.21% | 0.58% | 0.79% | 0.19% | 0.81% | 1.59% |
| sg13g2_buf_1 A:X:fall | rc | 16 | 0.17% | 0.48% | 0.55% | 0.10% | 0.58% | 1.26% |
| sg13g2_buf_1 A:X:fall | tail | 16 | 0.37% | 0.64% | 0.69% | 0.06% | 0.63% | 0.93% |
| sg13g2_nand2_1 A:Y:rise | plateau | 16 | 0.28% | 2.74% | 4.32% | 0.22% | 1.42% | 2.49% |
| sg13g2_nand2_1 A:Y:rise | ramp | 16 | 0.07% | 1.01% | 2.02% | 0.14% | 1.54% | 3.15% |
| sg13g2_nand2_1 A:Y:rise | rc | 16 | 0.06% | 1.00% | 1.75% | 0.09% | 0.94% | 1.67% |
| sg13g2_nand2_1 A:Y:rise | tail | 16 | 0.37% | 2.47% | 3.60% | 0.03% | 0.79% | 1.12% |
| sg13g2_nand2_1 A:Y:fall | plateau | 16 | 0.15% | 1.80% | 2.59% | 0.43% | 2.54% | 3.57% |
| sg13g2_nand2_1 A:Y:fall | ramp | 16 | 0.06% | 0.59% | 0.93% | 0.21% | 2.55% | 4.62% |
| sg13g2_nand2_1 A:Y:fall | rc | 16 | 0.03% | 0.44% | 0.91% | 0.12% | 0.93% | 1.42% |
| sg13g2_nand2_1 A:Y:fall | tail | 16 | 0.17% | 1.49% | 2.44% | 0.13% | 0.56% | 1.01% |
| sg13g2_nand2_1 B:Y:rise | plateau | 16 | 0.60% | 4.33% | 4.96% | 0.63% | 3.68% | 5.99% |
| sg13g2_nand2_1 B:Y:rise | ramp | 16 | 0.38% | 3.56% | 5.86% | 0.58% | 4.48% | 6.51% |
| sg13g2_nand2_1 B:Y:rise | rc | 16 | 0.43% | 2.88% | 4.91% | 0.67% | 4.73% | 6.16% |
| sg13g2_nand2_1 B:Y:rise | tail | 16 | 0.78% | 4.04% | 5.93% | 0.67% | 4.06% | 5.55% |
| sg13g2_nand2_1 B:Y:fall | plateau | 16 | 0.51% | 3.05% | 3.65% | 0.21% | 3.99% | 5.15% |
| sg13g2_nand2_1 B:Y:fall | ramp | 16 | 0.33% | 1.90% | 3.48% | 0.36% | 3.99% | 4.02% |
| sg13g2_nand2_1 B:Y:fall | rc | 16 | 0.20% | 1.69% | 3.13% | 0.40% | 4.85% | 5.86% |
| sg13g2_nand2_1 B:Y:fall | tail | 16 | 0.59% | 3.25% | 4.94% | 0.25% | 3.37% | 5.91% |
| sg13g2_mux2_1 A0:X:rise | plateau | 16 | 0.25% | 0.96% | 1.52% | 0.16% | 1.75% | 1.95% |
| sg13g2_mux2_1 A0:X:rise | ramp | 16 | 0.19% | 0.93% | 1.48% | 0.59% | 1.77% | 1.91% |
| sg13g2_mux2_1 A0:X:rise | rc | 16 | 0.25% | 0.87% | 1.22% | 0.20% | 0.96% | 1.00% |
| sg13g2_mux2_1 A0:X:rise | tail | 16 | 0.40% | 1.01% | 1.08% | 0.20% | 0.73% | 0.77% |
| sg13g2_mux2_1 A0:X:fall | plateau | 16 | 0.23% | 0.87% | 1.34% | 0.73% | 3.62% | 3.71% |
| sg13g2_mux2_1 A0:X:fall | ramp | 16 | 0.10% | 0.89% | 1.38% | 0.49% | 2.64% | 3.72% |
| sg13g2_mux2_1 A0:X:fall | rc | 16 | 0.08% | 0.74% | 1.16% | 0.34% | 1.57% | 2.59% |
| sg13g2_mux2_1 A0:X:fall | tail | 16 | 0.19% | 0.62% | 0.74% | 0.34% | 1.27% | 1.53% |
| sg13g2_mux2_1 A1:X:rise | plateau | 16 | 0.28% | 1.00% | 1.55% | 0.13% | 1.50% | 1.78% |
| sg13g2_mux2_1 A1:X:rise | ramp | 16 | 0.22% | 0.98% | 1.53% | 0.57% | 1.50% | 1.78% |
| sg13g2_mux2_1 A1:X:rise | rc | 16 | 0.26% | 0.90% | 1.27% | 0.13% | 0.98% | 1.07% |
| sg13g2_mux2_1 A1:X:rise | tail | 16 | 0.42% | 1.05% | 1.10% | 0.19% | 0.85% | 0.87% |
| sg13g2_mux2_1 A1:X:fall | plateau | 16 | 0.23% | 0.90% | 1.39% | 0.73% | 3.63% | 3.83% |
| sg13g2_mux2_1 A1:X:fall | ramp | 16 | 0.09% | 0.90% | 1.43% | 0.48% | 2.72% | 3.84% |
| sg13g2_mux2_1 A1:X:fall | rc | 16 | 0.07% | 0.73% | 1.15% | 0.34% | 1.58% | 2.64% |
| sg13g2_mux2_1 A1:X:fall | tail | 16 | 0.18% | 0.59% | 0.72% | 0.34% | 1.31% | 1.57% |
| sg13g2_mux2_1 S:X:rise | plateau | 16 | 0.38% | 1.87% | 2.18% | 0.20% | 2.78% | 3.37% |
| sg13g2_mux2_1 S:X:rise | ramp | 16 | 0.15% | 0.36% | 0.40% | 0.20% | 1.72% | 2.51% |
| sg13g2_mux2_1 S:X:rise | rc | 16 | 0.14% | 0.84% | 0.86% | 0.09% | 2.10% | 3.09% |
| sg13g2_mux2_1 S:X:rise | tail | 16 | 0.33% | 1.32% | 1.52% | 0.11% | 1.55% | 1.62% |
| sg13g2_mux2_1 S:X:fall | plateau | 16 | 0.45% | 1.13% | 1.20% | 0.25% | 1.61% | 3.28% |
| sg13g2_mux2_1 S:X:fall | ramp | 16 | 0.23% | 0.56% | 0.71% | 0.22% | 1.18% | 1.49% |
| sg13g2_mux2_1 S:X:fall | rc | 16 | 0.24% | 1.13% | 1.14% | 0.23% | 1.30% | 1.36% |
| sg13g2_mux2_1 S:X:fall | tail | 16 | 0.63% | 2.05% | 2.44% | 0.14% | 0.85% | 1.23% |

Arcs above the bar: sg13g2_inv_1 A:Y:fall (5.39%), sg13g2_nand2_1 B:Y:fall (5.91%), sg13g2_nand2_1 B:Y:rise (6.51%)

## Where the error arises

The worst case of each arc above the bar, run again with the arc's chain nodes recorded (`ifstac.locate`). Per node: its threshold crossing after the input's, and its transition between the slew thresholds (the Liberty header's, as the validation measures the output), direct ngspice against the CSM. A node is off by more than 1% of the arc's delay in crossing or 5% in transition; the earliest node from which every node to the output is off is where the model departs; fit residual is the RMS misfit of that node's capacitance fit on the training runs, relative to its current.

| arc | case | node | crossing SPICE | CSM | transition SPICE | CSM | off | fit residual |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 A:Y:fall | plateau_0.53_193p c1f | Y | 32.5 ps | 34.3 ps | 70.4 ps | 71.3 ps | +1.2% | 0.050 |
| sg13g2_nand2_1 B:Y:fall | tail_0.40_100p c1f | net1 | -1.0 ps | -1.7 ps | 56.8 ps | 60.3 ps | +6.2% | 0.227 |
| sg13g2_nand2_1 B:Y:fall | tail_0.40_100p c1f | Y | 30.7 ps | 31.3 ps | 26.8 ps | 25.2 ps | -5.9% | 0.163 |
| sg13g2_nand2_1 B:Y:rise | ramp_20p c1f | net1 | nan ps | nan ps | nan ps | nan ps | +nan% | 0.328 |
| sg13g2_nand2_1 B:Y:rise | ramp_20p c1f | Y | 15.4 ps | 16.3 ps | 11.3 ps | 10.6 ps | -6.5% | 0.109 |

- sg13g2_inv_1 A:Y:fall (plateau_0.53_193p, c1f): the model departs at Y (the first node of the chain, driven by the pin itself): the output stage: I(vint, out) and the output's fitted C(V) and Miller capacitance. Fitted C(V) of Y at the knots 0..VDD: 0.40/0.53/0.06/0.55/1.14 fF; Miller to A (at the knots): 1.08/1.09/1.53/1.14/1.43 fF.
- sg13g2_nand2_1 B:Y:fall (tail_0.40_100p, c1f): the model departs at net1 (the first node of the chain, driven by the pin itself): the stage of net1: its current table and fitted capacitances. Fitted C(V) of net1 at the knots 0..VDD: 1.38/1.93/1.31/1.00/1.23 fF; Miller to B: 0.33 fF, to Y: 0.14 fF.
- sg13g2_nand2_1 B:Y:rise (ramp_20p, c1f): the model departs at net1 (the first node of the chain, driven by the pin itself): the stage of net1: its current table and fitted capacitances. Fitted C(V) of net1 at the knots 0..VDD: 1.98/0.42/0.62/0.45/0.00 fF; Miller to B: 0.81 fF, to Y: 0.00 fF.

Histograms of the signed errors per arc:

![validation_comb_fast_1p65V_sg13g2_inv_1](figures/validation_comb_fast_1p65V_sg13g2_inv_1.png)
![validation_comb_fast_1p65V_sg13g2_buf_1](figures/validation_comb_fast_1p65V_sg13g2_buf_1.png)
![validation_comb_fast_1p65V_sg13g2_nand2_1](figures/validation_comb_fast_1p65V_sg13g2_nand2_1.png)
![validation_comb_fast_1p65V_sg13g2_mux2_1](figures/validation_comb_fast_1p65V_sg13g2_mux2_1.png)

Generated by `ifstac validate --corner fast_1p65V --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 8 --loads 2`.
