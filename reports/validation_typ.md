# CSM validation at typ

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (2 ps print step), 3840 cases: 33 arcs of 6 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner typ: mos_tt, 1.2 V, 25 C.

**Result: FAIL.** Worst delay error 7.47%, worst slew error 27.15%; median 0.56% / 0.23%. This run: 3839 ngspice runs and 7 decks reused from the cache, 39.6 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control. An arc's cases start in the states its model stands for (its state group) in turn, its own first: 1828 of the 3840 cases in another state of the group than the model's own. The direct runs enter the state with the related pin's own previous edge last, 1.5 ns before the edge (3 ns where that edge switched an output), where the cell has one (`ifstac.csm.direct.arc_events`: the model's own walk), and each such case is run once more from the state settled (every node at the state's DC solution, `.nodeset` from the own run's voltages: the pin and the cell stood still), against the same CSM answer: 1728 of the 3840 cases.

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q:rise | plateau | 32 | 0.79% | 1.18% | 1.56% | 0.11% | 2.25% | 2.55% |
| sg13g2_dfrbp_1 CLK:Q:rise | ramp | 32 | 0.75% | 1.28% | 1.55% | 0.11% | 2.27% | 2.49% |
| sg13g2_dfrbp_1 CLK:Q:rise | rc | 32 | 0.82% | 1.31% | 1.51% | 0.11% | 2.48% | 2.57% |
| sg13g2_dfrbp_1 CLK:Q:rise | tail | 32 | 0.83% | 1.41% | 1.54% | 0.11% | 2.42% | 2.64% |
| sg13g2_dfrbp_1 CLK:Q:fall | plateau | 32 | 0.17% | 0.55% | 0.70% | 0.09% | 1.31% | 1.52% |
| sg13g2_dfrbp_1 CLK:Q:fall | ramp | 32 | 0.11% | 0.57% | 0.73% | 0.09% | 1.49% | 1.57% |
| sg13g2_dfrbp_1 CLK:Q:fall | rc | 32 | 0.08% | 0.41% | 0.57% | 0.08% | 1.47% | 1.74% |
| sg13g2_dfrbp_1 CLK:Q:fall | tail | 32 | 0.10% | 0.35% | 0.36% | 0.08% | 1.37% | 1.48% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | plateau | 32 | 0.18% | 0.71% | 0.89% | 0.67% | 2.49% | 3.08% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | ramp | 32 | 0.11% | 0.67% | 0.92% | 0.67% | 2.47% | 3.07% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | rc | 32 | 0.14% | 0.44% | 0.76% | 0.67% | 2.54% | 3.16% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | tail | 32 | 0.16% | 0.52% | 0.68% | 0.67% | 2.53% | 3.13% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | plateau | 32 | 0.35% | 0.74% | 0.95% | 0.44% | 1.62% | 1.73% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | ramp | 32 | 0.31% | 0.58% | 0.98% | 0.37% | 1.60% | 1.81% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc | 32 | 0.36% | 0.55% | 0.71% | 0.38% | 1.60% | 1.93% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | tail | 32 | 0.39% | 0.57% | 0.60% | 0.39% | 1.67% | 2.11% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | plateau | 32 | 1.37% | 2.19% | 2.53% | 0.21% | 1.33% | 1.34% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | ramp | 32 | 1.40% | 2.13% | 2.49% | 0.20% | 1.30% | 1.36% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | rc | 32 | 1.44% | 2.15% | 2.32% | 0.21% | 1.35% | 1.39% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | tail | 32 | 1.50% | 2.26% | 2.43% | 0.21% | 1.32% | 1.34% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | plateau | 32 | 0.87% | 1.58% | 1.61% | 0.19% | 1.92% | 1.93% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp | 32 | 0.79% | 1.55% | 1.60% | 0.22% | 1.99% | 2.08% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | rc | 32 | 0.92% | 1.57% | 1.66% | 0.24% | 2.00% | 2.11% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | tail | 32 | 0.85% | 1.71% | 1.81% | 0.23% | 2.02% | 2.04% |
| sg13g2_dfrbpq_2 CLK:Q:rise | plateau | 32 | 0.30% | 0.71% | 0.86% | 0.08% | 2.31% | 2.41% |
| sg13g2_dfrbpq_2 CLK:Q:rise | ramp | 32 | 0.29% | 0.69% | 0.87% | 0.08% | 2.39% | 2.48% |
| sg13g2_dfrbpq_2 CLK:Q:rise | rc | 32 | 0.22% | 0.43% | 0.67% | 0.07% | 2.43% | 2.66% |
| sg13g2_dfrbpq_2 CLK:Q:rise | tail | 32 | 0.17% | 0.38% | 0.41% | 0.08% | 2.41% | 2.69% |
| sg13g2_dfrbpq_2 CLK:Q:fall | plateau | 32 | 0.27% | 0.66% | 0.79% | 0.12% | 1.80% | 2.09% |
| sg13g2_dfrbpq_2 CLK:Q:fall | ramp | 32 | 0.16% | 0.67% | 0.83% | 0.13% | 1.71% | 2.00% |
| sg13g2_dfrbpq_2 CLK:Q:fall | rc | 32 | 0.11% | 0.51% | 0.67% | 0.13% | 1.92% | 2.28% |
| sg13g2_dfrbpq_2 CLK:Q:fall | tail | 32 | 0.20% | 0.43% | 0.47% | 0.13% | 1.84% | 2.17% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | plateau | 32 | 0.98% | 1.77% | 1.87% | 0.12% | 1.94% | 2.04% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | ramp | 32 | 0.98% | 1.62% | 1.69% | 0.12% | 2.07% | 2.13% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | rc | 32 | 1.02% | 1.62% | 1.71% | 0.12% | 2.06% | 2.21% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | tail | 32 | 1.02% | 1.75% | 1.84% | 0.13% | 2.04% | 2.21% |
| sg13g2_sdfrbp_2 CLK:Q:rise | plateau | 32 | 2.34% | 3.51% | 3.84% | 0.65% | 3.93% | 4.17% |
| sg13g2_sdfrbp_2 CLK:Q:rise | ramp | 32 | 2.28% | 3.47% | 3.84% | 0.66% | 4.00% | 4.07% |
| sg13g2_sdfrbp_2 CLK:Q:rise | rc | 32 | 2.33% | 3.26% | 3.63% | 0.65% | 4.01% | 4.15% |
| sg13g2_sdfrbp_2 CLK:Q:rise | tail | 32 | 2.49% | 3.22% | 3.26% | 0.65% | 3.99% | 4.01% |
| sg13g2_sdfrbp_2 CLK:Q:fall | plateau | 32 | 0.71% | 1.33% | 1.59% | 0.24% | 3.67% | 3.86% |
| sg13g2_sdfrbp_2 CLK:Q:fall | ramp | 32 | 0.62% | 1.33% | 1.62% | 0.24% | 3.66% | 3.87% |
| sg13g2_sdfrbp_2 CLK:Q:fall | rc | 32 | 0.60% | 1.12% | 1.41% | 0.25% | 3.73% | 3.95% |
| sg13g2_sdfrbp_2 CLK:Q:fall | tail | 32 | 0.64% | 1.07% | 1.11% | 0.24% | 3.63% | 3.80% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | plateau | 32 | 0.14% | 0.65% | 0.67% | 0.61% | 4.40% | 5.11% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | ramp | 32 | 0.12% | 0.61% | 0.68% | 0.61% | 4.39% | 4.97% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc | 32 | 0.14% | 0.42% | 0.52% | 0.62% | 4.45% | 5.18% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | tail | 32 | 0.15% | 0.50% | 0.55% | 0.62% | 4.41% | 5.09% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau | 32 | 0.30% | 0.65% | 0.73% | 1.48% | 2.30% | 2.34% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | ramp | 32 | 0.30% | 0.65% | 0.67% | 1.46% | 2.31% | 2.45% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | rc | 32 | 0.33% | 0.57% | 0.64% | 1.53% | 2.29% | 2.67% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | tail | 32 | 0.29% | 0.61% | 0.66% | 1.61% | 2.37% | 2.77% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | plateau | 32 | 2.35% | 3.23% | 3.64% | 1.29% | 2.89% | 2.91% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | ramp | 32 | 2.25% | 3.16% | 3.64% | 1.29% | 2.95% | 2.97% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | rc | 32 | 2.33% | 3.07% | 3.42% | 1.28% | 2.95% | 2.97% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | tail | 32 | 2.31% | 3.23% | 3.37% | 1.28% | 3.00% | 3.01% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | plateau | 32 | 0.86% | 1.45% | 1.52% | 0.64% | 3.83% | 3.84% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | ramp | 32 | 0.86% | 1.41% | 1.53% | 0.62% | 3.88% | 3.94% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | rc | 32 | 0.95% | 1.50% | 1.58% | 0.66% | 3.90% | 3.97% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | tail | 32 | 0.94% | 1.61% | 1.70% | 0.64% | 3.95% | 3.97% |
| sg13g2_sdfbbp_1 CLK:Q:rise | plateau | 32 | 0.85% | 1.31% | 1.54% | 0.15% | 2.93% | 3.08% |
| sg13g2_sdfbbp_1 CLK:Q:rise | ramp | 32 | 0.75% | 1.32% | 1.56% | 0.15% | 2.99% | 3.08% |
| sg13g2_sdfbbp_1 CLK:Q:rise | rc | 32 | 0.75% | 1.19% | 1.44% | 0.14% | 2.98% | 3.10% |
| sg13g2_sdfbbp_1 CLK:Q:rise | tail | 32 | 0.83% | 1.27% | 1.32% | 0.13% | 3.07% | 3.24% |
| sg13g2_sdfbbp_1 CLK:Q:fall | plateau | 32 | 0.38% | 0.66% | 0.70% | 0.07% | 1.76% | 1.98% |
| sg13g2_sdfbbp_1 CLK:Q:fall | ramp | 32 | 0.40% | 0.64% | 0.69% | 0.06% | 1.71% | 1.77% |
| sg13g2_sdfbbp_1 CLK:Q:fall | rc | 32 | 0.36% | 0.65% | 0.68% | 0.06% | 1.71% | 1.93% |
| sg13g2_sdfbbp_1 CLK:Q:fall | tail | 32 | 0.33% | 0.61% | 0.64% | 0.05% | 1.80% | 1.93% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | plateau | 32 | 0.37% | 0.82% | 1.12% | 0.17% | 1.54% | 1.73% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | ramp | 32 | 0.39% | 0.87% | 1.12% | 0.17% | 1.53% | 1.79% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | rc | 32 | 0.35% | 0.85% | 1.07% | 0.16% | 1.59% | 1.87% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | tail | 32 | 0.36% | 0.83% | 0.96% | 0.16% | 1.55% | 1.80% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | plateau | 32 | 0.23% | 0.37% | 0.45% | 0.27% | 0.84% | 1.06% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | ramp | 32 | 0.17% | 0.37% | 0.48% | 0.26% | 0.86% | 1.08% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | rc | 32 | 0.16% | 0.32% | 0.41% | 0.25% | 0.82% | 1.07% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | tail | 32 | 0.20% | 0.38% | 0.41% | 0.25% | 0.80% | 1.05% |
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
| sg13g2_sdfbbp_1 SET_B:Q:fall | plateau | 32 | 1.70% | 4.73% | 5.54% | 0.07% | 0.46% | 0.50% |
| sg13g2_sdfbbp_1 SET_B:Q:fall | ramp | 32 | 1.48% | 4.10% | 4.62% | 0.09% | 1.22% | 1.36% |
| sg13g2_sdfbbp_1 SET_B:Q:fall | rc | 32 | 1.49% | 3.09% | 3.86% | 0.09% | 1.14% | 1.33% |
| sg13g2_sdfbbp_1 SET_B:Q:fall | tail | 32 | 1.22% | 2.31% | 2.65% | 0.12% | 0.92% | 1.24% |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | plateau | 32 | 2.90% | 5.10% | 6.04% | 4.11% | 17.06% | 19.05% |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | ramp | 32 | 2.80% | 5.37% | 6.54% | 7.99% | 25.01% | 27.15% |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | rc | 32 | 3.83% | 5.74% | 6.63% | 6.70% | 23.61% | 26.20% |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | tail | 32 | 3.90% | 6.61% | 7.47% | 7.88% | 23.74% | 24.42% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau | 16 | 0.45% | 0.86% | 1.04% | 0.70% | 2.92% | 3.04% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | ramp | 16 | 0.49% | 0.88% | 1.12% | 0.69% | 2.05% | 2.82% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | rc | 16 | 0.43% | 0.78% | 0.90% | 0.51% | 1.70% | 1.80% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | tail | 16 | 0.45% | 0.72% | 0.76% | 0.52% | 1.21% | 1.24% |
| sg13g2_dllrq_1 D:Q:rise | plateau | 32 | 1.21% | 2.29% | 3.12% | 0.05% | 1.02% | 1.57% |
| sg13g2_dllrq_1 D:Q:rise | ramp | 32 | 1.68% | 3.21% | 3.45% | 0.05% | 1.04% | 1.54% |
| sg13g2_dllrq_1 D:Q:rise | rc | 32 | 1.70% | 2.84% | 3.17% | 0.03% | 1.15% | 1.62% |
| sg13g2_dllrq_1 D:Q:rise | tail | 32 | 1.67% | 2.99% | 3.04% | 0.04% | 1.09% | 1.54% |
| sg13g2_dllrq_1 D:Q:fall | plateau | 32 | 1.10% | 2.09% | 2.26% | 0.06% | 0.49% | 0.89% |
| sg13g2_dllrq_1 D:Q:fall | ramp | 32 | 1.46% | 2.52% | 3.05% | 0.07% | 0.50% | 0.68% |
| sg13g2_dllrq_1 D:Q:fall | rc | 32 | 1.16% | 2.14% | 2.25% | 0.06% | 0.57% | 1.03% |
| sg13g2_dllrq_1 D:Q:fall | tail | 32 | 1.04% | 2.10% | 2.15% | 0.06% | 0.48% | 0.86% |
| sg13g2_dllrq_1 GATE_N:Q:rise | plateau | 16 | 0.22% | 0.51% | 0.51% | 0.11% | 1.22% | 1.25% |
| sg13g2_dllrq_1 GATE_N:Q:rise | ramp | 16 | 0.19% | 0.49% | 0.53% | 0.10% | 1.23% | 1.23% |
| sg13g2_dllrq_1 GATE_N:Q:rise | rc | 16 | 0.18% | 0.34% | 0.39% | 0.10% | 1.21% | 1.30% |
| sg13g2_dllrq_1 GATE_N:Q:rise | tail | 16 | 0.22% | 0.31% | 0.34% | 0.10% | 1.21% | 1.22% |
| sg13g2_dllrq_1 GATE_N:Q:fall | plateau | 32 | 0.52% | 1.55% | 1.83% | 0.05% | 0.69% | 1.05% |
| sg13g2_dllrq_1 GATE_N:Q:fall | ramp | 32 | 0.45% | 1.51% | 1.85% | 0.06% | 0.71% | 0.98% |
| sg13g2_dllrq_1 GATE_N:Q:fall | rc | 32 | 0.42% | 1.36% | 1.65% | 0.04% | 0.56% | 0.75% |
| sg13g2_dllrq_1 GATE_N:Q:fall | tail | 32 | 0.46% | 1.39% | 1.40% | 0.05% | 0.65% | 0.91% |
| sg13g2_dllrq_1 RESET_B:Q:rise | plateau | 32 | 0.61% | 2.54% | 3.28% | 0.29% | 2.83% | 3.68% |
| sg13g2_dllrq_1 RESET_B:Q:rise | ramp | 32 | 0.42% | 2.47% | 3.12% | 0.27% | 2.55% | 3.60% |
| sg13g2_dllrq_1 RESET_B:Q:rise | rc | 32 | 0.48% | 1.31% | 1.72% | 0.13% | 1.63% | 2.49% |
| sg13g2_dllrq_1 RESET_B:Q:rise | tail | 32 | 0.62% | 1.22% | 1.39% | 0.10% | 0.68% | 0.73% |
| sg13g2_dllrq_1 RESET_B:Q:fall | plateau | 16 | 0.28% | 0.63% | 0.65% | 0.59% | 2.77% | 3.42% |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp | 16 | 0.21% | 0.45% | 0.53% | 0.42% | 1.91% | 3.45% |
| sg13g2_dllrq_1 RESET_B:Q:fall | rc | 16 | 0.24% | 0.40% | 0.41% | 0.47% | 1.41% | 2.64% |
| sg13g2_dllrq_1 RESET_B:Q:fall | tail | 16 | 0.21% | 0.40% | 0.44% | 0.44% | 1.06% | 1.37% |
| sg13g2_slgcp_1 CLK:GCLK:rise | plateau | 32 | 0.28% | 1.38% | 1.84% | 0.15% | 0.59% | 0.59% |
| sg13g2_slgcp_1 CLK:GCLK:rise | ramp | 32 | 0.28% | 1.27% | 1.77% | 0.17% | 0.61% | 1.67% |
| sg13g2_slgcp_1 CLK:GCLK:rise | rc | 32 | 0.46% | 0.84% | 0.99% | 0.14% | 0.60% | 1.81% |
| sg13g2_slgcp_1 CLK:GCLK:rise | tail | 32 | 0.55% | 1.09% | 1.47% | 0.07% | 0.96% | 1.59% |
| sg13g2_slgcp_1 CLK:GCLK:fall | plateau | 32 | 0.56% | 1.73% | 2.21% | 1.30% | 2.47% | 2.59% |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp | 32 | 0.55% | 1.28% | 1.33% | 0.96% | 2.93% | 3.31% |
| sg13g2_slgcp_1 CLK:GCLK:fall | rc | 32 | 0.62% | 1.28% | 1.29% | 1.09% | 2.60% | 2.66% |
| sg13g2_slgcp_1 CLK:GCLK:fall | tail | 32 | 0.72% | 1.57% | 1.67% | 0.84% | 2.62% | 2.63% |

