# CSM validation at typ

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (2 ps print step), 896 cases: 14 arcs of 4 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner typ: mos_tt, 1.2 V, 25 C.

**Result: FAIL.** Worst delay error 2.98%, worst slew error 5.18%; median 0.15% / 0.15%. This run: 1183 ngspice runs and 0 decks reused from the cache, 4.0 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control. An arc's cases start in the states its model stands for (its state group) in turn, its own first: 0 of the 896 cases in another state of the group than the model's own. The direct runs enter the state with the related pin's own previous edge last, 1.5 ns before the edge, where the cell has one (`ifstac.csm.direct.arc_events`).

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 A:Y:rise | plateau | 16 | 0.04% | 0.49% | 1.46% | 0.09% | 1.25% | 2.95% |
| sg13g2_inv_1 A:Y:rise | ramp | 16 | 0.04% | 0.33% | 0.64% | 0.16% | 1.37% | 2.95% |
| sg13g2_inv_1 A:Y:rise | rc | 16 | 0.03% | 0.66% | 0.67% | 0.07% | 0.51% | 0.66% |
| sg13g2_inv_1 A:Y:rise | tail | 16 | 0.02% | 0.82% | 1.14% | 0.05% | 0.28% | 0.50% |
| sg13g2_inv_1 A:Y:fall | plateau | 16 | 0.07% | 0.74% | 1.08% | 0.04% | 0.98% | 2.40% |
| sg13g2_inv_1 A:Y:fall | ramp | 16 | 0.10% | 0.57% | 0.59% | 0.14% | 1.20% | 2.74% |
| sg13g2_inv_1 A:Y:fall | rc | 16 | 0.04% | 0.68% | 0.82% | 0.04% | 0.24% | 0.46% |
| sg13g2_inv_1 A:Y:fall | tail | 16 | 0.09% | 0.79% | 1.06% | 0.03% | 0.16% | 0.32% |
| sg13g2_buf_1 A:X:rise | plateau | 16 | 0.07% | 0.18% | 0.20% | 0.05% | 0.49% | 0.50% |
| sg13g2_buf_1 A:X:rise | ramp | 16 | 0.10% | 0.17% | 0.23% | 0.06% | 0.82% | 1.36% |
| sg13g2_buf_1 A:X:rise | rc | 16 | 0.10% | 0.17% | 0.23% | 0.04% | 0.80% | 1.61% |
| sg13g2_buf_1 A:X:rise | tail | 16 | 0.06% | 0.16% | 0.18% | 0.04% | 0.77% | 1.45% |
| sg13g2_buf_1 A:X:fall | plateau | 16 | 0.02% | 0.24% | 0.25% | 0.06% | 0.73% | 0.80% |
| sg13g2_buf_1 A:X:fall | ramp | 16 | 0.02% | 0.16% | 0.17% | 0.11% | 1.00% | 1.24% |
| sg13g2_buf_1 A:X:fall | rc | 16 | 0.04% | 0.11% | 0.11% | 0.05% | 0.89% | 1.22% |
| sg13g2_buf_1 A:X:fall | tail | 16 | 0.11% | 0.19% | 0.20% | 0.05% | 0.59% | 1.02% |
| sg13g2_nand2_1 A:Y:rise | plateau | 16 | 0.11% | 0.66% | 0.67% | 0.10% | 1.19% | 2.05% |
| sg13g2_nand2_1 A:Y:rise | ramp | 16 | 0.09% | 0.53% | 0.63% | 0.15% | 1.04% | 1.20% |
| sg13g2_nand2_1 A:Y:rise | rc | 16 | 0.07% | 0.35% | 0.54% | 0.10% | 0.66% | 0.98% |
| sg13g2_nand2_1 A:Y:rise | tail | 16 | 0.10% | 0.69% | 0.84% | 0.13% | 0.82% | 0.82% |
| sg13g2_nand2_1 A:Y:fall | plateau | 16 | 0.13% | 0.66% | 0.85% | 0.12% | 0.79% | 1.15% |
| sg13g2_nand2_1 A:Y:fall | ramp | 16 | 0.15% | 0.46% | 0.98% | 0.22% | 1.48% | 1.84% |
| sg13g2_nand2_1 A:Y:fall | rc | 16 | 0.11% | 0.23% | 0.26% | 0.14% | 1.19% | 1.91% |
| sg13g2_nand2_1 A:Y:fall | tail | 16 | 0.11% | 0.26% | 0.31% | 0.09% | 1.78% | 2.26% |
| sg13g2_nand2_1 B:Y:rise | plateau | 16 | 0.21% | 0.88% | 1.19% | 0.20% | 2.21% | 3.85% |
| sg13g2_nand2_1 B:Y:rise | ramp | 16 | 0.21% | 0.80% | 1.28% | 0.29% | 2.22% | 3.63% |
| sg13g2_nand2_1 B:Y:rise | rc | 16 | 0.14% | 0.90% | 1.43% | 0.14% | 1.80% | 2.65% |
| sg13g2_nand2_1 B:Y:rise | tail | 16 | 0.18% | 1.08% | 1.10% | 0.18% | 1.77% | 1.99% |
| sg13g2_nand2_1 B:Y:fall | plateau | 16 | 0.10% | 0.55% | 0.88% | 0.19% | 2.48% | 3.21% |
| sg13g2_nand2_1 B:Y:fall | ramp | 16 | 0.28% | 1.01% | 1.05% | 0.19% | 2.23% | 2.40% |
| sg13g2_nand2_1 B:Y:fall | rc | 16 | 0.20% | 0.93% | 1.03% | 0.17% | 2.84% | 2.99% |
| sg13g2_nand2_1 B:Y:fall | tail | 16 | 0.28% | 0.77% | 0.87% | 0.19% | 3.34% | 3.80% |
| sg13g2_mux2_1 A0:X:rise | plateau | 16 | 0.20% | 0.47% | 0.50% | 0.18% | 2.32% | 2.38% |
| sg13g2_mux2_1 A0:X:rise | ramp | 16 | 0.14% | 0.52% | 0.58% | 0.36% | 1.94% | 2.45% |
| sg13g2_mux2_1 A0:X:rise | rc | 16 | 0.15% | 0.32% | 0.46% | 0.15% | 1.46% | 1.47% |
| sg13g2_mux2_1 A0:X:rise | tail | 16 | 0.25% | 0.44% | 0.49% | 0.14% | 0.67% | 1.43% |
| sg13g2_mux2_1 A0:X:fall | plateau | 16 | 0.56% | 0.70% | 0.72% | 0.33% | 1.61% | 1.62% |
| sg13g2_mux2_1 A0:X:fall | ramp | 16 | 0.36% | 0.83% | 0.92% | 0.75% | 1.41% | 1.67% |
| sg13g2_mux2_1 A0:X:fall | rc | 16 | 0.20% | 0.62% | 0.71% | 0.32% | 1.01% | 1.14% |
| sg13g2_mux2_1 A0:X:fall | tail | 16 | 0.42% | 0.64% | 0.73% | 0.25% | 0.78% | 0.90% |
| sg13g2_mux2_1 A1:X:rise | plateau | 16 | 0.15% | 0.35% | 0.44% | 0.15% | 1.96% | 2.03% |
| sg13g2_mux2_1 A1:X:rise | ramp | 16 | 0.14% | 0.31% | 0.36% | 0.36% | 1.65% | 1.98% |
| sg13g2_mux2_1 A1:X:rise | rc | 16 | 0.13% | 0.22% | 0.29% | 0.15% | 1.25% | 1.46% |
| sg13g2_mux2_1 A1:X:rise | tail | 16 | 0.20% | 0.35% | 0.40% | 0.13% | 0.66% | 1.45% |
| sg13g2_mux2_1 A1:X:fall | plateau | 16 | 0.56% | 0.71% | 0.71% | 0.35% | 1.69% | 1.70% |
| sg13g2_mux2_1 A1:X:fall | ramp | 16 | 0.35% | 0.84% | 0.92% | 0.75% | 1.53% | 1.75% |
| sg13g2_mux2_1 A1:X:fall | rc | 16 | 0.22% | 0.65% | 0.73% | 0.32% | 1.04% | 1.19% |
| sg13g2_mux2_1 A1:X:fall | tail | 16 | 0.44% | 0.69% | 0.78% | 0.25% | 0.77% | 0.87% |
| sg13g2_mux2_1 S:X:rise | plateau | 16 | 0.24% | 1.02% | 1.54% | 0.17% | 2.87% | 2.90% |
| sg13g2_mux2_1 S:X:rise | ramp | 16 | 0.91% | 1.56% | 1.86% | 0.19% | 3.20% | 4.47% |
| sg13g2_mux2_1 S:X:rise | rc | 16 | 0.79% | 1.90% | 2.11% | 0.15% | 3.67% | 3.82% |
| sg13g2_mux2_1 S:X:rise | tail | 16 | 0.71% | 1.31% | 1.47% | 0.09% | 3.01% | 3.81% |
| sg13g2_mux2_1 S:X:fall | plateau | 16 | 0.44% | 0.97% | 1.40% | 0.44% | 3.50% | 3.52% |
| sg13g2_mux2_1 S:X:fall | ramp | 16 | 0.90% | 2.03% | 2.39% | 0.55% | 3.99% | 5.18% |
| sg13g2_mux2_1 S:X:fall | rc | 16 | 1.15% | 2.39% | 2.98% | 0.42% | 4.00% | 4.09% |
| sg13g2_mux2_1 S:X:fall | tail | 16 | 1.13% | 2.09% | 2.15% | 0.29% | 3.19% | 4.49% |

