# `ifstac path` at typ

Flop-to-flop arrival (launch CLK threshold crossing to capture D threshold crossing), both launch edges of every path of `tests/cases/pipe4.v` (3 paths) and `tests/cases/reconv.v` (5 paths, two reconverging at a NAND, two meeting at a mux), under ramps, two clock waveforms the models never saw, and pi wire loads on every path net. SPICE is one transistor-level ngspice deck per path (kit netlists of the path's cells and of every other input on its nets). STA is OpenSTA `report_checks` with the emitted Liberty (a wire as its total C by `set_load` on the nets), and in one run with the SDF that `ifstac emit --sdf` wrote for pipe4 (IOPATH from the CSMs at each instance's load, 60 ps input ramps).

- CSM vs SPICE over 60 path edges: median -0.0%, worst +2.2%, all within 10%: yes.
- STA vs SPICE: median -4.2%, worst -26.4%, within 10%: 50/60.

Per run, the worst |error| against SPICE:

| netlist | clock / wire | CSM | STA |
|---|---|---|---|
| pipe4.v | ramp 60 ps | 1.3% | 3.0% |
| pipe4.v | ramp 400 ps | 1.1% | 2.8% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | 1.2% | 5.1% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | 0.8% | 6.8% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | 1.3% | 2.2% |
| reconv.v | ramp 60 ps | 2.2% | 4.2% |
| reconv.v | plateau clock (clk_plateau.csv) | 1.5% | 26.4% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | 1.6% | 9.1% |

Where OpenSTA misses, the clock is the plateau waveform (it stops at 50% of VDD for 150 ps, then completes): its Liberty slew says little about when the flop actually switches, and a slew is all STA propagates. The CSM integrates the waveform itself.

![errors](figures/path_typ.png)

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
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 333.1 | 331.5 | -0.5% | 312.2 | -6.3% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 327.6 | 326.8 | -0.3% | 308.6 | -5.8% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff1/CLK -> u3 -> ff2/D | r->r | 339.0 | 336.3 | -0.8% | 324.8 | -4.2% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff1/CLK -> u3 -> ff2/D | f->f | 332.1 | 332.6 | +0.2% | 317.9 | -4.3% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 408.1 | 408.8 | +0.2% | 380.1 | -6.8% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 363.4 | 365.6 | +0.6% | 338.5 | -6.8% |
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
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u1 -> u4 -> ffb/D | r->r | 517.7 | 514.7 | -0.6% | 470.9 | -9.1% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u1 -> u4 -> ffb/D | f->f | 513.7 | 512.2 | -0.3% | 472.5 | -8.0% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | r->f | 656.4 | 657.4 | +0.2% | 598.7 | -8.8% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | f->r | 584.7 | 588.9 | +0.7% | 531.6 | -9.1% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u5 -> ffc/D | r->r | 483.9 | 476.1 | -1.6% | 454.1 | -6.2% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u5 -> ffc/D | f->f | 459.6 | 457.3 | -0.5% | 435.8 | -5.2% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffb/CLK -> u5 -> ffc/D | r->r | 447.9 | 443.8 | -0.9% | 425.7 | -4.9% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffb/CLK -> u5 -> ffc/D | f->f | 432.0 | 432.5 | +0.1% | 413.3 | -4.3% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffc/CLK -> u6 -> ffa/D | r->f | 422.8 | 418.4 | -1.0% | 400.7 | -5.2% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffc/CLK -> u6 -> ffa/D | f->r | 358.7 | 357.5 | -0.3% | 339.5 | -5.4% |

Generated by `python3 bench/report_path.py` (194 s with a warm cache).
