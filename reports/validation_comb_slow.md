# CSM validation at slow

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (2 ps print step), 896 cases: 14 arcs of 4 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner slow: mos_ss, 1.08 V, 125 C.

**Result: FAIL.** Worst delay error 5.48%, worst slew error 6.94%; median 0.14% / 0.11%. This run: 1183 ngspice runs and 0 decks reused from the cache, 5.3 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control.

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 A:Y:rise | plateau | 16 | 0.03% | 0.16% | 0.38% | 0.03% | 0.66% | 1.22% |
| sg13g2_inv_1 A:Y:rise | ramp | 16 | 0.04% | 0.29% | 0.66% | 0.11% | 0.75% | 1.21% |
| sg13g2_inv_1 A:Y:rise | rc | 16 | 0.04% | 0.46% | 0.66% | 0.05% | 0.48% | 0.65% |
| sg13g2_inv_1 A:Y:rise | tail | 16 | 0.03% | 0.63% | 0.79% | 0.04% | 0.41% | 0.76% |
| sg13g2_inv_1 A:Y:fall | plateau | 16 | 0.05% | 0.53% | 0.64% | 0.03% | 0.84% | 0.97% |
| sg13g2_inv_1 A:Y:fall | ramp | 16 | 0.08% | 0.37% | 0.54% | 0.14% | 0.68% | 0.79% |
| sg13g2_inv_1 A:Y:fall | rc | 16 | 0.04% | 0.34% | 0.35% | 0.04% | 0.38% | 0.58% |
| sg13g2_inv_1 A:Y:fall | tail | 16 | 0.02% | 0.24% | 0.32% | 0.02% | 0.44% | 0.52% |
| sg13g2_buf_1 A:X:rise | plateau | 16 | 0.07% | 0.15% | 0.17% | 0.04% | 0.09% | 0.20% |
| sg13g2_buf_1 A:X:rise | ramp | 16 | 0.05% | 0.10% | 0.14% | 0.05% | 0.27% | 0.33% |
| sg13g2_buf_1 A:X:rise | rc | 16 | 0.06% | 0.09% | 0.15% | 0.05% | 0.35% | 0.68% |
| sg13g2_buf_1 A:X:rise | tail | 16 | 0.02% | 0.08% | 0.08% | 0.04% | 0.41% | 1.02% |
| sg13g2_buf_1 A:X:fall | plateau | 16 | 0.02% | 0.17% | 0.29% | 0.08% | 0.16% | 0.18% |
| sg13g2_buf_1 A:X:fall | ramp | 16 | 0.04% | 0.18% | 0.27% | 0.09% | 0.59% | 0.82% |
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
| sg13g2_nand2_1 B:Y:rise | ramp | 16 | 0.08% | 0.36% | 0.56% | 0.24% | 1.95% | 3.35% |
| sg13g2_nand2_1 B:Y:rise | rc | 16 | 0.06% | 0.52% | 0.68% | 0.12% | 1.43% | 2.27% |
| sg13g2_nand2_1 B:Y:rise | tail | 16 | 0.06% | 0.34% | 0.59% | 0.10% | 1.41% | 1.52% |
| sg13g2_nand2_1 B:Y:fall | plateau | 16 | 0.18% | 1.14% | 1.53% | 0.18% | 1.78% | 1.82% |
| sg13g2_nand2_1 B:Y:fall | ramp | 16 | 0.29% | 0.83% | 1.31% | 0.23% | 1.99% | 2.62% |
| sg13g2_nand2_1 B:Y:fall | rc | 16 | 0.17% | 0.65% | 0.78% | 0.16% | 2.47% | 3.16% |
| sg13g2_nand2_1 B:Y:fall | tail | 16 | 0.16% | 0.55% | 0.58% | 0.15% | 3.27% | 3.67% |
| sg13g2_mux2_1 A0:X:rise | plateau | 16 | 0.29% | 0.51% | 0.62% | 0.09% | 1.93% | 1.97% |
| sg13g2_mux2_1 A0:X:rise | ramp | 16 | 0.19% | 0.71% | 0.80% | 0.25% | 1.50% | 1.97% |
| sg13g2_mux2_1 A0:X:rise | rc | 16 | 0.24% | 0.54% | 0.61% | 0.10% | 1.21% | 1.59% |
| sg13g2_mux2_1 A0:X:rise | tail | 16 | 0.28% | 0.53% | 0.59% | 0.10% | 0.59% | 1.12% |
| sg13g2_mux2_1 A0:X:fall | plateau | 16 | 0.42% | 0.56% | 0.63% | 0.09% | 0.91% | 0.92% |
| sg13g2_mux2_1 A0:X:fall | ramp | 16 | 0.32% | 0.80% | 0.87% | 0.39% | 0.89% | 0.91% |
| sg13g2_mux2_1 A0:X:fall | rc | 16 | 0.20% | 0.61% | 0.73% | 0.14% | 1.02% | 1.55% |
| sg13g2_mux2_1 A0:X:fall | tail | 16 | 0.35% | 0.71% | 0.76% | 0.28% | 1.12% | 1.90% |
| sg13g2_mux2_1 A1:X:rise | plateau | 16 | 0.16% | 0.35% | 0.41% | 0.09% | 1.52% | 1.57% |
| sg13g2_mux2_1 A1:X:rise | ramp | 16 | 0.14% | 0.48% | 0.51% | 0.21% | 1.21% | 1.50% |
| sg13g2_mux2_1 A1:X:rise | rc | 16 | 0.19% | 0.36% | 0.42% | 0.10% | 1.03% | 1.29% |
| sg13g2_mux2_1 A1:X:rise | tail | 16 | 0.20% | 0.47% | 0.53% | 0.10% | 0.57% | 1.10% |
| sg13g2_mux2_1 A1:X:fall | plateau | 16 | 0.41% | 0.55% | 0.63% | 0.13% | 0.98% | 1.00% |
| sg13g2_mux2_1 A1:X:fall | ramp | 16 | 0.32% | 0.76% | 0.86% | 0.40% | 0.92% | 0.99% |
| sg13g2_mux2_1 A1:X:fall | rc | 16 | 0.22% | 0.61% | 0.75% | 0.14% | 1.03% | 1.54% |
| sg13g2_mux2_1 A1:X:fall | tail | 16 | 0.37% | 0.75% | 0.79% | 0.28% | 1.11% | 1.89% |
| sg13g2_mux2_1 S:X:rise | plateau | 16 | 0.19% | 0.43% | 0.44% | 0.13% | 1.91% | 1.95% |
| sg13g2_mux2_1 S:X:rise | ramp | 16 | 1.31% | 2.36% | 2.45% | 0.23% | 2.62% | 4.78% |
| sg13g2_mux2_1 S:X:rise | rc | 16 | 1.32% | 2.81% | 2.93% | 0.18% | 2.51% | 3.34% |
| sg13g2_mux2_1 S:X:rise | tail | 16 | 1.33% | 2.23% | 2.24% | 0.07% | 2.45% | 2.94% |
| sg13g2_mux2_1 S:X:fall | plateau | 16 | 1.21% | 1.92% | 2.09% | 0.18% | 3.01% | 3.01% |
| sg13g2_mux2_1 S:X:fall | ramp | 16 | 1.98% | 4.23% | 4.59% | 0.42% | 4.07% | 6.94% |
| sg13g2_mux2_1 S:X:fall | rc | 16 | 3.08% | 5.09% | 5.48% | 0.44% | 3.49% | 4.62% |
| sg13g2_mux2_1 S:X:fall | tail | 16 | 2.87% | 4.45% | 4.78% | 0.35% | 3.63% | 4.09% |

