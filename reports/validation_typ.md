# CSM validation at typ

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (2 ps print step), 1920 cases: 30 arcs of 6 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner typ: mos_tt, 1.2 V, 25 C.

**Result: FAIL.** Worst delay error 48.82%, worst slew error 121.65%; median 0.66% / 0.26%. 1901 ngspice runs, 8.6 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control.

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q:rise | plateau | 16 | 0.86% | 1.34% | 1.54% | 0.10% | 1.90% | 1.96% |
| sg13g2_dfrbp_1 CLK:Q:rise | ramp | 16 | 0.84% | 1.39% | 1.54% | 0.10% | 1.85% | 1.86% |
| sg13g2_dfrbp_1 CLK:Q:rise | rc | 16 | 0.92% | 1.41% | 1.50% | 0.10% | 2.13% | 2.16% |
| sg13g2_dfrbp_1 CLK:Q:rise | tail | 16 | 0.95% | 1.48% | 1.53% | 0.10% | 2.04% | 2.09% |
| sg13g2_dfrbp_1 CLK:Q:fall | plateau | 16 | 0.34% | 0.62% | 0.68% | 0.06% | 1.26% | 1.28% |
| sg13g2_dfrbp_1 CLK:Q:fall | ramp | 16 | 0.20% | 0.63% | 0.71% | 0.07% | 1.25% | 1.50% |
| sg13g2_dfrbp_1 CLK:Q:fall | rc | 16 | 0.19% | 0.46% | 0.56% | 0.07% | 1.42% | 1.60% |
| sg13g2_dfrbp_1 CLK:Q:fall | tail | 16 | 0.24% | 0.35% | 0.36% | 0.06% | 1.23% | 1.35% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | plateau | 16 | 0.31% | 0.83% | 0.86% | 0.68% | 2.52% | 2.67% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | ramp | 16 | 0.15% | 0.76% | 0.89% | 0.67% | 2.59% | 2.67% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | rc | 16 | 0.12% | 0.55% | 0.74% | 0.68% | 2.65% | 2.67% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | tail | 16 | 0.14% | 0.56% | 0.67% | 0.68% | 2.69% | 2.70% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | plateau | 16 | 0.36% | 0.56% | 0.66% | 0.52% | 1.61% | 1.65% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | ramp | 16 | 0.32% | 0.46% | 0.47% | 0.45% | 1.56% | 1.59% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc | 16 | 0.43% | 0.51% | 0.53% | 0.44% | 1.62% | 1.70% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | tail | 16 | 0.45% | 0.55% | 0.55% | 0.46% | 1.61% | 1.90% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | plateau | 16 | 1.18% | 1.71% | 1.83% | 0.20% | 1.43% | 1.45% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | ramp | 16 | 1.18% | 1.61% | 1.80% | 0.19% | 1.34% | 1.39% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | rc | 16 | 1.19% | 1.57% | 1.66% | 0.20% | 1.44% | 1.48% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | tail | 16 | 1.16% | 1.62% | 1.66% | 0.20% | 1.40% | 1.43% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.62% | 0.81% | 0.84% | 0.17% | 2.24% | 2.29% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.71% | 0.84% | 0.89% | 0.23% | 2.29% | 2.41% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | rc | 16 | 0.71% | 0.91% | 0.92% | 0.25% | 2.32% | 2.41% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | tail | 16 | 0.69% | 0.92% | 0.94% | 0.21% | 2.35% | 2.36% |
| sg13g2_dfrbpq_2 CLK:Q:rise | plateau | 16 | 0.26% | 0.50% | 0.50% | 0.07% | 2.71% | 2.97% |
| sg13g2_dfrbpq_2 CLK:Q:rise | ramp | 16 | 0.27% | 0.39% | 0.51% | 0.09% | 3.00% | 3.04% |
| sg13g2_dfrbpq_2 CLK:Q:rise | rc | 16 | 0.20% | 0.31% | 0.35% | 0.09% | 3.03% | 3.05% |
| sg13g2_dfrbpq_2 CLK:Q:rise | tail | 16 | 0.14% | 0.37% | 0.39% | 0.08% | 3.06% | 3.17% |
| sg13g2_dfrbpq_2 CLK:Q:fall | plateau | 16 | 0.41% | 0.71% | 0.78% | 0.15% | 2.07% | 2.09% |
| sg13g2_dfrbpq_2 CLK:Q:fall | ramp | 16 | 0.27% | 0.72% | 0.82% | 0.17% | 2.06% | 2.07% |
| sg13g2_dfrbpq_2 CLK:Q:fall | rc | 16 | 0.25% | 0.56% | 0.66% | 0.16% | 2.38% | 2.43% |
| sg13g2_dfrbpq_2 CLK:Q:fall | tail | 16 | 0.33% | 0.45% | 0.47% | 0.16% | 2.19% | 2.28% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | plateau | 16 | 0.75% | 0.92% | 0.94% | 0.16% | 2.47% | 2.57% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | ramp | 16 | 0.73% | 0.89% | 0.94% | 0.16% | 2.53% | 2.62% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | rc | 16 | 0.78% | 0.91% | 0.97% | 0.17% | 2.50% | 2.68% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | tail | 16 | 0.75% | 0.95% | 0.97% | 0.17% | 2.58% | 2.72% |
| sg13g2_sdfrbp_2 CLK:Q:rise | plateau | 16 | 2.47% | 3.63% | 3.82% | 0.79% | 4.79% | 4.89% |
| sg13g2_sdfrbp_2 CLK:Q:rise | ramp | 16 | 2.40% | 3.57% | 3.82% | 0.79% | 5.03% | 5.06% |
| sg13g2_sdfrbp_2 CLK:Q:rise | rc | 16 | 2.37% | 3.33% | 3.62% | 0.80% | 4.87% | 4.93% |
| sg13g2_sdfrbp_2 CLK:Q:rise | tail | 16 | 2.61% | 3.23% | 3.24% | 0.80% | 4.87% | 4.99% |
| sg13g2_sdfrbp_2 CLK:Q:fall | plateau | 16 | 0.91% | 1.45% | 1.58% | 0.30% | 4.06% | 4.18% |
| sg13g2_sdfrbp_2 CLK:Q:fall | ramp | 16 | 0.74% | 1.44% | 1.61% | 0.32% | 4.02% | 4.04% |
| sg13g2_sdfrbp_2 CLK:Q:fall | rc | 16 | 0.74% | 1.19% | 1.41% | 0.32% | 4.04% | 4.23% |
| sg13g2_sdfrbp_2 CLK:Q:fall | tail | 16 | 0.85% | 1.09% | 1.11% | 0.32% | 4.03% | 4.10% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | plateau | 16 | 0.34% | 0.63% | 0.64% | 0.71% | 5.18% | 5.25% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | ramp | 16 | 0.19% | 0.61% | 0.61% | 0.75% | 5.11% | 5.26% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc | 16 | 0.19% | 0.43% | 0.48% | 0.74% | 5.33% | 5.38% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | tail | 16 | 0.24% | 0.53% | 0.58% | 0.74% | 5.20% | 5.29% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau | 16 | 0.24% | 0.68% | 0.69% | 1.46% | 2.50% | 2.67% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | ramp | 16 | 0.27% | 0.63% | 0.64% | 1.46% | 2.76% | 2.95% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | rc | 16 | 0.33% | 0.65% | 0.66% | 1.65% | 2.84% | 3.14% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | tail | 16 | 0.41% | 0.67% | 0.67% | 1.63% | 2.96% | 3.27% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | plateau | 16 | 2.08% | 2.92% | 3.10% | 1.45% | 3.43% | 3.51% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | ramp | 16 | 2.01% | 2.82% | 3.08% | 1.46% | 3.53% | 3.58% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | rc | 16 | 2.00% | 2.62% | 2.88% | 1.46% | 3.48% | 3.54% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | tail | 16 | 2.07% | 2.66% | 2.72% | 1.45% | 3.62% | 3.64% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | plateau | 16 | 0.63% | 0.80% | 0.89% | 0.67% | 4.71% | 4.75% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | ramp | 16 | 0.62% | 0.78% | 0.83% | 0.66% | 4.77% | 4.82% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | rc | 16 | 0.70% | 0.86% | 0.88% | 0.67% | 4.79% | 4.87% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | tail | 16 | 0.71% | 0.84% | 0.85% | 0.66% | 4.82% | 4.84% |
| sg13g2_sdfbbp_1 CLK:Q:rise | plateau | 16 | 1.07% | 1.58% | 1.70% | 0.14% | 3.09% | 3.13% |
| sg13g2_sdfbbp_1 CLK:Q:rise | ramp | 16 | 0.99% | 1.58% | 1.73% | 0.13% | 3.12% | 3.12% |
| sg13g2_sdfbbp_1 CLK:Q:rise | rc | 16 | 0.98% | 1.42% | 1.60% | 0.14% | 3.20% | 3.23% |
| sg13g2_sdfbbp_1 CLK:Q:rise | tail | 16 | 1.11% | 1.43% | 1.45% | 0.13% | 3.22% | 3.24% |
| sg13g2_sdfbbp_1 CLK:Q:fall | plateau | 16 | 0.25% | 0.38% | 0.42% | 0.04% | 1.92% | 1.99% |
| sg13g2_sdfbbp_1 CLK:Q:fall | ramp | 16 | 0.16% | 0.39% | 0.43% | 0.04% | 1.81% | 1.91% |
| sg13g2_sdfbbp_1 CLK:Q:fall | rc | 16 | 0.18% | 0.30% | 0.35% | 0.04% | 1.88% | 1.97% |
| sg13g2_sdfbbp_1 CLK:Q:fall | tail | 16 | 0.23% | 0.30% | 0.31% | 0.04% | 2.05% | 2.11% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | plateau | 16 | 0.21% | 0.33% | 0.34% | 0.15% | 2.27% | 2.28% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | ramp | 16 | 0.12% | 0.31% | 0.33% | 0.15% | 2.28% | 2.30% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | rc | 16 | 0.15% | 0.23% | 0.27% | 0.15% | 2.34% | 2.41% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | tail | 16 | 0.18% | 0.27% | 0.29% | 0.15% | 2.32% | 2.34% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | plateau | 16 | 0.28% | 0.47% | 0.56% | 0.16% | 0.24% | 0.25% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | ramp | 16 | 0.19% | 0.49% | 0.60% | 0.16% | 0.26% | 0.26% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | rc | 16 | 0.21% | 0.41% | 0.52% | 0.16% | 0.24% | 0.25% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | tail | 16 | 0.28% | 0.47% | 0.50% | 0.16% | 0.22% | 0.23% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | plateau | 16 | 0.95% | 1.48% | 1.51% | 0.13% | 2.82% | 3.04% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | ramp | 16 | 0.89% | 1.46% | 1.53% | 0.11% | 2.79% | 2.89% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | rc | 16 | 0.59% | 1.23% | 1.33% | 0.12% | 2.93% | 2.95% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | tail | 16 | 0.55% | 0.93% | 0.96% | 0.12% | 2.98% | 3.00% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.73% | 1.58% | 1.62% | 1.07% | 7.54% | 7.61% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.74% | 1.64% | 1.65% | 1.04% | 6.99% | 7.56% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | rc | 16 | 0.56% | 1.34% | 1.40% | 1.04% | 6.65% | 7.64% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | tail | 16 | 0.39% | 0.98% | 0.98% | 1.06% | 6.21% | 7.05% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | plateau | 16 | 3.94% | 8.07% | 8.53% | 0.23% | 11.17% | 11.31% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | ramp | 16 | 3.82% | 8.03% | 8.74% | 0.17% | 9.82% | 11.09% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | rc | 16 | 2.77% | 6.37% | 7.37% | 0.22% | 9.17% | 11.24% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | tail | 16 | 2.54% | 4.87% | 4.97% | 0.13% | 7.79% | 10.04% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau | 16 | 4.92% | 11.79% | 12.33% | 1.52% | 27.01% | 27.58% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | ramp | 16 | 5.67% | 11.73% | 11.93% | 1.59% | 19.15% | 26.81% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | rc | 16 | 2.99% | 8.87% | 9.19% | 1.10% | 17.43% | 24.94% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | tail | 16 | 2.87% | 5.70% | 5.88% | 0.93% | 8.49% | 15.73% |
| sg13g2_dllrq_1 D:Q:rise | plateau | 16 | 1.23% | 2.35% | 2.66% | 0.02% | 1.67% | 1.69% |
| sg13g2_dllrq_1 D:Q:rise | ramp | 16 | 1.77% | 3.01% | 3.23% | 0.03% | 1.62% | 1.70% |
| sg13g2_dllrq_1 D:Q:rise | rc | 16 | 1.83% | 2.62% | 2.76% | 0.02% | 1.79% | 1.82% |
| sg13g2_dllrq_1 D:Q:rise | tail | 16 | 1.93% | 2.57% | 2.69% | 0.03% | 1.62% | 1.73% |
| sg13g2_dllrq_1 D:Q:fall | plateau | 16 | 1.19% | 1.46% | 1.54% | 0.02% | 0.90% | 1.05% |
| sg13g2_dllrq_1 D:Q:fall | ramp | 16 | 1.39% | 2.32% | 2.68% | 0.03% | 0.79% | 0.84% |
| sg13g2_dllrq_1 D:Q:fall | rc | 16 | 1.28% | 1.60% | 1.66% | 0.03% | 1.00% | 1.01% |
| sg13g2_dllrq_1 D:Q:fall | tail | 16 | 1.16% | 1.49% | 1.57% | 0.02% | 0.90% | 0.91% |
| sg13g2_dllrq_1 GATE_N:Q:rise | plateau | 16 | 0.22% | 0.47% | 0.48% | 0.08% | 1.39% | 1.45% |
| sg13g2_dllrq_1 GATE_N:Q:rise | ramp | 16 | 0.17% | 0.46% | 0.48% | 0.07% | 1.41% | 1.45% |
| sg13g2_dllrq_1 GATE_N:Q:rise | rc | 16 | 0.18% | 0.32% | 0.35% | 0.08% | 1.41% | 1.53% |
| sg13g2_dllrq_1 GATE_N:Q:rise | tail | 16 | 0.21% | 0.29% | 0.32% | 0.08% | 1.42% | 1.45% |
| sg13g2_dllrq_1 GATE_N:Q:fall | plateau | 16 | 0.09% | 0.30% | 0.33% | 0.02% | 0.17% | 0.17% |
| sg13g2_dllrq_1 GATE_N:Q:fall | ramp | 16 | 0.10% | 0.16% | 0.19% | 0.03% | 0.27% | 0.38% |
| sg13g2_dllrq_1 GATE_N:Q:fall | rc | 16 | 0.09% | 0.14% | 0.18% | 0.02% | 0.34% | 0.39% |
| sg13g2_dllrq_1 GATE_N:Q:fall | tail | 16 | 0.12% | 0.21% | 0.22% | 0.02% | 0.38% | 0.42% |
| sg13g2_dllrq_1 RESET_B:Q:fall | plateau | 16 | 6.68% | 17.32% | 17.78% | 1.65% | 36.64% | 37.18% |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp | 16 | 6.62% | 16.93% | 17.81% | 1.55% | 25.52% | 36.45% |
| sg13g2_dllrq_1 RESET_B:Q:fall | rc | 16 | 4.45% | 12.77% | 13.71% | 1.09% | 21.81% | 32.11% |
| sg13g2_dllrq_1 RESET_B:Q:fall | tail | 16 | 4.57% | 9.20% | 9.44% | 1.03% | 10.45% | 16.60% |
| sg13g2_slgcp_1 CLK:GCLK:rise | plateau | 16 | 0.80% | 3.15% | 3.64% | 0.16% | 2.97% | 3.16% |
| sg13g2_slgcp_1 CLK:GCLK:rise | ramp | 16 | 0.94% | 2.32% | 2.78% | 0.25% | 3.80% | 5.61% |
| sg13g2_slgcp_1 CLK:GCLK:rise | rc | 16 | 1.41% | 2.76% | 3.46% | 0.26% | 4.87% | 5.29% |
| sg13g2_slgcp_1 CLK:GCLK:rise | tail | 16 | 1.61% | 3.27% | 3.40% | 0.21% | 4.25% | 5.34% |
| sg13g2_slgcp_1 CLK:GCLK:fall | plateau | 16 | 19.69% | 40.61% | 48.82% | 3.31% | 61.58% | 121.65% |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp | 16 | 26.86% | 42.44% | 43.62% | 3.76% | 30.18% | 41.26% |
| sg13g2_slgcp_1 CLK:GCLK:fall | rc | 16 | 17.76% | 31.92% | 32.97% | 1.34% | 24.00% | 38.05% |
| sg13g2_slgcp_1 CLK:GCLK:fall | tail | 16 | 7.49% | 34.59% | 37.70% | 1.88% | 15.87% | 30.86% |

