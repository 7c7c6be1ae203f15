Ring frequency at clk_out for one band and vctrl

* The caller includes the kit header and the cells and sets vdd, band and vc.
* The span of five periods is read from the third rising edge of clk.

.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
.csparam half={vdd/2}

* SUPPLY AND BIAS
vsup vdda 0 {vdd}
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
xcpl ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdtl ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* BAND AND VCTRL
vctl vctrl_src 0 {vc}
rctl vctrl_src vctrl 1k
vb0 b0 0 {vdd*bit(band, 1)}
vb1 b1 0 {vdd*bit(band, 2)}
vb2 b2 0 {vdd*bit(band, 4)}
vb3 b3 0 {vdd*bit(band, 8)}

* RING AND LOAD
xvco vdda 0 vctrl b0 b1 b2 b3 ib_vco ring vco
xbuf vdda 0 ring clk div_clk vdda clkbuf
cload clk 0 200f
* The divider's clock input, about 25 fF of TSPC gates behind the buffer's tap.
cdivl div_clk 0 25f

* The ring's operating point is balanced, so one node is held low for the
* operating point to kick it into oscillation.
.ic v(xvco.ring1)=0

.control
set num_threads=1
tran 20p 40n
meas tran span trig v(clk) val=$&half rise=3 targ v(clk) val=$&half rise=8
echo "span = $&span"
.endc

.end
