grainclk fractional datapath in ngspice through d_cosim and Icarus

* The word is N = 19, F = 0xF000 (the loop's starting word), with a gain of
* 334.390625 fine steps per output period (6667 per reference period, a 3 ps
* fine step) and K = 33.25 fine steps per tap. Run from the repository root after the
* Icarus build of build/rtl/grainclk_frac.vvp.

.param vdd = 1.8
.param edge = 80p

* CLOCKS AND CONTROLS
* fb_clk runs at 50 MHz from 11.5 ns, and five of its edges fall under reset.

vdd vdd 0 {vdd}
vfb fb_clk 0 pulse(0 {vdd} 11.5n {edge} {edge} 9.92n 20n)
vreset rst_n 0 pulse(0 {vdd} 105n {edge} {edge} 10u 20u)

* INPUT BRIDGES

* The bridge's own delay defaults to 1 ns, so it is set to the least allowed.
.model to_logic adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1p fall_delay = 1p)
abridge_in [fb_clk rst_n] [fb_clk_d rst_n_d] to_logic

* Static inputs tie to two constant digital nodes.
.model logic_one d_pullup
.model logic_zero d_pulldown
aone one logic_one
azero zero logic_zero

* FRACTIONAL DATAPATH
* Ports in declaration order, every vector MSB first: fb_clk, rst_n,
* frac_en = 1, n_int = 19, f_frac = 0xF000, gain = 0x05399, k_ratio = 0x850
* and k_reciprocal = 123 (0x7B) in, then ratio, coarse, fine, edge_residue
* and edge_fine out. The output delay stands for the flops' clock-to-output
* time.

.model frac_logic d_cosim simulation = "ivlng" sim_args = ["build/rtl/grainclk_frac.vvp"]
+ delay = 0.4n

afrac [fb_clk_d rst_n_d one
+      one zero zero one one
+      one one one one zero zero zero zero zero zero zero zero zero zero zero zero
+      zero zero one zero one zero zero one one one zero zero one one zero zero one
+      one zero zero zero zero one zero one zero zero zero zero
+      zero one one one one zero one one]
+     [ratio4 ratio3 ratio2 ratio1 ratio0
+      coarse4 coarse3 coarse2 coarse1 coarse0
+      fine5 fine4 fine3 fine2 fine1 fine0
+      residue15 residue14 residue13 residue12 residue11 residue10 residue9 residue8
+      residue7 residue6 residue5 residue4 residue3 residue2 residue1 residue0
+      edge_fine5 edge_fine4 edge_fine3 edge_fine2 edge_fine1 edge_fine0]
+     frac_logic

* OUTPUT BRIDGES

.model to_analog dac_bridge(out_low = 0 out_high = {vdd} t_rise = {edge} t_fall = {edge})
abridge_out [ratio4 ratio3 ratio2 ratio1 ratio0
+            coarse4 coarse3 coarse2 coarse1 coarse0
+            fine5 fine4 fine3 fine2 fine1 fine0]
+           [r4 r3 r2 r1 r0
+            c4 c3 c2 c1 c0
+            f5 f4 f3 f2 f1 f0]
+           to_analog

.control
set num_threads = 1
option noinit
tran 20n 1.52u 0 50p

* ONE SAMPLE A PERIOD
* linearize resamples on the 20 ns output step, 8.5 ns after each fb edge.
* Samples 12 to 75 cover 64 periods from the seventh fb edge after reset.
let ratio_value = (16 * v(r4) + 8 * v(r3) + 4 * v(r2) + 2 * v(r1) + v(r0)) / vdd
let tap_value = (16 * v(c4) + 8 * v(c3) + 4 * v(c2) + 2 * v(c1) + v(c0)) / vdd
let fine_value = (32 * v(f5) + 16 * v(f4) + 8 * v(f3) + 4 * v(f2) + 2 * v(f1) + v(f0)) / vdd
let code_value = 33.25 * tap_value + fine_value

* OUTPUT DELAY
* Ratio bit 0 first falls when the ratio steps from 19 to 20. The fb edge
* before it crosses mid-rail 40 ps after each pulse start (11.5 ns + k 20 ns).
meas tran ratio_fall when v(r0) = 0.9 fall = 1
let fb_edge = floor((ratio_fall - 11.54n) / 20n) * 20n + 11.54n
let output_delay_ns = (ratio_fall - fb_edge) * 1e9
echo "output_delay_ns = $&output_delay_ns"

linearize ratio_value code_value
let ratio_samples = ratio_value[12,75]
let code_samples = code_value[12,75]
let steps = ratio_samples[1,63] - ratio_samples[0,62]
let ratio_changes = mean(abs(steps) gt 0.5) * length(steps)

* PRINT FIGURES
let ratio_mean = mean(ratio_samples)
let ratio_target = 19 + 61440 / 65536
let code_mean = mean(code_samples)
let code_target = 334.390625 * 7.5 / 16
echo "ratio_changes = $&ratio_changes"
echo "ratio_mean = $&ratio_mean"
echo "ratio_target = $&ratio_target"
echo "code_mean = $&code_mean"
echo "code_target = $&code_target"
.endc

.end
