clock: ring and clkbuf at 1.0 GHz into 200 fF, divider on the tap, output gate toggled

* SUPPLIES
vdd vdda 0 {vdd}
vbuf vdda vdda_buf 0

* BIAS
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
xmcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdtc ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROL AND BAND
vvctrl vctrl_src 0 0.85
rvctrl vctrl_src vctrl 1k
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
vb3 b3_src 0 0
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k

* OUTPUT GATE ENABLE
* Held open through the search and the duty cycles. The control section then
* rewrites the waveform with toggles at set phases against the tap.
vgate gate_src 0 pwl(0 {vdd} 1 {vdd})
rgate gate_src gate_en 1k

* RING, BUFFER, DIVIDER
xvco vdda 0 vctrl b0 b1 b2 b3 ib_vco ring vco
xclkbuf vdda_buf 0 ring clk_out div_clk gate_en clkbuf
cload clk_out 0 200f
xdivider vdda 0 div_clk 0 0 vdda 0 vdda div_out divider $ ratio 20
cdiv div_out 0 10f

* SETTINGS
.csparam supply={vdd}

* Pull one ring node low at the operating point so the ring starts at once.
.ic v(ring)=0

* The open plates of the ring's band bank have no DC path, and at ff with
* one mismatch draw the operating point failed in gmin and source stepping.
* A 1 TOhm shunt on every node gives them one and loads nothing at 1 GHz.
.option rshunt=1e12

.control
set num_threads=1
let target = 1000
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* BAND AND CONTROL SEARCH
* One transient in segments. Segments 0 and 1 find which way the band code
* moves the ring, 2 to 5 pick the band bit by bit at 0.85 V, and 6 tries the
* next band up, so that the band whose 0.85 V frequency lies nearer 1 GHz is
* kept. These last 5 ns each. Segments 7 and 8 trim vctrl and last 8 ns,
* because the ring's bias takes a few ns to follow. The frequency of a
* segment is taken over its last 4 ns.
let segment = 5n
let vc = 0.85
let code = 0
let trial = 15
let dir = 1
let ftop = 0
let fbest = 0
let vbest = 0.85
let fnew = 0
let step = 0
alter vb0 dc = $&supply
alter vb1 dc = $&supply
alter vb2 dc = $&supply
alter vb3 dc = $&supply
stop when time = $&segment
let pause = 75n
while pause lt 151n
  stop when time = $&pause
  let pause = pause + 5n
end
tran 20p 165n 0 20p
while step lt 9
  let last = length(time) - 1
  let prior = last - 1
  let va = v(clk_out)[1,$&last]
  let vb = v(clk_out)[0,$&prior]
  let ta = time[1,$&last]
  let tb = time[0,$&prior]
  let window = ta[length(ta) - 1] - 4n
  let up = (va gt half) and (vb le half) and (tb gt window)
  let cross = tb + (half - vb)*(ta - tb)/(va - vb + 1e-9)
  let count = mean(up)*length(up)
  let tfirst = vecmin(cross*up + (1 - up))
  let tlast = vecmax(cross*up)
  let fnew = 0
  if count ge 2
    let fnew = 1e-6*(count - 1)/(tlast - tfirst)
  end

  if step = 0
    let ftop = fnew
  end
  if step = 1
    if fnew lt ftop
      let dir = -1
    end
    let fbest = fnew
  end
  if step ge 2 & step le 5
    if dir*(fnew - target) ge 0
      let code = trial
      let fbest = fnew
    end
  end
  if step = 6 & trial gt code
    let above = fnew/target
    if above lt 1
      let above = 1/(above + 1e-6)
    end
    let below = fbest/target
    if below lt 1
      let below = 1/(below + 1e-6)
    end
    if above lt below
      let code = trial
      let fbest = fnew
    end
  end
  if step = 6 & fbest gt 100
    let vc = 0.85 + (target - fbest)/(0.45*fbest)
  end
  if step ge 7
    let slope = 0
    if abs(vc - vbest) gt 1m
      let slope = (fnew - fbest)/(vc - vbest)
    end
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

  let trial = code
  if step ge 1 & step le 4
    let trial = code + 2^(4 - step)
  end
  if step = 5 & code lt 15
    let trial = code + 1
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
  let step = step + 1
  let pause = segment*(step + 1)
  if step ge 7
    let pause = 7*segment + 8n*(step - 6)
  end
  if step lt 9
    stop when time = $&pause
  end
  resume
end

