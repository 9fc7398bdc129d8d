* Ifstac path deck: @{title}
* The kit's cell netlists of one flop-to-flop path: the launch flop, the
* combinational stages, the capture flop and every other cell input on the
* path's nets (as loads).  Reset, then the launch flop's D at 1 for the first
* clock edge (its output rises) and at 0 for the second (it falls).
.lib '@{corner_lib}' @{section}
.include '@{cell_spice}'@{view_subckt}
.options num_threads=1
.temp @{temp}

@{stimulus}

@{instances}

@{wires}

.tran @{step} @{tstop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata @{wave} @{vectors}
.endc
.end
