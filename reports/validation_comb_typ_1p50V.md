# CSM validation at typ_1p50V

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (1 ps print step), 896 cases: 14 arcs of 4 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner typ_1p50V: mos_tt, 1.5 V, 25 C.

**Result: FAIL.** Worst delay error 3.37%, worst slew error 5.46%; median 0.16% / 0.16%. This run: 1183 ngspice runs and 0 decks reused from the cache, 6.9 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control. An arc's cases start in the states its model stands for (its state group) in turn, its own first: 0 of the 896 cases in another state of the group than the model's own. The direct runs enter the state with the related pin's own previous edge last, 1.5 ns before the edge, where the cell has one (`ifstac.csm.direct.arc_events`).

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 A:Y:rise | plateau | 16 | 0.07% | 1.40% | 2.31% | 0.15% | 1.55% | 2.71% |
| sg13g2_inv_1 A:Y:rise | ramp | 16 | 0.03% | 0.53% | 1.08% | 0.12% | 1.54% | 3.26% |
| sg13g2_inv_1 A:Y:rise | rc | 16 | 0.03% | 0.63% | 1.21% | 0.08% | 0.86% | 1.45% |
| sg13g2_inv_1 A:Y:rise | tail | 16 | 0.12% | 1.20% | 2.09% | 0.07% | 0.48% | 0.95% |
| sg13g2_inv_1 A:Y:fall | plateau | 16 | 0.11% | 1.88% | 3.37% | 0.06% | 1.12% | 1.91% |
| sg13g2_inv_1 A:Y:fall | ramp | 16 | 0.07% | 0.97% | 1.77% | 0.09% | 1.34% | 2.64% |
| sg13g2_inv_1 A:Y:fall | rc | 16 | 0.07% | 1.07% | 1.69% | 0.07% | 1.17% | 1.69% |
| sg13g2_inv_1 A:Y:fall | tail | 16 | 0.16% | 1.60% | 2.82% | 0.04% | 0.81% | 1.49% |
| sg13g2_buf_1 A:X:rise | plateau | 16 | 0.18% | 0.50% | 0.65% | 0.04% | 1.02% | 1.94% |
| sg13g2_buf_1 A:X:rise | ramp | 16 | 0.16% | 0.34% | 0.47% | 0.07% | 1.53% | 2.23% |
| sg13g2_buf_1 A:X:rise | rc | 16 | 0.15% | 0.26% | 0.30% | 0.04% | 1.37% | 2.15% |
| sg13g2_buf_1 A:X:rise | tail | 16 | 0.17% | 0.25% | 0.30% | 0.05% | 1.64% | 1.71% |
| sg13g2_buf_1 A:X:fall | plateau | 16 | 0.18% | 0.47% | 0.57% | 0.08% | 1.43% | 2.33% |
| sg13g2_buf_1 A:X:fall | ramp | 16 | 0.12% | 0.27% | 0.35% | 0.14% | 0.91% | 1.20% |
| sg13g2_buf_1 A:X:fall | rc | 16 | 0.11% | 0.23% | 0.25% | 0.07% | 0.68% | 0.69% |
| sg13g2_buf_1 A:X:fall | tail | 16 | 0.21% | 0.34% | 0.37% | 0.04% | 0.34% | 0.48% |
| sg13g2_nand2_1 A:Y:rise | plateau | 16 | 0.15% | 1.10% | 1.44% | 0.10% | 1.37% | 2.36% |
| sg13g2_nand2_1 A:Y:rise | ramp | 16 | 0.07% | 0.61% | 0.88% | 0.17% | 1.32% | 2.69% |
| sg13g2_nand2_1 A:Y:rise | rc | 16 | 0.04% | 0.41% | 0.89% | 0.08% | 0.33% | 0.64% |
| sg13g2_nand2_1 A:Y:rise | tail | 16 | 0.10% | 1.25% | 1.91% | 0.04% | 0.30% | 0.47% |
| sg13g2_nand2_1 A:Y:fall | plateau | 16 | 0.15% | 0.90% | 2.21% | 0.33% | 1.85% | 3.29% |
| sg13g2_nand2_1 A:Y:fall | ramp | 16 | 0.09% | 0.66% | 1.19% | 0.26% | 2.03% | 3.36% |
| sg13g2_nand2_1 A:Y:fall | rc | 16 | 0.06% | 0.27% | 0.52% | 0.13% | 0.61% | 0.67% |
| sg13g2_nand2_1 A:Y:fall | tail | 16 | 0.08% | 0.90% | 1.51% | 0.11% | 0.80% | 1.41% |
| sg13g2_nand2_1 B:Y:rise | plateau | 16 | 0.27% | 1.70% | 2.80% | 0.39% | 3.15% | 5.14% |
| sg13g2_nand2_1 B:Y:rise | ramp | 16 | 0.24% | 2.01% | 3.23% | 0.40% | 3.44% | 5.46% |
| sg13g2_nand2_1 B:Y:rise | rc | 16 | 0.23% | 1.64% | 2.81% | 0.38% | 3.40% | 4.56% |
| sg13g2_nand2_1 B:Y:rise | tail | 16 | 0.32% | 1.84% | 2.70% | 0.39% | 3.30% | 3.84% |
| sg13g2_nand2_1 B:Y:fall | plateau | 16 | 0.31% | 1.45% | 2.08% | 0.16% | 3.08% | 3.13% |
| sg13g2_nand2_1 B:Y:fall | ramp | 16 | 0.37% | 1.45% | 2.85% | 0.28% | 2.47% | 3.57% |
| sg13g2_nand2_1 B:Y:fall | rc | 16 | 0.16% | 0.85% | 1.77% | 0.30% | 4.17% | 4.53% |
| sg13g2_nand2_1 B:Y:fall | tail | 16 | 0.33% | 1.47% | 2.30% | 0.25% | 3.58% | 4.63% |
| sg13g2_mux2_1 A0:X:rise | plateau | 16 | 0.07% | 0.45% | 0.83% | 0.12% | 2.30% | 3.37% |
| sg13g2_mux2_1 A0:X:rise | ramp | 16 | 0.08% | 0.31% | 0.70% | 0.39% | 1.92% | 1.93% |
| sg13g2_mux2_1 A0:X:rise | rc | 16 | 0.04% | 0.26% | 0.54% | 0.15% | 1.17% | 1.57% |
| sg13g2_mux2_1 A0:X:rise | tail | 16 | 0.04% | 0.12% | 0.21% | 0.13% | 1.23% | 1.30% |
| sg13g2_mux2_1 A0:X:fall | plateau | 16 | 0.39% | 0.53% | 0.59% | 0.55% | 2.74% | 2.91% |
| sg13g2_mux2_1 A0:X:fall | ramp | 16 | 0.20% | 0.56% | 0.65% | 0.46% | 2.38% | 2.93% |
| sg13g2_mux2_1 A0:X:fall | rc | 16 | 0.12% | 0.38% | 0.40% | 0.26% | 1.52% | 2.11% |
| sg13g2_mux2_1 A0:X:fall | tail | 16 | 0.26% | 0.36% | 0.37% | 0.33% | 0.74% | 0.76% |
| sg13g2_mux2_1 A1:X:rise | plateau | 16 | 0.07% | 0.54% | 0.92% | 0.11% | 2.06% | 3.10% |
| sg13g2_mux2_1 A1:X:rise | ramp | 16 | 0.07% | 0.37% | 0.82% | 0.37% | 1.72% | 1.74% |
| sg13g2_mux2_1 A1:X:rise | rc | 16 | 0.05% | 0.33% | 0.63% | 0.15% | 1.16% | 1.60% |
| sg13g2_mux2_1 A1:X:rise | tail | 16 | 0.06% | 0.19% | 0.26% | 0.12% | 1.30% | 1.38% |
| sg13g2_mux2_1 A1:X:fall | plateau | 16 | 0.38% | 0.55% | 0.59% | 0.54% | 2.80% | 3.03% |
| sg13g2_mux2_1 A1:X:fall | ramp | 16 | 0.20% | 0.56% | 0.66% | 0.46% | 2.46% | 3.04% |
| sg13g2_mux2_1 A1:X:fall | rc | 16 | 0.13% | 0.39% | 0.42% | 0.26% | 1.56% | 2.18% |
| sg13g2_mux2_1 A1:X:fall | tail | 16 | 0.27% | 0.38% | 0.38% | 0.33% | 0.77% | 0.77% |
| sg13g2_mux2_1 S:X:rise | plateau | 16 | 0.30% | 1.00% | 1.00% | 0.20% | 3.25% | 3.45% |
| sg13g2_mux2_1 S:X:rise | ramp | 16 | 0.30% | 0.77% | 1.15% | 0.13% | 2.40% | 3.22% |
| sg13g2_mux2_1 S:X:rise | rc | 16 | 0.50% | 1.11% | 1.49% | 0.09% | 2.79% | 4.04% |
| sg13g2_mux2_1 S:X:rise | tail | 16 | 0.46% | 1.64% | 1.98% | 0.10% | 2.50% | 3.19% |
| sg13g2_mux2_1 S:X:fall | plateau | 16 | 0.76% | 1.60% | 1.90% | 0.42% | 1.91% | 2.02% |
| sg13g2_mux2_1 S:X:fall | ramp | 16 | 0.34% | 0.97% | 1.26% | 0.15% | 1.75% | 1.86% |
| sg13g2_mux2_1 S:X:fall | rc | 16 | 0.71% | 1.79% | 1.85% | 0.31% | 2.57% | 2.70% |
| sg13g2_mux2_1 S:X:fall | tail | 16 | 0.96% | 2.60% | 3.15% | 0.27% | 1.47% | 2.06% |

