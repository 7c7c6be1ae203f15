* detector: pfd reset delay and static phase error of pfd and charge pump

* TIMING
* Every setting of code and vctrl runs 14 reference cycles: six for the
* replica loop to settle, then two each with fb late by 50 ps, early by 50 ps,
* late by 1 ns and early by 1 ns. The second cycle of each pair is integrated.
.param period=20n first=10n skew=50p wide=1n
.param block={14*period}
.param edge=40p step=8n
.csparam period={period}
.csparam first={first}
.csparam block={block}
.csparam half={vdd/2}

* SUPPLY AND BIAS
vsupply vdda 0 {vdd}
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdtcload ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE FROM OUTSIDE
vref refsrc 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
rref refsrc ref_in 1k

* FEEDBACK FROM A CMOS INVERTER
* The drive is inverted, so each falling drive edge is a rising fb edge at the
* offset of its slot. The pattern repeats every block.
vfbdrive fbdrive 0 pwl(
+ 0 {vdd}
+ {first+0*period} {vdd} {first+0*period+edge} 0 {first+0*period+5n} 0 {first+0*period+5n+edge} {vdd}
+ {first+1*period} {vdd} {first+1*period+edge} 0 {first+1*period+5n} 0 {first+1*period+5n+edge} {vdd}
+ {first+2*period} {vdd} {first+2*period+edge} 0 {first+2*period+5n} 0 {first+2*period+5n+edge} {vdd}
+ {first+3*period} {vdd} {first+3*period+edge} 0 {first+3*period+5n} 0 {first+3*period+5n+edge} {vdd}
+ {first+4*period} {vdd} {first+4*period+edge} 0 {first+4*period+5n} 0 {first+4*period+5n+edge} {vdd}
+ {first+5*period} {vdd} {first+5*period+edge} 0 {first+5*period+5n} 0 {first+5*period+5n+edge} {vdd}
+ {first+6*period+skew} {vdd} {first+6*period+skew+edge} 0 {first+6*period+5n} 0 {first+6*period+5n+edge} {vdd}
+ {first+7*period+skew} {vdd} {first+7*period+skew+edge} 0 {first+7*period+5n} 0 {first+7*period+5n+edge} {vdd}
+ {first+8*period-skew} {vdd} {first+8*period-skew+edge} 0 {first+8*period+5n} 0 {first+8*period+5n+edge} {vdd}
+ {first+9*period-skew} {vdd} {first+9*period-skew+edge} 0 {first+9*period+5n} 0 {first+9*period+5n+edge} {vdd}
+ {first+10*period+wide} {vdd} {first+10*period+wide+edge} 0 {first+10*period+5n} 0 {first+10*period+5n+edge} {vdd}
+ {first+11*period+wide} {vdd} {first+11*period+wide+edge} 0 {first+11*period+5n} 0 {first+11*period+5n+edge} {vdd}
+ {first+12*period-wide} {vdd} {first+12*period-wide+edge} 0 {first+12*period+5n} 0 {first+12*period+5n+edge} {vdd}
+ {first+13*period-wide} {vdd} {first+13*period-wide+edge} 0 {first+13*period+5n} 0 {first+13*period+5n+edge} {vdd}
+ {block} {vdd}) r=0
xfbp fb fbdrive vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn fb fbdrive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DETECTOR AND PUMP
xpfd vdda 0 ref_in fb up upb dn dnb refbuf pfd
xcp vdda 0 up upb dn dnb cp0 cp1 cp2 cp3 cp4 preset ib_cp vpre vctrl chargepump
cw_refbuf refbuf 0 30f $ sampler and logic clock, wire estimate

* HELD CONTROL VOLTAGE
* vctrl is held at 0.5, 0.85 and 1.2 V for code 10, then 1.2, 0.85 and 0.5 V
* for code 19. The loop filter sits on the held side, where the source charges
* it at each step. The pump sees 2.5 pF like C2, drained through 1 kOhm, so
* every pulse settles within the cycle and vmeter carries the pump charge.
cpole vctrl 0 2.5p
rdrain vctrl drain 1k
vmeter drain held 0
xlf held 0 loopfilter
vhold held 0 pwl(0 0.5 {1*block+step} 0.5 {1*block+step+10n} 0.85 {2*block+step} 0.85 {2*block+step+10n} 1.2
+ {4*block+step} 1.2 {4*block+step+10n} 0.85 {5*block+step} 0.85 {5*block+step+10n} 0.5)

