# CSM validation at slow_1p35V

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (2 ps print step), 896 cases: 14 arcs of 4 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner slow_1p35V: mos_ss, 1.35 V, 125 C.

**Result: PASS.** Worst delay error 2.88%, worst slew error 4.01%; median 0.15% / 0.15%. This run: 1182 ngspice runs and 0 decks reused from the cache, 5.1 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control. An arc's cases start in the states its model stands for (its state group) in turn, its own first: 0 of the 896 cases in another state of the group than the model's own. The direct runs enter the state with the related pin's own previous edge last, 1.5 ns before the edge, where the cell has one (`ifstac.csm.direct.arc_events`).

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 A:Y:rise | plateau | 16 | 0.04% | 0.59% | 1.69% | 0.11% | 1.19% | 2.73% |
| sg13g2_inv_1 A:Y:rise | ramp | 16 | 0.04% | 0.39% | 0.50% | 0.14% | 1.42% | 2.93% |
| sg13g2_inv_1 A:Y:rise | rc | 16 | 0.03% | 0.61% | 0.77% | 0.07% | 0.40% | 0.85% |
| sg13g2_inv_1 A:Y:rise | tail | 16 | 0.04% | 0.85% | 1.40% | 0.06% | 0.20% | 0.32% |
| sg13g2_inv_1 A:Y:fall | plateau | 16 | 0.08% | 0.94% | 1.65% | 0.05% | 1.12% | 2.10% |
| sg13g2_inv_1 A:Y:fall | ramp | 16 | 0.08% | 0.56% | 0.94% | 0.09% | 0.91% | 2.05% |
| sg13g2_inv_1 A:Y:fall | rc | 16 | 0.04% | 0.65% | 1.02% | 0.03% | 0.36% | 0.65% |
| sg13g2_inv_1 A:Y:fall | tail | 16 | 0.08% | 0.93% | 1.63% | 0.02% | 0.33% | 0.53% |
| sg13g2_buf_1 A:X:rise | plateau | 16 | 0.08% | 0.26% | 0.28% | 0.04% | 0.24% | 0.41% |
| sg13g2_buf_1 A:X:rise | ramp | 16 | 0.11% | 0.20% | 0.25% | 0.04% | 1.02% | 1.73% |
| sg13g2_buf_1 A:X:rise | rc | 16 | 0.10% | 0.18% | 0.19% | 0.03% | 0.94% | 1.71% |
| sg13g2_buf_1 A:X:rise | tail | 16 | 0.06% | 0.12% | 0.14% | 0.01% | 1.06% | 1.53% |
| sg13g2_buf_1 A:X:fall | plateau | 16 | 0.06% | 0.23% | 0.24% | 0.05% | 0.78% | 1.21% |
| sg13g2_buf_1 A:X:fall | ramp | 16 | 0.06% | 0.13% | 0.15% | 0.08% | 1.14% | 1.39% |
| sg13g2_buf_1 A:X:fall | rc | 16 | 0.06% | 0.10% | 0.12% | 0.04% | 1.02% | 1.29% |
| sg13g2_buf_1 A:X:fall | tail | 16 | 0.10% | 0.15% | 0.15% | 0.05% | 0.74% | 0.89% |
| sg13g2_nand2_1 A:Y:rise | plateau | 16 | 0.12% | 0.68% | 0.74% | 0.09% | 0.80% | 1.74% |
| sg13g2_nand2_1 A:Y:rise | ramp | 16 | 0.07% | 0.42% | 0.86% | 0.16% | 0.85% | 1.12% |
| sg13g2_nand2_1 A:Y:rise | rc | 16 | 0.07% | 0.14% | 0.32% | 0.08% | 0.55% | 0.78% |
| sg13g2_nand2_1 A:Y:rise | tail | 16 | 0.06% | 0.35% | 0.54% | 0.07% | 0.68% | 0.71% |
| sg13g2_nand2_1 A:Y:fall | plateau | 16 | 0.14% | 0.74% | 1.00% | 0.17% | 1.21% | 1.59% |
| sg13g2_nand2_1 A:Y:fall | ramp | 16 | 0.14% | 0.62% | 1.35% | 0.24% | 1.50% | 1.50% |
| sg13g2_nand2_1 A:Y:fall | rc | 16 | 0.09% | 0.20% | 0.21% | 0.10% | 1.00% | 1.56% |
| sg13g2_nand2_1 A:Y:fall | tail | 16 | 0.08% | 0.28% | 0.38% | 0.10% | 1.48% | 2.00% |
| sg13g2_nand2_1 B:Y:rise | plateau | 16 | 0.17% | 1.04% | 1.40% | 0.26% | 2.27% | 3.86% |
| sg13g2_nand2_1 B:Y:rise | ramp | 16 | 0.20% | 0.95% | 1.57% | 0.34% | 2.29% | 3.66% |
| sg13g2_nand2_1 B:Y:rise | rc | 16 | 0.11% | 0.91% | 1.56% | 0.19% | 2.05% | 2.95% |
| sg13g2_nand2_1 B:Y:rise | tail | 16 | 0.12% | 1.12% | 1.21% | 0.18% | 2.09% | 2.32% |
| sg13g2_nand2_1 B:Y:fall | plateau | 16 | 0.20% | 1.11% | 1.67% | 0.18% | 2.03% | 2.57% |
| sg13g2_nand2_1 B:Y:fall | ramp | 16 | 0.33% | 1.08% | 1.86% | 0.23% | 2.71% | 3.31% |
| sg13g2_nand2_1 B:Y:fall | rc | 16 | 0.18% | 0.71% | 0.95% | 0.24% | 3.59% | 3.75% |
| sg13g2_nand2_1 B:Y:fall | tail | 16 | 0.19% | 0.37% | 0.43% | 0.28% | 3.91% | 4.01% |
| sg13g2_mux2_1 A0:X:rise | plateau | 16 | 0.17% | 0.43% | 0.44% | 0.13% | 1.90% | 2.04% |
| sg13g2_mux2_1 A0:X:rise | ramp | 16 | 0.14% | 0.40% | 0.47% | 0.35% | 1.92% | 2.11% |
| sg13g2_mux2_1 A0:X:rise | rc | 16 | 0.17% | 0.31% | 0.40% | 0.12% | 1.30% | 1.57% |
| sg13g2_mux2_1 A0:X:rise | tail | 16 | 0.25% | 0.41% | 0.44% | 0.16% | 0.79% | 1.33% |
| sg13g2_mux2_1 A0:X:fall | plateau | 16 | 0.48% | 0.71% | 0.79% | 0.33% | 1.72% | 1.78% |
| sg13g2_mux2_1 A0:X:fall | ramp | 16 | 0.28% | 0.80% | 0.90% | 0.59% | 1.71% | 1.79% |
| sg13g2_mux2_1 A0:X:fall | rc | 16 | 0.23% | 0.61% | 0.71% | 0.29% | 1.16% | 1.26% |
| sg13g2_mux2_1 A0:X:fall | tail | 16 | 0.43% | 0.77% | 0.87% | 0.19% | 0.67% | 0.68% |
| sg13g2_mux2_1 A1:X:rise | plateau | 16 | 0.14% | 0.38% | 0.41% | 0.13% | 1.68% | 1.72% |
| sg13g2_mux2_1 A1:X:rise | ramp | 16 | 0.15% | 0.28% | 0.30% | 0.33% | 1.63% | 1.71% |
| sg13g2_mux2_1 A1:X:rise | rc | 16 | 0.13% | 0.23% | 0.27% | 0.12% | 1.22% | 1.59% |
| sg13g2_mux2_1 A1:X:rise | tail | 16 | 0.20% | 0.33% | 0.35% | 0.14% | 0.90% | 1.38% |
| sg13g2_mux2_1 A1:X:fall | plateau | 16 | 0.48% | 0.72% | 0.82% | 0.34% | 1.81% | 1.88% |
| sg13g2_mux2_1 A1:X:fall | ramp | 16 | 0.28% | 0.81% | 0.90% | 0.60% | 1.80% | 1.92% |
| sg13g2_mux2_1 A1:X:fall | rc | 16 | 0.25% | 0.63% | 0.73% | 0.28% | 1.21% | 1.34% |
| sg13g2_mux2_1 A1:X:fall | tail | 16 | 0.46% | 0.82% | 0.90% | 0.19% | 0.68% | 0.69% |
| sg13g2_mux2_1 S:X:rise | plateau | 16 | 0.37% | 0.87% | 1.24% | 0.18% | 3.22% | 3.27% |
| sg13g2_mux2_1 S:X:rise | ramp | 16 | 0.57% | 1.16% | 1.67% | 0.15% | 3.29% | 3.59% |
| sg13g2_mux2_1 S:X:rise | rc | 16 | 0.63% | 1.50% | 1.95% | 0.12% | 3.42% | 3.99% |
| sg13g2_mux2_1 S:X:rise | tail | 16 | 0.66% | 1.47% | 1.71% | 0.06% | 2.93% | 3.82% |
| sg13g2_mux2_1 S:X:fall | plateau | 16 | 0.53% | 1.24% | 1.92% | 0.35% | 2.76% | 2.86% |
| sg13g2_mux2_1 S:X:fall | ramp | 16 | 0.61% | 1.63% | 2.08% | 0.43% | 3.06% | 3.65% |
| sg13g2_mux2_1 S:X:fall | rc | 16 | 1.04% | 2.01% | 2.88% | 0.30% | 3.01% | 3.30% |
| sg13g2_mux2_1 S:X:fall | tail | 16 | 1.18% | 2.59% | 2.67% | 0.21% | 2.41% | 3.64% |

Histograms of the signed errors per arc:

![validation_comb_slow_1p35V_sg13g2_inv_1](figures/validation_comb_slow_1p35V_sg13g2_inv_1.png)
![validation_comb_slow_1p35V_sg13g2_buf_1](figures/validation_comb_slow_1p35V_sg13g2_buf_1.png)
![validation_comb_slow_1p35V_sg13g2_nand2_1](figures/validation_comb_slow_1p35V_sg13g2_nand2_1.png)
![validation_comb_slow_1p35V_sg13g2_mux2_1](figures/validation_comb_slow_1p35V_sg13g2_mux2_1.png)

Generated by `ifstac validate --corner slow_1p35V --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 8 --loads 2`.
