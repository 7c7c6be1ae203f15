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
# The trim and the sampler decision belong to the calibration domain on the
# falling ref_clk edge, so they are timed against ref_clk like the register
# port.
set ref_inputs [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*] sign_in}]
set ref_outputs [get_ports {reg_rdata[*] locked lock_lost band[*] pump_code[*] preset_en clk_gate_en trim[*]}]
set fb_outputs [get_ports {ratio[*] coarse[*] fine[*]}]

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

# Running word N, F and gain, request and acknowledge (ref to fb). The word
# path's remainder and quotient registers hold the data until the acknowledge.
bound_crossing [get_cells {word.remainder* word.quotient*}] [get_cells word.crossing.dst_data*] $crossing_bound
bound_crossing [get_cells word.crossing.request*] [get_cells word.crossing.req_sync.first*] $crossing_bound
bound_crossing [get_cells word.crossing.acknowledge*] [get_cells word.crossing.ack_sync.first*] $crossing_bound

# fb edge count in Gray code (fb to ref): the bound keeps the bits' skew
# below one fb period, so the count is off by one edge at most.
bound_crossing [get_cells fb_counter.count_gray*] [get_cells count_sync.first*] $crossing_bound

# frac_run and dtc_on, two-flop synchronisers (ref to fb)
bound_crossing [get_cells frac_run*] [get_cells frac_en_sync.first*] $crossing_bound
bound_crossing [get_cells sequencer.dtc_on*] [get_cells dtc_on_sync.first*] $crossing_bound

# Soft reset and chip reset into the fb reset synchronisers (ref to fb):
# asserted at once, released by two fb flops
bound_crossing [list [get_cells regs.soft_reset*] [get_ports rst_n]] \
  [get_cells fb_reset.*] $crossing_bound

# Chip reset into the fb side of the word crossing, released without a
# synchroniser: every flop there holds its reset value and its load clock is
# gated off at the release, so no arrival time matters.
set_false_path -from [get_ports rst_n] -to [get_cells {word.crossing.dst_data* word.crossing.acknowledge* word.crossing.req_sync.*}]

# HALF-PERIOD PATHS
# The calibration domain runs on the falling ref_clk edge. It takes the
# residue and fine count of an fb edge from the fractional datapath there, and the fb domain reads K and
# its reciprocal from it, with no synchroniser. In lock the fb edge sits at
# the rising ref_clk, so either side has half a reference period, and K and
# its reciprocal move only in a calibration burst, which runs in lock. The
# bound keeps 2 ns of the 10 ns for the difference of the clock trees and
# the fb edge's offset, and a hold miss cannot occur with the edges 10 ns
# apart.
set half_period_bound 8.0

bound_crossing [get_cells {frac.* word.crossing.dst_data*}] [get_cells lms.*] $half_period_bound
bound_crossing [get_cells {reciprocal.k_in_use* reciprocal.k_reciprocal*}] [get_cells frac.*] $half_period_bound
