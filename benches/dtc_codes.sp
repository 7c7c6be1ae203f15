DTC delay of every tap and fine code at one corner

* The caller includes the kit header and the cells and sets vdd, the number of
* codes (up to 65), and tap1 to tap65 and fine1 to fine65. Code k is read in
* period 9 + k, one code a period, and the run stops after the last. The first
* code is held from the start and read in period 10, because the delays of the
* extracted DTC drift over the first ten periods of a run.

.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
.csparam codes={codes}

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

* CODE REGISTER
* As in the delay bench, a sample-and-hold per bit takes the next code from 1 ns
* to 1.5 ns after each rising edge of out, so the DTC loads it in the same
* period's window and delays the next edge by it. Every slot boundary is listed
* in every source, also where the bit does not change, so that all runs place
* the same breakpoints and read the first code alike.
eout outcopy 0 out 0 1
tdelay outcopy 0 outlate 0 z0=1k td=1n rel=1 abs=1e9
rterm outlate 0 1k
tclose outcopy 0 outclose 0 z0=1k td=1.5n rel=1 abs=1e9
rclose outclose 0 1k
ewindow window 0 outlate outclose 1
.model track sw vt={vdd/2} vh=0.05 ron=500 roff=1e12
vc0 c0next 0 pwl(
+ 0 {vdd*bit(tap1,1)} 202.7n {vdd*bit(tap1,1)} 202.75n {vdd*bit(tap2,1)}
+ 222.7n {vdd*bit(tap2,1)} 222.75n {vdd*bit(tap3,1)} 242.7n {vdd*bit(tap3,1)} 242.75n {vdd*bit(tap4,1)}
+ 262.7n {vdd*bit(tap4,1)} 262.75n {vdd*bit(tap5,1)} 282.7n {vdd*bit(tap5,1)} 282.75n {vdd*bit(tap6,1)}
+ 302.7n {vdd*bit(tap6,1)} 302.75n {vdd*bit(tap7,1)} 322.7n {vdd*bit(tap7,1)} 322.75n {vdd*bit(tap8,1)}
+ 342.7n {vdd*bit(tap8,1)} 342.75n {vdd*bit(tap9,1)} 362.7n {vdd*bit(tap9,1)} 362.75n {vdd*bit(tap10,1)}
+ 382.7n {vdd*bit(tap10,1)} 382.75n {vdd*bit(tap11,1)} 402.7n {vdd*bit(tap11,1)} 402.75n {vdd*bit(tap12,1)}
+ 422.7n {vdd*bit(tap12,1)} 422.75n {vdd*bit(tap13,1)} 442.7n {vdd*bit(tap13,1)} 442.75n {vdd*bit(tap14,1)}
+ 462.7n {vdd*bit(tap14,1)} 462.75n {vdd*bit(tap15,1)} 482.7n {vdd*bit(tap15,1)} 482.75n {vdd*bit(tap16,1)}
+ 502.7n {vdd*bit(tap16,1)} 502.75n {vdd*bit(tap17,1)} 522.7n {vdd*bit(tap17,1)} 522.75n {vdd*bit(tap18,1)}
+ 542.7n {vdd*bit(tap18,1)} 542.75n {vdd*bit(tap19,1)} 562.7n {vdd*bit(tap19,1)} 562.75n {vdd*bit(tap20,1)}
+ 582.7n {vdd*bit(tap20,1)} 582.75n {vdd*bit(tap21,1)} 602.7n {vdd*bit(tap21,1)} 602.75n {vdd*bit(tap22,1)}
+ 622.7n {vdd*bit(tap22,1)} 622.75n {vdd*bit(tap23,1)} 642.7n {vdd*bit(tap23,1)} 642.75n {vdd*bit(tap24,1)}
+ 662.7n {vdd*bit(tap24,1)} 662.75n {vdd*bit(tap25,1)} 682.7n {vdd*bit(tap25,1)} 682.75n {vdd*bit(tap26,1)}
+ 702.7n {vdd*bit(tap26,1)} 702.75n {vdd*bit(tap27,1)} 722.7n {vdd*bit(tap27,1)} 722.75n {vdd*bit(tap28,1)}
+ 742.7n {vdd*bit(tap28,1)} 742.75n {vdd*bit(tap29,1)} 762.7n {vdd*bit(tap29,1)} 762.75n {vdd*bit(tap30,1)}
+ 782.7n {vdd*bit(tap30,1)} 782.75n {vdd*bit(tap31,1)} 802.7n {vdd*bit(tap31,1)} 802.75n {vdd*bit(tap32,1)}
+ 822.7n {vdd*bit(tap32,1)} 822.75n {vdd*bit(tap33,1)} 842.7n {vdd*bit(tap33,1)} 842.75n {vdd*bit(tap34,1)}
+ 862.7n {vdd*bit(tap34,1)} 862.75n {vdd*bit(tap35,1)} 882.7n {vdd*bit(tap35,1)} 882.75n {vdd*bit(tap36,1)}
+ 902.7n {vdd*bit(tap36,1)} 902.75n {vdd*bit(tap37,1)} 922.7n {vdd*bit(tap37,1)} 922.75n {vdd*bit(tap38,1)}
+ 942.7n {vdd*bit(tap38,1)} 942.75n {vdd*bit(tap39,1)} 962.7n {vdd*bit(tap39,1)} 962.75n {vdd*bit(tap40,1)}
+ 982.7n {vdd*bit(tap40,1)} 982.75n {vdd*bit(tap41,1)} 1002.7n {vdd*bit(tap41,1)} 1002.75n {vdd*bit(tap42,1)}
+ 1022.7n {vdd*bit(tap42,1)} 1022.75n {vdd*bit(tap43,1)} 1042.7n {vdd*bit(tap43,1)} 1042.75n {vdd*bit(tap44,1)}
+ 1062.7n {vdd*bit(tap44,1)} 1062.75n {vdd*bit(tap45,1)} 1082.7n {vdd*bit(tap45,1)} 1082.75n {vdd*bit(tap46,1)}
+ 1102.7n {vdd*bit(tap46,1)} 1102.75n {vdd*bit(tap47,1)} 1122.7n {vdd*bit(tap47,1)} 1122.75n {vdd*bit(tap48,1)}
+ 1142.7n {vdd*bit(tap48,1)} 1142.75n {vdd*bit(tap49,1)} 1162.7n {vdd*bit(tap49,1)} 1162.75n {vdd*bit(tap50,1)}
+ 1182.7n {vdd*bit(tap50,1)} 1182.75n {vdd*bit(tap51,1)} 1202.7n {vdd*bit(tap51,1)} 1202.75n {vdd*bit(tap52,1)}
+ 1222.7n {vdd*bit(tap52,1)} 1222.75n {vdd*bit(tap53,1)} 1242.7n {vdd*bit(tap53,1)} 1242.75n {vdd*bit(tap54,1)}
+ 1262.7n {vdd*bit(tap54,1)} 1262.75n {vdd*bit(tap55,1)} 1282.7n {vdd*bit(tap55,1)} 1282.75n {vdd*bit(tap56,1)}
+ 1302.7n {vdd*bit(tap56,1)} 1302.75n {vdd*bit(tap57,1)} 1322.7n {vdd*bit(tap57,1)} 1322.75n {vdd*bit(tap58,1)}
+ 1342.7n {vdd*bit(tap58,1)} 1342.75n {vdd*bit(tap59,1)} 1362.7n {vdd*bit(tap59,1)} 1362.75n {vdd*bit(tap60,1)}
+ 1382.7n {vdd*bit(tap60,1)} 1382.75n {vdd*bit(tap61,1)} 1402.7n {vdd*bit(tap61,1)} 1402.75n {vdd*bit(tap62,1)}
+ 1422.7n {vdd*bit(tap62,1)} 1422.75n {vdd*bit(tap63,1)} 1442.7n {vdd*bit(tap63,1)} 1442.75n {vdd*bit(tap64,1)}
+ 1462.7n {vdd*bit(tap64,1)} 1462.75n {vdd*bit(tap65,1)})
sc0 c0next c0hold window 0 track
chc0 c0hold 0 100f
rhc0 c0hold 0 1g
rc0 c0hold c0 1k
vc1 c1next 0 pwl(
+ 0 {vdd*bit(tap1,2)} 202.7n {vdd*bit(tap1,2)} 202.75n {vdd*bit(tap2,2)}
+ 222.7n {vdd*bit(tap2,2)} 222.75n {vdd*bit(tap3,2)} 242.7n {vdd*bit(tap3,2)} 242.75n {vdd*bit(tap4,2)}
+ 262.7n {vdd*bit(tap4,2)} 262.75n {vdd*bit(tap5,2)} 282.7n {vdd*bit(tap5,2)} 282.75n {vdd*bit(tap6,2)}
+ 302.7n {vdd*bit(tap6,2)} 302.75n {vdd*bit(tap7,2)} 322.7n {vdd*bit(tap7,2)} 322.75n {vdd*bit(tap8,2)}
+ 342.7n {vdd*bit(tap8,2)} 342.75n {vdd*bit(tap9,2)} 362.7n {vdd*bit(tap9,2)} 362.75n {vdd*bit(tap10,2)}
+ 382.7n {vdd*bit(tap10,2)} 382.75n {vdd*bit(tap11,2)} 402.7n {vdd*bit(tap11,2)} 402.75n {vdd*bit(tap12,2)}
+ 422.7n {vdd*bit(tap12,2)} 422.75n {vdd*bit(tap13,2)} 442.7n {vdd*bit(tap13,2)} 442.75n {vdd*bit(tap14,2)}
+ 462.7n {vdd*bit(tap14,2)} 462.75n {vdd*bit(tap15,2)} 482.7n {vdd*bit(tap15,2)} 482.75n {vdd*bit(tap16,2)}
+ 502.7n {vdd*bit(tap16,2)} 502.75n {vdd*bit(tap17,2)} 522.7n {vdd*bit(tap17,2)} 522.75n {vdd*bit(tap18,2)}
+ 542.7n {vdd*bit(tap18,2)} 542.75n {vdd*bit(tap19,2)} 562.7n {vdd*bit(tap19,2)} 562.75n {vdd*bit(tap20,2)}
+ 582.7n {vdd*bit(tap20,2)} 582.75n {vdd*bit(tap21,2)} 602.7n {vdd*bit(tap21,2)} 602.75n {vdd*bit(tap22,2)}
+ 622.7n {vdd*bit(tap22,2)} 622.75n {vdd*bit(tap23,2)} 642.7n {vdd*bit(tap23,2)} 642.75n {vdd*bit(tap24,2)}
+ 662.7n {vdd*bit(tap24,2)} 662.75n {vdd*bit(tap25,2)} 682.7n {vdd*bit(tap25,2)} 682.75n {vdd*bit(tap26,2)}
+ 702.7n {vdd*bit(tap26,2)} 702.75n {vdd*bit(tap27,2)} 722.7n {vdd*bit(tap27,2)} 722.75n {vdd*bit(tap28,2)}
+ 742.7n {vdd*bit(tap28,2)} 742.75n {vdd*bit(tap29,2)} 762.7n {vdd*bit(tap29,2)} 762.75n {vdd*bit(tap30,2)}
+ 782.7n {vdd*bit(tap30,2)} 782.75n {vdd*bit(tap31,2)} 802.7n {vdd*bit(tap31,2)} 802.75n {vdd*bit(tap32,2)}
+ 822.7n {vdd*bit(tap32,2)} 822.75n {vdd*bit(tap33,2)} 842.7n {vdd*bit(tap33,2)} 842.75n {vdd*bit(tap34,2)}
+ 862.7n {vdd*bit(tap34,2)} 862.75n {vdd*bit(tap35,2)} 882.7n {vdd*bit(tap35,2)} 882.75n {vdd*bit(tap36,2)}
+ 902.7n {vdd*bit(tap36,2)} 902.75n {vdd*bit(tap37,2)} 922.7n {vdd*bit(tap37,2)} 922.75n {vdd*bit(tap38,2)}
+ 942.7n {vdd*bit(tap38,2)} 942.75n {vdd*bit(tap39,2)} 962.7n {vdd*bit(tap39,2)} 962.75n {vdd*bit(tap40,2)}
+ 982.7n {vdd*bit(tap40,2)} 982.75n {vdd*bit(tap41,2)} 1002.7n {vdd*bit(tap41,2)} 1002.75n {vdd*bit(tap42,2)}
+ 1022.7n {vdd*bit(tap42,2)} 1022.75n {vdd*bit(tap43,2)} 1042.7n {vdd*bit(tap43,2)} 1042.75n {vdd*bit(tap44,2)}
+ 1062.7n {vdd*bit(tap44,2)} 1062.75n {vdd*bit(tap45,2)} 1082.7n {vdd*bit(tap45,2)} 1082.75n {vdd*bit(tap46,2)}
+ 1102.7n {vdd*bit(tap46,2)} 1102.75n {vdd*bit(tap47,2)} 1122.7n {vdd*bit(tap47,2)} 1122.75n {vdd*bit(tap48,2)}
+ 1142.7n {vdd*bit(tap48,2)} 1142.75n {vdd*bit(tap49,2)} 1162.7n {vdd*bit(tap49,2)} 1162.75n {vdd*bit(tap50,2)}
+ 1182.7n {vdd*bit(tap50,2)} 1182.75n {vdd*bit(tap51,2)} 1202.7n {vdd*bit(tap51,2)} 1202.75n {vdd*bit(tap52,2)}
+ 1222.7n {vdd*bit(tap52,2)} 1222.75n {vdd*bit(tap53,2)} 1242.7n {vdd*bit(tap53,2)} 1242.75n {vdd*bit(tap54,2)}
+ 1262.7n {vdd*bit(tap54,2)} 1262.75n {vdd*bit(tap55,2)} 1282.7n {vdd*bit(tap55,2)} 1282.75n {vdd*bit(tap56,2)}
+ 1302.7n {vdd*bit(tap56,2)} 1302.75n {vdd*bit(tap57,2)} 1322.7n {vdd*bit(tap57,2)} 1322.75n {vdd*bit(tap58,2)}
+ 1342.7n {vdd*bit(tap58,2)} 1342.75n {vdd*bit(tap59,2)} 1362.7n {vdd*bit(tap59,2)} 1362.75n {vdd*bit(tap60,2)}
+ 1382.7n {vdd*bit(tap60,2)} 1382.75n {vdd*bit(tap61,2)} 1402.7n {vdd*bit(tap61,2)} 1402.75n {vdd*bit(tap62,2)}
+ 1422.7n {vdd*bit(tap62,2)} 1422.75n {vdd*bit(tap63,2)} 1442.7n {vdd*bit(tap63,2)} 1442.75n {vdd*bit(tap64,2)}
+ 1462.7n {vdd*bit(tap64,2)} 1462.75n {vdd*bit(tap65,2)})
sc1 c1next c1hold window 0 track
chc1 c1hold 0 100f
rhc1 c1hold 0 1g
rc1 c1hold c1 1k
vc2 c2next 0 pwl(
+ 0 {vdd*bit(tap1,4)} 202.7n {vdd*bit(tap1,4)} 202.75n {vdd*bit(tap2,4)}
+ 222.7n {vdd*bit(tap2,4)} 222.75n {vdd*bit(tap3,4)} 242.7n {vdd*bit(tap3,4)} 242.75n {vdd*bit(tap4,4)}
+ 262.7n {vdd*bit(tap4,4)} 262.75n {vdd*bit(tap5,4)} 282.7n {vdd*bit(tap5,4)} 282.75n {vdd*bit(tap6,4)}
+ 302.7n {vdd*bit(tap6,4)} 302.75n {vdd*bit(tap7,4)} 322.7n {vdd*bit(tap7,4)} 322.75n {vdd*bit(tap8,4)}
+ 342.7n {vdd*bit(tap8,4)} 342.75n {vdd*bit(tap9,4)} 362.7n {vdd*bit(tap9,4)} 362.75n {vdd*bit(tap10,4)}
+ 382.7n {vdd*bit(tap10,4)} 382.75n {vdd*bit(tap11,4)} 402.7n {vdd*bit(tap11,4)} 402.75n {vdd*bit(tap12,4)}
+ 422.7n {vdd*bit(tap12,4)} 422.75n {vdd*bit(tap13,4)} 442.7n {vdd*bit(tap13,4)} 442.75n {vdd*bit(tap14,4)}
+ 462.7n {vdd*bit(tap14,4)} 462.75n {vdd*bit(tap15,4)} 482.7n {vdd*bit(tap15,4)} 482.75n {vdd*bit(tap16,4)}
+ 502.7n {vdd*bit(tap16,4)} 502.75n {vdd*bit(tap17,4)} 522.7n {vdd*bit(tap17,4)} 522.75n {vdd*bit(tap18,4)}
+ 542.7n {vdd*bit(tap18,4)} 542.75n {vdd*bit(tap19,4)} 562.7n {vdd*bit(tap19,4)} 562.75n {vdd*bit(tap20,4)}
+ 582.7n {vdd*bit(tap20,4)} 582.75n {vdd*bit(tap21,4)} 602.7n {vdd*bit(tap21,4)} 602.75n {vdd*bit(tap22,4)}
+ 622.7n {vdd*bit(tap22,4)} 622.75n {vdd*bit(tap23,4)} 642.7n {vdd*bit(tap23,4)} 642.75n {vdd*bit(tap24,4)}
+ 662.7n {vdd*bit(tap24,4)} 662.75n {vdd*bit(tap25,4)} 682.7n {vdd*bit(tap25,4)} 682.75n {vdd*bit(tap26,4)}
+ 702.7n {vdd*bit(tap26,4)} 702.75n {vdd*bit(tap27,4)} 722.7n {vdd*bit(tap27,4)} 722.75n {vdd*bit(tap28,4)}
+ 742.7n {vdd*bit(tap28,4)} 742.75n {vdd*bit(tap29,4)} 762.7n {vdd*bit(tap29,4)} 762.75n {vdd*bit(tap30,4)}
+ 782.7n {vdd*bit(tap30,4)} 782.75n {vdd*bit(tap31,4)} 802.7n {vdd*bit(tap31,4)} 802.75n {vdd*bit(tap32,4)}
+ 822.7n {vdd*bit(tap32,4)} 822.75n {vdd*bit(tap33,4)} 842.7n {vdd*bit(tap33,4)} 842.75n {vdd*bit(tap34,4)}
+ 862.7n {vdd*bit(tap34,4)} 862.75n {vdd*bit(tap35,4)} 882.7n {vdd*bit(tap35,4)} 882.75n {vdd*bit(tap36,4)}
+ 902.7n {vdd*bit(tap36,4)} 902.75n {vdd*bit(tap37,4)} 922.7n {vdd*bit(tap37,4)} 922.75n {vdd*bit(tap38,4)}
+ 942.7n {vdd*bit(tap38,4)} 942.75n {vdd*bit(tap39,4)} 962.7n {vdd*bit(tap39,4)} 962.75n {vdd*bit(tap40,4)}
+ 982.7n {vdd*bit(tap40,4)} 982.75n {vdd*bit(tap41,4)} 1002.7n {vdd*bit(tap41,4)} 1002.75n {vdd*bit(tap42,4)}
+ 1022.7n {vdd*bit(tap42,4)} 1022.75n {vdd*bit(tap43,4)} 1042.7n {vdd*bit(tap43,4)} 1042.75n {vdd*bit(tap44,4)}
+ 1062.7n {vdd*bit(tap44,4)} 1062.75n {vdd*bit(tap45,4)} 1082.7n {vdd*bit(tap45,4)} 1082.75n {vdd*bit(tap46,4)}
+ 1102.7n {vdd*bit(tap46,4)} 1102.75n {vdd*bit(tap47,4)} 1122.7n {vdd*bit(tap47,4)} 1122.75n {vdd*bit(tap48,4)}
+ 1142.7n {vdd*bit(tap48,4)} 1142.75n {vdd*bit(tap49,4)} 1162.7n {vdd*bit(tap49,4)} 1162.75n {vdd*bit(tap50,4)}
+ 1182.7n {vdd*bit(tap50,4)} 1182.75n {vdd*bit(tap51,4)} 1202.7n {vdd*bit(tap51,4)} 1202.75n {vdd*bit(tap52,4)}
+ 1222.7n {vdd*bit(tap52,4)} 1222.75n {vdd*bit(tap53,4)} 1242.7n {vdd*bit(tap53,4)} 1242.75n {vdd*bit(tap54,4)}
+ 1262.7n {vdd*bit(tap54,4)} 1262.75n {vdd*bit(tap55,4)} 1282.7n {vdd*bit(tap55,4)} 1282.75n {vdd*bit(tap56,4)}
+ 1302.7n {vdd*bit(tap56,4)} 1302.75n {vdd*bit(tap57,4)} 1322.7n {vdd*bit(tap57,4)} 1322.75n {vdd*bit(tap58,4)}
+ 1342.7n {vdd*bit(tap58,4)} 1342.75n {vdd*bit(tap59,4)} 1362.7n {vdd*bit(tap59,4)} 1362.75n {vdd*bit(tap60,4)}
+ 1382.7n {vdd*bit(tap60,4)} 1382.75n {vdd*bit(tap61,4)} 1402.7n {vdd*bit(tap61,4)} 1402.75n {vdd*bit(tap62,4)}
+ 1422.7n {vdd*bit(tap62,4)} 1422.75n {vdd*bit(tap63,4)} 1442.7n {vdd*bit(tap63,4)} 1442.75n {vdd*bit(tap64,4)}
+ 1462.7n {vdd*bit(tap64,4)} 1462.75n {vdd*bit(tap65,4)})
sc2 c2next c2hold window 0 track
chc2 c2hold 0 100f
rhc2 c2hold 0 1g
rc2 c2hold c2 1k
vc3 c3next 0 pwl(
+ 0 {vdd*bit(tap1,8)} 202.7n {vdd*bit(tap1,8)} 202.75n {vdd*bit(tap2,8)}
+ 222.7n {vdd*bit(tap2,8)} 222.75n {vdd*bit(tap3,8)} 242.7n {vdd*bit(tap3,8)} 242.75n {vdd*bit(tap4,8)}
+ 262.7n {vdd*bit(tap4,8)} 262.75n {vdd*bit(tap5,8)} 282.7n {vdd*bit(tap5,8)} 282.75n {vdd*bit(tap6,8)}
+ 302.7n {vdd*bit(tap6,8)} 302.75n {vdd*bit(tap7,8)} 322.7n {vdd*bit(tap7,8)} 322.75n {vdd*bit(tap8,8)}
+ 342.7n {vdd*bit(tap8,8)} 342.75n {vdd*bit(tap9,8)} 362.7n {vdd*bit(tap9,8)} 362.75n {vdd*bit(tap10,8)}
+ 382.7n {vdd*bit(tap10,8)} 382.75n {vdd*bit(tap11,8)} 402.7n {vdd*bit(tap11,8)} 402.75n {vdd*bit(tap12,8)}
+ 422.7n {vdd*bit(tap12,8)} 422.75n {vdd*bit(tap13,8)} 442.7n {vdd*bit(tap13,8)} 442.75n {vdd*bit(tap14,8)}
+ 462.7n {vdd*bit(tap14,8)} 462.75n {vdd*bit(tap15,8)} 482.7n {vdd*bit(tap15,8)} 482.75n {vdd*bit(tap16,8)}
+ 502.7n {vdd*bit(tap16,8)} 502.75n {vdd*bit(tap17,8)} 522.7n {vdd*bit(tap17,8)} 522.75n {vdd*bit(tap18,8)}
+ 542.7n {vdd*bit(tap18,8)} 542.75n {vdd*bit(tap19,8)} 562.7n {vdd*bit(tap19,8)} 562.75n {vdd*bit(tap20,8)}
+ 582.7n {vdd*bit(tap20,8)} 582.75n {vdd*bit(tap21,8)} 602.7n {vdd*bit(tap21,8)} 602.75n {vdd*bit(tap22,8)}
+ 622.7n {vdd*bit(tap22,8)} 622.75n {vdd*bit(tap23,8)} 642.7n {vdd*bit(tap23,8)} 642.75n {vdd*bit(tap24,8)}
+ 662.7n {vdd*bit(tap24,8)} 662.75n {vdd*bit(tap25,8)} 682.7n {vdd*bit(tap25,8)} 682.75n {vdd*bit(tap26,8)}
+ 702.7n {vdd*bit(tap26,8)} 702.75n {vdd*bit(tap27,8)} 722.7n {vdd*bit(tap27,8)} 722.75n {vdd*bit(tap28,8)}
+ 742.7n {vdd*bit(tap28,8)} 742.75n {vdd*bit(tap29,8)} 762.7n {vdd*bit(tap29,8)} 762.75n {vdd*bit(tap30,8)}
+ 782.7n {vdd*bit(tap30,8)} 782.75n {vdd*bit(tap31,8)} 802.7n {vdd*bit(tap31,8)} 802.75n {vdd*bit(tap32,8)}
+ 822.7n {vdd*bit(tap32,8)} 822.75n {vdd*bit(tap33,8)} 842.7n {vdd*bit(tap33,8)} 842.75n {vdd*bit(tap34,8)}
+ 862.7n {vdd*bit(tap34,8)} 862.75n {vdd*bit(tap35,8)} 882.7n {vdd*bit(tap35,8)} 882.75n {vdd*bit(tap36,8)}
+ 902.7n {vdd*bit(tap36,8)} 902.75n {vdd*bit(tap37,8)} 922.7n {vdd*bit(tap37,8)} 922.75n {vdd*bit(tap38,8)}
+ 942.7n {vdd*bit(tap38,8)} 942.75n {vdd*bit(tap39,8)} 962.7n {vdd*bit(tap39,8)} 962.75n {vdd*bit(tap40,8)}
+ 982.7n {vdd*bit(tap40,8)} 982.75n {vdd*bit(tap41,8)} 1002.7n {vdd*bit(tap41,8)} 1002.75n {vdd*bit(tap42,8)}
+ 1022.7n {vdd*bit(tap42,8)} 1022.75n {vdd*bit(tap43,8)} 1042.7n {vdd*bit(tap43,8)} 1042.75n {vdd*bit(tap44,8)}
+ 1062.7n {vdd*bit(tap44,8)} 1062.75n {vdd*bit(tap45,8)} 1082.7n {vdd*bit(tap45,8)} 1082.75n {vdd*bit(tap46,8)}
+ 1102.7n {vdd*bit(tap46,8)} 1102.75n {vdd*bit(tap47,8)} 1122.7n {vdd*bit(tap47,8)} 1122.75n {vdd*bit(tap48,8)}
+ 1142.7n {vdd*bit(tap48,8)} 1142.75n {vdd*bit(tap49,8)} 1162.7n {vdd*bit(tap49,8)} 1162.75n {vdd*bit(tap50,8)}
+ 1182.7n {vdd*bit(tap50,8)} 1182.75n {vdd*bit(tap51,8)} 1202.7n {vdd*bit(tap51,8)} 1202.75n {vdd*bit(tap52,8)}
+ 1222.7n {vdd*bit(tap52,8)} 1222.75n {vdd*bit(tap53,8)} 1242.7n {vdd*bit(tap53,8)} 1242.75n {vdd*bit(tap54,8)}
+ 1262.7n {vdd*bit(tap54,8)} 1262.75n {vdd*bit(tap55,8)} 1282.7n {vdd*bit(tap55,8)} 1282.75n {vdd*bit(tap56,8)}
+ 1302.7n {vdd*bit(tap56,8)} 1302.75n {vdd*bit(tap57,8)} 1322.7n {vdd*bit(tap57,8)} 1322.75n {vdd*bit(tap58,8)}
+ 1342.7n {vdd*bit(tap58,8)} 1342.75n {vdd*bit(tap59,8)} 1362.7n {vdd*bit(tap59,8)} 1362.75n {vdd*bit(tap60,8)}
+ 1382.7n {vdd*bit(tap60,8)} 1382.75n {vdd*bit(tap61,8)} 1402.7n {vdd*bit(tap61,8)} 1402.75n {vdd*bit(tap62,8)}
+ 1422.7n {vdd*bit(tap62,8)} 1422.75n {vdd*bit(tap63,8)} 1442.7n {vdd*bit(tap63,8)} 1442.75n {vdd*bit(tap64,8)}
+ 1462.7n {vdd*bit(tap64,8)} 1462.75n {vdd*bit(tap65,8)})
sc3 c3next c3hold window 0 track
chc3 c3hold 0 100f
rhc3 c3hold 0 1g
rc3 c3hold c3 1k
vc4 c4next 0 pwl(
+ 0 {vdd*bit(tap1,16)} 202.7n {vdd*bit(tap1,16)} 202.75n {vdd*bit(tap2,16)}
+ 222.7n {vdd*bit(tap2,16)} 222.75n {vdd*bit(tap3,16)} 242.7n {vdd*bit(tap3,16)} 242.75n {vdd*bit(tap4,16)}
+ 262.7n {vdd*bit(tap4,16)} 262.75n {vdd*bit(tap5,16)} 282.7n {vdd*bit(tap5,16)} 282.75n {vdd*bit(tap6,16)}
+ 302.7n {vdd*bit(tap6,16)} 302.75n {vdd*bit(tap7,16)} 322.7n {vdd*bit(tap7,16)} 322.75n {vdd*bit(tap8,16)}
+ 342.7n {vdd*bit(tap8,16)} 342.75n {vdd*bit(tap9,16)} 362.7n {vdd*bit(tap9,16)} 362.75n {vdd*bit(tap10,16)}
+ 382.7n {vdd*bit(tap10,16)} 382.75n {vdd*bit(tap11,16)} 402.7n {vdd*bit(tap11,16)} 402.75n {vdd*bit(tap12,16)}
+ 422.7n {vdd*bit(tap12,16)} 422.75n {vdd*bit(tap13,16)} 442.7n {vdd*bit(tap13,16)} 442.75n {vdd*bit(tap14,16)}
+ 462.7n {vdd*bit(tap14,16)} 462.75n {vdd*bit(tap15,16)} 482.7n {vdd*bit(tap15,16)} 482.75n {vdd*bit(tap16,16)}
+ 502.7n {vdd*bit(tap16,16)} 502.75n {vdd*bit(tap17,16)} 522.7n {vdd*bit(tap17,16)} 522.75n {vdd*bit(tap18,16)}
+ 542.7n {vdd*bit(tap18,16)} 542.75n {vdd*bit(tap19,16)} 562.7n {vdd*bit(tap19,16)} 562.75n {vdd*bit(tap20,16)}
+ 582.7n {vdd*bit(tap20,16)} 582.75n {vdd*bit(tap21,16)} 602.7n {vdd*bit(tap21,16)} 602.75n {vdd*bit(tap22,16)}
+ 622.7n {vdd*bit(tap22,16)} 622.75n {vdd*bit(tap23,16)} 642.7n {vdd*bit(tap23,16)} 642.75n {vdd*bit(tap24,16)}
+ 662.7n {vdd*bit(tap24,16)} 662.75n {vdd*bit(tap25,16)} 682.7n {vdd*bit(tap25,16)} 682.75n {vdd*bit(tap26,16)}
+ 702.7n {vdd*bit(tap26,16)} 702.75n {vdd*bit(tap27,16)} 722.7n {vdd*bit(tap27,16)} 722.75n {vdd*bit(tap28,16)}
+ 742.7n {vdd*bit(tap28,16)} 742.75n {vdd*bit(tap29,16)} 762.7n {vdd*bit(tap29,16)} 762.75n {vdd*bit(tap30,16)}
+ 782.7n {vdd*bit(tap30,16)} 782.75n {vdd*bit(tap31,16)} 802.7n {vdd*bit(tap31,16)} 802.75n {vdd*bit(tap32,16)}
+ 822.7n {vdd*bit(tap32,16)} 822.75n {vdd*bit(tap33,16)} 842.7n {vdd*bit(tap33,16)} 842.75n {vdd*bit(tap34,16)}
+ 862.7n {vdd*bit(tap34,16)} 862.75n {vdd*bit(tap35,16)} 882.7n {vdd*bit(tap35,16)} 882.75n {vdd*bit(tap36,16)}
+ 902.7n {vdd*bit(tap36,16)} 902.75n {vdd*bit(tap37,16)} 922.7n {vdd*bit(tap37,16)} 922.75n {vdd*bit(tap38,16)}
+ 942.7n {vdd*bit(tap38,16)} 942.75n {vdd*bit(tap39,16)} 962.7n {vdd*bit(tap39,16)} 962.75n {vdd*bit(tap40,16)}
+ 982.7n {vdd*bit(tap40,16)} 982.75n {vdd*bit(tap41,16)} 1002.7n {vdd*bit(tap41,16)} 1002.75n {vdd*bit(tap42,16)}
+ 1022.7n {vdd*bit(tap42,16)} 1022.75n {vdd*bit(tap43,16)}
+ 1042.7n {vdd*bit(tap43,16)} 1042.75n {vdd*bit(tap44,16)}
+ 1062.7n {vdd*bit(tap44,16)} 1062.75n {vdd*bit(tap45,16)}
+ 1082.7n {vdd*bit(tap45,16)} 1082.75n {vdd*bit(tap46,16)}
+ 1102.7n {vdd*bit(tap46,16)} 1102.75n {vdd*bit(tap47,16)}
+ 1122.7n {vdd*bit(tap47,16)} 1122.75n {vdd*bit(tap48,16)}
+ 1142.7n {vdd*bit(tap48,16)} 1142.75n {vdd*bit(tap49,16)}
+ 1162.7n {vdd*bit(tap49,16)} 1162.75n {vdd*bit(tap50,16)}
+ 1182.7n {vdd*bit(tap50,16)} 1182.75n {vdd*bit(tap51,16)}
+ 1202.7n {vdd*bit(tap51,16)} 1202.75n {vdd*bit(tap52,16)}
+ 1222.7n {vdd*bit(tap52,16)} 1222.75n {vdd*bit(tap53,16)}
+ 1242.7n {vdd*bit(tap53,16)} 1242.75n {vdd*bit(tap54,16)}
+ 1262.7n {vdd*bit(tap54,16)} 1262.75n {vdd*bit(tap55,16)}
+ 1282.7n {vdd*bit(tap55,16)} 1282.75n {vdd*bit(tap56,16)}
+ 1302.7n {vdd*bit(tap56,16)} 1302.75n {vdd*bit(tap57,16)}
+ 1322.7n {vdd*bit(tap57,16)} 1322.75n {vdd*bit(tap58,16)}
+ 1342.7n {vdd*bit(tap58,16)} 1342.75n {vdd*bit(tap59,16)}
+ 1362.7n {vdd*bit(tap59,16)} 1362.75n {vdd*bit(tap60,16)}
+ 1382.7n {vdd*bit(tap60,16)} 1382.75n {vdd*bit(tap61,16)}
+ 1402.7n {vdd*bit(tap61,16)} 1402.75n {vdd*bit(tap62,16)}
+ 1422.7n {vdd*bit(tap62,16)} 1422.75n {vdd*bit(tap63,16)}
+ 1442.7n {vdd*bit(tap63,16)} 1442.75n {vdd*bit(tap64,16)}
+ 1462.7n {vdd*bit(tap64,16)} 1462.75n {vdd*bit(tap65,16)})
sc4 c4next c4hold window 0 track
chc4 c4hold 0 100f
rhc4 c4hold 0 1g
rc4 c4hold c4 1k
vf0 f0next 0 pwl(
+ 0 {vdd*bit(fine1,1)} 202.7n {vdd*bit(fine1,1)} 202.75n {vdd*bit(fine2,1)}
+ 222.7n {vdd*bit(fine2,1)} 222.75n {vdd*bit(fine3,1)} 242.7n {vdd*bit(fine3,1)} 242.75n {vdd*bit(fine4,1)}
+ 262.7n {vdd*bit(fine4,1)} 262.75n {vdd*bit(fine5,1)} 282.7n {vdd*bit(fine5,1)} 282.75n {vdd*bit(fine6,1)}
+ 302.7n {vdd*bit(fine6,1)} 302.75n {vdd*bit(fine7,1)} 322.7n {vdd*bit(fine7,1)} 322.75n {vdd*bit(fine8,1)}
+ 342.7n {vdd*bit(fine8,1)} 342.75n {vdd*bit(fine9,1)} 362.7n {vdd*bit(fine9,1)} 362.75n {vdd*bit(fine10,1)}
+ 382.7n {vdd*bit(fine10,1)} 382.75n {vdd*bit(fine11,1)} 402.7n {vdd*bit(fine11,1)} 402.75n {vdd*bit(fine12,1)}
+ 422.7n {vdd*bit(fine12,1)} 422.75n {vdd*bit(fine13,1)} 442.7n {vdd*bit(fine13,1)} 442.75n {vdd*bit(fine14,1)}
+ 462.7n {vdd*bit(fine14,1)} 462.75n {vdd*bit(fine15,1)} 482.7n {vdd*bit(fine15,1)} 482.75n {vdd*bit(fine16,1)}
+ 502.7n {vdd*bit(fine16,1)} 502.75n {vdd*bit(fine17,1)} 522.7n {vdd*bit(fine17,1)} 522.75n {vdd*bit(fine18,1)}
+ 542.7n {vdd*bit(fine18,1)} 542.75n {vdd*bit(fine19,1)} 562.7n {vdd*bit(fine19,1)} 562.75n {vdd*bit(fine20,1)}
+ 582.7n {vdd*bit(fine20,1)} 582.75n {vdd*bit(fine21,1)} 602.7n {vdd*bit(fine21,1)} 602.75n {vdd*bit(fine22,1)}
+ 622.7n {vdd*bit(fine22,1)} 622.75n {vdd*bit(fine23,1)} 642.7n {vdd*bit(fine23,1)} 642.75n {vdd*bit(fine24,1)}
+ 662.7n {vdd*bit(fine24,1)} 662.75n {vdd*bit(fine25,1)} 682.7n {vdd*bit(fine25,1)} 682.75n {vdd*bit(fine26,1)}
+ 702.7n {vdd*bit(fine26,1)} 702.75n {vdd*bit(fine27,1)} 722.7n {vdd*bit(fine27,1)} 722.75n {vdd*bit(fine28,1)}
+ 742.7n {vdd*bit(fine28,1)} 742.75n {vdd*bit(fine29,1)} 762.7n {vdd*bit(fine29,1)} 762.75n {vdd*bit(fine30,1)}
+ 782.7n {vdd*bit(fine30,1)} 782.75n {vdd*bit(fine31,1)} 802.7n {vdd*bit(fine31,1)} 802.75n {vdd*bit(fine32,1)}
+ 822.7n {vdd*bit(fine32,1)} 822.75n {vdd*bit(fine33,1)} 842.7n {vdd*bit(fine33,1)} 842.75n {vdd*bit(fine34,1)}
+ 862.7n {vdd*bit(fine34,1)} 862.75n {vdd*bit(fine35,1)} 882.7n {vdd*bit(fine35,1)} 882.75n {vdd*bit(fine36,1)}
+ 902.7n {vdd*bit(fine36,1)} 902.75n {vdd*bit(fine37,1)} 922.7n {vdd*bit(fine37,1)} 922.75n {vdd*bit(fine38,1)}
+ 942.7n {vdd*bit(fine38,1)} 942.75n {vdd*bit(fine39,1)} 962.7n {vdd*bit(fine39,1)} 962.75n {vdd*bit(fine40,1)}
+ 982.7n {vdd*bit(fine40,1)} 982.75n {vdd*bit(fine41,1)} 1002.7n {vdd*bit(fine41,1)} 1002.75n {vdd*bit(fine42,1)}
+ 1022.7n {vdd*bit(fine42,1)} 1022.75n {vdd*bit(fine43,1)}
+ 1042.7n {vdd*bit(fine43,1)} 1042.75n {vdd*bit(fine44,1)}
+ 1062.7n {vdd*bit(fine44,1)} 1062.75n {vdd*bit(fine45,1)}
+ 1082.7n {vdd*bit(fine45,1)} 1082.75n {vdd*bit(fine46,1)}
+ 1102.7n {vdd*bit(fine46,1)} 1102.75n {vdd*bit(fine47,1)}
+ 1122.7n {vdd*bit(fine47,1)} 1122.75n {vdd*bit(fine48,1)}
+ 1142.7n {vdd*bit(fine48,1)} 1142.75n {vdd*bit(fine49,1)}
+ 1162.7n {vdd*bit(fine49,1)} 1162.75n {vdd*bit(fine50,1)}
+ 1182.7n {vdd*bit(fine50,1)} 1182.75n {vdd*bit(fine51,1)}
+ 1202.7n {vdd*bit(fine51,1)} 1202.75n {vdd*bit(fine52,1)}
+ 1222.7n {vdd*bit(fine52,1)} 1222.75n {vdd*bit(fine53,1)}
+ 1242.7n {vdd*bit(fine53,1)} 1242.75n {vdd*bit(fine54,1)}
+ 1262.7n {vdd*bit(fine54,1)} 1262.75n {vdd*bit(fine55,1)}
+ 1282.7n {vdd*bit(fine55,1)} 1282.75n {vdd*bit(fine56,1)}
+ 1302.7n {vdd*bit(fine56,1)} 1302.75n {vdd*bit(fine57,1)}
+ 1322.7n {vdd*bit(fine57,1)} 1322.75n {vdd*bit(fine58,1)}
+ 1342.7n {vdd*bit(fine58,1)} 1342.75n {vdd*bit(fine59,1)}
+ 1362.7n {vdd*bit(fine59,1)} 1362.75n {vdd*bit(fine60,1)}
+ 1382.7n {vdd*bit(fine60,1)} 1382.75n {vdd*bit(fine61,1)}
+ 1402.7n {vdd*bit(fine61,1)} 1402.75n {vdd*bit(fine62,1)}
+ 1422.7n {vdd*bit(fine62,1)} 1422.75n {vdd*bit(fine63,1)}
+ 1442.7n {vdd*bit(fine63,1)} 1442.75n {vdd*bit(fine64,1)}
+ 1462.7n {vdd*bit(fine64,1)} 1462.75n {vdd*bit(fine65,1)})
sf0 f0next f0hold window 0 track
chf0 f0hold 0 100f
rhf0 f0hold 0 1g
rf0 f0hold f0 1k
vf1 f1next 0 pwl(
+ 0 {vdd*bit(fine1,2)} 202.7n {vdd*bit(fine1,2)} 202.75n {vdd*bit(fine2,2)}
+ 222.7n {vdd*bit(fine2,2)} 222.75n {vdd*bit(fine3,2)} 242.7n {vdd*bit(fine3,2)} 242.75n {vdd*bit(fine4,2)}
+ 262.7n {vdd*bit(fine4,2)} 262.75n {vdd*bit(fine5,2)} 282.7n {vdd*bit(fine5,2)} 282.75n {vdd*bit(fine6,2)}
+ 302.7n {vdd*bit(fine6,2)} 302.75n {vdd*bit(fine7,2)} 322.7n {vdd*bit(fine7,2)} 322.75n {vdd*bit(fine8,2)}
+ 342.7n {vdd*bit(fine8,2)} 342.75n {vdd*bit(fine9,2)} 362.7n {vdd*bit(fine9,2)} 362.75n {vdd*bit(fine10,2)}
+ 382.7n {vdd*bit(fine10,2)} 382.75n {vdd*bit(fine11,2)} 402.7n {vdd*bit(fine11,2)} 402.75n {vdd*bit(fine12,2)}
+ 422.7n {vdd*bit(fine12,2)} 422.75n {vdd*bit(fine13,2)} 442.7n {vdd*bit(fine13,2)} 442.75n {vdd*bit(fine14,2)}
+ 462.7n {vdd*bit(fine14,2)} 462.75n {vdd*bit(fine15,2)} 482.7n {vdd*bit(fine15,2)} 482.75n {vdd*bit(fine16,2)}
+ 502.7n {vdd*bit(fine16,2)} 502.75n {vdd*bit(fine17,2)} 522.7n {vdd*bit(fine17,2)} 522.75n {vdd*bit(fine18,2)}
+ 542.7n {vdd*bit(fine18,2)} 542.75n {vdd*bit(fine19,2)} 562.7n {vdd*bit(fine19,2)} 562.75n {vdd*bit(fine20,2)}
+ 582.7n {vdd*bit(fine20,2)} 582.75n {vdd*bit(fine21,2)} 602.7n {vdd*bit(fine21,2)} 602.75n {vdd*bit(fine22,2)}
+ 622.7n {vdd*bit(fine22,2)} 622.75n {vdd*bit(fine23,2)} 642.7n {vdd*bit(fine23,2)} 642.75n {vdd*bit(fine24,2)}
+ 662.7n {vdd*bit(fine24,2)} 662.75n {vdd*bit(fine25,2)} 682.7n {vdd*bit(fine25,2)} 682.75n {vdd*bit(fine26,2)}
+ 702.7n {vdd*bit(fine26,2)} 702.75n {vdd*bit(fine27,2)} 722.7n {vdd*bit(fine27,2)} 722.75n {vdd*bit(fine28,2)}
+ 742.7n {vdd*bit(fine28,2)} 742.75n {vdd*bit(fine29,2)} 762.7n {vdd*bit(fine29,2)} 762.75n {vdd*bit(fine30,2)}
+ 782.7n {vdd*bit(fine30,2)} 782.75n {vdd*bit(fine31,2)} 802.7n {vdd*bit(fine31,2)} 802.75n {vdd*bit(fine32,2)}
+ 822.7n {vdd*bit(fine32,2)} 822.75n {vdd*bit(fine33,2)} 842.7n {vdd*bit(fine33,2)} 842.75n {vdd*bit(fine34,2)}
+ 862.7n {vdd*bit(fine34,2)} 862.75n {vdd*bit(fine35,2)} 882.7n {vdd*bit(fine35,2)} 882.75n {vdd*bit(fine36,2)}
+ 902.7n {vdd*bit(fine36,2)} 902.75n {vdd*bit(fine37,2)} 922.7n {vdd*bit(fine37,2)} 922.75n {vdd*bit(fine38,2)}
+ 942.7n {vdd*bit(fine38,2)} 942.75n {vdd*bit(fine39,2)} 962.7n {vdd*bit(fine39,2)} 962.75n {vdd*bit(fine40,2)}
+ 982.7n {vdd*bit(fine40,2)} 982.75n {vdd*bit(fine41,2)} 1002.7n {vdd*bit(fine41,2)} 1002.75n {vdd*bit(fine42,2)}
+ 1022.7n {vdd*bit(fine42,2)} 1022.75n {vdd*bit(fine43,2)}
+ 1042.7n {vdd*bit(fine43,2)} 1042.75n {vdd*bit(fine44,2)}
+ 1062.7n {vdd*bit(fine44,2)} 1062.75n {vdd*bit(fine45,2)}
+ 1082.7n {vdd*bit(fine45,2)} 1082.75n {vdd*bit(fine46,2)}
+ 1102.7n {vdd*bit(fine46,2)} 1102.75n {vdd*bit(fine47,2)}
+ 1122.7n {vdd*bit(fine47,2)} 1122.75n {vdd*bit(fine48,2)}
+ 1142.7n {vdd*bit(fine48,2)} 1142.75n {vdd*bit(fine49,2)}
+ 1162.7n {vdd*bit(fine49,2)} 1162.75n {vdd*bit(fine50,2)}
+ 1182.7n {vdd*bit(fine50,2)} 1182.75n {vdd*bit(fine51,2)}
+ 1202.7n {vdd*bit(fine51,2)} 1202.75n {vdd*bit(fine52,2)}
+ 1222.7n {vdd*bit(fine52,2)} 1222.75n {vdd*bit(fine53,2)}
+ 1242.7n {vdd*bit(fine53,2)} 1242.75n {vdd*bit(fine54,2)}
+ 1262.7n {vdd*bit(fine54,2)} 1262.75n {vdd*bit(fine55,2)}
+ 1282.7n {vdd*bit(fine55,2)} 1282.75n {vdd*bit(fine56,2)}
+ 1302.7n {vdd*bit(fine56,2)} 1302.75n {vdd*bit(fine57,2)}
+ 1322.7n {vdd*bit(fine57,2)} 1322.75n {vdd*bit(fine58,2)}
+ 1342.7n {vdd*bit(fine58,2)} 1342.75n {vdd*bit(fine59,2)}
+ 1362.7n {vdd*bit(fine59,2)} 1362.75n {vdd*bit(fine60,2)}
+ 1382.7n {vdd*bit(fine60,2)} 1382.75n {vdd*bit(fine61,2)}
+ 1402.7n {vdd*bit(fine61,2)} 1402.75n {vdd*bit(fine62,2)}
+ 1422.7n {vdd*bit(fine62,2)} 1422.75n {vdd*bit(fine63,2)}
+ 1442.7n {vdd*bit(fine63,2)} 1442.75n {vdd*bit(fine64,2)}
+ 1462.7n {vdd*bit(fine64,2)} 1462.75n {vdd*bit(fine65,2)})
sf1 f1next f1hold window 0 track
chf1 f1hold 0 100f
rhf1 f1hold 0 1g
rf1 f1hold f1 1k
vf2 f2next 0 pwl(
+ 0 {vdd*bit(fine1,4)} 202.7n {vdd*bit(fine1,4)} 202.75n {vdd*bit(fine2,4)}
+ 222.7n {vdd*bit(fine2,4)} 222.75n {vdd*bit(fine3,4)} 242.7n {vdd*bit(fine3,4)} 242.75n {vdd*bit(fine4,4)}
+ 262.7n {vdd*bit(fine4,4)} 262.75n {vdd*bit(fine5,4)} 282.7n {vdd*bit(fine5,4)} 282.75n {vdd*bit(fine6,4)}
+ 302.7n {vdd*bit(fine6,4)} 302.75n {vdd*bit(fine7,4)} 322.7n {vdd*bit(fine7,4)} 322.75n {vdd*bit(fine8,4)}
+ 342.7n {vdd*bit(fine8,4)} 342.75n {vdd*bit(fine9,4)} 362.7n {vdd*bit(fine9,4)} 362.75n {vdd*bit(fine10,4)}
+ 382.7n {vdd*bit(fine10,4)} 382.75n {vdd*bit(fine11,4)} 402.7n {vdd*bit(fine11,4)} 402.75n {vdd*bit(fine12,4)}
+ 422.7n {vdd*bit(fine12,4)} 422.75n {vdd*bit(fine13,4)} 442.7n {vdd*bit(fine13,4)} 442.75n {vdd*bit(fine14,4)}
+ 462.7n {vdd*bit(fine14,4)} 462.75n {vdd*bit(fine15,4)} 482.7n {vdd*bit(fine15,4)} 482.75n {vdd*bit(fine16,4)}
+ 502.7n {vdd*bit(fine16,4)} 502.75n {vdd*bit(fine17,4)} 522.7n {vdd*bit(fine17,4)} 522.75n {vdd*bit(fine18,4)}
+ 542.7n {vdd*bit(fine18,4)} 542.75n {vdd*bit(fine19,4)} 562.7n {vdd*bit(fine19,4)} 562.75n {vdd*bit(fine20,4)}
+ 582.7n {vdd*bit(fine20,4)} 582.75n {vdd*bit(fine21,4)} 602.7n {vdd*bit(fine21,4)} 602.75n {vdd*bit(fine22,4)}
+ 622.7n {vdd*bit(fine22,4)} 622.75n {vdd*bit(fine23,4)} 642.7n {vdd*bit(fine23,4)} 642.75n {vdd*bit(fine24,4)}
+ 662.7n {vdd*bit(fine24,4)} 662.75n {vdd*bit(fine25,4)} 682.7n {vdd*bit(fine25,4)} 682.75n {vdd*bit(fine26,4)}
+ 702.7n {vdd*bit(fine26,4)} 702.75n {vdd*bit(fine27,4)} 722.7n {vdd*bit(fine27,4)} 722.75n {vdd*bit(fine28,4)}
+ 742.7n {vdd*bit(fine28,4)} 742.75n {vdd*bit(fine29,4)} 762.7n {vdd*bit(fine29,4)} 762.75n {vdd*bit(fine30,4)}
+ 782.7n {vdd*bit(fine30,4)} 782.75n {vdd*bit(fine31,4)} 802.7n {vdd*bit(fine31,4)} 802.75n {vdd*bit(fine32,4)}
+ 822.7n {vdd*bit(fine32,4)} 822.75n {vdd*bit(fine33,4)} 842.7n {vdd*bit(fine33,4)} 842.75n {vdd*bit(fine34,4)}
+ 862.7n {vdd*bit(fine34,4)} 862.75n {vdd*bit(fine35,4)} 882.7n {vdd*bit(fine35,4)} 882.75n {vdd*bit(fine36,4)}
+ 902.7n {vdd*bit(fine36,4)} 902.75n {vdd*bit(fine37,4)} 922.7n {vdd*bit(fine37,4)} 922.75n {vdd*bit(fine38,4)}
+ 942.7n {vdd*bit(fine38,4)} 942.75n {vdd*bit(fine39,4)} 962.7n {vdd*bit(fine39,4)} 962.75n {vdd*bit(fine40,4)}
+ 982.7n {vdd*bit(fine40,4)} 982.75n {vdd*bit(fine41,4)} 1002.7n {vdd*bit(fine41,4)} 1002.75n {vdd*bit(fine42,4)}
+ 1022.7n {vdd*bit(fine42,4)} 1022.75n {vdd*bit(fine43,4)}
+ 1042.7n {vdd*bit(fine43,4)} 1042.75n {vdd*bit(fine44,4)}
+ 1062.7n {vdd*bit(fine44,4)} 1062.75n {vdd*bit(fine45,4)}
+ 1082.7n {vdd*bit(fine45,4)} 1082.75n {vdd*bit(fine46,4)}
+ 1102.7n {vdd*bit(fine46,4)} 1102.75n {vdd*bit(fine47,4)}
+ 1122.7n {vdd*bit(fine47,4)} 1122.75n {vdd*bit(fine48,4)}
+ 1142.7n {vdd*bit(fine48,4)} 1142.75n {vdd*bit(fine49,4)}
+ 1162.7n {vdd*bit(fine49,4)} 1162.75n {vdd*bit(fine50,4)}
+ 1182.7n {vdd*bit(fine50,4)} 1182.75n {vdd*bit(fine51,4)}
+ 1202.7n {vdd*bit(fine51,4)} 1202.75n {vdd*bit(fine52,4)}
+ 1222.7n {vdd*bit(fine52,4)} 1222.75n {vdd*bit(fine53,4)}
+ 1242.7n {vdd*bit(fine53,4)} 1242.75n {vdd*bit(fine54,4)}
+ 1262.7n {vdd*bit(fine54,4)} 1262.75n {vdd*bit(fine55,4)}
+ 1282.7n {vdd*bit(fine55,4)} 1282.75n {vdd*bit(fine56,4)}
+ 1302.7n {vdd*bit(fine56,4)} 1302.75n {vdd*bit(fine57,4)}
+ 1322.7n {vdd*bit(fine57,4)} 1322.75n {vdd*bit(fine58,4)}
+ 1342.7n {vdd*bit(fine58,4)} 1342.75n {vdd*bit(fine59,4)}
+ 1362.7n {vdd*bit(fine59,4)} 1362.75n {vdd*bit(fine60,4)}
+ 1382.7n {vdd*bit(fine60,4)} 1382.75n {vdd*bit(fine61,4)}
+ 1402.7n {vdd*bit(fine61,4)} 1402.75n {vdd*bit(fine62,4)}
+ 1422.7n {vdd*bit(fine62,4)} 1422.75n {vdd*bit(fine63,4)}
+ 1442.7n {vdd*bit(fine63,4)} 1442.75n {vdd*bit(fine64,4)}
+ 1462.7n {vdd*bit(fine64,4)} 1462.75n {vdd*bit(fine65,4)})
sf2 f2next f2hold window 0 track
chf2 f2hold 0 100f
rhf2 f2hold 0 1g
rf2 f2hold f2 1k
vf3 f3next 0 pwl(
+ 0 {vdd*bit(fine1,8)} 202.7n {vdd*bit(fine1,8)} 202.75n {vdd*bit(fine2,8)}
+ 222.7n {vdd*bit(fine2,8)} 222.75n {vdd*bit(fine3,8)} 242.7n {vdd*bit(fine3,8)} 242.75n {vdd*bit(fine4,8)}
+ 262.7n {vdd*bit(fine4,8)} 262.75n {vdd*bit(fine5,8)} 282.7n {vdd*bit(fine5,8)} 282.75n {vdd*bit(fine6,8)}
+ 302.7n {vdd*bit(fine6,8)} 302.75n {vdd*bit(fine7,8)} 322.7n {vdd*bit(fine7,8)} 322.75n {vdd*bit(fine8,8)}
+ 342.7n {vdd*bit(fine8,8)} 342.75n {vdd*bit(fine9,8)} 362.7n {vdd*bit(fine9,8)} 362.75n {vdd*bit(fine10,8)}
+ 382.7n {vdd*bit(fine10,8)} 382.75n {vdd*bit(fine11,8)} 402.7n {vdd*bit(fine11,8)} 402.75n {vdd*bit(fine12,8)}
+ 422.7n {vdd*bit(fine12,8)} 422.75n {vdd*bit(fine13,8)} 442.7n {vdd*bit(fine13,8)} 442.75n {vdd*bit(fine14,8)}
+ 462.7n {vdd*bit(fine14,8)} 462.75n {vdd*bit(fine15,8)} 482.7n {vdd*bit(fine15,8)} 482.75n {vdd*bit(fine16,8)}
+ 502.7n {vdd*bit(fine16,8)} 502.75n {vdd*bit(fine17,8)} 522.7n {vdd*bit(fine17,8)} 522.75n {vdd*bit(fine18,8)}
+ 542.7n {vdd*bit(fine18,8)} 542.75n {vdd*bit(fine19,8)} 562.7n {vdd*bit(fine19,8)} 562.75n {vdd*bit(fine20,8)}
+ 582.7n {vdd*bit(fine20,8)} 582.75n {vdd*bit(fine21,8)} 602.7n {vdd*bit(fine21,8)} 602.75n {vdd*bit(fine22,8)}
+ 622.7n {vdd*bit(fine22,8)} 622.75n {vdd*bit(fine23,8)} 642.7n {vdd*bit(fine23,8)} 642.75n {vdd*bit(fine24,8)}
+ 662.7n {vdd*bit(fine24,8)} 662.75n {vdd*bit(fine25,8)} 682.7n {vdd*bit(fine25,8)} 682.75n {vdd*bit(fine26,8)}
+ 702.7n {vdd*bit(fine26,8)} 702.75n {vdd*bit(fine27,8)} 722.7n {vdd*bit(fine27,8)} 722.75n {vdd*bit(fine28,8)}
+ 742.7n {vdd*bit(fine28,8)} 742.75n {vdd*bit(fine29,8)} 762.7n {vdd*bit(fine29,8)} 762.75n {vdd*bit(fine30,8)}
+ 782.7n {vdd*bit(fine30,8)} 782.75n {vdd*bit(fine31,8)} 802.7n {vdd*bit(fine31,8)} 802.75n {vdd*bit(fine32,8)}
+ 822.7n {vdd*bit(fine32,8)} 822.75n {vdd*bit(fine33,8)} 842.7n {vdd*bit(fine33,8)} 842.75n {vdd*bit(fine34,8)}
+ 862.7n {vdd*bit(fine34,8)} 862.75n {vdd*bit(fine35,8)} 882.7n {vdd*bit(fine35,8)} 882.75n {vdd*bit(fine36,8)}
+ 902.7n {vdd*bit(fine36,8)} 902.75n {vdd*bit(fine37,8)} 922.7n {vdd*bit(fine37,8)} 922.75n {vdd*bit(fine38,8)}
+ 942.7n {vdd*bit(fine38,8)} 942.75n {vdd*bit(fine39,8)} 962.7n {vdd*bit(fine39,8)} 962.75n {vdd*bit(fine40,8)}
+ 982.7n {vdd*bit(fine40,8)} 982.75n {vdd*bit(fine41,8)} 1002.7n {vdd*bit(fine41,8)} 1002.75n {vdd*bit(fine42,8)}
+ 1022.7n {vdd*bit(fine42,8)} 1022.75n {vdd*bit(fine43,8)}
+ 1042.7n {vdd*bit(fine43,8)} 1042.75n {vdd*bit(fine44,8)}
+ 1062.7n {vdd*bit(fine44,8)} 1062.75n {vdd*bit(fine45,8)}
+ 1082.7n {vdd*bit(fine45,8)} 1082.75n {vdd*bit(fine46,8)}
+ 1102.7n {vdd*bit(fine46,8)} 1102.75n {vdd*bit(fine47,8)}
+ 1122.7n {vdd*bit(fine47,8)} 1122.75n {vdd*bit(fine48,8)}
+ 1142.7n {vdd*bit(fine48,8)} 1142.75n {vdd*bit(fine49,8)}
+ 1162.7n {vdd*bit(fine49,8)} 1162.75n {vdd*bit(fine50,8)}
+ 1182.7n {vdd*bit(fine50,8)} 1182.75n {vdd*bit(fine51,8)}
+ 1202.7n {vdd*bit(fine51,8)} 1202.75n {vdd*bit(fine52,8)}
+ 1222.7n {vdd*bit(fine52,8)} 1222.75n {vdd*bit(fine53,8)}
+ 1242.7n {vdd*bit(fine53,8)} 1242.75n {vdd*bit(fine54,8)}
+ 1262.7n {vdd*bit(fine54,8)} 1262.75n {vdd*bit(fine55,8)}
+ 1282.7n {vdd*bit(fine55,8)} 1282.75n {vdd*bit(fine56,8)}
+ 1302.7n {vdd*bit(fine56,8)} 1302.75n {vdd*bit(fine57,8)}
+ 1322.7n {vdd*bit(fine57,8)} 1322.75n {vdd*bit(fine58,8)}
+ 1342.7n {vdd*bit(fine58,8)} 1342.75n {vdd*bit(fine59,8)}
+ 1362.7n {vdd*bit(fine59,8)} 1362.75n {vdd*bit(fine60,8)}
+ 1382.7n {vdd*bit(fine60,8)} 1382.75n {vdd*bit(fine61,8)}
+ 1402.7n {vdd*bit(fine61,8)} 1402.75n {vdd*bit(fine62,8)}
+ 1422.7n {vdd*bit(fine62,8)} 1422.75n {vdd*bit(fine63,8)}
+ 1442.7n {vdd*bit(fine63,8)} 1442.75n {vdd*bit(fine64,8)}
+ 1462.7n {vdd*bit(fine64,8)} 1462.75n {vdd*bit(fine65,8)})
sf3 f3next f3hold window 0 track
chf3 f3hold 0 100f
rhf3 f3hold 0 1g
rf3 f3hold f3 1k
vf4 f4next 0 pwl(
+ 0 {vdd*bit(fine1,16)} 202.7n {vdd*bit(fine1,16)} 202.75n {vdd*bit(fine2,16)}
+ 222.7n {vdd*bit(fine2,16)} 222.75n {vdd*bit(fine3,16)} 242.7n {vdd*bit(fine3,16)} 242.75n {vdd*bit(fine4,16)}
+ 262.7n {vdd*bit(fine4,16)} 262.75n {vdd*bit(fine5,16)} 282.7n {vdd*bit(fine5,16)} 282.75n {vdd*bit(fine6,16)}
+ 302.7n {vdd*bit(fine6,16)} 302.75n {vdd*bit(fine7,16)} 322.7n {vdd*bit(fine7,16)} 322.75n {vdd*bit(fine8,16)}
+ 342.7n {vdd*bit(fine8,16)} 342.75n {vdd*bit(fine9,16)} 362.7n {vdd*bit(fine9,16)} 362.75n {vdd*bit(fine10,16)}
+ 382.7n {vdd*bit(fine10,16)} 382.75n {vdd*bit(fine11,16)}
+ 402.7n {vdd*bit(fine11,16)} 402.75n {vdd*bit(fine12,16)}
+ 422.7n {vdd*bit(fine12,16)} 422.75n {vdd*bit(fine13,16)}
+ 442.7n {vdd*bit(fine13,16)} 442.75n {vdd*bit(fine14,16)}
+ 462.7n {vdd*bit(fine14,16)} 462.75n {vdd*bit(fine15,16)}
+ 482.7n {vdd*bit(fine15,16)} 482.75n {vdd*bit(fine16,16)}
+ 502.7n {vdd*bit(fine16,16)} 502.75n {vdd*bit(fine17,16)}
+ 522.7n {vdd*bit(fine17,16)} 522.75n {vdd*bit(fine18,16)}
+ 542.7n {vdd*bit(fine18,16)} 542.75n {vdd*bit(fine19,16)}
+ 562.7n {vdd*bit(fine19,16)} 562.75n {vdd*bit(fine20,16)}
+ 582.7n {vdd*bit(fine20,16)} 582.75n {vdd*bit(fine21,16)}
+ 602.7n {vdd*bit(fine21,16)} 602.75n {vdd*bit(fine22,16)}
+ 622.7n {vdd*bit(fine22,16)} 622.75n {vdd*bit(fine23,16)}
+ 642.7n {vdd*bit(fine23,16)} 642.75n {vdd*bit(fine24,16)}
+ 662.7n {vdd*bit(fine24,16)} 662.75n {vdd*bit(fine25,16)}
+ 682.7n {vdd*bit(fine25,16)} 682.75n {vdd*bit(fine26,16)}
+ 702.7n {vdd*bit(fine26,16)} 702.75n {vdd*bit(fine27,16)}
+ 722.7n {vdd*bit(fine27,16)} 722.75n {vdd*bit(fine28,16)}
+ 742.7n {vdd*bit(fine28,16)} 742.75n {vdd*bit(fine29,16)}
+ 762.7n {vdd*bit(fine29,16)} 762.75n {vdd*bit(fine30,16)}
+ 782.7n {vdd*bit(fine30,16)} 782.75n {vdd*bit(fine31,16)}
+ 802.7n {vdd*bit(fine31,16)} 802.75n {vdd*bit(fine32,16)}
+ 822.7n {vdd*bit(fine32,16)} 822.75n {vdd*bit(fine33,16)}
+ 842.7n {vdd*bit(fine33,16)} 842.75n {vdd*bit(fine34,16)}
+ 862.7n {vdd*bit(fine34,16)} 862.75n {vdd*bit(fine35,16)}
+ 882.7n {vdd*bit(fine35,16)} 882.75n {vdd*bit(fine36,16)}
+ 902.7n {vdd*bit(fine36,16)} 902.75n {vdd*bit(fine37,16)}
+ 922.7n {vdd*bit(fine37,16)} 922.75n {vdd*bit(fine38,16)}
+ 942.7n {vdd*bit(fine38,16)} 942.75n {vdd*bit(fine39,16)}
+ 962.7n {vdd*bit(fine39,16)} 962.75n {vdd*bit(fine40,16)}
+ 982.7n {vdd*bit(fine40,16)} 982.75n {vdd*bit(fine41,16)}
+ 1002.7n {vdd*bit(fine41,16)} 1002.75n {vdd*bit(fine42,16)}
+ 1022.7n {vdd*bit(fine42,16)} 1022.75n {vdd*bit(fine43,16)}
+ 1042.7n {vdd*bit(fine43,16)} 1042.75n {vdd*bit(fine44,16)}
+ 1062.7n {vdd*bit(fine44,16)} 1062.75n {vdd*bit(fine45,16)}
+ 1082.7n {vdd*bit(fine45,16)} 1082.75n {vdd*bit(fine46,16)}
+ 1102.7n {vdd*bit(fine46,16)} 1102.75n {vdd*bit(fine47,16)}
+ 1122.7n {vdd*bit(fine47,16)} 1122.75n {vdd*bit(fine48,16)}
+ 1142.7n {vdd*bit(fine48,16)} 1142.75n {vdd*bit(fine49,16)}
+ 1162.7n {vdd*bit(fine49,16)} 1162.75n {vdd*bit(fine50,16)}
+ 1182.7n {vdd*bit(fine50,16)} 1182.75n {vdd*bit(fine51,16)}
+ 1202.7n {vdd*bit(fine51,16)} 1202.75n {vdd*bit(fine52,16)}
+ 1222.7n {vdd*bit(fine52,16)} 1222.75n {vdd*bit(fine53,16)}
+ 1242.7n {vdd*bit(fine53,16)} 1242.75n {vdd*bit(fine54,16)}
+ 1262.7n {vdd*bit(fine54,16)} 1262.75n {vdd*bit(fine55,16)}
+ 1282.7n {vdd*bit(fine55,16)} 1282.75n {vdd*bit(fine56,16)}
+ 1302.7n {vdd*bit(fine56,16)} 1302.75n {vdd*bit(fine57,16)}
+ 1322.7n {vdd*bit(fine57,16)} 1322.75n {vdd*bit(fine58,16)}
+ 1342.7n {vdd*bit(fine58,16)} 1342.75n {vdd*bit(fine59,16)}
+ 1362.7n {vdd*bit(fine59,16)} 1362.75n {vdd*bit(fine60,16)}
+ 1382.7n {vdd*bit(fine60,16)} 1382.75n {vdd*bit(fine61,16)}
+ 1402.7n {vdd*bit(fine61,16)} 1402.75n {vdd*bit(fine62,16)}
+ 1422.7n {vdd*bit(fine62,16)} 1422.75n {vdd*bit(fine63,16)}
+ 1442.7n {vdd*bit(fine63,16)} 1442.75n {vdd*bit(fine64,16)}
+ 1462.7n {vdd*bit(fine64,16)} 1462.75n {vdd*bit(fine65,16)})
sf4 f4next f4hold window 0 track
chf4 f4hold 0 100f
rhf4 f4hold 0 1g
rf4 f4hold f4 1k
vf5 f5next 0 pwl(
+ 0 {vdd*bit(fine1,32)} 202.7n {vdd*bit(fine1,32)} 202.75n {vdd*bit(fine2,32)}
+ 222.7n {vdd*bit(fine2,32)} 222.75n {vdd*bit(fine3,32)} 242.7n {vdd*bit(fine3,32)} 242.75n {vdd*bit(fine4,32)}
+ 262.7n {vdd*bit(fine4,32)} 262.75n {vdd*bit(fine5,32)} 282.7n {vdd*bit(fine5,32)} 282.75n {vdd*bit(fine6,32)}
+ 302.7n {vdd*bit(fine6,32)} 302.75n {vdd*bit(fine7,32)} 322.7n {vdd*bit(fine7,32)} 322.75n {vdd*bit(fine8,32)}
+ 342.7n {vdd*bit(fine8,32)} 342.75n {vdd*bit(fine9,32)} 362.7n {vdd*bit(fine9,32)} 362.75n {vdd*bit(fine10,32)}
+ 382.7n {vdd*bit(fine10,32)} 382.75n {vdd*bit(fine11,32)}
+ 402.7n {vdd*bit(fine11,32)} 402.75n {vdd*bit(fine12,32)}
+ 422.7n {vdd*bit(fine12,32)} 422.75n {vdd*bit(fine13,32)}
+ 442.7n {vdd*bit(fine13,32)} 442.75n {vdd*bit(fine14,32)}
+ 462.7n {vdd*bit(fine14,32)} 462.75n {vdd*bit(fine15,32)}
+ 482.7n {vdd*bit(fine15,32)} 482.75n {vdd*bit(fine16,32)}
+ 502.7n {vdd*bit(fine16,32)} 502.75n {vdd*bit(fine17,32)}
+ 522.7n {vdd*bit(fine17,32)} 522.75n {vdd*bit(fine18,32)}
+ 542.7n {vdd*bit(fine18,32)} 542.75n {vdd*bit(fine19,32)}
+ 562.7n {vdd*bit(fine19,32)} 562.75n {vdd*bit(fine20,32)}
+ 582.7n {vdd*bit(fine20,32)} 582.75n {vdd*bit(fine21,32)}
+ 602.7n {vdd*bit(fine21,32)} 602.75n {vdd*bit(fine22,32)}
+ 622.7n {vdd*bit(fine22,32)} 622.75n {vdd*bit(fine23,32)}
+ 642.7n {vdd*bit(fine23,32)} 642.75n {vdd*bit(fine24,32)}
+ 662.7n {vdd*bit(fine24,32)} 662.75n {vdd*bit(fine25,32)}
+ 682.7n {vdd*bit(fine25,32)} 682.75n {vdd*bit(fine26,32)}
+ 702.7n {vdd*bit(fine26,32)} 702.75n {vdd*bit(fine27,32)}
+ 722.7n {vdd*bit(fine27,32)} 722.75n {vdd*bit(fine28,32)}
+ 742.7n {vdd*bit(fine28,32)} 742.75n {vdd*bit(fine29,32)}
+ 762.7n {vdd*bit(fine29,32)} 762.75n {vdd*bit(fine30,32)}
+ 782.7n {vdd*bit(fine30,32)} 782.75n {vdd*bit(fine31,32)}
+ 802.7n {vdd*bit(fine31,32)} 802.75n {vdd*bit(fine32,32)}
+ 822.7n {vdd*bit(fine32,32)} 822.75n {vdd*bit(fine33,32)}
+ 842.7n {vdd*bit(fine33,32)} 842.75n {vdd*bit(fine34,32)}
+ 862.7n {vdd*bit(fine34,32)} 862.75n {vdd*bit(fine35,32)}
+ 882.7n {vdd*bit(fine35,32)} 882.75n {vdd*bit(fine36,32)}
+ 902.7n {vdd*bit(fine36,32)} 902.75n {vdd*bit(fine37,32)}
+ 922.7n {vdd*bit(fine37,32)} 922.75n {vdd*bit(fine38,32)}
+ 942.7n {vdd*bit(fine38,32)} 942.75n {vdd*bit(fine39,32)}
+ 962.7n {vdd*bit(fine39,32)} 962.75n {vdd*bit(fine40,32)}
+ 982.7n {vdd*bit(fine40,32)} 982.75n {vdd*bit(fine41,32)}
+ 1002.7n {vdd*bit(fine41,32)} 1002.75n {vdd*bit(fine42,32)}
+ 1022.7n {vdd*bit(fine42,32)} 1022.75n {vdd*bit(fine43,32)}
+ 1042.7n {vdd*bit(fine43,32)} 1042.75n {vdd*bit(fine44,32)}
+ 1062.7n {vdd*bit(fine44,32)} 1062.75n {vdd*bit(fine45,32)}
+ 1082.7n {vdd*bit(fine45,32)} 1082.75n {vdd*bit(fine46,32)}
+ 1102.7n {vdd*bit(fine46,32)} 1102.75n {vdd*bit(fine47,32)}
+ 1122.7n {vdd*bit(fine47,32)} 1122.75n {vdd*bit(fine48,32)}
+ 1142.7n {vdd*bit(fine48,32)} 1142.75n {vdd*bit(fine49,32)}
+ 1162.7n {vdd*bit(fine49,32)} 1162.75n {vdd*bit(fine50,32)}
+ 1182.7n {vdd*bit(fine50,32)} 1182.75n {vdd*bit(fine51,32)}
+ 1202.7n {vdd*bit(fine51,32)} 1202.75n {vdd*bit(fine52,32)}
+ 1222.7n {vdd*bit(fine52,32)} 1222.75n {vdd*bit(fine53,32)}
+ 1242.7n {vdd*bit(fine53,32)} 1242.75n {vdd*bit(fine54,32)}
+ 1262.7n {vdd*bit(fine54,32)} 1262.75n {vdd*bit(fine55,32)}
+ 1282.7n {vdd*bit(fine55,32)} 1282.75n {vdd*bit(fine56,32)}
+ 1302.7n {vdd*bit(fine56,32)} 1302.75n {vdd*bit(fine57,32)}
+ 1322.7n {vdd*bit(fine57,32)} 1322.75n {vdd*bit(fine58,32)}
+ 1342.7n {vdd*bit(fine58,32)} 1342.75n {vdd*bit(fine59,32)}
+ 1362.7n {vdd*bit(fine59,32)} 1362.75n {vdd*bit(fine60,32)}
+ 1382.7n {vdd*bit(fine60,32)} 1382.75n {vdd*bit(fine61,32)}
+ 1402.7n {vdd*bit(fine61,32)} 1402.75n {vdd*bit(fine62,32)}
+ 1422.7n {vdd*bit(fine62,32)} 1422.75n {vdd*bit(fine63,32)}
+ 1442.7n {vdd*bit(fine63,32)} 1442.75n {vdd*bit(fine64,32)}
+ 1462.7n {vdd*bit(fine64,32)} 1462.75n {vdd*bit(fine65,32)})
sf5 f5next f5hold window 0 track
chf5 f5hold 0 100f
rhf5 f5hold 0 1g
rf5 f5hold f5 1k

* START
* The DTC starts idle, as in the delay bench.
.ic v(xdtc.xb)={vdd} v(xdtc.x)=0 v(xdtc.armed)={vdd} v(xdtc.armedb)=0
.ic v(xdtc.load)={vdd} v(xdtc.loadb)=0 v(xdtc.tail)=0 v(xdtc.tailb)={vdd}

.options klu noopiter
.control
set num_threads=1
option reltol=1e-4 trtol=2
save v(in) v(out) v(vdd)
let stop = 202.5e-9 + codes*20e-9
tran 10p $&stop 0 2n
let half = v(vdd)[0]/2
let k = 1
while k <= codes
  let start = 2e-9 + (9 + k)*20e-9
  set slot = "$&k"
  meas tran d$slot trig v(in) val=$&half rise=1 td=$&start targ v(out) val=$&half rise=1 td=$&start
  let k = k + 1
end
.endc
.end
