# Supply search at mos_tt 25 C

The lowest VDD at which each adder's critical register-to-register path meets the clock (`ifstac supply`), after *Subthreshold CMOS Cell Library by 22 nm FDSOI Technology*, section 4.4: VDD bisected on a 5 mV grid, models built at every probed VDD (a custom corner), the path timed by its cells' CSMs (waveforms propagated stage by stage, side inputs at the seed's worst case: a_i != b_i at every full adder), plus the capture flop's setup by transistor-level bisection (10% CLK->Q pushout). Checked against direct ngspice only: the path as one transistor-level deck, and the same bisection with that deck alone.

| design | clock | VDD_min CSM | VDD_min SPICE | CSM - SPICE | critical path | arrival CSM | arrival SPICE | CSM err | gate-sum estimate | setup | validation at VDD_min |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tests/cases/rca8.v | 5 ns | 0.750 V | 0.755 V | -5 mV | ffb0/CLK->ffs7/D via ha_c,fa1_c,fa2_c,fa3_c,fa4_c,fa5_c,fa6_c,y7_u0,y7_u2,y7_u3,fa7_s (r->f) | 4.4293 ns | 4.5156 ns | -1.91% | 3.1836 ns | 0.5158 ns | 2.73% over 24 cases |
| tests/cases/rca8.v | 25 ns | 0.555 V | 0.555 V | +0 mV | ffb1/CLK->ffs7/D via fa1_g,fa1_c,fa2_c,fa3_c,fa4_c,fa5_c,fa6_c,y7_u0,y7_u2,y7_u3,fa7_s (f->r) | 20.1737 ns | 20.3116 ns | -0.68% | 15.3103 ns | 3.7652 ns | 1.60% over 28 cases |
| tests/cases/rca16.v | 5 ns | 0.865 V | 0.870 V | -5 mV | ffb0/CLK->ffs15/D via ha_c,fa1_c,fa2_c,fa3_c,fa4_c,fa5_c,fa6_c,fa7_c,fa8_c,fa9_c,fa10_c,fa11_c,fa12_c,fa13_c,fa14_c,y15_u0,y15_u2,y15_u3,fa15_s (r->f) | 4.6376 ns | 4.7808 ns | -3.00% | 3.0964 ns | 0.2899 ns | 1.55% over 24 cases |
| tests/cases/rca16.v | 25 ns | 0.600 V | 0.600 V | +0 mV | ffb1/CLK->ffs15/D via fa1_g,fa1_c,fa2_c,fa3_c,fa4_c,fa5_c,fa6_c,fa7_c,fa8_c,fa9_c,fa10_c,fa11_c,fa12_c,fa13_c,fa14_c,y15_u0,y15_u2,y15_u3,fa15_s (f->r) | 22.0317 ns | 22.3715 ns | -1.52% | 15.3232 ns | 2.1842 ns | 1.38% over 28 cases |

## tests/cases/rca8.v, clock 5 ns: 0.750 V against 1.200 V

Per hop of the critical path (delay from the previous hop's output crossing; factor = delay at VDD_min / delay at the top):

| hop | cell | arc | CSM top (ns) | CSM VDD_min (ns) | factor CSM | SPICE top (ns) | SPICE VDD_min (ns) | factor SPICE |
|---|---|---|---|---|---|---|---|---|
| ffb0 | sg13g2_dfrbp_1 | CLK:Q:rise | 0.2112 | 0.7679 | 3.64 | 0.2135 | 0.7676 | 3.60 |
| ha_c | sg13g2_nand2_1 | B:Y:fall | 0.0922 | 0.3757 | 4.07 | 0.0956 | 0.3869 | 4.05 |
| fa1_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1191 | 0.4871 | 4.09 | 0.1247 | 0.5166 | 4.14 |
| fa2_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0990 | 0.3982 | 4.02 | 0.1053 | 0.4185 | 3.98 |
| fa3_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1115 | 0.4310 | 3.87 | 0.1153 | 0.4498 | 3.90 |
| fa4_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0987 | 0.3973 | 4.03 | 0.1048 | 0.4168 | 3.98 |
| fa5_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1115 | 0.4310 | 3.87 | 0.1153 | 0.4496 | 3.90 |
| fa6_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0987 | 0.3973 | 4.03 | 0.0911 | 0.3683 | 4.04 |
| y7_u0 | sg13g2_nand2_1 | B:Y:rise | 0.0646 | 0.2576 | 3.99 | 0.0613 | 0.2388 | 3.90 |
| y7_u2 | sg13g2_nand2_1 | B:Y:fall | 0.0554 | 0.2290 | 4.13 | 0.0562 | 0.2365 | 4.21 |
| y7_u3 | sg13g2_nand2_1 | B:Y:rise | 0.0400 | 0.1533 | 3.83 | 0.0412 | 0.1621 | 3.94 |
| fa7_s | sg13g2_inv_1 | A:Y:fall | 0.0277 | 0.1040 | 3.75 | 0.0251 | 0.1042 | 4.15 |
| path | | | 1.1295 | 4.4293 | 3.92 | 1.1492 | 4.5156 | 3.93 |

Every arc of the cells used, in the worst bench (driven through sg13g2_inv_1, loaded by sg13g2_inv_1 with 5 fF on that inverter's output). SPICE: `ifstac worst`'s transient of the arc's state and input change; CSM: the arc's model driven by the pin waveform of that transient, loaded by the load inverter's receiver C(V). Factor = delay at VDD_min / delay at the top:

| cell | arc | CSM top (ns) | CSM VDD_min (ns) | factor CSM | SPICE top (ns) | SPICE VDD_min (ns) | factor SPICE | factor error |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1:Y:rise | 0.0613 | 0.2143 | 3.50 | 0.0605 | 0.2174 | 3.59 | -2.7% |
| sg13g2_a21oi_1 | A1:Y:fall | 0.0503 | 0.1966 | 3.91 | 0.0492 | 0.1989 | 4.05 | -3.4% |
| sg13g2_a21oi_1 | A2:Y:rise | 0.0695 | 0.2369 | 3.41 | 0.0686 | 0.2382 | 3.47 | -1.9% |
| sg13g2_a21oi_1 | A2:Y:fall | 0.0579 | 0.2271 | 3.92 | 0.0571 | 0.2305 | 4.03 | -2.8% |
| sg13g2_a21oi_1 | B1:Y:rise | 0.0372 | 0.1322 | 3.56 | 0.0362 | 0.1323 | 3.65 | -2.7% |
| sg13g2_a21oi_1 | B1:Y:fall | 0.0291 | 0.1076 | 3.70 | 0.0282 | 0.1076 | 3.81 | -2.9% |
| sg13g2_and2_1 | A:X:rise | 0.0740 | 0.3099 | 4.19 | 0.0737 | 0.3134 | 4.25 | -1.5% |
| sg13g2_and2_1 | A:X:fall | 0.0610 | 0.2299 | 3.77 | 0.0602 | 0.2302 | 3.82 | -1.3% |
| sg13g2_and2_1 | B:X:rise | 0.0806 | 0.3364 | 4.17 | 0.0816 | 0.3442 | 4.22 | -1.0% |
| sg13g2_and2_1 | B:X:fall | 0.0668 | 0.2429 | 3.64 | 0.0656 | 0.2425 | 3.69 | -1.5% |
| sg13g2_dfrbp_1 | CLK:Q:rise | 0.1915 | 0.7657 | 4.00 | 0.1887 | 0.7526 | 3.99 | +0.3% |
| sg13g2_dfrbp_1 | CLK:Q:fall | 0.1714 | 0.7183 | 4.19 | 0.1691 | 0.7110 | 4.21 | -0.3% |
| sg13g2_dfrbp_1 | CLK:Q_N:rise | 0.1384 | 0.5782 | 4.18 | 0.1382 | 0.5788 | 4.19 | -0.2% |
| sg13g2_dfrbp_1 | CLK:Q_N:fall | 0.1552 | 0.6128 | 3.95 | 0.1538 | 0.6092 | 3.96 | -0.3% |
| sg13g2_dfrbp_1 | RESET_B:Q:fall | 0.2437 | 1.0646 | 4.37 | 0.2418 | 1.0568 | 4.37 | -0.1% |
| sg13g2_dfrbp_1 | RESET_B:Q_N:rise | 0.2064 | 0.8927 | 4.32 | 0.2069 | 0.8972 | 4.34 | -0.3% |
| sg13g2_inv_1 | A:Y:rise | 0.0256 | 0.0936 | 3.65 | 0.0248 | 0.0933 | 3.76 | -3.0% |
| sg13g2_inv_1 | A:Y:fall | 0.0267 | 0.0994 | 3.72 | 0.0259 | 0.0994 | 3.84 | -3.2% |
| sg13g2_nand2_1 | A:Y:rise | 0.0289 | 0.1037 | 3.59 | 0.0280 | 0.1034 | 3.70 | -2.9% |
| sg13g2_nand2_1 | A:Y:fall | 0.0408 | 0.1628 | 3.99 | 0.0400 | 0.1652 | 4.13 | -3.5% |
| sg13g2_nand2_1 | B:Y:rise | 0.0327 | 0.1115 | 3.41 | 0.0313 | 0.1112 | 3.56 | -4.2% |
| sg13g2_nand2_1 | B:Y:fall | 0.0473 | 0.1905 | 4.03 | 0.0482 | 0.1981 | 4.11 | -2.0% |
| sg13g2_nor2_1 | A:Y:rise | 0.0568 | 0.1999 | 3.52 | 0.0560 | 0.2029 | 3.62 | -2.8% |
| sg13g2_nor2_1 | A:Y:fall | 0.0328 | 0.1175 | 3.58 | 0.0314 | 0.1176 | 3.74 | -4.2% |
| sg13g2_nor2_1 | B:Y:rise | 0.0472 | 0.1662 | 3.52 | 0.0463 | 0.1676 | 3.62 | -2.7% |
| sg13g2_nor2_1 | B:Y:fall | 0.0296 | 0.1087 | 3.68 | 0.0287 | 0.1086 | 3.79 | -2.9% |
| sg13g2_or2_1 | A:X:rise | 0.0633 | 0.2388 | 3.77 | 0.0622 | 0.2382 | 3.83 | -1.5% |
| sg13g2_or2_1 | A:X:fall | 0.1006 | 0.3814 | 3.79 | 0.1002 | 0.3863 | 3.86 | -1.6% |
| sg13g2_or2_1 | B:X:rise | 0.0589 | 0.2256 | 3.83 | 0.0580 | 0.2256 | 3.89 | -1.4% |
| sg13g2_or2_1 | B:X:fall | 0.0910 | 0.3510 | 3.86 | 0.0914 | 0.3549 | 3.88 | -0.7% |

Worst-state leakage (`.op` after the settled state, as `ifstac worst`):

| cell | top (nW) | worst state at top | VDD_min (nW) | worst state at VDD_min | factor |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 | 0.1133 | `!A1&!A2&!B1&Y` | 0.03855 | `A1&A2&!B1&!Y` | 0.340 |
| sg13g2_and2_1 | 0.1521 | `A&B&X` | 0.04753 | `A&B&X` | 0.312 |
| sg13g2_dfrbp_1 | 0.6025 | `!CLK&!D&RESET_B&Q&!Q_N` | 0.1762 | `!CLK&!D&RESET_B&Q&!Q_N` | 0.293 |
| sg13g2_inv_1 | 0.06609 | `!A&Y` | 0.02214 | `A&!Y` | 0.335 |
| sg13g2_nand2_1 | 0.1082 | `A&B&!Y` | 0.04427 | `A&B&!Y` | 0.409 |
| sg13g2_nor2_1 | 0.1068 | `!A&!B&Y` | 0.02475 | `!A&B&!Y` | 0.232 |
| sg13g2_or2_1 | 0.1369 | `!A&!B&!X` | 0.03851 | `!A&!B&!X` | 0.281 |

## tests/cases/rca8.v, clock 25 ns: 0.555 V against 1.200 V

Per hop of the critical path (delay from the previous hop's output crossing; factor = delay at VDD_min / delay at the top):

| hop | cell | arc | CSM top (ns) | CSM VDD_min (ns) | factor CSM | SPICE top (ns) | SPICE VDD_min (ns) | factor SPICE |
|---|---|---|---|---|---|---|---|---|
| ffb1 | sg13g2_dfrbp_1 | CLK:Q:fall | 0.1960 | 3.5851 | 18.29 | 0.1960 | 3.6056 | 18.39 |
| fa1_g | sg13g2_nand2_1 | B:Y:rise | 0.0602 | 0.9359 | 15.55 | 0.0605 | 0.9888 | 16.35 |
| fa1_c | sg13g2_a21oi_1 | A2:Y:fall | 0.0892 | 1.7063 | 19.13 | 0.0912 | 1.7817 | 19.54 |
| fa2_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1104 | 1.9499 | 17.66 | 0.1107 | 1.9974 | 18.05 |
| fa3_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0986 | 1.8670 | 18.93 | 0.1044 | 1.9254 | 18.45 |
| fa4_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1115 | 1.9513 | 17.51 | 0.1125 | 2.0185 | 17.94 |
| fa5_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0987 | 1.8701 | 18.95 | 0.1044 | 1.9251 | 18.44 |
| fa6_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1115 | 1.9514 | 17.51 | 0.0956 | 1.8142 | 18.98 |
| y7_u0 | sg13g2_nand2_1 | B:Y:fall | 0.0832 | 1.7235 | 20.72 | 0.0777 | 1.5882 | 20.43 |
| y7_u2 | sg13g2_nand2_1 | B:Y:rise | 0.0474 | 0.9343 | 19.71 | 0.0485 | 0.9893 | 20.42 |
| y7_u3 | sg13g2_nand2_1 | B:Y:fall | 0.0493 | 0.9777 | 19.83 | 0.0494 | 1.0145 | 20.52 |
| fa7_s | sg13g2_inv_1 | A:Y:rise | 0.0305 | 0.7213 | 23.63 | 0.0270 | 0.6630 | 24.58 |
| path | | | 1.0864 | 20.1737 | 18.57 | 1.0778 | 20.3116 | 18.84 |

Every arc of the cells used, in the worst bench (driven through sg13g2_inv_1, loaded by sg13g2_inv_1 with 5 fF on that inverter's output). SPICE: `ifstac worst`'s transient of the arc's state and input change; CSM: the arc's model driven by the pin waveform of that transient, loaded by the load inverter's receiver C(V). Factor = delay at VDD_min / delay at the top:

| cell | arc | CSM top (ns) | CSM VDD_min (ns) | factor CSM | SPICE top (ns) | SPICE VDD_min (ns) | factor SPICE | factor error |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1:Y:rise | 0.0613 | 0.8936 | 14.59 | 0.0605 | 0.9227 | 15.26 | -4.4% |
| sg13g2_a21oi_1 | A1:Y:fall | 0.0503 | 0.9423 | 18.73 | 0.0492 | 0.9599 | 19.53 | -4.1% |
| sg13g2_a21oi_1 | A2:Y:rise | 0.0695 | 0.9414 | 13.54 | 0.0686 | 0.9784 | 14.27 | -5.1% |
| sg13g2_a21oi_1 | A2:Y:fall | 0.0579 | 1.0552 | 18.21 | 0.0571 | 1.0973 | 19.20 | -5.2% |
| sg13g2_a21oi_1 | B1:Y:rise | 0.0372 | 0.5724 | 15.40 | 0.0362 | 0.5723 | 15.81 | -2.6% |
| sg13g2_a21oi_1 | B1:Y:fall | 0.0291 | 0.4733 | 16.26 | 0.0282 | 0.4721 | 16.71 | -2.7% |
| sg13g2_and2_1 | A:X:rise | 0.0740 | 1.5705 | 21.23 | 0.0737 | 1.5834 | 21.47 | -1.1% |
| sg13g2_and2_1 | A:X:fall | 0.0610 | 1.0202 | 16.73 | 0.0602 | 1.0227 | 16.98 | -1.5% |
| sg13g2_and2_1 | B:X:rise | 0.0806 | 1.7024 | 21.13 | 0.0816 | 1.7187 | 21.06 | +0.3% |
| sg13g2_and2_1 | B:X:fall | 0.0668 | 1.0472 | 15.68 | 0.0656 | 1.0484 | 15.97 | -1.9% |
| sg13g2_dfrbp_1 | CLK:Q:rise | 0.1915 | 3.4136 | 17.82 | 0.1887 | 3.3640 | 17.82 | -0.0% |
| sg13g2_dfrbp_1 | CLK:Q:fall | 0.1714 | 3.5914 | 20.96 | 0.1691 | 3.5612 | 21.06 | -0.5% |
| sg13g2_dfrbp_1 | CLK:Q_N:rise | 0.1384 | 2.8882 | 20.86 | 0.1382 | 2.8975 | 20.96 | -0.5% |
| sg13g2_dfrbp_1 | CLK:Q_N:fall | 0.1552 | 2.7109 | 17.47 | 0.1538 | 2.7001 | 17.56 | -0.5% |
| sg13g2_dfrbp_1 | RESET_B:Q:fall | 0.2437 | 30.3354 | 124.50 | 0.2418 | 5.5223 | 22.84 | +445.0% |
| sg13g2_dfrbp_1 | RESET_B:Q_N:rise | 0.2064 | 4.0380 | 19.56 | 0.2069 | 4.6725 | 22.58 | -13.4% |
| sg13g2_inv_1 | A:Y:rise | 0.0256 | 0.4274 | 16.67 | 0.0248 | 0.4245 | 17.13 | -2.7% |
| sg13g2_inv_1 | A:Y:fall | 0.0267 | 0.4352 | 16.28 | 0.0259 | 0.4342 | 16.79 | -3.0% |
| sg13g2_nand2_1 | A:Y:rise | 0.0289 | 0.4657 | 16.12 | 0.0280 | 0.4637 | 16.59 | -2.8% |
| sg13g2_nand2_1 | A:Y:fall | 0.0408 | 0.7953 | 19.48 | 0.0400 | 0.8095 | 20.26 | -3.9% |
| sg13g2_nand2_1 | B:Y:rise | 0.0327 | 0.4793 | 14.65 | 0.0313 | 0.4783 | 15.29 | -4.2% |
| sg13g2_nand2_1 | B:Y:fall | 0.0473 | 0.9315 | 19.70 | 0.0482 | 0.9548 | 19.82 | -0.6% |
| sg13g2_nor2_1 | A:Y:rise | 0.0568 | 0.8398 | 14.80 | 0.0560 | 0.8675 | 15.49 | -4.5% |
| sg13g2_nor2_1 | A:Y:fall | 0.0328 | 0.5088 | 15.51 | 0.0314 | 0.5108 | 16.25 | -4.6% |
| sg13g2_nor2_1 | B:Y:rise | 0.0472 | 0.7044 | 14.92 | 0.0463 | 0.7105 | 15.35 | -2.8% |
| sg13g2_nor2_1 | B:Y:fall | 0.0296 | 0.4770 | 16.13 | 0.0287 | 0.4758 | 16.60 | -2.8% |
| sg13g2_or2_1 | A:X:rise | 0.0633 | 1.1007 | 17.38 | 0.0622 | 1.0966 | 17.62 | -1.4% |
| sg13g2_or2_1 | A:X:fall | 0.1006 | 1.6596 | 16.50 | 0.1002 | 1.6844 | 16.81 | -1.8% |
| sg13g2_or2_1 | B:X:rise | 0.0589 | 1.0504 | 17.85 | 0.0580 | 1.0463 | 18.03 | -1.0% |
| sg13g2_or2_1 | B:X:fall | 0.0910 | 1.5284 | 16.79 | 0.0914 | 1.5458 | 16.92 | -0.7% |

Worst-state leakage (`.op` after the settled state, as `ifstac worst`):

| cell | top (nW) | worst state at top | VDD_min (nW) | worst state at VDD_min | factor |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 | 0.1133 | `!A1&!A2&!B1&Y` | 0.02437 | `A1&A2&!B1&!Y` | 0.215 |
| sg13g2_and2_1 | 0.1521 | `A&B&X` | 0.02788 | `A&B&X` | 0.183 |
| sg13g2_dfrbp_1 | 0.6025 | `!CLK&!D&RESET_B&Q&!Q_N` | 0.1029 | `!CLK&!D&RESET_B&Q&!Q_N` | 0.171 |
| sg13g2_inv_1 | 0.06609 | `!A&Y` | 0.01364 | `A&!Y` | 0.206 |
| sg13g2_nand2_1 | 0.1082 | `A&B&!Y` | 0.02727 | `A&B&!Y` | 0.252 |
| sg13g2_nor2_1 | 0.1068 | `!A&!B&Y` | 0.01435 | `!A&B&!Y` | 0.134 |
| sg13g2_or2_1 | 0.1369 | `!A&!B&!X` | 0.02186 | `!A&!B&!X` | 0.160 |

## tests/cases/rca16.v, clock 5 ns: 0.865 V against 1.200 V

Per hop of the critical path (delay from the previous hop's output crossing; factor = delay at VDD_min / delay at the top):

| hop | cell | arc | CSM top (ns) | CSM VDD_min (ns) | factor CSM | SPICE top (ns) | SPICE VDD_min (ns) | factor SPICE |
|---|---|---|---|---|---|---|---|---|
| ffb0 | sg13g2_dfrbp_1 | CLK:Q:rise | 0.2112 | 0.4739 | 2.24 | 0.2135 | 0.4735 | 2.22 |
| ha_c | sg13g2_nand2_1 | B:Y:fall | 0.0922 | 0.2225 | 2.41 | 0.0956 | 0.2275 | 2.38 |
| fa1_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1191 | 0.2874 | 2.41 | 0.1247 | 0.3041 | 2.44 |
| fa2_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0990 | 0.2364 | 2.39 | 0.1053 | 0.2497 | 2.37 |
| fa3_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1115 | 0.2593 | 2.33 | 0.1153 | 0.2706 | 2.35 |
| fa4_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0987 | 0.2357 | 2.39 | 0.1048 | 0.2487 | 2.37 |
| fa5_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1115 | 0.2593 | 2.33 | 0.1153 | 0.2706 | 2.35 |
| fa6_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0987 | 0.2357 | 2.39 | 0.1048 | 0.2487 | 2.37 |
| fa7_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1115 | 0.2593 | 2.33 | 0.1153 | 0.2706 | 2.35 |
| fa8_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0987 | 0.2357 | 2.39 | 0.1048 | 0.2487 | 2.37 |
| fa9_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1115 | 0.2593 | 2.33 | 0.1153 | 0.2706 | 2.35 |
| fa10_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0987 | 0.2357 | 2.39 | 0.1048 | 0.2487 | 2.37 |
| fa11_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1115 | 0.2593 | 2.33 | 0.1153 | 0.2706 | 2.35 |
| fa12_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0987 | 0.2357 | 2.39 | 0.1048 | 0.2487 | 2.37 |
| fa13_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1115 | 0.2593 | 2.33 | 0.1153 | 0.2705 | 2.35 |
| fa14_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0987 | 0.2357 | 2.39 | 0.0911 | 0.2192 | 2.41 |
| y15_u0 | sg13g2_nand2_1 | B:Y:rise | 0.0646 | 0.1530 | 2.37 | 0.0613 | 0.1431 | 2.34 |
| y15_u2 | sg13g2_nand2_1 | B:Y:fall | 0.0554 | 0.1370 | 2.47 | 0.0562 | 0.1386 | 2.47 |
| y15_u3 | sg13g2_nand2_1 | B:Y:rise | 0.0400 | 0.0917 | 2.29 | 0.0412 | 0.0964 | 2.34 |
| fa15_s | sg13g2_inv_1 | A:Y:fall | 0.0277 | 0.0658 | 2.38 | 0.0251 | 0.0616 | 2.46 |
| path | | | 1.9700 | 4.6376 | 2.35 | 2.0297 | 4.7808 | 2.36 |

Every arc of the cells used, in the worst bench (driven through sg13g2_inv_1, loaded by sg13g2_inv_1 with 5 fF on that inverter's output). SPICE: `ifstac worst`'s transient of the arc's state and input change; CSM: the arc's model driven by the pin waveform of that transient, loaded by the load inverter's receiver C(V). Factor = delay at VDD_min / delay at the top:

| cell | arc | CSM top (ns) | CSM VDD_min (ns) | factor CSM | SPICE top (ns) | SPICE VDD_min (ns) | factor SPICE | factor error |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1:Y:rise | 0.0613 | 0.1325 | 2.16 | 0.0605 | 0.1342 | 2.22 | -2.6% |
| sg13g2_a21oi_1 | A1:Y:fall | 0.0503 | 0.1171 | 2.33 | 0.0492 | 0.1172 | 2.38 | -2.4% |
| sg13g2_a21oi_1 | A2:Y:rise | 0.0695 | 0.1473 | 2.12 | 0.0686 | 0.1489 | 2.17 | -2.5% |
| sg13g2_a21oi_1 | A2:Y:fall | 0.0579 | 0.1385 | 2.39 | 0.0571 | 0.1364 | 2.39 | +0.2% |
| sg13g2_a21oi_1 | B1:Y:rise | 0.0372 | 0.0820 | 2.21 | 0.0362 | 0.0810 | 2.24 | -1.5% |
| sg13g2_a21oi_1 | B1:Y:fall | 0.0291 | 0.0659 | 2.26 | 0.0282 | 0.0651 | 2.31 | -1.9% |
| sg13g2_and2_1 | A:X:rise | 0.0740 | 0.1807 | 2.44 | 0.0737 | 0.1818 | 2.47 | -0.9% |
| sg13g2_and2_1 | A:X:fall | 0.0610 | 0.1397 | 2.29 | 0.0602 | 0.1391 | 2.31 | -0.8% |
| sg13g2_and2_1 | B:X:rise | 0.0806 | 0.1971 | 2.45 | 0.0816 | 0.2005 | 2.46 | -0.4% |
| sg13g2_and2_1 | B:X:fall | 0.0668 | 0.1494 | 2.24 | 0.0656 | 0.1482 | 2.26 | -0.9% |
| sg13g2_dfrbp_1 | CLK:Q:rise | 0.1915 | 0.4608 | 2.41 | 0.1887 | 0.4510 | 2.39 | +0.7% |
| sg13g2_dfrbp_1 | CLK:Q:fall | 0.1714 | 0.4193 | 2.45 | 0.1691 | 0.4142 | 2.45 | -0.1% |
| sg13g2_dfrbp_1 | CLK:Q_N:rise | 0.1384 | 0.3378 | 2.44 | 0.1382 | 0.3375 | 2.44 | -0.1% |
| sg13g2_dfrbp_1 | CLK:Q_N:fall | 0.1552 | 0.3706 | 2.39 | 0.1538 | 0.3660 | 2.38 | +0.4% |
| sg13g2_dfrbp_1 | RESET_B:Q:fall | 0.2437 | 0.6126 | 2.51 | 0.2418 | 0.6067 | 2.51 | +0.2% |
| sg13g2_dfrbp_1 | RESET_B:Q_N:rise | 0.2064 | 0.5153 | 2.50 | 0.2069 | 0.5162 | 2.49 | +0.1% |
| sg13g2_inv_1 | A:Y:rise | 0.0256 | 0.0574 | 2.24 | 0.0248 | 0.0564 | 2.28 | -1.7% |
| sg13g2_inv_1 | A:Y:fall | 0.0267 | 0.0608 | 2.27 | 0.0259 | 0.0600 | 2.32 | -2.0% |
| sg13g2_nand2_1 | A:Y:rise | 0.0289 | 0.0639 | 2.21 | 0.0280 | 0.0629 | 2.25 | -1.6% |
| sg13g2_nand2_1 | A:Y:fall | 0.0408 | 0.0966 | 2.37 | 0.0400 | 0.0966 | 2.42 | -2.2% |
| sg13g2_nand2_1 | B:Y:rise | 0.0327 | 0.0700 | 2.14 | 0.0313 | 0.0687 | 2.20 | -2.6% |
| sg13g2_nand2_1 | B:Y:fall | 0.0473 | 0.1151 | 2.43 | 0.0482 | 0.1165 | 2.42 | +0.6% |
| sg13g2_nor2_1 | A:Y:rise | 0.0568 | 0.1228 | 2.16 | 0.0560 | 0.1248 | 2.23 | -2.9% |
| sg13g2_nor2_1 | A:Y:fall | 0.0328 | 0.0725 | 2.21 | 0.0314 | 0.0713 | 2.27 | -2.6% |
| sg13g2_nor2_1 | B:Y:rise | 0.0472 | 0.1039 | 2.20 | 0.0463 | 0.1031 | 2.23 | -1.2% |
| sg13g2_nor2_1 | B:Y:fall | 0.0296 | 0.0666 | 2.25 | 0.0287 | 0.0659 | 2.30 | -2.0% |
| sg13g2_or2_1 | A:X:rise | 0.0633 | 0.1443 | 2.28 | 0.0622 | 0.1430 | 2.30 | -0.9% |
| sg13g2_or2_1 | A:X:fall | 0.1006 | 0.2327 | 2.31 | 0.1002 | 0.2337 | 2.33 | -0.8% |
| sg13g2_or2_1 | B:X:rise | 0.0589 | 0.1357 | 2.31 | 0.0580 | 0.1349 | 2.32 | -0.8% |
| sg13g2_or2_1 | B:X:fall | 0.0910 | 0.2124 | 2.33 | 0.0914 | 0.2143 | 2.35 | -0.5% |

Worst-state leakage (`.op` after the settled state, as `ifstac worst`):

| cell | top (nW) | worst state at top | VDD_min (nW) | worst state at VDD_min | factor |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 | 0.1133 | `!A1&!A2&!B1&Y` | 0.04878 | `A1&A2&!B1&!Y` | 0.431 |
| sg13g2_and2_1 | 0.1521 | `A&B&X` | 0.06368 | `A&B&X` | 0.419 |
| sg13g2_dfrbp_1 | 0.6025 | `!CLK&!D&RESET_B&Q&!Q_N` | 0.238 | `!CLK&!D&RESET_B&Q&!Q_N` | 0.395 |
| sg13g2_inv_1 | 0.06609 | `!A&Y` | 0.02843 | `A&!Y` | 0.430 |
| sg13g2_nand2_1 | 0.1082 | `A&B&!Y` | 0.05687 | `A&B&!Y` | 0.526 |
| sg13g2_nor2_1 | 0.1068 | `!A&!B&Y` | 0.03387 | `!A&!B&Y` | 0.317 |
| sg13g2_or2_1 | 0.1369 | `!A&!B&!X` | 0.05282 | `!A&!B&!X` | 0.386 |

## tests/cases/rca16.v, clock 25 ns: 0.600 V against 1.200 V

Per hop of the critical path (delay from the previous hop's output crossing; factor = delay at VDD_min / delay at the top):

| hop | cell | arc | CSM top (ns) | CSM VDD_min (ns) | factor CSM | SPICE top (ns) | SPICE VDD_min (ns) | factor SPICE |
|---|---|---|---|---|---|---|---|---|
| ffb1 | sg13g2_dfrbp_1 | CLK:Q:fall | 0.1960 | 2.1995 | 11.22 | 0.1960 | 2.2079 | 11.27 |
| fa1_g | sg13g2_nand2_1 | B:Y:rise | 0.0602 | 0.5819 | 9.67 | 0.0605 | 0.6219 | 10.28 |
| fa1_c | sg13g2_a21oi_1 | A2:Y:fall | 0.0892 | 1.0473 | 11.74 | 0.0912 | 1.0962 | 12.01 |
| fa2_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1104 | 1.2219 | 11.06 | 0.1108 | 1.2415 | 11.20 |
| fa3_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0986 | 1.1629 | 11.79 | 0.1044 | 1.2006 | 11.50 |
| fa4_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1115 | 1.2225 | 10.97 | 0.1127 | 1.2560 | 11.15 |
| fa5_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0987 | 1.1646 | 11.80 | 0.1044 | 1.2007 | 11.50 |
| fa6_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1115 | 1.2225 | 10.97 | 0.1127 | 1.2560 | 11.15 |
| fa7_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0987 | 1.1646 | 11.80 | 0.1044 | 1.2007 | 11.50 |
| fa8_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1115 | 1.2225 | 10.97 | 0.1127 | 1.2560 | 11.15 |
| fa9_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0987 | 1.1646 | 11.80 | 0.1044 | 1.2007 | 11.50 |
| fa10_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1115 | 1.2225 | 10.97 | 0.1127 | 1.2560 | 11.15 |
| fa11_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0987 | 1.1646 | 11.80 | 0.1044 | 1.2007 | 11.50 |
| fa12_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1115 | 1.2225 | 10.97 | 0.1127 | 1.2560 | 11.15 |
| fa13_c | sg13g2_a21oi_1 | A1:Y:fall | 0.0987 | 1.1646 | 11.80 | 0.1044 | 1.2004 | 11.50 |
| fa14_c | sg13g2_a21oi_1 | A1:Y:rise | 0.1115 | 1.2225 | 10.97 | 0.0957 | 1.1197 | 11.70 |
| y15_u0 | sg13g2_nand2_1 | B:Y:fall | 0.0832 | 1.0685 | 12.84 | 0.0778 | 0.9820 | 12.62 |
| y15_u2 | sg13g2_nand2_1 | B:Y:rise | 0.0474 | 0.5715 | 12.06 | 0.0484 | 0.6023 | 12.43 |
| y15_u3 | sg13g2_nand2_1 | B:Y:fall | 0.0493 | 0.5988 | 12.15 | 0.0495 | 0.6202 | 12.53 |
| fa15_s | sg13g2_inv_1 | A:Y:rise | 0.0305 | 0.4215 | 13.81 | 0.0270 | 0.3959 | 14.68 |
| path | | | 1.9270 | 22.0317 | 11.43 | 1.9469 | 22.3715 | 11.49 |

Every arc of the cells used, in the worst bench (driven through sg13g2_inv_1, loaded by sg13g2_inv_1 with 5 fF on that inverter's output). SPICE: `ifstac worst`'s transient of the arc's state and input change; CSM: the arc's model driven by the pin waveform of that transient, loaded by the load inverter's receiver C(V). Factor = delay at VDD_min / delay at the top:

| cell | arc | CSM top (ns) | CSM VDD_min (ns) | factor CSM | SPICE top (ns) | SPICE VDD_min (ns) | factor SPICE | factor error |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1:Y:rise | 0.0613 | 0.5710 | 9.32 | 0.0605 | 0.5913 | 9.78 | -4.7% |
| sg13g2_a21oi_1 | A1:Y:fall | 0.0503 | 0.5798 | 11.53 | 0.0492 | 0.5919 | 12.04 | -4.3% |
| sg13g2_a21oi_1 | A2:Y:rise | 0.0695 | 0.6061 | 8.72 | 0.0686 | 0.6324 | 9.22 | -5.4% |
| sg13g2_a21oi_1 | A2:Y:fall | 0.0579 | 0.6478 | 11.18 | 0.0571 | 0.6799 | 11.90 | -6.0% |
| sg13g2_a21oi_1 | B1:Y:rise | 0.0372 | 0.3636 | 9.78 | 0.0362 | 0.3643 | 10.07 | -2.8% |
| sg13g2_a21oi_1 | B1:Y:fall | 0.0291 | 0.3013 | 10.35 | 0.0282 | 0.3017 | 10.68 | -3.1% |
| sg13g2_and2_1 | A:X:rise | 0.0740 | 0.9524 | 12.87 | 0.0737 | 0.9633 | 13.06 | -1.4% |
| sg13g2_and2_1 | A:X:fall | 0.0610 | 0.6474 | 10.61 | 0.0602 | 0.6483 | 10.76 | -1.4% |
| sg13g2_and2_1 | B:X:rise | 0.0806 | 1.0345 | 12.84 | 0.0816 | 1.0494 | 12.86 | -0.1% |
| sg13g2_and2_1 | B:X:fall | 0.0668 | 0.6682 | 10.00 | 0.0656 | 0.6691 | 10.19 | -1.9% |
| sg13g2_dfrbp_1 | CLK:Q:rise | 0.1915 | 2.1669 | 11.31 | 0.1887 | 2.1333 | 11.30 | +0.1% |
| sg13g2_dfrbp_1 | CLK:Q:fall | 0.1714 | 2.1949 | 12.81 | 0.1691 | 2.1730 | 12.85 | -0.3% |
| sg13g2_dfrbp_1 | CLK:Q_N:rise | 0.1384 | 1.7667 | 12.76 | 0.1382 | 1.7676 | 12.79 | -0.2% |
| sg13g2_dfrbp_1 | CLK:Q_N:fall | 0.1552 | 1.7268 | 11.13 | 0.1538 | 1.7170 | 11.17 | -0.3% |
| sg13g2_dfrbp_1 | RESET_B:Q:fall | 0.2437 | 3.3071 | 13.57 | 0.2418 | 3.3278 | 13.77 | -1.4% |
| sg13g2_dfrbp_1 | RESET_B:Q_N:rise | 0.2064 | 2.7508 | 13.33 | 0.2069 | 2.8177 | 13.62 | -2.2% |
| sg13g2_inv_1 | A:Y:rise | 0.0256 | 0.2666 | 10.40 | 0.0248 | 0.2656 | 10.72 | -2.9% |
| sg13g2_inv_1 | A:Y:fall | 0.0267 | 0.2776 | 10.39 | 0.0259 | 0.2778 | 10.74 | -3.3% |
| sg13g2_nand2_1 | A:Y:rise | 0.0289 | 0.2921 | 10.11 | 0.0280 | 0.2913 | 10.42 | -2.9% |
| sg13g2_nand2_1 | A:Y:fall | 0.0408 | 0.4879 | 11.95 | 0.0400 | 0.4977 | 12.46 | -4.1% |
| sg13g2_nand2_1 | B:Y:rise | 0.0327 | 0.3036 | 9.28 | 0.0313 | 0.3041 | 9.72 | -4.5% |
| sg13g2_nand2_1 | B:Y:fall | 0.0473 | 0.5702 | 12.06 | 0.0482 | 0.5901 | 12.25 | -1.6% |
| sg13g2_nor2_1 | A:Y:rise | 0.0568 | 0.5345 | 9.42 | 0.0560 | 0.5543 | 9.90 | -4.9% |
| sg13g2_nor2_1 | A:Y:fall | 0.0328 | 0.3243 | 9.89 | 0.0314 | 0.3273 | 10.41 | -5.0% |
| sg13g2_nor2_1 | B:Y:rise | 0.0472 | 0.4511 | 9.56 | 0.0463 | 0.4556 | 9.84 | -2.9% |
| sg13g2_nor2_1 | B:Y:fall | 0.0296 | 0.3038 | 10.28 | 0.0287 | 0.3041 | 10.61 | -3.1% |
| sg13g2_or2_1 | A:X:rise | 0.0633 | 0.6868 | 10.84 | 0.0622 | 0.6864 | 11.03 | -1.7% |
| sg13g2_or2_1 | A:X:fall | 0.1006 | 1.0614 | 10.55 | 0.1002 | 1.0760 | 10.74 | -1.7% |
| sg13g2_or2_1 | B:X:rise | 0.0589 | 0.6548 | 11.12 | 0.0580 | 0.6539 | 11.27 | -1.3% |
| sg13g2_or2_1 | B:X:fall | 0.0910 | 0.9764 | 10.73 | 0.0914 | 0.9885 | 10.82 | -0.8% |

Worst-state leakage (`.op` after the settled state, as `ifstac worst`):

| cell | top (nW) | worst state at top | VDD_min (nW) | worst state at VDD_min | factor |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 | 0.1133 | `!A1&!A2&!B1&Y` | 0.02733 | `A1&A2&!B1&!Y` | 0.241 |
| sg13g2_and2_1 | 0.1521 | `A&B&X` | 0.03175 | `A&B&X` | 0.209 |
| sg13g2_dfrbp_1 | 0.6025 | `!CLK&!D&RESET_B&Q&!Q_N` | 0.1172 | `!CLK&!D&RESET_B&Q&!Q_N` | 0.195 |
| sg13g2_inv_1 | 0.06609 | `!A&Y` | 0.01538 | `A&!Y` | 0.233 |
| sg13g2_nand2_1 | 0.1082 | `A&B&!Y` | 0.03076 | `A&B&!Y` | 0.284 |
| sg13g2_nor2_1 | 0.1068 | `!A&!B&Y` | 0.01637 | `!A&B&!Y` | 0.153 |
| sg13g2_or2_1 | 0.1369 | `!A&!B&!X` | 0.02507 | `!A&!B&!X` | 0.183 |

Times per run (from a cache holding the models of earlier runs): tests/cases/rca8.v at 5 ns 1.7 min; tests/cases/rca8.v at 25 ns 1.4 min; tests/cases/rca16.v at 5 ns 24.7 min; tests/cases/rca16.v at 25 ns 15.2 min; 42.9 min in all, 3633 ngspice runs.

The floor (the lowest VDD probed) is measured in `reports/supply_floor_typ.md`.

Generated by `python3 bench/report_supply.py --clocks 5n,25n --designs tests/cases/rca8.v,tests/cases/rca16.v`.
