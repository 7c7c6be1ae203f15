DTC INL at one corner

* The caller includes the kit header and the cells and sets vdd, tap1 to tap6 and
* fine1 to fine6. Each code is held for two input pulses and read on the second, so
* the delay is settled from the one before. On the second pulse of the first code
* every tap of the line is read at its own node, from the fine stage's output t0.

.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* SUPPLIES
vdd vdd 0 {vdd}
vdtc vdtc 0 {vdd}
xbias vdd 0 ib_vco ib_cp ib_dtc vpre biasgen
rvco ib_vco 0 20k
rcp ib_cp 0 20k

* INPUT DRIVER
vpulse pulse 0 pulse(0 {vdd} 2.9n 30p 30p 14n 20n)
xdp1 pulseb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdn1 pulseb pulse 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdp2 in pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdn2 in pulseb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
cw_in in 0 10f

* DEVICE UNDER TEST
xdtc vdtc 0 in out c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 ib_dtc dtc

* LOAD
cw_out out 0 20f
xlp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xln outb out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
cload out 0 10f

* CODES
* A code changes 10 ns after a rising input edge, once out has risen and while in
* is still high, so the DTC takes it in its next load window.
vc0 c0 0 pwl(0 {vdd*bit(tap1,1)} 33n {vdd*bit(tap1,1)} 33.05n {vdd*bit(tap2,1)} 73n {vdd*bit(tap2,1)} 73.05n {vdd*bit(tap3,1)}
+ 113n {vdd*bit(tap3,1)} 113.05n {vdd*bit(tap4,1)} 153n {vdd*bit(tap4,1)} 153.05n {vdd*bit(tap5,1)} 193n {vdd*bit(tap5,1)} 193.05n {vdd*bit(tap6,1)})
vc1 c1 0 pwl(0 {vdd*bit(tap1,2)} 33n {vdd*bit(tap1,2)} 33.05n {vdd*bit(tap2,2)} 73n {vdd*bit(tap2,2)} 73.05n {vdd*bit(tap3,2)}
+ 113n {vdd*bit(tap3,2)} 113.05n {vdd*bit(tap4,2)} 153n {vdd*bit(tap4,2)} 153.05n {vdd*bit(tap5,2)} 193n {vdd*bit(tap5,2)} 193.05n {vdd*bit(tap6,2)})
vc2 c2 0 pwl(0 {vdd*bit(tap1,4)} 33n {vdd*bit(tap1,4)} 33.05n {vdd*bit(tap2,4)} 73n {vdd*bit(tap2,4)} 73.05n {vdd*bit(tap3,4)}
+ 113n {vdd*bit(tap3,4)} 113.05n {vdd*bit(tap4,4)} 153n {vdd*bit(tap4,4)} 153.05n {vdd*bit(tap5,4)} 193n {vdd*bit(tap5,4)} 193.05n {vdd*bit(tap6,4)})
vc3 c3 0 pwl(0 {vdd*bit(tap1,8)} 33n {vdd*bit(tap1,8)} 33.05n {vdd*bit(tap2,8)} 73n {vdd*bit(tap2,8)} 73.05n {vdd*bit(tap3,8)}
+ 113n {vdd*bit(tap3,8)} 113.05n {vdd*bit(tap4,8)} 153n {vdd*bit(tap4,8)} 153.05n {vdd*bit(tap5,8)} 193n {vdd*bit(tap5,8)} 193.05n {vdd*bit(tap6,8)})
vc4 c4 0 pwl(0 {vdd*bit(tap1,16)} 33n {vdd*bit(tap1,16)} 33.05n {vdd*bit(tap2,16)} 73n {vdd*bit(tap2,16)} 73.05n {vdd*bit(tap3,16)}
+ 113n {vdd*bit(tap3,16)} 113.05n {vdd*bit(tap4,16)} 153n {vdd*bit(tap4,16)} 153.05n {vdd*bit(tap5,16)} 193n {vdd*bit(tap5,16)} 193.05n {vdd*bit(tap6,16)})
vf0 f0 0 pwl(0 {vdd*bit(fine1,1)} 33n {vdd*bit(fine1,1)} 33.05n {vdd*bit(fine2,1)} 73n {vdd*bit(fine2,1)} 73.05n {vdd*bit(fine3,1)}
+ 113n {vdd*bit(fine3,1)} 113.05n {vdd*bit(fine4,1)} 153n {vdd*bit(fine4,1)} 153.05n {vdd*bit(fine5,1)} 193n {vdd*bit(fine5,1)} 193.05n {vdd*bit(fine6,1)})
vf1 f1 0 pwl(0 {vdd*bit(fine1,2)} 33n {vdd*bit(fine1,2)} 33.05n {vdd*bit(fine2,2)} 73n {vdd*bit(fine2,2)} 73.05n {vdd*bit(fine3,2)}
+ 113n {vdd*bit(fine3,2)} 113.05n {vdd*bit(fine4,2)} 153n {vdd*bit(fine4,2)} 153.05n {vdd*bit(fine5,2)} 193n {vdd*bit(fine5,2)} 193.05n {vdd*bit(fine6,2)})
vf2 f2 0 pwl(0 {vdd*bit(fine1,4)} 33n {vdd*bit(fine1,4)} 33.05n {vdd*bit(fine2,4)} 73n {vdd*bit(fine2,4)} 73.05n {vdd*bit(fine3,4)}
+ 113n {vdd*bit(fine3,4)} 113.05n {vdd*bit(fine4,4)} 153n {vdd*bit(fine4,4)} 153.05n {vdd*bit(fine5,4)} 193n {vdd*bit(fine5,4)} 193.05n {vdd*bit(fine6,4)})
vf3 f3 0 pwl(0 {vdd*bit(fine1,8)} 33n {vdd*bit(fine1,8)} 33.05n {vdd*bit(fine2,8)} 73n {vdd*bit(fine2,8)} 73.05n {vdd*bit(fine3,8)}
+ 113n {vdd*bit(fine3,8)} 113.05n {vdd*bit(fine4,8)} 153n {vdd*bit(fine4,8)} 153.05n {vdd*bit(fine5,8)} 193n {vdd*bit(fine5,8)} 193.05n {vdd*bit(fine6,8)})
vf4 f4 0 pwl(0 {vdd*bit(fine1,16)} 33n {vdd*bit(fine1,16)} 33.05n {vdd*bit(fine2,16)} 73n {vdd*bit(fine2,16)} 73.05n {vdd*bit(fine3,16)}
+ 113n {vdd*bit(fine3,16)} 113.05n {vdd*bit(fine4,16)} 153n {vdd*bit(fine4,16)} 153.05n {vdd*bit(fine5,16)} 193n {vdd*bit(fine5,16)} 193.05n {vdd*bit(fine6,16)})
vf5 f5 0 pwl(0 {vdd*bit(fine1,32)} 33n {vdd*bit(fine1,32)} 33.05n {vdd*bit(fine2,32)} 73n {vdd*bit(fine2,32)} 73.05n {vdd*bit(fine3,32)}
+ 113n {vdd*bit(fine3,32)} 113.05n {vdd*bit(fine4,32)} 153n {vdd*bit(fine4,32)} 153.05n {vdd*bit(fine5,32)} 193n {vdd*bit(fine5,32)} 193.05n {vdd*bit(fine6,32)})

