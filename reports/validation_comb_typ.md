# CSM validation at typ

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (2 ps print step), 1792 cases: 14 arcs of 4 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner typ: mos_tt, 1.2 V, 25 C.

**Result: FAIL.** Worst delay error 5.10%, worst slew error 14.50%; median 0.16% / 0.16%. This run: 1792 ngspice runs and 10 decks reused from the cache, 4.2 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control. An arc's cases start in the states its model stands for (its state group) in turn, its own first: 0 of the 1792 cases in another state of the group than the model's own. The direct runs enter the state with the related pin's own previous edge last, 1.5 ns before the edge (3 ns where that edge switched an output), where the cell has one (`ifstac.csm.direct.arc_events`: the model's own walk), and each such case is run once more from the state settled (every node at the state's DC solution, `.nodeset` from the own run's voltages: the pin and the cell stood still), against the same CSM answer: 896 of the 1792 cases.

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 A:Y:rise | plateau | 32 | 0.04% | 0.75% | 1.46% | 0.09% | 1.70% | 2.95% |
| sg13g2_inv_1 A:Y:rise | ramp | 32 | 0.04% | 0.41% | 0.64% | 0.16% | 1.79% | 2.95% |
| sg13g2_inv_1 A:Y:rise | rc | 32 | 0.03% | 0.66% | 0.67% | 0.07% | 0.55% | 0.67% |
| sg13g2_inv_1 A:Y:rise | tail | 32 | 0.02% | 0.90% | 1.14% | 0.05% | 0.34% | 0.50% |
| sg13g2_inv_1 A:Y:fall | plateau | 32 | 0.03% | 0.83% | 1.08% | 0.04% | 1.36% | 2.40% |
| sg13g2_inv_1 A:Y:fall | ramp | 32 | 0.10% | 0.57% | 0.59% | 0.14% | 1.61% | 2.74% |
| sg13g2_inv_1 A:Y:fall | rc | 32 | 0.04% | 0.72% | 0.82% | 0.05% | 0.30% | 0.46% |
| sg13g2_inv_1 A:Y:fall | tail | 32 | 0.05% | 0.86% | 1.06% | 0.02% | 0.20% | 0.32% |
| sg13g2_buf_1 A:X:rise | plateau | 32 | 0.07% | 0.18% | 0.20% | 0.05% | 0.49% | 0.50% |
| sg13g2_buf_1 A:X:rise | ramp | 32 | 0.10% | 0.19% | 0.23% | 0.06% | 0.96% | 1.36% |
| sg13g2_buf_1 A:X:rise | rc | 32 | 0.10% | 0.19% | 0.23% | 0.04% | 1.01% | 1.61% |
| sg13g2_buf_1 A:X:rise | tail | 32 | 0.06% | 0.16% | 0.18% | 0.04% | 0.95% | 1.45% |
| sg13g2_buf_1 A:X:fall | plateau | 32 | 0.02% | 0.24% | 0.25% | 0.06% | 0.75% | 0.80% |
| sg13g2_buf_1 A:X:fall | ramp | 32 | 0.02% | 0.17% | 0.17% | 0.10% | 1.06% | 1.24% |
| sg13g2_buf_1 A:X:fall | rc | 32 | 0.03% | 0.11% | 0.11% | 0.05% | 0.98% | 1.22% |
| sg13g2_buf_1 A:X:fall | tail | 32 | 0.09% | 0.16% | 0.18% | 0.05% | 0.71% | 1.02% |
| sg13g2_nand2_1 A:Y:rise | plateau | 32 | 0.09% | 0.66% | 0.67% | 0.10% | 1.42% | 2.05% |
| sg13g2_nand2_1 A:Y:rise | ramp | 32 | 0.08% | 0.39% | 0.63% | 0.15% | 1.08% | 1.20% |
| sg13g2_nand2_1 A:Y:rise | rc | 32 | 0.07% | 0.22% | 0.28% | 0.09% | 0.74% | 0.98% |
| sg13g2_nand2_1 A:Y:rise | tail | 32 | 0.09% | 0.24% | 0.33% | 0.08% | 0.82% | 0.82% |
| sg13g2_nand2_1 A:Y:fall | plateau | 32 | 0.11% | 0.71% | 0.85% | 0.12% | 0.88% | 1.15% |
| sg13g2_nand2_1 A:Y:fall | ramp | 32 | 0.15% | 0.60% | 0.98% | 0.22% | 1.58% | 1.84% |
| sg13g2_nand2_1 A:Y:fall | rc | 32 | 0.10% | 0.24% | 0.26% | 0.14% | 1.38% | 1.91% |
| sg13g2_nand2_1 A:Y:fall | tail | 32 | 0.06% | 0.28% | 0.31% | 0.09% | 1.91% | 2.26% |
| sg13g2_nand2_1 B:Y:rise | plateau | 32 | 0.16% | 0.96% | 1.19% | 0.20% | 2.65% | 3.85% |
| sg13g2_nand2_1 B:Y:rise | ramp | 32 | 0.20% | 0.93% | 1.28% | 0.29% | 2.60% | 3.63% |
| sg13g2_nand2_1 B:Y:rise | rc | 32 | 0.13% | 1.04% | 1.43% | 0.14% | 2.03% | 2.66% |
| sg13g2_nand2_1 B:Y:rise | tail | 32 | 0.10% | 1.09% | 1.10% | 0.17% | 1.83% | 1.99% |
| sg13g2_nand2_1 B:Y:fall | plateau | 32 | 0.30% | 1.16% | 1.87% | 0.19% | 2.98% | 14.50% |
| sg13g2_nand2_1 B:Y:fall | ramp | 32 | 0.48% | 1.75% | 3.51% | 0.36% | 2.12% | 2.43% |
| sg13g2_nand2_1 B:Y:fall | rc | 32 | 0.40% | 2.38% | 3.88% | 0.22% | 2.08% | 2.95% |
| sg13g2_nand2_1 B:Y:fall | tail | 32 | 0.41% | 3.42% | 5.10% | 0.22% | 2.75% | 3.73% |
| sg13g2_mux2_1 A0:X:rise | plateau | 32 | 0.20% | 0.48% | 0.50% | 0.18% | 2.34% | 2.38% |
| sg13g2_mux2_1 A0:X:rise | ramp | 32 | 0.14% | 0.54% | 0.58% | 0.37% | 2.07% | 2.45% |
| sg13g2_mux2_1 A0:X:rise | rc | 32 | 0.15% | 0.35% | 0.46% | 0.15% | 1.46% | 1.47% |
| sg13g2_mux2_1 A0:X:rise | tail | 32 | 0.25% | 0.45% | 0.49% | 0.14% | 0.87% | 1.43% |
| sg13g2_mux2_1 A0:X:fall | plateau | 32 | 0.70% | 2.40% | 2.85% | 0.65% | 5.75% | 6.06% |
| sg13g2_mux2_1 A0:X:fall | ramp | 32 | 0.86% | 2.23% | 2.67% | 0.76% | 4.96% | 6.09% |
| sg13g2_mux2_1 A0:X:fall | rc | 32 | 0.85% | 1.94% | 2.30% | 0.42% | 5.03% | 5.66% |
| sg13g2_mux2_1 A0:X:fall | tail | 32 | 0.84% | 2.41% | 2.89% | 0.37% | 5.08% | 5.47% |
| sg13g2_mux2_1 A1:X:rise | plateau | 32 | 0.15% | 0.38% | 0.45% | 0.15% | 1.98% | 2.03% |
| sg13g2_mux2_1 A1:X:rise | ramp | 32 | 0.14% | 0.32% | 0.36% | 0.36% | 1.74% | 1.98% |
| sg13g2_mux2_1 A1:X:rise | rc | 32 | 0.13% | 0.24% | 0.29% | 0.15% | 1.30% | 1.46% |
| sg13g2_mux2_1 A1:X:rise | tail | 32 | 0.20% | 0.37% | 0.40% | 0.13% | 0.87% | 1.45% |
| sg13g2_mux2_1 A1:X:fall | plateau | 32 | 0.70% | 2.39% | 2.88% | 0.66% | 5.85% | 6.18% |
| sg13g2_mux2_1 A1:X:fall | ramp | 32 | 0.87% | 2.24% | 2.67% | 0.75% | 4.99% | 6.22% |
| sg13g2_mux2_1 A1:X:fall | rc | 32 | 0.88% | 1.97% | 2.33% | 0.41% | 5.06% | 5.75% |
| sg13g2_mux2_1 A1:X:fall | tail | 32 | 0.88% | 2.44% | 2.93% | 0.35% | 5.12% | 5.50% |
| sg13g2_mux2_1 S:X:rise | plateau | 32 | 0.31% | 1.92% | 3.27% | 0.17% | 2.79% | 2.86% |
| sg13g2_mux2_1 S:X:rise | ramp | 32 | 0.92% | 2.06% | 2.98% | 0.17% | 3.58% | 5.38% |
| sg13g2_mux2_1 S:X:rise | rc | 32 | 1.25% | 2.54% | 3.43% | 0.15% | 3.75% | 4.54% |
| sg13g2_mux2_1 S:X:rise | tail | 32 | 1.02% | 2.74% | 3.35% | 0.10% | 3.50% | 4.18% |
| sg13g2_mux2_1 S:X:fall | plateau | 32 | 0.46% | 1.87% | 3.23% | 0.43% | 3.51% | 3.72% |
| sg13g2_mux2_1 S:X:fall | ramp | 32 | 1.05% | 2.44% | 3.73% | 0.55% | 4.31% | 5.99% |
| sg13g2_mux2_1 S:X:fall | rc | 32 | 1.64% | 3.24% | 4.55% | 0.46% | 4.11% | 4.64% |
| sg13g2_mux2_1 S:X:fall | tail | 32 | 1.44% | 3.51% | 4.11% | 0.29% | 3.84% | 4.88% |

