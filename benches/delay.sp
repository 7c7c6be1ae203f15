DTC delay, fine step and code-change glitches

.param phase=0

* SUPPLIES
vdd vdd 0 {vdd}
vdtc vdtc 0 {vdd}
xbias vdd 0 ib_vco ib_cp ib_dtc vpre biasgen
rvco ib_vco 0 20k
rcp ib_cp 0 20k

* INPUT DRIVER
vpulse pulse 0 pulse(0 {vdd} 4.9n 30p 30p 2.5n 10n)
xdp1 pulseb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdn1 pulseb pulse 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdp2 in pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdn2 in pulseb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
cw_in in 0 10f

* DEVICE UNDER TEST
xdtc vdtc 0 in out c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 ib_dtc dtc

* LOAD
* fb wire, pfd input buffer, sampler data input and logic clock
cw_out out 0 20f
xlp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xln outb out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
cload out 0 10f

* CODE REGISTER
* A track-and-hold per bit follows the next code while out, delayed by 1 ns, is high,
* so every code change lands 1 ns after a rising edge of out, as in the logic.
eout outcopy 0 out 0 1
tdelay outcopy 0 outlate 0 z0=1k td=1n
rterm outlate 0 1k
.model track sw vt={vdd/2} vh=0.05 ron=500 roff=1e12

