# CSM validation at fast

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (1 ps print step), 1920 cases: 30 arcs of 6 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner fast: mos_ff, 1.32 V, -40 C.

**Result: FAIL.** Worst delay error 3.82%, worst slew error 6.34%; median 0.48% / 0.21%. This run: 1387 ngspice runs and 1488 decks reused from the cache, 32.4 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control. An arc's cases start in the states its model stands for (its state group) in turn, its own first: 922 of the 1920 cases in another state of the group than the model's own. The direct runs enter the state with the related pin's own previous edge last, 1.5 ns before the edge, where the cell has one (`ifstac.csm.direct.arc_events`).

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q:rise | plateau | 16 | 0.78% | 1.22% | 1.41% | 0.11% | 1.68% | 1.72% |
| sg13g2_dfrbp_1 CLK:Q:rise | ramp | 16 | 0.73% | 1.25% | 1.41% | 0.11% | 1.77% | 1.83% |
| sg13g2_dfrbp_1 CLK:Q:rise | rc | 16 | 0.79% | 1.27% | 1.38% | 0.10% | 1.80% | 1.91% |
| sg13g2_dfrbp_1 CLK:Q:rise | tail | 16 | 0.83% | 1.36% | 1.43% | 0.10% | 1.86% | 1.93% |
| sg13g2_dfrbp_1 CLK:Q:fall | plateau | 16 | 0.59% | 1.20% | 1.32% | 0.09% | 1.13% | 1.17% |
| sg13g2_dfrbp_1 CLK:Q:fall | ramp | 16 | 0.35% | 1.16% | 1.36% | 0.09% | 1.16% | 1.18% |
| sg13g2_dfrbp_1 CLK:Q:fall | rc | 16 | 0.35% | 0.84% | 1.04% | 0.08% | 1.18% | 1.20% |
| sg13g2_dfrbp_1 CLK:Q:fall | tail | 16 | 0.49% | 0.68% | 0.69% | 0.09% | 1.16% | 1.24% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | plateau | 16 | 0.41% | 1.03% | 1.06% | 0.52% | 1.53% | 1.62% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | ramp | 16 | 0.19% | 0.92% | 1.09% | 0.49% | 1.61% | 1.92% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | rc | 16 | 0.21% | 0.62% | 0.83% | 0.52% | 1.68% | 1.98% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | tail | 16 | 0.23% | 0.59% | 0.80% | 0.51% | 1.77% | 1.93% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | plateau | 16 | 0.44% | 0.65% | 0.89% | 0.72% | 1.63% | 1.71% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | ramp | 16 | 0.36% | 0.62% | 0.92% | 0.60% | 1.54% | 1.62% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc | 16 | 0.42% | 0.56% | 0.62% | 0.44% | 1.46% | 1.50% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | tail | 16 | 0.45% | 0.56% | 0.60% | 0.49% | 1.30% | 1.37% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | plateau | 16 | 1.16% | 1.78% | 1.90% | 0.13% | 1.07% | 1.07% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | ramp | 16 | 1.15% | 1.79% | 1.82% | 0.13% | 1.06% | 1.10% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | rc | 16 | 1.19% | 1.71% | 1.81% | 0.13% | 1.06% | 1.10% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | tail | 16 | 1.21% | 1.72% | 1.78% | 0.14% | 1.03% | 1.04% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.76% | 1.03% | 1.09% | 0.15% | 0.79% | 0.80% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.74% | 1.08% | 1.09% | 0.15% | 0.84% | 1.00% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | rc | 16 | 0.84% | 1.14% | 1.14% | 0.16% | 0.84% | 0.94% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | tail | 16 | 0.85% | 1.07% | 1.10% | 0.14% | 0.89% | 0.92% |
| sg13g2_dfrbpq_2 CLK:Q:rise | plateau | 16 | 0.26% | 0.38% | 0.45% | 0.15% | 2.13% | 2.34% |
| sg13g2_dfrbpq_2 CLK:Q:rise | ramp | 16 | 0.23% | 0.47% | 0.48% | 0.19% | 2.41% | 2.51% |
| sg13g2_dfrbpq_2 CLK:Q:rise | rc | 16 | 0.15% | 0.25% | 0.28% | 0.13% | 2.42% | 2.53% |
| sg13g2_dfrbpq_2 CLK:Q:rise | tail | 16 | 0.14% | 0.26% | 0.28% | 0.15% | 2.53% | 2.66% |
| sg13g2_dfrbpq_2 CLK:Q:fall | plateau | 16 | 0.53% | 1.05% | 1.10% | 0.09% | 0.80% | 0.83% |
| sg13g2_dfrbpq_2 CLK:Q:fall | ramp | 16 | 0.30% | 1.01% | 1.13% | 0.09% | 0.80% | 0.84% |
| sg13g2_dfrbpq_2 CLK:Q:fall | rc | 16 | 0.31% | 0.78% | 0.86% | 0.07% | 0.84% | 0.92% |
| sg13g2_dfrbpq_2 CLK:Q:fall | tail | 16 | 0.47% | 0.65% | 0.69% | 0.08% | 0.83% | 0.95% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | plateau | 16 | 0.90% | 1.20% | 1.22% | 0.09% | 0.88% | 0.92% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | ramp | 16 | 0.84% | 1.18% | 1.26% | 0.09% | 0.92% | 1.04% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | rc | 16 | 0.98% | 1.22% | 1.29% | 0.10% | 1.00% | 1.03% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | tail | 16 | 0.91% | 1.18% | 1.19% | 0.09% | 1.06% | 1.09% |
| sg13g2_sdfrbp_2 CLK:Q:rise | plateau | 16 | 2.31% | 3.62% | 3.82% | 0.77% | 2.08% | 2.10% |
| sg13g2_sdfrbp_2 CLK:Q:rise | ramp | 16 | 2.16% | 3.53% | 3.82% | 0.78% | 2.12% | 2.13% |
| sg13g2_sdfrbp_2 CLK:Q:rise | rc | 16 | 2.16% | 3.26% | 3.57% | 0.79% | 2.15% | 2.17% |
| sg13g2_sdfrbp_2 CLK:Q:rise | tail | 16 | 2.45% | 3.24% | 3.24% | 0.79% | 2.11% | 2.13% |
| sg13g2_sdfrbp_2 CLK:Q:fall | plateau | 16 | 1.30% | 2.22% | 2.36% | 0.64% | 2.75% | 2.77% |
| sg13g2_sdfrbp_2 CLK:Q:fall | ramp | 16 | 1.02% | 2.15% | 2.40% | 0.63% | 2.71% | 2.72% |
| sg13g2_sdfrbp_2 CLK:Q:fall | rc | 16 | 1.02% | 1.74% | 2.03% | 0.63% | 2.72% | 2.73% |
| sg13g2_sdfrbp_2 CLK:Q:fall | tail | 16 | 1.28% | 1.60% | 1.62% | 0.63% | 2.69% | 2.73% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | plateau | 16 | 0.48% | 0.83% | 0.90% | 0.73% | 2.30% | 2.42% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | ramp | 16 | 0.19% | 0.83% | 0.85% | 0.71% | 2.35% | 2.64% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc | 16 | 0.19% | 0.54% | 0.57% | 0.75% | 2.47% | 2.68% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | tail | 16 | 0.24% | 0.63% | 0.69% | 0.71% | 2.48% | 2.65% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau | 16 | 0.27% | 0.62% | 0.66% | 1.10% | 2.00% | 2.03% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | ramp | 16 | 0.20% | 0.55% | 0.61% | 0.73% | 1.88% | 2.00% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | rc | 16 | 0.25% | 0.57% | 0.63% | 0.86% | 1.79% | 1.95% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | tail | 16 | 0.28% | 0.62% | 0.64% | 0.81% | 1.79% | 1.84% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | plateau | 16 | 2.21% | 3.05% | 3.19% | 0.67% | 1.27% | 1.27% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | ramp | 16 | 2.18% | 2.89% | 3.14% | 0.67% | 1.29% | 1.34% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | rc | 16 | 2.23% | 2.82% | 2.92% | 0.65% | 1.27% | 1.29% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | tail | 16 | 2.26% | 2.81% | 2.88% | 0.68% | 1.28% | 1.28% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | plateau | 16 | 0.69% | 1.04% | 1.08% | 0.67% | 2.82% | 2.82% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | ramp | 16 | 0.64% | 1.00% | 1.02% | 0.68% | 2.88% | 3.07% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | rc | 16 | 0.79% | 1.04% | 1.05% | 0.63% | 2.89% | 2.96% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | tail | 16 | 0.74% | 0.92% | 0.93% | 0.64% | 2.94% | 2.95% |
| sg13g2_sdfbbp_1 CLK:Q:rise | plateau | 16 | 1.00% | 1.62% | 1.81% | 0.16% | 3.06% | 3.14% |
| sg13g2_sdfbbp_1 CLK:Q:rise | ramp | 16 | 0.95% | 1.59% | 1.84% | 0.17% | 3.06% | 3.11% |
| sg13g2_sdfbbp_1 CLK:Q:rise | rc | 16 | 0.91% | 1.39% | 1.64% | 0.16% | 3.02% | 3.04% |
| sg13g2_sdfbbp_1 CLK:Q:rise | tail | 16 | 1.04% | 1.43% | 1.52% | 0.16% | 3.05% | 3.10% |
| sg13g2_sdfbbp_1 CLK:Q:fall | plateau | 16 | 0.34% | 0.60% | 0.69% | 0.06% | 1.98% | 2.03% |
| sg13g2_sdfbbp_1 CLK:Q:fall | ramp | 16 | 0.27% | 0.59% | 0.69% | 0.06% | 2.01% | 2.10% |
| sg13g2_sdfbbp_1 CLK:Q:fall | rc | 16 | 0.28% | 0.49% | 0.59% | 0.05% | 2.06% | 2.10% |
| sg13g2_sdfbbp_1 CLK:Q:fall | tail | 16 | 0.36% | 0.52% | 0.55% | 0.05% | 2.04% | 2.13% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | plateau | 16 | 0.20% | 0.32% | 0.33% | 0.13% | 1.33% | 1.38% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | ramp | 16 | 0.12% | 0.32% | 0.32% | 0.14% | 1.42% | 1.46% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | rc | 16 | 0.15% | 0.25% | 0.26% | 0.13% | 1.37% | 1.39% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | tail | 16 | 0.18% | 0.30% | 0.30% | 0.12% | 1.43% | 1.48% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | plateau | 16 | 0.31% | 0.51% | 0.51% | 0.12% | 1.11% | 1.13% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | ramp | 16 | 0.26% | 0.50% | 0.54% | 0.13% | 1.12% | 1.12% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | rc | 16 | 0.26% | 0.38% | 0.42% | 0.12% | 1.09% | 1.13% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | tail | 16 | 0.30% | 0.41% | 0.45% | 0.12% | 1.10% | 1.10% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | plateau | 16 | 0.41% | 0.67% | 0.76% | 0.07% | 0.94% | 0.96% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | ramp | 16 | 0.37% | 0.65% | 0.77% | 0.07% | 0.96% | 1.09% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | rc | 16 | 0.35% | 0.56% | 0.68% | 0.06% | 1.09% | 1.26% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | tail | 16 | 0.38% | 0.55% | 0.57% | 0.06% | 1.08% | 1.24% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.12% | 0.25% | 0.27% | 0.20% | 1.97% | 2.02% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.12% | 0.23% | 0.26% | 0.24% | 1.99% | 2.07% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | rc | 16 | 0.14% | 0.19% | 0.22% | 0.24% | 2.04% | 2.11% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | tail | 16 | 0.15% | 0.19% | 0.20% | 0.18% | 2.05% | 2.06% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | plateau | 16 | 0.99% | 1.68% | 1.69% | 0.04% | 0.14% | 0.25% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | ramp | 16 | 1.14% | 1.65% | 1.81% | 0.08% | 0.67% | 0.71% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | rc | 16 | 1.15% | 1.73% | 1.83% | 0.05% | 0.34% | 0.39% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | tail | 16 | 1.16% | 1.80% | 1.83% | 0.08% | 0.50% | 0.68% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau | 16 | 0.75% | 1.15% | 1.29% | 0.98% | 3.26% | 3.92% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | ramp | 16 | 0.47% | 1.01% | 1.39% | 1.15% | 3.28% | 3.88% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | rc | 16 | 0.60% | 0.94% | 1.13% | 1.00% | 2.43% | 2.85% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | tail | 16 | 0.58% | 0.85% | 1.06% | 0.91% | 2.89% | 3.28% |
| sg13g2_dllrq_1 D:Q:rise | plateau | 16 | 0.23% | 0.99% | 1.15% | 0.05% | 1.73% | 1.80% |
| sg13g2_dllrq_1 D:Q:rise | ramp | 16 | 0.78% | 1.56% | 1.78% | 0.05% | 1.73% | 1.87% |
| sg13g2_dllrq_1 D:Q:rise | rc | 16 | 0.79% | 1.15% | 1.23% | 0.05% | 1.76% | 1.83% |
| sg13g2_dllrq_1 D:Q:rise | tail | 16 | 0.60% | 1.12% | 1.18% | 0.04% | 1.70% | 1.72% |
| sg13g2_dllrq_1 D:Q:fall | plateau | 16 | 0.43% | 1.20% | 1.30% | 0.05% | 0.48% | 0.97% |
| sg13g2_dllrq_1 D:Q:fall | ramp | 16 | 0.57% | 1.59% | 1.85% | 0.06% | 0.34% | 0.48% |
| sg13g2_dllrq_1 D:Q:fall | rc | 16 | 0.55% | 0.83% | 0.86% | 0.04% | 0.41% | 0.54% |
| sg13g2_dllrq_1 D:Q:fall | tail | 16 | 0.26% | 0.66% | 0.69% | 0.04% | 0.33% | 0.44% |
| sg13g2_dllrq_1 GATE_N:Q:rise | plateau | 16 | 0.33% | 0.54% | 0.58% | 0.05% | 1.66% | 1.69% |
| sg13g2_dllrq_1 GATE_N:Q:rise | ramp | 16 | 0.39% | 0.51% | 0.60% | 0.05% | 1.66% | 1.68% |
| sg13g2_dllrq_1 GATE_N:Q:rise | rc | 16 | 0.31% | 0.42% | 0.45% | 0.03% | 1.70% | 1.72% |
| sg13g2_dllrq_1 GATE_N:Q:rise | tail | 16 | 0.28% | 0.38% | 0.39% | 0.03% | 1.68% | 1.72% |
| sg13g2_dllrq_1 GATE_N:Q:fall | plateau | 16 | 0.04% | 0.12% | 0.13% | 0.07% | 0.58% | 0.60% |
| sg13g2_dllrq_1 GATE_N:Q:fall | ramp | 16 | 0.05% | 0.36% | 0.41% | 0.08% | 0.48% | 0.60% |
| sg13g2_dllrq_1 GATE_N:Q:fall | rc | 16 | 0.04% | 0.13% | 0.13% | 0.10% | 0.36% | 0.37% |
| sg13g2_dllrq_1 GATE_N:Q:fall | tail | 16 | 0.05% | 0.18% | 0.20% | 0.10% | 0.28% | 0.30% |
| sg13g2_dllrq_1 RESET_B:Q:fall | plateau | 16 | 0.41% | 0.94% | 0.95% | 0.68% | 3.07% | 4.87% |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp | 16 | 0.33% | 0.67% | 0.73% | 0.58% | 3.07% | 5.02% |
| sg13g2_dllrq_1 RESET_B:Q:fall | rc | 16 | 0.51% | 0.67% | 0.70% | 0.60% | 2.89% | 4.14% |
| sg13g2_dllrq_1 RESET_B:Q:fall | tail | 16 | 0.30% | 0.64% | 0.74% | 0.69% | 2.75% | 3.00% |
| sg13g2_slgcp_1 CLK:GCLK:rise | plateau | 16 | 0.21% | 0.98% | 1.15% | 0.18% | 1.29% | 1.53% |
| sg13g2_slgcp_1 CLK:GCLK:rise | ramp | 16 | 0.37% | 0.69% | 0.93% | 0.23% | 0.83% | 1.18% |
| sg13g2_slgcp_1 CLK:GCLK:rise | rc | 16 | 0.55% | 1.02% | 1.02% | 0.23% | 0.67% | 1.18% |
| sg13g2_slgcp_1 CLK:GCLK:rise | tail | 16 | 0.63% | 1.25% | 1.54% | 0.14% | 0.81% | 1.20% |
| sg13g2_slgcp_1 CLK:GCLK:fall | plateau | 16 | 0.53% | 1.83% | 2.14% | 1.33% | 2.89% | 3.22% |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp | 16 | 0.51% | 1.30% | 1.51% | 1.28% | 4.36% | 6.34% |
| sg13g2_slgcp_1 CLK:GCLK:fall | rc | 16 | 0.47% | 1.16% | 1.29% | 1.33% | 2.11% | 2.45% |
| sg13g2_slgcp_1 CLK:GCLK:fall | tail | 16 | 0.61% | 1.55% | 1.72% | 1.18% | 1.93% | 1.96% |

