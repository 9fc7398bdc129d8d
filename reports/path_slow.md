# `ifstac path` at slow

Flop-to-flop arrival (launch CLK threshold crossing to capture D threshold crossing), both launch edges of every path of `tests/cases/pipe4.v` (3 paths) and `tests/cases/reconv.v` (5 paths, two reconverging at a NAND, two meeting at a mux), under ramps, two clock waveforms the models never saw, and pi wire loads on every path net. SPICE is one transistor-level ngspice deck per path (kit netlists of the path's cells and of every other input on its nets). STA is OpenSTA `report_checks` with the emitted Liberty (a wire read from the SPEF that `ifstac path` writes, below), and in one run with the SDF that `ifstac emit --sdf` wrote for pipe4 (IOPATH from the CSMs at each instance's load, 60 ps input ramps).

- CSM vs SPICE over 76 path edges: median -0.3%, worst -1.9%, all within 10%: yes.
- STA vs SPICE: median -3.4%, worst -16.0%, within 10%: 66/76.

Per run, the worst |error| against SPICE:

| netlist | clock / wire | CSM | STA |
|---|---|---|---|
| pipe4.v | ramp 60 ps | 1.2% | 2.9% |
| pipe4.v | ramp 400 ps | 1.1% | 2.9% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | 1.2% | 6.2% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | 1.2% | 5.6% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | 1.1% | 6.9% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | 1.2% | 3.2% |
| reconv.v | ramp 60 ps | 1.9% | 4.1% |
| reconv.v | ramp 150 ps | 1.8% | 4.0% |
| reconv.v | plateau clock (clk_plateau.csv) | 1.6% | 16.0% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | 1.9% | 6.8% |

Where OpenSTA misses, the clock is the plateau waveform (it stops at 50% of VDD for 150 ps, then completes): its Liberty slew says little about when the flop actually switches, and a slew is all STA propagates. The CSM integrates the waveform itself.

![errors](figures/path_slow.png)

## Wires: OpenSTA reads the SPEF

`ifstac path --wire pi:C1,R,C2` writes every net a cell drives as a SPEF `*D_NET` (`ifstac/spef.py`, default `BUILD/path/<module>.spef`): C1 at the driver's pin, R, C2 at the far end, where all the net's receivers sit (one receiver: its pin is the far end; several: an internal node `net:1` with each receiver's pin on it by a 0 ohm resistor). That is the pi the CSM integrates (receiver C(V) at the far end) and the SPICE deck builds (`far_<net>`, every receiver on it). The SPEF holds the wire alone (`PIN_CAP NONE`); OpenSTA adds the Liberty pin capacitances. `sta/paths.tcl` reads it with `read_spef` and times with `dmp_ceff_elmore` (OpenSTA's default, set explicitly): the driver sees the pi through an effective C, the receivers the Elmore delay of the tree. `report_parasitic_annotation` shows every driver of the SPEF annotated (checked on each run; the unannotated drivers are the top-level inputs and the unconnected Q_N pins); OpenSTA prints no warning.

Over the 22 wire path edges, STA against SPICE:

- SPEF, `dmp_ceff_elmore` (what `ifstac path` reports): median -5.0%, worst -6.9%.
- SPEF, `arnoldi`: median -4.5%, worst -6.2%.
- the former lumped `set_load` of C1 + C2 on every net: median -5.5%, worst -8.4%.

The delay the wire adds (arrival with the wire less the same edge without it, same clock; 22 edges, SPICE adds 83 to 466 ps), as a share of what SPICE adds: SPEF `dmp_ceff_elmore` 80-94% (median 89%), SPEF `arnoldi` 81-96% (median 91%), lumped 79-91% (median 87%).

What changed against the lumped load: on 22 of the 22 edges the SPEF brings STA closer to SPICE, by +0.1 to +1.8 points of error (dmp_ceff_elmore); most where R is large (5f-500-10f), least at 2f-200-4f where the wire's resistance shields little. What remains: without any wire, STA is already -4.0% to -1.1% off SPICE on these same edges (the Liberty tables and the slews STA propagates), and the reduced pi (effective C at the driver, Elmore to the receivers) gives a median 89% of the delay the wire adds in SPICE.

