dtc_noise: device noise of the DTC edges

* The caller includes the kit header, the cells and hold.inc, and sets vdd.
* The DTC runs at tap 7 and fine code 32, whose path through the selection tree
* is held below. Tap 0 and tap 7 stand for every tap.

* SUPPLY AND BIAS
vdd vdda 0 {vdd}
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT DRIVER
vin in_src 0 pulse(0 {vdd} 3n 30p 30p 10n 20n)
xdp1 in_a in_src vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn1 in_a in_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2 dtc_in in_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2 dtc_in in_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_in dtc_in 0 10f

* CODE
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 0
vc4 c4 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 {vdd}

* DEVICE UNDER TEST
xdtc vdda 0 dtc_in dtc_out c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 ib_dtc dtc

* LOAD
* The detector and sampler inputs it drives in the loop.
cw_out dtc_out 0 20f
xlp outb_load dtc_out vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln outb_load dtc_out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cload dtc_out 0 10f

* HOLDS
xh_dtcin dtc_in s_dtcin p_dtcin hold
xh_xb xdtc.xb s_xb p_xb hold
xh_fine xdtc.fine s_fine p_fine hold
xh_det xdtc.det s_det p_det hold
xh_t0 xdtc.t0 s_t0 p_t0 hold
xh_a0 xdtc.xtap0.a s_a0 p_a0 hold
xh_b0 xdtc.b0 s_b0 p_b0 hold
xh_b6 xdtc.b6 s_b6 p_b6 hold
xh_a7 xdtc.xtap7.a s_a7 p_a7 hold
xh_b7 xdtc.b7 s_b7 p_b7 hold
xh_lm7 xdtc.xtap7.lm s_lm7 p_lm7 hold
xh_l7 xdtc.l7 s_l7 p_l7 hold
xh_y1 xdtc.xmux1_3.y s_y1 p_y1 hold
xh_x1 xdtc.x1_3 s_x1 p_x1 hold
xh_y2 xdtc.xmux2_1.y s_y2 p_y2 hold
xh_x2 xdtc.x2_1 s_x2 p_x2 hold
xh_y3 xdtc.xmux3_0.y s_y3 p_y3 hold
xh_x3 xdtc.x3_0 s_x3 p_x3 hold
xh_y4 xdtc.xmux4_0.y s_y4 p_y4 hold
xh_x4 xdtc.x4_0 s_x4 p_x4 hold
xh_y5 xdtc.xmux5_0.y s_y5 p_y5 hold
xh_root xdtc.root s_root p_root hold
xh_dtcout dtc_out s_dtcout p_dtcout hold

vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0

.control
set num_threads=1
set dtc_nodes = ( xb fine det t0 a0 b0 a7 b7 lm7 l7 y1 x1 y2 x2 y3 x3 y4 x4 y5 root dtcout )
set held = ( dtcin xb fine det t0 a0 b0 b6 a7 b7 lm7 l7 y1 x1 y2 x2 y3 x3 y4 x4 y5 root dtcout )
let supply = @vdd[dc]
let half = supply/2

* EDGE
tran 5p 14n 0 5p
set edge_plot = $curplot
meas tran dtc_edge when v(dtc_out)=$&half rise=1 td=2.9n
meas tran tap0_edge when v(xdtc.b0)=$&half rise=1 td=2.9n
meas tran tap7_edge when v(xdtc.b7)=$&half rise=1 td=2.9n
let dtc_delay = dtc_edge - 3n
let tap_delay = (tap7_edge - tap0_edge)/7
echo "dtc_delay = $&dtc_delay"
echo "tap_delay = $&tap_delay"

* HELD EDGES
* As in ref_noise: every listed node is held where the transient had it when
* the crossing node passes half the supply.
foreach held_node $held
  alter r.xh_{$held_node}.rh resistance = 1e-3
end
setplot $edge_plot
let start = 2.9n
foreach node $dtc_nodes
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
