# DTC calibration

grainclk_lms (rtl/grainclk_lms.sv) learns the DTC gain G (fine steps per reference period), the tap ratio K (fine steps per coarse tap) and the sampler trim. It runs on the falling reference edge through the kit's clock gate (sky130_fd_sc_hd__dlclkp), one decision a reference cycle. At that edge it captures the sampler's decision together with the residue r and the fine count of the edge the decision judged, and the update from them has the whole reference period that follows. G does not depend on the word, so it is kept per reference period. The word path (rtl/grainclk_word.sv) forms the datapath's gain = G·64/(N + α) bit-serially at every commit, in PRESET and again and again during a burst, and sends it with N and F, so the gain always belongs to the word it is used with. grainclk_reciprocal forms K's reciprocal on the same gated clock and hands K and its reciprocal to the datapath together.

The LMS learns in bursts, which the sequencer opens after lock, after every hop's re-lock and every 131,072 reference cycles in lock. A burst after lock or a hop runs the whole schedule from the acquisition gear. A timer burst resumes at the last gear. The burst ends once the last gear has held for four windows (`settled`), and the clock of the LMS, its replica, the trim and the reciprocal is then gated off, so G, K and the trim hold still between bursts.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk, rst_n | input | 1 | the gated falling-edge clock, asynchronous reset (active low) |
| run | input | 1 | learn, from the sequencer (a burst) |
| resume | input | 1 | taken as run rises: 1 continues at the last gear |
| n_int, f_frac | input | 5, 16 | the running word, for the replica's gain and the observability check |
| sign_in | input | 1 | sampler decision, 1 when fb is early |
| edge_residue | input | 16 | residue of the code in the DTC, 0.16, from grainclk_frac |
| edge_fine | input | 6 | fine count of the same code |
| g_value | output | 20 | G, 14.6 (DTC_GAIN reads its whole fine steps) |
| k_ratio | output | 12 | K's top 12 bits, 6.6, to grainclk_reciprocal |
| k_readback | output | 16 | K, 6.10 (DTC_RATIO) |
| trim | output | 6 | sampler trim code, 32 at mid-scale |
| cal_failed | output | 1 | the trim or G sits at a limit |
| settled | output | 1 | the last gear has held for four windows; high until the next burst |

## Learning rule

The detector error of an edge is the DTC error seen through the loop's error transfer 1 − H. The regressors therefore pass through a replica of the loop before they meet the sign:

- a(k+1) = a(k) + kp·e(k) + ki·Σe, with e = x − a the filtered regressor
- kp = c/64 and ki = c/1024, with c standing for 39·(N + α)/32 as a sum of two powers of two, 2^(3+h) + 2^(2+l), chosen from the word (12, 16, 20 or 24, within −13% and +15% of the loop), so the replica follows the pump code N as the loop does with shifts and adds alone

This is the model's replica of a type-II loop with C2 left out. It passes no constant. The residues' mean follows from the word, so r less that mean is exact without a running mean, and the fine count is taken less half a tap.

Two parameters are learned from two regressors:

- G from x = r − mean. An early edge (sign 1) with a positive filtered regressor means too little delay, so G rises by μ·x.
- The common scale of G and K from the fine count. Scaling G and K by the same fraction leaves the tap count alone and changes only the fine part of the delay, so the fine count is its own regressor there. Each K step of ΔK moves G by 192·ΔK (192 stands for G/K, 143 at ss to 266 at ff).

The decorrelation slope of the earlier fb-clocked LMS, which took the fine count's part along r out of its regressor, is not built in the burst LMS. Without it the T8 case at the 1.9 ps step reads −0.78% against 1% in the logic bench (it read −0.78% with the slope in a trial of the same RTL), and the eight-residue word stays a listed miss.

The sign-error equilibrium is the same whatever the mixing: E[sign·x_r] = 0 and E[sign·x_fine] = 0. The mixing only sets how fast and how stably it is reached. G/K is taken as 192 in the K step's share of G.

