# `ifstac path` at fast

Flop-to-flop arrival (launch CLK threshold crossing to capture D threshold crossing), both launch edges of every path of `tests/cases/pipe4.v` (3 paths) and `tests/cases/reconv.v` (5 paths, two reconverging at a NAND, two meeting at a mux), under ramps, two clock waveforms the models never saw, and pi wire loads on every path net. SPICE is one transistor-level ngspice deck per path (kit netlists of the path's cells and of every other input on its nets). STA is OpenSTA `report_checks` with the emitted Liberty (a wire read from the SPEF that `ifstac path` writes, below), and in one run with the SDF that `ifstac emit --sdf` wrote for pipe4 (IOPATH from the CSMs at each instance's load, 60 ps input ramps).

- CSM vs SPICE over 76 path edges: median +0.1%, worst +2.8%, all within 10%: yes.
- STA vs SPICE: median -1.8%, worst +31.2%, within 10%: 66/76.

Per run, the worst |error| against SPICE:

| netlist | clock / wire | CSM | STA |
|---|---|---|---|
| pipe4.v | ramp 60 ps | 1.4% | 2.1% |
| pipe4.v | ramp 400 ps | 1.3% | 1.5% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | 1.3% | 1.0% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | 0.6% | 6.6% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | 0.5% | 7.7% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | 1.4% | 1.7% |
| reconv.v | ramp 60 ps | 2.6% | 4.4% |
| reconv.v | ramp 150 ps | 2.4% | 3.7% |
| reconv.v | plateau clock (clk_plateau.csv) | 2.8% | 31.2% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | 1.3% | 7.0% |

Where OpenSTA misses, the clock is the plateau waveform (it stops at 50% of VDD for 150 ps, then completes): its Liberty slew says little about when the flop actually switches, and a slew is all STA propagates. The CSM integrates the waveform itself.

![errors](figures/path_fast.png)

## Wires: OpenSTA reads the SPEF

`ifstac path --wire pi:C1,R,C2` writes every net a cell drives as a SPEF `*D_NET` (`ifstac/spef.py`, default `BUILD/path/<module>.spef`): C1 at the driver's pin, R, C2 at the far end, where all the net's receivers sit (one receiver: its pin is the far end; several: an internal node `net:1` with each receiver's pin on it by a 0 ohm resistor). That is the pi the CSM integrates (receiver C(V) at the far end) and the SPICE deck builds (`far_<net>`, every receiver on it). The SPEF holds the wire alone (`PIN_CAP NONE`); OpenSTA adds the Liberty pin capacitances. `sta/paths.tcl` reads it with `read_spef` and times with `dmp_ceff_elmore` (OpenSTA's default, set explicitly): the driver sees the pi through an effective C, the receivers the Elmore delay of the tree. `report_parasitic_annotation` shows every driver of the SPEF annotated (checked on each run; the unannotated drivers are the top-level inputs and the unconnected Q_N pins); OpenSTA prints no warning.

Over the 22 wire path edges, STA against SPICE:

- SPEF, `dmp_ceff_elmore` (what `ifstac path` reports): median -5.9%, worst -7.7%.
- SPEF, `arnoldi`: median -4.0%, worst -6.1%.
- the former lumped `set_load` of C1 + C2 on every net: median -6.9%, worst -11.7%.

The delay the wire adds (arrival with the wire less the same edge without it, same clock; 22 edges, SPICE adds 35 to 198 ps), as a share of what SPICE adds: SPEF `dmp_ceff_elmore` 78-93% (median 87%), SPEF `arnoldi` 80-102% (median 91%), lumped 75-86% (median 80%).

What changed against the lumped load: on 22 of the 22 edges the SPEF brings STA closer to SPICE, by +0.5 to +4.0 points of error (dmp_ceff_elmore); most where R is large (5f-500-10f), least at 2f-200-4f where the wire's resistance shields little. What remains: without any wire, STA is already -3.7% to -1.0% off SPICE on these same edges (the Liberty tables and the slews STA propagates), and the reduced pi (effective C at the driver, Elmore to the receivers) gives a median 87% of the delay the wire adds in SPICE.