Arcs above the bar: sg13g2_dllrq_1 RESET_B:Q:fall (5.02%), sg13g2_slgcp_1 CLK:GCLK:fall (6.34%)

## Where the error arises

The worst case of each arc above the bar, run again with the arc's chain nodes recorded (`ifstac.locate`). Per node: its threshold crossing after the input's, and its transition between the slew thresholds (the Liberty header's, as the validation measures the output), direct ngspice against the CSM. A node is off by more than 1% of the arc's delay in crossing or 5% in transition; the earliest node from which every node to the output is off is where the model departs; fit residual is the RMS misfit of that node's capacitance fit on the training runs, relative to its current.

| arc | case | node | crossing SPICE | CSM | transition SPICE | CSM | off | fit residual |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp_20p c1f | qint_b | 25.6 ps | 26.3 ps | 28.3 ps | 26.4 ps | -6.6% | 0.048 |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp_20p c1f | qint | 86.5 ps | 85.2 ps | 38.3 ps | 36.1 ps | -5.7% | 0.086 |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp_20p c1f | Q | 42.9 ps | 43.1 ps | 11.0 ps | 10.4 ps | -5.1% | 0.031 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | CLKb | 185.4 ps | 180.9 ps | 286.6 ps | 267.3 ps | -6.7% | 0.061 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | net5 | 167.7 ps | 168.2 ps | 257.2 ps | 261.7 ps | +1.7% | 0.042 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | CLKbb | 232.2 ps | 228.9 ps | 54.4 ps | 55.9 ps | +2.8% | 0.030 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | net6 | nan ps | 278.3 ps | nan ps | 79.8 ps | +nan% | 0.052 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | int_GATE | nan ps | 311.6 ps | nan ps | 27.3 ps | +nan% | 0.031 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | GCLK | 417.6 ps | 415.1 ps | 226.6 ps | 212.2 ps | -6.4% | 0.032 |

- sg13g2_dllrq_1 RESET_B:Q:fall (ramp_20p, c1f): the model departs at qint_b (the first node of the chain, driven by the pin itself): the stage of qint_b: its current table and fitted capacitances. Fitted C(V) of qint_b at the knots 0..VDD: 5.65/4.86/5.97/3.92/5.59 fF; Miller to RESET_B: 0.99 fF, to qint: 0.86 fF, to Q: 1.09 fF.
- sg13g2_slgcp_1 CLK:GCLK:fall (ramp_2500p, c100f): the model departs at net6 (the node before it, CLKbb, is within the tolerances): the stage of net6: its current table and fitted capacitances. Fitted C(V) of net6 at the knots 0..VDD: 1.85/1.72/3.15/3.52/4.70 fF; Miller to CLKb: 0.53 fF, to CLKbb: 0.88 fF, to int_GATE: 1.07 fF.

Histograms of the signed errors per arc:

![validation_fast_sg13g2_dfrbp_1](figures/validation_fast_sg13g2_dfrbp_1.png)
![validation_fast_sg13g2_dfrbpq_2](figures/validation_fast_sg13g2_dfrbpq_2.png)
![validation_fast_sg13g2_sdfrbp_2](figures/validation_fast_sg13g2_sdfrbp_2.png)
![validation_fast_sg13g2_sdfbbp_1](figures/validation_fast_sg13g2_sdfbbp_1.png)
![validation_fast_sg13g2_dllrq_1](figures/validation_fast_sg13g2_dllrq_1.png)
![validation_fast_sg13g2_slgcp_1](figures/validation_fast_sg13g2_slgcp_1.png)

Generated by `ifstac validate --corner fast --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1 --per-family 8 --loads 2`.
