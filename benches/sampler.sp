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
vref refsrc 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rref refsrc ref_in 1k
xpfd vdda 0 ref_in data up upb dn dnb refbuf pfd
cw_refbuf refbuf 0 20f $ wire estimate
cclock refbuf 0 10f $ logic clock tree input

* DATA, DRIVEN AS THE DTC OUTPUT
vdata datasrc 0 pwl(0 0 1n 0)
xd1 datab datasrc 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1
xd2 datab datasrc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xd3 data datab 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xd4 data datab vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
cw_fb data 0 20f $ wire estimate

* TRIM CODE
vt0 ts0 0 pwl(0 0 1n 0)
vt1 ts1 0 pwl(0 0 1n 0)
vt2 ts2 0 pwl(0 0 1n 0)
vt3 ts3 0 pwl(0 0 1n 0)
vt4 ts4 0 pwl(0 0 1n 0)
vt5 ts5 0 pwl(0 0 1n 0)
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
let first = 2e-9
let edge = 100e-12
let width = 4e-9

* search state: slots of one run are a code and a data source offset each
let nslot = 3
let codes = 0*vector(10)
let offs = 0*vector(10)
let qs = 0*vector(10)
let pins = 0*vector(10)
let lo = 0*vector(3)
let hi = 0*vector(3)
let thr = 0*vector(3)
let cand = 0*vector(3)
let tcode = 0*vector(3)
let tcode[0] = 0
let tcode[1] = 32
let tcode[2] = 63
let lo = lo - 800e-12
let hi = hi + 800e-12
let want = 0*vector(10)
let stage = 1
let iter = 0
let runs = 0
let fault = 0
let skew = 0
let th0 = 0
let th32 = 0
let th63 = 0
let halfspan = 0
let slope = 0
let trim = 32
let offset_trimmed = 0
let wrong = 0

while stage < 4
  * SLOT SET-UP
  if stage = 3
    let nslot = 10
    let want[0] = -100e-12
    let want[1] = 100e-12
    let want[2] = -50e-12
    let want[3] = 50e-12
    let want[4] = -20e-12
    let want[5] = 20e-12
    let want[6] = -15e-12
    let want[7] = 15e-12
    let want[8] = -10e-12
    let want[9] = 10e-12
    let codes = codes*0 + trim
    let offs = want - skew
  else
    let nslot = 3
    let k = 0
    while k < 3
      let codes[k] = tcode[k]
      let offs[k] = (lo[k] + hi[k])/2
      let k = k + 1
    end
  end

  * SOURCES, ONE WARM-UP CYCLE THEN ONE CYCLE A SLOT
  let ncyc = nslot + 1
  let dw = 0*vector(8*ncyc + 2)
  let dw[0] = 0
  let dw[1] = 0
  let k = 0
  while k < ncyc
    let start = first + k*period
    if k > 0
      let start = start + offs[k-1]
    end
    let j = 2 + 8*k
    let dw[j] = start
    let dw[j+1] = 0
    let dw[j+2] = start + edge
    let dw[j+3] = vdd
    let dw[j+4] = start + width
    let dw[j+5] = vdd
    let dw[j+6] = start + width + edge
    let dw[j+7] = 0
    let k = k + 1
  end
  alter @vdata[pwl] = dw

  let b = 0
  while b < 6
    let bw = 0*vector(4*ncyc)
    let k = 0
    while k < ncyc
      let c = codes[0]
      if k > 1
        let c = codes[k-1]
      end
      let cprev = codes[0]
      if k > 2
        let cprev = codes[k-2]
      end
      let level = (floor(c/2^b) - 2*floor(c/2^(b+1)))*vdd
      let lprev = (floor(cprev/2^b) - 2*floor(cprev/2^(b+1)))*vdd
      let j = 4*k
      let bw[j] = k*period - 5e-9
      let bw[j+1] = lprev
      let bw[j+2] = bw[j] + edge
      let bw[j+3] = level
      let k = k + 1
    end
    let bw[0] = 0
    let bw[2] = edge
    if b = 0
      alter @vt0[pwl] = bw
    end
    if b = 1
      alter @vt1[pwl] = bw
    end
    if b = 2
      alter @vt2[pwl] = bw
    end
    if b = 3
      alter @vt3[pwl] = bw
    end
    if b = 4
      alter @vt4[pwl] = bw
    end
    if b = 5
      alter @vt5[pwl] = bw
    end
    let b = b + 1
  end

  * RUN AND READ
  let tstop = ncyc*period
  tran 10p $&tstop 0 200p
  let k = 0
  while k < nslot
    let cyc = k + 1
    let tread = first + cyc*period + 10.5e-9
    let n = cyc + 1
    meas tran qread find v(q) at=$&tread > /dev/null
    meas tran tref when v(ref_in)=$&vh rise=$&n > /dev/null
    meas tran tdat when v(data)=$&vh rise=$&n > /dev/null
    let qs[k] = qread gt vh
    let pins[k] = tdat - tref
    let k = k + 1
  end
  destroy all
  let runs = runs + 1
  let skew = pins[0] - offs[0]

  * BISECTION UPDATE
  if stage < 3
    let k = 0
    while k < 3
      if qs[k] = 1
        let lo[k] = offs[k]
      else
        let hi[k] = offs[k]
      end
      let k = k + 1
    end
    let iter = iter + 1
  end

  if stage = 1
    if iter = 12
      let thr = (lo + hi)/2 + skew
      let th0 = thr[0]
      let th32 = thr[1]
      let th63 = thr[2]
      let span_low = abs(th32 - th0)
      let span_high = abs(th63 - th32)
      let halfspan = span_low
      if span_high < span_low
        let halfspan = span_high
      end
      if abs(lo[1] - hi[1]) > 2e-12
        let fault = 1
      end
      * nearest-zero code from the two half-scale slopes, then its neighbours
      let slope = (th63 - th32)/31
      if th32 > 0
        let slope = (th32 - th0)/32
      end
      let guess = 32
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
        let lo[k] = predicted - 60e-12
        let hi[k] = predicted + 60e-12
        let k = k + 1
      end
      let stage = 2
      let iter = 0
    end
  else
    if stage = 2
      if iter = 9
        let cand = (lo + hi)/2 + skew
        let trim = tcode[0]
        let best = abs(cand[0])
        let offset_trimmed = cand[0]
        let k = 1
        while k < 3
          if abs(cand[k]) < best
            let trim = tcode[k]
            let best = abs(cand[k])
            let offset_trimmed = cand[k]
          end
          let k = k + 1
        end
        let stage = 3
      end
    else
      let wrong = 0
      let k = 0
      while k < 10
        if qs[k] = 1
          if pins[k] > 0
            let wrong = wrong + 1
          end
        else
          if pins[k] < 0
            let wrong = wrong + 1
          end
        end
        let k = k + 1
      end
      let stage = 4
    end
  end
end

* FIGURES
let halfspan_ps = halfspan*1e12
let offset_ps = th32*1e12
let th0_ps = th0*1e12
let th63_ps = th63*1e12
let residual_ps = offset_trimmed*1e12
echo "trim_half_span_ps = $&halfspan_ps"
echo "offset_ps = $&offset_ps"
echo "trim_code = $&trim"
echo "wrong_signs = $&wrong"
echo "threshold at code 0, 32, 63 and trimmed: $&th0_ps $&offset_ps $&th63_ps $&residual_ps ps"
echo "transient runs: $&runs"
.endc
.end
