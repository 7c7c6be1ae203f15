# LMS: G and K at a word of eight residues

## What failed

At N = 10, F = 0xA000 (eight residues) with the fastest DTC step (1.9 ps, 39.5 fine steps a tap), the LMS let G and K run together to about 16% high while the delay at the word's own codes stayed right. A hop to a word that uses other codes then started with that gain error. The logic bench now has this word at both T8 steps (1.9 ps with 39.5 fine steps a tap, 4.75 ps with 29.5), each followed by a 3% hop up to N = 10, F = 61850, with the gain judged 40 reference cycles after the hop as in R7. The loop's DTC takes the corner's taps in these two cases only. With the bench's usual 33 fine steps a tap at 1.9 ps the word sees K and the case does not show the effect.

On the RTL of commit 6e8c863 with the new cases (tb/run_logic.sh, build/lms8/logic-before):

| Step | Gain after LMS | K after LMS | Gain after the hop |
|---|---|---|---|
| 1.9 ps | 11.01% | 11.39% | 11.01% (fail) |
| 4.75 ps | 0.51% | 0.64% | 0.51% (pass) |

Every other check passed (1 failure of 324 checks).

## Cause

The residues of a word are c + k·2^z (k below 2^(16−z), z the trailing zeros of F). With 990.6 fine steps an output period and 39.5 a tap, the eight residues of F = 0xA000 land 3.135 taps apart, so from c = 0 the taps are 0, 3, 6, ... 21 and never carry differently from one residue to the next. The taps are then exactly 24·r, and the delay error at every code is r·(ΔG_out − 24·ΔK). Any pair on the line ΔG_out = 24·ΔK leaves no error at the sampler, so the word cannot observe K. The count of residues does not decide this. At 4.75 ps the same word gives taps 0, 1, 3, 5, 6, 8, 10, 11, which carry both ways, and K is observed.

Whether the taps lie on a line depends on G/K as well as on the word. On that line the pattern stays straight for every K above the true one, so nothing stops a drift upwards. Below the true K the pattern turns straight at G_out/K = 25.14, which on the line is K = 37.3 (5.6% low). From a start of 33, K can therefore be learned up to about 37.3 and no further.

## Attempts

All LMS bench figures below are from the default seed (4321), sampler noise 2 ps and loop gain 0.95.

1. A bit-serial pass in grainclk_lms replays the tap split of grainclk_frac for the word's residues on the gain and k_ratio in use and holds K where every residue carries the same way. K's steps were summed over 16 cycles and applied with a share of G of (G − (N + α)·s)/K per unit of K, s being the learned slope of the fine count on r, formed by a bit-serial divide and multiply. This makes a K step change the delay by the decorrelated fine count alone, with no part along r. The LMS bench with the two eight-residue cases after the two-residue case (build/lms8/lms-a) gave G 9.69% and K 10.11% high at 1.9 ps (calibration error 0.05 ps). The trace shows K at −5.8% after 512 cycles, 5.8% high after 1,024 and 10.1% high from 1,536 on, so K ran past its value during the acquisition and was then held. The logic bench (build/lms8/logic-a) gave 11.52% after the hop, and at R2's F = 0x4000 K moved to 1.6 to 3.9% high where the old rule held it at 0.00%. With the new case moved to the end of the LMS bench (make-lms-a2.log) the recovery from the lower G limit missed with a calibration error of 1.35 ps.
2. As 1, with K held during the acquisition at every word (build/lms8/lms-b). At 1.9 ps K climbed to 37.43 after the acquisition and stopped there, leaving G 4.97% and K 5.21% low, but a code flipping between taps 21 and 22 gave a calibration error of 4.12 ps. The slow step at F = 0xF000 missed with a gain error of 1.032%, and the slow step with 110 ps of offset with 1.29 ps.
3. As 1, with K applied at once and only its share of G summed (build/lms8/scratch-c). Four misses, all at the slow step or the lower G limit.
4. As 1, with a share of G/K and no slope term (build/lms8/scratch-d). Three misses of the same kind.
5. Seeds 1 to 8 on the four slow-step cases of the LMS bench, and in a second set also its two fast-step cases at N = 19 and N = 10 (build/lms8/sweep). Counting case runs with any miss, the commit 6e8c863 RTL missed in 2 of 32 (2 of 48 in the second set) and attempt 1 in 15 of 32. A copy of attempt 1 with a fixed share of 192 missed in 2 of 32, and a copy with the pass and the fixed share applied at once printed the same figures as commit 6e8c863 in both sets. Halving K's step (13 of 48) and also ending a gear on a reversal of K's window sum (20 of 48) did not help. So the real G/K in the share, not the summing, raises the slow-step gain error from a mean of about 0.85% to about 1.0%, against the bench's 1%. In the traces G and K both climb along the common scale during gears 3 to 6, and with the fixed share the gears end sooner and leave them lower.

