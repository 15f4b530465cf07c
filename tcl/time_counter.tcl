# OpenSTA: time a mapped netlist and report the recovery or removal checks at one asynchronous pin of
# its flops.  signoff.sta_time_async sources this after setting:
#   hrt_lib        Liberty file (the written library only)
#   hrt_netlist    mapped Verilog netlist
#   hrt_top        top module name
#   hrt_sdc        SDC file
#   hrt_flop_cell  library cell whose pin is checked (sky130_fd_sc_hd__dfrtp_1, ...)
#   hrt_pin        its asynchronous pin (RESET_B or SET_B)
#   hrt_delay      max (recovery checks) or min (removal checks)
#   hrt_paths      how many paths to report per endpoint
#   hrt_digits     digits in the reports
# Output: "hrt-flop <instance>" per flop, then its report_checks text, then "hrt-done".
read_liberty $hrt_lib
read_verilog $hrt_netlist
link_design $hrt_top
read_sdc $hrt_sdc
if {$hrt_delay ne "max" && $hrt_delay ne "min"} { error "hrt_delay: $hrt_delay is not max or min" }
foreach hrt_inst [get_cells *] {
  if {[get_property $hrt_inst ref_name] ne $hrt_flop_cell} { continue }
  set hrt_name [get_full_name $hrt_inst]
  puts "hrt-flop $hrt_name"
  report_checks -to [get_pins $hrt_name/$hrt_pin] -path_delay $hrt_delay \
    -group_path_count $hrt_paths -endpoint_path_count $hrt_paths \
    -format full_clock_expanded -fields {slew cap input_pins} -digits $hrt_digits
}
puts "hrt-done"
