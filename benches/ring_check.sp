grainclk ring at the loop preset, read after its bias filter has settled

* Corner header, cell netlists and the run's parameters (vdd, band, vctrl, run
* length), written by grainclk/loop.py into the run folder.
.include loop_setup.inc
.func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}

* SUPPLY AND BIAS
vsup vdda 0 {vdd}
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
* pump and DTC bias inputs, as their mirrors load biasgen in the loop
xcpl ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdtl ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5

* CONTROL AND BAND
vctl vctrl_src 0 {vctrl}
rctl vctrl_src vctrl 1k
vb0 b0 0 {vdd*bit(band, 1)}
vb1 b1 0 {vdd*bit(band, 2)}
vb2 b2 0 {vdd*bit(band, 4)}
vb3 b3 0 {vdd*bit(band, 8)}

* RING, BUFFER AND LOADS
xvco vdda 0 vctrl b0 b1 b2 b3 ib_vco ring vco
xbuf vdda 0 ring clk div_clk vdda clkbuf
cload clk 0 200f
* the divider's clock input, about 25 fF of TSPC gates behind the buffer's tap
cdivl div_clk 0 25f

* The ring starts from its operating point, which is balanced, so one node is
* held low at the start to kick it. It is read over the end of the run, and
* every node the loop starts from is taken at the last instant, so that
* together they are one state of the ring.
.ic v(xvco.ring1)=0
.csparam stop={stop}
.csparam window={window}

.control
set num_threads=1
option noinit
tran 20p $&stop 0 20p
let half = v(vdda)[0]/2
let start = $&stop - $&window
meas tran span trig v(clk) val=half rise=1 td=start targ v(clk) val=half rise=41 td=start
meas tran gf_at find v(xvco.gf) at=$&stop
echo "ring_span = $&span"
echo "ring_gf = $&gf_at"
meas tran vp_at find v(xvco.vp) at=$&stop
meas tran vn_at find v(xvco.vn) at=$&stop
meas tran out_at find v(ring) at=$&stop
meas tran ring1_at find v(xvco.ring1) at=$&stop
meas tran ring2_at find v(xvco.ring2) at=$&stop
meas tran g1_at find v(xbuf.g1) at=$&stop
meas tran n1_at find v(xbuf.n1) at=$&stop
meas tran n2_at find v(xbuf.n2) at=$&stop
meas tran n4_at find v(xbuf.n4) at=$&stop
meas tran clk_at find v(clk) at=$&stop
meas tran div_clk_at find v(div_clk) at=$&stop
meas tran sv_at find v(xvco.sv) at=$&stop
meas tran sa_at find v(xvco.sa) at=$&stop
meas tran sb_at find v(xvco.sb) at=$&stop
meas tran sc_at find v(xvco.sc) at=$&stop
meas tran sq_at find v(xvco.sq) at=$&stop
meas tran tp0_at find v(xvco.tp0) at=$&stop
meas tran tp1_at find v(xvco.tp1) at=$&stop
meas tran tp2_at find v(xvco.tp2) at=$&stop
meas tran tn0_at find v(xvco.tn0) at=$&stop
meas tran tn1_at find v(xvco.tn1) at=$&stop
meas tran tn2_at find v(xvco.tn2) at=$&stop
echo "ring_vp = $&vp_at"
echo "ring_vn = $&vn_at"
echo "ring_out = $&out_at"
echo "ring_ring1 = $&ring1_at"
echo "ring_ring2 = $&ring2_at"
echo "ring_g1 = $&g1_at"
echo "ring_n1 = $&n1_at"
echo "ring_n2 = $&n2_at"
echo "ring_n4 = $&n4_at"
echo "ring_clk = $&clk_at"
echo "ring_div_clk = $&div_clk_at"
echo "ring_sv = $&sv_at"
echo "ring_sa = $&sa_at"
echo "ring_sb = $&sb_at"
echo "ring_sc = $&sc_at"
echo "ring_sq = $&sq_at"
echo "ring_tp0 = $&tp0_at"
echo "ring_tp1 = $&tp1_at"
echo "ring_tp2 = $&tp2_at"
echo "ring_tn0 = $&tn0_at"
echo "ring_tn1 = $&tn1_at"
echo "ring_tn2 = $&tn2_at"
meas tran plate00 find v(xvco.bp0_0) at=$&stop
meas tran plate01 find v(xvco.bp0_1) at=$&stop
meas tran plate02 find v(xvco.bp0_2) at=$&stop
meas tran plate10 find v(xvco.bp1_0) at=$&stop
meas tran plate11 find v(xvco.bp1_1) at=$&stop
meas tran plate12 find v(xvco.bp1_2) at=$&stop
meas tran plate20 find v(xvco.bp2_0) at=$&stop
meas tran plate21 find v(xvco.bp2_1) at=$&stop
meas tran plate22 find v(xvco.bp2_2) at=$&stop
meas tran plate30 find v(xvco.bp3_0) at=$&stop
meas tran plate31 find v(xvco.bp3_1) at=$&stop
meas tran plate32 find v(xvco.bp3_2) at=$&stop
echo "ring_plate00 = $&plate00"
echo "ring_plate01 = $&plate01"
echo "ring_plate02 = $&plate02"
echo "ring_plate10 = $&plate10"
echo "ring_plate11 = $&plate11"
echo "ring_plate12 = $&plate12"
echo "ring_plate20 = $&plate20"
echo "ring_plate21 = $&plate21"
echo "ring_plate22 = $&plate22"
echo "ring_plate30 = $&plate30"
echo "ring_plate31 = $&plate31"
echo "ring_plate32 = $&plate32"
.endc
.end
