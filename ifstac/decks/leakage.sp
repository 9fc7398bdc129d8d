* Ifstac leakage deck: @{title}
* The same bench as transition.sp with every source at DC.  The stored
* state is held by .nodeset on the cell's nodes (taken from the settled
* state of a transient run); .op then finds the static point, and the
* cell's own supply current is its leakage.
.lib '@{corner_lib}' @{section}
.include '@{cell_spice}'@{view_subckt}
.options num_threads=1 @{options}
.temp @{temp}

VDUT vdut 0 @{vdd}
VBENCH vbench 0 @{vdd}

@{stimulus}

XDUT @{dut_ports} @{cell}

@{loads}

@{nodeset}

.control
op
print @{prints}
.endc
.end
