grainclk closed loop, every block on transistors, datapath in Icarus

* Corner header, cell netlists and the run's parameters (vdd, word, preset,
* reference timing, stop time), written by grainclk/loop.py into the run folder.
.include loop_setup.inc
.func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}

* SUPPLY, REFERENCE AND RESET
vsup vdda 0 {vdd}
* The first two feedback edges after reset come from the divider's count
* before the ratio bus was driven, so the reference's first two edges are
* placed on them (early0, early1) and the detector sees its rest there too.
* From the first edge that the accumulator governs the reference is periodic.
* It rests for rest_edges edges, then every later edge comes phase_step early,
* so the detector sees the step with fb late.
vearly ref_src ref_rest pwl(0 0 {early0} 0 {early0 + 150p} {vdd} {early0 + 5n} {vdd} {early0 + 5.15n} 0
+ {early1} 0 {early1 + 150p} {vdd} {early1 + 5n} {vdd} {early1 + 5.15n} 0)
vref ref_rest ref_step pulse(0 {vdd} {ref_start} 150p 150p {t_ref/2 - 150p} {t_ref} {rest_edges})
vstep ref_step 0 pulse(0 {vdd} {ref_start + rest_edges*t_ref - phase_step} 150p 150p {t_ref/2 - 150p} {t_ref})
rref ref_src ref_in 200
vrst rst_n 0 pwl(0 0 3n 0 3.1n {vdd})

* HELD CONTROLS
* The pump sits at its code from its own operating point (bias_ nodes below).
* The start run, which has no reference, holds it at code 0. The tile gate is
* open, as the logic holds it in lock.
vb0 b0 0 {vdd*bit(band, 1)}
vb1 b1 0 {vdd*bit(band, 2)}
vb2 b2 0 {vdd*bit(band, 4)}
vb3 b3 0 {vdd*bit(band, 8)}
vcp0 cp0 0 {vdd*bit(pump_code, 1)}
vcp1 cp1 0 {vdd*bit(pump_code, 2)}
vcp2 cp2 0 {vdd*bit(pump_code, 4)}
vcp3 cp3 0 {vdd*bit(pump_code, 8)}
vcp4 cp4 0 {vdd*bit(pump_code, 16)}
vt0 t0 0 {vdd*bit(trim, 1)}
vt1 t1 0 {vdd*bit(trim, 2)}
vt2 t2 0 {vdd*bit(trim, 4)}
vt3 t3 0 {vdd*bit(trim, 8)}
vt4 t4 0 {vdd*bit(trim, 16)}
vt5 t5 0 {vdd*bit(trim, 32)}
vpreset preset 0 0
vgate gate_en 0 {vdd}

* CLOCK GENERATOR
.include ../spice/grainclk.sp
x1 vdda 0 ref_in clk_out refbuf fb sign p0 p1 p2 p3 p4 c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 t0 t1 t2 t3 t4 t5 b0 b1 b2 b3
+ cp0 cp1 cp2 cp3 cp4 preset gate_en grainclk
cload clk_out 0 200f

* DATAPATH
.include loop_datapath.inc
.model frac_logic d_cosim simulation="ivlng" sim_args=["grainclk_frac.vvp"] delay=0.4n
afrac [fb_d rst_n_d d_en d_n4 d_n3 d_n2 d_n1 d_n0
+ d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_g16 d_g15 d_g14 d_g13 d_g12 d_g11 d_g10 d_g9 d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+ d_k11 d_k10 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0
+ d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0]
+ [ratio4 ratio3 ratio2 ratio1 ratio0 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine5 fine4 fine3 fine2 fine1 fine0
+ edge_residue15 edge_residue14 edge_residue13 edge_residue12 edge_residue11 edge_residue10
+ edge_residue9 edge_residue8 edge_residue7 edge_residue6 edge_residue5 edge_residue4
+ edge_residue3 edge_residue2 edge_residue1 edge_residue0
+ edge_fine5 edge_fine4 edge_fine3 edge_fine2 edge_fine1 edge_fine0] frac_logic
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
abridge_out [ratio4 ratio3 ratio2 ratio1 ratio0 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine5 fine4 fine3 fine2 fine1 fine0]
+ [p4 p3 p2 p1 p0 c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0] to_analog

