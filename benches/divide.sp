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
* The count steps by 1 V at each rising edge of out once run is high, and
* every pin is a table of the count 4 ns later, driven through 1 kOhm. One
* entry an edge, 30 after the list: 16,16,8,8,31,31,8,9,10,10,11,11,10,12,13,14,15,15,16,16,15,16,15,17,18,19,19,20,20,19,21,22,23,24,25,26,27,28,29,30,30,31,31,30
* Keep XSPICE devices out of this deck, because every digital event is a
* breakpoint for the analog step.
* The two switches are closed at opposite levels of out with a gap between
* their thresholds, so the stages never close together and run away.
vrun run 0 pwl(0 0 15n 0 15.03n 1)
bnext next 0 v=v(count)+v(run)
sstage next staged 0 out low_out
cstage staged 0 100f
ebuffer held 0 staged 0 1
sshift held count out 0 high_out
ccount count 0 100f
rcount count 0 1e12
.model low_out sw vt={-0.4*vdd} vh={0.04*vdd} ron=1k roff=1e12
.model high_out sw vt={0.6*vdd} vh={0.04*vdd} ron=1k roff=1e12
ecopy countcopy 0 count 0 1
tlate countcopy 0 countlate 0 z0=1k td=4n rel=1 abs=1e9
rlate countlate 0 1k
bp0 ps0 0 v={vdd}*pwl(v(countlate), -1,0, 3.3,0, 3.7,1, 5.3,1, 5.7,0, 6.3,0, 6.7,1, 7.3,1, 7.7,0,
+ 9.3,0, 9.7,1, 11.3,1, 11.7,0, 13.3,0, 13.7,1, 14.3,1, 14.7,0, 15.3,0, 15.7,1, 17.3,1, 17.7,0,
+ 19.3,0, 19.7,1, 20.3,1, 20.7,0, 21.3,0, 21.7,1, 23.3,1, 23.7,0, 24.3,0, 24.7,1, 26.3,1, 26.7,0,
+ 28.3,0, 28.7,1, 30.3,1, 30.7,0, 31.3,0, 31.7,1, 32.3,1, 32.7,0, 33.3,0, 33.7,1, 34.3,1, 34.7,0,
+ 35.3,0, 35.7,1, 36.3,1, 36.7,0, 37.3,0, 37.7,1, 38.3,1, 38.7,0, 40.3,0, 40.7,1, 42.3,1, 42.7,0,
+ 100,0)
bp1 ps1 0 v={vdd}*pwl(v(countlate), -1,0, 3.3,0, 3.7,1, 5.3,1, 5.7,0, 7.3,0, 7.7,1, 12.3,1, 12.7,0,
+ 14.3,0, 14.7,1, 17.3,1, 17.7,0, 19.3,0, 19.7,1, 20.3,1, 20.7,0, 21.3,0, 21.7,1, 22.3,1, 22.7,0,
+ 23.3,0, 23.7,1, 26.3,1, 26.7,0, 28.3,0, 28.7,1, 29.3,1, 29.7,0, 30.3,0, 30.7,1, 32.3,1, 32.7,0,
+ 34.3,0, 34.7,1, 36.3,1, 36.7,0, 38.3,0, 38.7,1, 100,1)
bp2 ps2 0 v={vdd}*pwl(v(countlate), -1,0, 3.3,0, 3.7,1, 5.3,1, 5.7,0, 12.3,0, 12.7,1, 17.3,1,
+ 17.7,0, 19.3,0, 19.7,1, 20.3,1, 20.7,0, 21.3,0, 21.7,1, 22.3,1, 22.7,0, 26.3,0, 26.7,1, 28.3,1,
+ 28.7,0, 29.3,0, 29.7,1, 32.3,1, 32.7,0, 36.3,0, 36.7,1, 100,1)
bp3 ps3 0 v={vdd}*pwl(v(countlate), -1,0, 1.3,0, 1.7,1, 17.3,1, 17.7,0, 19.3,0, 19.7,1, 20.3,1,
+ 20.7,0, 21.3,0, 21.7,1, 22.3,1, 22.7,0, 32.3,0, 32.7,1, 100,1)
bp4 ps4 0 v={vdd}*pwl(v(countlate), -1,1, 1.3,1, 1.7,0, 3.3,0, 3.7,1, 5.3,1, 5.7,0, 17.3,0, 17.7,1,
+ 19.3,1, 19.7,0, 20.3,0, 20.7,1, 21.3,1, 21.7,0, 22.3,0, 22.7,1, 100,1)
rp0 ps0 p0 1k
rp1 ps1 p1 1k
rp2 ps2 p2 1k
rp3 ps3 p3 1k
rp4 ps4 p4 1k

* Start the ring off its metastable point.
.ic v(xvco.ring1)=0 v(staged)=0 v(count)=0

* Hold trtol at 1, where ngspice put it while the deck had XSPICE devices. The
* default of 7 moved div_fmax_case_mhz by 0.8% and div_delay_ps by 3 ps.
.options trtol=1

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
* The fastest band runs at 1.23 GHz at ss_125C_1v71, the lowest of the three
* sign-off corners, so its run is sized for 1.2 GHz to hold every entry's period.
let period = 1/1.2e9
let i_nominal = 0
let delay_nominal = 0
let high_min = 0
let low_min = 0
save v(div_clk) v(out) v(p0) v(p1) v(p2) v(p3) v(p4) i(vdiv) v(count)

* Run 0 is the fastest band, run 1 about 1.0 GHz. The step limit is a
* twentieth of a period because only counts are taken. The edges of the
* ring and the divider hold the step near 8 ps anyway. A run halts at the
* 47th edge of out, one edge after the last period checked ends, and its stop
* time only bounds a run whose count has failed.
let case = 0
while case < 2
  let start = go[case]
  let stop = start + (cycles + 70)*period*1.03
  let tmax = period/20
  stop when v(count) > 46.5
  tran $&tmax $&stop 0 $&tmax
  delete all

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

* The reset also clears alters, so the 1.0 GHz setting follows it.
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
    alter @vrun[pwl] = [ 0 0 4e-9 0 4.03e-9 1 ]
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
