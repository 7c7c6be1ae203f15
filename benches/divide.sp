divide: ratio counts of divider on the clkbuf tap, at 1.0 GHz and in the fastest band

* SUPPLY AND BIAS
vdd vdda 0 {vdd}
vdiv vdda vdda_div 0
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtcload ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROL VOLTAGE AND BAND
* The first run probes bands 11 and 15 at 0.85 V and then moves to band 15
* at 1.2 V. The second run is set from the probes to about 1.0 GHz.
vvctrl vctrl_src 0 pwl(0 0.85 12n 0.85 12.05n 1.2)
rvctrl vctrl_src vctrl 1k
vb0 b0_src 0 pwl(0 {vdd} 7n {vdd})
vb1 b1_src 0 pwl(0 {vdd} 7n {vdd})
vb2 b2_src 0 pwl(0 0 7n 0 7.03n {vdd})
vb3 b3_src 0 pwl(0 {vdd} 7n {vdd})
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k

* RING, BUFFER, DIVIDER
xvco vdda 0 vctrl b0 b1 b2 b3 ib_vco ring vco
xbuf vdda 0 ring clk_out div_clk vdda clkbuf
cclk clk_out 0 200f
xdiv vdda_div 0 div_clk p0 p1 p2 p3 p4 out divider
cdtc out 0 10f

* RATIO SEQUENCER
* Counts rising edges of out once hold is released and looks up the next
* entry, which reaches the pins 3 ns after the edge through 1 kOhm. One
* entry an edge: 16,16,8,8,31,31,8,9,10,10,11,11,10,12,13,14,15,15,16,16,15,16,15,17,18,19,19,20,20,19,21,22,23,24,25,26,27,28,29,30,30,31,31,30
vhold hold_src 0 pwl(0 {vdd} 15n {vdd} 15.03n 0)
ahold [hold_src] [hold] sense
aout [out] [dout] sense
.model sense adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
ahigh one high
.model high d_pullup(load=1f)
alow zero low
.model low d_pulldown(load=1f)
.model toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
aedge0 one dout zero hold e0 eb0 toggle
aedge1 one eb0 zero hold e1 eb1 toggle
aedge2 one eb1 zero hold e2 eb2 toggle
aedge3 one eb2 zero hold e3 eb3 toggle
aedge4 one eb3 zero hold e4 eb4 toggle
aedge5 one eb4 zero hold e5 eb5 toggle
aedge6 one eb5 zero hold e6 eb6 toggle
aedge7 one eb6 zero hold e7 eb7 toggle
alut0 [e0 e1 e2 e3 e4 e5 e6 e7] s0 bit0
.model bit0 d_lut(table_values="0000110100110010110010110110011010101010011000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000")
alut1 [e0 e1 e2 e3 e4 e5 e6 e7] s1 bit1
.model bit1 d_lut(table_values="0000110011111001110010101110010110011001111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111")
alut2 [e0 e1 e2 e3 e4 e5 e6 e7] s2 bit2
.model bit2 d_lut(table_values="0000110000000111110010100001101110000111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111")
alut3 [e0 e1 e2 e3 e4 e5 e6 e7] s3 bit3
.model bit3 d_lut(table_values="0011111111111111110010100000000001111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111")
alut4 [e0 e1 e2 e3 e4 e5 e6 e7] s4 bit4
.model bit4 d_lut(table_values="1100110000000000001101011111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111")
.model late d_buffer(rise_delay=3n fall_delay=3n)
adelay0 s0 d0 late
adelay1 s1 d1 late
adelay2 s2 d2 late
adelay3 s3 d3 late
adelay4 s4 d4 late
adrive [d0 d1 d2 d3 d4] [ps0 ps1 ps2 ps3 ps4] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
rp0 ps0 p0 1k
rp1 ps1 p1 1k
rp2 ps2 p2 1k
rp3 ps3 p3 1k
rp4 ps4 p4 1k

* Start the ring off its metastable point.
.ic v(xvco.ring1)=0

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply/2
let entries = 44
let cycles = 835
let miscounts = 0
let periods_checked = 0
let f_case = vector(2)
let go = vector(2)
let go[0] = 15n
let go[1] = 4n
let band = 15
let vc = 1.2
* The fastest band runs at 1.26 GHz at ss -40 C and above 1.3 GHz at every
* sign-off corner, so its run is sized for 1.2 GHz to hold every entry's period.
let period = 1/1.2e9
let i_nominal = 0
let delay_nominal = 0
let high_min = 0
let low_min = 0
save v(div_clk) v(out) v(p0) v(p1) v(p2) v(p3) v(p4) i(vdiv)

* Run 0 is the fastest band, run 1 about 1.0 GHz. The step limit is a
* twentieth of a period because only counts are taken. The edges of the
* ring and the divider hold the step near 8 ps anyway.
let case = 0
while case < 2
  let start = go[case]
  let stop = start + (cycles + 70)*period*1.03
  let tmax = period/20
  tran $&tmax $&stop 0 $&tmax

* BAND FOR 1 GHZ
* The period grows in even steps with the band code, so two probes give the
* band nearest 1.0 GHz at 0.85 V, and vctrl is trimmed with Kvco/f of 0.45.
  if case = 0
    meas tran probe_a when v(div_clk)=$&half rise=1 td=3n
    meas tran probe_b when v(div_clk)=$&half rise=3 td=3n
    meas tran probe_c when v(div_clk)=$&half rise=1 td=9n
    meas tran probe_d when v(div_clk)=$&half rise=3 td=9n
    let t11 = (probe_b - probe_a)/2
    let t15 = (probe_d - probe_c)/2
    let slope = (t11 - t15)/4
    let band = 15 - floor((1e-9 - t15)/slope + 0.5)
    if band < 0
      let band = 0
    end
    if band > 15
      let band = 15
    end
    let f_guess = 1/(t15 + (15 - band)*slope)
    let vc = 0.85 + ln(1e9/f_guess)/0.45
    if vc < 0.5
      let vc = 0.5
    end
    if vc > 1.2
      let vc = 1.2
    end
  end

