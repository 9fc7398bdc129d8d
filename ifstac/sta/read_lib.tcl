# Read a Liberty file in OpenSTA and list its cells: any warning is printed by sta itself.
# usage: sta -no_init -no_splash -exit read_lib.tcl   (with env IFSTAC_LIB set)
read_liberty $::env(IFSTAC_LIB)
foreach cell [get_lib_cells */*] {
  puts "cell [get_name $cell]"
}