Arcs above the bar: sg13g2_nand2_1 B:Y:rise (5.46%)

## Where the error arises

The worst case of each arc above the bar, run again with the arc's chain nodes recorded (`ifstac.locate`). Per node: its threshold crossing after the input's, and its transition between the slew thresholds (the Liberty header's, as the validation measures the output), direct ngspice against the CSM. A node is off by more than 1% of the arc's delay in crossing or 5% in transition; the earliest node from which every node to the output is off is where the model departs; fit residual is the RMS misfit of that node's capacitance fit on the training runs, relative to its current.

| arc | case | node | crossing SPICE | CSM | transition SPICE | CSM | off | fit residual |
|---|---|---|---|---|---|---|---|---|
| sg13g2_nand2_1 B:Y:rise | ramp_20p c1f | net1 | nan ps | nan ps | nan ps | nan ps | +nan% | 0.258 |
| sg13g2_nand2_1 B:Y:rise | ramp_20p c1f | Y | 20.3 ps | 21.0 ps | 14.4 ps | 13.6 ps | -5.5% | 0.083 |

- sg13g2_nand2_1 B:Y:rise (ramp_20p, c1f): the model departs at net1 (the first node of the chain, driven by the pin itself): the stage of net1: its current table and fitted capacitances. Fitted C(V) of net1 at the knots 0..VDD: 1.59/0.62/0.83/0.60/0.00 fF; Miller to B: 0.71 fF, to Y: 0.00 fF.

Histograms of the signed errors per arc:

![validation_comb_typ_1p50V_sg13g2_inv_1](figures/validation_comb_typ_1p50V_sg13g2_inv_1.png)
![validation_comb_typ_1p50V_sg13g2_buf_1](figures/validation_comb_typ_1p50V_sg13g2_buf_1.png)
![validation_comb_typ_1p50V_sg13g2_nand2_1](figures/validation_comb_typ_1p50V_sg13g2_nand2_1.png)
![validation_comb_typ_1p50V_sg13g2_mux2_1](figures/validation_comb_typ_1p50V_sg13g2_mux2_1.png)

Generated by `ifstac validate --corner typ_1p50V --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 8 --loads 2`.
