# Ifstac

```sh
python3 -m pip install -q -e '.[test]' && ifstac worst --cell sg13g2_dfrbp_1     # set-up + main job
python3 -m pip install -q -e '.[test]' && python3 -m pytest -q                    # set-up + tests (what .ci/run runs)
```

Both need only what the machine has: Python 3.11, ngspice 45 on `PATH`, and the
IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). Ifstac always runs the
kit as `PDK=ihp-sg13g2`, whatever `$PDK` says in the shell.

Ifstac is a delay calculator for the IHP SG13G2 sequential cells (flip-flops,
scan flops, latches, clock gates). Every number it reports comes from its own
ngspice runs on the kit's transistor netlists; the kit's shipped Liberty files
are read only for their header (thresholds, slew derate, units, operating
conditions) and as the comparison target of `emit --compare`.

## What works today

| command | state |
|---|---|
| `ifstac worst --cell C [--corner typ] [--json] [--csv F] [--load 5f] [--jobs N]` | done (issue 2) |
| `ifstac build --cells A,B [--corner typ] [--force]` | done (issue 3) |
| `ifstac show --cell C [--plot DIR]` | done (issue 3) |
| `ifstac calc --cell C --arc CLK:Q (--wave W.csv \| --slew 80p) --load pi:C1,R,C2 [--edge] [--drive R] [--json] [--out] [--plot]` | done (issue 4) |
| `ifstac validate [--cells] [--fault NAME] [--report MD]` | done (issue 4) |
| `ifstac emit --lib [--sdf --netlist V] [--cells] [--out DIR] [--grid full\|small] [--compare] [--report MD]` | done (issue 5) |
| `ifstac path NETLIST.v [--against spice,sta] [--clock-slew 60p \| --wave W.csv] [--wire LOAD [--spef F]] [--period 2n] [--lib F] [--sdf F] [--json]` | done (issue 6; SPEF wires) |
| `--view schematic\|extracted` on `worst`, `build`, `show`, `calc`, `validate`, `emit`, `path` | done (issue 14) |

### `ifstac worst`

Walks every pair (previous state, next input vector) of a sequential cell and
reports, for each, which outputs switch, their delay and slew, and the energy
drawn from the cell's own supply; then the leakage of every stable state, as
Liberty `when` strings, with the worst marked.

- **States.** A state is an input vector plus the stored state. The cell's
  function is read from the kit's Verilog model (`sg13g2_stdcell.v`, with the
  UDP tables of `sg13g2_udp.v` evaluated by `ifstac/logic.py`). Stable states
  are those reachable, by single input changes, from a state the inputs alone
  force (a reset, a transparent latch). sg13g2_dfrbp_1 has 12; sg13g2_sdfbbp_1
  has 80 (5,040 pairs).
- **Bench** (`ifstac/decks/transition.sp`, after the test bench of the first
  seed document): each input is driven through an `sg13g2_inv_1`, each output
  drives an `sg13g2_inv_1` and a capacitor (`--load`, default 5 fF), and the
  cell has its own supply `VDUT`. Each pair is one transient: the deck walks
  the cell into state A (one input change every 2 ns), holds it, then applies B.
- **Simultaneous changes.** When B changes a clock pin (CLK, GATE_N) and other
  pins, the others switch first and the clock 2 ns later (setup and recovery
  met); each output edge is timed from the group of input edges that caused it.
- **Measurement** (`ifstac/measure.py`): delay from the input's
  `input_threshold_pct_*` crossing at the cell pin to the output's
  `output_threshold_pct_*` crossing; slew between `slew_lower/upper_threshold_pct_*`
  divided by `slew_derate_from_library`; all read from the corner's Liberty
  header. Energy is the integral of VDD x I(VDUT) over the windows.
- **Checks.** The measured outputs are compared with the Verilog model after
  every step: a state not reached, an output that should switch and does not,
  a glitch, or an output not settled is reported as a note on that transition,
  never dropped. A state whose outputs are not at a logic level in `.op` is
  marked not stable.
- **Leakage** (`ifstac/decks/leakage.sp`): for each stable state, the cell's
  node voltages at the end of the settled state A in the transient seed a
  `.nodeset`, and `.op` gives the static current. (A transient does not settle
  the leakage: after 40 ns it still read twice the `.op` value, and only
  approached it after 1-2 us.) A test checks it against a plain `.op` in a
  state the inputs force.
