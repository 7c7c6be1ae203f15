grainclk bias and pump nodes at their own operating point, for the start of the transistor loop

* Corner header, cell netlists and the run's parameters (vdd, vctrl, code), written
* by grainclk/loop.py into the run folder.
.include loop_setup.inc
.func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}

* SUPPLY, BIAS AND THEIR LOADS
* The ring's bias input and the DTC load biasgen as they do in the loop.
vsup vdda 0 {vdd}
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
vctl vctrl 0 {vctrl}
vzero zero 0 0
xvco vdda 0 vctrl zero zero zero zero ib_vco ring vco
xdtc vdda 0 zero fb zero zero zero zero zero zero zero zero zero zero zero ib_dtc dtc

* PUMP AT ITS CODE, IDLE
* As at the start of a loop run: no pulses, the DAC at the run's code.
vhigh high 0 {vdd}
vcp0 cp0 0 {vdd*bit(code, 1)}
vcp1 cp1 0 {vdd*bit(code, 2)}
vcp2 cp2 0 {vdd*bit(code, 4)}
vcp3 cp3 0 {vdd*bit(code, 8)}
vcp4 cp4 0 {vdd*bit(code, 16)}
xcp vdda 0 zero high zero high cp0 cp1 cp2 cp3 cp4 zero ib_cp vpre vctrl chargepump

* Between edges the disabled leaves' inner PMOS node and some of the leaf
* decoder's inner nodes sit between two off devices. At ff_m40C_1v89 their
* leakage left the matrix singular and every stepping failed, so each node gets
* 1 Tohm to ground, a few pA against the microamps of every bias.
.control
set num_threads=1
option klu rshunt=1e12
op
let value = v(xbias.pg)
echo "bias_pg = $&value"
let value = v(xbias.vg)
echo "bias_vg = $&value"
let value = v(xbias.o1)
echo "bias_o1 = $&value"
let value = v(xbias.da)
echo "bias_da = $&value"
let value = v(xbias.tail)
echo "bias_tail = $&value"
let value = v(xbias.vr)
echo "bias_vr = $&value"
let value = v(xbias.n1)
echo "bias_n1 = $&value"
let value = v(xbias.n2)
echo "bias_n2 = $&value"
let value = v(xbias.vref)
echo "bias_vref = $&value"
let value = v(xbias.n4)
echo "bias_n4 = $&value"
let value = v(xbias.n5)
echo "bias_n5 = $&value"
let value = v(xbias.n6)
echo "bias_n6 = $&value"
let value = v(xbias.n8)
echo "bias_n8 = $&value"
let value = v(xbias.n9)
echo "bias_n9 = $&value"
let value = v(xbias.n10)
echo "bias_n10 = $&value"
let value = v(xbias.n11)
echo "bias_n11 = $&value"
let value = v(xbias.n12)
echo "bias_n12 = $&value"
let value = v(xbias.n13)
echo "bias_n13 = $&value"
let value = v(xbias.n14)
echo "bias_n14 = $&value"
let value = v(ib_vco)
echo "bias_ib_vco = $&value"
let value = v(ib_cp)
echo "bias_ib_cp = $&value"
let value = v(ib_dtc)
echo "bias_ib_dtc = $&value"
let value = v(vpre)
echo "bias_vpre = $&value"
let value = v(xcp.vbn)
echo "bias_cp_vbn = $&value"
let value = v(xcp.sr)
echo "bias_cp_sr = $&value"
let value = v(xcp.s0)
echo "bias_cp_s0 = $&value"
let value = v(xcp.vbpc)
echo "bias_cp_vbpc = $&value"
let value = v(xcp.vbpr)
echo "bias_cp_vbpr = $&value"
let value = v(xcp.spr)
echo "bias_cp_spr = $&value"
let value = v(xcp.xn)
echo "bias_cp_xn = $&value"
let value = v(xcp.d0)
echo "bias_cp_d0 = $&value"
let value = v(xcp.d1)
echo "bias_cp_d1 = $&value"
let value = v(xcp.d2)
echo "bias_cp_d2 = $&value"
let value = v(xcp.d3)
echo "bias_cp_d3 = $&value"
let value = v(xcp.d4)
echo "bias_cp_d4 = $&value"
let value = v(xcp.sn)
echo "bias_cp_sn = $&value"
let value = v(xcp.sd)
echo "bias_cp_sd = $&value"
let value = v(xcp.dnl)
echo "bias_cp_dnl = $&value"
let value = v(xcp.xp)
echo "bias_cp_xp = $&value"
let value = v(xcp.sp)
echo "bias_cp_sp = $&value"
let value = v(xcp.su)
echo "bias_cp_su = $&value"
let value = v(xcp.upl)
echo "bias_cp_upl = $&value"
let value = v(xcp.rxn)
echo "bias_cp_rxn = $&value"
let value = v(xcp.rsn)
echo "bias_cp_rsn = $&value"
let value = v(xcp.rxp)
echo "bias_cp_rxp = $&value"
let value = v(xcp.rsp)
echo "bias_cp_rsp = $&value"
let value = v(xcp.vbp)
echo "bias_cp_vbp = $&value"
let value = v(xcp.vrep)
echo "bias_cp_vrep = $&value"
let value = v(xcp.da)
echo "bias_cp_da = $&value"
let value = v(xcp.ta)
echo "bias_cp_ta = $&value"
let value = v(xcp.dump)
echo "bias_cp_dump = $&value"
let value = v(xcp.db)
echo "bias_cp_db = $&value"
let value = v(xcp.tb)
echo "bias_cp_tb = $&value"
let value = v(xcp.presetb)
echo "bias_cp_presetb = $&value"
let value = v(xdtc.vbp)
echo "bias_dtc_vbp = $&value"
.endc
.end
