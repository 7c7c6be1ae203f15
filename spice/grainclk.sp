.subckt grainclk vdda vssa ref_in clk_out refbuf fb sign
+ p0 p1 p2 p3 p4 c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5
+ t0 t1 t2 t3 t4 t5 b0 b1 b2 b3 cp0 cp1 cp2 cp3 cp4 preset gate_en

* BIAS
xbias vdda vssa ib_vco ib_cp ib_dtc vpre biasgen

* DETECTOR, PUMP AND FILTER
xpfd vdda vssa ref_in fb up upb dn dnb refbuf pfd
xcp vdda vssa up upb dn dnb cp0 cp1 cp2 cp3 cp4 preset ib_cp vpre vctrl chargepump
xlf vctrl vssa loopfilter

* OSCILLATOR AND BUFFER
xvco vdda vssa vctrl b0 b1 b2 b3 ib_vco ring vco
xbuf vdda vssa ring clk_out div_clk gate_en clkbuf

* FEEDBACK PATH
xdiv vdda vssa div_clk p0 p1 p2 p3 p4 div divider
xdtc vdda vssa div fb c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 ib_dtc dtc
xbb vdda vssa refbuf fb t0 t1 t2 t3 t4 t5 sign bbpd

* WIRES BETWEEN BLOCKS
cw_vctrl vctrl vssa 20f $ wire estimate
cw_div div vssa 10f $ wire estimate
cw_fb fb vssa 20f $ wire estimate
cw_refbuf refbuf vssa 20f $ wire estimate
.ends