- **Time step.** `.tran 5p` (the print step caps ngspice's internal step).
  Measured on sg13g2_dfrbp_1 at typ against a 1 ps run: delays within 0.06 ps,
  slews within 0.4 ps (1.6%); a 10 ps step was 1.2 ps (5%) off on a 25 ps
  slew, so it was not used. `test_time_step_converged` holds the 5 ps step to
  1 ps in delay and 3% in slew.

Output: a table; `--json` (SI units: s, J, W, A) with every state and every
transition; `--csv FILE` one row per transition and switching output.
Report for the six cells: `reports/worst_typ.md` (`python3 bench/report_worst.py`).

### `ifstac build`: the current-source model

One model per arc (related pin, output, output edge). The arcs are found from
the cell's function: an arc exists where some stable state and one change of
the pin switch the output that way; its previous state is the one with resets,
sets and scan enable inactive. For sg13g2_dfrbp_1: CLK->Q/Q_N rise and fall
(`rising_edge`), RESET_B->Q fall and Q_N rise (`clear`).

**Why a chain of current sources, not a map indexed by slew.** The clock does
not reach the output stage directly: it passes through the cell's own clock
inverters, and then through the slave latch, whose transmission gate is driven
by *both* clock phases. Measured with direct ngspice on sg13g2_dfrbp_1, the
delay from the second clock phase to Q was 147 ps under a plain ramp but 142 ps
under a clock with a plateau at 55% of VDD, although both gave the same phase
slews: a map indexed by slew (even by the internal phases' slews) cannot tell
them apart. So every node between the pin and the output driver's input is
itself a current-source stage:

1. *The chain.* A state run (a direct transient of the arc) finds the nodes
   that switch. The chain is every switching node that the pin reaches through
   stages (gate -> channel-connected stage it drives) and that reaches Vint (the
   gate of the output's driver, found from the netlist) the same way: the clock
   phases, the latch nodes, and the keepers that take part, e.g.
   `CLK -> clkneg -> clkpos -> net5 -> net1 -> Q`, or for the clock gate's falling
   edge `CLK -> CLKb, net5 -> CLKbb -> net6 -> int_GATE` (the latch reopening
   while GCLK falls). Vint's own switching stack node (between the NAND's series
   transistors in sg13g2_slgcp_1) joins too where the tables stay within three
   axes. Where the pin drives the output stage itself (an inverter, a NAND), a
   switching stack node of that stage becomes a stage of its own and an axis of
   the output table: I(B, net1, Y) for sg13g2_nand2_1's B, whose error this
   took from 10.5% to 3.1% in a small validation. Each node's stage inputs are the chain nodes that gate it (forward
   first, then channel neighbours, then feedback), at most two. Leaving the
   keepers and the reopening latch out, as a first version did, cost up to 48%
   (clock gate, falling) and 37% (latch reset) in validation.
2. *Stage tables.* For each chain node, one deck on a run-time copy of the cell
   with the swept nodes brought out as ports sweeps the node and its stage's
   inputs with nested `.dc` (`.dc VF_node ... VF_input ...`; a third axis, when
   a stage has two inputs such as the slave latch's two clock phases, by a
   `.control` loop around the same `.dc`). Nodes that do not switch and lie
   outside the stage are held at their settled value (left free, a quasi-static
   sweep would flip the master latch); the stage's own inner nodes and keepers
   find their DC value, seeded by `.nodeset`. The output stage I(Vint, Vout)
   is one more such deck.
3. *Capacitances.* Each node's C(V) (piecewise linear, 5 knots) and its Miller
   capacitances to its neighbours, and the output's C(V) and its Miller
   capacitance to Vint as a function of V(output) (the driver's region changes
   it), are fitted by non-negative least squares so that the table currents
   balance C dV/dt on three training ramps (30 ps, 400 ps, 1.6 ns) x three
   loads (1, 25, 90 fF), each run weighted alike. `ifstac show` prints each
   fit's residual.
4. *Receivers.* C(V) of every input, rising and falling, in each stored state:
   the current of an ideal 100 ps ramp source at the pin over dV/dt, in 24 bins.

`calc` integrates all chain nodes, the output and the far end of a pi load
together (`ifstac/dcalc/csm.py`, scipy's LSODA, 2 ps maximum step) from the
previous state's node voltages, under the tabulated input waveform.

Grids: 2-D tables 53 x 53 points (30 mV steps at 1.2 V), 3-D tables 27^3 (60 mV),
both running 15% of VDD past each rail (Miller coupling drives nodes there:
a table clamped at the rails made Q dip to -0.2 V where ngspice dips to
-0.04 V, and cost 8% of slew at 1 fF); 0 and VDD are grid points.
Measured interpolation error (`python3 bench/grid_check.py`, sg13g2_dfrbp_1
CLK->Q rise, each table against one swept on a grid twice as fine, inside the
rails): 0.12% of the largest current for the 2-D tables; 9.1% at the worst
point of the 3-D slave-latch table I(clkneg, clkpos, net5), where its keeper
flips between two grid points. Its effect on timing, the same model built on
both grids over 24 cases of the four families and three loads: delay 0.12%
worst (0.06% median), slew 0.11% worst, far below the 5% bar.

Model file: `build/models/<cell>_<corner>.csm.json` (format `ifstac-csm` v1,
documented in `ifstac/csm/model.py`): every table with its axes and units, the
corner, thresholds, the netlist's sha256, the decks it came from. A model is
rebuilt only when its key (netlist, corner, thresholds, grid, code version)
changes; decks are cached as always.

### `ifstac calc` and `ifstac validate`

`calc` takes a CSV waveform (time s, voltage V; optional header, `#`
comments) or `--slew`, and a load `c:5f` or `pi:C1,R,C2`. Bad files give one
line naming file and row (fewer than two points, time not increasing, NaN,
voltages far outside the rails, no threshold crossing). `--json` prints
`{"delay": s, "slew": s, ...}`; `--out` writes input, Vint and output; `--plot`
draws them. `--drive R` puts the waveform behind a resistance: the pin node is
then integrated too, charged through the cell's receiver C(V) (the one measured
in the arc's state), and the delay is timed from the pin. Against ngspice with
the same resistor (500 ohm and 3 kohm, four families, three arcs) the delay
was within 3.2% and the slew within 1%; a test holds one case to 5%.

`validate` runs every arc of the cells on four waveform families the build
never saw (`ifstac/cases.py`: slow tails, RC lines of 1-3 sections, mid-swing
plateaus, ramps as control; 8 each by default) and two loads per waveform
(1-100 fF and pi sections), as direct ngspice of the kit netlist (2 ps step)
and through the CSM; the bar is 5% on every point for delay and for slew.
`--fault` plants a wrong model, which must fail on value: a finite error above
the bar on the arcs it touches, while the arcs it does not touch pass. A model
that gives no output edge at all is reported as its own outcome, `no edge`, and
does not count as caught.
- `miller-x1000`: the output Miller capacitance x1000 on one arc
  (sg13g2_dfrbp_1 CLK:Q:rise): that arc fails (errors in the thousands of %),
  the other five pass.
- `pulldown-l2x`: sg13g2_dfrbpq_2 built from a run-time netlist copy whose Q
  pull-down has twice the length, checked against the kit netlist: CLK:Q:fall
  (18%) and RESET_B:Q:fall (22%) fail, and so does CLK:Q:rise (7.3%), through
  the doubled gate capacitance that slows net1's fall.
- `wrong-q-state`: only the output-stage table I(Vint, Vout) taken from the twin
  arc built in the opposite stored state. **It is not observable on these
  cells**: every sampled cell's output stage is a static inverter with no input
  held by the stored state, and the two independently built tables differ by at
  most 0.055% of their peak current (a test in
  `tests/sim/test_calc_validate.py` holds this at 0.1%); validation of the planted model stays within 2.4%. The state lives in
  the slave latch's stage: taking that table from the opposite state makes the
  model hold its old value (`no edge` on every CLK arc), which is not a catch by
  value either. See UNMET.md.

### `ifstac emit --lib --sdf`

Writes `OUT/ifstac_<corner>.lib` (default `build/lib`) for the six sequential
cells and sg13g2_inv_1, sg13g2_nand2_1, sg13g2_mux2_1, from their CSMs. The
header's units, thresholds, slew derate, `nom_*`, operating conditions and the
delay template's index values are read from the kit's shipped file of the
corner, with `voltage_map` for VDD and VSS. Per cell: area from the kit's LEF;
`pg_pin`s; pins with `capacitance`/`rise_capacitance`/`fall_capacitance` from
the receivers' C(V), `clock : true`, related power and ground pins; `ff`
(with `clear_preset_var1/2` where a cell has both, from the model's own
answer), `latch`, or for the clock gate `clock_gating_integrated_cell`,
`statetable`, the internal node and the `clock_gate_*_pin` attributes; the
function from the kit's Verilog model; `leakage_power` per stable state with
the `when` of `worst` and `cell_leakage_power`; one `timing` group per related
pin and `timing_type` (`rising_edge`, `clear`/`preset` swapped on a
complementary output, `falling_edge`, `combinational`), a `test_cell` for the
scan flops (their behaviour with scan enable tied off, `signal_type` on the scan
pins and outputs), and timing groups whose `cell_rise`,
`cell_fall`, `rise_transition`, `fall_transition` come from integrating the CSM
over the template's 7 transitions x 7 loads. Attributes are written in a fixed
order with fixed precision; a test checks that two runs write the same bytes.
A one-cell sample is `samples/ifstac_typ_sg13g2_dfrbp_1.lib`.

`--compare` has OpenSTA read it (`ifstac/sta/read_lib.tcl`: no warning) and
time every arc with `report_dcalc` (`ifstac/sta/dcalc.tcl`) with it and with
the shipped file, then maps two counters (`tests/cases/counters.v`, one with
an enable in front of the flops) with Yosys `dfflibmap -liberty` and
`abc -liberty` against it and simulates RTL and mapped netlist side by side in
Icarus Verilog (`ifstac/synth/`): `reports/emit_typ.md`. ABC needs a buffer in
the library, so sg13g2_buf_1 is among the default cells.

**Timing checks** (`ifstac/constraint.py`). Each check is two input edges `x`
apart: the constrained pin's and the related clock's capturing edge (CLK
rising; GATE_N rising, which closes the latch; CLK rising for the clock gate's
GATE and SCE). The cell's Verilog model says what the outputs do when the
constrained edge comes first and when it comes last; setup and recovery want
the first outcome, hold and removal the last. A run **passes** when the
outputs end where the wanted outcome puts them and

- where that outcome switches an output, its delay (from the edge that causes
  it, the header's thresholds) is at most **10% above** the delay with the
  edges far apart (the reference run): the pushout criterion;
- where it switches none that the other outcome would (removal, a latch's
  hold), that output never moves more than 10% of VDD: the glitch criterion.

The value is the smallest passing `x`, by **bisection** between a passing and
a failing `x` (both run, never assumed) to 1 ps. `min_pulse_width` is the same
search on a pulse's width (a pulse narrower than its ramps is cut to a
triangle), judged by the same pushout. Of the stable states in which a check
exists (e.g. D rising into a flop whose Q is 0), the one with the largest value
at the index's second point is used for the table, and its sensitising side
inputs are the group's `when` (with the same condition as `sdf_cond`, e.g.
`SCE` / `SCE == 1'b1` on SCD). Setup/hold/recovery/removal tables are over the
kit's `CONSTRAINT_4x4` index (constrained x related pin transition, template
`ifstac_constraint`), pulse widths over its `mpw_CONSTRAINT_4x4` index. The
criterion is also written in the library's `comment`. Emitted: setup/hold on
D, SCD, SCE (flops), D (latch), GATE, SCE (clock gate); recovery/removal on
RESET_B, SET_B; min_pulse_width on CLK (high and low), GATE_N (low), RESET_B and
SET_B (low). The ramps are ideal linear ramps, so no `normalized_driver_waveform`
is declared. The decks print every 5 ps: `bench/check_step.py` repeats five of the
dfrbp_1 bisections (setup, hold, recovery, removal, CLK pulse width at 60 ps
slews) with a 1 ps step and finds the same values (each within the 1 ps
tolerance; here identical to 0.1 ps).

