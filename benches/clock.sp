clock: ring and clkbuf at 1.0 GHz into 200 fF, divider on the tap

* SUPPLIES
vdd vdda 0 {vdd}
vbuf vdda vdda_buf 0

* BIAS
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
xmcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdtc ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROL AND BAND
vvctrl vctrl_src 0 0.85
rvctrl vctrl_src vctrl 8.4k
cvctrl vctrl 0 2.5p
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
vb3 b3_src 0 0
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k

* RING, BUFFER, DIVIDER
xvco vdda 0 vctrl b0 b1 b2 b3 ib_vco ring vco
xclkbuf vdda_buf 0 ring clk_out div_clk clkbuf
cload clk_out 0 200f
xdivider vdda 0 div_clk 0 0 vdda 0 vdda div_out divider
cdiv div_out 0 10f

* SETTINGS
.csparam supply={vdd}

* Pull one ring node low at the operating point so the ring starts at once.
.ic v(ring)=0

.control
set num_threads=1
let target = 1000
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* BAND AND CONTROL SEARCH
* Runs 0 and 1 find which way the band code moves the ring, runs 2 to 5
* pick the band bit by bit at 0.85 V, runs 6 and 7 trim vctrl, and run 8
* is the one measured.
let vc = 0.85
let code = 0
let dir = 1
let ftop = 0
let fbest = 0
let vbest = 0.85
let fnew = 0
let step = 0
while step lt 9
  let trial = code
  if step = 0
    let trial = 15
  end
  if step gt 1 & step lt 6
    let trial = code + 2^(5 - step)
  end
  if step = 6 & fbest gt 100
    let vc = 0.85 + (target - fbest)/(0.45*fbest)
  end
  if step gt 6
    let slope = (fnew - fbest)/(vc - vbest + 1e-6)
    let vbest = vc
    let fbest = fnew
    if slope gt 100
      let vc = vc + (target - fnew)/slope
    end
  end
  if vc gt 1.2
    let vc = 1.2
  end
  if vc lt 0.5
    let vc = 0.5
  end
  let bit0 = supply*(trial - 2*floor(trial/2))
  let bit1 = supply*(floor(trial/2) - 2*floor(trial/4))
  let bit2 = supply*(floor(trial/4) - 2*floor(trial/8))
  let bit3 = supply*floor(trial/8)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vvctrl dc = $&vc

  if step lt 8
    tran 20p 12n 0 20p
  else
    tran 20p 32n 0 20p
  end
  let last = length(time) - 1
  let prior = last - 1
  let va = v(clk_out)[1,$&last]
  let vb = v(clk_out)[0,$&prior]
  let ta = time[1,$&last]
  let tb = time[0,$&prior]
  let up = (va gt half) and (vb le half) and (tb gt 3n)
  let cross = tb + (half - vb)*(ta - tb)/(va - vb + 1e-9)
  let count = mean(up)*length(up)
  let tfirst = vecmin(cross*up + (1 - up))
  let tlast = vecmax(cross*up)
  let fmhz = 0
  if count ge 3
    let fmhz = 1e-6*(count - 1)/(tlast - tfirst)
  end
  set run = $curplot
  setplot const
  let fnew = {$run}.fmhz

  if step = 0
    let ftop = fnew
  end
  if step = 1
    if fnew lt ftop
      let dir = -1
    end
    let fbest = fnew
  end
  if step gt 1 & step lt 6
    if dir*(fnew - target) ge 0
      let code = trial
      let fbest = fnew
    end
  end
  if step lt 8
    destroy $run
  end
  let step = step + 1
end

* DUTY PER CYCLE
* Cycles run from one rising crossing of vdd/2 to the next, from 15 ns on,
* when the coupling capacitor has settled to well under 1 mV.
setplot $run
let start = -1
meas tran start when v(clk_out)=$&half fall=1 td=15n
let origin = start + 50p
let dmin = 100
let dmax = 0
let ok = 1
let first = -1
meas tran first when v(clk_out)=$&half rise=1 td=$&origin
let rprev = first
let k = 1
while k le 14
  let fk = -1
  let rk = -1
  let knext = k + 1
  meas tran fk when v(clk_out)=$&half fall=$&k td=$&origin
  meas tran rk when v(clk_out)=$&half rise=$&knext td=$&origin
  if rprev gt 0 & fk gt rprev & rk gt fk
    let duty = 100*(fk - rprev)/(rk - rprev)
    if duty lt dmin
      let dmin = duty
    end
    if duty gt dmax
      let dmax = duty
    end
  else
    let ok = 0
  end
  let rprev = rk
  let k = k + 1
end
let freq = 14e-6/(rprev - first)

* EDGES AND CURRENT
let tr = -1
let tf = -1
meas tran tr trig v(clk_out) val=$&low rise=1 td=$&origin targ v(clk_out) val=$&high rise=1 td=$&origin
meas tran tf trig v(clk_out) val=$&high fall=1 td=$&first targ v(clk_out) val=$&low fall=1 td=$&first
let ibuf = -1
meas tran ibuf avg i(vbuf) from=$&first to=$&rprev

if ok = 1
  echo duty_min_pct = $&dmin
  echo duty_max_pct = $&dmax
end
let rise = tr*1e12
let fall = tf*1e12
let iua = ibuf*1e6
echo clk_freq_mhz = $&freq
echo rise_ps = $&rise
echo fall_ps = $&fall
echo buffer_current_ua = $&iua
echo band_code = $&code
echo vctrl_v = $&vc
.endc
.end
