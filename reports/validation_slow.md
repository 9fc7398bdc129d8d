# CSM validation at slow

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (2 ps print step), 1920 cases: 30 arcs of 6 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner slow: mos_ss, 1.08 V, 125 C.

**Result: PASS.** Worst delay error 3.15%, worst slew error 4.66%; median 0.37% / 0.20%. This run: 2441 ngspice runs and 0 decks reused from the cache, 51.9 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control.

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q:rise | plateau | 16 | 0.87% | 1.26% | 1.42% | 0.14% | 1.74% | 1.83% |
| sg13g2_dfrbp_1 CLK:Q:rise | ramp | 16 | 0.81% | 1.35% | 1.42% | 0.14% | 1.73% | 1.76% |
| sg13g2_dfrbp_1 CLK:Q:rise | rc | 16 | 0.91% | 1.36% | 1.40% | 0.12% | 1.76% | 1.77% |
| sg13g2_dfrbp_1 CLK:Q:rise | tail | 16 | 0.93% | 1.41% | 1.46% | 0.13% | 1.81% | 1.88% |
| sg13g2_dfrbp_1 CLK:Q:fall | plateau | 16 | 0.28% | 0.49% | 0.57% | 0.08% | 1.42% | 1.44% |
| sg13g2_dfrbp_1 CLK:Q:fall | ramp | 16 | 0.20% | 0.51% | 0.59% | 0.09% | 1.49% | 1.56% |
| sg13g2_dfrbp_1 CLK:Q:fall | rc | 16 | 0.18% | 0.39% | 0.50% | 0.07% | 1.47% | 1.48% |
| sg13g2_dfrbp_1 CLK:Q:fall | tail | 16 | 0.20% | 0.31% | 0.35% | 0.08% | 1.49% | 1.52% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | plateau | 16 | 0.14% | 0.72% | 0.78% | 0.87% | 1.95% | 1.96% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | ramp | 16 | 0.15% | 0.69% | 0.79% | 0.86% | 1.96% | 1.97% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | rc | 16 | 0.10% | 0.53% | 0.70% | 0.86% | 1.95% | 1.95% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | tail | 16 | 0.09% | 0.54% | 0.57% | 0.86% | 1.94% | 1.98% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | plateau | 16 | 0.35% | 0.61% | 0.73% | 0.93% | 2.09% | 2.16% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | ramp | 16 | 0.36% | 0.55% | 0.60% | 0.87% | 2.12% | 2.14% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc | 16 | 0.43% | 0.66% | 0.67% | 0.77% | 2.19% | 2.39% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | tail | 16 | 0.45% | 0.68% | 0.71% | 0.73% | 2.30% | 2.66% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | plateau | 16 | 1.11% | 1.57% | 1.73% | 0.21% | 1.95% | 1.96% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | ramp | 16 | 1.13% | 1.53% | 1.74% | 0.21% | 1.99% | 2.00% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | rc | 16 | 1.12% | 1.55% | 1.65% | 0.20% | 2.04% | 2.11% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | tail | 16 | 1.19% | 1.62% | 1.67% | 0.21% | 2.07% | 2.09% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.49% | 0.72% | 0.84% | 0.27% | 2.27% | 2.28% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.59% | 0.82% | 0.94% | 0.27% | 2.26% | 2.27% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | rc | 16 | 0.63% | 0.77% | 0.80% | 0.28% | 2.28% | 2.36% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | tail | 16 | 0.65% | 0.90% | 0.92% | 0.27% | 2.32% | 2.37% |
| sg13g2_dfrbpq_2 CLK:Q:rise | plateau | 16 | 0.29% | 0.44% | 0.49% | 0.09% | 1.91% | 1.96% |
| sg13g2_dfrbpq_2 CLK:Q:rise | ramp | 16 | 0.25% | 0.41% | 0.49% | 0.10% | 1.91% | 1.96% |
| sg13g2_dfrbpq_2 CLK:Q:rise | rc | 16 | 0.19% | 0.30% | 0.37% | 0.10% | 1.97% | 1.98% |
| sg13g2_dfrbpq_2 CLK:Q:rise | tail | 16 | 0.15% | 0.34% | 0.36% | 0.09% | 1.98% | 2.04% |
| sg13g2_dfrbpq_2 CLK:Q:fall | plateau | 16 | 0.26% | 0.45% | 0.52% | 0.16% | 1.86% | 1.89% |
| sg13g2_dfrbpq_2 CLK:Q:fall | ramp | 16 | 0.18% | 0.48% | 0.55% | 0.16% | 1.90% | 2.00% |
| sg13g2_dfrbpq_2 CLK:Q:fall | rc | 16 | 0.15% | 0.37% | 0.47% | 0.15% | 1.92% | 1.95% |
| sg13g2_dfrbpq_2 CLK:Q:fall | tail | 16 | 0.18% | 0.28% | 0.33% | 0.15% | 1.98% | 2.00% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | plateau | 16 | 0.57% | 0.75% | 0.76% | 0.15% | 2.33% | 2.37% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | ramp | 16 | 0.67% | 0.83% | 0.88% | 0.15% | 2.32% | 2.36% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | rc | 16 | 0.67% | 0.81% | 0.84% | 0.15% | 2.31% | 2.42% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | tail | 16 | 0.67% | 0.93% | 0.98% | 0.16% | 2.41% | 2.44% |
| sg13g2_sdfrbp_2 CLK:Q:rise | plateau | 16 | 2.15% | 3.00% | 3.15% | 0.56% | 4.55% | 4.56% |
| sg13g2_sdfrbp_2 CLK:Q:rise | ramp | 16 | 2.14% | 2.97% | 3.15% | 0.56% | 4.53% | 4.56% |
| sg13g2_sdfrbp_2 CLK:Q:rise | rc | 16 | 2.12% | 2.83% | 3.02% | 0.56% | 4.55% | 4.55% |
| sg13g2_sdfrbp_2 CLK:Q:rise | tail | 16 | 2.20% | 2.74% | 2.80% | 0.56% | 4.60% | 4.66% |
| sg13g2_sdfrbp_2 CLK:Q:fall | plateau | 16 | 0.79% | 1.20% | 1.33% | 0.19% | 3.76% | 3.77% |
| sg13g2_sdfrbp_2 CLK:Q:fall | ramp | 16 | 0.67% | 1.21% | 1.34% | 0.19% | 3.72% | 3.74% |
| sg13g2_sdfrbp_2 CLK:Q:fall | rc | 16 | 0.65% | 1.04% | 1.21% | 0.20% | 3.78% | 3.79% |
| sg13g2_sdfrbp_2 CLK:Q:fall | tail | 16 | 0.71% | 0.93% | 0.99% | 0.19% | 3.81% | 3.82% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | plateau | 16 | 0.30% | 0.57% | 0.58% | 0.52% | 3.98% | 4.06% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | ramp | 16 | 0.19% | 0.56% | 0.56% | 0.53% | 3.99% | 4.11% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc | 16 | 0.20% | 0.43% | 0.48% | 0.52% | 4.00% | 4.06% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | tail | 16 | 0.23% | 0.46% | 0.49% | 0.52% | 4.07% | 4.08% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau | 16 | 0.38% | 0.74% | 0.80% | 2.02% | 2.91% | 3.09% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | ramp | 16 | 0.31% | 0.56% | 0.65% | 1.77% | 2.99% | 3.08% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | rc | 16 | 0.40% | 0.64% | 0.70% | 1.95% | 3.07% | 3.23% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | tail | 16 | 0.47% | 0.70% | 0.73% | 1.78% | 3.16% | 3.45% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | plateau | 16 | 2.24% | 2.96% | 3.10% | 0.98% | 4.04% | 4.05% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | ramp | 16 | 2.17% | 2.90% | 3.12% | 0.98% | 4.06% | 4.07% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | rc | 16 | 2.15% | 2.73% | 2.97% | 0.98% | 4.08% | 4.11% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | tail | 16 | 2.23% | 2.75% | 2.79% | 0.98% | 4.13% | 4.15% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | plateau | 16 | 0.43% | 0.72% | 0.74% | 0.69% | 4.26% | 4.26% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | ramp | 16 | 0.47% | 0.85% | 0.85% | 0.64% | 4.24% | 4.24% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | rc | 16 | 0.54% | 0.78% | 0.88% | 0.68% | 4.27% | 4.36% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | tail | 16 | 0.59% | 0.81% | 0.82% | 0.66% | 4.30% | 4.38% |
| sg13g2_sdfbbp_1 CLK:Q:rise | plateau | 16 | 0.77% | 1.10% | 1.18% | 0.11% | 2.49% | 2.55% |
| sg13g2_sdfbbp_1 CLK:Q:rise | ramp | 16 | 0.71% | 1.12% | 1.20% | 0.11% | 2.49% | 2.54% |
| sg13g2_sdfbbp_1 CLK:Q:rise | rc | 16 | 0.70% | 1.02% | 1.12% | 0.10% | 2.49% | 2.51% |
| sg13g2_sdfbbp_1 CLK:Q:rise | tail | 16 | 0.77% | 0.98% | 0.99% | 0.10% | 2.50% | 2.51% |
| sg13g2_sdfbbp_1 CLK:Q:fall | plateau | 16 | 0.18% | 0.33% | 0.39% | 0.06% | 1.64% | 1.66% |
| sg13g2_sdfbbp_1 CLK:Q:fall | ramp | 16 | 0.16% | 0.36% | 0.39% | 0.06% | 1.69% | 1.71% |
| sg13g2_sdfbbp_1 CLK:Q:fall | rc | 16 | 0.17% | 0.30% | 0.36% | 0.06% | 1.65% | 1.66% |
| sg13g2_sdfbbp_1 CLK:Q:fall | tail | 16 | 0.21% | 0.28% | 0.28% | 0.05% | 1.69% | 1.70% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | plateau | 16 | 0.15% | 0.33% | 0.34% | 0.26% | 1.30% | 1.32% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | ramp | 16 | 0.10% | 0.35% | 0.35% | 0.26% | 1.33% | 1.34% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | rc | 16 | 0.12% | 0.28% | 0.32% | 0.25% | 1.33% | 1.37% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | tail | 16 | 0.16% | 0.29% | 0.30% | 0.25% | 1.35% | 1.35% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | plateau | 16 | 0.22% | 0.35% | 0.40% | 0.28% | 0.70% | 0.72% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | ramp | 16 | 0.18% | 0.37% | 0.42% | 0.28% | 0.70% | 0.72% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | rc | 16 | 0.18% | 0.33% | 0.38% | 0.28% | 0.69% | 0.72% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | tail | 16 | 0.22% | 0.33% | 0.33% | 0.28% | 0.73% | 0.73% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | plateau | 16 | 0.02% | 0.08% | 0.09% | 0.05% | 1.47% | 1.51% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | ramp | 16 | 0.03% | 0.19% | 0.22% | 0.06% | 1.47% | 1.50% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | rc | 16 | 0.03% | 0.08% | 0.09% | 0.05% | 1.50% | 1.63% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | tail | 16 | 0.03% | 0.12% | 0.13% | 0.05% | 1.63% | 1.77% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.07% | 0.16% | 0.20% | 0.05% | 2.23% | 2.24% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.10% | 0.15% | 0.16% | 0.06% | 2.26% | 2.30% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | rc | 16 | 0.10% | 0.15% | 0.15% | 0.06% | 2.30% | 2.46% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | tail | 16 | 0.10% | 0.15% | 0.19% | 0.03% | 2.37% | 2.55% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | plateau | 16 | 0.42% | 0.87% | 0.89% | 0.04% | 0.36% | 0.40% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | ramp | 16 | 0.68% | 2.15% | 2.48% | 0.05% | 0.47% | 0.80% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | rc | 16 | 0.73% | 1.42% | 1.46% | 0.04% | 0.95% | 1.00% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | tail | 16 | 0.72% | 1.81% | 2.02% | 0.06% | 1.00% | 1.65% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau | 16 | 0.37% | 0.61% | 0.65% | 0.76% | 1.98% | 2.03% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | ramp | 16 | 0.44% | 0.82% | 0.95% | 0.73% | 2.27% | 2.98% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | rc | 16 | 0.39% | 0.55% | 0.63% | 0.44% | 1.67% | 2.57% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | tail | 16 | 0.43% | 0.79% | 0.84% | 0.33% | 2.17% | 2.20% |
| sg13g2_dllrq_1 D:Q:rise | plateau | 16 | 1.29% | 2.77% | 3.13% | 0.06% | 1.04% | 1.05% |
| sg13g2_dllrq_1 D:Q:rise | ramp | 16 | 1.74% | 2.79% | 2.91% | 0.06% | 1.03% | 1.03% |
| sg13g2_dllrq_1 D:Q:rise | rc | 16 | 1.80% | 2.59% | 2.72% | 0.04% | 1.01% | 1.07% |
| sg13g2_dllrq_1 D:Q:rise | tail | 16 | 1.86% | 2.65% | 2.69% | 0.04% | 1.08% | 1.10% |
| sg13g2_dllrq_1 D:Q:fall | plateau | 16 | 1.24% | 1.76% | 1.83% | 0.06% | 0.89% | 0.93% |
| sg13g2_dllrq_1 D:Q:fall | ramp | 16 | 1.45% | 1.94% | 2.22% | 0.06% | 0.90% | 0.92% |
| sg13g2_dllrq_1 D:Q:fall | rc | 16 | 1.31% | 1.72% | 1.73% | 0.05% | 0.86% | 0.93% |
| sg13g2_dllrq_1 D:Q:fall | tail | 16 | 1.27% | 1.66% | 1.69% | 0.05% | 0.91% | 0.95% |
| sg13g2_dllrq_1 GATE_N:Q:rise | plateau | 16 | 0.19% | 0.44% | 0.44% | 0.10% | 0.68% | 0.69% |
| sg13g2_dllrq_1 GATE_N:Q:rise | ramp | 16 | 0.13% | 0.45% | 0.46% | 0.10% | 0.68% | 0.71% |
| sg13g2_dllrq_1 GATE_N:Q:rise | rc | 16 | 0.13% | 0.33% | 0.37% | 0.08% | 0.70% | 0.71% |
| sg13g2_dllrq_1 GATE_N:Q:rise | tail | 16 | 0.18% | 0.25% | 0.28% | 0.08% | 0.69% | 0.70% |
| sg13g2_dllrq_1 GATE_N:Q:fall | plateau | 16 | 0.11% | 0.25% | 0.33% | 0.10% | 0.15% | 0.16% |
| sg13g2_dllrq_1 GATE_N:Q:fall | ramp | 16 | 0.09% | 0.29% | 0.35% | 0.10% | 0.16% | 0.19% |
| sg13g2_dllrq_1 GATE_N:Q:fall | rc | 16 | 0.11% | 0.27% | 0.33% | 0.10% | 0.22% | 0.23% |
| sg13g2_dllrq_1 GATE_N:Q:fall | tail | 16 | 0.16% | 0.29% | 0.30% | 0.10% | 0.24% | 0.24% |
| sg13g2_dllrq_1 RESET_B:Q:fall | plateau | 16 | 0.34% | 0.53% | 0.54% | 0.33% | 1.53% | 1.78% |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp | 16 | 0.28% | 0.45% | 0.48% | 0.32% | 1.61% | 1.69% |
| sg13g2_dllrq_1 RESET_B:Q:fall | rc | 16 | 0.26% | 0.35% | 0.36% | 0.29% | 1.43% | 1.46% |
| sg13g2_dllrq_1 RESET_B:Q:fall | tail | 16 | 0.25% | 0.48% | 0.48% | 0.31% | 0.81% | 0.83% |
| sg13g2_slgcp_1 CLK:GCLK:rise | plateau | 16 | 0.15% | 0.72% | 0.82% | 0.09% | 0.24% | 0.25% |
| sg13g2_slgcp_1 CLK:GCLK:rise | ramp | 16 | 0.30% | 0.76% | 0.84% | 0.15% | 0.38% | 0.44% |
| sg13g2_slgcp_1 CLK:GCLK:rise | rc | 16 | 0.55% | 0.84% | 0.97% | 0.12% | 0.44% | 0.55% |
| sg13g2_slgcp_1 CLK:GCLK:rise | tail | 16 | 0.65% | 1.26% | 1.36% | 0.11% | 0.54% | 0.58% |
| sg13g2_slgcp_1 CLK:GCLK:fall | plateau | 16 | 0.20% | 0.51% | 0.59% | 0.13% | 1.15% | 1.16% |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp | 16 | 0.22% | 0.46% | 0.59% | 0.15% | 0.81% | 1.18% |
| sg13g2_slgcp_1 CLK:GCLK:fall | rc | 16 | 0.21% | 0.43% | 0.45% | 0.13% | 0.59% | 0.99% |
| sg13g2_slgcp_1 CLK:GCLK:fall | tail | 16 | 0.23% | 0.59% | 0.60% | 0.09% | 0.65% | 0.71% |

Histograms of the signed errors per arc:

![validation_slow_sg13g2_dfrbp_1](figures/validation_slow_sg13g2_dfrbp_1.png)
![validation_slow_sg13g2_dfrbpq_2](figures/validation_slow_sg13g2_dfrbpq_2.png)
![validation_slow_sg13g2_sdfrbp_2](figures/validation_slow_sg13g2_sdfrbp_2.png)
![validation_slow_sg13g2_sdfbbp_1](figures/validation_slow_sg13g2_sdfbbp_1.png)
![validation_slow_sg13g2_dllrq_1](figures/validation_slow_sg13g2_dllrq_1.png)
![validation_slow_sg13g2_slgcp_1](figures/validation_slow_sg13g2_slgcp_1.png)

Generated by `ifstac validate --corner slow --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1 --per-family 8 --loads 2`.
