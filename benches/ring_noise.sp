ring_noise: device noise of the ring at its bias points over one cycle

* The caller includes the kit header and the cells and sets vdd, band and vctrl.
* The noise spectra of every held point are written to ring_noise.raw beside
* the deck, in the order of the printed instants and nodes.

* SUPPLY AND BIAS
vdd vdda 0 {vdd}
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtcload ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROL VOLTAGE
* The filter resistor's own noise is the loop model's, so it is noiseless here.
vvctrl vctrl_src 0 {vctrl}
rvctrl vctrl_src vctrl 8.4k noisy=0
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
* The divider's clock input, about 25 fF of TSPC gates behind the buffer's tap.
cdiv div_clk 0 25f

* HOLDS
* Each ring node hangs on a source through a noiseless resistor, open while the
* ring runs and 1 mOhm while a bias point is held. The current-controlled
* sources turn the noise current into each held node into a voltage.
vh0 h0 0 0
rh0 ring h0 1e12 noisy=0
hs0 s0 0 vh0 1
vh1 h1 0 0
rh1 xvco.ring1 h1 1e12 noisy=0
hs1 s1 0 vh1 1
vh2 h2 0 0
rh2 xvco.ring2 h2 1e12 noisy=0
hs2 s2 0 vh2 1
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0

* Start the ring off its metastable point. The bias filter node starts at its
* operating point, so the ring runs at its settled frequency from the start.
.ic v(xvco.ring1)=0

.control
set num_threads=1
set filetype=ascii
set appendwrite
let supply = @vdd[dc]
let half = supply/2

* FREE-RUNNING RING
* 40 ns at about 200 points a period; the clock buffer's coupling settles in 8 ns.
save v(ring) v(xvco.ring1) v(xvco.ring2) v(xvco.gf) v(ib_vco)
tran 5p 40n 0 5p
set ring_plot = $curplot
meas tran early_a when v(ring)=$&half rise=1 td=12n
meas tran early_b when v(ring)=$&half rise=6 td=12n
meas tran late_a when v(ring)=$&half rise=1 td=30n
meas tran late_b when v(ring)=$&half rise=6 td=30n
meas tran gf_start find v(xvco.gf) at=0
meas tran gf_end find v(xvco.gf) at=40n
let period_early = (early_b - early_a)/5
let period = (late_b - late_a)/5
let f0 = 1/period
echo "period_early = $&period_early"
echo "period = $&period"
echo "gf_start = $&gf_start"
echo "gf_end = $&gf_end"
echo "instants = 16"

* BIAS POINTS
* Sixteen instants over one period from the rising crossing of out, with the
* slope of each node beside its voltage.
let hold0 = vector(16)
let hold1 = vector(16)
let hold2 = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t = late_a + $k*period/16
  let before = t - 1p
  let after = t + 1p
  meas tran a0 find v(ring) at=$&t
  meas tran a1 find v(xvco.ring1) at=$&t
  meas tran a2 find v(xvco.ring2) at=$&t
  meas tran p0 find v(ring) at=$&before
  meas tran p1 find v(xvco.ring1) at=$&before
  meas tran p2 find v(xvco.ring2) at=$&before
  meas tran q0 find v(ring) at=$&after
  meas tran q1 find v(xvco.ring1) at=$&after
  meas tran q2 find v(xvco.ring2) at=$&after
  let hold0[$k] = a0
  let hold1[$k] = a1
  let hold2[$k] = a2
  let slope0 = (q0 - p0)/2p
  let slope1 = (q1 - p1)/2p
  let slope2 = (q2 - p2)/2p
  echo "v_{$k}_0 = $&a0"
  echo "v_{$k}_1 = $&a1"
  echo "v_{$k}_2 = $&a2"
  echo "slope_{$k}_0 = $&slope0"
  echo "slope_{$k}_1 = $&slope1"
  echo "slope_{$k}_2 = $&slope2"
end

* HELD POINTS
* Every node is held at each instant, so each stage sees its inputs where the
* running ring had them. One noise run a node gives the noise current into it,
* and one AC point at the ring frequency gives its capacitance.
save all
setplot const
alter rh0 resistance = 1e-3
alter rh1 resistance = 1e-3
alter rh2 resistance = 1e-3
let f0 = {$ring_plot}.f0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let a0 = {$ring_plot}.hold0[$k]
  let a1 = {$ring_plot}.hold1[$k]
  let a2 = {$ring_plot}.hold2[$k]
  alter vh0 dc = $&a0
  alter vh1 dc = $&a1
  alter vh2 dc = $&a2
  noise v(s0) vnin dec 1 1k 10g 1
  setplot previous
  write ring_noise.raw
  noise v(s1) vnin dec 1 1k 10g 1
  setplot previous
  write ring_noise.raw
  noise v(s2) vnin dec 1 1k 10g 1
  setplot previous
  write ring_noise.raw
  alter vh0 acmag = 1
  ac lin 1 $&f0 $&f0
  let c0 = -imag(i(vh0))/(2*pi*f0)
  echo "c_{$k}_0 = $&c0"
  alter vh0 acmag = 0
  alter vh1 acmag = 1
  ac lin 1 $&f0 $&f0
  let c1 = -imag(i(vh1))/(2*pi*f0)
  echo "c_{$k}_1 = $&c1"
  alter vh1 acmag = 0
  alter vh2 acmag = 1
  ac lin 1 $&f0 $&f0
  let c2 = -imag(i(vh2))/(2*pi*f0)
  echo "c_{$k}_2 = $&c2"
  alter vh2 acmag = 0
end
.endc
