# ------------------------------------------------------------------------------
# sta.tcl  OpenSTA estimate of rx_logic at one library corner
# ------------------------------------------------------------------------------

# Ideal clocks and no wire loads: the library's default wire load is not
# applied by OpenSTA unless a model is set, and none is.

read_liberty $env(TIMING_LIBRARY)
read_verilog $env(TIMING_NETLIST)
link_design rx_logic
read_sdc $env(TIMING_SDC)

set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

puts "== setup"
report_checks -path_delay max -format end -group_path_count 100000 -endpoint_path_count 1 -digits 3

puts "== hold"
report_checks -path_delay min -format end -group_path_count 100000 -endpoint_path_count 1 -digits 3

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

puts "== design"
puts "cells [llength [get_cells *]]"
puts "registers [llength [all_registers]]"
foreach clock [all_clocks] {
  foreach source [get_property $clock sources] {
    set object [get_full_name $source]
    if {[catch {get_property [get_cells -of_objects $source] ref_name} cell]} {
      set cell port
    }
    puts "clock [get_name $clock] [get_property $clock period] $object $cell"
  }
}

puts "== end"
