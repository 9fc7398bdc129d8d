# Timing checks through the CSM against the transistor-level bisection (typ)

Each value is the smallest separation that passes the criterion of `ifstac.constraint` (10% CLK->Q pushout over the run's own far-apart reference, or 10% VDD glitch where the output must hold), found by bisection to 1 ps: on ngspice runs of the kit netlist (SPICE) and on runs of the check model (CSM: `ifstac.csm.checkmodel`, integrated by `ifstac.dcalc.checks`), in the same state (the worst candidate state of the transistor search at the index's second point, as `emit` tables it) at the same constrained and related transitions (the kit's CONSTRAINT_4x4 index, ideal linear ramps, 5 fF on every output). The CSM's reference delay is its own far-apart run. Bar: |error| within max(5% of SPICE, 2 ps) at every point. Training runs of the models: the transistor bisections at (constrained, related) transitions (0.04, 0.04) ns, (1.8, 0.25) ns, (0.25, 1.8) ns, none an index point.

Check models (`ifstac/csm/checkmodel.py`): every net that moves in the family's training runs is integrated (stack nets included), one `.dc` table per transistor group (at most three axes: 1-D on 5 mV, 2-D on 5 mV, 3-D on 30 mV), C(V) per node and a Miller capacitance per neighbouring pair piecewise linear in the voltage across it (9 knots), fitted by NNLS; each node's C(V) also measured by a ramp across the rails and back of its transistors alone, the rest at the rest point, and a node whose table currents in training are under 1% of its measured charging current (moved by coupling alone, its capacitances' scale unseen) fitted with its ramp and scaled to it. Integrator: TR-BDF2 (rtol 0.001, atol 0.0001 V), engine numba (`ifstac/dcalc/checks_jit.py`).

**330 of 330 points within the bar**; |error| median 0.69 ps, worst 8.28 ps; relative median 0.47%. CSM 15.3 runs and 0.110 s per point; SPICE 15.3 runs and 41.3 s of ngspice per point.

## sg13g2_dfrbp_1

- Model `sg13g2_dfrbp_1_typ_D-CLK_RESET_B1.npz` (setup:D:rise:CLK, setup:D:fall:CLK, hold:D:rise:CLK, hold:D:fall:CLK): 17 integrated nodes (net12, net2, net5, clkneg, net11, Db, net10, net6, clkpos, net9, net4, net8, net1, net3, net7, Q, Q_N), held none, 28 group tables; built from 225 ngspice runs (28 table decks, 17 capacitance ramps, 180 training runs) taking 894 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.101 (net10).
- Model `sg13g2_dfrbp_1_typ_RESET_B-CLK_D1.npz` (recovery:RESET_B:rise:CLK, removal:RESET_B:rise:CLK): 17 integrated nodes (net12, net2, net5, clkneg, net11, Db, net10, net6, clkpos, net9, net4, net8, net1, net3, net7, Q, Q_N), held none, 28 group tables; built from 135 ngspice runs (28 table decks, 17 capacitance ramps, 90 training runs) taking 437 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.058 (net11).

| check | pin | side | state | point | constrained / related (ns) | CSM (ps) | SPICE (ps) | error (ps) | error (%) | bar (ps) | pass | CSM runs | CSM s | SPICE runs | SPICE s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | D | fall | 011_1 | (0,0) | 0.0186 / 0.0186 | 119.21 | 119.21 | +0.00 | +0.00 | 5.96 | pass | 13 | 0.084 | 13 | 16.5 |
| setup | D | fall | 011_1 | (0,1) | 0.0186 / 0.5164 | -7.34 | -7.34 | +0.00 | +0.00 | 2.00 | pass | 14 | 0.092 | 14 | 20.9 |
| setup | D | fall | 011_1 | (0,2) | 0.0186 / 1.263 | -86.49 | -86.49 | +0.00 | +0.00 | 4.32 | pass | 15 | 0.100 | 15 | 29.9 |
| setup | D | fall | 011_1 | (0,3) | 0.0186 / 2.507 | -167.66 | -167.66 | +0.00 | +0.00 | 8.38 | pass | 16 | 0.109 | 16 | 45.1 |
| setup | D | fall | 011_1 | (1,0) | 0.5164 / 0.0186 | 296.80 | 297.62 | -0.82 | -0.27 | 14.88 | pass | 14 | 0.092 | 14 | 21.2 |
| setup | D | fall | 011_1 | (1,1) | 0.5164 / 0.5164 | 172.45 | 172.45 | +0.00 | +0.00 | 8.62 | pass | 15 | 0.100 | 15 | 25.7 |
| setup | D | fall | 011_1 | (1,2) | 0.5164 / 1.263 | 89.35 | 89.86 | -0.51 | -0.56 | 4.49 | pass | 16 | 0.109 | 16 | 35.3 |
| setup | D | fall | 011_1 | (1,3) | 0.5164 / 2.507 | 5.68 | 5.68 | +0.00 | +0.00 | 2.00 | pass | 16 | 0.109 | 16 | 49.4 |
| setup | D | fall | 011_1 | (2,0) | 1.263 / 0.0186 | 451.00 | 451.78 | -0.77 | -0.17 | 22.59 | pass | 15 | 0.100 | 15 | 29.4 |
| setup | D | fall | 011_1 | (2,1) | 1.263 / 0.5164 | 328.96 | 329.47 | -0.51 | -0.15 | 16.47 | pass | 16 | 0.109 | 16 | 35.6 |
| setup | D | fall | 011_1 | (2,2) | 1.263 / 1.263 | 247.69 | 248.38 | -0.69 | -0.28 | 12.42 | pass | 16 | 0.109 | 16 | 42.2 |
| setup | D | fall | 011_1 | (2,3) | 1.263 / 2.507 | 163.97 | 163.97 | +0.00 | +0.00 | 8.20 | pass | 16 | 0.109 | 16 | 56.6 |
| setup | D | fall | 011_1 | (3,0) | 2.507 / 0.0186 | 622.33 | 623.02 | -0.69 | -0.11 | 31.15 | pass | 16 | 0.109 | 16 | 43.5 |
| setup | D | fall | 011_1 | (3,1) | 2.507 / 0.5164 | 497.43 | 497.43 | +0.00 | +0.00 | 24.87 | pass | 16 | 0.109 | 16 | 50.4 |
| setup | D | fall | 011_1 | (3,2) | 2.507 / 1.263 | 421.35 | 421.35 | +0.00 | +0.00 | 21.07 | pass | 16 | 0.109 | 16 | 57.7 |
| setup | D | fall | 011_1 | (3,3) | 2.507 / 2.507 | 339.31 | 339.31 | +0.00 | +0.00 | 16.97 | pass | 17 | 0.118 | 17 | 75.6 |
| setup | D | rise | 001_0 | (0,0) | 0.0186 / 0.0186 | 119.21 | 119.21 | +0.00 | +0.00 | 5.96 | pass | 13 | 0.084 | 13 | 12.2 |
| setup | D | rise | 001_0 | (0,1) | 0.0186 / 0.5164 | 45.66 | 46.48 | -0.82 | -1.75 | 2.32 | pass | 14 | 0.092 | 14 | 17.4 |
| setup | D | rise | 001_0 | (0,2) | 0.0186 / 1.263 | 4.63 | 5.41 | -0.77 | -14.29 | 2.00 | pass | 15 | 0.100 | 15 | 25.7 |
| setup | D | rise | 001_0 | (0,3) | 0.0186 / 2.507 | -37.95 | -36.57 | -1.38 | -3.77 | 2.00 | pass | 16 | 0.109 | 16 | 39.9 |
| setup | D | rise | 001_0 | (1,0) | 0.5164 / 0.0186 | 279.68 | 281.31 | -1.63 | -0.58 | 14.07 | pass | 14 | 0.092 | 14 | 17.8 |
| setup | D | rise | 001_0 | (1,1) | 0.5164 / 0.5164 | 191.97 | 193.27 | -1.30 | -0.67 | 9.66 | pass | 15 | 0.100 | 15 | 23.7 |
| setup | D | rise | 001_0 | (1,2) | 0.5164 / 1.263 | 143.67 | 145.70 | -2.03 | -1.39 | 7.28 | pass | 16 | 0.109 | 16 | 32.5 |
| setup | D | rise | 001_0 | (1,3) | 0.5164 / 2.507 | 98.19 | 100.62 | -2.43 | -2.42 | 5.03 | pass | 16 | 0.109 | 16 | 45.5 |
| setup | D | rise | 001_0 | (2,0) | 1.263 / 0.0186 | 416.25 | 418.57 | -2.32 | -0.55 | 20.93 | pass | 15 | 0.100 | 15 | 28.1 |
| setup | D | rise | 001_0 | (2,1) | 1.263 / 0.5164 | 311.70 | 313.73 | -2.03 | -0.65 | 15.69 | pass | 16 | 0.109 | 16 | 33.4 |
| setup | D | rise | 001_0 | (2,2) | 1.263 / 1.263 | 254.59 | 257.35 | -2.76 | -1.07 | 12.87 | pass | 16 | 0.109 | 16 | 40.5 |
| setup | D | rise | 001_0 | (2,3) | 1.263 / 2.507 | 203.72 | 206.70 | -2.98 | -1.44 | 10.33 | pass | 16 | 0.109 | 16 | 53.3 |
| setup | D | rise | 001_0 | (3,0) | 2.507 / 0.0186 | 558.16 | 562.30 | -4.14 | -0.74 | 28.12 | pass | 16 | 0.109 | 16 | 42.2 |
| setup | D | rise | 001_0 | (3,1) | 2.507 / 0.5164 | 439.81 | 443.87 | -4.06 | -0.91 | 22.19 | pass | 16 | 0.109 | 16 | 48.6 |
| setup | D | rise | 001_0 | (3,2) | 2.507 / 1.263 | 372.66 | 377.62 | -4.97 | -1.32 | 18.88 | pass | 16 | 0.109 | 16 | 54.4 |
| setup | D | rise | 001_0 | (3,3) | 2.507 / 2.507 | 315.96 | 321.15 | -5.19 | -1.62 | 16.06 | pass | 17 | 0.118 | 17 | 69.2 |
| hold | D | fall | 011_0 | (0,0) | 0.0186 / 0.0186 | -21.73 | -21.73 | +0.00 | +0.00 | 2.00 | pass | 13 | 0.084 | 13 | 11.9 |
| hold | D | fall | 011_0 | (0,1) | 0.0186 / 0.5164 | 76.65 | 76.65 | +0.00 | +0.00 | 3.83 | pass | 14 | 0.092 | 14 | 18.0 |
| hold | D | fall | 011_0 | (0,2) | 0.0186 / 1.263 | 142.10 | 142.10 | +0.00 | +0.00 | 7.10 | pass | 15 | 0.100 | 15 | 26.5 |
| hold | D | fall | 011_0 | (0,3) | 0.0186 / 2.507 | 212.50 | 212.50 | +0.00 | +0.00 | 10.63 | pass | 16 | 0.109 | 16 | 41.5 |
| hold | D | fall | 011_0 | (1,0) | 0.5164 / 0.0186 | -161.45 | -160.63 | -0.82 | -0.51 | 8.03 | pass | 14 | 0.092 | 14 | 17.9 |
| hold | D | fall | 011_0 | (1,1) | 0.5164 / 0.5164 | -79.39 | -80.04 | +0.65 | +0.81 | 4.00 | pass | 15 | 0.100 | 15 | 23.1 |
| hold | D | fall | 011_0 | (1,2) | 0.5164 / 1.263 | -16.75 | -17.26 | +0.51 | +2.94 | 2.00 | pass | 16 | 0.109 | 16 | 31.4 |
| hold | D | fall | 011_0 | (1,3) | 0.5164 / 2.507 | 55.18 | 54.37 | +0.81 | +1.49 | 2.72 | pass | 16 | 0.109 | 16 | 46.4 |
| hold | D | fall | 011_0 | (2,0) | 1.263 / 0.0186 | -243.26 | -241.72 | -1.54 | -0.64 | 12.09 | pass | 15 | 0.100 | 15 | 27.3 |
| hold | D | fall | 011_0 | (2,1) | 1.263 / 0.5164 | -202.05 | -202.55 | +0.51 | +0.25 | 10.13 | pass | 16 | 0.109 | 16 | 33.5 |
| hold | D | fall | 011_0 | (2,2) | 1.263 / 1.263 | -148.34 | -149.72 | +1.38 | +0.92 | 7.49 | pass | 16 | 0.109 | 16 | 41.0 |
| hold | D | fall | 011_0 | (2,3) | 1.263 / 2.507 | -80.49 | -82.48 | +1.99 | +2.41 | 4.12 | pass | 16 | 0.109 | 16 | 54.5 |
| hold | D | fall | 011_0 | (3,0) | 2.507 / 0.0186 | -322.20 | -320.13 | -2.07 | -0.65 | 16.01 | pass | 16 | 0.109 | 16 | 42.1 |
| hold | D | fall | 011_0 | (3,1) | 2.507 / 0.5164 | -330.27 | -331.08 | +0.81 | +0.25 | 16.55 | pass | 16 | 0.109 | 16 | 47.0 |
| hold | D | fall | 011_0 | (3,2) | 2.507 / 1.263 | -293.16 | -294.15 | +0.99 | +0.34 | 14.71 | pass | 16 | 0.109 | 16 | 52.1 |
| hold | D | fall | 011_0 | (3,3) | 2.507 / 2.507 | -234.21 | -235.51 | +1.30 | +0.55 | 11.78 | pass | 17 | 0.118 | 17 | 67.5 |
| hold | D | rise | 001_1 | (0,0) | 0.0186 / 0.0186 | -44.13 | -44.13 | +0.00 | +0.00 | 2.21 | pass | 13 | 0.084 | 13 | 15.4 |
| hold | D | rise | 001_1 | (0,1) | 0.0186 / 0.5164 | 0.00 | 0.00 | +0.00 | n/a | 2.00 | pass | 14 | 0.092 | 14 | 21.0 |
| hold | D | rise | 001_1 | (0,2) | 0.0186 / 1.263 | 30.12 | 30.12 | +0.00 | +0.00 | 2.00 | pass | 15 | 0.100 | 15 | 30.6 |
| hold | D | rise | 001_1 | (0,3) | 0.0186 / 2.507 | 65.54 | 64.85 | +0.69 | +1.06 | 3.24 | pass | 16 | 0.109 | 16 | 46.0 |
| hold | D | rise | 001_1 | (1,0) | 0.5164 / 0.0186 | -157.37 | -159.00 | +1.63 | +1.03 | 7.95 | pass | 14 | 0.092 | 14 | 22.8 |
| hold | D | rise | 001_1 | (1,1) | 0.5164 / 0.5164 | -130.15 | -130.80 | +0.65 | +0.50 | 6.54 | pass | 15 | 0.100 | 15 | 28.5 |
| hold | D | rise | 001_1 | (1,2) | 0.5164 / 1.263 | -100.01 | -101.02 | +1.02 | +1.01 | 5.05 | pass | 16 | 0.109 | 16 | 38.4 |
| hold | D | rise | 001_1 | (1,3) | 0.5164 / 2.507 | -64.11 | -65.73 | +1.62 | +2.47 | 3.29 | pass | 16 | 0.109 | 16 | 50.6 |
| hold | D | rise | 001_1 | (2,0) | 1.263 / 0.0186 | -218.55 | -223.18 | +4.63 | +2.08 | 11.16 | pass | 15 | 0.100 | 15 | 32.2 |
| hold | D | rise | 001_1 | (2,1) | 1.263 / 0.5164 | -223.37 | -225.40 | +2.03 | +0.90 | 11.27 | pass | 16 | 0.109 | 16 | 39.3 |
| hold | D | rise | 001_1 | (2,2) | 1.263 / 1.263 | -195.25 | -197.32 | +2.07 | +1.05 | 9.87 | pass | 16 | 0.109 | 16 | 45.7 |
| hold | D | rise | 001_1 | (2,3) | 1.263 / 2.507 | -159.99 | -162.97 | +2.98 | +1.83 | 8.15 | pass | 16 | 0.109 | 16 | 57.6 |
| hold | D | rise | 001_1 | (3,0) | 2.507 / 0.0186 | -268.39 | -275.29 | +6.90 | +2.51 | 13.76 | pass | 16 | 0.109 | 16 | 46.5 |
| hold | D | rise | 001_1 | (3,1) | 2.507 / 0.5164 | -310.79 | -315.66 | +4.87 | +1.54 | 15.78 | pass | 16 | 0.109 | 16 | 51.9 |
| hold | D | rise | 001_1 | (3,2) | 2.507 / 1.263 | -291.17 | -296.14 | +4.97 | +1.68 | 14.81 | pass | 16 | 0.109 | 16 | 61.4 |
| hold | D | rise | 001_1 | (3,3) | 2.507 / 2.507 | -259.51 | -264.70 | +5.19 | +1.96 | 13.24 | pass | 17 | 0.118 | 17 | 78.8 |
| recovery | RESET_B | rise | 010_0 | (0,0) | 0.0186 / 0.0186 | 128.43 | 128.43 | +0.00 | +0.00 | 6.42 | pass | 13 | 0.089 | 13 | 9.1 |
| recovery | RESET_B | rise | 010_0 | (0,1) | 0.0186 / 0.5164 | 55.45 | 55.45 | +0.00 | +0.00 | 2.77 | pass | 14 | 0.098 | 14 | 15.1 |
| recovery | RESET_B | rise | 010_0 | (0,2) | 0.0186 / 1.263 | 13.90 | 14.67 | -0.77 | -5.26 | 2.00 | pass | 15 | 0.107 | 15 | 21.2 |
| recovery | RESET_B | rise | 010_0 | (0,3) | 0.0186 / 2.507 | -28.29 | -26.91 | -1.38 | -5.13 | 2.00 | pass | 16 | 0.116 | 16 | 33.4 |
| recovery | RESET_B | rise | 010_0 | (1,0) | 0.5164 / 0.0186 | 282.13 | 282.13 | +0.00 | +0.00 | 14.11 | pass | 14 | 0.098 | 14 | 13.6 |
| recovery | RESET_B | rise | 010_0 | (1,1) | 0.5164 / 0.5164 | 199.13 | 199.13 | +0.00 | +0.00 | 9.96 | pass | 15 | 0.107 | 15 | 17.9 |
| recovery | RESET_B | rise | 010_0 | (1,2) | 0.5164 / 1.263 | 154.33 | 155.34 | -1.02 | -0.65 | 7.77 | pass | 16 | 0.116 | 16 | 25.5 |
| recovery | RESET_B | rise | 010_0 | (1,3) | 0.5164 / 2.507 | 111.17 | 111.98 | -0.81 | -0.72 | 5.60 | pass | 16 | 0.116 | 16 | 37.0 |
| recovery | RESET_B | rise | 010_0 | (2,0) | 1.263 / 0.0186 | 427.06 | 427.84 | -0.77 | -0.18 | 21.39 | pass | 15 | 0.107 | 15 | 20.5 |
| recovery | RESET_B | rise | 010_0 | (2,1) | 1.263 / 0.5164 | 332.01 | 332.51 | -0.51 | -0.15 | 16.63 | pass | 16 | 0.116 | 16 | 25.9 |
| recovery | RESET_B | rise | 010_0 | (2,2) | 1.263 / 1.263 | 281.50 | 282.19 | -0.69 | -0.24 | 14.11 | pass | 16 | 0.116 | 16 | 31.2 |
| recovery | RESET_B | rise | 010_0 | (2,3) | 1.263 / 2.507 | 233.53 | 235.52 | -1.99 | -0.84 | 11.78 | pass | 16 | 0.116 | 16 | 41.7 |
| recovery | RESET_B | rise | 010_0 | (3,0) | 2.507 / 0.0186 | 605.08 | 605.77 | -0.69 | -0.11 | 30.29 | pass | 16 | 0.116 | 16 | 32.8 |
| recovery | RESET_B | rise | 010_0 | (3,1) | 2.507 / 0.5164 | 499.86 | 500.67 | -0.81 | -0.16 | 25.03 | pass | 16 | 0.116 | 16 | 36.2 |
| recovery | RESET_B | rise | 010_0 | (3,2) | 2.507 / 1.263 | 443.21 | 444.21 | -0.99 | -0.22 | 22.21 | pass | 16 | 0.116 | 16 | 42.0 |
| recovery | RESET_B | rise | 010_0 | (3,3) | 2.507 / 2.507 | 390.57 | 391.86 | -1.30 | -0.33 | 19.59 | pass | 17 | 0.126 | 17 | 55.9 |
| removal | RESET_B | rise | 010_0 | (0,0) | 0.0186 / 0.0186 | -101.42 | -101.42 | +0.00 | +0.00 | 5.07 | pass | 13 | 0.089 | 13 | 8.7 |
| removal | RESET_B | rise | 010_0 | (0,1) | 0.0186 / 0.5164 | -41.58 | -41.58 | +0.00 | +0.00 | 2.08 | pass | 14 | 0.098 | 14 | 13.0 |
| removal | RESET_B | rise | 010_0 | (0,2) | 0.0186 / 1.263 | -6.18 | -6.95 | +0.77 | +11.11 | 2.00 | pass | 15 | 0.107 | 15 | 19.2 |
| removal | RESET_B | rise | 010_0 | (0,3) | 0.0186 / 2.507 | 32.43 | 31.74 | +0.69 | +2.17 | 2.00 | pass | 16 | 0.116 | 16 | 30.7 |
| removal | RESET_B | rise | 010_0 | (1,0) | 0.5164 / 0.0186 | -250.32 | -250.32 | +0.00 | +0.00 | 12.52 | pass | 14 | 0.098 | 14 | 13.8 |
| removal | RESET_B | rise | 010_0 | (1,1) | 0.5164 / 0.5164 | -182.21 | -182.21 | +0.00 | +0.00 | 9.11 | pass | 15 | 0.107 | 15 | 17.8 |
| removal | RESET_B | rise | 010_0 | (1,2) | 0.5164 / 1.263 | -145.19 | -145.70 | +0.51 | +0.35 | 7.28 | pass | 16 | 0.116 | 16 | 25.0 |
| removal | RESET_B | rise | 010_0 | (1,3) | 0.5164 / 2.507 | -106.30 | -107.11 | +0.81 | +0.76 | 5.36 | pass | 16 | 0.116 | 16 | 35.7 |
| removal | RESET_B | rise | 010_0 | (2,0) | 1.263 / 0.0186 | -382.27 | -382.27 | +0.00 | +0.00 | 19.11 | pass | 15 | 0.107 | 15 | 21.3 |
| removal | RESET_B | rise | 010_0 | (2,1) | 1.263 / 0.5164 | -307.64 | -307.64 | +0.00 | +0.00 | 15.38 | pass | 16 | 0.116 | 16 | 26.4 |
| removal | RESET_B | rise | 010_0 | (2,2) | 1.263 / 1.263 | -267.70 | -268.39 | +0.69 | +0.26 | 13.42 | pass | 16 | 0.116 | 16 | 32.1 |
| removal | RESET_B | rise | 010_0 | (2,3) | 1.263 / 2.507 | -226.57 | -227.57 | +0.99 | +0.44 | 11.38 | pass | 16 | 0.116 | 16 | 42.3 |
| removal | RESET_B | rise | 010_0 | (3,0) | 2.507 / 0.0186 | -538.84 | -539.53 | +0.69 | +0.13 | 26.98 | pass | 16 | 0.116 | 16 | 33.2 |
| removal | RESET_B | rise | 010_0 | (3,1) | 2.507 / 0.5164 | -462.53 | -463.35 | +0.81 | +0.18 | 23.17 | pass | 16 | 0.116 | 16 | 37.0 |
| removal | RESET_B | rise | 010_0 | (3,2) | 2.507 / 1.263 | -421.35 | -422.34 | +0.99 | +0.24 | 21.12 | pass | 16 | 0.116 | 16 | 41.7 |
| removal | RESET_B | rise | 010_0 | (3,3) | 2.507 / 2.507 | -380.18 | -382.13 | +1.95 | +0.51 | 19.11 | pass | 17 | 0.126 | 17 | 53.1 |

96 points; CSM bisections in one batch: 10.2 s wall (0.107 s per point).

## sg13g2_dfrbpq_2

- Model `sg13g2_dfrbpq_2_typ_D-CLK_RESET_B1.npz` (setup:D:rise:CLK, setup:D:fall:CLK, hold:D:rise:CLK, hold:D:fall:CLK): 16 integrated nodes (net12, net2, net5, clkneg, net11, Db, net10, net6, clkpos, net9, net4, net8, net1, net3, net7, Q), held none, 27 group tables; built from 223 ngspice runs (27 table decks, 16 capacitance ramps, 180 training runs) taking 1258 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.101 (net10).
- Model `sg13g2_dfrbpq_2_typ_RESET_B-CLK_D1.npz` (recovery:RESET_B:rise:CLK, removal:RESET_B:rise:CLK): 16 integrated nodes (net12, net2, net5, clkneg, net11, Db, net10, net6, clkpos, net9, net4, net8, net1, net3, net7, Q), held none, 27 group tables; built from 133 ngspice runs (27 table decks, 16 capacitance ramps, 90 training runs) taking 731 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.058 (net8).

| check | pin | side | state | point | constrained / related (ns) | CSM (ps) | SPICE (ps) | error (ps) | error (%) | bar (ps) | pass | CSM runs | CSM s | SPICE runs | SPICE s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | D | fall | 011_1 | (0,0) | 0.0186 / 0.0186 | 117.23 | 117.23 | +0.00 | +0.00 | 5.86 | pass | 13 | 0.079 | 13 | 36.0 |
| setup | D | fall | 011_1 | (1,1) | 0.5164 / 0.5164 | 170.49 | 170.49 | +0.00 | +0.00 | 8.52 | pass | 15 | 0.092 | 15 | 59.7 |
| setup | D | fall | 011_1 | (0,3) | 0.0186 / 2.507 | -169.04 | -169.04 | +0.00 | +0.00 | 8.45 | pass | 16 | 0.100 | 16 | 100.7 |
| setup | D | fall | 011_1 | (3,0) | 2.507 / 0.0186 | 616.81 | 616.81 | +0.00 | +0.00 | 30.84 | pass | 16 | 0.100 | 16 | 100.2 |
| setup | D | fall | 011_1 | (3,3) | 2.507 / 2.507 | 336.72 | 336.72 | +0.00 | +0.00 | 16.84 | pass | 17 | 0.108 | 17 | 151.0 |
| setup | D | rise | 001_0 | (0,0) | 0.0186 / 0.0186 | 121.18 | 121.84 | -0.66 | -0.54 | 6.09 | pass | 13 | 0.079 | 13 | 26.1 |
| setup | D | rise | 001_0 | (1,1) | 0.5164 / 0.5164 | 192.62 | 193.92 | -1.30 | -0.67 | 9.70 | pass | 15 | 0.092 | 15 | 50.2 |
| setup | D | rise | 001_0 | (0,3) | 0.0186 / 2.507 | -38.64 | -37.26 | -1.38 | -3.70 | 2.00 | pass | 16 | 0.100 | 16 | 80.3 |
| setup | D | rise | 001_0 | (3,0) | 2.507 / 0.0186 | 560.92 | 564.37 | -3.45 | -0.61 | 28.22 | pass | 16 | 0.100 | 16 | 81.2 |
| setup | D | rise | 001_0 | (3,3) | 2.507 / 2.507 | 317.25 | 321.79 | -4.54 | -1.41 | 16.09 | pass | 17 | 0.108 | 17 | 135.1 |
| hold | D | fall | 011_0 | (0,0) | 0.0186 / 0.0186 | -21.73 | -21.07 | -0.66 | -3.13 | 2.00 | pass | 13 | 0.079 | 13 | 22.5 |
| hold | D | fall | 011_0 | (1,1) | 0.5164 / 0.5164 | -80.04 | -80.69 | +0.65 | +0.81 | 4.03 | pass | 15 | 0.092 | 15 | 45.8 |
| hold | D | fall | 011_0 | (0,3) | 0.0186 / 2.507 | 216.64 | 216.64 | +0.00 | +0.00 | 10.83 | pass | 16 | 0.100 | 16 | 82.0 |
| hold | D | fall | 011_0 | (3,0) | 2.507 / 0.0186 | -318.06 | -315.99 | -2.07 | -0.66 | 15.80 | pass | 16 | 0.100 | 16 | 82.0 |
| hold | D | fall | 011_0 | (3,3) | 2.507 / 2.507 | -227.07 | -229.67 | +2.60 | +1.13 | 11.48 | pass | 17 | 0.108 | 17 | 144.0 |
| hold | D | rise | 001_1 | (0,0) | 0.0186 / 0.0186 | -48.08 | -48.08 | +0.00 | +0.00 | 2.40 | pass | 13 | 0.079 | 13 | 36.9 |
| hold | D | rise | 001_1 | (1,1) | 0.5164 / 0.5164 | -134.70 | -135.35 | +0.65 | +0.48 | 6.77 | pass | 15 | 0.092 | 15 | 61.4 |
| hold | D | rise | 001_1 | (0,3) | 0.0186 / 2.507 | 62.78 | 62.78 | +0.00 | +0.00 | 3.14 | pass | 16 | 0.100 | 16 | 100.0 |
| hold | D | rise | 001_1 | (3,0) | 2.507 / 0.0186 | -293.23 | -301.50 | +8.28 | +2.75 | 15.08 | pass | 16 | 0.100 | 16 | 98.1 |
| hold | D | rise | 001_1 | (3,3) | 2.507 / 2.507 | -264.05 | -268.59 | +4.54 | +1.69 | 13.43 | pass | 17 | 0.108 | 17 | 152.8 |
| recovery | RESET_B | rise | 010_0 | (0,0) | 0.0186 / 0.0186 | 130.40 | 131.06 | -0.66 | -0.50 | 6.55 | pass | 13 | 0.088 | 13 | 21.4 |
| recovery | RESET_B | rise | 010_0 | (1,1) | 0.5164 / 0.5164 | 199.78 | 199.78 | +0.00 | +0.00 | 9.99 | pass | 15 | 0.104 | 15 | 41.2 |
| recovery | RESET_B | rise | 010_0 | (0,3) | 0.0186 / 2.507 | -28.98 | -27.60 | -1.38 | -5.00 | 2.00 | pass | 16 | 0.112 | 16 | 75.0 |
| recovery | RESET_B | rise | 010_0 | (3,0) | 2.507 / 0.0186 | 602.32 | 602.32 | +0.00 | +0.00 | 30.12 | pass | 16 | 0.112 | 16 | 78.1 |
| recovery | RESET_B | rise | 010_0 | (3,3) | 2.507 / 2.507 | 391.86 | 393.81 | -1.95 | -0.49 | 19.69 | pass | 17 | 0.118 | 17 | 136.7 |
| removal | RESET_B | rise | 010_0 | (0,0) | 0.0186 / 0.0186 | -98.79 | -98.79 | +0.00 | +0.00 | 4.94 | pass | 13 | 0.088 | 13 | 21.8 |
| removal | RESET_B | rise | 010_0 | (1,1) | 0.5164 / 0.5164 | -179.60 | -179.60 | +0.00 | +0.00 | 8.98 | pass | 15 | 0.104 | 15 | 43.1 |
| removal | RESET_B | rise | 010_0 | (0,3) | 0.0186 / 2.507 | 34.50 | 33.81 | +0.69 | +2.04 | 2.00 | pass | 16 | 0.112 | 16 | 84.2 |
| removal | RESET_B | rise | 010_0 | (3,0) | 2.507 / 0.0186 | -533.32 | -533.32 | +0.00 | +0.00 | 26.67 | pass | 16 | 0.112 | 16 | 84.7 |
| removal | RESET_B | rise | 010_0 | (3,3) | 2.507 / 2.507 | -376.29 | -378.24 | +1.95 | +0.51 | 18.91 | pass | 17 | 0.118 | 17 | 123.9 |

30 points; CSM bisections in one batch: 3.0 s wall (0.100 s per point).

## sg13g2_sdfrbp_2

- Model `sg13g2_sdfrbp_2_typ_D-CLK_RESET_B1SCD0SCE0.npz` (setup:D:rise:CLK, hold:D:fall:CLK): 21 integrated nodes (Db, net65, Dbb, net12, net2, net5, clkneg, net11, Dbbb, net10, net6, clkpos, net9, net4, net1, net64, net62, net3, net7, Q, Q_N), held {'net63': 0.02449215658991213, 'SCEb': 1.2000141949287142, 'net8': 0.00046881833505481215}, 35 group tables; built from 146 ngspice runs (35 table decks, 21 capacitance ramps, 90 training runs) taking 578 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.371 (net9).
- Model `sg13g2_sdfrbp_2_typ_D-CLK_RESET_B1SCD1SCE0.npz` (setup:D:fall:CLK, hold:D:rise:CLK): 22 integrated nodes (Db, net63, net65, Dbb, net12, net2, net5, clkneg, Dbbb, net10, net6, clkpos, net9, net4, net8, net1, net64, net62, net3, net7, Q, Q_N), held {'SCEb': 1.1999972039422084, 'net11': -0.0001302016917220916}, 35 group tables; built from 147 ngspice runs (35 table decks, 22 capacitance ramps, 90 training runs) taking 643 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.972 (net62).
- Model `sg13g2_sdfrbp_2_typ_RESET_B-CLK_D1SCD0SCE0.npz` (recovery:RESET_B:rise:CLK, removal:RESET_B:rise:CLK): 17 integrated nodes (net12, net2, net5, clkneg, net11, Dbbb, net10, net6, clkpos, net9, net4, net8, net1, net3, net7, Q, Q_N), held {'Db': 9.257180601967815e-08, 'net63': 1.1356015491849742e-07, 'net65': -1.7447423532296248e-09, 'SCEb': 1.1999999651940065, 'Dbb': 1.1997625815626538, 'net64': 1.199999909913269, 'net62': 0.18923572435452315}, 28 group tables; built from 135 ngspice runs (28 table decks, 17 capacitance ramps, 90 training runs) taking 622 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.061 (net11).
- Model `sg13g2_sdfrbp_2_typ_SCD-CLK_D0RESET_B1SCE1.npz` (setup:SCD:rise:CLK, hold:SCD:fall:CLK): 21 integrated nodes (Db, net63, Dbb, net12, net2, net5, clkneg, net11, Dbbb, net10, net6, clkpos, net9, net4, net1, net64, net62, net3, net7, Q, Q_N), held {'net65': 0.024490852885113754, 'SCEb': -7.21838734844487e-07, 'net8': 0.0004684495643845763}, 35 group tables; built from 146 ngspice runs (35 table decks, 21 capacitance ramps, 90 training runs) taking 653 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.371 (net9).
- Model `sg13g2_sdfrbp_2_typ_SCD-CLK_D1RESET_B1SCE1.npz` (setup:SCD:fall:CLK, hold:SCD:rise:CLK): 22 integrated nodes (Db, net63, net65, Dbb, net12, net2, net5, clkneg, Dbbb, net10, net6, clkpos, net9, net4, net8, net1, net64, net62, net3, net7, Q, Q_N), held {'SCEb': -5.088533215318637e-07, 'net11': -0.0001302256283563115}, 35 group tables; built from 147 ngspice runs (35 table decks, 22 capacitance ramps, 90 training runs) taking 748 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.437 (net64).
- Model `sg13g2_sdfrbp_2_typ_SCE-CLK_D0RESET_B1SCD1.npz` (setup:SCE:rise:CLK, hold:SCE:fall:CLK): 23 integrated nodes (Db, net63, net65, SCEb, Dbb, net12, net2, net5, clkneg, net11, Dbbb, net10, net6, clkpos, net9, net4, net1, net64, net62, net3, net7, Q, Q_N), held {'net8': 0.00045151076515819827}, 37 group tables; built from 150 ngspice runs (37 table decks, 23 capacitance ramps, 90 training runs) taking 674 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.378 (net9).
- Model `sg13g2_sdfrbp_2_typ_SCE-CLK_D1RESET_B1SCD0.npz` (setup:SCE:fall:CLK, hold:SCE:rise:CLK): 23 integrated nodes (Db, net63, net65, SCEb, Dbb, net12, net2, net5, clkneg, net11, Dbbb, net10, net6, clkpos, net9, net4, net1, net64, net62, net3, net7, Q, Q_N), held {'net8': 0.00046413452268382455}, 37 group tables; built from 150 ngspice runs (37 table decks, 23 capacitance ramps, 90 training runs) taking 682 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.389 (net9).
- Worst state chosen by the transistor bisection at the index's second point: setup D rise: 00100_0 (17 runs); setup D fall: 01110_1 (29 runs); hold D rise: 00110_1 (29 runs); hold D fall: 01100_0 (17 runs); recovery RESET_B rise: 01000_0 (21 runs); removal RESET_B rise: 01000_0 (21 runs); setup SCD rise: 00101_0 (17 runs); setup SCD fall: 01111_1 (29 runs); hold SCD rise: 01101_1 (29 runs); hold SCD fall: 00111_0 (17 runs); setup SCE rise: 00110_0 (17 runs); setup SCE fall: 01101_0 (29 runs); hold SCE rise: 01100_0 (29 runs); hold SCE fall: 00111_0 (17 runs)

| check | pin | side | state | point | constrained / related (ns) | CSM (ps) | SPICE (ps) | error (ps) | error (%) | bar (ps) | pass | CSM runs | CSM s | SPICE runs | SPICE s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | D | fall | 01110_1 | (0,0) | 0.0186 / 0.0186 | 225.90 | 226.56 | -0.66 | -0.29 | 11.33 | pass | 13 | 0.126 | 13 | 22.3 |
| setup | D | fall | 01110_1 | (1,1) | 0.5164 / 0.5164 | 236.22 | 237.52 | -1.30 | -0.55 | 11.88 | pass | 15 | 0.147 | 15 | 40.8 |
| setup | D | fall | 01110_1 | (0,3) | 0.0186 / 2.507 | -60.02 | -60.02 | +0.00 | +0.00 | 3.00 | pass | 16 | 0.159 | 16 | 67.3 |
| setup | D | fall | 01110_1 | (3,0) | 2.507 / 0.0186 | 568.51 | 570.58 | -2.07 | -0.36 | 28.53 | pass | 16 | 0.159 | 16 | 67.5 |
| setup | D | fall | 01110_1 | (3,3) | 2.507 / 2.507 | 282.22 | 283.52 | -1.30 | -0.46 | 14.18 | pass | 17 | 0.169 | 17 | 110.7 |
| setup | D | rise | 00100_0 | (0,0) | 0.0186 / 0.0186 | 193.63 | 195.60 | -1.98 | -1.01 | 9.78 | pass | 13 | 0.121 | 13 | 16.6 |
| setup | D | rise | 00100_0 | (1,1) | 0.5164 / 0.5164 | 255.74 | 258.34 | -2.60 | -1.01 | 12.92 | pass | 15 | 0.139 | 15 | 30.9 |
| setup | D | rise | 00100_0 | (0,3) | 0.0186 / 2.507 | 41.40 | 43.47 | -2.07 | -4.76 | 2.17 | pass | 16 | 0.148 | 16 | 59.3 |
| setup | D | rise | 00100_0 | (3,0) | 2.507 / 0.0186 | 504.35 | 508.49 | -4.14 | -0.81 | 25.42 | pass | 16 | 0.148 | 16 | 61.7 |
| setup | D | rise | 00100_0 | (3,3) | 2.507 / 2.507 | 350.99 | 355.53 | -4.54 | -1.28 | 17.78 | pass | 17 | 0.158 | 17 | 106.0 |
| hold | D | fall | 01100_0 | (0,0) | 0.0186 / 0.0186 | -127.77 | -125.79 | -1.98 | -1.57 | 6.29 | pass | 13 | 0.121 | 13 | 16.3 |
| hold | D | fall | 01100_0 | (1,1) | 0.5164 / 0.5164 | -162.03 | -160.08 | -1.95 | -1.22 | 8.00 | pass | 15 | 0.139 | 15 | 30.4 |
| hold | D | fall | 01100_0 | (0,3) | 0.0186 / 2.507 | 107.63 | 109.70 | -2.07 | -1.89 | 5.49 | pass | 16 | 0.148 | 16 | 59.6 |
| hold | D | fall | 01100_0 | (3,0) | 2.507 / 0.0186 | -467.78 | -466.40 | -1.38 | -0.30 | 23.32 | pass | 16 | 0.148 | 16 | 61.6 |
| hold | D | fall | 01100_0 | (3,3) | 2.507 / 2.507 | -231.61 | -230.32 | -1.30 | -0.56 | 11.52 | pass | 17 | 0.158 | 17 | 103.4 |
| hold | D | rise | 00110_1 | (0,0) | 0.0186 / 0.0186 | -117.23 | -117.23 | +0.00 | +0.00 | 5.86 | pass | 13 | 0.126 | 13 | 24.7 |
| hold | D | rise | 00110_1 | (1,1) | 0.5164 / 0.5164 | -197.17 | -198.48 | +1.30 | +0.66 | 9.92 | pass | 15 | 0.147 | 15 | 42.1 |
| hold | D | rise | 00110_1 | (0,3) | 0.0186 / 2.507 | -7.59 | -8.28 | +0.69 | +8.33 | 2.00 | pass | 16 | 0.159 | 16 | 67.1 |
| hold | D | rise | 00110_1 | (3,0) | 2.507 / 0.0186 | -405.00 | -407.76 | +2.76 | +0.68 | 20.39 | pass | 16 | 0.159 | 16 | 69.8 |
| hold | D | rise | 00110_1 | (3,3) | 2.507 / 2.507 | -294.55 | -299.09 | +4.54 | +1.52 | 14.95 | pass | 17 | 0.169 | 17 | 112.0 |
| recovery | RESET_B | rise | 01000_0 | (0,0) | 0.0186 / 0.0186 | 126.45 | 127.11 | -0.66 | -0.52 | 6.36 | pass | 13 | 0.086 | 13 | 14.2 |
| recovery | RESET_B | rise | 01000_0 | (1,1) | 0.5164 / 0.5164 | 198.48 | 199.13 | -0.65 | -0.33 | 9.96 | pass | 15 | 0.100 | 15 | 25.9 |
| recovery | RESET_B | rise | 01000_0 | (0,3) | 0.0186 / 2.507 | -25.53 | -24.15 | -1.38 | -5.71 | 2.00 | pass | 16 | 0.106 | 16 | 56.2 |
| recovery | RESET_B | rise | 01000_0 | (3,0) | 2.507 / 0.0186 | 600.94 | 603.01 | -2.07 | -0.34 | 30.15 | pass | 16 | 0.106 | 16 | 56.1 |
| recovery | RESET_B | rise | 01000_0 | (3,3) | 2.507 / 2.507 | 390.57 | 393.16 | -2.60 | -0.66 | 19.66 | pass | 17 | 0.113 | 17 | 100.1 |
| removal | RESET_B | rise | 01000_0 | (0,0) | 0.0186 / 0.0186 | -104.06 | -104.06 | +0.00 | +0.00 | 5.20 | pass | 13 | 0.086 | 13 | 14.0 |
| removal | RESET_B | rise | 01000_0 | (1,1) | 0.5164 / 0.5164 | -183.51 | -184.16 | +0.65 | +0.35 | 9.21 | pass | 15 | 0.100 | 15 | 27.0 |
| removal | RESET_B | rise | 01000_0 | (0,3) | 0.0186 / 2.507 | 29.67 | 28.29 | +1.38 | +4.88 | 2.00 | pass | 16 | 0.106 | 16 | 56.0 |
| removal | RESET_B | rise | 01000_0 | (3,0) | 2.507 / 0.0186 | -541.60 | -542.98 | +1.38 | +0.25 | 27.15 | pass | 16 | 0.106 | 16 | 56.2 |
| removal | RESET_B | rise | 01000_0 | (3,3) | 2.507 / 2.507 | -381.48 | -384.73 | +3.24 | +0.84 | 19.24 | pass | 17 | 0.113 | 17 | 96.2 |
| setup | SCD | fall | 01111_1 | (0,0) | 0.0186 / 0.0186 | 225.90 | 226.56 | -0.66 | -0.29 | 11.33 | pass | 13 | 0.128 | 13 | 20.9 |
| setup | SCD | fall | 01111_1 | (1,1) | 0.5164 / 0.5164 | 236.22 | 237.52 | -1.30 | -0.55 | 11.88 | pass | 15 | 0.148 | 15 | 38.4 |
| setup | SCD | fall | 01111_1 | (0,3) | 0.0186 / 2.507 | -60.02 | -60.02 | +0.00 | +0.00 | 3.00 | pass | 16 | 0.158 | 16 | 64.7 |
| setup | SCD | fall | 01111_1 | (3,0) | 2.507 / 0.0186 | 568.51 | 570.58 | -2.07 | -0.36 | 28.53 | pass | 16 | 0.158 | 16 | 65.3 |
| setup | SCD | fall | 01111_1 | (3,3) | 2.507 / 2.507 | 282.22 | 283.52 | -1.30 | -0.46 | 14.18 | pass | 17 | 0.166 | 17 | 109.3 |
| setup | SCD | rise | 00101_0 | (0,0) | 0.0186 / 0.0186 | 193.63 | 195.60 | -1.98 | -1.01 | 9.78 | pass | 13 | 0.119 | 13 | 16.1 |
| setup | SCD | rise | 00101_0 | (1,1) | 0.5164 / 0.5164 | 255.74 | 258.34 | -2.60 | -1.01 | 12.92 | pass | 15 | 0.139 | 15 | 28.8 |
| setup | SCD | rise | 00101_0 | (0,3) | 0.0186 / 2.507 | 41.40 | 43.47 | -2.07 | -4.76 | 2.17 | pass | 16 | 0.148 | 16 | 58.0 |
| setup | SCD | rise | 00101_0 | (3,0) | 2.507 / 0.0186 | 504.35 | 508.49 | -4.14 | -0.81 | 25.42 | pass | 16 | 0.148 | 16 | 60.1 |
| setup | SCD | rise | 00101_0 | (3,3) | 2.507 / 2.507 | 350.99 | 354.88 | -3.89 | -1.10 | 17.74 | pass | 17 | 0.155 | 17 | 102.4 |
| hold | SCD | fall | 00111_0 | (0,0) | 0.0186 / 0.0186 | -127.77 | -125.79 | -1.98 | -1.57 | 6.29 | pass | 13 | 0.119 | 13 | 16.7 |
| hold | SCD | fall | 00111_0 | (1,1) | 0.5164 / 0.5164 | -162.03 | -160.08 | -1.95 | -1.22 | 8.00 | pass | 15 | 0.139 | 15 | 29.0 |
| hold | SCD | fall | 00111_0 | (0,3) | 0.0186 / 2.507 | 107.63 | 109.70 | -2.07 | -1.89 | 5.49 | pass | 16 | 0.148 | 16 | 58.4 |
| hold | SCD | fall | 00111_0 | (3,0) | 2.507 / 0.0186 | -468.47 | -466.40 | -2.07 | -0.44 | 23.32 | pass | 16 | 0.148 | 16 | 60.0 |
| hold | SCD | fall | 00111_0 | (3,3) | 2.507 / 2.507 | -231.61 | -230.32 | -1.30 | -0.56 | 11.52 | pass | 17 | 0.155 | 17 | 101.1 |
| hold | SCD | rise | 01101_1 | (0,0) | 0.0186 / 0.0186 | -117.23 | -117.23 | +0.00 | +0.00 | 5.86 | pass | 13 | 0.128 | 13 | 23.2 |
| hold | SCD | rise | 01101_1 | (1,1) | 0.5164 / 0.5164 | -197.83 | -198.48 | +0.65 | +0.33 | 9.92 | pass | 15 | 0.148 | 15 | 40.5 |
| hold | SCD | rise | 01101_1 | (0,3) | 0.0186 / 2.507 | -7.59 | -8.28 | +0.69 | +8.33 | 2.00 | pass | 16 | 0.158 | 16 | 66.2 |
| hold | SCD | rise | 01101_1 | (3,0) | 2.507 / 0.0186 | -405.00 | -407.76 | +2.76 | +0.68 | 20.39 | pass | 16 | 0.158 | 16 | 67.9 |
| hold | SCD | rise | 01101_1 | (3,3) | 2.507 / 2.507 | -295.19 | -299.09 | +3.89 | +1.30 | 14.95 | pass | 17 | 0.166 | 17 | 110.7 |
| setup | SCE | fall | 01101_0 | (0,0) | 0.0186 / 0.0186 | 230.51 | 231.82 | -1.32 | -0.57 | 11.59 | pass | 13 | 0.133 | 13 | 16.2 |
| setup | SCE | fall | 01101_0 | (1,1) | 0.5164 / 0.5164 | 269.41 | 272.01 | -2.60 | -0.96 | 13.60 | pass | 15 | 0.154 | 15 | 32.7 |
| setup | SCE | fall | 01101_0 | (0,3) | 0.0186 / 2.507 | 77.96 | 79.34 | -1.38 | -1.74 | 3.97 | pass | 16 | 0.165 | 16 | 57.9 |
| setup | SCE | fall | 01101_0 | (3,0) | 2.507 / 0.0186 | 469.85 | 472.61 | -2.76 | -0.58 | 23.63 | pass | 16 | 0.165 | 16 | 60.5 |
| setup | SCE | fall | 01101_0 | (3,3) | 2.507 / 2.507 | 317.25 | 319.85 | -2.60 | -0.81 | 15.99 | pass | 17 | 0.176 | 17 | 102.3 |
| setup | SCE | rise | 00110_0 | (0,0) | 0.0186 / 0.0186 | 197.58 | 199.55 | -1.98 | -0.99 | 9.98 | pass | 13 | 0.139 | 13 | 16.2 |
| setup | SCE | rise | 00110_0 | (1,1) | 0.5164 / 0.5164 | 256.39 | 259.00 | -2.60 | -1.01 | 12.95 | pass | 15 | 0.161 | 15 | 28.2 |
| setup | SCE | rise | 00110_0 | (0,3) | 0.0186 / 2.507 | 45.54 | 47.61 | -2.07 | -4.35 | 2.38 | pass | 16 | 0.171 | 16 | 57.3 |
| setup | SCE | rise | 00110_0 | (3,0) | 2.507 / 0.0186 | 514.70 | 518.15 | -3.45 | -0.67 | 25.91 | pass | 16 | 0.171 | 16 | 60.3 |
| setup | SCE | rise | 00110_0 | (3,3) | 2.507 / 2.507 | 361.37 | 365.26 | -3.89 | -1.07 | 18.26 | pass | 17 | 0.180 | 17 | 104.4 |
| hold | SCE | fall | 00111_0 | (0,0) | 0.0186 / 0.0186 | -138.30 | -136.33 | -1.98 | -1.45 | 6.82 | pass | 13 | 0.139 | 13 | 17.2 |
| hold | SCE | fall | 00111_0 | (1,1) | 0.5164 / 0.5164 | -162.03 | -160.08 | -1.95 | -1.22 | 8.00 | pass | 15 | 0.161 | 15 | 28.3 |
| hold | SCE | fall | 00111_0 | (0,3) | 0.0186 / 2.507 | 97.97 | 99.35 | -1.38 | -1.39 | 4.97 | pass | 16 | 0.171 | 16 | 59.6 |
| hold | SCE | fall | 00111_0 | (3,0) | 2.507 / 0.0186 | -449.15 | -448.46 | -0.69 | -0.15 | 22.42 | pass | 16 | 0.171 | 16 | 62.8 |
| hold | SCE | fall | 00111_0 | (3,3) | 2.507 / 2.507 | -212.80 | -212.80 | +0.00 | +0.00 | 10.64 | pass | 17 | 0.180 | 17 | 104.2 |
| hold | SCE | rise | 01100_0 | (0,0) | 0.0186 / 0.0186 | -163.99 | -162.01 | -1.98 | -1.22 | 8.10 | pass | 13 | 0.133 | 13 | 17.4 |
| hold | SCE | rise | 01100_0 | (1,1) | 0.5164 / 0.5164 | -181.56 | -178.95 | -2.60 | -1.45 | 8.95 | pass | 15 | 0.154 | 15 | 33.4 |
| hold | SCE | rise | 01100_0 | (0,3) | 0.0186 / 2.507 | 71.75 | 73.13 | -1.38 | -1.89 | 3.66 | pass | 16 | 0.165 | 16 | 60.0 |
| hold | SCE | rise | 01100_0 | (3,0) | 2.507 / 0.0186 | -450.53 | -448.46 | -2.07 | -0.46 | 22.42 | pass | 16 | 0.165 | 16 | 61.1 |
| hold | SCE | rise | 01100_0 | (3,3) | 2.507 / 2.507 | -214.75 | -212.80 | -1.95 | -0.91 | 10.64 | pass | 17 | 0.176 | 17 | 99.8 |

70 points; CSM bisections in one batch: 10.2 s wall (0.145 s per point).

## sg13g2_sdfbbp_1

- Model `sg13g2_sdfbbp_1_typ_D-CLK_RESET_B1SCD0SCE0SET_B1.npz` (setup:D:rise:CLK, setup:D:fall:CLK, hold:D:rise:CLK, hold:D:fall:CLK): 22 integrated nodes (pre_q, DbbLatch2, net8, CLKbb, CLKb, Db, net3, DbbTG, net10, DbLatchM, net1, net7, pre_qb, net6, net11, net4, net14, net12, net15, net13, Q, Q_N), held {'resetbb': -9.513806717060939e-07, 'SCEb': 1.1999971364370108, 'net2': 1.1999998810144858, 'net5': 0.02306425859169436}, 36 group tables; built from 238 ngspice runs (36 table decks, 22 capacitance ramps, 180 training runs) taking 1048 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.146 (net4).
- Model `sg13g2_sdfbbp_1_typ_RESET_B-CLK_D1SCD0SCE0SET_B1.npz` (recovery:RESET_B:rise:CLK, removal:RESET_B:rise:CLK): 20 integrated nodes (resetbb, pre_q, DbbLatch2, net8, CLKbb, CLKb, Db, DbbTG, net10, DbLatchM, net1, net7, pre_qb, net6, net14, net12, net15, net13, Q, Q_N), held {'SCEb': 1.1999984189388213, 'net3': 1.1999999002082136, 'net2': 1.1999998485748258, 'net5': 1.5249774430217325e-07, 'net11': -0.00030098342900546245, 'net4': 7.064452154912647e-05}, 32 group tables; built from 142 ngspice runs (32 table decks, 20 capacitance ramps, 90 training runs) taking 465 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.469 (Db).
- Model `sg13g2_sdfbbp_1_typ_SCD-CLK_D0RESET_B1SCE1SET_B1.npz` (setup:SCD:rise:CLK, setup:SCD:fall:CLK): 23 integrated nodes (pre_q, DbbLatch2, net8, CLKbb, CLKb, Db, net3, DbbTG, net10, DbLatchM, net1, net2, net7, pre_qb, net6, net5, net11, net14, net12, net15, net13, Q, Q_N), held {'resetbb': -1.175873793551648e-05, 'SCEb': 7.0270335918928695e-06, 'net4': 0.023066202677226377}, 38 group tables; built from 151 ngspice runs (38 table decks, 23 capacitance ramps, 90 training runs) taking 436 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.066 (net8).
- Model `sg13g2_sdfbbp_1_typ_SCD-CLK_D1RESET_B1SCE1SET_B1.npz` (hold:SCD:rise:CLK, hold:SCD:fall:CLK): 23 integrated nodes (pre_q, DbbLatch2, net8, CLKbb, CLKb, Db, DbbTG, net10, DbLatchM, net1, net2, net7, pre_qb, net6, net5, net11, net4, net14, net12, net15, net13, Q, Q_N), held {'resetbb': 1.4086003012791951e-05, 'SCEb': 2.1697112525867705e-06, 'net3': 1.1784059481474525}, 38 group tables; built from 151 ngspice runs (38 table decks, 23 capacitance ramps, 90 training runs) taking 406 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.079 (net8).
- Model `sg13g2_sdfbbp_1_typ_SCE-CLK_D0RESET_B1SCD1SET_B1.npz` (setup:SCE:rise:CLK, hold:SCE:fall:CLK): 24 integrated nodes (pre_q, DbbLatch2, net8, CLKbb, CLKb, SCEb, Db, net3, DbbTG, net10, DbLatchM, net1, net2, net7, pre_qb, net6, net5, net4, net14, net12, net15, net13, Q, Q_N), held {'resetbb': 0.00010210050938167156, 'net11': -0.00010764874835480094}, 38 group tables; built from 152 ngspice runs (38 table decks, 24 capacitance ramps, 90 training runs) taking 417 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.105 (net5).
- Model `sg13g2_sdfbbp_1_typ_SCE-CLK_D1RESET_B1SCD0SET_B1.npz` (setup:SCE:fall:CLK, hold:SCE:rise:CLK): 24 integrated nodes (pre_q, DbbLatch2, net8, CLKbb, CLKb, SCEb, Db, net3, DbbTG, net10, DbLatchM, net1, net2, net7, pre_qb, net6, net5, net4, net14, net12, net15, net13, Q, Q_N), held {'resetbb': 0.00011682012618889314, 'net11': -0.00011646046837694811}, 38 group tables; built from 152 ngspice runs (38 table decks, 24 capacitance ramps, 90 training runs) taking 444 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.056 (net5).
- Model `sg13g2_sdfbbp_1_typ_SET_B-CLK_D0RESET_B1SCD0SCE0.npz` (recovery:SET_B:rise:CLK, removal:SET_B:rise:CLK): 20 integrated nodes (pre_q, DbbLatch2, CLKbb, CLKb, Db, net3, DbbTG, net10, DbLatchM, net1, net7, pre_qb, net6, net11, net14, net12, net15, net13, Q, Q_N), held {'resetbb': -0.00023166887970919314, 'net8': 1.2003448913425987, 'SCEb': 1.1999987530891603, 'net2': 1.1999999699839423, 'net5': 0.04612378947324787, 'net4': 5.701084984924656e-09}, 33 group tables; built from 143 ngspice runs (33 table decks, 20 capacitance ramps, 90 training runs) taking 482 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.074 (net7).
- Worst state chosen by the transistor bisection at the index's second point: setup D rise: 001001_0 (17 runs); setup D fall: 011001_1 (17 runs); hold D rise: 001001_1 (17 runs); hold D fall: 011001_0 (17 runs); recovery RESET_B rise: 010001_0 (21 runs); removal RESET_B rise: 010001_0 (21 runs); setup SCD rise: 001011_0 (17 runs); setup SCD fall: 001111_1 (17 runs); hold SCD rise: 011011_1 (29 runs); hold SCD fall: 011111_0 (29 runs); setup SCE rise: 001101_0 (17 runs); setup SCE fall: 011011_0 (29 runs); hold SCE rise: 011001_0 (29 runs); hold SCE fall: 001111_0 (17 runs); recovery SET_B rise: 001000_1 (21 runs); removal SET_B rise: 001000_1 (21 runs)

| check | pin | side | state | point | constrained / related (ns) | CSM (ps) | SPICE (ps) | error (ps) | error (%) | bar (ps) | pass | CSM runs | CSM s | SPICE runs | SPICE s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | D | fall | 011001_1 | (0,0) | 0.0186 / 0.0186 | 168.60 | 168.60 | +0.00 | +0.00 | 8.43 | pass | 13 | 0.129 | 13 | 13.1 |
| setup | D | fall | 011001_1 | (1,1) | 0.5164 / 0.5164 | 188.72 | 188.72 | +0.00 | +0.00 | 9.44 | pass | 15 | 0.146 | 15 | 30.1 |
| setup | D | fall | 011001_1 | (0,3) | 0.0186 / 2.507 | -132.47 | -133.16 | +0.69 | +0.52 | 6.66 | pass | 16 | 0.159 | 16 | 46.4 |
| setup | D | fall | 011001_1 | (3,0) | 2.507 / 0.0186 | 575.41 | 577.48 | -2.07 | -0.36 | 28.87 | pass | 16 | 0.159 | 16 | 47.1 |
| setup | D | rise | 001001_0 | (0,0) | 0.0186 / 0.0186 | 127.11 | 127.77 | -0.66 | -0.52 | 6.39 | pass | 13 | 0.129 | 13 | 13.0 |
| setup | D | rise | 001001_0 | (1,1) | 0.5164 / 0.5164 | 202.38 | 203.68 | -1.30 | -0.64 | 10.18 | pass | 15 | 0.146 | 15 | 30.5 |
| setup | D | rise | 001001_0 | (0,3) | 0.0186 / 2.507 | -22.77 | -21.39 | -1.38 | -6.45 | 2.00 | pass | 16 | 0.159 | 16 | 45.6 |
| setup | D | rise | 001001_0 | (3,0) | 2.507 / 0.0186 | 561.61 | 564.37 | -2.76 | -0.49 | 28.22 | pass | 16 | 0.159 | 16 | 47.9 |
| hold | D | fall | 011001_0 | (0,0) | 0.0186 / 0.0186 | -100.76 | -100.11 | -0.66 | -0.66 | 5.01 | pass | 13 | 0.129 | 13 | 12.4 |
| hold | D | fall | 011001_0 | (1,1) | 0.5164 / 0.5164 | -136.01 | -136.66 | +0.65 | +0.48 | 6.83 | pass | 15 | 0.146 | 15 | 30.1 |
| hold | D | fall | 011001_0 | (0,3) | 0.0186 / 2.507 | 171.11 | 171.80 | -0.69 | -0.40 | 8.59 | pass | 16 | 0.159 | 16 | 46.1 |
| hold | D | fall | 011001_0 | (3,0) | 2.507 / 0.0186 | -482.27 | -483.65 | +1.38 | +0.29 | 24.18 | pass | 16 | 0.159 | 16 | 46.5 |
| hold | D | rise | 001001_1 | (0,0) | 0.0186 / 0.0186 | -89.57 | -89.57 | +0.00 | +0.00 | 4.48 | pass | 13 | 0.129 | 13 | 12.1 |
| hold | D | rise | 001001_1 | (1,1) | 0.5164 / 0.5164 | -182.86 | -183.51 | +0.65 | +0.35 | 9.18 | pass | 15 | 0.146 | 15 | 30.2 |
| hold | D | rise | 001001_1 | (0,3) | 0.0186 / 2.507 | 37.26 | 36.57 | +0.69 | +1.89 | 2.00 | pass | 16 | 0.159 | 16 | 43.6 |
| hold | D | rise | 001001_1 | (3,0) | 2.507 / 0.0186 | -487.79 | -489.86 | +2.07 | +0.42 | 24.49 | pass | 16 | 0.159 | 16 | 45.1 |
| recovery | RESET_B | rise | 010001_0 | (0,0) | 0.0186 / 0.0186 | 70.47 | 72.45 | -1.98 | -2.73 | 3.62 | pass | 13 | 0.107 | 13 | 9.7 |
| recovery | RESET_B | rise | 010001_0 | (1,1) | 0.5164 / 0.5164 | 100.21 | 101.52 | -1.30 | -1.28 | 5.08 | pass | 15 | 0.120 | 15 | 25.1 |
| recovery | RESET_B | rise | 010001_0 | (0,3) | 0.0186 / 2.507 | -193.18 | -192.49 | -0.69 | -0.36 | 9.62 | pass | 16 | 0.131 | 16 | 41.6 |
| recovery | RESET_B | rise | 010001_0 | (3,0) | 2.507 / 0.0186 | 452.60 | 451.91 | +0.69 | +0.15 | 22.60 | pass | 16 | 0.131 | 16 | 41.4 |
| removal | RESET_B | rise | 010001_0 | (0,0) | 0.0186 / 0.0186 | -41.49 | -41.49 | +0.00 | +0.00 | 2.07 | pass | 13 | 0.107 | 13 | 9.5 |
| removal | RESET_B | rise | 010001_0 | (1,1) | 0.5164 / 0.5164 | -77.44 | -77.44 | +0.00 | +0.00 | 3.87 | pass | 15 | 0.120 | 15 | 23.4 |
| removal | RESET_B | rise | 010001_0 | (0,3) | 0.0186 / 2.507 | 211.81 | 211.12 | +0.69 | +0.33 | 10.56 | pass | 16 | 0.131 | 16 | 40.5 |
| removal | RESET_B | rise | 010001_0 | (3,0) | 2.507 / 0.0186 | -397.41 | -398.10 | +0.69 | +0.17 | 19.90 | pass | 16 | 0.131 | 16 | 40.7 |
| setup | SCD | fall | 001111_1 | (0,0) | 0.0186 / 0.0186 | 204.16 | 204.82 | -0.66 | -0.32 | 10.24 | pass | 13 | 0.140 | 13 | 10.8 |
| setup | SCD | fall | 001111_1 | (1,1) | 0.5164 / 0.5164 | 216.05 | 215.40 | +0.65 | +0.30 | 10.77 | pass | 15 | 0.164 | 15 | 26.0 |
| setup | SCD | fall | 001111_1 | (0,3) | 0.0186 / 2.507 | -95.90 | -95.21 | -0.69 | -0.72 | 4.76 | pass | 16 | 0.179 | 16 | 40.1 |
| setup | SCD | fall | 001111_1 | (3,0) | 2.507 / 0.0186 | 616.81 | 617.50 | -0.69 | -0.11 | 30.87 | pass | 16 | 0.179 | 16 | 40.4 |
| setup | SCD | rise | 001011_0 | (0,0) | 0.0186 / 0.0186 | 154.77 | 155.43 | -0.66 | -0.42 | 7.77 | pass | 13 | 0.140 | 13 | 10.6 |
| setup | SCD | rise | 001011_0 | (1,1) | 0.5164 / 0.5164 | 238.82 | 239.47 | -0.65 | -0.27 | 11.97 | pass | 15 | 0.164 | 15 | 26.6 |
| setup | SCD | rise | 001011_0 | (0,3) | 0.0186 / 2.507 | 4.83 | 6.21 | -1.38 | -22.22 | 2.00 | pass | 16 | 0.179 | 16 | 39.7 |
| setup | SCD | rise | 001011_0 | (3,0) | 2.507 / 0.0186 | 640.27 | 644.41 | -4.14 | -0.64 | 32.22 | pass | 16 | 0.179 | 16 | 39.7 |
| hold | SCD | fall | 011111_0 | (0,0) | 0.0186 / 0.0186 | -132.38 | -133.04 | +0.66 | +0.50 | 6.65 | pass | 13 | 0.141 | 13 | 10.7 |
| hold | SCD | fall | 011111_0 | (1,1) | 0.5164 / 0.5164 | -162.69 | -162.03 | -0.65 | -0.40 | 8.10 | pass | 15 | 0.159 | 15 | 22.9 |
| hold | SCD | fall | 011111_0 | (0,3) | 0.0186 / 2.507 | 137.99 | 137.30 | +0.69 | +0.50 | 6.86 | pass | 16 | 0.173 | 16 | 40.9 |
| hold | SCD | fall | 011111_0 | (3,0) | 2.507 / 0.0186 | -527.81 | -527.81 | +0.00 | +0.00 | 26.39 | pass | 16 | 0.173 | 16 | 41.7 |
| hold | SCD | rise | 011011_1 | (0,0) | 0.0186 / 0.0186 | -113.28 | -113.94 | +0.66 | +0.58 | 5.70 | pass | 13 | 0.141 | 13 | 10.2 |
| hold | SCD | rise | 011011_1 | (1,1) | 0.5164 / 0.5164 | -216.05 | -217.35 | +1.30 | +0.60 | 10.87 | pass | 15 | 0.159 | 15 | 22.6 |
| hold | SCD | rise | 011011_1 | (0,3) | 0.0186 / 2.507 | 9.66 | 8.97 | +0.69 | +7.69 | 2.00 | pass | 16 | 0.173 | 16 | 39.7 |
| hold | SCD | rise | 011011_1 | (3,0) | 2.507 / 0.0186 | -556.78 | -560.92 | +4.14 | +0.74 | 28.05 | pass | 16 | 0.173 | 16 | 40.3 |
| setup | SCE | fall | 011011_0 | (0,0) | 0.0186 / 0.0186 | 160.04 | 160.04 | +0.00 | +0.00 | 8.00 | pass | 13 | 0.151 | 13 | 10.1 |
| setup | SCE | fall | 011011_0 | (1,1) | 0.5164 / 0.5164 | 188.72 | 188.72 | +0.00 | +0.00 | 9.44 | pass | 15 | 0.182 | 15 | 23.2 |
| setup | SCE | fall | 011011_0 | (0,3) | 0.0186 / 2.507 | 9.66 | 10.35 | -0.69 | -6.67 | 2.00 | pass | 16 | 0.196 | 16 | 39.0 |
| setup | SCE | fall | 011011_0 | (3,0) | 2.507 / 0.0186 | 389.82 | 391.20 | -1.38 | -0.35 | 19.56 | pass | 16 | 0.196 | 16 | 41.1 |
| setup | SCE | rise | 001101_0 | (0,0) | 0.0186 / 0.0186 | 136.99 | 136.99 | +0.00 | +0.00 | 6.85 | pass | 13 | 0.155 | 13 | 10.5 |
| setup | SCE | rise | 001101_0 | (1,1) | 0.5164 / 0.5164 | 221.90 | 223.20 | -1.30 | -0.58 | 11.16 | pass | 15 | 0.182 | 15 | 26.2 |
| setup | SCE | rise | 001101_0 | (0,3) | 0.0186 / 2.507 | -12.42 | -11.73 | -0.69 | -5.88 | 2.00 | pass | 16 | 0.196 | 16 | 40.2 |
| setup | SCE | rise | 001101_0 | (3,0) | 2.507 / 0.0186 | 609.22 | 613.36 | -4.14 | -0.67 | 30.67 | pass | 16 | 0.196 | 16 | 41.6 |
| hold | SCE | fall | 001111_0 | (0,0) | 0.0186 / 0.0186 | -103.40 | -102.74 | -0.66 | -0.64 | 5.14 | pass | 13 | 0.155 | 13 | 10.8 |
| hold | SCE | fall | 001111_0 | (1,1) | 0.5164 / 0.5164 | -120.39 | -120.39 | +0.00 | +0.00 | 6.02 | pass | 15 | 0.182 | 15 | 25.7 |
| hold | SCE | fall | 001111_0 | (0,3) | 0.0186 / 2.507 | 168.35 | 169.04 | -0.69 | -0.41 | 8.45 | pass | 16 | 0.196 | 16 | 41.3 |
| hold | SCE | fall | 001111_0 | (3,0) | 2.507 / 0.0186 | -441.56 | -440.87 | -0.69 | -0.16 | 22.04 | pass | 16 | 0.196 | 16 | 41.9 |
| hold | SCE | rise | 011001_0 | (0,0) | 0.0186 / 0.0186 | -138.96 | -138.30 | -0.66 | -0.48 | 6.92 | pass | 13 | 0.151 | 13 | 11.2 |
| hold | SCE | rise | 011001_0 | (1,1) | 0.5164 / 0.5164 | -127.55 | -127.55 | +0.00 | +0.00 | 6.38 | pass | 15 | 0.182 | 15 | 22.4 |
| hold | SCE | rise | 011001_0 | (0,3) | 0.0186 / 2.507 | 131.78 | 131.78 | +0.00 | +0.00 | 6.59 | pass | 16 | 0.196 | 16 | 40.4 |
| hold | SCE | rise | 011001_0 | (3,0) | 2.507 / 0.0186 | -405.00 | -404.31 | -0.69 | -0.17 | 20.22 | pass | 16 | 0.196 | 16 | 40.5 |
| recovery | SET_B | rise | 001000_1 | (0,0) | 0.0186 / 0.0186 | 30.95 | 31.61 | -0.66 | -2.08 | 2.00 | pass | 13 | 0.106 | 13 | 8.3 |
| recovery | SET_B | rise | 001000_1 | (1,1) | 0.5164 / 0.5164 | 26.68 | 26.03 | +0.65 | +2.50 | 2.00 | pass | 15 | 0.125 | 15 | 23.6 |
| recovery | SET_B | rise | 001000_1 | (0,3) | 0.0186 / 2.507 | -302.19 | -301.50 | -0.69 | -0.23 | 15.08 | pass | 16 | 0.135 | 16 | 38.6 |
| recovery | SET_B | rise | 001000_1 | (3,0) | 2.507 / 0.0186 | 1072.17 | 1076.31 | -4.14 | -0.38 | 53.82 | pass | 16 | 0.135 | 16 | 38.2 |
| removal | SET_B | rise | 001000_1 | (0,0) | 0.0186 / 0.0186 | 28.32 | 28.32 | +0.00 | +0.00 | 2.00 | pass | 13 | 0.106 | 13 | 8.8 |
| removal | SET_B | rise | 001000_1 | (1,1) | 0.5164 / 0.5164 | 64.42 | 65.07 | -0.65 | -1.00 | 3.25 | pass | 15 | 0.125 | 15 | 23.6 |
| removal | SET_B | rise | 001000_1 | (0,3) | 0.0186 / 2.507 | 328.41 | 328.41 | +0.00 | +0.00 | 16.42 | pass | 16 | 0.135 | 16 | 38.5 |
| removal | SET_B | rise | 001000_1 | (3,0) | 2.507 / 0.0186 | -196.63 | -196.63 | +0.00 | +0.00 | 9.83 | pass | 16 | 0.135 | 16 | 36.6 |

64 points; CSM bisections in one batch: 9.9 s wall (0.155 s per point).

## sg13g2_dllrq_1

- Model `sg13g2_dllrq_1_typ_D-GATE_N_RESET_B1.npz` (setup:D:rise:GATE_N, setup:D:fall:GATE_N, hold:D:rise:GATE_N, hold:D:fall:GATE_N): 11 integrated nodes (qint, gnbb, net89, gnb, net61, net116, qint_b, Db, net59, net92, Q), held none, 16 group tables; built from 207 ngspice runs (16 table decks, 11 capacitance ramps, 180 training runs) taking 624 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.047 (net116).
- Model `sg13g2_dllrq_1_typ_RESET_B-GATE_N_D1.npz` (recovery:RESET_B:rise:GATE_N, removal:RESET_B:rise:GATE_N): 10 integrated nodes (qint, gnbb, net89, gnb, net61, net116, qint_b, net59, net92, Q), held {'Db': -2.785925548717858e-05}, 15 group tables; built from 115 ngspice runs (15 table decks, 10 capacitance ramps, 90 training runs) taking 322 s of ngspice time; floating in training (capacitances scaled to their ramps): net61 (table current 3.7e-06 of its charging current); worst C(V) fit residual 0.034 (net116).

| check | pin | side | state | point | constrained / related (ns) | CSM (ps) | SPICE (ps) | error (ps) | error (%) | bar (ps) | pass | CSM runs | CSM s | SPICE runs | SPICE s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | D | fall | 101_1 | (0,0) | 0.0186 / 0.0186 | 92.86 | 93.52 | -0.66 | -0.70 | 4.68 | pass | 13 | 0.047 | 13 | 11.5 |
| setup | D | fall | 101_1 | (1,1) | 0.5164 / 0.5164 | 187.41 | 188.06 | -0.65 | -0.35 | 9.40 | pass | 15 | 0.054 | 15 | 23.5 |
| setup | D | fall | 101_1 | (0,3) | 0.0186 / 2.507 | 282.19 | 284.95 | -2.76 | -0.97 | 14.25 | pass | 16 | 0.058 | 16 | 39.7 |
| setup | D | fall | 101_1 | (3,0) | 2.507 / 0.0186 | 322.20 | 322.89 | -0.69 | -0.21 | 16.14 | pass | 16 | 0.058 | 16 | 37.0 |
| setup | D | fall | 101_1 | (3,3) | 2.507 / 2.507 | 352.94 | 354.88 | -1.95 | -0.55 | 17.74 | pass | 17 | 0.062 | 17 | 65.0 |
| setup | D | rise | 001_0 | (0,0) | 0.0186 / 0.0186 | 84.30 | 84.96 | -0.66 | -0.78 | 4.25 | pass | 13 | 0.047 | 13 | 11.4 |
| setup | D | rise | 001_0 | (1,1) | 0.5164 / 0.5164 | 81.34 | 81.99 | -0.65 | -0.79 | 4.10 | pass | 15 | 0.054 | 15 | 20.2 |
| setup | D | rise | 001_0 | (0,3) | 0.0186 / 2.507 | -121.43 | -120.74 | -0.69 | -0.57 | 6.04 | pass | 16 | 0.058 | 16 | 37.9 |
| setup | D | rise | 001_0 | (3,0) | 2.507 / 0.0186 | 357.39 | 357.39 | +0.00 | +0.00 | 17.87 | pass | 16 | 0.058 | 16 | 38.0 |
| setup | D | rise | 001_0 | (3,3) | 2.507 / 2.507 | 128.46 | 128.46 | +0.00 | +0.00 | 6.42 | pass | 17 | 0.062 | 17 | 60.3 |
| hold | D | fall | 101_1 | (0,0) | 0.0186 / 0.0186 | -84.96 | -84.96 | +0.00 | +0.00 | 4.25 | pass | 13 | 0.047 | 13 | 9.6 |
| hold | D | fall | 101_1 | (1,1) | 0.5164 / 0.5164 | -167.24 | -167.89 | +0.65 | +0.39 | 8.39 | pass | 15 | 0.054 | 15 | 20.6 |
| hold | D | fall | 101_1 | (0,3) | 0.0186 / 2.507 | -75.20 | -75.89 | +0.69 | +0.91 | 3.79 | pass | 16 | 0.058 | 16 | 35.7 |
| hold | D | fall | 101_1 | (3,0) | 2.507 / 0.0186 | -316.68 | -317.37 | +0.69 | +0.22 | 15.87 | pass | 16 | 0.058 | 16 | 37.3 |
| hold | D | fall | 101_1 | (3,3) | 2.507 / 2.507 | -287.41 | -288.71 | +1.30 | +0.45 | 14.44 | pass | 17 | 0.062 | 17 | 61.3 |
| hold | D | rise | 001_0 | (0,0) | 0.0186 / 0.0186 | -71.79 | -72.45 | +0.66 | +0.91 | 3.62 | pass | 13 | 0.047 | 13 | 10.0 |
| hold | D | rise | 001_0 | (1,1) | 0.5164 / 0.5164 | -75.49 | -75.49 | +0.00 | +0.00 | 3.77 | pass | 15 | 0.054 | 15 | 19.8 |
| hold | D | rise | 001_0 | (0,3) | 0.0186 / 2.507 | 132.47 | 131.78 | +0.69 | +0.52 | 6.59 | pass | 16 | 0.058 | 16 | 35.8 |
| hold | D | rise | 001_0 | (3,0) | 2.507 / 0.0186 | -351.87 | -351.87 | +0.00 | +0.00 | 17.59 | pass | 16 | 0.058 | 16 | 35.9 |
| hold | D | rise | 001_0 | (3,3) | 2.507 / 2.507 | -123.92 | -123.92 | +0.00 | +0.00 | 6.20 | pass | 17 | 0.062 | 17 | 58.8 |
| recovery | RESET_B | rise | 100_0 | (0,0) | 0.0186 / 0.0186 | -19.10 | -19.10 | +0.00 | +0.00 | 2.00 | pass | 13 | 0.041 | 13 | 10.1 |
| recovery | RESET_B | rise | 100_0 | (1,1) | 0.5164 / 0.5164 | -59.87 | -59.87 | +0.00 | +0.00 | 2.99 | pass | 15 | 0.048 | 15 | 19.9 |
| recovery | RESET_B | rise | 100_0 | (0,3) | 0.0186 / 2.507 | -240.10 | -240.10 | +0.00 | +0.00 | 12.00 | pass | 16 | 0.051 | 16 | 36.3 |
| recovery | RESET_B | rise | 100_0 | (3,0) | 2.507 / 0.0186 | 141.44 | 141.44 | +0.00 | +0.00 | 7.07 | pass | 16 | 0.051 | 16 | 36.6 |
| recovery | RESET_B | rise | 100_0 | (3,3) | 2.507 / 2.507 | -79.80 | -79.80 | +0.00 | +0.00 | 3.99 | pass | 17 | 0.055 | 17 | 62.1 |
| removal | RESET_B | rise | 100_0 | (0,0) | 0.0186 / 0.0186 | 38.86 | 38.86 | +0.00 | +0.00 | 2.00 | pass | 13 | 0.041 | 13 | 9.0 |
| removal | RESET_B | rise | 100_0 | (1,1) | 0.5164 / 0.5164 | 76.79 | 76.79 | +0.00 | +0.00 | 3.84 | pass | 15 | 0.048 | 15 | 19.4 |
| removal | RESET_B | rise | 100_0 | (0,3) | 0.0186 / 2.507 | 268.39 | 267.70 | +0.69 | +0.26 | 13.38 | pass | 16 | 0.051 | 16 | 36.5 |
| removal | RESET_B | rise | 100_0 | (3,0) | 2.507 / 0.0186 | -129.02 | -128.33 | -0.69 | -0.54 | 6.42 | pass | 16 | 0.051 | 16 | 35.1 |
| removal | RESET_B | rise | 100_0 | (3,3) | 2.507 / 2.507 | 93.42 | 94.07 | -0.65 | -0.69 | 4.70 | pass | 17 | 0.055 | 17 | 50.9 |

30 points; CSM bisections in one batch: 1.6 s wall (0.054 s per point).

## sg13g2_slgcp_1

- Model `sg13g2_slgcp_1_typ_GATE-CLK_SCE0.npz` (setup:GATE:rise:CLK, setup:GATE:fall:CLK, hold:GATE:rise:CLK, hold:GATE:fall:CLK): 11 integrated nodes (net5, net1, CLKbb, net6, CLKb, int_GATE, net3, net4, net2, net7, GCLK), held none, 18 group tables; built from 209 ngspice runs (18 table decks, 11 capacitance ramps, 180 training runs) taking 599 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.042 (net3).
- Model `sg13g2_slgcp_1_typ_SCE-CLK_GATE0.npz` (setup:SCE:rise:CLK, setup:SCE:fall:CLK, hold:SCE:rise:CLK, hold:SCE:fall:CLK): 11 integrated nodes (net5, net1, CLKbb, net6, CLKb, int_GATE, net3, net4, net2, net7, GCLK), held none, 18 group tables; built from 209 ngspice runs (18 table decks, 11 capacitance ramps, 180 training runs) taking 584 s of ngspice time; floating in training (capacitances scaled to their ramps): none; worst C(V) fit residual 0.038 (net2).

| check | pin | side | state | point | constrained / related (ns) | CSM (ps) | SPICE (ps) | error (ps) | error (%) | bar (ps) | pass | CSM runs | CSM s | SPICE runs | SPICE s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | GATE | fall | 100_1 | (0,0) | 0.0186 / 0.0186 | 92.20 | 91.54 | +0.66 | +0.72 | 4.58 | pass | 13 | 0.033 | 13 | 8.9 |
| setup | GATE | fall | 100_1 | (1,1) | 0.5164 / 0.5164 | 152.92 | 153.58 | -0.65 | -0.42 | 7.68 | pass | 15 | 0.039 | 15 | 18.0 |
| setup | GATE | fall | 100_1 | (0,3) | 0.0186 / 2.507 | -104.18 | -104.87 | +0.69 | +0.66 | 5.24 | pass | 16 | 0.041 | 16 | 32.0 |
| setup | GATE | fall | 100_1 | (3,0) | 2.507 / 0.0186 | 465.71 | 468.47 | -2.76 | -0.59 | 23.42 | pass | 16 | 0.041 | 16 | 32.1 |
| setup | GATE | fall | 100_1 | (3,3) | 2.507 / 2.507 | 270.54 | 272.49 | -1.95 | -0.71 | 13.62 | pass | 17 | 0.044 | 17 | 52.8 |
| setup | GATE | rise | 000_0 | (0,0) | 0.0186 / 0.0186 | 90.23 | 90.23 | +0.00 | +0.00 | 4.51 | pass | 13 | 0.033 | 13 | 8.1 |
| setup | GATE | rise | 000_0 | (1,1) | 0.5164 / 0.5164 | 189.37 | 189.37 | +0.00 | +0.00 | 9.47 | pass | 15 | 0.039 | 15 | 17.8 |
| setup | GATE | rise | 000_0 | (0,3) | 0.0186 / 2.507 | 66.92 | 66.92 | +0.00 | +0.00 | 3.35 | pass | 16 | 0.041 | 16 | 30.9 |
| setup | GATE | rise | 000_0 | (3,0) | 2.507 / 0.0186 | 476.06 | 475.37 | +0.69 | +0.15 | 23.77 | pass | 16 | 0.041 | 16 | 31.5 |
| setup | GATE | rise | 000_0 | (3,3) | 2.507 / 2.507 | 419.76 | 417.81 | +1.95 | +0.47 | 20.89 | pass | 17 | 0.044 | 17 | 53.2 |
| hold | GATE | fall | 100_1 | (0,0) | 0.0186 / 0.0186 | -73.10 | -73.10 | +0.00 | +0.00 | 3.66 | pass | 13 | 0.033 | 13 | 8.5 |
| hold | GATE | fall | 100_1 | (1,1) | 0.5164 / 0.5164 | -135.35 | -136.01 | +0.65 | +0.48 | 6.80 | pass | 15 | 0.039 | 15 | 17.9 |
| hold | GATE | fall | 100_1 | (0,3) | 0.0186 / 2.507 | 122.81 | 123.50 | -0.69 | -0.56 | 6.17 | pass | 16 | 0.041 | 16 | 30.7 |
| hold | GATE | fall | 100_1 | (3,0) | 2.507 / 0.0186 | -382.23 | -383.61 | +1.38 | +0.36 | 19.18 | pass | 16 | 0.041 | 16 | 31.3 |
| hold | GATE | fall | 100_1 | (3,3) | 2.507 / 2.507 | -257.57 | -259.51 | +1.95 | +0.75 | 12.98 | pass | 17 | 0.044 | 17 | 53.2 |
| hold | GATE | rise | 000_0 | (0,0) | 0.0186 / 0.0186 | -50.05 | -50.05 | +0.00 | +0.00 | 2.50 | pass | 13 | 0.033 | 13 | 8.6 |
| hold | GATE | rise | 000_0 | (1,1) | 0.5164 / 0.5164 | -152.27 | -152.92 | +0.65 | +0.43 | 7.65 | pass | 15 | 0.039 | 15 | 17.7 |
| hold | GATE | rise | 000_0 | (0,3) | 0.0186 / 2.507 | -4.83 | -5.52 | +0.69 | +12.50 | 2.00 | pass | 16 | 0.041 | 16 | 31.4 |
| hold | GATE | rise | 000_0 | (3,0) | 2.507 / 0.0186 | -404.31 | -404.31 | +0.00 | +0.00 | 20.22 | pass | 16 | 0.041 | 16 | 32.3 |
| hold | GATE | rise | 000_0 | (3,3) | 2.507 / 2.507 | -338.01 | -337.37 | -0.65 | -0.19 | 16.87 | pass | 17 | 0.044 | 17 | 52.5 |
| setup | SCE | fall | 001_1 | (0,0) | 0.0186 / 0.0186 | 100.11 | 99.45 | +0.66 | +0.66 | 4.97 | pass | 13 | 0.030 | 13 | 8.7 |
| setup | SCE | fall | 001_1 | (1,1) | 0.5164 / 0.5164 | 145.77 | 145.77 | +0.00 | +0.00 | 7.29 | pass | 15 | 0.036 | 15 | 16.8 |
| setup | SCE | fall | 001_1 | (0,3) | 0.0186 / 2.507 | -95.90 | -96.59 | +0.69 | +0.71 | 4.83 | pass | 16 | 0.039 | 16 | 29.7 |
| setup | SCE | fall | 001_1 | (3,0) | 2.507 / 0.0186 | 438.80 | 439.49 | -0.69 | -0.16 | 21.97 | pass | 16 | 0.039 | 16 | 30.4 |
| setup | SCE | fall | 001_1 | (3,3) | 2.507 / 2.507 | 245.24 | 245.24 | +0.00 | +0.00 | 12.26 | pass | 17 | 0.041 | 17 | 51.6 |
| setup | SCE | rise | 000_0 | (0,0) | 0.0186 / 0.0186 | 95.50 | 95.50 | +0.00 | +0.00 | 4.77 | pass | 13 | 0.030 | 13 | 8.2 |
| setup | SCE | rise | 000_0 | (1,1) | 0.5164 / 0.5164 | 204.98 | 205.63 | -0.65 | -0.32 | 10.28 | pass | 15 | 0.036 | 15 | 17.4 |
| setup | SCE | rise | 000_0 | (0,3) | 0.0186 / 2.507 | 72.44 | 71.75 | +0.69 | +0.96 | 3.59 | pass | 16 | 0.039 | 16 | 31.0 |
| setup | SCE | rise | 000_0 | (3,0) | 2.507 / 0.0186 | 516.08 | 517.46 | -1.38 | -0.27 | 25.87 | pass | 16 | 0.039 | 16 | 31.4 |
| setup | SCE | rise | 000_0 | (3,3) | 2.507 / 2.507 | 459.98 | 460.63 | -0.65 | -0.14 | 23.03 | pass | 17 | 0.041 | 17 | 52.9 |
| hold | SCE | fall | 001_1 | (0,0) | 0.0186 / 0.0186 | -81.01 | -81.01 | +0.00 | +0.00 | 4.05 | pass | 13 | 0.030 | 13 | 7.9 |
| hold | SCE | fall | 001_1 | (1,1) | 0.5164 / 0.5164 | -128.20 | -128.20 | +0.00 | +0.00 | 6.41 | pass | 15 | 0.036 | 15 | 16.5 |
| hold | SCE | fall | 001_1 | (0,3) | 0.0186 / 2.507 | 114.53 | 114.53 | +0.00 | +0.00 | 5.73 | pass | 16 | 0.039 | 16 | 30.3 |
| hold | SCE | fall | 001_1 | (3,0) | 2.507 / 0.0186 | -367.05 | -365.67 | -1.38 | -0.38 | 18.28 | pass | 16 | 0.039 | 16 | 30.5 |
| hold | SCE | fall | 001_1 | (3,3) | 2.507 / 2.507 | -232.26 | -232.26 | +0.00 | +0.00 | 11.61 | pass | 17 | 0.041 | 17 | 52.2 |
| hold | SCE | rise | 000_0 | (0,0) | 0.0186 / 0.0186 | -54.66 | -54.66 | +0.00 | +0.00 | 2.73 | pass | 13 | 0.030 | 13 | 8.2 |
| hold | SCE | rise | 000_0 | (1,1) | 0.5164 / 0.5164 | -168.54 | -169.19 | +0.65 | +0.38 | 8.46 | pass | 15 | 0.036 | 15 | 17.5 |
| hold | SCE | rise | 000_0 | (0,3) | 0.0186 / 2.507 | -9.66 | -10.35 | +0.69 | +6.67 | 2.00 | pass | 16 | 0.039 | 16 | 30.2 |
| hold | SCE | rise | 000_0 | (3,0) | 2.507 / 0.0186 | -447.08 | -449.15 | +2.07 | +0.46 | 22.46 | pass | 16 | 0.039 | 16 | 30.3 |
| hold | SCE | rise | 000_0 | (3,3) | 2.507 / 2.507 | -378.89 | -380.18 | +1.30 | +0.34 | 19.01 | pass | 17 | 0.041 | 17 | 49.1 |

40 points; CSM bisections in one batch: 1.5 s wall (0.038 s per point).

## Integrator tolerance

The eight D checks of sg13g2_dfrbp_1 at index points (0,0) and (1,1), against rtol 1e-5 / atol 1 uV (the bisection itself stops at 1 ps):

| rtol | atol (V) | worst value change (ps) | worst reference delay change (ps) | wall (s) |
|---|---|---|---|---|
| 1e-05 | 1e-06 | 0.00 | 0.000 | 2.4 |
| 0.0001 | 1e-05 | 0.00 | 0.024 | 1.0 |
| **0.001** | **0.0001** | 0.00 | 0.082 | 0.5 |
| 0.003 | 0.0003 | 0.65 | 0.323 | 0.4 |

---

Regenerate: `python3 bench/report_checks.py --kinds setup,hold,recovery,removal --restrict sg13g2_sdfbbp_1=@four --jobs 4` (this run: 715 s, 394 new ngspice runs, 8927 cached).