| netlist | clock / wire | path | edge | SPICE ps | STA SPEF dmp | err | STA SPEF arnoldi | err | STA lumped | err |
|---|---|---|---|---|---|---|---|---|---|---|
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 224.7 | 211.3 | -6.0% | 212.2 | -5.6% | 209.4 | -6.8% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 226.3 | 213.3 | -5.8% | 214.1 | -5.4% | 211.5 | -6.6% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff1/CLK -> u3 -> ff2/D | r->r | 230.0 | 220.9 | -4.0% | 221.7 | -3.6% | 219.8 | -4.5% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff1/CLK -> u3 -> ff2/D | f->f | 226.8 | 216.9 | -4.3% | 217.4 | -4.1% | 215.7 | -4.9% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 275.3 | 257.9 | -6.3% | 259.2 | -5.8% | 255.4 | -7.2% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 248.5 | 232.2 | -6.6% | 233.4 | -6.1% | 229.6 | -7.6% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 304.3 | 282.7 | -7.1% | 287.2 | -5.6% | 272.5 | -10.5% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 314.1 | 293.0 | -6.7% | 295.5 | -5.9% | 283.0 | -9.9% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff1/CLK -> u3 -> ff2/D | r->r | 279.5 | 269.0 | -3.8% | 270.0 | -3.4% | 262.6 | -6.0% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff1/CLK -> u3 -> ff2/D | f->f | 272.2 | 261.9 | -3.8% | 265.5 | -2.5% | 256.1 | -5.9% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 396.7 | 367.1 | -7.5% | 373.6 | -5.8% | 353.1 | -11.0% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 356.0 | 328.5 | -7.7% | 337.5 | -5.2% | 314.2 | -11.7% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u1 -> u4 -> ffb/D | r->r | 351.8 | 327.3 | -7.0% | 333.0 | -5.3% | 316.1 | -10.2% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u1 -> u4 -> ffb/D | f->f | 356.7 | 334.3 | -6.3% | 344.4 | -3.4% | 323.6 | -9.3% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | r->f | 444.6 | 416.8 | -6.3% | 426.8 | -4.0% | 401.7 | -9.7% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | f->r | 401.8 | 375.2 | -6.6% | 390.5 | -2.8% | 359.6 | -10.5% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u5 -> ffc/D | r->r | 330.3 | 314.8 | -4.7% | 317.1 | -4.0% | 307.4 | -6.9% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u5 -> ffc/D | f->f | 317.7 | 304.8 | -4.1% | 313.8 | -1.2% | 298.1 | -6.2% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffb/CLK -> u5 -> ffc/D | r->r | 305.7 | 295.6 | -3.3% | 296.7 | -3.0% | 289.2 | -5.4% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffb/CLK -> u5 -> ffc/D | f->f | 297.6 | 288.5 | -3.1% | 292.0 | -1.9% | 282.6 | -5.0% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffc/CLK -> u6 -> ffa/D | r->f | 289.1 | 279.1 | -3.5% | 279.7 | -3.3% | 272.8 | -5.6% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffc/CLK -> u6 -> ffa/D | f->r | 250.3 | 240.5 | -3.9% | 242.1 | -3.3% | 233.8 | -6.6% |

## Every path edge

