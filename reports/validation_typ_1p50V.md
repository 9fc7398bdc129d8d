# CSM validation at typ_1p50V

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (1 ps print step), 1920 cases: 30 arcs of 6 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner typ_1p50V: mos_tt, 1.5 V, 25 C.

**Result: FAIL.** Worst delay error 3.48%, worst slew error 6.51%; median 0.45% / 0.19%. This run: 2873 ngspice runs and 0 decks reused from the cache, 66.4 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control. An arc's cases start in the states its model stands for (its state group) in turn, its own first: 922 of the 1920 cases in another state of the group than the model's own. The direct runs enter the state with the related pin's own previous edge last, 1.5 ns before the edge, where the cell has one (`ifstac.csm.direct.arc_events`).

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q:rise | plateau | 16 | 0.77% | 1.28% | 1.44% | 0.08% | 0.82% | 0.87% |
| sg13g2_dfrbp_1 CLK:Q:rise | ramp | 16 | 0.74% | 1.29% | 1.42% | 0.08% | 0.89% | 1.06% |
| sg13g2_dfrbp_1 CLK:Q:rise | rc | 16 | 0.81% | 1.31% | 1.39% | 0.08% | 0.93% | 1.02% |
| sg13g2_dfrbp_1 CLK:Q:rise | tail | 16 | 0.84% | 1.39% | 1.45% | 0.08% | 0.93% | 0.95% |
| sg13g2_dfrbp_1 CLK:Q:fall | plateau | 16 | 0.42% | 1.06% | 1.20% | 0.07% | 0.80% | 0.89% |
| sg13g2_dfrbp_1 CLK:Q:fall | ramp | 16 | 0.27% | 1.03% | 1.24% | 0.07% | 0.77% | 0.83% |
| sg13g2_dfrbp_1 CLK:Q:fall | rc | 16 | 0.27% | 0.74% | 0.96% | 0.06% | 0.90% | 1.00% |
| sg13g2_dfrbp_1 CLK:Q:fall | tail | 16 | 0.41% | 0.63% | 0.63% | 0.06% | 0.86% | 0.99% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | plateau | 16 | 0.29% | 0.90% | 0.96% | 0.36% | 0.92% | 0.95% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | ramp | 16 | 0.15% | 0.90% | 0.99% | 0.32% | 1.01% | 1.40% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | rc | 16 | 0.15% | 0.63% | 0.77% | 0.32% | 1.08% | 1.37% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | tail | 16 | 0.23% | 0.54% | 0.72% | 0.36% | 1.14% | 1.20% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | plateau | 16 | 0.43% | 0.78% | 0.98% | 0.40% | 2.36% | 2.53% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | ramp | 16 | 0.38% | 0.75% | 1.02% | 0.50% | 2.38% | 2.53% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc | 16 | 0.45% | 0.70% | 0.75% | 0.35% | 2.24% | 2.37% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | tail | 16 | 0.48% | 0.68% | 0.69% | 0.38% | 1.87% | 2.14% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | plateau | 16 | 1.14% | 1.84% | 1.95% | 0.05% | 0.73% | 0.73% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | ramp | 16 | 1.07% | 1.76% | 1.87% | 0.05% | 0.72% | 0.78% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | rc | 16 | 1.13% | 1.73% | 1.75% | 0.06% | 0.75% | 0.76% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | tail | 16 | 1.10% | 1.72% | 1.73% | 0.06% | 0.76% | 0.76% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.73% | 1.15% | 1.15% | 0.14% | 0.31% | 0.31% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.73% | 0.99% | 1.07% | 0.13% | 0.36% | 0.46% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | rc | 16 | 0.75% | 1.05% | 1.07% | 0.15% | 0.33% | 0.37% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | tail | 16 | 0.77% | 1.02% | 1.10% | 0.11% | 0.35% | 0.38% |
| sg13g2_dfrbpq_2 CLK:Q:rise | plateau | 16 | 0.18% | 0.31% | 0.38% | 0.16% | 2.20% | 2.28% |
| sg13g2_dfrbpq_2 CLK:Q:rise | ramp | 16 | 0.20% | 0.54% | 0.61% | 0.16% | 2.24% | 2.49% |
| sg13g2_dfrbpq_2 CLK:Q:rise | rc | 16 | 0.10% | 0.21% | 0.24% | 0.13% | 2.36% | 2.49% |
| sg13g2_dfrbpq_2 CLK:Q:rise | tail | 16 | 0.10% | 0.20% | 0.22% | 0.14% | 2.31% | 2.48% |
| sg13g2_dfrbpq_2 CLK:Q:fall | plateau | 16 | 0.41% | 0.99% | 1.03% | 0.10% | 0.40% | 0.44% |
| sg13g2_dfrbpq_2 CLK:Q:fall | ramp | 16 | 0.31% | 0.96% | 1.06% | 0.10% | 0.40% | 0.50% |
| sg13g2_dfrbpq_2 CLK:Q:fall | rc | 16 | 0.32% | 0.75% | 0.84% | 0.12% | 0.48% | 0.54% |
| sg13g2_dfrbpq_2 CLK:Q:fall | tail | 16 | 0.48% | 0.66% | 0.67% | 0.09% | 0.41% | 0.41% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | plateau | 16 | 0.87% | 1.30% | 1.33% | 0.18% | 0.38% | 0.41% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | ramp | 16 | 0.85% | 1.21% | 1.25% | 0.19% | 0.47% | 0.59% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | rc | 16 | 0.88% | 1.13% | 1.26% | 0.20% | 0.51% | 0.58% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | tail | 16 | 0.88% | 1.17% | 1.20% | 0.20% | 0.47% | 0.55% |
| sg13g2_sdfrbp_2 CLK:Q:rise | plateau | 16 | 2.16% | 3.33% | 3.47% | 0.36% | 1.01% | 1.03% |
| sg13g2_sdfrbp_2 CLK:Q:rise | ramp | 16 | 2.02% | 3.25% | 3.48% | 0.38% | 1.08% | 1.08% |
| sg13g2_sdfrbp_2 CLK:Q:rise | rc | 16 | 2.04% | 3.03% | 3.27% | 0.36% | 1.08% | 1.15% |
| sg13g2_sdfrbp_2 CLK:Q:rise | tail | 16 | 2.29% | 3.04% | 3.06% | 0.36% | 1.10% | 1.10% |
| sg13g2_sdfrbp_2 CLK:Q:fall | plateau | 16 | 1.09% | 1.97% | 2.09% | 0.64% | 1.63% | 1.72% |
| sg13g2_sdfrbp_2 CLK:Q:fall | ramp | 16 | 0.89% | 1.91% | 2.12% | 0.63% | 1.72% | 1.79% |
| sg13g2_sdfrbp_2 CLK:Q:fall | rc | 16 | 0.91% | 1.56% | 1.80% | 0.64% | 1.79% | 1.81% |
| sg13g2_sdfrbp_2 CLK:Q:fall | tail | 16 | 1.14% | 1.45% | 1.48% | 0.63% | 1.65% | 1.70% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | plateau | 16 | 0.38% | 0.79% | 0.81% | 0.47% | 1.85% | 1.93% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | ramp | 16 | 0.16% | 0.78% | 0.82% | 0.45% | 1.98% | 2.29% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc | 16 | 0.16% | 0.51% | 0.59% | 0.49% | 2.05% | 2.33% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | tail | 16 | 0.25% | 0.58% | 0.61% | 0.47% | 2.10% | 2.20% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau | 16 | 0.33% | 0.61% | 0.61% | 1.20% | 2.02% | 2.12% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | ramp | 16 | 0.26% | 0.55% | 0.55% | 1.06% | 2.00% | 2.14% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | rc | 16 | 0.33% | 0.57% | 0.58% | 0.97% | 1.89% | 1.95% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | tail | 16 | 0.39% | 0.58% | 0.59% | 1.10% | 1.53% | 1.68% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | plateau | 16 | 2.06% | 3.00% | 3.08% | 0.65% | 1.18% | 1.21% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | ramp | 16 | 2.02% | 2.85% | 3.03% | 0.62% | 1.19% | 1.20% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | rc | 16 | 2.02% | 2.67% | 2.81% | 0.63% | 1.14% | 1.18% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | tail | 16 | 2.10% | 2.72% | 2.72% | 0.65% | 1.17% | 1.18% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | plateau | 16 | 0.72% | 1.05% | 1.18% | 0.49% | 2.34% | 2.35% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | ramp | 16 | 0.63% | 0.96% | 1.02% | 0.46% | 2.43% | 2.58% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | rc | 16 | 0.75% | 0.96% | 1.03% | 0.44% | 2.42% | 2.53% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | tail | 16 | 0.72% | 0.88% | 0.89% | 0.47% | 2.45% | 2.48% |
| sg13g2_sdfbbp_1 CLK:Q:rise | plateau | 16 | 0.83% | 1.38% | 1.53% | 0.10% | 1.85% | 1.94% |
| sg13g2_sdfbbp_1 CLK:Q:rise | ramp | 16 | 0.79% | 1.36% | 1.56% | 0.10% | 1.79% | 1.79% |
| sg13g2_sdfbbp_1 CLK:Q:rise | rc | 16 | 0.76% | 1.20% | 1.41% | 0.10% | 1.86% | 1.95% |
| sg13g2_sdfbbp_1 CLK:Q:rise | tail | 16 | 0.86% | 1.23% | 1.31% | 0.10% | 1.88% | 1.96% |
| sg13g2_sdfbbp_1 CLK:Q:fall | plateau | 16 | 0.27% | 0.52% | 0.62% | 0.05% | 1.86% | 1.87% |
| sg13g2_sdfbbp_1 CLK:Q:fall | ramp | 16 | 0.24% | 0.51% | 0.64% | 0.06% | 1.85% | 1.87% |
| sg13g2_sdfbbp_1 CLK:Q:fall | rc | 16 | 0.23% | 0.44% | 0.55% | 0.04% | 1.79% | 1.81% |
| sg13g2_sdfbbp_1 CLK:Q:fall | tail | 16 | 0.30% | 0.48% | 0.53% | 0.04% | 1.85% | 1.88% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | plateau | 16 | 0.18% | 0.30% | 0.30% | 0.09% | 1.18% | 1.18% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | ramp | 16 | 0.14% | 0.30% | 0.32% | 0.10% | 1.20% | 1.24% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | rc | 16 | 0.14% | 0.24% | 0.24% | 0.09% | 1.21% | 1.24% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | tail | 16 | 0.18% | 0.29% | 0.31% | 0.09% | 1.25% | 1.26% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | plateau | 16 | 0.30% | 0.46% | 0.50% | 0.19% | 1.64% | 1.65% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | ramp | 16 | 0.23% | 0.48% | 0.50% | 0.18% | 1.62% | 1.63% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | rc | 16 | 0.23% | 0.38% | 0.38% | 0.19% | 1.63% | 1.63% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | tail | 16 | 0.28% | 0.40% | 0.44% | 0.19% | 1.59% | 1.61% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | plateau | 16 | 0.36% | 0.65% | 0.76% | 0.06% | 0.49% | 0.53% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | ramp | 16 | 0.31% | 0.63% | 0.76% | 0.06% | 0.68% | 0.71% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | rc | 16 | 0.29% | 0.53% | 0.66% | 0.05% | 0.68% | 0.69% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | tail | 16 | 0.31% | 0.50% | 0.53% | 0.06% | 0.71% | 0.72% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.10% | 0.24% | 0.24% | 0.18% | 1.57% | 1.58% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.09% | 0.21% | 0.23% | 0.18% | 1.54% | 1.71% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | rc | 16 | 0.10% | 0.17% | 0.19% | 0.21% | 1.61% | 1.71% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | tail | 16 | 0.09% | 0.15% | 0.16% | 0.12% | 1.62% | 1.72% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | plateau | 16 | 1.02% | 1.80% | 1.86% | 0.05% | 1.09% | 1.24% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | ramp | 16 | 1.08% | 1.64% | 1.75% | 0.06% | 0.77% | 1.28% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | rc | 16 | 1.09% | 1.64% | 1.65% | 0.04% | 0.93% | 1.19% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | tail | 16 | 1.07% | 1.71% | 1.75% | 0.05% | 1.14% | 1.41% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau | 16 | 0.71% | 1.17% | 1.22% | 1.12% | 3.63% | 3.89% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | ramp | 16 | 0.47% | 1.06% | 1.23% | 1.28% | 3.64% | 3.87% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | rc | 16 | 0.68% | 0.89% | 0.98% | 1.09% | 3.11% | 3.21% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | tail | 16 | 0.52% | 0.92% | 1.16% | 0.94% | 3.79% | 3.87% |
| sg13g2_dllrq_1 D:Q:rise | plateau | 16 | 0.24% | 1.37% | 1.49% | 0.04% | 1.80% | 2.36% |
| sg13g2_dllrq_1 D:Q:rise | ramp | 16 | 0.72% | 1.41% | 1.60% | 0.04% | 1.65% | 1.74% |
| sg13g2_dllrq_1 D:Q:rise | rc | 16 | 0.68% | 1.09% | 1.14% | 0.04% | 1.68% | 1.69% |
| sg13g2_dllrq_1 D:Q:rise | tail | 16 | 0.46% | 0.99% | 1.01% | 0.03% | 1.67% | 1.78% |
| sg13g2_dllrq_1 D:Q:fall | plateau | 16 | 0.25% | 0.83% | 0.92% | 0.05% | 0.26% | 0.70% |
| sg13g2_dllrq_1 D:Q:fall | ramp | 16 | 0.37% | 1.07% | 1.26% | 0.06% | 0.30% | 0.31% |
| sg13g2_dllrq_1 D:Q:fall | rc | 16 | 0.33% | 0.56% | 0.58% | 0.05% | 0.26% | 0.26% |
| sg13g2_dllrq_1 D:Q:fall | tail | 16 | 0.06% | 0.42% | 0.45% | 0.05% | 0.19% | 0.20% |
| sg13g2_dllrq_1 GATE_N:Q:rise | plateau | 16 | 0.34% | 0.55% | 0.60% | 0.04% | 1.66% | 1.66% |
| sg13g2_dllrq_1 GATE_N:Q:rise | ramp | 16 | 0.33% | 0.51% | 0.61% | 0.04% | 1.67% | 1.72% |
| sg13g2_dllrq_1 GATE_N:Q:rise | rc | 16 | 0.30% | 0.44% | 0.44% | 0.03% | 1.74% | 1.74% |
| sg13g2_dllrq_1 GATE_N:Q:rise | tail | 16 | 0.28% | 0.40% | 0.41% | 0.03% | 1.68% | 1.72% |
| sg13g2_dllrq_1 GATE_N:Q:fall | plateau | 16 | 0.08% | 0.18% | 0.18% | 0.13% | 0.94% | 0.94% |
| sg13g2_dllrq_1 GATE_N:Q:fall | ramp | 16 | 0.11% | 0.41% | 0.48% | 0.12% | 0.78% | 0.94% |
| sg13g2_dllrq_1 GATE_N:Q:fall | rc | 16 | 0.08% | 0.12% | 0.13% | 0.13% | 0.65% | 0.84% |
| sg13g2_dllrq_1 GATE_N:Q:fall | tail | 16 | 0.08% | 0.18% | 0.19% | 0.13% | 0.74% | 0.77% |
| sg13g2_dllrq_1 RESET_B:Q:fall | plateau | 16 | 0.52% | 1.06% | 1.10% | 0.66% | 3.59% | 5.23% |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp | 16 | 0.46% | 0.73% | 0.88% | 0.65% | 3.58% | 5.24% |
| sg13g2_dllrq_1 RESET_B:Q:fall | rc | 16 | 0.57% | 0.67% | 0.70% | 0.58% | 3.44% | 4.33% |
| sg13g2_dllrq_1 RESET_B:Q:fall | tail | 16 | 0.42% | 0.69% | 0.81% | 0.64% | 3.40% | 3.60% |
| sg13g2_slgcp_1 CLK:GCLK:rise | plateau | 16 | 0.25% | 1.05% | 1.23% | 0.18% | 1.43% | 2.15% |
| sg13g2_slgcp_1 CLK:GCLK:rise | ramp | 16 | 0.33% | 0.70% | 0.95% | 0.31% | 0.84% | 0.98% |
| sg13g2_slgcp_1 CLK:GCLK:rise | rc | 16 | 0.48% | 0.97% | 1.05% | 0.13% | 0.62% | 1.01% |
| sg13g2_slgcp_1 CLK:GCLK:rise | tail | 16 | 0.60% | 1.21% | 1.43% | 0.14% | 0.62% | 0.89% |
| sg13g2_slgcp_1 CLK:GCLK:fall | plateau | 16 | 0.53% | 1.48% | 1.79% | 1.00% | 2.76% | 3.67% |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp | 16 | 0.56% | 1.14% | 1.23% | 1.24% | 4.72% | 6.51% |
| sg13g2_slgcp_1 CLK:GCLK:fall | rc | 16 | 0.48% | 1.00% | 1.01% | 1.13% | 1.96% | 2.77% |
| sg13g2_slgcp_1 CLK:GCLK:fall | tail | 16 | 0.57% | 1.37% | 1.50% | 1.12% | 1.75% | 2.08% |