**Internal power** (`ifstac/power.py`): per CSM arc, a direct transient at the
first, middle and last points of the delay template's transitions and loads
(template `ifstac_power`, 3x3), the energy drawn from the cell's own supply
over the edge and 2.5 ns after it, less the leakage current just before the
edge over the same window, less C*VDD^2 on a rising output (the load's share,
which a tool adds as switching power). Values in the library's energy unit
(capacitive_load_unit x voltage_unit^2, pJ).

**SDF** (`ifstac/sdf.py`, `--sdf --netlist V`): SDF 3.0 for a structural
netlist of these cells: `IOPATH` per CSM arc (edge-qualified for clocked,
clear and preset arcs) from the CSM at the instance's actual load (the
receiver C(V) of every pin its output drives) under a ramp of the slew that
arrives there (propagated in topological order from 60 ps at the inputs), and
`SETUP`/`HOLD`/`RECOVERY`/`REMOVAL`/`WIDTH` from the emitted check tables at
the pins' slews. OpenSTA `read_sdf` reads it without a warning and annotates
every check and every cell arc (a test).

`--grid small` computes the check and power tables at their index's first
point only: that is what the tests use.

### `ifstac path`

`ifstac path tests/cases/pipe4.v --against spice,sta` reads a structural
Verilog netlist (`ifstac/netlist.py`, lark grammar `netlist.lark`: modules,
scalar ports and wires, named-port cell instances, `assign` of constants and
aliases; an unknown cell or port, an unconnected input, an undriven or doubly
driven net and a combinational loop are one-line `file:line:` errors), finds
every flop-to-flop path (branching and reconvergent fanout give several per
endpoint) and times each for both edges of the launch flop's output, from the
launch clock's threshold crossing at its CLK pin to the capture pin's:

