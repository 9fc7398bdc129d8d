# What the written libraries hold, corner by cell

Each entry: **left out** (a row of `UNMET.md`'s table *Left out of the written libraries* at that corner and view: the arc, the figure that missed and its error; `ifstac emit` does not write the cell there), or written, with the committed reports that measured it there: V, the CSM against direct ngspice on unseen waveforms (`reports/validation_C.md`, the six sequential cells, and `reports/validation_comb_C.md`, the four combinational ones, by `ifstac validate`, each report naming its command); L, the written Liberty against direct ngspice at the template's index points (`reports/emit_C.md`, by `ifstac emit --lib --compare`). "not measured here": neither report covers the cell at that corner; it is written on the strength of the same model code elsewhere. Custom corners: `ifstac validate --corner tt:V:25C --cells sg13g2_dfrbp_1` only; the row `tt:<1.00V:25C` leaves sg13g2_dfrbp_1 out at every custom VDD below 1.00 V at mos_tt 25 C.

| corner | view | dfrbp_1 | dfrbpq_2 | sdfrbp_2 | sdfbbp_1 | dllrq_1 | slgcp_1 | inv_1 | buf_1 | nand2_1 | mux2_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | schematic | written (V, L) | written (V, L) | **left out**: CLK:Q_N:rise CSM vs direct ngspice 5.18%, CLK:Q:rise CSM vs direct ngspice 5.57% | **left out**: SET_B:Q_N:fall Liberty vs direct ngspice 7.59%, SET_B:Q_N:rise Liberty vs direct ngspice 19.16%, SET_B:Q_N:rise CSM vs direct ngspice 27.15%, SET_B:Q:fall CSM vs direct ngspice 5.54%, SET_B:Q_N:rise CSM vs direct ngspice 19.05% | **left out**: RESET_B:Q:rise CSM vs direct ngspice 18.23%, D:Q:rise CSM vs direct ngspice 5.30% | **left out**: CLK:GCLK:rise CSM vs direct ngspice 7.27%, CLK:GCLK:fall CSM vs direct ngspice 7.31% | written (V, L) | written (V, L) | written (V, L) | **left out**: S:X:fall CSM vs direct ngspice 5.99%, S:X:rise CSM vs direct ngspice 5.38%, A0:X:fall CSM vs direct ngspice 6.09%, A1:X:fall CSM vs direct ngspice 6.22% |
| slow | schematic | written (V, L) | written (V, L) | **left out**: CLK:Q:rise CSM vs direct ngspice 5.19% | **left out**: SET_B:Q_N:rise CSM vs direct ngspice 22.36% | written (V, L) | **left out**: CLK:GCLK:fall CSM vs direct ngspice 6.84% | written (V, L) | written (V, L) | written (V, L) | **left out**: S:X:fall CSM vs direct ngspice 6.31% |
| fast | schematic | written (V, L) | written (V, L) | written (V, L) | **left out**: SET_B:Q_N:rise CSM vs direct ngspice 16.97% | **left out**: RESET_B:Q:fall CSM vs direct ngspice 5.02% | **left out**: CLK:GCLK:fall CSM vs direct ngspice 6.34%, CLK:GCLK:fall CSM vs direct ngspice 6.16% | written (V, L) | written (V, L) | written (V, L) | written (V, L) |
| typ_1p50V | schematic | written (V, L) | written (V, L) | written (V, L) | **left out**: SET_B:Q_N:rise CSM vs direct ngspice 14.61% | **left out**: RESET_B:Q:fall CSM vs direct ngspice 5.24% | **left out**: CLK:GCLK:fall CSM vs direct ngspice 6.51% | written (V, L) | written (V, L) | **left out**: B:Y:rise CSM vs direct ngspice 5.46% | written (V, L) |
| slow_1p35V | schematic | written (V, L) | written (V, L) | written (V, L) | **left out**: SET_B:Q_N:rise CSM vs direct ngspice 22.58%, SET_B:Q_N:rise CSM vs direct ngspice 14.85% | **left out**: D:Q:rise CSM vs direct ngspice 5.01% | written (V, L) | written (V, L) | written (V, L) | written (V, L) | written (V, L) |
| fast_1p65V | schematic | written (V, L) | written (V, L) | **left out**: CLK:Q_N:fall CSM vs direct ngspice 5.37% | **left out**: SET_B:Q_N:fall CSM vs direct ngspice 6.98% | **left out**: RESET_B:Q:fall CSM vs direct ngspice 5.73% | **left out**: CLK:GCLK:fall CSM vs direct ngspice 9.17% | **left out**: A:Y:fall CSM vs direct ngspice 5.39% | written (V, L) | **left out**: B:Y:fall CSM vs direct ngspice 5.91%, B:Y:rise CSM vs direct ngspice 6.51% | written (V, L) |
| typ | extracted | **left out**: CLK:Q_N:rise CSM vs direct ngspice 7.36%, CLK:Q_N:fall CSM vs direct ngspice 8.39%, RESET_B:Q_N:rise CSM vs direct ngspice 6.50% | written (V, L) | written (V, L) | **left out**: CLK:Q_N:rise CSM vs direct ngspice 7.08%, CLK:Q_N:fall CSM vs direct ngspice 7.13%, RESET_B:Q_N:rise CSM vs direct ngspice 8.37%, SET_B:Q_N:fall CSM vs direct ngspice 9.23% | written (V, L) | written (V, L) | written (V, L) | written (V, L) | written (V, L) | written (V, L) |
| tt:0.70V:25C | schematic | **left out**: RESET_B:Q_N:rise CSM vs direct ngspice 5.16%, CLK:Q_N:fall CSM vs direct ngspice 6.62% | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here |
| tt:0.80V:25C | schematic | **left out**: CLK:Q_N:fall CSM vs direct ngspice 7.07% | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here |
| tt:0.90V:25C | schematic | **left out**: CLK:Q_N:fall CSM vs direct ngspice 5.74% | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here |
| tt:1.00V:25C | schematic | written (V) | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here |
| tt:1.10V:25C | schematic | written (V) | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here | written, not measured here |

Generated by `python3 bench/report_leftout.py` from `UNMET.md` and the committed reports.
