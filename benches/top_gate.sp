top_gate: grainclk top cell with the tile gate closed, then opened

* GATE TIMING
.param t_open=40n
.param t_stop=55n

* SUPPLY
vsup vdda 0 {vdd}

* REFERENCE
vref ref_src 0 pulse(0 {vdd} 2n 300p 300p {10n - 300p} 20n)
rref ref_src ref_in 50

* PRESET AND SEARCH STATE
* Pump off, preset on, fastest band, ratio 19, DTC code 0, trim 32.
vhigh high 0 {vdd}
rpreset high preset 1k
rcp0 cp0 0 1k
rcp1 cp1 0 1k
rcp2 cp2 0 1k
rcp3 cp3 0 1k
rcp4 cp4 0 1k
rb0 high b0 1k
rb1 high b1 1k
rb2 high b2 1k
rb3 high b3 1k
rp0 high p0 1k
rp1 high p1 1k
rp2 p2 0 1k
rp3 p3 0 1k
rp4 high p4 1k
rc0 c0 0 1k
rc1 c1 0 1k
rc2 c2 0 1k
rc3 c3 0 1k
rc4 c4 0 1k
rf0 f0 0 1k
rf1 f1 0 1k
rf2 f2 0 1k
rf3 f3 0 1k
rf4 f4 0 1k
rf5 f5 0 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
rt5 high t5 1k

* OUTPUT GATE
vgate gate_src 0 pwl(0 0 {t_open} 0 {t_open + 100p} {vdd})
rgate gate_src gate_en 1k

* CLOCK GENERATOR
.include ../spice/grainclk.sp
x1 vdda 0 ref_in clk_out refbuf fb sign p0 p1 p2 p3 p4 c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 t0 t1 t2 t3 t4 t5 b0 b1 b2 b3
+ cp0 cp1 cp2 cp3 cp4 preset gate_en grainclk
cload clk_out 0 200f

