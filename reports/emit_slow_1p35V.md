# `ifstac emit` at slow_1p35V

`ifstac_slow_1p35V.lib`: 10 cells, 44 CSM arcs; tables from this project's CSMs (integrated over the kit template's 7 input transitions x 7 loads), header (units, thresholds, derate, nom_*, operating_conditions, template indices) read from `sg13g2_stdcell_slow_1p35V_125C.lib`.

- OpenSTA `read_liberty`: 0 warnings.
- Liberty vs direct ngspice (report_dcalc on the template's index points, rise/fall input transitions apart): 44 arcs, 176 points; |delay error| worst 2.41% median 0.28%, |slew error| worst 1.46% median 0.08%; bar 5%: every arc passes. Points: (rise, fall) input transitions 0.0966/0.3294, 0.3294/0.0966 ns x loads 0.0234, 0.0648 pF, all on the template's index; bar 5% on delay and on output slew at every point.
- `report_dcalc` on every arc at input slews 0.05, 0.3, 1.0 ns and loads 0.002, 0.02, 0.1 pF, emitted vs shipped: 414 delays; error median -3.1% (|median| 3.4%, bar 25%), 5-95% -10.1..+2.0%, worst -20.1%. The kit netlists carry no wiring parasitics, so the shipped tables are expected to be slower.

- Timing checks: 72 checks (setup/hold, recovery/removal, min_pulse_width) by bisection on ngspice runs over the kit's constraint indices, criterion in the file's comment (10% CLK->Q pushout; 10% VDD glitch where the wanted output holds); values at one point beside the shipped file's below.
- internal_power: 44 tables (one per CSM arc, 3x3 transitions x loads) from the measured supply energy less leakage, less C*VDD^2 on a rising output.

Per arc against direct ngspice of the kit netlist (worst signed error over the points):

| arc | input edge | points | delay worst | slew worst | result |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->Q rise | CLK rise | 4 | -0.78% | +0.10% | pass |
| sg13g2_dfrbp_1 CLK->Q fall | CLK rise | 4 | -0.37% | +0.07% | pass |
| sg13g2_dfrbp_1 CLK->Q_N rise | CLK rise | 4 | -0.55% | +0.43% | pass |
| sg13g2_dfrbp_1 CLK->Q_N fall | CLK rise | 4 | -0.45% | -0.50% | pass |
| sg13g2_dfrbp_1 RESET_B->Q fall | RESET_B fall | 4 | -1.14% | +0.13% | pass |
| sg13g2_dfrbp_1 RESET_B->Q_N rise | RESET_B fall | 4 | -0.87% | -0.25% | pass |
| sg13g2_dfrbpq_2 CLK->Q rise | CLK rise | 4 | -0.17% | +0.06% | pass |
| sg13g2_dfrbpq_2 CLK->Q fall | CLK rise | 4 | -0.46% | +0.11% | pass |
| sg13g2_dfrbpq_2 RESET_B->Q fall | RESET_B fall | 4 | -0.84% | +0.16% | pass |
| sg13g2_sdfrbp_2 CLK->Q rise | CLK rise | 4 | -2.41% | +0.78% | pass |
| sg13g2_sdfrbp_2 CLK->Q fall | CLK rise | 4 | -1.10% | +0.51% | pass |
| sg13g2_sdfrbp_2 CLK->Q_N rise | CLK rise | 4 | -0.46% | -0.90% | pass |
| sg13g2_sdfrbp_2 CLK->Q_N fall | CLK rise | 4 | -0.57% | -1.34% | pass |
| sg13g2_sdfrbp_2 RESET_B->Q fall | RESET_B fall | 4 | -2.14% | +1.09% | pass |
| sg13g2_sdfrbp_2 RESET_B->Q_N rise | RESET_B fall | 4 | -0.82% | -0.28% | pass |
| sg13g2_sdfbbp_1 CLK->Q rise | CLK rise | 4 | -0.97% | +0.17% | pass |
| sg13g2_sdfbbp_1 CLK->Q fall | CLK rise | 4 | -0.27% | +0.06% | pass |
| sg13g2_sdfbbp_1 CLK->Q_N rise | CLK rise | 4 | -0.25% | +0.16% | pass |
| sg13g2_sdfbbp_1 CLK->Q_N fall | CLK rise | 4 | -0.33% | +0.22% | pass |
| sg13g2_sdfbbp_1 RESET_B->Q fall | RESET_B fall | 4 | -0.12% | +0.05% | pass |
| sg13g2_sdfbbp_1 RESET_B->Q_N rise | RESET_B fall | 4 | -0.15% | -0.15% | pass |
| sg13g2_sdfbbp_1 SET_B->Q rise | SET_B fall | 4 | -0.91% | +0.08% | pass |
| sg13g2_sdfbbp_1 SET_B->Q_N fall | SET_B fall | 4 | -0.54% | -1.46% | pass |
| sg13g2_dllrq_1 D->Q rise | D rise | 4 | -1.87% | +0.05% | pass |
| sg13g2_dllrq_1 D->Q fall | D fall | 4 | -1.10% | +0.06% | pass |
| sg13g2_dllrq_1 GATE_N->Q rise | GATE_N fall | 4 | -0.21% | +0.06% | pass |
| sg13g2_dllrq_1 GATE_N->Q fall | GATE_N fall | 4 | -0.05% | -0.07% | pass |
| sg13g2_dllrq_1 RESET_B->Q fall | RESET_B fall | 4 | -0.46% | -0.91% | pass |
| sg13g2_slgcp_1 CLK->GCLK rise | CLK rise | 4 | +0.53% | -0.12% | pass |
| sg13g2_slgcp_1 CLK->GCLK fall | CLK fall | 4 | -0.30% | -0.23% | pass |
| sg13g2_inv_1 A->Y rise | A fall | 4 | -0.04% | -0.15% | pass |
| sg13g2_inv_1 A->Y fall | A rise | 4 | -0.05% | +0.11% | pass |
| sg13g2_buf_1 A->X rise | A rise | 4 | +0.13% | +0.05% | pass |
| sg13g2_buf_1 A->X fall | A fall | 4 | +0.07% | +0.06% | pass |
| sg13g2_nand2_1 A->Y rise | A fall | 4 | -0.08% | +0.11% | pass |
| sg13g2_nand2_1 A->Y fall | A rise | 4 | -0.17% | -0.22% | pass |
| sg13g2_nand2_1 B->Y rise | B fall | 4 | +0.19% | -0.44% | pass |
| sg13g2_nand2_1 B->Y fall | B rise | 4 | +0.26% | +0.21% | pass |
| sg13g2_mux2_1 A0->X rise | A0 rise | 4 | -0.31% | -0.22% | pass |
| sg13g2_mux2_1 A0->X fall | A0 fall | 4 | -0.51% | -0.66% | pass |
| sg13g2_mux2_1 A1->X rise | A1 rise | 4 | -0.22% | -0.19% | pass |
| sg13g2_mux2_1 A1->X fall | A1 fall | 4 | -0.53% | -0.66% | pass |
| sg13g2_mux2_1 S->X rise | S rise | 4 | -1.04% | +0.63% | pass |
| sg13g2_mux2_1 S->X fall | S fall | 4 | -1.23% | +1.38% | pass |

Against the shipped file:

| arc | n | delay median | delay worst | slew median |
|---|---|---|---|---|
| sg13g2_buf_1 A->X fall | 9 | -2.4% | -4.8% | -1.8% |
| sg13g2_buf_1 A->X rise | 9 | -1.9% | -6.3% | -1.1% |
| sg13g2_dfrbp_1 CLK->Q fall | 9 | -3.7% | -7.3% | -1.1% |
| sg13g2_dfrbp_1 CLK->Q rise | 9 | -2.6% | -5.9% | -0.8% |
| sg13g2_dfrbp_1 CLK->Q_N fall | 9 | -3.8% | -6.3% | -2.3% |
| sg13g2_dfrbp_1 CLK->Q_N rise | 9 | -4.1% | -8.8% | -1.9% |
| sg13g2_dfrbp_1 RESET_B->Q fall | 9 | -7.4% | -15.7% | +0.5% |
| sg13g2_dfrbp_1 RESET_B->Q_N rise | 9 | -7.3% | -18.0% | +9.0% |
| sg13g2_dfrbpq_2 CLK->Q fall | 9 | -5.9% | -10.1% | -5.4% |
| sg13g2_dfrbpq_2 CLK->Q rise | 9 | -4.6% | -7.4% | -6.8% |
| sg13g2_dfrbpq_2 RESET_B->Q fall | 9 | -13.8% | -20.1% | -2.0% |
| sg13g2_dllrq_1 D->Q fall | 9 | -3.4% | -5.7% | -1.8% |
| sg13g2_dllrq_1 D->Q rise | 9 | -3.5% | -4.4% | -1.7% |
| sg13g2_dllrq_1 GATE_N->Q fall | 9 | -2.4% | -3.7% | -1.9% |
| sg13g2_dllrq_1 GATE_N->Q rise | 9 | -4.8% | -6.1% | -1.6% |
| sg13g2_dllrq_1 RESET_B->Q fall | 9 | -0.7% | -4.7% | -1.2% |
| sg13g2_inv_1 A->Y fall | 9 | -3.7% | -9.9% | -5.9% |
| sg13g2_inv_1 A->Y rise | 9 | -2.2% | -7.1% | -3.4% |
| sg13g2_mux2_1 A0->X fall | 9 | -0.8% | -3.5% | -1.7% |
| sg13g2_mux2_1 A0->X rise | 9 | -0.4% | -3.9% | -1.5% |
| sg13g2_mux2_1 A1->X fall | 9 | -0.9% | -3.4% | -1.7% |
| sg13g2_mux2_1 A1->X rise | 9 | +1.2% | +7.8% | -5.7% |
| sg13g2_mux2_1 S->X fall | 18 | -0.5% | -2.1% | -1.9% |
| sg13g2_mux2_1 S->X rise | 18 | -0.6% | -2.3% | -1.3% |
| sg13g2_nand2_1 A->Y fall | 9 | -1.3% | +7.2% | -1.1% |
| sg13g2_nand2_1 A->Y rise | 9 | -1.5% | -6.9% | -1.5% |
| sg13g2_nand2_1 B->Y fall | 9 | -0.5% | +6.2% | -1.7% |
| sg13g2_nand2_1 B->Y rise | 9 | -1.2% | -6.6% | -1.3% |
| sg13g2_sdfbbp_1 CLK->Q fall | 9 | -4.0% | -5.9% | -1.0% |
| sg13g2_sdfbbp_1 CLK->Q rise | 9 | -5.8% | -8.6% | -0.8% |
| sg13g2_sdfbbp_1 CLK->Q_N fall | 9 | -7.0% | -8.9% | -2.1% |
| sg13g2_sdfbbp_1 CLK->Q_N rise | 9 | -4.3% | -6.5% | -1.7% |
| sg13g2_sdfbbp_1 RESET_B->Q fall | 9 | -5.6% | -8.5% | -1.1% |
| sg13g2_sdfbbp_1 RESET_B->Q_N rise | 9 | -7.0% | -8.9% | -2.2% |
| sg13g2_sdfbbp_1 SET_B->Q rise | 9 | -1.9% | -6.1% | -1.0% |
| sg13g2_sdfbbp_1 SET_B->Q_N fall | 9 | -3.0% | -4.7% | -3.2% |
| sg13g2_sdfrbp_2 CLK->Q fall | 9 | -5.9% | -11.2% | -6.4% |
| sg13g2_sdfrbp_2 CLK->Q rise | 9 | -6.2% | -11.9% | -8.2% |
| sg13g2_sdfrbp_2 CLK->Q_N fall | 9 | -4.6% | -8.9% | -3.6% |
| sg13g2_sdfrbp_2 CLK->Q_N rise | 9 | -5.3% | -10.3% | -2.7% |
| sg13g2_sdfrbp_2 RESET_B->Q fall | 9 | -5.4% | -14.5% | -1.4% |
| sg13g2_sdfrbp_2 RESET_B->Q_N rise | 9 | -5.9% | -17.4% | +21.2% |
| sg13g2_slgcp_1 CLK->GCLK fall | 9 | +0.4% | -1.9% | -0.8% |
| sg13g2_slgcp_1 CLK->GCLK rise | 9 | +0.9% | +3.7% | -0.7% |

Yosys (`dfflibmap -liberty`, `abc -liberty`) with the emitted file, then Icarus Verilog of RTL and mapped netlist side by side (the kit's cell models), random enable, a reset in the middle:

- `counter_rst` (tests/cases/counters.v): sg13g2_dfrbpq_2 x4, sg13g2_inv_1 x8, sg13g2_nand2_1 x9; 200 cycles, 0 mismatches (197 output changes).
- `counter_en` (tests/cases/counters.v): sg13g2_dfrbpq_2 x4, sg13g2_inv_1 x11, sg13g2_nand2_1 x12; 200 cycles, 0 mismatches (100 output changes).

Yosys `clockgate -liberty` on a register with an enable selects `sg13g2_slgcp_1` from the emitted file and inserts it (sg13g2_slgcp_1 x1).

![histogram](figures/emit_slow_1p35V.png)

Timing checks (ns) at 0.516 ns constrained and related transitions (pulse widths at 0.516 ns), emitted (bisection on ngspice, 10% pushout) beside the shipped file's:

| cell | pin | related | timing_type | edge | emitted | shipped |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | CLK | min_pulse_width | rise | 0.107 | 0.852 |
| sg13g2_dfrbp_1 | CLK | CLK | min_pulse_width | fall | 0.143 | 0.852 |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | rise | -0.047 | -0.135 |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | fall | -0.024 | -0.099 |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | rise | 0.118 | 0.178 |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | fall | 0.115 | 0.166 |
| sg13g2_dfrbp_1 | RESET_B | CLK | recovery_rising | rise | 0.128 | 0.181 |
| sg13g2_dfrbp_1 | RESET_B | CLK | removal_rising | rise | -0.103 | -0.171 |
| sg13g2_dfrbp_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.113 | 0.852 |
| sg13g2_dfrbpq_2 | CLK | CLK | min_pulse_width | rise | 0.086 | 0.852 |
| sg13g2_dfrbpq_2 | CLK | CLK | min_pulse_width | fall | 0.141 | 0.852 |
| sg13g2_dfrbpq_2 | D | CLK | hold_rising | rise | -0.051 | -0.138 |
| sg13g2_dfrbpq_2 | D | CLK | hold_rising | fall | -0.025 | -0.102 |
| sg13g2_dfrbpq_2 | D | CLK | setup_rising | rise | 0.120 | 0.178 |
| sg13g2_dfrbpq_2 | D | CLK | setup_rising | fall | 0.113 | 0.163 |
| sg13g2_dfrbpq_2 | RESET_B | CLK | recovery_rising | rise | 0.130 | 0.181 |
| sg13g2_dfrbpq_2 | RESET_B | CLK | removal_rising | rise | -0.100 | -0.168 |
| sg13g2_dfrbpq_2 | RESET_B | RESET_B | min_pulse_width | fall | 0.110 | 0.852 |
| sg13g2_sdfrbp_2 | CLK | CLK | min_pulse_width | rise | 0.139 | 0.852 |
| sg13g2_sdfrbp_2 | CLK | CLK | min_pulse_width | fall | 0.144 | - |
| sg13g2_sdfrbp_2 | D | CLK | hold_rising | rise | -0.121 | -0.209 |
| sg13g2_sdfrbp_2 | D | CLK | hold_rising | fall | -0.127 | -0.178 |
| sg13g2_sdfrbp_2 | D | CLK | setup_rising | rise | 0.196 | 0.242 |
| sg13g2_sdfrbp_2 | D | CLK | setup_rising | fall | 0.223 | 0.227 |
| sg13g2_sdfrbp_2 | RESET_B | CLK | recovery_rising | rise | 0.127 | 0.181 |
| sg13g2_sdfrbp_2 | RESET_B | CLK | removal_rising | rise | -0.105 | -0.173 |
| sg13g2_sdfrbp_2 | RESET_B | RESET_B | min_pulse_width | fall | 0.114 | 0.852 |
| sg13g2_sdfrbp_2 | SCD | CLK | hold_rising | rise | -0.121 | -0.209 |
| sg13g2_sdfrbp_2 | SCD | CLK | hold_rising | fall | -0.127 | -0.173 |
| sg13g2_sdfrbp_2 | SCD | CLK | setup_rising | rise | 0.196 | 0.244 |
| sg13g2_sdfrbp_2 | SCD | CLK | setup_rising | fall | 0.223 | 0.227 |
| sg13g2_sdfrbp_2 | SCE | CLK | hold_rising | rise | -0.130 | -0.206 |
| sg13g2_sdfrbp_2 | SCE | CLK | hold_rising | fall | -0.139 | -0.163 |
| sg13g2_sdfrbp_2 | SCE | CLK | setup_rising | rise | 0.256 | 0.239 |
| sg13g2_sdfrbp_2 | SCE | CLK | setup_rising | fall | 0.233 | 0.216 |
| sg13g2_sdfbbp_1 | CLK | CLK | min_pulse_width | rise | 0.107 | 0.852 |
| sg13g2_sdfbbp_1 | CLK | CLK | min_pulse_width | fall | 0.174 | 0.852 |
| sg13g2_sdfbbp_1 | D | CLK | hold_rising | rise | -0.094 | -0.183 |
| sg13g2_sdfbbp_1 | D | CLK | hold_rising | fall | -0.100 | -0.143 |
| sg13g2_sdfbbp_1 | D | CLK | setup_rising | rise | 0.127 | 0.196 |
| sg13g2_sdfbbp_1 | D | CLK | setup_rising | fall | 0.163 | 0.178 |
| sg13g2_sdfbbp_1 | RESET_B | CLK | recovery_rising | rise | 0.072 | 0.089 |
| sg13g2_sdfbbp_1 | RESET_B | CLK | removal_rising | rise | -0.042 | -0.071 |
| sg13g2_sdfbbp_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.146 | 0.852 |
| sg13g2_sdfbbp_1 | SCD | CLK | hold_rising | rise | -0.120 | -0.214 |
| sg13g2_sdfbbp_1 | SCD | CLK | hold_rising | fall | -0.134 | -0.158 |
| sg13g2_sdfbbp_1 | SCD | CLK | setup_rising | rise | 0.158 | 0.227 |
| sg13g2_sdfbbp_1 | SCD | CLK | setup_rising | fall | 0.199 | 0.194 |
| sg13g2_sdfbbp_1 | SCE | CLK | hold_rising | rise | -0.105 | -0.204 |
| sg13g2_sdfbbp_1 | SCE | CLK | hold_rising | fall | -0.103 | -0.115 |
| sg13g2_sdfbbp_1 | SCE | CLK | setup_rising | rise | 0.204 | 0.219 |
| sg13g2_sdfbbp_1 | SCE | CLK | setup_rising | fall | 0.166 | 0.150 |
| sg13g2_sdfbbp_1 | SET_B | CLK | recovery_rising | rise | 0.028 | 0.010 |
| sg13g2_sdfbbp_1 | SET_B | CLK | removal_rising | rise | 0.030 | 0.076 |
| sg13g2_sdfbbp_1 | SET_B | SET_B | min_pulse_width | fall | 0.094 | 0.852 |
| sg13g2_dllrq_1 | D | GATE_N | hold_rising | rise | -0.074 | -0.071 |
| sg13g2_dllrq_1 | D | GATE_N | hold_rising | fall | -0.086 | -0.158 |
| sg13g2_dllrq_1 | D | GATE_N | setup_rising | rise | 0.084 | 0.079 |
| sg13g2_dllrq_1 | D | GATE_N | setup_rising | fall | 0.094 | 0.173 |
| sg13g2_dllrq_1 | GATE_N | GATE_N | min_pulse_width | fall | 0.105 | 0.852 |
| sg13g2_dllrq_1 | RESET_B | GATE_N | recovery_rising | rise | -0.021 | -0.079 |
| sg13g2_dllrq_1 | RESET_B | GATE_N | removal_rising | rise | 0.040 | 0.092 |
| sg13g2_dllrq_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.077 | 0.852 |
| sg13g2_slgcp_1 | GATE | CLK | hold_rising | rise | -0.053 | -0.120 |
| sg13g2_slgcp_1 | GATE | CLK | hold_rising | fall | -0.073 | -0.126 |
| sg13g2_slgcp_1 | GATE | CLK | setup_rising | rise | 0.092 | 0.168 |
| sg13g2_slgcp_1 | GATE | CLK | setup_rising | fall | 0.090 | 0.163 |
| sg13g2_slgcp_1 | CLK | CLK | min_pulse_width | fall | 0.110 | 0.852 |
| sg13g2_slgcp_1 | SCE | CLK | hold_rising | rise | -0.059 | -0.135 |
| sg13g2_slgcp_1 | SCE | CLK | hold_rising | fall | -0.082 | -0.105 |
| sg13g2_slgcp_1 | SCE | CLK | setup_rising | rise | 0.098 | 0.181 |
| sg13g2_slgcp_1 | SCE | CLK | setup_rising | fall | 0.098 | 0.143 |

Generated by `ifstac emit --lib --compare --corner slow_1p35V --grid small --checks spice --report reports/emit_slow_1p35V.md`.
