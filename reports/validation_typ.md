# CSM validation at typ

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (2 ps print step), 2112 cases: 33 arcs of 6 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner typ: mos_tt, 1.2 V, 25 C.

**Result: FAIL.** Worst delay error 7.47%, worst slew error 26.46%; median 0.47% / 0.20%. This run: 309 ngspice runs and 2874 decks reused from the cache, 4.7 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control. An arc's cases start in the states its model stands for (its state group) in turn, its own first: 1034 of the 2112 cases in another state of the group than the model's own. The direct runs enter the state with the related pin's own previous edge last, 1.5 ns before the edge, where the cell has one (`ifstac.csm.direct.arc_events`).

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q:rise | plateau | 16 | 0.84% | 1.34% | 1.56% | 0.11% | 2.23% | 2.28% |
| sg13g2_dfrbp_1 CLK:Q:rise | ramp | 16 | 0.81% | 1.40% | 1.55% | 0.11% | 2.17% | 2.18% |
| sg13g2_dfrbp_1 CLK:Q:rise | rc | 16 | 0.89% | 1.41% | 1.51% | 0.11% | 2.46% | 2.48% |
| sg13g2_dfrbp_1 CLK:Q:rise | tail | 16 | 0.93% | 1.49% | 1.54% | 0.11% | 2.35% | 2.40% |
| sg13g2_dfrbp_1 CLK:Q:fall | plateau | 16 | 0.33% | 0.63% | 0.70% | 0.09% | 1.18% | 1.19% |
| sg13g2_dfrbp_1 CLK:Q:fall | ramp | 16 | 0.20% | 0.64% | 0.73% | 0.09% | 1.20% | 1.47% |
| sg13g2_dfrbp_1 CLK:Q:fall | rc | 16 | 0.19% | 0.46% | 0.57% | 0.08% | 1.37% | 1.52% |
| sg13g2_dfrbp_1 CLK:Q:fall | tail | 16 | 0.24% | 0.36% | 0.36% | 0.08% | 1.18% | 1.29% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | plateau | 16 | 0.32% | 0.84% | 0.89% | 0.66% | 1.96% | 2.09% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | ramp | 16 | 0.16% | 0.78% | 0.92% | 0.66% | 1.98% | 2.08% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | rc | 16 | 0.12% | 0.56% | 0.76% | 0.66% | 2.07% | 2.10% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | tail | 16 | 0.15% | 0.57% | 0.68% | 0.66% | 2.11% | 2.13% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | plateau | 16 | 0.39% | 0.60% | 0.71% | 0.45% | 1.68% | 1.73% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | ramp | 16 | 0.39% | 0.48% | 0.50% | 0.38% | 1.57% | 1.66% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc | 16 | 0.45% | 0.55% | 0.57% | 0.39% | 1.55% | 1.67% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | tail | 16 | 0.48% | 0.60% | 0.60% | 0.45% | 1.63% | 1.71% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | plateau | 16 | 1.14% | 1.70% | 1.84% | 0.21% | 1.33% | 1.34% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | ramp | 16 | 1.08% | 1.60% | 1.79% | 0.20% | 1.27% | 1.31% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | rc | 16 | 1.13% | 1.58% | 1.66% | 0.21% | 1.34% | 1.39% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | tail | 16 | 1.10% | 1.61% | 1.66% | 0.21% | 1.29% | 1.34% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.60% | 0.80% | 0.87% | 0.19% | 1.91% | 1.93% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.68% | 0.85% | 0.90% | 0.21% | 1.94% | 2.07% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | rc | 16 | 0.66% | 0.92% | 0.92% | 0.24% | 1.98% | 2.04% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | tail | 16 | 0.65% | 0.90% | 0.94% | 0.24% | 2.01% | 2.01% |
| sg13g2_dfrbpq_2 CLK:Q:rise | plateau | 16 | 0.25% | 0.46% | 0.50% | 0.08% | 2.00% | 2.25% |
| sg13g2_dfrbpq_2 CLK:Q:rise | ramp | 16 | 0.28% | 0.35% | 0.44% | 0.08% | 2.28% | 2.32% |
| sg13g2_dfrbpq_2 CLK:Q:rise | rc | 16 | 0.21% | 0.30% | 0.32% | 0.07% | 2.32% | 2.35% |
| sg13g2_dfrbpq_2 CLK:Q:rise | tail | 16 | 0.16% | 0.36% | 0.39% | 0.07% | 2.31% | 2.42% |
| sg13g2_dfrbpq_2 CLK:Q:fall | plateau | 16 | 0.42% | 0.72% | 0.79% | 0.12% | 1.59% | 1.59% |
| sg13g2_dfrbpq_2 CLK:Q:fall | ramp | 16 | 0.26% | 0.73% | 0.83% | 0.13% | 1.55% | 1.57% |
| sg13g2_dfrbpq_2 CLK:Q:fall | rc | 16 | 0.24% | 0.57% | 0.67% | 0.12% | 1.87% | 1.94% |
| sg13g2_dfrbpq_2 CLK:Q:fall | tail | 16 | 0.34% | 0.45% | 0.47% | 0.12% | 1.69% | 1.75% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | plateau | 16 | 0.70% | 0.93% | 0.94% | 0.12% | 1.98% | 2.04% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | ramp | 16 | 0.68% | 0.90% | 0.94% | 0.12% | 2.05% | 2.13% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | rc | 16 | 0.72% | 0.91% | 0.97% | 0.13% | 2.02% | 2.21% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | tail | 16 | 0.68% | 0.95% | 0.97% | 0.13% | 2.08% | 2.21% |
| sg13g2_sdfrbp_2 CLK:Q:rise | plateau | 16 | 2.47% | 3.65% | 3.84% | 0.65% | 3.80% | 3.89% |
| sg13g2_sdfrbp_2 CLK:Q:rise | ramp | 16 | 2.39% | 3.59% | 3.84% | 0.66% | 4.04% | 4.07% |
| sg13g2_sdfrbp_2 CLK:Q:rise | rc | 16 | 2.37% | 3.34% | 3.63% | 0.65% | 3.88% | 3.96% |
| sg13g2_sdfrbp_2 CLK:Q:rise | tail | 16 | 2.61% | 3.24% | 3.26% | 0.65% | 3.88% | 4.01% |
| sg13g2_sdfrbp_2 CLK:Q:fall | plateau | 16 | 0.91% | 1.46% | 1.59% | 0.24% | 3.51% | 3.56% |
| sg13g2_sdfrbp_2 CLK:Q:fall | ramp | 16 | 0.74% | 1.45% | 1.62% | 0.24% | 3.50% | 3.53% |
| sg13g2_sdfrbp_2 CLK:Q:fall | rc | 16 | 0.73% | 1.20% | 1.41% | 0.25% | 3.52% | 3.71% |
| sg13g2_sdfrbp_2 CLK:Q:fall | tail | 16 | 0.86% | 1.09% | 1.11% | 0.23% | 3.51% | 3.55% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | plateau | 16 | 0.37% | 0.65% | 0.67% | 0.68% | 3.84% | 3.93% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | ramp | 16 | 0.18% | 0.67% | 0.68% | 0.70% | 3.78% | 3.92% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc | 16 | 0.20% | 0.48% | 0.52% | 0.71% | 3.97% | 3.98% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | tail | 16 | 0.25% | 0.52% | 0.55% | 0.70% | 3.87% | 3.90% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau | 16 | 0.26% | 0.64% | 0.67% | 1.52% | 2.30% | 2.32% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | ramp | 16 | 0.26% | 0.60% | 0.61% | 1.50% | 2.20% | 2.29% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | rc | 16 | 0.35% | 0.62% | 0.64% | 1.53% | 2.25% | 2.28% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | tail | 16 | 0.44% | 0.64% | 0.66% | 1.63% | 2.21% | 2.38% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | plateau | 16 | 2.05% | 2.91% | 3.07% | 1.29% | 2.87% | 2.91% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | ramp | 16 | 2.00% | 2.81% | 3.06% | 1.29% | 2.95% | 2.97% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | rc | 16 | 1.94% | 2.61% | 2.86% | 1.28% | 2.95% | 2.96% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | tail | 16 | 2.01% | 2.66% | 2.71% | 1.28% | 3.00% | 3.01% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | plateau | 16 | 0.58% | 0.77% | 0.87% | 0.65% | 3.83% | 3.84% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | ramp | 16 | 0.56% | 0.70% | 0.82% | 0.63% | 3.86% | 3.93% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | rc | 16 | 0.63% | 0.85% | 0.87% | 0.66% | 3.88% | 3.97% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | tail | 16 | 0.61% | 0.81% | 0.82% | 0.64% | 3.92% | 3.95% |
| sg13g2_sdfbbp_1 CLK:Q:rise | plateau | 16 | 0.96% | 1.44% | 1.54% | 0.15% | 3.04% | 3.08% |
| sg13g2_sdfbbp_1 CLK:Q:rise | ramp | 16 | 0.90% | 1.43% | 1.56% | 0.15% | 3.05% | 3.08% |
| sg13g2_sdfbbp_1 CLK:Q:rise | rc | 16 | 0.89% | 1.28% | 1.44% | 0.14% | 3.05% | 3.10% |
| sg13g2_sdfbbp_1 CLK:Q:rise | tail | 16 | 0.99% | 1.29% | 1.32% | 0.14% | 3.08% | 3.24% |
| sg13g2_sdfbbp_1 CLK:Q:fall | plateau | 16 | 0.23% | 0.36% | 0.41% | 0.07% | 1.96% | 1.98% |
| sg13g2_sdfbbp_1 CLK:Q:fall | ramp | 16 | 0.14% | 0.37% | 0.41% | 0.06% | 1.70% | 1.75% |
| sg13g2_sdfbbp_1 CLK:Q:fall | rc | 16 | 0.16% | 0.28% | 0.34% | 0.06% | 1.76% | 1.93% |
| sg13g2_sdfbbp_1 CLK:Q:fall | tail | 16 | 0.20% | 0.30% | 0.30% | 0.05% | 1.86% | 1.93% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | plateau | 16 | 0.21% | 0.35% | 0.35% | 0.16% | 1.73% | 1.73% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | ramp | 16 | 0.12% | 0.35% | 0.35% | 0.16% | 1.76% | 1.79% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | rc | 16 | 0.15% | 0.25% | 0.29% | 0.15% | 1.80% | 1.87% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | tail | 16 | 0.20% | 0.29% | 0.30% | 0.15% | 1.76% | 1.80% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | plateau | 16 | 0.26% | 0.39% | 0.45% | 0.22% | 0.44% | 0.44% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | ramp | 16 | 0.19% | 0.40% | 0.48% | 0.22% | 0.43% | 0.43% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | rc | 16 | 0.21% | 0.34% | 0.41% | 0.21% | 0.44% | 0.45% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | tail | 16 | 0.26% | 0.39% | 0.41% | 0.20% | 0.44% | 0.44% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | plateau | 16 | 0.03% | 0.22% | 0.24% | 0.05% | 1.14% | 1.30% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | ramp | 16 | 0.05% | 0.22% | 0.24% | 0.05% | 1.14% | 1.26% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | rc | 16 | 0.06% | 0.11% | 0.11% | 0.04% | 1.35% | 1.62% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | tail | 16 | 0.07% | 0.13% | 0.14% | 0.04% | 1.53% | 1.85% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.10% | 0.18% | 0.22% | 0.12% | 2.41% | 2.49% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.10% | 0.14% | 0.16% | 0.17% | 2.48% | 2.64% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | rc | 16 | 0.10% | 0.15% | 0.15% | 0.07% | 2.60% | 2.70% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | tail | 16 | 0.10% | 0.15% | 0.16% | 0.08% | 2.64% | 2.84% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | plateau | 16 | 0.75% | 1.72% | 1.91% | 0.07% | 0.51% | 0.58% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | ramp | 16 | 1.09% | 1.84% | 1.87% | 0.10% | 0.94% | 1.17% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | rc | 16 | 1.08% | 1.56% | 1.71% | 0.09% | 0.82% | 0.94% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | tail | 16 | 1.04% | 1.76% | 1.90% | 0.09% | 0.67% | 0.77% |
| sg13g2_sdfbbp_1 SET_B:Q:fall | plateau | 16 | 1.41% | 3.93% | 4.15% | 0.07% | 0.35% | 0.35% |
| sg13g2_sdfbbp_1 SET_B:Q:fall | ramp | 16 | 1.04% | 3.24% | 3.27% | 0.09% | 1.13% | 1.26% |
| sg13g2_sdfbbp_1 SET_B:Q:fall | rc | 16 | 1.03% | 2.06% | 2.42% | 0.09% | 1.09% | 1.09% |
| sg13g2_sdfbbp_1 SET_B:Q:fall | tail | 16 | 0.52% | 1.26% | 1.35% | 0.12% | 0.76% | 1.02% |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | plateau | 16 | 3.16% | 5.68% | 6.04% | 4.09% | 17.06% | 17.07% |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | ramp | 16 | 3.27% | 5.82% | 6.54% | 7.99% | 24.33% | 26.46% |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | rc | 16 | 4.46% | 6.17% | 6.63% | 6.71% | 22.40% | 25.56% |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | tail | 16 | 4.42% | 7.20% | 7.47% | 7.88% | 23.62% | 23.90% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau | 16 | 0.45% | 0.86% | 1.04% | 0.70% | 2.92% | 3.04% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | ramp | 16 | 0.49% | 0.88% | 1.12% | 0.69% | 2.05% | 2.82% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | rc | 16 | 0.43% | 0.78% | 0.90% | 0.51% | 1.70% | 1.80% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | tail | 16 | 0.45% | 0.72% | 0.76% | 0.52% | 1.21% | 1.24% |
| sg13g2_dllrq_1 D:Q:rise | plateau | 16 | 0.80% | 1.75% | 1.98% | 0.05% | 1.47% | 1.57% |
| sg13g2_dllrq_1 D:Q:rise | ramp | 16 | 1.33% | 2.34% | 2.54% | 0.05% | 1.43% | 1.54% |
| sg13g2_dllrq_1 D:Q:rise | rc | 16 | 1.36% | 2.01% | 2.12% | 0.03% | 1.58% | 1.62% |
| sg13g2_dllrq_1 D:Q:rise | tail | 16 | 1.44% | 1.96% | 2.03% | 0.04% | 1.46% | 1.54% |
| sg13g2_dllrq_1 D:Q:fall | plateau | 16 | 0.85% | 1.09% | 1.12% | 0.06% | 0.67% | 0.89% |
| sg13g2_dllrq_1 D:Q:fall | ramp | 16 | 1.00% | 1.78% | 2.06% | 0.07% | 0.59% | 0.68% |
| sg13g2_dllrq_1 D:Q:fall | rc | 16 | 0.90% | 1.15% | 1.19% | 0.06% | 0.91% | 1.03% |
| sg13g2_dllrq_1 D:Q:fall | tail | 16 | 0.78% | 1.06% | 1.09% | 0.06% | 0.70% | 0.86% |
| sg13g2_dllrq_1 GATE_N:Q:rise | plateau | 16 | 0.22% | 0.51% | 0.51% | 0.11% | 1.22% | 1.25% |
| sg13g2_dllrq_1 GATE_N:Q:rise | ramp | 16 | 0.19% | 0.49% | 0.53% | 0.10% | 1.23% | 1.23% |
| sg13g2_dllrq_1 GATE_N:Q:rise | rc | 16 | 0.18% | 0.34% | 0.39% | 0.10% | 1.21% | 1.30% |
| sg13g2_dllrq_1 GATE_N:Q:rise | tail | 16 | 0.22% | 0.31% | 0.34% | 0.10% | 1.21% | 1.22% |
| sg13g2_dllrq_1 GATE_N:Q:fall | plateau | 16 | 0.11% | 0.31% | 0.34% | 0.05% | 0.10% | 0.14% |
| sg13g2_dllrq_1 GATE_N:Q:fall | ramp | 16 | 0.12% | 0.20% | 0.25% | 0.06% | 0.14% | 0.25% |
| sg13g2_dllrq_1 GATE_N:Q:fall | rc | 16 | 0.10% | 0.18% | 0.22% | 0.04% | 0.21% | 0.29% |
| sg13g2_dllrq_1 GATE_N:Q:fall | tail | 16 | 0.13% | 0.23% | 0.26% | 0.04% | 0.25% | 0.27% |
| sg13g2_dllrq_1 RESET_B:Q:rise | plateau | 16 | 0.60% | 1.25% | 1.29% | 0.23% | 2.38% | 2.75% |
| sg13g2_dllrq_1 RESET_B:Q:rise | ramp | 16 | 0.48% | 1.14% | 1.14% | 0.26% | 2.22% | 2.96% |
| sg13g2_dllrq_1 RESET_B:Q:rise | rc | 16 | 0.48% | 0.84% | 1.00% | 0.13% | 1.44% | 1.92% |
| sg13g2_dllrq_1 RESET_B:Q:rise | tail | 16 | 0.57% | 1.12% | 1.39% | 0.10% | 0.55% | 0.73% |
| sg13g2_dllrq_1 RESET_B:Q:fall | plateau | 16 | 0.28% | 0.63% | 0.65% | 0.59% | 2.77% | 3.42% |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp | 16 | 0.21% | 0.45% | 0.53% | 0.42% | 1.91% | 3.45% |
| sg13g2_dllrq_1 RESET_B:Q:fall | rc | 16 | 0.24% | 0.40% | 0.41% | 0.47% | 1.41% | 2.64% |
| sg13g2_dllrq_1 RESET_B:Q:fall | tail | 16 | 0.21% | 0.40% | 0.44% | 0.44% | 1.06% | 1.37% |
| sg13g2_slgcp_1 CLK:GCLK:rise | plateau | 16 | 0.23% | 1.07% | 1.13% | 0.15% | 0.57% | 0.58% |
| sg13g2_slgcp_1 CLK:GCLK:rise | ramp | 16 | 0.28% | 0.74% | 0.92% | 0.15% | 0.52% | 0.58% |
| sg13g2_slgcp_1 CLK:GCLK:rise | rc | 16 | 0.51% | 0.82% | 0.99% | 0.14% | 0.42% | 0.70% |
| sg13g2_slgcp_1 CLK:GCLK:rise | tail | 16 | 0.63% | 1.24% | 1.47% | 0.11% | 0.48% | 0.86% |
| sg13g2_slgcp_1 CLK:GCLK:fall | plateau | 16 | 0.56% | 1.55% | 2.21% | 1.30% | 2.43% | 2.59% |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp | 16 | 0.55% | 1.26% | 1.33% | 0.97% | 2.80% | 3.31% |
| sg13g2_slgcp_1 CLK:GCLK:fall | rc | 16 | 0.62% | 1.27% | 1.29% | 1.09% | 2.58% | 2.66% |
| sg13g2_slgcp_1 CLK:GCLK:fall | tail | 16 | 0.72% | 1.53% | 1.67% | 0.84% | 2.62% | 2.63% |

