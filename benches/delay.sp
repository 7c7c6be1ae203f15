DTC delay, steps, linearity and code-change glitches

* SUPPLIES
vdd vdd 0 {vdd}
vdtc vdtc 0 {vdd}
xbias vdd 0 ib_vco ib_cp ib_dtc vpre biasgen
rvco ib_vco 0 20k
rcp ib_cp 0 20k

* INPUT DRIVER
* 50 MHz with the divider's shortest low time, 6 output cycles at 1 GHz.
* The series source cuts the high time to the divider's shortest, 2.0 ns, in
* the last four periods. Its edges match the pulse's, so the sum stays at 0.
vpulse pulse cut pulse(0 {vdd} 2.9n 30p 30p 14n 20n)
vshort cut 0 pwl(0 0 2024.9n 0 2024.93n {-vdd} 2036.93n {-vdd} 2036.96n 0
+ 2044.9n 0 2044.93n {-vdd} 2056.93n {-vdd} 2056.96n 0
+ 2064.9n 0 2064.93n {-vdd} 2076.93n {-vdd} 2076.96n 0
+ 2084.9n 0 2084.93n {-vdd} 2096.93n {-vdd} 2096.96n 0)
xdp1 pulseb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdn1 pulseb pulse 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdp2 in pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdn2 in pulseb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
cw_in in 0 10f

* DEVICE UNDER TEST
xdtc vdtc 0 in out c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 ib_dtc dtc

* LOAD
* fb wire, pfd input buffer, sampler data input and logic clock
cw_out out 0 20f
xlp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xln outb out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
cload out 0 10f