* EDGES
* Every rising edge of out after the release, the clk rising edges before
* it, and the ratio on the pins at that moment. Counts taken as a mean
* times a length are rounded, since they come out a few ulp off.
  let n = length(time)
  let last = n - 1
  let prior = n - 2
  let ta = time[1,$&last]
  let tb = time[0,$&prior]
  let ca = v(div_clk)[1,$&last]
  let cb = v(div_clk)[0,$&prior]
  let oa = v(out)[1,$&last]
  let ob = v(out)[0,$&prior]
  let cup = (ca gt half) and (cb le half) and (tb gt start)
  let oup = (oa gt half) and (ob le half) and (tb gt start)
  let clk_cross = cup*(tb + (half - cb)*(ta - tb)/(ca - cb + 1e-9))
  let edges = floor(mean(oup)*length(oup) + 0.5)
  let ratio = (v(p0) + 2*v(p1) + 4*v(p2) + 8*v(p3) + 16*v(p4))/supply
  let tk = vector(edges + 1)
  let fk = vector(edges + 1)
  let ck = vector(edges + 1)
  let rk = vector(edges + 1)
  let delay_sum = 0
  let k = 1
  while k le edges
    meas tran t_edge when v(out)=$&half rise=$&k td=$&start
    meas tran r_edge find v(ratio) at=$&t_edge
    let tk[k] = t_edge
    let ck[k] = floor(mean(cup and (tb lt t_edge))*length(cup) + 0.5)
    let rk[k] = floor(r_edge + 0.5)
    let delay_sum = delay_sum + t_edge - vecmax(clk_cross*(clk_cross lt t_edge))
    if k < edges
      meas tran t_fall when v(out)=$&half fall=1 td=$&t_edge
      let fk[k] = t_fall
    end
    let k = k + 1
  end

* COUNTS
* The ratio on the pins at edge k sets the period from edge k+1 to k+2.
* Entries whose period never came count as wrong.
  let checked = 0
  let wrong = 0
  let high = 1
  let low = 1
  let k = 1
  while k le entries
    let next = k + 1
    let after = k + 2
    if after le edges
      let checked = checked + 1
      let cycles_seen = ck[after] - ck[next]
      let cycles_asked = rk[k]
      if cycles_seen ne cycles_asked
        let wrong = wrong + 1
      end
      let high_k = fk[k] - tk[k]
      let low_k = tk[next] - fk[k]
      if high_k < high
        let high = high_k
      end
      if low_k < low
        let low = low_k
      end
    end
    let k = k + 1
  end
  let t_from = tk[1]
  let t_to = tk[edges]
  let f_run = (ck[edges] - ck[1])/(t_to - t_from)
  let delay_run = delay_sum/edges
  meas tran i_run avg i(vdiv) from=$&t_from to=$&t_to

  echo case $&case: $&edges edges, $&checked periods checked, $&wrong wrong, clock $&f_run Hz
  set run = $curplot
  setplot const
  let miscounts = miscounts + {$run}.wrong + entries - {$run}.checked
  let periods_checked = periods_checked + {$run}.checked
  let f_case[case] = {$run}.f_run
  if case = 0
    let band = {$run}.band
    let vc = {$run}.vc
    let period = 1e-9
  else
    let i_nominal = {$run}.i_run
    let delay_nominal = {$run}.delay_run
    let high_min = {$run}.high
    let low_min = {$run}.low
  end
  destroy $run

* The digital sequencer starts again only from a reset, which also clears
* the alters, so the 1.0 GHz setting is applied after it.
  if case = 0
    reset
    let bit0 = supply*(band % 2)
    let bit1 = supply*(floor(band/2) % 2)
    let bit2 = supply*(floor(band/4) % 2)
    let bit3 = supply*(floor(band/8) % 2)
    alter @vb0[pwl] = [ 0 $&bit0 1e-9 $&bit0 ]
    alter @vb1[pwl] = [ 0 $&bit1 1e-9 $&bit1 ]
    alter @vb2[pwl] = [ 0 $&bit2 1e-9 $&bit2 ]
    alter @vb3[pwl] = [ 0 $&bit3 1e-9 $&bit3 ]
    alter @vvctrl[pwl] = [ 0 $&vc 1e-9 $&vc ]
    alter @vhold[pwl] = [ 0 $&supply 4e-9 $&supply 4.03e-9 0 ]
  end
  let case = case + 1
end

* FIGURES
let div_fmax_case_mhz = f_case[0]/1e6
let div_nominal_case_mhz = f_case[1]/1e6
let div_current_ua = 1e6*i_nominal
let div_delay_ps = 1e12*delay_nominal
let out_high_min_ns = 1e9*high_min
let out_low_min_ns = 1e9*low_min
echo miscounts = $&miscounts
echo periods_checked = $&periods_checked
echo div_fmax_case_mhz = $&div_fmax_case_mhz
echo div_nominal_case_mhz = $&div_nominal_case_mhz
echo div_current_ua = $&div_current_ua
echo div_delay_ps = $&div_delay_ps
echo out_high_min_ns = $&out_high_min_ns
echo out_low_min_ns = $&out_low_min_ns
.endc
.end
