# `ifstac emit` at fast

`ifstac_fast.lib`: 10 cells, 44 CSM arcs; tables from this project's CSMs (integrated over the kit template's 7 input transitions x 7 loads), header (units, thresholds, derate, nom_*, operating_conditions, template indices) read from `sg13g2_stdcell_fast_1p32V_m40C.lib`.

- OpenSTA `read_liberty`: 0 warnings.
- Liberty vs direct ngspice (report_dcalc on the template's index points, rise/fall input transitions apart): 44 arcs, 176 points; |delay error| worst 2.57% median 0.33%, |slew error| worst 1.75% median 0.12%; bar 5%: every arc passes. Points: (rise, fall) input transitions 0.0966/0.3294, 0.3294/0.0966 ns x loads 0.0234, 0.0648 pF, all on the template's index; bar 5% on delay and on output slew at every point.
- `report_dcalc` on every arc at input slews 0.05, 0.3, 1.0 ns and loads 0.002, 0.02, 0.1 pF, emitted vs shipped: 414 delays; error median -3.3% (|median| 3.5%, bar 25%), 5-95% -11.8..+2.7%, worst -21.3%. The kit netlists carry no wiring parasitics, so the shipped tables are expected to be slower.

- Timing checks: 72 checks (setup/hold, recovery/removal, min_pulse_width) by bisection on ngspice runs over the kit's constraint indices, criterion in the file's comment (10% CLK->Q pushout; 10% VDD glitch where the wanted output holds); values at one point beside the shipped file's below.
- internal_power: 44 tables (one per CSM arc, 3x3 transitions x loads) from the measured supply energy less leakage, less C*VDD^2 on a rising output.

Per arc against direct ngspice of the kit netlist (worst signed error over the points):

| arc | input edge | points | delay worst | slew worst | result |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->Q rise | CLK rise | 4 | -0.82% | +0.13% | pass |
| sg13g2_dfrbp_1 CLK->Q fall | CLK rise | 4 | -0.59% | +0.11% | pass |
| sg13g2_dfrbp_1 CLK->Q_N rise | CLK rise | 4 | -0.67% | +0.48% | pass |
| sg13g2_dfrbp_1 CLK->Q_N fall | CLK rise | 4 | -0.50% | -1.20% | pass |
| sg13g2_dfrbp_1 RESET_B->Q fall | RESET_B fall | 4 | -1.37% | +0.16% | pass |
| sg13g2_dfrbp_1 RESET_B->Q_N rise | RESET_B fall | 4 | -1.11% | -0.25% | pass |
| sg13g2_dfrbpq_2 CLK->Q rise | CLK rise | 4 | -0.14% | -0.06% | pass |
| sg13g2_dfrbpq_2 CLK->Q fall | CLK rise | 4 | -0.56% | +0.08% | pass |
| sg13g2_dfrbpq_2 RESET_B->Q fall | RESET_B fall | 4 | -1.11% | +0.11% | pass |
| sg13g2_sdfrbp_2 CLK->Q rise | CLK rise | 4 | -2.57% | +0.99% | pass |
| sg13g2_sdfrbp_2 CLK->Q fall | CLK rise | 4 | -1.35% | +0.70% | pass |
| sg13g2_sdfrbp_2 CLK->Q_N rise | CLK rise | 4 | -0.53% | -1.01% | pass |
| sg13g2_sdfrbp_2 CLK->Q_N fall | CLK rise | 4 | -0.64% | -1.65% | pass |
| sg13g2_sdfrbp_2 RESET_B->Q fall | RESET_B fall | 4 | -2.31% | +1.10% | pass |
| sg13g2_sdfrbp_2 RESET_B->Q_N rise | RESET_B fall | 4 | -1.05% | -0.48% | pass |
| sg13g2_sdfbbp_1 CLK->Q rise | CLK rise | 4 | -1.09% | +0.22% | pass |
| sg13g2_sdfbbp_1 CLK->Q fall | CLK rise | 4 | -0.37% | +0.05% | pass |
| sg13g2_sdfbbp_1 CLK->Q_N rise | CLK rise | 4 | -0.24% | -0.18% | pass |
| sg13g2_sdfbbp_1 CLK->Q_N fall | CLK rise | 4 | -0.36% | +0.25% | pass |
| sg13g2_sdfbbp_1 RESET_B->Q fall | RESET_B fall | 4 | -0.42% | +0.06% | pass |
| sg13g2_sdfbbp_1 RESET_B->Q_N rise | RESET_B fall | 4 | -0.22% | -0.34% | pass |
| sg13g2_sdfbbp_1 SET_B->Q rise | SET_B fall | 4 | -1.19% | +0.10% | pass |
| sg13g2_sdfbbp_1 SET_B->Q_N fall | SET_B fall | 4 | -0.61% | -1.75% | pass |
| sg13g2_dllrq_1 D->Q rise | D rise | 4 | -1.31% | +0.05% | pass |
| sg13g2_dllrq_1 D->Q fall | D fall | 4 | -0.93% | +0.05% | pass |
| sg13g2_dllrq_1 GATE_N->Q rise | GATE_N fall | 4 | -0.29% | +0.06% | pass |
| sg13g2_dllrq_1 GATE_N->Q fall | GATE_N fall | 4 | +0.05% | -0.11% | pass |
| sg13g2_dllrq_1 RESET_B->Q fall | RESET_B fall | 4 | -0.59% | -1.06% | pass |
| sg13g2_slgcp_1 CLK->GCLK rise | CLK rise | 4 | +0.58% | -0.25% | pass |
| sg13g2_slgcp_1 CLK->GCLK fall | CLK fall | 4 | -0.29% | -0.24% | pass |
| sg13g2_inv_1 A->Y rise | A fall | 4 | -0.02% | -0.21% | pass |
| sg13g2_inv_1 A->Y fall | A rise | 4 | +0.04% | +0.12% | pass |
| sg13g2_buf_1 A->X rise | A rise | 4 | +0.19% | +0.06% | pass |
| sg13g2_buf_1 A->X fall | A fall | 4 | +0.09% | -0.10% | pass |
| sg13g2_nand2_1 A->Y rise | A fall | 4 | -0.04% | -0.17% | pass |
| sg13g2_nand2_1 A->Y fall | A rise | 4 | -0.14% | -0.42% | pass |
| sg13g2_nand2_1 B->Y rise | B fall | 4 | +0.50% | -0.52% | pass |
| sg13g2_nand2_1 B->Y fall | B rise | 4 | +0.25% | +0.19% | pass |
| sg13g2_mux2_1 A0->X rise | A0 rise | 4 | -0.13% | -0.42% | pass |
| sg13g2_mux2_1 A0->X fall | A0 fall | 4 | -0.32% | -0.93% | pass |
| sg13g2_mux2_1 A1->X rise | A1 rise | 4 | -0.07% | -0.40% | pass |
| sg13g2_mux2_1 A1->X fall | A1 fall | 4 | -0.34% | -0.94% | pass |
| sg13g2_mux2_1 S->X rise | S rise | 4 | -1.03% | +0.59% | pass |
| sg13g2_mux2_1 S->X fall | S fall | 4 | -0.84% | +1.19% | pass |

Against the shipped file:

| arc | n | delay median | delay worst | slew median |
|---|---|---|---|---|
| sg13g2_buf_1 A->X fall | 9 | -1.4% | -5.4% | -1.9% |
| sg13g2_buf_1 A->X rise | 9 | -1.5% | -6.4% | -1.5% |
| sg13g2_dfrbp_1 CLK->Q fall | 9 | -3.4% | -8.1% | -1.7% |
| sg13g2_dfrbp_1 CLK->Q rise | 9 | -2.2% | -6.6% | -1.2% |
| sg13g2_dfrbp_1 CLK->Q_N fall | 9 | -4.6% | -6.6% | -3.2% |
| sg13g2_dfrbp_1 CLK->Q_N rise | 9 | -4.4% | -9.2% | -3.2% |
| sg13g2_dfrbp_1 RESET_B->Q fall | 9 | -10.0% | -17.1% | +0.1% |
| sg13g2_dfrbp_1 RESET_B->Q_N rise | 9 | -10.2% | -19.4% | +9.8% |
| sg13g2_dfrbpq_2 CLK->Q fall | 9 | -5.5% | -10.3% | -6.0% |
| sg13g2_dfrbpq_2 CLK->Q rise | 9 | -4.3% | -7.7% | -6.8% |
| sg13g2_dfrbpq_2 RESET_B->Q fall | 9 | -16.2% | -21.3% | -2.7% |
| sg13g2_dllrq_1 D->Q fall | 9 | -3.9% | -5.3% | -2.3% |
| sg13g2_dllrq_1 D->Q rise | 9 | -3.9% | -4.7% | -2.2% |
| sg13g2_dllrq_1 GATE_N->Q fall | 9 | -2.1% | -4.5% | -2.5% |
| sg13g2_dllrq_1 GATE_N->Q rise | 9 | -3.6% | -7.0% | -2.0% |
| sg13g2_dllrq_1 RESET_B->Q fall | 9 | -0.2% | -5.7% | -1.7% |
| sg13g2_inv_1 A->Y fall | 9 | -2.7% | -10.4% | -8.4% |
| sg13g2_inv_1 A->Y rise | 9 | -1.8% | -8.7% | -6.5% |
| sg13g2_mux2_1 A0->X fall | 9 | +0.2% | -3.7% | -2.4% |
| sg13g2_mux2_1 A0->X rise | 9 | +2.3% | +9.1% | -7.0% |
| sg13g2_mux2_1 A1->X fall | 9 | +0.1% | -3.5% | -2.7% |
| sg13g2_mux2_1 A1->X rise | 9 | +1.4% | +8.4% | -7.8% |
| sg13g2_mux2_1 S->X fall | 18 | -0.6% | -2.5% | -2.7% |
| sg13g2_mux2_1 S->X rise | 18 | -1.0% | -3.6% | -1.1% |
| sg13g2_nand2_1 A->Y fall | 9 | -2.3% | -8.7% | -3.9% |
| sg13g2_nand2_1 A->Y rise | 9 | -1.1% | -8.5% | -3.3% |
| sg13g2_nand2_1 B->Y fall | 9 | -1.2% | -5.6% | -2.0% |
| sg13g2_nand2_1 B->Y rise | 9 | -0.7% | -8.4% | -5.3% |
| sg13g2_sdfbbp_1 CLK->Q fall | 9 | -3.7% | -7.0% | -1.7% |
| sg13g2_sdfbbp_1 CLK->Q rise | 9 | -6.1% | -9.3% | -1.2% |
| sg13g2_sdfbbp_1 CLK->Q_N fall | 9 | -7.2% | -9.5% | -3.0% |
| sg13g2_sdfbbp_1 CLK->Q_N rise | 9 | -4.3% | -7.6% | -2.7% |
| sg13g2_sdfbbp_1 RESET_B->Q fall | 9 | -6.0% | -9.0% | -1.9% |
| sg13g2_sdfbbp_1 RESET_B->Q_N rise | 9 | -7.1% | -9.8% | -3.4% |
| sg13g2_sdfbbp_1 SET_B->Q rise | 9 | -1.2% | -7.2% | -1.5% |
| sg13g2_sdfbbp_1 SET_B->Q_N fall | 9 | -3.0% | -6.0% | -4.1% |
| sg13g2_sdfrbp_2 CLK->Q fall | 9 | -5.7% | -11.9% | -7.1% |
| sg13g2_sdfrbp_2 CLK->Q rise | 9 | -5.8% | -12.4% | -8.2% |
| sg13g2_sdfrbp_2 CLK->Q_N fall | 9 | -4.4% | -9.0% | -4.7% |
| sg13g2_sdfrbp_2 CLK->Q_N rise | 9 | -5.4% | -10.6% | -3.0% |
| sg13g2_sdfrbp_2 RESET_B->Q fall | 9 | -8.0% | -15.9% | -1.9% |
| sg13g2_sdfrbp_2 RESET_B->Q_N rise | 9 | -8.8% | -18.8% | +22.6% |
| sg13g2_slgcp_1 CLK->GCLK fall | 9 | +0.7% | +4.6% | -1.2% |
| sg13g2_slgcp_1 CLK->GCLK rise | 9 | -0.7% | -4.6% | -0.9% |

Yosys (`dfflibmap -liberty`, `abc -liberty`) with the emitted file, then Icarus Verilog of RTL and mapped netlist side by side (the kit's cell models), random enable, a reset in the middle:

- `counter_rst` (tests/cases/counters.v): sg13g2_dfrbpq_2 x4, sg13g2_inv_1 x8, sg13g2_nand2_1 x9; 200 cycles, 0 mismatches (197 output changes).
- `counter_en` (tests/cases/counters.v): sg13g2_dfrbpq_2 x4, sg13g2_inv_1 x11, sg13g2_nand2_1 x12; 200 cycles, 0 mismatches (100 output changes).

Yosys `clockgate -liberty` on a register with an enable selects `sg13g2_slgcp_1` from the emitted file and inserts it (sg13g2_slgcp_1 x1).

![histogram](figures/emit_fast.png)

Timing checks (ns) at 0.516 ns constrained and related transitions (pulse widths at 0.516 ns), emitted (bisection on ngspice, 10% pushout) beside the shipped file's:

| cell | pin | related | timing_type | edge | emitted | shipped |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | CLK | min_pulse_width | rise | 0.071 | 0.852 |
| sg13g2_dfrbp_1 | CLK | CLK | min_pulse_width | fall | 0.092 | 0.852 |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | rise | -0.032 | -0.099 |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | fall | -0.014 | -0.064 |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | rise | 0.078 | 0.130 |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | fall | 0.071 | 0.112 |
| sg13g2_dfrbp_1 | RESET_B | CLK | recovery_rising | rise | 0.085 | 0.132 |
| sg13g2_dfrbp_1 | RESET_B | CLK | removal_rising | rise | -0.067 | -0.125 |
| sg13g2_dfrbp_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.076 | 0.852 |
| sg13g2_dfrbpq_2 | CLK | CLK | min_pulse_width | rise | 0.057 | 0.852 |
| sg13g2_dfrbpq_2 | CLK | CLK | min_pulse_width | fall | 0.090 | 0.852 |
| sg13g2_dfrbpq_2 | D | CLK | hold_rising | rise | -0.034 | -0.102 |
| sg13g2_dfrbpq_2 | D | CLK | hold_rising | fall | -0.014 | -0.064 |
| sg13g2_dfrbpq_2 | D | CLK | setup_rising | rise | 0.080 | 0.130 |
| sg13g2_dfrbpq_2 | D | CLK | setup_rising | fall | 0.070 | 0.109 |
| sg13g2_dfrbpq_2 | RESET_B | CLK | recovery_rising | rise | 0.086 | 0.132 |
| sg13g2_dfrbpq_2 | RESET_B | CLK | removal_rising | rise | -0.066 | -0.125 |
| sg13g2_dfrbpq_2 | RESET_B | RESET_B | min_pulse_width | fall | 0.074 | 0.852 |
| sg13g2_sdfrbp_2 | CLK | CLK | min_pulse_width | rise | 0.093 | 0.852 |
| sg13g2_sdfrbp_2 | CLK | CLK | min_pulse_width | fall | 0.092 | - |
| sg13g2_sdfrbp_2 | D | CLK | hold_rising | rise | -0.081 | -0.153 |
| sg13g2_sdfrbp_2 | D | CLK | hold_rising | fall | -0.080 | -0.109 |
| sg13g2_sdfrbp_2 | D | CLK | setup_rising | rise | 0.130 | 0.176 |
| sg13g2_sdfrbp_2 | D | CLK | setup_rising | fall | 0.139 | 0.140 |
| sg13g2_sdfrbp_2 | RESET_B | CLK | recovery_rising | rise | 0.084 | 0.135 |
| sg13g2_sdfrbp_2 | RESET_B | CLK | removal_rising | rise | -0.069 | -0.127 |
| sg13g2_sdfrbp_2 | RESET_B | RESET_B | min_pulse_width | fall | 0.077 | 0.852 |
| sg13g2_sdfrbp_2 | SCD | CLK | hold_rising | rise | -0.081 | -0.153 |
| sg13g2_sdfrbp_2 | SCD | CLK | hold_rising | fall | -0.080 | -0.107 |
| sg13g2_sdfrbp_2 | SCD | CLK | setup_rising | rise | 0.130 | 0.176 |
| sg13g2_sdfrbp_2 | SCD | CLK | setup_rising | fall | 0.139 | 0.140 |
| sg13g2_sdfrbp_2 | SCE | CLK | hold_rising | rise | -0.087 | -0.145 |
| sg13g2_sdfrbp_2 | SCE | CLK | hold_rising | fall | -0.087 | -0.097 |
| sg13g2_sdfrbp_2 | SCE | CLK | setup_rising | rise | 0.162 | 0.168 |
| sg13g2_sdfrbp_2 | SCE | CLK | setup_rising | fall | 0.154 | 0.130 |
| sg13g2_sdfbbp_1 | CLK | CLK | min_pulse_width | rise | 0.070 | 0.852 |
| sg13g2_sdfbbp_1 | CLK | CLK | min_pulse_width | fall | 0.114 | 0.852 |
| sg13g2_sdfbbp_1 | D | CLK | hold_rising | rise | -0.061 | -0.135 |
| sg13g2_sdfbbp_1 | D | CLK | hold_rising | fall | -0.063 | -0.089 |
| sg13g2_sdfbbp_1 | D | CLK | setup_rising | rise | 0.083 | 0.148 |
| sg13g2_sdfbbp_1 | D | CLK | setup_rising | fall | 0.105 | 0.117 |
| sg13g2_sdfbbp_1 | RESET_B | CLK | recovery_rising | rise | 0.046 | 0.066 |
| sg13g2_sdfbbp_1 | RESET_B | CLK | removal_rising | rise | -0.028 | -0.053 |
| sg13g2_sdfbbp_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.099 | 0.852 |
| sg13g2_sdfbbp_1 | SCD | CLK | hold_rising | rise | -0.077 | -0.155 |
| sg13g2_sdfbbp_1 | SCD | CLK | hold_rising | fall | -0.084 | -0.099 |
| sg13g2_sdfbbp_1 | SCD | CLK | setup_rising | rise | 0.103 | 0.168 |
| sg13g2_sdfbbp_1 | SCD | CLK | setup_rising | fall | 0.128 | 0.127 |
| sg13g2_sdfbbp_1 | SCE | CLK | hold_rising | rise | -0.067 | -0.140 |
| sg13g2_sdfbbp_1 | SCE | CLK | hold_rising | fall | -0.065 | -0.069 |
| sg13g2_sdfbbp_1 | SCE | CLK | setup_rising | rise | 0.131 | 0.163 |
| sg13g2_sdfbbp_1 | SCE | CLK | setup_rising | fall | 0.106 | 0.094 |
| sg13g2_sdfbbp_1 | SET_B | CLK | recovery_rising | rise | 0.020 | 0.015 |
| sg13g2_sdfbbp_1 | SET_B | CLK | removal_rising | rise | 0.018 | 0.061 |
| sg13g2_sdfbbp_1 | SET_B | SET_B | min_pulse_width | fall | 0.062 | 0.852 |
| sg13g2_dllrq_1 | D | GATE_N | hold_rising | rise | -0.047 | -0.048 |
| sg13g2_dllrq_1 | D | GATE_N | hold_rising | fall | -0.057 | -0.112 |
| sg13g2_dllrq_1 | D | GATE_N | setup_rising | rise | 0.054 | 0.053 |
| sg13g2_dllrq_1 | D | GATE_N | setup_rising | fall | 0.063 | 0.127 |
| sg13g2_dllrq_1 | GATE_N | GATE_N | min_pulse_width | fall | 0.067 | 0.852 |
| sg13g2_dllrq_1 | RESET_B | GATE_N | recovery_rising | rise | -0.013 | -0.056 |
| sg13g2_dllrq_1 | RESET_B | GATE_N | removal_rising | rise | 0.026 | 0.064 |
| sg13g2_dllrq_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.051 | 0.852 |
| sg13g2_slgcp_1 | GATE | CLK | hold_rising | rise | -0.034 | -0.087 |
| sg13g2_slgcp_1 | GATE | CLK | hold_rising | fall | -0.046 | -0.079 |
| sg13g2_slgcp_1 | GATE | CLK | setup_rising | rise | 0.059 | 0.130 |
| sg13g2_slgcp_1 | GATE | CLK | setup_rising | fall | 0.057 | 0.109 |
| sg13g2_slgcp_1 | CLK | CLK | min_pulse_width | fall | 0.073 | 0.852 |
| sg13g2_slgcp_1 | SCE | CLK | hold_rising | rise | -0.038 | -0.103 |
| sg13g2_slgcp_1 | SCE | CLK | hold_rising | fall | -0.051 | -0.064 |
| sg13g2_slgcp_1 | SCE | CLK | setup_rising | rise | 0.063 | 0.143 |
| sg13g2_slgcp_1 | SCE | CLK | setup_rising | fall | 0.062 | 0.094 |

Generated by `ifstac emit --lib --compare --corner fast --grid small --checks spice --report reports/emit_fast.md`.
