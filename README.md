# Ifstac

```sh
python3 -m pip install -q -e '.[test]' && ifstac worst --cell sg13g2_dfrbp_1     # set-up + main job
python3 -m pip install -q -e '.[test]' && python3 -m pytest -q                    # set-up + tests (what .ci/run runs)
```

Both need only what the machine has: Python 3.11, ngspice 45, OpenSTA (`sta`),
Yosys and Icarus Verilog on `PATH`, a C compiler (`cc`, for the CSM integrator's
kernel, compiled once on first use), and the IHP SG13G2 kit under `$PDK_ROOT`
(default `/opt/pdk`). Without one of them the tests stop before the first test
with one line naming what is missing (`python3 -m ifstac.preflight`); CI
(`bash .ci/run`) fails past 60 minutes and ends by printing `UNMET.md`. Ifstac always runs the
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
| `ifstac validate [--cells] [--report MD]` | done (issue 4; where a failing arc departs: issue 13) |
| `ifstac emit --lib [--sdf --netlist V] [--cells] [--out DIR] [--grid full\|small] [--checks csm\|spice] [--compare] [--report MD]` | done (issue 5; per-arc check: issue 10; faults as patches on a copy: issue 50; checks through the CSM: issue 11); the SDF's gate IOPATHs miss the design at transistor level by up to 16% (issue 57, `UNMET.md`) |
| `ifstac path NETLIST.v [--against spice,sta] [--clock-slew 60p \| --wave W.csv] [--wire LOAD [--spef F]] [--period 2n] [--lib F] [--sdf F] [--worst K] [--json]` | done (issue 6; SPEF wires: issue 10; Yosys netlists and `--worst`: issue 37, its design gate not yet) |
| `ifstac emit --spice [--cells] [--out DIR]`, `ifstac validate --playback` | done (issue 10) |
| every command: `--corner SECTION:VOLTS:TEMP` (e.g. `tt:0.90V:25C`), `--executor dask [--scheduler ADDR]` | done (issues 13, 11) |
| `--view schematic\|extracted` on `worst`, `build`, `show`, `calc`, `validate`, `emit`, `path` | done (issue 14) |
| `ifstac supply NETLIST.v --clock 5n [--against spice] [--degradation] [--report MD] [--vdd-min V] [--vdd-max V] [--clock-slew 60p] [--json]` | done (issue 15) |
| `UNMET.md`'s left-out table read by `emit` (cells that missed are not written, and named); `validate`, `emit --compare`, `path --against spice` exit 1 on a miss | done (issue 21) |

Figures not yet met are listed in [`UNMET.md`](UNMET.md), which CI prints at the
end of every run, and below them, under their own heading, the cells the written libraries
leave out and why (see *What the libraries leave out*); `scripts/release VERSION` refuses to tag
while either holds a row.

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
- **Bench** (`ifstac/decks/transition.sp`, after the test bench of
  *Subthreshold CMOS Cell Library by 22 nm FDSOI Technology*, section 4.3): each input is driven through an `sg13g2_inv_1`, each output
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
  state the inputs force. `emit` needs the leakage map alone: there
  (`ifstac/leakage.py`) one transient per cell, a *tour*, walks through every
  stable state (the nearest unvisited one next, one input change every 2 ns,
  20 ps step) and seeds each `.op` from it. sg13g2_sdfbbp_1's 80 states cost one
  14 s deck instead of 80; on the ten default cells the maps agree with the
  per-state decks' within 1.1e-4, with the same states and `when`s (a test
  compares the two on sg13g2_dfrbp_1).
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
(`rising_edge`), RESET_B->Q fall (`clear`) and Q_N rise (`preset`). Releasing a clear or
preset is an arc too wherever the function says an output then switches: sg13g2_dllrq_1's
RESET_B rising with the latch open makes Q follow D (Q rises with D = 1: `preset`,
positive_unate, as in the kit's file; its `report_dcalc` line RESET_B rise -> Q rise was
missing before), and sg13g2_sdfbbp_1's SET_B rising while RESET_B is held low makes Q fall
and Q_N rise. In a flop a release switches no output (a recovery check times it). The CSM of
that last arc, SET_B rise -> Q_N rise, misses: 19.16% (Liberty against direct ngspice at typ),
and 14.6% to 22.4% in `validate` at typ, slow, fast, typ_1p50V and slow_1p35V (four cases an arc,
`ifstac validate --corner C --cells sg13g2_sdfbbp_1,sg13g2_dllrq_1 --per-family 1 --loads 1`), so
sg13g2_sdfbbp_1 is left out of every shipped corner's library (`UNMET.md`) until it passes; the
kit's file has no such arc (it checks SET_B against RESET_B with `non_seq_setup_rising`/`hold`). The SDF
writes a clear and a preset from one pin as two IOPATHs, `(negedge RESET_B)` and `(posedge
RESET_B)`. At typ its RESET_B->Q rise tables (as `emit` writes them; the typ library leaves the
cell out since issue 54, *How the previous state is entered*) are within 0.6% of direct ngspice at the gate's
four points (`ifstac emit --lib --compare --grid small --checks spice --cells sg13g2_dllrq_1`)
and within 3.5% of the issue's table (`tests/fixtures/c-dllrq-reset-release`, CI).

