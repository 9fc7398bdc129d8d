# Schematic against extracted netlists at typ

Corner typ: mos_tt, 1.2 V, 25 C. Extracted netlists: Magic 8.3.629 on the kit's `sg13g2_stdcell.gds` with `ihp-sg13g2.magicrc` (`extract all; ext2spice lvs; ext2spice cthresh 0`), compared with the kit's `sg13g2_stdcell.spice` by netgen 1.5.321 with the kit's `ihp-sg13g2_setup.tcl`, ports put in the schematic's order and every net renamed to the schematic net LVS paired it with (`ifstac/layout/`). Factor = extracted / schematic (the seed's layout degradation factor).

**What the extraction leaves out.** No wiring resistance (every net is one node), no capacitance to neighbouring cells or to wiring above the cell (the cell is extracted alone), and no well or substrate network beyond the devices' bulk pins. It adds the coupling and area/fringe capacitances of the cell's own wiring (C lines, each between two nets or a net and a rail) and the devices' drawn source/drain areas and perimeters (ad/as/pd/ps) in place of the schematic's estimates; multi-finger devices come out as one device per finger (netgen merges them for LVS).

## Per cell (Tables 21-23 of Subthreshold CMOS Cell Library by 22 nm FDSOI Technology)

Delay and slew: geometric mean of the factors over the cell's arcs (each arc below); energy: the energy of all the cell's arcs together, extracted over schematic; direct ngspice, 100 ps input ramp on the pin, 5 fF on the output. Leakage: the worst stable state of each view (`worst`'s .op per state). Wiring C: the sum of the extracted coupling capacitors.

| cell | devices sch/ext | wiring C | worst leakage sch | ext | factor | delay factor (arcs) | slew factor | energy factor |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 34/34 | 16.59 fF | 602.5 pW | 602.5 pW | 1.000 | 1.136 (6) | 1.120 | 1.229 |
| sg13g2_dfrbpq_2 | 32/34 | 16.61 fF | 581.2 pW | 580.6 pW | 0.999 | 1.185 (3) | 1.188 | 1.292 |
| sg13g2_sdfrbp_2 | 46/50 | 22.57 fF | 926.7 pW | 926.6 pW | 1.000 | 1.182 (6) | 1.195 | 1.267 |
| sg13g2_sdfbbp_1 | 48/48 | 21.73 fF | 807.1 pW | 807.1 pW | 1.000 | 1.187 (8) | 1.129 | 1.258 |
| sg13g2_dllrq_1 | 20/20 | 7.58 fF | 397.2 pW | 397.2 pW | 1.000 | 1.181 (5) | 1.148 | 1.225 |
| sg13g2_slgcp_1 | 22/22 | 8.37 fF | 448.6 pW | 448.6 pW | 1.000 | 1.067 (2) | 1.100 | 1.245 |
| sg13g2_inv_1 | 2/2 | 0.89 fF | 66.1 pW | 66.1 pW | 1.000 | 1.035 (2) | 1.026 | 1.069 |
| sg13g2_buf_1 | 4/4 | 1.54 fF | 109.1 pW | 109.1 pW | 1.000 | 1.114 (2) | 1.099 | 1.158 |
| sg13g2_nand2_1 | 4/4 | 1.59 fF | 108.2 pW | 108.2 pW | 1.000 | 1.030 (4) | 1.032 | 1.050 |
| sg13g2_mux2_1 | 12/12 | 5.00 fF | 229.3 pW | 229.3 pW | 1.000 | 1.120 (6) | 1.145 | 1.170 |

Over all 44 arcs: delay factor 1.017..1.243 (geometric mean 1.138); slew factor 1.019..1.220 (geometric mean 1.128); energy factor, over the 41 arcs that draw energy from the supply, 1.034..1.363 (geometric mean 1.220). Worst-state leakage does not move: the devices are the same, and ad/as/pd/ps barely change the junction leakage. (The seed's Table 21 saw static power fall after layout; not here.)

Negative energies (sg13g2_inv_1 A:Y:fall, sg13g2_nand2_1 A:Y:fall, sg13g2_nand2_1 B:Y:fall): on a falling output of a single inverting stage the supply delivers no charge to the load, and charge coupled in by the input's edge (through the PMOS gate to its source and well, most likely) flows back into VDD. Their factors are ratios of two small negative numbers and say little; the per-cell energy factor above sums each cell's arcs.

## Per arc

| cell | arc | type | delay sch | ext | factor | slew sch | ext | factor | energy sch | ext | factor |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK:Q:rise | rising_edge | 229.4 ps | 254.8 ps | 1.111 | 31.5 ps | 35.2 ps | 1.119 | 32.20 fJ | 38.58 fJ | 1.198 |
| sg13g2_dfrbp_1 | CLK:Q:fall | rising_edge | 207.2 ps | 245.5 ps | 1.185 | 25.6 ps | 28.9 ps | 1.128 | 25.73 fJ | 33.30 fJ | 1.295 |
| sg13g2_dfrbp_1 | CLK:Q_N:rise | rising_edge | 177.5 ps | 209.2 ps | 1.178 | 42.2 ps | 47.9 ps | 1.135 | 32.77 fJ | 40.34 fJ | 1.231 |
| sg13g2_dfrbp_1 | CLK:Q_N:fall | rising_edge | 195.5 ps | 213.7 ps | 1.093 | 49.2 ps | 54.9 ps | 1.117 | 24.92 fJ | 31.31 fJ | 1.257 |
| sg13g2_dfrbp_1 | RESET_B:Q:fall | clear | 286.8 ps | 324.2 ps | 1.130 | 27.5 ps | 30.8 ps | 1.120 | 22.90 fJ | 28.25 fJ | 1.234 |
| sg13g2_dfrbp_1 | RESET_B:Q_N:rise | preset | 252.9 ps | 284.1 ps | 1.124 | 54.6 ps | 60.2 ps | 1.103 | 29.86 fJ | 35.22 fJ | 1.179 |
| sg13g2_dfrbpq_2 | CLK:Q:rise | rising_edge | 198.0 ps | 227.4 ps | 1.149 | 23.9 ps | 28.5 ps | 1.193 | 30.76 fJ | 37.71 fJ | 1.226 |
| sg13g2_dfrbpq_2 | CLK:Q:fall | rising_edge | 193.4 ps | 237.5 ps | 1.228 | 21.2 ps | 25.3 ps | 1.193 | 23.93 fJ | 32.62 fJ | 1.363 |
| sg13g2_dfrbpq_2 | RESET_B:Q:fall | clear | 250.2 ps | 294.9 ps | 1.178 | 22.1 ps | 26.1 ps | 1.179 | 20.75 fJ | 27.16 fJ | 1.309 |
| sg13g2_sdfrbp_2 | CLK:Q:rise | rising_edge | 265.8 ps | 311.0 ps | 1.170 | 26.5 ps | 32.3 ps | 1.220 | 37.98 fJ | 46.87 fJ | 1.234 |
| sg13g2_sdfrbp_2 | CLK:Q:fall | rising_edge | 231.4 ps | 284.3 ps | 1.229 | 22.5 ps | 27.4 ps | 1.219 | 31.02 fJ | 41.14 fJ | 1.326 |
| sg13g2_sdfrbp_2 | CLK:Q_N:rise | rising_edge | 172.0 ps | 209.1 ps | 1.216 | 32.9 ps | 39.5 ps | 1.201 | 38.09 fJ | 48.20 fJ | 1.266 |
| sg13g2_sdfrbp_2 | CLK:Q_N:fall | rising_edge | 193.7 ps | 220.3 ps | 1.137 | 41.8 ps | 49.2 ps | 1.178 | 30.55 fJ | 39.46 fJ | 1.292 |
| sg13g2_sdfrbp_2 | RESET_B:Q:fall | clear | 329.1 ps | 387.4 ps | 1.177 | 25.1 ps | 30.2 ps | 1.200 | 28.72 fJ | 36.62 fJ | 1.275 |
| sg13g2_sdfrbp_2 | RESET_B:Q_N:rise | preset | 253.7 ps | 295.7 ps | 1.166 | 46.8 ps | 54.1 ps | 1.156 | 35.57 fJ | 43.49 fJ | 1.223 |
| sg13g2_sdfbbp_1 | CLK:Q:rise | rising_edge | 330.0 ps | 402.9 ps | 1.221 | 32.1 ps | 36.2 ps | 1.129 | 35.97 fJ | 44.24 fJ | 1.230 |
| sg13g2_sdfbbp_1 | CLK:Q:fall | rising_edge | 281.8 ps | 345.8 ps | 1.227 | 26.7 ps | 30.0 ps | 1.125 | 26.99 fJ | 35.72 fJ | 1.323 |
| sg13g2_sdfbbp_1 | CLK:Q_N:rise | rising_edge | 245.2 ps | 303.8 ps | 1.239 | 41.0 ps | 46.7 ps | 1.138 | 34.05 fJ | 42.79 fJ | 1.257 |
| sg13g2_sdfbbp_1 | CLK:Q_N:fall | rising_edge | 287.6 ps | 353.8 ps | 1.230 | 45.5 ps | 52.4 ps | 1.153 | 28.68 fJ | 36.95 fJ | 1.289 |
| sg13g2_sdfbbp_1 | RESET_B:Q:fall | clear | 237.5 ps | 278.0 ps | 1.170 | 26.9 ps | 30.2 ps | 1.125 | 27.94 fJ | 34.77 fJ | 1.245 |
| sg13g2_sdfbbp_1 | RESET_B:Q_N:rise | preset | 200.7 ps | 235.8 ps | 1.175 | 41.9 ps | 47.4 ps | 1.131 | 35.02 fJ | 41.87 fJ | 1.195 |
| sg13g2_sdfbbp_1 | SET_B:Q:rise | preset | 165.6 ps | 186.1 ps | 1.123 | 30.5 ps | 33.7 ps | 1.104 | 40.06 fJ | 49.96 fJ | 1.247 |
| sg13g2_sdfbbp_1 | SET_B:Q_N:fall | clear | 129.1 ps | 144.3 ps | 1.118 | 33.5 ps | 37.7 ps | 1.127 | 32.85 fJ | 42.77 fJ | 1.302 |
| sg13g2_dllrq_1 | D:Q:rise | combinational | 228.0 ps | 268.8 ps | 1.179 | 34.9 ps | 40.3 ps | 1.153 | 22.52 fJ | 25.94 fJ | 1.152 |
| sg13g2_dllrq_1 | D:Q:fall | combinational | 202.9 ps | 239.3 ps | 1.179 | 27.0 ps | 31.2 ps | 1.154 | 19.47 fJ | 24.46 fJ | 1.256 |
| sg13g2_dllrq_1 | GATE_N:Q:rise | falling_edge | 246.1 ps | 306.0 ps | 1.243 | 35.4 ps | 40.6 ps | 1.148 | 29.90 fJ | 36.30 fJ | 1.214 |
| sg13g2_dllrq_1 | GATE_N:Q:fall | falling_edge | 199.1 ps | 238.4 ps | 1.197 | 27.3 ps | 31.3 ps | 1.148 | 22.30 fJ | 28.50 fJ | 1.278 |
| sg13g2_dllrq_1 | RESET_B:Q:fall | clear | 110.5 ps | 122.5 ps | 1.109 | 28.5 ps | 32.3 ps | 1.135 | 17.01 fJ | 21.03 fJ | 1.236 |
| sg13g2_slgcp_1 | CLK:GCLK:rise | combinational | 115.4 ps | 123.9 ps | 1.074 | 33.5 ps | 37.0 ps | 1.103 | 18.09 fJ | 21.16 fJ | 1.170 |
| sg13g2_slgcp_1 | CLK:GCLK:fall | combinational | 106.7 ps | 113.1 ps | 1.059 | 26.8 ps | 29.3 ps | 1.097 | 26.96 fJ | 34.92 fJ | 1.295 |
| sg13g2_inv_1 | A:Y:rise | combinational | 61.8 ps | 64.0 ps | 1.036 | 42.1 ps | 43.2 ps | 1.026 | 11.50 fJ | 12.15 fJ | 1.056 |
| sg13g2_inv_1 | A:Y:fall | combinational | 58.7 ps | 60.6 ps | 1.033 | 34.8 ps | 35.7 ps | 1.025 | -1.27 fJ | -1.21 fJ | 0.949 |
| sg13g2_buf_1 | A:X:rise | combinational | 91.3 ps | 101.4 ps | 1.111 | 30.1 ps | 32.9 ps | 1.093 | 10.60 fJ | 11.62 fJ | 1.096 |
| sg13g2_buf_1 | A:X:fall | combinational | 93.8 ps | 104.8 ps | 1.117 | 26.0 ps | 28.8 ps | 1.105 | 7.43 fJ | 9.26 fJ | 1.246 |
| sg13g2_nand2_1 | A:Y:rise | combinational | 65.4 ps | 68.1 ps | 1.041 | 43.8 ps | 44.7 ps | 1.019 | 12.28 fJ | 13.29 fJ | 1.082 |
| sg13g2_nand2_1 | A:Y:fall | combinational | 77.1 ps | 80.3 ps | 1.041 | 49.5 ps | 51.2 ps | 1.034 | -0.75 fJ | -1.00 fJ | 1.323 |
| sg13g2_nand2_1 | B:Y:rise | combinational | 71.2 ps | 72.7 ps | 1.021 | 45.4 ps | 46.4 ps | 1.021 | 14.12 fJ | 14.80 fJ | 1.048 |
| sg13g2_nand2_1 | B:Y:fall | combinational | 81.8 ps | 83.2 ps | 1.017 | 45.2 ps | 47.6 ps | 1.054 | -0.65 fJ | -0.85 fJ | 1.302 |
| sg13g2_mux2_1 | A0:X:rise | combinational | 121.3 ps | 136.0 ps | 1.121 | 34.1 ps | 39.4 ps | 1.157 | 12.18 fJ | 13.37 fJ | 1.097 |
| sg13g2_mux2_1 | A0:X:fall | combinational | 143.7 ps | 163.4 ps | 1.138 | 42.4 ps | 47.6 ps | 1.123 | 10.96 fJ | 13.73 fJ | 1.253 |
| sg13g2_mux2_1 | A1:X:rise | combinational | 121.2 ps | 137.9 ps | 1.138 | 34.0 ps | 39.1 ps | 1.150 | 11.75 fJ | 12.15 fJ | 1.034 |
| sg13g2_mux2_1 | A1:X:fall | combinational | 143.7 ps | 167.0 ps | 1.162 | 42.4 ps | 47.8 ps | 1.128 | 11.49 fJ | 15.27 fJ | 1.329 |
| sg13g2_mux2_1 | S:X:rise | combinational | 124.5 ps | 134.2 ps | 1.078 | 34.0 ps | 39.1 ps | 1.149 | 12.77 fJ | 14.42 fJ | 1.129 |
| sg13g2_mux2_1 | S:X:fall | combinational | 152.7 ps | 165.3 ps | 1.083 | 35.1 ps | 40.9 ps | 1.165 | 18.60 fJ | 22.04 fJ | 1.185 |

## Per input pin: capacitance

Liberty pin capacitance (mean of rise and fall) from each view's CSM receivers: the current of an ideal 100 ps ramp at the pin over dV/dt, averaged over the swing (`ifstac build`).

| cell | pin | sch | ext | factor |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | 3.462 fF | 3.898 fF | 1.126 |
| sg13g2_dfrbp_1 | D | 1.382 fF | 1.902 fF | 1.377 |
| sg13g2_dfrbp_1 | RESET_B | 3.873 fF | 6.808 fF | 1.758 |
| sg13g2_dfrbpq_2 | CLK | 3.465 fF | 4.113 fF | 1.187 |
| sg13g2_dfrbpq_2 | D | 1.382 fF | 1.768 fF | 1.279 |
| sg13g2_dfrbpq_2 | RESET_B | 3.877 fF | 6.854 fF | 1.768 |
| sg13g2_sdfrbp_2 | CLK | 3.460 fF | 4.107 fF | 1.187 |
| sg13g2_sdfrbp_2 | D | 2.819 fF | 3.273 fF | 1.161 |
| sg13g2_sdfrbp_2 | RESET_B | 3.871 fF | 6.845 fF | 1.768 |
| sg13g2_sdfrbp_2 | SCD | 2.006 fF | 3.048 fF | 1.519 |
| sg13g2_sdfrbp_2 | SCE | 5.294 fF | 5.843 fF | 1.104 |
| sg13g2_sdfbbp_1 | CLK | 3.460 fF | 4.109 fF | 1.188 |
| sg13g2_sdfbbp_1 | D | 1.640 fF | 2.190 fF | 1.335 |
| sg13g2_sdfbbp_1 | RESET_B | 1.896 fF | 2.229 fF | 1.176 |
| sg13g2_sdfbbp_1 | SCD | 1.528 fF | 2.038 fF | 1.334 |
| sg13g2_sdfbbp_1 | SCE | 3.368 fF | 4.435 fF | 1.317 |
| sg13g2_sdfbbp_1 | SET_B | 5.136 fF | 8.462 fF | 1.648 |
| sg13g2_dllrq_1 | D | 2.710 fF | 3.088 fF | 1.139 |
| sg13g2_dllrq_1 | GATE_N | 3.087 fF | 3.541 fF | 1.147 |
| sg13g2_dllrq_1 | RESET_B | 2.977 fF | 3.651 fF | 1.226 |
| sg13g2_slgcp_1 | CLK | 5.744 fF | 6.313 fF | 1.099 |
| sg13g2_slgcp_1 | GATE | 2.744 fF | 3.323 fF | 1.211 |
| sg13g2_slgcp_1 | SCE | 2.522 fF | 2.816 fF | 1.117 |
| sg13g2_inv_1 | A | 3.685 fF | 4.117 fF | 1.117 |
| sg13g2_buf_1 | A | 2.608 fF | 3.152 fF | 1.209 |
| sg13g2_nand2_1 | A | 2.275 fF | 2.698 fF | 1.186 |
| sg13g2_nand2_1 | B | 2.759 fF | 3.183 fF | 1.154 |
| sg13g2_mux2_1 | A0 | 2.819 fF | 3.273 fF | 1.161 |
| sg13g2_mux2_1 | A1 | 2.006 fF | 3.048 fF | 1.519 |
| sg13g2_mux2_1 | S | 5.294 fF | 5.842 fF | 1.104 |

## Wiring resistance: `extresist` (not used)

`python3 bench/extresist.py`: Magic's `extresist` (`ext2sim labels on; ext2sim; extresist tolerance 10; extresist all; ext2spice extresist on`) splits each net into a resistor network. The resistance alone is measured against the same netlist with every R at 1 mohm (RC0). `extresist`'s netlist also replaces the coupling capacitors between nets by capacitors to VSS, which changes the delays more than the resistance does (RC against the C-only extraction C), so the extracted view keeps the C-only netlist and its coupling.

| cell | arc | C | RC0 | RC | R alone | RC vs C |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK:Q:rise | 254.8 ps | 250.3 ps | 252.3 ps | +0.81% | -1.00% |
| sg13g2_dfrbp_1 | CLK:Q:fall | 245.5 ps | 234.3 ps | 236.3 ps | +0.86% | -3.75% |
| sg13g2_dfrbp_1 | CLK:Q_N:rise | 209.2 ps | 201.6 ps | 203.4 ps | +0.89% | -2.78% |
| sg13g2_dfrbp_1 | CLK:Q_N:fall | 213.7 ps | 213.6 ps | 215.5 ps | +0.91% | +0.87% |
| sg13g2_dfrbp_1 | RESET_B:Q:fall | 324.2 ps | 313.9 ps | 316.1 ps | +0.71% | -2.48% |
| sg13g2_dfrbp_1 | RESET_B:Q_N:rise | 284.1 ps | 277.6 ps | 279.5 ps | +0.71% | -1.62% |
| sg13g2_dfrbp_1 | (130 resistors; C netlist 99 capacitors, RC netlist 90) | | | | | |
| sg13g2_inv_1 | A:Y:rise | 64.0 ps | 65.0 ps | 65.2 ps | +0.24% | +1.83% |
| sg13g2_inv_1 | A:Y:fall | 60.6 ps | 61.5 ps | 61.8 ps | +0.46% | +1.94% |
| sg13g2_inv_1 | (12 resistors; C netlist 6 capacitors, RC netlist 13) | | | | | |

## Magic and LVS over the whole kit

80 of 84 cells of `sg13g2_stdcell.spice` extract and match their schematic (netgen: "Circuits match uniquely", no property error, every net paired); 4 do not:

- `sg13g2_fill_1`: LVS mismatch, extracted vs schematic: Verify:  cell /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice has no elements and/or nodes.  Not checked. (build/extracted/sg13g2_fill_1-d752cdccf82cbe4c/lvs.out)
- `sg13g2_fill_2`: LVS mismatch, extracted vs schematic: Verify:  cell /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice has no elements and/or nodes.  Not checked. (build/extracted/sg13g2_fill_2-15a3d3af987bfbf8/lvs.out)
- `sg13g2_fill_4`: LVS mismatch, extracted vs schematic: Verify:  cell /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice has no elements and/or nodes.  Not checked. (build/extracted/sg13g2_fill_4-4a68f2062f23a7cb/lvs.out)
- `sg13g2_fill_8`: LVS mismatch, extracted vs schematic: Verify:  cell /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice has no elements and/or nodes.  Not checked. (build/extracted/sg13g2_fill_8-f3a690765b3fbbed/lvs.out)

| cell | devices | coupling C | nets |
|---|---|---|---|
| sg13g2_a21o_1 | 8 | 29, 3.22 fF | 9 |
| sg13g2_a21o_2 | 10 | 27, 3.37 fF | 9 |
| sg13g2_a21oi_1 | 6 | 24, 1.93 fF | 8 |
| sg13g2_a21oi_2 | 12 | 26, 3.91 fF | 8 |
| sg13g2_a221oi_1 | 10 | 45, 4.10 fF | 12 |
| sg13g2_a22oi_1 | 8 | 35, 3.38 fF | 10 |
| sg13g2_and2_1 | 6 | 20, 2.16 fF | 7 |
| sg13g2_and2_2 | 8 | 20, 2.68 fF | 7 |
| sg13g2_and3_1 | 8 | 32, 2.97 fF | 9 |
| sg13g2_and3_2 | 10 | 32, 3.08 fF | 9 |
| sg13g2_and4_1 | 10 | 40, 3.25 fF | 11 |
| sg13g2_and4_2 | 12 | 38, 3.78 fF | 11 |
| sg13g2_antennanp | 2 | 3, 0.38 fF | 3 |
| sg13g2_buf_1 | 4 | 10, 1.54 fF | 5 |
| sg13g2_buf_16 | 44 | 10, 10.92 fF | 5 |
| sg13g2_buf_2 | 6 | 10, 2.25 fF | 5 |
| sg13g2_buf_4 | 11 | 10, 3.22 fF | 5 |
| sg13g2_buf_8 | 22 | 10, 5.94 fF | 5 |
| sg13g2_decap_4 | 2 | 1, 0.98 fF | 2 |
| sg13g2_decap_8 | 4 | 1, 1.63 fF | 2 |
| sg13g2_dfrbp_1 | 34 | 99, 16.59 fF | 22 |
| sg13g2_dfrbp_2 | 38 | 101, 17.72 fF | 22 |
| sg13g2_dfrbpq_1 | 32 | 97, 15.97 fF | 21 |
| sg13g2_dfrbpq_2 | 34 | 96, 16.61 fF | 21 |
| sg13g2_dlhq_1 | 18 | 63, 9.36 fF | 14 |
| sg13g2_dlhr_1 | 24 | 68, 9.83 fF | 18 |
| sg13g2_dlhrq_1 | 20 | 59, 8.15 fF | 16 |
| sg13g2_dllr_1 | 24 | 65, 10.71 fF | 18 |
| sg13g2_dllrq_1 | 20 | 61, 7.58 fF | 16 |
| sg13g2_dlygate4sd1_1 | 8 | 18, 3.20 fF | 7 |
| sg13g2_dlygate4sd2_1 | 8 | 18, 3.33 fF | 7 |
| sg13g2_dlygate4sd3_1 | 8 | 18, 3.57 fF | 7 |
| sg13g2_ebufn_2 | 12 | 34, 4.47 fF | 9 |
| sg13g2_ebufn_4 | 20 | 34, 8.00 fF | 9 |
| sg13g2_ebufn_8 | 38 | 34, 12.99 fF | 9 |
| sg13g2_einvn_2 | 10 | 28, 3.98 fF | 8 |
| sg13g2_einvn_4 | 18 | 27, 6.88 fF | 8 |
| sg13g2_einvn_8 | 34 | 28, 11.51 fF | 8 |
| sg13g2_inv_1 | 2 | 6, 0.89 fF | 4 |
| sg13g2_inv_16 | 32 | 6, 7.66 fF | 4 |
| sg13g2_inv_2 | 4 | 6, 1.38 fF | 4 |
| sg13g2_inv_4 | 8 | 6, 2.41 fF | 4 |
| sg13g2_inv_8 | 16 | 6, 4.24 fF | 4 |
| sg13g2_lgcp_1 | 20 | 55, 7.26 fF | 15 |
| sg13g2_mux2_1 | 12 | 41, 5.00 fF | 12 |
| sg13g2_mux2_2 | 14 | 41, 5.40 fF | 12 |
| sg13g2_mux4_1 | 26 | 94, 12.18 fF | 22 |
| sg13g2_nand2_1 | 4 | 13, 1.59 fF | 6 |
| sg13g2_nand2_2 | 8 | 15, 2.51 fF | 6 |
| sg13g2_nand2b_1 | 6 | 18, 2.12 fF | 7 |
| sg13g2_nand2b_2 | 10 | 19, 3.24 fF | 7 |
| sg13g2_nand3_1 | 6 | 20, 1.95 fF | 8 |
| sg13g2_nand3b_1 | 8 | 29, 2.63 fF | 9 |
| sg13g2_nand4_1 | 8 | 35, 2.41 fF | 10 |
| sg13g2_nor2_1 | 4 | 13, 1.35 fF | 6 |
| sg13g2_nor2_2 | 8 | 15, 2.36 fF | 6 |
| sg13g2_nor2b_1 | 6 | 18, 1.98 fF | 7 |
| sg13g2_nor2b_2 | 10 | 19, 3.26 fF | 7 |
| sg13g2_nor3_1 | 6 | 20, 1.75 fF | 8 |
| sg13g2_nor3_2 | 12 | 26, 3.84 fF | 8 |
| sg13g2_nor4_1 | 8 | 35, 2.44 fF | 10 |
| sg13g2_nor4_2 | 16 | 39, 5.41 fF | 10 |
| sg13g2_o21ai_1 | 6 | 24, 2.14 fF | 8 |
| sg13g2_or2_1 | 6 | 19, 2.23 fF | 7 |
| sg13g2_or2_2 | 8 | 18, 2.67 fF | 7 |
| sg13g2_or3_1 | 8 | 28, 2.97 fF | 9 |
| sg13g2_or3_2 | 10 | 28, 3.50 fF | 9 |
| sg13g2_or4_1 | 10 | 35, 3.01 fF | 11 |
| sg13g2_or4_2 | 12 | 42, 3.58 fF | 11 |
| sg13g2_sdfbbp_1 | 48 | 179, 21.73 fF | 34 |
| sg13g2_sdfrbp_1 | 46 | 147, 21.82 fF | 31 |
| sg13g2_sdfrbp_2 | 50 | 144, 22.57 fF | 31 |
| sg13g2_sdfrbpq_1 | 42 | 135, 20.12 fF | 29 |
| sg13g2_sdfrbpq_2 | 44 | 135, 20.65 fF | 29 |
| sg13g2_sighold | 4 | 6, 1.26 fF | 4 |
| sg13g2_slgcp_1 | 22 | 60, 8.37 fF | 16 |
| sg13g2_tiehi | 4 | 15, 1.18 fF | 6 |
| sg13g2_tielo | 4 | 15, 1.28 fF | 6 |
| sg13g2_xnor2_1 | 10 | 28, 3.46 fF | 9 |
| sg13g2_xor2_1 | 10 | 28, 3.31 fF | 9 |

This run: 6 ngspice runs, 866 reused from the cache; extraction and LVS of the kit 5 s, all 0.2 min with --jobs 2.

Generated by `python3 bench/report_extracted.py --corner typ --jobs 2`.
