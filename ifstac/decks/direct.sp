* Ifstac direct transistor-level deck: @{title}
* The kit's cell netlist, its pins driven by ideal sources: the related pin
* by the waveform under test, the others by the steps that set the previous
* state first.  Each output carries the load under test (or none).
.lib '@{corner_lib}' @{section}
.include '@{cell_spice}'
@{subckt}
.options num_threads=1 @{options}
.temp @{temp}

VDUT vdut 0 @{vdd}

@{stimulus}

XDUT @{dut_ports} @{cell}

@{loads}

.tran @{step} @{tstop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata @{wave} @{vectors}
.endc
.end
