# Every corner's library read side by side, with one instance of every cell linked.
# Usage: sta -no_init -no_splash -exit corners.tcl, with CORNERS and LIBS set to one corner name
# and one Liberty file a line, in the same order.

foreach variable {CORNERS LIBS} {
  if {![info exists ::env($variable)]} {
    puts "corners: set CORNERS and LIBS"
    exit 2
  }
}
set corners [split [string trim $::env(CORNERS)] "\n"]
set libraries [split [string trim $::env(LIBS)] "\n"]
if {[llength $corners] < 2 || [llength $corners] != [llength $libraries]} {
  puts "corners: give two or more corners, each with one library"
  exit 2
}

# LIBRARIES
# Each library read is compared with the cells of the same name read before it, and OpenSTA warns
# (1110, 1111) on a port or timing group that only one of the two has.
define_corners {*}$corners
foreach corner $corners library $libraries {
  read_liberty -corner $corner $library
}

# ONE INSTANCE A CELL
# A cell missing from one corner passes the reading and only fails the link (1112).
set cells {}
foreach cell [get_lib_cells */*] {
  lappend cells [get_name $cell]
}
set cells [lsort -unique $cells]
set channel [file tempfile netlist corners.v]
puts $channel "module corners_top ();"
set index 0
foreach cell $cells {
  puts $channel "  $cell cell$index ();"
  incr index
}
puts $channel "endmodule"
close $channel
read_verilog $netlist
file delete $netlist
link_design corners_top

# CLK TO Q
# report_edges gives min:max a corner, in the order of define_corners.
foreach instance [get_cells *] {
  set clock [get_pins -quiet [get_full_name $instance]/CLK]
  set output [get_pins -quiet [get_full_name $instance]/Q]
  if {$clock ne "" && $output ne "" && [get_timing_edges -from $clock -to $output] ne ""} {
    puts "clock to Q of [get_property $instance ref_name]"
    report_edges -from $clock -to $output
    break
  }
}

puts "corners: [llength $corners] corners, [llength $cells] cells linked"
