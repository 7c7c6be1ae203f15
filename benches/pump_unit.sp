Charge pump up and down current at one code and a held vctrl

* The caller includes the kit header and the cells and sets vdd, code and vctrl.
* The pump is pulsed rather than held in DC. With up held on, the down side draws
* its whole current from the dump node, which the follower feeds with 10 uA at
* most, so dump collapses and the replica sets the up side 30% high. Each current
* is the charge of a 0.75 ns pulse less that of a 0.25 ns pulse, which also
* cancels the charge that the switches inject.

.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* SUPPLY AND BIAS
vsup vdda 0 {vdd}
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdtcload ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PUMP CODE AND HELD VCTRL
vcp0 cp0 0 {vdd*bit(code, 1)}
vcp1 cp1 0 {vdd*bit(code, 2)}
vcp2 cp2 0 {vdd*bit(code, 4)}
vcp3 cp3 0 {vdd*bit(code, 8)}
vcp4 cp4 0 {vdd*bit(code, 16)}
vpreset preset 0 0
vhold vctrl 0 {vctrl}

* STEERING
* Pulses of 0.25 ns and 0.75 ns with 40 ps edges, up at 100 ns and 140 ns, down
* at 180 ns and 220 ns, each in a 40 ns slot so the dump node recovers before
* the next. Keep the edge times in this form. The same edges summed from
* parameters, or written as 100.04n, land an ulp away and move a current by up
* to 0.15 %.
vup up 0 pwl(0 0 1e-07 0 1.0004e-07 {vdd} 1.0025e-07 {vdd} 1.0029e-07 0 1.4e-07 0 1.4004e-07 {vdd} 1.4075e-07 {vdd} 1.4079e-07 0)
vupb upb 0 pwl(0 {vdd} 1e-07 {vdd} 1.0004e-07 0 1.0025e-07 0 1.0029e-07 {vdd} 1.4e-07 {vdd} 1.4004e-07 0 1.4075e-07 0 1.4079e-07 {vdd})
vdn dn 0 pwl(0 0 1.8e-07 0 1.8004e-07 {vdd} 1.8025e-07 {vdd} 1.8029e-07 0 2.2e-07 0 2.2004e-07 {vdd} 2.2075e-07 {vdd} 2.2079e-07 0)
vdnb dnb 0 pwl(0 {vdd} 1.8e-07 {vdd} 1.8004e-07 0 1.8025e-07 0 1.8029e-07 {vdd} 2.2e-07 {vdd} 2.2004e-07 0 2.2075e-07 0 2.2079e-07 {vdd})

* DEVICE UNDER TEST
xcp vdda 0 up upb dn dnb cp0 cp1 cp2 cp3 cp4 preset ib_cp vpre vctrl chargepump

.control
set num_threads=1
tran 10p 260n 0 100p

* CHARGE OF EACH PULSE
* Each window opens 2 ns before its pulse and runs one slot.
meas tran up_narrow integ i(vhold) from=98n to=138n
meas tran up_wide integ i(vhold) from=138n to=178n
meas tran down_narrow integ i(vhold) from=178n to=218n
meas tran down_wide integ i(vhold) from=218n to=258n

* The wide pulse is 0.5 ns longer.
let pump_up = (up_wide - up_narrow)/0.5n
let pump_down = (down_narrow - down_wide)/0.5n
echo "pump_up = $&pump_up"
echo "pump_down = $&pump_down"
.endc

.end
