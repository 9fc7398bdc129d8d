# `ifstac emit` at typ, extracted view

`ifstac_typ_extracted.lib`: 10 cells, 44 CSM arcs; tables from this project's CSMs (integrated over the kit template's 7 input transitions x 7 loads), header (units, thresholds, derate, nom_*, operating_conditions, template indices) read from `sg13g2_stdcell_typ_1p20V_25C.lib`.

- OpenSTA `read_liberty`: 0 warnings.
- `report_dcalc` on every arc at input slews 0.05, 0.3, 1.0 ns and loads 0.002, 0.02, 0.1 pF, emitted vs shipped: 396 delays; error median +7.9% (|median| 8.0%, bar 25%), 5-95% -4.8..+16.5%, worst +24.0%. Netlists: Magic's extraction of the kit's GDS (devices with layout ad/as/pd/ps, coupling capacitors, no resistance), LVS-clean against the schematic.

- Timing checks: 72 checks (setup/hold, recovery/removal, min_pulse_width) by bisection on ngspice runs over the kit's constraint indices, criterion in the file's comment (10% CLK->Q pushout; 10% VDD glitch where the wanted output holds); values at one point beside the shipped file's below.
- internal_power: 44 tables (one per CSM arc, 3x3 transitions x loads) from the measured supply energy less leakage, less C*VDD^2 on a rising output.