## What was taken

Commit 5c5a28f takes the pass of attempt 1 in place of the hold at F[13:0] = 0, and K waits for the end of the acquisition at words of eight residues or fewer. The share stays at 192 applied at once. At words of more than 16 residues nothing changes, and `make lms` (build/lms8/make-lms-final.log) gives the figures of commit 6e8c863 to the digit, except 0.39 ps against 0.37 ps for the calibration error after the hop's commit, where K is now held for 32 cycles after word_load.

On that commit the eight-residue word, run alone in a copy of the LMS bench (build/lms8/sweep/eight_tb.sv), gave:

| RTL | Step | Gain after (%) | K after (%) | Calibration error (ps) |
|---|---|---|---|---|
| commit 6e8c863 | 1.9 ps | 14.72 | 15.37 | 0.05 |
| pass without the acquisition hold | 1.9 ps | 16.77 | 17.53 | 0.11 |
| taken | 1.9 ps | −5.08 | −5.28 | 0.03 |
| commit 6e8c863 | 4.75 ps | −0.46 | −0.55 | 1.43 |
| taken | 4.75 ps | −0.35 | −0.44 | 1.22 |

The same case at the end of the full LMS bench (make-lms-i8.log) ended at −5.78% and −6.02% with a calibration error of 4.37 ps. G dithers across the point where the code of r = 7/8 moves from tap 21 to tap 22, and with K 2.1 fine steps low that code is 2 fine steps late whenever it moves. The calibration error at this word therefore depends on the run. The slow step at this word misses the LMS bench's 1 ps on every RTL tried, from the fixed rounding of its eight codes, so neither case was added to the LMS bench.

The logic bench on the committed RTL (build/lms8/logic-final):

| Case | Gain after LMS | K after LMS | Gain after the hop | K after the hop |
|---|---|---|---|---|
| 1.9 ps | −3.44% | −3.68% | −3.44% (listed miss) | −3.68% |
| 4.75 ps | 0.69% | 0.90% | 0.70% (pass) | 0.90% |

At R2's F = 0x4000 (four residues, 3.19 ps) the true pattern sits just inside the point where its taps turn straight. The pass sees K there while G is high, and K ended 0.71 to 1.23% high with the gain 0.52 to 1.01% high, where the old rule held K at 0.00% and the gain at −0.13%. That case judges the phase spread, not the gain.

`yosys` (read_slang, synth of grainclk_ctrl) ran without a message. The controller went from 17,415 to 18,527 generic cells and from 1,040 to 1,179 flops (build/lms8/synth). Attempt 1 took 19,884 cells and 1,375 flops.

## Open

- The fast-step case misses by 3.4% after the hop. No rule on the word can do better, because the word does not observe K at all near its true value; only a K learned at an earlier word, or codes that probe other taps, would help.
- The share of G in a K step still uses 192 for G/K. The real ratio was built (attempt 1) and raised the slow-step bias past the LMS bench's 1%, so the bias along the common scale has to be lowered first.
