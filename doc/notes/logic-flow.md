# Logic flow: figures and run time

`make synth` (flow/synth.sh) runs the flow's own synthesis (flow/synth.tcl, mapped at ss_100C_1v60),
splits it by module with the hierarchy kept (flow/module_stat.tcl), and times the netlist before
placement with OpenSTA and flow/constraint.sdc at the slow and fast corners (flow/synth_sta.tcl, ideal
clocks, no wires). `make flow` takes the logic on through ORFS on sky130hd. Every figure here is from the
RTL of commit 53cc27b with the top of the commit that adds this text, by flow/synth.sh
(build folder of that run: synth3), never from silicon.

## Design size

| Item | Value | Budget |
|---|---|---|
| Cells after synthesis | 6,262 | 6,000 |
| Cell area after synthesis | 51,008 um2 | 30,000 um2 |
| Flip-flops | 599 | 500 |
| Clock gates (sky130_fd_sc_hd__dlclkp_1) | 5 | |
| Flip-flops clocked in the locked state outside a burst | 182 (logic bench, W1) | 300 |

The table by module, its causes and the attempts are in the note "Logic: size against its budget".
The flow bench will print core_area_um2 beside the cell area; at 45 % utilisation the core is about 2.2
times the cell area.

## Timing before placement

| Corner | Setup slack | Hold slack | Worst path |
|---|---|---|---|
| ss_100C_1v60 | −1.55 ns | +0.11 ns | fb domain: the gain register through the DTC-off gate and the code product stage |
| ff_n40C_1v95 | +5.60 ns | +0.08 ns | |

The pump code output (five gates on the reference domain's flops) changed ABC's mapping of the
whole netlist. On the same script the logic then reads 6,254 cells, 51,122 um2 and −2.24 ns at
ss_100C_1v60 (+5.29 ns at ff_n40C_1v95). The worst path is still the code product stage in the fb
domain, which the change does not touch, so we read the 0.69 ns as the spread of the mapping.

The reset pins' recovery checks are printed apart (reset_recovery_slack_ns, −17.59 ns at the slow
corner): before placement rst_n drives about 600 reset pins through one gate with no buffer tree, which
the flow's repair builds. The reference domain's worst path has +1.77 ns, and the half-period paths from
K and its reciprocal into the datapath +0.17 ns against their 8 ns bound.

## Power

| Activity | Total at tt_025C_1v80, both clocks at 50 MHz |
|---|---|
| default (0.1 toggle rate on every input, flip-flops clocked) | 5.52 mW |
| logic bench VCD of the locked, settled state (512 reference cycles after the R7 burst, RTL) | 3.13 mW |

The second figure is not yet the locked state's activity. read_vcd annotated only the 72 ports, because
the RTL's internal names do not match the flattened netlist's, so OpenSTA propagated the ports'
activity through the default activity of every other net, the gated clocks included. The locked
state's power needs a VCD of the netlist itself, which the flow bench is to make on the routed design.

## Run time

flow/synth.sh takes about 3 minutes on one thread: 50 s of synthesis, 80 s for the statistics by
module, and about 20 s of timing at each corner. No ORFS run of the rebuilt logic has been made yet.
The runs of the logic before the rebuild, which never reached the end of detailed routing, are in the
note "Flow: setup misses at the slow corner".