## Where K is held

The accumulator has no dither, so a word visits exactly the residues c + k·2^z (k below 2^(16−z)), z being the trailing zeros of F and c the low z bits of the residue at the word's start. Where the taps of these residues lie on a straight line in r, so does the fine count, and the delay error at every code is r·(ΔG_out − s_t·ΔK), s_t being the taps per unit r. G and K can then move together along ΔG_out = s_t·ΔK without any error reaching the sampler. At F = 0x8000 they drifted by about 20% (note "lms: G and K drift together at a two-residue word"), and at N = 10, F = 0xA000 with a 1.9 ps step and 39.5 fine steps a tap by about 16% (note "lms: G and K at a word of eight residues"). The count of residues does not decide it. The same word at a 4.75 ps step and 29.5 fine steps a tap gives taps 0, 1, 3, 5, 6, 8, 10, 11, and K is observed.

The taps lie on a line exactly when each step from one residue to the next carries over a tap boundary the same way. The LMS tests this on the data it captures. The residue steps by F, or by F − 1 where it wraps, and on a line every step of one kind moves the fine count alike, give or take its rounding, while a step that crosses one more tap moves it by K more. Each pass of 16 decisions compares the fine-count steps of each kind to within 8 fine steps, and K learns while the last pass found two different steps of one kind. A word of 32 residues or more steps by less than a tap and crosses more than one, so K always learns there. K is held at an integer word. G learns alone against the held K.

At words of eight residues or fewer K also waits for the end of the acquisition. While G is far off, its error leaks into K's sign correlation, and at F = 0xA000 with the 1.9 ps step it carried K past the point where the word stops seeing it, after which K was held 10% high. Learned after the acquisition, K climbs from its start only until the taps turn straight, which bounds what the word leaves. At that word K stopped at 37.4 against the true 39.5 in a copy of the LMS bench, and the logic bench (tb/run_logic.sh on commit 5c5a28f, build/lms8/logic-final) ended with the gain 3.44% low, which the bench lists as a miss. On the burst LMS the same case ends 4.14% low (logic bench on commit 53cc27b).

## Start and gear schedule

| Item | Value |
|---|---|
| start after reset | G = 6,500, K = 33.0, trim 32 |
| G range | 3,000 to 14,000 fine steps per reference period |
| K range | 20.0 to 62.0 |
| step at gear g | G: 2^(3−g) fine steps per unit filtered regressor. K: 2^(−g) per unit of (fine − half a tap)/64 after the replica |
| gears | 0 to 9, so the last G step is 1/64 fine step per unit regressor |
| window | 256 decisions |
| trim integrator | one code per 16 net decisions of one sign |

The calibration runs in three phases after enable:

| Phase | What moves | Ends |
|---|---|---|
| acquisition (gear 0) | G, K and the trim | a window whose sum of signed G regressors turns against the previous window's, or 16 windows |
| trim | the trim alone | the first reversal of the trim's direction, or 8 windows |
| gears 1 to 9 | G, K and the trim | each gear ends at a reversal between windows or after 4 windows; gear 9 stays |

The bound from enable to the last gear is 16 + 8 + 9 × 4 = 60 windows, 15,360 reference cycles (307 µs at 50 MHz), counting decisions in which LMS may move. It holds again from the last time G left a limit, because a G limit sends the calibration back to the acquisition. In the bench the last gear came after 4,882 to 10,954 cycles.

The trim runs during the acquisition, but a trim limit there is neither a failure nor a freeze. A gain far from its value gives an error pattern of hundreds of ps, which shifts the sampler's median far enough to carry the trim to a limit, and the trim comes back as G closes in (note "lms: trim driven to its limit by the acquisition"). The trim phase follows, so the finer gears start from a trimmed sampler.

## Limits and the failure flag

