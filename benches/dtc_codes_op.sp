DTC delay of every tap and fine code at one corner, each from its operating point

* The caller includes the kit header and the cells and sets vdd, and the control
* vectors codes and tap1 to tapN and fine1 to fineN. Each code gets a transient
* of its own that starts at the operating point with the code loaded and the DTC
* idle, and stops once out has crossed half the supply after the one rising
* input edge.
*
* This first edge is not the periodic one. On the extracted DTC it comes 7 to
* 19 ps later than in the periodic deck, by an amount that moves from code to
* code by up to about 2.5 ps, so the model bench keeps dtc_codes.sp (note on the
* cost of the delay testbenches, section Model bench, DTC codes from the
* operating point).

* SUPPLIES
vdd vdd 0 {vdd}
vdtc vdtc 0 {vdd}
xbias vdd 0 ib_vco ib_cp ib_dtc vpre biasgen
rvco ib_vco 0 20k
rcp ib_cp 0 20k

* INPUT DRIVER
vpulse pulse 0 pulse(0 {vdd} 0.5n 30p 30p 100n 200n)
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

* CODE
* Set by alter before each transient. The idle DTC holds its load window open,
* so the latches pass the code at the operating point.
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0

* START
* The DTC starts idle, as in the delay bench.
.ic v(xdtc.xb)={vdd} v(xdtc.x)=0 v(xdtc.armed)={vdd} v(xdtc.armedb)=0
.ic v(xdtc.load)={vdd} v(xdtc.loadb)=0 v(xdtc.tail)=0 v(xdtc.tailb)={vdd}

.csparam vdd={vdd}
.options klu noopiter noinit
.control
set num_threads=1
option reltol=1e-4 trtol=2
let half = vdd/2
let k = 1
while k <= codes
  set slot = "$&k"
  set tapname = "tap$slot"
  set finename = "fine$slot"
  let tap = $tapname
  let fine = $finename

  * code bits
  let weight = 1
  let b = 0
  while b < 5
    let level = vdd*(floor(tap/weight) - 2*floor(tap/(2*weight)))
    alter vc$&b dc = $&level
    let weight = 2*weight
    let b = b + 1
  end
  let weight = 1
  let b = 0
  while b < 6
    let level = vdd*(floor(fine/weight) - 2*floor(fine/(2*weight)))
    alter vf$&b dc = $&level
    let weight = 2*weight
    let b = b + 1
  end

  * one edge
  save v(in) v(out)
  stop when v(out) > $&half
  tran 10p 20n 0 2n
  meas tran d$slot trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
  delete all
  destroy all
  let k = k + 1
end
.endc
.end
