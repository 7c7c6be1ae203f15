.subckt bbpd vdda vssa clk data t0 t1 t2 t3 t4 t5 q

* CLOCK PATH WITH TRIM
xm1 ca clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, light load on refbuf
xm2 ca clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ twice the nfet for a balanced inverter
xm3 ckt ca vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ empties the bank well within the low phase
xm4 ckt ca vdda vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38 nf=1 $ sets the trim step, about 4 ps at ff for the 110 ps half span
xm5 c2 ckt vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, its gate adds to the bank
xm6 c2 ckt vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ minimum, its gate adds to the bank
xm7 ck c2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 nf=1 $ discharges the tail and precharge gates quickly
xm8 ck c2 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ 65 ps edge on 8 fF, sharp sampling instant
cw_ckt ckt vssa 2f $ wire estimate
cw_ck ck vssa 2f $ wire estimate

* TRIM BANK
* The bank sits on the node that rises with the reference, so an open switch
* lets its plate rise with ckt and never forward-biases the junction. On a
* falling node the plates went below ground and the first edge came late.
xc0 ckt s0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 $ 2.6 fF unit
xc1 ckt s1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 $ binary by count, exact ratios
xc2 ckt s2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xc3 ckt s3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xc4 ckt s4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xc5 ckt s5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
xs0 s0 t0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ width follows the unit count, equal RC per bit
xs1 s1 t1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ 2 units
xs2 s2 t2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1 $ 4 units
xs3 s3 t3 vssa vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 nf=1 $ 8 units
xs4 s4 t4 vssa vssa sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02 nf=1 $ 16 units
xs5 s5 t5 vssa vssa sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46 nf=1 $ 32 units

* DATA PATH
xm9 da data vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ copy of xm1
xm10 da data vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ copy of xm2
xm11 dt da vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ copy of xm3
xm12 dt da vdda vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38 nf=1 $ copy of xm4
xm13 dn dt vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ copy of xm5
xm14 dn dt vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ copy of xm6
xm15 dp dn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, drives one latch gate
xm16 dp dn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ minimum, drives one latch gate
cw_dt dt vssa 2f $ wire estimate
cw_dp dp vssa 1f $ wire estimate
cw_dn dn vssa 1f $ wire estimate

* DATA LOAD
* Mid-scale (32 units on, 31 open) plus 35 units that stand for the reference
* buffer and the latch aperture, about 200 ps at tt, so code 32 sits near zero
* offset at the pins. Being C/I like the trim, the allowance tracks the step
* over corners.
xc6 dt s6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 $ mid-scale, closed
xc7 dt s7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=31 $ mid-scale, open
xc8 dt vssa sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=35 $ aperture and buffer allowance
xs6 s6 vdda vssa vssa sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46 nf=1 $ same as xs5
xs7 s7 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=13.02 l=0.15 ad=3.78 as=3.78 pd=26.62 ps=26.62 nf=1 $ the five lower switches, open

* STRONGARM LATCH
xm17 tail ck vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ twice the pair for a fast start
xm18 x1 dp tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ offset is a few ps on rail-to-rail inputs
xm19 x2 dn tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches xm18
xm20 sn sp x1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ equal to the pair, short regeneration
xm21 sp sn x2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches xm20
xm22 sn sp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ holds the high side, small to keep sn light
xm23 sp sn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches xm22
xm24 sn ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 $ precharge has 10 ns, small
xm25 sp ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 $ precharge has 10 ns, small
xm26 x1 ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 $ clears the last decision from x1
xm27 x2 ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 $ clears the last decision from x2
cw_sn sn vssa 1f $ wire estimate
cw_sp sp vssa 1f $ wire estimate

* OUTPUT BUFFERS
* An inverter on each latch output keeps the load on sn and sp equal whatever
* q holds, so the previous decision cannot bend the next one.
xm28 an sn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, drives two gates
xm29 an sn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ minimum, drives two gates
xm30 ap sp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ matches xm28
xm31 ap sp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ matches xm29

* SR LATCH
xm32 q ap vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, q drives one flop input
xm33 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum
xm34 q qb n1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1 $ stacked, twice the inverter pfet
xm35 n1 ap vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1 $ stacked, twice the inverter pfet
xm36 qb an vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ matches xm32
xm37 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ matches xm33
xm38 qb q n2 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1 $ matches xm34
xm39 n2 an vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1 $ matches xm35
.ends
