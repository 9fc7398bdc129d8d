# Figures not yet met

Every figure an open issue asks for that the project has not yet shown. CI prints
this file at the end of every run; `scripts/release` refuses to tag while it
holds a row. A row leaves only when the command beside it shows the bar met.

| issue | figure | bar | measured now | command |
|---|---|---|---|---|
| 19 | timing checks written per state: a `when` group per group of the check's states where they differ by more than 2% | `when` groups where states differ, beside the default | every check table's entry is the largest over the check's states at that index point (the worst-state search at every point; a test holds RESET_B's low min_pulse_width within max(5%, 2 ps) of its worst state's transistor bisection); the per-state groups are not built (they need a bisection per state and point) | `ifstac emit --lib --checks spice` |
| 19 | reports written before every-state tables: emit and check reports at slow, fast, typ_1p50V, slow_1p35V, fast_1p65V, the extracted view, the corner pages | re-emitted with the command that wrote each | `reports/emit_typ.md` and the samples re-emitted (README); the others still show single-state reset arcs and the fixed 2.5 ns power window | `ifstac emit --lib --compare --corner C --grid small --checks spice --report reports/emit_C.md` |
| 20 | SDF IOPATH values, plain and conditional (`COND`), against direct ngspice at each instance's load and input slew | within 5%, as the CSM | not compared: a test checks that each plain IOPATH is the greatest of its COND ones (pipe4.v's mux2 S->X) and that OpenSTA annotates every cell arc from them; the values are `calc` runs of the CSMs, whose error `validate` measures | `ifstac emit --sdf --netlist tests/cases/pipe4.v` |
| 21 | the CSMs of an arc's other state groups (`state_arcs`, among them a non-unate arc's other input edge: mux2 S->X from S falling) through `validate` (1,920-case waveform families) and as playback subcircuits | at most 5% worst, as the arcs' own | checked only by `emit --compare`: each conditional group against direct ngspice in its own state at the template's 4 index points (dfrbp_1: within 1.2%; mux2_1 S->X: within 2.50%), the default group against the slowest state; `validate` runs each arc in its own state alone, and `emit --spice` writes a subcircuit for that state only | `ifstac validate --cells ...`, `ifstac emit --spice` |
| 21 | sg13g2_sdfbbp_1 SET_B->Q_N fall in the states with RESET_B low too (set and reset both asserted): the CSMs of those groups | at most 5% worst, or left out of the library | written, and failing: slew -5.73% (`!CLK&!RESET_B`) and -7.59% (`CLK&!RESET_B`) at the template's index points, so the default group -6.32% (optimistic); every other group of the ten cells within 2.76% delay and 1.49% slew (`reports/emit_typ.md`) | `ifstac emit --lib --compare --grid small --checks spice` |
| 14 | emitted Liberty from extracted netlists vs shipped typ, report_dcalc median (aim) | aim 5% (bar 10%: met, 8.0%) | median absolute error 8.0% (signed +7.9%, extracted now slower than shipped), 396 delays over 44 arc edges; OpenSTA 0 warnings (`reports/emit_extracted_typ.md`, --grid small) | `ifstac emit --lib --view extracted --compare --grid small` |
| 14 | CSM of extracted netlists vs direct ngspice of them | at most 5% worst | delay: every case within 3.74%; slew: 7 Q_N arcs of sg13g2_dfrbp_1 and sg13g2_sdfbbp_1 at 6.4-9.2% on 1 fF loads (any input waveform; schematic models 1-2% on the same cases); 704 cases, --per-family 2 (`reports/validation_extracted_typ.md`). Cause, in part: Q_N couples (0.31 fF in dfrbp_1) to net1 and net2, which switch with it but are not in Q_N's CSM; moved to VSS in SPICE they slow Q_N's slew by 0.9 of the 3 ps; output fit residual 12% (schematic 2.3%) | `ifstac validate --view extracted --cells ... --per-family 2` |
| 13 | CSM vs direct ngspice at slow, fast, typ_1p50V, slow_1p35V, fast_1p65V | at most 5% worst | 1,920 cases per corner (30 arcs of the six cells): slow PASS (3.15% delay / 4.66% slew), slow_1p35V PASS (3.56 / 4.07%); fast FAIL, 5.02% on one arc (sg13g2_dllrq_1 RESET_B:Q:fall slew, 1 fF), typ_1p50V FAIL, 5.24% on the same arc, fast_1p65V FAIL, 7.00% on five arcs (slews at 1 fF or pi 4f-300-12f: sdfbbp_1 SET_B:Q_N:fall 7.00%, slgcp_1 CLK:GCLK:fall 6.48%, dllrq_1 5.72%, sdfrbp_2 CLK:Q_N:fall 5.42%, dfrbp_1 CLK:Q:rise 5.00%). Located (each report's 'Where the error arises'): the chain's input node matches SPICE and the output stage departs; its fitted C(V) sits at 0 on some knots while the Miller capacitance takes the charge (NNLS on training runs cannot tell them apart); for dllrq_1, the stage of qint_b, whose stack node net116 is not integrated. Next: measure the output's C(V) and Miller apart (output held, then input held) instead of fitting both | `ifstac validate --corner C --report reports/validation_C.md` |
| 13 | timing checks through the CSM against the transistor bisection at every corner, every cell | within max(5%, 2 ps) at every point | typ: six cells, 330/330 (`reports/checks_typ.md`); slow and fast: sg13g2_dfrbp_1 and sg13g2_dllrq_1 (setup, hold, recovery, removal at four index points), 48/48 each, worst 6.9 ps (`reports/checks_slow.md`, `reports/checks_fast.md`); the other four cells there and typ_1p50V, slow_1p35V, fast_1p65V not run | `python3 bench/report_checks.py --corner C` |
| 13 | custom corners: CSM vs direct ngspice below 1.00 V (sg13g2_dfrbp_1, mos_tt 25 C) | at most 5% worst | passes at 1.00 and 1.10 V; fails at 0.90 V (5.74%), 0.80 V (7.07%), 0.70 V (6.62%), all on Q_N slews at 5 fF, located in Q_N's output-stage capacitance fit (`reports/validation_tt_0p*V_25C.md`); the lowest passing VDD is stated (1.00 V), the fit that would carry it lower is the row above | `ifstac validate --corner tt:0.80V:25C --cells sg13g2_dfrbp_1` |
| 11 | full `emit --lib` of the ten default cells, empty cache, 8 cores | at most 10 min | about 85 min with transistor checks; the check models cut a 16-point check table to about a third of its bisection cost (estimate from `reports/checks_typ.md`: 3,606 runs to build the six cells' models), not measured whole; since then the stage tables take 2.45x less ngspice time and emit's transistor checks (min_pulse_width) about a third less (README), still not measured whole | `python3 bench/bench_emit.py` |
| 12 | cells in `emit --lib --cells all` | all 84 of the shipped file | 10 | `ifstac emit --lib --cells all` |
| 12 | every arc kind vs direct ngspice (tri-states, wide gates, ...) | at most 5% worst | 10 cells' arcs only | `ifstac validate --cells all` |
| 12 | real design: per-endpoint STA arrivals, emitted vs shipped Liberty | median at most 10% | not built | `reports/design_typ.md` |
| 10 | planted CSM fault `wrong-q-state` (output-stage table only, as worded) caught by a finite error | above 5% on its arcs | not observable: twin output tables differ by at most 0.055%; the planted model validates within 2.4% (the state lives in the latch stage, whose wrong-state table gives no edge) | `ifstac validate --fault wrong-q-state` |
| 10 | CI from a clean clone on 2 cores (aim) | aim 30 min (bar 60 min: met) | 39 min 38 s and 42 min 6 s on two runs, 326 passed (`taskset -c 0,1`, empty `HOME`, other cores idle); the `emitted` fixture is 18.6-19.0 min of it (README, Benchmarks) | `taskset -c 0,1 bash .ci/run` |
