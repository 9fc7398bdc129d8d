# Timing checks through the CSM against the transistor-level bisection (fast)

Each value is the smallest separation that passes the criterion of `ifstac.constraint` (10% CLK->Q pushout over the run's own far-apart reference, or 10% VDD glitch where the output must hold), found by bisection to 1 ps: on ngspice runs of the kit netlist (SPICE) and on runs of the check model (CSM: `ifstac.csm.checkmodel`, integrated by `ifstac.dcalc.checks`), in the same state (the worst candidate state of the transistor search at the index's second point, as `emit` tables it) at the same constrained and related transitions (the kit's CONSTRAINT_4x4 index, ideal linear ramps, 5 fF on every output). The CSM's reference delay is its own far-apart run. Bar: |error| within max(5% of SPICE, 2 ps) at every point. Training runs of the models: the transistor bisections at (constrained, related) transitions (0.04, 0.04) ns, (1.8, 0.25) ns, (0.25, 1.8) ns, none an index point.

Check models (`ifstac/csm/checkmodel.py`): every net that moves in the family's training runs is integrated (stack nets included), one `.dc` table per transistor group (at most three axes: 1-D on 6 mV, 2-D on 6 mV, 3-D on 33 mV), C(V) per node and a Miller capacitance per neighbouring pair piecewise linear in the voltage across it (9 knots), fitted by NNLS; each node's C(V) also measured by a ramp across the rails and back of its transistors alone, the rest at the rest point, and a node whose table currents in training are under 1% of its measured charging current (moved by coupling alone, its capacitances' scale unseen) fitted with its ramp and scaled to it. Integrator: TR-BDF2 (rtol 0.001, atol 0.0001 V), engine numba (`ifstac/dcalc/checks_jit.py`).

**48 of 48 points within the bar**; |error| median 0.65 ps, worst 4.83 ps; relative median 0.48%. CSM 15.0 runs and 0.061 s per point; SPICE 15.0 runs and 17.4 s of ngspice per point.

## sg13g2_dfrbp_1

- Model `sg13g2_dfrbp_1_fast_D-CLK_RESET_B1.npz` (setup:D:rise:CLK, setup:D:fall:CLK, hold:D:rise:CLK, hold:D:fall:CLK): 17 integrated nodes (net12, net2, net5, clkneg, net11, Db, net10, net6, clkpos, net9, net4, net8, net1, net3, net7, Q, Q_N), held none, 28 group tables; built from 225 ngspice runs (28 table decks, 17 capacitance ramps, 180 training runs) taking 543 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.111 (net10).
- Model `sg13g2_dfrbp_1_fast_RESET_B-CLK_D1.npz` (recovery:RESET_B:rise:CLK, removal:RESET_B:rise:CLK): 17 integrated nodes (net12, net2, net5, clkneg, net11, Db, net10, net6, clkpos, net9, net4, net8, net1, net3, net7, Q, Q_N), held none, 28 group tables; built from 135 ngspice runs (28 table decks, 17 capacitance ramps, 90 training runs) taking 254 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.066 (net11).

| check | pin | side | state | point | constrained / related (ns) | CSM (ps) | SPICE (ps) | error (ps) | error (%) | bar (ps) | pass | CSM runs | CSM s | SPICE runs | SPICE s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | D | fall | 011_1 | (0,0) | 0.0186 / 0.0186 | 71.13 | 71.13 | +0.00 | +0.00 | 3.56 | pass | 13 | 0.084 | 13 | 11.5 |
| setup | D | fall | 011_1 | (1,1) | 0.5164 / 0.5164 | 119.09 | 119.09 | +0.00 | +0.00 | 5.95 | pass | 15 | 0.095 | 15 | 18.4 |
| setup | D | fall | 011_1 | (0,3) | 0.0186 / 2.507 | -131.78 | -131.78 | +0.00 | +0.00 | 6.59 | pass | 16 | 0.100 | 16 | 31.9 |
| setup | D | fall | 011_1 | (3,0) | 2.507 / 0.0186 | 430.52 | 429.14 | +1.38 | +0.32 | 21.46 | pass | 16 | 0.100 | 16 | 32.5 |
| setup | D | rise | 001_0 | (0,0) | 0.0186 / 0.0186 | 78.37 | 78.37 | +0.00 | +0.00 | 3.92 | pass | 13 | 0.084 | 13 | 9.3 |
| setup | D | rise | 001_0 | (1,1) | 0.5164 / 0.5164 | 132.75 | 134.05 | -1.30 | -0.97 | 6.70 | pass | 15 | 0.095 | 15 | 16.1 |
| setup | D | rise | 001_0 | (0,3) | 0.0186 / 2.507 | -36.57 | -35.88 | -0.69 | -1.92 | 2.00 | pass | 16 | 0.100 | 16 | 29.8 |
| setup | D | rise | 001_0 | (3,0) | 2.507 / 0.0186 | 387.06 | 389.82 | -2.76 | -0.71 | 19.49 | pass | 16 | 0.100 | 16 | 30.1 |
| hold | D | fall | 011_0 | (0,0) | 0.0186 / 0.0186 | -14.49 | -13.83 | -0.66 | -4.76 | 2.00 | pass | 13 | 0.084 | 13 | 9.3 |
| hold | D | fall | 011_0 | (1,1) | 0.5164 / 0.5164 | -60.52 | -60.52 | +0.00 | +0.00 | 3.03 | pass | 15 | 0.095 | 15 | 16.2 |
| hold | D | fall | 011_0 | (0,3) | 0.0186 / 2.507 | 159.38 | 159.38 | +0.00 | +0.00 | 7.97 | pass | 16 | 0.100 | 16 | 30.1 |
| hold | D | fall | 011_0 | (3,0) | 2.507 / 0.0186 | -224.92 | -223.54 | -1.38 | -0.62 | 11.18 | pass | 16 | 0.100 | 16 | 28.7 |
| hold | D | rise | 001_1 | (0,0) | 0.0186 / 0.0186 | -32.27 | -32.27 | +0.00 | +0.00 | 2.00 | pass | 13 | 0.084 | 13 | 12.9 |
| hold | D | rise | 001_1 | (1,1) | 0.5164 / 0.5164 | -96.31 | -97.61 | +1.30 | +1.33 | 4.88 | pass | 15 | 0.095 | 15 | 20.6 |
| hold | D | rise | 001_1 | (0,3) | 0.0186 / 2.507 | 51.06 | 50.37 | +0.69 | +1.37 | 2.52 | pass | 16 | 0.100 | 16 | 33.8 |
| hold | D | rise | 001_1 | (3,0) | 2.507 / 0.0186 | -183.52 | -188.35 | +4.83 | +2.56 | 9.42 | pass | 16 | 0.100 | 16 | 33.4 |
| recovery | RESET_B | rise | 010_0 | (0,0) | 0.0186 / 0.0186 | 84.96 | 84.96 | +0.00 | +0.00 | 4.25 | pass | 13 | 0.075 | 13 | 8.2 |
| recovery | RESET_B | rise | 010_0 | (1,1) | 0.5164 / 0.5164 | 137.96 | 138.61 | -0.65 | -0.47 | 6.93 | pass | 15 | 0.087 | 15 | 14.9 |
| recovery | RESET_B | rise | 010_0 | (0,3) | 0.0186 / 2.507 | -30.36 | -28.98 | -1.38 | -4.76 | 2.00 | pass | 16 | 0.092 | 16 | 28.1 |
| recovery | RESET_B | rise | 010_0 | (3,0) | 2.507 / 0.0186 | 453.29 | 453.98 | -0.69 | -0.15 | 22.70 | pass | 16 | 0.092 | 16 | 27.9 |
| removal | RESET_B | rise | 010_0 | (0,0) | 0.0186 / 0.0186 | -67.18 | -67.18 | +0.00 | +0.00 | 3.36 | pass | 13 | 0.075 | 13 | 8.0 |
| removal | RESET_B | rise | 010_0 | (1,1) | 0.5164 / 0.5164 | -128.20 | -128.20 | +0.00 | +0.00 | 6.41 | pass | 15 | 0.087 | 15 | 15.3 |
| removal | RESET_B | rise | 010_0 | (0,3) | 0.0186 / 2.507 | 31.74 | 31.05 | +0.69 | +2.22 | 2.00 | pass | 16 | 0.092 | 16 | 28.0 |
| removal | RESET_B | rise | 010_0 | (3,0) | 2.507 / 0.0186 | -403.62 | -403.62 | +0.00 | +0.00 | 20.18 | pass | 16 | 0.092 | 16 | 28.0 |

24 points; CSM bisections in one batch: 2.2 s wall (0.093 s per point).

## sg13g2_dllrq_1

- Model `sg13g2_dllrq_1_fast_D-GATE_N_RESET_B1.npz` (setup:D:rise:GATE_N, setup:D:fall:GATE_N, hold:D:rise:GATE_N, hold:D:fall:GATE_N): 11 integrated nodes (qint, gnbb, net89, gnb, net61, net116, qint_b, Db, net59, net92, Q), held none, 16 group tables; built from 207 ngspice runs (16 table decks, 11 capacitance ramps, 180 training runs) taking 362 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.054 (net116).
- Model `sg13g2_dllrq_1_fast_RESET_B-GATE_N_D1.npz` (recovery:RESET_B:rise:GATE_N, removal:RESET_B:rise:GATE_N): 10 integrated nodes (qint, gnbb, net89, gnb, net61, net116, qint_b, net59, net92, Q), held {'Db': -2.398242463702042e-05}, 15 group tables; built from 115 ngspice runs (15 table decks, 10 capacitance ramps, 90 training runs) taking 203 s of ngspice time; floating in training (capacitances scaled to their ramps): net61 (table current 8.8e-07 of its charging current); worst C(V) fit residual 0.036 (net116).

| check | pin | side | state | point | constrained / related (ns) | CSM (ps) | SPICE (ps) | error (ps) | error (%) | bar (ps) | pass | CSM runs | CSM s | SPICE runs | SPICE s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | D | fall | 101_1 | (0,0) | 0.0186 / 0.0186 | 61.91 | 62.57 | -0.66 | -1.05 | 3.13 | pass | 13 | 0.027 | 13 | 5.4 |
| setup | D | fall | 101_1 | (1,1) | 0.5164 / 0.5164 | 134.05 | 134.70 | -0.65 | -0.48 | 6.74 | pass | 15 | 0.031 | 15 | 10.5 |
| setup | D | fall | 101_1 | (0,3) | 0.0186 / 2.507 | 266.32 | 271.15 | -4.83 | -1.78 | 13.56 | pass | 16 | 0.033 | 16 | 18.0 |
| setup | D | fall | 101_1 | (3,0) | 2.507 / 0.0186 | 203.53 | 204.22 | -0.69 | -0.34 | 10.21 | pass | 16 | 0.033 | 16 | 18.2 |
| setup | D | rise | 001_0 | (0,0) | 0.0186 / 0.0186 | 53.35 | 54.00 | -0.66 | -1.22 | 2.70 | pass | 13 | 0.027 | 13 | 5.3 |
| setup | D | rise | 001_0 | (1,1) | 0.5164 / 0.5164 | 54.01 | 54.66 | -0.65 | -1.19 | 2.73 | pass | 15 | 0.031 | 15 | 10.0 |
| setup | D | rise | 001_0 | (0,3) | 0.0186 / 2.507 | -73.13 | -71.75 | -1.38 | -1.92 | 3.59 | pass | 16 | 0.033 | 16 | 18.2 |
| setup | D | rise | 001_0 | (3,0) | 2.507 / 0.0186 | 248.38 | 248.38 | +0.00 | +0.00 | 12.42 | pass | 16 | 0.033 | 16 | 18.4 |
| hold | D | fall | 101_1 | (0,0) | 0.0186 / 0.0186 | -57.30 | -57.30 | +0.00 | +0.00 | 2.86 | pass | 13 | 0.027 | 13 | 5.3 |
| hold | D | fall | 101_1 | (1,1) | 0.5164 / 0.5164 | -116.48 | -117.13 | +0.65 | +0.56 | 5.86 | pass | 15 | 0.031 | 15 | 9.9 |
| hold | D | fall | 101_1 | (0,3) | 0.0186 / 2.507 | -72.44 | -73.82 | +1.38 | +1.87 | 3.69 | pass | 16 | 0.033 | 16 | 18.1 |
| hold | D | fall | 101_1 | (3,0) | 2.507 / 0.0186 | -200.08 | -200.77 | +0.69 | +0.34 | 10.04 | pass | 16 | 0.033 | 16 | 18.1 |
| hold | D | rise | 001_0 | (0,0) | 0.0186 / 0.0186 | -46.76 | -46.76 | +0.00 | +0.00 | 2.34 | pass | 13 | 0.027 | 13 | 5.3 |
| hold | D | rise | 001_0 | (1,1) | 0.5164 / 0.5164 | -50.76 | -51.41 | +0.65 | +1.27 | 2.57 | pass | 15 | 0.031 | 15 | 10.7 |
| hold | D | rise | 001_0 | (0,3) | 0.0186 / 2.507 | 81.41 | 79.34 | +2.07 | +2.61 | 3.97 | pass | 16 | 0.033 | 16 | 18.2 |
| hold | D | rise | 001_0 | (3,0) | 2.507 / 0.0186 | -244.93 | -244.93 | +0.00 | +0.00 | 12.25 | pass | 16 | 0.033 | 16 | 17.9 |
| recovery | RESET_B | rise | 100_0 | (0,0) | 0.0186 / 0.0186 | -13.83 | -13.17 | -0.66 | -5.00 | 2.00 | pass | 13 | 0.023 | 13 | 5.4 |
| recovery | RESET_B | rise | 100_0 | (1,1) | 0.5164 / 0.5164 | -44.90 | -44.90 | +0.00 | +0.00 | 2.25 | pass | 15 | 0.026 | 15 | 10.3 |
| recovery | RESET_B | rise | 100_0 | (0,3) | 0.0186 / 2.507 | -150.41 | -150.41 | +0.00 | +0.00 | 7.52 | pass | 16 | 0.028 | 16 | 18.1 |
| recovery | RESET_B | rise | 100_0 | (3,0) | 2.507 / 0.0186 | 102.80 | 102.11 | +0.69 | +0.68 | 5.11 | pass | 16 | 0.028 | 16 | 17.7 |
| removal | RESET_B | rise | 100_0 | (0,0) | 0.0186 / 0.0186 | 25.69 | 25.69 | +0.00 | +0.00 | 2.00 | pass | 13 | 0.023 | 13 | 5.4 |
| removal | RESET_B | rise | 100_0 | (1,1) | 0.5164 / 0.5164 | 54.01 | 54.66 | -0.65 | -1.19 | 2.73 | pass | 15 | 0.026 | 15 | 10.6 |
| removal | RESET_B | rise | 100_0 | (0,3) | 0.0186 / 2.507 | 166.97 | 166.97 | +0.00 | +0.00 | 8.35 | pass | 16 | 0.028 | 16 | 18.0 |
| removal | RESET_B | rise | 100_0 | (3,0) | 2.507 / 0.0186 | -92.45 | -91.76 | -0.69 | -0.75 | 4.59 | pass | 16 | 0.028 | 16 | 17.3 |

24 points; CSM bisections in one batch: 0.7 s wall (0.030 s per point).

---

Regenerate: `python3 bench/report_checks.py --corner fast --cells sg13g2_dfrbp_1,sg13g2_dllrq_1 --kinds setup,hold,recovery,removal --points four --no-tolerances --jobs 6` (this run: 507 s, 1246 new ngspice runs, 156 cached).
