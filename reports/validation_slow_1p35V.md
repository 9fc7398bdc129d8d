# CSM validation at slow_1p35V

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (2 ps print step), 2112 cases: 33 arcs of 6 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner slow_1p35V: mos_ss, 1.35 V, 125 C.

**Result: FAIL.** Worst delay error 6.83%, worst slew error 22.58%; median 0.45% / 0.18%. This run: 3169 ngspice runs and 0 decks reused from the cache, 44.9 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control. An arc's cases start in the states its model stands for (its state group) in turn, its own first: 1038 of the 2112 cases in another state of the group than the model's own. The direct runs enter the state with the related pin's own previous edge last, 1.5 ns before the edge, where the cell has one (`ifstac.csm.direct.arc_events`).

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q:rise | plateau | 16 | 0.70% | 1.12% | 1.30% | 0.09% | 1.22% | 1.26% |
| sg13g2_dfrbp_1 CLK:Q:rise | ramp | 16 | 0.66% | 1.23% | 1.30% | 0.09% | 1.49% | 1.50% |
| sg13g2_dfrbp_1 CLK:Q:rise | rc | 16 | 0.75% | 1.24% | 1.28% | 0.08% | 1.57% | 1.63% |
| sg13g2_dfrbp_1 CLK:Q:rise | tail | 16 | 0.77% | 1.30% | 1.36% | 0.08% | 1.45% | 1.57% |
| sg13g2_dfrbp_1 CLK:Q:fall | plateau | 16 | 0.34% | 0.70% | 0.82% | 0.07% | 1.28% | 1.37% |
| sg13g2_dfrbp_1 CLK:Q:fall | ramp | 16 | 0.19% | 0.72% | 0.86% | 0.07% | 1.42% | 1.51% |
| sg13g2_dfrbp_1 CLK:Q:fall | rc | 16 | 0.18% | 0.51% | 0.69% | 0.06% | 1.50% | 1.70% |
| sg13g2_dfrbp_1 CLK:Q:fall | tail | 16 | 0.26% | 0.44% | 0.45% | 0.06% | 1.48% | 1.57% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | plateau | 16 | 0.30% | 0.74% | 0.80% | 0.49% | 1.44% | 1.60% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | ramp | 16 | 0.12% | 0.69% | 0.83% | 0.48% | 1.52% | 1.79% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | rc | 16 | 0.11% | 0.48% | 0.69% | 0.49% | 1.63% | 1.77% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | tail | 16 | 0.16% | 0.50% | 0.60% | 0.49% | 1.68% | 1.78% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | plateau | 16 | 0.34% | 0.52% | 0.59% | 0.33% | 1.30% | 1.38% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | ramp | 16 | 0.33% | 0.45% | 0.46% | 0.30% | 1.01% | 1.28% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc | 16 | 0.39% | 0.47% | 0.47% | 0.19% | 0.93% | 1.18% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | tail | 16 | 0.43% | 0.49% | 0.52% | 0.25% | 0.72% | 0.85% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | plateau | 16 | 1.08% | 1.70% | 1.84% | 0.12% | 0.80% | 0.82% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | ramp | 16 | 0.98% | 1.60% | 1.80% | 0.11% | 0.79% | 0.85% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | rc | 16 | 1.04% | 1.61% | 1.68% | 0.12% | 0.84% | 0.85% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | tail | 16 | 1.02% | 1.61% | 1.68% | 0.11% | 0.81% | 0.83% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.65% | 1.00% | 1.02% | 0.17% | 1.01% | 1.01% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.65% | 0.90% | 0.95% | 0.17% | 1.05% | 1.21% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | rc | 16 | 0.70% | 0.95% | 0.97% | 0.18% | 1.05% | 1.12% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | tail | 16 | 0.68% | 0.99% | 1.08% | 0.14% | 1.09% | 1.11% |
| sg13g2_dfrbpq_2 CLK:Q:rise | plateau | 16 | 0.19% | 0.36% | 0.40% | 0.08% | 2.16% | 2.27% |
| sg13g2_dfrbpq_2 CLK:Q:rise | ramp | 16 | 0.20% | 0.33% | 0.38% | 0.09% | 2.47% | 2.54% |
| sg13g2_dfrbpq_2 CLK:Q:rise | rc | 16 | 0.18% | 0.27% | 0.29% | 0.08% | 2.55% | 2.56% |
| sg13g2_dfrbpq_2 CLK:Q:rise | tail | 16 | 0.15% | 0.32% | 0.36% | 0.08% | 2.49% | 2.54% |
| sg13g2_dfrbpq_2 CLK:Q:fall | plateau | 16 | 0.44% | 0.79% | 0.87% | 0.13% | 1.20% | 1.24% |
| sg13g2_dfrbpq_2 CLK:Q:fall | ramp | 16 | 0.26% | 0.80% | 0.91% | 0.12% | 1.25% | 1.25% |
| sg13g2_dfrbpq_2 CLK:Q:fall | rc | 16 | 0.24% | 0.61% | 0.74% | 0.11% | 1.38% | 1.54% |
| sg13g2_dfrbpq_2 CLK:Q:fall | tail | 16 | 0.37% | 0.49% | 0.50% | 0.12% | 1.39% | 1.45% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | plateau | 16 | 0.76% | 1.14% | 1.15% | 0.13% | 1.50% | 1.61% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | ramp | 16 | 0.71% | 1.03% | 1.09% | 0.12% | 1.51% | 1.74% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | rc | 16 | 0.76% | 1.03% | 1.07% | 0.12% | 1.60% | 1.62% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | tail | 16 | 0.71% | 1.10% | 1.12% | 0.12% | 1.62% | 1.71% |
| sg13g2_sdfrbp_2 CLK:Q:rise | plateau | 16 | 2.11% | 3.35% | 3.55% | 0.62% | 1.49% | 1.54% |
| sg13g2_sdfrbp_2 CLK:Q:rise | ramp | 16 | 2.15% | 3.30% | 3.55% | 0.61% | 1.48% | 1.49% |
| sg13g2_sdfrbp_2 CLK:Q:rise | rc | 16 | 2.15% | 3.10% | 3.36% | 0.61% | 1.52% | 1.55% |
| sg13g2_sdfrbp_2 CLK:Q:rise | tail | 16 | 2.30% | 3.06% | 3.07% | 0.61% | 1.60% | 1.64% |
| sg13g2_sdfrbp_2 CLK:Q:fall | plateau | 16 | 1.00% | 1.70% | 1.85% | 0.41% | 3.07% | 3.15% |
| sg13g2_sdfrbp_2 CLK:Q:fall | ramp | 16 | 0.85% | 1.69% | 1.88% | 0.41% | 2.94% | 2.98% |
| sg13g2_sdfrbp_2 CLK:Q:fall | rc | 16 | 0.85% | 1.42% | 1.66% | 0.40% | 3.10% | 3.11% |
| sg13g2_sdfrbp_2 CLK:Q:fall | tail | 16 | 0.98% | 1.33% | 1.34% | 0.40% | 2.99% | 3.01% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | plateau | 16 | 0.36% | 0.61% | 0.63% | 0.59% | 2.67% | 2.84% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | ramp | 16 | 0.15% | 0.62% | 0.66% | 0.58% | 2.75% | 3.03% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc | 16 | 0.16% | 0.44% | 0.51% | 0.62% | 2.88% | 2.96% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | tail | 16 | 0.21% | 0.49% | 0.51% | 0.62% | 2.88% | 2.97% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau | 16 | 0.22% | 0.56% | 0.60% | 0.83% | 1.32% | 1.33% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | ramp | 16 | 0.25% | 0.50% | 0.53% | 0.53% | 1.31% | 1.33% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | rc | 16 | 0.34% | 0.53% | 0.55% | 0.66% | 1.27% | 1.28% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | tail | 16 | 0.38% | 0.54% | 0.57% | 0.57% | 1.21% | 1.28% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | plateau | 16 | 2.04% | 2.85% | 3.06% | 0.63% | 1.43% | 1.44% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | ramp | 16 | 1.98% | 2.74% | 3.04% | 0.61% | 1.47% | 1.54% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | rc | 16 | 1.97% | 2.63% | 2.85% | 0.70% | 1.51% | 1.52% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | tail | 16 | 1.98% | 2.65% | 2.73% | 0.66% | 1.44% | 1.44% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | plateau | 16 | 0.65% | 0.83% | 0.93% | 0.50% | 3.14% | 3.18% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | ramp | 16 | 0.62% | 0.79% | 0.83% | 0.46% | 3.21% | 3.35% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | rc | 16 | 0.65% | 0.83% | 0.85% | 0.48% | 3.22% | 3.32% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | tail | 16 | 0.66% | 0.88% | 0.92% | 0.48% | 3.25% | 3.26% |
| sg13g2_sdfbbp_1 CLK:Q:rise | plateau | 16 | 0.85% | 1.38% | 1.55% | 0.13% | 2.15% | 2.16% |
| sg13g2_sdfbbp_1 CLK:Q:rise | ramp | 16 | 0.83% | 1.38% | 1.58% | 0.13% | 2.11% | 2.15% |
| sg13g2_sdfbbp_1 CLK:Q:rise | rc | 16 | 0.80% | 1.24% | 1.45% | 0.12% | 2.21% | 2.36% |
| sg13g2_sdfbbp_1 CLK:Q:rise | tail | 16 | 0.89% | 1.30% | 1.35% | 0.13% | 2.22% | 2.27% |
| sg13g2_sdfbbp_1 CLK:Q:fall | plateau | 16 | 0.25% | 0.45% | 0.54% | 0.06% | 2.10% | 2.23% |
| sg13g2_sdfbbp_1 CLK:Q:fall | ramp | 16 | 0.20% | 0.46% | 0.55% | 0.05% | 2.15% | 2.25% |
| sg13g2_sdfbbp_1 CLK:Q:fall | rc | 16 | 0.21% | 0.39% | 0.48% | 0.04% | 2.23% | 2.24% |
| sg13g2_sdfbbp_1 CLK:Q:fall | tail | 16 | 0.26% | 0.42% | 0.46% | 0.04% | 2.17% | 2.42% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | plateau | 16 | 0.18% | 0.34% | 0.34% | 0.11% | 1.49% | 1.55% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | ramp | 16 | 0.14% | 0.35% | 0.35% | 0.10% | 1.51% | 1.55% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | rc | 16 | 0.17% | 0.28% | 0.28% | 0.09% | 1.55% | 1.62% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | tail | 16 | 0.22% | 0.31% | 0.34% | 0.09% | 1.59% | 1.65% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | plateau | 16 | 0.24% | 0.43% | 0.45% | 0.13% | 0.74% | 0.77% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | ramp | 16 | 0.20% | 0.45% | 0.48% | 0.13% | 0.80% | 0.80% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | rc | 16 | 0.20% | 0.37% | 0.41% | 0.14% | 0.76% | 0.78% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | tail | 16 | 0.26% | 0.40% | 0.42% | 0.13% | 0.75% | 0.75% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | plateau | 16 | 0.13% | 0.24% | 0.31% | 0.05% | 1.66% | 1.67% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | ramp | 16 | 0.13% | 0.26% | 0.30% | 0.05% | 1.76% | 1.79% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | rc | 16 | 0.12% | 0.25% | 0.27% | 0.04% | 1.87% | 1.88% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | tail | 16 | 0.13% | 0.25% | 0.26% | 0.04% | 1.89% | 2.00% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.09% | 0.14% | 0.15% | 0.09% | 1.90% | 1.90% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.08% | 0.13% | 0.15% | 0.11% | 1.94% | 2.04% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | rc | 16 | 0.08% | 0.12% | 0.13% | 0.09% | 2.07% | 2.22% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | tail | 16 | 0.08% | 0.13% | 0.13% | 0.09% | 2.04% | 2.15% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | plateau | 16 | 0.94% | 1.79% | 1.86% | 0.02% | 0.48% | 0.57% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | ramp | 16 | 1.02% | 1.56% | 1.80% | 0.08% | 0.34% | 0.44% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | rc | 16 | 1.02% | 1.45% | 1.49% | 0.04% | 0.30% | 0.52% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | tail | 16 | 1.04% | 1.70% | 1.81% | 0.06% | 0.58% | 0.63% |
| sg13g2_sdfbbp_1 SET_B:Q:fall | plateau | 16 | 1.16% | 3.39% | 4.15% | 0.07% | 0.53% | 0.79% |
| sg13g2_sdfbbp_1 SET_B:Q:fall | ramp | 16 | 0.96% | 3.21% | 3.22% | 0.08% | 0.68% | 0.71% |
| sg13g2_sdfbbp_1 SET_B:Q:fall | rc | 16 | 1.04% | 2.15% | 2.63% | 0.06% | 0.57% | 0.62% |
| sg13g2_sdfbbp_1 SET_B:Q:fall | tail | 16 | 0.80% | 1.52% | 1.62% | 0.08% | 0.43% | 0.46% |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | plateau | 16 | 3.14% | 5.74% | 5.82% | 4.98% | 14.84% | 14.84% |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | ramp | 16 | 2.97% | 5.85% | 5.91% | 7.74% | 20.48% | 22.58% |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | rc | 16 | 4.05% | 5.61% | 6.62% | 6.54% | 17.54% | 21.35% |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | tail | 16 | 3.85% | 6.20% | 6.83% | 7.46% | 19.53% | 20.19% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau | 16 | 0.53% | 0.88% | 0.93% | 0.78% | 2.60% | 2.82% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | ramp | 16 | 0.49% | 0.81% | 0.85% | 0.71% | 2.03% | 2.81% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | rc | 16 | 0.52% | 0.68% | 0.70% | 0.63% | 1.74% | 2.02% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | tail | 16 | 0.54% | 0.76% | 0.91% | 0.56% | 1.51% | 2.03% |
| sg13g2_dllrq_1 D:Q:rise | plateau | 16 | 0.67% | 1.60% | 1.65% | 0.05% | 1.69% | 1.83% |
| sg13g2_dllrq_1 D:Q:rise | ramp | 16 | 1.28% | 2.15% | 2.25% | 0.04% | 1.66% | 1.74% |
| sg13g2_dllrq_1 D:Q:rise | rc | 16 | 1.29% | 1.98% | 2.06% | 0.02% | 1.83% | 1.87% |
| sg13g2_dllrq_1 D:Q:rise | tail | 16 | 1.37% | 1.85% | 1.88% | 0.03% | 1.68% | 1.72% |
| sg13g2_dllrq_1 D:Q:fall | plateau | 16 | 0.72% | 1.00% | 1.04% | 0.05% | 0.86% | 0.93% |
| sg13g2_dllrq_1 D:Q:fall | ramp | 16 | 0.89% | 1.41% | 1.66% | 0.05% | 0.94% | 0.95% |
| sg13g2_dllrq_1 D:Q:fall | rc | 16 | 0.79% | 1.09% | 1.10% | 0.04% | 1.14% | 1.19% |
| sg13g2_dllrq_1 D:Q:fall | tail | 16 | 0.69% | 0.97% | 1.02% | 0.04% | 0.92% | 1.07% |
| sg13g2_dllrq_1 GATE_N:Q:rise | plateau | 16 | 0.17% | 0.46% | 0.48% | 0.06% | 1.55% | 1.66% |
| sg13g2_dllrq_1 GATE_N:Q:rise | ramp | 16 | 0.16% | 0.44% | 0.50% | 0.05% | 1.65% | 1.67% |
| sg13g2_dllrq_1 GATE_N:Q:rise | rc | 16 | 0.15% | 0.30% | 0.37% | 0.05% | 1.58% | 1.70% |
| sg13g2_dllrq_1 GATE_N:Q:rise | tail | 16 | 0.18% | 0.28% | 0.29% | 0.04% | 1.60% | 1.62% |
| sg13g2_dllrq_1 GATE_N:Q:fall | plateau | 16 | 0.08% | 0.31% | 0.36% | 0.05% | 0.17% | 0.21% |
| sg13g2_dllrq_1 GATE_N:Q:fall | ramp | 16 | 0.12% | 0.23% | 0.26% | 0.05% | 0.29% | 0.44% |
| sg13g2_dllrq_1 GATE_N:Q:fall | rc | 16 | 0.11% | 0.23% | 0.23% | 0.06% | 0.45% | 0.50% |
| sg13g2_dllrq_1 GATE_N:Q:fall | tail | 16 | 0.16% | 0.28% | 0.34% | 0.04% | 0.42% | 0.49% |
| sg13g2_dllrq_1 RESET_B:Q:rise | plateau | 16 | 0.30% | 0.69% | 0.69% | 0.18% | 1.86% | 2.34% |
| sg13g2_dllrq_1 RESET_B:Q:rise | ramp | 16 | 0.25% | 0.66% | 0.88% | 0.32% | 1.88% | 2.28% |
| sg13g2_dllrq_1 RESET_B:Q:rise | rc | 16 | 0.39% | 0.69% | 0.88% | 0.16% | 1.24% | 1.43% |
| sg13g2_dllrq_1 RESET_B:Q:rise | tail | 16 | 0.44% | 1.04% | 1.15% | 0.12% | 0.54% | 0.64% |
| sg13g2_dllrq_1 RESET_B:Q:fall | plateau | 16 | 0.42% | 0.80% | 0.86% | 0.55% | 3.05% | 3.85% |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp | 16 | 0.37% | 0.60% | 0.72% | 0.45% | 2.45% | 4.06% |
| sg13g2_dllrq_1 RESET_B:Q:fall | rc | 16 | 0.33% | 0.52% | 0.53% | 0.49% | 2.14% | 3.18% |
| sg13g2_dllrq_1 RESET_B:Q:fall | tail | 16 | 0.32% | 0.57% | 0.65% | 0.51% | 1.89% | 1.94% |
| sg13g2_slgcp_1 CLK:GCLK:rise | plateau | 16 | 0.15% | 0.77% | 0.89% | 0.16% | 0.77% | 0.92% |
| sg13g2_slgcp_1 CLK:GCLK:rise | ramp | 16 | 0.25% | 0.63% | 0.84% | 0.17% | 0.69% | 0.75% |
| sg13g2_slgcp_1 CLK:GCLK:rise | rc | 16 | 0.44% | 0.84% | 0.90% | 0.12% | 0.47% | 0.75% |
| sg13g2_slgcp_1 CLK:GCLK:rise | tail | 16 | 0.52% | 1.06% | 1.28% | 0.10% | 0.54% | 0.85% |
| sg13g2_slgcp_1 CLK:GCLK:fall | plateau | 16 | 0.67% | 1.17% | 1.55% | 1.14% | 2.53% | 2.57% |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp | 16 | 0.66% | 1.12% | 1.14% | 1.10% | 2.78% | 3.71% |
| sg13g2_slgcp_1 CLK:GCLK:fall | rc | 16 | 0.55% | 1.10% | 1.17% | 0.98% | 1.76% | 1.85% |
| sg13g2_slgcp_1 CLK:GCLK:fall | tail | 16 | 0.65% | 1.35% | 1.54% | 0.93% | 1.78% | 2.38% |