By the related pin's history (own: the model's walk, the pin's own edge before; settled: the state's DC solution, the pin and the cell stood still):

| arc | history | n | delay worst | slew worst |
|---|---|---|---|---|
| sg13g2_buf_1 A:X:fall | own | 64 | 0.25% | 1.24% |
| sg13g2_buf_1 A:X:fall | settled | 64 | 0.25% | 1.24% |
| sg13g2_buf_1 A:X:rise | own | 64 | 0.23% | 1.61% |
| sg13g2_buf_1 A:X:rise | settled | 64 | 0.23% | 1.61% |
| sg13g2_inv_1 A:Y:fall | own | 64 | 1.08% | 2.74% |
| sg13g2_inv_1 A:Y:fall | settled | 64 | 1.08% | 2.74% |
| sg13g2_inv_1 A:Y:rise | own | 64 | 1.46% | 2.95% |
| sg13g2_inv_1 A:Y:rise | settled | 64 | 1.46% | 2.95% |
| sg13g2_mux2_1 A0:X:fall | own | 64 | 0.91% | 1.63% |
| sg13g2_mux2_1 A0:X:fall | settled | 64 | 2.89% | 6.09% |
| sg13g2_mux2_1 A0:X:rise | own | 64 | 0.58% | 2.45% |
| sg13g2_mux2_1 A0:X:rise | settled | 64 | 0.58% | 2.45% |
| sg13g2_mux2_1 A1:X:fall | own | 64 | 0.91% | 1.71% |
| sg13g2_mux2_1 A1:X:fall | settled | 64 | 2.93% | 6.22% |
| sg13g2_mux2_1 A1:X:rise | own | 64 | 0.45% | 2.03% |
| sg13g2_mux2_1 A1:X:rise | settled | 64 | 0.45% | 2.03% |
| sg13g2_mux2_1 S:X:fall | own | 64 | 3.13% | 5.21% |
| sg13g2_mux2_1 S:X:fall | settled | 64 | 4.55% | 5.99% |
| sg13g2_mux2_1 S:X:rise | own | 64 | 2.23% | 4.55% |
| sg13g2_mux2_1 S:X:rise | settled | 64 | 3.43% | 5.38% |
| sg13g2_nand2_1 A:Y:fall | own | 64 | 0.98% | 2.26% |
| sg13g2_nand2_1 A:Y:fall | settled | 64 | 0.98% | 2.26% |
| sg13g2_nand2_1 A:Y:rise | own | 64 | 0.67% | 2.05% |
| sg13g2_nand2_1 A:Y:rise | settled | 64 | 0.67% | 2.05% |
| sg13g2_nand2_1 B:Y:fall | own | 64 | 1.04% | 3.73% |
| sg13g2_nand2_1 B:Y:fall | settled | 64 | 5.10% | 14.50% |
| sg13g2_nand2_1 B:Y:rise | own | 64 | 1.43% | 3.85% |
| sg13g2_nand2_1 B:Y:rise | settled | 64 | 1.43% | 3.85% |