* CROSSINGS
* Every crossing of a threshold is interpolated between time points. The
* last segment starts at 51 ns and is measured from 59 ns on, after more
* than three time constants of the coupling capacitor.
let last = length(time) - 1
let prior = last - 1
let va = v(clk_out)[1,$&last]
let vb = v(clk_out)[0,$&prior]
let ta = time[1,$&last]
let tb = time[0,$&prior]
let settled = tb gt 59n
let span = ta - tb
let rising = (va gt half) and (vb le half) and settled
let falling = (va lt half) and (vb ge half) and settled
let cross = tb + (half - vb)*span/(va - vb + 1e-9)
let lowup = (va gt low) and (vb le low) and settled
let highup = (va gt high) and (vb le high) and settled
let highdown = (va lt high) and (vb ge high) and settled
let lowdown = (va lt low) and (vb ge low) and settled
let crosslow = tb + (low - vb)*span/(va - vb + 1e-9)
let crosshigh = tb + (high - vb)*span/(va - vb + 1e-9)
let never = 1

* DUTY PER CYCLE
* A cycle runs from one rising crossing of vdd/2 to the next.
let first = vecmin(cross*rising + never*(1 - rising))
let rprev = first
let dmin = 100
let dmax = 0
let ok = 1
let k = 1
while k le 14
  let next = falling and (cross gt rprev)
  let fall_at = vecmin(cross*next + never*(1 - next))
  let next = rising and (cross gt rprev)
  let rise_at = vecmin(cross*next + never*(1 - next))
  if fall_at gt rprev & rise_at gt fall_at & rise_at lt never
    let duty = 100*(fall_at - rprev)/(rise_at - rprev)
    if duty lt dmin
      let dmin = duty
    end
    if duty gt dmax
      let dmax = duty
    end
  else
    let ok = 0
  end
  let rprev = rise_at
  let k = k + 1
end
let freq = 14e-6/(rprev - first)

* EDGES AND CURRENT
* Edges run from 10 to 90% of the supply, on the first whole edge of each
* kind after the measured cycles begin. The current is averaged over all 14.
let next = lowup and (crosslow gt first)
let rise_start = vecmin(crosslow*next + never*(1 - next))
let next = highup and (crosshigh gt rise_start)
let rise_end = vecmin(crosshigh*next + never*(1 - next))
let next = highdown and (crosshigh gt first)
let fall_start = vecmin(crosshigh*next + never*(1 - next))
let next = lowdown and (crosslow gt fall_start)
let fall_end = vecmin(crosslow*next + never*(1 - next))
let ia = i(vbuf)[1,$&last]
let ib = i(vbuf)[0,$&prior]
let inside = (tb ge first) and (ta le rprev)
let charge = mean(0.5*(ia + ib)*span*inside)*length(inside)
let current = 1e6*charge/(rprev - first)
let rise = 1e12*(rise_end - rise_start)
let fall = 1e12*(fall_end - fall_start)

if ok = 1
  echo duty_min_pct = $&dmin
  echo duty_max_pct = $&dmax
  echo clk_freq_mhz = $&freq
  echo rise_ps = $&rise
  echo fall_ps = $&fall
  echo buffer_current_ua = $&current
end
echo band_code = $&code
echo vctrl_v = $&vc

* GATE SCHEDULE
* Sixteen enable moves, alternately closing and opening the gate, one in each
* 5 ns from 75 ns on. At each pause the move is placed at a set offset from
* the tap's rising edge two periods ahead, predicted from the last four tap
* edges. The synchroniser samples near that edge, so both kinds of move meet
* the edge itself, both sides of it within 80 ps, and mid-period. The pauses
* are all set before the run starts: stops set while the run was paused were
* passed over in two of ten samples at ss.
compose offset values 0 0 (-10) 10 20 (-20) (-40) 40 80 (-80) (-5) 5 (-500) 250 500 (-250)
let moves = length(offset)
let period = (rprev - first)/14
let points = vector(6)
let points[0] = 0
let level = supply
let k = 0
while k lt moves
  let last = length(time) - 1
  let prior = last - 1
  let da = v(div_clk)[1,$&last]
  let db = v(div_clk)[0,$&prior]
  let ta = time[1,$&last]
  let tb = time[0,$&prior]
  let tapup = (da gt half) and (db le half)
  let tapx = tb + (half - db)*(ta - tb)/(da - db + 1e-9)
  let recent = vecmax(tapx*tapup)
  let next = tapup and (tapx lt recent - 3.5*period)
  let period = (recent - vecmax(tapx*next))/4
  let at = recent + 2*period + 1e-12*offset[k]
  let points[1] = level
  let points[2] = at - 50p
  let points[3] = level
  let level = supply - level
  let points[4] = at + 50p
  let points[5] = level
  alter @vgate[pwl] = points
  resume
  let k = k + 1
end