Arcs above the bar: sg13g2_dllrq_1 RESET_B:Q:fall (5.24%), sg13g2_slgcp_1 CLK:GCLK:fall (6.51%)

## Where the error arises

The worst case of each arc above the bar, run again with the arc's chain nodes recorded (`ifstac.locate`). Per node: its threshold crossing after the input's, and its transition between the slew thresholds (the Liberty header's, as the validation measures the output), direct ngspice against the CSM. A node is off by more than 1% of the arc's delay in crossing or 5% in transition; the earliest node from which every node to the output is off is where the model departs; fit residual is the RMS misfit of that node's capacitance fit on the training runs, relative to its current.

| arc | case | node | crossing SPICE | CSM | transition SPICE | CSM | off | fit residual |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp_20p c1f | qint_b | 27.0 ps | 27.7 ps | 33.9 ps | 31.6 ps | -6.7% | 0.051 |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp_20p c1f | qint | 87.1 ps | 85.7 ps | 37.9 ps | 35.7 ps | -5.8% | 0.083 |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp_20p c1f | Q | 44.2 ps | 44.4 ps | 11.8 ps | 11.2 ps | -5.2% | 0.034 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | CLKb | 217.6 ps | 213.3 ps | 282.5 ps | 264.5 ps | -6.4% | 0.059 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | net5 | 189.2 ps | 190.4 ps | 259.2 ps | 264.1 ps | +1.9% | 0.050 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | CLKbb | 253.5 ps | 250.6 ps | 53.7 ps | 55.2 ps | +2.9% | 0.030 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | net6 | nan ps | 301.3 ps | nan ps | 88.4 ps | +nan% | 0.054 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | int_GATE | nan ps | 333.3 ps | nan ps | 28.7 ps | +nan% | 0.029 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | GCLK | 442.7 ps | 438.8 ps | 239.1 ps | 223.5 ps | -6.5% | 0.036 |

- sg13g2_dllrq_1 RESET_B:Q:fall (ramp_20p, c1f): the model departs at qint_b (the first node of the chain, driven by the pin itself): the stage of qint_b: its current table and fitted capacitances. Fitted C(V) of qint_b at the knots 0..VDD: 5.65/4.94/6.10/3.90/5.80 fF; Miller to RESET_B: 0.95 fF, to qint: 0.79 fF, to Q: 1.04 fF.
- sg13g2_slgcp_1 CLK:GCLK:fall (ramp_2500p, c100f): the model departs at net6 (the node before it, CLKbb, is within the tolerances): the stage of net6: its current table and fitted capacitances. Fitted C(V) of net6 at the knots 0..VDD: 1.80/1.63/3.34/3.74/4.68 fF; Miller to CLKb: 0.50 fF, to CLKbb: 0.84 fF, to int_GATE: 1.03 fF.

Histograms of the signed errors per arc:

![validation_typ_1p50V_sg13g2_dfrbp_1](figures/validation_typ_1p50V_sg13g2_dfrbp_1.png)
![validation_typ_1p50V_sg13g2_dfrbpq_2](figures/validation_typ_1p50V_sg13g2_dfrbpq_2.png)
![validation_typ_1p50V_sg13g2_sdfrbp_2](figures/validation_typ_1p50V_sg13g2_sdfrbp_2.png)
![validation_typ_1p50V_sg13g2_sdfbbp_1](figures/validation_typ_1p50V_sg13g2_sdfbbp_1.png)
![validation_typ_1p50V_sg13g2_dllrq_1](figures/validation_typ_1p50V_sg13g2_dllrq_1.png)
![validation_typ_1p50V_sg13g2_slgcp_1](figures/validation_typ_1p50V_sg13g2_slgcp_1.png)

Generated by `ifstac validate --corner typ_1p50V --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1 --per-family 8 --loads 2`.
