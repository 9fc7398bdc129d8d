# CSM validation at slow_1p35V

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (2 ps print step), 896 cases: 14 arcs of 4 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner slow_1p35V: mos_ss, 1.35 V, 125 C.

**Result: PASS.** Worst delay error 3.57%, worst slew error 4.04%; median 0.15% / 0.15%. This run: 1182 ngspice runs and 0 decks reused from the cache, 5.6 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control.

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
| sg13g2_buf_1 A:X:rise | ramp | 16 | 0.11% | 0.20% | 0.25% | 0.04% | 1.03% | 1.73% |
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
| sg13g2_nand2_1 B:Y:fall | plateau | 16 | 0.20% | 1.18% | 1.80% | 0.18% | 2.31% | 2.33% |
| sg13g2_nand2_1 B:Y:fall | ramp | 16 | 0.34% | 1.19% | 1.96% | 0.23% | 2.65% | 3.45% |
| sg13g2_nand2_1 B:Y:fall | rc | 16 | 0.18% | 0.64% | 1.14% | 0.24% | 3.60% | 3.64% |
| sg13g2_nand2_1 B:Y:fall | tail | 16 | 0.20% | 0.48% | 0.74% | 0.28% | 3.80% | 4.04% |
| sg13g2_mux2_1 A0:X:rise | plateau | 16 | 0.17% | 0.43% | 0.44% | 0.13% | 1.90% | 2.04% |
| sg13g2_mux2_1 A0:X:rise | ramp | 16 | 0.14% | 0.40% | 0.47% | 0.35% | 1.92% | 2.11% |
| sg13g2_mux2_1 A0:X:rise | rc | 16 | 0.17% | 0.31% | 0.41% | 0.12% | 1.30% | 1.57% |
| sg13g2_mux2_1 A0:X:rise | tail | 16 | 0.25% | 0.41% | 0.44% | 0.16% | 0.80% | 1.34% |
| sg13g2_mux2_1 A0:X:fall | plateau | 16 | 0.46% | 0.67% | 0.72% | 0.33% | 1.48% | 1.53% |
| sg13g2_mux2_1 A0:X:fall | ramp | 16 | 0.27% | 0.78% | 0.87% | 0.60% | 1.50% | 1.53% |
| sg13g2_mux2_1 A0:X:fall | rc | 16 | 0.21% | 0.59% | 0.69% | 0.28% | 0.98% | 1.01% |
| sg13g2_mux2_1 A0:X:fall | tail | 16 | 0.41% | 0.73% | 0.82% | 0.24% | 0.71% | 0.77% |
| sg13g2_mux2_1 A1:X:rise | plateau | 16 | 0.14% | 0.38% | 0.41% | 0.13% | 1.68% | 1.72% |
| sg13g2_mux2_1 A1:X:rise | ramp | 16 | 0.15% | 0.28% | 0.30% | 0.34% | 1.63% | 1.71% |
| sg13g2_mux2_1 A1:X:rise | rc | 16 | 0.13% | 0.23% | 0.27% | 0.12% | 1.22% | 1.59% |
| sg13g2_mux2_1 A1:X:rise | tail | 16 | 0.20% | 0.33% | 0.35% | 0.14% | 0.90% | 1.38% |
| sg13g2_mux2_1 A1:X:fall | plateau | 16 | 0.46% | 0.67% | 0.75% | 0.34% | 1.58% | 1.61% |
| sg13g2_mux2_1 A1:X:fall | ramp | 16 | 0.27% | 0.78% | 0.87% | 0.61% | 1.60% | 1.61% |
| sg13g2_mux2_1 A1:X:fall | rc | 16 | 0.22% | 0.61% | 0.70% | 0.28% | 1.03% | 1.08% |
| sg13g2_mux2_1 A1:X:fall | tail | 16 | 0.43% | 0.77% | 0.86% | 0.23% | 0.71% | 0.76% |
| sg13g2_mux2_1 S:X:rise | plateau | 16 | 0.36% | 1.43% | 2.08% | 0.19% | 3.01% | 3.09% |
| sg13g2_mux2_1 S:X:rise | ramp | 16 | 0.61% | 1.49% | 2.21% | 0.19% | 3.29% | 3.91% |
| sg13g2_mux2_1 S:X:rise | rc | 16 | 1.02% | 2.05% | 2.66% | 0.14% | 3.60% | 3.85% |
| sg13g2_mux2_1 S:X:rise | tail | 16 | 1.09% | 2.19% | 2.57% | 0.07% | 3.04% | 3.89% |
| sg13g2_mux2_1 S:X:fall | plateau | 16 | 0.67% | 1.80% | 2.78% | 0.28% | 2.62% | 2.69% |
| sg13g2_mux2_1 S:X:fall | ramp | 16 | 0.80% | 1.65% | 2.58% | 0.41% | 3.04% | 4.03% |
| sg13g2_mux2_1 S:X:fall | rc | 16 | 1.33% | 2.57% | 3.57% | 0.33% | 3.23% | 3.24% |
| sg13g2_mux2_1 S:X:fall | tail | 16 | 1.64% | 3.30% | 3.49% | 0.23% | 2.52% | 3.83% |

Histograms of the signed errors per arc:

![validation_comb_slow_1p35V_sg13g2_inv_1](figures/validation_comb_slow_1p35V_sg13g2_inv_1.png)
![validation_comb_slow_1p35V_sg13g2_buf_1](figures/validation_comb_slow_1p35V_sg13g2_buf_1.png)
![validation_comb_slow_1p35V_sg13g2_nand2_1](figures/validation_comb_slow_1p35V_sg13g2_nand2_1.png)
![validation_comb_slow_1p35V_sg13g2_mux2_1](figures/validation_comb_slow_1p35V_sg13g2_mux2_1.png)

Generated by `ifstac validate --corner slow_1p35V --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 8 --loads 2`.
