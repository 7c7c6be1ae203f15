yosys -import

set root $::env(GRAINCLK_ROOT)
set liberty $::env(FLOW_SYNTH_LIBERTY)
set output $::env(FLOW_MODULE_STAT)
set dont_use {-dont_use *lpflow* -dont_use *probe*}

# The same mapping as flow/synth.tcl, with the hierarchy kept so that stat
# prints each module. The flattened netlist of flow/synth.tcl is the one
# that counts; this one only splits it by module.
read_liberty -lib $liberty
read_slang -D SYNTHESIS --keep-hierarchy --top grainclk_ctrl {*}[lsort [glob $root/rtl/*.sv]]
hierarchy -check -top grainclk_ctrl
synth -top grainclk_ctrl -noabc -extra-map $::env(FLOW_HOME)/platforms/common/lcu_kogge_stone.v
opt -purge
dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero
abc -D 10000 -liberty $liberty {*}$dont_use \
  -script {+strash;&get,-n;&dch,-f;&nf,{D};&put;buffer;upsize,{D};dnsize,{D};stime,-p}
opt_clean -purge
tee -o $output stat -liberty $liberty