* GATE WINDOW
* From a quarter period after a tap edge, when clk_out is low, to the same
* point after the last tap edge, so every edge inside is whole.
let last = length(time) - 1
let prior = last - 1
let va = v(clk_out)[1,$&last]
let vb = v(clk_out)[0,$&prior]
let da = v(div_clk)[1,$&last]
let db = v(div_clk)[0,$&prior]
let ga = v(gate_en)[1,$&last]
let gb = v(gate_en)[0,$&prior]
let ta = time[1,$&last]
let tb = time[0,$&prior]
let span = ta - tb
let tapup = (da gt half) and (db le half)
let tapx = tb + (half - db)*span/(da - db + 1e-9)
let next = tapup and (tapx gt 75n)
let begin = vecmin(tapx*next + never*(1 - next)) + period/4
let next = tapup and (tapx lt ta[length(ta) - 1] - period)
let finish = vecmax(tapx*next) + period/4
let inside = (tb gt begin) and (ta lt finish)
let cross = tb + (half - vb)*span/(va - vb + 1e-9)
let rising = (va gt half) and (vb le half) and inside
let falling = (va lt half) and (vb ge half) and inside
let either = rising or falling
let taps = tapup and (tapx gt begin) and (tapx lt finish)
let lowup = floor(mean((va gt low) and (vb le low) and inside)*length(inside) + 0.5)
let highup = floor(mean((va gt high) and (vb le high) and inside)*length(inside) + 0.5)
let highdown = floor(mean((va lt high) and (vb ge high) and inside)*length(inside) + 0.5)
let lowdown = floor(mean((va lt low) and (vb ge low) and inside)*length(inside) + 0.5)
let gatex = tb + (half - gb)*span/(ga - gb + 1e-9)
let gatemove = ((ga gt half) and (gb le half)) or ((ga lt half) and (gb ge half))

* PULSES ON CLK_OUT
* A half cycle under 40% of the period, or an edge that crosses 10% of the
* supply without reaching 90% (or the reverse), is a runt. The first crossing
* is measured from the window's start and is not judged. Counts taken as a
* mean times a length are rounded, because the product can land just above
* the whole number and add a pass with no crossing.
let edges = floor(mean(either)*length(either) + 0.5)
let runts = abs(lowup - highup) + abs(highdown - lowdown)
let openings = 0
let closings = 0
let cycles = 0
let gdmin = 100
let gdmax = 0
let before = begin
let high_now = 0
let n = 0
while n lt edges
  let next = either and (cross gt before)
  let at = vecmin(cross*next + never*(1 - next))
  let width = at - before
  if n gt 0 & width lt 0.4*period
    let runts = runts + 1
  end
  if high_now = 0
    let cycles = cycles + 1
    if width gt 1.5*period
      let openings = openings + 1
      let closings = closings + 1
    end
  else
    let duty = 100*width/period
    if n gt 0 & duty lt gdmin
      let gdmin = duty
    end
    if n gt 0 & duty gt gdmax
      let gdmax = duty
    end
  end
  let high_now = 1 - high_now
  let before = at
  let n = n + 1
end
if high_now = 0 & finish - before gt 1.5*period
  let closings = closings + 1
end
let taken = floor(mean(taps)*length(taps) + 0.5)
let shut = taken - cycles

* LATENCY
* Tap edges from each move of gate_en to the first rising edge of clk_out
* after an opening, or to the last falling edge after a closing.
let lmin = 100
let lmax = 0
let nearest = 1
let toggles = floor(mean(gatemove)*length(gatemove) + 0.5)
let before = begin - 2*period
let k = 0
while k lt moves
  let next = gatemove and (gatex gt before)
  let at = vecmin(gatex*next + never*(1 - next))
  if at lt never
    let next = gatemove and (gatex gt at)
    let following = vecmin(gatex*next + never*(1 - next))
    let near = vecmin(abs(tapx - at)*tapup + never*(1 - tapup))
    if near lt nearest
      let nearest = near
    end
    if k - 2*floor(k/2) = 1
      let next = rising and (cross gt at)
      let effect = vecmin(cross*next + never*(1 - next))
    else
      let next = falling and (cross gt at) and (cross lt following)
      let effect = vecmax(cross*next)
    end
    let count = floor(mean(tapup and (tapx gt at) and (tapx lt effect))*length(tapup) + 0.5)
    if count lt lmin
      let lmin = count
    end
    if count gt lmax
      let lmax = count
    end
    let before = at
  end
  let k = k + 1
end
let nearest = 1e12*nearest

echo gate_toggles = $&toggles
echo gate_openings = $&openings
echo gate_closings = $&closings
echo gate_open_cycles = $&cycles
echo gate_closed_cycles = $&shut
echo gate_runts = $&runts
echo gate_duty_min_pct = $&gdmin
echo gate_duty_max_pct = $&gdmax
echo gate_latency_min = $&lmin
echo gate_latency_max = $&lmax
echo gate_nearest_ps = $&nearest
.endc
.end