Arcs above the bar: sg13g2_sdfbbp_1 SET_B:Q_N:rise (26.46%)

## Where the error arises

The worst case of each arc above the bar, run again with the arc's chain nodes recorded (`ifstac.locate`). Per node: its threshold crossing after the input's, and its transition between the slew thresholds (the Liberty header's, as the validation measures the output), direct ngspice against the CSM. A node is off by more than 1% of the arc's delay in crossing or 5% in transition; the earliest node from which every node to the output is off is where the model departs; fit residual is the RMS misfit of that node's capacitance fit on the training runs, relative to its current.

| arc | case | node | crossing SPICE | CSM | transition SPICE | CSM | off | fit residual |
|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | ramp_629p c5f | net11 | nan ps | nan ps | nan ps | nan ps | +nan% | 0.850 |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | ramp_629p c5f | pre_q | 215.3 ps | 206.7 ps | 159.6 ps | 190.5 ps | +19.4% | 0.123 |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | ramp_629p c5f | Q_N | 288.2 ps | 288.9 ps | 55.4 ps | 70.0 ps | +26.4% | 0.029 |

- sg13g2_sdfbbp_1 SET_B:Q_N:rise (ramp_629p, c5f): the model departs at net11 (the first node of the chain, driven by the pin itself): the stage of net11: its current table and fitted capacitances. Fitted C(V) of net11 at the knots 0..VDD: 0.00/0.00/0.00/0.00/0.00 fF; Miller to SET_B: 0.00 fF, to pre_q: 5.69 fF.

Histograms of the signed errors per arc:

![validation_typ_sg13g2_dfrbp_1](figures/validation_typ_sg13g2_dfrbp_1.png)
![validation_typ_sg13g2_dfrbpq_2](figures/validation_typ_sg13g2_dfrbpq_2.png)
![validation_typ_sg13g2_sdfrbp_2](figures/validation_typ_sg13g2_sdfrbp_2.png)
![validation_typ_sg13g2_sdfbbp_1](figures/validation_typ_sg13g2_sdfbbp_1.png)
![validation_typ_sg13g2_dllrq_1](figures/validation_typ_sg13g2_dllrq_1.png)
![validation_typ_sg13g2_slgcp_1](figures/validation_typ_sg13g2_slgcp_1.png)

Generated by `ifstac validate --corner typ --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1 --per-family 8 --loads 2`.
