# CSM validation at typ

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (2 ps print step), 1920 cases: 30 arcs of 6 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner typ: mos_tt, 1.2 V, 25 C.

**Result: PASS.** Worst delay error 3.84%, worst slew error 4.17%; median 0.43% / 0.18%. This run: 0 ngspice runs and 1920 decks reused from the cache, 1.2 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control.

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q:rise | plateau | 16 | 0.84% | 1.33% | 1.55% | 0.11% | 2.21% | 2.26% |
| sg13g2_dfrbp_1 CLK:Q:rise | ramp | 16 | 0.81% | 1.40% | 1.55% | 0.10% | 2.16% | 2.16% |
| sg13g2_dfrbp_1 CLK:Q:rise | rc | 16 | 0.89% | 1.41% | 1.51% | 0.11% | 2.44% | 2.45% |
| sg13g2_dfrbp_1 CLK:Q:rise | tail | 16 | 0.92% | 1.49% | 1.54% | 0.11% | 2.33% | 2.40% |
| sg13g2_dfrbp_1 CLK:Q:fall | plateau | 16 | 0.33% | 0.63% | 0.70% | 0.06% | 1.15% | 1.16% |
| sg13g2_dfrbp_1 CLK:Q:fall | ramp | 16 | 0.20% | 0.64% | 0.73% | 0.06% | 1.20% | 1.44% |
| sg13g2_dfrbp_1 CLK:Q:fall | rc | 16 | 0.19% | 0.47% | 0.58% | 0.07% | 1.38% | 1.47% |
| sg13g2_dfrbp_1 CLK:Q:fall | tail | 16 | 0.24% | 0.36% | 0.36% | 0.06% | 1.19% | 1.33% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | plateau | 16 | 0.32% | 0.84% | 0.89% | 0.65% | 1.98% | 2.14% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | ramp | 16 | 0.16% | 0.78% | 0.92% | 0.65% | 2.01% | 2.10% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | rc | 16 | 0.12% | 0.57% | 0.77% | 0.66% | 2.09% | 2.13% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | tail | 16 | 0.15% | 0.58% | 0.68% | 0.65% | 2.12% | 2.22% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | plateau | 16 | 0.41% | 0.59% | 0.70% | 0.46% | 1.69% | 1.73% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | ramp | 16 | 0.39% | 0.49% | 0.50% | 0.39% | 1.57% | 1.67% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc | 16 | 0.45% | 0.55% | 0.57% | 0.38% | 1.52% | 1.67% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | tail | 16 | 0.48% | 0.60% | 0.60% | 0.45% | 1.61% | 1.67% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | plateau | 16 | 1.17% | 1.70% | 1.84% | 0.19% | 1.31% | 1.33% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | ramp | 16 | 1.17% | 1.61% | 1.80% | 0.19% | 1.25% | 1.28% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | rc | 16 | 1.18% | 1.58% | 1.67% | 0.20% | 1.34% | 1.41% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | tail | 16 | 1.15% | 1.62% | 1.67% | 0.19% | 1.25% | 1.31% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.64% | 0.84% | 0.88% | 0.18% | 1.95% | 1.95% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.70% | 0.85% | 0.90% | 0.21% | 1.95% | 2.07% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | rc | 16 | 0.73% | 0.93% | 0.93% | 0.23% | 1.98% | 2.04% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | tail | 16 | 0.71% | 0.91% | 0.95% | 0.23% | 2.00% | 2.01% |
| sg13g2_dfrbpq_2 CLK:Q:rise | plateau | 16 | 0.25% | 0.46% | 0.50% | 0.06% | 2.02% | 2.29% |
| sg13g2_dfrbpq_2 CLK:Q:rise | ramp | 16 | 0.28% | 0.35% | 0.44% | 0.06% | 2.33% | 2.35% |
| sg13g2_dfrbpq_2 CLK:Q:rise | rc | 16 | 0.21% | 0.30% | 0.32% | 0.06% | 2.39% | 2.43% |
| sg13g2_dfrbpq_2 CLK:Q:rise | tail | 16 | 0.16% | 0.37% | 0.39% | 0.06% | 2.39% | 2.46% |
| sg13g2_dfrbpq_2 CLK:Q:fall | plateau | 16 | 0.42% | 0.72% | 0.79% | 0.11% | 1.64% | 1.64% |
| sg13g2_dfrbpq_2 CLK:Q:fall | ramp | 16 | 0.27% | 0.74% | 0.84% | 0.11% | 1.59% | 1.62% |
| sg13g2_dfrbpq_2 CLK:Q:fall | rc | 16 | 0.25% | 0.58% | 0.68% | 0.10% | 1.90% | 1.96% |
| sg13g2_dfrbpq_2 CLK:Q:fall | tail | 16 | 0.34% | 0.46% | 0.48% | 0.10% | 1.72% | 1.78% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | plateau | 16 | 0.77% | 0.93% | 0.95% | 0.09% | 2.05% | 2.11% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | ramp | 16 | 0.74% | 0.90% | 0.94% | 0.10% | 2.11% | 2.14% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | rc | 16 | 0.78% | 0.92% | 0.97% | 0.10% | 2.04% | 2.21% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | tail | 16 | 0.76% | 0.96% | 0.98% | 0.10% | 2.08% | 2.22% |
| sg13g2_sdfrbp_2 CLK:Q:rise | plateau | 16 | 2.47% | 3.65% | 3.84% | 0.63% | 3.86% | 3.94% |
| sg13g2_sdfrbp_2 CLK:Q:rise | ramp | 16 | 2.39% | 3.58% | 3.84% | 0.64% | 4.10% | 4.17% |
| sg13g2_sdfrbp_2 CLK:Q:rise | rc | 16 | 2.38% | 3.35% | 3.64% | 0.65% | 3.91% | 3.96% |
| sg13g2_sdfrbp_2 CLK:Q:rise | tail | 16 | 2.61% | 3.24% | 3.26% | 0.65% | 3.94% | 4.08% |
| sg13g2_sdfrbp_2 CLK:Q:fall | plateau | 16 | 0.91% | 1.46% | 1.59% | 0.21% | 3.50% | 3.55% |
| sg13g2_sdfrbp_2 CLK:Q:fall | ramp | 16 | 0.74% | 1.45% | 1.62% | 0.22% | 3.50% | 3.51% |
| sg13g2_sdfrbp_2 CLK:Q:fall | rc | 16 | 0.74% | 1.20% | 1.41% | 0.23% | 3.51% | 3.70% |
| sg13g2_sdfrbp_2 CLK:Q:fall | tail | 16 | 0.86% | 1.09% | 1.11% | 0.21% | 3.51% | 3.57% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | plateau | 16 | 0.37% | 0.65% | 0.66% | 0.69% | 3.86% | 3.94% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | ramp | 16 | 0.18% | 0.67% | 0.68% | 0.71% | 3.80% | 3.89% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc | 16 | 0.20% | 0.48% | 0.53% | 0.71% | 4.00% | 4.02% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | tail | 16 | 0.25% | 0.52% | 0.55% | 0.71% | 3.85% | 3.88% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau | 16 | 0.26% | 0.66% | 0.68% | 1.55% | 2.31% | 2.33% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | ramp | 16 | 0.26% | 0.61% | 0.62% | 1.51% | 2.22% | 2.30% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | rc | 16 | 0.34% | 0.63% | 0.64% | 1.52% | 2.26% | 2.28% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | tail | 16 | 0.42% | 0.65% | 0.66% | 1.62% | 2.24% | 2.45% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | plateau | 16 | 2.08% | 2.92% | 3.08% | 1.27% | 2.87% | 2.94% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | ramp | 16 | 2.03% | 2.82% | 3.06% | 1.27% | 2.94% | 2.98% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | rc | 16 | 2.02% | 2.61% | 2.86% | 1.26% | 2.94% | 2.96% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | tail | 16 | 2.08% | 2.65% | 2.71% | 1.26% | 3.00% | 3.00% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | plateau | 16 | 0.63% | 0.78% | 0.88% | 0.70% | 3.85% | 3.85% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | ramp | 16 | 0.60% | 0.78% | 0.83% | 0.68% | 3.88% | 3.92% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | rc | 16 | 0.70% | 0.86% | 0.88% | 0.69% | 3.89% | 3.97% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | tail | 16 | 0.70% | 0.82% | 0.84% | 0.68% | 3.93% | 3.95% |
| sg13g2_sdfbbp_1 CLK:Q:rise | plateau | 16 | 1.06% | 1.59% | 1.73% | 0.13% | 3.27% | 3.30% |
| sg13g2_sdfbbp_1 CLK:Q:rise | ramp | 16 | 0.99% | 1.59% | 1.76% | 0.13% | 3.28% | 3.29% |
| sg13g2_sdfbbp_1 CLK:Q:rise | rc | 16 | 0.98% | 1.43% | 1.62% | 0.13% | 3.36% | 3.40% |
| sg13g2_sdfbbp_1 CLK:Q:rise | tail | 16 | 1.11% | 1.44% | 1.48% | 0.13% | 3.42% | 3.43% |
| sg13g2_sdfbbp_1 CLK:Q:fall | plateau | 16 | 0.25% | 0.39% | 0.43% | 0.04% | 1.79% | 1.85% |
| sg13g2_sdfbbp_1 CLK:Q:fall | ramp | 16 | 0.16% | 0.39% | 0.44% | 0.03% | 1.68% | 1.85% |
| sg13g2_sdfbbp_1 CLK:Q:fall | rc | 16 | 0.18% | 0.31% | 0.37% | 0.04% | 1.77% | 1.79% |
| sg13g2_sdfbbp_1 CLK:Q:fall | tail | 16 | 0.23% | 0.31% | 0.31% | 0.04% | 1.94% | 2.05% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | plateau | 16 | 0.22% | 0.35% | 0.36% | 0.15% | 1.81% | 1.82% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | ramp | 16 | 0.12% | 0.36% | 0.37% | 0.15% | 1.81% | 1.83% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | rc | 16 | 0.15% | 0.26% | 0.30% | 0.15% | 1.86% | 1.87% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | tail | 16 | 0.20% | 0.31% | 0.31% | 0.15% | 1.85% | 1.86% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | plateau | 16 | 0.30% | 0.45% | 0.49% | 0.20% | 0.31% | 0.33% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | ramp | 16 | 0.20% | 0.47% | 0.53% | 0.20% | 0.32% | 0.34% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | rc | 16 | 0.22% | 0.39% | 0.46% | 0.20% | 0.27% | 0.30% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | tail | 16 | 0.29% | 0.45% | 0.45% | 0.20% | 0.29% | 0.30% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | plateau | 16 | 0.03% | 0.22% | 0.24% | 0.04% | 1.13% | 1.25% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | ramp | 16 | 0.06% | 0.22% | 0.24% | 0.04% | 1.13% | 1.24% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | rc | 16 | 0.07% | 0.11% | 0.12% | 0.03% | 1.33% | 1.59% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | tail | 16 | 0.07% | 0.13% | 0.14% | 0.04% | 1.50% | 1.85% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.10% | 0.18% | 0.22% | 0.13% | 2.43% | 2.52% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.10% | 0.15% | 0.16% | 0.17% | 2.51% | 2.61% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | rc | 16 | 0.11% | 0.16% | 0.16% | 0.08% | 2.60% | 2.73% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | tail | 16 | 0.10% | 0.15% | 0.16% | 0.06% | 2.60% | 2.83% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | plateau | 16 | 0.74% | 1.71% | 1.89% | 0.07% | 0.49% | 0.55% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | ramp | 16 | 1.09% | 1.83% | 1.86% | 0.10% | 0.93% | 1.12% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | rc | 16 | 1.07% | 1.55% | 1.71% | 0.08% | 0.85% | 0.98% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | tail | 16 | 1.04% | 1.76% | 1.90% | 0.09% | 0.66% | 0.71% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau | 16 | 0.45% | 0.85% | 1.04% | 0.70% | 2.89% | 2.98% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | ramp | 16 | 0.49% | 0.87% | 1.12% | 0.71% | 2.06% | 2.81% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | rc | 16 | 0.43% | 0.77% | 0.90% | 0.51% | 1.70% | 1.80% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | tail | 16 | 0.45% | 0.71% | 0.76% | 0.52% | 1.24% | 1.26% |
| sg13g2_dllrq_1 D:Q:rise | plateau | 16 | 1.25% | 2.35% | 2.66% | 0.03% | 1.41% | 1.43% |
| sg13g2_dllrq_1 D:Q:rise | ramp | 16 | 1.77% | 3.01% | 3.23% | 0.03% | 1.40% | 1.48% |
| sg13g2_dllrq_1 D:Q:rise | rc | 16 | 1.85% | 2.66% | 2.79% | 0.03% | 1.55% | 1.58% |
| sg13g2_dllrq_1 D:Q:rise | tail | 16 | 1.93% | 2.59% | 2.69% | 0.03% | 1.42% | 1.52% |
| sg13g2_dllrq_1 D:Q:fall | plateau | 16 | 1.18% | 1.48% | 1.57% | 0.03% | 0.69% | 0.84% |
| sg13g2_dllrq_1 D:Q:fall | ramp | 16 | 1.40% | 2.32% | 2.68% | 0.03% | 0.56% | 0.62% |
| sg13g2_dllrq_1 D:Q:fall | rc | 16 | 1.28% | 1.62% | 1.67% | 0.03% | 0.78% | 0.85% |
| sg13g2_dllrq_1 D:Q:fall | tail | 16 | 1.17% | 1.51% | 1.58% | 0.03% | 0.71% | 0.77% |
| sg13g2_dllrq_1 GATE_N:Q:rise | plateau | 16 | 0.22% | 0.51% | 0.51% | 0.09% | 1.21% | 1.27% |
| sg13g2_dllrq_1 GATE_N:Q:rise | ramp | 16 | 0.19% | 0.49% | 0.53% | 0.08% | 1.24% | 1.25% |
| sg13g2_dllrq_1 GATE_N:Q:rise | rc | 16 | 0.18% | 0.34% | 0.39% | 0.09% | 1.19% | 1.27% |
| sg13g2_dllrq_1 GATE_N:Q:rise | tail | 16 | 0.22% | 0.31% | 0.34% | 0.08% | 1.22% | 1.23% |
| sg13g2_dllrq_1 GATE_N:Q:fall | plateau | 16 | 0.10% | 0.29% | 0.33% | 0.03% | 0.10% | 0.16% |
| sg13g2_dllrq_1 GATE_N:Q:fall | ramp | 16 | 0.11% | 0.18% | 0.23% | 0.03% | 0.13% | 0.23% |
| sg13g2_dllrq_1 GATE_N:Q:fall | rc | 16 | 0.10% | 0.17% | 0.21% | 0.03% | 0.17% | 0.25% |
| sg13g2_dllrq_1 GATE_N:Q:fall | tail | 16 | 0.13% | 0.22% | 0.24% | 0.03% | 0.26% | 0.27% |
| sg13g2_dllrq_1 RESET_B:Q:fall | plateau | 16 | 0.30% | 0.63% | 0.66% | 0.60% | 2.79% | 3.47% |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp | 16 | 0.22% | 0.47% | 0.55% | 0.44% | 1.91% | 3.48% |
| sg13g2_dllrq_1 RESET_B:Q:fall | rc | 16 | 0.25% | 0.41% | 0.43% | 0.49% | 1.41% | 2.62% |
| sg13g2_dllrq_1 RESET_B:Q:fall | tail | 16 | 0.22% | 0.41% | 0.48% | 0.47% | 1.10% | 1.37% |
| sg13g2_slgcp_1 CLK:GCLK:rise | plateau | 16 | 0.27% | 1.17% | 1.27% | 0.15% | 0.58% | 0.63% |
| sg13g2_slgcp_1 CLK:GCLK:rise | ramp | 16 | 0.31% | 0.83% | 0.99% | 0.18% | 0.53% | 0.61% |
| sg13g2_slgcp_1 CLK:GCLK:rise | rc | 16 | 0.57% | 0.91% | 1.06% | 0.14% | 0.47% | 0.81% |
| sg13g2_slgcp_1 CLK:GCLK:rise | tail | 16 | 0.69% | 1.33% | 1.58% | 0.11% | 0.58% | 1.00% |
| sg13g2_slgcp_1 CLK:GCLK:fall | plateau | 16 | 0.12% | 0.61% | 0.61% | 0.24% | 2.22% | 2.39% |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp | 16 | 0.28% | 0.52% | 0.54% | 0.23% | 1.32% | 2.34% |
| sg13g2_slgcp_1 CLK:GCLK:fall | rc | 16 | 0.20% | 0.48% | 0.50% | 0.15% | 1.07% | 1.73% |
| sg13g2_slgcp_1 CLK:GCLK:fall | tail | 16 | 0.13% | 0.55% | 0.57% | 0.16% | 0.67% | 0.69% |

Histograms of the signed errors per arc:

![validation_typ_sg13g2_dfrbp_1](figures/validation_typ_sg13g2_dfrbp_1.png)
![validation_typ_sg13g2_dfrbpq_2](figures/validation_typ_sg13g2_dfrbpq_2.png)
![validation_typ_sg13g2_sdfrbp_2](figures/validation_typ_sg13g2_sdfrbp_2.png)
![validation_typ_sg13g2_sdfbbp_1](figures/validation_typ_sg13g2_sdfbbp_1.png)
![validation_typ_sg13g2_dllrq_1](figures/validation_typ_sg13g2_dllrq_1.png)
![validation_typ_sg13g2_slgcp_1](figures/validation_typ_sg13g2_slgcp_1.png)

Generated by `ifstac validate --corner typ`.