- **CSM**: the launch flop's CLK->Q model under the clock (a ramp of
  `--clock-slew`, or the rising edge in `--wave`), then each stage's model
  driven by the previous stage's output waveform (not a slew); each net is
  loaded by the receiver C(V) of every pin it drives (`receivers` in
  `dcalc/csm.py`), at the far end of `--wire pi:C1,R,C2` if given.
- **SPICE**: one ngspice deck per path (`decks/path.sp`) with the kit netlists
  of the launch flop, the stages, the capture flop and every other cell input
  on the path's nets, the same clock shape and wire: reset, D=1, a first clock
  edge (Q rises), D=0, a second edge (Q falls).
- **STA**: OpenSTA `report_checks -from CLK -through ... -rise_to/-fall_to D`
  (`sta/paths.tcl`) with the emitted Liberty (`--lib`, default
  `BUILD/lib/ifstac_<corner>.lib`) and optionally `--sdf`; the clock's slew by
  `set_clock_transition`; a wire read from SPEF (below) and timed by OpenSTA's
  `dmp_ceff_elmore` delay calculator (its default, set explicitly in `sta/paths.tcl`).

**Wires as SPEF** (`ifstac/spef.py`). With `--wire`, every net a cell output
drives is written as an IEEE 1481 SPEF `*D_NET` to `--spef FILE` (default
`BUILD/path/<module>.spef`, written atomically) and OpenSTA reads it with
`read_spef`. The pi is the one the CSM and the SPICE deck use: C1 at the
driver's pin, R, C2 at the far end where *all* the net's receivers sit (the
deck's `far_<net>` node, the CSM's far end with every receiver's C(V) on it).
One receiver: its pin is the far end; several: an internal node `<net>:1`
carries C2 and each receiver pin hangs on it by a 0 ohm resistor (timing
with 0.001 ohm instead changed no arrival by more than 0.1 ps); `c:C` is C at the driver and
0 ohm to each receiver. Nets driven by top-level inputs (the ideal clock, resets)
get none (`*DESIGN_FLOW "MISSING_NETS"`). The SPEF carries the wire alone
(`PIN_CAP NONE`): OpenSTA adds the Liberty pin capacitances of the receivers.
Units PS/FF/OHM, divider `/`, delimiter `:`, no name map; `*DATE` is a fixed
text so the same wire writes the same bytes. Each STA run checks
`report_parasitic_annotation` (every driver in the SPEF annotated, none
partially) and stops on any OpenSTA warning. On pi 5f-500-10f the SPEF brings
STA from -9.8% to -7.3% worst against SPICE (the lumped total C it replaced);
`arnoldi` on the same SPEF would give -6.2% (`reports/path_typ.md`).

A stage's side inputs are held at the values its CSM arc was built with (a
NAND's other input at 1, a mux's select for that leg); the SPICE deck ties them
so whatever drives them, and a path edge that a netlist constant blocks is
reported as blocked. The setup is the capture pin's `setup_rising` table at the
CSM's arriving slew and the clock slew; slack = `--period` - setup - arrival.
Output: a table per path edge (CSM, SPICE, STA, errors against SPICE, slack) or
`--json` (startpoint, endpoint, through, edges, csm, spice, sta, setup,
slack_csm, in seconds). Report: `reports/path_typ.md`.