- G is clamped at its limits, so only inward updates pass there. The G flag rises when G reaches a limit and falls once G is 64 fine steps inside, so single updates stepping off the limit do not make it chatter.
- While G is flagged, K learns alone (G takes no share of its steps) and the calibration returns to the acquisition, so G leaves the limit with large steps once the conditions allow.
- cal_failed is set while G is flagged, or while the trim sits at 0 or 63 after the acquisition. In the second case G and K hold still, because a trim at its limit leaves an offset that the sign cannot see past (design review, R5).
- K is clamped at 20 and 62 without a flag.

## Trim

The trim integrator counts decisions, up for zeros and down for ones, and moves the trim one code each time the count reaches ±16. A one means fb was early, so the threshold sits too late and the code must go down (bbpd: the threshold rises with the code). It runs in every phase after enable. In the trim phase it works alone, and its first reversal shows that ones and zeros have become equally frequent.

## Gain divide

gain = 64·G/(N + α) is formed by restoring division, one quotient bit a cycle, from G with four fractional bits. word_load restarts it with the new word, and it runs again whenever it ends, so gain follows G about 19 cycles behind. G below 32·(N + α) keeps the quotient within 17 bits, which the G range guarantees for N of 10 or more. In the hop case of the bench the new gain was out 18 cycles after word_load.

## Bench

