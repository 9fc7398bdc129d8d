# CSM validation at fast

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (1 ps print step), 896 cases: 14 arcs of 4 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner fast: mos_ff, 1.32 V, -40 C.

**Result: PASS.** Worst delay error 3.17%, worst slew error 4.63%; median 0.15% / 0.18%. This run: 1182 ngspice runs and 0 decks reused from the cache, 9.7 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control. An arc's cases start in the states its model stands for (its state group) in turn, its own first: 0 of the 896 cases in another state of the group than the model's own. The direct runs enter the state with the related pin's own previous edge last, 1.5 ns before the edge, where the cell has one (`ifstac.csm.direct.arc_events`).

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 A:Y:rise | plateau | 16 | 0.07% | 1.34% | 2.38% | 0.16% | 1.55% | 2.71% |
| sg13g2_inv_1 A:Y:rise | ramp | 16 | 0.04% | 0.70% | 1.10% | 0.13% | 1.51% | 3.36% |
| sg13g2_inv_1 A:Y:rise | rc | 16 | 0.04% | 0.81% | 1.28% | 0.07% | 0.67% | 1.26% |
| sg13g2_inv_1 A:Y:rise | tail | 16 | 0.11% | 1.15% | 2.00% | 0.05% | 0.36% | 0.73% |
| sg13g2_inv_1 A:Y:fall | plateau | 16 | 0.08% | 1.52% | 2.37% | 0.07% | 1.28% | 1.91% |
| sg13g2_inv_1 A:Y:fall | ramp | 16 | 0.06% | 0.94% | 1.47% | 0.12% | 1.20% | 2.67% |
| sg13g2_inv_1 A:Y:fall | rc | 16 | 0.06% | 1.02% | 1.45% | 0.07% | 0.94% | 1.44% |
| sg13g2_inv_1 A:Y:fall | tail | 16 | 0.12% | 1.35% | 2.12% | 0.06% | 0.55% | 1.06% |
| sg13g2_buf_1 A:X:rise | plateau | 16 | 0.15% | 0.29% | 0.35% | 0.06% | 1.30% | 3.58% |
| sg13g2_buf_1 A:X:rise | ramp | 16 | 0.16% | 0.27% | 0.36% | 0.08% | 1.72% | 2.51% |
| sg13g2_buf_1 A:X:rise | rc | 16 | 0.15% | 0.25% | 0.28% | 0.04% | 1.58% | 2.46% |
| sg13g2_buf_1 A:X:rise | tail | 16 | 0.15% | 0.23% | 0.25% | 0.07% | 1.81% | 2.00% |
| sg13g2_buf_1 A:X:fall | plateau | 16 | 0.12% | 0.37% | 0.41% | 0.06% | 1.37% | 1.97% |
| sg13g2_buf_1 A:X:fall | ramp | 16 | 0.09% | 0.21% | 0.29% | 0.14% | 1.00% | 1.18% |
| sg13g2_buf_1 A:X:fall | rc | 16 | 0.09% | 0.20% | 0.28% | 0.07% | 0.81% | 0.84% |
| sg13g2_buf_1 A:X:fall | tail | 16 | 0.20% | 0.31% | 0.36% | 0.06% | 0.38% | 0.54% |
| sg13g2_nand2_1 A:Y:rise | plateau | 16 | 0.13% | 1.11% | 1.31% | 0.10% | 1.43% | 2.39% |
| sg13g2_nand2_1 A:Y:rise | ramp | 16 | 0.07% | 0.57% | 0.88% | 0.18% | 1.29% | 2.65% |
| sg13g2_nand2_1 A:Y:rise | rc | 16 | 0.05% | 0.47% | 0.92% | 0.09% | 0.35% | 0.56% |
| sg13g2_nand2_1 A:Y:rise | tail | 16 | 0.09% | 1.16% | 1.80% | 0.04% | 0.31% | 0.55% |
| sg13g2_nand2_1 A:Y:fall | plateau | 16 | 0.13% | 0.93% | 2.17% | 0.33% | 1.93% | 3.35% |
| sg13g2_nand2_1 A:Y:fall | ramp | 16 | 0.09% | 0.60% | 1.11% | 0.29% | 2.03% | 3.34% |
| sg13g2_nand2_1 A:Y:fall | rc | 16 | 0.08% | 0.18% | 0.33% | 0.14% | 0.71% | 1.04% |
| sg13g2_nand2_1 A:Y:fall | tail | 16 | 0.04% | 0.61% | 1.05% | 0.12% | 1.00% | 1.59% |
| sg13g2_nand2_1 B:Y:rise | plateau | 16 | 0.28% | 1.75% | 2.81% | 0.37% | 2.69% | 4.29% |
| sg13g2_nand2_1 B:Y:rise | ramp | 16 | 0.29% | 2.02% | 3.17% | 0.37% | 2.93% | 4.63% |
| sg13g2_nand2_1 B:Y:rise | rc | 16 | 0.23% | 1.69% | 2.86% | 0.33% | 2.87% | 3.81% |
| sg13g2_nand2_1 B:Y:rise | tail | 16 | 0.27% | 2.04% | 2.53% | 0.36% | 2.73% | 3.25% |
| sg13g2_nand2_1 B:Y:fall | plateau | 16 | 0.25% | 1.62% | 1.75% | 0.15% | 1.94% | 2.15% |
| sg13g2_nand2_1 B:Y:fall | ramp | 16 | 0.36% | 1.10% | 2.28% | 0.25% | 2.04% | 3.20% |
| sg13g2_nand2_1 B:Y:fall | rc | 16 | 0.16% | 0.68% | 1.41% | 0.21% | 3.34% | 3.51% |
| sg13g2_nand2_1 B:Y:fall | tail | 16 | 0.20% | 0.72% | 1.23% | 0.20% | 3.39% | 3.68% |
| sg13g2_mux2_1 A0:X:rise | plateau | 16 | 0.15% | 0.36% | 0.64% | 0.17% | 2.12% | 2.17% |
| sg13g2_mux2_1 A0:X:rise | ramp | 16 | 0.06% | 0.39% | 0.51% | 0.49% | 2.15% | 2.15% |
| sg13g2_mux2_1 A0:X:rise | rc | 16 | 0.04% | 0.25% | 0.44% | 0.20% | 1.42% | 1.94% |
| sg13g2_mux2_1 A0:X:rise | tail | 16 | 0.10% | 0.16% | 0.18% | 0.15% | 1.35% | 1.61% |
| sg13g2_mux2_1 A0:X:fall | plateau | 16 | 0.35% | 0.57% | 0.67% | 0.54% | 2.29% | 2.37% |
| sg13g2_mux2_1 A0:X:fall | ramp | 16 | 0.19% | 0.58% | 0.69% | 0.51% | 2.09% | 2.38% |
| sg13g2_mux2_1 A0:X:fall | rc | 16 | 0.11% | 0.37% | 0.42% | 0.25% | 1.29% | 1.62% |
| sg13g2_mux2_1 A0:X:fall | tail | 16 | 0.22% | 0.33% | 0.34% | 0.30% | 0.74% | 0.77% |
| sg13g2_mux2_1 A1:X:rise | plateau | 16 | 0.10% | 0.44% | 0.77% | 0.16% | 1.89% | 1.91% |
| sg13g2_mux2_1 A1:X:rise | ramp | 16 | 0.09% | 0.32% | 0.67% | 0.47% | 1.96% | 2.06% |
| sg13g2_mux2_1 A1:X:rise | rc | 16 | 0.04% | 0.25% | 0.55% | 0.19% | 1.41% | 1.96% |
| sg13g2_mux2_1 A1:X:rise | tail | 16 | 0.06% | 0.15% | 0.19% | 0.15% | 1.41% | 1.65% |
| sg13g2_mux2_1 A1:X:fall | plateau | 16 | 0.38% | 0.56% | 0.66% | 0.56% | 2.35% | 2.52% |
| sg13g2_mux2_1 A1:X:fall | ramp | 16 | 0.19% | 0.57% | 0.70% | 0.51% | 2.20% | 2.53% |
| sg13g2_mux2_1 A1:X:fall | rc | 16 | 0.12% | 0.38% | 0.43% | 0.26% | 1.33% | 1.71% |
| sg13g2_mux2_1 A1:X:fall | tail | 16 | 0.22% | 0.34% | 0.35% | 0.30% | 0.72% | 0.77% |
| sg13g2_mux2_1 S:X:rise | plateau | 16 | 0.38% | 1.07% | 1.29% | 0.20% | 3.59% | 3.84% |
| sg13g2_mux2_1 S:X:rise | ramp | 16 | 0.41% | 0.99% | 1.49% | 0.13% | 3.23% | 3.44% |
| sg13g2_mux2_1 S:X:rise | rc | 16 | 0.69% | 1.35% | 1.90% | 0.17% | 3.46% | 4.34% |
| sg13g2_mux2_1 S:X:rise | tail | 16 | 0.73% | 1.82% | 2.09% | 0.12% | 3.09% | 4.00% |
| sg13g2_mux2_1 S:X:fall | plateau | 16 | 0.76% | 1.69% | 1.95% | 0.49% | 2.68% | 2.77% |
| sg13g2_mux2_1 S:X:fall | ramp | 16 | 0.43% | 1.35% | 1.61% | 0.31% | 2.37% | 2.83% |
| sg13g2_mux2_1 S:X:fall | rc | 16 | 0.83% | 1.74% | 2.27% | 0.37% | 3.23% | 3.57% |
| sg13g2_mux2_1 S:X:fall | tail | 16 | 1.15% | 2.52% | 2.85% | 0.29% | 1.97% | 3.17% |

Histograms of the signed errors per arc:

![validation_comb_fast_sg13g2_inv_1](figures/validation_comb_fast_sg13g2_inv_1.png)
![validation_comb_fast_sg13g2_buf_1](figures/validation_comb_fast_sg13g2_buf_1.png)
![validation_comb_fast_sg13g2_nand2_1](figures/validation_comb_fast_sg13g2_nand2_1.png)
![validation_comb_fast_sg13g2_mux2_1](figures/validation_comb_fast_sg13g2_mux2_1.png)

Generated by `ifstac validate --corner fast --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 8 --loads 2`.
