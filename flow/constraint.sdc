# CLOCKS
# fb_clk is held to 10 ns, the shortest DTC output period over every hop and
# band-search trial at any corner, with margin. It is 20 ns in lock.
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name fb_clk -period 10.0 [get_ports fb_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The rows judge slack with a 5% derate on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set ref_inputs [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*] sign_in}]
set ref_outputs [get_ports {reg_rdata[*] locked lock_lost band[*] pump_en preset_en clk_gate_en}]
set fb_outputs [get_ports {ratio[*] coarse[*] fine[*] trim[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay -clock ref_clk -max 2.0 $ref_inputs
set_input_delay -clock ref_clk -min 0.1 $ref_inputs
set_output_delay -clock ref_clk -max 2.0 $ref_outputs
set_output_delay -clock ref_clk -min 0.0 $ref_outputs
set_output_delay -clock fb_clk -max 2.0 $fb_outputs
set_output_delay -clock fb_clk -min 0.0 $fb_outputs

# CROSSINGS
# ref_clk and fb_clk are asynchronous outside lock. Every path between them
# below is bounded to one fb period (10 ns) by its data path alone, and its
# hold check is removed because the receiving flops or the protocol take care
# of the arrival time. A new crossing left out here is timed as synchronous
# and shows as a large miss.
set crossing_bound 10.0

proc bound_crossing {from to bound} {
  set_max_delay -ignore_clock_latency -from $from -to $to $bound
  set_false_path -hold -from $from -to $to
}

# Running word, request and acknowledge (ref to fb): held data and request
bound_crossing [get_cells word_crossing.hold*] [get_cells word_crossing.dst_data*] $crossing_bound
bound_crossing [get_cells word_crossing.request*] [get_cells word_crossing.req_sync.first*] $crossing_bound
bound_crossing [get_cells word_crossing.acknowledge*] [get_cells word_crossing.ack_sync.first*] $crossing_bound

# Readback of DTC_GAIN, DTC_RATIO and TRIM, request and acknowledge (fb to ref)
bound_crossing [get_cells readback_crossing.hold*] [get_cells readback_crossing.dst_data*] $crossing_bound
bound_crossing [get_cells readback_crossing.request*] [get_cells readback_crossing.req_sync.first*] $crossing_bound
bound_crossing [get_cells readback_crossing.acknowledge*] [get_cells readback_crossing.ack_sync.first*] $crossing_bound

# fb edge count in Gray code (fb to ref): the bound keeps the bits' skew
# below one fb period, so the count is off by one edge at most.
bound_crossing [get_cells fb_counter.count_gray*] [get_cells count_sync.first*] $crossing_bound

# frac_run, dtc_on and lms_run, two-flop synchronisers (ref to fb)
bound_crossing [get_cells frac_run*] [get_cells frac_en_sync.first*] $crossing_bound
bound_crossing [get_cells sequencer.dtc_on*] [get_cells dtc_on_sync.first*] $crossing_bound
bound_crossing [get_cells sequencer.lms_run*] [get_cells lms_run_sync.first*] $crossing_bound

# cal_failed and settled, two-flop synchronisers (fb to ref)
bound_crossing [get_cells lms.cal_failed*] [get_cells cal_failed_sync.first*] $crossing_bound
bound_crossing [get_cells lms.settled*] [get_cells settled_sync.first*] $crossing_bound

# Soft reset and chip reset into the fb reset synchronisers (ref to fb):
# asserted at once, released by two fb flops
bound_crossing [list [get_cells regs.soft_reset*] [get_ports rst_n]] \
  [get_cells {fb_reset.* fb_crossing_reset.*}] $crossing_bound

# fb reset into the sampler capture flops on the falling ref_clk (fb to ref).
# Their first capture after a release may be lost, which does no harm because
# the LMS reads them only in CALIBRATE.
bound_crossing [get_cells fb_reset.rst_out_n*] \
  [get_cells {frac.sign_captured* frac.residue_captured* frac.fine_captured*}] $crossing_bound

# HALF-PERIOD PATHS
# Residue and fine count of an fb edge are taken on the falling ref_clk, and
# the captured set is read at the next fb edge, with no synchroniser. In lock
# the fb edge sits at the rising ref_clk, so either side has half a reference
# period. The bound keeps 2 ns of that for the difference of the two clock
# trees and the fb edge's offset, and a hold miss cannot occur with the edges
# 10 ns apart.
set half_period_bound 8.0

bound_crossing [get_cells {frac.edge_residue* frac.edge_fine*}] \
  [get_cells {frac.residue_captured* frac.fine_captured*}] $half_period_bound
bound_crossing [get_cells {frac.sign_captured* frac.residue_captured* frac.fine_captured*}] \
  [get_cells lms.*] $half_period_bound