### `--view extracted`: netlists from the layout

Every command takes `--view schematic|extracted` (default `schematic`, the kit's
`sg13g2_stdcell.spice`). With `extracted`, each cell's netlist comes from the kit's
layout, at run time, into the build folder (`ifstac/layout/`):

- **Magic** (`layout/magic.py`): `magic -dnull -noconsole -rcfile
  $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc` on a script that reads
  `libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds`, loads the cell and runs `extract all;
  ext2spice lvs; ext2spice cthresh 0; ext2spice`: the same `sg13_lv_nmos`/`sg13_lv_pmos`
  subcircuits the schematic instantiates, with the drawn ad/as/pd/ps, one device per finger,
  and every coupling capacitor of the cell's wiring (17 fF on sg13g2_dfrbp_1). A cell the
  GDS does not hold, or a run that writes no netlist, is an error naming the cell.
- **LVS** (`layout/lvs.py`): netgen, called directly (the flow's `make lvs` is not used),
  `lvs {extracted cell} {sg13g2_stdcell.spice cell} libs.tech/netgen/ihp-sg13g2_setup.tcl`
  on the extracted devices (the coupling capacitors are wiring, and the kit's setup has no
  rule for them). Anything but "Circuits match uniquely/correctly" with no property error
  stops the command with one line naming the cell and what differs, e.g.
  `sg13g2_dfrbp_1: LVS mismatch, extracted vs schematic: layout X5 (sg13_lv_nmos) w=8.4e-7
  vs schematic XN2 (sg13_lv_nmos) w=7.4e-7`, before any ngspice run.
- **Names** (`layout/extracted.py`): in the same netgen session, `matching node <net>`
  gives the schematic net LVS paired with each layout net; the subckt is rewritten with
  the kit subckt's port order and the schematic's net names (`a_741_93#` -> `clkneg`), so
  chains, tables and reports read as in the schematic view
  (`CLK -> clkneg -> clkpos -> net5 -> net1 -> Q`). It is named `<cell>_ext` and written
  into every deck beside the kit's library, whose `sg13g2_inv_1` still drives and loads
  the bench.
- **Cache**: `BUILD/extracted/<cell>-<key>/` holds the Magic script and log, its netlist,
  the LVS copy, netgen's report and `<cell>_ext.spice`; the key covers the GDS, Magic's
  tech files (`*.tech`, `*.tcl`, the magicrc) and version, netgen's setup and version, the
  schematic netlist and the code's version. All ten emit cells take about 10 s.
- **Apart**: models are `BUILD/models/<cell>_<corner>_ext.csm.json`, the Liberty
  `ifstac_<corner>_extracted.lib` (library `ifstac_<corner>_extracted`, the comment names
  the netlists), deck names carry `_ext`, and the decks differ, so cached runs never mix.
  `path --view extracted` puts the extracted subckts of every cell on the path into its
  decks and reads `ifstac_<corner>_extracted.lib` by default.

Test: `tests/sim/test_extracted.py` (sg13g2_dfrbp_1 and sg13g2_inv_1: extraction, LVS and
the schematic's names, two planted layout faults, a W changed and a gate moved, each
stopping `build` with one line naming the cell before any ngspice run, the models of both
views, and the extracted Liberty against the shipped file: OpenSTA with no warning,
report_dcalc median within 10%); 11 min 13 s alone on 2 shared cores from an empty build
folder, 8 min 12 s of it building both views' models (the schematic half is shared with
test_build and test_emit in a full run).

