# Flow: setup misses at the slow corner

The flow times the fb clock at 10 ns and the reference clock at 20 ns, at ss_100C_1v60 and ff_n40C_1v95, with a 5 % derate on cells and nets. Every figure below is from the slow corner. The first three come from a timing look at the synthesised netlist alone (ideal clocks, no wires, no resizing), the others from the flow's own reports.

## What failed

| Stage of the work | fb domain | Reference domain | Half-period paths |
|---|---|---|---|
| RTL as found, stock ORFS synthesis | −13.48 ns (frac, code split) | −10.17 ns (sequencer) | |
| Tap division in two stages and rounding in a third, adders without the platform map, after detailed placement | −13.91 ns (LMS replica) | | −10.69 ns (residue mean) |
| Tap division in three stages, replica and clamps as carry-save sums, a register stage in the G step (later removed), own synthesis, synthesised netlist | −6.98 ns (LMS replica) | −2.14 ns (sequencer) | −2.63 ns (residue mean) |
| Committed RTL (without the G step stage), make flow, after clock tree synthesis and repair | −6.39 ns (LMS replica) | −3.19 ns after placement (sequencer) | −2.89 ns (residue mean) |

## Cause

- The DTC code divided the product by K over five restoring steps and rounded it in the same fb cycle as the split. Each step is a 24-bit compare and subtract, about 3 to 4 ns at the slow corner.
- The flow's abc script has no delay target. Its area recovery slowed every adder to the longest path of the design, a 20 ns reference path, so fb adders came out as ripple chains of maj3_1 cells at about 0.9 ns a bit.
- The LMS replica's recursion holds a subtraction, a 20-bit sum, two products by the replica gain and the add into the advance register in one cycle. After clock tree synthesis its data path was 14.9 ns at the slow corner, against 10 ns.
- The residue mean (a 25-bit subtraction and a 24-bit add) starts from the capture flops on the falling ref_clk, so it has the 8 ns of a half-period path.
- In the reference domain, the hop window check multiplies the stored band count by the searched word and that product by HOP_WINDOW before a compare, all in one 20 ns cycle.

## Fix so far

- The tap division was split over three fb stages and the rounding over a fourth, with the carry delayed to match, and the frac, logic and LMS benches passed. The split moves the code and ratio three fb edges later and leaves the first three edges after reset to cleared stages. The loop runs that drive the datapath were not run with it, so it is not in the committed RTL, and the committed datapath keeps its earlier stages.
- flow/synth.tcl maps the design itself, against the slow corner's Liberty with a 10 ns delay target, and hands the netlist to ORFS.
- The replica update is taken as one carry-save sum, (a << 10) + 16 e c + s c, whose bits 27:10 equal the old result to the bit (checked on two million random operands with wrapping values in a scratch Icarus run). The G and K clamps test value + step − limit as three-term sums beside the add.

With the split, these took the fb domain from −13.9 ns to −6.4 ns. The replica still misses 10 ns, and so do the residue mean and the sequencer's window product. Their fixes are not built yet:

- The replica cannot be pipelined without changing its response. Folding the running sum into the carry-save tree as well would take its carry chain out of the path, but that form is exact only while the 20-bit sum cannot wrap, which is not shown, so it was not used.
- The residue mean can take a register stage on the captured sign, residue and fine count, as plain pipelining.
- The band-frequency product can be registered, because it changes only at the end of a band search, many cycles before any hop decision reads it.
