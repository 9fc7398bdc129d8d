# report_dcalc over every arc of a test netlist, at several input slews and loads.
# Environment: IFSTAC_LIB (Liberty), IFSTAC_NETLIST (Verilog, top module "top"),
# IFSTAC_ARCS (a file of "instance from_pin to_pin" lines), IFSTAC_SLEWS, IFSTAC_LOADS
# (space-separated, in the library's units; a slew "R/F" sets the rise and fall input
# transitions apart, so that an arc timed from the wrong input edge shows).  Each case is preceded by a line
# "@@ <slew> <load> <instance> <from> <to>" so the reports can be told apart.
read_liberty $::env(IFSTAC_LIB)
read_verilog $::env(IFSTAC_NETLIST)
link_design top
set fh [open $::env(IFSTAC_ARCS)]
set arcs [split [string trim [read $fh]] "\n"]
close $fh
foreach slew $::env(IFSTAC_SLEWS) {
  set rf [split $slew "/"]
  if {[llength $rf] == 2} {
    set_input_transition -rise [lindex $rf 0] [all_inputs]
    set_input_transition -fall [lindex $rf 1] [all_inputs]
  } else {
    set_input_transition $slew [all_inputs]
  }
  foreach load $::env(IFSTAC_LOADS) {
    set_load $load [all_outputs]
    foreach arc $arcs {
      lassign $arc inst from to
      puts "@@ $slew $load $inst $from $to"
      report_dcalc -from $inst/$from -to $inst/$to -digits 6
    }
  }
}
