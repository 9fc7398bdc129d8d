* Ifstac playback deck: @{title}
* One arc's current-source model, as written by `ifstac emit --spice` (@{model}),
* instead of the kit's transistor netlist.  The subcircuit's .ic sets the arc's
* previous state; the related pin follows the waveform under test from t = 0, the
* other inputs are held at that state; the output carries the load under test.
* The table files are read relative to this deck's folder.
.include '@{model}'
.options num_threads=1 @{options}
.temp @{temp}

VDUT vdut 0 @{vdd}

@{stimulus}

XDUT @{dut_ports} @{subckt}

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
