set corner $::env(FLOW_CORNER)
set libraries "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib"
set liberty [dict get {
  slow    sky130_fd_sc_hd__ss_100C_1v60.lib
  fast    sky130_fd_sc_hd__ff_n40C_1v95.lib
  typical sky130_fd_sc_hd__tt_025C_1v80.lib
} $corner]

read_liberty $libraries/$liberty
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# SLACK
if {$corner ne "typical"} {
  report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
  report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
  puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
  puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
}

# AREA AND POWER
# In lock fb_clk runs at the reference rate, so power is taken with both
# clocks at 50 MHz and the default input activity.
if {$corner eq "typical"} {
  set block [ord::get_db_block]
  set core [$block getCoreArea]
  set unit [expr {double([$block getDbUnitsPerMicron])}]
  set area [expr {([$core xMax] - [$core xMin]) * ([$core yMax] - [$core yMin]) / ($unit * $unit)}]
  puts "core_area_um2 = [format %.0f $area]"

  create_clock -name fb_clk -period 20.0 [get_ports fb_clk]
  set_propagated_clock [all_clocks]
  report_power
}