* START
* The whole loop has no DC operating point that gmin or source stepping finds at
* ff, so the run starts with uic from each block's own state, with the supply at
* vdd from the start. The ring, its bias, its band-bank plates and its clock
* buffer take every node from one instant at the end of a check run of the ring
* alone at the preset. Biasgen, the pump
* and the DTC's bias take theirs from an operating point of those blocks with
* the pump at the run's code. Biasgen's reference ladder must be set too: left at 0 V it drops the ring's
* bias by about 1 mV while it charges, and the ring's bias filter then
* holds the ring slow for the whole run. The DTC's line drive and load window
* start idle (in, x and the dummy tap low, the load window open, the block
* armed), as they rest between edges at every code, and so do its selection
* tree and output: the tree's levels alternate from leaves low, fb is low and
* every leaf disable is high until the decoder pulls the selected one down.
* From 0 V the tree settled through a glitch that put a feedback edge at
* 0.25 ns on the extracted DTC. The pfd starts idle too,
* both flip-flops reset and their outputs off: its dynamic nodes have no
* operating point, and from 0 V it put out an up and a down pulse of about
* 60 ps in the first 50 ps that moved vctrl by 1.3 mV. The logic and divider
* nodes start low and settle in the first nanosecond, before reset ends.
.ic v(vdda)={vdd}
.ic v(x1.vctrl)={vctrl} v(x1.xlf.nz)={vc1} v(x1.upb)={vdd} v(x1.dnb)={vdd}
.ic v(x1.xvco.gf)={ring_gf} v(x1.xvco.vp)={ring_vp} v(x1.xvco.vn)={ring_vn}
.ic v(x1.xvco.sv)={ring_sv} v(x1.xvco.sa)={ring_sa} v(x1.xvco.sb)={ring_sb} v(x1.xvco.sc)={ring_sc} v(x1.xvco.sq)={ring_sq}
.ic v(x1.xvco.tp0)={ring_tp0} v(x1.xvco.tp1)={ring_tp1} v(x1.xvco.tp2)={ring_tp2}
.ic v(x1.xvco.tn0)={ring_tn0} v(x1.xvco.tn1)={ring_tn1} v(x1.xvco.tn2)={ring_tn2}
.ic v(x1.ring)={ring_out} v(x1.xvco.ring1)={ring_ring1} v(x1.xvco.ring2)={ring_ring2}
.ic v(x1.xbuf.g1)={ring_g1} v(x1.xbuf.n1)={ring_n1} v(x1.xbuf.n2)={ring_n2} v(x1.xbuf.n4)={ring_n4}
.ic v(clk_out)={ring_clk} v(x1.div_clk)={ring_div_clk}
.ic v(x1.xvco.bn0)={vdd*(1 - bit(band, 1))} v(x1.xvco.bn1)={vdd*(1 - bit(band, 2))}
.ic v(x1.xvco.bn2)={vdd*(1 - bit(band, 4))} v(x1.xvco.bn3)={vdd*(1 - bit(band, 8))}
.ic v(x1.xvco.bp0_0)={plate00} v(x1.xvco.bp0_1)={plate01} v(x1.xvco.bp0_2)={plate02}
.ic v(x1.xvco.bp1_0)={plate10} v(x1.xvco.bp1_1)={plate11} v(x1.xvco.bp1_2)={plate12}
.ic v(x1.xvco.bp2_0)={plate20} v(x1.xvco.bp2_1)={plate21} v(x1.xvco.bp2_2)={plate22}
.ic v(x1.xvco.bp3_0)={plate30} v(x1.xvco.bp3_1)={plate31} v(x1.xvco.bp3_2)={plate32}
.ic v(x1.xbias.n1)={bias_n1} v(x1.xbias.n2)={bias_n2} v(x1.xbias.vref)={bias_vref} v(x1.xbias.n4)={bias_n4} v(x1.xbias.n5)={bias_n5}
.ic v(x1.xbias.n6)={bias_n6} v(x1.xbias.n8)={bias_n8} v(x1.xbias.n9)={bias_n9} v(x1.xbias.n10)={bias_n10} v(x1.xbias.n11)={bias_n11}
.ic v(x1.xbias.n12)={bias_n12} v(x1.xbias.n13)={bias_n13} v(x1.xbias.n14)={bias_n14}
.ic v(x1.xbias.pg)={bias_pg} v(x1.xbias.vg)={bias_vg} v(x1.xbias.o1)={bias_o1}
.ic v(x1.xbias.da)={bias_da} v(x1.xbias.tail)={bias_tail} v(x1.xbias.vr)={bias_vr}
.ic v(x1.ib_vco)={bias_ib_vco} v(x1.ib_cp)={bias_ib_cp} v(x1.ib_dtc)={bias_ib_dtc} v(x1.vpre)={bias_vpre}
.ic v(x1.xcp.vbn)={bias_cp_vbn} v(x1.xcp.sr)={bias_cp_sr} v(x1.xcp.s0)={bias_cp_s0} v(x1.xcp.vbpc)={bias_cp_vbpc}
.ic v(x1.xcp.vbpr)={bias_cp_vbpr} v(x1.xcp.spr)={bias_cp_spr} v(x1.xcp.xn)={bias_cp_xn} v(x1.xcp.d0)={bias_cp_d0}
.ic v(x1.xcp.d1)={bias_cp_d1} v(x1.xcp.d2)={bias_cp_d2} v(x1.xcp.d3)={bias_cp_d3} v(x1.xcp.d4)={bias_cp_d4}
.ic v(x1.xcp.sn)={bias_cp_sn} v(x1.xcp.sd)={bias_cp_sd} v(x1.xcp.dnl)={bias_cp_dnl} v(x1.xcp.xp)={bias_cp_xp}
.ic v(x1.xcp.sp)={bias_cp_sp} v(x1.xcp.su)={bias_cp_su} v(x1.xcp.upl)={bias_cp_upl} v(x1.xcp.rxn)={bias_cp_rxn}
.ic v(x1.xcp.rsn)={bias_cp_rsn} v(x1.xcp.rxp)={bias_cp_rxp} v(x1.xcp.rsp)={bias_cp_rsp} v(x1.xcp.vbp)={bias_cp_vbp}
.ic v(x1.xcp.vrep)={bias_cp_vrep} v(x1.xcp.da)={bias_cp_da} v(x1.xcp.ta)={bias_cp_ta} v(x1.xcp.dump)={bias_cp_dump}
.ic v(x1.xcp.db)={bias_cp_db} v(x1.xcp.tb)={bias_cp_tb} v(x1.xcp.presetb)={bias_cp_presetb}
.ic v(x1.xdtc.vbp)={bias_dtc_vbp}
.ic v(x1.xdtc.xb)={vdd} v(x1.xdtc.x)=0 v(x1.xdtc.armed)={vdd} v(x1.xdtc.armedb)=0
.ic v(x1.xdtc.load)={vdd} v(x1.xdtc.loadb)=0 v(x1.xdtc.tail)=0 v(x1.xdtc.tailb)={vdd}
.ic v(x1.xdtc.x1_0)={vdd} v(x1.xdtc.x1_1)={vdd} v(x1.xdtc.x1_2)={vdd} v(x1.xdtc.x1_3)={vdd}
.ic v(x1.xdtc.x1_4)={vdd} v(x1.xdtc.x1_5)={vdd} v(x1.xdtc.x1_6)={vdd} v(x1.xdtc.x1_7)={vdd}
.ic v(x1.xdtc.x1_8)={vdd} v(x1.xdtc.x1_9)={vdd} v(x1.xdtc.x1_10)={vdd} v(x1.xdtc.x1_11)={vdd}
.ic v(x1.xdtc.x1_12)={vdd} v(x1.xdtc.x1_13)={vdd} v(x1.xdtc.x1_14)={vdd} v(x1.xdtc.x1_15)={vdd}
.ic v(x1.xdtc.x2_0)=0 v(x1.xdtc.x2_1)=0 v(x1.xdtc.x2_2)=0 v(x1.xdtc.x2_3)=0
.ic v(x1.xdtc.x2_4)=0 v(x1.xdtc.x2_5)=0 v(x1.xdtc.x2_6)=0 v(x1.xdtc.x2_7)=0
.ic v(x1.xdtc.x3_0)={vdd} v(x1.xdtc.x3_1)={vdd} v(x1.xdtc.x3_2)={vdd} v(x1.xdtc.x3_3)={vdd}
.ic v(x1.xdtc.x4_0)=0 v(x1.xdtc.x4_1)=0
.ic v(x1.xdtc.root)={vdd} v(x1.fb)=0
.ic v(x1.xdtc.dis0)={vdd} v(x1.xdtc.dis1)={vdd} v(x1.xdtc.dis2)={vdd} v(x1.xdtc.dis3)={vdd}
.ic v(x1.xpfd.ref_mid)={vdd} v(x1.refbuf)=0 v(x1.xpfd.fb_mid)={vdd} v(x1.xpfd.fb_buf)=0
.ic v(x1.xpfd.s1_up)={vdd} v(x1.xpfd.x_up)={vdd} v(x1.xpfd.qb_up)={vdd} v(x1.xpfd.s2_up)=0
.ic v(x1.xpfd.q_up)=0 v(x1.xpfd.tg_up)={vdd} v(x1.up)=0
.ic v(x1.xpfd.s1_dn)={vdd} v(x1.xpfd.x_dn)={vdd} v(x1.xpfd.qb_dn)={vdd} v(x1.xpfd.s2_dn)=0
.ic v(x1.xpfd.q_dn)=0 v(x1.xpfd.tg_dn)={vdd} v(x1.dn)=0
.ic v(x1.xpfd.rst_n1)={vdd} v(x1.xpfd.rst_a)=0 v(x1.xpfd.rst_d)={vdd} v(x1.xpfd.rst)=0
.csparam stop={stop}

.control
set num_threads=1
option noinit
option klu
* only the vectors that the script reads are kept
save ref_in fb clk_out x1.vctrl x1.div x1.div_clk p4 p3 p2 p1 p0 x1.xlf.nz vsup#branch
tran 20p $&stop 0 20p uic
wrdata loop.wrdata v(ref_in) v(fb) v(clk_out) v(x1.vctrl) v(x1.div) v(x1.div_clk)
+ v(p4) v(p3) v(p2) v(p1) v(p0) v(x1.xlf.nz) i(vsup)
rusage
.endc
.end