| arc | n | delay median | delay worst | slew median |
|---|---|---|---|---|
| sg13g2_buf_1 A->X fall | 9 | +8.0% | +14.1% | +1.8% |
| sg13g2_buf_1 A->X rise | 9 | +6.5% | +15.2% | +1.5% |
| sg13g2_dfrbp_1 CLK->Q fall | 9 | +11.4% | +14.0% | +2.5% |
| sg13g2_dfrbp_1 CLK->Q rise | 9 | +6.7% | +9.5% | +2.3% |
| sg13g2_dfrbp_1 CLK->Q_N fall | 9 | +4.3% | +7.6% | +6.4% |
| sg13g2_dfrbp_1 CLK->Q_N rise | 9 | +8.3% | +13.4% | +4.3% |
| sg13g2_dfrbp_1 RESET_B->Q fall | 9 | +2.2% | +11.0% | +4.5% |
| sg13g2_dfrbp_1 RESET_B->Q_N rise | 9 | +2.0% | +9.8% | +15.9% |
| sg13g2_dfrbpq_2 CLK->Q fall | 9 | +12.9% | +15.5% | +3.4% |
| sg13g2_dfrbpq_2 CLK->Q rise | 9 | +8.3% | +10.6% | +0.6% |
| sg13g2_dfrbpq_2 RESET_B->Q fall | 9 | -1.0% | -8.1% | +5.2% |
| sg13g2_dllrq_1 D->Q fall | 9 | +12.4% | +14.9% | +3.2% |
| sg13g2_dllrq_1 D->Q rise | 9 | +11.7% | +15.0% | +2.9% |
| sg13g2_dllrq_1 GATE_N->Q fall | 9 | +14.4% | +17.6% | +3.1% |
| sg13g2_dllrq_1 GATE_N->Q rise | 9 | +16.1% | +19.6% | +3.1% |
| sg13g2_dllrq_1 RESET_B->Q fall | 9 | +8.2% | +12.0% | +8.1% |
| sg13g2_inv_1 A->Y fall | 9 | -2.9% | +13.0% | -4.2% |
| sg13g2_inv_1 A->Y rise | 9 | -1.9% | +12.1% | -2.2% |
| sg13g2_mux2_1 A0->X fall | 9 | +9.8% | +15.3% | +2.8% |
| sg13g2_mux2_1 A0->X rise | 9 | +8.6% | +15.0% | +2.6% |
| sg13g2_mux2_1 A1->X fall | 9 | +12.0% | +17.7% | +2.8% |
| sg13g2_mux2_1 A1->X rise | 9 | +10.5% | +24.0% | -1.6% |
| sg13g2_mux2_1 S->X fall | 9 | +4.6% | +8.6% | +4.9% |
| sg13g2_mux2_1 S->X rise | 9 | +4.7% | +8.8% | +2.9% |
| sg13g2_nand2_1 A->Y fall | 9 | -1.0% | +15.8% | +0.1% |
| sg13g2_nand2_1 A->Y rise | 9 | -1.3% | +17.1% | -0.7% |
| sg13g2_nand2_1 B->Y fall | 9 | -0.7% | +12.4% | +0.4% |
| sg13g2_nand2_1 B->Y rise | 9 | -1.4% | +11.8% | -1.0% |
| sg13g2_sdfbbp_1 CLK->Q fall | 9 | +16.1% | +17.6% | +2.4% |
| sg13g2_sdfbbp_1 CLK->Q rise | 9 | +13.5% | +15.3% | +2.4% |
| sg13g2_sdfbbp_1 CLK->Q_N fall | 9 | +12.6% | +16.2% | +7.6% |
| sg13g2_sdfbbp_1 CLK->Q_N rise | 9 | +14.8% | +18.5% | +4.7% |
| sg13g2_sdfbbp_1 RESET_B->Q fall | 9 | +7.9% | +9.3% | +2.3% |
| sg13g2_sdfbbp_1 RESET_B->Q_N rise | 9 | +6.5% | +8.7% | +3.7% |
| sg13g2_sdfbbp_1 SET_B->Q rise | 9 | +6.8% | +10.0% | +1.8% |
| sg13g2_sdfbbp_1 SET_B->Q_N fall | 9 | +5.3% | +9.6% | +3.5% |
| sg13g2_sdfrbp_2 CLK->Q fall | 9 | +13.3% | +15.3% | +3.6% |
| sg13g2_sdfrbp_2 CLK->Q rise | 9 | +8.3% | +10.2% | +1.0% |
| sg13g2_sdfrbp_2 CLK->Q_N fall | 9 | +7.3% | +11.2% | +13.9% |
| sg13g2_sdfrbp_2 CLK->Q_N rise | 9 | +12.2% | +15.7% | +8.2% |
| sg13g2_sdfrbp_2 RESET_B->Q fall | 9 | +8.9% | +19.2% | +9.7% |
| sg13g2_sdfrbp_2 RESET_B->Q_N rise | 9 | +6.7% | +17.6% | +34.0% |
| sg13g2_slgcp_1 CLK->GCLK fall | 9 | +4.8% | +9.3% | +2.2% |
| sg13g2_slgcp_1 CLK->GCLK rise | 9 | +4.0% | +10.7% | +1.6% |

