ref_noise: device noise of the pump, the filter resistor and the detector and divider edges

* The caller includes the kit header, the cells and hold.inc, and sets vdd,
* code (the pump code) and vctrl.

.func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}


* SUPPLY AND BIAS
vdd vdda 0 {vdd}
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
xbias2 vdda 0 ib_vco2 ib_cp2 ib_dtc2 vpre2 biasgen
xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvcoload2 ib_vco2 ib_vco2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdtcload2 ib_dtc2 ib_dtc2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcp0 cp0 0 {vdd*bit(code, 1)}
vcp1 cp1 0 {vdd*bit(code, 2)}
vcp2 cp2 0 {vdd*bit(code, 4)}
vcp3 cp3 0 {vdd*bit(code, 8)}
vcp4 cp4 0 {vdd*bit(code, 16)}
vpreset preset 0 0

* PUMP WITH BOTH SOURCES ON
* The state that lasts for the reset pulse in lock. vctrl is held, so the
* noise current into it is the pump's.
vup up_on 0 {vdd}
vupb upb_on 0 0
xcp vdda 0 up_on upb_on up_on upb_on cp0 cp1 cp2 cp3 cp4 preset ib_cp vpre vctrl_pump chargepump
xh_pump vctrl_pump s_pump p_pump hold

* FILTER RESISTOR
* Both ends held, so the noise current through them is that of the series resistor.
xlf vctrl_filter 0 loopfilter
xh_filter vctrl_filter s_filter p_filter hold
xh_zero xlf.nz s_zero p_zero hold

* DETECTOR EDGES
* Reference and feedback rise together at 3 ns through kit inverters.
vref ref_src 0 pulse(0 {vdd} 3n 50p 50p 10n 20n)
xrp1 ref_a ref_src vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1 ref_a ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2 ref_in ref_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2 ref_in ref_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vfb fb_src 0 pulse(0 {vdd} 3n 50p 50p 10n 20n)
xfp1 fb_a fb_src vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn1 fb_a fb_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp2 fb fb_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn2 fb fb_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfd vdda 0 ref_in fb up upb dn dnb refbuf pfd
* The sampler and the logic clock hang on refbuf.
crefbuf refbuf 0 30f
vctrl_edge vctrl_edge 0 {vctrl}
xcp2 vdda 0 up upb dn dnb cp0 cp1 cp2 cp3 cp4 preset ib_cp2 vpre2 vctrl_edge chargepump

xh_refin ref_in s_refin p_refin hold
xh_fbin fb s_fbin p_fbin hold
xh_refmid xpfd.ref_mid s_refmid p_refmid hold
xh_refbuf refbuf s_refbuf p_refbuf hold
xh_xup xpfd.x_up s_xup p_xup hold
xh_qbup xpfd.qb_up s_qbup p_qbup hold
xh_qup xpfd.q_up s_qup p_qup hold
xh_upb upb s_upb p_upb hold
xh_fbmid xpfd.fb_mid s_fbmid p_fbmid hold
xh_fbbuf xpfd.fb_buf s_fbbuf p_fbbuf hold
xh_xdn xpfd.x_dn s_xdn p_xdn hold
xh_qbdn xpfd.qb_dn s_qbdn p_qbdn hold
xh_tgdn xpfd.tg_dn s_tgdn p_tgdn hold
xh_dn dn s_dn p_dn hold
xh_rst xpfd.rst s_rst p_rst hold

* DIVIDER OUTPUT
* Ratio 19 on a 1 GHz clock through kit inverters.
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
xcp1 clk_a clk_src vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn1 clk_a clk_src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp2c div_clk clk_a vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcn2c div_clk clk_a 0 0 sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
vp0 p0 0 {vdd}
vp1 p1 0 {vdd}
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 {vdd}
xdiv vdda 0 div_clk p0 p1 p2 p3 p4 div_out divider
* The DTC input it drives in the loop.
cdivout div_out 0 30f

xh_clk div_clk s_clk p_clk hold
xh_oy xdiv.o_y s_oy p_oy hold
xh_outb xdiv.outb s_outb p_outb hold
xh_dout div_out s_dout p_dout hold

* The detector's flip-flops have no DC state of their own, so both start idle.
.ic v(xpfd.qb_up)={vdd} v(xpfd.qb_dn)={vdd} v(xpfd.x_up)={vdd} v(xpfd.x_dn)={vdd}

.csparam vctrl_hold={vctrl}

vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0

