# Figures not yet met

Every figure an open issue asks for that the project has not yet shown. CI prints
this file at the end of every run; `scripts/release` refuses to tag while it
holds a row. A row leaves only when the command beside it shows the bar met.

| issue | figure | bar | measured now | command |
|---|---|---|---|---|
| 14 | emitted Liberty from extracted netlists vs shipped typ, report_dcalc median (aim) | aim 5% (bar 10%: met, 8.0%) | median absolute error 8.0% (signed +7.9%, extracted now slower than shipped), 396 delays over 44 arc edges; OpenSTA 0 warnings (`reports/emit_extracted_typ.md`, --grid small) | `ifstac emit --lib --view extracted --compare --grid small` |
| 14 | CSM of extracted netlists vs direct ngspice of them | at most 5% worst | delay: every case within 3.74%; slew: 7 Q_N arcs of sg13g2_dfrbp_1 and sg13g2_sdfbbp_1 at 6.4-9.2% on 1 fF loads (any input waveform; schematic models 1-2% on the same cases); 704 cases, --per-family 2 (`reports/validation_extracted_typ.md`). Cause, in part: Q_N couples (0.31 fF in dfrbp_1) to net1 and net2, which switch with it but are not in Q_N's CSM; moved to VSS in SPICE they slow Q_N's slew by 0.9 of the 3 ps; output fit residual 12% (schematic 2.3%) | `ifstac validate --view extracted --cells ... --per-family 2` |
| 13 | CSM vs direct ngspice at slow, fast, typ_1p50V, slow_1p35V, fast_1p65V | at most 5% worst | slow: 48 cases of one cell within 2.3%; others not run | `ifstac validate --corner C` |
| 13 | emitted vs shipped report_dcalc at each shipped corner other than typ | median at most 25% | not run | `ifstac emit --lib --compare --corner C` |
| 13 | custom corner `tt:0.70V:25C` validated | runs, result reported | corners parse and emit (tt:0.90V:25C read by OpenSTA); not yet validated | `ifstac validate --corner tt:0.70V:25C` |
| 11 | full `emit --lib` of the ten default cells, empty cache, 8 cores | at most 10 min | about 85 min with transistor checks; the check models cut a 16-point check table to about a third of its bisection cost (estimate from `reports/checks_typ.md`: 3,606 runs to build the six cells' models), not measured whole | `python3 bench/bench_emit.py` |
| 12 | cells in `emit --lib --cells all` | all 84 of the shipped file | 10 | `ifstac emit --lib --cells all` |
| 12 | every arc kind vs direct ngspice (tri-states, wide gates, ...) | at most 5% worst | 10 cells' arcs only | `ifstac validate --cells all` |
| 12 | non-unate arcs (mux2 S->X): all four edge pairs, each within 5% of ngspice | four pairs in report_dcalc, each pair within 5% | four pairs now (timing_sense from the function; test); but each output edge's table comes from one input edge's state, and the other input edge is slower in ngspice: X rise 98.5 ps from S rise, 125.0 ps from S fall (+27%); X fall 121.2 from S fall, 152.5 from S rise (+26%) (worst bench at typ). Needs both arcs built, the worst in the default group, `when` groups per state | `ifstac emit --lib --compare` |
| 12 | real design: per-endpoint STA arrivals, emitted vs shipped Liberty | median at most 10% | not built | `reports/design_typ.md` |
| 10 | planted CSM fault `wrong-q-state` (output-stage table only, as worded) caught by a finite error | above 5% on its arcs | not observable: twin output tables differ by at most 0.055%; the planted model validates within 2.4% (the state lives in the latch stage, whose wrong-state table gives no edge) | `ifstac validate --fault wrong-q-state` |
