ring_isf: phase shift of the free-running ring after small charge kicks

* The caller includes the kit header and the cells and sets vdd, band, vctrl,
* period (the ring's, from ring_noise) and charge0 to charge2, the kick charge
* of each ring node. The run is made twice, with kicks of both signs, and
* v(ring) of each is written to isf_plus.txt and isf_minus.txt.

.param sign=1
.param start=20n
.param spacing={12.0625*period}
.csparam run_stop={start + 192.8*period}
.csparam run_step={period/250}

* SUPPLY AND BIAS
vdd vdda 0 {vdd}
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtcload ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROL VOLTAGE
vvctrl vctrl_src 0 {vctrl}
rvctrl vctrl_src vctrl 8.4k
cvctrl vctrl 0 2.5p

* BAND CODE
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
vb0 b0 0 {vdd*bit(band, 1)}
vb1 b1 0 {vdd*bit(band, 2)}
vb2 b2 0 {vdd*bit(band, 4)}
vb3 b3 0 {vdd*bit(band, 8)}

* OSCILLATOR AND BUFFER
xvco vdda 0 vctrl b0 b1 b2 b3 ib_vco ring vco
xbuf vdda 0 ring clk_out div_clk vdda clkbuf
cclk clk_out 0 200f
cdiv div_clk 0 25f

* KICKS
* 6 ps triangles of 4 ps times the peak current, 16 on each node. Node j is
* kicked 4.02 periods after node j-1, and each train steps 1/16 of a period
* in phase from kick to kick, so the 48 kicks fall at 48 distinct phases with
* four periods for the shift to settle after each.
ik0 0 ring pulse(0 {sign*charge0/4p} {start} 2p 2p 2p {spacing})
ik1 0 xvco.ring1 pulse(0 {sign*charge1/4p} {start + (4 + 1/48)*period} 2p 2p 2p {spacing})
ik2 0 xvco.ring2 pulse(0 {sign*charge2/4p} {start + (8 + 2/48)*period} 2p 2p 2p {spacing})

.ic v(xvco.ring1)=0

.control
set num_threads=1
save v(ring)
tran $&run_step $&run_stop 0 $&run_step
wrdata isf_plus.txt v(ring)
alterparam sign=-1
reset
tran $&run_step $&run_stop 0 $&run_step
wrdata isf_minus.txt v(ring)
echo "kicks = 48"
.endc