What the extraction leaves out: wiring resistance (every net one node), capacitance to
neighbouring cells and to routing above the cell, and any well/substrate network beyond
the bulk pins. `bench/extresist.py` tries Magic's `extresist` on sg13g2_dfrbp_1 and
sg13g2_inv_1: the resistance alone (against the same netlist with every R at 1 mohm) adds
0.2-0.9% to the delays; but `extresist`'s netlist also turns the coupling capacitors into
capacitors to VSS, which moves the delays by -3.8..+1.9% against the C-only extraction, so
it is not used (see `reports/extracted_typ.md`).

### Corners

`--corner` takes `typ`, `slow`, `fast` (the 1.20/1.08/1.32 V files) and
`typ_1p50V`, `slow_1p35V`, `fast_1p65V`, or a Liberty file's full corner name.
The kind (typ/slow/fast) names the section of `cornerMOSlv.lib` (mos_tt,
mos_ss, mos_ff, checked to exist there); voltage and temperature come from
the `operating_conditions` of the matching shipped Liberty file.

## Runs, cache, errors

Each deck is written to `build/runs/<what-it-simulates>-<hash>/deck.sp` beside
a copy of the kit's `.spiceinit`, and run as `ngspice -b` with
`.options num_threads=1`, in a pool of `--jobs` processes (default: all cores).
The hash covers the deck, the kit files it reads and the ngspice version; a
finished run leaves `result.json` (written to a temporary file, then renamed),
so a rerun skips it and an interrupted run resumes. A failed, non-converged or
unmeasured run stops the command with one line naming the deck and quoting
ngspice; nothing is filled in. Bad input (an unknown cell, corner or option, a
missing kit or ngspice) gives one line on stderr and a non-zero exit.

