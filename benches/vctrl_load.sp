grainclk load on vctrl beside the loop filter, at the loop preset

* Corner header, cell netlists and the run's parameters (vdd, vctrl, band,
* n_int), written by grainclk/loop.py into the run folder. The deck prints the
* capacitance that the ring's V-to-I input, the idle pump at code N and the
* wire put on vctrl, from the admittance at 10 MHz, far above the pump's own
* output conductance and far below the ring's frequency.
.include loop_setup.inc
.func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}

* SUPPLY AND BIAS
vsup vdda 0 {vdd}
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
xdtl ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5

* BAND AND PUMP CODE
vb0 b0 0 {vdd*bit(band, 1)}
vb1 b1 0 {vdd*bit(band, 2)}
vb2 b2 0 {vdd*bit(band, 4)}
vb3 b3 0 {vdd*bit(band, 8)}
vcp0 cp0 0 {vdd*bit(n_int, 1)}
vcp1 cp1 0 {vdd*bit(n_int, 2)}
vcp2 cp2 0 {vdd*bit(n_int, 4)}
vcp3 cp3 0 {vdd*bit(n_int, 8)}
vcp4 cp4 0 {vdd*bit(n_int, 16)}
vzero zero 0 0
vhigh high 0 {vdd}

* LOADS OF VCTRL
* The pump sits between pulses, both switches off, as between detector edges.
vin vctrl 0 dc {vctrl} ac 1
xcp vdda 0 zero high zero high cp0 cp1 cp2 cp3 cp4 zero ib_cp vpre vctrl chargepump
xvco vdda 0 vctrl b0 b1 b2 b3 ib_vco ring vco
xbuf vdda 0 ring clk div_clk vdda clkbuf
cload clk 0 200f
cdivl div_clk 0 25f
cw_vctrl vctrl 0 20f $ the top cell's wire estimate

.control
set num_threads=1
option klu
ac lin 1 10meg 10meg
let y = -i(vin)
let load = imag(y)/(2*pi*10meg)
echo "vctrl_load = $&load"
.endc
.end
