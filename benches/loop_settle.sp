grainclk settling run, behavioural ring and divider, other blocks on transistors

* Corner header, cell netlists and the run's parameters, and the ring fitted
* to the oscillator at this corner, written by grainclk/loop.py into the run folder.
.include loop_setup.inc
.include loop_ring.inc
.func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}

* SUPPLY, REFERENCE AND RESET
vsup vdda 0 {vdd}
vref ref_src 0 pulse(0 {vdd} {ref_start} 150p 150p {t_ref/2 - 150p} {t_ref})
rref ref_src ref_in 200
vrst rst_n 0 pwl(0 0 3n 0 3.1n {vdd})

* HELD CONTROLS
vcp0 cp0 0 pwl(0 0 {pump_on} 0 {pump_on + 50p} {vdd*bit(n_int, 1)})
vcp1 cp1 0 pwl(0 0 {pump_on} 0 {pump_on + 50p} {vdd*bit(n_int, 2)})
vcp2 cp2 0 pwl(0 0 {pump_on} 0 {pump_on + 50p} {vdd*bit(n_int, 4)})
vcp3 cp3 0 pwl(0 0 {pump_on} 0 {pump_on + 50p} {vdd*bit(n_int, 8)})
vcp4 cp4 0 pwl(0 0 {pump_on} 0 {pump_on + 50p} {vdd*bit(n_int, 16)})
vt0 t0 0 {vdd*bit(trim, 1)}
vt1 t1 0 {vdd*bit(trim, 2)}
vt2 t2 0 {vdd*bit(trim, 4)}
vt3 t3 0 {vdd*bit(trim, 8)}
vt4 t4 0 {vdd*bit(trim, 16)}
vt5 t5 0 {vdd*bit(trim, 32)}
vpreset preset 0 0

* BLOCKS ON TRANSISTORS
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
xvcol ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xpfd vdda 0 ref_in fb up upb dn dnb refbuf pfd
xcp vdda 0 up upb dn dnb cp0 cp1 cp2 cp3 cp4 preset ib_cp vpre vctrl chargepump
xlf vctrl 0 loopfilter
xdtc vdda 0 div fb c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 ib_dtc dtc
xbb vdda 0 refbuf fb t0 t1 t2 t3 t4 t5 sign bbpd
cw_vctrl vctrl 0 20f
cw_div div 0 10f
cw_fb fb 0 20f
cw_refbuf refbuf 0 20f

* FITTED RING, BEHAVIOURAL DIVIDER AND DATAPATH
aring vctrl ring_d ring_fit
.include loop_datapath.inc
.model loop_logic d_cosim simulation="ivlng" sim_args=["loop_digital.vvp"] delay=0.4n
adigital [ring_d fb_d refbuf_d rst_n_d d_en d_n4 d_n3 d_n2 d_n1 d_n0
+ d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_g16 d_g15 d_g14 d_g13 d_g12 d_g11 d_g10 d_g9 d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+ d_k11 d_k10 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 sign_d]
+ [div_d coarse4 coarse3 coarse2 coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0] loop_logic
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
abridge_out [div_d coarse4 coarse3 coarse2 coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0]
+ [div c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0] to_analog

.ic v(vctrl)={vctrl} v(xlf.nz)={vc1}
.csparam stop={stop}

.control
set num_threads=1
option noinit
option klu
* reltol 1e-4 keeps the fitted ring's phase and the DTC edges within a
* picosecond of a 10 ps-step run, at a sixth of its time points.
option reltol=1e-4
tran 20p $&stop 0 200p
wrdata loop.wrdata v(ref_in) v(fb) v(vctrl) v(div) v(xlf.nz) i(vsup)
rusage
.endc
.end