vc0a c0next c0mid pwl(0n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vc0b c0mid 0 pwl(0n 0 14.7n 0 14.75n {vdd*phase} 24.7n {vdd*phase} 24.75n 0 34.7n 0
+ 34.75n {vdd*phase} 44.7n {vdd*phase} 44.75n 0 54.7n 0 54.75n {vdd*phase} 64.7n {vdd*phase}
+ 64.75n 0 74.7n 0 74.75n {vdd*phase} 84.7n {vdd*phase} 84.75n 0 94.7n 0 94.75n {vdd*phase}
+ 104.7n {vdd*phase} 104.75n 0 114.7n 0 114.75n {vdd*phase} 124.7n {vdd*phase} 124.75n 0
+ 134.7n 0 134.75n {vdd*phase} 144.7n {vdd*phase} 144.75n 0 154.7n 0 154.75n {vdd*phase}
+ 164.7n {vdd*phase} 164.75n 0 174.7n 0 174.75n {vdd*phase} 184.7n {vdd*phase} 184.75n 0
+ 194.7n 0 194.75n {vdd*phase} 204.7n {vdd*phase} 204.75n 0 214.7n 0 214.75n {vdd*phase}
+ 224.7n {vdd*phase} 224.75n 0 234.7n 0 234.75n {vdd*phase} 244.7n {vdd*phase} 244.75n 0
+ 254.7n 0 254.75n {vdd*phase} 264.7n {vdd*phase} 264.75n 0 274.7n 0 274.75n {vdd*phase}
+ 284.7n {vdd*phase} 284.75n 0 294.7n 0 294.75n {vdd*phase} 304.7n {vdd*phase} 304.75n 0
+ 314.7n 0 314.75n {vdd*phase} 324.7n {vdd*phase} 324.75n 0 334.7n 0 334.75n {vdd*phase}
+ 344.7n {vdd*phase} 344.75n 0 354.7n 0 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0
+ 374.7n 0 374.75n {vdd*phase} 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase}
+ 404.7n {vdd*phase} 404.75n 0 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0
+ 434.7n 0 434.75n {vdd*phase} 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase}
+ 464.7n {vdd*phase} 464.75n 0 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0
+ 494.7n 0 494.75n {vdd*phase} 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sc0 c0next c0hold outlate 0 track
chc0 c0hold 0 100f
rhc0 c0hold 0 1g
rc0 c0hold c0 1k
vc1a c1next c1mid pwl(0n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vc1b c1mid 0 pwl(0n 0 24.7n 0 24.75n {vdd*phase} 44.7n {vdd*phase} 44.75n 0 64.7n 0
+ 64.75n {vdd*phase} 84.7n {vdd*phase} 84.75n 0 104.7n 0 104.75n {vdd*phase} 124.7n {vdd*phase}
+ 124.75n 0 144.7n 0 144.75n {vdd*phase} 164.7n {vdd*phase} 164.75n 0 184.7n 0
+ 184.75n {vdd*phase} 204.7n {vdd*phase} 204.75n 0 224.7n 0 224.75n {vdd*phase}
+ 244.7n {vdd*phase} 244.75n 0 264.7n 0 264.75n {vdd*phase} 284.7n {vdd*phase} 284.75n 0
+ 304.7n 0 304.75n {vdd*phase} 324.7n {vdd*phase} 324.75n 0 334.7n 0 334.75n {vdd*phase}
+ 344.7n {vdd*phase} 344.75n 0 354.7n 0 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0
+ 374.7n 0 374.75n {vdd*phase} 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase}
+ 404.7n {vdd*phase} 404.75n 0 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0
+ 434.7n 0 434.75n {vdd*phase} 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase}
+ 464.7n {vdd*phase} 464.75n 0 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0
+ 494.7n 0 494.75n {vdd*phase} 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sc1 c1next c1hold outlate 0 track
chc1 c1hold 0 100f
rhc1 c1hold 0 1g
rc1 c1hold c1 1k
vc2a c2next c2mid pwl(0n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vc2b c2mid 0 pwl(0n 0 44.7n 0 44.75n {vdd*phase} 84.7n {vdd*phase} 84.75n 0 124.7n 0
+ 124.75n {vdd*phase} 164.7n {vdd*phase} 164.75n 0 204.7n 0 204.75n {vdd*phase}
+ 244.7n {vdd*phase} 244.75n 0 284.7n 0 284.75n {vdd*phase} 324.7n {vdd*phase} 324.75n 0
+ 334.7n 0 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0 354.75n {vdd*phase}
+ 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase} 384.7n {vdd*phase} 384.75n 0
+ 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0 414.7n 0 414.75n {vdd*phase}
+ 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase} 444.7n {vdd*phase} 444.75n 0
+ 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0 474.7n 0 474.75n {vdd*phase}
+ 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase} 504.7n {vdd*phase} 504.75n 0
+ 514.7n 0 514.75n {vdd*phase})
sc2 c2next c2hold outlate 0 track
chc2 c2hold 0 100f
rhc2 c2hold 0 1g
rc2 c2hold c2 1k
vc3a c3next c3mid pwl(0n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vc3b c3mid 0 pwl(0n 0 84.7n 0 84.75n {vdd*phase} 164.7n {vdd*phase} 164.75n 0 244.7n 0
+ 244.75n {vdd*phase} 324.7n {vdd*phase} 324.75n 0 334.7n 0 334.75n {vdd*phase}
+ 344.7n {vdd*phase} 344.75n 0 354.7n 0 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0
+ 374.7n 0 374.75n {vdd*phase} 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase}
+ 404.7n {vdd*phase} 404.75n 0 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0
+ 434.7n 0 434.75n {vdd*phase} 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase}
+ 464.7n {vdd*phase} 464.75n 0 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0
+ 494.7n 0 494.75n {vdd*phase} 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sc3 c3next c3hold outlate 0 track
chc3 c3hold 0 100f
rhc3 c3hold 0 1g
rc3 c3hold c3 1k
vc4a c4next c4mid pwl(0n 0)
vc4b c4mid 0 pwl(0n 0 164.7n 0 164.75n {vdd*phase} 324.7n {vdd*phase} 324.75n 0 334.7n 0
+ 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0 354.75n {vdd*phase}
+ 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase} 384.7n {vdd*phase} 384.75n 0
+ 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0 414.7n 0 414.75n {vdd*phase}
+ 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase} 444.7n {vdd*phase} 444.75n 0
+ 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0 474.7n 0 474.75n {vdd*phase}
+ 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase} 504.7n {vdd*phase} 504.75n 0
+ 514.7n 0 514.75n {vdd*phase})
sc4 c4next c4hold outlate 0 track
chc4 c4hold 0 100f
rhc4 c4hold 0 1g
rc4 c4hold c4 1k
vf0a f0next f0mid pwl(0n 0 14.7n 0 14.75n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vf0b f0mid 0 pwl(0n 0 334.7n 0 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0
+ 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase}
+ 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0
+ 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase}
+ 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0
+ 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase}
+ 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sf0 f0next f0hold outlate 0 track
chf0 f0hold 0 100f
rhf0 f0hold 0 1g
rf0 f0hold f0 1k
vf1a f1next f1mid pwl(0n 0 24.7n 0 24.75n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vf1b f1mid 0 pwl(0n 0 334.7n 0 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0
+ 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase}
+ 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0
+ 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase}
+ 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0
+ 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase}
+ 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sf1 f1next f1hold outlate 0 track
chf1 f1hold 0 100f
rhf1 f1hold 0 1g
rf1 f1hold f1 1k
vf2a f2next f2mid pwl(0n 0 34.7n 0 34.75n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vf2b f2mid 0 pwl(0n 0 334.7n 0 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0
+ 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase}
+ 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0
+ 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase}
+ 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0
+ 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase}
+ 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sf2 f2next f2hold outlate 0 track
chf2 f2hold 0 100f
rhf2 f2hold 0 1g
rf2 f2hold f2 1k
vf3a f3next f3mid pwl(0n 0 44.7n 0 44.75n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vf3b f3mid 0 pwl(0n 0 334.7n 0 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0
+ 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase}
+ 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0
+ 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase}
+ 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0
+ 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase}
+ 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sf3 f3next f3hold outlate 0 track
chf3 f3hold 0 100f
rhf3 f3hold 0 1g
rf3 f3hold f3 1k
vf4a f4next f4mid pwl(0n 0 54.7n 0 54.75n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vf4b f4mid 0 pwl(0n 0 334.7n 0 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0
+ 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase}
+ 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0
+ 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase}
+ 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0
+ 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase}
+ 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sf4 f4next f4hold outlate 0 track
chf4 f4hold 0 100f
rhf4 f4hold 0 1g
rf4 f4hold f4 1k
vf5a f5next f5mid pwl(0n 0 64.7n 0 64.75n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vf5b f5mid 0 pwl(0n 0 334.7n 0 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0
+ 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase}
+ 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0
+ 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase}
+ 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0
+ 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase}
+ 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sf5 f5next f5hold outlate 0 track
chf5 f5hold 0 100f
rhf5 f5hold 0 1g
rf5 f5hold f5 1k
vf6a f6next f6mid pwl(0n 0 74.7n 0 74.75n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vf6b f6mid 0 pwl(0n 0 334.7n 0 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0
+ 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase}
+ 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0
+ 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase}
+ 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0
+ 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase}
+ 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sf6 f6next f6hold outlate 0 track
chf6 f6hold 0 100f
rhf6 f6hold 0 1g
rf6 f6hold f6 1k
vf7a f7next f7mid pwl(0n 0 84.7n 0 84.75n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vf7b f7mid 0 pwl(0n 0 334.7n 0 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0
+ 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase}
+ 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0
+ 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase}
+ 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0
+ 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase}
+ 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sf7 f7next f7hold outlate 0 track
chf7 f7hold 0 100f
rhf7 f7hold 0 1g
rf7 f7hold f7 1k
vf8a f8next f8mid pwl(0n 0 94.7n 0 94.75n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vf8b f8mid 0 pwl(0n 0 334.7n 0 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0
+ 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase}
+ 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0
+ 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase}
+ 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0
+ 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase}
+ 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sf8 f8next f8hold outlate 0 track
chf8 f8hold 0 100f
rhf8 f8hold 0 1g
rf8 f8hold f8 1k
vf9a f9next f9mid pwl(0n 0 104.7n 0 104.75n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vf9b f9mid 0 pwl(0n 0 334.7n 0 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0
+ 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase}
+ 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0
+ 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase}
+ 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0
+ 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase}
+ 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sf9 f9next f9hold outlate 0 track
chf9 f9hold 0 100f
rhf9 f9hold 0 1g
rf9 f9hold f9 1k
vf10a f10next f10mid pwl(0n 0 114.7n 0 114.75n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vf10b f10mid 0 pwl(0n 0 334.7n 0 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0
+ 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase}
+ 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0
+ 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase}
+ 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0
+ 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase}
+ 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sf10 f10next f10hold outlate 0 track
chf10 f10hold 0 100f
rhf10 f10hold 0 1g
rf10 f10hold f10 1k
vf11a f11next f11mid pwl(0n 0 124.7n 0 124.75n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vf11b f11mid 0 pwl(0n 0 334.7n 0 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0
+ 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase}
+ 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0
+ 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase}
+ 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0
+ 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase}
+ 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sf11 f11next f11hold outlate 0 track
chf11 f11hold 0 100f
rhf11 f11hold 0 1g
rf11 f11hold f11 1k
vf12a f12next f12mid pwl(0n 0 134.7n 0 134.75n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vf12b f12mid 0 pwl(0n 0 334.7n 0 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0
+ 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase}
+ 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0
+ 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase}
+ 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0
+ 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase}
+ 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sf12 f12next f12hold outlate 0 track
chf12 f12hold 0 100f
rhf12 f12hold 0 1g
rf12 f12hold f12 1k
vf13a f13next f13mid pwl(0n 0 144.7n 0 144.75n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vf13b f13mid 0 pwl(0n 0 334.7n 0 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0
+ 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase}
+ 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0
+ 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase}
+ 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0
+ 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase}
+ 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sf13 f13next f13hold outlate 0 track
chf13 f13hold 0 100f
rhf13 f13hold 0 1g
rf13 f13hold f13 1k
vf14a f14next f14mid pwl(0n 0 154.7n 0 154.75n {vdd*(1-phase)} 164.7n {vdd*(1-phase)} 164.75n 0)
vf14b f14mid 0 pwl(0n 0 334.7n 0 334.75n {vdd*phase} 344.7n {vdd*phase} 344.75n 0 354.7n 0
+ 354.75n {vdd*phase} 364.7n {vdd*phase} 364.75n 0 374.7n 0 374.75n {vdd*phase}
+ 384.7n {vdd*phase} 384.75n 0 394.7n 0 394.75n {vdd*phase} 404.7n {vdd*phase} 404.75n 0
+ 414.7n 0 414.75n {vdd*phase} 424.7n {vdd*phase} 424.75n 0 434.7n 0 434.75n {vdd*phase}
+ 444.7n {vdd*phase} 444.75n 0 454.7n 0 454.75n {vdd*phase} 464.7n {vdd*phase} 464.75n 0
+ 474.7n 0 474.75n {vdd*phase} 484.7n {vdd*phase} 484.75n 0 494.7n 0 494.75n {vdd*phase}
+ 504.7n {vdd*phase} 504.75n 0 514.7n 0 514.75n {vdd*phase})
sf14 f14next f14hold outlate 0 track
chf14 f14hold 0 100f
rhf14 f14hold 0 1g
rf14 f14hold f14 1k

