# `ifstac emit` at typ

`ifstac_typ.lib`: 8 cells, 30 CSM arcs; tables from this project's CSMs (integrated over the kit template's 7 input transitions x 7 loads), header (units, thresholds, derate, nom_*, operating_conditions, template indices) read from `sg13g2_stdcell_typ_1p20V_25C.lib`.

- OpenSTA `read_liberty`: 0 warnings.
- Liberty vs direct ngspice (report_dcalc on the template's index points, rise/fall input transitions apart): 42 arcs, 168 points; |delay error| worst 2.76% median 0.22%, |slew error| worst 2.08% median 0.12%; bar 5%: every arc passes. Points: (rise, fall) input transitions 0.0966/0.3294, 0.3294/0.0966 ns x loads 0.0234, 0.0648 pF, all on the template's index; bar 5% on delay and on output slew at every point.
- `report_dcalc` on every arc at input slews 0.05, 0.3, 1.0 ns and loads 0.002, 0.02, 0.1 pF, emitted vs shipped: 270 delays; error median -3.8% (|median| 4.0%, bar 25%), 5-95% -7.8..+1.8%, worst -12.4%. The kit netlists carry no wiring parasitics, so the shipped tables are expected to be slower.

- Timing checks: 52 checks (setup/hold, recovery/removal, min_pulse_width) by bisection on ngspice runs over the kit's constraint indices, criterion in the file's comment (10% CLK->Q pushout; 10% VDD glitch where the wanted output holds); values at one point beside the shipped file's below.
- internal_power: 49 tables (one per CSM arc, 3x3 transitions x loads) from the measured supply energy less leakage, less C*VDD^2 on a rising output.

Per arc against direct ngspice of the kit netlist (worst signed error over the points):

| arc | input edge | points | delay worst | slew worst | result |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->Q rise | CLK rise | 4 | -0.92% | +0.13% | pass |
| sg13g2_dfrbp_1 CLK->Q fall | CLK rise | 4 | -0.38% | +0.10% | pass |
| sg13g2_dfrbp_1 CLK->Q_N rise | CLK rise | 4 | -0.63% | +0.60% | pass |
| sg13g2_dfrbp_1 CLK->Q_N fall | CLK rise | 4 | -0.56% | -1.09% | pass |
| sg13g2_dfrbp_1 RESET_B->Q fall | RESET_B fall | 4 | -1.18% | +0.25% | pass |
| sg13g2_dfrbp_1 RESET_B->Q fall when !CLK | RESET_B fall | 4 | -1.18% | +0.25% | pass |
| sg13g2_dfrbp_1 RESET_B->Q fall when CLK | RESET_B fall | 4 | -0.06% | +0.06% | pass |
| sg13g2_dfrbp_1 RESET_B->Q_N rise | RESET_B fall | 4 | -0.73% | -0.31% | pass |
| sg13g2_dfrbp_1 RESET_B->Q_N rise when !CLK | RESET_B fall | 4 | -0.76% | -0.31% | pass |
| sg13g2_dfrbp_1 RESET_B->Q_N rise when CLK | RESET_B fall | 4 | -0.16% | +0.31% | pass |
| sg13g2_dfrbpq_2 CLK->Q rise | CLK rise | 4 | -0.18% | +0.11% | pass |
| sg13g2_dfrbpq_2 CLK->Q fall | CLK rise | 4 | -0.45% | +0.17% | pass |
| sg13g2_dfrbpq_2 RESET_B->Q fall | RESET_B fall | 4 | -0.07% | +0.13% | pass |
| sg13g2_dfrbpq_2 RESET_B->Q fall when !CLK | RESET_B fall | 4 | -0.69% | +0.13% | pass |
| sg13g2_dfrbpq_2 RESET_B->Q fall when CLK | RESET_B fall | 4 | -0.07% | +0.18% | pass |
| sg13g2_sdfrbp_2 CLK->Q rise | CLK rise | 4 | -2.76% | +0.85% | pass |
| sg13g2_sdfrbp_2 CLK->Q fall | CLK rise | 4 | -0.98% | +0.33% | pass |
| sg13g2_sdfrbp_2 CLK->Q_N rise | CLK rise | 4 | -0.52% | -1.11% | pass |
| sg13g2_sdfrbp_2 CLK->Q_N fall | CLK rise | 4 | -0.70% | -2.08% | pass |
| sg13g2_sdfrbp_2 RESET_B->Q fall | RESET_B fall | 4 | -2.13% | +1.49% | pass |
| sg13g2_sdfrbp_2 RESET_B->Q fall when !CLK | RESET_B fall | 4 | -2.13% | +1.49% | pass |
| sg13g2_sdfrbp_2 RESET_B->Q fall when CLK | RESET_B fall | 4 | -0.44% | +0.27% | pass |
| sg13g2_sdfrbp_2 RESET_B->Q_N rise | RESET_B fall | 4 | -0.74% | -0.43% | pass |
| sg13g2_sdfrbp_2 RESET_B->Q_N rise when !CLK | RESET_B fall | 4 | -0.74% | -0.43% | pass |
| sg13g2_sdfrbp_2 RESET_B->Q_N rise when CLK | RESET_B fall | 4 | -0.17% | -0.59% | pass |
| sg13g2_dllrq_1 D->Q rise | D rise | 4 | -2.08% | +0.06% | pass |
| sg13g2_dllrq_1 D->Q fall | D fall | 4 | -1.28% | +0.06% | pass |
| sg13g2_dllrq_1 GATE_N->Q rise | GATE_N fall | 4 | -0.24% | +0.13% | pass |
| sg13g2_dllrq_1 GATE_N->Q fall | GATE_N fall | 4 | -0.10% | +0.07% | pass |
| sg13g2_dllrq_1 RESET_B->Q fall | RESET_B fall | 4 | -0.39% | -0.87% | pass |
| sg13g2_dllrq_1 RESET_B->Q fall when GATE_N | RESET_B fall | 4 | -0.39% | -0.87% | pass |
| sg13g2_dllrq_1 RESET_B->Q fall when D&!GATE_N | RESET_B fall | 4 | +0.16% | -0.27% | pass |
| sg13g2_slgcp_1 CLK->GCLK rise | CLK rise | 4 | +0.61% | +0.09% | pass |
| sg13g2_slgcp_1 CLK->GCLK fall | CLK fall | 4 | -0.24% | +0.15% | pass |
| sg13g2_inv_1 A->Y rise | A fall | 4 | -0.05% | -0.13% | pass |
| sg13g2_inv_1 A->Y fall | A rise | 4 | -0.05% | +0.12% | pass |
| sg13g2_buf_1 A->X rise | A rise | 4 | +0.10% | +0.08% | pass |
| sg13g2_buf_1 A->X fall | A fall | 4 | +0.03% | +0.06% | pass |
| sg13g2_nand2_1 A->Y rise | A fall | 4 | -0.06% | +0.10% | pass |
| sg13g2_nand2_1 A->Y fall | A rise | 4 | -0.17% | -0.17% | pass |
| sg13g2_nand2_1 B->Y rise | B fall | 4 | +0.16% | -0.39% | pass |
| sg13g2_nand2_1 B->Y fall | B rise | 4 | +0.14% | +0.19% | pass |

Left out of the file (UNMET.md, 'Left out of the written libraries'); their tables, as `emit` would write them, measured the same way:

- sg13g2_sdfbbp_1 SET_B:Q_N:fall: the written Liberty against direct ngspice at the template's index points 7.59% (bar 5%; UNMET.md line 43: ifstac emit --lib --compare --grid small --checks spice --report reports/emit_typ.md)
- sg13g2_mux2_1 S:X:fall: CSM against direct ngspice on unseen waveforms 5.94% (bar 5%; UNMET.md line 44: ifstac validate --corner typ --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --report reports/validation_comb_typ.md)
- sg13g2_mux2_1 S:X:rise: CSM against direct ngspice on unseen waveforms 5.19% (bar 5%; UNMET.md line 45: ifstac validate --corner typ --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --report reports/validation_comb_typ.md)

| arc | input edge | points | delay worst | slew worst | result |
|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 CLK->Q rise | CLK rise | 4 | -1.15% | +0.19% | pass |
| sg13g2_sdfbbp_1 CLK->Q fall | CLK rise | 4 | -0.24% | +0.06% | pass |
| sg13g2_sdfbbp_1 CLK->Q_N rise | CLK rise | 4 | -0.28% | +0.21% | pass |
| sg13g2_sdfbbp_1 CLK->Q_N fall | CLK rise | 4 | -0.32% | +0.31% | pass |
| sg13g2_sdfbbp_1 RESET_B->Q fall | RESET_B fall | 4 | -0.21% | +0.05% | pass |
| sg13g2_sdfbbp_1 RESET_B->Q fall when (!CLK&!D&!SCD&SET_B) | (!CLK&!D&!SCE&SET_B) | (!CLK&!SCD&SCE&SET_B) | RESET_B fall | 4 | -0.07% | +0.06% | pass |
| sg13g2_sdfbbp_1 RESET_B->Q fall when (CLK&SET_B) | (D&SCD&SET_B) | (D&!SCE&SET_B) | (SCD&SCE&SET_B) | RESET_B fall | 4 | -0.21% | +0.05% | pass |
| sg13g2_sdfbbp_1 RESET_B->Q_N rise | RESET_B fall | 4 | -0.16% | -0.21% | pass |
| sg13g2_sdfbbp_1 RESET_B->Q_N rise when (!CLK&!D&!SCD&SET_B) | (!CLK&!D&!SCE&SET_B) | (!CLK&!SCD&SCE&SET_B) | RESET_B fall | 4 | -0.17% | -0.07% | pass |
| sg13g2_sdfbbp_1 RESET_B->Q_N rise when (CLK&SET_B) | (D&SCD&SET_B) | (D&!SCE&SET_B) | (SCD&SCE&SET_B) | RESET_B fall | 4 | -0.16% | -0.21% | pass |
| sg13g2_sdfbbp_1 SET_B->Q rise | SET_B fall | 4 | -0.17% | +0.10% | pass |
| sg13g2_sdfbbp_1 SET_B->Q rise when !CLK&RESET_B | SET_B fall | 4 | -0.82% | +0.10% | pass |
| sg13g2_sdfbbp_1 SET_B->Q rise when !CLK&!RESET_B | SET_B fall | 4 | -0.57% | +0.14% | pass |
| sg13g2_sdfbbp_1 SET_B->Q rise when CLK&!RESET_B | SET_B fall | 4 | -0.17% | +0.10% | pass |
| sg13g2_sdfbbp_1 SET_B->Q rise when CLK&RESET_B | SET_B fall | 4 | -1.85% | +0.13% | pass |
| sg13g2_sdfbbp_1 SET_B->Q_N fall | SET_B fall | 4 | -1.32% | -6.32% | fail |
| sg13g2_sdfbbp_1 SET_B->Q_N fall when !CLK&RESET_B | SET_B fall | 4 | -0.54% | -1.45% | pass |
| sg13g2_sdfbbp_1 SET_B->Q_N fall when !CLK&!RESET_B | SET_B fall | 4 | +1.99% | -5.73% | fail |
| sg13g2_sdfbbp_1 SET_B->Q_N fall when CLK&!RESET_B | SET_B fall | 4 | -1.25% | -7.59% | fail |
| sg13g2_sdfbbp_1 SET_B->Q_N fall when CLK&RESET_B | SET_B fall | 4 | -0.53% | -0.83% | pass |
| sg13g2_mux2_1 A0->X rise | A0 rise | 4 | -0.36% | -0.28% | pass |
| sg13g2_mux2_1 A0->X rise when !A1&!S | A0 rise | 4 | -0.36% | -0.19% | pass |
| sg13g2_mux2_1 A0->X rise when A1&!S | A0 rise | 4 | -0.19% | -0.28% | pass |
| sg13g2_mux2_1 A0->X fall | A0 fall | 4 | -0.55% | -0.69% | pass |
| sg13g2_mux2_1 A0->X fall when !A1&!S | A0 fall | 4 | -0.55% | -0.69% | pass |
| sg13g2_mux2_1 A0->X fall when A1&!S | A0 fall | 4 | -0.67% | -0.77% | pass |
| sg13g2_mux2_1 A1->X rise | A1 rise | 4 | -0.25% | -0.28% | pass |
| sg13g2_mux2_1 A1->X rise when !A0&S | A1 rise | 4 | -0.25% | -0.17% | pass |
| sg13g2_mux2_1 A1->X rise when A0&S | A1 rise | 4 | -0.17% | -0.28% | pass |
| sg13g2_mux2_1 A1->X fall | A1 fall | 4 | -0.57% | -0.69% | pass |
| sg13g2_mux2_1 A1->X fall when !A0&S | A1 fall | 4 | -0.57% | -0.69% | pass |
| sg13g2_mux2_1 A1->X fall when A0&S | A1 fall | 4 | -0.74% | -0.78% | pass |
| sg13g2_mux2_1 S->X rise | S rise/fall | 8 | -1.35% | +0.73% | pass |
| sg13g2_mux2_1 S->X rise when !A0&A1 | S rise | 4 | -1.47% | +0.73% | pass |
| sg13g2_mux2_1 S->X rise when A0&!A1 | S fall | 4 | -1.35% | -0.15% | pass |
| sg13g2_mux2_1 S->X fall | S rise/fall | 8 | -2.50% | +1.68% | pass |
| sg13g2_mux2_1 S->X fall when !A0&A1 | S fall | 4 | -1.71% | +1.68% | pass |
| sg13g2_mux2_1 S->X fall when A0&!A1 | S rise | 4 | -2.50% | -0.10% | pass |

Against the shipped file:

| arc | n | delay median | delay worst | slew median |
|---|---|---|---|---|
| sg13g2_buf_1 A fall->X fall | 9 | -1.7% | -5.9% | -2.3% |
| sg13g2_buf_1 A rise->X rise | 9 | -1.6% | -7.6% | -1.7% |
| sg13g2_dfrbp_1 CLK rise->Q fall | 9 | -3.5% | -7.8% | -1.3% |
| sg13g2_dfrbp_1 CLK rise->Q rise | 9 | -2.5% | -6.4% | -0.9% |
| sg13g2_dfrbp_1 CLK rise->Q_N fall | 9 | -4.3% | -6.7% | -3.3% |
| sg13g2_dfrbp_1 CLK rise->Q_N rise | 9 | -3.9% | -9.2% | -1.9% |
| sg13g2_dfrbp_1 RESET_B fall->Q fall | 9 | -3.3% | -5.9% | +0.6% |
| sg13g2_dfrbp_1 RESET_B fall->Q_N rise | 9 | -4.0% | -6.8% | +9.2% |
| sg13g2_dfrbpq_2 CLK rise->Q fall | 9 | -5.8% | -10.5% | -5.5% |
| sg13g2_dfrbpq_2 CLK rise->Q rise | 9 | -4.6% | -7.6% | -6.6% |
| sg13g2_dfrbpq_2 RESET_B fall->Q fall | 9 | -6.1% | -8.1% | -2.0% |
| sg13g2_dllrq_1 D fall->Q fall | 9 | -4.3% | -5.4% | -2.0% |
| sg13g2_dllrq_1 D rise->Q rise | 9 | -4.1% | -5.0% | -1.9% |
| sg13g2_dllrq_1 GATE_N fall->Q fall | 9 | -2.3% | -4.4% | -2.0% |
| sg13g2_dllrq_1 GATE_N fall->Q rise | 9 | -4.3% | -6.7% | -1.6% |
| sg13g2_dllrq_1 RESET_B fall->Q fall | 9 | -0.3% | -4.9% | -1.0% |
| sg13g2_inv_1 A fall->Y rise | 9 | -3.2% | -7.9% | -4.1% |
| sg13g2_inv_1 A rise->Y fall | 9 | -4.3% | -11.2% | -7.2% |
| sg13g2_nand2_1 A fall->Y rise | 9 | -2.1% | -7.7% | -2.6% |
| sg13g2_nand2_1 A rise->Y fall | 9 | -1.7% | +8.8% | -1.4% |
| sg13g2_nand2_1 B fall->Y rise | 9 | -1.8% | +7.9% | -3.2% |
| sg13g2_nand2_1 B rise->Y fall | 9 | -1.0% | +7.6% | -1.9% |
| sg13g2_sdfrbp_2 CLK rise->Q fall | 9 | -5.7% | -11.5% | -6.7% |
| sg13g2_sdfrbp_2 CLK rise->Q rise | 9 | -6.3% | -12.4% | -8.2% |
| sg13g2_sdfrbp_2 CLK rise->Q_N fall | 9 | -4.4% | -9.1% | -4.0% |
| sg13g2_sdfrbp_2 CLK rise->Q_N rise | 9 | -5.3% | -10.8% | -3.0% |
| sg13g2_sdfrbp_2 RESET_B fall->Q fall | 9 | -4.2% | -7.7% | -1.3% |
| sg13g2_sdfrbp_2 RESET_B fall->Q_N rise | 9 | -4.6% | -7.5% | +21.5% |
| sg13g2_slgcp_1 CLK fall->GCLK fall | 9 | +0.4% | -3.5% | -1.0% |
| sg13g2_slgcp_1 CLK rise->GCLK rise | 9 | -0.8% | -5.2% | -1.0% |

Yosys (`dfflibmap -liberty`, `abc -liberty`) with the emitted file, then Icarus Verilog of RTL and mapped netlist side by side (the kit's cell models), random enable, a reset in the middle:

- `counter_rst` (tests/cases/counters.v): sg13g2_dfrbpq_2 x4, sg13g2_inv_1 x8, sg13g2_nand2_1 x9; 200 cycles, 0 mismatches (197 output changes).
- `counter_en` (tests/cases/counters.v): sg13g2_dfrbpq_2 x4, sg13g2_inv_1 x11, sg13g2_nand2_1 x12; 200 cycles, 0 mismatches (100 output changes).

Yosys `clockgate -liberty` on a register with an enable selects `sg13g2_slgcp_1` from the emitted file and inserts it (sg13g2_slgcp_1 x1).

![histogram](figures/emit_typ.png)

Timing checks (ns) at 0.516 ns constrained and related transitions (pulse widths at 0.516 ns), emitted (bisection on ngspice, 10% pushout) beside the shipped file's:

| cell | pin | related | timing_type | edge | emitted | shipped |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | CLK | min_pulse_width | rise | 0.108 | 0.852 |
| sg13g2_dfrbp_1 | CLK | CLK | min_pulse_width | fall | 0.148 | 0.852 |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | rise | -0.044 | -0.138 |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | fall | -0.021 | -0.094 |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | rise | 0.119 | 0.186 |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | fall | 0.119 | 0.171 |
| sg13g2_dfrbp_1 | RESET_B | CLK | recovery_rising | rise | 0.128 | 0.191 |
| sg13g2_dfrbp_1 | RESET_B | CLK | removal_rising | rise | -0.101 | -0.178 |
| sg13g2_dfrbp_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.113 | 0.852 |
| sg13g2_dfrbpq_2 | CLK | CLK | min_pulse_width | rise | 0.085 | 0.852 |
| sg13g2_dfrbpq_2 | CLK | CLK | min_pulse_width | fall | 0.147 | 0.852 |
| sg13g2_dfrbpq_2 | D | CLK | hold_rising | rise | -0.048 | -0.143 |
| sg13g2_dfrbpq_2 | D | CLK | hold_rising | fall | -0.021 | -0.094 |
| sg13g2_dfrbpq_2 | D | CLK | setup_rising | rise | 0.121 | 0.186 |
| sg13g2_dfrbpq_2 | D | CLK | setup_rising | fall | 0.117 | 0.168 |
| sg13g2_dfrbpq_2 | RESET_B | CLK | recovery_rising | rise | 0.131 | 0.191 |
| sg13g2_dfrbpq_2 | RESET_B | CLK | removal_rising | rise | -0.099 | -0.178 |
| sg13g2_dfrbpq_2 | RESET_B | RESET_B | min_pulse_width | fall | 0.110 | 0.852 |
| sg13g2_sdfrbp_2 | CLK | CLK | min_pulse_width | rise | 0.143 | 0.852 |
| sg13g2_sdfrbp_2 | CLK | CLK | min_pulse_width | fall | 0.149 | - |
| sg13g2_sdfrbp_2 | D | CLK | hold_rising | rise | -0.117 | -0.214 |
| sg13g2_sdfrbp_2 | D | CLK | hold_rising | fall | -0.126 | -0.171 |
| sg13g2_sdfrbp_2 | D | CLK | setup_rising | rise | 0.195 | 0.252 |
| sg13g2_sdfrbp_2 | D | CLK | setup_rising | fall | 0.226 | 0.224 |
| sg13g2_sdfrbp_2 | RESET_B | CLK | recovery_rising | rise | 0.128 | 0.191 |
| sg13g2_sdfrbp_2 | RESET_B | CLK | removal_rising | rise | -0.104 | -0.181 |
| sg13g2_sdfrbp_2 | RESET_B | RESET_B | min_pulse_width | fall | 0.114 | 0.852 |
| sg13g2_sdfrbp_2 | SCD | CLK | hold_rising | rise | -0.117 | -0.214 |
| sg13g2_sdfrbp_2 | SCD | CLK | hold_rising | fall | -0.126 | -0.166 |
| sg13g2_sdfrbp_2 | SCD | CLK | setup_rising | rise | 0.195 | 0.252 |
| sg13g2_sdfrbp_2 | SCD | CLK | setup_rising | fall | 0.226 | 0.227 |
| sg13g2_sdfrbp_2 | SCE | CLK | hold_rising | rise | -0.125 | -0.214 |
| sg13g2_sdfrbp_2 | SCE | CLK | hold_rising | fall | -0.136 | -0.163 |
| sg13g2_sdfrbp_2 | SCE | CLK | setup_rising | rise | 0.258 | 0.252 |
| sg13g2_sdfrbp_2 | SCE | CLK | setup_rising | fall | 0.232 | 0.222 |
| sg13g2_dllrq_1 | D | GATE_N | hold_rising | rise | -0.072 | -0.071 |
| sg13g2_dllrq_1 | D | GATE_N | hold_rising | fall | -0.085 | -0.166 |
| sg13g2_dllrq_1 | D | GATE_N | setup_rising | rise | 0.085 | 0.081 |
| sg13g2_dllrq_1 | D | GATE_N | setup_rising | fall | 0.093 | 0.183 |
| sg13g2_dllrq_1 | GATE_N | GATE_N | min_pulse_width | fall | 0.107 | 0.852 |
| sg13g2_dllrq_1 | RESET_B | GATE_N | recovery_rising | rise | -0.019 | -0.079 |
| sg13g2_dllrq_1 | RESET_B | GATE_N | removal_rising | rise | 0.039 | 0.092 |
| sg13g2_dllrq_1 | RESET_B | RESET_B | min_pulse_width | fall | 0.076 | 0.852 |
| sg13g2_slgcp_1 | GATE | CLK | hold_rising | rise | -0.050 | -0.125 |
| sg13g2_slgcp_1 | GATE | CLK | hold_rising | fall | -0.073 | -0.118 |
| sg13g2_slgcp_1 | GATE | CLK | setup_rising | rise | 0.090 | 0.176 |
| sg13g2_slgcp_1 | GATE | CLK | setup_rising | fall | 0.092 | 0.160 |
| sg13g2_slgcp_1 | CLK | CLK | min_pulse_width | fall | 0.111 | 0.852 |
| sg13g2_slgcp_1 | SCE | CLK | hold_rising | rise | -0.055 | -0.141 |
| sg13g2_slgcp_1 | SCE | CLK | hold_rising | fall | -0.081 | -0.106 |
| sg13g2_slgcp_1 | SCE | CLK | setup_rising | rise | 0.096 | 0.193 |
| sg13g2_slgcp_1 | SCE | CLK | setup_rising | fall | 0.099 | 0.148 |

Generated by `ifstac emit --lib --compare --corner typ --grid small --checks spice --report reports/emit_typ.md`.
