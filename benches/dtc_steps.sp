DTC steps for the loop preset

* The caller includes the kit header and the cells and sets vdd, tap1 to tap4 and
* fine1 to fine4. Each code is held for two input pulses and read on the second, so
* the delay is settled from the one before.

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
vc0 c0 0 pwl(0 {vdd*bit(tap1,1)} 33n {vdd*bit(tap1,1)} 33.05n {vdd*bit(tap2,1)} 73n {vdd*bit(tap2,1)}
+ 73.05n {vdd*bit(tap3,1)} 113n {vdd*bit(tap3,1)} 113.05n {vdd*bit(tap4,1)})
vc1 c1 0 pwl(0 {vdd*bit(tap1,2)} 33n {vdd*bit(tap1,2)} 33.05n {vdd*bit(tap2,2)} 73n {vdd*bit(tap2,2)}
+ 73.05n {vdd*bit(tap3,2)} 113n {vdd*bit(tap3,2)} 113.05n {vdd*bit(tap4,2)})
vc2 c2 0 pwl(0 {vdd*bit(tap1,4)} 33n {vdd*bit(tap1,4)} 33.05n {vdd*bit(tap2,4)} 73n {vdd*bit(tap2,4)}
+ 73.05n {vdd*bit(tap3,4)} 113n {vdd*bit(tap3,4)} 113.05n {vdd*bit(tap4,4)})
vc3 c3 0 pwl(0 {vdd*bit(tap1,8)} 33n {vdd*bit(tap1,8)} 33.05n {vdd*bit(tap2,8)} 73n {vdd*bit(tap2,8)}
+ 73.05n {vdd*bit(tap3,8)} 113n {vdd*bit(tap3,8)} 113.05n {vdd*bit(tap4,8)})
vc4 c4 0 pwl(0 {vdd*bit(tap1,16)} 33n {vdd*bit(tap1,16)} 33.05n {vdd*bit(tap2,16)} 73n {vdd*bit(tap2,16)}
+ 73.05n {vdd*bit(tap3,16)} 113n {vdd*bit(tap3,16)} 113.05n {vdd*bit(tap4,16)})
vf0 f0 0 pwl(0 {vdd*bit(fine1,1)} 33n {vdd*bit(fine1,1)} 33.05n {vdd*bit(fine2,1)} 73n {vdd*bit(fine2,1)}
+ 73.05n {vdd*bit(fine3,1)} 113n {vdd*bit(fine3,1)} 113.05n {vdd*bit(fine4,1)})
vf1 f1 0 pwl(0 {vdd*bit(fine1,2)} 33n {vdd*bit(fine1,2)} 33.05n {vdd*bit(fine2,2)} 73n {vdd*bit(fine2,2)}
+ 73.05n {vdd*bit(fine3,2)} 113n {vdd*bit(fine3,2)} 113.05n {vdd*bit(fine4,2)})
vf2 f2 0 pwl(0 {vdd*bit(fine1,4)} 33n {vdd*bit(fine1,4)} 33.05n {vdd*bit(fine2,4)} 73n {vdd*bit(fine2,4)}
+ 73.05n {vdd*bit(fine3,4)} 113n {vdd*bit(fine3,4)} 113.05n {vdd*bit(fine4,4)})
vf3 f3 0 pwl(0 {vdd*bit(fine1,8)} 33n {vdd*bit(fine1,8)} 33.05n {vdd*bit(fine2,8)} 73n {vdd*bit(fine2,8)}
+ 73.05n {vdd*bit(fine3,8)} 113n {vdd*bit(fine3,8)} 113.05n {vdd*bit(fine4,8)})
vf4 f4 0 pwl(0 {vdd*bit(fine1,16)} 33n {vdd*bit(fine1,16)} 33.05n {vdd*bit(fine2,16)} 73n {vdd*bit(fine2,16)}
+ 73.05n {vdd*bit(fine3,16)} 113n {vdd*bit(fine3,16)} 113.05n {vdd*bit(fine4,16)})
vf5 f5 0 pwl(0 {vdd*bit(fine1,32)} 33n {vdd*bit(fine1,32)} 33.05n {vdd*bit(fine2,32)} 73n {vdd*bit(fine2,32)}
+ 73.05n {vdd*bit(fine3,32)} 113n {vdd*bit(fine3,32)} 113.05n {vdd*bit(fine4,32)})

.options klu noopiter
.control
set num_threads=1
option reltol=1e-4 trtol=1
tran 10p 152n 0 2n
let half = v(vdd)[0]/2
meas tran d1 trig v(in) val=$&half rise=1 td=22n targ v(out) val=$&half rise=1 td=22n
meas tran d2 trig v(in) val=$&half rise=1 td=62n targ v(out) val=$&half rise=1 td=62n
meas tran d3 trig v(in) val=$&half rise=1 td=102n targ v(out) val=$&half rise=1 td=102n
meas tran d4 trig v(in) val=$&half rise=1 td=142n targ v(out) val=$&half rise=1 td=142n
.endc
.end