.options klu
.control
set num_threads=1

* FINE SWEEP AT TAP 15
* Fine steps are a few ps, so this run is held to a tight tolerance.
option reltol=1e-4 trtol=1
tran 10p 184.3n 0 2n
let half = v(vdd)[0]/2
let fine = vector(16)
let n = 0
while n < 16
  let start = 4e-9 + (n+1)*10e-9
  let dn = -1
  meas tran dn trig v(in) val=$&half rise=1 td=$&start targ v(out) val=$&half rise=1 td=$&start
  let fine[n] = dn
  let n = n + 1
end
let fsteps = fine[1,15] - fine[0,14]
let fine_span = fine[15] - fine[0]
let above_in = v(in) gt half
let above_out = v(out) gt half
let last = length(above_in) - 1
let extra1 = floor(0.5 + mean((above_out[1,last] - above_out[0,last-1]) gt 0.5)*last - mean((above_in[1,last] - above_in[0,last-1]) gt 0.5)*last)
let fine_ok = vecmin(fine) > 0

* COARSE SWEEP AND ALTERNATING ENDS
alterparam phase=1
reset
option reltol=1e-3 trtol=1
tran 10p 534.3n 0 2n
let half = v(vdd)[0]/2
let coarse = vector(32)
let n = 0
while n < 32
  let start = 4e-9 + (n+1)*10e-9
  let dn = -1
  meas tran dn trig v(in) val=$&half rise=1 td=$&start targ v(out) val=$&half rise=1 td=$&start
  let coarse[n] = dn
  let n = n + 1
