# `ifstac emit` at slow

`ifstac_slow.lib`: 10 cells, 44 CSM arcs; tables from this project's CSMs (integrated over the kit template's 7 input transitions x 7 loads), header (units, thresholds, derate, nom_*, operating_conditions, template indices) read from `sg13g2_stdcell_slow_1p08V_125C.lib`.

- OpenSTA `read_liberty`: 0 warnings.
- Liberty vs direct ngspice (report_dcalc on the template's index points, rise/fall input transitions apart): 44 arcs, 176 points; |delay error| worst 2.82% median 0.25%, |slew error| worst 2.76% median 0.09%; bar 5%: every arc passes. Points: (rise, fall) input transitions 0.0966/0.3294, 0.3294/0.0966 ns x loads 0.0234, 0.0648 pF, all on the template's index; bar 5% on delay and on output slew at every point.
- `report_dcalc` on every arc at input slews 0.05, 0.3, 1.0 ns and loads 0.002, 0.02, 0.1 pF, emitted vs shipped: 414 delays; error median -3.6% (|median| 3.8%, bar 25%), 5-95% -9.5..+1.5%, worst -17.1%. The kit netlists carry no wiring parasitics, so the shipped tables are expected to be slower.

- Timing checks: 72 checks (setup/hold, recovery/removal, min_pulse_width) by bisection on ngspice runs over the kit's constraint indices, criterion in the file's comment (10% CLK->Q pushout; 10% VDD glitch where the wanted output holds); values at one point beside the shipped file's below.
- internal_power: 44 tables (one per CSM arc, 3x3 transitions x loads) from the measured supply energy less leakage, less C*VDD^2 on a rising output.

Per arc against direct ngspice of the kit netlist (worst signed error over the points):

| arc | input edge | points | delay worst | slew worst | result |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->Q rise | CLK rise | 4 | -0.95% | +0.17% | pass |
| sg13g2_dfrbp_1 CLK->Q fall | CLK rise | 4 | -0.33% | +0.09% | pass |
| sg13g2_dfrbp_1 CLK->Q_N rise | CLK rise | 4 | -0.56% | +0.72% | pass |
| sg13g2_dfrbp_1 CLK->Q_N fall | CLK rise | 4 | -0.65% | -1.05% | pass |
| sg13g2_dfrbp_1 RESET_B->Q fall | RESET_B fall | 4 | -1.12% | +0.25% | pass |
| sg13g2_dfrbp_1 RESET_B->Q_N rise | RESET_B fall | 4 | -0.64% | +0.29% | pass |
| sg13g2_dfrbpq_2 CLK->Q rise | CLK rise | 4 | +0.26% | +0.14% | pass |
| sg13g2_dfrbpq_2 CLK->Q fall | CLK rise | 4 | -0.30% | +0.19% | pass |
| sg13g2_dfrbpq_2 RESET_B->Q fall | RESET_B fall | 4 | -0.56% | +0.18% | pass |
| sg13g2_sdfrbp_2 CLK->Q rise | CLK rise | 4 | -2.37% | +0.70% | pass |
| sg13g2_sdfrbp_2 CLK->Q fall | CLK rise | 4 | -0.86% | +0.19% | pass |
| sg13g2_sdfrbp_2 CLK->Q_N rise | CLK rise | 4 | -0.52% | -1.24% | pass |
| sg13g2_sdfrbp_2 CLK->Q_N fall | CLK rise | 4 | -0.73% | -2.76% | pass |
| sg13g2_sdfrbp_2 RESET_B->Q fall | RESET_B fall | 4 | -2.30% | +1.24% | pass |
| sg13g2_sdfrbp_2 RESET_B->Q_N rise | RESET_B fall | 4 | -0.60% | -0.70% | pass |
| sg13g2_sdfbbp_1 CLK->Q rise | CLK rise | 4 | -0.85% | +0.14% | pass |
| sg13g2_sdfbbp_1 CLK->Q fall | CLK rise | 4 | -0.25% | +0.06% | pass |
| sg13g2_sdfbbp_1 CLK->Q_N rise | CLK rise | 4 | -0.29% | +0.27% | pass |
| sg13g2_sdfbbp_1 CLK->Q_N fall | CLK rise | 4 | -0.31% | +0.38% | pass |
| sg13g2_sdfbbp_1 RESET_B->Q fall | RESET_B fall | 4 | -0.02% | +0.06% | pass |
| sg13g2_sdfbbp_1 RESET_B->Q_N rise | RESET_B fall | 4 | -0.14% | +0.15% | pass |
| sg13g2_sdfbbp_1 SET_B->Q rise | SET_B fall | 4 | -0.48% | +0.04% | pass |
| sg13g2_sdfbbp_1 SET_B->Q_N fall | SET_B fall | 4 | -0.49% | -1.00% | pass |
| sg13g2_dllrq_1 D->Q rise | D rise | 4 | -1.93% | +0.07% | pass |
| sg13g2_dllrq_1 D->Q fall | D fall | 4 | -1.32% | +0.06% | pass |
| sg13g2_dllrq_1 GATE_N->Q rise | GATE_N fall | 4 | -0.24% | +0.17% | pass |
| sg13g2_dllrq_1 GATE_N->Q fall | GATE_N fall | 4 | -0.15% | +0.12% | pass |
| sg13g2_dllrq_1 RESET_B->Q fall | RESET_B fall | 4 | -0.37% | -0.46% | pass |
| sg13g2_slgcp_1 CLK->GCLK rise | CLK rise | 4 | +0.56% | +0.10% | pass |
| sg13g2_slgcp_1 CLK->GCLK fall | CLK fall | 4 | -0.24% | +0.18% | pass |
| sg13g2_inv_1 A->Y rise | A fall | 4 | -0.05% | -0.05% | pass |
| sg13g2_inv_1 A->Y fall | A rise | 4 | -0.07% | +0.12% | pass |
| sg13g2_buf_1 A->X rise | A rise | 4 | +0.08% | +0.05% | pass |
| sg13g2_buf_1 A->X fall | A fall | 4 | -0.04% | +0.11% | pass |
| sg13g2_nand2_1 A->Y rise | A fall | 4 | -0.06% | +0.07% | pass |
| sg13g2_nand2_1 A->Y fall | A rise | 4 | -0.18% | +0.07% | pass |
| sg13g2_nand2_1 B->Y rise | B fall | 4 | +0.09% | -0.31% | pass |
| sg13g2_nand2_1 B->Y fall | B rise | 4 | +0.26% | +0.24% | pass |
| sg13g2_mux2_1 A0->X rise | A0 rise | 4 | -0.51% | +0.09% | pass |
| sg13g2_mux2_1 A0->X fall | A0 fall | 4 | -0.55% | -0.36% | pass |
| sg13g2_mux2_1 A1->X rise | A1 rise | 4 | -0.35% | +0.08% | pass |
| sg13g2_mux2_1 A1->X fall | A1 fall | 4 | -0.57% | -0.36% | pass |
| sg13g2_mux2_1 S->X rise | S rise | 4 | -1.34% | -0.15% | pass |
| sg13g2_mux2_1 S->X fall | S fall | 4 | -2.82% | +0.37% | pass |

Against the shipped file:

| arc | n | delay median | delay worst | slew median |
|---|---|---|---|---|
| sg13g2_buf_1 A->X fall | 9 | -2.1% | -6.7% | -1.3% |
| sg13g2_buf_1 A->X rise | 9 | -2.2% | -8.5% | -1.3% |
| sg13g2_dfrbp_1 CLK->Q fall | 9 | -4.2% | -7.3% | -1.0% |
| sg13g2_dfrbp_1 CLK->Q rise | 9 | -2.4% | -6.1% | -0.9% |
| sg13g2_dfrbp_1 CLK->Q_N fall | 9 | -4.0% | -6.5% | -2.0% |
| sg13g2_dfrbp_1 CLK->Q_N rise | 9 | -4.4% | -8.8% | -1.3% |
| sg13g2_dfrbp_1 RESET_B->Q fall | 9 | -4.2% | -12.3% | +0.8% |
| sg13g2_dfrbp_1 RESET_B->Q_N rise | 9 | -4.1% | -14.9% | +10.6% |
| sg13g2_dfrbpq_2 CLK->Q fall | 9 | -6.6% | -10.1% | -5.3% |
| sg13g2_dfrbpq_2 CLK->Q rise | 9 | -4.9% | -7.2% | -6.5% |
| sg13g2_dfrbpq_2 RESET_B->Q fall | 9 | -11.1% | -17.1% | -1.6% |
| sg13g2_dllrq_1 D->Q fall | 9 | -4.2% | -5.2% | -1.7% |
| sg13g2_dllrq_1 D->Q rise | 9 | -4.1% | -5.3% | -1.6% |
| sg13g2_dllrq_1 GATE_N->Q fall | 9 | -2.3% | -4.4% | -1.6% |
| sg13g2_dllrq_1 GATE_N->Q rise | 9 | -4.7% | -6.5% | -1.5% |
| sg13g2_dllrq_1 RESET_B->Q fall | 9 | -1.2% | -6.1% | -1.0% |
| sg13g2_inv_1 A->Y fall | 9 | -6.0% | -9.6% | -5.0% |
| sg13g2_inv_1 A->Y rise | 9 | -3.4% | -7.3% | -4.8% |
| sg13g2_mux2_1 A0->X fall | 9 | -1.4% | -3.8% | -1.4% |
| sg13g2_mux2_1 A0->X rise | 9 | -1.5% | -4.7% | -2.3% |
| sg13g2_mux2_1 A1->X fall | 9 | -1.5% | -3.8% | -1.7% |
| sg13g2_mux2_1 A1->X rise | 9 | -1.6% | -4.8% | -2.6% |
| sg13g2_mux2_1 S->X fall | 18 | -1.9% | -6.1% | -1.4% |
| sg13g2_mux2_1 S->X rise | 18 | -0.9% | -4.9% | -2.0% |
| sg13g2_nand2_1 A->Y fall | 9 | -2.0% | -8.8% | -0.6% |
| sg13g2_nand2_1 A->Y rise | 9 | -1.2% | -7.2% | -0.6% |
| sg13g2_nand2_1 B->Y fall | 9 | -0.7% | -6.5% | -0.6% |
| sg13g2_nand2_1 B->Y rise | 9 | -1.0% | -7.1% | -2.0% |
| sg13g2_sdfbbp_1 CLK->Q fall | 9 | -3.8% | -6.0% | -1.0% |
| sg13g2_sdfbbp_1 CLK->Q rise | 9 | -5.5% | -8.1% | -0.7% |
| sg13g2_sdfbbp_1 CLK->Q_N fall | 9 | -7.2% | -8.8% | -2.0% |
| sg13g2_sdfbbp_1 CLK->Q_N rise | 9 | -5.0% | -6.6% | -1.3% |
| sg13g2_sdfbbp_1 RESET_B->Q fall | 9 | -5.7% | -8.4% | -1.1% |
| sg13g2_sdfbbp_1 RESET_B->Q_N rise | 9 | -7.1% | -9.4% | -1.7% |
| sg13g2_sdfbbp_1 SET_B->Q rise | 9 | -2.4% | -6.6% | -0.9% |
| sg13g2_sdfbbp_1 SET_B->Q_N fall | 9 | -3.8% | -5.8% | -2.6% |
| sg13g2_sdfrbp_2 CLK->Q fall | 9 | -6.6% | -11.0% | -6.7% |
| sg13g2_sdfrbp_2 CLK->Q rise | 9 | -7.0% | -11.6% | -8.1% |
| sg13g2_sdfrbp_2 CLK->Q_N fall | 9 | -5.4% | -8.8% | -2.9% |
| sg13g2_sdfrbp_2 CLK->Q_N rise | 9 | -5.9% | -10.6% | -2.3% |
| sg13g2_sdfrbp_2 RESET_B->Q fall | 9 | -2.1% | -11.0% | -1.2% |
| sg13g2_sdfrbp_2 RESET_B->Q_N rise | 9 | -3.0% | -14.3% | +24.1% |
| sg13g2_slgcp_1 CLK->GCLK fall | 9 | -0.5% | -3.3% | -0.4% |
| sg13g2_slgcp_1 CLK->GCLK rise | 9 | -0.8% | +3.4% | -1.2% |

Yosys (`dfflibmap -liberty`, `abc -liberty`) with the emitted file, then Icarus Verilog of RTL and mapped netlist side by side (the kit's cell models), random enable, a reset in the middle:

- `counter_rst` (tests/cases/counters.v): sg13g2_dfrbpq_2 x4, sg13g2_inv_1 x8, sg13g2_nand2_1 x9; 200 cycles, 0 mismatches (197 output changes).
- `counter_en` (tests/cases/counters.v): sg13g2_dfrbpq_2 x4, sg13g2_inv_1 x11, sg13g2_nand2_1 x12; 200 cycles, 0 mismatches (100 output changes).

Yosys `clockgate -liberty` on a register with an enable selects `sg13g2_slgcp_1` from the emitted file and inserts it (sg13g2_slgcp_1 x1).

![histogram](figures/emit_slow.png)

Timing checks (ns) at 0.516 ns constrained and related transitions (pulse widths at 0.516 ns), emitted (bisection on ngspice, 10% pushout) beside the shipped file's:

| cell | pin | related | timing_type | edge | emitted | shipped |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | CLK | min_pulse_width | rise | 0.172 | 0.852 |
| sg13g2_dfrbp_1 | CLK | CLK | min_pulse_width | fall | 0.239 | 0.852 |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | rise | -0.068 | -0.191 |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | fall | -0.030 | -0.102 |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | rise | 0.205 | 0.285 |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | fall | 0.195 | 0.237 |
| sg13g2_dfrbp_1 | RESET_B | CLK | recovery_rising | rise | 0.220 | 0.293 |
| sg13g2_dfrbp_1 | RESET_B | CLK | removal_rising | rise | -0.172 | -0.267 |
| sg13g2_dfrbp_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.172 | 0.852 |
| sg13g2_dfrbpq_2 | CLK | CLK | min_pulse_width | rise | 0.136 | 0.852 |
| sg13g2_dfrbpq_2 | CLK | CLK | min_pulse_width | fall | 0.236 | 0.852 |
| sg13g2_dfrbpq_2 | D | CLK | hold_rising | rise | -0.076 | -0.199 |
| sg13g2_dfrbpq_2 | D | CLK | hold_rising | fall | -0.030 | -0.107 |
| sg13g2_dfrbpq_2 | D | CLK | setup_rising | rise | 0.209 | 0.285 |
| sg13g2_dfrbpq_2 | D | CLK | setup_rising | fall | 0.192 | 0.234 |
| sg13g2_dfrbpq_2 | RESET_B | CLK | recovery_rising | rise | 0.223 | 0.293 |
| sg13g2_dfrbpq_2 | RESET_B | CLK | removal_rising | rise | -0.169 | -0.265 |
| sg13g2_dfrbpq_2 | RESET_B | RESET_B | min_pulse_width | fall | 0.168 | 0.852 |
| sg13g2_sdfrbp_2 | CLK | CLK | min_pulse_width | rise | 0.225 | 0.852 |
| sg13g2_sdfrbp_2 | CLK | CLK | min_pulse_width | fall | 0.239 | - |
| sg13g2_sdfrbp_2 | D | CLK | hold_rising | rise | -0.187 | -0.313 |
| sg13g2_sdfrbp_2 | D | CLK | hold_rising | fall | -0.198 | -0.237 |
| sg13g2_sdfrbp_2 | D | CLK | setup_rising | rise | 0.330 | 0.397 |
| sg13g2_sdfrbp_2 | D | CLK | setup_rising | fall | 0.366 | 0.349 |
| sg13g2_sdfrbp_2 | RESET_B | CLK | recovery_rising | rise | 0.218 | 0.298 |
| sg13g2_sdfrbp_2 | RESET_B | CLK | removal_rising | rise | -0.177 | -0.270 |
| sg13g2_sdfrbp_2 | RESET_B | RESET_B | min_pulse_width | fall | 0.174 | 0.852 |
| sg13g2_sdfrbp_2 | SCD | CLK | hold_rising | rise | -0.187 | -0.313 |
| sg13g2_sdfrbp_2 | SCD | CLK | hold_rising | fall | -0.198 | -0.232 |
| sg13g2_sdfrbp_2 | SCD | CLK | setup_rising | rise | 0.329 | 0.397 |
| sg13g2_sdfrbp_2 | SCD | CLK | setup_rising | fall | 0.366 | 0.349 |
| sg13g2_sdfrbp_2 | SCE | CLK | hold_rising | rise | -0.198 | -0.318 |
| sg13g2_sdfrbp_2 | SCE | CLK | hold_rising | fall | -0.211 | -0.237 |
| sg13g2_sdfrbp_2 | SCE | CLK | setup_rising | rise | 0.417 | 0.402 |
| sg13g2_sdfrbp_2 | SCE | CLK | setup_rising | fall | 0.386 | 0.354 |
| sg13g2_sdfbbp_1 | CLK | CLK | min_pulse_width | rise | 0.172 | 0.852 |
| sg13g2_sdfbbp_1 | CLK | CLK | min_pulse_width | fall | 0.287 | 0.852 |
| sg13g2_sdfbbp_1 | D | CLK | hold_rising | rise | -0.150 | -0.265 |
| sg13g2_sdfbbp_1 | D | CLK | hold_rising | fall | -0.157 | -0.181 |
| sg13g2_sdfbbp_1 | D | CLK | setup_rising | rise | 0.215 | 0.303 |
| sg13g2_sdfbbp_1 | D | CLK | setup_rising | fall | 0.273 | 0.280 |
| sg13g2_sdfbbp_1 | RESET_B | CLK | recovery_rising | rise | 0.117 | 0.158 |
| sg13g2_sdfbbp_1 | RESET_B | CLK | removal_rising | rise | -0.065 | -0.112 |
| sg13g2_sdfbbp_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.235 | 0.852 |
| sg13g2_sdfbbp_1 | SCD | CLK | hold_rising | rise | -0.189 | -0.316 |
| sg13g2_sdfbbp_1 | SCD | CLK | hold_rising | fall | -0.206 | -0.222 |
| sg13g2_sdfbbp_1 | SCD | CLK | setup_rising | rise | 0.261 | 0.354 |
| sg13g2_sdfbbp_1 | SCD | CLK | setup_rising | fall | 0.329 | 0.323 |
| sg13g2_sdfbbp_1 | SCE | CLK | hold_rising | rise | -0.166 | -0.288 |
| sg13g2_sdfbbp_1 | SCE | CLK | hold_rising | fall | -0.160 | -0.163 |
| sg13g2_sdfbbp_1 | SCE | CLK | setup_rising | rise | 0.334 | 0.328 |
| sg13g2_sdfbbp_1 | SCE | CLK | setup_rising | fall | 0.276 | 0.262 |
| sg13g2_sdfbbp_1 | SET_B | CLK | recovery_rising | rise | 0.054 | 0.043 |
| sg13g2_sdfbbp_1 | SET_B | CLK | removal_rising | rise | 0.047 | 0.107 |
| sg13g2_sdfbbp_1 | SET_B | SET_B | min_pulse_width | fall | 0.143 | 0.852 |
| sg13g2_dllrq_1 | D | GATE_N | hold_rising | rise | -0.111 | -0.109 |
| sg13g2_dllrq_1 | D | GATE_N | hold_rising | fall | -0.136 | -0.237 |
| sg13g2_dllrq_1 | D | GATE_N | setup_rising | rise | 0.134 | 0.125 |
| sg13g2_dllrq_1 | D | GATE_N | setup_rising | fall | 0.151 | 0.262 |
| sg13g2_dllrq_1 | GATE_N | GATE_N | min_pulse_width | fall | 0.170 | 0.852 |
| sg13g2_dllrq_1 | RESET_B | GATE_N | recovery_rising | rise | -0.028 | -0.109 |
| sg13g2_dllrq_1 | RESET_B | GATE_N | removal_rising | rise | 0.064 | 0.135 |
| sg13g2_dllrq_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.118 | 0.852 |
| sg13g2_slgcp_1 | GATE | CLK | hold_rising | rise | -0.082 | -0.183 |
| sg13g2_slgcp_1 | GATE | CLK | hold_rising | fall | -0.113 | -0.156 |
| sg13g2_slgcp_1 | GATE | CLK | setup_rising | rise | 0.147 | 0.251 |
| sg13g2_slgcp_1 | GATE | CLK | setup_rising | fall | 0.145 | 0.225 |
| sg13g2_slgcp_1 | CLK | CLK | min_pulse_width | fall | 0.176 | 0.852 |
| sg13g2_slgcp_1 | SCE | CLK | hold_rising | rise | -0.091 | -0.198 |
| sg13g2_slgcp_1 | SCE | CLK | hold_rising | fall | -0.124 | -0.155 |
| sg13g2_slgcp_1 | SCE | CLK | setup_rising | rise | 0.155 | 0.270 |
| sg13g2_slgcp_1 | SCE | CLK | setup_rising | fall | 0.157 | 0.216 |

Generated by `ifstac emit --lib --compare --corner slow --grid small --checks spice --report reports/emit_slow.md`.
