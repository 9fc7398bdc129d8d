# `ifstac emit` at typ_1p50V

`ifstac_typ_1p50V.lib`: 10 cells, 44 CSM arcs; tables from this project's CSMs (integrated over the kit template's 7 input transitions x 7 loads), header (units, thresholds, derate, nom_*, operating_conditions, template indices) read from `sg13g2_stdcell_typ_1p50V_25C.lib`.

- OpenSTA `read_liberty`: 0 warnings.
- Liberty vs direct ngspice (report_dcalc on the template's index points, rise/fall input transitions apart): 44 arcs, 176 points; |delay error| worst 2.38% median 0.30%, |slew error| worst 1.87% median 0.12%; bar 5%: every arc passes. Points: (rise, fall) input transitions 0.0966/0.3294, 0.3294/0.0966 ns x loads 0.0234, 0.0648 pF, all on the template's index; bar 5% on delay and on output slew at every point.
- `report_dcalc` on every arc at input slews 0.05, 0.3, 1.0 ns and loads 0.002, 0.02, 0.1 pF, emitted vs shipped: 414 delays; error median -2.8% (|median| 3.4%, bar 25%), 5-95% -13.0..+3.5%, worst -29.5%. The kit netlists carry no wiring parasitics, so the shipped tables are expected to be slower.

- Timing checks: 72 checks (setup/hold, recovery/removal, min_pulse_width) by bisection on ngspice runs over the kit's constraint indices, criterion in the file's comment (10% CLK->Q pushout; 10% VDD glitch where the wanted output holds); values at one point beside the shipped file's below.
- internal_power: 44 tables (one per CSM arc, 3x3 transitions x loads) from the measured supply energy less leakage, less C*VDD^2 on a rising output.

Per arc against direct ngspice of the kit netlist (worst signed error over the points):

| arc | input edge | points | delay worst | slew worst | result |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->Q rise | CLK rise | 4 | -0.83% | +0.11% | pass |
| sg13g2_dfrbp_1 CLK->Q fall | CLK rise | 4 | -0.47% | +0.07% | pass |
| sg13g2_dfrbp_1 CLK->Q_N rise | CLK rise | 4 | -0.57% | +0.35% | pass |
| sg13g2_dfrbp_1 CLK->Q_N fall | CLK rise | 4 | -0.65% | -0.40% | pass |
| sg13g2_dfrbp_1 RESET_B->Q fall | RESET_B fall | 4 | -1.29% | +0.14% | pass |
| sg13g2_dfrbp_1 RESET_B->Q_N rise | RESET_B fall | 4 | -1.06% | -0.26% | pass |
| sg13g2_dfrbpq_2 CLK->Q rise | CLK rise | 4 | +0.12% | -0.08% | pass |
| sg13g2_dfrbpq_2 CLK->Q fall | CLK rise | 4 | -0.53% | +0.11% | pass |
| sg13g2_dfrbpq_2 RESET_B->Q fall | RESET_B fall | 4 | -1.07% | +0.16% | pass |
| sg13g2_sdfrbp_2 CLK->Q rise | CLK rise | 4 | -2.38% | +0.55% | pass |
| sg13g2_sdfrbp_2 CLK->Q fall | CLK rise | 4 | -1.17% | +0.64% | pass |
| sg13g2_sdfrbp_2 CLK->Q_N rise | CLK rise | 4 | -0.44% | -0.74% | pass |
| sg13g2_sdfrbp_2 CLK->Q_N fall | CLK rise | 4 | -0.60% | -1.57% | pass |
| sg13g2_sdfrbp_2 RESET_B->Q fall | RESET_B fall | 4 | -2.20% | +1.04% | pass |
| sg13g2_sdfrbp_2 RESET_B->Q_N rise | RESET_B fall | 4 | -1.00% | -0.32% | pass |
| sg13g2_sdfbbp_1 CLK->Q rise | CLK rise | 4 | -0.91% | +0.13% | pass |
| sg13g2_sdfbbp_1 CLK->Q fall | CLK rise | 4 | -0.29% | +0.06% | pass |
| sg13g2_sdfbbp_1 CLK->Q_N rise | CLK rise | 4 | -0.21% | -0.17% | pass |
| sg13g2_sdfbbp_1 CLK->Q_N fall | CLK rise | 4 | -0.36% | +0.24% | pass |
| sg13g2_sdfbbp_1 RESET_B->Q fall | RESET_B fall | 4 | -0.36% | +0.05% | pass |
| sg13g2_sdfbbp_1 RESET_B->Q_N rise | RESET_B fall | 4 | -0.19% | -0.30% | pass |
| sg13g2_sdfbbp_1 SET_B->Q rise | SET_B fall | 4 | -1.15% | +0.05% | pass |
| sg13g2_sdfbbp_1 SET_B->Q_N fall | SET_B fall | 4 | -0.72% | -1.87% | pass |
| sg13g2_dllrq_1 D->Q rise | D rise | 4 | -1.19% | +0.04% | pass |
| sg13g2_dllrq_1 D->Q fall | D fall | 4 | -0.61% | -0.07% | pass |
| sg13g2_dllrq_1 GATE_N->Q rise | GATE_N fall | 4 | -0.29% | +0.05% | pass |
| sg13g2_dllrq_1 GATE_N->Q fall | GATE_N fall | 4 | +0.14% | -0.15% | pass |
| sg13g2_dllrq_1 RESET_B->Q fall | RESET_B fall | 4 | -0.70% | -1.10% | pass |
| sg13g2_slgcp_1 CLK->GCLK rise | CLK rise | 4 | +0.53% | -0.22% | pass |
| sg13g2_slgcp_1 CLK->GCLK fall | CLK fall | 4 | -0.35% | -0.43% | pass |
| sg13g2_inv_1 A->Y rise | A fall | 4 | +0.02% | -0.25% | pass |
| sg13g2_inv_1 A->Y fall | A rise | 4 | +0.06% | +0.10% | pass |
| sg13g2_buf_1 A->X rise | A rise | 4 | +0.19% | +0.04% | pass |
| sg13g2_buf_1 A->X fall | A fall | 4 | +0.13% | -0.08% | pass |
| sg13g2_nand2_1 A->Y rise | A fall | 4 | +0.05% | -0.19% | pass |
| sg13g2_nand2_1 A->Y fall | A rise | 4 | -0.14% | -0.40% | pass |
| sg13g2_nand2_1 B->Y rise | B fall | 4 | +0.47% | -0.66% | pass |
| sg13g2_nand2_1 B->Y fall | B rise | 4 | +0.36% | -0.37% | pass |
| sg13g2_mux2_1 A0->X rise | A0 rise | 4 | +0.07% | -0.33% | pass |
| sg13g2_mux2_1 A0->X fall | A0 fall | 4 | -0.29% | -0.92% | pass |
| sg13g2_mux2_1 A1->X rise | A1 rise | 4 | +0.07% | -0.30% | pass |
| sg13g2_mux2_1 A1->X fall | A1 fall | 4 | -0.30% | -0.91% | pass |
| sg13g2_mux2_1 S->X rise | S rise | 4 | -0.74% | +0.32% | pass |
| sg13g2_mux2_1 S->X fall | S fall | 4 | -0.77% | +0.99% | pass |

Against the shipped file:

| arc | n | delay median | delay worst | slew median |
|---|---|---|---|---|
| sg13g2_buf_1 A->X fall | 9 | -1.2% | -4.5% | -1.6% |
| sg13g2_buf_1 A->X rise | 9 | -0.5% | -5.5% | -1.3% |
| sg13g2_dfrbp_1 CLK->Q fall | 9 | -3.0% | -7.8% | -1.5% |
| sg13g2_dfrbp_1 CLK->Q rise | 9 | -1.7% | -6.2% | -1.1% |
| sg13g2_dfrbp_1 CLK->Q_N fall | 9 | -3.7% | -6.1% | -3.1% |
| sg13g2_dfrbp_1 CLK->Q_N rise | 9 | -3.8% | -8.9% | -2.6% |
| sg13g2_dfrbp_1 RESET_B->Q fall | 9 | -10.4% | -15.6% | +0.1% |
| sg13g2_dfrbp_1 RESET_B->Q_N rise | 9 | -9.4% | -17.5% | +7.7% |
| sg13g2_dfrbpq_2 CLK->Q fall | 9 | -4.8% | -10.2% | -5.8% |
| sg13g2_dfrbpq_2 CLK->Q rise | 9 | -3.6% | -7.4% | -6.9% |
| sg13g2_dfrbpq_2 RESET_B->Q fall | 9 | -16.0% | -19.6% | -3.9% |
| sg13g2_dllrq_1 D->Q fall | 9 | -3.1% | -4.3% | -2.2% |
| sg13g2_dllrq_1 D->Q rise | 9 | -2.4% | -3.5% | -2.0% |
| sg13g2_dllrq_1 GATE_N->Q fall | 9 | -1.7% | -3.9% | -2.3% |
| sg13g2_dllrq_1 GATE_N->Q rise | 9 | -3.1% | -6.5% | -1.9% |
| sg13g2_dllrq_1 RESET_B->Q fall | 9 | -0.1% | -4.6% | -1.5% |
| sg13g2_inv_1 A->Y fall | 9 | -1.2% | -8.8% | -6.0% |
| sg13g2_inv_1 A->Y rise | 9 | -1.5% | -7.3% | -5.2% |
| sg13g2_mux2_1 A0->X fall | 9 | +0.4% | +3.7% | -2.0% |
| sg13g2_mux2_1 A0->X rise | 9 | +2.8% | +9.7% | -5.5% |
| sg13g2_mux2_1 A1->X fall | 9 | +0.4% | +3.4% | -2.0% |
| sg13g2_mux2_1 A1->X rise | 9 | +2.1% | +7.7% | -6.2% |
| sg13g2_mux2_1 S->X fall | 18 | +0.0% | +2.9% | -1.9% |
| sg13g2_mux2_1 S->X rise | 18 | -3.2% | -29.5% | -1.0% |
| sg13g2_nand2_1 A->Y fall | 9 | -1.4% | +10.2% | -3.6% |
| sg13g2_nand2_1 A->Y rise | 9 | -0.7% | -7.2% | -2.1% |
| sg13g2_nand2_1 B->Y fall | 9 | -0.1% | +8.1% | -1.9% |
| sg13g2_nand2_1 B->Y rise | 9 | -0.3% | +7.1% | -3.8% |
| sg13g2_sdfbbp_1 CLK->Q fall | 9 | -3.4% | -6.4% | -1.5% |
| sg13g2_sdfbbp_1 CLK->Q rise | 9 | -5.2% | -8.9% | -1.1% |
| sg13g2_sdfbbp_1 CLK->Q_N fall | 9 | -6.6% | -9.3% | -2.6% |
| sg13g2_sdfbbp_1 CLK->Q_N rise | 9 | -3.7% | -7.0% | -2.3% |
| sg13g2_sdfbbp_1 RESET_B->Q fall | 9 | -5.8% | -8.7% | -1.6% |
| sg13g2_sdfbbp_1 RESET_B->Q_N rise | 9 | -6.5% | -9.3% | -2.9% |
| sg13g2_sdfbbp_1 SET_B->Q rise | 9 | -0.7% | -6.3% | -1.3% |
| sg13g2_sdfbbp_1 SET_B->Q_N fall | 9 | -2.4% | -4.9% | -2.4% |
| sg13g2_sdfrbp_2 CLK->Q fall | 9 | -5.0% | -11.5% | -6.6% |
| sg13g2_sdfrbp_2 CLK->Q rise | 9 | -5.3% | -12.0% | -8.4% |
| sg13g2_sdfrbp_2 CLK->Q_N fall | 9 | -4.3% | -8.9% | -4.4% |
| sg13g2_sdfrbp_2 CLK->Q_N rise | 9 | -4.6% | -10.3% | -3.2% |
| sg13g2_sdfrbp_2 RESET_B->Q fall | 9 | -8.6% | -14.6% | -1.9% |
| sg13g2_sdfrbp_2 RESET_B->Q_N rise | 9 | -9.4% | -17.0% | +18.7% |
| sg13g2_slgcp_1 CLK->GCLK fall | 9 | +1.2% | +4.6% | -1.1% |
| sg13g2_slgcp_1 CLK->GCLK rise | 9 | +1.0% | +4.6% | -0.8% |

Yosys (`dfflibmap -liberty`, `abc -liberty`) with the emitted file, then Icarus Verilog of RTL and mapped netlist side by side (the kit's cell models), random enable, a reset in the middle:

- `counter_rst` (tests/cases/counters.v): sg13g2_dfrbpq_2 x4, sg13g2_inv_1 x8, sg13g2_nand2_1 x9; 200 cycles, 0 mismatches (197 output changes).
- `counter_en` (tests/cases/counters.v): sg13g2_dfrbpq_2 x4, sg13g2_inv_1 x11, sg13g2_nand2_1 x12; 200 cycles, 0 mismatches (100 output changes).

Yosys `clockgate -liberty` on a register with an enable selects `sg13g2_slgcp_1` from the emitted file and inserts it (sg13g2_slgcp_1 x1).

![histogram](figures/emit_typ_1p50V.png)

Timing checks (ns) at 0.516 ns constrained and related transitions (pulse widths at 0.516 ns), emitted (bisection on ngspice, 10% pushout) beside the shipped file's:

| cell | pin | related | timing_type | edge | emitted | shipped |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | CLK | min_pulse_width | rise | 0.071 | 0.852 |
| sg13g2_dfrbp_1 | CLK | CLK | min_pulse_width | fall | 0.093 | 0.852 |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | rise | -0.032 | -0.094 |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | fall | -0.018 | -0.084 |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | rise | 0.073 | 0.120 |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | fall | 0.073 | 0.130 |
| sg13g2_dfrbp_1 | RESET_B | CLK | recovery_rising | rise | 0.079 | 0.125 |
| sg13g2_dfrbp_1 | RESET_B | CLK | removal_rising | rise | -0.064 | -0.120 |
| sg13g2_dfrbp_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.078 | 0.852 |
| sg13g2_dfrbpq_2 | CLK | CLK | min_pulse_width | rise | 0.057 | 0.852 |
| sg13g2_dfrbpq_2 | CLK | CLK | min_pulse_width | fall | 0.092 | 0.852 |
| sg13g2_dfrbpq_2 | D | CLK | hold_rising | rise | -0.034 | -0.097 |
| sg13g2_dfrbpq_2 | D | CLK | hold_rising | fall | -0.019 | -0.084 |
| sg13g2_dfrbpq_2 | D | CLK | setup_rising | rise | 0.074 | 0.120 |
| sg13g2_dfrbpq_2 | D | CLK | setup_rising | fall | 0.072 | 0.127 |
| sg13g2_dfrbpq_2 | RESET_B | CLK | recovery_rising | rise | 0.080 | 0.125 |
| sg13g2_dfrbpq_2 | RESET_B | CLK | removal_rising | rise | -0.063 | -0.120 |
| sg13g2_dfrbpq_2 | RESET_B | RESET_B | min_pulse_width | fall | 0.076 | 0.852 |
| sg13g2_sdfrbp_2 | CLK | CLK | min_pulse_width | rise | 0.092 | 0.852 |
| sg13g2_sdfrbp_2 | CLK | CLK | min_pulse_width | fall | 0.094 | - |
| sg13g2_sdfrbp_2 | D | CLK | hold_rising | rise | -0.080 | -0.143 |
| sg13g2_sdfrbp_2 | D | CLK | hold_rising | fall | -0.086 | -0.138 |
| sg13g2_sdfrbp_2 | D | CLK | setup_rising | rise | 0.124 | 0.163 |
| sg13g2_sdfrbp_2 | D | CLK | setup_rising | fall | 0.144 | 0.168 |
| sg13g2_sdfrbp_2 | RESET_B | CLK | recovery_rising | rise | 0.079 | 0.127 |
| sg13g2_sdfrbp_2 | RESET_B | CLK | removal_rising | rise | -0.066 | -0.120 |
| sg13g2_sdfrbp_2 | RESET_B | RESET_B | min_pulse_width | fall | 0.079 | 0.852 |
| sg13g2_sdfrbp_2 | SCD | CLK | hold_rising | rise | -0.080 | -0.143 |
| sg13g2_sdfrbp_2 | SCD | CLK | hold_rising | fall | -0.086 | -0.135 |
| sg13g2_sdfrbp_2 | SCD | CLK | setup_rising | rise | 0.124 | 0.163 |
| sg13g2_sdfrbp_2 | SCD | CLK | setup_rising | fall | 0.144 | 0.168 |
| sg13g2_sdfrbp_2 | SCE | CLK | hold_rising | rise | -0.085 | -0.135 |
| sg13g2_sdfrbp_2 | SCE | CLK | hold_rising | fall | -0.094 | -0.120 |
| sg13g2_sdfrbp_2 | SCE | CLK | setup_rising | rise | 0.167 | 0.155 |
| sg13g2_sdfrbp_2 | SCE | CLK | setup_rising | fall | 0.148 | 0.153 |
| sg13g2_sdfbbp_1 | CLK | CLK | min_pulse_width | rise | 0.070 | 0.852 |
| sg13g2_sdfbbp_1 | CLK | CLK | min_pulse_width | fall | 0.114 | 0.852 |
| sg13g2_sdfbbp_1 | D | CLK | hold_rising | rise | -0.060 | -0.130 |
| sg13g2_sdfbbp_1 | D | CLK | hold_rising | fall | -0.067 | -0.115 |
| sg13g2_sdfbbp_1 | D | CLK | setup_rising | rise | 0.080 | 0.140 |
| sg13g2_sdfbbp_1 | D | CLK | setup_rising | fall | 0.105 | 0.140 |
| sg13g2_sdfbbp_1 | RESET_B | CLK | recovery_rising | rise | 0.047 | 0.064 |
| sg13g2_sdfbbp_1 | RESET_B | CLK | removal_rising | rise | -0.028 | -0.051 |
| sg13g2_sdfbbp_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.097 | 0.852 |
| sg13g2_sdfbbp_1 | SCD | CLK | hold_rising | rise | -0.077 | -0.148 |
| sg13g2_sdfbbp_1 | SCD | CLK | hold_rising | fall | -0.091 | -0.120 |
| sg13g2_sdfbbp_1 | SCD | CLK | setup_rising | rise | 0.099 | 0.158 |
| sg13g2_sdfbbp_1 | SCD | CLK | setup_rising | fall | 0.130 | 0.145 |
| sg13g2_sdfbbp_1 | SCE | CLK | hold_rising | rise | -0.067 | -0.138 |
| sg13g2_sdfbbp_1 | SCE | CLK | hold_rising | fall | -0.070 | -0.087 |
| sg13g2_sdfbbp_1 | SCE | CLK | setup_rising | rise | 0.133 | 0.155 |
| sg13g2_sdfbbp_1 | SCE | CLK | setup_rising | fall | 0.107 | 0.112 |
| sg13g2_sdfbbp_1 | SET_B | CLK | recovery_rising | rise | 0.017 | 0.010 |
| sg13g2_sdfbbp_1 | SET_B | CLK | removal_rising | rise | 0.019 | 0.056 |
| sg13g2_sdfbbp_1 | SET_B | SET_B | min_pulse_width | fall | 0.064 | 0.852 |
| sg13g2_dllrq_1 | D | GATE_N | hold_rising | rise | -0.050 | -0.048 |
| sg13g2_dllrq_1 | D | GATE_N | hold_rising | fall | -0.057 | -0.120 |
| sg13g2_dllrq_1 | D | GATE_N | setup_rising | rise | 0.056 | 0.056 |
| sg13g2_dllrq_1 | D | GATE_N | setup_rising | fall | 0.061 | 0.132 |
| sg13g2_dllrq_1 | GATE_N | GATE_N | min_pulse_width | fall | 0.070 | 0.852 |
| sg13g2_dllrq_1 | RESET_B | GATE_N | recovery_rising | rise | -0.015 | -0.053 |
| sg13g2_dllrq_1 | RESET_B | GATE_N | removal_rising | rise | 0.026 | 0.059 |
| sg13g2_dllrq_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.053 | 0.852 |
| sg13g2_slgcp_1 | GATE | CLK | hold_rising | rise | -0.034 | -0.080 |
| sg13g2_slgcp_1 | GATE | CLK | hold_rising | fall | -0.050 | -0.104 |
| sg13g2_slgcp_1 | GATE | CLK | setup_rising | rise | 0.059 | 0.117 |
| sg13g2_slgcp_1 | GATE | CLK | setup_rising | fall | 0.060 | 0.132 |
| sg13g2_slgcp_1 | CLK | CLK | min_pulse_width | fall | 0.074 | 0.852 |
| sg13g2_slgcp_1 | SCE | CLK | hold_rising | rise | -0.038 | -0.097 |
| sg13g2_slgcp_1 | SCE | CLK | hold_rising | fall | -0.056 | -0.084 |
| sg13g2_slgcp_1 | SCE | CLK | setup_rising | rise | 0.063 | 0.131 |
| sg13g2_slgcp_1 | SCE | CLK | setup_rising | fall | 0.066 | 0.111 |

Generated by `ifstac emit --lib --compare --corner typ_1p50V --grid small --checks spice --report reports/emit_typ_1p50V.md`.