* START
* The run starts from the operating point with one ring node held low, which
* kicks the ring and leaves its bias filter settled. From 0 V with uic,
* biasgen took 45 ns to settle and the ring ran at half speed meanwhile. At ss
* and ff the operating point was not found while the DTC's and the sampler's
* latches and dynamic nodes, and the logic behind the buffer's self-biased
* slicer, were free, so these start at their idle levels. The synchroniser
* starts closed, as the logic has held gate_en low since reset.
.ic v(x1.xvco.ring1)=0 v(x1.xbuf.n2)=0 v(x1.xbuf.n3)=0
.ic v(x1.xbuf.am)=0 v(x1.xbuf.amb)={vdd} v(x1.xbuf.asl)={vdd} v(x1.xbuf.aq)=0
.ic v(x1.xbuf.bm)=0 v(x1.xbuf.bmb)={vdd} v(x1.xbuf.bsl)={vdd} v(x1.xbuf.en)=0
.ic v(x1.xpfd.ref_mid)={vdd} v(refbuf)=0 v(x1.xpfd.fb_mid)={vdd} v(x1.xpfd.fb_buf)=0
.ic v(x1.xpfd.s1_up)={vdd} v(x1.xpfd.x_up)={vdd} v(x1.xpfd.qb_up)={vdd} v(x1.xpfd.s2_up)=0
.ic v(x1.xpfd.q_up)=0 v(x1.xpfd.tg_up)={vdd} v(x1.up)=0
.ic v(x1.xpfd.s1_dn)={vdd} v(x1.xpfd.x_dn)={vdd} v(x1.xpfd.qb_dn)={vdd} v(x1.xpfd.s2_dn)=0
.ic v(x1.xpfd.q_dn)=0 v(x1.xpfd.tg_dn)={vdd} v(x1.dn)=0
.ic v(x1.xpfd.rst_n1)={vdd} v(x1.xpfd.rst_a)=0 v(x1.xpfd.rst_d)={vdd} v(x1.xpfd.rst)=0
.ic v(x1.xdtc.xb)={vdd} v(x1.xdtc.x)=0 v(x1.xdtc.armed)={vdd} v(x1.xdtc.armedb)=0
.ic v(x1.xdtc.load)={vdd} v(x1.xdtc.loadb)=0 v(x1.xdtc.tail)=0 v(x1.xdtc.tailb)={vdd}
.ic v(x1.xdtc.x1_0)={vdd} v(x1.xdtc.x1_1)={vdd} v(x1.xdtc.x1_2)={vdd} v(x1.xdtc.x1_3)={vdd}
.ic v(x1.xdtc.x1_4)={vdd} v(x1.xdtc.x1_5)={vdd} v(x1.xdtc.x1_6)={vdd} v(x1.xdtc.x1_7)={vdd}
.ic v(x1.xdtc.x1_8)={vdd} v(x1.xdtc.x1_9)={vdd} v(x1.xdtc.x1_10)={vdd} v(x1.xdtc.x1_11)={vdd}
.ic v(x1.xdtc.x1_12)={vdd} v(x1.xdtc.x1_13)={vdd} v(x1.xdtc.x1_14)={vdd} v(x1.xdtc.x1_15)={vdd}
.ic v(x1.xdtc.x2_0)=0 v(x1.xdtc.x2_1)=0 v(x1.xdtc.x2_2)=0 v(x1.xdtc.x2_3)=0
.ic v(x1.xdtc.x2_4)=0 v(x1.xdtc.x2_5)=0 v(x1.xdtc.x2_6)=0 v(x1.xdtc.x2_7)=0
.ic v(x1.xdtc.x3_0)={vdd} v(x1.xdtc.x3_1)={vdd} v(x1.xdtc.x3_2)={vdd} v(x1.xdtc.x3_3)={vdd}
.ic v(x1.xdtc.x4_0)=0 v(x1.xdtc.x4_1)=0 v(x1.xdtc.root)={vdd} v(fb)=0
.ic v(x1.xdtc.dis0)={vdd} v(x1.xdtc.dis1)={vdd} v(x1.xdtc.dis2)={vdd} v(x1.xdtc.dis3)={vdd}
.ic v(sign)=0 v(x1.xbb.qb)={vdd}
* gmin stepping took about two minutes on the DTC at tt and ss and failed at
* ff, while source stepping finds the point at every corner.
.options method=trap gminsteps=0
.csparam supply={vdd}
.csparam t_open={t_open}
.csparam t_stop={t_stop}

.control
set num_threads=1
save clk_out x1.div_clk
tran 10p $&t_stop 0 10p

* CROSSINGS
* The closed span starts at 5 ns, well past the synchroniser's two cycles at
* any start, and the open span 3 ns after the gate opens. Counts taken as a
* mean times a length are rounded to the whole number.
let half = supply/2
let last = length(time) - 1
let prior = last - 1
let ta = time[1,$&last]
let tb = time[0,$&prior]
let closed = (tb ge 5n) and (ta le t_open)
let opened = tb ge t_open + 3n
let va = v(clk_out)[1,$&last]
let vb = v(clk_out)[0,$&prior]
let rising = (va gt half) and (vb le half)
let clk_out_edges_closed = floor(mean(rising and closed)*length(rising) + 0.5)
let clk_out_edges_open = floor(mean(rising and opened)*length(rising) + 0.5)
let va = v(x1.div_clk)[1,$&last]
let vb = v(x1.div_clk)[0,$&prior]
let rising = (va gt half) and (vb le half)
let div_clk_edges_closed = floor(mean(rising and closed)*length(rising) + 0.5)

* CLOSED LEVEL
let inside = (time ge 5n) and (time le t_open)
let clk_out_max_closed_v = vecmax(v(clk_out) - 1e3*(1 - inside))

echo clk_out_edges_closed = $&clk_out_edges_closed
echo div_clk_edges_closed = $&div_clk_edges_closed
echo clk_out_edges_open = $&clk_out_edges_open
echo clk_out_max_closed_v = $&clk_out_max_closed_v
.endc
.end
