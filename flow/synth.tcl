yosys -import

set root $::env(GRAINCLK_ROOT)
set liberty $::env(FLOW_SYNTH_LIBERTY)
set output $::env(FLOW_NETLIST)
set dont_use {-dont_use *lpflow* -dont_use *probe*}

# READ
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top grainclk_ctrl {*}[lsort [glob $root/rtl/*.sv]]
hierarchy -check -top grainclk_ctrl

# GENERIC SYNTHESIS
# The generic abc pass of synth stalls in &fraig on the multipliers, so synth
# runs without it and adders reach the mapper as Kogge-Stone carry trees.
synth -top grainclk_ctrl -flatten -noabc -extra-map $::env(FLOW_HOME)/platforms/common/lcu_kogge_stone.v
yosys rename -wire
opt -purge

# MAPPING
# Cells are mapped with the slow corner's Liberty and a 10 ns delay target,
# by the stock liberty script less its &fraig and scorr steps.
# The flow's own abc script has no delay target, so its area recovery slowed
# every adder to the longest path of the design, a 20 ns reference path, and
# left ripple chains of maj3 cells of about 0.9 ns a bit in the fb domain.
dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero
set constraints [file rootname $output]_abc.constr
set channel [open $constraints w]
puts $channel "set_driving_cell sky130_fd_sc_hd__buf_1\nset_load 5.0"
close $channel
abc -D 10000 -liberty $liberty -constr $constraints {*}$dont_use \
  -script {+strash;&get,-n;&dch,-f;&nf,{D};&put;buffer;upsize,{D};dnsize,{D};stime,-p}
splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_4 A X
check -assert -mapped
tee -o [file rootname $output]_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
