# CSM validation at fast

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (1 ps print step), 1920 cases: 30 arcs of 6 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner fast: mos_ff, 1.32 V, -40 C.

**Result: FAIL.** Worst delay error 3.84%, worst slew error 5.02%; median 0.50% / 0.21%. This run: 0 ngspice runs and 1921 decks reused from the cache, 0.2 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control.

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q:rise | plateau | 16 | 0.78% | 1.22% | 1.42% | 0.11% | 1.66% | 1.70% |
| sg13g2_dfrbp_1 CLK:Q:rise | ramp | 16 | 0.73% | 1.26% | 1.41% | 0.11% | 1.75% | 1.82% |
| sg13g2_dfrbp_1 CLK:Q:rise | rc | 16 | 0.79% | 1.28% | 1.39% | 0.10% | 1.78% | 1.89% |
| sg13g2_dfrbp_1 CLK:Q:rise | tail | 16 | 0.84% | 1.37% | 1.43% | 0.10% | 1.85% | 1.90% |
| sg13g2_dfrbp_1 CLK:Q:fall | plateau | 16 | 0.59% | 1.20% | 1.32% | 0.09% | 1.13% | 1.16% |
| sg13g2_dfrbp_1 CLK:Q:fall | ramp | 16 | 0.35% | 1.16% | 1.36% | 0.09% | 1.15% | 1.17% |
| sg13g2_dfrbp_1 CLK:Q:fall | rc | 16 | 0.34% | 0.84% | 1.04% | 0.08% | 1.18% | 1.20% |
| sg13g2_dfrbp_1 CLK:Q:fall | tail | 16 | 0.48% | 0.68% | 0.69% | 0.09% | 1.16% | 1.24% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | plateau | 16 | 0.41% | 1.03% | 1.06% | 0.52% | 1.54% | 1.62% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | ramp | 16 | 0.19% | 0.93% | 1.09% | 0.49% | 1.61% | 1.92% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | rc | 16 | 0.21% | 0.62% | 0.83% | 0.51% | 1.68% | 1.98% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | tail | 16 | 0.23% | 0.59% | 0.80% | 0.51% | 1.77% | 1.93% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | plateau | 16 | 0.44% | 0.65% | 0.87% | 0.70% | 1.66% | 1.73% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | ramp | 16 | 0.36% | 0.61% | 0.91% | 0.59% | 1.54% | 1.66% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc | 16 | 0.42% | 0.56% | 0.61% | 0.43% | 1.48% | 1.49% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | tail | 16 | 0.44% | 0.56% | 0.60% | 0.48% | 1.28% | 1.35% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | plateau | 16 | 1.20% | 1.78% | 1.90% | 0.13% | 1.06% | 1.07% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | ramp | 16 | 1.24% | 1.79% | 1.82% | 0.13% | 1.06% | 1.11% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | rc | 16 | 1.30% | 1.71% | 1.81% | 0.13% | 1.06% | 1.10% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | tail | 16 | 1.28% | 1.73% | 1.79% | 0.14% | 1.03% | 1.04% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.77% | 1.03% | 1.09% | 0.15% | 0.79% | 0.80% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.79% | 1.10% | 1.12% | 0.16% | 0.84% | 1.00% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | rc | 16 | 0.88% | 1.15% | 1.15% | 0.16% | 0.84% | 0.94% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | tail | 16 | 0.88% | 1.07% | 1.10% | 0.14% | 0.89% | 0.92% |
| sg13g2_dfrbpq_2 CLK:Q:rise | plateau | 16 | 0.26% | 0.39% | 0.45% | 0.14% | 2.14% | 2.36% |
| sg13g2_dfrbpq_2 CLK:Q:rise | ramp | 16 | 0.23% | 0.48% | 0.49% | 0.19% | 2.43% | 2.53% |
| sg13g2_dfrbpq_2 CLK:Q:rise | rc | 16 | 0.15% | 0.25% | 0.29% | 0.12% | 2.43% | 2.54% |
| sg13g2_dfrbpq_2 CLK:Q:rise | tail | 16 | 0.13% | 0.27% | 0.28% | 0.14% | 2.54% | 2.67% |
| sg13g2_dfrbpq_2 CLK:Q:fall | plateau | 16 | 0.53% | 1.05% | 1.11% | 0.09% | 0.81% | 0.83% |
| sg13g2_dfrbpq_2 CLK:Q:fall | ramp | 16 | 0.31% | 1.01% | 1.14% | 0.09% | 0.80% | 0.84% |
| sg13g2_dfrbpq_2 CLK:Q:fall | rc | 16 | 0.31% | 0.79% | 0.87% | 0.07% | 0.85% | 0.92% |
| sg13g2_dfrbpq_2 CLK:Q:fall | tail | 16 | 0.48% | 0.66% | 0.69% | 0.08% | 0.83% | 0.94% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | plateau | 16 | 0.93% | 1.21% | 1.22% | 0.09% | 0.88% | 0.91% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | ramp | 16 | 0.92% | 1.19% | 1.27% | 0.09% | 0.92% | 1.05% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | rc | 16 | 1.00% | 1.22% | 1.29% | 0.09% | 0.99% | 1.03% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | tail | 16 | 0.96% | 1.17% | 1.19% | 0.09% | 1.06% | 1.09% |
| sg13g2_sdfrbp_2 CLK:Q:rise | plateau | 16 | 2.31% | 3.63% | 3.83% | 0.78% | 2.11% | 2.13% |
| sg13g2_sdfrbp_2 CLK:Q:rise | ramp | 16 | 2.16% | 3.54% | 3.84% | 0.78% | 2.15% | 2.17% |
| sg13g2_sdfrbp_2 CLK:Q:rise | rc | 16 | 2.16% | 3.27% | 3.58% | 0.80% | 2.19% | 2.21% |
| sg13g2_sdfrbp_2 CLK:Q:rise | tail | 16 | 2.45% | 3.25% | 3.25% | 0.79% | 2.14% | 2.16% |
| sg13g2_sdfrbp_2 CLK:Q:fall | plateau | 16 | 1.30% | 2.21% | 2.36% | 0.64% | 2.75% | 2.77% |
| sg13g2_sdfrbp_2 CLK:Q:fall | ramp | 16 | 1.02% | 2.15% | 2.40% | 0.64% | 2.70% | 2.72% |
| sg13g2_sdfrbp_2 CLK:Q:fall | rc | 16 | 1.02% | 1.74% | 2.02% | 0.64% | 2.73% | 2.74% |
| sg13g2_sdfrbp_2 CLK:Q:fall | tail | 16 | 1.28% | 1.60% | 1.62% | 0.64% | 2.69% | 2.73% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | plateau | 16 | 0.48% | 0.83% | 0.90% | 0.73% | 2.31% | 2.43% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | ramp | 16 | 0.19% | 0.83% | 0.85% | 0.71% | 2.36% | 2.66% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc | 16 | 0.19% | 0.53% | 0.57% | 0.75% | 2.47% | 2.69% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | tail | 16 | 0.24% | 0.63% | 0.69% | 0.71% | 2.49% | 2.66% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau | 16 | 0.28% | 0.62% | 0.67% | 1.07% | 2.02% | 2.04% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | ramp | 16 | 0.20% | 0.56% | 0.62% | 0.74% | 1.89% | 2.01% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | rc | 16 | 0.24% | 0.58% | 0.64% | 0.87% | 1.80% | 1.96% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | tail | 16 | 0.28% | 0.63% | 0.65% | 0.78% | 1.80% | 1.84% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | plateau | 16 | 2.24% | 3.11% | 3.19% | 0.69% | 1.27% | 1.27% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | ramp | 16 | 2.28% | 2.95% | 3.14% | 0.68% | 1.29% | 1.34% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | rc | 16 | 2.28% | 2.82% | 2.91% | 0.68% | 1.27% | 1.29% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | tail | 16 | 2.34% | 2.89% | 2.89% | 0.68% | 1.28% | 1.28% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | plateau | 16 | 0.74% | 1.06% | 1.13% | 0.63% | 2.82% | 2.83% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | ramp | 16 | 0.70% | 1.00% | 1.02% | 0.68% | 2.88% | 3.07% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | rc | 16 | 0.87% | 1.05% | 1.06% | 0.64% | 2.89% | 2.96% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | tail | 16 | 0.81% | 0.92% | 0.94% | 0.64% | 2.94% | 2.96% |
| sg13g2_sdfbbp_1 CLK:Q:rise | plateau | 16 | 1.07% | 1.72% | 1.91% | 0.16% | 3.07% | 3.11% |
| sg13g2_sdfbbp_1 CLK:Q:rise | ramp | 16 | 1.00% | 1.68% | 1.94% | 0.17% | 3.08% | 3.17% |
| sg13g2_sdfbbp_1 CLK:Q:rise | rc | 16 | 0.96% | 1.48% | 1.74% | 0.16% | 3.14% | 3.19% |
| sg13g2_sdfbbp_1 CLK:Q:rise | tail | 16 | 1.11% | 1.52% | 1.61% | 0.17% | 3.08% | 3.18% |
| sg13g2_sdfbbp_1 CLK:Q:fall | plateau | 16 | 0.36% | 0.64% | 0.72% | 0.06% | 2.01% | 2.05% |
| sg13g2_sdfbbp_1 CLK:Q:fall | ramp | 16 | 0.29% | 0.62% | 0.73% | 0.06% | 2.15% | 2.26% |
| sg13g2_sdfbbp_1 CLK:Q:fall | rc | 16 | 0.31% | 0.52% | 0.62% | 0.05% | 2.05% | 2.09% |
| sg13g2_sdfbbp_1 CLK:Q:fall | tail | 16 | 0.38% | 0.55% | 0.59% | 0.06% | 2.17% | 2.19% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | plateau | 16 | 0.21% | 0.33% | 0.34% | 0.13% | 1.30% | 1.35% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | ramp | 16 | 0.12% | 0.32% | 0.33% | 0.14% | 1.35% | 1.38% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | rc | 16 | 0.15% | 0.25% | 0.27% | 0.12% | 1.32% | 1.36% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | tail | 16 | 0.19% | 0.30% | 0.32% | 0.11% | 1.37% | 1.40% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | plateau | 16 | 0.34% | 0.56% | 0.58% | 0.12% | 1.62% | 1.64% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | ramp | 16 | 0.27% | 0.57% | 0.59% | 0.12% | 1.63% | 1.64% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | rc | 16 | 0.27% | 0.44% | 0.47% | 0.11% | 1.61% | 1.62% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | tail | 16 | 0.33% | 0.47% | 0.52% | 0.12% | 1.61% | 1.61% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | plateau | 16 | 0.41% | 0.67% | 0.76% | 0.07% | 0.94% | 0.95% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | ramp | 16 | 0.37% | 0.65% | 0.77% | 0.07% | 0.97% | 1.09% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | rc | 16 | 0.35% | 0.56% | 0.68% | 0.06% | 1.09% | 1.26% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | tail | 16 | 0.37% | 0.55% | 0.56% | 0.06% | 1.07% | 1.23% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.12% | 0.25% | 0.27% | 0.20% | 1.97% | 2.02% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.12% | 0.23% | 0.26% | 0.24% | 1.99% | 2.07% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | rc | 16 | 0.14% | 0.19% | 0.22% | 0.24% | 2.04% | 2.11% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | tail | 16 | 0.15% | 0.19% | 0.20% | 0.19% | 2.05% | 2.06% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | plateau | 16 | 0.98% | 1.68% | 1.69% | 0.04% | 0.14% | 0.25% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | ramp | 16 | 1.14% | 1.65% | 1.81% | 0.08% | 0.67% | 0.71% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | rc | 16 | 1.15% | 1.73% | 1.83% | 0.05% | 0.34% | 0.40% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | tail | 16 | 1.16% | 1.80% | 1.83% | 0.08% | 0.50% | 0.67% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau | 16 | 0.74% | 1.15% | 1.28% | 0.98% | 3.26% | 3.92% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | ramp | 16 | 0.47% | 1.01% | 1.39% | 1.15% | 3.28% | 3.88% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | rc | 16 | 0.59% | 0.94% | 1.13% | 1.01% | 2.42% | 2.85% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | tail | 16 | 0.57% | 0.84% | 1.06% | 0.91% | 2.89% | 3.28% |
| sg13g2_dllrq_1 D:Q:rise | plateau | 16 | 0.43% | 1.41% | 1.64% | 0.06% | 1.51% | 1.53% |
| sg13g2_dllrq_1 D:Q:rise | ramp | 16 | 1.13% | 2.02% | 2.23% | 0.06% | 1.53% | 1.57% |
| sg13g2_dllrq_1 D:Q:rise | rc | 16 | 1.12% | 1.64% | 1.72% | 0.06% | 1.63% | 1.65% |
| sg13g2_dllrq_1 D:Q:rise | tail | 16 | 1.03% | 1.59% | 1.66% | 0.06% | 1.61% | 1.63% |
| sg13g2_dllrq_1 D:Q:fall | plateau | 16 | 0.66% | 1.60% | 1.73% | 0.05% | 0.37% | 0.77% |
| sg13g2_dllrq_1 D:Q:fall | ramp | 16 | 0.90% | 2.01% | 2.33% | 0.06% | 0.26% | 0.31% |
| sg13g2_dllrq_1 D:Q:fall | rc | 16 | 0.88% | 1.20% | 1.26% | 0.06% | 0.32% | 0.33% |
| sg13g2_dllrq_1 D:Q:fall | tail | 16 | 0.60% | 1.05% | 1.09% | 0.05% | 0.20% | 0.29% |
| sg13g2_dllrq_1 GATE_N:Q:rise | plateau | 16 | 0.33% | 0.54% | 0.58% | 0.05% | 1.67% | 1.68% |
| sg13g2_dllrq_1 GATE_N:Q:rise | ramp | 16 | 0.39% | 0.51% | 0.60% | 0.05% | 1.67% | 1.68% |
| sg13g2_dllrq_1 GATE_N:Q:rise | rc | 16 | 0.31% | 0.42% | 0.45% | 0.03% | 1.70% | 1.72% |
| sg13g2_dllrq_1 GATE_N:Q:rise | tail | 16 | 0.28% | 0.38% | 0.39% | 0.03% | 1.68% | 1.72% |
| sg13g2_dllrq_1 GATE_N:Q:fall | plateau | 16 | 0.05% | 0.11% | 0.12% | 0.07% | 0.59% | 0.60% |
| sg13g2_dllrq_1 GATE_N:Q:fall | ramp | 16 | 0.05% | 0.35% | 0.40% | 0.09% | 0.48% | 0.60% |
| sg13g2_dllrq_1 GATE_N:Q:fall | rc | 16 | 0.04% | 0.12% | 0.12% | 0.10% | 0.36% | 0.37% |
| sg13g2_dllrq_1 GATE_N:Q:fall | tail | 16 | 0.05% | 0.17% | 0.19% | 0.10% | 0.29% | 0.29% |
| sg13g2_dllrq_1 RESET_B:Q:fall | plateau | 16 | 0.44% | 0.95% | 0.95% | 0.69% | 3.07% | 4.86% |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp | 16 | 0.35% | 0.69% | 0.75% | 0.58% | 3.07% | 5.02% |
| sg13g2_dllrq_1 RESET_B:Q:fall | rc | 16 | 0.52% | 0.69% | 0.73% | 0.62% | 2.89% | 4.14% |
| sg13g2_dllrq_1 RESET_B:Q:fall | tail | 16 | 0.32% | 0.66% | 0.77% | 0.70% | 2.75% | 3.00% |
| sg13g2_slgcp_1 CLK:GCLK:rise | plateau | 16 | 0.14% | 1.04% | 1.22% | 0.16% | 1.31% | 1.44% |
| sg13g2_slgcp_1 CLK:GCLK:rise | ramp | 16 | 0.38% | 0.73% | 0.98% | 0.23% | 0.81% | 1.18% |
| sg13g2_slgcp_1 CLK:GCLK:rise | rc | 16 | 0.55% | 1.00% | 1.08% | 0.23% | 0.67% | 1.19% |
| sg13g2_slgcp_1 CLK:GCLK:rise | tail | 16 | 0.66% | 1.29% | 1.59% | 0.15% | 0.93% | 1.33% |
| sg13g2_slgcp_1 CLK:GCLK:fall | plateau | 16 | 0.32% | 0.60% | 0.66% | 0.36% | 2.89% | 3.22% |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp | 16 | 0.35% | 0.84% | 0.91% | 0.31% | 1.78% | 3.29% |
| sg13g2_slgcp_1 CLK:GCLK:fall | rc | 16 | 0.20% | 0.42% | 0.56% | 0.23% | 1.50% | 2.45% |
| sg13g2_slgcp_1 CLK:GCLK:fall | tail | 16 | 0.18% | 0.45% | 0.47% | 0.26% | 1.17% | 1.20% |