By the related pin's history (own: the model's walk, the pin's own edge before; settled: the state's DC solution, the pin and the cell stood still):

| arc | history | n | delay worst | slew worst |
|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q:fall | own | 64 | 0.73% | 1.52% |
| sg13g2_dfrbp_1 CLK:Q:fall | settled | 64 | 0.27% | 1.74% |
| sg13g2_dfrbp_1 CLK:Q:rise | own | 64 | 1.56% | 2.48% |
| sg13g2_dfrbp_1 CLK:Q:rise | settled | 64 | 1.36% | 2.64% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | own | 64 | 0.71% | 1.73% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | settled | 64 | 0.98% | 2.11% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | own | 64 | 0.92% | 2.13% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | settled | 64 | 0.45% | 3.16% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | own | 64 | 1.84% | 1.39% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | settled | 64 | 2.53% | 1.39% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | own | 64 | 0.94% | 2.07% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | settled | 64 | 1.81% | 2.11% |
| sg13g2_dfrbpq_2 CLK:Q:fall | own | 64 | 0.83% | 1.94% |
| sg13g2_dfrbpq_2 CLK:Q:fall | settled | 64 | 0.49% | 2.28% |
| sg13g2_dfrbpq_2 CLK:Q:rise | own | 64 | 0.50% | 2.42% |
| sg13g2_dfrbpq_2 CLK:Q:rise | settled | 64 | 0.87% | 2.69% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | own | 64 | 0.97% | 2.21% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | settled | 64 | 1.87% | 2.17% |
| sg13g2_dllrq_1 D:Q:fall | own | 64 | 2.06% | 1.03% |
| sg13g2_dllrq_1 D:Q:fall | settled | 64 | 3.05% | 0.46% |
| sg13g2_dllrq_1 D:Q:rise | own | 64 | 2.54% | 1.62% |
| sg13g2_dllrq_1 D:Q:rise | settled | 64 | 3.45% | 0.80% |
| sg13g2_dllrq_1 GATE_N:Q:fall | own | 64 | 0.34% | 0.29% |
| sg13g2_dllrq_1 GATE_N:Q:fall | settled | 64 | 1.85% | 1.05% |
| sg13g2_dllrq_1 GATE_N:Q:rise | own | 64 | 0.53% | 1.30% |
| sg13g2_dllrq_1 RESET_B:Q:fall | own | 64 | 0.65% | 3.45% |
| sg13g2_dllrq_1 RESET_B:Q:rise | own | 64 | 1.39% | 2.96% |
| sg13g2_dllrq_1 RESET_B:Q:rise | settled | 64 | 3.28% | 3.68% |
| sg13g2_sdfbbp_1 CLK:Q:fall | own | 64 | 0.41% | 1.98% |
| sg13g2_sdfbbp_1 CLK:Q:fall | settled | 64 | 0.70% | 1.77% |
| sg13g2_sdfbbp_1 CLK:Q:rise | own | 64 | 1.56% | 3.24% |
| sg13g2_sdfbbp_1 CLK:Q:rise | settled | 64 | 1.05% | 3.12% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | own | 64 | 0.48% | 0.45% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | settled | 64 | 0.37% | 1.08% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | own | 64 | 0.35% | 1.87% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | settled | 64 | 1.12% | 1.44% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | own | 64 | 0.24% | 1.85% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | own | 64 | 0.22% | 2.84% |
| sg13g2_sdfbbp_1 SET_B:Q:fall | own | 64 | 4.15% | 1.26% |
| sg13g2_sdfbbp_1 SET_B:Q:fall | settled | 64 | 5.54% | 1.36% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | own | 64 | 1.91% | 1.17% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | own | 64 | 1.12% | 3.04% |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | own | 64 | 7.47% | 26.46% |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | settled | 64 | 6.03% | 27.15% |
| sg13g2_sdfrbp_2 CLK:Q:fall | own | 64 | 1.62% | 3.71% |
| sg13g2_sdfrbp_2 CLK:Q:fall | settled | 64 | 1.11% | 3.95% |
| sg13g2_sdfrbp_2 CLK:Q:rise | own | 64 | 3.84% | 4.07% |
| sg13g2_sdfrbp_2 CLK:Q:rise | settled | 64 | 3.45% | 4.17% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | own | 64 | 0.67% | 2.38% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | settled | 64 | 0.73% | 2.77% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | own | 64 | 0.68% | 3.98% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | settled | 64 | 0.28% | 5.18% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | own | 64 | 3.07% | 3.01% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | settled | 64 | 3.64% | 3.00% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | own | 64 | 0.87% | 3.97% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | settled | 64 | 1.70% | 3.97% |
| sg13g2_slgcp_1 CLK:GCLK:fall | own | 64 | 2.21% | 3.31% |
| sg13g2_slgcp_1 CLK:GCLK:fall | settled | 64 | 2.21% | 3.31% |
| sg13g2_slgcp_1 CLK:GCLK:rise | own | 64 | 1.47% | 0.86% |
| sg13g2_slgcp_1 CLK:GCLK:rise | settled | 64 | 1.84% | 1.81% |

