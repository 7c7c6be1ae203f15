DTC fine steps, 64 fine codes at tap 15

* SUPPLIES
* The bias is an ideal 10 uA, the nominal output of biasgen, so this deck
* judges the drawn DTC alone.
vdd vdd 0 {vdd}
vdtc vdtc 0 {vdd}
iib vdd ib_dtc 10u

* INPUT DRIVER
* 50 MHz with the divider's shortest low time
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

* CODE
* Tap 15 throughout. The fine bits count up once a period, each changing 1 ns
* after a rising input edge while the latches are shut, so period p runs at
* fine code p-9. Periods 0 to 8 run at code 0 while the bias nodes settle to
* their periodic state, because the first periods drift by up to about 2 ps a
* period.
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 0
vf0 f0 0 pulse(0 {vdd} 183.9n 50p 50p 19.95n 40n)
vf1 f1 0 pulse(0 {vdd} 203.9n 50p 50p 39.95n 80n)
vf2 f2 0 pulse(0 {vdd} 243.9n 50p 50p 79.95n 160n)
vf3 f3 0 pulse(0 {vdd} 323.9n 50p 50p 159.95n 320n)
vf4 f4 0 pulse(0 {vdd} 483.9n 50p 50p 319.95n 640n)
vf5 f5 0 pulse(0 {vdd} 803.9n 50p 50p 639.95n 1280n)

* START
* The DTC starts idle: in, its line input x and the dummy tap low, the load
* window open and the block armed. Held at these levels for the operating
* point and released at the first time step, they let the extracted netlist
* find its operating point at every corner, where node sets on them and on
* every line node left ff_m40C_1v89 without one at this tolerance. The bias
* nodes and the line solve freely. Net names are the extracted netlist's.
.ic v(xdtc.xb)={vdd} v(xdtc.x)=0 v(xdtc.armed)={vdd} v(xdtc.armedb)=0
.ic v(xdtc.load)={vdd} v(xdtc.loadb)=0 v(xdtc.tail)=0 v(xdtc.tailb)={vdd}

.options klu noopiter
.control
set num_threads=1

* Steps are a few ps, so the run is held to a tight tolerance. Only the
* measured nodes are kept, because the extracted netlist has about a thousand.
* reltol 3e-4 lost the order of the codes (comparison runs in "dtc: cost of the
* delay testbenches"). At the default trtol the same extracted netlist with its
* lines in another order moved single edges by up to 4.3 ps, and at trtol 1 two
* netlists of one layout agreed within 0.4 ps (trial in the note on the DTC's
* layout, Merged fingers). trtol 2 takes a fifth to a quarter fewer time points
* than trtol 1 and moved fine_step_ps by 0.09 ps at tt and 0.20 ps at ss, though
* single steps by up to 1.2 ps (comparison runs in "dtc: cost of the delay
* testbenches", On the extracted DTC, cost of a period).
option reltol=1e-4 trtol=2
save v(in) v(out) v(vdd)
tran 10p 1462.5n 0 2n
let half = v(vdd)[0]/2
let delay = vector(73)
let n = 0
while n < 73
  let start = 2e-09 + n*2e-08
  let dn = -1
  meas tran dn trig v(in) val=$&half rise=1 td=$&start targ v(out) val=$&half rise=1 td=$&start
  let delay[n] = dn
  let n = n + 1
end

let fine = delay[9,72]
let steps = fine[1,63] - fine[0,62]
if vecmin(delay) > 0
  let fine_step_ps = vecmax(steps)*1e12
  let fine_step_min_ps = vecmin(steps)*1e12
  let fine_step_mean_ps = (fine[63] - fine[0])/63*1e12
  let fine_span_ps = (fine[63] - fine[0])*1e12
  let delay15_ns = fine[0]*1e9
  print fine_step_ps fine_step_min_ps fine_step_mean_ps fine_span_ps delay15_ns
else
  echo "error: a delay was not measured"
end
.endc
.end
