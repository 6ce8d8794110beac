# LIBRARIES
define_corners slow fast typical
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner typical $::env(TYPICAL_LIB)

# ROUTED DESIGN
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
report_parasitic_annotation

# CHECKS
check_setup -verbose
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3

# SLACK
foreach corner {slow fast} {
  set setup [sta::worst_slack -max -corner $corner]
  set hold [sta::worst_slack -min -corner $corner]
  # With no path timed the slack reads infinite.
  if {abs($setup) > 1e3 || abs($hold) > 1e3} { error "no setup or hold path timed at the $corner corner" }
  puts [format "figure %s_setup_ns %.4f" $corner $setup]
  puts [format "figure %s_hold_ns %.4f" $corner $hold]
}

# SIZE
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller] || [$master getType] ne "CORE"} continue
  if {[string match "*tapvpwrvgnd*" [$master getName]]} continue
  incr cells
}
puts "figure cells $cells"
puts "figure flops [llength [all_registers -cells]]"
puts "figure clock_gates [llength [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*"]]"
report_design_area

# ANTENNAS
check_antennas -report_violating_nets

# POWER
# Gated clocks and enables only show their saving with the activity of a real run, so the
# activity comes from the synthesized netlist simulated over a locked run with one droop.
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)
report_activity_annotation
report_power -scene typical -digits 6
