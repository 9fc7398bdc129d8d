# `ifstac path` at typ

Flop-to-flop arrival (launch CLK threshold crossing to capture D threshold crossing), both launch edges of every path of `tests/cases/pipe4.v` (3 paths) and `tests/cases/reconv.v` (5 paths, two reconverging at a NAND, two meeting at a mux), under ramps, two clock waveforms the models never saw, and pi wire loads on every path net. SPICE is one transistor-level ngspice deck per path (kit netlists of the path's cells and of every other input on its nets). STA is OpenSTA `report_checks` with the emitted Liberty (a wire read from the SPEF that `ifstac path` writes, below), and in one run with the SDF that `ifstac emit --sdf` wrote for pipe4 (IOPATH from the CSMs at each instance's load, 60 ps input ramps).

- CSM vs SPICE over 76 path edges: median -0.1%, worst +2.2%, all within 10%: yes.
- STA vs SPICE: median -3.5%, worst -26.4%, within 10%: 66/76.

Per run, the worst |error| against SPICE:

| netlist | clock / wire | CSM | STA |
|---|---|---|---|
| pipe4.v | ramp 60 ps | 1.3% | 3.0% |
| pipe4.v | ramp 400 ps | 1.1% | 2.8% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | 1.2% | 5.1% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | 0.8% | 6.4% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | 0.9% | 7.3% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | 1.3% | 2.2% |
| reconv.v | ramp 60 ps | 2.2% | 4.2% |
| reconv.v | ramp 150 ps | 2.0% | 4.0% |
| reconv.v | plateau clock (clk_plateau.csv) | 1.5% | 26.4% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | 1.6% | 6.9% |

Where OpenSTA misses, the clock is the plateau waveform (it stops at 50% of VDD for 150 ps, then completes): its Liberty slew says little about when the flop actually switches, and a slew is all STA propagates. The CSM integrates the waveform itself.

![errors](figures/path_typ.png)

## Wires: OpenSTA reads the SPEF

`ifstac path --wire pi:C1,R,C2` writes every net a cell drives as a SPEF `*D_NET` (`ifstac/spef.py`, default `BUILD/path/<module>.spef`): C1 at the driver's pin, R, C2 at the far end, where all the net's receivers sit (one receiver: its pin is the far end; several: an internal node `net:1` with each receiver's pin on it by a 0 ohm resistor). That is the pi the CSM integrates (receiver C(V) at the far end) and the SPICE deck builds (`far_<net>`, every receiver on it). The SPEF holds the wire alone (`PIN_CAP NONE`); OpenSTA adds the Liberty pin capacitances. `sta/paths.tcl` reads it with `read_spef` and times with `dmp_ceff_elmore` (OpenSTA's default, set explicitly): the driver sees the pi through an effective C, the receivers the Elmore delay of the tree. `report_parasitic_annotation` shows every driver of the SPEF annotated (checked on each run; the unannotated drivers are the top-level inputs and the unconnected Q_N pins); OpenSTA prints no warning.

Over the 22 wire path edges, STA against SPICE:

- SPEF, `dmp_ceff_elmore` (what `ifstac path` reports): median -5.6%, worst -7.3%.
- SPEF, `arnoldi`: median -4.1%, worst -6.2%.
- the former lumped `set_load` of C1 + C2 on every net: median -6.2%, worst -9.8%.

The delay the wire adds (arrival with the wire less the same edge without it, same clock; 22 edges, SPICE adds 52 to 295 ps), as a share of what SPICE adds: SPEF `dmp_ceff_elmore` 80-93% (median 89%), SPEF `arnoldi` 82-99% (median 92%), lumped 78-89% (median 84%).

What changed against the lumped load: on 22 of the 22 edges the SPEF brings STA closer to SPICE, by +0.2 to +2.8 points of error (dmp_ceff_elmore); most where R is large (5f-500-10f), least at 2f-200-4f where the wire's resistance shields little. What remains: without any wire, STA is already -4.0% to -1.0% off SPICE on these same edges (the Liberty tables and the slews STA propagates), and the reduced pi (effective C at the driver, Elmore to the receivers) gives a median 89% of the delay the wire adds in SPICE.

