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

# Interpolator line ports that a flop drives, through buffers and inverters
# at most
set register_outputs {}
foreach pin [all_registers -output_pins] { dict set register_outputs [get_full_name $pin] 1 }

set flop_lines 0
set all_lines  0
foreach port [get_ports {therm_i[*] sign_i[*] therm_q[*] sign_q[*]}] {
  incr all_lines
  set net    [get_nets [string map {[ \[ ] \]} [get_full_name $port]]]
  set driver [get_pins -of_objects $net -filter "direction == output"]
  for {set stage 0} {$stage < 4 && [llength $driver] == 1} {incr stage} {
    if {[dict exists $register_outputs [get_full_name $driver]]} break
    set cell [get_cells -of_objects $driver]
    if {![regexp {__(buf|clkbuf|inv|clkinv)_[0-9]+$} [get_property $cell ref_name]]} break
    set input  [get_pins -of_objects $cell -filter "direction == input"]
    set driver [get_pins -of_objects [get_nets -of_objects $input] -filter "direction == output"]
  }
  if {[llength $driver] == 1 && [dict exists $register_outputs [get_full_name $driver]]} {
    incr flop_lines
  }
}
puts "lines $flop_lines $all_lines"

puts "== end"