**More than one machine** (`--executor dask`): every command that runs ngspice
takes `--executor dask [--scheduler ADDRESS]`. The decks still come from this
process and the cache still lives in its build folder; dask.distributed workers
only run ngspice (`ifstac.sim.execute`, in a temporary folder) and send back the
files it wrote, which are judged here exactly as a local run's are, so the
results are the local pool's byte for byte (`tests/sim/test_dask.py`: `worst`
and `build` of sg13g2_dllrq_1 on a LocalCluster of 2 workers). Without
`--scheduler` a LocalCluster of `--jobs` workers is started. On several
machines that see the kit at the same `$PDK_ROOT` and have ngspice 45 and this
package installed:

```sh
dask scheduler --port 8786                                    # on one machine
dask worker tcp://HOST:8786 --nworkers 8 --nthreads 1          # on each machine
ifstac emit --lib --executor dask --scheduler tcp://HOST:8786  # anywhere
```

The process pool stays the default.

ngspice 45 sometimes aborts a quiet transient with "Timestep too small"
exactly at tstop (a last step of 6e-24 s; no source has a breakpoint there):
seen on two of ~20,000 timing-check decks, at 37.78n and 25.1975n; the same
decks run to 37.77n or 25.2n, or with the internal step capped at 4 ps. Such a
run, and only such a run (failure time equal to tstop, a two-argument
`.tran`), is rerun once as its own deck (`<name>_tmax`) with `tmax` = 0.8 x the
print step, and the original's `result.json` names the rerun; any other
failure, or a failure of the rerun, is an error naming the deck
(`ifstac/sim.py`, `_tstop_abort`). The timing-check decks also stop half a
print step off the step grid.

## Layout

```
ifstac/
  units.py       SPICE suffixes, parsed and printed here only
  kit.py         kit paths, corners from cornerMOSlv.lib + Liberty operating_conditions
  cells.py       subckts of sg13g2_stdcell.spice: ports, transistors, pin roles, run-time copies
  logic.py       the kit's Verilog models and UDP tables, evaluated; Liberty expressions
  structure.py   channel-connected stages, Vint, the chain of an arc
  liberty/       lark grammar, reader (whole files and the header alone), writer
  decks/         transition.sp, leakage.sp, direct.sp, stage_dc.sp and the renderer
  sim.py         ngspice runner: folder per deck, cache, pool, timeout, errors
  measure.py     crossings, transition times, integrals, arc timing
  worst.py       state enumeration, transition decks, leakage
  csm/           arcs, direct decks, stage tables and capacitance fit, model file, build
  dcalc/csm.py   the CSM integrator
  cases.py       validation waveform families;  validate.py  CSM vs direct ngspice, faults
  waveform.py    waveform CSV files;  plots.py  figures
  emit.py        Liberty from the CSMs;  sta/  OpenSTA Tcl and report parsing;  synth/  Yosys check
  constraint.py  setup/hold/recovery/removal/min_pulse_width by bisection on ngspice runs
  power.py       internal power from the supply energy;  sdf.py  SDF 3.0 for a netlist
  netlist.py     structural Verilog (lark) and flop-to-flop paths;  path.py  paths by CSM, ngspice, OpenSTA
  spef.py        SPEF writer (and a reader of what it writes) for path wires
  views.py       --view: schematic or extracted; model and Liberty names by view
  layout/        magic.py (extraction), lvs.py (netgen and its net matching), spice.py (Magic's
                 netlist read and renamed), extracted.py (the extracted Cell, cached),
                 degradation.py (schematic vs extracted per arc)
  cli.py         the command line
bench/           benchmarks and report scripts
reports/         short committed reports (and figures/)
samples/         a one-cell emitted Liberty
tests/unit       pure tests;  tests/sim  tests that run ngspice, OpenSTA, Yosys (small);  tests/cases
```