end
let steps = coarse[1,31] - coarse[0,30]
let code = vector(32) - 15.5
let slope = mean(code*coarse)/mean(code*code)
let residue = coarse - mean(coarse) - slope*code
let above_in = v(in) gt half
let above_out = v(out) gt half
let last = length(above_in) - 1
let extra2 = floor(0.5 + mean((above_out[1,last] - above_out[0,last-1]) gt 0.5)*last - mean((above_in[1,last] - above_in[0,last-1]) gt 0.5)*last)
meas tran idle avg i(vdtc) from=1n to=4.5n
meas tran busy avg i(vdtc) from=334.5n to=514.5n

if tran1.fine_ok and vecmin(coarse) > 0
  let range_ns = (coarse[31] - coarse[0])*1e9
  let fine_step_ps = vecmax(tran1.fsteps)*1e12
  let fine_span_ratio = tran1.fine_span/vecmax(steps)
  let extra_edges = tran1.extra1 + extra2
  let coarse_step_max_ps = vecmax(steps)*1e12
  let coarse_step_min_ps = vecmin(steps)*1e12
  let fine_step_min_ps = vecmin(tran1.fsteps)*1e12
  let inl_coarse_ps = vecmax(abs(residue))*1e12
  let delay0_ns = coarse[0]*1e9
  let supply_50mhz_ua = -(idle + (busy - idle)*0.5)*1e6
  print range_ns fine_step_ps fine_span_ratio extra_edges
  print coarse_step_max_ps coarse_step_min_ps fine_step_min_ps inl_coarse_ps delay0_ns supply_50mhz_ua
else
  echo "error: a delay was not measured"
end
.endc
.end