.options klu noopiter
.control
set num_threads=1
option reltol=1e-4 trtol=1
tran 10p 236n 0 2n
let half = v(vdd)[0]/2
meas tran d1 trig v(in) val=$&half rise=1 td=22n targ v(out) val=$&half rise=1 td=22n
meas tran d2 trig v(in) val=$&half rise=1 td=62n targ v(out) val=$&half rise=1 td=62n
meas tran d3 trig v(in) val=$&half rise=1 td=102n targ v(out) val=$&half rise=1 td=102n
meas tran d4 trig v(in) val=$&half rise=1 td=142n targ v(out) val=$&half rise=1 td=142n
meas tran d5 trig v(in) val=$&half rise=1 td=182n targ v(out) val=$&half rise=1 td=182n
meas tran d6 trig v(in) val=$&half rise=1 td=222n targ v(out) val=$&half rise=1 td=222n

* TAP NODES
meas tran t0_b0 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b0) val=$&half rise=1 td=22n
meas tran t0_b1 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b1) val=$&half rise=1 td=22n
meas tran t0_b2 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b2) val=$&half rise=1 td=22n
meas tran t0_b3 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b3) val=$&half rise=1 td=22n
meas tran t0_b4 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b4) val=$&half rise=1 td=22n
meas tran t0_b5 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b5) val=$&half rise=1 td=22n
meas tran t0_b6 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b6) val=$&half rise=1 td=22n
meas tran t0_b7 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b7) val=$&half rise=1 td=22n
meas tran t0_b8 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b8) val=$&half rise=1 td=22n
meas tran t0_b9 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b9) val=$&half rise=1 td=22n
meas tran t0_b10 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b10) val=$&half rise=1 td=22n
meas tran t0_b11 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b11) val=$&half rise=1 td=22n
meas tran t0_b12 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b12) val=$&half rise=1 td=22n
meas tran t0_b13 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b13) val=$&half rise=1 td=22n
meas tran t0_b14 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b14) val=$&half rise=1 td=22n
meas tran t0_b15 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b15) val=$&half rise=1 td=22n
meas tran t0_b16 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b16) val=$&half rise=1 td=22n
meas tran t0_b17 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b17) val=$&half rise=1 td=22n
meas tran t0_b18 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b18) val=$&half rise=1 td=22n
meas tran t0_b19 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b19) val=$&half rise=1 td=22n
meas tran t0_b20 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b20) val=$&half rise=1 td=22n
meas tran t0_b21 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b21) val=$&half rise=1 td=22n
meas tran t0_b22 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b22) val=$&half rise=1 td=22n
meas tran t0_b23 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b23) val=$&half rise=1 td=22n
meas tran t0_b24 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b24) val=$&half rise=1 td=22n
meas tran t0_b25 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b25) val=$&half rise=1 td=22n
meas tran t0_b26 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b26) val=$&half rise=1 td=22n
meas tran t0_b27 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b27) val=$&half rise=1 td=22n
meas tran t0_b28 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b28) val=$&half rise=1 td=22n
meas tran t0_b29 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b29) val=$&half rise=1 td=22n
meas tran t0_b30 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b30) val=$&half rise=1 td=22n
meas tran t0_b31 trig v(xdtc.t0) val=$&half rise=1 td=22n targ v(xdtc.b31) val=$&half rise=1 td=22n
.endc
.end