| netlist | clock / wire | path | edge | SPICE ps | STA SPEF dmp | err | STA SPEF arnoldi | err | STA lumped | err |
|---|---|---|---|---|---|---|---|---|---|---|
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 512.4 | 484.8 | -5.4% | 487.4 | -4.9% | 484.4 | -5.5% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 509.8 | 486.3 | -4.6% | 488.5 | -4.2% | 485.7 | -4.7% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff1/CLK -> u3 -> ff2/D | r->r | 522.3 | 499.8 | -4.3% | 501.1 | -4.1% | 499.3 | -4.4% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff1/CLK -> u3 -> ff2/D | f->f | 516.7 | 494.9 | -4.2% | 495.8 | -4.1% | 494.1 | -4.4% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 632.3 | 596.6 | -5.6% | 600.3 | -5.1% | 596.1 | -5.7% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 565.9 | 534.4 | -5.6% | 537.9 | -5.0% | 533.7 | -5.7% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 697.0 | 652.4 | -6.4% | 657.0 | -5.7% | 642.2 | -7.9% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 711.8 | 672.8 | -5.5% | 675.4 | -5.1% | 663.2 | -6.8% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff1/CLK -> u3 -> ff2/D | r->r | 636.4 | 610.6 | -4.1% | 611.9 | -3.9% | 604.9 | -5.0% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff1/CLK -> u3 -> ff2/D | f->f | 621.3 | 599.7 | -3.5% | 603.3 | -2.9% | 594.2 | -4.4% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 913.6 | 850.9 | -6.9% | 857.4 | -6.2% | 837.3 | -8.4% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 814.6 | 760.6 | -6.6% | 766.8 | -5.9% | 746.2 | -8.4% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u1 -> u4 -> ffb/D | r->r | 783.8 | 730.7 | -6.8% | 736.2 | -6.1% | 719.7 | -8.2% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u1 -> u4 -> ffb/D | f->f | 789.4 | 745.0 | -5.6% | 753.4 | -4.6% | 734.9 | -6.9% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | r->f | 1008.1 | 944.2 | -6.3% | 951.6 | -5.6% | 929.3 | -7.8% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | f->r | 899.3 | 843.6 | -6.2% | 858.3 | -4.6% | 827.9 | -7.9% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u5 -> ffc/D | r->r | 729.4 | 695.0 | -4.7% | 697.8 | -4.3% | 688.6 | -5.6% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u5 -> ffc/D | f->f | 704.3 | 677.6 | -3.8% | 687.0 | -2.5% | 671.5 | -4.7% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffb/CLK -> u5 -> ffc/D | r->r | 676.7 | 649.7 | -4.0% | 651.0 | -3.8% | 644.0 | -4.8% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffb/CLK -> u5 -> ffc/D | f->f | 661.8 | 639.6 | -3.4% | 643.2 | -2.8% | 634.2 | -4.2% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffc/CLK -> u6 -> ffa/D | r->f | 642.2 | 618.1 | -3.8% | 619.2 | -3.6% | 612.5 | -4.6% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffc/CLK -> u6 -> ffa/D | f->r | 542.6 | 524.5 | -3.4% | 526.1 | -3.1% | 517.8 | -4.6% |

## Every path edge