Arcs above the bar: sg13g2_mux2_1 S:X:fall (6.94%)

## Where the error arises

The worst case of each arc above the bar, run again with the arc's chain nodes recorded (`ifstac.locate`). Per node: its threshold crossing after the input's, and its transition between the slew thresholds (the Liberty header's, as the validation measures the output), direct ngspice against the CSM. A node is off by more than 1% of the arc's delay in crossing or 5% in transition; the earliest node from which every node to the output is off is where the model departs; fit residual is the RMS misfit of that node's capacitance fit on the training runs, relative to its current.

| arc | case | node | crossing SPICE | CSM | transition SPICE | CSM | off | fit residual |
|---|---|---|---|---|---|---|---|---|
| sg13g2_mux2_1 S:X:fall | ramp_316p c1f | Sb | 122.2 ps | 122.9 ps | 91.1 ps | 91.2 ps | +0.0% | 0.034 |
| sg13g2_mux2_1 S:X:fall | ramp_316p c1f | net6 | 212.1 ps | 197.2 ps | 142.5 ps | 154.6 ps | +8.5% | 0.199 |
| sg13g2_mux2_1 S:X:fall | ramp_316p c1f | X | 272.0 ps | 259.5 ps | 37.9 ps | 40.5 ps | +6.9% | 0.022 |

- sg13g2_mux2_1 S:X:fall (ramp_316p, c1f): the model departs at net6 (the node before it, Sb, is within the tolerances): the stage of net6: its current table and fitted capacitances. Fitted C(V) of net6 at the knots 0..VDD: 6.88/5.50/4.76/4.40/5.00 fF; Miller to S: 1.30 fF, to Sb: 0.00 fF, to X: 0.99 fF.

Histograms of the signed errors per arc:

![validation_comb_slow_sg13g2_inv_1](figures/validation_comb_slow_sg13g2_inv_1.png)
![validation_comb_slow_sg13g2_buf_1](figures/validation_comb_slow_sg13g2_buf_1.png)
![validation_comb_slow_sg13g2_nand2_1](figures/validation_comb_slow_sg13g2_nand2_1.png)
![validation_comb_slow_sg13g2_mux2_1](figures/validation_comb_slow_sg13g2_mux2_1.png)

Generated by `ifstac validate --corner slow --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 8 --loads 2`.