Arcs above the bar: sg13g2_dllrq_1 RESET_B:Q:fall (5.02%)

## Where the error arises

The worst case of each arc above the bar, run again with the arc's chain nodes recorded (`ifstac.locate`). Per node: its threshold crossing after the input's, and its transition between the slew thresholds (the Liberty header's, as the validation measures the output), direct ngspice against the CSM. A node is off by more than 1% of the arc's delay in crossing or 5% in transition; the earliest node from which every node to the output is off is where the model departs; fit residual is the RMS misfit of that node's capacitance fit on the training runs, relative to its current.

| arc | case | node | crossing SPICE | CSM | transition SPICE | CSM | off | fit residual |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp_20p c1f | qint_b | 25.6 ps | 26.3 ps | 28.3 ps | 26.4 ps | -6.6% | 0.048 |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp_20p c1f | qint | 86.5 ps | 85.2 ps | 38.3 ps | 36.1 ps | -5.7% | 0.086 |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp_20p c1f | Q | 42.9 ps | 43.1 ps | 11.0 ps | 10.4 ps | -5.0% | 0.031 |

- sg13g2_dllrq_1 RESET_B:Q:fall (ramp_20p, c1f): the model departs at qint_b (the first node of the chain, driven by the pin itself): the stage of qint_b: its current table and fitted capacitances. Fitted C(V) of qint_b at the knots 0..VDD: 5.65/4.86/5.97/3.92/5.58 fF; Miller to RESET_B: 0.99 fF, to qint: 0.86 fF, to Q: 1.09 fF.

Histograms of the signed errors per arc:

![validation_fast_sg13g2_dfrbp_1](figures/validation_fast_sg13g2_dfrbp_1.png)
![validation_fast_sg13g2_dfrbpq_2](figures/validation_fast_sg13g2_dfrbpq_2.png)
![validation_fast_sg13g2_sdfrbp_2](figures/validation_fast_sg13g2_sdfrbp_2.png)
![validation_fast_sg13g2_sdfbbp_1](figures/validation_fast_sg13g2_sdfbbp_1.png)
![validation_fast_sg13g2_dllrq_1](figures/validation_fast_sg13g2_dllrq_1.png)
![validation_fast_sg13g2_slgcp_1](figures/validation_fast_sg13g2_slgcp_1.png)

Generated by `ifstac validate --corner fast --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1 --per-family 8 --loads 2`.