| netlist | clock / wire | path | edge | SPICE ps | STA SPEF dmp | err | STA SPEF arnoldi | err | STA lumped | err |
|---|---|---|---|---|---|---|---|---|---|---|
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 333.1 | 313.6 | -5.9% | 315.1 | -5.4% | 312.2 | -6.3% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 327.6 | 310.1 | -5.4% | 311.4 | -5.0% | 308.6 | -5.8% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff1/CLK -> u3 -> ff2/D | r->r | 339.0 | 325.6 | -4.0% | 326.6 | -3.7% | 324.8 | -4.2% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff1/CLK -> u3 -> ff2/D | f->f | 332.1 | 318.9 | -4.0% | 319.6 | -3.8% | 317.9 | -4.3% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 408.1 | 381.9 | -6.4% | 384.1 | -5.9% | 380.1 | -6.8% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 363.4 | 340.5 | -6.3% | 342.4 | -5.8% | 338.5 | -6.8% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 451.8 | 421.7 | -6.7% | 426.2 | -5.7% | 411.4 | -8.9% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 455.6 | 428.1 | -6.0% | 430.7 | -5.5% | 418.1 | -8.2% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff1/CLK -> u3 -> ff2/D | r->r | 413.5 | 398.1 | -3.7% | 399.2 | -3.5% | 392.0 | -5.2% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff1/CLK -> u3 -> ff2/D | f->f | 397.7 | 384.6 | -3.3% | 388.2 | -2.4% | 379.1 | -4.7% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 587.7 | 545.0 | -7.3% | 551.4 | -6.2% | 530.9 | -9.7% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 521.7 | 485.1 | -7.0% | 491.4 | -5.8% | 470.4 | -9.8% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u1 -> u4 -> ffb/D | r->r | 517.7 | 482.2 | -6.9% | 487.8 | -5.8% | 470.9 | -9.1% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u1 -> u4 -> ffb/D | f->f | 513.7 | 483.1 | -6.0% | 493.5 | -3.9% | 472.5 | -8.0% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | r->f | 656.4 | 614.1 | -6.4% | 621.7 | -5.3% | 598.7 | -8.8% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | f->r | 584.7 | 547.6 | -6.4% | 562.5 | -3.8% | 531.6 | -9.1% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u5 -> ffc/D | r->r | 483.9 | 461.1 | -4.7% | 463.2 | -4.3% | 454.1 | -6.2% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u5 -> ffc/D | f->f | 459.6 | 442.1 | -3.8% | 451.2 | -1.8% | 435.8 | -5.2% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffb/CLK -> u5 -> ffc/D | r->r | 447.9 | 431.8 | -3.6% | 432.9 | -3.3% | 425.7 | -4.9% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffb/CLK -> u5 -> ffc/D | f->f | 432.0 | 418.8 | -3.1% | 422.4 | -2.2% | 413.3 | -4.3% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffc/CLK -> u6 -> ffa/D | r->f | 422.8 | 406.7 | -3.8% | 407.6 | -3.6% | 400.7 | -5.2% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffc/CLK -> u6 -> ffa/D | f->r | 358.7 | 346.3 | -3.5% | 348.0 | -3.0% | 339.5 | -5.4% |

## Every path edge

