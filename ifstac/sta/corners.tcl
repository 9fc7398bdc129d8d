# One design timed at several corners in one OpenSTA session (define_corners), each corner
# with its own Liberty.  Environment:
#   IFSTAC_CORNERS  "name lib name lib ..." (corner name, Liberty file; in that order)
#   IFSTAC_REG2REG  "1": only register-to-register paths (clock pins to data pins)
#   IFSTAC_NETLIST, IFSTAC_TOP  the design;  IFSTAC_CLOCK  its clock port ("" for none: a
#   virtual clock times port to port);  IFSTAC_PERIOD, IFSTAC_SLEW  library time units
# Prints "@@ corner NAME" before each corner's report_checks (worst setup path).
set pairs $::env(IFSTAC_CORNERS)
set names {}
foreach {name lib} $pairs { lappend names $name }
define_corners {*}$names
foreach {name lib} $pairs { read_liberty -corner $name $lib }
read_verilog $::env(IFSTAC_NETLIST)
link_design $::env(IFSTAC_TOP)
if {$::env(IFSTAC_CLOCK) != ""} {
  create_clock -name clk -period $::env(IFSTAC_PERIOD) [get_ports $::env(IFSTAC_CLOCK)]
  set_clock_transition $::env(IFSTAC_SLEW) [get_clocks clk]
} else {
  create_clock -name clk -period $::env(IFSTAC_PERIOD)
}
foreach port [all_inputs] {
  if {[get_full_name $port] != $::env(IFSTAC_CLOCK)} { set_input_delay 0 -clock clk $port }
}
set_input_transition $::env(IFSTAC_SLEW) [all_inputs]
set_output_delay 0 -clock clk [all_outputs]
set_load 0 [all_outputs]
set scope {}
if {[info exists ::env(IFSTAC_REG2REG)] && $::env(IFSTAC_REG2REG) == "1"} {
  set scope [list -from [all_registers -clock_pins] -to [all_registers -data_pins]]
}
foreach name $names {
  puts "@@ corner $name"
  report_checks -corner $name -path_delay max -format full -digits 5 {*}$scope
}
