# CSM validation at typ, extracted view

CSM (`ifstac calc`) against direct transistor-level ngspice of the extracted netlist (Magic, LVS-clean; the CSM built from the same netlist) (2 ps print step), 704 cases: 44 arcs of 10 cells x 2 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner typ: mos_tt, 1.2 V, 25 C.

**Result: FAIL.** Worst delay error 3.74%, worst slew error 9.23%; median 0.28% / 0.20%. This run: 704 ngspice runs and 0 decks reused from the cache, 25.5 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control.

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q:rise | plateau | 4 | 0.41% | 0.71% | 0.74% | 0.58% | 1.00% | 1.01% |
| sg13g2_dfrbp_1 CLK:Q:rise | ramp | 4 | 0.28% | 0.55% | 0.56% | 0.04% | 0.16% | 0.18% |
| sg13g2_dfrbp_1 CLK:Q:rise | rc | 4 | 0.24% | 0.47% | 0.48% | 0.03% | 0.15% | 0.17% |
| sg13g2_dfrbp_1 CLK:Q:rise | tail | 4 | 0.33% | 0.45% | 0.46% | 0.55% | 1.03% | 1.06% |
| sg13g2_dfrbp_1 CLK:Q:fall | plateau | 4 | 0.39% | 0.69% | 0.71% | 0.36% | 0.89% | 0.95% |
| sg13g2_dfrbp_1 CLK:Q:fall | ramp | 4 | 0.23% | 0.52% | 0.53% | 0.04% | 0.15% | 0.17% |
| sg13g2_dfrbp_1 CLK:Q:fall | rc | 4 | 0.22% | 0.45% | 0.46% | 0.03% | 0.14% | 0.16% |
| sg13g2_dfrbp_1 CLK:Q:fall | tail | 4 | 0.40% | 0.49% | 0.50% | 0.33% | 0.93% | 1.02% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | plateau | 4 | 0.71% | 1.44% | 1.52% | 0.68% | 6.26% | 7.24% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | ramp | 4 | 0.34% | 0.85% | 0.91% | 0.53% | 0.70% | 0.71% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | rc | 4 | 0.29% | 0.75% | 0.81% | 0.53% | 0.68% | 0.68% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | tail | 4 | 0.75% | 0.94% | 0.96% | 0.68% | 6.36% | 7.36% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | plateau | 4 | 0.41% | 0.79% | 0.81% | 2.77% | 7.38% | 8.04% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | ramp | 4 | 0.36% | 0.44% | 0.45% | 0.86% | 1.82% | 1.97% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc | 4 | 0.42% | 0.52% | 0.54% | 0.61% | 1.81% | 1.97% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | tail | 4 | 0.24% | 0.56% | 0.60% | 2.07% | 7.49% | 8.39% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | plateau | 4 | 0.60% | 0.80% | 0.83% | 0.71% | 1.45% | 1.55% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | ramp | 4 | 0.44% | 0.51% | 0.52% | 0.06% | 0.33% | 0.37% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | rc | 4 | 0.57% | 0.78% | 0.80% | 0.07% | 0.34% | 0.39% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | tail | 4 | 0.65% | 0.79% | 0.80% | 0.71% | 1.15% | 1.20% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | plateau | 4 | 0.36% | 0.42% | 0.43% | 2.03% | 5.91% | 6.36% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp | 4 | 0.28% | 0.50% | 0.51% | 0.23% | 0.56% | 0.61% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | rc | 4 | 0.33% | 0.61% | 0.63% | 0.20% | 0.56% | 0.61% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | tail | 4 | 0.28% | 0.44% | 0.47% | 1.25% | 5.81% | 6.50% |
| sg13g2_dfrbpq_2 CLK:Q:rise | plateau | 4 | 0.41% | 0.62% | 0.64% | 0.38% | 1.83% | 2.03% |
| sg13g2_dfrbpq_2 CLK:Q:rise | ramp | 4 | 0.46% | 0.51% | 0.51% | 0.08% | 0.14% | 0.14% |
| sg13g2_dfrbpq_2 CLK:Q:rise | rc | 4 | 0.35% | 0.45% | 0.46% | 0.05% | 0.11% | 0.11% |
| sg13g2_dfrbpq_2 CLK:Q:rise | tail | 4 | 0.25% | 0.29% | 0.29% | 0.35% | 1.82% | 2.03% |
| sg13g2_dfrbpq_2 CLK:Q:fall | plateau | 4 | 0.49% | 0.80% | 0.82% | 0.58% | 1.00% | 1.05% |
| sg13g2_dfrbpq_2 CLK:Q:fall | ramp | 4 | 0.32% | 0.63% | 0.64% | 0.16% | 0.38% | 0.42% |
| sg13g2_dfrbpq_2 CLK:Q:fall | rc | 4 | 0.26% | 0.56% | 0.57% | 0.14% | 0.38% | 0.42% |
| sg13g2_dfrbpq_2 CLK:Q:fall | tail | 4 | 0.52% | 0.63% | 0.65% | 0.58% | 1.05% | 1.11% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | plateau | 4 | 0.44% | 0.50% | 0.51% | 0.80% | 1.62% | 1.66% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | ramp | 4 | 0.41% | 0.63% | 0.64% | 0.10% | 0.16% | 0.17% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | rc | 4 | 0.46% | 0.70% | 0.72% | 0.08% | 0.16% | 0.17% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | tail | 4 | 0.40% | 0.44% | 0.44% | 0.49% | 1.56% | 1.70% |
| sg13g2_sdfrbp_2 CLK:Q:rise | plateau | 4 | 3.06% | 3.64% | 3.74% | 2.74% | 4.14% | 4.22% |
| sg13g2_sdfrbp_2 CLK:Q:rise | ramp | 4 | 2.00% | 2.87% | 2.92% | 0.47% | 1.49% | 1.66% |
| sg13g2_sdfrbp_2 CLK:Q:rise | rc | 4 | 2.14% | 2.73% | 2.77% | 0.45% | 1.49% | 1.67% |
| sg13g2_sdfrbp_2 CLK:Q:rise | tail | 4 | 2.96% | 3.37% | 3.40% | 2.61% | 4.17% | 4.32% |
| sg13g2_sdfrbp_2 CLK:Q:fall | plateau | 4 | 1.05% | 1.49% | 1.53% | 1.23% | 2.68% | 2.85% |
| sg13g2_sdfrbp_2 CLK:Q:fall | ramp | 4 | 0.67% | 1.17% | 1.19% | 0.12% | 0.54% | 0.61% |
| sg13g2_sdfrbp_2 CLK:Q:fall | rc | 4 | 0.71% | 1.08% | 1.10% | 0.10% | 0.56% | 0.63% |
| sg13g2_sdfrbp_2 CLK:Q:fall | tail | 4 | 1.08% | 1.23% | 1.24% | 1.30% | 2.75% | 2.91% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | plateau | 4 | 0.55% | 0.71% | 0.72% | 1.61% | 3.64% | 3.95% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | ramp | 4 | 0.39% | 0.76% | 0.76% | 0.78% | 1.21% | 1.25% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc | 4 | 0.39% | 0.67% | 0.67% | 0.86% | 1.21% | 1.24% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | tail | 4 | 0.43% | 0.77% | 0.83% | 1.40% | 3.73% | 4.12% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau | 4 | 0.43% | 0.51% | 0.53% | 2.21% | 2.84% | 2.92% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | ramp | 4 | 0.43% | 0.58% | 0.59% | 0.89% | 2.54% | 2.83% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | rc | 4 | 0.42% | 0.76% | 0.79% | 1.66% | 2.76% | 2.84% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | tail | 4 | 0.09% | 0.13% | 0.14% | 2.15% | 2.67% | 2.70% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | plateau | 4 | 1.80% | 2.24% | 2.30% | 2.50% | 3.00% | 3.00% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | ramp | 4 | 1.30% | 1.67% | 1.70% | 0.70% | 1.71% | 1.88% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | rc | 4 | 1.48% | 1.63% | 1.66% | 0.71% | 1.71% | 1.87% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | tail | 4 | 1.85% | 2.04% | 2.05% | 2.45% | 3.10% | 3.13% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | plateau | 4 | 0.12% | 0.18% | 0.18% | 1.90% | 3.22% | 3.24% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | ramp | 4 | 0.31% | 0.55% | 0.55% | 0.22% | 0.71% | 0.76% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | rc | 4 | 0.35% | 0.66% | 0.66% | 0.32% | 0.73% | 0.76% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | tail | 4 | 0.10% | 0.13% | 0.13% | 1.37% | 3.16% | 3.36% |
| sg13g2_sdfbbp_1 CLK:Q:rise | plateau | 4 | 0.88% | 1.20% | 1.26% | 1.27% | 2.08% | 2.10% |
| sg13g2_sdfbbp_1 CLK:Q:rise | ramp | 4 | 0.55% | 0.82% | 0.84% | 0.04% | 0.32% | 0.37% |
| sg13g2_sdfbbp_1 CLK:Q:rise | rc | 4 | 0.59% | 0.77% | 0.78% | 0.04% | 0.33% | 0.38% |
| sg13g2_sdfbbp_1 CLK:Q:rise | tail | 4 | 0.88% | 1.03% | 1.04% | 1.29% | 2.13% | 2.13% |
| sg13g2_sdfbbp_1 CLK:Q:fall | plateau | 4 | 0.12% | 0.17% | 0.18% | 0.44% | 1.69% | 1.85% |
| sg13g2_sdfbbp_1 CLK:Q:fall | ramp | 4 | 0.05% | 0.09% | 0.09% | 0.02% | 0.08% | 0.09% |
| sg13g2_sdfbbp_1 CLK:Q:fall | rc | 4 | 0.07% | 0.09% | 0.09% | 0.02% | 0.07% | 0.08% |
| sg13g2_sdfbbp_1 CLK:Q:fall | tail | 4 | 0.11% | 0.14% | 0.15% | 0.42% | 1.70% | 1.88% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | plateau | 4 | 0.30% | 0.84% | 0.91% | 1.26% | 6.36% | 7.07% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | ramp | 4 | 0.07% | 0.12% | 0.12% | 0.14% | 0.16% | 0.16% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | rc | 4 | 0.05% | 0.11% | 0.12% | 0.13% | 0.16% | 0.16% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | tail | 4 | 0.31% | 0.69% | 0.73% | 1.25% | 6.36% | 7.08% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | plateau | 4 | 0.26% | 0.67% | 0.74% | 1.92% | 6.60% | 7.12% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | ramp | 4 | 0.10% | 0.18% | 0.19% | 0.20% | 0.37% | 0.39% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | rc | 4 | 0.12% | 0.16% | 0.16% | 0.20% | 0.36% | 0.38% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | tail | 4 | 0.30% | 0.54% | 0.58% | 1.93% | 6.60% | 7.13% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | plateau | 4 | 0.12% | 0.14% | 0.14% | 0.57% | 1.28% | 1.31% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | ramp | 4 | 0.07% | 0.12% | 0.13% | 0.02% | 0.05% | 0.05% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | rc | 4 | 0.08% | 0.12% | 0.12% | 0.02% | 0.03% | 0.03% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | tail | 4 | 0.13% | 0.17% | 0.17% | 0.27% | 1.38% | 1.53% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | plateau | 4 | 0.35% | 1.04% | 1.14% | 1.93% | 7.65% | 8.37% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | ramp | 4 | 0.04% | 0.11% | 0.11% | 0.08% | 0.12% | 0.12% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | rc | 4 | 0.09% | 0.13% | 0.14% | 0.05% | 0.09% | 0.10% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | tail | 4 | 0.40% | 0.86% | 0.91% | 1.51% | 7.48% | 8.32% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | plateau | 4 | 1.57% | 1.94% | 1.97% | 0.38% | 0.95% | 1.03% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | ramp | 4 | 0.94% | 1.15% | 1.18% | 0.11% | 0.20% | 0.21% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | rc | 4 | 0.95% | 1.09% | 1.11% | 0.05% | 0.16% | 0.18% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | tail | 4 | 1.20% | 1.59% | 1.64% | 0.33% | 0.54% | 0.56% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau | 4 | 0.53% | 0.75% | 0.78% | 1.53% | 7.56% | 8.49% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | ramp | 4 | 0.36% | 0.57% | 0.58% | 0.41% | 0.88% | 0.94% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | rc | 4 | 0.35% | 0.63% | 0.65% | 0.53% | 0.85% | 0.90% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | tail | 4 | 0.19% | 0.32% | 0.33% | 1.91% | 8.30% | 9.23% |
| sg13g2_dllrq_1 D:Q:rise | plateau | 4 | 1.02% | 1.55% | 1.60% | 0.15% | 0.99% | 1.12% |
| sg13g2_dllrq_1 D:Q:rise | ramp | 4 | 1.07% | 1.85% | 1.89% | 0.02% | 0.03% | 0.03% |
| sg13g2_dllrq_1 D:Q:rise | rc | 4 | 0.95% | 1.34% | 1.38% | 0.02% | 0.03% | 0.03% |
| sg13g2_dllrq_1 D:Q:rise | tail | 4 | 1.10% | 1.38% | 1.41% | 0.15% | 1.09% | 1.23% |
| sg13g2_dllrq_1 D:Q:fall | plateau | 4 | 0.86% | 1.07% | 1.10% | 0.24% | 0.92% | 1.01% |
| sg13g2_dllrq_1 D:Q:fall | ramp | 4 | 1.05% | 1.56% | 1.59% | 0.02% | 0.05% | 0.05% |
| sg13g2_dllrq_1 D:Q:fall | rc | 4 | 0.77% | 0.91% | 0.94% | 0.01% | 0.05% | 0.05% |
| sg13g2_dllrq_1 D:Q:fall | tail | 4 | 0.84% | 1.01% | 1.03% | 0.20% | 0.94% | 1.04% |
| sg13g2_dllrq_1 GATE_N:Q:rise | plateau | 4 | 0.27% | 0.37% | 0.38% | 0.18% | 1.00% | 1.12% |
| sg13g2_dllrq_1 GATE_N:Q:rise | ramp | 4 | 0.14% | 0.28% | 0.29% | 0.01% | 0.02% | 0.02% |
| sg13g2_dllrq_1 GATE_N:Q:rise | rc | 4 | 0.17% | 0.23% | 0.23% | 0.02% | 0.02% | 0.02% |
| sg13g2_dllrq_1 GATE_N:Q:rise | tail | 4 | 0.24% | 0.29% | 0.30% | 0.18% | 0.99% | 1.11% |
| sg13g2_dllrq_1 GATE_N:Q:fall | plateau | 4 | 0.17% | 0.33% | 0.35% | 0.41% | 0.76% | 0.78% |
| sg13g2_dllrq_1 GATE_N:Q:fall | ramp | 4 | 0.10% | 0.21% | 0.22% | 0.03% | 0.13% | 0.15% |
| sg13g2_dllrq_1 GATE_N:Q:fall | rc | 4 | 0.10% | 0.19% | 0.19% | 0.03% | 0.14% | 0.16% |
| sg13g2_dllrq_1 GATE_N:Q:fall | tail | 4 | 0.17% | 0.21% | 0.21% | 0.31% | 0.91% | 0.99% |
| sg13g2_dllrq_1 RESET_B:Q:fall | plateau | 4 | 0.09% | 0.12% | 0.13% | 0.28% | 1.70% | 1.95% |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp | 4 | 0.06% | 0.17% | 0.19% | 0.27% | 0.47% | 0.48% |
| sg13g2_dllrq_1 RESET_B:Q:fall | rc | 4 | 0.17% | 0.26% | 0.27% | 0.31% | 0.47% | 0.49% |
| sg13g2_dllrq_1 RESET_B:Q:fall | tail | 4 | 0.09% | 0.12% | 0.12% | 0.60% | 0.80% | 0.81% |
| sg13g2_slgcp_1 CLK:GCLK:rise | plateau | 4 | 1.25% | 1.54% | 1.56% | 0.47% | 1.96% | 2.21% |
| sg13g2_slgcp_1 CLK:GCLK:rise | ramp | 4 | 0.56% | 0.90% | 0.95% | 0.22% | 0.28% | 0.28% |
| sg13g2_slgcp_1 CLK:GCLK:rise | rc | 4 | 0.27% | 0.60% | 0.61% | 0.09% | 0.19% | 0.21% |
| sg13g2_slgcp_1 CLK:GCLK:rise | tail | 4 | 0.39% | 1.04% | 1.12% | 0.76% | 1.70% | 1.79% |
| sg13g2_slgcp_1 CLK:GCLK:fall | plateau | 4 | 0.28% | 0.59% | 0.63% | 0.28% | 1.58% | 1.79% |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp | 4 | 0.31% | 0.43% | 0.45% | 0.25% | 0.85% | 0.93% |
| sg13g2_slgcp_1 CLK:GCLK:fall | rc | 4 | 0.06% | 0.20% | 0.22% | 0.10% | 0.25% | 0.27% |
| sg13g2_slgcp_1 CLK:GCLK:fall | tail | 4 | 0.21% | 0.28% | 0.29% | 0.40% | 0.66% | 0.67% |
| sg13g2_inv_1 A:Y:rise | plateau | 4 | 0.10% | 0.37% | 0.41% | 0.24% | 1.71% | 1.97% |
| sg13g2_inv_1 A:Y:rise | ramp | 4 | 0.05% | 0.08% | 0.09% | 0.11% | 0.16% | 0.16% |
| sg13g2_inv_1 A:Y:rise | rc | 4 | 0.04% | 0.05% | 0.05% | 0.06% | 0.14% | 0.15% |
| sg13g2_inv_1 A:Y:rise | tail | 4 | 0.15% | 0.54% | 0.59% | 0.12% | 0.18% | 0.18% |
| sg13g2_inv_1 A:Y:fall | plateau | 4 | 0.33% | 0.52% | 0.53% | 0.13% | 1.82% | 2.10% |
| sg13g2_inv_1 A:Y:fall | ramp | 4 | 0.10% | 0.18% | 0.19% | 0.07% | 0.11% | 0.12% |
| sg13g2_inv_1 A:Y:fall | rc | 4 | 0.05% | 0.06% | 0.07% | 0.03% | 0.06% | 0.07% |
| sg13g2_inv_1 A:Y:fall | tail | 4 | 0.29% | 0.59% | 0.61% | 0.05% | 0.07% | 0.07% |
| sg13g2_buf_1 A:X:rise | plateau | 4 | 0.04% | 0.13% | 0.14% | 0.14% | 0.21% | 0.22% |
| sg13g2_buf_1 A:X:rise | ramp | 4 | 0.06% | 0.07% | 0.07% | 0.06% | 0.11% | 0.11% |
| sg13g2_buf_1 A:X:rise | rc | 4 | 0.05% | 0.06% | 0.06% | 0.03% | 0.06% | 0.06% |
| sg13g2_buf_1 A:X:rise | tail | 4 | 0.02% | 0.09% | 0.10% | 0.09% | 0.34% | 0.38% |
| sg13g2_buf_1 A:X:fall | plateau | 4 | 0.13% | 0.19% | 0.19% | 0.17% | 0.43% | 0.45% |
| sg13g2_buf_1 A:X:fall | ramp | 4 | 0.08% | 0.13% | 0.13% | 0.06% | 0.24% | 0.27% |
| sg13g2_buf_1 A:X:fall | rc | 4 | 0.05% | 0.08% | 0.08% | 0.02% | 0.05% | 0.05% |
| sg13g2_buf_1 A:X:fall | tail | 4 | 0.05% | 0.08% | 0.08% | 0.04% | 0.36% | 0.41% |
| sg13g2_nand2_1 A:Y:rise | plateau | 4 | 0.17% | 0.67% | 0.74% | 0.25% | 1.19% | 1.33% |
| sg13g2_nand2_1 A:Y:rise | ramp | 4 | 0.10% | 0.13% | 0.13% | 0.11% | 0.16% | 0.17% |
| sg13g2_nand2_1 A:Y:rise | rc | 4 | 0.05% | 0.08% | 0.08% | 0.07% | 0.10% | 0.11% |
| sg13g2_nand2_1 A:Y:rise | tail | 4 | 0.09% | 0.30% | 0.34% | 0.02% | 0.58% | 0.67% |
| sg13g2_nand2_1 A:Y:fall | plateau | 4 | 0.17% | 0.73% | 0.82% | 0.61% | 1.04% | 1.06% |
| sg13g2_nand2_1 A:Y:fall | ramp | 4 | 0.11% | 0.19% | 0.21% | 0.14% | 0.19% | 0.20% |
| sg13g2_nand2_1 A:Y:fall | rc | 4 | 0.06% | 0.08% | 0.09% | 0.10% | 0.18% | 0.19% |
| sg13g2_nand2_1 A:Y:fall | tail | 4 | 0.12% | 0.25% | 0.27% | 0.25% | 1.03% | 1.13% |
| sg13g2_nand2_1 B:Y:rise | plateau | 4 | 0.37% | 0.92% | 0.99% | 0.64% | 2.87% | 3.25% |
| sg13g2_nand2_1 B:Y:rise | ramp | 4 | 0.22% | 0.35% | 0.37% | 0.34% | 0.44% | 0.45% |
| sg13g2_nand2_1 B:Y:rise | rc | 4 | 0.13% | 0.22% | 0.24% | 0.12% | 0.36% | 0.40% |
| sg13g2_nand2_1 B:Y:rise | tail | 4 | 0.40% | 0.92% | 0.98% | 0.79% | 1.75% | 1.85% |
| sg13g2_nand2_1 B:Y:fall | plateau | 4 | 0.30% | 0.98% | 1.10% | 0.72% | 1.56% | 1.61% |
| sg13g2_nand2_1 B:Y:fall | ramp | 4 | 0.30% | 0.50% | 0.53% | 0.28% | 0.45% | 0.45% |
| sg13g2_nand2_1 B:Y:fall | rc | 4 | 0.21% | 0.24% | 0.25% | 0.15% | 0.24% | 0.25% |
| sg13g2_nand2_1 B:Y:fall | tail | 4 | 0.12% | 0.29% | 0.31% | 0.59% | 2.45% | 2.71% |
| sg13g2_mux2_1 A0:X:rise | plateau | 4 | 0.46% | 0.73% | 0.77% | 0.55% | 2.11% | 2.38% |
| sg13g2_mux2_1 A0:X:rise | ramp | 4 | 0.31% | 0.72% | 0.76% | 0.37% | 0.58% | 0.61% |
| sg13g2_mux2_1 A0:X:rise | rc | 4 | 0.23% | 0.56% | 0.58% | 0.15% | 0.35% | 0.37% |
| sg13g2_mux2_1 A0:X:rise | tail | 4 | 0.37% | 0.46% | 0.48% | 0.30% | 0.83% | 0.89% |
| sg13g2_mux2_1 A0:X:fall | plateau | 4 | 0.53% | 0.72% | 0.75% | 0.47% | 0.78% | 0.82% |
| sg13g2_mux2_1 A0:X:fall | ramp | 4 | 0.46% | 0.67% | 0.68% | 0.61% | 0.90% | 0.94% |
| sg13g2_mux2_1 A0:X:fall | rc | 4 | 0.30% | 0.53% | 0.54% | 0.29% | 0.62% | 0.67% |
| sg13g2_mux2_1 A0:X:fall | tail | 4 | 0.38% | 0.46% | 0.47% | 0.35% | 0.57% | 0.59% |
| sg13g2_mux2_1 A1:X:rise | plateau | 4 | 0.19% | 0.31% | 0.32% | 0.40% | 1.20% | 1.34% |
| sg13g2_mux2_1 A1:X:rise | ramp | 4 | 0.13% | 0.20% | 0.21% | 0.28% | 0.52% | 0.55% |
| sg13g2_mux2_1 A1:X:rise | rc | 4 | 0.09% | 0.19% | 0.21% | 0.15% | 0.22% | 0.23% |
| sg13g2_mux2_1 A1:X:rise | tail | 4 | 0.09% | 0.16% | 0.17% | 0.27% | 0.59% | 0.64% |
| sg13g2_mux2_1 A1:X:fall | plateau | 4 | 0.55% | 0.68% | 0.69% | 0.66% | 0.83% | 0.83% |
| sg13g2_mux2_1 A1:X:fall | ramp | 4 | 0.51% | 0.73% | 0.75% | 0.60% | 0.87% | 0.91% |
| sg13g2_mux2_1 A1:X:fall | rc | 4 | 0.35% | 0.63% | 0.63% | 0.28% | 0.62% | 0.67% |
| sg13g2_mux2_1 A1:X:fall | tail | 4 | 0.40% | 0.48% | 0.49% | 0.30% | 0.53% | 0.56% |
| sg13g2_mux2_1 S:X:rise | plateau | 4 | 1.03% | 2.04% | 2.12% | 0.43% | 0.51% | 0.51% |
| sg13g2_mux2_1 S:X:rise | ramp | 4 | 0.57% | 0.73% | 0.76% | 0.15% | 0.19% | 0.20% |
| sg13g2_mux2_1 S:X:rise | rc | 4 | 0.50% | 1.13% | 1.18% | 0.13% | 0.14% | 0.14% |
| sg13g2_mux2_1 S:X:rise | tail | 4 | 0.62% | 1.42% | 1.50% | 0.16% | 1.87% | 2.16% |
| sg13g2_mux2_1 S:X:fall | plateau | 4 | 1.55% | 2.79% | 2.87% | 0.72% | 1.61% | 1.71% |
| sg13g2_mux2_1 S:X:fall | ramp | 4 | 0.75% | 1.13% | 1.17% | 0.13% | 0.72% | 0.82% |
| sg13g2_mux2_1 S:X:fall | rc | 4 | 0.70% | 1.33% | 1.37% | 0.11% | 0.21% | 0.21% |
| sg13g2_mux2_1 S:X:fall | tail | 4 | 1.03% | 2.60% | 2.75% | 0.84% | 2.79% | 3.13% |

