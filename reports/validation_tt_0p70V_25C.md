# CSM validation at tt_0p70V_25C

CSM (`ifstac calc`) against direct transistor-level ngspice of the kit netlist (8 ps print step), 384 cases: 6 arcs of 1 cells x 8 waveforms in each of 4 families x 2 loads (1 fF to 100 fF and pi sections, in turn). Errors are (CSM - SPICE) / SPICE; the bar is 5% on every point, for delay and for output slew. Corner tt_0p70V_25C: mos_tt, 0.7 V, 25 C.

**Result: FAIL.** Worst delay error 2.10%, worst slew error 6.62%; median 0.51% / 0.96%. This run: 0 ngspice runs and 386 decks reused from the cache, 0.2 min.

Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; `plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control.

| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q:rise | plateau | 16 | 0.09% | 0.47% | 0.50% | 0.06% | 2.87% | 2.92% |
| sg13g2_dfrbp_1 CLK:Q:rise | ramp | 16 | 0.29% | 0.57% | 0.58% | 0.06% | 2.79% | 2.92% |
| sg13g2_dfrbp_1 CLK:Q:rise | rc | 16 | 0.46% | 0.60% | 0.65% | 0.04% | 2.86% | 2.96% |
| sg13g2_dfrbp_1 CLK:Q:rise | tail | 16 | 0.55% | 0.74% | 0.78% | 0.04% | 2.87% | 2.91% |
| sg13g2_dfrbp_1 CLK:Q:fall | plateau | 16 | 0.48% | 0.65% | 0.69% | 0.07% | 1.79% | 1.93% |
| sg13g2_dfrbp_1 CLK:Q:fall | ramp | 16 | 0.37% | 0.69% | 0.74% | 0.07% | 1.79% | 1.91% |
| sg13g2_dfrbp_1 CLK:Q:fall | rc | 16 | 0.35% | 0.59% | 0.62% | 0.06% | 1.81% | 1.89% |
| sg13g2_dfrbp_1 CLK:Q:fall | tail | 16 | 0.40% | 0.47% | 0.51% | 0.06% | 1.83% | 1.89% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | plateau | 16 | 0.23% | 0.92% | 0.97% | 1.81% | 4.49% | 4.50% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | ramp | 16 | 0.17% | 0.87% | 1.02% | 1.79% | 4.50% | 4.53% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | rc | 16 | 0.17% | 0.65% | 0.87% | 1.79% | 4.51% | 4.63% |
| sg13g2_dfrbp_1 CLK:Q_N:rise | tail | 16 | 0.19% | 0.67% | 0.71% | 1.79% | 4.60% | 4.76% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | plateau | 16 | 0.41% | 0.96% | 1.41% | 3.21% | 6.57% | 6.58% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | ramp | 16 | 0.31% | 1.09% | 1.40% | 3.37% | 6.56% | 6.57% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc | 16 | 0.36% | 1.01% | 1.04% | 3.24% | 6.29% | 6.62% |
| sg13g2_dfrbp_1 CLK:Q_N:fall | tail | 16 | 0.41% | 1.14% | 1.17% | 3.27% | 5.75% | 6.40% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | plateau | 16 | 1.16% | 1.52% | 1.60% | 0.04% | 2.43% | 2.44% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | ramp | 16 | 1.28% | 1.70% | 1.83% | 0.04% | 2.41% | 2.42% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | rc | 16 | 1.30% | 1.48% | 1.51% | 0.03% | 2.43% | 2.55% |
| sg13g2_dfrbp_1 RESET_B:Q:fall | tail | 16 | 1.38% | 1.90% | 2.10% | 0.03% | 2.49% | 2.54% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | plateau | 16 | 0.97% | 1.65% | 1.66% | 1.59% | 5.16% | 5.16% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp | 16 | 1.08% | 1.68% | 1.77% | 1.60% | 5.14% | 5.16% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | rc | 16 | 1.16% | 1.53% | 1.56% | 1.65% | 5.03% | 5.14% |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | tail | 16 | 1.14% | 1.80% | 1.87% | 1.70% | 4.92% | 5.02% |

Arcs above the bar: sg13g2_dfrbp_1 CLK:Q_N:fall (6.62%), sg13g2_dfrbp_1 RESET_B:Q_N:rise (5.16%)

## Where the error arises

The worst case of each arc above the bar, run again with the arc's chain nodes recorded (`ifstac.locate`). Per node: its threshold crossing after the input's, and its transition between the slew thresholds (the Liberty header's, as the validation measures the output), direct ngspice against the CSM. A node is off by more than 1% of the arc's delay in crossing or 5% in transition; the earliest node from which every node to the output is off is where the model departs; fit residual is the RMS misfit of that node's capacitance fit on the training runs, relative to its current.

| arc | case | node | crossing SPICE | CSM | transition SPICE | CSM | off | fit residual |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc2_179p c5f | clkneg | 388.4 ps | 388.0 ps | 198.2 ps | 197.5 ps | -0.4% | 0.015 |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc2_179p c5f | clkpos | 577.0 ps | 577.0 ps | 91.7 ps | 91.6 ps | -0.1% | 0.017 |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc2_179p c5f | net5 | 741.3 ps | 743.8 ps | 346.7 ps | 349.4 ps | +0.8% | 0.122 |
| sg13g2_dfrbp_1 CLK:Q_N:fall | rc2_179p c5f | Q_N | 1140.9 ps | 1136.1 ps | 235.6 ps | 220.0 ps | -6.6% | 0.059 |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp_159p c5f | net2 | 210.7 ps | 211.9 ps | 116.6 ps | 122.5 ps | +5.0% | 0.074 |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp_159p c5f | net5 | 845.1 ps | 830.3 ps | 612.3 ps | 606.6 ps | -0.9% | 0.140 |
| sg13g2_dfrbp_1 RESET_B:Q_N:rise | ramp_159p c5f | Q_N | 1330.9 ps | 1318.4 ps | 277.8 ps | 263.4 ps | -5.2% | 0.035 |

- sg13g2_dfrbp_1 CLK:Q_N:fall (rc2_179p, c5f): the model departs at Q_N (the node before it, net5, is within the tolerances): the output stage: I(vint, out) and the output's fitted C(V) and Miller capacitance. Fitted C(V) of Q_N at the knots 0..VDD: 0.62/1.23/0.32/0.00/0.44 fF; Miller to net5 (at the knots): 1.08/0.47/1.32/1.61/1.16 fF.
- sg13g2_dfrbp_1 RESET_B:Q_N:rise (ramp_159p, c5f): the model departs at net2 (the first node of the chain, driven by the pin itself): the stage of net2: its current table and fitted capacitances. Fitted C(V) of net2 at the knots 0..VDD: 2.34/2.11/1.35/2.09/2.39 fF; Miller to RESET_B: 0.45 fF, to net5: 0.45 fF.

Histograms of the signed errors per arc:

![validation_tt_0p70V_25C_sg13g2_dfrbp_1](figures/validation_tt_0p70V_25C_sg13g2_dfrbp_1.png)

Generated by `ifstac validate --corner tt:0.70V:25C --cells sg13g2_dfrbp_1 --per-family 8 --loads 2`.