| netlist | clock / wire | path | edge | SPICE ps | CSM ps | CSM err | STA ps | STA err |
|---|---|---|---|---|---|---|---|---|
| pipe4.v | ramp 60 ps | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 391.5 | 388.7 | -0.7% | 380.2 | -2.9% |
| pipe4.v | ramp 60 ps | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 375.7 | 376.1 | +0.1% | 367.6 | -2.2% |
| pipe4.v | ramp 60 ps | ff1/CLK -> u3 -> ff2/D | r->r | 439.3 | 434.2 | -1.2% | 429.3 | -2.3% |
| pipe4.v | ramp 60 ps | ff1/CLK -> u3 -> ff2/D | f->f | 432.3 | 431.1 | -0.3% | 427.4 | -1.1% |
| pipe4.v | ramp 60 ps | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 448.2 | 449.6 | +0.3% | 435.8 | -2.8% |
| pipe4.v | ramp 60 ps | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 402.6 | 406.0 | +0.8% | 393.0 | -2.4% |
| pipe4.v | ramp 400 ps | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 516.9 | 512.8 | -0.8% | 501.7 | -2.9% |
| pipe4.v | ramp 400 ps | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 500.1 | 501.0 | +0.2% | 489.6 | -2.1% |
| pipe4.v | ramp 400 ps | ff1/CLK -> u3 -> ff2/D | r->r | 564.7 | 558.3 | -1.1% | 550.7 | -2.5% |
| pipe4.v | ramp 400 ps | ff1/CLK -> u3 -> ff2/D | f->f | 556.6 | 555.9 | -0.1% | 549.4 | -1.3% |
| pipe4.v | ramp 400 ps | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 573.6 | 573.7 | +0.0% | 557.2 | -2.9% |
| pipe4.v | ramp 400 ps | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 526.9 | 530.9 | +0.7% | 515.0 | -2.3% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 456.9 | 453.3 | -0.8% | 428.8 | -6.2% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 440.6 | 441.4 | +0.2% | 417.2 | -5.3% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff1/CLK -> u3 -> ff2/D | r->r | 504.8 | 498.8 | -1.2% | 477.8 | -5.3% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff1/CLK -> u3 -> ff2/D | f->f | 497.2 | 496.3 | -0.2% | 477.0 | -4.1% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 513.7 | 514.2 | +0.1% | 484.4 | -5.7% |
| pipe4.v | RC-tail clock (clk_rc_tail.csv) | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 467.5 | 471.2 | +0.8% | 442.6 | -5.3% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 512.4 | 508.9 | -0.7% | 484.8 | -5.4% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 509.8 | 508.4 | -0.3% | 486.3 | -4.6% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff1/CLK -> u3 -> ff2/D | r->r | 522.3 | 516.2 | -1.2% | 499.8 | -4.3% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff1/CLK -> u3 -> ff2/D | f->f | 516.7 | 516.1 | -0.1% | 494.9 | -4.2% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 632.3 | 632.2 | -0.0% | 596.6 | -5.6% |
| pipe4.v | ramp 60 ps, wire pi 2f-200-4f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 565.9 | 568.0 | +0.4% | 534.4 | -5.6% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 697.0 | 692.8 | -0.6% | 652.4 | -6.4% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 711.8 | 709.4 | -0.3% | 672.8 | -5.5% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff1/CLK -> u3 -> ff2/D | r->r | 636.4 | 629.6 | -1.1% | 610.6 | -4.1% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff1/CLK -> u3 -> ff2/D | f->f | 621.3 | 620.4 | -0.1% | 599.7 | -3.5% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 913.6 | 912.4 | -0.1% | 850.9 | -6.9% |
| pipe4.v | ramp 60 ps, wire pi 5f-500-10f | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 814.6 | 815.8 | +0.2% | 760.6 | -6.6% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff0/CLK -> u1 -> u2 -> ff1/D | r->r | 391.5 | 388.7 | -0.7% | 379.7 | -3.0% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff0/CLK -> u1 -> u2 -> ff1/D | f->f | 375.7 | 376.1 | +0.1% | 370.1 | -1.5% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff1/CLK -> u3 -> ff2/D | r->r | 439.3 | 434.2 | -1.2% | 430.1 | -2.1% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff1/CLK -> u3 -> ff2/D | f->f | 432.3 | 431.1 | -0.3% | 430.3 | -0.5% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | r->f | 448.2 | 449.6 | +0.3% | 433.8 | -3.2% |
| pipe4.v | ramp 60 ps, OpenSTA with the emitted SDF | ff2/CLK -> u4 -> u5 -> u6 -> ff3/D | f->r | 402.6 | 406.0 | +0.8% | 391.3 | -2.8% |
| reconv.v | ramp 60 ps | ffa/CLK -> u1 -> u4 -> ffb/D | r->r | 433.4 | 427.9 | -1.3% | 418.8 | -3.4% |
| reconv.v | ramp 60 ps | ffa/CLK -> u1 -> u4 -> ffb/D | f->f | 409.4 | 409.0 | -0.1% | 400.1 | -2.3% |
| reconv.v | ramp 60 ps | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | r->f | 501.7 | 504.1 | +0.5% | 487.3 | -2.9% |
| reconv.v | ramp 60 ps | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | f->r | 443.3 | 449.2 | +1.3% | 433.8 | -2.1% |
| reconv.v | ramp 60 ps | ffa/CLK -> u5 -> ffc/D | r->r | 493.6 | 484.3 | -1.9% | 473.2 | -4.1% |
| reconv.v | ramp 60 ps | ffa/CLK -> u5 -> ffc/D | f->f | 473.6 | 469.7 | -0.8% | 463.6 | -2.1% |
| reconv.v | ramp 60 ps | ffb/CLK -> u5 -> ffc/D | r->r | 439.3 | 434.2 | -1.2% | 429.3 | -2.3% |
| reconv.v | ramp 60 ps | ffb/CLK -> u5 -> ffc/D | f->f | 432.3 | 431.1 | -0.3% | 427.4 | -1.1% |
| reconv.v | ramp 60 ps | ffc/CLK -> u6 -> ffa/D | r->f | 375.8 | 371.9 | -1.1% | 367.2 | -2.3% |
| reconv.v | ramp 60 ps | ffc/CLK -> u6 -> ffa/D | f->r | 325.4 | 324.1 | -0.4% | 319.9 | -1.7% |
| reconv.v | ramp 150 ps | ffa/CLK -> u1 -> u4 -> ffb/D | r->r | 473.7 | 467.7 | -1.3% | 457.9 | -3.3% |
| reconv.v | ramp 150 ps | ffa/CLK -> u1 -> u4 -> ffb/D | f->f | 449.9 | 449.7 | -0.0% | 440.0 | -2.2% |
| reconv.v | ramp 150 ps | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | r->f | 542.0 | 543.8 | +0.3% | 526.4 | -2.9% |
| reconv.v | ramp 150 ps | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | f->r | 483.8 | 489.9 | +1.3% | 473.7 | -2.1% |
| reconv.v | ramp 150 ps | ffa/CLK -> u5 -> ffc/D | r->r | 533.8 | 524.1 | -1.8% | 512.4 | -4.0% |
| reconv.v | ramp 150 ps | ffa/CLK -> u5 -> ffc/D | f->f | 514.1 | 510.4 | -0.7% | 503.5 | -2.1% |
| reconv.v | ramp 150 ps | ffb/CLK -> u5 -> ffc/D | r->r | 479.6 | 474.0 | -1.2% | 468.4 | -2.3% |
| reconv.v | ramp 150 ps | ffb/CLK -> u5 -> ffc/D | f->f | 472.8 | 471.7 | -0.2% | 467.3 | -1.2% |
| reconv.v | ramp 150 ps | ffc/CLK -> u6 -> ffa/D | r->f | 416.1 | 411.6 | -1.1% | 406.3 | -2.4% |
| reconv.v | ramp 150 ps | ffc/CLK -> u6 -> ffa/D | f->r | 365.9 | 364.8 | -0.3% | 359.8 | -1.7% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u1 -> u4 -> ffb/D | r->r | 546.5 | 540.7 | -1.1% | 467.1 | -14.5% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u1 -> u4 -> ffb/D | f->f | 523.5 | 523.1 | -0.1% | 449.4 | -14.1% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | r->f | 614.8 | 616.9 | +0.3% | 535.6 | -12.9% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | f->r | 557.4 | 563.3 | +1.1% | 483.2 | -13.3% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u5 -> ffc/D | r->r | 606.6 | 597.1 | -1.6% | 521.6 | -14.0% |
| reconv.v | plateau clock (clk_plateau.csv) | ffa/CLK -> u5 -> ffc/D | f->f | 587.7 | 583.7 | -0.7% | 513.0 | -12.7% |
| reconv.v | plateau clock (clk_plateau.csv) | ffb/CLK -> u5 -> ffc/D | r->r | 552.4 | 547.0 | -1.0% | 477.6 | -13.5% |
| reconv.v | plateau clock (clk_plateau.csv) | ffb/CLK -> u5 -> ffc/D | f->f | 546.3 | 545.1 | -0.2% | 476.8 | -12.7% |
| reconv.v | plateau clock (clk_plateau.csv) | ffc/CLK -> u6 -> ffa/D | r->f | 488.9 | 484.6 | -0.9% | 415.5 | -15.0% |
| reconv.v | plateau clock (clk_plateau.csv) | ffc/CLK -> u6 -> ffa/D | f->r | 439.5 | 438.1 | -0.3% | 369.3 | -16.0% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u1 -> u4 -> ffb/D | r->r | 783.8 | 777.8 | -0.8% | 730.7 | -6.8% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u1 -> u4 -> ffb/D | f->f | 789.4 | 786.0 | -0.4% | 745.0 | -5.6% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | r->f | 1008.1 | 1007.3 | -0.1% | 944.2 | -6.3% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u2 -> u3 -> u4 -> ffb/D | f->r | 899.3 | 902.8 | +0.4% | 843.6 | -6.2% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u5 -> ffc/D | r->r | 729.4 | 715.4 | -1.9% | 695.0 | -4.7% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffa/CLK -> u5 -> ffc/D | f->f | 704.3 | 698.6 | -0.8% | 677.6 | -3.8% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffb/CLK -> u5 -> ffc/D | r->r | 676.7 | 669.4 | -1.1% | 649.7 | -4.0% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffb/CLK -> u5 -> ffc/D | f->f | 661.8 | 661.1 | -0.1% | 639.6 | -3.4% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffc/CLK -> u6 -> ffa/D | r->f | 642.2 | 635.6 | -1.0% | 618.1 | -3.8% |
| reconv.v | ramp 150 ps, wire pi 5f-500-10f | ffc/CLK -> u6 -> ffa/D | f->r | 542.6 | 540.5 | -0.4% | 524.5 | -3.4% |

Generated by `python3 bench/report_path.py --corner slow --grid small --out reports/path_slow.md --jobs 6` (102 s).
Emitted with `--grid small`: the grid changes only the check and power tables, not the delay tables the arrivals use.
