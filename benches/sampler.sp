Bang-bang sampler bench
* The error is the offset of the data edge against ref_in, both taken at vdd/2
* on the pins, negative when data (fb) is early. The thresholds at codes 0, 32
* and 63 are found by bisection. The trim is then set to the code whose own
* threshold lies nearest zero, as the trim integrator leaves it, and data edges
* at -100, -50, -20, -15, -10, +10, +15, +20, +50 and +100 ps from zero offset
* are applied. wrong_signs counts decisions whose sign disagrees with the error
* (q = 1 for early data).

.csparam vdd = {vdd}
vdd vdda 0 {vdd}

* REFERENCE
vref refsrc 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
rref refsrc ref_in 1k
xpfd vdda 0 ref_in data up upb dn dnb refbuf pfd
cw_refbuf refbuf 0 20f $ wire estimate
cclock refbuf 0 10f $ logic clock tree input

* DATA, DRIVEN AS THE DTC OUTPUT
vdata datasrc 0 pwl(0 0 1n 0)
xd1 datab datasrc 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1
xd2 datab datasrc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xd3 data datab 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xd4 data datab vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
cw_fb data 0 20f $ wire estimate

* TRIM CODE
vt0 ts0 0 dc 0
vt1 ts1 0 dc 0
vt2 ts2 0 dc 0
vt3 ts3 0 dc 0
vt4 ts4 0 dc 0
vt5 ts5 0 dc 0
rt0 ts0 t0 1k
rt1 ts1 t1 1k
rt2 ts2 t2 1k
rt3 ts3 t3 1k
rt4 ts4 t4 1k
rt5 ts5 t5 1k

* SAMPLER AND CAPTURE FLOP INPUT
xbb vdda 0 refbuf data t0 t1 t2 t3 t4 t5 q bbpd
xl1 ql q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xl2 ql q vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 nf=1