Arcs above the bar: sg13g2_mux2_1 A0:X:fall (6.09%), sg13g2_mux2_1 A1:X:fall (6.22%), sg13g2_mux2_1 S:X:fall (5.99%), sg13g2_mux2_1 S:X:rise (5.38%), sg13g2_nand2_1 B:Y:fall (14.50%)

## Where the error arises

The worst case of each arc above the bar, run again with the arc's chain nodes recorded (`ifstac.locate`). Per node: its threshold crossing after the input's, and its transition between the slew thresholds (the Liberty header's, as the validation measures the output), direct ngspice against the CSM. A node is off by more than 1% of the arc's delay in crossing or 5% in transition; the earliest node from which every node to the output is off is where the model departs; fit residual is the RMS misfit of that node's capacitance fit on the training runs, relative to its current.

| arc | case | node | crossing SPICE | CSM | transition SPICE | CSM | off | fit residual |
|---|---|---|---|---|---|---|---|---|
| sg13g2_mux2_1 A0:X:fall | ramp_20p c1f | net5 | 88.5 ps | nan ps | 65.5 ps | nan ps | +nan% | 0.032 |
| sg13g2_mux2_1 A0:X:fall | ramp_20p c1f | net6 | 56.3 ps | 56.5 ps | 91.9 ps | 85.5 ps | -7.0% | 0.037 |
| sg13g2_mux2_1 A0:X:fall | ramp_20p c1f | X | 95.0 ps | 93.7 ps | 28.2 ps | 26.5 ps | -6.1% | 0.025 |
| sg13g2_mux2_1 A1:X:fall | ramp_20p c1f | net4 | 88.6 ps | nan ps | 65.5 ps | nan ps | +nan% | 0.032 |
| sg13g2_mux2_1 A1:X:fall | ramp_20p c1f | net6 | 56.2 ps | 56.4 ps | 92.0 ps | 85.5 ps | -7.1% | 0.037 |
| sg13g2_mux2_1 A1:X:fall | ramp_20p c1f | X | 94.9 ps | 93.6 ps | 28.2 ps | 26.5 ps | -6.2% | 0.025 |
| sg13g2_mux2_1 S:X:fall | ramp_316p c1f | Sb | 88.0 ps | 87.8 ps | 77.9 ps | 76.0 ps | -2.4% | 0.022 |
| sg13g2_mux2_1 S:X:fall | ramp_316p c1f | net6 | 152.8 ps | 144.4 ps | 115.8 ps | 123.0 ps | +6.2% | 0.120 |
| sg13g2_mux2_1 S:X:fall | ramp_316p c1f | X | 192.4 ps | 185.3 ps | 26.8 ps | 28.4 ps | +6.0% | 0.024 |
| sg13g2_mux2_1 S:X:rise | ramp_316p c1f | Sb | 90.6 ps | 90.6 ps | 70.3 ps | 68.8 ps | -2.2% | 0.019 |
| sg13g2_mux2_1 S:X:rise | ramp_316p c1f | net6 | 133.7 ps | 127.5 ps | 83.7 ps | 90.3 ps | +8.0% | 0.100 |
| sg13g2_mux2_1 S:X:rise | ramp_316p c1f | X | 168.5 ps | 163.5 ps | 24.5 ps | 25.9 ps | +5.4% | 0.028 |
| sg13g2_nand2_1 B:Y:fall | plateau_0.53_193p c1f | net1 | 43.8 ps | nan ps | 195.9 ps | nan ps | +nan% | 0.236 |
| sg13g2_nand2_1 B:Y:fall | plateau_0.53_193p c1f | Y | 214.8 ps | 214.2 ps | 90.0 ps | 103.0 ps | +14.5% | 0.105 |

- sg13g2_mux2_1 A0:X:fall (ramp_20p, c1f): the model departs at net5 (the first node of the chain, driven by the pin itself): the stage of net5: its current table and fitted capacitances. Fitted C(V) of net5 at the knots 0..VDD: 0.00/1.70/1.71/1.98/2.08 fF; Miller to A0: 0.00 fF, to net6: 0.00 fF.
- sg13g2_mux2_1 A1:X:fall (ramp_20p, c1f): the model departs at net4 (the first node of the chain, driven by the pin itself): the stage of net4: its current table and fitted capacitances. Fitted C(V) of net4 at the knots 0..VDD: 0.00/1.73/1.72/1.97/2.07 fF; Miller to A1: 0.00 fF, to net6: 0.00 fF.
- sg13g2_mux2_1 S:X:fall (ramp_316p, c1f): the model departs at net6 (the node before it, Sb, is within the tolerances): the stage of net6: its current table and fitted capacitances. Fitted C(V) of net6 at the knots 0..VDD: 7.21/5.28/5.06/4.49/4.57 fF; Miller to S: 1.46 fF, to Sb: 0.00 fF, to X: 1.01 fF.
- sg13g2_mux2_1 S:X:rise (ramp_316p, c1f): the model departs at net6 (the node before it, Sb, is within the tolerances): the stage of net6: its current table and fitted capacitances. Fitted C(V) of net6 at the knots 0..VDD: 4.72/4.58/5.00/5.59/6.77 fF; Miller to S: 1.42 fF, to Sb: 0.00 fF, to X: 1.05 fF.
- sg13g2_nand2_1 B:Y:fall (plateau_0.53_193p, c1f): the model departs at net1 (the first node of the chain, driven by the pin itself): the stage of net1: its current table and fitted capacitances. Fitted C(V) of net1 at the knots 0..VDD: 1.55/1.69/1.08/0.87/1.58 fF; Miller to B: 0.35 fF, to Y: 0.24 fF.

Histograms of the signed errors per arc:

![validation_comb_typ_sg13g2_inv_1](figures/validation_comb_typ_sg13g2_inv_1.png)
![validation_comb_typ_sg13g2_buf_1](figures/validation_comb_typ_sg13g2_buf_1.png)
![validation_comb_typ_sg13g2_nand2_1](figures/validation_comb_typ_sg13g2_nand2_1.png)
![validation_comb_typ_sg13g2_mux2_1](figures/validation_comb_typ_sg13g2_mux2_1.png)

Generated by `ifstac validate --corner typ --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 8 --loads 2`.
