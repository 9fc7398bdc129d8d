# CSM validation at slow_1p35V

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (2 ps print step), 1920 cases: 30 arcs of 6 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner slow_1p35V: mos_ss, 1.35 V, 125 C.

**Result: PASS.** Worst delay error 3.56%, worst slew error 4.07%; median 0.44% / 0.17%. This run: 2441 ngspice runs and 0 decks reused from the cache, 24.8 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control.

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q:rise | plateau | 16 | 0.69% | 1.13% | 1.31% | 0.09% | 1.23% | 1.26% |
| sg13g2_dfrbp_1 CLK:Q:rise | ramp | 16 | 0.66% | 1.23% | 1.30% | 0.09% | 1.50% | 1.50% |
| sg13g2_dfrbp_1 CLK:Q:rise | rc | 16 | 0.75% | 1.24% | 1.28% | 0.08% | 1.58% | 1.64% |
| sg13g2_dfrbp_1 CLK:Q:rise | tail | 16 | 0.77% | 1.30% | 1.36% | 0.08% | 1.45% | 1.58% |
| sg13g2_dfrbp_1 CLK:Q:fall | plateau | 16 | 0.33% | 0.70% | 0.82% | 0.07% | 1.27% | 1.36% |
| sg13g2_dfrbp_1 CLK:Q:fall | ramp | 16 | 0.19% | 0.72% | 0.86% | 0.07% | 1.41% | 1.50% |
| sg13g2_dfrbp_1 CLK:Q:fall | rc | 16 | 0.18% | 0.51% | 0.69% | 0.06% | 1.49% | 1.69% |
| sg13g2_dfrbp_1 CLK:Q:fall | tail | 16 | 0.26% | 0.43% | 0.45% | 0.06% | 1.47% | 1.56% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | plateau | 16 | 0.30% | 0.74% | 0.80% | 0.49% | 1.44% | 1.60% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | ramp | 16 | 0.12% | 0.69% | 0.83% | 0.48% | 1.53% | 1.79% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | rc | 16 | 0.11% | 0.48% | 0.69% | 0.48% | 1.64% | 1.77% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | tail | 16 | 0.16% | 0.50% | 0.60% | 0.49% | 1.69% | 1.78% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | plateau | 16 | 0.34% | 0.52% | 0.59% | 0.32% | 1.32% | 1.39% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | ramp | 16 | 0.33% | 0.45% | 0.45% | 0.31% | 1.04% | 1.30% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc | 16 | 0.39% | 0.46% | 0.47% | 0.20% | 0.96% | 1.20% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | tail | 16 | 0.43% | 0.49% | 0.52% | 0.24% | 0.75% | 0.87% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | plateau | 16 | 1.16% | 1.70% | 1.84% | 0.11% | 0.80% | 0.82% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | ramp | 16 | 1.09% | 1.60% | 1.80% | 0.11% | 0.79% | 0.85% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | rc | 16 | 1.12% | 1.61% | 1.68% | 0.12% | 0.84% | 0.86% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | tail | 16 | 1.12% | 1.61% | 1.68% | 0.11% | 0.81% | 0.84% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.72% | 1.01% | 1.03% | 0.16% | 1.01% | 1.01% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.76% | 0.91% | 0.95% | 0.17% | 1.05% | 1.21% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | rc | 16 | 0.80% | 0.95% | 0.98% | 0.18% | 1.05% | 1.12% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | tail | 16 | 0.78% | 1.00% | 1.08% | 0.14% | 1.09% | 1.11% |
| sg13g2_dfrbpq_2 CLK:Q:rise | plateau | 16 | 0.19% | 0.36% | 0.40% | 0.09% | 2.18% | 2.29% |
| sg13g2_dfrbpq_2 CLK:Q:rise | ramp | 16 | 0.20% | 0.33% | 0.38% | 0.09% | 2.48% | 2.54% |
| sg13g2_dfrbpq_2 CLK:Q:rise | rc | 16 | 0.18% | 0.27% | 0.29% | 0.08% | 2.55% | 2.56% |
| sg13g2_dfrbpq_2 CLK:Q:rise | tail | 16 | 0.15% | 0.33% | 0.36% | 0.08% | 2.49% | 2.54% |
| sg13g2_dfrbpq_2 CLK:Q:fall | plateau | 16 | 0.44% | 0.79% | 0.88% | 0.13% | 1.20% | 1.24% |
| sg13g2_dfrbpq_2 CLK:Q:fall | ramp | 16 | 0.26% | 0.81% | 0.92% | 0.12% | 1.24% | 1.25% |
| sg13g2_dfrbpq_2 CLK:Q:fall | rc | 16 | 0.24% | 0.62% | 0.74% | 0.11% | 1.38% | 1.53% |
| sg13g2_dfrbpq_2 CLK:Q:fall | tail | 16 | 0.37% | 0.49% | 0.50% | 0.12% | 1.39% | 1.44% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | plateau | 16 | 0.82% | 1.14% | 1.15% | 0.13% | 1.49% | 1.60% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | ramp | 16 | 0.83% | 1.03% | 1.09% | 0.12% | 1.50% | 1.73% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | rc | 16 | 0.84% | 1.03% | 1.07% | 0.12% | 1.60% | 1.61% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | tail | 16 | 0.82% | 1.11% | 1.12% | 0.12% | 1.61% | 1.69% |
| sg13g2_sdfrbp_2 CLK:Q:rise | plateau | 16 | 2.11% | 3.36% | 3.56% | 0.62% | 1.51% | 1.56% |
| sg13g2_sdfrbp_2 CLK:Q:rise | ramp | 16 | 2.16% | 3.30% | 3.55% | 0.61% | 1.50% | 1.51% |
| sg13g2_sdfrbp_2 CLK:Q:rise | rc | 16 | 2.15% | 3.10% | 3.37% | 0.61% | 1.54% | 1.56% |
| sg13g2_sdfrbp_2 CLK:Q:rise | tail | 16 | 2.30% | 3.06% | 3.08% | 0.61% | 1.60% | 1.65% |
| sg13g2_sdfrbp_2 CLK:Q:fall | plateau | 16 | 1.00% | 1.70% | 1.85% | 0.41% | 3.07% | 3.15% |
| sg13g2_sdfrbp_2 CLK:Q:fall | ramp | 16 | 0.84% | 1.69% | 1.88% | 0.41% | 2.94% | 2.98% |
| sg13g2_sdfrbp_2 CLK:Q:fall | rc | 16 | 0.85% | 1.42% | 1.66% | 0.40% | 3.10% | 3.10% |
| sg13g2_sdfrbp_2 CLK:Q:fall | tail | 16 | 0.98% | 1.33% | 1.34% | 0.40% | 2.99% | 3.00% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | plateau | 16 | 0.36% | 0.61% | 0.63% | 0.59% | 2.68% | 2.85% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | ramp | 16 | 0.15% | 0.62% | 0.66% | 0.58% | 2.76% | 3.04% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc | 16 | 0.16% | 0.43% | 0.51% | 0.62% | 2.89% | 2.97% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | tail | 16 | 0.21% | 0.49% | 0.51% | 0.62% | 2.89% | 2.98% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau | 16 | 0.22% | 0.56% | 0.60% | 0.82% | 1.32% | 1.33% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | ramp | 16 | 0.26% | 0.51% | 0.53% | 0.52% | 1.31% | 1.33% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | rc | 16 | 0.34% | 0.53% | 0.55% | 0.66% | 1.28% | 1.28% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | tail | 16 | 0.38% | 0.55% | 0.57% | 0.55% | 1.21% | 1.29% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | plateau | 16 | 2.09% | 2.94% | 3.06% | 0.63% | 1.41% | 1.43% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | ramp | 16 | 2.05% | 2.83% | 3.04% | 0.61% | 1.47% | 1.52% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | rc | 16 | 2.03% | 2.64% | 2.85% | 0.67% | 1.48% | 1.50% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | tail | 16 | 2.11% | 2.69% | 2.73% | 0.66% | 1.46% | 1.46% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | plateau | 16 | 0.70% | 0.90% | 1.03% | 0.50% | 3.15% | 3.18% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | ramp | 16 | 0.69% | 0.80% | 0.84% | 0.46% | 3.20% | 3.35% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | rc | 16 | 0.74% | 0.85% | 0.86% | 0.48% | 3.23% | 3.32% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | tail | 16 | 0.76% | 0.88% | 0.92% | 0.48% | 3.26% | 3.26% |
| sg13g2_sdfbbp_1 CLK:Q:rise | plateau | 16 | 0.90% | 1.45% | 1.63% | 0.14% | 2.14% | 2.16% |
| sg13g2_sdfbbp_1 CLK:Q:rise | ramp | 16 | 0.88% | 1.46% | 1.67% | 0.13% | 2.14% | 2.16% |
| sg13g2_sdfbbp_1 CLK:Q:rise | rc | 16 | 0.84% | 1.31% | 1.54% | 0.13% | 2.17% | 2.32% |
| sg13g2_sdfbbp_1 CLK:Q:rise | tail | 16 | 0.94% | 1.37% | 1.42% | 0.13% | 2.31% | 2.38% |
| sg13g2_sdfbbp_1 CLK:Q:fall | plateau | 16 | 0.27% | 0.47% | 0.56% | 0.05% | 2.13% | 2.27% |
| sg13g2_sdfbbp_1 CLK:Q:fall | ramp | 16 | 0.21% | 0.48% | 0.58% | 0.05% | 2.12% | 2.28% |
| sg13g2_sdfbbp_1 CLK:Q:fall | rc | 16 | 0.22% | 0.40% | 0.50% | 0.04% | 2.25% | 2.25% |
| sg13g2_sdfbbp_1 CLK:Q:fall | tail | 16 | 0.28% | 0.43% | 0.47% | 0.04% | 2.20% | 2.41% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | plateau | 16 | 0.19% | 0.34% | 0.34% | 0.12% | 1.48% | 1.52% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | ramp | 16 | 0.14% | 0.36% | 0.36% | 0.11% | 1.53% | 1.57% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | rc | 16 | 0.17% | 0.28% | 0.28% | 0.09% | 1.55% | 1.62% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | tail | 16 | 0.22% | 0.31% | 0.35% | 0.09% | 1.59% | 1.65% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | plateau | 16 | 0.28% | 0.48% | 0.48% | 0.12% | 1.12% | 1.16% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | ramp | 16 | 0.22% | 0.51% | 0.52% | 0.12% | 1.17% | 1.17% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | rc | 16 | 0.23% | 0.42% | 0.45% | 0.12% | 1.11% | 1.16% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | tail | 16 | 0.30% | 0.44% | 0.48% | 0.12% | 1.11% | 1.13% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | plateau | 16 | 0.13% | 0.23% | 0.31% | 0.05% | 1.65% | 1.66% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | ramp | 16 | 0.13% | 0.25% | 0.30% | 0.05% | 1.75% | 1.78% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | rc | 16 | 0.12% | 0.25% | 0.27% | 0.03% | 1.86% | 1.87% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | tail | 16 | 0.13% | 0.25% | 0.26% | 0.04% | 1.88% | 1.99% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.09% | 0.14% | 0.16% | 0.10% | 1.90% | 1.91% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.08% | 0.14% | 0.15% | 0.11% | 1.94% | 2.04% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | rc | 16 | 0.08% | 0.12% | 0.13% | 0.09% | 2.07% | 2.21% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | tail | 16 | 0.08% | 0.13% | 0.13% | 0.09% | 2.04% | 2.14% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | plateau | 16 | 0.93% | 1.78% | 1.86% | 0.03% | 0.47% | 0.57% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | ramp | 16 | 1.01% | 1.55% | 1.79% | 0.08% | 0.35% | 0.45% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | rc | 16 | 1.01% | 1.45% | 1.49% | 0.04% | 0.30% | 0.52% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | tail | 16 | 1.03% | 1.70% | 1.80% | 0.06% | 0.58% | 0.63% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau | 16 | 0.52% | 0.87% | 0.93% | 0.77% | 2.60% | 2.82% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | ramp | 16 | 0.48% | 0.81% | 0.85% | 0.71% | 2.02% | 2.80% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | rc | 16 | 0.51% | 0.68% | 0.70% | 0.64% | 1.74% | 2.02% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | tail | 16 | 0.54% | 0.75% | 0.92% | 0.56% | 1.52% | 2.02% |
| sg13g2_dllrq_1 D:Q:rise | plateau | 16 | 0.96% | 1.95% | 2.05% | 0.04% | 1.51% | 1.51% |
| sg13g2_dllrq_1 D:Q:rise | ramp | 16 | 1.56% | 2.56% | 2.63% | 0.03% | 1.68% | 1.76% |
| sg13g2_dllrq_1 D:Q:rise | rc | 16 | 1.63% | 2.42% | 2.50% | 0.02% | 1.77% | 1.81% |
| sg13g2_dllrq_1 D:Q:rise | tail | 16 | 1.69% | 2.27% | 2.29% | 0.03% | 1.59% | 1.63% |
| sg13g2_dllrq_1 D:Q:fall | plateau | 16 | 0.97% | 1.31% | 1.40% | 0.05% | 0.71% | 0.73% |
| sg13g2_dllrq_1 D:Q:fall | ramp | 16 | 1.19% | 1.77% | 2.01% | 0.05% | 0.77% | 0.89% |
| sg13g2_dllrq_1 D:Q:fall | rc | 16 | 1.08% | 1.47% | 1.47% | 0.04% | 1.02% | 1.06% |
| sg13g2_dllrq_1 D:Q:fall | tail | 16 | 0.98% | 1.32% | 1.37% | 0.04% | 0.85% | 0.88% |
| sg13g2_dllrq_1 GATE_N:Q:rise | plateau | 16 | 0.17% | 0.46% | 0.48% | 0.06% | 1.55% | 1.66% |
| sg13g2_dllrq_1 GATE_N:Q:rise | ramp | 16 | 0.16% | 0.45% | 0.50% | 0.05% | 1.65% | 1.67% |
| sg13g2_dllrq_1 GATE_N:Q:rise | rc | 16 | 0.15% | 0.30% | 0.37% | 0.05% | 1.58% | 1.70% |
| sg13g2_dllrq_1 GATE_N:Q:rise | tail | 16 | 0.18% | 0.28% | 0.29% | 0.04% | 1.60% | 1.62% |
| sg13g2_dllrq_1 GATE_N:Q:fall | plateau | 16 | 0.06% | 0.29% | 0.34% | 0.05% | 0.16% | 0.21% |
| sg13g2_dllrq_1 GATE_N:Q:fall | ramp | 16 | 0.10% | 0.22% | 0.22% | 0.05% | 0.28% | 0.44% |
| sg13g2_dllrq_1 GATE_N:Q:fall | rc | 16 | 0.09% | 0.21% | 0.21% | 0.06% | 0.43% | 0.49% |
| sg13g2_dllrq_1 GATE_N:Q:fall | tail | 16 | 0.14% | 0.27% | 0.31% | 0.04% | 0.42% | 0.49% |
| sg13g2_dllrq_1 RESET_B:Q:fall | plateau | 16 | 0.42% | 0.82% | 0.89% | 0.56% | 3.04% | 3.85% |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp | 16 | 0.38% | 0.61% | 0.74% | 0.45% | 2.45% | 4.07% |
| sg13g2_dllrq_1 RESET_B:Q:fall | rc | 16 | 0.34% | 0.55% | 0.55% | 0.50% | 2.14% | 3.18% |
| sg13g2_dllrq_1 RESET_B:Q:fall | tail | 16 | 0.34% | 0.58% | 0.68% | 0.53% | 1.89% | 1.94% |
| sg13g2_slgcp_1 CLK:GCLK:rise | plateau | 16 | 0.16% | 0.88% | 0.98% | 0.15% | 0.68% | 0.73% |
| sg13g2_slgcp_1 CLK:GCLK:rise | ramp | 16 | 0.26% | 0.69% | 0.90% | 0.14% | 0.63% | 0.78% |
| sg13g2_slgcp_1 CLK:GCLK:rise | rc | 16 | 0.47% | 0.86% | 0.97% | 0.13% | 0.49% | 0.95% |
| sg13g2_slgcp_1 CLK:GCLK:rise | tail | 16 | 0.57% | 1.11% | 1.36% | 0.10% | 0.59% | 0.98% |
| sg13g2_slgcp_1 CLK:GCLK:fall | plateau | 16 | 0.30% | 0.78% | 0.81% | 0.25% | 2.53% | 2.57% |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp | 16 | 0.36% | 0.72% | 0.73% | 0.26% | 1.44% | 2.48% |
| sg13g2_slgcp_1 CLK:GCLK:fall | rc | 16 | 0.26% | 0.54% | 0.66% | 0.17% | 1.15% | 1.73% |
| sg13g2_slgcp_1 CLK:GCLK:fall | tail | 16 | 0.31% | 0.68% | 0.72% | 0.16% | 0.66% | 0.76% |

Histograms of the signed errors per arc:

![validation_slow_1p35V_sg13g2_dfrbp_1](figures/validation_slow_1p35V_sg13g2_dfrbp_1.png)
![validation_slow_1p35V_sg13g2_dfrbpq_2](figures/validation_slow_1p35V_sg13g2_dfrbpq_2.png)
![validation_slow_1p35V_sg13g2_sdfrbp_2](figures/validation_slow_1p35V_sg13g2_sdfrbp_2.png)
![validation_slow_1p35V_sg13g2_sdfbbp_1](figures/validation_slow_1p35V_sg13g2_sdfbbp_1.png)
![validation_slow_1p35V_sg13g2_dllrq_1](figures/validation_slow_1p35V_sg13g2_dllrq_1.png)
![validation_slow_1p35V_sg13g2_slgcp_1](figures/validation_slow_1p35V_sg13g2_slgcp_1.png)

Generated by `ifstac validate --corner slow_1p35V --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1 --per-family 8 --loads 2`.