.control
set num_threads=1
set pfd_nodes = ( refmid refbuf qbup qup upb fbmid fbbuf qbdn tgdn dn )
set divider_nodes = ( outb dout )
set held = ( refin fbin refmid refbuf xup qbup qup upb fbmid fbbuf xdn qbdn tgdn dn rst clk oy outb dout )
let supply = @vdd[dc]
let half = supply/2
let pump_vctrl = vctrl_hold

* EDGES
tran 5p 10n 0 5p
set edge_plot = $curplot
meas tran up_fall when v(upb)=$&half fall=1 td=2.9n
meas tran up_rise when v(upb)=$&half rise=1 td=2.9n
meas tran dn_rise when v(dn)=$&half rise=1 td=2.9n
meas tran dn_fall when v(dn)=$&half fall=1 td=2.9n
let on_time = ((up_rise - up_fall) + (dn_fall - dn_rise))/2
echo "on_time = $&on_time"
meas tran divider_edge when v(div_out)=$&half rise=2

* PUMP AND FILTER RESISTOR
* Both are static, so their noise does not depend on the edges.
setplot const
alter r.xh_pump.rh resistance = 1e-3
alter v.xh_pump.vh dc = $&pump_vctrl
alter r.xh_filter.rh resistance = 1e-3
alter r.xh_zero.rh resistance = 1e-3
alter v.xh_filter.vh dc = $&pump_vctrl
alter v.xh_zero.vh dc = $&pump_vctrl
noise v(s_pump) vnin dec 1 1k 1g
setplot previous
let density = onoise_spectrum
foreach index 0 1 2 3 4 5 6
  let value = density[$index]
  echo "pump_noise_{$index} = $&value"
end
noise v(s_filter) vnin dec 1 1k 1g
setplot previous
let density = onoise_spectrum
foreach index 0 1 2 3 4 5 6
  let value = density[$index]
  echo "filter_noise_{$index} = $&value"
end
op
let mismatch = i(v.xh_pump.vh)
echo "pump_mismatch = $&mismatch"

* HELD EDGES
* At the instant each node crosses half the supply, every listed node is held
* where the transient had it. The noise current into the crossing node at
* 1 GHz, its capacitance there and its slope give its edge jitter.
foreach held_node $held
  alter r.xh_{$held_node}.rh resistance = 1e-3
end
setplot $edge_plot
let start = 2.9n
foreach node $pfd_nodes
  setplot $edge_plot
  meas tran crossing when v(p_{$node})=$&half cross=1 td=$&start
  let before = crossing - 1p
  let after = crossing + 1p
  meas tran early find v(p_{$node}) at=$&before
  meas tran late find v(p_{$node}) at=$&after
  let slope = abs(late - early)/2p
  echo "slope_{$node} = $&slope"
  echo "time_{$node} = $&crossing"
  foreach held_node $held
    meas tran level find v(p_{$held_node}) at=$&crossing
    alter v.xh_{$held_node}.vh dc = $&level
  end
  noise v(s_{$node}) vnin dec 1 1g 10g
  setplot previous
  let density = onoise_spectrum[0]
  echo "edge_noise_{$node} = $&density"
  alter v.xh_{$node}.vh acmag = 1
  ac lin 1 1g 1g
  let capacitance = -imag(i(v.xh_{$node}.vh))/(2*pi*1e9)
  echo "edge_c_{$node} = $&capacitance"
  alter v.xh_{$node}.vh acmag = 0
end

setplot $edge_plot
let start = divider_edge - 0.4n
foreach node $divider_nodes
  setplot $edge_plot
  meas tran crossing when v(p_{$node})=$&half cross=1 td=$&start
  let before = crossing - 1p
  let after = crossing + 1p
  meas tran early find v(p_{$node}) at=$&before
  meas tran late find v(p_{$node}) at=$&after
  let slope = abs(late - early)/2p
  echo "slope_{$node} = $&slope"
  echo "time_{$node} = $&crossing"
  foreach held_node $held
    meas tran level find v(p_{$held_node}) at=$&crossing
    alter v.xh_{$held_node}.vh dc = $&level
  end
  noise v(s_{$node}) vnin dec 1 1g 10g
  setplot previous
  let density = onoise_spectrum[0]
  echo "edge_noise_{$node} = $&density"
  alter v.xh_{$node}.vh acmag = 1
  ac lin 1 1g 1g
  let capacitance = -imag(i(v.xh_{$node}.vh))/(2*pi*1e9)
  echo "edge_c_{$node} = $&capacitance"
  alter v.xh_{$node}.vh acmag = 0
end

.endc
