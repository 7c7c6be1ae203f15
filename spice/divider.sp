.subckt divider vdda vssa clk p0 p1 p2 p3 p4 out

* Ratio contract. p[4:0] is taken at the rising edge of out and sets the
* length, in clk cycles (8 to 31), of the period that starts at the next
* rising edge. The inputs must hold from 0.5 ns before to 0.5 ns after each
* rising edge of out, and the logic changes them 2 to 6 ns after it. out is
* high for the ratio less 6 cycles and low for 6, so at 1 GHz it falls at
* least 3 ns before each rising edge.

* Every flop is a TSPC flop that stores the inverting function of its first
* stage, so each output below is the next state of that cell's counter.

* CELL 0, FULL CLOCK RATE
* divide by 2, or by 3 once per output period
xf01p0 f0_s0 fo0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles x in half a 1.75 GHz period
xf01p1 f0_a sw0 f0_s0 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as its stack
xf01n0 f0_x fo0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ fast fall of x
xf01n1 f0_x sw0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its neighbour
xf01c f0_x clk f0_a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as its stack
xf02p f0_y clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharges y in half a period
xf02n0 f0_y f0_x f0_b0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ y falls before stage 3 can dip the output
xf02c f0_b0 clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as its stack
xf03p fo0 f0_y vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives the next clock and logic
xf03c fo0 clk f0_c vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series against the pull-up
xf03n f0_c f0_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as its stack
* swallow, set by the mod pulse when the ratio bit is 1
xs01p0 s0_s0 mob0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles x in half a 1.75 GHz period
xs01p1 s0_a pr0b s0_s0 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as its stack
xs01n0 s0_x mob0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ fast fall of x
xs01n1 s0_x pr0b vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its neighbour
xs01c s0_x clk s0_a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as its stack
xs02p s0_y clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharges y in half a period
xs02n0 s0_y s0_x s0_b0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ y falls before stage 3 can dip the output
xs02c s0_b0 clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as its stack
xs03p sw0 s0_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load, full rate
xs03c sw0 clk s0_c vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two in series against the pull-up
xs03n s0_c s0_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
* mod pulse, the next cell's mod gated by this cell's next state
xm01p m0_a mob1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles x in half a 1.75 GHz period
xm01n m0_x mob1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ fast fall of x
xm01c m0_x clk m0_a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as its stack
xm02p m0_y clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharges y in half a period
xm02n0 m0_y f0_x m0_b0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ y falls before stage 3 can dip the output
xm02n1 m0_b0 m0_x m0_b1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as its stack
xm02c m0_b1 clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as its stack
xm03p mo0 m0_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load, full rate
xm03c mo0 clk m0_c vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two in series against the pull-up
xm03n m0_c m0_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xm0ip mob0 mo0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ feeds a full-rate gate
xm0in mob0 mo0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* CELL 1
* divide by 2, or by 3 once per output period
xf11p0 f1_s0 fo1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half rate, narrower than cell 0
xf11p1 f1_a sw1 f1_s0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as its stack
xf11n0 f1_x fo1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xf11n1 f1_x sw1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its neighbour
xf11c f1_x fo0 f1_a vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as its stack
xf12p f1_y fo0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharge at half rate
xf12n0 f1_y f1_x f1_b0 vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ y falls before stage 3 can dip the output
xf12c f1_b0 fo0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xf13p fo1 f1_y vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the cell 2 clock
xf13c fo1 fo0 f1_c vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two in series against the pull-up
xf13n f1_c f1_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
* swallow, set by the mod pulse when the ratio bit is 1
xs11p0 s1_s0 mob1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half rate, narrower than cell 0
xs11p1 s1_a pr1b s1_s0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as its stack
xs11n0 s1_x mob1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xs11n1 s1_x pr1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its neighbour
xs11c s1_x fo0 s1_a vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as its stack
xs12p s1_y fo0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharge at half rate
xs12n0 s1_y s1_x s1_b0 vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ y falls before stage 3 can dip the output
xs12c s1_b0 fo0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xs13p sw1 s1_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ light load
xs13c sw1 fo0 s1_c vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xs13n s1_c s1_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
* mod pulse, the next cell's mod gated by this cell's next state
xm11p m1_a mob2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half rate, narrower than cell 0
xm11n m1_x mob2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xm11c m1_x fo0 m1_a vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as its stack
xm12p m1_y fo0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharge at half rate
xm12n0 m1_y f1_x m1_b0 vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ y falls before stage 3 can dip the output
xm12n1 m1_b0 m1_x m1_b1 vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xm12c m1_b1 fo0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xm13p mo1 m1_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ light load
xm13c mo1 fo0 m1_c vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xm13n m1_c m1_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xm1ip mob1 mo1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xm1in mob1 mo1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* CELL 2
* divide by 2, or by 3 once per output period
xf21p0 f2_s0 fo2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ quarter rate or slower
xf21p1 f2_a sw2 f2_s0 vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xf21n0 f2_x fo2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xf21n1 f2_x sw2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its neighbour
xf21c f2_x fo1 f2_a vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xf22p f2_y fo1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xf22n0 f2_y f2_x f2_b0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xf22c f2_b0 fo1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xf23p fo2 f2_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ light load
xf23c fo2 fo1 f2_c vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xf23n f2_c f2_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
* swallow, set by the mod pulse when the ratio bit is 1
xs21p0 s2_s0 mob2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ quarter rate or slower
xs21p1 s2_a pr2b s2_s0 vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xs21n0 s2_x mob2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xs21n1 s2_x pr2b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its neighbour
xs21c s2_x fo1 s2_a vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xs22p s2_y fo1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xs22n0 s2_y s2_x s2_b0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xs22c s2_b0 fo1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xs23p sw2 s2_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ light load
xs23c sw2 fo1 s2_c vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xs23n s2_c s2_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
* mod pulse, the next cell's mod gated by this cell's next state
xm21p m2_a fo3b vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ quarter rate or slower
xm21n m2_x fo3b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xm21c m2_x fo1 m2_a vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xm22p m2_y fo1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xm22n0 m2_y f2_x m2_b0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xm22n1 m2_b0 m2_x m2_b1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xm22c m2_b1 fo1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xm23p mo2 m2_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ light load
xm23c mo2 fo1 m2_c vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xm23n m2_c m2_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xm2ip mob2 mo2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xm2in mob2 mo2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* CELL 3
* Bypassed while p4 is 0. Its mod output is its own divided clock, and once
* that goes high with p4 at 0 the cell holds it there, which keeps cell 2 in
* its last-cell mode. The held state is the one the cell has just before
* the edge on which cell 2 fires, so when p4 returns the first period is
* already right.
* divide by 2 or 3, holds at 1 while bypassed
xf31p0 f3_s0 fo3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ quarter rate or slower
xf31p1 f3_s0 pr4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its neighbour
xf31p2 f3_a sw3 f3_s0 vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xf31n0 f3_x fo3 f3_s1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xf31n1 f3_s1 pr4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its neighbour
xf31n2 f3_x sw3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its neighbour
xf31c f3_x fo2 f3_a vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xf32p f3_y fo2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xf32n0 f3_y f3_x f3_b0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xf32c f3_b0 fo2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xf33p fo3 f3_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ light load
xf33c fo3 fo2 f3_c vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xf33n f3_c f3_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
* swallow, off while bypassed
xs31p0 s3_s0 fo3b vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ quarter rate or slower
xs31p1 s3_s1 pr3b s3_s0 vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xs31p2 s3_a pr4b s3_s1 vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xs31n0 s3_x fo3b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xs31n1 s3_x pr3b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its neighbour
xs31n2 s3_x pr4b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its neighbour
xs31c s3_x fo2 s3_a vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xs32p s3_y fo2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xs32n0 s3_y s3_x s3_b0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xs32c s3_b0 fo2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xs33p sw3 s3_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ light load
xs33c sw3 fo2 s3_c vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xs33n s3_c s3_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xf3ip fo3b fo3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xf3in fo3b fo3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr4ip pr4 pr4b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr4in pr4 pr4b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* OUTPUT FLOP
* Set by the mod pulse of cell 0 and cleared by that of cell 2, on clk. It
* stores the inverted output.
xo1p0 o_s0 out vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles x in half a 1.75 GHz period
xo1p1 o_a mo0 o_s0 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as its stack
xo1p2 o_a mob2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as its neighbour
xo1n0 o_x out o_s1 vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ fast fall of x
xo1n1 o_x mo0 o_s1 vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its neighbour
xo1n2 o_s1 mob2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xo1c o_x clk o_a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as its stack
xo2p o_y clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharges y in half a period
xo2n0 o_y o_x o_b0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ y falls before stage 3 can dip the output
xo2c o_b0 clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as its stack
xo3p outb o_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the output inverter
xo3c outb clk o_c vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two in series against the pull-up
xo3n o_c o_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its stack
xoip out outb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ DTC input and five register clocks, about 30 fF
xoin out outb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half the pull-up