* CODE REGISTER
* A sample-and-hold per bit takes the next code from 1 ns to 1.5 ns after each
* rising edge of out, so every code change lands 1 ns after a rising edge of
* out, as in the logic. A wider window let a late falling edge at ss take the
* following period's code as well.
* The lines set a breakpoint one delay after each reversal of out's slope, and
* with abs=1e9 only where both slopes exceed 1 V/ns. At the default of 1 V/s
* every ripple on out set one, which doubled the time points of the run
* (comparison runs in "dtc: cost of the delay testbenches").
* Period 0 warms up at code 0. Periods 1 to 32 step the tap at fine 0, periods 33
* to 96 step the fine count at tap 15, and periods 97 to 100 jump between the
* ends. Periods 101 to 104 jump between the ends again with the short high time,
* where the next code arrives while the rising edge may still be in the line.
eout outcopy 0 out 0 1
tdelay outcopy 0 outlate 0 z0=1k td=1n rel=1 abs=1e9
rterm outlate 0 1k
tclose outcopy 0 outclose 0 z0=1k td=1.5n rel=1 abs=1e9
rclose outclose 0 1k
ewindow window 0 outlate outclose 1
.model track sw vt={vdd/2} vh=0.05 ron=500 roff=1e12
vc0 c0next 0 pwl(0 0 22.7n 0 22.75n {vdd*1} 42.7n {vdd*1} 42.75n 0 62.7n 0 62.75n {vdd*1}
+ 82.7n {vdd*1} 82.75n 0 102.7n 0 102.75n {vdd*1} 122.7n {vdd*1} 122.75n 0 142.7n 0 142.75n {vdd*1}
+ 162.7n {vdd*1} 162.75n 0 182.7n 0 182.75n {vdd*1} 202.7n {vdd*1} 202.75n 0 222.7n 0 222.75n {vdd*1}
+ 242.7n {vdd*1} 242.75n 0 262.7n 0 262.75n {vdd*1} 282.7n {vdd*1} 282.75n 0 302.7n 0 302.75n {vdd*1}
+ 322.7n {vdd*1} 322.75n 0 342.7n 0 342.75n {vdd*1} 362.7n {vdd*1} 362.75n 0 382.7n 0 382.75n {vdd*1}
+ 402.7n {vdd*1} 402.75n 0 422.7n 0 422.75n {vdd*1} 442.7n {vdd*1} 442.75n 0 462.7n 0 462.75n {vdd*1}
+ 482.7n {vdd*1} 482.75n 0 502.7n 0 502.75n {vdd*1} 522.7n {vdd*1} 522.75n 0 542.7n 0 542.75n {vdd*1}
+ 562.7n {vdd*1} 562.75n 0 582.7n 0 582.75n {vdd*1} 602.7n {vdd*1} 602.75n 0 622.7n 0 622.75n {vdd*1}
+ 1942.7n {vdd*1} 1942.75n 0 1962.7n 0 1962.75n {vdd*1} 1982.7n {vdd*1} 1982.75n 0
+ 2002.7n 0 2002.75n {vdd*1} 2022.7n {vdd*1} 2022.75n 0 2042.7n 0 2042.75n {vdd*1}
+ 2062.7n {vdd*1} 2062.75n 0 2082.7n 0 2082.75n {vdd*1})
sc0 c0next c0hold window 0 track
chc0 c0hold 0 100f
rhc0 c0hold 0 1g
rc0 c0hold c0 1k
vc1 c1next 0 pwl(0 0 42.7n 0 42.75n {vdd*1} 82.7n {vdd*1} 82.75n 0 122.7n 0 122.75n {vdd*1}
+ 162.7n {vdd*1} 162.75n 0 202.7n 0 202.75n {vdd*1} 242.7n {vdd*1} 242.75n 0 282.7n 0 282.75n {vdd*1}
+ 322.7n {vdd*1} 322.75n 0 362.7n 0 362.75n {vdd*1} 402.7n {vdd*1} 402.75n 0 442.7n 0 442.75n {vdd*1}
+ 482.7n {vdd*1} 482.75n 0 522.7n 0 522.75n {vdd*1} 562.7n {vdd*1} 562.75n 0 602.7n 0 602.75n {vdd*1}
+ 1942.7n {vdd*1} 1942.75n 0 1962.7n 0 1962.75n {vdd*1} 1982.7n {vdd*1} 1982.75n 0
+ 2002.7n 0 2002.75n {vdd*1} 2022.7n {vdd*1} 2022.75n 0 2042.7n 0 2042.75n {vdd*1}
+ 2062.7n {vdd*1} 2062.75n 0 2082.7n 0 2082.75n {vdd*1})
sc1 c1next c1hold window 0 track
chc1 c1hold 0 100f
rhc1 c1hold 0 1g
rc1 c1hold c1 1k
vc2 c2next 0 pwl(0 0 82.7n 0 82.75n {vdd*1} 162.7n {vdd*1} 162.75n 0 242.7n 0 242.75n {vdd*1}
+ 322.7n {vdd*1} 322.75n 0 402.7n 0 402.75n {vdd*1} 482.7n {vdd*1} 482.75n 0 562.7n 0 562.75n {vdd*1}
+ 1942.7n {vdd*1} 1942.75n 0 1962.7n 0 1962.75n {vdd*1} 1982.7n {vdd*1} 1982.75n 0
+ 2002.7n 0 2002.75n {vdd*1} 2022.7n {vdd*1} 2022.75n 0 2042.7n 0 2042.75n {vdd*1}
+ 2062.7n {vdd*1} 2062.75n 0 2082.7n 0 2082.75n {vdd*1})
sc2 c2next c2hold window 0 track
chc2 c2hold 0 100f
rhc2 c2hold 0 1g
rc2 c2hold c2 1k
vc3 c3next 0 pwl(0 0 162.7n 0 162.75n {vdd*1} 322.7n {vdd*1} 322.75n 0 482.7n 0 482.75n {vdd*1}
+ 1942.7n {vdd*1} 1942.75n 0 1962.7n 0 1962.75n {vdd*1} 1982.7n {vdd*1} 1982.75n 0
+ 2002.7n 0 2002.75n {vdd*1} 2022.7n {vdd*1} 2022.75n 0 2042.7n 0 2042.75n {vdd*1}
+ 2062.7n {vdd*1} 2062.75n 0 2082.7n 0 2082.75n {vdd*1})
sc3 c3next c3hold window 0 track
chc3 c3hold 0 100f
rhc3 c3hold 0 1g
rc3 c3hold c3 1k
vc4 c4next 0 pwl(0 0 322.7n 0 322.75n {vdd*1} 642.7n {vdd*1} 642.75n 0 1922.7n 0 1922.75n {vdd*1}
+ 1942.7n {vdd*1} 1942.75n 0 1962.7n 0 1962.75n {vdd*1} 1982.7n {vdd*1} 1982.75n 0
+ 2002.7n 0 2002.75n {vdd*1} 2022.7n {vdd*1} 2022.75n 0 2042.7n 0 2042.75n {vdd*1}
+ 2062.7n {vdd*1} 2062.75n 0 2082.7n 0 2082.75n {vdd*1})
sc4 c4next c4hold window 0 track
chc4 c4hold 0 100f
rhc4 c4hold 0 1g
rc4 c4hold c4 1k
vf0 f0next 0 pwl(0 0 662.7n 0 662.75n {vdd*1} 682.7n {vdd*1} 682.75n 0 702.7n 0 702.75n {vdd*1}
+ 722.7n {vdd*1} 722.75n 0 742.7n 0 742.75n {vdd*1} 762.7n {vdd*1} 762.75n 0 782.7n 0 782.75n {vdd*1}
+ 802.7n {vdd*1} 802.75n 0 822.7n 0 822.75n {vdd*1} 842.7n {vdd*1} 842.75n 0 862.7n 0 862.75n {vdd*1}
+ 882.7n {vdd*1} 882.75n 0 902.7n 0 902.75n {vdd*1} 922.7n {vdd*1} 922.75n 0 942.7n 0 942.75n {vdd*1}
+ 962.7n {vdd*1} 962.75n 0 982.7n 0 982.75n {vdd*1} 1002.7n {vdd*1} 1002.75n 0 1022.7n 0 1022.75n {vdd*1}
+ 1042.7n {vdd*1} 1042.75n 0 1062.7n 0 1062.75n {vdd*1} 1082.7n {vdd*1} 1082.75n 0 1102.7n 0 1102.75n {vdd*1}
+ 1122.7n {vdd*1} 1122.75n 0 1142.7n 0 1142.75n {vdd*1} 1162.7n {vdd*1} 1162.75n 0 1182.7n 0 1182.75n {vdd*1}
+ 1202.7n {vdd*1} 1202.75n 0 1222.7n 0 1222.75n {vdd*1} 1242.7n {vdd*1} 1242.75n 0 1262.7n 0 1262.75n {vdd*1}
+ 1282.7n {vdd*1} 1282.75n 0 1302.7n 0 1302.75n {vdd*1} 1322.7n {vdd*1} 1322.75n 0 1342.7n 0 1342.75n {vdd*1}
+ 1362.7n {vdd*1} 1362.75n 0 1382.7n 0 1382.75n {vdd*1} 1402.7n {vdd*1} 1402.75n 0 1422.7n 0 1422.75n {vdd*1}
+ 1442.7n {vdd*1} 1442.75n 0 1462.7n 0 1462.75n {vdd*1} 1482.7n {vdd*1} 1482.75n 0 1502.7n 0 1502.75n {vdd*1}
+ 1522.7n {vdd*1} 1522.75n 0 1542.7n 0 1542.75n {vdd*1} 1562.7n {vdd*1} 1562.75n 0 1582.7n 0 1582.75n {vdd*1}
+ 1602.7n {vdd*1} 1602.75n 0 1622.7n 0 1622.75n {vdd*1} 1642.7n {vdd*1} 1642.75n 0 1662.7n 0 1662.75n {vdd*1}
+ 1682.7n {vdd*1} 1682.75n 0 1702.7n 0 1702.75n {vdd*1} 1722.7n {vdd*1} 1722.75n 0 1742.7n 0 1742.75n {vdd*1}
+ 1762.7n {vdd*1} 1762.75n 0 1782.7n 0 1782.75n {vdd*1} 1802.7n {vdd*1} 1802.75n 0 1822.7n 0 1822.75n {vdd*1}
+ 1842.7n {vdd*1} 1842.75n 0 1862.7n 0 1862.75n {vdd*1} 1882.7n {vdd*1} 1882.75n 0 1902.7n 0 1902.75n {vdd*1}
+ 1942.7n {vdd*1} 1942.75n 0 1962.7n 0 1962.75n {vdd*1} 1982.7n {vdd*1} 1982.75n 0
+ 2002.7n 0 2002.75n {vdd*1} 2022.7n {vdd*1} 2022.75n 0 2042.7n 0 2042.75n {vdd*1}
+ 2062.7n {vdd*1} 2062.75n 0 2082.7n 0 2082.75n {vdd*1})
sf0 f0next f0hold window 0 track
chf0 f0hold 0 100f
rhf0 f0hold 0 1g
rf0 f0hold f0 1k
vf1 f1next 0 pwl(0 0 682.7n 0 682.75n {vdd*1} 722.7n {vdd*1} 722.75n 0 762.7n 0 762.75n {vdd*1}
+ 802.7n {vdd*1} 802.75n 0 842.7n 0 842.75n {vdd*1} 882.7n {vdd*1} 882.75n 0 922.7n 0 922.75n {vdd*1}
+ 962.7n {vdd*1} 962.75n 0 1002.7n 0 1002.75n {vdd*1} 1042.7n {vdd*1} 1042.75n 0 1082.7n 0 1082.75n {vdd*1}
+ 1122.7n {vdd*1} 1122.75n 0 1162.7n 0 1162.75n {vdd*1} 1202.7n {vdd*1} 1202.75n 0 1242.7n 0 1242.75n {vdd*1}
+ 1282.7n {vdd*1} 1282.75n 0 1322.7n 0 1322.75n {vdd*1} 1362.7n {vdd*1} 1362.75n 0 1402.7n 0 1402.75n {vdd*1}
+ 1442.7n {vdd*1} 1442.75n 0 1482.7n 0 1482.75n {vdd*1} 1522.7n {vdd*1} 1522.75n 0 1562.7n 0 1562.75n {vdd*1}
+ 1602.7n {vdd*1} 1602.75n 0 1642.7n 0 1642.75n {vdd*1} 1682.7n {vdd*1} 1682.75n 0 1722.7n 0 1722.75n {vdd*1}
+ 1762.7n {vdd*1} 1762.75n 0 1802.7n 0 1802.75n {vdd*1} 1842.7n {vdd*1} 1842.75n 0 1882.7n 0 1882.75n {vdd*1}
+ 1942.7n {vdd*1} 1942.75n 0 1962.7n 0 1962.75n {vdd*1} 1982.7n {vdd*1} 1982.75n 0
+ 2002.7n 0 2002.75n {vdd*1} 2022.7n {vdd*1} 2022.75n 0 2042.7n 0 2042.75n {vdd*1}
+ 2062.7n {vdd*1} 2062.75n 0 2082.7n 0 2082.75n {vdd*1})
sf1 f1next f1hold window 0 track
chf1 f1hold 0 100f
rhf1 f1hold 0 1g
rf1 f1hold f1 1k
vf2 f2next 0 pwl(0 0 722.7n 0 722.75n {vdd*1} 802.7n {vdd*1} 802.75n 0 882.7n 0 882.75n {vdd*1}
+ 962.7n {vdd*1} 962.75n 0 1042.7n 0 1042.75n {vdd*1} 1122.7n {vdd*1} 1122.75n 0 1202.7n 0 1202.75n {vdd*1}
+ 1282.7n {vdd*1} 1282.75n 0 1362.7n 0 1362.75n {vdd*1} 1442.7n {vdd*1} 1442.75n 0 1522.7n 0 1522.75n {vdd*1}
+ 1602.7n {vdd*1} 1602.75n 0 1682.7n 0 1682.75n {vdd*1} 1762.7n {vdd*1} 1762.75n 0 1842.7n 0 1842.75n {vdd*1}
+ 1942.7n {vdd*1} 1942.75n 0 1962.7n 0 1962.75n {vdd*1} 1982.7n {vdd*1} 1982.75n 0
+ 2002.7n 0 2002.75n {vdd*1} 2022.7n {vdd*1} 2022.75n 0 2042.7n 0 2042.75n {vdd*1}
+ 2062.7n {vdd*1} 2062.75n 0 2082.7n 0 2082.75n {vdd*1})
sf2 f2next f2hold window 0 track
chf2 f2hold 0 100f
rhf2 f2hold 0 1g
rf2 f2hold f2 1k
vf3 f3next 0 pwl(0 0 802.7n 0 802.75n {vdd*1} 962.7n {vdd*1} 962.75n 0 1122.7n 0 1122.75n {vdd*1}
+ 1282.7n {vdd*1} 1282.75n 0 1442.7n 0 1442.75n {vdd*1} 1602.7n {vdd*1} 1602.75n 0 1762.7n 0 1762.75n {vdd*1}
+ 1942.7n {vdd*1} 1942.75n 0 1962.7n 0 1962.75n {vdd*1} 1982.7n {vdd*1} 1982.75n 0
+ 2002.7n 0 2002.75n {vdd*1} 2022.7n {vdd*1} 2022.75n 0 2042.7n 0 2042.75n {vdd*1}
+ 2062.7n {vdd*1} 2062.75n 0 2082.7n 0 2082.75n {vdd*1})
sf3 f3next f3hold window 0 track
chf3 f3hold 0 100f
rhf3 f3hold 0 1g
rf3 f3hold f3 1k
vf4 f4next 0 pwl(0 0 962.7n 0 962.75n {vdd*1} 1282.7n {vdd*1} 1282.75n 0 1602.7n 0 1602.75n {vdd*1}
+ 1942.7n {vdd*1} 1942.75n 0 1962.7n 0 1962.75n {vdd*1} 1982.7n {vdd*1} 1982.75n 0
+ 2002.7n 0 2002.75n {vdd*1} 2022.7n {vdd*1} 2022.75n 0 2042.7n 0 2042.75n {vdd*1}
+ 2062.7n {vdd*1} 2062.75n 0 2082.7n 0 2082.75n {vdd*1})
sf4 f4next f4hold window 0 track
chf4 f4hold 0 100f
rhf4 f4hold 0 1g
rf4 f4hold f4 1k
vf5 f5next 0 pwl(0 0 1282.7n 0 1282.75n {vdd*1} 1942.7n {vdd*1} 1942.75n 0 1962.7n 0 1962.75n {vdd*1}
+ 1982.7n {vdd*1} 1982.75n 0
+ 2002.7n 0 2002.75n {vdd*1} 2022.7n {vdd*1} 2022.75n 0 2042.7n 0 2042.75n {vdd*1}
+ 2062.7n {vdd*1} 2062.75n 0 2082.7n 0 2082.75n {vdd*1})
sf5 f5next f5hold window 0 track
chf5 f5hold 0 100f
rhf5 f5hold 0 1g
rf5 f5hold f5 1k