| netlist | clock / wire | path | edge | SPICE ps | CSM ps | CSM err | STA ps | STA err |
|---|---|---|---|---|---|---|---|---|
| pipe4.v | ramp 60 ps | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 174.8 | 174.7 | -0.1% | 171.4 | -1.9% |
| pipe4.v | ramp 60 ps | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 170.3 | 170.8 | +0.3% | 166.8 | -2.1% |
| pipe4.v | ramp 60 ps | ff1/CLK -> u3 -> ff2/D | r->r | 194.9 | 194.9 | +0.0% | 191.2 | -1.9% |
| pipe4.v | ramp 60 ps | ff1/CLK -> u3 -> ff2/D | f->f | 192.0 | 192.6 | +0.3% | 188.7 | -1.7% |
| pipe4.v | ramp 60 ps | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 199.0 | 201.3 | +1.2% | 195.7 | -1.6% |
| pipe4.v | ramp 60 ps | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 181.0 | 183.5 | +1.4% | 179.3 | -1.0% |
| pipe4.v | ramp 400 ps | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 245.6 | 245.0 | -0.2% | 241.8 | -1.5% |
| pipe4.v | ramp 400 ps | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 237.0 | 238.1 | +0.5% | 234.1 | -1.2% |
| pipe4.v | ramp 400 ps | ff1/CLK -> u3 -> ff2/D | r->r | 265.6 | 265.2 | -0.2% | 261.5 | -1.5% |
| pipe4.v | ramp 400 ps | ff1/CLK -> u3 -> ff2/D | f->f | 258.7 | 260.0 | +0.5% | 256.1 | -1.0% |
| pipe4.v | ramp 400 ps | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 269.7 | 271.6 | +0.7% | 266.1 | -1.4% |
| pipe4.v | ramp 400 ps | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 247.8 | 250.9 | +1.3% | 246.6 | -0.5% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 228.5 | 228.0 | -0.2% | 226.4 | -0.9% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 220.6 | 221.7 | +0.5% | 220.2 | -0.2% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff1/CLK -> u3 -> ff2/D | r->r | 248.6 | 248.2 | -0.2% | 246.2 | -1.0% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff1/CLK -> u3 -> ff2/D | f->f | 242.3 | 243.5 | +0.5% | 242.2 | -0.1% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 252.7 | 254.6 | +0.8% | 250.7 | -0.8% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 231.4 | 234.5 | +1.3% | 232.7 | +0.6% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 224.7 | 224.0 | -0.3% | 211.3 | -6.0% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 226.3 | 225.6 | -0.3% | 213.3 | -5.8% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff1/CLK -> u3 -> ff2/D | r->r | 230.0 | 229.3 | -0.3% | 220.9 | -4.0% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff1/CLK -> u3 -> ff2/D | f->f | 226.8 | 227.1 | +0.2% | 216.9 | -4.3% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 275.3 | 276.6 | +0.5% | 257.9 | -6.3% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 248.5 | 250.0 | +0.6% | 232.2 | -6.6% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 304.3 | 303.1 | -0.4% | 282.7 | -7.1% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 314.1 | 312.7 | -0.5% | 293.0 | -6.7% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff1/CLK -> u3 -> ff2/D | r->r | 279.5 | 278.0 | -0.5% | 269.0 | -3.8% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff1/CLK -> u3 -> ff2/D | f->f | 272.2 | 272.2 | -0.0% | 261.9 | -3.8% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 396.7 | 397.4 | +0.2% | 367.1 | -7.5% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 356.0 | 357.0 | +0.3% | 328.5 | -7.7% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 174.8 | 174.7 | -0.1% | 171.9 | -1.7% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 170.3 | 170.8 | +0.3% | 168.7 | -0.9% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff1/CLK -> u3 -> ff2/D | r->r | 194.9 | 194.9 | +0.0% | 192.5 | -1.2% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff1/CLK -> u3 -> ff2/D | f->f | 192.0 | 192.6 | +0.3% | 191.7 | -0.2% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 199.0 | 201.3 | +1.2% | 195.8 | -1.6% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 181.0 | 183.5 | +1.4% | 178.6 | -1.4% |
| reconv.v | ramp 60 ps | ffa/CLK -> u1 -> u4 -> ffb/D | r->r | 192.7 | 192.9 | +0.1% | 186.1 | -3.4% |
| reconv.v | ramp 60 ps | ffa/CLK -> u1 -> u4 -> ffb/D | f->f | 184.7 | 185.9 | +0.6% | 179.2 | -3.0% |
| reconv.v | ramp 60 ps | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | r->f | 221.3 | 226.1 | +2.2% | 216.5 | -2.2% |
| reconv.v | ramp 60 ps | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | f->r | 198.7 | 203.8 | +2.6% | 195.2 | -1.7% |
| reconv.v | ramp 60 ps | ffa/CLK -> u5 -> ffc/D | r->r | 219.0 | 216.6 | -1.1% | 209.5 | -4.4% |
| reconv.v | ramp 60 ps | ffa/CLK -> u5 -> ffc/D | f->f | 210.7 | 209.9 | -0.4% | 204.4 | -3.0% |
| reconv.v | ramp 60 ps | ffb/CLK -> u5 -> ffc/D | r->r | 194.9 | 194.9 | +0.0% | 191.2 | -1.9% |
| reconv.v | ramp 60 ps | ffb/CLK -> u5 -> ffc/D | f->f | 192.0 | 192.6 | +0.3% | 188.7 | -1.7% |
| reconv.v | ramp 60 ps | ffc/CLK -> u6 -> ffa/D | r->f | 168.2 | 167.3 | -0.6% | 164.7 | -2.1% |
| reconv.v | ramp 60 ps | ffc/CLK -> u6 -> ffa/D | f->r | 149.0 | 148.5 | -0.4% | 145.8 | -2.1% |
| reconv.v | ramp 150 ps | ffa/CLK -> u1 -> u4 -> ffb/D | r->r | 218.9 | 218.8 | -0.0% | 212.7 | -2.8% |
| reconv.v | ramp 150 ps | ffa/CLK -> u1 -> u4 -> ffb/D | f->f | 210.1 | 211.6 | +0.7% | 205.7 | -2.1% |
| reconv.v | ramp 150 ps | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | r->f | 247.5 | 252.0 | +1.8% | 243.1 | -1.8% |
| reconv.v | ramp 150 ps | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | f->r | 224.0 | 229.5 | +2.4% | 221.7 | -1.0% |
| reconv.v | ramp 150 ps | ffa/CLK -> u5 -> ffc/D | r->r | 245.2 | 242.5 | -1.1% | 236.1 | -3.7% |
| reconv.v | ramp 150 ps | ffa/CLK -> u5 -> ffc/D | f->f | 236.1 | 235.7 | -0.2% | 230.9 | -2.2% |
| reconv.v | ramp 150 ps | ffb/CLK -> u5 -> ffc/D | r->r | 221.1 | 220.9 | -0.1% | 217.8 | -1.5% |
| reconv.v | ramp 150 ps | ffb/CLK -> u5 -> ffc/D | f->f | 217.4 | 218.3 | +0.4% | 215.2 | -1.0% |
| reconv.v | ramp 150 ps | ffc/CLK -> u6 -> ffa/D | r->f | 194.4 | 193.2 | -0.6% | 191.3 | -1.6% |
| reconv.v | ramp 150 ps | ffc/CLK -> u6 -> ffa/D | f->r | 174.4 | 174.2 | -0.1% | 172.3 | -1.2% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u1 -> u4 -> ffb/D | r->r | 179.9 | 180.1 | +0.1% | 219.2 | +21.8% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u1 -> u4 -> ffb/D | f->f | 171.8 | 173.1 | +0.7% | 212.0 | +23.4% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | r->f | 208.5 | 213.3 | +2.3% | 249.6 | +19.7% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | f->r | 185.8 | 191.0 | +2.8% | 228.0 | +22.7% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u5 -> ffc/D | r->r | 206.2 | 203.8 | -1.2% | 242.6 | +17.6% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u5 -> ffc/D | f->f | 197.9 | 197.1 | -0.4% | 237.2 | +19.9% |
| reconv.v | plateau clock (clk_plateau.csv) | ffb/CLK -> u5 -> ffc/D | r->r | 182.1 | 182.1 | +0.0% | 224.3 | +23.2% |
| reconv.v | plateau clock (clk_plateau.csv) | ffb/CLK -> u5 -> ffc/D | f->f | 179.1 | 179.8 | +0.4% | 221.5 | +23.7% |
| reconv.v | plateau clock (clk_plateau.csv) | ffc/CLK -> u6 -> ffa/D | r->f | 155.4 | 154.5 | -0.6% | 197.8 | +27.3% |
| reconv.v | plateau clock (clk_plateau.csv) | ffc/CLK -> u6 -> ffa/D | f->r | 136.1 | 135.7 | -0.3% | 178.6 | +31.2% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u1 -> u4 -> ffb/D | r->r | 351.8 | 350.2 | -0.5% | 327.3 | -7.0% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u1 -> u4 -> ffb/D | f->f | 356.7 | 355.7 | -0.3% | 334.3 | -6.3% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | r->f | 444.6 | 446.6 | +0.5% | 416.8 | -6.3% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | f->r | 401.8 | 405.5 | +0.9% | 375.2 | -6.6% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u5 -> ffc/D | r->r | 330.3 | 326.0 | -1.3% | 314.8 | -4.7% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u5 -> ffc/D | f->f | 317.7 | 315.9 | -0.5% | 304.8 | -4.1% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffb/CLK -> u5 -> ffc/D | r->r | 305.7 | 303.9 | -0.6% | 295.6 | -3.3% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffb/CLK -> u5 -> ffc/D | f->f | 297.6 | 297.9 | +0.1% | 288.5 | -3.1% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffc/CLK -> u6 -> ffa/D | r->f | 289.1 | 286.6 | -0.9% | 279.1 | -3.5% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffc/CLK -> u6 -> ffa/D | f->r | 250.3 | 249.3 | -0.4% | 240.5 | -3.9% |

Generated by `python3 bench/report_path.py --corner fast --grid small --out reports/path_fast.md --jobs 6` (92 s).
Emitted with `--grid small`: the grid changes only the check and power tables, not the delay tables the arrivals use.
