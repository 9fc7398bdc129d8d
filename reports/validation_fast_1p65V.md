# CSM validation at fast_1p65V

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (0.5 ps print step), 1920 cases: 30 arcs of 6 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner fast_1p65V: mos_ff, 1.65 V, -40 C.

**Result: FAIL.** Worst delay error 3.07%, worst slew error 9.17%; median 0.48% / 0.18%. This run: 2875 ngspice runs and 0 decks reused from the cache, 123.5 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control. An arc's cases start in the states its model stands for (its state group) in turn, its own first: 922 of the 1920 cases in another state of the group than the model's own. The direct runs enter the state with the related pin's own previous edge last, 1.5 ns before the edge, where the cell has one (`ifstac.csm.direct.arc_events`).

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q:rise | plateau | 16 | 0.70% | 1.09% | 1.22% | 0.08% | 1.67% | 5.00% |
| sg13g2_dfrbp_1 CLK:Q:rise | ramp | 16 | 0.72% | 1.09% | 1.20% | 0.08% | 0.64% | 0.83% |
| sg13g2_dfrbp_1 CLK:Q:rise | rc | 16 | 0.69% | 1.11% | 1.20% | 0.08% | 0.57% | 0.67% |
| sg13g2_dfrbp_1 CLK:Q:rise | tail | 16 | 0.70% | 1.19% | 1.24% | 0.09% | 0.39% | 0.47% |
| sg13g2_dfrbp_1 CLK:Q:fall | plateau | 16 | 0.60% | 1.71% | 1.92% | 0.09% | 0.71% | 0.79% |
| sg13g2_dfrbp_1 CLK:Q:fall | ramp | 16 | 0.52% | 1.59% | 1.96% | 0.10% | 0.72% | 0.81% |
| sg13g2_dfrbp_1 CLK:Q:fall | rc | 16 | 0.54% | 1.25% | 1.58% | 0.09% | 0.72% | 0.79% |
| sg13g2_dfrbp_1 CLK:Q:fall | tail | 16 | 0.80% | 1.23% | 1.25% | 0.11% | 0.72% | 0.78% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | plateau | 16 | 0.47% | 1.14% | 1.17% | 0.21% | 1.11% | 2.28% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | ramp | 16 | 0.28% | 1.17% | 1.20% | 0.27% | 0.72% | 0.72% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | rc | 16 | 0.31% | 0.83% | 0.93% | 0.26% | 0.66% | 0.73% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | tail | 16 | 0.44% | 0.89% | 0.99% | 0.19% | 0.69% | 0.69% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | plateau | 16 | 0.52% | 1.27% | 1.52% | 0.54% | 3.21% | 3.70% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | ramp | 16 | 0.45% | 0.98% | 1.58% | 0.80% | 3.01% | 3.04% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc | 16 | 0.40% | 0.82% | 1.21% | 0.58% | 2.77% | 2.78% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | tail | 16 | 0.43% | 0.74% | 0.81% | 0.60% | 2.26% | 2.66% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | plateau | 16 | 0.89% | 1.79% | 1.90% | 0.07% | 1.06% | 1.06% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | ramp | 16 | 0.99% | 1.63% | 1.82% | 0.10% | 1.11% | 1.29% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | rc | 16 | 1.00% | 1.59% | 1.71% | 0.09% | 1.14% | 1.26% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | tail | 16 | 0.94% | 1.55% | 1.73% | 0.09% | 1.14% | 1.18% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.56% | 1.08% | 1.10% | 0.07% | 0.72% | 0.73% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.61% | 0.85% | 0.91% | 0.10% | 0.69% | 0.70% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | rc | 16 | 0.60% | 0.92% | 0.97% | 0.06% | 0.60% | 0.64% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | tail | 16 | 0.59% | 0.82% | 0.88% | 0.08% | 0.55% | 0.58% |
| sg13g2_dfrbpq_2 CLK:Q:rise | plateau | 16 | 0.49% | 2.22% | 2.38% | 0.08% | 2.54% | 2.95% |
| sg13g2_dfrbpq_2 CLK:Q:rise | ramp | 16 | 0.35% | 1.21% | 1.35% | 0.08% | 2.54% | 2.98% |
| sg13g2_dfrbpq_2 CLK:Q:rise | rc | 16 | 0.23% | 0.48% | 0.60% | 0.08% | 2.62% | 2.92% |
| sg13g2_dfrbpq_2 CLK:Q:rise | tail | 16 | 0.30% | 0.45% | 0.46% | 0.06% | 2.65% | 2.72% |
| sg13g2_dfrbpq_2 CLK:Q:fall | plateau | 16 | 0.63% | 1.29% | 1.31% | 0.11% | 0.57% | 0.94% |
| sg13g2_dfrbpq_2 CLK:Q:fall | ramp | 16 | 0.46% | 1.24% | 1.34% | 0.10% | 0.85% | 0.94% |
| sg13g2_dfrbpq_2 CLK:Q:fall | rc | 16 | 0.51% | 1.04% | 1.10% | 0.10% | 0.79% | 0.96% |
| sg13g2_dfrbpq_2 CLK:Q:fall | tail | 16 | 0.76% | 1.02% | 1.07% | 0.11% | 0.87% | 0.93% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | plateau | 16 | 0.78% | 1.31% | 1.36% | 0.19% | 0.89% | 0.90% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | ramp | 16 | 0.82% | 1.18% | 1.20% | 0.17% | 0.72% | 0.93% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | rc | 16 | 0.82% | 1.10% | 1.15% | 0.19% | 0.69% | 0.84% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | tail | 16 | 0.73% | 1.09% | 1.17% | 0.19% | 0.72% | 0.73% |
| sg13g2_sdfrbp_2 CLK:Q:rise | plateau | 16 | 1.93% | 2.97% | 3.06% | 0.34% | 1.20% | 1.63% |
| sg13g2_sdfrbp_2 CLK:Q:rise | ramp | 16 | 1.77% | 2.88% | 3.07% | 0.42% | 1.26% | 1.52% |
| sg13g2_sdfrbp_2 CLK:Q:rise | rc | 16 | 1.78% | 2.69% | 2.88% | 0.35% | 1.23% | 1.37% |
| sg13g2_sdfrbp_2 CLK:Q:rise | tail | 16 | 2.04% | 2.74% | 2.79% | 0.36% | 1.10% | 1.17% |
| sg13g2_sdfrbp_2 CLK:Q:fall | plateau | 16 | 1.35% | 2.64% | 2.77% | 0.64% | 1.14% | 1.31% |
| sg13g2_sdfrbp_2 CLK:Q:fall | ramp | 16 | 1.16% | 2.50% | 2.81% | 0.50% | 1.10% | 1.12% |
| sg13g2_sdfrbp_2 CLK:Q:fall | rc | 16 | 1.19% | 2.07% | 2.38% | 0.49% | 1.09% | 1.15% |
| sg13g2_sdfrbp_2 CLK:Q:fall | tail | 16 | 1.56% | 2.02% | 2.11% | 0.51% | 1.09% | 1.10% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | plateau | 16 | 0.61% | 1.00% | 1.00% | 0.48% | 1.77% | 3.26% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | ramp | 16 | 0.24% | 0.91% | 1.03% | 0.39% | 1.24% | 1.54% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc | 16 | 0.25% | 0.61% | 0.72% | 0.41% | 1.04% | 1.43% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | tail | 16 | 0.39% | 0.79% | 0.84% | 0.46% | 0.96% | 1.01% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau | 16 | 0.36% | 0.57% | 0.58% | 1.26% | 3.95% | 5.37% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | ramp | 16 | 0.29% | 0.56% | 0.59% | 1.02% | 2.88% | 2.89% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | rc | 16 | 0.28% | 0.50% | 0.56% | 1.06% | 2.58% | 2.70% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | tail | 16 | 0.30% | 0.56% | 0.56% | 1.24% | 2.11% | 2.39% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | plateau | 16 | 1.82% | 2.98% | 3.03% | 0.57% | 1.74% | 1.75% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | ramp | 16 | 1.90% | 2.81% | 2.98% | 0.57% | 1.71% | 1.76% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | rc | 16 | 1.87% | 2.67% | 2.79% | 0.55% | 1.71% | 1.75% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | tail | 16 | 1.99% | 2.64% | 2.67% | 0.57% | 1.71% | 1.74% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | plateau | 16 | 0.47% | 0.98% | 1.05% | 0.17% | 1.36% | 1.36% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | ramp | 16 | 0.58% | 0.76% | 0.83% | 0.26% | 1.43% | 1.64% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | rc | 16 | 0.63% | 0.76% | 0.79% | 0.29% | 1.46% | 1.64% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | tail | 16 | 0.55% | 0.70% | 0.86% | 0.38% | 1.54% | 1.65% |
| sg13g2_sdfbbp_1 CLK:Q:rise | plateau | 16 | 0.61% | 1.27% | 1.41% | 0.08% | 1.42% | 1.68% |
| sg13g2_sdfbbp_1 CLK:Q:rise | ramp | 16 | 0.66% | 1.22% | 1.44% | 0.08% | 1.69% | 1.71% |
| sg13g2_sdfbbp_1 CLK:Q:rise | rc | 16 | 0.62% | 1.03% | 1.23% | 0.09% | 1.69% | 1.69% |
| sg13g2_sdfbbp_1 CLK:Q:rise | tail | 16 | 0.73% | 1.05% | 1.10% | 0.09% | 1.70% | 1.71% |
| sg13g2_sdfbbp_1 CLK:Q:fall | plateau | 16 | 0.31% | 1.54% | 1.70% | 0.09% | 1.18% | 1.36% |
| sg13g2_sdfbbp_1 CLK:Q:fall | ramp | 16 | 0.27% | 0.73% | 0.84% | 0.10% | 1.13% | 1.21% |
| sg13g2_sdfbbp_1 CLK:Q:fall | rc | 16 | 0.21% | 0.48% | 0.61% | 0.09% | 1.13% | 1.20% |
| sg13g2_sdfbbp_1 CLK:Q:fall | tail | 16 | 0.27% | 0.50% | 0.54% | 0.09% | 1.13% | 1.14% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | plateau | 16 | 0.05% | 1.71% | 1.91% | 0.15% | 1.27% | 3.63% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | ramp | 16 | 0.11% | 0.72% | 0.86% | 0.11% | 0.56% | 0.67% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | rc | 16 | 0.07% | 0.15% | 0.17% | 0.15% | 0.54% | 0.64% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | tail | 16 | 0.07% | 0.15% | 0.16% | 0.13% | 0.59% | 0.61% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | plateau | 16 | 0.24% | 0.55% | 0.58% | 0.14% | 2.35% | 3.05% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | ramp | 16 | 0.30% | 0.54% | 0.56% | 0.12% | 2.11% | 2.13% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | rc | 16 | 0.24% | 0.38% | 0.39% | 0.12% | 2.10% | 2.11% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | tail | 16 | 0.25% | 0.41% | 0.42% | 0.12% | 2.09% | 2.10% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | plateau | 16 | 0.62% | 1.21% | 1.34% | 0.11% | 1.25% | 1.29% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | ramp | 16 | 0.53% | 1.15% | 1.36% | 0.10% | 1.31% | 1.34% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | rc | 16 | 0.52% | 0.94% | 1.14% | 0.10% | 1.27% | 1.32% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | tail | 16 | 0.59% | 0.88% | 0.91% | 0.11% | 1.30% | 1.32% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.18% | 0.35% | 0.42% | 0.30% | 1.02% | 1.25% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.16% | 0.35% | 0.39% | 0.30% | 0.99% | 1.13% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | rc | 16 | 0.17% | 0.32% | 0.33% | 0.24% | 1.01% | 1.12% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | tail | 16 | 0.15% | 0.29% | 0.35% | 0.23% | 0.98% | 1.01% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | plateau | 16 | 1.24% | 2.13% | 2.20% | 0.04% | 1.33% | 1.68% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | ramp | 16 | 1.15% | 2.11% | 2.13% | 0.06% | 1.70% | 1.71% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | rc | 16 | 1.45% | 2.00% | 2.15% | 0.05% | 1.24% | 1.76% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | tail | 16 | 1.44% | 2.22% | 2.23% | 0.05% | 1.46% | 1.73% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau | 16 | 0.75% | 1.35% | 1.45% | 0.90% | 5.26% | 6.98% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | ramp | 16 | 0.62% | 1.17% | 1.17% | 1.20% | 4.76% | 4.83% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | rc | 16 | 0.79% | 1.04% | 1.05% | 1.00% | 4.76% | 5.06% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | tail | 16 | 0.74% | 1.13% | 1.38% | 1.08% | 5.36% | 6.09% |
| sg13g2_dllrq_1 D:Q:rise | plateau | 16 | 0.32% | 1.67% | 1.83% | 0.09% | 1.46% | 1.61% |
| sg13g2_dllrq_1 D:Q:rise | ramp | 16 | 0.36% | 0.89% | 1.04% | 0.09% | 1.49% | 1.65% |
| sg13g2_dllrq_1 D:Q:rise | rc | 16 | 0.21% | 0.39% | 0.42% | 0.09% | 1.50% | 1.58% |
| sg13g2_dllrq_1 D:Q:rise | tail | 16 | 0.23% | 0.44% | 0.45% | 0.09% | 1.47% | 1.49% |
| sg13g2_dllrq_1 D:Q:fall | plateau | 16 | 0.10% | 1.19% | 1.32% | 0.05% | 0.43% | 0.71% |
| sg13g2_dllrq_1 D:Q:fall | ramp | 16 | 0.13% | 0.66% | 0.74% | 0.06% | 0.51% | 0.72% |
| sg13g2_dllrq_1 D:Q:fall | rc | 16 | 0.10% | 0.26% | 0.31% | 0.05% | 0.46% | 0.65% |
| sg13g2_dllrq_1 D:Q:fall | tail | 16 | 0.21% | 0.32% | 0.32% | 0.05% | 0.57% | 0.60% |
| sg13g2_dllrq_1 GATE_N:Q:rise | plateau | 16 | 0.27% | 0.57% | 0.60% | 0.05% | 1.18% | 1.19% |
| sg13g2_dllrq_1 GATE_N:Q:rise | ramp | 16 | 0.35% | 0.49% | 0.62% | 0.05% | 1.16% | 1.17% |
| sg13g2_dllrq_1 GATE_N:Q:rise | rc | 16 | 0.28% | 0.42% | 0.42% | 0.04% | 1.19% | 1.19% |
| sg13g2_dllrq_1 GATE_N:Q:rise | tail | 16 | 0.22% | 0.36% | 0.37% | 0.04% | 1.17% | 1.19% |
| sg13g2_dllrq_1 GATE_N:Q:fall | plateau | 16 | 0.44% | 0.62% | 0.65% | 0.10% | 1.87% | 1.90% |
| sg13g2_dllrq_1 GATE_N:Q:fall | ramp | 16 | 0.37% | 0.75% | 0.85% | 0.06% | 1.43% | 1.85% |
| sg13g2_dllrq_1 GATE_N:Q:fall | rc | 16 | 0.27% | 0.54% | 0.57% | 0.07% | 1.40% | 1.74% |
| sg13g2_dllrq_1 GATE_N:Q:fall | tail | 16 | 0.39% | 0.59% | 0.61% | 0.07% | 1.52% | 1.57% |
| sg13g2_dllrq_1 RESET_B:Q:fall | plateau | 16 | 0.56% | 1.19% | 1.22% | 0.91% | 4.72% | 5.59% |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp | 16 | 0.48% | 0.75% | 0.95% | 0.78% | 4.13% | 5.73% |
| sg13g2_dllrq_1 RESET_B:Q:fall | rc | 16 | 0.44% | 0.71% | 0.81% | 0.50% | 4.28% | 5.07% |
| sg13g2_dllrq_1 RESET_B:Q:fall | tail | 16 | 0.44% | 0.76% | 0.95% | 0.63% | 4.48% | 4.68% |
| sg13g2_slgcp_1 CLK:GCLK:rise | plateau | 16 | 0.69% | 2.00% | 2.15% | 0.35% | 0.84% | 1.00% |
| sg13g2_slgcp_1 CLK:GCLK:rise | ramp | 16 | 0.47% | 1.04% | 1.04% | 0.38% | 0.75% | 0.77% |
| sg13g2_slgcp_1 CLK:GCLK:rise | rc | 16 | 0.61% | 1.30% | 1.37% | 0.24% | 0.59% | 0.63% |
| sg13g2_slgcp_1 CLK:GCLK:rise | tail | 16 | 0.78% | 1.60% | 1.90% | 0.23% | 0.61% | 0.65% |
| sg13g2_slgcp_1 CLK:GCLK:fall | plateau | 16 | 0.59% | 1.79% | 2.24% | 0.72% | 5.31% | 6.51% |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp | 16 | 0.46% | 1.36% | 1.73% | 0.97% | 6.60% | 9.17% |
| sg13g2_slgcp_1 CLK:GCLK:fall | rc | 16 | 0.41% | 0.76% | 0.83% | 0.87% | 3.57% | 4.06% |
| sg13g2_slgcp_1 CLK:GCLK:fall | tail | 16 | 0.49% | 1.10% | 1.38% | 0.98% | 2.75% | 2.90% |