Arcs above the bar: sg13g2_dllrq_1 RESET_B:Q:fall (37.18%), sg13g2_sdfbbp_1 RESET_B:Q_N:rise (7.64%), sg13g2_sdfbbp_1 SET_B:Q:rise (11.31%), sg13g2_sdfbbp_1 SET_B:Q_N:fall (27.58%), sg13g2_sdfrbp_2 CLK:Q:rise (5.06%), sg13g2_sdfrbp_2 CLK:Q_N:rise (5.38%), sg13g2_slgcp_1 CLK:GCLK:fall (121.65%), sg13g2_slgcp_1 CLK:GCLK:rise (5.61%)

Histograms of the signed errors per arc:

![validation_typ_sg13g2_dfrbp_1](figures/validation_typ_sg13g2_dfrbp_1.png)
![validation_typ_sg13g2_dfrbpq_2](figures/validation_typ_sg13g2_dfrbpq_2.png)
![validation_typ_sg13g2_sdfrbp_2](figures/validation_typ_sg13g2_sdfrbp_2.png)
![validation_typ_sg13g2_sdfbbp_1](figures/validation_typ_sg13g2_sdfbbp_1.png)
![validation_typ_sg13g2_dllrq_1](figures/validation_typ_sg13g2_dllrq_1.png)
![validation_typ_sg13g2_slgcp_1](figures/validation_typ_sg13g2_slgcp_1.png)

Generated by `ifstac validate --corner typ`.