* PUMP CODE AND PRESET
* Code 10 (01010) for the first three blocks, then code 19 (10011). Steps
* come 8 ns into a block, after the last window of the block before.
vcp0 c0 0 pwl(0 0 {3*block+step} 0 {3*block+step+100p} {vdd})
vcp1 c1 0 {vdd}
vcp2 c2 0 0
vcp3 c3 0 pwl(0 {vdd} {3*block+step} {vdd} {3*block+step+100p} 0)
vcp4 c4 0 pwl(0 0 {3*block+step} 0 {3*block+step+100p} {vdd})
vpreset pr 0 0
rcp0 c0 cp0 1k
rcp1 c1 cp1 1k
rcp2 c2 cp2 1k
rcp3 c3 cp3 1k
rcp4 c4 cp4 1k
rpreset pr preset 1k

.control
set num_threads=1
option reltol=1e-4
let stop = 6*block
tran 10p $&stop 0 400p

* RESET DELAY
* From the fb edge to the later fall of up and dn, fb late by 1 ns.
let tfb = first + 10*period - 2n
meas tran fbrise when v(fb)=$&half rise=1 td=$&tfb > /dev/null
meas tran upfall when v(up)=$&half fall=1 td=$&tfb > /dev/null
meas tran dnfall when v(dn)=$&half fall=1 td=$&tfb > /dev/null
let later = upfall
if dnfall > upfall
  let later = dnfall
end
let t_rst_ns = (later - fbrise)*1e9
echo "t_rst_ns = $&t_rst_ns"

* CHARGE PER CYCLE
* Each pair's second cycle, from 8 ns before its reference edge, against the
* offset measured at the pins. The measures are cleared first, so one that
* fails leaves its name undefined and voids the run instead of reusing the
* value of the setting before.
let worst = 0
let mismatch = 0
let condition = 0
while condition < 6
  unlet qlate rlate flate qearly rearly fearly qup rup fup qdown rdown fdown
  let start = condition*block + first - 8n
  let t0 = start + 7*period
  let t1 = t0 + period
  meas tran qlate integ i(vmeter) from=$&t0 to=$&t1 > /dev/null
  meas tran rlate when v(ref_in)=$&half rise=1 td=$&t0 > /dev/null
  meas tran flate when v(fb)=$&half rise=1 td=$&t0 > /dev/null
  let t0 = start + 9*period
  let t1 = t0 + period
  meas tran qearly integ i(vmeter) from=$&t0 to=$&t1 > /dev/null
  meas tran rearly when v(ref_in)=$&half rise=1 td=$&t0 > /dev/null
  meas tran fearly when v(fb)=$&half rise=1 td=$&t0 > /dev/null
  let t0 = start + 11*period
  let t1 = t0 + period
  meas tran qup integ i(vmeter) from=$&t0 to=$&t1 > /dev/null
  meas tran rup when v(ref_in)=$&half rise=1 td=$&t0 > /dev/null
  meas tran fup when v(fb)=$&half rise=1 td=$&t0 > /dev/null
  let t0 = start + 13*period
  let t1 = t0 + period
  meas tran qdown integ i(vmeter) from=$&t0 to=$&t1 > /dev/null
  meas tran rdown when v(ref_in)=$&half rise=1 td=$&t0 > /dev/null
  meas tran fdown when v(fb)=$&half rise=1 td=$&t0 > /dev/null

* Offsets are fb minus ref, so the up pulse grows with them.
  let late = flate - rlate
  let early = fearly - rearly
  let zero = late - qlate*(early - late)/(qearly - qlate)
  let iup = (qup - qlate)/(fup - rup - late)
  let idown = (qearly - qdown)/(early - (fdown - rdown))
  let spread = 200*abs(iup - idown)/(iup + idown)
  let zero_ps = zero*1e12
  echo "zero_ps_$&condition = $&zero_ps"
  if abs(zero) > abs(worst)
    let worst = zero
  end
  if spread > mismatch
    let mismatch = spread
  end
  if condition = 4
    let icp_up_ua = iup*1e6
    let icp_dn_ua = idown*1e6
  end
  let condition = condition + 1
end
let static_error_ps = abs(worst)*1e12
let static_error_signed_ps = worst*1e12
let mismatch_max_pct = mismatch
echo "static_error_ps = $&static_error_ps"
echo "static_error_signed_ps = $&static_error_signed_ps"
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "mismatch_max_pct = $&mismatch_max_pct"
.endc
.end
