# CSM playback in ngspice: validation at typ

Each arc's CSM played back in ngspice (the subcircuits of `ifstac emit --spice`: XSPICE table sources, charge-form C(V), Miller elements; 2 ps step) against direct transistor-level ngspice of the kit netlist (2 ps print step), 480 cases: 30 arcs of 6 cells x 2 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner typ: mos_tt, 1.2 V, 25 C.

**Result: PASS.** Worst delay error 3.84%, worst slew error 4.27%; median 0.43% / 0.21%. This run: 480 ngspice runs and 480 decks reused from the cache, 14.1 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control.

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q:rise | plateau | 4 | 1.16% | 1.52% | 1.55% | 0.91% | 2.43% | 2.58% |
| sg13g2_dfrbp_1 CLK:Q:rise | ramp | 4 | 0.56% | 0.92% | 0.95% | 0.02% | 0.13% | 0.15% |
| sg13g2_dfrbp_1 CLK:Q:rise | rc | 4 | 0.71% | 0.93% | 0.96% | 0.02% | 0.13% | 0.15% |
| sg13g2_dfrbp_1 CLK:Q:rise | tail | 4 | 1.19% | 1.45% | 1.47% | 0.83% | 2.52% | 2.71% |
| sg13g2_dfrbp_1 CLK:Q:fall | plateau | 4 | 0.39% | 0.66% | 0.69% | 0.42% | 1.36% | 1.48% |
| sg13g2_dfrbp_1 CLK:Q:fall | ramp | 4 | 0.28% | 0.50% | 0.52% | 0.03% | 0.08% | 0.09% |
| sg13g2_dfrbp_1 CLK:Q:fall | rc | 4 | 0.22% | 0.40% | 0.41% | 0.03% | 0.10% | 0.11% |
| sg13g2_dfrbp_1 CLK:Q:fall | tail | 4 | 0.36% | 0.47% | 0.49% | 0.40% | 1.57% | 1.73% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | plateau | 4 | 0.31% | 0.81% | 0.89% | 1.08% | 2.00% | 2.08% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | ramp | 4 | 0.20% | 0.80% | 0.88% | 0.47% | 0.69% | 0.69% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | rc | 4 | 0.18% | 0.67% | 0.74% | 0.49% | 0.69% | 0.69% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | tail | 4 | 0.39% | 0.53% | 0.54% | 1.11% | 2.15% | 2.24% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | plateau | 4 | 0.42% | 0.56% | 0.58% | 0.67% | 1.56% | 1.66% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | ramp | 4 | 0.29% | 0.40% | 0.41% | 0.54% | 1.27% | 1.35% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc | 4 | 0.41% | 0.47% | 0.47% | 0.22% | 1.17% | 1.34% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | tail | 4 | 0.28% | 0.50% | 0.50% | 1.08% | 1.51% | 1.59% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | plateau | 4 | 1.49% | 1.80% | 1.84% | 0.81% | 1.28% | 1.30% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | ramp | 4 | 0.77% | 1.28% | 1.30% | 0.06% | 0.29% | 0.33% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | rc | 4 | 1.05% | 1.20% | 1.22% | 0.05% | 0.28% | 0.32% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | tail | 4 | 1.37% | 1.56% | 1.56% | 0.92% | 1.42% | 1.44% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | plateau | 4 | 0.81% | 0.98% | 1.00% | 0.52% | 1.78% | 1.98% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp | 4 | 0.42% | 0.77% | 0.80% | 0.24% | 0.42% | 0.44% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | rc | 4 | 0.65% | 0.75% | 0.75% | 0.20% | 0.41% | 0.44% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | tail | 4 | 0.70% | 0.76% | 0.77% | 0.41% | 1.84% | 2.06% |
| sg13g2_dfrbpq_2 CLK:Q:rise | plateau | 4 | 0.33% | 0.41% | 0.42% | 0.40% | 2.29% | 2.56% |
| sg13g2_dfrbpq_2 CLK:Q:rise | ramp | 4 | 0.29% | 0.31% | 0.31% | 0.07% | 0.13% | 0.13% |
| sg13g2_dfrbpq_2 CLK:Q:rise | rc | 4 | 0.21% | 0.28% | 0.28% | 0.05% | 0.10% | 0.11% |
| sg13g2_dfrbpq_2 CLK:Q:rise | tail | 4 | 0.08% | 0.10% | 0.11% | 0.28% | 2.15% | 2.44% |
| sg13g2_dfrbpq_2 CLK:Q:fall | plateau | 4 | 0.47% | 0.75% | 0.78% | 0.45% | 1.81% | 2.00% |
| sg13g2_dfrbpq_2 CLK:Q:fall | ramp | 4 | 0.29% | 0.61% | 0.62% | 0.09% | 0.19% | 0.21% |
| sg13g2_dfrbpq_2 CLK:Q:fall | rc | 4 | 0.23% | 0.50% | 0.51% | 0.10% | 0.17% | 0.18% |
| sg13g2_dfrbpq_2 CLK:Q:fall | tail | 4 | 0.48% | 0.61% | 0.62% | 0.47% | 1.81% | 2.00% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | plateau | 4 | 0.94% | 1.03% | 1.04% | 0.53% | 1.91% | 2.10% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | ramp | 4 | 0.54% | 0.71% | 0.72% | 0.08% | 0.16% | 0.17% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | rc | 4 | 0.70% | 0.83% | 0.85% | 0.07% | 0.13% | 0.14% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | tail | 4 | 0.75% | 0.82% | 0.83% | 0.55% | 2.03% | 2.22% |
| sg13g2_sdfrbp_2 CLK:Q:rise | plateau | 4 | 3.11% | 3.74% | 3.84% | 1.94% | 3.95% | 4.17% |
| sg13g2_sdfrbp_2 CLK:Q:rise | ramp | 4 | 1.85% | 2.99% | 3.04% | 0.25% | 0.93% | 1.05% |
| sg13g2_sdfrbp_2 CLK:Q:rise | rc | 4 | 2.07% | 2.87% | 2.91% | 0.24% | 0.92% | 1.04% |
| sg13g2_sdfrbp_2 CLK:Q:rise | tail | 4 | 3.04% | 3.46% | 3.50% | 1.89% | 4.02% | 4.27% |
| sg13g2_sdfrbp_2 CLK:Q:fall | plateau | 4 | 1.11% | 1.53% | 1.58% | 1.24% | 3.34% | 3.58% |
| sg13g2_sdfrbp_2 CLK:Q:fall | ramp | 4 | 0.73% | 1.19% | 1.21% | 0.05% | 0.36% | 0.41% |
| sg13g2_sdfrbp_2 CLK:Q:fall | rc | 4 | 0.71% | 1.05% | 1.06% | 0.02% | 0.38% | 0.45% |
| sg13g2_sdfrbp_2 CLK:Q:fall | tail | 4 | 1.07% | 1.26% | 1.28% | 1.17% | 3.57% | 3.88% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | plateau | 4 | 0.37% | 0.61% | 0.64% | 0.92% | 3.49% | 3.91% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | ramp | 4 | 0.40% | 0.71% | 0.71% | 0.40% | 1.00% | 1.08% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | rc | 4 | 0.36% | 0.56% | 0.56% | 0.41% | 1.01% | 1.09% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | tail | 4 | 0.31% | 0.53% | 0.56% | 0.89% | 3.57% | 4.01% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | plateau | 4 | 0.27% | 0.44% | 0.45% | 1.70% | 2.01% | 2.03% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | ramp | 4 | 0.28% | 0.34% | 0.34% | 1.00% | 2.08% | 2.17% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | rc | 4 | 0.44% | 0.49% | 0.49% | 1.55% | 2.09% | 2.18% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | tail | 4 | 0.22% | 0.28% | 0.28% | 1.51% | 2.23% | 2.26% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | plateau | 4 | 2.52% | 3.01% | 3.09% | 2.40% | 3.35% | 3.44% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | ramp | 4 | 1.51% | 2.33% | 2.37% | 0.53% | 1.58% | 1.75% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | rc | 4 | 1.84% | 2.19% | 2.23% | 0.53% | 1.56% | 1.73% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | tail | 4 | 2.40% | 2.70% | 2.72% | 2.48% | 3.08% | 3.09% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | plateau | 4 | 0.69% | 0.87% | 0.90% | 1.41% | 3.62% | 3.88% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | ramp | 4 | 0.45% | 0.63% | 0.63% | 0.25% | 0.75% | 0.81% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | rc | 4 | 0.69% | 0.86% | 0.88% | 0.34% | 0.78% | 0.81% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | tail | 4 | 0.57% | 0.62% | 0.63% | 1.44% | 3.65% | 3.94% |
| sg13g2_sdfbbp_1 CLK:Q:rise | plateau | 4 | 1.38% | 1.67% | 1.72% | 0.97% | 3.37% | 3.67% |
| sg13g2_sdfbbp_1 CLK:Q:rise | ramp | 4 | 0.78% | 1.32% | 1.34% | 0.02% | 0.20% | 0.23% |
| sg13g2_sdfbbp_1 CLK:Q:rise | rc | 4 | 0.87% | 1.23% | 1.25% | 0.02% | 0.20% | 0.23% |
| sg13g2_sdfbbp_1 CLK:Q:rise | tail | 4 | 1.29% | 1.51% | 1.53% | 0.95% | 3.38% | 3.70% |
| sg13g2_sdfbbp_1 CLK:Q:fall | plateau | 4 | 0.33% | 0.41% | 0.42% | 0.34% | 2.05% | 2.31% |
| sg13g2_sdfbbp_1 CLK:Q:fall | ramp | 4 | 0.15% | 0.33% | 0.34% | 0.03% | 0.05% | 0.06% |
| sg13g2_sdfbbp_1 CLK:Q:fall | rc | 4 | 0.17% | 0.27% | 0.28% | 0.03% | 0.05% | 0.05% |
| sg13g2_sdfbbp_1 CLK:Q:fall | tail | 4 | 0.28% | 0.34% | 0.35% | 0.37% | 1.79% | 2.00% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | plateau | 4 | 0.31% | 0.35% | 0.35% | 0.32% | 1.72% | 1.96% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | ramp | 4 | 0.14% | 0.37% | 0.38% | 0.12% | 0.18% | 0.19% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | rc | 4 | 0.15% | 0.30% | 0.32% | 0.11% | 0.16% | 0.17% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | tail | 4 | 0.25% | 0.32% | 0.33% | 0.34% | 1.70% | 1.94% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | plateau | 4 | 0.41% | 0.48% | 0.49% | 0.19% | 0.27% | 0.27% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | ramp | 4 | 0.22% | 0.41% | 0.42% | 0.19% | 0.22% | 0.22% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | rc | 4 | 0.19% | 0.36% | 0.37% | 0.19% | 0.23% | 0.23% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | tail | 4 | 0.36% | 0.45% | 0.47% | 0.18% | 0.27% | 0.28% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | plateau | 4 | 0.07% | 0.11% | 0.11% | 0.41% | 1.32% | 1.42% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | ramp | 4 | 0.11% | 0.24% | 0.24% | 0.03% | 0.05% | 0.05% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | rc | 4 | 0.06% | 0.11% | 0.11% | 0.03% | 0.04% | 0.04% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | tail | 4 | 0.04% | 0.07% | 0.07% | 0.22% | 1.39% | 1.56% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | plateau | 4 | 0.09% | 0.12% | 0.13% | 0.41% | 2.25% | 2.57% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | ramp | 4 | 0.08% | 0.16% | 0.17% | 0.13% | 0.18% | 0.18% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | rc | 4 | 0.10% | 0.15% | 0.16% | 0.05% | 0.15% | 0.16% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | tail | 4 | 0.06% | 0.12% | 0.12% | 0.21% | 2.38% | 2.74% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | plateau | 4 | 1.60% | 2.31% | 2.40% | 0.31% | 0.80% | 0.85% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | ramp | 4 | 1.16% | 1.78% | 1.82% | 0.05% | 0.15% | 0.16% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | rc | 4 | 0.92% | 1.45% | 1.50% | 0.03% | 0.09% | 0.10% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | tail | 4 | 0.98% | 1.33% | 1.38% | 0.29% | 0.92% | 1.00% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | plateau | 4 | 0.97% | 1.01% | 1.02% | 1.06% | 1.76% | 1.78% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | ramp | 4 | 0.51% | 0.67% | 0.70% | 0.84% | 1.46% | 1.55% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | rc | 4 | 0.57% | 0.70% | 0.72% | 0.40% | 1.37% | 1.49% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | tail | 4 | 0.35% | 0.60% | 0.63% | 1.02% | 1.78% | 1.88% |
| sg13g2_dllrq_1 D:Q:rise | plateau | 4 | 1.55% | 2.36% | 2.45% | 0.15% | 1.42% | 1.62% |
| sg13g2_dllrq_1 D:Q:rise | ramp | 4 | 1.75% | 3.14% | 3.23% | 0.02% | 0.03% | 0.04% |
| sg13g2_dllrq_1 D:Q:rise | rc | 4 | 1.49% | 2.18% | 2.26% | 0.02% | 0.03% | 0.03% |
| sg13g2_dllrq_1 D:Q:rise | tail | 4 | 1.69% | 2.18% | 2.24% | 0.12% | 1.44% | 1.66% |
| sg13g2_dllrq_1 D:Q:fall | plateau | 4 | 1.25% | 1.53% | 1.58% | 0.18% | 0.58% | 0.62% |
| sg13g2_dllrq_1 D:Q:fall | ramp | 4 | 1.65% | 2.61% | 2.68% | 0.02% | 0.04% | 0.05% |
| sg13g2_dllrq_1 D:Q:fall | rc | 4 | 1.13% | 1.45% | 1.50% | 0.02% | 0.03% | 0.03% |
| sg13g2_dllrq_1 D:Q:fall | tail | 4 | 1.22% | 1.45% | 1.48% | 0.14% | 0.75% | 0.84% |
| sg13g2_dllrq_1 GATE_N:Q:rise | plateau | 4 | 0.36% | 0.49% | 0.50% | 0.21% | 1.31% | 1.49% |
| sg13g2_dllrq_1 GATE_N:Q:rise | ramp | 4 | 0.19% | 0.38% | 0.39% | 0.05% | 0.12% | 0.13% |
| sg13g2_dllrq_1 GATE_N:Q:rise | rc | 4 | 0.18% | 0.29% | 0.30% | 0.05% | 0.12% | 0.13% |
| sg13g2_dllrq_1 GATE_N:Q:rise | tail | 4 | 0.26% | 0.40% | 0.42% | 0.18% | 1.23% | 1.41% |
| sg13g2_dllrq_1 GATE_N:Q:fall | plateau | 4 | 0.21% | 0.25% | 0.25% | 0.06% | 0.35% | 0.40% |
| sg13g2_dllrq_1 GATE_N:Q:fall | ramp | 4 | 0.12% | 0.13% | 0.13% | 0.02% | 0.05% | 0.05% |
| sg13g2_dllrq_1 GATE_N:Q:fall | rc | 4 | 0.10% | 0.11% | 0.11% | 0.02% | 0.03% | 0.04% |
| sg13g2_dllrq_1 GATE_N:Q:fall | tail | 4 | 0.13% | 0.17% | 0.17% | 0.12% | 0.50% | 0.55% |
| sg13g2_dllrq_1 RESET_B:Q:fall | plateau | 4 | 0.26% | 0.46% | 0.49% | 0.73% | 2.70% | 3.05% |
| sg13g2_dllrq_1 RESET_B:Q:fall | ramp | 4 | 0.19% | 0.47% | 0.51% | 0.33% | 0.79% | 0.82% |
| sg13g2_dllrq_1 RESET_B:Q:fall | rc | 4 | 0.31% | 0.38% | 0.39% | 0.47% | 0.74% | 0.76% |
| sg13g2_dllrq_1 RESET_B:Q:fall | tail | 4 | 0.12% | 0.41% | 0.46% | 0.88% | 1.23% | 1.23% |
| sg13g2_slgcp_1 CLK:GCLK:rise | plateau | 4 | 0.66% | 1.53% | 1.63% | 0.21% | 0.23% | 0.23% |
| sg13g2_slgcp_1 CLK:GCLK:rise | ramp | 4 | 0.20% | 0.26% | 0.27% | 0.20% | 0.35% | 0.36% |
| sg13g2_slgcp_1 CLK:GCLK:rise | rc | 4 | 0.39% | 0.48% | 0.49% | 0.12% | 0.17% | 0.17% |
| sg13g2_slgcp_1 CLK:GCLK:rise | tail | 4 | 0.57% | 1.04% | 1.10% | 0.25% | 0.65% | 0.71% |
| sg13g2_slgcp_1 CLK:GCLK:fall | plateau | 4 | 0.47% | 0.62% | 0.64% | 0.31% | 1.55% | 1.75% |
| sg13g2_slgcp_1 CLK:GCLK:fall | ramp | 4 | 0.39% | 0.46% | 0.46% | 0.16% | 0.72% | 0.81% |
| sg13g2_slgcp_1 CLK:GCLK:fall | rc | 4 | 0.05% | 0.23% | 0.26% | 0.14% | 0.26% | 0.27% |
| sg13g2_slgcp_1 CLK:GCLK:fall | tail | 4 | 0.25% | 0.38% | 0.40% | 0.34% | 0.73% | 0.77% |