Arcs above the bar: sg13g2_dfrbp_1 CLK:Q_N:fall (8.39%), sg13g2_dfrbp_1 CLK:Q_N:rise (7.36%), sg13g2_dfrbp_1 RESET_B:Q_N:rise (6.50%), sg13g2_sdfbbp_1 CLK:Q_N:fall (7.13%), sg13g2_sdfbbp_1 CLK:Q_N:rise (7.08%), sg13g2_sdfbbp_1 RESET_B:Q_N:rise (8.37%), sg13g2_sdfbbp_1 SET_B:Q_N:fall (9.23%)

Histograms of the signed errors per arc:

![validation_extracted_typ_sg13g2_dfrbp_1](figures/validation_extracted_typ_sg13g2_dfrbp_1.png)
![validation_extracted_typ_sg13g2_dfrbpq_2](figures/validation_extracted_typ_sg13g2_dfrbpq_2.png)
![validation_extracted_typ_sg13g2_sdfrbp_2](figures/validation_extracted_typ_sg13g2_sdfrbp_2.png)
![validation_extracted_typ_sg13g2_sdfbbp_1](figures/validation_extracted_typ_sg13g2_sdfbbp_1.png)
![validation_extracted_typ_sg13g2_dllrq_1](figures/validation_extracted_typ_sg13g2_dllrq_1.png)
![validation_extracted_typ_sg13g2_slgcp_1](figures/validation_extracted_typ_sg13g2_slgcp_1.png)
![validation_extracted_typ_sg13g2_inv_1](figures/validation_extracted_typ_sg13g2_inv_1.png)
![validation_extracted_typ_sg13g2_buf_1](figures/validation_extracted_typ_sg13g2_buf_1.png)
![validation_extracted_typ_sg13g2_nand2_1](figures/validation_extracted_typ_sg13g2_nand2_1.png)
![validation_extracted_typ_sg13g2_mux2_1](figures/validation_extracted_typ_sg13g2_mux2_1.png)

Generated by `ifstac validate --corner typ --view extracted --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1,sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 2 --loads 2`.
