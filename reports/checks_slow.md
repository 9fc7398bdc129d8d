# Timing checks through the CSM against the transistor-level bisection (slow)

Each value is the smallest separation that passes the criterion of `ifstac.constraint` (10% CLK->Q pushout over the run's own far-apart reference, or 10% VDD glitch where the output must hold), found by bisection to 1 ps: on ngspice runs of the kit netlist (SPICE) and on runs of the check model (CSM: `ifstac.csm.checkmodel`, integrated by `ifstac.dcalc.checks`), in the same state (the worst candidate state of the transistor search at the index's second point, as `emit` tables it) at the same constrained and related transitions (the kit's CONSTRAINT_4x4 index, ideal linear ramps, 5 fF on every output). The CSM's reference delay is its own far-apart run. Bar: |error| within max(5% of SPICE, 2 ps) at every point. Training runs of the models: the transistor bisections at (constrained, related) transitions (0.04, 0.04) ns, (1.8, 0.25) ns, (0.25, 1.8) ns, none an index point.

Check models (`ifstac/csm/checkmodel.py`): every net that moves in the family's training runs is integrated (stack nets included), one `.dc` table per transistor group (at most three axes: 1-D on 4 mV, 2-D on 4 mV, 3-D on 27 mV), C(V) per node and a Miller capacitance per neighbouring pair piecewise linear in the voltage across it (9 knots), fitted by NNLS; each node's C(V) also measured by a ramp across the rails and back of its transistors alone, the rest at the rest point, and a node whose table currents in training are under 1% of its measured charging current (moved by coupling alone, its capacitances' scale unseen) fitted with its ramp and scaled to it. Integrator: TR-BDF2 (rtol 0.001, atol 0.0001 V), engine numba (`ifstac/dcalc/checks_jit.py`).

**48 of 48 points within the bar**; |error| median 0.65 ps, worst 6.90 ps; relative median 0.15%. CSM 15.0 runs and 0.258 s per point; SPICE 15.0 runs and 16.3 s of ngspice per point.

## sg13g2_dfrbp_1

- Model `sg13g2_dfrbp_1_slow_D-CLK_RESET_B1.npz` (setup:D:rise:CLK, setup:D:fall:CLK, hold:D:rise:CLK, hold:D:fall:CLK): 17 integrated nodes (net12, net2, net5, clkneg, net11, Db, net10, net6, clkpos, net9, net4, net8, net1, net3, net7, Q, Q_N), held none, 28 group tables; built from 225 ngspice runs (28 table decks, 17 capacitance ramps, 180 training runs) taking 787 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.090 (net10).
- Model `sg13g2_dfrbp_1_slow_RESET_B-CLK_D1.npz` (recovery:RESET_B:rise:CLK, removal:RESET_B:rise:CLK): 17 integrated nodes (net12, net2, net5, clkneg, net11, Db, net10, net6, clkpos, net9, net4, net8, net1, net3, net7, Q, Q_N), held none, 28 group tables; built from 135 ngspice runs (28 table decks, 17 capacitance ramps, 90 training runs) taking 309 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.059 (net8).

| check | pin | side | state | point | constrained / related (ns) | CSM (ps) | SPICE (ps) | error (ps) | error (%) | bar (ps) | pass | CSM runs | CSM s | SPICE runs | SPICE s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | D | fall | 011_1 | (0,0) | 0.0186 / 0.0186 | 194.29 | 194.94 | -0.66 | -0.34 | 9.75 | pass | 13 | 0.701 | 13 | 13.9 |
| setup | D | fall | 011_1 | (1,1) | 0.5164 / 0.5164 | 238.82 | 238.82 | +0.00 | +0.00 | 11.94 | pass | 15 | 0.709 | 15 | 17.6 |
| setup | D | fall | 011_1 | (0,3) | 0.0186 / 2.507 | -209.74 | -209.74 | +0.00 | +0.00 | 10.49 | pass | 16 | 0.713 | 16 | 29.0 |
| setup | D | fall | 011_1 | (3,0) | 2.507 / 0.0186 | 874.16 | 874.85 | -0.69 | -0.08 | 43.74 | pass | 16 | 0.713 | 16 | 30.0 |
| setup | D | rise | 001_0 | (0,0) | 0.0186 / 0.0186 | 205.48 | 205.48 | +0.00 | +0.00 | 10.27 | pass | 13 | 0.701 | 13 | 10.8 |
| setup | D | rise | 001_0 | (1,1) | 0.5164 / 0.5164 | 285.03 | 285.68 | -0.65 | -0.23 | 14.28 | pass | 15 | 0.709 | 15 | 14.9 |
| setup | D | rise | 001_0 | (0,3) | 0.0186 / 2.507 | -13.80 | -13.11 | -0.69 | -5.26 | 2.00 | pass | 16 | 0.713 | 16 | 25.8 |
| setup | D | rise | 001_0 | (3,0) | 2.507 / 0.0186 | 821.72 | 825.86 | -4.14 | -0.50 | 41.29 | pass | 16 | 0.713 | 16 | 27.6 |
| hold | D | fall | 011_0 | (0,0) | 0.0186 / 0.0186 | -30.30 | -29.64 | -0.66 | -2.22 | 2.00 | pass | 13 | 0.701 | 13 | 10.3 |
| hold | D | fall | 011_0 | (1,1) | 0.5164 / 0.5164 | -91.75 | -91.75 | +0.00 | +0.00 | 4.59 | pass | 15 | 0.709 | 15 | 14.9 |
| hold | D | fall | 011_0 | (0,3) | 0.0186 / 2.507 | 291.16 | 291.85 | -0.69 | -0.24 | 14.59 | pass | 16 | 0.713 | 16 | 26.2 |
| hold | D | fall | 011_0 | (3,0) | 2.507 / 0.0186 | -440.18 | -439.49 | -0.69 | -0.16 | 21.97 | pass | 16 | 0.713 | 16 | 26.9 |
| hold | D | rise | 001_1 | (0,0) | 0.0186 / 0.0186 | -68.49 | -67.84 | -0.66 | -0.97 | 3.39 | pass | 13 | 0.701 | 13 | 16.0 |
| hold | D | rise | 001_1 | (1,1) | 0.5164 / 0.5164 | -173.75 | -174.40 | +0.65 | +0.37 | 8.72 | pass | 15 | 0.709 | 15 | 18.6 |
| hold | D | rise | 001_1 | (0,3) | 0.0186 / 2.507 | 75.89 | 75.89 | +0.00 | +0.00 | 3.79 | pass | 16 | 0.713 | 16 | 29.4 |
| hold | D | rise | 001_1 | (3,0) | 2.507 / 0.0186 | -402.24 | -409.14 | +6.90 | +1.69 | 20.46 | pass | 16 | 0.713 | 16 | 30.5 |
| recovery | RESET_B | rise | 010_0 | (0,0) | 0.0186 / 0.0186 | 219.97 | 219.97 | +0.00 | +0.00 | 11.00 | pass | 13 | 0.049 | 13 | 9.3 |
| recovery | RESET_B | rise | 010_0 | (1,1) | 0.5164 / 0.5164 | 298.04 | 298.04 | +0.00 | +0.00 | 14.90 | pass | 15 | 0.057 | 15 | 13.9 |
| recovery | RESET_B | rise | 010_0 | (0,3) | 0.0186 / 2.507 | 1.38 | 2.07 | -0.69 | -33.33 | 2.00 | pass | 16 | 0.062 | 16 | 24.0 |
| recovery | RESET_B | rise | 010_0 | (3,0) | 2.507 / 0.0186 | 860.36 | 861.05 | -0.69 | -0.08 | 43.05 | pass | 16 | 0.062 | 16 | 25.0 |
| removal | RESET_B | rise | 010_0 | (0,0) | 0.0186 / 0.0186 | -172.55 | -171.89 | -0.66 | -0.38 | 8.59 | pass | 13 | 0.049 | 13 | 9.9 |
| removal | RESET_B | rise | 010_0 | (1,1) | 0.5164 / 0.5164 | -267.46 | -266.80 | -0.65 | -0.24 | 13.34 | pass | 15 | 0.057 | 15 | 13.7 |
| removal | RESET_B | rise | 010_0 | (0,3) | 0.0186 / 2.507 | 11.04 | 11.04 | +0.00 | +0.00 | 2.00 | pass | 16 | 0.062 | 16 | 24.4 |
| removal | RESET_B | rise | 010_0 | (3,0) | 2.507 / 0.0186 | -769.97 | -769.97 | +0.00 | +0.00 | 38.50 | pass | 16 | 0.062 | 16 | 24.8 |

24 points; CSM bisections in one batch: 11.8 s wall (0.492 s per point).

## sg13g2_dllrq_1

- Model `sg13g2_dllrq_1_slow_D-GATE_N_RESET_B1.npz` (setup:D:rise:GATE_N, setup:D:fall:GATE_N, hold:D:rise:GATE_N, hold:D:fall:GATE_N): 11 integrated nodes (qint, gnbb, net89, gnb, net61, net116, qint_b, Db, net59, net92, Q), held none, 16 group tables; built from 207 ngspice runs (16 table decks, 11 capacitance ramps, 180 training runs) taking 307 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.040 (net116).
- Model `sg13g2_dllrq_1_slow_RESET_B-GATE_N_D1.npz` (recovery:RESET_B:rise:GATE_N, removal:RESET_B:rise:GATE_N): 10 integrated nodes (qint, gnbb, net89, gnb, net61, net116, qint_b, net59, net92, Q), held {'Db': -3.453679372838595e-05}, 15 group tables; built from 115 ngspice runs (15 table decks, 10 capacitance ramps, 90 training runs) taking 179 s of ngspice time; floating in training (capacitances scaled to their ramps): net61 (table current 4.0e-05 of its charging current); worst C(V) fit residual 0.028 (net116).

| check | pin | side | state | point | constrained / related (ns) | CSM (ps) | SPICE (ps) | error (ps) | error (%) | bar (ps) | pass | CSM runs | CSM s | SPICE runs | SPICE s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | D | fall | 101_1 | (0,0) | 0.0186 / 0.0186 | 150.82 | 151.48 | -0.66 | -0.43 | 7.57 | pass | 13 | 0.022 | 13 | 6.0 |
| setup | D | fall | 101_1 | (1,1) | 0.5164 / 0.5164 | 268.11 | 268.76 | -0.65 | -0.24 | 13.44 | pass | 15 | 0.026 | 15 | 9.3 |
| setup | D | fall | 101_1 | (0,3) | 0.0186 / 2.507 | 324.27 | 327.03 | -2.76 | -0.84 | 16.35 | pass | 16 | 0.028 | 16 | 16.7 |
| setup | D | fall | 101_1 | (3,0) | 2.507 / 0.0186 | 487.10 | 487.79 | -0.69 | -0.14 | 24.39 | pass | 16 | 0.028 | 16 | 16.3 |
| setup | D | rise | 001_0 | (0,0) | 0.0186 / 0.0186 | 133.69 | 134.35 | -0.66 | -0.49 | 6.72 | pass | 13 | 0.022 | 13 | 6.7 |
| setup | D | rise | 001_0 | (1,1) | 0.5164 / 0.5164 | 127.55 | 128.20 | -0.65 | -0.51 | 6.41 | pass | 15 | 0.026 | 15 | 9.3 |
| setup | D | rise | 001_0 | (0,3) | 0.0186 / 2.507 | -177.31 | -177.31 | +0.00 | +0.00 | 8.87 | pass | 16 | 0.028 | 16 | 16.4 |
| setup | D | rise | 001_0 | (3,0) | 2.507 / 0.0186 | 517.46 | 518.15 | -0.69 | -0.13 | 25.91 | pass | 16 | 0.028 | 16 | 16.4 |
| hold | D | fall | 101_1 | (0,0) | 0.0186 / 0.0186 | -136.33 | -136.33 | +0.00 | +0.00 | 6.82 | pass | 13 | 0.022 | 13 | 6.2 |
| hold | D | fall | 101_1 | (1,1) | 0.5164 / 0.5164 | -242.73 | -243.38 | +0.65 | +0.27 | 12.17 | pass | 15 | 0.026 | 15 | 9.5 |
| hold | D | fall | 101_1 | (0,3) | 0.0186 / 2.507 | -95.21 | -96.59 | +1.38 | +1.43 | 4.83 | pass | 16 | 0.028 | 16 | 16.8 |
| hold | D | fall | 101_1 | (3,0) | 2.507 / 0.0186 | -477.44 | -478.13 | +0.69 | +0.14 | 23.91 | pass | 16 | 0.028 | 16 | 16.6 |
| hold | D | rise | 001_0 | (0,0) | 0.0186 / 0.0186 | -110.64 | -111.30 | +0.66 | +0.59 | 5.57 | pass | 13 | 0.022 | 13 | 6.5 |
| hold | D | rise | 001_0 | (1,1) | 0.5164 / 0.5164 | -115.83 | -115.83 | +0.00 | +0.00 | 5.79 | pass | 15 | 0.026 | 15 | 9.3 |
| hold | D | rise | 001_0 | (0,3) | 0.0186 / 2.507 | 194.56 | 194.56 | +0.00 | +0.00 | 9.73 | pass | 16 | 0.028 | 16 | 16.7 |
| hold | D | rise | 001_0 | (3,0) | 2.507 / 0.0186 | -506.42 | -506.42 | +0.00 | +0.00 | 25.32 | pass | 16 | 0.028 | 16 | 16.3 |
| recovery | RESET_B | rise | 100_0 | (0,0) | 0.0186 / 0.0186 | -28.98 | -28.32 | -0.66 | -2.33 | 2.00 | pass | 13 | 0.019 | 13 | 6.1 |
| recovery | RESET_B | rise | 100_0 | (1,1) | 0.5164 / 0.5164 | -76.79 | -76.14 | -0.65 | -0.85 | 3.81 | pass | 15 | 0.022 | 15 | 9.8 |
| recovery | RESET_B | rise | 100_0 | (0,3) | 0.0186 / 2.507 | -361.53 | -361.53 | +0.00 | +0.00 | 18.08 | pass | 16 | 0.024 | 16 | 16.9 |
| recovery | RESET_B | rise | 100_0 | (3,0) | 2.507 / 0.0186 | 200.08 | 200.77 | -0.69 | -0.34 | 10.04 | pass | 16 | 0.024 | 16 | 15.9 |
| removal | RESET_B | rise | 100_0 | (0,0) | 0.0186 / 0.0186 | 63.88 | 63.88 | +0.00 | +0.00 | 3.19 | pass | 13 | 0.019 | 13 | 6.7 |
| removal | RESET_B | rise | 100_0 | (1,1) | 0.5164 / 0.5164 | 109.32 | 109.32 | +0.00 | +0.00 | 5.47 | pass | 15 | 0.022 | 15 | 9.7 |
| removal | RESET_B | rise | 100_0 | (0,3) | 0.0186 / 2.507 | 409.83 | 409.83 | +0.00 | +0.00 | 20.49 | pass | 16 | 0.024 | 16 | 16.7 |
| removal | RESET_B | rise | 100_0 | (3,0) | 2.507 / 0.0186 | -175.25 | -175.25 | +0.00 | +0.00 | 8.76 | pass | 16 | 0.024 | 16 | 16.2 |

24 points; CSM bisections in one batch: 0.6 s wall (0.025 s per point).

---

Regenerate: `python3 bench/report_checks.py --corner slow --cells sg13g2_dfrbp_1,sg13g2_dllrq_1 --kinds setup,hold,recovery,removal --points four --no-tolerances --jobs 6` (this run: 557 s, 1246 new ngspice runs, 156 cached).
