# CSM validation at slow

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (2 ps print step), 896 cases: 14 arcs of 4 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner slow: mos_ss, 1.08 V, 125 C.

**Result: FAIL.** Worst delay error 4.23%, worst slew error 6.31%; median 0.14% / 0.10%. This run: 1183 ngspice runs and 0 decks reused from the cache, 5.1 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control. An arc's cases start in the states its model stands for (its state group) in turn, its own first: 0 of the 896 cases in another state of the group than the model's own. The direct runs enter the state with the related pin's own previous edge last, 1.5 ns before the edge, where the cell has one (`ifstac.csm.direct.arc_events`).

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 A:Y:rise | plateau | 16 | 0.03% | 0.16% | 0.38% | 0.03% | 0.66% | 1.22% |
| sg13g2_inv_1 A:Y:rise | ramp | 16 | 0.04% | 0.29% | 0.66% | 0.12% | 0.76% | 1.21% |
| sg13g2_inv_1 A:Y:rise | rc | 16 | 0.04% | 0.46% | 0.66% | 0.05% | 0.48% | 0.65% |
| sg13g2_inv_1 A:Y:rise | tail | 16 | 0.03% | 0.63% | 0.79% | 0.04% | 0.41% | 0.76% |
| sg13g2_inv_1 A:Y:fall | plateau | 16 | 0.05% | 0.53% | 0.64% | 0.03% | 0.84% | 0.97% |
| sg13g2_inv_1 A:Y:fall | ramp | 16 | 0.08% | 0.37% | 0.54% | 0.14% | 0.68% | 0.79% |
| sg13g2_inv_1 A:Y:fall | rc | 16 | 0.04% | 0.34% | 0.35% | 0.04% | 0.38% | 0.58% |
| sg13g2_inv_1 A:Y:fall | tail | 16 | 0.02% | 0.24% | 0.32% | 0.02% | 0.44% | 0.52% |
| sg13g2_buf_1 A:X:rise | plateau | 16 | 0.07% | 0.15% | 0.17% | 0.04% | 0.09% | 0.20% |
| sg13g2_buf_1 A:X:rise | ramp | 16 | 0.05% | 0.10% | 0.14% | 0.05% | 0.27% | 0.32% |
| sg13g2_buf_1 A:X:rise | rc | 16 | 0.06% | 0.09% | 0.15% | 0.05% | 0.35% | 0.68% |
| sg13g2_buf_1 A:X:rise | tail | 16 | 0.02% | 0.08% | 0.08% | 0.04% | 0.41% | 1.02% |
| sg13g2_buf_1 A:X:fall | plateau | 16 | 0.02% | 0.17% | 0.29% | 0.08% | 0.16% | 0.18% |
| sg13g2_buf_1 A:X:fall | ramp | 16 | 0.04% | 0.18% | 0.27% | 0.09% | 0.60% | 0.82% |
| sg13g2_buf_1 A:X:fall | rc | 16 | 0.03% | 0.11% | 0.17% | 0.04% | 0.65% | 1.07% |
| sg13g2_buf_1 A:X:fall | tail | 16 | 0.03% | 0.08% | 0.10% | 0.07% | 0.67% | 1.23% |
| sg13g2_nand2_1 A:Y:rise | plateau | 16 | 0.05% | 0.71% | 0.81% | 0.03% | 1.10% | 2.62% |
| sg13g2_nand2_1 A:Y:rise | ramp | 16 | 0.06% | 0.23% | 0.43% | 0.12% | 0.71% | 1.00% |
| sg13g2_nand2_1 A:Y:rise | rc | 16 | 0.09% | 0.11% | 0.13% | 0.07% | 0.68% | 1.05% |
| sg13g2_nand2_1 A:Y:rise | tail | 16 | 0.10% | 0.18% | 0.20% | 0.08% | 0.86% | 0.99% |
| sg13g2_nand2_1 A:Y:fall | plateau | 16 | 0.08% | 0.73% | 0.94% | 0.03% | 1.63% | 4.80% |
| sg13g2_nand2_1 A:Y:fall | ramp | 16 | 0.15% | 0.42% | 0.56% | 0.09% | 0.98% | 1.52% |
| sg13g2_nand2_1 A:Y:fall | rc | 16 | 0.11% | 0.39% | 0.51% | 0.06% | 1.17% | 1.91% |
| sg13g2_nand2_1 A:Y:fall | tail | 16 | 0.13% | 0.66% | 0.82% | 0.08% | 1.74% | 2.46% |
| sg13g2_nand2_1 B:Y:rise | plateau | 16 | 0.09% | 0.41% | 0.54% | 0.18% | 1.95% | 3.30% |
| sg13g2_nand2_1 B:Y:rise | ramp | 16 | 0.08% | 0.36% | 0.55% | 0.24% | 1.95% | 3.35% |
| sg13g2_nand2_1 B:Y:rise | rc | 16 | 0.06% | 0.52% | 0.68% | 0.12% | 1.43% | 2.27% |
| sg13g2_nand2_1 B:Y:rise | tail | 16 | 0.06% | 0.34% | 0.59% | 0.10% | 1.41% | 1.52% |
| sg13g2_nand2_1 B:Y:fall | plateau | 16 | 0.17% | 1.09% | 1.49% | 0.16% | 2.15% | 2.27% |
| sg13g2_nand2_1 B:Y:fall | ramp | 16 | 0.28% | 0.93% | 1.27% | 0.26% | 2.38% | 2.61% |
| sg13g2_nand2_1 B:Y:fall | rc | 16 | 0.18% | 0.79% | 0.81% | 0.17% | 2.86% | 3.27% |
| sg13g2_nand2_1 B:Y:fall | tail | 16 | 0.16% | 0.84% | 1.00% | 0.18% | 3.61% | 4.07% |
| sg13g2_mux2_1 A0:X:rise | plateau | 16 | 0.29% | 0.51% | 0.62% | 0.09% | 1.93% | 1.97% |
| sg13g2_mux2_1 A0:X:rise | ramp | 16 | 0.19% | 0.71% | 0.80% | 0.25% | 1.50% | 1.97% |
| sg13g2_mux2_1 A0:X:rise | rc | 16 | 0.24% | 0.54% | 0.61% | 0.10% | 1.21% | 1.61% |
| sg13g2_mux2_1 A0:X:rise | tail | 16 | 0.28% | 0.53% | 0.59% | 0.10% | 0.59% | 1.11% |
| sg13g2_mux2_1 A0:X:fall | plateau | 16 | 0.45% | 0.59% | 0.68% | 0.19% | 1.01% | 1.03% |
| sg13g2_mux2_1 A0:X:fall | ramp | 16 | 0.32% | 0.85% | 0.92% | 0.40% | 0.93% | 1.01% |
| sg13g2_mux2_1 A0:X:fall | rc | 16 | 0.22% | 0.65% | 0.77% | 0.16% | 0.94% | 1.39% |
| sg13g2_mux2_1 A0:X:fall | tail | 16 | 0.38% | 0.76% | 0.81% | 0.29% | 1.05% | 1.73% |
| sg13g2_mux2_1 A1:X:rise | plateau | 16 | 0.16% | 0.35% | 0.41% | 0.09% | 1.51% | 1.56% |
| sg13g2_mux2_1 A1:X:rise | ramp | 16 | 0.14% | 0.48% | 0.51% | 0.21% | 1.21% | 1.50% |
| sg13g2_mux2_1 A1:X:rise | rc | 16 | 0.19% | 0.37% | 0.42% | 0.10% | 1.04% | 1.30% |
| sg13g2_mux2_1 A1:X:rise | tail | 16 | 0.20% | 0.47% | 0.53% | 0.10% | 0.58% | 1.10% |
| sg13g2_mux2_1 A1:X:fall | plateau | 16 | 0.44% | 0.59% | 0.67% | 0.23% | 1.09% | 1.10% |
| sg13g2_mux2_1 A1:X:fall | ramp | 16 | 0.33% | 0.81% | 0.91% | 0.44% | 0.95% | 1.09% |
| sg13g2_mux2_1 A1:X:fall | rc | 16 | 0.24% | 0.66% | 0.79% | 0.18% | 0.98% | 1.37% |
| sg13g2_mux2_1 A1:X:fall | tail | 16 | 0.41% | 0.79% | 0.84% | 0.29% | 1.05% | 1.71% |
| sg13g2_mux2_1 S:X:rise | plateau | 16 | 0.12% | 0.77% | 0.92% | 0.11% | 2.11% | 2.18% |
| sg13g2_mux2_1 S:X:rise | ramp | 16 | 1.06% | 1.88% | 2.07% | 0.18% | 2.66% | 4.33% |
| sg13g2_mux2_1 S:X:rise | rc | 16 | 0.90% | 1.99% | 2.16% | 0.16% | 2.55% | 3.02% |
| sg13g2_mux2_1 S:X:rise | tail | 16 | 0.79% | 1.30% | 1.37% | 0.07% | 2.26% | 2.86% |
| sg13g2_mux2_1 S:X:fall | plateau | 16 | 0.60% | 1.04% | 1.15% | 0.19% | 3.13% | 3.15% |
| sg13g2_mux2_1 S:X:fall | ramp | 16 | 1.43% | 3.24% | 3.51% | 0.35% | 3.92% | 6.31% |
| sg13g2_mux2_1 S:X:fall | rc | 16 | 2.14% | 3.94% | 4.23% | 0.43% | 3.48% | 4.24% |
| sg13g2_mux2_1 S:X:fall | tail | 16 | 1.95% | 3.18% | 3.34% | 0.27% | 3.35% | 3.97% |

