# Logic flow: figures and run time

The logic is taken through flow/run.sh (`make flow`). Synthesis maps it with flow/synth.tcl against ss_100C_1v60 with a 10 ns delay target, and ORFS on sky130hd places, builds the clock tree and routes it while repairing at ss_100C_1v60 and ff_n40C_1v95. Every figure here is from the flow on the RTL of commit 4915480, in which the fractional datapath's tap division ran over three stages and its rounding over a fourth. That split moved the code and ratio three fb edges later, and it is not in the committed RTL, because the loop runs that drive the datapath were not run with it. The LMS rewrite of that commit is kept, with placement and routing estimates or extraction as stated, never from silicon.

## Design size

| Item | Value |
|---|---|
| Cells after synthesis | 14,696, of which 1,176 flip-flops |
| Cell area after synthesis | 119,354 µm² |
| Core area at 45 % utilisation | 270,763 µm² |
| Cell area after placement and repair | 155,130 µm² |

The flow bench takes core_area_um2 from the core box of the routed database. A scratch test of flow/report.tcl on the clock-tree database (placement parasitics in place of the extraction) gave 262,982 µm² from that box, against ORFS's 270,763 µm²; the difference between the two measures is not traced. The same test gave 6.55 mW at tt_025C_1v80 with both clocks at 50 MHz and the default activity, a placed estimate that is not the routed figure and is not written to flow/logic_power.txt.

The logic is about six times the 20,000 µm² that the architecture's area estimate gives it. The LMS with its replica, the DTC code division and the sequencer's products take most of it.

## Timing

| Stage | Worst setup slack | Worst hold slack | Worst path |
|---|---|---|---|
| Global placement | −8.24 ns | −0.14 ns | LMS replica |
| Detailed placement | −8.34 ns | −0.14 ns | LMS replica |
| Clock tree and repair | −6.39 ns | +0.13 ns | LMS replica |
| Global routing, during repair (build/flow) | −7.05 ns | | LMS replica |
| Global routing, no repair (build/flow-b) | −7.75 ns | +0.14 ns | LMS replica |

The misses and their causes are in the note "Flow: setup misses at the slow corner".

## Run time

With one thread (the setting of these runs, while other runs shared the machine), synthesis took 33 s, the floorplan 40 s, placement 5.2 minutes and the clock tree with its repair 4.1 minutes, in build/flow-b. Two runs gave the same figures to the last digit up to the clock tree. Repair after global routing was still going after 17 minutes on the replica's miss in the first run (build/flow), so SKIP_INCREMENTAL_REPAIR now skips it. Pin access and global routing with antenna repair took about 15 minutes on one thread and left no antenna violation. Detailed routing had only started when the run was stopped, so no run has reached the end of detailed routing yet, so route_violations, the routed slacks, power_mw and the whole run time are not measured.