* START
* The DTC starts idle: in, its line input x and the dummy tap low, the load
* window open and the block armed. Held at these levels for the operating
* point and released at the first time step, they let the extracted netlist
* find its operating point at every corner, where node sets left
* ff_m40C_1v89 without one at this tolerance. The bias nodes and the line
* solve freely. These nets have the same names in the schematic and the
* extracted netlist.
.ic v(xdtc.xb)={vdd} v(xdtc.x)=0 v(xdtc.armed)={vdd} v(xdtc.armedb)=0
.ic v(xdtc.load)={vdd} v(xdtc.loadb)=0 v(xdtc.tail)=0 v(xdtc.tailb)={vdd}

.options klu noopiter
.control
set num_threads=1

* Steps are a few ps, so the whole run is held to a tight tolerance. trtol 2
* moved every row's figure by less than a tenth of its margin, where the default
* moved single steps by 1.2 ps (comparison runs in "dtc: cost of the delay
* testbenches").
option reltol=1e-4 trtol=2
save v(in) v(out) v(vdd) i(vdtc)
tran 10p 2102.5n 0 2n
let half = v(vdd)[0]/2
let delay = vector(101)
let n = 0
while n < 101
  let start = 2e-09 + n*2e-08
  let dn = -1
  meas tran dn trig v(in) val=$&half rise=1 td=$&start targ v(out) val=$&half rise=1 td=$&start
  let delay[n] = dn
  let n = n + 1
end

* STEPS AND LINEARITY
let coarse = delay[1,32]
let fine = delay[33,96]
let coarse_steps = coarse[1,31] - coarse[0,30]
let fine_steps = fine[1,63] - fine[0,62]
let coarse_mean = (coarse[31] - coarse[0])/31
let fine_mean = (fine[63] - fine[0])/63
let coarse_inl = coarse - coarse[0] - coarse_mean*vector(32)
let fine_inl = fine - fine[0] - fine_mean*vector(64)
let coarse_dnl = vecmax(abs(coarse_steps - coarse_mean))
let fine_dnl = vecmax(abs(fine_steps - fine_mean))

* EDGES
let above_in = v(in) gt half
let above_out = v(out) gt half
let last = length(above_in) - 1
let rises_in = floor(0.5 + mean((above_in[1,last] - above_in[0,last-1]) gt 0.5)*last)
let rises_out = floor(0.5 + mean((above_out[1,last] - above_out[0,last-1]) gt 0.5)*last)
let late = time[1,last] gt 2.0225e-06
let short_in = floor(0.5 + mean(((above_in[1,last] - above_in[0,last-1]) gt 0.5)*late)*last)
let short_out = floor(0.5 + mean(((above_out[1,last] - above_out[0,last-1]) gt 0.5)*late)*last)
meas tran short_high_s trig v(in) val=$&half rise=1 td=2.0225e-06 targ v(in) val=$&half fall=1 td=2.0225e-06
meas tran busy avg i(vdtc) from=22.5n to=662.5n

if vecmin(delay) > 0
  let range_ns = (coarse[31] - coarse[0])*1e9
  let fine_step_ps = vecmax(fine_steps)*1e12
  let fine_span_ratio = (fine[63] - fine[0])/vecmax(coarse_steps)
  let extra_edges = rises_out - rises_in
  let extra_edges_short_high = short_out - short_in
  let short_high_ns = short_high_s*1e9
  let dnl_max_ps = coarse_dnl*1e12
  if fine_dnl > coarse_dnl
    let dnl_max_ps = fine_dnl*1e12
  end
  let fine_step_mean_ps = fine_mean*1e12
  let coarse_step_mean_ps = coarse_mean*1e12
  let inl_fine_max_ps = vecmax(abs(fine_inl))*1e12
  let inl_coarse_max_ps = vecmax(abs(coarse_inl))*1e12
  let fine_step_min_ps = vecmin(fine_steps)*1e12
  let coarse_step_min_ps = vecmin(coarse_steps)*1e12
  let coarse_step_max_ps = vecmax(coarse_steps)*1e12
  let dnl_coarse_ps = coarse_dnl*1e12
  let dnl_fine_ps = fine_dnl*1e12
  let repeat_ps = (fine[0] - coarse[15])*1e12
  let delay0_ns = coarse[0]*1e9
  let supply_50mhz_ua = -busy*1e6
  print range_ns fine_step_ps fine_span_ratio extra_edges dnl_max_ps
  print fine_step_mean_ps coarse_step_mean_ps inl_fine_max_ps inl_coarse_max_ps
  print fine_step_min_ps coarse_step_min_ps coarse_step_max_ps dnl_coarse_ps dnl_fine_ps
  print repeat_ps delay0_ns supply_50mhz_ua
  print extra_edges_short_high short_high_ns
else
  echo "error: a delay was not measured"
end
.endc
.end
