# `ifstac emit` at fast_1p65V

`ifstac_fast_1p65V.lib`: 10 cells, 44 CSM arcs; tables from this project's CSMs (integrated over the kit template's 7 input transitions x 7 loads), header (units, thresholds, derate, nom_*, operating_conditions, template indices) read from `sg13g2_stdcell_fast_1p65V_m40C.lib`.

- OpenSTA `read_liberty`: 0 warnings.
- Liberty vs direct ngspice (report_dcalc on the template's index points, rise/fall input transitions apart): 44 arcs, 176 points; |delay error| worst 2.24% median 0.30%, |slew error| worst 1.73% median 0.11%; bar 5%: every arc passes. Points: (rise, fall) input transitions 0.0966/0.3294, 0.3294/0.0966 ns x loads 0.0234, 0.0648 pF, all on the template's index; bar 5% on delay and on output slew at every point.
- `report_dcalc` on every arc at input slews 0.05, 0.3, 1.0 ns and loads 0.002, 0.02, 0.1 pF, emitted vs shipped: 414 delays; error median -3.4% (|median| 3.8%, bar 25%), 5-95% -11.2..+2.8%, worst -18.1%. The kit netlists carry no wiring parasitics, so the shipped tables are expected to be slower.

- Timing checks: 72 checks (setup/hold, recovery/removal, min_pulse_width) by bisection on ngspice runs over the kit's constraint indices, criterion in the file's comment (10% CLK->Q pushout; 10% VDD glitch where the wanted output holds); values at one point beside the shipped file's below.
- internal_power: 44 tables (one per CSM arc, 3x3 transitions x loads) from the measured supply energy less leakage, less C*VDD^2 on a rising output.

Per arc against direct ngspice of the kit netlist (worst signed error over the points):

| arc | input edge | points | delay worst | slew worst | result |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->Q rise | CLK rise | 4 | -0.69% | +0.12% | pass |
| sg13g2_dfrbp_1 CLK->Q fall | CLK rise | 4 | -0.79% | +0.10% | pass |
| sg13g2_dfrbp_1 CLK->Q_N rise | CLK rise | 4 | -0.74% | -0.41% | pass |
| sg13g2_dfrbp_1 CLK->Q_N fall | CLK rise | 4 | -0.66% | -0.76% | pass |
| sg13g2_dfrbp_1 RESET_B->Q fall | RESET_B fall | 4 | -1.20% | +0.11% | pass |
| sg13g2_dfrbp_1 RESET_B->Q_N rise | RESET_B fall | 4 | -0.91% | +0.08% | pass |
| sg13g2_dfrbpq_2 CLK->Q rise | CLK rise | 4 | +0.34% | -0.05% | pass |
| sg13g2_dfrbpq_2 CLK->Q fall | CLK rise | 4 | -0.76% | +0.07% | pass |
| sg13g2_dfrbpq_2 RESET_B->Q fall | RESET_B fall | 4 | -0.97% | +0.16% | pass |
| sg13g2_sdfrbp_2 CLK->Q rise | CLK rise | 4 | -2.14% | +0.48% | pass |
| sg13g2_sdfrbp_2 CLK->Q fall | CLK rise | 4 | -1.54% | +0.86% | pass |
| sg13g2_sdfrbp_2 CLK->Q_N rise | CLK rise | 4 | -0.58% | -0.54% | pass |
| sg13g2_sdfrbp_2 CLK->Q_N fall | CLK rise | 4 | -0.57% | -1.71% | pass |
| sg13g2_sdfrbp_2 RESET_B->Q fall | RESET_B fall | 4 | -2.24% | +0.81% | pass |
| sg13g2_sdfrbp_2 RESET_B->Q_N rise | RESET_B fall | 4 | -0.84% | -0.30% | pass |
| sg13g2_sdfbbp_1 CLK->Q rise | CLK rise | 4 | -0.73% | +0.12% | pass |
| sg13g2_sdfbbp_1 CLK->Q fall | CLK rise | 4 | -0.27% | +0.09% | pass |
| sg13g2_sdfbbp_1 CLK->Q_N rise | CLK rise | 4 | +0.11% | -0.20% | pass |
| sg13g2_sdfbbp_1 CLK->Q_N fall | CLK rise | 4 | -0.34% | +0.19% | pass |
| sg13g2_sdfbbp_1 RESET_B->Q fall | RESET_B fall | 4 | -0.65% | +0.08% | pass |
| sg13g2_sdfbbp_1 RESET_B->Q_N rise | RESET_B fall | 4 | -0.25% | -0.42% | pass |
| sg13g2_sdfbbp_1 SET_B->Q rise | SET_B fall | 4 | -1.59% | +0.02% | pass |
| sg13g2_sdfbbp_1 SET_B->Q_N fall | SET_B fall | 4 | -0.97% | -1.73% | pass |
| sg13g2_dllrq_1 D->Q rise | D rise | 4 | -0.34% | -0.09% | pass |
| sg13g2_dllrq_1 D->Q fall | D fall | 4 | -0.15% | -0.11% | pass |
| sg13g2_dllrq_1 GATE_N->Q rise | GATE_N fall | 4 | -0.29% | -0.07% | pass |
| sg13g2_dllrq_1 GATE_N->Q fall | GATE_N fall | 4 | +0.45% | -0.14% | pass |
| sg13g2_dllrq_1 RESET_B->Q fall | RESET_B fall | 4 | -0.62% | -1.07% | pass |
| sg13g2_slgcp_1 CLK->GCLK rise | CLK rise | 4 | +0.72% | -0.49% | pass |
| sg13g2_slgcp_1 CLK->GCLK fall | CLK fall | 4 | -0.42% | -0.61% | pass |
| sg13g2_inv_1 A->Y rise | A fall | 4 | +0.08% | -0.20% | pass |
| sg13g2_inv_1 A->Y fall | A rise | 4 | +0.08% | +0.09% | pass |
| sg13g2_buf_1 A->X rise | A rise | 4 | +0.23% | -0.03% | pass |
| sg13g2_buf_1 A->X fall | A fall | 4 | +0.29% | -0.12% | pass |
| sg13g2_nand2_1 A->Y rise | A fall | 4 | +0.05% | -0.15% | pass |
| sg13g2_nand2_1 A->Y fall | A rise | 4 | -0.09% | -0.56% | pass |
| sg13g2_nand2_1 B->Y rise | B fall | 4 | +0.81% | -0.89% | pass |
| sg13g2_nand2_1 B->Y fall | B rise | 4 | +0.34% | -0.57% | pass |
| sg13g2_mux2_1 A0->X rise | A0 rise | 4 | +0.27% | -0.58% | pass |
| sg13g2_mux2_1 A0->X fall | A0 fall | 4 | +0.14% | -1.01% | pass |
| sg13g2_mux2_1 A1->X rise | A1 rise | 4 | +0.30% | -0.56% | pass |
| sg13g2_mux2_1 A1->X fall | A1 fall | 4 | +0.13% | -1.01% | pass |
| sg13g2_mux2_1 S->X rise | S rise | 4 | -0.21% | +0.40% | pass |
| sg13g2_mux2_1 S->X fall | S fall | 4 | -0.21% | +0.82% | pass |

Against the shipped file:

| arc | n | delay median | delay worst | slew median |
|---|---|---|---|---|
| sg13g2_buf_1 A->X fall | 9 | -0.0% | -4.1% | -2.1% |
| sg13g2_buf_1 A->X rise | 9 | -2.3% | -4.9% | -1.8% |
| sg13g2_dfrbp_1 CLK->Q fall | 9 | -4.8% | -8.4% | -2.2% |
| sg13g2_dfrbp_1 CLK->Q rise | 9 | -3.2% | -6.6% | -1.4% |
| sg13g2_dfrbp_1 CLK->Q_N fall | 9 | -5.1% | -6.1% | -3.9% |
| sg13g2_dfrbp_1 CLK->Q_N rise | 9 | -5.7% | -9.0% | -3.7% |
| sg13g2_dfrbp_1 RESET_B->Q fall | 9 | -9.1% | -13.6% | -0.3% |
| sg13g2_dfrbp_1 RESET_B->Q_N rise | 9 | -8.4% | -15.1% | +8.6% |
| sg13g2_dfrbpq_2 CLK->Q fall | 9 | -6.6% | -10.3% | -6.4% |
| sg13g2_dfrbpq_2 CLK->Q rise | 9 | -5.0% | -7.4% | -6.7% |
| sg13g2_dfrbpq_2 RESET_B->Q fall | 9 | -14.7% | -18.1% | -4.4% |
| sg13g2_dllrq_1 D->Q fall | 9 | -2.8% | -4.1% | -2.6% |
| sg13g2_dllrq_1 D->Q rise | 9 | -3.4% | -4.5% | -2.5% |
| sg13g2_dllrq_1 GATE_N->Q fall | 9 | -0.6% | -3.6% | -2.6% |
| sg13g2_dllrq_1 GATE_N->Q rise | 9 | -3.4% | -6.8% | -2.3% |
| sg13g2_dllrq_1 RESET_B->Q fall | 9 | -0.0% | -4.9% | -2.3% |
| sg13g2_inv_1 A->Y fall | 9 | -2.3% | -7.2% | -3.7% |
| sg13g2_inv_1 A->Y rise | 9 | +0.2% | -5.6% | -3.1% |
| sg13g2_mux2_1 A0->X fall | 9 | +1.7% | +4.4% | -2.4% |
| sg13g2_mux2_1 A0->X rise | 9 | +1.5% | +4.4% | -6.4% |
| sg13g2_mux2_1 A1->X fall | 9 | +1.6% | +4.0% | -2.5% |
| sg13g2_mux2_1 A1->X rise | 9 | +0.3% | +3.2% | -7.2% |
| sg13g2_mux2_1 S->X fall | 18 | +1.0% | +2.7% | -2.4% |
| sg13g2_mux2_1 S->X rise | 18 | -1.1% | -3.2% | -1.9% |
| sg13g2_nand2_1 A->Y fall | 9 | -2.2% | -8.3% | -4.6% |
| sg13g2_nand2_1 A->Y rise | 9 | -0.3% | -12.1% | -1.6% |
| sg13g2_nand2_1 B->Y fall | 9 | -1.0% | +6.0% | -2.9% |
| sg13g2_nand2_1 B->Y rise | 9 | +1.6% | +7.2% | -3.1% |
| sg13g2_sdfbbp_1 CLK->Q fall | 9 | -5.1% | -7.2% | -1.9% |
| sg13g2_sdfbbp_1 CLK->Q rise | 9 | -6.7% | -9.1% | -1.5% |
| sg13g2_sdfbbp_1 CLK->Q_N fall | 9 | -8.2% | -9.6% | -3.4% |
| sg13g2_sdfbbp_1 CLK->Q_N rise | 9 | -5.5% | -7.4% | -3.0% |
| sg13g2_sdfbbp_1 RESET_B->Q fall | 9 | -5.2% | -9.1% | -2.1% |
| sg13g2_sdfbbp_1 RESET_B->Q_N rise | 9 | -5.6% | -9.0% | -3.9% |
| sg13g2_sdfbbp_1 SET_B->Q rise | 9 | +0.0% | -6.8% | -1.3% |
| sg13g2_sdfbbp_1 SET_B->Q_N fall | 9 | -2.1% | -5.4% | -2.5% |
| sg13g2_sdfrbp_2 CLK->Q fall | 9 | -6.9% | -12.1% | -7.3% |
| sg13g2_sdfrbp_2 CLK->Q rise | 9 | -6.6% | -12.1% | -8.4% |
| sg13g2_sdfrbp_2 CLK->Q_N fall | 9 | -6.0% | -8.9% | -5.0% |
| sg13g2_sdfrbp_2 CLK->Q_N rise | 9 | -6.5% | -10.3% | -3.4% |
| sg13g2_sdfrbp_2 RESET_B->Q fall | 9 | -8.4% | -12.8% | -2.6% |
| sg13g2_sdfrbp_2 RESET_B->Q_N rise | 9 | -9.1% | -14.6% | +19.4% |
| sg13g2_slgcp_1 CLK->GCLK fall | 9 | +1.7% | +4.7% | -1.5% |
| sg13g2_slgcp_1 CLK->GCLK rise | 9 | -1.1% | -2.4% | -1.2% |

Yosys (`dfflibmap -liberty`, `abc -liberty`) with the emitted file, then Icarus Verilog of RTL and mapped netlist side by side (the kit's cell models), random enable, a reset in the middle:

- `counter_rst` (tests/cases/counters.v): sg13g2_dfrbpq_2 x4, sg13g2_inv_1 x8, sg13g2_nand2_1 x9; 200 cycles, 0 mismatches (197 output changes).
- `counter_en` (tests/cases/counters.v): sg13g2_dfrbpq_2 x4, sg13g2_inv_1 x11, sg13g2_nand2_1 x12; 200 cycles, 0 mismatches (100 output changes).

Yosys `clockgate -liberty` on a register with an enable selects `sg13g2_slgcp_1` from the emitted file and inserts it (sg13g2_slgcp_1 x1).

![histogram](figures/emit_fast_1p65V.png)

Timing checks (ns) at 0.516 ns constrained and related transitions (pulse widths at 0.516 ns), emitted (bisection on ngspice, 10% pushout) beside the shipped file's:

| cell | pin | related | timing_type | edge | emitted | shipped |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | CLK | min_pulse_width | rise | 0.050 | 0.852 |
| sg13g2_dfrbp_1 | CLK | CLK | min_pulse_width | fall | 0.061 | 0.852 |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | rise | -0.024 | -0.074 |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | fall | -0.013 | -0.066 |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | rise | 0.052 | 0.094 |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | fall | 0.046 | 0.097 |
| sg13g2_dfrbp_1 | RESET_B | CLK | recovery_rising | rise | 0.056 | 0.104 |
| sg13g2_dfrbp_1 | RESET_B | CLK | removal_rising | rise | -0.045 | -0.099 |
| sg13g2_dfrbp_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.055 | 0.852 |
| sg13g2_dfrbpq_2 | CLK | CLK | min_pulse_width | rise | 0.041 | 0.852 |
| sg13g2_dfrbpq_2 | CLK | CLK | min_pulse_width | fall | 0.059 | 0.852 |
| sg13g2_dfrbpq_2 | D | CLK | hold_rising | rise | -0.026 | -0.076 |
| sg13g2_dfrbpq_2 | D | CLK | hold_rising | fall | -0.013 | -0.064 |
| sg13g2_dfrbpq_2 | D | CLK | setup_rising | rise | 0.053 | 0.094 |
| sg13g2_dfrbpq_2 | D | CLK | setup_rising | fall | 0.045 | 0.094 |
| sg13g2_dfrbpq_2 | RESET_B | CLK | recovery_rising | rise | 0.057 | 0.104 |
| sg13g2_dfrbpq_2 | RESET_B | CLK | removal_rising | rise | -0.045 | -0.099 |
| sg13g2_dfrbpq_2 | RESET_B | RESET_B | min_pulse_width | fall | 0.054 | 0.852 |
| sg13g2_sdfrbp_2 | CLK | CLK | min_pulse_width | rise | 0.063 | 0.852 |
| sg13g2_sdfrbp_2 | CLK | CLK | min_pulse_width | fall | 0.061 | - |
| sg13g2_sdfrbp_2 | D | CLK | hold_rising | rise | -0.059 | -0.107 |
| sg13g2_sdfrbp_2 | D | CLK | hold_rising | fall | -0.057 | -0.102 |
| sg13g2_sdfrbp_2 | D | CLK | setup_rising | rise | 0.089 | 0.122 |
| sg13g2_sdfrbp_2 | D | CLK | setup_rising | fall | 0.094 | 0.122 |
| sg13g2_sdfrbp_2 | RESET_B | CLK | recovery_rising | rise | 0.056 | 0.104 |
| sg13g2_sdfrbp_2 | RESET_B | CLK | removal_rising | rise | -0.047 | -0.099 |
| sg13g2_sdfrbp_2 | RESET_B | RESET_B | min_pulse_width | fall | 0.056 | 0.852 |
| sg13g2_sdfrbp_2 | SCD | CLK | hold_rising | rise | -0.059 | -0.107 |
| sg13g2_sdfrbp_2 | SCD | CLK | hold_rising | fall | -0.057 | -0.099 |
| sg13g2_sdfrbp_2 | SCD | CLK | setup_rising | rise | 0.089 | 0.122 |
| sg13g2_sdfrbp_2 | SCD | CLK | setup_rising | fall | 0.094 | 0.122 |
| sg13g2_sdfrbp_2 | SCE | CLK | hold_rising | rise | -0.063 | -0.097 |
| sg13g2_sdfrbp_2 | SCE | CLK | hold_rising | fall | -0.062 | -0.084 |
| sg13g2_sdfrbp_2 | SCE | CLK | setup_rising | rise | 0.110 | 0.109 |
| sg13g2_sdfrbp_2 | SCE | CLK | setup_rising | fall | 0.106 | 0.107 |
| sg13g2_sdfbbp_1 | CLK | CLK | min_pulse_width | rise | 0.049 | 0.852 |
| sg13g2_sdfbbp_1 | CLK | CLK | min_pulse_width | fall | 0.077 | 0.852 |
| sg13g2_sdfbbp_1 | D | CLK | hold_rising | rise | -0.043 | -0.102 |
| sg13g2_sdfbbp_1 | D | CLK | hold_rising | fall | -0.045 | -0.087 |
| sg13g2_sdfbbp_1 | D | CLK | setup_rising | rise | 0.055 | 0.109 |
| sg13g2_sdfbbp_1 | D | CLK | setup_rising | fall | 0.069 | 0.104 |
| sg13g2_sdfbbp_1 | RESET_B | CLK | recovery_rising | rise | 0.031 | 0.043 |
| sg13g2_sdfbbp_1 | RESET_B | CLK | removal_rising | rise | -0.019 | -0.033 |
| sg13g2_sdfbbp_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.069 | 0.852 |
| sg13g2_sdfbbp_1 | SCD | CLK | hold_rising | rise | -0.055 | -0.112 |
| sg13g2_sdfbbp_1 | SCD | CLK | hold_rising | fall | -0.061 | -0.084 |
| sg13g2_sdfbbp_1 | SCD | CLK | setup_rising | rise | 0.070 | 0.117 |
| sg13g2_sdfbbp_1 | SCD | CLK | setup_rising | fall | 0.085 | 0.104 |
| sg13g2_sdfbbp_1 | SCE | CLK | hold_rising | rise | -0.048 | -0.109 |
| sg13g2_sdfbbp_1 | SCE | CLK | hold_rising | fall | -0.046 | -0.059 |
| sg13g2_sdfbbp_1 | SCE | CLK | setup_rising | rise | 0.088 | 0.125 |
| sg13g2_sdfbbp_1 | SCE | CLK | setup_rising | fall | 0.070 | 0.076 |
| sg13g2_sdfbbp_1 | SET_B | CLK | recovery_rising | rise | 0.012 | 0.018 |
| sg13g2_sdfbbp_1 | SET_B | CLK | removal_rising | rise | 0.013 | 0.038 |
| sg13g2_sdfbbp_1 | SET_B | SET_B | min_pulse_width | fall | 0.045 | 0.852 |
| sg13g2_dllrq_1 | D | GATE_N | hold_rising | rise | -0.034 | -0.036 |
| sg13g2_dllrq_1 | D | GATE_N | hold_rising | fall | -0.041 | -0.092 |
| sg13g2_dllrq_1 | D | GATE_N | setup_rising | rise | 0.038 | 0.041 |
| sg13g2_dllrq_1 | D | GATE_N | setup_rising | fall | 0.044 | 0.104 |
| sg13g2_dllrq_1 | GATE_N | GATE_N | min_pulse_width | fall | 0.046 | 0.852 |
| sg13g2_dllrq_1 | RESET_B | GATE_N | recovery_rising | rise | -0.012 | -0.033 |
| sg13g2_dllrq_1 | RESET_B | GATE_N | removal_rising | rise | 0.019 | 0.038 |
| sg13g2_dllrq_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.038 | 0.852 |
| sg13g2_slgcp_1 | GATE | CLK | hold_rising | rise | -0.024 | -0.056 |
| sg13g2_slgcp_1 | GATE | CLK | hold_rising | fall | -0.034 | -0.087 |
| sg13g2_slgcp_1 | GATE | CLK | setup_rising | rise | 0.042 | 0.086 |
| sg13g2_slgcp_1 | GATE | CLK | setup_rising | fall | 0.040 | 0.106 |
| sg13g2_slgcp_1 | CLK | CLK | min_pulse_width | fall | 0.052 | 0.852 |
| sg13g2_slgcp_1 | SCE | CLK | hold_rising | rise | -0.027 | -0.074 |
| sg13g2_slgcp_1 | SCE | CLK | hold_rising | fall | -0.037 | -0.065 |
| sg13g2_slgcp_1 | SCE | CLK | setup_rising | rise | 0.045 | 0.101 |
| sg13g2_slgcp_1 | SCE | CLK | setup_rising | fall | 0.043 | 0.083 |

Generated by `ifstac emit --lib --compare --corner fast_1p65V --grid small --checks spice --report reports/emit_fast_1p65V.md`.