| netlist | clock / wire | path | edge | SPICE ps | CSM ps | CSM err | STA ps | STA err |
|---|---|---|---|---|---|---|---|---|
| pipe4.v | ramp 60 ps | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 256.9 | 255.9 | -0.4% | 249.7 | -2.8% |
| pipe4.v | ramp 60 ps | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 244.0 | 244.7 | +0.3% | 237.9 | -2.5% |
| pipe4.v | ramp 60 ps | ff1/CLK -> u3 -> ff2/D | r->r | 285.6 | 283.8 | -0.6% | 279.9 | -2.0% |
| pipe4.v | ramp 60 ps | ff1/CLK -> u3 -> ff2/D | f->f | 280.1 | 280.4 | +0.1% | 277.0 | -1.1% |
| pipe4.v | ramp 60 ps | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 292.5 | 294.5 | +0.7% | 283.8 | -3.0% |
| pipe4.v | ramp 60 ps | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 261.2 | 264.6 | +1.3% | 255.3 | -2.3% |
| pipe4.v | ramp 400 ps | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 353.8 | 351.9 | -0.5% | 344.2 | -2.7% |
| pipe4.v | ramp 400 ps | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 338.3 | 339.5 | +0.4% | 331.1 | -2.1% |
| pipe4.v | ramp 400 ps | ff1/CLK -> u3 -> ff2/D | r->r | 382.4 | 379.8 | -0.7% | 374.5 | -2.1% |
| pipe4.v | ramp 400 ps | ff1/CLK -> u3 -> ff2/D | f->f | 374.4 | 375.2 | +0.2% | 370.2 | -1.1% |
| pipe4.v | ramp 400 ps | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 389.4 | 390.6 | +0.3% | 378.4 | -2.8% |
| pipe4.v | ramp 400 ps | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 355.5 | 359.4 | +1.1% | 348.4 | -2.0% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 319.6 | 317.9 | -0.5% | 303.5 | -5.1% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 304.9 | 306.0 | +0.4% | 292.0 | -4.2% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff1/CLK -> u3 -> ff2/D | r->r | 348.3 | 345.7 | -0.7% | 333.7 | -4.2% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff1/CLK -> u3 -> ff2/D | f->f | 341.0 | 341.8 | +0.2% | 331.1 | -2.9% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 355.3 | 356.5 | +0.4% | 337.6 | -5.0% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 322.1 | 325.9 | +1.2% | 309.3 | -4.0% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 333.1 | 331.5 | -0.5% | 313.6 | -5.9% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 327.6 | 326.8 | -0.3% | 310.1 | -5.4% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff1/CLK -> u3 -> ff2/D | r->r | 339.0 | 336.3 | -0.8% | 325.6 | -4.0% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff1/CLK -> u3 -> ff2/D | f->f | 332.1 | 332.6 | +0.2% | 318.9 | -4.0% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 408.1 | 408.8 | +0.2% | 381.9 | -6.4% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 363.4 | 365.6 | +0.6% | 340.5 | -6.3% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 451.8 | 449.6 | -0.5% | 421.7 | -6.7% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 455.6 | 453.9 | -0.4% | 428.1 | -6.0% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff1/CLK -> u3 -> ff2/D | r->r | 413.5 | 409.9 | -0.9% | 398.1 | -3.7% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff1/CLK -> u3 -> ff2/D | f->f | 397.7 | 397.8 | +0.0% | 384.6 | -3.3% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 587.7 | 587.7 | +0.0% | 545.0 | -7.3% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 521.7 | 523.3 | +0.3% | 485.1 | -7.0% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 256.9 | 255.9 | -0.4% | 251.6 | -2.1% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 244.0 | 244.7 | +0.3% | 241.5 | -1.0% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff1/CLK -> u3 -> ff2/D | r->r | 285.6 | 283.8 | -0.6% | 280.3 | -1.8% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff1/CLK -> u3 -> ff2/D | f->f | 280.1 | 280.4 | +0.1% | 279.4 | -0.2% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 292.5 | 294.5 | +0.7% | 286.2 | -2.2% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 261.2 | 264.6 | +1.3% | 257.1 | -1.6% |
| reconv.v | ramp 60 ps | ffa/CLK -> u1 -> u4 -> ffb/D | r->r | 284.5 | 283.1 | -0.5% | 273.6 | -3.8% |
| reconv.v | ramp 60 ps | ffa/CLK -> u1 -> u4 -> ffb/D | f->f | 265.0 | 266.2 | +0.5% | 257.2 | -2.9% |
| reconv.v | ramp 60 ps | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | r->f | 327.0 | 331.2 | +1.3% | 316.2 | -3.3% |
| reconv.v | ramp 60 ps | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | f->r | 286.9 | 293.2 | +2.2% | 279.8 | -2.5% |
| reconv.v | ramp 60 ps | ffa/CLK -> u5 -> ffc/D | r->r | 322.2 | 317.2 | -1.6% | 308.7 | -4.2% |
| reconv.v | ramp 60 ps | ffa/CLK -> u5 -> ffc/D | f->f | 306.3 | 305.0 | -0.4% | 299.8 | -2.1% |
| reconv.v | ramp 60 ps | ffb/CLK -> u5 -> ffc/D | r->r | 285.6 | 283.8 | -0.6% | 279.9 | -2.0% |
| reconv.v | ramp 60 ps | ffb/CLK -> u5 -> ffc/D | f->f | 280.1 | 280.4 | +0.1% | 277.0 | -1.1% |
| reconv.v | ramp 60 ps | ffc/CLK -> u6 -> ffa/D | r->f | 246.3 | 243.9 | -1.0% | 240.4 | -2.4% |
| reconv.v | ramp 60 ps | ffc/CLK -> u6 -> ffa/D | f->r | 212.7 | 212.1 | -0.3% | 209.0 | -1.7% |
| reconv.v | ramp 150 ps | ffa/CLK -> u1 -> u4 -> ffb/D | r->r | 318.9 | 317.1 | -0.6% | 307.3 | -3.6% |
| reconv.v | ramp 150 ps | ffa/CLK -> u1 -> u4 -> ffb/D | f->f | 299.4 | 300.9 | +0.5% | 291.4 | -2.7% |
| reconv.v | ramp 150 ps | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | r->f | 361.4 | 365.2 | +1.1% | 349.9 | -3.2% |
| reconv.v | ramp 150 ps | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | f->r | 321.2 | 327.8 | +2.0% | 314.0 | -2.3% |
| reconv.v | ramp 150 ps | ffa/CLK -> u5 -> ffc/D | r->r | 356.6 | 351.1 | -1.5% | 342.4 | -4.0% |
| reconv.v | ramp 150 ps | ffa/CLK -> u5 -> ffc/D | f->f | 340.6 | 339.6 | -0.3% | 334.0 | -2.0% |
| reconv.v | ramp 150 ps | ffb/CLK -> u5 -> ffc/D | r->r | 320.0 | 317.7 | -0.7% | 313.6 | -2.0% |
| reconv.v | ramp 150 ps | ffb/CLK -> u5 -> ffc/D | f->f | 314.5 | 315.0 | +0.2% | 311.2 | -1.0% |
| reconv.v | ramp 150 ps | ffc/CLK -> u6 -> ffa/D | r->f | 280.7 | 277.8 | -1.0% | 274.1 | -2.4% |
| reconv.v | ramp 150 ps | ffc/CLK -> u6 -> ffa/D | f->r | 247.1 | 246.7 | -0.1% | 243.2 | -1.6% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u1 -> u4 -> ffb/D | r->r | 412.8 | 411.4 | -0.3% | 315.5 | -23.6% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u1 -> u4 -> ffb/D | f->f | 393.8 | 395.2 | +0.3% | 299.6 | -23.9% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | r->f | 455.3 | 459.5 | +0.9% | 358.1 | -21.4% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | f->r | 415.7 | 422.1 | +1.5% | 322.3 | -22.5% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u5 -> ffc/D | r->r | 450.5 | 445.5 | -1.1% | 350.6 | -22.2% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u5 -> ffc/D | f->f | 435.1 | 434.0 | -0.3% | 342.2 | -21.3% |
| reconv.v | plateau clock (clk_plateau.csv) | ffb/CLK -> u5 -> ffc/D | r->r | 413.9 | 412.0 | -0.5% | 321.8 | -22.3% |
| reconv.v | plateau clock (clk_plateau.csv) | ffb/CLK -> u5 -> ffc/D | f->f | 408.9 | 409.4 | +0.1% | 319.5 | -21.9% |
| reconv.v | plateau clock (clk_plateau.csv) | ffc/CLK -> u6 -> ffa/D | r->f | 374.7 | 372.2 | -0.7% | 282.3 | -24.7% |
| reconv.v | plateau clock (clk_plateau.csv) | ffc/CLK -> u6 -> ffa/D | f->r | 341.5 | 341.1 | -0.1% | 251.4 | -26.4% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u1 -> u4 -> ffb/D | r->r | 517.7 | 514.7 | -0.6% | 482.2 | -6.9% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u1 -> u4 -> ffb/D | f->f | 513.7 | 512.2 | -0.3% | 483.1 | -6.0% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | r->f | 656.4 | 657.4 | +0.2% | 614.1 | -6.4% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | f->r | 584.7 | 588.9 | +0.7% | 547.6 | -6.4% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u5 -> ffc/D | r->r | 483.9 | 476.1 | -1.6% | 461.1 | -4.7% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u5 -> ffc/D | f->f | 459.6 | 457.3 | -0.5% | 442.1 | -3.8% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffb/CLK -> u5 -> ffc/D | r->r | 447.9 | 443.8 | -0.9% | 431.8 | -3.6% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffb/CLK -> u5 -> ffc/D | f->f | 432.0 | 432.5 | +0.1% | 418.8 | -3.1% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffc/CLK -> u6 -> ffa/D | r->f | 422.8 | 418.4 | -1.0% | 406.7 | -3.8% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffc/CLK -> u6 -> ffa/D | f->r | 358.7 | 357.5 | -0.3% | 346.3 | -3.5% |

Generated by `python3 bench/report_path.py --grid small --cells sg13g2_dfrbp_1,sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --jobs 2` (287 s).
Emitted with `--grid small` `--cells sg13g2_dfrbp_1,sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1`: the grid changes only the check and power tables, not the delay tables the arrivals use.
