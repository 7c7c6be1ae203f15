* Datapath inputs shared by the loop decks: the bridges into Icarus and the
* word, gain, K and reciprocal held as logic levels from the run's parameters.

* CLOCKS INTO THE DATAPATH
* The Icarus shim passes no output until the datapath has seen a clock edge,
* and none at all if reset ends first. A pulse on the fb clock input while
* reset is asserted starts it. Reset holds every flop but the accumulator and
* the N registers, which take the word on that edge, as they do on every fb
* edge under reset, so the datapath starts exactly as from reset.
vkick kick 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0)
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
abridge_in [fb rst_n kick] [fb_raw_d rst_n_d kick_d] to_logic
.model start_or d_or(rise_delay=1p fall_delay=1p)
astart [fb_raw_d kick_d] fb_d start_or

* HELD WORD
ven s_en 0 {vdd*frac_en}
vn4 s_n4 0 {vdd*bit(n_int, 16)}
vn3 s_n3 0 {vdd*bit(n_int, 8)}
vn2 s_n2 0 {vdd*bit(n_int, 4)}
vn1 s_n1 0 {vdd*bit(n_int, 2)}
vn0 s_n0 0 {vdd*bit(n_int, 1)}
vf15 s_f15 0 {vdd*bit(f_frac, 32768)}
vf14 s_f14 0 {vdd*bit(f_frac, 16384)}
vf13 s_f13 0 {vdd*bit(f_frac, 8192)}
vf12 s_f12 0 {vdd*bit(f_frac, 4096)}
vf11 s_f11 0 {vdd*bit(f_frac, 2048)}
vf10 s_f10 0 {vdd*bit(f_frac, 1024)}
vf9 s_f9 0 {vdd*bit(f_frac, 512)}
vf8 s_f8 0 {vdd*bit(f_frac, 256)}
vf7 s_f7 0 {vdd*bit(f_frac, 128)}
vf6 s_f6 0 {vdd*bit(f_frac, 64)}
vf5 s_f5 0 {vdd*bit(f_frac, 32)}
vf4 s_f4 0 {vdd*bit(f_frac, 16)}
vf3 s_f3 0 {vdd*bit(f_frac, 8)}
vf2 s_f2 0 {vdd*bit(f_frac, 4)}
vf1 s_f1 0 {vdd*bit(f_frac, 2)}
vf0 s_f0 0 {vdd*bit(f_frac, 1)}
vg16 s_g16 0 {vdd*bit(gain_code, 65536)}
vg15 s_g15 0 {vdd*bit(gain_code, 32768)}
vg14 s_g14 0 {vdd*bit(gain_code, 16384)}
vg13 s_g13 0 {vdd*bit(gain_code, 8192)}
vg12 s_g12 0 {vdd*bit(gain_code, 4096)}
vg11 s_g11 0 {vdd*bit(gain_code, 2048)}
vg10 s_g10 0 {vdd*bit(gain_code, 1024)}
vg9 s_g9 0 {vdd*bit(gain_code, 512)}
vg8 s_g8 0 {vdd*bit(gain_code, 256)}
vg7 s_g7 0 {vdd*bit(gain_code, 128)}
vg6 s_g6 0 {vdd*bit(gain_code, 64)}
vg5 s_g5 0 {vdd*bit(gain_code, 32)}
vg4 s_g4 0 {vdd*bit(gain_code, 16)}
vg3 s_g3 0 {vdd*bit(gain_code, 8)}
vg2 s_g2 0 {vdd*bit(gain_code, 4)}
vg1 s_g1 0 {vdd*bit(gain_code, 2)}
vg0 s_g0 0 {vdd*bit(gain_code, 1)}
vk11 s_k11 0 {vdd*bit(k_code, 2048)}
vk10 s_k10 0 {vdd*bit(k_code, 1024)}
vk9 s_k9 0 {vdd*bit(k_code, 512)}
vk8 s_k8 0 {vdd*bit(k_code, 256)}
vk7 s_k7 0 {vdd*bit(k_code, 128)}
vk6 s_k6 0 {vdd*bit(k_code, 64)}
vk5 s_k5 0 {vdd*bit(k_code, 32)}
vk4 s_k4 0 {vdd*bit(k_code, 16)}
vk3 s_k3 0 {vdd*bit(k_code, 8)}
vk2 s_k2 0 {vdd*bit(k_code, 4)}
vk1 s_k1 0 {vdd*bit(k_code, 2)}
vk0 s_k0 0 {vdd*bit(k_code, 1)}
vr7 s_r7 0 {vdd*bit(reciprocal_code, 128)}
vr6 s_r6 0 {vdd*bit(reciprocal_code, 64)}
vr5 s_r5 0 {vdd*bit(reciprocal_code, 32)}
vr4 s_r4 0 {vdd*bit(reciprocal_code, 16)}
vr3 s_r3 0 {vdd*bit(reciprocal_code, 8)}
vr2 s_r2 0 {vdd*bit(reciprocal_code, 4)}
vr1 s_r1 0 {vdd*bit(reciprocal_code, 2)}
vr0 s_r0 0 {vdd*bit(reciprocal_code, 1)}
aword [s_en s_n4 s_n3 s_n2 s_n1 s_n0 s_f15 s_f14 s_f13 s_f12 s_f11 s_f10 s_f9 s_f8 s_f7 s_f6
+ s_f5 s_f4 s_f3 s_f2 s_f1 s_f0 s_g16 s_g15 s_g14 s_g13 s_g12 s_g11 s_g10 s_g9 s_g8 s_g7 s_g6
+ s_g5 s_g4 s_g3 s_g2 s_g1 s_g0 s_k11 s_k10 s_k9 s_k8 s_k7 s_k6 s_k5 s_k4 s_k3 s_k2 s_k1 s_k0
+ s_r7 s_r6 s_r5 s_r4 s_r3 s_r2 s_r1 s_r0]
+ [d_en d_n4 d_n3 d_n2 d_n1 d_n0 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5
+ d_f4 d_f3 d_f2 d_f1 d_f0 d_g16 d_g15 d_g14 d_g13 d_g12 d_g11 d_g10 d_g9 d_g8 d_g7 d_g6 d_g5
+ d_g4 d_g3 d_g2 d_g1 d_g0 d_k11 d_k10 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0
+ d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0] to_logic