**How the previous state is entered** (`ifstac/csm/direct.py`, `arc_events`). Every deck of an
arc (its state run, training and screen runs, and the direct references of `validate`, `emit
--compare` and `--playback`; `validate` runs each of its cases from the state settled as well,
*`ifstac calc` and `ifstac validate`*) walks into the previous state with the related pin's own previous
edge last, wherever the cell has a state from which that change alone leads there (a clock arc:
CLK falls, then rises; a clear arc, whose pin's other level forces another stored state, keeps
the shortest walk from a forced state). The edge comes 1.5 ns after it, or 3 ns where that
previous edge switched an output (a combinational arc, the clock gate's GCLK), times the
corner's inverter delay over typ's where slower (4.6 ns at slow), so that the largest load has
settled (sg13g2_a21oi_1 A2:Y:fall, 20 ps ramp, 100 fF: 14% early 1.5 ns after Y's rise, within
0.3% from 3 ns on at typ and 4 ns on at slow). A node that only that edge drives and only
leakage moves afterwards then holds what it holds under a running clock, not its value after
the cell has stood still: sg13g2_slgcp_1's NAND stack node net2, discharged while CLK is high,
charges in weak inversion after CLK falls, to 0.78 V 1 ns later and 1.03 V only when settled.
Under a CLK edge that stops at 0.54 VDD for 300 ps (1 fF, typ) GCLK's slew depends on how long
CLK was low before it, and the models built from the settled state (before this walk) gave
33.06 ps against 38.37 ps direct with CLK low for about 2 ns (-13.8%, `tests/fixtures/c-gclk-plateau`).
Today's model gives 36.61 ps; against direct runs with the end of CLK's previous fall 0.3 ns to
50 ns before the waveform's first point (its edge starts 1 ns later), `python3 bench/clock_history.py`:

| CLK fell before the waveform | direct slew | CSM slew error |
|---|---|---|
| 0.3 ns | 38.70 ps | -5.38% |
| 0.5 ns | 38.57 ps | -5.08% |
| 1 ns | 38.33 ps | -4.47% |
| 2 ns | 38.00 ps | -3.64% |
| 4 ns | 37.65 ps | -2.75% |
| 10 ns | 37.11 ps | -1.35% |
| 50 ns | 36.17 ps | +1.22% |
| never (held from the state's operating point) | 34.11 ps | +7.33% |

The delay stays within 0.6% throughout. One model answer cannot hold 5% for every history of the
pin under such an edge, and the written libraries now say so by leaving the cells out: at typ,
under `tests/fixtures/c-pin-history`'s edge that stops at 0.56 VDD for 250 ps (1 fF, a case
copied from the issue's folder, run in CI), the direct runs give

| arc (typ, 1 fF) | pin held from the operating point | toggled once before | CSM (`ifstac calc`) |
|---|---|---|---|
| sg13g2_dllrq_1 RESET_B->Q rise | 308.73 / 37.15 ps | 304.28 / 44.13 ps (0.5 ns) | 306.22 / 43.92 ps: slew +18.23% held |
| sg13g2_slgcp_1 CLK->GCLK rise | 296.06 / 54.18 ps | 289.90 / 60.22 ps (0.3 ns) to 293.15 / 57.26 ps (50 ns) | 293.79 / 58.12 ps: slew +7.27% held |
| sg13g2_dllrq_1 D->Q rise | 381.63 / 20.69 ps | 375.30 / 20.55 ps (0.5 ns) | 361.40 / 21.11 ps: delay -5.30% held |

(delay / slew). No one slew lies within 5% of both 37.15 and 44.13 ps, nor of both 54.18 and
60.22 ps, so no table of one value per point can meet the bar there for both histories: the
three arcs stand on `UNMET.md`'s left-out table at typ and sg13g2_dllrq_1 and sg13g2_slgcp_1
are not written in the typ library. The project's own decks for each history
(`ifstac.csm.direct.held_events`, `lead_events`) give the case's eight references within 0.02%
(`tests/sim/test_pin_history.py`). At the two corners that still wrote both cells, the same edge
scaled to the corner's VDD (`python3 bench/clock_history.py --corner C --cell CELL --arc ARC --wave
tests/fixtures/c-pin-history/plat_056_h250p_rise.csv --wave-vdd 1.2 --leads 0.5`, and `--leads
0.3,3,50` for the clock gate): at slow (1.08 V) dllrq_1 RESET_B->Q is within 1.6%, D->Q within
2.5% and slgcp_1 CLK->GCLK (rise) within 0.9% held and toggled (slgcp_1 is now left out at slow
for its fall arc: *What the libraries leave out*); at slow_1p35V slgcp_1 is within 1.8%,
and dllrq_1's D->Q rise delay is -5.01% held (-3.67% 0.5 ns after a toggle), so dllrq_1 is left
out there too. The other corners leave both cells out already. These are one waveform and one
load; `validate` with the held pin was run at typ only (below). `validate`'s families at typ,
each case whose walk moves the related pin also run from the state settled (`reports/validation_typ.md`,
`reports/validation_comb_typ.md`): dllrq_1's and slgcp_1's arcs stay within 3.7% there (their
plateaus are not the case's), but sg13g2_sdfrbp_2's CLK->Q_N rise misses settled (5.18%, left out
at typ), and sg13g2_nand2_1's B->Y fall by 14.50% (still written; `UNMET.md`'s first table says why). Under plain ramps the history moves the timing far
less (`python3 bench/clock_history.py --slew 100e-12 --leads 0.3,1,10`, 1 fF): a 100 ps ramp's
delay by 1.7% between CLK fallen 0.3 ns before and settled, the CSM within 1.1% of each; a 2.5 ns
ramp's not at all.

**Why a chain of current sources, not a map indexed by slew.** The clock does
not reach the output stage directly: it passes through the cell's own clock
inverters, and then through the slave latch, whose transmission gate is driven
by *both* clock phases. Measured with direct ngspice on sg13g2_dfrbp_1, the
delay from the second clock phase to Q was 147 ps under a plain ramp but 142 ps
under a clock with a plateau at 55% of VDD, although both gave the same phase
slews: a map indexed by slew (even by the internal phases' slews) cannot tell
them apart. So every node between the pin and the output driver's input is
itself a current-source stage:

1. *The chain.* A state run (a direct transient of the arc, 5 fF on every
   output) finds the nodes that switch. It belongs to the input edge in its
   state, so the arcs of one event (CLK->Q rise and CLK->Q_N fall) share it,
   and with it the tables of their common chain nodes: the same decks, run once
   (35% of the stage table cost of the ten default cells; models within 0.01%
   of separate runs). The chain is every switching node that the pin reaches through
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
   took from 10.5% to 3.1% in a small validation. Where both networks have one that
   switches (an and-or-invert: sg13g2_a21oi_1's A2 with A1 = 1), the one in the network
   that makes the edge (the pull-up's for a rising output) is taken; with neither, as
   before, A2:Y:rise was 8.8% off at typ, with it 0.5%. Each node's stage inputs are the chain nodes that gate it (forward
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
   is one more such deck. A deck holds only the transistors that decide the
   node's DC current (`structure.dc_relevant`: those at the node, then those
   whose channel ends at a free net one of them touches, and so on; held and
   swept nets cut the cell), with no capacitor (open at DC): 2.45x less ngspice
   time for the tables of sg13g2_dfrbp_1, sdfbbp_1, dllrq_1 and slgcp_1, whose
   models then time 336 ramp/load cases within 0.006% (delay) and 0.02% (slew) of
   whole-cell tables (the tables themselves within 0.08% of their peak current:
   ngspice's reltol).
3. *Capacitances.* Each node's C(V) (piecewise linear, 5 knots) and its Miller
   capacitances to its neighbours, and the output's C(V) and its Miller
   capacitance to Vint as a function of V(output) (the driver's region changes
   it), are fitted by non-negative least squares so that the table currents
   balance C dV/dt on three training ramps (30 ps, 400 ps, 1.6 ns) x three
   loads (1, 25, 90 fF), each run weighted alike. A training run starts in the
   arc's previous state by `.ic` on every node (the settled voltages its state
   run walked to), not by walking there again: 46% of the training cost, the
   models within 0.03% in delay and slew of walked runs (sg13g2_dfrbp_1,
   sdfbbp_1, dllrq_1, slgcp_1; 336 ramp/load cases). `ifstac show` prints each
   fit's residual.
4. *Receivers.* C(V) of every input, rising and falling, in each stored state:
   the current of an ideal 100 ps ramp source at the pin over dV/dt, in 24 bins.

`calc` integrates all chain nodes, the output and the far end of a pi load
together from the previous state's node voltages, under the tabulated input
waveform: see *The batch integrator* below.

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
changes, and `build`, `calc`, `validate`, `emit` and `path` all check the key of a file already
there before using it (`calc` once used any file it found: a test now plants a stale one);
decks are cached as always. Loading a model writes a binary copy of it
beside the JSON (`<cell>_<corner>.csm.npz`: the tables as arrays, keyed on the
JSON's sha256, written to a temporary name and renamed; never committed) and
reads that copy while the JSON is unchanged.

### The batch integrator

`ifstac/dcalc/batch.py` integrates many cases (arc, input waveform, load,
receivers, optional driver resistance) in one call; `emit` (every point of
every delay and transition table, all arcs in one batch), `validate` (the CSM
side), `path` (hop k of every path edge in one batch, each driven by the
waveform its hop k-1 made), the SDF writer and `calc` go through it. The
equations are those of the first integrator, `ifstac/dcalc/csm.py` (scipy
LSODA, 2 ps maximum step, one case at a time), which stays as the reference.

- *Scheme* (`ifstac/dcalc/kernel.c`): TR-BDF2 (a trapezoid stage then a BDF2
  stage; L-stable, second order), each stage solved by Newton on the exact
  Jacobian of the piecewise-linear tables and C(V); the step adapts to the local
  error estimated from the step's three derivatives (relative 1e-4, absolute
  10 uV), and ends on every breakpoint of the input waveform. Table lookup is
  that of `Table.__call__` (multilinear, clamped outside the grid). Delay and
  slew come from the crossings of the Liberty thresholds, found on each step's
  cubic Hermite interpolant (the definitions of `measure.arc_timing`: last
  crossings, derated slew). Integration runs 3 ns past the waveform's end and
  on (x4 each time, to 100 ns) until the settle node is within 2% of VDD of its
  final rail: one rule for `calc` and for the path stages.
- *Convergence* (`python3 bench/check_batch.py`: 24 cases, CLK->Q rise and
  CLK->Q_N fall of sg13g2_dfrbp_1 and B->Y fall of sg13g2_nand2_1, the four
  families, 1 fF, pi and 50 fF; worst |error| over the cases):

  | rtol | atol | vs LSODA 2 ps: delay | slew | vs LSODA 0.25 ps: delay | slew | steps |
  |---|---|---|---|---|---|---|
  | 1e-6 | 0.1 uV | 0.003% | 0.062% | 0.001% | 0.005% | 1115 |
  | 1e-5 | 1 uV | 0.005% | 0.058% | 0.003% | 0.008% | 581 |
  | **1e-4** | **10 uV** | **0.020%** | **0.048%** | **0.018%** | **0.050%** | **293** |
  | 3e-4 | 30 uV | 0.043% | 0.126% | 0.046% | 0.130% | 214 |
  | 1e-3 | 100 uV | 0.061% | 0.288% | 0.064% | 0.292% | 168 |
  | 3e-3 | 300 uV | 0.127% | 0.596% | 0.125% | 0.603% | 145 |

  The scheme converges to LSODA at a 0.25 ps step (which itself differs from
  LSODA at 2 ps by 0.004% in delay and 0.062% in slew); the default (bold) is
  within 0.05% of both. `tests/sim/test_batch_vs_lsoda.py` holds 13 cases
  (the committed clock waveforms, each family, c/pi loads with and without
  receivers, a driver resistance; CLK->Q, CLK->Q_N, RESET_B->Q of
  sg13g2_dfrbp_1, B->Y of sg13g2_nand2_1 with its 3-axis output table) to 0.2%
  of LSODA; `tests/unit/test_batch.py` holds RC cases to their analytic delay,
  slew and pin crossing within 0.1%.
- *Why C, not numba.* A numba version of the same kernel ran as fast, but
  loading it from numba's cache cost 1.4 s per process (numba's import and its
  target set-up), more than the ngspice run `calc` replaces. `kernel.c` is
  compiled once per source and compiler (`cc -O2`, generic code for the
  architecture, never `-march=native`) into `$IFSTAC_CACHE` (default
  `~/.cache/ifstac`), written atomically, and loaded through ctypes in
  milliseconds. Cases run on threads (ctypes releases the GIL), small blocks of
  cases each.
- *Errors.* An integration that fails (Newton not converging at the smallest
  step, a non-finite value, too many steps) is a `FitError` naming the cell and
  arc; an output that makes no edge is a `FitError` for `calc`, `emit`, `path`
  and an outcome of its own (`no edge`) for `validate`, as before.

### `ifstac calc` and `ifstac validate`

`calc` takes a CSV waveform (time s, voltage V; optional header, `#`
comments) or `--slew`, and a load `c:5f` or `pi:C1,R,C2`. Bad files give one
line naming file and row (fewer than two points, time not increasing, NaN,
voltages far outside the rails, no threshold crossing). `--json` prints
`{"delay": s, "slew": s, ..., "waveform": {"node": "Q", "t": [...], "v": [...]}}`
(the output waveform the integrator recorded); without `--json` the result line
is followed by a 13-row time/voltage table of the output's edge. `--out` writes
input, Vint and output; `--plot` draws them. `--drive R` puts the waveform behind a resistance: the pin node is
then integrated too, charged through the cell's receiver C(V) (the one measured
in the arc's state), and the delay is timed from the pin. Against ngspice with
the same resistor it **misses the 5% bar** on some inputs (`python3 bench/drive_check.py --cell
sg13g2_dfrbp_1 --arc CLK:Q --rs 500,3000 --loads 1f,45f --per-family 2`: CLK->Q rise and fall
at typ, two waveforms of each of `validate`'s four families, 500 ohm and 3 kohm, 1 fF and
45 fF, 64 cases): worst delay error -5.66% (CLK rising with a plateau at 0.70 VDD for 300 ps
behind 3 kohm, 1 fF: 249.96 ps against 264.96 ps; -4.69% on the fall), worst slew error
+4.00%; behind 500 ohm within 2.4% in delay. The CSM is faster there; the cause was not
established (the pin node is integrated through one receiver C(V) per edge, measured in the
arc's state) and is not mended (`UNMET.md`). An earlier version's figure (within 3.2% delay, 1% slew, on four families and
three arcs) no longer holds. A test holds one case (the committed RC-tail clock behind 2 kohm)
to 5%.

`validate` runs every arc of the cells on four waveform families the build
never saw (`ifstac/cases.py`: slow tails, RC lines of 1-3 sections, mid-swing
plateaus, ramps as control; 8 each by default) and two loads per waveform
(1-100 fF and pi sections), as direct ngspice of the kit netlist (2 ps step)
and through the CSM; the bar is 5% on every point for delay and for slew, and a case whose delay
or slew, the CSM's or ngspice's, is not a number fails it as `not measured`. An arc's model stands
for every state of its group (*Every state*, below: states whose screen runs agree within 2%),
and `calc`, which takes no side inputs, answers with it in each of them; so an arc's cases start
in those states in turn, its own first (the report says how many run in another state). A
model has one answer whatever the related pin did before its edge, so every case whose direct
run enters the state through that pin's own previous edge (the model's walk, *How the previous
state is entered*; `ifstac.csm.direct.moves_pin`) runs once more from the state settled: every
node at the state's DC solution (`.nodeset` seeded by the own run's node voltages 1 ps before
its edge, which picks the stored state), the pin and the cell stood still, as after the
operating point with the pin held (for the three arcs of `tests/fixtures/c-pin-history` it gives
the case's held rows within 0.02%, `tests/sim/test_pin_history.py`). Both points are judged
against the same CSM answer; the report gives each arc's worst in each history. Toggles between
the model's lead (1.5 ns, or 3 ns where the previous edge switched an output) and settled, and
shorter ones, are not among `validate`'s cases: the case times its three arcs 0.3 to 50 ns after
a toggle in CI. At fast
this measured sg13g2_slgcp_1's CLK->GCLK fall 6.34% off (slew, 2.5 ns ramp, 100 fF) with GATE
and SCE high, a state its group's screen had put within 2% of its own; `UNMET.md`'s row keeps
the cell out of the fast library. At corners faster
than typ the reference step shrinks with the inverter delay (`kit.reference_step`: 1 ps at
fast and typ_1p50V, 0.5 ps at fast_1p65V), as it does in `emit --compare`'s per-arc check: at
fast, a 2 ps step left an 11 ps slew (sg13g2_dllrq_1 RESET_B->Q, 1 fF) 1.1% above its
0.25 ps value, 1 ps 0.2%. The build's training runs take the same step: the capacitance fit
differentiates their waveforms, and at fast_1p65V, sampled every 2 ps, 6-8 ps edges left
sg13g2_dfrbp_1's CLK->Q rise slew 6.1% off in validation (0.5 ps: 1.2%).
When an arc misses the bar, the report says where (`ifstac/locate.py`, section *Where the
error arises*): the worst case of each failing arc runs again with the arc's chain nodes
recorded, and each node's threshold crossing and transition (the Liberty thresholds) are set
beside the CSM's. The earliest node from which every node to the output is off (crossing by more
than 1% of the delay, transition by more than 5%) is named, with its fitted C(V) and Miller
capacitances. At the fast corners and below 1.00 V this names the output stage in most cases.
There the output's node is within tolerance at its input, and its NNLS-fitted C(V) sits at 0 fF on
some knots (see *Corners*).