.control
set num_threads=1
let vh = vdd/2
let period = 20e-9
let first = 1e-9
let edge = 100e-12
let width = 4e-9
let tmax = 10e-12
* Data breakpoints are moved off the round grid by a fraction of a
* femtosecond, because a breakpoint that the accumulated time reaches to within
* 1e-23 s aborts the transient with a timestep too small.
let nudge = 0.137e-15
* The operating point at ff needs source stepping (the pfd's reset loop), and
* skipping the gmin steps that fail first saves about 1.5 s a run.
option gminsteps=0

* SEARCH STATE
let lo = 0*vector(3)
let hi = 0*vector(3)
let thr = 0*vector(3)
let tcode = 0*vector(3)
let tcode[1] = 32
let tcode[2] = 63
let lo = lo - 900e-12
let hi = hi + 500e-12
let code = 0
let offset = 0
let decision = 0
let pin = 0
let skew = 0
let runs = 0
let stage = 1
let slope = 0
let predicted = 0
let guess = 32
let trim = 32
let best = 1
let th0 = 0
let th32 = 0
let th63 = 0
let halfspan = 0
let residual = 0

* BISECTION, ONE REFERENCE EDGE A RUN
* Each run starts from the operating point with the clock low, as the
* sampler stands in the low phase of the reference, and reads q 2.5 ns after the
* edge. Stage 1 finds the thresholds at codes 0, 32 and 63, stage 2 those of
* the nearest-zero estimate and its two neighbours.
while stage < 3
  let iterations = 11
  if stage = 2
    let iterations = 8
  end
  let it = 0
  while it < iterations
    let k = 0
    while k < 3
      let code = tcode[k]
      let offset = (lo[k] + hi[k])/2
      let bit = 0
      while bit < 6
        let level = (floor(code/2^bit) - 2*floor(code/2^(bit+1)))*vdd
        if bit = 0
          alter @vt0[dc] = level
        end
        if bit = 1
          alter @vt1[dc] = level
        end
        if bit = 2
          alter @vt2[dc] = level
        end
        if bit = 3
          alter @vt3[dc] = level
        end
        if bit = 4
          alter @vt4[dc] = level
        end
        if bit = 5
          alter @vt5[dc] = level
        end
        let bit = bit + 1
      end
      let dw = 0*vector(6)
      let dw[2] = first + offset + nudge
      let dw[4] = first + offset + edge + nudge
      let dw[5] = vdd
      alter @vdata[pwl] = dw
      let tstop = first + 2.5e-9
      let tread = tstop - 50e-12
      tran 1p $&tstop 0 $&tmax
      meas tran qread find v(q) at=$&tread > /dev/null
      meas tran tref when v(ref_in)=$&vh rise=1 > /dev/null
      meas tran tdat when v(data)=$&vh rise=1 > /dev/null
      let decision = qread gt vh
      let pin = tdat - tref
      destroy all
      let runs = runs + 1
      let skew = pin - offset
      if decision = 1
        let lo[k] = offset
      else
        let hi[k] = offset
      end
      let k = k + 1
    end
    let it = it + 1
  end
  let thr = (lo + hi)/2 + skew

  if stage = 1
    * a threshold outside the first bracket leaves a bound unmoved
    let pinned = 0
    let k = 0
    while k < 3
      if lo[k] < -899e-12
        let pinned = 1
      end
      if hi[k] > 499e-12
        let pinned = 1
      end
      let k = k + 1
    end
    let th0 = thr[0]
    let th32 = thr[1]
    let th63 = thr[2]
    let halfspan = abs(th32 - th0)
    if abs(th63 - th32) < halfspan
      let halfspan = abs(th63 - th32)
    end
    if pinned = 1
      let halfspan = 0
      echo "a threshold lies outside the search bracket"
    end
    * nearest-zero estimate from the half-scale slope on the side of zero
    let slope = (th63 - th32)/31
    if th32 > 0
      let slope = (th32 - th0)/32
    end
    if slope > 0
      let guess = floor(32 - th32/slope + 0.5)
    end
    if guess < 1
      let guess = 1
    end
    if guess > 62
      let guess = 62
    end
    let tcode[0] = guess - 1
    let tcode[1] = guess
    let tcode[2] = guess + 1
    let k = 0
    while k < 3
      let predicted = th32 + (tcode[k] - 32)*slope - skew
      let lo[k] = predicted - 50e-12
      let hi[k] = predicted + 50e-12
      let k = k + 1
    end
  else
    let trim = tcode[0]
    let best = abs(thr[0])
    let residual = thr[0]
    let k = 1
    while k < 3
      if abs(thr[k]) < best
        let trim = tcode[k]
        let best = abs(thr[k])
        let residual = thr[k]
      end
      let k = k + 1
    end
  end
  let stage = stage + 1
end

* SIGN TEST AT 50 MHZ
* Ten reference cycles after a warm-up cycle, trim at the chosen code, q read
* after the falling edge of the reference as the logic captures it.
let bit = 0
while bit < 6
  let level = (floor(trim/2^bit) - 2*floor(trim/2^(bit+1)))*vdd
  if bit = 0
    alter @vt0[dc] = level
  end
  if bit = 1
    alter @vt1[dc] = level
  end
  if bit = 2
    alter @vt2[dc] = level
  end
  if bit = 3
    alter @vt3[dc] = level
  end
  if bit = 4
    alter @vt4[dc] = level
  end
  if bit = 5
    alter @vt5[dc] = level
  end
  let bit = bit + 1
end
let errors = 0*vector(10)
let errors[0] = -100e-12
let errors[1] = 100e-12
let errors[2] = -50e-12
let errors[3] = 50e-12
let errors[4] = -20e-12
let errors[5] = 20e-12
let errors[6] = -15e-12
let errors[7] = 15e-12
let errors[8] = -10e-12
let errors[9] = 10e-12
let dw = 0*vector(90)
let k = 0
while k < 11
  let start = first + k*period + nudge
  if k > 0
    let start = start + errors[k-1] - skew
  end
  let j = 2 + 8*k
  let dw[j] = start
  let dw[j+2] = start + edge
  let dw[j+3] = vdd
  let dw[j+4] = start + width
  let dw[j+5] = vdd
  let dw[j+6] = start + width + edge
  let k = k + 1
end
alter @vdata[pwl] = dw
let tstop = first + 11*period
let applied = 0*vector(10)
let qs = 0*vector(10)
let high = 0*vector(10)
let lag = 0*vector(10)
tran 1p $&tstop 0 $&tmax
let k = 0
while k < 10
  let n = k + 2
  let tread = first + (k+1)*period + 10.5e-9
  let from = first + (k+1)*period
  let to = from + 5e-9
  meas tran qread find v(q) at=$&tread > /dev/null
  meas tran tref when v(ref_in)=$&vh rise=$&n > /dev/null
  meas tran tdat when v(data)=$&vh rise=$&n > /dev/null
  meas tran qhigh integ v(q) from=$&from to=$&to > /dev/null
  let qs[k] = qread gt vh
  let applied[k] = tdat - tref
  let high[k] = qhigh/vdd
  let lag[k] = tref - from
  let k = k + 1
end
destroy all
let runs = runs + 1

* q toggles every cycle while the signs are right, so the time q spends
* high in the 5 ns after the reference edge gives the clock-to-q delay
let wrong = 0
let clk_to_q = 0
let k = 0
while k < 10
  if qs[k] = 1
    if applied[k] > 0
      let wrong = wrong + 1
    end
    let this = 5e-9 - high[k] - lag[k]
  else
    if applied[k] < 0
      let wrong = wrong + 1
    end
    let this = high[k] - lag[k]
  end
  if this > clk_to_q
    let clk_to_q = this
  end
  let k = k + 1
end

* FIGURES
let halfspan_ps = halfspan*1e12
let offset_ps = th32*1e12
let th0_ps = th0*1e12
let th63_ps = th63*1e12
let residual_ps = residual*1e12
let clk_to_q_ps = clk_to_q*1e12
echo "trim_half_span_ps = $&halfspan_ps"
echo "offset_ps = $&offset_ps"
echo "trim_code = $&trim"
echo "wrong_signs = $&wrong"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "thresholds at codes 0, 32, 63 and $&trim: $&th0_ps $&offset_ps $&th63_ps $&residual_ps ps, $&runs runs"
.endc
.end