Yosys (`dfflibmap -liberty`, `abc -liberty`) with the emitted file, then Icarus Verilog of RTL and mapped netlist side by side (the kit's cell models), random enable, a reset in the middle:

- `counter_rst` (tests/cases/counters.v): sg13g2_dfrbpq_2 x4, sg13g2_inv_1 x8, sg13g2_nand2_1 x9; 200 cycles, 0 mismatches (197 output changes).
- `counter_en` (tests/cases/counters.v): sg13g2_dfrbpq_2 x4, sg13g2_inv_1 x11, sg13g2_nand2_1 x12; 200 cycles, 0 mismatches (100 output changes).

Yosys `clockgate -liberty` on a register with an enable selects `sg13g2_slgcp_1` from the emitted file and inserts it (sg13g2_slgcp_1 x1).

![histogram](figures/emit_extracted_typ.png)

Timing checks (ns) at 0.516 ns constrained and related transitions (pulse widths at 0.516 ns), emitted (bisection on ngspice, 10% pushout) beside the shipped file's:

| cell | pin | related | timing_type | edge | emitted | shipped |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | CLK | min_pulse_width | rise | 0.125 | 0.852 |
| sg13g2_dfrbp_1 | CLK | CLK | min_pulse_width | fall | 0.201 | 0.852 |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | rise | -0.030 | -0.138 |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | fall | -0.036 | -0.094 |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | rise | 0.188 | 0.186 |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | fall | 0.175 | 0.171 |
| sg13g2_dfrbp_1 | RESET_B | CLK | recovery_rising | rise | 0.197 | 0.191 |
| sg13g2_dfrbp_1 | RESET_B | CLK | removal_rising | rise | -0.138 | -0.178 |
| sg13g2_dfrbp_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.145 | 0.852 |
| sg13g2_dfrbpq_2 | CLK | CLK | min_pulse_width | rise | 0.103 | 0.852 |
| sg13g2_dfrbpq_2 | CLK | CLK | min_pulse_width | fall | 0.199 | 0.852 |
| sg13g2_dfrbpq_2 | D | CLK | hold_rising | rise | -0.042 | -0.143 |
| sg13g2_dfrbpq_2 | D | CLK | hold_rising | fall | -0.036 | -0.094 |
| sg13g2_dfrbpq_2 | D | CLK | setup_rising | rise | 0.190 | 0.186 |
| sg13g2_dfrbpq_2 | D | CLK | setup_rising | fall | 0.169 | 0.168 |
| sg13g2_dfrbpq_2 | RESET_B | CLK | recovery_rising | rise | 0.200 | 0.191 |
| sg13g2_dfrbpq_2 | RESET_B | CLK | removal_rising | rise | -0.132 | -0.178 |
| sg13g2_dfrbpq_2 | RESET_B | RESET_B | min_pulse_width | fall | 0.143 | 0.852 |
| sg13g2_sdfrbp_2 | CLK | CLK | min_pulse_width | rise | 0.174 | 0.852 |
| sg13g2_sdfrbp_2 | CLK | CLK | min_pulse_width | fall | 0.201 | - |
| sg13g2_sdfrbp_2 | D | CLK | hold_rising | rise | -0.115 | -0.214 |
| sg13g2_sdfrbp_2 | D | CLK | hold_rising | fall | -0.164 | -0.171 |
| sg13g2_sdfrbp_2 | D | CLK | setup_rising | rise | 0.275 | 0.252 |
| sg13g2_sdfrbp_2 | D | CLK | setup_rising | fall | 0.302 | 0.224 |
| sg13g2_sdfrbp_2 | RESET_B | CLK | recovery_rising | rise | 0.188 | 0.191 |
| sg13g2_sdfrbp_2 | RESET_B | CLK | removal_rising | rise | -0.138 | -0.181 |
| sg13g2_sdfrbp_2 | RESET_B | RESET_B | min_pulse_width | fall | 0.147 | 0.852 |
| sg13g2_sdfrbp_2 | SCD | CLK | hold_rising | rise | -0.119 | -0.214 |
| sg13g2_sdfrbp_2 | SCD | CLK | hold_rising | fall | -0.169 | -0.166 |
| sg13g2_sdfrbp_2 | SCD | CLK | setup_rising | rise | 0.277 | 0.252 |
| sg13g2_sdfrbp_2 | SCD | CLK | setup_rising | fall | 0.310 | 0.227 |
| sg13g2_sdfrbp_2 | SCE | CLK | hold_rising | rise | -0.119 | -0.214 |
| sg13g2_sdfrbp_2 | SCE | CLK | hold_rising | fall | -0.166 | -0.163 |
| sg13g2_sdfrbp_2 | SCE | CLK | setup_rising | rise | 0.350 | 0.252 |
| sg13g2_sdfrbp_2 | SCE | CLK | setup_rising | fall | 0.327 | 0.222 |
| sg13g2_sdfbbp_1 | CLK | CLK | min_pulse_width | rise | 0.130 | 0.852 |
| sg13g2_sdfbbp_1 | CLK | CLK | min_pulse_width | fall | 0.247 | 0.852 |
| sg13g2_sdfbbp_1 | D | CLK | hold_rising | rise | -0.132 | -0.186 |
| sg13g2_sdfbbp_1 | D | CLK | hold_rising | fall | -0.144 | -0.138 |
| sg13g2_sdfbbp_1 | D | CLK | setup_rising | rise | 0.188 | 0.204 |
| sg13g2_sdfbbp_1 | D | CLK | setup_rising | fall | 0.240 | 0.183 |
| sg13g2_sdfbbp_1 | RESET_B | CLK | recovery_rising | rise | 0.089 | 0.102 |
| sg13g2_sdfbbp_1 | RESET_B | CLK | removal_rising | rise | -0.043 | -0.081 |
| sg13g2_sdfbbp_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.185 | 0.852 |
| sg13g2_sdfbbp_1 | SCD | CLK | hold_rising | rise | -0.155 | -0.222 |
| sg13g2_sdfbbp_1 | SCD | CLK | hold_rising | fall | -0.173 | -0.160 |
| sg13g2_sdfbbp_1 | SCD | CLK | setup_rising | rise | 0.214 | 0.239 |
| sg13g2_sdfbbp_1 | SCD | CLK | setup_rising | fall | 0.274 | 0.206 |
| sg13g2_sdfbbp_1 | SCE | CLK | hold_rising | rise | -0.136 | -0.194 |
| sg13g2_sdfbbp_1 | SCE | CLK | hold_rising | fall | -0.134 | -0.117 |
| sg13g2_sdfbbp_1 | SCE | CLK | setup_rising | rise | 0.285 | 0.224 |
| sg13g2_sdfbbp_1 | SCE | CLK | setup_rising | fall | 0.231 | 0.163 |
| sg13g2_sdfbbp_1 | SET_B | CLK | recovery_rising | rise | 0.036 | 0.015 |
| sg13g2_sdfbbp_1 | SET_B | CLK | removal_rising | rise | 0.049 | 0.079 |
| sg13g2_sdfbbp_1 | SET_B | SET_B | min_pulse_width | fall | 0.114 | 0.852 |
| sg13g2_dllrq_1 | D | GATE_N | hold_rising | rise | -0.078 | -0.071 |
| sg13g2_dllrq_1 | D | GATE_N | hold_rising | fall | -0.101 | -0.166 |
| sg13g2_dllrq_1 | D | GATE_N | setup_rising | rise | 0.092 | 0.081 |
| sg13g2_dllrq_1 | D | GATE_N | setup_rising | fall | 0.111 | 0.183 |
| sg13g2_dllrq_1 | GATE_N | GATE_N | min_pulse_width | fall | 0.134 | 0.852 |
| sg13g2_dllrq_1 | RESET_B | GATE_N | recovery_rising | rise | -0.040 | -0.079 |
| sg13g2_dllrq_1 | RESET_B | GATE_N | removal_rising | rise | 0.065 | 0.092 |
| sg13g2_dllrq_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.091 | 0.852 |
| sg13g2_slgcp_1 | GATE | CLK | hold_rising | rise | -0.060 | -0.125 |
| sg13g2_slgcp_1 | GATE | CLK | hold_rising | fall | -0.097 | -0.118 |
| sg13g2_slgcp_1 | GATE | CLK | setup_rising | rise | 0.125 | 0.176 |
| sg13g2_slgcp_1 | GATE | CLK | setup_rising | fall | 0.123 | 0.160 |
| sg13g2_slgcp_1 | CLK | CLK | min_pulse_width | fall | 0.160 | 0.852 |
| sg13g2_slgcp_1 | SCE | CLK | hold_rising | rise | -0.063 | -0.141 |
| sg13g2_slgcp_1 | SCE | CLK | hold_rising | fall | -0.101 | -0.106 |
| sg13g2_slgcp_1 | SCE | CLK | setup_rising | rise | 0.128 | 0.193 |
| sg13g2_slgcp_1 | SCE | CLK | setup_rising | fall | 0.128 | 0.148 |

Generated by `ifstac emit --lib --compare --corner typ --view extracted --grid small --report reports/emit_extracted_typ.md`.
