# Timing of the synthesised netlist before placement, with ideal clocks and
# no wires, at the corner that FLOW_CORNER names.
set corner $::env(FLOW_CORNER)
set libraries "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib"
set liberty [dict get {
  slow    sky130_fd_sc_hd__ss_100C_1v60.lib
  fast    sky130_fd_sc_hd__ff_n40C_1v95.lib
  typical sky130_fd_sc_hd__tt_025C_1v80.lib
} $corner]

read_liberty $libraries/$liberty
read_verilog $::env(FLOW_NETLIST)
link_design grainclk_ctrl
read_sdc $::env(FLOW_SDC)

# WORST SLACK
# Before placement the reset nets have no buffer tree, so the recovery and
# removal checks of the reset pins (and the bounded reset crossings into
# them) are printed apart from the synchronous paths. The routed design times
# them with the buffers that the flow gives them.
proc worst_slack {delay reset} {
  set worst ""
  foreach path [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 5000 -endpoint_path_count 1] {
    set pin [get_full_name [get_property $path endpoint]]
    set on_reset [regexp {/(RESET_B|SET_B)$} $pin]
    if {$on_reset == $reset} {
      set slack [get_property $path slack]
      if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
  }
  if {$worst eq ""} { error "no $delay path found" }
  return $worst
}

if {$corner ne "typical"} {
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
  puts "setup_slack_ns = [format %.4f [worst_slack max 0]]"
  puts "hold_slack_ns = [format %.4f [worst_slack min 0]]"
  puts "reset_recovery_slack_ns = [format %.4f [worst_slack max 1]]"
}

# POWER
# Both clocks at 50 MHz as in lock: first the default activity, then the
# activity of the locked, settled state from the logic bench's VCD.
if {$corner eq "typical"} {
  create_clock -name fb_clk -period 20.0 [get_ports fb_clk]
  puts "== power, default activity"
  report_power
  if {[info exists ::env(FLOW_VCD)]} {
    read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
    puts "== power, activity of $::env(FLOW_VCD)"
    report_power
  }
}
