* oscillator: band table, range, overlap, Kvco/f and band settling of vco through clkbuf

* SUPPLY AND BIAS
vdd vdda 0 {vdd}
vivco vdda vdda_vco 0
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtcload ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROL VOLTAGE
* Filter resistor and C2 of the loop filter stand in for the filter node.
vvctrl vctrl_src 0 0.5
rvctrl vctrl_src vctrl 8.4k
cvctrl vctrl 0 2.5p

* BAND CODE
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
vb3 b3_src 0 0
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k

* OSCILLATOR AND BUFFER
xvco vdda_vco 0 vctrl b0 b1 b2 b3 ib_vco ring vco
xbuf vdda 0 ring clk_out div_clk vdda clkbuf
cclk clk_out 0 200f
cdiv div_clk 0 5f

* Start the ring off its metastable point.
.ic v(xvco.ring1)=0

.control
set num_threads=1
let supply = @vdd[dc]
let threshold = supply/2
let points = vector(3)
let points[0] = 0.5
let points[1] = 0.85
let points[2] = 1.2
let freq = vector(48)
let current = vector(48)

* BAND SWEEP
* Each run sizes its step and length from the point before it, because the
* next point is never slower and never more than 1.6 times faster. Four
* periods of clk_out are measured after 8 ns, when the clock buffer's input
* coupling has settled (the period moves 1% between 2 ns and 8 ns, 0.15%
* after that). The ring's 88 ns bias filter needs no wait, because each run
* starts it at its operating point.
save v(clk_out) i(vivco)
let period_max = 1/120e6
let band = 0
while band < 16
  let bit0 = supply*(band % 2)
  let bit1 = supply*(floor(band/2) % 2)
  let bit2 = supply*(floor(band/4) % 2)
  let bit3 = supply*(floor(band/8) % 2)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  let point = 0
  while point < 3
    let vc = points[point]
    alter vvctrl dc = $&vc
    let step_max = period_max/1.6/50
    let stop = 8n + 6*period_max
    destroy all
    tran $&step_max $&stop 0 $&step_max
    meas tran t_first when v(clk_out)=$&threshold rise=1 td=8n
    meas tran t_last when v(clk_out)=$&threshold rise=5 td=8n
    meas tran i_avg avg i(vivco) from=$&t_first to=$&t_last
    let index = 3*band + point
    let freq[index] = 4/(t_last - t_first)
    let current[index] = i_avg
    let period_max = 1/freq[index]
    let point = point + 1
  end
  let period_max = 1/freq[3*band]
  let band = band + 1
end

* BAND TABLE
let band = 0
while band < 16
  let f_low = freq[3*band]/1e6
  let f_mid = freq[3*band + 1]/1e6
  let f_high = freq[3*band + 2]/1e6
  if band < 10
    set name = "b0$&band"
  else
    set name = "b$&band"
  end
  echo f_{$name}_v0500_mhz = $&f_low
  echo f_{$name}_v0850_mhz = $&f_mid
  echo f_{$name}_v1200_mhz = $&f_high
  let band = band + 1
end

* FIGURES
let fmin_mhz = freq[0]/1e6
let fmax_mhz = freq[47]/1e6
let overlap_min_pct = 1e3
let kvco_rel_min = 1e3
let kvco_rel_max = -1e3
let band = 0
while band < 16
  let k_low = ln(freq[3*band + 1]/freq[3*band])/0.35
  let k_high = ln(freq[3*band + 2]/freq[3*band + 1])/0.35
  if k_low < kvco_rel_min
    let kvco_rel_min = k_low
  end
  if k_high < kvco_rel_min
    let kvco_rel_min = k_high
  end
  if k_low > kvco_rel_max
    let kvco_rel_max = k_low
  end
  if k_high > kvco_rel_max
    let kvco_rel_max = k_high
  end
  if band < 15
    let overlap = 100*(freq[3*band + 2]/freq[3*band + 3] - 1)
    if overlap < overlap_min_pct
      let overlap_min_pct = overlap
    end
  end
  let band = band + 1
end

* Ring current at the table point nearest 1.0 GHz.
let nearest = 0
let index = 0
while index < 48
  if abs(freq[index] - 1e9) < abs(freq[nearest] - 1e9)
    let nearest = index
  end
  let index = index + 1
end
let vco_current_ua = current[nearest]*1e6
let vco_current_at_mhz = freq[nearest]/1e6

echo fmin_mhz = $&fmin_mhz
echo fmax_mhz = $&fmax_mhz
echo overlap_min_pct = $&overlap_min_pct
echo kvco_rel_min = $&kvco_rel_min
echo kvco_rel_max = $&kvco_rel_max
echo vco_current_ua = $&vco_current_ua
echo vco_current_at_mhz = $&vco_current_at_mhz

* BAND SETTLING
* The ring runs in band 0 with every plate grounded, and bits 0 to 2 are set
* at 10 ns. Band 7 keeps bit 3 clear, so the V-to-I gain does not change and
* the reading follows the band bank alone. Forty periods of clk_out are read
* 20 ns and 2 us after the change. The run is held at the low end of the
* control window because its cost follows the number of ring cycles.
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter @vb0[pulse] = [ 0 $&supply 10n 100p 100p 1 2 ]
alter @vb1[pulse] = [ 0 $&supply 10n 100p 100p 1 2 ]
alter @vb2[pulse] = [ 0 $&supply 10n 100p 100p 1 2 ]
alter vvctrl dc = 0.5
save v(xvco.bp0_0) v(xvco.bp0_1) v(xvco.bp0_2) v(xvco.bp1_0) v(xvco.bp1_1) v(xvco.bp1_2) v(xvco.bp2_0) v(xvco.bp2_1) v(xvco.bp2_2)

* New vectors made now would land in the last sweep run's plot and go with
* it, so that plot is destroyed first.
destroy all
let period = 1/freq[21]
let step = period/50
let late_start = 10n + 2u
let stop = late_start + 42*period
tran $&step $&stop 0 $&step
meas tran early_first when v(clk_out)=$&threshold rise=1 td=30n
meas tran early_last when v(clk_out)=$&threshold rise=41 td=30n
meas tran late_first when v(clk_out)=$&threshold rise=1 td=$&late_start
meas tran late_last when v(clk_out)=$&threshold rise=41 td=$&late_start
let band_settle_ppm = 1e6*((late_last - late_first)/(early_last - early_first) - 1)

* Extremes of the opened plates after the change, against the rails.
let plate_min_v = 1e3
let plate_max_v = -1e3
let after = time ge 10n
foreach plate bp0_0 bp0_1 bp0_2 bp1_0 bp1_1 bp1_2 bp2_0 bp2_1 bp2_2
  let level = v(xvco.$plate)
  let low = vecmin(level + 1e3*(1 - after))
  let high = vecmax(level - 1e3*(1 - after))
  if low < plate_min_v
    let plate_min_v = low
  end
  if high > plate_max_v
    let plate_max_v = high
  end
end

echo band_settle_ppm = $&band_settle_ppm
echo plate_min_v = $&plate_min_v
echo plate_max_v = $&plate_max_v
.endc

.end