Arcs above the bar: sg13g2_dllrq_1 RESET_B:Q:fall (5.73%), sg13g2_sdfbbp_1 SET_B:Q_N:fall (6.98%), sg13g2_sdfrbp_2 CLK:Q_N:fall (5.37%), sg13g2_slgcp_1 CLK:GCLK:fall (9.17%)

## Where the error arises

The worst case of each arc above the bar, run again with the arc's chain nodes recorded (`ifstac.locate`). Per node: its threshold crossing after the input's, and its transition between the slew thresholds (the Liberty header's, as the validation measures the output), direct ngspice against the CSM. A node is off by more than 1% of the arc's delay in crossing or 5% in transition; the earliest node from which every node to the output is off is where the model departs; fit residual is the RMS misfit of that node's capacitance fit on the training runs, relative to its current.

| arc | case | node | crossing SPICE | CSM | transition SPICE | CSM | off | fit residual |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp_20p c1f | qint_b | 20.3 ps | 20.7 ps | 24.8 ps | 23.1 ps | -6.7% | 0.049 |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp_20p c1f | qint | 62.2 ps | 61.4 ps | 28.5 ps | 26.3 ps | -7.7% | 0.076 |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp_20p c1f | Q | 31.6 ps | 31.8 ps | 8.3 ps | 7.8 ps | -5.7% | 0.040 |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau_0.53_193p c1f | DbLatchM | 130.7 ps | 129.3 ps | 173.6 ps | 172.5 ps | -0.7% | 0.047 |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau_0.53_193p c1f | pre_q | 201.5 ps | 200.8 ps | 176.3 ps | 174.4 ps | -1.0% | 0.056 |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau_0.53_193p c1f | DbbLatch2 | 236.5 ps | 235.8 ps | 32.3 ps | 31.6 ps | -2.1% | 0.080 |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau_0.53_193p c1f | Q_N | 214.7 ps | 214.3 ps | 13.2 ps | 14.1 ps | +6.8% | 0.038 |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau_0.53_193p c1f | clkneg | 102.2 ps | 102.7 ps | 178.7 ps | 178.4 ps | -0.2% | 0.019 |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau_0.53_193p c1f | clkpos | 139.3 ps | 139.6 ps | 53.0 ps | 53.9 ps | +1.6% | 0.038 |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau_0.53_193p c1f | net5 | 197.3 ps | 195.3 ps | 117.3 ps | 122.3 ps | +4.3% | 0.053 |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau_0.53_193p c1f | Q_N | 214.5 ps | 213.5 ps | 22.3 ps | 23.5 ps | +5.3% | 0.036 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | CLKb | 185.2 ps | 181.4 ps | 257.6 ps | 241.0 ps | -6.4% | 0.072 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | net5 | 138.5 ps | 140.0 ps | 251.9 ps | 256.9 ps | +2.0% | 0.056 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | CLKbb | 207.4 ps | 204.9 ps | 46.6 ps | 48.0 ps | +2.9% | 0.028 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | net6 | nan ps | 241.5 ps | nan ps | 62.8 ps | +nan% | 0.052 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | int_GATE | nan ps | 262.7 ps | nan ps | 20.5 ps | +nan% | 0.027 |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp_2500p c100f | GCLK | 330.2 ps | 324.5 ps | 184.2 ps | 167.3 ps | -9.2% | 0.041 |

- sg13g2_dllrq_1 RESET_B:Q:fall (ramp_20p, c1f): the model departs at qint_b (the first node of the chain, driven by the pin itself): the stage of qint_b: its current table and fitted capacitances. Fitted C(V) of qint_b at the knots 0..VDD: 5.84/5.44/6.45/4.26/5.89 fF; Miller to RESET_B: 0.85 fF, to qint: 0.79 fF, to Q: 1.08 fF.
- sg13g2_sdfbbp_1 SET_B:Q_N:fall (plateau_0.53_193p, c1f): the model departs at Q_N (the node before it, DbbLatch2, is within the tolerances): the output stage: I(vint, out) and the output's fitted C(V) and Miller capacitance. Fitted C(V) of Q_N at the knots 0..VDD: 0.38/0.00/0.18/0.47/0.63 fF; Miller to pre_q (at the knots): 1.24/1.56/1.42/1.20/1.48 fF.
- sg13g2_sdfrbp_2 CLK:Q_N:fall (plateau_0.53_193p, c1f): the model departs at Q_N (the node before it, net5, is within the tolerances): the output stage: I(vint, out) and the output's fitted C(V) and Miller capacitance. Fitted C(V) of Q_N at the knots 0..VDD: 0.35/0.00/0.00/0.69/0.99 fF; Miller to net5 (at the knots): 2.20/2.43/2.48/1.93/2.58 fF.
- sg13g2_slgcp_1 CLK:GCLK:fall (ramp_2500p, c100f): the model departs at net6 (the node before it, CLKbb, is within the tolerances): the stage of net6: its current table and fitted capacitances. Fitted C(V) of net6 at the knots 0..VDD: 2.24/1.64/3.36/3.79/4.47 fF; Miller to CLKb: 0.54 fF, to CLKbb: 0.87 fF, to int_GATE: 1.08 fF.

Histograms of the signed errors per arc:

![validation_fast_1p65V_sg13g2_dfrbp_1](figures/validation_fast_1p65V_sg13g2_dfrbp_1.png)
![validation_fast_1p65V_sg13g2_dfrbpq_2](figures/validation_fast_1p65V_sg13g2_dfrbpq_2.png)
![validation_fast_1p65V_sg13g2_sdfrbp_2](figures/validation_fast_1p65V_sg13g2_sdfrbp_2.png)
![validation_fast_1p65V_sg13g2_sdfbbp_1](figures/validation_fast_1p65V_sg13g2_sdfbbp_1.png)
![validation_fast_1p65V_sg13g2_dllrq_1](figures/validation_fast_1p65V_sg13g2_dllrq_1.png)
![validation_fast_1p65V_sg13g2_slgcp_1](figures/validation_fast_1p65V_sg13g2_slgcp_1.png)

Generated by `ifstac validate --corner fast_1p65V --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1 --per-family 8 --loads 2`.