Arcs above the bar: sg13g2_sdfbbp_1 SET_B:Q:fall (5.54%), sg13g2_sdfbbp_1 SET_B:Q_N:rise (27.15%), sg13g2_sdfrbp_2 CLK:Q_N:rise (5.18%)

## Where the error arises

The worst case of each arc above the bar, run again with the arc's chain nodes recorded (`ifstac.locate`). Per node: its threshold crossing after the input's, and its transition between the slew thresholds (the Liberty header's, as the validation measures the output), direct ngspice against the CSM. A node is off by more than 1% of the arc's delay in crossing or 5% in transition; the earliest node from which every node to the output is off is where the model departs; fit residual is the RMS misfit of that node's capacitance fit on the training runs, relative to its current.

| arc | case | node | crossing SPICE | CSM | transition SPICE | CSM | off | fit residual |
|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 SET_B:Q:fall | plateau_0.30_50p c1f | DbLatchM | 51.7 ps | 46.5 ps | 39.1 ps | 37.8 ps | -3.3% | 0.087 |
| sg13g2_sdfbbp_1 SET_B:Q:fall | plateau_0.30_50p c1f | pre_q | 74.1 ps | 69.0 ps | 79.9 ps | 71.2 ps | -10.9% | 0.129 |
| sg13g2_sdfbbp_1 SET_B:Q:fall | plateau_0.30_50p c1f | DbbLatch2 | 234.5 ps | 219.3 ps | 103.4 ps | 102.9 ps | -0.5% | 0.108 |
| sg13g2_sdfbbp_1 SET_B:Q:fall | plateau_0.30_50p c1f | pre_qb | 126.9 ps | 119.0 ps | 46.7 ps | 43.6 ps | -6.6% | 0.013 |
| sg13g2_sdfbbp_1 SET_B:Q:fall | plateau_0.30_50p c1f | Q | 154.1 ps | 145.5 ps | 16.2 ps | 16.2 ps | -0.4% | 0.024 |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | ramp_629p c5f | net11 | 14.5 ps | nan ps | 316.1 ps | nan ps | +nan% | 0.850 |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | ramp_629p c5f | pre_q | 218.5 ps | 206.7 ps | 156.5 ps | 190.5 ps | +21.7% | 0.123 |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | ramp_629p c5f | Q_N | 291.0 ps | 288.9 ps | 55.1 ps | 70.0 ps | +27.1% | 0.029 |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc1_30p c1f | clkneg | 44.3 ps | 44.3 ps | 31.7 ps | 31.9 ps | +0.6% | 0.058 |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc1_30p c1f | clkpos | 75.8 ps | 76.1 ps | 22.1 ps | 21.7 ps | -2.0% | 0.018 |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc1_30p c1f | net5 | 114.2 ps | 113.8 ps | 88.5 ps | 87.9 ps | -0.6% | 0.056 |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc1_30p c1f | Q_N | 143.8 ps | 144.0 ps | 23.0 ps | 24.2 ps | +5.2% | 0.029 |

- sg13g2_sdfbbp_1 SET_B:Q:fall (plateau_0.30_50p, c1f): the model departs at DbLatchM (the first node of the chain, driven by the pin itself): the stage of DbLatchM: its current table and fitted capacitances. Fitted C(V) of DbLatchM at the knots 0..VDD: 6.24/5.99/4.98/4.21/5.96 fF; Miller to SET_B: 1.48 fF, to DbbLatch2: 0.00 fF.
- sg13g2_sdfbbp_1 SET_B:Q_N:rise (ramp_629p, c5f): the model departs at net11 (the first node of the chain, driven by the pin itself): the stage of net11: its current table and fitted capacitances. Fitted C(V) of net11 at the knots 0..VDD: 0.00/0.00/0.00/0.00/0.00 fF; Miller to SET_B: 0.00 fF, to pre_q: 5.69 fF.
- sg13g2_sdfrbp_2 CLK:Q_N:rise (rc1_30p, c1f): the model departs at Q_N (the node before it, net5, is within the tolerances): the output stage: I(vint, out) and the output's fitted C(V) and Miller capacitance. Fitted C(V) of Q_N at the knots 0..VDD: 0.20/0.90/1.05/0.21/0.56 fF; Miller to net5 (at the knots): 2.20/1.65/1.49/2.38/2.31 fF.

Histograms of the signed errors per arc:

![validation_typ_sg13g2_dfrbp_1](figures/validation_typ_sg13g2_dfrbp_1.png)
![validation_typ_sg13g2_dfrbpq_2](figures/validation_typ_sg13g2_dfrbpq_2.png)
![validation_typ_sg13g2_sdfrbp_2](figures/validation_typ_sg13g2_sdfrbp_2.png)
![validation_typ_sg13g2_sdfbbp_1](figures/validation_typ_sg13g2_sdfbbp_1.png)
![validation_typ_sg13g2_dllrq_1](figures/validation_typ_sg13g2_dllrq_1.png)
![validation_typ_sg13g2_slgcp_1](figures/validation_typ_sg13g2_slgcp_1.png)

Generated by `ifstac validate --corner typ --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1 --per-family 8 --loads 2`.
