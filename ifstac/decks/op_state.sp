* Ifstac state operating point (ifstac.check_values): @{title}
* The leakage reference of one stable state: every input from an ideal DC source,
* one sg13g2_inv_1 on each output on a supply of its own (the leakage bench's load),
* the stored state seeded by .nodeset from a check deck's walk into the state.
* The cell's own supply current is the state's leakage current.
.lib '@{corner_lib}' @{section}
.include '@{cell_spice}'@{view_subckt}
.options num_threads=1
.temp @{temp}

VCELL vcell 0 @{vdd}
VLOAD vload 0 @{vdd}

@{inputs}

XDUT @{dut_ports} @{cell}

@{loads}

@{nodeset}

.control
op
print @{prints}
.endc
.end