Playback against the Python integrator (`ifstac calc`, the same ODE, LSODA with a 2 ps maximum step) on the same cases: worst |playback - calc| / calc over delay and slew 0.459% (median over arcs 0.224%).

| arc | worst playback vs calc |
|---|---|
| sg13g2_dfrbp_1 CLK:Q:rise | 0.388% |
| sg13g2_dfrbp_1 CLK:Q:fall | 0.428% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | 0.111% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | 0.089% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | 0.161% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | 0.058% |
| sg13g2_dfrbpq_2 CLK:Q:rise | 0.254% |
| sg13g2_dfrbpq_2 CLK:Q:fall | 0.388% |
| sg13g2_dfrbpq_2 RESET_B:Q:fall | 0.163% |
| sg13g2_sdfrbp_2 CLK:Q:rise | 0.233% |
| sg13g2_sdfrbp_2 CLK:Q:fall | 0.311% |
| sg13g2_sdfrbp_2 CLK:Q_N:rise | 0.129% |
| sg13g2_sdfrbp_2 CLK:Q_N:fall | 0.093% |
| sg13g2_sdfrbp_2 RESET_B:Q:fall | 0.162% |
| sg13g2_sdfrbp_2 RESET_B:Q_N:rise | 0.037% |
| sg13g2_sdfbbp_1 CLK:Q:rise | 0.382% |
| sg13g2_sdfbbp_1 CLK:Q:fall | 0.422% |
| sg13g2_sdfbbp_1 CLK:Q_N:rise | 0.216% |
| sg13g2_sdfbbp_1 CLK:Q_N:fall | 0.071% |
| sg13g2_sdfbbp_1 RESET_B:Q:fall | 0.322% |
| sg13g2_sdfbbp_1 RESET_B:Q_N:rise | 0.205% |
| sg13g2_sdfbbp_1 SET_B:Q:rise | 0.459% |
| sg13g2_sdfbbp_1 SET_B:Q_N:fall | 0.180% |
| sg13g2_dllrq_1 D:Q:rise | 0.264% |
| sg13g2_dllrq_1 D:Q:fall | 0.149% |
| sg13g2_dllrq_1 GATE_N:Q:rise | 0.209% |
| sg13g2_dllrq_1 GATE_N:Q:fall | 0.361% |
| sg13g2_dllrq_1 RESET_B:Q:fall | 0.441% |
| sg13g2_slgcp_1 CLK:GCLK:rise | 0.381% |
| sg13g2_slgcp_1 CLK:GCLK:fall | 0.427% |

Histograms of the signed errors per arc:

![playback_typ_sg13g2_dfrbp_1](figures/playback_typ_sg13g2_dfrbp_1.png)
![playback_typ_sg13g2_dfrbpq_2](figures/playback_typ_sg13g2_dfrbpq_2.png)
![playback_typ_sg13g2_sdfrbp_2](figures/playback_typ_sg13g2_sdfrbp_2.png)
![playback_typ_sg13g2_sdfbbp_1](figures/playback_typ_sg13g2_sdfbbp_1.png)
![playback_typ_sg13g2_dllrq_1](figures/playback_typ_sg13g2_dllrq_1.png)
![playback_typ_sg13g2_slgcp_1](figures/playback_typ_sg13g2_slgcp_1.png)

Generated by `ifstac validate --playback --corner typ --per-family 2 --loads 2 --jobs 3 --report reports/playback_typ.md`.