## Reports

- `reports/worst_typ.md`: `worst` on the six cells at typ (12 to 80 stable
  states, 70 to 5,040 transitions each; no transition or state with a note).
- `reports/validation_typ.md` and `reports/figures/`: the CSM against direct
  ngspice at typ, 1,920 cases over the 30 arcs of the six cells: **every case
  within 5%**; worst delay error 3.84%, worst slew error 4.17%, medians 0.43%
  and 0.18%. From an empty cache the run took 8 min 44 s on 8 cores.

- `reports/emit_typ.md`: the emitted library at typ: OpenSTA reads it with
  no warning; report_dcalc against the shipped file; Yosys mapping and Icarus
  check; Yosys `clockgate` picks sg13g2_slgcp_1; every timing check at one
  index point beside the shipped value (setup, hold, recovery and removal
  mostly within 10 ps of it; the shipped pulse widths are a flat 0.852 ns).
  `ifstac emit --lib` on the ten cells took about 85 min on 8 cores from an
  empty cache (the 960 table bisections, ~13 ngspice runs each, most of it).
- `reports/path_typ.md`: `ifstac path` on pipe4.v and reconv.v under ramps,
  two clock waveforms and pi wires, CSM and OpenSTA against ngspice.
- `reports/extracted_typ.md` (`python3 bench/report_extracted.py --jobs 2`, 84 min
  from an empty cache on 2 cores of a shared machine): schematic against extracted
  netlists for the ten emit cells, after the first seed's Tables 21-23. Per arc (44):
  delay, slew and switching energy by direct ngspice (100 ps ramp, 5 fF), each with its
  factor; per cell the worst-state leakage; per pin the capacitance. Delay factor
  1.017..1.243 (geometric mean 1.138), slew 1.128, energy 1.220, leakage 1.000, pin
  capacitance 1.10..1.77. Magic and LVS over all 84 kit cells: 80 match; the four fill
  cells have no devices for netgen to check. `extresist` measured on two cells.
- `reports/validation_extracted_typ.md`: `validate --view extracted`, ten cells, 704
  cases (--per-family 2): delay within 3.74% everywhere; slew above 5% on seven Q_N arcs
  at 1 fF (6.4-9.2%; see UNMET.md).
- `reports/emit_extracted_typ.md`: `emit --lib --view extracted --compare --grid small`:
  OpenSTA reads it with no warning; report_dcalc against the shipped typ file median
  +7.9% (median absolute 8.0%; the schematic library is 3.7% fast of it).
- `reports/path_extracted_typ.md` (`python3 bench/report_path_extracted.py`): paths on
  extracted netlists, CSM within 1.5% of ngspice on the same netlists on all 42 edges;
  OpenSTA within 6.5% except under the plateau clock (-22.7%, as in the schematic view).

## Benchmarks

Measured on this project's 8-core machine (`bench/`, each from an empty cache):

| script | what | result |
|---|---|---|
| `bench_worst.py` | `worst` on sg13g2_dfrbp_1, 96 ngspice runs | 97.6 s with 1 job, 13.3 s with 8: 7.3x |
| `bench_build.py` | `build` of the six cells at typ, 521 ngspice runs | 1565 s with 1 job, 208 s with 8: 7.5x (other work shared the machine during both runs, so both are upper bounds) |
| `bench_calc.py` | `calc` per waveform vs the direct ngspice transient of the same case (sg13g2_dfrbp_1 CLK->Q, pi load, 8 waveforms) | median 0.145 s vs 1.12 s: 7.7x |
| `bench_path.py` | CSM path timing (both edges of every path) vs the path's ngspice decks from an empty cache, one process | pipe4.v: 2.9 s vs 17.6 s, 6.0x; reconv.v: 4.1 s vs 32.3 s, 8.0x |
| `check_step.py` | the timing-check bisections with a 1 ps step instead of 5 ps | same values (within the 1 ps tolerance) |
| `grid_check.py` | the tables' interpolation error (above) | 0.12% (2-D), 9.1% (3-D, one point); timing 0.12% |

The direct ngspice time includes walking the cell into its previous state,
which every direct run of an arc needs.

CI (`.ci/run`) from a clean clone on 2 cores (`taskset -c 0,1`): 150 tests in 12 min 16 s.
