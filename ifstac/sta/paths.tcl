# Arrival times of given flop-to-flop paths with OpenSTA report_checks.
# Environment: IFSTAC_LIB (Liberty), IFSTAC_NETLIST (Verilog), IFSTAC_TOP (module),
# IFSTAC_CLOCK (clock port), IFSTAC_PERIOD and IFSTAC_SLEW (library time units),
# IFSTAC_SDF (SDF file or empty), IFSTAC_SPEF (the wires as SPEF, or empty),
# IFSTAC_DCALC (OpenSTA delay calculator: dmp_ceff_elmore, arnoldi, ...),
# IFSTAC_LUMPED (a set_load on every net, library cap units, 0 for none: comparison only),
# IFSTAC_PATHS (lines "id from_pin to_pin rise|fall max|min through_pin ..."; min for a hold path).
# Each report is preceded by "@@ id"; the parasitic annotation report by "@@ annotation".
read_liberty $::env(IFSTAC_LIB)
read_verilog $::env(IFSTAC_NETLIST)
link_design $::env(IFSTAC_TOP)
create_clock -name clk -period $::env(IFSTAC_PERIOD) [get_ports $::env(IFSTAC_CLOCK)]
set_input_transition $::env(IFSTAC_SLEW) [all_inputs]
# an ideal clock takes its slew from set_clock_transition, not from the port
set_clock_transition $::env(IFSTAC_SLEW) [get_clocks clk]
set_load 0 [all_outputs]
if {$::env(IFSTAC_LUMPED) != 0} { set_load $::env(IFSTAC_LUMPED) [get_nets *] }
set_delay_calculator $::env(IFSTAC_DCALC)
if {$::env(IFSTAC_SPEF) != ""} {
  # the SPEF holds the wire alone (PIN_CAP NONE): OpenSTA adds the Liberty pin capacitances
  read_spef $::env(IFSTAC_SPEF)
  puts "@@ annotation"
  report_parasitic_annotation -report_unannotated
}
if {$::env(IFSTAC_SDF) != ""} { read_sdf $::env(IFSTAC_SDF) }
set fh [open $::env(IFSTAC_PATHS)]
set lines [split [string trim [read $fh]] "\n"]
close $fh
foreach line $lines {
  set id [lindex $line 0]
  set from [lindex $line 1]
  set to [lindex $line 2]
  set edge [lindex $line 3]
  set cmd [list report_checks -path_delay [lindex $line 4] -from [get_pins $from] -format full -digits 5]
  foreach p [lrange $line 5 end] { lappend cmd -through [get_pins $p] }
  if {$edge == "rise"} { lappend cmd -rise_to [get_pins $to] } else { lappend cmd -fall_to [get_pins $to] }
  puts "@@ $id"
  eval $cmd
}
