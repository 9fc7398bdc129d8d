* Ifstac pin capacitance deck: @{title}
* The kit's cell netlist, its inputs driven by ideal sources through every single input
* change between stable states (ramps), each output loaded by a capacitor; each measured
* change's pin charge is a .meas INTEG of its source's current over the ramp's 2%-98%.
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

@{measures}

.control
option numdgt=8
run
.endc
.end