**Planted model faults** (a patch in `tests/faults/` applied by the test to a copy of the package,
never a switch of the product; see *Planted faults* under `ifstac emit`): the copy's `ifstac
validate --cells C --per-family 1 --loads 1 --csv F` builds the wrong model into a build folder
of its own and checks it against direct ngspice of the kit's netlist, and the test reads its
cases. It must fail on value: a finite error above the bar on the arcs the fault touches, while
the arcs it does not touch pass. A model that gives no output edge at all is its own outcome,
`no edge`, and does not count as caught (`tests/sim/test_calc_validate.py`).
- `miller-x1000.patch`: the model builder writes sg13g2_dfrbp_1 CLK:Q:rise with its output
  Miller capacitance x1000: that arc fails (errors in the thousands of %), the other five pass.
- `length-2x.patch`: the model builder takes sg13g2_dfrbpq_2's tables from a copy of its
  netlist whose Q pull-down has twice the length (checked against the kit netlist): CLK:Q:fall
  (18%) and RESET_B:Q:fall (22%) fail, and so does CLK:Q:rise (7.3%), through the doubled gate
  capacitance that slows net1's fall.
- `wrong-q-state.patch`: only the output-stage table I(Vint, Vout) taken from the twin
  arc built in the opposite stored state. **It plants nothing on these
  cells**: every sampled cell's output stage is a static inverter with no input
  held by the stored state, so its DC sweep is one deck in both states and the twin
  arcs' tables are the same, bit for bit (the test checks it on sg13g2_dfrbp_1's four CLK
  arcs); the planted model is the built one and validates. The state lives in
  the slave latch's stage: taking that table from the opposite state makes the
  model hold its old value (`no edge` on every CLK arc), which is not a catch by
  value either. See UNMET.md.

### `ifstac emit --spice` and `ifstac validate --playback`

`ifstac emit --spice --cells sg13g2_dfrbp_1 --out D` writes each cell's CSM
for ngspice: `D/<cell>_<corner>.csm.sp` and, beside it, a folder
`D/<cell>_<corner>.csm/` of table files (`ifstac/csm/spice.py`; the file's
header comment says all of this too).

- **One subcircuit per arc**, `<cell>__<PIN>_<OUTPUT>_<edge>` (e.g.
  `sg13g2_dfrbp_1__CLK_Q_rise`), each with the kit cell's ports in the kit's
  order, because each arc's chain was built in its own previous state. Its
  `.ic` sets that state on the chain nodes and the output; ngspice renames a
  subcircuit's `.ic` to the instance and applies it to the operating point
  before `.tran` (run without `uic`). The related pin may then move; the other
  inputs are assumed held. Instantiate as the kit cell:
  `Xff Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1__CLK_Q_rise`.
- **Inside**, the ODE of `dcalc/csm.py`, every voltage taken from the cell's
  VSS port: per chain node and the output, an XSPICE `table2d`/`table3d`
  current source (`table.cm`, shipped with ngspice 45) reading the model's own
  table, I(inputs..., V(node)) into the node; its C(V) (5 knots, piecewise
  linear, constant past the rails) in charge form: a B source gives
  Q(V) = integral of C dV as a voltage across a 1 fF sensor capacitor whose
  current an F source draws from the node; the Miller capacitances one-sided
  as fitted (a capacitor to an E-source copy of the neighbour: the current
  enters the node, the neighbour is not loaded); the output's Miller
  Cm(V(out)) to Vint as a B source Cm(V(out)) x d(Vint - Vout)/dt, the
  derivative read from a 1 fF capacitor (not a charge: Cm depends on a
  voltage other than the one it integrates); each input's receiver C(V),
  measured in the arc's state, in charge form; a 1 Tohm leak on ports the arc
  does not use (Q_N in the Q arcs, VDD: the model draws no supply current).
- **Tables** (format of the ngspice manual's table2d/table3d: sizes, axes,
  then rows of x for each y, blocks per z; x, y, z are the model table's axes in
  order). ngspice 45 interpolates the values bilinearly/trilinearly (ENO only
  for the derivatives) and clamps past the grid's edges, which is exactly
  `ifstac.csm.tables.Table`: a test feeds off-grid and out-of-grid voltages to
  a real 2-D and 3-D table and finds the Python value to 1e-5 of the table's
  largest current. **Paths**: ngspice resolves the relative `file=` names against
  the top-level deck's folder (or the current folder), not the included
  file's: put the deck beside the `.sp` (as the playback runs do: the run
  folder gets hard links to the `.sp` and its tables), or set
  `NGSPICE_INPUT_DIR` to the `.sp`'s folder.

`ifstac validate --playback` runs every case of `validate` (same arcs,
families, loads, and the same direct decks: the Runner's cache serves both; the model's own
history of the related pin only, not `validate`'s second one from the held pin)
through the arc's subcircuit (`ifstac/playback.py`, `decks/playback.sp`):
the pin follows the waveform from t = 0 under a 2 ps step (calc's LSODA
maximum step), the other inputs are held at the arc's state, the output
carries the load; an output not settled within 2% of its rail is run 4x
longer, as calc does. Same 5% bar, same report, plus the playback against
`calc` on every case (the same ODE, so this checks the writer).
A planted fault, `tests/faults/spice-cap-x10.patch` applied to a copy of the package, makes its
subcircuit writer give every output ten times its C(V); the copy's `validate --playback` must
fail on value on every arc of sg13g2_dfrbp_1 (`tests/sim/test_playback.py`).

Measured on an earlier version, not re-run with today's models (`UNMET.md`: before the walk
into each arc's previous state through its related pin's own edge, the release arcs of issue
48, the state groups and issue 54's settled runs; the bar it is held to is 5% on every case)
(`reports/playback_typ.md`, `ifstac validate --playback --per-family 2 --loads 2 --jobs 3
--report reports/playback_typ.md`; 480 cases, 30 arcs of the six cells): every case within 5%
then; worst delay error 3.84%, worst slew error 4.27%, medians 0.43% / 0.21%; playback against
calc at most 0.46% over delay and slew (median over arcs 0.22%). What CI runs today is
`tests/sim/test_playback.py` (sg13g2_dfrbp_1 and sg13g2_dllrq_1, one case a family and load,
each within 5% and within 1% of `calc`). From an empty build folder the command took 39.8 min with
`--jobs 3` (the six model builds included) on the 8-core machine while other
jobs kept its load near 12. Behind 2 kohm (the committed RC-tail clock,
pi load), the playback's pin is charged through its receiver C(V): delay
303.3 ps against 309.4 ps direct (-2.0%), slew +0.2%.

### `ifstac emit --lib --sdf`

Writes `OUT/ifstac_<corner>.lib` (default `build/lib`) for the six sequential
cells and sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_mux2_1 (less those the
left-out table names at the corner), from their CSMs. The
header's units, thresholds, slew derate, `nom_*`, operating conditions and the
delay template's index values are read from the kit's shipped file of the
corner, with `voltage_map` for VDD and VSS. Per cell: area from the kit's LEF;
`pg_pin`s; pins with `capacitance`, `rise_capacitance`, `fall_capacitance` and their
`_range`s over every state (below), `clock : true`, related power and ground pins; `ff`
(with `clear_preset_var1/2` where a cell has both, from the model's own
answer), `latch`, or for the clock gate `clock_gating_integrated_cell`,
`statetable`, the internal node and the `clock_gate_*_pin` attributes; the
function from the kit's Verilog model (checked: below); `leakage_power` per stable state with
the `when` of `worst` and `cell_leakage_power` (the mean of the states); one `timing` group per related
pin and `timing_type` (`rising_edge`, `clear`/`preset` swapped on a
complementary output, `falling_edge`, `combinational`), a `test_cell` for the
scan flops (their behaviour with scan enable tied off, `signal_type` on the scan
pins and outputs), and timing groups whose `cell_rise`,
`cell_fall`, `rise_transition`, `fall_transition` come from integrating the CSM
over the template's 7 transitions x 7 loads. Attributes are written in a fixed
order with fixed precision; a test checks that two runs write the same bytes.
One-cell samples, full check and power grids: `samples/ifstac_typ_sg13g2_dfrbp_1.lib` and
`samples/ifstac_typ_sg13g2_slgcp_1.lib` (`ifstac emit --lib --checks spice --cells C --out DIR`, the
file renamed; about 10.5 min each on 4 cores, most of it the full check tables). `emit` no longer
writes sg13g2_slgcp_1 at typ (its CLK->GCLK rise misses under a CLK held still, *How the previous
state is entered*): its sample stays as a sample of the format (the clock-gate group Yosys reads),
not as a library to time with.

**Pin capacitance over every state** (`ifstac/pincap.py`). A pin's charge depends on the
state it switches from: sg13g2_nand2_1 A rising draws 2.33 fF with B low (Y holds) and 3.63 fF
with B high (Y falls with it, its gate-drain charge counted twice), typ. STA loads a driver with
the receivers' Liberty capacitance, so the value written is the charge of the state in which
the pin's output switches, as on a timing path, not that of the state in which it holds (the
first libraries wrote 2.25 / 2.27 fF, the quietest state's, and OpenSTA timed ORFS's gcd 13%
early against SPICE). A transient per cell, a *move tour* (one per group of the cell's inputs with
at most 120 changes: sg13g2_sdfbbp_1's 480 in six decks of 13-25 s), makes every single input change
between stable states once (sg13g2_dfrbp_1: 36, sg13g2_sdfrbp_2: 240), 2 ns apart, each a ramp
of Liberty transition 100 ps from an ideal source (scaled with the corner), each output loaded
by the delay template's smallest load; a change's capacitance is the charge the pin's source
delivers while the pin crosses 2% to 98% of VDD (the receivers' window), over 0.96 VDD, by
`.meas tran INTEG` (20 ps steps; 5 ps steps move the nand2_1 values by at most 1%). Written:
`rise_capacitance` / `fall_capacitance` the greatest over the states (STA's max paths),
`rise_capacitance_range` / `fall_capacitance_range` (least, greatest), which OpenSTA takes on
max and min paths, and `capacitance` the mean of the two greatest, as the kit's file (there the
mean of rise and fall). The tours of the eight typ cells take 2 min on 2 cores. The CSM's
receiver (`path`, `sdf`, `calc --drive`) stays the C(V) of the pin's quietest state, measured
unloaded, so it does not agree with the written value: it is the curve of one state, which the
tour's single numbers cannot replace (a receiver per state is not built). `tests/sim/test_pincap_direct.py`
checks every input pin and edge of the typ library against separate direct decks (a walk into
the state, the ramp, 2 ps steps, the charge from the waveform): in every state for nand2_1, in
the tour's least and greatest states for the other cells; the written ends are within 4.8% of
them (median 0.67%, 84 ends), bar 10%. The nand2_1 A range is (2.33, 3.63) fF rising and
(2.37, 3.79) fF falling; the kit's file has (2.60, 3.20) and (2.49, 3.32).

**Every state** (`ifstac/csm/states.py`). An arc exists in every stable state from which its
pin's change switches the output its way, and its timing can depend on the side inputs:
sg13g2_dfrbp_1's RESET_B->Q fall takes 742 ps with CLK high and 606 ps with CLK low (+22%)
at the template's largest transition (2.5074 ns) and smallest load (1 fF), direct ngspice.
So `build` runs each arc's state run in every state it exists in, then a *screen*: each
state run directly (from `.ic` of its own state run) at two opposite corners of the delay
template, the largest transition into the smallest load and the smallest transition into
the largest load, the arcs of one input event sharing the runs. States whose four numbers
(delay and slew at both corners) are all within 2% (or 0.5 ps) of a group's representative
join it; the arc's own (quietest) state leads the first group, the others are taken slowest
first. One CSM is built per group, in its representative's state (`state_arcs` in the model
file). The library's default timing group (no `when`) holds, at every index point, the
greatest delay and the greatest transition over the groups; where there are several groups,
each is also written as a group of its own with `when` and `sdf_cond`, a condition over the
side inputs: exactly the settings of its states, false in every other (a minimal sum of
products; where the inputs alone cannot tell the groups apart the outputs are added, with the
settings no state has as don't-cares). On dfrbp_1 the reset arcs split into `CLK` and `!CLK`;
on sg13g2_sdfbbp_1 the SET_B arcs into four (CLK and RESET_B) and its RESET_B arcs into two
(whether the master latch holds a 0). OpenSTA reads the result with no warning; without case
analysis it times an arc by the worst of its groups, which the default equals, and with
`set_case_analysis` on CLK by the matching group. The SDF's plain `IOPATH` takes the greatest
over the groups too, and each group has a `COND` `IOPATH` (its `sdf_cond`) with its own
values; OpenSTA annotates every arc of pipe4.v's cells from them (`tests/sim/test_emit.py`).

**Non-unate arcs.** (sg13g2_mux2_1, the sample's non-unate cell, is left out of the typ and
slow libraries: its S->X CSM misses on unseen waveforms, 5.21% and 6.31%, `UNMET.md`; what follows is what `emit` writes for it, which the tests read from
its left-out tables.) A combinational arc exists from both edges of its pin where the side
inputs say so: sg13g2_mux2_1's X rises from S rising with `!A0&A1` and from S falling with
`A0&!A1`. Its states from both pin edges are screened alike and never share a group (a CSM
is built for one input edge), so S->X has four CSMs. The library writes the default group
`non_unate`, each entry the greatest of the four tables of its edge at that index point, and
one group per condition holding both output edges: `!A0&A1` `positive_unate`, `A0&!A1`
`negative_unate`, as the kit's file does; `report_dcalc` times all four edge pairs.
`ifstac emit --lib --compare --grid small --cells sg13g2_mux2_1` runs the kit netlist directly
in each state: at 0.0966 ns and 23.4 fF, X rises 177.6 ps after S rises (`!A0&A1`) and
212.1 ps after S falls (`A0&!A1`), X falls 201.5 ps after S falls and 232.1 ps after S rises,
so the default holds the slower of each pair. The same command checks each of the four edge
pairs in its own state and the default from both S edges against the greater run: every S->X
group within 2.50% in delay and 1.68% in slew (bar 5%); 40 s on 6 cores from an empty build. Internal power
is measured in every state (below), and each timing check's table entry is the largest over
the check's states at that index point (the worst-state search runs at every point).

`--compare` (`ifstac/compare.py`) has OpenSTA read it (`ifstac/sta/read_lib.tcl`:
no warning), then checks it by value in two ways, and exits 1 if either fails:

- **Per arc, against direct ngspice** (the tight check). For every CSM arc of the
  emitted cells, `report_dcalc` (`ifstac/sta/dcalc.tcl`) with the emitted file
  against a direct transistor-level ngspice run of the kit netlist (the arc's
  previous state, then a linear ramp of the same Liberty transition at the pin and
  the same capacitor on the output, 2 ps step: `ifstac/csm/direct.py`). The points
  lie on the delay template's index, so OpenSTA does not interpolate: input
  transitions 0.0966 and 0.3294 ns, loads 0.0234 and 0.0648 pF at typ (the
  template's 2nd and 4th points), 4 points per arc. The rise and fall input
  transitions are set apart (`set_input_transition -rise 0.0966 -fall 0.3294`, and
  the other way round), so a table looked up from the wrong input edge shows. An
  arc is matched by output pin and output edge: of OpenSTA's lines for that edge,
  the one from the input edge that really causes it (the cell's function), else
  the one OpenSTA has. **Bar: 5% on delay and on output slew at every point** (the
  CSM's own validation bar: the tables are CSM integrations under ramps). An output
  edge OpenSTA does not time at all is reported as `no arc`, an outcome of its own; a point
  whose delay or slew is not a number (OpenSTA printed no `Slew` line for the edge, or a
  reference run gave none) is `not measured`, another, and fails the gate whatever its place
  among the arc's points (`ifstac.leftout.worst_abs`; `tests/fixtures/c-unmeasured-slew`).
  The ten default cells at typ (`ifstac emit --lib --compare --grid small --checks spice
  --report reports/emit_typ.md`): eight written (UNMET.md's left-out table keeps
  sg13g2_sdfbbp_1 and sg13g2_mux2_1 out at typ, below), 42 default and conditional groups,
  168 points, every one passes; |delay error| worst 2.76% (sg13g2_sdfrbp_2 CLK->Q rise),
  median 0.22%; |slew error| worst 2.08%, median 0.12%. The two left-out cells' tables,
  measured the same way (`BUILD/leftout/`): mux2_1's 18 groups pass (within 2.50%; its miss is
  on unseen waveforms), and sg13g2_sdfbbp_1's SET_B->Q_N fall fails on slew in its groups with
  RESET_B low too (set and reset both asserted), -5.73% and -7.59%, and so its default group
  -6.32%: the row that keeps it out. Before tables were taken in every state (one group each,
  44 arcs) every arc passed, each against its own state alone.
- **Against the shipped file** (the loose check): `report_dcalc` with each library
  over every arc at input slews 0.05, 0.3, 1.0 ns and loads 0.002, 0.02, 0.1 pF;
  the median |delay error| over all points at most 25%, per-arc medians printed.

Without a fault it then maps two counters (`tests/cases/counters.v`, one with
an enable in front of the flops) with Yosys `dfflibmap -liberty` and
`abc -liberty` against it and simulates RTL and mapped netlist side by side in
Icarus Verilog (`ifstac/synth/`): `reports/emit_typ.md`. ABC needs a buffer in
the library, so sg13g2_buf_1 is among the default cells.

**Planted faults** are patches kept with the tests (`tests/faults/*.patch`), never switches of
the product: the command line has no fault option. A test copies the package (with `UNMET.md`
and `tests/cases`, which `emit` reads), applies one patch to the copy with `patch -p1` (each
patch's first lines say it is a deliberate test bug; a patch that no longer applies fails its
test), runs the copy's command in a build folder of its own (the session's ngspice runs shared,
content-addressed, so a deck the patch changes runs under a key of its own; model files copied
only where the patch leaves model building alone), and judges what the copy wrote with the
product's own check (`tests/conftest.py`: `patched_copy`, `copy_build`, `CopyRun`; a test
module starts all its faults' copies at once, so that they run side by side). CI
applies the same fixed list of twenty-two on every run: the four below, the three model faults
and the playback fault (above), the eight check and leakage faults (*Check and leakage entries
by value*), a netlist naming a transistor model the kit lacks (`unknown-model.patch`: the
copy's `build` exits 1 with one line naming the failed deck and writes no model), a bench
that loads `mos_tt` at every corner (`bench-mos-tt.patch`, *Corners*), four of the SDF
writer (`sdf-*.patch`, *SDF*), and sg13g2_dllrq_1's latch enable inverted
(`latch-enable-inverted.patch`, *Functions and storage groups*). The Liberty
faults are written by the copy's `emit --lib --grid small --checks spice --cells
sg13g2_dfrbp_1,sg13g2_inv_1`, and the per-arc check against direct ngspice
(`tests/sim/test_liberty_faults.py`) must catch each **by a finite error above the bar on the
arc it touches** (a reader, parser or simulator error, or `no arc`, is not a catch), every
other arc passing:

| patch | what the copy's writer does | caught (sg13g2_dfrbp_1, sg13g2_inv_1 at typ) |
|---|---|---|
| `rise-fall-swap` | writes sg13g2_dfrbp_1 CLK->Q's rising-output tables as `cell_fall`/`fall_transition` and its falling ones as `cell_rise`/`rise_transition` | dfrbp_1 CLK->Q: rise delay -14.1%, slew -25.1%; fall delay +15.3%, slew +33.7% |
| `unit-x1000` | writes sg13g2_inv_1's `cell_rise` in ps under the ns `time_unit` | inv_1 A->Y rise: delay +99877% |
| `wrong-sense` | writes sg13g2_inv_1's `timing_sense` as `positive_unate` | inv_1 A->Y (timed from the other input edge): rise delay +77.9%, fall delay +88.0% |
| `length-2x` | builds sg13g2_inv_1's model from a copy of its netlist whose Y pull-down has twice its channel length (into a model file of its own) and writes the Liberty from it; checked against the kit netlist | inv_1 A->Y fall: delay +9.8%, slew +18.7% |

Every other arc of the compared cells passes under each fault.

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
exists (e.g. D rising into a flop whose Q is 0), each table entry takes the one
with the largest value at that index point (the worst-state search below, run at
every point: the worst state at one point need not be the worst at another), and
the side-input literals every one of those states shares are the group's `when`
(with the same condition as `sdf_cond`, e.g. `SCE` / `SCE == 1'b1` on SCD). A
check is written as one group: `when` groups per state group, where a check's
states differ, are not built (a row in `UNMET.md`). Setup/hold/recovery/removal tables are over the
kit's `CONSTRAINT_4x4` index (constrained x related pin transition, template
`ifstac_constraint`), pulse widths over its `mpw_CONSTRAINT_4x4` index. The
criterion is also written in the library's `comment`. Emitted: setup/hold on
D, SCD, SCE (flops), D (latch), GATE, SCE (clock gate); recovery/removal on
RESET_B, SET_B; min_pulse_width on CLK (high and low), GATE_N (low), RESET_B and
SET_B (low). The ramps are ideal linear ramps, so no `normalized_driver_waveform`
is declared. The decks print every 5 ps: `bench/check_step.py` repeats five of the
dfrbp_1 bisections (setup, hold, recovery, removal, CLK pulse width at 60 ps
slews) with a 1 ps step and finds the same values (each within the 1 ps
tolerance; here identical to 0.1 ps). A deck ends 1 ns after the later edge's
ramp (three times a CLK->Q that may pass; an output not back at a rail by then
fails): the worst-state searches of sg13g2_sdfbbp_1 and sg13g2_dllrq_1 give the same values, bit for bit,
as with the 2 ns they ran before (the check models' training bisections keep 2 ns). Every run of
a check walks into the same state the same way, so `emit` runs that walk once per state (a
*snapshot* deck, the check deck's own walk up to the time the state is ready) and starts each
check deck there by `.ic` on every node: the 72 checks of the six cells at one index point come
within 0.66 ps of the walked decks' (under the 1 ps tolerance), for 16% less ngspice time
(101 snapshot decks included; a test repeats one setup both ways). `emit`'s searches are also
quicker than plain bisection, to the same answer (`constraint.Search`, `fast`): the far failing
end is run only if the answer comes within 1 ps of it; where the pushout is known on both ends
of the bracket (or on the two passing runs nearest the edge), the next run goes where the log
of the pushout, linear in x, reaches 10% (a run that would leave the same end in place a third
time aims 0.5 ps past the estimate); a state taking over the lead in the worst-state search
steps up from the old leader's value by 4, 16, 64 ... ps. Measured on the six cells' 72 checks
at one index point: 1,216 runs for 1,386 (and each run shorter by its walk), every value within
0.77 ps of the plain search's; a unit test checks both on a synthetic metastable pushout. The
check models' training bisections and the CSM's own keep the plain search (their runs are
their training data), and so do `supply` and the references of `bench/report_checks.py`.

**Check and leakage entries by value** (`ifstac/check_values.py`, `tests/sim/test_check_values.py`).
CI reads back every timing-check and leakage entry of the library it writes and judges each by
runs made for the purpose, not the runs the entry came from. A check entry `v` is *bracketed*:
the check's decks run at `v + d`, d = max(5 ps, 5% of |v|), in every stable state the check
exists in, and at `v - d` in its first state, each deck walking into its state by input steps
(where `emit` starts from a snapshot by `.ic` and searches), each judged by the criterion above
against its own far-apart reference. The entry passes when every state passes at `v + d`
(enough in the worst state) and some state fails at `v - d` (not more than d too large); the
other states run at `v - d` only where that still turns on them (every state passed at `v + d`
and the first passed at `v - d`), so the verdict is the one that running every state at both
values gives, with fewer runs. Its `when` must be the condition its
states share, and every check the cell has must have its table. The bracket shares the deck
template and the criterion with the bisection it checks; the values of the issue's case
(`tests/fixtures/c-check-values`: a transistor-level bisection of every check of sg13g2_dfrbp_1,
sg13g2_dllrq_1 and sg13g2_slgcp_1 made outside this project's code, at the index point CI writes)
are compared with the same bar: all 16 within it (largest difference 3.9 ps, dfrbp_1 D hold
rise, -43.7 ps written against -39.8 ps). Each `leakage_power` is set against its state's own
`.op` (`ifstac/decks/op_state.sp`: ideal DC inputs, one sg13g2_inv_1 on each output as the
leakage bench has, the stored state seeded from a check deck's walk, not from the leakage
tour), `cell_leakage_power` against the mean of those, bar 5%; a `when` that names no state or
two, a state without its group, or a missing `cell_leakage_power` fails. On the library CI wrote
before issue 54, which still held sg13g2_dllrq_1 and sg13g2_slgcp_1
(`python3 bench/check_values.py OUT/ifstac_typ.lib --build BUILD --jobs 6`,
`reports/check_values_typ.md`, 519 ngspice runs, 63 s on 6 processes with 2 more cores busy): 52 of 52 check entries
and 110 of 110 leakage entries pass (leakage within 0.01%). CI now brackets the written library's
entries and those two cells' check tables as `emit` writes them (`tests/sim/test_check_values.py`,
`held_out`: the issue's case names their checks); their leakage is no longer written. The default-grid library CI writes
(`tests/sim/test_default_emit.py`: sg13g2_dfrbp_1's setup, hold, recovery and removal from its
check model at all 16 index points, its pulse widths by bisection at 4) is judged the same way:
108 of 108 check entries and 24 of 24 leakage entries pass (`bench/check_values.py` on that
file, 423 runs, 178 s on 6 processes with 2 more cores busy). Eight planted faults, each a patch in `tests/faults/`
applied to a copy of the package whose `emit` writes the library (*Planted faults*),
are caught on every entry they move by more than twice the bracket, on sg13g2_dfrbp_1 and
sg13g2_dfrbpq_2 (sg13g2_dllrq_1 until the typ library left it out): every check x2, every check and pulse width x1/2, every sign flipped, setup and
hold (recovery and removal) written under each other's name, `rise_constraint` and
`fall_constraint` swapped, the least state's value taken for the greatest (four pulse-width
entries move 15-39 ps and fail; the setup and hold checks there have one state), every
`leakage_power` x1000, and `cell_leakage_power` written as the least state's (-12.0% on
dfrbp_1, -10.0% on inv_1). The leakage bench's load: the written leakage includes the gate
leakage of the sg13g2_inv_1 on each output (sg13g2_inv_1 `!A&Y`: 66.09 pW written, 40.66 pW for
the cell alone, 43.54 pW in the kit's file, which is near the cell alone); the written values
of sg13g2_inv_1 and sg13g2_dfrbp_1 lie 25.4 pW above the cell alone in the case's states.

**Timing checks through the CSM** (`emit --checks csm`, the default; `--checks spice` is the
transistor bisection above, kept as the reference). Setup, hold, recovery and removal are
found by the same bisection and the same criterion, on runs of a *check model* of the cell
instead of ngspice (`ifstac/csm/checkmodel.py`, integrated by `ifstac/dcalc/checks.py`);
min_pulse_width stays on ngspice. A check drives two pins and judges an output, so its model
carries the data pin's chain into the storage node, the clock's chain and the storage loop
(the master latch's keeper regenerating a half-written value is what pushes CLK->Q out). In
sg13g2_dfrbp_1 the master node net6 is fed by a transmission gate from Db (gated by clkneg
and clkpos) and a clocked keeper from net4: as one stage its table would have five axes. So
the tables are taken per *transistor group*, not per node, each one `.dc` deck
(`decks/group_dc.sp`, the group's transistors alone) of at most three axes (5 mV grid in
1-D and 2-D, 30 mV in 3-D); at DC the groups' currents into a node sum to the node's current
exactly, so the split adds only interpolation error. Every net that moves is integrated,
stack nets too: solved at DC they dropped the keepers' charge sharing with net6, and setup of
D falling came out 8-9% (10-14 ps) short; integrated, within 1 ps. C(V) per node and a
Miller capacitance per neighbouring pair, piecewise linear in the voltage across it (9
knots), are fitted by NNLS on the transistor bisections of the check at three training
transition pairs, (0.04, 0.04), (1.8, 0.25) and (0.25, 1.8) ns, none an index point: with
constant Miller capacitances clkneg's came out 3% low under a slow clock and setup at a
2.5 ns clock 3-4 ps long. A node the training moves by coupling alone (a stack net between
two off transistors) has leakage-level table currents, so its fit sees the ratios of its
capacitances but not their scale: sg13g2_dllrq_1's net61 came out at 2e-20 F against
1.1-1.5 fF, drained at 0.27 V/ns, and put recovery and removal of RESET_B at (2.5 ns, 2.5 ns)
5.2 ps off. So each node's C(V) is also measured, by a ramp of its own transistors across the
rails and back with the rest held at the rest point (the conduction current cancels between
the two ramps; 0.1-1 ns ramps and 1 or 0.25 ps steps agree to 1 aF); a node whose table
current is under 1% of its measured charging current is fitted with its ramp and scaled to it
(net61 only, of 414 nodes; the next is at 14%). One model serves a *family* (the checks of a cell that move the
same two pins with the other pins at the same levels: setup and hold of D with RESET_B = 1).
The integrator is TR-BDF2 over several driven pins and N-D tables (rtol 1e-3, atol 0.1 mV:
1e-5 changes no value), in numpy and compiled by numba (`ifstac/dcalc/checks_jit.py`, the
same steps, 7 ms a run; numba's compile cache sits in `ifstac/dcalc/__pycache__`); each
check's reference delay is the model's own far-apart run.

`reports/checks_typ.md` (`python3 bench/report_checks.py`) compares every cell, check type
and side at 4-16 index points (330 points; 16 for every check of sg13g2_dfrbp_1) with the
transistor bisection in the same state and slews: **330 of 330 within max(5%, 2 ps)**,
|error| median 0.69 ps, worst 8.28 ps (sg13g2_dfrbp_1 hold of D rising at (2.5 ns,
0.0186 ns), bar 15.08 ps). Cost: 0.11 s and 15 CSM runs per point against 41 s of ngspice;
but building the 22 models of the six cells takes 3,606 ngspice runs (2,520 of them training
bisections, 414 capacitance ramps), so a check table of 16 points costs about a third of its
transistor bisection,
and a table of one point (`--grid small`) more: the tests emit with `--checks spice`.

**Internal power** (`ifstac/power.py`): per CSM arc, in every state it exists in,
a direct transient at the first, middle and last points of the delay template's
transitions and loads (template `ifstac_power`, 3x3), started in the state by `.ic`
from the arc's state run 1 ns before the edge (a walk left a 0.3 pF load still charging
from its last step when the edge came: RESET_B->Q with CLK and D high then read 635 ps
for 891 ps). The energy drawn from the cell's own supply from the edge to the window's
end, less the leakage of the state the event leaves the cell in over the same time, less
C*VDD^2 on a rising output (the load's share, which a tool adds as switching power).

*What is subtracted, and why.* After the edge the cell is in the state the event leaves it
in, whose leakage STA adds on its own (`leakage_power` with that state's `when`): so that
state's own `.op` current (its leakage map, `ifstac/leakage.py`) times VDD is subtracted,
not the current before the edge. The two differ: sg13g2_nand2_1 draws 0.090 nA with
A = B = 1 and 0.053 nA once B has fallen (typ); a baseline from before the edge adds their
difference times the window to the event, more with each doubling.

*The window.* It starts once the ramp is over and the output stays within 1% of VDD of
its rail to the run's end, and doubles while doubling it adds more than 1% of the cell's own
energy in it (the supply energy less C*VDD^2 on a rising output), or 0.1 fJ where that is
more, or any later doubling within the run does. The 1% is not of the supply energy: on a
rising output into 0.3 pF the last 1% of the swing still draws C*0.01*VDD^2 = 4.3 fJ (typ)
after the output is within 1% of VDD, under 1% of the 432 fJ the load takes but 17% of
sg13g2_dfrbp_1's CLK->Q internal energy; a bar on the supply energy closed the window there
and wrote 21.6 fJ for 25.9 fJ. An earlier window also waited for
the supply current to come within 50% of the larger of the currents before the edge and at
the run's end: after B falls on sg13g2_nand2_1 (A = 1), the stack node between the two
n-channel transistors charges through A's transistor in weak inversion, and the supply
current falls like 1/t (111 nA 1 ns after the edge, 1.1 nA at 39 ns, 0.32 nA at 164 ns,
against 0.053 nA in `.op`), so the current stays above half of the run's last current for
the last third of any run, the window always ended past half the run and could never be
doubled, and `ifstac emit --lib` stopped there at typ. Such a tail draws the same energy
over every doubling of the time (0.035 fJ on that run, against 7.3 fJ of internal energy),
until the node reaches its `.op` value microseconds later; the window closes where a
doubling adds less than the bar, and the tail after it is not counted. A run too short
for the window (the output not at its rail, or the run shorter than twice the window) is
run again with a 4x longer tail (first tail 2.5 ns + 60 kohm x C), at most three times,
then fails naming its deck, the state, the supply current at the run's end and the
leakage it was compared with. The fixed 2.5 ns window of the first version closed
before a 0.3 pF output had settled: 0.6-12 fJ where the settled energy is 26-35 fJ, and
negative values on sg13g2_slgcp_1. The default `internal_power` group holds the greatest
energy over the states at each point; states whose tables differ by more than 2% (or
0.1 fJ) are grouped as the timing arcs are, each group written with its `when`.
On dfrbp_1 RESET_B->Q fall at the first power point: 22.9 fJ in the arc's own state
(`!CLK&!D`), 31.1 fJ with `CLK&!D`, 34.0 fJ with D high. Values in the library's energy
unit (capacitive_load_unit x voltage_unit^2, pJ).

**SDF** (`ifstac/sdf.py`, `--sdf --netlist V`): SDF 3.0 for a structural
netlist of these cells: `IOPATH` per CSM arc (edge-qualified for clocked,
clear and preset arcs) from the CSM at the instance's actual load (the
receiver C(V) of every pin its output drives) under a ramp of the slew that
arrives there (propagated in topological order from 60 ps at the inputs), and
`SETUP`/`HOLD`/`RECOVERY`/`REMOVAL`/`WIDTH` from the emitted check tables at
the pins' slews. OpenSTA `read_sdf` reads it without a warning and annotates
every check and every cell arc (a test).

The IOPATH values against the design at transistor level (issue 57;
`tests/sim/test_sdf_reference.py`, in CI): `tests/cases/pipe4.v` simulated whole by ngspice 45
from the test's own deck (the kit's transistor netlists, `mos_tt`, 25 C, 1.2 V, the design's
own fanout, the primary inputs ideal ramps of 60 ps transition, 1 ps step) under a walk of its
inputs that makes each flop's Q rise and fall on the clock, clears it with CLK low and with CLK
high, and moves every gate input that is not tied. Each of the SDF's 56 entry edges (plain and
`COND`; u6's B is tied to 1'b1 and makes no event) is judged against the greatest delay the
design makes for it (50% to 50%), bar 5%; a value without an event, an edge the design makes
where the SDF writes `()`, and a plain entry below one of its `COND` entries fail. Measured:
all 40 flop entry edges within 1.61% (CLK->Q, CLK->Q_N, RESET_B->Q and ->Q_N, plain and both
`COND`s); `tests/fixtures/c-sdf-iopath` (the four flops' CLK->Q) within 1.61% of the case's
reference, and the test's reference within 0.05% of the case's. **Of the 16 gate entry edges
9 miss, up to -15.97%** (u6 A->Y rise, 20.74 against 24.68 ps; u2 -14.15% and -11.62%, u4
+6.61%, u3, u5 -5.5% to -8.0%): they are listed on `UNMET.md` (*SDF IOPATH entries that miss
their transistor reference*) and **still written**; the test fails on a miss not listed, on a
listed one that passes and on a listed error that moves by more than 0.5 points. The causes,
measured (`python3 bench/sdf_causes.py --build build --waveforms`), not mended: a gate's input
is a ramp of the propagated 20-80% slew, while the design's waveform has a slow last 20% (u2's
sg13g2_nand2_1 A->Y fall: 31.24 ps from the CSM under a ramp of the design's 20.6 ps slew, 34.62
ps under the design's own waveform, 34.22 ps by direct ngspice under it, 33.95 ps in the
design); and the slews come from receivers that are not the design's: sg13g2_nand2_1's A is
measured with B low (no Miller charge), so u1's output slew is 16.9/14.3 ps against 20.6/18.7
in the design, and sg13g2_inv_1's A (a Miller peak of 8.3 fF under the receivers' 100 ps ramp)
makes a flop's Q slower than in the design (q0 rise 32.8 against 25.4 ps). Propagating the
CSM's own output waveforms instead of ramps (`bench/sdf_waveforms.patch`, applied by that
command to a copy) was tried: worst +15.78% (u4's inverter, behind the flop's slow Q), not
kept. Four planted faults of the SDF writer (patches on a copy, `tests/faults/sdf-*.patch`)
fail the test on every entry they move by more than twice the bar or empty or fill (every
IOPATH x2 and x1/2: all 56; rise and fall swapped: among others every flop's CLK->Q and every
RESET_B entry), and the plain IOPATH from the least state group instead of the greatest on
every plain entry it moves (below its `COND`); a swap that moves an entry by less than the
bar (sg13g2_inv_1's rise and fall are within 4.3% of each other) is not caught there.

**Functions and storage groups against the kit's Verilog** (issue 58;
`tests/sim/test_storage_functions.py`, in CI): every cell of the typ library CI writes, of the
left-out cells' typ groups (written by the same code; the typ library leaves the latch, the
clock gate, both scan flops and the mux out) and of the fast_1p65V library is read by the
project's Liberty reader and turned into a Verilog module by the test's own writer (each pin's
direction, each output's `function` or
`state_function` by Liberty's operator precedence, the `ff` with its clear and preset as levels
and `clear_preset_var1/2`, the `latch`, the clock gate's `statetable`) and simulated by Icarus
beside the kit's model of the cell (`sg13g2_stdcell.v` and its UDPs) under 3000 single input
changes drawn with a fixed seed: every output equal wherever the kit's is 0 or 1, and every
output moving. All 10 sample cells agree. `tests/fixtures/c-latch-map` (latch4.v, four
transparent-low latches with a reset, mapped by Yosys `dfflibmap` and `abc`, simulated beside
its RTL): four sg13g2_dllrq_1, MISMATCHES 0, 276 changes, with the latch taken from the left-out
typ groups, since the typ library CI writes has no latch (sg13g2_dllrq_1 is left out at typ:
`UNMET.md`). The latch written with its enable inverted (`latch-enable-inverted.patch` on a
copy) fails both: sg13g2_dllrq_1's Q differs in 545 of 3000 steps, and Yosys refuses the latch
("D latches with async set or reset are not supported").

`--grid small` computes the check and power tables at their index's first
point only; most tests emit with it. One test emits with the default grid and checks
(`tests/sim/test_default_emit.py`: `ifstac emit --lib --cells
sg13g2_inv_1,sg13g2_nand2_1,sg13g2_buf_1,sg13g2_dfrbp_1` at typ, in CI's build folder) and
checks that every point of every timing, check and power template of those cells is in the
file, every value finite, that OpenSTA reads it without a warning, and that the two power
points at which the default command once stopped (sg13g2_nand2_1 B->Y rise at (0.3294 ns,
1 fF), sg13g2_buf_1 A->X rise at (0.3294 ns, 0.3 pF)) are within 5% of runs of their own with
a fixed long tail (7.290 against 7.498 fJ, 4.154 against 4.156 fJ).

**The default command at every shipped corner** (`python3 bench/bench_emit_corners.py ROOT
--corners C [--jobs N]`, which runs `ifstac emit --lib --corner C` in an empty folder
`ROOT/C`; `reports/emit_default_corners.md`):

The report's table holds each corner's exit code, wall time, jobs, cells written and left out,
and ngspice runs; `--again` reruns a corner in its folder after a change of the code. Measured so
far, each from an empty folder on the 8-core machine while other runs shared it:

- typ: `ifstac emit --lib --build B --out O --jobs 6`: exit 0 in 119.1 min, 6,227 ngspice runs,
  8 of 10 cells written (sg13g2_mux2_1 and sg13g2_sdfbbp_1 left out, as `UNMET.md` lists), no
  OpenSTA warning; once more in the same folder after the power window's `C*VDD^2` bar
  (issue 36's last power change): exit 0 in 4.6 min, 3 new runs. Before the pin capacitances
  over every state; not run since.
- fast_1p65V: `python3 bench/bench_emit_corners.py ROOT --corners fast_1p65V --jobs 2` (five
  corners at once on the 8 cores): exit 0 in 140.4 min, 3,766 runs, 3 of 10 written as listed;
  once more after the power change: 40.9 s, no new run. Before the pin capacitances; not run since.
- slow, slow_1p35V, fast, typ_1p50V (`--jobs 2` each, the four at once with other work): killed
  unfinished after 3 h 55 min at 13,149 to 14,196 ngspice runs each, still in the timing checks, which at these corners come
  from the transistor bisection at every point for all but sg13g2_dfrbp_1 and sg13g2_dllrq_1 at
  slow and fast (the cells whose check models were compared with it there); not
  finished, so no exit code or wall time yet (`UNMET.md`).

### `ifstac path`

`ifstac path tests/cases/pipe4.v --against spice,sta` reads a structural
Verilog netlist (`ifstac/netlist.py`, lark grammar `netlist.lark`: modules,
scalar and bus ports and wires, escaped names, named-port cell instances of one
bit each (a net, a bit-select, a sized constant such as Yosys's `1'h1`), `assign`
of nets, selects, constants and concatenations bit by bit; a bus is split into nets
named `name[i]`, an escaped name loses its backslash; an unknown cell or port, an
unconnected input, an undriven or doubly driven net, a select off a bus's range, an `x`
constant, unequal widths and a combinational loop are one-line `file:line:` errors), finds
every flop-to-flop path (branching and reconvergent fanout give several per
endpoint) and times each for both edges of the launch flop's output, from the
launch clock's threshold crossing at its CLK pin to the capture pin's.
A netlist of more than 1000 paths is an error asking for `--worst K`: then
OpenSTA names the paths (`ifstac/worst_paths.py`, `sta/worst_paths.tcl`: with `--lib`,
the clock as below, `report_checks -path_delay max` and `min` from the flops' clock pins
to their data pins, K of each, one per endpoint), and `path` times those K setup and K
hold paths alone, each read back pin by pin into the netlist (a pin OpenSTA names that is
not on the net before it is an error naming OpenSTA's line); a hold path's OpenSTA arrival
is its `-path_delay min`. ORFS's gcd mapped by Yosys onto the typ library's cells
(`tests/cases/gcd/`, 565 cells) reads in 1 s; with `--worst 10 --clock-slew 80p --period 2.8n`
OpenSTA names ten setup paths through 41 gates each and ten hold paths through two.
`reports/design_typ.md` (`python3 bench/report_design.py --worst 10`, 6.8 min on 2 shared cores
with the cell models built) times their 40 path edges, each against its own ngspice deck (87
cells in a setup path's): the CSM within 2.0% (setup -0.1% to -1.5%, early; hold +0.2% to
+2.0%, late), OpenSTA with the written library within 7.5% (setup +5.7% to +7.5%, hold -1.2%
to -2.8%: pessimistic on both), with the kit's shipped file within 8.0% (hold +3.3% to +8.0%,
late: optimistic for hold). (The report's library was emitted before the tour was cut into
groups of inputs; the library of today's code, the same command on the same decks, gives the
same 40 values.) The path edge's side is named on a miss and in the table (`o`
optimistic: early on a setup path, late on a hold path; `p` pessimistic). With the pin
capacitances of the quietest state (before the tour) OpenSTA put its worst setup path at
2.33 ns; with today's it puts it at 2.72 ns against 2.54 ns in SPICE. CI times the worst setup and the worst hold path (`tests/sim/test_design.py`,
`--worst 1`). Every path edge is timed:

- **CSM**: the launch flop's CLK->Q model under the clock (a ramp of
  `--clock-slew`, or the rising edge in `--wave`), then each stage's model
  driven by the previous stage's output waveform (not a slew); each net is
  loaded by the receiver C(V) of every pin it drives (`receivers` of
  `dcalc/batch.py`'s cases), at the far end of `--wire pi:C1,R,C2` if given.
- **SPICE**: one ngspice deck per path (`decks/path.sp`) with the kit netlists
  of the launch flop, the stages, the capture flop and every other cell input
  on the path's nets, the same clock shape and wire: reset, D=1, a first clock
  edge (Q rises), D=0, a second edge (Q falls). A net or instance name that is not a
  plain identifier (Yosys's `dpath.a_lt_b$in0[14]`: `$` opens a comment in ngspice) is
  written as `e` and six hex digits of its hash before the name with each other character
  made `_`; a deck's name keeps the first and last stage and a hash of the rest past 60
  characters.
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

### `ifstac supply`: the lowest VDD that meets a clock

`ifstac supply tests/cases/rca8.v --clock 5n --against spice` does what
*Subthreshold CMOS Cell Library by 22 nm FDSOI Technology*, section 4.4, describes: it lowers VDD until a ripple-carry path just
meets a stated clock, and checks the answer against direct ngspice only
(`ifstac/supply.py`, `supply_report.py`, `supply_cmd.py`).

- **The designs.** `tests/cases/rca8.v`, `rca16.v` (and `rca2.v` for the tests) are
  written by `python3 bench/make_rca.py 2 8 16`: registered adders of kit cells, the
  operands, the sum and the carry out in sg13g2_dfrbp_1 flops. The kit has no full-adder
  cell; after the seed's adder (a half adder, then full adders whose carry is a minority
  gate), the carry ripples through one sg13g2_a21oi_1 per bit (an and-or-invert is the
  minority of the bit's operands and its carry in, so the carry's polarity alternates:
  `maj(a, b, c) = a21oi(c_n, nand2(a, b), nor2(a, b))`, `!maj(a, b, c) = a21oi(c,
  or2(a, b), and2(a, b))`); each XOR is the four-NAND XOR, inverted sums get an
  sg13g2_inv_1. A test simulates rca8.v with the kit's Verilog models on 403 operand pairs.
- **The critical path.** Every flop-to-flop path edge is timed by the CSMs at the top of
  the range (`ifstac path`'s CSM side: waveforms propagated stage by stage, receiver C(V)
  loads, ideal clock ramp of `--clock-slew` at both flops); those arriving within 80% of the
  longest stay candidates, and at every probed VDD the critical one is taken again. Side
  inputs sit at the values that sensitise each arc, which on the carry chain is the seed's
  worst case (A2 = 1, B1 = 0 at every a21oi: a_i != b_i; the other operand at 1 at the half
  adder); `--json` prints them (`side_inputs`). On rca8 the critical path at 0.75 V is
  ffb0 -> nand2 -> six a21oi -> the bit-7 sum XOR -> inverter -> ffs7 (11 stages); at 0.555 V
  it starts at ffb1 (launch fall) instead: the order of the candidates changes with VDD.
- **A probe** at VDD is the custom corner SECTION:VDD:TEMP (section and temperature from
  `--corner`): every cell of the design gets CSMs built there (the bench times stretched by
  the corner's time scale, below), the candidates are timed, and the capture flop's setup
  for the edge and slew that arrive is bisected on transistor-level runs (`ifstac.constraint`,
  10% CLK->Q pushout, the worst stable state). The check models of `emit --checks csm` are not
  used here: a search bisects about ten setups, one per probed VDD, and a check model costs
  about as much to build as three of them.
  Slack = clock - arrival - setup.
- **The search**: on an absolute 5 mV grid, the top (`--vdd-max`, default the corner's
  VDD) must meet the clock (else one line: nothing to search) and the floor (`--vdd-min`,
  default the lowest VDD at which the adders' path arcs validate) must fail (else: VDD_min
  lies below where those arcs hold, said in one line); then bisection to one grid step. VDD_min is
  the lowest passing grid point.
- **Printed:** every probe (critical path, arrival, setup, slack), VDD_min, the path there,
  and the seed's gate-sum estimate (its equations 18-20): the sum of each stage's cell's
  worst delay in `ifstac worst`'s bench at VDD_min (for the launch flop, over the
  transitions its clock causes).
- **`--against spice`:** the critical path as one transistor-level deck at VDD_min
  (`ifstac path`'s SPICE side, every time scaled), the CSM arrival's error against it (bar
  10%); a bisection of VDD with that deck alone (and the setup bisected on its slew), from a
  bracket 20 mV either side of the CSM's answer that widens until SPICE itself shows one end
  failing and the other passing; CSM - SPICE in mV (bar 20 mV); and `validate` of every arc
  on the path at VDD_min (one unseen waveform of each family, 5% bar; exit 1 above it).
- **`--degradation` / `--report MD`:** delay at VDD_min over delay at the top, per hop of
  the path (CSM path and path deck), and for every arc of every cell used in the worst bench
  (SPICE: `ifstac worst`'s transient of the arc's state and input change; CSM: the arc's
  model driven by that transient's pin waveform and loaded by the load inverter's receiver
  C(V)), each factor beside ngspice's; and each cell's worst-state leakage (`.op`) at both.

Measured (`reports/supply_typ.md`, `python3 bench/report_supply.py`, 43 min on 8 shared cores
with the first adder's models already built; 3,633 ngspice runs):

| design | clock | VDD_min CSM | VDD_min SPICE | CSM - SPICE (bar 20 mV) | CSM path vs path deck (bar 10%) | validation at VDD_min (bar 5%) |
|---|---|---|---|---|---|---|
| rca8 | 5 ns | 0.750 V | 0.755 V | -5 mV | -1.91% | 2.73% |
| rca8 | 25 ns | 0.555 V | 0.555 V | 0 mV | -0.68% | 1.60% |
| rca16 | 5 ns | 0.865 V | 0.870 V | -5 mV | -3.00% | 1.55% |
| rca16 | 25 ns | 0.600 V | 0.600 V | 0 mV | -1.52% | 1.38% |

The path slows by 3.9x (rca8, 0.75 V) to 18.6x (rca8, 0.555 V) against 1.2 V, CSM and SPICE
within 1.5% of each other. Per arc (every arc of the cells used, in the worst bench), the CSM's
delay factor is within 4.2% of ngspice's at 0.75 and 0.865 V; at 0.555-0.60 V sg13g2_a21oi_1's
A2 arcs are 5.1-6.0% low, and at 0.555 V sg13g2_dfrbp_1's RESET_B arcs are far off (+445%,
-13%: the fit failure described under the floor below; neither arc is on a path). The
worst-state leakage falls to 0.23-0.41x at 0.75 V. The seed's gate-sum estimate (worst-bench
delays, 5 fF loads) is 24-33% below the path's arrival: the path's stages drive their real
fanouts and see the real slews, not the bench's.

**The floor.** `python3 bench/supply_floor.py` validates every arc of the adders' cells at
0.50-0.80 V (`reports/supply_floor_typ.md`): the adders' path arcs (CLK->Q and every gate arc)
pass the 5% bar down to 0.55 V (worst 1.6% there) and fail at 0.50 V (35% on CLK:Q:rise), so
0.55 V is the search's floor for mos_tt at 25 C (`ifstac.supply.FLOORS`): the lowest VDD at
which the adders' path arcs pass, not a floor for a library. That sweep and the table above
were run from the model's own walk only, before `validate` also ran each case from the state
settled (issue 54), and were not run again: at 0.60 V CI now finds sg13g2_a21oi_1's A1:Y:rise
and A2:Y:rise 5.28% and 5.68% off from the state settled (`ifstac validate --corner
tt:0.60V:25C --cells sg13g2_a21oi_1 --per-family 1 --loads 1`; within the bar from its own walk),
two rows of the left-out table, so the floor may lie higher for a history of a gate input held still. Other arcs of the same cells miss
well above it (below), and `emit` at a custom VDD leaves out what misses there like at any
corner (`UNMET.md`, *Left out of the written libraries*: sg13g2_dfrbp_1 below 1.00 V). In this sweep (one load per
waveform) every arc of the cells passes down to 0.70 V; the full validation of sg13g2_dfrbp_1
(`reports/validation_tt_0p70V_25C.md` and the 0.80-1.10 V reports, 8 loads per arc) passes only from
1.00 V: at 0.70-0.90 V its Q_N slews are 5.2-7.1% fast at 5 fF, in the output stage (net5, Q_N's input, is within 0.8% of SPICE; Q_N's fitted
C(V) zigzags 0.62/1.23/0.32/0.00/0.44 fF over its knots, the fit trading it against the Miller
capacitance). Below 0.70 V sg13g2_dfrbp_1's Q_N rise slew is 5.0-6.2% off in the sweep, and its
RESET_B arcs' capacitance fit breaks at 0.55 V (271%: one knot of net5's C(V) took 185 fF,
where few training samples move fast enough to count). Tying the fit's sample threshold to the
time scale, or to each run's fastest rate, or smoothing C(V), mended the reset arcs but cost
the gates' pull-up arcs 3-11% at 0.50-0.60 V (or Q_N 5.5% at typ), so the fit is left as it is.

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

### What the libraries leave out: only models that passed are written, but one

A model that misses its bar at a corner is not written there, with one exception today:
sg13g2_nand2_1 at typ, whose B->Y fall misses by 14.50% from the state settled (B held low) and
which the typ library still writes, because every netlist CI times at typ is built on it
(`UNMET.md`'s first table; *Reports*, `reports/validation_comb_C.md`). `UNMET.md` holds, under its own
heading *Left out of the written libraries*, one machine-readable row per miss: the cell, the
arc (`PIN:OUTPUT:edge`, or `*`), the corner (a shipped one, a custom one as `--corner` takes it,
or `tt:<1.00V:25C` for every custom VDD below 1.00 V at mos_tt 25 C), the view, the figure that
missed (`validate`: the CSM against direct ngspice on unseen waveforms; `liberty`: the written
Liberty against direct ngspice at the template's index points), its bar, the measured error
and the command that measured it (`ifstac/leftout.py` reads it; a garbled row is one error line
naming its line).

One model per state group can miss where the group's states part. An arc whose states differ
by at most 2% in the build's screen (a ramp into a capacitor, at two opposite corners of the
delay template) gets one CSM, built in one
of them, that `calc` and the Liberty use in all. sg13g2_slgcp_1's CLK->GCLK fall is built with
GATE = 0 (state 010_1) and stands for four states; with GATE = 1 (110_1, the gate enabled, how
a running design uses it) and a resistive load the direct slew is lower: under
`tests/fixtures/c-typ-unseen`'s clocks (a copy of the case, every row run in CI) into
`pi:6f,800,15f` the CSM's slew is +5.27% to +7.31% off at typ and +4.70% to +6.84% at slow
(the same clocks scaled to 1.08 V), the delays within 0.7%, while against its own state it holds
(+1.71% at slow on the slow-tail clock: `python3 bench/clock_history.py --cell sg13g2_slgcp_1
--arc CLK:GCLK:fall --corner slow --wave tests/fixtures/c-typ-unseen/tail_f45_tau2n_fall.csv
--wave-vdd 1.2 --load pi:6f,800,15f`, and with `--state 110_1` +6.84%; the histories of CLK,
0.5 or 20 ns high before, give the same within 0.01 ps). The cell is left out at typ and slow
(rows in `UNMET.md`); splitting such a group by a screen with a resistive load is not done.
sg13g2_sdfrbp_2's CLK->Q rise misses +5.57% in slew under the case's slow-tail clock (1 fF,
typ): left out at typ.

- `ifstac emit` does not write a cell that has a row at the corner and view being written: a
  library with one of a cell's arcs missing would let STA time that path as free, so the whole
  cell goes. The header's `comment` names each left-out cell with its arc, figure and error, and
  `emit` prints one line per cell (`left out sg13g2_dllrq_1 at fast (schematic): ...`). A row
  whose cell is `*` writes no library (one error line, exit 1), as does a request whose every
  cell is left out. `emit --spice` writes no subcircuits for a left-out cell, and `emit --sdf`
  refuses a netlist with an instance of one (no SDF could time it), before any run.
- `emit --compare` measures the left-out cells' tables the same way as the written ones (as
  `emit` would write them, in `BUILD/leftout/`, which is not a library) and fails (exit 1) on a
  miss not on the table or a listed item that now passes ("passes now: remove its row").
  `validate` names each listed arc it measures, exits 1 on any point above the bar, and on a
  listed row that passes when run on its own command's cases. `path --against spice` exits 1
  naming each path edge whose CSM arrival, or OpenSTA's under a ramp clock, is more than 10% off
  its ngspice deck's.
- Setup, hold, recovery and removal come from the check models only where those were compared
  with the transistor bisection at that corner (`emit_cmd.CHECK_MODELS_COMPARED`: typ, six cells;
  slow and fast, sg13g2_dfrbp_1 and sg13g2_dllrq_1; `python3 bench/report_checks.py --corner C`,
  and a test reads those reports back); elsewhere `emit --checks csm` uses the transistor
  bisection for that cell, and the header says which cells came from which.
- CI gates on the fixed sample (`tests/sim/test_leftout_gates.py`, `tests/sim/test_kinds.py`):
  the CSM against direct ngspice on unseen waveforms at typ (every sample cell) and at
  fast_1p65V (the cells written there); the written typ Liberty against direct ngspice per
  timing group, the left-out cells' tables too; the shipped tables' median; pipe4's paths
  within 10%. Each fails CI on a miss not on the table, on a listed cell in a written library
  (typ and fast_1p65V), and on a listed item that passes on its row's own cases. On the
  measured items, one planted miss at 5.01% fails the gate naming it, alone, and 4.99% passes.

Corner by cell (`python3 bench/report_leftout.py`, `reports/leftout.md`): **left out** with the arc, figure and error of its row; written with the reports that measured it there: V, the CSM against direct ngspice on unseen waveforms (`reports/validation_C.md`, `reports/validation_comb_C.md`); L, the Liberty against direct ngspice at the template's index points (`reports/emit_C.md`; at the corners other than typ, made before every-state tables, a row in `UNMET.md`).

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

sg13g2_nand2_1 at typ is written although its `reports/validation_comb_typ.md` (V) shows B:Y:fall
14.50% off from the state settled: the one exception, *What the libraries leave out* above.

### Corners

`--corner` takes `typ`, `slow`, `fast` (the 1.20/1.08/1.32 V files) and
`typ_1p50V`, `slow_1p35V`, `fast_1p65V`, or a Liberty file's full corner name.
The kind (typ/slow/fast) names the section of `cornerMOSlv.lib` (mos_tt,
mos_ss, mos_ff, checked to exist there); voltage and temperature come from
the `operating_conditions` of the matching shipped Liberty file.

**Each corner against its own models, independently of the bench.** Every other check of a
library against direct ngspice runs decks of the project's own bench, so a bench that loaded
the wrong section would be judged by decks with the same wrong section. CI therefore also
runs a deck that owes nothing to the bench (`tests/sim/test_corner_reference.py`: the deck
text, the section, VDD and temperature of each corner written in the test and checked
against the kit's shipped Liberty of that corner, the kit's transistor netlist, a linear ramp
of the Liberty transition, a capacitor): sg13g2_buf_1 A->X in the library CI writes at each
of the six shipped corners, and sg13g2_dfrbp_1 CLK->Q (after CLK's previous fall 1.5 ns
before) in the fast_1p65V library CI writes, delay and transition of both edges at two index
points of each table, bar 5% (measured: buf_1 within 0.3% at every corner, dfrbp_1 within 0.8%
at fast_1p65V), and the fast_1p65V library against `tests/fixtures/c-corner-models` (a copy of
the case, bar 5%; the test's deck reproduces the case's eight references within 0.5%). A copy
whose bench loads `mos_tt` at every corner (`tests/faults/bench-mos-tt.patch`) writes a
fast_1p65V buf_1 that this test fails on every value (+13.5% to +22.3%). What it does not
cover: the other cells and arcs of the fast_1p65V library, its timing checks (the check
models and bisections run decks of their own) and leakage and power away from typ are compared
with the bench's own decks only (`UNMET.md`).

A custom corner `SECTION:VOLTS:TEMP` (`tt:0.75V:25C`, named `tt_0p75V_25C`; a VDD off the
10 mV grid keeps its third decimal: `tt_0p755V_25C`) takes its header from the nearest
shipped file of the section. **Time scale**: below about 0.9 V the cells are so slow that the
benches' fixed times (2 ns between input steps, 2-5 ps print steps, 30 ps-1.6 ns training
ramps, the receivers' 100 ps ramp, the integrators' 3 ns tail and 100 ns horizon, the
validation families, the timing checks' windows and the path deck's period) no longer fit:
at 0.60 V an sg13g2_dfrbp_1 takes 2.1 ns from CLK to Q and `build` failed with "Q did not
rise". So each custom corner carries a time scale, measured when it is made: the fanout-of-one
delay of sg13g2_inv_1 in a chain (`decks/timescale.sp`, two ngspice runs of 0.1 s) there and
at the nearest shipped corner; their ratio r gives 1 while r <= 2 (the shipped corners span
0.47-1.52x of typ and their benches hold) and 2**ceil(log2(r/2)) above, and every bench time
above is multiplied by it (`Corner.tscale`, stored in the model file, read by both
integrators). Measured r: 2.05 at 0.90 V (scale 2), 5.5 at 0.70 V (4), 10.7 at 0.60 V (8),
46 at 0.50 V (32), 226 at 0.40 V (128). The shipped corners keep scale 1, so their decks are
byte for byte what they were.

**Results, corner by figure** (`reports/corners.md`, regenerated from the per-corner reports by
`python3 bench/report_corners.py`; each report names its own command; the typ row's emit columns
re-read from `reports/emit_typ.md` as re-emitted with the left-out table, the other rows and
`reports/corners.md` from before it, a row in `UNMET.md`; the validation column of typ, slow and
fast (and typ_1p50V, slow_1p35V, fast_1p65V) copied from their reports as re-run with the walk through the related pin's
previous edge, at slow, fast, typ_1p50V and fast_1p65V before the release arcs: `reports/corners.md` was not regenerated,
its multi-corner run needs every corner's library). Which cells each corner's library
writes is the table under *What the libraries leave out* above:

| corner | CSM vs ngspice, worst delay / slew (`validation_C.md`) | OpenSTA warnings | vs shipped, median (`emit_C.md`) | Liberty vs ngspice per arc, worst delay / slew | paths, CSM vs SPICE (`path_C.md`) | checks, CSM vs bisection (`checks_C.md`) |
|---|---|---|---|---|---|---|
| typ | **FAIL** 7.47% / 27.15% (3840 cases: 2112 from the model's walk, 1728 from the state settled); above: sg13g2_sdfbbp_1 SET_B:Q_N:rise (27.15%) and SET_B:Q:fall (5.54%, settled), sg13g2_sdfrbp_2 CLK:Q_N:rise (5.18%, settled), left out; the others within 3.84% / 4.17% | 0 | 4.0% (270 delays) | 2.76% / 2.08%: every arc passes (8 cells written; sg13g2_sdfbbp_1 and sg13g2_mux2_1 left out) | worst +2.2% (76 edges, within 10%: yes) | 330/330 within max(5%, 2 ps), worst 8.28 ps |
| slow | **PASS** 3.14% / 4.66% (1920 cases) | 0 | 3.8% (414 delays) | 2.82% / 2.76%: every arc passes | worst -1.9% (76 edges, within 10%: yes) | 48/48 within max(5%, 2 ps), worst 6.90 ps |
| fast | **FAIL** 3.82% / 6.34% (1920 cases); above: sg13g2_dllrq_1 RESET_B:Q:fall (5.02%), sg13g2_slgcp_1 CLK:GCLK:fall (6.34%, in another state of its group) | 0 | 3.5% (414 delays) | 2.57% / 1.75%: every arc passes | worst +2.8% (76 edges, within 10%: yes) | 48/48 within max(5%, 2 ps), worst 4.83 ps |
| typ_1p50V | **FAIL** 3.48% / 6.51% (1920 cases); above: sg13g2_dllrq_1 RESET_B:Q:fall (5.24%), sg13g2_slgcp_1 CLK:GCLK:fall (6.51%) | 0 | 3.4% (414 delays) | 2.38% / 1.87%: every arc passes | not run | not run |
| slow_1p35V | **FAIL** 6.83% / 22.58% (2112 cases); above: sg13g2_sdfbbp_1 SET_B:Q_N:rise (22.58%), left out; the others within 4.15% / 4.06% | 0 | 3.4% (414 delays) | 2.41% / 1.46%: every arc passes | not run | not run |
| fast_1p65V | **FAIL** 3.07% / 9.17% (1920 cases, before the release arcs); above: sg13g2_dllrq_1 RESET_B:Q:fall (5.73%), sg13g2_sdfbbp_1 SET_B:Q_N:fall (6.98%), sg13g2_sdfrbp_2 CLK:Q_N:fall (5.37%), sg13g2_slgcp_1 CLK:GCLK:fall (9.17%, every state of its group) | 0 | 3.8% (414 delays) | 2.24% / 1.73%: every arc passes | not run | not run |

- Every emitted file reads in OpenSTA with no warning, sits 3.4-3.9% (median |error|) from the
  shipped file of its corner by `report_dcalc`, and matches direct ngspice within 2.8% at the
  template's index points on every arc; paths at slow and fast are within 2.8% of SPICE (OpenSTA
  within 10% on 66 of 76 path edges there, missing under the plateau clock as at typ).
- The CSM validation, before the release arcs and the check of every state of a group, passed
  at typ, slow and slow_1p35V and failed at the three faster corners,
  always on slews at the smallest loads (1 fF, or the pi 4f-300-12f): fast 5.02% and typ_1p50V
  5.24% on one arc (sg13g2_dllrq_1 RESET_B:Q:fall), fast_1p65V 5.38-6.98% on four arcs. Since,
  typ fails on sg13g2_sdfbbp_1's SET_B release arc (27.15%) and fast on sg13g2_slgcp_1's CLK->GCLK
  fall in the state GATE = SCE = 1 (6.34%, 100 fF, 2.5 ns ramp), both cells left out there; and
  at typ, with each case run from the state settled too (issue 54), sg13g2_sdfrbp_2's
  CLK:Q_N:rise (5.18%, settled) and sdfbbp_1's SET_B:Q:fall (5.54%); the other corners' reports
  were not re-run so (a row in `UNMET.md`). Each
  report's *Where the error arises* (`ifstac.locate`: the worst case of each failing arc run again
  with its chain nodes recorded) puts four of them in the output stage, whose input node matches
  SPICE: the output's C(V), fitted by NNLS beside the voltage-dependent Miller capacitance on the
  training runs, sits at 0 on some knots while the Miller capacitance takes the charge (the two are
  told apart only while both nodes move). The dllrq_1 arc departs at qint_b, whose stage has a stack
  node (net116) that the delay-arc CSM does not integrate. The measured next step: the output's
  C(V) and Miller capacitance measured apart (output held, then input held), as the check models
  already measure each node's C(V) by a ramp. Each failing arc's cell is left out of that
  corner's library (`UNMET.md`, *Left out of the written libraries*).
- The four combinational cells, validated the same way (`ifstac validate --corner C --cells
  sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1`, 896 cases a corner,
  `reports/validation_comb_C.md`): pass at fast and slow_1p35V; sg13g2_mux2_1's S->X misses at
  typ (5.21%) and slow (6.31%), departing at net6, the
  node both of S's paths drive; sg13g2_nand2_1's B arcs at typ_1p50V (5.46%) and fast_1p65V
  (5.91%, 6.51%), sg13g2_inv_1's A:Y:fall at fast_1p65V (5.39%), in their output or stack node's
  capacitance fit. Before this run they had been checked at typ by CI's four cases an arc only.
  Re-run at every shipped corner with the walk through the related pin's previous edge:
  mux2_1's S->X now passes at typ_1p50V (4.04%, it was 6.61%) and fast_1p65V (3.28%, it was
  7.47%) and is written there; every figure above is today's (all six corners re-run).
- Timing checks through the check models against the transistor bisection
  (`bench/report_checks.py --corner C`, sg13g2_dfrbp_1 and sg13g2_dllrq_1, setup, hold, recovery
  and removal at four index points): see the table; the other corners and cells are not run.
- Custom corners, sg13g2_dfrbp_1 at mos_tt 25 C (`ifstac validate --corner tt:V:25C --cells
  sg13g2_dfrbp_1`, 384 cases each). **The lowest VDD at which its validation passes is 1.00 V**;
  at 0.90, 0.80 and 0.70 V its CLK:Q_N:fall slew is 5.7%, 7.1% and 6.6% fast at 5 fF (and at 0.70 V
  RESET_B:Q_N:rise 5.2%), located in the same output-stage fit (Q_N's C(V) 0.54/0.04/1.23/0.10/0.24 fF
  over its knots at 0.80 V). The supply search's floor (0.55 V) is the floor of the adders' path
  arcs, whose Q_N is unused (above):

  | corner | CSM vs ngspice, worst delay / slew |
  |---|---|
  | tt_0p70V_25C | **FAIL** 2.10% / 6.62% (384 cases); above: sg13g2_dfrbp_1 CLK:Q_N:fall (6.62%), sg13g2_dfrbp_1 RESET_B:Q_N:rise (5.16%) |
  | tt_0p80V_25C | **FAIL** 1.69% / 7.07% (384 cases); above: sg13g2_dfrbp_1 CLK:Q_N:fall (7.07%) |
  | tt_0p90V_25C | **FAIL** 1.72% / 5.74% (384 cases); above: sg13g2_dfrbp_1 CLK:Q_N:fall (5.74%) |
  | tt_1p00V_25C | **PASS** 1.69% / 3.47% (384 cases) |
  | tt_1p10V_25C | **PASS** 1.79% / 2.93% (384 cases) |
- One OpenSTA session reads the six emitted files (`define_corners`, `ifstac/sta/corners.tcl`;
  `tests/sim/test_corners.py` does it in CI for sg13g2_buf_1, since the left-out table keeps
  sg13g2_inv_1 out at fast_1p65V). The session below times pipe4.v, two of whose cells
  (sg13g2_inv_1, sg13g2_nand2_1) the fast_1p65V library now leaves out, so it links there no
  more; `reports/corners.md` shows the session as run before the table:

```tcl
define_corners typ slow fast typ_1p50V slow_1p35V fast_1p65V
foreach c {typ slow fast typ_1p50V slow_1p35V fast_1p65V} {
  read_liberty -corner $c build/lib_$c/ifstac_$c.lib
}
read_verilog tests/cases/pipe4.v
link_design pipe4
create_clock -name clk -period 10 [get_ports clk]
foreach c {typ slow fast typ_1p50V slow_1p35V fast_1p65V} {
  report_checks -corner $c -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins]
}
```

  A timing check's `when` is the literals every candidate state of the check shares, so it is
  the same at every corner: written from the worst state alone, it moved with the corner and
  OpenSTA refused the set ("timing group setup not found in cell ifstac_slow/sg13g2_sdfrbp_2").
- Cost, from an empty cache on 6 of the 8 cores (other work on the other two): validation of the
  six cells (1,920 cases, about 2,440 ngspice runs) 25 min at slow_1p35V, 31 min at typ_1p50V,
  60 min at fast_1p65V (its 0.5 ps reference step); the small-grid emit with `--compare` after
  it, 8-10 min; at slow and fast, where it ran first and built the models, 11.5 and 13.5 min;
  each path report 1.5-2 min. `python3 bench/bench_corner.py --corner C` runs the three steps in
  a fresh folder and prints their times. Its one run so far, at slow_1p35V on 6 cores, had only
  its first step measured when the session ended: `build: 18.0 min` for the six cells' models.

## Runs, cache, errors

Each deck is written to `build/runs/<what-it-simulates>-<hash>/deck.sp` beside
a copy of the kit's `.spiceinit` (and hard links to any files it reads, e.g. a
played-back model's tables), and run as `ngspice -b` with
`.options num_threads=1`, in a pool of `--jobs` processes (default: all cores).
The hash covers the deck, the kit files and linked files it reads (by content)
and the ngspice version; a
finished run leaves `result.json` (written to a temporary file, then renamed),
so a rerun skips it and an interrupted run resumes. Within one command the pool's
`--jobs` slots are shared by every part that runs side by side (emit's leakage, pin
capacitances, timing checks and power; the check models' families), and a deck two parts ask
for at once runs once. Commands may share a build folder at once (two runs, or a test's copy
of the package beside the test session): a deck is run and judged under an exclusive lock of
its folder (`flock` of `<folder>.lock`), and the cache is read again once the lock is held, so
a deck two processes ask for at once runs once (`tests/sim/test_runner.py`: four processes,
one slow deck, one run; without the lock the same test fails). A failed, non-converged or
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
  decks/         transition.sp, leakage.sp, direct.sp, stage_dc.sp, playback.sp, op_state.sp and the renderer
  sim.py         ngspice runner: folder per deck, cache, pool, timeout, errors
  measure.py     crossings, transition times, integrals, arc timing
  worst.py       state enumeration, transition decks, leakage;  leakage.py  emit's leakage map by one tour per cell
  csm/           arcs, direct decks, stage tables and capacitance fit, model file, build
  dcalc/         the CSM integrators: batch.py (many cases at once; kernel.c, its compiled
                 inner loop, loaded by native.py) and csm.py (scipy LSODA, the reference)
  cases.py       validation waveform families;  validate.py  CSM vs direct ngspice
  locate.py      where a failing validation case departs from SPICE, node by node
  leftout.py     UNMET.md's left-out table: read, matched to a corner and view, and the gate (judge)
  csm/spice.py   the CSM as ngspice subcircuits and table files;  playback.py  emit --spice, validate --playback
  waveform.py    waveform CSV files;  plots.py  figures
  emit.py        Liberty from the CSMs;  sta/  OpenSTA Tcl and report parsing;  synth/  Yosys check
  emit_cmd.py    the emit command's flow;  compare.py  the Liberty by value: per arc vs ngspice, vs shipped
  constraint.py  setup/hold/recovery/removal/min_pulse_width: candidate states, check decks, state
                 snapshots, tables;  search.py  the bisections (plain, and emit's fast one), in lock step
  check_values.py  a written library's check entries bracketed and leakage entries against .op
  csm/checkmodel.py  check models: transistor-group tables, C(V) and Miller fit on training bisections;
                 dcalc/checks.py (+ checks_jit.py, numba) their integrator and the bisection through them
  power.py       internal power from the supply energy;  sdf.py  SDF 3.0 for a netlist
  netlist.py     structural Verilog (lark) and flop-to-flop paths;  path.py  paths by CSM, ngspice, OpenSTA
  supply.py      the VDD search (probes by CSM and by path deck, setups, bisection);  supply_report.py  its
                 checks against ngspice, degradation factors and report;  supply_cmd.py  the command's flow
  spef.py        SPEF writer (and a reader of what it writes) for path wires
  sta/corners.py define_corners: one design at several corners in one OpenSTA session (corners.tcl)
  views.py       --view: schematic or extracted; model and Liberty names by view
  layout/        magic.py (extraction), lvs.py (netgen and its net matching), spice.py (Magic's
                 netlist read and renamed), extracted.py (the extracted Cell, cached),
                 degradation.py (schematic vs extracted per arc)
  worst_report.py, emit_cmd.py, path_cmd.py   the flows of `worst` (text/CSV), `emit` and `path`
  fileio.py      --cells lists, atomic writes;  preflight.py  the kit and tools a test run needs
  cli.py         the command line (thin)
bench/           benchmarks and report scripts
reports/         short committed reports (and figures/)
samples/         a one-cell emitted Liberty
tests/unit       pure tests;  tests/sim  tests that run ngspice, OpenSTA, Yosys (small);  tests/cases
tests/faults     planted faults: patches the tests apply to a copy of the package;  tests/fixtures  the issues' cases
```

## Reports

- `reports/worst_typ.md`: `worst` on the six cells at typ (12 to 80 stable
  states, 70 to 5,040 transitions each; no transition or state with a note).
- `reports/validation_typ.md` and `reports/figures/`: the CSM against direct
  ngspice at typ, 3,840 cases over the 33 arcs of the six cells: 2,112 from the model's own
  walk, each arc's cases in the states its model stands for in turn, and 1,728 of them again
  from the state settled (issue 54; the arcs whose walk moves the related pin). Every case
  within 5% but sg13g2_sdfbbp_1's SET_B release arc (SET_B:Q_N:rise, up to 27.15%) and its
  SET_B:Q:fall (5.54%, settled, plateau at 0.30 VDD for 50 ps, 1 fF) and sg13g2_sdfrbp_2's
  CLK:Q_N:rise (slew 5.18%, settled, 1 fF; 3.98% from its own walk), all three left out at typ
  (`UNMET.md`); over the others worst delay error 3.84%, worst slew error 4.17% (from the
  report's CSV). The run took 39.6 min with `--jobs 6` on the 8-core machine while other
  runs used the rest (3,839 ngspice runs). These are the cases of one draw (`ifstac.cases`,
  8 waveforms of each family): not every waveform of the families. The issue's cases
  (`tests/fixtures/c-*`, run by CI) found two misses elsewhere: sg13g2_slgcp_1 CLK->GCLK
  fall at fast in another state of its group (6.16%) and sg13g2_sdfrbp_2 CLK->Q rise at
  slow (5.19% under a 2.5 ns ramp into 1 fF); both cells are left out there (`UNMET.md`).
- `reports/validation_comb_C.md` (each shipped corner C): the same for the four
  combinational cells, 896 cases a corner (`ifstac validate --corner C --cells
  sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1`, 3-10 min each on 2 cores):
  pass at fast and slow_1p35V; the misses at typ, slow, typ_1p50V and fast_1p65V stand
  on `UNMET.md`'s left-out table. At typ, re-run with each case also from the state settled
  (issue 54; 1,792 cases, 896 of them settled, 4.2 min on 6 processes): inv_1 and buf_1 give the
  same figures in both histories; mux2_1's A0/A1->X fall (6.09%, 6.22%) and S->X rise (5.38%)
  now miss too, settled (the cell was left out at typ already); **sg13g2_nand2_1's B->Y fall
  misses settled, slew +14.50%** (plateau at 0.53 VDD for 193 ps, 1 fF; 3.73% at worst from the
  model's own walk, where B fell 3 ns before), and the typ library still writes the cell: it is
  the only 2-input gate of every netlist CI times at typ, and moving those netlists is not done
  (`UNMET.md`, the first table). Its typ figures hold for the model's own history of B only.
- `reports/leftout.md` (`python3 bench/report_leftout.py`): corner by cell, what each
  library writes and what it leaves out, with the reports that measured it.

- `reports/playback_typ.md`: the CSM played back in ngspice (`emit --spice`
  subcircuits) against direct ngspice at typ, 480 cases over the 30 arcs, measured on an
  earlier version and not re-run since (`UNMET.md`, the row of issue 46): every case within 5%
  then (worst 3.84% delay, 4.27% slew); within 0.46% of `calc` on every case.

- `reports/checks_typ.md` (`python3 bench/report_checks.py`): setup, hold, recovery and removal
  through the check models against the transistor bisection, six cells, 330 points: all within
  max(5%, 2 ps).
- `reports/supply_typ.md`, `reports/supply_floor_typ.md`: the supply search (above).
- `reports/check_values_typ.md` (`python3 bench/check_values.py`): every timing-check entry of
  the library CI wrote before issue 54 (with sg13g2_dllrq_1 and sg13g2_slgcp_1) bracketed at +-max(5 ps, 5%) over every state, every leakage entry against
  its state's own `.op`: 52 of 52 and 110 of 110 pass.
- `reports/emit_typ.md` (`--grid small --checks spice`, as at every corner): the emitted library
  at typ: OpenSTA reads it with no warning; every arc and state group against direct ngspice at
  the template's index points (three sg13g2_sdfbbp_1 SET_B->Q_N groups fail on slew, above);
  report_dcalc against the shipped file, each (input edge, output edge) pair apart, median
  |delay error| 3.8% over 414 delays (the reset arcs, the greatest over their states, come
  within 5.9-8.1% of the shipped tables at worst, where one state's tables were 15.7-21.1%
  short; mux2's S->X, once 21.6-29.0% short of the shipped worst of its conditional groups,
  now at worst -5.4% to +29.1% per pair: its default holds the slower state from both S edges);
  Yosys mapping and Icarus
  check; Yosys `clockgate` picks sg13g2_slgcp_1; every timing check at one
  index point beside the shipped value (set beside it, not judged there: setup, hold, recovery
  and removal mostly within 10 ps of it; the shipped pulse widths are a flat 0.852 ns; each
  entry is judged by value in `reports/check_values_typ.md`).
  The full-grid `ifstac emit --lib` on the ten cells took about 85 min on 8 cores from an
  empty cache with transistor checks (the 960 table bisections, ~13 ngspice runs each, most of it).
- `reports/corners.md` and, per shipped corner C, `reports/validation_C.md`, `reports/emit_C.md`,
  `reports/path_slow.md`, `reports/path_fast.md`, `reports/checks_slow.md`, `reports/checks_fast.md`;
  custom corners `reports/validation_tt_0p70V_25C.md` (and 0.80, 0.90 V): see *Corners* above.
- `reports/design_typ.md` (`python3 bench/report_design.py --worst 10`): ORFS's gcd mapped by
  Yosys onto the typ library's cells, its 10 worst setup and 10 worst hold paths as OpenSTA names
  them, 40 path edges each against its own ngspice deck: the CSM within 2.0%, OpenSTA with the
  written library within 7.5%, with the kit's shipped file within 8.0% (not judged).
- `reports/emit_default_corners.md` (`python3 bench/bench_emit_corners.py ROOT --corners C`):
  `ifstac emit --lib` with its defaults from an empty folder at each shipped corner: exit code,
  wall time, cells written and left out, ngspice runs (see *The default command at every
  shipped corner*).
- `reports/path_typ.md`: `ifstac path` on pipe4.v and reconv.v under ramps,
  two clock waveforms and pi wires, CSM and OpenSTA against ngspice.
- `reports/extracted_typ.md` (`python3 bench/report_extracted.py --jobs 2`, 84 min
  from an empty cache on 2 cores of a shared machine): schematic against extracted
  netlists for the ten emit cells, after Tables 21-23 of *Subthreshold CMOS Cell Library by 22 nm FDSOI Technology* (section 5.7). Per arc (44):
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
| `bench_calc.py` | the batch CSM integrator per waveform vs the direct ngspice transient of the same case (sg13g2_dfrbp_1 CLK->Q, pi load, 8 waveforms, 2 per family; ngspice one run at a time, `num_threads=1`) | `calc: 8 cases, 1564 us per case in batch; direct ngspice 2.38 s per case; ratio 1519 x` on 8 threads; 899 us vs 2.08 s, 2315x on 1 thread (see the note below). The batch answers are within 0.008% (delay) and 0.027% (slew) of LSODA, which took 0.36-0.46 s per case |
| `bench_path.py` | CSM path timing (both edges of every path, hop k of all path edges in one batch) vs the path's ngspice decks from an empty cache, one at a time | pipe4.v: 43.6 ms vs 33.0 s, 755x; reconv.v: 66.1 ms vs 70.8 s, 1072x; all 16 path edges: 946x. Arrivals within 0.006% of the LSODA stage loop (7.1 s and 13.0 s) |
| `bench_cli_calc.py` | one `ifstac calc` from the command line (new process: imports, model, integration, output table) vs the direct ngspice run of the same case, alternated, 10 each | median 0.59 s (0.48-0.87) vs 2.64 s (2.49-2.88) |
| `check_batch.py` | the batch integrator against its tolerance and LSODA (above) | default within 0.05% of LSODA |
| `check_step.py` | the timing-check bisections with a 1 ps step instead of 5 ps | same values (within the 1 ps tolerance) |
| `grid_check.py` | the tables' interpolation error (above) | 0.12% (2-D), 9.1% (3-D, one point); timing 0.12% |
| `drive_check.py` | `calc --drive R` against direct ngspice with the same resistor (`ifstac calc`, above) | sg13g2_dfrbp_1 CLK->Q at typ, 64 cases: worst delay -5.66% (3 kohm, 1 fF), slew +4.00%: misses the 5% bar |
| `clock_history.py` | an arc against direct runs after several histories of its pin, or in another state of its group (`--state`) | the tables under *How the previous state is entered* and *What the libraries leave out* |
| `sdf_causes.py` | pipe4.v's net slews in the design at transistor level beside the SDF writer's; u2's nand2 A->Y under a ramp, the design's waveform and direct ngspice; `--waveforms`: the writer propagating waveforms (`sdf_waveforms.patch` on a copy) | the figures under *SDF*: slews 16.9 against 20.6 ps (u1), 32.8 against 25.4 ps (q0); 31.24 / 34.62 / 34.22 / 33.95 ps; worst +15.78% with waveforms |

The direct ngspice time includes walking the cell into its previous state,
which every direct run of an arc needs.

The `bench_calc`, `bench_path` and `bench_cli_calc` figures were measured while
other workers saturated the machine (load average 12-15 on 8 cores): ngspice
took 2-3.5 s for the run that takes 1.12 s on a quiet machine, and threads
bought nothing (8 threads were slower than one, since no core was free); both
sides of each ratio were measured under the same load. Before the batch
integrator: `calc` 0.145 s per waveform (7.7x), one `ifstac calc` about 2.7 s,
path timing 6-8x.

CI (`.ci/run`) on 8 cores of this session's machine (Xeon at 2.0 GHz), a clean clone and an
empty `HOME`, with the guard raised to measure it (`IFSTAC_CI_LIMIT=7200 bash .ci/run`): 571
tests passed in 49 min 34 s (49 min 45 s with the install and preflight) with issues 57 and 58's
tests (a clean clone of b205c5d); 48 min 43 s for 551 before them, 45 min 13 s before issues 55
and 56 added their cases and the corner reference. The same machine took 68 min 0 s before (issue 54's settled runs on top of a suite that
ran one test at a time and kept 3.9 of the 8 cores busy on average: searches stepping in
rounds, Python fits, a planted-fault copy's one process, an emit's parts one after another).
No gate was dropped and no tolerance touched; what changed is how the work is spread over the
cores: the runner's `--jobs` slots are shared by every thread of a command, and `emit` runs its
leakage, pin capacitances, timing checks, check models and power side by side (the default
command's typ library of four cells diffed identical to before); the heaviest test commands (the typ library of the `emitted`
fixture, the fast_1p65V library, the default-grid emit, the left-out cells' typ models) start
at the first test in processes of their own beside the serial tests (`tests/conftest.py`,
`EARLY`), each module's planted-fault copies start at once, and so do the calc cases' rows and
the six corner emits. In the 45-minute run the cores were busy (7.3 to 8 of 8) for the first
25 minutes; what is left is serial stretches late in the run (gcd's path decks at 1.3 cores,
the dask comparison at 2.7). On 2 cores it was not run again: before issue 54, on the machine of that
session, `IFSTAC_CI_LIMIT=9000 taskset -c 4,5 bash .ci/run` (an empty `HOME`, the other cores
busy) passed 499 tests in 1 h 53 min 4 s, and with the guard at its 60 minutes it stops there
(exit 124); a row in `UNMET.md` says so. `pytest --durations=20` (on in `pyproject.toml`)
names the slowest tests; since the early commands overlap the tests, a test's time now includes
waiting for its command and no longer adds up to its own cost. At the limit `.ci/run` sends
SIGINT first, so that pytest still prints its summary and these durations.
