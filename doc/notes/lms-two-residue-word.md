# LMS: G and K drift together at a two-residue word

## What failed

Logic bench, `signoff sim signoff/grainclk.toml logic` (tb/run_logic.sh with rtl/grainclk_lms.sv), case "R7 gain after a hop from F 0x8000". With a DTC 3% slower than the LMS start (3.19 ps fine step, 33 fine steps a tap), the loop calibrated at N = 14, F = 0x8000 for 10,248 periods and ended with G 19.55% low and K 21.07% low. The 3% hop to N = 14, F = 61276 then started with the gain 19.55% low, against the 1% the case allows.

## Cause

At F = 0x8000 the residue takes two values, 0 and 0.5, so only the delay at one code is observed. The run shows G and K moving together by about 20% while the detector error stayed between -5.4 and -0.7 ps. Scaling G and K by one factor keeps the tap of that code and moves its fine count by under one step, so the sampler sees no error and nothing pulls the pair back. The same run at F = 0x4000 (four residues) ended 3.75 to 4.10% high, and at F = 0x3C00 (64 residues) 0.16% low, where a hop kept it (0.16% low after the commit). The first run, before the LMS took its pipeline stages, gave the same miss (19.29% low).

## Fix

The accumulator is first order and has no dither, so a word visits exactly 65536 / 2^z residues, z being the number of trailing zeros of F. grainclk_lms now takes a flag at word_load when F[13:0] is zero (four residues or fewer). While it is set, the K step and G's share of it are dropped, and G learns alone against the last K. The next word_load clears it, so K learns again at the next word with more residues. The LMS bench and the logic bench were run on commit e4c0783.

| Run | Case | Before the fix | After the fix |
|---|---|---|---|
| logic, build/signoff/lmsfix-logic1 | R7 gain after a hop from F 0x8000 | 19.55% low | 0.23% low (pass) |
| logic, as above | R2 at F = 0x8000, gain after LMS (three sampler delays) | not read | 0.23% low, K 0.00% |
| logic, as above | R2 at F = 0x4000, gain after LMS (three sampler delays) | 3.75 to 4.10% high | 0.12 to 0.13% low, K 0.00% |
| logic, as above | failures, reset_unknowns | 1 of 217, 0 | 0 of 217, 0 |
| `make lms`, build/lmsfix-lms1 | two residues (ff), not judged on gain | G 18.23% high, K 19.22% high | G 15.52% low, K held at its start (16.46% low) |
| `make lms`, as above | failures | 0 | 0 |

The F = 0x4000 error was the same effect. It went away with nothing changed but the hold. Every other case of the LMS bench printed the same figures as before the fix, because no other word in that bench has F[13:0] at zero. `make synth` ran without a message (build/lmsfix-synth).

## What the hold leaves

Holding K also means that K is never learned at such a word. G is then learned against the held K, so the gain there is only as right as that K. In the LMS bench's two-residue case at the fast corner, K stayed 16.46% below its true value and G settled 15.52% low, where the one code observed was right (calibration error 0.24 ps). A hop from that word to one with many residues would start with a gain about 15% low until K and G are relearned. In the logic bench K starts at the true 33 fine steps a tap, so this does not show there.

With the hold in place, the decorrelation slope is no longer exercised by any case of the LMS bench. A scratch copy of the module with the slope held at zero (build/lmsfix-scratch-noslope) gave no miss in it, where commit 85e0622 had three misses in the two-residue case.

The drift is not confined to four residues. A scratch copy of the LMS bench with extra words (logs fix.log and fix2.log in build/lmsfix-scratch-eight, cases not kept in tb/) gave these results on commit e4c0783.

| Word (N, F) | Residues | Fine step (ps), K | Gain error after (%) | K error after (%) | Calibration error (ps) |
|---|---|---|---|---|---|
| 10, 0xA000 | 8 | 1.90, 39.5 | 15.53 | 16.22 | 0.14 |
| 10, 0xA000 | 8 | 4.75, 29.5 | −0.20 | −0.28 | 0.74 |
| 10, 0xA000 | 8 | 3.10, 32.3 | −0.26 | −0.27 | 0.41 |
| 14, 0xA000 | 8 | 1.90, 39.5 | −0.66 | −0.70 | 0.39 |
| 10, 0x9000 | 16 | 1.90, 39.5 | −0.43 | −0.43 | 0.62 |
| 10, 0x8800 | 32 | 1.90, 39.5 | 0.09 | 0.10 | 0.44 |

So at N = 10 and the fast corner, an eight-residue word lets G and K run together by about 16%, and the hold at four residues does not cover it. Worked out from that case's true DTC (about 991 fine steps per output period, 39.5 a tap), the seven nonzero codes land 0.13 to 0.95 of a tap past taps 3 to 21, rising with r and never wrapping, so the fine count would lie close to a straight line in r, as at two residues. No run has yet shown that this is the cause.

A scratch variant was tried on that case (build/lmsfix-scratch-flat). It also held K whenever the decorrelated fine regressor averaged under 2 fine steps over 256 decisions. It ended with G 15.48% and K 16.20% high, because the pair had already moved in the acquisition. The trace read G 1.6% low and K 4.8% high after 1,024 cycles, 21.4% and 22.3% high after 1,536, and 14.9% and 15.6% high from 2,560 cycles on. Holding K afterwards kept it there, so the variant was not taken. Raising the word threshold to eight residues would hold K at its start instead, and G would then settle about 15% low, as in the two-residue case. Neither meets the 1% that the bench holds other words to. Whether any word-level rule can tell such words apart beforehand is not found yet.
