# CSM validation at slow

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (2 ps print step), 1920 cases: 30 arcs of 6 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner slow: mos_ss, 1.08 V, 125 C.

**Result: PASS.** Worst delay error 3.14%, worst slew error 4.66%; median 0.40% / 0.21%. This run: 2240 ngspice runs and 616 decks reused from the cache, 29.1 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control. An arc's cases start in the states its model stands for (its state group) in turn, its own first: 926 of the 1920 cases in another state of the group than the model's own. The direct runs enter the state with the related pin's own previous edge last, 1.5 ns before the edge, where the cell has one (`ifstac.csm.direct.arc_events`).

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q:rise | plateau | 16 | 0.87% | 1.26% | 1.42% | 0.14% | 1.74% | 1.81% |
| sg13g2_dfrbp_1 CLK:Q:rise | ramp | 16 | 0.81% | 1.34% | 1.42% | 0.14% | 1.72% | 1.75% |
| sg13g2_dfrbp_1 CLK:Q:rise | rc | 16 | 0.90% | 1.35% | 1.39% | 0.12% | 1.75% | 1.75% |
| sg13g2_dfrbp_1 CLK:Q:rise | tail | 16 | 0.93% | 1.41% | 1.46% | 0.13% | 1.80% | 1.87% |
| sg13g2_dfrbp_1 CLK:Q:fall | plateau | 16 | 0.29% | 0.49% | 0.58% | 0.08% | 1.45% | 1.46% |
| sg13g2_dfrbp_1 CLK:Q:fall | ramp | 16 | 0.20% | 0.51% | 0.59% | 0.09% | 1.51% | 1.58% |
| sg13g2_dfrbp_1 CLK:Q:fall | rc | 16 | 0.18% | 0.39% | 0.51% | 0.07% | 1.48% | 1.49% |
| sg13g2_dfrbp_1 CLK:Q:fall | tail | 16 | 0.20% | 0.31% | 0.36% | 0.07% | 1.50% | 1.53% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | plateau | 16 | 0.14% | 0.73% | 0.78% | 0.87% | 1.96% | 1.96% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | ramp | 16 | 0.15% | 0.70% | 0.79% | 0.86% | 1.96% | 1.98% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | rc | 16 | 0.11% | 0.53% | 0.70% | 0.86% | 1.95% | 1.95% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | tail | 16 | 0.09% | 0.54% | 0.58% | 0.86% | 1.95% | 1.98% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | plateau | 16 | 0.35% | 0.61% | 0.74% | 0.94% | 2.12% | 2.18% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | ramp | 16 | 0.36% | 0.55% | 0.60% | 0.88% | 2.14% | 2.17% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc | 16 | 0.43% | 0.66% | 0.67% | 0.76% | 2.21% | 2.42% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | tail | 16 | 0.46% | 0.68% | 0.71% | 0.73% | 2.33% | 2.68% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | plateau | 16 | 1.06% | 1.57% | 1.73% | 0.21% | 1.98% | 1.99% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | ramp | 16 | 1.05% | 1.53% | 1.74% | 0.21% | 2.00% | 2.02% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | rc | 16 | 1.09% | 1.55% | 1.65% | 0.20% | 2.07% | 2.12% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | tail | 16 | 1.11% | 1.62% | 1.66% | 0.21% | 2.08% | 2.11% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.47% | 0.71% | 0.84% | 0.27% | 2.27% | 2.28% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.54% | 0.76% | 0.94% | 0.27% | 2.25% | 2.27% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | rc | 16 | 0.55% | 0.77% | 0.80% | 0.28% | 2.28% | 2.37% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | tail | 16 | 0.59% | 0.90% | 0.91% | 0.27% | 2.32% | 2.37% |
| sg13g2_dfrbpq_2 CLK:Q:rise | plateau | 16 | 0.29% | 0.44% | 0.50% | 0.09% | 1.89% | 1.97% |
| sg13g2_dfrbpq_2 CLK:Q:rise | ramp | 16 | 0.25% | 0.41% | 0.50% | 0.10% | 1.90% | 1.95% |
| sg13g2_dfrbpq_2 CLK:Q:rise | rc | 16 | 0.19% | 0.30% | 0.37% | 0.09% | 1.97% | 1.97% |
| sg13g2_dfrbpq_2 CLK:Q:rise | tail | 16 | 0.15% | 0.34% | 0.36% | 0.09% | 1.97% | 2.01% |
| sg13g2_dfrbpq_2 CLK:Q:fall | plateau | 16 | 0.26% | 0.45% | 0.52% | 0.16% | 1.87% | 1.89% |
| sg13g2_dfrbpq_2 CLK:Q:fall | ramp | 16 | 0.18% | 0.48% | 0.54% | 0.16% | 1.91% | 2.00% |
| sg13g2_dfrbpq_2 CLK:Q:fall | rc | 16 | 0.15% | 0.37% | 0.46% | 0.15% | 1.92% | 1.95% |
| sg13g2_dfrbpq_2 CLK:Q:fall | tail | 16 | 0.18% | 0.28% | 0.33% | 0.15% | 1.98% | 2.00% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | plateau | 16 | 0.54% | 0.75% | 0.76% | 0.15% | 2.34% | 2.38% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | ramp | 16 | 0.62% | 0.82% | 0.87% | 0.15% | 2.33% | 2.37% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | rc | 16 | 0.60% | 0.80% | 0.83% | 0.15% | 2.32% | 2.42% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | tail | 16 | 0.65% | 0.92% | 0.98% | 0.16% | 2.42% | 2.46% |
| sg13g2_sdfrbp_2 CLK:Q:rise | plateau | 16 | 2.15% | 3.00% | 3.14% | 0.55% | 4.54% | 4.56% |
| sg13g2_sdfrbp_2 CLK:Q:rise | ramp | 16 | 2.14% | 2.96% | 3.14% | 0.56% | 4.52% | 4.55% |
| sg13g2_sdfrbp_2 CLK:Q:rise | rc | 16 | 2.11% | 2.82% | 3.02% | 0.56% | 4.54% | 4.55% |
| sg13g2_sdfrbp_2 CLK:Q:rise | tail | 16 | 2.20% | 2.74% | 2.79% | 0.56% | 4.59% | 4.66% |
| sg13g2_sdfrbp_2 CLK:Q:fall | plateau | 16 | 0.79% | 1.21% | 1.33% | 0.19% | 3.77% | 3.77% |
| sg13g2_sdfrbp_2 CLK:Q:fall | ramp | 16 | 0.67% | 1.21% | 1.34% | 0.19% | 3.72% | 3.74% |
| sg13g2_sdfrbp_2 CLK:Q:fall | rc | 16 | 0.65% | 1.04% | 1.21% | 0.20% | 3.78% | 3.80% |
| sg13g2_sdfrbp_2 CLK:Q:fall | tail | 16 | 0.71% | 0.93% | 0.99% | 0.19% | 3.82% | 3.82% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | plateau | 16 | 0.31% | 0.57% | 0.58% | 0.52% | 3.97% | 4.04% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | ramp | 16 | 0.19% | 0.55% | 0.56% | 0.52% | 3.98% | 4.10% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc | 16 | 0.20% | 0.44% | 0.48% | 0.52% | 3.99% | 4.05% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | tail | 16 | 0.23% | 0.46% | 0.49% | 0.52% | 4.06% | 4.07% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau | 16 | 0.38% | 0.74% | 0.80% | 2.04% | 2.89% | 3.07% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | ramp | 16 | 0.31% | 0.57% | 0.65% | 1.79% | 2.97% | 3.05% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | rc | 16 | 0.40% | 0.64% | 0.70% | 1.97% | 3.04% | 3.21% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | tail | 16 | 0.47% | 0.70% | 0.73% | 1.80% | 3.13% | 3.42% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | plateau | 16 | 2.20% | 2.95% | 3.10% | 0.98% | 4.05% | 4.05% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | ramp | 16 | 2.15% | 2.88% | 3.11% | 0.98% | 4.07% | 4.08% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | rc | 16 | 2.09% | 2.73% | 2.97% | 0.98% | 4.09% | 4.12% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | tail | 16 | 2.19% | 2.75% | 2.79% | 0.98% | 4.13% | 4.15% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | plateau | 16 | 0.42% | 0.65% | 0.67% | 0.69% | 4.26% | 4.26% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | ramp | 16 | 0.46% | 0.74% | 0.75% | 0.63% | 4.24% | 4.24% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | rc | 16 | 0.51% | 0.69% | 0.77% | 0.68% | 4.27% | 4.35% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | tail | 16 | 0.55% | 0.75% | 0.76% | 0.66% | 4.30% | 4.38% |
| sg13g2_sdfbbp_1 CLK:Q:rise | plateau | 16 | 0.67% | 0.97% | 1.02% | 0.11% | 2.40% | 2.41% |
| sg13g2_sdfbbp_1 CLK:Q:rise | ramp | 16 | 0.62% | 0.98% | 1.04% | 0.11% | 2.39% | 2.40% |
| sg13g2_sdfbbp_1 CLK:Q:rise | rc | 16 | 0.61% | 0.89% | 0.97% | 0.10% | 2.43% | 2.45% |
| sg13g2_sdfbbp_1 CLK:Q:rise | tail | 16 | 0.67% | 0.85% | 0.85% | 0.10% | 2.45% | 2.48% |
| sg13g2_sdfbbp_1 CLK:Q:fall | plateau | 16 | 0.17% | 0.31% | 0.37% | 0.06% | 1.66% | 1.70% |
| sg13g2_sdfbbp_1 CLK:Q:fall | ramp | 16 | 0.14% | 0.34% | 0.37% | 0.06% | 1.62% | 1.63% |
| sg13g2_sdfbbp_1 CLK:Q:fall | rc | 16 | 0.15% | 0.28% | 0.34% | 0.06% | 1.61% | 1.61% |
| sg13g2_sdfbbp_1 CLK:Q:fall | tail | 16 | 0.19% | 0.27% | 0.27% | 0.06% | 1.66% | 1.70% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | plateau | 16 | 0.14% | 0.31% | 0.32% | 0.25% | 1.32% | 1.35% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | ramp | 16 | 0.10% | 0.33% | 0.33% | 0.25% | 1.31% | 1.32% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | rc | 16 | 0.11% | 0.26% | 0.30% | 0.24% | 1.32% | 1.36% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | tail | 16 | 0.16% | 0.27% | 0.28% | 0.24% | 1.34% | 1.37% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | plateau | 16 | 0.20% | 0.34% | 0.38% | 0.33% | 1.01% | 1.02% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | ramp | 16 | 0.18% | 0.35% | 0.40% | 0.33% | 1.01% | 1.02% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | rc | 16 | 0.17% | 0.31% | 0.35% | 0.34% | 1.00% | 1.00% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | tail | 16 | 0.20% | 0.31% | 0.32% | 0.33% | 1.03% | 1.03% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | plateau | 16 | 0.02% | 0.08% | 0.09% | 0.06% | 1.49% | 1.52% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | ramp | 16 | 0.03% | 0.19% | 0.21% | 0.06% | 1.48% | 1.51% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | rc | 16 | 0.03% | 0.08% | 0.09% | 0.05% | 1.51% | 1.65% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | tail | 16 | 0.03% | 0.12% | 0.13% | 0.05% | 1.64% | 1.78% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.07% | 0.16% | 0.20% | 0.05% | 2.24% | 2.25% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | ramp | 16 | 0.10% | 0.15% | 0.16% | 0.06% | 2.24% | 2.30% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | rc | 16 | 0.10% | 0.15% | 0.15% | 0.06% | 2.30% | 2.46% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | tail | 16 | 0.10% | 0.15% | 0.19% | 0.03% | 2.37% | 2.55% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | plateau | 16 | 0.81% | 1.76% | 2.11% | 0.04% | 0.41% | 0.41% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | ramp | 16 | 1.27% | 2.15% | 2.48% | 0.06% | 0.47% | 0.80% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | rc | 16 | 1.13% | 1.84% | 2.20% | 0.05% | 0.96% | 1.02% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | tail | 16 | 1.30% | 2.96% | 2.98% | 0.06% | 0.96% | 1.50% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau | 16 | 0.37% | 0.62% | 0.65% | 0.76% | 1.98% | 2.02% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | ramp | 16 | 0.44% | 0.83% | 0.96% | 0.73% | 2.26% | 2.97% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | rc | 16 | 0.40% | 0.55% | 0.63% | 0.44% | 1.67% | 2.58% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | tail | 16 | 0.44% | 0.79% | 0.85% | 0.33% | 2.18% | 2.20% |
| sg13g2_dllrq_1 D:Q:rise | plateau | 16 | 1.01% | 2.26% | 2.56% | 0.06% | 1.08% | 1.09% |
| sg13g2_dllrq_1 D:Q:rise | ramp | 16 | 1.33% | 2.33% | 2.45% | 0.06% | 1.14% | 1.17% |
| sg13g2_dllrq_1 D:Q:rise | rc | 16 | 1.43% | 2.11% | 2.24% | 0.05% | 1.08% | 1.08% |
| sg13g2_dllrq_1 D:Q:rise | tail | 16 | 1.50% | 2.17% | 2.17% | 0.05% | 1.14% | 1.18% |
| sg13g2_dllrq_1 D:Q:fall | plateau | 16 | 0.94% | 1.31% | 1.35% | 0.07% | 0.89% | 0.91% |
| sg13g2_dllrq_1 D:Q:fall | ramp | 16 | 1.10% | 1.52% | 1.77% | 0.08% | 0.93% | 0.98% |
| sg13g2_dllrq_1 D:Q:fall | rc | 16 | 0.99% | 1.31% | 1.31% | 0.07% | 0.99% | 1.02% |
| sg13g2_dllrq_1 D:Q:fall | tail | 16 | 0.95% | 1.25% | 1.26% | 0.07% | 0.94% | 0.94% |
| sg13g2_dllrq_1 GATE_N:Q:rise | plateau | 16 | 0.19% | 0.44% | 0.44% | 0.10% | 0.68% | 0.68% |
| sg13g2_dllrq_1 GATE_N:Q:rise | ramp | 16 | 0.13% | 0.45% | 0.46% | 0.10% | 0.69% | 0.71% |
| sg13g2_dllrq_1 GATE_N:Q:rise | rc | 16 | 0.13% | 0.33% | 0.37% | 0.08% | 0.70% | 0.70% |
| sg13g2_dllrq_1 GATE_N:Q:rise | tail | 16 | 0.18% | 0.25% | 0.28% | 0.08% | 0.69% | 0.69% |
| sg13g2_dllrq_1 GATE_N:Q:fall | plateau | 16 | 0.12% | 0.27% | 0.36% | 0.10% | 0.16% | 0.19% |
| sg13g2_dllrq_1 GATE_N:Q:fall | ramp | 16 | 0.11% | 0.32% | 0.38% | 0.11% | 0.16% | 0.20% |
| sg13g2_dllrq_1 GATE_N:Q:fall | rc | 16 | 0.12% | 0.29% | 0.36% | 0.11% | 0.23% | 0.24% |
| sg13g2_dllrq_1 GATE_N:Q:fall | tail | 16 | 0.18% | 0.31% | 0.33% | 0.10% | 0.25% | 0.25% |
| sg13g2_dllrq_1 RESET_B:Q:fall | plateau | 16 | 0.33% | 0.50% | 0.54% | 0.32% | 1.52% | 1.77% |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp | 16 | 0.27% | 0.45% | 0.45% | 0.31% | 1.62% | 1.68% |
| sg13g2_dllrq_1 RESET_B:Q:fall | rc | 16 | 0.25% | 0.33% | 0.36% | 0.29% | 1.42% | 1.47% |
| sg13g2_dllrq_1 RESET_B:Q:fall | tail | 16 | 0.22% | 0.49% | 0.49% | 0.31% | 0.82% | 0.84% |
| sg13g2_slgcp_1 CLK:GCLK:rise | plateau | 16 | 0.10% | 0.73% | 0.82% | 0.08% | 0.26% | 0.27% |
| sg13g2_slgcp_1 CLK:GCLK:rise | ramp | 16 | 0.28% | 0.73% | 0.83% | 0.15% | 0.35% | 0.46% |
| sg13g2_slgcp_1 CLK:GCLK:rise | rc | 16 | 0.53% | 0.80% | 0.93% | 0.12% | 0.41% | 0.43% |
| sg13g2_slgcp_1 CLK:GCLK:rise | tail | 16 | 0.63% | 1.25% | 1.36% | 0.12% | 0.38% | 0.45% |
| sg13g2_slgcp_1 CLK:GCLK:fall | plateau | 16 | 0.63% | 1.31% | 1.55% | 0.88% | 2.11% | 2.11% |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp | 16 | 0.54% | 1.16% | 1.30% | 0.93% | 2.29% | 2.60% |
| sg13g2_slgcp_1 CLK:GCLK:fall | rc | 16 | 0.55% | 1.18% | 1.31% | 0.77% | 2.35% | 2.43% |
| sg13g2_slgcp_1 CLK:GCLK:fall | tail | 16 | 0.71% | 1.62% | 1.68% | 0.72% | 2.50% | 2.54% |

Histograms of the signed errors per arc:

![validation_slow_sg13g2_dfrbp_1](figures/validation_slow_sg13g2_dfrbp_1.png)
![validation_slow_sg13g2_dfrbpq_2](figures/validation_slow_sg13g2_dfrbpq_2.png)
![validation_slow_sg13g2_sdfrbp_2](figures/validation_slow_sg13g2_sdfrbp_2.png)
![validation_slow_sg13g2_sdfbbp_1](figures/validation_slow_sg13g2_sdfbbp_1.png)
![validation_slow_sg13g2_dllrq_1](figures/validation_slow_sg13g2_dllrq_1.png)
![validation_slow_sg13g2_slgcp_1](figures/validation_slow_sg13g2_slgcp_1.png)

Generated by `ifstac validate --corner slow --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1 --per-family 8 --loads 2`.