Arcs above the bar: sg13g2_mux2_1 S:X:fall (6.31%)

## Where the error arises

The worst case of each arc above the bar, run again with the arc's chain nodes recorded (`ifstac.locate`). Per node: its threshold crossing after the input's, and its transition between the slew thresholds (the Liberty header's, as the validation measures the output), direct ngspice against the CSM. A node is off by more than 1% of the arc's delay in crossing or 5% in transition; the earliest node from which every node to the output is off is where the model departs; fit residual is the RMS misfit of that node's capacitance fit on the training runs, relative to its current.

| arc | case | node | crossing SPICE | CSM | transition SPICE | CSM | off | fit residual |
|---|---|---|---|---|---|---|---|---|
| sg13g2_mux2_1 S:X:fall | ramp_316p c1f | Sb | 122.1 ps | 122.2 ps | 89.0 ps | 89.3 ps | +0.4% | 0.016 |
| sg13g2_mux2_1 S:X:fall | ramp_316p c1f | net6 | 209.1 ps | 197.5 ps | 144.3 ps | 154.4 ps | +7.0% | 0.175 |
| sg13g2_mux2_1 S:X:fall | ramp_316p c1f | X | 269.1 ps | 259.7 ps | 38.1 ps | 40.5 ps | +6.3% | 0.022 |

- sg13g2_mux2_1 S:X:fall (ramp_316p, c1f): the model departs at net6 (the node before it, Sb, is within the tolerances): the stage of net6: its current table and fitted capacitances. Fitted C(V) of net6 at the knots 0..VDD: 7.15/5.53/4.81/4.44/5.05 fF; Miller to S: 1.26 fF, to Sb: 0.00 fF, to X: 0.99 fF.

Histograms of the signed errors per arc:

![validation_comb_slow_sg13g2_inv_1](figures/validation_comb_slow_sg13g2_inv_1.png)
![validation_comb_slow_sg13g2_buf_1](figures/validation_comb_slow_sg13g2_buf_1.png)
![validation_comb_slow_sg13g2_nand2_1](figures/validation_comb_slow_sg13g2_nand2_1.png)
![validation_comb_slow_sg13g2_mux2_1](figures/validation_comb_slow_sg13g2_mux2_1.png)

Generated by `ifstac validate --corner slow --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 8 --loads 2`.