Arcs above the bar: sg13g2_sdfbbp_1 SET_B:Q_N:rise (22.58%)

## Where the error arises

The worst case of each arc above the bar, run again with the arc's chain nodes recorded (`ifstac.locate`). Per node: its threshold crossing after the input's, and its transition between the slew thresholds (the Liberty header's, as the validation measures the output), direct ngspice against the CSM. A node is off by more than 1% of the arc's delay in crossing or 5% in transition; the earliest node from which every node to the output is off is where the model departs; fit residual is the RMS misfit of that node's capacitance fit on the training runs, relative to its current.

| arc | case | node | crossing SPICE | CSM | transition SPICE | CSM | off | fit residual |
|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | ramp_629p c5f | net11 | nan ps | nan ps | nan ps | nan ps | +nan% | 0.863 |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | ramp_629p c5f | pre_q | 187.8 ps | 177.0 ps | 168.4 ps | 203.9 ps | +21.1% | 0.118 |
| sg13g2_sdfbbp_1 SET_B:Q_N:rise | ramp_629p c5f | Q_N | 259.0 ps | 255.7 ps | 58.7 ps | 72.0 ps | +22.6% | 0.031 |

- sg13g2_sdfbbp_1 SET_B:Q_N:rise (ramp_629p, c5f): the model departs at net11 (the first node of the chain, driven by the pin itself): the stage of net11: its current table and fitted capacitances. Fitted C(V) of net11 at the knots 0..VDD: 0.00/0.00/0.00/0.00/0.00 fF; Miller to SET_B: 0.00 fF, to pre_q: 5.38 fF.

Histograms of the signed errors per arc:

![validation_slow_1p35V_sg13g2_dfrbp_1](figures/validation_slow_1p35V_sg13g2_dfrbp_1.png)
![validation_slow_1p35V_sg13g2_dfrbpq_2](figures/validation_slow_1p35V_sg13g2_dfrbpq_2.png)
![validation_slow_1p35V_sg13g2_sdfrbp_2](figures/validation_slow_1p35V_sg13g2_sdfrbp_2.png)
![validation_slow_1p35V_sg13g2_sdfbbp_1](figures/validation_slow_1p35V_sg13g2_sdfbbp_1.png)
![validation_slow_1p35V_sg13g2_dllrq_1](figures/validation_slow_1p35V_sg13g2_dllrq_1.png)
![validation_slow_1p35V_sg13g2_slgcp_1](figures/validation_slow_1p35V_sg13g2_slgcp_1.png)

Generated by `ifstac validate --corner slow_1p35V --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1 --per-family 8 --loads 2`.
