# Clock-gating checks that OpenSTA infers from the written clock gate.
# Usage: sta -no_splash -exit clock_gating.tcl, with LIB set to the Liberty file.

if {![info exists ::env(LIB)]} {
  puts "clock_gating: set LIB to the Liberty file"
  exit 2
}
set here [file dirname [file normalize [info script]]]

read_liberty $::env(LIB)
read_verilog [file join $here clock_gating.v]
link_design gated_pair

create_clock -name clk -period 2.0 [get_ports clk]
set_input_delay 0.3 -clock clk [get_ports {en se rst_n d0 d1}]
set_output_delay 0.3 -clock clk [get_ports {q0 q1}]
set_input_transition 0.1 [all_inputs]

# SETUP AND HOLD OF THE GATE
# OpenSTA names the endpoint a clock gating-check end-point only where it inferred the check from the cell
report_checks -from [get_ports en] -to [get_pins gate/GATE] -path_delay max -format full_clock_expanded
report_checks -from [get_ports en] -to [get_pins gate/GATE] -path_delay min -format full_clock_expanded
