* Ifstac stage table deck: @{title}
* A run-time copy of the cell with the swept nodes brought out as ports and
* driven by sources; every other node finds its DC value (seeded by .nodeset
* from the settled state).  The current of the source on node X is the
* current the cell pushes into X: I(X) = i(VF_X).
.lib '@{corner_lib}' @{section}
.include '@{cell_spice}'
@{subckt}
.options num_threads=1 @{options}
.temp @{temp}

VDUT vdut 0 @{vdd}

* pins at their DC levels
@{pins}

XDUT @{dut_ports} @{xname}

* swept nodes
@{forced}

@{nodeset}

.control
set wr_singlescale
option numdgt=9
@{sweep}
.endc
.end