tb/lms_tb.sv (`make lms`) runs grainclk_frac and grainclk_lms in Icarus around a discrete-time loop in real arithmetic, one reference cycle a step. The DTC delays code (tap, fine) by (K·tap + fine) true fine steps, and the detector sees the DTC error less the loop's advance. The loop is type II with the filter's 8 MHz pole, crossing over at about 2.7 MHz with 60° of margin at 1 GHz, its gains in proportion to N (0.95 of the replica's by default). The sampler reads 1 when the error plus seeded Gaussian noise (2 ps rms) lies below its threshold, which is the offset moved by 4 ps a trim code from mid-scale. Each case starts from reset and runs 200 cycles before enable.

The calibration error is the DTC error less its fine rounding, so it holds what G and K leave. Its peak about its mean over the 2,048 cycles after the bound must stay within 1 ps, the share of the spur budget left beside DTC INL (architecture, Budgets). The gain error is G against the true 20 ns / fine step.

The figures below are from `make lms` on commit 85e0622, with the two-residue row from commit e4c0783 (run build/lmsfix-lms1). `make lms` on commit 5c5a28f (build/lms8/make-lms-final.log) printed the same figures, except 0.39 ps for the calibration error after the hop's commit, where K is now held for 32 cycles after word_load. They come from Icarus around the bench's own discrete-time loop (neither the model nor the schematic). Errors after LMS are means over the 2,048 cycles after the bound, and the last column counts cycles from enable (from the change of conditions in the recovery cases).

| Case | Word (N, F) | Fine step (ps) | Offset (ps) | Gain error before (%) | Gain error after (%) | K error after (%) | Calibration error (ps) | Last gear at (cycles) |
|---|---|---|---|---|---|---|---|---|
| fastest fine step (ff) | 19, 0xF000 | 1.90 | 0 | −38.25 | 0.079 | 0.05 | 0.25 | 9,906 |
| slowest fine step (ss) | 19, 0xF000 | 4.75 | 0 | 54.38 | 0.835 | 0.79 | 0.76 | 7,020 |
| typical fine step (tt) | 19, 0xF000 | 3.10 | 0 | 0.75 | −0.304 | −0.26 | 0.33 | 5,516 |
| fastest fine step at N = 10 | 10, 0x4CCD | 1.90 | 0 | −38.25 | −0.030 | −0.03 | 0.22 | 7,558 |
| slowest fine step at N = 10 | 10, 0x4CCD | 4.75 | 0 | 54.38 | −0.297 | −0.27 | 0.50 | 7,182 |
| two residues (ff) | 10, 0x8000 | 1.90 | 0 | −38.25 | −15.52 | −16.46 (held) | 0.24 | 6,878 |
| near-integer word, gain high (R6) | 19, 0x028F | 3.30 | 0 | 7.25 | −0.279 | −0.24 | 0.30 | 7,636 |
| near-integer word, gain low (R6) | 19, 0x028F | 2.90 | 0 | −5.75 | −0.048 | −0.04 | 0.28 | 8,738 |
| hop, first word (R7) | 19, 0xF000 | 3.10 | 0 | 0.75 | −0.238 | −0.20 | 0.34 | 6,822 |
| hop, after the commit | 19, 0x5700 | 3.10 | 0 | | −0.244 | −0.21 | 0.37 | |
| sampler offset 50 ps | 19, 0xF000 | 3.10 | 50 | 0.75 | −0.257 | −0.22 | 0.31 | 8,006 |
| sampler offset 110 ps | 19, 0xF000 | 3.10 | 110 | 0.75 | −0.033 | 0.01 | 0.38 | 6,184 |
| slowest fine step, offset 110 ps | 19, 0xF000 | 4.75 | 110 | 54.38 | 0.794 | 0.74 | 0.78 | 7,252 |
| fastest fine step, offset −110 ps | 19, 0xF000 | 1.90 | −110 | −38.25 | −0.203 | −0.20 | 0.12 | 9,514 |
| sampler offset 150 ps (cannot succeed) | 19, 0xF000 | 3.10 | 150 | 0.75 | 0.921 | 2.27 | | flagged, trim 0, G and K held |
| G at its upper limit, then back | 19, 0xF000 | 1.30, then 1.90 | 0 | −57.75 | −0.003 | −0.07 | 0.40 | 10,954 |
| G at its lower limit, then back | 19, 0xF000 | 7.50, then 4.75 | 0 | 143.75 | 0.889 | 0.85 | 0.77 | 7,026 |
| trim at its lower limit, then back | 19, 0xF000 | 3.10 | 150, then 50 | 0.75 | −0.170 | −0.12 | 0.35 | 4,882 |
| trim at its upper limit, then back | 19, 0xF000 | 3.10 | −150, then −50 | 0.75 | −0.203 | −0.15 | 0.35 | 5,650 |

The log ends with `failures = 0`, and the run takes about 75 s. In the hop case the new gain was out 18 cycles after word_load and 0.248 % below G/(N + α) of the true DTC, where G itself was 0.257 % low. In the recovery cases G left its limit 105 (upper) and 51 (lower) cycles after the fine step moved, and the trim 18 cycles after the offset moved. In the case that cannot succeed G moved in the acquisition, as allowed, and held still once the trim was judged at its limit.

A copy of the module with the replica's advance held at zero (a scratch build on commit 7adab02, not kept) shows why the replica is there. At N = 19, F = 655 G ran from 7.25 % high to 54.2 % high, and from 5.75 % low to its lower limit (56.5 % low, cal_failed), while the same copy settled at F = 0xF000 with a gain error of −0.29 %. The bench's two near-integer cases fail on such a copy.

The two-residue case is not held to a gain error. One code cannot tell G from K, so K keeps its start of 33 and G settles where that one code is right. At the fast corner this leaves the gain 15.52% low, and a hop from such a word would start with that error until K is learned at the next word. Before the hold the same case ended with G 18.23% and K 19.22% high.

The eight-residue word N = 10, F = 0xA000 is not in this bench. Run alone in a copy of it (build/lms8/sweep/eight_tb.sv) on commit 5c5a28f, the fast step ended with G 5.08% and K 5.28% low and a calibration error of 0.03 ps, against 14.72% and 15.37% high on commit 6e8c863. Run after the other cases it ended 5.78% and 6.02% low with 4.37 ps, because G dithers across the point where the code of r = 7/8 moves to the next tap while K is 2 fine steps low. The slow step at this word misses the 1 ps on every RTL tried (1.43 ps on commit 6e8c863, 1.22 ps on commit 5c5a28f), from the fixed rounding of its eight codes. The logic bench runs both steps (note "lms: G and K at a word of eight residues").

At F = 0xF000 the 16 residues give 16 codes whose rounding errors are fixed, and sign-error LMS settles where the rounded pattern is balanced. This leaves G and K off together by up to 0.9 % at the slow step, along the common scale, which moves the delay by less than a third of a fine step. With the fine rounding removed from the bench's DTC (a scratch copy of the bench on commit 7adab02, not kept) the slow case settled with G 0.010 % low and K within 0.01 %.

The bench takes the loop gain, the seed and the sampler noise as plusargs (`+loop=`, `+seed=`, `+noise=`). Runs of commit 85e0622 with other values, outside `make lms`:

| Run | Worst calibration error (ps) | Worst gain error (%) | Last gear at (cycles) | Misses |
|---|---|---|---|---|
| default (loop 0.95, seed 4321, 2 ps) | 0.78 | 0.889 | 4,882 to 10,954 | 0 |
| loop gain 0.65 of the replica's | 0.77 | 0.930 | 4,882 to 8,798 | 0 |
| loop gain 1.4 of the replica's | 0.77 | 0.915 | 5,394 to 9,806 | 0 |
| seed 99, noise 4 ps | 0.96 | 0.875 | 4,640 to 10,278 | 0 |
| seed 7, noise 1 ps | 0.87 | 1.104 | 4,882 to 8,740 | 2 |

The worst gain error leaves out the two-residue case. The two misses of the last run are the gain errors of the slow step at F = 0xF000 (1.104 %) and of the recovery to it from the lower limit (1.066 %), against the bench's 1 %. Their calibration errors were 0.75 and 0.79 ps. With less noise the fixed rounding pattern weighs more in the sign, which is the bias described above.

The bench was also run against modified copies of the module on commit 85e0622, kept outside the repository:

| Modified copy | Misses | Cases that caught it |
|---|---|---|
| trim moved the wrong way | 66 | almost every case |
| sign of the G step reversed | 56 | almost every case |
| K steps without G's share | 31 | most converging cases |
| no freeze at a trim limit | 4 | offset 150 ps (G and K moved), recovery from both trim limits |
| slope held at zero (no decorrelation) | 3 | two residues (K and G to their limits), none on commit e4c0783 |
| no gear change on a reversal | 2 | offset 150 ps (G and K still moving in the long acquisition), lower G limit (gain error 1.011 %) |
| G flag released at the limit itself | 2 | recovery from both G limits (flag chattering after the step moved) |
| replica's advance held at zero | 5 | both near-integer cases (gain errors 11.3 % and −55.0 %), recovery from the lower trim limit (gain error −1.128 %) |

## Synthesis

`make synth` (read_slang and synth of grainclk_ctrl) ran without a message on commit e4c0783. `yosys -q -p "read_slang rtl/*.sv; hierarchy -top grainclk_ctrl; synth -top grainclk_ctrl"` ran without a message on commit 5c5a28f, and the pass took grainclk_ctrl from 17,415 to 18,527 generic cells and from 1,040 to 1,179 flops (build/lms8/synth). The figures below were taken before the K hold was added.

`yosys -p "read_slang rtl/grainclk_lms.sv rtl/grainclk_frac.sv; synth -top grainclk_lms"` (Yosys 0.69) reads the module with no warnings from the front end and gives 6,133 generic cells, 518 of them flops. Mapped with dfflibmap and abc onto sky130_fd_sc_hd (typical library, no timing constraint, no placement) the cells add up to 45,258 µm², about twice the architecture's estimate for the whole logic. How it divides between the parts has not been measured.

A rough timing check was made the same way with the ss_100C_1v60 library (abc with a 10 ns target) and OpenSTA, with the fb clock at 10 ns, 1 ns of input and output delay, ideal clocks, no wire load and no resizing. The worst setup slack was −16.5 ns, against −36.7 ns before the regressor and step registers were added, and −22.5 ns for grainclk_frac in the same check. Generic synthesis builds its adders as ripple chains, so this says little about what the flow will reach. The flow has not been run on the module, so neither its area in the core nor its timing is known.
