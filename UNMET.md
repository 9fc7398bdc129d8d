# Figures not yet met

Every figure an open issue asks for that the project has not yet shown, and below,
under its own heading, every cell and arc that the written libraries leave out
because a measured figure missed its bar there. CI prints this file at the end of
every run; `scripts/release` refuses to tag while either table holds a row. A row
leaves only when the command beside it shows the bar met.

| issue | figure | bar | measured now | command |
|---|---|---|---|---|
| 59 | `ifstac calc --drive R` (the waveform behind a series resistor) against direct ngspice with the same resistor | 5% on delay and slew at every point, as `calc` | **not met**: sg13g2_dfrbp_1 CLK->Q at typ, two waveforms of each of `validate`'s four families, 500 ohm and 3 kohm, 1 fF and 45 fF, both edges (64 cases): worst delay -5.66% (a plateau at 0.70 VDD for 300 ps behind 3 kohm into 1 fF), -4.69% on the fall, worst slew +4.00%; the cause was not established (the pin is integrated through one receiver C(V) per edge); not mended, and no CI gate runs it beyond one case held to 5% | `python3 bench/drive_check.py --cell sg13g2_dfrbp_1 --arc CLK:Q --rs 500,3000 --loads 1f,45f --per-family 2` |
| 59 | README figures measured on an earlier version | each re-measured with today's code, or marked as earlier | re-measured: `calc --drive` (above); marked as earlier and not re-run: `reports/playback_typ.md` (README, `ifstac emit --spice`; the row of issue 46); the README's other figures were not audited one by one for this | the command beside each figure |
| 58 | `tests/fixtures/c-latch-map` as its README states it: latch4.v mapped by Yosys onto the typ library CI writes, four sg13g2_dllrq_1, Icarus MISMATCHES 0 | four latches mapped, 0 mismatches | **not met with the written typ library**: it has no latch (sg13g2_dllrq_1 is left out at typ, rows below), and Yosys stops ("D latches with async set or reset are not supported"). With the latch from the left-out cells' typ groups, written by the same code, and the gates from the typ library: four sg13g2_dllrq_1, MISMATCHES 0, 276 changes (`tests/sim/test_storage_functions.py`, in CI). Every function and storage group of the 10 sample cells agrees with the kit's Verilog in that test; the other 74 cells of the kit are not written (row of issue 12) | `python3 -m pytest tests/sim/test_storage_functions.py` |
| 57 | SDF IOPATH values, plain and conditional (`COND`), against the design at transistor level (`tests/cases/pipe4.v` simulated whole, each entry against the greatest delay the design makes for it) | 5% on every entry edge, as the CSM | **not met, and the SDF is still written**: the 40 flop entry edges within 1.61%, and 7 of the 16 gate entry edges; 9 miss, up to -15.97% (u6 sg13g2_nand2_1 A->Y rise; each listed under *SDF IOPATH entries that miss their transistor reference* below). Causes measured (`python3 bench/sdf_causes.py --build build --waveforms`), not mended: the gate's input is a ramp of the propagated 20-80% slew where the design's waveform has a slow last 20% (u2 A->Y fall: 31.24 ps from the CSM under the ramp, 34.62 under the design's waveform, 34.22 direct, 33.95 in the design), and the receivers are not the design's (sg13g2_nand2_1 A measured with B low, no Miller charge: u1's slew 16.9 ps against 20.6; sg13g2_inv_1 A's C(V) from a 100 ps ramp makes q0's rise 32.8 ps against 25.4); propagating the CSM's output waveforms instead was tried (`bench/sdf_waveforms.patch`, worst +15.78%) and not kept; a receiver per state, or one that depends on the input slew, is not built. Only pipe4.v at typ is simulated: other netlists and corners are not compared | `python3 -m pytest tests/sim/test_sdf_reference.py`, `python3 bench/sdf_causes.py --build build --waveforms` |
| 56 | every library CI writes away from typ compared with a reference that does not come from the project's bench | every value within 5% of decks that owe nothing to the bench | met for the arcs the test covers (`tests/sim/test_corner_reference.py`, its own deck text, section, VDD and temperature): sg13g2_buf_1 A->X at the six shipped corners within 0.3%, sg13g2_dfrbp_1 CLK->Q at fast_1p65V within 0.8%, `tests/fixtures/c-corner-models` within 0.3%; a bench loading mos_tt at every corner fails it by +13.5% to +22.3% (a planted patch). **Not covered**: the other cells and arcs of the fast_1p65V library (its reset arcs, the conditional groups), its timing checks (the check models' and bisections' own decks), leakage and power away from typ: compared with the bench's own decks only | `python3 -m pytest tests/sim/test_corner_reference.py` |
| 55 | the CSMs of sg13g2_slgcp_1 CLK->GCLK fall and sg13g2_sdfrbp_2 CLK->Q rise under `tests/fixtures/c-typ-unseen`'s clocks and loads (a copy of the case, every row run in CI) | 5% on delay and slew at every point | not met: at typ slgcp_1's fall slew +5.27% to +7.31% into pi:6f,800,15f (the delays within 0.7%), sdfrbp_2's rise slew +5.57% (1 fF, the slow-tail clock); both cells are left out of the typ library (rows below). At slow the same clocks scaled to 1.08 V give slgcp_1's fall slew +6.84%, +5.28%, +5.29%, +4.70%: left out at slow (row below). The cause is the state group, not the history: the fall arc's one CSM is built in GATE = 0 (state 010_1) and stands for four states the build's screen put within 2%; against its own state it holds (+1.71% at slow on the slow-tail clock), but with GATE = 1 (state 110_1, the clock gate enabled) the direct slew is 4.8% lower into this load (166.71 against 175.12 ps at slow). Splitting the group by a screen with a resistive load is not done | `python3 -m pytest tests/sim/test_calc_cases.py`, `python3 bench/clock_history.py --cell sg13g2_slgcp_1 --arc CLK:GCLK:fall --corner C --state 110_1 --wave tests/fixtures/c-typ-unseen/F --wave-vdd 1.2 --load pi:6f,800,15f` |
| 54 | the CSMs of sg13g2_dllrq_1 and sg13g2_slgcp_1 under a related-pin edge that stops near the switching threshold, for every history of that pin (held from the operating point, or toggled at any earlier time) | 5% on delay and slew at every point | one model answer per waveform, the cell several (`tests/fixtures/c-pin-history`, typ, 1 fF, an edge stopping at 0.56 VDD for 250 ps): dllrq_1 RESET_B->Q rise slew +18.23% against the pin held, within 1% 0.5 ns after a toggle; D->Q rise delay -5.30% held, -3.7% after a toggle; slgcp_1 CLK->GCLK rise slew +7.27% held, -3.50% 0.3 ns after CLK fell (and +7.33% held, -5.38% at 0.3 ns under c-gclk-plateau's edge). No one slew is within 5% of both histories' (37.15 and 44.13 ps; 54.18 and 60.22 ps): a table of one value per point cannot meet it. Both cells are left out of the typ library (rows below). The same edge scaled to the corner's VDD (`bench/clock_history.py --corner C`): at slow all three arcs within 2.5% in both histories; at slow_1p35V dllrq_1 D->Q rise -5.01% held (left out there, row below), slgcp_1 within 1.8%; `validate` with the held pin not run at slow and slow_1p35V, where dllrq_1 at slow and slgcp_1 at slow_1p35V are still written (slgcp_1 is left out at slow since issue 55, for its fall arc); the other corners leave both out already | `python3 -m pytest tests/sim/test_calc_cases.py tests/sim/test_pin_history.py` |
| 54 | sg13g2_nand2_1 B->Y fall at typ from the state settled (B held low from the operating point on), and sg13g2_nand2_1 left out of the typ library while it misses | 5% on delay and slew at every point; a model that misses is not written | **not met, and the cell is still written**: `validate`'s settled run of the plateau at 0.53 VDD for 193 ps into 1 fF gives slew +14.50% (and a 373 ps tail -5.10% delay); from the model's own walk (B fell 3 ns before) 3.73% at worst: the stack node between the two NMOS holds a different charge after B has stood still. The left-out table does not list it because leaving sg13g2_nand2_1 out at typ takes the only 2-input gate out of every netlist CI times at typ (`tests/cases/pipe4.v`, `reconv.v`, ORFS's gcd mapped onto the library, the Yosys counters); moving those onto cells that pass is not done. Every figure of nand2_1 at typ holds for the model's own history only | `ifstac validate --corner typ --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --report reports/validation_comb_typ.md` |
| 54 | the supply search's floor and `reports/supply_typ.md`, `supply_floor_typ.md` with `validate`'s settled history | re-run with the command beside them | not re-run: measured from the model's own walk only; at 0.60 V sg13g2_a21oi_1's A1:Y:rise and A2:Y:rise miss from the state settled (5.28%, 5.68%; rows below), so the 0.55 V floor may not hold for a held gate input | `python3 bench/supply_floor.py`, `python3 bench/report_supply.py` |
| 46 | validation and playback reports, and the left-out rows they measured, with today's walk into the previous state (the related pin's own previous edge last), each arc's cases in every state of its group, and the release arcs of issue 48 | re-run with the command beside each | re-run: every shipped corner's `reports/validation_C.md` and `validation_comb_C.md` (the sequential ones at slow, fast, typ_1p50V and fast_1p65V before the release arcs were added, which were then run at those corners four cases an arc: `ifstac validate --corner C --cells sg13g2_sdfbbp_1,sg13g2_dllrq_1 --per-family 1 --loads 1`, rows below); not re-run: `reports/playback_typ.md`, the custom-VDD and extracted-view reports and their rows (earlier walk). With issue 54's second history (each case also from the state settled), re-run at typ only (`reports/validation_typ.md`, `reports/validation_comb_typ.md`); every other corner's reports, and the rows they measured, are from the model's own walk alone | `ifstac validate --corner C --report reports/validation_C.md` |
| 19 | timing checks written per state: a `when` group per group of the check's states where they differ by more than 2% | `when` groups where states differ, beside the default | every check table's entry is the largest over the check's states at that index point (the worst-state search at every point; a test holds RESET_B's low min_pulse_width within max(5%, 2 ps) of its worst state's transistor bisection); the per-state groups are not built (they need a bisection per state and point) | `ifstac emit --lib --checks spice` |
| 19 | reports written before every-state tables: emit and check reports at slow, fast, typ_1p50V, slow_1p35V, fast_1p65V, the extracted view, the corner pages | re-emitted with the command that wrote each | `reports/emit_typ.md` and the samples re-emitted (README); the others still show single-state reset arcs and the fixed 2.5 ns power window. Also stale since the left-out table (issue 21): `reports/path_typ.md`, `path_slow.md`, `path_fast.md`, `path_extracted_typ.md` time pipe4.v with its former mux stage (u3, now a nand) and reconv.v through sg13g2_mux2_1, which the typ and slow libraries now leave out, so `bench/report_path.py` cannot run OpenSTA on reconv.v there; `reports/emit_C.md` at the other corners still write cells the table now leaves out; not re-run | `ifstac emit --lib --compare --corner C --grid small --checks spice --report reports/emit_C.md` |
| 36 | `ifstac emit --lib --corner C` with its defaults from an empty folder at slow, slow_1p35V, fast and typ_1p50V, and at typ and fast_1p65V with today's code (pin capacitances over every state) | exit 0 writing the default cells less the left-out table's, wall time in the README | typ and fast_1p65V: exit 0 (119.1 and 140.4 min) before the pin capacitances; the other four were killed unfinished after 3 h 55 min (13,149 to 14,196 ngspice runs each, still in the transistor-bisection timing checks, power not begun) | `python3 bench/bench_emit_corners.py ROOT --corners C --jobs 2` |
| 37 | the committed one-cell samples (`samples/ifstac_typ_sg13g2_dfrbp_1.lib`, `samples/ifstac_typ_sg13g2_slgcp_1.lib`) written with today's code | re-emitted with the command beside them | not re-emitted (and sg13g2_slgcp_1 is left out of the typ library since issue 54: its sample is a sample of the format only): they predate the power window of issue 36 (sg13g2_dfrbp_1's power tables measured since within 0.23 fJ of the sample's) and the pin capacitances over every state (the samples hold the quietest state's, no `_range`) | `ifstac emit --lib --checks spice --cells C --out DIR` |
| 21 | the CSMs of an arc's other state groups (`state_arcs`, among them a non-unate arc's other input edge: mux2 S->X from S falling) through `validate` (1,920-case waveform families) and as playback subcircuits | at most 5% worst, as the arcs' own | checked only by `emit --compare`: each conditional group against direct ngspice in its own state at the template's 4 index points (dfrbp_1: within 1.2%; mux2_1 S->X: within 2.50%), the default group against the slowest state; `validate` runs each arc in its own state alone, and `emit --spice` writes a subcircuit for that state only | `ifstac validate --cells ...`, `ifstac emit --spice` |
| 21 | CI's CSM gate at a second shipped corner over the whole fixed sample of cell kinds | every sample cell written there, against direct ngspice on unseen waveforms, 5% | run at fast_1p65V over the cells written there, sg13g2_dfrbp_1, sg13g2_dfrbpq_2 and sg13g2_buf_1 (`tests/sim/test_leftout_gates.py`, 4 cases an arc); a corner writing nine (slow, fast) costs about 18 more min of 2-core CI to build, past the 60-minute bar with today's build cost (issue 11) | `taskset -c 0,1 bash .ci/run` |
| 14 | emitted Liberty from extracted netlists vs shipped typ, report_dcalc median (aim) | aim 5% (bar 10%: met, 8.0%) | median absolute error 8.0% (signed +7.9%, extracted now slower than shipped), 396 delays over 44 arc edges; OpenSTA 0 warnings (`reports/emit_extracted_typ.md`, --grid small) | `ifstac emit --lib --view extracted --compare --grid small` |
| 13 | timing checks through the CSM against the transistor bisection at every corner, every cell | within max(5%, 2 ps) at every point | typ: six cells, 330/330 (`reports/checks_typ.md`); slow and fast: sg13g2_dfrbp_1 and sg13g2_dllrq_1 (setup, hold, recovery, removal at four index points), 48/48 each, worst 6.9 ps (`reports/checks_slow.md`, `reports/checks_fast.md`); the other four cells there and typ_1p50V, slow_1p35V, fast_1p65V not run | `python3 bench/report_checks.py --corner C` |
| 11 | full `emit --lib` of the ten default cells, empty cache, 8 cores | at most 10 min | `ifstac emit --lib --jobs 6` at typ, default grid and checks (check models), from an empty folder: 119.1 min, 6,227 ngspice runs, with other runs sharing the machine (README, *The default command at every shipped corner*); earlier about 85 min on 8 cores with transistor checks | `python3 bench/bench_emit.py` |
| 12 | cells in `emit --lib --cells all` | all 84 of the shipped file | 10 | `ifstac emit --lib --cells all` |
| 12 | every arc kind vs direct ngspice (tri-states, wide gates, ...) | at most 5% worst | 10 cells' arcs only | `ifstac validate --cells all` |
| 12 | real design: per-endpoint STA arrivals, emitted vs shipped Liberty | median at most 10% | not computed over every endpoint; `reports/design_typ.md` times ORFS's gcd's 10 worst setup and 10 worst hold paths (40 path edges) against SPICE: OpenSTA with the written library within 7.5%, with the shipped file within 8.0% | `python3 bench/report_design.py --worst 10` |
| 10 | planted CSM fault `wrong-q-state` (output-stage table only, as worded) caught by a finite error | above 5% on its arcs | plants nothing: the output stage's DC sweep is one deck in both stored states, so the twin arcs' tables are the same bit for bit and the planted model is the built one (it validates); the state lives in the latch stage, whose wrong-state table gives no edge, not an error by value | `tests/sim/test_calc_validate.py` (`tests/faults/wrong-q-state.patch` on a copy) |
| 10 | CI from a clean clone on 2 cores | at most 60 min (the user's bar; aim 30) | **not met on 2 cores** (not run there since issue 54; before it, on the machine of that session, 1 h 53 min 4 s, 499 passed, `IFSTAC_CI_LIMIT=9000 taskset -c 4,5 bash .ci/run` with the other cores busy, and at the 60-minute guard the run stops, exit 124). On 8 cores of this session's machine: `IFSTAC_CI_LIMIT=7200 bash .ci/run`, clean clone, empty `HOME`, 571 passed in 49 min 34 s (with issues 57 and 58's tests) (68 min 0 s before the work was spread over the cores: README, Benchmarks). The aim of 30 min is not met on any machine measured. Nothing was moved out of CI to meet it: each gate is one an issue put there | `IFSTAC_CI_LIMIT=9000 taskset -c 0,1 bash .ci/run` |

## Left out of the written libraries

A model that misses its bar is not written. `ifstac emit` reads this table
(`ifstac/leftout.py`) and writes no cell that has a row at the corner and view being written
(a library with one arc missing would let STA time that path as free), names each left-out
cell, arc and error in the library's header `comment` and on stdout, and writes no library
where a row's cell is `*`; `emit --spice` and `emit --sdf` follow it.

- arc: `PIN:OUTPUT:edge`, or `*` for every arc.
- corner: a shipped corner, a custom one as `--corner` takes it, or `SECTION:<VOLTSV:TEMPC`
  for every custom VDD below that, measured at the VDD its command names; where a row names
  the corner itself, that row stands for the arc instead. sg13g2_dfrbp_1's CLK:Q_N:fall slew
  misses at 0.90, 0.80 and 0.70 V (5.74%, 7.07%, 6.62%) and passes at 1.00 V; between 0.90 and
  1.00 V it was not measured and is left out on the strength of those three.
- figure: `validate` (the CSM against direct ngspice on unseen waveforms) or `liberty` (the
  written Liberty against direct ngspice at the template's index points, `emit --compare`).
- measured: the worst |error| of the run the command names. The six sequential cells at fast,
  typ_1p50V and fast_1p65V and the four combinational cells at all six corners were run with
  today's models; at fast_1p65V sg13g2_dfrbp_1 CLK:Q:rise then measured 4.994% (5.00% before)
  and its row went. The extracted-view rows and the custom-VDD rows are from their reports, run
  before the every-state models and not run again.

CI fails when a measured item misses and has no row here, when a row's cell is in a library CI
writes, and, where CI measures a row's own cases, when its item passes ("passes now: remove its
row").

| cell | arc | corner | view | figure | bar | measured | command |
|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 | SET_B:Q_N:fall | typ | schematic | liberty | 5% | 7.59% | `ifstac emit --lib --compare --grid small --checks spice --report reports/emit_typ.md` |
| sg13g2_sdfbbp_1 | SET_B:Q_N:rise | typ | schematic | liberty | 5% | 19.16% | `ifstac emit --lib --compare --grid small --checks spice --report reports/emit_typ.md` |
| sg13g2_sdfbbp_1 | SET_B:Q_N:rise | typ | schematic | validate | 5% | 27.15% | `ifstac validate --corner typ --report reports/validation_typ.md` |
| sg13g2_sdfbbp_1 | SET_B:Q:fall | typ | schematic | validate | 5% | 5.54% | `ifstac validate --corner typ --report reports/validation_typ.md` |
| sg13g2_sdfrbp_2 | CLK:Q_N:rise | typ | schematic | validate | 5% | 5.18% | `ifstac validate --corner typ --report reports/validation_typ.md` |
| sg13g2_sdfbbp_1 | SET_B:Q_N:rise | typ | schematic | validate | 5% | 19.05% | `ifstac validate --corner typ --cells sg13g2_sdfbbp_1,sg13g2_dllrq_1 --per-family 1 --loads 1` |
| sg13g2_dllrq_1 | RESET_B:Q:rise | typ | schematic | validate | 5% | 18.23% | `ifstac calc --cell sg13g2_dllrq_1 --arc RESET_B:Q --edge rise --wave tests/fixtures/c-pin-history/plat_056_h250p_rise.csv --load c:1f --corner typ` |
| sg13g2_dllrq_1 | D:Q:rise | typ | schematic | validate | 5% | 5.30% | `ifstac calc --cell sg13g2_dllrq_1 --arc D:Q --edge rise --wave tests/fixtures/c-pin-history/plat_056_h250p_rise.csv --load c:1f --corner typ` |
| sg13g2_slgcp_1 | CLK:GCLK:rise | typ | schematic | validate | 5% | 7.27% | `ifstac calc --cell sg13g2_slgcp_1 --arc CLK:GCLK --edge rise --wave tests/fixtures/c-pin-history/plat_056_h250p_rise.csv --load c:1f --corner typ` |
| sg13g2_slgcp_1 | CLK:GCLK:fall | typ | schematic | validate | 5% | 7.31% | `ifstac calc --cell sg13g2_slgcp_1 --arc CLK:GCLK --edge fall --wave tests/fixtures/c-typ-unseen/plat_062_h350p_fall.csv --load pi:6f,800,15f --corner typ` |
| sg13g2_sdfrbp_2 | CLK:Q:rise | typ | schematic | validate | 5% | 5.57% | `ifstac calc --cell sg13g2_sdfrbp_2 --arc CLK:Q --edge rise --wave tests/fixtures/c-typ-unseen/tail_f45_tau2n_rise.csv --load c:1f --corner typ` |
| sg13g2_mux2_1 | S:X:fall | typ | schematic | validate | 5% | 5.99% | `ifstac validate --corner typ --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --report reports/validation_comb_typ.md` |
| sg13g2_mux2_1 | S:X:rise | typ | schematic | validate | 5% | 5.38% | `ifstac validate --corner typ --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --report reports/validation_comb_typ.md` |
| sg13g2_mux2_1 | A0:X:fall | typ | schematic | validate | 5% | 6.09% | `ifstac validate --corner typ --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --report reports/validation_comb_typ.md` |
| sg13g2_mux2_1 | A1:X:fall | typ | schematic | validate | 5% | 6.22% | `ifstac validate --corner typ --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --report reports/validation_comb_typ.md` |
| sg13g2_sdfbbp_1 | SET_B:Q_N:rise | slow | schematic | validate | 5% | 22.36% | `ifstac validate --corner slow --cells sg13g2_sdfbbp_1,sg13g2_dllrq_1 --per-family 1 --loads 1` |
| sg13g2_sdfbbp_1 | SET_B:Q_N:rise | fast | schematic | validate | 5% | 16.97% | `ifstac validate --corner fast --cells sg13g2_sdfbbp_1,sg13g2_dllrq_1 --per-family 1 --loads 1` |
| sg13g2_sdfbbp_1 | SET_B:Q_N:rise | typ_1p50V | schematic | validate | 5% | 14.61% | `ifstac validate --corner typ_1p50V --cells sg13g2_sdfbbp_1,sg13g2_dllrq_1 --per-family 1 --loads 1` |
| sg13g2_sdfbbp_1 | SET_B:Q_N:rise | slow_1p35V | schematic | validate | 5% | 22.58% | `ifstac validate --corner slow_1p35V --report reports/validation_slow_1p35V.md` |
| sg13g2_sdfbbp_1 | SET_B:Q_N:rise | slow_1p35V | schematic | validate | 5% | 14.85% | `ifstac validate --corner slow_1p35V --cells sg13g2_sdfbbp_1,sg13g2_dllrq_1 --per-family 1 --loads 1` |
| sg13g2_dllrq_1 | D:Q:rise | slow_1p35V | schematic | validate | 5% | 5.01% | `python3 bench/clock_history.py --cell sg13g2_dllrq_1 --arc D:Q:rise --corner slow_1p35V --wave tests/fixtures/c-pin-history/plat_056_h250p_rise.csv --wave-vdd 1.2 --leads 0.5` |
| sg13g2_mux2_1 | S:X:fall | slow | schematic | validate | 5% | 6.31% | `ifstac validate --corner slow --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --report reports/validation_comb_slow.md` |
| sg13g2_inv_1 | A:Y:fall | fast_1p65V | schematic | validate | 5% | 5.39% | `ifstac validate --corner fast_1p65V --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --report reports/validation_comb_fast_1p65V.md` |
| sg13g2_nand2_1 | B:Y:fall | fast_1p65V | schematic | validate | 5% | 5.91% | `ifstac validate --corner fast_1p65V --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --report reports/validation_comb_fast_1p65V.md` |
| sg13g2_nand2_1 | B:Y:rise | fast_1p65V | schematic | validate | 5% | 6.51% | `ifstac validate --corner fast_1p65V --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --report reports/validation_comb_fast_1p65V.md` |
| sg13g2_nand2_1 | B:Y:rise | typ_1p50V | schematic | validate | 5% | 5.46% | `ifstac validate --corner typ_1p50V --cells sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --report reports/validation_comb_typ_1p50V.md` |
| sg13g2_slgcp_1 | CLK:GCLK:fall | fast | schematic | validate | 5% | 6.34% | `ifstac validate --corner fast --report reports/validation_fast.md` |
| sg13g2_slgcp_1 | CLK:GCLK:fall | fast | schematic | validate | 5% | 6.16% | `ifstac calc --cell sg13g2_slgcp_1 --arc CLK:GCLK --edge fall --wave tests/fixtures/c-gclk-plateau/fast_fall_plateau_058_150p.csv --load pi:3f,500,8f --corner fast` |
| sg13g2_sdfrbp_2 | CLK:Q:rise | slow | schematic | validate | 5% | 5.19% | `ifstac calc --cell sg13g2_sdfrbp_2 --arc CLK:Q --edge rise --wave tests/fixtures/c-sdfrbp-slow/ramp_2p5n_slow.csv --load c:1f --corner slow` |
| sg13g2_slgcp_1 | CLK:GCLK:fall | slow | schematic | validate | 5% | 6.84% | `python3 bench/clock_history.py --cell sg13g2_slgcp_1 --arc CLK:GCLK:fall --corner slow --state 110_1 --leads 0.5,20 --wave tests/fixtures/c-typ-unseen/tail_f45_tau2n_fall.csv --wave-vdd 1.2 --load pi:6f,800,15f` |
| sg13g2_dllrq_1 | RESET_B:Q:fall | fast | schematic | validate | 5% | 5.02% | `ifstac validate --corner fast --report reports/validation_fast.md` |
| sg13g2_slgcp_1 | CLK:GCLK:fall | typ_1p50V | schematic | validate | 5% | 6.51% | `ifstac validate --corner typ_1p50V --report reports/validation_typ_1p50V.md` |
| sg13g2_dllrq_1 | RESET_B:Q:fall | typ_1p50V | schematic | validate | 5% | 5.24% | `ifstac validate --corner typ_1p50V --report reports/validation_typ_1p50V.md` |
| sg13g2_sdfbbp_1 | SET_B:Q_N:fall | fast_1p65V | schematic | validate | 5% | 6.98% | `ifstac validate --corner fast_1p65V --report reports/validation_fast_1p65V.md` |
| sg13g2_slgcp_1 | CLK:GCLK:fall | fast_1p65V | schematic | validate | 5% | 9.17% | `ifstac validate --corner fast_1p65V --report reports/validation_fast_1p65V.md` |
| sg13g2_dllrq_1 | RESET_B:Q:fall | fast_1p65V | schematic | validate | 5% | 5.73% | `ifstac validate --corner fast_1p65V --report reports/validation_fast_1p65V.md` |
| sg13g2_sdfrbp_2 | CLK:Q_N:fall | fast_1p65V | schematic | validate | 5% | 5.37% | `ifstac validate --corner fast_1p65V --report reports/validation_fast_1p65V.md` |
| sg13g2_dfrbp_1 | CLK:Q_N:rise | typ | extracted | validate | 5% | 7.36% | `ifstac validate --corner typ --view extracted --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1,sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 2 --loads 2` |
| sg13g2_dfrbp_1 | CLK:Q_N:fall | typ | extracted | validate | 5% | 8.39% | `ifstac validate --corner typ --view extracted --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1,sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 2 --loads 2` |
| sg13g2_dfrbp_1 | RESET_B:Q_N:rise | typ | extracted | validate | 5% | 6.50% | `ifstac validate --corner typ --view extracted --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1,sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 2 --loads 2` |
| sg13g2_sdfbbp_1 | CLK:Q_N:rise | typ | extracted | validate | 5% | 7.08% | `ifstac validate --corner typ --view extracted --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1,sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 2 --loads 2` |
| sg13g2_sdfbbp_1 | CLK:Q_N:fall | typ | extracted | validate | 5% | 7.13% | `ifstac validate --corner typ --view extracted --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1,sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 2 --loads 2` |
| sg13g2_sdfbbp_1 | RESET_B:Q_N:rise | typ | extracted | validate | 5% | 8.37% | `ifstac validate --corner typ --view extracted --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1,sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 2 --loads 2` |
| sg13g2_sdfbbp_1 | SET_B:Q_N:fall | typ | extracted | validate | 5% | 9.23% | `ifstac validate --corner typ --view extracted --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1,sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --per-family 2 --loads 2` |
| sg13g2_dfrbp_1 | RESET_B:Q_N:rise | tt:0.70V:25C | schematic | validate | 5% | 5.16% | `ifstac validate --corner tt:0.70V:25C --cells sg13g2_dfrbp_1 --per-family 8 --loads 2` |
| sg13g2_dfrbp_1 | CLK:Q_N:fall | tt:<1.00V:25C | schematic | validate | 5% | 5.74% | `ifstac validate --corner tt:0.90V:25C --cells sg13g2_dfrbp_1 --per-family 8 --loads 2` |
| sg13g2_dfrbp_1 | CLK:Q_N:fall | tt:0.80V:25C | schematic | validate | 5% | 7.07% | `ifstac validate --corner tt:0.80V:25C --cells sg13g2_dfrbp_1 --per-family 8 --loads 2` |
| sg13g2_dfrbp_1 | CLK:Q_N:fall | tt:0.70V:25C | schematic | validate | 5% | 6.62% | `ifstac validate --corner tt:0.70V:25C --cells sg13g2_dfrbp_1 --per-family 8 --loads 2` |
| sg13g2_a21oi_1 | A1:Y:rise | tt:0.60V:25C | schematic | validate | 5% | 5.28% | `ifstac validate --corner tt:0.60V:25C --cells sg13g2_a21oi_1 --per-family 1 --loads 1` |
| sg13g2_a21oi_1 | A2:Y:rise | tt:0.60V:25C | schematic | validate | 5% | 5.68% | `ifstac validate --corner tt:0.60V:25C --cells sg13g2_a21oi_1 --per-family 1 --loads 1` |

## SDF IOPATH entries that miss their transistor reference

The SDF that CI writes for `tests/cases/pipe4.v` at typ (`ifstac emit --lib --sdf --netlist
tests/cases/pipe4.v --grid small --checks spice`) against the whole design simulated at
transistor level (`tests/sim/test_sdf_reference.py`: its own deck, the kit's netlists, the
design's own fanout, a walk of its inputs): each entry's value against the greatest delay the
design makes for it, bar 5%. These entries miss and **are still written**: the SDF has no way
to leave one IOPATH out that would not let STA take the Liberty's figure instead, and the cause
is not mended (README, *SDF*; the row of issue 57 above). The test fails CI on a miss not
listed here, on a listed entry that passes ("passes now: remove its row") and on a listed
error that moves by more than 0.5 points.

| design | entry | written | reference | error | command |
|---|---|---|---|---|---|
| pipe4.v | `u2 A->Y rise` | 21.23 ps | 24.73 ps | -14.15% | `python3 -m pytest tests/sim/test_sdf_reference.py` |
| pipe4.v | `u2 A->Y fall` | 30.00 ps | 33.95 ps | -11.62% | `python3 -m pytest tests/sim/test_sdf_reference.py` |
| pipe4.v | `u3 A->Y rise` | 24.26 ps | 25.67 ps | -5.49% | `python3 -m pytest tests/sim/test_sdf_reference.py` |
| pipe4.v | `u3 A->Y fall` | 32.04 ps | 34.41 ps | -6.90% | `python3 -m pytest tests/sim/test_sdf_reference.py` |
| pipe4.v | `u4 A->Y rise` | 29.07 ps | 27.27 ps | +6.61% | `python3 -m pytest tests/sim/test_sdf_reference.py` |
| pipe4.v | `u5 A->Y rise` | 24.65 ps | 26.09 ps | -5.51% | `python3 -m pytest tests/sim/test_sdf_reference.py` |
| pipe4.v | `u5 A->Y fall` | 24.19 ps | 26.30 ps | -8.01% | `python3 -m pytest tests/sim/test_sdf_reference.py` |
| pipe4.v | `u6 A->Y rise` | 20.74 ps | 24.68 ps | -15.97% | `python3 -m pytest tests/sim/test_sdf_reference.py` |
| pipe4.v | `u6 A->Y fall` | 29.73 ps | 33.94 ps | -12.41% | `python3 -m pytest tests/sim/test_sdf_reference.py` |