Arcs above the bar: sg13g2_mux2_1 S:X:fall (5.18%)

## Where the error arises

The worst case of each arc above the bar, run again with the arc's chain nodes recorded (`ifstac.locate`). Per node: its threshold crossing after the input's, and its transition between the slew thresholds (the Liberty header's, as the validation measures the output), direct ngspice against the CSM. A node is off by more than 1% of the arc's delay in crossing or 5% in transition; the earliest node from which every node to the output is off is where the model departs; fit residual is the RMS misfit of that node's capacitance fit on the training runs, relative to its current.

| arc | case | node | crossing SPICE | CSM | transition SPICE | CSM | off | fit residual |
|---|---|---|---|---|---|---|---|---|
| sg13g2_mux2_1 S:X:fall | ramp_316p c1f | Sb | 87.4 ps | 87.8 ps | 75.8 ps | 75.9 ps | +0.2% | 0.022 |
| sg13g2_mux2_1 S:X:fall | ramp_316p c1f | net6 | 149.8 ps | 144.3 ps | 117.9 ps | 123.0 ps | +4.3% | 0.117 |
| sg13g2_mux2_1 S:X:fall | ramp_316p c1f | X | 189.7 ps | 185.2 ps | 27.0 ps | 28.4 ps | +5.1% | 0.024 |

- sg13g2_mux2_1 S:X:fall (ramp_316p, c1f): the model departs at net6 (the node before it, Sb, is within the tolerances): the stage of net6: its current table and fitted capacitances. Fitted C(V) of net6 at the knots 0..VDD: 7.22/5.31/5.08/4.50/4.60 fF; Miller to S: 1.44 fF, to Sb: 0.00 fF, to X: 1.01 fF.

Histograms of the signed errors per arc:

![validation_comb_typ_sg13g2_inv_1](figures/validation_comb_typ_sg13g2_inv_1.png)
![validation_comb_typ_sg13g2_buf_1](figures/validation_comb_typ_sg13g2_buf_1.png)
![validation_comb_typ_sg13g2_nand2_1](figures/validation_comb_typ_sg13g2_nand2_1.png)
![validation_comb_typ_sg13g2_mux2_1](figures/validation_comb_typ_sg13g2_mux2_1.png)

Generated by `ifstac validate --corner typ --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 8 --loads 2`.
