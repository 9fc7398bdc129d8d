* Ifstac transition deck: @{title}
* Test bench (after the worst-case-input test bench of Subthreshold CMOS Cell Library by 22 nm FDSOI
* Technology, sections 4.2 and 4.3):
* every input is driven by a source through an sg13g2_inv_1, every output
* carries an sg13g2_inv_1 and a capacitor, and the cell under test has its
* own supply VDUT so that its current is measured alone.
* Run by hand: copy the kit's libs.tech/ngspice/.spiceinit here, set
* PDK_ROOT and PDK=ihp-sg13g2, then `ngspice -b deck.sp`.
.lib '@{corner_lib}' @{section}
.include '@{cell_spice}'@{view_subckt}
.options num_threads=1 @{options}
.temp @{temp}

VDUT vdut 0 @{vdd}
VBENCH vbench 0 @{vdd}

* input sources (inverted: each drives its pin through an inverter)
@{stimulus}

XDUT @{dut_ports} @{cell}

* output loads
@{loads}

.tran @{step} @{tstop}

* the cell's internal node voltages in the settled previous state
@{measures}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata @{wave} @{vectors}
.endc
.end