* RATIO REGISTER
* Clocked by out. Each flop stores the inverted bit.
xr01p r0_a p0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one edge a period
xr01n r0_x p0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr01c r0_x out r0_a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr02p r0_y out vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr02n0 r0_y r0_x r0_b0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr02c r0_b0 out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xr03p pr0b r0_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr03c pr0b out r0_c vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr03n r0_c r0_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xr11p r1_a p1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one edge a period
xr11n r1_x p1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr11c r1_x out r1_a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr12p r1_y out vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr12n0 r1_y r1_x r1_b0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr12c r1_b0 out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xr13p pr1b r1_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr13c pr1b out r1_c vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr13n r1_c r1_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xr21p r2_a p2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one edge a period
xr21n r2_x p2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr21c r2_x out r2_a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr22p r2_y out vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr22n0 r2_y r2_x r2_b0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr22c r2_b0 out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xr23p pr2b r2_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr23c pr2b out r2_c vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr23n r2_c r2_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xr31p r3_a p3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one edge a period
xr31n r3_x p3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr31c r3_x out r3_a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr32p r3_y out vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr32n0 r3_y r3_x r3_b0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr32c r3_b0 out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xr33p pr3b r3_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr33c pr3b out r3_c vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr33n r3_c r3_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xr41p r4_a p4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one edge a period
xr41n r4_x p4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr41c r4_x out r4_a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr42p r4_y out vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr42n0 r4_y r4_x r4_b0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr42c r4_b0 out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack
xr43p pr4b r4_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr43c pr4b out r4_c vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr43n r4_c r4_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its stack

cw_clk clk vssa 5f $ wire estimate
cw_fo0 fo0 vssa 3f $ wire estimate
cw_fo1 fo1 vssa 2f $ wire estimate
cw_fo2 fo2 vssa 2f $ wire estimate
cw_mo0 mo0 vssa 1f $ wire estimate
cw_mob1 mob1 vssa 1f $ wire estimate
cw_mob2 mob2 vssa 2f $ wire estimate
cw_fo3b fo3b vssa 1f $ wire estimate
cw_out out vssa 5f $ wire estimate
.ends
