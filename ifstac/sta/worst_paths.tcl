# The worst register-to-register paths of a netlist by OpenSTA: setup (max) and hold (min),
# one path per endpoint, from the flops' clock pins to their data pins, every pin shown.
# Environment: IFSTAC_LIB (Liberty), IFSTAC_NETLIST (Verilog), IFSTAC_TOP (module),
# IFSTAC_CLOCK (clock port), IFSTAC_PERIOD and IFSTAC_SLEW (library time units),
# IFSTAC_COUNT (paths of each kind), IFSTAC_DCALC (OpenSTA delay calculator).
# Each report is preceded by "@@ max" or "@@ min".
read_liberty $::env(IFSTAC_LIB)
read_verilog $::env(IFSTAC_NETLIST)
link_design $::env(IFSTAC_TOP)
create_clock -name clk -period $::env(IFSTAC_PERIOD) [get_ports $::env(IFSTAC_CLOCK)]
set_input_transition $::env(IFSTAC_SLEW) [all_inputs]
set_clock_transition $::env(IFSTAC_SLEW) [get_clocks clk]
set_load 0 [all_outputs]
set_delay_calculator $::env(IFSTAC_DCALC)
foreach kind {max min} {
  puts "@@ $kind"
  report_checks -path_delay $kind -from [all_registers -clock_pins] -to [all_registers -data_pins] \
    -group_path_count $::env(IFSTAC_COUNT) -endpoint_path_count 1 -fields {input_pin} -format full -digits 5
}
